mod common;

use std::collections::BTreeSet;
use std::ops::Range;
use std::sync::{Arc, OnceLock};

use sulgm::design::Design;
use sulgm::floorplan::preamp::{
    outline, Outlines, PreampPlan, GROUND_LOW, IBIAS, IN, INM, OUT, PORTS, RST, VDD, VREF, VSS,
};
use sulgm::floorplan::{array, opamp, pseudo};
use sulgm::geometry::Rect;
use sulgm::kit::layers::{
    Layer, ACTIV, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA3, VIA4,
};
use sulgm::kit::rules;
use sulgm::layout::geometry::{Cell, Shape};
use sulgm::layout::preamp::{assemble, draw_preamp, draw_with, Cells, PreampError};
use sulgm::optimize::area::area;
use sulgm::union_find::UnionFind;

fn committed() -> Design {
    Design::load(&common::root().join(common::DESIGN)).unwrap()
}

fn hand_sized() -> Design {
    Design::load(&common::root().join(common::HAND_DESIGN)).unwrap()
}

/// A block drawn once for every test that reads it.
struct Drawn {
    name: &'static str,
    design: Design,
    plan: PreampPlan,
    cells: Cells,
    cell: Cell,
}

fn draw(name: &'static str, design: Design) -> Drawn {
    let plan = PreampPlan::new(&Outlines::new(&design).unwrap());
    let cells = Cells::new(&design).unwrap();
    let cell = draw_with(&design, &cells).unwrap();
    Drawn {
        name,
        design,
        plan,
        cells,
        cell,
    }
}

fn drawn() -> &'static Drawn {
    static DRAWN: OnceLock<Drawn> = OnceLock::new();
    DRAWN.get_or_init(|| draw("committed", committed()))
}

fn hand_drawn() -> &'static Drawn {
    static DRAWN: OnceLock<Drawn> = OnceLock::new();
    DRAWN.get_or_init(|| draw("hand-sized", hand_sized()))
}

/// A copy of the drawn cells with one of them swapped.
fn cells_with(cells: &Cells, opamp: Option<Cell>, pseudo: Option<Cell>, exit_pad: Option<Rect>) -> Cells {
    Cells {
        array: Arc::clone(&cells.array),
        opamp: opamp.map(Arc::new).unwrap_or_else(|| Arc::clone(&cells.opamp)),
        pseudo: pseudo.map(Arc::new).unwrap_or_else(|| Arc::clone(&cells.pseudo)),
        exit_pad: exit_pad.unwrap_or(cells.exit_pad),
    }
}

// DISTANCES

/// Distance in nm between two rectangles, zero where they touch or overlap.
fn distance(first: &Rect, second: &Rect) -> f64 {
    let dx = (first.x0 - second.x1).max(second.x0 - first.x1).max(0);
    let dy = (first.y0 - second.y1).max(second.y0 - first.y1).max(0);
    (dx as f64).hypot(dy as f64)
}

/// The least distance between a shape of the first list and one of the second, with the two
/// shapes, or None where a list is empty.
fn least_distance<'a>(first: &'a [Shape], second: &'a [Shape]) -> Option<(f64, &'a Shape, &'a Shape)> {
    first
        .iter()
        .flat_map(|one| second.iter().map(move |other| (distance(&one.rect, &other.rect), one, other)))
        .min_by(|a, b| a.0.total_cmp(&b.0))
}

fn shape(layer: Layer, rect: Rect, net: &str) -> Shape {
    Shape {
        layer,
        rect,
        net: Some(net.into()),
    }
}

#[test]
fn least_distance_picks_the_nearest_pair_in_either_order() {
    let near = shape(METAL3, Rect::new(0, 0, 1_000, 1_000), "A");
    let far = shape(METAL3, Rect::new(0, 0, 1_000, 1_000).moved(-20_000, 0), "A");
    let other = shape(METAL4, Rect::new(4_000, 5_000, 6_000, 6_000), "B");
    for first in [vec![near.clone(), far.clone()], vec![far, near]] {
        let (least, one, _) = least_distance(&first, std::slice::from_ref(&other)).unwrap();
        assert_eq!(least, 5_000.0);
        assert_eq!(one.rect, Rect::new(0, 0, 1_000, 1_000));
        let (least, _, one) = least_distance(std::slice::from_ref(&other), &first).unwrap();
        assert_eq!(least, 5_000.0);
        assert_eq!(one.rect, Rect::new(0, 0, 1_000, 1_000));
    }
    let crossing = shape(TOPMETAL2, Rect::new(500, -3_000, 700, 3_000), "B");
    assert_eq!(least_distance(&[other.clone()], &[crossing]).unwrap().0, 3_300f64.hypot(2_000.0));
    assert!(least_distance(&[], &[other]).is_none());
}

