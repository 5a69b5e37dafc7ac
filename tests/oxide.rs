mod common;

use std::path::{Path, PathBuf};
use std::sync::Arc;

use gds21::{GdsElement, GdsLibrary};
use sulgm::design::Design;
use sulgm::floorplan::pair::PairPlan;
use sulgm::geometry::Rect;
use sulgm::kit::layers::{ACTIV, THICKGATEOX};
use sulgm::kit::rules;
use sulgm::layout::geometry::Cell;
use sulgm::layout::{gds, pair};

fn oxide(files: &[&Path]) -> (Option<i32>, String, String) {
    let mut arguments = vec!["oxide"];
    arguments.extend(files.iter().map(|file| file.to_str().unwrap()));
    let output = common::sulgm(&arguments);
    (
        output.status.code(),
        common::text(&output.stdout),
        common::text(&output.stderr),
    )
}

fn findings(stdout: &str) -> Vec<&str> {
    stdout.lines().filter(|line| line.contains(" Activ at (")).collect()
}

fn microns(nanometres: i64) -> String {
    format!("{:.3}", nanometres as f64 / 1000.0)
}

fn place(rect: &Rect) -> String {
    format!(
        "({}, {}) to ({}, {}) um",
        microns(rect.x0),
        microns(rect.y0),
        microns(rect.x1),
        microns(rect.y1)
    )
}

// BUILT CELLS

/// Every GDS that `sulgm layout` writes for a design, in a run folder.
fn built(name: &str, design: &str) -> Vec<PathBuf> {
    let folder = common::run_folder(name);
    let folder_text = folder.to_str().unwrap();
    let output = common::sulgm(&["layout", "--design", design, "--gds", folder_text, "--lef", folder_text]);
    assert!(output.status.success(), "{}", common::text(&output.stderr));
    let mut files: Vec<PathBuf> = std::fs::read_dir(&folder)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "gds"))
        .collect();
    files.sort();
    files
}

fn built_cell(name: &str, cell: &str) -> PathBuf {
    built(name, common::DESIGN)
        .into_iter()
        .find(|path| path.file_stem().unwrap() == cell)
        .unwrap_or_else(|| panic!("sulgm layout wrote no {cell}.gds"))
}

/// The cells that the Makefile lists as holding no devices, which the oxide check refuses.
fn cells_without_devices() -> Vec<String> {
    let makefile = std::fs::read_to_string(common::root().join("Makefile")).unwrap();
    let line = makefile
        .lines()
        .find_map(|line| line.strip_prefix("NO_DEVICE_CELLS :="))
        .expect("the Makefile lists NO_DEVICE_CELLS");
    line.split_whitespace().map(str::to_string).collect()
}

#[test]
fn every_built_cell_passes() {
    let without_devices = cells_without_devices();
    for (name, design) in [("oxide_built", common::DESIGN), ("oxide_built_hand", common::HAND_DESIGN)] {
        let files = built(name, design);
        assert!(files.len() >= 3, "{design}: {files:?}");
        let mut checked = Vec::new();
        for file in &files {
            let cell = file.file_stem().unwrap().to_str().unwrap();
            let (code, stdout, stderr) = oxide(&[file]);
            if without_devices.iter().any(|listed| listed == cell) {
                assert_eq!(code, Some(2), "{cell}: {stdout}{stderr}");
                assert!(stderr.contains(&format!("{cell} holds no Activ")), "{stderr}");
                assert!(!stdout.contains("PASS"), "{stdout}");
            } else {
                assert_eq!(code, Some(0), "{cell}: {stdout}{stderr}");
                assert!(stdout.contains(&format!("cell {cell}\n")), "{stdout}");
                assert!(stdout.contains(" inside ThickGateOx, "), "{stdout}");
                assert!(stdout.ends_with(&format!("{cell}: PASS\noxide: PASS\n")), "{stdout}");
                checked.push(file.as_path());
            }
        }
        assert!(checked.len() >= 2, "{design}: {files:?}");
        let (code, stdout, stderr) = oxide(&checked);
        assert_eq!(code, Some(0), "{stdout}{stderr}");
        assert_eq!(stdout.matches(": PASS\n").count(), checked.len() + 1, "{stdout}");
    }
}

