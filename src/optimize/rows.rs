use std::path::Path;

use serde::Deserialize;

use crate::sizing::corners::{self, Corner};

// MARGINS
/// Room that each predicted figure keeps from its limit for extraction and mismatch, from the
/// plan (Hydrophone preamplifier and the sulgm sizing tool, Optimiser).
pub const GAIN_MARGIN_DB: f64 = 0.3;
pub const NOISE_MARGIN: f64 = 1.10;
pub const CURRENT_MARGIN: f64 = 1.10;
/// The phase margin keeps 15 deg. With 10 deg the drawn op-amp's loop bench read 60.7 deg on the
/// schematic and 53.5 deg with the op-amp extracted at fast, where the model gave 70.2 deg (Op-amp
/// layout, Phase margin).
pub const PHASE_MARGIN_DEG: f64 = 15.0;
/// The step that the reset switch leaves on OUT when RST falls may fill this share of the
/// settle band, since the estimate of its charge is a first-order one.
pub const STEP_SHARE: f64 = 0.5;

/// The band of the settle row, OUT within 50 mV of VREF, as the settle bench defines it.
pub const SETTLE_BAND: f64 = 0.05;

/// What a specification row's figure is, as far as sulgm size predicts it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Figure {
    /// Closed-loop gain at a frequency, in dB.
    Gain(f64),
    /// Input-referred noise density at a frequency, in nV/rtHz, with a noiseless VREF.
    Noise(f64),
    /// Current from the supply, in uA.
    SupplyCurrent,
    /// Loop-gain phase margin, in degrees.
    PhaseMargin,
    /// Core area, in um2.
    Area,
    /// Time from the fall of RST until OUT is inside the settle band, in ms.
    Settle,
    /// The plan's checks: the reset switch's step on OUT in mV, the loop crossover over the
    /// reset zero, and the least VDS above VDsat in mV of the bias family and of the rest.
    SwitchStep,
    ResetSeparation,
    Headroom,
    Saturation,
}

/// The bench figures that sulgm size can predict. A row with any other figure stops the search.
const FIGURES: [(&str, Figure); 8] = [
    ("ac.gain_2k6_db", Figure::Gain(2.6e3)),
    ("ac.gain_5k_db", Figure::Gain(5e3)),
    ("ac.gain_8k2_db", Figure::Gain(8.2e3)),
    ("noise.vn_1k_nv", Figure::Noise(1e3)),
    ("noise.vn_3k_nv", Figure::Noise(3e3)),
    ("op.idd_ua", Figure::SupplyCurrent),
    ("loop.pm_deg", Figure::PhaseMargin),
    ("settle.settle_ms", Figure::Settle),
];
const AREA_FIGURE: &str = ".area_um2";

impl Figure {
    pub fn parse(text: &str) -> Option<Figure> {
        if let Some((_, figure)) = FIGURES.iter().find(|(name, _)| *name == text) {
            return Some(*figure);
        }
        text.ends_with(AREA_FIGURE).then_some(Figure::Area)
    }

    /// The value that the figure is judged by, after its margin, against a lower or an upper
    /// limit. Area keeps no margin, since the area model holds its own routing allowance.
    pub fn with_margin(self, value: f64, upper: bool) -> f64 {
        let toward = if upper { 1.0 } else { -1.0 };
        match self {
            Figure::Gain(_) => value + toward * GAIN_MARGIN_DB,
            Figure::Noise(_) => scaled(value, NOISE_MARGIN, upper),
            Figure::SupplyCurrent => scaled(value, CURRENT_MARGIN, upper),
            Figure::PhaseMargin => value + toward * PHASE_MARGIN_DEG,
            Figure::Area | Figure::Settle | Figure::SwitchStep | Figure::ResetSeparation | Figure::Headroom | Figure::Saturation => value,
        }
    }

