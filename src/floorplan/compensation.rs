use std::fmt;

use crate::design::Design;
use crate::floorplan::array::unit_pad;
use crate::floorplan::array::{plate_span, site_origin};
use crate::floorplan::block::Terminal;
use crate::geometry::{cut_positions, Rect};
use crate::kit::layers::{METAL3, METAL4};
use crate::kit::rules;

pub const STAGE1: &str = "STAGE1";
pub const ZERO: &str = "ZERO";
pub const OUT: &str = "OUT";
pub const GROUND_NET: &str = "VSS";

// TERMINALS
pub const TERMINAL_SIDE: i64 = 1_000;
/// Room around a terminal that no other net takes on the terminal's layer.
pub const TERMINAL_CLEARANCE: i64 = 2_000;
/// Least block width, which keeps the two south terminals a clearance apart.
pub const LEAST_WIDTH: i64 = 2 * TERMINAL_SIDE + TERMINAL_CLEARANCE;

// RESISTOR
// Nanometres, from the rules of the note Own-drawn poly resistors and an hv PMOS chain on SG13G2.

/// GatPoly head beyond the body with its contact row (Rhi.d, Cnt.a, Cnt.d).
pub const HEAD: i64 = rules::RHI_D_SALBLOCK_CONTACT_SPACE + rules::CNT_A_SIZE + rules::CNT_D_GATPOLY_ENCLOSURE;
/// The one box of pSD, nSD and EXTBlock around all the resistor's poly (Rhi.c, Rhi.e).
pub const IMPLANT_MARGIN: i64 = larger(rules::RHI_C_IMPLANT_ENCLOSURE, rules::RHI_E_EXTBLOCK_ENCLOSURE);
/// A segment's length beyond its body: both heads and both margins of the box.
pub const SEGMENT_ENDS: i64 = 2 * (HEAD + IMPLANT_MARGIN);
/// Poly to poly between folded segments, whose SalBlocks keep Sal.b.
pub const SEGMENT_GAP: i64 = 2 * rules::SAL_C_ENCLOSURE + rules::SAL_B_SPACE;
/// The SalBlock reaches past the box on the long sides (Sal.c).
const RESISTOR_TOP: i64 = larger(rules::SAL_C_ENCLOSURE, IMPLANT_MARGIN);

// BODY TIE
const TIE_WIDTH: i64 = rules::contacted_activ_width();
const TIE_IMPLANT: i64 = rules::PSD_C1_TIE_ENCLOSURE;
/// From the tie's pSD to the resistor's box (pSD.b, EXTB.c).
const TIE_SPACE: i64 = larger(rules::PSD_B_SPACE, rules::EXTB_C_PSD_SPACE);

// WIRING
/// Metal1 over a head's contact row, with the endcap on every side (M1.c1).
pub const HEAD_PAD_WIDTH: i64 = rules::CNT_A_SIZE + 2 * rules::M1_C1_CONTACT_ENDCAP;
const HEAD_PAD_LEAST: i64 = rules::length_for_area(rules::M1_D_AREA_UM2, HEAD_PAD_WIDTH);
/// Side of the Metal2 to Metal4 landings of every via stack.
pub const LANDING: i64 = 600;
/// TopMetal1 of ZERO, at its least width (TM1.a).
pub const TOP_WIDTH: i64 = rules::TM1_A_WIDTH;

const _: () = assert!(LANDING >= rules::VN_A_SIZE + 2 * rules::VN_C1_ENDCAP);
const _: () = assert!(HEAD_PAD_WIDTH >= rules::V1_A_SIZE + 2 * rules::V1_C_METAL1_ENCLOSURE);
const _: () = assert!(TIE_WIDTH >= rules::V1_A_SIZE + 2 * rules::V1_C1_METAL1_ENDCAP);
const _: () = assert!(TIE_SPACE + TIE_IMPLANT + IMPLANT_MARGIN - RESISTOR_TOP >= rules::SAL_D_UNRELATED_SPACE);

const fn larger(first: i64, second: i64) -> i64 {
    if first > second {
        first
    } else {
        second
    }
}

