// ----------------------------------------------------------------------------
// path_check.rs : timed-path check from the command line
// ----------------------------------------------------------------------------

use std::fs;
use std::path::PathBuf;
use std::process::Command;

use cravel::derate::{self, DerateRow};
use cravel::model::Edge;
use cravel::path::{self, PathDelay};

const FLOP: &str = "DFFHQNx1_ASAP7_75t_R";
const LATCH: &str = "DHLx2_ASAP7_75t_R";

/// Both segments of one launch, as sta/path.tcl prints them
fn segments(edge: &str, scale: f64) -> String {
    let sense = if edge == "rise" { "^" } else { "v" };
    let (cell_one, net_one, cell_two, net_two) = (100.0 * scale, 30.0, 80.0 * scale, 10.0);
    let given = cell_one + net_one;
    format!(
        "cravel path {edge} launch\n\
         \x20  0.0000    0.0000 ^ launch/CLK ({FLOP})\n\
         {cell_one:9.4} {cell_one:9.4} {sense} launch/QN ({FLOP})\n\
         {net_one:9.4} {given:9.4} {sense} latch/D ({LATCH})\n\
         \x20          {given:.4}   data arrival time\n\n\
         cravel path {edge} latch\n\
         {given:9.4} {given:9.4}   time given to startpoint\n\
         \x20  0.0000 {given:9.4} {sense} latch/D ({LATCH})\n\
         {cell_two:9.4} {:9.4} {sense} latch/Q ({LATCH})\n\
         {net_two:9.4} {:9.4} {sense} out (out)\n\
         \x20          {:.4}   data arrival time\n\n",
        given + cell_two,
        given + cell_two + net_two,
        given + cell_two + net_two
    )
}

fn log(scale: f64) -> String {
    format!("OpenSTA 3.1.0\n{}{}path.tcl: end\n", segments("rise", scale), segments("fall", scale))
}

fn row(cell: &str, arc: &str, edge: Edge, aged: f64) -> DerateRow {
    DerateRow {
        cell: cell.into(),
        arc: arc.into(),
        edge,
        slew_ps: 20.0,
        load_ff: 1.44,
        wire_um: 0.0,
        fresh_ps: 100.0,
        aged_ps: aged,
        alpha: 1.0,
        source: "simulated".into(),
    }
}

fn spice(clk_to_out: f64, library: &str) -> String {
    let rows: Vec<PathDelay> = Edge::BOTH
        .into_iter()
        .map(|launch| PathDelay { launch, columns: vec![("clk_to_out".into(), clk_to_out), ("out_transition".into(), 50.0)] })
        .collect();
    path::write_ngspice_delays(&rows, library)
}

/// Fresh path 220 ps, aged 1.1 times its cells, derated 1.2 and 1.1
struct Inputs {
    dir: PathBuf,
}

