mod common;

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::Arc;

use gds21::{GdsArrayRef, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};
use sulgm::check::gds_read::{self, FlatLabel, FlatLayout, ReadError};
use sulgm::design::Design;
use sulgm::geometry::Rect;
use sulgm::kit::layers::{Layer, ACTIV, CONT, METAL1, METAL2, TOPMETAL1, TOPMETAL2, TOPVIA2};
use sulgm::layout::array;
use sulgm::layout::gds;
use sulgm::layout::geometry::Cell;

// CELLS

fn child() -> Cell {
    let mut child = Cell::new("child");
    child.add(ACTIV, Rect::new(0, 0, 4_000, 1_000), "A");
    child.add(CONT, Rect::new(200, 200, 360, 360), "A");
    child.add(METAL1, Rect::new(100, 100, 3_900, 900), "A");
    child.label(METAL1, "A", 1_000, 500);
    child
}

/// A parent with its own Metal2 and label and two instances of one child at offsets of no round figure.
fn parent() -> Cell {
    let child = Arc::new(child());
    let mut parent = Cell::new("parent");
    parent.add(METAL2, Rect::new(-500, -500, 9_000, 0), "B");
    parent.label(METAL2, "B", 0, -250);
    parent.place(&child, 1_237, 3_411);
    parent.place(&child, -2_903, 7_019);
    parent
}

fn write(cell: &Cell, folder: &Path, name: &str) -> PathBuf {
    let path = folder.join(name);
    gds::write(cell, &path).unwrap();
    path
}

fn sorted(mut rects: Vec<Rect>) -> Vec<Rect> {
    rects.sort_by_key(|rect| (rect.x0, rect.y0, rect.x1, rect.y1));
    rects
}

fn by_layer(shapes: impl Iterator<Item = (Layer, Rect)>) -> HashMap<Layer, Vec<Rect>> {
    let mut layers: HashMap<Layer, Vec<Rect>> = HashMap::new();
    for (layer, rect) in shapes {
        layers.entry(layer).or_default().push(rect);
    }
    layers.into_iter().map(|(layer, rects)| (layer, sorted(rects))).collect()
}

fn read_layers(layout: &FlatLayout) -> HashMap<Layer, Vec<Rect>> {
    by_layer(
        layout
            .rects
            .iter()
            .flat_map(|(layer, rects)| rects.iter().map(move |rect| (*layer, *rect))),
    )
}

fn texts(labels: &[FlatLabel]) -> Vec<(String, i64, i64)> {
    let mut texts: Vec<(String, i64, i64)> = labels.iter().map(|label| (label.text.clone(), label.x, label.y)).collect();
    texts.sort();
    texts
}

fn read_error(path: &Path, cell: Option<&str>) -> String {
    match gds_read::read(path, cell) {
        Ok(layout) => panic!("{} was read as cell {}", path.display(), layout.cell),
        Err(error) => error.to_string(),
    }
}

/// The written parent with its first reference changed.
fn reference_edited(folder: &Path, name: &str, edit: impl Fn(&mut gds21::GdsStructRef)) -> PathBuf {
    let mut library = gds::library(&parent()).unwrap();
    let top = library.structs.iter_mut().find(|structure| structure.name == "parent").unwrap();
    let reference = top
        .elems
        .iter_mut()
        .find_map(|element| match element {
            GdsElement::GdsStructRef(reference) => Some(reference),
            _ => None,
        })
        .unwrap();
    edit(reference);
    let path = folder.join(name);
    library.save(&path).unwrap();
    path
}

fn turned(angle: f64, reflected: bool) -> impl Fn(&mut gds21::GdsStructRef) {
    move |reference| {
        reference.strans = Some(GdsStrans {
            reflected,
            angle: Some(angle),
            ..Default::default()
        })
    }
}

// ROUND TRIPS

