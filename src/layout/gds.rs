use std::collections::HashMap;
use std::path::Path;

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::geometry::Rect;
use crate::layout::geometry::Cell;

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

fn point(x: i64, y: i64) -> Result<GdsPoint, String> {
    let convert = |value: i64| i32::try_from(value).map_err(|_| format!("coordinate {value} nm is out of GDS range"));
    Ok(GdsPoint::new(convert(x)?, convert(y)?))
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement, String> {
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

/// One cell's struct: its shapes, its labels, then a reference for each instance.
fn structure(cell: &Cell) -> Result<GdsStruct, String> {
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
            xy: point(label.x, label.y)?,
            ..Default::default()
        }));
    }
    for instance in &cell.instances {
        structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: point(instance.dx, instance.dy)?,
            ..Default::default()
        }));
    }
    Ok(structure)
}

/// Every distinct cell under `cell` and then `cell` itself, each once, subcells before the cells
/// that place them. Two different cells of one name are refused.
fn cells_in_order<'a>(
    cell: &'a Cell,
    seen: &mut HashMap<&'a str, &'a Cell>,
    order: &mut Vec<&'a Cell>,
) -> Result<(), String> {
    if let Some(known) = seen.get(cell.name.as_str()) {
        if std::ptr::eq(*known, cell) || *known == cell {
            return Ok(());
        }
        return Err(format!("two different cells are named {}", cell.name));
    }
    seen.insert(&cell.name, cell);
    for instance in &cell.instances {
        cells_in_order(&instance.cell, seen, order)?;
    }
    order.push(cell);
    Ok(())
}

/// Builds a library of a cell and every cell that it places, in nanometre database units.
pub fn library(cell: &Cell) -> Result<GdsLibrary, String> {
    let mut order = Vec::new();
    cells_in_order(cell, &mut HashMap::new(), &mut order)?;
    let mut library = GdsLibrary::new(LIBRARY_NAME);
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    for cell in order {
        library.structs.push(structure(cell)?);
    }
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
    use std::sync::Arc;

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

    fn child(name: &str, width: i64) -> Arc<Cell> {
        let mut child = Cell::new(name);
        child.add(METAL5, Rect::new(0, 0, width, 500), "A");
        Arc::new(child)
    }

    fn names(library: &GdsLibrary) -> Vec<&str> {
        library.structs.iter().map(|structure| structure.name.as_str()).collect()
    }

    #[test]
    fn each_subcell_is_written_once_before_its_parents() {
        let leaf = child("leaf", 1_000);
        let mut middle = Cell::new("middle");
        middle.place(&leaf, 0, 0);
        middle.place(&leaf, 2_000, 0);
        let middle = Arc::new(middle);
        let mut top = Cell::new("top");
        top.place(&middle, 0, 0);
        top.place(&Arc::new((*middle).clone()), 0, 5_000);
        top.place(&leaf, -3_000, 0);
        let library = library(&top).unwrap();
        assert_eq!(names(&library), ["leaf", "middle", "top"]);
        let references = library.structs[2]
            .elems
            .iter()
            .filter(|element| matches!(element, GdsElement::GdsStructRef(_)))
            .count();
        assert_eq!(references, 3);
    }

    #[test]
    fn two_cells_of_one_name_are_refused_in_either_order() {
        for (first, second) in [(1_000, 1_001), (1_001, 1_000)] {
            let mut top = Cell::new("top");
            top.place(&child("leaf", first), 0, 0);
            top.place(&child("leaf", second), 0, 1_000);
            let error = library(&top).unwrap_err();
            assert!(error.contains("two different cells are named leaf"), "{error}");
        }
        let mut top = Cell::new("top");
        top.place(&child("top", 1_000), 0, 0);
        assert!(library(&top).is_err());
    }

    #[test]
    fn offset_past_the_gds_range_is_refused() {
        let mut top = Cell::new("top");
        top.place(&child("leaf", 1_000), i64::from(i32::MAX) + 1, 0);
        assert!(library(&top).unwrap_err().contains("out of GDS range"));
    }
}
