use std::sync::Arc;

use crate::geometry::Rect;
use crate::kit::layers::Layer;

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
