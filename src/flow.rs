// ----------------------------------------------------------------------------
// flow.rs : characterisation of one cell at one corner
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use sha2::Digest;

use crate::cell::CellDef;
use crate::corner::{self, Corner};
use crate::deck::{self, Deck, OffsetSource, Pass, Stimulus};
use crate::fail;
use crate::measure::{self, Figures};
use crate::model::{ArcTables, CellModel, Direction, Edge, Error, Pin, Result, Storage, Table, TimingArc};
use crate::profile::Profile;
use crate::run::{Outcome, Runner};
use crate::{lef, liberty, netlist, reference, surrogate};

// ----------------------------------------------------------------------------
// Setup
// ----------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Setup {
    pub pdk_root: PathBuf,
    pub flow_home: PathBuf,
    pub corner: Corner,
    pub runner: Runner,
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|e| Error(format!("{}: {}", path.display(), e)))
}

fn env_path(name: &str) -> Result<PathBuf> {
    match std::env::var(name) {
        Ok(value) if !value.is_empty() => Ok(PathBuf::from(value)),
        _ => fail!("{} is not set", name),
    }
}

impl Setup {
    pub fn new(corner_name: &str, build: &Path, jobs: usize) -> Result<Setup> {
        let pdk_root = env_path("PDK_ROOT")?;
        let flow_home = env_path("FLOW_HOME")?;
        let corner = corner::by_name(corner_name)?;
        let osdi = pdk_root.join("asap7/models/osdi/bsimcmg.osdi");
        if !osdi.exists() {
            fail!("{} is missing", osdi.display());
        }
        Ok(Setup {
            pdk_root,
            flow_home,
            corner,
            runner: Runner { cache: build.join("cache"), runs: build.join("run"), jobs, osdi },
        })
    }

    pub fn model_card(&self) -> PathBuf {
        self.pdk_root.join("asap7/models/ngspice").join(self.corner.model_card)
    }

    pub fn liberty_path(&self, cell: &CellDef) -> PathBuf {
        let name = cell.liberty.replace("{corner}", self.corner.liberty_corner);
        self.flow_home.join("platforms/asap7/lib/NLDM").join(name)
    }

    pub fn subckts(&self, cell: &CellDef) -> Result<Vec<netlist::Subckt>> {
        let path = self.pdk_root.join("asap7/netlist").join(&cell.netlist);
        netlist::extract(&read(&path)?, &cell.name)
    }

    /// Simulator, OSDI file and model card, as they enter every deck hash.
    fn tool_identity(&self) -> Result<String> {
        let card = std::fs::read(self.model_card()).map_err(|e| Error(format!("{}: {}", self.model_card().display(), e)))?;
        Ok(format!(
            "{} card {}",
            crate::run::tool_identity(&self.runner.osdi)?,
            deck::hex(&sha2::Sha256::digest(&card))
        ))
    }

    /// Characterisation deck: the prepared netlist with its gate-offset sources.
    pub fn characterisation_deck(&self, cell: &CellDef) -> Result<Deck> {
        let prepared = netlist::prepare(&self.subckts(cell)?)?;
        let mut sources = Vec::new();
        for device in &prepared.devices {
            if !device.subckt.eq_ignore_ascii_case(&cell.name) {
                fail!("{}: device {} sits in {}, below the cell", cell.name, device.original, device.subckt);
            }
            sources.push(OffsetSource {
                path: format!("v.xdut.{}", device.source.to_lowercase()),
                polarity: device.polarity,
            });
        }
        Ok(Deck::new(
            "char",
            cell,
            &self.corner,
            prepared.text,
            &self.model_card().display().to_string(),
            sources,
            &self.tool_identity()?,
        ))
    }

    /// Reference deck: the DELVTRAND netlist of a profile, with no offsets.
    pub fn reference_deck(&self, cell: &CellDef, profile: &Profile) -> Result<Deck> {
        let text = reference::write_reference(&self.subckts(cell)?, profile)?;
        Ok(Deck::new(
            &format!("ref-{}", profile.name),
            cell,
            &self.corner,
            text,
            &self.model_card().display().to_string(),
            Vec::new(),
            &self.tool_identity()?,
        ))
    }

    /// Slew and load grid of an arc, from the platform Liberty index lines.
    pub fn grid(&self, cell: &CellDef, arc: usize) -> Result<(Vec<f64>, Vec<f64>)> {
        let arc = &cell.arc[arc];
        let text = read(&self.liberty_path(cell))?;
        liberty::read_index_lines(&text, &cell.name, &arc.pin, &arc.related_pin, "cell_rise")
    }
}

