pub mod layers;
pub mod rules;

pub const KIT_NAME: &str = "ihp-sg13g2";

// DEVICES
pub const MIM_DEVICE: &str = "cap_cmim";
pub const HV_NMOS: &str = "sg13_hv_nmos";
pub const HV_PMOS: &str = "sg13_hv_pmos";
pub const HIGH_RESISTOR: &str = "rhigh";

// DEVICE FLAVOURS
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Flavour {
    Nmos,
    Pmos,
}

impl Flavour {
    pub const ALL: [Flavour; 2] = [Flavour::Nmos, Flavour::Pmos];

    pub fn device(self) -> &'static str {
        match self {
            Flavour::Nmos => HV_NMOS,
            Flavour::Pmos => HV_PMOS,
        }
    }

    pub fn label(self) -> &'static str {
        match self {
            Flavour::Nmos => "nmos",
            Flavour::Pmos => "pmos",
        }
    }

    pub fn from_label(label: &str) -> Option<Flavour> {
        Flavour::ALL.into_iter().find(|flavour| flavour.label() == label)
    }
}

// RHIGH MODEL
// Sheet resistance, width loss and head resistance of rhigh at the typical corner (res_typ in cornerRES.lib).
// The width loss is taken twice, once by the subcircuit's weff and once by the model's xw.
pub const RHIGH_SHEET_OHM: f64 = 1360.0;
pub const RHIGH_WIDTH_LOSS_UM: f64 = 0.08;
pub const RHIGH_HEAD_OHM_UM: f64 = 80.0;

// Temperature coefficients of rmod_rhigh in resistors_mod.lib, about its reference of 27 C. They
// apply to the body and the heads alike, while a resistor corner changes only the sheet.
pub const RHIGH_TC1_PER_K: f64 = -2300e-6;
pub const RHIGH_TC2_PER_K2: f64 = 2.1e-6;
pub const RHIGH_REFERENCE_C: f64 = 27.0;

/// Resistance of one straight rhigh body at the typical corner, in ohm, with both heads.
pub fn rhigh_resistance_ohm(width_um: f64, length_um: f64) -> f64 {
    RHIGH_SHEET_OHM * length_um / (width_um - RHIGH_WIDTH_LOSS_UM) + 2.0 * RHIGH_HEAD_OHM_UM / width_um
}

/// Sheet resistance of rhigh at a resistor corner of cornerRES.lib, typical when none is given.
pub fn rhigh_sheet_ohm(corner: Option<&str>) -> Result<f64, String> {
    match corner {
        None | Some("typ") => Ok(RHIGH_SHEET_OHM),
        Some("bcs") => Ok(1020.0),
        Some("wcs") => Ok(1700.0),
        Some(other) => Err(format!("resistor corner {other} is not typ, bcs or wcs")),
    }
}

/// The same body at a resistor corner and a temperature in C.
pub fn rhigh_resistance_at_ohm(width_um: f64, length_um: f64, corner: Option<&str>, temp: f64) -> Result<f64, String> {
    let sheet = rhigh_sheet_ohm(corner)?;
    let rise = temp - RHIGH_REFERENCE_C;
    let scale = 1.0 + RHIGH_TC1_PER_K * rise + RHIGH_TC2_PER_K2 * rise * rise;
    Ok(scale * (sheet * length_um / (width_um - RHIGH_WIDTH_LOSS_UM) + 2.0 * RHIGH_HEAD_OHM_UM / width_um))
}

// CAP_CMIM MODEL
// Area and perimeter terms of cmim_core at the typical corner (cap_typ in cornerCAP.lib).
pub const MIM_AREA_FF_PER_UM2: f64 = 1.5;
pub const MIM_PERIMETER_FF_PER_UM: f64 = 0.040;

/// Capacitance of one square or rectangular cap_cmim unit at the typical corner, in fF.
pub fn mim_capacitance_ff(width_um: f64, length_um: f64) -> f64 {
    mim_capacitance_at_ff(width_um, length_um, 1.0)
}

/// The same with the area term scaled, as cornerCAP.lib scales it at a capacitor corner.
pub fn mim_capacitance_at_ff(width_um: f64, length_um: f64, area_scale: f64) -> f64 {
    area_scale * MIM_AREA_FF_PER_UM2 * width_um * length_um + MIM_PERIMETER_FF_PER_UM * 2.0 * (width_um + length_um)
}

/// The area scale of cap_cmim at a capacitor corner of cornerCAP.lib, typical when none is given.
pub fn mim_area_scale(corner: Option<&str>) -> Result<f64, String> {
    match corner {
        None | Some("typ") => Ok(1.0),
        Some("bcs") => Ok(0.9),
        Some("wcs") => Ok(1.1),
        Some(other) => Err(format!("capacitor corner {other} is not typ, bcs or wcs")),
    }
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
    fn rhigh_from_sheet_and_heads() {
        // 1 um by 14 um: 14 / 0.92 squares of 1360 ohm and two heads of 80 ohm.
        let resistance = rhigh_resistance_ohm(1.0, 14.0);
        assert!((resistance - (20_695.652 + 160.0)).abs() < 1e-2, "{resistance}");
    }

    #[test]
    fn rhigh_corner_scales_the_sheet_and_temperature_scales_all() {
        let typical = rhigh_resistance_at_ohm(1.0, 14.0, None, 27.0).unwrap();
        assert!((typical - rhigh_resistance_ohm(1.0, 14.0)).abs() < 1e-9);
        let wcs = rhigh_resistance_at_ohm(1.0, 14.0, Some("wcs"), 27.0).unwrap();
        assert!((wcs - (1700.0 * 14.0 / 0.92 + 160.0)).abs() < 1e-6, "{wcs}");
        // 58 K above the reference: 1 - 0.1334 + 0.00706.
        let hot = rhigh_resistance_at_ohm(1.0, 14.0, None, 85.0).unwrap();
        assert!((hot / typical - 0.873664).abs() < 1e-6, "{hot}");
        let cold = rhigh_resistance_at_ohm(1.0, 14.0, Some("bcs"), -40.0).unwrap();
        assert!((cold - 1.163527 * (1020.0 * 14.0 / 0.92 + 160.0)).abs() < 1e-2, "{cold}");
        assert!(rhigh_resistance_at_ohm(1.0, 14.0, Some("nokit"), 27.0).is_err());
    }

    #[test]
    fn capacitor_corners_scale_the_area_term_only() {
        let wcs = mim_capacitance_at_ff(13.6, 13.6, mim_area_scale(Some("wcs")).unwrap());
        assert!((wcs - (1.1 * 277.44 + 2.176)).abs() < 1e-9, "{wcs}");
        let bcs = mim_capacitance_at_ff(13.6, 13.6, mim_area_scale(Some("bcs")).unwrap());
        assert!((bcs - (0.9 * 277.44 + 2.176)).abs() < 1e-9, "{bcs}");
        assert_eq!(mim_area_scale(None).unwrap(), 1.0);
        assert!(mim_area_scale(Some("worst")).is_err());
    }

    #[test]
    fn rectangle_counts_both_sides() {
        let capacitance = mim_capacitance_ff(10.0, 20.0);
        assert!((capacitance - (300.0 + 2.4)).abs() < 1e-9, "{capacitance}");
    }
}