// BOUNDS, PLACEMENT AND AREA

fn bounds_and_placement_follow_the_floorplan(drawn: &Drawn) {
    let plan = &drawn.plan;
    let bounds = drawn.cell.bounding_box().unwrap();
    assert_eq!(bounds, plan.bounds);
    assert_eq!(outline(&drawn.design), Ok((bounds.width(), bounds.height())));
    let placed: Vec<(&str, i64, i64, Rect)> = drawn
        .cell
        .instances
        .iter()
        .map(|instance| {
            let at = instance.cell.bounding_box().unwrap().moved(instance.dx, instance.dy);
            (instance.cell.name.as_str(), instance.dx, instance.dy, at)
        })
        .collect();
    let planned: Vec<(&str, i64, i64, Rect)> = [
        (array::CELL_NAME, plan.array),
        (opamp::CELL_NAME, plan.opamp),
        (pseudo::CELL_NAME, plan.pseudo),
    ]
    .into_iter()
    .map(|(name, at)| (name, at.x0, at.y0, at))
    .collect();
    assert_eq!(placed, planned);
}

#[test]
fn committed_block_has_the_floorplans_bounds_and_placement() {
    bounds_and_placement_follow_the_floorplan(drawn());
}

#[test]
fn hand_sized_block_has_the_floorplans_bounds_and_placement() {
    bounds_and_placement_follow_the_floorplan(hand_drawn());
}

#[test]
#[ignore = "listed miss: the area model of sulgm size gives 32,800 um2 for the committed design and the drawn \
            block 40,165 um2, 22% more. With the block's bounding box as its area model the sizing moves to a \
            6.0 um unit, 80 fingers of M1 and 38,230 um2, so the model follows the block when the sizing is \
            centred on the extracted block"]
fn area_model_is_the_drawn_block_within_5_percent() {
    for drawn in [drawn(), hand_drawn()] {
        let bounds = drawn.cell.bounding_box().unwrap();
        let drawn_um2 = bounds.width() as f64 * bounds.height() as f64 * 1e-6;
        let modelled = area(&drawn.design).unwrap().total();
        println!("{}: drawn {drawn_um2:.1} um2, modelled {modelled:.1} um2", drawn.name);
        assert!((modelled / drawn_um2 - 1.0).abs() < 0.05, "{modelled} um2 against {drawn_um2} um2");
    }
}

#[test]
fn block_drawn_from_the_design_alone_is_the_same() {
    assert_eq!(draw_preamp(&drawn().design).unwrap(), drawn().cell);
}

// CONNECTIVITY

/// The routing stack from Metal3 up, each cut between the metals on either side of it.
const STACK: [Layer; 9] = [METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2];

/// The named shapes of the stack in the flattened block: the block's own first, then each
/// instance's in its own range.
struct Flat {
    shapes: Vec<Shape>,
    own: Range<usize>,
    instances: Vec<Range<usize>>,
}

fn flatten(cell: &Cell) -> Flat {
    let on_stack = |shape: &Shape| STACK.contains(&shape.layer) && shape.net.is_some();
    let mut shapes: Vec<Shape> = cell.shapes.iter().filter(|shape| on_stack(shape)).cloned().collect();
    let own = 0..shapes.len();
    let mut instances = Vec::new();
    for instance in &cell.instances {
        let start = shapes.len();
        shapes.extend(
            instance
                .cell
                .flat_shapes()
                .into_iter()
                .filter(on_stack)
                .map(|shape| Shape {
                    rect: shape.rect.moved(instance.dx, instance.dy),
                    ..shape
                }),
        );
        instances.push(start..shapes.len());
    }
    Flat { shapes, own, instances }
}

