use sulgm::check::cuts::RuleTable;
use sulgm::kit::rules;

// The tiler keeps its rule values as constants. Each must equal the kit's rule table, which the cut check reads.
#[test]
fn tiler_rules_match_the_kit_table() {
    let table = RuleTable::load(&RuleTable::default_path().unwrap()).unwrap();
    let pairs = [
        ("grid", rules::GRID),
        ("Mim_a", rules::MIM_A_WIDTH),
        ("Mim_b", rules::MIM_B_SPACE),
        ("Mim_c", rules::MIM_C_METAL5_ENCLOSURE),
        ("Mim_d", rules::MIM_D_VIA_ENCLOSURE),
        ("Mim_e", rules::MIM_E_TOPMETAL1_SPACE),
        ("TV1_a", rules::TV1_A_SIZE),
        ("TV1_b", rules::TV1_B_SPACE),
        ("TV1_c", rules::TV1_C_METAL5_ENCLOSURE),
        ("TV1_d", rules::TV1_D_TOPMETAL1_ENCLOSURE),
        ("TM1_a", rules::TM1_A_WIDTH),
        ("TM1_b", rules::TM1_B_SPACE),
        ("TV2_a", rules::TV2_A_SIZE),
        ("TV2_b", rules::TV2_B_SPACE),
        ("TV2_c", rules::TV2_C_TOPMETAL1_ENCLOSURE),
        ("TV2_d", rules::TV2_D_TOPMETAL2_ENCLOSURE),
        ("TM2_a", rules::TM2_A_WIDTH),
        ("TM2_b", rules::TM2_B_SPACE),
        ("Mn_b", rules::M5_B_SPACE),
        ("Mn_f", rules::M5_F_WIDE_SPACE),
        ("Vn_a", rules::V4_A_SIZE),
        ("Vn_b1", rules::V4_B1_ARRAY_SPACE),
        ("Vn_c1", rules::V4_ENDCAP_ENCLOSURE),
        ("Mn_a", rules::M4_A_WIDTH),
        ("Mn_f", rules::M4_F_WIDE_SPACE),
        ("Gat_a3", rules::GAT_A3_HV_NMOS_LENGTH),
        ("Gat_a4", rules::GAT_A4_HV_PMOS_LENGTH),
        ("Rhi_a", rules::RHI_A_WIDTH),
        ("Gat_b", rules::GAT_B_SPACE),
        ("Gat_b1", rules::GAT_B1_HV_GATE_SPACE),
        ("Gat_c", rules::GAT_C_END_CAP),
        ("Gat_d", rules::GAT_D_ACTIV_SPACE),
        ("TGO_a", rules::TGO_A_ACTIV_ENCLOSURE),
        ("TGO_c", rules::TGO_C_GATE_ENCLOSURE),
        ("NW_b1", rules::NW_B1_WELL_SPACE),
        ("NW_c1", rules::NW_C1_HV_PACTIV_ENCLOSURE),
        ("NW_d1", rules::NW_D1_HV_NACTIV_SPACE),
        ("NW_e1", rules::NW_E1_HV_TIE_ENCLOSURE),
        ("NW_f", rules::NW_F_SUBSTRATE_TIE_SPACE),
        ("pSD_b", rules::PSD_B_SPACE),
        ("pSD_c1", rules::PSD_C1_TIE_ENCLOSURE),
        ("Rhi_c", rules::RHI_C_IMPLANT_ENCLOSURE),
        ("Rhi_d", rules::RHI_D_SALBLOCK_CONTACT_SPACE),
        ("Rhi_e", rules::RHI_E_EXTBLOCK_ENCLOSURE),
        ("Rhi_f", rules::RHI_F_SALBLOCK_LENGTH),
        ("Sal_b", rules::SAL_B_SPACE),
        ("Sal_c", rules::SAL_C_ENCLOSURE),
        ("Sal_d", rules::SAL_D_UNRELATED_SPACE),
        ("EXTB_c", rules::EXTB_C_PSD_SPACE),
        ("Cnt_a", rules::CNT_A_SIZE),
        ("Cnt_c", rules::CNT_C_ACTIV_ENCLOSURE),
        ("Cnt_d", rules::CNT_D_GATPOLY_ENCLOSURE),
        ("Cnt_e", rules::CNT_E_GATE_CONTACT_ACTIV_SPACE),
        ("Cnt_f", rules::CNT_F_GATPOLY_SPACE),
        ("Cnt_b", rules::CNT_B_SPACE),
        ("Act_b", rules::ACT_B_SPACE),
        ("Act_c", rules::ACT_C_DIFFUSION_EXTENSION),
        ("TGO_b", rules::TGO_B_ACTIV_SPACE),
        ("pSD_c", rules::PSD_C_WELL_PACTIV_ENCLOSURE),
        ("pSD_d", rules::PSD_D_NACTIV_SPACE),
        ("pSD_i1", rules::PSD_I1_HV_GATE_ENCLOSURE),
        ("LU_a", rules::LU_A_WELL_TIE_REACH),
        ("LU_b", rules::LU_B_SUBSTRATE_TIE_REACH),
        ("M1_a", rules::M1_A_WIDTH),
        ("M1_b", rules::M1_B_SPACE),
        ("M1_c1", rules::M1_C1_CONTACT_ENDCAP),
        ("V1_a", rules::V1_A_SIZE),
        ("V1_b", rules::V1_B_SPACE),
        ("V1_c", rules::V1_C_METAL1_ENCLOSURE),
        ("V1_c1", rules::V1_C1_METAL1_ENDCAP),
        ("Mn_a", rules::MN_A_WIDTH),
        ("Mn_b", rules::MN_B_SPACE),
        ("Mn_e", rules::MN_E_WIDE_SPACE),
        ("Mn_e_w", rules::MN_E_WIDE_WIDTH),
        ("Vn_a", rules::VN_A_SIZE),
        ("Vn_b", rules::VN_B_SPACE),
        ("Vn_c", rules::VN_C_ENCLOSURE),
        ("Vn_c1", rules::VN_C1_ENDCAP),
    ];
    let mismatches: Vec<String> = pairs
        .iter()
        .filter_map(|(key, value)| {
            let kit = table.nanometres(key).unwrap();
            (kit != *value).then(|| format!("{key}: tiler {value} nm, kit {kit} nm"))
        })
        .collect();
    assert!(mismatches.is_empty(), "{mismatches:?}");
}

// Areas are in um2 in the table, so the reader's nanometres are thousandths of um2 here.
#[test]
fn tiler_areas_match_the_kit_table() {
    let table = RuleTable::load(&RuleTable::default_path().unwrap()).unwrap();
    for (key, value) in [("M1_d", rules::M1_D_AREA_UM2), ("Mn_d", rules::MN_D_AREA_UM2)] {
        let kit = table.nanometres(key).unwrap() as f64 / 1000.0;
        assert!((kit - value).abs() < 1e-9, "{key}: tiler {value} um2, kit {kit} um2");
    }
}
