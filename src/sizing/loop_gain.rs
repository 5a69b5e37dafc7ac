use std::f64::consts::PI;
use std::fmt;
use std::ops::{Add, Div, Mul, Neg, Sub};

use crate::design::{Design, Mos, Role};
use crate::kit;
use crate::sizing::bias::{Bias, Device, Sweeps};
use crate::sizing::noise::{self, INM_ROUTING};
use crate::sizing::pseudo::Rinc;
use crate::sizing::tables::{DcPoint, Flavour, Table};

/// The load on OUT from the pin table of the plan.
pub const LOAD_CAPACITANCE: f64 = 10e-12;
/// Frequencies at which the closed-loop gain is predicted, those of the gain rows.
pub const GAIN_FREQUENCIES: [f64; 3] = [2.6e3, 5e3, 8.2e3];
// SWEEP
pub const SWEEP_START_HZ: f64 = 1.0;
pub const SWEEP_STOP_HZ: f64 = 1e9;
pub const SWEEP_POINTS_PER_DECADE: usize = 50;

// COMPLEX NUMBERS
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const ZERO: Complex = Complex { re: 0.0, im: 0.0 };

    pub const fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub const fn real(re: f64) -> Complex {
        Complex { re, im: 0.0 }
    }

    pub fn magnitude(self) -> f64 {
        self.re.hypot(self.im)
    }

    /// Principal argument in radians, in (-pi, pi].
    pub fn argument(self) -> f64 {
        self.im.atan2(self.re)
    }

    pub fn is_finite(self) -> bool {
        self.re.is_finite() && self.im.is_finite()
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let scale = other.re * other.re + other.im * other.im;
        Complex::new(
            (self.re * other.re + self.im * other.im) / scale,
            (self.im * other.re - self.re * other.im) / scale,
        )
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

/// Gaussian elimination with partial pivoting. None when the matrix is singular.
fn solve<const N: usize>(mut matrix: [[Complex; N]; N], mut rhs: [Complex; N]) -> Option<[Complex; N]> {
    for column in 0..N {
        let pivot = (column..N).max_by(|a, b| matrix[*a][column].magnitude().total_cmp(&matrix[*b][column].magnitude()))?;
        if !(matrix[pivot][column].magnitude() > 0.0) {
            return None;
        }
        matrix.swap(column, pivot);
        rhs.swap(column, pivot);
        for row in column + 1..N {
            let factor = matrix[row][column] / matrix[column][column];
            for index in column..N {
                let product = factor * matrix[column][index];
                matrix[row][index] = matrix[row][index] - product;
            }
            rhs[row] = rhs[row] - factor * rhs[column];
        }
    }
    let mut solution = [Complex::ZERO; N];
    for row in (0..N).rev() {
        let mut sum = rhs[row];
        for index in row + 1..N {
            sum = sum - matrix[row][index] * solution[index];
        }
        solution[row] = sum / matrix[row][row];
    }
    solution.iter().all(|value| value.is_finite()).then_some(solution)
}

// NETWORK
/// The small-signal model of DR1 at one corner, in SI units. Four nodes carry the op-amp: the
/// mirror node, the first-stage output, the node between Rz and Cc, and OUT. The pair is taken as
/// a differential half circuit with its tail at AC ground, so that half of gm1 v reaches the
/// mirror node and half the first-stage output. Each node capacitance sums the gate, overlap and
/// drain junction capacitances that the tables give at each device's own bias.
#[derive(Clone, Debug, PartialEq)]
pub struct Network {
    pub gm1: f64,
    pub gm3: f64,
    pub gm4: f64,
    pub gm6: f64,
    /// gds of M1 and M3, besides the diode's gm3.
    pub mirror_conductance: f64,
    /// Cgs3 + Cgs4 with the drain junctions of M1 and M3 and M1's gate-drain capacitance.
    pub mirror_capacitance: f64,
    pub stage1_conductance: f64,
    /// C1: Cgs6 with the drain junctions of M2 and M4 and M2's gate-drain capacitance.
    pub stage1_capacitance: f64,
    /// Cgd4, between the mirror node and the first-stage output.
    pub mirror_to_stage1: f64,
    /// Cgd6, between the first-stage output and OUT.
    pub stage1_to_out: f64,
    pub out_conductance: f64,
    /// Drain junctions of M6 and M7 and M7's gate-drain capacitance, without the load.
    pub out_capacitance: f64,
    pub cc: f64,
    pub rz: f64,
    pub load: f64,
    pub ci: f64,
    pub cf: f64,
    /// M1's gate and the routing of INM, as in the noise divider.
    pub cin: f64,
    /// The pseudoresistor pair's capacitance in parallel with Cf.
    pub pseudo_capacitance: f64,
    /// 1/Rinc, a lower bound when Rinc is a bound.
    pub pseudo_conductance: f64,
}

/// Gate to source and bulk, gate to drain and drain junction of a whole device.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Capacitances {
    pub gate_source: f64,
    pub gate_drain: f64,
    pub drain: f64,
}

