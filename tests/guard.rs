mod common;

use std::path::{Path, PathBuf};
use std::sync::Arc;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans};
use sulgm::check::guard::CONTACT_PITCH;
use sulgm::design::Design;
use sulgm::floorplan::pair::PairPlan;
use sulgm::floorplan::pseudo::PseudoPlan;
use sulgm::geometry::Rect;
use sulgm::kit::layers::{Layer, ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD, THICKGATEOX};
use sulgm::kit::rules;
use sulgm::layout::geometry::Cell;
use sulgm::layout::{gds, pair};

// SYNTHETIC PAIR
// A small cell drawn the way the pair's floorplan places its rings, for the cases that need
// three rows or no fingers. It is not named preamp_pair, so no floorplan is compared with it.

const LENGTH: i64 = 400;
const FINGER_WIDTH: i64 = 4_000;
const TIE_SPACE: i64 = 580;
const TIE_WIDTH: i64 = 300;
const SHARED_DIFFUSION: i64 = 380;
const END_DIFFUSION: i64 = 340;

/// Contact positions along a line from `low` to `high`, `space` apart.
fn cut_positions(low: i64, high: i64, space: i64) -> Vec<i64> {
    let mut positions = Vec::new();
    let mut position = low;
    while position + rules::CNT_A_SIZE <= high {
        positions.push(position);
        position += rules::CNT_A_SIZE + space;
    }
    positions
}

/// South, north, west and east sides of a ring given by its outer edge.
fn sides(outer: &Rect, width: i64) -> [Rect; 4] {
    let Rect { x0, y0, x1, y1 } = *outer;
    [
        Rect::new(x0, y0, x1, y0 + width),
        Rect::new(x0, y1 - width, x1, y1),
        Rect::new(x0, y0, x0 + width, y1),
        Rect::new(x1 - width, y0, x1, y1),
    ]
}

/// A ring of tie Activ with contacts and Metal1, and strips across it from side to side.
fn draw_ring(cell: &mut Cell, outer: &Rect, strips: &[Rect], net: &str) {
    let [_, _, west, east] = sides(outer, TIE_WIDTH);
    let inset = rules::CNT_C_ACTIV_ENCLOSURE;
    for side in [west, east] {
        cell.add(ACTIV, side, net);
        cell.add(METAL1, side, net);
        for y in cut_positions(side.y0 + inset, side.y1 - inset, rules::CNT_B_SPACE) {
            cell.add(CONT, Rect::square(side.x0 + inset, y, rules::CNT_A_SIZE), net);
        }
    }
    let reach = inset + rules::CNT_A_SIZE + rules::CNT_B_SPACE;
    for strip in strips {
        cell.add(ACTIV, *strip, net);
        cell.add(METAL1, *strip, net);
        for x in cut_positions(strip.x0 + reach, strip.x1 - reach, rules::CNT_B_SPACE) {
            cell.add(CONT, Rect::square(x, strip.y0 + inset, rules::CNT_A_SIZE), net);
        }
    }
}

/// Rows of hv PMOS fingers in an N-well with an n+ ring and tie strips, inside a p+ ring.
fn synthetic_pair(rows: usize, gates: usize) -> Cell {
    let mut cell = Cell::new("guard_study");
    let edge = 30 + TIE_WIDTH + 240 + 620 + TIE_WIDTH + TIE_SPACE;
    let row_pitch = FINGER_WIDTH + 2 * TIE_SPACE + TIE_WIDTH;
    let activ_length = gates as i64 * LENGTH + (gates as i64 - 1) * SHARED_DIFFUSION + 2 * END_DIFFUSION;
    let mut activ_rows = Vec::new();
    for row in 0..rows as i64 {
        let activ = Rect::new(
            edge,
            edge + row * row_pitch,
            edge + activ_length,
            edge + row * row_pitch + FINGER_WIDTH,
        );
        cell.add(ACTIV, activ, "TAIL");
        cell.add(
            PSD,
            Rect::new(activ.x0 - 400, activ.y0 - 400, activ.x1 + 400, activ.y1 + 400),
            "TAIL",
        );
        for gate in 0..gates as i64 {
            let x = activ.x0 + END_DIFFUSION + gate * (LENGTH + SHARED_DIFFUSION);
            cell.add(GATPOLY, Rect::new(x, activ.y0 - 180, x + LENGTH, activ.y1 + 180), "INM");
            // A source or drain column west of each gate, whose contacts are not the ring's.
            let column = x - 110 - rules::CNT_A_SIZE;
            cell.add(
                METAL1,
                Rect::new(column - 50, activ.y0 + 70, column + 210, activ.y1 - 70),
                "TAIL",
            );
            for y in cut_positions(activ.y0 + 120, activ.y1 - 120, rules::CNT_B_SPACE) {
                cell.add(CONT, Rect::square(column, y, rules::CNT_A_SIZE), "TAIL");
            }
        }
        activ_rows.push(activ);
    }
    let activ = activ_rows.iter().copied().reduce(|all, row| all.union(&row)).unwrap();
    let n_ring = activ.grow(TIE_SPACE + TIE_WIDTH);
    let [south, north, _, _] = sides(&n_ring, TIE_WIDTH);
    let mut strips = vec![south, north];
    for pair in activ_rows.windows(2) {
        let y0 = pair[0].y1 + TIE_SPACE;
        strips.push(Rect::new(n_ring.x0, y0, n_ring.x1, y0 + TIE_WIDTH));
    }
    draw_ring(&mut cell, &n_ring, &strips, "TAIL");
    let well = n_ring.grow(620);
    cell.add(NWELL, well, "TAIL");
    cell.add(THICKGATEOX, n_ring.grow(270), "TAIL");
    let p_ring = well.grow(240 + TIE_WIDTH);
    let [south, north, _, _] = sides(&p_ring, TIE_WIDTH);
    draw_ring(&mut cell, &p_ring, &[south, north], "VSS");
    for side in sides(&p_ring.grow(30), TIE_WIDTH + 60) {
        cell.add(PSD, side, "VSS");
    }
    cell.move_to_origin();
    cell
}

