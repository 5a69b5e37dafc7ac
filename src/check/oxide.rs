use std::fmt::Write;

use crate::check::bins::{touching_groups, BinIndex};
use crate::check::gds_read::FlatLayout;
use crate::check::units::{microns, place, square_microns};
use crate::geometry::Rect;
use crate::kit::layers::{ACTIV, PSD, THICKGATEOX};
use crate::kit::rules::{TGO_A_ACTIV_ENCLOSURE, TGO_B_ACTIV_SPACE};

/// How far the search for the nearest edge of ThickGateOx reaches from an Activ.
pub const REACH: i64 = 10_000;
const BIN: i64 = 10_000;

pub const METRIC: &str = "Euclidean, as the kit's deck measures TGO.a and TGO.b, so corners that face each other \
                          diagonally are measured corner to corner";

// REGIONS

/// The union of some rectangles, with a bin index for area queries.
struct Cover {
    rects: Vec<Rect>,
    index: BinIndex,
}

impl Cover {
    fn new(rects: &[Rect]) -> Cover {
        Cover {
            rects: rects.to_vec(),
            index: BinIndex::new(rects, BIN),
        }
    }

    fn uncovered(&self, area: &Rect) -> Vec<Rect> {
        self.index.uncovered(area)
    }

    fn overlaps(&self, area: &Rect) -> bool {
        !self.index.overlapping(area).is_empty()
    }

    /// The rectangles in the bins that an area grown by `reach` meets, some of them farther.
    fn near(&self, area: &Rect, reach: i64) -> Vec<Rect> {
        self.index
            .near(&area.grow(reach))
            .into_iter()
            .map(|number| self.rects[number])
            .collect()
    }
}

/// The area of some rectangles cut into pieces that do not overlap.
fn disjoint(rects: &[Rect]) -> Vec<Rect> {
    let mut pieces: Vec<Rect> = Vec::new();
    for rect in rects {
        let mut parts = vec![*rect];
        for piece in &pieces {
            parts = parts.iter().flat_map(|part| part.subtract(piece)).collect();
        }
        pieces.extend(parts);
    }
    pieces
}

fn bounds(rects: &[Rect]) -> Option<Rect> {
    rects.iter().copied().reduce(|all, rect| all.union(&rect))
}

// DISTANCE

/// The least distance from an Activ to the edge of ThickGateOx, squared in nm2 so that it compares
/// exactly with a rule, and the point of the Activ where it is found.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Nearest {
    pub square: i64,
    pub x: i64,
    pub y: i64,
}

impl Nearest {
    /// Between a rectangle of Activ and another rectangle, corner to corner where they lie diagonally apart.
    fn between(activ: &Rect, other: &Rect) -> Nearest {
        let (dx, x) = gap(activ.x0, activ.x1, other.x0, other.x1);
        let (dy, y) = gap(activ.y0, activ.y1, other.y0, other.y1);
        Nearest {
            square: dx * dx + dy * dy,
            x,
            y,
        }
    }

    /// The distance rounded down to the nanometre. A distance short of a whole-nanometre rule
    /// then never prints as the rule itself.
    pub fn nanometres(&self) -> i64 {
        self.square.isqrt()
    }

    fn below(&self, rule: i64) -> bool {
        self.square < rule * rule
    }
}

/// The gap between two spans of one axis, and the place on the first span nearest the second.
fn gap(low: i64, high: i64, other_low: i64, other_high: i64) -> (i64, i64) {
    if other_low > high {
        (other_low - high, high)
    } else if low > other_high {
        (low - other_high, low)
    } else {
        (0, (low.max(other_low) + high.min(other_high)) / 2)
    }
}

/// The shortest of some distances within REACH, the first of equals.
fn least(distances: impl Iterator<Item = Nearest>) -> Option<Nearest> {
    distances
        .filter(|distance| distance.square <= REACH * REACH)
        .min_by_key(|distance| distance.square)
}

