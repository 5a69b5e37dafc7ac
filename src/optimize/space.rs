use serde::Deserialize;

use crate::design::{CapArray, Compensation, Design, InputFlavour, Mos, Pseudoresistor, Reset, Role, FINGER_WIDTH_MAX_UM};
use crate::floorplan::{MIRROR_FINGER_MULTIPLE, PAIR_FINGER_MULTIPLE, UNIT_FINGERS};
use crate::kit::{self, rules};
use crate::sizing::bias::IBIAS;
use crate::sizing::loop_gain::LOAD_CAPACITANCE;
use crate::sizing::tables::{Flavour, Table};

/// Ci over Cf that the array aims for, the midband gain of 40 dB.
pub const GAIN_RATIO: f64 = 100.0;
/// Coupling of INM to IN and to OUT in the array, for each active unit of 13.6 um, from the
/// extraction in the capacitor array note (Results, 184 fF over 100 Ci units and 1.47 fF over
/// one Cf unit). We scale it with the unit's perimeter, since it is the fringe of each pad.
const CI_COUPLING_PER_UM: f64 = 1.84e-15 / (4.0 * 13.6);
const CF_COUPLING_PER_UM: f64 = 1.47e-15 / (4.0 * 13.6);

// SPACE
/// The values of every search variable. Lengths are those of the device tables, and the
/// inversion coefficients are the one list that each line search walks.
#[derive(Clone, Debug, PartialEq)]
pub struct Space {
    pub pair_lengths_um: Vec<f64>,
    pub mirror_lengths_um: Vec<f64>,
    pub second_lengths_um: Vec<f64>,
    pub family_lengths_um: Vec<f64>,
    pub inversion: Vec<f64>,
    /// Tail and second-stage currents as multiples of IBIAS, the widths of M5 and M7 over M8.
    pub tail_ratios: Vec<u32>,
    pub second_ratios: Vec<u32>,
    pub unit_sides_um: Vec<f64>,
    pub cf_units: Vec<u32>,
    pub cc_units: Vec<u32>,
}

impl Space {
    /// The space that `sulgm size` searches.
    pub fn full(input: InputFlavour) -> Space {
        let pair = Role::InputPair.flavour_for(input);
        let mirror = Role::Mirror.flavour_for(input);
        Space {
            pair_lengths_um: pair.lengths_um().to_vec(),
            mirror_lengths_um: mirror.lengths_um().to_vec(),
            second_lengths_um: mirror.lengths_um().to_vec(),
            family_lengths_um: pair.lengths_um().to_vec(),
            inversion: geometric(0.01, 30.0, 48),
            tail_ratios: (8..=32).step_by(4).collect(),
            second_ratios: (4..=28).step_by(4).collect(),
            unit_sides_um: (0..=24).map(|step| 4.0 + 0.5 * step as f64).collect(),
            cf_units: vec![1, 2, 3, 4],
            cc_units: (1..=12).collect(),
        }
    }

    /// Points of the full grid over every variable, the count that the staged search avoids.
    pub fn grid_points(&self) -> f64 {
        let lengths = self.pair_lengths_um.len() * self.mirror_lengths_um.len() * self.second_lengths_um.len() * self.family_lengths_um.len();
        let inversion = (self.inversion.len() as f64).powi(4);
        lengths as f64
            * inversion
            * (self.tail_ratios.len() * self.second_ratios.len() * self.unit_sides_um.len() * self.cf_units.len() * self.cc_units.len()) as f64
    }

    pub fn validate(&self) -> Result<(), String> {
        let lists = [
            ("pair lengths", self.pair_lengths_um.len()),
            ("mirror lengths", self.mirror_lengths_um.len()),
            ("second-stage lengths", self.second_lengths_um.len()),
            ("bias family lengths", self.family_lengths_um.len()),
            ("inversion coefficients", self.inversion.len()),
            ("tail ratios", self.tail_ratios.len()),
            ("second-stage ratios", self.second_ratios.len()),
            ("unit sides", self.unit_sides_um.len()),
            ("Cf unit counts", self.cf_units.len()),
            ("Cc unit counts", self.cc_units.len()),
        ];
        if let Some((name, _)) = lists.iter().find(|(_, count)| *count == 0) {
            return Err(format!("the search space has no {name}"));
        }
        if self.inversion.windows(2).any(|pair| !(pair[1] > pair[0])) || !(self.inversion[0] > 0.0) {
            return Err("the inversion coefficients must be positive and rise".to_string());
        }
        Ok(())
    }
}

/// `count` values from `first` to `last`, evenly spaced in log.
pub fn geometric(first: f64, last: f64, count: usize) -> Vec<f64> {
    let step = (last / first).ln() / (count - 1) as f64;
    (0..count).map(|index| (first.ln() + step * index as f64).exp()).collect()
}