/// The group of each shape, joined where two shapes touch on one layer or a cut overlaps the
/// metal below or above it, whatever their nets.
fn groups(shapes: &[Shape]) -> Vec<usize> {
    let level = |shape: &Shape| STACK.iter().position(|layer| *layer == shape.layer).unwrap();
    let mut order: Vec<usize> = (0..shapes.len()).collect();
    order.sort_by_key(|&index| shapes[index].rect.x0);
    let mut union = UnionFind::new(shapes.len());
    for (position, &first) in order.iter().enumerate() {
        let one = &shapes[first];
        for &second in &order[position + 1..] {
            let other = &shapes[second];
            if other.rect.x0 > one.rect.x1 {
                break;
            }
            let joined = match level(one).abs_diff(level(other)) {
                0 => one.rect.touches(&other.rect),
                1 => one.rect.overlaps(&other.rect),
                _ => false,
            };
            if joined {
                union.join(first, second);
            }
        }
    }
    (0..shapes.len()).map(|index| union.find(index)).collect()
}

/// The cells that have a pin of each net, in the order array, op-amp, preamp_pseudo.
const PINNED: [(&str, [bool; 3]); 8] = [
    (INM, [true, true, true]),
    (OUT, [true, true, true]),
    (IN, [true, false, false]),
    (VDD, [false, true, true]),
    (VSS, [true, true, true]),
    (VREF, [false, true, false]),
    (IBIAS, [false, true, false]),
    (RST, [false, false, true]),
];

/// Checks that the block's own routes of a net are one piece with the metal under each pin of
/// that net in each cell, and that no shape of another net joins that piece.
fn one_piece(cell: &Cell, flat: &Flat, group: &[usize], net: &str, cells_with_pin: [bool; 3]) -> Result<(), String> {
    let routed: BTreeSet<usize> = flat
        .own
        .clone()
        .filter(|&index| flat.shapes[index].net.as_deref() == Some(net))
        .map(|index| group[index])
        .collect();
    let Some(&piece) = routed.first() else {
        return Err(format!("the block has no route of {net}"));
    };
    if routed.len() > 1 {
        return Err(format!("the block's routes of {net} lie in {} pieces", routed.len()));
    }
    for (index, instance) in cell.instances.iter().enumerate() {
        let pins: Vec<(Layer, Rect)> = instance
            .cell
            .ports
            .iter()
            .filter(|port| port.name == net)
            .flat_map(|port| port.shapes.iter().map(|(layer, rect)| (*layer, rect.moved(instance.dx, instance.dy))))
            .collect();
        if pins.is_empty() == cells_with_pin[index] {
            return Err(format!("{} has {} pins of {net}", instance.cell.name, pins.len()));
        }
        for (layer, pin) in pins {
            let under = flat.instances[index].clone().find(|&shape| {
                let shape = &flat.shapes[shape];
                shape.layer == layer && shape.net.as_deref() == Some(net) && shape.rect.contains(&pin)
            });
            let name = &instance.cell.name;
            match under {
                None => return Err(format!("no metal of {net} lies under its pin in {name} at {pin:?}")),
                Some(under) if group[under] != piece => {
                    return Err(format!("the routes of {net} miss its pin in {name} at {pin:?}"))
                }
                Some(_) => {}
            }
        }
    }
    let strangers: Vec<&Shape> = flat
        .shapes
        .iter()
        .zip(group)
        .filter(|(shape, found)| **found == piece && shape.net.as_deref() != Some(net))
        .map(|(shape, _)| shape)
        .collect();
    match strangers.first() {
        Some(first) => Err(format!("{net} joins {} shapes of other nets, the first {first:?}", strangers.len())),
        None => Ok(()),
    }
}

/// Every net of the block that breaks, with the reason.
fn broken_nets(cell: &Cell) -> Vec<(&'static str, String)> {
    let flat = flatten(cell);
    let group = groups(&flat.shapes);
    PINNED
        .iter()
        .filter_map(|&(net, cells_with_pin)| {
            one_piece(cell, &flat, &group, net, cells_with_pin).err().map(|reason| (net, reason))
        })
        .collect()
}

#[test]
fn each_net_is_one_piece_that_reaches_every_pin() {
    for drawn in [drawn(), hand_drawn()] {
        let broken = broken_nets(&drawn.cell);
        assert!(broken.is_empty(), "{}: {broken:?}", drawn.name);
    }
}

