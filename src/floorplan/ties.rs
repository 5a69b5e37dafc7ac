use std::cmp::Ordering;
use std::collections::BinaryHeap;

use crate::geometry::Rect;

/// The point of p+ Activ farthest from every n+ well tie, in nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Farthest {
    pub distance: f64,
    pub x: f64,
    pub y: f64,
}

impl Farthest {
    pub fn distance_um(&self) -> f64 {
        self.distance / 1000.0
    }
}

// The search stops once no part of the Activ can lie more than this beyond the best point found.
const TOLERANCE: f64 = 0.5;

struct Region {
    x0: f64,
    y0: f64,
    x1: f64,
    y1: f64,
    centre_distance: f64,
    bound: f64,
}

impl Region {
    fn new(x0: f64, y0: f64, x1: f64, y1: f64, ties: &[Rect]) -> Region {
        let (x, y) = ((x0 + x1) / 2.0, (y0 + y1) / 2.0);
        let centre_distance = nearest_tie(x, y, ties);
        // The distance to a set changes no faster than the point moves, so no point of the
        // region lies farther than its centre by more than half the diagonal.
        let bound = centre_distance + 0.5 * (x1 - x0).hypot(y1 - y0);
        Region {
            x0,
            y0,
            x1,
            y1,
            centre_distance,
            bound,
        }
    }

    fn centre(&self) -> (f64, f64) {
        ((self.x0 + self.x1) / 2.0, (self.y0 + self.y1) / 2.0)
    }
}

impl PartialEq for Region {
    fn eq(&self, other: &Self) -> bool {
        self.bound == other.bound
    }
}

impl Eq for Region {}

impl PartialOrd for Region {
    fn partial_cmp(&self, other: &Self) -> Option<Ordering> {
        Some(self.cmp(other))
    }
}

impl Ord for Region {
    fn cmp(&self, other: &Self) -> Ordering {
        self.bound.total_cmp(&other.bound)
    }
}

fn distance_to(x: f64, y: f64, rect: &Rect) -> f64 {
    let dx = (rect.x0 as f64 - x).max(x - rect.x1 as f64).max(0.0);
    let dy = (rect.y0 as f64 - y).max(y - rect.y1 as f64).max(0.0);
    dx.hypot(dy)
}

fn nearest_tie(x: f64, y: f64, ties: &[Rect]) -> f64 {
    ties.iter()
        .map(|tie| distance_to(x, y, tie))
        .fold(f64::INFINITY, f64::min)
}

