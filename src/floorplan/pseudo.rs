use std::fmt;

use crate::design::{Design, Mos};
use crate::floorplan::pair::{Ring, GUARD_IMPLANT, GUARD_SPACE, GUARD_WIDTH, TIE_SPACE, TIE_WIDTH, WELL_ENCLOSURE};
use crate::floorplan::row::END_DIFFUSION;
use crate::floorplan::ties::{self, Farthest};
use crate::geometry::Rect;
use crate::kit::{rules, Flavour};

pub const CELL_NAME: &str = "preamp_pseudo";

pub const INM: &str = "INM";
pub const OUT: &str = "OUT";
pub const RST: &str = "RST";
pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";
pub const MIDDLE: &str = "MIDDLE";
pub const RESET: &str = "RESET";
pub const PORTS: [&str; 5] = [INM, OUT, RST, VDD, VSS];

// SPACINGS
// Nanometres. Each PMOS sits in its own N-well inside an n+ ring, with the pair's tie space,
// ring and well enclosure on every side. The p+ ring around the cell keeps the pair's space to
// the wells and lies outside the ThickGateOx.

/// From a PMOS's Activ to the outer edge of its N-well, across its n+ ring.
pub const WELL_REACH: i64 = TIE_SPACE + TIE_WIDTH + WELL_ENCLOSURE;
/// From the cell's edge to the outermost N-well, across the p+ ring.
pub const EDGE: i64 = GUARD_IMPLANT + GUARD_WIDTH + GUARD_SPACE;

// ROUTING
// The ports are Metal3 pins. MIDDLE runs on a Metal3 track along the band between the drains of
// MP1 and MP2.

pub const PIN_SIZE: i64 = 1_000;
pub const TRACK_WIDTH: i64 = 380;
/// The VSS pin stands this far west of the VDD pin on the south edge.
pub const SUPPLY_PIN_PITCH: i64 = 3_000;

const _: () = assert!(TRACK_WIDTH >= rules::VN_A_SIZE + 2 * rules::VN_C_ENCLOSURE);
const _: () = assert!(SUPPLY_PIN_PITCH - PIN_SIZE >= 2 * rules::MN_E_WIDE_SPACE);

#[derive(Debug, PartialEq)]
pub enum PseudoError {
    Size(String),
    Short(String),
    Unroutable(String),
}

impl fmt::Display for PseudoError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            PseudoError::Size(reason) => write!(formatter, "preamp_pseudo cannot be drawn: {reason}"),
            PseudoError::Short(reason) => write!(formatter, "preamp_pseudo tiler drew a short: {reason}"),
            PseudoError::Unroutable(reason) => write!(formatter, "preamp_pseudo cannot be routed: {reason}"),
        }
    }
}

impl std::error::Error for PseudoError {}

// STRIPS

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum End {
    West,
    East,
}

/// One gate of a strip, across the strip's whole width from x0 to x1.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Gate {
    pub device: String,
    pub x0: i64,
    pub x1: i64,
}

impl Gate {
    pub fn centre(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }
}

/// A strip of Activ whose gates lie in series, Gat.b1 apart, with a contact only at each end.
/// The gates share one net and one contact on the strip's north side.
#[derive(Clone, Debug, PartialEq)]
pub struct Strip {
    pub flavour: Flavour,
    pub activ: Rect,
    pub gates: Vec<Gate>,
    pub gate_net: String,
    /// Nets of the diffusions from the west, one more than the gates.
    pub diffusions: Vec<String>,
    /// Where the gates' contact sits along the strip.
    pub gate_contact_x: i64,
}

impl Strip {
    fn new(flavour: Flavour, x0: i64, y0: i64, device: &Shape, names: &[String], nets: StripNets) -> Strip {
        let mut gates = Vec::with_capacity(names.len());
        let mut x = x0 + END_DIFFUSION;
        for name in names {
            gates.push(Gate {
                device: name.clone(),
                x0: x,
                x1: x + device.length,
            });
            x += device.length + rules::GAT_B1_HV_GATE_SPACE;
        }
        let length = strip_length(names.len() as i64, device.length);
        let activ = Rect::new(x0, y0, x0 + length, y0 + device.width);
        let mut strip = Strip {
            flavour,
            activ,
            gates,
            gate_net: nets.gate,
            diffusions: nets.diffusions,
            gate_contact_x: 0,
        };
        strip.gate_contact_x = match nets.contact {
            Contact::OverEnd(end) => strip.end_contact_x(end),
            Contact::Middle => rules::snap_down(activ.centre().0),
        };
        strip
    }

