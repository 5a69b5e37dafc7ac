mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use sulgm::check::figures;
use sulgm::design::Design;
use sulgm::sizing::corners::{self, Corner};
use sulgm::sizing::predict::{self, Prediction};
use sulgm::sizing::tables::Table;
use sulgm::spice;

use common::{root, run_folder, sulgm, text};

const SPECIFICATION_CORNERS: [&str; 3] = ["tt", "slow", "fast"];
const CURRENT_TOLERANCE: f64 = 0.05;
const SMALL_SIGNAL_TOLERANCE: f64 = 0.30;
/// The allowance of finding DR12 for Cin from the tables.
const CAPACITANCE_TOLERANCE: f64 = 0.10;
const VOLTAGE_TOLERANCE: f64 = 0.01;

// SETUP
/// Tables of the three corners and the netlists of the default design, built once into one
/// folder for all tests of this file.
struct Built {
    folder: PathBuf,
    corners: Vec<Corner>,
    predictions: Vec<Prediction>,
}

fn built() -> &'static Built {
    static BUILT: OnceLock<Built> = OnceLock::new();
    BUILT.get_or_init(|| {
        let folder = run_folder("predictions");
        let tables = folder.join("tables");
        let mut arguments = vec!["tables", "--out", tables.to_str().unwrap()];
        for name in SPECIFICATION_CORNERS {
            arguments.extend(["--corner", name]);
        }
        let output = sulgm(&arguments);
        assert!(output.status.success(), "{}{}", text(&output.stdout), text(&output.stderr));
        let spice_folder = folder.join("spice");
        let output = sulgm(&["netlist", "--out", spice_folder.to_str().unwrap()]);
        assert!(output.status.success(), "{}", text(&output.stderr));

        let design = Design::load(&root().join(common::DESIGN)).unwrap();
        let all = corners::table_corners(&root().join(corners::LIMITS)).unwrap();
        let names: Vec<String> = SPECIFICATION_CORNERS.iter().map(|name| name.to_string()).collect();
        let corners = corners::select(&all, &names).unwrap();
        let predictions = corners
            .iter()
            .map(|corner| {
                let table = Table::load(&tables, corner).unwrap();
                predict::predict_corner(&table, &design, &folder.join(format!("pseudo_{}", corner.name))).unwrap()
            })
            .collect();
        Built {
            folder,
            corners,
            predictions,
        }
    })
}

impl Built {
    fn corner(&self, name: &str) -> (&Corner, &Prediction) {
        let index = self.corners.iter().position(|corner| corner.name == name).unwrap();
        (&self.corners[index], &self.predictions[index])
    }
}

// DECKS
/// What signoff puts before a bench: the corner's models, temperature and supply, and the cells.
fn header(corner: &Corner, netlist: &Path) -> String {
    format!(
        ".lib cornerMOShv.lib {}\n.lib cornerRES.lib res_{}\n.lib cornerCAP.lib cap_{}\n.temp {}\n.param vdd={}\n.include {}\n",
        corner.mos_library(),
        corner.res.as_deref().unwrap_or("typ"),
        corner.cap.as_deref().unwrap_or("typ"),
        corner.temp,
        corner.vdd,
        netlist.display()
    )
}

/// A bench of benches/ with the header after its title line and more lines before its .endc.
fn bench_deck(bench: &str, corner: &Corner, netlist: &Path, extra: &str) -> String {
    let text = std::fs::read_to_string(root().join("benches").join(bench)).unwrap();
    let (title, body) = text.split_once('\n').unwrap();
    assert_eq!(body.matches("\n.endc").count(), 1, "{bench} has one control block");
    let body = body.replace("\n.endc", &format!("\n{extra}.endc"));
    format!("{title}\n{}{body}", header(corner, netlist))
}

/// Runs a deck and reads every "name = number" line that it prints.
fn figures(name: &str, deck: &str) -> BTreeMap<String, f64> {
    let folder = built().folder.join(name);
    let log = spice::run(&folder, deck, |_| {}).unwrap_or_else(|error| panic!("{name}: {error}"));
    figures::parse(&log).unwrap_or_else(|error| panic!("{name}: {error}"))
}

fn figure(printed: &BTreeMap<String, f64>, name: &str) -> f64 {
    figures::figure(printed, name).unwrap_or_else(|error| panic!("{error} in {printed:?}"))
}

fn netlist() -> PathBuf {
    built().folder.join("spice/preamp.spice")
}

fn assert_within(name: &str, predicted: f64, simulated: f64, tolerance: f64) {
    let error = predicted / simulated - 1.0;
    println!("{name}: predicted {predicted:.4e}, ngspice {simulated:.4e}, {:+.2}%", error * 100.0);
    assert!(error.abs() <= tolerance, "{name} misses ngspice by {:.1}%", error * 100.0);
}

// COMPARISONS
#[test]
fn supply_current_matches_the_op_bench_at_every_corner() {
    for name in SPECIFICATION_CORNERS {
        let (corner, prediction) = built().corner(name);
        let printed = figures(&format!("op_{name}"), &bench_deck("op.sp", corner, &netlist(), ""));
        let simulated = figure(&printed, "idd_ua") * 1e-6;
        assert_within(&format!("supply current at {name}"), prediction.bias.supply_current, simulated, CURRENT_TOLERANCE);
    }
}

