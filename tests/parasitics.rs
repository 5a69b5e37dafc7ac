mod common;

use std::path::PathBuf;

use common::{root, run_folder, sulgm, text};

/// The report prints fF with three decimals.
const TOLERANCE_FF: f64 = 0.0005;

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

/// Each net's total and its couplings in the printed order, in fF.
#[derive(Debug, PartialEq)]
struct Printed {
    net: String,
    total: f64,
    couplings: Vec<(String, f64)>,
}

fn run(netlist: &PathBuf, nets: &str) -> Vec<Printed> {
    let output = sulgm(&["parasitics", "--netlist", netlist.to_str().unwrap(), "--nets", nets]);
    let stdout = text(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", text(&output.stderr));
    let mut printed: Vec<Printed> = Vec::new();
    for line in stdout.lines().skip(1).filter(|line| !line.trim().is_empty()) {
        let (label, value) = line.rsplit_once(' ').unwrap();
        let value: f64 = value.parse().unwrap_or_else(|_| panic!("{line}"));
        if let Some(other) = label.trim().strip_prefix("to ") {
            printed.last_mut().unwrap().couplings.push((other.to_string(), value));
        } else {
            let net = label.trim().strip_suffix(" in all").unwrap_or_else(|| panic!("{line}"));
            printed.push(Printed {
                net: net.to_string(),
                total: value,
                couplings: Vec::new(),
            });
        }
    }
    printed
}

fn refused(netlist: &PathBuf, nets: &str) -> String {
    let output = sulgm(&["parasitics", "--netlist", netlist.to_str().unwrap(), "--nets", nets]);
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{}{stderr}", text(&output.stdout));
    stderr
}

fn assert_net(printed: &Printed, net: &str, total: f64, couplings: &[(&str, f64)]) {
    assert_eq!(printed.net, net, "{printed:?}");
    assert!((printed.total - total).abs() < TOLERANCE_FF, "{printed:?} against {total}");
    assert_eq!(printed.couplings.len(), couplings.len(), "{printed:?}");
    for ((other, value), (hand_other, hand_value)) in printed.couplings.iter().zip(couplings) {
        assert_eq!(other, hand_other, "{printed:?}");
        assert!((value - hand_value).abs() < TOLERANCE_FF, "{printed:?}");
    }
}

// SUMS BY HAND
/// STAGE1 has 4 fF to the pair's mirror net, 2.5 fF to VSS and 1.5 fF to OUT. OUT's piece OUT__1
/// counts with it, so OUT has 10 + 2 fF to VSS, and the 7 fF between its pieces adds nothing.
/// The last capacitor of xpair_MIRROR continues on a second line.
#[test]
fn sums_each_named_net_with_its_couplings() {
    let printed = run(&case("parasitics_opamp.spice"), "STAGE1,OUT,xpair_MIRROR");
    assert_eq!(printed.len(), 3, "{printed:?}");
    assert_net(&printed[0], "STAGE1", 8.0, &[("xpair_MIRROR", 4.0), ("VSS", 2.5), ("OUT", 1.5)]);
    assert_net(&printed[1], "OUT", 14.0, &[("VSS", 12.0), ("STAGE1", 1.5), ("VDD", 0.5)]);
    assert_net(&printed[2], "xpair_MIRROR", 7.0, &[("STAGE1", 4.0), ("VSS", 3.0)]);
}

#[test]
fn largest_coupling_comes_first_in_both_orders() {
    let first = run(&case("parasitics_larger_first.spice"), "A");
    assert_net(&first[0], "A", 30.0, &[("B", 20.0), ("C", 10.0)]);
    let second = run(&case("parasitics_larger_second.spice"), "A");
    assert_net(&second[0], "A", 30.0, &[("C", 20.0), ("B", 10.0)]);
}

// REFUSALS
#[test]
fn unknown_net_fails() {
    let stderr = refused(&case("parasitics_opamp.spice"), "STAGE1,MIRROR");
    assert!(stderr.contains("no capacitor touches net MIRROR; nets of similar name: xpair_MIRROR"), "{stderr}");
}

#[test]
fn unread_capacitor_lines_fail() {
    for (name, line) in [("parasitics_garbled.spice", "C1 A C 10q"), ("parasitics_short_line.spice", "C1 A 10f")] {
        let stderr = refused(&case(name), "A");
        assert!(stderr.contains(&format!("cannot read the capacitor on line 3: \"{line}\"")), "{stderr}");
    }
}

#[test]
fn empty_missing_or_capacitor_free_netlist_fails() {
    assert!(refused(&case("parasitics_empty.spice"), "A").contains("the netlist is empty"));
    assert!(refused(&case("parasitics_no_capacitor.spice"), "A").contains("holds no capacitor"));
    let folder = run_folder("parasitics_missing");
    assert!(refused(&folder.join("preamp_opamp.spice"), "A").contains("cannot read"));
}
