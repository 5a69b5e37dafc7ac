use crate::design::Design;
use crate::geometry::Rect;

pub const CELL_NAME: &str = "preamp";

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";
pub const IN: &str = "IN";
pub const OUT: &str = "OUT";
pub const VREF: &str = "VREF";
pub const IBIAS: &str = "IBIAS";
pub const RST: &str = "RST";
pub const INM: &str = "INM";
pub const PORTS: [&str; 7] = [VDD, VSS, IN, OUT, VREF, IBIAS, RST];

// ROUTES
// Nanometres. Every route carries tens of microamperes at most. The supply straps are as wide
// as a two by two array of Via3 with room to spare, and every space holds the wide-metal spaces
// of Metal3 to Metal5.

pub const STRAP_WIDTH: i64 = 2_000;
pub const ROUTE_WIDTH: i64 = 1_000;
pub const ROUTE_SPACE: i64 = 1_000;

/// Square pads of the stack that takes INM from TopMetal2 down to Metal3. Each holds two by two
/// cuts of its via with the kit's enclosures, TopVia1 included.
pub const STACK_PAD: i64 = 3_000;
/// Width of the TopMetal2 exit of INM, TM2.a.
pub const EXIT_WIDTH: i64 = 2_000;

/// Space from the array's east edge to the stack's pads. It holds TM1.b from the dummy ring's
/// ties, which reach the array's edge.
pub const STACK_SPACE: i64 = 2_000;

/// The gap between the array and the op-amp, from west to east: the stack on the INM column,
/// the VREF and IBIAS columns, and the west end of the south ground strap, where the ground
/// jumper to the array's frame starts.
pub const GAP: i64 = STACK_SPACE + STACK_PAD + 3 * ROUTE_SPACE + 2 * ROUTE_WIDTH + STRAP_WIDTH + ROUTE_SPACE;

/// The east column, from west to east: the VDD riser, the VSS riser and the OUT riser.
pub const EAST: i64 = ROUTE_SPACE + 2 * STRAP_WIDTH + 2 * ROUTE_SPACE + ROUTE_WIDTH;

/// The south band, from the block's edge up: room for the Metal3 pins that cross OUT, the OUT
/// route on Metal4, then the ground strap on Metal3 level with the array's frame, then the
/// supply strap on Metal4 under the op-amp.
pub const OUT_LOW: i64 = ROUTE_SPACE;
pub const GROUND_LOW: i64 = OUT_LOW + ROUTE_WIDTH + ROUTE_SPACE;
pub const SUPPLY_LOW: i64 = GROUND_LOW + STRAP_WIDTH + ROUTE_SPACE;
pub const OPAMP_LOW: i64 = SUPPLY_LOW + STRAP_WIDTH + ROUTE_SPACE;

/// Between the op-amp and preamp_pseudo: the ground strap on Metal3 over the op-amp and the
/// supply strap on Metal4 under preamp_pseudo, whose supply pins face south.
pub const MIDDLE: i64 = 3 * ROUTE_SPACE + 2 * STRAP_WIDTH;

/// Width and height in nm of each cell that the block places.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Outlines {
    pub array: (i64, i64),
    pub opamp: (i64, i64),
    pub pseudo: (i64, i64),
}

impl Outlines {
    pub fn new(design: &Design) -> Result<Outlines, String> {
        Ok(Outlines {
            array: crate::layout::array::outline(&design.caps).map_err(|error| error.to_string())?,
            opamp: crate::floorplan::opamp::outline(design)?,
            pseudo: crate::floorplan::pseudo::outline(design).map_err(|error| error.to_string())?,
        })
    }
}