#[test]
fn a_block_without_the_out_routes_via3_breaks_out() {
    let mut cell = drawn().cell.clone();
    cell.shapes.retain(|shape| !(shape.layer == VIA3 && shape.net.as_deref() == Some(OUT)));
    let broken = broken_nets(&cell);
    assert_eq!(broken.len(), 1, "{broken:?}");
    assert_eq!(broken[0].0, OUT);
    assert!(broken[0].1.contains("pieces"), "{broken:?}");
}

#[test]
fn a_via3_where_in_passes_under_out_joins_them() {
    let drawn = drawn();
    let mut cell = drawn.cell.clone();
    let in_drop = cell
        .shapes
        .iter()
        .find(|shape| shape.layer == METAL3 && shape.net.as_deref() == Some(IN) && shape.rect.y0 == 0)
        .unwrap()
        .rect;
    let (low, high) = drawn.plan.out_band;
    let (x, _) = in_drop.centre();
    cell.add(VIA3, Rect::centred(x, (low + high) / 2, rules::VN_A_SIZE, rules::VN_A_SIZE), IN);
    let broken = broken_nets(&cell);
    let nets: Vec<&str> = broken.iter().map(|(net, _)| *net).collect();
    assert_eq!(nets, [OUT, IN], "{broken:?}");
    assert!(broken.iter().all(|(_, reason)| reason.contains("joins")), "{broken:?}");
}

// INM AND OUT OUTSIDE THE ARRAY

/// The least space that the block's own INM keeps from its own OUT (DR16).
const INM_OUT_SPACE: f64 = 10_000.0;

fn own(cell: &Cell, net: &str) -> Vec<Shape> {
    cell.shapes.iter().filter(|shape| shape.net.as_deref() == Some(net)).cloned().collect()
}

fn print_least(name: &str, what: &str, (least, inm, out): (f64, &Shape, &Shape)) {
    println!(
        "{name}: least distance from the block's INM to {what}: {:.3} um, {} at {:?} to {} at {:?}",
        least / 1_000.0,
        inm.layer.name,
        inm.rect,
        out.layer.name,
        out.rect
    );
}

/// The block's own INM shapes that cross or touch the array's Cf exit line or the block's own OUT.
fn inm_over_out(drawn: &Drawn, cell: &Cell) -> Vec<Rect> {
    let array = drawn.plan.array;
    let exit_line = drawn
        .cells
        .array
        .shapes
        .iter()
        .filter(|shape| shape.layer == METAL4 && shape.net.as_deref() == Some(OUT))
        .map(|shape| shape.rect.moved(array.x0, array.y0));
    let out: Vec<Rect> = exit_line.chain(own(cell, OUT).into_iter().map(|shape| shape.rect)).collect();
    own(cell, INM)
        .into_iter()
        .map(|shape| shape.rect)
        .filter(|inm| out.iter().any(|rect| inm.touches(rect)))
        .collect()
}

/// Each shape cut to its parts outside a rectangle.
fn outside(shapes: Vec<Shape>, area: &Rect) -> Vec<Shape> {
    shapes
        .into_iter()
        .flat_map(|shape| {
            shape
                .rect
                .subtract(area)
                .into_iter()
                .map(move |rect| Shape { rect, ..shape.clone() })
        })
        .collect()
}

#[test]
fn inm_keeps_away_from_out_outside_the_array() {
    for drawn in [drawn(), hand_drawn()] {
        let cell = &drawn.cell;
        let (inm, out) = (own(cell, INM), own(cell, OUT));
        let found = least_distance(&inm, &out).unwrap();
        print_least(drawn.name, "its OUT", found);
        assert!(found.0 >= INM_OUT_SPACE, "{}: {} nm", drawn.name, found.0);
        assert_eq!(inm_over_out(drawn, cell), [], "{}", drawn.name);

        // Every cell's OUT outside the array's outline.
        let every_out = cell.flat_shapes().into_iter().filter(|shape| shape.net.as_deref() == Some(OUT)).collect();
        let (inm, every_out) = (outside(inm, &drawn.plan.array), outside(every_out, &drawn.plan.array));
        print_least(drawn.name, "any OUT outside the array", least_distance(&inm, &every_out).unwrap());
    }
}

