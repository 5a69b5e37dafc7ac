use std::fmt;
use std::sync::Arc;

use crate::design::Design;
use crate::floorplan::preamp::{
    Outlines, PreampPlan, CELL_NAME, EXIT_WIDTH, IBIAS, IN, INM, OUT, RST, STACK_PAD, STRAP_WIDTH, VDD,
    VREF, VSS,
};
use crate::geometry::Rect;
use crate::kit::layers::{
    Layer, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA3, VIA4,
};
use crate::kit::rules;
use crate::layout::geometry::{Cell, Direction, Port};
use crate::layout::wires::{self, Cut};
use crate::layout::{array, opamp, pseudo};

/// Length of a port's pin from the block's edge.
const PIN_LENGTH: i64 = 1_000;

/// Least space that the block's own routes keep from metal of another net, in every cell. It
/// holds Mn.e, M5.f and TM1.b, and TM2.b on TopMetal2.
const KEPT_SPACE: [(Layer, i64); 5] = [
    (METAL3, rules::MN_E_WIDE_SPACE),
    (METAL4, rules::MN_E_WIDE_SPACE),
    (METAL5, rules::M5_F_WIDE_SPACE),
    (TOPMETAL1, rules::TM1_B_SPACE),
    (TOPMETAL2, rules::TM2_B_SPACE),
];

#[derive(Debug, PartialEq)]
pub enum PreampError {
    Cell(String),
    Unroutable(String),
    Short(String),
}

impl fmt::Display for PreampError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            PreampError::Cell(reason) => write!(formatter, "a cell of preamp cannot be drawn: {reason}"),
            PreampError::Unroutable(reason) => write!(formatter, "preamp cannot be routed: {reason}"),
            PreampError::Short(reason) => write!(formatter, "preamp tiler drew a short: {reason}"),
        }
    }
}

impl std::error::Error for PreampError {}

/// The three cells that preamp places, each drawn at its own origin with its ports.
pub struct Cells {
    pub array: Arc<Cell>,
    pub opamp: Arc<Cell>,
    pub pseudo: Arc<Cell>,
    /// The TopMetal1 pad of the array where INM leaves it, in the array's frame.
    pub exit_pad: Rect,
}

impl Cells {
    pub fn new(design: &Design) -> Result<Cells, PreampError> {
        let cell_error = |error: &dyn fmt::Display| PreampError::Cell(error.to_string());
        Ok(Cells {
            array: Arc::new(array::draw_array(&design.caps).map_err(|error| cell_error(&error))?),
            opamp: Arc::new(opamp::draw_opamp(design).map_err(|error| cell_error(&error))?),
            pseudo: Arc::new(pseudo::draw_pseudo(design).map_err(|error| cell_error(&error))?),
            exit_pad: array::inm_exit_pad(&design.caps).map_err(|error| cell_error(&error))?,
        })
    }

    pub fn outlines(&self) -> Result<Outlines, PreampError> {
        let size = |cell: &Cell| -> Result<(i64, i64), PreampError> {
            let bounds = cell
                .bounding_box()
                .ok_or_else(|| PreampError::Cell(format!("{} is empty", cell.name)))?;
            Ok((bounds.width(), bounds.height()))
        };
        Ok(Outlines {
            array: size(&self.array)?,
            opamp: size(&self.opamp)?,
            pseudo: size(&self.pseudo)?,
        })
    }
}

/// Draws preamp from the design: its three cells placed by the floorplan and routed.
pub fn draw_preamp(design: &Design) -> Result<Cell, PreampError> {
    draw_with(design, &Cells::new(design)?)
}

/// Draws preamp around cells already drawn from the same design.
pub fn draw_with(design: &Design, cells: &Cells) -> Result<Cell, PreampError> {
    let outlines = Outlines::new(design).map_err(PreampError::Cell)?;
    let drawn = cells.outlines()?;
    let sizes = [
        (&cells.array.name, outlines.array, drawn.array),
        (&cells.opamp.name, outlines.opamp, drawn.opamp),
        (&cells.pseudo.name, outlines.pseudo, drawn.pseudo),
    ];
    for (name, planned, drawn) in sizes {
        if planned != drawn {
            return Err(PreampError::Cell(format!(
                "a drawn cell is not the size of its outline in the floorplan: {name} is {drawn:?} nm against {planned:?} nm"
            )));
        }
    }
    assemble(&PreampPlan::new(&outlines), cells)
}

