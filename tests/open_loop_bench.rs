mod common;

use std::collections::BTreeMap;
use std::f64::consts::PI;

use sulgm::check::figures;
use sulgm::sizing::loop_gain::Complex;

use common::wrapped;

const VDD: f64 = 3.3;
/// Cload of the deck.
const LOAD_FARAD: f64 = 10e-12;
/// The deck's sweep, 1 Hz to 1 GHz.
const SWEEP_HZ: (f64, f64) = (1.0, 1e9);
/// The deck interpolates between 100 points a decade. A lost factor of 2 in the gain moves the
/// unity-gain frequency by 40% or more and gain_10_db by 6 dB, and a lost sign moves the phase by 180 deg.
const GAIN_TOLERANCE_DB: f64 = 0.01;
const UGF_TOLERANCE: f64 = 0.005;
const PHASE_TOLERANCE_DEG: f64 = 0.2;

const CI_FARAD: f64 = 30e-12;
const CF_FARAD: f64 = 0.3e-12;
const PSEUDO_OHM: f64 = 1e12;
const RESET_OHM: f64 = 1e12;

// STAND-INS
/// The values of tests/cases/open_loop_opamp.sp: G1 drives STAGE1 from V(INM) - V(VREF), which R1
/// and C1 load, Cc joins STAGE1 to OUT, and G2 sinks current from OUT into R2 and C2.
#[derive(Clone, Copy, Debug)]
struct OpAmp {
    gm1: f64,
    r1: f64,
    c1: f64,
    cc: f64,
    gm2: f64,
    r2: f64,
    c2: f64,
}

/// A series R, L and C from OUT to VSS in tests/cases/loop_caps_trap.sp.
#[derive(Clone, Copy, Debug)]
struct Trap {
    ohm: f64,
    henry: f64,
    farad: f64,
}

#[derive(Clone, Copy, Debug)]
struct StandIn {
    opamp: OpAmp,
    trap: Option<Trap>,
}

/// A gain of 100 in the first stage with its pole at 10 kHz, and of 10 in the second with its pole
/// at 2 MHz, where C2 and the 10.3 pF of Cload and Cf together make 15.9 pF.
const FIRST_POLE_LOWEST: OpAmp = OpAmp {
    gm1: 100e-6,
    r1: 1e6,
    c1: 15.9e-12,
    cc: 0.0,
    gm2: 2e-3,
    r2: 5e3,
    c2: 5.6e-12,
};

/// The same gains with the poles exchanged, so that the output's pole lies at 10 kHz.
const SECOND_POLE_LOWEST: OpAmp = OpAmp {
    gm1: 20e-3,
    r1: 5e3,
    c1: 15.9e-12,
    cc: 0.0,
    gm2: 10e-6,
    r2: 1e6,
    c2: 5.6e-12,
};

impl StandIn {
    fn new(opamp: OpAmp) -> StandIn {
        StandIn { opamp, trap: None }
    }

    fn parameters(&self) -> String {
        let opamp = &self.opamp;
        let mut line = format!(
            ".param ci={CI_FARAD:e} cf={CF_FARAD:e} rpseudo={PSEUDO_OHM:e} rreset={RESET_OHM:e} gm1={:e} r1={:e} c1={:e} \
             cc={:e} gm2={:e} r2={:e} c2={:e}",
            opamp.gm1, opamp.r1, opamp.c1, opamp.cc, opamp.gm2, opamp.r2, opamp.c2
        );
        if let Some(trap) = self.trap {
            line.push_str(&format!(" rtrap={:e} ltrap={:e} ctrap={:e}", trap.ohm, trap.henry, trap.farad));
        }
        line
    }

