use std::path::Path;

use crate::design::{Design, Mos, Role};
use crate::netlist::pseudo_subcircuit;
use crate::optimize::area;
use crate::optimize::rows::{worst_corner, Figure, Row, Specification, SETTLE_BAND, STEP_SHARE};
use crate::sizing::bias::{self, Bias, Device, Sweeps};
use crate::sizing::ekv;
use crate::sizing::loop_gain::{self, Network, Stability};
use crate::sizing::noise::{self, Noise};
use crate::sizing::pseudo::{self, Rinc};
use crate::sizing::reset;
use crate::sizing::tables::{Flavour, Table, VDS_VALUES};

/// Least VDS above VDsat that every device in saturation keeps, at every corner.
pub const SATURATION_MARGIN: f64 = 0.1;
pub const NOISE_FREQUENCIES: [f64; 2] = [1e3, 3e3];

// CORNER MODELS
/// One corner of the specification: its tables, and the pseudoresistor and the closed reset
/// path from their ngspice runs, which no search variable changes.
pub struct CornerModel<'a> {
    pub sweeps: Sweeps<'a>,
    pub rinc: Rinc,
    pub reset_ohm: f64,
}

impl<'a> CornerModel<'a> {
    /// Runs ngspice twice in folders below `folder`, for the pseudoresistor and the reset path.
    pub fn measure(table: &'a Table, design: &Design, folder: &Path) -> Result<CornerModel<'a>, String> {
        let name = &table.corner.name;
        let within = |reason: String| format!("corner {name}: {reason}");
        let cell = pseudo_subcircuit(design);
        let rinc = pseudo::measure(&cell, &table.corner, &folder.join("pseudo")).map_err(within)?;
        let reset_ohm = reset::measure(&cell, &table.corner, &folder.join("reset")).map_err(within)?;
        Ok(CornerModel {
            sweeps: Sweeps::new(table),
            rinc,
            reset_ohm,
        })
    }

    pub fn table(&self) -> &'a Table {
        self.sweeps.table
    }
}

/// The plan's own checks that hold beside the specification rows at every corner. The step,
/// the separation and the headroom keep the settle row and the bias sound.
pub fn plan_checks() -> Vec<Row> {
    vec![
        Row {
            name: "switch_step".to_string(),
            figure_name: "reset switch step on OUT".to_string(),
            figure: Figure::SwitchStep,
            min: None,
            max: Some(STEP_SHARE * SETTLE_BAND * 1e3),
            unit: "mV".to_string(),
        },
        Row {
            name: "reset_separation".to_string(),
            figure_name: "crossover over the reset zero".to_string(),
            figure: Figure::ResetSeparation,
            min: Some(reset::ZERO_SEPARATION),
            max: None,
            unit: "".to_string(),
        },
        Row {
            name: "headroom".to_string(),
            figure_name: "least VDS above VDsat of M5 and M7".to_string(),
            figure: Figure::Headroom,
            min: Some(SATURATION_MARGIN * 1e3),
            max: None,
            unit: "mV".to_string(),
        },
        Row {
            name: "saturation".to_string(),
            figure_name: "least VDS above VDsat of M1, M2, M4 and M6".to_string(),
            figure: Figure::Saturation,
            min: Some(SATURATION_MARGIN * 1e3),
            max: None,
            unit: "mV".to_string(),
        },
    ]
}

