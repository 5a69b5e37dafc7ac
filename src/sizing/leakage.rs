use std::fmt;
use std::fmt::Write as _;
use std::path::Path;

use crate::check::figures;
use crate::design::Design;
use crate::floorplan::pseudo::PseudoPlan;
use crate::geometry::Rect;
use crate::sizing::corners::Corner;
use crate::sizing::pseudo::{Curve, Rinc, SWEEP_HALF_SPAN};
use crate::spice;

// JUNCTION
/// Largest shift of OUT from VREF that the leakage may cause, in V.
pub const SHIFT_LIMIT: f64 = 0.3;
/// The kit's file with the isolation box, whose outer junction is our nearest N-well to substrate diode.
pub const LIBRARY: &str = "diodes.lib";
pub const SUBCIRCUIT: &str = "ddnwpsub";
/// The two diodes of ddnwpsub that carry its junction current, its bottom and its edge without a
/// pWell block.
pub const JUNCTION_DIODES: [&str; 2] = ["douter", "douteredge0"];
const INSTANCE: &str = "XWELL";
const JUNCTION_FIGURE: &str = "junction_a";
const TERMINAL_FIGURE: &str = "terminal_a";
const DONE: &str = "sulgm well leakage done";

/// Area and perimeter of an N-well's junction to the substrate.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct WellJunction {
    pub area_um2: f64,
    pub perimeter_um: f64,
}

impl WellJunction {
    /// The junction of a rectangular well in nm.
    pub fn of_rect(well: &Rect) -> WellJunction {
        let (width, height) = (well.width() as f64 * 1e-3, well.height() as f64 * 1e-3);
        WellJunction {
            area_um2: width * height,
            perimeter_um: 2.0 * (width + height),
        }
    }

    fn validate(&self) -> Result<(), String> {
        for (name, value) in [("area", self.area_um2), ("perimeter", self.perimeter_um)] {
            if !(value > 0.0 && value.is_finite()) {
                return Err(format!("the well's {name} of {value} is not a positive size"));
            }
        }
        Ok(())
    }
}

impl fmt::Display for WellJunction {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{:.2} um2 and {:.2} um", self.area_um2, self.perimeter_um)
    }
}

/// MP1's N-well as preamp_pseudo's floorplan draws it.
pub fn mp1_well(design: &Design) -> Result<WellJunction, String> {
    let plan = PseudoPlan::new(design).map_err(|error| error.to_string())?;
    Ok(WellJunction::of_rect(&plan.mp1_well.rect))
}

// DECK
/// The well reverse biased by half the corner's supply, which is where INM sits, over the
/// substrate on ground.
pub fn deck(junction: &WellJunction, corner: &Corner) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "* sulgm well leakage at corner {}, {} C, {junction}\n",
        corner.name, corner.temp
    );
    text.push_str("* diodes.lib has no process corner, so every corner takes the same card.\n");
    let _ = writeln!(text, ".include {LIBRARY}");
    let _ = writeln!(text, ".temp {}", corner.temp);
    text.push_str("* ngspice adds gmin times the voltage to each diode's current, 1.7 pA at its default of 1e-12 S,\n");
    text.push_str("* against 5e-22 A of junction current at -40 C.\n");
    text.push_str(".options gmin=1e-30 abstol=1e-24\n\n");
    let _ = writeln!(text, "Vwell WELL 0 {}", corner.vdd / 2.0);
    text.push_str("Vsubstrate SUBSTRATE 0 0\n");
    let _ = writeln!(
        text,
        "{INSTANCE} WELL SUBSTRATE {SUBCIRCUIT} ab={:.6}p pb={:.6}u",
        junction.area_um2, junction.perimeter_um
    );

    text.push_str("\n.control\nset num_threads=1\nop\n");
    text.push_str("* Each diode runs from the substrate into the well, so a reverse current reads negative.\n");
    let terms: Vec<String> = JUNCTION_DIODES
        .iter()
        .map(|diode| format!("@d.{}.{diode}[id]", INSTANCE.to_ascii_lowercase()))
        .collect();
    let _ = writeln!(text, "let {JUNCTION_FIGURE} = -({})", terms.join(" + "));
    text.push_str("* The whole subcircuit, with the breakdown current of its two capacitance diodes.\n");
    let _ = writeln!(text, "let {TERMINAL_FIGURE} = -i(Vwell)");
    for figure in [JUNCTION_FIGURE, TERMINAL_FIGURE] {
        let _ = writeln!(text, "echo \"{figure} = $&{figure}\"");
    }
    let _ = writeln!(text, "echo \"{DONE}\"\n.endc\n.end");
    text
}

