// ----------------------------------------------------------------------------
// measure.rs : result parsing, derived figures and convergence check
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cell::Role;
use crate::deck::{self, Deck, Pass, Stimulus};
use crate::fail;
use crate::model::{Edge, Error, Result};

/// Settled output, as a share of VDD from its rail.
pub const SETTLE_SHARE: f64 = 0.02;
/// End of the transient against its stop time, in ps.
pub const END_TOLERANCE_PS: f64 = 0.5;

pub type Raw = BTreeMap<String, f64>;

// ----------------------------------------------------------------------------
// Result file
// ----------------------------------------------------------------------------

/// Splits a results file into the raw values of each pass by hash. A pass
/// whose END marker is missing is left out, so its caller reports it.
pub fn parse_results(text: &str) -> Result<BTreeMap<String, Raw>> {
    let mut passes = BTreeMap::new();
    let mut current: Option<(String, Raw)> = None;
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() {
            continue;
        }
        if let Some(hash) = line.strip_prefix("CRAVEL BEGIN ") {
            current = Some((hash.trim().to_string(), Raw::new()));
            continue;
        }
        if let Some(hash) = line.strip_prefix("CRAVEL END ") {
            match current.take() {
                Some((open, raw)) if open == hash.trim() => {
                    passes.insert(open, raw);
                }
                _ => fail!("results line {}: END {} without its BEGIN", number + 1, hash.trim()),
            }
            continue;
        }
        let Some((_, raw)) = current.as_mut() else {
            fail!("results line {}: value outside a pass: '{}'", number + 1, line);
        };
        let Some((name, value)) = line.split_once('=') else {
            fail!("results line {}: unparsed '{}'", number + 1, line);
        };
        let value: f64 = value
            .trim()
            .parse()
            .map_err(|_| Error(format!("results line {}: unparsed value in '{}'", number + 1, line)))?;
        raw.insert(name.trim().to_lowercase(), value);
    }
    Ok(passes)
}

/// Cache text of one pass, the same form as the results file.
pub fn cache_text(hash: &str, raw: &Raw) -> String {
    let mut text = format!("CRAVEL BEGIN {}\n", hash);
    for (name, value) in raw {
        text.push_str(&format!("{} = {:e}\n", name, value));
    }
    text.push_str(&format!("CRAVEL END {}\n", hash));
    text
}

