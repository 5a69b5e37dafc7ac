use std::fmt::Write;

use super::compensation;

const SOURCE: &str =
    "System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.2";

/// Largest relative difference from the thesis that a figure may have.
pub const TOLERANCE: f64 = 0.02;

pub struct Inputs {
    pub gbw: f64,
    pub phase_margin_deg: f64,
    pub cl: f64,
    pub gm1: f64,
    pub ic: f64,
    pub kappa: f64,
    pub ut: f64,
}

pub const INPUTS: Inputs = Inputs {
    gbw: 25e6,
    phase_margin_deg: 70.0,
    cl: 10e-12,
    gm1: 5e-3,
    ic: 0.1,
    kappa: 0.7,
    ut: 0.026,
};

/// The thesis's figures, equations 3.17 to 3.24. cc is its Cc of 27 pF, which its Rz uses.
pub struct Thesis {
    pub gm6: f64,
    pub fsp: f64,
    pub id1: f64,
    pub rz: f64,
    pub cc: f64,
}

pub const THESIS: Thesis = Thesis {
    gm6: 4.3e-3,
    fsp: 68.7e6,
    id1: 200e-6,
    rz: 318.0,
    cc: 27e-12,
};

/// Feedback factors at which the first guess of Cc is printed. With Ci = 100 Cf and the noise factor
/// of 1.15, the preamplifier's Cf/(Ci + Cf + Cin) is 1/115.
pub const BETAS: [(&str, f64); 2] = [("1", 1.0), ("1/115", 1.0 / 115.0)];

pub struct Figure {
    pub name: &'static str,
    pub unit: &'static str,
    /// Factor from SI to the printed unit.
    pub scale: f64,
    pub ours: f64,
    pub thesis: f64,
}

impl Figure {
    pub fn difference(&self) -> f64 {
        (self.ours - self.thesis) / self.thesis
    }

    pub fn within_tolerance(&self) -> bool {
        self.difference().abs() <= TOLERANCE
    }
}

pub struct Example {
    pub inputs_line: String,
    /// gm6, fSP, ID1 and Rz beside the thesis.
    pub figures: Vec<Figure>,
    /// Cc of equation 3.22 with K = tan(PM), for comparison with the thesis's 27 pF.
    pub cc_tan_pm: f64,
    pub cc_thesis: f64,
    /// First guess of Cc at each of BETAS.
    pub cc_first_guess: Vec<(&'static str, f64)>,
}

pub fn work(inputs: &Inputs, thesis: &Thesis) -> Example {
    let gm6 = compensation::gm6(inputs.gbw, inputs.phase_margin_deg, inputs.cl);
    let fsp = compensation::split_pole(inputs.gbw, inputs.phase_margin_deg);
    let id1 = compensation::id_from_gm(inputs.gm1, inputs.ic, inputs.kappa, inputs.ut);
    let rz = compensation::zero_resistor(inputs.cl, thesis.cc, gm6);
    let k = inputs.phase_margin_deg.to_radians().tan();
    let cc_tan_pm = compensation::compensation_cap(k, inputs.gm1, gm6, inputs.cl);
    let cc_first_guess = BETAS
        .iter()
        .map(|&(name, beta)| {
            let cc = compensation::first_guess_cc(beta, inputs.phase_margin_deg, inputs.gm1, gm6, inputs.cl);
            (name, cc)
        })
        .collect();
    let figure = |name, unit, scale, ours, thesis| Figure {
        name,
        unit,
        scale,
        ours,
        thesis,
    };
    let inputs_line = format!(
        "inputs: GBW {} MHz, PM {} deg, CL {} pF, gm1 {} mS, IC {}, kappa {}, UT {} V",
        significant(inputs.gbw * 1e-6, 4, true),
        significant(inputs.phase_margin_deg, 4, true),
        significant(inputs.cl * 1e12, 4, true),
        significant(inputs.gm1 * 1e3, 4, true),
        inputs.ic,
        inputs.kappa,
        inputs.ut
    );
    Example {
        inputs_line,
        figures: vec![
            figure("gm6", "mS", 1e3, gm6, thesis.gm6),
            figure("fSP", "MHz", 1e-6, fsp, thesis.fsp),
            figure("ID1", "uA", 1e6, id1, thesis.id1),
            figure("Rz", "ohm", 1.0, rz, thesis.rz),
        ],
        cc_tan_pm,
        cc_thesis: thesis.cc,
        cc_first_guess,
    }
}

impl Example {
    pub fn figure(&self, name: &str) -> Option<&Figure> {
        self.figures.iter().find(|figure| figure.name == name)
    }

