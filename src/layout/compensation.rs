use crate::design::Design;
use crate::floorplan::block::Terminal;
use crate::floorplan::compensation::{CompensationError, CompensationPlan, Stack, GROUND_NET, OUT, STAGE1, ZERO};
use crate::kit::layers::{
    Layer, ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NSD, POLYRES, PSD, SALBLOCK,
    TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4,
};
use crate::geometry::Rect;
use crate::kit::rules;
use crate::layout::geometry::Cell;
use crate::layout::mim::draw_unit;

pub const BLOCK_NAME: &str = "preamp_compensation";

/// TopMetal1 straps between neighbouring Cc pads, as wide as the array's where the pads allow.
const STRAP_WIDTH: i64 = 2_000;
const STRAP_OVERLAP: i64 = 100;

/// Draws Cc and Rz of the design at the block's own origin.
pub fn draw_compensation(design: &Design) -> Result<(Cell, Vec<Terminal>), CompensationError> {
    Ok(draw_plan(&CompensationPlan::new(design)?))
}

/// Draws a planned block. Every shape carries its net, and the block has no labels, since the
/// op-amp labels its own ports.
pub fn draw_plan(plan: &CompensationPlan) -> (Cell, Vec<Terminal>) {
    let mut cell = Cell::new(BLOCK_NAME);

    // CC ROW
    let pads: Vec<Rect> = plan
        .units
        .iter()
        .map(|&(x, y)| draw_unit(&mut cell, x, y, plan.unit_side, ZERO, OUT).pad)
        .collect();
    cell.add(METAL5, plan.plane, OUT);
    for pair in pads.windows(2) {
        let (west, east) = (pair[0], pair[1]);
        let (_, centre_y) = west.centre();
        let half = STRAP_WIDTH.min(west.height()) / 2;
        let strap = Rect::new(
            west.x1 - STRAP_OVERLAP,
            centre_y - half,
            east.x0 + STRAP_OVERLAP,
            centre_y + half,
        );
        cell.add(TOPMETAL1, strap, ZERO);
    }

    // RZ
    // The poly is drawn as two heads on their nets and a body between them on none.
    for segment in &plan.segments {
        let (poly, body) = (segment.poly, segment.body);
        cell.add(GATPOLY, Rect::new(poly.x0, poly.y0, body.x0, poly.y1), &segment.west.net);
        cell.add_unnamed(GATPOLY, body);
        cell.add(GATPOLY, Rect::new(body.x1, poly.y0, poly.x1, poly.y1), &segment.east.net);
        cell.add_unnamed(POLYRES, body);
        cell.add_unnamed(SALBLOCK, segment.salblock);
        for head in [&segment.west, &segment.east] {
            for contact in &head.contacts {
                cell.add(CONT, *contact, &head.net);
            }
            cell.add(METAL1, head.pad, &head.net);
        }
    }
    for strap in &plan.straps {
        cell.add(METAL1, strap.rect, &strap.net);
    }
    for layer in [PSD, NSD, EXTBLOCK] {
        cell.add_unnamed(layer, plan.implant);
    }

    // BODY TIE
    cell.add_unnamed(PSD, plan.tie_implant);
    cell.add(ACTIV, plan.tie, GROUND_NET);
    for contact in &plan.tie_contacts {
        cell.add(CONT, *contact, GROUND_NET);
    }
    cell.add(METAL1, plan.tie, GROUND_NET);

    // STAGE1 AND VSS LEADS
    for (stack, lead, net) in [
        (&plan.stage1, plan.stage1_lead, STAGE1),
        (&plan.ground, plan.ground_lead, GROUND_NET),
    ] {
        cuts(&mut cell, VIA1, stack, net);
        cell.add(METAL2, stack.landing, net);
        cuts(&mut cell, VIA2, stack, net);
        cell.add(METAL3, lead, net);
    }
    cell.add(METAL3, plan.stage1_pin, STAGE1);

    // ZERO STACK
    let zero = &plan.zero;
    cuts(&mut cell, VIA1, zero, ZERO);
    for (metal, via) in [(METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4)] {
        cell.add(metal, zero.landing, ZERO);
        cuts(&mut cell, via, zero, ZERO);
    }
    cell.add(METAL5, plan.island, ZERO);
    cell.add(TOPVIA1, plan.top_via, ZERO);
    for route in plan.top_route {
        cell.add(TOPMETAL1, route, ZERO);
    }

    // OUT TERMINAL
    cell.add(METAL4, plan.out_pin, OUT);
    let pitch = rules::V4_A_SIZE + rules::V4_B1_ARRAY_SPACE;
    let span = pitch + rules::V4_A_SIZE;
    let (centre_x, centre_y) = plan.out_pin.centre();
    let (x0, y0) = (rules::snap_down(centre_x - span / 2), rules::snap_down(centre_y - span / 2));
    for row in 0..2 {
        for column in 0..2 {
            cell.add(VIA4, Rect::square(x0 + column * pitch, y0 + row * pitch, rules::V4_A_SIZE), OUT);
        }
    }

    (cell, plan.terminals.clone())
}

