use std::fmt;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::kit::{self, rules};

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub caps: CapArray,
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
        design.caps.validate()?;
        Ok(design)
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

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "[caps]\nunit_side_um = 13.6\ncf_units = 1\nci_units = 100\n";

    #[test]
    fn reads_the_array() {
        let design = Design::parse(GOOD).unwrap();
        assert_eq!(design.caps.unit_side_nm(), 13_600);
        assert!((design.caps.ci_ff() - 27_961.6).abs() < 1e-6);
        assert!((design.caps.cf_ff() - 279.616).abs() < 1e-9);
    }

    #[test]
    fn unit_just_below_mim_width_fails() {
        let text = GOOD.replace("13.6", "1.13");
        assert!(matches!(Design::parse(&text), Err(DesignError::Invalid(_))));
        let text = GOOD.replace("13.6", "1.14");
        assert!(Design::parse(&text).is_ok());
    }

    #[test]
    fn unit_just_above_mim_area_fails() {
        let text = GOOD.replace("13.6", "75.01");
        assert!(matches!(Design::parse(&text), Err(DesignError::Invalid(_))));
        let text = GOOD.replace("13.6", "75.0");
        assert!(Design::parse(&text).is_ok());
    }

    #[test]
    fn off_grid_unit_fails() {
        let text = GOOD.replace("13.6", "13.605");
        assert!(matches!(Design::parse(&text), Err(DesignError::Invalid(_))));
    }

    #[test]
    fn zero_units_fail() {
        let text = GOOD.replace("cf_units = 1", "cf_units = 0");
        assert!(matches!(Design::parse(&text), Err(DesignError::Invalid(_))));
    }

    #[test]
    fn garbled_or_unknown_keys_fail() {
        assert!(matches!(Design::parse("[caps\nunit"), Err(DesignError::Parse(..))));
        let text = format!("{GOOD}spare_units = 3\n");
        assert!(matches!(Design::parse(&text), Err(DesignError::Parse(..))));
        assert!(matches!(
            Design::parse("[caps]\nunit_side_um = 13.6\n"),
            Err(DesignError::Parse(..))
        ));
    }

    #[test]
    fn missing_file_fails() {
        let error = Design::load(Path::new("tests/cases/no_such_design.toml")).unwrap_err();
        assert!(matches!(error, DesignError::Read(..)));
    }
}
