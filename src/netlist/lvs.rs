use std::fmt::{self, Write};

use super::{
    opamp_transistors, pseudo_transistors, round_um, CAPS_PORTS, OPAMP_CELL, OPAMP_PORTS, PAIR_CELL, PAIR_PORTS, PSEUDO_CELL,
    PSEUDO_PORTS, TOP_CELL, TOP_PORTS, WRITTEN_BY,
};
use crate::design::{CapArray, Design};
use crate::floorplan::array::{Floorplan, LayoutError, Role, CELL_NAME};
use crate::floorplan::compensation::{self, CompensationError, GROUND_NET, OUT, ZERO};
use crate::floorplan::pair::{Device as PairDevice, PairError, PairPlan, TAIL};
use crate::kit::{HIGH_RESISTOR, HV_PMOS, MIM_DEVICE};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Mos,
    Mim,
    Resistor,
}

impl Kind {
    /// The kit's SPICE reader builds a device only from these element letters.
    pub fn letter(self) -> char {
        match self {
            Kind::Mos => 'M',
            Kind::Mim => 'C',
            Kind::Resistor => 'R',
        }
    }

    pub fn terminals(self) -> usize {
        match self {
            Kind::Mos => 4,
            Kind::Mim => 2,
            Kind::Resistor => 3,
        }
    }
}

/// One element line of an LVS netlist. A MOS has its total width, and its nets run D G S B.
/// A MIM's nets run top plate and bottom plate, and a poly resistor's run A, B and body.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub model: &'static str,
    pub nets: Vec<String>,
    pub width_um: f64,
    pub length_um: f64,
}

impl Device {
    pub fn mos(name: &str, nets: [&str; 4], model: &'static str, width_um: f64, length_um: f64) -> Device {
        Device::new(name, Kind::Mos, model, &nets, width_um, length_um)
    }

    pub fn mim(name: &str, top: &str, bottom: &str, side_um: f64) -> Device {
        Device::new(name, Kind::Mim, MIM_DEVICE, &[top, bottom], side_um, side_um)
    }

    pub fn resistor(name: &str, nets: [&str; 3], model: &'static str, width_um: f64, length_um: f64) -> Device {
        Device::new(name, Kind::Resistor, model, &nets, width_um, length_um)
    }

    fn new(name: &str, kind: Kind, model: &'static str, nets: &[&str], width_um: f64, length_um: f64) -> Device {
        Device {
            name: name.to_string(),
            kind,
            model,
            nets: nets.iter().map(|net| net.to_string()).collect(),
            width_um,
            length_um,
        }
    }

    /// The kit's deck purges a layout device whose terminals are all on one net, so such a
    /// device has no counterpart to match and stays out of the netlist.
    pub fn dropped_by_deck(&self) -> bool {
        self.nets.windows(2).all(|pair| pair[0] == pair[1])
    }

    fn line(&self) -> String {
        format!(
            "{} {} {} w={}u l={}u",
            self.name,
            self.nets.join(" "),
            self.model,
            round_um(self.width_um),
            round_um(self.length_um)
        )
    }

    fn check(&self) -> Result<(), LvsError> {
        if !self.name.starts_with(self.kind.letter()) {
            return Err(LvsError::Name {
                name: self.name.clone(),
                letter: self.kind.letter(),
            });
        }
        if self.nets.len() != self.kind.terminals() {
            return Err(LvsError::Terminals {
                name: self.name.clone(),
                expected: self.kind.terminals(),
                found: self.nets.len(),
            });
        }
        if self.dropped_by_deck() {
            return Err(LvsError::OneNet {
                name: self.name.clone(),
                net: self.nets[0].clone(),
            });
        }
        Ok(())
    }
}

#[derive(Debug, PartialEq)]
pub enum LvsError {
    Layout(LayoutError),
    Pair(PairError),
    Compensation(CompensationError),
    Name {
        name: String,
        letter: char,
    },
    Terminals {
        name: String,
        expected: usize,
        found: usize,
    },
    OneNet {
        name: String,
        net: String,
    },
}

