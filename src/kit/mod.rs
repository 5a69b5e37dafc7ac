pub mod layers;
pub mod rules;

pub const KIT_NAME: &str = "ihp-sg13g2";

// DEVICES
pub const MIM_DEVICE: &str = "cap_cmim";

// CAP_CMIM MODEL
// Area and perimeter terms of cmim_core at the typical corner (cap_typ in cornerCAP.lib).
pub const MIM_AREA_FF_PER_UM2: f64 = 1.5;
pub const MIM_PERIMETER_FF_PER_UM: f64 = 0.040;

/// Capacitance of one square or rectangular cap_cmim unit at the typical corner, in fF.
pub fn mim_capacitance_ff(width_um: f64, length_um: f64) -> f64 {
    MIM_AREA_FF_PER_UM2 * width_um * length_um + MIM_PERIMETER_FF_PER_UM * 2.0 * (width_um + length_um)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unit_capacitance_from_area_and_perimeter() {
        // 13.6 um square: 277.44 fF of area and 2.176 fF of perimeter.
        let capacitance = mim_capacitance_ff(13.6, 13.6);
        assert!((capacitance - 279.616).abs() < 1e-9, "{capacitance}");
    }

    #[test]
    fn rectangle_counts_both_sides() {
        let capacitance = mim_capacitance_ff(10.0, 20.0);
        assert!((capacitance - (300.0 + 2.4)).abs() < 1e-9, "{capacitance}");
    }
}
