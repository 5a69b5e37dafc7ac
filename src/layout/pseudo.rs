use crate::design::Design;
use crate::floorplan::pair::Ring;
use crate::floorplan::pseudo::{
    End, PseudoError, PseudoPlan, Strip, CELL_NAME, INM, MIDDLE, OUT, PORTS, RESET, RST, VSS,
};
use crate::geometry::Rect;
use crate::kit::layers::{ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, THICKGATEOX, VIA1, VIA2};
use crate::kit::{rules, Flavour};
use crate::layout::geometry::{Cell, Direction, Port};
use crate::layout::mos::{self, RowGeometry, CONTACTED_POLY, PAD_HEIGHT, PAD_WIDTH, STRAP_GAP};
use crate::layout::wires;

// WIRES
// Nanometres. The cell carries nanoamperes, so every width is set by the vias.

/// Metal2 over a Via1 or Via2 with the endcap on both sides across it.
const STUB_WIDTH: i64 = rules::VN_A_SIZE + 2 * rules::VN_C1_ENDCAP;
/// Metal2 along a stub past its end cut.
const STUB_END: i64 = rules::VN_A_SIZE / 2 + rules::VN_C_ENCLOSURE;
/// Metal2 past the end cut of a link, which runs along its cuts.
const LINK_END: i64 = rules::VN_A_SIZE / 2 + rules::VN_C1_ENDCAP;
/// The switch's drain rises to RESET this far east of its contact, clear of the RST riser.
const RESET_RISE_OFFSET: i64 = 200;

/// A diffusion column at one end of a strip: its centre and its Metal1.
#[derive(Clone, Copy, Debug, PartialEq)]
struct EndColumn {
    x: i64,
    y: i64,
    metal: Rect,
}

/// What a drawn strip offers for routing: its two end columns and its gate pad.
struct DrawnStrip {
    west: EndColumn,
    east: EndColumn,
    pad: EndColumn,
}

impl DrawnStrip {
    fn end(&self, end: End) -> EndColumn {
        match end {
            End::West => self.west,
            End::East => self.east,
        }
    }
}

/// Draws preamp_pseudo from the design's pseudoresistor and reset path.
pub fn draw_pseudo(design: &Design) -> Result<Cell, PseudoError> {
    draw_plan(&PseudoPlan::new(design)?)
}