impl Capacitances {
    fn of(point: &DcPoint, width_um: f64) -> Capacitances {
        Capacitances {
            gate_source: (point.cgg - point.cgd + point.cgsol) * width_um,
            gate_drain: (point.cgd + point.cgdol) * width_um,
            drain: point.cjd * width_um,
        }
    }
}

/// Every device's body sits on its source, so each point is read at VSB = 0, as the bias solve does.
fn device_point(sweeps: &Sweeps, design: &Design, role: Role, vgs: f64, vds: f64) -> Result<(DcPoint, f64), String> {
    let device = Device::of_role(sweeps, design, role)?;
    Ok((device.point(vgs, vds)?, device.width_um))
}

/// The points and widths of M1, M2, M3, M4, M6 and M7 at the bias of the bias solve.
fn loop_points(sweeps: &Sweeps, design: &Design, bias: &Bias) -> Result<[(DcPoint, f64); 6], String> {
    let vsd2 = bias.vref + bias.vsg1 - bias.vgs6;
    Ok([
        device_point(sweeps, design, Role::InputPair, bias.vsg1, bias.vsd1)?,
        device_point(sweeps, design, Role::InputPair, bias.vsg1, vsd2)?,
        device_point(sweeps, design, Role::Mirror, bias.vgs3, bias.vgs3)?,
        device_point(sweeps, design, Role::Mirror, bias.vgs3, bias.vgs6)?,
        device_point(sweeps, design, Role::SecondStage, bias.vgs6, bias.vref)?,
        device_point(sweeps, design, Role::CurrentSource, bias.vsg8, bias.vsd7)?,
    ])
}

/// Names of the devices of DeviceCapacitances, in its order.
pub const LOOP_DEVICES: [&str; 6] = ["M1", "M2", "M3", "M4", "M6", "M7"];

/// The capacitances of M1, M2, M3, M4, M6 and M7 from which the model builds its nodes.
pub fn device_capacitances(sweeps: &Sweeps, design: &Design, bias: &Bias) -> Result<[Capacitances; 6], String> {
    Ok(loop_points(sweeps, design, bias)?.map(|(point, width)| Capacitances::of(&point, width)))
}

impl Network {
    pub fn new(table: &Table, design: &Design, bias: &Bias, rinc: &Rinc) -> Result<Network, String> {
        Network::on(&Sweeps::new(table), design, bias, rinc)
    }

