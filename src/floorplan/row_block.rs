use std::fmt;

use crate::design::{Design, InputFlavour, Mos, FINGER_WIDTH_MAX_UM};
use crate::floorplan::pair::{Ring, EDGE, GUARD_IMPLANT, GUARD_SPACE, GUARD_WIDTH, TIE_SPACE, TIE_WIDTH, WELL_ENCLOSURE};
use crate::floorplan::row::{self, Dummy, Row, RowError, RowSpec, UnitNets};
use crate::floorplan::ties::{self, Farthest};
use crate::floorplan::{MIRROR_FINGER_MULTIPLE, UNIT_FINGERS};
use crate::geometry::Rect;
use crate::kit::{rules, Flavour};

pub const MIRROR: &str = "MIRROR";
pub const STAGE1: &str = "STAGE1";
pub const OUT: &str = "OUT";
pub const TAIL: &str = "TAIL";
pub const IBIAS: &str = "IBIAS";
pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";

// SPACINGS
// Nanometres. The rows keep the pair's tie space on every side. An NMOS row's p+ ring sits
// there, with the ThickGateOx TGO.a beyond it. A PMOS row has the pair's n+ ring, N-well and
// p+ ring around it.

/// From an NMOS block's edge to its row's Activ on the sides without buses.
pub const NMOS_EDGE: i64 = TIE_SPACE + GUARD_WIDTH + rules::TGO_A_ACTIV_ENCLOSURE;
/// The same for a PMOS block, the pair's edge.
pub const PMOS_EDGE: i64 = EDGE;

// ROUTING
// Drains rise on Metal2 stubs to Metal3 buses beside the row, the innermost bus from the
// Activ's edge outward. Gates join on a Metal2 bar through their pads on the other side.
// Terminals lie a clearance beyond the outermost bus, so that no other Metal3 comes within 2 um.

pub const BUS_WIDTH: i64 = 380;
pub const BUS_SPACE: i64 = rules::MN_E_WIDE_SPACE;
pub const BUS_PITCH: i64 = BUS_WIDTH + BUS_SPACE;
pub const TERMINAL_SIZE: i64 = 1_000;
pub const TERMINAL_CLEARANCE: i64 = 2_000;
/// From the row's Activ to the centre of a riser at either end, half way to the ring.
pub const END_RISER_OFFSET: i64 = TIE_SPACE / 2;

/// Longest gate of the sizing's range.
pub const LENGTH_MAX: i64 = 10_000;

const _: () = assert!(BUS_WIDTH >= rules::VN_A_SIZE + 2 * rules::VN_C_ENCLOSURE);
const _: () = assert!(TERMINAL_SIZE >= 2 * rules::VN_A_SIZE + rules::VN_B_SPACE + 2 * rules::VN_C1_ENDCAP);

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Block {
    Mirror,
    SecondStage,
    BiasFamily,
}

impl Block {
    pub const ALL: [Block; 3] = [Block::Mirror, Block::SecondStage, Block::BiasFamily];

