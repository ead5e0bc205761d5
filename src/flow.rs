// ----------------------------------------------------------------------------
// flow.rs : characterisation of one cell at one corner
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use sha2::Digest;

use crate::cell::CellDef;
use crate::corner::{self, Corner};
use crate::deck::{self, Deck, OffsetSource, Pass, Stimulus, WireLoad};
use crate::derate::{self, DerateRow};
use crate::fail;
use crate::measure::{self, Figures};
use crate::model::{ArcTables, CellModel, Direction, Edge, Error, Pin, Result, Storage, Table, TimingArc};
use crate::profile::Profile;
use crate::run::{Outcome, Runner};
use crate::surrogate::{ResidualPoint, WireRc};
use crate::screen;
use crate::verify::{self, Case, MeasuredAlpha, TableRead, UnseenPoint};
use crate::wire::WireModel;
use crate::{lef, liberty, netlist, reference, settle, surrogate};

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

    /// Bare-ladder deck: no netlist and no gate offsets.
    pub fn ladder_deck(&self, cell: &CellDef) -> Result<Deck> {
        Ok(Deck::new(
            "ladder",
            cell,
            &self.corner,
            String::new(),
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
// Points and passes
// ----------------------------------------------------------------------------

/// Aged wire lengths. The longest wire is one of them, because a residual
/// held past 100 um missed the derate bound on the 92.16 fF grid, and the
/// shorter one sits where the residual bends.
pub const AGED_WIRE_UM: [f64; 2] = [50.0, 200.0];

/// One simulated point of an arc: slew, load, wire length, state, step and
/// settle time.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Point {
    slew: u64,
    load: u64,
    length: u64,
    aged: bool,
    half: bool,
    long: bool,
}

impl Point {
    pub fn new(slew: f64, load: f64, length: f64, aged: bool) -> Point {
        Point { slew: slew.to_bits(), load: load.to_bits(), length: length.to_bits(), aged, half: false, long: false }
    }

    pub fn half_step(self) -> Point {
        Point { half: true, ..self }
    }

    pub fn long_settle(self) -> Point {
        Point { long: true, ..self }
    }

    pub fn slew(&self) -> f64 {
        f64::from_bits(self.slew)
    }

    pub fn load(&self) -> f64 {
        f64::from_bits(self.load)
    }

    pub fn length(&self) -> f64 {
        f64::from_bits(self.length)
    }
}

/// Wire load of one length, with its ladder sections.
pub fn wire_load(model: &WireModel, length_um: f64) -> WireLoad {
    if length_um == 0.0 {
        return WireLoad::NONE;
    }
    let (ohms, farads) = model.section(length_um);
    WireLoad {
        length_um,
        resistance_kohm: model.resistance_kohm(length_um),
        capacitance_ff: model.capacitance_ff(length_um),
        section_ohms: ohms,
        section_farads: farads,
    }
}

/// Timing passes of one arc at one slew, load, wire and step: one per side
/// state of a flop or clock-gate arc, one for both arcs of a latch.
pub fn timing_passes(deck: usize, cell: &CellDef, arc: usize, slew: f64, load: f64, wire: WireLoad, step: f64, offsets: Option<Vec<(String, f64)>>) -> Vec<Pass> {
    let state_name = if offsets.is_some() { "aged" } else { "fresh" };
    let definition = &cell.arc[arc];
    let label = |side: String| {
        format!(
            "{} {}{} {} {} ps {} fF {} um step {} ps",
            cell.name,
            definition.label(),
            side,
            state_name,
            slew,
            load,
            wire.length_um,
            step
        )
    };
    if definition.stimulus == "latch" {
        return vec![Pass {
            deck,
            label: label(String::new()),
            stimulus: Stimulus::Latch { slew_ps: slew, load_ff: load, wire },
            max_step_ps: step,
            settle: 1.0,
            offsets,
        }];
    }
    let states = definition.states();
    let several = states.len() > 1;
    let gate = definition.stimulus == "gate";
    states
        .into_iter()
        .map(|state| Pass {
            deck,
            label: label(if several { format!(" {:?}", state) } else { String::new() }),
            stimulus: if gate {
                Stimulus::Gate { slew_ps: slew, load_ff: load, wire, state }
            } else {
                Stimulus::Flop { arc, slew_ps: slew, load_ff: load, wire, state }
            },
            max_step_ps: step,
            settle: 1.0,
            offsets: offsets.clone(),
        })
        .collect()
}

/// Maximum step of a point's passes. A fixed step sets every time point, so
/// the half-step twin halves it and nothing else.
fn point_step(cell: &CellDef, point: &Point, wire: &WireLoad) -> f64 {
    let step = deck::max_step_ps(cell, point.load(), wire);
    if point.half {
        step / 2.0
    } else {
        step
    }
}

/// Settle multiple of a point's passes. The twin stretches every window
/// after its input ramp and keeps the step.
fn point_settle(point: &Point) -> f64 {
    if point.long {
        deck::SETTLE_TWIN
    } else {
        1.0
    }
}

/// Figures of one arc's edge over its passes: the slowest side state.
pub fn arc_edge(cell: &CellDef, arc: usize, figures: &[Figures], edge: Edge) -> Result<measure::EdgeFigures> {
    let role = cell.role(arc);
    let states = figures.iter().map(|f| f.edge(role, edge)).collect::<Result<Vec<_>>>()?;
    measure::slowest(&states)
}

/// Screening points of an arc with several side states: fresh at the
/// corners and the diagonal of the lumped grid and at the longest wire at
/// the smallest slew and the largest load, and aged at the corners.
pub fn screening_points(slews: &[f64], loads: &[f64], longest: f64, aged: bool) -> Vec<Point> {
    let corners = surrogate::corner_points(slews.len(), loads.len());
    let mut places = corners.clone();
    for k in 0..slews.len().min(loads.len()) {
        if !places.contains(&(k, k)) {
            places.push((k, k));
        }
    }
    let mut points: Vec<Point> = places.iter().map(|&(i, j)| Point::new(slews[i], loads[j], 0.0, false)).collect();
    if let (Some(&slew), Some(&load)) = (slews.first(), loads.last()) {
        if longest > 0.0 {
            points.push(Point::new(slew, load, longest, false));
        }
    }
    if aged {
        points.extend(corners.iter().map(|&(i, j)| Point::new(slews[i], loads[j], 0.0, true)));
    }
    points
}

/// Report lines of a screening, one per allowed side state.
fn screening_lines(states: &[BTreeMap<String, u8>], screening: &screen::Screening, labels: &[String]) -> Vec<String> {
    let mut lines = Vec::new();
    for (state, outcome) in states.iter().zip(&screening.states) {
        let status = match outcome.carried {
            Some(0) => format!("carried first, slowest at {} of {} screening figures", outcome.slowest_at, screening.figures),
            Some(_) => "carried".to_string(),
            None => "dropped".to_string(),
        };
        let excess = match outcome.excess {
            Some(e) => format!(", largest excess {:+.3} ps over the other carried states, {}", e.ps, labels[e.figure]),
            None => String::new(),
        };
        lines.push(format!("{:?} {}{}", state, status, excess));
    }
    lines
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

/// The first list of unseen points, per load grid: off the grid in both
/// axes, in the last interval, and inner grid points, by index, that no
/// escalation stage before the last takes. The last lumped stage ages the
/// point on the second load column, which the report then names as aged.
/// Wire points sit at 75, 150 and 200 um.
pub fn first_list(slews: &[f64], loads: &[f64]) -> Result<(Vec<(f64, f64)>, Vec<(f64, f64, f64)>)> {
    if slews.len() != 7 || loads.len() != 7 || slews[0] != 5.0 || slews[6] != 320.0 {
        fail!("no unseen points are listed for a grid of {} slews and {} loads", slews.len(), loads.len());
    }
    let (off, last) = match loads[6] {
        x if x == 46.08 => (4.1, 34.6),
        x if x == 92.16 => (8.1, 69.0),
        x => fail!("no unseen points are listed for the load grid ending at {} fF", x),
    };
    let lumped = vec![(14.0, off), (240.0, last), (slews[1], loads[1]), (slews[2], loads[2]), (slews[4], loads[4]), (slews[5], loads[2])];
    let mut wired = Vec::new();
    for length in [75.0, 150.0, 200.0] {
        for (slew, load) in [(14.0, off), (240.0, last), (slews[2], loads[2]), (slews[1], loads[6])] {
            wired.push((slew, load, length));
        }
    }

    // A middle slew whose wire and load reach past the last load index
    wired.push((56.0, last, 200.0));
    Ok((lumped, wired))
}

/// Points of the verification set, each with its group or case name. A
/// point aged at some stage is scored only while it is not aged.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct VerificationSet {
    pub lumped: Vec<(f64, f64, String)>,
    pub wired: Vec<(f64, f64, f64, String)>,
}

impl VerificationSet {
    fn add_lumped(&mut self, slew: f64, load: f64, group: &str) {
        if !self.lumped.iter().any(|(s, c, _)| *s == slew && *c == load) {
            self.lumped.push((slew, load, group.to_string()));
        }
    }

    fn add_wired(&mut self, slew: f64, load: f64, length: f64, group: &str) {
        if length == 0.0 {
            self.add_lumped(slew, load, group);
        } else if !self.wired.iter().any(|(s, c, l, _)| *s == slew && *c == load && *l == length) {
            self.wired.push((slew, load, length, group.to_string()));
        }
    }
}

/// Centre of an interval in log, to a thousandth.
fn log_centre(low: f64, high: f64) -> f64 {
    ((low * high).sqrt() * 1000.0).round() / 1000.0
}

/// Slews and loads of the wire group: the smallest and middle slew, on the
/// second and second-largest load index, between the rows that the wire
/// stages age.
fn wire_places(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let (n, m) = (slews.len(), loads.len());
    let mut places = Vec::new();
    for slew in [slews[0], slews[n / 2]] {
        for load in [loads[1], loads[m - 2]] {
            places.push((slew, load));
        }
    }
    places
}

/// Verification set of one slew and load grid and one wire grid, derived
/// from the index lines, with the named cases of the arc and the first
/// list. Groups:
///   centre  log centres of the slew and load intervals on both diagonals,
///           and every centre in the first or last load interval and in the
///           last slew interval
///   grid    every grid point of the table
///   wire    every wire length and the centre of every length interval, at
///           the smallest and middle slew, on the second and the
///           second-largest load index
pub fn verification_set(slews: &[f64], loads: &[f64], lengths: &[f64], cases: &[Case]) -> Result<VerificationSet> {
    let (n, m) = (slews.len(), loads.len());
    if n != m || n < 4 {
        fail!("the verification set needs a square grid of at least 4 x 4, not {} slews and {} loads", n, m);
    }
    if lengths.first() != Some(&0.0) || lengths.len() < 2 {
        fail!("the verification set needs a wire grid from 0 um, not {:?}", lengths);
    }
    let mut set = VerificationSet::default();

    // Named cases first, so that each keeps its name
    for case in cases {
        set.add_wired(case.slew_ps, case.load_ff, case.wire_um, &case.name);
    }

    let slew_centres: Vec<f64> = slews.windows(2).map(|w| log_centre(w[0], w[1])).collect();
    let load_centres: Vec<f64> = loads.windows(2).map(|w| log_centre(w[0], w[1])).collect();
    let last = n - 2;

    // Interval centres
    for i in 0..=last {
        set.add_lumped(slew_centres[i], load_centres[i], "centre");
        set.add_lumped(slew_centres[i], load_centres[last - i], "centre");
    }
    // The ratio bends in slew at the smallest loads, so the first load
    // interval is scored at every slew.
    for i in 0..=last {
        set.add_lumped(slew_centres[i], load_centres[0], "centre");
        set.add_lumped(slew_centres[i], load_centres[last], "centre");
        set.add_lumped(slew_centres[last], load_centres[i], "centre");
    }

    // Grid points, each scored while a stage does not age it
    for &slew in slews {
        for &load in loads {
            set.add_lumped(slew, load, "grid");
        }
    }

    // Wire
    let mut wire_lengths: Vec<f64> = Vec::new();
    for pair in lengths.windows(2) {
        wire_lengths.push((pair[0] + pair[1]) / 2.0);
        wire_lengths.push(pair[1]);
    }
    for &length in &wire_lengths {
        for (slew, load) in wire_places(slews, loads) {
            set.add_wired(slew, load, length, "wire");
        }
    }

    // Earlier points
    let (lumped, wired) = first_list(slews, loads)?;
    for (slew, load) in lumped {
        set.add_lumped(slew, load, "first");
    }
    for (slew, load, length) in wired {
        set.add_wired(slew, load, length, "first");
    }
    Ok(set)
}

// ----------------------------------------------------------------------------
// Simulation memo
// ----------------------------------------------------------------------------

/// Figures of every point run so far for one arc. Points asked for together
/// run as one batch, so the workers stay busy.
struct Memo<'a> {
    setup: &'a Setup,
    decks: &'a [Deck],
    cell: &'a CellDef,
    arc: usize,
    model: &'a WireModel,
    offsets: Option<Vec<(String, f64)>>,
    /// The one side state this memo runs, or every state at once
    state: Option<usize>,
    /// Rise and fall figures of each point, the slowest side state
    figures: BTreeMap<Point, [measure::EdgeFigures; 2]>,
    total: (usize, usize, Vec<(f64, usize)>),
}

impl<'a> Memo<'a> {
    /// One memo per side state, or a single one that runs every state.
    fn per_state(setup: &'a Setup, decks: &'a [Deck], cell: &'a CellDef, arc: usize, model: &'a WireModel, offsets: Option<Vec<(String, f64)>>, states: usize) -> Vec<Memo<'a>> {
        (0..states)
            .map(|state| Memo {
                setup,
                decks,
                cell,
                arc,
                model,
                offsets: offsets.clone(),
                state: (states > 1).then_some(state),
                figures: BTreeMap::new(),
                total: (0, 0, Vec::new()),
            })
            .collect()
    }

    fn passes(&self, point: &Point) -> Result<Vec<Pass>> {
        let wire = wire_load(self.model, point.length());
        let step = point_step(self.cell, point, &wire);
        let offsets = if point.aged {
            match &self.offsets {
                Some(o) => Some(o.clone()),
                None => fail!("{}: aged point asked for with no profile", self.cell.name),
            }
        } else {
            None
        };
        let mut passes = timing_passes(0, self.cell, self.arc, point.slew(), point.load(), wire, step, offsets);
        let settle = point_settle(point);
        if settle != 1.0 {
            for pass in passes.iter_mut() {
                pass.settle = settle;
                pass.label.push_str(&format!(" settle {}x", settle));
            }
        }
        if let Some(state) = self.state {
            if state >= passes.len() {
                fail!("{}: side state {} of arc {} does not exist", self.cell.name, state, self.cell.arc[self.arc].label());
            }
            passes = vec![passes.swap_remove(state)];
        }
        Ok(passes)
    }

    fn need(&mut self, points: &[Point]) -> Result<()> {
        need_together(std::slice::from_mut(self), points)
    }

    fn edge(&self, point: &Point, edge: Edge) -> Result<measure::EdgeFigures> {
        match self.figures.get(point) {
            Some([rise, fall]) => Ok(if edge == Edge::Rise { *rise } else { *fall }),
            None => fail!("{}: point {} ps, {} fF, {} um was never run", self.cell.name, point.slew(), point.load(), point.length()),
        }
    }
}

/// Runs the points that each memo lacks as one batch, so the side states of
/// an arc share the workers.
fn need_together(memos: &mut [Memo], points: &[Point]) -> Result<()> {
    let mut wanted: Vec<(usize, Point, usize)> = Vec::new();
    let mut passes = Vec::new();
    for (m, memo) in memos.iter().enumerate() {
        let mut own: Vec<Point> = Vec::new();
        for point in points {
            if !memo.figures.contains_key(point) && !own.contains(point) {
                own.push(*point);
            }
        }
        for point in own {
            let list = memo.passes(&point)?;
            wanted.push((m, point, list.len()));
            passes.extend(list);
        }
    }
    let Some(first) = memos.first() else {
        return Ok(());
    };
    if passes.is_empty() {
        return Ok(());
    }
    let outcome = first.setup.runner.run(first.decks, &passes)?;
    let mut start = 0;
    for (m, point, count) in wanted {
        let memo = &mut memos[m];
        let figures = &outcome.figures[start..start + count];
        let rise = arc_edge(memo.cell, memo.arc, figures, Edge::Rise)?;
        let fall = arc_edge(memo.cell, memo.arc, figures, Edge::Fall)?;
        memo.figures.insert(point, [rise, fall]);
        start += count;
    }
    outcome_fold(&mut memos[0].total, &outcome);
    Ok(())
}

