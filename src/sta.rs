// ----------------------------------------------------------------------------
// sta.rs : OpenSTA path reports against ngspice
// ----------------------------------------------------------------------------

use crate::fail;
use crate::model::{Edge, Error, Result};

/// Path delay of OpenSTA against ngspice, as a share of the ngspice delay
pub const PATH_BOUND: f64 = 0.10;

/// Derated path against the hand sum over the fresh path, in ps
pub const HAND_SUM_PS: f64 = 0.1;

/// Line that sta/path.tcl prints before each report and after the last one
pub const SECTION: &str = "cravel path ";
pub const END: &str = "path.tcl: end";

#[derive(Debug, Clone, PartialEq)]
pub struct PathPoint {
    pub pin: String,
    pub cell: String,
    pub edge: Edge,
    pub incr_ps: f64,
    pub time_ps: f64,
}

impl PathPoint {
    fn instance(&self) -> &str {
        self.pin.split_once('/').map_or(self.pin.as_str(), |(i, _)| i)
    }
}

/// One report_checks path: the pins from the launching clock pin to the
/// endpoint, each with its increment, and the data arrival time.
#[derive(Debug, Clone, PartialEq)]
pub struct PathReport {
    pub edge: Edge,
    pub points: Vec<PathPoint>,
    pub arrival_ps: f64,
}

/// A step of the path: a cell arc, or the net into the next pin.
#[derive(Debug, Clone, PartialEq)]
pub struct Step {
    pub to: String,
    pub cell: Option<String>,
    pub delay_ps: f64,
}

impl PathReport {
    /// Steps after the launching pin. A pin of the same instance as the one
    /// before it ends a cell arc, and any other pin ends a net.
    pub fn steps(&self) -> Vec<Step> {
        self.points
            .windows(2)
            .map(|pair| Step {
                to: pair[1].pin.clone(),
                cell: (pair[0].instance() == pair[1].instance()).then(|| pair[1].cell.clone()),
                delay_ps: pair[1].incr_ps,
            })
            .collect()
    }
}

// ----------------------------------------------------------------------------
// Report reading
// ----------------------------------------------------------------------------

fn number(text: &str, line: usize) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(v) if v.is_finite() => Ok(v),
        _ => fail!("report line {}: unparsed number '{}'", line, text),
    }
}

/// One report_checks segment as printed: its pins, the time given to its
/// startpoint when it starts at a latch, and its data arrival time.
struct Segment {
    points: Vec<PathPoint>,
    given_ps: Option<f64>,
    arrival_ps: f64,
}

fn read_segment(lines: &[&str], k: &mut usize, title: &str) -> Result<Segment> {
    let mut points = Vec::new();
    let mut given = None;
    while *k < lines.len() && !lines[*k].trim().starts_with(SECTION) && lines[*k].trim() != END {
        let line = lines[*k].trim();
        let fields: Vec<&str> = line.split_whitespace().collect();
        if line.ends_with("data arrival time") {
            let arrival_ps = number(fields[0], *k + 1)?;
            *k += 1;
            return Ok(Segment { points, given_ps: given, arrival_ps });
        }
        if line.ends_with("time given to startpoint") {
            given = Some(number(fields[1], *k + 1)?);
        }
        if let [incr, time, sense, pin, cell] = fields.as_slice() {
            if *sense == "^" || *sense == "v" {
                let Some(cell) = cell.strip_prefix('(').and_then(|c| c.strip_suffix(')')) else {
                    fail!("report line {}: unparsed pin line: {}", *k + 1, line);
                };
                points.push(PathPoint {
                    pin: pin.to_string(),
                    cell: cell.to_string(),
                    edge: if *sense == "^" { Edge::Rise } else { Edge::Fall },
                    incr_ps: number(incr, *k + 1)?,
                    time_ps: number(time, *k + 1)?,
                });
            }
        }
        *k += 1;
    }
    fail!("{} segment has no data arrival time", title)
}