/// Draws the cell of a floorplan: the four strips, the wells and their n+ rings, the p+ ring, the
/// links between the strips, the MIDDLE track and the pins.
pub fn draw_plan(plan: &PseudoPlan) -> Result<Cell, PseudoError> {
    let mut cell = Cell::new(CELL_NAME);

    // WELLS AND THICK OXIDE
    for (_, well) in plan.wells() {
        cell.add(NWELL, well.rect, &well.net);
    }
    cell.add_unnamed(THICKGATEOX, plan.thick_oxide);

    // STRIPS
    let mp1 = draw_strip(&mut cell, &plan.mp1);
    let switch = draw_strip(&mut cell, &plan.switch);
    let chain = draw_strip(&mut cell, &plan.chain);
    let mp2 = draw_strip(&mut cell, &plan.mp2);

    // RINGS
    for (_, well) in plan.wells() {
        tie_ring(&mut cell, &well.ring, &well.net);
    }
    let p_implant = Ring {
        outer: plan.p_ring.outer.grow(rules::PSD_C1_TIE_ENCLOSURE),
        width: plan.p_ring.width + 2 * rules::PSD_C1_TIE_ENCLOSURE,
    };
    for side in p_implant.sides() {
        cell.add_unnamed(PSD, side);
    }
    tie_ring(&mut cell, &plan.p_ring, VSS);

    // SOURCES
    // The source column of MP1 and of MP2 runs on Metal1 to its ring on both sides.
    for (drawn, strip, well, end) in [
        (&mp1, &plan.mp1, &plan.mp1_well, End::West),
        (&mp2, &plan.mp2, &plan.mp2_well, End::East),
    ] {
        let metal = drawn.end(end).metal;
        cell.add(
            METAL1,
            Rect::new(metal.x0, well.ring.outer.y0, metal.x1, well.ring.outer.y1),
            strip.end_net(end),
        );
    }

    // INM
    // The switch's source joins MP1's ring, which is INM, on Metal1.
    let source = switch.west.metal;
    let mp1_east = plan.mp1_well.ring.sides()[3];
    cell.add(METAL1, Rect::new(mp1_east.x0, source.y0, source.x1, source.y1), INM);

    // RESET
    // The switch's drain rises past its Activ and crosses the chain's ring on Metal2 to the
    // chain's west end.
    let drain = switch.east;
    let rise_x = drain.x + RESET_RISE_OFFSET;
    cell.add(
        METAL1,
        Rect::new(drain.metal.x0, drain.metal.y0, rise_x + LINK_END, drain.metal.y1),
        RESET,
    );
    wires::via1_at(&mut cell, rise_x, drain.y, RESET);
    let reset_end = chain.west;
    wires::via1_at(&mut cell, reset_end.x, reset_end.y, RESET);
    cell.add(
        METAL2,
        Rect::new(
            rise_x - LINK_END,
            drain.y.min(reset_end.y) - LINK_END,
            reset_end.x + LINK_END,
            drain.y.max(reset_end.y) + LINK_END,
        ),
        RESET,
    );

    // OUT
    // The chain's east end crosses its ring on Metal2 to MP2's ring, which is OUT.
    let out_end = chain.east;
    let mp2_west = plan.mp2_well.ring.sides()[2];
    let landing_x = mp2_west.centre().0;
    wires::via1_at(&mut cell, out_end.x, out_end.y, OUT);
    wires::via1_at(&mut cell, landing_x, out_end.y, OUT);
    cell.add(
        METAL2,
        Rect::new(out_end.x - LINK_END, out_end.y - LINK_END, landing_x + LINK_END, out_end.y + LINK_END),
        OUT,
    );

    // MIDDLE
    // Each diode's gate pad drops by Via1, a Metal2 stub and Via2 to the Metal3 track.
    let track = plan.middle_track;
    let (_, track_y) = track.centre();
    for drawn in [&mp1, &mp2] {
        let pad = drawn.pad;
        wires::via1_at(&mut cell, pad.x, pad.y, MIDDLE);
        cell.add(
            METAL2,
            Rect::new(
                pad.x - STUB_WIDTH / 2,
                pad.y.min(track_y) - STUB_END,
                pad.x + STUB_WIDTH / 2,
                pad.y.max(track_y) + STUB_END,
            ),
            MIDDLE,
        );
        wires::via2_at(&mut cell, pad.x, track_y, MIDDLE);
    }
    cell.add(METAL3, track, MIDDLE);

    // CHAIN GATES
    // The chain's gate pad rises on Metal2 across the chain's ring to the p+ ring's north side.
    let pad = chain.pad;
    let p_north = plan.p_ring.sides()[1];
    let (_, north_y) = p_north.centre();
    wires::via1_at(&mut cell, pad.x, pad.y, VSS);
    wires::via1_at(&mut cell, pad.x, north_y, VSS);
    cell.add(
        METAL2,
        Rect::new(pad.x - STUB_WIDTH / 2, pad.y - STUB_END, pad.x + STUB_WIDTH / 2, north_y + LINK_END),
        VSS,
    );

    // PINS
    // A pin on a ring lands on it through Via1 and Via2 wherever the two overlap. RST rises from
    // the switch's gate pad on a Metal2 riser to its pin on the north edge.
    for pin in &plan.pins {
        let net = pin.net.as_str();
        cell.add(METAL3, pin.rect, net);
        let landing = match pin.tap {
            Some(tap) => pin
                .rect
                .intersection(&tap)
                .ok_or_else(|| PseudoError::Unroutable(format!("the pin of {net} does not reach its ring")))?,
            None => {
                let pad = switch.pad;
                if pad.x - STUB_WIDTH / 2 < pin.rect.x0 || pad.x + STUB_WIDTH / 2 > pin.rect.x1 {
                    return Err(PseudoError::Unroutable(format!("the pin of {net} does not lie over the switch's gate")));
                }
                wires::via1_at(&mut cell, pad.x, pad.y, net);
                let riser = Rect::new(pad.x - STUB_WIDTH / 2, pad.y - STUB_END, pad.x + STUB_WIDTH / 2, pin.rect.y1);
                cell.add(METAL2, riser, net);
                riser.intersection(&pin.rect).ok_or_else(|| {
                    PseudoError::Unroutable(format!("the riser of {net} does not reach its pin"))
                })?
            }
        };
        if pin.tap.is_some() {
            cell.add(METAL2, landing, net);
            wires::via_grid(&mut cell, VIA1, &landing, rules::V1_C1_METAL1_ENDCAP, rules::V1_C1_METAL1_ENDCAP, net);
        }
        wires::via_grid(&mut cell, VIA2, &landing, rules::VN_C1_ENDCAP, rules::VN_C_ENCLOSURE, net);
    }

    // LABELS AND PORTS
    for name in PORTS {
        let pin = plan
            .pin(name)
            .ok_or_else(|| PseudoError::Unroutable(format!("the floorplan has no pin for {name}")))?;
        let (x, y) = pin.rect.centre();
        cell.label(METAL3, name, x, y);
        let direction = match name {
            RST => Direction::Input,
            VSS => Direction::Ground,
            _ => Direction::Inout,
        };
        cell.ports.push(Port {
            name: name.into(),
            direction,
            shapes: vec![(METAL3, pin.rect)],
        });
    }

    wires::check_no_shorts(&cell).map_err(PseudoError::Short)?;
    match cell.bounding_box() {
        Some(bounds) if bounds == plan.bounds => Ok(cell),
        drawn => Err(PseudoError::Unroutable(format!(
            "the drawn cell spans {drawn:?}, not its planned {:?}",
            plan.bounds
        ))),
    }
}

