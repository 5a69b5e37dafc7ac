mod common;

use std::path::Path;

use sulgm::check::gds_read;
use sulgm::design::{Design, Mos};
use sulgm::floorplan::opamp::Outlines;
use sulgm::floorplan::pair::{Device, Half, PairError, PairPlan, MIRROR};
use sulgm::floorplan::row::{Row, RowSpec};
use sulgm::floorplan::ties::farthest_from_ties;
use sulgm::geometry::Rect;
use sulgm::netlist::lvs;

fn committed() -> Design {
    Design::load(&common::root().join(common::DESIGN)).unwrap()
}

fn device(fingers: u32, finger_width_um: f64, length_um: f64) -> Mos {
    Mos {
        finger_width_um,
        fingers,
        length_um,
    }
}

/// The committed pair, and pairs of other counts of rows and of A B B A groups in a row.
fn plans() -> Vec<PairPlan> {
    vec![
        PairPlan::new(&committed()).unwrap(),
        PairPlan::with_rows(&device(64, 19.88, 0.4), 4).unwrap(),
        PairPlan::with_rows(&device(40, 20.0, 1.0), 2).unwrap(),
        PairPlan::with_rows(&device(12, 12.0, 0.4), 3).unwrap(),
    ]
}

// FINGERS

#[test]
fn each_device_has_the_same_fingers_in_every_row_and_half() {
    for plan in plans() {
        let rows = plan.rows.len() as u32;
        let per_row = plan.device.fingers / rows;
        for row in 0..plan.rows.len() {
            for device in Device::BOTH {
                assert_eq!(plan.fingers(device, row, None), per_row, "{device:?} row {row}");
                for half in [Half::West, Half::East] {
                    assert_eq!(
                        plan.fingers(device, row, Some(half)),
                        per_row / 2,
                        "{device:?} row {row} {half:?}"
                    );
                }
            }
        }
    }
}

#[test]
fn centroids_coincide_within_one_finger_pitch() {
    for plan in plans() {
        let (x1, y1) = plan.centroid(Device::M1);
        let (x2, y2) = plan.centroid(Device::M2);
        let apart = (x1 - x2).hypot(y1 - y2);
        assert!(
            apart < plan.finger_pitch() as f64,
            "{} rows: {apart} nm",
            plan.rows.len()
        );
    }
}

#[test]
fn finger_count_that_cannot_be_split_is_refused() {
    let error = PairPlan::squarest(&device(60, 19.88, 0.4)).unwrap_err();
    assert!(
        matches!(
            error,
            PairError::Split {
                fingers: 60,
                rows: None
            }
        ),
        "{error}"
    );
    assert!(error.to_string().contains("multiple of 8"), "{error}");
    assert!(PairPlan::squarest(&device(56, 19.88, 0.4)).is_ok());
    assert!(matches!(
        PairPlan::with_rows(&device(64, 19.88, 0.4), 3),
        Err(PairError::Split { rows: Some(3), .. })
    ));
    assert!(matches!(
        PairPlan::with_rows(&device(64, 19.88, 0.4), 1),
        Err(PairError::Split { rows: Some(1), .. })
    ));
}

// DUMMIES

/// A copy of a plan's row with every unit's source on MIRROR, so that each end dummy shares a
/// diffusion with MIRROR while its gate and row-end diffusion stay on TAIL.
fn planted(row: &Row) -> Row {
    let spec = RowSpec {
        flavour: row.flavour,
        length: row.length,
        finger_width: row.finger_width,
        bulk: row.bulk.clone(),
        units: row
            .units
            .iter()
            .map(|unit| {
                let mut nets = unit.nets.clone();
                nets.source = MIRROR.into();
                nets
            })
            .collect(),
    };
    Row::new(&spec, row.activ.x0, row.activ.y0).unwrap()
}

#[test]
fn lvs_netlist_keeps_every_dummy_with_two_nets() {
    let plan = PairPlan::new(&committed()).unwrap();
    assert!(plan.lvs_dummies().is_empty());
    assert_eq!(plan.dummies().len(), 2 * plan.rows.len());
    // Row 0 runs A B B A and row 1 B A A B.
    for kind in 0..2 {
        let mut changed = plan.clone();
        changed.rows[kind] = planted(&plan.rows[kind]);
        let kept = changed.lvs_dummies();
        assert_eq!(kept.len(), 2, "row {kind}");
        for (row, dummy) in &kept {
            assert_eq!(*row, kind);
            assert_eq!(dummy.nets.source, MIRROR);
        }
        let netlist = lvs::pair_subcircuit(&committed(), &lvs::plan_dummies(&changed)).unwrap();
        let lines: Vec<&str> = netlist.lines().filter(|line| line.starts_with("MD")).collect();
        assert_eq!(lines.len(), 2, "{netlist}");
        for line in lines {
            let fields: Vec<&str> = line.split_whitespace().collect();
            let mut nets = fields[1..5].to_vec();
            nets.sort();
            assert_eq!(nets, ["MIRROR", "TAIL", "TAIL", "TAIL"], "{line}");
            assert_eq!(fields[5], "sg13_hv_pmos", "{line}");
        }
        for (row, dummy) in changed.dummies() {
            let listed = kept
                .iter()
                .any(|(kept_row, kept_dummy)| *kept_row == row && *kept_dummy == dummy);
            assert_eq!(listed, !dummy.nets.is_shorted(), "row {row} {dummy:?}");
        }
    }
}