// ----------------------------------------------------------------------------
// Result of one cell
// ----------------------------------------------------------------------------

/// Alpha of one edge and point, by its closed form and from the two paths.
#[derive(Debug, Clone, PartialEq)]
pub struct AlphaCheck {
    pub edge: Edge,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub wire_um: f64,
    pub closed: f64,
    pub from_paths: f64,
}

impl AlphaCheck {
    pub fn error(&self) -> f64 {
        ((self.closed - self.from_paths) / self.from_paths).abs()
    }
}

/// Point whose two alphas differ most; a point with no figure counts as worst.
pub fn worst_alpha(points: &[AlphaCheck]) -> Option<&AlphaCheck> {
    let key = |a: &AlphaCheck| if a.error().is_nan() { f64::INFINITY } else { a.error() };
    points.iter().max_by(|a, b| key(a).total_cmp(&key(b)))
}

#[derive(Debug, Clone)]
pub struct ArcResult {
    pub label: String,
    pub fresh: ArcTables,
    pub aged: Option<ArcTables>,
    /// Aged lumped points on the grid with its extra load column.
    pub aged_points: Vec<(usize, usize)>,
    /// Aged wire points as (slew index, load index, length).
    pub wire_points: Vec<(usize, usize, f64)>,
    /// Wire lengths of the derate table, the wire file's and any gained.
    pub table_lengths: Vec<f64>,
    /// Slews and loads of the derate table and the aged Liberty off the grid
    pub gained: GainedIndices,
    /// Fresh tables on the grid of `aged`, with the slews and loads that the
    /// aged Liberty gained; the fresh library keeps the grid of `fresh`.
    pub fresh_gained: ArcTables,
    /// Ratio of the aged points per edge, one entry per carried side state
    pub ratios: Vec<LumpedRatio>,
    pub derate: Vec<DerateRow>,
    pub unseen: Vec<UnseenPoint>,
    pub alpha: Vec<AlphaCheck>,
    pub measured_alpha: Vec<MeasuredAlpha>,
    /// Wire term alone at the wire-path point, by edge (ps).
    pub wire_terms: Vec<(Edge, f64)>,
    /// One line per escalation stage tried, with its worst unseen errors.
    pub stages: Vec<String>,
    /// Unseen points over a bound, by the prediction or by a table read.
    pub unseen_misses: Vec<String>,
    /// Every miss line; an arc with any is left out of the aged library.
    pub misses: Vec<String>,
    /// Measured alpha outside the reference's model, on a written arc
    pub invariants: Vec<String>,
    /// Largest fresh delay difference between the side states of the arc.
    pub state_spread: Option<String>,
    /// One line per side state that the arc allows, from its screening
    pub screening: Vec<String>,
    /// Driver resistances at the wire-path point, by two points and fitted
    pub drivers: Vec<String>,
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

fn memo_fold(total: &mut (usize, usize, Vec<(f64, usize)>), memo: &Memo) {
    total.0 += memo.total.0;
    total.1 += memo.total.1;
    total.2.extend(memo.total.2.iter().cloned());
}

// ----------------------------------------------------------------------------
// Characterisation
// ----------------------------------------------------------------------------

fn table_of(memo: &Memo, slews: &[f64], loads: &[f64], length: f64, aged: bool) -> Result<ArcTables> {
    let mut tables = ArcTables {
        cell_rise: Table::filled(slews, loads, 0.0),
        cell_fall: Table::filled(slews, loads, 0.0),
        rise_transition: Table::filled(slews, loads, 0.0),
        fall_transition: Table::filled(slews, loads, 0.0),
    };
    for (i, &slew) in slews.iter().enumerate() {
        for (j, &load) in loads.iter().enumerate() {
            let point = Point::new(slew, load, length, aged);
            let rise = memo.edge(&point, Edge::Rise)?;
            let fall = memo.edge(&point, Edge::Fall)?;
            tables.cell_rise.values[i][j] = rise.delay_ps;
            tables.cell_fall.values[i][j] = fall.delay_ps;
            tables.rise_transition.values[i][j] = rise.transition_ps;
            tables.fall_transition.values[i][j] = fall.transition_ps;
        }
    }
    Ok(tables)
}

fn half_step_check(memo: &Memo, cell: &CellDef, label: &str, points: &[Point]) -> Result<()> {
    for point in points {
        for edge in Edge::BOTH {
            let normal = memo.edge(point, edge)?;
            let finer = memo.edge(&point.half_step(), edge)?;
            for (what, a, b) in [("delay", normal.delay_ps, finer.delay_ps), ("transition", normal.transition_ps, finer.transition_ps)] {
                if !measure::half_step_agrees(a, b) {
                    fail!(
                        "{} {} {} {} at {} ps, {} fF, {} um: {:.3} ps at the normal step against {:.3} ps at half step",
                        cell.name, label, edge.name(), what, point.slew(), point.load(), point.length(), a, b
                    );
                }
            }
        }
    }
    Ok(())
}

fn delay(memo: &Memo, point: &Point, edge: Edge) -> Result<f64> {
    memo.edge(point, edge).map(|e| e.delay_ps)
}

/// Aged lumped tables on a grid, from the aged points' ratios.
fn aged_tables(fresh: &ArcTables, by_table: &AgedFigures) -> Result<ArcTables> {
    Ok(ArcTables {
        cell_rise: surrogate::aged_table(&fresh.cell_rise, &by_table["cell_rise"])?,
        cell_fall: surrogate::aged_table(&fresh.cell_fall, &by_table["cell_fall"])?,
        rise_transition: surrogate::aged_table(&fresh.rise_transition, &by_table["rise_transition"])?,
        fall_transition: surrogate::aged_table(&fresh.fall_transition, &by_table["fall_transition"])?,
    })
}

/// Aged values at the aged points, by Liberty table name
type AgedFigures = BTreeMap<&'static str, Vec<((usize, usize), f64)>>;

/// Aged delays and transitions at the aged points, by Liberty table name.
fn aged_figures(memo: &Memo, fresh: &ArcTables, points: &[(usize, usize)]) -> Result<AgedFigures> {
    let mut by_table = AgedFigures::new();
    for &(i, j) in points {
        let point = Point::new(fresh.cell_rise.index_1[i], fresh.cell_rise.index_2[j], 0.0, true);
        for edge in Edge::BOTH {
            let e = memo.edge(&point, edge)?;
            let (delay_key, transition_key) = match edge {
                Edge::Rise => ("cell_rise", "rise_transition"),
                Edge::Fall => ("cell_fall", "fall_transition"),
            };
            by_table.entry(delay_key).or_default().push(((i, j), e.delay_ps));
            by_table.entry(transition_key).or_default().push(((i, j), e.transition_ps));
        }
    }
    Ok(by_table)
}

/// Liberty table names of an edge, delay first.
fn table_names(edge: Edge) -> [&'static str; 2] {
    match edge {
        Edge::Rise => ["cell_rise", "rise_transition"],
        Edge::Fall => ["cell_fall", "fall_transition"],
    }
}

/// One fresh and one aged Liberty table on the given axes. Grid points are
/// taken from the method's own tables, and a gained point from its fresh
/// pass times the ratio of the aged points there.
#[allow(clippy::too_many_arguments)]
fn gained_table(memo: &Memo, fresh: &Table, aged: &Table, aged_values: &[((usize, usize), f64)], edge: Edge, transition: bool, slews: &[f64], loads: &[f64]) -> Result<(Table, Table)> {
    let mut fresh_out = Table::filled(slews, loads, 0.0);
    let mut aged_out = Table::filled(slews, loads, 0.0);
    for (i, &slew) in slews.iter().enumerate() {
        for (j, &load) in loads.iter().enumerate() {
            let place = (fresh.index_1.iter().position(|&s| s == slew), fresh.index_2.iter().position(|&c| c == load));
            let (f, a) = match place {
                (Some(row), Some(column)) => (fresh.values[row][column], aged.values[row][column]),
                _ => {
                    let figures = memo.edge(&Point::new(slew, load, 0.0, false), edge)?;
                    let f = if transition { figures.transition_ps } else { figures.delay_ps };
                    (f, f * surrogate::ratio_at(fresh, aged_values, slew, load)?)
                }
            };
            fresh_out.values[i][j] = f;
            aged_out.values[i][j] = a;
        }
    }
    Ok((fresh_out, aged_out))
}

/// Wire prediction of one edge at a slew, load and wire, before the
/// residual, with the driver values it read.
struct WireEstimate {
    prediction: surrogate::WirePrediction,
    fresh: surrogate::Driver,
    aged: surrogate::Driver,
    rc: WireRc,
}

fn wire_prediction(fresh_lumped: &Table, aged_lumped: &Table, fresh_ps: f64, slew: f64, load: f64, wire: &WireLoad) -> Result<WireEstimate> {
    let total = load + wire.capacitance_ff;
    let fresh = surrogate::driver(fresh_lumped, slew, total)?;
    let aged = surrogate::driver(aged_lumped, slew, total)?;
    let rc = WireRc { resistance_kohm: wire.resistance_kohm, capacitance_ff: wire.capacitance_ff };
    let prediction = surrogate::predict_wire(fresh_ps, &fresh, &aged, &rc, load)?;
    Ok(WireEstimate { prediction, fresh, aged, rc })
}

struct ArcPlan<'a> {
    cell: &'a CellDef,
    label: String,
    slews: Vec<f64>,
    loads: Vec<f64>,
    extended: Vec<f64>,
    /// Wire lengths of the fresh tables and the derate table
    lengths: Vec<f64>,
    /// Slews and loads of the derate table and the aged Liberty beyond the
    /// grid, which the aged method never ages
    gained: GainedIndices,
    set: VerificationSet,
}

/// Wire lengths that a derate table may gain beyond the wire file's grid.
pub const MAX_ADDED_LENGTHS: usize = 2;

/// Slews, and apart from them loads, that a derate table may gain beyond
/// the Liberty grid.
pub const MAX_ADDED_INDICES: usize = 2;

/// Characterises one cell. With `verification` the aged method is proven on
/// the verification set, with the named cases given. Without it, as for the
/// zero-shift check, the aged points stay at the first stage.
pub fn characterise(setup: &Setup, cell: &CellDef, model: &WireModel, profile: Option<&Profile>, verification: Option<&[Case]>) -> Result<CellResult> {
    let deck = setup.characterisation_deck(cell)?;
    let offsets = profile.map(|p| deck::ageing_state(&deck.sources, p));
    let decks = vec![deck];
    let mut total = (0usize, 0usize, Vec::new());
    let mut arcs = Vec::new();
    let mut timing_arcs = Vec::new();
    let mut aged_timing_arcs = Vec::new();
    let mut max_load: BTreeMap<String, f64> = BTreeMap::new();

    for length in AGED_WIRE_UM {
        if !model.lengths_um.contains(&length) {
            fail!("wire file {}: aged wire length {} um is not on its grid", model.name, length);
        }
    }

    for (index, arc) in cell.arc.iter().enumerate() {
        let (slews, loads) = setup.grid(cell, index)?;
        let last = *loads.last().unwrap_or(&0.0);
        let mut extended = loads.clone();
        extended.push(2.0 * last);
        let label = arc.label();
        let mut set = match verification {
            Some(cases) => {
                let own: Vec<Case> = cases.iter().filter(|c| c.cell == cell.name && c.arc == label).cloned().collect();
                verification_set(&slews, &loads, &model.lengths_um, &own)?
            }
            None => VerificationSet::default(),
        };

        // Each carried side state gets its own fresh table, aged points and
        // prediction, and the slowest state is taken only at the end, because
        // the slowest fresh state need not be the slowest aged one.
        let listed = if arc.stimulus == "latch" { vec![BTreeMap::new()] } else { arc.states() };
        let mut memos = Memo::per_state(setup, &decks, cell, index, model, offsets.clone(), listed.len());
        let mut carried_states = listed.clone();
        let mut screening_report = Vec::new();
        if listed.len() > 1 {
            let longest = model.lengths_um.iter().cloned().fold(0.0, f64::max);
            let points = screening_points(&slews, &loads, longest, profile.is_some());
            need_together(&mut memos, &points)?;
            let mut labels = Vec::new();
            for point in &points {
                for edge in Edge::BOTH {
                    let state = if point.aged { "aged" } else { "fresh" };
                    labels.push(format!("{} {} at {} ps, {} fF, {} um", state, edge.name(), point.slew(), point.load(), point.length()));
                }
            }
            let mut delays = Vec::new();
            for memo in &memos {
                let mut row = Vec::new();
                for point in &points {
                    for edge in Edge::BOTH {
                        row.push(delay(memo, point, edge)?);
                    }
                }
                delays.push(row);
            }
            let screening = screen::screen(&delays)?;
            screening_report = screening_lines(&listed, &screening, &labels);
            let mut kept: Vec<(usize, Memo)> = Vec::new();
            for (k, memo) in memos.into_iter().enumerate() {
                if screening.carried.contains(&k) {
                    kept.push((k, memo));
                } else {
                    memo_fold(&mut total, &memo);
                }
            }
            kept.sort_by_key(|(k, _)| screening.carried.iter().position(|c| c == k));
            carried_states = kept.iter().map(|(k, _)| listed[*k].clone()).collect();
            memos = kept.into_iter().map(|(_, memo)| memo).collect();
        }

        // A derate table whose read alone misses gains, at fresh passes, the
        // length between two lengths, or with no wire the slew or load at
        // the log centre of its interval, and the set gains the centres of
        // the two new intervals.
        let mut lengths = model.lengths_um.clone();
        let mut indices = GainedIndices::default();
        let mut notes = Vec::new();
        let result = loop {
            let plan = ArcPlan {
                cell,
                label: label.clone(),
                slews: slews.clone(),
                loads: loads.clone(),
                extended: extended.clone(),
                lengths: lengths.clone(),
                gained: indices.clone(),
                set: set.clone(),
            };
            let mut per_state = Vec::new();
            for memo in memos.iter_mut() {
                per_state.push(characterise_arc(&plan, memo, profile)?);
            }
            let mut result = if per_state.len() == 1 { per_state.remove(0) } else { merge_states(&plan, &carried_states, per_state, profile)? };
            result.screening = screening_report.clone();
            if profile.is_none() || verification.is_none() {
                break result;
            }
            read_tables(&mut result)?;
            if let Some((new_lengths, new_indices, next)) = plan_gains(&result, &lengths, model.lengths_um.len(), &indices)? {
                for gain in &new_lengths {
                    notes.push(format!("derate table gains {} um, because its read alone misses between {} and {} um", gain.length, gain.low, gain.high));
                    set.add_gained(&slews, &loads, gain);
                    lengths.push(gain.length);
                }
                lengths.sort_by(|a, b| a.total_cmp(b));
                for gain in &new_indices {
                    notes.push(gain.note());
                    set.add_gained_index(gain);
                }
                indices = next;
                continue;
            }
            list_read_misses(&mut result);
            result.stages.extend(notes);
            break result;
        };
        for memo in &memos {
            memo_fold(&mut total, memo);
        }

        let entry = max_load.entry(arc.pin.clone()).or_insert(last);
        *entry = entry.max(last);
        let timing = |tables: &ArcTables| TimingArc {
            related_pin: arc.related_pin.clone(),
            pin: arc.pin.clone(),
            timing_type: arc.timing_type.clone(),
            timing_sense: arc.timing_sense.clone(),
            when: arc.when.clone(),
            sdf_cond: arc.sdf_cond.clone(),
            template: liberty::delay_template_name(&result.fresh.cell_rise),
            tables: tables.clone(),
        };
        timing_arcs.push(timing(&result.fresh));
        if let Some(tables) = &result.aged {
            if result.misses.is_empty() {
                aged_timing_arcs.push(timing(tables));
            }
        }
        arcs.push(result);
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
            clock_gate: p.clock_gate.clone(),
            function: p.function.clone(),
            state_function: p.state_function.clone(),
            internal_node: (p.direction == "internal").then(|| p.name.clone()),
            capacitance: capacitance.get(&p.name).cloned(),
            max_capacitance: max_load.get(&p.name).cloned(),
        })
        .collect();
    let storage = cell.storage.as_ref().map(|s| Storage {
        kind: s.kind.clone(),
        variables: (s.variables[0].clone(), s.variables[1].clone()),
        attributes: s.attributes.iter().map(|a| (a[0].clone(), a[1].clone())).collect(),
    });
    let build = |arcs: Vec<TimingArc>| CellModel {
        name: cell.name.clone(),
        area,
        pins: pins.clone(),
        storage: storage.clone(),
        arcs,
        attributes: cell.clock_gating_integrated_cell.iter().map(|kind| ("clock_gating_integrated_cell".to_string(), kind.clone())).collect(),
    };
    let passes = total.0 + total.1;
    Ok(CellResult {
        fresh: build(timing_arcs),
        aged: if profile.is_some() { Some(build(aged_timing_arcs)) } else { None },
        arcs,
        passes,
        simulated: total.0,
        cached: total.1,
        scripts: total.2,
    })
}

