mod common;

use std::collections::BTreeMap;
use std::f64::consts::PI;

use sulgm::check::figures;
use sulgm::sizing::loop_gain::Complex;

use common::wrapped;

const VDD: f64 = 3.3;
/// Cload of the deck.
const LOAD_FARAD: f64 = 10e-12;
/// The deck's sweep, 1 Hz to 100 MHz.
const SWEEP_HZ: (f64, f64) = (1.0, 100e6);
/// The deck interpolates between 100 points a decade, which puts it within 0.03 deg and 0.06% of
/// the hand value for these stand-ins. The injected current alone misses them by 0.5 deg to 39 deg,
/// and the series voltage alone by more than 160 deg or finds no crossing.
const MARGIN_TOLERANCE_DEG: f64 = 0.1;
const CROSSOVER_TOLERANCE: f64 = 0.002;

// STAND-INS
/// The values of tests/cases/loop_opamp.sp: G1 drives STAGE1 from INM, which R1 and C1 load, Cc
/// joins STAGE1 to OUT, and G2 sinks current from OUT into R2 and C2.
#[derive(Clone, Copy)]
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
#[derive(Clone, Copy)]
struct Trap {
    ohm: f64,
    henry: f64,
    farad: f64,
}

#[derive(Clone, Copy)]
struct StandIn {
    opamp: OpAmp,
    trap: Option<Trap>,
    /// The reset resistor that RST at the supply closes across Cf.
    reset_ohm: f64,
}

const CI_FARAD: f64 = 30e-12;
const CF_FARAD: f64 = 0.3e-12;
const CIN_FARAD: f64 = 1.7e-12;
const PSEUDO_OHM: f64 = 1e12;
const OPEN_RESET_OHM: f64 = 1e12;

/// The first stage's pole lies lowest, and Miller's effect on Cc stays small.
const INSIDE_FIRST: OpAmp = OpAmp {
    gm1: 100e-6,
    r1: 10e6,
    c1: 1.66e-12,
    cc: 20e-15,
    gm2: 1e-3,
    r2: 10e3,
    c2: 4.4e-12,
};

/// The same DC gain and nearly the same two poles, with the output's pole lowest.
const OUTPUT_FIRST: OpAmp = OpAmp {
    gm1: 100e-6,
    r1: 6.25e6,
    c1: 14.8e-15,
    cc: 5e-15,
    gm2: 10e-6,
    r2: 1.6e6,
    c2: 0.2e-12,
};

impl StandIn {
    fn new(opamp: OpAmp) -> StandIn {
        StandIn {
            opamp,
            trap: None,
            reset_ohm: OPEN_RESET_OHM,
        }
    }

    fn with_trap(self, trap: Trap) -> StandIn {
        StandIn {
            trap: Some(trap),
            ..self
        }
    }

    fn parameters(&self) -> String {
        let opamp = &self.opamp;
        let mut line = format!(
            ".param ci={CI_FARAD:e} cf={CF_FARAD:e} cin={CIN_FARAD:e} rpseudo={PSEUDO_OHM:e} rreset={:e} gm1={:e} r1={:e} \
             c1={:e} cc={:e} gm2={:e} r2={:e} c2={:e}",
            self.reset_ohm, opamp.gm1, opamp.r1, opamp.c1, opamp.cc, opamp.gm2, opamp.r2, opamp.c2
        );
        if let Some(trap) = self.trap {
            line.push_str(&format!(
                " rtrap={:e} ltrap={:e} ctrap={:e}",
                trap.ohm, trap.henry, trap.farad
            ));
        }
        line
    }