/// The cuts of a stack on one via layer. Via1 to Via4 share one size.
fn cuts(cell: &mut Cell, layer: Layer, stack: &Stack, net: &str) {
    const _: () = assert!(rules::V1_A_SIZE == rules::VN_A_SIZE);
    for y in &stack.cuts {
        cell.add(layer, Rect::square(stack.column - rules::VN_A_SIZE / 2, *y, rules::VN_A_SIZE), net);
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::floorplan::compensation::tests::design;
    use crate::floorplan::compensation::{TERMINAL_CLEARANCE, TOP_WIDTH};
    use crate::kit::layers::{MIM, THICKGATEOX, VMIM};


    /// Sizes across the sizing's range: the committed design, a straight Rz, a narrow one folded
    /// many times, one unit of the smallest side, and the largest row.
    fn sweep() -> Vec<Design> {
        vec![
            design(9, 6.0, 1.0, 82.605),
            design(9, 6.0, 1.0, 40.0),
            design(1, 4.0, 0.5, 82.605),
            design(1, 4.0, 1.0, 3.0),
            design(2, 4.5, 2.0, 11.0),
            design(12, 16.0, 1.0, 150.0),
            design(3, 13.6, 0.505, 0.5),
        ]
    }

    /// Least space between shapes of different nets on each conducting layer.
    const SPACES: [(Layer, i64); 14] = [
        (ACTIV, rules::ACT_B_SPACE),
        (GATPOLY, rules::GAT_B_SPACE),
        (CONT, rules::CNT_B_SPACE),
        (METAL1, rules::M1_B_SPACE),
        (VIA1, rules::V1_B_SPACE),
        (METAL2, rules::MN_B_SPACE),
        (VIA2, rules::VN_B_SPACE),
        (METAL3, rules::MN_B_SPACE),
        (VIA3, rules::VN_B_SPACE),
        (METAL4, rules::MN_B_SPACE),
        (VIA4, rules::VN_B_SPACE),
        (METAL5, rules::M5_F_WIDE_SPACE),
        (TOPVIA1, rules::TV1_B_SPACE),
        (TOPMETAL1, rules::TM1_B_SPACE),
    ];

    fn different_nets_spaced(cell: &Cell) -> Result<(), String> {
        for (layer, space) in SPACES {
            let shapes: Vec<_> = cell
                .shapes
                .iter()
                .filter(|shape| shape.layer == layer && shape.net.is_some())
                .collect();
            for (index, first) in shapes.iter().enumerate() {
                for second in &shapes[index + 1..] {
                    if first.net != second.net && first.rect.grow(space).overlaps(&second.rect) {
                        return Err(format!("{} {first:?} and {second:?}", layer.name));
                    }
                }
            }
        }
        Ok(())
    }

    #[test]
    fn shapes_of_different_nets_keep_their_space() {
        for design in sweep() {
            let (cell, _) = draw_compensation(&design).unwrap();
            different_nets_spaced(&cell).unwrap();
        }
    }

    #[test]
    fn spacing_test_finds_a_short() {
        let (mut cell, _) = draw_compensation(&sweep()[0]).unwrap();
        different_nets_spaced(&cell).unwrap();
        let pad = cell
            .shapes
            .iter()
            .find(|shape| shape.layer == METAL1 && shape.net.as_deref() == Some(STAGE1))
            .unwrap()
            .rect;
        cell.add(METAL1, pad.moved(0, -pad.height() - rules::M1_B_SPACE + rules::GRID), "VSS");
        assert!(different_nets_spaced(&cell).unwrap_err().starts_with("Metal1"));
    }

    #[test]
    fn every_shape_is_inside_the_bounds_and_on_the_grid() {
        for design in sweep() {
            let plan = CompensationPlan::new(&design).unwrap();
            let (cell, _) = draw_plan(&plan);
            assert_eq!(cell.bounding_box().unwrap(), plan.bounds);
            for shape in &cell.shapes {
                let rect = shape.rect;
                assert!(plan.bounds.contains(&rect), "{rect:?} on {}", shape.layer.name);
                for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                    assert!(rules::on_grid(value), "{rect:?} on {}", shape.layer.name);
                }
            }
            assert!(cell.labels.is_empty());
        }
    }

    #[test]
    fn terminals_keep_their_layer_clear() {
        for design in sweep() {
            let (cell, terminals) = draw_compensation(&design).unwrap();
            let bounds = cell.bounding_box().unwrap();
            for terminal in &terminals {
                let rect = terminal.rect;
                assert!(rect.width() >= 1_000 && rect.height() >= 1_000, "{terminal:?}");
                assert!(rect.y0 == bounds.y0 || rect.y1 == bounds.y1, "{terminal:?}");
                let own = cell.shapes.iter().any(|shape| {
                    shape.layer == terminal.layer
                        && shape.net.as_deref() == Some(&terminal.net)
                        && shape.rect.contains(&rect)
                });
                assert!(own, "{terminal:?} is drawn on no shape of its net");
                let room = rect.grow(TERMINAL_CLEARANCE);
                for shape in cell.shapes.iter().filter(|shape| shape.layer == terminal.layer) {
                    if shape.net.as_deref() != Some(&terminal.net) {
                        assert!(!room.overlaps(&shape.rect), "{terminal:?} near {shape:?}");
                    }
                }
            }
            let names: Vec<_> = terminals.iter().map(|terminal| terminal.net.as_str()).collect();
            assert_eq!(names, ["STAGE1", "VSS", "OUT"]);
        }
    }

    #[test]
    fn metal4_holds_only_the_zero_stack_and_the_out_terminal() {
        for design in sweep() {
            let plan = CompensationPlan::new(&design).unwrap();
            let (cell, _) = draw_plan(&plan);
            for shape in cell.shapes.iter().filter(|shape| shape.layer == METAL4) {
                assert!(shape.rect == plan.zero.landing || shape.rect == plan.out_pin, "{shape:?}");
            }
        }
    }

    #[test]
    fn no_thick_oxide_and_the_resistor_layers_cover_the_body() {
        for design in sweep() {
            let plan = CompensationPlan::new(&design).unwrap();
            let (cell, _) = draw_plan(&plan);
            assert!(cell.shapes.iter().all(|shape| shape.layer != THICKGATEOX));
            let on = |layer: Layer| -> Vec<Rect> {
                cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
            };
            assert_eq!(on(POLYRES), plan.segments.iter().map(|segment| segment.body).collect::<Vec<_>>());
            for segment in &plan.segments {
                for layer in [PSD, NSD, EXTBLOCK] {
                    let needed = segment.poly.grow(rules::RHI_C_IMPLANT_ENCLOSURE);
                    assert!(on(layer).iter().any(|rect| rect.contains(&needed)), "{}", layer.name);
                }
                let salblock = segment.salblock;
                assert_eq!((salblock.x0, salblock.x1), (segment.body.x0, segment.body.x1));
                for head in [&segment.west, &segment.east] {
                    for contact in &head.contacts {
                        let gap = (contact.x1 - salblock.x0).abs().min((contact.x0 - salblock.x1).abs());
                        assert_eq!(gap, rules::RHI_D_SALBLOCK_CONTACT_SPACE, "{contact:?}");
                    }
                }
            }
            // The tie's pSD keeps pSD.b from the box.
            assert_eq!(plan.implant.y0 - plan.tie_implant.y1, rules::PSD_B_SPACE);
        }
    }

    #[test]
    fn cc_units_sit_at_the_array_pitch_on_one_plane() {
        let design = sweep()[0].clone();
        let (cell, _) = draw_compensation(&design).unwrap();
        let mims: Vec<Rect> = cell.shapes.iter().filter(|shape| shape.layer == MIM).map(|shape| shape.rect).collect();
        assert_eq!(mims.len(), 9);
        for pair in mims.windows(2) {
            assert_eq!(pair[1].x0 - pair[0].x0, 6_000 + crate::floorplan::array::unit_space());
        }
        let plane = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == METAL5 && shape.net.as_deref() == Some(OUT))
            .map(|shape| shape.rect)
            .max_by_key(Rect::area)
            .unwrap();
        assert!(mims.iter().all(|mim| plane.contains(&mim.grow(rules::MIM_C_METAL5_ENCLOSURE))));
        assert!(cell.shapes.iter().filter(|shape| shape.layer == VMIM).all(|shape| shape.net.as_deref() == Some(ZERO)));
    }

    #[test]
    fn top_metal_keeps_its_space_from_the_mim_where_it_does_not_cover_it() {
        for design in sweep() {
            let (cell, _) = draw_compensation(&design).unwrap();
            let mims: Vec<Rect> =
                cell.shapes.iter().filter(|shape| shape.layer == MIM).map(|shape| shape.rect).collect();
            for shape in cell.shapes.iter().filter(|shape| shape.layer == TOPMETAL1) {
                assert!(shape.rect.width() >= TOP_WIDTH && shape.rect.height() >= TOP_WIDTH, "{shape:?}");
                for mim in &mims {
                    if !shape.rect.overlaps(mim) {
                        assert!(!shape.rect.grow(rules::MIM_E_TOPMETAL1_SPACE).overlaps(mim), "{shape:?} {mim:?}");
                    }
                }
            }
        }
    }
}
