use std::collections::BTreeMap;
use std::fmt;
use std::sync::Arc;

use crate::design::Design;
use crate::floorplan::block::Terminal;
use crate::floorplan::opamp::{
    Outlines, Placement, CELL_NAME, IBIAS, INM, MIRROR, NORTH_TRACKS, OUT, PORTS, SOUTH_TRACKS, STAGE1, TAIL, TRACK_SPACE,
    TRACK_WIDTH, VDD, VREF, VSS,
};
use crate::floorplan::pair::PairPlan;
use crate::floorplan::row_block::Block;
use crate::geometry::Rect;
use crate::kit::layers::{Layer, METAL1, METAL2, METAL3, METAL4, VIA2, VIA3};
use crate::kit::rules;
use crate::layout::geometry::{Cell, Direction, Port};
use crate::layout::{compensation, pair, row_block, wires};

/// Length of a port's pin from the cell's edge.
const PIN_LENGTH: i64 = 1_000;

/// Metal2 and Metal3 under a stacked Via1, Via2 and Via3 on the pair's p+ ring, long enough for
/// the metal area (Mn.d).
const LANDING_HEIGHT: i64 = rules::VN_A_SIZE + 2 * rules::VN_C_ENCLOSURE;
const LANDING_WIDTH: i64 = rules::length_for_area(rules::MN_D_AREA_UM2, LANDING_HEIGHT);

#[derive(Debug, PartialEq)]
pub enum OpampError {
    Block(String),
    Unroutable(String),
    Short(String),
}

impl fmt::Display for OpampError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            OpampError::Block(reason) => write!(formatter, "op-amp block cannot be drawn: {reason}"),
            OpampError::Unroutable(reason) => write!(formatter, "op-amp cannot be routed: {reason}"),
            OpampError::Short(reason) => write!(formatter, "op-amp tiler drew a short: {reason}"),
        }
    }
}

impl std::error::Error for OpampError {}

/// A block drawn at its own origin, with the terminals that the channels reach.
#[derive(Clone, Debug)]
pub struct DrawnBlock {
    pub cell: Cell,
    pub terminals: Vec<Terminal>,
}

/// The blocks around the pair, each drawn at its own origin.
pub struct Blocks {
    pub mirror: DrawnBlock,
    pub second_stage: DrawnBlock,
    pub compensation: DrawnBlock,
    pub bias_family: DrawnBlock,
}

/// Draws preamp_opamp from the design: the pair, the three MOS blocks and the compensation,
/// placed by the floorplan and routed through its channels.
pub fn draw_opamp(design: &Design) -> Result<Cell, OpampError> {
    let block_error = |error: &dyn fmt::Display| OpampError::Block(error.to_string());
    let pair_plan = PairPlan::new(design).map_err(|error| block_error(&error))?;
    let pair = pair::draw_plan(&pair_plan).map_err(|error| block_error(&error))?;
    let row = |block: Block| -> Result<DrawnBlock, OpampError> {
        let (cell, terminals) = row_block::draw(block, design).map_err(|error| block_error(&error))?;
        Ok(DrawnBlock { cell, terminals })
    };
    let (cell, terminals) = compensation::draw_compensation(design).map_err(|error| block_error(&error))?;
    let blocks = Blocks {
        mirror: row(Block::Mirror)?,
        second_stage: row(Block::SecondStage)?,
        compensation: DrawnBlock { cell, terminals },
        bias_family: row(Block::BiasFamily)?,
    };
    let placement = Placement::new(&Outlines::new(design).map_err(OpampError::Block)?);
    assemble(&placement, &pair, &pair_plan, &blocks)
}

/// A Metal4 drop from a terminal or landing to the net's track.
#[derive(Clone, Debug)]
struct Drop {
    net: String,
    metal: Rect,
}