// LATCH-UP REACH
// LU.a allows 20 um from any p+ Activ to an n+ well tie. The floorplan keeps 1 um of it back.

const REACH_LIMIT: f64 = 19_000.0;

#[test]
fn farthest_p_activ_from_a_tie_stays_under_19_um() {
    for (device, rows) in [
        (device(64, 19.0, 0.4), 2),
        (device(64, 20.0, 0.4), 2),
        (device(48, 12.0, 0.4), 3),
        (committed().devices.m1, 2),
    ] {
        let plan = PairPlan::with_rows(&device, rows).unwrap();
        let farthest = plan.farthest_from_tie().unwrap();
        println!(
            "{rows} rows of {} um fingers: farthest_um = {:.3}",
            device.finger_width_um,
            farthest.distance_um()
        );
        assert!(farthest.distance < REACH_LIMIT, "{device:?}: {farthest:?}");
    }
}

#[test]
fn without_the_strips_two_rows_of_20_um_fingers_are_out_of_reach() {
    // DR14: the ring alone leaves the Activ next to the middle of the array 20.58 um from a tie.
    let plan = PairPlan::with_rows(&device(64, 20.0, 0.4), 2).unwrap();
    let activ: Vec<Rect> = plan.rows.iter().map(|row| row.activ).collect();
    let farthest = farthest_from_ties(&activ, &plan.n_ring.sides(), &plan.well).unwrap();
    assert!((farthest.distance - 20_580.0).abs() < 1.0, "{farthest:?}");
}

const WELL: Rect = Rect {
    x0: -50_000,
    y0: -50_000,
    x1: 50_000,
    y1: 50_000,
};

/// A 1 um wide p+ strip whose far end lies `reach` nm above a tie under its near end.
fn strip_above_a_tie(reach: i64) -> (Rect, Rect) {
    (Rect::new(0, 580, 1_000, reach), Rect::new(0, -300, 1_000, 0))
}

#[test]
fn farthest_point_just_past_the_limit_is_seen() {
    for (reach, past) in [(19_005, true), (18_995, false)] {
        let (activ, tie) = strip_above_a_tie(reach);
        let farthest = farthest_from_ties(&[activ], &[tie], &WELL).unwrap();
        assert!((farthest.distance - reach as f64).abs() < 1.0, "{farthest:?}");
        assert_eq!(farthest.distance > REACH_LIMIT, past, "{reach}");
    }
}

#[test]
fn farthest_point_takes_the_worse_activ_in_either_order() {
    let (near, tie) = strip_above_a_tie(10_000);
    let far = Rect::new(5_000, 580, 6_000, 12_000);
    let far_tie = Rect::new(5_000, -300, 6_000, 0);
    for activ in [[near, far], [far, near]] {
        let farthest = farthest_from_ties(&activ, &[tie, far_tie], &WELL).unwrap();
        assert!((farthest.distance - 12_000.0).abs() < 1.0, "{farthest:?}");
        assert!(farthest.x >= 5_000.0, "{farthest:?}");
    }
}

#[test]
fn nearest_tie_counts_in_either_order() {
    let (activ, below) = strip_above_a_tie(10_000);
    let above = Rect::new(0, 14_000, 1_000, 14_300);
    for ties in [[below, above], [above, below]] {
        let farthest = farthest_from_ties(&[activ], &ties, &WELL).unwrap();
        // The point 7 um above the tie below is 7 um below the tie above.
        assert!((farthest.distance - 7_000.0).abs() < 1.0, "{farthest:?}");
    }
}