    pub fn cell_name(self) -> &'static str {
        match self {
            Block::Mirror => "preamp_mirror",
            Block::SecondStage => "preamp_second_stage",
            Block::BiasFamily => "preamp_bias_family",
        }
    }

    pub fn flavour(self) -> Flavour {
        match self {
            Block::Mirror | Block::SecondStage => Flavour::Nmos,
            Block::BiasFamily => Flavour::Pmos,
        }
    }

    /// The terminals' nets, north edge first.
    pub fn ports(self) -> &'static [&'static str] {
        match self {
            Block::Mirror => &[MIRROR, STAGE1, VSS],
            Block::SecondStage => &[STAGE1, OUT, VSS],
            Block::BiasFamily => &[TAIL, OUT, IBIAS, VDD, VSS],
        }
    }

    /// The schematic's devices as drain, gate, source and bulk.
    pub fn devices(self) -> &'static [(&'static str, [&'static str; 4])] {
        match self {
            Block::Mirror => &[("M3", [MIRROR, MIRROR, VSS, VSS]), ("M4", [STAGE1, MIRROR, VSS, VSS])],
            Block::SecondStage => &[("M6", [OUT, STAGE1, VSS, VSS])],
            Block::BiasFamily => &[
                ("M8", [IBIAS, IBIAS, VDD, VDD]),
                ("M5", [TAIL, IBIAS, VDD, VDD]),
                ("M7", [OUT, IBIAS, VDD, VDD]),
            ],
        }
    }

    fn edge(self) -> i64 {
        match self.flavour() {
            Flavour::Nmos => NMOS_EDGE,
            Flavour::Pmos => PMOS_EDGE,
        }
    }

    /// The edge that holds the drain buses. The gate bar lies on the other.
    pub fn drain_edge(self) -> Edge {
        match self {
            Block::SecondStage => Edge::South,
            Block::Mirror | Block::BiasFamily => Edge::North,
        }
    }

    /// Drain nets of the buses, innermost first, with the slot of each one's terminal. Only the
    /// outermost bus has no stubs beyond it, so only it may rise in the middle of the row.
    fn buses(self) -> &'static [(&'static str, Slot)] {
        match self {
            Block::Mirror => &[(MIRROR, Slot::East), (STAGE1, Slot::Centre)],
            Block::SecondStage => &[(OUT, Slot::East)],
            Block::BiasFamily => &[(IBIAS, Slot::East), (OUT, Slot::West), (TAIL, Slot::Centre)],
        }
    }

    fn gate(self) -> &'static str {
        match self {
            Block::Mirror => MIRROR,
            Block::SecondStage => STAGE1,
            Block::BiasFamily => IBIAS,
        }
    }

    /// Terminals on the gate bar's edge: the gate net where no bus carries it, and the rings.
    fn gate_edge_terminals(self) -> &'static [(&'static str, Feed, Slot)] {
        match self {
            Block::Mirror => &[(VSS, Feed::PRing, Slot::Centre)],
            Block::SecondStage => &[(STAGE1, Feed::GateBar, Slot::Centre)],
            // VSS keeps clear of the x of every north terminal, since the op-amp's VSS drop
            // crosses this block on Metal4.
            Block::BiasFamily => &[(VSS, Feed::PRing, Slot::Corner), (VDD, Feed::NRing, Slot::Centre)],
        }
    }

    /// Ring terminals on the drain edge, beside the buses' terminals.
    fn drain_edge_terminals(self) -> &'static [(&'static str, Feed, Slot)] {
        match self {
            Block::SecondStage => &[(VSS, Feed::PRing, Slot::West)],
            Block::Mirror | Block::BiasFamily => &[],
        }
    }

    fn bus_count(self) -> usize {
        self.buses().len()
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    North,
    South,
}

impl Edge {
    pub fn other(self) -> Edge {
        match self {
            Edge::North => Edge::South,
            Edge::South => Edge::North,
        }
    }
}

/// Where a terminal sits along its edge: over a riser half way between the row's end and its
/// ring, in the middle of the block, or at the block's west corner.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    West,
    Centre,
    East,
    Corner,
}

/// What a terminal's Metal2 leaves from.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Feed {
    Bus(usize),
    GateBar,
    NRing,
    PRing,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PlannedTerminal {
    pub net: String,
    pub edge: Edge,
    pub feed: Feed,
    pub rect: Rect,
}

/// A Metal3 bus along the row. Its x span follows the stubs and risers that the tiler draws.
#[derive(Clone, Debug, PartialEq)]
pub struct Bus {
    pub net: String,
    pub low: i64,
    pub high: i64,
}

#[derive(Debug, PartialEq)]
pub enum BlockError {
    Flavour,
    Size(String),
    Split(String),
    Row(RowError),
    Unroutable(String),
    Short(String),
}

impl fmt::Display for BlockError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            BlockError::Flavour => write!(
                formatter,
                "the mirror, second-stage and bias-family blocks are drawn only for the PMOS-input op-amp"
            ),
            BlockError::Size(reason) => write!(formatter, "MOS block cannot be drawn: {reason}"),
            BlockError::Split(reason) => write!(formatter, "MOS block cannot be arranged: {reason}"),
            BlockError::Row(error) => write!(formatter, "MOS block: {error}"),
            BlockError::Unroutable(reason) => write!(formatter, "MOS block cannot be routed: {reason}"),
            BlockError::Short(reason) => write!(formatter, "MOS block tiler drew a short: {reason}"),
        }
    }
}