fn characterise_arc(plan: &ArcPlan, memo: &mut Memo, profile: Option<&Profile>) -> Result<ArcResult> {
    let (slews, loads, extended) = (&plan.slews, &plan.loads, &plan.extended);
    let extra = loads.len();
    let aged = profile.is_some();

    // Fresh tables, half-step points and the first aged set
    let mut points = Vec::new();
    for &length in &plan.lengths {
        let columns = if length == 0.0 { extended.as_slice() } else { loads.as_slice() };
        for &slew in slews {
            for &load in columns {
                points.push(Point::new(slew, load, length, false));
            }
        }
    }
    let table_slews = with_gained(slews, &plan.gained.slews);
    let table_loads = with_gained(loads, &plan.gained.loads);
    for &length in &plan.lengths {
        for &slew in &table_slews {
            for &load in &table_loads {
                if !slews.contains(&slew) || !loads.contains(&load) {
                    points.push(Point::new(slew, load, length, false));
                }
            }
        }
    }
    let mut checked = Vec::new();
    for (i, j) in half_step_points(slews.len(), loads.len()) {
        checked.push(Point::new(slews[i], loads[j], 0.0, false));
    }
    for &length in plan.lengths.iter().filter(|&&l| l > 0.0) {
        for (i, j) in surrogate::corner_points(slews.len(), loads.len()) {
            checked.push(Point::new(slews[i], loads[j], length, false));
        }
    }
    points.extend(checked.iter().map(|p| p.half_step()));
    // The extra load column is aged at every slew that the last Liberty
    // column holds, so wire predictions past the last load never read a
    // ratio from the corners alone.
    let lumped_set = |stage: usize| -> Result<Vec<(usize, usize)>> {
        let mut set = surrogate::lumped_stage(slews.len(), loads.len(), stage)?;
        let rows: Vec<usize> = set.iter().filter(|&&(_, j)| j == extra - 1).map(|&(i, _)| i).collect();
        set.extend(rows.into_iter().map(|i| (i, extra)));
        Ok(set)
    };
    let wire_set = |stage: usize| -> Result<Vec<(usize, usize, f64)>> {
        let mut set = Vec::new();
        for (i, j) in surrogate::wire_stage(slews.len(), loads.len(), stage)? {
            for length in AGED_WIRE_UM {
                set.push((i, j, length));
            }
        }
        Ok(set)
    };
    if aged {
        for (i, j) in lumped_set(0)? {
            points.push(Point::new(slews[i], extended[j], 0.0, true));
        }
        for (i, j, length) in wire_set(0)? {
            points.push(Point::new(slews[i], loads[j], length, true));
        }
        for (slew, load, _) in &plan.set.lumped {
            points.push(Point::new(*slew, *load, 0.0, false));
            points.push(Point::new(*slew, *load, 0.0, true));
        }
        for (slew, load, length, _) in &plan.set.wired {
            points.push(Point::new(*slew, *load, *length, false));
            points.push(Point::new(*slew, *load, *length, true));
        }
    }
    let wire_path = Point::new(wire_path_slew(slews)?, loads[0], WIRE_PATH_UM, false);
    points.push(wire_path);
    memo.need(&points)?;
    half_step_check(memo, plan.cell, &plan.label, &checked)?;

    let fresh_extended = table_of(memo, slews, extended, 0.0, false)?;
    let fresh = table_of(memo, slews, loads, 0.0, false)?;
    let mut wire_terms = Vec::new();
    for edge in Edge::BOTH {
        let e = memo.edge(&wire_path, edge)?;
        wire_terms.push((edge, e.delay_ps - e.near_delay_ps));
    }

    let Some(profile) = profile else {
        return Ok(ArcResult {
            label: plan.label.clone(),
            fresh: fresh.clone(),
            aged: None,
            aged_points: Vec::new(),
            wire_points: Vec::new(),
            table_lengths: plan.lengths.clone(),
            gained: plan.gained.clone(),
            fresh_gained: fresh,
            ratios: Vec::new(),
            derate: Vec::new(),
            unseen: Vec::new(),
            alpha: Vec::new(),
            measured_alpha: Vec::new(),
            wire_terms,
            stages: Vec::new(),
            unseen_misses: Vec::new(),
            misses: Vec::new(),
            invariants: Vec::new(),
            state_spread: None,
            screening: Vec::new(),
            drivers: Vec::new(),
        });
    };
    // A point that the stage ages keeps its direct run as its prediction,
    // so the side states of an arc list the same points at any stage.
    let unseen_point = |slew: f64, load: f64, length: f64, group: &str, edge: Edge, fresh: f64, aged: f64, predicted: Option<f64>| UnseenPoint {
        cell: plan.cell.name.clone(),
        arc: plan.label.clone(),
        edge,
        slew_ps: slew,
        load_ff: load,
        wire_um: length,
        group: group.to_string(),
        aged: predicted.is_none(),
        fresh_ps: fresh,
        aged_ps: aged,
        predicted_ps: predicted.unwrap_or(aged),
        read: None,
    };
    let scored = |found: &[UnseenPoint]| -> Vec<UnseenPoint> { found.iter().filter(|p| !p.aged).cloned().collect() };

    // Lumped escalation, on the prediction at the lumped points that the
    // stage does not age
    let mut stages = Vec::new();
    let mut stage = 0;
    let (aged_points, aged_extended, mut unseen) = loop {
        let set = lumped_set(stage)?;
        let wanted: Vec<Point> = set.iter().map(|&(i, j)| Point::new(slews[i], extended[j], 0.0, true)).collect();
        memo.need(&wanted)?;
        let figures = aged_figures(memo, &fresh_extended, &set)?;
        let tables = aged_tables(&fresh_extended, &figures)?;
        let mut found = Vec::new();
        for (slew, load, group) in &plan.set.lumped {
            let aged_here = set.iter().any(|&(i, j)| slews[i] == *slew && extended[j] == *load);
            for edge in Edge::BOTH {
                let direct_fresh = delay(memo, &Point::new(*slew, *load, 0.0, false), edge)?;
                let direct_aged = delay(memo, &Point::new(*slew, *load, 0.0, true), edge)?;
                let predicted = if aged_here {
                    None
                } else {
                    Some(direct_fresh * surrogate::ratio_at(fresh_extended.delay(edge), &figures[table_names(edge)[0]], *slew, *load)?)
                };
                found.push(unseen_point(*slew, *load, 0.0, group, edge, direct_fresh, direct_aged, predicted));
            }
        }
        let missed = found.iter().any(|p| p.prediction_misses());
        stages.push(stage_line("lumped", stage, set.len(), &scored(&found)));
        if !missed || stage + 1 == surrogate::LUMPED_STAGES {
            break (set, tables, found);
        }
        stage += 1;
    };

    // Wire escalation, likewise at the wired points
    let mut stage = 0;
    let (wire_points, residual_points, wired) = loop {
        let set = wire_set(stage)?;
        let wanted: Vec<Point> = set.iter().map(|&(i, j, length)| Point::new(slews[i], loads[j], length, true)).collect();
        memo.need(&wanted)?;
        let mut residuals: BTreeMap<Edge, Vec<ResidualPoint>> = BTreeMap::new();
        for &(i, j, length) in &set {
            let wire = wire_load(memo.model, length);
            for edge in Edge::BOTH {
                let fresh_point = Point::new(slews[i], loads[j], length, false);
                let predicted = wire_prediction(fresh_extended.delay(edge), aged_extended.delay(edge), delay(memo, &fresh_point, edge)?, slews[i], loads[j], &wire)?;
                let direct = delay(memo, &Point::new(slews[i], loads[j], length, true), edge)?;
                residuals.entry(edge).or_default().push(ResidualPoint { slew: slews[i], load: loads[j], length, value: direct - predicted.prediction.aged_ps });
            }
        }
        let mut found = Vec::new();
        for (slew, load, length, group) in &plan.set.wired {
            let aged_here = set.iter().any(|&(i, j, l)| slews[i] == *slew && loads[j] == *load && l == *length);
            let wire = wire_load(memo.model, *length);
            for edge in Edge::BOTH {
                let direct_fresh = delay(memo, &Point::new(*slew, *load, *length, false), edge)?;
                let direct_aged = delay(memo, &Point::new(*slew, *load, *length, true), edge)?;
                let predicted = if aged_here {
                    None
                } else {
                    let estimate = wire_prediction(fresh_extended.delay(edge), aged_extended.delay(edge), direct_fresh, *slew, *load, &wire)?;
                    Some(estimate.prediction.aged_ps + surrogate::residual(&residuals[&edge], *slew, *load, *length)?)
                };
                found.push(unseen_point(*slew, *load, *length, group, edge, direct_fresh, direct_aged, predicted));
            }
        }
        let missed = found.iter().any(|p| p.prediction_misses());
        stages.push(stage_line("wire", stage, set.len(), &scored(&found)));
        if !missed || stage + 1 == surrogate::WIRE_STAGES {
            break (set, residuals, found);
        }
        stage += 1;
    };
    unseen.extend(wired);

    // Aged tables of the method on the Liberty grid
    let aged_liberty = ArcTables {
        cell_rise: narrow(&aged_extended.cell_rise, loads.len()),
        cell_fall: narrow(&aged_extended.cell_fall, loads.len()),
        rise_transition: narrow(&aged_extended.rise_transition, loads.len()),
        fall_transition: narrow(&aged_extended.fall_transition, loads.len()),
    };

    // Written tables, with the slews and loads that the Liberty gained
    let figures = aged_figures(memo, &fresh_extended, &aged_points)?;
    let liberty_slews = with_gained(slews, &plan.gained.liberty_slews);
    let liberty_loads = with_gained(loads, &plan.gained.liberty_loads);
    let mut written: BTreeMap<&str, (Table, Table)> = BTreeMap::new();
    for edge in Edge::BOTH {
        let [delay_name, transition_name] = table_names(edge);
        let delays = gained_table(memo, fresh_extended.delay(edge), aged_extended.delay(edge), &figures[delay_name], edge, false, &liberty_slews, &liberty_loads)?;
        let transitions = gained_table(memo, fresh_extended.transition(edge), aged_extended.transition(edge), &figures[transition_name], edge, true, &liberty_slews, &liberty_loads)?;
        written.insert(delay_name, delays);
        written.insert(transition_name, transitions);
    }
    let written_tables = |aged: bool| {
        let pick = |name: &str| if aged { written[name].1.clone() } else { written[name].0.clone() };
        ArcTables { cell_rise: pick("cell_rise"), cell_fall: pick("cell_fall"), rise_transition: pick("rise_transition"), fall_transition: pick("fall_transition") }
    };
    let ratios: Vec<LumpedRatio> = Edge::BOTH
        .into_iter()
        .map(|edge| LumpedRatio { edge, fresh: fresh_extended.delay(edge).clone(), aged: figures[table_names(edge)[0]].clone() })
        .collect();

    // Two-point and fitted drivers at the wire-path point
    let mut drivers = Vec::new();
    let path_wire = wire_load(memo.model, WIRE_PATH_UM);
    let path_load = wire_path.load() + path_wire.capacitance_ff;
    for edge in Edge::BOTH {
        let mut figures = Vec::new();
        for table in [fresh_extended.delay(edge), aged_extended.delay(edge)] {
            figures.push(surrogate::driver(table, wire_path.slew(), path_load)?.req_kohm);
            figures.push(surrogate::driver_fitted(table, wire_path.slew(), path_load)?.req_kohm);
        }
        drivers.push(format!(
            "{} at {} ps and {:.3} fF: Req {:.3} kohm by two loads and {:.3} fitted, Req' {:.3} and {:.3}",
            edge.name(), wire_path.slew(), path_load, figures[0], figures[1], figures[2], figures[3]
        ));
    }

    // Derate rows, alpha and its second derivation
    let mut derate = Vec::new();
    let mut alpha = Vec::new();
    let row = |edge: Edge, slew: f64, load: f64, wire_um: f64, fresh_ps: f64, aged_ps: f64, alpha: f64, simulated: bool| DerateRow {
        cell: plan.cell.name.clone(),
        arc: plan.label.clone(),
        edge,
        slew_ps: slew,
        load_ff: load,
        wire_um,
        fresh_ps,
        aged_ps,
        alpha,
        source: if simulated { "simulated" } else { "predicted" }.to_string(),
    };
    for edge in Edge::BOTH {
        for &slew in &table_slews {
            for &load in &table_loads {
                // A gained slew or load is aged as the points between aged
                // points are: fresh times the ratio, or with a wire the wire
                // prediction plus the residual.
                let place = slews.iter().position(|&s| s == slew).zip(loads.iter().position(|&c| c == load));
                let d = delay(memo, &Point::new(slew, load, 0.0, false), edge)?;
                let (aged_ps, simulated) = match place {
                    Some((i, j)) => (aged_liberty.delay(edge).values[i][j], aged_points.contains(&(i, j))),
                    None => (d * surrogate::ratio_at(fresh_extended.delay(edge), &figures[table_names(edge)[0]], slew, load)?, false),
                };
                derate.push(row(edge, slew, load, 0.0, d, aged_ps, 1.0, simulated));
                for &length in plan.lengths.iter().filter(|&&l| l > 0.0) {
                    let wire = wire_load(memo.model, length);
                    let d = delay(memo, &Point::new(slew, load, length, false), edge)?;
                    let estimate = wire_prediction(fresh_extended.delay(edge), aged_extended.delay(edge), d, slew, load, &wire)?;
                    let prediction = estimate.prediction;
                    let residual = surrogate::residual(&residual_points[&edge], slew, load, length)?;
                    let simulated = place.is_some_and(|(i, j)| wire_points.contains(&(i, j, length)));
                    derate.push(row(edge, slew, load, length, d, prediction.aged_ps + residual, prediction.alpha, simulated));
                    if profile.pmos > 0.0 || profile.nmos > 0.0 {
                        alpha.push(AlphaCheck {
                            edge,
                            slew_ps: slew,
                            load_ff: load,
                            wire_um: length,
                            closed: prediction.alpha,
                            from_paths: surrogate::alpha_from_paths(estimate.fresh.req_kohm, estimate.aged.req_kohm, &estimate.rc, load)?,
                        });
                    }
                }
            }
        }
    }

    // Measured alpha at every written length of the aged wire places
    let alpha_places = alpha_points(&wire_points, &plan.lengths);
    let wanted: Vec<Point> = alpha_places.iter().map(|&(i, j, length)| Point::new(slews[i], loads[j], length, true)).collect();
    memo.need(&wanted)?;
    let mut measured_alpha = Vec::new();
    for &(i, j, length) in &alpha_places {
        for edge in Edge::BOTH {
            let fresh_wire = delay(memo, &Point::new(slews[i], loads[j], length, false), edge)?;
            let aged_wire = delay(memo, &Point::new(slews[i], loads[j], length, true), edge)?;
            let lumped_point = Point::new(slews[i], loads[j], 0.0, true);
            let (fresh_logic, aged_logic) = if memo.figures.contains_key(&lumped_point) {
                (delay(memo, &Point::new(slews[i], loads[j], 0.0, false), edge)?, delay(memo, &lumped_point, edge)?)
            } else {
                (fresh.delay(edge).values[i][j], aged_liberty.delay(edge).values[i][j])
            };
            let measured = verify::measured_ratio(fresh_wire, aged_wire, fresh_logic, aged_logic).map_err(|e| {
                Error(format!("{} {} {} at {} ps, {} fF, {} um: {}", plan.cell.name, plan.label, edge.name(), slews[i], loads[j], length, e))
            })?;
            let row = derate.iter().find(|r| r.edge == edge && r.slew_ps == slews[i] && r.load_ff == loads[j] && r.wire_um == length);
            measured_alpha.push(MeasuredAlpha {
                edge,
                slew_ps: slews[i],
                load_ff: loads[j],
                wire_um: length,
                measured,
                logic_ps: aged_logic - fresh_logic,
                formula: row.map_or(f64::NAN, |r| r.alpha),
            });
        }
    }

    // Misses of the prediction; the reads of the written tables are scored
    // once the side states are merged. A measured alpha outside the
    // reference's model is listed apart and leaves the arc written.
    let positive = profile.pmos > 0.0 && profile.nmos > 0.0;
    let unseen_misses = verify::prediction_misses(&unseen);
    let mut misses = derate::invariant_misses(&derate, positive);
    let invariants = verify::alpha_departures(&plan.cell.name, &plan.label, profile, &measured_alpha);
    misses.extend(unseen_misses.iter().cloned());

    Ok(ArcResult {
        label: plan.label.clone(),
        fresh,
        aged: Some(written_tables(true)),
        aged_points,
        wire_points,
        table_lengths: plan.lengths.clone(),
        gained: plan.gained.clone(),
        fresh_gained: written_tables(false),
        ratios,
        derate,
        unseen,
        alpha,
        measured_alpha,
        wire_terms,
        stages,
        unseen_misses,
        misses,
        invariants,
        state_spread: None,
        screening: Vec::new(),
        drivers,
    })
}

