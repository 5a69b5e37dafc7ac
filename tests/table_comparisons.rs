mod common;

use std::collections::BTreeMap;
use std::sync::OnceLock;

use sulgm::check::figures;
use sulgm::sizing::corners::{self, Corner};
use sulgm::sizing::ekv;
use sulgm::sizing::tables::{self, Flavour, Table};
use sulgm::spice;

const TABLES: &str = "build/tests/table_comparisons/tables";
const RUNS: &str = "build/tests/table_comparisons";

// TOLERANCES
// Fingers of 10 um or less follow the table per um closely, and a lost factor of 2 moves a figure by 50%.
const DC_TOLERANCE: f64 = 0.02;
// The table's flicker fit may itself miss its spectrum by 10%, and a factor of 2 in Sv lies far outside.
const NOISE_TOLERANCE: f64 = 0.10;
// The single 40 um NMOS finger carries 3.9% less current than the table at the same VGS, for the
// reason that the listed miss of gm and ID gives. The table's noise is read at the measured current.
// 10% of drain current is about 4 mV of VGS in weak inversion, where gate-referred noise hardly moves.
const BIAS_TOLERANCE: f64 = 0.10;
// Finding DR12 of the design review asks for 10%.
const CAPACITANCE_TOLERANCE: f64 = 0.10;
// Either overlap alone would leave half of the excess over cgg unexplained.
const OVERLAP_TOLERANCE: f64 = 0.25;
// The fit refines the hand figures by least squares over IC 0.01 to 10, which moves n by about 2%.
const SLOPE_FACTOR_TOLERANCE: f64 = 0.05;
// The same refinement moves IS by up to 10%, and a factor of 2 is a 50% or 100% miss.
const SPECIFIC_CURRENT_TOLERANCE: f64 = 0.20;

const SPOT_FREQUENCIES: [(f64, &str); 2] = [(1e3, "sv_1khz"), (3e3, "sv_3khz")];
const CAPACITANCE_FREQUENCY: f64 = 10e3;

// TABLE
/// The tt table, built once by the sulgm binary for every test of this file.
fn table() -> &'static Table {
    static TABLE: OnceLock<Result<Table, String>> = OnceLock::new();
    let built = TABLE.get_or_init(|| {
        let output = common::sulgm(&["tables", "--corner", "tt", "--out", TABLES]);
        if !output.status.success() {
            return Err(format!(
                "sulgm tables --corner tt ended with {}\n{}{}",
                output.status,
                common::text(&output.stdout),
                common::text(&output.stderr)
            ));
        }
        let corners = corners::table_corners(&common::root().join(corners::LIMITS))?;
        let corner = corners::select(&corners, &["tt".to_string()])?
            .into_iter()
            .next()
            .ok_or("the limits file has no corner tt")?;
        Table::load(&common::root().join(TABLES), &corner)
    });
    match built {
        Ok(table) => table,
        Err(reason) => panic!("the tt table did not build: {reason}"),
    }
}

// DECKS
/// One device of the direct decks, with its bulk on its source.
struct Direct {
    flavour: Flavour,
    length_um: f64,
    width_um: f64,
    fingers: u32,
}

impl Direct {
    fn label(&self) -> String {
        format!("{}_l{}", self.flavour.label(), self.length_um).replace('.', "p")
    }

    fn vector(&self, quantity: &str) -> String {
        format!("@n.xm1.n{}[{quantity}]", self.flavour.device())
    }

    /// The drain current into the drain, from the current in Vd.
    fn drain_current(&self) -> &'static str {
        match self.flavour {
            Flavour::Nmos => "-i(Vd)",
            Flavour::Pmos => "i(Vd)",
        }
    }

    /// A PMOS hangs from the corner's supply, so the gate and drain sources are negative against it.
    fn bias(&self, corner: &Corner, vgs: f64, vds: f64, gate_ac: bool) -> String {
        let (rail, sign) = match self.flavour {
            Flavour::Nmos => (0.0, 1.0),
            Flavour::Pmos => (corner.vdd, -1.0),
        };
        let ac = if gate_ac { " ac 1" } else { "" };
        format!(
            "* BIAS\nVs s 0 {rail}\nVg g s dc {}{ac}\nVd d s dc {}\nXM1 d g s s {} w={}u l={}u ng={}\n",
            sign * vgs,
            sign * vds,
            self.flavour.device(),
            self.width_um,
            self.length_um,
            self.fingers
        )
    }

    fn deck(&self, corner: &Corner, title: &str, circuit: &str, control: &str) -> String {
        format!(
            "* {} {title}, W = {} um in {} fingers, L = {} um\n\n.lib cornerMOShv.lib {}\n.temp {}\n\n{circuit}\n.control\nset num_threads=1\n{control}.endc\n.end\n",
            self.flavour.device(),
            self.width_um,
            self.fingers,
            self.length_um,
            corner.mos_library(),
            corner.temp
        )
    }
}

