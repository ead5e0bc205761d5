// ----------------------------------------------------------------------------
// run.rs : pass cache and ngspice workers
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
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

/// One batch ngspice process on one thread in `folder`, with its log in
/// ngspice.log there.
pub fn ngspice(folder: &Path, deck: &str, osdi: &Path) -> Result<ExitStatus> {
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