// FIGURES
/// What the models give at one corner. The loop is left out where only the first stage is asked.
#[derive(Clone, Debug)]
pub struct CornerFigures {
    pub corner: String,
    pub bias: Bias,
    /// At NOISE_FREQUENCIES.
    pub noise: Vec<Noise>,
    pub stability: Option<Stability>,
    /// The step on OUT when RST falls, in V.
    pub switch_step: f64,
    /// Crossover over the reset zero, with the loop.
    pub reset_separation: Option<f64>,
    /// Least VDS - VDsat of the bias family's current sources and of the other devices in
    /// saturation, in V, each with the device that has it.
    pub headroom: (f64, &'static str),
    pub saturation: (f64, &'static str),
    pub fl_hz: f64,
}

impl CornerFigures {
    /// Whether the figure needs the loop, which this evaluation has not solved.
    pub fn lacks(&self, figure: Figure) -> bool {
        self.stability.is_none() && matches!(figure, Figure::Gain(_) | Figure::PhaseMargin | Figure::ResetSeparation)
    }

    /// The figure in the row's unit, NaN where this evaluation did not reach it.
    pub fn value(&self, figure: Figure, area_um2: f64) -> f64 {
        match figure {
            Figure::Gain(frequency) => self.stability.as_ref().and_then(|stability| stability.gain_at(frequency)).unwrap_or(f64::NAN),
            Figure::Noise(frequency) => self
                .noise
                .iter()
                .find(|noise| noise.frequency == frequency)
                .map_or(f64::NAN, |noise| noise.density() * 1e9),
            Figure::SupplyCurrent => self.bias.supply_current * 1e6,
            Figure::PhaseMargin => self.stability.as_ref().map_or(f64::NAN, |stability| stability.crossing.phase_margin_deg),
            Figure::Area => area_um2,
            Figure::Settle => settle_ms(self.switch_step),
            Figure::SwitchStep => self.switch_step * 1e3,
            Figure::ResetSeparation => self.reset_separation.unwrap_or(f64::NAN),
            Figure::Headroom => self.headroom.0 * 1e3,
            Figure::Saturation => self.saturation.0 * 1e3,
        }
    }
}

/// OUT lies inside the band at the fall of RST when the switch's step does, and then it needs no
/// time. Beyond the band only the pseudoresistor would bring it back, over seconds.
pub fn settle_ms(step: f64) -> f64 {
    if step.abs() <= SETTLE_BAND {
        0.0
    } else {
        f64::INFINITY
    }
}

/// The figures of one design at every corner, or at the corners up to the first that misses a
/// row, where `complete` is false.
#[derive(Clone, Debug)]
pub struct Evaluation {
    pub corners: Vec<CornerFigures>,
    pub area_um2: f64,
    pub complete: bool,
}

impl Evaluation {
    pub fn values(&self, row: &Row) -> Vec<f64> {
        self.corners.iter().map(|corner| corner.value(row.figure, self.area_um2)).collect()
    }

    /// Slack of the row at its worst corner, which decides whether the row holds.
    pub fn slack(&self, row: &Row) -> f64 {
        let values = self.values(row);
        worst_corner(row, &values).map_or(f64::NEG_INFINITY, |index| row.slack(values[index]))
    }

    /// Every row holds at every corner.
    pub fn holds(&self, rows: &[Row]) -> bool {
        self.complete && rows.iter().all(|row| self.slack(row) >= 0.0)
    }
}

// EVALUATOR
/// Which rows a stage of the search holds. The first stage holds the noise rows, the bias
/// family's search adds the supply current and the headroom of M5 and M7, and the last holds
/// every row and check. Only the last one solves the loop.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Depth {
    Noise,
    Family,
    Full,
}

pub struct Evaluator<'a> {
    pub corners: Vec<CornerModel<'a>>,
    pub specification: &'a Specification,
    pub checks: Vec<Row>,
}

impl<'a> Evaluator<'a> {
    pub fn new(corners: Vec<CornerModel<'a>>, specification: &'a Specification) -> Evaluator<'a> {
        Evaluator {
            corners,
            specification,
            checks: plan_checks(),
        }
    }

    /// The binding rows and the plan's checks that an evaluation of this depth reaches.
    pub fn rows(&self, depth: Depth, extra: &[Row]) -> Vec<Row> {
        let reached = |row: &Row| match depth {
            Depth::Full => true,
            Depth::Family => matches!(row.figure, Figure::Noise(_) | Figure::SupplyCurrent | Figure::Headroom),
            Depth::Noise => matches!(row.figure, Figure::Noise(_)),
        };
        self.specification
            .binding
            .iter()
            .chain(self.checks.iter())
            .chain(extra.iter())
            .filter(|row| reached(row))
            .cloned()
            .collect()
    }

    /// Every corner in the order of the limits file. Once a corner misses one of `rows`, the
    /// corners after it are left out, and so is the loop of a corner that misses a row without it.
    pub fn evaluate(&self, design: &Design, depth: Depth, rows: &[Row]) -> Result<Evaluation, String> {
        let area_um2 = area::area(design)?.total();
        let mut corners = Vec::with_capacity(self.corners.len());
        let misses = |figures: &CornerFigures| rows.iter().any(|row| !row.holds(figures.value(row.figure, area_um2)) && !figures.lacks(row.figure));
        for model in &self.corners {
            let within = |reason: String| format!("corner {}: {reason}", model.table().corner.name);
            let mut figures = evaluate_corner(model, design).map_err(within)?;
            if depth == Depth::Full && !misses(&figures) {
                add_loop(model, design, &mut figures).map_err(within)?;
            }
            let missed = misses(&figures) || (depth == Depth::Full && figures.stability.is_none());
            corners.push(figures);
            if missed {
                return Ok(Evaluation {
                    corners,
                    area_um2,
                    complete: false,
                });
            }
        }
        Ok(Evaluation {
            corners,
            area_um2,
            complete: true,
        })
    }

    /// The bias at the first corner, the typical one, where Rz is chosen.
    pub fn reference_bias(&self, design: &Design) -> Result<Bias, String> {
        bias::solve_on(&self.corners[0].sweeps, design)
    }
}

