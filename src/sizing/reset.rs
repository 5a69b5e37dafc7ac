use std::f64::consts::PI;
use std::fmt::Write as _;
use std::path::Path;

use crate::check::figures;
use crate::sizing::corners::Corner;
use crate::sizing::pseudo;
use crate::spice;

/// Half the span of V(OUT) - V(INM) over which the closed path is measured, in V.
pub const HALF_SPAN: f64 = 0.01;
/// The zero 1/(2 pi R Cf) must lie this many times below the loop crossover (DR10).
pub const ZERO_SEPARATION: f64 = 10.0;
const FIGURE: &str = "reset_ohm";
const DONE: &str = "sulgm reset path done";

/// The cell with RST high and OUT stepped around INM at half the supply.
pub fn deck(cell: &str, corner: &Corner) -> String {
    let options = "* gmin and abstol stay at their defaults, below 1e-4 of the closed path's conductance and current.\n\
                   * At 1e-18 the extracted cell's operating point failed at -40 C on the chain's drain junctions.\n";
    let mut text = pseudo::cell_deck(cell, corner, "reset path", corner.vdd, options);
    text.push_str("\n.control\nset num_threads=1\n");
    let _ = writeln!(text, "dc Vacross {} {HALF_SPAN} {}", -HALF_SPAN, 2.0 * HALF_SPAN);
    text.push_str("* Current from OUT through the chain and the switch into INM.\n");
    text.push_str("let current = -i(Vacross)\n");
    let _ = writeln!(text, "let {FIGURE} = {}/(current[1] - current[0])", 2.0 * HALF_SPAN);
    let _ = writeln!(text, "echo \"{FIGURE} = $&{FIGURE}\"");
    let _ = writeln!(text, "echo \"{DONE}\"\n.endc\n.end");
    text
}

/// The resistance that a finished run printed, which must be a positive number.
pub fn read(log: &str) -> Result<f64, String> {
    if !log.lines().any(|line| line.trim() == DONE) {
        return Err("the reset path deck stopped before its end".to_string());
    }
    let printed = figures::parse(log)?;
    let ohm = figures::figure(&printed, FIGURE)?;
    if !(ohm > 0.0) {
        return Err(format!("the reset path reads {ohm:e} ohm, not a positive resistance"));
    }
    Ok(ohm)
}

/// The closed reset path's resistance of `cell` at the corner, from a run in an empty folder.
pub fn measure(cell: &str, corner: &Corner, folder: &Path) -> Result<f64, String> {
    let log = spice::run(folder, &deck(cell, corner), |_| {}).map_err(|error| error.to_string())?;
    read(&log).map_err(|reason| format!("{reason}, see {}", folder.join(spice::LOG).display()))
}

/// The zero 1/(2 pi R Cf) at which the feedback factor has risen back from Cf/(Ci + Cf + Cin).
pub fn zero_hz(resistance: f64, cf: f64) -> f64 {
    1.0 / (2.0 * PI * resistance * cf)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::{Design, EXAMPLE};

    #[test]
    fn deck_closes_the_switch_of_the_drawn_cell() {
        let design = Design::parse(EXAMPLE).unwrap();
        let text = deck(&crate::netlist::pseudo_subcircuit(&design), &Corner::typical());
        assert!(text.contains(&crate::netlist::pseudo_subcircuit(&design)));
        assert!(text.contains(".lib cornerMOShv.lib mos_tt\n.temp 27\n"));
        assert!(text.contains("Vrst RST 0 3.3\nXPSEUDO INM OUT RST VDD VSS preamp_pseudo\n"));
        assert!(text.contains("dc Vacross -0.01 0.01 0.02\n"));
    }

    #[test]
    fn reads_a_finished_run() {
        let log = format!("reset_ohm = 4.5e7\n{DONE}\n");
        assert_eq!(read(&log).unwrap(), 4.5e7);
    }

    #[test]
    fn unfinished_garbled_or_negative_runs_fail() {
        assert!(read("reset_ohm = 4.5e7\n").unwrap_err().contains("before its end"));
        assert!(read(&format!("reset_ohm = 4.5e7x\n{DONE}\n")).is_err());
        assert!(read(&format!("{DONE}\n")).unwrap_err().contains("no figure"));
        assert!(read(&format!("reset_ohm = -4.5e7\n{DONE}\n")).is_err());
        assert!(read(&format!("reset_ohm = 0\n{DONE}\n")).is_err());
    }

    #[test]
    fn zero_of_50_mohm_on_a_cf_of_0_28_pf() {
        // The plan's figure: 11 kHz.
        let zero = zero_hz(50e6, 0.28e-12);
        assert!((zero - 11_368.0).abs() < 1.0, "{zero}");
    }
}