    /// Centre of the contact column at one end, Cnt.c inside the Activ.
    pub fn end_contact_x(&self, end: End) -> i64 {
        let half = rules::CNT_A_SIZE / 2;
        match end {
            End::West => self.activ.x0 + rules::CNT_C_ACTIV_ENCLOSURE + half,
            End::East => self.activ.x1 - rules::CNT_C_ACTIV_ENCLOSURE - half,
        }
    }

    pub fn end_net(&self, end: End) -> &str {
        match end {
            End::West => &self.diffusions[0],
            End::East => &self.diffusions[self.diffusions.len() - 1],
        }
    }

    /// The end diffusion, from the Activ's edge to the nearest gate.
    pub fn end_diffusion(&self, end: End) -> Rect {
        let Rect { x0, y0, x1, y1 } = self.activ;
        match end {
            End::West => Rect::new(x0, y0, x0 + END_DIFFUSION, y1),
            End::East => Rect::new(x1 - END_DIFFUSION, y0, x1, y1),
        }
    }
}

/// Where the gates' contact of a strip goes: over an end diffusion on the gate's net, as in a
/// diode, or in the middle of the strip.
enum Contact {
    OverEnd(End),
    Middle,
}

struct StripNets {
    gate: String,
    diffusions: Vec<String>,
    contact: Contact,
}

/// Activ length of a strip of gates in series.
fn strip_length(gates: i64, length: i64) -> i64 {
    gates * length + (gates - 1) * rules::GAT_B1_HV_GATE_SPACE + 2 * END_DIFFUSION
}

// SIZES

/// A device's gate length and Activ width in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Shape {
    length: i64,
    width: i64,
}

fn shape(name: &str, device: &Mos, flavour: Flavour) -> Result<Shape, PseudoError> {
    let size = |reason: String| Err(PseudoError::Size(format!("{name}: {reason}")));
    let nanometres = |value_um: f64| {
        let nm = (value_um * 1000.0).round();
        (value_um.is_finite() && (nm - value_um * 1000.0).abs() < 1e-6 && rules::on_grid(nm as i64)).then_some(nm as i64)
    };
    let (Some(length), Some(width)) = (nanometres(device.length_um), nanometres(device.finger_width_um)) else {
        return size(format!("width and length must be numbers on the {} nm grid", rules::GRID));
    };
    let least_length = match flavour {
        Flavour::Nmos => rules::GAT_A3_HV_NMOS_LENGTH,
        Flavour::Pmos => rules::GAT_A4_HV_PMOS_LENGTH,
    };
    if length < least_length {
        return size(format!("length {length} nm is below the {least_length} nm of a {}", flavour.device()));
    }
    if width < rules::contacted_activ_width() {
        return size(format!(
            "width {width} nm is below the {} nm of Activ that holds an end contact",
            rules::contacted_activ_width()
        ));
    }
    Ok(Shape { length, width })
}

/// The pseudoresistor's device, the chain's device, the switch and the chain's count.
fn shapes(design: &Design) -> Result<(Shape, Shape, Shape, u32), PseudoError> {
    let pseudo = Mos {
        finger_width_um: design.pseudoresistor.width_um,
        fingers: 1,
        length_um: design.pseudoresistor.length_um,
    };
    let reset = &design.reset;
    if reset.chain_devices == 0 {
        return Err(PseudoError::Size("the reset chain needs at least one device".into()));
    }
    Ok((
        shape("MP1 and MP2", &pseudo, Flavour::Pmos)?,
        shape("the reset chain", &reset.chain_device(), Flavour::Pmos)?,
        shape("the reset switch", &reset.switch(), Flavour::Nmos)?,
        reset.chain_devices,
    ))
}

// CHAIN LINKS

/// The net after the chain's device `index` of `count`, from OUT before MR1 to RESET after the last.
pub fn chain_link(index: u32, count: u32) -> String {
    match index {
        0 => OUT.to_string(),
        last if last == count => RESET.to_string(),
        inner => format!("CHAIN{inner}"),
    }
}

// OUTLINE

/// Width and height in nm of preamp_pseudo, from the spacings alone, for the optimiser's area model.
pub fn outline(design: &Design) -> Result<(i64, i64), PseudoError> {
    let (pseudo, chain, switch, count) = shapes(design)?;
    let pseudo_well = strip_length(1, pseudo.length) + 2 * WELL_REACH;
    let chain_well = strip_length(count as i64, chain.length) + 2 * WELL_REACH;
    let switch_gap = (strip_length(1, switch.length) + 2 * rules::NW_D1_HV_NACTIV_SPACE).max(rules::NW_B1_WELL_SPACE);
    let width = 2 * EDGE + 2 * pseudo_well + switch_gap + chain_well + rules::NW_B1_WELL_SPACE;
    let height = 2 * EDGE + band_height(&pseudo, &chain, &switch);
    Ok((width, height))
}