impl fmt::Display for LvsError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            LvsError::Layout(error) => write!(formatter, "{error}"),
            LvsError::Pair(error) => write!(formatter, "{error}"),
            LvsError::Compensation(error) => write!(formatter, "{error}"),
            LvsError::Name { name, letter } => write!(
                formatter,
                "LVS device {name} must begin with {letter}, the element letter from which the kit's deck builds it"
            ),
            LvsError::Terminals { name, expected, found } => {
                write!(
                    formatter,
                    "LVS device {name} has {found} nets, but its kind has {expected} terminals"
                )
            }
            LvsError::OneNet { name, net } => write!(
                formatter,
                "LVS device {name} has every terminal on {net}, so the kit's deck drops it from the layout \
                 and the netlist cannot keep it"
            ),
        }
    }
}

impl std::error::Error for LvsError {}

impl From<LayoutError> for LvsError {
    fn from(error: LayoutError) -> LvsError {
        LvsError::Layout(error)
    }
}

impl From<CompensationError> for LvsError {
    fn from(error: CompensationError) -> LvsError {
        LvsError::Compensation(error)
    }
}

// WRITER
/// One cell for the kit's KLayout LVS, from the cell's devices and the dummies that its
/// floorplan keeps. Every line is an element line, because the deck reads an X line as a call
/// of an empty subcircuit.
pub fn subcircuit(
    cell: &str,
    ports: &[&str],
    title: &str,
    devices: &[Device],
    dummies: &[Device],
) -> Result<String, LvsError> {
    subcircuit_with_cells(cell, ports, title, &[], devices, dummies)
}

/// The same with calls of cells of our own, which the deck matches with the subcircuits of the
/// same name in the file.
pub fn subcircuit_with_cells(
    cell: &str,
    ports: &[&str],
    title: &str,
    calls: &[String],
    devices: &[Device],
    dummies: &[Device],
) -> Result<String, LvsError> {
    let mut text = String::new();
    writeln!(text, "* {title}, for the kit's KLayout LVS").unwrap();
    writeln!(text, "{WRITTEN_BY}").unwrap();
    writeln!(text).unwrap();
    writeln!(text, ".subckt {cell} {}", ports.join(" ")).unwrap();
    if !calls.is_empty() {
        writeln!(text, "* CELLS").unwrap();
        for call in calls {
            writeln!(text, "{call}").unwrap();
        }
    }
    for (heading, group) in [("DEVICES", devices), ("DUMMIES", dummies)] {
        if group.is_empty() {
            continue;
        }
        writeln!(text, "* {heading}").unwrap();
        for device in group {
            device.check()?;
            writeln!(text, "{}", device.line()).unwrap();
        }
    }
    writeln!(text, ".ends {cell}").unwrap();
    Ok(text)
}

// CAPACITOR ARRAY
/// Every Cf and Ci unit of the array. Each dummy unit has both plates on VSS, so none is kept.
pub fn caps_subcircuit(caps: &CapArray) -> Result<String, LvsError> {
    let plan = Floorplan::new(caps.cf_units, caps.ci_units)?;
    let units = |role: Role, prefix: &str| -> Vec<Device> {
        (1..=plan.count(role))
            .map(|index| {
                Device::mim(
                    &format!("{prefix}{index}"),
                    role.top_net(),
                    role.bottom_net(),
                    caps.unit_side_um,
                )
            })
            .collect()
    };
    let mut devices = units(Role::Cf, "CF");
    devices.extend(units(Role::Ci, "CI"));
    let dummies: Vec<Device> = units(Role::Dummy, "CD")
        .into_iter()
        .filter(|dummy| !dummy.dropped_by_deck())
        .collect();
    let title = format!(
        "Ci/Cf array of {} um square units, {} for Cf and {} for Ci",
        caps.unit_side_um, caps.cf_units, caps.ci_units
    );
    subcircuit(CELL_NAME, &CAPS_PORTS, &title, &devices, &dummies)
}