fn synthetic(name: &str, rows: usize) -> (PathBuf, PathBuf) {
    let folder = common::run_folder(name);
    let gds = folder.join("guard_study.gds");
    gds::write(&synthetic_pair(rows, 8), &gds).unwrap();
    (folder, gds)
}

// EDITS OF A FLAT GDS

fn rect_of(boundary: &GdsBoundary) -> Rect {
    let xs = boundary.xy.iter().map(|point| point.x as i64);
    let ys = boundary.xy.iter().map(|point| point.y as i64);
    Rect::new(
        xs.clone().min().unwrap(),
        ys.clone().min().unwrap(),
        xs.max().unwrap(),
        ys.max().unwrap(),
    )
}

fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    let point = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: vec![
            point(rect.x0, rect.y0),
            point(rect.x1, rect.y0),
            point(rect.x1, rect.y1),
            point(rect.x0, rect.y1),
            point(rect.x0, rect.y0),
        ],
        ..Default::default()
    })
}

fn on(boundary: &GdsBoundary, layers: &[Layer]) -> bool {
    layers.iter().any(|layer| layer.is(boundary.layer, boundary.datatype))
}

/// A copy of a flat GDS, edited shape by shape.
struct Edit {
    library: GdsLibrary,
    changed: usize,
}

impl Edit {
    fn load(path: &Path) -> Edit {
        let library = GdsLibrary::load(path).unwrap();
        assert_eq!(library.structs.len(), 1, "{} is not a flat cell", path.display());
        Edit { library, changed: 0 }
    }

    fn rects(&self, layer: Layer) -> Vec<Rect> {
        self.library.structs[0]
            .elems
            .iter()
            .filter_map(|element| match element {
                GdsElement::GdsBoundary(shape) if on(shape, &[layer]) => Some(rect_of(shape)),
                _ => None,
            })
            .collect()
    }

    /// Removes the shapes on `layers` that `chosen` picks.
    fn remove(&mut self, layers: &[Layer], chosen: impl Fn(&Rect) -> bool) -> &mut Edit {
        let elements = &mut self.library.structs[0].elems;
        let before = elements.len();
        elements.retain(|element| match element {
            GdsElement::GdsBoundary(shape) => !(on(shape, layers) && chosen(&rect_of(shape))),
            _ => true,
        });
        self.changed += before - elements.len();
        self
    }

    /// Cuts a window out of every shape on `layers`, keeping the pieces outside it. A contact
    /// that reaches into the window goes whole.
    fn cut(&mut self, window: &Rect, layers: &[Layer]) -> &mut Edit {
        let mut kept = Vec::new();
        for element in self.library.structs[0].elems.drain(..) {
            match &element {
                GdsElement::GdsBoundary(shape) if on(shape, layers) && rect_of(shape).overlaps(window) => {
                    let layer = layers
                        .iter()
                        .find(|layer| layer.is(shape.layer, shape.datatype))
                        .unwrap();
                    if *layer != CONT {
                        kept.extend(
                            rect_of(shape)
                                .subtract(window)
                                .iter()
                                .map(|piece| boundary(*layer, piece)),
                        );
                    }
                    self.changed += 1;
                }
                _ => kept.push(element),
            }
        }
        self.library.structs[0].elems = kept;
        self
    }

    fn add(&mut self, layer: Layer, rect: &Rect) -> &mut Edit {
        self.library.structs[0].elems.push(boundary(layer, rect));
        self.changed += 1;
        self
    }

    fn save(&self, path: &Path) -> PathBuf {
        assert!(self.changed > 0, "the edit changed nothing");
        self.library.save(path).unwrap();
        path.to_path_buf()
    }
}

fn bounds(rects: &[Rect]) -> Rect {
    rects.iter().copied().reduce(|all, rect| all.union(&rect)).unwrap()
}