/// How far an Activ inside ThickGateOx lies from the nearest ground outside it.
fn enclosure(activ: &[Rect], around: &Rect, oxide: &Cover) -> Option<Nearest> {
    let outside = oxide.uncovered(&around.grow(REACH));
    least(
        activ
            .iter()
            .flat_map(|rect| outside.iter().map(move |bare| Nearest::between(rect, bare))),
    )
}

/// How far an Activ outside ThickGateOx lies from it.
fn space(activ: &[Rect], around: &Rect, oxide: &Cover) -> Option<Nearest> {
    let near = oxide.near(around, REACH);
    least(
        activ
            .iter()
            .flat_map(|rect| near.iter().map(move |thick| Nearest::between(rect, thick))),
    )
}

// ACTIV REGIONS

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Position {
    /// Wholly inside ThickGateOx, with the least enclosure, or None beyond REACH.
    Inside(Option<Nearest>),
    /// Wholly outside ThickGateOx, with the least space, or None beyond REACH.
    Outside(Option<Nearest>),
    /// Across an edge of ThickGateOx, with the bounds and the area of the part outside.
    Across { outside: Rect, outside_area: i64 },
}

/// One Activ region, the union of Activ rectangles that touch.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ActivRegion {
    pub bounds: Rect,
    pub implant: &'static str,
    pub position: Position,
}

impl ActivRegion {
    fn new(rects: &[Rect], oxide: &Cover, implant: &Cover) -> ActivRegion {
        let around = bounds(rects).expect("a group holds a rectangle");
        let pieces = disjoint(rects);
        let area: i64 = pieces.iter().map(Rect::area).sum();
        let outside: Vec<Rect> = pieces.iter().flat_map(|piece| oxide.uncovered(piece)).collect();
        let outside_area: i64 = outside.iter().map(Rect::area).sum();
        let position = if outside.is_empty() {
            Position::Inside(enclosure(rects, &around, oxide))
        } else if outside_area == area {
            Position::Outside(space(rects, &around, oxide))
        } else {
            Position::Across {
                outside: bounds(&outside).unwrap(),
                outside_area,
            }
        };
        let bare: i64 = pieces
            .iter()
            .flat_map(|piece| implant.uncovered(piece))
            .map(|piece| piece.area())
            .sum();
        let implant = if bare == 0 {
            "p+ Activ"
        } else if !pieces.iter().any(|piece| implant.overlaps(piece)) {
            "n+ Activ"
        } else {
            "Activ partly under pSD"
        };
        ActivRegion {
            bounds: around,
            implant,
            position,
        }
    }

    fn name(&self) -> String {
        format!("{} at {}", self.implant, place(&self.bounds))
    }

    fn finding(&self) -> Option<String> {
        match &self.position {
            Position::Across { outside, outside_area } => Some(format!(
                "{} crosses an edge of ThickGateOx, with {} um2 outside it within {}, TGO.a and TGO.b ask {} um \
                 inside or {} um outside",
                self.name(),
                square_microns(*outside_area),
                place(outside),
                microns(TGO_A_ACTIV_ENCLOSURE),
                microns(TGO_B_ACTIV_SPACE)
            )),
            Position::Inside(Some(nearest)) if nearest.below(TGO_A_ACTIV_ENCLOSURE) => Some(format!(
                "{} lies {} um inside ThickGateOx at {}, TGO.a asks {} um",
                self.name(),
                microns(nearest.nanometres()),
                point(nearest.x, nearest.y),
                microns(TGO_A_ACTIV_ENCLOSURE)
            )),
            Position::Outside(Some(nearest)) if nearest.below(TGO_B_ACTIV_SPACE) => Some(format!(
                "{} lies {} um outside ThickGateOx at {}, TGO.b asks {} um",
                self.name(),
                microns(nearest.nanometres()),
                point(nearest.x, nearest.y),
                microns(TGO_B_ACTIV_SPACE)
            )),
            _ => None,
        }
    }
}

// REPORT

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct OxideReport {
    pub cell: String,
    pub activ_shapes: usize,
    pub oxide_shapes: usize,
    pub oxide_regions: usize,
    pub regions: Vec<ActivRegion>,
    pub violations: Vec<String>,
}

impl OxideReport {
    pub fn passed(&self) -> bool {
        self.violations.is_empty() && !self.regions.is_empty() && self.oxide_shapes > 0
    }