#[derive(Debug, PartialEq)]
pub enum CompensationError {
    NoUnits,
    UnitSide(i64),
    OffGrid { what: &'static str, value_um: f64 },
    NarrowResistor(i64),
    ShortSegment { length: i64, segments: usize, room: i64 },
}

impl fmt::Display for CompensationError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        let um = |nm: i64| nm as f64 / 1000.0;
        match self {
            CompensationError::NoUnits => write!(formatter, "Cc needs at least one unit"),
            CompensationError::UnitSide(side) => write!(
                formatter,
                "Cc unit of {} um is below the MIM width of {} um (MIM.a) or not a multiple of {} nm",
                um(*side),
                um(rules::MIM_A_WIDTH),
                2 * rules::GRID
            ),
            CompensationError::OffGrid { what, value_um } => write!(
                formatter,
                "{what} of {value_um} um is not a positive multiple of {} nm",
                rules::GRID
            ),
            CompensationError::NarrowResistor(width) => write!(
                formatter,
                "Rz of {} um is narrower than the {} um of rhigh (Rhi.a)",
                um(*width),
                um(rules::RHI_A_WIDTH)
            ),
            CompensationError::ShortSegment { length, segments, room } => write!(
                formatter,
                "Rz of {} um in {segments} segments, the fewest whose bodies fit {} um, has a segment below the \
                 SalBlock's {} um (Rhi.f)",
                um(*length),
                um(*room),
                um(rules::RHI_F_SALBLOCK_LENGTH)
            ),
        }
    }
}

impl std::error::Error for CompensationError {}

// FOLD
/// How Rz's body is cut into segments: `count` of them, of which the first `longer` are one grid
/// step longer than the rest, so that the lengths add up to the body exactly.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Fold {
    pub count: usize,
    base: i64,
    longer: usize,
}

impl Fold {
    pub fn split(length: i64, count: usize) -> Fold {
        let steps = length / rules::GRID;
        Fold {
            count,
            base: steps / count as i64 * rules::GRID,
            longer: (steps % count as i64) as usize,
        }
    }

    pub fn length(&self, index: usize) -> i64 {
        if index < self.longer {
            self.base + rules::GRID
        } else {
            self.base
        }
    }

    pub fn longest(&self) -> i64 {
        self.length(0)
    }

    pub fn shortest(&self) -> i64 {
        self.length(self.count - 1)
    }

    pub fn lengths(&self) -> Vec<i64> {
        (0..self.count).map(|index| self.length(index)).collect()
    }
}

/// The fewest segments whose longest body, with its heads and box, fits a width. None may fall
/// below the SalBlock's least length.
pub fn fold(length: i64, width: i64) -> Result<Fold, CompensationError> {
    let room = width - SEGMENT_ENDS;
    let refused = |segments| CompensationError::ShortSegment { length, segments, room };
    if room < rules::RHI_F_SALBLOCK_LENGTH {
        return Err(refused(1));
    }
    // No fewer segments than the body over the room can fit, so the search starts there.
    let mut count = ((length + room - 1) / room).max(1) as usize;
    loop {
        let fold = Fold::split(length, count);
        if fold.shortest() < rules::RHI_F_SALBLOCK_LENGTH {
            return Err(refused(count));
        }
        if fold.longest() <= room {
            return Ok(fold);
        }
        count += 1;
    }
}

/// Net between segments: STAGE1 before the first, RZ1 after it, and ZERO after the last.
pub fn node(index: usize, count: usize) -> String {
    match index {
        0 => STAGE1.to_string(),
        last if last == count => ZERO.to_string(),
        inner => format!("RZ{inner}"),
    }
}

// SIZES
/// A size in um as nanometres on the grid, or None.
fn nanometres(value_um: f64) -> Option<i64> {
    let nm = (value_um * 1000.0).round();
    if !value_um.is_finite() || (nm - value_um * 1000.0).abs() > 1e-6 || nm <= 0.0 || !rules::on_grid(nm as i64) {
        return None;
    }
    Some(nm as i64)
}

/// The sizes of the design that the block draws, checked.
#[derive(Clone, Copy, Debug)]
struct Sizes {
    units: usize,
    side: i64,
    rz_width: i64,
    rz_length: i64,
}

