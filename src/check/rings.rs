use std::collections::{BTreeMap, HashMap, HashSet};
use std::fmt::Write;

use crate::check::bins::BinIndex;
use crate::check::gds_read::FlatLayout;
use crate::check::guard::{self, GuardReport, PlannedPair};
use crate::check::units::place;
use crate::floorplan::array::{Floorplan, Role, CELL_NAME};
use crate::geometry::Rect;
use crate::kit::layers::{Layer, METAL4, METAL5, MIM, TOPMETAL1, TOPVIA1, VIA4, VMIM};
use crate::union_find::UnionFind;

// CONNECTIVITY
// MIM stands for the top plate. Each cut joins the two conductors that it overlaps.
const CONDUCTORS: [Layer; 4] = [METAL4, METAL5, MIM, TOPMETAL1];
const CUTS: [(Layer, Layer, Layer); 3] = [
    (VIA4, METAL4, METAL5),
    (VMIM, MIM, TOPMETAL1),
    (TOPVIA1, METAL5, TOPMETAL1),
];
const BIN: i64 = 5_000;

/// Shapes of the layout with a bin index for neighbour searches.
struct Shapes {
    items: Vec<(Layer, Rect)>,
    index: BinIndex,
}

impl Shapes {
    fn new(layout: &FlatLayout) -> Shapes {
        let mut items = Vec::new();
        for layer in CONDUCTORS.iter().chain(CUTS.iter().map(|(cut, _, _)| cut)) {
            for rect in layout.on(*layer) {
                items.push((*layer, *rect));
            }
        }
        let rects: Vec<Rect> = items.iter().map(|(_, rect)| *rect).collect();
        let index = BinIndex::new(&rects, BIN);
        Shapes { items, index }
    }

    fn near(&self, rect: &Rect) -> Vec<usize> {
        self.index.near(rect)
    }
}

/// Nets of the layout, named by the labels that lie on their metal.
pub struct Nets {
    shapes: Shapes,
    roots: Vec<usize>,
    names: HashMap<usize, Vec<String>>,
}

impl Nets {
    pub fn extract(layout: &FlatLayout) -> Result<Nets, String> {
        let shapes = Shapes::new(layout);
        let mut union = UnionFind::new(shapes.items.len());
        for (index, (layer, rect)) in shapes.items.iter().enumerate() {
            let cut = CUTS.iter().find(|(cut, _, _)| cut == layer);
            for other in shapes.near(rect) {
                if other <= index && cut.is_none() {
                    continue;
                }
                let (other_layer, other_rect) = &shapes.items[other];
                let joined = match cut {
                    Some((_, below, above)) => {
                        (other_layer == below || other_layer == above) && rect.overlaps(other_rect)
                    }
                    None => other_layer == layer && rect.touches(other_rect),
                };
                if joined {
                    union.join(index, other);
                }
            }
        }
        let roots: Vec<usize> = (0..shapes.items.len()).map(|index| union.find(index)).collect();

        // A placed cell's label names a net only where the top cell's labels leave it unnamed.
        // Labels on the lower metals name nets that these layers do not reach, so they are passed over.
        let mut names: HashMap<usize, Vec<String>> = HashMap::new();
        for (labels, placed) in [(&layout.labels, false), (&layout.inner_labels, true)] {
            let mut found: Vec<(usize, String)> = Vec::new();
            for label in labels.iter().filter(|label| CONDUCTORS.contains(&label.metal)) {
                let owner = shapes
                    .near(&Rect::new(label.x, label.y, label.x, label.y))
                    .into_iter()
                    .find(|&index| {
                        let (layer, rect) = &shapes.items[index];
                        *layer == label.metal && rect.contains_point(label.x, label.y)
                    })
                    .ok_or_else(|| {
                        format!(
                            "{}label {} at ({}, {}) nm lies on no {} shape",
                            if placed { "a placed cell's " } else { "" },
                            label.text,
                            label.x,
                            label.y,
                            label.metal.name
                        )
                    })?;
                found.push((roots[owner], label.text.clone()));
            }
            let named: HashSet<usize> = names.keys().copied().collect();
            for (root, text) in found {
                if named.contains(&root) {
                    continue;
                }
                let entry = names.entry(root).or_default();
                if !entry.contains(&text) {
                    entry.push(text);
                }
            }
        }
        Ok(Nets { shapes, roots, names })
    }

