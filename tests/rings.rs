mod common;

use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary, GdsStruct};

const ARRAY_CELL: &str = "preamp_caps";
const MIM: (i16, i16) = (36, 0);
const VMIM: (i16, i16) = (129, 0);
const TOPVIA1: (i16, i16) = (125, 0);

fn bounds(element: &GdsElement) -> Option<((i16, i16), (i32, i32, i32, i32))> {
    let GdsElement::GdsBoundary(boundary) = element else {
        return None;
    };
    let xs = boundary.xy.iter().map(|point| point.x);
    let ys = boundary.xy.iter().map(|point| point.y);
    Some((
        (boundary.layer, boundary.datatype),
        (xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?),
    ))
}

/// The array's cell, alone in its own GDS or placed in the block's.
fn array_cell(library: &mut GdsLibrary) -> &mut GdsStruct {
    library
        .structs
        .iter_mut()
        .find(|structure| structure.name == ARRAY_CELL)
        .unwrap()
}

/// MIM rectangles of the drawn array in its own frame, as (x0, y0, x1, y1) in database units.
fn mim_units(library: &GdsLibrary) -> Vec<(i32, i32, i32, i32)> {
    let array = library
        .structs
        .iter()
        .find(|structure| structure.name == ARRAY_CELL)
        .unwrap();
    array
        .elems
        .iter()
        .filter_map(bounds)
        .filter(|(layer, _)| *layer == MIM)
        .map(|(_, rect)| rect)
        .collect()
}

fn inside(inner: (i32, i32, i32, i32), outer: (i32, i32, i32, i32)) -> bool {
    outer.0 <= inner.0 && outer.1 <= inner.1 && inner.2 <= outer.2 && inner.3 <= outer.3
}

/// Writes a copy of the GDS without the shapes of the array's cell on `layers` that lie inside any of `areas`.
fn copy_without(source: &Path, target: &Path, areas: &[(i32, i32, i32, i32)], layers: &[(i16, i16)]) {
    let mut library = GdsLibrary::load(source).unwrap();
    let array = array_cell(&mut library);
    let before = array.elems.len();
    array.elems.retain(|element| match bounds(element) {
        Some((layer, rect)) => !(layers.contains(&layer) && areas.iter().any(|area| inside(rect, *area))),
        None => true,
    });
    assert!(array.elems.len() < before, "the copy removed nothing");
    library.save(target).unwrap();
}

fn ring_sites(units: &[(i32, i32, i32, i32)]) -> Vec<(i32, i32, i32, i32)> {
    let x_low = units.iter().map(|unit| unit.0).min().unwrap();
    let x_high = units.iter().map(|unit| unit.0).max().unwrap();
    let y_low = units.iter().map(|unit| unit.1).min().unwrap();
    let y_high = units.iter().map(|unit| unit.1).max().unwrap();
    units
        .iter()
        .copied()
        .filter(|unit| unit.0 == x_low || unit.0 == x_high || unit.1 == y_low || unit.1 == y_high)
        .collect()
}

fn rings(gds: &Path) -> (Option<i32>, String, String) {
    rings_against(gds, Path::new(common::HAND_DESIGN))
}

fn rings_against(gds: &Path, design: &Path) -> (Option<i32>, String, String) {
    let output = common::sulgm(&["rings", gds.to_str().unwrap(), "--design", design.to_str().unwrap()]);
    (
        output.status.code(),
        common::text(&output.stdout),
        common::text(&output.stderr),
    )
}

/// The default design with one line of its capacitor array changed, written into the run folder.
fn array_variant(folder: &Path, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(common::root().join(common::HAND_DESIGN)).unwrap();
    assert!(text.contains(from), "the default design has no line {from}");
    let path = folder.join(format!("design_{}.toml", to.replace([' ', '='], "")));
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path
}

fn built(name: &str) -> (PathBuf, PathBuf) {
    let folder = common::run_folder(name);
    let gds = common::build_array(&folder);
    (folder, gds)
}