/// Where each cell, strap and column of preamp sits, with the block's lower-left corner at the
/// origin. The array lies at the west end with its IN and OUT exits facing south. preamp_opamp
/// stands east of it with the input pair at its west end, and preamp_pseudo lies over the
/// op-amp with INM at its west end. INM reaches both from the gap between them and the array.
/// OUT runs along the south edge and up the east edge, and VDD and VSS are straps along the
/// op-amp's south and north edges, joined by two risers at the east end.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PreampPlan {
    pub bounds: Rect,
    pub array: Rect,
    pub opamp: Rect,
    pub pseudo: Rect,
    /// The INM column on Metal3, without its ends, which the pins set.
    pub inm_column: (i64, i64),
    pub vref_column: (i64, i64),
    pub ibias_column: (i64, i64),
    /// The centre of the stack from TopMetal2 to Metal3, at the x of the INM column.
    pub stack_x: i64,
    /// The OUT route's band on Metal4 along the south edge.
    pub out_band: (i64, i64),
    pub south_ground: Rect,
    pub south_supply: Rect,
    pub middle_ground: Rect,
    pub middle_supply: Rect,
    pub supply_riser: Rect,
    pub ground_riser: Rect,
    /// The OUT riser's column, whose east edge is the block's.
    pub out_column: (i64, i64),
}

/// Width and height in nm of preamp.
pub fn outline(design: &Design) -> Result<(i64, i64), String> {
    let bounds = PreampPlan::new(&Outlines::new(design)?).bounds;
    Ok((bounds.width(), bounds.height()))
}

