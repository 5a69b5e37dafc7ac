mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use sulgm::check::figures;
use sulgm::design::Design;
use sulgm::netlist::pseudo_subcircuit;
use sulgm::sizing::corners::{self, Corner};
use sulgm::sizing::loop_gain::{self, Complex};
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
/// The allowance of finding DR1 for the phase margin against the loop bench, in degrees.
const PHASE_MARGIN_TOLERANCE_DEG: f64 = 10.0;
/// The crossover against the loop bench. A lost factor of 2 in gm1 or Cc is far outside.
const CROSSOVER_TOLERANCE: f64 = 0.20;
/// A node capacitance against the sum of the printed device capacitances, which carry two decimals in fF.
const NODE_SUM_TOLERANCE: f64 = 0.001;
/// The feedback load on OUT against Cf in series with Ci and Cin by hand, which leaves out the
/// pseudoresistor pair's 1 fF beside Cf.
const FEEDBACK_LOAD_TOLERANCE: f64 = 0.05;
/// The open-loop gain at 10 Hz against the loop model, in dB. A lost factor of 2 is 6 dB.
const OPEN_LOOP_GAIN_TOLERANCE_DB: f64 = 2.0;
/// The closed-loop gain against the ac bench, in dB. A lost factor of 2 in Ci or Cf is 6 dB.
const GAIN_TOLERANCE_DB: f64 = 0.1;
/// fL against the ac bench's -3 dB point. A lost factor of 2 or of pi is far outside.
const LOW_CORNER_TOLERANCE: f64 = 0.30;
/// The closed reset path against an AC measurement of the same cell.
const RESET_TOLERANCE: f64 = 0.05;
/// The switch's step from its charge estimate against the settle bench. A lost half of the
/// channel charge or a lost overlap is far outside.
const SWITCH_STEP_TOLERANCE: f64 = 0.40;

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
                predict::predict_corner(&table, &design, &pseudo_subcircuit(&design), &folder.join(format!("predict_{}", corner.name))).unwrap()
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
    let text = common::bench_text(bench);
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
    // M1 sits in the pair cell below the op-amp.
    let device = |name: &str, flavour: &str, quantity: &str| format!("@n.xdut.xopamp.x{name}.nsg13_hv_{flavour}[{quantity}]");
    let cin = ["cgg", "cgsol", "cgdol"].map(|quantity| device("pair.xm1", "pmos", quantity)).join(" + ");
    let probe = format!(
        "let gm1_us = {}*1e6\nlet gm3_us = {}*1e6\nlet gm6_us = {}*1e6\nlet cin_pf = ({cin})*1e12\nlet vsd5_v = v(vdd) - v(xdut.xopamp.tail)\n\
         echo \"gm1_us = $&gm1_us\"\necho \"gm3_us = $&gm3_us\"\necho \"gm6_us = $&gm6_us\"\necho \"cin_pf = $&cin_pf\"\necho \"vsd5_v = $&vsd5_v\"\n",
        device("pair.xm1", "pmos", "gm"),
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

/// The loop bench joins the three cells with a Tian probe, so it runs on the whole netlist.
fn phase_margin_matches(label: &str, design: &Design, netlist: &Path) {
    for name in ["tt", "slow"] {
        let (corner, _) = built().corner(name);
        let table = Table::load(&built().folder.join("tables"), corner).unwrap();
        let run = built().folder.join(format!("{label}_predict_{name}"));
        let prediction = predict::predict_corner(&table, design, &pseudo_subcircuit(design), &run).unwrap();
        let printed = figures(&format!("{label}_loop_{name}"), &bench_deck("loop.sp", corner, netlist, ""));
        let simulated = figure(&printed, "pm_deg");
        let predicted = prediction.stability.crossing.phase_margin_deg;
        println!(
            "phase margin of {label} at {name}: predicted {predicted:.2} deg at {:.4e} Hz, loop bench {simulated:.2} deg at {:.4e} Hz",
            prediction.stability.crossing.frequency,
            figure(&printed, "crossover_hz")
        );
        assert!(
            (predicted - simulated).abs() <= PHASE_MARGIN_TOLERANCE_DEG,
            "phase margin of {label} at {name}: {predicted:.2} deg against {simulated:.2} deg"
        );
        assert_within(
            &format!("crossover of {label} at {name}"),
            prediction.stability.crossing.frequency,
            figure(&printed, "crossover_hz"),
            CROSSOVER_TOLERANCE,
        );
    }
}

#[test]
fn phase_margin_matches_the_loop_bench_at_tt_and_slow() {
    let design = Design::load(&root().join(common::DESIGN)).unwrap();
    phase_margin_matches("design", &design, &netlist());
}

#[test]
fn phase_margin_with_one_cc_unit_fewer_matches_the_loop_bench() {
    let mut design = Design::load(&root().join(common::DESIGN)).unwrap();
    design.compensation.cc_units -= 1;
    let folder = built().folder.join("fewer_cc");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("design.toml");
    std::fs::write(&path, toml::to_string(&design).unwrap()).unwrap();
    let spice_folder = folder.join("spice");
    let output = sulgm(&["netlist", "--design", path.to_str().unwrap(), "--out", spice_folder.to_str().unwrap()]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    phase_margin_matches("fewer_cc", &design, &spice_folder.join("preamp.spice"));
}

#[test]
fn closed_loop_gain_and_low_corner_match_the_ac_bench_at_tt() {
    let (corner, prediction) = built().corner("tt");
    let printed = figures("ac_tt", &bench_deck("ac.sp", corner, &netlist(), ""));
    for (frequency, name) in [(2.6e3, "gain_2k6_db"), (5e3, "gain_5k_db"), (8.2e3, "gain_8k2_db")] {
        let predicted = prediction.stability.gain_at(frequency).unwrap();
        let simulated = figure(&printed, name);
        println!("{name} at tt: predicted {predicted:.4} dB, ac bench {simulated:.4} dB");
        assert!((predicted - simulated).abs() <= GAIN_TOLERANCE_DB, "{name}: {predicted} dB against {simulated} dB");
    }
    assert!(!prediction.rinc.bound, "Rinc at tt is a bound, so fL cannot be compared there");
    assert_within("fL at tt", prediction.fl_hz, figure(&printed, "f_low_hz"), LOW_CORNER_TOLERANCE);
}

/// A second simulation of the closed reset path: the AC admittance of the cell at 1 Hz, where
/// the chain's capacitance carries nothing.
#[test]
fn reset_path_matches_an_ac_measurement_at_tt() {
    let (corner, prediction) = built().corner("tt");
    let deck = format!(
        "* reset path by AC\n{}\
         Vinm inm 0 {{vdd/2}}\nVacross out inm dc 0 ac 1\nVsupply vdd 0 {{vdd}}\nVground vss 0 0\nVrst rst 0 {{vdd}}\n\
         XPSEUDO inm out rst vdd vss preamp_pseudo\n.options gmin=1e-18 abstol=1e-18\n\
         .control\nset num_threads=1\nac lin 1 1 1\nlet reset_ohm = 1/mag(i(Vacross))\necho \"reset_ohm = $&reset_ohm\"\n.endc\n.end\n",
        header(corner, &netlist())
    );
    let printed = figures("reset_ac_tt", &deck);
    assert_within("reset path at tt", prediction.reset_ohm, figure(&printed, "reset_ohm"), RESET_TOLERANCE);
}

/// DR10: the zero of the closed reset path with Cf lies ten times or more below the crossover.
#[test]
fn reset_zero_lies_ten_times_below_the_crossover_at_every_corner() {
    for name in SPECIFICATION_CORNERS {
        let (_, prediction) = built().corner(name);
        let ratio = prediction.stability.crossing.frequency / prediction.reset_zero_hz();
        println!("{name}: reset path {:.2} Mohm, zero {:.2} kHz, crossover over zero {ratio:.1}", prediction.reset_ohm * 1e-6, prediction.reset_zero_hz() * 1e-3);
        assert!(ratio >= sulgm::sizing::reset::ZERO_SEPARATION, "{name}: the crossover lies only {ratio:.1} times above the zero");
    }
}

// COMMAND
/// What `sulgm predict` prints at the three corners. It is run once, since every run writes its
/// ngspice runs into the same folders below the tables.
fn predict_output() -> &'static str {
    static OUTPUT: OnceLock<String> = OnceLock::new();
    OUTPUT.get_or_init(|| {
        let tables = built().folder.join("tables");
        let mut arguments = vec!["predict", "--tables", tables.to_str().unwrap()];
        for name in SPECIFICATION_CORNERS {
            arguments.extend(["--corner", name]);
        }
        let output = sulgm(&arguments);
        let stdout = text(&output.stdout);
        assert!(output.status.success(), "{stdout}{}", text(&output.stderr));
        stdout
    })
}

#[test]
fn predict_prints_every_corner() {
    let stdout = predict_output();
    assert!(stdout.contains("\ncorner    idd_ua  gm1_us"), "{stdout}");
    assert!(stdout.contains("\ncorner    pm_deg  crossover_hz"), "{stdout}");
    assert!(stdout.contains("\ncorner    device   cgs_ff"), "{stdout}");
    assert!(stdout.contains("\ncorner    mirror_ff      c1_ff"), "{stdout}");
    assert!(stdout.contains("\ncorner    leak_a     subcircuit_a  rinc_ohm"), "{stdout}");
    // Six tables of a row each, the six devices of the loop and the node capacitances.
    for name in SPECIFICATION_CORNERS {
        assert_eq!(stdout.lines().filter(|line| line.starts_with(&format!("{name} "))).count(), 13, "{stdout}");
    }
    assert!(stdout.contains("\nlargest shift at slow\n"), "{stdout}");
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
    // M7 at another length than M8 breaks the bias family of DR4. No table holds 9.5 um, so M8
    // cannot have it.
    let start = design.find("[devices.m7]").unwrap();
    let mut changed = design.clone();
    let offset = changed[start..].find("length_um = ").unwrap();
    let end = start + offset + changed[start + offset..].find('\n').unwrap();
    changed.replace_range(start + offset..end, "length_um = 9.5");
    std::fs::write(&broken, changed).unwrap();
    let tables = built().folder.join("tables");
    let output = sulgm(&["predict", "--design", broken.to_str().unwrap(), "--tables", tables.to_str().unwrap(), "--corner", "tt"]);
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains("bias family"), "{stderr}");
}

