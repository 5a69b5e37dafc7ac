use std::path::Path;

use serde::Deserialize;

use crate::kit;

pub const LIMITS: &str = "signoff/preamp.limits.toml";

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const PASSIVE_CORNERS: [&str; 3] = ["typ", "wcs", "bcs"];

#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    #[serde(default)]
    pub res: Option<String>,
    #[serde(default)]
    pub cap: Option<String>,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Deserialize)]
struct Limits {
    kit: String,
    #[serde(default, rename = "corner")]
    corners: Vec<Corner>,
}

impl Corner {
    #[cfg(test)]
    pub fn typical() -> Corner {
        Corner {
            name: "tt".to_string(),
            process: "tt".to_string(),
            res: None,
            cap: None,
            vdd: 3.3,
            temp: 27.0,
        }
    }

    pub fn mos_library(&self) -> String {
        format!("mos_{}", self.process)
    }

    fn validate(&self) -> Result<(), String> {
        if !PROCESSES.contains(&self.process.as_str()) {
            return Err(format!("corner {} has process {}, which cornerMOShv.lib does not hold", self.name, self.process));
        }
        for passive in [&self.res, &self.cap].into_iter().flatten() {
            if !PASSIVE_CORNERS.contains(&passive.as_str()) {
                return Err(format!("corner {} has passive corner {passive}, which is not typ, wcs or bcs", self.name));
            }
        }
        if !(self.vdd > 0.0 && self.vdd <= 3.6) {
            return Err(format!("corner {} has vdd {} V, outside the hv devices' 3.6 V", self.name, self.vdd));
        }
        if !(-55.0..=125.0).contains(&self.temp) {
            return Err(format!("corner {} has temperature {} C, outside the -55 C to 125 C that sulgm tabulates", self.name, self.temp));
        }
        Ok(())
    }
}

/// The specification's corners, with tt at -40 C and 85 C added for the tables.
pub fn table_corners(limits: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(limits).map_err(|error| format!("cannot read {}: {error}", limits.display()))?;
    let mut corners = specification_corners(&text).map_err(|reason| format!("{}: {reason}", limits.display()))?;
    for (name, temp) in [("tt_cold", -40.0), ("tt_hot", 85.0)] {
        if corners.iter().all(|corner| corner.name != name) {
            corners.push(Corner {
                name: name.to_string(),
                process: "tt".to_string(),
                res: None,
                cap: None,
                vdd: 3.3,
                temp,
            });
        }
    }
    Ok(corners)
}

pub fn specification_corners(text: &str) -> Result<Vec<Corner>, String> {
    let limits: Limits = toml::from_str(text).map_err(|error| format!("not a limits file: {error}"))?;
    if limits.kit != kit::KIT_NAME {
        return Err(format!("kit {} is not one that sulgm knows, only {} is", limits.kit, kit::KIT_NAME));
    }
    if limits.corners.is_empty() {
        return Err("no [[corner]] is given".to_string());
    }
    for (index, corner) in limits.corners.iter().enumerate() {
        corner.validate()?;
        if limits.corners[..index].iter().any(|other| other.name == corner.name) {
            return Err(format!("corner {} is given twice", corner.name));
        }
    }
    Ok(limits.corners)
}

/// The corners of `all` that `names` asks for, all of them when `names` is empty.
pub fn select(all: &[Corner], names: &[String]) -> Result<Vec<Corner>, String> {
    if names.is_empty() {
        return Ok(all.to_vec());
    }
    names
        .iter()
        .map(|name| {
            all.iter().find(|corner| &corner.name == name).cloned().ok_or_else(|| {
                let known: Vec<&str> = all.iter().map(|corner| corner.name.as_str()).collect();
                format!("unknown corner {name}, the corners are {}", known.join(", "))
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS_TEXT: &str = r#"
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
res = "wcs"
cap = "wcs"
vdd = 3.0
temp = 85

[[spec]]
name = "gain_5k"
figure = "ac.gain_5k_db"
min = 39.0
"#;

    #[test]
    fn reads_corners_and_ignores_rows() {
        let corners = specification_corners(LIMITS_TEXT).unwrap();
        assert_eq!(corners.len(), 2);
        assert_eq!(corners[1].mos_library(), "mos_ss");
        assert_eq!(corners[1].cap.as_deref(), Some("wcs"));
        assert_eq!(corners[1].temp, 85.0);
    }

    #[test]
    fn refuses_another_kit() {
        let text = LIMITS_TEXT.replace("ihp-sg13g2", "nokit");
        let error = specification_corners(&text).unwrap_err();
        assert!(error.contains("kit nokit"), "{error}");
    }

    #[test]
    fn refuses_bad_corners() {
        for (from, to) in [
            ("process = \"ss\"", "process = \"nokit_ss\""),
            ("res = \"wcs\"", "res = \"worst\""),
            ("vdd = 3.0", "vdd = 5.0"),
            ("temp = 85", "temp = 185"),
            ("name = \"slow\"", "name = \"tt\""),
            ("temp = 85", "temp = \"hot\""),
        ] {
            let text = LIMITS_TEXT.replace(from, to);
            assert!(specification_corners(&text).is_err(), "{to}");
        }
        assert!(specification_corners("kit = \"ihp-sg13g2\"\n").is_err());
    }

    #[test]
    fn selects_by_name() {
        let corners = specification_corners(LIMITS_TEXT).unwrap();
        assert_eq!(select(&corners, &[]).unwrap().len(), 2);
        let chosen = select(&corners, &["slow".to_string()]).unwrap();
        assert_eq!(chosen[0].name, "slow");
        let error = select(&corners, &["medium".to_string()]).unwrap_err();
        assert!(error.contains("unknown corner medium"), "{error}");
    }
}
