use std::collections::{BTreeSet, VecDeque};
use std::fmt::Write;

use crate::check::bins::{touching_groups, BinIndex};
use crate::check::gds_read::{FlatLayout, Placement};
use crate::check::units::{microns, place};
use crate::floorplan::pair::{PairPlan, CELL_NAME as PAIR_CELL};
use crate::floorplan::row::GateOwner;
use crate::geometry::Rect;
use crate::kit::layers::{ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD, THICKGATEOX};

/// Most space between neighbouring contacts of a ring, centre to centre, in x and in y. The
/// pair's rings hold contacts at the least pitch of 0.34 um, so one missing contact passes and
/// two missing neighbours fail.
pub const CONTACT_PITCH: i64 = 1_000;

const BIN: i64 = 10_000;

/// Free space kept around everything on the plane, so that the outside is one connected region.
const MARGIN: i64 = 1_000;

// REGIONS

/// The union of some rectangles, with a bin index for area queries.
struct Region {
    rects: Vec<Rect>,
    index: BinIndex,
}

impl Region {
    fn new(rects: Vec<Rect>) -> Region {
        let index = BinIndex::new(&rects, BIN);
        Region { rects, index }
    }

    fn overlapping(&self, area: &Rect) -> Vec<Rect> {
        self.index.overlapping(area)
    }

    fn uncovered(&self, area: &Rect) -> Vec<Rect> {
        self.index.uncovered(area)
    }

    fn covers(&self, area: &Rect) -> bool {
        self.uncovered(area).is_empty()
    }

    fn clip(&self, area: &Rect) -> Vec<Rect> {
        self.overlapping(area)
            .iter()
            .filter_map(|rect| intersection(rect, area))
            .collect()
    }
}

fn intersection(first: &Rect, second: &Rect) -> Option<Rect> {
    first.overlaps(second).then(|| {
        Rect::new(
            first.x0.max(second.x0),
            first.y0.max(second.y0),
            first.x1.min(second.x1),
            first.y1.min(second.y1),
        )
    })
}

fn bounds(rects: &[Rect]) -> Option<Rect> {
    rects.iter().copied().reduce(|all, rect| all.union(&rect))
}


// CLOSURE ON A GRID

/// The plane cut into cells at every edge of the material and of the targets.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    covered: Vec<bool>,
    labels: Vec<usize>,
}

const COVERED: usize = usize::MAX;

impl Grid {
    fn new(material: &[Rect], targets: &[Rect]) -> Grid {
        let all: Vec<&Rect> = material.iter().chain(targets).collect();
        let mut xs: Vec<i64> = all.iter().flat_map(|rect| [rect.x0, rect.x1]).collect();
        let mut ys: Vec<i64> = all.iter().flat_map(|rect| [rect.y0, rect.y1]).collect();
        for axis in [&mut xs, &mut ys] {
            let low = axis.iter().min().copied().unwrap_or(0);
            let high = axis.iter().max().copied().unwrap_or(0);
            axis.push(low - MARGIN);
            axis.push(high + MARGIN);
            axis.sort_unstable();
            axis.dedup();
        }
        let columns = xs.len() - 1;
        let mut grid = Grid {
            covered: vec![false; columns * (ys.len() - 1)],
            labels: Vec::new(),
            xs,
            ys,
        };
        for rect in material {
            let (columns, rows) = grid.span(rect);
            let width = grid.columns();
            for row in rows {
                for column in columns.clone() {
                    grid.covered[row * width + column] = true;
                }
            }
        }
        grid.label();
        grid
    }

    fn columns(&self) -> usize {
        self.xs.len() - 1
    }

    fn rows(&self) -> usize {
        self.ys.len() - 1
    }

    /// Cells inside a rectangle whose edges are grid lines.
    fn span(&self, rect: &Rect) -> (std::ops::Range<usize>, std::ops::Range<usize>) {
        let line = |axis: &[i64], value: i64| axis.binary_search(&value).expect("every edge is a grid line");
        (
            line(&self.xs, rect.x0)..line(&self.xs, rect.x1),
            line(&self.ys, rect.y0)..line(&self.ys, rect.y1),
        )
    }

    fn centre(&self, cell: usize) -> (i64, i64) {
        let (column, row) = (cell % self.columns(), cell / self.columns());
        (
            (self.xs[column] + self.xs[column + 1]) / 2,
            (self.ys[row] + self.ys[row + 1]) / 2,
        )
    }

