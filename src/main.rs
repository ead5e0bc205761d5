// ----------------------------------------------------------------------------
// main.rs : cravel command line
// ----------------------------------------------------------------------------

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{ArgGroup, ArgMatches, CommandFactory, FromArgMatches, Parser, Subcommand};

use cravel::cell::CellDef;
use cravel::deck::{self, Pass, Stimulus, WireLoad};
use cravel::derate;
use cravel::wire::WireModel;
use cravel::flow::{self, Setup};
use cravel::model::{Edge, Error, Result};
use cravel::profile::{Evaluation, Profile};
use cravel::{agreement, fail, ledger, liberty, path, reference, sdc, setrc, settle, verify};
use cravel::mapping::{self, Library};
use cravel::tool_log::{self, Tool};

#[derive(Parser)]
#[command(name = "cravel", about = "Aged timing models for ASAP7 sequential cells")]
struct Cli {
    /// Build folder (cache, run folders and outputs)
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// ngspice processes at once
    #[arg(short, long, default_value_t = 2, global = true)]
    jobs: usize,
    /// Wire file (per-micron R and C, lengths)
    #[arg(long, default_value = "wires/asap7_signal.toml", global = true)]
    wire: PathBuf,
    /// Case file of named unseen points, added to the verification set
    #[arg(long = "cases", global = true)]
    cases: Vec<PathBuf>,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise one cell and write its Liberty group
    Cell {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long)]
        profile: Option<PathBuf>,
    },
    /// Merge per-cell Liberty groups under the platform header
    Merge {
        #[arg(long)]
        library: String,
        /// Cell file whose platform Liberty gives the header
        #[arg(long)]
        header_cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long)]
        output: PathBuf,
        cells: Vec<PathBuf>,
    },
    /// Merge per-cell derate tables into one, read back row by row
    MergeDerate {
        #[arg(long)]
        output: PathBuf,
        files: Vec<PathBuf>,
    },
    /// Write one late and one early cell derate per cell of an aged library
    Sdc {
        #[arg(long)]
        library: String,
        /// Merged derate table of the library
        #[arg(long)]
        derate: PathBuf,
        /// Misses of each cell of the library
        #[arg(long)]
        misses: Vec<PathBuf>,
        #[arg(long)]
        output: PathBuf,
        /// Every cell built for the library, kept or left out
        cells: Vec<String>,
    },
    /// Write the DELVTRAND reference netlist of a cell
    Reference {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long)]
        profile: PathBuf,
        #[arg(long)]
        output: PathBuf,
    },
    /// Run one of the project's checks
    Check {
        #[command(subcommand)]
        check: Check,
    },
    /// Timed path of a Verilog netlist: its parasitics, constraints and run
    Path {
        #[command(subcommand)]
        action: PathAction,
    },
    /// Time a fixed sample of passes, one script each, with no cache
    Bench {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
    },
}

#[derive(Subcommand)]
enum PathAction {
    /// Write the SPEF of the path's wires and its SDC
    Write {
        /// Path file naming the Verilog netlist, the wires and the load
        #[arg(long)]
        path: PathBuf,
        /// Folder of path.spef and path.sdc
        #[arg(long)]
        output_dir: PathBuf,
    },
    /// One ngspice run of the path at transistor level, and its half-step twin
    Simulate {
        /// Path file naming the Verilog netlist, the wires and the load
        #[arg(long)]
        path: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Ageing profile; the cells are then read from --reference-dir
        #[arg(long, requires = "reference_dir")]
        profile: Option<PathBuf>,
        /// Folder of the DELVTRAND reference netlists of the profile
        #[arg(long, requires = "profile")]
        reference_dir: Option<PathBuf>,
        /// Folder of the cell files
        #[arg(long, default_value = "cells")]
        cells: PathBuf,
        /// Table of the measured delays
        #[arg(long)]
        output: PathBuf,
    },
}

#[derive(Subcommand)]
enum Check {
    /// Derate of the gate-offset deck against DELVTRAND, per arc and edge
    GateOffset {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long)]
        profile: PathBuf,
    },
    /// A profile of zero shifts gives derate 1 at every point
    ZeroShift {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long)]
        profile: PathBuf,
    },
    /// Derate at least 1 and alpha in (0, 1] falling with length, or a listed miss
    Invariant {
        #[arg(long)]
        profile: PathBuf,
        #[arg(long)]
        pending: PathBuf,
        dumps: Vec<PathBuf>,
    },
    /// Error histograms against the kit per arc class, from the signoff CSV
    Histogram {
        #[arg(long)]
        csv: PathBuf,
        #[arg(long)]
        output: PathBuf,
    },
    /// Timed path: OpenSTA against ngspice, the derated path and its hand sum
    Path {
        #[arg(long)]
        fresh_library: String,
        #[arg(long)]
        aged_library: String,
        /// Merged derate table of the aged library, read for the hand sum
        #[arg(long)]
        derate: PathBuf,
        /// OpenSTA logs of sta/path.tcl: fresh, aged, and fresh with the SDC
        #[arg(long)]
        fresh_sta: PathBuf,
        #[arg(long)]
        aged_sta: PathBuf,
        #[arg(long)]
        derated_sta: PathBuf,
        #[arg(long)]
        fresh_ngspice: PathBuf,
        #[arg(long)]
        aged_ngspice: PathBuf,
        #[arg(long)]
        output: PathBuf,
        /// Path misses of each library, written before the check fails
        #[arg(long)]
        fresh_misses: PathBuf,
        #[arg(long)]
        aged_misses: PathBuf,
    },
    /// Every miss of a library's list stands on the pending list
    Misses {
        #[arg(long)]
        pending: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Merged misses, one file per library, named after it
        files: Vec<PathBuf>,
    },
    /// Rows of the pending list are well formed and name no accuracy check
    Pending {
        #[arg(long)]
        pending: PathBuf,
    },
    /// Surrogate against direct runs at points the fit never saw
    Unseen {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long)]
        profile: PathBuf,
        #[arg(long)]
        pending: PathBuf,
    },
    /// Alpha's closed form against the ratio of the two path slowdowns
    Alpha {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long)]
        profile: PathBuf,
    },
    /// Wire file against the platform, hand product and bare-ladder moment
    WireModel {
        /// Platform RC settings holding set_wire_rc -signal
        #[arg(long)]
        setrc: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Cell whose deck identity the ladder passes carry
        #[arg(long)]
        cell: PathBuf,
    },
    /// Wire term alone, driver pin to far end, against the hand Elmore value
    WirePath {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long)]
        setrc: PathBuf,
    },
    /// Input capacitance by charge against a resistor-driven step
    Capacitance {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
    },
    /// Fresh corners and middle of every table against twice the settle time
    Settle {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
    },
    /// Fresh table dump against a reference at the half-step points
    Control {
        /// Half-step rows of the reference control's tables
        #[arg(long)]
        reference: PathBuf,
        /// Table dump just built
        #[arg(long)]
        built: PathBuf,
        /// Write the built dump's half-step rows to the reference file instead
        #[arg(long)]
        write: bool,
        /// The built file is a derate table: fresh figures of every wire
        /// length and the simulated aged figures
        #[arg(long)]
        derate: bool,
        /// Figures whose reference is known to miss, reported but passed
        #[arg(long)]
        misses: Option<PathBuf>,
    },
    /// Passes simulated per CI stage and purpose against the committed list
    #[command(group(ArgGroup::new("against").required(true).multiple(true).args(["list", "write"])))]
    Passes {
        /// Folder of the ledger files, one per process
        #[arg(long)]
        ledger: PathBuf,
        /// Committed list of passes per stage and purpose
        #[arg(long)]
        list: Option<PathBuf>,
        /// List file to write from the ledger
        #[arg(long)]
        write: Option<PathBuf>,
    },
    /// Counter mapped to a written library: tool logs, netlist and cells used
    Mapping {
        /// Written library given to dfflibmap
        #[arg(long)]
        liberty: PathBuf,
        /// Kit library given to abc, once per file
        #[arg(long)]
        kit: Vec<PathBuf>,
        #[arg(long)]
        yosys_log: PathBuf,
        #[arg(long)]
        netlist: PathBuf,
        #[arg(long)]
        sta_log: PathBuf,
    },
}

