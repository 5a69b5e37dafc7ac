use crate::design::{Design, Mos, Role};
use crate::floorplan::compensation;
use crate::floorplan::opamp::{Outlines, Placement};
use crate::floorplan::pair::{GUARD_IMPLANT, GUARD_SPACE, GUARD_WIDTH, TIE_SPACE, TIE_WIDTH};
use crate::floorplan::pseudo;
use crate::floorplan::row::{END_DIFFUSION, SHARED_DIFFUSION};
use crate::floorplan::{PAIR_LEAST_ROWS, UNIT_FINGERS};
use crate::kit::{rules, Flavour};
use crate::layout::array;

/// Share of the summed parts added once for the routes and spaces between the cells.
pub const ROUTING_ALLOWANCE: f64 = 0.25;

// MOS OVERHEADS
// Nanometres. The diffusions, the tie and its 0.58 um space from the device's Activ are the
// floorplan's, which the note Own-drawn hv MOS on SG13G2 drew and signed off, and every MOS block
// keeps them on every side of a row.

/// GatPoly past the Activ that carries the gate contact (Cnt.e, Cnt.a, Cnt.d).
const GATE_STRAP: i64 = rules::CNT_E_GATE_CONTACT_ACTIV_SPACE + rules::CNT_A_SIZE + rules::CNT_D_GATPOLY_ENCLOSURE;
const _: () = assert!(TIE_SPACE == 580);
const _: () = assert!(TIE_SPACE >= GATE_STRAP + rules::GAT_D_ACTIV_SPACE);
const _: () = assert!(TIE_SPACE >= rules::GAT_C_END_CAP + rules::GAT_D_ACTIV_SPACE);

/// The p+ ring of an NMOS pair outside its rows, as the PMOS pair's outside its N-well.
const GUARD_RING: i64 = GUARD_SPACE + GUARD_WIDTH + GUARD_IMPLANT;

/// One dummy finger at each end of an op-amp row (DR13).
const DUMMIES_PER_ROW: u32 = 2;

/// A pair row holds whole A B B A groups of units, four fingers of each device, so that each
/// device has the same fingers in each half of each row.
const PAIR_GROUP_FINGERS: u32 = 8;

// AREA

/// Area of each part of the block in um2.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Area {
    pub opamp: f64,
    pub array: f64,
    pub pseudo: f64,
    pub routing: f64,
}

impl Area {
    pub fn total(&self) -> f64 {
        self.parts().iter().map(|(_, area)| area).sum()
    }

    pub fn parts(&self) -> [(&'static str, f64); 4] {
        [
            ("op-amp preamp_opamp", self.opamp),
            ("Ci/Cf array", self.array),
            ("pseudoresistor and reset path preamp_pseudo", self.pseudo),
            ("routing", self.routing),
        ]
    }
}

/// The block's parts in um2, with the routing allowance on their sum.
pub fn area(design: &Design) -> Result<Area, String> {
    design.validate().map_err(|error| error.to_string())?;

    // OP-AMP
    // The PMOS-input op-amp is the floorplan that the tiler draws. The NMOS-input one, which the
    // plan does not draw, places blocks of whole groups of rows in the same bands and channels.
    let outlines = match design.flavour(Role::InputPair) {
        Flavour::Pmos => Outlines::new(design)?,
        Flavour::Nmos => nmos_outlines(design)?,
    };
    let bounds = Placement::new(&outlines).bounds;
    let opamp = Outline {
        width: bounds.width(),
        height: bounds.height(),
    };

    // ARRAY
    let (array_width, array_height) = array::outline(&design.caps).map_err(|error| error.to_string())?;
    let array = Outline {
        width: array_width,
        height: array_height,
    };

    // PSEUDORESISTOR AND RESET PATH
    let (pseudo_width, pseudo_height) = pseudo::outline(design).map_err(|error| error.to_string())?;
    let pseudo = Outline {
        width: pseudo_width,
        height: pseudo_height,
    };

    let mut area = Area {
        opamp: opamp.area_um2(),
        array: array.area_um2(),
        pseudo: pseudo.area_um2(),
        routing: 0.0,
    };
    // Routing is still zero here, so the allowance goes on the other parts alone.
    area.routing = ROUTING_ALLOWANCE * area.total();
    Ok(area)
}

/// Blocks of an NMOS-input op-amp: the pair in rows of whole groups with a p+ ring, and each
/// other device shape in the squarest stack of rows.
fn nmos_outlines(design: &Design) -> Result<Outlines, String> {
    let devices = &design.devices;
    let size = |outline: Outline| (outline.width, outline.height);
    let pair = finger_block(
        2 * devices.m1.fingers,
        &devices.m1,
        Flavour::Nmos,
        PAIR_LEAST_ROWS,
        PAIR_GROUP_FINGERS,
    )
    .grown(GUARD_RING);
    let mirror = finger_block(2 * devices.m3.fingers, &devices.m3, design.flavour(Role::Mirror), 1, UNIT_FINGERS);
    // The bias family shares M8's finger and length (DR4).
    let family_fingers = devices.m5.fingers + devices.m7.fingers + devices.m8.fingers;
    let bias_family = finger_block(family_fingers, &devices.m8, design.flavour(Role::BiasDiode), 1, UNIT_FINGERS);
    let second_stage = finger_block(devices.m6.fingers, &devices.m6, design.flavour(Role::SecondStage), 1, UNIT_FINGERS);
    Ok(Outlines {
        pair: size(pair),
        mirror: size(mirror),
        second_stage: size(second_stage),
        compensation: compensation::outline(design).map_err(|error| error.to_string())?,
        bias_family: size(bias_family),
    })
}

// OUTLINES

/// Width and height of a block in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Outline {
    width: i64,
    height: i64,
}