// POINT
/// One point of the space. Each `*_ic` is an index into the space's inversion list, and the
/// other fields are values.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub pair_length_um: f64,
    pub pair_ic: usize,
    pub mirror_length_um: f64,
    pub mirror_ic: usize,
    pub second_length_um: f64,
    pub second_ic: usize,
    pub family_length_um: f64,
    pub family_ic: usize,
    pub tail_ratio: u32,
    pub second_ratio: u32,
    pub unit_side_um: f64,
    pub cf_units: u32,
    pub cc_units: u32,
}

/// The parts that the search does not size. The pseudoresistor and the reset path are sized by
/// hand in the reset path note, and Rz keeps the width of its drawn resistor.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct FixedParts {
    pub pseudoresistor: Pseudoresistor,
    pub reset: Reset,
    pub rz_width_um: f64,
}

impl FixedParts {
    pub fn load(path: &std::path::Path) -> Result<FixedParts, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
        toml::from_str(&text).map_err(|error| format!("{} is not valid: {error}", path.display()))
    }
}

/// Turns points into designs with the specific currents of the reference corner's tables.
pub struct Builder<'a> {
    pub space: &'a Space,
    pub reference: &'a Table,
    pub fixed: &'a FixedParts,
    pub input: InputFlavour,
}

impl<'a> Builder<'a> {
    /// Width in um at which a device of this flavour and length carries `current` at the
    /// inversion coefficient, from the EKV fit of the reference corner.
    pub fn width_um(&self, flavour: Flavour, length_um: f64, ic: f64, current: f64) -> Result<f64, String> {
        let fit = self
            .reference
            .fit(flavour, length_um)
            .ok_or_else(|| format!("the tables of corner {} hold no EKV fit of {} at L = {length_um} um", self.reference.corner.name, flavour.device()))?;
        Ok(current / (ic * fit.specific_current_per_square()) * length_um)
    }

    /// The design at a point, with Rz for the given gm6 (equation 3.24).
    pub fn design(&self, point: &Point, gm6: Option<f64>) -> Result<Design, String> {
        let input = self.input;
        let inversion = |index: usize| {
            self.space
                .inversion
                .get(index)
                .copied()
                .ok_or_else(|| format!("inversion index {index} lies outside the space"))
        };
        let tail = IBIAS * point.tail_ratio as f64;
        let second = IBIAS * point.second_ratio as f64;
        let paired = |role: Role, length: f64, ic: f64, current: f64| -> Result<Mos, String> {
            let width = self.width_um(role.flavour_for(input), length, ic, current)?;
            let multiple = match role {
                Role::InputPair => PAIR_FINGER_MULTIPLE,
                Role::Mirror => MIRROR_FINGER_MULTIPLE,
                _ => UNIT_FINGERS,
            };
            Ok(fingers(width, length, multiple))
        };
        let m1 = paired(Role::InputPair, point.pair_length_um, inversion(point.pair_ic)?, tail / 2.0)?;
        let m3 = paired(Role::Mirror, point.mirror_length_um, inversion(point.mirror_ic)?, tail / 2.0)?;
        let m6 = paired(Role::SecondStage, point.second_length_um, inversion(point.second_ic)?, second)?;
        let diode_width = self.width_um(Role::BiasDiode.flavour_for(input), point.family_length_um, inversion(point.family_ic)?, IBIAS)?;
        let m8 = fingers(diode_width, point.family_length_um, UNIT_FINGERS);
        let family = |ratio: u32| Mos {
            fingers: m8.fingers * ratio,
            ..m8
        };

        let caps = array_counts(point.unit_side_um, point.cf_units)?;
        let cc = point.cc_units as f64 * kit::mim_capacitance_ff(point.unit_side_um, point.unit_side_um) * 1e-15;
        let rz_length_um = match gm6 {
            Some(gm6) => rz_length(self.fixed.rz_width_um, (LOAD_CAPACITANCE + cc) / (gm6 * cc))?,
            None => 10.0,
        };
        let design = Design {
            caps,
            devices: crate::design::Devices {
                m1,
                m3,
                m5: family(point.tail_ratio),
                m6,
                m7: family(point.second_ratio),
                m8,
            },
            compensation: Compensation {
                cc_units: point.cc_units,
                rz_width_um: self.fixed.rz_width_um,
                rz_length_um,
            },
            pseudoresistor: self.fixed.pseudoresistor.clone(),
            reset: self.fixed.reset.clone(),
            input,
            predicted: Vec::new(),
        };
        design.validate().map_err(|error| error.to_string())?;
        Ok(design)
    }
}

/// A device of this total width in fingers of at most the tables' width, their count a whole
/// multiple of `multiple`, each finger on the grid and at least a contacted Activ wide.
pub fn fingers(width_um: f64, length_um: f64, multiple: u32) -> Mos {
    let mut count = (width_um / FINGER_WIDTH_MAX_UM).ceil().max(1.0) as u32;
    count = count.div_ceil(multiple) * multiple;
    let least = rules::contacted_activ_width();
    let finger_nm = ((width_um * 1000.0 / count as f64) / rules::GRID as f64).round() as i64 * rules::GRID;
    Mos {
        finger_width_um: finger_nm.max(least) as f64 / 1000.0,
        fingers: count,
        length_um,
    }
}