fn read(path: &Path) -> Result<String> {
    fs::read_to_string(path).map_err(|e| Error(format!("{}: {}", path.display(), e)))
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent)?;
    }
    cravel::run::write_atomic(path, text)
}

/// Named cases of every case file given, each checked against the file of
/// its cell beside the one being built. A missing or garbled file, a cell
/// with no file there or an arc that the cell lacks fails.
fn load_cases(cli: &Cli, cell_path: &Path) -> Result<Vec<verify::Case>> {
    let folder = cell_path.parent().unwrap_or(Path::new("."));
    let mut cases: Vec<verify::Case> = Vec::new();
    for path in &cli.cases {
        for case in verify::read_cases(&read(path)?).map_err(|e| Error(format!("{}: {}", path.display(), e)))? {
            if cases.iter().any(|c| c.name == case.name) {
                fail!("{}: case {} is given in another case file too", path.display(), case.name);
            }
            let cell = CellDef::load(&folder.join(format!("{}.toml", case.cell))).map_err(|e| Error(format!("{}: case {}: {}", path.display(), case.name, e)))?;
            if !cell.arc.iter().any(|a| a.label() == case.arc) {
                fail!("{}: case {}: {} has no arc {}", path.display(), case.name, cell.name, case.arc);
            }
            cases.push(case);
        }
    }
    Ok(cases)
}