// ----------------------------------------------------------------------------
// Derived figures
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeFigures {
    /// Clock to the far end of the wire, the table's delay
    pub delay_ps: f64,
    pub transition_ps: f64,
    /// Clock to the cell's own output pin
    pub near_delay_ps: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Figures {
    /// A flop's clock to output, or a clock gate's clock to gated clock.
    Flop { rise: EdgeFigures, fall: EdgeFigures },
    /// Clock to output as the latch opens, and data to output through it.
    Latch { clock_rise: EdgeFigures, clock_fall: EdgeFigures, data_rise: EdgeFigures, data_fall: EdgeFigures },
    /// Input capacitance in fF, rising and falling.
    Capacitance { rise_ff: f64, fall_ff: f64 },
    /// First moment of a bare ladder's far end, in ps.
    Ladder { moment_ps: f64 },
}

impl Figures {
    /// Figures of one output edge of the arc that `role` names.
    pub fn edge(&self, role: Role, edge: Edge) -> Result<EdgeFigures> {
        match (self, role, edge) {
            (Figures::Flop { rise, .. }, Role::Flop | Role::Gate, Edge::Rise) => Ok(*rise),
            (Figures::Flop { fall, .. }, Role::Flop | Role::Gate, Edge::Fall) => Ok(*fall),
            (Figures::Latch { clock_rise, .. }, Role::LatchClock, Edge::Rise) => Ok(*clock_rise),
            (Figures::Latch { clock_fall, .. }, Role::LatchClock, Edge::Fall) => Ok(*clock_fall),
            (Figures::Latch { data_rise, .. }, Role::LatchData, Edge::Rise) => Ok(*data_rise),
            (Figures::Latch { data_fall, .. }, Role::LatchData, Edge::Fall) => Ok(*data_fall),
            _ => fail!("pass has no {:?} output edges", role),
        }
    }

    pub fn moment(&self) -> Result<f64> {
        match self {
            Figures::Ladder { moment_ps } => Ok(*moment_ps),
            _ => fail!("pass has no ladder moment"),
        }
    }

    pub fn capacitance(&self) -> Result<(f64, f64)> {
        match self {
            Figures::Capacitance { rise_ff, fall_ff } => Ok((*rise_ff, *fall_ff)),
            _ => fail!("pass has no capacitance"),
        }
    }
}

fn value(raw: &Raw, name: &str, label: &str) -> Result<f64> {
    match raw.get(name) {
        Some(v) if v.is_finite() => Ok(*v),
        Some(_) => fail!("{}: measure {} is not finite", label, name),
        None => fail!("{}: measure {} found no crossing", label, name),
    }
}

/// Convergence check and figures of one pass. Any failure names the pass.
pub fn figures(deck: &Deck, pass: &Pass, raw: &Raw) -> Result<Figures> {
    let label = &pass.label;
    let vdd = deck.corner.vdd;
    let ps = |name: &str| value(raw, name, label).map(|v| v * 1e12);
    let volts = |name: &str| value(raw, name, label);
    match &pass.stimulus {
        Stimulus::Flop { arc, slew_ps, load_ff, wire, .. } => {
            let timeline = deck::flop_timeline(&deck.cell, &deck.cell.arc[*arc], *slew_ps, *load_ff, wire, vdd, pass.settle)?;
            check_end(ps("tend")?, timeline.stop, label)?;
            let paced = timeline.paced(&deck.cell, *load_ff, wire);
            let fall = edge_figures(raw, vdd, label, "", "clk", Edge::Fall, timeline.segment, paced[0].1)?;
            let rise = edge_figures(raw, vdd, label, "", "clk", Edge::Rise, timeline.segment, paced[1].1)?;
            Ok(Figures::Flop { rise, fall })
        }
        Stimulus::Gate { slew_ps, load_ff, wire, state } => {
            let timeline = deck::gate_timeline(&deck.cell, *slew_ps, *load_ff, wire, vdd, pass.settle)?;
            check_end(ps("tend")?, timeline.stop, label)?;
            check_gate_open(raw, vdd, label, state)?;
            let paced = timeline.paced(&deck.cell, *load_ff, wire);
            let rise = edge_figures(raw, vdd, label, "", "clk", Edge::Rise, timeline.segment, paced[0].1)?;
            let fall = edge_figures(raw, vdd, label, "", "clk", Edge::Fall, timeline.segment, paced[1].1)?;
            Ok(Figures::Flop { rise, fall })
        }
        Stimulus::Latch { slew_ps, load_ff, wire } => {
            let timeline = deck::latch_timeline(&deck.cell, *slew_ps, *load_ff, wire, vdd, pass.settle)?;
            check_end(ps("tend")?, timeline.stop, label)?;
            let paced = timeline.paced(&deck.cell, *load_ff, wire);
            Ok(Figures::Latch {
                data_rise: edge_figures(raw, vdd, label, "data_", "in", Edge::Rise, timeline.segment, paced[0].1)?,
                data_fall: edge_figures(raw, vdd, label, "data_", "in", Edge::Fall, timeline.segment, paced[1].1)?,
                clock_rise: edge_figures(raw, vdd, label, "clock_", "in", Edge::Rise, timeline.segment, paced[2].1)?,
                clock_fall: edge_figures(raw, vdd, label, "clock_", "in", Edge::Fall, timeline.segment, paced[3].1)?,
            })
        }
        Stimulus::Ladder { wire } => {
            let (_, stop) = deck::ladder_timeline(wire);
            check_end(ps("tend")?, stop, label)?;
            check_level(volts("end_far")?, vdd, vdd, label, "at the far end of the ladder")?;
            let moment = value(raw, "moment", label)? / vdd * 1e12;
            if !(moment > 0.0) {
                fail!("{}: ladder moment {} ps is not positive", label, moment);
            }
            Ok(Figures::Ladder { moment_ps: moment })
        }
        Stimulus::Capacitance { .. } | Stimulus::CapacitanceRc { .. } => {
            let timeline = pass.capacitance_timeline(vdd)?;
            check_end(ps("tend")?, timeline.stop, label)?;
            check_level(volts("end_rise")?, vdd, vdd, label, "after the rising edge")?;
            check_level(volts("end_fall")?, 0.0, vdd, label, "after the falling edge")?;
            let rise = value(raw, "charge_rise", label)?.abs() / vdd * 1e15;
            let fall = value(raw, "charge_fall", label)?.abs() / vdd * 1e15;
            for c in [rise, fall] {
                if !(c > 0.0) {
                    fail!("{}: capacitance {} fF is not positive", label, c);
                }
            }
            Ok(Figures::Capacitance { rise_ff: rise, fall_ff: fall })
        }
    }
}

/// Delay and transition of one output edge, after its settle checks. The
/// measures are named `<prefix><quantity>_<edge>`, the input crossing
/// `<prefix><input>_<edge>`. Every crossing must lie inside the edge's paced
/// window, where the step is fine.
fn edge_figures(raw: &Raw, vdd: f64, label: &str, prefix: &str, input: &str, edge: Edge, segment: f64, window: (f64, f64)) -> Result<EdgeFigures> {
    let name = edge.name();
    let ps = |quantity: &str| value(raw, &format!("{}{}_{}", prefix, quantity, name), label).map(|v| v * 1e12);
    let volts = |quantity: &str| value(raw, &format!("{}{}_{}", prefix, quantity, name), label);
    let what = format!("{}{}", prefix.replace('_', " "), name);
    let (before, after) = match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    check_level(volts("pre")?, before, vdd, label, &format!("before the {} edge", what))?;
    check_level(volts("end")?, after, vdd, label, &format!("at the end of the {} window", what))?;
    let start = ps(input)?;
    let out50 = ps("out50")?;
    let near50 = ps("near50")?;
    let out10 = ps("out10")?;
    let out90 = ps("out90")?;
    for (quantity, t) in [(input, start), ("out50", out50), ("near50", near50), ("out10", out10), ("out90", out90)] {
        check_paced(t, window, label, &format!("{} {}", what, quantity))?;
    }
    let delay = out50 - start;
    let transition = match edge {
        Edge::Rise => out90 - out10,
        Edge::Fall => out10 - out90,
    };
    check_span(delay, segment, label, &format!("{} delay", what))?;
    check_span(transition, segment, label, &format!("{} transition", what))?;
    let near_delay = near50 - start;
    check_span(near_delay, delay + END_TOLERANCE_PS, label, &format!("{} delay at the output pin", what))?;
    Ok(EdgeFigures { delay_ps: delay, transition_ps: transition, near_delay_ps: near_delay })
}

/// Figures of the slowest side state: the largest delay, with that state's
/// own transition. A delay that is not a number fails.
pub fn slowest(states: &[EdgeFigures]) -> Result<EdgeFigures> {
    let mut worst: Option<EdgeFigures> = None;
    for state in states {
        if !state.delay_ps.is_finite() {
            fail!("side state delay {} ps is not a number", state.delay_ps);
        }
        if worst.is_none_or(|w| state.delay_ps > w.delay_ps) {
            worst = Some(*state);
        }
    }
    match worst {
        Some(w) => Ok(w),
        None => fail!("no side state was measured"),
    }
}

/// A gated clock that stays low through the clock's high phase means the
/// held state closed the gate, which is a fault of the cell file rather than
/// of the simulation, so it gets its own message.
fn check_gate_open(raw: &Raw, vdd: f64, label: &str, state: &BTreeMap<String, u8>) -> Result<()> {
    let rose = raw.get("out50_rise").is_some_and(|v| v.is_finite());
    let high = raw.get("end_rise").is_some_and(|v| *v > vdd / 2.0);
    if !rose && !high {
        fail!("{}: the gated clock shows no edge while the clock is high, so the state {:?} closes the gate", label, state);
    }
    Ok(())
}

/// A crossing outside its edge's paced window was measured at the open step.
pub fn check_paced(t: f64, window: (f64, f64), label: &str, what: &str) -> Result<()> {
    if !(t >= window.0 && t <= window.1) {
        fail!(
            "{}: the {} crossing at {:.3} ps lies outside its paced window from {:.3} to {:.3} ps",
            label, what, t, window.0, window.1
        );
    }
    Ok(())
}

pub fn check_end(tend_ps: f64, stop_ps: f64, label: &str) -> Result<()> {
    if tend_ps < stop_ps - END_TOLERANCE_PS {
        fail!("{}: transient ended at {:.1} ps before its stop at {:.1} ps", label, tend_ps, stop_ps);
    }
    Ok(())
}

pub fn check_level(volts: f64, rail: f64, vdd: f64, label: &str, place: &str) -> Result<()> {
    if (volts - rail).abs() > SETTLE_SHARE * vdd {
        fail!("{}: output not settled {}: {:.4} V against the {:.2} V rail", label, place, volts, rail);
    }
    Ok(())
}

pub fn check_span(value: f64, window: f64, label: &str, what: &str) -> Result<()> {
    if !(value > 0.0) || value >= window {
        fail!("{}: {} of {:.3} ps is outside (0, {:.1}) ps", label, what, value, window);
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Half-step agreement
// ----------------------------------------------------------------------------

pub const HALF_STEP_PS: f64 = 0.1;
pub const HALF_STEP_SHARE: f64 = 0.002;

/// A figure at the normal step against the same at half the step.
pub fn half_step_agrees(normal: f64, half: f64) -> bool {
    let bound = HALF_STEP_PS.max(HALF_STEP_SHARE * half.abs());
    (normal - half).abs() <= bound
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::deck::test_deck;

    fn flop_raw(deck: &Deck, pass: &Pass) -> Raw {
        let Stimulus::Flop { arc, slew_ps, load_ff, wire, .. } = pass.stimulus.clone() else { unreachable!() };
        let t = deck::flop_timeline(&deck.cell, &deck.cell.arc[arc], slew_ps, load_ff, &wire, 0.7, 1.0).unwrap();
        let mut raw = Raw::new();
        let s = 1e-12;
        let clock = |start: f64| (start + t.ramp / 2.0) * s;
        raw.insert("tend".into(), t.stop * s);
        raw.insert("clk_fall".into(), clock(t.fall_start));
        raw.insert("out90_fall".into(), clock(t.fall_start) + 40.0 * s);
        raw.insert("out50_fall".into(), clock(t.fall_start) + 50.0 * s);
        raw.insert("near50_fall".into(), clock(t.fall_start) + 30.0 * s);
        raw.insert("out10_fall".into(), clock(t.fall_start) + 60.0 * s);
        raw.insert("pre_fall".into(), 0.7);
        raw.insert("end_fall".into(), 0.0);
        raw.insert("clk_rise".into(), clock(t.rise_start));
        raw.insert("out10_rise".into(), clock(t.rise_start) + 45.0 * s);
        raw.insert("out50_rise".into(), clock(t.rise_start) + 55.0 * s);
        raw.insert("near50_rise".into(), clock(t.rise_start) + 35.0 * s);
        raw.insert("out90_rise".into(), clock(t.rise_start) + 70.0 * s);
        raw.insert("pre_rise".into(), 0.0);
        raw.insert("end_rise".into(), 0.7);
        raw
    }

    fn flop_pass() -> Pass {
        Pass {
            deck: 0,
            label: "testcell fresh 20 ps".into(),
            stimulus: Stimulus::Flop { arc: 0, slew_ps: 20.0, load_ff: 1.0, wire: deck::WireLoad::NONE, state: BTreeMap::new() },
            max_step_ps: 1.0,
            settle: 1.0,
            offsets: None,
        }
    }

    #[test]
    fn flop_figures_by_hand() {
        let deck = test_deck("");
        let pass = flop_pass();
        let figures = figures(&deck, &pass, &flop_raw(&deck, &pass)).unwrap();
        let rise = figures.edge(Role::Flop, Edge::Rise).unwrap();
        let fall = figures.edge(Role::Flop, Edge::Fall).unwrap();
        assert!((rise.delay_ps - 55.0).abs() < 1e-9 && (rise.transition_ps - 25.0).abs() < 1e-9);
        assert!((fall.delay_ps - 50.0).abs() < 1e-9 && (fall.transition_ps - 20.0).abs() < 1e-9);
    }

    #[test]
    fn closed_gate_fails_with_its_own_message() {
        let deck = crate::deck::test_deck_of(crate::cell::TEST_GATE);
        let state = BTreeMap::from([("ENA".to_string(), 0u8), ("SE".to_string(), 0u8)]);
        let pass = Pass {
            deck: 0,
            label: "gate fresh 20 ps".into(),
            stimulus: Stimulus::Gate { slew_ps: 20.0, load_ff: 1.0, wire: deck::WireLoad::NONE, state },
            max_step_ps: 1.0,
            settle: 1.0,
            offsets: None,
        };
        let t = deck::gate_timeline(&deck.cell, 20.0, 1.0, &deck::WireLoad::NONE, 0.7, 1.0).unwrap();
        let mut raw = Raw::new();
        raw.insert("tend".into(), t.stop * 1e-12);
        raw.insert("clk_rise".into(), (t.rise_start + 12.5) * 1e-12);
        raw.insert("pre_rise".into(), 0.0);
        raw.insert("end_rise".into(), 0.001);
        let err = figures(&deck, &pass, &raw).unwrap_err();
        assert!(err.0.contains("gate fresh 20 ps") && err.0.contains("closes the gate"), "{}", err);

        // an open gate that merely misses one crossing gets the usual message
        raw.insert("end_rise".into(), 0.7);
        let err = figures(&deck, &pass, &raw).unwrap_err();
        assert!(err.0.contains("found no crossing"), "{}", err);
    }

    #[test]
    fn measure_with_no_crossing_fails() {
        let deck = test_deck("");
        let pass = flop_pass();
        let mut raw = flop_raw(&deck, &pass);
        raw.remove("out50_rise");
        let err = figures(&deck, &pass, &raw).unwrap_err();
        assert!(err.0.contains("testcell fresh 20 ps") && err.0.contains("out50_rise found no crossing"), "{}", err);
    }

    #[test]
    fn unsettled_output_fails() {
        let deck = test_deck("");
        let pass = flop_pass();
        let mut raw = flop_raw(&deck, &pass);
        raw.insert("end_fall".into(), 0.02);
        let err = figures(&deck, &pass, &raw).unwrap_err();
        assert!(err.0.contains("not settled at the end of the fall window"), "{}", err);
        let mut raw = flop_raw(&deck, &pass);
        raw.insert("pre_rise".into(), 0.3);
        assert!(figures(&deck, &pass, &raw).unwrap_err().0.contains("not settled before the rise edge"));
    }

    #[test]
    fn early_end_and_negative_delay_fail() {
        let deck = test_deck("");
        let pass = flop_pass();
        let mut raw = flop_raw(&deck, &pass);
        let end = raw["tend"];
        raw.insert("tend".into(), end - 1e-12);
        assert!(figures(&deck, &pass, &raw).unwrap_err().0.contains("transient ended"));
        let mut raw = flop_raw(&deck, &pass);
        let clock = raw["clk_rise"];
        raw.insert("out50_rise".into(), clock - 1e-12);
        assert!(figures(&deck, &pass, &raw).unwrap_err().0.contains("rise delay"));
    }

    #[test]
    fn parses_passes() {
        let text = "CRAVEL BEGIN ab\nclk_fall = 1.0e-10\ntend = 2e-9\nCRAVEL END ab\n";
        let passes = parse_results(text).unwrap();
        assert_eq!(passes["ab"]["clk_fall"], 1.0e-10);
    }

    #[test]
    fn garbled_results_fail() {
        assert!(parse_results("CRAVEL BEGIN ab\nclk_fall 1\nCRAVEL END ab\n").is_err());
        assert!(parse_results("CRAVEL BEGIN ab\nx = abc\nCRAVEL END ab\n").is_err());
        assert!(parse_results("x = 1\n").is_err());
        assert!(parse_results("CRAVEL BEGIN ab\nCRAVEL END cd\n").is_err());
    }

    #[test]
    fn unfinished_pass_is_left_out() {
        let passes = parse_results("CRAVEL BEGIN ab\nx = 1\n").unwrap();
        assert!(passes.is_empty());
    }

    #[test]
    fn crossing_inside_its_paced_window() {
        assert!(check_paced(300.0, (100.0, 300.0), "p", "fall out50").is_ok());
        assert!(check_paced(100.0, (100.0, 300.0), "p", "fall out50").is_ok());
        let err = check_paced(300.001, (100.0, 300.0), "p", "fall out10").unwrap_err();
        assert!(err.0.contains("fall out10 crossing at 300.001 ps lies outside its paced window"), "{}", err);
        assert!(check_paced(99.999, (100.0, 300.0), "p", "fall clk").is_err());
        assert!(check_paced(f64::NAN, (100.0, 300.0), "p", "fall out90").is_err());
    }

    #[test]
    fn half_step_bound_either_side() {
        assert!(half_step_agrees(100.0, 100.2));
        assert!(!half_step_agrees(100.0, 100.21));
        assert!(!half_step_agrees(100.21, 100.0));
        assert!(half_step_agrees(10.0, 10.1));
        assert!(!half_step_agrees(10.0, 10.11));
    }

    #[test]
    fn settle_level_limit() {
        assert!(check_level(0.7 - 0.0139, 0.7, 0.7, "p", "x").is_ok());
        assert!(check_level(0.7 - 0.0141, 0.7, 0.7, "p", "x").is_err());
        assert!(check_level(0.0141, 0.0, 0.7, "p", "x").is_err());
    }

    #[test]
    fn span_and_end_limits() {
        assert!(check_span(0.0, 10.0, "p", "d").is_err());
        assert!(check_span(10.0, 10.0, "p", "d").is_err());
        assert!(check_span(f64::NAN, 10.0, "p", "d").is_err());
        assert!(check_end(99.6, 100.0, "p").is_ok());
        assert!(check_end(99.4, 100.0, "p").unwrap_err().0.contains("ended"));
    }

    fn latch_deck() -> Deck {
        let cell = crate::cell::CellDef::read(crate::cell::TEST_LATCH).unwrap();
        let corner = crate::corner::by_name("tt").unwrap();
        Deck::new("test", &cell, &corner, String::new(), "none.pm", Vec::new(), "test")
    }

    fn latch_pass() -> Pass {
        Pass {
            deck: 0,
            label: "latch fresh 20 ps".into(),
            stimulus: Stimulus::Latch { slew_ps: 20.0, load_ff: 1.0, wire: deck::WireLoad::NONE },
            max_step_ps: 1.0,
            settle: 1.0,
            offsets: None,
        }
    }

    /// Each edge's input crosses mid-ramp; the output follows after a
    /// delay of its own (data rise 21, data fall 22, clock rise 31, clock fall 32).
    fn latch_raw(deck: &Deck) -> Raw {
        let t = deck::latch_timeline(&deck.cell, 20.0, 1.0, &deck::WireLoad::NONE, 0.7, 1.0).unwrap();
        let s = 1e-12;
        let mut raw = Raw::new();
        raw.insert("tend".into(), t.stop * s);
        for (prefix, edge, start, delay) in [
            ("data_", "rise", t.data_rise.0, 21.0),
            ("data_", "fall", t.data_fall.0, 22.0),
            ("clock_", "rise", t.clock_rise.0, 31.0),
            ("clock_", "fall", t.clock_fall.0, 32.0),
        ] {
            let input = start + t.ramp / 2.0;
            let (early, late) = if edge == "rise" { ("out10", "out90") } else { ("out90", "out10") };
            raw.insert(format!("{prefix}in_{edge}"), input * s);
            raw.insert(format!("{prefix}out50_{edge}"), (input + delay) * s);
            raw.insert(format!("{prefix}near50_{edge}"), (input + delay - 5.0) * s);
            raw.insert(format!("{prefix}{early}_{edge}"), (input + delay - 8.0) * s);
            raw.insert(format!("{prefix}{late}_{edge}"), (input + delay + 8.0) * s);
            raw.insert(format!("{prefix}pre_{edge}"), if edge == "rise" { 0.0 } else { 0.7 });
            raw.insert(format!("{prefix}end_{edge}"), if edge == "rise" { 0.7 } else { 0.0 });
        }
        raw
    }

    #[test]
    fn latch_figures_by_hand() {
        let deck = latch_deck();
        let figures = figures(&deck, &latch_pass(), &latch_raw(&deck)).unwrap();
        for (role, edge, delay) in [
            (Role::LatchData, Edge::Rise, 21.0),
            (Role::LatchData, Edge::Fall, 22.0),
            (Role::LatchClock, Edge::Rise, 31.0),
            (Role::LatchClock, Edge::Fall, 32.0),
        ] {
            let e = figures.edge(role, edge).unwrap();
            assert!((e.delay_ps - delay).abs() < 1e-9 && (e.transition_ps - 16.0).abs() < 1e-9, "{:?} {:?} {:?}", role, edge, e);
        }
        assert!(figures.edge(Role::Flop, Edge::Rise).is_err());
    }

    #[test]
    fn latch_output_that_never_moves_fails() {
        // A data edge driven while the latch holds leaves the output where it was.
        let deck = latch_deck();
        let mut raw = latch_raw(&deck);
        raw.insert("data_end_rise".into(), 0.0);
        raw.remove("data_out50_rise");
        let err = figures(&deck, &latch_pass(), &raw).unwrap_err();
        assert!(err.0.contains("at the end of the data rise window"), "{}", err);
        // An output that followed the data before the opening edge
        let mut raw = latch_raw(&deck);
        raw.insert("clock_pre_rise".into(), 0.7);
        let err = figures(&deck, &latch_pass(), &raw).unwrap_err();
        assert!(err.0.contains("before the clock rise edge"), "{}", err);
    }

    fn edge_of(delay_ps: f64, transition_ps: f64) -> EdgeFigures {
        EdgeFigures { delay_ps, transition_ps, near_delay_ps: delay_ps / 2.0 }
    }

    #[test]
    fn slowest_side_state_in_either_order() {
        let fast = edge_of(40.0, 30.0);
        let slow = edge_of(41.0, 20.0);
        assert_eq!(slowest(&[fast, slow]).unwrap(), slow);
        assert_eq!(slowest(&[slow, fast]).unwrap(), slow);
        assert_eq!(slowest(&[fast]).unwrap(), fast);
    }

    #[test]
    fn slowest_of_nothing_or_nan_fails() {
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[edge_of(40.0, 1.0), edge_of(f64::NAN, 1.0)]).is_err());
        assert!(slowest(&[edge_of(f64::NAN, 1.0), edge_of(40.0, 1.0)]).is_err());
    }
}