impl std::error::Error for BlockError {}

impl From<RowError> for BlockError {
    fn from(error: RowError) -> Self {
        BlockError::Row(error)
    }
}

fn nanometres(value_um: f64) -> i64 {
    (value_um * 1000.0).round() as i64
}

// SIZES AND UNITS

/// The row's gate length, finger width and count of units.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Shape {
    length: i64,
    finger_width: i64,
    units: usize,
}

fn check_device(name: &str, device: &Mos, flavour: Flavour) -> Result<(i64, i64), BlockError> {
    let length = nanometres(device.length_um);
    let finger_width = nanometres(device.finger_width_um);
    let least_length = match flavour {
        Flavour::Nmos => rules::GAT_A3_HV_NMOS_LENGTH,
        Flavour::Pmos => rules::GAT_A4_HV_PMOS_LENGTH,
    };
    let widest = nanometres(FINGER_WIDTH_MAX_UM);
    let size = |reason: String| Err(BlockError::Size(format!("{name}: {reason}")));
    if !device.length_um.is_finite() || !device.finger_width_um.is_finite() {
        return size("the finger width and length must be numbers".into());
    }
    let exact = |value_um: f64, nm: i64| (value_um * 1000.0 - nm as f64).abs() < 1e-6 && rules::on_grid(nm);
    if !exact(device.length_um, length) || !exact(device.finger_width_um, finger_width) {
        return size(format!("finger width and length must lie on the {} nm grid", rules::GRID));
    }
    if length < least_length || length > LENGTH_MAX {
        return size(format!(
            "length {length} nm lies outside the {least_length} nm of a {} to the {LENGTH_MAX} nm of the sizing's range",
            flavour.device()
        ));
    }
    if finger_width < rules::contacted_activ_width() || finger_width > widest {
        return size(format!(
            "finger of {finger_width} nm lies outside the {} nm of a contacted Activ to the {widest} nm of the device tables",
            rules::contacted_activ_width()
        ));
    }
    Ok((length, finger_width))
}

fn shape(block: Block, design: &Design) -> Result<Shape, BlockError> {
    if design.input != InputFlavour::Pmos {
        return Err(BlockError::Flavour);
    }
    let devices = &design.devices;
    let flavour = block.flavour();
    match block {
        Block::Mirror => {
            let m3 = &devices.m3;
            let (length, finger_width) = check_device("M3", m3, flavour)?;
            if m3.fingers == 0 || m3.fingers % MIRROR_FINGER_MULTIPLE != 0 {
                return Err(BlockError::Split(format!(
                    "M3 and M4 have {} fingers each, but the mirror row runs A B B A in two-finger units, \
                     so the count must be a positive multiple of {MIRROR_FINGER_MULTIPLE}",
                    m3.fingers
                )));
            }
            Ok(Shape {
                length,
                finger_width,
                units: (2 * m3.fingers / UNIT_FINGERS) as usize,
            })
        }
        Block::SecondStage => {
            let m6 = &devices.m6;
            let (length, finger_width) = check_device("M6", m6, flavour)?;
            if m6.fingers == 0 || m6.fingers % UNIT_FINGERS != 0 {
                return Err(BlockError::Split(format!(
                    "M6 has {} fingers, but the row holds two-finger units, so the count must be even and positive",
                    m6.fingers
                )));
            }
            Ok(Shape {
                length,
                finger_width,
                units: (m6.fingers / UNIT_FINGERS) as usize,
            })
        }
        Block::BiasFamily => {
            let m8 = &devices.m8;
            let (length, finger_width) = check_device("M8", m8, flavour)?;
            if m8.fingers == 0 || m8.fingers % UNIT_FINGERS != 0 {
                return Err(BlockError::Split(format!(
                    "M8 has {} fingers, but the row holds two-finger units, so the count must be even and positive",
                    m8.fingers
                )));
            }
            for (name, device) in [("M5", &devices.m5), ("M7", &devices.m7)] {
                if device.length_um != m8.length_um || device.finger_width_um != m8.finger_width_um {
                    return Err(BlockError::Split(format!(
                        "{name} is {} um by {} um and M8 {} um by {} um, but the bias row holds equal units (DR4)",
                        device.finger_width_um, device.length_um, m8.finger_width_um, m8.length_um
                    )));
                }
                if device.fingers == 0 || device.fingers % m8.fingers != 0 {
                    return Err(BlockError::Split(format!(
                        "{name} has {} fingers, not a positive multiple of M8's {}",
                        device.fingers, m8.fingers
                    )));
                }
            }
            Ok(Shape {
                length,
                finger_width,
                units: ((devices.m5.fingers + devices.m7.fingers + m8.fingers) / UNIT_FINGERS) as usize,
            })
        }
    }
}

