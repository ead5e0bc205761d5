// ----------------------------------------------------------------------------
// ledger.rs : simulated passes by CI stage and purpose
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs::{self, OpenOptions};
use std::io::Write as _;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use crate::deck::{Deck, Pass, Stimulus};
use crate::fail;
use crate::model::{Error, Result};

pub const FOLDER_VARIABLE: &str = "CRAVEL_LEDGER";
pub const STAGE_VARIABLE: &str = "CRAVEL_STAGE";

#[derive(Debug, Clone, PartialEq)]
pub struct Ledger {
    pub folder: PathBuf,
    pub stage: String,
    pub command: String,
}

/// Passes and ngspice seconds of one stage and purpose.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Tally {
    pub passes: usize,
    pub seconds: f64,
}

/// Stage and purpose.
pub type Key = (String, String);

static OPEN: OnceLock<Ledger> = OnceLock::new();

// ----------------------------------------------------------------------------
// Recording
// ----------------------------------------------------------------------------

impl Ledger {
    /// None when no folder is named. A folder without a stage fails, because
    /// its lines could not be counted against the list.
    pub fn from_values(folder: Option<&str>, stage: Option<&str>, command: &str) -> Result<Option<Ledger>> {
        let Some(folder) = folder.filter(|f| !f.is_empty()) else {
            return Ok(None);
        };
        let stage = match stage {
            Some(s) if !s.is_empty() && !s.contains(char::is_whitespace) => s,
            Some(s) if !s.is_empty() => fail!("{} '{}' is not one word", STAGE_VARIABLE, s),
            _ => fail!("{} is set but {} is not, so the passes of this process have no stage", FOLDER_VARIABLE, STAGE_VARIABLE),
        };
        Ok(Some(Ledger { folder: PathBuf::from(folder), stage: stage.to_string(), command: command.to_string() }))
    }

    fn line(&self, kind: &str, cell: &str, seconds: f64, hash: &str) -> String {
        format!("{}\t{} {}\t{}\t{:.3}\t{}\n", self.stage, self.command, kind, cell, seconds, hash)
    }
}

/// Opens the ledger named by the environment for the rest of the process.
pub fn open(command: &str) -> Result<()> {
    let folder = std::env::var(FOLDER_VARIABLE).ok();
    let stage = std::env::var(STAGE_VARIABLE).ok();
    if let Some(ledger) = Ledger::from_values(folder.as_deref(), stage.as_deref(), command)? {
        fs::create_dir_all(&ledger.folder).map_err(|e| Error(format!("{}: {}", ledger.folder.display(), e)))?;
        let _ = OPEN.set(ledger);
    }
    Ok(())
}

pub fn kind(deck: &Deck, pass: &Pass) -> &'static str {
    match pass.stimulus {
        Stimulus::Ladder { .. } => "ladder",
        Stimulus::Capacitance { .. } => "capacitance",
        Stimulus::CapacitanceRc { .. } => "rc-capacitance",
        _ if pass.offsets.is_some() => "aged",
        _ if deck.name.starts_with("ref-") => "reference",
        _ => "fresh",
    }
}