    fn cells(&self) -> Vec<&'static str> {
        let caps = if self.trap.is_some() {
            "loop_caps_trap.sp"
        } else {
            "loop_caps.sp"
        };
        vec!["loop_opamp.sp", caps, "loop_pseudo.sp"]
    }

    // HAND CALCULATION
    /// The return ratio that the deck measures, Middlebrook's (Tv Ti - 1)/(Tv + Ti + 2).
    ///
    /// Write the currents from the probe into the circuit at amp_out (a) and out (b) as
    /// ia = y11 va + y12 vb and ib = y21 va + y22 vb. The series voltage leaves ia + ib = 0, so
    /// Tv = -va/vb = (y12 + y22)/(y11 + y21). The injected current leaves va = vb, so
    /// Ti = ia/ib = (y11 + y12)/(y21 + y22). Together T = (y12 - y21)/(y11 + y22 + 2 y21).
    /// Nothing but the probe joins amp_out to the load side here, since INM drives only G1's
    /// control, so y21 = 0 and T = y12/(y11 + y22).
    ///
    /// With Yf for Cf and the resistors across it, INM follows out as beta = Yf/(Yf + s (Ci + Cin)),
    /// and y22 = s Cload + Ytrap + Yf (1 - beta). STAGE1 = (gm1 beta vb + Yc va)/(Y1 + Yc) and
    /// ia = (Y2 + Yc) va + (gm2 - Yc) STAGE1, so y11 = Y2 + Yc + (gm2 - Yc) Yc/(Y1 + Yc) and
    /// y12 = (gm2 - Yc) gm1 beta/(Y1 + Yc).
    fn return_ratio(&self, frequency: f64, reset: bool) -> Complex {
        let s = Complex::new(0.0, 2.0 * PI * frequency);
        let conductance = |ohm: f64| Complex::real(1.0 / ohm);
        let capacitor = |farad: f64| s * Complex::real(farad);
        let opamp = &self.opamp;

        // Summing node
        let mut feedback = capacitor(CF_FARAD) + conductance(PSEUDO_OHM);
        if reset {
            feedback = feedback + conductance(self.reset_ohm);
        }
        let summing = capacitor(CI_FARAD + CIN_FARAD);
        let beta = feedback / (feedback + summing);

        // Load side
        let mut load = capacitor(LOAD_FARAD);
        if let Some(trap) = self.trap {
            let impedance =
                Complex::real(trap.ohm) + s * Complex::real(trap.henry) + Complex::real(1.0) / capacitor(trap.farad);
            load = load + Complex::real(1.0) / impedance;
        }
        let y22 = load + feedback * (Complex::real(1.0) - beta);

        // Op-amp side
        let stage1 = conductance(opamp.r1) + capacitor(opamp.c1);
        let coupling = capacitor(opamp.cc);
        let output = conductance(opamp.r2) + capacitor(opamp.c2);
        let forward = Complex::real(opamp.gm2) - coupling;
        let y11 = output + coupling + forward * coupling / (stage1 + coupling);
        let y12 = forward * Complex::real(opamp.gm1) * beta / (stage1 + coupling);

        y12 / (y11 + y22)
    }

    /// Every crossing of |T| = 1 in the deck's sweep, in order, each with its margin from the
    /// phase unwrapped from the sweep's first point.
    fn crossings(&self, reset: bool) -> Vec<Crossing> {
        const POINTS_PER_DECADE: f64 = 2000.0;
        let (start, stop) = SWEEP_HZ;
        let steps = ((stop / start).log10() * POINTS_PER_DECADE).round() as usize;
        let frequency = |step: usize| start * 10f64.powf(step as f64 / POINTS_PER_DECADE);
        let level = |frequency: f64| self.return_ratio(frequency, reset).magnitude().ln();

        let mut crossings = Vec::new();
        let mut phase = self.return_ratio(start, reset).argument();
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
                let crossover = (0.5 * (below + above)).exp();
                let at_crossover =
                    phase + wrapped(self.return_ratio(crossover, reset).argument() - self.return_ratio(low, reset).argument());
                crossings.push(Crossing {
                    hz: crossover,
                    margin_deg: 180.0 + at_crossover.to_degrees(),
                });
            }
            phase += wrapped(self.return_ratio(high, reset).argument() - self.return_ratio(low, reset).argument());
        }
        crossings
    }

    fn last_crossing(&self, reset: bool) -> Crossing {
        let crossings = self.crossings(reset);
        *crossings
            .last()
            .unwrap_or_else(|| panic!("|T| never reaches 1 by hand"))
    }
}

#[derive(Clone, Copy, Debug)]
struct Crossing {
    hz: f64,
    margin_deg: f64,
}

// DECK
fn deck(stand_in: &StandIn, cells: &[&str]) -> String {
    common::stand_in_deck("loop.sp", VDD, &stand_in.parameters(), cells)
}

fn run(name: &str, stand_in: &StandIn) -> BTreeMap<String, f64> {
    common::run_deck(&format!("loop_bench_{name}"), name, &deck(stand_in, &stand_in.cells()))
}

fn refused(name: &str, stand_in: &StandIn, cells: &[&str]) -> String {
    common::refused_deck(&format!("loop_bench_{name}"), name, &deck(stand_in, cells), "pm_deg")
}

