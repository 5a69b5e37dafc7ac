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

// TOPVIA2 AND TOPMETAL2
pub const TV2_A_SIZE: i64 = 900;
pub const TV2_B_SPACE: i64 = 1_060;
pub const TV2_C_TOPMETAL1_ENCLOSURE: i64 = 500;
pub const TV2_D_TOPMETAL2_ENCLOSURE: i64 = 500;
pub const TM2_A_WIDTH: i64 = 2_000;
pub const TM2_B_SPACE: i64 = 2_000;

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

// ACTIV
pub const ACT_B_SPACE: i64 = 210;
pub const ACT_C_DIFFUSION_EXTENSION: i64 = 230;

// HV DEVICES
pub const GAT_A3_HV_NMOS_LENGTH: i64 = 450;
pub const GAT_A4_HV_PMOS_LENGTH: i64 = 400;
pub const GAT_B_SPACE: i64 = 180;
pub const GAT_B1_HV_GATE_SPACE: i64 = 250;
pub const GAT_C_END_CAP: i64 = 180;
pub const GAT_D_ACTIV_SPACE: i64 = 70;
pub const TGO_A_ACTIV_ENCLOSURE: i64 = 270;
pub const TGO_B_ACTIV_SPACE: i64 = 270;
pub const TGO_C_GATE_ENCLOSURE: i64 = 340;

// WELLS AND IMPLANTS
pub const NW_B1_WELL_SPACE: i64 = 1_800;
pub const NW_C1_HV_PACTIV_ENCLOSURE: i64 = 620;
pub const NW_D1_HV_NACTIV_SPACE: i64 = 620;
pub const NW_E1_HV_TIE_ENCLOSURE: i64 = 620;
pub const NW_F_SUBSTRATE_TIE_SPACE: i64 = 240;
pub const PSD_B_SPACE: i64 = 310;
pub const PSD_C_WELL_PACTIV_ENCLOSURE: i64 = 180;
pub const PSD_C1_TIE_ENCLOSURE: i64 = 30;
pub const PSD_D_NACTIV_SPACE: i64 = 180;
pub const PSD_I1_HV_GATE_ENCLOSURE: i64 = 400;

// LATCH-UP
pub const LU_A_WELL_TIE_REACH: i64 = 20_000;
pub const LU_B_SUBSTRATE_TIE_REACH: i64 = 20_000;

// RHIGH
pub const RHI_A_WIDTH: i64 = 500;
pub const RHI_C_IMPLANT_ENCLOSURE: i64 = 180;
pub const RHI_D_SALBLOCK_CONTACT_SPACE: i64 = 200;
pub const RHI_E_EXTBLOCK_ENCLOSURE: i64 = 180;
pub const RHI_F_SALBLOCK_LENGTH: i64 = 500;
pub const SAL_B_SPACE: i64 = 420;
pub const SAL_C_ENCLOSURE: i64 = 200;
pub const SAL_D_UNRELATED_SPACE: i64 = 200;
pub const EXTB_C_PSD_SPACE: i64 = 310;

// CONTACTS
pub const CNT_A_SIZE: i64 = 160;
pub const CNT_B_SPACE: i64 = 180;
pub const CNT_C_ACTIV_ENCLOSURE: i64 = 70;
pub const CNT_D_GATPOLY_ENCLOSURE: i64 = 70;
pub const CNT_E_GATE_CONTACT_ACTIV_SPACE: i64 = 140;
pub const CNT_F_GATPOLY_SPACE: i64 = 110;

// METAL1 AND VIA1
pub const M1_A_WIDTH: i64 = 160;
pub const M1_B_SPACE: i64 = 180;
pub const M1_C1_CONTACT_ENDCAP: i64 = 50;
pub const M1_D_AREA_UM2: f64 = 0.09;
pub const V1_A_SIZE: i64 = 190;
pub const V1_B_SPACE: i64 = 220;
pub const V1_C_METAL1_ENCLOSURE: i64 = 10;
pub const V1_C1_METAL1_ENDCAP: i64 = 50;

// METAL2 TO METAL4 AND VIA2, VIA3
// The kit gives one rule for every metal from Metal2 up to Metal5 and every via from Via2 up to
// Via4, and the upper metal's enclosure of Via1 is the same.
pub const MN_A_WIDTH: i64 = 200;
pub const MN_B_SPACE: i64 = 210;
pub const MN_D_AREA_UM2: f64 = 0.144;
pub const MN_E_WIDE_SPACE: i64 = 240;
pub const MN_E_WIDE_WIDTH: i64 = 390;
pub const VN_A_SIZE: i64 = 190;
pub const VN_B_SPACE: i64 = 220;
pub const VN_C_ENCLOSURE: i64 = 5;
pub const VN_C1_ENDCAP: i64 = 50;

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

pub const fn snap_up(value: i64) -> i64 {
    -(-value).div_euclid(GRID) * GRID
}

/// Least length on the grid that, with the given width in nm, holds an area in um2.
pub const fn length_for_area(area_um2: f64, width: i64) -> i64 {
    let area = (area_um2 * 1e6 + 0.5) as i64;
    snap_up((area + width - 1) / width)
}