    /// Free cells joined by an edge or a corner, so that two pieces of material meeting at a
    /// corner alone leave a way through.
    fn neighbours(&self, cell: usize) -> impl Iterator<Item = usize> + '_ {
        let (columns, rows) = (self.columns() as i64, self.rows() as i64);
        let (column, row) = ((cell % self.columns()) as i64, (cell / self.columns()) as i64);
        (-1..=1)
            .flat_map(move |dy| (-1..=1).map(move |dx| (column + dx, row + dy)))
            .filter(move |&(x, y)| (x, y) != (column, row) && 0 <= x && x < columns && 0 <= y && y < rows)
            .map(move |(x, y)| (y * columns + x) as usize)
            .filter(|&next| !self.covered[next])
    }

    fn label(&mut self) {
        let mut labels = vec![COVERED; self.covered.len()];
        let mut next = 0;
        let mut queue = VecDeque::new();
        for start in 0..self.covered.len() {
            if self.covered[start] || labels[start] != COVERED {
                continue;
            }
            labels[start] = next;
            queue.push_back(start);
            while let Some(cell) = queue.pop_front() {
                for neighbour in self.neighbours(cell) {
                    if labels[neighbour] == COVERED {
                        labels[neighbour] = next;
                        queue.push_back(neighbour);
                    }
                }
            }
            next += 1;
        }
        self.labels = labels;
    }

    /// The label of the free space around everything, which holds the first cell.
    fn outside(&self) -> usize {
        self.labels[0]
    }

    fn labels_in(&self, rect: &Rect) -> BTreeSet<usize> {
        let (columns, rows) = self.span(rect);
        let mut found = BTreeSet::new();
        for row in rows {
            for column in columns.clone() {
                let label = self.labels[row * self.columns() + column];
                if label != COVERED {
                    found.insert(label);
                }
            }
        }
        found
    }

    fn outside_cell_in(&self, rect: &Rect) -> Option<usize> {
        let (columns, rows) = self.span(rect);
        rows.flat_map(|row| columns.clone().map(move |column| row * self.columns() + column))
            .find(|&cell| self.labels[cell] == self.outside())
    }

    /// Where the shortest way from a cell to the outside of `hull` leaves it, as the last cell
    /// inside and the side that it crosses.
    fn exit(&self, start: usize, hull: &Rect) -> Option<((i64, i64), &'static str)> {
        let inside = |cell: usize| {
            let (x, y) = self.centre(cell);
            hull.contains_point(x, y)
        };
        let mut parent = vec![usize::MAX; self.covered.len()];
        parent[start] = start;
        let mut queue = VecDeque::from([start]);
        while let Some(cell) = queue.pop_front() {
            if !inside(cell) {
                let last = parent[cell];
                let (x, y) = self.centre(cell);
                let side = if x < hull.x0 {
                    "west"
                } else if x > hull.x1 {
                    "east"
                } else if y < hull.y0 {
                    "south"
                } else {
                    "north"
                };
                return Some((self.centre(last), side));
            }
            for neighbour in self.neighbours(cell) {
                if parent[neighbour] == usize::MAX {
                    parent[neighbour] = cell;
                    queue.push_back(neighbour);
                }
            }
        }
        None
    }
}

