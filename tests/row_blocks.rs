mod common;

use std::collections::{BTreeMap, BTreeSet};

use sulgm::design::{Design, InputFlavour, Mos};
use sulgm::floorplan::block::Terminal;
use sulgm::floorplan::opamp::TRACK_WIDTH;
use sulgm::floorplan::row::GateOwner;
use sulgm::floorplan::row_block::{
    family_order, outline, Block, BlockError, Edge, RowBlockPlan, TERMINAL_CLEARANCE, TERMINAL_SIZE,
};
use sulgm::kit::layers::{
    Layer, ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, THICKGATEOX, VIA1, VIA2,
};
use sulgm::geometry::Rect;
use sulgm::kit::rules;
use sulgm::layout::geometry::Cell;
use sulgm::layout::{gds, row_block, wires};

fn committed() -> Design {
    Design::load(&common::root().join(common::DESIGN)).unwrap()
}

fn mos(finger_width_um: f64, fingers: u32, length_um: f64) -> Mos {
    Mos {
        finger_width_um,
        fingers,
        length_um,
    }
}

/// The committed design with the bias family of one finger and length, M5 and M7 given as
/// multiples of M8's fingers.
fn with_family(finger_width_um: f64, length_um: f64, m8: u32, m5_ratio: u32, m7_ratio: u32) -> Design {
    let mut design = committed();
    design.devices.m8 = mos(finger_width_um, m8, length_um);
    design.devices.m5 = mos(finger_width_um, m8 * m5_ratio, length_um);
    design.devices.m7 = mos(finger_width_um, m8 * m7_ratio, length_um);
    design
}

/// The designs that the sweeps draw: the committed one, and the ends of every range.
fn sweep() -> Vec<Design> {
    let mut designs = vec![committed()];
    for (width, length) in [(0.3, 0.45), (0.555, 10.0), (0.56, 8.0), (20.0, 0.45), (5.0, 1.0)] {
        let mut design = with_family(width, length, 2, 3, 1);
        design.devices.m3 = mos(width, 8, length);
        design.devices.m6 = mos(width, 2, length);
        designs.push(design);
    }
    let mut long = with_family(0.3, 0.4, 4, 16, 2);
    long.devices.m3 = mos(12.0, 16, 2.0);
    long.devices.m6 = mos(10.7, 6, 0.45);
    designs.push(long);
    designs.push(with_family(20.0, 10.0, 2, 1, 1));
    // The fewest units at the least lengths, which must still hold their terminals apart.
    let mut least = with_family(0.3, 0.4, 2, 1, 1);
    least.devices.m3 = mos(0.3, 4, 0.45);
    least.devices.m6 = mos(0.3, 2, 0.45);
    designs.push(least);
    designs
}

fn drawn(block: Block, design: &Design) -> (RowBlockPlan, Cell, Vec<Terminal>) {
    let plan = RowBlockPlan::new(block, design).unwrap();
    let (cell, terminals) = row_block::draw_plan(&plan).unwrap();
    (plan, cell, terminals)
}

// FLOORPLAN

fn devices_in_order(plan: &RowBlockPlan) -> Vec<&str> {
    plan.row.units.iter().map(|unit| unit.nets.device.as_str()).collect()
}

#[test]
fn mirror_runs_a_b_b_a_with_one_centroid() {
    let mut design = committed();
    design.devices.m3 = mos(12.755, 12, 8.0);
    let plan = RowBlockPlan::new(Block::Mirror, &design).unwrap();
    assert_eq!(
        devices_in_order(&plan),
        ["M3", "M4", "M4", "M3", "M3", "M4", "M4", "M3", "M3", "M4", "M4", "M3"]
    );
    assert_eq!(plan.centroid("M3"), plan.centroid("M4"));
    let committed = RowBlockPlan::new(Block::Mirror, &committed()).unwrap();
    assert_eq!(devices_in_order(&committed), ["M3", "M4", "M4", "M3"]);
}

#[test]
fn bias_centroids_lie_within_one_unit_pitch() {
    let centre = |plan: &RowBlockPlan| plan.row.activ.centre().0 as f64;
    // Today's 1, 32 and 4 units, one and two odd counts, and three odd counts.
    for (m8, m5, m7) in [(2, 32, 4), (2, 3, 1), (2, 1, 1), (4, 8, 2), (2, 5, 3), (6, 1, 1)] {
        let design = with_family(1.325, 4.0, m8, m5, m7);
        let plan = RowBlockPlan::new(Block::BiasFamily, &design).unwrap();
        let pitch = plan.unit_pitch() as f64;
        for device in ["M5", "M7", "M8"] {
            let offset = (plan.centroid(device).unwrap() - centre(&plan)).abs();
            assert!(offset <= pitch, "{device} of ({m8}, {m5}, {m7}) lies {offset} nm off the centre");
        }
        let order = devices_in_order(&plan);
        let middle = order.len() / 2;
        assert!(order[middle] == "M8" || order[middle - 1] == "M8", "{order:?}");
    }
    let committed = RowBlockPlan::new(Block::BiasFamily, &committed()).unwrap();
    for device in ["M5", "M7", "M8"] {
        assert_eq!(committed.centroid(device), Some(centre(&committed)), "{device}");
    }
}

