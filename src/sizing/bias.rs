use std::borrow::Cow;

use crate::design::{Design, Mos, Role};
use crate::sizing::tables::{DcPoint, Flavour, Table, VGS_STEP};

/// The reference current that the chip's bias generator draws out of IBIAS through M8, from the
/// pin table of the plan.
pub const IBIAS: f64 = 2e-6;
/// Fixed-point steps of the tail loop, which settles to 1e-9 in under ten.
const TAIL_STEPS: usize = 50;
const TAIL_TOLERANCE: f64 = 1e-9;
const BISECTION_STEPS: usize = 60;

/// One VGS sweep at one VDS, in rising VGS on the table's grid.
type Curve<'a> = (f64, Vec<&'a DcPoint>);

/// The VSB = 0 sweeps of every flavour and length of one table, gathered once, so that the
/// optimiser's many design points find a device's sweeps without a pass over the whole table.
pub struct Sweeps<'a> {
    pub table: &'a Table,
    /// Each device's sweeps, with the VDS of a sweep that is not on the table's VGS grid.
    devices: Vec<(Flavour, f64, Vec<Curve<'a>>, Option<f64>)>,
}

impl<'a> Sweeps<'a> {
    pub fn new(table: &'a Table) -> Sweeps<'a> {
        let mut devices: Vec<(Flavour, f64, Vec<&'a DcPoint>)> = Vec::new();
        for point in table.dc.iter().filter(|point| point.vsb == 0.0) {
            match devices
                .iter_mut()
                .find(|(flavour, length, _)| *flavour == point.flavour && *length == point.length_um)
            {
                Some((_, _, points)) => points.push(point),
                None => devices.push((point.flavour, point.length_um, vec![point])),
            }
        }
        Sweeps {
            table,
            devices: devices
                .into_iter()
                .map(|(flavour, length, points)| {
                    let curves = group(points);
                    let irregular = irregular(&curves);
                    (flavour, length, curves, irregular)
                })
                .collect(),
        }
    }

    fn curves(&self, flavour: Flavour, length_um: f64) -> Option<(&[Curve<'a>], Option<f64>)> {
        self.devices
            .iter()
            .find(|(kind, length, _, _)| *kind == flavour && *length == length_um)
            .map(|(_, _, curves, irregular)| (curves.as_slice(), *irregular))
    }
}

/// The VDS of the first sweep that is too short or off the table's VGS grid.
fn irregular(curves: &[Curve]) -> Option<f64> {
    curves
        .iter()
        .find(|(_, curve)| {
            curve.len() < 2
                || !curve
                    .iter()
                    .enumerate()
                    .all(|(index, point)| (point.vgs - index as f64 * VGS_STEP).abs() < 1e-6)
        })
        .map(|(vds, _)| *vds)
}

/// The points of one device as one VGS sweep for each VDS, both rising.
fn group<'a>(points: impl IntoIterator<Item = &'a DcPoint>) -> Vec<Curve<'a>> {
    let mut curves: Vec<Curve<'a>> = Vec::new();
    for point in points {
        match curves.iter_mut().find(|(vds, _)| *vds == point.vds) {
            Some((_, curve)) => curve.push(point),
            None => curves.push((point.vds, vec![point])),
        }
    }
    curves.sort_by(|a, b| a.0.total_cmp(&b.0));
    for (_, curve) in curves.iter_mut() {
        curve.sort_by(|a, b| a.vgs.total_cmp(&b.vgs));
    }
    curves
}

/// One device of the design on the tables of one corner, at VSB = 0, since every well and body
/// of the op-amp sits on its own source. Values are interpolated linearly in VDS and in VGS,
/// except the drain current, which is interpolated in log over VGS.
pub struct Device<'a> {
    pub name: &'static str,
    pub flavour: Flavour,
    pub width_um: f64,
    pub length_um: f64,
    /// One VGS sweep for each tabulated VDS, in rising VDS.
    curves: Cow<'a, [Curve<'a>]>,
}

