pub mod lvs;
pub mod parasitics;

use std::fmt::{self, Write};

use crate::design::{CapArray, Design, Mos};
use crate::floorplan::array::{Floorplan, LayoutError, Role, CELL_NAME, CF_NET, CI_NET, GROUND_NET, TOP_NET};
use crate::floorplan::compensation::{self, CompensationError, OUT, ZERO};
use crate::floorplan::pair::{Device as PairDevice, TAIL};
use crate::floorplan::pseudo::chain_link;
use crate::kit::{HIGH_RESISTOR, HV_NMOS, HV_PMOS, MIM_DEVICE};

pub const CAPS_PORTS: [&str; 4] = [TOP_NET, CI_NET, CF_NET, GROUND_NET];

pub const TOP_CELL: &str = "preamp";
pub const OPAMP_CELL: &str = "preamp_opamp";
pub const PSEUDO_CELL: &str = "preamp_pseudo";
pub const PAIR_CELL: &str = crate::floorplan::pair::CELL_NAME;
pub const TOP_PORTS: [&str; 7] = ["VDD", "VSS", "IN", "OUT", "VREF", "IBIAS", "RST"];
pub const OPAMP_PORTS: [&str; 6] = ["VDD", "VSS", "VREF", "INM", "OUT", "IBIAS"];
pub const PSEUDO_PORTS: [&str; 5] = ["INM", "OUT", "RST", "VDD", "VSS"];
pub const PAIR_PORTS: [&str; 6] = crate::floorplan::pair::PORTS;

const WRITTEN_BY: &str = "* written by sulgm netlist from the design file";

#[derive(Debug, PartialEq)]
pub enum NetlistError {
    Layout(LayoutError),
    Compensation(CompensationError),
}

impl fmt::Display for NetlistError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            NetlistError::Layout(error) => write!(formatter, "{error}"),
            NetlistError::Compensation(error) => write!(formatter, "{error}"),
        }
    }
}

impl std::error::Error for NetlistError {}

impl From<LayoutError> for NetlistError {
    fn from(error: LayoutError) -> NetlistError {
        NetlistError::Layout(error)
    }
}

impl From<CompensationError> for NetlistError {
    fn from(error: CompensationError) -> NetlistError {
        NetlistError::Compensation(error)
    }
}

/// The op-amp's transistors outside the pair, each with its name, its nets D G S B and its model,
/// for both netlists of the op-amp.
pub fn opamp_transistors(design: &Design) -> [(&'static str, [&'static str; 4], &'static str, Mos); 6] {
    let devices = &design.devices;
    [
        ("M3", ["MIRROR", "MIRROR", "VSS", "VSS"], HV_NMOS, devices.m3),
        ("M4", ["STAGE1", "MIRROR", "VSS", "VSS"], HV_NMOS, devices.m3),
        ("M5", ["TAIL", "IBIAS", "VDD", "VDD"], HV_PMOS, devices.m5),
        ("M6", ["OUT", "STAGE1", "VSS", "VSS"], HV_NMOS, devices.m6),
        ("M7", ["OUT", "IBIAS", "VDD", "VDD"], HV_PMOS, devices.m7),
        ("M8", ["IBIAS", "IBIAS", "VDD", "VDD"], HV_PMOS, devices.m8),
    ]
}

fn mos_line(name: &str, terminals: [&str; 4], model: &str, device: &Mos) -> String {
    format!(
        "{name} {} {model} w={}u l={}u ng={}",
        terminals.join(" "),
        round_um(device.width_um()),
        device.length_um,
        device.fingers
    )
}