/// Places and lengths of the measured alpha: every length of the derate
/// table's wire grid at each slew and load that the wire stages age, because
/// the ratio is largest at the shortest wire, which no stage ages.
pub fn alpha_points(wire_points: &[(usize, usize, f64)], lengths: &[f64]) -> Vec<(usize, usize, f64)> {
    let mut points = Vec::new();
    for &(i, j, _) in wire_points {
        for &length in lengths.iter().filter(|&&l| l > 0.0) {
            if !points.contains(&(i, j, length)) {
                points.push((i, j, length));
            }
        }
    }
    points
}

/// Reads the written tables at every unseen point of an arc: the derate
/// table trilinearly, and at no wire the fresh and aged Liberty tables.
fn read_tables(result: &mut ArcResult) -> Result<()> {
    let Some(aged) = &result.aged else {
        fail!("{}: no aged tables to read", result.label);
    };
    for point in result.unseen.iter_mut() {
        let derate = derate::lookup(&result.derate, &point.cell, &point.arc, point.edge, point.slew_ps, point.load_ff, point.wire_um)?;
        let liberty = if point.wire_um == 0.0 {
            let fresh = surrogate::lookup(result.fresh.delay(point.edge), point.slew_ps, point.load_ff)?;
            let aged = surrogate::lookup(aged.delay(point.edge), point.slew_ps, point.load_ff)?;
            Some((fresh, aged))
        } else {
            None
        };
        point.read = Some(TableRead { derate, liberty });
    }
    Ok(())
}

/// A wire length that the derate table gains, in the middle of the length
/// interval from `low` to `high`, and the slews and loads of the points
/// whose read alone missed there.
#[derive(Debug, Clone, PartialEq)]
pub struct Gain {
    pub length: f64,
    pub low: f64,
    pub high: f64,
    pub at: Vec<(f64, f64)>,
}

/// Lengths that the derate table gains: the middle of each length interval
/// that holds a wired point whose read alone misses.
pub fn gains(points: &[UnseenPoint], lengths: &[f64]) -> Vec<Gain> {
    let mut out: Vec<Gain> = Vec::new();
    for point in points.iter().filter(|p| p.wire_um > 0.0 && p.read_misses() && !p.prediction_misses()) {
        let Some(pair) = lengths.windows(2).find(|w| w[0] < point.wire_um && point.wire_um < w[1]) else {
            continue;
        };
        let length = (pair[0] + pair[1]) / 2.0;
        let place = (point.slew_ps, point.load_ff);
        match out.iter_mut().find(|g| g.length == length) {
            Some(gain) if gain.at.contains(&place) => {}
            Some(gain) => gain.at.push(place),
            None => out.push(Gain { length, low: pair[0], high: pair[1], at: vec![place] }),
        }
    }
    out.sort_by(|a, b| a.length.total_cmp(&b.length));
    out
}

impl VerificationSet {
    /// Points that prove the two intervals a gained length makes: their
    /// centres, at the slews and loads of the wire group and of the points
    /// whose read missed.
    pub fn add_gained(&mut self, slews: &[f64], loads: &[f64], gain: &Gain) {
        let mut places = wire_places(slews, loads);
        places.extend(gain.at.iter().cloned());
        for length in [(gain.low + gain.length) / 2.0, (gain.length + gain.high) / 2.0] {
            for &(slew, load) in &places {
                self.add_wired(slew, load, length, "gained");
            }
        }
    }

    /// Points that prove the two intervals a gained slew or load makes:
    /// their log centres, at the other coordinate of each point whose read
    /// missed, with no wire.
    pub fn add_gained_index(&mut self, gain: &IndexGain) {
        for &other in &gain.at {
            for centre in [log_centre(gain.low, gain.index), log_centre(gain.index, gain.high)] {
                match gain.axis {
                    Axis::Slew => self.add_lumped(centre, other, "gained"),
                    Axis::Load => self.add_lumped(other, centre, "gained"),
                }
            }
        }
    }
}

// ----------------------------------------------------------------------------
// Gained slews and loads
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Axis {
    Slew,
    Load,
}

impl Axis {
    pub fn name(self) -> &'static str {
        match self {
            Axis::Slew => "slew",
            Axis::Load => "load",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Axis::Slew => "ps",
            Axis::Load => "fF",
        }
    }
}

/// Slews and loads that an arc's derate table holds beyond the Liberty
/// grid, and those of them that its aged Liberty tables hold too. Each list
/// is sorted.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct GainedIndices {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub liberty_slews: Vec<f64>,
    pub liberty_loads: Vec<f64>,
}

impl GainedIndices {
    pub fn is_empty(&self) -> bool {
        self.slews.is_empty() && self.loads.is_empty()
    }

    /// The indices with the gains added, or None when an axis would hold
    /// more than `MAX_ADDED_INDICES`.
    pub fn with(&self, gains: &[IndexGain]) -> Option<GainedIndices> {
        let mut next = self.clone();
        for gain in gains {
            let (table, liberty) = match gain.axis {
                Axis::Slew => (&mut next.slews, &mut next.liberty_slews),
                Axis::Load => (&mut next.loads, &mut next.liberty_loads),
            };
            if !table.contains(&gain.index) {
                table.push(gain.index);
            }
            if gain.liberty && !liberty.contains(&gain.index) {
                liberty.push(gain.index);
            }
        }
        if next.slews.len() > MAX_ADDED_INDICES || next.loads.len() > MAX_ADDED_INDICES {
            return None;
        }
        for list in [&mut next.slews, &mut next.loads, &mut next.liberty_slews, &mut next.liberty_loads] {
            list.sort_by(|a, b| a.total_cmp(b));
        }
        Some(next)
    }
}

/// A grid axis with its gained indices, sorted.
fn with_gained(axis: &[f64], gained: &[f64]) -> Vec<f64> {
    let mut out = axis.to_vec();
    out.extend(gained.iter().filter(|x| !axis.contains(x)));
    out.sort_by(|a, b| a.total_cmp(b));
    out
}

/// Fresh lumped delays of one edge, on the grid with its extra load column,
/// and the aged delays at the aged points, from which the method's
/// aged-to-fresh ratio is read at any slew and load.
#[derive(Debug, Clone, PartialEq)]
pub struct LumpedRatio {
    pub edge: Edge,
    pub fresh: Table,
    pub aged: Vec<((usize, usize), f64)>,
}

impl LumpedRatio {
    pub fn at(&self, slew: f64, load: f64) -> Result<f64> {
        surrogate::ratio_at(&self.fresh, &self.aged, slew, load)
    }
}

/// Largest ratio of one edge over the carried side states.
fn ratio_of(ratios: &[LumpedRatio], edge: Edge, slew: f64, load: f64) -> Result<f64> {
    let mut largest: Option<f64> = None;
    for ratio in ratios.iter().filter(|r| r.edge == edge) {
        let value = ratio.at(slew, load)?;
        if !value.is_finite() {
            fail!("aged ratio of the {} edge at {} ps, {} fF is {}", edge.name(), slew, load, value);
        }
        largest = Some(largest.map_or(value, |l| l.max(value)));
    }
    match largest {
        Some(value) => Ok(value),
        None => fail!("no aged ratio of the {} edge to read at {} ps, {} fF", edge.name(), slew, load),
    }
}

/// A slew or load that the derate table gains at the log centre of the
/// interval from `low` to `high`, with the other coordinate of each point
/// whose read alone missed in it.
#[derive(Debug, Clone, PartialEq)]
pub struct IndexGain {
    pub axis: Axis,
    pub index: f64,
    pub low: f64,
    pub high: f64,
    pub at: Vec<f64>,
    /// The aged Liberty read missed at one of the points, so the aged
    /// Liberty gains the index too
    pub liberty: bool,
    /// The first point that missed, its read and the candidate reads
    pub reason: String,
}

impl IndexGain {
    /// Report line of the gain.
    pub fn note(&self) -> String {
        let liberty = if self.liberty { ", so the aged Liberty gains it too" } else { "" };
        format!(
            "derate table gains the {} {} {} between {} and {} {}, because a read with no wire misses alone at {}{}",
            self.axis.name(), self.index, self.axis.unit(), self.low, self.high, self.axis.unit(), self.reason, liberty
        )
    }
}

/// Interval of a sorted axis that holds x strictly inside it.
fn interval(axis: &[f64], x: f64) -> Option<(f64, f64)> {
    axis.windows(2).find(|w| w[0] < x && x < w[1]).map(|w| (w[0], w[1]))
}

/// Derate table read at L = 0 at one point, with a slew row or a load
/// column added that holds the method's ratio.
#[allow(clippy::too_many_arguments)]
fn read_with(slews: &[f64], loads: &[f64], plane: &[Vec<f64>], axis: Axis, index: f64, ratio: impl Fn(f64, f64) -> Result<f64>, slew: f64, load: f64) -> Result<f64> {
    let (mut slews, mut loads, mut values) = (slews.to_vec(), loads.to_vec(), plane.to_vec());
    match axis {
        Axis::Slew => {
            let at = slews.partition_point(|&s| s < index);
            let row = loads.iter().map(|&c| ratio(index, c)).collect::<Result<Vec<f64>>>()?;
            slews.insert(at, index);
            values.insert(at, row);
        }
        Axis::Load => {
            let at = loads.partition_point(|&c| c < index);
            for (row, &s) in values.iter_mut().zip(&slews) {
                row.insert(at, ratio(s, index)?);
            }
            loads.insert(at, index);
        }
    }
    surrogate::bilinear(&slews, &loads, &values, slew, load)
}

/// Slews and loads that the derate table gains for the points with no wire
/// whose read misses while their prediction meets its bounds. A point on a
/// slew of the table gains the load at the log centre of its load interval,
/// and a point on a load the slew. A point off both is read first with
/// each candidate. At L = 0 the new row or column holds exactly the
/// method's ratio there, so each candidate read is the read that the table
/// will give, and the axis whose read lies nearer the direct derate is
/// taken, the load on a tie. A point on both, or outside the table, gains
/// nothing.
pub fn index_gains(points: &[UnseenPoint], rows: &[DerateRow], ratios: &[LumpedRatio]) -> Result<Vec<IndexGain>> {
    let mut out: Vec<IndexGain> = Vec::new();
    for point in points.iter().filter(|p| p.wire_um == 0.0 && p.read.is_some() && p.read_misses() && !p.prediction_misses()) {
        let grid = derate::grid(rows, &point.cell, &point.arc, point.edge)?;
        let Some(plane) = grid.plane(0.0) else {
            fail!("derate table of {} {} has no rows at 0 um", point.cell, point.arc);
        };
        let (slew, load) = (point.slew_ps, point.load_ff);
        let direct = point.direct_derate();
        let read = derate::lookup(rows, &point.cell, &point.arc, point.edge, slew, load, 0.0)?;
        let ratio = |s: f64, c: f64| ratio_of(ratios, point.edge, s, c);
        let place = format!(
            "{} {} ps, {} fF: the derate table reads {:.5} against the direct {:.5} ({:+.5})",
            point.edge.name(), slew, load, read, direct, read - direct
        );
        let slew_interval = (!grid.slews.contains(&slew)).then(|| interval(&grid.slews, slew)).flatten();
        let load_interval = (!grid.loads.contains(&load)).then(|| interval(&grid.loads, load)).flatten();
        let (axis, (low, high), reason) = match (slew_interval, load_interval) {
            (Some(pair), None) if grid.loads.contains(&load) => (Axis::Slew, pair, place),
            (None, Some(pair)) if grid.slews.contains(&slew) => (Axis::Load, pair, place),
            (Some(slew_pair), Some(load_pair)) => {
                let by_slew = read_with(&grid.slews, &grid.loads, &plane, Axis::Slew, log_centre(slew_pair.0, slew_pair.1), ratio, slew, load)?;
                let by_load = read_with(&grid.slews, &grid.loads, &plane, Axis::Load, log_centre(load_pair.0, load_pair.1), ratio, slew, load)?;
                let reason = format!("{}, and would read {:.5} with the slew and {:.5} with the load", place, by_slew, by_load);
                if (by_slew - direct).abs() < (by_load - direct).abs() {
                    (Axis::Slew, slew_pair, reason)
                } else {
                    (Axis::Load, load_pair, reason)
                }
            }
            _ => continue,
        };
        let index = log_centre(low, high);
        if !(low < index && index < high) {
            continue;
        }
        let other = if axis == Axis::Slew { load } else { slew };
        let liberty = point.liberty_misses();
        let reason = match point.read.and_then(|r| r.liberty) {
            Some((fresh, aged)) if liberty => format!(
                "{}; the aged Liberty reads {:.3} ps against the direct {:.3} ps and a derate of {:.5} ({:+.5})",
                reason, aged, point.aged_ps, aged / fresh, aged / fresh - direct
            ),
            _ => reason,
        };
        match out.iter_mut().find(|g| g.axis == axis && g.index == index) {
            Some(gain) => {
                if !gain.at.contains(&other) {
                    gain.at.push(other);
                }
                gain.liberty |= liberty;
            }
            None => out.push(IndexGain { axis, index, low, high, at: vec![other], liberty, reason }),
        }
    }
    out.sort_by(|a, b| (a.axis as u8).cmp(&(b.axis as u8)).then(a.index.total_cmp(&b.index)));
    Ok(out)
}

/// Lists every read miss that no further gain can mend, so the arc is left
/// out.
fn list_read_misses(result: &mut ArcResult) {
    let read = verify::read_misses(&result.unseen);
    result.unseen_misses.extend(read.iter().cloned());
    result.misses.extend(read);
}

/// Lengths and indices that an arc gains once its tables are read, with
/// the indices that it then holds, or None when it gains nothing more:
/// no read alone misses, or a gain would pass its limit, and the arc's read
/// misses are then listed.
fn plan_gains(result: &ArcResult, lengths: &[f64], wire_grid: usize, gained: &GainedIndices) -> Result<Option<(Vec<Gain>, Vec<IndexGain>, GainedIndices)>> {
    let new_lengths = gains(&result.unseen, lengths);
    let new_indices = index_gains(&result.unseen, &result.derate, &result.ratios)?;
    if new_lengths.is_empty() && new_indices.is_empty() {
        return Ok(None);
    }
    if lengths.len() + new_lengths.len() > wire_grid + MAX_ADDED_LENGTHS {
        return Ok(None);
    }
    Ok(gained.with(&new_indices).map(|next| (new_lengths, new_indices, next)))
}

/// Per point and edge, the tables of the state with the largest delay, each
/// delay with its own transition.
fn slowest_tables(states: &[&ArcTables]) -> Result<ArcTables> {
    let Some(first) = states.first() else {
        fail!("no side state was characterised");
    };
    let mut out = (*first).clone();
    for edge in Edge::BOTH {
        let rows = first.delay(edge).index_1.len();
        let columns = first.delay(edge).index_2.len();
        for i in 0..rows {
            for j in 0..columns {
                let figures: Vec<measure::EdgeFigures> = states
                    .iter()
                    .map(|t| measure::EdgeFigures { delay_ps: t.delay(edge).values[i][j], transition_ps: t.transition(edge).values[i][j], near_delay_ps: 0.0 })
                    .collect();
                let worst = measure::slowest(&figures)?;
                let (delay, transition) = match edge {
                    Edge::Rise => (&mut out.cell_rise, &mut out.rise_transition),
                    Edge::Fall => (&mut out.cell_fall, &mut out.fall_transition),
                };
                delay.values[i][j] = worst.delay_ps;
                transition.values[i][j] = worst.transition_ps;
            }
        }
    }
    Ok(out)
}

