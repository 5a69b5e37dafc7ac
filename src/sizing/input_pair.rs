use std::fmt::Write as _;

use crate::sizing::tables::{Flavour, Table};

/// The sizes of finding DR11 of the plan's review: gate area, drain current and frequency.
pub const GATE_AREAS_UM2: [f64; 2] = [1_000.0, 10_000.0];
pub const CURRENTS: [f64; 2] = [10e-6, 40e-6];
pub const FREQUENCIES: [f64; 2] = [1e3, 3e3];
pub const LENGTH_UM: f64 = 1.0;
/// The pair's share of the op-amp noise at 3 kHz in the plan's budget (Hydrophone preamplifier
/// and the sulgm sizing tool, Budgets), in V/rtHz. Each device of the pair carries half its power.
pub const PAIR_BUDGET: f64 = 19e-9;
pub const BUDGET_FREQUENCY: f64 = 3e3;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PairPoint {
    pub area_um2: f64,
    pub current: f64,
    pub frequency: f64,
    /// Gate-referred noise density of one device, in V/rtHz.
    pub nmos: f64,
    pub pmos: f64,
    /// Gate area that the NMOS needs at the same current for the PMOS's noise, over the PMOS area.
    pub nmos_area_ratio: Option<f64>,
}

impl PairPoint {
    pub fn pmos_is_quieter(&self) -> bool {
        self.pmos < self.nmos
    }
}

pub fn density(table: &Table, flavour: Flavour, area_um2: f64, current: f64, frequency: f64) -> Result<f64, String> {
    table
        .gate_noise(flavour, LENGTH_UM, area_um2 / LENGTH_UM, current, frequency)
        .map(f64::sqrt)
}

pub fn compare(table: &Table) -> Result<Vec<PairPoint>, String> {
    let mut points = Vec::new();
    for area_um2 in GATE_AREAS_UM2 {
        for current in CURRENTS {
            for frequency in FREQUENCIES {
                let nmos = density(table, Flavour::Nmos, area_um2, current, frequency)?;
                let pmos = density(table, Flavour::Pmos, area_um2, current, frequency)?;
                let nmos_area_ratio = matching_area(table, Flavour::Nmos, pmos, current, frequency, area_um2)
                    .map(|area| area / area_um2);
                points.push(PairPoint {
                    area_um2,
                    current,
                    frequency,
                    nmos,
                    pmos,
                    nmos_area_ratio,
                });
            }
        }
    }
    Ok(points)
}

/// The gate area at which a flavour reaches a noise density at this current, by bisection in log
/// area over a factor of 30 either side of the start. None when the noise points do not reach it.
pub fn matching_area(table: &Table, flavour: Flavour, target: f64, current: f64, frequency: f64, start_um2: f64) -> Option<f64> {
    const STEPS: usize = 60;
    let excess = |area: f64| density(table, flavour, area, current, frequency).ok().map(|noise| noise - target);
    let (mut low, mut high) = ((start_um2 / 30.0).ln(), (start_um2 * 30.0).ln());
    // Keep the bracket inside the tabulated current densities.
    while excess(low.exp()).is_none() && low < high {
        low += 0.01;
    }
    while excess(high.exp()).is_none() && high > low {
        high -= 0.01;
    }
    let (at_low, at_high) = (excess(low.exp())?, excess(high.exp())?);
    if at_low.signum() == at_high.signum() {
        return None;
    }
    for _ in 0..STEPS {
        let middle = (low + high) / 2.0;
        let at_middle = excess(middle.exp())?;
        if at_middle.signum() == at_low.signum() {
            low = middle;
        } else {
            high = middle;
        }
    }
    Some(((low + high) / 2.0).exp())
}

/// Gate area that each flavour needs at one current for the pair's budget at 3 kHz.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BudgetArea {
    pub current: f64,
    pub nmos_um2: Option<f64>,
    pub pmos_um2: Option<f64>,
}

impl BudgetArea {
    pub fn pmos_needs_less(&self) -> bool {
        match (self.nmos_um2, self.pmos_um2) {
            (Some(nmos), Some(pmos)) => pmos < nmos,
            (None, Some(_)) => true,
            _ => false,
        }
    }
}

pub fn budget_areas(table: &Table) -> Vec<BudgetArea> {
    let target = PAIR_BUDGET / 2.0_f64.sqrt();
    CURRENTS
        .iter()
        .map(|current| BudgetArea {
            current: *current,
            nmos_um2: matching_area(table, Flavour::Nmos, target, *current, BUDGET_FREQUENCY, 1_000.0),
            pmos_um2: matching_area(table, Flavour::Pmos, target, *current, BUDGET_FREQUENCY, 1_000.0),
        })
        .collect()
}

/// The plan's PMOS input pair holds when the PMOS needs the smaller gate area for the pair's
/// noise budget at every current of DR11.
pub fn pmos_choice_holds(areas: &[BudgetArea]) -> bool {
    !areas.is_empty() && areas.iter().all(BudgetArea::pmos_needs_less)
}

