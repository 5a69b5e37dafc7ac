use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use sulgm::check::cuts::{self, RuleTable};
use sulgm::check::{gds_read, rings};
use sulgm::design::Design;
use sulgm::kit::layers::DRAWN_CUTS;
use sulgm::layout::{array, gds, lef};
use sulgm::netlist;
use sulgm::sizing::example;

#[derive(Parser)]
#[command(
    name = "sulgm",
    about = "Sizes, draws and checks the hydrophone preamplifier on IHP SG13G2"
)]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the SPICE netlist of the capacitor array
    Netlist {
        #[arg(long, default_value = "designs/preamp.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/spice")]
        out: PathBuf,
    },
    /// Draw the capacitor array and write its GDS and LEF
    Layout {
        #[arg(long, default_value = "designs/preamp.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/lef")]
        lef: PathBuf,
    },
    /// Check the dummy units of every capacitor array in a GDS file against the design's floorplan
    Rings {
        gds: PathBuf,
        #[arg(long, default_value = "designs/preamp.toml")]
        design: PathBuf,
        /// Cell to check, by default the only top cell
        #[arg(long)]
        cell: Option<String>,
        /// Net that dummy units are tied to
        #[arg(long, default_value = "VSS")]
        ground: String,
    },
    /// Check that every cut lies inside its lower and upper metal with the kit's enclosures
    Cuts {
        gds: PathBuf,
        /// Cell to check, by default the only top cell
        #[arg(long)]
        cell: Option<String>,
        /// Rule table, by default the kit's sg13g2_tech_default.json under $PDK_ROOT
        #[arg(long)]
        rules: Option<PathBuf>,
        /// Cut layers to check, separated by commas, by default those the array tiler draws
        #[arg(long, value_delimiter = ',')]
        layers: Vec<String>,
    },
    /// Recompute the thesis's worked example of the Miller op-amp and compare it with the thesis
    Example,
}

fn create_folder(folder: &Path) -> Result<(), String> {
    fs::create_dir_all(folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))
}

fn run(arguments: Arguments) -> Result<ExitCode, String> {
    match arguments.command {
        Command::Netlist { design, out } => {
            let design = Design::load(&design).map_err(|error| error.to_string())?;
            let text = netlist::caps_subcircuit(&design.caps).map_err(|error| error.to_string())?;
            create_folder(&out)?;
            let path = out.join(format!("{}.spice", array::CELL_NAME));
            fs::write(&path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
            let caps = &design.caps;
            println!("wrote {}", path.display());
            println!("unit_ff = {:.3}", caps.unit_capacitance_ff());
            println!("ci_ff = {:.3}", caps.ci_ff());
            println!("cf_ff = {:.3}", caps.cf_ff());
            println!("ci_over_cf = {:.3}", caps.ci_ff() / caps.cf_ff());
            Ok(ExitCode::SUCCESS)
        }
        Command::Layout {
            design,
            gds: gds_folder,
            lef: lef_folder,
        } => {
            let design = Design::load(&design).map_err(|error| error.to_string())?;
            let cell = array::draw_array(&design.caps).map_err(|error| error.to_string())?;
            create_folder(&gds_folder)?;
            create_folder(&lef_folder)?;
            let gds_path = gds_folder.join(format!("{}.gds", cell.name));
            let lef_path = lef_folder.join(format!("{}.lef", cell.name));
            gds::write(&cell, &gds_path)?;
            lef::write(&cell, &lef_path)?;
            let bounds = cell.bounding_box().ok_or("the array came out empty")?;
            println!("wrote {} and {}", gds_path.display(), lef_path.display());
            println!("width_um = {:.3}", bounds.width() as f64 / 1000.0);
            println!("height_um = {:.3}", bounds.height() as f64 / 1000.0);
            println!("area_um2 = {:.1}", bounds.area() as f64 / 1e6);
            Ok(ExitCode::SUCCESS)
        }
        Command::Rings {
            gds,
            design,
            cell,
            ground,
        } => {
            let design = Design::load(&design).map_err(|error| error.to_string())?;
            let planned = rings::PlannedArray {
                unit_side: design.caps.unit_side_nm(),
                plan: array::Floorplan::new(design.caps.cf_units, design.caps.ci_units)
                    .map_err(|error| error.to_string())?,
            };
            let layout = gds_read::read(&gds, cell.as_deref()).map_err(|error| error.to_string())?;
            let report = rings::check_dummy_rings(&layout, &ground, Some(&planned))?;
            print!("{}", report.text());
            Ok(if report.passed() {
                ExitCode::SUCCESS
            } else {
                ExitCode::from(1)
            })
        }
        Command::Cuts {
            gds,
            cell,
            rules,
            layers,
        } => {
            let names: Vec<String> = if layers.is_empty() {
                DRAWN_CUTS.iter().map(|layer| layer.name.to_string()).collect()
            } else {
                layers
            };
            let mut checked = Vec::new();
            for name in &names {
                let rule = cuts::cut_rule(name.trim())?;
                if !checked.iter().any(|known: &&cuts::CutRule| known.cut == rule.cut) {
                    checked.push(rule);
                }
            }
            let rules = match rules {
                Some(path) => path,
                None => RuleTable::default_path()?,
            };
            let table = RuleTable::load(&rules)?;
            let layout = gds_read::read(&gds, cell.as_deref()).map_err(|error| error.to_string())?;
            let report = cuts::check_cuts(&layout, &checked, &table)?;
            print!("{}", report.text());
            Ok(if report.passed() {
                ExitCode::SUCCESS
            } else {
                ExitCode::from(1)
            })
        }
        Command::Example => {
            let worked = example::work(&example::INPUTS, &example::THESIS);
            print!("{}", worked.text());
            Ok(ExitCode::from(worked.exit_code()))
        }
    }
}

fn main() -> ExitCode {
    match run(Arguments::parse()) {
        Ok(code) => code,
        Err(message) => {
            eprintln!("sulgm: error: {message}");
            ExitCode::from(2)
        }
    }
}