impl<'a> Device<'a> {
    pub fn new(table: &'a Table, name: &'static str, flavour: Flavour, mos: &Mos) -> Result<Device<'a>, String> {
        let points = table
            .dc
            .iter()
            .filter(|point| point.flavour == flavour && point.length_um == mos.length_um && point.vsb == 0.0);
        let curves = group(points);
        let irregular = irregular(&curves);
        Device::checked(table, name, flavour, mos, Cow::Owned(curves), irregular)
    }

    pub fn from_sweeps<'s>(sweeps: &'s Sweeps<'a>, name: &'static str, flavour: Flavour, mos: &Mos) -> Result<Device<'s>, String>
    where
        'a: 's,
    {
        let (curves, irregular) = sweeps.curves(flavour, mos.length_um).unwrap_or((&[], None));
        Device::checked(sweeps.table, name, flavour, mos, Cow::Borrowed(curves), irregular)
    }

    fn checked(
        table: &Table,
        name: &'static str,
        flavour: Flavour,
        mos: &Mos,
        curves: Cow<'a, [Curve<'a>]>,
        irregular: Option<f64>,
    ) -> Result<Device<'a>, String> {
        if curves.is_empty() {
            return Err(format!(
                "{name}: the tables of corner {} hold no {} at L = {} um",
                table.corner.name,
                flavour.device(),
                mos.length_um
            ));
        }
        if let Some(vds) = irregular {
            return Err(format!("{name}: the VGS sweep at VDS {vds} V is not the table's grid"));
        }
        Ok(Device {
            name,
            flavour,
            width_um: mos.width_um(),
            length_um: mos.length_um,
            curves,
        })
    }

    pub fn of_role<'s>(sweeps: &'s Sweeps<'a>, design: &Design, role: Role) -> Result<Device<'s>, String>
    where
        'a: 's,
    {
        Device::from_sweeps(sweeps, role.name(), design.flavour(role), design.devices.device(role))
    }

    /// Whether `point` finds the bias inside the tables, without building its error.
    fn inside(&self, vgs: f64, vds: f64) -> bool {
        let (least, greatest) = (self.curves[0].0, self.curves[self.curves.len() - 1].0);
        let top = self.curves.iter().map(|(_, curve)| curve[curve.len() - 1].vgs).fold(f64::INFINITY, f64::min);
        vds >= least - 1e-9 && vds <= greatest + 1e-9 && vgs >= 0.0 && vgs <= top + 1e-9
    }

    /// The tabulated point per um of width at this bias. VSB is left at 0.
    pub fn point(&self, vgs: f64, vds: f64) -> Result<DcPoint, String> {
        let (least, greatest) = (self.curves[0].0, self.curves[self.curves.len() - 1].0);
        if !(vds >= least - 1e-9 && vds <= greatest + 1e-9) {
            return Err(format!(
                "{} at VDS {vds:.3} V lies outside the tables' {least} V to {greatest} V",
                self.name
            ));
        }
        let upper = self.curves.iter().position(|(value, _)| *value >= vds - 1e-9).unwrap_or(self.curves.len() - 1);
        let lower = upper.saturating_sub(1);
        let below = self.along_vgs(&self.curves[lower].1, vgs)?;
        if lower == upper || (self.curves[upper].0 - vds).abs() < 1e-9 {
            return self.along_vgs(&self.curves[upper].1, vgs);
        }
        let above = self.along_vgs(&self.curves[upper].1, vgs)?;
        let fraction = (vds - self.curves[lower].0) / (self.curves[upper].0 - self.curves[lower].0);
        Ok(blend(&below, &above, fraction, false, vgs, vds))
    }

    fn along_vgs(&self, curve: &[&DcPoint], vgs: f64) -> Result<DcPoint, String> {
        let top = curve[curve.len() - 1].vgs;
        if !(vgs >= 0.0 && vgs <= top + 1e-9) {
            return Err(format!("{} at VGS {vgs:.3} V lies outside the tables' 0 V to {top} V", self.name));
        }
        let lower = ((vgs / VGS_STEP).floor() as usize).min(curve.len() - 2);
        let fraction = (vgs - curve[lower].vgs) / VGS_STEP;
        Ok(blend(curve[lower], curve[lower + 1], fraction, true, vgs, curve[lower].vds))
    }

    /// Drain current of the whole device. It repeats the arithmetic of `point` for the current
    /// alone, since the bisections call it most of all.
    pub fn current(&self, vgs: f64, vds: f64) -> Result<f64, String> {
        if !self.inside(vgs, vds) {
            return Ok(self.point(vgs, vds)?.id * self.width_um);
        }
        let upper = self.curves.iter().position(|(value, _)| *value >= vds - 1e-9).unwrap_or(self.curves.len() - 1);
        let lower = upper.saturating_sub(1);
        let along = |curve: &[&DcPoint]| {
            let index = ((vgs / VGS_STEP).floor() as usize).min(curve.len() - 2);
            let fraction = (vgs - curve[index].vgs) / VGS_STEP;
            let (a, b) = (curve[index].id, curve[index + 1].id);
            if a > 0.0 && b > 0.0 {
                (a.ln() + fraction * (b.ln() - a.ln())).exp()
            } else {
                a + fraction * (b - a)
            }
        };
        let id = if lower == upper || (self.curves[upper].0 - vds).abs() < 1e-9 {
            along(&self.curves[upper].1)
        } else {
            let (below, above) = (along(&self.curves[lower].1), along(&self.curves[upper].1));
            let fraction = (vds - self.curves[lower].0) / (self.curves[upper].0 - self.curves[lower].0);
            below + fraction * (above - below)
        };
        Ok(id * self.width_um)
    }

    /// The VGS at which the device carries this current, by bisection over the table's VGS,
    /// with VDS following VGS through `vds_of`. The bracket first shrinks to where that VDS lies
    /// inside the tables.
    pub fn gate_voltage(&self, current: f64, vds_of: impl Fn(f64) -> f64) -> Result<f64, String> {
        let top = self.curves[0].1[self.curves[0].1.len() - 1].vgs;
        let steps = (top / VGS_STEP).round() as usize;
        let excess = |vgs: f64| self.current(vgs, vds_of(vgs)).map(|value| value - current);
        let inside = |vgs: &f64| self.inside(*vgs, vds_of(*vgs));
        let low = (0..=steps).map(|step| step as f64 * VGS_STEP).find(inside);
        let high = (0..=steps).rev().map(|step| step as f64 * VGS_STEP).find(inside);
        let (Some(mut low), Some(mut high)) = (low, high) else {
            return Err(format!("{} has no VGS at which its VDS lies inside the tables", self.name));
        };
        if low > high || excess(low)? > 0.0 || excess(high)? < 0.0 {
            return Err(format!(
                "{} cannot carry {:.3} uA with VGS between {low:.2} V and {high:.2} V, where its VDS lies inside the tables",
                self.name,
                current * 1e6
            ));
        }
        for _ in 0..BISECTION_STEPS {
            let middle = 0.5 * (low + high);
            if excess(middle)? < 0.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }

    /// The VGS of a diode-connected device that carries this current.
    pub fn diode_voltage(&self, current: f64) -> Result<f64, String> {
        self.gate_voltage(current, |vgs| vgs)
    }
}