/// How some material encloses groups of targets.
#[derive(Clone, Debug, PartialEq)]
enum Enclosure {
    /// Every target is cut off from the outside, and no two groups share a space.
    Closed,
    /// No material at all.
    Missing,
    /// A target lies beyond the material's bounding box.
    Beyond,
    /// A target reaches the outside through a gap, near this point on this side.
    Open((i64, i64), &'static str),
    /// Pairs of groups, counted from zero, that share one space inside the material.
    Shared(Vec<(usize, usize)>),
}

fn enclose(material: &[Rect], groups: &[Vec<Rect>]) -> Enclosure {
    let Some(hull) = bounds(material) else {
        return Enclosure::Missing;
    };
    let targets: Vec<Rect> = groups.iter().flatten().copied().collect();
    if targets.iter().any(|target| !hull.contains(target)) {
        return Enclosure::Beyond;
    }
    let grid = Grid::new(material, &targets);
    for target in &targets {
        if let Some(cell) = grid.outside_cell_in(target) {
            return match grid.exit(cell, &hull) {
                Some((point, side)) => Enclosure::Open(point, side),
                None => Enclosure::Beyond,
            };
        }
    }
    let spaces: Vec<BTreeSet<usize>> = groups
        .iter()
        .map(|group| group.iter().flat_map(|target| grid.labels_in(target)).collect())
        .collect();
    let mut shared = Vec::new();
    for first in 0..spaces.len() {
        for second in first + 1..spaces.len() {
            if !spaces[first].is_disjoint(&spaces[second]) {
                shared.push((first, second));
            }
        }
    }
    if shared.is_empty() {
        Enclosure::Closed
    } else {
        Enclosure::Shared(shared)
    }
}

// FINGERS, WELLS AND TIES

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Axis {
    Vertical,
    Horizontal,
}

/// The layers of a layout that the guard rings are made of, split by implant.
struct Parts {
    wells: Vec<Vec<Rect>>,
    n_activ: Vec<Rect>,
    p_activ: Vec<Rect>,
    /// hv PMOS gates, GatPoly over p+ Activ inside ThickGateOx, one rectangle for each finger.
    fingers: Vec<Rect>,
    poly: Region,
    metal1: Region,
    contacts: Vec<Rect>,
}

impl Parts {
    fn new(layout: &FlatLayout) -> Parts {
        let implant = Region::new(layout.on(PSD).to_vec());
        let mut n_activ = Vec::new();
        let mut p_activ = Vec::new();
        for activ in layout.on(ACTIV) {
            n_activ.extend(implant.uncovered(activ));
            p_activ.extend(implant.clip(activ));
        }
        let p_region = Region::new(p_activ.clone());
        let thick = Region::new(layout.on(THICKGATEOX).to_vec());
        let gates: Vec<Rect> = layout
            .on(GATPOLY)
            .iter()
            .flat_map(|poly| p_region.clip(poly))
            .filter(|gate| thick.covers(gate))
            .collect();
        let fingers = touching_groups(&gates, BIN)
            .iter()
            .filter_map(|group| bounds(group))
            .collect();
        Parts {
            wells: touching_groups(layout.on(NWELL), BIN),
            n_activ,
            p_activ,
            fingers,
            poly: Region::new(layout.on(GATPOLY).to_vec()),
            metal1: Region::new(layout.on(METAL1).to_vec()),
            contacts: layout.on(CONT).to_vec(),
        }
    }

