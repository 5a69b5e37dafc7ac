use std::collections::{HashMap, HashSet};
use std::fmt;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsStrans};

use crate::geometry::Rect;
use crate::kit::layers::{self, Layer, LABEL_DATATYPE};

#[derive(Debug)]
pub enum ReadError {
    Missing(String),
    Garbled(String, String),
    Unsupported(String),
}

impl fmt::Display for ReadError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            ReadError::Missing(path) => write!(formatter, "no GDS file at {path}"),
            ReadError::Garbled(path, reason) => write!(formatter, "{path} is not a readable GDS file: {reason}"),
            ReadError::Unsupported(reason) => write!(formatter, "cannot check this layout: {reason}"),
        }
    }
}

impl std::error::Error for ReadError {}

#[derive(Clone, Debug, PartialEq)]
pub struct FlatLabel {
    pub metal: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// The known layers of one cell and of every cell that it places, flattened into rectangles in
/// nanometres in the top cell's frame.
#[derive(Clone, Debug, Default)]
pub struct FlatLayout {
    pub cell: String,
    pub rects: HashMap<Layer, Vec<Rect>>,
    /// Labels of the top cell, which name its ports.
    pub labels: Vec<FlatLabel>,
    /// Labels of the placed cells, moved into the top cell's frame. They name the ports of those
    /// cells and not of the top cell, so they are kept apart.
    pub inner_labels: Vec<FlatLabel>,
    /// Every placed cell at every level.
    pub instances: Vec<Instance>,
}

/// One placed cell, in the top cell's frame.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub placement: Placement,
    /// The bounding box of the known layers of the placed cell and of every cell below it, or
    /// none where they hold no shape.
    pub extent: Option<Rect>,
}

impl FlatLayout {
    pub fn on(&self, layer: Layer) -> &[Rect] {
        self.rects.get(&layer).map(Vec::as_slice).unwrap_or(&[])
    }

    /// Where the layout places the named cell, once for each instance.
    pub fn placements_of(&self, name: &str) -> Vec<Placement> {
        self.instances
            .iter()
            .filter(|instance| instance.cell == name)
            .map(|instance| instance.placement)
            .collect()
    }

    /// What each instance of the named cell covers, where it holds any shape.
    pub fn extents_of(&self, name: &str) -> Vec<Rect> {
        self.instances
            .iter()
            .filter(|instance| instance.cell == name)
            .filter_map(|instance| instance.extent)
            .collect()
    }
}

/// A placement: reflection about the x axis, then rotation by quarter turns counter-clockwise,
/// then translation.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Placement {
    pub reflected: bool,
    pub quarter_turns: u8,
    pub dx: i64,
    pub dy: i64,
}

impl Placement {
    pub const IDENTITY: Placement = Placement {
        reflected: false,
        quarter_turns: 0,
        dx: 0,
        dy: 0,
    };

    pub fn shift(dx: i64, dy: i64) -> Placement {
        Placement {
            dx,
            dy,
            ..Placement::IDENTITY
        }
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let (x0, y0) = self.apply(rect.x0, rect.y0);
        let (x1, y1) = self.apply(rect.x1, rect.y1);
        Rect::new(x0, y0, x1, y1)
    }

    pub fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        let y = if self.reflected { -y } else { y };
        let (x, y) = match self.quarter_turns {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        (x + self.dx, y + self.dy)
    }

    /// This placement seen from the parent, for a child placed by `inner`.
    fn then(&self, inner: &Placement) -> Placement {
        let (dx, dy) = self.apply(inner.dx, inner.dy);
        let turns = if self.reflected {
            (self.quarter_turns + 4 - inner.quarter_turns) % 4
        } else {
            (self.quarter_turns + inner.quarter_turns) % 4
        };
        Placement {
            reflected: self.reflected != inner.reflected,
            quarter_turns: turns,
            dx,
            dy,
        }
    }
}

fn placement(strans: &Option<GdsStrans>, dx: i64, dy: i64, name: &str) -> Result<Placement, ReadError> {
    let Some(strans) = strans else {
        return Ok(Placement::shift(dx, dy));
    };
    if strans.mag.is_some_and(|mag| (mag - 1.0).abs() > 1e-9) {
        return Err(ReadError::Unsupported(format!("instance of {name} is magnified")));
    }
    if strans.abs_mag || strans.abs_angle {
        return Err(ReadError::Unsupported(format!(
            "instance of {name} uses absolute magnification or angle"
        )));
    }
    let angle = strans.angle.unwrap_or(0.0).rem_euclid(360.0);
    let turns = (angle / 90.0).round();
    if (angle - turns * 90.0).abs() > 1e-9 {
        return Err(ReadError::Unsupported(format!(
            "instance of {name} is turned by {angle} degrees"
        )));
    }
    Ok(Placement {
        reflected: strans.reflected,
        quarter_turns: (turns as u8) % 4,
        dx,
        dy,
    })
}

