use crate::kit::layers::{Layer, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, VIA1};
use crate::kit::rules;
use crate::layout::geometry::{Cell, Rect};
use crate::layout::mos::cut_positions;

/// One Via1 centred on (x, y).
pub fn via1_at(cell: &mut Cell, x: i64, y: i64, net: &str) {
    cell.add(VIA1, Rect::centred(x, y, rules::V1_A_SIZE, rules::V1_A_SIZE), net);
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
    let columns = cut_positions(
        area.x0 + enclosure,
        area.x1 - enclosure,
        rules::VN_A_SIZE,
        rules::VN_B_SPACE,
    );
    let rows = cut_positions(
        area.y0 + enclosure,
        area.y1 - enclosure,
        rules::VN_A_SIZE,
        rules::VN_B_SPACE,
    );
    for y in &rows {
        for x in &columns {
            cell.add(layer, Rect::square(*x, *y, rules::VN_A_SIZE), net);
        }
    }
}

/// The tiler's own guard: no two shapes of different nets touch on one conductor layer. Shapes
/// without a net, such as a resistor's body, join nothing here.
pub fn check_no_shorts(cell: &Cell) -> Result<(), String> {
    for layer in [GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1] {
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
