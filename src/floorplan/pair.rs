use std::fmt;

use crate::design::{Design, Mos, Role};
use crate::floorplan::row::{self, Dummy, Row, RowError, RowSpec, UnitNets};
use crate::floorplan::ties::{self, Farthest};
use crate::floorplan::{PAIR_FINGER_MULTIPLE, PAIR_LEAST_ROWS, UNIT_FINGERS};
use crate::geometry::Rect;
use crate::kit::{rules, Flavour};

pub const CELL_NAME: &str = "preamp_pair";

pub const INM: &str = "INM";
pub const VREF: &str = "VREF";
pub const MIRROR: &str = "MIRROR";
pub const STAGE1: &str = "STAGE1";
pub const TAIL: &str = "TAIL";
pub const GROUND_NET: &str = "VSS";
pub const PORTS: [&str; 6] = [INM, VREF, MIRROR, STAGE1, TAIL, GROUND_NET];

// SPACINGS
// Nanometres. Both hv MOS studies drew the tie 0.58 um from the device's Activ, which is the
// pSD past the gate (pSD.i1) and the pSD's space to n+ Activ (pSD.d). We keep it on every side.

pub const TIE_SPACE: i64 = rules::PSD_I1_HV_GATE_ENCLOSURE + rules::PSD_D_NACTIV_SPACE;
pub const TIE_WIDTH: i64 = rules::contacted_activ_width();
pub const WELL_ENCLOSURE: i64 = rules::NW_E1_HV_TIE_ENCLOSURE;
pub const GUARD_SPACE: i64 = rules::NW_F_SUBSTRATE_TIE_SPACE;
pub const GUARD_WIDTH: i64 = rules::contacted_activ_width();
pub const GUARD_IMPLANT: i64 = rules::PSD_C1_TIE_ENCLOSURE;

/// From the cell's edge to the first row's Activ, on every side.
pub const EDGE: i64 = GUARD_IMPLANT + GUARD_WIDTH + GUARD_SPACE + WELL_ENCLOSURE + TIE_WIDTH + TIE_SPACE;

/// Pitch of the rows, from one row's Activ to the next, across a tie strip.
pub fn row_pitch(finger_width: i64) -> i64 {
    finger_width + 2 * TIE_SPACE + TIE_WIDTH
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Device {
    M1,
    M2,
}

impl Device {
    pub const BOTH: [Device; 2] = [Device::M1, Device::M2];

    pub fn name(self) -> &'static str {
        match self {
            Device::M1 => "M1",
            Device::M2 => "M2",
        }
    }

    pub fn drain(self) -> &'static str {
        match self {
            Device::M1 => MIRROR,
            Device::M2 => STAGE1,
        }
    }

    pub fn gate(self) -> &'static str {
        match self {
            Device::M1 => INM,
            Device::M2 => VREF,
        }
    }

    pub fn other(self) -> Device {
        match self {
            Device::M1 => Device::M2,
            Device::M2 => Device::M1,
        }
    }

    pub fn from_name(name: &str) -> Option<Device> {
        Device::BOTH.into_iter().find(|device| device.name() == name)
    }

    fn unit(self) -> UnitNets {
        UnitNets {
            device: self.name().into(),
            drain: self.drain().into(),
            gate: self.gate().into(),
            source: TAIL.into(),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Half {
    West,
    East,
}

/// A closed ring of Activ of one width, given by its outer edge.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Ring {
    pub outer: Rect,
    pub width: i64,
}

impl Ring {
    pub fn inner(&self) -> Rect {
        self.outer.grow(-self.width)
    }

    /// South, north, west and east sides. The west and east sides run the full height.
    pub fn sides(&self) -> [Rect; 4] {
        let Rect { x0, y0, x1, y1 } = self.outer;
        let width = self.width;
        [
            Rect::new(x0, y0, x1, y0 + width),
            Rect::new(x0, y1 - width, x1, y1),
            Rect::new(x0, y0, x0 + width, y1),
            Rect::new(x1 - width, y0, x1, y1),
        ]
    }
}

#[derive(Debug, PartialEq)]
pub enum PairError {
    Split { fingers: u32, rows: Option<u32> },
    Flavour,
    Row(RowError),
    Unroutable(String),
    Short(String),
}

impl fmt::Display for PairError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            PairError::Split { fingers, rows: None } => write!(
                formatter,
                "M1 and M2 have {fingers} fingers each, but each device needs the same whole units in each half \
                 of each of at least {PAIR_LEAST_ROWS} rows, so the count must be a multiple of {PAIR_FINGER_MULTIPLE}"
            ),
            PairError::Split {
                fingers,
                rows: Some(rows),
            } => write!(
                formatter,
                "M1 and M2 have {fingers} fingers each, which do not split into whole units in each half of {rows} rows \
                 (a multiple of {} is needed)",
                2 * UNIT_FINGERS * rows
            ),
            PairError::Flavour => write!(formatter, "the input pair is drawn only as {}", Flavour::Pmos.device()),
            PairError::Row(error) => write!(formatter, "input pair: {error}"),
            PairError::Unroutable(reason) => write!(formatter, "input pair cannot be routed: {reason}"),
            PairError::Short(reason) => write!(formatter, "input pair tiler drew a short: {reason}"),
        }
    }
}

