use crate::geometry::Rect;
use crate::kit::layers::Layer;

/// Space between the bounds of two blocks of the op-amp, on the grid. It holds NW.b1 (1.8 um)
/// between N-wells of different nets, whatever each block puts at its edge.
pub const BLOCK_SPACE: i64 = 2_000;

/// Where the op-amp's routes may join a block's net. A block uses Metal1 to Metal3 inside its
/// bounds and keeps Metal4 and above free for the op-amp's routes, except where a terminal is on
/// Metal4. A terminal holds at least one cut of the via from its layer to the layer above with
/// the kit's enclosures.
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

impl Terminal {
    pub fn new(net: &str, layer: Layer, rect: Rect) -> Terminal {
        Terminal {
            net: net.to_string(),
            layer,
            rect,
        }
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Terminal {
        Terminal {
            rect: self.rect.moved(dx, dy),
            ..self.clone()
        }
    }
}