/// Order of the bias row's units. M8's units fill the middle, and M7's and M5's units follow
/// outward on both sides, the two spread evenly among each other. Each device puts half its
/// units on each side in mirror image. An odd count leaves one unit over: M8's takes the
/// middle, and another device's takes the next place, so that its centroid lies half a unit
/// pitch over its count off the row's centre, or one pitch where three counts are odd.
pub fn family_order(m8: usize, m5: usize, m7: usize) -> Vec<&'static str> {
    let over: Vec<&'static str> = [("M8", m8), ("M5", m5), ("M7", m7)]
        .iter()
        .filter(|(_, units)| units % 2 == 1)
        .map(|(name, _)| *name)
        .collect();
    let middle: Vec<&'static str> = match over.as_slice() {
        [one, two, three] => vec![*two, *one, *three],
        other => other.to_vec(),
    };
    // One side, from the middle outward.
    let mut side: Vec<&'static str> = vec!["M8"; m8 / 2];
    let (five, seven) = (m5 / 2, m7 / 2);
    let (mut placed_five, mut placed_seven) = (0, 0);
    let total = five + seven;
    for place in 0..total {
        // M7's next unit goes where its share of the places so far passes the middle of that unit.
        let seven_due = placed_seven < seven && (2 * placed_seven + 1) * total <= 2 * (place + 1) * seven;
        if seven_due || placed_five == five {
            side.push("M7");
            placed_seven += 1;
        } else {
            side.push("M5");
            placed_five += 1;
        }
    }
    let mut order: Vec<&'static str> = side.iter().rev().copied().collect();
    order.extend(middle);
    order.extend(side);
    order
}

fn units_of(block: Block, design: &Design) -> Vec<UnitNets> {
    let unit = |name: &str| {
        let &(_, [drain, gate, source, _]) = block
            .devices()
            .iter()
            .find(|(device, _)| *device == name)
            .expect("every unit names a device of its block");
        UnitNets {
            device: name.into(),
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
        }
    };
    let devices = &design.devices;
    let halves = |device: &Mos| (device.fingers / UNIT_FINGERS) as usize;
    let names: Vec<&str> = match block {
        Block::Mirror => (0..devices.m3.fingers / MIRROR_FINGER_MULTIPLE)
            .flat_map(|_| ["M3", "M4", "M4", "M3"])
            .collect(),
        Block::SecondStage => vec!["M6"; halves(&devices.m6)],
        Block::BiasFamily => family_order(halves(&devices.m8), halves(&devices.m5), halves(&devices.m7)),
    };
    names.into_iter().map(unit).collect()
}

// FRAME
// A block reaches its edge spacing beyond the row on the west, east and gate sides, and the
// drain side's band of buses, clearance and terminals on the fourth.

fn drain_band(block: Block) -> i64 {
    let buses = block.bus_count() as i64;
    let stack = buses * BUS_WIDTH + (buses - 1) * BUS_SPACE;
    block.edge().max(stack + TERMINAL_CLEARANCE + TERMINAL_SIZE)
}

/// The gate side's band, widened where a narrow row would bring the innermost bus within the
/// clearance of that side's terminals.
fn gate_band(block: Block, finger_width: i64) -> i64 {
    block.edge().max(TERMINAL_SIZE + TERMINAL_CLEARANCE - finger_width)
}

fn frame(block: Block, shape: &Shape) -> (i64, i64) {
    let width = row::activ_length(shape.units, shape.length) + 2 * block.edge();
    let height = gate_band(block, shape.finger_width) + shape.finger_width + drain_band(block);
    (width, height)
}

