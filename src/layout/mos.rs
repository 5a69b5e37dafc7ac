use crate::floorplan::row::{GateOwner, Row, END_DIFFUSION, SHARED_DIFFUSION};
use crate::geometry::{cut_positions, Rect};
use crate::kit::layers::{ACTIV, CONT, GATPOLY, METAL1, PSD};
use crate::kit::{rules, Flavour};
use crate::layout::geometry::Cell;

// GATE STRAPS
// Nanometres from the Activ's edge. A strap joins a unit's two fingers beyond each end of the
// Activ, with its contact Cnt.e from the Activ and Cnt.d inside the strap.

pub const STRAP_GAP: i64 = rules::GAT_D_ACTIV_SPACE;
pub const GATE_CONTACT_GAP: i64 = rules::CNT_E_GATE_CONTACT_ACTIV_SPACE;
pub const GATE_EXTENSION: i64 = GATE_CONTACT_GAP + rules::CNT_A_SIZE + rules::CNT_D_GATPOLY_ENCLOSURE;
pub const GATE_CONTACT_CENTRE: i64 = GATE_CONTACT_GAP + rules::CNT_A_SIZE / 2;

const _: () = assert!(GATE_EXTENSION >= rules::GAT_C_END_CAP);
const _: () = assert!(GATE_CONTACT_GAP - rules::CNT_D_GATPOLY_ENCLOSURE >= STRAP_GAP);

/// Narrowest GatPoly that holds a gate contact, for a dummy finger shorter than that.
pub const CONTACTED_POLY: i64 = rules::CNT_A_SIZE + 2 * rules::CNT_D_GATPOLY_ENCLOSURE;

// METAL1
// Each gate pad holds a Via1 over its contact. Each diffusion column is wide enough for a Via1
// and stops short of the Activ's ends, so that it keeps M1.b from the pads beyond them.

pub const PAD_HEIGHT: i64 = rules::V1_A_SIZE + 2 * rules::V1_C_METAL1_ENCLOSURE;
pub const PAD_WIDTH: i64 = larger(
    larger(
        rules::V1_A_SIZE + 2 * rules::V1_C1_METAL1_ENDCAP,
        rules::CNT_A_SIZE + 2 * rules::M1_C1_CONTACT_ENDCAP,
    ),
    rules::length_for_area(rules::M1_D_AREA_UM2, PAD_HEIGHT),
);
pub const COLUMN_WIDTH: i64 = rules::V1_A_SIZE + 2 * rules::V1_C_METAL1_ENCLOSURE;
pub const COLUMN_INSET: i64 = rules::M1_B_SPACE - (GATE_CONTACT_CENTRE - PAD_HEIGHT / 2);
const COLUMN_CONTACT_INSET: i64 = larger(rules::CNT_C_ACTIV_ENCLOSURE, COLUMN_INSET + rules::M1_C1_CONTACT_ENDCAP);

const _: () = assert!(COLUMN_WIDTH >= rules::CNT_A_SIZE);
const _: () = assert!(PAD_HEIGHT >= rules::CNT_A_SIZE);

// NARROW FINGERS
// A finger narrower than NARROW_FINGER leaves too short a column for a Via1 and the Metal1
// area. Such a row holds one contact in the middle of each diffusion, under a column as tall
// as the contact's endcaps and wide enough for the area, and its gate pads move out to keep
// M1.b from that column. Each gate contact then sits at the pad's inner edge, so that the
// GatPoly ends within the pSD that a PMOS row draws 0.4 um past its Activ.

/// Narrowest finger that takes the pair's columns and pads.
pub const NARROW_FINGER: i64 = 2 * COLUMN_INSET + rules::length_for_area(rules::M1_D_AREA_UM2, COLUMN_WIDTH);
const NARROW_COLUMN_HEIGHT: i64 = rules::CNT_A_SIZE + 2 * rules::M1_C1_CONTACT_ENDCAP;
const NARROW_COLUMN_WIDTH: i64 = larger(
    rules::V1_A_SIZE + 2 * rules::V1_C1_METAL1_ENDCAP,
    rules::length_for_area(rules::M1_D_AREA_UM2, NARROW_COLUMN_HEIGHT),
);
/// The column's Metal1 reaches 20 nm short of the Activ's edge in the narrowest finger, where
/// its contact lies Cnt.c inside.
const NARROW_COLUMN_REACH: i64 = rules::CNT_C_ACTIV_ENCLOSURE - rules::M1_C1_CONTACT_ENDCAP;
const NARROW_PAD_INNER: i64 = rules::M1_B_SPACE - NARROW_COLUMN_REACH;
const NARROW_GATE_CONTACT_CENTRE: i64 = NARROW_PAD_INNER + rules::CNT_A_SIZE / 2;
const NARROW_GATE_EXTENSION: i64 = NARROW_PAD_INNER + rules::CNT_A_SIZE + rules::CNT_D_GATPOLY_ENCLOSURE;