// ----------------------------------------------------------------------------
// Result of one cell
// ----------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct ArcResult {
    pub label: String,
    pub fresh: ArcTables,
    pub aged: Option<ArcTables>,
    pub aged_points: Vec<(usize, usize)>,
    /// Directly simulated aged figures at the aged points, by (edge, point).
    pub aged_direct: BTreeMap<(Edge, (usize, usize)), measure::EdgeFigures>,
}

#[derive(Debug, Clone)]
pub struct CellResult {
    pub fresh: CellModel,
    pub aged: Option<CellModel>,
    pub arcs: Vec<ArcResult>,
    pub passes: usize,
    pub simulated: usize,
    pub cached: usize,
    pub scripts: Vec<(f64, usize)>,
}

fn outcome_fold(total: &mut (usize, usize, Vec<(f64, usize)>), outcome: &Outcome) {
    total.0 += outcome.simulated;
    total.1 += outcome.cached;
    total.2.extend(outcome.scripts.iter().cloned());
}

// ----------------------------------------------------------------------------
// Characterisation
// ----------------------------------------------------------------------------

/// Timing pass of one flop arc at one slew, load and step.
pub fn flop_pass(deck: usize, cell: &CellDef, arc: usize, slew: f64, load: f64, step: f64, offsets: Option<Vec<(String, f64)>>) -> Pass {
    let state = if offsets.is_some() { "aged" } else { "fresh" };
    Pass {
        deck,
        label: format!("{} {} {} {} ps {} fF step {} ps", cell.name, cell.arc[arc].label(), state, slew, load, step),
        stimulus: Stimulus::Flop { arc, slew_ps: slew, load_ff: load },
        max_step_ps: step,
        offsets,
    }
}

/// Points run again at half the step: the four corners of the table and the
/// middle row and column, where the step first reaches its cap.
pub fn half_step_points(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    let mut points = surrogate::corner_points(slews, loads);
    for i in 0..slews {
        points.push((i, loads / 2));
    }
    for j in 0..loads {
        points.push((slews / 2, j));
    }
    let mut unique = Vec::new();
    for point in points {
        if !unique.contains(&point) {
            unique.push(point);
        }
    }
    unique
}

fn tables_from(figures: &[&Figures], slews: &[f64], loads: &[f64]) -> Result<ArcTables> {
    let mut tables = ArcTables {
        cell_rise: Table::filled(slews, loads, 0.0),
        cell_fall: Table::filled(slews, loads, 0.0),
        rise_transition: Table::filled(slews, loads, 0.0),
        fall_transition: Table::filled(slews, loads, 0.0),
    };
    for (i, _) in slews.iter().enumerate() {
        for (j, _) in loads.iter().enumerate() {
            let f = figures[i * loads.len() + j];
            let rise = f.edge(Edge::Rise)?;
            let fall = f.edge(Edge::Fall)?;
            tables.cell_rise.values[i][j] = rise.delay_ps;
            tables.cell_fall.values[i][j] = fall.delay_ps;
            tables.rise_transition.values[i][j] = rise.transition_ps;
            tables.fall_transition.values[i][j] = fall.transition_ps;
        }
    }
    Ok(tables)
}

/// Input capacitance of every input pin (rise, fall), the largest over
/// the pin's listed states.
pub fn capacitance_passes(cell: &CellDef, deck: usize) -> Vec<(String, Pass)> {
    let mut passes = Vec::new();
    for pin in cell.inputs() {
        let states = if pin.capacitance_states.is_empty() { vec![BTreeMap::new()] } else { pin.capacitance_states.clone() };
        for state in states {
            passes.push((
                pin.name.clone(),
                Pass {
                    deck,
                    label: format!("{} capacitance {} {:?}", cell.name, pin.name, state),
                    stimulus: Stimulus::Capacitance { pin: pin.name.clone(), state, slew_ps: deck::CAPACITANCE_SLEW_PS },
                    max_step_ps: 1.0,
                    offsets: None,
                },
            ));
        }
    }
    passes
}

