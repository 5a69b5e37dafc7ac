use std::collections::HashMap;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;

use crate::design::Design;
use crate::optimize::evaluate::{Depth, Evaluation, Evaluator};
use crate::optimize::rows::Row;
use crate::optimize::space::{Builder, Point};

/// Points that one search may evaluate, each point at every corner. The count is compared with
/// it before each batch of candidates, so that a search stops at the same place on every run.
pub const POINT_LIMIT: usize = 400_000;
/// Stride of the coarse pass of each line search over the inversion coefficients.
pub const STRIDE: usize = 8;
/// Stage-one candidates that go on to the second stage together, in order of their area.
const BATCH: usize = 8;

/// A design that holds every row, with the point that made it.
#[derive(Clone, Debug)]
pub struct Found {
    pub point: Point,
    pub design: Design,
    pub evaluation: Evaluation,
}

/// The best figure that the search reached for each row, over every point it evaluated.
#[derive(Clone, Debug)]
pub struct Reached {
    pub row: Row,
    /// Least slack at the worst corner and the value there.
    pub slack: f64,
    pub value: f64,
    pub corner: String,
}

#[derive(Debug)]
pub struct Outcome {
    pub found: Option<Found>,
    /// The search reached its bound before it had ruled out every candidate.
    pub stopped: bool,
    pub points: usize,
    pub stage_points: [usize; 2],
    pub reached: Vec<Reached>,
    /// The most frequent reason for which a point could not be evaluated, with its count.
    pub failure: Option<(String, usize)>,
}

pub struct Search<'a> {
    pub builder: Builder<'a>,
    pub evaluator: &'a Evaluator<'a>,
    /// Rows that this search holds besides the binding rows and the plan's checks.
    pub extra: Vec<Row>,
    pub limit: usize,
    /// Stride of the coarse passes, STRIDE unless a test scales it with a coarser list.
    pub stride: usize,
    pub progress: bool,
    count: AtomicUsize,
    reached: Mutex<Vec<Reached>>,
    failures: Mutex<HashMap<String, usize>>,
}

/// A point's evaluation, or None where its design cannot be built or solved.
type Scored = Option<(f64, Evaluation, Design)>;

