// Nanometres throughout, with the names of the kit's rule table.
pub const GRID: i64 = 5;

// MIM
pub const MIM_A_WIDTH: i64 = 1_140;
pub const MIM_B_SPACE: i64 = 600;
pub const MIM_C_METAL5_ENCLOSURE: i64 = 600;
pub const MIM_D_VIA_ENCLOSURE: i64 = 360;
pub const MIM_E_TOPMETAL1_SPACE: i64 = 600;
pub const MIM_G_AREA_MAX_UM2: f64 = 5_625.0;

// TOPVIA1 AND VMIM
pub const TV1_A_SIZE: i64 = 420;
pub const TV1_B_SPACE: i64 = 420;
pub const TV1_C_METAL5_ENCLOSURE: i64 = 100;
pub const TV1_D_TOPMETAL1_ENCLOSURE: i64 = 420;

// TOPMETAL1
pub const TM1_A_WIDTH: i64 = 1_640;
pub const TM1_B_SPACE: i64 = 1_640;

// METAL5
pub const M5_B_SPACE: i64 = 210;
pub const M5_F_WIDE_SPACE: i64 = 600;

// VIA4
pub const V4_A_SIZE: i64 = 190;
pub const V4_B1_ARRAY_SPACE: i64 = 290;
pub const V4_ENDCAP_ENCLOSURE: i64 = 50;

// METAL4
pub const M4_A_WIDTH: i64 = 200;
pub const M4_F_WIDE_SPACE: i64 = 600;

// HV DEVICES
pub const GAT_A3_HV_NMOS_LENGTH: i64 = 450;
pub const GAT_A4_HV_PMOS_LENGTH: i64 = 400;
pub const GAT_B1_HV_GATE_SPACE: i64 = 250;
pub const GAT_C_END_CAP: i64 = 180;
pub const GAT_D_ACTIV_SPACE: i64 = 70;
pub const TGO_A_ACTIV_ENCLOSURE: i64 = 270;
pub const TGO_C_GATE_ENCLOSURE: i64 = 340;

// WELLS AND IMPLANTS
pub const NW_C1_HV_PACTIV_ENCLOSURE: i64 = 620;
pub const NW_E1_HV_TIE_ENCLOSURE: i64 = 620;
pub const NW_F_SUBSTRATE_TIE_SPACE: i64 = 240;
pub const PSD_B_SPACE: i64 = 310;
pub const PSD_C1_TIE_ENCLOSURE: i64 = 30;

// RHIGH
pub const RHI_A_WIDTH: i64 = 500;
pub const RHI_C_IMPLANT_ENCLOSURE: i64 = 180;
pub const RHI_D_SALBLOCK_CONTACT_SPACE: i64 = 200;
pub const RHI_E_EXTBLOCK_ENCLOSURE: i64 = 180;
pub const RHI_F_SALBLOCK_LENGTH: i64 = 500;
pub const SAL_B_SPACE: i64 = 420;
pub const SAL_C_ENCLOSURE: i64 = 200;
pub const EXTB_C_PSD_SPACE: i64 = 310;

// CONTACTS
pub const CNT_A_SIZE: i64 = 160;
pub const CNT_C_ACTIV_ENCLOSURE: i64 = 70;
pub const CNT_D_GATPOLY_ENCLOSURE: i64 = 70;
pub const CNT_E_GATE_CONTACT_ACTIV_SPACE: i64 = 140;
pub const CNT_F_GATPOLY_SPACE: i64 = 110;

/// Narrowest straight Activ that holds a contact at its end, the least width of a one-finger device.
pub const fn contacted_activ_width() -> i64 {
    CNT_A_SIZE + 2 * CNT_C_ACTIV_ENCLOSURE
}

pub fn on_grid(value: i64) -> bool {
    value % GRID == 0
}

pub fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}
