use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::sizing::corners::Corner;
use crate::sizing::ekv::{self, EkvFit};
use crate::spice::{self, DataFile, SpiceError};

// GRID
pub const TABLE_WIDTH_UM: f64 = 10.0;
pub const NMOS_LENGTHS_UM: [f64; 5] = [0.45, 1.0, 2.0, 4.0, 8.0];
pub const PMOS_LENGTHS_UM: [f64; 5] = [0.4, 1.0, 2.0, 4.0, 8.0];
pub const VGS_STEP: f64 = 0.01;
pub const VGS_STOP: f64 = 3.6;
pub const VDS_VALUES: [f64; 8] = [0.1, 0.2, 0.4, 0.8, 1.2, 1.65, 2.4, 3.6];
pub const VSB_VALUES: [f64; 4] = [0.0, 0.5, 1.0, 2.0];
/// Drain-source and source-bulk voltage of the EKV fit.
pub const FIT_VDS: f64 = 1.65;

// NOISE BIAS
/// Drain current per um of width at the noise bias points, in A/um.
pub const NOISE_DENSITIES: [f64; 9] = [0.25e-9, 1e-9, 4e-9, 10e-9, 40e-9, 100e-9, 400e-9, 1e-6, 4e-6];
pub const NOISE_VDS: f64 = 1.0;
pub const NOISE_DECADE_POINTS: u32 = 10;
pub const NOISE_START_HZ: f64 = 1.0;
pub const NOISE_STOP_HZ: f64 = 1e5;
/// The drain of a noise device may sit this far from NOISE_VDS before its point is refused.
const NOISE_VDS_TOLERANCE: f64 = 0.01;
/// Greatest relative error of the flicker fit against the simulated spectrum.
pub const FLICKER_FIT_TOLERANCE: f64 = 0.1;

pub use crate::kit::Flavour;

const DC_VECTORS: [&str; 11] = ["ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "vth"];

/// The tabulated lengths of each flavour.
impl Flavour {
    pub fn lengths_um(self) -> &'static [f64] {
        match self {
            Flavour::Nmos => &NMOS_LENGTHS_UM,
            Flavour::Pmos => &PMOS_LENGTHS_UM,
        }
    }
}

/// One tabulated device, W = TABLE_WIDTH_UM, and its instance names in the deck.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Device {
    pub flavour: Flavour,
    pub length_um: f64,
    pub index: usize,
}

impl Device {
    pub fn all() -> Vec<Device> {
        Flavour::ALL
            .into_iter()
            .flat_map(|flavour| {
                flavour
                    .lengths_um()
                    .iter()
                    .enumerate()
                    .map(move |(index, length_um)| Device {
                        flavour,
                        length_um: *length_um,
                        index: index + 1,
                    })
            })
            .collect()
    }

    fn letter(&self) -> char {
        match self.flavour {
            Flavour::Nmos => 'n',
            Flavour::Pmos => 'p',
        }
    }

    fn sweep_instance(&self) -> String {
        format!("x{}{}", self.letter(), self.index)
    }

    fn noise_instance(&self) -> String {
        format!("x{}q{}", self.letter(), self.index)
    }

    fn vector(instance: &str, flavour: Flavour, quantity: &str) -> String {
        format!("@n.{instance}.n{}[{quantity}]", flavour.device())
    }
}

/// One point of the DC table. Currents, conductances and capacitances are per um of width. PSP
/// reports a PMOS with the signs of an NMOS, and the voltages are magnitudes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DcPoint {
    pub flavour: Flavour,
    pub length_um: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub cgg: f64,
    pub cgs: f64,
    pub cgd: f64,
    pub cgsol: f64,
    pub cgdol: f64,
    pub cjd: f64,
    pub vth: f64,
}

impl DcPoint {
    /// Gate capacitance with both overlaps, which the PSP cgg leaves out.
    pub fn gate_capacitance(&self) -> f64 {
        self.cgg + self.cgsol + self.cgdol
    }
}

/// Gate-referred noise of one device at one bias, per um of width: Sv times W.
#[derive(Clone, Debug, PartialEq)]
pub struct NoisePoint {
    pub flavour: Flavour,
    pub length_um: f64,
    pub density: f64,
    pub id: f64,
    pub vgs: f64,
    pub vds: f64,
    pub gm: f64,
    pub frequencies: Vec<f64>,
    pub sv_width: Vec<f64>,
    pub flicker: Flicker,
}

/// Sv = kf / (W L f^slope) + white / W, fitted to the spectrum of a noise point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Flicker {
    /// K/Cox in V^2 um^2 at 1 Hz.
    pub kf: f64,
    pub slope: f64,
    /// White floor times W, in V^2 um / Hz.
    pub white: f64,
    pub greatest_error: f64,
}