    fn count(&self, wanted: fn(&Position) -> bool) -> usize {
        self.regions.iter().filter(|region| wanted(&region.position)).count()
    }

    /// The least enclosure over every Activ inside, and the least space over every Activ outside.
    fn least(&self) -> (Option<Option<Nearest>>, Option<Option<Nearest>>) {
        let mut inside: Option<Option<Nearest>> = None;
        let mut outside: Option<Option<Nearest>> = None;
        for region in &self.regions {
            let (kept, found) = match &region.position {
                Position::Inside(found) => (&mut inside, found),
                Position::Outside(found) => (&mut outside, found),
                Position::Across { .. } => continue,
            };
            *kept = Some(match (kept.flatten(), found) {
                (Some(known), Some(found)) if found.square < known.square => Some(*found),
                (Some(known), _) => Some(known),
                (None, found) => *found,
            });
        }
        (inside, outside)
    }

    pub fn text(&self) -> String {
        let mut text = String::new();
        writeln!(text, "cell {}", self.cell).unwrap();
        writeln!(text, "metric: {METRIC}").unwrap();
        let across = match self.count(|position| matches!(position, Position::Across { .. })) {
            0 => "none".to_string(),
            count => count.to_string(),
        };
        writeln!(
            text,
            "Activ: {} of {}, {} inside ThickGateOx, {} outside it and {across} across its edge",
            counted(self.regions.len(), "region"),
            counted(self.activ_shapes, "shape"),
            self.count(|position| matches!(position, Position::Inside(_))),
            self.count(|position| matches!(position, Position::Outside(_))),
        )
        .unwrap();
        writeln!(
            text,
            "ThickGateOx: {} of {}",
            counted(self.oxide_regions, "region"),
            counted(self.oxide_shapes, "shape")
        )
        .unwrap();
        let (inside, outside) = self.least();
        let figure = |found: Option<Option<Nearest>>, rule: &str, value: i64, side: &str| {
            let limit = format!("({rule} {} um)", microns(value));
            match found {
                _ if self.oxide_shapes == 0 => format!("none, since the cell holds no ThickGateOx {limit}"),
                None => format!("none, since no Activ lies {side} ThickGateOx {limit}"),
                Some(None) => format!("{} um or more {limit}", microns(REACH)),
                Some(Some(nearest)) => format!("{} um {limit}", microns(nearest.nanometres())),
            }
        };
        writeln!(
            text,
            "least enclosure of Activ by ThickGateOx {}",
            figure(inside, "TGO.a", TGO_A_ACTIV_ENCLOSURE, "inside")
        )
        .unwrap();
        writeln!(
            text,
            "least space from Activ to ThickGateOx {}",
            figure(outside, "TGO.b", TGO_B_ACTIV_SPACE, "outside")
        )
        .unwrap();
        for violation in &self.violations {
            writeln!(text, "{violation}").unwrap();
        }
        writeln!(text, "{}: {}", self.cell, if self.passed() { "PASS" } else { "FAIL" }).unwrap();
        text
    }
}

fn counted(count: usize, noun: &str) -> String {
    if count == 1 {
        format!("1 {noun}")
    } else {
        format!("{count} {noun}s")
    }
}

fn point(x: i64, y: i64) -> String {
    format!("({}, {}) um", microns(x), microns(y))
}


// CHECK