#[test]
fn built_array_passes() {
    let (_, gds) = built("rings_pass");
    let (code, stdout, stderr) = rings(&gds);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert!(
        stdout.contains("13 rows by 13 columns at 15.400 um by 15.400 um pitch"),
        "{stdout}"
    );
    assert!(stdout.contains("101 active units, 68 dummies"), "{stdout}");
    assert!(stdout.contains("dummy sites: all 68 of the floorplan"), "{stdout}");
    assert!(
        stdout.ends_with(
            "dummy units: PASS\nguard rings: not checked, since the cell holds no hv PMOS finger\nrings: PASS\n"
        ),
        "{stdout}"
    );
}

#[test]
fn one_dummy_removed_is_reported() {
    let (folder, gds) = built("rings_one_removed");
    let library = GdsLibrary::load(&gds).unwrap();
    let units = mim_units(&library);
    let y_low = units.iter().map(|unit| unit.1).min().unwrap();
    let mut south: Vec<_> = units.iter().copied().filter(|unit| unit.1 == y_low).collect();
    south.sort();
    let copy = folder.join("one_removed.gds");
    copy_without(&gds, &copy, &[south[3]], &[MIM, VMIM]);

    let (code, stdout, stderr) = rings(&copy);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert!(stdout.contains("ring site at row 0, column 3"), "{stdout}");
    assert!(stdout.contains("has no dummy unit"), "{stdout}");
    assert!(stdout.contains("dummy units: FAIL\n"), "{stdout}");
    assert!(stdout.ends_with("rings: FAIL\n"), "{stdout}");
}

/// The MIM rectangle at a site, counted from the south-west unit on the array's pitch.
fn unit_at(units: &[(i32, i32, i32, i32)], row: i32, column: i32) -> (i32, i32, i32, i32) {
    let x_low = units.iter().map(|unit| unit.0).min().unwrap();
    let y_low = units.iter().map(|unit| unit.1).min().unwrap();
    let mut xs: Vec<i32> = units.iter().map(|unit| unit.0).collect();
    xs.sort();
    xs.dedup();
    let pitch = xs[1] - xs[0];
    let (x, y) = (x_low + column * pitch, y_low + row * pitch);
    *units.iter().find(|unit| unit.0 == x && unit.1 == y).unwrap()
}

#[test]
fn one_corner_dummy_removed_is_reported() {
    let (folder, gds) = built("rings_corner_removed");
    let library = GdsLibrary::load(&gds).unwrap();
    let units = mim_units(&library);
    let corner = unit_at(&units, 1, 9);
    assert_eq!(
        (corner.0, corner.1),
        (141_200, 18_000),
        "the site of the random-fault run"
    );
    let copy = folder.join("corner_removed.gds");
    copy_without(&gds, &copy, &[corner], &[MIM, VMIM]);

    let (code, stdout, stderr) = rings(&copy);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert!(
        stdout.contains("dummy site at row 1, column 9 (141.200, 18.000) um has no dummy unit"),
        "{stdout}"
    );
    assert_eq!(stdout.matches(" site at ").count(), 1, "{stdout}");
    assert!(stdout.contains("dummy units: FAIL\n"), "{stdout}");
    assert!(stdout.ends_with("rings: FAIL\n"), "{stdout}");
}

#[test]
fn floorplan_of_another_design_is_reported() {
    // Two Ci units fewer, so that two Ci sites of the drawn array are dummy sites of the design.
    let (folder, gds) = built("rings_other_design");
    let other = array_variant(&folder, "ci_units = 100\n", "ci_units = 98\n");
    let (code, stdout, stderr) = rings_against(&gds, &other);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert!(stdout.contains("holds a unit with its top plate on INM"), "{stdout}");
    assert!(stdout.contains("dummy units: FAIL\n"), "{stdout}");
    assert!(stdout.ends_with("rings: FAIL\n"), "{stdout}");

    // Two Ci units more, so that two dummy sites of the drawn array are Ci sites of the design.
    let more = array_variant(&folder, "ci_units = 100\n", "ci_units = 102\n");
    let (code, stdout, stderr) = rings_against(&gds, &more);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert_eq!(
        stdout.matches("holds a dummy with both plates on VSS").count(),
        2,
        "{stdout}"
    );
    assert!(stdout.contains("dummy units: FAIL\n"), "{stdout}");
    assert!(stdout.ends_with("rings: FAIL\n"), "{stdout}");
}

