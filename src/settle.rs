// ----------------------------------------------------------------------------
// settle.rs : settle-window check against twice the settle time
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;

use crate::fail;
use crate::measure::{self, EdgeFigures};
use crate::model::{Edge, Result};

/// One point of one arc and side state, both edges, at the normal settle
/// time and at twice it. A run that gave no figures is None.
#[derive(Debug, Clone, PartialEq)]
pub struct SettleRun {
    pub arc: String,
    pub state: String,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub length_um: f64,
    /// Rise and fall
    pub normal: Option<[EdgeFigures; 2]>,
    pub twin: Option<[EdgeFigures; 2]>,
}

/// Runs of one cell and what they cost.
#[derive(Debug, Clone, Default)]
pub struct SettleRuns {
    pub runs: Vec<SettleRun>,
    pub simulated: usize,
    pub cached: usize,
}

/// One figure of one edge.
#[derive(Debug, Clone, PartialEq)]
pub struct SettleRow {
    pub arc: String,
    pub state: String,
    pub edge: Edge,
    pub figure: &'static str,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub length_um: f64,
    pub normal_ps: f64,
    pub twin_ps: f64,
}

impl SettleRow {
    pub fn difference_ps(&self) -> f64 {
        self.normal_ps - self.twin_ps
    }

    /// Difference as a share of the half-step tolerance at the twin's value.
    pub fn share(&self) -> f64 {
        let bound = measure::HALF_STEP_PS.max(measure::HALF_STEP_SHARE * self.twin_ps.abs());
        self.difference_ps().abs() / bound
    }

    pub fn agrees(&self) -> bool {
        self.normal_ps.is_finite() && self.twin_ps.is_finite() && measure::half_step_agrees(self.normal_ps, self.twin_ps)
    }

    pub fn place(&self) -> String {
        format!(
            "{} {} {} {} at {} ps, {} fF, {} um",
            self.arc, self.state, self.edge.name(), self.figure, self.slew_ps, self.load_ff, self.length_um
        )
    }
}

/// Side state as its held levels, or a dash for none.
pub fn state_name(state: &BTreeMap<String, u8>) -> String {
    if state.is_empty() {
        return "-".to_string();
    }
    state.iter().map(|(pin, level)| format!("{}={}", pin, level)).collect::<Vec<_>>().join(",")
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Default)]
pub struct SettleCheck {
    pub cell: String,
    pub rows: Vec<SettleRow>,
    /// Missing runs and figures over the tolerance, one line each
    pub failures: Vec<String>,
}

pub fn check(cell: &str, runs: &[SettleRun]) -> SettleCheck {
    let mut result = SettleCheck { cell: cell.to_string(), ..Default::default() };
    if runs.is_empty() {
        result.failures.push(format!("{}: no point was run", cell));
    }
    for run in runs {
        let place = format!("{} {} {} at {} ps, {} fF, {} um", cell, run.arc, run.state, run.slew_ps, run.load_ff, run.length_um);
        let (normal, twin) = match (&run.normal, &run.twin) {
            (Some(normal), Some(twin)) => (normal, twin),
            (normal, _) => {
                let which = if normal.is_none() { "normal" } else { "twin" };
                result.failures.push(format!("{}: the {} run gave no figures", place, which));
                continue;
            }
        };
        for (k, edge) in Edge::BOTH.into_iter().enumerate() {
            for (figure, a, b) in [
                ("delay", normal[k].delay_ps, twin[k].delay_ps),
                ("transition", normal[k].transition_ps, twin[k].transition_ps),
            ] {
                let row = SettleRow {
                    arc: run.arc.clone(),
                    state: run.state.clone(),
                    edge,
                    figure,
                    slew_ps: run.slew_ps,
                    load_ff: run.load_ff,
                    length_um: run.length_um,
                    normal_ps: a,
                    twin_ps: b,
                };
                if !row.agrees() {
                    result.failures.push(format!(
                        "{} {}: {:.3} ps at the normal settle time against {:.3} ps at twice it, {:+.3} ps, {:.2} of the tolerance",
                        cell, row.place(), a, b, row.difference_ps(), row.share()
                    ));
                }
                result.rows.push(row);
            }
        }
    }
    result
}

impl SettleCheck {
    /// Largest share of the tolerance; a figure that is not a number counts as worst.
    pub fn worst(&self) -> Option<&SettleRow> {
        let key = |row: &SettleRow| if row.share().is_nan() { f64::INFINITY } else { row.share() };
        self.rows.iter().max_by(|a, b| key(a).total_cmp(&key(b)))
    }

