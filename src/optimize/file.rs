use std::fmt::Write as _;
use std::path::Path;

use crate::design::{Design, Mos};
use crate::optimize::area;
use crate::optimize::search::Found;

pub const FIRST_LINE: &str = "# Written by sulgm size from the device tables and the limits file. Rebuild it with make design, never by hand.";

fn mos(text: &mut String, name: &str, note: &str, device: &Mos) {
    let _ = writeln!(text, "\n# {note}");
    let _ = writeln!(text, "[devices.{name}]");
    let _ = writeln!(text, "finger_width_um = {:?}", device.finger_width_um);
    let _ = writeln!(text, "fingers = {}", device.fingers);
    let _ = writeln!(text, "length_um = {:?}", device.length_um);
}

/// The design file as text, in a fixed order and with every number in its shortest exact form,
/// so that the same search writes the same bytes.
pub fn text(design: &Design) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "{FIRST_LINE}");
    let caps = &design.caps;
    let _ = writeln!(text, "\n[caps]");
    let _ = writeln!(text, "unit_side_um = {:?}", caps.unit_side_um);
    let _ = writeln!(text, "cf_units = {}", caps.cf_units);
    let _ = writeln!(text, "ci_units = {}", caps.ci_units);
    let devices = &design.devices;
    mos(&mut text, "m1", "M1 and M2, the input pair", &devices.m1);
    mos(&mut text, "m3", "M3 and M4, the mirror", &devices.m3);
    mos(&mut text, "m5", &format!("Tail, {} times M8", devices.family_ratio(crate::design::Role::Tail)), &devices.m5);
    mos(&mut text, "m6", "Second stage", &devices.m6);
    mos(
        &mut text,
        "m7",
        &format!("Second-stage current source, {} times M8", devices.family_ratio(crate::design::Role::CurrentSource)),
        &devices.m7,
    );
    mos(&mut text, "m8", "Diode that carries IBIAS", &devices.m8);
    let compensation = &design.compensation;
    let _ = writeln!(text, "\n[compensation]");
    let _ = writeln!(text, "cc_units = {}", compensation.cc_units);
    let _ = writeln!(text, "rz_width_um = {:?}", compensation.rz_width_um);
    let _ = writeln!(text, "rz_length_um = {:?}", compensation.rz_length_um);
    let _ = writeln!(text, "\n# Sized by hand, from the fixed parts file");
    let _ = writeln!(text, "[pseudoresistor]");
    let _ = writeln!(text, "width_um = {:?}", design.pseudoresistor.width_um);
    let _ = writeln!(text, "length_um = {:?}", design.pseudoresistor.length_um);
    let reset = &design.reset;
    let _ = writeln!(text, "\n[reset]");
    let _ = writeln!(text, "chain_devices = {}", reset.chain_devices);
    let _ = writeln!(text, "chain_width_um = {:?}", reset.chain_width_um);
    let _ = writeln!(text, "chain_length_um = {:?}", reset.chain_length_um);
    let _ = writeln!(text, "switch_width_um = {:?}", reset.switch_width_um);
    let _ = writeln!(text, "switch_length_um = {:?}", reset.switch_length_um);
    if !design.predicted.is_empty() {
        let _ = writeln!(text, "\n# PREDICTED FIGURES");
        let _ = writeln!(text, "# The worst figure of each row over the corners, before its margin, and the corner that gives it.");
    }
    for row in &design.predicted {
        let _ = writeln!(text, "\n[[predicted]]");
        let _ = writeln!(text, "row = {:?}", row.row);
        let _ = writeln!(text, "figure = {:?}", row.figure);
        let _ = writeln!(text, "worst = {:?}", row.worst);
        let _ = writeln!(text, "binding_corner = {:?}", row.binding_corner);
        let _ = writeln!(text, "corners = {:?}", row.corners);
        let _ = writeln!(text, "values = {:?}", row.values);
    }
    text
}

/// Writes the file once it reads back as the same design.
pub fn write(design: &Design, path: &Path) -> Result<(), String> {
    let text = text(design);
    let back = Design::parse(&text).map_err(|error| format!("the written design does not read back: {error}"))?;
    if back != *design {
        return Err("the written design reads back as another design".to_string());
    }
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))?;
    }
    std::fs::write(path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))
}

/// The predicted rows and the area, part by part, as `sulgm size` prints them.
pub fn summary(design: &Design, found: &Found) -> Result<String, String> {
    let mut text = String::new();
    let corners: Vec<&str> = found.evaluation.corners.iter().map(|corner| corner.corner.as_str()).collect();
    let _ = write!(text, "\n{:18}  {:>10}  {:8}", "row", "worst", "corner");
    for corner in &corners {
        let _ = write!(text, "  {corner:>10}");
    }
    let _ = writeln!(text);
    for row in &design.predicted {
        let _ = write!(text, "{:18}  {:>10}  {:8}", row.row, format!("{}", row.worst), row.binding_corner);
        for value in &row.values {
            let _ = write!(text, "  {:>10}", format!("{value}"));
        }
        let _ = writeln!(text);
    }
    let area = area::area(design)?;
    let _ = writeln!(text, "\narea of the model, um2");
    for (name, value) in area.parts() {
        let _ = writeln!(text, "  {name:16}  {value:10.1}");
    }
    let _ = writeln!(text, "  {:16}  {:10.1}", "total", area.total());
    Ok(text)
}