impl Outline {
    fn area_um2(&self) -> f64 {
        self.width as f64 * self.height as f64 * 1e-6
    }

    fn longer_side(&self) -> i64 {
        self.width.max(self.height)
    }

    fn grown(&self, by: i64) -> Outline {
        Outline {
            width: self.width + 2 * by,
            height: self.height + 2 * by,
        }
    }
}

/// The candidate with the shortest longer side, then the least area, the first of equals.
fn squarest(candidates: impl IntoIterator<Item = Outline>) -> Outline {
    candidates
        .into_iter()
        .reduce(|best, next| {
            let key = |outline: &Outline| (outline.longer_side(), outline.width * outline.height);
            if key(&next) < key(&best) {
                next
            } else {
                best
            }
        })
        .expect("every block has at least one arrangement")
}

fn nanometres(value_um: f64) -> i64 {
    (value_um * 1000.0).round() as i64
}

// MOS BLOCKS

/// Activ length of a row of gates with the given diffusion between neighbours.
fn row_length(gates: i64, length: i64, between: i64) -> i64 {
    gates * length + (gates - 1) * between + 2 * END_DIFFUSION
}

/// What lies beyond the outermost tie: the N-well of a PMOS (NW.e1) or the ThickGateOx of an NMOS (TGO.a).
fn tie_enclosure(flavour: Flavour) -> i64 {
    match flavour {
        Flavour::Pmos => rules::NW_E1_HV_TIE_ENCLOSURE,
        Flavour::Nmos => rules::TGO_A_ACTIV_ENCLOSURE,
    }
}

/// Rows inside a closed tie ring, with a tie strip between every two rows (DR14, LU.a, LU.b).
fn ringed_rows(rows: i64, length: i64, finger_width: i64, flavour: Flavour) -> Outline {
    let enclosure = tie_enclosure(flavour);
    Outline {
        width: length + 2 * (TIE_SPACE + TIE_WIDTH + enclosure),
        height: rows * (finger_width + 2 * TIE_SPACE) + (rows + 1) * TIE_WIDTH + 2 * enclosure,
    }
}

