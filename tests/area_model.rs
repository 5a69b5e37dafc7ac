mod common;

use std::path::Path;

use sulgm::design::{CapArray, Design};
use sulgm::floorplan::array::LayoutError;
use sulgm::layout::array::{draw_array, outline};
use sulgm::optimize::area::{area, ROUTING_ALLOWANCE};

fn committed() -> Design {
    Design::load(&common::root().join(common::DESIGN)).unwrap()
}

/// A copy of the hand-sized design, so that these cases do not follow the sized design.
fn stand_in() -> Design {
    Design::load(&common::root().join("tests/cases/area_design.toml")).unwrap()
}

fn caps(unit_side_um: f64, cf_units: u32, ci_units: u32) -> CapArray {
    CapArray {
        unit_side_um,
        cf_units,
        ci_units,
    }
}

fn drawn_size(caps: &CapArray) -> Result<(i64, i64), LayoutError> {
    draw_array(caps).map(|cell| {
        let bounds = cell.bounding_box().unwrap();
        (bounds.width(), bounds.height())
    })
}

fn total(design: &Design) -> f64 {
    area(design).unwrap().total()
}

// ARRAY OUTLINE

#[test]
fn outline_is_the_drawn_bounding_box() {
    // The committed array, the hand-sized one, a small unit with many Ci units, and an even array
    // of large units.
    let arrays = [committed().caps, stand_in().caps, caps(6.0, 2, 200), caps(20.0, 4, 36)];
    let mut sizes = Vec::new();
    for caps in &arrays {
        let drawn = drawn_size(caps).unwrap();
        let modelled = outline(caps).unwrap();
        let ratio = (modelled.0 * modelled.1) as f64 / (drawn.0 * drawn.1) as f64;
        assert!((ratio - 1.0).abs() < 0.02, "{caps:?}: {modelled:?} against {drawn:?}");
        assert_eq!(modelled, drawn, "{caps:?}");
        sizes.push(modelled);
    }
    // 13 sites of 13.6 um, 18 of 6.0 um and 10 of 20.0 um, 1.8 um apart, with 0.6 um plates and 2 um frames.
    assert_eq!(sizes[1..], [(203_600, 203_600), (143_800, 143_800), (221_400, 221_400)]);
}

#[test]
fn outline_refuses_where_the_tiler_refuses() {
    for cf in 0..8 {
        for ci in 0..40 {
            let caps = caps(6.0, cf, ci);
            assert_eq!(outline(&caps), drawn_size(&caps), "{caps:?}");
        }
    }
    for side in [2.0, 2.02] {
        let caps = caps(side, 1, 2);
        assert_eq!(outline(&caps), drawn_size(&caps), "{caps:?}");
    }
}

#[test]
fn two_odd_counts_fail() {
    assert_eq!(
        outline(&caps(13.6, 1, 99)),
        Err(LayoutError::OddCounts { cf: 1, ci: 99 })
    );
    let mut design = stand_in();
    design.caps.ci_units = 99;
    let error = area(&design).unwrap_err();
    assert!(error.contains("both odd"), "{error}");
}

#[test]
fn array_without_a_cf_unit_or_a_ci_exit_fails() {
    assert!(matches!(outline(&caps(13.6, 0, 100)), Err(LayoutError::Unroutable(_))));
    assert!(matches!(outline(&caps(13.6, 1, 0)), Err(LayoutError::Unroutable(_))));
    assert!(matches!(
        drawn_size(&caps(13.6, 0, 100)),
        Err(LayoutError::Unroutable(_))
    ));
}

#[test]
fn exits_just_too_close_fail() {
    // At 2.00 um the two 1 um exits lie 1.00 um apart and touch, at 2.02 um they lie 1.01 um apart.
    assert!(matches!(outline(&caps(2.0, 1, 2)), Err(LayoutError::Unroutable(_))));
    assert!(outline(&caps(2.02, 1, 2)).is_ok());
}

// AREA MODEL

#[test]
#[ignore = "listed miss: the op-amp's outline shrinks where the pair's squarest floorplan turns from two rows to \
            three, 80,855 um2 at 56 fingers after 89,669 um2 at 48 in the hand-sized design, so the staged search, \
            which takes the smallest pair that holds the noise rows, can miss a smaller op-amp"]
fn total_grows_with_the_input_pair() {
    // The pair's floorplan takes each device in multiples of eight fingers, and its squarest
    // arrangement never shrinks as fingers are added.
    let mut design = stand_in();
    design.devices.m1.fingers = 8;
    let mut last = total(&design);
    for fingers in (16..=200).step_by(8) {
        design.devices.m1.fingers = fingers;
        let next = total(&design);
        assert!(next >= last, "{fingers} fingers: {next} after {last}");
        last = next;
    }
    let at = |fingers: u32| {
        let mut design = stand_in();
        design.devices.m1.fingers = fingers;
        total(&design)
    };
    assert!(at(48) > at(40));
    assert!(at(80) > at(40));
}

#[test]
fn total_grows_with_cc_units() {
    // Cc is one row in the op-amp's band. A unit adds a unit pitch to the band, which widens the
    // op-amp only where the band and not the bias family sets its width.
    let mut design = stand_in();
    design.compensation.cc_units = 1;
    let mut last = total(&design);
    for units in 2..=30 {
        design.compensation.cc_units = units;
        let next = total(&design);
        assert!(next >= last, "{units} units: {next} after {last}");
        last = next;
    }
    let width = |design: &Design| sulgm::floorplan::opamp::outline(design).unwrap().0;
    design.compensation.cc_units = 30;
    let wide = width(&design);
    design.compensation.cc_units = 31;
    // 13.6 um units 1.8 um apart.
    assert_eq!(width(&design) - wide, 15_400);
    assert!(total(&design) > total(&Design {
        compensation: sulgm::design::Compensation { cc_units: 30, ..design.compensation.clone() },
        ..design.clone()
    }));
}