    pub fn name(&self, root: usize) -> String {
        match self.names.get(&root) {
            Some(names) => names.join("+"),
            None => format!("unnamed net {root}"),
        }
    }

    /// The net of the top plate of a MIM rectangle, and the nets of the Metal5 under it.
    fn plates(&self, mim: &Rect) -> (Option<usize>, Vec<usize>) {
        let mut top = None;
        let mut bottom = Vec::new();
        for index in self.shapes.near(mim) {
            let (layer, rect) = &self.shapes.items[index];
            if *layer == MIM && rect == mim {
                top = Some(self.roots[index]);
            }
            if *layer == METAL5 && rect.overlaps(mim) {
                bottom.push(self.roots[index]);
            }
        }
        bottom.sort_unstable();
        bottom.dedup();
        (top, bottom)
    }
}

// ARRAYS
#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub rect: Rect,
    pub top: String,
    pub bottom: String,
    pub dummy: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ArrayReport {
    pub rows: usize,
    pub columns: usize,
    pub pitch_x: i64,
    pub pitch_y: i64,
    pub active: usize,
    pub dummies: usize,
    /// Dummy sites compared with the design's floorplan, or none where the array has no floorplan.
    pub planned_dummies: Option<usize>,
    pub findings: Vec<String>,
}

/// The floorplan that the tiler drew for an array of square units of one side.
#[derive(Clone, Debug, PartialEq)]
pub struct PlannedArray {
    pub unit_side: i64,
    pub plan: Floorplan,
}

#[derive(Clone, Debug, PartialEq)]
pub struct RingReport {
    pub cell: String,
    pub arrays: Vec<ArrayReport>,
    pub findings: Vec<String>,
}

impl RingReport {
    pub fn passed(&self) -> bool {
        self.findings.is_empty() && !self.arrays.is_empty() && self.arrays.iter().all(|array| array.findings.is_empty())
    }

    pub fn text(&self) -> String {
        let mut text = String::new();
        for finding in &self.findings {
            writeln!(text, "  {finding}").unwrap();
        }
        for (index, array) in self.arrays.iter().enumerate() {
            writeln!(
                text,
                "capacitor array {}: {} rows by {} columns at {:.3} um by {:.3} um pitch, {} active units, {} dummies",
                index + 1,
                array.rows,
                array.columns,
                array.pitch_x as f64 / 1000.0,
                array.pitch_y as f64 / 1000.0,
                array.active,
                array.dummies
            )
            .unwrap();
            if array.findings.is_empty() {
                match array.planned_dummies {
                    Some(count) => writeln!(
                        text,
                        "  dummy sites: all {count} of the floorplan hold a unit with both plates on the ground net, \
                         ring included, and every Ci and Cf site holds an active unit"
                    ),
                    None => writeln!(
                        text,
                        "  dummy ring: complete, every ring unit has both plates on the ground net, \
                         inner sites not compared with a floorplan"
                    ),
                }
                .unwrap();
            }
            for finding in &array.findings {
                writeln!(text, "  {finding}").unwrap();
            }
        }
        writeln!(text, "dummy units: {}", if self.passed() { "PASS" } else { "FAIL" }).unwrap();
        text
    }
}

/// What `sulgm rings` found in one cell.
#[derive(Clone, Debug, PartialEq)]
pub struct CellReport {
    pub cell: String,
    pub holds_mim: bool,
    /// Where the cell places the array's cell, when the dummy check looks there alone.
    pub placed_arrays: Vec<Rect>,
    /// MIM units outside the placed arrays, which the dummy check leaves alone.
    pub units_outside: usize,
    pub arrays: Option<RingReport>,
    pub guard: Option<GuardReport>,
}

