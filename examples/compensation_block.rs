use std::path::PathBuf;
use std::process::ExitCode;

use sulgm::design::Design;
use sulgm::floorplan::compensation::{GROUND_NET, OUT, STAGE1};
use sulgm::layout::{compensation, gds};
use sulgm::netlist::{compensation_lines, lvs};

/// The block is checked on its own as a cell of this name, with its terminals labelled.
const CELL: &str = "comp_block";
const PORTS: [&str; 3] = [STAGE1, OUT, GROUND_NET];

fn run(design: &str, folder: &str) -> Result<(), String> {
    let design = Design::load(&PathBuf::from(design)).map_err(|error| error.to_string())?;
    let folder = PathBuf::from(folder);
    std::fs::create_dir_all(&folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))?;
    let write = |name: String, text: &str| -> Result<(), String> {
        let path = folder.join(name);
        std::fs::write(&path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
        println!("wrote {}", path.display());
        Ok(())
    };

    // LAYOUT
    let (mut cell, terminals) = compensation::draw_compensation(&design).map_err(|error| error.to_string())?;
    cell.name = CELL.to_string();
    for terminal in &terminals {
        let (x, y) = terminal.rect.centre();
        cell.label(terminal.layer, &terminal.net, x, y);
    }
    let gds_path = folder.join(format!("{CELL}.gds"));
    gds::write(&cell, &gds_path)?;
    println!("wrote {}", gds_path.display());
    let bounds = cell.bounding_box().ok_or("the block came out empty")?;
    println!("{CELL}.width_um = {:.3}", bounds.width() as f64 / 1000.0);
    println!("{CELL}.height_um = {:.3}", bounds.height() as f64 / 1000.0);
    for terminal in &terminals {
        let rect = terminal.rect;
        println!(
            "terminal {} on {} at {:.3} {:.3} {:.3} {:.3}",
            terminal.net,
            terminal.layer.name,
            rect.x0 as f64 / 1000.0,
            rect.y0 as f64 / 1000.0,
            rect.x1 as f64 / 1000.0,
            rect.y1 as f64 / 1000.0
        );
    }

    // SCHEMATIC
    let lines = compensation_lines(&design).map_err(|error| error.to_string())?;
    let mut schematic = format!("* Cc and Rz of preamp_opamp alone\n\n.subckt {CELL} {}\n", PORTS.join(" "));
    for line in lines {
        schematic.push_str(&line);
        schematic.push('\n');
    }
    schematic.push_str(&format!(".ends {CELL}\n"));
    write(format!("{CELL}.spice"), &schematic)?;

    // KIT LVS NETLIST
    let devices = lvs::compensation_devices(&design).map_err(|error| error.to_string())?;
    let netlist = lvs::subcircuit(CELL, &PORTS, "Cc and Rz of preamp_opamp alone", &devices, &[])
        .map_err(|error| error.to_string())?;
    write(format!("{CELL}.cir"), &netlist)
}

/// Writes the compensation block of a design as a cell of its own, its schematic and its
/// netlist for the kit's KLayout LVS, for a scratch signoff configuration.
fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let [design, folder] = arguments.as_slice() else {
        eprintln!("usage: compensation_block DESIGN FOLDER");
        return ExitCode::from(2);
    };
    match run(design, folder) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("compensation_block: {error}");
            ExitCode::FAILURE
        }
    }
}
