use std::sync::Arc;

use crate::kit::layers::Layer;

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

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A port: its label and the shapes that an abstract offers for connection.
#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub shapes: Vec<(Layer, Rect)>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
    Ground,
}

/// A placed copy of another cell, moved by (dx, dy) and neither turned nor mirrored, since no
/// cell of ours is placed otherwise.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: Arc<Cell>,
    pub dx: i64,
    pub dy: i64,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub ports: Vec<Port>,
    /// Subcells, kept as cells of their own in the GDS. Their ports are not this cell's ports.
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: Some(net.to_string()),
        });
    }

    pub fn add_unnamed(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn label(&mut self, layer: Layer, text: &str, x: i64, y: i64) {
        self.labels.push(Label {
            layer: layer.label(),
            text: text.to_string(),
            x,
            y,
        });
    }

    /// Places a subcell drawn at its own origin, moved by (dx, dy).
    pub fn place(&mut self, child: &Arc<Cell>, dx: i64, dy: i64) {
        self.instances.push(Instance {
            cell: Arc::clone(child),
            dx,
            dy,
        });
    }

    /// Copies the shapes and labels of a block drawn at its own origin, moved by (dx, dy). The
    /// block's ports are not copied, since the cell makes its own. The block's own instances stay
    /// instances, moved with it.
    pub fn absorb(&mut self, block: &Cell, dx: i64, dy: i64) {
        for shape in &block.shapes {
            self.shapes.push(Shape {
                rect: shape.rect.moved(dx, dy),
                ..shape.clone()
            });
        }
        for label in &block.labels {
            self.labels.push(Label {
                x: label.x + dx,
                y: label.y + dy,
                ..label.clone()
            });
        }
        for instance in &block.instances {
            self.place(&instance.cell, instance.dx + dx, instance.dy + dy);
        }
    }

    /// Bounding box of every shape, the instances' included, or None for an empty cell.
    pub fn bounding_box(&self) -> Option<Rect> {
        let own = self.shapes.iter().map(|shape| shape.rect);
        let placed = self.instances.iter().filter_map(|instance| {
            instance
                .cell
                .bounding_box()
                .map(|bounds| bounds.moved(instance.dx, instance.dy))
        });
        own.chain(placed).reduce(|all, rect| all.union(&rect))
    }

    /// Every shape of the cell and of its instances at every level, in this cell's frame, each
    /// with its net as the cell that drew it named it.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut shapes = self.shapes.clone();
        for instance in &self.instances {
            shapes.extend(instance.cell.flat_shapes().into_iter().map(|shape| Shape {
                rect: shape.rect.moved(instance.dx, instance.dy),
                ..shape
            }));
        }
        shapes
    }

    /// Moves every shape, label and port so that the bounding box starts at the origin.
    pub fn move_to_origin(&mut self) {
        let Some(bounds) = self.bounding_box() else { return };
        let (dx, dy) = (-bounds.x0, -bounds.y0);
        let shift = |rect: &Rect| Rect::new(rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy);
        for shape in &mut self.shapes {
            shape.rect = shift(&shape.rect);
        }
        for label in &mut self.labels {
            label.x += dx;
            label.y += dy;
        }
        for port in &mut self.ports {
            for (_, rect) in &mut port.shapes {
                *rect = shift(rect);
            }
        }
        for instance in &mut self.instances {
            instance.dx += dx;
            instance.dy += dy;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::layers::METAL1;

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
    fn absorbed_block_moves_and_keeps_its_nets() {
        let mut block = Cell::new("block");
        block.add(METAL1, Rect::new(0, 0, 100, 50), "VSS");
        block.label(METAL1, "VSS", 10, 10);
        let mut cell = Cell::new("cell");
        cell.absorb(&block, 1_000, -200);
        assert_eq!(cell.shapes[0].rect, Rect::new(1_000, -200, 1_100, -150));
        assert_eq!(cell.shapes[0].net.as_deref(), Some("VSS"));
        assert_eq!((cell.labels[0].x, cell.labels[0].y), (1_010, -190));
    }

    fn child() -> Arc<Cell> {
        let mut child = Cell::new("child");
        child.add(METAL1, Rect::new(0, 0, 100, 50), "A");
        child.label(METAL1, "A", 10, 10);
        Arc::new(child)
    }

    #[test]
    fn instances_widen_the_bounding_box_and_flatten_moved() {
        let child = child();
        let mut parent = Cell::new("parent");
        parent.add(METAL1, Rect::new(0, 0, 10, 10), "B");
        parent.place(&child, 1_000, 2_000);
        parent.place(&child, -300, 0);
        assert_eq!(parent.bounding_box(), Some(Rect::new(-300, 0, 1_100, 2_050)));
        let flat = parent.flat_shapes();
        assert_eq!(flat.len(), 3);
        assert_eq!(flat[1].rect, Rect::new(1_000, 2_000, 1_100, 2_050));
        assert_eq!(flat[2].rect, Rect::new(-300, 0, -200, 50));
        assert_eq!(flat[2].net.as_deref(), Some("A"));
    }

    #[test]
    fn cell_of_instances_alone_has_their_bounds() {
        let mut parent = Cell::new("parent");
        assert_eq!(parent.bounding_box(), None);
        parent.place(&child(), 7, -3);
        assert_eq!(parent.bounding_box(), Some(Rect::new(7, -3, 107, 47)));
    }

    #[test]
    fn moving_to_the_origin_moves_the_instances() {
        let mut parent = Cell::new("parent");
        parent.place(&child(), 500, 700);
        parent.move_to_origin();
        assert_eq!((parent.instances[0].dx, parent.instances[0].dy), (0, 0));
        assert_eq!(parent.bounding_box(), Some(Rect::new(0, 0, 100, 50)));
    }

    #[test]
    fn absorbed_block_keeps_its_instances_as_instances() {
        let mut block = Cell::new("block");
        block.place(&child(), 100, 0);
        let mut cell = Cell::new("cell");
        cell.absorb(&block, 1_000, 10);
        assert!(cell.shapes.is_empty());
        assert_eq!((cell.instances[0].dx, cell.instances[0].dy), (1_100, 10));
    }

    #[test]
    fn intersection_needs_an_overlap() {
        let first = Rect::new(0, 0, 100, 100);
        assert_eq!(first.intersection(&Rect::new(50, -20, 300, 40)), Some(Rect::new(50, 0, 100, 40)));
        assert_eq!(first.intersection(&Rect::new(100, 0, 200, 100)), None);
        assert_eq!(first.intersection(&Rect::new(300, 300, 400, 400)), None);
    }

    #[test]
    fn corners_are_ordered() {
        assert_eq!(Rect::new(5, 7, 1, 2), Rect::new(1, 2, 5, 7));
    }

    #[test]
    fn centred_rectangle_keeps_its_size() {
        let rect = Rect::centred(100, 100, 15, 21);
        assert_eq!((rect.width(), rect.height()), (15, 21));
    }
}