/// The rings of a pair layout, found from its shapes.
struct Rings {
    well: Rect,
    /// p+ Activ outside the well and n+ Activ inside it.
    p_ring: Vec<Rect>,
    n_ring: Vec<Rect>,
    device_activ: Vec<Rect>,
}

impl Rings {
    fn find(edit: &Edit) -> Rings {
        let well = bounds(&edit.rects(NWELL));
        let implant = edit.rects(PSD);
        let under_implant = |rect: &Rect| implant.iter().any(|psd| psd.overlaps(rect));
        let activ = edit.rects(ACTIV);
        Rings {
            well,
            p_ring: activ.iter().copied().filter(|rect| !rect.overlaps(&well)).collect(),
            n_ring: activ
                .iter()
                .copied()
                .filter(|rect| well.contains(rect) && !under_implant(rect))
                .collect(),
            device_activ: activ
                .iter()
                .copied()
                .filter(|rect| well.contains(rect) && under_implant(rect))
                .collect(),
        }
    }

    /// The lying strips of a ring, from the south.
    fn strips(ring: &[Rect]) -> Vec<Rect> {
        let mut strips: Vec<Rect> = ring
            .iter()
            .copied()
            .filter(|rect| rect.width() > rect.height())
            .collect();
        strips.sort_by_key(|strip| strip.y0);
        strips
    }

    fn west_side(ring: &[Rect]) -> Rect {
        *ring
            .iter()
            .filter(|rect| rect.height() > rect.width())
            .min_by_key(|rect| rect.x0)
            .unwrap()
    }

    fn east_side(ring: &[Rect]) -> Rect {
        *ring
            .iter()
            .filter(|rect| rect.height() > rect.width())
            .max_by_key(|rect| rect.x1)
            .unwrap()
    }

    fn n_ties(&self) -> Vec<Rect> {
        let strips = Rings::strips(&self.n_ring);
        strips[1..strips.len() - 1].to_vec()
    }
}

/// A window of one micrometre across the middle of a lying strip, reaching past its long edges.
fn gap_across(strip: &Rect) -> Rect {
    let (x, _) = strip.centre();
    Rect::new(x - 500, strip.y0 - 200, x + 500, strip.y1 + 200)
}

const RING_LAYERS: [Layer; 3] = [ACTIV, CONT, METAL1];

// RUNS

/// The hand-sized design's pair, drawn by the tiler into a run folder.
fn built(name: &str) -> (PathBuf, PathBuf) {
    let folder = common::run_folder(name);
    common::build_array(&folder);
    let gds = folder.join("preamp_pair.gds");
    assert!(gds.is_file(), "sulgm layout wrote no {}", gds.display());
    (folder, gds)
}

fn rings_against(gds: &Path, design: &Path) -> (Option<i32>, String, String) {
    let output = common::sulgm(&["rings", gds.to_str().unwrap(), "--design", design.to_str().unwrap()]);
    (
        output.status.code(),
        common::text(&output.stdout),
        common::text(&output.stderr),
    )
}

fn rings(gds: &Path) -> (Option<i32>, String, String) {
    rings_against(gds, Path::new(common::HAND_DESIGN))
}

fn fails_with(gds: &Path, messages: &[&str]) -> String {
    let (code, stdout, stderr) = rings(gds);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    for message in messages {
        assert!(stdout.contains(message), "{message}: {stdout}");
    }
    assert!(stdout.contains("guard rings: FAIL\n"), "{stdout}");
    assert!(stdout.ends_with("rings: FAIL\n"), "{stdout}");
    stdout
}

// BUILT PAIR

#[test]
fn built_pair_passes() {
    let (_, gds) = built("guard_pass");
    let (code, stdout, stderr) = rings(&gds);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert!(stdout.starts_with("cell preamp_pair\n"), "{stdout}");
    assert!(stdout.contains("dummy units: not checked, since the cell holds no MIM unit\n"), "{stdout}");
    // 40 fingers of each device in two rows, with a dummy at each end of each row.
    assert!(stdout.contains(": 84 hv PMOS fingers in 2 rows\n"), "{stdout}");
    assert!(
        stdout.contains("fingers: 40 of M1, 40 of M2 and 4 dummies, each where the design's floorplan places it"),
        "{stdout}"
    );
    assert!(
        stdout.contains("n+ ring inside the well: closed in Activ, Metal1 and contacts around all 84 fingers"),
        "{stdout}"
    );
    assert!(stdout.contains("p+ ring outside the well: closed"), "{stdout}");
    assert!(stdout.ends_with("guard rings: PASS\nrings: PASS\n"), "{stdout}");
}

#[test]
fn deleted_p_ring_fails() {
    let (folder, gds) = built("guard_no_p_ring");
    let mut edit = Edit::load(&gds);
    let well = Rings::find(&edit).well;
    let copy = edit
        .remove(&[ACTIV, CONT, METAL1, PSD], |rect| !rect.overlaps(&well))
        .save(&folder.join("no_p_ring.gds"));
    fails_with(&copy, &["no p+ Activ lies outside the N-wells, so the well has no p+ ring"]);
}

