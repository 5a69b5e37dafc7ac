use crate::design::Design;
use crate::floorplan::block::Terminal;
use crate::floorplan::pair::Ring;
use crate::floorplan::row_block::{Block, BlockError, Edge, Feed, PlannedTerminal, RowBlockPlan, VDD, VSS};
use crate::geometry::{cut_positions, Rect};
use crate::kit::layers::{METAL1, METAL2, METAL3, NWELL, PSD, THICKGATEOX, VIA1, VIA2};
use crate::kit::rules;
use crate::layout::geometry::Cell;
use crate::layout::mos::{self, Column, RowGeometry, Side, PAD_HEIGHT, PAD_WIDTH};
use crate::layout::wires;

// WIRES
// Nanometres. Currents are tens of microamperes at most, so the widths are set by the vias.

/// Metal2 over a Via1 or Via2 with the endcap on both sides across it.
const STUB_WIDTH: i64 = rules::VN_A_SIZE + 2 * rules::VN_C1_ENDCAP;
/// Metal2 over a ring's Via1 row, held in from the ring's edges so that the gate bar keeps its space.
const PATCH_HEIGHT: i64 = rules::VN_A_SIZE + 2 * rules::VN_C_ENCLOSURE;

/// Draws a block from the design, at its own origin, with its terminals.
pub fn draw(block: Block, design: &Design) -> Result<(Cell, Vec<Terminal>), BlockError> {
    draw_plan(&RowBlockPlan::new(block, design)?)
}