/// Largest fresh delay difference between side states, as a report line.
fn state_spread(states: &[BTreeMap<String, u8>], results: &[ArcResult]) -> String {
    let mut worst = (0.0, String::new());
    for edge in Edge::BOTH {
        let table = results[0].fresh.delay(edge);
        for (i, &slew) in table.index_1.iter().enumerate() {
            for (j, &load) in table.index_2.iter().enumerate() {
                let delays: Vec<(f64, usize)> = results.iter().enumerate().map(|(k, r)| (r.fresh.delay(edge).values[i][j], k)).collect();
                let slow = delays.iter().cloned().fold((f64::MIN, 0), |a, b| if b.0 > a.0 { b } else { a });
                let fast = delays.iter().cloned().fold((f64::MAX, 0), |a, b| if b.0 < a.0 { b } else { a });
                let difference = slow.0 - fast.0;
                if difference > worst.0 || worst.1.is_empty() {
                    worst = (
                        difference,
                        format!(
                            "{:.3} ps ({:.2} %) on the {} edge at {} ps, {} fF: {:?} slower than {:?}",
                            difference, 100.0 * difference / fast.0, edge.name(), slew, load, states[slow.1], states[fast.1]
                        ),
                    );
                }
            }
        }
    }
    worst.1
}

/// One arc result from its side states: the slowest state's fresh and aged
/// tables, derate rows and unseen points, with every state's own misses.
fn merge_states(plan: &ArcPlan, states: &[BTreeMap<String, u8>], results: Vec<ArcResult>, profile: Option<&Profile>) -> Result<ArcResult> {
    let fresh = slowest_tables(&results.iter().map(|r| &r.fresh).collect::<Vec<_>>())?;
    let fresh_gained = slowest_tables(&results.iter().map(|r| &r.fresh_gained).collect::<Vec<_>>())?;
    let aged = match results.iter().map(|r| r.aged.as_ref()).collect::<Option<Vec<_>>>() {
        Some(tables) if profile.is_some() => Some(slowest_tables(&tables)?),
        _ => None,
    };
    let spread = state_spread(states, &results);
    let name = |k: usize| format!("{:?}", states[k]);

    // Derate rows: slowest fresh against slowest aged
    let mut derate = Vec::new();
    for (k, row) in results[0].derate.iter().enumerate() {
        let rows: Vec<&DerateRow> = results.iter().map(|r| &r.derate[k]).collect();
        if rows.iter().any(|r| r.edge != row.edge || r.slew_ps != row.slew_ps || r.load_ff != row.load_ff || r.wire_um != row.wire_um) {
            fail!("{} {}: derate rows of the side states are not in one order", plan.cell.name, plan.label);
        }
        let slow = rows.iter().max_by(|a, b| a.aged_ps.total_cmp(&b.aged_ps)).expect("at least one state");
        let mut merged = (*slow).clone();
        merged.fresh_ps = rows.iter().map(|r| r.fresh_ps).fold(f64::MIN, f64::max);
        if rows.iter().any(|r| r.source != "simulated") {
            merged.source = "predicted".to_string();
        }
        derate.push(merged);
    }

    // Unseen points: slowest direct fresh, aged and predicted delays
    if results.iter().any(|r| r.unseen.len() != results[0].unseen.len()) {
        fail!("{} {}: the side states list different numbers of unseen points", plan.cell.name, plan.label);
    }
    let mut unseen = Vec::new();
    for (k, point) in results[0].unseen.iter().enumerate() {
        let points: Vec<&UnseenPoint> = results.iter().map(|r| &r.unseen[k]).collect();
        if points.iter().any(|p| p.edge != point.edge || p.slew_ps != point.slew_ps || p.load_ff != point.load_ff || p.wire_um != point.wire_um) {
            fail!("{} {}: unseen points of the side states are not in one order", plan.cell.name, plan.label);
        }
        let mut merged = point.clone();
        merged.fresh_ps = points.iter().map(|p| p.fresh_ps).fold(f64::MIN, f64::max);
        merged.aged_ps = points.iter().map(|p| p.aged_ps).fold(f64::MIN, f64::max);
        merged.predicted_ps = points.iter().map(|p| p.predicted_ps).fold(f64::MIN, f64::max);
        merged.aged = points.iter().all(|p| p.aged);
        merged.read = None;
        unseen.push(merged);
    }

    // Misses of every state, then of the slowest state's prediction
    let mut unseen_misses = Vec::new();
    let mut misses = Vec::new();
    let mut invariants = Vec::new();
    for (k, result) in results.iter().enumerate() {
        unseen_misses.extend(result.unseen_misses.iter().map(|m| format!("{} in {}", m, name(k))));
        misses.extend(result.misses.iter().map(|m| format!("{} in {}", m, name(k))));
        invariants.extend(result.invariants.iter().map(|m| format!("{} in {}", m, name(k))));
    }
    if let Some(profile) = profile {
        let slowest_misses = verify::prediction_misses(&unseen);
        misses.extend(slowest_misses.iter().cloned());
        unseen_misses.extend(slowest_misses);
        misses.extend(derate::invariant_misses(&derate, profile.pmos > 0.0 && profile.nmos > 0.0));
    }

    let mut wire_terms = Vec::new();
    for edge in Edge::BOTH {
        let largest = results.iter().flat_map(|r| r.wire_terms.iter()).filter(|(e, _)| *e == edge).map(|(_, v)| *v).fold(f64::MIN, f64::max);
        wire_terms.push((edge, largest));
    }
    let mut stages = Vec::new();
    for (k, result) in results.iter().enumerate() {
        stages.extend(result.stages.iter().map(|line| format!("{}: {}", name(k), line)));
    }
    Ok(ArcResult {
        label: plan.label.clone(),
        fresh,
        aged,
        aged_points: results.iter().flat_map(|r| r.aged_points.iter().cloned()).collect(),
        wire_points: results.iter().flat_map(|r| r.wire_points.iter().cloned()).collect(),
        table_lengths: plan.lengths.clone(),
        gained: plan.gained.clone(),
        fresh_gained,
        ratios: results.iter().flat_map(|r| r.ratios.iter().cloned()).collect(),
        derate,
        unseen,
        alpha: results.iter().flat_map(|r| r.alpha.iter().cloned()).collect(),
        measured_alpha: results.iter().flat_map(|r| r.measured_alpha.iter().cloned()).collect(),
        wire_terms,
        stages,
        unseen_misses,
        misses,
        invariants,
        state_spread: Some(spread),
        screening: Vec::new(),
        drivers: results.iter().enumerate().flat_map(|(k, r)| r.drivers.iter().map(move |line| format!("{}: {}", name(k), line))).collect(),
    })
}

fn stage_line(kind: &str, stage: usize, count: usize, found: &[UnseenPoint]) -> String {
    let worst = found.iter().max_by(|a, b| a.derate_error().abs().total_cmp(&b.derate_error().abs()));
    let missed = found.iter().filter(|p| p.prediction_misses()).count();
    match worst {
        Some(p) => format!(
            "{} stage {}: {} aged points, {} of {} unseen points miss, worst derate error {:+.5} at {} {} ps, {} fF, {} um",
            kind, stage, count, missed, found.len(), p.derate_error(), p.edge.name(), p.slew_ps, p.load_ff, p.wire_um
        ),
        None => format!("{} stage {}: {} aged points, no unseen points", kind, stage, count),
    }
}

/// A table cut to its first `columns` load columns.
fn narrow(table: &Table, columns: usize) -> Table {
    Table {
        index_1: table.index_1.clone(),
        index_2: table.index_2[..columns].to_vec(),
        values: table.values.iter().map(|row| row[..columns].to_vec()).collect(),
    }
}

/// The wire-path check runs at 100 um, 20 ps and the smallest load.
pub const WIRE_PATH_UM: f64 = 100.0;

pub fn wire_path_slew(slews: &[f64]) -> Result<f64> {
    match slews.iter().find(|&&s| s == 20.0) {
        Some(&s) => Ok(s),
        None => fail!("slew grid has no 20 ps point for the wire-path check"),
    }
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
                    settle: 1.0,
                    offsets: None,
                },
            ));
        }
    }
    passes
}

// ----------------------------------------------------------------------------
// Settle-window check
// ----------------------------------------------------------------------------

/// Points of the settle-window check on one table: the corners and the middle.
pub fn settle_points(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    let mut points = surrogate::corner_points(slews, loads);
    points.push((slews / 2, loads / 2));
    points
}

/// Fresh runs of every arc and listed side state at the settle points of
/// the lumped table and of each wired one, at the normal settle time and at
/// twice it. Both arcs of a latch read the same passes.
pub fn settle_runs(setup: &Setup, cell: &CellDef, model: &WireModel) -> Result<settle::SettleRuns> {
    let decks = vec![setup.characterisation_deck(cell)?];
    let mut result = settle::SettleRuns::default();
    for (index, arc) in cell.arc.iter().enumerate() {
        let (slews, loads) = setup.grid(cell, index)?;
        let mut points = Vec::new();
        for &length in &model.lengths_um {
            for (i, j) in settle_points(slews.len(), loads.len()) {
                points.push(Point::new(slews[i], loads[j], length, false));
            }
        }
        let mut wanted = points.clone();
        wanted.extend(points.iter().map(|p| p.long_settle()));

        // One memo per listed state, or one for the single pass of a latch
        let listed = arc.states();
        let names: Vec<String> = if arc.stimulus == "latch" || listed.len() == 1 {
            vec![listed.iter().map(settle::state_name).collect::<Vec<_>>().join(" ")]
        } else {
            listed.iter().map(settle::state_name).collect()
        };
        let mut memos = Memo::per_state(setup, &decks, cell, index, model, None, names.len());
        need_together(&mut memos, &wanted)?;

        for (memo, name) in memos.iter().zip(&names) {
            result.simulated += memo.total.0;
            result.cached += memo.total.1;
            for point in &points {
                result.runs.push(settle::SettleRun {
                    arc: arc.label(),
                    state: name.clone(),
                    slew_ps: point.slew(),
                    load_ff: point.load(),
                    length_um: point.length(),
                    normal: memo.figures.get(point).copied(),
                    twin: memo.figures.get(&point.long_settle()).copied(),
                });
            }
        }
    }
    Ok(result)
}

// ----------------------------------------------------------------------------
// Table dump and report
// ----------------------------------------------------------------------------

