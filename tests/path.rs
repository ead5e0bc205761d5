// ----------------------------------------------------------------------------
// path.rs : timed path run against the hand wire delay
// ----------------------------------------------------------------------------

use std::fs;
use std::path::PathBuf;
use std::process::Command;

use cravel::model::Edge;
use cravel::path::{read_ngspice_delays, PathDef};
use cravel::verify::{within_factor, WIRE_PATH_FACTOR};
use cravel::wire::WireModel;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The run needs ngspice and the kit. Without them the test fails, because
/// a check that cannot run must not pass.
fn require_tools() {
    let ngspice = Command::new("ngspice").arg("-v").output().is_ok_and(|o| o.status.success());
    let kit = std::env::var("PDK_ROOT").is_ok_and(|root| PathBuf::from(root).join("asap7/models/osdi/bsimcmg.osdi").exists());
    assert!(ngspice && kit, "the path run needs ngspice on the PATH and PDK_ROOT pointing at the kit (ngspice {}, kit {})", ngspice, kit);
}

/// Latch Q to out, 50 % to 50 %, at both launches of a fresh run, against
/// R_W (C_W / 2 + C_L) of the 50 um wire and the port load.
#[test]
fn wire_delay_of_the_fresh_path_against_elmore() {
    require_tools();
    let build = std::env::temp_dir().join(format!("cravel-test-path-{}", std::process::id()));
    let _ = fs::remove_dir_all(&build);
    let output = build.join("ngspice.txt");

    let run = Command::new(env!("CARGO_BIN_EXE_cravel"))
        .current_dir(root())
        .arg("--build")
        .arg(&build)
        .args(["-j", "2", "--wire", "wires/asap7_signal.toml"])
        .args(["path", "simulate", "--path", "tests/cases/path/path.toml", "--corner", "tt", "--output"])
        .arg(&output)
        .output()
        .expect("cravel runs");
    assert!(run.status.success(), "path run failed: {}", String::from_utf8_lossy(&run.stderr));

    let rows = read_ngspice_delays(&fs::read_to_string(&output).unwrap()).unwrap();
    let path = PathDef::load(&root().join("tests/cases/path/path.toml")).unwrap();
    let wire = WireModel::load(&root().join("wires/asap7_signal.toml")).unwrap();
    let net = path.nets.iter().find(|n| n.name == "out").expect("net out");
    let hand = wire.resistance_kohm(net.length_um) * (wire.capacitance_ff(net.length_um) / 2.0 + path.load_ff);

    for edge in Edge::BOTH {
        let row = rows.iter().find(|r| r.launch == edge).unwrap();
        let simulated = row.value("clk_to_out").unwrap() - row.value("clk_to_latch_q").unwrap();
        assert!(
            within_factor(simulated, hand, WIRE_PATH_FACTOR),
            "{} launch: latch Q to out {:.3} ps against R_W (C_W / 2 + C_L) = {:.3} ps",
            edge.name(), simulated, hand
        );
    }
    let _ = fs::remove_dir_all(&build);
}