#[test]
fn out_just_inside_10_um_of_the_inm_column_is_found() {
    let drawn = drawn();
    let (_, column_x1) = drawn.plan.inm_column;
    for (space, kept) in [(9_995, false), (10_000, true)] {
        let mut cell = drawn.cell.clone();
        cell.add(METAL4, Rect::new(column_x1 + space, 50_000, column_x1 + space + 1_000, 51_000), OUT);
        let (least, ..) = least_distance(&own(&cell, INM), &own(&cell, OUT)).unwrap();
        assert_eq!(least, space as f64);
        assert_eq!(least >= INM_OUT_SPACE, kept, "{space} nm");
    }
}

#[test]
fn out_over_the_inm_exit_is_found() {
    let drawn = drawn();
    let exit = own(&drawn.cell, INM)
        .into_iter()
        .find(|shape| shape.layer == TOPMETAL2 && shape.rect.width() > shape.rect.height())
        .unwrap()
        .rect;
    let mut cell = drawn.cell.clone();
    let (x, y) = exit.centre();
    cell.add(METAL4, Rect::centred(x, y, 1_000, 1_000), OUT);
    assert_eq!(inm_over_out(drawn, &cell), [exit]);
}

// PORTS

/// What is wrong with the block's ports: a port too many or missing, a port without its label on
/// metal of its own net, or a pin off its edge.
fn port_faults(cell: &Cell, bounds: &Rect) -> Vec<String> {
    let mut faults = Vec::new();
    let mut names: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
    names.sort();
    let mut expected = PORTS.to_vec();
    expected.sort();
    if names != expected {
        faults.push(format!("the block's ports are {names:?}"));
    }
    let flat = cell.flat_shapes();
    for port in &cell.ports {
        let name = port.name.as_str();
        let [(layer, pin)] = port.shapes[..] else {
            faults.push(format!("{name} has {} shapes", port.shapes.len()));
            continue;
        };
        if !bounds.contains(&pin) {
            faults.push(format!("{name} at {pin:?} lies outside the block"));
        }
        let labels: Vec<_> = cell
            .labels
            .iter()
            .filter(|label| label.text == name && label.layer == layer.label() && pin.contains_point(label.x, label.y))
            .collect();
        let [label] = labels[..] else {
            faults.push(format!("{name} has {} labels on its pin", labels.len()));
            continue;
        };
        let under: Vec<&Shape> = flat
            .iter()
            .filter(|shape| shape.layer == layer && shape.rect.contains_point(label.x, label.y))
            .collect();
        if under.is_empty() {
            faults.push(format!("the label of {name} lies on no {}", layer.name));
        }
        for shape in under.iter().filter(|shape| shape.net.as_deref() != Some(name)) {
            faults.push(format!("the label of {name} lies on {:?} at {:?}", shape.net, shape.rect));
        }
        let on_edge = match name {
            IN | VREF | IBIAS => pin.y0 == bounds.y0,
            OUT => pin.x1 == bounds.x1,
            RST => pin.y1 == bounds.y1,
            _ => true,
        };
        if !on_edge {
            faults.push(format!("{name} at {pin:?} lies off its edge"));
        }
    }
    faults
}

#[test]
fn ports_are_labelled_on_their_nets_at_their_edges() {
    for drawn in [drawn(), hand_drawn()] {
        let faults = port_faults(&drawn.cell, &drawn.plan.bounds);
        assert!(faults.is_empty(), "{}: {faults:?}", drawn.name);
    }
}

#[test]
fn a_port_off_its_edge_or_missing_is_found() {
    let drawn = drawn();
    let bounds = drawn.plan.bounds;

    // IN moved 1 um north with its label, still on its drop.
    let mut cell = drawn.cell.clone();
    let port = cell.ports.iter_mut().find(|port| port.name == IN).unwrap();
    let pin = port.shapes[0].1;
    port.shapes[0].1 = pin.moved(0, 1_000);
    let label = cell
        .labels
        .iter_mut()
        .find(|label| label.text == IN && pin.contains_point(label.x, label.y))
        .unwrap();
    label.y += 1_000;
    let faults = port_faults(&cell, &bounds);
    assert_eq!(faults.len(), 1, "{faults:?}");
    assert!(faults[0].starts_with("IN at"), "{faults:?}");

    let mut cell = drawn.cell.clone();
    cell.ports.retain(|port| port.name != RST);
    let faults = port_faults(&cell, &bounds);
    assert_eq!(faults.len(), 1, "{faults:?}");
    assert!(faults[0].contains("ports are"), "{faults:?}");
}