#[test]
fn family_counts_in_either_order_keep_their_units() {
    for (m8, m5, m7) in [(1, 32, 4), (1, 4, 32), (3, 6, 9), (2, 9, 6)] {
        let order = family_order(m8, m5, m7);
        for (name, units) in [("M8", m8), ("M5", m5), ("M7", m7)] {
            assert_eq!(order.iter().filter(|device| **device == name).count(), units, "{order:?}");
        }
    }
}

#[test]
fn every_dummy_has_all_four_terminals_on_the_bulk_net() {
    for design in sweep() {
        for block in Block::ALL {
            let plan = RowBlockPlan::new(block, &design).unwrap();
            assert_eq!(plan.dummies().len(), 2);
            for dummy in plan.dummies() {
                assert!(dummy.nets.is_shorted(), "{block:?}: {:?}", dummy.nets);
                assert_eq!(dummy.nets.bulk, plan.row.bulk);
            }
            assert_eq!(plan.row.kept_dummies().count(), 0);
        }
    }
}

#[test]
fn outline_is_the_planned_and_drawn_bounding_box() {
    let mut count = 0;
    for design in sweep() {
        for block in Block::ALL {
            let (plan, cell, _) = drawn(block, &design);
            let size = outline(block, &design).unwrap();
            assert_eq!((plan.bounds.x0, plan.bounds.y0), (0, 0), "{block:?}");
            assert_eq!(size, (plan.bounds.width(), plan.bounds.height()), "{block:?}");
            assert_eq!(cell.bounding_box().unwrap(), plan.bounds, "{block:?}");
            count += 1;
        }
    }
    assert_eq!(count, 27);
}

#[test]
fn outlines_by_hand() {
    // The design committed when the blocks were built, kept here so that the figures stay by hand.
    let mut design = with_family(1.325, 4.0, 2, 32, 4);
    design.devices.m3 = mos(12.755, 4, 8.0);
    design.devices.m6 = mos(10.7, 2, 0.45);
    // Mirror: ten gates of 8 um, nine shared diffusions of 0.38 um and two ends of 0.34 um, 84.1 um,
    // with 1.15 um at each end. Height 1.15 um, the 12.755 um finger, and two buses of 0.38 um,
    // 0.24 um apart, 2 um of clearance and the 1 um terminal.
    assert_eq!(outline(Block::Mirror, &design), Ok((84_100 + 2_300, 1_150 + 12_755 + 4_000)));
    // Second stage: four gates of 0.45 um, 3.62 um of Activ, and one bus.
    assert_eq!(outline(Block::SecondStage, &design), Ok((3_620 + 2_300, 3_380 + 10_700 + 1_150)));
    // Bias family: 37 units, 76 gates of 4 um, 333.18 um of Activ, with the pair's 2.07 um edge.
    assert_eq!(outline(Block::BiasFamily, &design), Ok((333_180 + 4_140, 2_070 + 1_325 + 4_620)));
}

// LIMITS

/// The plan's refusal, which the outline must share.
fn refused(block: Block, design: &Design) -> BlockError {
    let planned = RowBlockPlan::new(block, design).unwrap_err();
    assert_eq!(outline(block, design).as_ref().err(), Some(&planned), "{block:?}");
    planned
}