pub fn characterise(setup: &Setup, cell: &CellDef, profile: Option<&Profile>) -> Result<CellResult> {
    let deck = setup.characterisation_deck(cell)?;
    let offsets = profile.map(|p| deck::ageing_state(&deck.sources, p));
    let decks = vec![deck];
    let mut total = (0usize, 0usize, Vec::new());
    let mut arcs = Vec::new();
    let mut timing_arcs = Vec::new();
    let mut aged_timing_arcs = Vec::new();
    let mut max_load: BTreeMap<String, f64> = BTreeMap::new();

    for (index, arc) in cell.arc.iter().enumerate() {
        let (slews, loads) = setup.grid(cell, index)?;

        // Fresh table and half-step points
        let mut passes = Vec::new();
        for &slew in &slews {
            for &load in &loads {
                passes.push(flop_pass(0, cell, index, slew, load, deck::max_step_ps(cell, load), None));
            }
        }
        let corners = surrogate::corner_points(slews.len(), loads.len());
        let checked = half_step_points(slews.len(), loads.len());
        for &(i, j) in &checked {
            passes.push(flop_pass(0, cell, index, slews[i], loads[j], deck::max_step_ps(cell, loads[j]) / 2.0, None));
        }

        // Aged points
        let aged_points = corners.clone();
        let half_count = checked.len();
        if let Some(offsets) = &offsets {
            for &(i, j) in &aged_points {
                passes.push(flop_pass(0, cell, index, slews[i], loads[j], deck::max_step_ps(cell, loads[j]), Some(offsets.clone())));
            }
        }

        let outcome = setup.runner.run(&decks, &passes)?;
        outcome_fold(&mut total, &outcome);
        let count = slews.len() * loads.len();
        let table_figures: Vec<&Figures> = outcome.figures[..count].iter().collect();
        let fresh = tables_from(&table_figures, &slews, &loads)?;

        // Half-step check
        for (k, &(i, j)) in checked.iter().enumerate() {
            let half = &outcome.figures[count + k];
            for edge in Edge::BOTH {
                let normal = outcome.figures[i * loads.len() + j].edge(edge)?;
                let finer = half.edge(edge)?;
                for (what, a, b) in [("delay", normal.delay_ps, finer.delay_ps), ("transition", normal.transition_ps, finer.transition_ps)] {
                    if !measure::half_step_agrees(a, b) {
                        fail!(
                            "{} {} {} {} at {} ps, {} fF: {:.3} ps at the normal step against {:.3} ps at half step",
                            cell.name, arc.label(), edge.name(), what, slews[i], loads[j], a, b
                        );
                    }
                }
            }
        }

        // Aged tables through the ratio surrogate
        let mut aged_direct = BTreeMap::new();
        let aged = if offsets.is_some() {
            let base = count + half_count;
            let mut by_table: BTreeMap<&str, Vec<((usize, usize), f64)>> = BTreeMap::new();
            for (k, &(i, j)) in aged_points.iter().enumerate() {
                let f = &outcome.figures[base + k];
                for edge in Edge::BOTH {
                    let e = f.edge(edge)?;
                    aged_direct.insert((edge, (i, j)), e);
                    let (delay_key, transition_key) = match edge {
                        Edge::Rise => ("cell_rise", "rise_transition"),
                        Edge::Fall => ("cell_fall", "fall_transition"),
                    };
                    by_table.entry(delay_key).or_default().push(((i, j), e.delay_ps));
                    by_table.entry(transition_key).or_default().push(((i, j), e.transition_ps));
                }
            }
            Some(ArcTables {
                cell_rise: surrogate::aged_table(&fresh.cell_rise, &by_table["cell_rise"])?,
                cell_fall: surrogate::aged_table(&fresh.cell_fall, &by_table["cell_fall"])?,
                rise_transition: surrogate::aged_table(&fresh.rise_transition, &by_table["rise_transition"])?,
                fall_transition: surrogate::aged_table(&fresh.fall_transition, &by_table["fall_transition"])?,
            })
        } else {
            None
        };

        let last = *loads.last().unwrap_or(&0.0);
        let entry = max_load.entry(arc.pin.clone()).or_insert(last);
        *entry = entry.max(last);
        let timing = |tables: &ArcTables| TimingArc {
            related_pin: arc.related_pin.clone(),
            pin: arc.pin.clone(),
            timing_type: arc.timing_type.clone(),
            timing_sense: arc.timing_sense.clone(),
            tables: tables.clone(),
        };
        timing_arcs.push(timing(&fresh));
        if let Some(tables) = &aged {
            aged_timing_arcs.push(timing(tables));
        }
        arcs.push(ArcResult { label: arc.label(), fresh, aged, aged_points, aged_direct });
    }

    // Input capacitance
    let cap_passes = capacitance_passes(cell, 0);
    let just: Vec<Pass> = cap_passes.iter().map(|(_, p)| p.clone()).collect();
    let outcome = setup.runner.run(&decks, &just)?;
    outcome_fold(&mut total, &outcome);
    let mut capacitance: BTreeMap<String, (f64, f64)> = BTreeMap::new();
    for ((pin, _), figures) in cap_passes.iter().zip(outcome.figures.iter()) {
        let (rise, fall) = figures.capacitance()?;
        let entry = capacitance.entry(pin.clone()).or_insert((rise, fall));
        entry.0 = entry.0.max(rise);
        entry.1 = entry.1.max(fall);
    }

    // Cell models
    let lef_path = setup.flow_home.join("platforms/asap7/lef").join(&cell.lef);
    let area = lef::read_area(&read(&lef_path)?, &cell.name)?;
    let pins: Vec<Pin> = cell
        .pin
        .iter()
        .map(|p| Pin {
            name: p.name.clone(),
            direction: cell.direction(&p.name).unwrap_or(Direction::Input),
            clock: p.clock,
            function: p.function.clone(),
            capacitance: capacitance.get(&p.name).cloned(),
            max_capacitance: max_load.get(&p.name).cloned(),
        })
        .collect();
    let storage = cell.storage.as_ref().map(|s| Storage {
        kind: s.kind.clone(),
        variables: (s.variables[0].clone(), s.variables[1].clone()),
        attributes: s.attributes.iter().map(|a| (a[0].clone(), a[1].clone())).collect(),
    });
    let model = |arcs: Vec<TimingArc>| CellModel {
        name: cell.name.clone(),
        area,
        pins: pins.clone(),
        storage: storage.clone(),
        arcs,
        attributes: Vec::new(),
    };
    let passes = total.0 + total.1;
    Ok(CellResult {
        fresh: model(timing_arcs),
        aged: if profile.is_some() { Some(model(aged_timing_arcs)) } else { None },
        arcs,
        passes,
        simulated: total.0,
        cached: total.1,
        scripts: total.2,
    })
}

