use std::fmt;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::kit::{self, rules, Flavour};

/// Widest finger that the device tables hold for. A single 37 um sg13_hv_nmos finger carries 8.7%
/// less current per um than the 10 um table, and a 20 um finger stays within 1.4%.
pub const FINGER_WIDTH_MAX_UM: f64 = 20.0;

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub caps: CapArray,
    pub devices: Devices,
    pub compensation: Compensation,
    pub pseudoresistor: Pseudoresistor,
    pub reset: Reset,
    /// The op-amp's input flavour. It is never read from a design file, since only the optimiser's
    /// comparison of finding DR11 builds an NMOS input, and it stays in memory.
    #[serde(skip)]
    pub input: InputFlavour,
    /// The figures that sulgm size predicted for each specification row, kept for the reader.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub predicted: Vec<PredictedRow>,
}

/// Flavour of the input pair, the tail and the bias family. The mirror and the second stage take
/// the other flavour.
#[derive(Clone, Copy, Debug, Default, Deserialize, Serialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum InputFlavour {
    #[default]
    Pmos,
    Nmos,
}

impl InputFlavour {
    pub fn is_pmos(&self) -> bool {
        *self == InputFlavour::Pmos
    }

    pub fn flavour(self) -> Flavour {
        match self {
            InputFlavour::Pmos => Flavour::Pmos,
            InputFlavour::Nmos => Flavour::Nmos,
        }
    }
}

/// One specification row as sulgm size predicted it: the worst figure over the corners, the
/// corner that gave it and the figure at every corner.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PredictedRow {
    pub row: String,
    pub figure: String,
    pub worst: f64,
    pub binding_corner: String,
    pub corners: Vec<String>,
    pub values: Vec<f64>,
}

/// The op-amp's transistors. M2 repeats M1 and M4 repeats M3.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub m1: Mos,
    pub m3: Mos,
    pub m5: Mos,
    pub m6: Mos,
    pub m7: Mos,
    pub m8: Mos,
}

/// A transistor of equal fingers. The total width is finger_width_um times fingers.
#[derive(Clone, Copy, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Mos {
    pub finger_width_um: f64,
    pub fingers: u32,
    pub length_um: f64,
}

/// Miller capacitor Cc of array units in series with the rhigh nulling resistor Rz.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Compensation {
    pub cc_units: u32,
    pub rz_width_um: f64,
    pub rz_length_um: f64,
}

/// MP1 and MP2, two equal diode-connected hv PMOS in series between INM and OUT.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Pseudoresistor {
    pub width_um: f64,
    pub length_um: f64,
}

/// The reset path MR across Cf. A chain of long, narrow hv PMOS runs from OUT with its gates on
/// VSS, so that it is always on, and one small hv NMOS switch, the only device that RST drives,
/// joins its far end to INM (reset path note, rule 1).
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Reset {
    pub chain_devices: u32,
    pub chain_width_um: f64,
    pub chain_length_um: f64,
    pub switch_width_um: f64,
    pub switch_length_um: f64,
}

/// The device roles of the plan, with their flavour and the device that each names.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    InputPair,
    Mirror,
    Tail,
    SecondStage,
    CurrentSource,
    BiasDiode,
}

impl Role {
    /// Flavour of the role in the chosen PMOS-input op-amp.
    pub fn flavour(self) -> Flavour {
        self.flavour_for(InputFlavour::Pmos)
    }

    pub fn flavour_for(self, input: InputFlavour) -> Flavour {
        let same = input.flavour();
        match self {
            Role::Mirror | Role::SecondStage => match same {
                Flavour::Pmos => Flavour::Nmos,
                Flavour::Nmos => Flavour::Pmos,
            },
            _ => same,
        }
    }

