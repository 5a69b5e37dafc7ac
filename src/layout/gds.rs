use std::path::Path;

use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::layout::geometry::{Cell, Rect};

pub const LIBRARY_NAME: &str = "sulgm";

// Fixed dates keep the GDS byte for byte the same between builds of one design.
fn fixed_dates() -> GdsDateTimes {
    let epoch = NaiveDate::from_ymd_opt(1970, 1, 1)
        .unwrap()
        .and_hms_opt(0, 0, 0)
        .unwrap();
    GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    }
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement, String> {
    let point = |x: i64, y: i64| -> Result<GdsPoint, String> {
        let convert =
            |value: i64| i32::try_from(value).map_err(|_| format!("coordinate {value} nm is out of GDS range"));
        Ok(GdsPoint::new(convert(x)?, convert(y)?))
    };
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: vec![
            point(rect.x0, rect.y0)?,
            point(rect.x1, rect.y0)?,
            point(rect.x1, rect.y1)?,
            point(rect.x0, rect.y1)?,
            point(rect.x0, rect.y0)?,
        ],
        ..Default::default()
    }))
}

/// Builds a library of one flat cell, in nanometre database units.
pub fn library(cell: &Cell) -> Result<GdsLibrary, String> {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();
    for shape in &cell.shapes {
        structure
            .elems
            .push(boundary(shape.layer.layer, shape.layer.datatype, &shape.rect)?);
    }
    for label in &cell.labels {
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.layer,
            texttype: label.layer.datatype,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(LIBRARY_NAME);
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    Ok(library)
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    let library = library(cell)?;
    library
        .save(path)
        .map_err(|error| format!("cannot write {}: {error}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::layers::METAL5;

    #[test]
    fn round_trip_keeps_shapes_and_labels() {
        let mut cell = Cell::new("probe");
        cell.add(METAL5, Rect::new(0, 0, 1000, 2000), "A");
        cell.label(METAL5, "A", 500, 1000);
        let library = library(&cell).unwrap();
        let mut bytes = Vec::new();
        library.write(&mut bytes).unwrap();
        let again = GdsLibrary::from_bytes(bytes.clone()).unwrap();
        assert_eq!(again.structs[0].elems.len(), 2);
        let mut second = Vec::new();
        library.write(&mut second).unwrap();
        assert_eq!(bytes, second);
    }
}
