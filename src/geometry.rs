use crate::kit::rules;

/// An axis-aligned rectangle in nanometres, lower-left inclusive.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn square(x0: i64, y0: i64, side: i64) -> Rect {
        Rect::new(x0, y0, x0 + side, y0 + side)
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(
            x - width / 2,
            y - height / 2,
            x - width / 2 + width,
            y - height / 2 + height,
        )
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// The area that two rectangles share, or None where they only touch or lie apart.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        self.overlaps(other).then(|| {
            Rect::new(
                self.x0.max(other.x0),
                self.y0.max(other.y0),
                self.x1.min(other.x1),
                self.y1.min(other.y1),
            )
        })
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    /// True where the two share area or touch along an edge or at a corner.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    /// True where the two share some area.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn contains_point(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    /// The parts of this rectangle outside another, as at most four rectangles.
    pub fn subtract(&self, other: &Rect) -> Vec<Rect> {
        if !self.overlaps(other) {
            return vec![*self];
        }
        let mut pieces = Vec::new();
        if other.y0 > self.y0 {
            pieces.push(Rect::new(self.x0, self.y0, self.x1, other.y0));
        }
        if other.y1 < self.y1 {
            pieces.push(Rect::new(self.x0, other.y1, self.x1, self.y1));
        }
        let (low, high) = (self.y0.max(other.y0), self.y1.min(other.y1));
        if other.x0 > self.x0 {
            pieces.push(Rect::new(self.x0, low, other.x0, high));
        }
        if other.x1 < self.x1 {
            pieces.push(Rect::new(other.x1, low, self.x1, high));
        }
        pieces
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }
}

/// Lower edges of a centred row of square cuts between low and high, on the grid.
pub fn cut_positions(low: i64, high: i64, size: i64, space: i64) -> Vec<i64> {
    if high - low < size {
        return Vec::new();
    }
    let count = (high - low + space) / (size + space);
    let used = count * (size + space) - space;
    let first = rules::snap_down(low + (high - low - used) / 2);
    (0..count).map(|index| first + index * (size + space)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn touching_and_overlapping_differ_at_an_edge() {
        let left = Rect::new(0, 0, 10, 10);
        let right = Rect::new(10, 0, 20, 10);
        assert!(left.touches(&right));
        assert!(!left.overlaps(&right));
        assert!(!left.touches(&Rect::new(11, 0, 20, 10)));
    }

    #[test]
    fn subtraction_keeps_the_area_outside() {
        let outer = Rect::new(0, 0, 100, 100);
        let hole = Rect::new(20, 30, 60, 70);
        let pieces = outer.subtract(&hole);
        assert_eq!(pieces.len(), 4);
        let area: i64 = pieces.iter().map(Rect::area).sum();
        assert_eq!(area, 100 * 100 - 40 * 40);
        assert!(pieces.iter().all(|piece| !piece.overlaps(&hole)));
        assert_eq!(outer.subtract(&Rect::new(200, 200, 300, 300)), vec![outer]);
        assert!(hole.subtract(&outer).is_empty());
    }

    #[test]
    fn cut_positions_are_centred_and_refuse_a_short_span() {
        assert_eq!(cut_positions(0, 160, 160, 180), [0]);
        assert_eq!(cut_positions(0, 500, 160, 180), [0, 340]);
        assert_eq!(cut_positions(0, 600, 160, 180), [50, 390]);
        assert!(cut_positions(0, 155, 160, 180).is_empty());
    }
}