#[test]
fn parent_read_back_flat_equals_the_flattened_cell() {
    let folder = common::run_folder("hierarchy_round_trip");
    let parent = parent();
    let path = write(&parent, &folder, "parent.gds");
    let library = GdsLibrary::load(&path).unwrap();
    let names: Vec<&str> = library.structs.iter().map(|structure| structure.name.as_str()).collect();
    assert_eq!(names, ["child", "parent"]);

    let layout = gds_read::read(&path, None).unwrap();
    assert_eq!(layout.cell, "parent");
    let flat = by_layer(parent.flat_shapes().into_iter().map(|shape| (shape.layer, shape.rect)));
    assert_eq!(read_layers(&layout), flat);
    assert_eq!(flat[&ACTIV].len(), 2);
    assert_eq!(texts(&layout.labels), [("B".to_string(), 0, -250)]);
    assert_eq!(
        texts(&layout.inner_labels),
        [("A".to_string(), -1_903, 7_519), ("A".to_string(), 2_237, 3_911)]
    );
    let offsets: Vec<(i64, i64)> = layout
        .placements_of("child")
        .iter()
        .map(|placement| (placement.dx, placement.dy))
        .collect();
    assert_eq!(offsets, [(1_237, 3_411), (-2_903, 7_019)]);
}

#[test]
fn child_read_by_name_stays_in_its_own_frame() {
    let folder = common::run_folder("hierarchy_child_by_name");
    let path = write(&parent(), &folder, "parent.gds");
    let layout = gds_read::read(&path, Some("child")).unwrap();
    assert_eq!(layout.on(ACTIV), [Rect::new(0, 0, 4_000, 1_000)]);
    assert_eq!(texts(&layout.labels), [("A".to_string(), 1_000, 500)]);
    assert!(layout.inner_labels.is_empty());
}

#[test]
fn top_metals_and_their_labels_are_kept() {
    let folder = common::run_folder("hierarchy_top_metals");
    let mut top = Cell::new("top_metals");
    top.add(TOPMETAL1, Rect::new(0, 0, 3_000, 3_000), "INM");
    top.add(TOPVIA2, Rect::new(1_050, 1_050, 1_950, 1_950), "INM");
    top.add(TOPMETAL2, Rect::new(500, 500, 20_000, 2_500), "INM");
    top.label(TOPMETAL2, "INM", 19_500, 1_500);
    let mut parent = Cell::new("top_parent");
    parent.place(&Arc::new(top), 7_000, -2_000);
    let path = write(&parent, &folder, "top_parent.gds");

    let layout = gds_read::read(&path, None).unwrap();
    assert_eq!(layout.on(TOPVIA2), [Rect::new(8_050, -950, 8_950, -50)]);
    assert_eq!(layout.on(TOPMETAL2), [Rect::new(7_500, -1_500, 27_000, 500)]);
    assert_eq!(layout.on(TOPMETAL1).len(), 1);
    assert_eq!(texts(&layout.inner_labels), [("INM".to_string(), 26_500, -500)]);
    assert_eq!(layout.inner_labels[0].metal, TOPMETAL2);
}

#[test]
fn extents_cover_each_placed_cell_in_the_top_frame() {
    let folder = common::run_folder("hierarchy_extents");
    let path = write(&parent(), &folder, "parent.gds");
    let layout = gds_read::read(&path, None).unwrap();
    let child = Rect::new(0, 0, 4_000, 1_000);
    assert_eq!(
        sorted(layout.extents_of("child")),
        sorted(vec![child.moved(1_237, 3_411), child.moved(-2_903, 7_019)])
    );
    assert!(layout.extents_of("parent").is_empty());

    // The first child turned a quarter about its origin.
    let path = reference_edited(&folder, "turned.gds", turned(90.0, false));
    let layout = gds_read::read(&path, None).unwrap();
    assert!(layout
        .extents_of("child")
        .contains(&Rect::new(1_237 - 1_000, 3_411, 1_237, 3_411 + 4_000)));

    // Two levels down, the parent's extent holds its own Metal2 and both children.
    let mut grandparent = Cell::new("grandparent");
    grandparent.place(&Arc::new(parent()), 10_000, 20_000);
    let path = write(&grandparent, &folder, "grandparent.gds");
    let layout = gds_read::read(&path, None).unwrap();
    assert_eq!(
        sorted(layout.extents_of("child")),
        sorted(vec![child.moved(11_237, 23_411), child.moved(7_097, 27_019)])
    );
    assert_eq!(layout.extents_of("parent"), [Rect::new(7_097, 19_500, 19_000, 28_019)]);
}

#[test]
fn placed_cell_without_known_shapes_has_no_extent() {
    let folder = common::run_folder("hierarchy_empty_extent");
    let mut empty = Cell::new("empty");
    empty.label(METAL1, "A", 0, 0);
    let mut parent = parent();
    parent.place(&Arc::new(empty), 5_000, 5_000);
    let path = write(&parent, &folder, "parent.gds");
    let layout = gds_read::read(&path, None).unwrap();
    assert_eq!(layout.placements_of("empty").len(), 1);
    assert!(layout.extents_of("empty").is_empty());
}

