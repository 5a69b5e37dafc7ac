use std::f64::consts::PI;
use std::fmt;
use std::fmt::Write as _;
use std::path::Path;

use crate::netlist::{PSEUDO_CELL, PSEUDO_PORTS};
use crate::sizing::corners::Corner;
use crate::sizing::ekv::BOLTZMANN;
use crate::spice::{self, DataFile};

// SWEEP
/// Half the span of the sweep of V(OUT) - V(INM), in V.
pub const SWEEP_HALF_SPAN: f64 = 0.1;
pub const SWEEP_STEP: f64 = 0.01;
/// Largest Rinc that we report as a value, as the fix of finding DR8 of the design review asks.
pub const GREATEST_OHM: f64 = 1e13;
/// How far an end of the sweep may sit from ±SWEEP_HALF_SPAN, in V.
const END_TOLERANCE: f64 = 1e-6;
pub const DATA_FILE: &str = "pseudo.txt";
const VOLTAGE_VECTOR: &str = "across";
const CURRENT_VECTOR: &str = "current";
const RESIDUAL_VECTOR: &str = "residual";
const DONE: &str = "sulgm pseudoresistor done";

/// Incremental resistance of the pseudoresistor pair, the secant over ±100 mV.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rinc {
    pub ohm: f64,
    /// Rinc lies above GREATEST_OHM, and ohm holds GREATEST_OHM.
    pub bound: bool,
}

impl Rinc {
    /// Lower corner 1/(2 pi Rinc Cf) of the feedback network. For a bound it is an upper bound.
    pub fn fl_hz(&self, cf_farad: f64) -> f64 {
        1.0 / (2.0 * PI * self.ohm * cf_farad)
    }

    /// Current noise 4kT/Rinc at zero bias, in A^2/Hz. For a bound it is an upper bound.
    pub fn current_noise(&self, corner: &Corner) -> f64 {
        4.0 * BOLTZMANN * (corner.temp + 273.15) / self.ohm
    }

    /// One line with Rinc, fL and the current noise, and which of them are bounds.
    pub fn summary(&self, corner: &Corner, cf_farad: f64) -> String {
        let (limit, note) = if self.bound {
            ("below ", ", both upper bounds")
        } else {
            ("", "")
        };
        format!(
            "Rinc {self}, fL {limit}{:.3e} Hz with Cf {:.1} fF, current noise {limit}{:.3e} A^2/Hz at {} C{note}",
            self.fl_hz(cf_farad),
            cf_farad * 1e15,
            self.current_noise(corner),
            corner.temp
        )
    }
}

impl fmt::Display for Rinc {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        if self.bound {
            write!(formatter, "above {GREATEST_OHM:e} ohm")
        } else {
            write!(formatter, "{:.3e} ohm", self.ohm)
        }
    }
}

// DECK
pub fn point_count() -> usize {
    (2.0 * SWEEP_HALF_SPAN / SWEEP_STEP).round() as usize + 1
}

/// The cell preamp_pseudo from `cell`, its subcircuit as the netlister writes it or as extracted,
/// with INM at half the supply, OUT set against INM by Vacross and RST at `rst_volts`, and the
/// simulator `options` with their reason. The pseudoresistor sweep and the reset path run on it.
pub fn cell_deck(cell: &str, corner: &Corner, title: &str, rst_volts: f64, options: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "* sulgm {title} at corner {}, {} and {} C\n",
        corner.name,
        corner.mos_library(),
        corner.temp
    );
    let _ = writeln!(text, ".lib cornerMOShv.lib {}", corner.mos_library());
    let _ = writeln!(text, ".temp {}", corner.temp);
    text.push_str(options);
    text.push('\n');
    text.push_str(cell);

    text.push_str("\n* BIAS\n");
    text.push_str("* Vacross sets OUT against INM, and its branch carries the whole current from OUT.\n");
    let _ = writeln!(text, "Vinm INM 0 {}", corner.vdd / 2.0);
    text.push_str("Vacross OUT INM 0\n");
    let _ = writeln!(text, "Vsupply VDD 0 {}", corner.vdd);
    text.push_str("Vground VSS 0 0\n");
    let _ = writeln!(text, "Vrst RST 0 {rst_volts}");
    let _ = writeln!(text, "XPSEUDO {} {PSEUDO_CELL}", PSEUDO_PORTS.join(" "));
    text
}

