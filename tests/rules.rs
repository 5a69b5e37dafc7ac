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
        ("Cnt_a", rules::CNT_A_SIZE),
        ("Cnt_c", rules::CNT_C_ACTIV_ENCLOSURE),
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
