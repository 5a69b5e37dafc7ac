use crate::design::Design;
use crate::floorplan::pair::{Device, PairError, PairPlan, Ring, CELL_NAME, GROUND_NET, MIRROR, STAGE1, TAIL};
use crate::kit::layers::{
    METAL1, METAL2, METAL3, METAL4, NWELL, PSD, THICKGATEOX, VIA2, VIA3,
};
use crate::geometry::Rect;
use crate::kit::rules;
use crate::layout::geometry::{Cell, Direction, Port};
use crate::layout::mos::{self, DrawnRow, GatePad, Side};
use crate::layout::wires;

// WIRES
// Nanometres. Currents are tens of microamperes, so the widths are set by the vias they hold.

/// Metal2 buses along each row's Activ for TAIL and the two drains.
const BUS_WIDTH: i64 = 800;
/// Metal3 gate trunks over the n+ ring's west and east sides, and Metal4 drain trunks.
const TRUNK_WIDTH: i64 = 1_000;
/// Metal2 over a Via1 with the endcap on both ends across it.
const STUB_WIDTH: i64 = rules::VN_A_SIZE + 2 * rules::VN_C1_ENDCAP;
/// Metal2 under a stacked Via1 and Via2, long enough for the Metal2 area (Mn.d).
const LANDING_HEIGHT: i64 = rules::VN_A_SIZE + 2 * rules::VN_C_ENCLOSURE;
const LANDING_WIDTH: i64 = rules::length_for_area(rules::MN_D_AREA_UM2, LANDING_HEIGHT);
/// Length of a port's pin from the cell's edge.
const PIN_LENGTH: i64 = 1_000;

const _: () = assert!(LANDING_WIDTH >= STUB_WIDTH);

/// Draws preamp_pair from the design's M1.
pub fn draw_pair(design: &Design) -> Result<Cell, PairError> {
    draw_plan(&PairPlan::new(design)?)
}

