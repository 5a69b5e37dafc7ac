use std::fmt::Write as _;

use std::path::Path;

use crate::design::Design;
use crate::sizing::bias::{self, Bias, Sweeps};
use crate::sizing::leakage::{self, OnCurve, Shift};
use crate::sizing::loop_gain::{self, Capacitances, Network, Stability, GAIN_FREQUENCIES, LOOP_DEVICES};
use crate::sizing::noise::{self, Noise};
use crate::sizing::pseudo::{self, Rinc};
use crate::sizing::reset;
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
    pub network: Network,
    /// M1, M2, M3, M4, M6 and M7, in the order of LOOP_DEVICES.
    pub devices: [Capacitances; 6],
    pub stability: Stability,
    /// The closed reset path around V(OUT) = V(INM) at half the supply.
    pub reset_ohm: f64,
    /// The shift of OUT from VREF by the leakage of MP1's N-well.
    pub leak: Shift,
}

impl Prediction {
    pub fn noise_at(&self, frequency: f64) -> Option<&Noise> {
        self.noise.iter().find(|noise| noise.frequency == frequency)
    }

    /// The zero of the closed reset path with Cf, 1/(2 pi R Cf).
    pub fn reset_zero_hz(&self) -> f64 {
        reset::zero_hz(self.reset_ohm, self.network.cf)
    }
}

/// Every figure at the table's corner. The pseudoresistor's sweep and the reset path's run take
/// preamp_pseudo from `pseudo_cell`, and go in folders of their own below `folder`.
pub fn predict_corner(table: &Table, design: &Design, pseudo_cell: &str, folder: &Path) -> Result<Prediction, String> {
    let name = &table.corner.name;
    let within = |reason: String| format!("corner {name}: {reason}");
    let curve = pseudo::measure_curve(pseudo_cell, &table.corner, &folder.join("pseudo")).map_err(within)?;
    let rinc = curve.rinc;
    let reset_ohm = reset::measure(pseudo_cell, &table.corner, &folder.join("reset")).map_err(within)?;
    let well = leakage::mp1_well(design).map_err(within)?;
    let leakage = leakage::measure(&well, &table.corner, &folder.join("leakage")).map_err(within)?;
    let leak = Shift::new(name, well, leakage, &curve)?;
    // One gathering of the table's sweeps serves the bias, the noise and the loop.
    let sweeps = Sweeps::new(table);
    let bias = bias::solve_on(&sweeps, design).map_err(within)?;
    let current_noise = rinc.current_noise(&table.corner);
    let noise = FREQUENCIES
        .iter()
        .map(|frequency| noise::predict_on(&sweeps, design, &bias, current_noise, *frequency))
        .collect::<Result<Vec<_>, String>>()
        .map_err(|reason| format!("corner {name}: {reason}"))?;
    let (_, cf) = noise::feedback_capacitors(table, design)?;
    let network = Network::on(&sweeps, design, &bias, &rinc).map_err(within)?;
    let devices = loop_gain::device_capacitances(&sweeps, design, &bias).map_err(within)?;
    let stability = loop_gain::analyse(&network).map_err(within)?;
    Ok(Prediction {
        corner: name.clone(),
        bias,
        rinc,
        fl_hz: rinc.fl_hz(cf),
        noise,
        network,
        devices,
        stability,
        reset_ohm,
        leak,
    })
}