impl<'a> Search<'a> {
    pub fn new(builder: Builder<'a>, evaluator: &'a Evaluator<'a>, extra: Vec<Row>) -> Search<'a> {
        let reached = evaluator
            .rows(Depth::Full, &extra)
            .into_iter()
            .map(|row| Reached {
                row,
                slack: f64::NEG_INFINITY,
                value: f64::NAN,
                corner: String::new(),
            })
            .collect();
        Search {
            builder,
            evaluator,
            extra,
            limit: POINT_LIMIT,
            stride: STRIDE,
            progress: false,
            count: AtomicUsize::new(0),
            reached: Mutex::new(reached),
            failures: Mutex::new(HashMap::new()),
        }
    }

    pub fn points(&self) -> usize {
        self.count.load(Ordering::SeqCst)
    }

    // EVALUATION
    /// Builds and evaluates a point. Rz follows gm6 at the reference corner.
    fn score(&self, point: &Point, depth: Depth) -> Result<Scored, String> {
        self.count.fetch_add(1, Ordering::SeqCst);
        let rows = self.evaluator.rows(depth, &self.extra);
        let attempt = || -> Result<(Evaluation, Design), String> {
            let provisional = self.builder.design(point, None)?;
            let gm6 = self.evaluator.reference_bias(&provisional)?.gm6;
            let design = self.builder.design(point, Some(gm6))?;
            Ok((self.evaluator.evaluate(&design, depth, &rows)?, design))
        };
        match attempt() {
            Ok((evaluation, design)) => {
                self.note(&evaluation, depth);
                Ok(Some((evaluation.area_um2, evaluation, design)))
            }
            Err(reason) => {
                let key = reason.split(" at ").next().unwrap_or(&reason).to_string();
                *self.failures.lock().unwrap().entry(key).or_insert(0) += 1;
                Ok(None)
            }
        }
    }

    /// Keeps the best figure of each row that this depth reaches.
    fn note(&self, evaluation: &Evaluation, depth: Depth) {
        let rows = self.evaluator.rows(depth, &self.extra);
        let mut reached = self.reached.lock().unwrap();
        for best in reached.iter_mut().filter(|best| rows.contains(&best.row)) {
            let values = evaluation.values(&best.row);
            let Some(index) = crate::optimize::rows::worst_corner(&best.row, &values) else {
                continue;
            };
            let slack = best.row.slack(values[index]);
            if slack > best.slack {
                best.slack = slack;
                best.value = values[index];
                best.corner = evaluation.corners[index].corner.clone();
            }
        }
    }

    /// Least slack over the rows of this depth, or None for a point that cannot be evaluated.
    fn slack(&self, point: &Point, depth: Depth) -> Result<Option<(f64, Evaluation, Design)>, String> {
        let rows = self.evaluator.rows(depth, &self.extra);
        Ok(self.score(point, depth)?.map(|(_, evaluation, design)| {
            let least = rows.iter().map(|row| evaluation.slack(row)).fold(f64::INFINITY, f64::min);
            let slack = if evaluation.complete { least } else { least.min(-f64::MIN_POSITIVE) };
            (slack, evaluation, design)
        }))
    }

    // LINE SEARCH
    /// The largest inversion index at which every row of the depth holds, with its evaluation.
    fn line_search(
        &self,
        count: usize,
        depth: Depth,
        at: impl Fn(usize) -> Point + Sync,
    ) -> Result<Option<(usize, Evaluation, Design)>, String> {
        let mut kept: Vec<(usize, Evaluation, Design)> = Vec::new();
        let index = largest_feasible(count, self.stride, |index| {
            Ok(match self.slack(&at(index), depth)? {
                Some((slack, evaluation, design)) if slack >= 0.0 => {
                    kept.push((index, evaluation, design));
                    true
                }
                _ => false,
            })
        })?;
        Ok(index.and_then(|index| kept.into_iter().find(|(kept_index, _, _)| *kept_index == index)))
    }

    // STAGES
    /// The whole staged search (finding DR6). Stage one sizes M1, M3 and the array from the
    /// noise rows with the rest of the design at the reference point. Stage two sizes the bias
    /// family, M6 and Cc for each stage-one candidate in order of area, with every row and
    /// check at every corner, headroom included, and stops once no later candidate can be smaller.
    pub fn run(&self, reference: &Point) -> Result<Outcome, String> {
        let space = self.builder.space;
        space.validate()?;
        if space.unit_sides_um.windows(2).any(|pair| !(pair[1] > pair[0])) {
            return Err("the unit sides of the search space must rise".to_string());
        }
        // A family is a tuple without its unit side. Noise falls as the unit grows, since Ci
        // grows and Cin stays, so each family holds the noise rows from its least unit upward.
        let mut families = Vec::new();
        for &pair_length_um in &space.pair_lengths_um {
            for &mirror_length_um in &space.mirror_lengths_um {
                for &cf_units in &space.cf_units {
                    for &tail_ratio in &space.tail_ratios {
                        families.push(Point {
                            pair_length_um,
                            mirror_length_um,
                            cf_units,
                            tail_ratio,
                            ..*reference
                        });
                    }
                }
            }
        }
        let units = space.unit_sides_um.len();
        let tuple = |family: usize, unit: usize| Point {
            unit_side_um: space.unit_sides_um[unit],
            ..families[family]
        };

        // Least-area order of the tuples, with M1 and M3 at the smallest size the space allows.
        let top = space.inversion.len() - 1;
        let indices: Vec<(usize, usize)> = (0..families.len()).flat_map(|family| (0..units).map(move |unit| (family, unit))).collect();
        let bounds: Vec<Option<f64>> = indices
            .par_iter()
            .map(|&(family, unit)| self.area_bound(&Point { pair_ic: top, mirror_ic: top, ..tuple(family, unit) }))
            .collect();
        let mut order: Vec<(f64, (usize, usize))> = indices
            .iter()
            .zip(&bounds)
            .filter_map(|(index, bound)| bound.map(|bound| (bound, *index)))
            .collect();
        order.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));

