use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::sync::Mutex;

use indicatif::{MultiProgress, ProgressBar, ProgressStyle};

use clap::{Parser, Subcommand};

use sulgm::check::cuts::{self, RuleTable};
use sulgm::check::{gds_read, oxide, rings};
use sulgm::design::Design;
use sulgm::kit;
use sulgm::kit::layers::DRAWN_CUTS;
use sulgm::floorplan::array as floorplan_array;
use sulgm::floorplan::compensation as floorplan_compensation;
use sulgm::floorplan::pair::PairPlan;
use sulgm::layout::{gds, lef, pair, preamp};
use sulgm::netlist;
use sulgm::optimize::size;
use sulgm::sizing::{corners, example, input_pair, predict, pseudo, tables};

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
    /// Write the SPICE netlists of the preamplifier and its cells, and the LVS netlist of each cell with a layout
    Netlist {
        #[arg(long, default_value = "designs/preamp.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/spice")]
        out: PathBuf,
        /// Folder of the netlists for the kit's KLayout LVS
        #[arg(long, default_value = "build/lvs")]
        lvs: PathBuf,
    },
    /// Draw the capacitor array, the input pair, the op-amp and the pseudoresistor cell and write their GDS and LEF
    Layout {
        #[arg(long, default_value = "designs/preamp.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/lef")]
        lef: PathBuf,
    },
    /// Check the dummy units of every capacitor array against the design's floorplan, and the guard rings of every N-well with hv PMOS fingers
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
    /// Build the gm/ID, inversion-coefficient and noise tables of the hv devices from ngspice
    Tables {
        /// Limits file whose corners are tabulated, with tt at -40 C and 85 C added
        #[arg(long, default_value = corners::LIMITS)]
        limits: PathBuf,
        /// Corners to build, by default all of them
        #[arg(long = "corner")]
        corners: Vec<String>,
        #[arg(long, default_value = "build/tables")]
        out: PathBuf,
        /// ngspice runs at once, by default one for each corner up to the number of cores
        #[arg(long)]
        jobs: Option<usize>,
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
    /// Check that every Activ lies inside ThickGateOx by TGO.a or outside it by TGO.b, and none across its edge
    Oxide {
        #[arg(required = true)]
        gds: Vec<PathBuf>,
        /// Cell to check in every file, by default each file's only top cell
        #[arg(long)]
        cell: Option<String>,
    },
    /// Predict the supply current, gm1, the noise density, the phase margin and the reset path of the design at every corner
    Predict {
        #[arg(long, default_value = "designs/preamp.toml")]
        design: PathBuf,
        #[arg(long, default_value = corners::LIMITS)]
        limits: PathBuf,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        /// Corners to predict, by default all of those in the tables
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// An extracted preamp_pseudo for the pseudoresistor sweep and the reset path, in place of its schematic
        #[arg(long)]
        pseudo_netlist: Option<PathBuf>,
    },
    /// Size the preamplifier for least area with every binding row held at every corner, and write the design file
    Size {
        #[arg(long, default_value = corners::LIMITS)]
        limits: PathBuf,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        /// The parts that the search does not size
        #[arg(long, default_value = size::FIXED_PARTS)]
        fixed: PathBuf,
        #[arg(long, default_value = "designs/preamp.toml")]
        out: PathBuf,
        /// Folder of the pseudoresistor and reset path runs
        #[arg(long, default_value = "build/size")]
        runs: PathBuf,
        /// Leave out the trade against noise at 1 kHz and the NMOS-input comparison
        #[arg(long)]
        design_only: bool,
    },
    /// Sum the parasitic capacitance on each named net of an extracted netlist, with its share to every other net
    Parasitics {
        /// Extracted SPICE netlist, such as build/extracted/preamp_opamp.spice
        #[arg(long)]
        netlist: PathBuf,
        /// Nets by their exact names in the netlist, separated by commas
        #[arg(long, value_delimiter = ',', required = true)]
        nets: Vec<String>,
    },
    /// Recompute the thesis's worked example of the Miller op-amp and compare it with the thesis
    Example,
}

fn create_folder(folder: &Path) -> Result<(), String> {
    fs::create_dir_all(folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))
}

