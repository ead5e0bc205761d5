// ----------------------------------------------------------------------------
// run.rs : pass cache and ngspice workers
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

use rayon::prelude::*;
use sha2::{Digest, Sha256};

use crate::deck::{self, Deck, Pass};
use crate::fail;
use crate::ledger;
use crate::measure::{self, Figures, Raw};
use crate::model::{Error, Result};

/// Most passes per control script; a larger set is split so the cores stay busy.
pub const PASSES_PER_SCRIPT: usize = 6;

#[derive(Debug, Clone)]
pub struct Runner {
    pub cache: PathBuf,
    pub runs: PathBuf,
    pub jobs: usize,
    pub osdi: PathBuf,
}

/// Outcome of a set of passes, in the order they were given.
#[derive(Debug, Clone)]
pub struct Outcome {
    pub figures: Vec<Figures>,
    pub simulated: usize,
    pub cached: usize,
    /// Wall seconds of each script and its pass count.
    pub scripts: Vec<(f64, usize)>,
}

// ----------------------------------------------------------------------------
// Tool identity
// ----------------------------------------------------------------------------

/// ngspice version line and a hash of the OSDI file, part of every deck hash.
pub fn tool_identity(osdi: &Path) -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .output()
        .map_err(|e| Error(format!("ngspice could not be started: {}", e)))?;
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    let version = match text.lines().find(|l| l.contains("ngspice-")) {
        Some(line) => line.trim().to_string(),
        None => fail!("ngspice -v printed no version line"),
    };
    let bytes = fs::read(osdi).map_err(|e| Error(format!("{}: {}", osdi.display(), e)))?;
    Ok(format!("{} osdi {}", version, deck::hex(&Sha256::digest(&bytes))))
}

// ----------------------------------------------------------------------------
// Shared files
// ----------------------------------------------------------------------------

static WRITES: AtomicUsize = AtomicUsize::new(0);