#[test]
fn repeat_writes_are_byte_identical() {
    let folder = common::run_folder("hierarchy_repeat");
    let first = std::fs::read(write(&parent(), &folder, "first.gds")).unwrap();
    let second = std::fs::read(write(&parent(), &folder, "second.gds")).unwrap();
    assert_eq!(first, second);
}

#[test]
fn two_different_cells_of_one_name_are_refused() {
    let folder = common::run_folder("hierarchy_one_name");
    let mut other = child();
    other.add(METAL1, Rect::new(0, 2_000, 100, 2_100), "C");
    let mut parent = parent();
    parent.place(&Arc::new(other), 0, 20_000);
    let path = folder.join("parent.gds");
    let error = gds::write(&parent, &path).unwrap_err();
    assert!(error.contains("two different cells are named child"), "{error}");
    assert!(!path.exists());
}

#[test]
fn quarter_turn_and_mirror_are_read_in_place() {
    let folder = common::run_folder("hierarchy_turned");
    let active = |path: &Path| sorted(gds_read::read(path, None).unwrap().on(ACTIV).to_vec());
    // The first child's Activ of 4 um by 1 um at (1.237, 3.411) um, turned a quarter about its origin.
    let path = reference_edited(&folder, "turned.gds", turned(90.0, false));
    assert!(active(&path).contains(&Rect::new(1_237 - 1_000, 3_411, 1_237, 3_411 + 4_000)));
    let path = reference_edited(&folder, "mirrored.gds", turned(0.0, true));
    assert!(active(&path).contains(&Rect::new(1_237, 3_411 - 1_000, 1_237 + 4_000, 3_411)));
    let path = reference_edited(&folder, "both.gds", turned(270.0, true));
    assert!(active(&path).contains(&Rect::new(1_237 - 1_000, 3_411 - 4_000, 1_237, 3_411)));
}

#[test]
fn array_of_references_is_read_at_every_site() {
    let folder = common::run_folder("hierarchy_array");
    let mut library = gds::library(&parent()).unwrap();
    let top = library.structs.iter_mut().find(|structure| structure.name == "parent").unwrap();
    top.elems.retain(|element| !matches!(element, GdsElement::GdsStructRef(_)));
    top.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
        name: "child".into(),
        xy: [
            GdsPoint::new(100, 200),
            GdsPoint::new(100 + 3 * 5_000, 200),
            GdsPoint::new(100, 200 + 2 * 2_000),
        ],
        cols: 3,
        rows: 2,
        ..Default::default()
    }));
    let path = folder.join("array.gds");
    library.save(&path).unwrap();
    let layout = gds_read::read(&path, None).unwrap();
    let mut expected = Vec::new();
    for row in 0..2 {
        for column in 0..3 {
            expected.push(Rect::new(0, 0, 4_000, 1_000).moved(100 + column * 5_000, 200 + row * 2_000));
        }
    }
    assert_eq!(sorted(layout.on(ACTIV).to_vec()), sorted(expected));

    top_array(&mut library).cols = 0;
    library.save(&path).unwrap();
    let error = read_error(&path, None);
    assert!(error.contains("an array of child in parent has 0 columns and 2 rows"), "{error}");
}

fn top_array(library: &mut GdsLibrary) -> &mut GdsArrayRef {
    library
        .structs
        .iter_mut()
        .flat_map(|structure| structure.elems.iter_mut())
        .find_map(|element| match element {
            GdsElement::GdsArrayRef(reference) => Some(reference),
            _ => None,
        })
        .unwrap()
}

// REFUSED FILES

#[test]
fn unknown_reference_fails() {
    let folder = common::run_folder("hierarchy_unknown");
    let path = reference_edited(&folder, "unknown.gds", |reference| reference.name = "nowhere".into());
    let error = read_error(&path, Some("parent"));
    assert!(
        error.contains("parent places a cell named nowhere, which the file does not hold"),
        "{error}"
    );
    assert!(error.contains("is not a readable GDS file"), "{error}");
}