/// Places the pair and the blocks and routes them through the two channels. The pair comes
/// drawn at its own origin, with its ports.
pub fn assemble(placement: &Placement, pair: &Cell, pair_plan: &PairPlan, blocks: &Blocks) -> Result<Cell, OpampError> {
    let mut cell = Cell::new(CELL_NAME);
    let mut routes = Cell::new("routes");
    let (pair_x, pair_y) = (placement.pair.x0, placement.pair.y0);
    check_fits(
        &DrawnBlock {
            cell: pair.clone(),
            terminals: Vec::new(),
        },
        &placement.pair,
    )?;
    cell.place(&Arc::new(pair.clone()), pair_x, pair_y);
    let placed = [
        (&blocks.mirror, placement.mirror),
        (&blocks.second_stage, placement.second_stage),
        (&blocks.compensation, placement.compensation),
    ];
    for (block, at) in placed {
        check_fits(block, &at)?;
        cell.absorb(&block.cell, at.x0, at.y0);
    }
    check_fits(&blocks.bias_family, &placement.bias_family)?;
    let bias = placement.bias_family;
    cell.absorb(&blocks.bias_family.cell, bias.x0, bias.y0);

    let pin = |name: &str| -> Result<(Layer, Rect), OpampError> {
        let port = pair
            .ports
            .iter()
            .find(|port| port.name == name)
            .ok_or_else(|| OpampError::Block(format!("preamp_pair has no port {name}")))?;
        let (layer, rect) = port.shapes[0];
        Ok((layer, rect.moved(pair_x, pair_y)))
    };

    let mut south: Vec<Drop> = Vec::new();
    let mut north: Vec<Drop> = Vec::new();
    let mut via3_at: Vec<(String, Rect)> = Vec::new();

    // PAIR
    // The gate pins are Metal3 at the pair's south edge, and the drain trunks Metal4 at its north edge.
    for net in [INM, VREF] {
        let (_, rect) = pin(net)?;
        let track = track(placement, net)?;
        let metal = centred_drop(&rect, track.y0, rect.y1);
        via3_at.push((net.to_string(), overlap(&metal, &rect)?));
        south.push(Drop { net: net.into(), metal });
    }
    for net in [MIRROR, STAGE1] {
        let (_, rect) = pin(net)?;
        let track = track(placement, net)?;
        north.push(Drop {
            net: net.into(),
            metal: Rect::new(rect.x0, rect.y0, rect.x1, track.y1),
        });
    }
    // TAIL leaves the pair's west edge on Metal2 and drops west of it.
    let (_, tail_pin) = pin(TAIL)?;
    let landing = Rect::new(
        placement.pair.x0 - TRACK_SPACE - TRACK_WIDTH,
        tail_pin.y0,
        placement.pair.x0 - TRACK_SPACE,
        tail_pin.y0 + TRACK_WIDTH,
    );
    routes.add(METAL2, Rect::new(landing.x0, tail_pin.y0, tail_pin.x1, tail_pin.y1), TAIL);
    routes.add(METAL2, landing, TAIL);
    wires::via_array(&mut routes, VIA2, &landing, rules::VN_C1_ENDCAP, TAIL);
    routes.add(METAL3, landing, TAIL);
    via3_at.push((TAIL.into(), landing));
    south.push(Drop {
        net: TAIL.into(),
        metal: Rect::new(landing.x0, track(placement, TAIL)?.y0, landing.x1, landing.y1),
    });
    // VSS rises from the middle of the pair's p+ ring south side.
    let ring = pair_plan.p_ring.sides()[0].moved(pair_x, pair_y);
    let (ring_x, ring_y) = ring.centre();
    let stack = Rect::centred(ring_x, ring_y, LANDING_WIDTH, LANDING_HEIGHT);
    wires::via1_at(&mut routes, ring_x, ring_y, VSS);
    routes.add(METAL2, stack, VSS);
    routes.add(VIA2, Rect::centred(ring_x, ring_y, rules::VN_A_SIZE, rules::VN_A_SIZE), VSS);
    routes.add(METAL3, stack, VSS);
    routes.add(VIA3, Rect::centred(ring_x, ring_y, rules::VN_A_SIZE, rules::VN_A_SIZE), VSS);
    south.push(Drop {
        net: VSS.into(),
        metal: Rect::new(
            ring_x - TRACK_WIDTH / 2,
            track(placement, VSS)?.y0,
            ring_x + TRACK_WIDTH / 2,
            stack.y1.max(ring_y + TRACK_WIDTH / 2),
        ),
    });

    // BAND BLOCKS
    for (block, at) in placed {
        for terminal in &block.terminals {
            let terminal = terminal.moved(at.x0, at.y0);
            let on_north = terminal.rect.y1 == at.y1;
            let on_south = terminal.rect.y0 == at.y0;
            if on_north && NORTH_TRACKS.contains(&terminal.net.as_str()) {
                let track = track(placement, &terminal.net)?;
                let metal = centred_drop(&terminal.rect, terminal.rect.y0, track.y1);
                if terminal.layer == METAL3 {
                    via3_at.push((terminal.net.clone(), overlap(&metal, &terminal.rect)?));
                }
                north.push(Drop { net: terminal.net.clone(), metal });
            } else if on_south && SOUTH_TRACKS.contains(&terminal.net.as_str()) {
                let track = track(placement, &terminal.net)?;
                let metal = centred_drop(&terminal.rect, track.y0, terminal.rect.y1);
                if terminal.layer == METAL3 {
                    via3_at.push((terminal.net.clone(), overlap(&metal, &terminal.rect)?));
                }
                south.push(Drop { net: terminal.net.clone(), metal });
            } else {
                return Err(OpampError::Unroutable(format!(
                    "a terminal of {} at {:?} lies on no edge that a channel of its net reaches",
                    terminal.net, terminal.rect
                )));
            }
        }
    }

    // BIAS FAMILY
    // TAIL, OUT and IBIAS rise from its north edge. VSS drops over it to its south edge, where
    // VDD and VSS are the op-amp's supply pins.
    let mut ports: Vec<(String, Direction, Layer, Rect)> = Vec::new();
    for terminal in &blocks.bias_family.terminals {
        let terminal = terminal.moved(bias.x0, bias.y0);
        let on_north = terminal.rect.y1 == bias.y1;
        let on_south = terminal.rect.y0 == bias.y0;
        match terminal.net.as_str() {
            TAIL | OUT | IBIAS if on_north => {
                let track = track(placement, &terminal.net)?;
                let metal = centred_drop(&terminal.rect, terminal.rect.y0, track.y1);
                via3_at.push((terminal.net.clone(), overlap(&metal, &terminal.rect)?));
                south.push(Drop { net: terminal.net.clone(), metal });
            }
            VSS if on_south => {
                let track = track(placement, VSS)?;
                let metal = centred_drop(&terminal.rect, terminal.rect.y0, track.y1);
                via3_at.push((VSS.into(), overlap(&metal, &terminal.rect)?));
                south.push(Drop { net: VSS.into(), metal });
                ports.push((VSS.into(), Direction::Ground, terminal.layer, terminal.rect));
            }
            VDD if on_south => ports.push((VDD.into(), Direction::Inout, terminal.layer, terminal.rect)),
            _ => {
                return Err(OpampError::Unroutable(format!(
                    "the bias family's terminal of {} at {:?} lies on an edge that its net does not use",
                    terminal.net, terminal.rect
                )))
            }
        }
    }

    // TRACKS
    // Each track spans its drops, and the tracks of the input and output ports run on to the
    // cell's edge.
    let mut spans: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
    for drop in south.iter().chain(&north) {
        let net = SOUTH_TRACKS
            .iter()
            .chain(&NORTH_TRACKS)
            .find(|name| **name == drop.net)
            .expect("every drop belongs to a track");
        let span = spans.entry(net).or_insert((drop.metal.x0, drop.metal.x1));
        *span = (span.0.min(drop.metal.x0), span.1.max(drop.metal.x1));
    }
    let bounds = placement.bounds;
    for net in SOUTH_TRACKS.iter().chain(&NORTH_TRACKS) {
        let full = track(placement, net)?;
        let Some(&(mut west, mut east)) = spans.get(net) else {
            return Err(OpampError::Unroutable(format!("no drop reaches the track of {net}")));
        };
        match *net {
            INM | VREF | IBIAS => west = bounds.x0,
            OUT => east = bounds.x1,
            _ => {}
        }
        let metal = Rect::new(west, full.y0, east, full.y1);
        routes.add(METAL3, metal, net);
        match *net {
            INM | VREF => ports.push((net.to_string(), Direction::Input, METAL3, west_pin(&metal))),
            IBIAS => ports.push((net.to_string(), Direction::Inout, METAL3, west_pin(&metal))),
            OUT => ports.push((
                net.to_string(),
                Direction::Output,
                METAL3,
                Rect::new(metal.x1 - PIN_LENGTH, metal.y0, metal.x1, metal.y1),
            )),
            _ => {}
        }
    }

    // DROPS
    for drop in south.iter().chain(&north) {
        routes.add(METAL4, drop.metal, &drop.net);
        let track = track(placement, &drop.net)?;
        via3_at.push((drop.net.clone(), overlap(&drop.metal, &track)?));
    }
    for (net, area) in &via3_at {
        wires::via_array(&mut routes, VIA3, area, rules::VN_C1_ENDCAP, net);
    }

    // LABELS AND PORTS
    for name in PORTS {
        if !ports.iter().any(|(port, ..)| port == name) {
            return Err(OpampError::Unroutable(format!("no pin was drawn for the port {name}")));
        }
    }
    ports.sort_by_key(|(name, ..)| PORTS.iter().position(|port| port == name));
    for (name, direction, layer, rect) in ports {
        let (x, y) = rect.centre();
        cell.label(layer, &name, x, y);
        cell.ports.push(Port {
            name,
            direction,
            shapes: vec![(layer, rect)],
        });
    }

    cell.absorb(&routes, 0, 0);
    let mut flat = Cell::new(CELL_NAME);
    flat.shapes = cell.flat_shapes();
    wires::check_no_shorts(&flat).map_err(OpampError::Short)?;
    // Routes are wider than Mn.e's 0.39 um, so Metal2 to Metal4 keep its wide space throughout.
    for (layer, space) in [
        (METAL1, rules::M1_B_SPACE),
        (METAL2, rules::MN_E_WIDE_SPACE),
        (METAL3, rules::MN_E_WIDE_SPACE),
        (METAL4, rules::MN_E_WIDE_SPACE),
    ] {
        if let Some(reason) = wires::too_close(&routes, &flat, layer, space) {
            return Err(OpampError::Short(reason));
        }
    }
    Ok(cell)
}

