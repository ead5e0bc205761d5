// ----------------------------------------------------------------------------
// misses_check.rs : misses stage from the command line
// ----------------------------------------------------------------------------

use std::fs;
use std::path::PathBuf;
use std::process::Command;

const INVARIANT: &str = "invariant ICGx1_ASAP7_75t_R CLK->GCLK is written; its measured alpha 1.03827 at rise, 5 ps, 0.72 fF, 50 um is outside (0, 1]";
const MISS: &str = "DLLx1_ASAP7_75t_SL D->Q rise at 226.274 ps, 1.018 fF, 0 um (centre): prediction delay error +1.2 ps";
const ROWS: &str = "invariant:alpha:ICGx1_ASAP7_75t_R/CLK->GCLK/eol_bti  measured alpha 1.0383 on the rise at (5 ps, 0.72 fF, 50 um), outside (0, 1]\n\
                    misses:DLLx1_ASAP7_75t_SL/D->Q/eol_bti  left out: +0.0135 in derate\n";

fn run(name: &str, pending: &str, aged: Option<&str>) -> (bool, String) {
    let dir: PathBuf = std::env::temp_dir().join(format!("cravel-misses-check-{}-{}", name, std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    fs::write(dir.join("pending"), pending).unwrap();
    fs::write(dir.join("cravel_tt.txt"), "").unwrap();
    if let Some(text) = aged {
        fs::write(dir.join("cravel_tt_eol_bti.txt"), text).unwrap();
    }
    let output = Command::new(env!("CARGO_BIN_EXE_cravel"))
        .args(["check", "misses", "--corner", "tt", "--pending"])
        .arg(dir.join("pending"))
        .arg(dir.join("cravel_tt.txt"))
        .arg(dir.join("cravel_tt_eol_bti.txt"))
        .output()
        .unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

#[test]
fn listed_invariant_and_miss_pass() {
    let (passed, text) = run("listed", ROWS, Some(&format!("{}\n{}\n", INVARIANT, MISS)));
    assert!(passed, "{}", text);
    assert!(text.contains("misses check passed"), "{}", text);
}

#[test]
fn an_invariant_without_its_own_row_fails() {
    let rows = ROWS.replace("invariant:alpha:", "misses:");
    let (passed, text) = run("invariant", &rows, Some(&format!("{}\n", INVARIANT)));
    assert!(!passed, "{}", text);
    assert!(text.contains("no pending row invariant:alpha:ICGx1_ASAP7_75t_R/CLK->GCLK/eol_bti"), "{}", text);
}

#[test]
fn an_invariant_row_with_a_stale_figure_fails() {
    let rows = ROWS.replace("1.0383", "1.0364");
    let (passed, text) = run("stale", &rows, Some(&format!("{}\n", INVARIANT)));
    assert!(!passed, "{}", text);
    assert!(text.contains("gives 1.0364 at 50 um, but the worst measured alpha is 1.03827 at 50 um"), "{}", text);
}

#[test]
fn a_miss_without_its_row_still_fails() {
    let rows = ROWS.replace("D->Q", "CLK->Q");
    let (passed, text) = run("miss", &rows, Some(&format!("{}\n{}\n", INVARIANT, MISS)));
    assert!(!passed, "{}", text);
    assert!(text.contains("no pending row misses:DLLx1_ASAP7_75t_SL/D->Q/eol_bti"), "{}", text);
}

#[test]
fn unknown_kind_garbled_value_and_missing_list_fail() {
    let (passed, text) = run("unknown", ROWS, Some("notice ICGx1_ASAP7_75t_R is slow\n"));
    assert!(!passed && text.contains("unknown kind"), "{}", text);
    let (passed, text) = run("garbled", ROWS, Some(&INVARIANT.replace("1.03827", "1.0e8x")));
    assert!(!passed && text.contains("not a number"), "{}", text);
    let (passed, text) = run("missing", ROWS, None);
    assert!(!passed && text.contains("cravel_tt_eol_bti.txt"), "{}", text);
}