impl Inputs {
    fn new(name: &str) -> Inputs {
        let dir = std::env::temp_dir().join(format!("cravel-path-check-{}-{}", name, std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        let rows = vec![
            row(FLOP, "CLK->QN", Edge::Rise, 120.0),
            row(FLOP, "CLK->QN", Edge::Fall, 115.0),
            row(LATCH, "D->Q", Edge::Rise, 105.0),
            row(LATCH, "D->Q", Edge::Fall, 110.0),
        ];
        let files = [
            ("derate.csv", derate::write(&rows)),
            ("fresh_sta.txt", log(1.0)),
            ("aged_sta.txt", log(1.1)),
            ("derated_sta.txt", derated_log()),
            ("fresh_ngspice.txt", spice(220.0, "cravel_tt")),
            ("aged_ngspice.txt", spice(238.0, "cravel_tt_eol_bti")),
        ];
        for (file, text) in files {
            fs::write(dir.join(file), text).unwrap();
        }
        Inputs { dir }
    }

    fn run(&self) -> (bool, String) {
        let file = |name: &str| self.dir.join(name).display().to_string();
        let output = Command::new(env!("CARGO_BIN_EXE_cravel"))
            .args(["check", "path", "--fresh-library", "cravel_tt", "--aged-library", "cravel_tt_eol_bti"])
            .args(["--derate", &file("derate.csv")])
            .args(["--fresh-sta", &file("fresh_sta.txt"), "--aged-sta", &file("aged_sta.txt"), "--derated-sta", &file("derated_sta.txt")])
            .args(["--fresh-ngspice", &file("fresh_ngspice.txt"), "--aged-ngspice", &file("aged_ngspice.txt")])
            .args(["--output", &file("check.txt"), "--fresh-misses", &file("fresh_misses.txt"), "--aged-misses", &file("aged_misses.txt")])
            .output()
            .unwrap();
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        (output.status.success(), text)
    }
}

/// The fresh log with each cell arc scaled by its late derate, 1.2 and 1.1
fn derated_log() -> String {
    let mut text = String::from("OpenSTA 3.1.0\n");
    for edge in ["rise", "fall"] {
        let sense = if edge == "rise" { "^" } else { "v" };
        let given = 120.0 + 30.0;
        let latch = given + 88.0;
        text.push_str(&format!(
            "cravel path {edge} launch\n   0.0000    0.0000 ^ launch/CLK ({FLOP})\n 120.0000  120.0000 {sense} launch/QN ({FLOP})\n  30.0000  150.0000 {sense} latch/D ({LATCH})\n           150.0000   data arrival time\n\n\
             cravel path {edge} latch\n {given:.4} {given:.4}   time given to startpoint\n   0.0000  150.0000 {sense} latch/D ({LATCH})\n  88.0000 {latch:.4} {sense} latch/Q ({LATCH})\n  10.0000 {:.4} {sense} out (out)\n           {:.4}   data arrival time\n\n",
            latch + 10.0,
            latch + 10.0
        ));
    }
    text.push_str("path.tcl: end\n");
    text
}

#[test]
fn clean_inputs_pass() {
    let inputs = Inputs::new("clean");
    let (passed, text) = inputs.run();
    assert!(passed, "{}", text);
    assert!(text.contains("derated path 248.0000 ps against the hand sum 248.0000 ps"), "{}", text);
    assert_eq!(fs::read_to_string(inputs.dir.join("aged_misses.txt")).unwrap(), "");
}

#[test]
fn an_opensta_warning_fails() {
    let inputs = Inputs::new("warning");
    let text = derated_log().replace("OpenSTA 3.1.0\n", "OpenSTA 3.1.0\nWarning 1551: derated.sdc line 1, cell 'X' not found.\n");
    fs::write(inputs.dir.join("derated_sta.txt"), text).unwrap();
    let (passed, text) = inputs.run();
    assert!(!passed);
    assert!(text.contains("derated_sta.txt: OpenSTA log has 1 finding(s)") && text.contains("Warning 1551"), "{}", text);
}

#[test]
fn a_missing_or_cut_report_fails() {
    let inputs = Inputs::new("missing");
    fs::remove_file(inputs.dir.join("aged_sta.txt")).unwrap();
    let (passed, text) = inputs.run();
    assert!(!passed);
    assert!(text.contains("aged_sta.txt"), "{}", text);

    let inputs = Inputs::new("cut");
    let cut: String = log(1.0).lines().take(8).map(|l| format!("{}\n", l)).collect();
    fs::write(inputs.dir.join("fresh_sta.txt"), cut).unwrap();
    let (passed, text) = inputs.run();
    assert!(!passed);
    assert!(text.contains("the end line `path.tcl: end` is missing"), "{}", text);
}

#[test]
fn a_derated_path_off_its_hand_sum_fails_and_is_listed() {
    let inputs = Inputs::new("hand");
    let text = derated_log().replace("  88.0000 ", "  88.2000 ").replace("238.0000", "238.2000").replace("248.0000", "248.2000");
    fs::write(inputs.dir.join("derated_sta.txt"), text).unwrap();
    let (passed, text) = inputs.run();
    assert!(!passed);
    assert!(text.contains("path cravel_tt fall launch: derated path 248.2000 ps against the hand sum 248.0000 ps"), "{}", text);
    let listed = fs::read_to_string(inputs.dir.join("fresh_misses.txt")).unwrap();
    assert_eq!(listed.lines().filter(|l| l.contains("hand sum")).count(), 2, "{}", listed);
}
