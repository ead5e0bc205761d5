// ----------------------------------------------------------------------------
// cell_files.rs : cell files refused before any output
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("cravel-test-{}-{}", name, std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

/// Runs cravel in a fresh build folder and returns its status and stderr.
fn cravel(build: &Path, args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_cravel"))
        .current_dir(root())
        .arg("--build")
        .arg(build)
        .args(["-j", "1", "--wire", "wires/asap7_signal.toml"])
        .args(args)
        .output()
        .expect("cravel runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn files_under(dir: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    if let Ok(entries) = fs::read_dir(dir) {
        for entry in entries.flatten() {
            let path = entry.path();
            if path.is_dir() {
                found.extend(files_under(&path));
            } else {
                found.push(path);
            }
        }
    }
    found
}

/// Runs an aged cell build that must be refused with a message holding
/// `words`, and checks that nothing was written.
fn build_refused(name: &str, leading: &[&str], cell: &str, words: &str) {
    let build = scratch(name);
    let mut args: Vec<&str> = leading.to_vec();
    args.extend(["cell", "--cell", cell, "--corner", "tt", "--profile", "profiles/eol_bti.toml"]);
    let (ok, stderr) = cravel(&build.join("build"), &args);
    assert!(!ok, "{} was accepted", name);
    assert!(stderr.contains(words), "{}: message does not say '{}': {}", name, words, stderr);
    assert!(files_under(&build).is_empty(), "{} wrote {:?}", name, files_under(&build));
    let _ = fs::remove_dir_all(&build);
}

fn refused(case: &str, key: &str) {
    build_refused(case, &[], &format!("tests/cases/cells/{}.toml", case), key);
}

#[test]
fn missing_side_state_is_refused_by_key() {
    refused("scan_state_missing", "side_states");
    refused("gate_state_missing", "side_states");
}

#[test]
fn unknown_pin_is_refused_by_key() {
    refused("scan_unknown_pin", "side_states");
    refused("gate_unknown_related_pin", "related_pin");
}

/// One real pass with ENA = 0 and SE = 0: the enable latch loads a low, so
/// the gated clock never rises.
#[test]
fn gated_clock_gate_pass_fails_with_its_own_message() {
    let build = scratch("gated");
    let (ok, stderr) = cravel(&build, &["bench", "--cell", "tests/cases/cells/gate_closed.toml", "--corner", "tt"]);
    assert!(!ok, "a closed gate gave figures");
    assert!(stderr.contains("the gated clock shows no edge") && stderr.contains("\"ENA\": 0, \"SE\": 0"), "{}", stderr);
    let _ = fs::remove_dir_all(&build);
}

/// A case file of named points that is missing or garbled, or that names a
/// cell with no file or an arc the cell lacks, stops the build before
/// anything is written.
fn case_refused(file: &str, words: &str) {
    let name = format!("cases-{}", file.replace('/', "-"));
    build_refused(&name, &["--cases", file], "cells/DFFHQNx1_ASAP7_75t_R.toml", words);
}

#[test]
fn missing_or_garbled_case_file_is_refused() {
    case_refused("tests/cases/verification/bad/nothing_here.toml", "nothing_here.toml");
    case_refused("tests/cases/verification/bad/garbled.toml", "garbled.toml: case file");
    case_refused("tests/cases/verification/bad/negative_load.toml", "must be positive");
    case_refused("tests/cases/verification/bad/unknown_arc.toml", "DFFHQNx1_ASAP7_75t_R has no arc D->QN");
    case_refused("tests/cases/verification/bad/unknown_cell.toml", "case misspelled_cell: cells/DFFHQNx1_ASAP7_75t_r.toml");
}