/// gm1 as the issue asks, and the other small-signal figures that `sulgm predict` prints. M5's
/// VSD is a difference of two nets, so it holds with the bench's ground on INM.
#[test]
fn small_signal_figures_match_the_schematic_op_point_at_tt_and_slow() {
    let device = |name: &str, flavour: &str, quantity: &str| format!("@n.xdut.xopamp.x{name}.nsg13_hv_{flavour}[{quantity}]");
    let cin = ["cgg", "cgsol", "cgdol"].map(|quantity| device("m1", "pmos", quantity)).join(" + ");
    let probe = format!(
        "let gm1_us = {}*1e6\nlet gm3_us = {}*1e6\nlet gm6_us = {}*1e6\nlet cin_pf = ({cin})*1e12\nlet vsd5_v = v(vdd) - v(xdut.xopamp.tail)\n\
         echo \"gm1_us = $&gm1_us\"\necho \"gm3_us = $&gm3_us\"\necho \"gm6_us = $&gm6_us\"\necho \"cin_pf = $&cin_pf\"\necho \"vsd5_v = $&vsd5_v\"\n",
        device("m1", "pmos", "gm"),
        device("m3", "nmos", "gm"),
        device("m6", "nmos", "gm")
    );
    for name in ["tt", "slow"] {
        let (corner, prediction) = built().corner(name);
        let bias = &prediction.bias;
        let printed = figures(&format!("small_signal_{name}"), &bench_deck("op.sp", corner, &netlist(), &probe));
        for (figure_name, predicted, scale, tolerance) in [
            ("gm1_us", bias.gm1, 1e-6, SMALL_SIGNAL_TOLERANCE),
            ("gm3_us", bias.gm3, 1e-6, SMALL_SIGNAL_TOLERANCE),
            ("gm6_us", bias.gm6, 1e-6, SMALL_SIGNAL_TOLERANCE),
            ("cin_pf", bias.cin, 1e-12, CAPACITANCE_TOLERANCE),
        ] {
            let simulated = figure(&printed, figure_name) * scale;
            assert_within(&format!("{figure_name} at {name}"), predicted, simulated, tolerance);
        }
        let vsd5 = figure(&printed, "vsd5_v");
        println!("M5's VSD at {name}: predicted {:.4} V, ngspice {vsd5:.4} V", bias.vsd5);
        assert!((bias.vsd5 - vsd5).abs() < VOLTAGE_TOLERANCE, "M5's VSD at {name}: {} V against {vsd5} V", bias.vsd5);
    }
}

#[test]
fn noise_matches_the_noise_bench_at_tt_and_slow() {
    for name in ["tt", "slow"] {
        let (corner, prediction) = built().corner(name);
        let printed = figures(&format!("noise_{name}"), &bench_deck("noise.sp", corner, &netlist(), ""));
        let noise = prediction.noise_at(3e3).unwrap();
        let simulated = figure(&printed, "vn_3k_nv") * 1e-9;
        assert_within(&format!("noise at 3 kHz at {name}"), noise.density(), simulated, SMALL_SIGNAL_TOLERANCE);
        let simulated = figure(&printed, "vn_3k_vref_nv") * 1e-9;
        assert_within(
            &format!("noise at 3 kHz with VREF's source at {name}"),
            noise.density_with_vref(),
            simulated,
            SMALL_SIGNAL_TOLERANCE,
        );
    }
}

// COMMAND
#[test]
fn predict_prints_every_corner() {
    let tables = built().folder.join("tables");
    let mut arguments = vec!["predict", "--tables", tables.to_str().unwrap()];
    for name in SPECIFICATION_CORNERS {
        arguments.extend(["--corner", name]);
    }
    let output = sulgm(&arguments);
    let stdout = text(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", text(&output.stderr));
    assert!(stdout.contains("\ncorner    idd_ua  gm1_us"), "{stdout}");
    for name in SPECIFICATION_CORNERS {
        assert_eq!(stdout.lines().filter(|line| line.starts_with(&format!("{name} "))).count(), 3, "{stdout}");
    }
    let (_, prediction) = built().corner("tt");
    let row = stdout.lines().find(|line| line.starts_with("tt ")).unwrap();
    let printed: f64 = row.split_whitespace().nth(1).unwrap().parse().unwrap();
    assert!((printed - prediction.bias.supply_current * 1e6).abs() < 0.01, "{row}");
}

#[test]
fn predict_without_tables_fails() {
    let folder = run_folder("predict_without_tables_fails");
    let output = sulgm(&["predict", "--tables", folder.to_str().unwrap(), "--corner", "tt"]);
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains("cannot read"), "{stderr}");
}

#[test]
fn predict_with_a_broken_design_fails() {
    let folder = run_folder("predict_with_a_broken_design_fails");
    let design = std::fs::read_to_string(root().join(common::DESIGN)).unwrap();
    let broken = folder.join("design.toml");
    // M7 at another length than M8 breaks the bias family of DR4.
    let start = design.find("[devices.m7]").unwrap();
    let mut changed = design.clone();
    let offset = changed[start..].find("length_um = 4.0").unwrap();
    changed.replace_range(start + offset..start + offset + 15, "length_um = 2.0");
    std::fs::write(&broken, changed).unwrap();
    let tables = built().folder.join("tables");
    let output = sulgm(&["predict", "--design", broken.to_str().unwrap(), "--tables", tables.to_str().unwrap(), "--corner", "tt"]);
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains("bias family"), "{stderr}");
}