/// Width and height in nm of the block that RowBlockPlan::new plans, from the spacings alone.
/// The optimiser calls this for every point, where building the row would cost too much.
pub fn outline(block: Block, design: &Design) -> Result<(i64, i64), BlockError> {
    let shape = shape(block, design)?;
    Ok(frame(block, &shape))
}

fn slot_x(slot: Slot, width: i64, activ_length: i64, edge: i64) -> i64 {
    match slot {
        Slot::West => edge - END_RISER_OFFSET,
        Slot::East => edge + activ_length + END_RISER_OFFSET,
        Slot::Centre => rules::snap_down(width / 2),
        Slot::Corner => TERMINAL_SIZE / 2,
    }
}

// PLAN

/// Where the row, its rings, buses and terminals of one MOS block sit, with the block's
/// lower-left corner at the origin.
#[derive(Clone, Debug, PartialEq)]
pub struct RowBlockPlan {
    pub block: Block,
    pub row: Row,
    pub gate: String,
    /// Buses on the drain edge, innermost first.
    pub buses: Vec<Bus>,
    /// The gate bar joins the innermost bus by a riser past the row's east end, where the
    /// innermost bus carries a diode's drain.
    pub link: bool,
    pub n_ring: Option<Ring>,
    pub well: Option<Rect>,
    pub p_ring: Ring,
    pub thick_oxide: Rect,
    pub terminals: Vec<PlannedTerminal>,
    pub bounds: Rect,
}

impl RowBlockPlan {
    pub fn new(block: Block, design: &Design) -> Result<RowBlockPlan, BlockError> {
        let shape = shape(block, design)?;
        let (width, _) = frame(block, &shape);
        let edge = block.edge();
        let gate_band = gate_band(block, shape.finger_width);
        let drain_edge = block.drain_edge();
        let activ_y0 = match drain_edge {
            Edge::North => gate_band,
            Edge::South => drain_band(block),
        };
        let bulk = match block.flavour() {
            Flavour::Nmos => VSS,
            Flavour::Pmos => VDD,
        };
        let spec = RowSpec {
            flavour: block.flavour(),
            length: shape.length,
            finger_width: shape.finger_width,
            bulk: bulk.into(),
            units: units_of(block, design),
        };
        let row = Row::new(&spec, edge, activ_y0)?;
        let activ = row.activ;

        // RINGS
        let (n_ring, well, thick_oxide, p_ring) = match block.flavour() {
            Flavour::Nmos => {
                let p_ring = Ring {
                    outer: activ.grow(TIE_SPACE + GUARD_WIDTH),
                    width: GUARD_WIDTH,
                };
                (None, None, p_ring.outer.grow(rules::TGO_A_ACTIV_ENCLOSURE), p_ring)
            }
            Flavour::Pmos => {
                let n_ring = Ring {
                    outer: activ.grow(TIE_SPACE + TIE_WIDTH),
                    width: TIE_WIDTH,
                };
                let well = n_ring.outer.grow(WELL_ENCLOSURE);
                let p_ring = Ring {
                    outer: well.grow(GUARD_SPACE + GUARD_WIDTH),
                    width: GUARD_WIDTH,
                };
                (Some(n_ring), Some(well), n_ring.outer.grow(rules::TGO_A_ACTIV_ENCLOSURE), p_ring)
            }
        };

        // BUSES
        let buses: Vec<Bus> = block
            .buses()
            .iter()
            .enumerate()
            .map(|(index, (net, _))| {
                let inner = index as i64 * BUS_PITCH;
                let (low, high) = match drain_edge {
                    Edge::North => (activ.y1 + inner, activ.y1 + inner + BUS_WIDTH),
                    Edge::South => (activ.y0 - inner - BUS_WIDTH, activ.y0 - inner),
                };
                Bus {
                    net: net.to_string(),
                    low,
                    high,
                }
            })
            .collect();
        let link = buses[0].net == block.gate();

        // TERMINALS
        let height = activ_y0 + shape.finger_width + match drain_edge {
            Edge::North => drain_band(block),
            Edge::South => gate_band,
        };
        let terminal = |net: &str, edge: Edge, feed: Feed, slot: Slot| {
            let x = slot_x(slot, width, activ.width(), block.edge());
            let (low, high) = match edge {
                Edge::North => (height - TERMINAL_SIZE, height),
                Edge::South => (0, TERMINAL_SIZE),
            };
            PlannedTerminal {
                net: net.to_string(),
                edge,
                feed,
                rect: Rect::new(x - TERMINAL_SIZE / 2, low, x - TERMINAL_SIZE / 2 + TERMINAL_SIZE, high),
            }
        };
        let mut terminals: Vec<PlannedTerminal> = block
            .buses()
            .iter()
            .enumerate()
            .map(|(index, (net, slot))| terminal(net, drain_edge, Feed::Bus(index), *slot))
            .collect();
        for (net, feed, slot) in block.drain_edge_terminals() {
            terminals.push(terminal(net, drain_edge, *feed, *slot));
        }
        for (net, feed, slot) in block.gate_edge_terminals() {
            terminals.push(terminal(net, drain_edge.other(), *feed, *slot));
        }
        terminals.sort_by_key(|terminal| block.ports().iter().position(|net| *net == terminal.net));

        let outer = match block.flavour() {
            Flavour::Nmos => thick_oxide,
            Flavour::Pmos => p_ring.outer.grow(GUARD_IMPLANT),
        };
        let bounds = terminals.iter().fold(outer, |all, terminal| all.union(&terminal.rect));
        Ok(RowBlockPlan {
            block,
            row,
            gate: block.gate().into(),
            buses,
            link,
            n_ring,
            well,
            p_ring,
            thick_oxide,
            terminals,
            bounds,
        })
    }