pub fn library_name(corner: &str, profile: Option<&Profile>) -> String {
    match profile {
        Some(p) => format!("cravel_{}_{}", corner, p.name),
        None => format!("cravel_{}", corner),
    }
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

fn cell_command(cli: &Cli, cell_path: &Path, corner: &str, profile_path: Option<&PathBuf>) -> Result<()> {
    let cell = CellDef::load(cell_path)?;
    let evaluation = match profile_path {
        Some(p) => Some(Evaluation::load(p)?),
        None => None,
    };
    let profile = evaluation.as_ref().map(|e| e.profile.clone());
    let wire = WireModel::load(&cli.wire)?;
    let cases = load_cases(cli, cell_path)?;
    let setup = Setup::new(corner, &cli.build, cli.jobs)?;
    let result = flow::characterise(&setup, &cell, &wire, profile.as_ref(), Some(&cases))?;
    let library = library_name(corner, profile.as_ref());

    // Arcs with a miss are left out of the library and the derate table.
    // An invariant line is listed too, and its arc stays in.
    let mut misses = String::new();
    let mut kept = Vec::new();
    let mut every = Vec::new();
    for arc in &result.arcs {
        every.extend(arc.derate.iter().cloned());
        if arc.misses.is_empty() {
            kept.extend(arc.derate.iter().cloned());
        }
        for line in arc.misses.iter().chain(&arc.invariants) {
            misses.push_str(line);
            misses.push('\n');
        }
    }
    let group = match &result.aged {
        Some(model) if model.arcs.is_empty() => {
            format!("  /* {} is left out: every arc misses (build/misses/{}/{}.txt) */\n", cell.name, library, cell.name)
        }
        Some(model) => liberty::write_cell(model),
        None => liberty::write_cell(&result.fresh),
    };
    write(&cli.build.join("lib").join(&library).join(format!("{}.lib", cell.name)), &group)?;
    write(&cli.build.join("misses").join(&library).join(format!("{}.txt", cell.name)), &misses)?;
    write(&cli.build.join("tables").join(&library).join(format!("{}.tsv", cell.name)), &flow::table_rows(&result, &cell.name))?;
    if profile.is_some() {
        write(&cli.build.join("derate").join(&library).join(format!("{}.csv", cell.name)), &derate::write(&kept))?;
        write(&cli.build.join("tables").join(&library).join(format!("{}.csv", cell.name)), &derate::write(&every))?;
    }
    let mut report = flow::report(&result, &cell.name, &library, &cases, profile.as_ref().map(|p| p.name.as_str()));
    if let Some(evaluation) = &evaluation {
        report.push_str(&evaluation.report());
    }
    if profile.is_some() && !kept.is_empty() {
        let (least, greatest) = derate::spread(&kept, &cell.name)?;
        let _ = writeln!(
            report,
            "derate_spread   least {:.5} at {}, largest {:.5} at {}; the SDC gives the cell these two figures",
            least.derate(),
            least.label(),
            greatest.derate(),
            greatest.label()
        );
    }
    write(&cli.build.join("report").join(&library).join(format!("{}.txt", cell.name)), &report)?;
    print!("{}", report);
    Ok(())
}

fn merge_derate_command(output: &Path, files: &[PathBuf]) -> Result<()> {
    let mut rows = Vec::new();
    for file in files {
        let text = read(file)?;
        // a cell whose every arc is left out has a header and no rows
        if text.lines().filter(|l| !l.starts_with('#')).count() == 1 && text.contains(derate::HEADER) {
            continue;
        }
        rows.extend(derate::read(&text).map_err(|e| Error(format!("{}: {}", file.display(), e)))?);
    }
    write(output, &derate::write(&rows))
}

fn sdc_command(library: &str, derate_path: &Path, misses: &[PathBuf], output: &Path, cells: &[String]) -> Result<()> {
    if cells.is_empty() {
        fail!("sdc: no cells given for {}", library);
    }
    let text = read(derate_path)?;
    let rows = if text.lines().filter(|l| !l.starts_with('#')).count() == 1 && text.contains(derate::HEADER) {
        Vec::new()
    } else {
        derate::read(&text).map_err(|e| Error(format!("{}: {}", derate_path.display(), e)))?
    };
    let mut missed = Vec::new();
    for file in misses {
        missed.extend(sdc::missed_arcs(&read(file)?).map_err(|e| Error(format!("{}: {}", file.display(), e)))?);
    }
    let derates = sdc::cell_derates(&rows, cells)?;
    write(output, &sdc::write(library, &derate_path.display().to_string(), cells, &derates, &missed)?)
}

fn merge_command(library: &str, header_cell: &Path, corner: &str, output: &Path, cells: &[PathBuf], build: &Path) -> Result<()> {
    let cell = CellDef::load(header_cell)?;
    let setup = Setup::new(corner, build, 1)?;
    let platform = liberty::read_header(&read(&setup.liberty_path(&cell))?)?;
    let mut groups = Vec::new();
    for path in cells {
        groups.push(read(path)?);
    }
    let text = liberty::write_library(library, &platform, &groups);
    let written = liberty::read_header(&text)?;
    liberty::header_matches(&platform, &written).map_err(|e| Error(format!("{}: header differs from the platform: {}", output.display(), e)))?;
    for model in liberty::read_cells(&text)? {
        verify::max_capacitance(&model).map_err(|e| Error(format!("{}: {}", output.display(), e)))?;
    }
    write(output, &text)
}

fn reference_command(cell_path: &Path, profile_path: &Path, output: &Path) -> Result<()> {
    let cell = CellDef::load(cell_path)?;
    let profile = Profile::load(profile_path)?;
    let pdk_root = std::env::var("PDK_ROOT").map_err(|_| Error("PDK_ROOT is not set".into()))?;
    let netlist_path = Path::new(&pdk_root).join("asap7/netlist").join(&cell.netlist);
    let subckts = cravel::netlist::extract(&read(&netlist_path)?, &cell.name)?;
    write(output, &reference::write_reference(&subckts, &profile)?)
}

/// Point of the gate-offset check: the middle slew and load of the grid.
fn check_point(slews: &[f64], loads: &[f64]) -> (f64, f64) {
    (slews[slews.len() / 2 - 1], loads[loads.len() / 2])
}

fn gate_offset_command(cli: &Cli, cell_path: &Path, corner: &str, profile_path: &Path) -> Result<()> {
    let cell = CellDef::load(cell_path)?;
    let profile = Profile::load(profile_path)?;
    let zero = Profile { name: "zero".into(), pmos: 0.0, nmos: 0.0 };
    let setup = Setup::new(corner, &cli.build, cli.jobs)?;
    let char_deck = setup.characterisation_deck(&cell)?;
    let offsets = deck::ageing_state(&char_deck.sources, &profile);
    let decks = vec![char_deck, setup.reference_deck(&cell, &zero)?, setup.reference_deck(&cell, &profile)?];

    let mut passes = Vec::new();
    let mut groups = Vec::new();
    for (index, arc) in cell.arc.iter().enumerate() {
        let (slews, loads) = setup.grid(&cell, index)?;
        let (slew, load) = check_point(&slews, &loads);
        let mut ranges = Vec::new();
        for (deck, offsets, what) in [
            (0, None, "fresh"),
            (0, Some(offsets.clone()), "aged by gate offsets"),
            (1, None, "fresh reference"),
            (2, None, "aged by DELVTRAND"),
        ] {
            let wire = WireLoad::NONE;
            let start = passes.len();
            for mut pass in flow::timing_passes(deck, &cell, index, slew, load, wire, deck::max_step_ps(&cell, load, &wire), offsets) {
                pass.label = format!("{} {} {} {} ps {} fF", cell.name, arc.label(), what, slew, load);
                passes.push(pass);
            }
            ranges.push(start..passes.len());
        }
        groups.push((index, arc.label(), slew, load, ranges));
    }
    let outcome = setup.runner.run(&decks, &passes)?;

    let mut rows = Vec::new();
    let mut text = String::from("arc        edge  slew_ps  load_ff  derate_deck  derate_delvtrand  error\n");
    for (index, label, slew, load, ranges) in &groups {
        for edge in Edge::BOTH {
            let delay = |k: usize| flow::arc_edge(&cell, *index, &outcome.figures[ranges[k].clone()], edge).map(|e| e.delay_ps);
            let deck_derate = delay(1)? / delay(0)?;
            let reference_derate = delay(3)? / delay(2)?;
            let row = verify::DerateComparison { label: format!("{} {} {}", cell.name, label, edge.name()), deck: deck_derate, reference: reference_derate };
            let _ = writeln!(text, "{:<10} {:<5} {:>7} {:>8} {:>12.5} {:>17.5} {:>6.5}", label, edge.name(), slew, load, row.deck, row.reference, row.error());
            rows.push(row);
        }
    }
    print!("{}", text);
    write(&cli.build.join("checks").join(format!("gate_offset_{}_{}.txt", cell.name, profile.name)), &text)?;
    let worst = verify::gate_offset(&rows)?;
    println!("gate-offset check passed: worst {} at {:.5} (bound {})", worst.label, worst.error(), verify::GATE_OFFSET_BOUND);
    Ok(())
}

fn zero_shift_command(cli: &Cli, cell_path: &Path, corner: &str, profile_path: &Path) -> Result<()> {
    let cell = CellDef::load(cell_path)?;
    let profile = Profile::load(profile_path)?;
    if !profile.is_fresh() {
        fail!("{}: zero-shift check needs a profile of zero shifts", profile_path.display());
    }
    let setup = Setup::new(corner, &cli.build, cli.jobs)?;
    let wire = WireModel::load(&cli.wire)?;
    let result = flow::characterise(&setup, &cell, &wire, Some(&profile), None)?;
    let mut count = 0;
    for arc in &result.arcs {
        let aged = match &arc.aged {
            Some(a) => a,
            None => fail!("{} {}: no aged tables", cell.name, arc.label),
        };
        verify::zero_shift(&format!("{} {}", cell.name, arc.label), &arc.fresh, aged)?;
        if arc.derate.is_empty() {
            fail!("{} {}: no derate rows", cell.name, arc.label);
        }
        for row in &arc.derate {
            if row.derate() != 1.0 {
                fail!("zero-shift check failed: {} has derate {:.12}", row.label(), row.derate());
            }
        }
        count += arc.derate.len();
    }
    println!("zero-shift check passed: {} derate exactly 1 at every point of {} arcs, {} derate rows with wires", cell.name, result.arcs.len(), count);
    Ok(())
}

fn pending_keys(pending: &Path) -> Result<Vec<String>> {
    Ok(verify::pending_rows(&read(pending)?)?.into_iter().map(|(k, _)| k).collect())
}

/// Pending key of a miss line, which starts with the cell and arc names.
fn miss_key(line: &str, profile: &Profile) -> String {
    let mut words = line.split_whitespace();
    let cell = words.next().unwrap_or("");
    let arc = words.next().unwrap_or("");
    format!("misses:{}/{}/{}", cell, arc, profile.name)
}

/// Late derate of each cell, the largest over every row of its table, taken
/// here from the table itself and not from the written SDC.
fn late_derates(rows: &[derate::DerateRow]) -> Vec<(String, f64)> {
    let mut late: Vec<(String, f64)> = Vec::new();
    for row in rows {
        match late.iter_mut().find(|(cell, _)| *cell == row.cell) {
            Some((_, value)) => *value = value.max(row.derate()),
            None => late.push((row.cell.clone(), row.derate())),
        }
    }
    late
}

#[allow(clippy::too_many_arguments)]
fn path_check_command(
    fresh_library: &str,
    aged_library: &str,
    derate_path: &Path,
    logs: [&Path; 3],
    spice: [&Path; 2],
    output: &Path,
    misses: [&Path; 2],
) -> Result<()> {
    // OpenSTA logs, each clean and whole
    let mut reports = Vec::new();
    let mut problems = Vec::new();
    for log in logs {
        let text = read(log)?;
        if let Err(e) = tool_log::check_log(Tool::Sta, &text, cravel::sta::END) {
            problems.push(format!("{}: {}", log.display(), e));
            continue;
        }
        reports.push(cravel::sta::read_paths(&text).map_err(|e| Error(format!("{}: {}", log.display(), e)))?);
    }
    if !problems.is_empty() {
        fail!("path check failed: OpenSTA did not read the path cleanly\n{}", problems.join("\n"));
    }

    // ngspice delays
    let mut delays = Vec::new();
    for file in spice {
        delays.push(path::read_ngspice_delays(&read(file)?).map_err(|e| Error(format!("{}: {}", file.display(), e)))?);
    }
    let spice_at = |k: usize, edge: Edge| -> Result<f64> {
        match delays[k].iter().find(|d| d.launch == edge) {
            Some(row) => row.value("clk_to_out"),
            None => fail!("{}: no {} launch", spice[k].display(), edge.name()),
        }
    };

    // Nets must carry the SPEF's delay
    for report in reports.iter().flatten() {
        for step in report.steps().iter().filter(|s| s.cell.is_none()) {
            if !(step.delay_ps > 0.0) {
                fail!("path check failed: the net into {} has no delay on the {} path, so its parasitics were not applied", step.to, report.edge.name());
            }
        }
    }

    let mut launches = Vec::new();
    for edge in Edge::BOTH {
        let pick = |k: usize| reports[k].iter().find(|r| r.edge == edge).cloned().expect("read_paths returns both edges");
        launches.push(cravel::sta::Launch {
            edge,
            fresh: pick(0),
            aged: pick(1),
            derated: pick(2),
            spice_fresh_ps: spice_at(0, edge)?,
            spice_aged_ps: spice_at(1, edge)?,
        });
    }
    let rows = derate::read(&read(derate_path)?).map_err(|e| Error(format!("{}: {}", derate_path.display(), e)))?;
    let outcome = cravel::sta::check_launches(&launches, fresh_library, aged_library, &late_derates(&rows))?;

    let mut text = outcome.lines.join("\n");
    text.push('\n');
    write(output, &text)?;
    print!("{}", text);
    for (library, file) in [(fresh_library, misses[0]), (aged_library, misses[1])] {
        let mine: Vec<&String> = outcome.misses.iter().filter(|m| m.starts_with(&format!("path {} ", library))).collect();
        let list: String = mine.iter().map(|m| format!("{}\n", m)).collect();
        write(file, &list)?;
    }
    if !outcome.misses.is_empty() {
        fail!("path check failed\n{}", outcome.misses.join("\n"));
    }
    println!("path check passed: both libraries within {:.0} % of ngspice on both launches", 100.0 * cravel::sta::PATH_BOUND);
    Ok(())
}

fn misses_command(pending: &Path, corner: &str, files: &[PathBuf]) -> Result<()> {
    if files.is_empty() {
        fail!("misses check: no misses list given");
    }
    let rows = verify::pending_rows(&read(pending)?)?;
    let keys: Vec<String> = rows.iter().map(|(k, _)| k.clone()).collect();
    let fresh = format!("cravel_{}", corner);
    let mut unlisted = Vec::new();
    for file in files {
        let library = file.file_stem().and_then(|s| s.to_str()).unwrap_or("");
        let profile = if library == fresh {
            None
        } else {
            match library.strip_prefix(&format!("{}_", fresh)) {
                Some(name) if !name.is_empty() => Some(name),
                _ => fail!("{}: not the misses list of a {} library", file.display(), corner),
            }
        };
        let text = read(file)?;
        println!("---- {} ({} lines)", file.display(), text.lines().filter(|l| !l.trim().is_empty()).count());
        print!("{}", text);
        unlisted.extend(verify::unlisted_misses(&text, profile, &keys).map_err(|e| Error(format!("{}: {}", file.display(), e)))?);
        if let Some(name) = profile {
            unlisted.extend(verify::invariant_rows_off(&text, name, &rows).map_err(|e| Error(format!("{}: {}", file.display(), e)))?);
        }
    }
    if !unlisted.is_empty() {
        fail!("misses check failed\n{}", unlisted.join("\n"));
    }
    println!("misses check passed: every miss stands on {}", pending.display());
    Ok(())
}

fn invariant_command(profile_path: &Path, pending: &Path, dumps: &[PathBuf]) -> Result<()> {
    let profile = Profile::load(profile_path)?;
    if dumps.is_empty() {
        fail!("derate invariant: no derate dump given");
    }
    let positive = profile.pmos > 0.0 && profile.nmos > 0.0;
    if !positive {
        println!("derate >= 1 not applied: profile {} has a shift that is not positive; alpha is still checked", profile.name);
    }
    let keys = pending_keys(pending)?;
    let mut unlisted = Vec::new();
    let mut count = 0;
    for dump in dumps {
        let rows = derate::read(&read(dump)?).map_err(|e| Error(format!("{}: {}", dump.display(), e)))?;
        count += rows.len();
        let cell = rows[0].cell.clone();
        let (least, greatest) = derate::spread(&rows, &cell)?;
        println!("{}: derate {:.5} at {} to {:.5} at {}", dump.display(), least.derate(), least.label(), greatest.derate(), greatest.label());
        for line in derate::invariant_misses(&rows, positive) {
            let key = miss_key(&line, &profile);
            if !keys.contains(&key) {
                unlisted.push(format!("{} (no pending row {})", line, key));
            }
        }
    }
    if !unlisted.is_empty() {
        fail!("derate invariant failed\n{}", unlisted.join("\n"));
    }
    println!("derate invariant passed over {} derate points", count);
    Ok(())
}

fn unseen_command(cli: &Cli, cell_path: &Path, corner: &str, profile_path: &Path, pending: &Path) -> Result<()> {
    let cell = CellDef::load(cell_path)?;
    let profile = Profile::load(profile_path)?;
    let wire = WireModel::load(&cli.wire)?;
    let cases = load_cases(cli, cell_path)?;
    let setup = Setup::new(corner, &cli.build, cli.jobs)?;
    let result = flow::characterise(&setup, &cell, &wire, Some(&profile), Some(&cases))?;
    let keys = pending_keys(pending)?;
    let mut text = String::new();
    let mut unlisted = Vec::new();
    for arc in &result.arcs {
        if arc.unseen.is_empty() {
            fail!("unseen-point check: {} {} has no unseen points", cell.name, arc.label);
        }
        text.push_str(&verify::unseen_table(&arc.unseen));
        for line in &arc.unseen_misses {
            let key = miss_key(line, &profile);
            if !keys.contains(&key) {
                unlisted.push(format!("{} (no pending row {})", line, key));
            }
        }
    }
    print!("{}", text);
    write(&cli.build.join("checks").join(format!("unseen_{}_{}.txt", cell.name, profile.name)), &text)?;
    if !unlisted.is_empty() {
        fail!("unseen-point check failed\n{}", unlisted.join("\n"));
    }
    println!("unseen-point check passed: {}", cell.name);
    Ok(())
}

fn alpha_command(cli: &Cli, cell_path: &Path, corner: &str, profile_path: &Path) -> Result<()> {
    let cell = CellDef::load(cell_path)?;
    let profile = Profile::load(profile_path)?;
    if profile.is_fresh() {
        fail!("alpha check needs a profile with a shift, because alpha from the two paths divides by the aged resistance change");
    }
    let wire = WireModel::load(&cli.wire)?;
    let cases = load_cases(cli, cell_path)?;
    let setup = Setup::new(corner, &cli.build, cli.jobs)?;
    let result = flow::characterise(&setup, &cell, &wire, Some(&profile), Some(&cases))?;
    let mut text = String::from("arc        edge  wire_um  worst_error  slew_ps  load_ff  alpha_closed  alpha_paths\n");
    let mut over = Vec::new();
    for arc in &result.arcs {
        if arc.alpha.is_empty() {
            fail!("alpha check: {} {} has no alpha points", cell.name, arc.label);
        }
        for edge in Edge::BOTH {
            for &length in wire.lengths_um.iter().filter(|&&l| l > 0.0) {
                let points: Vec<flow::AlphaCheck> = arc.alpha.iter().filter(|a| a.edge == edge && a.wire_um == length).cloned().collect();
                let Some(worst) = flow::worst_alpha(&points) else {
                    fail!("alpha check: {} {} {} has no point at {} um", cell.name, arc.label, edge.name(), length);
                };
                let _ = writeln!(
                    text,
                    "{:<10} {:<5} {:>7} {:>12.3e} {:>8} {:>8} {:>13.10} {:>12.10}",
                    arc.label, edge.name(), length, worst.error(), worst.slew_ps, worst.load_ff, worst.closed, worst.from_paths
                );
                for point in points.iter().filter(|a| !verify::alpha_agrees(a.closed, a.from_paths)) {
                    over.push(format!(
                        "{} {} {} at {} ps, {} fF, {} um: alpha {:.12} by its closed form against {:.12} from the path slowdowns",
                        cell.name, arc.label, edge.name(), point.slew_ps, point.load_ff, point.wire_um, point.closed, point.from_paths
                    ));
                }
            }
        }
    }
    print!("{}", text);
    write(&cli.build.join("checks").join(format!("alpha_{}_{}.txt", cell.name, profile.name)), &text)?;
    if !over.is_empty() {
        fail!("alpha check failed ({} points over {:e})\n{}", over.len(), verify::ALPHA_SHARE, over.join("\n"));
    }
    println!("alpha check passed: {}", cell.name);
    Ok(())
}

/// Per-micron resistance as written in a wire file, read on its own so the
/// hand product never goes through the reader's unit code.
fn written_resistance(text: &str) -> Result<(f64, f64)> {
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| Error(format!("wire file: {}", e.message())))?;
    let number = |key: &str| table.get(key).and_then(|v| v.as_float()).ok_or_else(|| Error(format!("wire file: {} is missing", key)));
    match (table.get("resistance_unit").and_then(|v| v.as_str()), table.get("capacitance_unit").and_then(|v| v.as_str())) {
        (Some("kohm/um"), Some("fF/um")) => Ok((number("resistance")?, number("capacitance")?)),
        _ => fail!("wire file: the hand product is written for kohm/um and fF/um"),
    }
}