    pub fn margin_text(self) -> String {
        match self {
            Figure::Gain(_) => format!("{GAIN_MARGIN_DB} dB"),
            Figure::Noise(_) | Figure::SupplyCurrent => {
                let margin = if matches!(self, Figure::Noise(_)) { NOISE_MARGIN } else { CURRENT_MARGIN };
                format!("{:.0}%", (margin - 1.0) * 100.0)
            }
            Figure::PhaseMargin => format!("{PHASE_MARGIN_DEG} deg"),
            Figure::Area => "none".to_string(),
            Figure::Settle => format!("switch step at most {:.0}% of the band", STEP_SHARE * 100.0),
            Figure::SwitchStep | Figure::ResetSeparation | Figure::Headroom | Figure::Saturation => "in the limit".to_string(),
        }
    }
}

fn scaled(value: f64, margin: f64, upper: bool) -> f64 {
    if upper {
        value * margin
    } else {
        value / margin
    }
}

// ROWS
#[derive(Clone, Debug, Deserialize)]
struct RowText {
    name: String,
    figure: String,
    min: Option<f64>,
    max: Option<f64>,
    #[serde(default)]
    unit: String,
    samples: Option<u32>,
    #[serde(default)]
    stretch: bool,
}

#[derive(Deserialize)]
struct LimitsText {
    #[serde(default, rename = "spec")]
    rows: Vec<RowText>,
}

/// One specification row that the search holds at every corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure_name: String,
    pub figure: Figure,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
}

/// The rows and corners of a limits file, as the search uses them.
#[derive(Clone, Debug)]
pub struct Specification {
    pub corners: Vec<Corner>,
    /// Rows that hold at every corner. Mismatch rows are left to the margins, and stretch rows
    /// are kept apart.
    pub binding: Vec<Row>,
    pub stretch: Vec<Row>,
}

impl Specification {
    pub fn load(path: &Path) -> Result<Specification, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
        Specification::parse(&text).map_err(|reason| format!("{}: {reason}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Specification, String> {
        let corners = corners::specification_corners(text)?;
        let limits: LimitsText = toml::from_str(text).map_err(|error| format!("not a limits file: {error}"))?;
        let mut binding = Vec::new();
        let mut stretch = Vec::new();
        for row in limits.rows {
            if row.min.is_none() && row.max.is_none() {
                return Err(format!("row {} has neither min nor max", row.name));
            }
            if let (Some(min), Some(max)) = (row.min, row.max) {
                if !(min < max) {
                    return Err(format!("row {} has min {min} not below max {max}", row.name));
                }
            }
            if row.samples.is_some() {
                continue;
            }
            let figure = Figure::parse(&row.figure)
                .ok_or_else(|| format!("row {} has figure {}, which sulgm size cannot predict", row.name, row.figure))?;
            let parsed = Row {
                name: row.name,
                figure_name: row.figure,
                figure,
                min: row.min,
                max: row.max,
                unit: row.unit,
            };
            if row.stretch {
                stretch.push(parsed);
            } else {
                binding.push(parsed);
            }
        }
        if binding.is_empty() {
            return Err("no binding row is given".to_string());
        }
        Ok(Specification { corners, binding, stretch })
    }
}

impl Row {
    /// How far the value lies inside the row after its margin, in the row's unit. A negative
    /// slack is a miss. A row with both limits counts the nearer one.
    pub fn slack(&self, value: f64) -> f64 {
        if !value.is_finite() {
            return f64::NEG_INFINITY;
        }
        let below = self.max.map(|max| max - self.figure.with_margin(value, true));
        let above = self.min.map(|min| self.figure.with_margin(value, false) - min);
        match (below, above) {
            (Some(below), Some(above)) => below.min(above),
            (Some(slack), None) | (None, Some(slack)) => slack,
            (None, None) => f64::NEG_INFINITY,
        }
    }

    pub fn holds(&self, value: f64) -> bool {
        self.slack(value) >= 0.0
    }

