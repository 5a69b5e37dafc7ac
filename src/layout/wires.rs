use crate::floorplan::pair::Ring;
use crate::geometry::{cut_positions, Rect};
use crate::kit::layers::{Layer, ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, VIA1, VIA2};
use crate::kit::rules;
use crate::layout::geometry::Cell;

/// One Via1 centred on (x, y).
pub fn via1_at(cell: &mut Cell, x: i64, y: i64, net: &str) {
    cell.add(VIA1, Rect::centred(x, y, rules::V1_A_SIZE, rules::V1_A_SIZE), net);
}

/// One Via2 centred on (x, y).
pub fn via2_at(cell: &mut Cell, x: i64, y: i64, net: &str) {
    cell.add(VIA2, Rect::centred(x, y, rules::VN_A_SIZE, rules::VN_A_SIZE), net);
}

/// A column of Via1 centred on x across a bus, each cut inside the bus by the via enclosure.
pub fn via1_column(cell: &mut Cell, x: i64, bus: &Rect, net: &str) {
    let low = bus.y0 + rules::V1_C1_METAL1_ENDCAP;
    let high = bus.y1 - rules::V1_C1_METAL1_ENDCAP;
    for y in cut_positions(low, high, rules::V1_A_SIZE, rules::V1_B_SPACE) {
        cell.add(VIA1, Rect::square(x - rules::V1_A_SIZE / 2, y, rules::V1_A_SIZE), net);
    }
}

/// An array of Via2 or Via3 cuts inside an area, each at least `enclosure` from its edges.
pub fn via_array(cell: &mut Cell, layer: Layer, area: &Rect, enclosure: i64, net: &str) {
    via_grid(cell, layer, area, enclosure, enclosure, net);
}

/// An array of Via2 or Via3 cuts inside an area, each at least `across_x` from its west and east
/// edges and `across_y` from its south and north edges.
pub fn via_grid(cell: &mut Cell, layer: Layer, area: &Rect, across_x: i64, across_y: i64, net: &str) {
    let cut = Cut {
        layer,
        size: rules::VN_A_SIZE,
        space: rules::VN_B_SPACE,
    };
    cut_grid(cell, cut, area, across_x, across_y, net);
}

/// A cut layer with the size and space of its cuts.
#[derive(Clone, Copy, Debug)]
pub struct Cut {
    pub layer: Layer,
    pub size: i64,
    pub space: i64,
}

/// An array of cuts of any layer inside an area, each at least `across_x` from its west and east
/// edges and `across_y` from its south and north edges.
pub fn cut_grid(cell: &mut Cell, cut: Cut, area: &Rect, across_x: i64, across_y: i64, net: &str) {
    let columns = cut_positions(area.x0 + across_x, area.x1 - across_x, cut.size, cut.space);
    let rows = cut_positions(area.y0 + across_y, area.y1 - across_y, cut.size, cut.space);
    for y in &rows {
        for x in &columns {
            cell.add(cut.layer, Rect::square(*x, *y, cut.size), net);
        }
    }
}

/// Draws a ring of tie Activ with its contacts and Metal1. The west and east sides carry a
/// column of contacts along their whole height and Metal1 as wide as the Activ. The strips
/// carry a row of contacts between the sides, under Metal1 as wide as the Activ, or only as
/// wide as a contact where `narrow`.
pub fn tie_ring(cell: &mut Cell, ring: &Ring, strips: &[Rect], net: &str, narrow: bool) {
    let [_, _, west, east] = ring.sides();
    let inset = rules::CNT_C_ACTIV_ENCLOSURE;
    for side in [west, east] {
        cell.add(ACTIV, side, net);
        cell.add(METAL1, side, net);
        for y in cut_positions(side.y0 + inset, side.y1 - inset, rules::CNT_A_SIZE, rules::CNT_B_SPACE) {
            cell.add(CONT, Rect::square(side.x0 + inset, y, rules::CNT_A_SIZE), net);
        }
    }
    // The strips' contacts start a contact space past the sides' columns.
    let reach = inset + rules::CNT_A_SIZE + rules::CNT_B_SPACE;
    for strip in strips {
        cell.add(ACTIV, *strip, net);
        let metal = if narrow {
            Rect::new(strip.x0, strip.y0 + inset, strip.x1, strip.y1 - inset)
        } else {
            *strip
        };
        cell.add(METAL1, metal, net);
        for x in cut_positions(strip.x0 + reach, strip.x1 - reach, rules::CNT_A_SIZE, rules::CNT_B_SPACE) {
            cell.add(CONT, Rect::square(x, strip.y0 + inset, rules::CNT_A_SIZE), net);
        }
    }
}

/// The tiler's own guard: no two shapes of different nets touch on one conductor layer. Shapes
/// without a net, such as a resistor's body, join nothing here.
pub fn check_no_shorts(cell: &Cell) -> Result<(), String> {
    for layer in [GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2] {
        let mut shapes: Vec<_> = cell.shapes.iter().filter(|shape| shape.layer == layer).collect();
        shapes.sort_by_key(|shape| shape.rect.x0);
        for (index, first) in shapes.iter().enumerate() {
            for second in &shapes[index + 1..] {
                if second.rect.x0 > first.rect.x1 {
                    break;
                }
                if first.net.is_some() && second.net.is_some() && first.net != second.net && first.rect.touches(&second.rect) {
                    return Err(format!(
                        "{} of {:?} at {:?} touches {:?} at {:?}",
                        layer.name, first.net, first.rect, second.net, second.rect
                    ));
                }
            }
        }
    }
    Ok(())
}


/// The first shape of `drawn` that comes closer than `space` to a shape of another net of
/// `cell` on one layer, if any. The cell may hold the drawn shapes too.
pub fn too_close(drawn: &Cell, cell: &Cell, layer: Layer, space: i64) -> Option<String> {
    let mut others: Vec<_> = cell.shapes.iter().filter(|shape| shape.layer == layer).collect();
    others.sort_by_key(|shape| shape.rect.x0);
    let widest = others.iter().map(|shape| shape.rect.width()).max().unwrap_or(0);
    for first in drawn.shapes.iter().filter(|shape| shape.layer == layer) {
        let reach = first.rect.grow(space);
        let start = others.partition_point(|shape| shape.rect.x0 < reach.x0 - widest);
        for second in &others[start..] {
            if second.rect.x0 >= reach.x1 {
                break;
            }
            if first.net != second.net && reach.overlaps(&second.rect) {
                return Some(format!(
                    "{} of {:?} at {:?} lies within {} nm of {:?} at {:?}",
                    layer.name, first.net, first.rect, space, second.net, second.rect
                ));
            }
        }
    }
    None
}