/// Every device's Activ lies in the middle of the band, WELL_REACH from its edges.
fn band_height(pseudo: &Shape, chain: &Shape, switch: &Shape) -> i64 {
    pseudo.width.max(chain.width).max(switch.width) + 2 * WELL_REACH
}

// PLAN

/// A PMOS's N-well with its closed n+ ring, both on the well's net.
#[derive(Clone, Debug, PartialEq)]
pub struct Well {
    pub net: String,
    pub rect: Rect,
    pub ring: Ring,
}

impl Well {
    fn around(strip: &Strip, net: &str) -> Well {
        let ring = Ring {
            outer: strip.activ.grow(TIE_SPACE + TIE_WIDTH),
            width: TIE_WIDTH,
        };
        Well {
            net: net.to_string(),
            rect: ring.outer.grow(WELL_ENCLOSURE),
            ring,
        }
    }
}

/// A Metal3 pin on the cell's edge. Each pin but RST lands on a side of a ring.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub rect: Rect,
    pub tap: Option<Rect>,
}

/// Where every device, well, ring and pin of preamp_pseudo sits, with the cell's lower-left
/// corner at the origin. One band runs west to east: MP1 in its well on INM, the switch MS, the
/// reset chain in its well on VDD, and MP2 in its well on OUT. INM lives at the west end and
/// OUT at the east end.
#[derive(Clone, Debug, PartialEq)]
pub struct PseudoPlan {
    pub mp1: Strip,
    pub switch: Strip,
    pub chain: Strip,
    pub mp2: Strip,
    pub mp1_well: Well,
    pub chain_well: Well,
    pub mp2_well: Well,
    pub p_ring: Ring,
    pub thick_oxide: Rect,
    pub middle_track: Rect,
    /// Pins in the order of the cell's ports.
    pub pins: Vec<Pin>,
    pub bounds: Rect,
}