#[test]
fn missing_or_garbled_shapes_fail() {
    let (activ, tie) = strip_above_a_tie(10_000);
    assert!(farthest_from_ties(&[activ], &[], &WELL).is_err());
    assert!(farthest_from_ties(&[], &[tie], &WELL).is_err());
    assert!(farthest_from_ties(&[activ], &[Rect::new(0, 0, 1_000, 0)], &WELL).is_err());
    assert!(farthest_from_ties(&[Rect::new(0, 0, 0, 5_000)], &[tie], &WELL).is_err());
    let small_well = Rect::new(-1_000, -1_000, 1_000, 5_000);
    assert!(farthest_from_ties(&[activ], &[tie], &small_well).is_err());
}

// DRAWN CELL

/// Draws the committed design into a folder and returns the pair's GDS.
fn built_pair(folder: &Path) -> std::path::PathBuf {
    let folder_text = folder.to_str().unwrap();
    let output = common::sulgm(&[
        "layout",
        "--design",
        common::DESIGN,
        "--gds",
        folder_text,
        "--lef",
        folder_text,
    ]);
    assert!(output.status.success(), "{}", common::text(&output.stderr));
    folder.join("preamp_pair.gds")
}

fn drawn_bounds(gds: &Path) -> Result<Rect, String> {
    let layout = gds_read::read(gds, Some("preamp_pair")).map_err(|error| error.to_string())?;
    layout
        .rects
        .values()
        .flatten()
        .copied()
        .reduce(|all, rect| all.union(&rect))
        .ok_or_else(|| format!("{} holds no shape", gds.display()))
}

#[test]
fn floorplan_bounds_match_the_drawn_gds() {
    let folder = common::run_folder("pair_floorplan_bounds");
    let drawn = drawn_bounds(&built_pair(&folder)).unwrap();
    let plan = PairPlan::new(&committed()).unwrap();
    println!(
        "floorplan {} by {} nm, drawn {} by {} nm",
        plan.bounds.width(),
        plan.bounds.height(),
        drawn.width(),
        drawn.height()
    );
    for (planned, built) in [
        (plan.bounds.width(), drawn.width()),
        (plan.bounds.height(), drawn.height()),
    ] {
        assert!(
            (planned as f64 / built as f64 - 1.0).abs() < 0.01,
            "{:?} against {drawn:?}",
            plan.bounds
        );
    }
}

/// The pair's area in um2 as the area model takes it, from the op-amp's block outlines.
fn modelled_pair(design: &Design) -> f64 {
    let (width, height) = Outlines::new(design).unwrap().pair;
    width as f64 * height as f64 * 1e-6
}

#[test]
fn area_model_matches_the_built_pair() {
    let folder = common::run_folder("pair_floorplan_area");
    let drawn = drawn_bounds(&built_pair(&folder)).unwrap();
    let modelled = modelled_pair(&committed());
    let built = drawn.area() as f64 * 1e-6;
    println!("pair model_um2 = {modelled:.1}, built_um2 = {built:.1}");
    assert!(
        (modelled / built - 1.0).abs() < 0.05,
        "model {modelled} um2 against {built} um2"
    );
}

#[test]
fn missing_or_garbled_gds_fails_the_comparison() {
    let folder = common::run_folder("pair_floorplan_garbled");
    let gds = built_pair(&folder);
    for broken in common::garbled_copies(&folder, &gds) {
        assert!(drawn_bounds(&broken).is_err(), "{}", broken.display());
    }
    assert!(drawn_bounds(&folder.join("no_such.gds")).is_err());
}

#[test]
fn area_model_matches_the_floorplan_over_finger_counts() {
    let mut misses = Vec::new();
    for fingers in (8..=256).step_by(8) {
        for finger_width_um in [1.0, 2.0, 5.0, 10.0, 15.0, 19.88, 20.0] {
            for length_um in [0.4, 1.0, 4.0] {
                let mut design = committed();
                design.devices.m1 = device(fingers, finger_width_um, length_um);
                let planned = PairPlan::new(&design).unwrap().bounds.area() as f64 * 1e-6;
                let modelled = modelled_pair(&design);
                if (modelled / planned - 1.0).abs() >= 0.05 {
                    misses.push(format!(
                        "{fingers} x {finger_width_um} um x {length_um} um: {modelled:.0} against {planned:.0} um2"
                    ));
                }
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn outline_is_the_planned_bounding_box() {
    for fingers in (8..=256).step_by(8) {
        for finger_width_um in [1.0, 5.0, 19.88, 20.0] {
            for length_um in [0.4, 4.0] {
                let device = device(fingers, finger_width_um, length_um);
                let bounds = PairPlan::squarest(&device).unwrap().bounds;
                let outline = sulgm::floorplan::pair::outline(&device).unwrap();
                assert_eq!(outline, (bounds.width(), bounds.height()), "{device:?}");
            }
        }
    }
    assert!(sulgm::floorplan::pair::outline(&device(12, 10.0, 1.0)).is_err());
}