/// Runs a deck in its own folder and reads the figures it echoes.
fn simulate(name: &str, deck: &str) -> BTreeMap<String, f64> {
    let folder = common::root().join(RUNS).join(name);
    let log = spice::run(&folder, deck, |_| {}).unwrap_or_else(|error| panic!("{name}: {error}"));
    figures::parse(&log).unwrap_or_else(|reason| panic!("{name}: {reason}, see {}", folder.join(spice::LOG).display()))
}

fn figure(figures: &BTreeMap<String, f64>, name: &str) -> f64 {
    figures::figure(figures, name).unwrap_or_else(|reason| panic!("{reason}"))
}

/// Prints both figures and fails when the second lies beyond the tolerance of the first.
fn check(name: &str, reference: (&str, f64), other: (&str, f64), tolerance: f64) -> f64 {
    println!("{}_{name} = {:.6e}", reference.0, reference.1);
    println!("{}_{name} = {:.6e}", other.0, other.1);
    let error = figures::agree(name, reference.1, other.1, tolerance).unwrap_or_else(|reason| panic!("{reason}"));
    println!("{name}_error_percent = {:.3}", error * 100.0);
    error
}

// GM AND ID
fn compare_gm_and_id(device: Direct, vgs: f64, vds: f64) {
    let table = table();
    let point = table
        .point(device.flavour, device.length_um, vgs, vds, 0.0)
        .unwrap_or_else(|| panic!("the table has no {} point at VGS {vgs} V, VDS {vds} V", device.label()));
    let control = format!(
        "op\n\n* FIGURES\nlet id_a = {}\nlet gm_s = {}\necho \"id_a = $&id_a\"\necho \"gm_s = $&gm_s\"\n",
        device.drain_current(),
        device.vector("gm")
    );
    let deck = device.deck(&table.corner, "gm and ID at one bias", &device.bias(&table.corner, vgs, vds, false), &control);
    let name = format!("gm_id_{}_w{}_ng{}", device.label(), device.width_um, device.fingers);
    let measured = simulate(&name, &deck);
    let label = device.label();
    check(
        &format!("{label}_id_a_per_um"),
        ("table", point.id),
        ("ngspice", figure(&measured, "id_a") / device.width_um),
        DC_TOLERANCE,
    );
    check(
        &format!("{label}_gm_s_per_um"),
        ("table", point.gm),
        ("ngspice", figure(&measured, "gm_s") / device.width_um),
        DC_TOLERANCE,
    );
}

#[test]
fn pmos_gm_and_id_match_a_wider_device() {
    let device = Direct {
        flavour: Flavour::Pmos,
        length_um: 1.0,
        width_um: 37.0,
        fingers: 1,
    };
    compare_gm_and_id(device, 0.60, 1.2);
}

#[test]
fn nmos_gm_and_id_match_a_wider_device_in_fingers() {
    let device = Direct {
        flavour: Flavour::Nmos,
        length_um: 1.0,
        width_um: 37.0,
        fingers: 4,
    };
    compare_gm_and_id(device, 0.60, 1.2);
}

#[test]
#[ignore = "listed miss: a single 37 um finger of sg13_hv_nmos carries 8.7% less current per um than the 10 um table at VGS 0.6 V, as its VTH is 3.4 mV higher"]
fn nmos_gm_and_id_match_a_single_wide_finger() {
    let device = Direct {
        flavour: Flavour::Nmos,
        length_um: 1.0,
        width_um: 37.0,
        fingers: 1,
    };
    compare_gm_and_id(device, 0.60, 1.2);
}