/// The step that the reset switch leaves on OUT when RST falls, which the optimiser's settle
/// check holds at half the settle band, against the settle bench's fall_step_mv on the schematic.
/// The joined cells' deck runs there at every corner, while settle.sp, tightened for the extracted
/// block, stops at fast on the schematic.
#[test]
fn switch_step_matches_the_settle_bench_at_tt_and_fast() {
    for name in ["tt", "fast"] {
        let (corner, prediction) = built().corner(name);
        let table = Table::load(&built().folder.join("tables"), corner).unwrap();
        let design = Design::load(&root().join(common::DESIGN)).unwrap();
        let sweeps = sulgm::sizing::bias::Sweeps::new(&table);
        let predicted = sulgm::optimize::evaluate::switch_step(&sweeps, &design, &prediction.bias, prediction.network.cf).unwrap();
        let printed = figures(&format!("settle_{name}"), &bench_deck("settle_cells.sp", corner, &netlist(), ""));
        let simulated = figure(&printed, "fall_step_mv").abs() * 1e-3;
        assert_within(&format!("switch step at {name}"), predicted, simulated, SWITCH_STEP_TOLERANCE);
    }
}

/// The settle bench on the three cells joined runs the same circuit as the settle bench on the
/// top cell, so both print the same figures from the netlister's schematic. The joined cells take
/// the top cell's tighter tolerance here, so that both integrate alike.
#[test]
fn settle_on_the_joined_cells_equals_the_top_cell_at_tt() {
    let (corner, _) = built().corner("tt");
    let tolerance = ".options reltol=1e-5\n";
    assert!(common::bench_text("settle.sp").contains(tolerance));
    let top = figures("settle_top_tt", &bench_deck("settle.sp", corner, &netlist(), ""));
    let joined = bench_deck("settle_cells.sp", corner, &netlist(), "").replacen("\n.control", &format!("\n{tolerance}.control"), 1);
    let cells = figures("settle_cells_tt", &joined);
    assert_eq!(top.keys().collect::<Vec<_>>(), cells.keys().collect::<Vec<_>>());
    for (name, value) in &top {
        let joined = cells[name];
        println!("{name}: top cell {value}, joined cells {joined}");
        assert!((joined - value).abs() <= 1e-6 * value.abs().max(1.0), "{name}: {joined} against {value}");
    }
}