/// pm_deg and crossover_hz with RST on VSS, and pm_reset_deg and crossover_reset_hz with RST high,
/// against the last crossing by hand.
fn assert_matches_hand(name: &str, stand_in: &StandIn, printed: &BTreeMap<String, f64>) {
    for (reset, margin_name, crossover_name) in [
        (false, "pm_deg", "crossover_hz"),
        (true, "pm_reset_deg", "crossover_reset_hz"),
    ] {
        let hand = stand_in.last_crossing(reset);
        let margin = figures::figure(printed, margin_name).unwrap_or_else(|error| panic!("{name}: {error}"));
        let crossover = figures::figure(printed, crossover_name).unwrap_or_else(|error| panic!("{name}: {error}"));
        println!(
            "{name}: {margin_name} {margin:.4} against {:.4} by hand, {crossover_name} {crossover:.6e} against {:.6e}",
            hand.margin_deg, hand.hz
        );
        assert!(
            (margin - hand.margin_deg).abs() <= MARGIN_TOLERANCE_DEG,
            "{name}: {margin_name} {margin} against {} by hand",
            hand.margin_deg
        );
        let error = figures::agree(crossover_name, hand.hz, crossover, CROSSOVER_TOLERANCE);
        assert!(error.is_ok(), "{name}: {}", error.unwrap_err());
    }
}

fn with_output_capacitance(opamp: OpAmp, c2: f64) -> OpAmp {
    OpAmp { c2, ..opamp }
}

fn with_stage1_capacitance(opamp: OpAmp, c1: f64) -> OpAmp {
    OpAmp { c1, ..opamp }
}

/// Stand-ins of one pole order at 59 deg and 61 deg by hand, which the bench must put on either
/// side of the 60 deg row.
fn assert_reads_apart(name: &str, below: StandIn, above: StandIn) {
    let hand_below = below.last_crossing(false).margin_deg;
    let hand_above = above.last_crossing(false).margin_deg;
    assert!((58.9..59.1).contains(&hand_below), "{name}: {hand_below} deg by hand");
    assert!((60.9..61.1).contains(&hand_above), "{name}: {hand_above} deg by hand");
    let printed_below = run(&format!("{name}_59"), &below);
    let printed_above = run(&format!("{name}_61"), &above);
    assert_matches_hand(&format!("{name}_59"), &below, &printed_below);
    assert_matches_hand(&format!("{name}_61"), &above, &printed_above);
    assert!(printed_below["pm_deg"] < 60.0 && printed_above["pm_deg"] > 60.0);
}

// MARGINS EITHER SIDE OF 60 DEG
#[test]
fn inside_pole_first_reads_59_and_61_apart() {
    assert_reads_apart(
        "inside_first",
        StandIn::new(with_output_capacitance(INSIDE_FIRST, 6.0e-12)),
        StandIn::new(INSIDE_FIRST),
    );
}

/// The output's pole lowest makes the op-amp a current source at OUT, where a probe that
/// injected only a voltage would read no crossing at all.
#[test]
fn output_pole_first_reads_59_and_61_apart() {
    assert_reads_apart(
        "output_first",
        StandIn::new(with_stage1_capacitance(OUTPUT_FIRST, 17e-15)),
        StandIn::new(OUTPUT_FIRST),
    );
}

// LAST CROSSING
/// A trap on OUT at 200 kHz pulls |T| below 1 and back before the crossover, and the first
/// crossing has the smaller margin.
#[test]
fn last_crossing_after_a_dip() {
    let stand_in = StandIn::new(INSIDE_FIRST).with_trap(Trap {
        ohm: 100.0,
        henry: 6.3e-3,
        farad: 100e-12,
    });
    let crossings = stand_in.crossings(false);
    assert_eq!(crossings.len(), 3, "{crossings:?}");
    assert!(
        crossings[0].margin_deg + 40.0 < crossings[2].margin_deg,
        "{crossings:?}"
    );
    assert_matches_hand("dip", &stand_in, &run("dip", &stand_in));
}