fn wire_model_command(cli: &Cli, setrc: &Path, corner: &str, cell_path: &Path) -> Result<()> {
    let wire = WireModel::load(&cli.wire)?;
    let platform = setrc::signal_rc(&read(setrc)?).map_err(|e| Error(format!("{}: {}", setrc.display(), e)))?;
    println!("{}", setrc::compare(&wire, platform)?);

    // Hand product at 100 um
    let (kohm_per_um, ff_per_um) = written_resistance(&read(&cli.wire)?)?;
    let length = flow::WIRE_PATH_UM;
    setrc::hand_product(&wire, length, length * kohm_per_um, length * ff_per_um)?;
    println!("R_W {:.6} kohm and C_W {:.6} fF at {} um equal the hand product", wire.resistance_kohm(length), wire.capacitance_ff(length), length);

    // Bare-ladder first moment
    let cell = CellDef::load(cell_path)?;
    let setup = Setup::new(corner, &cli.build, cli.jobs)?;
    let decks = vec![setup.ladder_deck(&cell)?];
    let lengths: Vec<f64> = wire.lengths_um.iter().cloned().filter(|&l| l > 0.0).collect();
    let passes: Vec<Pass> = lengths
        .iter()
        .map(|&l| Pass {
            deck: 0,
            label: format!("bare ladder {} um", l),
            stimulus: Stimulus::Ladder { wire: flow::wire_load(&wire, l) },
            max_step_ps: deck::ladder_step_ps(&flow::wire_load(&wire, l)),
            settle: 1.0,
            offsets: None,
        })
        .collect();
    let outcome = setup.runner.run(&decks, &passes)?;
    let mut errors = Vec::new();
    for (length, figures) in lengths.iter().zip(&outcome.figures) {
        let moment = figures.moment()?;
        let elmore = wire.bare_elmore_ps(*length);
        let share = (moment - elmore) / elmore;
        println!("bare ladder {:>5} um: first moment {:.4} ps against R C (N + 1) / 2N = {:.4} ps ({:+.2e})", length, moment, elmore, share);
        if !verify::ladder_agrees(moment, elmore) {
            errors.push(format!("bare ladder at {} um: {:.4} ps against {:.4} ps", length, moment, elmore));
        }
    }
    if !errors.is_empty() {
        fail!("wire model check failed\n{}", errors.join("\n"));
    }
    println!("wire model check passed");
    Ok(())
}

