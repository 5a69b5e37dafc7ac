use std::fmt;
use std::fs;
use std::io::{BufRead, BufReader, Read};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::thread;

use crate::kit;

pub const DECK: &str = "deck.sp";
pub const LOG: &str = "ngspice.log";

#[derive(Debug)]
pub enum SpiceError {
    NoKit(String),
    NoNgspice,
    Io(String, std::io::Error),
    Failed(String),
    Output(String),
}

impl fmt::Display for SpiceError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            SpiceError::NoKit(reason) => write!(formatter, "{reason}"),
            SpiceError::NoNgspice => write!(formatter, "ngspice is not on PATH"),
            SpiceError::Io(what, error) => write!(formatter, "{what}: {error}"),
            SpiceError::Failed(reason) => write!(formatter, "ngspice failed: {reason}"),
            SpiceError::Output(reason) => write!(formatter, "ngspice output is not usable: {reason}"),
        }
    }
}

impl std::error::Error for SpiceError {}

/// The kit's .spiceinit, which loads the PSP models that the hv devices need.
pub fn spiceinit() -> Result<PathBuf, SpiceError> {
    let root = std::env::var_os("PDK_ROOT").ok_or_else(|| SpiceError::NoKit("PDK_ROOT is not set".to_string()))?;
    let path = Path::new(&root).join(kit::KIT_NAME).join("libs.tech/ngspice/.spiceinit");
    if !path.is_file() {
        return Err(SpiceError::NoKit(format!("no {} kit: {} is missing", kit::KIT_NAME, path.display())));
    }
    Ok(path)
}

/// Writes the deck into an empty run folder beside the kit's .spiceinit and runs ngspice in batch
/// mode with one thread. Each line that ngspice prints goes to `on_line` as it comes, and the whole
/// output is kept in ngspice.log.
pub fn run(folder: &Path, deck: &str, mut on_line: impl FnMut(&str)) -> Result<String, SpiceError> {
    let init = spiceinit()?;
    if folder.exists() {
        fs::remove_dir_all(folder).map_err(|error| SpiceError::Io(format!("cannot clear {}", folder.display()), error))?;
    }
    fs::create_dir_all(folder).map_err(|error| SpiceError::Io(format!("cannot create {}", folder.display()), error))?;
    let deck_path = folder.join(DECK);
    fs::write(&deck_path, deck).map_err(|error| SpiceError::Io(format!("cannot write {}", deck_path.display()), error))?;
    fs::copy(&init, folder.join(".spiceinit"))
        .map_err(|error| SpiceError::Io(format!("cannot copy {}", init.display()), error))?;

    let mut child = Command::new("ngspice")
        .arg("-b")
        .arg(DECK)
        .current_dir(folder)
        .env("PDK", kit::KIT_NAME)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .map_err(|error| match error.kind() {
            std::io::ErrorKind::NotFound => SpiceError::NoNgspice,
            _ => SpiceError::Io("cannot start ngspice".to_string(), error),
        })?;

    // Read stderr on its own thread, so that a full pipe cannot stall ngspice.
    let mut stderr = child.stderr.take().expect("stderr is piped");
    let errors = thread::spawn(move || {
        let mut text = String::new();
        let _ = stderr.read_to_string(&mut text);
        text
    });
    let mut log = String::new();
    let stdout = child.stdout.take().expect("stdout is piped");
    for line in BufReader::new(stdout).lines() {
        let line = line.map_err(|error| SpiceError::Io("cannot read ngspice output".to_string(), error))?;
        on_line(&line);
        log.push_str(&line);
        log.push('\n');
    }
    let status = child.wait().map_err(|error| SpiceError::Io("ngspice did not finish".to_string(), error))?;
    let error_text = errors.join().unwrap_or_default();
    log.push_str(&error_text);
    let log_path = folder.join(LOG);
    fs::write(&log_path, &log).map_err(|error| SpiceError::Io(format!("cannot write {}", log_path.display()), error))?;

    if !status.success() {
        return Err(SpiceError::Failed(format!("{status}, see {}", log_path.display())));
    }
    if let Some(line) = log.lines().find(|line| is_fatal(line)) {
        return Err(SpiceError::Failed(format!("\"{}\", see {}", line.trim(), log_path.display())));
    }
    Ok(log)
}

