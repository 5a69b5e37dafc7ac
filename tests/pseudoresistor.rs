mod common;

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use sulgm::design::Design;
use sulgm::netlist::pseudo_subcircuit;
use sulgm::sizing::corners::{self, Corner};
use sulgm::sizing::pseudo::{self, Rinc};
use sulgm::spice::{self, DataFile};

/// Cf of one unit of the design's array, for the printed fL.
const CF_FARAD: f64 = 279.6e-15;
// The op points and the sweep differ by ngspice's residual, near 1e-17 A against 3e-14 A at tt.
// A lost factor of 2 or a swapped sign lies far outside.
const HAND_CHECK_TOLERANCE: f64 = 0.01;

fn design() -> Design {
    Design::load(&common::root().join(common::DESIGN)).unwrap()
}

/// A corner of the tables, from the limits file.
fn corner(name: &str) -> Corner {
    let all = corners::table_corners(&common::root().join(corners::LIMITS)).unwrap();
    corners::select(&all, &[name.to_string()]).unwrap().remove(0)
}

fn measured(folder: &Path, corner: &Corner) -> Rinc {
    match pseudo::measure(&pseudo_subcircuit(&design()), corner, folder) {
        Ok(rinc) => {
            println!("{}: {}", corner.name, rinc.summary(corner, CF_FARAD));
            rinc
        }
        Err(reason) => panic!("the sweep at {} failed: {reason}", corner.name),
    }
}

fn fixture() -> PathBuf {
    common::root().join("tests/cases/pseudo_sign_flip.txt")
}

// SWEEPS
#[test]
fn rinc_is_positive_at_tt() {
    let rinc = measured(&common::run_folder("rinc_is_positive_at_tt"), &corner("tt"));
    assert!(rinc.ohm > 0.0, "{rinc}");
    assert!(!rinc.bound, "at 27 C the pair should conduct well below 1e13 ohm, not {rinc}");
}

/// At -40 C a 10 mV step adds about 8e-18 A, near the 1e-17 A that ngspice resolves with INM at
/// 1.65 V, so the sweep steps back within its resolution and the secant lies above the bound.
#[test]
fn rinc_is_positive_at_tt_cold() {
    let rinc = measured(&common::run_folder("rinc_is_positive_at_tt_cold"), &corner("tt_cold"));
    assert!(rinc.ohm > 0.0, "{rinc}");
    assert!(rinc.bound, "at -40 C the pair should lie above 1e13 ohm, not {rinc}");
}

// HAND CHECK
/// Two operating points of the pair at ±100 mV in a deck of our own, with the devices written out
/// rather than taken from the netlister.
fn operating_points(folder: &Path, corner: &Corner, design: &Design) -> (f64, f64) {
    let size = format!(
        "w={}u l={}u ng=1",
        design.pseudoresistor.width_um, design.pseudoresistor.length_um
    );
    let inm = corner.vdd / 2.0;
    let mut deck = String::new();
    writeln!(deck, "* two operating points of the pseudoresistor pair\n").unwrap();
    writeln!(deck, ".lib cornerMOShv.lib {}\n.temp {}", corner.mos_library(), corner.temp).unwrap();
    writeln!(deck, ".options gmin=1e-18 abstol=1e-18\n").unwrap();
    writeln!(deck, "XMP1 mid mid inm inm sg13_hv_pmos {size}").unwrap();
    writeln!(deck, "XMP2 mid mid out out sg13_hv_pmos {size}").unwrap();
    writeln!(deck, "Vinm inm 0 {inm}\nVout out 0 {}", inm + 0.1).unwrap();
    deck.push_str("\n.control\nset num_threads=1\nset wr_vecnames\n");
    for (file, out) in [("plus.txt", inm + 0.1), ("minus.txt", inm - 0.1)] {
        writeln!(deck, "alter Vout dc = {out}\nop\nlet current = -i(Vout)\nwrdata {file} current").unwrap();
    }
    deck.push_str(".endc\n.end\n");

    if let Err(error) = spice::run(folder, &deck, |_| {}) {
        panic!("the operating points failed: {error}");
    }
    let current = |file: &str| {
        let column = DataFile::read(&folder.join(file)).unwrap().column("current").unwrap();
        assert_eq!(column.len(), 1, "{file}");
        column[0]
    };
    (current("plus.txt"), current("minus.txt"))
}

#[test]
fn secant_matches_two_operating_points() {
    let folder = common::run_folder("secant_matches_two_operating_points");
    let corner = corner("tt");
    let rinc = measured(&folder.join("sweep"), &corner);
    let (plus, minus) = operating_points(&folder.join("op"), &corner, &design());
    println!("operating points: {plus:.4e} A at +100 mV, {minus:.4e} A at -100 mV");
    assert!(plus > 0.0 && minus < 0.0, "{plus:e} A at +100 mV, {minus:e} A at -100 mV");
    let hand = 0.2 / (plus - minus);
    assert!(
        (rinc.ohm / hand - 1.0).abs() < HAND_CHECK_TOLERANCE,
        "the sweep gives {rinc}, the operating points {hand:.4e} ohm"
    );
}