const _: () = assert!(NARROW_FINGER - 2 * COLUMN_INSET >= rules::V1_A_SIZE + 2 * rules::V1_C1_METAL1_ENDCAP);
const _: () = assert!(NARROW_FINGER >= 2 * COLUMN_CONTACT_INSET + rules::CNT_A_SIZE);
const _: () = assert!(NARROW_PAD_INNER >= rules::CNT_E_GATE_CONTACT_ACTIV_SPACE);
const _: () = assert!(NARROW_PAD_INNER - rules::CNT_D_GATPOLY_ENCLOSURE >= STRAP_GAP);
const _: () = assert!(NARROW_GATE_EXTENSION <= rules::PSD_I1_HV_GATE_ENCLOSURE);
const _: () = assert!(NARROW_COLUMN_HEIGHT - rules::V1_A_SIZE >= 2 * rules::V1_C_METAL1_ENCLOSURE);

/// Where a row's gate pads and diffusion columns sit, in nm from the Activ's edges.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RowGeometry {
    pub gate_contact_centre: i64,
    /// Centre of the gate pad's Metal1, where a Via1 lands.
    pub pad_centre: i64,
    pub gate_extension: i64,
    pub column_width: i64,
    pub narrow: bool,
}

impl RowGeometry {
    pub const fn of(finger_width: i64) -> RowGeometry {
        if finger_width >= NARROW_FINGER {
            RowGeometry {
                gate_contact_centre: GATE_CONTACT_CENTRE,
                pad_centre: GATE_CONTACT_CENTRE,
                gate_extension: GATE_EXTENSION,
                column_width: COLUMN_WIDTH,
                narrow: false,
            }
        } else {
            RowGeometry {
                gate_contact_centre: NARROW_GATE_CONTACT_CENTRE,
                pad_centre: NARROW_PAD_INNER + PAD_HEIGHT / 2,
                gate_extension: NARROW_GATE_EXTENSION,
                column_width: NARROW_COLUMN_WIDTH,
                narrow: true,
            }
        }
    }

    /// Distance from the Activ's edge to the far side of the gate pads' Metal1.
    pub const fn pad_reach(&self) -> i64 {
        self.pad_centre + PAD_HEIGHT / 2
    }
}