    pub fn drain_edge(&self) -> Edge {
        self.block.drain_edge()
    }

    /// The row's ring of ties on its bulk net: the n+ ring of a PMOS row, the p+ ring of an NMOS row.
    pub fn bulk_ring(&self) -> Ring {
        self.n_ring.unwrap_or(self.p_ring)
    }

    /// Mean centre of a device's gate fingers in nm along the row.
    pub fn centroid(&self, device: &str) -> Option<f64> {
        let centres: Vec<i64> = self
            .row
            .units
            .iter()
            .filter(|unit| unit.nets.device == device)
            .flat_map(|unit| unit.gates.iter().map(|gate| self.row.gates[*gate].centre()))
            .collect();
        (!centres.is_empty()).then(|| centres.iter().sum::<i64>() as f64 / centres.len() as f64)
    }

    /// Distance between the centres of neighbouring units.
    pub fn unit_pitch(&self) -> i64 {
        UNIT_FINGERS as i64 * (self.row.length + row::SHARED_DIFFUSION)
    }

    pub fn dummies(&self) -> &[Dummy] {
        &self.row.dummies
    }

    /// The farthest point of the row's Activ from the nearest tie of its ring, LU.a for a PMOS
    /// row inside its well and LU.b for an NMOS row.
    pub fn farthest_from_tie(&self) -> Result<Farthest, String> {
        let ring = self.bulk_ring();
        let inside = self.well.unwrap_or(self.thick_oxide);
        ties::farthest_from_ties(&[self.row.activ], &ring.sides(), &inside)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn family_order_is_a_mirror_image_with_m8_in_the_middle() {
        let order = family_order(1, 32, 4);
        assert_eq!(order.len(), 37);
        assert_eq!(order[18], "M8");
        let reversed: Vec<&str> = order.iter().rev().copied().collect();
        assert_eq!(order, reversed);
        assert_eq!(order.iter().filter(|name| **name == "M7").count(), 4);
        // M7's two units on each side are spread among M5's sixteen.
        let east: Vec<usize> = (19..37).filter(|index| order[*index] == "M7").collect();
        assert_eq!(east, [23, 32]);
    }

    #[test]
    fn odd_counts_sit_next_to_the_middle() {
        assert_eq!(family_order(1, 1, 1), ["M5", "M8", "M7"]);
        assert_eq!(family_order(1, 3, 2), ["M5", "M7", "M8", "M5", "M7", "M5"]);
        assert_eq!(family_order(2, 2, 2), ["M5", "M7", "M8", "M8", "M7", "M5"]);
    }
}