#[test]
fn gap_in_the_p_ring_fails() {
    let (folder, gds) = built("guard_p_gap");
    let mut edit = Edit::load(&gds);
    let north = *Rings::strips(&Rings::find(&edit).p_ring).last().unwrap();
    let copy = edit.cut(&gap_across(&north), &RING_LAYERS).save(&folder.join("p_gap.gds"));
    let stdout = fails_with(
        &copy,
        &[
            "the p+ ring's Activ is open on its north side near",
            "the p+ ring's Metal1 over its Activ is open on its north side",
            "the p+ ring's contacts leave a gap of more than 1.000 um on its north side",
            "where the well reaches the outside",
        ],
    );
    assert!(!stdout.contains("the n+ ring's"), "{stdout}");
}

#[test]
fn gap_in_the_n_ring_fails() {
    let (folder, gds) = built("guard_n_gap");
    let mut edit = Edit::load(&gds);
    let south = Rings::strips(&Rings::find(&edit).n_ring)[0];
    let copy = edit.cut(&gap_across(&south), &RING_LAYERS).save(&folder.join("n_gap.gds"));
    let stdout = fails_with(
        &copy,
        &[
            "the n+ ring's Activ is open on its south side near",
            "where a finger reaches the outside",
        ],
    );
    assert!(!stdout.contains("the p+ ring's"), "{stdout}");
}

#[test]
fn gap_in_the_n_ring_metal_alone_fails() {
    let (folder, gds) = built("guard_n_metal_gap");
    let mut edit = Edit::load(&gds);
    let east = Rings::east_side(&Rings::find(&edit).n_ring);
    // A quarter of the way up, clear of the tie strip in the middle.
    let y = east.y0 + east.height() / 4;
    let window = Rect::new(east.x0 - 200, y - 500, east.x1 + 200, y + 500);
    let copy = edit.cut(&window, &[METAL1]).save(&folder.join("n_metal_gap.gds"));
    let stdout = fails_with(&copy, &["the n+ ring's Metal1 over its Activ is open on its east side near"]);
    assert!(!stdout.contains("the n+ ring's Activ is open"), "{stdout}");
}

/// A copy without one tie strip of the n+ ring, its Activ, Metal1 and the contacts between the sides.
fn tie_deleted(folder: &Path, gds: &Path, tie: usize) -> PathBuf {
    let mut edit = Edit::load(gds);
    let rings = Rings::find(&edit);
    let deleted = rings.n_ties()[tie];
    // The sides' contact columns stay, so only the tie's own contacts between them go.
    let between = Rect::new(
        Rings::west_side(&rings.n_ring).x1,
        deleted.y0,
        Rings::east_side(&rings.n_ring).x0,
        deleted.y1,
    );
    edit.remove(&[ACTIV, METAL1], |rect| deleted.grow(200).contains(rect))
        .remove(&[CONT], |rect| between.contains(rect))
        .save(&folder.join(format!("no_tie_{tie}.gds")))
}

#[test]
fn deleted_tie_strip_fails() {
    let (folder, gds) = built("guard_no_tie");
    let copy = tie_deleted(&folder, &gds, 0);
    let stdout = fails_with(
        &copy,
        &["rows 1 and 2 (y ", "share one space inside the n+ ring's Activ, so no tie strip"],
    );
    assert!(!stdout.contains("is open"), "{stdout}");
}

#[test]
fn tie_strip_short_of_one_side_fails() {
    let (folder, gds) = built("guard_short_tie");
    let mut edit = Edit::load(&gds);
    let rings = Rings::find(&edit);
    let tie = rings.n_ties()[0];
    let east = Rings::east_side(&rings.n_ring);
    // Five nanometres of the tie cut away where it meets the ring's east side.
    let window = Rect::new(east.x0 - 5, tie.y0, east.x0, tie.y1);
    let copy = edit.cut(&window, &RING_LAYERS).save(&folder.join("short_tie.gds"));
    let stdout = fails_with(&copy, &["rows 1 and 2 (y ", "share one space inside the n+ ring's Activ"]);
    assert!(!stdout.contains("the n+ ring's Activ is open"), "{stdout}");
}

#[test]
fn n_ring_outside_the_well_fails() {
    let (folder, gds) = built("guard_n_outside");
    let mut edit = Edit::load(&gds);
    let rings = Rings::find(&edit);
    // The well shrinks to just past the rows' Activ, short of the n+ ring's inner edge.
    let well = bounds(&rings.device_activ).grow(TIE_SPACE - 80);
    let copy = edit.remove(&[NWELL], |_| true).add(NWELL, &well).save(&folder.join("n_outside.gds"));
    fails_with(
        &copy,
        &[
            "no n+ Activ lies wholly inside the well, so the well has no n+ ring",
            "crosses the edge of the well",
        ],
    );
}

