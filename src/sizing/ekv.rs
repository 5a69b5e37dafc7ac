pub const BOLTZMANN: f64 = 1.380649e-23;
pub const ELECTRON_CHARGE: f64 = 1.602176634e-19;

/// The fit window in inversion coefficient, weak to moderate inversion, where the sizing works.
pub const FIT_LEAST_IC: f64 = 0.01;
pub const FIT_GREATEST_IC: f64 = 10.0;

pub fn thermal_voltage(temp_celsius: f64) -> f64 {
    BOLTZMANN * (temp_celsius + 273.15) / ELECTRON_CHARGE
}

/// gm/ID from equation 3.15 of System and Analog Front-End Design for Wireless Optogenetics and
/// Marine Mammal Science, section 3.2, with kappa = 1/n.
pub fn gm_over_id(ic: f64, n: f64, thermal_voltage: f64) -> f64 {
    2.0 / (n * thermal_voltage * (1.0 + (1.0 + 4.0 * ic).sqrt()))
}

/// The inversion coefficient at which equation 3.15 gives this gm/ID, or None above the weak
/// inversion limit 1/(n UT).
pub fn ic_from_gm_over_id(gm_over_id: f64, n: f64, thermal_voltage: f64) -> Option<f64> {
    let ratio = gm_over_id * n * thermal_voltage;
    if !(ratio > 0.0 && ratio <= 1.0) {
        return None;
    }
    let root = 2.0 / ratio - 1.0;
    Some((root * root - 1.0) / 4.0)
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EkvFit {
    /// Specific current of the tabulated device, in A.
    pub specific_current: f64,
    pub slope_factor: f64,
    /// Relative error of the fitted gm/ID against the table, over the fit window.
    pub rms_error: f64,
    pub greatest_error: f64,
    pub points: usize,
}

/// Fits IS and n of equation 3.15 to a swept device by least squares on the relative error of
/// gm/ID over the window FIT_LEAST_IC to FIT_GREATEST_IC.
pub fn fit(currents: &[f64], transconductances: &[f64], thermal_voltage: f64) -> Result<EkvFit, String> {
    if currents.len() != transconductances.len() {
        return Err("currents and transconductances differ in count".to_string());
    }
    let points: Vec<(f64, f64)> = currents
        .iter()
        .zip(transconductances)
        .filter(|(current, gm)| **current > 0.0 && **gm > 0.0 && current.is_finite() && gm.is_finite())
        .map(|(current, gm)| (*current, gm / current))
        .collect();
    if points.len() < 10 {
        return Err(format!("only {} points carry current", points.len()));
    }

    // FIRST GUESS
    let peak = points.iter().map(|point| point.1).fold(f64::MIN, f64::max);
    let slope_guess = 1.0 / (thermal_voltage * peak);
    // At IC = 1 equation 3.15 gives gm/ID = 0.618 of its weak-inversion value.
    let unity = 2.0 / (1.0 + 5.0_f64.sqrt());
    let current_guess = crossing_current(&points, unity * peak)
        .ok_or("gm/ID never falls to 0.618 of its peak, so the sweep does not reach moderate inversion")?;

    // WINDOW
    let window: Vec<(f64, f64)> = points
        .iter()
        .copied()
        .filter(|(current, _)| {
            let ic = current / current_guess;
            (FIT_LEAST_IC..=FIT_GREATEST_IC).contains(&ic)
        })
        .collect();
    if window.len() < 10 {
        return Err(format!("only {} points lie between IC {FIT_LEAST_IC} and {FIT_GREATEST_IC}", window.len()));
    }

    // LEAST SQUARES
    let cost = |log_current: f64, slope: f64| -> f64 {
        let specific = log_current.exp();
        window
            .iter()
            .map(|(current, measured)| {
                let model = gm_over_id(current / specific, slope, thermal_voltage);
                let error = model / measured - 1.0;
                error * error
            })
            .sum()
    };
    let best_current_for = |slope: f64| -> f64 {
        let centre = current_guess.ln();
        golden_minimum(|log_current| cost(log_current, slope), centre - 2.0, centre + 2.0)
    };
    let slope = golden_minimum(
        |slope| cost(best_current_for(slope), slope),
        0.8 * slope_guess,
        1.25 * slope_guess,
    );
    let specific_current = best_current_for(slope).exp();

    let errors: Vec<f64> = window
        .iter()
        .map(|(current, measured)| (gm_over_id(current / specific_current, slope, thermal_voltage) / measured - 1.0).abs())
        .collect();
    let rms_error = (errors.iter().map(|error| error * error).sum::<f64>() / errors.len() as f64).sqrt();
    let greatest_error = errors.iter().copied().fold(0.0, f64::max);
    Ok(EkvFit {
        specific_current,
        slope_factor: slope,
        rms_error,
        greatest_error,
        points: window.len(),
    })
}

/// The current at which gm/ID first falls through `level`, interpolated in log current.
fn crossing_current(points: &[(f64, f64)], level: f64) -> Option<f64> {
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| a.0.total_cmp(&b.0));
    let peak_index = sorted
        .iter()
        .enumerate()
        .max_by(|a, b| a.1 .1.total_cmp(&b.1 .1))
        .map(|(index, _)| index)?;
    sorted[peak_index..].windows(2).find_map(|pair| {
        let (low, high) = (pair[0], pair[1]);
        if low.1 >= level && high.1 < level {
            let fraction = (low.1 - level) / (low.1 - high.1);
            Some((low.0.ln() + fraction * (high.0.ln() - low.0.ln())).exp())
        } else {
            None
        }
    })
}

