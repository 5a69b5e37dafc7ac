mod common;

use std::collections::BTreeMap;
use std::process::Command;

use sulgm::check::figures;

// The reported Ci, Cf and Cc come from unit area and perimeter, and Rz from the sheet and heads.
// A swapped term or a lost factor of 2 moves them by far more than 1%, while the same model in
// ngspice agrees exactly.
const TOLERANCE: f64 = 0.01;

fn compare(reported: &BTreeMap<String, f64>, measured: &BTreeMap<String, f64>, names: &[&str], log: &str) {
    for name in names {
        let reported_value = figures::figure(reported, name).unwrap();
        let measured_value = figures::figure(measured, name).unwrap_or_else(|error| panic!("{error}\n{log}"));
        let error = figures::agree(name, reported_value, measured_value, TOLERANCE).unwrap();
        println!(
            "{name}: reported {reported_value}, ngspice {measured_value}, {:+.4}%",
            error * 100.0
        );
    }
}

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

    compare(&reported, &measured, &["ci_ff", "cf_ff"], &log);
}

/// Rz and Cc as the netlister writes them into preamp_opamp, each lifted out onto nets of its own.
#[test]
fn reported_compensation_matches_ngspice() {
    let folder = common::run_folder("compensation");
    let folder_text = folder.to_str().unwrap();
    let output = common::sulgm(&["netlist", "--design", common::DESIGN, "--out", folder_text]);
    assert!(output.status.success(), "{}", common::text(&output.stderr));
    let reported = figures::parse(&common::text(&output.stdout)).unwrap();
    let opamp = std::fs::read_to_string(folder.join("preamp_opamp.spice")).unwrap();

    // RZ ALONE AT DC, CC UNITS IN PARALLEL AT 10 KHZ
    // A folded Rz is one line for each segment, in series from STAGE1 to ZERO.
    let segments: Vec<&str> = opamp.lines().filter(|line| line.starts_with("XRZ")).collect();
    assert!(!segments.is_empty(), "no Rz line in\n{opamp}");
    let units: Vec<&str> = opamp.lines().filter(|line| line.starts_with("XCC")).collect();
    assert!(!units.is_empty(), "no Cc unit in\n{opamp}");
    let mut deck = String::from("* Rz and Cc of the op-amp\n\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n");
    deck.push_str("Vrz rz 0 dc 1\n");
    for segment in &segments {
        let lifted: Vec<&str> = segment
            .split_whitespace()
            .map(|field| match field {
                "STAGE1" => "rz",
                "ZERO" | "VSS" => "0",
                other => other,
            })
            .collect();
        deck.push_str(&format!("{}\n", lifted.join(" ")));
    }
    deck.push_str("Vcc cc 0 dc 0 ac 1\n");
    for unit in &units {
        let (name, rest) = unit.split_once(" ZERO OUT ").expect("a Cc unit between ZERO and OUT");
        deck.push_str(&format!("{name} cc 0 {rest}\n"));
    }
    deck.push_str(".control\nset num_threads=1\nop\nlet rz_ohm = 1/(-i(Vrz))\necho \"rz_ohm = $&rz_ohm\"\n");
    deck.push_str("ac lin 1 10k 10k\nlet cc_ff = mag(i(Vcc))/(2*pi*10e3)*1e15\necho \"cc_ff = $&cc_ff\"\n.endc\n.end\n");

    let log = sulgm::spice::run(&folder.join("run"), &deck, |_| {}).unwrap_or_else(|error| panic!("{error}"));
    let measured = figures::parse(&log).unwrap();
    compare(&reported, &measured, &["rz_ohm", "cc_ff"], &log);
}

/// Rz at the resistor corner and temperature of each specification corner, as the loop model takes it.
#[test]
fn rz_at_every_corner_matches_ngspice() {
    let design = sulgm::design::Design::load(&common::root().join(common::DESIGN)).unwrap();
    let compensation = &design.compensation;
    let limits = common::root().join(sulgm::sizing::corners::LIMITS);
    let text = std::fs::read_to_string(&limits).unwrap();
    for corner in sulgm::sizing::corners::specification_corners(&text).unwrap() {
        let res = corner.res.as_deref().unwrap_or("typ");
        let deck = format!(
            "* Rz at corner {}\n\n.lib cornerRES.lib res_{res}\n.temp {}\nVrz rz 0 dc 1\nXRZ rz 0 0 rhigh w={}u l={}u\n\
             .control\nset num_threads=1\nop\nlet rz_ohm = 1/(-i(Vrz))\necho \"rz_ohm = $&rz_ohm\"\n.endc\n.end\n",
            corner.name, corner.temp, compensation.rz_width_um, compensation.rz_length_um
        );
        let folder = common::run_folder(&format!("rz_{}", corner.name));
        let log = sulgm::spice::run(&folder, &deck, |_| {}).unwrap_or_else(|error| panic!("{error}"));
        let measured = figures::figure(&figures::parse(&log).unwrap(), "rz_ohm").unwrap();
        let reported = sulgm::kit::rhigh_resistance_at_ohm(
            compensation.rz_width_um,
            compensation.rz_length_um,
            corner.res.as_deref(),
            corner.temp,
        )
        .unwrap();
        let error = figures::agree("rz_ohm", reported, measured, TOLERANCE).unwrap();
        println!("Rz at {}: model {reported:.1} ohm, ngspice {measured:.1} ohm, {:+.4}%", corner.name, error * 100.0);
    }
}