impl Flicker {
    pub fn sv(&self, width_um: f64, length_um: f64, frequency: f64) -> f64 {
        self.kf / (width_um * length_um * frequency.powf(self.slope)) + self.white / width_um
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct LengthFit {
    pub flavour: Flavour,
    pub length_um: f64,
    pub fit: EkvFit,
}

impl LengthFit {
    /// Specific current per um of width.
    pub fn specific_current_per_um(&self) -> f64 {
        self.fit.specific_current / TABLE_WIDTH_UM
    }

    /// Specific current of one square, W = L.
    pub fn specific_current_per_square(&self) -> f64 {
        self.fit.specific_current * self.length_um / TABLE_WIDTH_UM
    }
}

#[derive(Clone, Debug)]
pub struct Table {
    pub corner: Corner,
    pub dc: Vec<DcPoint>,
    pub noise: Vec<NoisePoint>,
    pub fits: Vec<LengthFit>,
}

// DECK
pub fn vgs_values() -> Vec<f64> {
    let count = (VGS_STOP / VGS_STEP).round() as usize;
    (0..=count).map(|step| step as f64 * VGS_STEP).collect()
}

pub fn sweeps() -> Vec<(f64, f64)> {
    VSB_VALUES
        .iter()
        .flat_map(|vsb| VDS_VALUES.iter().map(move |vds| (*vds, *vsb)))
        .collect()
}

pub fn step_count() -> usize {
    sweeps().len() + NOISE_DENSITIES.len() * (1 + Device::all().len())
}

fn noise_frequency_count() -> usize {
    let decades = (NOISE_STOP_HZ / NOISE_START_HZ).log10().round() as usize;
    decades * NOISE_DECADE_POINTS as usize + 1
}

fn dc_file(sweep: usize, device: &Device) -> String {
    format!("dc{}_{}.txt", sweep + 1, device.sweep_instance())
}

fn op_file(bias: usize, device: &Device) -> String {
    format!("op{}_{}.txt", bias + 1, device.noise_instance())
}

fn noise_file(bias: usize, device: &Device) -> String {
    format!("noise{}_{}.txt", bias + 1, device.noise_instance())
}

fn noise_nodes(device: &Device) -> (String, String, String) {
    let name = device.noise_instance();
    (format!("{name}_d"), format!("{name}_g"), format!("i{}", &name[1..]))
}

/// One deck for the corner: every device of the grid swept in DC, and a second copy of each
/// biased by a current for .noise. ngspice loads the models once.
pub fn deck(corner: &Corner) -> String {
    let devices = Device::all();
    let mut text = String::new();
    let _ = writeln!(text, "* sulgm gm/ID tables at corner {}, {} and {} C\n", corner.name, corner.mos_library(), corner.temp);
    let _ = writeln!(text, ".lib cornerMOShv.lib {}", corner.mos_library());
    let _ = writeln!(text, ".temp {}\n", corner.temp);

    text.push_str("* SWEEP SOURCES\n");
    text.push_str("* PMOS terminals mirror the NMOS ones around the grounded sources.\n");
    text.push_str("Vgs g 0 0\nVds d 0 0\nVsb sb 0 0\n");
    text.push_str("Egp gp 0 g 0 -1\nEdp dp 0 d 0 -1\nEbn bn 0 sb 0 -1\n\n");

    text.push_str("* SWEPT DEVICES\n");
    for device in &devices {
        let (drain, gate, bulk) = match device.flavour {
            Flavour::Nmos => ("d", "g", "bn"),
            Flavour::Pmos => ("dp", "gp", "sb"),
        };
        let _ = writeln!(
            text,
            "{} {drain} {gate} 0 {bulk} {} w={}u l={}u",
            device.sweep_instance(),
            device.flavour.device(),
            TABLE_WIDTH_UM,
            device.length_um
        );
    }

    text.push_str("\n* NOISE DEVICES\n");
    text.push_str("* A current sets each drain current, and a limited high-gain source drives the gate so\n");
    text.push_str("* that the drain sits at NOISE_VDS. The gate then carries the gate-referred noise.\n");
    text.push_str("* The 1 Tohm resistor keeps the drain node solvable while a device is still off.\n");
    let _ = writeln!(text, "Vnref nref 0 {NOISE_VDS}\nVpref pref 0 {}", -NOISE_VDS);
    for device in &devices {
        let (drain, gate, source) = noise_nodes(device);
        let current = NOISE_DENSITIES[0] * TABLE_WIDTH_UM;
        match device.flavour {
            Flavour::Nmos => {
                let _ = writeln!(text, "{source} 0 {drain} dc {current:e} ac 1");
                let _ = writeln!(text, "b{}_g {gate} 0 v = 1.8 + 2*tanh(500*(v({drain})-v(nref)))", &source[1..]);
                let _ = writeln!(text, "r{}_d {drain} nref 1e12", &source[1..]);
            }
            Flavour::Pmos => {
                let _ = writeln!(text, "{source} {drain} 0 dc {current:e} ac 1");
                let _ = writeln!(text, "b{}_g {gate} 0 v = -1.8 + 2*tanh(500*(v({drain})-v(pref)))", &source[1..]);
                let _ = writeln!(text, "r{}_d {drain} pref 1e12", &source[1..]);
            }
        }
        let _ = writeln!(
            text,
            "{} {drain} {gate} 0 0 {} w={}u l={}u",
            device.noise_instance(),
            device.flavour.device(),
            TABLE_WIDTH_UM,
            device.length_um
        );
    }

    text.push_str("\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n");
    let mut saved = vec!["all".to_string()];
    for device in &devices {
        for quantity in DC_VECTORS {
            saved.push(Device::vector(&device.sweep_instance(), device.flavour, quantity));
        }
        for quantity in ["ids", "gm"] {
            saved.push(Device::vector(&device.noise_instance(), device.flavour, quantity));
        }
    }
    for chunk in saved.chunks(8) {
        let _ = writeln!(text, "save {}", chunk.join(" "));
    }

    let total = step_count();
    let mut step = 0;
    text.push_str("\n* DC SWEEPS\n");
    for (index, (vds, vsb)) in sweeps().into_iter().enumerate() {
        let _ = writeln!(text, "alter Vds dc = {vds}\nalter Vsb dc = {vsb}\ndc Vgs 0 {VGS_STOP} {VGS_STEP}");
        for device in &devices {
            let vectors: Vec<String> = DC_VECTORS
                .iter()
                .map(|quantity| Device::vector(&device.sweep_instance(), device.flavour, quantity))
                .collect();
            let _ = writeln!(text, "wrdata {} {}", dc_file(index, device), vectors.join(" "));
        }
        step += 1;
        let _ = writeln!(text, "destroy all\necho \"sulgm step {step} of {total}\"");
    }

    text.push_str("\n* NOISE\n");
    for (bias, density) in NOISE_DENSITIES.iter().enumerate() {
        for device in &devices {
            let (_, _, source) = noise_nodes(device);
            let _ = writeln!(text, "alter {source} dc = {:e}", density * TABLE_WIDTH_UM);
        }
        text.push_str("op\n");
        for device in &devices {
            let (drain, gate, _) = noise_nodes(device);
            let instance = device.noise_instance();
            let _ = writeln!(
                text,
                "wrdata {} v({gate}) v({drain}) {} {}",
                op_file(bias, device),
                Device::vector(&instance, device.flavour, "ids"),
                Device::vector(&instance, device.flavour, "gm")
            );
        }
        step += 1;
        let _ = writeln!(text, "destroy all\necho \"sulgm step {step} of {total}\"");
        for device in &devices {
            let (_, gate, source) = noise_nodes(device);
            let _ = writeln!(
                text,
                "noise v({gate}) {source} dec {NOISE_DECADE_POINTS} {NOISE_START_HZ} {NOISE_STOP_HZ}\nsetplot previous\nwrdata {} onoise_spectrum",
                noise_file(bias, device)
            );
            step += 1;
            let _ = writeln!(text, "destroy all\necho \"sulgm step {step} of {total}\"");
        }
    }
    text.push_str("echo \"sulgm tables done\"\n.endc\n.end\n");
    text
}

// RUN
/// Runs the corner's deck in its run folder and reads the table from what ngspice wrote.
pub fn build(corner: &Corner, folder: &Path, on_step: impl FnMut(usize)) -> Result<Table, SpiceError> {
    let mut on_step = on_step;
    let log = spice::run(folder, &deck(corner), |line| {
        if let Some(step) = parse_step(line) {
            on_step(step);
        }
    })?;
    if !log.lines().any(|line| line.trim() == "sulgm tables done") {
        return Err(SpiceError::Output(format!(
            "the deck stopped before its end, see {}",
            folder.join(spice::LOG).display()
        )));
    }
    read_run(corner, folder)
}

fn parse_step(line: &str) -> Option<usize> {
    let rest = line.trim().strip_prefix("sulgm step ")?;
    rest.split_whitespace().next()?.parse().ok()
}

/// Reads every file that the deck writes. A missing, short or garbled file fails the table.
pub fn read_run(corner: &Corner, folder: &Path) -> Result<Table, SpiceError> {
    let devices = Device::all();
    let grid = vgs_values();
    let mut dc = Vec::new();
    for (index, (vds, vsb)) in sweeps().into_iter().enumerate() {
        for device in &devices {
            let path = folder.join(dc_file(index, device));
            let data = DataFile::read(&path)?;
            let sweep = data.column("v-sweep")?;
            if sweep.len() != grid.len() || sweep.iter().zip(&grid).any(|(read, planned)| (read - planned).abs() > 1e-6) {
                return Err(SpiceError::Output(format!(
                    "{} holds {} points, not the {} of the VGS grid",
                    path.display(),
                    sweep.len(),
                    grid.len()
                )));
            }
            let mut columns = Vec::new();
            for quantity in DC_VECTORS {
                columns.push(data.column(&Device::vector(&device.sweep_instance(), device.flavour, quantity))?);
            }
            let per_um = |column: usize, row: usize| columns[column][row] / TABLE_WIDTH_UM;
            for (row, vgs) in grid.iter().enumerate() {
                dc.push(DcPoint {
                    flavour: device.flavour,
                    length_um: device.length_um,
                    vgs: *vgs,
                    vds,
                    vsb,
                    id: per_um(0, row),
                    gm: per_um(1, row),
                    gds: per_um(2, row),
                    gmb: per_um(3, row),
                    cgg: per_um(4, row),
                    cgs: per_um(5, row),
                    cgd: per_um(6, row),
                    cgsol: per_um(7, row),
                    cgdol: per_um(8, row),
                    cjd: per_um(9, row),
                    vth: columns[10][row],
                });
            }
        }
    }

    let mut noise = Vec::new();
    for (bias, density) in NOISE_DENSITIES.iter().enumerate() {
        for device in &devices {
            let (drain, gate, _) = noise_nodes(device);
            let instance = device.noise_instance();
            let op_path = folder.join(op_file(bias, device));
            let op = DataFile::read(&op_path)?;
            let single = |name: &str| -> Result<f64, SpiceError> {
                let column = op.column(name)?;
                match column.as_slice() {
                    [value] => Ok(*value),
                    _ => Err(SpiceError::Output(format!("{} holds {} rows, not one", op_path.display(), column.len()))),
                }
            };
            let vgs = single(&format!("v({gate})"))?.abs();
            let vds = single(&format!("v({drain})"))?.abs();
            let id = single(&Device::vector(&instance, device.flavour, "ids"))? / TABLE_WIDTH_UM;
            let gm = single(&Device::vector(&instance, device.flavour, "gm"))? / TABLE_WIDTH_UM;
            if (vds - NOISE_VDS).abs() > NOISE_VDS_TOLERANCE || (id / density - 1.0).abs() > 1e-2 {
                return Err(SpiceError::Output(format!(
                    "{} {} um at {density:e} A/um did not reach its bias: VDS {vds:.4} V, ID {id:e} A/um, VGS {vgs:.3} V",
                    device.flavour.device(),
                    device.length_um
                )));
            }
            let noise_path = folder.join(noise_file(bias, device));
            let spectrum = DataFile::read(&noise_path)?;
            let frequencies = spectrum.column("frequency")?;
            let onoise = spectrum.column("onoise_spectrum")?;
            if frequencies.len() != noise_frequency_count() {
                return Err(SpiceError::Output(format!(
                    "{} holds {} frequencies, not {}",
                    noise_path.display(),
                    frequencies.len(),
                    noise_frequency_count()
                )));
            }
            let sv_width: Vec<f64> = onoise.iter().map(|density| density * density * TABLE_WIDTH_UM).collect();
            let flicker = fit_flicker(&frequencies, &sv_width, device.length_um)
                .map_err(|reason| SpiceError::Output(format!("{}: {reason}", noise_path.display())))?;
            noise.push(NoisePoint {
                flavour: device.flavour,
                length_um: device.length_um,
                density: *density,
                id,
                vgs,
                vds,
                gm,
                frequencies,
                sv_width,
                flicker,
            });
        }
    }

    let fits = fit_lengths(corner, &dc).map_err(SpiceError::Output)?;
    Ok(Table {
        corner: corner.clone(),
        dc,
        noise,
        fits,
    })
}

pub fn fit_lengths(corner: &Corner, dc: &[DcPoint]) -> Result<Vec<LengthFit>, String> {
    let thermal = ekv::thermal_voltage(corner.temp);
    let mut fits = Vec::new();
    for device in Device::all() {
        let points: Vec<&DcPoint> = dc
            .iter()
            .filter(|point| {
                point.flavour == device.flavour
                    && point.length_um == device.length_um
                    && point.vds == FIT_VDS
                    && point.vsb == 0.0
            })
            .collect();
        let currents: Vec<f64> = points.iter().map(|point| point.id * TABLE_WIDTH_UM).collect();
        let gms: Vec<f64> = points.iter().map(|point| point.gm * TABLE_WIDTH_UM).collect();
        let fit = ekv::fit(&currents, &gms, thermal)
            .map_err(|reason| format!("EKV fit of {} {} um: {reason}", device.flavour.device(), device.length_um))?;
        fits.push(LengthFit {
            flavour: device.flavour,
            length_um: device.length_um,
            fit,
        });
    }
    Ok(fits)
}

// FLICKER FIT
/// Fits Sv W = kf / (L f^slope) + white to a spectrum. The flicker terms come from a line in
/// log-log below 100 Hz once the white floor is taken off, and the floor from the top frequency.
pub fn fit_flicker(frequencies: &[f64], sv_width: &[f64], length_um: f64) -> Result<Flicker, String> {
    const ROUNDS: usize = 20;
    const FLICKER_TOP_HZ: f64 = 100.0;
    if frequencies.len() != sv_width.len() || frequencies.len() < 4 {
        return Err("the spectrum is too short".to_string());
    }
    if sv_width.iter().any(|value| !(*value > 0.0)) || frequencies.iter().any(|value| !(*value > 0.0)) {
        return Err("the spectrum holds a value that is not positive".to_string());
    }
    let top = frequencies.len() - 1;
    let mut white = sv_width[top];
    let mut amplitude = 0.0;
    let mut slope = 1.0;
    for _ in 0..ROUNDS {
        let points: Vec<(f64, f64)> = frequencies
            .iter()
            .zip(sv_width)
            .filter(|(frequency, _)| **frequency <= FLICKER_TOP_HZ)
            .map(|(frequency, value)| (frequency.ln(), value - white))
            .collect();
        if points.len() < 3 || points.iter().any(|(_, flicker)| *flicker <= 0.0) {
            return Err("the spectrum has no flicker region above its white floor below 100 Hz".to_string());
        }
        let count = points.len() as f64;
        let logs: Vec<(f64, f64)> = points.iter().map(|(x, y)| (*x, y.ln())).collect();
        let mean_x = logs.iter().map(|p| p.0).sum::<f64>() / count;
        let mean_y = logs.iter().map(|p| p.1).sum::<f64>() / count;
        let covariance: f64 = logs.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum();
        let variance: f64 = logs.iter().map(|p| (p.0 - mean_x).powi(2)).sum();
        slope = -covariance / variance;
        amplitude = (mean_y + slope * mean_x).exp();
        white = sv_width[top] - amplitude / frequencies[top].powf(slope);
        if white <= 0.0 {
            return Err("the flicker line reaches above the spectrum at the top frequency".to_string());
        }
    }
    let flicker = Flicker {
        kf: amplitude * length_um,
        slope,
        white,
        greatest_error: 0.0,
    };
    let greatest_error = frequencies
        .iter()
        .zip(sv_width)
        .map(|(frequency, value)| (flicker.sv(1.0, length_um, *frequency) / value - 1.0).abs())
        .fold(0.0, f64::max);
    if greatest_error > FLICKER_FIT_TOLERANCE {
        return Err(format!(
            "the flicker fit misses the spectrum by {:.1}%, more than {:.0}%",
            greatest_error * 100.0,
            FLICKER_FIT_TOLERANCE * 100.0
        ));
    }
    Ok(Flicker { greatest_error, ..flicker })
}

// FILES
pub fn table_path(folder: &Path, corner: &str) -> PathBuf {
    folder.join(format!("{corner}.csv"))
}

pub fn noise_path(folder: &Path, corner: &str) -> PathBuf {
    folder.join(format!("{corner}.noise.csv"))
}

pub fn fit_path(folder: &Path, corner: &str) -> PathBuf {
    folder.join(format!("{corner}.ekv.csv"))
}

const TABLE_HEADER: &str = "flavour,l_um,vgs_v,vds_v,vsb_v,id_a_per_um,gm_s_per_um,gds_s_per_um,gmb_s_per_um,cgg_f_per_um,cgs_f_per_um,cgd_f_per_um,cgsol_f_per_um,cgdol_f_per_um,cjd_f_per_um,vth_v,gm_over_id,ic";
const NOISE_HEADER: &str = "flavour,l_um,density_a_per_um,id_a_per_um,vgs_v,vds_v,gm_s_per_um,kf_v2_um2,slope,white_v2_um_per_hz,fit_error,frequencies_hz,sv_v2_um_per_hz";
const FIT_HEADER: &str = "flavour,l_um,is_a,is_a_per_square,n,rms_error,greatest_error,points";

impl Table {
    /// A typical-corner table of pure flicker noise, one point for each (density, kf), for unit tests.
    #[cfg(test)]
    pub fn flicker_only(flavour: Flavour, length_um: f64, points: &[(f64, f64)]) -> Table {
        let noise = points
            .iter()
            .map(|(density, kf)| NoisePoint {
                flavour,
                length_um,
                density: *density,
                id: *density,
                vgs: 0.8,
                vds: NOISE_VDS,
                gm: 1e-6,
                frequencies: vec![],
                sv_width: vec![],
                flicker: Flicker {
                    kf: *kf,
                    slope: 1.0,
                    white: 0.0,
                    greatest_error: 0.0,
                },
            })
            .collect();
        Table {
            corner: Corner::typical(),
            dc: vec![],
            noise,
            fits: vec![],
        }
    }

    pub fn fit(&self, flavour: Flavour, length_um: f64) -> Option<&LengthFit> {
        self.fits.iter().find(|fit| fit.flavour == flavour && fit.length_um == length_um)
    }

    pub fn inversion_coefficient(&self, point: &DcPoint) -> Option<f64> {
        self.fit(point.flavour, point.length_um).map(|fit| point.id / fit.specific_current_per_um())
    }

    pub fn write(&self, folder: &Path) -> Result<(), String> {
        fs::create_dir_all(folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))?;
        let mut table = String::with_capacity(self.dc.len() * 200);
        table.push_str(TABLE_HEADER);
        table.push('\n');
        for point in &self.dc {
            let ic = self.inversion_coefficient(point).ok_or("a length has no EKV fit")?;
            let _ = writeln!(
                table,
                "{},{},{:.3},{},{},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:.6},{:.6},{:e}",
                point.flavour.label(),
                point.length_um,
                point.vgs,
                point.vds,
                point.vsb,
                point.id,
                point.gm,
                point.gds,
                point.gmb,
                point.cgg,
                point.cgs,
                point.cgd,
                point.cgsol,
                point.cgdol,
                point.cjd,
                point.vth,
                point.gm / point.id,
                ic
            );
        }
        let mut noise = String::new();
        noise.push_str(NOISE_HEADER);
        noise.push('\n');
        for point in &self.noise {
            let join = |values: &[f64]| values.iter().map(|value| format!("{value:e}")).collect::<Vec<_>>().join(" ");
            let _ = writeln!(
                noise,
                "{},{},{:e},{:e},{:.6},{:.6},{:e},{:e},{:.6},{:e},{:.6},{},{}",
                point.flavour.label(),
                point.length_um,
                point.density,
                point.id,
                point.vgs,
                point.vds,
                point.gm,
                point.flicker.kf,
                point.flicker.slope,
                point.flicker.white,
                point.flicker.greatest_error,
                join(&point.frequencies),
                join(&point.sv_width)
            );
        }
        let mut fits = String::new();
        fits.push_str(FIT_HEADER);
        fits.push('\n');
        for fit in &self.fits {
            let _ = writeln!(
                fits,
                "{},{},{:e},{:e},{:.6},{:.6},{:.6},{}",
                fit.flavour.label(),
                fit.length_um,
                fit.fit.specific_current,
                fit.specific_current_per_square(),
                fit.fit.slope_factor,
                fit.fit.rms_error,
                fit.fit.greatest_error,
                fit.fit.points
            );
        }
        for (path, text) in [
            (table_path(folder, &self.corner.name), table),
            (noise_path(folder, &self.corner.name), noise),
            (fit_path(folder, &self.corner.name), fits),
        ] {
            fs::write(&path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
        }
        Ok(())
    }

    /// Reads the three files of a corner that `write` made.
    pub fn load(folder: &Path, corner: &Corner) -> Result<Table, String> {
        let name = &corner.name;
        let dc = read_rows(&table_path(folder, name), TABLE_HEADER, |fields| {
            let number = |index: usize| number(fields, index);
            Ok(DcPoint {
                flavour: flavour(fields[0])?,
                length_um: number(1)?,
                vgs: number(2)?,
                vds: number(3)?,
                vsb: number(4)?,
                id: number(5)?,
                gm: number(6)?,
                gds: number(7)?,
                gmb: number(8)?,
                cgg: number(9)?,
                cgs: number(10)?,
                cgd: number(11)?,
                cgsol: number(12)?,
                cgdol: number(13)?,
                cjd: number(14)?,
                vth: number(15)?,
            })
        })?;
        let noise = read_rows(&noise_path(folder, name), NOISE_HEADER, |fields| {
            let number = |index: usize| number(fields, index);
            let list = |index: usize| -> Result<Vec<f64>, String> {
                fields[index]
                    .split_whitespace()
                    .map(|value| value.parse::<f64>().map_err(|_| format!("\"{value}\" is not a number")))
                    .collect()
            };
            let frequencies = list(11)?;
            let sv_width = list(12)?;
            if frequencies.len() != sv_width.len() || frequencies.is_empty() {
                return Err("the spectrum's frequencies and values differ in count".to_string());
            }
            Ok(NoisePoint {
                flavour: flavour(fields[0])?,
                length_um: number(1)?,
                density: number(2)?,
                id: number(3)?,
                vgs: number(4)?,
                vds: number(5)?,
                gm: number(6)?,
                flicker: Flicker {
                    kf: number(7)?,
                    slope: number(8)?,
                    white: number(9)?,
                    greatest_error: number(10)?,
                },
                frequencies,
                sv_width,
            })
        })?;
        let fits = read_rows(&fit_path(folder, name), FIT_HEADER, |fields| {
            let number = |index: usize| number(fields, index);
            Ok(LengthFit {
                flavour: flavour(fields[0])?,
                length_um: number(1)?,
                fit: EkvFit {
                    specific_current: number(2)?,
                    slope_factor: number(4)?,
                    rms_error: number(5)?,
                    greatest_error: number(6)?,
                    points: number(7)? as usize,
                },
            })
        })?;
        let expected_dc = Device::all().len() * sweeps().len() * vgs_values().len();
        let expected_noise = Device::all().len() * NOISE_DENSITIES.len();
        if dc.len() != expected_dc || noise.len() != expected_noise || fits.len() != Device::all().len() {
            return Err(format!(
                "the tables of corner {name} in {} are incomplete: {} of {expected_dc} DC points, {} of {expected_noise} noise points, {} of {} fits",
                folder.display(),
                dc.len(),
                noise.len(),
                fits.len(),
                Device::all().len()
            ));
        }
        Ok(Table {
            corner: corner.clone(),
            dc,
            noise,
            fits,
        })
    }

    /// The DC point of a device at exactly this bias, from the grid.
    pub fn point(&self, flavour: Flavour, length_um: f64, vgs: f64, vds: f64, vsb: f64) -> Option<&DcPoint> {
        self.dc.iter().find(|point| {
            point.flavour == flavour
                && point.length_um == length_um
                && (point.vgs - vgs).abs() < 1e-6
                && point.vds == vds
                && point.vsb == vsb
        })
    }

    pub fn noise_point(&self, flavour: Flavour, length_um: f64, density: f64) -> Option<&NoisePoint> {
        self.noise.iter().find(|point| {
            point.flavour == flavour && point.length_um == length_um && (point.density / density - 1.0).abs() < 1e-9
        })
    }

    /// Gate-referred noise density of one device, in V^2/Hz, from the noise points of its length.
    /// The flicker and white terms are interpolated in log current density between the two
    /// neighbouring bias points.
    pub fn gate_noise(&self, flavour: Flavour, length_um: f64, width_um: f64, current: f64, frequency: f64) -> Result<f64, String> {
        let density = current / width_um;
        let mut points: Vec<&NoisePoint> = self
            .noise
            .iter()
            .filter(|point| point.flavour == flavour && point.length_um == length_um)
            .collect();
        if points.is_empty() {
            return Err(format!("{} has no noise points at L = {length_um} um", flavour.device()));
        }
        points.sort_by(|a, b| a.density.total_cmp(&b.density));
        let (least, greatest) = (points[0].density, points[points.len() - 1].density);
        if density < least * (1.0 - 1e-9) || density > greatest * (1.0 + 1e-9) {
            return Err(format!(
                "{density:e} A/um lies outside the noise points of {} at L = {length_um} um, {least:e} to {greatest:e} A/um",
                flavour.device()
            ));
        }
        let upper = points.iter().position(|point| point.density >= density * (1.0 - 1e-9)).unwrap_or(points.len() - 1);
        let lower = upper.saturating_sub(1);
        let (low, high) = (points[lower], points[upper]);
        let sv = |point: &NoisePoint| point.flicker.sv(width_um, length_um, frequency);
        if lower == upper || (high.density / density - 1.0).abs() < 1e-9 {
            return Ok(sv(high));
        }
        let fraction = (density.ln() - low.density.ln()) / (high.density.ln() - low.density.ln());
        Ok((sv(low).ln() + fraction * (sv(high).ln() - sv(low).ln())).exp())
    }
}

fn flavour(text: &str) -> Result<Flavour, String> {
    Flavour::from_label(text).ok_or_else(|| format!("\"{text}\" is not a device flavour"))
}

fn number(fields: &[&str], index: usize) -> Result<f64, String> {
    let text = fields[index];
    let value: f64 = text.parse().map_err(|_| format!("\"{text}\" is not a number"))?;
    if value.is_finite() {
        Ok(value)
    } else {
        Err(format!("\"{text}\" is not a finite number"))
    }
}

fn read_rows<T>(path: &Path, header: &str, parse: impl Fn(&[&str]) -> Result<T, String>) -> Result<Vec<T>, String> {
    let text = fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
    let mut lines = text.lines();
    if lines.next() != Some(header) {
        return Err(format!("{} does not begin with the table header", path.display()));
    }
    let columns = header.split(',').count();
    lines
        .enumerate()
        .map(|(index, line)| {
            let fields: Vec<&str> = line.split(',').collect();
            if fields.len() != columns {
                return Err(format!("{} line {}: {} fields, not {columns}", path.display(), index + 2, fields.len()));
            }
            parse(&fields).map_err(|reason| format!("{} line {}: {reason}", path.display(), index + 2))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn deck_loads_the_corner_once_and_counts_its_steps() {
        let text = deck(&Corner::typical());
        assert_eq!(text.matches("\n.lib ").count(), 1);
        assert!(text.contains(".lib cornerMOShv.lib mos_tt\n.temp 27\n"));
        assert_eq!(text.matches("\ndc Vgs ").count(), sweeps().len());
        assert_eq!(text.matches("\nnoise v(").count(), NOISE_DENSITIES.len() * Device::all().len());
        assert!(text.contains(&format!("sulgm step {} of {}", step_count(), step_count())));
        assert!(text.contains("xn1 d g 0 bn sg13_hv_nmos w=10u l=0.45u"));
        assert!(text.contains("xp5 dp gp 0 sb sg13_hv_pmos w=10u l=8u"));
        assert!(!text.contains(" m="));
    }

    #[test]
    fn grid_counts() {
        assert_eq!(vgs_values().len(), 361);
        assert_eq!(sweeps().len(), 32);
        assert_eq!(noise_frequency_count(), 51);
        assert_eq!(parse_step("sulgm step 12 of 122"), Some(12));
        assert_eq!(parse_step("No. of Data Rows : 361"), None);
    }

    fn spectrum(kf: f64, slope: f64, white: f64, length_um: f64) -> (Vec<f64>, Vec<f64>) {
        let frequencies: Vec<f64> = (0..61).map(|step| 10f64.powf(step as f64 / 10.0)).collect();
        let flicker = Flicker {
            kf,
            slope,
            white,
            greatest_error: 0.0,
        };
        let values = frequencies.iter().map(|frequency| flicker.sv(1.0, length_um, *frequency)).collect();
        (frequencies, values)
    }

    #[test]
    fn flicker_fit_recovers_its_terms() {
        let (frequencies, values) = spectrum(3.8e-10, 1.05, 5e-15, 2.0);
        let fitted = fit_flicker(&frequencies, &values, 2.0).unwrap();
        assert!((fitted.kf / 3.8e-10 - 1.0).abs() < 1e-3, "{fitted:?}");
        assert!((fitted.slope - 1.05).abs() < 1e-3, "{fitted:?}");
        assert!((fitted.white / 5e-15 - 1.0).abs() < 1e-3, "{fitted:?}");
    }

    #[test]
    fn flicker_fit_refuses_a_bad_spectrum() {
        let (frequencies, values) = spectrum(3.8e-10, 1.0, 5e-15, 2.0);
        let mut bent = values.clone();
        for (value, frequency) in bent.iter_mut().zip(&frequencies) {
            if *frequency > 1e3 && *frequency < 1e5 {
                *value *= 2.0;
            }
        }
        assert!(fit_flicker(&frequencies, &bent, 2.0).is_err());
        let mut negative = values.clone();
        negative[3] = -1e-12;
        assert!(fit_flicker(&frequencies, &negative, 2.0).is_err());
        let (_, flat) = spectrum(0.0, 1.0, 5e-15, 2.0);
        assert!(fit_flicker(&frequencies, &flat, 2.0).is_err());
        assert!(fit_flicker(&frequencies[..3], &values[..3], 2.0).is_err());
    }

    #[test]
    fn gate_noise_interpolates_in_log_density() {
        let table = Table::flicker_only(Flavour::Pmos, 1.0, &[(1e-9, 1e-10), (1e-7, 4e-10)]);
        let exact = table.gate_noise(Flavour::Pmos, 1.0, 1000.0, 1e-6, 1e3).unwrap();
        assert!((exact / (1e-10 / 1000.0 / 1e3) - 1.0).abs() < 1e-9);
        // One decade up of two: the geometric mean of 1 and 4.
        let between = table.gate_noise(Flavour::Pmos, 1.0, 1000.0, 1e-5, 1e3).unwrap();
        assert!((between / (2e-10 / 1000.0 / 1e3) - 1.0).abs() < 1e-9, "{between}");
        let reversed = Table::flicker_only(Flavour::Pmos, 1.0, &[(1e-7, 4e-10), (1e-9, 1e-10)]);
        assert_eq!(reversed.gate_noise(Flavour::Pmos, 1.0, 1000.0, 1e-5, 1e3).unwrap(), between);
        assert!(table.gate_noise(Flavour::Pmos, 1.0, 1000.0, 1e-3, 1e3).is_err());
        assert!(table.gate_noise(Flavour::Pmos, 1.0, 1000.0, 1e-7, 1e3).is_err());
        assert!(table.gate_noise(Flavour::Nmos, 1.0, 1000.0, 1e-6, 1e3).is_err());
        assert!(table.gate_noise(Flavour::Pmos, 2.0, 1000.0, 1e-6, 1e3).is_err());
    }
}
