use std::fmt::Write as _;

use std::path::Path;

use crate::design::Design;
use crate::sizing::bias::{self, Bias};
use crate::sizing::noise::{self, Noise};
use crate::sizing::pseudo::{self, Rinc};
use crate::sizing::tables::Table;

pub const FREQUENCIES: [f64; 2] = [1e3, 3e3];

/// The figures that the tool predicts for one corner.
#[derive(Clone, Debug)]
pub struct Prediction {
    pub corner: String,
    pub bias: Bias,
    pub rinc: Rinc,
    /// fL = 1/(2 pi Rinc Cf), an upper bound when Rinc is.
    pub fl_hz: f64,
    /// At 1 kHz and 3 kHz.
    pub noise: Vec<Noise>,
}

impl Prediction {
    pub fn noise_at(&self, frequency: f64) -> Option<&Noise> {
        self.noise.iter().find(|noise| noise.frequency == frequency)
    }
}

/// Every figure at the table's corner. The pseudoresistor's sweep runs in `folder`.
pub fn predict_corner(table: &Table, design: &Design, folder: &Path) -> Result<Prediction, String> {
    let name = &table.corner.name;
    let rinc = pseudo::measure(design, &table.corner, folder).map_err(|reason| format!("corner {name}: {reason}"))?;
    let bias = bias::solve(table, design).map_err(|reason| format!("corner {name}: {reason}"))?;
    let current_noise = rinc.current_noise(&table.corner);
    let noise = FREQUENCIES
        .iter()
        .map(|frequency| noise::predict(table, design, &bias, current_noise, *frequency))
        .collect::<Result<Vec<_>, String>>()
        .map_err(|reason| format!("corner {name}: {reason}"))?;
    let (_, cf) = noise::feedback_capacitors(table, design)?;
    Ok(Prediction {
        corner: name.clone(),
        bias,
        rinc,
        fl_hz: rinc.fl_hz(cf),
        noise,
    })
}

pub fn report(predictions: &[Prediction]) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "cin_pf is M1's gate with both overlaps, and the divider adds {:.0} fF of INM routing to it",
        noise::INM_ROUTING * 1e15
    );
    let _ = writeln!(text, "corner    idd_ua  gm1_us  gm3_us  gm6_us  cin_pf  factor  vn_1k_nv  vn_3k_nv  vn_3k_vref_nv");
    for prediction in predictions {
        let bias = &prediction.bias;
        let (Some(low), Some(high)) = (prediction.noise_at(1e3), prediction.noise_at(3e3)) else {
            continue;
        };
        let _ = writeln!(
            text,
            "{:8}  {:6.2}  {:6.1}  {:6.1}  {:6.1}  {:6.3}  {:6.4}  {:8.2}  {:8.2}  {:13.2}",
            prediction.corner,
            bias.supply_current * 1e6,
            bias.gm1 * 1e6,
            bias.gm3 * 1e6,
            bias.gm6 * 1e6,
            bias.cin * 1e12,
            high.factor,
            low.density() * 1e9,
            high.density() * 1e9,
            high.density_with_vref() * 1e9
        );
    }
    let _ = writeln!(text, "\ncorner    rinc_ohm           fl_hz");
    for prediction in predictions {
        let limit = if prediction.rinc.bound { "below " } else { "" };
        let _ = writeln!(text, "{:8}  {:17}  {limit}{:.3e}", prediction.corner, prediction.rinc.to_string(), prediction.fl_hz);
    }
    let _ = writeln!(text, "\ncorner    vsg8_v  vsg1_v  vsd1_v  vgs3_v  vsd5_v  vgs6_v  tail_ua  second_ua");
    for prediction in predictions {
        let bias = &prediction.bias;
        let _ = writeln!(
            text,
            "{:8}  {:6.3}  {:6.3}  {:6.3}  {:6.3}  {:6.3}  {:6.3}  {:7.2}  {:9.2}",
            prediction.corner,
            bias.vsg8,
            bias.vsg1,
            bias.vsd1,
            bias.vgs3,
            bias.vsd5,
            bias.vgs6,
            bias.tail_current * 1e6,
            bias.second_stage_current * 1e6
        );
    }
    text
}
