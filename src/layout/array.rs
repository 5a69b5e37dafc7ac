use std::collections::VecDeque;

use crate::design::CapArray;
use crate::floorplan::array::{
    cut_row, plate_bounds, site_origin, unit_pad, Floorplan, LayoutError, Role, CELL_NAME, CF_NET, CI_NET, GROUND_NET, TOP_NET,
};
use crate::geometry::Rect;
use crate::kit::layers::{METAL4, METAL5, METALS, TOPMETAL1, TOPVIA1, VIA4};
use crate::kit::rules;
use crate::layout::geometry::{Cell, Direction, Port};
use crate::layout::mim::{draw_unit, MimUnit};

// Metal5 band around the dummy ring that carries the dummy ties and the VSS port.
const FRAME_WIDTH: i64 = 2_000;
const STRAP_WIDTH: i64 = 2_000;
const EXIT_WIDTH: i64 = 1_000;
const PIN_LENGTH: i64 = 2_000;

// Each ring dummy's tie ends this far past the plates, inside the frame, so the frame is the cell's edge.
const TIE_REACH: i64 = FRAME_WIDTH / 2 + rules::TV1_A_SIZE / 2 + rules::TV1_D_TOPMETAL1_ENCLOSURE;
const _: () = assert!(TIE_REACH <= FRAME_WIDTH);


/// Width and height in nm of the cell that draw_array draws, refused where draw_array refuses
/// the floorplan, without drawing it.
pub fn outline(caps: &CapArray) -> Result<(i64, i64), LayoutError> {
    let plan = Floorplan::new(caps.cf_units, caps.ci_units)?;
    dummy_tree(&plan)?;
    exit_column(&plan, caps.unit_side_nm())?;
    let outer = plate_bounds(plan.side, caps.unit_side_nm()).grow(FRAME_WIDTH);
    Ok((outer.width(), outer.height()))
}

/// The TopMetal1 pad of the easternmost Ci unit of the centre row, in the drawn cell's frame.
/// The block's INM leaves the array there (DR15).
pub fn inm_exit_pad(caps: &CapArray) -> Result<Rect, LayoutError> {
    let plan = Floorplan::new(caps.cf_units, caps.ci_units)?;
    let side = caps.unit_side_nm();
    let row = plan.side / 2;
    let column = (0..plan.side)
        .rev()
        .find(|&column| plan.role(row, column) != Role::Dummy)
        .ok_or_else(|| LayoutError::Unroutable("the centre row holds no Ci unit".into()))?;
    let pad = unit_pad(site_origin(column, side), site_origin(row, side), side);
    let outer = plate_bounds(plan.side, side).grow(FRAME_WIDTH);
    Ok(pad.moved(-outer.x0, -outer.y0))
}