    pub fn on(sweeps: &Sweeps, design: &Design, bias: &Bias, rinc: &Rinc) -> Result<Network, String> {
        let table = sweeps.table;
        let corner = &table.corner;
        let [(m1, w1), (m2, w2), (m3, w3), (m4, w4), (m6, w6), (m7, w7)] = loop_points(sweeps, design, bias)?;
        let [c1, c2, c3, c4, c6, c7] =
            [(&m1, w1), (&m2, w2), (&m3, w3), (&m4, w4), (&m6, w6), (&m7, w7)].map(|(point, width)| Capacitances::of(point, width));

        let unit = noise::unit_capacitance(table, design)?;
        let (ci, cf) = noise::feedback_capacitors(table, design)?;
        let compensation = &design.compensation;
        let rz = kit::rhigh_resistance_at_ohm(
            compensation.rz_width_um,
            compensation.rz_length_um,
            corner.res.as_deref(),
            corner.temp,
        )?;

        let network = Network {
            gm1: m1.gm * w1,
            gm3: m3.gm * w3,
            gm4: m4.gm * w4,
            gm6: m6.gm * w6,
            mirror_conductance: m1.gds * w1 + m3.gds * w3,
            mirror_capacitance: c3.gate_source + c4.gate_source + c1.drain + c3.drain + c1.gate_drain,
            stage1_conductance: m2.gds * w2 + m4.gds * w4,
            stage1_capacitance: c6.gate_source + c2.drain + c4.drain + c2.gate_drain,
            mirror_to_stage1: c4.gate_drain,
            stage1_to_out: c6.gate_drain,
            out_conductance: m6.gds * w6 + m7.gds * w7,
            out_capacitance: c6.drain + c7.drain + c7.gate_drain,
            cc: compensation.cc_units as f64 * unit,
            rz,
            load: LOAD_CAPACITANCE,
            ci,
            cf,
            cin: bias.cin + INM_ROUTING,
            pseudo_capacitance: pseudo_capacitance(sweeps, design)?,
            pseudo_conductance: 1.0 / rinc.ohm,
        };
        network.validate()?;
        Ok(network)
    }

    fn validate(&self) -> Result<(), String> {
        let values = [
            ("gm1", self.gm1),
            ("gm3", self.gm3),
            ("gm4", self.gm4),
            ("gm6", self.gm6),
            ("Cc", self.cc),
            ("Rz", self.rz),
            ("Ci", self.ci),
            ("Cf", self.cf),
        ];
        if let Some((name, value)) = values.iter().find(|(_, value)| !(value.is_finite() && *value > 0.0)) {
            return Err(format!("the loop model has {name} = {value:e}, not a positive number"));
        }
        let rest = [
            self.mirror_conductance,
            self.mirror_capacitance,
            self.stage1_conductance,
            self.stage1_capacitance,
            self.mirror_to_stage1,
            self.stage1_to_out,
            self.out_conductance,
            self.out_capacitance,
            self.load,
            self.cin,
            self.pseudo_capacitance,
            self.pseudo_conductance,
        ];
        if rest.iter().any(|value| !value.is_finite()) {
            return Err("the loop model has a conductance or capacitance that is not a number".to_string());
        }
        Ok(())
    }

    /// What the feedback network puts on OUT above fL, Cf with the pair's capacitance in series
    /// with Ci and Cin.
    pub fn feedback_load(&self) -> f64 {
        let feedback = self.cf + self.pseudo_capacitance;
        let shunt = self.ci + self.cin;
        feedback * shunt / (feedback + shunt)
    }

    /// The capacitance on OUT with CL and the feedback load.
    pub fn loaded_out_capacitance(&self) -> f64 {
        self.out_capacitance + self.load + self.feedback_load()
    }

    /// Admittance from OUT to INM, Cf with the pseudoresistor pair.
    fn feedback(&self, s: Complex) -> Complex {
        Complex::real(self.pseudo_conductance) + s * Complex::real(self.cf + self.pseudo_capacitance)
    }

    /// Admittance from INM to AC ground, Ci to IN and the input capacitance.
    fn shunt(&self, s: Complex) -> Complex {
        s * Complex::real(self.ci + self.cin)
    }

    /// Feedback factor Cf/(Ci + Cf + Cin), with the pseudoresistor.
    pub fn beta(&self, frequency: f64) -> Complex {
        let s = Complex::new(0.0, 2.0 * PI * frequency);
        let feedback = self.feedback(s);
        feedback / (feedback + self.shunt(s))
    }