/// Fingers of one device shape in the most nearly square stack of rows, each row in whole groups
/// and ended by its dummies.
fn finger_block(fingers: u32, device: &Mos, flavour: Flavour, least_rows: u32, group: u32) -> Outline {
    let length = nanometres(device.length_um);
    let finger_width = nanometres(device.finger_width_um);
    let most_rows = fingers.div_ceil(group).max(least_rows);
    squarest((least_rows..=most_rows).map(|rows| {
        let per_row = fingers.div_ceil(rows).next_multiple_of(group);
        let gates = (per_row + DUMMIES_PER_ROW) as i64;
        ringed_rows(
            rows as i64,
            row_length(gates, length, SHARED_DIFFUSION),
            finger_width,
            flavour,
        )
    }))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::EXAMPLE;

    fn example() -> Design {
        Design::parse(EXAMPLE).unwrap()
    }

    #[test]
    fn pair_by_hand() {
        // M1 and M2 of 40 fingers of 20 um by 1 um, 80 fingers in two rows of 40 and two dummies.
        // Row: 42 gates of 1 um, 41 shared diffusions of 0.38 um and two ends of 0.34 um, 58.26 um.
        // Width: 58.26 + 2 (0.58 + 0.30 + 0.62) for the n+ ring and N-well + 2 (0.24 + 0.30 + 0.03)
        // for the p+ ring, 62.40 um.
        // Height: 2 (20 + 2 x 0.58) + 3 x 0.30 + 2 x 0.62 + 2 x 0.57, 45.60 um.
        // Area: 62.40 x 45.60 = 2845.44 um2. Three rows would be 51.36 by 67.06 um.
        let outlines = Outlines::new(&example()).unwrap();
        assert_eq!(outlines.pair, (62_400, 45_600));
    }

    #[test]
    fn swapped_finger_width_and_length_changes_the_pair() {
        let mut design = example();
        design.devices.m1.finger_width_um = 1.0;
        design.devices.m1.length_um = 20.0;
        let (width, height) = Outlines::new(&design).unwrap().pair;
        let swapped = width as f64 * height as f64 * 1e-6;
        assert!((swapped / 2845.44 - 1.0).abs() > 0.1, "{swapped}");
    }

    #[test]
    fn nmos_pair_has_the_thinner_enclosure() {
        // The same rows with TGO.a 0.27 um in place of NW.e1 0.62 um on each side.
        let mut design = example();
        design.input = crate::design::InputFlavour::Nmos;
        assert_eq!(nmos_outlines(&design).unwrap().pair, (61_700, 44_900));
    }

    #[test]
    fn squarest_takes_the_shorter_longer_side_in_either_order() {
        let long = Outline { width: 10, height: 2 };
        let square = Outline { width: 6, height: 5 };
        assert_eq!(squarest([long, square]), square);
        assert_eq!(squarest([square, long]), square);
    }

    #[test]
    fn squarest_breaks_a_tie_on_area_in_either_order() {
        let full = Outline { width: 6, height: 6 };
        let flat = Outline { width: 6, height: 4 };
        assert_eq!(squarest([full, flat]), flat);
        assert_eq!(squarest([flat, full]), flat);
    }

    #[test]
    fn pair_keeps_two_rows_when_one_would_be_smaller() {
        // Two fingers of each device fill one group of eight, which would fit a single row.
        let device = Mos {
            finger_width_um: 1.0,
            fingers: 2,
            length_um: 1.0,
        };
        let one_row = ringed_rows(1, row_length(10, 1_000, SHARED_DIFFUSION), 1_000, Flavour::Pmos);
        let two_rows = ringed_rows(2, row_length(10, 1_000, SHARED_DIFFUSION), 1_000, Flavour::Pmos);
        assert!(one_row.area_um2() < two_rows.area_um2());
        assert_eq!(
            finger_block(4, &device, Flavour::Pmos, PAIR_LEAST_ROWS, PAIR_GROUP_FINGERS),
            two_rows
        );
    }

    #[test]
    fn row_rounds_up_to_whole_units() {
        let device = Mos {
            finger_width_um: 10.0,
            fingers: 1,
            length_um: 1.0,
        };
        let even = finger_block(2, &device, Flavour::Nmos, 1, UNIT_FINGERS);
        let odd = finger_block(3, &device, Flavour::Nmos, 1, UNIT_FINGERS);
        let four = finger_block(4, &device, Flavour::Nmos, 1, UNIT_FINGERS);
        assert!(odd.area_um2() > even.area_um2());
        assert_eq!(odd, four);
    }
    #[test]
    fn routing_is_a_quarter_of_the_parts() {
        let area = area(&example()).unwrap();
        let parts: f64 = area.parts()[..3].iter().map(|(_, part)| part).sum();
        assert!((area.routing - ROUTING_ALLOWANCE * parts).abs() < 1e-9);
        assert!((area.total() - (1.0 + ROUTING_ALLOWANCE) * parts).abs() < 1e-9);
    }

    #[test]
    fn invalid_device_fails() {
        let mut design = example();
        design.devices.m6.fingers = 0;
        assert!(area(&design).unwrap_err().contains("M6"));
        let mut design = example();
        design.devices.m3.length_um = f64::NAN;
        assert!(area(&design).unwrap_err().contains("M3"));
    }
}
