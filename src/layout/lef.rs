use std::path::Path;

use lef21::{
    LefDbuPerMicron, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry, LefUnits,
};
use rust_decimal::Decimal;

use crate::geometry::Rect;
use crate::kit::layers::{Layer, METALS};
use crate::layout::geometry::{Cell, Direction};

fn microns(nanometres: i64) -> Decimal {
    Decimal::new(nanometres, 3)
}

fn shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(microns(rect.x0), microns(rect.y0)),
        LefPoint::new(microns(rect.x1), microns(rect.y1)),
    ))
}

fn layer_geometries(layer: &Layer, rects: &[Rect]) -> LefLayerGeometries {
    let mut geometries = LefLayerGeometries::default();
    geometries.layer_name = layer.name.to_string();
    geometries.geometries = rects.iter().map(shape).collect();
    geometries
}

/// The cell's abstract: its own ports as pins, and every other piece of metal, its instances'
/// included, as an obstruction. Pin areas are cut out of the obstructions so that each point of
/// metal is described once.
pub fn library(cell: &Cell) -> Result<LefLibrary, String> {
    let bounds = cell
        .bounding_box()
        .ok_or_else(|| format!("cell {} is empty", cell.name))?;
    if (bounds.x0, bounds.y0) != (0, 0) {
        return Err(format!("cell {} does not start at the origin", cell.name));
    }

    let mut pins = Vec::new();
    for port in &cell.ports {
        let mut lef_port = LefPort::default();
        for layer in METALS {
            let rects: Vec<Rect> = port
                .shapes
                .iter()
                .filter(|(port_layer, _)| *port_layer == layer)
                .map(|(_, rect)| *rect)
                .collect();
            if !rects.is_empty() {
                lef_port.layers.push(layer_geometries(&layer, &rects));
            }
        }
        let mut pin = LefPin::default();
        pin.name = port.name.clone();
        pin.ports = vec![lef_port];
        let (direction, use_) = match port.direction {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Signal),
            Direction::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            Direction::Inout => (LefPinDirection::Inout, LefPinUse::Signal),
            Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        pin.direction = Some(direction);
        pin.use_ = Some(use_);
        pins.push(pin);
    }

    let metal = cell.flat_shapes();
    let mut obstructions = Vec::new();
    for layer in METALS {
        let cuts: Vec<Rect> = cell
            .ports
            .iter()
            .flat_map(|port| port.shapes.iter())
            .filter(|(port_layer, _)| *port_layer == layer)
            .map(|(_, rect)| *rect)
            .collect();
        let mut pieces: Vec<Rect> = metal
            .iter()
            .filter(|drawn| drawn.layer == layer)
            .map(|drawn| drawn.rect)
            .collect();
        for cut in &cuts {
            pieces = pieces.iter().flat_map(|piece| piece.subtract(cut)).collect();
        }
        if !pieces.is_empty() {
            obstructions.push(layer_geometries(&layer, &pieces));
        }
    }

    let mut block = LefMacro::new(cell.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(microns(0), microns(0))),
        orient: Default::default(),
    });
    block.origin = Some(LefPoint::new(microns(0), microns(0)));
    block.size = Some((microns(bounds.width()), microns(bounds.height())));
    block.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    block.pins = pins;
    block.obs = obstructions;

    let mut library = LefLibrary::new();
    library.version = Some(Decimal::new(58, 1));
    library.units = Some(LefUnits {
        database_microns: Some(LefDbuPerMicron::try_new(Decimal::new(1000, 0)).map_err(|error| format!("{error:?}"))?),
        ..Default::default()
    });
    library.macros.push(block);
    Ok(library)
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    let library = library(cell)?;
    library
        .save(path)
        .map_err(|error| format!("cannot write {}: {error:?}", path.display()))
}

#[cfg(test)]
mod tests {
    use std::sync::Arc;

    use super::*;
    use crate::kit::layers::{METAL4, METAL5};
    use crate::layout::geometry::Port;

    #[test]
    fn pins_are_cut_out_of_obstructions() {
        let mut cell = Cell::new("probe");
        cell.add(METAL5, Rect::new(0, 0, 10_000, 10_000), "A");
        cell.add(METAL4, Rect::new(0, 0, 1_000, 1_000), "B");
        cell.ports.push(Port {
            name: "A".into(),
            direction: Direction::Inout,
            shapes: vec![(METAL5, Rect::new(0, 0, 10_000, 2_000))],
        });
        let library = library(&cell).unwrap();
        let block = &library.macros[0];
        assert_eq!(block.pins.len(), 1);
        let metal5 = block.obs.iter().find(|layer| layer.layer_name == "Metal5").unwrap();
        assert_eq!(metal5.geometries.len(), 1);
        let text = library.to_string().unwrap();
        assert!(text.contains("MACRO probe"), "{text}");
        assert!(text.contains("SIZE 10.000 BY 10.000"), "{text}");
    }

    #[test]
    fn instance_metal_is_an_obstruction_and_sets_the_size() {
        let mut child = Cell::new("child");
        child.add(METAL4, Rect::new(0, 0, 2_000, 1_000), "A");
        child.ports.push(Port {
            name: "A".into(),
            direction: Direction::Inout,
            shapes: vec![(METAL4, Rect::new(0, 0, 2_000, 1_000))],
        });
        let child = Arc::new(child);
        let mut cell = Cell::new("parent");
        cell.add(METAL5, Rect::new(0, 0, 1_000, 1_000), "B");
        cell.ports.push(Port {
            name: "B".into(),
            direction: Direction::Input,
            shapes: vec![(METAL5, Rect::new(0, 0, 1_000, 1_000))],
        });
        cell.place(&child, 3_000, 4_000);
        cell.place(&child, 6_000, 4_000);
        let library = library(&cell).unwrap();
        let block = &library.macros[0];
        let pins: Vec<&str> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(pins, ["B"]);
        assert!(block.obs.iter().all(|layer| layer.layer_name != "Metal5"));
        let metal4 = block.obs.iter().find(|layer| layer.layer_name == "Metal4").unwrap();
        assert_eq!(metal4.geometries.len(), 2);
        let text = library.to_string().unwrap();
        assert!(text.contains("SIZE 8.000 BY 5.000"), "{text}");
        assert!(text.contains("RECT 6.000 4.000 8.000 5.000"), "{text}");
    }

    #[test]
    fn cell_off_the_origin_is_refused() {
        let mut cell = Cell::new("probe");
        cell.add(METAL5, Rect::new(100, 0, 10_000, 10_000), "A");
        assert!(library(&cell).is_err());
    }
}