impl Sizes {
    fn new(design: &Design) -> Result<Sizes, CompensationError> {
        let compensation = &design.compensation;
        if compensation.cc_units == 0 {
            return Err(CompensationError::NoUnits);
        }
        let side = design.caps.unit_side_nm();
        if side < rules::MIM_A_WIDTH || side % (2 * rules::GRID) != 0 {
            return Err(CompensationError::UnitSide(side));
        }
        let grid = |what, value_um| nanometres(value_um).ok_or(CompensationError::OffGrid { what, value_um });
        let rz_width = grid("Rz width", compensation.rz_width_um)?;
        let rz_length = grid("Rz length", compensation.rz_length_um)?;
        if rz_width < rules::RHI_A_WIDTH {
            return Err(CompensationError::NarrowResistor(rz_width));
        }
        Ok(Sizes {
            units: compensation.cc_units as usize,
            side,
            rz_width,
            rz_length,
        })
    }
}

// FRAME
// The arithmetic that sets the block's size, shared by the outline and the plan. Row 0 of the
// resistor is the northern segment, which carries STAGE1. x runs from the block's west edge,
// which is also the west edge of the resistor's box and of the Cc plane.

/// Lower edge and count of a centred row of contacts between low and high, as geometry::cut_positions places them.
fn contact_row(low: i64, high: i64) -> (i64, i64) {
    let pitch = rules::CNT_A_SIZE + rules::CNT_B_SPACE;
    let count = (high - low + rules::CNT_B_SPACE) / pitch;
    let used = count * pitch - rules::CNT_B_SPACE;
    (rules::snap_down(low + (high - low - used) / 2), count)
}

/// Stretches a span about its middle to a least length, on the grid.
fn stretched(low: i64, high: i64, least: i64) -> (i64, i64) {
    let short = least - (high - low);
    if short <= 0 {
        return (low, high);
    }
    let each = rules::snap_up((short + 1) / 2);
    (low - each, high + each)
}

/// Metal1 over the contacts of a head of a segment whose poly starts at `poly_y0`, stretched for M1.d.
fn pad_span(poly_y0: i64, rz_width: i64) -> (i64, i64) {
    let (first, count) = contact_row(
        poly_y0 + rules::CNT_D_GATPOLY_ENCLOSURE,
        poly_y0 + rz_width - rules::CNT_D_GATPOLY_ENCLOSURE,
    );
    let last = first + (count - 1) * (rules::CNT_A_SIZE + rules::CNT_B_SPACE) + rules::CNT_A_SIZE;
    stretched(
        first - rules::M1_C1_CONTACT_ENDCAP,
        last + rules::M1_C1_CONTACT_ENDCAP,
        HEAD_PAD_LEAST,
    )
}

#[derive(Clone, Copy, Debug)]
struct Frame {
    sizes: Sizes,
    fold: Fold,
    width: i64,
    height: i64,
    plane_top: i64,
    near_column: i64,
    far_column: i64,
    far_landing: Rect,
    top_via: Rect,
    joined_unit: usize,
    ground_landing: Rect,
    stage1_x0: i64,
}

