mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use gds21::{GdsElement, GdsLibrary};
use sulgm::check::cuts::RuleTable;

const TOPVIA1: (i16, i16) = (125, 0);
const TOPVIA2: (i16, i16) = (133, 0);

// The east tie of a ring dummy, whose TopMetal1 enclosure on the east is exactly TV1.d.
const EAST_TIE_CUT: (i32, i32) = (202_390, 85_560);

// The block's INM leaves the array on a TopMetal2 strip 2 um wide, through a 0.9 um TopVia2 cut
// centred on it at its west end, so 0.55 um on the north and south.
const STRIP_CUT: (i32, i32) = (178_350, 104_350);
const BLOCK_CUTS: &str = "Cont,Via1,Via2,Via3,Via4,TopVia1,TopVia2,Vmim";

fn run(arguments: &[&str]) -> (Option<i32>, String, String) {
    report(common::sulgm(arguments))
}

fn report(output: Output) -> (Option<i32>, String, String) {
    (
        output.status.code(),
        common::text(&output.stdout),
        common::text(&output.stderr),
    )
}

fn cuts(gds: &Path) -> (Option<i32>, String, String) {
    run(&["cuts", gds.to_str().unwrap()])
}

fn built(name: &str) -> (PathBuf, PathBuf) {
    let folder = common::run_folder(name);
    let gds = common::build_array(&folder);
    (folder, gds)
}

/// The array's own GDS and the block's, which places it, drawn into one folder.
fn built_block(name: &str) -> (PathBuf, PathBuf) {
    let (folder, _) = built(name);
    let gds = folder.join("preamp.gds");
    (folder, gds)
}

/// Writes a copy of the GDS with the cut of `layer` in `cell` whose lower-left corner is `corner` moved by (dx, dy).
fn copy_with_cut_moved(
    source: &Path,
    target: &Path,
    (cell, layer): (&str, (i16, i16)),
    corner: (i32, i32),
    dx: i32,
    dy: i32,
) {
    let mut library = GdsLibrary::load(source).unwrap();
    let mut moved = 0;
    let structure = library.structs.iter_mut().find(|structure| structure.name == cell).unwrap();
    for element in &mut structure.elems {
        let GdsElement::GdsBoundary(boundary) = element else {
            continue;
        };
        let x0 = boundary.xy.iter().map(|point| point.x).min().unwrap();
        let y0 = boundary.xy.iter().map(|point| point.y).min().unwrap();
        if (boundary.layer, boundary.datatype) == layer && (x0, y0) == corner {
            for point in &mut boundary.xy {
                point.x += dx;
                point.y += dy;
            }
            moved += 1;
        }
    }
    assert_eq!(moved, 1, "no single cut on {layer:?} at {corner:?} in {}", source.display());
    library.save(target).unwrap();
}

fn copy_without_layer(source: &Path, target: &Path, layer: (i16, i16)) {
    let mut library = GdsLibrary::load(source).unwrap();
    let before = library.structs[0].elems.len();
    library.structs[0].elems.retain(|element| match element {
        GdsElement::GdsBoundary(boundary) => (boundary.layer, boundary.datatype) != layer,
        _ => true,
    });
    assert!(library.structs[0].elems.len() < before, "the copy removed nothing");
    library.save(target).unwrap();
}

fn violations(stdout: &str) -> Vec<&str> {
    stdout.lines().filter(|line| line.contains(" cut at (")).collect()
}

#[test]
fn built_array_passes() {
    let (_, gds) = built("cuts_pass");
    let (code, stdout, stderr) = cuts(&gds);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert!(stdout.starts_with("cell preamp_caps\n"), "{stdout}");
    for layer in ["Vmim: 16900 cuts", "Via4: 8 cuts", "TopVia1: 480 cuts"] {
        assert!(stdout.contains(layer), "{layer}: {stdout}");
    }
    let topvia1 = stdout.lines().find(|line| line.starts_with("TopVia1:")).unwrap();
    assert!(
        topvia1.ends_with("least TopMetal1 enclosure 0.420 um (TV1.d 0.420 um)"),
        "{stdout}"
    );
    assert!(stdout.contains("Metal5 endcap M5.c1 not checked"), "{stdout}");
    assert!(violations(&stdout).is_empty(), "{stdout}");
    assert!(stdout.ends_with("cut enclosure: PASS\n"), "{stdout}");
}

// The tie's TopMetal1 ends 0.16 um west of the moved cut, so the cut lies wholly outside it.
#[test]
fn cut_moved_one_micron_east_fails() {
    let (folder, gds) = built("cuts_moved");
    let copy = folder.join("moved.gds");
    copy_with_cut_moved(&gds, &copy, ("preamp_caps", TOPVIA1), EAST_TIE_CUT, 1_000, 0);

    let (code, stdout, stderr) = cuts(&copy);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert_eq!(
        violations(&stdout),
        [
            "TopVia1 cut at (203.390, 85.560) um hangs 0.210 um past Metal5 on the east, TV1.c asks 0.100 um inside",
            "TopVia1 cut at (203.390, 85.560) um lies outside TopMetal1, TV1.d asks 0.420 um inside",
        ],
        "{stdout}"
    );
    assert!(stdout.ends_with("cut enclosure: FAIL\n"), "{stdout}");
}