// INPUT PAIR
/// M1 and M2 of the input pair, each with the total width of its fingers.
pub fn pair_devices(design: &Design) -> [Device; 2] {
    let m1 = &design.devices.m1;
    PairDevice::BOTH.map(|device| {
        Device::mos(device.name(), [device.drain(), device.gate(), TAIL, TAIL], HV_PMOS, m1.width_um(), m1.length_um)
    })
}

/// The input pair with the dummy fingers that its floorplan keeps, each as an M line of one
/// finger's width.
pub fn pair_subcircuit(design: &Design, kept_dummies: &[Device]) -> Result<String, LvsError> {
    subcircuit(
        PAIR_CELL,
        &PAIR_PORTS,
        "common-centroid input pair in its guard rings",
        &pair_devices(design),
        kept_dummies,
    )
}

// OP-AMP
/// Rz as one R line for each drawn segment in series, with its body on VSS, and each Cc unit as
/// a C line with its top plate on ZERO.
pub fn compensation_devices(design: &Design) -> Result<Vec<Device>, LvsError> {
    let lengths = compensation::segment_lengths(design)?;
    let count = lengths.len();
    let mut devices: Vec<Device> = lengths
        .iter()
        .enumerate()
        .map(|(index, length)| {
            let (near, far) = (compensation::node(index, count), compensation::node(index + 1, count));
            Device::resistor(
                &format!("R{}", index + 1),
                [&near, &far, GROUND_NET],
                HIGH_RESISTOR,
                design.compensation.rz_width_um,
                *length as f64 / 1000.0,
            )
        })
        .collect();
    let side = design.caps.unit_side_um;
    devices.extend((1..=design.compensation.cc_units).map(|index| Device::mim(&format!("CC{index}"), ZERO, OUT, side)));
    Ok(devices)
}

/// The op-amp's devices outside the pair. Each row-end dummy of its MOS rows has all four
/// terminals on one net (VSS in the NMOS rows, VDD in the bias row), so none is kept.
pub fn opamp_devices(design: &Design) -> Result<Vec<Device>, LvsError> {
    let mut devices: Vec<Device> = opamp_transistors(design)
        .into_iter()
        .map(|(name, nets, model, device)| Device::mos(name, nets, model, device.width_um(), device.length_um))
        .collect();
    devices.extend(compensation_devices(design)?);
    Ok(devices)
}

/// preamp_pair, then preamp_opamp, which calls it.
pub fn opamp_subcircuit(design: &Design) -> Result<String, LvsError> {
    let pair = pair_subcircuit(design, &pair_dummies(design)?)?;
    let calls = [format!("XPAIR {} {PAIR_CELL}", PAIR_PORTS.join(" "))];
    let opamp = subcircuit_with_cells(
        OPAMP_CELL,
        &OPAMP_PORTS,
        "two-stage Miller op-amp with nulling resistor",
        &calls,
        &opamp_devices(design)?,
        &[],
    )?;
    Ok(format!("{pair}\n{opamp}"))
}

// PSEUDORESISTOR AND RESET PATH
/// MP1, MP2, the chain and the switch, each one finger. These strips cannot end on their bulk net,
/// so they have no dummies (DR13).
pub fn pseudo_subcircuit(design: &Design) -> Result<String, LvsError> {
    let devices: Vec<Device> = pseudo_transistors(design)
        .iter()
        .map(|(name, nets, model, device)| {
            let nets = [nets[0].as_str(), nets[1].as_str(), nets[2].as_str(), nets[3].as_str()];
            Device::mos(name, nets, model, device.width_um(), device.length_um)
        })
        .collect();
    subcircuit(PSEUDO_CELL, &PSEUDO_PORTS, "pseudoresistor pair across Cf, with the reset path", &devices, &[])
}