#[test]
fn design_of_another_unit_size_is_reported() {
    let (folder, gds) = built("rings_other_unit");
    let other = array_variant(&folder, "unit_side_um = 13.6\n", "unit_side_um = 13.0\n");
    let (code, stdout, stderr) = rings_against(&gds, &other);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert!(
        stdout.contains("no capacitor array of 13.000 um units, the unit of the design's floorplan"),
        "{stdout}"
    );
}

#[test]
fn removed_ring_is_reported() {
    let (folder, gds) = built("rings_none");
    let library = GdsLibrary::load(&gds).unwrap();
    let ring = ring_sites(&mim_units(&library));
    assert_eq!(ring.len(), 48);
    let copy = folder.join("no_ring.gds");
    copy_without(&gds, &copy, &ring, &[MIM, VMIM]);

    let (code, stdout, stderr) = rings(&copy);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert!(stdout.contains("11 rows by 11 columns"), "{stdout}");
    assert!(
        stdout.contains("where its floorplan has 13 by 13, so only its outer ring is checked"),
        "{stdout}"
    );
    assert!(stdout.contains("top plate on INM"), "{stdout}");
    assert!(stdout.contains("dummy units: FAIL\n"), "{stdout}");
    assert!(stdout.ends_with("rings: FAIL\n"), "{stdout}");
}

#[test]
fn untied_dummy_is_reported() {
    let (folder, gds) = built("rings_untied");
    let library = GdsLibrary::load(&gds).unwrap();
    let units = mim_units(&library);
    let x_low = units.iter().map(|unit| unit.0).min().unwrap();
    let mut west: Vec<_> = units.iter().copied().filter(|unit| unit.0 == x_low).collect();
    west.sort_by_key(|unit| unit.1);
    // The tie of a west dummy lies beside its MIM, so the search area reaches 5 um further west.
    let unit = west[5];
    let area = (unit.0 - 5_000, unit.1, unit.2, unit.3);
    let copy = folder.join("untied.gds");
    copy_without(&gds, &copy, &[area], &[TOPVIA1]);

    let (code, stdout, stderr) = rings(&copy);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert!(stdout.contains("ring site at row 5, column 0"), "{stdout}");
    assert!(stdout.contains("top plate on unnamed net"), "{stdout}");
}

#[test]
fn missing_file_fails_with_a_clear_error() {
    let (code, stdout, stderr) = rings(Path::new("build/tests/no_such_folder/none.gds"));
    assert_eq!(code, Some(2), "{stdout}{stderr}");
    assert!(stderr.contains("no GDS file at"), "{stderr}");
    assert!(stdout.is_empty(), "{stdout}");
}

#[test]
fn garbled_file_fails_with_a_clear_error() {
    let (folder, gds) = built("rings_garbled");
    for broken in common::garbled_copies(&folder, &gds) {
        let (code, stdout, stderr) = rings(&broken);
        assert_eq!(code, Some(2), "{}: {stdout}{stderr}", broken.display());
        assert!(stderr.contains("is not a readable GDS file"), "{stderr}");
    }
}

#[test]
fn missing_or_garbled_design_fails_with_a_clear_error() {
    let (folder, gds) = built("rings_bad_design");
    let garbled = folder.join("garbled.toml");
    std::fs::write(&garbled, "caps = 3\n").unwrap();
    for (design, message) in [
        (folder.join("none.toml"), "cannot read design file"),
        (garbled, "is not valid"),
    ] {
        let (code, stdout, stderr) = rings_against(&gds, &design);
        assert_eq!(code, Some(2), "{}: {stdout}{stderr}", design.display());
        assert!(stderr.contains(message), "{stderr}");
        assert!(stdout.is_empty(), "{stdout}");
    }
}