// NODE CAPACITANCES
/// The rows of one corner in a table of `sulgm predict` whose header starts with `header`, each
/// as its words after the corner.
fn printed_rows<'a>(stdout: &'a str, header: &str, corner: &str) -> Vec<Vec<&'a str>> {
    let start = stdout.find(header).unwrap_or_else(|| panic!("no table {header} in {stdout}"));
    stdout[start..]
        .lines()
        .skip(1)
        .take_while(|line| !line.trim().is_empty())
        .filter(|line| line.split_whitespace().next() == Some(corner))
        .map(|line| line.split_whitespace().skip(1).collect())
        .collect()
}

fn number(word: &str) -> f64 {
    word.parse().unwrap_or_else(|_| panic!("{word} is not a number"))
}

/// By hand from the printed device table at tt: the mirror node carries Cgs3, Cgs4, the drain
/// junctions of M1 and M3 and Cgd1, C1 carries Cgs6, the drain junctions of M2 and M4 and Cgd2,
/// and OUT the drain junctions of M6 and M7 and Cgd7. With CL it adds 10 pF, and Cf in series
/// with Ci and Cin as `sulgm netlist` and the input table print them.
#[test]
fn node_capacitances_add_up_from_the_printed_devices() {
    let stdout = predict_output();
    let devices = printed_rows(&stdout, "corner    device   cgs_ff", "tt");
    let device = |name: &str, column: usize| {
        let row = devices.iter().find(|row| row[0] == name).unwrap_or_else(|| panic!("no {name} in {stdout}"));
        number(row[column])
    };
    let (cgs, cgd, cdb) = (1, 2, 3);
    let nodes = printed_rows(&stdout, "corner    mirror_ff", "tt");
    assert_eq!(nodes.len(), 1, "{stdout}");
    let node: Vec<f64> = nodes[0].iter().map(|word| number(word)).collect();
    let [mirror, c1, cgd4, cgd6, _cc, out, out_loaded] = node[..] else {
        panic!("{stdout}");
    };

    for (name, printed, hand) in [
        ("mirror", mirror, device("M3", cgs) + device("M4", cgs) + device("M1", cdb) + device("M3", cdb) + device("M1", cgd)),
        ("C1", c1, device("M6", cgs) + device("M2", cdb) + device("M4", cdb) + device("M2", cgd)),
        ("Cgd4", cgd4, device("M4", cgd)),
        ("Cgd6", cgd6, device("M6", cgd)),
        ("OUT", out, device("M6", cdb) + device("M7", cdb) + device("M7", cgd)),
    ] {
        assert_adds_up(&format!("{name} at tt"), printed, hand, NODE_SUM_TOLERANCE);
    }

    let folder = built().folder.join("node_netlist");
    let netlist = sulgm(&["netlist", "--out", folder.join("spice").to_str().unwrap(), "--lvs", folder.join("lvs").to_str().unwrap()]);
    let netlist_stdout = text(&netlist.stdout);
    assert!(netlist.status.success(), "{netlist_stdout}{}", text(&netlist.stderr));
    let printed = figures::parse(&netlist_stdout).unwrap();
    let (ci, cf) = (figure(&printed, "ci_ff"), figure(&printed, "cf_ff"));
    let input = printed_rows(&stdout, "corner    idd_ua", "tt");
    let cin = number(input[0][4]) * 1e3 + sulgm::sizing::noise::INM_ROUTING * 1e15;
    let series = cf * (ci + cin) / (cf + ci + cin);
    let load = loop_gain::LOAD_CAPACITANCE * 1e15;
    assert_adds_up("feedback load on OUT at tt", out_loaded - out - load, series, FEEDBACK_LOAD_TOLERANCE);
}