/// Draws the cell of a floorplan: the rows, both rings, the well and its marker, and the routing.
pub fn draw_plan(plan: &PairPlan) -> Result<Cell, PairError> {
    let mut cell = Cell::new(CELL_NAME);

    // WELL AND THICK OXIDE
    cell.add(NWELL, plan.well, TAIL);
    cell.add_unnamed(THICKGATEOX, plan.thick_oxide);

    // ROWS
    let drawn: Vec<DrawnRow> = plan.rows.iter().map(|row| mos::draw_row(&mut cell, row)).collect();

    // RINGS
    // The n+ ring's south and north sides and the strips carry a Metal1 line over their contacts
    // alone, so that the gate pads beyond the Activ keep M1.b from it.
    let mut strips: Vec<Rect> = vec![plan.n_ring.sides()[0], plan.n_ring.sides()[1]];
    strips.extend(plan.tie_strips.iter().copied());
    wires::tie_ring(&mut cell, &plan.n_ring, &strips, TAIL, true);
    let p_implant = Ring {
        outer: plan.p_ring.outer.grow(rules::PSD_C1_TIE_ENCLOSURE),
        width: plan.p_ring.width + 2 * rules::PSD_C1_TIE_ENCLOSURE,
    };
    for side in p_implant.sides() {
        cell.add_unnamed(PSD, side);
    }
    let p_strips = [plan.p_ring.sides()[0], plan.p_ring.sides()[1]];
    wires::tie_ring(&mut cell, &plan.p_ring, &p_strips, GROUND_NET, false);

    // ROW BUSES
    let west_side = plan.n_ring.sides()[2];
    let east_side = plan.n_ring.sides()[3];
    let mut tail_buses = Vec::new();
    let mut drain_buses: Vec<(Device, Rect)> = Vec::new();
    for (index, (row, drawn_row)) in plan.rows.iter().zip(&drawn).enumerate() {
        let activ = row.activ;
        let order = if index % 2 == 0 {
            [MIRROR, TAIL, STAGE1]
        } else {
            [STAGE1, TAIL, MIRROR]
        };
        let quarter = activ.height() / 4;
        if quarter - BUS_WIDTH < rules::MN_E_WIDE_SPACE
            || quarter - BUS_WIDTH / 2 < mos::COLUMN_INSET + rules::V1_C1_METAL1_ENDCAP
        {
            return Err(PairError::Unroutable(format!(
                "fingers of {} um leave no room for three Metal2 buses of {} um",
                activ.height() as f64 / 1000.0,
                BUS_WIDTH as f64 / 1000.0
            )));
        }
        for (slot, net) in order.iter().enumerate() {
            let centre = rules::snap_down(activ.y0 + (slot as i64 + 1) * quarter);
            let (x0, x1) = if *net == TAIL {
                (west_side.x0, east_side.x1)
            } else {
                (activ.x0, activ.x1)
            };
            let bus = Rect::new(x0, centre - BUS_WIDTH / 2, x1, centre + BUS_WIDTH / 2);
            cell.add(METAL2, bus, net);
            for column in drawn_row.columns.iter().filter(|column| column.net == *net) {
                wires::via1_column(&mut cell, column.x, &bus, net);
            }
            if *net == TAIL {
                for side in [west_side, east_side] {
                    wires::via1_column(&mut cell, side.centre().0, &bus, net);
                }
                tail_buses.push(bus);
            } else {
                let device = if *net == MIRROR { Device::M1 } else { Device::M2 };
                drain_buses.push((device, bus));
            }
        }
    }

    // DRAIN TRUNKS
    // The two Metal4 trunks stand at a quarter of the row from its centre on either side, and
    // both run from the lowest drain bus to the north edge, so that both drains see one length.
    let activ = plan.rows[0].activ;
    let (centre_x, _) = activ.centre();
    let offset = rules::snap_down(activ.width() / 4);
    let lowest = drain_buses
        .iter()
        .map(|(_, bus)| bus.y0)
        .min()
        .ok_or_else(|| PairError::Unroutable("no drain bus was drawn".into()))?;
    let mut drain_pins = Vec::new();
    for (device, x) in [(Device::M1, centre_x - offset), (Device::M2, centre_x + offset)] {
        let trunk = Rect::new(x - TRUNK_WIDTH / 2, lowest, x + TRUNK_WIDTH / 2, plan.bounds.y1);
        cell.add(METAL4, trunk, device.drain());
        for (_, bus) in drain_buses.iter().filter(|(owner, _)| *owner == device) {
            let landing = Rect::new(x - BUS_WIDTH / 2, bus.y0, x + BUS_WIDTH / 2, bus.y1);
            cell.add(METAL3, landing, device.drain());
            wires::via_array(&mut cell, VIA2, &landing, rules::VN_C1_ENDCAP, device.drain());
            wires::via_array(&mut cell, VIA3, &landing, rules::VN_C1_ENDCAP, device.drain());
        }
        drain_pins.push((
            device,
            Rect::new(trunk.x0, plan.bounds.y1 - PIN_LENGTH, trunk.x1, plan.bounds.y1),
        ));
    }

    // GATE BUSES
    // In every gap between rows, and between a row and the ring, one device's pads rise by
    // Via1 to a Metal2 bus over the tie and the other's by Via1 and Via2 to a Metal3 bus. The
    // two swap from gap to gap, so that each row has each device on each kind of bus once.
    let gate_trunks = [
        (
            Device::M1,
            Rect::new(
                west_side.centre().0 - TRUNK_WIDTH / 2,
                0,
                west_side.centre().0 + TRUNK_WIDTH / 2,
                0,
            ),
        ),
        (
            Device::M2,
            Rect::new(
                east_side.centre().0 - TRUNK_WIDTH / 2,
                0,
                east_side.centre().0 + TRUNK_WIDTH / 2,
                0,
            ),
        ),
    ];
    let trunk_of = |device: Device| gate_trunks.iter().find(|(owner, _)| *owner == device).unwrap().1;
    let mut trunk_reach = [0_i64; 2];
    let rows = plan.rows.len();
    for gap in 0..=rows {
        let tie = if gap == 0 {
            plan.n_ring.sides()[0]
        } else if gap == rows {
            plan.n_ring.sides()[1]
        } else {
            plan.tie_strips[gap - 1]
        };
        let lower = (gap > 0).then(|| (gap - 1, Side::North));
        let upper = (gap < rows).then_some((gap, Side::South));
        let pads: Vec<(Device, &GatePad)> = [lower, upper]
            .into_iter()
            .flatten()
            .flat_map(|(row, side)| {
                let plan_row = &plan.rows[row];
                drawn[row]
                    .pads
                    .iter()
                    .filter(move |pad| pad.side == side)
                    .map(move |pad| {
                        let device =
                            Device::from_name(&plan_row.units[pad.unit].nets.device).expect("pair units are M1 or M2");
                        (device, pad)
                    })
            })
            .collect();
        let on_metal2 = if gap % 2 == 0 { Device::M1 } else { Device::M2 };
        let on_metal3 = on_metal2.other();

        // METAL2 BUS
        let stubs: Vec<Rect> = pads
            .iter()
            .filter(|(device, _)| *device == on_metal2)
            .map(|(_, pad)| {
                wires::via1_at(&mut cell, pad.x, pad.y, &pad.net);
                let (low, high) = match pad.side {
                    Side::North => (pad.y - LANDING_HEIGHT / 2, tie.y1),
                    Side::South => (tie.y0, pad.y + LANDING_HEIGHT / 2),
                };
                let stub = Rect::new(pad.x - STUB_WIDTH / 2, low, pad.x + STUB_WIDTH / 2, high);
                cell.add(METAL2, stub, on_metal2.gate());
                stub
            })
            .collect();
        let trunk = trunk_of(on_metal2);
        let bus = reach_trunk(&stubs, &trunk, &trunk_of(on_metal3), on_metal2, tie.y0, tie.y1)?;
        cell.add(METAL2, bus, on_metal2.gate());
        let joint = Rect::new(trunk.x0, bus.y0, trunk.x1, bus.y1);
        wires::via_array(&mut cell, VIA2, &joint, rules::VN_C_ENCLOSURE, on_metal2.gate());
        let reach = &mut trunk_reach[on_metal2 as usize];
        *reach = (*reach).max(bus.y1);

        // METAL3 BUSES
        // Each row's side of the gap has a bus of its own, so that none lies over the Metal2 bus
        // of the other gate.
        let landings: Vec<(Side, Rect)> = pads
            .iter()
            .filter(|(device, _)| *device == on_metal3)
            .map(|(_, pad)| {
                wires::via1_at(&mut cell, pad.x, pad.y, &pad.net);
                let landing = Rect::centred(pad.x, pad.y, LANDING_WIDTH, LANDING_HEIGHT);
                cell.add(METAL2, landing, on_metal3.gate());
                let cut = Rect::centred(pad.x, pad.y, rules::VN_A_SIZE, rules::VN_A_SIZE);
                cell.add(VIA2, cut, on_metal3.gate());
                (pad.side, cut.grow(rules::VN_C1_ENDCAP))
            })
            .collect();
        if landings.is_empty() {
            return Err(PairError::Unroutable(format!(
                "gap {gap} holds no pad of {}",
                on_metal3.name()
            )));
        }
        for side in [Side::North, Side::South] {
            let covers: Vec<Rect> = landings
                .iter()
                .filter(|(of, _)| *of == side)
                .map(|(_, cover)| *cover)
                .collect();
            let (Some(low), Some(high)) = (
                covers.iter().map(|cover| cover.y0).min(),
                covers.iter().map(|cover| cover.y1).max(),
            ) else {
                continue;
            };
            let trunk = trunk_of(on_metal3);
            let bus = reach_trunk(&covers, &trunk, &trunk_of(on_metal2), on_metal3, low, high)?;
            cell.add(METAL3, bus, on_metal3.gate());
            let reach = &mut trunk_reach[on_metal3 as usize];
            *reach = (*reach).max(bus.y1);
        }
    }

    // GATE TRUNKS
    let mut gate_pins = Vec::new();
    for (device, trunk) in gate_trunks {
        let trunk = Rect::new(trunk.x0, plan.bounds.y0, trunk.x1, trunk_reach[device as usize]);
        cell.add(METAL3, trunk, device.gate());
        gate_pins.push((
            device,
            Rect::new(trunk.x0, plan.bounds.y0, trunk.x1, plan.bounds.y0 + PIN_LENGTH),
        ));
    }

    // TAIL EXIT
    let first_tail = tail_buses[0];
    let tail_exit = Rect::new(plan.bounds.x0, first_tail.y0, west_side.x0, first_tail.y1);
    cell.add(METAL2, tail_exit, TAIL);
    let tail_pin = Rect::new(
        plan.bounds.x0,
        first_tail.y0,
        plan.bounds.x0 + PIN_LENGTH,
        first_tail.y1,
    );

    // LABELS AND PORTS
    let ground_pin = plan.p_ring.sides()[0];
    let mut ports = Vec::new();
    for (device, pin) in &gate_pins {
        ports.push((device.gate(), Direction::Input, METAL3, *pin));
    }
    for (device, pin) in &drain_pins {
        ports.push((device.drain(), Direction::Output, METAL4, *pin));
    }
    ports.push((TAIL, Direction::Inout, METAL2, tail_pin));
    ports.push((GROUND_NET, Direction::Ground, METAL1, ground_pin));
    for (name, direction, layer, pin) in ports {
        let (x, y) = pin.centre();
        cell.label(layer, name, x, y);
        cell.ports.push(Port {
            name: name.into(),
            direction,
            shapes: vec![(layer, pin)],
        });
    }
    cell.ports
        .sort_by_key(|port| crate::floorplan::pair::PORTS.iter().position(|name| *name == port.name));

    wires::check_no_shorts(&cell).map_err(PairError::Short)?;
    Ok(cell)
}