/// Contacts on the middle stretch of a lying strip, away from the sides' columns, from the west.
fn strip_contacts(edit: &Edit, strip: &Rect) -> Vec<Rect> {
    let mut contacts: Vec<Rect> = edit
        .rects(CONT)
        .into_iter()
        .filter(|contact| strip.contains(contact) && contact.x0 > strip.x0 + 1_000 && contact.x1 < strip.x1 - 1_000)
        .collect();
    contacts.sort_by_key(|contact| contact.x0);
    contacts
}

/// A copy whose p+ north strip has the three contacts after its middle one replaced by one
/// contact `offset` east of the middle one, and the span from the middle one to the next kept.
fn contact_moved(folder: &Path, gds: &Path, offset: impl Fn(i64) -> i64) -> (PathBuf, i64) {
    let mut edit = Edit::load(gds);
    let north = *Rings::strips(&Rings::find(&edit).p_ring).last().unwrap();
    let contacts = strip_contacts(&edit, &north);
    let middle = contacts.len() / 2;
    assert!(contacts.len() > middle + 4, "{contacts:?}");
    let first = contacts[middle];
    let removed: Vec<Rect> = contacts[middle + 1..middle + 4].to_vec();
    let span = contacts[middle + 4].x0 - first.x0;
    assert!(span > CONTACT_PITCH && span < 2 * CONTACT_PITCH, "a span of {span} nm");
    let shift = offset(span);
    let moved = Rect::new(first.x0 + shift, first.y0, first.x1 + shift, first.y1);
    let copy = edit
        .remove(&[CONT], |rect| removed.contains(rect))
        .add(CONT, &moved)
        .save(&folder.join(format!("contact_{shift}.gds")));
    (copy, shift)
}

#[test]
fn contacts_at_the_pitch_pass_and_just_past_it_fail_in_both_orders() {
    let (folder, gds) = built("guard_contact_pitch");
    // The moved contact sits the pitch from one neighbour, and the rest of the span from the other.
    let at_pitch: [&dyn Fn(i64) -> i64; 2] = [&|_| CONTACT_PITCH, &|span| span - CONTACT_PITCH];
    for offset in at_pitch {
        let (copy, shift) = contact_moved(&folder, &gds, offset);
        let (code, stdout, stderr) = rings(&copy);
        assert_eq!(code, Some(0), "shift {shift}: {stdout}{stderr}");
    }
    let past_pitch: [&dyn Fn(i64) -> i64; 2] = [&|_| CONTACT_PITCH + 5, &|span| span - CONTACT_PITCH - 5];
    for offset in past_pitch {
        let (copy, _) = contact_moved(&folder, &gds, offset);
        fails_with(
            &copy,
            &["the p+ ring's contacts leave a gap of more than 1.000 um on its north side"],
        );
    }
}

#[test]
fn floorplan_of_another_design_fails() {
    let (folder, gds) = built("guard_other_design");
    let text = std::fs::read_to_string(common::root().join(common::HAND_DESIGN)).unwrap();
    let (from, to) = ("fingers = 40\nlength_um = 1.0\n", "fingers = 48\nlength_um = 1.0\n");
    assert!(text.contains(from), "the hand design has no M1 of 40 fingers");
    let other = folder.join("design_48.toml");
    std::fs::write(&other, text.replacen(from, to, 1)).unwrap();
    let (code, stdout, stderr) = rings_against(&gds, &other);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert!(stdout.contains("is not an hv PMOS gate of the well"), "{stdout}");
    assert!(stdout.ends_with("guard rings: FAIL\nrings: FAIL\n"), "{stdout}");
}

#[test]
fn missing_gds_fails() {
    let (code, stdout, stderr) = rings(Path::new("build/tests/no_such_folder/preamp_pair.gds"));
    assert_eq!(code, Some(2), "{stdout}{stderr}");
    assert!(stderr.contains("no GDS file at"), "{stderr}");
    assert!(stdout.is_empty(), "{stdout}");
}

#[test]
fn garbled_gds_fails() {
    let (folder, gds) = built("guard_garbled");
    for broken in common::garbled_copies(&folder, &gds) {
        let (code, stdout, stderr) = rings(&broken);
        assert_eq!(code, Some(2), "{}: {stdout}{stderr}", broken.display());
        assert!(stderr.contains("is not a readable GDS file"), "{stderr}");
        assert!(stdout.is_empty(), "{stdout}");
    }
}

#[test]
fn array_cell_still_passes_without_a_guard_ring() {
    let folder = common::run_folder("guard_array");
    let gds = common::build_array(&folder);
    let (code, stdout, stderr) = rings(&gds);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert!(stdout.contains("dummy units: PASS\n"), "{stdout}");
    assert!(
        stdout.contains("guard rings: not checked, since the cell holds no hv PMOS finger\n"),
        "{stdout}"
    );
    assert!(stdout.ends_with("rings: PASS\n"), "{stdout}");
}

