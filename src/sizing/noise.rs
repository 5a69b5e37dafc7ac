use std::f64::consts::PI;

use crate::design::{Design, Role};
use crate::kit;
use crate::sizing::bias::{Bias, Device, Sweeps, IBIAS};
use crate::sizing::ekv::BOLTZMANN;
use crate::sizing::tables::Table;

/// Capacitance of INM to ground besides M1's gate. The extraction of preamp_caps gives 69.6 fF
/// to VSS and substrate (Capacitor array note, Results), and we round it up to 100 fF for the
/// route to the input pair, which is not drawn yet.
pub const INM_ROUTING: f64 = 100e-15;
/// The source that defines the VREF pin's noise limit, 8 nV/rtHz at 3 kHz (finding DR9).
pub const VREF_RESISTANCE: f64 = 500e3;
pub const VREF_CAPACITANCE: f64 = 1.2e-9;

/// Input-referred noise of the preamplifier at one frequency. Densities are in V^2/Hz unless
/// the name says otherwise.
#[derive(Clone, Debug, PartialEq)]
pub struct Noise {
    pub frequency: f64,
    /// Both input devices, at the op-amp's input.
    pub pair: f64,
    /// Both mirror devices, at the op-amp's input.
    pub mirror: f64,
    /// The tail current's noise, from M5 and from M8 through M5, at the op-amp's input. It moves
    /// the tail node, which M1's gate-source capacitance couples onto INM, and the first stage's
    /// imbalance turns a little of it into a differential current.
    pub tail: f64,
    /// Equation 3.1 with the table's thermal and flicker terms.
    pub opamp: f64,
    pub ci: f64,
    pub cf: f64,
    pub cin: f64,
    /// (Ci + Cf + Cin)/Ci of equation 3.28, with Cin of M1 and the routing of INM.
    pub factor: f64,
    /// The pseudoresistor's current noise at INM, referred to IN through Ci.
    pub pseudoresistor: f64,
    /// The VREF source alone at its pin.
    pub vref_source: f64,
}

impl Noise {
    /// Input-referred density of the preamplifier with a noiseless VREF, in V/rtHz.
    pub fn density(&self) -> f64 {
        (self.factor * self.factor * self.opamp + self.pseudoresistor).sqrt()
    }

    /// The same with VREF fed through the source of its pin, which reaches IN through the same
    /// factor as the op-amp's own noise.
    pub fn density_with_vref(&self) -> f64 {
        (self.density().powi(2) + self.factor * self.factor * self.vref_source).sqrt()
    }
}

/// One array unit at the corner's capacitor corner, in farad.
pub fn unit_capacitance(table: &Table, design: &Design) -> Result<f64, String> {
    let scale = kit::mim_area_scale(table.corner.cap.as_deref())?;
    let side = design.caps.unit_side_um;
    Ok(kit::mim_capacitance_at_ff(side, side, scale) * 1e-15)
}

/// Ci and Cf of the design at the corner's capacitor corner, in farad.
pub fn feedback_capacitors(table: &Table, design: &Design) -> Result<(f64, f64), String> {
    let unit = unit_capacitance(table, design)?;
    Ok((design.caps.ci_units as f64 * unit, design.caps.cf_units as f64 * unit))
}

/// `pseudoresistor_current` is the pair's current noise at INM in A^2/Hz.
pub fn predict(table: &Table, design: &Design, bias: &Bias, pseudoresistor_current: f64, frequency: f64) -> Result<Noise, String> {
    predict_on(&Sweeps::new(table), design, bias, pseudoresistor_current, frequency)
}

/// The share of a tail current that leaves the first stage as a differential current, with the
/// gates and the first-stage output at AC ground, as the loop holds them below its crossover.
/// M1's drain sits on the mirror diode and M2's on the output, so their drain-source voltages
/// move apart with the tail, and M4 copies M3 at another drain voltage.
pub fn tail_imbalance(sweeps: &Sweeps, design: &Design, bias: &Bias) -> Result<f64, String> {
    let vsd2 = bias.vref + bias.vsg1 - bias.vgs6;
    let input = Device::of_role(sweeps, design, Role::InputPair)?;
    let mirror = Device::of_role(sweeps, design, Role::Mirror)?;
    let (m1, m2) = (input.point(bias.vsg1, bias.vsd1)?, input.point(bias.vsg1, vsd2)?);
    let (m3, m4) = (mirror.point(bias.vgs3, bias.vgs3)?, mirror.point(bias.vgs3, bias.vgs6)?);
    let diode = (m3.gm + m3.gds) * mirror.width_um;
    let one = (m1.gm + m1.gds) * input.width_um / (1.0 + m1.gds * input.width_um / diode);
    let two = (m2.gm + m2.gds) * input.width_um;
    let copy = m4.gm * mirror.width_um / diode;
    Ok((copy * one - two) / (one + two))
}