/// A bus from the pads' metal to the trunk of its device, refused where it would come within
/// the wide-metal space of the other device's trunk.
fn reach_trunk(
    covers: &[Rect],
    trunk: &Rect,
    other: &Rect,
    device: Device,
    low: i64,
    high: i64,
) -> Result<Rect, PairError> {
    let west = covers.iter().map(|cover| cover.x0).min();
    let east = covers.iter().map(|cover| cover.x1).max();
    let (Some(west), Some(east)) = (west, east) else {
        return Err(PairError::Unroutable(format!(
            "a gap holds no pad of {}",
            device.name()
        )));
    };
    let bus = match device {
        Device::M1 => Rect::new(trunk.x0, low, east, high),
        Device::M2 => Rect::new(west, low, trunk.x1, high),
    };
    if bus
        .grow(rules::MN_E_WIDE_SPACE)
        .overlaps(&Rect::new(other.x0, low, other.x1, high))
    {
        return Err(PairError::Unroutable(format!(
            "the gate bus of {} at {bus:?} comes within {} um of the other device's trunk",
            device.name(),
            rules::MN_E_WIDE_SPACE as f64 / 1000.0
        )));
    }
    Ok(bus)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::Mos;

    fn plan(fingers: u32) -> PairPlan {
        PairPlan::squarest(&Mos {
            finger_width_um: 19.88,
            fingers,
            length_um: 0.4,
        })
        .unwrap()
    }

    #[test]
    fn drawn_cell_fills_the_floorplan() {
        let plan = plan(64);
        let cell = draw_plan(&plan).unwrap();
        assert_eq!(cell.bounding_box().unwrap(), plan.bounds);
        let names: Vec<_> = cell.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(names, ["INM", "VREF", "MIRROR", "STAGE1", "TAIL", "VSS"]);
        for port in &cell.ports {
            for (_, rect) in &port.shapes {
                assert!(plan.bounds.contains(rect), "{}", port.name);
            }
        }
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        let cell = draw_plan(&plan(16)).unwrap();
        for shape in &cell.shapes {
            let rect = shape.rect;
            for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                assert!(rules::on_grid(value), "{:?} on {}", rect, shape.layer.name);
            }
        }
    }

    #[test]
    fn metals_of_different_nets_keep_their_space() {
        let three_rows = PairPlan::with_rows(
            &Mos {
                finger_width_um: 12.0,
                fingers: 24,
                length_um: 0.4,
            },
            3,
        )
        .unwrap();
        for cell in [draw_plan(&plan(16)).unwrap(), draw_plan(&three_rows).unwrap()] {
            spaced(&cell);
        }
    }

    fn spaced(cell: &Cell) {
        for (layer, space) in [
            (METAL1, rules::M1_B_SPACE),
            (METAL2, rules::MN_B_SPACE),
            (METAL3, rules::MN_B_SPACE),
            (METAL4, rules::MN_B_SPACE),
        ] {
            if let Some(reason) = wires::too_close(&cell, &cell, layer, space) {
                panic!("{reason}");
            }
        }
    }

    #[test]
    fn both_drain_buses_run_the_same_length() {
        let cell = draw_plan(&plan(64)).unwrap();
        let length = |net: &str| -> i64 {
            cell.shapes
                .iter()
                .filter(|shape| shape.layer == METAL2 && shape.net.as_deref() == Some(net))
                .map(|shape| shape.rect.width())
                .max()
                .unwrap()
        };
        assert_eq!(length(MIRROR), length(STAGE1));
        let trunk = |net: &str| -> Rect {
            cell.shapes
                .iter()
                .find(|shape| shape.layer == METAL4 && shape.net.as_deref() == Some(net))
                .unwrap()
                .rect
        };
        assert_eq!(trunk(MIRROR).height(), trunk(STAGE1).height());
    }

    #[test]
    fn fingers_too_short_for_the_buses_fail() {
        let narrow = PairPlan::squarest(&Mos {
            finger_width_um: 3.0,
            fingers: 16,
            length_um: 0.4,
        })
        .unwrap();
        assert!(matches!(draw_plan(&narrow), Err(PairError::Unroutable(_))));
    }
}