/// Checks that every Activ region lies inside ThickGateOx by TGO.a or outside it by TGO.b. The
/// kit's deck measures TGO.a with `enclosed`, which sees only the Activ edges inside the oxide,
/// and TGO.b only on Activ that does not touch the oxide, so an Activ across an oxide edge passes
/// both. We classify each merged Activ region as inside, outside or across, and measure the first
/// two to the merged oxide.
pub fn check_oxide(layout: &FlatLayout) -> Result<OxideReport, String> {
    let activ = layout.on(ACTIV);
    if activ.is_empty() {
        return Err(format!("{} holds no Activ, so there is nothing to check", layout.cell));
    }
    let oxide_shapes = layout.on(THICKGATEOX);
    let oxide = Cover::new(oxide_shapes);
    let implant = Cover::new(layout.on(PSD));
    let mut regions: Vec<ActivRegion> = touching_groups(activ, BIN)
        .iter()
        .map(|group| ActivRegion::new(group, &oxide, &implant))
        .collect();
    regions.sort_by_key(|region| (region.bounds.y0, region.bounds.x0, region.bounds.y1, region.bounds.x1));

    let mut violations = Vec::new();
    // Every device of this design is a thick-oxide device, so Activ without any oxide is a fault
    // and not a thin-oxide cell to pass.
    if oxide_shapes.is_empty() {
        violations.push(format!(
            "{} holds Activ but no ThickGateOx, while every device of this design is a thick-oxide device",
            layout.cell
        ));
    }
    violations.extend(regions.iter().filter_map(ActivRegion::finding));
    Ok(OxideReport {
        cell: layout.cell.clone(),
        activ_shapes: activ.len(),
        oxide_shapes: oxide_shapes.len(),
        oxide_regions: touching_groups(oxide_shapes, BIN).len(),
        regions,
        violations,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::layers::Layer;

    fn layout(shapes: &[(Layer, Rect)]) -> FlatLayout {
        let mut layout = FlatLayout {
            cell: "probe".into(),
            ..Default::default()
        };
        for (layer, rect) in shapes {
            layout.rects.entry(*layer).or_default().push(*rect);
        }
        layout
    }

    fn check(shapes: &[(Layer, Rect)]) -> OxideReport {
        check_oxide(&layout(shapes)).unwrap()
    }

    const OXIDE: Rect = Rect {
        x0: 0,
        y0: 0,
        x1: 10_000,
        y1: 10_000,
    };

    /// An Activ of 2 um by 2 um whose west edge lies `offset` east of the oxide's west edge.
    fn activ_at(offset: i64) -> Rect {
        Rect::new(offset, 4_000, offset + 2_000, 6_000)
    }

    #[test]
    fn facing_edges_at_the_rule_pass_and_five_nanometres_short_fail() {
        let inside = check(&[(THICKGATEOX, OXIDE), (ACTIV, activ_at(270))]);
        assert!(inside.passed(), "{}", inside.text());
        let short = check(&[(THICKGATEOX, OXIDE), (ACTIV, activ_at(265))]);
        assert_eq!(
            short.violations,
            ["n+ Activ at (0.265, 4.000) to (2.265, 6.000) um lies 0.265 um inside ThickGateOx at (0.265, 5.000) \
              um, TGO.a asks 0.270 um"]
        );
        let outside = check(&[(THICKGATEOX, OXIDE), (ACTIV, activ_at(-2_270))]);
        assert!(outside.passed(), "{}", outside.text());
        let near = check(&[(THICKGATEOX, OXIDE), (ACTIV, activ_at(-2_265))]);
        assert_eq!(
            near.violations,
            ["n+ Activ at (-2.265, 4.000) to (-0.265, 6.000) um lies 0.265 um outside ThickGateOx at (-0.265, \
              5.000) um, TGO.b asks 0.270 um"]
        );
    }

    #[test]
    fn diagonal_corners_are_measured_corner_to_corner() {
        // 190 nm each way is 268.7 nm apart, 191 nm is 270.1 nm.
        let apart = |step: i64| Rect::new(-1_000 - step, -1_000 - step, -step, -step);
        let short = check(&[(THICKGATEOX, OXIDE), (ACTIV, apart(190))]);
        assert_eq!(short.violations.len(), 1, "{}", short.text());
        assert!(short.violations[0].contains("lies 0.268 um outside ThickGateOx at (-0.190, -0.190) um"));
        let clear = check(&[(THICKGATEOX, OXIDE), (ACTIV, apart(191))]);
        assert!(clear.passed(), "{}", clear.text());
        assert!(clear.text().contains("least space from Activ to ThickGateOx 0.270 um (TGO.b 0.270 um)"));
    }

    #[test]
    fn inner_corner_of_the_oxide_is_measured_corner_to_corner() {
        // An L of oxide whose notch has its corner at (5, 5) um, and an Activ south-west of it.
        let oxide = [
            (THICKGATEOX, Rect::new(0, 0, 10_000, 5_000)),
            (THICKGATEOX, Rect::new(0, 5_000, 5_000, 10_000)),
        ];
        for (step, passes) in [(190, false), (191, true)] {
            let activ = Rect::new(2_000, 2_000, 5_000 - step, 5_000 - step);
            let report = check(&[oxide[0], oxide[1], (ACTIV, activ)]);
            assert_eq!(report.passed(), passes, "{}", report.text());
            assert!(report.text().contains("Activ: 1 region of 1 shape, 1 inside ThickGateOx"));
        }
    }

    #[test]
    fn activ_across_an_oxide_edge_fails_with_its_outside_part() {
        let report = check(&[(THICKGATEOX, OXIDE), (ACTIV, Rect::new(-30, 1_000, 270, 9_000))]);
        assert_eq!(
            report.violations,
            ["n+ Activ at (-0.030, 1.000) to (0.270, 9.000) um crosses an edge of ThickGateOx, with 0.240000 \
              um2 outside it within (-0.030, 1.000) to (0.000, 9.000) um, TGO.a and TGO.b ask 0.270 um inside or \
              0.270 um outside"]
        );
        assert!(report.text().contains("0 inside ThickGateOx, 0 outside it and 1 across its edge"));
        assert!(report.text().ends_with("probe: FAIL\n"));
    }

    #[test]
    fn touching_rectangles_are_one_region_on_each_layer() {
        // Two oxide rectangles meet at x = 5 um, and the Activ spans the seam in two pieces that overlap.
        let shapes = [
            (THICKGATEOX, Rect::new(0, 0, 5_000, 10_000)),
            (THICKGATEOX, Rect::new(5_000, 0, 10_000, 10_000)),
            (ACTIV, Rect::new(1_000, 4_000, 6_000, 6_000)),
            (ACTIV, Rect::new(4_000, 4_000, 9_000, 6_000)),
        ];
        let report = check(&shapes);
        assert!(report.passed(), "{}", report.text());
        assert!(report.text().contains("Activ: 1 region of 2 shapes, 1 inside ThickGateOx, 0 outside it and none"));
        assert!(report.text().contains("ThickGateOx: 1 region of 2 shapes"));
        assert!(report.text().contains("least enclosure of Activ by ThickGateOx 1.000 um"));
    }

    #[test]
    fn one_piece_out_of_a_region_makes_the_whole_region_cross() {
        let shapes = [
            (THICKGATEOX, OXIDE),
            (ACTIV, Rect::new(1_000, 1_000, 9_000, 2_000)),
            (ACTIV, Rect::new(8_000, 2_000, 9_000, 11_000)),
        ];
        let report = check(&shapes);
        assert_eq!(report.violations.len(), 1, "{}", report.text());
        assert!(report.violations[0].starts_with("n+ Activ at (1.000, 1.000) to (9.000, 11.000) um crosses"));
        assert!(
            report.violations[0].contains("with 1.000000 um2 outside it within (8.000, 10.000) to (9.000, 11.000)"),
            "{}",
            report.text()
        );
    }

    #[test]
    fn touching_the_oxide_from_outside_is_no_space() {
        let report = check(&[(THICKGATEOX, OXIDE), (ACTIV, Rect::new(10_000, 4_000, 12_000, 6_000))]);
        assert_eq!(report.violations.len(), 1, "{}", report.text());
        assert!(report.violations[0].contains("lies 0.000 um outside ThickGateOx at (10.000, 5.000) um"));
    }

    #[test]
    fn least_enclosure_of_a_region_is_the_smaller_in_either_order() {
        // One region of two touching rectangles, 0.3 um and 0.4 um from the west and east edges.
        for (west, east) in [(300, 400), (400, 300)] {
            let first = Rect::new(west, 4_000, 5_000, 6_000);
            let second = Rect::new(5_000, 4_000, 10_000 - east, 6_000);
            for shapes in [[first, second], [second, first]] {
                let report = check(&[(THICKGATEOX, OXIDE), (ACTIV, shapes[0]), (ACTIV, shapes[1])]);
                assert!(
                    report.text().contains("least enclosure of Activ by ThickGateOx 0.300 um"),
                    "{}",
                    report.text()
                );
            }
        }
    }

    #[test]
    fn least_figures_over_regions_are_the_smaller_in_either_order() {
        for (first, second) in [(280, 290), (290, 280)] {
            let shapes = [
                (THICKGATEOX, OXIDE),
                (ACTIV, Rect::new(first, 1_000, 2_000, 2_000)),
                (ACTIV, Rect::new(second, 5_000, 2_000, 6_000)),
                (ACTIV, Rect::new(10_000 + first, 1_000, 12_000, 2_000)),
                (ACTIV, Rect::new(10_000 + second, 5_000, 12_000, 6_000)),
            ];
            let text = check(&shapes).text();
            assert!(text.contains("least enclosure of Activ by ThickGateOx 0.280 um"), "{text}");
            assert!(text.contains("least space from Activ to ThickGateOx 0.280 um"), "{text}");
        }
    }

    #[test]
    fn least_over_regions_keeps_a_shorter_one_after_one_beyond_reach() {
        let far = Rect::new(40_000, 0, 41_000, 1_000);
        let close = Rect::new(10_300, 0, 11_000, 1_000);
        for shapes in [[far, close], [close, far]] {
            let report = check(&[(THICKGATEOX, OXIDE), (ACTIV, shapes[0]), (ACTIV, shapes[1])]);
            assert!(report.text().contains("least space from Activ to ThickGateOx 0.300 um"), "{}", report.text());
        }
        let alone = check(&[(THICKGATEOX, OXIDE), (ACTIV, far)]);
        assert!(alone.text().contains("least space from Activ to ThickGateOx 10.000 um or more"));
        assert!(alone.text().contains("least enclosure of Activ by ThickGateOx none, since no Activ lies inside"));
    }

    #[test]
    fn implant_names_the_activ() {
        let shapes = |implant: Rect| [(THICKGATEOX, OXIDE), (ACTIV, activ_at(200)), (PSD, implant)];
        let names = [
            (activ_at(200).grow(100), "p+ Activ at"),
            (Rect::new(0, 0, 1_000, 10_000), "Activ partly under pSD at"),
            (Rect::new(5_000, 0, 6_000, 10_000), "n+ Activ at"),
        ];
        for (implant, name) in names {
            let report = check(&shapes(implant));
            assert!(report.violations[0].starts_with(name), "{}", report.text());
        }
    }

    #[test]
    fn activ_without_oxide_fails() {
        let report = check(&[(ACTIV, activ_at(0))]);
        assert!(!report.passed());
        assert_eq!(
            report.violations,
            ["probe holds Activ but no ThickGateOx, while every device of this design is a thick-oxide device"]
        );
        assert!(
            report.text().contains("least space from Activ to ThickGateOx none, since the cell holds no ThickGateOx"),
            "{}",
            report.text()
        );
    }

    #[test]
    fn layout_without_activ_is_an_error() {
        let error = check_oxide(&layout(&[(THICKGATEOX, OXIDE)])).unwrap_err();
        assert_eq!(error, "probe holds no Activ, so there is nothing to check");
        assert!(check_oxide(&layout(&[])).is_err());
    }

    #[test]
    fn distances_print_rounded_down() {
        let nearest = Nearest::between(&Rect::new(0, 0, 10, 10), &Rect::new(200, 200, 300, 300));
        assert_eq!(nearest.square, 2 * 190 * 190);
        assert_eq!(nearest.nanometres(), 268);
        assert!(nearest.below(270));
        assert!(!nearest.below(268));
        assert_eq!(microns(-265), "-0.265");
    }

    #[test]
    fn report_states_the_metric() {
        let text = check(&[(THICKGATEOX, OXIDE), (ACTIV, activ_at(1_000))]).text();
        assert!(text.contains("metric: Euclidean, as the kit's deck measures TGO.a and TGO.b"), "{text}");
        assert!(text.ends_with("probe: PASS\n"), "{text}");
    }
}