impl PseudoPlan {
    pub fn new(design: &Design) -> Result<PseudoPlan, PseudoError> {
        let (pseudo, chain_shape, switch_shape, count) = shapes(design)?;
        let band = band_height(&pseudo, &chain_shape, &switch_shape);
        let row_y0 = |width: i64| EDGE + WELL_REACH + rules::snap_down((band - 2 * WELL_REACH - width) / 2);
        let names = |names: &[&str]| -> Vec<String> { names.iter().map(|name| name.to_string()).collect() };

        // MP1
        // Its source and bulk on INM to the west, its drain and gate on MIDDLE to the east.
        let mp1 = Strip::new(
            Flavour::Pmos,
            EDGE + WELL_REACH,
            row_y0(pseudo.width),
            &pseudo,
            &names(&["MP1"]),
            StripNets {
                gate: MIDDLE.into(),
                diffusions: names(&[INM, MIDDLE]),
                contact: Contact::OverEnd(End::East),
            },
        );
        let mp1_well = Well::around(&mp1, INM);

        // SWITCH
        // NW.d1 from both wells, its source on INM toward MP1 and its drain on RESET toward the chain.
        let switch = Strip::new(
            Flavour::Nmos,
            mp1_well.rect.x1 + rules::NW_D1_HV_NACTIV_SPACE,
            row_y0(switch_shape.width),
            &switch_shape,
            &names(&["MS"]),
            StripNets {
                gate: RST.into(),
                diffusions: names(&[INM, RESET]),
                contact: Contact::Middle,
            },
        );

        // CHAIN
        // MR1 at the east end on OUT, the last device at the west end on RESET.
        let chain_x0 = (switch.activ.x1 + rules::NW_D1_HV_NACTIV_SPACE).max(mp1_well.rect.x1 + rules::NW_B1_WELL_SPACE)
            + WELL_REACH;
        let devices: Vec<String> = (1..=count).rev().map(|index| format!("MR{index}")).collect();
        let chain = Strip::new(
            Flavour::Pmos,
            chain_x0,
            row_y0(chain_shape.width),
            &chain_shape,
            &devices,
            StripNets {
                gate: VSS.into(),
                diffusions: (0..=count).rev().map(|index| chain_link(index, count)).collect(),
                contact: Contact::Middle,
            },
        );
        let chain_well = Well::around(&chain, VDD);

        // MP2
        // Its drain and gate on MIDDLE to the west, its source and bulk on OUT to the east.
        let mp2 = Strip::new(
            Flavour::Pmos,
            chain_well.rect.x1 + rules::NW_B1_WELL_SPACE + WELL_REACH,
            row_y0(pseudo.width),
            &pseudo,
            &names(&["MP2"]),
            StripNets {
                gate: MIDDLE.into(),
                diffusions: names(&[MIDDLE, OUT]),
                contact: Contact::OverEnd(End::West),
            },
        );
        let mp2_well = Well::around(&mp2, OUT);

        // RINGS AND OXIDE
        let bounds = Rect::new(0, 0, mp2_well.rect.x1 + EDGE, band + 2 * EDGE);
        let p_ring = Ring {
            outer: bounds.grow(-GUARD_IMPLANT),
            width: GUARD_WIDTH,
        };
        let thick_oxide = [&mp1_well, &chain_well, &mp2_well]
            .iter()
            .map(|well| well.ring.outer.grow(rules::TGO_A_ACTIV_ENCLOSURE))
            .fold(switch.activ.grow(rules::TGO_C_GATE_ENCLOSURE), |all, rect| all.union(&rect));

        // MIDDLE TRACK
        let (_, centre) = mp1.activ.centre();
        let centre = rules::snap_down(centre);
        let middle_track = Rect::new(
            mp1.end_diffusion(End::East).x0,
            centre - TRACK_WIDTH / 2,
            mp2.end_diffusion(End::West).x1,
            centre + TRACK_WIDTH / 2,
        );

        // PINS
        let half = PIN_SIZE / 2;
        let [_, _, mp1_west, _] = mp1_well.ring.sides();
        let [_, _, _, mp2_east] = mp2_well.ring.sides();
        let [chain_south, _, _, _] = chain_well.ring.sides();
        let [p_south, _, _, _] = p_ring.sides();
        let supply_x = chain.gate_contact_x;
        let rst_x = rules::snap_down(switch.gates[0].centre());
        let pins = vec![
            Pin {
                net: INM.into(),
                rect: Rect::new(0, centre - half, mp1_west.x1, centre + half),
                tap: Some(mp1_west),
            },
            Pin {
                net: OUT.into(),
                rect: Rect::new(mp2_east.x0, centre - half, bounds.x1, centre + half),
                tap: Some(mp2_east),
            },
            Pin {
                net: RST.into(),
                rect: Rect::new(rst_x - half, bounds.y1 - PIN_SIZE, rst_x + half, bounds.y1),
                tap: None,
            },
            Pin {
                net: VDD.into(),
                rect: Rect::new(supply_x - half, 0, supply_x + half, chain_south.y1),
                tap: Some(chain_south),
            },
            Pin {
                net: VSS.into(),
                rect: Rect::new(
                    supply_x - SUPPLY_PIN_PITCH - half,
                    0,
                    supply_x - SUPPLY_PIN_PITCH + half,
                    PIN_SIZE,
                ),
                tap: Some(p_south),
            },
        ];

        Ok(PseudoPlan {
            mp1,
            switch,
            chain,
            mp2,
            mp1_well,
            chain_well,
            mp2_well,
            p_ring,
            thick_oxide,
            middle_track,
            pins,
            bounds,
        })
    }

    pub fn strips(&self) -> [&Strip; 4] {
        [&self.mp1, &self.switch, &self.chain, &self.mp2]
    }

    /// Each PMOS strip with its well, from the west.
    pub fn wells(&self) -> [(&Strip, &Well); 3] {
        [
            (&self.mp1, &self.mp1_well),
            (&self.chain, &self.chain_well),
            (&self.mp2, &self.mp2_well),
        ]
    }

    /// The chain's tie strip on VDD along its whole length, the south side of its n+ ring.
    pub fn chain_tie(&self) -> Rect {
        self.chain_well.ring.sides()[0]
    }

