use std::fmt;

use crate::design::FINGER_WIDTH_MAX_UM;
use crate::floorplan::UNIT_FINGERS;
use crate::geometry::Rect;
use crate::kit::{rules, Flavour};

/// Diffusion at a row end, from the Activ edge past its contact column to the dummy gate (Cnt.c, Cnt.a, Cnt.f).
pub const END_DIFFUSION: i64 = rules::CNT_C_ACTIV_ENCLOSURE + rules::CNT_A_SIZE + rules::CNT_F_GATPOLY_SPACE;

/// Diffusion shared by two neighbouring gates, one contact column wide (Cnt.f, Cnt.a, Cnt.f).
pub const SHARED_DIFFUSION: i64 = 2 * rules::CNT_F_GATPOLY_SPACE + rules::CNT_A_SIZE;

const _: () = assert!(END_DIFFUSION >= rules::ACT_C_DIFFUSION_EXTENSION);
const _: () = assert!(SHARED_DIFFUSION >= rules::GAT_B1_HV_GATE_SPACE);

/// Activ length of a row of units with a dummy gate at each end.
pub fn activ_length(units: usize, length: i64) -> i64 {
    let gates = gate_count(units) as i64;
    gates * length + (gates - 1) * SHARED_DIFFUSION + 2 * END_DIFFUSION
}

fn gate_count(units: usize) -> usize {
    UNIT_FINGERS as usize * units + 2
}

/// Nets of one two-finger unit, drawn S G D G S with the source outward.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct UnitNets {
    pub device: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

/// The four terminal nets of a device, in SPICE order.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TerminalNets {
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
}

impl TerminalNets {
    /// True when all four terminals are one net, so that both LVS runs drop the device.
    pub fn is_shorted(&self) -> bool {
        [&self.gate, &self.source, &self.bulk]
            .iter()
            .all(|net| **net == self.drain)
    }
}

/// What a row holds: the flavour, the gate length and finger width in nm, the bulk net and the units in order.
#[derive(Clone, Debug, PartialEq)]
pub struct RowSpec {
    pub flavour: Flavour,
    pub length: i64,
    pub finger_width: i64,
    pub bulk: String,
    pub units: Vec<UnitNets>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum GateOwner {
    Unit(usize),
    Dummy(usize),
}

/// One gate finger, the GatPoly over the Activ from x0 to x1 across the row's whole height.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Gate {
    pub x0: i64,
    pub x1: i64,
    pub owner: GateOwner,
}

impl Gate {
    pub fn centre(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }
}

/// The Activ between two gates, or between a row end and its dummy gate.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Diffusion {
    pub x0: i64,
    pub x1: i64,
    pub net: String,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Unit {
    pub nets: UnitNets,
    pub gates: [usize; 2],
    pub drain: usize,
}

/// A row-end dummy finger: its gate, the diffusion at the row end, the diffusion it shares with
/// the first or last unit, and its four nets.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Dummy {
    pub gate: usize,
    pub outer: usize,
    pub inner: usize,
    pub nets: TerminalNets,
}

#[derive(Clone, Debug, PartialEq)]
pub enum RowError {
    NoUnits,
    Size(String),
    SourcesDiffer { unit: usize, left: String, right: String },
}

impl fmt::Display for RowError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            RowError::NoUnits => write!(formatter, "a MOS row needs at least one unit"),
            RowError::Size(reason) => write!(formatter, "MOS row cannot be drawn: {reason}"),
            RowError::SourcesDiffer { unit, left, right } => write!(
                formatter,
                "units {unit} and {} share a source diffusion, but one has its source on {left} and the other on {right}",
                unit + 1
            ),
        }
    }
}

impl std::error::Error for RowError {}

/// A strip of Activ with its gates, diffusions, units and row-end dummies, placed with the
/// Activ's lower-left corner at a given point.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub flavour: Flavour,
    pub length: i64,
    pub finger_width: i64,
    pub bulk: String,
    pub activ: Rect,
    pub gates: Vec<Gate>,
    pub diffusions: Vec<Diffusion>,
    pub units: Vec<Unit>,
    pub dummies: Vec<Dummy>,
}