/// Writes `text` to a temporary file beside `path` and renames it into
/// place. Another process that reads `path` at the same time finds either
/// the old file, no file or the whole new one, never a part.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let Some(name) = path.file_name() else {
        fail!("{}: not a file name", path.display());
    };
    let count = WRITES.fetch_add(1, Ordering::Relaxed);
    let temporary = path.with_file_name(format!("{}.tmp.{}.{}", name.to_string_lossy(), std::process::id(), count));
    let written = fs::write(&temporary, text).and_then(|_| fs::rename(&temporary, path));
    if let Err(e) = written {
        let _ = fs::remove_file(&temporary);
        fail!("{}: {}", path.display(), e);
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Running passes
// ----------------------------------------------------------------------------

impl Runner {
    fn cached(&self, hash: &str) -> Result<Option<Raw>> {
        let path = self.cache.join(format!("{}.txt", hash));
        if !path.exists() {
            return Ok(None);
        }
        let text = fs::read_to_string(&path)?;
        let mut passes = measure::parse_results(&text).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
        match passes.remove(hash) {
            Some(raw) => Ok(Some(raw)),
            None => fail!("{}: cache file holds no pass {}", path.display(), hash),
        }
    }

    /// Runs every pass not in the cache and returns the figures of all.
    /// Any pass that fails its check fails the call, naming the pass.
    pub fn run(&self, decks: &[Deck], passes: &[Pass]) -> Result<Outcome> {
        fs::create_dir_all(&self.cache)?;
        fs::create_dir_all(&self.runs)?;
        let hashes: Vec<String> = passes.iter().map(|p| p.hash(&decks[p.deck])).collect();

        let mut raws: BTreeMap<String, Raw> = BTreeMap::new();
        let mut missing: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
        for (index, pass) in passes.iter().enumerate() {
            if raws.contains_key(&hashes[index]) {
                continue;
            }
            match self.cached(&hashes[index])? {
                Some(raw) => {
                    raws.insert(hashes[index].clone(), raw);
                }
                None => {
                    let list = missing.entry(pass.deck).or_default();
                    if !list.iter().any(|&i| hashes[i] == hashes[index]) {
                        list.push(index);
                    }
                }
            }
        }
        let cached = raws.len();

        // Scripts
        let mut scripts: Vec<(usize, Vec<usize>)> = Vec::new();
        let waiting: usize = missing.values().map(|l| l.len()).sum();
        let size = waiting.div_ceil(self.jobs.max(1)).clamp(1, PASSES_PER_SCRIPT);
        for (deck_index, list) in &missing {
            for chunk in list.chunks(size) {
                scripts.push((*deck_index, chunk.to_vec()));
            }
        }
        let simulated: usize = scripts.iter().map(|(_, c)| c.len()).sum();

        let pool = rayon::ThreadPoolBuilder::new()
            .num_threads(self.jobs.max(1))
            .build()
            .map_err(|e| Error(format!("worker pool: {}", e)))?;
        let results: Vec<Result<(BTreeMap<String, Raw>, f64, usize)>> = pool.install(|| {
            scripts
                .par_iter()
                .map(|(deck_index, chunk)| {
                    let deck = &decks[*deck_index];
                    let list: Vec<(&Pass, String)> = chunk.iter().map(|&i| (&passes[i], hashes[i].clone())).collect();
                    let start = Instant::now();
                    let raw = self.run_script(deck, &list)?;
                    Ok((raw, start.elapsed().as_secs_f64(), chunk.len()))
                })
                .collect()
        });

        let mut errors = Vec::new();
        let mut timings = Vec::new();
        for result in results {
            match result {
                Ok((found, seconds, count)) => {
                    raws.extend(found);
                    timings.push((seconds, count));
                }
                Err(e) => errors.push(e.0),
            }
        }
        if !errors.is_empty() {
            fail!("{}", errors.join("\n"));
        }

        let mut figures = Vec::new();
        for (index, pass) in passes.iter().enumerate() {
            let raw = match raws.get(&hashes[index]) {
                Some(raw) => raw,
                None => fail!("{}: no result", pass.label),
            };
            figures.push(measure::figures(&decks[pass.deck], pass, raw)?);
        }
        Ok(Outcome { figures, simulated, cached, scripts: timings })
    }

    /// One ngspice process with one thread in its own run folder. Each pass
    /// that meets its check is stored in the cache; the rest fail the script.
    fn run_script(&self, deck: &Deck, list: &[(&Pass, String)]) -> Result<BTreeMap<String, Raw>> {
        let script = deck::control_script(deck, list)?;
        let name = deck::hex(&Sha256::digest(script.as_bytes()))[..16].to_string();

        // The folder name carries the process id, because two builds of one
        // cell write byte-identical scripts and a process removes only its own.
        let folder = self.runs.join(format!("{}-{}-{}", deck.name, name, std::process::id()));
        if folder.exists() {
            fs::remove_dir_all(&folder)?;
        }
        fs::create_dir_all(&folder)?;
        fs::write(folder.join("netlist.sp"), &deck.netlist)?;
        fs::write(folder.join("control.cir"), &script)?;
        let start = Instant::now();
        let status = ngspice(&folder, "control.cir", &self.osdi)?;
        let kinds: Vec<(&str, &str)> = list.iter().map(|(pass, hash)| (ledger::kind(deck, pass), hash.as_str())).collect();
        ledger::record(&deck.cell.name, &kinds, start.elapsed().as_secs_f64())?;
        if !status.success() {
            let labels: Vec<&str> = list.iter().map(|(p, _)| p.label.as_str()).collect();
            fail!("ngspice exited with {} on {} (log in {})", status, labels.join(", "), folder.display());
        }

        let results_path = folder.join("results.txt");
        let text = fs::read_to_string(&results_path)
            .map_err(|e| Error(format!("{}: {} (log in {})", results_path.display(), e, folder.display())))?;
        let mut found = measure::parse_results(&text)?;
        let mut kept = BTreeMap::new();
        let mut errors = Vec::new();
        for (pass, hash) in list {
            let Some(raw) = found.remove(hash) else {
                errors.push(format!("{}: ngspice did not finish the pass (log in {})", pass.label, folder.display()));
                continue;
            };
            match measure::figures(deck, pass, &raw) {
                Ok(_) => {
                    write_atomic(&self.cache.join(format!("{}.txt", hash)), &measure::cache_text(hash, &raw))?;
                    kept.insert(hash.clone(), raw);
                }
                Err(e) => errors.push(format!("{} (log in {})", e, folder.display())),
            }
        }
        if !errors.is_empty() {
            fail!("{}", errors.join("\n"));
        }
        Ok(kept)
    }
}

// ----------------------------------------------------------------------------
// Saved vectors
// ----------------------------------------------------------------------------

/// Words of meas, let and print lines that name no vector
const KEYWORDS: &[&str] = &[
    "when", "find", "at", "integ", "integral", "deriv", "derivative", "avg", "rms", "min", "max", "pp",
    "min_at", "max_at", "trig", "targ", "val", "td", "rise", "fall", "cross", "last", "from", "to",
    "param", "par", "goal", "weight", "minval", "col", "line",
];

/// Vectors of the constants plot, which every plot can read
const CONSTANTS: &[&str] = &["pi", "e", "c", "i", "kelvin", "echarge", "boltz", "planck", "yes", "no", "true", "false"];

/// Analyses whose vectors the check does not follow
const OTHER_ANALYSES: &[&str] = &["op", "dc", "ac", "noise", "pz", "sens", "tf", "disto", "run"];

/// A vector read by a line, as written and by its ngspice name (`qn`,
/// `vd#branch`). A bare read is a name outside `v()` and `i()`.
struct Read {
    written: String,
    name: String,
    bare: bool,
}

fn is_word(c: char) -> bool {
    c.is_ascii_alphanumeric() || matches!(c, '_' | '#' | '.' | ':')
}

fn is_vector_name(name: &str) -> bool {
    if let Some(device) = name.strip_prefix('@') {
        return match device.strip_suffix(']').and_then(|d| d.split_once('[')) {
            Some((instance, parameter)) => {
                !instance.is_empty() && !parameter.is_empty() && instance.chars().chain(parameter.chars()).all(is_word)
            }
            None => false,
        };
    }
    !name.is_empty() && !name.starts_with('#') && name.chars().all(is_word)
}

/// Vectors and bare names read by an expression. Numbers, with their
/// exponents and scale suffixes, and function names are skipped.
fn reads_of(expression: &str, line: &str) -> Result<Vec<Read>> {
    let chars: Vec<char> = expression.chars().collect();
    let mut reads = Vec::new();
    let mut k = 0;
    while k < chars.len() {
        let c = chars[k];

        // Numbers
        if c.is_ascii_digit() || (c == '.' && chars.get(k + 1).is_some_and(|d| d.is_ascii_digit())) {
            k += 1;
            while k < chars.len()
                && (chars[k].is_ascii_alphanumeric() || chars[k] == '.' || (matches!(chars[k], '+' | '-') && matches!(chars[k - 1], 'e' | 'E')))
            {
                k += 1;
            }
            continue;
        }
        if !(c.is_ascii_alphabetic() || c == '_' || c == '@') {
            k += 1;
            continue;
        }

        // Names, with the parameter of a device vector
        let start = k;
        k += 1;
        while k < chars.len() && is_word(chars[k]) {
            k += 1;
        }
        if c == '@' && chars.get(k) == Some(&'[') {
            match chars[k..].iter().position(|&d| d == ']') {
                Some(offset) => k += offset + 1,
                None => fail!("control script has a garbled vector in '{}': a bracket is not closed", line),
            }
        }
        let word: String = chars[start..k].iter().collect();
        let mut next = k;
        while chars.get(next).is_some_and(|d| d.is_whitespace()) {
            next += 1;
        }
        if chars.get(next) != Some(&'(') {
            reads.push(Read { written: word.clone(), name: word.to_lowercase(), bare: true });
            continue;
        }
        let function = word.to_lowercase();
        if function != "v" && function != "i" {
            continue;
        }

        // Node voltages and source currents
        let Some(offset) = chars[next..].iter().position(|&d| d == ')') else {
            fail!("control script has a garbled vector in '{}': {}( has no closing parenthesis", line, word);
        };
        let close = next + offset;
        let inner = chars[next + 1..close].iter().collect::<String>().to_lowercase();
        let written: String = chars[start..=close].iter().collect();
        let names: Vec<String> = if function == "v" {
            inner.split(',').map(|node| node.trim().to_string()).collect()
        } else {
            vec![format!("{}#branch", inner.trim())]
        };
        for name in names {
            if !is_vector_name(&name) {
                fail!("control script has a garbled vector {} in '{}'", written, line);
            }
            if name != "0" {
                reads.push(Read { written: written.clone(), name, bare: false });
            }
        }
        k = close + 1;
    }
    Ok(reads)
}

/// Vectors named by the arguments of a save line, by their ngspice names.
fn saved_by(arguments: &str, line: &str) -> Result<Vec<String>> {
    let mut tokens = Vec::new();
    let mut token = String::new();
    let mut depth = 0i32;
    for c in arguments.chars() {
        match c {
            '(' => depth += 1,
            ')' => depth -= 1,
            _ => {}
        }
        if depth < 0 {
            fail!("control script has a garbled save line '{}': a parenthesis closes before it opens", line);
        }
        if c.is_whitespace() && depth == 0 {
            if !token.is_empty() {
                tokens.push(std::mem::take(&mut token));
            }
        } else {
            token.push(c);
        }
    }
    if depth != 0 {
        fail!("control script has a garbled save line '{}': a parenthesis is not closed", line);
    }
    if !token.is_empty() {
        tokens.push(token);
    }
    if tokens.is_empty() {
        fail!("control script has a save line that names no vector");
    }

    let mut names = Vec::new();
    for token in tokens {
        let lower = token.to_lowercase();
        if matches!(lower.as_str(), "all" | "allv" | "alli") {
            fail!("control script saves every vector in '{}'", line);
        }
        let inner = |prefix: &str| lower.strip_prefix(prefix).and_then(|rest| rest.strip_suffix(')')).map(|name| name.trim().to_string());
        let name = match (inner("v("), inner("i(")) {
            (Some(node), _) => node,
            (_, Some(source)) => format!("{}#branch", source),
            _ => lower.clone(),
        };
        if !is_vector_name(&name) {
            fail!("control script has a garbled save line '{}': {} is not a vector", line, token);
        }
        names.push(name);
    }
    Ok(names)
}

fn check_reads(expression: &str, line: &str, kept: &BTreeSet<String>, defined: &BTreeSet<String>) -> Result<()> {
    for read in reads_of(expression, line)? {
        let name = read.name.as_str();
        if kept.contains(name) {
            continue;
        }
        if !read.bare {
            fail!("control script reads {} in '{}', which no save line holds", read.written, line);
        }
        if !defined.contains(name) && !KEYWORDS.contains(&name) && !CONSTANTS.contains(&name) {
            fail!("control script reads {} in '{}', which no save line holds and no meas or let defines", read.written, line);
        }
    }
    Ok(())
}

/// Vectors kept by each tran of a control script, `time` among them. A save
/// line adds to the list until a delete clears it, and a tran with no list
/// keeps every node, which fails here. Every meas, let and print line must
/// read only what the last tran kept, or a name that an earlier meas or let
/// of the same tran defined. Names compare in lower case, as in ngspice.
pub fn check_saves(text: &str) -> Result<Vec<BTreeSet<String>>> {
    let mut blocks = 0;
    let mut inside = false;
    let mut saves: BTreeSet<String> = BTreeSet::new();
    let mut kept: BTreeSet<String> = BTreeSet::new();
    let mut defined: BTreeSet<String> = BTreeSet::new();
    let mut runs = Vec::new();
    for line in text.lines().map(str::trim) {
        let lower = line.to_lowercase();
        if lower.starts_with(".control") {
            blocks += 1;
            inside = true;
            continue;
        }
        if lower.starts_with(".endc") {
            inside = false;
            continue;
        }
        if !inside || line.starts_with('*') {
            continue;
        }
        let (command, rest) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let rest = rest.trim();
        match command.to_lowercase().as_str() {
            "delete" => saves.clear(),
            "save" => saves.extend(saved_by(rest, line)?),
            "destroy" => {
                kept.clear();
                defined.clear();
            }
            "tran" => {
                if saves.is_empty() {
                    fail!("control script runs '{}' with no save line, so ngspice would keep every node", line);
                }
                kept = saves.clone();
                kept.insert("time".to_string());
                defined.clear();
                runs.push(kept.clone());
            }
            "meas" | "measure" => {
                let words: Vec<&str> = rest.split_whitespace().collect();
                if words.len() < 3 {
                    fail!("control script has a garbled meas line '{}'", line);
                }
                check_reads(&words[2..].join(" "), line, &kept, &defined)?;
                defined.insert(words[1].to_lowercase());
            }
            "let" => {
                let Some((name, expression)) = rest.split_once('=') else {
                    fail!("control script has a garbled let line '{}'", line);
                };
                check_reads(expression, line, &kept, &defined)?;
                defined.insert(name.split('[').next().unwrap_or_default().trim().to_lowercase());
            }
            "print" => check_reads(rest.split('>').next().unwrap_or_default(), line, &kept, &defined)?,
            other if OTHER_ANALYSES.contains(&other) => {
                fail!("control script runs '{}', but the save check follows tran alone", line);
            }
            _ => {}
        }
    }
    if blocks == 0 {
        fail!("control script has no .control block");
    }
    Ok(runs)
}

// ----------------------------------------------------------------------------
// ngspice
// ----------------------------------------------------------------------------

/// One batch ngspice process on one thread in `folder`, with its log in
/// ngspice.log there. The deck must pass the save check first.
pub fn ngspice(folder: &Path, deck: &str, osdi: &Path) -> Result<ExitStatus> {
    let path = folder.join(deck);
    let text = fs::read_to_string(&path).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
    check_saves(&text).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
    fs::write(folder.join(".spiceinit"), format!("set num_threads=1\nosdi {}\n", osdi.display()))?;
    let log = fs::File::create(folder.join("ngspice.log"))?;
    Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .map_err(|e| Error(format!("ngspice could not be started: {}", e)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::{test_deck, Stimulus};

    #[test]
    fn ngspice_error_fails_the_pass_and_stores_nothing() {
        let folder = std::env::temp_dir().join(format!("cravel-run-test-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        let runner = Runner { cache: folder.join("cache"), runs: folder.join("run"), jobs: 1, osdi: PathBuf::from("/nonexistent.osdi") };
        // the cell calls a subcircuit that is never defined
        let deck = test_deck(".subckt testcell VSS VDD CLK D QN\nxbad VSS VDD nokit\n.ends\n");
        let pass = Pass {
            deck: 0,
            label: "broken testcell pass".into(),
            stimulus: Stimulus::Flop { arc: 0, slew_ps: 5.0, load_ff: 0.72, wire: crate::deck::WireLoad::NONE, state: Default::default() },
            max_step_ps: 1.0,
            settle: 1.0,
            offsets: None,
        };
        let err = runner.run(&[deck], &[pass]).unwrap_err();
        assert!(err.0.contains("ngspice exited") && err.0.contains("broken testcell pass"), "{}", err);
        assert!(err.0.contains(&format!("-{})", std::process::id())), "run folder is not named by process: {}", err);
        assert_eq!(fs::read_dir(folder.join("cache")).unwrap().count(), 0);
        let _ = fs::remove_dir_all(&folder);
    }

    // Saved vectors

    /// A deck of two passes over an RC ladder (IN, MID, OUT).
    fn script(first: &str, second: &str) -> String {
        format!(
            "* saves\nvin IN 0 pwl(0 0 1n 0.7)\nr1 IN MID 1k\nc1 MID 0 1p\nr2 MID OUT 1k\nc2 OUT 0 1p\n\
             .control\nset noaskquit\n{}\n{}\nquit\n.endc\n.end\n",
            first, second
        )
    }

    const FIRST: &str = "delete all\nsave v(MID) i(vin)\ntran 10p 2n\nmeas tran mid_end find v(MID) at=2n\n\
                         meas tran charge integ i(vin) from=0 to=2n\nlet tend = time[length(time)-1]\nprint mid_end charge tend";

    #[test]
    fn unsaved_vector_fails_naming_it() {
        let text = script(FIRST, "delete all\nsave v(MID)\ntran 10p 2n\nmeas tran out50_fall when v(QN)=0.35 fall=1 td=100p");
        let err = check_saves(&text).unwrap_err();
        assert!(err.0.contains("reads v(QN) in 'meas tran out50_fall when v(QN)=0.35 fall=1 td=100p', which no save line holds"), "{}", err);
    }

    #[test]
    fn saved_vector_passes_in_any_case() {
        let text = script(FIRST, "delete all\nsave v(mid) v(qn)\ntran 10p 2n\nmeas tran out50_fall when v(QN)=0.35 fall=1 td=100p\nprint out50_fall");
        let runs = check_saves(&text).unwrap();
        let names = |list: &[&str]| list.iter().map(|n| n.to_string()).collect::<BTreeSet<String>>();
        assert_eq!(runs, vec![names(&["mid", "time", "vin#branch"]), names(&["mid", "qn", "time"])]);
    }

    #[test]
    fn delete_all_clears_the_saves_of_the_pass_before() {
        let text = script(FIRST, "delete all\nsave v(OUT)\ntran 10p 2n\nmeas tran q integ i(vin) from=0 to=2n");
        let err = check_saves(&text).unwrap_err();
        assert!(err.0.contains("reads i(vin) in 'meas tran q integ i(vin)"), "{}", err);

        // without the delete the saves add up
        check_saves(&script(FIRST, "save v(OUT)\ntran 10p 2n\nmeas tran q integ i(vin) from=0 to=2n")).unwrap();
    }

    #[test]
    fn tran_with_no_save_fails() {
        let err = check_saves(&script(FIRST, "delete all\ntran 10p 2n")).unwrap_err();
        assert!(err.0.contains("runs 'tran 10p 2n' with no save line"), "{}", err);
        let err = check_saves(&script("tran 10p 2n", "")).unwrap_err();
        assert!(err.0.contains("with no save line"), "{}", err);
    }

    #[test]
    fn garbled_save_fails() {
        for (line, message) in [
            ("save v(", "'save v(': a parenthesis is not closed"),
            ("save v(MID))", "closes before it opens"),
            ("save", "names no vector"),
            ("save v(a,b)", "v(a,b) is not a vector"),
            ("save all", "saves every vector"),
        ] {
            let err = check_saves(&script(&FIRST.replace("save v(MID) i(vin)", line), "")).unwrap_err();
            assert!(err.0.contains(message), "{}: {}", line, err);
        }
        let err = check_saves(&script(&FIRST.replace("find v(MID)", "find v(MID"), "")).unwrap_err();
        assert!(err.0.contains("v( has no closing parenthesis"), "{}", err);
    }

    #[test]
    fn undefined_bare_name_fails() {
        let err = check_saves(&script(FIRST, "print lag")).unwrap_err();
        assert!(err.0.contains("reads lag in 'print lag', which no save line holds and no meas or let defines"), "{}", err);
        check_saves(&script(FIRST, "let lag = v(mid) - 0.35\nmeas tran moment integ lag from=0 to=2n\nprint moment")).unwrap();
    }

    /// ngspice keeps in each plot exactly the vectors the check expects. The
    /// saves add up from one run to the next, and a delete clears them.
    #[test]
    fn ngspice_keeps_what_the_check_expects() {
        let folder = std::env::temp_dir().join(format!("cravel-save-test-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        let second = "save v(OUT)\ntran 10p 2n\ndisplay > second.txt\nmeas tran out_end find v(out) at=2n\nprint out_end > results.txt";
        let text = script(&FIRST.replace("tran 10p 2n", "tran 10p 2n\ndisplay > first.txt"), &format!("{}\ndelete all\nsave v(out)\ntran 10p 2n\ndisplay > third.txt", second));
        fs::write(folder.join("control.cir"), &text).unwrap();
        let expected = check_saves(&text).unwrap();
        let status = ngspice(&folder, "control.cir", Path::new("/nonexistent.osdi")).unwrap();
        assert!(status.success());

        // vector lines of display read "    name : kind, ..."
        let kept: Vec<BTreeSet<String>> = ["first", "second", "third"]
            .iter()
            .map(|name| {
                let listing = fs::read_to_string(folder.join(format!("{}.txt", name))).unwrap();
                listing.lines().filter(|l| l.starts_with(' ') && l.contains(" : ")).map(|l| l.split_whitespace().next().unwrap().to_string()).collect()
            })
            .collect();
        assert_eq!(kept, expected);
        assert!(kept[1].contains("mid") && !kept[2].contains("mid"), "{:?}", kept);
        assert!(fs::read_to_string(folder.join("results.txt")).unwrap().contains("out_end"));
        let _ = fs::remove_dir_all(&folder);
    }

    // Cache entries

    const HASH: &str = "3f1c0a9be27d4465a0c1d2e3";

    fn cache_runner(name: &str) -> (PathBuf, Runner) {
        let folder = std::env::temp_dir().join(format!("cravel-cache-test-{}-{}", name, std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(folder.join("cache")).unwrap();
        let runner = Runner { cache: folder.join("cache"), runs: folder.join("run"), jobs: 1, osdi: PathBuf::from("/nonexistent.osdi") };
        (folder, runner)
    }

    fn entry() -> (Raw, String) {
        let raw: Raw = [("tdelay_rise".to_string(), 3.125e-11), ("tend".to_string(), 1.5e-9), ("vq_end".to_string(), 7e-1)].into_iter().collect();
        let text = measure::cache_text(HASH, &raw);
        (raw, text)
    }

    #[test]
    fn entry_is_renamed_into_place_with_its_text() {
        let (folder, runner) = cache_runner("rename");
        let (raw, text) = entry();
        let path = runner.cache.join(format!("{}.txt", HASH));
        write_atomic(&path, &text).unwrap();
        write_atomic(&path, &text).unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), text);
        let names: Vec<String> = fs::read_dir(&runner.cache).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
        assert_eq!(names, vec![format!("{}.txt", HASH)]);
        assert_eq!(runner.cached(HASH).unwrap(), Some(raw));
        let _ = fs::remove_dir_all(&folder);
    }

    /// A writer that died before its rename leaves a whole entry under a
    /// temporary name, and the pass must still count as missing.
    #[test]
    fn temporary_file_of_a_crashed_writer_is_never_read() {
        let (folder, runner) = cache_runner("crashed");
        let (_, text) = entry();
        fs::write(runner.cache.join(format!("{}.txt.tmp.4242.0", HASH)), &text).unwrap();
        fs::write(runner.cache.join(format!("{}.txt.tmp.4243.7", HASH)), &text[..text.len() / 2]).unwrap();
        assert_eq!(runner.cached(HASH).unwrap(), None);
        let _ = fs::remove_dir_all(&folder);
    }

    /// Every cut of an entry before its END line is refused, naming the file.
    #[test]
    fn partial_entry_under_its_final_name_is_refused() {
        let (folder, runner) = cache_runner("partial");
        let (raw, text) = entry();
        let path = runner.cache.join(format!("{}.txt", HASH));
        let whole = text.trim_end().len();
        for cut in 0..whole {
            fs::write(&path, &text[..cut]).unwrap();
            match runner.cached(HASH) {
                Err(e) => assert!(e.0.contains(&path.display().to_string()), "cut at {}: {}", cut, e),
                Ok(found) => panic!("entry cut at {} of {} bytes was read as {:?}", cut, text.len(), found),
            }
        }
        fs::write(&path, &text).unwrap();
        assert_eq!(runner.cached(HASH).unwrap(), Some(raw));
        let _ = fs::remove_dir_all(&folder);
    }
}
