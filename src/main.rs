// ----------------------------------------------------------------------------
// main.rs : cravel command line
// ----------------------------------------------------------------------------

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use cravel::cell::CellDef;
use cravel::deck::{self, Pass, Stimulus};
use cravel::flow::{self, Setup};
use cravel::model::{Edge, Error, Result};
use cravel::profile::Profile;
use cravel::{fail, liberty, reference, verify};

#[derive(Parser)]
#[command(name = "cravel", about = "Aged timing models for ASAP7 sequential cells")]
struct Cli {
    /// Build folder (cache, run folders and outputs)
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// ngspice processes at once
    #[arg(short, long, default_value_t = 2, global = true)]
    jobs: usize,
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
    /// Time a fixed sample of passes, one script each, with no cache
    Bench {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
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
    /// Every delay derate of a table dump is at least 1, or a listed miss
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
    /// Rows of the pending list are well formed and name no accuracy check
    Pending {
        #[arg(long)]
        pending: PathBuf,
    },
    /// Input capacitance by charge against a resistor-driven step
    Capacitance {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
    },
}

fn read(path: &Path) -> Result<String> {
    fs::read_to_string(path).map_err(|e| Error(format!("{}: {}", path.display(), e)))
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent)?;
    }
    fs::write(path, text).map_err(|e| Error(format!("{}: {}", path.display(), e)))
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
    let profile = match profile_path {
        Some(p) => Some(Profile::load(p)?),
        None => None,
    };
    let setup = Setup::new(corner, &cli.build, cli.jobs)?;
    let result = flow::characterise(&setup, &cell, profile.as_ref())?;
    let library = library_name(corner, profile.as_ref());
    let mut misses = String::new();
    let group = match (&result.aged, &profile) {
        (Some(aged), Some(p)) => {
            let mut model = aged.clone();
            if p.pmos > 0.0 && p.nmos > 0.0 {
                let mut left_out = Vec::new();
                for arc in &result.arcs {
                    let Some(tables) = &arc.aged else { continue };
                    let lines = verify::derate_misses(&cell.name, &arc.label, &arc.fresh, tables);
                    if !lines.is_empty() {
                        left_out.push(arc.label.clone());
                    }
                    for line in lines {
                        misses.push_str(&line);
                        misses.push('\n');
                    }
                }
                model.arcs.retain(|a| !left_out.contains(&format!("{}->{}", a.related_pin, a.pin)));
            }
            if model.arcs.is_empty() {
                format!("  /* {} is left out: every arc misses (build/misses/{}/{}.txt) */\n", cell.name, library, cell.name)
            } else {
                liberty::write_cell(&model)
            }
        }
        _ => liberty::write_cell(&result.fresh),
    };
    write(&cli.build.join("lib").join(&library).join(format!("{}.lib", cell.name)), &group)?;
    write(&cli.build.join("misses").join(&library).join(format!("{}.txt", cell.name)), &misses)?;
    write(&cli.build.join("tables").join(&library).join(format!("{}.tsv", cell.name)), &flow::table_rows(&result, &cell.name))?;
    let report = flow::report(&result, &cell.name, &library);
    write(&cli.build.join("report").join(&library).join(format!("{}.txt", cell.name)), &report)?;
    print!("{}{}", report, misses);
    Ok(())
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
    let mut points = Vec::new();
    for (index, arc) in cell.arc.iter().enumerate() {
        let (slews, loads) = setup.grid(&cell, index)?;
        let (slew, load) = check_point(&slews, &loads);
        points.push((arc.label(), slew, load));
        let pass = |deck: usize, offsets: Option<Vec<(String, f64)>>, what: &str| {
            let mut pass = flow::flop_pass(deck, &cell, index, slew, load, deck::max_step_ps(&cell, load), offsets);
            pass.label = format!("{} {} {} {} ps {} fF", cell.name, arc.label(), what, slew, load);
            pass
        };
        passes.push(pass(0, None, "fresh"));
        passes.push(pass(0, Some(offsets.clone()), "aged by gate offsets"));
        passes.push(pass(1, None, "fresh reference"));
        passes.push(pass(2, None, "aged by DELVTRAND"));
    }
    let outcome = setup.runner.run(&decks, &passes)?;

    let mut rows = Vec::new();
    let mut text = String::from("arc        edge  slew_ps  load_ff  derate_deck  derate_delvtrand  error\n");
    for (k, (label, slew, load)) in points.iter().enumerate() {
        let f = &outcome.figures[4 * k..4 * k + 4];
        for edge in Edge::BOTH {
            let deck_derate = f[1].edge(edge)?.delay_ps / f[0].edge(edge)?.delay_ps;
            let reference_derate = f[3].edge(edge)?.delay_ps / f[2].edge(edge)?.delay_ps;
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
    let result = flow::characterise(&setup, &cell, Some(&profile))?;
    for arc in &result.arcs {
        let aged = match &arc.aged {
            Some(a) => a,
            None => fail!("{} {}: no aged tables", cell.name, arc.label),
        };
        verify::zero_shift(&format!("{} {}", cell.name, arc.label), &arc.fresh, aged)?;
    }
    println!("zero-shift check passed: {} derate exactly 1 at every point of {} arcs", cell.name, result.arcs.len());
    Ok(())
}

fn invariant_command(profile_path: &Path, pending: &Path, dumps: &[PathBuf]) -> Result<()> {
    let profile = Profile::load(profile_path)?;
    if !(profile.pmos > 0.0 && profile.nmos > 0.0) {
        println!("derate invariant not applied: profile {} has a shift that is not positive", profile.name);
        return Ok(());
    }
    if dumps.is_empty() {
        fail!("derate invariant: no table dump given");
    }
    let keys: Vec<String> = verify::pending_rows(&read(pending)?)?.into_iter().map(|(k, _)| k).collect();
    let mut unlisted = Vec::new();
    let mut count = 0;
    for dump in dumps {
        let rows = verify::read_delay_rows(&read(dump)?)?;
        count += rows.len();
        let (label, least) = verify::least_derate(&rows)?;
        println!("{}: least derate {:.5} at {}", dump.display(), least, label);
        for row in rows.iter().filter(|r| !(r.derate() >= 1.0)) {
            let key = format!("misses:{}/{}/{}", row.cell, row.arc, profile.name);
            if !keys.contains(&key) {
                unlisted.push(format!("{}: derate {:.5} (no pending row {})", row.label(), row.derate(), key));
            }
        }
    }
    if !unlisted.is_empty() {
        fail!("derate invariant failed\n{}", unlisted.join("\n"));
    }
    println!("derate invariant passed over {} delay points", count);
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

fn bench_command(cli: &Cli, cell_path: &Path, corner: &str) -> Result<()> {
    let cell = CellDef::load(cell_path)?;
    let scratch = cli.build.join("bench");
    if scratch.exists() {
        fs::remove_dir_all(&scratch)?;
    }
    let mut setup = Setup::new(corner, &scratch, 1)?;
    let decks = vec![setup.characterisation_deck(&cell)?];
    let (slews, loads) = setup.grid(&cell, 0)?;
    let mut text = String::from("slew_ps  load_ff  seconds\n");
    let mut times = Vec::new();
    for k in 0..slews.len().min(loads.len()) {
        setup.runner.cache = scratch.join(format!("cache{}", k));
        let pass = flow::flop_pass(0, &cell, 0, slews[k], loads[k], deck::max_step_ps(&cell, loads[k]), None);
        let outcome = setup.runner.run(&decks, &[pass])?;
        let seconds: f64 = outcome.scripts.iter().map(|(s, _)| s).sum();
        times.push(seconds);
        let _ = writeln!(text, "{:>7} {:>8} {:>8.3}", slews[k], loads[k], seconds);
    }
    let mean = times.iter().sum::<f64>() / times.len() as f64;
    let worst = times.iter().cloned().fold(0.0, f64::max);
    let _ = writeln!(text, "mean {:.3} s, worst {:.3} s over {} passes on the grid diagonal, one ngspice process each", mean, worst, times.len());
    print!("{}", text);
    write(&cli.build.join("report").join(format!("bench_{}.txt", cell.name)), &text)
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Cell { cell, corner, profile } => cell_command(&cli, cell, corner, profile.as_ref()),
        Command::Merge { library, header_cell, corner, output, cells } => merge_command(library, header_cell, corner, output, cells, &cli.build),
        Command::Reference { cell, profile, output } => reference_command(cell, profile, output),
        Command::Bench { cell, corner } => bench_command(&cli, cell, corner),
        Command::Check { check } => match check {
            Check::GateOffset { cell, corner, profile } => gate_offset_command(&cli, cell, corner, profile),
            Check::ZeroShift { cell, corner, profile } => zero_shift_command(&cli, cell, corner, profile),
            Check::Invariant { profile, pending, dumps } => invariant_command(profile, pending, dumps),
            Check::Capacitance { cell, corner } => capacitance_command(&cli, cell, corner),
            Check::Histogram { csv, output } => histogram_command(csv, output),
            Check::Pending { pending } => read(pending).and_then(|t| verify::pending_rows(&t)).map(|rows| println!("{} open rows", rows.len())),
        },
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("cravel: {}", e);
            ExitCode::FAILURE
        }
    }
}