#[test]
fn sizes_just_past_each_limit_fail() {
    let cases: [(Block, fn(&mut Design)); 12] = [
        (Block::Mirror, |design| design.devices.m3.finger_width_um = 0.295),
        (Block::Mirror, |design| design.devices.m3.finger_width_um = 20.005),
        (Block::Mirror, |design| design.devices.m3.length_um = 0.445),
        (Block::Mirror, |design| design.devices.m3.length_um = 10.005),
        (Block::Mirror, |design| design.devices.m3.fingers = 6),
        (Block::Mirror, |design| design.devices.m3.finger_width_um = 1.3251),
        (Block::SecondStage, |design| design.devices.m6.fingers = 3),
        (Block::SecondStage, |design| design.devices.m6.length_um = 10.005),
        (Block::BiasFamily, |design| *design = with_family(1.325, 0.395, 2, 32, 4)),
        (Block::BiasFamily, |design| design.devices.m5.fingers = 63),
        (Block::BiasFamily, |design| design.devices.m7.length_um = 4.005),
        (Block::BiasFamily, |design| design.input = InputFlavour::Nmos),
    ];
    for (block, change) in cases {
        let mut design = committed();
        change(&mut design);
        let error = refused(block, &design);
        assert!(!error.to_string().is_empty());
    }
    for (block, change) in [
        (Block::Mirror, (|design| design.devices.m3 = mos(20.0, 4, 10.0)) as fn(&mut Design)),
        (Block::Mirror, |design| design.devices.m3 = mos(0.3, 4, 0.45)),
        (Block::BiasFamily, |design| *design = with_family(0.3, 0.4, 2, 1, 1)),
    ] {
        let mut design = committed();
        change(&mut design);
        assert!(RowBlockPlan::new(block, &design).is_ok(), "{block:?}");
    }
}

// TERMINALS

#[test]
fn terminals_lie_on_their_edges_clear_of_other_metal3() {
    for design in sweep() {
        for block in Block::ALL {
            let (plan, cell, terminals) = drawn(block, &design);
            let nets: Vec<&str> = terminals.iter().map(|terminal| terminal.net.as_str()).collect();
            assert_eq!(nets, block.ports(), "{block:?}");
            let north: &[&str] = match block {
                Block::Mirror => &["MIRROR", "STAGE1"],
                Block::SecondStage => &["STAGE1"],
                Block::BiasFamily => &["TAIL", "OUT", "IBIAS"],
            };
            for terminal in &terminals {
                let rect = terminal.rect;
                assert_eq!(terminal.layer, METAL3);
                assert!(rect.width() >= TERMINAL_SIZE && rect.height() >= TERMINAL_SIZE);
                assert!(plan.bounds.contains(&rect));
                if north.contains(&terminal.net.as_str()) {
                    assert_eq!(rect.y1, plan.bounds.y1, "{block:?} {}", terminal.net);
                } else {
                    assert_eq!(rect.y0, plan.bounds.y0, "{block:?} {}", terminal.net);
                }
                let keep_out = rect.grow(TERMINAL_CLEARANCE);
                for shape in cell.shapes.iter().filter(|shape| shape.layer == METAL3 && shape.rect != rect) {
                    assert!(!keep_out.overlaps(&shape.rect), "{block:?}: {shape:?} near {terminal:?}");
                }
                // Room for a two by two array of Via3 under a Metal4 drop of the op-amp's track width.
                let drop = Rect::centred(rect.centre().0, rect.centre().1, TRACK_WIDTH, rect.height());
                let area = drop.intersection(&rect).unwrap().grow(-rules::VN_C1_ENDCAP);
                assert!(area.width() >= 2 * rules::VN_A_SIZE + rules::VN_B_SPACE);
            }
        }
    }
}

#[test]
fn bias_vss_keeps_clear_of_the_north_drops() {
    // The op-amp's VSS drop crosses the bias family on Metal4 from its south edge.
    for design in sweep() {
        let (plan, _, terminals) = drawn(Block::BiasFamily, &design);
        let vss = terminals.iter().find(|terminal| terminal.net == "VSS").unwrap();
        for terminal in terminals.iter().filter(|terminal| terminal.rect.y1 == plan.bounds.y1) {
            let apart = (terminal.rect.centre().0 - vss.rect.centre().0).abs();
            assert!(apart >= TRACK_WIDTH + rules::MN_E_WIDE_SPACE, "{} {apart}", terminal.net);
        }
    }
}

#[test]
fn supply_terminals_join_their_rings() {
    for block in Block::ALL {
        let (plan, cell, terminals) = drawn(block, &committed());
        let groups = groups(&cell);
        for (net, ring) in [("VSS", Some(plan.p_ring)), ("VDD", plan.n_ring)] {
            let Some(ring) = ring else { continue };
            let Some(terminal) = terminals.iter().find(|terminal| terminal.net == net) else {
                continue;
            };
            let ring_metal = ring.sides()[0];
            let group_of = |layer: Layer, rect: &Rect| {
                groups
                    .iter()
                    .find(|(shape_layer, shape_rect, ..)| *shape_layer == layer && shape_rect == rect)
                    .map(|(.., group)| *group)
            };
            assert_eq!(
                group_of(METAL3, &terminal.rect),
                group_of(METAL1, &ring_metal),
                "{block:?} {net}"
            );
        }
    }
}

// DRAWING