/// Reports of sta/path.tcl, one per output edge, each joined from its launch
/// segment (launching clock pin to the latch's D pin) and its latch segment
/// (the time given at D, then on to the endpoint). A missing, doubled or cut
/// segment fails, as does a log with no end line.
pub fn read_paths(text: &str) -> Result<Vec<PathReport>> {
    let lines: Vec<&str> = text.lines().collect();
    if !lines.iter().any(|l| l.trim() == END) {
        fail!("OpenSTA log has no '{}' line: the run stopped early", END);
    }
    let mut segments: Vec<(Edge, String, Segment)> = Vec::new();
    let mut k = 0;
    while k < lines.len() {
        let Some(name) = lines[k].trim().strip_prefix(SECTION) else {
            k += 1;
            continue;
        };
        let words: Vec<&str> = name.split_whitespace().collect();
        let (edge, part) = match words.as_slice() {
            [edge, part] if *part == "launch" || *part == "latch" => match Edge::from_name(edge) {
                Some(edge) => (edge, part.to_string()),
                None => fail!("report line {}: unknown edge '{}'", k + 1, edge),
            },
            _ => fail!("report line {}: unknown section '{}'", k + 1, name),
        };
        let title = format!("{} {}", edge.name(), part);
        k += 1;
        let segment = read_segment(&lines, &mut k, &title)?;
        match segment.points.last() {
            None => fail!("{} segment has no pins", title),
            Some(last) if last.edge != edge => fail!("{} segment ends on a {} edge", title, last.edge.name()),
            Some(last) if (last.time_ps - segment.arrival_ps).abs() > 1e-3 => {
                fail!("{} segment: arrival {} ps differs from its last pin at {} ps", title, segment.arrival_ps, last.time_ps)
            }
            Some(_) => {}
        }
        if segments.iter().any(|(e, p, _)| *e == edge && *p == part) {
            fail!("OpenSTA log has the {} segment twice", title);
        }
        segments.push((edge, part, segment));
    }

    let mut reports = Vec::new();
    for edge in Edge::BOTH {
        let find = |part: &str| segments.iter().find(|(e, p, _)| *e == edge && p == part).map(|(_, _, s)| s);
        let (Some(launch), Some(latch)) = (find("launch"), find("latch")) else {
            fail!("OpenSTA log lacks a segment of the {} path", edge.name());
        };
        let joint = &launch.points[launch.points.len() - 1];
        let Some(given) = latch.given_ps else {
            fail!("{} latch segment has no time given to its startpoint", edge.name());
        };
        if latch.points[0].pin != joint.pin || (given - launch.arrival_ps).abs() > 1e-3 {
            fail!(
                "{} latch segment starts at {} with {} ps given, where the launch segment ends at {} at {} ps",
                edge.name(),
                latch.points[0].pin,
                given,
                joint.pin,
                launch.arrival_ps
            );
        }
        let mut points = launch.points.clone();
        points.extend(latch.points[1..].iter().cloned());
        reports.push(PathReport { edge, points, arrival_ps: latch.arrival_ps });
    }
    Ok(reports)
}

// ----------------------------------------------------------------------------
// Path check
// ----------------------------------------------------------------------------

/// Path delays of one launch edge from every source.
#[derive(Debug, Clone, PartialEq)]
pub struct Launch {
    pub edge: Edge,
    pub fresh: PathReport,
    pub aged: PathReport,
    pub derated: PathReport,
    pub spice_fresh_ps: f64,
    pub spice_aged_ps: f64,
}

/// Outcome lines of the check and the misses among them.
#[derive(Debug, Default, Clone, PartialEq)]
pub struct PathOutcome {
    pub lines: Vec<String>,
    pub misses: Vec<String>,
}

/// Hand sum over the fresh path: every cell arc times the late derate of its
/// cell, every net as it stands.
pub fn hand_sum(fresh: &PathReport, derates: &[(String, f64)]) -> Result<f64> {
    let mut total = fresh.points.first().map_or(0.0, |p| p.time_ps);
    for step in fresh.steps() {
        total += match &step.cell {
            None => step.delay_ps,
            Some(cell) => match derates.iter().find(|(c, _)| c == cell) {
                Some((_, k)) => k * step.delay_ps,
                None => fail!("no late derate for {} at {}", cell, step.to),
            },
        };
    }
    Ok(total)
}