/// Reads a GDS file and flattens the named cell, or the only top cell when no name is given.
pub fn read(path: &Path, cell: Option<&str>) -> Result<FlatLayout, ReadError> {
    let name = path.display().to_string();
    if !path.is_file() {
        return Err(ReadError::Missing(name));
    }
    let library = GdsLibrary::load(path).map_err(|error| ReadError::Garbled(name.clone(), format!("{error:?}")))?;
    flatten(&library, cell, &name)
}

pub fn flatten(library: &GdsLibrary, cell: Option<&str>, name: &str) -> Result<FlatLayout, ReadError> {
    let scale = library.units.db_unit() / 1e-9;
    if (scale - scale.round()).abs() > 1e-6 || scale < 0.5 {
        return Err(ReadError::Unsupported(format!(
            "database unit of {} m is not a whole number of nanometres",
            library.units.db_unit()
        )));
    }
    let scale = scale.round() as i64;

    let mut structures: HashMap<&str, usize> = HashMap::new();
    for (index, structure) in library.structs.iter().enumerate() {
        if structures.insert(structure.name.as_str(), index).is_some() {
            return Err(ReadError::Garbled(
                name.into(),
                format!("two cells are named {}", structure.name),
            ));
        }
    }
    let top = match cell {
        Some(wanted) => wanted.to_string(),
        None => {
            let referenced: HashSet<&str> = library
                .structs
                .iter()
                .flat_map(|structure| structure.elems.iter())
                .filter_map(|element| match element {
                    GdsElement::GdsStructRef(reference) => Some(reference.name.as_str()),
                    GdsElement::GdsArrayRef(reference) => Some(reference.name.as_str()),
                    _ => None,
                })
                .collect();
            let tops: Vec<&str> = library
                .structs
                .iter()
                .map(|structure| structure.name.as_str())
                .filter(|structure| !referenced.contains(structure))
                .collect();
            match tops.as_slice() {
                [only] => only.to_string(),
                [] => return Err(ReadError::Garbled(name.into(), "no top cell".into())),
                many => {
                    return Err(ReadError::Unsupported(format!(
                        "{} top cells ({}); name one with --cell",
                        many.len(),
                        many.join(", ")
                    )))
                }
            }
        }
    };
    if !structures.contains_key(top.as_str()) {
        return Err(ReadError::Unsupported(format!("{name} has no cell named {top}")));
    }

    let mut flat = FlatLayout {
        cell: top.clone(),
        ..Default::default()
    };
    // Each entry carries the instances that hold it, whose extents its shapes widen.
    let mut stack = vec![(top, Placement::IDENTITY, 0usize, Vec::<usize>::new())];
    while let Some((structure_name, outer, depth, holders)) = stack.pop() {
        if depth > 64 {
            return Err(ReadError::Garbled(
                name.into(),
                "cell hierarchy deeper than 64 levels or cyclic".into(),
            ));
        }
        let structure = &library.structs[structures[structure_name.as_str()]];
        // Placed cells
        let mut place = |reference: &str, inner: Placement| -> Result<(), ReadError> {
            if !structures.contains_key(reference) {
                return Err(ReadError::Garbled(
                    name.into(),
                    format!("{structure_name} places a cell named {reference}, which the file does not hold"),
                ));
            }
            let placement = outer.then(&inner);
            let mut inner_holders = holders.clone();
            inner_holders.push(flat.instances.len());
            flat.instances.push(Instance {
                cell: reference.to_string(),
                placement,
                extent: None,
            });
            stack.push((reference.to_string(), placement, depth + 1, inner_holders));
            Ok(())
        };
        for element in &structure.elems {
            match element {
                GdsElement::GdsStructRef(reference) => {
                    let inner = placement(
                        &reference.strans,
                        reference.xy.x as i64 * scale,
                        reference.xy.y as i64 * scale,
                        &reference.name,
                    )?;
                    place(&reference.name, inner)?;
                }
                GdsElement::GdsArrayRef(reference) => {
                    if reference.cols < 1 || reference.rows < 1 {
                        return Err(ReadError::Garbled(
                            name.into(),
                            format!(
                                "an array of {} in {structure_name} has {} columns and {} rows",
                                reference.name, reference.cols, reference.rows
                            ),
                        ));
                    }
                    let [origin, column_end, row_end] = reference.xy.clone();
                    let (columns, rows) = (reference.cols as i64, reference.rows as i64);
                    for row in 0..rows {
                        for column in 0..columns {
                            let x = origin.x as i64
                                + (column_end.x as i64 - origin.x as i64) * column / columns
                                + (row_end.x as i64 - origin.x as i64) * row / rows;
                            let y = origin.y as i64
                                + (column_end.y as i64 - origin.y as i64) * column / columns
                                + (row_end.y as i64 - origin.y as i64) * row / rows;
                            let inner = placement(&reference.strans, x * scale, y * scale, &reference.name)?;
                            place(&reference.name, inner)?;
                        }
                    }
                }
                _ => {}
            }
        }
        // Own shapes and labels
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(boundary) => {
                    let Some(layer) = layers::by_number(boundary.layer, boundary.datatype) else {
                        continue;
                    };
                    let points: Vec<(i64, i64)> = boundary
                        .xy
                        .iter()
                        .map(|point| outer.apply(point.x as i64 * scale, point.y as i64 * scale))
                        .collect();
                    let rect = rectangle(&points).ok_or_else(|| {
                        ReadError::Unsupported(format!(
                            "a shape on {} in {structure_name} is not an axis-aligned rectangle",
                            layer.name
                        ))
                    })?;
                    for &holder in &holders {
                        let extent = &mut flat.instances[holder].extent;
                        *extent = Some(extent.map_or(rect, |known| known.union(&rect)));
                    }
                    flat.rects.entry(layer).or_default().push(rect);
                }
                GdsElement::GdsPath(path) => {
                    if layers::by_number(path.layer, path.datatype).is_some() {
                        return Err(ReadError::Unsupported(format!(
                            "a path on layer {}/{} in {structure_name}",
                            path.layer, path.datatype
                        )));
                    }
                }
                GdsElement::GdsTextElem(text) => {
                    if text.texttype != LABEL_DATATYPE {
                        continue;
                    }
                    let Some(metal) = layers::METALS.iter().copied().find(|metal| metal.layer == text.layer) else {
                        continue;
                    };
                    let (x, y) = outer.apply(text.xy.x as i64 * scale, text.xy.y as i64 * scale);
                    let label = FlatLabel {
                        metal,
                        text: text.string.clone(),
                        x,
                        y,
                    };
                    if depth == 0 {
                        flat.labels.push(label);
                    } else {
                        flat.inner_labels.push(label);
                    }
                }
                _ => {}
            }
        }
    }
    Ok(flat)
}

