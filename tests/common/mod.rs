#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub const DESIGN: &str = "designs/preamp.toml";
/// The hand-sized design, for the tests whose figures are worked out by hand for its array.
pub const HAND_DESIGN: &str = "tests/cases/hand_design.toml";

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// An empty run folder under build/tests, one for each test.
pub fn run_folder(name: &str) -> PathBuf {
    let folder = root().join("build/tests").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn sulgm(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_sulgm"))
        .args(arguments)
        .current_dir(root())
        .output()
        .expect("sulgm runs")
}

pub fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// Draws the hand-sized design's array into a folder and returns the GDS path.
pub fn build_array(folder: &Path) -> PathBuf {
    let folder_text = folder.to_str().unwrap();
    let output = sulgm(&[
        "layout",
        "--design",
        HAND_DESIGN,
        "--gds",
        folder_text,
        "--lef",
        folder_text,
    ]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    folder.join("preamp_caps.gds")
}

/// Two broken copies of a GDS file: its first half, and plain text under its name.
pub fn garbled_copies(folder: &Path, gds: &Path) -> [PathBuf; 2] {
    let bytes = std::fs::read(gds).unwrap();
    let cut = folder.join("cut.gds");
    std::fs::write(&cut, &bytes[..bytes.len() / 2]).unwrap();
    let noise = folder.join("noise.gds");
    std::fs::write(&noise, b"this is not a GDS stream, only some text").unwrap();
    [cut, noise]
}

/// A bench of benches/ with each of its includes from the project written in, as signoff writes
/// them before it runs the deck.
pub fn bench_text(bench: &str) -> String {
    let text = std::fs::read_to_string(root().join("benches").join(bench)).unwrap();
    let mut whole = String::new();
    for line in text.lines() {
        match line.strip_prefix(".include $ROOT/") {
            Some(path) => whole.push_str(&std::fs::read_to_string(root().join(path.trim())).unwrap()),
            None => {
                whole.push_str(line);
                whole.push('\n');
            }
        }
    }
    whole
}

/// A bench of benches/ with what signoff would put after its title line: vdd, a stand-in's
/// parameters and the stand-in cells of tests/cases.
pub fn stand_in_deck(bench: &str, vdd: f64, parameters: &str, cells: &[&str]) -> String {
    let text = bench_text(bench);
    assert!(
        !text.lines().any(|line| line.starts_with(".lib") || line.starts_with(".include")),
        "the bench brings no models or cells of its own"
    );
    let (title, body) = text.split_once('\n').unwrap();
    let mut header = format!("{title}\n.param vdd={vdd}\n{parameters}\n");
    for cell in cells {
        header.push_str(&format!(".include {}\n", root().join("tests/cases").join(cell).display()));
    }
    header + body
}

/// A phase step brought into -pi to pi.
pub fn wrapped(step: f64) -> f64 {
    (step + std::f64::consts::PI).rem_euclid(2.0 * std::f64::consts::PI) - std::f64::consts::PI
}

/// A stand-in deck run to its end, with the figures that it printed.
pub fn run_deck(folder_name: &str, name: &str, deck: &str) -> std::collections::BTreeMap<String, f64> {
    let folder = run_folder(folder_name);
    let log = sulgm::spice::run(&folder, deck, |_| {}).unwrap_or_else(|error| panic!("{name}: {error}"));
    sulgm::check::figures::parse(&log).unwrap_or_else(|error| panic!("{name}: {error}"))
}

/// A run that ngspice itself must refuse without printing `figure`, so that a missing ngspice or
/// kit does not pass. Returns the run's log.
pub fn refused_deck(folder_name: &str, name: &str, deck: &str, figure: &str) -> String {
    let folder = run_folder(folder_name);
    match sulgm::spice::run(&folder, deck, |_| {}) {
        Err(sulgm::spice::SpiceError::Failed(reason)) => {
            let log = std::fs::read_to_string(folder.join(sulgm::spice::LOG)).unwrap();
            let printed = sulgm::check::figures::parse(&log).map(|figures| figures.contains_key(figure));
            assert!(!matches!(printed, Ok(true)), "{name}: {figure} is printed\n{log}");
            println!("{name}: {reason}");
            log
        }
        Err(error) => panic!("{name}: the run could not start: {error}"),
        Ok(log) => panic!("{name}: the deck ran through\n{log}"),
    }
}