#[test]
fn turn_off_the_quarters_and_magnification_fail() {
    let folder = common::run_folder("hierarchy_refused_turns");
    let path = reference_edited(&folder, "turned_45.gds", turned(45.0, false));
    let error = read_error(&path, None);
    assert!(error.contains("cannot check this layout: instance of child is turned by 45 degrees"), "{error}");
    let path = reference_edited(&folder, "magnified.gds", |reference| {
        reference.strans = Some(GdsStrans {
            mag: Some(2.0),
            ..Default::default()
        })
    });
    let error = read_error(&path, None);
    assert!(error.contains("instance of child is magnified"), "{error}");
}

#[test]
fn two_top_cells_fail_unless_one_is_named() {
    let folder = common::run_folder("hierarchy_two_tops");
    let mut library = gds::library(&parent()).unwrap();
    let mut other = GdsStruct::new("other");
    other.dates = library.structs[0].dates.clone();
    library.structs.push(other);
    let path = folder.join("two_tops.gds");
    library.save(&path).unwrap();
    let error = read_error(&path, None);
    assert!(error.contains("2 top cells (parent, other); name one with --cell"), "{error}");
    assert_eq!(gds_read::read(&path, Some("parent")).unwrap().on(ACTIV).len(), 2);
    let error = read_error(&path, Some("elsewhere"));
    assert!(error.contains("has no cell named elsewhere"), "{error}");
}

#[test]
fn two_structs_of_one_name_fail() {
    let folder = common::run_folder("hierarchy_twin_structs");
    let mut library = gds::library(&parent()).unwrap();
    let mut twin = library.structs[0].clone();
    twin.elems.clear();
    library.structs.push(twin);
    let path = folder.join("twins.gds");
    library.save(&path).unwrap();
    let error = read_error(&path, Some("parent"));
    assert!(error.contains("two cells are named child"), "{error}");
}

#[test]
fn cyclic_references_fail() {
    let folder = common::run_folder("hierarchy_cycle");
    let mut library = gds::library(&parent()).unwrap();
    let child = library.structs.iter_mut().find(|structure| structure.name == "child").unwrap();
    child.elems.push(GdsElement::GdsStructRef(gds21::GdsStructRef {
        name: "child".into(),
        xy: GdsPoint::new(0, 0),
        ..Default::default()
    }));
    let path = folder.join("cycle.gds");
    library.save(&path).unwrap();
    let error = read_error(&path, Some("parent"));
    assert!(error.contains("deeper than 64 levels or cyclic"), "{error}");
}

#[test]
fn garbled_hierarchical_file_fails() {
    let folder = common::run_folder("hierarchy_garbled");
    let path = write(&parent(), &folder, "parent.gds");
    for broken in common::garbled_copies(&folder, &path) {
        match gds_read::read(&broken, None) {
            Err(ReadError::Garbled(_, _)) => {}
            other => panic!("{}: {other:?}", broken.display()),
        }
    }
}

// COMMANDS ON A PLACED ARRAY

/// The hand-sized design's array placed in a parent that labels nothing, so that its nets take
/// the array's own labels.
fn placed_array(name: &str) -> PathBuf {
    let folder = common::run_folder(name);
    let design = Design::load(&common::root().join(common::HAND_DESIGN)).unwrap();
    let mut parent = Cell::new("array_parent");
    parent.place(&Arc::new(array::draw_array(&design.caps).unwrap()), 31_415, 9_265);
    write(&parent, &folder, "array_parent.gds")
}

#[test]
fn placed_array_passes_the_ring_and_cut_checks() {
    let gds = placed_array("hierarchy_placed_array");
    let gds = gds.to_str().unwrap();
    let output = common::sulgm(&["rings", gds, "--design", common::HAND_DESIGN]);
    let stdout = common::text(&output.stdout);
    assert_eq!(output.status.code(), Some(0), "{stdout}{}", common::text(&output.stderr));
    assert!(stdout.starts_with("cell array_parent\n"), "{stdout}");
    assert!(stdout.contains("dummy sites: all "), "{stdout}");
    assert!(stdout.ends_with("rings: PASS\n"), "{stdout}");

    let output = common::sulgm(&["cuts", gds]);
    let stdout = common::text(&output.stdout);
    assert_eq!(output.status.code(), Some(0), "{stdout}{}", common::text(&output.stderr));
    assert!(stdout.contains("TopVia1: 480 cuts"), "{stdout}");
    assert!(stdout.ends_with("cut enclosure: PASS\n"), "{stdout}");
}