// Every Activ of the pair lies inside the oxide by TGO.a exactly, or outside it by the p+ ring's space.
#[test]
fn built_pair_has_the_planned_figures() {
    let gds = built_cell("oxide_pair_figures", "preamp_pair");
    let (code, stdout, stderr) = oxide(&[&gds]);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    let plan = PairPlan::new(&Design::load(&common::root().join(common::DESIGN)).unwrap()).unwrap();
    assert_eq!(plan.thick_oxide, plan.n_ring.outer.grow(rules::TGO_A_ACTIV_ENCLOSURE));
    let space = plan.p_ring.inner().x1 - plan.thick_oxide.x1;
    assert!(
        stdout.contains("least enclosure of Activ by ThickGateOx 0.270 um (TGO.a 0.270 um)"),
        "{stdout}"
    );
    assert!(
        stdout.contains(&format!("least space from Activ to ThickGateOx {} um", microns(space))),
        "{stdout}"
    );
    assert!(stdout.contains("metric: Euclidean"), "{stdout}");
}

/// A copy of a flat GDS with every ThickGateOx shape moved east.
fn oxide_moved(source: &Path, target: &Path, dx: i32) -> PathBuf {
    let mut library = GdsLibrary::load(source).unwrap();
    assert_eq!(library.structs.len(), 1, "{} is not a flat cell", source.display());
    let mut moved = 0;
    for element in &mut library.structs[0].elems {
        if let GdsElement::GdsBoundary(boundary) = element {
            if THICKGATEOX.is(boundary.layer, boundary.datatype) {
                for point in &mut boundary.xy {
                    point.x += dx;
                }
                moved += 1;
            }
        }
    }
    assert!(moved > 0, "no ThickGateOx in {}", source.display());
    library.save(target).unwrap();
    target.to_path_buf()
}

#[test]
fn pair_with_its_oxide_moved_east_fails_at_the_n_ring() {
    let gds = built_cell("oxide_pair_moved", "preamp_pair");
    let copy = oxide_moved(&gds, &gds.with_file_name("moved.gds"), 300);
    let (code, stdout, stderr) = oxide(&[&copy]);
    assert_eq!(code, Some(1), "{stdout}{stderr}");

    // The oxide's west edge now runs 0.03 um inside the n+ ring's west side.
    let plan = PairPlan::new(&Design::load(&common::root().join(common::DESIGN)).unwrap()).unwrap();
    let ring = plan.n_ring.outer;
    let edge = plan.thick_oxide.x0 + 300;
    assert_eq!(edge - ring.x0, 30);
    let outside = Rect::new(ring.x0, ring.y0, edge, ring.y1);
    let expected = format!(
        "n+ Activ at {} crosses an edge of ThickGateOx, with {:.6} um2 outside it within {}, TGO.a and TGO.b \
         ask 0.270 um inside or 0.270 um outside",
        place(&ring),
        outside.area() as f64 / 1e6,
        place(&outside)
    );
    assert_eq!(findings(&stdout), [expected.as_str()], "{stdout}");
    assert!(stdout.contains("1 across its edge"), "{stdout}");
    assert!(stdout.ends_with("preamp_pair: FAIL\noxide: FAIL\n"), "{stdout}");
}

