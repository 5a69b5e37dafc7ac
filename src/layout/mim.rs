use crate::kit::layers::{METAL5, MIM, TOPMETAL1, VMIM};
use crate::kit::rules;
use crate::layout::geometry::{Cell, Rect};

// Vmim sits at twice the TopVia1 space, which leaves room for the TopMetal1 enclosure of each via.
pub const VMIM_SPACE: i64 = 2 * rules::TV1_B_SPACE;

/// One drawn cap_cmim unit: its dielectric, its top-plate pad and its bottom plate.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MimUnit {
    pub mim: Rect,
    pub pad: Rect,
    pub plate: Rect,
}

/// Number of Vmim cuts along one side, and the offset of the first cut from the MIM edge.
pub fn vmim_layout(side: i64) -> (i64, i64) {
    let pitch = rules::TV1_A_SIZE + VMIM_SPACE;
    let usable = side - 2 * rules::MIM_D_VIA_ENCLOSURE;
    let count = (usable + VMIM_SPACE) / pitch;
    let span = count * pitch - VMIM_SPACE;
    let offset = rules::snap_down((side - span) / 2);
    (count, offset)
}

/// Draws a unit with its MIM lower-left corner at (x, y). The caller names the nets.
pub fn draw_unit(cell: &mut Cell, x: i64, y: i64, side: i64, top_net: &str, bottom_net: &str) -> MimUnit {
    let mim = Rect::square(x, y, side);
    cell.add(MIM, mim, top_net);

    let (count, offset) = vmim_layout(side);
    let pitch = rules::TV1_A_SIZE + VMIM_SPACE;
    for row in 0..count {
        for column in 0..count {
            let via_x = x + offset + column * pitch;
            let via_y = y + offset + row * pitch;
            cell.add(VMIM, Rect::square(via_x, via_y, rules::TV1_A_SIZE), top_net);
        }
    }

    let span = count * pitch - VMIM_SPACE;
    let enclosed = Rect::square(x + offset, y + offset, span).grow(rules::TV1_D_TOPMETAL1_ENCLOSURE);
    let (centre_x, centre_y) = enclosed.centre();
    let pad_side = enclosed.width().max(rules::TM1_A_WIDTH);
    let pad = Rect::centred(centre_x, centre_y, pad_side, pad_side);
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
            let (count, offset) = vmim_layout(side);
            assert!(count >= 1, "side {side}");
            let pitch = rules::TV1_A_SIZE + VMIM_SPACE;
            let last_edge = offset + (count - 1) * pitch + rules::TV1_A_SIZE;
            assert!(offset >= rules::MIM_D_VIA_ENCLOSURE, "side {side}");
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