    pub fn pin(&self, net: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.net == net)
    }

    /// The farthest point of each PMOS's Activ from its well's n+ ring (LU.a), and of the
    /// switch's Activ from the p+ ring (LU.b), named by the device.
    pub fn farthest_from_ties(&self) -> Result<Vec<(String, Farthest)>, String> {
        let mut found = Vec::new();
        for (strip, well) in self.wells() {
            let farthest = ties::farthest_from_ties(&[strip.activ], &well.ring.sides(), &well.rect)?;
            found.push((strip.gates[0].device.clone(), farthest));
        }
        let farthest = ties::farthest_from_ties(&[self.switch.activ], &self.p_ring.sides(), &self.p_ring.outer)?;
        found.push(("MS".to_string(), farthest));
        Ok(found)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::EXAMPLE;

    fn example() -> Design {
        Design::parse(EXAMPLE).unwrap()
    }

    #[test]
    fn committed_sizes_by_hand() {
        // MP1 and MP2 of 1 um by 1 um, four chain devices of 0.3 um by 50 um, MS of 0.3 um by 0.45 um.
        // Wells: 1.68 um of Activ and 2 x 1.5 um for MP1 and MP2, 201.43 + 3 um for the chain.
        // Width: 2 x 0.57 + 2 x 4.68 + (1.13 + 2 x 0.62) + 204.43 + 1.8, 219.1 um.
        // Height: 2 x 0.57 + 1 + 3, 5.14 um.
        let design = example();
        let plan = PseudoPlan::new(&design).unwrap();
        assert_eq!(plan.chain.activ.width(), 201_430);
        assert_eq!(plan.bounds, Rect::new(0, 0, 219_100, 5_140));
        assert_eq!(outline(&design).unwrap(), (219_100, 5_140));
        assert_eq!(plan.mp1.activ, Rect::new(2_070, 2_070, 3_750, 3_070));
        assert_eq!(plan.switch.activ.x0 - plan.mp1_well.rect.x1, 620);
        assert_eq!(plan.chain_well.rect.x0 - plan.switch.activ.x1, 620);
        assert_eq!(plan.mp2_well.rect.x0 - plan.chain_well.rect.x1, 1_800);
    }

    #[test]
    fn chain_runs_from_reset_in_the_west_to_out_in_the_east() {
        let plan = PseudoPlan::new(&example()).unwrap();
        let devices: Vec<&str> = plan.chain.gates.iter().map(|gate| gate.device.as_str()).collect();
        assert_eq!(devices, ["MR4", "MR3", "MR2", "MR1"]);
        assert_eq!(plan.chain.diffusions, ["RESET", "CHAIN3", "CHAIN2", "CHAIN1", "OUT"]);
        for pair in plan.chain.gates.windows(2) {
            assert_eq!(pair[1].x0 - pair[0].x1, rules::GAT_B1_HV_GATE_SPACE);
        }
        assert_eq!(plan.switch.diffusions, ["INM", "RESET"]);
        assert_eq!(plan.mp1.diffusions, ["INM", "MIDDLE"]);
        assert_eq!(plan.mp2.diffusions, ["MIDDLE", "OUT"]);
        assert_eq!(plan.mp1.gate_contact_x, plan.mp1.end_contact_x(End::East));
        assert_eq!(plan.mp2.gate_contact_x, plan.mp2.end_contact_x(End::West));
    }

    #[test]
    fn outline_is_the_planned_bounds() {
        let mut designs = Vec::new();
        for (width, length) in [(1.0, 1.0), (0.3, 0.4), (4.0, 10.0), (0.305, 2.5)] {
            for chain_devices in [1, 4, 7] {
                for (switch_width, switch_length) in [(0.3, 0.45), (2.0, 1.0), (6.0, 0.5)] {
                    let mut design = example();
                    design.pseudoresistor.width_um = width;
                    design.pseudoresistor.length_um = length;
                    design.reset.chain_devices = chain_devices;
                    design.reset.switch_width_um = switch_width;
                    design.reset.switch_length_um = switch_length;
                    designs.push(design);
                }
            }
        }
        for design in &designs {
            let plan = PseudoPlan::new(design).unwrap();
            let (width, height) = outline(design).unwrap();
            assert_eq!((plan.bounds.width(), plan.bounds.height()), (width, height), "{:?}", design.reset);
        }
    }

    #[test]
    fn sizes_past_the_kit_fail() {
        let mut design = example();
        design.pseudoresistor.width_um = 0.295;
        assert!(matches!(PseudoPlan::new(&design), Err(PseudoError::Size(_))));
        let mut design = example();
        design.reset.switch_length_um = 0.445;
        assert!(matches!(outline(&design), Err(PseudoError::Size(_))));
        let mut design = example();
        design.reset.chain_length_um = 50.001;
        assert!(matches!(outline(&design), Err(PseudoError::Size(_))));
        let mut design = example();
        design.reset.chain_devices = 0;
        assert!(matches!(PseudoPlan::new(&design), Err(PseudoError::Size(_))));
    }
}