        let bar = self.bar(order.len() as u64, "stage 1 and 2");
        let mut best: Option<Found> = None;
        let mut stage_points = [0usize; 2];
        let mut stopped = false;
        let mut least_unit: HashMap<usize, Option<usize>> = HashMap::new();
        let mut first: HashMap<(usize, usize), Option<(Point, f64)>> = HashMap::new();
        for batch in order.chunks(BATCH) {
            if let Some(found) = &best {
                if batch[0].0 >= found.evaluation.area_um2 {
                    break;
                }
            }
            if self.points() >= self.limit {
                stopped = true;
                break;
            }
            let before = self.points();
            let live: Vec<(usize, usize)> = batch
                .iter()
                .map(|(_, index)| *index)
                .filter(|(family, unit)| least_unit.get(family).map_or(true, |least| least.is_some_and(|least| *unit >= least)))
                .collect();
            let results: Vec<((usize, usize), Option<(Point, f64)>)> = live
                .par_iter()
                .map(|&(family, unit)| match first.get(&(family, unit)) {
                    Some(known) => Ok(((family, unit), *known)),
                    None => self.first_stage(&tuple(family, unit)).map(|result| ((family, unit), result)),
                })
                .collect::<Result<_, String>>()?;

            // UNIT SIDE OF EACH FAMILY
            // A family that misses at a unit side learns its least unit side by bisection, so
            // that its smaller tuples are skipped later.
            let mut missed: Vec<(usize, usize)> = Vec::new();
            for ((family, unit), result) in &results {
                first.insert((*family, *unit), *result);
                if result.is_none() && !least_unit.contains_key(family) && !missed.iter().any(|(known, _)| known == family) {
                    missed.push((*family, *unit));
                }
            }
            let learned: Vec<(usize, Option<usize>)> = missed
                .par_iter()
                .map(|&(family, unit)| -> Result<_, String> {
                    let feasible = |index: usize| self.holds_noise(&tuple(family, index));
                    if !feasible(units - 1)? {
                        return Ok((family, None));
                    }
                    let (mut low, mut high) = (unit, units - 1);
                    while high - low > 1 {
                        let middle = (low + high) / 2;
                        if feasible(middle)? {
                            high = middle;
                        } else {
                            low = middle;
                        }
                    }
                    Ok((family, Some(high)))
                })
                .collect::<Result<_, String>>()?;
            least_unit.extend(learned);
            stage_points[0] += self.points() - before;

            let mut candidates: Vec<(Point, f64)> = results.into_iter().filter_map(|(_, result)| result).collect();
            candidates.sort_by(|a, b| a.1.total_cmp(&b.1));
            for (candidate, bound) in candidates {
                if best.as_ref().is_some_and(|found| bound >= found.evaluation.area_um2) {
                    continue;
                }
                let before = self.points();
                let completed = self.second_stage(&candidate, best.as_ref().map(|found| found.evaluation.area_um2))?;
                stage_points[1] += self.points() - before;
                if let Some(found) = completed {
                    if best.as_ref().map_or(true, |old| found.evaluation.area_um2 < old.evaluation.area_um2) {
                        best = Some(found);
                    }
                }
            }
            bar.inc(batch.len() as u64);
        }
        bar.finish_and_clear();
        let failure = self
            .failures
            .lock()
            .unwrap()
            .iter()
            .max_by(|a, b| a.1.cmp(b.1).then(b.0.cmp(a.0)))
            .map(|(reason, count)| (reason.clone(), *count));
        Ok(Outcome {
            found: best,
            stopped,
            points: self.points(),
            stage_points,
            reached: self.reached.lock().unwrap().clone(),
            failure,
        })
    }

    /// Least area that any design can have which shares the point's stage-one variables, with
    /// the second stage's devices at their smallest. Every device shrinks with its inversion
    /// coefficient and grows with its length and its ratio, and Cc with its count.
    fn area_bound(&self, point: &Point) -> Option<f64> {
        let space = self.builder.space;
        let top = space.inversion.len() - 1;
        let least = |values: &[f64]| values.iter().copied().fold(f64::INFINITY, f64::min);
        let smallest = Point {
            second_length_um: least(&space.second_lengths_um),
            second_ic: top,
            family_length_um: least(&space.family_lengths_um),
            family_ic: top,
            second_ratio: *space.second_ratios.iter().min()?,
            cc_units: *space.cc_units.iter().min()?,
            ..*point
        };
        self.area_of(&smallest)
    }

    /// Area of the design at a point without evaluating it.
    fn area_of(&self, point: &Point) -> Option<f64> {
        let design = self.builder.design(point, None).ok()?;
        crate::optimize::area::area(&design).ok().map(|area| area.total())
    }

    /// M1 and M3 of a tuple. For each mirror inversion index, the largest pair index that holds
    /// the noise rows, first at every STRIDE-th mirror index and then at half, a quarter and so
    /// on of STRIDE to either side of the best so far. Returns the point of least area and the
    /// least area that a design built on it can have.
    fn first_stage(&self, tuple: &Point) -> Result<Option<(Point, f64)>, String> {
        let count = self.builder.space.inversion.len();
        let mut tried: Vec<(usize, Option<(Point, f64)>)> = Vec::new();
        let pair_for = |mirror_ic: usize, tried: &mut Vec<(usize, Option<(Point, f64)>)>| -> Result<(), String> {
            if tried.iter().any(|(index, _)| *index == mirror_ic) {
                return Ok(());
            }
            let found = self.line_search(count, Depth::Noise, |pair_ic| Point { pair_ic, mirror_ic, ..*tuple })?;
            let scored = found.and_then(|(pair_ic, _, _)| {
                let point = Point { pair_ic, mirror_ic, ..*tuple };
                self.area_bound(&point).map(|bound| (point, bound))
            });
            tried.push((mirror_ic, scored));
            Ok(())
        };
        let least = |tried: &[(usize, Option<(Point, f64)>)]| {
            tried
                .iter()
                .filter_map(|(index, scored)| scored.map(|(point, area)| (*index, point, area)))
                .min_by(|a, b| a.2.total_cmp(&b.2).then(a.0.cmp(&b.0)))
        };
        for mirror_ic in coarse_indices(count, self.stride) {
            pair_for(mirror_ic, &mut tried)?;
        }
        let mut step = self.stride / 2;
        while step > 0 {
            let Some((centre, _, _)) = least(&tried) else {
                return Ok(None);
            };
            for mirror_ic in [centre.checked_sub(step), Some(centre + step).filter(|index| *index < count)].into_iter().flatten() {
                pair_for(mirror_ic, &mut tried)?;
            }
            step /= 2;
        }
        Ok(least(&tried).map(|(_, point, area)| (point, area)))
    }

    /// Whether some M1 and M3 of the tuple hold the noise rows, which is whether `first_stage`
    /// finds a point. It stops at the first mirror index that does.
    fn holds_noise(&self, tuple: &Point) -> Result<bool, String> {
        let count = self.builder.space.inversion.len();
        for mirror_ic in coarse_indices(count, self.stride) {
            if self.line_search(count, Depth::Noise, |pair_ic| Point { pair_ic, mirror_ic, ..*tuple })?.is_some() {
                return Ok(true);
            }
        }
        Ok(false)
    }

    /// The rest of the design for a stage-one candidate. For each second-stage ratio, the bias
    /// family of least area that holds the noise, current and headroom rows. Then for each second-stage
    /// ratio, M6 length and Cc count, the largest M6 inversion index that holds every row and
    /// check. `ceiling` is the area to beat.
    fn second_stage(&self, candidate: &Point, ceiling: Option<f64>) -> Result<Option<Found>, String> {
        let space = self.builder.space;
        let count = space.inversion.len();

        // BIAS FAMILY
        let families: Vec<Option<Point>> = space
            .second_ratios
            .par_iter()
            .map(|&second_ratio| -> Result<Option<Point>, String> {
                let mut best: Option<(Point, f64)> = None;
                for &family_length_um in &space.family_lengths_um {
                    let found = self.line_search(count, Depth::Family, |family_ic| Point {
                        family_ic,
                        family_length_um,
                        second_ratio,
                        ..*candidate
                    })?;
                    if let Some((family_ic, evaluation, _)) = found {
                        if best.as_ref().map_or(true, |(_, area)| evaluation.area_um2 < *area) {
                            best = Some((
                                Point {
                                    family_ic,
                                    family_length_um,
                                    second_ratio,
                                    ..*candidate
                                },
                                evaluation.area_um2,
                            ));
                        }
                    }
                }
                Ok(best.map(|(point, _)| point))
            })
            .collect::<Result<_, String>>()?;

        // SECOND STAGE AND COMPENSATION
        // Cc counts rise, so that a count whose smallest design cannot beat the best one found
        // for the same family and M6 length ends the walk.
        let mut options = Vec::new();
        for family in families.into_iter().flatten() {
            for &second_length_um in &space.second_lengths_um {
                options.push(Point { second_length_um, ..family });
            }
        }
        let mut cc_counts = space.cc_units.clone();
        cc_counts.sort();
        let completed: Vec<Option<Found>> = options
            .par_iter()
            .map(|option| -> Result<Option<Found>, String> {
                let mut best: Option<Found> = None;
                for &cc_units in &cc_counts {
                    let point = Point { cc_units, ..*option };
                    let beat = best.as_ref().map(|found| found.evaluation.area_um2).or(ceiling);
                    if let Some(beat) = beat {
                        let smallest = self.area_of(&Point { second_ic: count - 1, ..point });
                        if smallest.map_or(true, |area| area >= beat) {
                            break;
                        }
                    }
                    let found = self.line_search(count, Depth::Full, |second_ic| Point { second_ic, ..point })?;
                    if let Some((second_ic, evaluation, design)) = found {
                        if best.as_ref().map_or(true, |old| evaluation.area_um2 < old.evaluation.area_um2) {
                            best = Some(Found {
                                point: Point { second_ic, ..point },
                                design,
                                evaluation,
                            });
                        }
                    }
                }
                Ok(best)
            })
            .collect::<Result<_, String>>()?;
        let best = completed
            .into_iter()
            .flatten()
            .reduce(|best, found| if found.evaluation.area_um2 < best.evaluation.area_um2 { found } else { best });
        Ok(best.filter(|found| ceiling.map_or(true, |ceiling| found.evaluation.area_um2 < ceiling)))
    }

    // FULL GRID
    /// Every point of the space evaluated whole, the least area that holds every row. Only a
    /// small space can be searched so, for the test of the staged search.
    pub fn full_grid(&self) -> Result<Option<Found>, String> {
        let space = self.builder.space;
        space.validate()?;
        let count = space.inversion.len();
        let mut points = Vec::new();
        for &pair_length_um in &space.pair_lengths_um {
            for &mirror_length_um in &space.mirror_lengths_um {
                for &second_length_um in &space.second_lengths_um {
                    for &family_length_um in &space.family_lengths_um {
                        for &tail_ratio in &space.tail_ratios {
                            for &second_ratio in &space.second_ratios {
                                for &unit_side_um in &space.unit_sides_um {
                                    for &cf_units in &space.cf_units {
                                        for &cc_units in &space.cc_units {
                                            for index in 0..count.pow(4) {
                                                points.push(Point {
                                                    pair_length_um,
                                                    pair_ic: index % count,
                                                    mirror_length_um,
                                                    mirror_ic: index / count % count,
                                                    second_length_um,
                                                    second_ic: index / count.pow(2) % count,
                                                    family_length_um,
                                                    family_ic: index / count.pow(3),
                                                    tail_ratio,
                                                    second_ratio,
                                                    unit_side_um,
                                                    cf_units,
                                                    cc_units,
                                                });
                                            }
                                        }
                                    }
                                }
                            }
                        }
                    }
                }
            }
        }
        let scored: Vec<Option<(f64, Found)>> = points
            .par_iter()
            .map(|point| -> Result<_, String> {
                Ok(self.slack(point, Depth::Full)?.and_then(|(slack, evaluation, design)| {
                    (slack >= 0.0).then(|| {
                        (
                            evaluation.area_um2,
                            Found {
                                point: *point,
                                design,
                                evaluation,
                            },
                        )
                    })
                }))
            })
            .collect::<Result<_, String>>()?;
        Ok(scored
            .into_iter()
            .flatten()
            .min_by(|a, b| a.0.total_cmp(&b.0))
            .map(|(_, found)| found))
    }

    fn bar(&self, length: u64, message: &str) -> ProgressBar {
        if !self.progress {
            return ProgressBar::hidden();
        }
        let bar = ProgressBar::new(length);
        if let Ok(style) = ProgressStyle::with_template("{msg:>14} [{bar:40}] {pos}/{len} candidates") {
            bar.set_style(style.progress_chars("=> "));
        }
        bar.set_message(message.to_string());
        bar
    }
}