    /// The ring's Metal1 where it lies over the ring's Activ, and the ring's contacts, each
    /// grown to a square of the contact pitch so that neighbours no further apart touch.
    fn ring_layers(&self, activ: &[Rect]) -> [(&'static str, Vec<Rect>); 3] {
        let activ_region = Region::new(activ.to_vec());
        let metal: Vec<Rect> = activ.iter().flat_map(|rect| self.metal1.clip(rect)).collect();
        let metal_region = Region::new(metal.clone());
        let contacts: Vec<Rect> = self
            .contacts
            .iter()
            .filter(|contact| activ_region.covers(contact) && metal_region.covers(contact))
            .map(|contact| {
                let (x, y) = contact.centre();
                Rect::centred(x, y, CONTACT_PITCH, CONTACT_PITCH)
            })
            .collect();
        [
            ("Activ", activ.to_vec()),
            ("Metal1 over its Activ", metal),
            ("contacts", contacts),
        ]
    }
}

/// The way a finger's gate runs, from the GatPoly that crosses it and reaches past its Activ. A
/// finger shorter than its length, as in a row of narrow fingers, is still upright when its poly
/// runs north and south. Where the poly does not tell, the longer side does.
fn finger_axis(finger: &Rect, poly: &Region) -> Axis {
    let crossing = poly.overlapping(finger);
    let upright = crossing.iter().any(|rect| rect.y0 < finger.y0 || rect.y1 > finger.y1);
    let lying = crossing.iter().any(|rect| rect.x0 < finger.x0 || rect.x1 > finger.x1);
    match (upright, lying) {
        (true, false) => Axis::Vertical,
        (false, true) => Axis::Horizontal,
        _ if finger.height() >= finger.width() => Axis::Vertical,
        _ => Axis::Horizontal,
    }
}

fn axis_of(fingers: &[Rect], poly: &Region) -> Option<Axis> {
    let mut axes = fingers.iter().map(|finger| finger_axis(finger, poly));
    let first = axes.next()?;
    axes.all(|axis| axis == first).then_some(first)
}

/// Fingers in rows, where a row holds the fingers whose spans along their width overlap,
/// counted from the south or the west.
fn rows_of(fingers: &[Rect], axis: Axis) -> Vec<Vec<Rect>> {
    let span = |finger: &Rect| match axis {
        Axis::Vertical => (finger.y0, finger.y1),
        Axis::Horizontal => (finger.x0, finger.x1),
    };
    let mut sorted = fingers.to_vec();
    sorted.sort_by_key(|finger| span(finger));
    let mut rows: Vec<(i64, Vec<Rect>)> = Vec::new();
    for finger in sorted {
        let (low, high) = span(&finger);
        match rows.last_mut() {
            Some((end, row)) if low < *end => {
                *end = (*end).max(high);
                row.push(finger);
            }
            _ => rows.push((high, vec![finger])),
        }
    }
    rows.into_iter().map(|(_, row)| row).collect()
}

// FLOORPLAN

/// The design's floorplan of the pair, or why it could not be made.
pub type PlannedPair = Result<PairPlan, String>;

const DUMMY: &str = "dummy";

/// Every gate of the floorplan, named by its device or as a dummy, with its row counted from one.
fn planned_fingers(plan: &PairPlan) -> Vec<(String, usize, Rect)> {
    let mut fingers = Vec::new();
    for (number, row) in plan.rows.iter().enumerate() {
        for gate in &row.gates {
            let owner = match gate.owner {
                GateOwner::Unit(unit) => row.units[unit].nets.device.clone(),
                GateOwner::Dummy(_) => DUMMY.to_string(),
            };
            fingers.push((
                owner,
                number + 1,
                Rect::new(gate.x0, row.activ.y0, gate.x1, row.activ.y1),
            ));
        }
    }
    fingers
}

/// The floorplan's fingers where the layout places the pair.
fn placed_fingers(plan: &PairPlan, frame: &Placement) -> Vec<(String, usize, Rect)> {
    planned_fingers(plan)
        .into_iter()
        .map(|(owner, row, rect)| (owner, row, frame.rect(&rect)))
        .collect()
}

/// Where the pair sits, for the report, as " in the preamp_pair placed at ..." or nothing for
/// the pair's own cell.
fn frame_text(frames: &[Placement]) -> String {
    let placed: Vec<String> = frames
        .iter()
        .filter(|frame| **frame != Placement::IDENTITY)
        .map(|frame| {
            let mut text = format!("the {PAIR_CELL} placed at ({}, {}) um", microns(frame.dx), microns(frame.dy));
            if frame.quarter_turns != 0 {
                text.push_str(&format!(", turned by {} degrees", 90 * frame.quarter_turns as u32));
            }
            if frame.reflected {
                text.push_str(", mirrored");
            }
            text
        })
        .collect();
    if placed.is_empty() {
        String::new()
    } else {
        format!(" in {}", placed.join(" and "))
    }
}

/// Findings where the fingers of a well differ from the floorplan's, at most a few of each kind.
fn compare_with_plan(
    found: &[Rect],
    planned: &[(String, usize, Rect)],
    within: &str,
    counts: &mut Option<String>,
) -> Vec<String> {
    const SHOWN: usize = 4;
    let aside = if within.is_empty() { String::new() } else { format!(",{within},") };
    let missing: Vec<&(String, usize, Rect)> = planned.iter().filter(|(_, _, rect)| !found.contains(rect)).collect();
    let extra: Vec<&Rect> = found
        .iter()
        .filter(|rect| !planned.iter().any(|(_, _, planned)| planned == *rect))
        .collect();
    let mut findings: Vec<String> = missing
        .iter()
        .take(SHOWN)
        .map(|(owner, row, rect)| {
            let finger = if owner == DUMMY {
                "dummy finger".to_string()
            } else {
                format!("finger of {owner}")
            };
            format!(
                "the floorplan's {finger} in row {row} at {}{aside} is not an hv PMOS gate of the well",
                place(rect)
            )
        })
        .collect();
    if missing.len() > SHOWN {
        findings.push(format!(
            "{} more fingers of the floorplan are missing",
            missing.len() - SHOWN
        ));
    }
    findings.extend(
        extra
            .iter()
            .take(SHOWN)
            .map(|rect| format!("the hv PMOS gate at {} is not a finger of the floorplan", place(rect))),
    );
    if extra.len() > SHOWN {
        findings.push(format!(
            "{} more gates are not fingers of the floorplan",
            extra.len() - SHOWN
        ));
    }
    if findings.is_empty() {
        let of = |owner: &str| planned.iter().filter(|(name, _, _)| name == owner).count();
        *counts = Some(format!(
            "{} of M1, {} of M2 and {} dummies, each where the design's floorplan places it{within}",
            of("M1"),
            of("M2"),
            of(DUMMY)
        ));
    }
    findings
}

// REPORT

#[derive(Clone, Debug, PartialEq)]
pub struct WellReport {
    pub bounds: Rect,
    pub fingers: usize,
    pub rows: usize,
    /// The fingers by device, where they agree with the design's floorplan.
    pub planned: Option<String>,
    pub findings: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct GuardReport {
    pub cell: String,
    pub wells: Vec<WellReport>,
    pub findings: Vec<String>,
}

impl GuardReport {
    pub fn passed(&self) -> bool {
        self.findings.is_empty() && !self.wells.is_empty() && self.wells.iter().all(|well| well.findings.is_empty())
    }