fn wire_path_command(cli: &Cli, cell_path: &Path, corner: &str, setrc: &Path) -> Result<()> {
    let cell = CellDef::load(cell_path)?;
    let wire = WireModel::load(&cli.wire)?;
    let (kohm_per_um, ff_per_um) = setrc::signal_rc(&read(setrc)?).map_err(|e| Error(format!("{}: {}", setrc.display(), e)))?;
    let setup = Setup::new(corner, &cli.build, cli.jobs)?;
    let decks = vec![setup.characterisation_deck(&cell)?];
    let length = flow::WIRE_PATH_UM;
    let load = flow::wire_load(&wire, length);
    let mut passes = Vec::new();
    let mut points = Vec::new();
    for (index, arc) in cell.arc.iter().enumerate() {
        let (slews, loads) = setup.grid(&cell, index)?;
        let slew = flow::wire_path_slew(&slews)?;
        let start = passes.len();
        passes.extend(flow::timing_passes(0, &cell, index, slew, loads[0], load, deck::max_step_ps(&cell, loads[0], &load), None));
        points.push((index, arc.label(), slew, loads[0], start..passes.len()));
    }
    let outcome = setup.runner.run(&decks, &passes)?;
    let resistance = length * kohm_per_um;
    let capacitance = length * ff_per_um;
    let mut errors = Vec::new();
    for (index, label, slew, load_ff, range) in &points {
        let hand = resistance * (capacitance / 2.0 + load_ff);
        for edge in Edge::BOTH {
            let e = flow::arc_edge(&cell, *index, &outcome.figures[range.clone()], edge)?;
            let term = e.delay_ps - e.near_delay_ps;
            let factor = term / hand;
            println!(
                "{} {} {}: wire term {:.3} ps (pin to far end at {} um, {} ps, {} fF) against R_W (C_W / 2 + C_L) = {:.3} ps, factor {:.3}",
                cell.name, label, edge.name(), term, length, slew, load_ff, hand, factor
            );
            if !verify::within_factor(term, hand, verify::WIRE_PATH_FACTOR) {
                errors.push(format!("{} {} {}: wire term {:.4} ps against {:.3} ps", cell.name, label, edge.name(), term, hand));
            }
        }
    }
    if !errors.is_empty() {
        fail!("wire path check failed\n{}", errors.join("\n"));
    }
    println!("wire path check passed");
    Ok(())
}