// BUILT PSEUDORESISTOR CELL
// preamp_pseudo has three N-wells, MP1's on INM, the chain's on VDD and MP2's on OUT, each in its
// own n+ ring, and one p+ ring around the cell.

fn built_pseudo(name: &str) -> (PathBuf, PathBuf, PseudoPlan) {
    let (folder, _) = built(name);
    let gds = folder.join("preamp_pseudo.gds");
    assert!(gds.is_file(), "sulgm layout wrote no {}", gds.display());
    let design = Design::load(&common::root().join(common::HAND_DESIGN)).unwrap();
    (folder, gds, PseudoPlan::new(&design).unwrap())
}

#[test]
fn built_pseudo_passes() {
    let (_, gds, _) = built_pseudo("guard_pseudo_pass");
    let (code, stdout, stderr) = rings(&gds);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert!(stdout.starts_with("cell preamp_pseudo\n"), "{stdout}");
    for (number, fingers) in [(1, 1), (2, 4), (3, 1)] {
        let well = format!("N-well {number} of ");
        let start = stdout.find(&well).unwrap_or_else(|| panic!("{well}: {stdout}"));
        let report = &stdout[start..];
        assert!(report.contains(&format!(": {fingers} hv PMOS fingers in 1 row\n")), "{stdout}");
        assert!(report.contains("n+ ring inside the well: closed"), "{stdout}");
    }
    assert!(!stdout.contains("N-well 4 "), "{stdout}");
    assert!(stdout.ends_with("guard rings: PASS\nrings: PASS\n"), "{stdout}");
}

#[test]
fn pseudo_with_mp1_ring_opened_fails() {
    let (folder, gds, plan) = built_pseudo("guard_pseudo_mp1_gap");
    let north = plan.mp1_well.ring.sides()[1];
    let copy = Edit::load(&gds)
        .cut(&gap_across(&north), &RING_LAYERS)
        .save(&folder.join("mp1_gap.gds"));
    let stdout = fails_with(
        &copy,
        &["the n+ ring's Activ is open on its north side near", "where a finger reaches the outside"],
    );
    // Only MP1's well fails.
    let second = stdout.find("N-well 2 of ").unwrap();
    assert!(!stdout[second..].contains("is open"), "{stdout}");
    assert!(stdout[..second].contains("the n+ ring's Activ is open"), "{stdout}");
}

#[test]
fn pseudo_without_the_chain_tie_strip_fails() {
    let (folder, gds, plan) = built_pseudo("guard_pseudo_no_tie");
    let tie = plan.chain_tie();
    let [_, _, west, east] = plan.chain_well.ring.sides();
    let between = Rect::new(west.x1, tie.y0, east.x0, tie.y1);
    let copy = Edit::load(&gds)
        .remove(&[ACTIV, METAL1], |rect| *rect == tie)
        .remove(&[CONT], |rect| between.contains(rect))
        .save(&folder.join("no_chain_tie.gds"));
    let stdout = fails_with(&copy, &["the n+ ring's Activ is open on its south side near"]);
    let second = stdout.find("N-well 2 of ").unwrap();
    let third = stdout.find("N-well 3 of ").unwrap();
    assert!(stdout[second..third].contains("is open on its south side"), "{stdout}");
    assert!(!stdout[..second].contains("is open"), "{stdout}");
}

#[test]
fn pseudo_without_the_p_ring_fails() {
    let (folder, gds, plan) = built_pseudo("guard_pseudo_no_p_ring");
    let inside = plan.p_ring.inner();
    let copy = Edit::load(&gds)
        .remove(&[ACTIV, CONT, METAL1, PSD], |rect| !inside.contains(rect))
        .save(&folder.join("no_p_ring.gds"));
    let stdout = fails_with(&copy, &["no p+ Activ lies outside the N-wells, so the well has no p+ ring"]);
    assert_eq!(stdout.matches("so the well has no p+ ring").count(), 3, "{stdout}");
}

#[test]
fn missing_pseudo_gds_fails() {
    let (code, stdout, stderr) = rings(Path::new("build/tests/no_such_folder/preamp_pseudo.gds"));
    assert_eq!(code, Some(2), "{stdout}{stderr}");
    assert!(stderr.contains("no GDS file at"), "{stderr}");
    assert!(stdout.is_empty(), "{stdout}");
}

#[test]
fn garbled_pseudo_gds_fails() {
    let (folder, gds, _) = built_pseudo("guard_pseudo_garbled");
    for broken in common::garbled_copies(&folder, &gds) {
        let (code, stdout, stderr) = rings(&broken);
        assert_eq!(code, Some(2), "{}: {stdout}{stderr}", broken.display());
        assert!(stderr.contains("is not a readable GDS file"), "{stderr}");
        assert!(stdout.is_empty(), "{stdout}");
    }
}

// SYNTHETIC CELLS