// WHOLE BLOCK
/// The three cells, then preamp, which calls them as the layout places them. The block adds no
/// device of its own.
pub fn preamp_subcircuit(design: &Design) -> Result<String, LvsError> {
    let calls = [
        format!("XOPAMP {} {OPAMP_CELL}", OPAMP_PORTS.join(" ")),
        format!("XCAPS {} {CELL_NAME}", CAPS_PORTS.join(" ")),
        format!("XPSEUDO {} {PSEUDO_CELL}", PSEUDO_PORTS.join(" ")),
    ];
    let top = subcircuit_with_cells(TOP_CELL, &TOP_PORTS, "hydrophone preamplifier, gain Ci/Cf", &calls, &[], &[])?;
    Ok([caps_subcircuit(&design.caps)?, opamp_subcircuit(design)?, pseudo_subcircuit(design)?, top].join("\n"))
}

// CELLS WITH A LAYOUT
/// The LVS netlist of every cell that has a layout.
pub fn netlists(design: &Design) -> Result<Vec<(&'static str, String)>, LvsError> {
    Ok(vec![
        (CELL_NAME, caps_subcircuit(&design.caps)?),
        (PAIR_CELL, pair_subcircuit(design, &pair_dummies(design)?)?),
        (OPAMP_CELL, opamp_subcircuit(design)?),
        (PSEUDO_CELL, pseudo_subcircuit(design)?),
        (TOP_CELL, preamp_subcircuit(design)?),
    ])
}

/// The pair's dummies whose four nets are not all one, which the kit's deck keeps.
pub fn pair_dummies(design: &Design) -> Result<Vec<Device>, LvsError> {
    let plan = PairPlan::new(design).map_err(LvsError::Pair)?;
    Ok(plan_dummies(&plan))
}