// ARRAY PLACED IN THE BLOCK
// The block holds hv PMOS fingers and the op-amp's Cc row beside the placed array. The ring
// check compares the units inside the placed array with the floorplan and leaves Cc alone.

fn built_block(name: &str) -> (PathBuf, PathBuf) {
    let (folder, _) = built(name);
    let gds = folder.join("preamp.gds");
    (folder, gds)
}

#[test]
fn built_block_compares_its_placed_array() {
    let (_, gds) = built_block("rings_block_pass");
    let (code, stdout, stderr) = rings(&gds);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert!(
        stdout.starts_with(
            "cell preamp\ndummy units: checked on the MIM units inside the preamp_caps at (0.000, 3.000) to \
             (203.600, 206.600) um\n  3 MIM units outside preamp_caps not checked"
        ),
        "{stdout}"
    );
    assert_eq!(stdout.matches("capacitor array ").count(), 1, "{stdout}");
    assert!(
        stdout.contains("13 rows by 13 columns at 15.400 um by 15.400 um pitch"),
        "{stdout}"
    );
    assert!(stdout.contains("dummy sites: all 68 of the floorplan"), "{stdout}");
    assert!(stdout.contains("dummy units: PASS\n"), "{stdout}");
    assert!(stdout.contains("in the preamp_pair placed at"), "{stdout}");
    assert!(stdout.contains("guard rings: PASS\n"), "{stdout}");
    assert!(stdout.ends_with("rings: PASS\n"), "{stdout}");
}

#[test]
fn block_with_one_dummy_removed_from_its_array_fails() {
    let (folder, gds) = built_block("rings_block_removed");
    let library = GdsLibrary::load(&gds).unwrap();
    let corner = unit_at(&mim_units(&library), 1, 9);
    let copy = folder.join("block_removed.gds");
    copy_without(&gds, &copy, &[corner], &[MIM, VMIM]);

    let (code, stdout, stderr) = rings(&copy);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    // The array is placed 3 um north of the block's origin.
    assert!(
        stdout.contains("dummy site at row 1, column 9 (141.200, 21.000) um has no dummy unit"),
        "{stdout}"
    );
    assert_eq!(stdout.matches(" site at ").count(), 1, "{stdout}");
    assert!(stdout.contains("dummy units: FAIL\n"), "{stdout}");
    assert!(stdout.contains("guard rings: PASS\n"), "{stdout}");
    assert!(stdout.ends_with("rings: FAIL\n"), "{stdout}");
}

#[test]
fn block_against_the_floorplan_of_another_design_fails() {
    let (folder, gds) = built_block("rings_block_other_design");
    let other = array_variant(&folder, "ci_units = 100\n", "ci_units = 98\n");
    let (code, stdout, stderr) = rings_against(&gds, &other);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert_eq!(
        stdout.matches("holds a unit with its top plate on INM").count(),
        2,
        "{stdout}"
    );
    assert!(stdout.contains("dummy units: FAIL\n"), "{stdout}");
    assert!(stdout.ends_with("rings: FAIL\n"), "{stdout}");
}

#[test]
fn block_whose_array_lost_its_units_fails() {
    let (folder, gds) = built_block("rings_block_empty");
    let library = GdsLibrary::load(&gds).unwrap();
    let units = mim_units(&library);
    let copy = folder.join("block_empty.gds");
    copy_without(&gds, &copy, &units, &[MIM, VMIM]);

    let (code, stdout, stderr) = rings(&copy);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert!(
        stdout.contains("no MIM units inside the placed preamp_caps, so there is no capacitor array to check"),
        "{stdout}"
    );
    assert!(stdout.contains("3 MIM units outside preamp_caps not checked"), "{stdout}");
    assert!(stdout.contains("dummy units: FAIL\n"), "{stdout}");
    assert!(stdout.ends_with("rings: FAIL\n"), "{stdout}");
}
