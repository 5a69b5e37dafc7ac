mod common;

use sulgm::check::gds_read;
use sulgm::design::Design;
use sulgm::floorplan::pseudo::{PseudoPlan, CELL_NAME};
use sulgm::floorplan::ties::farthest_from_ties;
use sulgm::geometry::Rect;
use sulgm::kit::layers::{ACTIV, THICKGATEOX};
use sulgm::kit::rules;

fn committed() -> Design {
    Design::load(&common::root().join(common::DESIGN)).unwrap()
}

/// The committed design, and designs with the widest and narrowest devices and the longest chain.
fn designs() -> Vec<Design> {
    let mut designs = vec![committed()];
    for (width, length, chain_devices, chain_length, switch_width) in [
        (20.0, 10.0, 4, 50.0, 0.3),
        (0.3, 0.4, 1, 0.4, 20.0),
        (1.0, 1.0, 8, 100.0, 0.3),
    ] {
        let mut design = committed();
        design.pseudoresistor.width_um = width;
        design.pseudoresistor.length_um = length;
        design.reset.chain_devices = chain_devices;
        design.reset.chain_length_um = chain_length;
        design.reset.switch_width_um = switch_width;
        designs.push(design);
    }
    designs
}

// LATCH-UP REACH
// LU.a allows 20 um from any p+ Activ to an n+ well tie, and LU.b 20 um from any n+ Activ to a
// p+ substrate tie. The floorplan keeps 1 um of each back.

const REACH_LIMIT: f64 = 19_000.0;

#[test]
fn farthest_activ_from_a_tie_stays_under_19_um() {
    for design in designs() {
        let plan = PseudoPlan::new(&design).unwrap();
        let found = plan.farthest_from_ties().unwrap();
        let names: Vec<&str> = found.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!((names[0], names[2], names[3]), ("MP1", "MP2", "MS"), "{names:?}");
        assert!(names[1].starts_with("MR"), "{names:?}");
        for (name, farthest) in &found {
            println!("{name}: farthest_um = {:.3}", farthest.distance_um());
            assert!(farthest.distance < REACH_LIMIT, "{name} of {:?}: {farthest:?}", design.reset);
        }
    }
}

#[test]
fn widest_pseudoresistor_with_one_tie_strip_is_out_of_reach() {
    // A 20 um MP1 against the south side of its ring alone reaches 20.58 um, past the limit.
    let mut design = committed();
    design.pseudoresistor.width_um = 20.0;
    let plan = PseudoPlan::new(&design).unwrap();
    let south = plan.mp1_well.ring.sides()[0];
    let farthest = farthest_from_ties(&[plan.mp1.activ], &[south], &plan.mp1_well.rect).unwrap();
    assert!((farthest.distance - 20_580.0).abs() < 1.0, "{farthest:?}");
    assert!(farthest.distance > REACH_LIMIT);
    let found = plan.farthest_from_ties().unwrap();
    assert!(found[0].1.distance < REACH_LIMIT, "{found:?}");
}

// SPACES BETWEEN THE WELLS

#[test]
fn wells_and_the_switch_keep_their_spaces() {
    for design in designs() {
        let plan = PseudoPlan::new(&design).unwrap();
        let wells = [plan.mp1_well.rect, plan.chain_well.rect, plan.mp2_well.rect];
        for pair in wells.windows(2) {
            assert!(pair[1].x0 - pair[0].x1 >= rules::NW_B1_WELL_SPACE, "{wells:?}");
        }
        let switch = plan.switch.activ;
        for well in wells {
            assert!(!well.grow(rules::NW_D1_HV_NACTIV_SPACE).overlaps(&switch), "{well:?} {switch:?}");
        }
        for well in wells {
            assert!(plan.p_ring.inner().grow(-rules::NW_F_SUBSTRATE_TIE_SPACE).contains(&well), "{well:?}");
        }
    }
}

// DRAWN CELL

#[test]
fn floorplan_bounds_and_oxide_hold_in_the_drawn_gds() {
    let folder = common::run_folder("pseudo_floorplan_gds");
    let folder_text = folder.to_str().unwrap();
    let output = common::sulgm(&["layout", "--gds", folder_text, "--lef", folder_text]);
    assert!(output.status.success(), "{}", common::text(&output.stderr));
    let layout = gds_read::read(&folder.join("preamp_pseudo.gds"), None).unwrap();
    assert_eq!(layout.cell, CELL_NAME);
    let plan = PseudoPlan::new(&committed()).unwrap();
    let bounds = layout
        .rects
        .values()
        .flatten()
        .copied()
        .reduce(|all, rect| all.union(&rect))
        .unwrap();
    assert_eq!(bounds, plan.bounds);

    // DR17: every Activ lies inside the ThickGateOx by TGO.a or outside it by TGO.b.
    let oxide = layout.on(THICKGATEOX);
    assert_eq!(oxide, [plan.thick_oxide]);
    let inside = plan.thick_oxide.grow(-rules::TGO_A_ACTIV_ENCLOSURE);
    let outside = plan.thick_oxide.grow(rules::TGO_B_ACTIV_SPACE);
    let activ = layout.on(ACTIV);
    assert!(activ.len() > 4);
    for rect in activ {
        assert!(inside.contains(rect) || !outside.overlaps(rect), "{rect:?}");
    }
    let ring: Vec<&Rect> = activ.iter().filter(|rect| !outside.overlaps(rect)).collect();
    assert_eq!(ring.len(), 4, "{ring:?}");
}