pub fn report(corner: &str, points: &[PairPoint], areas: &[BudgetArea]) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "input pair at corner {corner}, L = {LENGTH_UM} um, gate-referred noise of one device");
    let _ = writeln!(text, "gate_um2  id_ua  f_hz  nmos_nv  pmos_nv  nmos_area_for_pmos_noise");
    for point in points {
        let ratio = match point.nmos_area_ratio {
            Some(ratio) => format!("{ratio:.2} x"),
            None => "outside the noise points".to_string(),
        };
        let _ = writeln!(
            text,
            "{:8.0}  {:5.0}  {:4.0}  {:7.1}  {:7.1}  {ratio}",
            point.area_um2,
            point.current * 1e6,
            point.frequency,
            point.nmos * 1e9,
            point.pmos * 1e9
        );
    }
    let quieter: Vec<String> = points
        .iter()
        .filter(|point| !point.pmos_is_quieter())
        .map(|point| format!("{:.0} um2 at {:.0} uA and {:.0} Hz", point.area_um2, point.current * 1e6, point.frequency))
        .collect();
    if !quieter.is_empty() {
        let _ = writeln!(text, "the NMOS is the quieter device at {}", quieter.join(", "));
    }
    let area_text = |area: Option<f64>| match area {
        Some(area) => format!("{area:.0} um2"),
        None => "out of reach".to_string(),
    };
    let _ = writeln!(
        text,
        "gate area of one device for {:.1} nV/rtHz at {:.0} Hz, the pair's {:.0} nV/rtHz budget",
        PAIR_BUDGET / 2.0_f64.sqrt() * 1e9,
        BUDGET_FREQUENCY,
        PAIR_BUDGET * 1e9
    );
    for area in areas {
        let ratio = match (area.nmos_um2, area.pmos_um2) {
            (Some(nmos), Some(pmos)) => format!(", NMOS over PMOS {:.2}", nmos / pmos),
            _ => String::new(),
        };
        let _ = writeln!(
            text,
            "  {:.0} uA: nmos {}, pmos {}{ratio}",
            area.current * 1e6,
            area_text(area.nmos_um2),
            area_text(area.pmos_um2)
        );
    }
    let verdict = if pmos_choice_holds(areas) {
        "holds, the PMOS needs the smaller gate area for the budget at every current"
    } else {
        "does not hold, the PMOS does not need the smaller gate area for the budget at every current"
    };
    let _ = writeln!(text, "PMOS input pair: {verdict}");
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(nmos: f64, pmos: f64) -> PairPoint {
        PairPoint {
            area_um2: 1000.0,
            current: 10e-6,
            frequency: 1e3,
            nmos,
            pmos,
            nmos_area_ratio: None,
        }
    }

    fn area(nmos: Option<f64>, pmos: Option<f64>) -> BudgetArea {
        BudgetArea {
            current: 10e-6,
            nmos_um2: nmos,
            pmos_um2: pmos,
        }
    }

    #[test]
    fn matching_area_by_hand() {
        // Flicker noise alone: Sv = kf / (area f), so the area for a target is kf / (target^2 f).
        // 650 nV um at 1 kHz is a kf of 4.2e-10 V^2 um^2 at 1 Hz.
        let kf = (650e-9_f64).powi(2) * 1e3;
        let table = Table::flicker_only(Flavour::Nmos, LENGTH_UM, &[(1e-10, kf), (1e-8, kf), (1e-6, kf)]);
        let target = 13.4e-9;
        let area = matching_area(&table, Flavour::Nmos, target, 10e-6, 3e3, 1_000.0).unwrap();
        let by_hand = kf / (target * target * 3e3);
        assert!((area / by_hand - 1.0).abs() < 1e-6, "{area} against {by_hand}");
        assert!((by_hand - 784.3).abs() < 0.1, "{by_hand}");
        // A target that needs an area far past the bracket is out of reach.
        assert!(matching_area(&table, Flavour::Nmos, 0.1e-9, 10e-6, 3e3, 1_000.0).is_none());
        assert!(matching_area(&table, Flavour::Pmos, target, 10e-6, 3e3, 1_000.0).is_none());
    }

    #[test]
    fn choice_needs_the_smaller_pmos_area_at_every_current() {
        assert!(pmos_choice_holds(&[area(Some(1200.0), Some(500.0)), area(Some(900.0), Some(450.0))]));
        assert!(!pmos_choice_holds(&[area(Some(1200.0), Some(500.0)), area(Some(450.0), Some(900.0))]));
        assert!(!pmos_choice_holds(&[area(Some(450.0), Some(900.0)), area(Some(1200.0), Some(500.0))]));
        assert!(!pmos_choice_holds(&[area(Some(500.0), Some(500.0))]));
        assert!(pmos_choice_holds(&[area(None, Some(500.0))]));
        assert!(!pmos_choice_holds(&[area(Some(500.0), None)]));
        assert!(!pmos_choice_holds(&[area(None, None)]));
        assert!(!pmos_choice_holds(&[]));
    }

    #[test]
    fn report_names_the_quieter_nmos_points() {
        let areas = [area(Some(1200.0), Some(500.0))];
        let text = report("tt", &[point(20e-9, 14e-9), point(6e-9, 8e-9)], &areas);
        assert!(text.contains("the NMOS is the quieter device at 1000 um2 at 10 uA and 1000 Hz"), "{text}");
        assert!(text.contains("10 uA: nmos 1200 um2, pmos 500 um2, NMOS over PMOS 2.40"), "{text}");
        assert!(text.contains("PMOS input pair: holds"), "{text}");
        let text = report("tt", &[point(20e-9, 14e-9)], &[area(Some(450.0), Some(900.0))]);
        assert!(text.contains("PMOS input pair: does not hold"), "{text}");
    }
}
