use crate::geometry::*;
use lef21::*;
use rust_decimal::prelude::ToPrimitive;
use std::collections::BTreeMap;

fn decimal(nanometres: i64) -> LefDecimal {
    LefDecimal::new(nanometres, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(decimal(r.x0), decimal(r.y0)), LefPoint::new(decimal(r.x1), decimal(r.y1))))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: name.into(), geometries: rects.iter().map(rect).collect(), ..Default::default() }
}

/// A block macro: each port's labelled Metal2 as its pin, every other piece of
/// metal under an obstruction. Metal1, and Metal3 and above where drawn, are blocked over the whole cell.
pub fn write(drawing: &Drawing, outline: Rect, ports: &BTreeMap<String, Rect>) -> Result<String, String> {
    write_on(drawing, outline, ports, METAL2)
}

/// The same with the pins of `upper` on Metal3 and the rest on Metal2.
pub fn write_mixed(drawing: &Drawing, outline: Rect, ports: &BTreeMap<String, Rect>, upper: &[String]) -> Result<String, String> {
    let layers: BTreeMap<String, Layer> = ports.keys().map(|net| (net.clone(), if upper.contains(net) { METAL3 } else { METAL2 })).collect();
    write_layers(drawing, outline, ports, &layers)
}

const METALS: [(Layer, &str); 6] = [(METAL1, "Metal1"), (METAL2, "Metal2"), (METAL3, "Metal3"), (METAL4, "Metal4"), (METAL5, "Metal5"), (TOPMETAL1, "TopMetal1")];

/// The same with the pins on another metal. The metal of the pins keeps its other pieces as
/// obstructions, the metals below it are blocked whole, and those above it wherever drawn.
pub fn write_on(drawing: &Drawing, outline: Rect, ports: &BTreeMap<String, Rect>, pin_layer: Layer) -> Result<String, String> {
    let layers: BTreeMap<String, Layer> = ports.keys().map(|net| (net.clone(), pin_layer)).collect();
    write_layers(drawing, outline, ports, &layers)
}

/// Each pin on its own metal. The metals of the pins keep their other pieces as obstructions,
/// the metals below the lowest are blocked whole, and those above the highest wherever drawn.
fn write_layers(drawing: &Drawing, outline: Rect, ports: &BTreeMap<String, Rect>, layers: &BTreeMap<String, Layer>) -> Result<String, String> {
    let index_of = |layer: Layer| METALS.iter().position(|(metal, _)| *metal == layer).ok_or("pins on a layer that is no metal");
    let mut pin_indices = Vec::new();
    for net in ports.keys() {
        pin_indices.push(index_of(*layers.get(net).ok_or_else(|| format!("no metal for the pin {net}"))?)?);
    }
    let lowest = pin_indices.iter().copied().min().unwrap_or(1);
    let highest = pin_indices.iter().copied().max().unwrap_or(1);
    let mut cell = LefMacro::new(drawing.name.clone());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    cell.size = Some((decimal(outline.width()), decimal(outline.height())));
    cell.foreign = Some(LefForeign { cell_name: drawing.name.clone(), pt: Some(LefPoint::new(decimal(0), decimal(0))), orient: Default::default() });
    cell.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);

    // PINS
    for (name, shape) in ports {
        let use_ = match name.as_str() {
            "vdd" => LefPinUse::Power,
            "vss" => LefPinUse::Ground,
            _ => LefPinUse::Signal,
        };
        cell.pins.push(LefPin {
            name: name.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            shape: None,
            ports: vec![LefPort { class: None, layers: vec![layer(METALS[index_of(layers[name])?].1, &[*shape])] }],
            ..Default::default()
        });
    }

    // OBSTRUCTIONS
    let pinned: Vec<&Rect> = ports.values().collect();
    for (index, (metal, name)) in METALS.iter().enumerate() {
        if index < lowest {
            cell.obs.push(layer(name, &[outline]));
        } else if index <= highest {
            let others: Vec<Rect> = drawing.on(*metal).map(|s| s.rect).filter(|r| !pinned.contains(&r)).collect();
            if !others.is_empty() {
                cell.obs.push(layer(name, &others));
            }
        } else if drawing.on(*metal).next().is_some() {
            cell.obs.push(layer(name, &[outline]));
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.units = Some(LefUnits { database_microns: Some(LefDbuPerMicron::try_new(LefDecimal::from(1000)).map_err(|e| format!("{e:?}"))?), ..Default::default() });
    library.macros.push(cell);
    let text = library.to_string().map_err(|error| format!("{}: LEF not written: {error:?}", drawing.name))?;

    // lef21 0.2.0 ends the MACRO line with a semicolon, which LEF readers,
    // its own among them, refuse. The line is written without it.
    let wrong = format!("MACRO {} ; ", drawing.name);
    Ok(text.lines().map(|line| if line.trim_end() == wrong.trim_end() { format!("MACRO {}", drawing.name) } else { line.trim_end().to_string() }).collect::<Vec<_>>().join("\n") + "\n")
}

/// Pins of a LEF read back, as (name, layer, rectangle in nm).
pub fn read_pins(path: &std::path::Path) -> Result<Vec<(String, String, Rect)>, String> {
    let library = LefLibrary::open(path).map_err(|error| format!("{}: LEF not read: {error:?}", path.display()))?;
    let mut pins = Vec::new();
    for cell in &library.macros {
        for pin in &cell.pins {
            for port in &pin.ports {
                for geometries in &port.layers {
                    for geometry in &geometries.geometries {
                        if let LefGeometry::Shape(LefShape::Rect(a, b)) = geometry {
                            let nm = |d: &LefDecimal| (*d * LefDecimal::from(1000)).round().to_i64().unwrap_or(i64::MAX);
                            pins.push((pin.name.clone(), geometries.layer_name.clone(), Rect::new(nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y))));
                        }
                    }
                }
            }
        }
    }
    Ok(pins)
}
