// ----------------------------------------------------------------------------
// agreement.rs : fresh tables against a reference at the half-step points
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::fail;
use crate::flow;
use crate::measure::{HALF_STEP_PS, HALF_STEP_SHARE};
use crate::model::Result;

/// One fresh figure of a table dump, keyed by cell, arc, edge and quantity.
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub key: (String, String, String, String),
    pub slew_ps: f64,
    pub load_ff: f64,
    pub value_ps: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Difference {
    pub figure: Figure,
    pub reference_ps: f64,
    /// Difference as a share of the half-step tolerance at the reference
    pub share: f64,
}

impl Difference {
    pub fn line(&self) -> String {
        let (cell, arc, edge, quantity) = &self.figure.key;
        format!(
            "{} {} {} {} at {} ps, {} fF: {:.3} ps against {:.3} ps, {:.2} of the tolerance",
            cell, arc, edge, quantity, self.figure.slew_ps, self.figure.load_ff, self.figure.value_ps, self.reference_ps, self.share
        )
    }
}

// ----------------------------------------------------------------------------
// Table dumps
// ----------------------------------------------------------------------------

const HEADER: [&str; 9] = ["cell", "arc", "edge", "quantity", "slew_ps", "load_ff", "fresh_ps", "aged_ps", "aged_source"];

/// Fresh figures of a table dump. Lines starting with '#' are comments.
pub fn figures(text: &str, name: &str) -> Result<Vec<Figure>> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.starts_with('#') && !l.trim().is_empty());
    match lines.next() {
        Some((_, header)) if header.split('\t').eq(HEADER) => {}
        Some((number, _)) => fail!("{} line {}: not the table header", name, number + 1),
        None => fail!("{}: no table header", name),
    }
    let mut rows = Vec::new();
    for (number, line) in lines {
        let fields: Vec<&str> = line.split('\t').collect();
        if fields.len() != HEADER.len() {
            fail!("{} line {}: {} fields, not {}", name, number + 1, fields.len(), HEADER.len());
        }
        let value = |k: usize| -> Result<f64> {
            match fields[k].parse::<f64>() {
                Ok(v) if v.is_finite() => Ok(v),
                _ => fail!("{} line {}: {} '{}' is not a number", name, number + 1, HEADER[k], fields[k]),
            }
        };
        rows.push(Figure {
            key: (fields[0].to_string(), fields[1].to_string(), fields[2].to_string(), fields[3].to_string()),
            slew_ps: value(4)?,
            load_ff: value(5)?,
            value_ps: value(6)?,
        });
    }
    if rows.is_empty() {
        fail!("{}: no table rows", name);
    }
    Ok(rows)
}

/// The rows at the half-step points of their own table: corners, middle
/// row and middle column of each arc, edge and quantity.
pub fn half_step_rows(rows: &[Figure]) -> Vec<Figure> {
    let mut axes: BTreeMap<&(String, String, String, String), (Vec<f64>, Vec<f64>)> = BTreeMap::new();
    for row in rows {
        let (slews, loads) = axes.entry(&row.key).or_default();
        slews.push(row.slew_ps);
        loads.push(row.load_ff);
    }
    let mut picked = Vec::new();
    for (key, (slews, loads)) in axes {
        let sorted = |values: &[f64]| {
            let set: BTreeSet<u64> = values.iter().map(|v| v.to_bits()).collect();
            let mut axis: Vec<f64> = set.into_iter().map(f64::from_bits).collect();
            axis.sort_by(f64::total_cmp);
            axis
        };
        let (slews, loads) = (sorted(&slews), sorted(&loads));
        for (i, j) in flow::half_step_points(slews.len(), loads.len()) {
            if let Some(row) = rows.iter().find(|r| &r.key == key && r.slew_ps == slews[i] && r.load_ff == loads[j]) {
                picked.push(row.clone());
            }
        }
    }
    picked
}

