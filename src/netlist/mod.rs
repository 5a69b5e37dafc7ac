use std::fmt::Write;

use crate::design::CapArray;
use crate::kit::MIM_DEVICE;
use crate::layout::array::{Floorplan, LayoutError, Role, CELL_NAME, CF_NET, CI_NET, GROUND_NET, TOP_NET};

pub const CAPS_PORTS: [&str; 4] = [TOP_NET, CI_NET, CF_NET, GROUND_NET];

/// The array's schematic, one cap_cmim instance for each unit that the tiler draws.
/// Each unit is its own instance rather than one instance with m, and the top plate comes first.
pub fn caps_subcircuit(caps: &CapArray) -> Result<String, LayoutError> {
    let plan = Floorplan::new(caps.cf_units, caps.ci_units)?;
    let side = format!("{}u", caps.unit_side_um);
    let mut text = String::new();
    writeln!(
        text,
        "* Ci/Cf array of {} um square units, {} for Cf and {} for Ci",
        caps.unit_side_um, caps.cf_units, caps.ci_units
    )
    .unwrap();
    writeln!(text, "* written by sulgm netlist from the design file").unwrap();
    writeln!(text).unwrap();
    writeln!(text, ".subckt {CELL_NAME} {}", CAPS_PORTS.join(" ")).unwrap();
    for (role, prefix) in [(Role::Cf, "XCF"), (Role::Ci, "XCI"), (Role::Dummy, "XCD")] {
        for index in 1..=plan.count(role) {
            writeln!(
                text,
                "{prefix}{index} {} {} {MIM_DEVICE} w={side} l={side}",
                role.top_net(),
                role.bottom_net()
            )
            .unwrap();
        }
    }
    writeln!(text, ".ends {CELL_NAME}").unwrap();
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_instance_per_unit_and_no_multiplier() {
        let caps = CapArray {
            unit_side_um: 13.6,
            cf_units: 1,
            ci_units: 100,
        };
        let text = caps_subcircuit(&caps).unwrap();
        assert!(text.contains(".subckt preamp_caps INM IN OUT VSS"));
        assert_eq!(text.lines().filter(|line| line.starts_with("XCF")).count(), 1);
        assert_eq!(text.lines().filter(|line| line.starts_with("XCI")).count(), 100);
        assert_eq!(text.lines().filter(|line| line.starts_with("XCD")).count(), 68);
        assert!(text.contains("XCF1 INM OUT cap_cmim w=13.6u l=13.6u"));
        assert!(text.contains("XCI100 INM IN cap_cmim"));
        assert!(text.contains("XCD1 VSS VSS cap_cmim"));
        assert!(!text.contains(" m="));
    }
}
