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
        ("Gat_b1", rules::GAT_B1_HV_GATE_SPACE),
        ("Gat_c", rules::GAT_C_END_CAP),
        ("Gat_d", rules::GAT_D_ACTIV_SPACE),
        ("TGO_a", rules::TGO_A_ACTIV_ENCLOSURE),
        ("TGO_c", rules::TGO_C_GATE_ENCLOSURE),
        ("NW_c1", rules::NW_C1_HV_PACTIV_ENCLOSURE),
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
        ("EXTB_c", rules::EXTB_C_PSD_SPACE),
        ("Cnt_a", rules::CNT_A_SIZE),
        ("Cnt_c", rules::CNT_C_ACTIV_ENCLOSURE),
        ("Cnt_d", rules::CNT_D_GATPOLY_ENCLOSURE),
        ("Cnt_e", rules::CNT_E_GATE_CONTACT_ACTIV_SPACE),
        ("Cnt_f", rules::CNT_F_GATPOLY_SPACE),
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