/// Draws the Ci/Cf array with its dummy ring, ties, straps and exits.
pub fn draw_array(caps: &CapArray) -> Result<Cell, LayoutError> {
    let plan = Floorplan::new(caps.cf_units, caps.ci_units)?;
    let side = caps.unit_side_nm();
    let mut cell = Cell::new(CELL_NAME);

    // UNITS
    let mut units: Vec<MimUnit> = Vec::with_capacity(plan.side * plan.side);
    for (row, column) in plan.sites() {
        let role = plan.role(row, column);
        let x = site_origin(column, side);
        let y = site_origin(row, side);
        units.push(draw_unit(&mut cell, x, y, side, role.top_net(), role.bottom_net()));
    }
    let unit = |row: usize, column: usize| units[row * plan.side + column];

    // BOTTOM-PLATE BRIDGES
    for (row, column) in plan.sites() {
        let net = plan.role(row, column).bottom_net();
        let here = unit(row, column).plate;
        if column + 1 < plan.side && plan.role(row, column + 1).bottom_net() == net {
            let east = unit(row, column + 1).plate;
            cell.add(METAL5, Rect::new(here.x1, here.y0, east.x0, here.y1), net);
        }
        if row + 1 < plan.side && plan.role(row + 1, column).bottom_net() == net {
            let north = unit(row + 1, column).plate;
            cell.add(METAL5, Rect::new(here.x0, here.y1, here.x1, north.y0), net);
        }
        let corner_shared = row + 1 < plan.side
            && column + 1 < plan.side
            && [(row, column + 1), (row + 1, column), (row + 1, column + 1)]
                .iter()
                .all(|&(other_row, other_column)| plan.role(other_row, other_column).bottom_net() == net);
        if corner_shared {
            let north_east = unit(row + 1, column + 1).plate;
            cell.add(METAL5, Rect::new(here.x1, here.y1, north_east.x0, north_east.y0), net);
        }
    }

    // TOP-PLATE STRAPS
    for (row, column) in plan.sites() {
        let role = plan.role(row, column);
        if role == Role::Dummy {
            continue;
        }
        if column + 1 < plan.side && plan.role(row, column + 1) != Role::Dummy {
            draw_strap(&mut cell, &unit(row, column), &unit(row, column + 1), TOP_NET);
        }
        if row + 1 < plan.side && plan.role(row + 1, column) != Role::Dummy {
            draw_strap(&mut cell, &unit(row, column), &unit(row + 1, column), TOP_NET);
        }
    }
    for (site, parent) in dummy_tree(&plan)? {
        draw_strap(&mut cell, &unit(site.0, site.1), &unit(parent.0, parent.1), GROUND_NET);
    }

    // FRAME AND DUMMY TIES
    let plates = plate_bounds(plan.side, side);
    let overlap = rules::MIM_C_METAL5_ENCLOSURE;
    let outer = plates.grow(FRAME_WIDTH);
    let south_band = Rect::new(outer.x0, outer.y0, outer.x1, plates.y0 + overlap);
    let north_band = Rect::new(outer.x0, plates.y1 - overlap, outer.x1, outer.y1);
    let west_band = Rect::new(outer.x0, outer.y0, plates.x0 + overlap, outer.y1);
    let east_band = Rect::new(plates.x1 - overlap, outer.y0, outer.x1, outer.y1);
    for band in [south_band, north_band, west_band, east_band] {
        cell.add(METAL5, band, GROUND_NET);
    }
    for (row, column) in plan.sites().filter(|&(row, column)| plan.is_ring(row, column)) {
        let pad = unit(row, column).pad;
        let heading = if row == 0 {
            Heading::South
        } else if row == plan.side - 1 {
            Heading::North
        } else if column == 0 {
            Heading::West
        } else {
            Heading::East
        };
        draw_tie(&mut cell, &pad, &plates, heading);
    }

    // EXITS
    let exits = draw_exits(&mut cell, &plan, &units, outer.y0, side)?;

    // LABELS AND PORTS
    let (label_x, label_y) = exits.top_pad.centre();
    cell.label(TOPMETAL1, TOP_NET, label_x, label_y);
    let ground_pin = Rect::new(outer.x0, outer.y0, outer.x1, plates.y0);
    let (ground_x, ground_y) = ground_pin.centre();
    cell.label(METAL5, GROUND_NET, ground_x, ground_y);
    for (net, pin) in [(CI_NET, exits.ci_pin), (CF_NET, exits.cf_pin)] {
        let (x, y) = pin.centre();
        cell.label(METAL4, net, x, y);
    }
    cell.ports = vec![
        Port {
            name: TOP_NET.into(),
            direction: Direction::Inout,
            shapes: vec![(TOPMETAL1, exits.top_pad)],
        },
        Port {
            name: CI_NET.into(),
            direction: Direction::Input,
            shapes: vec![(METAL4, exits.ci_pin)],
        },
        Port {
            name: CF_NET.into(),
            direction: Direction::Inout,
            shapes: vec![(METAL4, exits.cf_pin)],
        },
        Port {
            name: GROUND_NET.into(),
            direction: Direction::Ground,
            shapes: vec![(METAL5, ground_pin)],
        },
    ];

    check_no_shorts(&cell)?;
    cell.move_to_origin();
    Ok(cell)
}

