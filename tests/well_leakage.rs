mod common;

use std::path::PathBuf;

use sulgm::design::Design;
use sulgm::sizing::corners::{self, Corner};
use sulgm::sizing::leakage::{self, WellJunction};

// MODEL CARD
// The two junction diodes of ddnwpsub in the kit's diodes.lib, with xd at 0. douter takes dsub_mod
// with the area in um2 as its area, and douteredge0 takes dsubedge0_mod with the perimeter in um as
// both its area and its pj. Neither card gives eg or ns. ngspice leaves isr out of a reverse
// current, and bv lies far past the 1.8 V of the fast corner.
const BOTTOM_CARD: &str = "\
.model dsub_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=4.052e-18
+n=1.01
+ik=1.023e-9
+xti=2.112
+bv=94.7
+nbv=6
+tcv=-422.386e-6
+isr=86e-18
+rs=5e5
";
const EDGE_CARD: &str = "\
.model dsubedge0_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=4.052e-18
+n=1.01
+jsw=17.26e-18
+ik=1.023e-9
*+ikp=10.73e-9
+xti=2.112
+bv=13.54
+tcv=-747.415e-6
+isr=10e-18
+nbv=0.5
+rs=10e3
";
const SATURATION_CURRENT: f64 = 4.052e-18;
const SIDEWALL_CURRENT: f64 = 17.26e-18;
const EMISSION: f64 = 1.01;
const SATURATION_EXPONENT: f64 = 2.112;
const NOMINAL_KELVIN: f64 = 300.15;
/// ngspice's sidewall emission coefficient where the card gives no ns.
const SIDEWALL_EMISSION: f64 = 1.0;

const BOLTZMANN_OVER_CHARGE: f64 = 1.380649e-23 / 1.602176634e-19;
// ngspice agrees with the hand figures within 1e-5. A factor of 2, a swapped sign and, on the
// 40 um square, a swapped area and perimeter lie far outside.
const TOLERANCE: f64 = 0.005;

// HAND CALCULATION
/// ngspice's band gap for tlev=2, 1.16 eV less 7.02e-4 T^2/(T + 1108).
fn band_gap(kelvin: f64) -> f64 {
    1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108.0)
}

/// ngspice's scaling of a saturation current from tnom to the temperature for tlev=2.
fn temperature_factor(celsius: f64, emission: f64) -> f64 {
    let kelvin = celsius + 273.15;
    let thermal = |kelvin: f64| BOLTZMANN_OVER_CHARGE * kelvin;
    (band_gap(NOMINAL_KELVIN) / (emission * thermal(NOMINAL_KELVIN)) - band_gap(kelvin) / (emission * thermal(kelvin))
        + SATURATION_EXPONENT / emission * (kelvin / NOMINAL_KELVIN).ln())
    .exp()
}

/// Reverse current well past a few kT/q, the temperature-scaled saturation currents of the bottom
/// and the edge. The term (3 n kT / (e V))^3 that ngspice adds is near 1e-5 at 1.5 V.
fn hand_leakage(junction: &WellJunction, celsius: f64) -> f64 {
    let bottom = SATURATION_CURRENT * junction.area_um2 * temperature_factor(celsius, EMISSION);
    let edge = SATURATION_CURRENT * junction.perimeter_um * temperature_factor(celsius, EMISSION)
        + SIDEWALL_CURRENT * junction.perimeter_um * temperature_factor(celsius, SIDEWALL_EMISSION);
    bottom + edge
}

fn corner(name: &str) -> Corner {
    let all = corners::table_corners(&common::root().join(corners::LIMITS)).unwrap();
    corners::select(&all, &[name.to_string()]).unwrap().remove(0)
}

fn kit_library() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is set");
    PathBuf::from(root).join("ihp-sg13g2/libs.tech/ngspice/models").join(leakage::LIBRARY)
}

/// MP1's well as the committed design's floorplan draws it.
fn drawn() -> WellJunction {
    leakage::mp1_well(&Design::load(&common::root().join(common::DESIGN)).unwrap()).unwrap()
}

fn check(name: &str, junction: WellJunction, corner: &Corner) {
    let folder = common::run_folder(name);
    let measured = leakage::measure(&junction, corner, &folder).unwrap_or_else(|error| panic!("{error}"));
    let hand = hand_leakage(&junction, corner.temp);
    println!(
        "{} at {} C: {:.5e} A against {hand:.5e} A by hand, {:.5e} A with the capacitance diodes",
        junction, corner.temp, measured.junction, measured.terminal
    );
    assert!(
        (measured.junction / hand - 1.0).abs() < TOLERANCE,
        "{junction}: ngspice gives {:e} A, the hand calculation {hand:e} A",
        measured.junction
    );
    assert!(measured.terminal >= measured.junction * (1.0 - 1e-5), "{measured:?}");
}

// AGAINST THE CARD
#[test]
fn hand_calculation_holds_the_kit_card() {
    let text = std::fs::read_to_string(kit_library()).unwrap();
    assert!(text.contains(BOTTOM_CARD), "dsub_mod in {} has changed", kit_library().display());
    assert!(text.contains(EDGE_CARD), "dsubedge0_mod in {} has changed", kit_library().display());
    assert!(text.contains("douter bn NWell dsub_mod area=mf*abus pj=0"));
    assert!(text.contains("douteredge0 bn NWell dsubedge0_mod area=mf*pbs pj=mf*pbs"));
}

#[test]
fn square_well_at_85_c_matches_the_hand_calculation() {
    // 1600 um2 and 160 um: the bottom carries more than the edge, and swapped they give 3.7 times the current.
    let square = WellJunction {
        area_um2: 1600.0,
        perimeter_um: 160.0,
    };
    let slow = corner("slow");
    assert_eq!(slow.temp, 85.0);
    let swapped = WellJunction {
        area_um2: square.perimeter_um,
        perimeter_um: square.area_um2,
    };
    assert!(hand_leakage(&swapped, 85.0) > 3.0 * hand_leakage(&square, 85.0));
    check("square_well_at_85_c_matches_the_hand_calculation", square, &slow);
}

#[test]
fn drawn_well_at_85_c_matches_the_hand_calculation() {
    check("drawn_well_at_85_c_matches_the_hand_calculation", drawn(), &corner("slow"));
}

#[test]
fn drawn_well_at_minus_40_c_matches_the_hand_calculation() {
    let fast = corner("fast");
    assert_eq!(fast.temp, -40.0);
    check("drawn_well_at_minus_40_c_matches_the_hand_calculation", drawn(), &fast);
}

// FAILURES
#[test]
fn missing_junction_diode_fails() {
    let folder = common::run_folder("missing_junction_diode_fails");
    let deck = leakage::deck(&drawn(), &corner("tt")).replace("douteredge0[id]", "douteredge1[id]");
    let error = leakage::run(&deck, &folder).unwrap_err();
    assert!(error.contains("ngspice failed"), "{error}");
}

#[test]
fn run_that_prints_no_figures_fails() {
    let folder = common::run_folder("run_that_prints_no_figures_fails");
    let deck = leakage::deck(&drawn(), &corner("tt"));
    let silent: String = deck.lines().filter(|line| !line.contains("_a = $&")).map(|line| format!("{line}\n")).collect();
    assert_ne!(silent, deck);
    let error = leakage::run(&silent, &folder).unwrap_err();
    assert!(error.contains("no figure named junction_a"), "{error}");
}