/// A port's only pin, moved to where the cell sits in the block.
fn pin(cell: &Cell, at: &Rect, name: &str) -> Result<(Layer, Rect), PreampError> {
    let port = cell
        .ports
        .iter()
        .find(|port| port.name == name)
        .ok_or_else(|| PreampError::Cell(format!("{} has no port {name}", cell.name)))?;
    let (layer, rect) = port.shapes[0];
    Ok((layer, rect.moved(at.x0, at.y0)))
}

fn expect_layer(cell: &Cell, name: &str, (layer, rect): (Layer, Rect), expected: Layer) -> Result<Rect, PreampError> {
    if layer != expected {
        return Err(PreampError::Unroutable(format!(
            "pin {name} of {} is on {}, and the block reaches it on {}",
            cell.name, layer.name, expected.name
        )));
    }
    Ok(rect)
}

/// Cuts of a via layer inside an area, each `enclosure` inside its edges. Arrays of more than
/// three Via3 or Via4 cuts in a row need Vn.b1, which both share.
fn cuts(cell: &mut Cell, layer: Layer, area: &Rect, size: i64, space: i64, enclosure: i64, net: &str) {
    wires::cut_grid(cell, Cut { layer, size, space }, area, enclosure, enclosure, net);
}

/// Via3 cuts where a Metal3 and a Metal4 shape of one net overlap.
fn via3(cell: &mut Cell, metal3: &Rect, metal4: &Rect, net: &str) -> Result<(), PreampError> {
    let area = metal3
        .intersection(metal4)
        .ok_or_else(|| PreampError::Unroutable(format!("the Metal3 and Metal4 of {net} do not overlap")))?;
    cuts(cell, VIA3, &area, rules::VN_A_SIZE, rules::V4_B1_ARRAY_SPACE, rules::VN_C1_ENDCAP, net);
    Ok(())
}

/// The stack that takes INM from TopMetal2 down to Metal3, centred on (x, y).
fn draw_stack(cell: &mut Cell, x: i64, y: i64) {
    let pad = Rect::centred(x, y, STACK_PAD, STACK_PAD);
    for layer in [TOPMETAL2, TOPMETAL1, METAL5, METAL4, METAL3] {
        cell.add(layer, pad, INM);
    }
    cell.add(TOPVIA2, Rect::centred(x, y, rules::TV2_A_SIZE, rules::TV2_A_SIZE), INM);
    cuts(cell, TOPVIA1, &pad, rules::TV1_A_SIZE, rules::TV1_B_SPACE, rules::TV1_D_TOPMETAL1_ENCLOSURE, INM);
    cuts(cell, VIA4, &pad, rules::V4_A_SIZE, rules::V4_B1_ARRAY_SPACE, rules::V4_ENDCAP_ENCLOSURE, INM);
    cuts(cell, VIA3, &pad, rules::VN_A_SIZE, rules::V4_B1_ARRAY_SPACE, rules::VN_C1_ENDCAP, INM);
}

fn port(cell: &mut Cell, name: &str, direction: Direction, layer: Layer, rect: Rect) {
    let (x, y) = rect.centre();
    cell.label(layer, name, x, y);
    cell.ports.push(Port {
        name: name.into(),
        direction,
        shapes: vec![(layer, rect)],
    });
}