/// A Topmetal1 strap between the pads of two neighbouring units, across the middle of their shared edge.
fn draw_strap(cell: &mut Cell, first: &MimUnit, second: &MimUnit, net: &str) {
    let (first_pad, second_pad) = (first.pad, second.pad);
    let strap = if first_pad.y0 == second_pad.y0 {
        let (west, east) = if first_pad.x0 < second_pad.x0 {
            (first_pad, second_pad)
        } else {
            (second_pad, first_pad)
        };
        let (_, centre_y) = west.centre();
        Rect::new(
            west.x1 - rules::GRID * 20,
            centre_y - STRAP_WIDTH / 2,
            east.x0 + rules::GRID * 20,
            centre_y + STRAP_WIDTH / 2,
        )
    } else {
        let (south, north) = if first_pad.y0 < second_pad.y0 {
            (first_pad, second_pad)
        } else {
            (second_pad, first_pad)
        };
        let (centre_x, _) = south.centre();
        Rect::new(
            centre_x - STRAP_WIDTH / 2,
            south.y1 - rules::GRID * 20,
            centre_x + STRAP_WIDTH / 2,
            north.y0 + rules::GRID * 20,
        )
    };
    cell.add(TOPMETAL1, strap, net);
}

/// Each inner dummy hangs on a neighbouring dummy one step nearer the ring, so that its top plate reaches VSS.
fn dummy_tree(plan: &Floorplan) -> Result<Vec<((usize, usize), (usize, usize))>, LayoutError> {
    let mut parent: Vec<Option<(usize, usize)>> = vec![None; plan.side * plan.side];
    let mut reached = vec![false; plan.side * plan.side];
    let mut queue = VecDeque::new();
    for (row, column) in plan.sites().filter(|&(row, column)| plan.is_ring(row, column)) {
        reached[row * plan.side + column] = true;
        queue.push_back((row, column));
    }
    while let Some((row, column)) = queue.pop_front() {
        let mut neighbours = Vec::new();
        if row > 0 {
            neighbours.push((row - 1, column));
        }
        if column > 0 {
            neighbours.push((row, column - 1));
        }
        if row + 1 < plan.side {
            neighbours.push((row + 1, column));
        }
        if column + 1 < plan.side {
            neighbours.push((row, column + 1));
        }
        for (next_row, next_column) in neighbours {
            let index = next_row * plan.side + next_column;
            if !reached[index] && plan.role(next_row, next_column) == Role::Dummy {
                reached[index] = true;
                parent[index] = Some((row, column));
                queue.push_back((next_row, next_column));
            }
        }
    }
    let mut tree = Vec::new();
    for (row, column) in plan.sites() {
        let index = row * plan.side + column;
        if plan.role(row, column) != Role::Dummy || plan.is_ring(row, column) {
            continue;
        }
        match parent[index] {
            Some(up) => tree.push(((row, column), up)),
            None => {
                return Err(LayoutError::Unroutable(format!(
                    "inner dummy at row {row}, column {column} has no dummy path to the ring"
                )))
            }
        }
    }
    Ok(tree)
}

#[derive(Clone, Copy)]
enum Heading {
    South,
    North,
    West,
    East,
}

/// Ties a ring dummy's top plate to the Metal5 frame with a row of TopVia1 cuts outside the MIM.
fn draw_tie(cell: &mut Cell, pad: &Rect, plates: &Rect, heading: Heading) {
    let via = rules::TV1_A_SIZE;
    let across = |low: i64, high: i64| cut_row(low, high, rules::TV1_D_TOPMETAL1_ENCLOSURE);
    match heading {
        Heading::South | Heading::North => {
            let (edge, via_centre) = match heading {
                Heading::South => (plates.y0, plates.y0 - FRAME_WIDTH / 2),
                _ => (plates.y1, plates.y1 + FRAME_WIDTH / 2),
            };
            let (near, far) = match heading {
                Heading::South => (pad.y0, edge - TIE_REACH),
                _ => (pad.y1, edge + TIE_REACH),
            };
            cell.add(TOPMETAL1, Rect::new(pad.x0, near, pad.x1, far), GROUND_NET);
            for x in across(pad.x0, pad.x1) {
                cell.add(
                    TOPVIA1,
                    Rect::new(x, via_centre - via / 2, x + via, via_centre + via / 2),
                    GROUND_NET,
                );
            }
        }
        Heading::West | Heading::East => {
            let (edge, via_centre) = match heading {
                Heading::West => (plates.x0, plates.x0 - FRAME_WIDTH / 2),
                _ => (plates.x1, plates.x1 + FRAME_WIDTH / 2),
            };
            let (near, far) = match heading {
                Heading::West => (pad.x0, edge - TIE_REACH),
                _ => (pad.x1, edge + TIE_REACH),
            };
            cell.add(TOPMETAL1, Rect::new(near, pad.y0, far, pad.y1), GROUND_NET);
            for y in across(pad.y0, pad.y1) {
                cell.add(
                    TOPVIA1,
                    Rect::new(via_centre - via / 2, y, via_centre + via / 2, y + via),
                    GROUND_NET,
                );
            }
        }
    }
}