/// Draws one strip: its Activ, the gates with a contacted strap on the north side, a contacted
/// Metal1 column at each end, and for PMOS the pSD. Where the gate's contact sits over an end on
/// the gate's net, as in a diode, the pad joins that end's column.
fn draw_strip(cell: &mut Cell, strip: &Strip) -> DrawnStrip {
    let activ = strip.activ;
    cell.add_unnamed(ACTIV, activ);
    let geometry = RowGeometry::of(activ.height());

    // IMPLANT
    // pSD past the Activ by pSD.c, and past the gates along the strip by pSD.i1.
    if strip.flavour == Flavour::Pmos {
        let across = rules::PSD_C_WELL_PACTIV_ENCLOSURE;
        let along = rules::PSD_C_WELL_PACTIV_ENCLOSURE.max(rules::PSD_I1_HV_GATE_ENCLOSURE);
        cell.add_unnamed(
            PSD,
            Rect::new(activ.x0 - across, activ.y0 - along, activ.x1 + across, activ.y1 + along),
        );
    }

    // END COLUMNS
    let (contact_rows, low, high) = mos::column_rows(&activ, &geometry);
    let mut column = |end: End| {
        let x = strip.end_contact_x(end);
        let net = strip.end_net(end);
        for y in &contact_rows {
            cell.add(CONT, Rect::square(x - rules::CNT_A_SIZE / 2, *y, rules::CNT_A_SIZE), net);
        }
        let metal = Rect::new(x - geometry.column_width / 2, low, x - geometry.column_width / 2 + geometry.column_width, high);
        cell.add(METAL1, metal, net);
        EndColumn {
            x,
            y: rules::snap_down((low + high) / 2),
            metal,
        }
    };
    let west = column(End::West);
    let east = column(End::East);

    // GATES
    let net = strip.gate_net.as_str();
    let poly_high = activ.y1 + geometry.gate_extension;
    for gate in &strip.gates {
        cell.add(
            GATPOLY,
            Rect::new(gate.x0, activ.y0 - rules::GAT_C_END_CAP, gate.x1, poly_high),
            net,
        );
    }
    let x = strip.gate_contact_x;
    let first = strip.gates.first().map_or(x, |gate| gate.x0);
    let last = strip.gates.last().map_or(x, |gate| gate.x1);
    cell.add(
        GATPOLY,
        Rect::new(
            first.min(x - CONTACTED_POLY / 2),
            activ.y1 + STRAP_GAP,
            last.max(x - CONTACTED_POLY / 2 + CONTACTED_POLY),
            poly_high,
        ),
        net,
    );
    cell.add(
        CONT,
        Rect::centred(x, activ.y1 + geometry.gate_contact_centre, rules::CNT_A_SIZE, rules::CNT_A_SIZE),
        net,
    );
    let pad_y = activ.y1 + geometry.pad_centre;
    let metal = Rect::centred(x, pad_y, PAD_WIDTH, PAD_HEIGHT);
    cell.add(METAL1, metal, net);
    for end_column in [west, east] {
        if end_column.x == x {
            let joint = Rect::new(end_column.metal.x0, end_column.metal.y1, end_column.metal.x1, metal.y0);
            cell.add(METAL1, joint, net);
        }
    }
    DrawnStrip {
        west,
        east,
        pad: EndColumn { x, y: pad_y, metal },
    }
}