fn assert_adds_up(name: &str, printed: f64, hand: f64, tolerance: f64) {
    let error = printed / hand - 1.0;
    println!("{name}: printed {printed:.2} fF, by hand {hand:.2} fF, {:+.2}%", error * 100.0);
    assert!(error.abs() <= tolerance, "{name}: printed {printed} fF against {hand} fF by hand");
}

// OPEN-LOOP BENCH
/// The four-node model's A = V(OUT)/V(VREF) under the bench's load: its unity crossing, 180 deg
/// plus its phase there, and its gain at 10 Hz in dB.
fn model_open_loop(prediction: &Prediction) -> (loop_gain::Crossing, f64) {
    let network = &prediction.network;
    let frequencies = loop_gain::sweep_frequencies();
    let gain: Vec<Complex> = frequencies.iter().map(|frequency| -network.opamp_gain(*frequency).unwrap()).collect();
    let crossing = loop_gain::crossing(&frequencies, &gain).unwrap();
    (crossing, 20.0 * network.opamp_gain(10.0).unwrap().magnitude().log10())
}

fn open_loop_figures(name: &str) -> BTreeMap<String, f64> {
    let (corner, _) = built().corner(name);
    figures(&format!("open_loop_{name}"), &bench_deck("open_loop.sp", corner, &netlist(), ""))
}