impl std::error::Error for PairError {}

impl From<RowError> for PairError {
    fn from(error: RowError) -> Self {
        PairError::Row(error)
    }
}

/// Where every finger, unit, dummy, tie and ring of preamp_pair sits, with the cell's lower-left
/// corner at the origin. Row 0 is the south row.
#[derive(Clone, Debug, PartialEq)]
pub struct PairPlan {
    pub device: Mos,
    pub rows: Vec<Row>,
    pub n_ring: Ring,
    pub tie_strips: Vec<Rect>,
    pub well: Rect,
    pub thick_oxide: Rect,
    pub p_ring: Ring,
    pub bounds: Rect,
}

fn nanometres(value_um: f64) -> i64 {
    (value_um * 1000.0).round() as i64
}

/// Row counts that give each device the same whole units in each half of every row.
pub fn row_counts(fingers: u32) -> Vec<u32> {
    (PAIR_LEAST_ROWS..=fingers / (2 * UNIT_FINGERS))
        .filter(|rows| fingers % (2 * UNIT_FINGERS * rows) == 0)
        .collect()
}

/// Width and height in nm of the cell that PairPlan::squarest plans, from the spacings alone.
/// The optimiser calls this for every point, where building the rows would cost too much.
pub fn outline(device: &Mos) -> Result<(i64, i64), PairError> {
    let refused = || PairError::Split {
        fingers: device.fingers,
        rows: None,
    };
    if device.fingers % PAIR_FINGER_MULTIPLE != 0 {
        return Err(refused());
    }
    let length = nanometres(device.length_um);
    let finger_width = nanometres(device.finger_width_um);
    row_counts(device.fingers)
        .into_iter()
        .map(|rows| {
            let width = row::activ_length((device.fingers / rows) as usize, length) + 2 * EDGE;
            let height = (rows as i64 - 1) * row_pitch(finger_width) + finger_width + 2 * EDGE;
            (width, height)
        })
        .reduce(|best, next| {
            let key = |(width, height): (i64, i64)| (width.max(height), width * height);
            if key(next) < key(best) {
                next
            } else {
                best
            }
        })
        .ok_or_else(refused)
}

impl PairPlan {
    /// The plan of the design's M1 and M2, in the count of rows that gives the most nearly
    /// square cell, then the least area.
    pub fn new(design: &Design) -> Result<PairPlan, PairError> {
        if design.flavour(Role::InputPair) != Flavour::Pmos {
            return Err(PairError::Flavour);
        }
        PairPlan::squarest(&design.devices.m1)
    }