    /// V(OUT)/V(INM) of the op-amp with OUT loaded by CL and by the feedback network in series.
    pub fn opamp_gain(&self, frequency: f64) -> Result<Complex, String> {
        let s = Complex::new(0.0, 2.0 * PI * frequency);
        let real = Complex::real;
        let (feedback, shunt) = (self.feedback(s), self.shunt(s));
        let load = s * real(self.load) + feedback * shunt / (feedback + shunt);
        let coupling_mirror = s * real(self.mirror_to_stage1);
        let coupling_out = s * real(self.stage1_to_out);
        let zero = real(1.0 / self.rz);
        let cc = s * real(self.cc);

        // Rows are the currents leaving each node, and the right side the currents the pair drives in.
        let matrix = [
            [
                real(self.gm3 + self.mirror_conductance) + s * real(self.mirror_capacitance) + coupling_mirror,
                -coupling_mirror,
                Complex::ZERO,
                Complex::ZERO,
            ],
            [
                real(self.gm4) - coupling_mirror,
                real(self.stage1_conductance) + s * real(self.stage1_capacitance) + coupling_mirror + coupling_out + zero,
                -zero,
                -coupling_out,
            ],
            [Complex::ZERO, -zero, zero + cc, -cc],
            [
                Complex::ZERO,
                real(self.gm6) - coupling_out,
                -cc,
                real(self.out_conductance) + s * real(self.out_capacitance) + coupling_out + cc + load,
            ],
        ];
        let rhs = [real(-self.gm1 / 2.0), real(self.gm1 / 2.0), Complex::ZERO, Complex::ZERO];
        let nodes = solve(matrix, rhs).ok_or_else(|| format!("the loop model is singular at {frequency:e} Hz"))?;
        Ok(nodes[3])
    }

    /// T = beta A, positive at low frequency, since INM is the inverting input.
    pub fn loop_gain(&self, frequency: f64) -> Result<Complex, String> {
        Ok(-(self.opamp_gain(frequency)? * self.beta(frequency)))
    }

    /// V(OUT)/V(IN) = -(Ci/Cf) T/(1 + T), with Cf's admittance taken whole.
    pub fn closed_loop_gain(&self, frequency: f64) -> Result<Complex, String> {
        let s = Complex::new(0.0, 2.0 * PI * frequency);
        let loop_gain = self.loop_gain(frequency)?;
        let ideal = s * Complex::real(self.ci) / self.feedback(s);
        Ok(-(ideal * loop_gain / (Complex::real(1.0) + loop_gain)))
    }
}

/// Capacitance of MP1 and MP2 in series between INM and OUT at zero bias. Each device's gate and
/// drain sit on the middle node and its source and well on the outer one, so the gate to source
/// and bulk capacitance and the drain junction to the well join the middle node to INM or OUT.
/// The tables start at VDS 0.1 V, which we take for 0 V.
fn pseudo_capacitance(sweeps: &Sweeps, design: &Design) -> Result<f64, String> {
    let pair = Mos {
        finger_width_um: design.pseudoresistor.width_um,
        fingers: 1,
        length_um: design.pseudoresistor.length_um,
    };
    let device = Device::from_sweeps(sweeps, "MP1", Flavour::Pmos, &pair)?;
    let least_vds = crate::sizing::tables::VDS_VALUES[0];
    let one = Capacitances::of(&device.point(0.0, least_vds)?, device.width_um);
    Ok((one.gate_source + one.drain) / 2.0)
}

// CROSSOVER
/// The loop's unity crossing and its phase margin.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Crossing {
    pub frequency: f64,
    pub phase_margin_deg: f64,
}