    fn cells(&self) -> Vec<&'static str> {
        let caps = if self.trap.is_some() { "loop_caps_trap.sp" } else { "loop_caps.sp" };
        vec!["open_loop_opamp.sp", caps, "loop_pseudo.sp"]
    }

    // HAND CALCULATION
    /// A = V(OUT)/(V(VREF) - V(INM)) with INM at AC ground.
    ///
    /// G1 drives -gm1 vd into STAGE1, so (Y1 + Yc) v1 - Yc vo = -gm1 vd, and at OUT
    /// (Y2 + YL + Yc) vo + (gm2 - Yc) v1 = 0. Together
    /// A = gm1 (gm2 - Yc)/((Y1 + Yc)(Y2 + YL + Yc) + Yc (gm2 - Yc)). The load YL is Cload, the
    /// trap, and Cf and the pseudoresistor to INM.
    fn gain(&self, frequency: f64) -> Complex {
        let s = Complex::new(0.0, 2.0 * PI * frequency);
        let real = Complex::real;
        let capacitor = |farad: f64| s * real(farad);
        let opamp = &self.opamp;
        let mut load = capacitor(LOAD_FARAD + CF_FARAD) + real(1.0 / PSEUDO_OHM);
        if let Some(trap) = self.trap {
            let impedance = real(trap.ohm) + s * real(trap.henry) + real(1.0) / capacitor(trap.farad);
            load = load + real(1.0) / impedance;
        }
        let stage1 = real(1.0 / opamp.r1) + capacitor(opamp.c1);
        let output = real(1.0 / opamp.r2) + capacitor(opamp.c2) + load;
        let coupling = capacitor(opamp.cc);
        let forward = real(opamp.gm2) - coupling;
        real(opamp.gm1) * forward / ((stage1 + coupling) * (output + coupling) + coupling * forward)
    }

    /// Every crossing of |A| = 1 in the deck's sweep, in order, each with the phase of A there,
    /// unwrapped from the sweep's first point.
    fn crossings(&self) -> Vec<Crossing> {
        const POINTS_PER_DECADE: f64 = 2000.0;
        let (start, stop) = SWEEP_HZ;
        let steps = ((stop / start).log10() * POINTS_PER_DECADE).round() as usize;
        let frequency = |step: usize| start * 10f64.powf(step as f64 / POINTS_PER_DECADE);
        let level = |frequency: f64| self.gain(frequency).magnitude().ln();

        let mut crossings = Vec::new();
        let mut phase = self.gain(start).argument();
        for step in 0..steps {
            let (low, high) = (frequency(step), frequency(step + 1));
            if (level(low) > 0.0) != (level(high) > 0.0) {
                let (mut below, mut above) = (low.ln(), high.ln());
                for _ in 0..60 {
                    let middle = 0.5 * (below + above);
                    if (level(middle.exp()) > 0.0) == (level(low) > 0.0) {
                        below = middle;
                    } else {
                        above = middle;
                    }
                }
                let hz = (0.5 * (below + above)).exp();
                let at = phase + wrapped(self.gain(hz).argument() - self.gain(low).argument());
                crossings.push(Crossing {
                    hz,
                    phase_deg: at.to_degrees(),
                });
            }
            phase += wrapped(self.gain(high).argument() - self.gain(low).argument());
        }
        crossings
    }

    fn only_crossing(&self) -> Crossing {
        let crossings = self.crossings();
        assert_eq!(crossings.len(), 1, "by hand: {crossings:?}");
        crossings[0]
    }
}

#[derive(Clone, Copy, Debug)]
struct Crossing {
    hz: f64,
    phase_deg: f64,
}

// DECK
fn deck(stand_in: &StandIn, cells: &[&str]) -> String {
    common::stand_in_deck("open_loop.sp", VDD, &stand_in.parameters(), cells)
}

fn run(name: &str, stand_in: &StandIn) -> BTreeMap<String, f64> {
    common::run_deck(&format!("open_loop_bench_{name}"), name, &deck(stand_in, &stand_in.cells()))
}

fn refused(name: &str, stand_in: &StandIn, cells: &[&str]) -> String {
    common::refused_deck(&format!("open_loop_bench_{name}"), name, &deck(stand_in, cells), "pm_open_deg")
}

fn figure(name: &str, printed: &BTreeMap<String, f64>, figure_name: &str) -> f64 {
    figures::figure(printed, figure_name).unwrap_or_else(|error| panic!("{name}: {error} in {printed:?}"))
}