/// Draws a block's floorplan: the row, its rings and oxide, the drain stubs and buses, the gate
/// bar and the terminals. Every shape lies inside the plan's bounds.
pub fn draw_plan(plan: &RowBlockPlan) -> Result<(Cell, Vec<Terminal>), BlockError> {
    let mut cell = Cell::new(plan.block.cell_name());
    let activ = plan.row.activ;
    let drain_edge = plan.drain_edge();

    // WELL AND THICK OXIDE
    if let Some(well) = plan.well {
        cell.add(NWELL, well, VDD);
    }
    cell.add_unnamed(THICKGATEOX, plan.thick_oxide);

    // ROW
    let drawn = mos::draw_row(&mut cell, &plan.row);

    // RINGS
    if let Some(n_ring) = &plan.n_ring {
        tie_ring(&mut cell, n_ring, VDD);
    }
    tie_ring(&mut cell, &plan.p_ring, VSS);
    let p_implant = Ring {
        outer: plan.p_ring.outer.grow(rules::PSD_C1_TIE_ENCLOSURE),
        width: plan.p_ring.width + 2 * rules::PSD_C1_TIE_ENCLOSURE,
    };
    for side in p_implant.sides() {
        cell.add_unnamed(PSD, side);
    }

    // SOURCES
    // Every column on the bulk net runs on Metal1 to the ring on both sides, between the pads.
    let inside = plan.bulk_ring().inner();
    for column in drawn.columns.iter().filter(|column| column.net == plan.row.bulk) {
        let metal = column.metal;
        cell.add(METAL1, Rect::new(metal.x0, inside.y0, metal.x1, inside.y1), &column.net);
    }
    // A short gate leaves a notch narrower than M1.b between a dummy's pad and the source beside
    // it, which are one net, so Metal1 fills it.
    let geometry = RowGeometry::of(plan.row.finger_width);
    for dummy in &plan.row.dummies {
        let x = plan.row.gates[dummy.gate].centre();
        let inner = drawn.columns[dummy.inner].metal;
        for y in [activ.y0 - geometry.pad_centre, activ.y1 + geometry.pad_centre] {
            let pad = Rect::centred(x, y, PAD_WIDTH, PAD_HEIGHT);
            let fill = Rect::new(pad.x0.min(inner.x0), pad.y0, pad.x1.max(inner.x1), pad.y1);
            cell.add(METAL1, fill, &plan.row.bulk);
        }
    }

    // DRAIN STUBS
    let mut bus_spans: Vec<Option<(i64, i64)>> = vec![None; plan.buses.len()];
    let widen = |spans: &mut Vec<Option<(i64, i64)>>, index: usize, low: i64, high: i64| {
        let span = spans[index].get_or_insert((low, high));
        *span = (span.0.min(low), span.1.max(high));
    };
    for unit in &plan.row.units {
        let net = &unit.nets.drain;
        let index = plan
            .buses
            .iter()
            .position(|bus| bus.net == *net)
            .ok_or_else(|| BlockError::Unroutable(format!("no bus carries the drain net {net}")))?;
        let bus = &plan.buses[index];
        let column = &drawn.columns[unit.drain];
        let via = drain_via(column, drain_edge);
        cell.add(VIA1, via, net);
        let stub = match drain_edge {
            Edge::North => Rect::new(
                column.x - STUB_WIDTH / 2,
                via.y0 - rules::VN_C_ENCLOSURE,
                column.x + STUB_WIDTH / 2,
                bus.high,
            ),
            Edge::South => Rect::new(
                column.x - STUB_WIDTH / 2,
                bus.low,
                column.x + STUB_WIDTH / 2,
                via.y1 + rules::VN_C_ENCLOSURE,
            ),
        };
        cell.add(METAL2, stub, net);
        wires::via2_at(&mut cell, column.x, (bus.low + bus.high) / 2, net);
        widen(&mut bus_spans, index, stub.x0, stub.x1);
    }

    // GATE BAR
    let gate_side = match drain_edge {
        Edge::North => Side::South,
        Edge::South => Side::North,
    };
    let pads: Vec<&mos::GatePad> = drawn.pads.iter().filter(|pad| pad.side == gate_side).collect();
    let (Some(first), Some(last)) = (pads.first(), pads.last()) else {
        return Err(BlockError::Unroutable("the row has no gate pads".into()));
    };
    let mut bar = Rect::new(first.metal.x0, first.metal.y0, last.metal.x1, first.metal.y1);
    for pad in &pads {
        if pad.net != plan.gate {
            return Err(BlockError::Unroutable(format!(
                "a gate pad of {} lies on the bar of {}",
                pad.net, plan.gate
            )));
        }
        wires::via1_at(&mut cell, pad.x, pad.y, &pad.net);
    }
    let terminal_x = |terminal: &PlannedTerminal| terminal.rect.centre().0;

    // LINK
    // A diode's gate bar rises past the row's east end to the innermost bus.
    let innermost = &plan.buses[0];
    if plan.link {
        let x = plan
            .terminals
            .iter()
            .find(|terminal| terminal.feed == Feed::Bus(0))
            .map(terminal_x)
            .ok_or_else(|| BlockError::Unroutable("the innermost bus has no terminal".into()))?;
        let riser = Rect::new(
            x - STUB_WIDTH / 2,
            bar.y0.min(innermost.low),
            x + STUB_WIDTH / 2,
            bar.y1.max(innermost.high),
        );
        cell.add(METAL2, riser, &plan.gate);
        bar = bar.union(&Rect::new(riser.x0, bar.y0, riser.x1, bar.y1));
    }

    // TERMINALS
    let mut terminals = Vec::new();
    for terminal in &plan.terminals {
        let rect = terminal.rect;
        let net = terminal.net.as_str();
        let x = terminal_x(terminal);
        cell.add(METAL3, rect, net);
        let metal = match terminal.feed {
            Feed::Bus(index) => {
                let bus = &plan.buses[index];
                let riser = Rect::new(
                    x - STUB_WIDTH / 2,
                    bus.low.min(rect.y0),
                    x + STUB_WIDTH / 2,
                    bus.high.max(rect.y1),
                );
                cell.add(METAL2, riser, net);
                wires::via2_at(&mut cell, x, (bus.low + bus.high) / 2, net);
                widen(&mut bus_spans, index, riser.x0, riser.x1);
                rect
            }
            Feed::GateBar => {
                bar = bar.union(&Rect::new(rect.x0, bar.y0, rect.x1, bar.y1));
                rect.union(&Rect::new(rect.x0, bar.y0, rect.x1, bar.y1))
            }
            Feed::NRing | Feed::PRing => {
                let ring = match (terminal.feed, &plan.n_ring) {
                    (Feed::NRing, Some(ring)) => ring,
                    (Feed::NRing, None) => {
                        return Err(BlockError::Unroutable(format!("{net} is fed from an n+ ring that the block lacks")))
                    }
                    _ => &plan.p_ring,
                };
                let side = match terminal.edge {
                    Edge::South => ring.sides()[0],
                    Edge::North => ring.sides()[1],
                };
                let centre = side.centre().1;
                let patch = Rect::new(
                    rect.x0.max(side.x0),
                    centre - PATCH_HEIGHT / 2,
                    rect.x1.min(side.x1),
                    centre - PATCH_HEIGHT / 2 + PATCH_HEIGHT,
                );
                for cut in cut_positions(
                    patch.x0 + rules::V1_C1_METAL1_ENDCAP,
                    patch.x1 - rules::V1_C1_METAL1_ENDCAP,
                    rules::V1_A_SIZE,
                    rules::V1_B_SPACE,
                ) {
                    cell.add(VIA1, Rect::square(cut, centre - rules::V1_A_SIZE / 2, rules::V1_A_SIZE), net);
                }
                match terminal.edge {
                    Edge::South => Rect::new(rect.x0, rect.y0, rect.x1, patch.y1),
                    Edge::North => Rect::new(rect.x0, patch.y0, rect.x1, rect.y1),
                }
            }
        };
        cell.add(METAL2, metal, net);
        if let Some(area) = metal.intersection(&rect) {
            wires::via_grid(&mut cell, VIA2, &area, rules::VN_C1_ENDCAP, rules::VN_C_ENCLOSURE, net);
        }
        terminals.push(Terminal::new(net, METAL3, rect));
    }
    cell.add(METAL2, bar, &plan.gate);

    // BUSES
    // Each spans its stubs and its terminal's riser, which a link shares.
    for (bus, span) in plan.buses.iter().zip(&bus_spans) {
        let Some((low, high)) = span else {
            return Err(BlockError::Unroutable(format!("the bus of {} joins nothing", bus.net)));
        };
        cell.add(METAL3, Rect::new(*low, bus.low, *high, bus.high), &bus.net);
    }

    wires::check_no_shorts(&cell).map_err(BlockError::Short)?;
    if let Some(bounds) = cell.bounding_box() {
        if bounds != plan.bounds {
            return Err(BlockError::Unroutable(format!(
                "the drawn block spans {bounds:?}, not its planned {:?}",
                plan.bounds
            )));
        }
    }
    Ok((cell, terminals))
}

/// The Via1 of a drain column at its end toward the buses. A column too narrow for the endcap
/// across it keeps the endcap along it.
fn drain_via(column: &Column, edge: Edge) -> Rect {
    let metal = column.metal;
    let inset = if metal.width() >= rules::V1_A_SIZE + 2 * rules::V1_C1_METAL1_ENDCAP {
        rules::V1_C_METAL1_ENCLOSURE
    } else {
        rules::V1_C1_METAL1_ENDCAP
    };
    let half = rules::V1_A_SIZE / 2;
    let y = match edge {
        Edge::North => metal.y1 - inset - half,
        Edge::South => metal.y0 + inset + half,
    };
    Rect::centred(column.x, y, rules::V1_A_SIZE, rules::V1_A_SIZE)
}

/// A closed ring whose south and north sides carry Metal1 as wide as their Activ.
fn tie_ring(cell: &mut Cell, ring: &Ring, net: &str) {
    let [south, north, _, _] = ring.sides();
    wires::tie_ring(cell, ring, &[south, north], net, false);
}