    pub const ALL: [Role; 6] = [
        Role::InputPair,
        Role::Mirror,
        Role::Tail,
        Role::SecondStage,
        Role::CurrentSource,
        Role::BiasDiode,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Role::InputPair => "M1",
            Role::Mirror => "M3",
            Role::Tail => "M5",
            Role::SecondStage => "M6",
            Role::CurrentSource => "M7",
            Role::BiasDiode => "M8",
        }
    }
}

/// The Ci/Cf array: square cap_cmim units of one size.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CapArray {
    pub unit_side_um: f64,
    pub cf_units: u32,
    pub ci_units: u32,
}

#[derive(Debug)]
pub enum DesignError {
    Read(String, std::io::Error),
    Parse(String, String),
    Invalid(String),
}

impl fmt::Display for DesignError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            DesignError::Read(path, error) => write!(formatter, "cannot read design file {path}: {error}"),
            DesignError::Parse(path, error) => write!(formatter, "design file {path} is not valid: {error}"),
            DesignError::Invalid(reason) => write!(formatter, "design is not valid: {reason}"),
        }
    }
}

impl std::error::Error for DesignError {}

impl Design {
    pub fn flavour(&self, role: Role) -> Flavour {
        role.flavour_for(self.input)
    }

    pub fn load(path: &Path) -> Result<Design, DesignError> {
        let name = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|error| DesignError::Read(name.clone(), error))?;
        Design::parse(&text).map_err(|error| match error {
            DesignError::Parse(_, reason) => DesignError::Parse(name, reason),
            other => other,
        })
    }

    pub fn parse(text: &str) -> Result<Design, DesignError> {
        let design: Design =
            toml::from_str(text).map_err(|error| DesignError::Parse(String::new(), error.to_string()))?;
        design.validate()?;
        Ok(design)
    }

    pub fn validate(&self) -> Result<(), DesignError> {
        self.caps.validate()?;
        self.devices.validate(self.input)?;
        self.compensation.validate()?;
        self.pseudoresistor.validate()?;
        self.reset.validate()
    }
}

/// A length in um as whole nanometres on the kit's grid, or None.
fn on_grid_nm(value_um: f64) -> Option<i64> {
    let nm = (value_um * 1000.0).round();
    if !value_um.is_finite() || (nm - value_um * 1000.0).abs() > 1e-6 || !rules::on_grid(nm as i64) {
        return None;
    }
    Some(nm as i64)
}

fn least_length_nm(flavour: Flavour) -> i64 {
    match flavour {
        Flavour::Nmos => rules::GAT_A3_HV_NMOS_LENGTH,
        Flavour::Pmos => rules::GAT_A4_HV_PMOS_LENGTH,
    }
}

impl Mos {
    pub fn width_um(&self) -> f64 {
        self.finger_width_um * self.fingers as f64
    }

    pub fn gate_area_um2(&self) -> f64 {
        self.width_um() * self.length_um
    }

    fn validate(&self, name: &str, flavour: Flavour) -> Result<(), DesignError> {
        let invalid = |reason: String| Err(DesignError::Invalid(format!("{name}: {reason}")));
        let (Some(finger), Some(length)) = (on_grid_nm(self.finger_width_um), on_grid_nm(self.length_um)) else {
            return invalid(format!("finger width and length must be positive multiples of {} nm", rules::GRID));
        };
        if finger <= 0 || self.fingers == 0 {
            return invalid("needs at least one finger of positive width".to_string());
        }
        if self.finger_width_um > FINGER_WIDTH_MAX_UM {
            return invalid(format!(
                "finger of {} um is wider than the {FINGER_WIDTH_MAX_UM} um for which the device tables hold",
                self.finger_width_um
            ));
        }
        let least = least_length_nm(flavour);
        if length < least {
            return invalid(format!(
                "length {} um is below the {} um of a {}",
                self.length_um,
                least as f64 / 1000.0,
                flavour.device()
            ));
        }
        Ok(())
    }
}