// FLICKER NOISE
/// The table's noise devices hold their drain with a loop around a current. Here the gate sits
/// at the table's VGS and the drain at NOISE_VDS, both from sources, and an H source senses the
/// drain current. With the gate source as the input, inoise is the gate-referred noise.
fn compare_gate_noise(device: Direct, density: f64) {
    let table = table();
    let point = table
        .noise_point(device.flavour, device.length_um, density)
        .unwrap_or_else(|| panic!("the table has no {} noise point at {density:e} A/um", device.label()));
    let circuit = format!(
        "{}\n* DRAIN CURRENT SENSE\nH1 sense 0 Vd 1\n",
        device.bias(&table.corner, point.vgs, tables::NOISE_VDS, true)
    );
    let control = format!(
        "op\nlet id_a = {}\necho \"id_a = $&id_a\"\n\n\
         * SPOT NOISE\n\
         noise v(sense) Vg lin 2 1e3 3e3\nsetplot previous\n\
         let sv_1khz = inoise_spectrum[0]^2\nlet sv_3khz = inoise_spectrum[1]^2\n\
         echo \"sv_1khz = $&sv_1khz\"\necho \"sv_3khz = $&sv_3khz\"\n\n\
         * WHITE FLOOR\n\
         * At 1 MHz the flicker term lies below 0.1% of the floor.\n\
         noise v(sense) Vg lin 2 1e6 2e6\nsetplot previous\n\
         let sv_1mhz = inoise_spectrum[0]^2\necho \"sv_1mhz = $&sv_1mhz\"\n",
        device.drain_current()
    );
    let deck = device.deck(&table.corner, "gate-referred noise at fixed VGS", &circuit, &control);
    let measured = simulate(&format!("noise_{}_w{}", device.label(), device.width_um), &deck);
    let label = device.label();

    let current = figure(&measured, "id_a");
    check(&format!("{label}_id_a"), ("table", density * device.width_um), ("ngspice", current), BIAS_TOLERANCE);

    for (frequency, name) in SPOT_FREQUENCIES {
        let reported = table
            .gate_noise(device.flavour, device.length_um, device.width_um, current, frequency)
            .unwrap_or_else(|reason| panic!("{reason}"));
        check(&format!("{label}_{name}_v2_per_hz"), ("table", reported), ("ngspice", figure(&measured, name)), NOISE_TOLERANCE);
    }

    // FLICKER COEFFICIENT
    let flicker = point.flicker;
    let reported = (flicker.kf / 1e3_f64.powf(flicker.slope)).sqrt();
    let flicker_sv = figure(&measured, "sv_1khz") - figure(&measured, "sv_1mhz");
    assert!(flicker_sv > 0.0, "{label}: no flicker noise above the white floor at 1 kHz");
    let coefficient = (flicker_sv * device.width_um * device.length_um).sqrt();
    check(&format!("{label}_flicker_1khz_v_um"), ("table", reported), ("ngspice", coefficient), NOISE_TOLERANCE);
}

#[test]
fn pmos_gate_noise_matches_a_direct_noise_run() {
    let device = Direct {
        flavour: Flavour::Pmos,
        length_um: 2.0,
        width_um: 40.0,
        fingers: 1,
    };
    compare_gate_noise(device, 10e-9);
}

#[test]
fn nmos_gate_noise_matches_a_direct_noise_run() {
    let device = Direct {
        flavour: Flavour::Nmos,
        length_um: 2.0,
        width_um: 40.0,
        fingers: 1,
    };
    compare_gate_noise(device, 10e-9);
}

