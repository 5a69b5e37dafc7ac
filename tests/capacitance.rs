mod common;

use std::process::Command;

use sulgm::check::figures;

// The reported Ci and Cf come from unit area and perimeter. A swapped term or a lost
// factor of 2 moves them by far more than 1%, while the same model in ngspice agrees exactly.
const TOLERANCE: f64 = 0.01;

#[test]
fn reported_capacitance_matches_ngspice() {
    let folder = common::run_folder("capacitance");
    let folder_text = folder.to_str().unwrap();
    let output = common::sulgm(&["netlist", "--design", common::DESIGN, "--out", folder_text]);
    assert!(output.status.success(), "{}", common::text(&output.stderr));
    let reported = figures::parse(&common::text(&output.stdout)).unwrap();

    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the folder of the process kits");
    let spiceinit = format!("{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    std::fs::copy(&spiceinit, folder.join(".spiceinit")).unwrap_or_else(|error| panic!("{spiceinit}: {error}"));
    std::fs::copy(common::root().join("tests/cases/caps_ac.sp"), folder.join("caps_ac.sp")).unwrap();

    let run = Command::new("ngspice")
        .args(["-b", "caps_ac.sp"])
        .env("PDK", "ihp-sg13g2")
        .current_dir(&folder)
        .output()
        .expect("ngspice is on PATH");
    let log = common::text(&run.stdout) + &common::text(&run.stderr);
    std::fs::write(folder.join("caps_ac.log"), &log).unwrap();
    assert!(run.status.success(), "ngspice failed:\n{log}");
    let measured = figures::parse(&log).unwrap();

    for name in ["ci_ff", "cf_ff"] {
        let reported_value = figures::figure(&reported, name).unwrap();
        let measured_value = figures::figure(&measured, name).unwrap_or_else(|error| panic!("{error}\n{log}"));
        let error = figures::agree(name, reported_value, measured_value, TOLERANCE).unwrap();
        println!(
            "{name}: reported {reported_value}, ngspice {measured_value}, {:+.4}%",
            error * 100.0
        );
    }
}