// FAILURES
#[test]
fn sign_flip_is_not_monotonic() {
    let error = pseudo::read_sweep(&fixture()).unwrap_err();
    assert!(error.contains("not monotonic"), "{error}");
    assert!(error.contains("+20.0 mV"), "{error}");
}

#[test]
fn missing_file_fails() {
    let folder = common::run_folder("missing_file_fails");
    let error = pseudo::read_sweep(&folder.join(pseudo::DATA_FILE)).unwrap_err();
    assert!(error.contains("cannot read"), "{error}");
}

#[test]
fn garbled_file_fails() {
    let folder = common::run_folder("garbled_file_fails");
    let path = folder.join(pseudo::DATA_FILE);
    let text = fs::read_to_string(fixture()).unwrap().replace("-5.43402521e-15", "5.434O2521e-15");
    fs::write(&path, text).unwrap();
    let error = pseudo::read_sweep(&path).unwrap_err();
    assert!(error.contains("not a row of numbers"), "{error}");
}

#[test]
fn sweep_without_the_upper_end_fails() {
    let folder = common::run_folder("sweep_without_the_upper_end_fails");
    let path = folder.join(pseudo::DATA_FILE);
    let repaired = fs::read_to_string(fixture()).unwrap().replace("-5.43402521e-15", "5.43402521e-15");
    fs::write(&path, &repaired).unwrap();
    let rinc = pseudo::read_sweep(&path).unwrap();
    assert!((rinc.ohm / 3.284e12 - 1.0).abs() < 1e-3, "{rinc}");
    let short: Vec<&str> = repaired.lines().filter(|line| !line.starts_with(" 1.00000000e-01")).collect();
    fs::write(&path, short.join("\n")).unwrap();
    let error = pseudo::read_sweep(&path).unwrap_err();
    assert!(error.contains("lacks the +100 mV end"), "{error}");
}

#[test]
fn failed_run_fails() {
    let folder = common::run_folder("failed_run_fails");
    let mut corner = corner("tt");
    corner.process = "nokit".to_string();
    let error = pseudo::measure(&pseudo_subcircuit(&design()), &corner, &folder).unwrap_err();
    assert!(error.contains("ngspice failed"), "{error}");
}

// EXTRACTED CELL
/// The schematic of preamp_pseudo with a second MP1 and MP2 beside the first, as a file that
/// stands in for an extracted netlist.
fn doubled_pair() -> String {
    let schematic = pseudo_subcircuit(&design());
    let mut text = String::new();
    for line in schematic.lines() {
        writeln!(text, "{line}").unwrap();
        if line.starts_with("XMP1 ") || line.starts_with("XMP2 ") {
            writeln!(text, "{}", line.replacen("XMP", "XMPB", 1)).unwrap();
        }
    }
    text
}

#[test]
fn extracted_cell_runs_in_place_of_the_schematic() {
    let folder = common::run_folder("extracted_cell_runs_in_place_of_the_schematic");
    let corner = corner("tt");
    let path = folder.join("preamp_pseudo.spice");
    fs::write(&path, doubled_pair()).unwrap();
    let cell = pseudo::extracted_cell(&path).unwrap();
    let doubled = pseudo::measure(&cell, &corner, &folder.join("doubled")).unwrap();
    let single = measured(&folder.join("single"), &corner);
    // Twice the pair halves Rinc, and the open switch in parallel moves it by under 1% at tt.
    let ratio = doubled.ohm / single.ohm;
    assert!((ratio - 0.5).abs() < 0.01, "{doubled} against {single}, ratio {ratio}");
}

#[test]
fn extracted_cell_with_other_ports_fails() {
    let folder = common::run_folder("extracted_cell_with_other_ports_fails");
    let path = folder.join("preamp_pseudo.spice");
    let schematic = pseudo_subcircuit(&design());
    let swapped = schematic.replace(".subckt preamp_pseudo INM OUT RST VDD VSS", ".subckt preamp_pseudo OUT INM RST VDD VSS");
    assert_ne!(swapped, schematic);
    fs::write(&path, swapped).unwrap();
    let error = pseudo::extracted_cell(&path).unwrap_err();
    assert!(error.contains("ports OUT INM RST VDD VSS"), "{error}");
}

#[test]
fn missing_or_garbled_extracted_cell_fails() {
    let folder = common::run_folder("missing_or_garbled_extracted_cell_fails");
    let error = pseudo::extracted_cell(&folder.join("absent.spice")).unwrap_err();
    assert!(error.contains("absent.spice"), "{error}");
    let path = folder.join("preamp_pseudo.spice");
    fs::write(&path, "* preamp_pseudo\n.subckt preamp_opamp VDD VSS VREF INM OUT IBIAS\n.ends\n").unwrap();
    let error = pseudo::extracted_cell(&path).unwrap_err();
    assert!(error.contains("no subcircuit preamp_pseudo"), "{error}");
    let unended: String = pseudo_subcircuit(&design()).lines().filter(|line| !line.starts_with(".ends")).collect::<Vec<_>>().join("\n");
    fs::write(&path, unended).unwrap();
    let error = pseudo::extracted_cell(&path).unwrap_err();
    assert!(error.contains("does not end"), "{error}");
}