/// The pair with the reset path held open, RST on VSS as in normal operation, and OUT swept
/// around INM.
pub fn deck(cell: &str, corner: &Corner) -> String {
    let options = "* gmin and abstol sit at 1e-18, because at their defaults the residual buries the pair's\n\
                   * current, about 30 fA at 100 mV and 27 C and 0.1 fA at -40 C.\n\
                   .options gmin=1e-18 abstol=1e-18\n";
    let mut text = cell_deck(cell, corner, "pseudoresistor sweep", 0.0, options);
    text.push_str("\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n");
    let _ = writeln!(text, "dc Vacross {} {SWEEP_HALF_SPAN} {SWEEP_STEP}", -SWEEP_HALF_SPAN);
    let _ = writeln!(text, "let {VOLTAGE_VECTOR} = v(OUT) - v(INM)");
    text.push_str("* Current from OUT through the pair into INM.\n");
    let _ = writeln!(text, "let {CURRENT_VECTOR} = -i(Vacross)");
    text.push_str("* Vinm carries what reaches INM from the cell less what Vacross passes on from OUT. That is ngspice's\n");
    text.push_str("* residual and the open switch's leakage, and at 85 C also what the chain's wells send into OUT.\n");
    let _ = writeln!(text, "let {RESIDUAL_VECTOR} = i(Vinm)");
    let _ = writeln!(text, "wrdata {DATA_FILE} {VOLTAGE_VECTOR} {CURRENT_VECTOR} {RESIDUAL_VECTOR}");
    let _ = writeln!(text, "echo \"{DONE}\"\n.endc\n.end");
    text
}

/// The subcircuit preamp_pseudo from an extracted netlist, whose ports must be the schematic's in
/// the schematic's order.
pub fn extracted_cell(path: &Path) -> Result<String, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let heading = format!(".subckt {PSEUDO_CELL} ");
    let Some(line) = text.lines().find(|line| line.to_lowercase().starts_with(&heading)) else {
        return Err(format!("{} holds no subcircuit {PSEUDO_CELL}", path.display()));
    };
    let ports: Vec<&str> = line.split_whitespace().skip(2).collect();
    if ports != PSEUDO_PORTS {
        return Err(format!(
            "{} gives {PSEUDO_CELL} the ports {}, where the schematic has {}",
            path.display(),
            ports.join(" "),
            PSEUDO_PORTS.join(" ")
        ));
    }
    let ending = format!(".ends {PSEUDO_CELL}");
    if !text.lines().any(|line| line.trim().to_lowercase() == ending || line.trim().to_lowercase() == ".ends") {
        return Err(format!("{} does not end the subcircuit {PSEUDO_CELL}", path.display()));
    }
    Ok(text)
}

// SECANT
/// Rinc from a sweep of the current through the pair against the voltage across it. The current
/// must rise with the voltage over the whole sweep. A step back no larger than `resolution`, the
/// current that ngspice leaves unresolved, is taken as flat, because near 0 V at -40 °C a 10 mV
/// step adds less current than that.
pub fn from_sweep(voltages: &[f64], currents: &[f64], resolution: f64) -> Result<Rinc, String> {
    if !(resolution >= 0.0 && resolution.is_finite()) {
        return Err(format!("the sweep's resolution {resolution:e} A is not a current"));
    }
    if voltages.len() != currents.len() {
        return Err(format!("the sweep holds {} voltages and {} currents", voltages.len(), currents.len()));
    }
    if voltages.len() < 3 {
        return Err(format!("the sweep holds {} points, fewer than 3", voltages.len()));
    }
    if let Some(value) = voltages.iter().chain(currents).find(|value| !value.is_finite()) {
        return Err(format!("the sweep holds {value}"));
    }
    let mut points: Vec<(f64, f64)> = voltages.iter().copied().zip(currents.iter().copied()).collect();
    points.sort_by(|left, right| left.0.total_cmp(&right.0));

    let (low, high) = (points[0], points[points.len() - 1]);
    for (point, end) in [(low, -SWEEP_HALF_SPAN), (high, SWEEP_HALF_SPAN)] {
        if (point.0 - end).abs() > END_TOLERANCE {
            return Err(format!(
                "the sweep lacks the {:+.0} mV end, its nearest point is at {:+.3} mV",
                end * 1e3,
                point.0 * 1e3
            ));
        }
    }

    let ohm = (high.0 - low.0) / (high.1 - low.1);
    if ohm <= 0.0 {
        return Err(format!(
            "the secant over ±100 mV is {ohm:.3e} ohm, not positive: {:.3e} A at {:+.0} mV and {:.3e} A at {:+.0} mV",
            low.1,
            low.0 * 1e3,
            high.1,
            high.0 * 1e3
        ));
    }

    if high.1 - low.1 <= 2.0 * resolution {
        return Err(format!(
            "the current over ±100 mV changes by {:.3e} A, within twice the sweep's resolution of {resolution:.3e} A",
            high.1 - low.1
        ));
    }
    for pair in points.windows(2) {
        let ((lower_voltage, lower_current), (upper_voltage, upper_current)) = (pair[0], pair[1]);
        if upper_voltage <= lower_voltage || upper_current < lower_current - resolution {
            return Err(format!(
                "the current is not monotonic in the voltage across the pair: {lower_current:.3e} A at {:+.1} mV and {upper_current:.3e} A at {:+.1} mV",
                lower_voltage * 1e3,
                upper_voltage * 1e3
            ));
        }
    }

    if ohm > GREATEST_OHM {
        return Ok(Rinc {
            ohm: GREATEST_OHM,
            bound: true,
        });
    }
    Ok(Rinc { ohm, bound: false })
}