impl Devices {
    pub fn device(&self, role: Role) -> &Mos {
        match role {
            Role::InputPair => &self.m1,
            Role::Mirror => &self.m3,
            Role::Tail => &self.m5,
            Role::SecondStage => &self.m6,
            Role::CurrentSource => &self.m7,
            Role::BiasDiode => &self.m8,
        }
    }

    /// Every device of its role, then the bias family of finding DR4. M8's gate voltage sets the
    /// current per square of M5 and M7, so the three share one length and one finger, and M5 and
    /// M7 have whole multiples of M8's fingers.
    pub fn validate(&self, input: InputFlavour) -> Result<(), DesignError> {
        for role in Role::ALL {
            let device = self.device(role);
            device.validate(role.name(), role.flavour_for(input))?;
            if device.fingers % 2 == 1 {
                return Err(DesignError::Invalid(format!(
                    "{} has {} fingers, but every op-amp device is drawn in two-finger units with the source outward, \
                     so its finger count must be even (DR13)",
                    role.name(),
                    device.fingers
                )));
            }
        }
        let diode = &self.m8;
        for role in [Role::Tail, Role::CurrentSource] {
            let device = self.device(role);
            let name = role.name();
            if device.length_um != diode.length_um {
                return Err(DesignError::Invalid(format!(
                    "{name} has length {} um and M8 {} um, but the bias family M5, M7 and M8 shares one length (DR4)",
                    device.length_um, diode.length_um
                )));
            }
            if device.finger_width_um != diode.finger_width_um {
                return Err(DesignError::Invalid(format!(
                    "{name} has fingers of {} um and M8 of {} um, but the bias family M5, M7 and M8 shares one finger (DR4)",
                    device.finger_width_um, diode.finger_width_um
                )));
            }
            if device.fingers % diode.fingers != 0 {
                return Err(DesignError::Invalid(format!(
                    "{name} has {} fingers, not a whole multiple of M8's {}, so its width is no whole multiple of M8's (DR4)",
                    device.fingers, diode.fingers
                )));
            }
        }
        Ok(())
    }

    /// Width of a family member over M8's, a whole number once the design is valid.
    pub fn family_ratio(&self, role: Role) -> u32 {
        self.device(role).fingers / self.m8.fingers
    }
}

impl Compensation {
    pub fn rz_ohm(&self) -> f64 {
        kit::rhigh_resistance_ohm(self.rz_width_um, self.rz_length_um)
    }

    fn validate(&self) -> Result<(), DesignError> {
        if self.cc_units == 0 {
            return Err(DesignError::Invalid("Cc needs at least one unit".into()));
        }
        let (Some(width), Some(length)) = (on_grid_nm(self.rz_width_um), on_grid_nm(self.rz_length_um)) else {
            return Err(DesignError::Invalid(format!(
                "Rz width and length must be positive multiples of {} nm",
                rules::GRID
            )));
        };
        if width < rules::RHI_A_WIDTH || length <= 0 {
            return Err(DesignError::Invalid(format!(
                "Rz of {} um by {} um is narrower than the {} um of rhigh (Rhi.a) or has no length",
                self.rz_width_um,
                self.rz_length_um,
                rules::RHI_A_WIDTH as f64 / 1000.0
            )));
        }
        Ok(())
    }
}

impl Pseudoresistor {
    fn validate(&self) -> Result<(), DesignError> {
        let pair = Mos {
            finger_width_um: self.width_um,
            fingers: 1,
            length_um: self.length_um,
        };
        pair.validate("MP1 and MP2", Flavour::Pmos)
    }
}

impl Reset {
    /// One device of the chain.
    pub fn chain_device(&self) -> Mos {
        Mos {
            finger_width_um: self.chain_width_um,
            fingers: 1,
            length_um: self.chain_length_um,
        }
    }

    pub fn switch(&self) -> Mos {
        Mos {
            finger_width_um: self.switch_width_um,
            fingers: 1,
            length_um: self.switch_length_um,
        }
    }