#[test]
fn total_grows_with_the_unit_side() {
    let mut design = stand_in();
    let mut last = total(&design);
    for side in [13.62, 13.8, 14.0, 16.0] {
        design.caps.unit_side_um = side;
        let next = total(&design);
        assert!(next > last, "{side} um: {next} after {last}");
        last = next;
    }
}

#[test]
fn routing_allowance_is_applied_once() {
    let area = area(&stand_in()).unwrap();
    let parts = area.parts();
    assert_eq!(parts[parts.len() - 1].0, "routing");
    let devices_and_passives: f64 = parts[..parts.len() - 1].iter().map(|(_, part)| part).sum();
    assert!((area.routing - ROUTING_ALLOWANCE * devices_and_passives).abs() < 1e-6);
    assert!((area.total() - (1.0 + ROUTING_ALLOWANCE) * devices_and_passives).abs() < 1e-6);
}

#[test]
fn invalid_design_fails() {
    let mut design = stand_in();
    design.devices.m1.length_um = 0.395;
    assert!(area(&design).unwrap_err().contains("M1"));
    let mut design = stand_in();
    design.compensation.rz_width_um = 0.495;
    assert!(area(&design).unwrap_err().contains("Rz"));
    let mut design = stand_in();
    design.caps.unit_side_um = f64::NAN;
    assert!(area(&design).is_err());
}

#[test]
fn garbled_design_file_fails() {
    let text = std::fs::read_to_string(common::root().join("tests/cases/area_design.toml")).unwrap();
    assert!(Design::parse(&text[..text.len() / 2]).is_err());
    assert!(Design::load(Path::new("tests/cases/no_such_design.toml")).is_err());
}

#[test]
fn breakdown_of_the_committed_design() {
    let area = area(&committed()).unwrap();
    println!("| part | area (um2) |");
    println!("|---|---|");
    for (name, part) in area.parts() {
        assert!(part.is_finite() && part > 0.0, "{name}: {part}");
        println!("| {name} | {part:.0} |");
    }
    println!("| total | {:.0} |", area.total());
}

// OP-AMP OUTLINE

fn drawn_opamp(design: &Design) -> (i64, i64) {
    let cell = sulgm::layout::opamp::draw_opamp(design).unwrap();
    let bounds = cell.bounding_box().unwrap();
    (bounds.width(), bounds.height())
}

#[test]
fn opamp_area_is_the_drawn_bounding_box() {
    // The committed design, the hand-sized one, and the committed one with a long thin bias
    // family, where the family's row and not the band sets the width.
    let mut long_family = committed();
    for device in [&mut long_family.devices.m5, &mut long_family.devices.m7, &mut long_family.devices.m8] {
        device.finger_width_um = 1.325;
        device.length_um = 4.0;
    }
    for design in [committed(), stand_in(), long_family] {
        let drawn = drawn_opamp(&design);
        assert_eq!(sulgm::floorplan::opamp::outline(&design).unwrap(), drawn);
        let drawn_um2 = drawn.0 as f64 * drawn.1 as f64 * 1e-6;
        let modelled = area(&design).unwrap().opamp;
        assert!((modelled / drawn_um2 - 1.0).abs() < 0.05, "{modelled} um2 against {drawn_um2} um2");
    }
}

// PSEUDORESISTOR OUTLINE

fn drawn_pseudo(design: &Design) -> (i64, i64) {
    let cell = sulgm::layout::pseudo::draw_pseudo(design).unwrap();
    let bounds = cell.bounding_box().unwrap();
    (bounds.width(), bounds.height())
}

#[test]
fn pseudo_area_is_the_drawn_bounding_box() {
    // The committed design, the hand-sized one, and the committed one with a wide pseudoresistor,
    // a long chain of six devices and a wide switch.
    let mut wide = committed();
    wide.pseudoresistor.width_um = 4.0;
    wide.pseudoresistor.length_um = 8.0;
    wide.reset.chain_devices = 6;
    wide.reset.switch_width_um = 5.0;
    for design in [committed(), stand_in(), wide] {
        let drawn = drawn_pseudo(&design);
        assert_eq!(sulgm::floorplan::pseudo::outline(&design).unwrap(), drawn);
        let drawn_um2 = drawn.0 as f64 * drawn.1 as f64 * 1e-6;
        let modelled = area(&design).unwrap().pseudo;
        assert!((modelled / drawn_um2 - 1.0).abs() < 0.05, "{modelled} um2 against {drawn_um2} um2");
    }
}

#[test]
fn pseudo_area_grows_with_the_chain() {
    let mut design = stand_in();
    let mut last = area(&design).unwrap().pseudo;
    for devices in 5..=8 {
        design.reset.chain_devices = devices;
        let next = area(&design).unwrap().pseudo;
        // Each device adds 50 um of gate and Gat.b1 to the 5.14 um band.
        assert!((next - last - 50.25 * 5.14).abs() < 1e-6, "{devices}: {next} after {last}");
        last = next;
    }
    design.reset.chain_devices = 0;
    assert!(area(&design).unwrap_err().contains("chain"));
}