impl Row {
    /// Lays the units out from west to east. Each dummy's gate and row-end diffusion take the
    /// bulk net, and its inner diffusion is the neighbouring unit's source (DR13).
    pub fn new(spec: &RowSpec, x0: i64, y0: i64) -> Result<Row, RowError> {
        if spec.units.is_empty() {
            return Err(RowError::NoUnits);
        }
        let least_length = match spec.flavour {
            Flavour::Nmos => rules::GAT_A3_HV_NMOS_LENGTH,
            Flavour::Pmos => rules::GAT_A4_HV_PMOS_LENGTH,
        };
        let widest = (FINGER_WIDTH_MAX_UM * 1000.0).round() as i64;
        if spec.length < least_length || spec.finger_width < rules::contacted_activ_width() {
            return Err(RowError::Size(format!(
                "gate length {} nm or finger width {} nm is below the {} nm of a {} or the {} nm of a contacted Activ",
                spec.length,
                spec.finger_width,
                least_length,
                spec.flavour.device(),
                rules::contacted_activ_width()
            )));
        }
        if spec.finger_width > widest {
            return Err(RowError::Size(format!(
                "finger of {} nm is wider than the {widest} nm for which the device tables hold",
                spec.finger_width
            )));
        }
        for value in [spec.length, spec.finger_width, x0, y0] {
            if !rules::on_grid(value) {
                return Err(RowError::Size(format!("{value} nm is off the {} nm grid", rules::GRID)));
            }
        }
        for (unit, pair) in spec.units.windows(2).enumerate() {
            if pair[0].source != pair[1].source {
                return Err(RowError::SourcesDiffer {
                    unit,
                    left: pair[0].source.clone(),
                    right: pair[1].source.clone(),
                });
            }
        }

        let units = spec.units.len();
        let gate_total = gate_count(units);
        let last_gate = gate_total - 1;
        let owner = |gate: usize| match gate {
            0 => GateOwner::Dummy(0),
            last if last == last_gate => GateOwner::Dummy(1),
            inner => GateOwner::Unit((inner - 1) / UNIT_FINGERS as usize),
        };
        // Diffusion d lies west of gate d. Diffusion 1 + 2u is the west source of unit u and 2 + 2u its drain.
        let net = |diffusion: usize| -> String {
            if diffusion == 0 || diffusion == gate_total {
                return spec.bulk.clone();
            }
            let unit = ((diffusion - 1) / 2).min(units - 1);
            if diffusion % 2 == 0 {
                spec.units[unit].drain.clone()
            } else {
                spec.units[unit].source.clone()
            }
        };

        let mut gates = Vec::with_capacity(gate_total);
        let mut diffusions = Vec::with_capacity(gate_total + 1);
        let mut x = x0;
        for gate in 0..gate_total {
            let width = if gate == 0 { END_DIFFUSION } else { SHARED_DIFFUSION };
            diffusions.push(Diffusion {
                x0: x,
                x1: x + width,
                net: net(gate),
            });
            x += width;
            gates.push(Gate {
                x0: x,
                x1: x + spec.length,
                owner: owner(gate),
            });
            x += spec.length;
        }
        diffusions.push(Diffusion {
            x0: x,
            x1: x + END_DIFFUSION,
            net: net(gate_total),
        });
        x += END_DIFFUSION;

        let unit_sites = spec
            .units
            .iter()
            .enumerate()
            .map(|(index, nets)| Unit {
                nets: nets.clone(),
                gates: [1 + 2 * index, 2 + 2 * index],
                drain: 2 + 2 * index,
            })
            .collect();
        let dummy = |gate: usize, outer: usize, inner: usize| Dummy {
            gate,
            outer,
            inner,
            nets: TerminalNets {
                drain: diffusions[outer].net.clone(),
                gate: spec.bulk.clone(),
                source: diffusions[inner].net.clone(),
                bulk: spec.bulk.clone(),
            },
        };
        let dummies = vec![dummy(0, 0, 1), dummy(last_gate, gate_total, gate_total - 1)];

        Ok(Row {
            flavour: spec.flavour,
            length: spec.length,
            finger_width: spec.finger_width,
            bulk: spec.bulk.clone(),
            activ: Rect::new(x0, y0, x, y0 + spec.finger_width),
            gates,
            diffusions,
            units: unit_sites,
            dummies,
        })
    }