impl Frame {
    fn new(design: &Design) -> Result<Frame, CompensationError> {
        let sizes = Sizes::new(design)?;
        let width = plate_span(sizes.units, sizes.side).max(LEAST_WIDTH);
        let fold = fold(sizes.rz_length, width)?;
        let count = fold.count;
        let plane_top = sizes.side + 2 * rules::MIM_C_METAL5_ENCLOSURE;

        // RESISTOR ROWS
        let pitch = sizes.rz_width + SEGMENT_GAP;
        let poly_y0 = |row: usize| Frame::box_y0(plane_top) + IMPLANT_MARGIN + (count - 1 - row) as i64 * pitch;
        let body_x0 = IMPLANT_MARGIN + HEAD;
        let near_column = Frame::west_column();
        // With an even count both ends lie on the west side.
        let far_column = if count % 2 == 0 {
            near_column
        } else {
            body_x0 + fold.length(count - 1) + rules::RHI_D_SALBLOCK_CONTACT_SPACE + rules::CNT_A_SIZE / 2
        };
        let resistor_top = poly_y0(0) + sizes.rz_width + RESISTOR_TOP;

        // ZERO STACK
        let (pad_y0, pad_y1) = pad_span(poly_y0(count - 1), sizes.rz_width);
        let (landing_y0, landing_y1) = stretched(pad_y0, pad_y1, LANDING);
        let far_landing = Rect::new(far_column - LANDING / 2, landing_y0, far_column + LANDING / 2, landing_y1);
        let via_x = far_column.clamp(TOP_WIDTH / 2, width - TOP_WIDTH / 2);
        let via_y = rules::snap_down((landing_y0 + landing_y1) / 2 - rules::TV1_A_SIZE / 2);
        let top_via = Rect::square(via_x - rules::TV1_A_SIZE / 2, via_y, rules::TV1_A_SIZE);
        let joined_unit = (0..sizes.units)
            .min_by_key(|&unit| (Frame::unit_centre(unit, sizes.side) - via_x).abs())
            .expect("at least one unit");

        // GROUND STACK
        let tie_centre = plane_top + TIE_IMPLANT + TIE_WIDTH / 2;
        let ground_column = width - TERMINAL_SIDE / 2;
        let ground_landing = Rect::centred(ground_column, tie_centre, LANDING, LANDING);

        // NORTH EDGE
        // STAGE1's terminal rises above the resistor where it would come within the clearance of
        // ZERO's landing or VSS's lead on Metal3.
        let stage1_x0 = (near_column - TERMINAL_SIDE / 2).clamp(0, width - TERMINAL_SIDE);
        let top_reach = top_via.centre().1 + TOP_WIDTH / 2;
        let mut height = resistor_top.max(top_reach);
        let ground_lead = Rect::new(width - TERMINAL_SIDE, 0, width, ground_landing.y1);
        for other in [far_landing, ground_lead] {
            let gap = (other.x0 - (stage1_x0 + TERMINAL_SIDE)).max(stage1_x0 - other.x1);
            if gap < TERMINAL_CLEARANCE {
                height = height.max(other.y1 + TERMINAL_CLEARANCE + TERMINAL_SIDE);
            }
        }

        Ok(Frame {
            sizes,
            fold,
            width,
            height,
            plane_top,
            near_column,
            far_column,
            far_landing,
            top_via,
            joined_unit,
            ground_landing,
            stage1_x0,
        })
    }

    fn box_y0(plane_top: i64) -> i64 {
        plane_top + 2 * TIE_IMPLANT + TIE_WIDTH + TIE_SPACE
    }

    fn west_column() -> i64 {
        IMPLANT_MARGIN + HEAD - rules::RHI_D_SALBLOCK_CONTACT_SPACE - rules::CNT_A_SIZE / 2
    }

    fn unit_centre(unit: usize, side: i64) -> i64 {
        rules::MIM_C_METAL5_ENCLOSURE + site_origin(unit, side) + side / 2
    }
}

/// Width and height in nm of the block that CompensationPlan::new plans, refused where it
/// refuses, from arithmetic alone.
pub fn outline(design: &Design) -> Result<(i64, i64), CompensationError> {
    let frame = Frame::new(design)?;
    Ok((frame.width, frame.height))
}

/// Lengths in nm of Rz's segments, north first, as the block draws them.
pub fn segment_lengths(design: &Design) -> Result<Vec<i64>, CompensationError> {
    Ok(Frame::new(design)?.fold.lengths())
}