#[test]
fn pair_without_oxide_fails() {
    let gds = built_cell("oxide_pair_none", "preamp_pair");
    let mut library = GdsLibrary::load(&gds).unwrap();
    library.structs[0].elems.retain(|element| match element {
        GdsElement::GdsBoundary(boundary) => !THICKGATEOX.is(boundary.layer, boundary.datatype),
        _ => true,
    });
    let copy = gds.with_file_name("no_oxide.gds");
    library.save(&copy).unwrap();
    let (code, stdout, stderr) = oxide(&[&copy]);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    let finding = "preamp_pair holds Activ but no ThickGateOx, while every device of this design is a thick-oxide device";
    assert!(stdout.contains(finding), "{stdout}");
    assert!(stdout.ends_with("preamp_pair: FAIL\noxide: FAIL\n"), "{stdout}");
}

// The pair placed at an offset of no round figure in a parent, with its oxide moved in the pair's own cell.
#[test]
fn placed_pair_with_its_oxide_moved_fails_in_the_parent_frame() {
    const PAIR_X: i64 = 13_577;
    const PAIR_Y: i64 = 7_919;
    let design = Design::load(&common::root().join(common::DESIGN)).unwrap();
    let plan = PairPlan::new(&design).unwrap();
    let mut cell = pair::draw_pair(&design).unwrap();
    for shape in &mut cell.shapes {
        if shape.layer == THICKGATEOX {
            shape.rect = shape.rect.moved(300, 0);
        }
    }
    let mut parent = Cell::new("pair_parent");
    parent.add(ACTIV, Rect::new(0, 0, 1_000, 1_000), "VSS");
    parent.place(&Arc::new(cell), PAIR_X, PAIR_Y);
    let gds = common::run_folder("oxide_placed").join("pair_parent.gds");
    gds::write(&parent, &gds).unwrap();

    let (code, stdout, stderr) = oxide(&[&gds]);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    let ring = plan.n_ring.outer.moved(PAIR_X, PAIR_Y);
    let found = findings(&stdout);
    assert_eq!(found.len(), 1, "{stdout}");
    assert!(
        found[0].starts_with(&format!("n+ Activ at {} crosses an edge of ThickGateOx", place(&ring))),
        "{stdout}"
    );
    assert!(stdout.starts_with("file "), "{stdout}");
    assert!(stdout.contains("cell pair_parent\n"), "{stdout}");
}

// LIMITS
// A 2 um square of Activ beside a 10 um square of ThickGateOx, drawn into a GDS and checked by the command.

const OXIDE: Rect = Rect {
    x0: 0,
    y0: 0,
    x1: 10_000,
    y1: 10_000,
};

fn probe(name: &str, activ: Rect) -> (Option<i32>, String, String) {
    let mut cell = Cell::new("oxide_probe");
    cell.add(THICKGATEOX, OXIDE, "VSS");
    cell.add(ACTIV, activ, "VSS");
    let gds = common::run_folder(name).join("probe.gds");
    gds::write(&cell, &gds).unwrap();
    oxide(&[&gds])
}

fn passes(name: &str, activ: Rect) -> String {
    let (code, stdout, stderr) = probe(name, activ);
    assert_eq!(code, Some(0), "{name}: {stdout}{stderr}");
    assert!(findings(&stdout).is_empty(), "{name}: {stdout}");
    assert!(stdout.ends_with("oxide_probe: PASS\noxide: PASS\n"), "{name}: {stdout}");
    stdout
}

fn fails(name: &str, activ: Rect, finding: &str) {
    let (code, stdout, stderr) = probe(name, activ);
    assert_eq!(code, Some(1), "{name}: {stdout}{stderr}");
    assert_eq!(findings(&stdout), [finding], "{name}: {stdout}");
    assert!(stdout.ends_with("oxide_probe: FAIL\noxide: FAIL\n"), "{name}: {stdout}");
}