fn run(arguments: Arguments) -> Result<ExitCode, String> {
    match arguments.command {
        Command::Netlist { design, out, lvs } => {
            let design = Design::load(&design).map_err(|error| error.to_string())?;
            let caps = netlist::caps_subcircuit(&design.caps).map_err(|error| error.to_string())?;
            let whole = netlist::preamp_netlist(&design).map_err(|error| error.to_string())?;
            let lvs_netlists = netlist::lvs::netlists(&design).map_err(|error| error.to_string())?;
            create_folder(&out)?;
            create_folder(&lvs)?;
            for (cell, text) in [
                (netlist::TOP_CELL, whole),
                (netlist::OPAMP_CELL, netlist::opamp_subcircuit(&design).map_err(|error| error.to_string())?),
                (netlist::PAIR_CELL, netlist::pair_subcircuit(&design)),
                (floorplan_array::CELL_NAME, caps),
                (netlist::PSEUDO_CELL, netlist::pseudo_subcircuit(&design)),
            ] {
                let path = out.join(format!("{cell}.spice"));
                fs::write(&path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
                println!("wrote {}", path.display());
            }
            for (cell, text) in lvs_netlists {
                let path = lvs.join(format!("{cell}.cir"));
                fs::write(&path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
                println!("wrote {}", path.display());
            }
            let caps = &design.caps;
            let compensation = &design.compensation;
            println!("unit_ff = {:.3}", caps.unit_capacitance_ff());
            println!("ci_ff = {:.3}", caps.ci_ff());
            println!("cf_ff = {:.3}", caps.cf_ff());
            println!("ci_over_cf = {:.3}", caps.ci_ff() / caps.cf_ff());
            println!("cc_ff = {:.3}", compensation.cc_units as f64 * caps.unit_capacitance_ff());
            // The drawn Rz, whose every segment brings its own two heads.
            let segments = floorplan_compensation::segment_lengths(&design).map_err(|error| error.to_string())?;
            let rz_ohm: f64 = segments
                .iter()
                .map(|length| kit::rhigh_resistance_ohm(compensation.rz_width_um, *length as f64 / 1000.0))
                .sum();
            println!("rz_ohm = {rz_ohm:.1}");
            Ok(ExitCode::SUCCESS)
        }
        Command::Layout {
            design,
            gds: gds_folder,
            lef: lef_folder,
        } => {
            let design = Design::load(&design).map_err(|error| error.to_string())?;
            let parts = preamp::Cells::new(&design).map_err(|error| error.to_string())?;
            let cells = [
                (*parts.array).clone(),
                pair::draw_pair(&design).map_err(|error| error.to_string())?,
                (*parts.opamp).clone(),
                (*parts.pseudo).clone(),
                preamp::draw_with(&design, &parts).map_err(|error| error.to_string())?,
            ];
            create_folder(&gds_folder)?;
            create_folder(&lef_folder)?;
            for cell in &cells {
                let gds_path = gds_folder.join(format!("{}.gds", cell.name));
                let lef_path = lef_folder.join(format!("{}.lef", cell.name));
                gds::write(cell, &gds_path)?;
                lef::write(cell, &lef_path)?;
                let bounds = cell.bounding_box().ok_or(format!("{} came out empty", cell.name))?;
                println!("wrote {} and {}", gds_path.display(), lef_path.display());
                println!("{}.width_um = {:.3}", cell.name, bounds.width() as f64 / 1000.0);
                println!("{}.height_um = {:.3}", cell.name, bounds.height() as f64 / 1000.0);
                println!("{}.area_um2 = {:.1}", cell.name, bounds.area() as f64 / 1e6);
            }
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
                plan: floorplan_array::Floorplan::new(design.caps.cf_units, design.caps.ci_units)
                    .map_err(|error| error.to_string())?,
            };
            let layout = gds_read::read(&gds, cell.as_deref()).map_err(|error| error.to_string())?;
            let planned_pair = PairPlan::new(&design).map_err(|error| error.to_string());
            let report = rings::check_cell(&layout, &ground, Some(&planned), Some(&planned_pair))?;
            print!("{}", report.text());
            Ok(if report.passed() {
                ExitCode::SUCCESS
            } else {
                ExitCode::from(1)
            })
        }
        Command::Tables {
            limits,
            corners: names,
            out,
            jobs,
        } => build_tables(&limits, &names, &out, jobs),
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
        Command::Oxide { gds, cell } => {
            let (mut failed, mut unchecked) = (false, false);
            for path in &gds {
                println!("file {}", path.display());
                let checked = gds_read::read(path, cell.as_deref())
                    .map_err(|error| error.to_string())
                    .and_then(|layout| oxide::check_oxide(&layout));
                match checked {
                    Ok(report) => {
                        print!("{}", report.text());
                        failed |= !report.passed();
                    }
                    Err(message) => {
                        println!("not checked, since {message}");
                        eprintln!("sulgm: error: {message}");
                        unchecked = true;
                    }
                }
            }
            println!("oxide: {}", if failed || unchecked { "FAIL" } else { "PASS" });
            Ok(if unchecked {
                ExitCode::from(2)
            } else if failed {
                ExitCode::from(1)
            } else {
                ExitCode::SUCCESS
            })
        }
        Command::Predict {
            design,
            limits,
            tables: folder,
            corners: names,
            pseudo_netlist,
        } => {
            let design = Design::load(&design).map_err(|error| error.to_string())?;
            let chosen = corners::select(&corners::table_corners(&limits)?, &names)?;
            let (pseudo_cell, source) = match &pseudo_netlist {
                Some(path) => (pseudo::extracted_cell(path)?, path.display().to_string()),
                None => (netlist::pseudo_subcircuit(&design), "the schematic".to_string()),
            };
            let mut predictions = Vec::new();
            for corner in &chosen {
                let table = tables::Table::load(&folder, corner)?;
                let run = folder.join(format!("predict_{}", corner.name));
                predictions.push(predict::predict_corner(&table, &design, &pseudo_cell, &run)?);
            }
            println!("the pseudoresistor sweep and the reset path ran on preamp_pseudo from {source}");
            print!("{}", predict::report(&predictions));
            Ok(ExitCode::SUCCESS)
        }
        Command::Size {
            limits,
            tables,
            fixed,
            out,
            runs,
            design_only,
        } => {
            let inputs = size::Inputs {
                limits,
                tables,
                fixed,
                out,
                runs,
                progress: true,
                design_only,
            };
            print!("{}", size::run(&inputs)?);
            Ok(ExitCode::SUCCESS)
        }
        Command::Parasitics { netlist: path, nets } => {
            let capacitors = netlist::parasitics::read(&path)?;
            let nets: Vec<String> = nets.iter().map(|net| net.trim().to_string()).collect();
            let totals = netlist::parasitics::net_capacitances(&capacitors, &nets)?;
            print!("{}", netlist::parasitics::report(&path, &capacitors, &totals));
            Ok(ExitCode::SUCCESS)
        }
        Command::Example => {
            let worked = example::work(&example::INPUTS, &example::THESIS);
            print!("{}", worked.text());
            Ok(ExitCode::from(worked.exit_code()))
        }
    }
}

// TABLES
fn build_tables(limits: &Path, names: &[String], out: &Path, jobs: Option<usize>) -> Result<ExitCode, String> {
    let all = corners::table_corners(limits)?;
    let chosen = corners::select(&all, names)?;
    sulgm::spice::spiceinit().map_err(|error| error.to_string())?;
    for corner in &chosen {
        for path in [
            tables::table_path(out, &corner.name),
            tables::noise_path(out, &corner.name),
            tables::fit_path(out, &corner.name),
        ] {
            if path.exists() {
                fs::remove_file(&path).map_err(|error| format!("cannot remove {}: {error}", path.display()))?;
            }
        }
    }
    let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let jobs = jobs.unwrap_or(cores).clamp(1, chosen.len());
    println!(
        "{} corners, {} ngspice steps each, {jobs} runs at once",
        chosen.len(),
        tables::step_count()
    );

    let bars = MultiProgress::new();
    let style = ProgressStyle::with_template("{prefix:>8} [{bar:40}] {pos}/{len} {msg}")
        .map_err(|error| error.to_string())?
        .progress_chars("=> ");
    let queue = Mutex::new(chosen.iter().enumerate().collect::<Vec<_>>().into_iter());
    let results: Mutex<Vec<(usize, Result<tables::Table, String>)>> = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..jobs {
            scope.spawn(|| loop {
                let Some((index, corner)) = queue.lock().unwrap().next() else {
                    break;
                };
                let bar = bars.add(ProgressBar::new(tables::step_count() as u64));
                bar.set_style(style.clone());
                bar.set_prefix(corner.name.clone());
                let folder = out.join(format!("run_{}", corner.name));
                let result = tables::build(corner, &folder, |step| bar.set_position(step as u64))
                    .map_err(|error| format!("corner {}: {error}", corner.name));
                let outcome = if result.is_ok() { "done" } else { "failed" };
                bar.finish_with_message(outcome);
                // Without a terminal the bars are hidden, so a plain line reports the corner.
                if bars.is_hidden() {
                    println!("corner {}: {outcome}", corner.name);
                }
                results.lock().unwrap().push((index, result));
            });
        }
    });
    let mut results = results.into_inner().unwrap();
    results.sort_by_key(|(index, _)| *index);

    // A failed corner leaves every table unwritten, so that no stale set looks complete.
    let failures: Vec<&String> = results.iter().filter_map(|(_, result)| result.as_ref().err()).collect();
    if !failures.is_empty() {
        let text: Vec<String> = failures.iter().map(|failure| failure.to_string()).collect();
        return Err(format!("no table was written\n{}", text.join("\n")));
    }
    let built: Vec<tables::Table> = results.into_iter().filter_map(|(_, result)| result.ok()).collect();
    for table in &built {
        table.write(out)?;
    }

    // EKV FIT
    println!("\nEKV fit at VDS = {} V, VSB = 0, between IC 0.01 and 10", tables::FIT_VDS);
    println!("corner    flavour  l_um  is_na_per_square      n  rms_error  greatest_error");
    for table in &built {
        for fit in &table.fits {
            println!(
                "{:8}  {:7}  {:4}  {:16.2}  {:5.3}  {:8.2}%  {:13.2}%",
                table.corner.name,
                fit.flavour.label(),
                fit.length_um,
                fit.specific_current_per_square() * 1e9,
                fit.fit.slope_factor,
                fit.fit.rms_error * 100.0,
                fit.fit.greatest_error * 100.0
            );
        }
    }

    // INPUT PAIR
    let mut holds = true;
    for table in &built {
        let points = input_pair::compare(table)?;
        let areas = input_pair::budget_areas(table);
        holds &= input_pair::pmos_choice_holds(&areas);
        println!();
        print!("{}", input_pair::report(&table.corner.name, &points, &areas));
    }
    for table in &built {
        println!("wrote {}", tables::table_path(out, &table.corner.name).display());
    }
    Ok(if holds { ExitCode::SUCCESS } else { ExitCode::from(1) })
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