fn histogram_command(csv: &Path, output: &Path) -> Result<()> {
    let mut text = format!("Errors of {} against the kit's tables, own over kit less 1\n\n", csv.display());
    for (class, errors) in verify::kit_errors(&read(csv)?)? {
        text.push_str(&verify::histogram(&class, &errors));
        text.push('\n');
    }
    print!("{}", text);
    write(output, &text)
}

fn capacitance_command(cli: &Cli, cell_path: &Path, corner: &str) -> Result<()> {
    let cell = CellDef::load(cell_path)?;
    let setup = Setup::new(corner, &cli.build, cli.jobs)?;
    let decks = vec![setup.characterisation_deck(&cell)?];
    let charge = flow::capacitance_passes(&cell, 0);
    let mut passes: Vec<Pass> = charge.iter().map(|(_, p)| p.clone()).collect();
    for (_, pass) in &charge {
        if let Stimulus::Capacitance { pin, state, .. } = &pass.stimulus {
            passes.push(Pass {
                deck: 0,
                label: format!("{} RC capacitance {} {:?}", cell.name, pin, state),
                stimulus: Stimulus::CapacitanceRc { pin: pin.clone(), state: state.clone() },
                max_step_ps: deck::RC_MAX_STEP_PS,
                settle: 1.0,
                offsets: None,
            });
        }
    }
    let outcome = setup.runner.run(&decks, &passes)?;
    let half = charge.len();
    let mut errors = Vec::new();
    for (k, (pin, pass)) in charge.iter().enumerate() {
        let (charge_rise, charge_fall) = outcome.figures[k].capacitance()?;
        let (rc_rise, rc_fall) = outcome.figures[half + k].capacitance()?;
        for (edge, a, b) in [("rise", charge_rise, rc_rise), ("fall", charge_fall, rc_fall)] {
            match verify::capacitance_agrees(a, b) {
                Ok(share) => println!("{} {} {}: {:.4} fF by charge, {:.4} fF through the resistor, {:.1} %", pass.label, pin, edge, a, b, share * 100.0),
                Err(e) => errors.push(format!("{} {}: {}", pass.label, edge, e)),
            }
        }
    }
    if !errors.is_empty() {
        fail!("{}", errors.join("\n"));
    }
    println!("capacitance check passed");
    Ok(())
}

