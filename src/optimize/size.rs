use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::design::{Design, InputFlavour, PredictedRow};
use crate::optimize::evaluate::{CornerModel, Depth, Evaluator};
use crate::optimize::rows::{worst_corner, Row, Specification};
use crate::optimize::search::{Found, Outcome, Search, POINT_LIMIT, STRIDE};

/// Points that each search of the trade against noise may evaluate.
pub const TRADE_POINT_LIMIT: usize = 600_000;
use crate::optimize::space::{Builder, FixedParts, Point, Space};
use crate::sizing::tables::Table;

pub const FIXED_PARTS: &str = "designs/fixed_parts.toml";
/// Targets of the 1 kHz noise for the printed trade against area, as multiples of the stretch
/// row's limit.
pub const NOISE_TARGETS: [f64; 6] = [1.0, 1.25, 1.5, 2.0, 3.0, 4.0];
pub const NOISE_TRADE_ROW: &str = "noise_1k";
/// Benches that a simulation-in-the-loop search would run at each point and corner.
const LOOP_BENCHES: usize = 4;

pub struct Inputs {
    pub limits: PathBuf,
    pub tables: PathBuf,
    pub fixed: PathBuf,
    pub out: PathBuf,
    /// Folder of the pseudoresistor and reset path runs.
    pub runs: PathBuf,
    pub progress: bool,
    /// Leave out the trade against noise and the NMOS-input comparison.
    pub design_only: bool,
}

/// The search's middle point, where the stages that have not run yet take their values.
pub fn reference_point(space: &Space) -> Point {
    let middle = |values: &[f64]| values[values.len() / 2];
    let index = space.inversion.len() / 2;
    Point {
        pair_length_um: middle(&space.pair_lengths_um),
        pair_ic: index,
        mirror_length_um: middle(&space.mirror_lengths_um),
        mirror_ic: index,
        second_length_um: middle(&space.second_lengths_um),
        second_ic: index,
        family_length_um: middle(&space.family_lengths_um),
        family_ic: index,
        tail_ratio: space.tail_ratios[space.tail_ratios.len() / 2],
        second_ratio: space.second_ratios[space.second_ratios.len() / 2],
        unit_side_um: middle(&space.unit_sides_um),
        cf_units: space.cf_units[0],
        cc_units: space.cc_units[space.cc_units.len() / 2],
    }
}

/// Loads the tables of the specification's corners and measures the fixed parts at each.
pub fn corner_models<'a>(tables: &'a [Table], design: &Design, runs: &Path) -> Result<Vec<CornerModel<'a>>, String> {
    tables
        .par_iter()
        .map(|table| CornerModel::measure(table, design, &runs.join(&table.corner.name)))
        .collect()
}

pub fn load_tables(specification: &Specification, folder: &Path) -> Result<Vec<Table>, String> {
    specification.corners.iter().map(|corner| Table::load(folder, corner)).collect()
}

/// One search of the space for an input flavour, with extra rows.
pub fn search(
    evaluator: &Evaluator,
    space: &Space,
    tables: &[Table],
    fixed: &FixedParts,
    input: InputFlavour,
    extra: Vec<Row>,
    progress: bool,
    limit: usize,
) -> Result<Outcome, String> {
    let builder = Builder {
        space,
        reference: &tables[0],
        fixed,
        input,
    };
    let mut search = Search::new(builder, evaluator, extra);
    search.progress = progress;
    search.limit = limit;
    search.run(&reference_point(space))
}

/// The error of a search that found nothing: every row whose best figure missed it.
pub fn infeasible(outcome: &Outcome) -> String {
    let mut text = String::from("no design in the search space holds every row at every corner");
    for reached in outcome.reached.iter().filter(|reached| reached.slack < 0.0) {
        let _ = write!(
            text,
            "\n  {} needs {} with a margin of {}, and the best reached is {}",
            reached.row.name,
            reached.row.limit_text(),
            reached.row.figure.margin_text(),
            if reached.value.is_finite() {
                format!("{:.3} {} at {}", reached.value, reached.row.unit, reached.corner)
            } else {
                "no figure at all".to_string()
            }
        );
    }
    if let Some((reason, count)) = &outcome.failure {
        let _ = write!(text, "\n  {count} points could not be evaluated, most often because {reason}");
    }
    let _ = write!(text, "\n  {} points were evaluated", outcome.points);
    text
}