const fn larger(first: i64, second: i64) -> i64 {
    if first > second {
        first
    } else {
        second
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    South,
    North,
}

/// The Metal1 column over one diffusion, with the net it carries.
#[derive(Clone, Debug, PartialEq)]
pub struct Column {
    pub diffusion: usize,
    pub net: String,
    pub x: i64,
    pub metal: Rect,
}

/// A contacted gate pad of a unit at one end of its fingers. Its Metal1 is centred on (x, y),
/// and so is its contact unless the row is narrow.
#[derive(Clone, Debug, PartialEq)]
pub struct GatePad {
    pub unit: usize,
    pub side: Side,
    pub net: String,
    pub x: i64,
    pub y: i64,
    pub metal: Rect,
}

/// What a drawn row offers for routing.
#[derive(Clone, Debug, PartialEq, Default)]
pub struct DrawnRow {
    pub columns: Vec<Column>,
    pub pads: Vec<GatePad>,
}

/// The lower edges of a diffusion column's contacts across an Activ, and the low and high ends of
/// the column's Metal1.
pub fn column_rows(activ: &Rect, geometry: &RowGeometry) -> (Vec<i64>, i64, i64) {
    let contact_inset = if geometry.narrow {
        rules::CNT_C_ACTIV_ENCLOSURE
    } else {
        COLUMN_CONTACT_INSET
    };
    let contact_rows = cut_positions(
        activ.y0 + contact_inset,
        activ.y1 - contact_inset,
        rules::CNT_A_SIZE,
        rules::CNT_B_SPACE,
    );
    let (low, high) = match (geometry.narrow, contact_rows.first(), contact_rows.last()) {
        (true, Some(first), Some(last)) => (
            first - rules::M1_C1_CONTACT_ENDCAP,
            last + rules::CNT_A_SIZE + rules::M1_C1_CONTACT_ENDCAP,
        ),
        _ => (activ.y0 + COLUMN_INSET, activ.y1 - COLUMN_INSET),
    };
    (contact_rows, low, high)
}

/// Draws a MOS row from its floorplan: Activ, the gate fingers with a contacted strap over each
/// unit at both ends, a contacted Metal1 column on every diffusion, and for PMOS the pSD.
/// Each dummy's gate pads are tied by Metal1 to the column at the row's end, which is on the
/// same net. Wells, ThickGateOx and every metal above Metal1 belong to the cell.
pub fn draw_row(cell: &mut Cell, row: &Row) -> DrawnRow {
    let activ = row.activ;
    cell.add_unnamed(ACTIV, activ);
    // IMPLANT
    if row.flavour == Flavour::Pmos {
        let across = rules::PSD_C_WELL_PACTIV_ENCLOSURE
            .max(rules::PSD_I1_HV_GATE_ENCLOSURE - END_DIFFUSION);
        let along = rules::PSD_C_WELL_PACTIV_ENCLOSURE.max(rules::PSD_I1_HV_GATE_ENCLOSURE);
        cell.add_unnamed(
            PSD,
            Rect::new(activ.x0 - across, activ.y0 - along, activ.x1 + across, activ.y1 + along),
        );
    }
    let mut drawn = DrawnRow::default();
    let geometry = RowGeometry::of(row.finger_width);

    // DIFFUSION COLUMNS
    let (contact_rows, column_low, column_high) = column_rows(&activ, &geometry);
    for (index, diffusion) in row.diffusions.iter().enumerate() {
        // A row-end column sits Cnt.c from the Activ's edge, an inner one in the middle.
        let contact_x = if index == 0 {
            activ.x0 + rules::CNT_C_ACTIV_ENCLOSURE
        } else if index == row.diffusions.len() - 1 {
            activ.x1 - rules::CNT_C_ACTIV_ENCLOSURE - rules::CNT_A_SIZE
        } else {
            (diffusion.x0 + diffusion.x1) / 2 - rules::CNT_A_SIZE / 2
        };
        for y in &contact_rows {
            cell.add(CONT, Rect::square(contact_x, *y, rules::CNT_A_SIZE), &diffusion.net);
        }
        let x = contact_x + rules::CNT_A_SIZE / 2;
        let half = geometry.column_width / 2;
        let metal = Rect::new(x - half, column_low, x - half + geometry.column_width, column_high);
        cell.add(METAL1, metal, &diffusion.net);
        drawn.columns.push(Column {
            diffusion: index,
            net: diffusion.net.clone(),
            x,
            metal,
        });
    }

    // GATES
    let poly_low = activ.y0 - geometry.gate_extension;
    let poly_high = activ.y1 + geometry.gate_extension;
    for gate in &row.gates {
        let net = match gate.owner {
            GateOwner::Unit(unit) => &row.units[unit].nets.gate,
            GateOwner::Dummy(_) => &row.bulk,
        };
        cell.add(GATPOLY, Rect::new(gate.x0, poly_low, gate.x1, poly_high), net);
    }
    // Each side gives the pad's centre, the contact's centre and the strap's extent.
    let sides = [
        (
            Side::South,
            activ.y0 - geometry.pad_centre,
            activ.y0 - geometry.gate_contact_centre,
            activ.y0 - geometry.gate_extension,
            activ.y0 - STRAP_GAP,
        ),
        (
            Side::North,
            activ.y1 + geometry.pad_centre,
            activ.y1 + geometry.gate_contact_centre,
            activ.y1 + STRAP_GAP,
            activ.y1 + geometry.gate_extension,
        ),
    ];
    let pad = |cell: &mut Cell, x: i64, y: i64, contact_y: i64, net: &str| -> Rect {
        cell.add(CONT, Rect::centred(x, contact_y, rules::CNT_A_SIZE, rules::CNT_A_SIZE), net);
        let metal = Rect::centred(x, y, PAD_WIDTH, PAD_HEIGHT);
        cell.add(METAL1, metal, net);
        metal
    };
    for (index, unit) in row.units.iter().enumerate() {
        let (first, second) = (&row.gates[unit.gates[0]], &row.gates[unit.gates[1]]);
        let x = row.diffusions[unit.drain].x0 + SHARED_DIFFUSION / 2;
        for (side, y, contact_y, strap_low, strap_high) in sides {
            cell.add(
                GATPOLY,
                Rect::new(first.x0, strap_low, second.x1, strap_high),
                &unit.nets.gate,
            );
            let metal = pad(cell, x, y, contact_y, &unit.nets.gate);
            drawn.pads.push(GatePad {
                unit: index,
                side,
                net: unit.nets.gate.clone(),
                x,
                y,
                metal,
            });
        }
    }

    // DUMMY TIES
    for dummy in &row.dummies {
        let gate = &row.gates[dummy.gate];
        let x = gate.centre();
        let column = drawn.columns[dummy.outer].metal;
        let mut reach = column;
        for (_, y, contact_y, strap_low, strap_high) in sides {
            if gate.x1 - gate.x0 < CONTACTED_POLY {
                cell.add(
                    GATPOLY,
                    Rect::centred(
                        x,
                        (strap_low + strap_high) / 2,
                        CONTACTED_POLY,
                        geometry.gate_extension - STRAP_GAP,
                    ),
                    &row.bulk,
                );
            }
            let metal = pad(cell, x, y, contact_y, &row.bulk);
            let bar = Rect::new(column.x0.min(metal.x0), metal.y0, column.x1.max(metal.x1), metal.y1);
            cell.add(METAL1, bar, &row.bulk);
            reach = reach.union(&bar);
        }
        cell.add(METAL1, Rect::new(column.x0, reach.y0, column.x1, reach.y1), &row.bulk);
    }
    drawn
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::floorplan::row::{RowSpec, UnitNets};

    fn row(units: usize, finger_width: i64) -> Row {
        let unit = |index: usize| UnitNets {
            device: if index % 2 == 0 { "M1" } else { "M2" }.into(),
            drain: if index % 2 == 0 { "MIRROR" } else { "STAGE1" }.into(),
            gate: if index % 2 == 0 { "INM" } else { "VREF" }.into(),
            source: "TAIL".into(),
        };
        let spec = RowSpec {
            flavour: Flavour::Pmos,
            length: 400,
            finger_width,
            bulk: "TAIL".into(),
            units: (0..units).map(unit).collect(),
        };
        Row::new(&spec, 2_000, 2_000).unwrap()
    }

    #[test]
    fn pad_and_column_sizes_by_hand() {
        // The pad is 0.43 um by 0.21 um from 0.115 um past the Activ, and the column stops 0.065 um
        // short of it, 0.18 um below the pad.
        assert_eq!((PAD_WIDTH, PAD_HEIGHT), (430, 210));
        assert_eq!(GATE_CONTACT_CENTRE - PAD_HEIGHT / 2, 115);
        assert_eq!(COLUMN_INSET, 65);
        assert_eq!(GATE_EXTENSION, 370);
    }

    #[test]
    fn every_diffusion_has_a_column_and_every_unit_two_pads() {
        let row = row(4, 5_000);
        let mut cell = Cell::new("row");
        let drawn = draw_row(&mut cell, &row);
        assert_eq!(drawn.columns.len(), row.diffusions.len());
        assert_eq!(drawn.pads.len(), 2 * row.units.len());
        for column in &drawn.columns {
            assert!(
                row.activ.contains(&column.metal)
                    || column.diffusion == 0
                    || column.diffusion == row.diffusions.len() - 1
            );
        }
        for shape in &cell.shapes {
            for value in [shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1] {
                assert!(rules::on_grid(value), "{:?} on {}", shape.rect, shape.layer.name);
            }
        }
    }

    #[test]
    fn metal1_of_different_nets_keeps_its_space() {
        for finger_width in [5_000, NARROW_FINGER - GRID_STEP, rules::contacted_activ_width()] {
            let row = row(4, finger_width);
            let mut cell = Cell::new("row");
            draw_row(&mut cell, &row);
            let metal: Vec<_> = cell.shapes.iter().filter(|shape| shape.layer == METAL1).collect();
            for (index, first) in metal.iter().enumerate() {
                for second in &metal[index + 1..] {
                    if first.net != second.net {
                        let grown = first.rect.grow(rules::M1_B_SPACE);
                        assert!(!grown.overlaps(&second.rect), "{finger_width}: {first:?} and {second:?}");
                    }
                }
            }
        }
    }

    const GRID_STEP: i64 = rules::GRID;

    #[test]
    fn narrow_geometry_starts_just_below_the_pair_geometry() {
        assert_eq!(NARROW_FINGER, 560);
        assert!(!RowGeometry::of(NARROW_FINGER).narrow);
        assert!(RowGeometry::of(NARROW_FINGER - GRID_STEP).narrow);
        let narrow = RowGeometry::of(rules::contacted_activ_width());
        // Pad from 0.16 um to 0.37 um past the Activ, its contact at the inner edge, poly to 0.39 um.
        assert_eq!((narrow.pad_reach(), narrow.gate_contact_centre, narrow.gate_extension), (370, 240, 390));
        assert_eq!(narrow.column_width, 350);
    }

    #[test]
    fn narrow_columns_hold_a_contact_a_via_and_the_metal_area() {
        for finger_width in [rules::contacted_activ_width(), 305, 415, NARROW_FINGER - GRID_STEP] {
            let row = row(2, finger_width);
            let mut cell = Cell::new("row");
            let drawn = draw_row(&mut cell, &row);
            for column in &drawn.columns {
                let contacts: Vec<Rect> = cell
                    .shapes
                    .iter()
                    .filter(|shape| shape.layer == CONT && column.metal.contains(&shape.rect))
                    .map(|shape| shape.rect)
                    .collect();
                assert_eq!(contacts.len(), 1, "{finger_width}: {column:?}");
                assert!(row.activ.grow(-rules::CNT_C_ACTIV_ENCLOSURE).contains(&contacts[0]));
                let via = Rect::centred(column.x, column.metal.centre().1, rules::V1_A_SIZE, rules::V1_A_SIZE);
                assert!(column.metal.grow(-rules::V1_C_METAL1_ENCLOSURE).contains(&via));
                assert!(column.metal.width() >= rules::V1_A_SIZE + 2 * rules::V1_C1_METAL1_ENDCAP);
                assert!(column.metal.area() as f64 >= rules::M1_D_AREA_UM2 * 1e6, "{:?}", column.metal);
            }
            let geometry = RowGeometry::of(finger_width);
            let poly_high = cell
                .shapes
                .iter()
                .filter(|shape| shape.layer == GATPOLY)
                .map(|shape| shape.rect.y1)
                .max()
                .unwrap();
            assert_eq!(poly_high, row.activ.y1 + geometry.gate_extension);
            assert!(geometry.gate_extension <= rules::PSD_I1_HV_GATE_ENCLOSURE);
        }
    }

    #[test]
    fn contacts_keep_their_space_and_enclosures() {
        let row = row(2, 2_000);
        let mut cell = Cell::new("row");
        draw_row(&mut cell, &row);
        let contacts: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == CONT)
            .map(|shape| shape.rect)
            .collect();
        assert!(!contacts.is_empty());
        for (index, first) in contacts.iter().enumerate() {
            for second in &contacts[index + 1..] {
                assert!(!first.grow(rules::CNT_B_SPACE).overlaps(second), "{first:?} {second:?}");
            }
        }
        for contact in &contacts {
            let covered = cell
                .shapes
                .iter()
                .any(|shape| shape.layer == METAL1 && shape.rect.contains(contact));
            assert!(covered, "{contact:?} has no Metal1");
        }
    }

    #[test]
    fn nmos_row_has_no_implant_and_pmos_row_covers_its_gates() {
        let mut nmos = row(2, 2_000);
        nmos.flavour = Flavour::Nmos;
        let mut cell = Cell::new("nmos");
        draw_row(&mut cell, &nmos);
        assert!(cell.shapes.iter().all(|shape| shape.layer != PSD));
        let pmos = row(2, 2_000);
        let mut cell = Cell::new("pmos");
        draw_row(&mut cell, &pmos);
        let implant = cell.shapes.iter().find(|shape| shape.layer == PSD).unwrap().rect;
        let first = pmos.gates[0];
        assert!(implant.y1 - pmos.activ.y1 >= rules::PSD_I1_HV_GATE_ENCLOSURE);
        assert!(first.x0 - implant.x0 >= rules::PSD_I1_HV_GATE_ENCLOSURE);
        assert!(pmos.activ.x0 - implant.x0 >= rules::PSD_C_WELL_PACTIV_ENCLOSURE);
    }

    #[test]
    fn dummy_pads_join_the_row_end_column() {
        let row = row(2, 2_000);
        let mut cell = Cell::new("row");
        let drawn = draw_row(&mut cell, &row);
        let tail_metal: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == METAL1 && shape.net.as_deref() == Some("TAIL"))
            .map(|shape| shape.rect)
            .collect();
        for dummy in &row.dummies {
            let column = drawn.columns[dummy.outer].metal;
            let rise = tail_metal
                .iter()
                .find(|rect| rect.contains(&column) && rect.height() > column.height())
                .unwrap();
            let x = row.gates[dummy.gate].centre();
            for y in [row.activ.y0 - GATE_CONTACT_CENTRE, row.activ.y1 + GATE_CONTACT_CENTRE] {
                let pad = Rect::centred(x, y, PAD_WIDTH, PAD_HEIGHT);
                let bar = tail_metal
                    .iter()
                    .find(|rect| rect.contains(&pad) && rect.width() > PAD_WIDTH)
                    .unwrap();
                assert!(rise.touches(bar), "{rise:?} {bar:?}");
            }
        }
    }

}