#[test]
fn cut_five_nanometres_short_fails() {
    let (folder, gds) = built("cuts_short");
    let copy = folder.join("short.gds");
    copy_with_cut_moved(&gds, &copy, ("preamp_caps", TOPVIA1), EAST_TIE_CUT, 5, 0);

    let (code, stdout, stderr) = cuts(&copy);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert_eq!(
        violations(&stdout),
        ["TopVia1 cut at (202.395, 85.560) um has 0.415 um of TopMetal1 on the east, TV1.d asks 0.420 um"],
        "{stdout}"
    );
    assert!(stdout.ends_with("cut enclosure: FAIL\n"), "{stdout}");
}

#[test]
fn missing_rule_file_fails_with_a_clear_error() {
    let (folder, gds) = built("cuts_no_rules");
    let rules = folder.join("none.json");
    let (code, stdout, stderr) = run(&["cuts", gds.to_str().unwrap(), "--rules", rules.to_str().unwrap()]);
    assert_eq!(code, Some(2), "{stdout}{stderr}");
    assert!(stderr.contains("sulgm: error: no rule table at"), "{stderr}");
    assert!(stdout.is_empty(), "{stdout}");
}

#[test]
fn unset_kit_root_fails_with_a_clear_error() {
    let (_, gds) = built("cuts_no_kit_root");
    let output = Command::new(env!("CARGO_BIN_EXE_sulgm"))
        .args(["cuts", gds.to_str().unwrap()])
        .env_remove("PDK_ROOT")
        .current_dir(common::root())
        .output()
        .expect("sulgm runs");
    let (code, stdout, stderr) = report(output);
    assert_eq!(code, Some(2), "{stdout}{stderr}");
    assert!(stderr.contains("PDK_ROOT is not set"), "{stderr}");
    assert!(stdout.is_empty(), "{stdout}");
}

#[test]
fn broken_rule_tables_fail_with_a_clear_error() {
    let (folder, gds) = built("cuts_broken_rules");
    let kit_table = RuleTable::default_path().unwrap();
    let text = std::fs::read_to_string(&kit_table).unwrap();
    let mut document: serde_json::Value = serde_json::from_str(&text).unwrap();
    let removed = document["drc_rules"].as_object_mut().unwrap().remove("TV1_d");
    assert!(removed.is_some(), "the kit's table has no TV1_d");
    let without_key = folder.join("without_key.json");
    std::fs::write(&without_key, document.to_string()).unwrap();
    let halved = folder.join("halved.json");
    std::fs::write(&halved, &text[..text.len() / 2]).unwrap();

    for (table, message) in [
        (without_key, "has no rule TV1_d in drc_rules"),
        (halved, "is not a JSON rule table"),
    ] {
        let (code, stdout, stderr) = run(&["cuts", gds.to_str().unwrap(), "--rules", table.to_str().unwrap()]);
        assert_eq!(code, Some(2), "{}: {stdout}{stderr}", table.display());
        assert!(stderr.contains(message), "{stderr}");
        assert!(!stdout.contains("PASS"), "{stdout}");
    }
}

#[test]
fn layout_without_topvia1_fails_with_a_clear_error() {
    let (folder, gds) = built("cuts_no_topvia1");
    let copy = folder.join("no_topvia1.gds");
    copy_without_layer(&gds, &copy, TOPVIA1);

    let (code, stdout, stderr) = cuts(&copy);
    assert_eq!(code, Some(2), "{stdout}{stderr}");
    assert!(
        stderr.contains("no TopVia1 shapes in preamp_caps, so nothing to check"),
        "{stderr}"
    );
    assert!(!stdout.contains("PASS"), "{stdout}");
}

#[test]
fn unknown_cut_layer_fails_with_a_clear_error() {
    let (_, gds) = built("cuts_unknown_layer");
    let (code, stdout, stderr) = run(&["cuts", gds.to_str().unwrap(), "--layers", "TopVia1,Via9"]);
    assert_eq!(code, Some(2), "{stdout}{stderr}");
    assert!(stderr.contains("Via9 is not a cut layer"), "{stderr}");
    assert!(stdout.is_empty(), "{stdout}");
}

#[test]
fn garbled_file_fails_with_a_clear_error() {
    let (folder, gds) = built("cuts_garbled");
    for broken in common::garbled_copies(&folder, &gds) {
        let (code, stdout, stderr) = cuts(&broken);
        assert_eq!(code, Some(2), "{}: {stdout}{stderr}", broken.display());
        assert!(stderr.contains("is not a readable GDS file"), "{stderr}");
        assert!(!stdout.contains("PASS"), "{stdout}");
    }
}