    /// The dummies that an LVS netlist must keep, since their terminals are not all one net.
    pub fn kept_dummies(&self) -> impl Iterator<Item = &Dummy> {
        self.dummies.iter().filter(|dummy| !dummy.nets.is_shorted())
    }

    /// Gate fingers of one device whose centres lie between x0 and x1.
    pub fn fingers_between(&self, device: &str, x0: i64, x1: i64) -> u32 {
        self.gates
            .iter()
            .filter(|gate| match gate.owner {
                GateOwner::Unit(unit) => self.units[unit].nets.device == device,
                GateOwner::Dummy(_) => false,
            })
            .filter(|gate| (x0..x1).contains(&gate.centre()))
            .count() as u32
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn unit(device: &str, drain: &str, gate: &str) -> UnitNets {
        UnitNets {
            device: device.into(),
            drain: drain.into(),
            gate: gate.into(),
            source: "TAIL".into(),
        }
    }

    fn spec(units: Vec<UnitNets>) -> RowSpec {
        RowSpec {
            flavour: Flavour::Pmos,
            length: 400,
            finger_width: 2_000,
            bulk: "TAIL".into(),
            units,
        }
    }

    #[test]
    fn two_units_by_hand() {
        // Six gates of 0.4 um, five shared diffusions of 0.38 um and two ends of 0.34 um, 4.98 um.
        let row = Row::new(
            &spec(vec![unit("M1", "MIRROR", "INM"), unit("M2", "STAGE1", "VREF")]),
            0,
            0,
        )
        .unwrap();
        assert_eq!(row.activ, Rect::new(0, 0, 4_980, 2_000));
        assert_eq!(activ_length(2, 400), 4_980);
        let nets: Vec<&str> = row.diffusions.iter().map(|diffusion| diffusion.net.as_str()).collect();
        assert_eq!(nets, ["TAIL", "TAIL", "MIRROR", "TAIL", "STAGE1", "TAIL", "TAIL"]);
        assert_eq!(row.gates[1].x0, 340 + 400 + 380);
        assert_eq!(row.units[1].gates, [3, 4]);
        assert_eq!(row.units[1].drain, 4);
        assert_eq!(row.dummies.len(), 2);
        assert!(row.dummies.iter().all(|dummy| dummy.nets.is_shorted()));
        assert_eq!(row.kept_dummies().count(), 0);
        assert_eq!(row.fingers_between("M1", 0, 2_490), 2);
        assert_eq!(row.fingers_between("M2", 0, 2_490), 0);
    }

    #[test]
    fn dummy_beside_another_source_is_kept() {
        let mut planted = unit("M1", "MIRROR", "INM");
        planted.source = "MIRROR".into();
        let row = Row::new(&spec(vec![planted]), 0, 0).unwrap();
        let kept: Vec<&Dummy> = row.kept_dummies().collect();
        assert_eq!(kept.len(), 2);
        assert_eq!(kept[0].nets.source, "MIRROR");
        assert_eq!(kept[0].nets.gate, "TAIL");
    }

    #[test]
    fn neighbours_with_different_sources_fail() {
        let mut second = unit("M2", "STAGE1", "VREF");
        second.source = "VSS".into();
        let error = Row::new(&spec(vec![unit("M1", "MIRROR", "INM"), second]), 0, 0).unwrap_err();
        assert!(matches!(error, RowError::SourcesDiffer { unit: 0, .. }), "{error}");
    }

    #[test]
    fn sizes_past_the_kit_fail() {
        let mut wide = spec(vec![unit("M1", "MIRROR", "INM")]);
        wide.finger_width = 20_005;
        assert!(matches!(Row::new(&wide, 0, 0), Err(RowError::Size(_))));
        wide.finger_width = 20_000;
        assert!(Row::new(&wide, 0, 0).is_ok());
        let mut short = spec(vec![unit("M1", "MIRROR", "INM")]);
        short.length = 395;
        assert!(matches!(Row::new(&short, 0, 0), Err(RowError::Size(_))));
        assert!(matches!(Row::new(&spec(Vec::new()), 0, 0), Err(RowError::NoUnits)));
        assert!(matches!(
            Row::new(&spec(vec![unit("M1", "MIRROR", "INM")]), 3, 0),
            Err(RowError::Size(_))
        ));
    }
}