    pub fn squarest(device: &Mos) -> Result<PairPlan, PairError> {
        if device.fingers % PAIR_FINGER_MULTIPLE != 0 {
            return Err(PairError::Split {
                fingers: device.fingers,
                rows: None,
            });
        }
        let mut best: Option<PairPlan> = None;
        for rows in row_counts(device.fingers) {
            let plan = PairPlan::with_rows(device, rows)?;
            let key = |plan: &PairPlan| {
                let (width, height) = (plan.bounds.width(), plan.bounds.height());
                (width.max(height), width * height)
            };
            if best.as_ref().is_none_or(|found| key(&plan) < key(found)) {
                best = Some(plan);
            }
        }
        best.ok_or(PairError::Split {
            fingers: device.fingers,
            rows: None,
        })
    }

    /// The plan in a given count of rows. Each row holds A B B A groups of units, with M1 as A
    /// in the even rows and M2 as A in the odd rows, so that every row is a palindrome.
    pub fn with_rows(device: &Mos, rows: u32) -> Result<PairPlan, PairError> {
        if rows < PAIR_LEAST_ROWS || device.fingers % (2 * UNIT_FINGERS * rows) != 0 {
            return Err(PairError::Split {
                fingers: device.fingers,
                rows: Some(rows),
            });
        }
        let length = nanometres(device.length_um);
        let finger_width = nanometres(device.finger_width_um);
        let groups = device.fingers / (2 * UNIT_FINGERS * rows);

        let mut row_plans = Vec::with_capacity(rows as usize);
        for index in 0..rows {
            let first = if index % 2 == 0 { Device::M1 } else { Device::M2 };
            let group = [first, first.other(), first.other(), first];
            let units = (0..groups).flat_map(|_| group).map(Device::unit).collect();
            let spec = RowSpec {
                flavour: Flavour::Pmos,
                length,
                finger_width,
                bulk: TAIL.into(),
                units,
            };
            row_plans.push(Row::new(&spec, EDGE, EDGE + index as i64 * row_pitch(finger_width))?);
        }

        let activ_width = row::activ_length(row_plans[0].units.len(), length);
        let last = &row_plans[row_plans.len() - 1];
        let activ = Rect::new(EDGE, EDGE, EDGE + activ_width, last.activ.y1);
        let n_ring = Ring {
            outer: activ.grow(TIE_SPACE + TIE_WIDTH),
            width: TIE_WIDTH,
        };
        let tie_strips = row_plans
            .windows(2)
            .map(|pair| {
                let y0 = pair[0].activ.y1 + TIE_SPACE;
                Rect::new(n_ring.outer.x0, y0, n_ring.outer.x1, y0 + TIE_WIDTH)
            })
            .collect();
        let well = n_ring.outer.grow(WELL_ENCLOSURE);
        let thick_oxide = n_ring.outer.grow(rules::TGO_A_ACTIV_ENCLOSURE);
        let p_ring = Ring {
            outer: well.grow(GUARD_SPACE + GUARD_WIDTH),
            width: GUARD_WIDTH,
        };
        let bounds = p_ring.outer.grow(GUARD_IMPLANT);
        debug_assert_eq!((bounds.x0, bounds.y0), (0, 0));

        Ok(PairPlan {
            device: *device,
            rows: row_plans,
            n_ring,
            tie_strips,
            well,
            thick_oxide,
            p_ring,
            bounds,
        })
    }

    /// Fingers of a device in a row, or in one half of it.
    pub fn fingers(&self, device: Device, row: usize, half: Option<Half>) -> u32 {
        let row = &self.rows[row];
        let (x0, centre, x1) = (row.activ.x0, row.activ.centre().0, row.activ.x1);
        let (low, high) = match half {
            None => (x0, x1),
            Some(Half::West) => (x0, centre),
            Some(Half::East) => (centre, x1),
        };
        row.fingers_between(device.name(), low, high)
    }