/// The largest index below `count` at which `feasible` holds. A coarse pass from the top at
/// every stride-th index finds the largest feasible one on that grid, and a bisection between it
/// and the coarse index above finds the edge. This is exact wherever the feasible indices form
/// one run of at least the stride, which the test against the full grid relies on.
pub fn largest_feasible(count: usize, stride: usize, mut feasible: impl FnMut(usize) -> Result<bool, String>) -> Result<Option<usize>, String> {
    if count == 0 {
        return Ok(None);
    }
    let mut found = None;
    let mut above = None;
    for index in coarse_indices(count, stride).into_iter().rev() {
        if feasible(index)? {
            found = Some(index);
            break;
        }
        above = Some(index);
    }
    let Some(mut low) = found else {
        return Ok(None);
    };
    let Some(mut high) = above else {
        return Ok(Some(low));
    };
    while high - low > 1 {
        let middle = (low + high) / 2;
        if feasible(middle)? {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(Some(low))
}

/// Every stride-th index of a list, and its last.
fn coarse_indices(count: usize, stride: usize) -> Vec<usize> {
    let mut coarse: Vec<usize> = (0..count).step_by(stride.max(1)).collect();
    if coarse.last() != Some(&(count - 1)) {
        coarse.push(count - 1);
    }
    coarse
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(count: usize, first: usize, last: usize) -> (Option<usize>, usize) {
        let mut calls = 0;
        let found = largest_feasible(count, STRIDE, |index| {
            calls += 1;
            Ok(index >= first && index <= last)
        })
        .unwrap();
        (found, calls)
    }

    #[test]
    fn finds_the_top_of_a_feasible_run() {
        assert_eq!(run(48, 3, 17).0, Some(17));
        assert_eq!(run(48, 3, 16).0, Some(16));
        assert_eq!(run(48, 3, 15).0, Some(15));
        assert_eq!(run(48, 0, 47), (Some(47), 1));
        assert_eq!(run(48, 40, 46).0, Some(46));
        assert_eq!(run(1, 0, 0).0, Some(0));
    }

    #[test]
    fn bounded_calls_and_no_run() {
        let (found, calls) = run(48, 60, 70);
        assert_eq!(found, None);
        assert_eq!(calls, coarse_indices(48, STRIDE).len());
        // A coarse pass of 7 and a bisection of 3 at most.
        assert!(run(48, 3, 17).1 <= 10);
        assert_eq!(run(0, 0, 0).0, None);
    }

    #[test]
    fn a_run_shorter_than_the_stride_can_be_missed() {
        // Indices 9 to 14 lie between the coarse points 8 and 16, so the pass sees none of them.
        assert_eq!(run(48, 9, 14).0, None);
    }

    #[test]
    fn a_failing_evaluation_stops_the_search() {
        assert!(largest_feasible(48, STRIDE, |_| Err("broken".to_string())).is_err());
    }
}