/// A width in um without the binary noise of a product, such as 0.30000000000000004.
fn round_um(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

/// The two-stage Miller op-amp. INM drives M1, whose drain carries the diode M3, so INM is the
/// inverting input through the inverting second stage.
pub fn opamp_subcircuit(design: &Design) -> Result<String, CompensationError> {
    let transistor = |name: &str| {
        let (_, nets, model, device) = opamp_transistors(design)
            .into_iter()
            .find(|(own, ..)| *own == name)
            .expect("every op-amp transistor has a row");
        mos_line(&format!("X{name}"), nets, model, &device)
    };
    let mut text = String::new();
    writeln!(text, "* two-stage Miller op-amp with nulling resistor").unwrap();
    writeln!(text, "{WRITTEN_BY}").unwrap();
    writeln!(text).unwrap();
    writeln!(text, ".subckt {OPAMP_CELL} {}", OPAMP_PORTS.join(" ")).unwrap();
    writeln!(text, "* INPUT PAIR").unwrap();
    writeln!(text, "XPAIR {} {PAIR_CELL}", PAIR_PORTS.join(" ")).unwrap();
    writeln!(text, "* MIRROR LOAD").unwrap();
    for name in ["M3", "M4"] {
        writeln!(text, "{}", transistor(name)).unwrap();
    }
    writeln!(text, "* BIAS FAMILY").unwrap();
    for name in ["M8", "M5", "M7"] {
        writeln!(text, "{}", transistor(name)).unwrap();
    }
    writeln!(text, "* SECOND STAGE").unwrap();
    writeln!(text, "{}", transistor("M6")).unwrap();
    writeln!(text, "* COMPENSATION, BOTTOM PLATES ON OUT").unwrap();
    for line in compensation_lines(design)? {
        writeln!(text, "{line}").unwrap();
    }
    writeln!(text, ".ends {OPAMP_CELL}").unwrap();
    Ok(text)
}

/// Rz and Cc as the block draws them. A folded Rz is one rhigh for each segment in series from
/// STAGE1 to ZERO, because each segment brings its own two heads. A straight Rz is one XRZ.
pub fn compensation_lines(design: &Design) -> Result<Vec<String>, CompensationError> {
    let lengths = compensation::segment_lengths(design)?;
    let count = lengths.len();
    let width = design.compensation.rz_width_um;
    let mut lines: Vec<String> = lengths
        .iter()
        .enumerate()
        .map(|(index, length)| {
            let name = if count == 1 {
                "XRZ".to_string()
            } else {
                format!("XRZ{}", index + 1)
            };
            format!(
                "{name} {} {} VSS {HIGH_RESISTOR} w={width}u l={}u",
                compensation::node(index, count),
                compensation::node(index + 1, count),
                round_um(*length as f64 / 1000.0)
            )
        })
        .collect();
    let side = design.caps.unit_side_um;
    for index in 1..=design.compensation.cc_units {
        lines.push(format!("XCC{index} {ZERO} {OUT} {MIM_DEVICE} w={side}u l={side}u"));
    }
    Ok(lines)
}

/// M1 and M2 in their N-well on the common source. VSS is the p+ ring around the well, which
/// no device of the schematic touches.
pub fn pair_subcircuit(design: &Design) -> String {
    let m1 = &design.devices.m1;
    let mut text = String::new();
    writeln!(text, "* common-centroid input pair in its guard rings").unwrap();
    writeln!(text, "{WRITTEN_BY}").unwrap();
    writeln!(text).unwrap();
    writeln!(text, ".subckt {PAIR_CELL} {}", PAIR_PORTS.join(" ")).unwrap();
    for device in PairDevice::BOTH {
        let name = format!("X{}", device.name());
        writeln!(text, "{}", mos_line(&name, [device.drain(), device.gate(), TAIL, TAIL], HV_PMOS, m1)).unwrap();
    }
    writeln!(text, ".ends {PAIR_CELL}").unwrap();
    text
}

/// The cell's transistors, each with its name, its nets D G S B, its model and its size, for both
/// netlists of preamp_pseudo. MP1 and MP2 are back to back, each with its gate and drain on the
/// middle node and its N-well on its source. The chain runs from OUT with its gates on VSS and its
/// well on VDD, and the switch joins its far end to INM while RST is high.
pub fn pseudo_transistors(design: &Design) -> Vec<(String, [String; 4], &'static str, Mos)> {
    let pair = Mos {
        finger_width_um: design.pseudoresistor.width_um,
        fingers: 1,
        length_um: design.pseudoresistor.length_um,
    };
    let reset = &design.reset;
    let nets = |names: [&str; 4]| names.map(str::to_string);
    let mut transistors = vec![
        ("MP1".to_string(), nets(["MIDDLE", "MIDDLE", "INM", "INM"]), HV_PMOS, pair),
        ("MP2".to_string(), nets(["MIDDLE", "MIDDLE", "OUT", "OUT"]), HV_PMOS, pair),
    ];
    for index in 1..=reset.chain_devices {
        let (drain, source) = (chain_link(index - 1, reset.chain_devices), chain_link(index, reset.chain_devices));
        transistors.push((
            format!("MR{index}"),
            [drain, "VSS".to_string(), source, "VDD".to_string()],
            HV_PMOS,
            reset.chain_device(),
        ));
    }
    transistors.push(("MS".to_string(), nets(["RESET", "RST", "INM", "VSS"]), HV_NMOS, reset.switch()));
    transistors
}

/// The pseudoresistor pair and the reset path beside it.
pub fn pseudo_subcircuit(design: &Design) -> String {
    let mut text = String::new();
    writeln!(text, "* pseudoresistor pair across Cf, with the reset path").unwrap();
    writeln!(text, "{WRITTEN_BY}").unwrap();
    writeln!(text).unwrap();
    writeln!(text, ".subckt {PSEUDO_CELL} {}", PSEUDO_PORTS.join(" ")).unwrap();
    for (name, nets, model, device) in pseudo_transistors(design) {
        let heading = match name.as_str() {
            "MP1" => Some("PSEUDORESISTOR"),
            "MR1" => Some("RESET CHAIN, ALWAYS ON"),
            "MS" => Some("RESET SWITCH"),
            _ => None,
        };
        if let Some(heading) = heading {
            writeln!(text, "* {heading}").unwrap();
        }
        let terminals = [nets[0].as_str(), nets[1].as_str(), nets[2].as_str(), nets[3].as_str()];
        writeln!(text, "{}", mos_line(&format!("X{name}"), terminals, model, &device)).unwrap();
    }
    writeln!(text, ".ends {PSEUDO_CELL}").unwrap();
    text
}

/// The top cell alone. The summing node INM is an inner net of it.
pub fn top_subcircuit() -> String {
    let mut text = String::new();
    writeln!(text, "* hydrophone preamplifier, gain Ci/Cf").unwrap();
    writeln!(text, "{WRITTEN_BY}").unwrap();
    writeln!(text).unwrap();
    writeln!(text, ".subckt {TOP_CELL} {}", TOP_PORTS.join(" ")).unwrap();
    writeln!(text, "XOPAMP {} {OPAMP_CELL}", OPAMP_PORTS.join(" ")).unwrap();
    writeln!(text, "XCAPS {} {CELL_NAME}", CAPS_PORTS.join(" ")).unwrap();
    writeln!(text, "XPSEUDO {} {PSEUDO_CELL}", PSEUDO_PORTS.join(" ")).unwrap();
    writeln!(text, ".ends {TOP_CELL}").unwrap();
    text
}

/// The whole block in one file: the top cell and the three cells below it.
pub fn preamp_netlist(design: &Design) -> Result<String, NetlistError> {
    Ok([
        top_subcircuit(),
        opamp_subcircuit(design)?,
        pair_subcircuit(design),
        caps_subcircuit(&design.caps)?,
        pseudo_subcircuit(design),
    ]
    .join("\n"))
}

/// The array's schematic, one cap_cmim instance for each unit that the tiler draws.
/// Each unit is its own instance rather than one instance with m, and the top plate comes first.
pub fn caps_subcircuit(caps: &CapArray) -> Result<String, LayoutError> {
    let plan = Floorplan::new(caps.cf_units, caps.ci_units)?;
    let side = format!("{}u", caps.unit_side_um);
    let mut text = String::new();
    writeln!(
        text,
        "* Ci/Cf array of {} um square units, {} for Cf and {} for Ci",
        caps.unit_side_um, caps.cf_units, caps.ci_units
    )
    .unwrap();
    writeln!(text, "* written by sulgm netlist from the design file").unwrap();
    writeln!(text).unwrap();
    writeln!(text, ".subckt {CELL_NAME} {}", CAPS_PORTS.join(" ")).unwrap();
    for (role, prefix) in [(Role::Cf, "XCF"), (Role::Ci, "XCI"), (Role::Dummy, "XCD")] {
        for index in 1..=plan.count(role) {
            writeln!(
                text,
                "{prefix}{index} {} {} {MIM_DEVICE} w={side} l={side}",
                role.top_net(),
                role.bottom_net()
            )
            .unwrap();
        }
    }
    writeln!(text, ".ends {CELL_NAME}").unwrap();
    Ok(text)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::design::EXAMPLE;

    fn example() -> Design {
        Design::parse(EXAMPLE).unwrap()
    }

    fn instances<'a>(text: &'a str, prefix: &str) -> Vec<&'a str> {
        text.lines().filter(|line| line.starts_with(prefix)).collect()
    }

    #[test]
    fn opamp_has_every_device_once() {
        let text = opamp_subcircuit(&example()).unwrap();
        assert!(text.contains(".subckt preamp_opamp VDD VSS VREF INM OUT IBIAS\n"));
        assert!(text.contains("XPAIR INM VREF MIRROR STAGE1 TAIL VSS preamp_pair\n"));
        assert!(text.contains("XM3 MIRROR MIRROR VSS VSS sg13_hv_nmos w=20u l=8u ng=4\n"));
        assert!(text.contains("XM5 TAIL IBIAS VDD VDD sg13_hv_pmos w=200u l=4u ng=40\n"));
        assert!(text.contains("XM7 OUT IBIAS VDD VDD sg13_hv_pmos w=150u l=4u ng=30\n"));
        assert!(text.contains("XM8 IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=4u ng=2\n"));
        assert!(text.contains("XM6 OUT STAGE1 VSS VSS sg13_hv_nmos w=40u l=1u ng=2\n"));
        assert!(text.contains("XRZ STAGE1 ZERO VSS rhigh w=1u l=14u\n"));
        assert_eq!(instances(&text, "XCC").len(), 3);
        assert!(text.contains("XCC3 ZERO OUT cap_cmim w=13.6u l=13.6u\n"));
        assert_eq!(instances(&text, "XM").len(), 6);
        assert!(!text.contains(" m="));
    }

    /// The worked example with the nine 6 um Cc units and an Rz of the given length.
    pub(crate) fn folded(length_um: f64) -> Design {
        let mut design = example();
        design.caps.unit_side_um = 6.0;
        design.compensation.cc_units = 9;
        design.compensation.rz_length_um = length_um;
        design
    }

    /// Lengths in nm of the rhigh lines of a netlist, read back from their l= fields.
    fn resistor_lengths_nm(text: &str) -> Vec<i64> {
        instances(text, "XRZ")
            .iter()
            .map(|line| {
                let field = line.split_whitespace().find(|field| field.starts_with("l=")).unwrap();
                let um: f64 = field.trim_start_matches("l=").trim_end_matches('u').parse().unwrap();
                (um * 1000.0).round() as i64
            })
            .collect()
    }

    #[test]
    fn straight_rz_stays_one_instance() {
        let text = opamp_subcircuit(&folded(40.0)).unwrap();
        assert!(text.contains("\nXRZ STAGE1 ZERO VSS rhigh w=1u l=40u\n"), "{text}");
        assert_eq!(instances(&text, "XRZ").len(), 1);
        assert!(text.contains("\nXCC9 ZERO OUT cap_cmim w=6u l=6u\n"), "{text}");
    }

    #[test]
    fn folded_rz_is_one_instance_per_segment_in_series() {
        let text = opamp_subcircuit(&folded(82.605)).unwrap();
        assert!(text.contains("\nXRZ1 STAGE1 RZ1 VSS rhigh w=1u l=41.305u\n"), "{text}");
        assert!(text.contains("\nXRZ2 RZ1 ZERO VSS rhigh w=1u l=41.3u\n"), "{text}");
        assert_eq!(resistor_lengths_nm(&text), [41_305, 41_300]);
        let text = opamp_subcircuit(&folded(150.005)).unwrap();
        assert!(text.contains("\nXRZ1 STAGE1 RZ1 VSS rhigh w=1u l=50.005u\n"), "{text}");
        assert!(text.contains("\nXRZ2 RZ1 RZ2 VSS rhigh w=1u l=50u\n"), "{text}");
        assert!(text.contains("\nXRZ3 RZ2 ZERO VSS rhigh w=1u l=50u\n"), "{text}");
        assert_eq!(resistor_lengths_nm(&text).iter().sum::<i64>(), 150_005);
        assert!(!text.contains(" m="));
    }

    #[test]
    fn compensation_that_cannot_be_drawn_is_refused() {
        let mut design = folded(82.605);
        design.compensation.cc_units = 0;
        assert_eq!(opamp_subcircuit(&design), Err(CompensationError::NoUnits));
        assert!(preamp_netlist(&design).is_err());
    }

    #[test]
    fn pair_has_both_input_devices() {
        let text = pair_subcircuit(&example());
        assert!(text.contains(".subckt preamp_pair INM VREF MIRROR STAGE1 TAIL VSS\n"));
        assert!(text.contains("XM1 MIRROR INM TAIL TAIL sg13_hv_pmos w=800u l=1u ng=40\n"));
        assert!(text.contains("XM2 STAGE1 VREF TAIL TAIL sg13_hv_pmos w=800u l=1u ng=40\n"));
        assert_eq!(instances(&text, "XM").len(), 2);
        assert!(!text.contains(" m="));
    }

    #[test]
    fn pseudoresistor_is_back_to_back() {
        let text = pseudo_subcircuit(&example());
        assert!(text.contains(".subckt preamp_pseudo INM OUT RST VDD VSS\n"));
        assert!(text.contains("XMP1 MIDDLE MIDDLE INM INM sg13_hv_pmos w=1u l=1u ng=1\n"));
        assert!(text.contains("XMP2 MIDDLE MIDDLE OUT OUT sg13_hv_pmos w=1u l=1u ng=1\n"));
    }

    #[test]
    fn reset_chain_runs_from_out_to_the_switch() {
        let text = pseudo_subcircuit(&example());
        assert!(text.contains("XMR1 OUT VSS CHAIN1 VDD sg13_hv_pmos w=0.3u l=50u ng=1\n"));
        assert!(text.contains("XMR2 CHAIN1 VSS CHAIN2 VDD sg13_hv_pmos w=0.3u l=50u ng=1\n"));
        assert!(text.contains("XMR4 CHAIN3 VSS RESET VDD sg13_hv_pmos w=0.3u l=50u ng=1\n"));
        assert_eq!(instances(&text, "XMR").len(), 4);
        assert!(text.contains("XMS RESET RST INM VSS sg13_hv_nmos w=0.3u l=0.45u ng=1\n"));
        let mut design = example();
        design.reset.chain_devices = 1;
        let text = pseudo_subcircuit(&design);
        assert!(text.contains("XMR1 OUT VSS RESET VDD sg13_hv_pmos"), "{text}");
        assert_eq!(instances(&text, "XMR").len(), 1);
    }

    #[test]
    fn top_joins_the_cells_on_their_ports() {
        let text = preamp_netlist(&example()).unwrap();
        assert!(text.starts_with("* hydrophone preamplifier"));
        assert!(text.contains(".subckt preamp VDD VSS IN OUT VREF IBIAS RST\n"));
        assert!(text.contains("XOPAMP VDD VSS VREF INM OUT IBIAS preamp_opamp\n"));
        assert!(text.contains("XCAPS INM IN OUT VSS preamp_caps\n"));
        assert!(text.contains("XPSEUDO INM OUT RST VDD VSS preamp_pseudo\n"));
        for cell in ["preamp", "preamp_opamp", "preamp_pair", "preamp_caps", "preamp_pseudo"] {
            assert_eq!(text.matches(&format!(".subckt {cell} ")).count(), 1, "{cell}");
            assert_eq!(text.matches(&format!(".ends {cell}\n")).count(), 1, "{cell}");
        }
        assert!(!text.contains(" m="));
    }

    #[test]
    fn one_instance_per_unit_and_no_multiplier() {
        let caps = CapArray {
            unit_side_um: 13.6,
            cf_units: 1,
            ci_units: 100,
        };
        let text = caps_subcircuit(&caps).unwrap();
        assert!(text.contains(".subckt preamp_caps INM IN OUT VSS"));
        assert_eq!(text.lines().filter(|line| line.starts_with("XCF")).count(), 1);
        assert_eq!(text.lines().filter(|line| line.starts_with("XCI")).count(), 100);
        assert_eq!(text.lines().filter(|line| line.starts_with("XCD")).count(), 68);
        assert!(text.contains("XCF1 INM OUT cap_cmim w=13.6u l=13.6u"));
        assert!(text.contains("XCI100 INM IN cap_cmim"));
        assert!(text.contains("XCD1 VSS VSS cap_cmim"));
        assert!(!text.contains(" m="));
    }
}