/// The farthest point of the p+ Activ from the nearest n+ tie, to within a nanometre, with
/// every shape inside one rectangular N-well. The straight line between two points of a
/// rectangle stays inside it, so the plain distance is the distance measured inside the well
/// that LU.a takes.
pub fn farthest_from_ties(p_activ: &[Rect], ties: &[Rect], well: &Rect) -> Result<Farthest, String> {
    if p_activ.is_empty() {
        return Err("no p+ Activ to measure".into());
    }
    if ties.is_empty() {
        return Err("no n+ well tie, so every p+ Activ is out of reach".into());
    }
    for (kind, rects) in [("p+ Activ", p_activ), ("n+ tie", ties)] {
        for rect in rects {
            if rect.area() == 0 {
                return Err(format!("{kind} at {rect:?} has no area"));
            }
            if !well.contains(rect) {
                return Err(format!("{kind} at {rect:?} is not inside the N-well at {well:?}"));
            }
        }
    }

    let mut best: Option<Farthest> = None;
    let mut queue = BinaryHeap::new();
    let consider = |region: &Region, best: &mut Option<Farthest>| {
        if best.is_none_or(|found| region.centre_distance > found.distance) {
            let (x, y) = region.centre();
            *best = Some(Farthest {
                distance: region.centre_distance,
                x,
                y,
            });
        }
    };
    for rect in p_activ {
        let region = Region::new(rect.x0 as f64, rect.y0 as f64, rect.x1 as f64, rect.y1 as f64, ties);
        // Corners are candidates too, since the farthest point often lies on one.
        for (x, y) in [
            (rect.x0, rect.y0),
            (rect.x1, rect.y0),
            (rect.x0, rect.y1),
            (rect.x1, rect.y1),
        ] {
            let corner = Region::new(x as f64, y as f64, x as f64, y as f64, ties);
            consider(&corner, &mut best);
        }
        consider(&region, &mut best);
        queue.push(region);
    }
    while let Some(region) = queue.pop() {
        let found = best.expect("a region was considered").distance;
        if region.bound <= found + TOLERANCE {
            break;
        }
        // Each region is halved across its longer side. Quarters would split a long strip into
        // ever thinner slivers, whose count grows fourfold for every halving of their length.
        let (x, y) = region.centre();
        let halves = if region.x1 - region.x0 >= region.y1 - region.y0 {
            [(region.x0, region.y0, x, region.y1), (x, region.y0, region.x1, region.y1)]
        } else {
            [(region.x0, region.y0, region.x1, y), (region.x0, y, region.x1, region.y1)]
        };
        for (x0, y0, x1, y1) in halves {
            let part = Region::new(x0, y0, x1, y1, ties);
            consider(&part, &mut best);
            if part.bound > best.expect("a region was considered").distance + TOLERANCE {
                queue.push(part);
            }
        }
    }
    Ok(best.expect("a region was considered"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const WELL: Rect = Rect {
        x0: -100_000,
        y0: -100_000,
        x1: 100_000,
        y1: 100_000,
    };

    #[test]
    fn strip_beside_a_tie_is_farthest_at_its_far_edge() {
        // A 10 um strip 0.58 um above a tie of its own length: the far edge is 10.58 um away.
        let activ = [Rect::new(0, 580, 20_000, 10_580)];
        let found = farthest_from_ties(&activ, &[Rect::new(0, -300, 20_000, 0)], &WELL).unwrap();
        assert!((found.distance - 10_580.0).abs() < 1.0, "{found:?}");
    }

    #[test]
    fn corner_away_from_a_short_tie_is_found() {
        // The tie covers only the west half, so the north-east corner lies at hypot(10, 10) um.
        let activ = [Rect::new(0, 0, 20_000, 10_000)];
        let tie = [Rect::new(0, -300, 10_000, 0)];
        let found = farthest_from_ties(&activ, &tie, &WELL).unwrap();
        assert!((found.distance - 10_000.0 * 2f64.sqrt()).abs() < 1.0, "{found:?}");
        assert!(
            (found.x - 20_000.0).abs() < 2.0 && (found.y - 10_000.0).abs() < 2.0,
            "{found:?}"
        );
    }

    #[test]
    fn long_strip_between_two_ties_is_found_at_its_middle_line() {
        // An 800 um strip of 0.3 um, 0.58 um from a tie on either side, as a reset chain of
        // eight 100 um devices: its whole middle line lies 0.73 um from both.
        let activ = [Rect::new(0, 0, 800_000, 300)];
        let ties = [Rect::new(-880, -880, 800_880, -580), Rect::new(-880, 880, 800_880, 1_180)];
        let well = Rect::new(-2_000, -2_000, 802_000, 2_000);
        let found = farthest_from_ties(&activ, &ties, &well).unwrap();
        assert!((found.distance - 730.0).abs() < 1.0, "{found:?}");
        assert!((found.y - 150.0).abs() < 2.0, "{found:?}");
    }

    #[test]
    fn point_between_two_ties_is_found() {
        // Ties below and above a 12 um strip: the middle line is 6 um from both.
        let activ = [Rect::new(0, 0, 30_000, 12_000)];
        let ties = [Rect::new(0, -300, 30_000, 0), Rect::new(0, 12_000, 30_000, 12_300)];
        let found = farthest_from_ties(&activ, &ties, &WELL).unwrap();
        assert!((found.distance - 6_000.0).abs() < 1.0, "{found:?}");
    }
}