/// The hand estimate of the unity-gain frequency, which holds when A falls at 20 dB a decade
/// through 1. In our op-amp it crosses past the output pole, and C1 is near Cc.
#[test]
#[ignore = "listed miss: the op-amp's unity-gain frequency lies past its second pole, near a tenth of gm1/(2 pi Cc)"]
fn open_loop_unity_gain_frequency_matches_gm1_over_cc_at_tt() {
    let (_, prediction) = built().corner("tt");
    let printed = open_loop_figures("tt");
    let estimate = prediction.bias.gm1 / (2.0 * std::f64::consts::PI * prediction.network.cc);
    assert_within("unity-gain frequency at tt against gm1/(2 pi Cc)", estimate, figure(&printed, "ugf_hz"), SMALL_SIGNAL_TOLERANCE);
}

/// The loop model's A under the same load as a second calculation of the bench.
#[test]
fn open_loop_bench_matches_the_loop_model_at_tt_and_slow() {
    for name in ["tt", "slow"] {
        let (_, prediction) = built().corner(name);
        let printed = open_loop_figures(name);
        let (crossing, gain_db) = model_open_loop(prediction);
        let simulated_gain = figure(&printed, "gain_10_db");
        let simulated_margin = figure(&printed, "pm_open_deg");
        println!(
            "open loop at {name}: model {gain_db:.2} dB at 10 Hz, {:.2} deg at {:.4e} Hz, bench {simulated_gain:.2} dB, \
             {simulated_margin:.2} deg at {:.4e} Hz",
            crossing.phase_margin_deg,
            crossing.frequency,
            figure(&printed, "ugf_hz")
        );
        assert!(
            (gain_db - simulated_gain).abs() <= OPEN_LOOP_GAIN_TOLERANCE_DB,
            "gain at 10 Hz at {name}: {gain_db:.2} dB against {simulated_gain:.2} dB"
        );
        assert_within(&format!("unity-gain frequency at {name}"), crossing.frequency, figure(&printed, "ugf_hz"), SMALL_SIGNAL_TOLERANCE);
        assert!(
            (crossing.phase_margin_deg - simulated_margin).abs() <= PHASE_MARGIN_TOLERANCE_DEG,
            "open-loop margin at {name}: {:.2} deg against {simulated_margin:.2} deg",
            crossing.phase_margin_deg
        );
    }
}

// EXTRACTED OP-AMP
/// The figures that `signoff sim` prints on its line "BENCH CORNER: name=value, ...", and the
/// line that names the cells it simulated as schematics.
fn signoff_sim(bench: &str, corner: &str) -> (BTreeMap<String, f64>, String) {
    let output = std::process::Command::new("signoff")
        .args(["sim", "signoff/preamp.toml", bench, "--corner", corner])
        .current_dir(root())
        .output()
        .expect("signoff runs");
    let stdout = text(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", text(&output.stderr));
    let prefix = format!("{bench} {corner}: ");
    let line = stdout.lines().find_map(|line| line.strip_prefix(&prefix)).unwrap_or_else(|| panic!("no line {prefix} in {stdout}"));
    let mut printed = BTreeMap::new();
    for pair in line.split(", ") {
        let (name, value) = pair.split_once('=').unwrap_or_else(|| panic!("{pair} in {line}"));
        printed.insert(name.to_string(), number(value));
    }
    let cells = stdout.lines().find(|line| line.starts_with("Not a sign-off.")).unwrap_or_else(|| panic!("{stdout}"));
    (printed, cells.to_string())
}

/// Views as `make views` builds them, where signoff/preamp.toml looks for them.
fn build_views() {
    for arguments in [
        ["netlist", "--out", "build/spice", "--lvs", "build/lvs"],
        ["layout", "--gds", "build/gds", "--lef", "build/lef"],
    ] {
        let output = sulgm(&arguments);
        assert!(output.status.success(), "{}", text(&output.stderr));
    }
}

#[test]
fn phase_margin_matches_the_loop_bench_on_the_extracted_opamp_at_tt_and_slow() {
    build_views();
    for name in ["tt", "slow"] {
        let (_, prediction) = built().corner(name);
        let (printed, cells) = signoff_sim("loop", name);
        println!("{cells}");
        let schematic = cells
            .split(|character: char| !(character.is_ascii_alphanumeric() || character == '_'))
            .any(|word| word == "preamp_opamp");
        assert!(!schematic, "signoff simulated preamp_opamp as a schematic at {name}: {cells}");
        let simulated = figure(&printed, "pm_deg");
        let predicted = prediction.stability.crossing.phase_margin_deg;
        println!("phase margin at {name}: predicted {predicted:.2} deg, loop bench on the extracted op-amp {simulated:.2} deg");
        assert!(
            (predicted - simulated).abs() <= PHASE_MARGIN_TOLERANCE_DEG,
            "phase margin at {name} on the extracted op-amp: {predicted:.2} deg against {simulated:.2} deg"
        );
    }
}