#[test]
fn every_shape_is_on_the_grid_and_inside_the_bounds() {
    for design in sweep() {
        for block in Block::ALL {
            let (plan, cell, _) = drawn(block, &design);
            for shape in &cell.shapes {
                let rect = shape.rect;
                for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                    assert!(rules::on_grid(value), "{block:?}: {rect:?} on {}", shape.layer.name);
                }
                assert!(plan.bounds.contains(&rect), "{block:?}: {rect:?} on {}", shape.layer.name);
                assert!(shape.layer != METAL4, "{block:?} leaves Metal4 free");
            }
        }
    }
}

#[test]
fn thick_oxide_covers_every_activ_and_no_activ_crosses_its_edge() {
    for design in sweep() {
        for block in Block::ALL {
            let (_, cell, _) = drawn(block, &design);
            let oxide: Vec<Rect> = on(&cell, THICKGATEOX);
            assert_eq!(oxide.len(), 1);
            let oxide = oxide[0];
            for activ in on(&cell, ACTIV) {
                let inside = oxide.grow(-rules::TGO_A_ACTIV_ENCLOSURE).contains(&activ);
                let outside = !oxide.grow(rules::TGO_B_ACTIV_SPACE).overlaps(&activ);
                assert!(inside || outside, "{block:?}: Activ {activ:?} against {oxide:?}");
                if block.flavour() == sulgm::kit::Flavour::Nmos {
                    assert!(inside, "{block:?}: {activ:?}");
                }
            }
        }
    }
}

#[test]
fn farthest_point_of_a_20_um_row_from_a_tie() {
    let mut design = with_family(20.0, 0.4, 2, 32, 4);
    design.devices.m3 = mos(20.0, 8, 0.45);
    design.devices.m6 = mos(20.0, 2, 0.45);
    for block in Block::ALL {
        let plan = RowBlockPlan::new(block, &design).unwrap();
        // At most half the finger and the tie space, 10.58 um, against LU.a and LU.b's 20 um.
        // Short rows lie nearer to the ring's ends.
        let farthest = plan.farthest_from_tie().unwrap();
        assert!(farthest.distance <= 10_581.0, "{block:?}: {farthest:?}");
        if block == Block::BiasFamily {
            assert!((farthest.distance - 10_580.0).abs() < 1.0, "{farthest:?}");
        }
    }
}

fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
    cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
}

// NETS

/// Roots of joined shapes, by index.
struct Roots(Vec<usize>);

impl Roots {
    fn find(&mut self, index: usize) -> usize {
        let mut root = index;
        while self.0[root] != root {
            root = self.0[root];
        }
        self.0[index] = root;
        root
    }

    fn join(&mut self, first: usize, second: usize) {
        let (first, second) = (self.find(first), self.find(second));
        self.0[first] = second;
    }
}

/// Every named conductor shape with its group, joined where shapes touch on one layer or a cut
/// overlaps the layer below and above it. Diffusion is left out, so each net must be joined in
/// poly and metal.
fn groups(cell: &Cell) -> Vec<(Layer, Rect, String, usize)> {
    let stack = [GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3];
    let shapes: Vec<_> = cell
        .shapes
        .iter()
        .filter(|shape| stack.contains(&shape.layer) && shape.net.is_some())
        .collect();
    let level = |layer: Layer| stack.iter().position(|known| *known == layer).unwrap();
    let mut union = Roots((0..shapes.len()).collect());
    let mut order: Vec<usize> = (0..shapes.len()).collect();
    order.sort_by_key(|index| shapes[*index].rect.x0);
    for (position, &first) in order.iter().enumerate() {
        for &second in &order[position + 1..] {
            let (one, other) = (shapes[first], shapes[second]);
            if other.rect.x0 > one.rect.x1 {
                break;
            }
            let (low, high) = (level(one.layer), level(other.layer));
            let joined = if low == high {
                one.rect.touches(&other.rect)
            } else {
                low.abs_diff(high) == 1 && one.rect.overlaps(&other.rect)
            };
            if joined {
                union.join(first, second);
            }
        }
    }
    shapes
        .iter()
        .enumerate()
        .map(|(index, shape)| (shape.layer, shape.rect, shape.net.clone().unwrap(), union.find(index)))
        .collect()
}