// CURVE
/// The current that reaches INM from the cell against the voltage across the pair, sorted by
/// voltage, with the sweep's Rinc. It is the current from OUT plus the current of Vinm, so it
/// leaves out what the reset chain's wells send into OUT, which the op-amp's output supplies.
#[derive(Clone, Debug, PartialEq)]
pub struct Curve {
    pub rinc: Rinc,
    /// Voltage across the pair in V and current into INM in A.
    pub into_inm: Vec<(f64, f64)>,
    /// Half the largest second difference of the current into INM, in A, how far a point may
    /// stray from the chord of its neighbours.
    pub resolution: f64,
}

impl Curve {
    pub fn new(rinc: Rinc, voltages: &[f64], currents: &[f64], residuals: &[f64]) -> Result<Curve, String> {
        if voltages.len() != currents.len() || voltages.len() != residuals.len() {
            return Err(format!(
                "the sweep holds {} voltages, {} currents and {} residuals",
                voltages.len(),
                currents.len(),
                residuals.len()
            ));
        }
        if voltages.len() < 3 {
            return Err(format!("the sweep holds {} points, fewer than 3", voltages.len()));
        }
        let mut into_inm: Vec<(f64, f64)> = (0..voltages.len())
            .map(|index| (voltages[index], currents[index] + residuals[index]))
            .collect();
        if into_inm.iter().any(|(voltage, current)| !(voltage.is_finite() && current.is_finite())) {
            return Err("the sweep holds a value that is not a number".to_string());
        }
        into_inm.sort_by(|left, right| left.0.total_cmp(&right.0));
        let resolution = into_inm
            .windows(3)
            .map(|three| (three[0].1 - 2.0 * three[1].1 + three[2].1).abs() / 2.0)
            .fold(0.0, f64::max);
        Ok(Curve {
            rinc,
            into_inm,
            resolution,
        })
    }
}

// RUN
/// Rinc from a file that the deck's wrdata writes. The resolution is twice the largest residual.
pub fn read_sweep(path: &Path) -> Result<Rinc, String> {
    read_curve(path).map(|curve| curve.rinc)
}

/// The whole sweep of a file that the deck's wrdata writes, checked as read_sweep checks it.
pub fn read_curve(path: &Path) -> Result<Curve, String> {
    let data = DataFile::read(path).map_err(|error| error.to_string())?;
    let voltages = data.column(VOLTAGE_VECTOR).map_err(|error| format!("{}: {error}", path.display()))?;
    let currents = data.column(CURRENT_VECTOR).map_err(|error| format!("{}: {error}", path.display()))?;
    let residuals = data.column(RESIDUAL_VECTOR).map_err(|error| format!("{}: {error}", path.display()))?;
    let resolution = 2.0 * residuals.iter().map(|value| value.abs()).fold(0.0, f64::max);
    let rinc = from_sweep(&voltages, &currents, resolution).map_err(|reason| format!("{}: {reason}", path.display()))?;
    if voltages.len() != point_count() {
        return Err(format!(
            "{} holds {} points, not the {} of the sweep",
            path.display(),
            voltages.len(),
            point_count()
        ));
    }
    Curve::new(rinc, &voltages, &currents, &residuals).map_err(|reason| format!("{}: {reason}", path.display()))
}