/// The last frequency at which |T| falls through 1, interpolated in log frequency and dB, and
/// 180° plus the phase of T there, unwrapped from the first point. The frequencies must rise.
pub fn crossing(frequencies: &[f64], loop_gain: &[Complex]) -> Result<Crossing, String> {
    if frequencies.len() != loop_gain.len() || frequencies.len() < 2 {
        return Err(format!(
            "the loop gain needs two or more points and one frequency each, not {} and {}",
            loop_gain.len(),
            frequencies.len()
        ));
    }
    if let Some(index) = (0..frequencies.len()).find(|index| !(frequencies[*index] > 0.0 && loop_gain[*index].is_finite())) {
        return Err(format!("point {index} of the loop gain is not a number or has no positive frequency"));
    }
    if frequencies.windows(2).any(|pair| !(pair[1] > pair[0])) {
        return Err("the frequencies of the loop gain do not rise".to_string());
    }
    let mut phase = Vec::with_capacity(loop_gain.len());
    let mut previous = loop_gain[0].argument();
    phase.push(previous);
    for value in &loop_gain[1..] {
        let mut step = value.argument() - previous.rem_euclid(2.0 * PI);
        step = (step + PI).rem_euclid(2.0 * PI) - PI;
        previous += step;
        phase.push(previous);
    }
    let decibels: Vec<f64> = loop_gain.iter().map(|value| 20.0 * value.magnitude().log10()).collect();
    if decibels[decibels.len() - 1] >= 0.0 {
        return Err(format!("|T| is still 1 or more at {:e} Hz, the end of the sweep", frequencies[frequencies.len() - 1]));
    }
    let Some(index) = (0..decibels.len() - 1).rev().find(|index| decibels[*index] >= 0.0) else {
        return Err(format!("|T| stays below 1 from {:e} Hz upward", frequencies[0]));
    };
    let fraction = decibels[index] / (decibels[index] - decibels[index + 1]);
    let (low, high) = (frequencies[index].ln(), frequencies[index + 1].ln());
    let phase_at = phase[index] + fraction * (phase[index + 1] - phase[index]);
    Ok(Crossing {
        frequency: (low + fraction * (high - low)).exp(),
        phase_margin_deg: 180.0 + phase_at.to_degrees(),
    })
}

pub fn sweep_frequencies() -> Vec<f64> {
    let decades = (SWEEP_STOP_HZ / SWEEP_START_HZ).log10();
    let count = (decades * SWEEP_POINTS_PER_DECADE as f64).round() as usize;
    (0..=count)
        .map(|step| SWEEP_START_HZ * 10f64.powf(step as f64 / SWEEP_POINTS_PER_DECADE as f64))
        .collect()
}

// STABILITY
/// What the loop model predicts at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Stability {
    pub crossing: Crossing,
    /// Closed-loop gain in dB at each of GAIN_FREQUENCIES.
    pub gain_db: Vec<f64>,
    /// The op-amp's gain at 1 Hz, near its DC gain.
    pub opamp_gain_db: f64,
}

impl Stability {
    pub fn gain_at(&self, frequency: f64) -> Option<f64> {
        GAIN_FREQUENCIES
            .iter()
            .position(|value| *value == frequency)
            .map(|index| self.gain_db[index])
    }
}

impl fmt::Display for Crossing {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{:.1} deg at {:.3e} Hz", self.phase_margin_deg, self.frequency)
    }
}