fn settle_command(cli: &Cli, cell_path: &Path, corner: &str) -> Result<()> {
    let cell = CellDef::load(cell_path)?;
    let wire = WireModel::load(&cli.wire)?;
    let setup = Setup::new(corner, &cli.build, cli.jobs)?;
    let runs = flow::settle_runs(&setup, &cell, &wire).map_err(|e| Error(format!("settle-window check failed\n{}", e)))?;
    let result = settle::check(&cell.name, &runs.runs);

    // The file is written before the verdict, so a failed check leaves it too
    let mut text = format!(
        "cell {} at {}, {} points, {} passes simulated and {} cached\n",
        cell.name, corner, runs.runs.len(), runs.simulated, runs.cached
    );
    text.push_str(&result.text());
    write(&cli.build.join("checks").join(format!("settle_{}.txt", cell.name)), &text)?;
    println!("{}", result.verdict()?);
    Ok(())
}

fn control_command(reference: &Path, built: &Path, rewrite: bool, derate: bool, misses: Option<&Path>) -> Result<()> {
    let name = built.display().to_string();
    let rows = if derate { agreement::derate_figures(&read(built)?, &name)? } else { agreement::figures(&read(built)?, &name)? };
    if rewrite {
        let comment = format!("generated by cravel check control --write from {}", built.display());
        let picked = if derate { agreement::derate_reference_rows(&rows) } else { agreement::half_step_rows(&rows) };
        return write(reference, &agreement::reference_text(&picked, &comment));
    }
    let expected = agreement::figures(&read(reference)?, &reference.display().to_string())?;
    let differences = agreement::compare(&rows, &expected)?;
    // One list serves every cell, so each run takes the lines of its own cells
    let mut listed = match misses {
        Some(path) => agreement::listed_misses(&read(path)?, &path.display().to_string())?,
        None => Vec::new(),
    };
    listed.retain(|m| differences.iter().any(|d| d.figure.key.0 == m.key.0));
    println!("{}", agreement::verdict(&differences, &listed)?);
    Ok(())
}

fn mapping_command(liberty: &Path, kit: &[PathBuf], yosys_log: &Path, netlist: &Path, sta_log: &Path) -> Result<()> {
    let located = |path: &Path, e: Error| format!("{}: {}", path.display(), e);
    let mut problems = Vec::new();

    // Tool logs
    for (path, tool, end) in [(yosys_log, Tool::Yosys, mapping::YOSYS_END), (sta_log, Tool::Sta, mapping::STA_END)] {
        match read(path) {
            Ok(text) => {
                if let Err(e) = tool_log::check_log(tool, &text, end) {
                    problems.push(located(path, e));
                }
            }
            Err(e) => problems.push(e.0),
        }
    }

    // Libraries, written first
    let mut libraries = Vec::new();
    for path in std::iter::once(liberty).chain(kit.iter().map(PathBuf::as_path)) {
        match read(path).map(|text| Library::read(&text).map_err(|e| located(path, e))) {
            Ok(Ok(library)) => libraries.push(library),
            Ok(Err(message)) => problems.push(message),
            Err(e) => problems.push(e.0),
        }
    }

    // Netlist and cells used
    match read(netlist) {
        Ok(text) => match mapping::read_netlist(&text) {
            Ok(instances) if libraries.len() == kit.len() + 1 => match mapping::check(&libraries[0], &libraries[1..], &instances) {
                Ok(usage) => print!("{}", mapping::usage_table(&usage)),
                Err(e) => problems.push(located(netlist, e)),
            },
            Ok(_) => {}
            Err(e) => problems.push(located(netlist, e)),
        },
        Err(e) => problems.push(e.0),
    }

    if !problems.is_empty() {
        fail!("mapping check failed\n{}", problems.join("\n"));
    }
    println!("mapping check passed: {}", netlist.display());
    Ok(())
}

fn path_write_command(cli: &Cli, path_file: &Path, output_dir: &Path) -> Result<()> {
    let timed = path::PathDef::load(path_file)?;
    let wire = WireModel::load(&cli.wire)?;
    let spef = output_dir.join("path.spef");
    let sdc = output_dir.join("path.sdc");
    write(&spef, &path::write_spef(&timed, &wire)?)?;
    write(&sdc, &path::write_sdc(&timed))?;
    println!("{} and {} written for {} nets", spef.display(), sdc.display(), timed.nets.len());
    Ok(())
}

fn path_simulate_command(cli: &Cli, path_file: &Path, corner: &str, profile_path: Option<&PathBuf>, reference_dir: Option<&PathBuf>, cells: &Path, output: &Path) -> Result<()> {
    let timed = path::PathDef::load(path_file)?;
    let wire = WireModel::load(&cli.wire)?;
    let profile = match profile_path {
        Some(p) => Some(Profile::load(p)?),
        None => None,
    };
    let library = library_name(corner, profile.as_ref());
    let cell_files = path::load_cells(&timed, cells)?;
    let vdd = cravel::corner::by_name(corner)?.vdd;
    let plan = path::plan(&timed, &cell_files, &wire, vdd)?;
    let aged = match (&profile, reference_dir) {
        (Some(p), Some(folder)) => Some((p, folder.as_path())),
        _ => None,
    };
    let netlists = path::cell_netlists(&plan.cells, aged)?;
    let setting = path::run_setting(&library, corner, netlists)?;
    let (normal, half) = path::simulate(&plan, &setting, &cli.build.join("run"), cli.jobs)?;

    let text = path::write_ngspice_delays(&normal.rows, &library);
    write(output, &text)?;
    print!("{}", text);
    for run in [&normal, &half] {
        println!("ngspice {:.1} s at a {} ps maximum step ({})", run.seconds, deck::num(run.step_ps), run.folder.display());
    }
    let mut largest = (0.0, String::new());
    for (a, b) in normal.rows.iter().zip(&half.rows) {
        for ((column, x), (_, y)) in a.columns.iter().zip(&b.columns) {
            if (x - y).abs() >= largest.0 {
                largest = ((x - y).abs(), format!("{} of the {} launch", column, a.launch.name()));
            }
        }
    }
    println!("half-step check passed: largest difference {:.3} ps, {}", largest.0, largest.1);
    Ok(())
}