    fn validate(&self) -> Result<(), DesignError> {
        if self.chain_devices == 0 {
            return Err(DesignError::Invalid("the reset chain needs at least one device".into()));
        }
        self.chain_device().validate("the reset chain", Flavour::Pmos)?;
        self.switch().validate("the reset switch", Flavour::Nmos)?;
        let least = rules::contacted_activ_width();
        for (name, width) in [("reset chain", self.chain_width_um), ("reset switch", self.switch_width_um)] {
            if on_grid_nm(width).is_some_and(|nm| nm < least) {
                return Err(DesignError::Invalid(format!(
                    "the {name} is {width} um wide, below the {} um of Activ that holds an end contact (Cnt.a and Cnt.c)",
                    least as f64 / 1000.0
                )));
            }
        }
        Ok(())
    }
}

impl CapArray {
    /// Unit side in nanometres. Sides sit on twice the grid so that a unit's centre is on the grid.
    pub fn unit_side_nm(&self) -> i64 {
        (self.unit_side_um * 1000.0).round() as i64
    }

    pub fn unit_capacitance_ff(&self) -> f64 {
        kit::mim_capacitance_ff(self.unit_side_um, self.unit_side_um)
    }

    pub fn ci_ff(&self) -> f64 {
        self.ci_units as f64 * self.unit_capacitance_ff()
    }

    pub fn cf_ff(&self) -> f64 {
        self.cf_units as f64 * self.unit_capacitance_ff()
    }

    pub fn validate(&self) -> Result<(), DesignError> {
        let side = self.unit_side_nm();
        if !self.unit_side_um.is_finite() || (side as f64 - self.unit_side_um * 1000.0).abs() > 1e-6 {
            return Err(DesignError::Invalid(format!(
                "unit side {} um is not a whole number of nanometres",
                self.unit_side_um
            )));
        }
        if side < rules::MIM_A_WIDTH {
            return Err(DesignError::Invalid(format!(
                "unit side {} um is below the MIM width of {} um (MIM.a)",
                self.unit_side_um,
                rules::MIM_A_WIDTH as f64 / 1000.0
            )));
        }
        if self.unit_side_um * self.unit_side_um > rules::MIM_G_AREA_MAX_UM2 {
            return Err(DesignError::Invalid(format!(
                "unit of {} um square exceeds the MIM area of {} um2 (MIM.g)",
                self.unit_side_um,
                rules::MIM_G_AREA_MAX_UM2
            )));
        }
        if side % (2 * rules::GRID) != 0 {
            return Err(DesignError::Invalid(format!(
                "unit side {} um is not a multiple of {} nm",
                self.unit_side_um,
                2 * rules::GRID
            )));
        }
        if self.cf_units == 0 || self.ci_units == 0 {
            return Err(DesignError::Invalid("Cf and Ci need at least one unit each".into()));
        }
        Ok(())
    }
}

/// A whole design for unit tests, written apart from designs/preamp.toml so that the tests do not
/// follow the sized design.
#[cfg(test)]
pub const EXAMPLE: &str = "\
[caps]
unit_side_um = 13.6
cf_units = 1
ci_units = 100

[devices.m1]
finger_width_um = 20.0
fingers = 40
length_um = 1.0

[devices.m3]
finger_width_um = 5.0
fingers = 4
length_um = 8.0

[devices.m5]
finger_width_um = 5.0
fingers = 40
length_um = 4.0

[devices.m6]
finger_width_um = 20.0
fingers = 2
length_um = 1.0

[devices.m7]
finger_width_um = 5.0
fingers = 30
length_um = 4.0

[devices.m8]
finger_width_um = 5.0
fingers = 2
length_um = 4.0

[compensation]
cc_units = 3
rz_width_um = 1.0
rz_length_um = 14.0

[pseudoresistor]
width_um = 1.0
length_um = 1.0