// PLAN
/// One end of a segment: its contacts and the Metal1 over them, with the net it carries.
#[derive(Clone, Debug, PartialEq)]
pub struct Head {
    pub net: String,
    pub column: i64,
    pub contacts: Vec<Rect>,
    pub pad: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Segment {
    pub length: i64,
    pub poly: Rect,
    pub body: Rect,
    pub salblock: Rect,
    pub west: Head,
    pub east: Head,
}

/// Cuts of one via stack: their column, the lower edges of the cuts along it, and the Metal2 to
/// Metal4 landing around them.
#[derive(Clone, Debug, PartialEq)]
pub struct Stack {
    pub column: i64,
    pub cuts: Vec<i64>,
    pub landing: Rect,
}

/// A Metal1 strap between two heads, with the net it carries.
#[derive(Clone, Debug, PartialEq)]
pub struct Strap {
    pub net: String,
    pub rect: Rect,
}

/// Cc in one row of MIM units on an OUT plane, Rz north of it with its p+ body tie between
/// them, and the stacks that join them. Lower-left of the bounds is the origin.
#[derive(Clone, Debug, PartialEq)]
pub struct CompensationPlan {
    pub bounds: Rect,
    pub unit_side: i64,
    /// Lower-left corners of the units' MIM, west first.
    pub units: Vec<(i64, i64)>,
    pub plane: Rect,
    /// North first. The first carries STAGE1 at its west head and the last ZERO.
    pub segments: Vec<Segment>,
    pub straps: Vec<Strap>,
    /// The one box of pSD, nSD and EXTBlock.
    pub implant: Rect,
    pub tie: Rect,
    pub tie_implant: Rect,
    pub tie_contacts: Vec<Rect>,
    pub stage1: Stack,
    pub zero: Stack,
    pub ground: Stack,
    /// Metal3 from STAGE1's landing to the north edge, as wide as the landing, and from VSS's
    /// landing to the south edge, as wide as its terminal.
    pub stage1_lead: Rect,
    pub ground_lead: Rect,
    pub stage1_pin: Rect,
    /// The Metal5 island of ZERO, its TopVia1 and its TopMetal1 to the joined unit's pad.
    pub island: Rect,
    pub top_via: Rect,
    pub top_route: [Rect; 2],
    pub joined_unit: usize,
    pub out_pin: Rect,
    pub terminals: Vec<Terminal>,
}

impl CompensationPlan {
    pub fn new(design: &Design) -> Result<CompensationPlan, CompensationError> {
        let frame = Frame::new(design)?;
        let Sizes { units, side, rz_width, .. } = frame.sizes;
        let count = frame.fold.count;
        let enclosure = rules::MIM_C_METAL5_ENCLOSURE;

        // CC ROW
        let unit_corners: Vec<(i64, i64)> = (0..units)
            .map(|unit| (enclosure + site_origin(unit, side), enclosure))
            .collect();
        let plane = Rect::new(0, 0, frame.width, frame.plane_top);

        // SEGMENTS
        let pitch = rz_width + SEGMENT_GAP;
        let body_x0 = IMPLANT_MARGIN + HEAD;
        let head = |net: String, contact_x0: i64, poly_y0: i64| -> Head {
            let (first, rows) = contact_row(
                poly_y0 + rules::CNT_D_GATPOLY_ENCLOSURE,
                poly_y0 + rz_width - rules::CNT_D_GATPOLY_ENCLOSURE,
            );
            let contacts = (0..rows)
                .map(|row| {
                    Rect::square(contact_x0, first + row * (rules::CNT_A_SIZE + rules::CNT_B_SPACE), rules::CNT_A_SIZE)
                })
                .collect();
            let (pad_y0, pad_y1) = pad_span(poly_y0, rz_width);
            let margin = rules::M1_C1_CONTACT_ENDCAP;
            Head {
                net,
                column: contact_x0 + rules::CNT_A_SIZE / 2,
                contacts,
                pad: Rect::new(contact_x0 - margin, pad_y0, contact_x0 + rules::CNT_A_SIZE + margin, pad_y1),
            }
        };
        let mut segments = Vec::with_capacity(count);
        for row in 0..count {
            let length = frame.fold.length(row);
            let poly_y0 = Frame::box_y0(frame.plane_top) + IMPLANT_MARGIN + (count - 1 - row) as i64 * pitch;
            let body = Rect::new(body_x0, poly_y0, body_x0 + length, poly_y0 + rz_width);
            let poly = Rect::new(body.x0 - HEAD, body.y0, body.x1 + HEAD, body.y1);
            // The body runs west to east in even rows and back in odd rows.
            let (west_net, east_net) = if row % 2 == 0 {
                (node(row, count), node(row + 1, count))
            } else {
                (node(row + 1, count), node(row, count))
            };
            let space = rules::RHI_D_SALBLOCK_CONTACT_SPACE;
            segments.push(Segment {
                length,
                poly,
                body,
                salblock: Rect::new(
                    body.x0,
                    body.y0 - rules::SAL_C_ENCLOSURE,
                    body.x1,
                    body.y1 + rules::SAL_C_ENCLOSURE,
                ),
                west: head(west_net, body.x0 - space - rules::CNT_A_SIZE, poly_y0),
                east: head(east_net, body.x1 + space, poly_y0),
            });
        }
        let straps = segments
            .windows(2)
            .enumerate()
            .map(|(row, pair)| {
                let (north, south) = if row % 2 == 0 {
                    (&pair[0].east, &pair[1].east)
                } else {
                    (&pair[0].west, &pair[1].west)
                };
                Strap {
                    net: north.net.clone(),
                    rect: Rect::new(
                        north.pad.x0.min(south.pad.x0),
                        south.pad.y0,
                        north.pad.x1.max(south.pad.x1),
                        north.pad.y1,
                    ),
                }
            })
            .collect();
        let longest_poly = segments.iter().map(|segment| segment.poly.x1).max().expect("one segment");
        let implant = Rect::new(
            0,
            Frame::box_y0(frame.plane_top),
            longest_poly + IMPLANT_MARGIN,
            segments[0].poly.y1 + IMPLANT_MARGIN,
        );

        // BODY TIE
        let tie_implant = Rect::new(0, frame.plane_top, frame.width, frame.plane_top + 2 * TIE_IMPLANT + TIE_WIDTH);
        let tie = Rect::new(
            TIE_IMPLANT,
            tie_implant.y0 + TIE_IMPLANT,
            frame.width - TIE_IMPLANT,
            tie_implant.y1 - TIE_IMPLANT,
        );
        let inset = rules::CNT_C_ACTIV_ENCLOSURE;
        let tie_contacts = cut_positions(tie.x0 + inset, tie.x1 - inset, rules::CNT_A_SIZE, rules::CNT_B_SPACE)
            .into_iter()
            .map(|x| Rect::square(x, tie.y0 + inset, rules::CNT_A_SIZE))
            .collect();

        // STACKS
        let cuts = |low: i64, high: i64| {
            let endcap = rules::VN_C1_ENDCAP;
            cut_positions(low + endcap, high - endcap, rules::VN_A_SIZE, rules::VN_B_SPACE)
        };
        let near = &segments[0].west;
        let (near_y0, near_y1) = stretched(near.pad.y0, near.pad.y1, LANDING);
        let stage1 = Stack {
            column: frame.near_column,
            cuts: cuts(near.pad.y0, near.pad.y1),
            landing: Rect::new(
                frame.near_column - LANDING / 2,
                near_y0,
                frame.near_column + LANDING / 2,
                near_y1,
            ),
        };
        let last = &segments[count - 1];
        let far = if count % 2 == 0 { &last.west } else { &last.east };
        debug_assert_eq!(far.column, frame.far_column);
        debug_assert_eq!(far.net, ZERO);
        let zero = Stack {
            column: frame.far_column,
            cuts: cuts(far.pad.y0, far.pad.y1),
            landing: frame.far_landing,
        };
        let ground = Stack {
            column: frame.ground_landing.centre().0,
            cuts: cuts(tie.y0, tie.y1),
            landing: frame.ground_landing,
        };
        let stage1_lead = Rect::new(stage1.landing.x0, stage1.landing.y0, stage1.landing.x1, frame.height);
        let ground_lead = Rect::new(frame.width - TERMINAL_SIDE, 0, frame.width, ground.landing.y1);

        // ZERO TO THE TOP PLATES
        let island = zero.landing.union(&frame.top_via.grow(rules::TV1_C_METAL5_ENCLOSURE));
        let (via_x, via_y) = frame.top_via.centre();
        let unit_x = Frame::unit_centre(frame.joined_unit, side);
        let (corner_x, corner_y) = unit_corners[frame.joined_unit];
        let pad = unit_pad(corner_x, corner_y, side);
        let half = TOP_WIDTH / 2;
        let bar = Rect::new(via_x.min(unit_x) - half, via_y - half, via_x.max(unit_x) + half, via_y + half);
        // The drop covers the pad's width under the bar, since the bar's lower edge would
        // otherwise face the pad's upper edge across a notch narrower than TM1.b.
        let drop = Rect::new(
            (unit_x - half).min(bar.x0.max(pad.x0)),
            pad.centre().1,
            (unit_x + half).max(bar.x1.min(pad.x1)),
            bar.y1,
        );

        // TERMINALS
        let stage1_pin = Rect::new(
            frame.stage1_x0,
            frame.height - TERMINAL_SIDE,
            frame.stage1_x0 + TERMINAL_SIDE,
            frame.height,
        );
        let ground_pin = Rect::new(frame.width - TERMINAL_SIDE, 0, frame.width, TERMINAL_SIDE);
        let out_pin = Rect::new(0, 0, TERMINAL_SIDE, TERMINAL_SIDE);
        let terminals = vec![
            Terminal::new(STAGE1, METAL3, stage1_pin),
            Terminal::new(GROUND_NET, METAL3, ground_pin),
            Terminal::new(OUT, METAL4, out_pin),
        ];

        Ok(CompensationPlan {
            bounds: Rect::new(0, 0, frame.width, frame.height),
            unit_side: side,
            units: unit_corners,
            plane,
            segments,
            straps,
            implant,
            tie,
            tie_implant,
            tie_contacts,
            stage1,
            zero,
            ground,
            stage1_lead,
            ground_lead,
            stage1_pin,
            island,
            top_via: frame.top_via,
            top_route: [bar, drop],
            joined_unit: frame.joined_unit,
            out_pin,
            terminals,
        })
    }

