// ----------------------------------------------------------------------------
// mapping_check.rs : mapping check from the command line
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const WRITTEN: &str = "library (cravel_tt) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) { direction : output; function : \"IQN\"; }
    ff (IQN,IQNN) { clocked_on : \"CLK\"; next_state : \"!D\"; }
  }
  cell (DHLx2_ASAP7_75t_R) {
    pin (Q) { direction : output; function : \"IQ\"; }
    latch (IQ,IQN) { data_in : \"D\"; enable : \"CLK\"; }
  }
}
";

const KIT: &str = "library (kit_simple) {
  cell (INVx1_ASAP7_75t_R) {
    pin (Y) { direction : output; function : \"(!A)\"; }
  }
}
";

const NETLIST: &str = "module counter(clk, sample, q);
  input clk;
  input sample;
  output q;
  wire _0_;
  wire _1_;
  INVx1_ASAP7_75t_R _2_ (.A(_1_), .Y(_0_));
  INVx1_ASAP7_75t_R _3_ (.A(_0_), .Y(q));
  DFFHQNx1_ASAP7_75t_R _4_ (.CLK(clk), .D(_0_), .QN(_1_));
  DHLx2_ASAP7_75t_R _5_ (.CLK(sample), .D(_1_), .Q(q));
endmodule
";

const YOSYS_LOG: &str = "12. Executing Verilog backend.\nmap.tcl: end\n\nEnd of script.\n";
const STA_LOG: &str = "OpenSTA 3.1.0\nmapped.tcl: end\n";

/// Writes the five inputs to a fresh folder and returns their paths in the
/// order liberty, kit, yosys log, netlist, sta log.
fn inputs(name: &str) -> Vec<PathBuf> {
    let dir = std::env::temp_dir().join(format!("cravel-mapping-{}-{}", name, std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    let mut paths = Vec::new();
    for (file, text) in [("written.lib", WRITTEN), ("kit.lib", KIT), ("yosys.txt", YOSYS_LOG), ("counter.v", NETLIST), ("sta.txt", STA_LOG)] {
        fs::write(dir.join(file), text).unwrap();
        paths.push(dir.join(file));
    }
    paths
}

fn check(paths: &[PathBuf]) -> (bool, String, String) {
    let flags = ["--liberty", "--kit", "--yosys-log", "--netlist", "--sta-log"];
    let mut command = Command::new(env!("CARGO_BIN_EXE_cravel"));
    command.args(["check", "mapping"]);
    for (flag, path) in flags.iter().zip(paths) {
        command.arg(flag).arg(path);
    }
    let output = command.output().expect("cravel runs");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn folder(paths: &[PathBuf]) -> &Path {
    paths[0].parent().unwrap()
}

#[test]
fn clean_inputs_pass_and_count_cells() {
    let paths = inputs("clean");
    let (ok, stdout, stderr) = check(&paths);
    assert!(ok, "{}", stderr);
    let rows: Vec<Vec<&str>> = stdout.lines().map(|l| l.split_whitespace().collect()).collect();
    assert_eq!(rows[1], ["cravel_tt", "DFFHQNx1_ASAP7_75t_R", "1"]);
    assert_eq!(rows[2], ["cravel_tt", "DHLx2_ASAP7_75t_R", "1"]);
    assert_eq!(rows[3], ["kit_simple", "INVx1_ASAP7_75t_R", "2"]);
    let _ = fs::remove_dir_all(folder(&paths));
}

#[test]
fn each_missing_file_fails() {
    for index in 0..5 {
        let paths = inputs(&format!("missing{}", index));
        fs::remove_file(&paths[index]).unwrap();
        let (ok, _, stderr) = check(&paths);
        assert!(!ok, "passed without {}", paths[index].display());
        assert!(stderr.contains(&paths[index].display().to_string()), "message does not name {}: {}", paths[index].display(), stderr);
        let _ = fs::remove_dir_all(folder(&paths));
    }
}

#[test]
fn warning_in_a_log_fails() {
    let paths = inputs("warning");
    fs::write(&paths[4], format!("Warning 1212: kit.lib line 13178, timing group from output port.\n{}", STA_LOG)).unwrap();
    let (ok, _, stderr) = check(&paths);
    assert!(!ok);
    assert!(stderr.contains("Warning 1212: kit.lib line 13178"), "{}", stderr);
    let _ = fs::remove_dir_all(folder(&paths));
}