struct Exits {
    top_pad: Rect,
    ci_pin: Rect,
    cf_pin: Rect,
}

/// Takes OUT and IN down to Metal4 and south to the cell edge, under one column of units.
/// OUT leaves a quarter unit west of the column centre and IN a quarter unit east, away from the straps.
fn draw_exits(
    cell: &mut Cell,
    plan: &Floorplan,
    units: &[MimUnit],
    edge: i64,
    side: i64,
) -> Result<Exits, LayoutError> {
    let unit = |row: usize, column: usize| units[row * plan.side + column];
    let cf_sites: Vec<(usize, usize)> = plan
        .sites()
        .filter(|&(row, column)| plan.role(row, column) == Role::Cf)
        .collect();
    let ExitColumn {
        main,
        ci_site,
        cf_x,
        ci_x,
    } = exit_column(plan, side)?;
    let main_unit = unit(main.0, main.1);

    // OUT
    let (_, main_y) = main_unit.mim.centre();
    draw_via4_stack(cell, cf_x, main_y, CF_NET);
    cell.add(
        METAL4,
        Rect::new(cf_x - EXIT_WIDTH / 2, edge, cf_x + EXIT_WIDTH / 2, main_y + EXIT_WIDTH),
        CF_NET,
    );
    for &(row, column) in cf_sites.iter().filter(|&&site| site != main) {
        let (_, other_y) = unit(row, column).mim.centre();
        let other_x = rules::snap_down(unit(row, column).mim.centre().0 - side / 4);
        draw_via4_stack(cell, other_x, other_y, CF_NET);
        cell.add(
            METAL4,
            Rect::new(
                other_x.min(cf_x) - EXIT_WIDTH / 2,
                other_y - EXIT_WIDTH / 2,
                other_x.max(cf_x) + EXIT_WIDTH / 2,
                other_y + EXIT_WIDTH / 2,
            ),
            CF_NET,
        );
        cell.add(
            METAL4,
            Rect::new(
                cf_x - EXIT_WIDTH / 2,
                main_y.min(other_y) - EXIT_WIDTH / 2,
                cf_x + EXIT_WIDTH / 2,
                main_y.max(other_y) + EXIT_WIDTH / 2,
            ),
            CF_NET,
        );
    }

    // IN
    let (_, ci_y) = unit(ci_site.0, ci_site.1).mim.centre();
    draw_via4_stack(cell, ci_x, ci_y, CI_NET);
    cell.add(
        METAL4,
        Rect::new(ci_x - EXIT_WIDTH / 2, edge, ci_x + EXIT_WIDTH / 2, ci_y + EXIT_WIDTH),
        CI_NET,
    );

    Ok(Exits {
        top_pad: main_unit.pad,
        ci_pin: Rect::new(ci_x - EXIT_WIDTH / 2, edge, ci_x + EXIT_WIDTH / 2, edge + PIN_LENGTH),
        cf_pin: Rect::new(cf_x - EXIT_WIDTH / 2, edge, cf_x + EXIT_WIDTH / 2, edge + PIN_LENGTH),
    })
}

/// Where OUT and IN leave: the first Cf site, the Ci site south of it in its column, and the centre
/// lines of both exits.
struct ExitColumn {
    main: (usize, usize),
    ci_site: (usize, usize),
    cf_x: i64,
    ci_x: i64,
}