#[test]
fn synthetic_rows_pass() {
    for rows in [1, 2, 3] {
        let (_, gds) = synthetic(&format!("guard_synthetic_{rows}"), rows);
        let (code, stdout, stderr) = rings(&gds);
        assert_eq!(code, Some(0), "{stdout}{stderr}");
        let plural = if rows == 1 { "row" } else { "rows" };
        assert!(stdout.contains(&format!(": {} hv PMOS fingers in {rows} {plural}\n", 8 * rows)), "{stdout}");
        assert!(
            stdout.contains(&format!("with each of the {rows} rows in its own space")),
            "{stdout}"
        );
        assert!(!stdout.contains("fingers: "), "{stdout}");
        assert!(stdout.ends_with("guard rings: PASS\nrings: PASS\n"), "{stdout}");
    }
}

#[test]
fn deleted_tie_strip_names_the_rows_beside_it() {
    // Three rows, so that deleting the south and the north tie names different rows.
    for (tie, rows) in [(0, "rows 1 and 2"), (1, "rows 2 and 3")] {
        let (folder, gds) = synthetic(&format!("guard_synthetic_no_tie_{tie}"), 3);
        let copy = tie_deleted(&folder, &gds, tie);
        let stdout = fails_with(
            &copy,
            &[&format!("{rows} (y "), "share one space inside the n+ ring's Activ, so no tie strip"],
        );
        assert_eq!(stdout.matches("share one space inside the n+ ring's Activ").count(), 1, "{stdout}");
    }
}

#[test]
fn cell_without_arrays_or_fingers_fails() {
    let (folder, gds) = synthetic("guard_synthetic_nothing", 2);
    let copy = Edit::load(&gds)
        .remove(&[GATPOLY], |_| true)
        .save(&folder.join("no_gates.gds"));
    let stdout = fails_with(&copy, &["the cell holds no hv PMOS finger, so there is no guard ring to check"]);
    assert!(stdout.contains("no MIM units, so there is no capacitor array to check"), "{stdout}");
    assert!(stdout.contains("dummy units: FAIL\n"), "{stdout}");
}

// PAIR PLACED IN A PARENT
// The committed design's pair placed at an offset of no round figure, so that a check that
// compared the fingers in the parent's frame without the offset would fail.

const PAIR_X: i64 = 13_577;
const PAIR_Y: i64 = 7_919;

fn committed_pair() -> (Cell, PairPlan) {
    let design = Design::load(&common::root().join(common::DESIGN)).unwrap();
    (pair::draw_pair(&design).unwrap(), PairPlan::new(&design).unwrap())
}

/// The pair placed in a parent that draws a Metal1 strap of its own beside it.
fn parent_of(pair: Cell) -> Cell {
    let bounds = pair.bounding_box().unwrap();
    let mut parent = Cell::new("pair_parent");
    parent.add(METAL1, Rect::new(0, 0, 2_000, bounds.height()), "VSS");
    parent.place(&Arc::new(pair), PAIR_X, PAIR_Y);
    parent
}

fn write_parent(name: &str, parent: &Cell) -> PathBuf {
    let gds = common::run_folder(name).join("pair_parent.gds");
    gds::write(parent, &gds).unwrap();
    gds
}

fn committed_rings(gds: &Path) -> (Option<i32>, String, String) {
    rings_against(gds, &common::root().join(common::DESIGN))
}

fn planned_count(plan: &PairPlan) -> usize {
    plan.rows.iter().map(|row| row.gates.len()).sum()
}

#[test]
fn placed_pair_passes() {
    let (pair, plan) = committed_pair();
    let gds = write_parent("guard_placed", &parent_of(pair));
    let (code, stdout, stderr) = committed_rings(&gds);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert!(stdout.starts_with("cell pair_parent\n"), "{stdout}");
    let fingers = planned_count(&plan);
    assert!(stdout.contains(&format!(": {fingers} hv PMOS fingers in {} rows\n", plan.rows.len())), "{stdout}");
    assert!(
        stdout.contains("each where the design's floorplan places it in the preamp_pair placed at (13.577, 7.919) um"),
        "{stdout}"
    );
    assert!(stdout.ends_with("guard rings: PASS\nrings: PASS\n"), "{stdout}");
}