fn track(placement: &Placement, net: &str) -> Result<Rect, OpampError> {
    placement
        .south_track(net)
        .or_else(|| placement.north_track(net))
        .ok_or_else(|| OpampError::Unroutable(format!("{net} has no track")))
}

/// A Metal4 drop of the track width centred on a terminal, from low to high.
fn centred_drop(terminal: &Rect, low: i64, high: i64) -> Rect {
    let (x, _) = terminal.centre();
    let x = rules::snap_down(x);
    Rect::new(x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high)
}

/// Where a drop meets its terminal or track, which must hold its Via3.
fn overlap(drop: &Rect, target: &Rect) -> Result<Rect, OpampError> {
    drop.intersection(target)
        .ok_or_else(|| OpampError::Unroutable(format!("the drop at {drop:?} misses {target:?}")))
}

fn west_pin(track: &Rect) -> Rect {
    Rect::new(track.x0, track.y0, track.x0 + PIN_LENGTH, track.y1)
}

fn check_fits(block: &DrawnBlock, at: &Rect) -> Result<(), OpampError> {
    let Some(bounds) = block.cell.bounding_box() else {
        return Err(OpampError::Block(format!("{} is empty", block.cell.name)));
    };
    if bounds != Rect::new(0, 0, at.width(), at.height()) {
        return Err(OpampError::Block(format!(
            "{} spans {bounds:?}, not the {} by {} nm that its outline gave",
            block.cell.name,
            at.width(),
            at.height()
        )));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::union_find::UnionFind;
    use crate::design::Mos;
    use crate::kit::layers::{ACTIV, VIA1};
    use crate::layout::pair::draw_plan;

    /// A stand-in block: Activ over its bounds and a 1.2 um Metal3 square for each terminal.
    fn block(name: &str, size: (i64, i64), terminals: &[(&str, i64, bool)]) -> DrawnBlock {
        let mut cell = Cell::new(name);
        cell.add_unnamed(ACTIV, Rect::new(0, 0, size.0, size.1));
        let terminals = terminals
            .iter()
            .map(|(net, x, north)| {
                let y = if *north { size.1 - 1_200 } else { 0 };
                let rect = Rect::new(*x, y, x + 1_200, y + 1_200);
                cell.add(METAL3, rect, net);
                Terminal::new(net, METAL3, rect)
            })
            .collect();
        DrawnBlock { cell, terminals }
    }

    fn pair() -> (PairPlan, Cell) {
        let plan = PairPlan::squarest(&Mos {
            finger_width_um: 19.88,
            fingers: 64,
            length_um: 0.4,
        })
        .unwrap();
        let cell = draw_plan(&plan).unwrap();
        (plan, cell)
    }

    fn blocks() -> Blocks {
        Blocks {
            mirror: block("mirror", (60_000, 16_000), &[(MIRROR, 10_000, true), (STAGE1, 40_000, true), (VSS, 30_000, false)]),
            second_stage: block("second", (8_000, 12_000), &[(STAGE1, 3_000, true), (OUT, 1_000, false), (VSS, 5_000, false)]),
            compensation: block("compensation", (70_000, 10_000), &[(STAGE1, 2_000, true), (OUT, 20_000, false), (VSS, 50_000, false)]),
            bias_family: block(
                "bias",
                (300_000, 8_000),
                &[(TAIL, 150_000, true), (OUT, 200_000, true), (IBIAS, 120_000, true), (VDD, 20_000, false), (VSS, 60_000, false)],
            ),
        }
    }

    fn placement(pair: &PairPlan, blocks: &Blocks) -> Placement {
        let size = |block: &DrawnBlock| {
            let bounds = block.cell.bounding_box().unwrap();
            (bounds.width(), bounds.height())
        };
        Placement::new(&Outlines {
            pair: (pair.bounds.width(), pair.bounds.height()),
            mirror: size(&blocks.mirror),
            second_stage: size(&blocks.second_stage),
            compensation: size(&blocks.compensation),
            bias_family: size(&blocks.bias_family),
        })
    }

    /// Groups of the routing metal and vias, joined where shapes touch on one layer or a cut
    /// overlaps the metal below and above it.
    fn groups(cell: &Cell) -> Vec<(String, usize)> {
        let stack = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4];
        let flat = cell.flat_shapes();
        let shapes: Vec<_> = flat
            .iter()
            .filter(|shape| stack.contains(&shape.layer) && shape.net.is_some())
            .collect();
        let mut union = UnionFind::new(shapes.len());
        for (first, one) in shapes.iter().enumerate() {
            let level = stack.iter().position(|layer| *layer == one.layer).unwrap();
            for (second, other) in shapes.iter().enumerate().skip(first + 1) {
                let other_level = stack.iter().position(|layer| *layer == other.layer).unwrap();
                let joined = if level == other_level {
                    one.rect.touches(&other.rect)
                } else {
                    level.abs_diff(other_level) == 1 && one.rect.overlaps(&other.rect)
                };
                if joined {
                    union.join(first, second);
                }
            }
        }
        shapes
            .iter()
            .enumerate()
            .map(|(index, shape)| (shape.net.clone().unwrap(), union.find(index)))
            .collect()
    }

    #[test]
    fn routed_nets_are_each_one_piece() {
        let (plan, pair_cell) = pair();
        let blocks = blocks();
        let placement = placement(&plan, &blocks);
        let cell = assemble(&placement, &pair_cell, &plan, &blocks).unwrap();
        assert_eq!(cell.bounding_box().unwrap(), placement.bounds);
        let names: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(names, PORTS);
        // The stand-ins join nothing inside, so each net is one piece of metal and cuts.
        let routed = groups(&cell);
        for net in [INM, VREF, TAIL, OUT, IBIAS, MIRROR, STAGE1, VSS] {
            let pieces: std::collections::BTreeSet<usize> =
                routed.iter().filter(|(name, _)| name == net).map(|(_, group)| *group).collect();
            assert_eq!(pieces.len(), 1, "{net}");
        }
    }

    #[test]
    fn a_drop_over_another_nets_drop_fails() {
        let (plan, pair_cell) = pair();
        let mut blocks = blocks();
        // The bias family's VSS sits under its own OUT terminal.
        blocks.bias_family = block(
            "bias",
            (300_000, 8_000),
            &[(TAIL, 150_000, true), (OUT, 200_000, true), (IBIAS, 120_000, true), (VDD, 20_000, false), (VSS, 200_000, false)],
        );
        let placement = placement(&plan, &blocks);
        let error = assemble(&placement, &pair_cell, &plan, &blocks).unwrap_err();
        assert!(matches!(error, OpampError::Short(_)), "{error}");
    }

    #[test]
    fn a_terminal_on_the_wrong_edge_fails() {
        let (plan, pair_cell) = pair();
        let mut blocks = blocks();
        blocks.mirror = block("mirror", (60_000, 16_000), &[(MIRROR, 10_000, false), (STAGE1, 40_000, true), (VSS, 30_000, false)]);
        let placement = placement(&plan, &blocks);
        let error = assemble(&placement, &pair_cell, &plan, &blocks).unwrap_err();
        assert!(matches!(error, OpampError::Unroutable(_)), "{error}");
    }

    #[test]
    fn a_block_past_its_outline_fails() {
        let (plan, pair_cell) = pair();
        let blocks = blocks();
        let mut placement = placement(&plan, &blocks);
        placement.second_stage = placement.second_stage.grow(-5);
        let error = assemble(&placement, &pair_cell, &plan, &blocks).unwrap_err();
        assert!(matches!(error, OpampError::Block(_)), "{error}");
    }
}