    pub fn passed(&self) -> bool {
        self.figures.iter().all(Figure::within_tolerance)
    }

    /// The exit code of `sulgm example`: 1 when a figure is more than 2% from the thesis.
    pub fn exit_code(&self) -> u8 {
        if self.passed() {
            0
        } else {
            1
        }
    }

    pub fn text(&self) -> String {
        let mut text = String::new();
        writeln!(text, "worked example of {SOURCE}").unwrap();
        writeln!(text, "{}", self.inputs_line).unwrap();
        writeln!(text, "figure      ours      thesis    difference").unwrap();
        for figure in &self.figures {
            let label = format!("{} ({})", figure.name, figure.unit);
            let mark = if figure.within_tolerance() {
                ""
            } else {
                "  more than 2%"
            };
            writeln!(
                text,
                "{label:<11} {:<9} {:<9} {:+.2}%{mark}",
                significant(figure.ours * figure.scale, 4, false),
                significant(figure.thesis * figure.scale, 4, true),
                figure.difference() * 100.0
            )
            .unwrap();
        }
        writeln!(
            text,
            "Rz uses the thesis's Cc of {} pF.",
            significant(self.cc_thesis * 1e12, 4, true)
        )
        .unwrap();
        writeln!(
            text,
            "Cc of equation 3.22 with K = tan(PM), beside the thesis's, for comparison only:"
        )
        .unwrap();
        writeln!(text, "cc_tan_pm_pf = {:.3}", self.cc_tan_pm * 1e12).unwrap();
        writeln!(text, "cc_thesis_pf = {}", significant(self.cc_thesis * 1e12, 4, true)).unwrap();
        writeln!(
            text,
            "First guess beta tan(PM) (gm1/gm6) CL in a closed loop of feedback factor beta:"
        )
        .unwrap();
        for (name, cc) in &self.cc_first_guess {
            let label = name.replace('/', "_over_");
            writeln!(text, "cc_beta_{label}_pf = {:.3}", cc * 1e12).unwrap();
        }
        writeln!(text, "worked example: {}", if self.passed() { "PASS" } else { "FAIL" }).unwrap();
        text
    }
}

/// A number with the given significant digits, and with trailing zeros cut when `trim` is set.
fn significant(value: f64, digits: i32, trim: bool) -> String {
    let magnitude = if value == 0.0 {
        0
    } else {
        value.abs().log10().floor() as i32
    };
    let decimals = (digits - 1 - magnitude).max(0) as usize;
    let text = format!("{value:.decimals$}");
    if trim && text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn significant_digits() {
        assert_eq!(significant(4.3157, 4, false), "4.316");
        assert_eq!(significant(202.73, 4, false), "202.7");
        assert_eq!(significant(4.3000000001, 4, true), "4.3");
        assert_eq!(significant(200.0, 4, true), "200");
        assert_eq!(significant(68.7, 4, true), "68.7");
    }

    #[test]
    fn every_figure_is_listed_once() {
        let example = work(&INPUTS, &THESIS);
        let names: Vec<&str> = example.figures.iter().map(|figure| figure.name).collect();
        assert_eq!(names, ["gm6", "fSP", "ID1", "Rz"]);
    }

    #[test]
    fn text_marks_a_figure_out_of_tolerance() {
        let thesis = Thesis { rz: 300.0, ..THESIS };
        let example = work(&INPUTS, &thesis);
        assert!(!example.passed());
        let text = example.text();
        assert!(
            text.lines()
                .any(|line| line.starts_with("Rz") && line.ends_with("more than 2%")),
            "{text}"
        );
        assert!(text.ends_with("worked example: FAIL\n"), "{text}");
    }
}