/// Fresh figures of every wire length and the simulated aged figures of a
/// derate table, keyed by their wire length and kind in the quantity.
pub fn derate_figures(text: &str, name: &str) -> Result<Vec<Figure>> {
    const COLUMNS: [&str; 11] = ["cell", "arc", "edge", "slew_ps", "load_ff", "wire_um", "fresh_ps", "aged_ps", "derate", "alpha", "aged_source"];
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.starts_with('#') && !l.trim().is_empty());
    match lines.next() {
        Some((_, header)) if header.split(',').eq(COLUMNS) => {}
        Some((number, _)) => fail!("{} line {}: not the derate header", name, number + 1),
        None => fail!("{}: no derate header", name),
    }
    let mut rows = Vec::new();
    for (number, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != COLUMNS.len() {
            fail!("{} line {}: {} fields, not {}", name, number + 1, fields.len(), COLUMNS.len());
        }
        let value = |k: usize| -> Result<f64> {
            match fields[k].parse::<f64>() {
                Ok(v) if v.is_finite() => Ok(v),
                _ => fail!("{} line {}: {} '{}' is not a number", name, number + 1, COLUMNS[k], fields[k]),
            }
        };
        let key = |kind: &str| (fields[0].to_string(), fields[1].to_string(), fields[2].to_string(), format!("{} delay at {} um", kind, fields[5]));
        let (slew_ps, load_ff) = (value(3)?, value(4)?);
        value(5)?;
        rows.push(Figure { key: key("fresh"), slew_ps, load_ff, value_ps: value(6)? });
        match fields[10] {
            "simulated" => rows.push(Figure { key: key("aged"), slew_ps, load_ff, value_ps: value(7)? }),
            "predicted" => {}
            other => fail!("{} line {}: aged source '{}' is neither simulated nor predicted", name, number + 1, other),
        }
    }
    if rows.is_empty() {
        fail!("{}: no derate rows", name);
    }
    Ok(rows)
}

