use std::path::PathBuf;
use std::process::ExitCode;

use sulgm::design::{Design, Mos};
use sulgm::floorplan::row_block::Block;
use sulgm::kit::layers::METAL3;
use sulgm::layout::{gds, row_block};

fn device<'a>(design: &'a Design, name: &str) -> &'a Mos {
    let devices = &design.devices;
    match name {
        "M3" | "M4" => &devices.m3,
        "M5" => &devices.m5,
        "M6" => &devices.m6,
        "M7" => &devices.m7,
        _ => &devices.m8,
    }
}

/// Writes each block's GDS with Metal3 labels on its terminals, which only a scratch sign-off
/// run needs since the op-amp labels its own ports, and a schematic of its devices.
fn run() -> Result<(), String> {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let [design, folder] = arguments.as_slice() else {
        return Err("usage: row_blocks DESIGN FOLDER".into());
    };
    let design = Design::load(&PathBuf::from(design)).map_err(|error| error.to_string())?;
    let folder = PathBuf::from(folder);
    std::fs::create_dir_all(&folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))?;
    for block in Block::ALL {
        let (mut cell, terminals) = row_block::draw(block, &design).map_err(|error| error.to_string())?;
        for terminal in &terminals {
            let (x, y) = terminal.rect.centre();
            cell.label(METAL3, &terminal.net, x, y);
        }
        let name = block.cell_name();
        gds::write(&cell, &folder.join(format!("{name}.gds")))?;
        let mut text = format!(".subckt {name} {}\n", block.ports().join(" "));
        for (instance, terminals) in block.devices() {
            let mos = device(&design, instance);
            let model = block.flavour().device();
            text += &format!(
                "X{instance} {} {model} w={}u l={}u ng={}\n",
                terminals.join(" "),
                (mos.width_um() * 1e6).round() / 1e6,
                mos.length_um,
                mos.fingers
            );
        }
        text += &format!(".ends {name}\n");
        std::fs::write(folder.join(format!("{name}.spice")), text).map_err(|error| error.to_string())?;
        let bounds = cell.bounding_box().ok_or("empty block")?;
        println!(
            "{name}: {:.3} um by {:.3} um, terminals {}",
            bounds.width() as f64 / 1000.0,
            bounds.height() as f64 / 1000.0,
            terminals
                .iter()
                .map(|terminal| format!(
                    "{} ({:.3}, {:.3})-({:.3}, {:.3})",
                    terminal.net,
                    terminal.rect.x0 as f64 / 1000.0,
                    terminal.rect.y0 as f64 / 1000.0,
                    terminal.rect.x1 as f64 / 1000.0,
                    terminal.rect.y1 as f64 / 1000.0
                ))
                .collect::<Vec<_>>()
                .join(", ")
        );
    }
    Ok(())
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("row_blocks: {error}");
            ExitCode::FAILURE
        }
    }
}