    pub fn limit_text(&self) -> String {
        match (self.min, self.max) {
            (Some(min), Some(max)) => format!("{min} to {max} {}", self.unit),
            (Some(min), None) => format!("at least {min} {}", self.unit),
            (None, Some(max)) => format!("at most {max} {}", self.unit),
            (None, None) => "no limit".to_string(),
        }
    }
}

/// The corner whose value lies least inside the row, the first of equals. NaN counts as the worst.
pub fn worst_corner(row: &Row, values: &[f64]) -> Option<usize> {
    let mut worst: Option<(usize, f64)> = None;
    for (index, value) in values.iter().enumerate() {
        let slack = row.slack(*value);
        if worst.map_or(true, |(_, least)| slack < least) {
            worst = Some((index, slack));
        }
    }
    worst.map(|(index, _)| index)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = r#"
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 85

[[spec]]
name = "gain_5k"
figure = "ac.gain_5k_db"
min = 39.0
max = 41.0
unit = "dB"

[[spec]]
name = "noise_3k"
figure = "noise.vn_3k_nv"
max = 31.0
unit = "nV/rtHz"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60.0
unit = "deg"

[[spec]]
name = "gain_5k_mismatch"
figure = "ac.gain_5k_db"
min = 39.0
max = 41.0
samples = 40

[[spec]]
name = "area_small"
figure = "preamp.area_um2"
max = 80000.0
stretch = true
"#;

    fn specification() -> Specification {
        Specification::parse(LIMITS).unwrap()
    }

    fn row(name: &str) -> Row {
        specification().binding.into_iter().find(|row| row.name == name).unwrap()
    }

    #[test]
    fn reads_binding_and_stretch_rows() {
        let specification = specification();
        let names: Vec<&str> = specification.binding.iter().map(|row| row.name.as_str()).collect();
        assert_eq!(names, ["gain_5k", "noise_3k", "phase_margin"]);
        assert_eq!(specification.stretch[0].figure, Figure::Area);
        assert_eq!(specification.corners.len(), 2);
    }

    #[test]
    fn margins_just_past_each_limit() {
        // 31/1.1 = 28.18 nV/rtHz is the most that the noise row takes.
        let noise = row("noise_3k");
        assert!(noise.holds(28.18));
        assert!(!noise.holds(28.19));
        // 39.3 dB to 40.7 dB for the gain row.
        let gain = row("gain_5k");
        assert!(gain.holds(39.301) && gain.holds(40.699));
        assert!(!gain.holds(39.299) && !gain.holds(40.701));
        let phase = row("phase_margin");
        assert!(phase.holds(75.01));
        assert!(!phase.holds(74.99));
        assert!(!phase.holds(f64::NAN));
    }

    #[test]
    fn worst_corner_in_both_orders() {
        let noise = row("noise_3k");
        assert_eq!(worst_corner(&noise, &[20.0, 25.0]), Some(1));
        assert_eq!(worst_corner(&noise, &[25.0, 20.0]), Some(0));
        let phase = row("phase_margin");
        assert_eq!(worst_corner(&phase, &[80.0, 75.0]), Some(1));
        assert_eq!(worst_corner(&phase, &[75.0, 80.0]), Some(0));
        // Of a two-sided row the nearer limit counts: 40.6 dB lies 0.1 dB inside, 39.5 dB 0.2 dB.
        let gain = row("gain_5k");
        assert_eq!(worst_corner(&gain, &[39.5, 40.6]), Some(1));
        assert_eq!(worst_corner(&gain, &[40.6, 39.5]), Some(0));
        assert_eq!(worst_corner(&gain, &[40.0, f64::NAN]), Some(1));
        assert_eq!(worst_corner(&gain, &[]), None);
    }

    #[test]
    fn unknown_figure_or_garbled_rows_fail() {
        let unknown = LIMITS.replace("noise.vn_3k_nv", "noise.vn_4k_nv");
        let error = Specification::parse(&unknown).unwrap_err();
        assert!(error.contains("cannot predict"), "{error}");
        let limitless = LIMITS.replace("min = 60.0\n", "");
        assert!(Specification::parse(&limitless).unwrap_err().contains("neither min nor max"));
        assert!(Specification::parse(&LIMITS.replace("max = 41.0", "max = 38.0")).is_err());
        assert!(Specification::parse("kit = \"nokit\"").is_err());
        assert!(Specification::parse("not toml [").is_err());
    }
}