#[test]
fn each_net_is_one_piece_and_no_two_nets_touch() {
    for design in [committed(), with_family(0.3, 0.4, 2, 3, 1)] {
        for block in Block::ALL {
            let (_, cell, _) = drawn(block, &design);
            let mut pieces: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
            let mut owner: BTreeMap<usize, String> = BTreeMap::new();
            for (_, rect, net, group) in groups(&cell) {
                pieces.entry(net.clone()).or_default().insert(group);
                if let Some(other) = owner.insert(group, net.clone()) {
                    assert_eq!(other, net, "{block:?}: {rect:?} joins {other} and {net}");
                }
            }
            let nets: BTreeSet<&str> = pieces.keys().map(String::as_str).collect();
            let expected: BTreeSet<&str> = block.ports().iter().copied().collect();
            assert_eq!(nets, expected, "{block:?}");
            for (net, groups) in &pieces {
                assert_eq!(groups.len(), 1, "{block:?}: {net} is in {} pieces", groups.len());
            }
        }
    }
}

#[test]
fn metals_of_different_nets_keep_their_space() {
    for design in sweep() {
        for block in Block::ALL {
            let (_, cell, _) = drawn(block, &design);
            for (layer, space) in [
                (METAL1, rules::M1_B_SPACE),
                (METAL2, rules::MN_B_SPACE),
                (METAL3, rules::MN_B_SPACE),
            ] {
                let only = |net: Option<&str>| {
                    let mut part = Cell::new("part");
                    part.shapes = cell
                        .shapes
                        .iter()
                        .filter(|shape| shape.layer == layer && (net.is_none() || shape.net.as_deref() == net))
                        .cloned()
                        .collect();
                    part
                };
                let all = only(None);
                assert_eq!(wires::too_close(&all, &all, layer, space), None, "{block:?}");
            }
        }
    }
}

#[test]
fn a_planted_short_is_found_in_each_block() {
    for block in Block::ALL {
        let (plan, mut cell, _) = drawn(block, &committed());
        assert_eq!(wires::check_no_shorts(&cell), Ok(()));
        // A Metal2 strap from the first drain stub to the gate bar, on the gate's net.
        let stub = cell
            .shapes
            .iter()
            .find(|shape| shape.layer == METAL2 && shape.net.as_deref() != Some(plan.gate.as_str()))
            .unwrap()
            .clone();
        let (x, _) = stub.rect.centre();
        let activ = plan.row.activ;
        cell.add(METAL2, Rect::new(x - 100, activ.y0 - 500, x + 100, activ.y1 + 500), &plan.gate);
        assert!(wires::check_no_shorts(&cell).is_err(), "{block:?}");
    }
}

#[test]
fn only_the_bias_family_has_a_well_and_its_gates_are_hv_pmos() {
    for block in Block::ALL {
        let (plan, cell, _) = drawn(block, &committed());
        assert_eq!(on(&cell, NWELL).len(), usize::from(block == Block::BiasFamily));
        let units = plan
            .row
            .gates
            .iter()
            .filter(|gate| matches!(gate.owner, GateOwner::Unit(_)))
            .count();
        let fingers: u32 = block
            .devices()
            .iter()
            .map(|(name, _)| match *name {
                "M3" | "M4" => committed().devices.m3.fingers,
                "M5" => committed().devices.m5.fingers,
                "M6" => committed().devices.m6.fingers,
                "M7" => committed().devices.m7.fingers,
                _ => committed().devices.m8.fingers,
            })
            .sum();
        assert_eq!(units as u32, fingers, "{block:?}");
        assert_eq!(plan.drain_edge() == Edge::North, block != Block::SecondStage);
    }
}

// RING CHECK

fn rings_on(design: &Design, name: &str) -> (bool, String) {
    let folder = common::run_folder(name);
    let (cell, _) = row_block::draw(Block::BiasFamily, design).unwrap();
    let path = folder.join("preamp_bias_family.gds");
    gds::write(&cell, &path).unwrap();
    let output = common::sulgm(&["rings", path.to_str().unwrap()]);
    (output.status.success(), common::text(&output.stdout))
}

#[test]
fn ring_check_passes_on_a_bias_row_of_fingers_wider_than_long() {
    let (passed, text) = rings_on(&with_family(5.0, 4.0, 2, 32, 4), "row_blocks_rings_wide");
    assert!(passed, "{text}");
    assert!(text.contains("76 hv PMOS fingers in 1 row"), "{text}");
}

#[test]
fn ring_check_passes_on_a_bias_row_of_fingers_longer_than_wide() {
    let (passed, text) = rings_on(&with_family(1.325, 4.0, 2, 32, 4), "row_blocks_rings_narrow");
    assert!(passed, "{text}");
    assert!(text.contains("76 hv PMOS fingers in 1 row"), "{text}");
}

#[test]
fn ring_check_passes_on_the_committed_bias_family() {
    let (passed, text) = rings_on(&committed(), "row_blocks_rings_committed");
    assert!(passed, "{text}");
}
