// ----------------------------------------------------------------------------
// verify.rs : the project's own checks on built models
// ----------------------------------------------------------------------------

use crate::fail;
use crate::measure;
use crate::model::{ArcTables, CellModel, Direction, Edge, Error, Result};
use crate::profile::Profile;

// ----------------------------------------------------------------------------
// Bounds
// ----------------------------------------------------------------------------

pub const GATE_OFFSET_BOUND: f64 = 0.005;
pub const ALPHA_SHARE: f64 = 1e-12;
pub const LADDER_SHARE: f64 = 1e-3;
pub const WIRE_PATH_FACTOR: f64 = 1.5;
/// Tight enough that a swap of the rise and fall charges fails, because the
/// two edges of D differ by 7 % with CLK high.
pub const CAPACITANCE_SHARE: f64 = 0.02;

/// Alpha by its closed form against alpha from the two path slowdowns.
pub fn alpha_agrees(closed: f64, from_paths: f64) -> bool {
    ((closed - from_paths) / from_paths).abs() <= ALPHA_SHARE
}

/// First moment of a bare ladder against its Elmore sum.
pub fn ladder_agrees(moment_ps: f64, elmore_ps: f64) -> bool {
    ((moment_ps - elmore_ps) / elmore_ps).abs() <= LADDER_SHARE
}

/// Ratio of the wire-path to the logic-path slowdown as simulated at an
/// aged wire point, beside alpha from its closed form. The ratio is None
/// where the logic path slows by no more than the half-step tolerance.
#[derive(Debug, Clone, PartialEq)]
pub struct MeasuredAlpha {
    pub edge: Edge,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub wire_um: f64,
    pub measured: Option<f64>,
    /// Aged less fresh delay of the logic path at the load alone (ps)
    pub logic_ps: f64,
    pub formula: f64,
}

/// Measured ratio from the direct delays of the wired path and of the
/// logic path at the load alone. A logic path that slows by no more than
/// the half-step tolerance gives no ratio, because the quotient would be
/// simulation noise; a delay or ratio that is not finite fails.
pub fn measured_ratio(fresh_wire_ps: f64, aged_wire_ps: f64, fresh_logic_ps: f64, aged_logic_ps: f64) -> Result<Option<f64>> {
    let delays = [fresh_wire_ps, aged_wire_ps, fresh_logic_ps, aged_logic_ps];
    if delays.iter().any(|d| !(d.is_finite() && *d > 0.0)) {
        fail!("measured alpha cannot be computed from the delays {:?} ps", delays);
    }
    if measure::half_step_agrees(aged_logic_ps, fresh_logic_ps) {
        return Ok(None);
    }
    let wire = (aged_wire_ps - fresh_wire_ps) / aged_wire_ps;
    let logic = (aged_logic_ps - fresh_logic_ps) / aged_logic_ps;
    let ratio = wire / logic;
    if !ratio.is_finite() {
        fail!("measured alpha cannot be computed: wire-path slowdown {} over logic-path slowdown {}", wire, logic);
    }
    Ok(Some(ratio))
}

/// Invariant lines where the measured ratio of wire-path to logic-path
/// slowdown leaves (0, 1] or fails to fall as the wire grows, per edge,
/// slew and load. A point with no ratio gives no line, because the
/// report already gives it as undefined, and nothing is clipped. These
/// are departures from the reference's model, so the arc stays in the
/// library and each line says so.
pub fn alpha_departures(cell: &str, arc: &str, profile: &Profile, points: &[MeasuredAlpha]) -> Vec<String> {
    let mut lines = Vec::new();
    if profile.is_fresh() {
        return lines;
    }
    let head = format!("invariant {} {} is written; its measured alpha", cell, arc);
    for point in points {
        let Some(measured) = point.measured else { continue };
        if !(measured > 0.0 && measured <= 1.0) {
            lines.push(format!(
                "{} {:.5} at {}, {} ps, {} fF, {} um is outside (0, 1]",
                head, measured, point.edge.name(), point.slew_ps, point.load_ff, point.wire_um
            ));
        }
    }
    for first in points {
        for second in points {
            let same = first.edge == second.edge && first.slew_ps == second.slew_ps && first.load_ff == second.load_ff;
            let (Some(near), Some(far)) = (first.measured, second.measured) else { continue };
            if same && second.wire_um > first.wire_um && !(far < near) {
                lines.push(format!(
                    "{} {:.5} at {}, {} ps, {} fF, {} um does not fall below {:.5} at {} um",
                    head, far, second.edge.name(), second.slew_ps, second.load_ff, second.wire_um, near, first.wire_um
                ));
            }
        }
    }
    lines
}

/// A measured figure within a factor of its hand value, either way.
pub fn within_factor(measured: f64, hand: f64, factor: f64) -> bool {
    measured > 0.0 && hand > 0.0 && measured <= hand * factor && hand <= measured * factor
}

// ----------------------------------------------------------------------------
// Gate offsets against DELVTRAND
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct DerateComparison {
    pub label: String,
    pub deck: f64,
    pub reference: f64,
}

impl DerateComparison {
    pub fn error(&self) -> f64 {
        (self.deck - self.reference).abs()
    }
}

/// Worst comparison, and an error naming every one over the bound.
pub fn gate_offset(rows: &[DerateComparison]) -> Result<DerateComparison> {
    if rows.is_empty() {
        fail!("gate-offset check has no points");
    }
    let mut worst = rows[0].clone();
    let mut over = Vec::new();
    for row in rows {
        if !(row.deck.is_finite() && row.reference.is_finite()) {
            fail!("gate-offset check: {} has no derate", row.label);
        }
        if row.error() > worst.error() {
            worst = row.clone();
        }
        if row.error() > GATE_OFFSET_BOUND {
            over.push(format!(
                "{}: derate {:.5} from the gate offsets against {:.5} from DELVTRAND ({:.5} over {})",
                row.label, row.deck, row.reference, row.error(), GATE_OFFSET_BOUND
            ));
        }
    }
    if !over.is_empty() {
        fail!("gate-offset check failed\n{}", over.join("\n"));
    }
    Ok(worst)
}

// ----------------------------------------------------------------------------
// Zero shift
// ----------------------------------------------------------------------------