impl CellReport {
    pub fn passed(&self) -> bool {
        (self.arrays.is_some() || self.guard.is_some())
            && self.arrays.as_ref().is_none_or(RingReport::passed)
            && self.guard.as_ref().is_none_or(GuardReport::passed)
    }

    pub fn text(&self) -> String {
        let mut text = format!("cell {}\n", self.cell);
        if !self.placed_arrays.is_empty() {
            let places: Vec<String> = self.placed_arrays.iter().map(place).collect();
            writeln!(
                text,
                "dummy units: checked on the MIM units inside the {CELL_NAME} at {}",
                places.join(" and at ")
            )
            .unwrap();
            if self.units_outside > 0 {
                writeln!(
                    text,
                    "  {} MIM units outside {CELL_NAME} not checked, since they sit beside hv PMOS fingers, as the \
                     op-amp's Cc does, and such a row has no dummy ring",
                    self.units_outside
                )
                .unwrap();
            }
        }
        match &self.arrays {
            Some(arrays) => text.push_str(&arrays.text()),
            None if self.guard.is_some() && self.holds_mim => text.push_str(
                "dummy units: not checked, since the cell's MIM units sit beside hv PMOS fingers, as the op-amp's Cc \
                 does, and such a row has no dummy ring\n",
            ),
            None => text.push_str("dummy units: not checked, since the cell holds no MIM unit\n"),
        }
        match &self.guard {
            Some(guard) => text.push_str(&guard.text()),
            None => text.push_str("guard rings: not checked, since the cell holds no hv PMOS finger\n"),
        }
        writeln!(text, "rings: {}", if self.passed() { "PASS" } else { "FAIL" }).unwrap();
        text
    }
}

/// Checks the dummy rings of the capacitor array or of a cell that holds MIM units without hv
/// PMOS fingers, and the guard rings of a cell that holds hv PMOS fingers, is the input pair or
/// places it. The op-amp's Cc row is set by its value and not by a ratio, so in a cell of fingers
/// and MIM units the dummy check looks only inside each placed array's cell, and a cell without
/// one gets the guard check alone. A cell with neither gets both checks, so that both say what is
/// missing. The pair's floorplan is compared with the pair's own cell and with each placed pair,
/// moved to where it is placed.
pub fn check_cell(
    layout: &FlatLayout,
    ground: &str,
    planned: Option<&PlannedArray>,
    planned_pair: Option<&PlannedPair>,
) -> Result<CellReport, String> {
    let holds_mim = !layout.on(MIM).is_empty();
    let has_fingers = !guard::pair_frames(layout).is_empty() || guard::holds_fingers(layout);
    let has_arrays = layout.cell == CELL_NAME || (holds_mim && !has_fingers);
    let places_array = !has_arrays && has_fingers && !layout.placements_of(CELL_NAME).is_empty();
    let placed_arrays = if places_array {
        layout.extents_of(CELL_NAME)
    } else {
        Vec::new()
    };
    let arrays = if has_arrays || !has_fingers {
        Some(check_dummy_rings(layout, ground, planned, None)?)
    } else if places_array {
        Some(check_dummy_rings(layout, ground, planned, Some(&placed_arrays))?)
    } else {
        None
    };
    let units_outside = if places_array {
        layout
            .on(MIM)
            .iter()
            .filter(|mim| !placed_arrays.iter().any(|extent| extent.contains(mim)))
            .count()
    } else {
        0
    };
    let guard = (has_fingers || !has_arrays).then(|| guard::check_guard_rings(layout, planned_pair));
    Ok(CellReport {
        cell: layout.cell.clone(),
        holds_mim,
        placed_arrays,
        units_outside,
        arrays,
        guard,
    })
}

