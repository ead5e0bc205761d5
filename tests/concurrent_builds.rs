// ----------------------------------------------------------------------------
// concurrent_builds.rs : two processes sharing one cache and run folder
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

use cravel::measure;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The passes need ngspice and the kit. Without them the test fails, because
/// a check that cannot run must not pass.
fn require_tools() {
    let ngspice = Command::new("ngspice").arg("-v").output().is_ok_and(|o| o.status.success());
    let kit = std::env::var("PDK_ROOT").is_ok_and(|root| PathBuf::from(root).join("asap7/models/osdi/bsimcmg.osdi").exists());
    assert!(ngspice && kit, "the passes need ngspice on the PATH and PDK_ROOT pointing at the kit (ngspice {}, kit {})", ngspice, kit);
}

fn names(folder: &Path) -> Vec<String> {
    let mut found: Vec<String> = fs::read_dir(folder)
        .unwrap_or_else(|e| panic!("{}: {}", folder.display(), e))
        .map(|e| e.unwrap().file_name().to_string_lossy().to_string())
        .collect();
    found.sort();
    found
}

/// Two capacitance checks of DFFHQNx1 start at once in one build folder with
/// an empty cache, as two profiles of one cell do under `make -j2`. Both find
/// every pass missing and write byte-identical scripts. The check stands in
/// for a cell build, which takes over 3 minutes from an empty cache.
#[test]
fn two_processes_of_one_cell_simulate_the_same_passes() {
    require_tools();
    let build = std::env::temp_dir().join(format!("cravel-test-concurrent-{}", std::process::id()));
    let _ = fs::remove_dir_all(&build);

    // Both processes
    let start = || {
        Command::new(env!("CARGO_BIN_EXE_cravel"))
            .current_dir(root())
            .arg("--build")
            .arg(&build)
            .args(["-j", "1", "--wire", "wires/asap7_signal.toml"])
            .args(["check", "capacitance", "--cell", "cells/DFFHQNx1_ASAP7_75t_R.toml", "--corner", "tt"])
            .stdout(Stdio::piped())
            .stderr(Stdio::piped())
            .spawn()
            .expect("cravel starts")
    };
    let children = [start(), start()];
    let ids: Vec<u32> = children.iter().map(|c| c.id()).collect();
    let outputs: Vec<Output> = children.into_iter().map(|c| c.wait_with_output().expect("cravel runs")).collect();
    for (id, output) in ids.iter().zip(&outputs) {
        assert!(output.status.success(), "process {} failed: {}", id, String::from_utf8_lossy(&output.stderr));
    }

    // Equal figures
    let printed: Vec<String> = outputs.iter().map(|o| String::from_utf8_lossy(&o.stdout).to_string()).collect();
    assert!(printed[0].contains("capacitance check passed"), "{}", printed[0]);
    assert_eq!(printed[0], printed[1], "the two processes printed different figures");

    // Run folders of each process
    let folders = names(&build.join("run"));
    for id in &ids {
        let own = folders.iter().filter(|f| f.ends_with(&format!("-{}", id))).count();
        assert!(own > 0, "process {} has no run folder of its own in {:?}", id, folders);
    }
    assert!(
        folders.iter().all(|f| ids.iter().any(|id| f.ends_with(&format!("-{}", id)))),
        "run folder not named by either process: {:?}",
        folders
    );

    // Whole cache entries only
    let entries = names(&build.join("cache"));
    assert!(!entries.is_empty(), "no pass was stored");
    for entry in &entries {
        let Some(hash) = entry.strip_suffix(".txt") else {
            panic!("cache holds {}, which is not an entry", entry);
        };
        let text = fs::read_to_string(build.join("cache").join(entry)).unwrap();
        let passes = measure::parse_results(&text).unwrap_or_else(|e| panic!("{}: {}", entry, e));
        assert!(passes.len() == 1 && passes.contains_key(hash), "{} does not hold exactly its own pass", entry);
    }
    let _ = fs::remove_dir_all(&build);
}