/// gain_10_db, ugf_hz, phase_ugf_deg and pm_open_deg against the hand values.
fn assert_matches_hand(name: &str, stand_in: &StandIn) -> Crossing {
    let printed = run(name, stand_in);
    let hand = stand_in.only_crossing();
    let hand_gain_db = 20.0 * stand_in.gain(10.0).magnitude().log10();
    let gain_db = figure(name, &printed, "gain_10_db");
    let ugf = figure(name, &printed, "ugf_hz");
    let phase = figure(name, &printed, "phase_ugf_deg");
    let margin = figure(name, &printed, "pm_open_deg");
    println!(
        "{name}: gain_10_db {gain_db:.4} against {hand_gain_db:.4}, ugf_hz {ugf:.6e} against {:.6e}, \
         phase_ugf_deg {phase:.3} against {:.3} by hand",
        hand.hz, hand.phase_deg
    );
    assert!((gain_db - hand_gain_db).abs() <= GAIN_TOLERANCE_DB, "{name}: gain_10_db {gain_db} against {hand_gain_db}");
    let error = figures::agree("ugf_hz", hand.hz, ugf, UGF_TOLERANCE);
    assert!(error.is_ok(), "{name}: {}", error.unwrap_err());
    assert!((phase - hand.phase_deg).abs() <= PHASE_TOLERANCE_DEG, "{name}: phase_ugf_deg {phase} against {}", hand.phase_deg);
    assert!((margin - (180.0 + phase)).abs() < 1e-3, "{name}: pm_open_deg {margin} with phase_ugf_deg {phase}");
    hand
}

// TWO POLES
#[test]
fn first_pole_lowest_reads_the_hand_figures() {
    let hand = assert_matches_hand("first_pole_lowest", &StandIn::new(FIRST_POLE_LOWEST));
    assert!(hand.hz > 2e6 && hand.phase_deg < -120.0, "{hand:?}");
}

#[test]
fn second_pole_lowest_reads_the_hand_figures() {
    let hand = assert_matches_hand("second_pole_lowest", &StandIn::new(SECOND_POLE_LOWEST));
    assert!(hand.hz > 2e6 && hand.phase_deg < -120.0, "{hand:?}");
}

/// Miller coupling as in the op-amp: Cc splits the poles and lifts the phase at the crossing by
/// 13 deg, and its right-half-plane zero gm2/Cc lies at 320 MHz.
#[test]
fn miller_coupling_reads_the_hand_figures() {
    let opamp = OpAmp {
        cc: 1e-12,
        ..FIRST_POLE_LOWEST
    };
    let hand = assert_matches_hand("miller", &StandIn::new(opamp));
    assert!(hand.phase_deg > StandIn::new(FIRST_POLE_LOWEST).only_crossing().phase_deg + 10.0, "{hand:?}");
}

// NO SINGLE CROSSING
#[test]
fn gain_below_1_fails() {
    let stand_in = StandIn::new(OpAmp {
        gm1: 1e-9,
        ..FIRST_POLE_LOWEST
    });
    assert!(stand_in.crossings().is_empty());
    assert!(stand_in.gain(SWEEP_HZ.0).magnitude() < 1.0);
    let log = refused("below_1", &stand_in, &stand_in.cells());
    assert!(log.contains("|A| crosses 1 0 times"), "{log}");
}

#[test]
fn gain_above_1_at_the_end_fails() {
    let stand_in = StandIn::new(OpAmp {
        gm1: 1.0,
        r1: 1e3,
        c1: 1e-15,
        cc: 0.0,
        gm2: 1.0,
        r2: 1e3,
        c2: 1e-15,
    });
    assert!(stand_in.crossings().is_empty());
    assert!(stand_in.gain(SWEEP_HZ.1).magnitude() > 1.0);
    let log = refused("above_1", &stand_in, &stand_in.cells());
    assert!(log.contains("|A| crosses 1 0 times"), "{log}");
}

/// The trap's 1 uF pulls |A| through 1 at 159 Hz, and its inductance resonates with the load at
/// 20 MHz and lifts |A| above 1 again for a while. The sweep ends below 1, but with three crossings
/// the op-amp has no single unity-gain frequency, and the deck must refuse to pick one.
#[test]
fn gain_crossing_1_three_times_fails() {
    let stand_in = StandIn {
        trap: Some(Trap {
            ohm: 1.0,
            henry: 3.98e-6,
            farad: 1e-6,
        }),
        ..StandIn::new(SECOND_POLE_LOWEST)
    };
    let crossings = stand_in.crossings();
    assert_eq!(crossings.len(), 3, "{crossings:?}");
    assert!(stand_in.gain(SWEEP_HZ.1).magnitude() < 1.0);
    let log = refused("three_crossings", &stand_in, &stand_in.cells());
    assert!(log.contains("|A| crosses 1 3 times"), "{log}");
}

// MISSING CELL
#[test]
fn missing_pseudo_cell_fails() {
    let stand_in = StandIn::new(FIRST_POLE_LOWEST);
    let log = refused("missing_pseudo_cell", &stand_in, &["open_loop_opamp.sp", "loop_caps.sp"]);
    assert!(log.to_ascii_lowercase().contains("unknown subckt"), "{log}");
}