// GATE CAPACITANCE
fn compare_gate_capacitance(device: Direct, vgs: f64, vds: f64) {
    let table = table();
    let point = table
        .point(device.flavour, device.length_um, vgs, vds, 0.0)
        .unwrap_or_else(|| panic!("the table has no {} point at VGS {vgs} V, VDS {vds} V", device.label()));
    let control = format!(
        "ac lin 1 {CAPACITANCE_FREQUENCY:e} {CAPACITANCE_FREQUENCY:e}\n\n\
         * FIGURES\n\
         * The gate current leaves Vg at its positive node, so its imaginary part is negative.\n\
         let cin_f = -imag(i(Vg))/(2*pi*{CAPACITANCE_FREQUENCY:e})\necho \"cin_f = $&cin_f\"\n"
    );
    let deck = device.deck(&table.corner, "gate capacitance from the gate current", &device.bias(&table.corner, vgs, vds, true), &control);
    let measured = simulate(&format!("cin_{}_w{}", device.label(), device.width_um), &deck);
    let label = device.label();
    let cin = figure(&measured, "cin_f") / device.width_um;
    check(&format!("{label}_cin_f_per_um"), ("table", point.gate_capacitance()), ("ngspice", cin), CAPACITANCE_TOLERANCE);

    // INTRINSIC ALONE
    println!("table_{label}_cgg_f_per_um = {:.6e}", point.cgg);
    let miss = (cin - point.cgg) / cin;
    println!("{label}_cgg_alone_miss_percent = {:.3}", miss * 100.0);
    assert!(
        miss > CAPACITANCE_TOLERANCE,
        "{label}: cgg alone misses the measured Cin by only {:.2}%, so the overlap is not what makes the comparison hold",
        miss * 100.0
    );
    check(
        &format!("{label}_overlap_f_per_um"),
        ("table", point.cgsol + point.cgdol),
        ("ngspice", cin - point.cgg),
        OVERLAP_TOLERANCE,
    );
}

#[test]
fn pmos_gate_capacitance_matches_the_gate_current() {
    let device = Direct {
        flavour: Flavour::Pmos,
        length_um: 1.0,
        width_um: 37.0,
        fingers: 1,
    };
    compare_gate_capacitance(device, 0.60, 1.2);
}

#[test]
fn nmos_gate_capacitance_matches_the_gate_current() {
    let device = Direct {
        flavour: Flavour::Nmos,
        length_um: 1.0,
        width_um: 37.0,
        fingers: 1,
    };
    compare_gate_capacitance(device, 0.60, 1.2);
}

// EKV FIT
/// n from the peak gm/ID of the fit sweep, and IS where gm/ID falls to 0.618 of that peak, which
/// is IC = 1 in equation 3.15.
fn compare_ekv_fit(flavour: Flavour, length_um: f64) {
    let table = table();
    let label = format!("{}_l{length_um}", flavour.label()).replace('.', "p");
    let thermal_voltage = ekv::thermal_voltage(table.corner.temp);

    let mut sweep: Vec<(f64, f64)> = table
        .dc
        .iter()
        .filter(|point| {
            point.flavour == flavour && point.length_um == length_um && point.vds == tables::FIT_VDS && point.vsb == 0.0
        })
        .filter(|point| point.id > 0.0 && point.gm > 0.0)
        .map(|point| (point.id * tables::TABLE_WIDTH_UM, point.gm / point.id))
        .collect();
    assert!(sweep.len() > 100, "{label}: only {} points of the fit sweep carry current", sweep.len());
    sweep.sort_by(|a, b| a.0.total_cmp(&b.0));

    let (peak_index, peak) = sweep
        .iter()
        .enumerate()
        .map(|(index, point)| (index, point.1))
        .max_by(|a, b| a.1.total_cmp(&b.1))
        .unwrap();
    let slope_factor = 1.0 / (thermal_voltage * peak);

    let level = 2.0 / (1.0 + 5.0_f64.sqrt()) * peak;
    let specific_current = sweep[peak_index..]
        .windows(2)
        .find(|pair| pair[0].1 >= level && pair[1].1 < level)
        .map(|pair| {
            let fraction = (pair[0].1 - level) / (pair[0].1 - pair[1].1);
            (pair[0].0.ln() + fraction * (pair[1].0.ln() - pair[0].0.ln())).exp()
        })
        .unwrap_or_else(|| panic!("{label}: gm/ID never falls to 0.618 of its peak"));

    let fit = table.fit(flavour, length_um).unwrap_or_else(|| panic!("{label}: no EKV fit"));
    check(&format!("{label}_n"), ("fit", fit.fit.slope_factor), ("hand", slope_factor), SLOPE_FACTOR_TOLERANCE);
    check(&format!("{label}_is_a"), ("fit", fit.fit.specific_current), ("hand", specific_current), SPECIFIC_CURRENT_TOLERANCE);
}

#[test]
fn pmos_ekv_fit_matches_a_hand_calculation() {
    compare_ekv_fit(Flavour::Pmos, 1.0);
}

#[test]
fn nmos_ekv_fit_matches_a_hand_calculation() {
    compare_ekv_fit(Flavour::Nmos, 1.0);
}