pub fn analyse(network: &Network) -> Result<Stability, String> {
    let frequencies = sweep_frequencies();
    let loop_gain = frequencies
        .iter()
        .map(|frequency| network.loop_gain(*frequency))
        .collect::<Result<Vec<_>, String>>()?;
    let gain_db = GAIN_FREQUENCIES
        .iter()
        .map(|frequency| network.closed_loop_gain(*frequency).map(|gain| 20.0 * gain.magnitude().log10()))
        .collect::<Result<Vec<_>, String>>()?;
    Ok(Stability {
        crossing: crossing(&frequencies, &loop_gain)?,
        gain_db,
        opamp_gain_db: 20.0 * network.opamp_gain(SWEEP_START_HZ)?.magnitude().log10(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        ((a - b) / b).abs() <= tolerance
    }

    /// Round numbers near the hand-sized design at tt.
    fn network() -> Network {
        Network {
            gm1: 430e-6,
            gm3: 97e-6,
            gm4: 97e-6,
            gm6: 390e-6,
            mirror_conductance: 0.2e-6,
            mirror_capacitance: 0.5e-12,
            stage1_conductance: 0.3e-6,
            stage1_capacitance: 0.2e-12,
            mirror_to_stage1: 2e-15,
            stage1_to_out: 10e-15,
            out_conductance: 1.5e-6,
            out_capacitance: 0.1e-12,
            cc: 0.84e-12,
            rz: 34e3,
            load: 10e-12,
            ci: 28e-12,
            cf: 0.28e-12,
            cin: 1.9e-12,
            pseudo_capacitance: 1e-15,
            pseudo_conductance: 1.0 / 3.3e12,
        }
    }

    fn s_of(frequency: f64) -> Complex {
        Complex::new(0.0, 2.0 * PI * frequency)
    }

    #[test]
    fn complex_arithmetic() {
        let a = Complex::new(3.0, 4.0);
        let b = Complex::new(1.0, -2.0);
        assert_eq!(a + b, Complex::new(4.0, 2.0));
        assert_eq!(a - b, Complex::new(2.0, 6.0));
        assert_eq!(a * b, Complex::new(11.0, -2.0));
        let quotient = (a * b) / b;
        assert!((quotient - a).magnitude() < 1e-12);
        assert_eq!(a.magnitude(), 5.0);
        assert!((Complex::new(-1.0, 0.0).argument() - PI).abs() < 1e-15);
    }

    #[test]
    fn solve_needs_a_pivot_and_refuses_a_singular_matrix() {
        let one = Complex::real(1.0);
        let two = Complex::real(2.0);
        // The first pivot is zero, so a row swap is needed.
        let solution = solve([[Complex::ZERO, one], [two, one]], [one, Complex::real(5.0)]).unwrap();
        assert!((solution[0] - two).magnitude() < 1e-12 && (solution[1] - one).magnitude() < 1e-12);
        assert!(solve([[one, two], [two, Complex::real(4.0)]], [one, one]).is_none());
    }

    /// With the mirror, Cgd4 and Cgd6 taken out, the four nodes reduce to two with the series
    /// branch Rz-Cc, whose gain is written out here by hand.
    #[test]
    fn nodal_solve_matches_the_two_node_form() {
        let mut reduced = network();
        reduced.gm3 = 1e3;
        reduced.gm4 = 1e3;
        reduced.mirror_capacitance = 0.0;
        reduced.mirror_to_stage1 = 0.0;
        reduced.stage1_to_out = 0.0;
        for frequency in [10.0, 1e4, 1e6, 3e7] {
            let s = s_of(frequency);
            let real = Complex::real;
            let branch = s * real(reduced.cc) / (real(1.0) + s * real(reduced.rz * reduced.cc));
            let feedback = reduced.feedback(s);
            let shunt = reduced.shunt(s);
            let load = s * real(reduced.load) + feedback * shunt / (feedback + shunt);
            let stage1 = real(reduced.stage1_conductance) + s * real(reduced.stage1_capacitance) + branch;
            let out = real(reduced.out_conductance) + s * real(reduced.out_capacitance) + branch + load;
            // v1 stage1 - vo branch = gm1; vo out + (gm6 - branch) v1 = 0.
            let vo = -(real(reduced.gm6) - branch) * real(reduced.gm1) / (stage1 * out + (real(reduced.gm6) - branch) * branch);
            let model = reduced.opamp_gain(frequency).unwrap();
            assert!((model - vo).magnitude() / vo.magnitude() < 1e-4, "{frequency} Hz: {model:?} against {vo:?}");
        }
    }

    #[test]
    fn low_frequency_gain_is_gm1_gm6_over_the_conductances() {
        let net = network();
        let gain = net.opamp_gain(1e-3).unwrap();
        let expected = -net.gm1 / net.stage1_conductance * net.gm6 / net.out_conductance;
        // The mirror's half of gm1 arrives through gm4/(gm3 + gds1 + gds3).
        let mirror = (1.0 + net.gm4 / (net.gm3 + net.mirror_conductance)) / 2.0;
        assert!(close(gain.re, expected * mirror, 1e-3), "{gain:?} against {}", expected * mirror);
        assert!(gain.im.abs() < 1e-3 * gain.re.abs());
    }

    #[test]
    fn beta_runs_from_one_to_the_capacitive_divider() {
        let net = network();
        assert!(close(net.beta(1e-6).magnitude(), 1.0, 1e-3));
        let divider = (net.cf + net.pseudo_capacitance) / (net.ci + net.cf + net.cin + net.pseudo_capacitance);
        assert!(close(net.beta(1e5).magnitude(), divider, 1e-6));
    }

    #[test]
    fn out_carries_the_load_and_cf_in_series_with_ci_and_cin() {
        let net = network();
        // 0.281 pF in series with 29.9 pF.
        let series = 0.281e-12 * 29.9e-12 / (0.281e-12 + 29.9e-12);
        assert!(close(net.feedback_load(), series, 1e-9), "{}", net.feedback_load());
        assert!(close(net.loaded_out_capacitance(), 0.1e-12 + 10e-12 + series, 1e-9));
    }

    #[test]
    fn closed_loop_gain_tends_to_ci_over_cf() {
        let mut net = network();
        net.gm1 *= 1e3;
        let gain = net.closed_loop_gain(5e3).unwrap().magnitude();
        assert!(close(gain, net.ci / (net.cf + net.pseudo_capacitance), 1e-3), "{gain}");
    }

    /// T = K/((s/w1) (1 + s/w2)^poles), evaluated at frequencies given in Hz.
    fn poles(frequencies: &[f64], k: f64, f1: f64, f2: f64, count: i32) -> Vec<Complex> {
        frequencies
            .iter()
            .map(|frequency| {
                let s = Complex::new(0.0, *frequency);
                let mut value = Complex::real(k) / (s / Complex::real(f1));
                for _ in 0..count {
                    value = value / (Complex::real(1.0) + s / Complex::real(f2));
                }
                value
            })
            .collect()
    }

    /// The crossing of K/((s/w1)(1 + s/w2)) solves x^2 (1 + a x^2) = K^2 for x = fc/f1 with
    /// a = (f1/f2)^2, and its margin is 90° - atan(fc/f2).
    fn two_pole_by_hand(k: f64, f1: f64, f2: f64) -> (f64, f64) {
        let a = (f1 / f2).powi(2);
        let x2 = (-1.0 + (1.0 + 4.0 * a * k * k).sqrt()) / (2.0 * a);
        let fc = f1 * x2.sqrt();
        (fc, 90.0 - (fc / f2).atan().to_degrees())
    }

    #[test]
    fn crossing_of_a_two_pole_loop_on_both_sides_of_60_degrees() {
        let frequencies = sweep_frequencies();
        // fc/f2 of tan(30.5°) and tan(29.5°) give 59.5° and 60.5°, taken in both orders.
        for (f2, margin) in [(1.462756e6, 59.5), (1.538348e6, 60.5), (1.538348e6, 60.5), (1.462756e6, 59.5)] {
            let (fc, by_hand) = two_pole_by_hand(1.0, 1e6, f2);
            let found = crossing(&frequencies, &poles(&frequencies, 1.0, 1e6, f2, 1)).unwrap();
            assert!(close(found.frequency, fc, 1e-4), "{found:?} against {fc}");
            assert!((found.phase_margin_deg - by_hand).abs() < 0.01, "{found:?} against {by_hand}");
            assert!((found.phase_margin_deg - margin).abs() < 0.1, "{found:?} against {margin}");
        }
    }

    #[test]
    fn unwrapped_phase_gives_a_negative_margin_past_180_degrees() {
        // An integrator and a double pole at f2 give -90° - 2 atan(fc/f2), past -180° once fc > f2.
        let frequencies = sweep_frequencies();
        let found = crossing(&frequencies, &poles(&frequencies, 1.0, 1e6, 0.2e6, 2)).unwrap();
        let by_hand = 90.0 - 2.0 * (found.frequency / 0.2e6).atan().to_degrees();
        assert!(found.phase_margin_deg < 0.0, "{found:?}");
        assert!((found.phase_margin_deg - by_hand).abs() < 0.01, "{found:?} against {by_hand}");
    }

    #[test]
    fn the_last_of_several_crossings_counts() {
        let frequencies = [1e3, 1e4, 1e5, 1e6];
        let at = |magnitude: f64, degrees: f64| {
            let radians = f64::to_radians(degrees);
            Complex::new(magnitude * radians.cos(), magnitude * radians.sin())
        };
        let twice = [at(10.0, -90.0), at(0.1, -100.0), at(10.0, -110.0), at(0.1, -120.0)];
        let found = crossing(&frequencies, &twice).unwrap();
        assert!(close(found.frequency, 10f64.powf(5.5), 1e-9), "{found:?}");
        assert!((found.phase_margin_deg - 65.0).abs() < 1e-9, "{found:?}");
        let once = [at(10.0, -90.0), at(10.0, -110.0), at(0.1, -100.0), at(0.1, -120.0)];
        let found = crossing(&frequencies, &once).unwrap();
        assert!(close(found.frequency, 10f64.powf(4.5), 1e-9), "{found:?}");
        assert!((found.phase_margin_deg - 75.0).abs() < 1e-9, "{found:?}");
    }

    #[test]
    fn a_loop_that_never_crosses_or_a_garbled_sweep_fails() {
        let frequencies = sweep_frequencies();
        let low = poles(&frequencies, 1e-12, 1e6, 1e6, 1);
        assert!(crossing(&frequencies, &low).unwrap_err().contains("stays below 1"));
        let high = poles(&frequencies, 1e6, 1e9, 1e12, 1);
        assert!(crossing(&frequencies, &high).unwrap_err().contains("still 1 or more"));
        let good = poles(&frequencies, 1.0, 1e6, 1e6, 1);
        let falling: Vec<f64> = frequencies.iter().rev().copied().collect();
        let reversed: Vec<Complex> = good.iter().rev().copied().collect();
        assert!(crossing(&falling, &reversed).unwrap_err().contains("do not rise"));
        let mut broken = good.clone();
        broken[10] = Complex::new(f64::NAN, 0.0);
        assert!(crossing(&frequencies, &broken).is_err());
        assert!(crossing(&frequencies[1..], &good).is_err());
        assert!(crossing(&[], &[]).is_err());
    }

    #[test]
    fn network_with_a_bad_value_fails() {
        let mut net = network();
        net.gm6 = 0.0;
        assert!(net.validate().unwrap_err().contains("gm6"));
        let mut net = network();
        net.stage1_capacitance = f64::NAN;
        assert!(net.validate().is_err());
        assert!(network().validate().is_ok());
    }

    #[test]
    fn fewer_cc_units_cross_higher_with_less_margin() {
        let three = analyse(&network()).unwrap();
        let mut two_units = network();
        two_units.cc = 0.56e-12;
        let two = analyse(&two_units).unwrap();
        assert!(two.crossing.frequency > three.crossing.frequency, "{three:?} {two:?}");
        assert!(two.crossing.phase_margin_deg < three.crossing.phase_margin_deg, "{three:?} {two:?}");
        // The crossover is near beta gm1/(2 pi Cc).
        let beta = network().beta(1e6).magnitude();
        let estimate = beta * 430e-6 / (2.0 * PI * 0.84e-12);
        assert!(close(three.crossing.frequency, estimate, 0.2), "{} against {estimate}", three.crossing.frequency);
    }
}