/// Ci for a Cf of `cf_units`, so that Ci and its coupling to INM over Cf and its coupling come
/// to GAIN_RATIO. Two odd counts cannot share a centroid, so Ci then takes the even count nearer.
pub fn array_counts(unit_side_um: f64, cf_units: u32) -> Result<CapArray, String> {
    let unit = kit::mim_capacitance_ff(unit_side_um, unit_side_um) * 1e-15;
    let perimeter = 4.0 * unit_side_um;
    let ci_unit = unit + CI_COUPLING_PER_UM * perimeter;
    let cf_unit = unit + CF_COUPLING_PER_UM * perimeter;
    let exact = GAIN_RATIO * cf_units as f64 * cf_unit / ci_unit;
    let mut ci_units = exact.round() as u32;
    if cf_units % 2 == 1 && ci_units % 2 == 1 {
        ci_units = if exact > ci_units as f64 { ci_units + 1 } else { ci_units - 1 };
    }
    let caps = CapArray {
        unit_side_um,
        cf_units,
        ci_units,
    };
    caps.validate().map_err(|error| error.to_string())?;
    Ok(caps)
}

/// Length of an rhigh body of this width for a resistance, on the grid.
fn rz_length(width_um: f64, ohm: f64) -> Result<f64, String> {
    let per_um = kit::rhigh_resistance_ohm(width_um, 1.0) - kit::rhigh_resistance_ohm(width_um, 0.0);
    let heads = kit::rhigh_resistance_ohm(width_um, 0.0);
    let length = (ohm - heads) / per_um;
    if !(length.is_finite() && length > 0.0) {
        return Err(format!("Rz of {ohm:.0} ohm needs no rhigh body at {width_um} um"));
    }
    let nm = ((length * 1000.0) / rules::GRID as f64).round() as i64 * rules::GRID;
    Ok(nm.max(rules::GRID) as f64 / 1000.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fingers_keep_the_width_within_the_grid() {
        let pair = fingers(801.0, 1.0, 2);
        assert_eq!(pair.fingers, 42);
        assert!((pair.width_um() - 801.0).abs() < 42.0 * 0.005, "{}", pair.width_um());
        let diode = fingers(3.0, 4.0, 1);
        assert_eq!((diode.fingers, diode.finger_width_um), (1, 3.0));
        // 40 um needs two fingers of 20 um, and a pair takes them even.
        assert_eq!(fingers(40.0, 1.0, 2).fingers, 2);
        assert_eq!(fingers(40.01, 1.0, 2).fingers, 4);
        assert_eq!(fingers(0.1, 1.0, 1).finger_width_um, 0.3);
    }

    #[test]
    fn every_device_gets_an_even_count() {
        let diode = fingers(3.0, 4.0, UNIT_FINGERS);
        assert_eq!((diode.fingers, diode.finger_width_um), (2, 1.5));
        assert_eq!(fingers(801.0, 1.0, PAIR_FINGER_MULTIPLE).fingers, 48);
        assert_eq!(fingers(160.0, 1.0, PAIR_FINGER_MULTIPLE).fingers, 8);
        assert_eq!(fingers(160.01, 1.0, PAIR_FINGER_MULTIPLE).fingers, 16);
    }

    #[test]
    fn ci_follows_the_coupling_and_the_centroid() {
        // At 13.6 um the couplings nearly cancel: 100 x 281.09 fF / 281.46 fF = 99.87, so 100.
        let caps = array_counts(13.6, 1).unwrap();
        assert_eq!((caps.cf_units, caps.ci_units), (1, 100));
        let caps = array_counts(8.0, 3).unwrap();
        assert_eq!(caps.ci_units % 2, 0);
        assert!((caps.ci_units as i64 - 300).abs() <= 1);
        assert!(array_counts(0.5, 1).is_err());
    }

    #[test]
    fn rz_length_inverts_the_kit_formula() {
        let length = rz_length(1.0, 34_160.0).unwrap();
        assert!((kit::rhigh_resistance_ohm(1.0, length) - 34_160.0).abs() < 10.0, "{length}");
        assert!(rz_length(1.0, 10.0).is_err());
    }

    #[test]
    fn geometric_spacing_and_an_empty_space_fails() {
        let values = geometric(0.01, 10.0, 4);
        assert!((values[1] - 0.1).abs() < 1e-12 && (values[3] - 10.0).abs() < 1e-9);
        let mut space = Space::full(InputFlavour::Pmos);
        assert!(space.validate().is_ok());
        space.cc_units.clear();
        assert!(space.validate().unwrap_err().contains("Cc unit counts"));
    }
}