fn exit_column(plan: &Floorplan, side: i64) -> Result<ExitColumn, LayoutError> {
    let main = plan
        .sites()
        .find(|&(row, column)| plan.role(row, column) == Role::Cf)
        .ok_or_else(|| LayoutError::Unroutable("the array holds no Cf unit".into()))?;
    let ci_row = (1..main.0)
        .find(|&row| plan.role(row, main.1) == Role::Ci)
        .ok_or_else(|| LayoutError::Unroutable("no Ci unit lies south of the Cf units in their column".into()))?;
    let column_x = site_origin(main.1, side) + side / 2;
    let cf_x = rules::snap_down(column_x - side / 4);
    let ci_x = rules::snap_down(column_x + side / 4);
    if ci_x - cf_x <= EXIT_WIDTH {
        return Err(LayoutError::Unroutable(format!(
            "a unit of {} um is too narrow for the OUT and IN exits of {} um side by side",
            side as f64 / 1000.0,
            EXIT_WIDTH as f64 / 1000.0
        )));
    }
    Ok(ExitColumn {
        main,
        ci_site: (ci_row, main.1),
        cf_x,
        ci_x,
    })
}

/// Two by two Via4 cuts centred at (x, y), inside the exit's width, with the endcap enclosure on every side.
fn draw_via4_stack(cell: &mut Cell, x: i64, y: i64, net: &str) {
    let pitch = rules::V4_A_SIZE + rules::V4_B1_ARRAY_SPACE;
    let span = pitch + rules::V4_A_SIZE;
    debug_assert!(span + 2 * rules::V4_ENDCAP_ENCLOSURE <= EXIT_WIDTH);
    let x0 = rules::snap_down(x - span / 2);
    let y0 = rules::snap_down(y - span / 2);
    for row in 0..2 {
        for column in 0..2 {
            cell.add(
                VIA4,
                Rect::square(x0 + column * pitch, y0 + row * pitch, rules::V4_A_SIZE),
                net,
            );
        }
    }
    cell.add(
        METAL4,
        Rect::new(
            x - EXIT_WIDTH / 2,
            y0 - rules::V4_ENDCAP_ENCLOSURE,
            x + EXIT_WIDTH / 2,
            y0 + span + rules::V4_ENDCAP_ENCLOSURE,
        ),
        net,
    );
}

/// The tiler's own guard: no two shapes of different nets touch on one conductor layer.
fn check_no_shorts(cell: &Cell) -> Result<(), LayoutError> {
    for layer in METALS {
        let shapes: Vec<_> = cell.shapes.iter().filter(|shape| shape.layer == layer).collect();
        for (index, first) in shapes.iter().enumerate() {
            for second in &shapes[index + 1..] {
                if first.net != second.net && first.rect.touches(&second.rect) {
                    return Err(LayoutError::Short(format!(
                        "{} of {:?} touches {} of {:?} at {:?}",
                        layer.name, first.net, layer.name, second.net, first.rect
                    )));
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn caps(cf: u32, ci: u32) -> CapArray {
        CapArray {
            unit_side_um: 13.6,
            cf_units: cf,
            ci_units: ci,
        }
    }

    #[test]
    fn drawn_array_has_ports_and_no_shorts() {
        let cell = draw_array(&caps(1, 100)).unwrap();
        let names: Vec<_> = cell.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(names, ["INM", "IN", "OUT", "VSS"]);
        let bounds = cell.bounding_box().unwrap();
        assert_eq!((bounds.x0, bounds.y0), (0, 0));
        for port in &cell.ports {
            for (_, rect) in &port.shapes {
                assert!(bounds.contains(rect));
            }
        }
        let mims = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == crate::kit::layers::MIM)
            .count();
        assert_eq!(mims, 169);
    }

    #[test]
    fn cell_size_matches_the_hand_calculation() {
        // 13 units of 13.6 um, 12 spaces of 1.8 um, two plate enclosures of 0.6 um and two frames of 2 um.
        let cell = draw_array(&caps(1, 100)).unwrap();
        let bounds = cell.bounding_box().unwrap();
        assert_eq!((bounds.width(), bounds.height()), (203_600, 203_600));
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        let cell = draw_array(&caps(2, 100)).unwrap();
        for shape in &cell.shapes {
            let rect = shape.rect;
            for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                assert!(rules::on_grid(value), "{:?} on {}", rect, shape.layer.name);
            }
        }
    }
}
