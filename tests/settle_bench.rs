mod common;

use std::collections::BTreeMap;
use std::f64::consts::{LN_10, PI};

use sulgm::check::figures;
use sulgm::spice;

use common::{root, run_folder};

const TOLERANCE: f64 = 0.01;
const SETTLE_ROW_MS: f64 = 1.0;
/// Below this a figure that should be zero counts as zero, well under the 50 mV band.
const QUIET_MV: f64 = 0.1;

// RUNS
/// The settle bench with a stand-in of tests/cases in place of the block, behind the parameter and
/// the include that signoff puts after the title line.
fn run_settle(stand_in: &str) -> Result<BTreeMap<String, f64>, String> {
    let bench = common::bench_text("settle.sp");
    let (title, body) = bench.split_once('\n').unwrap();
    let cell = root().join("tests/cases").join(stand_in);
    let deck = format!("{title}\n.param vdd=3.3\n.include {}\n{body}", cell.display());
    let name = stand_in.trim_end_matches(".sp");
    let log =
        spice::run(&run_folder(&format!("settle_bench/{name}")), &deck, |_| {}).map_err(|error| error.to_string())?;
    figures::parse(&log)
}

fn settle(stand_in: &str) -> BTreeMap<String, f64> {
    run_settle(stand_in).unwrap_or_else(|error| panic!("{stand_in}: {error}"))
}

fn figure(printed: &BTreeMap<String, f64>, name: &str) -> f64 {
    figures::figure(printed, name).unwrap_or_else(|error| panic!("{error} in {printed:?}"))
}

fn assert_reads(printed: &BTreeMap<String, f64>, name: &str, expected: f64) {
    let measured = figure(printed, name);
    println!("{name}: expected {expected}, read {measured}");
    figures::agree(name, expected, measured, TOLERANCE).unwrap();
}

/// The step from the fall to 20 us after it of an OUT that decays from `start_mv` with `tau_ms`.
fn decay_step_mv(start_mv: f64, tau_ms: f64) -> f64 {
    start_mv * ((-0.02 / tau_ms).exp() - 1.0)
}

fn assert_quiet(printed: &BTreeMap<String, f64>, name: &str) {
    let measured = figure(printed, name);
    assert!(measured.abs() < QUIET_MV, "{name} reads {measured} mV in {printed:?}");
}

// SETTLE TIME
/// 0.5 V above VREF, decaying from the fall with a time constant of 0.98 ms / ln 10.
#[test]
fn decay_just_under_the_row() {
    let printed = settle("settle_decay_under.sp");
    assert_reads(&printed, "settle_ms", 0.98);
    assert!(figure(&printed, "settle_ms") < SETTLE_ROW_MS, "{printed:?}");
    assert_reads(&printed, "fall_step_mv", decay_step_mv(500.0, 0.98 / LN_10));
    assert_quiet(&printed, "ringing_before_mv");
}

/// 0.5 V below VREF, decaying from the fall with a time constant of 1.02 ms / ln 10.
#[test]
fn decay_just_over_the_row() {
    let printed = settle("settle_decay_over.sp");
    assert_reads(&printed, "settle_ms", 1.02);
    assert!(figure(&printed, "settle_ms") > SETTLE_ROW_MS, "{printed:?}");
    assert_reads(&printed, "fall_step_mv", decay_step_mv(-500.0, 1.02 / LN_10));
}

/// 30 mV above VREF at the fall, moving to 40 mV below it.
#[test]
fn out_inside_the_band_reads_zero() {
    let printed = settle("settle_inside.sp");
    assert_eq!(figure(&printed, "settle_ms"), 0.0, "{printed:?}");
    assert_reads(&printed, "final_error_mv", -40.0);
}

/// In the band from 0.25 ms, out below VREF from 1.15 ms and back at 1.25 ms.
#[test]
fn last_exit_counts_and_not_the_first_entry() {
    let printed = settle("settle_reentry.sp");
    assert_reads(&printed, "settle_ms", 1.25);
}

/// In the band from 0.05 ms, out above VREF by more than before from 0.62 ms and back at 0.95 ms.
#[test]
fn last_exit_counts_when_the_later_excursion_is_larger() {
    let printed = settle("settle_reentry_late.sp");
    assert_reads(&printed, "settle_ms", 0.95);
}

/// 0.2 V above VREF for the whole run.
#[test]
fn out_that_never_settles_reads_the_whole_run() {
    let printed = settle("settle_never.sp");
    assert_reads(&printed, "settle_ms", 2.5);
    assert!(figure(&printed, "settle_ms") > SETTLE_ROW_MS, "{printed:?}");
    assert_reads(&printed, "final_error_mv", 200.0);
}

// RINGING
/// 0.1 V at 10 kHz from the fall to the end. The run ends on a zero of the sine, so OUT leaves the
/// band for the last time at five sixths of the last half period, 2.4917 ms after the fall.
#[test]
fn ringing_after_the_fall_never_settles() {
    let printed = settle("settle_ringing_after.sp");
    assert_reads(&printed, "settle_ms", 2.5 - 0.05 / 6.0);
    assert!(figure(&printed, "settle_ms") > SETTLE_ROW_MS, "{printed:?}");
    assert_reads(&printed, "ringing_after_mv", 200.0);
    assert_reads(&printed, "fall_step_mv", 100.0 * (2.0 * PI * 10e3 * 20e-6).sin());
    assert_quiet(&printed, "ringing_before_mv");
}

/// 20 mV at 20 kHz while RST is high, then 10 mV above VREF from the fall on.
#[test]
fn ringing_while_rst_is_high_shows_before_the_fall() {
    let printed = settle("settle_ringing_before.sp");
    assert_reads(&printed, "ringing_before_mv", 40.0);
    assert_reads(&printed, "fall_step_mv", 10.0);
    assert_quiet(&printed, "ringing_after_mv");
    assert_eq!(figure(&printed, "settle_ms"), 0.0, "{printed:?}");
}

// BROKEN INPUTS
#[test]
fn missing_stand_in_fails() {
    let error = run_settle("settle_no_such_stand_in.sp").unwrap_err();
    assert!(error.contains("ngspice failed"), "{error}");
}

#[test]
fn stand_in_without_rst_fails() {
    let error = run_settle("settle_without_rst.sp").unwrap_err();
    assert!(error.contains("ngspice failed"), "{error}");
}

#[test]
fn floating_out_fails() {
    let error = run_settle("settle_out_floating.sp").unwrap_err();
    assert!(error.contains("singular matrix"), "{error}");
}