    /// The drawn body of each segment in nm, north first.
    pub fn segment_lengths(&self) -> Vec<i64> {
        self.segments.iter().map(|segment| segment.body.width()).collect()
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::design::EXAMPLE;

    /// The worked example's design with the compensation block's sizes.
    pub(crate) fn design(units: u32, side_um: f64, width_um: f64, length_um: f64) -> Design {
        let mut design = Design::parse(EXAMPLE).unwrap();
        design.caps.unit_side_um = side_um;
        design.compensation.cc_units = units;
        design.compensation.rz_width_um = width_um;
        design.compensation.rz_length_um = length_um;
        design
    }

    #[test]
    fn split_adds_up_on_the_grid() {
        // 82.605 um is 16,521 grid steps, which two segments share as 8,261 and 8,260.
        let fold = Fold::split(82_605, 2);
        assert_eq!(fold.lengths(), [41_305, 41_300]);
        let even = Fold::split(82_600, 2);
        assert_eq!(even.lengths(), [41_300, 41_300]);
        for (length, count) in [(82_605, 3), (82_605, 7), (500, 1), (23_000, 3), (10_015, 4)] {
            let lengths = Fold::split(length, count).lengths();
            assert_eq!(lengths.iter().sum::<i64>(), length, "{length} in {count}");
            assert!(lengths.iter().all(|part| rules::on_grid(*part)), "{lengths:?}");
            let spread = lengths.iter().max().unwrap() - lengths.iter().min().unwrap();
            assert!(spread <= rules::GRID, "{lengths:?}");
        }
    }

    #[test]
    fn fewest_segments_that_fit() {
        // A 69.6 um row leaves 68.38 um of body, so 82.605 um takes two segments and 68.38 um one.
        let room = 69_600 - SEGMENT_ENDS;
        assert_eq!(room, 68_380);
        assert_eq!(fold(82_605, 69_600).unwrap().count, 2);
        assert_eq!(fold(room, 69_600).unwrap().count, 1);
        assert_eq!(fold(room + rules::GRID, 69_600).unwrap().count, 2);
        assert_eq!(fold(3 * room, 69_600).unwrap().count, 3);
        assert_eq!(fold(3 * room + rules::GRID, 69_600).unwrap().count, 4);
    }

    #[test]
    fn segment_below_the_salblock_length_is_refused() {
        assert_eq!(fold(rules::RHI_F_SALBLOCK_LENGTH, 69_600).unwrap().count, 1);
        assert!(matches!(
            fold(rules::RHI_F_SALBLOCK_LENGTH - rules::GRID, 69_600),
            Err(CompensationError::ShortSegment { segments: 1, .. })
        ));
        // A body room of 0.6 um cuts 1.205 um into three segments, one of them 0.4 um.
        let width = SEGMENT_ENDS + 600;
        assert_eq!(fold(1_200, width).unwrap().count, 2);
        assert!(matches!(
            fold(1_205, width),
            Err(CompensationError::ShortSegment { segments: 3, .. })
        ));
        assert!(matches!(
            fold(10_000, SEGMENT_ENDS + rules::RHI_F_SALBLOCK_LENGTH - rules::GRID),
            Err(CompensationError::ShortSegment { .. })
        ));
    }

    #[test]
    fn sizes_past_each_limit_are_refused() {
        assert!(CompensationPlan::new(&design(9, 6.0, 0.5, 82.605)).is_ok());
        assert_eq!(
            CompensationPlan::new(&design(9, 6.0, 0.495, 82.605)).unwrap_err(),
            CompensationError::NarrowResistor(495)
        );
        assert_eq!(CompensationPlan::new(&design(0, 6.0, 1.0, 82.605)).unwrap_err(), CompensationError::NoUnits);
        assert_eq!(outline(&design(0, 6.0, 1.0, 82.605)).unwrap_err(), CompensationError::NoUnits);
        assert!(CompensationPlan::new(&design(1, 6.0, 1.0, 82.605)).is_ok());
        assert!(matches!(
            CompensationPlan::new(&design(9, 6.0, 1.0, 0.495)),
            Err(CompensationError::ShortSegment { .. })
        ));
        assert!(matches!(
            CompensationPlan::new(&design(9, 6.0, 1.0, 10.0001)),
            Err(CompensationError::OffGrid { .. })
        ));
        assert!(matches!(
            CompensationPlan::new(&design(9, 1.13, 1.0, 10.0)),
            Err(CompensationError::UnitSide(1_130))
        ));
    }

    #[test]
    fn nodes_run_from_stage1_to_zero() {
        assert_eq!(node(0, 1), "STAGE1");
        assert_eq!(node(1, 1), "ZERO");
        let names: Vec<String> = (0..=3).map(|index| node(index, 3)).collect();
        assert_eq!(names, ["STAGE1", "RZ1", "RZ2", "ZERO"]);
    }

    #[test]
    fn outline_equals_the_planned_bounds() {
        let mut checked = 0;
        for units in [1, 2, 5, 9, 12] {
            for side in [4.0, 6.0, 10.5, 16.0] {
                for width in [0.5, 0.505, 1.0, 2.0] {
                    for length in [0.5, 3.0, 23.0, 40.0, 82.605, 150.0] {
                        let design = design(units, side, width, length);
                        let plan = CompensationPlan::new(&design).unwrap();
                        let (outline_width, outline_height) = outline(&design).unwrap();
                        assert_eq!((outline_width, outline_height), (plan.bounds.width(), plan.bounds.height()));
                        assert_eq!((plan.bounds.x0, plan.bounds.y0), (0, 0));
                        assert_eq!(plan.segment_lengths(), segment_lengths(&design).unwrap());
                        assert_eq!(plan.segment_lengths().iter().sum::<i64>(), (length * 1000.0).round() as i64);
                        checked += 1;
                    }
                }
            }
        }
        assert_eq!(checked, 480);
    }

    #[test]
    fn committed_size_folds_in_two() {
        let plan = CompensationPlan::new(&design(9, 6.0, 1.0, 82.605)).unwrap();
        assert_eq!(plan.bounds.width(), 69_600);
        assert_eq!(plan.segment_lengths(), [41_305, 41_300]);
        assert_eq!(plan.segments[0].west.net, "STAGE1");
        assert_eq!(plan.segments[0].east.net, "RZ1");
        assert_eq!(plan.segments[1].east.net, "RZ1");
        assert_eq!(plan.segments[1].west.net, "ZERO");
        assert_eq!(plan.straps.len(), 1);
        let straight = CompensationPlan::new(&design(9, 6.0, 1.0, 40.0)).unwrap();
        assert_eq!(straight.segment_lengths(), [40_000]);
        assert_eq!(straight.segments[0].east.net, "ZERO");
        assert!(straight.straps.is_empty());
    }

    #[test]
    fn terminals_lie_on_their_edges() {
        for length in [40.0, 82.605, 150.0, 3.0] {
            let plan = CompensationPlan::new(&design(9, 6.0, 1.0, length)).unwrap();
            let bounds = plan.bounds;
            let find = |net: &str| plan.terminals.iter().find(|terminal| terminal.net == net).unwrap().clone();
            let stage1 = find("STAGE1");
            assert_eq!((stage1.layer, stage1.rect.y1), (METAL3, bounds.y1));
            let ground = find("VSS");
            assert_eq!((ground.layer, ground.rect.y0), (METAL3, 0));
            let out = find("OUT");
            assert_eq!((out.layer, out.rect.y0), (METAL4, 0));
            for terminal in &plan.terminals {
                assert!(bounds.contains(&terminal.rect), "{terminal:?}");
                assert!(terminal.rect.width() >= 1_000 && terminal.rect.height() >= 1_000, "{terminal:?}");
            }
        }
    }
}