    /// Mean centre of a device's gate fingers in nm, each finger of the same area.
    pub fn centroid(&self, device: Device) -> (f64, f64) {
        let (mut x, mut y, mut count) = (0.0, 0.0, 0.0);
        for row in &self.rows {
            let (_, row_y) = row.activ.centre();
            for unit in row.units.iter().filter(|unit| unit.nets.device == device.name()) {
                for gate in unit.gates {
                    x += row.gates[gate].centre() as f64;
                    y += row_y as f64;
                    count += 1.0;
                }
            }
        }
        (x / count, y / count)
    }

    /// Distance between neighbouring gate fingers, centre to centre.
    pub fn finger_pitch(&self) -> i64 {
        nanometres(self.device.length_um) + row::SHARED_DIFFUSION
    }

    /// Every row-end dummy with the index of its row.
    pub fn dummies(&self) -> Vec<(usize, &Dummy)> {
        self.rows
            .iter()
            .enumerate()
            .flat_map(|(index, row)| row.dummies.iter().map(move |dummy| (index, dummy)))
            .collect()
    }

    /// The dummies that an LVS netlist must keep, those whose four nets are not all one.
    pub fn lvs_dummies(&self) -> Vec<(usize, &Dummy)> {
        self.dummies()
            .into_iter()
            .filter(|(_, dummy)| !dummy.nets.is_shorted())
            .collect()
    }

    /// Every n+ well tie: the ring's four sides and the strips between rows.
    pub fn well_ties(&self) -> Vec<Rect> {
        let mut ties = self.n_ring.sides().to_vec();
        ties.extend(self.tie_strips.iter().copied());
        ties
    }

    /// The farthest point of p+ Activ from an n+ tie, measured inside the well (LU.a).
    /// Channels count, since the deck takes the whole Activ.
    pub fn farthest_from_tie(&self) -> Result<Farthest, String> {
        let activ: Vec<Rect> = self.rows.iter().map(|row| row.activ).collect();
        ties::farthest_from_ties(&activ, &self.well_ties(), &self.well)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn device(fingers: u32, finger_width_um: f64, length_um: f64) -> Mos {
        Mos {
            finger_width_um,
            fingers,
            length_um,
        }
    }

    #[test]
    fn sized_pair_by_hand() {
        // 64 fingers of 19.88 um by 0.4 um for each device, in two rows of 32 units and two dummies.
        // Row: 66 gates of 0.4 um, 65 shared diffusions of 0.38 um and two ends of 0.34 um, 51.78 um.
        let plan = PairPlan::squarest(&device(64, 19.88, 0.4)).unwrap();
        assert_eq!(plan.rows.len(), 2);
        assert_eq!(plan.rows[0].activ.width(), 51_780);
        assert_eq!(plan.bounds.width(), 51_780 + 2 * 2_070);
        assert_eq!(plan.bounds.height(), 2 * 19_880 + 1_460 + 2 * 2_070);
        assert_eq!(plan.tie_strips.len(), 1);
        let names: Vec<&str> = plan.rows[1].units[..4]
            .iter()
            .map(|unit| unit.nets.device.as_str())
            .collect();
        assert_eq!(names, ["M2", "M1", "M1", "M2"]);
    }

    #[test]
    fn rings_nest_with_their_rules() {
        let plan = PairPlan::squarest(&device(64, 19.88, 0.4)).unwrap();
        assert_eq!(plan.n_ring.outer.grow(WELL_ENCLOSURE), plan.well);
        assert_eq!(plan.p_ring.inner().grow(-GUARD_SPACE), plan.well);
        assert!(plan.thick_oxide.contains(&plan.n_ring.outer));
        assert!(plan.well.contains(&plan.thick_oxide));
        assert_eq!(plan.bounds.x0, 0);
        assert_eq!(plan.bounds.y0, 0);
    }

    #[test]
    fn row_counts_split_every_half() {
        assert_eq!(row_counts(64), [2, 4, 8, 16]);
        assert_eq!(row_counts(24), [2, 3, 6]);
        assert_eq!(row_counts(8), [2]);
        assert!(row_counts(4).is_empty());
    }
}