/// One row per arc, edge, quantity, slew and load of the Liberty tables,
/// with the fresh and aged values and whether the aged value was simulated
/// or predicted.
pub fn table_rows(result: &CellResult, cell: &str) -> String {
    let mut text = String::from("cell\tarc\tedge\tquantity\tslew_ps\tload_ff\tfresh_ps\taged_ps\taged_source\n");
    for arc in &result.arcs {
        let grid = &arc.fresh;
        for edge in Edge::BOTH {
            for (quantity, fresh, aged) in [
                ("delay", arc.fresh_gained.delay(edge), arc.aged.as_ref().map(|a| a.delay(edge))),
                ("transition", arc.fresh_gained.transition(edge), arc.aged.as_ref().map(|a| a.transition(edge))),
            ] {
                for (i, slew) in fresh.index_1.iter().enumerate() {
                    for (j, load) in fresh.index_2.iter().enumerate() {
                        let (aged_value, source) = match aged {
                            Some(t) => {
                                let place = grid.cell_rise.index_1.iter().position(|s| s == slew).zip(grid.cell_rise.index_2.iter().position(|c| c == load));
                                let direct = place.is_some_and(|point| arc.aged_points.contains(&point));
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

pub fn report(result: &CellResult, cell: &str, library: &str, cases: &[Case], profile: Option<&str>) -> String {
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
        for (edge, term) in &arc.wire_terms {
            let _ = writeln!(text, "wire_term       {} {} {:.3} ps at {} um", arc.label, edge.name(), term, WIRE_PATH_UM);
        }
        for line in &arc.screening {
            let _ = writeln!(text, "side_state      {} {}", arc.label, line);
        }
        if let Some(spread) = &arc.state_spread {
            let _ = writeln!(text, "side_states     {} largest fresh difference {}", arc.label, spread);
        }
        if arc.aged.is_none() {
            continue;
        }
        let summed = if arc.state_spread.is_some() { ", summed over the side states" } else { "" };

        // Aged wired runs that the measured alpha adds beside the wire stages
        let (slews, loads) = (&arc.fresh.cell_rise.index_1, &arc.fresh.cell_rise.index_2);
        let mut alpha_runs: Vec<(f64, f64, f64)> = Vec::new();
        for m in &arc.measured_alpha {
            let staged = arc.wire_points.iter().any(|&(i, j, length)| slews[i] == m.slew_ps && loads[j] == m.load_ff && length == m.wire_um);
            if !staged && !alpha_runs.contains(&(m.slew_ps, m.load_ff, m.wire_um)) {
                alpha_runs.push((m.slew_ps, m.load_ff, m.wire_um));
            }
        }
        let _ = writeln!(
            text,
            "aged_points     {} {} lumped (with {} on the extra load column), {} wire, and {} wired for the measured alpha{}",
            arc.label,
            arc.aged_points.len(),
            arc.aged_points.iter().filter(|(_, j)| *j == loads.len()).count(),
            arc.wire_points.len(),
            alpha_runs.len(),
            summed
        );
        for line in &arc.stages {
            let _ = writeln!(text, "escalation      {} {}", arc.label, line);
        }
        for line in &arc.drivers {
            let _ = writeln!(text, "driver          {} {}", arc.label, line);
        }
        if let Some(worst) = worst_alpha(&arc.alpha) {
            let _ = writeln!(text, "alpha_check     {} worst {:.3e} at {} {} ps, {} fF, {} um", arc.label, worst.error(), worst.edge.name(), worst.slew_ps, worst.load_ff, worst.wire_um);
        }
        for m in &arc.measured_alpha {
            let measured = match m.measured {
                Some(value) => format!("{:.4} measured", value),
                None => format!("undefined, because the logic path slows by {:+.3} ps at the load alone, within the half-step tolerance", m.logic_ps),
            };
            let _ = writeln!(text, "alpha_measured  {} {} {} ps {} fF {} um: {}, {:.4} formula", arc.label, m.edge.name(), m.slew_ps, m.load_ff, m.wire_um, measured, m.formula);
        }
        for line in &arc.invariants {
            let _ = writeln!(text, "invariant       {}", line.trim_start_matches("invariant "));
        }
        let lengths: Vec<String> = arc.table_lengths.iter().map(|l| l.to_string()).collect();
        let _ = writeln!(text, "table_lengths   {} {} um", arc.label, lengths.join(" "));
        if !arc.gained.is_empty() {
            let list = |values: &[f64], unit: &str| match values {
                [] => "none".to_string(),
                _ => format!("{} {}", values.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(" "), unit),
            };
            let gained = &arc.gained;
            let _ = writeln!(
                text,
                "table_indices   {} gained by the derate table: slews {}, loads {}; by the aged Liberty: slews {}, loads {}",
                arc.label,
                list(&gained.slews, "ps"),
                list(&gained.loads, "fF"),
                list(&gained.liberty_slews, "ps"),
                list(&gained.liberty_loads, "fF")
            );
        }
        let scored: Vec<&UnseenPoint> = arc.unseen.iter().filter(|p| !p.aged).collect();
        let wired = scored.iter().filter(|p| p.wire_um > 0.0).count();
        let _ = writeln!(
            text,
            "unseen_points   {} {} with no wire and {} wired, each edge counted, beside {} aged points of the fit; {} miss the prediction and {} a read",
            arc.label,
            scored.len() - wired,
            wired,
            arc.unseen.len() - scored.len(),
            scored.iter().filter(|p| p.prediction_misses()).count(),
            scored.iter().filter(|p| p.read_misses()).count()
        );
        text.push_str(&verify::unseen_table(&arc.unseen));
        for case in cases.iter().filter(|c| c.cell == cell && c.arc == arc.label) {
            let point = arc.unseen.iter().find(|p| p.edge.name() == case.edge && p.slew_ps == case.slew_ps && p.load_ff == case.load_ff && p.wire_um == case.wire_um);
            let Some(p) = point else {
                let _ = writeln!(text, "case            {} {}: not in the verification set", arc.label, case.name);
                continue;
            };
            let result = match (p.aged, p.misses()) {
                (true, _) => "an aged point of the fit",
                (false, false) => "ok",
                (false, true) => "miss",
            };
            match case.direct_derate {
                Some(draw) if Some(case.profile.as_str()) == profile => {
                    let _ = writeln!(text, "case            {} {}: {}, direct derate {:.5} against {:.5} from the draw ({:+.5})", arc.label, case.name, result, p.direct_derate(), draw, p.direct_derate() - draw);
                }
                _ => {
                    let _ = writeln!(text, "case            {} {}: {}, direct derate {:.5}", arc.label, case.name, result, p.direct_derate());
                }
            }
        }
        for line in &arc.misses {
            let _ = writeln!(text, "miss            {}", line);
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

    const SLEWS: [f64; 7] = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
    const LOADS: [f64; 7] = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08];

    fn alpha_point(closed: f64) -> AlphaCheck {
        AlphaCheck { edge: Edge::Rise, slew_ps: 5.0, load_ff: 0.72, wire_um: 200.0, closed, from_paths: 0.5 }
    }

    #[test]
    fn worst_alpha_either_order() {
        let small = alpha_point(0.5 + 1e-14);
        let large = alpha_point(0.5 - 1e-13);
        assert_eq!(worst_alpha(&[small.clone(), large.clone()]), Some(&large));
        assert_eq!(worst_alpha(&[large.clone(), small.clone()]), Some(&large));
        let missing = alpha_point(f64::NAN);
        assert!(worst_alpha(&[large.clone(), missing.clone()]).unwrap().closed.is_nan());
        assert!(worst_alpha(&[missing, large]).unwrap().closed.is_nan());
        assert_eq!(worst_alpha(&[]), None);
    }

    #[test]
    fn first_list_is_never_aged_before_the_last_stage() {
        let doubled: Vec<f64> = LOADS.iter().map(|c| 2.0 * c).collect();
        let aged = surrogate::lumped_stage(7, 7, surrogate::LUMPED_STAGES - 2).unwrap();
        let last = surrogate::lumped_stage(7, 7, surrogate::LUMPED_STAGES - 1).unwrap();
        for loads in [LOADS.to_vec(), doubled] {
            let (lumped, wired) = first_list(&SLEWS, &loads).unwrap();
            assert_eq!((lumped.len(), wired.len()), (6, 13));
            for (slew, load) in &lumped {
                assert!(!aged.iter().any(|&(i, j)| SLEWS[i] == *slew && loads[j] == *load), "{} {}", slew, load);
            }
            let taken: Vec<&(f64, f64)> = lumped.iter().filter(|(slew, load)| last.iter().any(|&(i, j)| SLEWS[i] == *slew && loads[j] == *load)).collect();
            assert_eq!(taken, [&(SLEWS[1], loads[1])]);
            let wire_aged = surrogate::wire_stage(7, 7, surrogate::WIRE_STAGES - 1).unwrap();
            for (slew, load, length) in &wired {
                let on_aged = wire_aged.iter().any(|&(i, j)| SLEWS[i] == *slew && loads[j] == *load);
                assert!(!on_aged, "{} ps, {} fF, {} um", slew, load, length);
            }
            assert!(wired.contains(&(SLEWS[1], loads[6], 200.0)));
        }
        let (lumped, _) = first_list(&SLEWS, &LOADS).unwrap();
        assert!(lumped.contains(&(14.0, 4.1)) && lumped.contains(&(240.0, 34.6)));
    }

    #[test]
    fn first_list_follows_the_load_grid() {
        let doubled: Vec<f64> = LOADS.iter().map(|c| 2.0 * c).collect();
        let (lumped, _) = first_list(&SLEWS, &doubled).unwrap();
        assert!(lumped.contains(&(14.0, 8.1)) && lumped.contains(&(240.0, 69.0)));
        let other: Vec<f64> = LOADS.iter().map(|c| 3.0 * c).collect();
        assert!(first_list(&SLEWS, &other).is_err());
        assert!(first_list(&SLEWS[..6], &LOADS[..6]).is_err());
    }

    const LENGTHS: [f64; 5] = [0.0, 25.0, 50.0, 100.0, 200.0];

    fn case(name: &str, slew: f64, load: f64, wire: f64) -> Case {
        Case { name: name.into(), cell: "X".into(), arc: "D->Q".into(), edge: "rise".into(), slew_ps: slew, load_ff: load, wire_um: wire, direct_derate: None, profile: "eol_bti".into() }
    }

    /// Every interval of every axis holds a point of the set, on both load
    /// grids, and so does every grid point.
    #[test]
    fn verification_set_reaches_every_interval() {
        let doubled: Vec<f64> = LOADS.iter().map(|c| 2.0 * c).collect();
        for loads in [LOADS.to_vec(), doubled] {
            let set = verification_set(&SLEWS, &loads, &LENGTHS, &[]).unwrap();
            let inside = |axis: &[f64], k: usize, x: f64| axis[k] < x && x < axis[k + 1];
            for k in 0..6 {
                assert!(set.lumped.iter().any(|(s, _, g)| g == "centre" && inside(&SLEWS, k, *s)), "slew interval {}", k);
                assert!(set.lumped.iter().any(|(_, c, g)| g == "centre" && inside(&loads, k, *c)), "load interval {}", k);
                // the last interval of either axis with every interval of the other
                assert!(set.lumped.iter().any(|(s, c, _)| inside(&SLEWS, k, *s) && inside(&loads, 5, *c)), "last load interval with slew interval {}", k);
                assert!(set.lumped.iter().any(|(s, c, _)| inside(&SLEWS, 5, *s) && inside(&loads, k, *c)), "last slew interval with load interval {}", k);
                assert!(set.lumped.iter().any(|(s, c, g)| g == "centre" && inside(&SLEWS, k, *s) && inside(&loads, 0, *c)), "first load interval with slew interval {}", k);
            }
            for k in 0..4 {
                assert!(set.wired.iter().any(|(_, _, l, _)| inside(&LENGTHS, k, *l)), "length interval {}", k);
                assert!(set.wired.iter().any(|(_, _, l, _)| *l == LENGTHS[k + 1]), "length {}", LENGTHS[k + 1]);
            }
            for i in 0..7 {
                for j in 0..7 {
                    let listed = set.lumped.iter().any(|(s, c, g)| g == "grid" && *s == SLEWS[i] && *c == loads[j]);
                    assert!(listed, "grid point {} {}", i, j);
                }
            }

            // wire group: two slews, two loads between the aged load rows, eight lengths
            let wire: Vec<_> = set.wired.iter().filter(|(_, _, _, g)| g == "wire").collect();
            assert_eq!(wire.len(), 32);
            assert!(wire.iter().all(|(s, c, _, _)| (*s == 5.0 || *s == 40.0) && (*c == loads[1] || *c == loads[5])));
            assert!(wire.iter().any(|(_, _, l, _)| *l == 12.5) && wire.iter().any(|(_, _, l, _)| *l == 150.0));
            let aged_rows = surrogate::wire_stage(7, 7, surrogate::WIRE_STAGES - 1).unwrap();
            assert!(!wire.iter().any(|(s, c, _, _)| aged_rows.iter().any(|&(i, j)| SLEWS[i] == *s && loads[j] == *c)));

            // the first list is kept whole
            let (lumped, wired) = first_list(&SLEWS, &loads).unwrap();
            assert!(lumped.iter().all(|(s, c)| set.lumped.iter().any(|(a, b, _)| a == s && b == c)));
            assert!(wired.iter().all(|(s, c, l)| set.wired.iter().any(|(a, b, d, _)| a == s && b == c && d == l)));
        }
        let set = verification_set(&SLEWS, &LOADS, &LENGTHS, &[]).unwrap();
        assert!(set.lumped.iter().any(|(s, c, _)| *s == 7.071 && *c == 1.018));
        assert!(set.lumped.iter().any(|(s, c, _)| *s == 226.274 && *c == 1.018));
        assert!(set.lumped.iter().any(|(s, c, _)| *s == 28.284 && *c == 1.018));
    }

    #[test]
    fn measured_alpha_at_every_written_length_of_each_aged_place() {
        let aged = [(0, 0, 50.0), (0, 0, 200.0), (0, 3, 50.0), (0, 3, 200.0)];
        let points = alpha_points(&aged, &[0.0, 25.0, 50.0, 100.0, 150.0, 200.0]);
        assert_eq!(points.len(), 10);
        for length in [25.0, 50.0, 100.0, 150.0, 200.0] {
            assert!(points.contains(&(0, 0, length)) && points.contains(&(0, 3, length)), "{} um", length);
        }
        assert!(!points.iter().any(|&(_, _, l)| l == 0.0));
        assert_eq!(alpha_points(&[(6, 6, 200.0), (6, 6, 50.0)], &LENGTHS), vec![(6, 6, 25.0), (6, 6, 50.0), (6, 6, 100.0), (6, 6, 200.0)]);
        assert!(alpha_points(&[], &LENGTHS).is_empty());
    }

    #[test]
    fn verification_set_keeps_cases_by_name() {
        let cases = [case("on_wire_group", 5.0, 23.04, 25.0), case("lumped", 80.0, 46.08, 0.0), case("off", 9.03, 26.86, 53.5)];
        let set = verification_set(&SLEWS, &LOADS, &LENGTHS, &cases).unwrap();
        assert!(set.wired.contains(&(5.0, 23.04, 25.0, "on_wire_group".to_string())));
        assert!(set.lumped.contains(&(80.0, 46.08, "lumped".to_string())));
        assert!(set.wired.contains(&(9.03, 26.86, 53.5, "off".to_string())));
        let once = set.wired.iter().filter(|(s, c, l, _)| *s == 5.0 && *c == 23.04 && *l == 25.0).count();
        assert_eq!(once, 1);
    }

    #[test]
    fn verification_set_refuses_other_grids() {
        assert!(verification_set(&SLEWS, &LOADS[..6], &LENGTHS, &[]).is_err());
        assert!(verification_set(&SLEWS[..3], &LOADS[..3], &LENGTHS, &[]).is_err());
        assert!(verification_set(&SLEWS, &LOADS, &[25.0, 50.0], &[]).is_err());
        assert!(verification_set(&SLEWS, &LOADS, &[0.0], &[]).is_err());
    }

    fn read_point(wire: f64, predicted: f64, table: f64) -> UnseenPoint {
        UnseenPoint {
            cell: "X".into(),
            arc: "D->Q".into(),
            edge: Edge::Rise,
            slew_ps: 20.0,
            load_ff: 46.08,
            wire_um: wire,
            group: "wire".into(),
            aged: false,
            fresh_ps: 100.0,
            aged_ps: 110.0,
            predicted_ps: predicted,
            read: Some(TableRead { derate: table, liberty: None }),
        }
    }

    /// A read miss alone between two lengths adds the middle length; a
    /// prediction miss, a read miss on a length and a read that passes add none.
    #[test]
    fn lengths_gained_only_for_read_misses_between_lengths() {
        let lengths = LENGTHS.to_vec();
        let gained = |points: &[UnseenPoint]| gains(points, &lengths).iter().map(|g| g.length).collect::<Vec<f64>>();
        assert_eq!(gained(&[read_point(12.5, 110.0, 1.115)]), vec![12.5]);
        assert_eq!(gained(&[read_point(53.5, 110.0, 1.085), read_point(60.0, 110.0, 1.115)]), vec![75.0]);
        assert_eq!(gained(&[read_point(150.0, 110.0, 1.115), read_point(12.5, 110.0, 1.115)]), vec![12.5, 150.0]);
        assert!(gained(&[read_point(12.5, 112.0, 1.115)]).is_empty());
        assert!(gained(&[read_point(25.0, 110.0, 1.115)]).is_empty());
        assert!(gained(&[read_point(12.5, 110.0, 1.105)]).is_empty());
        let lumped = UnseenPoint { read: Some(TableRead { derate: 1.115, liberty: Some((100.0, 110.0)) }), ..read_point(0.0, 110.0, 1.115) };
        assert!(gained(&[lumped]).is_empty());

        // one gain per interval, with every place whose read missed in it
        let mut other = read_point(140.0, 110.0, 1.115);
        other.slew_ps = 80.0;
        let list = gains(&[read_point(125.0, 110.0, 1.115), other, read_point(175.0, 110.0, 1.115)], &lengths);
        assert_eq!(list, vec![Gain { length: 150.0, low: 100.0, high: 200.0, at: vec![(20.0, 46.08), (80.0, 46.08)] }]);
    }

    /// A gained length splits its interval in two, and the set gains a point
    /// in each half at the wire group's places and at the missed ones.
    #[test]
    fn gained_length_keeps_every_interval_in_the_set() {
        let mut set = verification_set(&SLEWS, &LOADS, &LENGTHS, &[]).unwrap();
        let gain = Gain { length: 150.0, low: 100.0, high: 200.0, at: vec![(10.0, 46.08)] };
        set.add_gained(&SLEWS, &LOADS, &gain);
        let mut lengths = LENGTHS.to_vec();
        lengths.push(150.0);
        lengths.sort_by(|a, b| a.total_cmp(b));
        for pair in lengths.windows(2) {
            assert!(set.wired.iter().any(|(_, _, l, _)| pair[0] < *l && *l < pair[1]), "{:?}", pair);
        }
        for length in [125.0, 175.0] {
            assert!(set.wired.contains(&(10.0, 46.08, length, "gained".to_string())));
            assert!(set.wired.contains(&(5.0, LOADS[1], length, "gained".to_string())));
            assert!(set.wired.contains(&(40.0, LOADS[5], length, "gained".to_string())));
        }
        assert_eq!(set.wired.iter().filter(|(_, _, _, g)| g == "gained").count(), 10);
    }

    const GAIN_SLEWS: [f64; 3] = [10.0, 20.0, 40.0];
    const GAIN_LOADS: [f64; 3] = [1.0, 2.0, 4.0];

    /// Ratio of four aged corners, bilinear in log slew and log load. The
    /// ratios at (10 ps, 1 fF), (10 ps, 4 fF), (40 ps, 1 fF) and
    /// (40 ps, 4 fF) are given, and no two fresh delays are equal.
    fn corner_ratio(corners: [f64; 4]) -> LumpedRatio {
        let fresh = Table { index_1: GAIN_SLEWS.to_vec(), index_2: GAIN_LOADS.to_vec(), values: vec![vec![20.0, 24.0, 31.0], vec![23.0, 27.5, 35.0], vec![29.0, 34.0, 43.0]] };
        let aged = [(0, 0), (0, 2), (2, 0), (2, 2)].into_iter().zip(corners).map(|((i, j), r)| ((i, j), fresh.values[i][j] * r)).collect();
        LumpedRatio { edge: Edge::Fall, fresh, aged }
    }

    /// Ratio whose change along load is the larger
    fn by_load() -> LumpedRatio {
        corner_ratio([1.10, 1.30, 1.16, 1.44])
    }

    /// Ratio whose change along slew is the larger
    fn by_slew() -> LumpedRatio {
        corner_ratio([1.10, 1.16, 1.30, 1.44])
    }

    #[test]
    fn largest_ratio_over_the_side_states_in_both_orders() {
        let (low, high) = (by_load(), by_slew());
        let slower = high.at(20.0, 1.414).unwrap();
        assert!(slower > low.at(20.0, 1.414).unwrap());
        assert_eq!(ratio_of(&[low.clone(), high.clone()], Edge::Fall, 20.0, 1.414).unwrap(), slower);
        assert_eq!(ratio_of(&[high, low.clone()], Edge::Fall, 20.0, 1.414).unwrap(), slower);
        assert!(ratio_of(&[low.clone()], Edge::Rise, 20.0, 1.414).is_err());
        let mut broken = low.clone();
        broken.aged[0].1 = f64::NAN;
        assert!(ratio_of(&[low, broken], Edge::Fall, 20.0, 1.414).is_err());
    }

    /// Derate rows at 0 and 100 um on the given axes, holding the ratio at
    /// L = 0 as the method writes it.
    fn ratio_rows(ratio: &LumpedRatio, slews: &[f64], loads: &[f64]) -> Vec<DerateRow> {
        let mut rows = Vec::new();
        for &slew in slews {
            for &load in loads {
                for (wire_um, share) in [(0.0, 1.0), (100.0, 0.97)] {
                    rows.push(DerateRow {
                        cell: "X".into(),
                        arc: "CLK->QN".into(),
                        edge: Edge::Fall,
                        slew_ps: slew,
                        load_ff: load,
                        wire_um,
                        fresh_ps: 50.0,
                        aged_ps: 50.0 * ratio.at(slew, load).unwrap() * share,
                        alpha: share,
                        source: "predicted".into(),
                    });
                }
            }
        }
        rows
    }

    /// A point with no wire whose direct derate lies `offset` above the
    /// method's ratio there, with the derate table read from the rows and
    /// an exact Liberty read.
    fn gain_point(ratio: &LumpedRatio, rows: &[DerateRow], slew: f64, load: f64, offset: f64) -> UnseenPoint {
        let predicted = ratio.at(slew, load).unwrap();
        let derate = derate::lookup(rows, "X", "CLK->QN", Edge::Fall, slew, load, 0.0).unwrap();
        let direct = predicted + offset;
        UnseenPoint {
            cell: "X".into(),
            arc: "CLK->QN".into(),
            edge: Edge::Fall,
            slew_ps: slew,
            load_ff: load,
            wire_um: 0.0,
            group: "centre".into(),
            aged: false,
            fresh_ps: 50.0,
            aged_ps: 50.0 * direct,
            predicted_ps: 50.0 * predicted,
            read: Some(TableRead { derate, liberty: Some((50.0, 50.0 * direct)) }),
        }
    }

    fn missed_alone(point: &UnseenPoint) -> bool {
        point.read_misses() && !point.prediction_misses()
    }

    /// On a grid slew only a load can mend the read, and on a grid load
    /// only a slew. Two points in one interval make one gain.
    #[test]
    fn read_miss_with_no_wire_gains_the_other_axis() {
        let ratio = by_load();
        let rows = ratio_rows(&ratio, &GAIN_SLEWS, &GAIN_LOADS);
        let point = gain_point(&ratio, &rows, 20.0, 1.414, 0.004);
        assert!(missed_alone(&point), "{:?}", point.table_error());
        let mut other = gain_point(&ratio, &rows, 40.0, 1.414, 0.004);
        other.read = Some(TableRead { derate: other.direct_derate() + 0.011, ..other.read.unwrap() });
        let gained = index_gains(&[point.clone(), other], &rows, &[ratio.clone()]).unwrap();
        assert_eq!(gained.len(), 1, "{:?}", gained);
        assert_eq!((gained[0].axis, gained[0].index, gained[0].low, gained[0].high), (Axis::Load, 1.414, 1.0, 2.0));
        assert_eq!((gained[0].at.as_slice(), gained[0].liberty), ([20.0, 40.0].as_slice(), false));
        assert!(gained[0].note().starts_with("derate table gains the load 1.414 fF between 1 and 2 fF, because a read with no wire misses alone at fall 20 ps, 1.414 fF: the derate table reads"), "{}", gained[0].note());

        let ratio = by_slew();
        let rows = ratio_rows(&ratio, &GAIN_SLEWS, &GAIN_LOADS);
        let point = gain_point(&ratio, &rows, 14.142, 2.0, 0.004);
        assert!(missed_alone(&point));
        let gained = index_gains(&[point.clone()], &rows, &[ratio.clone()]).unwrap();
        assert_eq!(gained.len(), 1);
        assert_eq!((gained[0].axis, gained[0].index, gained[0].low, gained[0].high, gained[0].at.as_slice()), (Axis::Slew, 14.142, 10.0, 20.0, [2.0].as_slice()));

        // a Liberty read that misses too takes the aged Liberty along
        let mut liberty = point.clone();
        liberty.read = Some(TableRead { liberty: Some((50.0, 50.0 * point.direct_derate() + 3.0)), ..point.read.unwrap() });
        assert!(liberty.liberty_misses());
        let gain = &index_gains(&[liberty], &rows, &[ratio.clone()]).unwrap()[0];
        assert!(gain.liberty && gain.note().contains("; the aged Liberty reads ") && gain.note().ends_with(", so the aged Liberty gains it too"), "{}", gain.note());

        // a prediction miss, a wired point, a point on both axes and a read
        // that meets its bound gain nothing
        let mut predicted = point.clone();
        predicted.predicted_ps -= 1.0;
        let mut wired = point.clone();
        wired.wire_um = 25.0;
        let on_grid = UnseenPoint { read: Some(TableRead { derate: 1.2, liberty: Some((50.0, 60.0)) }), ..gain_point(&ratio, &rows, 20.0, 2.0, 0.0) };
        let met = gain_point(&ratio, &rows, 14.142, 2.0, -0.006);
        assert!(!met.read_misses());
        assert!(index_gains(&[predicted, wired, on_grid, met], &rows, &[ratio]).unwrap().is_empty());
    }

    /// Off the grid in both axes, each candidate is read first, and the
    /// axis whose read lies nearer the direct derate is taken. That read is
    /// the one the table gives once it holds the gained index.
    #[test]
    fn read_miss_off_both_axes_takes_the_nearer_candidate() {
        for (ratio, axis) in [(by_load(), Axis::Load), (by_slew(), Axis::Slew)] {
            let rows = ratio_rows(&ratio, &GAIN_SLEWS, &GAIN_LOADS);
            let point = gain_point(&ratio, &rows, 14.142, 1.414, 0.004);
            assert!(missed_alone(&point), "{:?}", point.table_error());
            let gained = index_gains(&[point.clone()], &rows, &[ratio.clone()]).unwrap();
            assert_eq!(gained.len(), 1);
            assert_eq!((gained[0].axis, gained[0].at.as_slice()), (axis, [if axis == Axis::Slew { 1.414 } else { 14.142 }].as_slice()));

            let read_after = |axis: Axis| {
                let (slews, loads) = match axis {
                    Axis::Slew => (vec![10.0, 14.142, 20.0, 40.0], GAIN_LOADS.to_vec()),
                    Axis::Load => (GAIN_SLEWS.to_vec(), vec![1.0, 1.414, 2.0, 4.0]),
                };
                derate::lookup(&ratio_rows(&ratio, &slews, &loads), "X", "CLK->QN", Edge::Fall, 14.142, 1.414, 0.0).unwrap()
            };
            let (slew_read, load_read) = (read_after(Axis::Slew), read_after(Axis::Load));
            assert!(gained[0].reason.ends_with(&format!("would read {:.5} with the slew and {:.5} with the load", slew_read, load_read)), "{}", gained[0].reason);
            let (taken, left) = if axis == Axis::Slew { (slew_read, load_read) } else { (load_read, slew_read) };
            let direct = point.direct_derate();
            assert!((taken - direct).abs() < (left - direct).abs() && (taken - direct).abs() < verify::DERATE_BOUND, "{} {} {}", taken, left, direct);
        }
    }

    /// A third slew gained by one arc passes the limit, so the arc gains
    /// nothing more and its read miss is listed; a load still fits.
    #[test]
    fn third_gain_on_one_axis_lists_the_arc() {
        let ratio = by_slew();
        let slews = [10.0, 14.142, 20.0, 28.284, 40.0];
        let rows = ratio_rows(&ratio, &slews, &GAIN_LOADS);
        let point = gain_point(&ratio, &rows, 33.636, 2.0, 0.009);
        assert!(missed_alone(&point), "{:?}", point.table_error());
        let mut result = result_with(tables_with(30.0, 7.0));
        result.derate = rows;
        result.ratios = vec![ratio];
        result.unseen = vec![point];
        let two = GainedIndices { slews: vec![14.142, 28.284], ..GainedIndices::default() };
        let one = GainedIndices { slews: vec![14.142], ..GainedIndices::default() };

        let (lengths, indices, next) = plan_gains(&result, &[0.0, 100.0], 2, &one).unwrap().unwrap();
        assert!(lengths.is_empty());
        assert_eq!((indices[0].axis, indices[0].index), (Axis::Slew, 33.636));
        assert_eq!(next.slews, [14.142, 33.636]);

        assert!(plan_gains(&result, &[0.0, 100.0], 2, &two).unwrap().is_none());
        list_read_misses(&mut result);
        assert_eq!(result.misses.len(), 1);
        assert!(result.misses[0].contains("X CLK->QN fall at 33.636 ps, 2 fF, 0 um (centre): read derate table reads"), "{}", result.misses[0]);

        let load = IndexGain { axis: Axis::Load, index: 1.414, low: 1.0, high: 2.0, at: vec![33.636], liberty: true, reason: String::new() };
        let next = two.with(&[load]).unwrap();
        assert_eq!((next.loads.as_slice(), next.liberty_loads.as_slice()), ([1.414].as_slice(), [1.414].as_slice()));
        assert!(next.with(&[IndexGain { index: 2.828, low: 2.0, high: 4.0, ..indices[0].clone() }]).is_none());
    }

    /// A Liberty table with a gained slew keeps every grid value and takes
    /// the gained row from its fresh figures times the ratio there. The
    /// memo's figures are set in the test, so nothing is simulated.
    #[test]
    fn gained_liberty_row_from_fresh_figures_and_ratio() {
        let (cell, deck) = test_pass_deck(crate::cell::TEST_CELL);
        let decks = vec![deck];
        let model = WireModel::read(include_str!("../wires/asap7_signal.toml")).unwrap();
        let setup = Setup {
            pdk_root: PathBuf::from("/none"),
            flow_home: PathBuf::from("/none"),
            corner: crate::corner::by_name("tt").unwrap(),
            runner: Runner { cache: PathBuf::from("/none"), runs: PathBuf::from("/none"), jobs: 1, osdi: PathBuf::from("/none") },
        };
        let mut memo = Memo { setup: &setup, decks: &decks, cell: &cell, arc: 0, model: &model, offsets: None, state: None, figures: BTreeMap::new(), total: (0, 0, Vec::new()) };
        let edge = |delay_ps: f64, transition_ps: f64| measure::EdgeFigures { delay_ps, transition_ps, near_delay_ps: delay_ps };
        for (k, load) in GAIN_LOADS.into_iter().enumerate() {
            memo.figures.insert(Point::new(14.142, load, 0.0, false), [edge(21.0 + k as f64, 9.0), edge(21.5 + 3.0 * k as f64, 8.0 + k as f64)]);
        }

        let ratio = by_load();
        let fresh = ratio.fresh.clone();
        let aged = surrogate::aged_table(&fresh, &ratio.aged).unwrap();
        let slews = [10.0, 14.142, 20.0, 40.0];
        let (fresh_out, aged_out) = gained_table(&memo, &fresh, &aged, &ratio.aged, Edge::Fall, false, &slews, &GAIN_LOADS).unwrap();
        assert_eq!((fresh_out.index_1.as_slice(), fresh_out.index_2.as_slice()), (slews.as_slice(), GAIN_LOADS.as_slice()));
        for (row, i) in [(0, 0), (2, 1), (3, 2)] {
            assert_eq!((&fresh_out.values[row], &aged_out.values[row]), (&fresh.values[i], &aged.values[i]));
        }
        for (j, load) in GAIN_LOADS.into_iter().enumerate() {
            let fresh_here = 21.5 + 3.0 * j as f64;
            assert_eq!(fresh_out.values[1][j], fresh_here);
            assert!((aged_out.values[1][j] - fresh_here * ratio.at(14.142, load).unwrap()).abs() < 1e-12);
        }
        let (transitions, _) = gained_table(&memo, &fresh, &aged, &ratio.aged, Edge::Fall, true, &slews, &GAIN_LOADS).unwrap();
        assert_eq!(transitions.values[1], [8.0, 9.0, 10.0]);

        // a gained point that was never run fails
        assert!(gained_table(&memo, &fresh, &aged, &ratio.aged, Edge::Fall, false, &[10.0, 28.284, 40.0], &GAIN_LOADS).is_err());

        // the table dump follows the aged grid, and a gained row is predicted
        let mut arc = result_with(ArcTables { cell_rise: fresh.clone(), cell_fall: fresh.clone(), rise_transition: fresh.clone(), fall_transition: fresh.clone() });
        arc.aged_points = vec![(0, 0)];
        arc.fresh_gained = ArcTables { cell_rise: fresh_out.clone(), cell_fall: fresh_out.clone(), rise_transition: fresh_out.clone(), fall_transition: fresh_out.clone() };
        arc.aged = Some(ArcTables { cell_rise: aged_out.clone(), cell_fall: aged_out.clone(), rise_transition: aged_out.clone(), fall_transition: aged_out });
        let cell_model = CellModel { name: "X".into(), area: 1.0, pins: Vec::new(), storage: None, arcs: Vec::new(), attributes: Vec::new() };
        let result = CellResult { fresh: cell_model, aged: None, arcs: vec![arc], passes: 0, simulated: 0, cached: 0, scripts: Vec::new() };
        let dump = table_rows(&result, "X");
        assert_eq!(dump.lines().count(), 1 + 4 * 4 * 3);
        assert!(dump.contains("X\tCLK->QN\trise\tdelay\t10\t1\t20.000000\t22.000000\tsimulated\n"), "{}", dump);
        assert!(dump.contains("X\tCLK->QN\trise\tdelay\t14.142\t2\t24.500000\t"), "{}", dump);
        assert!(!dump.lines().any(|l| l.contains("\t14.142\t") && l.ends_with("simulated")));
    }

    /// A gained slew splits its interval, and the set gains both centres at
    /// each load whose read missed, with no wire.
    #[test]
    fn gained_index_adds_both_centres() {
        let mut set = VerificationSet::default();
        let gain = IndexGain { axis: Axis::Slew, index: 226.274, low: 160.0, high: 320.0, at: vec![2.036, 8.146], liberty: false, reason: String::new() };
        set.add_gained_index(&gain);
        let expected = [(190.273, 2.036), (269.087, 2.036), (190.273, 8.146), (269.087, 8.146)];
        assert_eq!(set.lumped.iter().map(|(s, c, _)| (*s, *c)).collect::<Vec<_>>(), expected);
        assert!(set.lumped.iter().all(|(_, _, g)| g == "gained") && set.wired.is_empty());
        let load = IndexGain { axis: Axis::Load, index: 2.036, low: 1.44, high: 2.88, at: vec![226.274], ..gain };
        set.add_gained_index(&load);
        assert!(set.lumped.contains(&(226.274, 1.712, "gained".to_string())) && set.lumped.contains(&(226.274, 2.422, "gained".to_string())));
    }

    #[test]
    fn wire_loads_from_the_wire_file() {
        let model = WireModel::read(include_str!("../wires/asap7_signal.toml")).unwrap();
        assert_eq!(wire_load(&model, 0.0), WireLoad::NONE);
        let wire = wire_load(&model, 100.0);
        assert!((wire.resistance_kohm - 3.23151).abs() < 1e-12 && (wire.capacitance_ff - 17.3323).abs() < 1e-12);
        assert!((wire.section_ohms * 40.0 - 3231.51).abs() < 1e-9 && (wire.section_farads * 40.0 - 17.3323e-15).abs() < 1e-27);
    }

    fn test_pass_deck(text: &str) -> (CellDef, Deck) {
        let cell = CellDef::read(text).unwrap();
        let corner = crate::corner::by_name("tt").unwrap();
        let deck = Deck::new("test", &cell, &corner, String::new(), "none.pm", Vec::new(), "test");
        (cell, deck)
    }

    #[test]
    fn half_step_twin_halves_the_step_alone() {
        let (cell, deck) = test_pass_deck(crate::cell::TEST_CELL);
        let point = Point::new(20.0, 1.44, 0.0, false);
        let normal = point_step(&cell, &point, &WireLoad::NONE);
        let half = point_step(&cell, &point.half_step(), &WireLoad::NONE);
        assert_eq!(half, normal / 2.0);
        let script = |step: f64| {
            let pass = timing_passes(0, &cell, 0, 20.0, 1.44, WireLoad::NONE, step, None).remove(0);
            deck::control_script(&deck, &[(&pass, "h".to_string())]).unwrap()
        };
        let (coarse, fine) = (script(normal), script(half));
        let tran = |text: &str| -> Vec<String> { text.lines().find(|l| l.starts_with("tran ")).unwrap().split_whitespace().map(String::from).collect() };
        let (a, b) = (tran(&coarse), tran(&fine));
        assert_eq!(a[1], format!("{}p", deck::num(normal)));
        assert_eq!(a[4], format!("{}p", deck::num(deck::OPEN_STEPS * normal)));
        assert_eq!((b[1].as_str(), b[4].as_str()), (format!("{}p", deck::num(half)).as_str(), format!("{}p", deck::num(deck::OPEN_STEPS * half)).as_str()));
        assert_eq!((&a[2], &a[3], &a[5]), (&b[2], &b[3], &b[5]));
        let period = |text: &str| text.lines().find(|l| l.starts_with("alter @vpace_edge_period")).unwrap().to_string();
        assert_eq!(period(&coarse), format!("alter @vpace_edge_period[dc] = {}", deck::num(deck::EDGE_PERIOD_STEPS * normal)));
        assert_eq!(period(&fine), format!("alter @vpace_edge_period[dc] = {}", deck::num(deck::EDGE_PERIOD_STEPS * half)));
        let others = |text: &str| -> Vec<String> { text.lines().filter(|l| !l.starts_with("tran ") && !l.starts_with("alter @vpace_")).map(String::from).collect() };
        assert_eq!(others(&coarse), others(&fine));
    }

    #[test]
    fn settle_twin_keeps_the_step() {
        let (cell, _) = test_pass_deck(crate::cell::TEST_CELL);
        let point = Point::new(20.0, 1.44, 0.0, false);
        let twin = point.long_settle();
        assert_ne!(point, twin);
        assert_eq!(point_step(&cell, &twin, &WireLoad::NONE), point_step(&cell, &point, &WireLoad::NONE));
        assert_eq!((point_settle(&point), point_settle(&twin)), (1.0, deck::SETTLE_TWIN));
        assert_eq!(settle_points(7, 7), vec![(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]);
    }

    #[test]
    fn one_pass_per_side_state() {
        let text = crate::cell::TEST_CELL
            .replace("ports = [\"VSS\", \"VDD\", \"CLK\", \"D\", \"QN\"]", "ports = [\"VSS\", \"VDD\", \"CLK\", \"D\", \"SE\", \"QN\"]")
            .replace("[[pin]]\nname = \"QN\"", "[[pin]]\nname = \"SE\"\ndirection = \"input\"\n[[pin]]\nname = \"QN\"")
            .replace("fall_data = 1", "fall_data = 1\nside_states = [{ SE = 0 }, { SE = 1 }]");
        let (cell, deck) = test_pass_deck(&text);
        let passes = timing_passes(0, &cell, 0, 20.0, 1.44, WireLoad::NONE, 1.0, None);
        assert_eq!(passes.len(), 2);
        assert_ne!(passes[0].hash(&deck), passes[1].hash(&deck));
        let script = deck::control_script(&deck, &[(&passes[1], "h".to_string())]).unwrap();
        assert!(script.contains("alter @vse[pwl] = [ 0p 0.7"), "{}", script);
        let (cell, _) = test_pass_deck(crate::cell::TEST_CELL);
        assert_eq!(timing_passes(0, &cell, 0, 20.0, 1.44, WireLoad::NONE, 1.0, None).len(), 1);
    }

    #[test]
    fn both_latch_arcs_share_their_pass() {
        let (cell, deck) = test_pass_deck(crate::cell::TEST_LATCH);
        let clock = timing_passes(0, &cell, 0, 20.0, 1.44, WireLoad::NONE, 1.0, None);
        let data = timing_passes(0, &cell, 1, 20.0, 1.44, WireLoad::NONE, 1.0, None);
        assert_eq!((clock.len(), data.len()), (1, 1));
        assert_eq!(clock[0].hash(&deck), data[0].hash(&deck));
        let aged = timing_passes(0, &cell, 1, 20.0, 1.44, WireLoad::NONE, 1.0, Some(vec![("v.xdut.vgm0".into(), 0.025)]));
        assert_ne!(aged[0].hash(&deck), data[0].hash(&deck));
    }

    fn flop_figures(rise: f64, fall: f64) -> Figures {
        let edge = |delay_ps: f64| measure::EdgeFigures { delay_ps, transition_ps: delay_ps / 2.0, near_delay_ps: delay_ps - 1.0 };
        Figures::Flop { rise: edge(rise), fall: edge(fall) }
    }

    #[test]
    fn arc_edge_takes_the_slowest_state_per_edge() {
        let (cell, _) = test_pass_deck(crate::cell::TEST_CELL);
        let states = [flop_figures(40.0, 52.0), flop_figures(41.0, 50.0)];
        assert_eq!(arc_edge(&cell, 0, &states, Edge::Rise).unwrap().delay_ps, 41.0);
        assert_eq!(arc_edge(&cell, 0, &states, Edge::Fall).unwrap().delay_ps, 52.0);
        let reversed = [states[1].clone(), states[0].clone()];
        assert_eq!(arc_edge(&cell, 0, &reversed, Edge::Rise).unwrap().delay_ps, 41.0);
        assert_eq!(arc_edge(&cell, 0, &reversed, Edge::Fall).unwrap().transition_ps, 26.0);
        assert!(arc_edge(&cell, 0, &[], Edge::Rise).is_err());
    }

    fn tables_with(corner: f64, transition: f64) -> ArcTables {
        let table = |value: f64| {
            let mut t = Table::filled(&SLEWS[..2], &LOADS[..2], 10.0);
            t.values[1][1] = value;
            t
        };
        ArcTables { cell_rise: table(corner), cell_fall: table(20.0), rise_transition: table(transition), fall_transition: table(5.0) }
    }

    #[test]
    fn slowest_tables_in_both_orders() {
        let first = tables_with(31.0, 7.0);
        let second = tables_with(30.5, 9.0);
        for pair in [[&first, &second], [&second, &first]] {
            let merged = slowest_tables(&pair).unwrap();
            assert_eq!(merged.cell_rise.values[1][1], 31.0);
            assert_eq!(merged.rise_transition.values[1][1], 7.0);
            assert_eq!(merged.cell_rise.values[0][0], 10.0);
        }
        assert!(slowest_tables(&[]).is_err());
        let broken = tables_with(f64::NAN, 7.0);
        assert!(slowest_tables(&[&first, &broken]).is_err());
    }

    fn result_with(tables: ArcTables) -> ArcResult {
        ArcResult {
            label: "CLK->QN".into(),
            fresh: tables.clone(),
            aged: None,
            aged_points: Vec::new(),
            wire_points: Vec::new(),
            table_lengths: vec![0.0, 100.0],
            gained: GainedIndices::default(),
            fresh_gained: tables,
            ratios: Vec::new(),
            derate: Vec::new(),
            unseen: Vec::new(),
            alpha: Vec::new(),
            measured_alpha: Vec::new(),
            wire_terms: Vec::new(),
            stages: Vec::new(),
            unseen_misses: Vec::new(),
            misses: Vec::new(),
            invariants: Vec::new(),
            state_spread: None,
            screening: Vec::new(),
            drivers: Vec::new(),
        }
    }

    /// Two cases at one place are both found there, each on its own edge,
    /// and the draw's derate is compared only under the draw's profile.
    #[test]
    fn report_finds_each_case_by_its_place() {
        let mut arc = state_result([30.0, 30.0], 1.1, 30.0, "");
        arc.label = "D->Q".into();
        let point = UnseenPoint { read: Some(TableRead { derate: 1.1, liberty: Some((30.0, 33.0)) }), ..arc.unseen[0].clone() };
        arc.unseen = vec![
            UnseenPoint { arc: "D->Q".into(), group: "probe_rise".into(), ..point.clone() },
            UnseenPoint { arc: "D->Q".into(), group: "probe_rise".into(), edge: Edge::Fall, aged: true, ..point.clone() },
        ];
        let cell = CellModel { name: "X".into(), area: 1.0, pins: Vec::new(), storage: None, arcs: Vec::new(), attributes: Vec::new() };
        let result = CellResult { fresh: cell, aged: None, arcs: vec![arc], passes: 0, simulated: 0, cached: 0, scripts: Vec::new() };
        let rise = Case { edge: "rise".into(), direct_derate: Some(1.09), ..case("probe_rise", 20.0, 1.5, 0.0) };
        let fall = Case { edge: "fall".into(), ..case("probe_fall", 20.0, 1.5, 0.0) };
        let text = report(&result, "X", "cravel_tt_eol_bti", &[rise.clone(), fall.clone()], Some("eol_bti"));
        assert!(text.contains("case            D->Q probe_rise: ok, direct derate 1.10000 against 1.09000 from the draw (+0.01000)"), "{}", text);
        assert!(text.contains("case            D->Q probe_fall: an aged point of the fit, direct derate 1.10000"), "{}", text);
        let text = report(&result, "X", "cravel_tt_both_50mv", &[rise], Some("both_50mv"));
        assert!(text.contains("probe_rise: ok, direct derate 1.10000\n"), "{}", text);
        let far = case("far", 21.0, 1.5, 0.0);
        assert!(report(&result, "X", "cravel_tt_eol_bti", &[far], Some("eol_bti")).contains("far: not in the verification set"));
    }

    #[test]
    fn state_spread_names_the_slower_state_in_both_orders() {
        let states = vec![BTreeMap::from([("SE".to_string(), 0u8)]), BTreeMap::from([("SE".to_string(), 1u8)])];
        let results = [result_with(tables_with(31.0, 7.0)), result_with(tables_with(30.0, 9.0))];
        let line = state_spread(&states, &results);
        assert!(line.starts_with("1.000 ps") && line.contains("rise edge at 10 ps, 1.44 fF: {\"SE\": 0} slower than {\"SE\": 1}"), "{}", line);
        let results = [result_with(tables_with(30.0, 7.0)), result_with(tables_with(31.0, 9.0))];
        let line = state_spread(&states, &results);
        assert!(line.contains("{\"SE\": 1} slower than {\"SE\": 0}"), "{}", line);
    }

    #[test]
    fn screening_points_cover_corners_diagonal_and_longest_wire() {
        let slews = [5.0, 10.0, 20.0];
        let loads = [1.0, 2.0, 4.0, 8.0];
        let points = screening_points(&slews, &loads, 200.0, true);
        let fresh: Vec<(f64, f64, f64)> = points.iter().filter(|p| !p.aged).map(|p| (p.slew(), p.load(), p.length())).collect();
        for place in [(5.0, 1.0, 0.0), (5.0, 8.0, 0.0), (20.0, 1.0, 0.0), (20.0, 8.0, 0.0), (10.0, 2.0, 0.0), (20.0, 4.0, 0.0), (5.0, 8.0, 200.0)] {
            assert!(fresh.contains(&place), "{:?} missing from {:?}", place, fresh);
        }
        assert_eq!(fresh.len(), 7);
        let aged: Vec<(f64, f64)> = points.iter().filter(|p| p.aged).map(|p| (p.slew(), p.load())).collect();
        assert_eq!(aged, [(5.0, 1.0), (5.0, 8.0), (20.0, 1.0), (20.0, 8.0)]);
        assert_eq!(screening_points(&slews, &loads, 200.0, false).len(), 7);
    }

    #[test]
    fn screening_lines_name_every_state() {
        let states = vec![BTreeMap::from([("SE".to_string(), 0u8)]), BTreeMap::from([("SE".to_string(), 1u8)]), BTreeMap::from([("SE".to_string(), 2u8)])];
        let screening = screen::screen(&[vec![20.0, 30.0], vec![20.5, 29.0], vec![19.0, 29.5]]).unwrap();
        let labels = vec!["fresh rise at 5 ps".to_string(), "fresh fall at 5 ps".to_string()];
        let lines = screening_lines(&states, &screening, &labels);
        assert_eq!(lines.len(), 3);
        assert!(lines[0].starts_with("{\"SE\": 0} carried first, slowest at 1 of 2") && lines[0].contains("+1.000 ps over the other carried states, fresh fall"), "{}", lines[0]);
        assert!(lines[1].contains("carried, largest excess +0.500 ps over the other carried states, fresh rise at 5 ps"), "{}", lines[1]);
        assert!(lines[2].contains("dropped, largest excess -0.500 ps"), "{}", lines[2]);
    }

    #[test]
    fn gate_passes_one_per_enabling_state() {
        let (cell, deck) = test_pass_deck(crate::cell::TEST_GATE);
        let passes = timing_passes(0, &cell, 0, 20.0, 1.44, WireLoad::NONE, 1.0, None);
        assert_eq!(passes.len(), 3);
        assert!(matches!(&passes[1].stimulus, Stimulus::Gate { state, .. } if state.get("SE") == Some(&1)));
        assert!(matches!(&passes[2].stimulus, Stimulus::Gate { state, .. } if state.get("ENA") == Some(&1) && state.get("SE") == Some(&1)));
        assert_ne!(passes[0].hash(&deck), passes[1].hash(&deck));
    }

    fn state_result(fresh_at: [f64; 2], derate: f64, unseen_fresh: f64, miss: &str) -> ArcResult {
        let cell = "X".to_string();
        let mut rows = Vec::new();
        for (i, slew) in [10.0, 30.0].into_iter().enumerate() {
            for load in [1.0, 2.0] {
                for wire_um in [0.0, 100.0] {
                    rows.push(DerateRow {
                        cell: cell.clone(),
                        arc: "CLK->QN".into(),
                        edge: Edge::Rise,
                        slew_ps: slew,
                        load_ff: load,
                        wire_um,
                        fresh_ps: fresh_at[i],
                        aged_ps: fresh_at[i] * derate,
                        alpha: 1.0,
                        source: "predicted".into(),
                    });
                }
            }
        }
        let unseen = UnseenPoint {
            cell,
            arc: "CLK->QN".into(),
            edge: Edge::Rise,
            slew_ps: 20.0,
            load_ff: 1.5,
            wire_um: 0.0,
            group: "centre".into(),
            aged: false,
            fresh_ps: unseen_fresh,
            aged_ps: unseen_fresh * derate,
            predicted_ps: unseen_fresh * derate,
            read: None,
        };
        let mut result = result_with(tables_with(fresh_at[0], 7.0));
        result.aged = Some(tables_with(fresh_at[0] * derate, 8.0));
        result.derate = rows;
        result.unseen = vec![unseen];
        result.wire_terms = vec![(Edge::Rise, fresh_at[1]), (Edge::Fall, 1.0)];
        result.misses = if miss.is_empty() { Vec::new() } else { vec![miss.to_string()] };
        result
    }

    /// Two states that each meet the derate bound, whose slower state flips
    /// between two slews: the merged table misses at the unseen point between.
    #[test]
    fn merge_states_in_both_orders() {
        let cell = CellDef::read(crate::cell::TEST_CELL).unwrap();
        let plan = ArcPlan { cell: &cell, label: "CLK->QN".into(), slews: Vec::new(), loads: Vec::new(), extended: Vec::new(), lengths: vec![0.0, 100.0], gained: GainedIndices::default(), set: VerificationSet::default() };
        let profile = Profile { name: "t".into(), pmos: 0.05, nmos: 0.025 };
        let states = vec![BTreeMap::from([("SE".to_string(), 0u8)]), BTreeMap::from([("SE".to_string(), 1u8)])];
        let data = || state_result([30.0, 30.0], 1.1, 30.0, "");
        let scan = || state_result([29.0, 31.0], 1.16, 30.0, "scan miss");
        for (results, names) in [(vec![data(), scan()], states.clone()), (vec![scan(), data()], vec![states[1].clone(), states[0].clone()])] {
            let mut merged = merge_states(&plan, &names, results, Some(&profile)).unwrap();
            read_tables(&mut merged).unwrap();
            let first = &merged.derate[0];
            assert_eq!((first.slew_ps, first.fresh_ps), (10.0, 30.0));
            assert!((first.aged_ps - 29.0 * 1.16).abs() < 1e-12);
            let last = merged.derate.last().unwrap();
            assert!((last.fresh_ps - 31.0).abs() < 1e-12 && (last.aged_ps - 31.0 * 1.16).abs() < 1e-12);
            let point = &merged.unseen[0];
            assert!((point.aged_ps - 34.8).abs() < 1e-9 && (point.fresh_ps - 30.0).abs() < 1e-12);
            assert!(!point.prediction_misses() && point.read_misses());
            let read = verify::read_misses(&merged.unseen);
            assert!(read.iter().any(|m| m.contains("derate table reads 1.14067")), "{:?}", read);
            assert!(merged.misses.iter().any(|m| m == "scan miss in {\"SE\": 1}"), "{:?}", merged.misses);
            assert_eq!(merged.wire_terms[0], (Edge::Rise, 31.0));
            assert_eq!(merged.aged.as_ref().unwrap().cell_rise.values[1][1], 29.0 * 1.16);
        }

        // a point that one state ages and the other predicts
        let mut aged = data();
        aged.unseen[0].aged = true;
        aged.unseen[0].predicted_ps = aged.unseen[0].aged_ps;
        let mut off = scan();
        off.unseen[0].predicted_ps = 36.0;
        for results in [vec![aged.clone(), off.clone()], vec![off.clone(), aged.clone()]] {
            let merged = merge_states(&plan, &states, results, Some(&profile)).unwrap();
            let point = &merged.unseen[0];
            assert!(!point.aged && point.predicted_ps == 36.0 && (point.aged_ps - 34.8).abs() < 1e-9);
            assert!(merged.unseen_misses.iter().any(|m| m.contains("prediction delay error +1.2000 ps")), "{:?}", merged.unseen_misses);
        }
        let mut both = scan();
        both.unseen[0].aged = true;
        assert!(merge_states(&plan, &states, vec![aged.clone(), both], Some(&profile)).unwrap().unseen[0].aged);

        // a state with a point the other lacks
        let mut longer = scan();
        longer.unseen.push(longer.unseen[0].clone());
        assert!(merge_states(&plan, &states, vec![data(), longer], Some(&profile)).unwrap_err().0.contains("different numbers"));

        // unseen points of the states at different places
        let mut moved = scan();
        moved.unseen[0].slew_ps = 25.0;
        assert!(merge_states(&plan, &states, vec![data(), moved], Some(&profile)).is_err());
    }
}