fn passes_command(folder: &Path, list_path: Option<&PathBuf>, output: Option<&PathBuf>) -> Result<()> {
    let tallies = ledger::read_folder(folder)?;
    let list = match list_path {
        Some(path) => Some(ledger::read_list(&read(path)?).map_err(|e| Error(format!("{}: {}", path.display(), e)))?),
        None => None,
    };
    print!("{}", ledger::table(&tallies, list.as_ref()));
    if let Some(path) = output {
        write(path, &ledger::write_list(&tallies, folder))?;
        println!("{} written", path.display());
    }
    let (Some(list), Some(path)) = (&list, list_path) else {
        return Ok(());
    };
    let (notes, failures) = ledger::compare(&tallies, list);
    for note in &notes {
        println!("note: {}", note);
    }
    if !failures.is_empty() {
        fail!("pass check failed against {}\n{}", path.display(), failures.join("\n"));
    }
    let total: usize = tallies.values().map(|t| t.passes).sum();
    println!("pass check passed: {} passes, none over {}", total, path.display());
    Ok(())
}

/// Subcommand words of a command line, as `check settle`.
fn command_name(matches: &ArgMatches) -> String {
    let mut words = Vec::new();
    let mut current = matches;
    while let Some((name, inner)) = current.subcommand() {
        words.push(name);
        current = inner;
    }
    words.join(" ")
}

fn bench_command(cli: &Cli, cell_path: &Path, corner: &str) -> Result<()> {
    let cell = CellDef::load(cell_path)?;
    let scratch = cli.build.join(format!("bench-{}", std::process::id()));
    if scratch.exists() {
        fs::remove_dir_all(&scratch)?;
    }
    let mut setup = Setup::new(corner, &scratch, 1)?;
    let decks = vec![setup.characterisation_deck(&cell)?];
    let (slews, loads) = setup.grid(&cell, 0)?;
    let mut text = String::from("slew_ps  load_ff  seconds per pass\n");
    let mut times = Vec::new();
    for k in 0..slews.len().min(loads.len()) {
        setup.runner.cache = scratch.join(format!("cache{}", k));
        let wire = WireLoad::NONE;
        let passes = flow::timing_passes(0, &cell, 0, slews[k], loads[k], wire, deck::max_step_ps(&cell, loads[k], &wire), None);
        let outcome = setup.runner.run(&decks, &passes)?;
        let seconds = outcome.scripts.iter().map(|(s, _)| s).sum::<f64>() / passes.len() as f64;
        times.push(seconds);
        let _ = writeln!(text, "{:>7} {:>8} {:>8.3}", slews[k], loads[k], seconds);
    }
    let mean = times.iter().sum::<f64>() / times.len() as f64;
    let worst = times.iter().cloned().fold(0.0, f64::max);
    let states = flow::timing_passes(0, &cell, 0, slews[0], loads[0], WireLoad::NONE, 1.0, None).len();
    let _ = writeln!(
        text,
        "mean {:.3} s, worst {:.3} s per pass over {} points on the grid diagonal, {} pass(es) per point, one ngspice process each",
        mean, worst, times.len(), states
    );
    print!("{}", text);
    write(&cli.build.join("report").join(format!("bench_{}.txt", cell.name)), &text)
}

fn main() -> ExitCode {
    let matches = Cli::command().get_matches();
    let cli = Cli::from_arg_matches(&matches).unwrap_or_else(|e| e.exit());
    let result = ledger::open(&command_name(&matches)).and_then(|_| run(&cli));
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("cravel: {}", e);
            ExitCode::FAILURE
        }
    }
}

fn run(cli: &Cli) -> Result<()> {
    match &cli.command {
        Command::Cell { cell, corner, profile } => cell_command(cli, cell, corner, profile.as_ref()),
        Command::Merge { library, header_cell, corner, output, cells } => merge_command(library, header_cell, corner, output, cells, &cli.build),
        Command::Sdc { library, derate, misses, output, cells } => sdc_command(library, derate, misses, output, cells),
        Command::Reference { cell, profile, output } => reference_command(cell, profile, output),
        Command::MergeDerate { output, files } => merge_derate_command(output, files),
        Command::Bench { cell, corner } => bench_command(cli, cell, corner),
        Command::Path { action } => match action {
            PathAction::Write { path, output_dir } => path_write_command(cli, path, output_dir),
            PathAction::Simulate { path, corner, profile, reference_dir, cells, output } => {
                path_simulate_command(cli, path, corner, profile.as_ref(), reference_dir.as_ref(), cells, output)
            }
        },
        Command::Check { check } => match check {
            Check::GateOffset { cell, corner, profile } => gate_offset_command(cli, cell, corner, profile),
            Check::ZeroShift { cell, corner, profile } => zero_shift_command(cli, cell, corner, profile),
            Check::Invariant { profile, pending, dumps } => invariant_command(profile, pending, dumps),
            Check::Capacitance { cell, corner } => capacitance_command(cli, cell, corner),
            Check::Settle { cell, corner } => settle_command(cli, cell, corner),
            Check::Control { reference, built, write: rewrite, derate, misses } => control_command(reference, built, *rewrite, *derate, misses.as_deref()),
            Check::Unseen { cell, corner, profile, pending } => unseen_command(cli, cell, corner, profile, pending),
            Check::Alpha { cell, corner, profile } => alpha_command(cli, cell, corner, profile),
            Check::WireModel { setrc, corner, cell } => wire_model_command(cli, setrc, corner, cell),
            Check::WirePath { cell, corner, setrc } => wire_path_command(cli, cell, corner, setrc),
            Check::Histogram { csv, output } => histogram_command(csv, output),
            Check::Path {
                fresh_library,
                aged_library,
                derate,
                fresh_sta,
                aged_sta,
                derated_sta,
                fresh_ngspice,
                aged_ngspice,
                output,
                fresh_misses,
                aged_misses,
            } => path_check_command(
                fresh_library,
                aged_library,
                derate,
                [fresh_sta, aged_sta, derated_sta],
                [fresh_ngspice, aged_ngspice],
                output,
                [fresh_misses, aged_misses],
            ),
            Check::Misses { pending, corner, files } => misses_command(pending, corner, files),
            Check::Mapping { liberty, kit, yosys_log, netlist, sta_log } => mapping_command(liberty, kit, yosys_log, netlist, sta_log),
            Check::Pending { pending } => read(pending).and_then(|t| verify::pending_rows(&t)).map(|rows| println!("{} open rows", rows.len())),
            Check::Passes { ledger, list, write } => passes_command(ledger, list.as_ref(), write.as_ref()),
        },
    }
}