pub fn report(predictions: &[Prediction]) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "cin_pf is M1's gate with both overlaps, and the divider adds {:.0} fF of INM routing to it",
        noise::INM_ROUTING * 1e15
    );
    let _ = writeln!(text, "corner    idd_ua  gm1_us  gm3_us  gm6_us  cin_pf  factor  vn_1k_nv  vn_3k_nv  vn_3k_vref_nv  tail_3k_nv");
    for prediction in predictions {
        let bias = &prediction.bias;
        let (Some(low), Some(high)) = (prediction.noise_at(1e3), prediction.noise_at(3e3)) else {
            continue;
        };
        let _ = writeln!(
            text,
            "{:8}  {:6.2}  {:6.1}  {:6.1}  {:6.1}  {:6.3}  {:6.4}  {:8.2}  {:8.2}  {:13.2}  {:10.2}",
            prediction.corner,
            bias.supply_current * 1e6,
            bias.gm1 * 1e6,
            bias.gm3 * 1e6,
            bias.gm6 * 1e6,
            bias.cin * 1e12,
            high.factor,
            low.density() * 1e9,
            high.density() * 1e9,
            high.density_with_vref() * 1e9,
            high.tail.sqrt() * high.factor * 1e9
        );
    }
    let _ = writeln!(text, "\ncorner    rinc_ohm           fl_hz");
    for prediction in predictions {
        let limit = if prediction.rinc.bound { "below " } else { "" };
        let _ = writeln!(text, "{:8}  {:17}  {limit}{:.3e}", prediction.corner, prediction.rinc.to_string(), prediction.fl_hz);
    }
    let _ = writeln!(
        text,
        "\nloop gain of the four-node model with {:.0} pF on OUT, crossing and closed-loop gain",
        loop_gain::LOAD_CAPACITANCE * 1e12
    );
    let _ = writeln!(text, "corner    pm_deg  crossover_hz  gain_2k6_db  gain_5k_db  gain_8k2_db  opamp_1hz_db");
    for prediction in predictions {
        let stability = &prediction.stability;
        let gain = |frequency: f64| stability.gain_at(frequency).unwrap_or(f64::NAN);
        let _ = writeln!(
            text,
            "{:8}  {:6.1}  {:12.4e}  {:11.3}  {:10.3}  {:11.3}  {:12.1}",
            prediction.corner,
            stability.crossing.phase_margin_deg,
            stability.crossing.frequency,
            gain(GAIN_FREQUENCIES[0]),
            gain(GAIN_FREQUENCIES[1]),
            gain(GAIN_FREQUENCIES[2]),
            stability.opamp_gain_db
        );
    }
    let _ = writeln!(
        text,
        "\nreset path closed, its zero with Cf and how far the crossover lies above it, at least {:.0} times (DR10)",
        reset::ZERO_SEPARATION
    );
    let _ = writeln!(text, "corner    reset_mohm  zero_khz  crossover_over_zero");
    for prediction in predictions {
        let zero = prediction.reset_zero_hz();
        let _ = writeln!(
            text,
            "{:8}  {:10.2}  {:8.2}  {:19.1}",
            prediction.corner,
            prediction.reset_ohm * 1e-6,
            zero * 1e-3,
            prediction.stability.crossing.frequency / zero
        );
    }
    report_leakage(&mut text, predictions);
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
    let _ = writeln!(
        text,
        "\ndevice capacitances of the loop model in fF, gate to source and bulk, gate to drain with the overlap, and drain junction"
    );
    let _ = writeln!(text, "corner    device   cgs_ff   cgd_ff   cdb_ff");
    for prediction in predictions {
        for (name, device) in LOOP_DEVICES.iter().zip(&prediction.devices) {
            let _ = writeln!(
                text,
                "{:8}  {:6}  {:7.2}  {:7.2}  {:7.2}",
                prediction.corner,
                name,
                device.gate_source * 1e15,
                device.gate_drain * 1e15,
                device.drain * 1e15
            );
        }
    }
    let _ = writeln!(
        text,
        "\nnode capacitances of the loop model in fF, OUT without and with CL and the feedback load"
    );
    let _ = writeln!(text, "corner    mirror_ff      c1_ff  cgd4_ff  cgd6_ff    cc_ff   out_ff  out_loaded_ff");
    for prediction in predictions {
        let network = &prediction.network;
        let _ = writeln!(
            text,
            "{:8}  {:9.2}  {:9.2}  {:7.2}  {:7.2}  {:7.2}  {:7.2}  {:13.2}",
            prediction.corner,
            network.mirror_capacitance * 1e15,
            network.stage1_capacitance * 1e15,
            network.mirror_to_stage1 * 1e15,
            network.stage1_to_out * 1e15,
            network.cc * 1e15,
            network.out_capacitance * 1e15,
            network.loaded_out_capacitance() * 1e15
        );
    }
    text
}

/// One line a corner with the leakage of MP1's N-well, Rinc and the shift of OUT that they give.
fn report_leakage(text: &mut String, predictions: &[Prediction]) {
    let Some(first) = predictions.first() else {
        return;
    };
    let _ = writeln!(
        text,
        "\nleakage of MP1's N-well of {} to the substrate at VDD/2, through the junction diodes of {} in {}\n\
         and through the whole subcircuit, and the shift of OUT from VREF, at most {} V, as I_leak x Rinc\n\
         and where the sweep carries I_leak into INM on top of the cell's own leakage",
        first.leak.junction,
        leakage::SUBCIRCUIT,
        leakage::LIBRARY,
        leakage::SHIFT_LIMIT
    );
    let _ = writeln!(
        text,
        "corner    leak_a     subcircuit_a  rinc_ohm           shift_mv           on_sweep_mv                  verdict"
    );
    for prediction in predictions {
        let leak = &prediction.leak;
        let shift = if leak.rinc.bound {
            format!("above {:.3e}", leak.linear * 1e3)
        } else {
            format!("{:.3e}", leak.linear * 1e3)
        };
        let on_sweep = match leak.on_curve {
            OnCurve::At(voltage) => format!("{:.3e}", voltage * 1e3),
            OnCurve::Unresolved { low, high } => format!("between {:+.0} and {:+.0}", low * 1e3, high * 1e3),
            OnCurve::Beyond { end } => format!("past +{:.0}, {end:.2e} A there", pseudo::SWEEP_HALF_SPAN * 1e3),
        };
        let _ = writeln!(
            text,
            "{:8}  {:9.3e}  {:12.3e}  {:17}  {:17}  {:27}  {}",
            prediction.corner,
            leak.leakage.junction,
            leak.leakage.terminal,
            leak.rinc.to_string(),
            shift,
            on_sweep,
            leak.verdict()
        );
    }
    if let Some(worst) = leakage::worst(predictions.iter().map(|prediction| &prediction.leak)) {
        let _ = writeln!(text, "largest shift at {}", worst.corner);
    }
}