/// Runs the corner's sweep on `cell` in an empty run folder and reads Rinc back.
pub fn measure(cell: &str, corner: &Corner, folder: &Path) -> Result<Rinc, String> {
    measure_curve(cell, corner, folder).map(|curve| curve.rinc)
}

/// Runs the corner's sweep on `cell` in an empty run folder and reads the whole curve back.
pub fn measure_curve(cell: &str, corner: &Corner, folder: &Path) -> Result<Curve, String> {
    let log = spice::run(folder, &deck(cell, corner), |_| {}).map_err(|error| error.to_string())?;
    if !log.lines().any(|line| line.trim() == DONE) {
        return Err(format!(
            "the pseudoresistor deck stopped before its end, see {}",
            folder.join(spice::LOG).display()
        ));
    }
    read_curve(&folder.join(DATA_FILE))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::{Design, EXAMPLE};
    use crate::netlist::pseudo_subcircuit;

    fn linear(ohm: f64) -> (Vec<f64>, Vec<f64>) {
        let voltages: Vec<f64> = (0..point_count()).map(|step| -SWEEP_HALF_SPAN + step as f64 * SWEEP_STEP).collect();
        let currents = voltages.iter().map(|voltage| voltage / ohm).collect();
        (voltages, currents)
    }

    #[test]
    fn deck_sweeps_the_drawn_pair() {
        let design = Design::parse(EXAMPLE).unwrap();
        let text = deck(&pseudo_subcircuit(&design), &Corner::typical());
        assert!(text.contains(&pseudo_subcircuit(&design)));
        assert_eq!(text.matches("\n.lib ").count(), 1);
        assert!(text.contains(".lib cornerMOShv.lib mos_tt\n.temp 27\n"));
        assert!(text.contains(".options gmin=1e-18 abstol=1e-18\n"));
        assert!(text.contains("Vinm INM 0 1.65\nVacross OUT INM 0\n"));
        assert!(text.contains("Vsupply VDD 0 3.3\nVground VSS 0 0\nVrst RST 0 0\nXPSEUDO INM OUT RST VDD VSS preamp_pseudo\n"));
        assert!(text.starts_with("* sulgm pseudoresistor sweep at corner tt"));
        assert!(text.contains("dc Vacross -0.1 0.1 0.01\n"));
        assert!(text.contains("wrdata pseudo.txt across current residual\n"));
        assert_eq!(point_count(), 21);
    }

    #[test]
    fn secant_of_a_linear_sweep() {
        let (voltages, currents) = linear(3.2e12);
        let rinc = from_sweep(&voltages, &currents, 0.0).unwrap();
        assert!(!rinc.bound);
        assert!((rinc.ohm / 3.2e12 - 1.0).abs() < 1e-9, "{rinc:?}");
        let reversed: Vec<f64> = voltages.iter().rev().copied().collect();
        let reversed_currents: Vec<f64> = currents.iter().rev().copied().collect();
        assert_eq!(from_sweep(&reversed, &reversed_currents, 0.0).unwrap(), rinc);
    }

    #[test]
    fn bound_above_1e13_ohm() {
        let (voltages, currents) = linear(0.99e13);
        let below = from_sweep(&voltages, &currents, 0.0).unwrap();
        assert!(!below.bound);
        assert!((below.ohm / 0.99e13 - 1.0).abs() < 1e-9, "{below:?}");
        let (voltages, currents) = linear(1.01e13);
        let above = from_sweep(&voltages, &currents, 0.0).unwrap();
        assert_eq!(above, Rinc { ohm: 1e13, bound: true });
        assert_eq!(above.to_string(), "above 1e13 ohm");
    }

    #[test]
    fn refuses_a_bad_sweep() {
        let (voltages, currents) = linear(3.2e12);
        let expect = |voltages: &[f64], currents: &[f64], words: &str| {
            let error = from_sweep(voltages, currents, 1e-17).unwrap_err();
            assert!(error.contains(words), "{error}");
        };
        expect(&voltages, &currents[1..], "21 voltages and 20 currents");
        expect(&[-0.1, 0.1], &[-1e-14, 1e-14], "fewer than 3");
        expect(&voltages[..20], &currents[..20], "lacks the +100 mV end");
        expect(&voltages[1..], &currents[1..], "lacks the -100 mV end");

        let mut stepped_back = currents.clone();
        stepped_back[14] = stepped_back[12];
        expect(&voltages, &stepped_back, "not monotonic");
        let mut repeated = voltages.clone();
        repeated[10] = repeated[9];
        expect(&repeated, &currents, "not monotonic");

        let negative: Vec<f64> = currents.iter().map(|current| -current).collect();
        expect(&voltages, &negative, "not positive");
        let mut garbled = currents.clone();
        garbled[3] = f64::NAN;
        expect(&voltages, &garbled, "holds NaN");
        assert!(from_sweep(&voltages, &currents, f64::NAN).is_err());
    }

    #[test]
    fn step_back_within_the_resolution_is_flat() {
        // 1e15 ohm: 1e-17 A a step, so a step back of 0.5e-17 A lies within a resolution of 1e-17 A.
        let (voltages, mut currents) = linear(1e15);
        currents[11] = currents[10] - 0.5e-17;
        assert_eq!(from_sweep(&voltages, &currents, 1e-17).unwrap(), Rinc { ohm: 1e13, bound: true });
        currents[11] = currents[10] - 1.5e-17;
        let error = from_sweep(&voltages, &currents, 1e-17).unwrap_err();
        assert!(error.contains("not monotonic"), "{error}");
    }

    #[test]
    fn sweep_below_its_resolution_fails() {
        // 2e-16 A over the sweep against twice a resolution of 1.05e-16 A, and then of 0.9e-16 A.
        let (voltages, currents) = linear(1e15);
        let error = from_sweep(&voltages, &currents, 1.05e-16).unwrap_err();
        assert!(error.contains("within twice the sweep's resolution"), "{error}");
        assert!(from_sweep(&voltages, &currents, 0.9e-16).is_ok());
    }

    #[test]
    fn curve_adds_the_current_of_vinm() {
        // The sweep's order reversed, with 1e-14 A from the chain's wells on both columns.
        let rinc = Rinc { ohm: 1e12, bound: false };
        let voltages = [0.01, 0.0, -0.01];
        let currents = [1e-14 - 1e-14, 0.0 - 1e-14, -1e-14 - 1e-14];
        let residuals = [1e-14, 1e-14, 1e-14 + 4e-17];
        let curve = Curve::new(rinc, &voltages, &currents, &residuals).unwrap();
        assert_eq!(curve.into_inm.iter().map(|point| point.0).collect::<Vec<_>>(), [-0.01, 0.0, 0.01]);
        for ((_, current), hand) in curve.into_inm.iter().zip([-1e-14 + 4e-17, 0.0, 1e-14]) {
            assert!((current - hand).abs() < 1e-24, "{current:e} against {hand:e}");
        }
        assert!((curve.resolution - 2e-17).abs() < 1e-24, "{:e}", curve.resolution);
    }

    #[test]
    fn curve_refuses_uneven_or_garbled_columns() {
        let rinc = Rinc { ohm: 1e12, bound: false };
        let voltages = [-0.01, 0.0, 0.01];
        let currents = [-1e-14, 0.0, 1e-14];
        let error = Curve::new(rinc, &voltages, &currents, &[0.0, 0.0]).unwrap_err();
        assert!(error.contains("3 voltages, 3 currents and 2 residuals"), "{error}");
        let error = Curve::new(rinc, &voltages[..2], &currents[..2], &[0.0, 0.0]).unwrap_err();
        assert!(error.contains("fewer than 3"), "{error}");
        let error = Curve::new(rinc, &voltages, &currents, &[0.0, f64::NAN, 0.0]).unwrap_err();
        assert!(error.contains("not a number"), "{error}");
    }

    #[test]
    fn corner_and_noise() {
        let rinc = Rinc { ohm: 3.2e12, bound: false };
        let cf = 279.6e-15;
        assert!((rinc.fl_hz(cf) - 0.17789).abs() < 1e-4, "{}", rinc.fl_hz(cf));
        let noise = rinc.current_noise(&Corner::typical());
        assert!((noise / (4.0 * 1.380649e-23 * 300.15 / 3.2e12) - 1.0).abs() < 1e-12);
        assert!(!rinc.summary(&Corner::typical(), cf).contains("bound"));

        let bound = Rinc { ohm: 1e13, bound: true };
        let text = bound.summary(&Corner::typical(), cf);
        assert!(text.starts_with("Rinc above 1e13 ohm, fL below 5.692e-2 Hz"), "{text}");
        assert!(text.ends_with("both upper bounds"), "{text}");
    }
}