#[test]
fn activ_inside_by_the_rule_passes_and_five_nanometres_less_fails() {
    let east = |enclosure: i64| Rect::new(8_000 - enclosure, 4_000, 10_000 - enclosure, 6_000);
    let stdout = passes("oxide_inside_270", east(270));
    assert!(
        stdout.contains("least enclosure of Activ by ThickGateOx 0.270 um (TGO.a 0.270 um)"),
        "{stdout}"
    );
    fails(
        "oxide_inside_265",
        east(265),
        "n+ Activ at (7.735, 4.000) to (9.735, 6.000) um lies 0.265 um inside ThickGateOx at (9.735, 5.000) um, \
         TGO.a asks 0.270 um",
    );
}

#[test]
fn activ_outside_by_the_rule_passes_and_five_nanometres_less_fails() {
    let north = |space: i64| Rect::new(4_000, 10_000 + space, 6_000, 12_000 + space);
    let stdout = passes("oxide_outside_270", north(270));
    assert!(
        stdout.contains("least space from Activ to ThickGateOx 0.270 um (TGO.b 0.270 um)"),
        "{stdout}"
    );
    fails(
        "oxide_outside_265",
        north(265),
        "n+ Activ at (4.000, 10.265) to (6.000, 12.265) um lies 0.265 um outside ThickGateOx at (5.000, 10.265) um, \
         TGO.b asks 0.270 um",
    );
}

// 0.19 um east and north of the oxide's corner is 0.2687 um away, and 0.191 um is 0.2701 um.
#[test]
fn diagonal_corner_is_measured_corner_to_corner() {
    let beyond = |step: i64| Rect::new(10_000 + step, 10_000 + step, 12_000 + step, 12_000 + step);
    passes("oxide_diagonal_191", beyond(191));
    fails(
        "oxide_diagonal_190",
        beyond(190),
        "n+ Activ at (10.190, 10.190) to (12.190, 12.190) um lies 0.268 um outside ThickGateOx at (10.190, 10.190) \
         um, TGO.b asks 0.270 um",
    );
}

// FILES THAT CANNOT BE CHECKED

#[test]
fn missing_gds_fails() {
    let (code, stdout, stderr) = oxide(&[Path::new("build/tests/no_such_folder/preamp_pair.gds")]);
    assert_eq!(code, Some(2), "{stdout}{stderr}");
    assert!(stderr.contains("no GDS file at"), "{stderr}");
    assert!(!stdout.contains("PASS"), "{stdout}");
    assert!(stdout.ends_with("oxide: FAIL\n"), "{stdout}");
}

#[test]
fn garbled_gds_fails() {
    let gds = built_cell("oxide_garbled", "preamp_pair");
    for broken in common::garbled_copies(gds.parent().unwrap(), &gds) {
        let (code, stdout, stderr) = oxide(&[&broken]);
        assert_eq!(code, Some(2), "{}: {stdout}{stderr}", broken.display());
        assert!(stderr.contains("is not a readable GDS file"), "{stderr}");
        assert!(!stdout.contains("PASS"), "{stdout}");
    }
}

#[test]
fn no_file_given_fails() {
    let (code, stdout, _) = oxide(&[]);
    assert_eq!(code, Some(2), "{stdout}");
    assert!(!stdout.contains("PASS"), "{stdout}");
}

// SEVERAL FILES
// The command's exit status is the worst of its files, whatever their order.

#[test]
fn worst_file_sets_the_result_in_either_order() {
    let gds = built_cell("oxide_several", "preamp_pair");
    let moved = oxide_moved(&gds, &gds.with_file_name("moved.gds"), 300);
    let missing = gds.with_file_name("missing.gds");
    let cases: [(&Path, &Path, i32); 2] = [(&gds, &moved, 1), (&moved, &missing, 2)];
    for (first, second, worst) in cases {
        for files in [[first, second], [second, first]] {
            let (code, stdout, stderr) = oxide(&files);
            assert_eq!(code, Some(worst), "{files:?}: {stdout}{stderr}");
            assert_eq!(stdout.matches("\nfile ").count() + 1, 2, "{stdout}");
            assert!(stdout.ends_with("oxide: FAIL\n"), "{files:?}: {stdout}");
        }
    }
}