/// Golden-section search for the least value of a function of one variable on [low, high],
/// ended by a count of steps.
fn golden_minimum(function: impl Fn(f64) -> f64, mut low: f64, mut high: f64) -> f64 {
    const STEPS: usize = 80;
    let ratio = (5.0_f64.sqrt() - 1.0) / 2.0;
    let mut inner_low = high - ratio * (high - low);
    let mut inner_high = low + ratio * (high - low);
    let mut value_low = function(inner_low);
    let mut value_high = function(inner_high);
    for _ in 0..STEPS {
        if value_low < value_high {
            high = inner_high;
            inner_high = inner_low;
            value_high = value_low;
            inner_low = high - ratio * (high - low);
            value_low = function(inner_low);
        } else {
            low = inner_low;
            inner_low = inner_high;
            value_low = value_high;
            inner_high = low + ratio * (high - low);
            value_high = function(inner_high);
        }
    }
    (low + high) / 2.0
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep(specific: f64, slope: f64, thermal: f64) -> (Vec<f64>, Vec<f64>) {
        let currents: Vec<f64> = (0..120).map(|step| specific * 10f64.powf(-4.0 + step as f64 * 0.05)).collect();
        let gms = currents
            .iter()
            .map(|current| current * gm_over_id(current / specific, slope, thermal))
            .collect();
        (currents, gms)
    }

    #[test]
    fn thermal_voltage_at_room_temperature() {
        assert!((thermal_voltage(27.0) - 0.025865).abs() < 1e-5);
    }

    #[test]
    fn weak_inversion_limit() {
        let thermal = 0.026;
        let limit = gm_over_id(0.0, 1.4, thermal);
        assert!((limit - 1.0 / (1.4 * thermal)).abs() < 1e-9);
        assert!(ic_from_gm_over_id(limit * 1.01, 1.4, thermal).is_none());
        let ic = ic_from_gm_over_id(gm_over_id(3.8, 1.4, thermal), 1.4, thermal).unwrap();
        assert!((ic - 3.8).abs() < 1e-9);
    }

    #[test]
    fn recovers_an_exact_ekv_device() {
        let thermal = thermal_voltage(27.0);
        let (currents, gms) = sweep(2.5e-7, 1.32, thermal);
        let fitted = fit(&currents, &gms, thermal).unwrap();
        assert!((fitted.specific_current / 2.5e-7 - 1.0).abs() < 1e-3, "{fitted:?}");
        assert!((fitted.slope_factor / 1.32 - 1.0).abs() < 1e-3, "{fitted:?}");
        assert!(fitted.greatest_error < 1e-4, "{fitted:?}");
    }

    #[test]
    fn reports_the_error_of_a_device_that_is_not_ekv() {
        let thermal = thermal_voltage(27.0);
        let (currents, mut gms) = sweep(2.5e-7, 1.32, thermal);
        // Mobility loss: gm/ID 20% low at IC 10, growing with the root of IC.
        for (gm, current) in gms.iter_mut().zip(&currents) {
            *gm /= 1.0 + 0.2 * (current / 2.5e-7 / 10.0).sqrt();
        }
        let fitted = fit(&currents, &gms, thermal).unwrap();
        assert!(fitted.greatest_error > 0.01, "{fitted:?}");
    }

    #[test]
    fn refuses_a_sweep_without_moderate_inversion() {
        let thermal = thermal_voltage(27.0);
        let (currents, gms) = sweep(2.5e-7, 1.32, thermal);
        let weak = currents.iter().position(|current| *current > 2.5e-8).unwrap();
        assert!(fit(&currents[..weak], &gms[..weak], thermal).is_err());
        assert!(fit(&currents[..5], &gms[..5], thermal).is_err());
        assert!(fit(&currents, &gms[..50], thermal).is_err());
    }
}