/// The kept dummies of a plan as element lines, each one finger of the plan's device.
pub fn plan_dummies(plan: &PairPlan) -> Vec<Device> {
    let device = &plan.device;
    plan.lvs_dummies()
        .into_iter()
        .enumerate()
        .map(|(index, (_, dummy))| {
            let nets = &dummy.nets;
            Device::mos(
                &format!("MD{}", index + 1),
                [&nets.drain, &nets.gate, &nets.source, &nets.bulk],
                HV_PMOS,
                device.finger_width_um,
                device.length_um,
            )
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::EXAMPLE;
    use crate::netlist::tests::folded;
    use crate::kit::{HIGH_RESISTOR, HV_NMOS};

    fn example() -> Design {
        Design::parse(EXAMPLE).unwrap()
    }

    fn lines_starting<'a>(text: &'a str, prefix: &str) -> Vec<&'a str> {
        text.lines().filter(|line| line.starts_with(prefix)).collect()
    }

    #[test]
    fn caps_has_every_active_unit_as_a_c_line() {
        let caps = CapArray {
            unit_side_um: 13.6,
            cf_units: 1,
            ci_units: 100,
        };
        let text = caps_subcircuit(&caps).unwrap();
        assert!(text.contains(".subckt preamp_caps INM IN OUT VSS\n"), "{text}");
        assert!(text.contains("\nCF1 INM OUT cap_cmim w=13.6u l=13.6u\n"), "{text}");
        assert!(text.contains("\nCI100 INM IN cap_cmim w=13.6u l=13.6u\n"), "{text}");
        assert_eq!(lines_starting(&text, "CF").len(), 1);
        assert_eq!(lines_starting(&text, "CI").len(), 100);
        assert!(lines_starting(&text, "CD").is_empty(), "{text}");
        assert!(lines_starting(&text, "X").is_empty(), "{text}");
        assert!(!text.contains("* DUMMIES"), "{text}");
        assert!(text.ends_with(".ends preamp_caps\n"));
    }

    #[test]
    fn pair_lines_carry_the_total_width() {
        let text = pair_subcircuit(&example(), &[]).unwrap();
        assert!(
            text.contains(".subckt preamp_pair INM VREF MIRROR STAGE1 TAIL VSS\n"),
            "{text}"
        );
        assert!(
            text.contains("\nM1 MIRROR INM TAIL TAIL sg13_hv_pmos w=800u l=1u\n"),
            "{text}"
        );
        assert!(
            text.contains("\nM2 STAGE1 VREF TAIL TAIL sg13_hv_pmos w=800u l=1u\n"),
            "{text}"
        );
        assert!(!text.contains(" ng="), "{text}");
    }

    #[test]
    fn kept_dummy_is_written_after_the_devices() {
        let dummy = Device::mos("MD1", ["MIRROR", "MIRROR", "MIRROR", "TAIL"], HV_PMOS, 20.0, 1.0);
        let text = pair_subcircuit(&example(), &[dummy]).unwrap();
        let devices = text.find("* DEVICES\n").unwrap();
        let dummies = text
            .find("* DUMMIES\nMD1 MIRROR MIRROR MIRROR TAIL sg13_hv_pmos w=20u l=1u\n")
            .unwrap();
        assert!(devices < dummies, "{text}");
    }

    #[test]
    fn device_on_one_net_is_refused() {
        let dummy = Device::mos("MD1", ["TAIL", "TAIL", "TAIL", "TAIL"], HV_PMOS, 20.0, 1.0);
        assert_eq!(
            pair_subcircuit(&example(), &[dummy]),
            Err(LvsError::OneNet {
                name: "MD1".to_string(),
                net: "TAIL".to_string()
            })
        );
        let unit = Device::mim("CD1", "VSS", "VSS", 6.0);
        assert!(subcircuit("cell", &["VSS"], "one dummy", &[unit], &[]).is_err());
    }

    #[test]
    fn dropped_only_when_every_terminal_is_one_net() {
        let mos = |nets| Device::mos("M1", nets, HV_NMOS, 1.0, 1.0);
        assert!(mos(["VSS", "VSS", "VSS", "VSS"]).dropped_by_deck());
        assert!(!mos(["VSS", "VSS", "VSS", "TAIL"]).dropped_by_deck());
        assert!(!mos(["TAIL", "VSS", "VSS", "VSS"]).dropped_by_deck());
        assert!(Device::mim("C1", "VSS", "VSS", 6.0).dropped_by_deck());
        assert!(!Device::mim("C1", "INM", "VSS", 6.0).dropped_by_deck());
        assert!(!Device::mim("C1", "VSS", "INM", 6.0).dropped_by_deck());
    }

    #[test]
    fn resistor_is_an_r_line_with_its_body() {
        let resistor = Device::resistor("RZ", ["STAGE1", "ZERO", "VSS"], HIGH_RESISTOR, 1.0, 46.175);
        let text = subcircuit("cell", &["STAGE1", "ZERO", "VSS"], "one resistor", &[resistor], &[]).unwrap();
        assert!(text.contains("\nRZ STAGE1 ZERO VSS rhigh w=1u l=46.175u\n"), "{text}");
    }

    #[test]
    fn opamp_calls_the_pair_and_lists_its_own_devices() {
        let text = opamp_subcircuit(&folded(40.0)).unwrap();
        let pair = text.find(".subckt preamp_pair INM VREF MIRROR STAGE1 TAIL VSS\n").unwrap();
        let opamp = text.find(".subckt preamp_opamp VDD VSS VREF INM OUT IBIAS\n").unwrap();
        assert!(pair < opamp, "{text}");
        assert!(text.contains("\nXPAIR INM VREF MIRROR STAGE1 TAIL VSS preamp_pair\n"), "{text}");
        for line in [
            "M3 MIRROR MIRROR VSS VSS sg13_hv_nmos w=20u l=8u",
            "M4 STAGE1 MIRROR VSS VSS sg13_hv_nmos w=20u l=8u",
            "M5 TAIL IBIAS VDD VDD sg13_hv_pmos w=200u l=4u",
            "M6 OUT STAGE1 VSS VSS sg13_hv_nmos w=40u l=1u",
            "M7 OUT IBIAS VDD VDD sg13_hv_pmos w=150u l=4u",
            "M8 IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=4u",
            "R1 STAGE1 ZERO VSS rhigh w=1u l=40u",
            "CC1 ZERO OUT cap_cmim w=6u l=6u",
            "CC9 ZERO OUT cap_cmim w=6u l=6u",
        ] {
            assert!(text.contains(&format!("\n{line}\n")), "{line}\n{text}");
        }
        assert_eq!(lines_starting(&text, "M").len(), 2 + 6, "{text}");
        assert_eq!(lines_starting(&text, "CC").len(), 9, "{text}");
        assert_eq!(lines_starting(&text, "X").len(), 1, "{text}");
        assert!(!text.contains(" ng="), "{text}");
        assert!(text.ends_with(".ends preamp_opamp\n"));
    }

    #[test]
    fn folded_rz_is_r_lines_in_series_with_their_body() {
        let text = opamp_subcircuit(&folded(82.605)).unwrap();
        let resistors = lines_starting(&text, "R");
        assert_eq!(
            resistors,
            [
                "R1 STAGE1 RZ1 VSS rhigh w=1u l=41.305u",
                "R2 RZ1 ZERO VSS rhigh w=1u l=41.3u"
            ]
        );
        let total: i64 = resistors
            .iter()
            .map(|line| {
                assert_eq!(line.split_whitespace().count(), 7, "{line}");
                let field = line.split_whitespace().find(|field| field.starts_with("l=")).unwrap();
                let um: f64 = field.trim_start_matches("l=").trim_end_matches('u').parse().unwrap();
                (um * 1000.0).round() as i64
            })
            .sum();
        assert_eq!(total, 82_605);
        assert_eq!(lines_starting(&text, "R1 ")[0].split_whitespace().nth(3), Some("VSS"));
    }

    #[test]
    fn opamp_is_among_the_cells_with_a_layout() {
        let names: Vec<&str> = netlists(&folded(82.605)).unwrap().into_iter().map(|(name, _)| name).collect();
        assert_eq!(names, ["preamp_caps", "preamp_pair", "preamp_opamp", "preamp_pseudo", "preamp"]);
        let mut empty = folded(82.605);
        empty.compensation.cc_units = 0;
        assert_eq!(netlists(&empty), Err(LvsError::Compensation(CompensationError::NoUnits)));
    }

    #[test]
    fn block_calls_the_three_cells_defined_before_it() {
        let text = preamp_subcircuit(&folded(82.605)).unwrap();
        let top = text.find(".subckt preamp VDD VSS IN OUT VREF IBIAS RST\n").unwrap();
        for (call, cell) in [
            ("XOPAMP VDD VSS VREF INM OUT IBIAS preamp_opamp\n", ".subckt preamp_opamp "),
            ("XCAPS INM IN OUT VSS preamp_caps\n", ".subckt preamp_caps "),
            ("XPSEUDO INM OUT RST VDD VSS preamp_pseudo\n", ".subckt preamp_pseudo "),
        ] {
            assert!(text[top..].contains(call), "{call}");
            assert!(text.find(cell).unwrap() < top, "{cell}");
        }
        assert_eq!(text.matches(".subckt preamp_pair ").count(), 1);
        assert!(!text[top..].lines().any(|line| line.starts_with('M') || line.starts_with('C')));
    }

    #[test]
    fn wrong_letter_or_terminal_count_is_refused() {
        let misnamed = Device::mos("XM1", ["D", "G", "S", "B"], HV_PMOS, 1.0, 1.0);
        assert!(matches!(
            subcircuit("cell", &[], "", &[misnamed], &[]),
            Err(LvsError::Name { .. })
        ));
        let mut short = Device::mos("M1", ["D", "G", "S", "B"], HV_PMOS, 1.0, 1.0);
        short.nets.pop();
        assert!(matches!(
            subcircuit("cell", &[], "", &[short], &[]),
            Err(LvsError::Terminals { .. })
        ));
    }

    #[test]
    fn width_has_no_binary_noise() {
        let device = Device::mos("M1", ["D", "G", "S", "B"], HV_PMOS, 0.1 + 0.2, 0.45);
        assert_eq!(device.line(), "M1 D G S B sg13_hv_pmos w=0.3u l=0.45u");
    }
}