[reset]
chain_devices = 4
chain_width_um = 0.3
chain_length_um = 50.0
switch_width_um = 0.3
switch_length_um = 0.45
";

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = EXAMPLE;

    fn invalid(text: &str) -> bool {
        matches!(Design::parse(text), Err(DesignError::Invalid(_)))
    }

    /// The example with one line of a section replaced, panicking when the line is not there.
    fn changed(section: &str, from: &str, to: &str) -> String {
        let start = GOOD.find(section).unwrap_or_else(|| panic!("no {section}"));
        let offset = GOOD[start..].find(from).unwrap_or_else(|| panic!("no {from} in {section}"));
        let mut text = GOOD.to_string();
        text.replace_range(start + offset..start + offset + from.len(), to);
        text
    }

    #[test]
    fn reads_the_array() {
        let design = Design::parse(GOOD).unwrap();
        assert_eq!(design.caps.unit_side_nm(), 13_600);
        assert!((design.caps.ci_ff() - 27_961.6).abs() < 1e-6);
        assert!((design.caps.cf_ff() - 279.616).abs() < 1e-9);
    }

    #[test]
    fn reads_the_devices() {
        let design = Design::parse(GOOD).unwrap();
        assert_eq!(design.devices.m1.width_um(), 800.0);
        assert_eq!(design.devices.m1.gate_area_um2(), 800.0);
        assert_eq!(design.devices.family_ratio(Role::Tail), 20);
        assert_eq!(design.devices.family_ratio(Role::CurrentSource), 15);
        assert!((design.compensation.rz_ohm() - 20_855.652).abs() < 1e-2);
    }

    #[test]
    fn unit_just_below_mim_width_fails() {
        assert!(invalid(&changed("[caps]", "13.6", "1.13")));
        assert!(Design::parse(&changed("[caps]", "13.6", "1.14")).is_ok());
    }

    #[test]
    fn unit_just_above_mim_area_fails() {
        assert!(invalid(&changed("[caps]", "13.6", "75.01")));
        assert!(Design::parse(&changed("[caps]", "13.6", "75.0")).is_ok());
    }

    #[test]
    fn off_grid_unit_fails() {
        assert!(invalid(&changed("[caps]", "13.6", "13.605")));
    }

    #[test]
    fn zero_units_fail() {
        assert!(invalid(&changed("[caps]", "cf_units = 1", "cf_units = 0")));
        assert!(invalid(&changed("[compensation]", "cc_units = 3", "cc_units = 0")));
    }

    #[test]
    fn bias_family_with_another_length_fails() {
        let text = changed("[devices.m7]", "length_um = 4.0", "length_um = 2.0");
        let error = Design::parse(&text).unwrap_err().to_string();
        assert!(error.contains("M7 has length 2 um and M8 4 um"), "{error}");
        assert!(invalid(&changed("[devices.m5]", "length_um = 4.0", "length_um = 8.0")));
        assert!(invalid(&changed("[devices.m8]", "length_um = 4.0", "length_um = 2.0")));
    }

    #[test]
    fn bias_family_with_another_finger_fails() {
        let text = changed("[devices.m5]", "finger_width_um = 5.0", "finger_width_um = 7.5");
        let error = Design::parse(&text).unwrap_err().to_string();
        assert!(error.contains("M5 has fingers of 7.5 um and M8 of 5 um"), "{error}");
    }

    #[test]
    fn bias_family_with_a_broken_multiple_fails() {
        // M8 of four fingers: M5's 40 is a multiple and M7's 30 is not.
        let text = changed("[devices.m8]", "fingers = 2", "fingers = 4");
        let error = Design::parse(&text).unwrap_err().to_string();
        assert!(error.contains("M7 has 30 fingers, not a whole multiple of M8's 4"), "{error}");
        // M8 of ten fingers divides both.
        assert!(Design::parse(&changed("[devices.m8]", "fingers = 2", "fingers = 10")).is_ok());
    }

    #[test]
    fn odd_finger_count_fails() {
        let text = changed("[devices.m3]", "fingers = 4", "fingers = 3");
        let error = Design::parse(&text).unwrap_err().to_string();
        assert!(error.contains("M3 has 3 fingers"), "{error}");
        assert!(error.contains("must be even"), "{error}");
        assert!(Design::parse(&changed("[devices.m3]", "fingers = 4", "fingers = 2")).is_ok());
        // One finger of M8 divides every family member, so only the even rule refuses it.
        assert!(invalid(&changed("[devices.m8]", "fingers = 2", "fingers = 1")));
    }

    #[test]
    fn finger_just_past_the_tables_fails() {
        assert!(invalid(&changed("[devices.m1]", "finger_width_um = 20.0", "finger_width_um = 20.005")));
        assert!(Design::parse(&changed("[devices.m1]", "finger_width_um = 20.0", "finger_width_um = 19.995")).is_ok());
    }

    #[test]
    fn length_just_below_the_kit_fails() {
        assert!(invalid(&changed("[devices.m3]", "length_um = 8.0", "length_um = 0.445")));
        assert!(Design::parse(&changed("[devices.m3]", "length_um = 8.0", "length_um = 0.45")).is_ok());
        assert!(invalid(&changed("[pseudoresistor]", "length_um = 1.0", "length_um = 0.395")));
        assert!(Design::parse(&changed("[pseudoresistor]", "length_um = 1.0", "length_um = 0.4")).is_ok());
    }

    #[test]
    fn narrow_or_off_grid_rz_fails() {
        assert!(invalid(&changed("[compensation]", "rz_width_um = 1.0", "rz_width_um = 0.495")));
        assert!(Design::parse(&changed("[compensation]", "rz_width_um = 1.0", "rz_width_um = 0.5")).is_ok());
        assert!(invalid(&changed("[compensation]", "rz_length_um = 14.0", "rz_length_um = 14.001")));
    }

    #[test]
    fn reset_path_just_past_the_kit_fails() {
        assert!(invalid(&changed("[reset]", "chain_width_um = 0.3", "chain_width_um = 0.295")));
        assert!(invalid(&changed("[reset]", "switch_width_um = 0.3", "switch_width_um = 0.295")));
        assert!(invalid(&changed("[reset]", "switch_length_um = 0.45", "switch_length_um = 0.445")));
        assert!(invalid(&changed("[reset]", "chain_length_um = 50.0", "chain_length_um = 0.395")));
        assert!(Design::parse(&changed("[reset]", "chain_length_um = 50.0", "chain_length_um = 0.4")).is_ok());
        assert!(invalid(&changed("[reset]", "chain_devices = 4", "chain_devices = 0")));
        let error = Design::parse(&changed("[reset]", "chain_width_um = 0.3", "chain_width_um = 0.295"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("below the 0.3 um of Activ"), "{error}");
    }

    #[test]
    fn garbled_or_unknown_keys_fail() {
        assert!(matches!(Design::parse("[caps\nunit"), Err(DesignError::Parse(..))));
        let text = GOOD.replace("ci_units = 100\n", "ci_units = 100\nspare_units = 3\n");
        assert!(matches!(Design::parse(&text), Err(DesignError::Parse(..))));
        let text = GOOD.replace("[devices.m6]", "[devices.m9]");
        assert!(matches!(Design::parse(&text), Err(DesignError::Parse(..))));
        assert!(matches!(
            Design::parse("[caps]\nunit_side_um = 13.6\ncf_units = 1\nci_units = 100\n"),
            Err(DesignError::Parse(..))
        ));
    }

    #[test]
    fn missing_file_fails() {
        let error = Design::load(Path::new("tests/cases/no_such_design.toml")).unwrap_err();
        assert!(matches!(error, DesignError::Read(..)));
    }
}