    /// Text of the check file: every figure, then the worst and any failure.
    pub fn text(&self) -> String {
        let mut text = format!(
            "{:<10} {:<12} {:<4} {:<10} {:>7} {:>7} {:>6} {:>10} {:>10} {:>10} {:>6}\n",
            "arc", "state", "edge", "figure", "slew_ps", "load_ff", "wire_um", "normal_ps", "twin_ps", "diff_ps", "share"
        );
        for row in &self.rows {
            let _ = writeln!(
                text,
                "{:<10} {:<12} {:<4} {:<10} {:>7} {:>7} {:>6} {:>10.3} {:>10.3} {:>+10.3} {:>6.2}",
                row.arc, row.state, row.edge.name(), row.figure, row.slew_ps, row.load_ff, row.length_um,
                row.normal_ps, row.twin_ps, row.difference_ps(), row.share()
            );
        }
        if let Some(worst) = self.worst() {
            let _ = writeln!(text, "worst {:.2} of the tolerance, {:+.3} ps, {}", worst.share(), worst.difference_ps(), worst.place());
        }
        for line in &self.failures {
            let _ = writeln!(text, "failed {}", line);
        }
        text
    }

    /// The pass line, or an error with one line per failure.
    pub fn verdict(&self) -> Result<String> {
        if !self.failures.is_empty() {
            fail!("settle-window check failed\n{}", self.failures.join("\n"));
        }
        let Some(worst) = self.worst() else {
            fail!("settle-window check failed\n{}: no figure was compared", self.cell);
        };
        Ok(format!(
            "settle-window check passed: {}, {} figures within 0.1 ps or 0.2 % of their twins at twice the settle time, worst {:.2} of the tolerance ({:+.3} ps, {})",
            self.cell,
            self.rows.len(),
            worst.share(),
            worst.difference_ps(),
            worst.place()
        ))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figures(delay_ps: f64, transition_ps: f64) -> [EdgeFigures; 2] {
        let edge = EdgeFigures { delay_ps, transition_ps, near_delay_ps: delay_ps };
        [edge, edge]
    }

    fn run(normal: Option<[EdgeFigures; 2]>, twin: Option<[EdgeFigures; 2]>) -> SettleRun {
        SettleRun { arc: "CLK->QN".into(), state: "D=0".into(), slew_ps: 5.0, load_ff: 46.08, length_um: 0.0, normal, twin }
    }

    fn verdict(normal: (f64, f64), twin: (f64, f64)) -> Result<String> {
        check("X", &[run(Some(figures(normal.0, normal.1)), Some(figures(twin.0, twin.1)))]).verdict()
    }

    #[test]
    fn fixed_branch_of_the_tolerance() {
        // below 50 ps the tolerance is 0.1 ps
        let line = verdict((20.099, 10.0), (20.0, 10.0)).unwrap();
        assert!(line.starts_with("settle-window check passed: X") && line.contains("0.99 of the tolerance"), "{}", line);
        let err = verdict((20.101, 10.0), (20.0, 10.0)).unwrap_err();
        assert!(err.0.starts_with("settle-window check failed\n"), "{}", err);
        assert!(err.0.contains("X CLK->QN D=0 rise delay at 5 ps, 46.08 fF, 0 um"), "{}", err);
        assert!(err.0.contains("X CLK->QN D=0 fall delay") && !err.0.contains("transition"), "{}", err);
    }

    #[test]
    fn share_branch_of_the_tolerance() {
        // at 200 ps the tolerance is 0.4 ps, on the transition here
        verdict((100.0, 200.39), (100.0, 200.0)).unwrap();
        let err = verdict((100.0, 200.41), (100.0, 200.0)).unwrap_err();
        assert!(err.0.contains("rise transition") && err.0.contains("1.02 of the tolerance"), "{}", err);
    }

    #[test]
    fn missing_run_fails() {
        let both = Some(figures(20.0, 10.0));
        let err = check("X", &[run(both, None)]).verdict().unwrap_err();
        assert!(err.0.contains("the twin run gave no figures"), "{}", err);
        let err = check("X", &[run(None, both), run(both, both)]).verdict().unwrap_err();
        assert!(err.0.contains("the normal run gave no figures"), "{}", err);
        assert!(check("X", &[]).verdict().is_err());
        let err = verdict((f64::NAN, 10.0), (20.0, 10.0)).unwrap_err();
        assert!(err.0.contains("rise delay"), "{}", err);
    }

    #[test]
    fn worst_in_both_orders() {
        let small = SettleRun { slew_ps: 10.0, ..run(Some(figures(20.02, 10.0)), Some(figures(20.0, 10.0))) };
        let large = SettleRun { slew_ps: 20.0, ..run(Some(figures(20.07, 10.0)), Some(figures(20.0, 10.0))) };
        for runs in [[small.clone(), large.clone()], [large, small]] {
            let worst = check("X", &runs).worst().cloned().unwrap();
            assert_eq!(worst.slew_ps, 20.0);
            assert!((worst.difference_ps() - 0.07).abs() < 1e-9);
        }
    }

    #[test]
    fn file_holds_every_figure_and_the_worst() {
        let result = check("X", &[run(Some(figures(20.05, 10.0)), Some(figures(20.0, 10.02)))]);
        let text = result.text();
        assert_eq!(text.lines().count(), 1 + 4 + 1, "{}", text);
        assert!(text.contains("worst 0.50 of the tolerance, +0.050 ps, CLK->QN D=0"), "{}", text);
        assert_eq!(state_name(&BTreeMap::from([("SE".to_string(), 1), ("D".to_string(), 0)])), "D=0,SE=1");
    }
}