/// Aged tables equal to the fresh ones to the last bit.
pub fn zero_shift(label: &str, fresh: &ArcTables, aged: &ArcTables) -> Result<()> {
    for edge in Edge::BOTH {
        for (what, f, a) in [("delay", fresh.delay(edge), aged.delay(edge)), ("transition", fresh.transition(edge), aged.transition(edge))] {
            for (i, row) in f.values.iter().enumerate() {
                for (j, value) in row.iter().enumerate() {
                    let derate = a.values[i][j] / value;
                    if derate != 1.0 {
                        fail!(
                            "zero-shift check failed: {} {} {} at {} ps, {} fF has derate {:.12}",
                            label, edge.name(), what, f.index_1[i], f.index_2[j], derate
                        );
                    }
                }
            }
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Written library
// ----------------------------------------------------------------------------

/// Every output's max_capacitance equals the last load index of its arcs.
pub fn max_capacitance(cell: &CellModel) -> Result<()> {
    for pin in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
        let last = cell
            .arcs
            .iter()
            .filter(|a| a.pin == pin.name)
            .flat_map(|a| [&a.tables.cell_rise, &a.tables.cell_fall, &a.tables.rise_transition, &a.tables.fall_transition])
            .filter_map(|t| t.index_2.last().copied())
            .fold(f64::NAN, f64::max);
        match pin.max_capacitance {
            _ if last.is_nan() => fail!("{} {}: output has no timing table", cell.name, pin.name),
            Some(value) if value == last => {}
            Some(value) => fail!("{} {}: max_capacitance {} against the last load index {}", cell.name, pin.name, value, last),
            None => fail!("{} {}: output has no max_capacitance", cell.name, pin.name),
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Pending list
// ----------------------------------------------------------------------------

/// Checks of accuracy, which may never stand on the pending list.
const ACCURACY_CHECKS: [&str; 2] = ["reference", "arcs"];

/// Rows of the pending list, each a key and a written reason. A row that
/// names an accuracy check, or that has no reason, fails.
pub fn pending_rows(text: &str) -> Result<Vec<(String, String)>> {
    let mut rows: Vec<(String, String)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = match line.split_once(char::is_whitespace) {
            Some((k, r)) if !r.trim().is_empty() => (k.to_string(), r.trim().to_string()),
            _ => fail!("pending line {}: '{}' has no reason", number + 1, line),
        };
        let parts: Vec<&str> = key.split(':').collect();
        if parts.len() < 2 || parts.iter().any(|p| p.is_empty()) {
            fail!("pending line {}: key '{}' is not of the form GROUP:ITEM", number + 1, key);
        }
        if ACCURACY_CHECKS.contains(&parts[1]) || parts[0] == "accuracy" {
            fail!("pending line {}: {} is an accuracy check, which may not stand on the list", number + 1, key);
        }
        if rows.iter().any(|(k, _)| *k == key) {
            fail!("pending line {}: {} is listed twice", number + 1, key);
        }
        rows.push((key, reason));
    }
    Ok(rows)
}

/// One line of a misses list, by its kind.
#[derive(Debug, Clone, PartialEq)]
pub enum MissLine {
    /// A cell or arc over its bound, left out of the library
    Arc { cell: String, arc: String },
    /// A measured alpha outside the reference's model, on an arc that is written
    Invariant { cell: String, arc: String, value: f64 },
    /// A timed path over its bound
    Path,
}

impl MissLine {
    /// Pending key of the line under a profile; a path has none.
    pub fn key(&self, profile: &str) -> Option<String> {
        match self {
            MissLine::Arc { cell, arc } => Some(format!("misses:{}/{}/{}", cell, arc, profile)),
            MissLine::Invariant { cell, arc, .. } => Some(format!("invariant:alpha:{}/{}/{}", cell, arc, profile)),
            MissLine::Path => None,
        }
    }
}

/// Reads one line of a misses list. A line of no known kind, an arc
/// without its arrow, or an invariant line whose measured value does not
/// parse as a finite number fails.
pub fn miss_line(line: &str) -> Result<MissLine> {
    let words: Vec<&str> = line.split_whitespace().collect();
    match words.as_slice() {
        ["path", ..] => Ok(MissLine::Path),
        ["invariant", cell, arc, ..] if arc.contains("->") => {
            let Some((_, rest)) = line.split_once("measured alpha ") else {
                fail!("misses line '{}': an invariant line gives no measured alpha", line);
            };
            let value = rest.split_whitespace().next().unwrap_or("");
            match value.parse::<f64>() {
                Ok(v) if v.is_finite() => Ok(MissLine::Invariant { cell: cell.to_string(), arc: arc.to_string(), value: v }),
                _ => fail!("misses line '{}': measured alpha '{}' is not a number", line, value),
            }
        }
        ["invariant", ..] => fail!("misses line '{}': an invariant line names no cell and arc", line),
        [cell, arc, ..] if arc.contains("->") => Ok(MissLine::Arc { cell: cell.to_string(), arc: arc.to_string() }),
        _ => fail!("misses line '{}': unknown kind, neither a cell and arc, an invariant nor a path", line),
    }
}

/// Misses of one library that have no pending row. A cell or arc miss is
/// keyed misses:CELL/ARC/PROFILE and an invariant invariant:alpha:CELL/ARC/PROFILE;
/// a timed-path miss is an accuracy check and is returned whatever the
/// list says. A line that cannot be read fails.
pub fn unlisted_misses(misses: &str, profile: Option<&str>, keys: &[String]) -> Result<Vec<String>> {
    let mut unlisted = Vec::new();
    for line in misses.lines().map(str::trim).filter(|l| !l.is_empty()) {
        let kind = miss_line(line)?;
        match (profile.and_then(|name| kind.key(name)), profile) {
            _ if kind == MissLine::Path => unlisted.push(format!("{} (a timed path may not stand on the pending list)", line)),
            (_, None) => unlisted.push(format!("{} (a fresh library has no pending misses)", line)),
            (Some(key), Some(_)) if !keys.contains(&key) => unlisted.push(format!("{} (no pending row {})", line, key)),
            _ => {}
        }
    }
    Ok(unlisted)
}

/// Largest gap between an invariant row's figure and the worst line of its
/// key, from the five decimals of the line and the four of the row.
pub const ROW_ROUNDING: f64 = 6e-5;

/// Wire length of an invariant line, the first one it names.
fn invariant_length(line: &str) -> Result<f64> {
    let length = line
        .split(" um")
        .next()
        .and_then(|head| head.rsplit(", ").next())
        .and_then(|word| word.trim().parse::<f64>().ok());
    match length {
        Some(l) if l.is_finite() && l > 0.0 => Ok(l),
        _ => fail!("misses line '{}': an invariant line gives no wire length", line),
    }
}

/// Distance of a measured alpha outside (0, 1].
fn outside(value: f64) -> f64 {
    if value > 1.0 {
        value - 1.0
    } else if value <= 0.0 {
        -value
    } else {
        0.0
    }
}

/// Invariant rows of the pending list that do not give the worst measured
/// alpha of their key and its length. The worst lies furthest outside
/// (0, 1], or is the largest where none lies outside. A key with no row is
/// left to `unlisted_misses`. A row that names no figure or length fails.
pub fn invariant_rows_off(misses: &str, profile: &str, rows: &[(String, String)]) -> Result<Vec<String>> {
    let mut worst: Vec<(String, f64, f64)> = Vec::new();
    for line in misses.lines().map(str::trim).filter(|l| l.starts_with("invariant ")) {
        let kind = miss_line(line)?;
        let (Some(key), MissLine::Invariant { value, .. }) = (kind.key(profile), &kind) else { continue };
        let (value, length) = (*value, invariant_length(line)?);
        match worst.iter_mut().find(|(k, _, _)| *k == key) {
            Some(entry) => {
                if (outside(value), value) > (outside(entry.1), entry.1) {
                    *entry = (key, value, length);
                }
            }
            None => worst.push((key, value, length)),
        }
    }
    let mut off = Vec::new();
    for (key, value, length) in worst {
        let Some((_, reason)) = rows.iter().find(|(k, _)| *k == key) else { continue };
        let figure = reason
            .split_once("measured alpha ")
            .and_then(|(_, rest)| rest.split_whitespace().next())
            .and_then(|word| word.parse::<f64>().ok());
        let stated = reason
            .split(" um)")
            .next()
            .filter(|head| head.len() < reason.len())
            .and_then(|head| head.rsplit(", ").next())
            .and_then(|word| word.trim().parse::<f64>().ok());
        let (Some(figure), Some(stated)) = (figure, stated) else {
            fail!("pending row {}: gives no measured alpha and length", key);
        };
        if (figure - value).abs() > ROW_ROUNDING || stated != length {
            off.push(format!("pending row {} gives {} at {} um, but the worst measured alpha is {:.5} at {} um", key, figure, stated, value, length));
        }
    }
    Ok(off)
}

// ----------------------------------------------------------------------------
// Error histograms against the kit
// ----------------------------------------------------------------------------

pub const HISTOGRAM_BIN_PCT: f64 = 2.0;

/// Signed errors in percent of the kit value, by arc class (arc name and
/// table kind, so CLK->Q of both latch senses is one class), from the
/// reference CSV that `signoff` writes.
pub fn kit_errors(text: &str) -> Result<Vec<(String, Vec<f64>)>> {
    let mut lines = text.lines();
    if lines.next().map(str::trim) != Some("cell,arc,timing_type,table,index,own_ps,kit_ps") {
        fail!("reference CSV has no header line");
    }
    let mut classes: Vec<(String, Vec<f64>)> = Vec::new();
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 7 {
            fail!("reference CSV line {}: {} fields", number + 2, fields.len());
        }
        let parse = |k: usize| -> Result<f64> {
            fields[k].trim().parse::<f64>().map_err(|_| Error(format!("reference CSV line {}: unparsed '{}'", number + 2, fields[k])))
        };
        let (own, kit) = (parse(5)?, parse(6)?);
        if !(kit > 0.0) {
            fail!("reference CSV line {}: kit value {} is not positive", number + 2, kit);
        }
        let kind = if fields[3].starts_with("cell_") { "delay" } else { "transition" };
        let class = format!("{} {}", fields[1], kind);
        let error = (own / kit - 1.0) * 100.0;
        match classes.iter_mut().find(|(c, _)| *c == class) {
            Some((_, list)) => list.push(error),
            None => classes.push((class, vec![error])),
        }
    }
    if classes.is_empty() {
        fail!("reference CSV has no rows");
    }
    Ok(classes)
}

/// Text histogram of one class, in bins of a fixed width, with its median.
pub fn histogram(class: &str, errors: &[f64]) -> String {
    let mut sorted = errors.to_vec();
    sorted.sort_by(|a, b| a.total_cmp(b));
    let n = sorted.len();
    let median = if n % 2 == 1 { sorted[n / 2] } else { (sorted[n / 2 - 1] + sorted[n / 2]) / 2.0 };
    let bin = |e: f64| (e / HISTOGRAM_BIN_PCT).floor() as i64;
    let (low, high) = (bin(sorted[0]), bin(sorted[n - 1]));
    let mut magnitudes: Vec<f64> = sorted.iter().map(|e| e.abs()).collect();
    magnitudes.sort_by(|a, b| a.total_cmp(b));
    let median_abs = if n % 2 == 1 { magnitudes[n / 2] } else { (magnitudes[n / 2 - 1] + magnitudes[n / 2]) / 2.0 };
    let mut text = format!("{}: {} points, median error {:+.2} %, median magnitude {:.2} %\n", class, n, median, median_abs);
    for b in low..=high {
        let count = sorted.iter().filter(|&&e| bin(e) == b).count();
        let from = b as f64 * HISTOGRAM_BIN_PCT;
        text.push_str(&format!("  {:>+6.1} to {:>+6.1} %  {:>4}  {}\n", from, from + HISTOGRAM_BIN_PCT, count, "#".repeat(count)));
    }
    text
}

// ----------------------------------------------------------------------------
// Input capacitance by two methods
// ----------------------------------------------------------------------------

/// Capacitance from the ramp pass against the one from the resistor-driven step.
pub fn capacitance_agrees(charge_ff: f64, rc_ff: f64) -> Result<f64> {
    if !(charge_ff > 0.0 && rc_ff > 0.0) {
        fail!("capacitance check: {} fF and {} fF are not both positive", charge_ff, rc_ff);
    }
    let share = (charge_ff - rc_ff).abs() / rc_ff;
    if share > CAPACITANCE_SHARE {
        fail!(
            "capacitance check failed: {:.4} fF by charge against {:.4} fF through the resistor ({:.2} % over {} %)",
            charge_ff, rc_ff, share * 100.0, CAPACITANCE_SHARE * 100.0
        );
    }
    Ok(share)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn eol() -> Profile {
        Profile { name: "eol_bti".into(), pmos: 0.05, nmos: 0.025 }
    }

    fn measured(wire_um: f64, measured: f64) -> MeasuredAlpha {
        MeasuredAlpha { edge: Edge::Fall, slew_ps: 5.0, load_ff: 0.72, wire_um, measured: Some(measured), logic_ps: 5.0, formula: 0.9 }
    }

    #[test]
    fn measured_alpha_in_range_and_falling() {
        assert!(alpha_departures("X", "A->B", &eol(), &[measured(25.0, 0.95), measured(100.0, 0.80)]).is_empty());
        assert!(alpha_departures("X", "A->B", &eol(), &[measured(100.0, 0.80), measured(25.0, 0.95)]).is_empty());
        assert!(alpha_departures("X", "A->B", &eol(), &[measured(25.0, 1.0)]).is_empty());
        let over = alpha_departures("X", "A->B", &eol(), &[measured(25.0, 1.0001)]);
        assert!(over.len() == 1 && over[0].starts_with("invariant X A->B is written") && over[0].contains("1.00010 at fall"), "{:?}", over);
        assert_eq!(alpha_departures("X", "A->B", &eol(), &[measured(25.0, 0.0)]).len(), 1);
        for pair in [[measured(25.0, 0.80), measured(100.0, 0.80)], [measured(100.0, 0.85), measured(25.0, 0.80)]] {
            let lines = alpha_departures("X", "A->B", &eol(), &pair);
            assert!(lines.len() == 1 && lines[0].contains("does not fall"), "{:?}", lines);
        }
        let undefined = MeasuredAlpha { measured: None, ..measured(100.0, 0.0) };
        assert!(alpha_departures("X", "A->B", &eol(), &[measured(25.0, 0.80), undefined]).is_empty());
        for line in over {
            assert_eq!(miss_line(&line).unwrap(), MissLine::Invariant { cell: "X".into(), arc: "A->B".into(), value: 1.0001 });
        }
    }

    #[test]
    fn one_zero_shift_checks_the_edge_that_slows() {
        let pmos_only = Profile { name: "pmos".into(), pmos: 0.05, nmos: 0.0 };
        let zero = Profile { name: "zero".into(), pmos: 0.0, nmos: 0.0 };
        let rise = MeasuredAlpha { edge: Edge::Rise, ..measured(50.0, 1.2) };
        let fall = MeasuredAlpha { measured: measured_ratio(110.0, 110.5, 100.0, 100.05).unwrap(), ..measured(50.0, 0.0) };
        assert_eq!(fall.measured, None);
        let lines = alpha_departures("X", "A->B", &pmos_only, &[rise.clone(), fall.clone()]);
        assert!(lines.len() == 1 && lines[0].contains("at rise"), "{:?}", lines);
        assert!(alpha_departures("X", "A->B", &zero, &[rise, fall]).is_empty());
    }

    #[test]
    fn measured_ratio_only_where_the_logic_path_slows() {
        // one zero shift leaves one edge within the half-step tolerance
        assert_eq!(measured_ratio(110.0, 120.0, 100.0, 100.19).unwrap(), None);
        assert_eq!(measured_ratio(11.0, 12.0, 10.0, 10.09).unwrap(), None);
        assert!(measured_ratio(11.0, 12.0, 10.0, 10.11).unwrap().is_some());
        let ratio = measured_ratio(110.0, 120.0, 100.0, 100.21).unwrap().unwrap();
        assert!((ratio / ((10.0 / 120.0) / (0.21 / 100.21)) - 1.0).abs() < 1e-9);
        let slowed = measured_ratio(110.0, 115.5, 100.0, 110.0).unwrap().unwrap();
        assert!((slowed / ((5.5 / 115.5) / (10.0 / 110.0)) - 1.0).abs() < 1e-9);
        assert!(measured_ratio(f64::NAN, 120.0, 100.0, 110.0).is_err());
        assert!(measured_ratio(110.0, 120.0, 100.0, f64::INFINITY).is_err());
        assert!(measured_ratio(110.0, 120.0, 0.0, 110.0).is_err());
    }

    #[test]
    fn alpha_bound_either_side() {
        assert!(alpha_agrees(0.5 * (1.0 + 0.9e-12), 0.5));
        assert!(!alpha_agrees(0.5 * (1.0 + 1.1e-12), 0.5));
        assert!(!alpha_agrees(0.5 * (1.0 - 1.1e-12), 0.5));
        assert!(!alpha_agrees(f64::NAN, 0.5));
        assert!(!alpha_agrees(0.5, 0.0));
    }

    #[test]
    fn ladder_bound_either_side() {
        assert!(ladder_agrees(28.7049 * 1.0009, 28.7049));
        assert!(!ladder_agrees(28.7049 * 1.0011, 28.7049));
        assert!(!ladder_agrees(28.7049 * 0.9989, 28.7049));
        // R C / 2 in place of the 40-section sum is 2.4 % low
        assert!(!ladder_agrees(3.23151 * 17.3323 / 2.0, 28.7049));
        assert!(!ladder_agrees(f64::NAN, 28.7049));
    }

    #[test]
    fn factor_bound_both_ways() {
        assert!(within_factor(45.0, 30.0, 1.5));
        assert!(!within_factor(45.01, 30.0, 1.5));
        assert!(within_factor(20.0, 30.0, 1.5));
        assert!(!within_factor(19.99, 30.0, 1.5));
        assert!(!within_factor(0.03, 30.0, 1.5));
        assert!(!within_factor(-1.0, 30.0, 1.5));
        assert!(!within_factor(f64::NAN, 30.0, 1.5));
    }
    use crate::model::{Pin, Table, TimingArc};

    fn row(label: &str, deck: f64, reference: f64) -> DerateComparison {
        DerateComparison { label: label.into(), deck, reference }
    }

    #[test]
    fn gate_offset_limit() {
        assert!(gate_offset(&[row("a", 1.1049, 1.1)]).is_ok());
        let err = gate_offset(&[row("a", 1.1051, 1.1)]).unwrap_err();
        assert!(err.0.contains("gate-offset check failed") && err.0.contains("a:"));
        assert!(gate_offset(&[row("a", 1.0951, 1.1)]).is_ok());
        assert!(gate_offset(&[row("a", 1.0949, 1.1)]).is_err());
    }

    #[test]
    fn gate_offset_worst_either_order() {
        let a = row("a", 1.101, 1.1);
        let b = row("b", 1.103, 1.1);
        assert_eq!(gate_offset(&[a.clone(), b.clone()]).unwrap().label, "b");
        assert_eq!(gate_offset(&[b, a]).unwrap().label, "b");
    }

    #[test]
    fn gate_offset_missing_input_fails() {
        assert!(gate_offset(&[]).is_err());
        assert!(gate_offset(&[row("a", f64::NAN, 1.1)]).is_err());
    }

    fn tables(v: f64) -> ArcTables {
        let t = Table { index_1: vec![5.0, 10.0], index_2: vec![1.0, 2.0], values: vec![vec![v, v + 1.0], vec![v + 2.0, v + 3.0]] };
        ArcTables { cell_rise: t.clone(), cell_fall: t.clone(), rise_transition: t.clone(), fall_transition: t }
    }

    #[test]
    fn zero_shift_exact() {
        assert!(zero_shift("x", &tables(10.0), &tables(10.0)).is_ok());
        let mut aged = tables(10.0);
        aged.fall_transition.values[1][1] += 1e-12;
        let err = zero_shift("x", &tables(10.0), &aged).unwrap_err();
        assert!(err.0.contains("fall transition"));
    }

    #[test]
    fn misses_need_their_rows_and_a_path_never_stands() {
        let keys = vec!["misses:ICGx1_ASAP7_75t_R/CLK->GCLK/eol_bti".to_string()];
        let listed = "ICGx1_ASAP7_75t_R CLK->GCLK rise at 40 ps, 0.72 fF, 0 um: prediction delay error +3.1 ps\n\n";
        assert!(unlisted_misses(listed, Some("eol_bti"), &keys).unwrap().is_empty());
        assert_eq!(unlisted_misses(listed, Some("both_50mv"), &keys).unwrap().len(), 1);
        assert_eq!(unlisted_misses(listed, None, &keys).unwrap().len(), 1);
        let other = "DHLx2_ASAP7_75t_R D->Q fall least derate 0.99 at 5 ps\n";
        assert!(unlisted_misses(other, Some("eol_bti"), &keys).unwrap()[0].contains("no pending row misses:DHLx2_ASAP7_75t_R/D->Q/eol_bti"));
        let path = "path cravel_tt fall launch: OpenSTA 90 ps against ngspice 80 ps\n";
        let path_key = vec!["misses:path/cravel_tt/fall".to_string()];
        assert!(unlisted_misses(path, Some("eol_bti"), &path_key).unwrap()[0].contains("may not stand"));
    }

    #[test]
    fn invariant_lines_need_their_own_rows() {
        let line = "invariant ICGx1_ASAP7_75t_R CLK->GCLK is written; its measured alpha 1.03827 at rise, 5 ps, 0.72 fF, 50 um is outside (0, 1]\n";
        let own = vec!["invariant:alpha:ICGx1_ASAP7_75t_R/CLK->GCLK/eol_bti".to_string()];
        let arc = vec!["misses:ICGx1_ASAP7_75t_R/CLK->GCLK/eol_bti".to_string()];
        assert!(unlisted_misses(line, Some("eol_bti"), &own).unwrap().is_empty());
        assert!(unlisted_misses(line, Some("eol_bti"), &arc).unwrap()[0].contains("no pending row invariant:alpha:"));
        assert_eq!(unlisted_misses(line, None, &own).unwrap().len(), 1);
    }

    #[test]
    fn unknown_or_garbled_miss_lines_fail() {
        let keys: Vec<String> = Vec::new();
        assert!(unlisted_misses("garbled\n", Some("eol_bti"), &keys).unwrap_err().0.contains("unknown kind"));
        assert_eq!(unlisted_misses("warning X->Y over\n", Some("eol_bti"), &keys).unwrap().len(), 1);
        assert!(miss_line("invariant ICGx1_ASAP7_75t_R CLK->GCLK is written; its measured alpha 1.0x3 at rise").unwrap_err().0.contains("not a number"));
        assert!(miss_line("invariant ICGx1_ASAP7_75t_R CLK->GCLK is written; its measured alpha NaN at rise").is_err());
        assert!(miss_line("invariant ICGx1_ASAP7_75t_R CLK->GCLK is written").unwrap_err().0.contains("no measured alpha"));
        assert!(miss_line("invariant ICGx1_ASAP7_75t_R rise").is_err());
    }

    const ICG_25: &str = "invariant ICGx1_ASAP7_75t_R CLK->GCLK is written; its measured alpha 1.05785 at rise, 5 ps, 0.72 fF, 25 um is outside (0, 1]";
    const ICG_50: &str = "invariant ICGx1_ASAP7_75t_R CLK->GCLK is written; its measured alpha 1.03970 at rise, 5 ps, 0.72 fF, 50 um is outside (0, 1]";
    const ICG_KEY: &str = "invariant:alpha:ICGx1_ASAP7_75t_R/CLK->GCLK/eol_bti";

    fn icg_row(figure: &str, length: &str) -> Vec<(String, String)> {
        vec![(ICG_KEY.to_string(), format!("measured alpha {} on the rise at (5 ps, 0.72 fF, {} um), outside (0, 1]; the arc is written", figure, length))]
    }

    #[test]
    fn invariant_row_gives_the_worst_in_either_order() {
        for misses in [format!("{}\n{}\n", ICG_25, ICG_50), format!("{}\n{}\n", ICG_50, ICG_25)] {
            assert!(invariant_rows_off(&misses, "eol_bti", &icg_row("1.0579", "25")).unwrap().is_empty());
            assert!(invariant_rows_off(&misses, "eol_bti", &icg_row("1.0578", "25")).unwrap().is_empty());
            let stale = invariant_rows_off(&misses, "eol_bti", &icg_row("1.0397", "50")).unwrap();
            assert!(stale.len() == 1 && stale[0].contains("worst measured alpha is 1.05785 at 25 um"), "{:?}", stale);
        }
    }

    #[test]
    fn invariant_row_figure_and_length_limits() {
        let misses = format!("{}\n", ICG_25);
        assert_eq!(invariant_rows_off(&misses, "eol_bti", &icg_row("1.0577", "25")).unwrap().len(), 1);
        assert_eq!(invariant_rows_off(&misses, "eol_bti", &icg_row("1.0580", "25")).unwrap().len(), 1);
        assert_eq!(invariant_rows_off(&misses, "eol_bti", &icg_row("1.0579", "50")).unwrap().len(), 1);
        assert!(invariant_rows_off(&misses, "static_nbti", &icg_row("1.0000", "50")).unwrap().is_empty());
    }

    #[test]
    fn invariant_worst_prefers_the_figure_outside() {
        let falling = "invariant X A->B is written; its measured alpha 0.98000 at rise, 5 ps, 0.72 fF, 100 um does not fall below 0.97000 at 50 um";
        let over = "invariant X A->B is written; its measured alpha 1.01000 at rise, 5 ps, 0.72 fF, 25 um is outside (0, 1]";
        let row = |figure: &str, length: &str| vec![("invariant:alpha:X/A->B/eol_bti".to_string(), format!("measured alpha {} at (5 ps, 0.72 fF, {} um)", figure, length))];
        for misses in [format!("{}\n{}\n", falling, over), format!("{}\n{}\n", over, falling)] {
            assert!(invariant_rows_off(&misses, "eol_bti", &row("1.0100", "25")).unwrap().is_empty());
            assert_eq!(invariant_rows_off(&misses, "eol_bti", &row("0.9800", "100")).unwrap().len(), 1);
        }
        let below = "invariant X A->B is written; its measured alpha -0.02000 at fall, 5 ps, 0.72 fF, 50 um is outside (0, 1]";
        assert!(invariant_rows_off(&format!("{}\n{}\n", over, below), "eol_bti", &row("-0.0200", "50")).unwrap().is_empty());
    }

    #[test]
    fn invariant_row_without_figure_or_garbled_line_fails() {
        let misses = format!("{}\n", ICG_25);
        let bare = vec![(ICG_KEY.to_string(), "listed by name".to_string())];
        assert!(invariant_rows_off(&misses, "eol_bti", &bare).unwrap_err().0.contains("gives no measured alpha"));
        let no_length = vec![(ICG_KEY.to_string(), "measured alpha 1.0579 on the rise".to_string())];
        assert!(invariant_rows_off(&misses, "eol_bti", &no_length).is_err());
        let garbled = ICG_25.replace(", 25 um", "");
        assert!(invariant_rows_off(&garbled, "eol_bti", &icg_row("1.0579", "25")).unwrap_err().0.contains("no wire length"));
        assert!(invariant_rows_off("invariant ICGx1_ASAP7_75t_R rise\n", "eol_bti", &icg_row("1.0579", "25")).is_err());
    }

    #[test]
    fn pending_rows_read() {
        let rows = pending_rows("# open\ncell:X  not built yet\n\nmisses:X/A/p  derate 0.99\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].0, "misses:X/A/p");
    }

    #[test]
    fn pending_refuses_accuracy_and_garbled_rows() {
        assert!(pending_rows("cravel:reference  median over\n").unwrap_err().0.contains("accuracy"));
        assert!(pending_rows("cravel-aged:arcs:DFF/tt/delay  over\n").unwrap_err().0.contains("accuracy"));
        assert!(pending_rows("accuracy:unseen  not met\n").is_err());
        assert!(pending_rows("cell:X\n").unwrap_err().0.contains("no reason"));
        assert!(pending_rows("cellX  reason\n").is_err());
        assert!(pending_rows("cell:X  a\ncell:X  b\n").unwrap_err().0.contains("twice"));
    }

    const CSV: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\n\
X,CLK-QN,rising_edge,cell_fall,0 0,103,100\n\
X,CLK-QN,rising_edge,cell_rise,0 0,99,100\n\
X,CLK-QN,rising_edge,fall_transition,0 0,50,40\n";

    #[test]
    fn kit_errors_by_class() {
        let classes = kit_errors(CSV).unwrap();
        assert_eq!(classes.len(), 2);
        assert_eq!(classes[0].0, "CLK-QN delay");
        assert!((classes[0].1[0] - 3.0).abs() < 1e-9 && (classes[0].1[1] + 1.0).abs() < 1e-9);
        assert!((classes[1].1[0] - 25.0).abs() < 1e-9);
        let text = histogram(&classes[0].0, &classes[0].1);
        assert!(text.contains("2 points, median error +1.00 %, median magnitude 2.00 %"), "{}", text);
        assert!(text.contains("-2.0 to   +0.0 %     1"), "{}", text);
    }

    #[test]
    fn garbled_reference_csv_fails() {
        assert!(kit_errors("").is_err());
        assert!(kit_errors(&CSV.replace(",103,", ",x,")).is_err());
        assert!(kit_errors(&CSV.replace(",0 0,50,40", ",0 0,50")).is_err());
        assert!(kit_errors(&CSV.replace(",100\n", ",0\n")).is_err());
        assert!(kit_errors("cell,arc,timing_type,table,index,own_ps,kit_ps\n").is_err());
    }

    fn cell_with(max: Option<f64>) -> CellModel {
        let mut t = tables(10.0);
        t.cell_rise.index_2 = vec![1.0, 46.08];
        CellModel {
            name: "X".into(),
            area: 1.0,
            pins: vec![Pin { name: "QN".into(), direction: Direction::Output, clock: false, clock_gate: None, function: None, state_function: None, internal_node: None, capacitance: None, max_capacitance: max }],
            storage: None,
            arcs: vec![TimingArc { related_pin: "CLK".into(), pin: "QN".into(), timing_type: "rising_edge".into(), timing_sense: "non_unate".into(), when: None, sdf_cond: None, template: "delay_template_2x2".into(), tables: t }],
            attributes: Vec::new(),
        }
    }

    #[test]
    fn max_capacitance_is_the_last_load_index() {
        assert!(max_capacitance(&cell_with(Some(46.08))).is_ok());
        assert!(max_capacitance(&cell_with(Some(46.09))).unwrap_err().0.contains("last load index 46.08"));
        assert!(max_capacitance(&cell_with(Some(2.0))).is_err());
        assert!(max_capacitance(&cell_with(None)).is_err());
        let mut bare = cell_with(Some(46.08));
        bare.arcs.clear();
        assert!(max_capacitance(&bare).unwrap_err().0.contains("no timing table"));
    }

    #[test]
    fn capacitance_limit_both_sides() {
        assert!(capacitance_agrees(1.0199, 1.0).is_ok());
        assert!(capacitance_agrees(1.0201, 1.0).is_err());
        assert!(capacitance_agrees(0.9801, 1.0).is_ok());
        assert!(capacitance_agrees(0.9799, 1.0).is_err());
        // rise and fall of D with CLK high, swapped
        assert!(capacitance_agrees(0.4381, 0.4718).is_err());
        assert!(capacitance_agrees(2.0, 1.0).is_err());
        assert!(capacitance_agrees(0.0, 1.0).is_err());
    }
}

// ----------------------------------------------------------------------------
// Unseen points against direct runs
// ----------------------------------------------------------------------------

pub const UNSEEN_SHARE: f64 = 0.05;
pub const UNSEEN_FLOOR_PS: f64 = 2.0;
pub const DERATE_BOUND: f64 = 0.01;

/// Delay bound of an aged delay: 5 % of it or 2 ps, the larger.
pub fn delay_bound_ps(aged_ps: f64) -> f64 {
    (UNSEEN_SHARE * aged_ps).max(UNSEEN_FLOOR_PS)
}

/// Written tables read at an unseen point: the derate table trilinearly,
/// and at no wire the fresh and aged Liberty tables bilinearly, as OpenSTA
/// reads them.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TableRead {
    pub derate: f64,
    pub liberty: Option<(f64, f64)>,
}

/// One point that the fit never saw, with direct fresh and aged delays,
/// the aged delay that the method predicts at the point itself, and the
/// reads of the written tables once they exist.
#[derive(Debug, Clone, PartialEq)]
pub struct UnseenPoint {
    pub cell: String,
    pub arc: String,
    pub edge: Edge,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub wire_um: f64,
    /// Part of the verification set, or the name of a case
    pub group: String,
    /// An aged point of the fit at the last stage, whose prediction is
    /// its own direct run and which is not scored
    pub aged: bool,
    pub fresh_ps: f64,
    pub aged_ps: f64,
    pub predicted_ps: f64,
    pub read: Option<TableRead>,
}

impl UnseenPoint {
    pub fn delay_error_ps(&self) -> f64 {
        self.predicted_ps - self.aged_ps
    }

    pub fn delay_bound_ps(&self) -> f64 {
        delay_bound_ps(self.aged_ps)
    }

    pub fn direct_derate(&self) -> f64 {
        self.aged_ps / self.fresh_ps
    }

    pub fn derate_error(&self) -> f64 {
        self.predicted_ps / self.fresh_ps - self.direct_derate()
    }

    /// Derate table read less the direct derate.
    pub fn table_error(&self) -> Option<f64> {
        self.read.map(|r| r.derate - self.direct_derate())
    }

    /// Aged Liberty read less the direct aged delay.
    pub fn liberty_delay_error_ps(&self) -> Option<f64> {
        self.read.and_then(|r| r.liberty).map(|(_, aged)| aged - self.aged_ps)
    }

    /// Aged over fresh Liberty read less the direct derate.
    pub fn liberty_derate_error(&self) -> Option<f64> {
        self.read.and_then(|r| r.liberty).map(|(fresh, aged)| aged / fresh - self.direct_derate())
    }

    fn usable(&self) -> bool {
        self.fresh_ps.is_finite() && self.aged_ps.is_finite() && self.predicted_ps.is_finite() && self.fresh_ps > 0.0
    }

    /// The method's own aged delay at the point misses a bound.
    pub fn prediction_misses(&self) -> bool {
        !self.usable() || self.delay_error_ps().abs() > self.delay_bound_ps() || self.derate_error().abs() > DERATE_BOUND
    }

    /// A written table read at the point misses a bound. A point that was
    /// never read counts as a miss, and so does a read with no wire that
    /// lacks the Liberty.
    pub fn read_misses(&self) -> bool {
        let Some(read) = self.read else {
            return true;
        };
        if !self.usable() || !read.derate.is_finite() || (self.wire_um == 0.0 && read.liberty.is_none()) {
            return true;
        }
        self.table_error().is_some_and(|e| !(e.abs() <= DERATE_BOUND)) || self.liberty_misses()
    }

    /// The aged Liberty read at the point misses the delay or the derate bound.
    pub fn liberty_misses(&self) -> bool {
        let over = |error: Option<f64>, bound: f64| error.is_some_and(|e| !(e.abs() <= bound));
        over(self.liberty_delay_error_ps(), self.delay_bound_ps()) || over(self.liberty_derate_error(), DERATE_BOUND)
    }

    pub fn misses(&self) -> bool {
        self.prediction_misses() || self.read_misses()
    }

    pub fn label(&self) -> String {
        format!("{} {} {} at {} ps, {} fF, {} um ({})", self.cell, self.arc, self.edge.name(), self.slew_ps, self.load_ff, self.wire_um, self.group)
    }
}

/// Point of one edge with the largest magnitude of a figure. A point
/// without the figure, or with one that is not finite, fails.
pub fn unseen_worst_by(points: &[UnseenPoint], edge: Edge, what: &str, figure: impl Fn(&UnseenPoint) -> Option<f64>) -> Result<(UnseenPoint, f64)> {
    let mut worst: Option<(&UnseenPoint, f64)> = None;
    for point in points.iter().filter(|p| p.edge == edge) {
        let value = match figure(point) {
            Some(v) if v.is_finite() && point.usable() => v,
            _ => fail!("unseen-point check: {} has no usable {}", point.label(), what),
        };
        if worst.map_or(true, |(_, w)| value.abs() > w.abs()) {
            worst = Some((point, value));
        }
    }
    match worst {
        Some((point, value)) => Ok((point.clone(), value)),
        None => fail!("unseen-point check has no {} points", edge.name()),
    }
}

/// Points of one edge with the largest delay error for its bound and
/// the largest derate error of the prediction.
pub fn unseen_worst(points: &[UnseenPoint], edge: Edge) -> Result<(UnseenPoint, UnseenPoint)> {
    let (delay, _) = unseen_worst_by(points, edge, "delays", |p| Some(p.delay_error_ps() / p.delay_bound_ps()))?;
    let (derate, _) = unseen_worst_by(points, edge, "delays", |p| Some(p.derate_error()))?;
    Ok((delay, derate))
}

fn optional(value: Option<f64>, width: usize, precision: usize) -> String {
    match value {
        Some(v) => format!("{:>+w$.p$}", v, w = width, p = precision),
        None => format!("{:>w$}", "-", w = width),
    }
}

/// Text table of the points, then the worst errors of each edge, the
/// prediction and each read apart.
pub fn unseen_table(points: &[UnseenPoint]) -> String {
    let cell_width = points.iter().map(|p| p.cell.len()).fold(4, usize::max);
    let arc_width = points.iter().map(|p| p.arc.len()).fold(3, usize::max);
    let group_width = points.iter().map(|p| p.group.len()).fold(5, usize::max);
    let mut text = format!(
        "{:<cw$}  {:<aw$}  {:<gw$}  edge  {:>8}  {:>8}  {:>8}  {:>10}  {:>10}  {:>12}  {:>9}  {:>8}  {:>13}  {:>16}  {:>12}  {:>10}  {:>12}  {:>14}  result\n",
        "cell", "arc", "group", "slew_ps", "load_ff", "wire_um", "fresh_ps", "aged_ps", "predicted_ps", "error_ps", "bound_ps",
        "derate_direct", "derate_predicted", "derate_error", "table_read", "liberty_ps", "liberty_derate",
        cw = cell_width,
        aw = arc_width,
        gw = group_width
    );

    // points
    for p in points {
        let result = match (p.prediction_misses(), p.read_misses()) {
            (false, false) if p.aged => "aged",
            (false, false) => "ok",
            (true, false) => "miss prediction",
            (false, true) => "miss read",
            (true, true) => "miss prediction and read",
        };
        text.push_str(&format!(
            "{:<cw$}  {:<aw$}  {:<gw$}  {:<4}  {:>8.3}  {:>8.3}  {:>8.1}  {:>10.3}  {:>10.3}  {:>12.3}  {:>+9.3}  {:>8.3}  {:>13.5}  {:>16.5}  {:>+12.5}  {}  {}  {}  {}\n",
            p.cell,
            p.arc,
            p.group,
            p.edge.name(),
            p.slew_ps,
            p.load_ff,
            p.wire_um,
            p.fresh_ps,
            p.aged_ps,
            p.predicted_ps,
            p.delay_error_ps(),
            p.delay_bound_ps(),
            p.direct_derate(),
            p.predicted_ps / p.fresh_ps,
            p.derate_error(),
            optional(p.table_error(), 10, 5),
            optional(p.liberty_delay_error_ps(), 12, 3),
            optional(p.liberty_derate_error(), 14, 5),
            result,
            cw = cell_width,
            aw = arc_width,
            gw = group_width
        ));
    }

    // worst per edge
    for edge in Edge::BOTH {
        if !points.iter().any(|p| p.edge == edge) {
            continue;
        }
        text.push('\n');
        match unseen_worst(points, edge) {
            Ok((delay, derate)) => {
                text.push_str(&format!(
                    "{} worst delay error   {:+.3} ps against {:.3} ps ({:.1} % of the bound) at {}\n",
                    edge.name(),
                    delay.delay_error_ps(),
                    delay.delay_bound_ps(),
                    delay.delay_error_ps().abs() / delay.delay_bound_ps() * 100.0,
                    delay.label()
                ));
                text.push_str(&format!("{} worst derate error  {:+.5} against {} at {}\n", edge.name(), derate.derate_error(), DERATE_BOUND, derate.label()));
            }
            Err(err) => text.push_str(&format!("{}: {}\n", edge.name(), err)),
        }
        if points.iter().any(|p| p.edge == edge && p.read.is_some()) {
            match unseen_worst_by(points, edge, "derate table read", |p| p.table_error()) {
                Ok((point, error)) => text.push_str(&format!("{} worst table read    {:+.5} against {} at {}\n", edge.name(), error, DERATE_BOUND, point.label())),
                Err(err) => text.push_str(&format!("{}: {}\n", edge.name(), err)),
            }
            let lumped: Vec<UnseenPoint> = points.iter().filter(|p| p.wire_um == 0.0).cloned().collect();
            if lumped.iter().any(|p| p.edge == edge) {
                match unseen_worst_by(&lumped, edge, "Liberty read", |p| p.liberty_derate_error()) {
                    Ok((point, error)) => text.push_str(&format!("{} worst Liberty read  {:+.5} against {} at {}\n", edge.name(), error, DERATE_BOUND, point.label())),
                    Err(err) => text.push_str(&format!("{}: {}\n", edge.name(), err)),
                }
            }
        }
    }
    text
}

/// Miss lines of the method's own prediction, one per point over either
/// bound or without usable delays. Each line starts with the cell and arc.
pub fn prediction_misses(points: &[UnseenPoint]) -> Vec<String> {
    points
        .iter()
        .filter(|p| p.prediction_misses())
        .map(|p| {
            if p.usable() {
                format!(
                    "{}: prediction delay error {:+.4} ps against {:.4} ps, derate error {:+.6} against {}",
                    p.label(),
                    p.delay_error_ps(),
                    p.delay_bound_ps(),
                    p.derate_error(),
                    DERATE_BOUND
                )
            } else {
                format!("{}: no usable delays (fresh {} ps, aged {} ps, predicted {} ps)", p.label(), p.fresh_ps, p.aged_ps, p.predicted_ps)
            }
        })
        .collect()
}

/// Miss lines of the written tables read at the points, one per point.
pub fn read_misses(points: &[UnseenPoint]) -> Vec<String> {
    let mut lines = Vec::new();
    for p in points.iter().filter(|p| p.read_misses()) {
        let Some(read) = p.read else {
            lines.push(format!("{}: the written tables were never read here", p.label()));
            continue;
        };
        let mut parts = Vec::new();
        let table_error = read.derate - p.direct_derate();
        parts.push(format!("derate table reads {:.5} against the direct {:.5} ({:+.5} against {})", read.derate, p.direct_derate(), table_error, DERATE_BOUND));
        match (read.liberty, p.liberty_delay_error_ps(), p.liberty_derate_error()) {
            (Some((fresh, aged)), Some(delay_error), Some(derate_error)) => parts.push(format!(
                "aged Liberty reads {:.3} ps against the direct {:.3} ps ({:+.3} ps against {:.3} ps) and a derate of {:.5} ({:+.5} against {})",
                aged,
                p.aged_ps,
                delay_error,
                p.delay_bound_ps(),
                aged / fresh,
                derate_error,
                DERATE_BOUND
            )),
            _ if p.wire_um == 0.0 => parts.push("the Liberty tables were not read".to_string()),
            _ => {}
        }
        lines.push(format!("{}: read {}", p.label(), parts.join(", ")));
    }
    lines
}

// ----------------------------------------------------------------------------
// Named cases
// ----------------------------------------------------------------------------

/// A point handed over by a draw off every fixed list, kept by name.
#[derive(Debug, Clone, PartialEq, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Case {
    pub name: String,
    pub cell: String,
    pub arc: String,
    pub edge: String,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub wire_um: f64,
    /// Direct derate of the draw's own decks, where it gave one
    pub direct_derate: Option<f64>,
    /// Profile of the draw, from the file
    #[serde(skip_deserializing, default)]
    pub profile: String,
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    source: String,
    profile: String,
    case: Vec<Case>,
}

/// Cases of one file. Every field is checked, and a name may be used once.
pub fn read_cases(text: &str) -> Result<Vec<Case>> {
    let file: CaseFile = toml::from_str(text).map_err(|e| Error(format!("case file: {}", e.message())))?;
    if file.source.trim().is_empty() || file.profile.trim().is_empty() {
        fail!("case file: source or profile is empty");
    }
    if file.case.is_empty() {
        fail!("case file holds no case");
    }
    let mut names: Vec<&str> = Vec::new();
    for case in &file.case {
        let name = &case.name;
        if name.is_empty() || name.contains(char::is_whitespace) {
            fail!("case file: case name '{}' is empty or holds a space", name);
        }
        if names.contains(&name.as_str()) {
            fail!("case file: case {} is given twice", name);
        }
        names.push(name);
        if case.cell.is_empty() || case.arc.is_empty() {
            fail!("case {}: no cell or arc", name);
        }
        if Edge::from_name(&case.edge).is_none() {
            fail!("case {}: edge '{}' is neither rise nor fall", name, case.edge);
        }
        if !(case.slew_ps > 0.0 && case.slew_ps.is_finite() && case.load_ff > 0.0 && case.load_ff.is_finite()) {
            fail!("case {}: slew {} ps and load {} fF must be positive", name, case.slew_ps, case.load_ff);
        }
        if !(case.wire_um >= 0.0 && case.wire_um.is_finite()) {
            fail!("case {}: wire length {} um must not be negative", name, case.wire_um);
        }
        if let Some(derate) = case.direct_derate {
            if !(derate > 0.0 && derate.is_finite()) {
                fail!("case {}: direct derate {} is not positive", name, derate);
            }
        }
    }
    Ok(file.case.into_iter().map(|case| Case { profile: file.profile.clone(), ..case }).collect())
}

#[cfg(test)]
mod unseen_tests {
    use super::*;

    const TINY: f64 = 1e-9;

    fn point(edge: Edge, fresh: f64, aged: f64, predicted: f64) -> UnseenPoint {
        UnseenPoint {
            cell: "DFFHQNx1_ASAP7_75t_R".into(),
            arc: "CLK->QN".into(),
            edge,
            slew_ps: 7.5,
            load_ff: 3.1,
            wire_um: 0.0,
            group: "centre".into(),
            aged: false,
            fresh_ps: fresh,
            aged_ps: aged,
            predicted_ps: predicted,
            read: None,
        }
    }

    /// A point read exactly as its direct runs.
    fn exact(edge: Edge, fresh: f64, aged: f64, predicted: f64) -> UnseenPoint {
        let read = TableRead { derate: aged / fresh, liberty: Some((fresh, aged)) };
        UnseenPoint { read: Some(read), ..point(edge, fresh, aged, predicted) }
    }

    // A fresh delay of 1 ns keeps the derate error small, so only the
    // delay bound is tested.
    #[test]
    fn delay_share_limit() {
        assert!(point(Edge::Rise, 1000.0, 100.0, 105.0 + TINY).prediction_misses());
        assert!(!point(Edge::Rise, 1000.0, 100.0, 105.0 - TINY).prediction_misses());
        assert!(point(Edge::Rise, 1000.0, 100.0, 95.0 - TINY).prediction_misses());
        assert!(!point(Edge::Rise, 1000.0, 100.0, 95.0 + TINY).prediction_misses());
        let lines = prediction_misses(&[point(Edge::Rise, 1000.0, 100.0, 105.0 + TINY)]);
        assert_eq!(lines.len(), 1);
        assert!(lines[0].contains("prediction delay error +5.0000 ps against 5.0000 ps"), "{}", lines[0]);
    }

    #[test]
    fn delay_floor_limit() {
        assert_eq!(point(Edge::Fall, 1000.0, 20.0, 20.0).delay_bound_ps(), 2.0);
        assert!(point(Edge::Fall, 1000.0, 20.0, 22.0 + TINY).prediction_misses());
        assert!(!point(Edge::Fall, 1000.0, 20.0, 22.0 - TINY).prediction_misses());
        assert!(point(Edge::Fall, 1000.0, 20.0, 18.0 - TINY).prediction_misses());
    }

    #[test]
    fn derate_limit() {
        let over = point(Edge::Rise, 100.0, 110.0, 111.0 + 1e-7);
        assert!(over.delay_error_ps().abs() < over.delay_bound_ps());
        assert!(over.prediction_misses());
        assert!(!point(Edge::Rise, 100.0, 110.0, 111.0 - 1e-7).prediction_misses());
        assert!(point(Edge::Rise, 100.0, 110.0, 109.0 - 1e-7).prediction_misses());
        assert!(prediction_misses(&[over])[0].contains("derate error +0.010000 against 0.01"));
    }

    #[test]
    fn unusable_points_miss() {
        assert!(point(Edge::Rise, f64::NAN, 110.0, 110.0).prediction_misses());
        assert!(point(Edge::Rise, 0.0, 110.0, 110.0).prediction_misses());
        assert!(point(Edge::Rise, -100.0, 110.0, 110.0).prediction_misses());
        assert!(point(Edge::Rise, 100.0, 110.0, f64::INFINITY).prediction_misses());
        assert!(prediction_misses(&[point(Edge::Rise, 0.0, 110.0, 110.0)])[0].contains("no usable delays"));
    }

    #[test]
    fn table_read_limit_either_side() {
        let read = |derate: f64| UnseenPoint { read: Some(TableRead { derate, liberty: Some((100.0, 110.0)) }), ..point(Edge::Rise, 100.0, 110.0, 110.0) };
        assert!(!read(1.11 - 1e-7).read_misses() && !read(1.09 + 1e-7).read_misses());
        assert!(read(1.11 + 1e-7).read_misses() && read(1.09 - 1e-7).read_misses());
        assert!(read(f64::NAN).read_misses());
        let line = &read_misses(&[read(1.12)])[0];
        assert!(line.contains("(centre): read derate table reads 1.12000 against the direct 1.10000 (+0.02000 against 0.01)"), "{}", line);
    }

    #[test]
    fn liberty_read_limits() {
        // delay bound 5.5 ps at 110 ps; the fresh read holds the derate apart
        let liberty = |fresh: f64, aged: f64| UnseenPoint {
            read: Some(TableRead { derate: 1.1, liberty: Some((fresh, aged)) }),
            ..point(Edge::Fall, 100.0, 110.0, 110.0)
        };
        assert!(!liberty(100.0, 110.0).read_misses());
        assert!(liberty(105.0, 115.5 + 1e-7).read_misses());
        assert!(!liberty(105.0, 115.5 - 1e-7).read_misses());
        assert!(liberty(100.0, 111.0 + 1e-7).read_misses());
        assert!(!liberty(100.0, 111.0 - 1e-7).read_misses());
        assert!(liberty(100.0, 109.0 - 1e-7).read_misses());
        assert!(read_misses(&[liberty(100.0, 111.5)])[0].contains("aged Liberty reads 111.500 ps against the direct 110.000 ps (+1.500 ps against 5.500 ps) and a derate of 1.11500 (+0.01500 against 0.01)"));
    }

    #[test]
    fn unread_points_miss_the_read() {
        assert!(point(Edge::Rise, 100.0, 110.0, 110.0).read_misses());
        assert!(read_misses(&[point(Edge::Rise, 100.0, 110.0, 110.0)])[0].contains("never read"));
        let no_liberty = UnseenPoint { read: Some(TableRead { derate: 1.1, liberty: None }), ..point(Edge::Rise, 100.0, 110.0, 110.0) };
        assert!(no_liberty.read_misses());
        let wired = UnseenPoint { wire_um: 50.0, ..no_liberty };
        assert!(!wired.read_misses());
    }

    #[test]
    fn prediction_and_read_misses_told_apart() {
        let prediction = exact(Edge::Rise, 100.0, 110.0, 112.0);
        assert!(prediction.prediction_misses() && !prediction.read_misses());
        let mut read = exact(Edge::Rise, 100.0, 110.0, 110.5);
        read.read = Some(TableRead { derate: 1.115, liberty: Some((100.0, 110.0)) });
        assert!(!read.prediction_misses() && read.read_misses());
        assert_eq!(prediction_misses(&[prediction.clone(), read.clone()]).len(), 1);
        assert_eq!(read_misses(&[prediction.clone(), read.clone()]).len(), 1);
        let aged = UnseenPoint { aged: true, ..exact(Edge::Rise, 100.0, 110.0, 110.0) };
        let text = unseen_table(&[prediction, read, aged]);
        assert!(text.contains(" miss prediction\n") && text.contains(" miss read\n") && text.contains(" aged\n"), "{}", text);
    }

    #[test]
    fn worst_either_order() {
        // a: larger delay share, b: larger derate error
        let a = exact(Edge::Rise, 1000.0, 20.0, 21.5);
        let b = exact(Edge::Rise, 100.0, 110.0, 112.0);
        let c = exact(Edge::Fall, 100.0, 110.0, 130.0);
        let mut points = vec![a.clone(), b.clone(), c];
        for _ in 0..2 {
            let (delay, derate) = unseen_worst(&points, Edge::Rise).unwrap();
            assert_eq!(delay, a);
            assert_eq!(derate, b);
            points.reverse();
        }
    }

    #[test]
    fn worst_read_either_order() {
        let mut low = exact(Edge::Fall, 100.0, 110.0, 110.0);
        low.read = Some(TableRead { derate: 1.094, liberty: Some((100.0, 110.0)) });
        let mut high = exact(Edge::Fall, 100.0, 110.0, 110.0);
        high.read = Some(TableRead { derate: 1.105, liberty: Some((100.0, 110.0)) });
        for points in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
            let (point, error) = unseen_worst_by(&points, Edge::Fall, "table read", |p| p.table_error()).unwrap();
            assert_eq!(point, low);
            assert!((error + 0.006).abs() < 1e-12);
        }
        assert!(unseen_worst_by(&[point(Edge::Fall, 100.0, 110.0, 110.0)], Edge::Fall, "table read", |p| p.table_error()).is_err());
    }

    #[test]
    fn worst_of_nothing_or_nan_fails() {
        assert!(unseen_worst(&[], Edge::Rise).unwrap_err().0.contains("no rise points"));
        assert!(unseen_worst(&[point(Edge::Fall, 100.0, 110.0, 110.0)], Edge::Rise).is_err());
        let points = [point(Edge::Rise, 100.0, 110.0, 110.5), point(Edge::Rise, 100.0, f64::NAN, 110.0)];
        assert!(unseen_worst(&points, Edge::Rise).unwrap_err().0.contains("no usable"));
    }

    #[test]
    fn table_lists_points_and_worst() {
        let points = [
            exact(Edge::Rise, 100.0, 110.0, 110.5),
            UnseenPoint { slew_ps: 20.0, ..exact(Edge::Rise, 100.0, 110.0, 112.0) },
            exact(Edge::Fall, 1000.0, 20.0, 21.5),
        ];
        let text = unseen_table(&points);
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines[0].starts_with("cell") && lines[0].ends_with("result"));
        assert!(lines[1].ends_with(" ok") && lines[2].ends_with(" miss prediction") && lines[3].ends_with(" ok"), "{}", text);

        // result column in one place on every line
        let column = |l: &str| l.find(" ok").or_else(|| l.find(" miss")).or_else(|| l.find(" result")).unwrap();
        assert!(lines[1..4].iter().all(|l| column(l) == column(lines[0])), "{}", text);

        assert!(text.contains("rise worst delay error   +2.000 ps against 5.500 ps (36.4 % of the bound) at DFFHQNx1_ASAP7_75t_R CLK->QN rise at 20 ps"), "{}", text);
        assert!(text.contains("rise worst derate error  +0.02000 against 0.01 at DFFHQNx1_ASAP7_75t_R CLK->QN rise at 20 ps"), "{}", text);
        assert!(text.contains("fall worst delay error   +1.500 ps against 2.000 ps (75.0 % of the bound)"), "{}", text);
        assert!(text.contains("rise worst table read    +0.00000"), "{}", text);
        assert!(text.contains("rise worst Liberty read  +0.00000"), "{}", text);
    }

    const CASES: &str = "source = \"a draw off every fixed list\"\nprofile = \"eol_bti\"\n\n\
[[case]]\nname = \"one\"\ncell = \"DHLx2_ASAP7_75t_R\"\narc = \"D->Q\"\nedge = \"rise\"\nslew_ps = 20.0\nload_ff = 46.08\nwire_um = 25.0\ndirect_derate = 1.1454\n\n\
[[case]]\nname = \"two\"\ncell = \"DHLx2_ASAP7_75t_R\"\narc = \"D->Q\"\nedge = \"fall\"\nslew_ps = 80.0\nload_ff = 92.16\nwire_um = 0.0\n";

    #[test]
    fn cases_read() {
        let cases = read_cases(CASES).unwrap();
        assert_eq!(cases.len(), 2);
        assert_eq!(cases[0].direct_derate, Some(1.1454));
        assert_eq!((cases[1].name.as_str(), cases[1].direct_derate), ("two", None));
        assert!(cases.iter().all(|c| c.profile == "eol_bti"));
    }

    #[test]
    fn garbled_cases_fail() {
        assert!(read_cases("").is_err());
        assert!(read_cases(&CASES.replace("[[case]]\nname = \"two\"", "[[case]\nname = \"two\"")).is_err());
        assert!(read_cases(&CASES.replace("\"two\"", "\"one\"")).unwrap_err().0.contains("twice"));
        assert!(read_cases(&CASES.replace("\"fall\"", "\"falling\"")).unwrap_err().0.contains("edge"));
        assert!(read_cases(&CASES.replace("slew_ps = 80.0", "slew_ps = -80.0")).is_err());
        assert!(read_cases(&CASES.replace("slew_ps = 80.0", "slew_ps = nan")).is_err());
        assert!(read_cases(&CASES.replace("wire_um = 0.0", "wire_um = -1.0")).is_err());
        assert!(read_cases(&CASES.replace("slew_ps = 80.0\n", "")).is_err());
        assert!(read_cases(&CASES.replace("wire_um = 0.0", "wire_um = 0.0\nload = 1.0")).is_err());
        assert!(read_cases(&CASES.replace("direct_derate = 1.1454", "direct_derate = 0.0")).is_err());
        assert!(read_cases("source = \"x\"\nprofile = \"eol_bti\"\n").is_err());
        assert!(read_cases(&CASES.replace("profile = \"eol_bti\"\n", "")).is_err());
        assert!(read_cases(&CASES.replace("wire_um = 0.0", "wire_um = 0.0\nprofile = \"eol_bti\"")).is_err());
    }
}