/// Places the three cells and routes the block. Every route of the block is checked against
/// the metal of every cell for shorts and spaces before the cell is returned.
pub fn assemble(plan: &PreampPlan, cells: &Cells) -> Result<Cell, PreampError> {
    let mut cell = Cell::new(CELL_NAME);
    let mut routes = Cell::new("routes");
    for (child, at) in [(&cells.array, plan.array), (&cells.opamp, plan.opamp), (&cells.pseudo, plan.pseudo)] {
        cell.place(child, at.x0, at.y0);
    }
    let array_pin = |name: &str, layer: Layer| {
        expect_layer(&cells.array, name, pin(&cells.array, &plan.array, name)?, layer)
    };
    let opamp_pin = |name: &str| expect_layer(&cells.opamp, name, pin(&cells.opamp, &plan.opamp, name)?, METAL3);
    let pseudo_pin = |name: &str| expect_layer(&cells.pseudo, name, pin(&cells.pseudo, &plan.pseudo, name)?, METAL3);

    // INM
    // INM leaves the array on TopMetal2 from the pad of the easternmost Ci unit of the centre
    // row, over the east side of the dummy ring, which the IN and OUT exits do not use (DR15).
    let exit_pad = cells.exit_pad.moved(plan.array.x0, plan.array.y0);
    let (exit_x, exit_y) = exit_pad.centre();
    let exit_cut = Rect::centred(exit_x, exit_y, rules::TV2_A_SIZE, rules::TV2_A_SIZE);
    if !exit_pad.contains(&exit_cut.grow(rules::TV2_C_TOPMETAL1_ENCLOSURE)) {
        return Err(PreampError::Unroutable(format!(
            "the array's pad at {exit_pad:?} cannot hold a TopVia2 with its TopMetal1 enclosure"
        )));
    }
    routes.add(TOPVIA2, exit_cut, INM);
    let exit_half = EXIT_WIDTH / 2;
    routes.add(
        TOPMETAL2,
        Rect::new(exit_x - exit_half, exit_y - exit_half, plan.stack_x, exit_y + exit_half),
        INM,
    );
    draw_stack(&mut routes, plan.stack_x, exit_y);
    let opamp_inm = opamp_pin(INM)?;
    let pseudo_inm = pseudo_pin(INM)?;
    let stack = Rect::centred(plan.stack_x, exit_y, STACK_PAD, STACK_PAD);
    let (column_x0, column_x1) = plan.inm_column;
    let column = Rect::new(
        column_x0,
        opamp_inm.y0.min(stack.y0),
        column_x1,
        pseudo_inm.y1.max(stack.y1),
    );
    routes.add(METAL3, column, INM);
    for target in [opamp_inm, pseudo_inm] {
        routes.add(METAL3, Rect::new(column_x0, target.y0, target.x1, target.y1), INM);
    }
    let (label_x, _) = column.centre();
    routes.label(METAL3, INM, label_x, exit_y);

    // VREF AND IBIAS
    // Each drops from its pin on the op-amp's west edge to the block's south edge, below INM.
    for (net, (x0, x1), direction) in [
        (VREF, plan.vref_column, Direction::Input),
        (IBIAS, plan.ibias_column, Direction::Inout),
    ] {
        let target = opamp_pin(net)?;
        if target.y1 + rules::MN_E_WIDE_SPACE > opamp_inm.y0 {
            return Err(PreampError::Unroutable(format!("{net} leaves the op-amp above INM")));
        }
        routes.add(METAL3, Rect::new(x0, 0, x1, target.y1), net);
        routes.add(METAL3, Rect::new(x0, target.y0, target.x1, target.y1), net);
        port(&mut routes, net, direction, METAL3, Rect::new(x0, 0, x1, PIN_LENGTH));
    }

    // IN
    // IN drops from the array's exit to Metal3, under the OUT route, to the south edge.
    let in_exit = array_pin(IN, METAL4)?;
    let in_drop = Rect::new(in_exit.x0, 0, in_exit.x1, in_exit.y1);
    routes.add(METAL3, in_drop, IN);
    via3(&mut routes, &in_drop, &in_exit, IN)?;
    port(&mut routes, IN, Direction::Input, METAL3, Rect::new(in_exit.x0, 0, in_exit.x1, PIN_LENGTH));

    // OUT
    // OUT runs on Metal4 from the array's Cf exit along the south edge, under the supply straps,
    // and up the east edge to the op-amp's and preamp_pseudo's OUT pins.
    let out_exit = array_pin(OUT, METAL4)?;
    let (out_low, out_high) = plan.out_band;
    let (riser_x0, riser_x1) = plan.out_column;
    routes.add(METAL4, Rect::new(out_exit.x0, out_low, out_exit.x1, out_exit.y1), OUT);
    routes.add(METAL4, Rect::new(out_exit.x0, out_low, riser_x1, out_high), OUT);
    let opamp_out = opamp_pin(OUT)?;
    let pseudo_out = pseudo_pin(OUT)?;
    let riser = Rect::new(riser_x0, out_low, riser_x1, pseudo_out.y1.max(opamp_out.y1));
    routes.add(METAL4, riser, OUT);
    for target in [opamp_out, pseudo_out] {
        let stub = Rect::new(target.x0, target.y0, riser_x1, target.y1);
        routes.add(METAL3, stub, OUT);
        via3(&mut routes, &stub, &riser, OUT)?;
    }
    port(&mut routes, OUT, Direction::Output, METAL4, riser);

    // SUPPLY STRAPS
    routes.add(METAL3, plan.south_ground, VSS);
    routes.add(METAL3, plan.middle_ground, VSS);
    routes.add(METAL4, plan.ground_riser, VSS);
    for strap in [plan.south_ground, plan.middle_ground] {
        via3(&mut routes, &strap, &plan.ground_riser, VSS)?;
    }
    routes.add(METAL4, plan.south_supply, VDD);
    routes.add(METAL4, plan.middle_supply, VDD);
    routes.add(METAL4, plan.supply_riser, VDD);

    // The op-amp's and preamp_pseudo's supply pins drop onto the straps on Metal3. A VSS drop
    // passes under the supply strap to the ground strap beyond it.
    let supply_drops = [
        (opamp_pin(VDD)?, plan.south_supply),
        (pseudo_pin(VDD)?, plan.middle_supply),
    ];
    for (target, strap) in supply_drops {
        let drop = Rect::new(target.x0, strap.y0.min(target.y0), target.x1, strap.y1.max(target.y1));
        routes.add(METAL3, drop, VDD);
        via3(&mut routes, &drop, &strap, VDD)?;
    }
    for (target, strap) in [(opamp_pin(VSS)?, plan.south_ground), (pseudo_pin(VSS)?, plan.middle_ground)] {
        let drop = Rect::new(target.x0, strap.y0.min(target.y0), target.x1, strap.y1.max(target.y1));
        routes.add(METAL3, drop, VSS);
    }

    // The array's frame lies level with the south ground strap, and a Metal4 jumper joins them
    // under the frame's south-east corner, east of the last dummy tie.
    let frame = array_pin(VSS, METAL5)?;
    let corner = Rect::new(frame.x1 - STRAP_WIDTH, plan.south_ground.y0, frame.x1, plan.south_ground.y1);
    let landing = Rect::new(plan.south_ground.x0, plan.south_ground.y0, plan.south_ground.x0 + STRAP_WIDTH, plan.south_ground.y1);
    let jumper = corner.union(&landing);
    routes.add(METAL4, jumper, VSS);
    via3(&mut routes, &plan.south_ground, &landing, VSS)?;
    let under_frame = frame
        .intersection(&corner)
        .ok_or_else(|| PreampError::Unroutable("the ground jumper misses the array's frame".into()))?;
    cuts(&mut routes, VIA4, &under_frame, rules::V4_A_SIZE, rules::V4_B1_ARRAY_SPACE, rules::V4_ENDCAP_ENCLOSURE, VSS);
    port(&mut routes, VDD, Direction::Inout, METAL4, plan.south_supply);
    port(&mut routes, VSS, Direction::Ground, METAL3, plan.south_ground);

    // RST
    let reset = pseudo_pin(RST)?;
    let top = plan.bounds.y1;
    routes.add(METAL3, Rect::new(reset.x0, reset.y0, reset.x1, top), RST);
    port(&mut routes, RST, Direction::Input, METAL3, Rect::new(reset.x0, top - PIN_LENGTH, reset.x1, top));

    check_routes(&cell, &routes)?;
    let ports = std::mem::take(&mut routes.ports);
    cell.absorb(&routes, 0, 0);
    cell.ports = ports;
    if cell.bounding_box() != Some(plan.bounds) {
        return Err(PreampError::Unroutable(format!(
            "the block's bounds {:?} are not the floorplan's {:?}",
            cell.bounding_box(),
            plan.bounds
        )));
    }
    Ok(cell)
}

/// The block's routes against every shape of the placed cells and against each other: each
/// route keeps its layer's space from metal of another net, so none touches one. The cells'
/// own shapes are their tilers' to check, and the kit's DRC deck judges them.
fn check_routes(placed: &Cell, routes: &Cell) -> Result<(), PreampError> {
    let mut flat = Cell::new("flat");
    flat.shapes = placed.flat_shapes();
    flat.shapes.extend(routes.shapes.iter().cloned());
    for (layer, space) in KEPT_SPACE {
        if let Some(found) = wires::too_close(routes, &flat, layer, space) {
            return Err(PreampError::Short(found));
        }
    }
    Ok(())
}