/// The rectangle that a closed or open list of four corners describes, if it is one.
fn rectangle(points: &[(i64, i64)]) -> Option<Rect> {
    let mut corners: Vec<(i64, i64)> = points.to_vec();
    if corners.len() == 5 && corners[0] == corners[4] {
        corners.pop();
    }
    if corners.len() != 4 {
        return None;
    }
    let xs: HashSet<i64> = corners.iter().map(|point| point.0).collect();
    let ys: HashSet<i64> = corners.iter().map(|point| point.1).collect();
    if xs.len() != 2 || ys.len() != 2 {
        return None;
    }
    for index in 0..4 {
        let (a, b) = (corners[index], corners[(index + 1) % 4]);
        if a.0 != b.0 && a.1 != b.1 {
            return None;
        }
    }
    let x0 = *xs.iter().min()?;
    let x1 = *xs.iter().max()?;
    let y0 = *ys.iter().min()?;
    let y1 = *ys.iter().max()?;
    Some(Rect::new(x0, y0, x1, y1))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rectangles_are_recognised_in_either_winding() {
        let clockwise = [(0, 0), (0, 10), (20, 10), (20, 0), (0, 0)];
        assert_eq!(rectangle(&clockwise), Some(Rect::new(0, 0, 20, 10)));
        let counter = [(0, 0), (20, 0), (20, 10), (0, 10)];
        assert_eq!(rectangle(&counter), Some(Rect::new(0, 0, 20, 10)));
    }

    #[test]
    fn other_polygons_are_refused() {
        let diagonal = [(0, 0), (20, 0), (20, 10), (0, 10)].map(|(x, y)| (x + y, y));
        assert_eq!(rectangle(&diagonal), None);
        let ell = [(0, 0), (20, 0), (20, 10), (10, 10), (10, 20), (0, 20), (0, 0)];
        assert_eq!(rectangle(&ell), None);
        let crossed = [(0, 0), (20, 10), (20, 0), (0, 10)];
        assert_eq!(rectangle(&crossed), None);
    }

    #[test]
    fn placements_compose() {
        let turn = Placement {
            reflected: false,
            quarter_turns: 1,
            dx: 100,
            dy: 0,
        };
        let mirror = Placement {
            reflected: true,
            quarter_turns: 0,
            dx: 0,
            dy: 50,
        };
        let both = turn.then(&mirror);
        for (x, y) in [(3, 7), (-5, 2)] {
            let (mx, my) = mirror.apply(x, y);
            assert_eq!(both.apply(x, y), turn.apply(mx, my));
        }
        let mirrored_turn = mirror.then(&turn);
        for (x, y) in [(3, 7), (-5, 2)] {
            let (tx, ty) = turn.apply(x, y);
            assert_eq!(mirrored_turn.apply(x, y), mirror.apply(tx, ty));
        }
    }

    #[test]
    fn placed_rectangles_keep_their_corners_ordered() {
        let rect = Rect::new(0, 0, 40, 10);
        let turned = Placement {
            reflected: false,
            quarter_turns: 1,
            dx: 7,
            dy: 3,
        };
        assert_eq!(turned.rect(&rect), Rect::new(-3, 3, 7, 43));
        let mirrored = Placement {
            reflected: true,
            ..Placement::shift(7, 3)
        };
        assert_eq!(mirrored.rect(&rect), Rect::new(7, -7, 47, 3));
        assert_eq!(Placement::IDENTITY.rect(&rect), rect);
    }
}