/// Linear blend of two points. Along VGS the drain current blends in log where both carry
/// current, since below threshold it grows exponentially with VGS.
fn blend(a: &DcPoint, b: &DcPoint, fraction: f64, log_current: bool, vgs: f64, vds: f64) -> DcPoint {
    let linear = |x: f64, y: f64| x + fraction * (y - x);
    let id = if log_current && a.id > 0.0 && b.id > 0.0 {
        (a.id.ln() + fraction * (b.id.ln() - a.id.ln())).exp()
    } else {
        linear(a.id, b.id)
    };
    DcPoint {
        flavour: a.flavour,
        length_um: a.length_um,
        vgs,
        vds,
        vsb: a.vsb,
        id,
        gm: linear(a.gm, b.gm),
        gds: linear(a.gds, b.gds),
        gmb: linear(a.gmb, b.gmb),
        cgg: linear(a.cgg, b.cgg),
        cgs: linear(a.cgs, b.cgs),
        cgd: linear(a.cgd, b.cgd),
        cgsol: linear(a.cgsol, b.cgsol),
        cgdol: linear(a.cgdol, b.cgdol),
        cjd: linear(a.cjd, b.cjd),
        vth: linear(a.vth, b.vth),
    }
}

/// The operating point of the op-amp at one corner, with the output at VREF, as the DC feedback
/// through the pseudoresistor holds it. Voltages are magnitudes from each device's source.
#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub corner: String,
    pub vdd: f64,
    pub vref: f64,
    pub vsg8: f64,
    pub tail_current: f64,
    pub vsd5: f64,
    pub vsg1: f64,
    pub vsd1: f64,
    pub vgs3: f64,
    pub second_stage_current: f64,
    pub vsd7: f64,
    pub vgs6: f64,
    pub supply_current: f64,
    pub gm1: f64,
    pub gm3: f64,
    pub gm6: f64,
    /// Gate capacitance of M1, overlap included (DR12).
    pub cin: f64,
    pub tail_steps: usize,
}