/// Checks that every array of MIM units has a complete ring of dummy units with both plates on `ground`.
/// An array of the planned unit size must also hold a dummy on every dummy site of its floorplan.
/// Units belong to one array where they lie closer than half a unit side to each other. With
/// `within`, only the units inside one of its areas are checked.
pub fn check_dummy_rings(
    layout: &FlatLayout,
    ground: &str,
    planned: Option<&PlannedArray>,
    within: Option<&[Rect]>,
) -> Result<RingReport, String> {
    let nets = Nets::extract(layout)?;
    let mut report = RingReport {
        cell: layout.cell.clone(),
        arrays: Vec::new(),
        findings: Vec::new(),
    };

    let mut units = Vec::new();
    let inside = |mim: &Rect| within.is_none_or(|areas| areas.iter().any(|area| area.contains(mim)));
    for mim in layout.on(MIM).iter().filter(|mim| inside(mim)) {
        let (top, bottom) = nets.plates(mim);
        let top = top.ok_or_else(|| format!("MIM shape at {mim:?} lost from its own net"))?;
        let top_name = nets.name(top);
        let bottom_name = match bottom.as_slice() {
            [] => "no Metal5".to_string(),
            [only] => nets.name(*only),
            many => many
                .iter()
                .map(|root| nets.name(*root))
                .collect::<Vec<_>>()
                .join(" and "),
        };
        let dummy = bottom.len() == 1
            && bottom[0] == top
            && nets
                .names
                .get(&top)
                .is_some_and(|names| names.iter().any(|name| name == ground));
        units.push(Unit {
            rect: *mim,
            top: top_name,
            bottom: bottom_name,
            dummy,
        });
    }
    if units.is_empty() {
        let finding = match within {
            Some(_) => format!("no MIM units inside the placed {CELL_NAME}, so there is no capacitor array to check"),
            None => "no MIM units, so there is no capacitor array to check".to_string(),
        };
        report.findings.push(finding);
        return Ok(report);
    }

    let mut planned_found = false;
    for members in clusters(&units) {
        let group: Vec<&Unit> = members.iter().map(|&index| &units[index]).collect();
        let plan = planned.filter(|planned| {
            group
                .iter()
                .all(|unit| unit.rect.width() == planned.unit_side && unit.rect.height() == planned.unit_side)
        });
        planned_found |= plan.is_some();
        report
            .arrays
            .push(check_array(&group, ground, plan.map(|planned| &planned.plan)));
    }
    if let Some(planned) = planned.filter(|_| !planned_found) {
        report.findings.push(format!(
            "no capacitor array of {:.3} um units, the unit of the design's floorplan",
            planned.unit_side as f64 / 1000.0
        ));
    }
    Ok(report)
}

fn clusters(units: &[Unit]) -> Vec<Vec<usize>> {
    let mut union = UnionFind::new(units.len());
    for (index, unit) in units.iter().enumerate() {
        let reach = unit.rect.width().min(unit.rect.height()) / 2;
        for (other_index, other) in units.iter().enumerate().skip(index + 1) {
            if unit.rect.grow(reach).touches(&other.rect) {
                union.join(index, other_index);
            }
        }
    }
    let mut groups: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for index in 0..units.len() {
        groups.entry(union.find(index)).or_default().push(index);
    }
    groups.into_values().collect()
}

/// Positions of one axis as grid indices, when they are evenly spaced.
fn grid_axis(positions: &[i64]) -> Result<(Vec<i64>, i64), String> {
    let mut values = positions.to_vec();
    values.sort_unstable();
    values.dedup();
    if values.len() < 2 {
        return Ok((values, 0));
    }
    let steps: Vec<i64> = values.windows(2).map(|pair| pair[1] - pair[0]).collect();
    let pitch = *steps.iter().min().unwrap();
    if let Some(odd) = steps.iter().find(|step| **step % pitch != 0) {
        return Err(format!(
            "units are not on one grid: a step of {odd} nm against a pitch of {pitch} nm"
        ));
    }
    let first = values[0];
    let last = *values.last().unwrap();
    Ok((
        (0..=(last - first) / pitch).map(|step| first + step * pitch).collect(),
        pitch,
    ))
}