fn evaluate_corner(model: &CornerModel, design: &Design) -> Result<CornerFigures, String> {
    let table = model.table();
    let bias = bias::solve_on(&model.sweeps, design)?;
    let current_noise = model.rinc.current_noise(&table.corner);
    let noise = NOISE_FREQUENCIES
        .iter()
        .map(|frequency| noise::predict_on(&model.sweeps, design, &bias, current_noise, *frequency))
        .collect::<Result<Vec<_>, String>>()?;
    let (_, cf) = noise::feedback_capacitors(table, design)?;
    Ok(CornerFigures {
        corner: table.corner.name.clone(),
        switch_step: switch_step(&model.sweeps, design, &bias, cf)?,
        headroom: saturation(&model.sweeps, design, &bias, &["M5", "M7"])?,
        saturation: saturation(&model.sweeps, design, &bias, &["M1", "M2", "M4", "M6"])?,
        fl_hz: model.rinc.fl_hz(cf),
        bias,
        noise,
        stability: None,
        reset_separation: None,
    })
}

/// The loop gain of the four-node model, and the reset zero against its crossover.
fn add_loop(model: &CornerModel, design: &Design, figures: &mut CornerFigures) -> Result<(), String> {
    let (_, cf) = noise::feedback_capacitors(model.table(), design)?;
    let network = Network::on(&model.sweeps, design, &figures.bias, &model.rinc)?;
    let stability = loop_gain::analyse(&network)?;
    figures.reset_separation = Some(stability.crossing.frequency / reset::zero_hz(model.reset_ohm, cf));
    figures.stability = Some(stability);
    Ok(())
}

/// The charge that the reset switch leaves on INM when RST falls, over Cf: half the channel
/// charge at VGS = VDD - VREF, and the source overlap over the whole swing of RST.
pub fn switch_step(sweeps: &Sweeps, design: &Design, bias: &Bias, cf: f64) -> Result<f64, String> {
    let switch = design.reset.switch();
    let device = Device::from_sweeps(sweeps, "MS", Flavour::Nmos, &switch)?;
    let vgs = bias.vdd - bias.vref;
    let point = device.point(vgs, VDS_VALUES[0])?;
    let channel = point.cgg * device.width_um * (vgs - point.vth).max(0.0);
    let overlap = point.cgsol * device.width_um * bias.vdd;
    Ok((channel / 2.0 + overlap) / cf)
}

/// VDS - VDsat of the named devices, with VDsat = UT (2 sqrt(IC + 1/4) + 3) from the EKV fit of
/// the corner. The least and the device that has it.
pub fn saturation(sweeps: &Sweeps, design: &Design, bias: &Bias, names: &[&str]) -> Result<(f64, &'static str), String> {
    let table = sweeps.table;
    let thermal = ekv::thermal_voltage(table.corner.temp);
    let vsd2 = bias.vref + bias.vsg1 - bias.vgs6;
    let devices: [(Role, &'static str, f64, f64); 6] = [
        (Role::InputPair, "M1", bias.vsd1, bias.tail_current / 2.0),
        (Role::InputPair, "M2", vsd2, bias.tail_current / 2.0),
        (Role::Mirror, "M4", bias.vgs6, bias.tail_current / 2.0),
        (Role::Tail, "M5", bias.vsd5, bias.tail_current),
        (Role::SecondStage, "M6", bias.vref, bias.second_stage_current),
        (Role::CurrentSource, "M7", bias.vsd7, bias.second_stage_current),
    ];
    let mut least = (f64::INFINITY, "none");
    for (role, name, vds, current) in devices.into_iter().filter(|device| names.contains(&device.1)) {
        let mos: &Mos = design.devices.device(role);
        let flavour = design.flavour(role);
        let fit = table
            .fit(flavour, mos.length_um)
            .ok_or_else(|| format!("{name}: no EKV fit of {} at L = {} um", flavour.device(), mos.length_um))?;
        let ic = current / (fit.specific_current_per_square() * mos.width_um() / mos.length_um);
        let vdsat = thermal * (2.0 * (ic + 0.25).sqrt() + 3.0);
        let excess = vds - vdsat;
        if !excess.is_finite() {
            return Err(format!("{name} has no finite VDsat"));
        }
        if excess < least.0 {
            least = (excess, name);
        }
    }
    Ok(least)
}
