mod common;

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::{root, run_folder, text};

const LIMITS: &str = "signoff/preamp.limits.toml";

fn tables(folder: &Path, path: &str, arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_sulgm"))
        .arg("tables")
        .arg("--out")
        .arg(folder.join("tables"))
        .args(arguments)
        .current_dir(root())
        .env("PATH", path)
        .output()
        .expect("sulgm runs")
}

fn assert_refused(output: &Output, folder: &Path, message: &str) {
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains(message), "expected \"{message}\" in: {stderr}");
    let written: Vec<PathBuf> = match fs::read_dir(folder.join("tables")) {
        Ok(entries) => entries
            .map(|entry| entry.unwrap().path())
            .filter(|path| path.extension().is_some_and(|extension| extension == "csv"))
            .collect(),
        Err(_) => Vec::new(),
    };
    assert!(written.is_empty(), "tables written: {written:?}");
}

/// A folder holding only an ngspice script of the test's own, to stand first on PATH.
fn fake_ngspice(folder: &Path, script: &str) -> String {
    let bin = folder.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let path = bin.join("ngspice");
    fs::write(&path, format!("#!/bin/sh\n{script}")).unwrap();
    fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
    format!("{}:/usr/bin:/bin", bin.display())
}

fn system_path() -> String {
    std::env::var("PATH").unwrap()
}

#[test]
fn no_ngspice_on_path() {
    let folder = run_folder("tables_no_ngspice");
    let empty = folder.join("empty");
    fs::create_dir_all(&empty).unwrap();
    let output = tables(&folder, empty.to_str().unwrap(), &["--corner", "tt"]);
    assert_refused(&output, &folder, "ngspice is not on PATH");
}

#[test]
fn unknown_corner() {
    let folder = run_folder("tables_unknown_corner");
    let output = tables(&folder, &system_path(), &["--corner", "medium"]);
    assert_refused(&output, &folder, "unknown corner medium, the corners are tt, slow, fast, tt_cold, tt_hot");
}

#[test]
fn kit_nokit() {
    let folder = run_folder("tables_nokit");
    let limits = fs::read_to_string(root().join(LIMITS)).unwrap();
    assert!(limits.contains("kit = \"ihp-sg13g2\""));
    let copy = folder.join("nokit.limits.toml");
    fs::write(&copy, limits.replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\"")).unwrap();
    let output = tables(&folder, &system_path(), &["--limits", copy.to_str().unwrap()]);
    assert_refused(&output, &folder, "kit nokit is not one that sulgm knows");
}

#[test]
fn missing_limits_file() {
    let folder = run_folder("tables_missing_limits");
    let output = tables(&folder, &system_path(), &["--limits", "tests/cases/no_such.limits.toml"]);
    assert_refused(&output, &folder, "cannot read tests/cases/no_such.limits.toml");
}

// A stand-in ngspice that runs in the run folder and prints or writes what a real run would
// not. The progress lines come first, so that only the output itself is wrong.
const STEPS: &str = "i=1; while [ $i -le 131 ]; do echo \"sulgm step $i of 131\"; i=$((i+1)); done\n";
const HEADER: &str = " v-sweep         @n.xn1.nsg13_hv_nmos[ids] @n.xn1.nsg13_hv_nmos[gm] @n.xn1.nsg13_hv_nmos[gds] @n.xn1.nsg13_hv_nmos[gmb] @n.xn1.nsg13_hv_nmos[cgg] @n.xn1.nsg13_hv_nmos[cgs] @n.xn1.nsg13_hv_nmos[cgd] @n.xn1.nsg13_hv_nmos[cgsol] @n.xn1.nsg13_hv_nmos[cgdol] @n.xn1.nsg13_hv_nmos[cjd] @n.xn1.nsg13_hv_nmos[vth]";

fn sweep_rows(count: usize) -> String {
    (0..count)
        .map(|step| format!(" {:.8e}{}\n", step as f64 * 0.01, " 1.0e-06".repeat(11)))
        .collect()
}

fn stale_table(folder: &Path) {
    let tables = folder.join("tables");
    fs::create_dir_all(&tables).unwrap();
    fs::write(tables.join("tt.csv"), "flavour,l_um\nnmos,1\n").unwrap();
}

#[test]
fn cut_sweep_file() {
    let folder = run_folder("tables_cut_output");
    stale_table(&folder);
    let script = format!(
        "{STEPS}echo 'sulgm tables done'\ncat > dc1_xn1.txt <<'EOF'\n{HEADER}\n{}EOF\n",
        sweep_rows(120)
    );
    let path = fake_ngspice(&folder, &script);
    let output = tables(&folder, &path, &["--corner", "tt"]);
    assert_refused(&output, &folder, "dc1_xn1.txt holds 120 points, not the 361 of the VGS grid");
}

#[test]
fn garbled_sweep_file() {
    let folder = run_folder("tables_garbled_output");
    let mut rows = sweep_rows(361);
    rows = rows.replacen(" 1.0e-06", " 1.0e-0#", 1);
    let script = format!("{STEPS}echo 'sulgm tables done'\ncat > dc1_xn1.txt <<'EOF'\n{HEADER}\n{rows}EOF\n");
    let path = fake_ngspice(&folder, &script);
    let output = tables(&folder, &path, &["--corner", "tt"]);
    assert_refused(&output, &folder, "row 1 is not a row of numbers");
}

#[test]
fn missing_output_file() {
    let folder = run_folder("tables_missing_output");
    let path = fake_ngspice(&folder, &format!("{STEPS}echo 'sulgm tables done'\n"));
    let output = tables(&folder, &path, &["--corner", "tt"]);
    assert_refused(&output, &folder, "cannot read");
}

#[test]
fn run_that_stops_early() {
    let folder = run_folder("tables_stops_early");
    let path = fake_ngspice(&folder, "echo 'sulgm step 1 of 131'\n");
    let output = tables(&folder, &path, &["--corner", "tt"]);
    assert_refused(&output, &folder, "the deck stopped before its end");
}

#[test]
fn ngspice_error_line() {
    let folder = run_folder("tables_error_line");
    let path = fake_ngspice(&folder, &format!("{STEPS}echo 'Error: no such vector @n.xn1.nsg13_hv_nmos[cjd]'\necho 'sulgm tables done'\n"));
    let output = tables(&folder, &path, &["--corner", "tt"]);
    assert_refused(&output, &folder, "Error: no such vector");
}

#[test]
fn ngspice_exit_status() {
    let folder = run_folder("tables_exit_status");
    let path = fake_ngspice(&folder, "echo 'sulgm step 1 of 131'\nexit 1\n");
    let output = tables(&folder, &path, &["--corner", "tt"]);
    assert_refused(&output, &folder, "ngspice failed: exit status: 1");
}
