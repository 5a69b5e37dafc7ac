use std::f64::consts::PI;

use crate::sizing::ekv;

// Equation numbers are those of System and Analog Front-End Design for Wireless Optogenetics and
// Marine Mammal Science, section 3.2. Values are in SI units and phase margins in degrees.

/// Transconductance from drain current by the EKV relation, equation 3.15, with kappa = 1/n.
pub fn gm_from_id(id: f64, ic: f64, kappa: f64, ut: f64) -> f64 {
    id * ekv::gm_over_id(ic, 1.0 / kappa, ut)
}

/// Drain current from transconductance, equation 3.16, the inverse of 3.15.
pub fn id_from_gm(gm: f64, ic: f64, kappa: f64, ut: f64) -> f64 {
    gm / ekv::gm_over_id(ic, 1.0 / kappa, ut)
}

/// Non-dominant pole fSP = GBW tan(PM). Equation 3.18 is printed as 90° × arctan, which we read
/// as PM = 90° - arctan(GBW/fSP), and so as tan.
pub fn split_pole(gbw: f64, phase_margin_deg: f64) -> f64 {
    gbw * phase_margin_deg.to_radians().tan()
}

/// Second-stage transconductance gm6 = 2 pi GBW CL tan(PM), equation 3.20.
pub fn gm6(gbw: f64, phase_margin_deg: f64, cl: f64) -> f64 {
    2.0 * PI * gbw * cl * phase_margin_deg.to_radians().tan()
}

/// Compensation capacitor Cc = K (gm1/gm6) CL, equation 3.22, for a separation factor K.
pub fn compensation_cap(k: f64, gm1: f64, gm6: f64, cl: f64) -> f64 {
    k * gm1 / gm6 * cl
}

/// Separation factor K = fSP/GBW. In a closed loop of feedback factor beta the crossover is
/// beta GBW, so K is beta tan(PM), and tan(PM) at unity feedback (design review DR2).
pub fn separation_factor(beta: f64, phase_margin_deg: f64) -> f64 {
    beta * phase_margin_deg.to_radians().tan()
}

/// First guess of Cc in a closed loop of feedback factor beta, beta tan(PM) (gm1/gm6) CL.
/// The loop model decides Cc; this only starts the search.
pub fn first_guess_cc(beta: f64, phase_margin_deg: f64, gm1: f64, gm6: f64, cl: f64) -> f64 {
    compensation_cap(separation_factor(beta, phase_margin_deg), gm1, gm6, cl)
}

/// Nulling resistor Rz = (CL + Cc)/(gm6 Cc), equation 3.24, which moves the right-half-plane zero.
pub fn zero_resistor(cl: f64, cc: f64, gm6: f64) -> f64 {
    (cl + cc) / (gm6 * cc)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        ((a - b) / b).abs() <= tolerance
    }

    #[test]
    fn ekv_relation_and_its_inverse_agree() {
        for ic in [0.01, 0.1, 1.0, 10.0, 100.0] {
            let gm = gm_from_id(20e-6, ic, 0.7, 0.026);
            assert!(close(id_from_gm(gm, ic, 0.7, 0.026), 20e-6, 1e-12), "IC {ic}");
        }
    }

    #[test]
    fn ekv_weak_inversion_limit() {
        // As IC goes to 0 the relation tends to gm/ID = kappa/UT.
        let gm_over_id = gm_from_id(1e-6, 1e-9, 0.7, 0.026) / 1e-6;
        assert!(close(gm_over_id, 0.7 / 0.026, 1e-6), "{gm_over_id}");
    }

    #[test]
    fn ekv_strong_inversion_falls_as_one_over_root_ic() {
        let ratio = gm_from_id(1e-6, 400.0, 0.7, 0.026) / gm_from_id(1e-6, 100.0, 0.7, 0.026);
        assert!(close(ratio, 0.5, 0.03), "{ratio}");
    }

    #[test]
    fn split_pole_and_gm6_meet_equation_3_19() {
        let (gbw, cl) = (25e6, 10e-12);
        for pm in [45.0, 60.0, 70.0, 80.0] {
            let fsp_from_gm6 = gm6(gbw, pm, cl) / (2.0 * PI * cl);
            assert!(close(fsp_from_gm6, split_pole(gbw, pm), 1e-12), "PM {pm}");
        }
    }

    #[test]
    fn phase_margin_45_puts_the_pole_at_gbw() {
        assert!(close(split_pole(25e6, 45.0), 25e6, 1e-12));
    }

    #[test]
    fn unity_feedback_cc_reduces_to_gm1_over_2_pi_gbw() {
        let (gbw, cl, gm1) = (25e6, 10e-12, 5e-3);
        for pm in [50.0, 70.0] {
            let cc = first_guess_cc(1.0, pm, gm1, gm6(gbw, pm, cl), cl);
            assert!(close(cc, gm1 / (2.0 * PI * gbw), 1e-12), "PM {pm}");
        }
    }

    #[test]
    fn cc_scales_with_beta() {
        let (cl, gm1, gm6) = (10e-12, 5e-3, 4.3e-3);
        let at = |beta: f64| first_guess_cc(beta, 70.0, gm1, gm6, cl);
        for (a, b) in [(1.0, 1.0 / 115.0), (0.1, 0.4)] {
            assert!(close(at(a) / at(b), a / b, 1e-12), "beta {a} and {b}");
        }
        assert_eq!(at(0.0), 0.0);
    }

    #[test]
    fn zero_resistor_with_a_large_cc_tends_to_one_over_gm6() {
        assert!(close(zero_resistor(10e-12, 1e-6, 4.3e-3), 1.0 / 4.3e-3, 1e-4));
        assert!(close(zero_resistor(10e-12, 10e-12, 4.3e-3), 2.0 / 4.3e-3, 1e-12));
    }
}