pub fn predict_on(sweeps: &Sweeps, design: &Design, bias: &Bias, pseudoresistor_current: f64, frequency: f64) -> Result<Noise, String> {
    let tail = tail_noise(sweeps, design, bias, frequency)?;
    assemble(sweeps.table, design, bias, pseudoresistor_current, frequency, tail)
}

/// The tail current's noise at the op-amp's input, in V^2/Hz. M8's gate noise reaches M5's gate
/// whole, since IBIAS feeds the diode from a high impedance.
pub fn tail_noise(sweeps: &Sweeps, design: &Design, bias: &Bias, frequency: f64) -> Result<f64, String> {
    let table = sweeps.table;
    let family = |role: Role, current: f64| {
        let device = design.devices.device(role);
        table.gate_noise(design.flavour(role), device.length_um, device.width_um(), current, frequency)
    };
    let tail_device = Device::of_role(sweeps, design, Role::Tail)?;
    let gm5 = tail_device.point(bias.vsg8, bias.vsd5)?.gm * tail_device.width_um;
    let current = gm5 * gm5 * (family(Role::Tail, bias.tail_current)? + family(Role::BiasDiode, IBIAS)?);
    let (ci, cf) = feedback_capacitors(table, design)?;
    let input = Device::of_role(sweeps, design, Role::InputPair)?;
    let m1 = input.point(bias.vsg1, bias.vsd1)?;
    let gate_source = (m1.cgg - m1.cgd + m1.cgsol) * input.width_um;
    let imbalance = tail_imbalance(sweeps, design, bias)?;
    Ok(tail_at_input(gate_source, ci + cf + bias.cin + INM_ROUTING, imbalance, current, bias.gm1))
}

/// A tail current of density `current` moves the tail node by i/(2 gm1). The charge that Cgs1
/// puts on INM is what Cf must return, which at the op-amp's input reads as Cgs1/(Ci + Cf + Cin)
/// of that move. The imbalance adds i/gm1 times its share, taken in phase as the worse case.
pub fn tail_at_input(gate_source: f64, inm_capacitance: f64, imbalance: f64, current: f64, gm1: f64) -> f64 {
    let coupling = gate_source / inm_capacitance / 2.0;
    (coupling + imbalance.abs()).powi(2) * current / (gm1 * gm1)
}

