use crate::floorplan::array::{cut_row, unit_pad};
use crate::geometry::Rect;
use crate::kit::layers::{METAL5, MIM, TOPMETAL1, VMIM};
use crate::kit::rules;
use crate::layout::geometry::Cell;

/// One drawn cap_cmim unit: its dielectric, its top-plate pad and its bottom plate.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MimUnit {
    pub mim: Rect,
    pub pad: Rect,
    pub plate: Rect,
}

/// Draws a unit with its MIM lower-left corner at (x, y). The caller names the nets.
pub fn draw_unit(cell: &mut Cell, x: i64, y: i64, side: i64, top_net: &str, bottom_net: &str) -> MimUnit {
    let mim = Rect::square(x, y, side);
    cell.add(MIM, mim, top_net);

    let columns = cut_row(x, x + side, rules::MIM_D_VIA_ENCLOSURE);
    let rows = cut_row(y, y + side, rules::MIM_D_VIA_ENCLOSURE);
    for via_y in &rows {
        for via_x in &columns {
            cell.add(VMIM, Rect::square(*via_x, *via_y, rules::TV1_A_SIZE), top_net);
        }
    }

    let pad = unit_pad(x, y, side);
    cell.add(TOPMETAL1, pad, top_net);

    let plate = mim.grow(rules::MIM_C_METAL5_ENCLOSURE);
    cell.add(METAL5, plate, bottom_net);

    MimUnit { mim, pad, plate }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn vias_keep_the_mim_enclosure() {
        for side in [1_140, 2_000, 13_600, 20_000, 75_000] {
            let cuts = cut_row(0, side, rules::MIM_D_VIA_ENCLOSURE);
            assert!(!cuts.is_empty(), "side {side}");
            let last_edge = cuts[cuts.len() - 1] + rules::TV1_A_SIZE;
            assert!(cuts[0] >= rules::MIM_D_VIA_ENCLOSURE, "side {side}");
            assert!(side - last_edge >= rules::MIM_D_VIA_ENCLOSURE, "side {side}");
        }
    }

    #[test]
    fn unit_shapes_follow_the_rules() {
        let mut cell = Cell::new("unit");
        let unit = draw_unit(&mut cell, 0, 0, 13_600, "TOP", "BOTTOM");
        assert_eq!(unit.plate, Rect::new(-600, -600, 14_200, 14_200));
        assert!(unit.mim.contains(&unit.pad));
        assert!(unit.pad.width() >= rules::TM1_A_WIDTH);
        let mut small = Cell::new("small");
        let unit = draw_unit(&mut small, 0, 0, 1_140, "TOP", "BOTTOM");
        assert_eq!(unit.pad.width(), rules::TM1_A_WIDTH);
        let vias = cell.shapes.iter().filter(|shape| shape.layer == VMIM).count();
        assert_eq!(vias, 100);
    }
}