// Each figure is worked from the drawn geometry. Vmim: ten 0.42 um cuts at a 1.26 um pitch, centred in a 13.6 um unit.
// TopVia1: a 0.42 um cut centred on the 2 um Metal5 frame. Via4: two 0.19 um cuts 0.29 um apart across a 1 um exit.
#[test]
fn least_enclosures_match_the_hand_calculation() {
    let (_, gds) = built("cuts_hand");
    let (code, stdout, stderr) = cuts(&gds);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    let vmim = (13_600 - (10 * 420 + 9 * 840)) / 2;
    let topvia1 = 2_000 - 1_000 - 420 / 2;
    let via4 = (1_000 - (2 * 190 + 290)) / 2;
    for (layer, metal, nanometres) in [
        ("Vmim", "MIM", vmim),
        ("TopVia1", "Metal5", topvia1),
        ("Via4", "Metal4", via4),
    ] {
        let expected = format!("least {metal} enclosure 0.{nanometres:03} um");
        let line = stdout
            .lines()
            .find(|line| line.starts_with(&format!("{layer}:")))
            .unwrap();
        assert!(line.contains(&expected), "{expected}: {stdout}");
    }
}

// TOPVIA2 IN THE BLOCK

#[test]
fn built_block_passes_on_every_cut_layer() {
    let (_, gds) = built_block("cuts_block_pass");
    let (code, stdout, stderr) = run(&["cuts", gds.to_str().unwrap(), "--layers", BLOCK_CUTS]);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert!(stdout.starts_with("cell preamp\n"), "{stdout}");
    let topvia2 = stdout.lines().find(|line| line.starts_with("TopVia2:")).unwrap();
    let strip = (2_000 - 900) / 2;
    assert_eq!(
        topvia2,
        format!(
            "TopVia2: 2 cuts, least TopMetal1 enclosure 1.050 um (TV2.c 0.500 um), \
             least TopMetal2 enclosure 0.{strip:03} um (TV2.d 0.500 um)"
        ),
        "{stdout}"
    );
    assert!(violations(&stdout).is_empty(), "{stdout}");
    assert!(stdout.ends_with("cut enclosure: PASS\n"), "{stdout}");
}

#[test]
fn topvia2_cut_at_its_topmetal2_edge_passes_and_five_nanometres_past_fails() {
    let (folder, gds) = built_block("cuts_block_topvia2");
    let at_edge = folder.join("at_edge.gds");
    copy_with_cut_moved(&gds, &at_edge, ("preamp", TOPVIA2), STRIP_CUT, 0, 50);
    let (code, stdout, stderr) = run(&["cuts", at_edge.to_str().unwrap(), "--layers", "TopVia2"]);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert!(stdout.contains("least TopMetal2 enclosure 0.500 um"), "{stdout}");

    let past = folder.join("past.gds");
    copy_with_cut_moved(&gds, &past, ("preamp", TOPVIA2), STRIP_CUT, 0, 55);
    let (code, stdout, stderr) = run(&["cuts", past.to_str().unwrap(), "--layers", "TopVia2"]);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert_eq!(
        violations(&stdout),
        ["TopVia2 cut at (178.350, 104.405) um has 0.495 um of TopMetal2 on the north, TV2.d asks 0.500 um"],
        "{stdout}"
    );
    assert!(stdout.ends_with("cut enclosure: FAIL\n"), "{stdout}");
}

#[test]
fn topvia2_cut_moved_off_its_strip_fails() {
    let (folder, gds) = built_block("cuts_block_topvia2_off");
    let copy = folder.join("off.gds");
    copy_with_cut_moved(&gds, &copy, ("preamp", TOPVIA2), STRIP_CUT, 0, 3_000);
    let (code, stdout, stderr) = run(&["cuts", copy.to_str().unwrap(), "--layers", "TopVia2"]);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert!(
        violations(&stdout).contains(&"TopVia2 cut at (178.350, 107.350) um lies outside TopMetal2, TV2.d asks 0.500 um inside"),
        "{stdout}"
    );
    assert!(stdout.ends_with("cut enclosure: FAIL\n"), "{stdout}");
}

#[test]
fn array_without_topvia2_fails_with_a_clear_error() {
    let (_, gds) = built("cuts_no_topvia2");
    let (code, stdout, stderr) = run(&["cuts", gds.to_str().unwrap(), "--layers", "TopVia2"]);
    assert_eq!(code, Some(2), "{stdout}{stderr}");
    assert!(
        stderr.contains("no TopVia2 shapes in preamp_caps, so nothing to check"),
        "{stderr}"
    );
    assert!(!stdout.contains("PASS"), "{stdout}");
}