/// Each branch current is read at its own device's VDS at this corner (DR3). M5 and M7 take
/// M8's gate voltage, which makes them copies of M8 only as far as their drains allow.
pub fn solve(table: &Table, design: &Design) -> Result<Bias, String> {
    solve_on(&Sweeps::new(table), design)
}

pub fn solve_on(sweeps: &Sweeps, design: &Design) -> Result<Bias, String> {
    let table = sweeps.table;
    let vdd = table.corner.vdd;
    let vref = vdd / 2.0;
    let input = Device::of_role(sweeps, design, Role::InputPair)?;
    let mirror = Device::of_role(sweeps, design, Role::Mirror)?;
    let tail = Device::of_role(sweeps, design, Role::Tail)?;
    let second = Device::of_role(sweeps, design, Role::SecondStage)?;
    let source = Device::of_role(sweeps, design, Role::CurrentSource)?;
    let diode = Device::of_role(sweeps, design, Role::BiasDiode)?;

    // BIAS FAMILY
    let vsg8 = diode.diode_voltage(IBIAS)?;

    // TAIL LOOP
    // The tail current sets M1's VSG and so the tail node, which sets M5's VSD and the tail current.
    let mut tail_current = IBIAS * design.devices.family_ratio(Role::Tail) as f64;
    let mut tail_steps = None;
    for step in 1..=TAIL_STEPS {
        let branch = tail_current / 2.0;
        let vgs3 = mirror.diode_voltage(branch)?;
        let vsg1 = input.gate_voltage(branch, |vsg| vref + vsg - vgs3)?;
        let next = tail.current(vsg8, vdd - vref - vsg1)?;
        let settled = (next - tail_current).abs() <= TAIL_TOLERANCE * tail_current;
        tail_current = next;
        if settled {
            tail_steps = Some(step);
            break;
        }
    }
    let Some(tail_steps) = tail_steps else {
        return Err(format!("the tail loop did not settle in {TAIL_STEPS} steps at corner {}", table.corner.name));
    };
    let branch = tail_current / 2.0;
    let vgs3 = mirror.diode_voltage(branch)?;
    let vsg1 = input.gate_voltage(branch, |vsg| vref + vsg - vgs3)?;
    let vsd1 = vref + vsg1 - vgs3;
    let vsd5 = vdd - vref - vsg1;

    // SECOND STAGE
    let vsd7 = vdd - vref;
    let second_stage_current = source.current(vsg8, vsd7)?;
    let vgs6 = second.gate_voltage(second_stage_current, |_| vref)?;

    let pair_point = input.point(vsg1, vsd1)?;
    Ok(Bias {
        corner: table.corner.name.clone(),
        vdd,
        vref,
        vsg8,
        tail_current,
        vsd5,
        vsg1,
        vsd1,
        vgs3,
        second_stage_current,
        vsd7,
        vgs6,
        supply_current: IBIAS + tail_current + second_stage_current,
        gm1: pair_point.gm * input.width_um,
        gm3: mirror.point(vgs3, vgs3)?.gm * mirror.width_um,
        gm6: second.point(vgs6, vref)?.gm * second.width_um,
        cin: pair_point.gate_capacitance() * input.width_um,
        tail_steps,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::corners::Corner;
    use crate::sizing::tables::{vgs_values, VDS_VALUES};

    const SLOPE: f64 = 0.1;

    /// An exponential device: ID per um = 1e-9 exp(VGS/0.1) (1 + 0.1 VDS) up to 1 V of VGS,
    /// gm per um exactly ID/0.1, and gate capacitance 1 fF/um.
    fn synthetic(flavour: Flavour, length_um: f64) -> Table {
        let mut dc = Vec::new();
        for vds in VDS_VALUES {
            for vgs in vgs_values() {
                let id = 1e-9 * (vgs.min(1.0) / SLOPE).exp() * (1.0 + 0.1 * vds);
                dc.push(DcPoint {
                    flavour,
                    length_um,
                    vgs,
                    vds,
                    vsb: 0.0,
                    id,
                    gm: id / SLOPE,
                    gds: 0.0,
                    gmb: 0.0,
                    cgg: 0.8e-15,
                    cgs: 0.0,
                    cgd: 0.0,
                    cgsol: 0.1e-15,
                    cgdol: 0.1e-15,
                    cjd: 0.0,
                    vth: 0.5,
                });
            }
        }
        Table {
            corner: Corner::typical(),
            dc,
            noise: vec![],
            fits: vec![],
        }
    }

    fn mos(width_um: f64, length_um: f64) -> Mos {
        Mos {
            finger_width_um: width_um,
            fingers: 1,
            length_um,
        }
    }

    #[test]
    fn interpolates_between_grid_points() {
        let table = synthetic(Flavour::Pmos, 1.0);
        let device = Device::new(&table, "M1", Flavour::Pmos, &mos(10.0, 1.0)).unwrap();
        // Off the grid in both VGS and VDS: the current is exact in log over VGS and linear in VDS.
        let current = device.current(0.505, 1.0).unwrap();
        let expected = 10.0 * 1e-9 * (0.505_f64 / SLOPE).exp() * 1.1;
        assert!((current / expected - 1.0).abs() < 1e-9, "{current:e} against {expected:e}");
        let point = device.point(0.505, 1.0).unwrap();
        assert!((point.gate_capacitance() - 1e-15).abs() < 1e-24);
    }

    #[test]
    fn gate_voltage_inverts_the_current() {
        let table = synthetic(Flavour::Nmos, 8.0);
        let device = Device::new(&table, "M3", Flavour::Nmos, &mos(20.0, 8.0)).unwrap();
        let vgs = 0.6123;
        let current = device.current(vgs, 1.2).unwrap();
        assert!((device.gate_voltage(current, |_| 1.2).unwrap() - vgs).abs() < 1e-9);
        // A diode: VDS follows VGS, so the current carries its own (1 + 0.1 VGS).
        let diode = device.diode_voltage(current).unwrap();
        let back = device.current(diode, diode).unwrap();
        assert!((back / current - 1.0).abs() < 1e-9);
    }

    #[test]
    fn current_out_of_reach_fails() {
        let table = synthetic(Flavour::Nmos, 8.0);
        let device = Device::new(&table, "M6", Flavour::Nmos, &mos(1.0, 8.0)).unwrap();
        // The synthetic device stops rising at 1 V of VGS, near 26 uA per um at 1.65 V.
        let error = device.gate_voltage(1e-3, |_| 1.65).unwrap_err();
        assert!(error.contains("M6 cannot carry 1000.000 uA"), "{error}");
        assert!(device.gate_voltage(1e-20, |_| 1.65).is_err());
    }

    #[test]
    fn bias_outside_the_tables_fails() {
        let table = synthetic(Flavour::Pmos, 1.0);
        let device = Device::new(&table, "M5", Flavour::Pmos, &mos(10.0, 1.0)).unwrap();
        let error = device.current(0.8, 0.05).unwrap_err();
        assert!(error.contains("M5 at VDS 0.050 V lies outside"), "{error}");
        assert!(device.current(0.8, 3.7).is_err());
        assert!(device.current(-0.1, 1.0).is_err());
        assert!(device.current(3.61, 1.0).is_err());
        // A VDS that leaves the tables at every VGS.
        assert!(device.gate_voltage(1e-6, |_| 5.0).is_err());
    }

    #[test]
    fn length_not_in_the_tables_fails() {
        let table = synthetic(Flavour::Pmos, 1.0);
        let error = Device::new(&table, "M1", Flavour::Pmos, &mos(10.0, 2.0)).err().unwrap();
        assert!(error.contains("no sg13_hv_pmos at L = 2 um"), "{error}");
        assert!(Device::new(&table, "M3", Flavour::Nmos, &mos(10.0, 1.0)).is_err());
    }
}