// ----------------------------------------------------------------------------
// Table dump and report
// ----------------------------------------------------------------------------

/// One row per arc, edge, quantity, slew and load, with the fresh and aged
/// values and whether the aged value was simulated or predicted.
pub fn table_rows(result: &CellResult, cell: &str) -> String {
    let mut text = String::from("cell\tarc\tedge\tquantity\tslew_ps\tload_ff\tfresh_ps\taged_ps\taged_source\n");
    for arc in &result.arcs {
        for edge in Edge::BOTH {
            for (quantity, fresh, aged) in [
                ("delay", arc.fresh.delay(edge), arc.aged.as_ref().map(|a| a.delay(edge))),
                ("transition", arc.fresh.transition(edge), arc.aged.as_ref().map(|a| a.transition(edge))),
            ] {
                for (i, slew) in fresh.index_1.iter().enumerate() {
                    for (j, load) in fresh.index_2.iter().enumerate() {
                        let (aged_value, source) = match aged {
                            Some(t) => {
                                let direct = arc.aged_points.contains(&(i, j));
                                (format!("{:.6}", t.values[i][j]), if direct { "simulated" } else { "predicted" })
                            }
                            None => ("-".to_string(), "-"),
                        };
                        let _ = writeln!(
                            text,
                            "{}\t{}\t{}\t{}\t{}\t{}\t{:.6}\t{}\t{}",
                            cell, arc.label, edge.name(), quantity, slew, load, fresh.values[i][j], aged_value, source
                        );
                    }
                }
            }
        }
    }
    text
}

pub fn report(result: &CellResult, cell: &str, library: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "cell            {}", cell);
    let _ = writeln!(text, "library         {}", library);
    let _ = writeln!(text, "passes          {}", result.passes);
    let _ = writeln!(text, "simulated       {}", result.simulated);
    let _ = writeln!(text, "cached          {}", result.cached);
    if !result.scripts.is_empty() {
        let per_pass: Vec<f64> = result.scripts.iter().map(|(s, n)| s / *n as f64).collect();
        let total: f64 = result.scripts.iter().map(|(s, _)| s).sum();
        let count: usize = result.scripts.iter().map(|(_, n)| n).sum();
        let worst = per_pass.iter().cloned().fold(0.0, f64::max);
        let _ = writeln!(text, "seconds_mean    {:.3}", total / count as f64);
        let _ = writeln!(text, "seconds_worst   {:.3}  (worst script, per pass)", worst);
    }
    for arc in &result.arcs {
        if arc.aged.is_some() {
            let _ = writeln!(text, "aged_points     {} {}", arc.label, arc.aged_points.len());
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn half_step_points_cross_the_table() {
        let points = half_step_points(7, 7);
        assert_eq!(points.len(), 4 + 7 + 7 - 1);
        for point in [(0, 0), (0, 6), (6, 0), (6, 6), (2, 3), (3, 4), (3, 3)] {
            assert!(points.contains(&point), "{:?}", point);
        }
        assert!(!points.contains(&(1, 1)));
    }
}