// LEAKAGE
/// Current from INM into the substrate through the well's junction.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Leakage {
    /// The bottom and edge diodes of the junction, in A.
    pub junction: f64,
    /// The subcircuit's whole current, in A. Its two capacitance diodes have no saturation
    /// current, but IBV at ngspice's default with NBV of 200 gives them a breakdown current.
    pub terminal: f64,
}

/// The currents that a finished run printed, both of them positive.
pub fn read(log: &str) -> Result<Leakage, String> {
    if !log.lines().any(|line| line.trim() == DONE) {
        return Err("the well leakage deck stopped before its end".to_string());
    }
    let printed = figures::parse(log)?;
    let junction = figures::figure(&printed, JUNCTION_FIGURE)?;
    let terminal = figures::figure(&printed, TERMINAL_FIGURE)?;
    for (figure, value) in [(JUNCTION_FIGURE, junction), (TERMINAL_FIGURE, terminal)] {
        if !(value > 0.0) {
            return Err(format!("{figure} reads {value:e} A, not a reverse current into the well"));
        }
    }
    Ok(Leakage { junction, terminal })
}

/// Runs a leakage deck in an empty run folder and reads its currents.
pub fn run(deck: &str, folder: &Path) -> Result<Leakage, String> {
    let log = spice::run(folder, deck, |_| {}).map_err(|error| error.to_string())?;
    read(&log).map_err(|reason| format!("{reason}, see {}", folder.join(spice::LOG).display()))
}

/// The junction's leakage at the corner's temperature with INM at half its supply.
pub fn measure(junction: &WellJunction, corner: &Corner, folder: &Path) -> Result<Leakage, String> {
    junction.validate()?;
    run(&deck(junction, corner), folder)
}

// SHIFT
/// Where the pseudoresistor's sweep carries a given current into INM.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum OnCurve {
    /// At this voltage across the pair, in V, between two neighbouring points.
    At(f64),
    /// Somewhere between these voltages, where the sweep's current lies within its resolution of
    /// the given one or the given one lies within the resolution.
    Unresolved { low: f64, high: f64 },
    /// Past the sweep's upper end, which carries `end` in A.
    Beyond { end: f64 },
}

/// Solves the curve for a current into INM. We take the highest point at and below which every
/// point carries less than the current by more than the curve's resolution, and the lowest point
/// at and above which every point carries more by as much. Where the two are neighbours and the
/// current exceeds the resolution we interpolate between them.
pub fn on_curve(curve: &Curve, current: f64) -> Result<OnCurve, String> {
    if !(current > 0.0 && current.is_finite()) {
        return Err(format!("the leakage of {current:e} A is not a current into INM"));
    }
    let points = &curve.into_inm;
    let resolution = curve.resolution;
    if points.len() < 2 {
        return Err(format!("the sweep holds {} points, fewer than 2", points.len()));
    }
    if !(resolution >= 0.0 && resolution.is_finite())
        || points.iter().any(|(voltage, current)| !(voltage.is_finite() && current.is_finite()))
    {
        return Err("the sweep holds a value that is not a number".to_string());
    }
    if points.windows(2).any(|pair| pair[1].0 <= pair[0].0) {
        return Err("the sweep's voltages do not rise from point to point".to_string());
    }
    let below = points.iter().take_while(|point| point.1 < current - resolution).count();
    let above = points.iter().rev().take_while(|point| point.1 > current + resolution).count();
    if above == 0 {
        return Ok(OnCurve::Beyond { end: points[points.len() - 1].1 });
    }
    let high = points.len() - above;
    if high == 0 {
        return Err(format!(
            "the sweep carries {:.3e} A into INM at its {:+.0} mV end, more than the leakage of {current:.3e} A",
            points[0].1,
            points[0].0 * 1e3
        ));
    }
    let low = below.saturating_sub(1);
    if below > 0 && low + 1 == high && current > resolution {
        let ((low_voltage, low_current), (high_voltage, high_current)) = (points[low], points[high]);
        let fraction = (current - low_current) / (high_current - low_current);
        return Ok(OnCurve::At(low_voltage + fraction * (high_voltage - low_voltage)));
    }
    Ok(OnCurve::Unresolved {
        low: points[low].0,
        high: points[high].0,
    })
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Verdict {
    Within,
    Over,
    /// I_leak x Rinc is a lower bound within the limit, and the curve does not place the shift
    /// within it.
    Undecided,
}

impl fmt::Display for Verdict {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Verdict::Within => write!(formatter, "within {SHIFT_LIMIT} V"),
            Verdict::Over => write!(formatter, "OVER {SHIFT_LIMIT} V"),
            Verdict::Undecided => write!(formatter, "UNDECIDED"),
        }
    }
}