fn check_array(group: &[&Unit], ground: &str, plan: Option<&Floorplan>) -> ArrayReport {
    let mut report = ArrayReport {
        rows: 0,
        columns: 0,
        pitch_x: 0,
        pitch_y: 0,
        active: group.iter().filter(|unit| !unit.dummy).count(),
        dummies: group.iter().filter(|unit| unit.dummy).count(),
        planned_dummies: None,
        findings: Vec::new(),
    };
    let size = (group[0].rect.width(), group[0].rect.height());
    if let Some(odd) = group
        .iter()
        .find(|unit| (unit.rect.width(), unit.rect.height()) != size)
    {
        report.findings.push(format!(
            "units of different sizes in one array: {} by {} nm at {:?} against {} by {} nm",
            odd.rect.width(),
            odd.rect.height(),
            odd.rect,
            size.0,
            size.1
        ));
        return report;
    }
    let xs: Vec<i64> = group.iter().map(|unit| unit.rect.x0).collect();
    let ys: Vec<i64> = group.iter().map(|unit| unit.rect.y0).collect();
    let ((columns, pitch_x), (rows, pitch_y)) = match (grid_axis(&xs), grid_axis(&ys)) {
        (Ok(x), Ok(y)) => (x, y),
        (Err(reason), _) | (_, Err(reason)) => {
            report.findings.push(reason);
            return report;
        }
    };
    report.rows = rows.len();
    report.columns = columns.len();
    report.pitch_x = pitch_x;
    report.pitch_y = pitch_y;
    if rows.len() < 3 || columns.len() < 3 {
        report.findings.push(format!(
            "a {} by {} array has no inner site, so a dummy ring cannot surround anything",
            rows.len(),
            columns.len()
        ));
        return report;
    }

    // The floorplan is compared site by site only where the grids agree. Otherwise the ring alone is checked.
    let plan = plan.filter(|plan| {
        let agrees = plan.side == rows.len() && plan.side == columns.len();
        if !agrees {
            report.findings.push(format!(
                "the array has {} rows by {} columns of sites where its floorplan has {} by {}, \
                 so only its outer ring is checked",
                rows.len(),
                columns.len(),
                plan.side,
                plan.side
            ));
        }
        agrees
    });
    report.planned_dummies = plan.map(|plan| plan.count(Role::Dummy));

    let mut sites: HashMap<(usize, usize), &Unit> = HashMap::new();
    for unit in group {
        let column = columns.iter().position(|x| *x == unit.rect.x0).unwrap();
        let row = rows.iter().position(|y| *y == unit.rect.y0).unwrap();
        sites.insert((row, column), unit);
    }
    for row in 0..rows.len() {
        for column in 0..columns.len() {
            let on_ring = row == 0 || column == 0 || row == rows.len() - 1 || column == columns.len() - 1;
            let role = match plan {
                Some(plan) => Some(plan.role(row, column)),
                None if on_ring => Some(Role::Dummy),
                None => None,
            };
            let Some(role) = role else {
                continue;
            };
            let kind = match role {
                Role::Dummy if on_ring => "ring",
                Role::Dummy => "dummy",
                Role::Ci => "Ci",
                Role::Cf => "Cf",
            };
            let place = format!(
                "{kind} site at row {row}, column {column} ({:.3}, {:.3}) um",
                columns[column] as f64 / 1000.0,
                rows[row] as f64 / 1000.0
            );
            match (role, sites.get(&(row, column))) {
                (Role::Dummy, None) => report.findings.push(format!("{place} has no dummy unit")),
                (Role::Dummy, Some(unit)) if !unit.dummy => report.findings.push(format!(
                    "{place} holds a unit with its top plate on {} and its bottom plate on {}, not both on {ground}",
                    unit.top, unit.bottom
                )),
                (Role::Dummy, Some(_)) => {}
                (_, None) => report.findings.push(format!("{place} has no unit")),
                (_, Some(unit)) if unit.dummy => report
                    .findings
                    .push(format!("{place} holds a dummy with both plates on {ground}")),
                _ => {}
            }
        }
    }
    if report.active == 0 {
        report
            .findings
            .push("the array has no active unit inside its ring".into());
    }
    report
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::gds_read::FlatLabel;
    use crate::kit::layers::METAL3;

    #[test]
    fn even_axis_gives_every_site() {
        let (sites, pitch) = grid_axis(&[0, 30, 10, 10, 20]).unwrap();
        assert_eq!(pitch, 10);
        assert_eq!(sites, vec![0, 10, 20, 30]);
    }

    #[test]
    fn gap_in_an_axis_keeps_the_site() {
        let (sites, pitch) = grid_axis(&[0, 10, 30]).unwrap();
        assert_eq!(pitch, 10);
        assert_eq!(sites.len(), 4);
    }

    #[test]
    fn uneven_axis_fails_in_either_order() {
        assert!(grid_axis(&[0, 10, 25]).is_err());
        assert!(grid_axis(&[25, 10, 0]).is_err());
        assert!(grid_axis(&[0, 15, 25]).is_err());
    }

    fn label(metal: Layer, text: &str, x: i64, y: i64) -> FlatLabel {
        FlatLabel {
            metal,
            text: text.into(),
            x,
            y,
        }
    }

    /// Bare MIM units of 6 um on an 8 um pitch: a 3 by 3 array at the origin and a row of 3 at y = 100 um.
    fn array_and_row() -> FlatLayout {
        let mut layout = FlatLayout {
            cell: "probe".into(),
            ..Default::default()
        };
        let mut units = Vec::new();
        for (row, column) in (0..3).flat_map(|row| (0..3).map(move |column| (row, column))) {
            units.push(Rect::square(column * 8_000, row * 8_000, 6_000));
        }
        for column in 0..3 {
            units.push(Rect::square(column * 8_000, 100_000, 6_000));
        }
        layout.rects.insert(MIM, units);
        layout
    }

    #[test]
    fn label_on_a_metal_below_the_array_is_passed_over() {
        let mut layout = array_and_row();
        layout.labels.push(label(METAL3, "VSS", 500_000, 500_000));
        layout.inner_labels.push(label(METAL3, "INM", -500_000, 0));
        assert!(Nets::extract(&layout).is_ok());
    }

    #[test]
    fn label_on_an_array_metal_without_a_shape_is_an_error() {
        for placed in [false, true] {
            let mut layout = array_and_row();
            let stray = label(TOPMETAL1, "VSS", 500_000, 500_000);
            if placed {
                layout.inner_labels.push(stray);
            } else {
                layout.labels.push(stray);
            }
            let error = Nets::extract(&layout).err().unwrap();
            assert!(error.contains("VSS at (500000, 500000) nm lies on no TopMetal1 shape"), "{error}");
        }
    }

    #[test]
    fn areas_keep_only_the_units_inside_them() {
        let layout = array_and_row();
        let all = check_dummy_rings(&layout, "VSS", None, None).unwrap();
        assert_eq!(all.arrays.len(), 2);

        let array = Rect::new(0, 0, 22_000, 22_000);
        let inside = check_dummy_rings(&layout, "VSS", None, Some(&[array])).unwrap();
        assert_eq!(inside.arrays.len(), 1);
        assert_eq!((inside.arrays[0].rows, inside.arrays[0].columns), (3, 3));

        // A unit that reaches 1 nm past the area is left out with its whole column.
        let short = Rect::new(0, 0, 21_999, 22_000);
        let cut = check_dummy_rings(&layout, "VSS", None, Some(&[short])).unwrap();
        assert_eq!((cut.arrays[0].rows, cut.arrays[0].columns), (3, 2));

        let empty = check_dummy_rings(&layout, "VSS", None, Some(&[Rect::new(0, 40_000, 22_000, 60_000)])).unwrap();
        assert!(empty.arrays.is_empty());
        assert_eq!(
            empty.findings,
            ["no MIM units inside the placed preamp_caps, so there is no capacitor array to check"]
        );
        assert!(!empty.passed());
    }

    #[test]
    fn union_find_joins_chains() {
        let mut union = UnionFind::new(5);
        union.join(0, 3);
        union.join(3, 4);
        assert_eq!(union.find(4), union.find(0));
        assert_ne!(union.find(1), union.find(0));
    }
}