/// Lines by which ngspice reports an analysis or a netlist that went wrong while it still exits 0.
fn is_fatal(line: &str) -> bool {
    let line = line.trim_start().to_ascii_lowercase();
    line.starts_with("error")
        || line.contains("simulation(s) aborted")
        || line.contains("timestep too small")
        || line.contains("no convergence")
        || line.contains("singular matrix")
        || line.contains("is not available or has zero length")
        || line.contains("unknown subckt")
        || line.contains("could not find")
}

/// A data file of ngspice's wrdata with wr_vecnames set: a header of vector names, then rows.
#[derive(Debug, Clone)]
pub struct DataFile {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl DataFile {
    pub fn read(path: &Path) -> Result<DataFile, SpiceError> {
        let text = fs::read_to_string(path)
            .map_err(|error| SpiceError::Output(format!("cannot read {}: {error}", path.display())))?;
        DataFile::parse(&text).map_err(|reason| SpiceError::Output(format!("{}: {reason}", path.display())))
    }

    pub fn parse(text: &str) -> Result<DataFile, String> {
        let mut lines = text.lines().filter(|line| !line.trim().is_empty());
        let header = lines.next().ok_or("the file is empty")?;
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.is_empty() || names.iter().any(|name| name.parse::<f64>().is_ok()) {
            return Err("the first line is not a header of vector names".to_string());
        }
        let mut rows = Vec::new();
        for (index, line) in lines.enumerate() {
            let values: Result<Vec<f64>, _> = line.split_whitespace().map(str::parse::<f64>).collect();
            let values = values.map_err(|_| format!("row {} is not a row of numbers: \"{}\"", index + 1, line.trim()))?;
            if values.len() != names.len() {
                return Err(format!(
                    "row {} has {} values for {} names",
                    index + 1,
                    values.len(),
                    names.len()
                ));
            }
            if let Some(value) = values.iter().find(|value| !value.is_finite()) {
                return Err(format!("row {} holds {value}", index + 1));
            }
            rows.push(values);
        }
        if rows.is_empty() {
            return Err("the file has a header and no rows".to_string());
        }
        Ok(DataFile { names, rows })
    }

    pub fn column(&self, name: &str) -> Result<Vec<f64>, SpiceError> {
        let index = self
            .names
            .iter()
            .position(|known| known.eq_ignore_ascii_case(name))
            .ok_or_else(|| SpiceError::Output(format!("no vector {name}")))?;
        Ok(self.rows.iter().map(|row| row[index]).collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = " frequency       onoise_spectrum\n 1.00000000e+00  6.40362653e-06 \n 1.25892541e+00  5.70731101e-06 \n";

    #[test]
    fn reads_a_wrdata_file() {
        let data = DataFile::parse(GOOD).unwrap();
        assert_eq!(data.names, ["frequency", "onoise_spectrum"]);
        assert_eq!(data.column("onoise_spectrum").unwrap(), [6.40362653e-06, 5.70731101e-06]);
        assert!(data.column("inoise_spectrum").is_err());
    }

    #[test]
    fn refuses_garbled_rows() {
        for text in [
            "",
            " frequency onoise_spectrum\n",
            " 1.0 2.0\n 3.0 4.0\n",
            " frequency onoise_spectrum\n 1.0 6.4e-06\n 1.2 5.7e-0#\n",
            " frequency onoise_spectrum\n 1.0 6.4e-06\n 1.2\n",
            " frequency onoise_spectrum\n 1.0 nan\n",
        ] {
            assert!(DataFile::parse(text).is_err(), "{text:?}");
        }
    }

    #[test]
    fn fatal_lines() {
        assert!(is_fatal("Error: no such vector ids"));
        assert!(is_fatal("doAnalyses: TRAN:  Timestep too small"));
        assert!(is_fatal("noise simulation(s) aborted"));
        assert!(!is_fatal("Note: Dynamic gmin stepping completed"));
        assert!(!is_fatal("No. of Data Rows : 361"));
    }
}