impl PreampPlan {
    pub fn new(outlines: &Outlines) -> PreampPlan {
        let (array_width, array_height) = outlines.array;
        let (opamp_width, opamp_height) = outlines.opamp;
        let (pseudo_width, pseudo_height) = outlines.pseudo;

        // CELLS
        // The array's frame lies level with the south ground strap, so that one Metal4 jumper
        // joins them.
        let array = Rect::new(0, GROUND_LOW, array_width, GROUND_LOW + array_height);
        let east_of_array = array.x1 + GAP;
        let opamp = Rect::new(east_of_array, OPAMP_LOW, east_of_array + opamp_width, OPAMP_LOW + opamp_height);
        let pseudo_low = opamp.y1 + MIDDLE;
        let pseudo = Rect::new(east_of_array, pseudo_low, east_of_array + pseudo_width, pseudo_low + pseudo_height);

        // GAP
        let stack_x0 = array.x1 + STACK_SPACE;
        let stack_x = stack_x0 + STACK_PAD / 2;
        let inm_column = (stack_x - ROUTE_WIDTH / 2, stack_x + ROUTE_WIDTH / 2);
        let vref_x0 = stack_x0 + STACK_PAD + ROUTE_SPACE;
        let vref_column = (vref_x0, vref_x0 + ROUTE_WIDTH);
        let ibias_x0 = vref_column.1 + ROUTE_SPACE;
        let ibias_column = (ibias_x0, ibias_x0 + ROUTE_WIDTH);
        let ground_west = ibias_column.1 + ROUTE_SPACE;

        // EAST COLUMN
        let cells_east = opamp.x1.max(pseudo.x1);
        let supply_x0 = cells_east + ROUTE_SPACE;
        let supply_x1 = supply_x0 + STRAP_WIDTH;
        let ground_x0 = supply_x1 + ROUTE_SPACE;
        let ground_x1 = ground_x0 + STRAP_WIDTH;
        let out_x0 = ground_x1 + ROUTE_SPACE;
        let out_column = (out_x0, out_x0 + ROUTE_WIDTH);

        // STRAPS
        // The south supply strap starts a space east of the op-amp's west edge, where the VSS
        // pin drops past it to the ground strap.
        let south_ground = Rect::new(ground_west, GROUND_LOW, ground_x1, GROUND_LOW + STRAP_WIDTH);
        let south_supply = Rect::new(
            opamp.x0 + ROUTE_WIDTH + ROUTE_SPACE,
            SUPPLY_LOW,
            supply_x1,
            SUPPLY_LOW + STRAP_WIDTH,
        );
        let middle_ground_low = opamp.y1 + ROUTE_SPACE;
        let middle_ground = Rect::new(opamp.x0, middle_ground_low, ground_x1, middle_ground_low + STRAP_WIDTH);
        let middle_supply_low = middle_ground.y1 + ROUTE_SPACE;
        let middle_supply = Rect::new(opamp.x0, middle_supply_low, supply_x1, middle_supply_low + STRAP_WIDTH);
        let supply_riser = Rect::new(supply_x0, south_supply.y0, supply_x1, middle_supply.y1);
        let ground_riser = Rect::new(ground_x0, south_ground.y0, ground_x1, middle_ground.y1);

        let top = array.y1.max(pseudo.y1 + ROUTE_SPACE);
        PreampPlan {
            bounds: Rect::new(0, 0, out_column.1, top),
            array,
            opamp,
            pseudo,
            inm_column,
            vref_column,
            ibias_column,
            stack_x,
            out_band: (OUT_LOW, OUT_LOW + ROUTE_WIDTH),
            south_ground,
            south_supply,
            middle_ground,
            middle_supply,
            supply_riser,
            ground_riser,
            out_column,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn outlines() -> Outlines {
        Outlines {
            array: (111_300, 111_300),
            opamp: (209_780, 60_660),
            pseudo: (219_100, 5_140),
        }
    }

    #[test]
    fn committed_outlines_by_hand() {
        let plan = PreampPlan::new(&outlines());
        assert_eq!(GAP, 13_000);
        assert_eq!(EAST, 8_000);
        assert_eq!(plan.array, Rect::new(0, 3_000, 111_300, 114_300));
        assert_eq!(plan.opamp, Rect::new(124_300, 9_000, 334_080, 69_660));
        assert_eq!(plan.pseudo, Rect::new(124_300, 76_660, 343_400, 81_800));
        assert_eq!(plan.bounds, Rect::new(0, 0, 351_400, 114_300));
    }

    #[test]
    fn cells_keep_their_spaces_and_lie_inside() {
        let plan = PreampPlan::new(&outlines());
        for cell in [plan.array, plan.opamp, plan.pseudo] {
            assert!(plan.bounds.contains(&cell), "{cell:?}");
        }
        assert_eq!(plan.opamp.x0 - plan.array.x1, GAP);
        assert_eq!(plan.pseudo.y0 - plan.opamp.y1, MIDDLE);
        assert!(plan.south_supply.y1 + ROUTE_SPACE <= plan.opamp.y0);
        assert!(plan.middle_ground.y0 >= plan.opamp.y1 + ROUTE_SPACE);
        assert!(plan.middle_supply.y1 + ROUTE_SPACE <= plan.pseudo.y0);
        assert!(plan.supply_riser.x0 >= plan.pseudo.x1.max(plan.opamp.x1) + ROUTE_SPACE);
    }

    #[test]
    fn gap_columns_lie_between_the_array_and_the_opamp_apart() {
        let plan = PreampPlan::new(&outlines());
        let columns = [plan.inm_column, plan.vref_column, plan.ibias_column, (plan.south_ground.x0, plan.south_ground.x0 + STRAP_WIDTH)];
        assert!(plan.stack_x - STACK_PAD / 2 - plan.array.x1 >= STACK_SPACE);
        assert!(plan.vref_column.0 - (plan.stack_x + STACK_PAD / 2) >= ROUTE_SPACE);
        for pair in columns.windows(2) {
            assert!(pair[1].0 - pair[0].1 >= ROUTE_SPACE, "{pair:?}");
        }
        assert_eq!(plan.opamp.x0 - (plan.south_ground.x0 + STRAP_WIDTH), ROUTE_SPACE);
    }

    #[test]
    fn a_tall_opamp_sets_the_height_and_a_long_pseudo_the_width() {
        let mut tall = outlines();
        tall.opamp = (209_780, 150_000);
        let plan = PreampPlan::new(&tall);
        assert_eq!(plan.bounds.y1, plan.pseudo.y1 + ROUTE_SPACE);
        let mut long = outlines();
        long.pseudo = (300_000, 5_140);
        let plan = PreampPlan::new(&long);
        assert_eq!(plan.bounds.x1, plan.pseudo.x1 + EAST);
        long.opamp = (320_000, 60_660);
        let plan = PreampPlan::new(&long);
        assert_eq!(plan.bounds.x1, plan.opamp.x1 + EAST);
    }
}