// REFUSALS

#[test]
fn an_opamp_wider_than_its_outline_fails() {
    let drawn = drawn();
    let mut wide = (*drawn.cells.opamp).clone();
    let bounds = wide.bounding_box().unwrap();
    wide.add_unnamed(ACTIV, Rect::new(bounds.x1, bounds.y0, bounds.x1 + rules::GRID, bounds.y0 + 1_000));
    let cells = cells_with(&drawn.cells, Some(wide), None, None);
    let error = draw_with(&drawn.design, &cells).unwrap_err();
    assert!(matches!(error, PreampError::Cell(_)), "{error}");
    assert!(error.to_string().contains("not the size of its outline"), "{error}");
    assert!(error.to_string().contains("preamp_opamp is"), "{error}");
}

#[test]
fn a_pin_on_the_wrong_layer_fails() {
    let drawn = drawn();
    let mut pseudo = (*drawn.cells.pseudo).clone();
    let port = pseudo.ports.iter_mut().find(|port| port.name == INM).unwrap();
    port.shapes[0].0 = METAL2;
    let cells = cells_with(&drawn.cells, None, Some(pseudo), None);
    let error = draw_with(&drawn.design, &cells).unwrap_err();
    assert!(matches!(error, PreampError::Unroutable(_)), "{error}");
    assert!(error.to_string().contains("pin INM of preamp_pseudo is on Metal2"), "{error}");
}

#[test]
fn a_missing_port_fails() {
    let drawn = drawn();
    let mut pseudo = (*drawn.cells.pseudo).clone();
    pseudo.ports.retain(|port| port.name != RST);
    let cells = cells_with(&drawn.cells, None, Some(pseudo), None);
    let error = draw_with(&drawn.design, &cells).unwrap_err();
    assert!(matches!(error, PreampError::Cell(_)), "{error}");
    assert!(error.to_string().contains("preamp_pseudo has no port RST"), "{error}");
}

#[test]
fn an_exit_pad_just_too_small_for_topvia2_fails() {
    let drawn = drawn();
    let (x, y) = drawn.cells.exit_pad.centre();
    let least = rules::TV2_A_SIZE + 2 * rules::TV2_C_TOPMETAL1_ENCLOSURE;
    let pad = |side: i64| Some(Rect::centred(x, y, side, side));
    // One grid short of the cut and its enclosure on each side.
    let small = cells_with(&drawn.cells, None, None, pad(least - 2 * rules::GRID));
    let error = draw_with(&drawn.design, &small).unwrap_err();
    assert!(matches!(error, PreampError::Unroutable(_)), "{error}");
    assert!(error.to_string().contains("cannot hold a TopVia2 with its TopMetal1 enclosure"), "{error}");
    let enough = cells_with(&drawn.cells, None, None, pad(least));
    draw_with(&drawn.design, &enough).unwrap();
}

// ROUTE SPACING

/// Assembles the block with a copy of the op-amp that holds a 0.3 um wide Metal3 shape of
/// another net, `space` east of the block's VREF column, level with the south ground strap.
fn assemble_with_a_shape_beside_vref(space: i64) -> Result<Cell, PreampError> {
    let drawn = drawn();
    let plan = &drawn.plan;
    let x0 = plan.vref_column.1 + space;
    let stranger = Rect::new(x0, GROUND_LOW, x0 + 300, GROUND_LOW + 2_000);
    let mut opamp = (*drawn.cells.opamp).clone();
    opamp.add(METAL3, stranger.moved(-plan.opamp.x0, -plan.opamp.y0), "NOKIN");
    assemble(plan, &cells_with(&drawn.cells, Some(opamp), None, None))
}

#[test]
fn metal3_just_inside_mn_e_of_the_vref_column_fails() {
    assert_eq!(rules::MN_E_WIDE_SPACE, 240);
    let error = assemble_with_a_shape_beside_vref(230).unwrap_err();
    assert!(matches!(error, PreampError::Short(_)), "{error}");
    let text = error.to_string();
    for word in ["Metal3", "VREF", "NOKIN", "240 nm"] {
        assert!(text.contains(word), "{text}");
    }
    assemble_with_a_shape_beside_vref(240).unwrap();
    assemble_with_a_shape_beside_vref(250).unwrap();
}