/// Reference rows of a derate table: the fresh figures at the half-step
/// points of each wire length, and every simulated aged figure.
pub fn derate_reference_rows(rows: &[Figure]) -> Vec<Figure> {
    let fresh: Vec<Figure> = rows.iter().filter(|r| r.key.3.starts_with("fresh")).cloned().collect();
    let mut picked = half_step_rows(&fresh);
    picked.extend(rows.iter().filter(|r| r.key.3.starts_with("aged")).cloned());
    picked
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

/// Share of the half-step tolerance that a figure lies from its reference.
pub fn share(value: f64, reference: f64) -> f64 {
    (value - reference).abs() / HALF_STEP_PS.max(HALF_STEP_SHARE * reference.abs())
}

/// Every reference row against the built row of the same table and point.
/// A reference row with no built row fails, but an aged row, which the
/// escalation of either build may not have simulated, is compared only
/// where both have it, and at least one aged row of each table must be.
/// Returns the differences, the largest first.
pub fn compare(built: &[Figure], reference: &[Figure]) -> Result<Vec<Difference>> {
    let mut differences = Vec::new();
    let mut aged_tables: BTreeMap<&(String, String, String, String), usize> = BTreeMap::new();
    for expected in reference {
        let found = built.iter().find(|r| r.key == expected.key && r.slew_ps == expected.slew_ps && r.load_ff == expected.load_ff);
        if expected.key.3.starts_with("aged") {
            let count = aged_tables.entry(&expected.key).or_default();
            match found {
                Some(_) => *count += 1,
                None => continue,
            }
        }
        let Some(found) = found else {
            let (cell, arc, edge, quantity) = &expected.key;
            fail!("no built figure for {} {} {} {} at {} ps, {} fF", cell, arc, edge, quantity, expected.slew_ps, expected.load_ff);
        };
        differences.push(Difference { figure: found.clone(), reference_ps: expected.value_ps, share: share(found.value_ps, expected.value_ps) });
    }
    if let Some(((cell, arc, edge, quantity), _)) = aged_tables.iter().find(|(_, count)| **count == 0) {
        fail!("no aged figure of {} {} {} {} was simulated in both builds", cell, arc, edge, quantity);
    }
    differences.sort_by(|a, b| b.share.total_cmp(&a.share));
    Ok(differences)
}

/// A figure whose reference, not the build, is known to miss, with the
/// second simulation that shows it.
#[derive(Debug, Clone, PartialEq)]
pub struct ListedMiss {
    pub key: (String, String, String, String),
    pub slew_ps: f64,
    pub load_ff: f64,
    pub reason: String,
}

/// Listed misses: cell, arc, edge, quantity, slew, load and reason, tab
/// separated. Lines starting with '#' are comments.
pub fn listed_misses(text: &str, name: &str) -> Result<Vec<ListedMiss>> {
    let mut misses = Vec::new();
    for (number, line) in text.lines().enumerate().filter(|(_, l)| !l.starts_with('#') && !l.trim().is_empty()) {
        let fields: Vec<&str> = line.split('\t').collect();
        let number_at = |k: usize| -> Result<f64> {
            match fields.get(k).map(|f| f.parse::<f64>()) {
                Some(Ok(v)) if v.is_finite() => Ok(v),
                _ => fail!("{} line {}: field {} is not a number", name, number + 1, k + 1),
            }
        };
        if fields.len() != 7 || fields[6].trim().is_empty() {
            fail!("{} line {}: a listed miss needs cell, arc, edge, quantity, slew, load and a reason", name, number + 1);
        }
        misses.push(ListedMiss {
            key: (fields[0].to_string(), fields[1].to_string(), fields[2].to_string(), fields[3].to_string()),
            slew_ps: number_at(4)?,
            load_ff: number_at(5)?,
            reason: fields[6].to_string(),
        });
    }
    Ok(misses)
}

/// Verdict over the differences: every one within the tolerance, but a
/// listed miss is reported and passes. A listed miss that no longer misses,
/// or that names no compared figure, fails, so the list stays true.
pub fn verdict(differences: &[Difference], listed: &[ListedMiss]) -> Result<String> {
    let Some(largest) = differences.first() else {
        fail!("control check failed: nothing was compared");
    };
    let is_listed = |d: &Difference| listed.iter().find(|m| m.key == d.figure.key && m.slew_ps == d.figure.slew_ps && m.load_ff == d.figure.load_ff);
    let mut problems = Vec::new();
    let mut notes = Vec::new();
    for d in differences {
        match (d.share > 1.0, is_listed(d)) {
            (true, None) => problems.push(d.line()),
            (true, Some(m)) => notes.push(format!("listed miss: {} ({})", d.line(), m.reason)),
            (false, Some(_)) => problems.push(format!("listed miss within the tolerance, remove it: {}", d.line())),
            (false, None) => {}
        }
    }
    for m in listed {
        if !differences.iter().any(|d| m.key == d.figure.key && m.slew_ps == d.figure.slew_ps && m.load_ff == d.figure.load_ff) {
            let (cell, arc, edge, quantity) = &m.key;
            problems.push(format!("listed miss {} {} {} {} at {} ps, {} fF was not compared", cell, arc, edge, quantity, m.slew_ps, m.load_ff));
        }
    }
    if !problems.is_empty() {
        fail!("control check failed: {} figures outside the half-step tolerance or listed wrongly\n{}", problems.len(), problems.join("\n"));
    }
    let largest = differences.iter().find(|d| is_listed(d).is_none()).unwrap_or(largest);
    let mut text = format!("control check passed: {} figures, largest unlisted {}", differences.len(), largest.line());
    for note in notes {
        text.push_str(&format!("\n{}", note));
    }
    Ok(text)
}

/// Reference rows as a file in the table-dump form, with a comment line.
pub fn reference_text(rows: &[Figure], comment: &str) -> String {
    let mut text = format!("# {}\n{}\n", comment, HEADER.join("\t"));
    for row in rows {
        let (cell, arc, edge, quantity) = &row.key;
        text.push_str(&format!("{}\t{}\t{}\t{}\t{}\t{}\t{:.6}\t-\t-\n", cell, arc, edge, quantity, row.slew_ps, row.load_ff, row.value_ps));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 5] = [5.0, 10.0, 20.0, 40.0, 80.0];
    const LOADS: [f64; 5] = [0.72, 1.44, 2.88, 5.76, 11.52];

    /// A 5 x 5 delay table whose every point differs.
    fn table(offset: impl Fn(f64, f64) -> f64) -> String {
        let mut text = format!("{}\n", HEADER.join("\t"));
        for slew in SLEWS {
            for load in LOADS {
                let value = 40.0 + slew / 4.0 + 3.0 * load + offset(slew, load);
                text.push_str(&format!("C\tCLK->Q\trise\tdelay\t{}\t{}\t{:.6}\t-\t-\n", slew, load, value));
            }
        }
        text
    }

    fn check(built: &str, reference: &str) -> Result<String> {
        let reference = half_step_rows(&figures(reference, "reference")?);
        verdict(&compare(&figures(built, "built")?, &reference)?, &[])
    }

    #[test]
    fn half_step_rows_skip_the_off_axis_points() {
        let rows = half_step_rows(&figures(&table(|_, _| 0.0), "t").unwrap());
        assert_eq!(rows.len(), 4 + 5 + 5 - 1);
        let on = |s: f64, l: f64| rows.iter().any(|r| r.slew_ps == s && r.load_ff == l);
        assert!(on(5.0, 0.72) && on(80.0, 11.52) && on(20.0, 0.72) && on(5.0, 2.88) && on(20.0, 2.88));
        assert!(!on(10.0, 1.44) && !on(40.0, 5.76) && !on(10.0, 11.52));
    }

    #[test]
    fn a_difference_just_past_the_bound_fails() {
        // 0.1 ps holds below 50 ps and 0.2 % above; the corner (80 ps, 11.52 fF) is 94.56 ps
        let base = table(|_, _| 0.0);
        assert!(check(&table(|s, l| if s == 80.0 && l == 11.52 { 0.189 } else { 0.0 }), &base).is_ok());
        let err = check(&table(|s, l| if s == 80.0 && l == 11.52 { 0.191 } else { 0.0 }), &base).unwrap_err();
        assert!(err.0.contains("80 ps, 11.52 fF"), "{}", err);
        assert!(check(&table(|s, l| if s == 5.0 && l == 0.72 { -0.1 + 1e-9 } else { 0.0 }), &base).is_ok());
        assert!(check(&table(|s, l| if s == 5.0 && l == 0.72 { -0.101 } else { 0.0 }), &base).is_err());
    }

    #[test]
    fn the_largest_difference_leads_in_either_order() {
        let base = table(|_, _| 0.0);
        for (a, b) in [(0.05, 0.08), (0.08, 0.05)] {
            let built = table(|s, l| if s == 5.0 && l == 0.72 { a } else if s == 80.0 && l == 0.72 { b } else { 0.0 });
            let text = check(&built, &base).unwrap();
            let at = if a > b { "at 5 ps, 0.72 fF" } else { "at 80 ps, 0.72 fF" };
            assert!(text.contains(at), "{}", text);
        }
    }

    #[test]
    fn a_difference_off_the_half_step_points_is_not_compared() {
        let base = table(|_, _| 0.0);
        assert!(check(&table(|s, l| if s == 10.0 && l == 1.44 { 5.0 } else { 0.0 }), &base).is_ok());
        assert!(check(&table(|s, l| if s == 20.0 && l == 1.44 { 5.0 } else { 0.0 }), &base).is_err());
    }

    #[test]
    fn garbled_or_missing_rows_fail() {
        let base = table(|_, _| 0.0);
        let garbled = base.replacen("\t5\t0.72\t", "\t5\tx\t", 1);
        assert!(check(&garbled, &base).unwrap_err().0.contains("load_ff 'x' is not a number"));
        let short: String = base.lines().filter(|l| !l.contains("\t80\t11.52\t")).map(|l| format!("{}\n", l)).collect();
        assert!(check(&short, &base).unwrap_err().0.contains("no built figure"));
        assert!(check("", &base).unwrap_err().0.contains("no table header"));
        assert!(check(&base, &format!("{}\n", HEADER.join("\t"))).unwrap_err().0.contains("no table rows"));
        assert!(check(&base.replacen("\t-\t-\n", "\t-\n", 1), &base).unwrap_err().0.contains("fields"));
    }

    fn derate(aged: &[(f64, f64, f64)]) -> String {
        let mut text = String::from("# test\ncell,arc,edge,slew_ps,load_ff,wire_um,fresh_ps,aged_ps,derate,alpha,aged_source\n");
        for wire in [0.0, 50.0] {
            for slew in SLEWS {
                for load in LOADS {
                    let fresh = 40.0 + slew / 4.0 + 3.0 * load + wire;
                    let simulated = aged.iter().find(|a| a.0 == slew && a.1 == load && wire == 0.0);
                    let (value, source) = match simulated {
                        Some(a) => (a.2, "simulated"),
                        None => (fresh * 1.1, "predicted"),
                    };
                    text.push_str(&format!("C,CLK->Q,rise,{},{},{},{:.6},{:.6},1.1,1,{}\n", slew, load, wire, fresh, value, source));
                }
            }
        }
        text
    }

    #[test]
    fn derate_rows_compare_fresh_wire_tables_and_shared_aged_points() {
        let reference = derate_reference_rows(&derate_figures(&derate(&[(5.0, 0.72, 50.0), (80.0, 11.52, 100.0)]), "r").unwrap());
        assert_eq!(reference.iter().filter(|r| r.key.3.starts_with("fresh")).count(), 2 * 13);
        assert_eq!(reference.iter().filter(|r| r.key.3.starts_with("aged")).count(), 2);

        // an aged point just past the bound fails, one the built build did not simulate is left out
        let check = |aged: &[(f64, f64, f64)]| verdict(&compare(&derate_figures(&derate(aged), "b").unwrap(), &reference)?, &[]);
        assert!(check(&[(5.0, 0.72, 50.099), (80.0, 11.52, 100.199)]).is_ok());
        assert!(check(&[(5.0, 0.72, 50.0), (80.0, 11.52, 100.201)]).is_err());
        assert!(check(&[(5.0, 0.72, 50.0)]).is_ok());
        assert!(check(&[(10.0, 1.44, 50.0)]).unwrap_err().0.contains("no aged figure"));

        // a garbled source fails
        let garbled = derate(&[]).replacen(",predicted", ",guessed", 1);
        assert!(derate_figures(&garbled, "g").unwrap_err().0.contains("neither simulated nor predicted"));
    }

    #[test]
    fn listed_miss_passes_only_while_it_misses() {
        let reference = half_step_rows(&figures(&table(|_, _| 0.0), "r").unwrap());
        let built = figures(&table(|s, l| if s == 80.0 && l == 11.52 { 0.25 } else { 0.0 }), "b").unwrap();
        let differences = compare(&built, &reference).unwrap();
        let listed = listed_misses("# test\nC\tCLK->Q\trise\tdelay\t80\t11.52\treference off by its own step\n", "l").unwrap();
        let text = verdict(&differences, &listed).unwrap();
        assert!(text.contains("listed miss: C CLK->Q rise delay at 80 ps, 11.52 fF"), "{}", text);

        // a listed miss that is met, or names no compared figure, fails
        let met = compare(&figures(&table(|_, _| 0.0), "b").unwrap(), &reference).unwrap();
        assert!(verdict(&met, &listed).unwrap_err().0.contains("remove it"));
        let elsewhere = listed_misses("C\tCLK->Q\trise\tdelay\t10\t1.44\tr\n", "l").unwrap();
        assert!(verdict(&differences, &elsewhere).unwrap_err().0.contains("was not compared"));

        // a line with no reason or a garbled number fails
        assert!(listed_misses("C\tCLK->Q\trise\tdelay\t80\t11.52\t\n", "l").is_err());
        assert!(listed_misses("C\tCLK->Q\trise\tdelay\tx\t11.52\tr\n", "l").unwrap_err().0.contains("field 5"));
    }

    #[test]
    fn reference_text_reads_back() {
        let rows = half_step_rows(&figures(&table(|_, _| 0.0), "t").unwrap());
        let text = reference_text(&rows, "generated for a test");
        let back = figures(&text, "back").unwrap();
        assert_eq!(back.len(), 13);
        assert!(verdict(&compare(&rows, &back).unwrap(), &[]).is_ok());
    }
}