/// Adds a line per pass of one finished script, each with an equal share of
/// its wall time. The lines go out in one appending write, because the
/// workers of a process share its file and a later process can reuse its id.
pub fn record(cell: &str, passes: &[(&str, &str)], seconds: f64) -> Result<()> {
    let Some(ledger) = OPEN.get() else {
        return Ok(());
    };
    if passes.is_empty() {
        return Ok(());
    }
    let share = seconds / passes.len() as f64;
    let text: String = passes.iter().map(|(kind, hash)| ledger.line(kind, cell, share, hash)).collect();
    let path = ledger.folder.join(format!("{}.tsv", std::process::id()));
    OpenOptions::new()
        .create(true)
        .append(true)
        .open(&path)
        .and_then(|mut file| file.write_all(text.as_bytes()))
        .map_err(|e| Error(format!("{}: {}", path.display(), e)))
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

fn parse_line(line: &str) -> Result<(Key, f64)> {
    let fields: Vec<&str> = line.split('\t').collect();
    let [stage, purpose, cell, seconds, hash] = fields.as_slice() else {
        fail!("{} fields where a ledger line has 5 (stage, purpose, cell, seconds, hash)", fields.len());
    };
    if [stage, purpose, cell].iter().any(|f| f.trim().is_empty()) {
        fail!("empty stage, purpose or cell");
    }
    let seconds: f64 = match seconds.parse() {
        Ok(s) if f64::is_finite(s) && s >= 0.0 => s,
        _ => fail!("seconds '{}' is not a time", seconds),
    };
    if hash.is_empty() || !hash.bytes().all(|b| b.is_ascii_hexdigit()) {
        fail!("hash '{}' is not hexadecimal", hash);
    }
    Ok(((stage.to_string(), purpose.to_string()), seconds))
}

/// Tallies of ledger files given as (name, text).
pub fn count(files: &[(String, String)]) -> Result<BTreeMap<Key, Tally>> {
    let mut tallies: BTreeMap<Key, Tally> = BTreeMap::new();
    for (name, text) in files {
        for (index, line) in text.lines().enumerate() {
            let (key, seconds) = parse_line(line).map_err(|e| Error(format!("{}: line {}: {}", name, index + 1, e)))?;
            let tally = tallies.entry(key).or_default();
            tally.passes += 1;
            tally.seconds += seconds;
        }
    }
    Ok(tallies)
}

/// Every `.tsv` file of a ledger folder. An empty ledger fails, because a CI
/// run always simulates passes in its unit stage.
pub fn read_folder(folder: &Path) -> Result<BTreeMap<Key, Tally>> {
    let entries = fs::read_dir(folder).map_err(|e| Error(format!("{}: {}", folder.display(), e)))?;
    let mut files = Vec::new();
    for entry in entries {
        let path = entry?.path();
        if path.extension().is_some_and(|e| e == "tsv") {
            let text = fs::read_to_string(&path).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
            files.push((path.display().to_string(), text));
        }
    }
    files.sort();
    let tallies = count(&files)?;
    if tallies.is_empty() {
        fail!("{}: the ledger holds no passes", folder.display());
    }
    Ok(tallies)
}

/// Listed passes per stage and purpose. Lines starting with `#` and blank
/// lines are skipped.
pub fn read_list(text: &str) -> Result<BTreeMap<Key, usize>> {
    let mut list = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        if line.starts_with('#') || line.trim().is_empty() {
            continue;
        }
        let located = |message: String| Error(format!("line {}: {}", index + 1, message));
        let fields: Vec<&str> = line.split('\t').collect();
        let [stage, purpose, passes] = fields.as_slice() else {
            return Err(located(format!("{} fields where a list line has 3 (stage, purpose, passes)", fields.len())));
        };
        if stage.trim().is_empty() || purpose.trim().is_empty() {
            return Err(located("empty stage or purpose".into()));
        }
        let passes: usize = passes.parse().map_err(|_| located(format!("passes '{}' is not a count", passes)))?;
        if list.insert((stage.to_string(), purpose.to_string()), passes).is_some() {
            return Err(located(format!("{} {} is listed twice", stage, purpose)));
        }
    }
    Ok(list)
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

/// Notes for counts below the list, and failures for counts above it, not
/// on it, or listed with no pass at all, which is what a stage or fault copy
/// that lost the ledger leaves.
pub fn compare(tallies: &BTreeMap<Key, Tally>, list: &BTreeMap<Key, usize>) -> (Vec<String>, Vec<String>) {
    let mut notes = Vec::new();
    let mut failures = Vec::new();
    for ((stage, purpose), tally) in tallies {
        match list.get(&(stage.clone(), purpose.clone())) {
            None => failures.push(format!("{} / {}: {} passes, not listed", stage, purpose, tally.passes)),
            Some(&listed) if tally.passes > listed => {
                failures.push(format!("{} / {}: {} passes, listed {}", stage, purpose, tally.passes, listed))
            }
            Some(&listed) if tally.passes < listed => {
                notes.push(format!("{} / {}: {} passes, below the {} listed", stage, purpose, tally.passes, listed))
            }
            Some(_) => {}
        }
    }
    for ((stage, purpose), listed) in list {
        if !tallies.contains_key(&(stage.clone(), purpose.clone())) {
            failures.push(format!("{} / {}: no passes, {} listed", stage, purpose, listed));
        }
    }
    (notes, failures)
}

/// Table of every stage and purpose with a total row per stage.
pub fn table(tallies: &BTreeMap<Key, Tally>, list: Option<&BTreeMap<Key, usize>>) -> String {
    let mut rows: Vec<[String; 5]> = Vec::new();
    let listed = |key: &Key| match list.map(|l| l.get(key)) {
        Some(Some(count)) => count.to_string(),
        Some(None) => "none".to_string(),
        None => "-".to_string(),
    };
    let mut stages: BTreeMap<&str, Tally> = BTreeMap::new();
    for (key, tally) in tallies {
        let total = stages.entry(key.0.as_str()).or_default();
        total.passes += tally.passes;
        total.seconds += tally.seconds;
    }
    let mut all = Tally::default();
    for (stage, total) in &stages {
        for (key, tally) in tallies.iter().filter(|(k, _)| k.0 == *stage) {
            rows.push([stage.to_string(), key.1.clone(), tally.passes.to_string(), listed(key), format!("{:.1}", tally.seconds)]);
        }
        rows.push([stage.to_string(), "total".into(), total.passes.to_string(), String::new(), format!("{:.1}", total.seconds)]);
        all.passes += total.passes;
        all.seconds += total.seconds;
    }
    rows.push(["all".into(), "total".into(), all.passes.to_string(), String::new(), format!("{:.1}", all.seconds)]);

    let header = ["stage", "purpose", "passes", "listed", "ngspice_s"];
    let mut widths = header.map(str::len);
    for row in &rows {
        for (width, field) in widths.iter_mut().zip(row) {
            *width = (*width).max(field.len());
        }
    }
    let mut text = String::new();
    for row in std::iter::once(header.map(String::from)).chain(rows) {
        let fields: Vec<String> = row
            .iter()
            .zip(widths)
            .enumerate()
            .map(|(column, (field, width))| if column < 2 { format!("{:<width$}", field) } else { format!("{:>width$}", field) })
            .collect();
        let _ = writeln!(text, "{}", fields.join("  ").trim_end());
    }
    text
}

/// List text of a ledger, as committed in `tests/cases/ci/passes.tsv`.
pub fn write_list(tallies: &BTreeMap<Key, Tally>, folder: &Path) -> String {
    let mut text = format!("# generated by cravel check passes --write from {}\n# stage\tpurpose\tpasses\n", folder.display());
    for ((stage, purpose), tally) in tallies {
        let _ = writeln!(text, "{}\t{}\t{}", stage, purpose, tally.passes);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const HASH: &str = "3f1c0a9be27d4465a0c1d2e3";

    fn ledger(stage: &str, command: &str) -> Ledger {
        Ledger::from_values(Some("/ledger"), Some(stage), command).unwrap().unwrap()
    }

    /// Two processes of the checks stage and one of the libs stage.
    fn planted() -> Vec<(String, String)> {
        let libs = ledger("libs", "cell");
        let capacitance = ledger("checks", "check capacitance");
        let gate = ledger("checks", "check gate-offset");
        let first = [
            libs.line("fresh", "DFFHQNx1_ASAP7_75t_R", 1.5, HASH),
            libs.line("fresh", "DFFHQNx1_ASAP7_75t_R", 1.5, HASH),
            libs.line("aged", "DFFHQNx1_ASAP7_75t_R", 2.25, HASH),
            capacitance.line("capacitance", "ICGx1_ASAP7_75t_R", 0.5, HASH),
        ]
        .concat();
        let second = [
            capacitance.line("capacitance", "DHLx2_ASAP7_75t_R", 0.75, HASH),
            capacitance.line("rc-capacitance", "DHLx2_ASAP7_75t_R", 1.0, HASH),
            gate.line("aged", "DHLx2_ASAP7_75t_R", 2.0, HASH),
        ]
        .concat();
        vec![("101.tsv".into(), first), ("102.tsv".into(), second)]
    }

    fn key(stage: &str, purpose: &str) -> Key {
        (stage.to_string(), purpose.to_string())
    }

    fn list_of(rows: &[(&str, &str, usize)]) -> BTreeMap<Key, usize> {
        rows.iter().map(|(s, p, n)| (key(s, p), *n)).collect()
    }

    fn planted_list() -> BTreeMap<Key, usize> {
        list_of(&[
            ("libs", "cell fresh", 2),
            ("libs", "cell aged", 1),
            ("checks", "check capacitance capacitance", 2),
            ("checks", "check capacitance rc-capacitance", 1),
            ("checks", "check gate-offset aged", 1),
        ])
    }

    #[test]
    fn planted_ledger_counts_by_stage_and_purpose() {
        let tallies = count(&planted()).unwrap();
        let counted: Vec<(&str, &str, usize)> = tallies.iter().map(|((s, p), t)| (s.as_str(), p.as_str(), t.passes)).collect();
        assert_eq!(
            counted,
            vec![
                ("checks", "check capacitance capacitance", 2),
                ("checks", "check capacitance rc-capacitance", 1),
                ("checks", "check gate-offset aged", 1),
                ("libs", "cell aged", 1),
                ("libs", "cell fresh", 2),
            ]
        );
        assert!((tallies[&key("libs", "cell fresh")].seconds - 3.0).abs() < 1e-9);
        let (notes, failures) = compare(&tallies, &planted_list());
        assert!(notes.is_empty() && failures.is_empty(), "{:?} {:?}", notes, failures);
    }

    #[test]
    fn two_ledger_files_are_summed() {
        let files = planted();
        let one = count(&files[..1]).unwrap();
        let both = count(&files).unwrap();
        let capacitance = key("checks", "check capacitance capacitance");
        assert_eq!(one[&capacitance].passes, 1);
        assert_eq!(both[&capacitance].passes, 2);
        assert!((both[&capacitance].seconds - 1.25).abs() < 1e-9);
    }

    #[test]
    fn count_past_the_list_fails_and_an_equal_one_passes() {
        let tallies = count(&planted()).unwrap();
        let mut list = planted_list();
        list.insert(key("libs", "cell fresh"), 1);
        let (_, failures) = compare(&tallies, &list);
        assert_eq!(failures, vec!["libs / cell fresh: 2 passes, listed 1"]);

        list.insert(key("libs", "cell fresh"), 2);
        assert!(compare(&tallies, &list).1.is_empty());

        list.insert(key("libs", "cell fresh"), 3);
        let (notes, failures) = compare(&tallies, &list);
        assert!(failures.is_empty());
        assert_eq!(notes, vec!["libs / cell fresh: 2 passes, below the 3 listed"]);
    }

    #[test]
    fn listed_purpose_with_no_pass_fails() {
        let tallies = count(&planted()).unwrap();
        let mut list = planted_list();
        list.insert(key("signoff", "check invariant aged"), 103);
        let (_, failures) = compare(&tallies, &list);
        assert_eq!(failures, vec!["signoff / check invariant aged: no passes, 103 listed"]);
    }

    #[test]
    fn unlisted_purpose_fails() {
        let tallies = count(&planted()).unwrap();
        let mut list = planted_list();
        list.remove(&key("checks", "check gate-offset aged"));
        let (_, failures) = compare(&tallies, &list);
        assert_eq!(failures, vec!["checks / check gate-offset aged: 1 passes, not listed"]);
    }

    #[test]
    fn garbled_ledger_line_fails_naming_file_and_line() {
        let mut files = planted();
        for garbled in ["libs\tcell fresh\tDFFHQNx1_ASAP7_75t_R\t1.500", "libs\tcell fresh\tDFFHQNx1_ASAP7_75t_R\tslow\tab12", "libs\tcell fresh\tDFFHQNx1_ASAP7_75t_R\t1.5\tnot-hex"] {
            files[1].1 = format!("{}{}\n", planted()[1].1, garbled);
            let error = count(&files).unwrap_err();
            assert!(error.0.starts_with("102.tsv: line 4: "), "{}", error);
        }
    }

    #[test]
    fn garbled_list_line_fails_naming_the_line() {
        let good = "# generated\nlibs\tcell fresh\t2\n";
        assert_eq!(read_list(good).unwrap(), list_of(&[("libs", "cell fresh", 2)]));
        for garbled in ["libs cell fresh 2", "libs\tcell fresh\ttwo", "libs\tcell fresh\t-1", "libs\tcell fresh\t2"] {
            let error = read_list(&format!("{}{}\n", good, garbled)).unwrap_err();
            assert!(error.0.starts_with("line 3: "), "{}", error);
        }
    }

    #[test]
    fn empty_ledger_folder_fails() {
        let folder = std::env::temp_dir().join(format!("cravel-ledger-test-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        assert!(read_folder(&folder).is_err());
        fs::create_dir_all(&folder).unwrap();
        let error = read_folder(&folder).unwrap_err();
        assert!(error.0.contains("holds no passes"), "{}", error);
        fs::write(folder.join("7.tsv"), &planted()[0].1).unwrap();
        assert_eq!(read_folder(&folder).unwrap()[&key("libs", "cell fresh")].passes, 2);
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn stage_missing_from_the_environment_fails() {
        assert_eq!(Ledger::from_values(None, None, "cell").unwrap(), None);
        assert_eq!(Ledger::from_values(Some(""), None, "cell").unwrap(), None);
        for stage in [None, Some("")] {
            let error = Ledger::from_values(Some("/ledger"), stage, "cell").unwrap_err();
            assert!(error.0.contains(STAGE_VARIABLE), "{}", error);
        }
        assert!(Ledger::from_values(Some("/ledger"), Some("two words"), "cell").is_err());
    }

    #[test]
    fn written_list_reads_back() {
        let tallies = count(&planted()).unwrap();
        let text = write_list(&tallies, Path::new("/ledger"));
        assert!(text.starts_with("# generated by cravel check passes --write from /ledger\n"));
        assert_eq!(read_list(&text).unwrap(), planted_list());
    }

    #[test]
    fn kind_is_taken_from_the_pass_and_its_deck() {
        let mut deck = crate::deck::test_deck("");
        let timing = Pass {
            deck: 0,
            label: "p".into(),
            stimulus: Stimulus::Gate { slew_ps: 20.0, load_ff: 5.76, wire: crate::deck::WireLoad::NONE, state: Default::default() },
            max_step_ps: 1.0,
            settle: 1.0,
            offsets: None,
        };
        let aged = Pass { offsets: Some(vec![("xcell.mp1".into(), 0.05)]), ..timing.clone() };
        let charge = Pass { stimulus: Stimulus::Capacitance { pin: "CLK".into(), state: Default::default(), slew_ps: 20.0 }, ..timing.clone() };
        let ladder = Pass { stimulus: Stimulus::Ladder { wire: crate::deck::WireLoad::NONE }, ..timing.clone() };
        assert_eq!([kind(&deck, &timing), kind(&deck, &aged), kind(&deck, &charge), kind(&deck, &ladder)], ["fresh", "aged", "capacitance", "ladder"]);
        deck.name = "ref-eol_bti".into();
        assert_eq!(kind(&deck, &timing), "reference");
    }

    // Committed list

    /// Stage totals of the committed list. A list regenerated with more
    /// passes must change these figures too.
    #[test]
    fn committed_list_stage_totals() {
        let list = read_list(include_str!("../tests/cases/ci/passes.tsv")).unwrap();
        let mut totals: BTreeMap<&str, usize> = BTreeMap::new();
        for ((stage, _), passes) in &list {
            *totals.entry(stage.as_str()).or_default() += passes;
        }
        assert_eq!(totals.into_iter().collect::<Vec<_>>(), vec![("checks", 1015), ("libs", 1955), ("signoff", 264), ("unit", 19)]);
    }
}