/// The trap's inductance resonates with the load near 2 MHz and lifts |T| above 1 again after the
/// crossover, and there the last crossing has the smaller margin.
#[test]
fn last_crossing_after_a_peak() {
    let stand_in = StandIn::new(OUTPUT_FIRST).with_trap(Trap {
        ohm: 100.0,
        henry: 0.62e-3,
        farad: 1e-9,
    });
    let crossings = stand_in.crossings(false);
    assert_eq!(crossings.len(), 3, "{crossings:?}");
    assert!(
        crossings[0].margin_deg > crossings[2].margin_deg + 40.0,
        "{crossings:?}"
    );
    assert_matches_hand("peak", &stand_in, &run("peak", &stand_in));
}

// UNWRAPPED PHASE
/// A right-half-plane zero gm2/Cc below the crossover takes the phase past -180 deg, where a
/// phase read from -180 deg to 180 deg would give a margin near 340 deg.
#[test]
fn negative_margin_keeps_its_sign() {
    let stand_in = StandIn::new(OpAmp {
        gm1: 5e-3,
        r1: 10e6,
        c1: 1e-12,
        cc: 1e-12,
        gm2: 10e-6,
        r2: 1e6,
        c2: 0.2e-12,
    });
    let hand = stand_in.last_crossing(false);
    assert!(hand.margin_deg < -10.0, "{hand:?}");
    assert_matches_hand("negative_margin", &stand_in, &run("negative_margin", &stand_in));
}

// RESET PATH
/// RST high closes 2.2 Mohm across Cf, which puts a zero of the feedback factor near 240 kHz and
/// takes about 19 deg off the margin.
#[test]
fn reset_closes_a_known_resistor() {
    let stand_in = StandIn {
        reset_ohm: 2.2e6,
        ..StandIn::new(INSIDE_FIRST)
    };
    let open = stand_in.last_crossing(false);
    let closed = stand_in.last_crossing(true);
    assert!(open.margin_deg > closed.margin_deg + 10.0, "{open:?} {closed:?}");
    assert_matches_hand("reset", &stand_in, &run("reset", &stand_in));
}

// NO CROSSING
#[test]
fn loop_gain_below_1_fails() {
    let stand_in = StandIn::new(OpAmp {
        gm1: 1e-9,
        ..INSIDE_FIRST
    });
    assert!(stand_in.crossings(false).is_empty());
    assert!(stand_in.return_ratio(SWEEP_HZ.0, false).magnitude() < 1.0);
    let log = refused("below_1", &stand_in, &stand_in.cells());
    assert!(
        log.contains("meas ac crossover_hz when t_db=0 cross=last failed"),
        "{log}"
    );
}

#[test]
fn loop_gain_above_1_fails() {
    let stand_in = StandIn::new(OpAmp {
        gm1: 1.0,
        r1: 1e3,
        c1: 1e-15,
        cc: 1e-15,
        gm2: 1.0,
        r2: 1e3,
        c2: 1e-15,
    });
    assert!(stand_in.crossings(false).is_empty());
    assert!(stand_in.return_ratio(SWEEP_HZ.1, false).magnitude() > 1.0);
    let log = refused("above_1", &stand_in, &stand_in.cells());
    assert!(
        log.contains("meas ac crossover_hz when t_db=0 cross=last failed"),
        "{log}"
    );
}

/// Parallel resonance of the trap's 0.253 uH with the 10 pF load lifts |T| above 1 again at
/// 91 MHz and keeps it there to the end of the sweep. The last crossing then rises, and the deck
/// must refuse it rather than read a margin there.
#[test]
fn loop_gain_rising_above_1_at_the_end_fails() {
    let stand_in = StandIn::new(OpAmp {
        gm1: 0.1,
        ..OUTPUT_FIRST
    })
    .with_trap(Trap {
        ohm: 1.0,
        henry: 0.253e-6,
        farad: 10e-9,
    });
    let crossings = stand_in.crossings(false);
    assert_eq!(crossings.len(), 2, "{crossings:?}");
    assert!(stand_in.return_ratio(SWEEP_HZ.1, false).magnitude() > 1.0);
    let log = refused("rising_at_the_end", &stand_in, &stand_in.cells());
    assert!(log.contains("|T| is 1 or more at the end of the sweep"), "{log}");
}

// MISSING CELL
#[test]
fn missing_pseudo_cell_fails() {
    let stand_in = StandIn::new(INSIDE_FIRST);
    let log = refused("missing_pseudo_cell", &stand_in, &["loop_opamp.sp", "loop_caps.sp"]);
    assert!(log.to_ascii_lowercase().contains("unknown subckt"), "{log}");
}