/// The verdict on the shift from I_leak x Rinc, a lower bound when Rinc is, and from the curve.
/// Either one past the limit is over it. I_leak x Rinc within it decides unless it is a bound, and
/// then the curve must place the shift within it.
pub fn judge(linear: f64, bound: bool, on_curve: OnCurve) -> Verdict {
    let (curve_least, curve_most) = match on_curve {
        OnCurve::At(voltage) => (voltage, Some(voltage)),
        OnCurve::Unresolved { low, high } => (low, Some(high)),
        OnCurve::Beyond { .. } => (SWEEP_HALF_SPAN, None),
    };
    if linear > SHIFT_LIMIT || curve_least > SHIFT_LIMIT {
        Verdict::Over
    } else if !bound || curve_most.is_some_and(|most| most <= SHIFT_LIMIT) {
        Verdict::Within
    } else {
        Verdict::Undecided
    }
}

/// The DC shift of OUT from VREF at one corner, where the loop holds INM at VREF and the leakage
/// flows from OUT through the pseudoresistor into INM.
#[derive(Clone, Debug, PartialEq)]
pub struct Shift {
    pub corner: String,
    pub junction: WellJunction,
    pub leakage: Leakage,
    pub rinc: Rinc,
    /// I_leak x Rinc in V, a lower bound when Rinc is.
    pub linear: f64,
    pub on_curve: OnCurve,
}

impl Shift {
    pub fn new(corner: &str, junction: WellJunction, leakage: Leakage, curve: &Curve) -> Result<Shift, String> {
        let on_curve = on_curve(curve, leakage.junction).map_err(|reason| format!("corner {corner}: {reason}"))?;
        Ok(Shift {
            corner: corner.to_string(),
            junction,
            leakage,
            rinc: curve.rinc,
            linear: leakage.junction * curve.rinc.ohm,
            on_curve,
        })
    }

    pub fn verdict(&self) -> Verdict {
        judge(self.linear, self.rinc.bound, self.on_curve)
    }
}