    pub fn text(&self) -> String {
        let mut text = String::new();
        writeln!(text, "guard rings around the hv PMOS fingers of each N-well").unwrap();
        writeln!(
            text,
            "  a ring is closed where its Activ, its Metal1 over that Activ and its contacts under that Metal1 \
             each cut every way from the fingers to the outside"
        )
        .unwrap();
        writeln!(
            text,
            "  contacts count as closed where neighbours lie at most {} um apart, centre to centre, in x and in y",
            microns(CONTACT_PITCH)
        )
        .unwrap();
        writeln!(
            text,
            "  tie strips count as part of the n+ ring, and each row of fingers must lie in its own space inside it"
        )
        .unwrap();
        for finding in &self.findings {
            writeln!(text, "  {finding}").unwrap();
        }
        for (number, well) in self.wells.iter().enumerate() {
            writeln!(
                text,
                "N-well {} of {} um by {} um at ({}, {}) um: {} hv PMOS fingers in {} {}",
                number + 1,
                microns(well.bounds.width()),
                microns(well.bounds.height()),
                microns(well.bounds.x0),
                microns(well.bounds.y0),
                well.fingers,
                well.rows,
                if well.rows == 1 { "row" } else { "rows" }
            )
            .unwrap();
            if let Some(planned) = &well.planned {
                writeln!(text, "  fingers: {planned}").unwrap();
            }
            if well.findings.is_empty() {
                writeln!(
                    text,
                    "  n+ ring inside the well: closed in Activ, Metal1 and contacts around all {} fingers, \
                     with each of the {} rows in its own space",
                    well.fingers, well.rows
                )
                .unwrap();
                writeln!(
                    text,
                    "  p+ ring outside the well: closed in Activ, Metal1 and contacts around the well"
                )
                .unwrap();
            }
            for finding in &well.findings {
                writeln!(text, "  {finding}").unwrap();
            }
        }
        writeln!(text, "guard rings: {}", if self.passed() { "PASS" } else { "FAIL" }).unwrap();
        text
    }
}

/// True where the layout holds an hv PMOS gate, in a well or not.
pub fn holds_fingers(layout: &FlatLayout) -> bool {
    !Parts::new(layout).fingers.is_empty()
}

/// The well that covers the most planned fingers, the first of equals, or none where no well covers one.
fn most_covered(covered: &[usize]) -> Option<usize> {
    (0..covered.len())
        .filter(|&number| covered[number] > 0)
        .max_by_key(|&number| (covered[number], std::cmp::Reverse(number)))
}

/// Where the layout holds the pair: the whole layout where it is the pair's own cell, and
/// otherwise each placed instance of the pair's cell.
pub fn pair_frames(layout: &FlatLayout) -> Vec<Placement> {
    if layout.cell == PAIR_CELL {
        vec![Placement::IDENTITY]
    } else {
        layout.placements_of(PAIR_CELL)
    }
}

/// Checks that every N-well with hv PMOS fingers lies inside a closed p+ ring and holds a closed
/// n+ ring, whose tie strips give each row of fingers a space of its own. With the pair's
/// floorplan, the well of each placed pair must also hold every finger of M1 and M2 and every
/// dummy in its place, and the pair's own cell must hold no other well with fingers.
pub fn check_guard_rings(layout: &FlatLayout, plan: Option<&PlannedPair>) -> GuardReport {
    let parts = Parts::new(layout);
    let mut report = GuardReport {
        cell: layout.cell.clone(),
        wells: Vec::new(),
        findings: Vec::new(),
    };
    let frames = pair_frames(layout);
    let plan = match plan.filter(|_| !frames.is_empty()) {
        Some(Err(reason)) => {
            report.findings.push(format!(
                "the design's floorplan of the pair cannot be made, so the fingers were not compared with it ({reason})"
            ));
            None
        }
        Some(Ok(plan)) => Some(plan),
        None => None,
    };
    if parts.fingers.is_empty() {
        report
            .findings
            .push("the cell holds no hv PMOS finger, so there is no guard ring to check".into());
        return report;
    }

    let wells: Vec<Region> = parts.wells.iter().map(|rects| Region::new(rects.clone())).collect();
    let home = |rect: &Rect| wells.iter().position(|well| well.covers(rect));
    let crossed = |rect: &Rect| {
        home(rect)
            .is_none()
            .then(|| wells.iter().position(|well| !well.overlapping(rect).is_empty()))
            .flatten()
    };
    let mut findings: Vec<Vec<String>> = vec![Vec::new(); wells.len()];

    let mut fingers: Vec<Vec<Rect>> = vec![Vec::new(); wells.len()];
    for finger in &parts.fingers {
        match home(finger) {
            Some(well) => fingers[well].push(*finger),
            None => report.findings.push(format!(
                "the hv PMOS gate at {} lies outside every N-well",
                place(finger)
            )),
        }
    }
    let mut n_activ: Vec<Vec<Rect>> = vec![Vec::new(); wells.len()];
    for piece in &parts.n_activ {
        if let Some(well) = home(piece) {
            n_activ[well].push(*piece);
        } else if let Some(well) = crossed(piece) {
            findings[well].push(format!("n+ Activ at {} crosses the edge of the well", place(piece)));
        }
    }
    let mut p_outside = Vec::new();
    for piece in &parts.p_activ {
        if let Some(well) = crossed(piece) {
            findings[well].push(format!("p+ Activ at {} crosses the edge of the well", place(piece)));
        } else if home(piece).is_none() {
            p_outside.push(*piece);
        }
    }
    let p_layers = parts.ring_layers(&p_outside);

    // Each placed pair belongs to the well with fingers that covers most of its planned fingers.
    let mut pairs: Vec<Vec<Placement>> = vec![Vec::new(); wells.len()];
    if let Some(plan) = plan {
        for frame in &frames {
            let planned = placed_fingers(plan, frame);
            let covered: Vec<usize> = (0..wells.len())
                .map(|number| {
                    let inside = planned.iter().filter(|(_, _, rect)| wells[number].covers(rect));
                    if fingers[number].is_empty() {
                        0
                    } else {
                        inside.count()
                    }
                })
                .collect();
            match most_covered(&covered) {
                Some(number) => pairs[number].push(*frame),
                None => report.findings.push(format!(
                    "no N-well with hv PMOS fingers lies where the design's floorplan places the fingers{}",
                    frame_text(&[*frame])
                )),
            }
        }
    }

    for (number, well) in wells.iter().enumerate() {
        if fingers[number].is_empty() {
            continue;
        }
        let mut findings = std::mem::take(&mut findings[number]);
        let mut planned = None;
        if let (Some(plan), false) = (plan, pairs[number].is_empty()) {
            let placed: Vec<(String, usize, Rect)> = pairs[number]
                .iter()
                .flat_map(|frame| placed_fingers(plan, frame))
                .collect();
            let within = frame_text(&pairs[number]);
            findings.extend(compare_with_plan(&fingers[number], &placed, &within, &mut planned));
        }
        let axis = axis_of(&fingers[number], &parts.poly);
        let rows = match axis {
            Some(axis) => rows_of(&fingers[number], axis),
            None => {
                findings.push("the well holds both upright and lying fingers, so its rows are not known".into());
                vec![fingers[number].clone()]
            }
        };
        let spans: Vec<Rect> = rows.iter().filter_map(|row| bounds(row)).collect();
        for (layer, material) in parts.ring_layers(&n_activ[number]) {
            let what = format!("the n+ ring's {layer}");
            match enclose(&material, &rows) {
                Enclosure::Closed => {}
                Enclosure::Missing if layer == "Activ" => {
                    findings.push("no n+ Activ lies wholly inside the well, so the well has no n+ ring".into());
                    break;
                }
                Enclosure::Missing => findings.push(format!("the n+ ring has no {layer}")),
                Enclosure::Beyond => findings.push(format!("{what} does not reach around the fingers")),
                Enclosure::Open(point, side) => findings.push(open_text(&what, point, side, "a finger")),
                Enclosure::Shared(pairs) => {
                    for (first, second) in pairs {
                        findings.push(format!(
                            "rows {} and {} ({} and {}) share one space inside {what}, so no tie strip joined to \
                             the ring on both sides runs between them",
                            first + 1,
                            second + 1,
                            across(&spans[first], axis),
                            across(&spans[second], axis)
                        ));
                    }
                }
            }
        }
        for (layer, material) in &p_layers {
            let what = format!("the p+ ring's {layer}");
            match enclose(material, &[well.rects.clone()]) {
                Enclosure::Closed | Enclosure::Shared(_) => {}
                Enclosure::Missing if *layer == "Activ" => {
                    findings.push("no p+ Activ lies outside the N-wells, so the well has no p+ ring".into());
                    break;
                }
                Enclosure::Missing => findings.push(format!("the p+ ring has no {layer}")),
                Enclosure::Beyond => findings.push(format!("{what} does not reach around the well")),
                Enclosure::Open(point, side) => findings.push(open_text(&what, point, side, "the well")),
            }
        }
        report.wells.push(WellReport {
            bounds: bounds(&well.rects).expect("a well holds at least one rectangle"),
            fingers: fingers[number].len(),
            rows: rows.len(),
            planned,
            findings,
        });
    }
    if plan.is_some() && layout.cell == PAIR_CELL && report.wells.len() > 1 {
        report.findings.push(format!(
            "{} N-wells hold hv PMOS fingers, where the design's floorplan has one",
            report.wells.len()
        ));
    }
    report
}

fn open_text(what: &str, (x, y): (i64, i64), side: &str, target: &str) -> String {
    let gap = if what.ends_with("contacts") {
        format!("leave a gap of more than {} um", microns(CONTACT_PITCH))
    } else {
        "is open".to_string()
    };
    format!(
        "{what} {gap} on its {side} side near ({}, {}) um, where {target} reaches the outside",
        microns(x),
        microns(y)
    )
}

fn across(span: &Rect, axis: Option<Axis>) -> String {
    match axis {
        Some(Axis::Horizontal) => format!("x {} to {} um", microns(span.x0), microns(span.x1)),
        _ => format!("y {} to {} um", microns(span.y0), microns(span.y1)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A square frame of four rectangles of the given width around the origin, `half` from it.
    fn frame(half: i64, width: i64) -> Vec<Rect> {
        let outer = half + width;
        vec![
            Rect::new(-outer, -outer, outer, -half),
            Rect::new(-outer, half, outer, outer),
            Rect::new(-outer, -half, -half, half),
            Rect::new(half, -half, outer, half),
        ]
    }

    #[test]
    fn frame_encloses_its_inside() {
        let inside = vec![vec![Rect::new(-100, -100, 100, 100)]];
        assert_eq!(enclose(&frame(1_000, 300), &inside), Enclosure::Closed);
    }

    #[test]
    fn gap_of_one_nanometre_opens_the_frame() {
        let mut material = frame(1_000, 300);
        let north = material.remove(1);
        material.push(Rect::new(north.x0, north.y0, -1, north.y1));
        material.push(Rect::new(0, north.y0, north.x1, north.y1));
        let inside = vec![vec![Rect::new(-100, -100, 100, 100)]];
        match enclose(&material, &inside) {
            Enclosure::Open((x, y), side) => {
                assert_eq!(side, "north");
                assert!((-1..=0).contains(&x) && (1_000..=1_300).contains(&y), "({x}, {y})");
            }
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn corner_touch_alone_leaves_a_way_out() {
        // The north side ends where the east side starts, corner to corner.
        let material = vec![
            Rect::new(-1_300, -1_300, 1_300, -1_000),
            Rect::new(-1_300, 1_000, 1_000, 1_300),
            Rect::new(-1_300, -1_000, -1_000, 1_000),
            Rect::new(1_000, -1_000, 1_300, 1_000),
        ];
        let inside = vec![vec![Rect::new(-100, -100, 100, 100)]];
        assert!(matches!(enclose(&material, &inside), Enclosure::Open(_, _)));
    }

    #[test]
    fn tie_separates_rows_and_a_tie_short_of_one_side_does_not() {
        let mut material = frame(2_000, 300);
        let rows = vec![
            vec![Rect::new(-500, -1_500, 500, -500)],
            vec![Rect::new(-500, 500, 500, 1_500)],
        ];
        assert!(matches!(enclose(&material, &rows), Enclosure::Shared(_)));
        material.push(Rect::new(-2_000, -150, 1_999, 150));
        assert_eq!(enclose(&material, &rows), Enclosure::Shared(vec![(0, 1)]));
        material.pop();
        material.push(Rect::new(-2_000, -150, 2_000, 150));
        assert_eq!(enclose(&material, &rows), Enclosure::Closed);
    }

    #[test]
    fn no_material_and_material_beside_the_target_differ() {
        let inside = vec![vec![Rect::new(-100, -100, 100, 100)]];
        assert_eq!(enclose(&[], &inside), Enclosure::Missing);
        let beside = vec![Rect::new(5_000, 0, 6_000, 1_000)];
        assert_eq!(enclose(&beside, &inside), Enclosure::Beyond);
    }

    #[test]
    fn contacts_close_at_the_pitch_and_open_just_past_it() {
        // Contacts of 160 nm on a square path, grown to squares of the pitch as the check grows them.
        let chain = |step: i64| -> Vec<Rect> {
            let half = 10 * step;
            let mut centres = Vec::new();
            for index in -10..10 {
                let along = index * step;
                centres.extend([(along, -half), (half, along), (-along, half), (-half, -along)]);
            }
            centres
                .into_iter()
                .map(|(x, y)| Rect::centred(x, y, CONTACT_PITCH, CONTACT_PITCH))
                .collect()
        };
        let inside = vec![vec![Rect::new(-100, -100, 100, 100)]];
        assert_eq!(enclose(&chain(CONTACT_PITCH), &inside), Enclosure::Closed);
        assert!(matches!(
            enclose(&chain(CONTACT_PITCH + 5), &inside),
            Enclosure::Open(_, _)
        ));
    }

    #[test]
    fn pair_goes_to_the_well_covering_most_fingers_in_either_order() {
        assert_eq!(most_covered(&[3, 5]), Some(1));
        assert_eq!(most_covered(&[5, 3]), Some(0));
        assert_eq!(most_covered(&[4, 4]), Some(0));
        assert_eq!(most_covered(&[0, 1]), Some(1));
        assert_eq!(most_covered(&[0, 0]), None);
        assert_eq!(most_covered(&[]), None);
    }

    #[test]
    fn rows_gather_overlapping_fingers_in_either_order() {
        let low = Rect::new(0, 0, 400, 20_000);
        let beside = Rect::new(1_000, 0, 1_400, 20_000);
        let high = Rect::new(0, 21_000, 400, 41_000);
        for fingers in [vec![low, beside, high], vec![high, beside, low]] {
            let rows = rows_of(&fingers, Axis::Vertical);
            assert_eq!(rows.len(), 2);
            assert_eq!(rows[0].len(), 2);
            assert_eq!(rows[1], vec![high]);
        }
        let poly = Region::new(Vec::new());
        assert_eq!(axis_of(&[low, high], &poly), Some(Axis::Vertical));
        assert_eq!(axis_of(&[low, Rect::new(0, 0, 20_000, 400)], &poly), None);
    }

    #[test]
    fn poly_past_the_activ_sets_the_axis_of_a_short_finger() {
        // A finger 4 um long and 1.3 um wide, whose poly runs north and south, and the same
        // finger with its poly turned.
        let finger = Rect::new(0, 0, 4_000, 1_300);
        let upright = Region::new(vec![Rect::new(0, -400, 4_000, 1_700)]);
        let lying = Region::new(vec![Rect::new(-400, 0, 4_400, 1_300)]);
        assert_eq!(finger_axis(&finger, &upright), Axis::Vertical);
        assert_eq!(finger_axis(&finger, &lying), Axis::Horizontal);
        assert_eq!(finger_axis(&finger, &Region::new(Vec::new())), Axis::Horizontal);
        let beside = Rect::new(4_500, 0, 8_500, 1_300);
        let both = Region::new(vec![Rect::new(0, -400, 4_000, 1_700), Rect::new(4_000, 0, 8_900, 1_300)]);
        assert_eq!(axis_of(&[finger, beside], &both), None);
    }
}