/// The predicted rows of the found design, the specification's binding and stretch rows and
/// the plan's checks, each with its worst corner.
pub fn predicted_rows(found: &Found, rows: &[Row]) -> Vec<PredictedRow> {
    rows.iter()
        .map(|row| {
            let values = found.evaluation.values(row);
            let index = worst_corner(row, &values).unwrap_or(0);
            PredictedRow {
                row: row.name.clone(),
                figure: row.figure_name.clone(),
                worst: round(values[index]),
                binding_corner: found.evaluation.corners[index].corner.clone(),
                corners: found.evaluation.corners.iter().map(|corner| corner.corner.clone()).collect(),
                values: values.iter().map(|value| round(*value)).collect(),
            }
        })
        .collect()
}

/// Four significant digits, so that the design file does not carry the last bits of a sum.
fn round(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(3 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

pub fn run(inputs: &Inputs) -> Result<String, String> {
    let specification = Specification::load(&inputs.limits)?;
    let tables = load_tables(&specification, &inputs.tables)?;
    let fixed = FixedParts::load(&inputs.fixed)?;
    let space = Space::full(InputFlavour::Pmos);
    let builder = Builder {
        space: &space,
        reference: &tables[0],
        fixed: &fixed,
        input: InputFlavour::Pmos,
    };
    let probe = builder.design(&reference_point(&space), None)?;
    let models = corner_models(&tables, &probe, &inputs.runs)?;
    let evaluator = Evaluator::new(models, &specification);
    let mut report = String::new();
    let _ = writeln!(
        report,
        "{} corners, {} ngspice runs for the pseudoresistor and the reset path",
        specification.corners.len(),
        2 * specification.corners.len()
    );
    let _ = writeln!(report, "full grid of the space: {:.2e} points", space.grid_points());

    // LEAST AREA
    let outcome = search(&evaluator, &space, &tables, &fixed, InputFlavour::Pmos, Vec::new(), inputs.progress, POINT_LIMIT)?;
    let _ = writeln!(
        report,
        "staged search: {} points evaluated at every corner, {} in stage one and {} in stage two, bound {POINT_LIMIT}, line-search stride {STRIDE}",
        outcome.points, outcome.stage_points[0], outcome.stage_points[1]
    );
    if outcome.stopped {
        return Err(format!("the search stopped at its bound of {POINT_LIMIT} points before it had ruled out every candidate, so no design file was written\n{}", infeasible(&outcome)));
    }
    let Some(found) = outcome.found.as_ref() else {
        return Err(infeasible(&outcome));
    };
    let _ = writeln!(
        report,
        "ngspice runs: {} for the tables, one for each corner, and {} for the fixed parts, against {} for the op, ac, noise and loop benches at every corner of every point evaluated",
        specification.corners.len(),
        2 * specification.corners.len(),
        outcome.points * specification.corners.len() * LOOP_BENCHES
    );
    let rows: Vec<Row> = evaluator
        .rows(Depth::Full, &[])
        .into_iter()
        .chain(specification.stretch.iter().cloned())
        .collect();
    let mut design = found.design.clone();
    design.predicted = predicted_rows(found, &rows);
    crate::optimize::file::write(&design, &inputs.out)?;
    let _ = writeln!(report, "wrote {}", inputs.out.display());
    report.push_str(&crate::optimize::file::summary(&design, found)?);
    let edges = edges(&space, &found.point);
    if !edges.is_empty() {
        let _ = writeln!(report, "
the design lies on the edge of the search space in {}", edges.join(", "));
    }
    if inputs.design_only {
        return Ok(report);
    }

    // AREA AGAINST NOISE AT 1 KHZ
    let low_noise = |outcome: &Outcome| -> String {
        match &outcome.found {
            Some(found) => {
                let worst = |frequency: f64| {
                    let row = noise_row(frequency, f64::INFINITY);
                    found.evaluation.values(&row).into_iter().fold(f64::NEG_INFINITY, f64::max)
                };
                format!("{:9.0}  {:8.2}  {:8.2}", found.evaluation.area_um2, worst(1e3), worst(3e3))
            }
            None => format!("{:>9}  {:>8}  {:>8}", "none", "", ""),
        }
    };
    let status = |outcome: &Outcome| if outcome.stopped { "stopped at the bound" } else { "whole" };
    match specification.stretch.iter().find(|row| row.name == NOISE_TRADE_ROW).and_then(|row| row.max) {
        Some(limit) => {
            let outcomes: Vec<(f64, Outcome)> = NOISE_TARGETS
                .par_iter()
                .map(|factor| {
                    let target = limit * factor;
                    search(&evaluator, &space, &tables, &fixed, InputFlavour::Pmos, vec![noise_row(1e3, target)], false, TRADE_POINT_LIMIT).map(|outcome| (target, outcome))
                })
                .collect::<Result<_, String>>()?;
            let _ = writeln!(
                report,
                "\nleast area against noise at 1 kHz, each held at every corner with the noise margin, stretch row {NOISE_TRADE_ROW} at most {limit} nV/rtHz"
            );
            let _ = writeln!(report, "target_nv  area_um2  vn_1k_nv  vn_3k_nv  points  search");
            for (target, outcome) in &outcomes {
                let _ = writeln!(report, "{target:9.1}  {}  {:6}  {}", low_noise(outcome), outcome.points, status(outcome));
                if outcome.found.is_none() {
                    for reached in outcome.reached.iter().filter(|reached| reached.slack < 0.0 && reached.value.is_finite()) {
                        let _ = writeln!(
                            report,
                            "           {} reached {:.2} {} at {} at best",
                            reached.row.name, reached.value, reached.row.unit, reached.corner
                        );
                    }
                }
            }
        }
        None => {
            let _ = writeln!(report, "\nthe limits file has no {NOISE_TRADE_ROW} stretch row, so no trade against noise at 1 kHz is printed");
        }
    }

    // NMOS INPUT (DR11)
    let nmos_space = Space::full(InputFlavour::Nmos);
    let nmos = search(&evaluator, &nmos_space, &tables, &fixed, InputFlavour::Nmos, Vec::new(), false, POINT_LIMIT)?;
    let _ = writeln!(report, "\nleast area of each input flavour, every binding row held at every corner (DR11)");
    let _ = writeln!(report, "input  area_um2  vn_1k_nv  vn_3k_nv  pair_um2  points  search");
    for (name, outcome) in [("pmos", &outcome), ("nmos", &nmos)] {
        let pair = outcome
            .found
            .as_ref()
            .map_or(String::new(), |found| format!("{:8.0}", 2.0 * found.design.devices.m1.gate_area_um2()));
        let _ = writeln!(report, "{name:5}  {}  {pair:>8}  {:6}  {}", low_noise(outcome), outcome.points, status(outcome));
    }
    Ok(report)
}

/// A row that holds the noise density at a frequency at or below `max`, with the noise margin.
fn noise_row(frequency: f64, max: f64) -> Row {
    Row {
        name: format!("noise_{:.0}hz", frequency),
        figure_name: "input-referred noise density".to_string(),
        figure: crate::optimize::rows::Figure::Noise(frequency),
        min: None,
        max: Some(max),
        unit: "nV/rtHz".to_string(),
    }
}

/// The variables of the point that sit at the first or last value of their list.
pub fn edges(space: &Space, point: &Point) -> Vec<String> {
    let mut found = Vec::new();
    let mut check = |name: &str, index: Option<usize>, count: usize| {
        match index {
            Some(0) if count > 1 => found.push(format!("{name} (least)")),
            Some(index) if count > 1 && index + 1 == count => found.push(format!("{name} (greatest)")),
            _ => {}
        }
    };
    let place = |values: &[f64], value: f64| values.iter().position(|item| *item == value);
    let count = space.inversion.len();
    check("unit side", place(&space.unit_sides_um, point.unit_side_um), space.unit_sides_um.len());
    check("Cf units", space.cf_units.iter().position(|item| *item == point.cf_units), space.cf_units.len());
    check("Cc units", space.cc_units.iter().position(|item| *item == point.cc_units), space.cc_units.len());
    check("tail ratio", space.tail_ratios.iter().position(|item| *item == point.tail_ratio), space.tail_ratios.len());
    check("second-stage ratio", space.second_ratios.iter().position(|item| *item == point.second_ratio), space.second_ratios.len());
    check("M1 inversion", Some(point.pair_ic), count);
    check("M3 inversion", Some(point.mirror_ic), count);
    check("M6 inversion", Some(point.second_ic), count);
    check("bias family inversion", Some(point.family_ic), count);
    found
}