/// The corner with the largest I_leak x Rinc, the first of equals.
pub fn worst<'a>(shifts: impl IntoIterator<Item = &'a Shift>) -> Option<&'a Shift> {
    shifts.into_iter().reduce(|worst, shift| if shift.linear > worst.linear { shift } else { worst })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::EXAMPLE;

    fn slow() -> Corner {
        Corner {
            name: "slow".to_string(),
            process: "ss".to_string(),
            res: None,
            cap: None,
            vdd: 3.0,
            temp: 85.0,
        }
    }

    /// A straight sweep of 1e12 ohm over ±100 mV in 10 mV steps.
    fn straight(resolution: f64) -> Curve {
        let into_inm = (0..21)
            .map(|step| {
                let voltage = -0.1 + step as f64 * 0.01;
                (voltage, voltage / 1e12)
            })
            .collect();
        Curve {
            rinc: Rinc { ohm: 1e12, bound: false },
            into_inm,
            resolution,
        }
    }

    fn shift(corner: &str, junction: f64) -> Shift {
        let leakage = Leakage {
            junction,
            terminal: junction,
        };
        Shift::new(corner, mp1_well(&Design::parse(EXAMPLE).unwrap()).unwrap(), leakage, &straight(1e-17)).unwrap()
    }

    #[test]
    fn well_of_a_one_by_one_finger_as_drawn() {
        // Activ 1.68 um by 1 um, the 1 um gate and 0.34 um of contacted diffusion on each side,
        // then 0.58 um to the ring, 0.3 um of ring and 0.62 um of well: 4.68 um by 4 um.
        let well = mp1_well(&Design::parse(EXAMPLE).unwrap()).unwrap();
        assert!((well.area_um2 - 18.72).abs() < 1e-9, "{well:?}");
        assert!((well.perimeter_um - 17.36).abs() < 1e-9, "{well:?}");
        assert_eq!(well.to_string(), "18.72 um2 and 17.36 um");
    }

    #[test]
    fn deck_biases_the_kit_junction_by_half_the_supply() {
        let junction = WellJunction {
            area_um2: 18.72,
            perimeter_um: 17.36,
        };
        let text = deck(&junction, &slow());
        assert!(text.starts_with("* sulgm well leakage at corner slow, 85 C, 18.72 um2 and 17.36 um\n"), "{text}");
        assert!(text.contains(".include diodes.lib\n.temp 85\n"), "{text}");
        assert!(text.contains(".options gmin=1e-30 abstol=1e-24\n"), "{text}");
        assert!(text.contains("Vwell WELL 0 1.5\nVsubstrate SUBSTRATE 0 0\n"), "{text}");
        assert!(text.contains("XWELL WELL SUBSTRATE ddnwpsub ab=18.720000p pb=17.360000u\n"), "{text}");
        assert!(text.contains("let junction_a = -(@d.xwell.douter[id] + @d.xwell.douteredge0[id])\n"), "{text}");
        assert!(text.contains("let terminal_a = -i(Vwell)\n"), "{text}");
        assert!(text.contains("set num_threads=1\nop\n"), "{text}");
    }

    #[test]
    fn reads_a_finished_run() {
        let log = format!("junction_a = 1.16075E-12\nterminal_a = 1.25787E-12\n{DONE}\n");
        assert_eq!(
            read(&log).unwrap(),
            Leakage {
                junction: 1.16075e-12,
                terminal: 1.25787e-12
            }
        );
    }

    #[test]
    fn missing_garbled_or_forward_runs_fail() {
        let good = format!("junction_a = 1.16075E-12\nterminal_a = 1.25787E-12\n{DONE}\n");
        let expect = |log: &str, words: &str| {
            let error = read(log).unwrap_err();
            assert!(error.contains(words), "{error}");
        };
        expect("", "before its end");
        expect(&good.replace(DONE, ""), "before its end");
        expect(&good.replace("1.16075E-12", "1.16O75E-12"), "not a number");
        expect(&good.replace("junction_a = 1.16075E-12\n", ""), "no figure named junction_a");
        expect(&good.replace("terminal_a = 1.25787E-12\n", ""), "no figure named terminal_a");
        expect(&good.replace("junction_a = 1.16075E-12", "junction_a = "), "not a number");
        expect(&good.replace("1.16075E-12", "-1.16075E-12"), "not a reverse current");
        expect(&good.replace("1.25787E-12", "0"), "not a reverse current");
    }

    #[test]
    fn refuses_a_well_without_size() {
        let folder = std::env::temp_dir().join("sulgm_refuses_a_well_without_size");
        for (area, perimeter) in [(0.0, 17.36), (18.72, -1.0), (f64::NAN, 17.36)] {
            let junction = WellJunction {
                area_um2: area,
                perimeter_um: perimeter,
            };
            let error = measure(&junction, &slow(), &folder).unwrap_err();
            assert!(error.contains("not a positive size"), "{error}");
        }
        assert!(!folder.exists());
    }

    #[test]
    fn solves_a_straight_curve() {
        let curve = straight(1e-17);
        let OnCurve::At(voltage) = on_curve(&curve, 5.5e-14).unwrap() else {
            panic!("no crossing");
        };
        assert!((voltage - 0.055).abs() < 1e-12, "{voltage}");
        assert_eq!(on_curve(&curve, 2e-13).unwrap(), OnCurve::Beyond { end: 1e-13 });
        let OnCurve::Unresolved { low, high } = on_curve(&curve, 1e-18).unwrap() else {
            panic!("a crossing within the resolution");
        };
        assert!((low + 0.01).abs() < 1e-12 && (high - 0.01).abs() < 1e-12, "{low} {high}");
        // With -2e-17 A at 0 V, 5e-18 A falls between the neighbours at 0 V and +10 mV, but within
        // the resolution of 1e-17 A, so they give a bracket and no voltage.
        let mut lowered = straight(1e-17);
        lowered.into_inm.iter_mut().for_each(|point| point.1 -= 2e-17);
        let OnCurve::Unresolved { low, high } = on_curve(&lowered, 5e-18).unwrap() else {
            panic!("a current within the resolution");
        };
        assert!(low.abs() < 1e-12 && (high - 0.01).abs() < 1e-12, "{low} {high}");
    }

    #[test]
    fn refuses_a_bad_curve_or_current() {
        let curve = straight(1e-17);
        for current in [0.0, -5e-14, f64::NAN, f64::INFINITY] {
            assert!(on_curve(&curve, current).is_err(), "{current}");
        }
        let mut noisy = curve.clone();
        noisy.resolution = f64::NAN;
        assert!(on_curve(&noisy, 5e-14).unwrap_err().contains("not a number"));
        let mut garbled = curve.clone();
        garbled.into_inm[4].1 = f64::NAN;
        assert!(on_curve(&garbled, 5e-14).unwrap_err().contains("not a number"));
        let mut unsorted = curve.clone();
        unsorted.into_inm.swap(3, 4);
        assert!(on_curve(&unsorted, 5e-14).unwrap_err().contains("do not rise"));
        let mut lifted = curve.clone();
        lifted.into_inm.iter_mut().for_each(|point| point.1 += 2e-13);
        assert!(on_curve(&lifted, 5e-14).unwrap_err().contains("more than the leakage"));
        let empty = Curve {
            into_inm: vec![(0.0, 0.0)],
            ..curve.clone()
        };
        assert!(on_curve(&empty, 5e-14).unwrap_err().contains("fewer than 2"));
    }

    #[test]
    fn verdict_at_the_limit() {
        let (past, short) = (SHIFT_LIMIT + 1e-6, SHIFT_LIMIT - 1e-6);
        let inside = OnCurve::At(0.05);
        let beyond = OnCurve::Beyond { end: 1e-13 };
        assert_eq!(judge(past, false, inside), Verdict::Over);
        assert_eq!(judge(short, false, inside), Verdict::Within);
        assert_eq!(judge(short, false, beyond), Verdict::Within);
        assert_eq!(judge(0.01, false, OnCurve::At(past)), Verdict::Over);
        assert_eq!(judge(0.01, false, OnCurve::At(short)), Verdict::Within);
        assert_eq!(judge(0.01, true, OnCurve::Unresolved { low: past, high: 0.4 }), Verdict::Over);
    }

    #[test]
    fn verdict_from_a_bound_needs_the_curve() {
        let (past, short) = (SHIFT_LIMIT + 1e-6, SHIFT_LIMIT - 1e-6);
        assert_eq!(judge(past, true, OnCurve::At(0.001)), Verdict::Over);
        assert_eq!(judge(short, true, OnCurve::At(0.001)), Verdict::Within);
        assert_eq!(judge(short, true, OnCurve::Unresolved { low: -0.01, high: 0.01 }), Verdict::Within);
        assert_eq!(judge(short, true, OnCurve::Unresolved { low: -0.01, high: past }), Verdict::Undecided);
        assert_eq!(judge(short, true, OnCurve::Beyond { end: 1e-14 }), Verdict::Undecided);
        assert_eq!(Verdict::Undecided.to_string(), "UNDECIDED");
    }

    #[test]
    fn shift_is_the_leakage_times_rinc() {
        let shift = shift("slow", 5.5e-14);
        assert!((shift.linear - 0.055).abs() < 1e-12, "{shift:?}");
        assert_eq!(shift.verdict(), Verdict::Within);
        assert!(matches!(shift.on_curve, OnCurve::At(voltage) if (voltage - 0.055).abs() < 1e-12));
    }

    #[test]
    fn worst_corner_in_either_order() {
        let (lower, higher) = (shift("tt", 2e-14), shift("slow", 5e-14));
        assert_eq!(worst(&[lower.clone(), higher.clone()]).unwrap().corner, "slow");
        assert_eq!(worst(&[higher.clone(), lower.clone()]).unwrap().corner, "slow");
        let equal = shift("fast", 5e-14);
        assert_eq!(worst(&[higher.clone(), equal.clone()]).unwrap().corner, "slow");
        assert_eq!(worst(&[equal, higher]).unwrap().corner, "fast");
        assert!(worst(&[]).is_none());
    }
}
