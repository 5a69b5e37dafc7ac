use std::collections::HashMap;

use crate::geometry::Rect;
use crate::union_find::UnionFind;

/// Rectangles sorted into square bins, so that a search looks only at those near its area.
pub struct BinIndex {
    rects: Vec<Rect>,
    bins: HashMap<(i64, i64), Vec<usize>>,
    size: i64,
}

impl BinIndex {
    pub fn new(rects: &[Rect], size: i64) -> BinIndex {
        let mut index = BinIndex {
            rects: rects.to_vec(),
            bins: HashMap::new(),
            size: size.max(1),
        };
        for (number, rect) in rects.iter().enumerate() {
            for bin in index.bins_of(rect) {
                index.bins.entry(bin).or_default().push(number);
            }
        }
        index
    }

    fn bins_of(&self, rect: &Rect) -> Vec<(i64, i64)> {
        let columns = rect.x0.div_euclid(self.size)..=rect.x1.div_euclid(self.size);
        let rows = rect.y0.div_euclid(self.size)..=rect.y1.div_euclid(self.size);
        columns
            .flat_map(|column| rows.clone().map(move |row| (column, row)))
            .collect()
    }

    /// Numbers of the rectangles in the bins that `area` reaches, each once, in the order given.
    pub fn near(&self, area: &Rect) -> Vec<usize> {
        let mut numbers: Vec<usize> = self
            .bins_of(area)
            .iter()
            .filter_map(|bin| self.bins.get(bin))
            .flatten()
            .copied()
            .collect();
        numbers.sort_unstable();
        numbers.dedup();
        numbers
    }

    /// The rectangles that share area with `area`, each once.
    pub fn overlapping(&self, area: &Rect) -> Vec<Rect> {
        self.near(area)
            .into_iter()
            .map(|number| self.rects[number])
            .filter(|rect| rect.overlaps(area))
            .collect()
    }

    /// The pieces of `area` that no rectangle covers.
    pub fn uncovered(&self, area: &Rect) -> Vec<Rect> {
        let mut pieces = vec![*area];
        for rect in self.overlapping(area) {
            pieces = pieces.iter().flat_map(|piece| piece.subtract(&rect)).collect();
            if pieces.is_empty() {
                break;
            }
        }
        pieces
    }
}

/// Groups of rectangles that touch one another, directly or through others.
pub fn touching_groups(rects: &[Rect], bin: i64) -> Vec<Vec<Rect>> {
    let index = BinIndex::new(rects, bin);
    let mut union = UnionFind::new(rects.len());
    for (number, rect) in rects.iter().enumerate() {
        for other in index.near(&rect.grow(1)) {
            if other > number && rect.touches(&rects[other]) {
                union.join(number, other);
            }
        }
    }
    let mut groups: Vec<Vec<Rect>> = Vec::new();
    let mut slot = vec![usize::MAX; rects.len()];
    for (number, rect) in rects.iter().enumerate() {
        let root = union.find(number);
        if slot[root] == usize::MAX {
            slot[root] = groups.len();
            groups.push(Vec::new());
        }
        groups[slot[root]].push(*rect);
    }
    groups
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn finds_each_neighbour_once_across_bins() {
        let long = Rect::new(0, 0, 50_000, 1_000);
        let small = Rect::new(20_000, 500, 21_000, 2_000);
        let far = Rect::new(90_000, 90_000, 91_000, 91_000);
        let index = BinIndex::new(&[long, small, far], 10_000);
        assert_eq!(index.overlapping(&Rect::new(19_000, 0, 25_000, 800)), vec![long, small]);
        assert_eq!(index.overlapping(&Rect::new(45_000, 0, 46_000, 100)), vec![long]);
        assert!(index.overlapping(&Rect::new(60_000, 0, 61_000, 100)).is_empty());
    }

    #[test]
    fn touching_is_not_overlapping() {
        let index = BinIndex::new(&[Rect::new(0, 0, 1_000, 1_000)], 10_000);
        assert!(index.overlapping(&Rect::new(1_000, 0, 2_000, 1_000)).is_empty());
    }

    #[test]
    fn groups_join_at_edges_and_corners_and_not_across_a_gap() {
        let west = Rect::new(0, 0, 1_000, 1_000);
        let north = Rect::new(0, 1_000, 1_000, 2_000);
        let corner = Rect::new(1_000, 2_000, 2_000, 3_000);
        let apart = Rect::new(2_005, 0, 3_000, 1_000);
        let groups = touching_groups(&[west, apart, north, corner], 10_000);
        assert_eq!(groups, vec![vec![west, north, corner], vec![apart]]);
    }
}