#[test]
fn placed_pair_with_one_finger_moved_five_nanometres_fails() {
    let (mut pair, plan) = committed_pair();
    // A finger of a device in the middle of the first row, taken out of the pair and drawn again
    // in the parent, 5 nm east of where the placed pair had it.
    let row = &plan.rows[0];
    let gate = &row.gates[row.gates.len() / 2];
    let finger = Rect::new(gate.x0, row.activ.y0, gate.x1, row.activ.y1);
    let index = pair
        .shapes
        .iter()
        .position(|shape| shape.layer == GATPOLY && shape.rect.contains(&finger))
        .unwrap();
    let poly = pair.shapes.remove(index);
    let mut parent = parent_of(pair);
    parent.add(GATPOLY, poly.rect.moved(PAIR_X + 5, PAIR_Y), "moved");
    let gds = write_parent("guard_placed_finger_moved", &parent);
    let (code, stdout, stderr) = committed_rings(&gds);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    let planned = finger.moved(PAIR_X, PAIR_Y);
    let at = |rect: &Rect| {
        format!(
            "({:.3}, {:.3}) to ({:.3}, {:.3}) um",
            rect.x0 as f64 / 1000.0,
            rect.y0 as f64 / 1000.0,
            rect.x1 as f64 / 1000.0,
            rect.y1 as f64 / 1000.0
        )
    };
    assert!(
        stdout.contains(&format!(
            "in row 1 at {}, in the preamp_pair placed at (13.577, 7.919) um, is not an hv PMOS gate of the well",
            at(&planned)
        )),
        "{stdout}"
    );
    assert!(
        stdout.contains(&format!(
            "the hv PMOS gate at {} is not a finger of the floorplan",
            at(&planned.moved(5, 0))
        )),
        "{stdout}"
    );
    assert!(stdout.ends_with("guard rings: FAIL\nrings: FAIL\n"), "{stdout}");
}

#[test]
fn placed_pair_with_its_p_ring_opened_fails() {
    let (mut pair, plan) = committed_pair();
    let window = gap_across(&plan.p_ring.sides()[1]);
    let mut opened = Vec::new();
    for shape in pair.shapes.drain(..) {
        if !RING_LAYERS.contains(&shape.layer) || !shape.rect.overlaps(&window) {
            opened.push(shape);
        } else if shape.layer != CONT {
            for piece in shape.rect.subtract(&window) {
                opened.push(sulgm::layout::geometry::Shape { rect: piece, ..shape.clone() });
            }
        }
    }
    pair.shapes = opened;
    let gds = write_parent("guard_placed_p_gap", &parent_of(pair));
    let (code, stdout, stderr) = committed_rings(&gds);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert!(stdout.contains("the p+ ring's Activ is open on its north side near"), "{stdout}");
    assert!(stdout.contains("in the preamp_pair placed at (13.577, 7.919) um"), "{stdout}");
    assert!(stdout.ends_with("guard rings: FAIL\nrings: FAIL\n"), "{stdout}");
}

#[test]
fn pair_placed_turned_and_mirrored_passes() {
    let (pair, plan) = committed_pair();
    let folder = common::run_folder("guard_placed_turned");
    let mut library = gds::library(&parent_of(pair)).unwrap();
    let parent = library.structs.iter_mut().find(|structure| structure.name == "pair_parent").unwrap();
    for element in &mut parent.elems {
        if let GdsElement::GdsStructRef(reference) = element {
            reference.strans = Some(GdsStrans {
                reflected: true,
                angle: Some(90.0),
                ..Default::default()
            });
        }
    }
    let gds = folder.join("turned.gds");
    library.save(&gds).unwrap();
    let (code, stdout, stderr) = committed_rings(&gds);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert!(
        stdout.contains(&format!(": {} hv PMOS fingers in {} rows\n", planned_count(&plan), plan.rows.len())),
        "{stdout}"
    );
    assert!(stdout.contains("placed at (13.577, 7.919) um, turned by 90 degrees, mirrored"), "{stdout}");
}

#[test]
fn parent_with_the_pair_placed_twice_compares_both() {
    let (pair, plan) = committed_pair();
    let width = pair.bounding_box().unwrap().width();
    let mut parent = parent_of(pair);
    let second = Arc::clone(&parent.instances[0].cell);
    parent.place(&second, PAIR_X + width + 3_001, PAIR_Y - 1_003);
    let gds = write_parent("guard_placed_twice", &parent);
    let (code, stdout, stderr) = committed_rings(&gds);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert_eq!(
        stdout.matches(&format!(": {} hv PMOS fingers", planned_count(&plan))).count(),
        2,
        "{stdout}"
    );
    assert!(stdout.contains("placed at (13.577, 7.919) um"), "{stdout}");
    let second_place = format!("placed at ({:.3}, 6.916) um", (PAIR_X + width + 3_001) as f64 / 1000.0);
    assert!(stdout.contains(&second_place), "{stdout}");
}

#[test]
fn placed_pair_without_its_well_fails() {
    let (mut pair, _) = committed_pair();
    pair.shapes.retain(|shape| shape.layer != NWELL);
    let gds = write_parent("guard_placed_no_well", &parent_of(pair));
    let (code, stdout, stderr) = committed_rings(&gds);
    assert_eq!(code, Some(1), "{stdout}{stderr}");
    assert!(
        stdout.contains(
            "no N-well with hv PMOS fingers lies where the design's floorplan places the fingers in the \
             preamp_pair placed at (13.577, 7.919) um"
        ),
        "{stdout}"
    );
    assert!(stdout.contains("lies outside every N-well"), "{stdout}");
    assert!(stdout.ends_with("guard rings: FAIL\nrings: FAIL\n"), "{stdout}");
}