/// OpenSTA within the bound of ngspice for both libraries, the derated path
/// no faster than the aged ngspice path, and the derated path equal to the
/// hand sum.
pub fn check_launches(launches: &[Launch], fresh_library: &str, aged_library: &str, derates: &[(String, f64)]) -> Result<PathOutcome> {
    let mut outcome = PathOutcome::default();
    for edge in Edge::BOTH {
        if launches.iter().filter(|l| l.edge == edge).count() != 1 {
            fail!("path check needs exactly one {} launch", edge.name());
        }
    }
    for launch in launches {
        let name = launch.edge.name();
        for (library, report, spice) in [(fresh_library, &launch.fresh, launch.spice_fresh_ps), (aged_library, &launch.aged, launch.spice_aged_ps)] {
            if !(spice > 0.0) {
                fail!("{} {} launch: ngspice path delay {} ps is not positive", library, name, spice);
            }
            let error = report.arrival_ps / spice - 1.0;
            let line = format!(
                "{} {} launch: OpenSTA {:.3} ps against ngspice {:.3} ps, error {:+.2} % against {:.0} %",
                library, name, report.arrival_ps, spice, 100.0 * error, 100.0 * PATH_BOUND
            );
            if !(error.abs() <= PATH_BOUND) {
                outcome.misses.push(format!("path {}", line));
            }
            outcome.lines.push(line);
        }

        let derated = launch.derated.arrival_ps;
        let line = format!(
            "{} {} launch: derated path {:.3} ps against aged ngspice {:.3} ps, pessimism {:+.3} ps",
            fresh_library, name, derated, launch.spice_aged_ps, derated - launch.spice_aged_ps
        );
        if !(derated >= launch.spice_aged_ps) {
            outcome.misses.push(format!("path {} (faster than aged ngspice)", line));
        }
        outcome.lines.push(line);

        let hand = hand_sum(&launch.fresh, derates)?;
        let line = format!(
            "{} {} launch: derated path {:.4} ps against the hand sum {:.4} ps, difference {:+.4} ps against {} ps",
            fresh_library, name, derated, hand, derated - hand, HAND_SUM_PS
        );
        if !((derated - hand).abs() <= HAND_SUM_PS) {
            outcome.misses.push(format!("path {}", line));
        }
        outcome.lines.push(line);

        let spans: Vec<String> = launch.fresh.steps().iter().map(|s| format!("{} {:.3}", s.to, s.delay_ps)).collect();
        outcome.lines.push(format!("{} {} launch steps: {}", fresh_library, name, spans.join(", ")));
    }
    if outcome.lines.is_empty() {
        return Err(Error("path check compared nothing".into()));
    }
    Ok(outcome)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const FLOP: &str = "DFFHQNx1_ASAP7_75t_R";
    const LATCH: &str = "DHLx2_ASAP7_75t_R";

    /// Two segments in the layout of report_checks -format full -fields {input_pins}
    fn report(edge: &str, cell_one: f64, net_one: f64, cell_two: f64, net_two: f64) -> String {
        let sense = if edge == "rise" { "^" } else { "v" };
        let given = cell_one + net_one;
        let arrival = given + cell_two + net_two;
        format!(
            "cravel path {edge} launch\nStartpoint: launch (rising edge-triggered flip-flop clocked by clk)\n\n    Delay      Time   Description\n\
             -------------------------------------------------------------\n\
             \x20  0.0000    0.0000 ^ launch/CLK ({FLOP})\n{:9.4} {:9.4} {sense} launch/QN ({FLOP})\n{:9.4} {:9.4} {sense} latch/D ({LATCH})\n\
             \x20          {:.4}   data arrival time\n(Path is unconstrained)\n\n\
             cravel path {edge} latch\nStartpoint: latch (positive level-sensitive latch clocked by clk)\n\n\
             \x20  0.0000    0.0000   clock clk (rise edge)\n   0.0000    0.0000   clock network delay (propagated)\n\
             {:9.4} {:9.4}   time given to startpoint\n   0.0000 {:9.4} {sense} latch/D ({LATCH})\n\
             {:9.4} {:9.4} {sense} latch/Q ({LATCH})\n{:9.4} {:9.4} {sense} out (out)\n           {:.4}   data arrival time\n\n\
             2000.0000 2000.0000   clock clk (rise edge)\n          1921.4102   slack (MET)\n\n",
            cell_one, cell_one, net_one, given, given,
            given, given, given,
            cell_two, given + cell_two, net_two, arrival, arrival
        )
    }

    fn log(rise: &str, fall: &str) -> String {
        format!("OpenSTA 3.1.0\n{}{}{}\n", rise, fall, END)
    }

    fn clean_log() -> String {
        log(&report("rise", 46.0, 2.0, 32.0, 1.0), &report("fall", 45.0, 2.5, 37.0, 1.5))
    }

    #[test]
    fn reports_read_with_steps_split_into_cells_and_nets() {
        let reports = read_paths(&clean_log()).unwrap();
        assert_eq!(reports.len(), 2);
        let rise = &reports[0];
        assert_eq!((rise.edge, rise.arrival_ps), (Edge::Rise, 81.0));
        let steps = rise.steps();
        let cells: Vec<Option<&str>> = steps.iter().map(|s| s.cell.as_deref()).collect();
        assert_eq!(cells, vec![Some(FLOP), None, Some(LATCH), None]);
        assert_eq!(steps.iter().map(|s| s.delay_ps).collect::<Vec<_>>(), vec![46.0, 2.0, 32.0, 1.0]);
        assert_eq!(reports[1].points[1].edge, Edge::Fall);
    }

    #[test]
    fn garbled_or_cut_logs_fail() {
        let good = clean_log();
        let cases = [
            ("".to_string(), "no 'path.tcl: end' line"),
            (good.replace(END, ""), "no 'path.tcl: end' line"),
            (log(&report("rise", 46.0, 2.0, 32.0, 1.0), ""), "lacks a segment of the fall path"),
            (log(&report("rise", 46.0, 2.0, 32.0, 1.0), &report("rise", 46.0, 2.0, 32.0, 1.0)), "rise launch segment twice"),
            (good.replacen("cravel path fall latch", "cravel path fall other", 1), "unknown section 'fall other'"),
            (good.replacen("cravel path fall launch", "cravel path sideways launch", 1), "unknown edge 'sideways'"),
            (good.replacen("data arrival time", "", 1), "rise launch segment has no data arrival time"),
            (good.replacen("46.0000   46.0000", "46.0x00   46.0000", 1), "unparsed number '46.0x00'"),
            (good.replacen("(DFFHQNx1_ASAP7_75t_R)", "DFFHQNx1_ASAP7_75t_R", 1), "unparsed pin line"),
            (good.replacen("81.0000   data arrival", "82.0000   data arrival", 1), "arrival 82 ps differs"),
            (good.replacen("48.0000   time given", "48.5000   time given", 1), "with 48.5 ps given, where the launch segment ends at latch/D at 48 ps"),
            (good.replacen("time given to startpoint", "time", 1), "rise latch segment has no time given"),
        ];
        for (text, message) in cases {
            let error = read_paths(&text).unwrap_err();
            assert!(error.0.contains(message), "{}: {}", message, error.0);
        }
    }

    fn launches(spice_fresh: f64, spice_aged: f64, derated_offset: f64) -> Vec<Launch> {
        let derates = [(FLOP.to_string(), 1.2), (LATCH.to_string(), 1.1)];
        Edge::BOTH
            .into_iter()
            .map(|edge| {
                let fresh = &read_paths(&clean_log()).unwrap()[if edge == Edge::Rise { 0 } else { 1 }];
                let mut derated = fresh.clone();
                derated.arrival_ps = hand_sum(fresh, &derates).unwrap() + derated_offset;
                Launch {
                    edge,
                    fresh: fresh.clone(),
                    aged: fresh.clone(),
                    derated,
                    spice_fresh_ps: spice_fresh,
                    spice_aged_ps: spice_aged,
                }
            })
            .collect()
    }

    fn derates() -> Vec<(String, f64)> {
        vec![(FLOP.to_string(), 1.2), (LATCH.to_string(), 1.1)]
    }

    #[test]
    fn hand_sum_derates_cells_and_not_nets() {
        let fresh = &read_paths(&clean_log()).unwrap()[0];
        let hand = hand_sum(fresh, &derates()).unwrap();
        assert!((hand - (1.2 * 46.0 + 2.0 + 1.1 * 32.0 + 1.0)).abs() < 1e-12);
        assert!(hand_sum(fresh, &derates()[..1]).unwrap_err().0.contains("no late derate for DHLx2_ASAP7_75t_R"));
    }

    #[test]
    fn path_error_just_inside_and_just_past_ten_percent() {
        // fresh rise path 81 ps, fall 86 ps
        let outcome = check_launches(&launches(81.0 / 1.0999, 84.0, 0.0), "fresh", "aged", &derates()).unwrap();
        assert!(outcome.misses.iter().all(|m| !m.contains("fresh rise")), "{:?}", outcome.misses);
        let outcome = check_launches(&launches(81.0 / 1.1001, 84.0, 0.0), "fresh", "aged", &derates()).unwrap();
        assert!(outcome.misses.iter().any(|m| m.contains("fresh rise launch: OpenSTA 81.000 ps")), "{:?}", outcome.misses);
        let outcome = check_launches(&launches(81.0 / 0.9001, 84.0, 0.0), "fresh", "aged", &derates()).unwrap();
        assert!(outcome.misses.iter().all(|m| !m.contains("fresh rise")));
        let outcome = check_launches(&launches(81.0 / 0.8999, 84.0, 0.0), "fresh", "aged", &derates()).unwrap();
        assert!(outcome.misses.iter().any(|m| m.contains("fresh rise launch") && m.contains("-10.01 %")), "{:?}", outcome.misses);
    }

    #[test]
    fn derated_path_faster_than_aged_ngspice_misses() {
        // derated rise path 1.2 * 46 + 2 + 1.1 * 32 + 1 = 93.4 ps
        let outcome = check_launches(&launches(81.0, 93.39, 0.0), "fresh", "aged", &derates()).unwrap();
        assert!(outcome.misses.iter().all(|m| !m.contains("faster")), "{:?}", outcome.misses);
        let outcome = check_launches(&launches(81.0, 93.41, 0.0), "fresh", "aged", &derates()).unwrap();
        assert!(outcome.misses.iter().any(|m| m.contains("fresh rise launch: derated path 93.400 ps") && m.contains("faster")), "{:?}", outcome.misses);
    }

    #[test]
    fn hand_sum_just_inside_and_just_past_its_bound() {
        for offset in [0.0999, -0.0999] {
            let outcome = check_launches(&launches(81.0, 84.0, offset), "fresh", "aged", &derates()).unwrap();
            assert!(outcome.misses.is_empty(), "{:?}", outcome.misses);
        }
        for offset in [0.1001, -0.1001] {
            let outcome = check_launches(&launches(81.0, 84.0, offset), "fresh", "aged", &derates()).unwrap();
            assert_eq!(outcome.misses.iter().filter(|m| m.contains("hand sum")).count(), 2, "{:?}", outcome.misses);
        }
    }

    #[test]
    fn a_launch_missing_or_doubled_fails() {
        let mut list = launches(81.0, 84.0, 0.0);
        list.pop();
        assert!(check_launches(&list, "f", "a", &derates()).unwrap_err().0.contains("exactly one fall launch"));
        let mut list = launches(81.0, 84.0, 0.0);
        list[1].edge = Edge::Rise;
        assert!(check_launches(&list, "f", "a", &derates()).unwrap_err().0.contains("exactly one rise launch"));
        let mut list = launches(81.0, 84.0, 0.0);
        list[0].spice_aged_ps = f64::NAN;
        assert!(check_launches(&list, "f", "a", &derates()).unwrap_err().0.contains("is not positive"));
    }
}
