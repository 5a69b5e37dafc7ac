#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub layer: i16,
    pub datatype: i16,
}

impl Layer {
    const fn new(name: &'static str, layer: i16, datatype: i16) -> Self {
        Layer { name, layer, datatype }
    }

    /// The text layer on which a port label of this metal is placed.
    pub fn label(&self) -> Layer {
        Layer::new(self.name, self.layer, LABEL_DATATYPE)
    }

    pub fn is(&self, layer: i16, datatype: i16) -> bool {
        self.layer == layer && self.datatype == datatype
    }
}

// Port labels lie on the metal's own layer number with datatype 25.
pub const LABEL_DATATYPE: i16 = 25;

// KIT LAYER NAMES AND NUMBERS

pub const ACTIV: Layer = Layer::new("Activ", 1, 0);
pub const GATPOLY: Layer = Layer::new("GatPoly", 5, 0);
pub const CONT: Layer = Layer::new("Cont", 6, 0);
pub const PSD: Layer = Layer::new("pSD", 14, 0);
pub const NWELL: Layer = Layer::new("NWell", 31, 0);
pub const THICKGATEOX: Layer = Layer::new("ThickGateOx", 44, 0);
pub const METAL1: Layer = Layer::new("Metal1", 8, 0);
pub const VIA1: Layer = Layer::new("Via1", 19, 0);
pub const METAL2: Layer = Layer::new("Metal2", 10, 0);
pub const VIA2: Layer = Layer::new("Via2", 29, 0);
pub const METAL3: Layer = Layer::new("Metal3", 30, 0);
pub const VIA3: Layer = Layer::new("Via3", 49, 0);
pub const METAL4: Layer = Layer::new("Metal4", 50, 0);
pub const VIA4: Layer = Layer::new("Via4", 66, 0);
pub const METAL5: Layer = Layer::new("Metal5", 67, 0);
pub const MIM: Layer = Layer::new("MIM", 36, 0);
pub const VMIM: Layer = Layer::new("Vmim", 129, 0);
pub const TOPVIA1: Layer = Layer::new("TopVia1", 125, 0);
pub const TOPMETAL1: Layer = Layer::new("TopMetal1", 126, 0);
pub const TOPVIA2: Layer = Layer::new("TopVia2", 133, 0);
pub const TOPMETAL2: Layer = Layer::new("TopMetal2", 134, 0);

// RESISTOR LAYERS
// The GDS reader keeps none of these, since no check of ours reads them.
pub const NSD: Layer = Layer::new("nSD", 7, 0);
pub const SALBLOCK: Layer = Layer::new("SalBlock", 28, 0);
pub const EXTBLOCK: Layer = Layer::new("EXTBlock", 111, 0);
pub const POLYRES: Layer = Layer::new("PolyRes", 128, 0);

/// Every layer that the GDS reader keeps, lowest first.
pub const ALL: [Layer; 21] = [
    ACTIV, GATPOLY, CONT, PSD, NWELL, THICKGATEOX, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, MIM, VMIM, TOPVIA1, TOPMETAL1,
    TOPVIA2, TOPMETAL2,
];

/// The cut layers that the array tiler draws.
pub const DRAWN_CUTS: [Layer; 3] = [VMIM, VIA4, TOPVIA1];

/// The metals that carry nets and appear in LEF, lowest first.
pub const METALS: [Layer; 7] = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2];

pub fn by_number(layer: i16, datatype: i16) -> Option<Layer> {
    ALL.iter().copied().find(|known| known.is(layer, datatype))
}