/// Every term of the noise at one frequency, with the tail's share given.
fn assemble(table: &Table, design: &Design, bias: &Bias, pseudoresistor_current: f64, frequency: f64, tail: f64) -> Result<Noise, String> {
    // Gate-referred noise of one device of a first-stage branch.
    let branch = |role: Role| {
        let device = design.devices.device(role);
        table.gate_noise(design.flavour(role), device.length_um, device.width_um(), bias.tail_current / 2.0, frequency)
    };
    let pair = 2.0 * branch(Role::InputPair)?;
    let mirror = 2.0 * branch(Role::Mirror)? * (bias.gm3 / bias.gm1).powi(2);
    let (ci, cf) = feedback_capacitors(table, design)?;
    let cin = bias.cin + INM_ROUTING;
    let thermal = 4.0 * BOLTZMANN * (table.corner.temp + 273.15);
    let vref_pole = 2.0 * PI * frequency * VREF_RESISTANCE * VREF_CAPACITANCE;
    Ok(Noise {
        frequency,
        pair,
        mirror,
        tail,
        opamp: pair + mirror + tail,
        ci,
        cf,
        cin,
        factor: (ci + cf + cin) / ci,
        pseudoresistor: pseudoresistor_current / (2.0 * PI * frequency * ci).powi(2),
        vref_source: thermal * VREF_RESISTANCE / (1.0 + vref_pole * vref_pole),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::tables::Flavour;

    fn noise() -> Noise {
        Noise {
            frequency: 3e3,
            pair: 2.0 * 100e-18,
            mirror: 2.0 * 25e-18,
            tail: 0.0,
            opamp: 250e-18,
            ci: 28e-12,
            cf: 0.28e-12,
            cin: 2.0e-12,
            factor: 30.28 / 28.0,
            pseudoresistor: 0.0,
            vref_source: 64e-18,
        }
    }

    #[test]
    fn density_scales_by_the_divider() {
        let noise = noise();
        // sqrt(250e-18) = 15.81 nV, times 30.28/28.
        assert!((noise.density() - 15.811e-9 * 1.08143).abs() < 1e-12, "{}", noise.density());
        let with_vref = noise.density_with_vref();
        let expected = (noise.density().powi(2) + (8e-9 * 1.08143_f64).powi(2)).sqrt();
        assert!((with_vref - expected).abs() < 1e-12, "{with_vref}");
    }

    fn bias(gm1: f64, gm3: f64) -> Bias {
        Bias {
            corner: "tt".to_string(),
            vdd: 3.3,
            vref: 1.65,
            vsg8: 0.9,
            tail_current: 40e-6,
            vsd5: 0.6,
            vsg1: 0.7,
            vsd1: 1.3,
            vgs3: 1.0,
            second_stage_current: 30e-6,
            vsd7: 1.65,
            vgs6: 0.7,
            supply_current: 72e-6,
            gm1,
            gm3,
            gm6: 0.3e-3,
            cin: 1.9e-12,
            tail_steps: 3,
        }
    }

    #[test]
    fn predict_matches_a_hand_calculation() {
        let design = Design::parse(crate::design::EXAMPLE).unwrap();
        // Pure flicker noise with kf 4e-10 V^2 um^2 for the pair and 8e-10 for the mirror.
        let mut table = Table::flicker_only(Flavour::Pmos, 1.0, &[(1e-9, 4e-10), (1e-7, 4e-10)]);
        table.noise.extend(Table::flicker_only(Flavour::Nmos, 8.0, &[(1e-7, 8e-10), (4e-6, 8e-10)]).noise);
        let noise = assemble(&table, &design, &bias(0.4e-3, 0.1e-3), 4e-32, 3e3, 0.0).unwrap();
        // M1 800 um by 1 um and M3 20 um by 8 um, each counted twice.
        assert!((noise.pair / (2.0 * 4e-10 / 800.0 / 3e3) - 1.0).abs() < 1e-9, "{}", noise.pair);
        assert!((noise.mirror / (2.0 * 8e-10 / 160.0 / 3e3 / 16.0) - 1.0).abs() < 1e-9, "{}", noise.mirror);
        let ci = 100.0 * 279.616e-15;
        let factor = (ci + 279.616e-15 + 1.9e-12 + 100e-15) / ci;
        assert!((noise.factor / factor - 1.0).abs() < 1e-9, "{}", noise.factor);
        let pseudoresistor = 4e-32 / (2.0 * PI * 3e3 * ci).powi(2);
        assert!((noise.pseudoresistor / pseudoresistor - 1.0).abs() < 1e-9);
        // 4kT R at 27 C is 91.0 nV/rtHz, and the pole of 265 Hz takes it to 8.02 nV/rtHz at 3 kHz.
        assert!((noise.vref_source.sqrt() - 8.02e-9).abs() < 0.01e-9, "{}", noise.vref_source.sqrt());
        let twice = assemble(&table, &design, &bias(0.8e-3, 0.1e-3), 4e-32, 3e3, 0.0).unwrap();
        assert!((noise.mirror / twice.mirror - 4.0).abs() < 1e-9);
        assert_eq!(noise.pair, twice.pair);
    }

    #[test]
    fn tail_share_by_hand() {
        // Cgs1 of 1.3 pF on 6 pF of INM halves to 0.108, and with 0.02 of imbalance 0.128. A tail
        // current of 1 pA/rtHz over gm1 of 0.5 mS is 2 nV/rtHz, so 0.257 nV/rtHz reaches the input.
        let tail = tail_at_input(1.3e-12, 6e-12, -0.02, 1e-24, 0.5e-3);
        assert!((tail.sqrt() - 0.2567e-9).abs() < 0.001e-9, "{}", tail.sqrt());
        assert_eq!(tail, tail_at_input(1.3e-12, 6e-12, 0.02, 1e-24, 0.5e-3));
        // Twice the gm1 quarters the power.
        assert!((tail / tail_at_input(1.3e-12, 6e-12, 0.02, 1e-24, 1e-3) - 4.0).abs() < 1e-9);
    }

    #[test]
    fn predict_outside_the_noise_points_fails() {
        let design = Design::parse(crate::design::EXAMPLE).unwrap();
        let table = Table::flicker_only(Flavour::Pmos, 1.0, &[(1e-9, 4e-10), (1e-7, 4e-10)]);
        assert!(predict(&table, &design, &bias(0.4e-3, 0.1e-3), 0.0, 3e3).is_err());
    }

    #[test]
    fn slow_capacitor_corner_raises_ci_and_cf_together() {
        let design = Design::parse(crate::design::EXAMPLE).unwrap();
        let mut table = Table::flicker_only(Flavour::Pmos, 1.0, &[(1e-9, 4e-10)]);
        let (ci, cf) = feedback_capacitors(&table, &design).unwrap();
        table.corner.cap = Some("wcs".to_string());
        let (ci_slow, cf_slow) = feedback_capacitors(&table, &design).unwrap();
        assert!((ci_slow / ci - (1.1 * 277.44 + 2.176) / 279.616).abs() < 1e-12);
        assert!((ci_slow / cf_slow - ci / cf).abs() < 1e-9);
        table.corner.cap = Some("nokit".to_string());
        assert!(feedback_capacitors(&table, &design).is_err());
    }
}