/// A closed ring whose lying sides carry Metal1 as wide as their Activ.
fn tie_ring(cell: &mut Cell, ring: &Ring, net: &str) {
    let [south, north, _, _] = ring.sides();
    wires::tie_ring(cell, ring, &[south, north], net, false);
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::EXAMPLE;

    fn example() -> Design {
        Design::parse(EXAMPLE).unwrap()
    }

    fn designs() -> Vec<Design> {
        let mut designs = vec![example()];
        for (width, length, chain_devices, switch_width) in
            [(0.3, 0.4, 1, 0.3), (4.0, 10.0, 7, 2.0), (0.555, 2.5, 2, 0.56), (1.0, 1.0, 4, 6.0)]
        {
            let mut design = example();
            design.pseudoresistor.width_um = width;
            design.pseudoresistor.length_um = length;
            design.reset.chain_devices = chain_devices;
            design.reset.switch_width_um = switch_width;
            designs.push(design);
        }
        designs
    }

    #[test]
    fn drawn_cell_fills_the_floorplan() {
        for design in designs() {
            let plan = PseudoPlan::new(&design).unwrap();
            let cell = draw_plan(&plan).unwrap();
            assert_eq!(cell.bounding_box(), Some(plan.bounds));
            let names: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
            assert_eq!(names, ["INM", "OUT", "RST", "VDD", "VSS"]);
            for shape in &cell.shapes {
                let rect = shape.rect;
                for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                    assert!(rules::on_grid(value), "{rect:?} on {}", shape.layer.name);
                }
            }
        }
    }

    #[test]
    fn layers_of_different_nets_keep_their_space() {
        for design in designs() {
            let cell = draw_pseudo(&design).unwrap();
            for (layer, space) in [
                (GATPOLY, rules::GAT_B_SPACE),
                (METAL1, rules::M1_B_SPACE),
                (METAL2, rules::MN_B_SPACE),
                (METAL3, rules::MN_B_SPACE),
            ] {
                if let Some(reason) = wires::too_close(&cell, &cell, layer, space) {
                    panic!("{reason}");
                }
            }
        }
    }

    #[test]
    fn inm_and_out_stay_at_opposite_ends() {
        let plan = PseudoPlan::new(&example()).unwrap();
        let cell = draw_plan(&plan).unwrap();
        let reach = |net: &str| {
            cell.shapes
                .iter()
                .filter(|shape| shape.net.as_deref() == Some(net) && shape.layer != NWELL)
                .map(|shape| shape.rect)
                .reduce(|all, rect| all.union(&rect))
                .unwrap()
        };
        // INM stays west of the chain's well, and OUT starts at the chain's east end.
        assert!(reach(INM).x1 < plan.chain_well.rect.x0);
        assert!(reach(OUT).x0 > plan.chain.gates.last().unwrap().x1);
    }

    #[test]
    fn every_contact_lies_on_its_activ_or_poly_under_metal1() {
        let cell = draw_pseudo(&example()).unwrap();
        let on = |layer, contact: &Rect| cell.shapes.iter().any(|shape| shape.layer == layer && shape.rect.contains(contact));
        for contact in cell.shapes.iter().filter(|shape| shape.layer == CONT) {
            let rect = contact.rect;
            assert!(on(ACTIV, &rect) || on(GATPOLY, &rect), "{rect:?}");
            assert!(on(METAL1, &rect), "{rect:?}");
        }
    }
}
