mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

const SCRIPT: &str = "scripts/klayout_lvs.py";
const STANDIN: &str = "run_lvs_standin.py";
const CAPS: &str = "preamp_caps";
const PAIR: &str = "preamp_pair";
const PSEUDO: &str = "preamp_pseudo";

const MATCHED: Option<i32> = Some(0);
const MISMATCHED: Option<i32> = Some(1);
const UNDECIDED: Option<i32> = Some(2);

fn kit_deck() -> PathBuf {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the folder of the process kits");
    PathBuf::from(pdk_root).join("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
}

fn case(name: &str) -> PathBuf {
    common::root().join("tests/cases").join(name)
}

struct Run {
    code: Option<i32>,
    stdout: String,
    stderr: String,
}

impl Run {
    fn text(&self) -> String {
        format!("{}{}", self.stdout, self.stderr)
    }
}

fn klayout_lvs(
    deck: &Path,
    cell: &str,
    layout: &Path,
    netlist: &Path,
    run: &Path,
    environment: &[(&str, &str)],
) -> Run {
    // The same Python as the Makefile's, which falls back to python3.
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".to_string());
    let output = Command::new(&python)
        .arg(common::root().join(SCRIPT))
        .args(["--deck", deck.to_str().unwrap(), "--cell", cell])
        .args([
            "--layout",
            layout.to_str().unwrap(),
            "--netlist",
            netlist.to_str().unwrap(),
        ])
        .args(["--run", run.to_str().unwrap()])
        .envs(environment.iter().copied())
        .current_dir(common::root())
        .output()
        .unwrap_or_else(|error| panic!("{python}: {error}"));
    Run {
        code: output.status.code(),
        stdout: common::text(&output.stdout),
        stderr: common::text(&output.stderr),
    }
}

/// The hand design's GDS, simulation netlists and LVS netlists, written into a run folder.
fn built(name: &str) -> PathBuf {
    let folder = common::run_folder(name);
    let folder_text = folder.to_str().unwrap();
    let output = common::sulgm(&[
        "layout",
        "--design",
        common::HAND_DESIGN,
        "--gds",
        folder_text,
        "--lef",
        folder_text,
    ]);
    assert!(output.status.success(), "{}", common::text(&output.stderr));
    let spice = folder.join("spice");
    let lvs = folder.join("lvs");
    let output = common::sulgm(&[
        "netlist",
        "--design",
        common::HAND_DESIGN,
        "--out",
        spice.to_str().unwrap(),
        "--lvs",
        lvs.to_str().unwrap(),
    ]);
    assert!(output.status.success(), "{}", common::text(&output.stderr));
    folder
}

fn lvs_netlist(folder: &Path, cell: &str) -> PathBuf {
    folder.join("lvs").join(format!("{cell}.cir"))
}

fn gds(folder: &Path, cell: &str) -> PathBuf {
    folder.join(format!("{cell}.gds"))
}

fn element_lines(path: &Path) -> Vec<String> {
    std::fs::read_to_string(path)
        .unwrap_or_else(|error| panic!("{}: {error}", path.display()))
        .lines()
        .filter(|line| !line.is_empty() && !line.starts_with('*'))
        .map(str::to_string)
        .collect()
}

/// Fails unless the case differs from the netlister's own output in the one named line, so that
/// a committed copy cannot drift away from what the netlister writes.
fn assert_one_line_changed(fresh: &Path, changed: &Path, device: &str) {
    let (fresh_lines, changed_lines) = (element_lines(fresh), element_lines(changed));
    assert_eq!(
        fresh_lines.len(),
        changed_lines.len(),
        "{} no longer fits {}",
        changed.display(),
        fresh.display()
    );
    let differing: Vec<(&String, &String)> = fresh_lines
        .iter()
        .zip(&changed_lines)
        .filter(|(fresh_line, changed_line)| fresh_line != changed_line)
        .collect();
    assert_eq!(differing.len(), 1, "{differing:?}");
    assert!(differing[0].0.starts_with(&format!("{device} ")), "{differing:?}");
}

/// A copy of `netlist` named `name` in `folder`, with one size of one device changed by `change`.
fn resized(netlist: &Path, folder: &Path, name: &str, device: &str, size: &str, change: impl Fn(f64) -> f64) -> PathBuf {
    let text = std::fs::read_to_string(netlist).unwrap();
    let line = text
        .lines()
        .find(|line| line.starts_with(&format!("{device} ")))
        .unwrap_or_else(|| panic!("no {device} line"))
        .to_string();
    let prefix = format!("{size}=");
    let value = line
        .split_whitespace()
        .find_map(|field| field.strip_prefix(prefix.as_str()))
        .and_then(|field| field.strip_suffix('u'))
        .and_then(|field| field.parse::<f64>().ok())
        .unwrap_or_else(|| panic!("no {size} in {line}"));
    let changed_line = line.replace(&format!("{size}={value}u"), &format!("{size}={}u", change(value)));
    assert_ne!(changed_line, line);
    let changed = folder.join(name);
    std::fs::write(&changed, text.replace(&line, &changed_line)).unwrap();
    assert_one_line_changed(netlist, &changed, device);
    changed
}

// NORMAL RUN
#[test]
fn built_array_matches() {
    let folder = built("klayout_lvs_match");
    let run = klayout_lvs(
        &kit_deck(),
        CAPS,
        &gds(&folder, CAPS),
        &lvs_netlist(&folder, CAPS),
        &folder.join("run"),
        &[],
    );
    assert_eq!(run.code, MATCHED, "{}", run.text());
    assert!(run.stdout.ends_with("result match\n"), "{}", run.text());
    for device in [
        "cap_cmim INM IN w=13.6 l=13.6 A=184.96 P=54.4 m=100\n",
        "cap_cmim INM OUT w=13.6 l=13.6 A=184.96 P=54.4 m=1\n",
    ] {
        assert!(run.stdout.contains(device), "{device}: {}", run.text());
    }
    assert!(folder.join("run/preamp_caps.lvsdb").is_file());
}

// CHANGED DEVICE
/// Runs the deck on a copy of the array's netlist with unit CI50 changed, which must mismatch.
fn changed_unit_mismatches(run_name: &str, case_name: &str) -> String {
    let folder = built(run_name);
    let changed = case(case_name);
    assert_one_line_changed(&lvs_netlist(&folder, CAPS), &changed, "CI50");
    let run = klayout_lvs(&kit_deck(), CAPS, &gds(&folder, CAPS), &changed, &folder.join("run"), &[]);
    assert_eq!(run.code, MISMATCHED, "{}", run.text());
    assert!(run.stdout.contains("device - / I50 Mismatch\n"), "{}", run.text());
    run.stdout
}

#[test]
fn unit_one_grid_step_wider_mismatches() {
    let stdout = changed_unit_mismatches("klayout_lvs_wider", "caps_lvs_wide_unit.cir");
    assert!(stdout.ends_with("result mismatch\n"), "{stdout}");
}

#[test]
fn unit_one_grid_step_narrower_mismatches() {
    changed_unit_mismatches("klayout_lvs_narrower", "caps_lvs_narrow_unit.cir");
}

/// The deck purges the layout's dummy units, whose plates are both on VSS, so a netlist that
/// keeps them has 68 units that the layout lacks.
#[test]
fn dummies_on_one_net_mismatch() {
    let folder = built("klayout_lvs_dummies");
    let with_dummies = element_lines(&case("caps_lvs_with_dummies.cir"));
    let without: Vec<String> = with_dummies
        .iter()
        .filter(|line| !line.starts_with("CD"))
        .cloned()
        .collect();
    assert_eq!(without, element_lines(&lvs_netlist(&folder, CAPS)));
    assert_eq!(with_dummies.len() - without.len(), 68);
    let run = klayout_lvs(
        &kit_deck(),
        CAPS,
        &gds(&folder, CAPS),
        &case("caps_lvs_with_dummies.cir"),
        &folder.join("run"),
        &[],
    );
    assert_eq!(run.code, MISMATCHED, "{}", run.text());
    assert!(
        run.stdout
            .contains("CAP_CMIM VSS VSS w=13.6 l=13.6 A=184.96 P=54.4 m=68\n"),
        "{}",
        run.text()
    );
}

/// The deck reads every X line of the simulation netlist as a call of an empty subcircuit.
#[test]
fn simulation_netlist_mismatches() {
    let folder = built("klayout_lvs_simulation");
    let simulation = folder.join("spice/preamp_caps.spice");
    let run = klayout_lvs(
        &kit_deck(),
        CAPS,
        &gds(&folder, CAPS),
        &simulation,
        &folder.join("run"),
        &[],
    );
    assert_eq!(run.code, MISMATCHED, "{}", run.text());
}

// INPUTS THAT CANNOT RUN
#[test]
fn missing_inputs_are_undecided() {
    let folder = built("klayout_lvs_missing");
    let (layout, netlist) = (gds(&folder, CAPS), lvs_netlist(&folder, CAPS));
    let absent = folder.join("absent");
    for (deck, layout, netlist, what) in [
        (kit_deck(), layout.clone(), absent.clone(), "netlist"),
        (kit_deck(), absent.clone(), netlist.clone(), "layout"),
        (absent.clone(), layout.clone(), netlist.clone(), "deck"),
    ] {
        let run = klayout_lvs(&deck, CAPS, &layout, &netlist, &folder.join("run"), &[]);
        assert_eq!(run.code, UNDECIDED, "{what}: {}", run.text());
        assert!(run.stderr.contains(&format!("no {what} at ")), "{what}: {}", run.text());
        assert!(run.stdout.ends_with("result undecided\n"), "{what}: {}", run.text());
    }
}

#[test]
fn garbled_netlist_is_undecided() {
    let folder = built("klayout_lvs_garbled_netlist");
    let empty = folder.join("empty.cir");
    std::fs::write(&empty, "").unwrap();
    for (netlist, says) in [
        (case("caps_lvs_cut.cir"), "run_lvs.py ended with status 1"),
        (case("hand_design.toml"), "run_lvs.py ended with status 1"),
        (empty, "is empty"),
    ] {
        let run = klayout_lvs(
            &kit_deck(),
            CAPS,
            &gds(&folder, CAPS),
            &netlist,
            &folder.join("run"),
            &[],
        );
        assert_eq!(run.code, UNDECIDED, "{}: {}", netlist.display(), run.text());
        assert!(run.stderr.contains(says), "{}: {}", netlist.display(), run.text());
        assert!(run.stdout.ends_with("result undecided\n"), "{}", run.text());
    }
}

#[test]
fn garbled_layout_is_undecided() {
    let folder = built("klayout_lvs_garbled_layout");
    for layout in common::garbled_copies(&folder, &gds(&folder, CAPS)) {
        let run = klayout_lvs(
            &kit_deck(),
            CAPS,
            &layout,
            &lvs_netlist(&folder, CAPS),
            &folder.join("run"),
            &[],
        );
        assert_eq!(run.code, UNDECIDED, "{}: {}", layout.display(), run.text());
        assert!(
            run.stderr.contains("run_lvs.py ended with status 1"),
            "{}: {}",
            layout.display(),
            run.text()
        );
    }
}

#[test]
fn other_top_cell_is_undecided() {
    let folder = built("klayout_lvs_other_cell");
    let run = klayout_lvs(
        &kit_deck(),
        "preamp_array",
        &gds(&folder, CAPS),
        &lvs_netlist(&folder, CAPS),
        &folder.join("run"),
        &[],
    );
    assert_eq!(run.code, UNDECIDED, "{}", run.text());
    let transcript = std::fs::read_to_string(folder.join("run/run_lvs.txt")).unwrap();
    assert!(transcript.contains("Cell name preamp_array not found"), "{transcript}");
}

// DECK OUTPUT THAT DECIDES NOTHING
#[test]
fn deck_failures_are_undecided() {
    let folder = built("klayout_lvs_standin");
    let (layout, netlist) = (gds(&folder, CAPS), lvs_netlist(&folder, CAPS));
    for (behaviour, says) in [
        ("crash", "run_lvs.py ended with status 1"),
        ("silent", "has 0 match lines and 0 mismatch lines"),
        ("both", "has 1 match lines and 1 mismatch lines"),
        ("match", "the deck wrote no report"),
        ("garbled_report", "holds no comparison"),
    ] {
        let run = klayout_lvs(
            &case(STANDIN),
            CAPS,
            &layout,
            &netlist,
            &folder.join("run"),
            &[("LVS_STANDIN", behaviour)],
        );
        assert_eq!(run.code, UNDECIDED, "{behaviour}: {}", run.text());
        assert!(run.stderr.contains(says), "{behaviour}: {}", run.text());
    }
}

#[test]
fn report_that_disagrees_or_breaks() {
    let folder = built("klayout_lvs_disagree");
    let layout = gds(&folder, CAPS);
    let matching = klayout_lvs(
        &kit_deck(),
        CAPS,
        &layout,
        &lvs_netlist(&folder, CAPS),
        &folder.join("matching"),
        &[],
    );
    assert_eq!(matching.code, MATCHED, "{}", matching.text());
    let wider = case("caps_lvs_wide_unit.cir");
    let mismatching = klayout_lvs(&kit_deck(), CAPS, &layout, &wider, &folder.join("mismatching"), &[]);
    assert_eq!(mismatching.code, MISMATCHED, "{}", mismatching.text());

    let report = folder.join("mismatching/preamp_caps.lvsdb");
    let environment = [
        ("LVS_STANDIN", "match"),
        ("LVS_STANDIN_REPORT", report.to_str().unwrap()),
    ];
    let run = klayout_lvs(&case(STANDIN), CAPS, &layout, &wider, &folder.join("run"), &environment);
    assert_eq!(run.code, UNDECIDED, "{}", run.text());
    assert!(
        run.stderr.contains("the deck's log says match, but its report"),
        "{}",
        run.text()
    );

    let environment = [
        ("LVS_STANDIN", "cut_report"),
        ("LVS_STANDIN_REPORT", report.to_str().unwrap()),
    ];
    let run = klayout_lvs(&case(STANDIN), CAPS, &layout, &wider, &folder.join("run"), &environment);
    assert_eq!(run.code, UNDECIDED, "{}", run.text());
    assert!(run.stderr.contains("cannot read the report"), "{}", run.text());

    // The deck also fails a cell whose circuits match when a port lacks its label.
    let report = folder.join("matching/preamp_caps.lvsdb");
    let environment = [
        ("LVS_STANDIN", "mismatch"),
        ("LVS_STANDIN_REPORT", report.to_str().unwrap()),
    ];
    let run = klayout_lvs(&case(STANDIN), CAPS, &layout, &wider, &folder.join("run"), &environment);
    assert_eq!(run.code, MISMATCHED, "{}", run.text());
    assert!(
        run.stdout
            .contains("the circuits match, but the deck flags the top cell's ports"),
        "{}",
        run.text()
    );
}

// INPUT PAIR
#[test]
fn pair_with_wider_m1_mismatches() {
    let folder = built("klayout_lvs_pair");
    let (layout, netlist) = (gds(&folder, PAIR), lvs_netlist(&folder, PAIR));
    assert!(layout.is_file(), "sulgm layout wrote no {}", layout.display());
    assert!(netlist.is_file(), "sulgm netlist wrote no {}", netlist.display());
    let run = klayout_lvs(&kit_deck(), PAIR, &layout, &netlist, &folder.join("matching"), &[]);
    assert_eq!(run.code, MATCHED, "{}", run.text());

    // M1 one 5 nm grid step wider, as the array's case widens one unit.
    let wider = resized(&netlist, &folder, "pair_wide_m1.cir", "M1", "w", |width| ((width + 0.005) * 1e6).round() / 1e6);
    let run = klayout_lvs(&kit_deck(), PAIR, &layout, &wider, &folder.join("wider"), &[]);
    assert_eq!(run.code, MISMATCHED, "{}", run.text());
}

// PSEUDORESISTOR AND RESET PATH
#[test]
fn pseudo_matches_and_a_shorter_chain_device_mismatches() {
    let folder = built("klayout_lvs_pseudo");
    let (layout, netlist) = (gds(&folder, PSEUDO), lvs_netlist(&folder, PSEUDO));
    assert!(layout.is_file(), "sulgm layout wrote no {}", layout.display());
    assert!(netlist.is_file(), "sulgm netlist wrote no {}", netlist.display());
    let run = klayout_lvs(&kit_deck(), PSEUDO, &layout, &netlist, &folder.join("matching"), &[]);
    assert_eq!(run.code, MATCHED, "{}", run.text());
    assert_eq!(run.stdout.matches(" sg13_hv_pmos ").count(), 2 * 6, "{}", run.text());
    assert_eq!(run.stdout.matches(" sg13_hv_nmos ").count(), 2, "{}", run.text());

    // MR2, in the middle of the chain, 1 um shorter.
    let shorter = resized(&netlist, &folder, "pseudo_short_mr2.cir", "MR2", "l", |length| length - 1.0);
    let run = klayout_lvs(&kit_deck(), PSEUDO, &layout, &shorter, &folder.join("shorter"), &[]);
    assert_eq!(run.code, MISMATCHED, "{}", run.text());
}
