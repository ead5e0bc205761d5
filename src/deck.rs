// ----------------------------------------------------------------------------
// deck.rs : passes, stimulus timelines and ngspice control scripts
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;

use sha2::{Digest, Sha256};

use crate::cell::{ArcDef, CellDef};
use crate::corner::Corner;
use crate::fail;
use crate::model::{Edge, Result};
use crate::netlist::Polarity;
use crate::profile::Profile;

const CONTROL: &str = include_str!("../decks/control.cir");
const FLOP: &str = include_str!("../decks/flop.cir");
const LATCH: &str = include_str!("../decks/latch.cir");
const GATE: &str = include_str!("../decks/gate.cir");
const CAPACITANCE: &str = include_str!("../decks/capacitance.cir");
const CAPACITANCE_RC: &str = include_str!("../decks/capacitance_rc.cir");
const LADDER_CONTROL: &str = include_str!("../decks/ladder.cir");
const LADDER: &str = include_str!("../decks/ladder_pass.cir");

// ----------------------------------------------------------------------------
// Simulation settings
// ----------------------------------------------------------------------------

pub const MAX_STEP_PS: f64 = 2.5;
pub const MIN_STEP_PS: f64 = 0.5;
pub const STEPS_PER_EDGE: f64 = 40.0;
pub const WINDOW_LIMIT_PS: f64 = 50_000.0;
pub const SETTLE_TAU: f64 = 6.0;
pub const SETTLE_TWIN: f64 = 2.0;
pub const START_PS: f64 = 50.0;
pub const DATA_RAMP_PS: f64 = 20.0;
pub const DATA_DELAY_PS: f64 = 30.0;
pub const SETUP_GAP_PS: f64 = 100.0;
pub const DRIVE_OHMS: f64 = 1e-3;
pub const CAPACITANCE_SLEW_PS: f64 = 20.0;
pub const CAPACITANCE_SETTLE_PS: f64 = 150.0;
pub const RC_DRIVE_KOHM: f64 = 10.0;
pub const RC_STEP_PS: f64 = 1.0;
pub const RC_WINDOW_PS: f64 = 400.0;
pub const CAPACITANCE_LEAD_PS: f64 = 400.0;
pub const RC_MAX_STEP_PS: f64 = 0.25;
pub const LADDER_SECTIONS: usize = 40;

// Step pacers
pub const EDGE_PERIOD_STEPS: f64 = 3.0;
pub const INPUT_PERIOD_PS: f64 = 10.0;
pub const INPUT_TAIL_PS: f64 = 50.0;
pub const FAST_RAMP_PS: f64 = 40.0;
pub const SLOW_RAMP_STEPS: f64 = 80.0;
pub const OPEN_STEPS: f64 = 8.0;
pub const EDGE_TAU: f64 = 3.0;
pub const EDGE_LEAD: f64 = 0.25;
pub const SETTLED: f64 = 0.95;
pub const CORNER_GAP_PS: f64 = 0.01;

// ----------------------------------------------------------------------------
// Gate offsets
// ----------------------------------------------------------------------------

/// A gate-offset source of the prepared netlist, by its ngspice path.
#[derive(Debug, Clone, PartialEq)]
pub struct OffsetSource {
    pub path: String,
    pub polarity: Polarity,
}

/// Value given to a gate-offset source. The source sits between the gate
/// net (+) and the device's inner gate (-), so a positive value lowers the
/// inner gate. An NMOS is slowed by lowering its gate and a PMOS by raising
/// it, which makes the PMOS value negative.
pub fn offset_value(polarity: Polarity, profile: &Profile) -> f64 {
    match polarity {
        Polarity::N => profile.nmos,
        Polarity::P => -profile.pmos,
    }
}

/// Ageing state as the list of per-device offsets in volts.
pub fn ageing_state(sources: &[OffsetSource], profile: &Profile) -> Vec<(String, f64)> {
    sources.iter().map(|s| (s.path.clone(), offset_value(s.polarity, profile))).collect()
}

// ----------------------------------------------------------------------------
// Deck: one netlist of one cell at one corner
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum DeckKind {
    /// The cell with its drivers, wire ladder and load
    Cell,
    /// A bare wire ladder with no cell and no models
    Ladder,
}

#[derive(Debug, Clone)]
pub struct Deck {
    pub name: String,
    pub kind: DeckKind,
    pub cell: CellDef,
    pub corner: Corner,
    pub netlist: String,
    pub model_card: String,
    pub sources: Vec<OffsetSource>,
    /// Hash of the netlist, model card, OSDI file, ngspice version and templates.
    pub identity: String,
}

impl Deck {
    pub fn new(
        name: &str,
        cell: &CellDef,
        corner: &Corner,
        netlist: String,
        model_card: &str,
        sources: Vec<OffsetSource>,
        tool_identity: &str,
    ) -> Deck {
        let mut hasher = Sha256::new();
        for part in [netlist.as_str(), tool_identity, CONTROL, FLOP, LATCH, GATE, CAPACITANCE, CAPACITANCE_RC, LADDER_CONTROL, LADDER] {
            hasher.update(part.as_bytes());
            hasher.update([0u8]);
        }
        hasher.update(format!("{} {} {}", corner.vdd, corner.temperature, model_card).as_bytes());
        hasher.update(pacing_identity().as_bytes());
        Deck {
            name: name.to_string(),
            kind: if name == "ladder" { DeckKind::Ladder } else { DeckKind::Cell },
            cell: cell.clone(),
            corner: corner.clone(),
            netlist,
            model_card: model_card.to_string(),
            sources,
            identity: hex(&hasher.finalize()),
        }
    }

    pub fn half(&self) -> f64 {
        self.corner.vdd / 2.0
    }
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{:02x}", b)).collect()
}

// ----------------------------------------------------------------------------
// Passes
// ----------------------------------------------------------------------------

/// Wire between the output pin and the load, as the ladder's section values
/// and its totals. With no wire every section is 1 mohm and 0 F.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct WireLoad {
    pub length_um: f64,
    pub resistance_kohm: f64,
    pub capacitance_ff: f64,
    pub section_ohms: f64,
    pub section_farads: f64,
}

impl WireLoad {
    pub const NONE: WireLoad = WireLoad {
        length_um: 0.0,
        resistance_kohm: 0.0,
        capacitance_ff: 0.0,
        section_ohms: 1e-3,
        section_farads: 0.0,
    };

    /// Time constant of a driver of `drive_kohm` into the wire and load, in ps.
    pub fn time_constant_ps(&self, drive_kohm: f64, load_ff: f64) -> f64 {
        drive_kohm * (self.capacitance_ff + load_ff) + self.resistance_kohm * (self.capacitance_ff / 2.0 + load_ff)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Stimulus {
    /// Clock-to-output of a flip-flop: one falling and one rising output,
    /// measured at the far end of the wire, with the other inputs held.
    Flop { arc: usize, slew_ps: f64, load_ff: f64, wire: WireLoad, state: BTreeMap<String, u8> },
    /// Both arcs of a latch: data to output while transparent, then clock
    /// to output as it opens, each edge measured at the far end of the wire.
    Latch { slew_ps: f64, load_ff: f64, wire: WireLoad },
    /// Clock to gated clock with the enable and test pins held at a state
    /// that opens the gate: one rising and one falling output.
    Gate { slew_ps: f64, load_ff: f64, wire: WireLoad, state: BTreeMap<String, u8> },
    /// Bare ladder driven by a fast ramp, for its first moment.
    Ladder { wire: WireLoad },
    /// Charge drawn by one input over a rising and a falling ramp.
    Capacitance { pin: String, state: BTreeMap<String, u8>, slew_ps: f64 },
    /// Input driven by a step through a resistor, for a second capacitance.
    CapacitanceRc { pin: String, state: BTreeMap<String, u8> },
}

#[derive(Debug, Clone)]
pub struct Pass {
    pub deck: usize,
    pub label: String,
    pub stimulus: Stimulus,
    pub max_step_ps: f64,
    /// Multiple of the settle time after each input ramp, 1 but in the
    /// settle twin. It reaches the hash through the timeline alone.
    pub settle: f64,
    /// None for a fresh pass, which carries no offsets in its hash.
    pub offsets: Option<Vec<(String, f64)>>,
}

/// Piecewise-linear waveform as (time ps, volts) points.
pub type Wave = Vec<(f64, f64)>;

/// Maximum time step of a timing pass. The 10 to 90 % crossings of a fast
/// output moved by 0.2 ps between a 2.5 ps and a 1.25 ps step, and a step of
/// a twentieth of the edge still missed by 0.2 ps at (20 ps, 5.76 fF), so the
/// step is a fortieth of the output transition estimated from the cell's
/// conservative drive into the wire and load, and never above 2.5 ps.
pub fn max_step_ps(cell: &CellDef, load_ff: f64, wire: &WireLoad) -> f64 {
    let transition = 2.2 * cell.drive_kohm * (load_ff + wire.capacitance_ff) + 10.0;
    (transition / STEPS_PER_EDGE).clamp(MIN_STEP_PS, MAX_STEP_PS)
}

/// Times of a flop pass. Three clock rises: the first stores the level that
/// gives a high output, the second launches the falling output and the
/// third the rising one.
#[derive(Debug, Clone, PartialEq)]
pub struct FlopTimeline {
    pub ramp: f64,
    pub segment: f64,
    pub fall_start: f64,
    pub fall_end: f64,
    pub rise_start: f64,
    pub rise_end: f64,
    pub stop: f64,
    pub clock: Wave,
    pub data: Wave,
}

/// Input ramp and edge window of a timing pass, in ps. The settle twin
/// stretches only the part after the ramp.
fn edge_window(cell: &CellDef, slew_ps: f64, load_ff: f64, wire: &WireLoad, settle: f64) -> (f64, f64) {
    let ramp = slew_ps / 0.8;
    let tau = wire.time_constant_ps(cell.drive_kohm, load_ff);
    (ramp, ramp + settle * (cell.intrinsic_ps + SETTLE_TAU * tau))
}

/// Time points of every wave in order, and the pass within its length
/// limit, which grows with the settle time so that the twin of a long pass
/// still runs.
fn check_waves(waves: &[&Wave], stop: f64, slew_ps: f64, load_ff: f64, wire: &WireLoad, settle: f64) -> Result<()> {
    for wave in waves {
        if wave.windows(2).any(|pair| !(pair[1].0 > pair[0].0)) {
            fail!("stimulus at {} ps and {} fF has time points out of order", slew_ps, load_ff);
        }
    }
    let limit = WINDOW_LIMIT_PS * settle;
    if stop > limit {
        fail!(
            "window of {:.0} ps at {} ps, {} fF and {} um exceeds the {:.0} ns limit",
            stop, slew_ps, load_ff, wire.length_um, limit / 1000.0
        );
    }
    Ok(())
}

/// Clock and data of three storing edges: the first stores the data of a
/// rising output, the second launches the falling output and the third the
/// rising one. Each clock high phase lasts `segment`, and the data moves
/// after each falling clock edge. Returns the waves and the three rise times.
pub fn storing_edges(arc: &ArcDef, ramp: f64, segment: f64, vdd: f64) -> Result<(Wave, Wave, Vec<f64>)> {
    let low = ramp + DATA_DELAY_PS + DATA_RAMP_PS + SETUP_GAP_PS;
    let level = |bit: u8| if bit == 1 { vdd } else { 0.0 };
    let first = level(arc.data_for(Edge::Rise)?);
    let second = level(arc.data_for(Edge::Fall)?);

    let mut clock: Wave = vec![(0.0, 0.0)];
    let mut data: Wave = vec![(0.0, first)];
    let mut rises = Vec::new();
    let mut t = START_PS;
    for cycle in 0..3 {
        rises.push(t);
        clock.push((t, 0.0));
        clock.push((t + ramp, vdd));
        if cycle == 2 {
            break;
        }
        let fall = t + segment;
        clock.push((fall, vdd));
        clock.push((fall + ramp, 0.0));
        let change = fall + ramp + DATA_DELAY_PS;
        let (from, to) = if cycle == 0 { (first, second) } else { (second, first) };
        data.push((change, from));
        data.push((change + DATA_RAMP_PS, to));
        t = fall + low;
    }
    Ok((clock, data, rises))
}

/// Every time comes from the cell file's drive value and the wire, never from
/// an earlier result, so a pass hashes the same on a clean and a built tree.
pub fn flop_timeline(cell: &CellDef, arc: &ArcDef, slew_ps: f64, load_ff: f64, wire: &WireLoad, vdd: f64, settle: f64) -> Result<FlopTimeline> {
    let (ramp, segment) = edge_window(cell, slew_ps, load_ff, wire, settle);
    let (clock, data, rises) = storing_edges(arc, ramp, segment, vdd)?;
    let stop = rises[2] + segment;
    check_waves(&[&clock, &data], stop, slew_ps, load_ff, wire, settle)?;
    Ok(FlopTimeline {
        ramp,
        segment,
        fall_start: rises[1],
        fall_end: rises[1] + segment - 1.0,
        rise_start: rises[2],
        rise_end: stop - 1.0,
        stop,
        clock,
        data,
    })
}

/// Times of a clock-gate pass. The clock is held low long enough for the
/// enable latch to load the held state, then rises and falls once.
#[derive(Debug, Clone, PartialEq)]
pub struct GateTimeline {
    pub ramp: f64,
    pub segment: f64,
    pub rise_start: f64,
    pub rise_end: f64,
    pub fall_start: f64,
    pub fall_end: f64,
    pub stop: f64,
    pub clock: Wave,
}

pub fn gate_timeline(cell: &CellDef, slew_ps: f64, load_ff: f64, wire: &WireLoad, vdd: f64, settle: f64) -> Result<GateTimeline> {
    let (ramp, segment) = edge_window(cell, slew_ps, load_ff, wire, settle);
    let rise = START_PS + SETUP_GAP_PS;
    let fall = rise + segment;
    let stop = fall + segment;
    let clock: Wave = vec![(0.0, 0.0), (rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)];
    check_waves(&[&clock], stop, slew_ps, load_ff, wire, settle)?;
    Ok(GateTimeline { ramp, segment, rise_start: rise, rise_end: fall - 1.0, fall_start: fall, fall_end: stop - 1.0, stop, clock })
}

/// Times of a latch pass. The clock first makes the latch transparent and
/// the data rises and falls through it. The latch then closes on a low
/// data, the data rises while it is opaque and the opening edge launches a
/// rising output. It closes again on the high data, the data falls and the
/// last opening edge launches the falling output.
#[derive(Debug, Clone, PartialEq)]
pub struct LatchTimeline {
    pub ramp: f64,
    pub segment: f64,
    pub data_rise: (f64, f64),
    pub data_fall: (f64, f64),
    pub clock_rise: (f64, f64),
    pub clock_fall: (f64, f64),
    pub stop: f64,
    pub clock: Wave,
    pub data: Wave,
}

pub fn latch_timeline(cell: &CellDef, slew_ps: f64, load_ff: f64, wire: &WireLoad, vdd: f64, settle: f64) -> Result<LatchTimeline> {
    let Some(phases) = &cell.phases else {
        fail!("{}: a latch pass needs the cell's phases", cell.name);
    };
    let (ramp, segment) = edge_window(cell, slew_ps, load_ff, wire, settle);
    let open = if phases.transparent == 1 { vdd } else { 0.0 };
    let shut = vdd - open;

    // Transparent phase: the data rises and falls through the latch
    let mut clock: Wave = vec![(0.0, 0.0)];
    if open > 0.0 {
        clock.push((START_PS, 0.0));
        clock.push((START_PS + ramp, open));
    }
    let data_rise = START_PS + ramp + segment;
    let data_fall = data_rise + segment;
    let mut data: Wave = vec![(0.0, 0.0), (data_rise, 0.0), (data_rise + ramp, vdd), (data_fall, vdd), (data_fall + ramp, 0.0)];

    // Opaque phases, each ended by a measured opening edge
    let mut opening = Vec::new();
    let mut t = data_fall + segment;
    for (from, to) in [(0.0, vdd), (vdd, 0.0)] {
        clock.push((t, open));
        clock.push((t + ramp, shut));
        let change = t + ramp + DATA_DELAY_PS;
        data.push((change, from));
        data.push((change + DATA_RAMP_PS, to));
        let edge = change + DATA_RAMP_PS + SETUP_GAP_PS;
        clock.push((edge, shut));
        clock.push((edge + ramp, open));
        opening.push(edge);
        t = edge + segment;
    }
    let stop = t;
    check_waves(&[&clock, &data], stop, slew_ps, load_ff, wire, settle)?;
    let timeline = LatchTimeline {
        ramp,
        segment,
        data_rise: (data_rise, data_rise + segment - 1.0),
        data_fall: (data_fall, data_fall + segment - 1.0),
        clock_rise: (opening[0], opening[0] + segment - 1.0),
        clock_fall: (opening[1], opening[1] + segment - 1.0),
        stop,
        clock,
        data,
    };
    check_phases(&timeline, phases.transparent, vdd)?;
    Ok(timeline)
}

/// Level of a piecewise-linear wave at a time, held after its last point.
pub fn level_at(wave: &Wave, t: f64) -> f64 {
    match wave.iter().position(|p| p.0 > t) {
        Some(0) => wave[0].1,
        Some(k) => {
            let (a, b) = (wave[k - 1], wave[k]);
            a.1 + (b.1 - a.1) * (t - a.0) / (b.0 - a.0)
        }
        None => wave.last().map_or(0.0, |p| p.1),
    }
}

/// Levels closer than this are equal, since a time sum can round by 1e-13 ps.
const LEVEL_TOLERANCE: f64 = 1e-9;

fn same_level(a: f64, b: f64) -> bool {
    (a - b).abs() <= LEVEL_TOLERANCE
}

/// Whether a wave holds one level from `start` to `end`, its points included.
fn holds(wave: &Wave, start: f64, end: f64, level: f64) -> bool {
    let inside = wave.iter().filter(|p| p.0 > start && p.0 < end).map(|p| p.1);
    [level_at(wave, start), level_at(wave, end)].into_iter().chain(inside).all(|v| same_level(v, level))
}

/// A data edge must be measured with the latch transparent for its whole
/// window, and a clock edge must open the latch on a stored state opposite
/// to the data, which then holds until the window ends.
pub fn check_phases(t: &LatchTimeline, transparent: u8, vdd: f64) -> Result<()> {
    let open = if transparent == 1 { vdd } else { 0.0 };
    let shut = vdd - open;
    for (edge, (start, end)) in [(Edge::Rise, t.data_rise), (Edge::Fall, t.data_fall)] {
        if !holds(&t.clock, start - t.ramp, end, open) {
            fail!("latch stimulus measures the data {} edge while the latch is opaque", edge.name());
        }
        let (before, after) = if edge == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
        if !same_level(level_at(&t.data, start), before) || !same_level(level_at(&t.data, start + t.ramp), after) {
            fail!("latch stimulus has no data {} edge at the start of its window", edge.name());
        }
    }
    for (edge, (start, end)) in [(Edge::Rise, t.clock_rise), (Edge::Fall, t.clock_fall)] {
        if !same_level(level_at(&t.clock, start), shut) || !holds(&t.clock, start + t.ramp, end, open) {
            fail!("latch stimulus measures the clock {} edge on an edge that does not open the latch", edge.name());
        }
        let level = if edge == Edge::Rise { vdd } else { 0.0 };
        if !holds(&t.data, start - SETUP_GAP_PS, end, level) {
            fail!("latch stimulus moves the data during the clock {} window", edge.name());
        }
        let closed = t.clock.iter().filter(|p| p.0 < start && same_level(p.1, open)).map(|p| p.0).fold(f64::NAN, f64::max);
        if !same_level(level_at(&t.data, closed), vdd - level) {
            fail!("latch stimulus stores no opposite state before the clock {} edge", edge.name());
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Step control
// ----------------------------------------------------------------------------

/// Windows of a timing pass in ps, the edge windows by the output edge they
/// launch. Inside an edge window ngspice steps at about three quarters of the
/// pass's edge step until the far end of the wire has settled within 5 % of
/// its new rail, around every input ramp at about 2.5 ps, and elsewhere up to
/// OPEN_STEPS edge steps.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Pacing {
    pub rising: Vec<(f64, f64)>,
    pub falling: Vec<(f64, f64)>,
    pub inputs: Vec<(f64, f64)>,
    pub slow_inputs: Vec<(f64, f64)>,
    /// Longest slow input ramp, which sets the slow input pacer's step
    pub slow_ramp: f64,
}

impl Pacing {
    /// The input pacer also runs from the uic start to the cell's intrinsic
    /// time after the end of the first input ramp. Aged DHLx2 passes stopped
    /// with 'timestep too small' some 40 ps after a 25 ps tail of that ramp,
    /// while the latch still settled from its start.
    fn new(cell: &CellDef, edges: &[(Edge, (f64, f64))], waves: &BTreeMap<String, Wave>) -> Pacing {
        let of = |wanted: Edge| edges.iter().filter(|(edge, _)| *edge == wanted).map(|(_, window)| *window).collect();
        let (mut inputs, slow_inputs, slow_ramp) = input_windows(waves);
        let first = waves
            .values()
            .flat_map(|wave| wave.windows(2).filter(|pair| !same_level(pair[0].1, pair[1].1)).map(|pair| pair[1].0))
            .fold(f64::INFINITY, f64::min);
        if first.is_finite() {
            inputs.push((0.0, first + cell.intrinsic_ps));
        }
        Pacing { rising: of(Edge::Rise), falling: of(Edge::Fall), inputs, slow_inputs, slow_ramp }
    }

    /// Period of the slow input pacer, which steps at a quarter of it.
    fn slow_period(&self) -> f64 {
        4.0 * (self.slow_ramp / SLOW_RAMP_STEPS).max(INPUT_PERIOD_PS / 4.0)
    }
}

/// Constants of the step control, part of every deck's identity.
fn pacing_identity() -> String {
    format!(
        "pacing {} {} {} {} {} {} {} {} {} {} start",
        EDGE_PERIOD_STEPS, INPUT_PERIOD_PS, INPUT_TAIL_PS, FAST_RAMP_PS, SLOW_RAMP_STEPS, OPEN_STEPS, EDGE_TAU, EDGE_LEAD, SETTLED, CORNER_GAP_PS
    )
}

/// Measured edge from a quarter of its input ramp to a bound on its last
/// output crossing, never past the end of its own measure window.
fn paced_edge(cell: &CellDef, start: f64, end: f64, ramp: f64, load_ff: f64, wire: &WireLoad) -> (f64, f64) {
    let tau = wire.time_constant_ps(cell.drive_kohm, load_ff);
    (start + EDGE_LEAD * ramp, (start + ramp + cell.intrinsic_ps + EDGE_TAU * tau).min(end))
}

impl FlopTimeline {
    /// Edge windows in the order the edges are measured: fall, then rise.
    pub fn paced(&self, cell: &CellDef, load_ff: f64, wire: &WireLoad) -> Vec<(Edge, (f64, f64))> {
        vec![
            (Edge::Fall, paced_edge(cell, self.fall_start, self.fall_end, self.ramp, load_ff, wire)),
            (Edge::Rise, paced_edge(cell, self.rise_start, self.rise_end, self.ramp, load_ff, wire)),
        ]
    }
}

impl GateTimeline {
    /// Edge windows in the order the edges are measured: rise, then fall.
    pub fn paced(&self, cell: &CellDef, load_ff: f64, wire: &WireLoad) -> Vec<(Edge, (f64, f64))> {
        vec![
            (Edge::Rise, paced_edge(cell, self.rise_start, self.rise_end, self.ramp, load_ff, wire)),
            (Edge::Fall, paced_edge(cell, self.fall_start, self.fall_end, self.ramp, load_ff, wire)),
        ]
    }
}

impl LatchTimeline {
    /// Edge windows of the data rise and fall, then the clock rise and fall,
    /// each by the output edge it launches.
    pub fn paced(&self, cell: &CellDef, load_ff: f64, wire: &WireLoad) -> Vec<(Edge, (f64, f64))> {
        [(Edge::Rise, self.data_rise), (Edge::Fall, self.data_fall), (Edge::Rise, self.clock_rise), (Edge::Fall, self.clock_fall)]
            .iter()
            .map(|(edge, (start, end))| (*edge, paced_edge(cell, *start, *end, self.ramp, load_ff, wire)))
            .collect()
    }
}

/// Every change of level in the input waves with its tail, the fast ramps
/// apart from the slow ones, and the longest slow ramp.
fn input_windows(waves: &BTreeMap<String, Wave>) -> (Vec<(f64, f64)>, Vec<(f64, f64)>, f64) {
    let (mut fast, mut slow, mut longest) = (Vec::new(), Vec::new(), 0.0_f64);
    for wave in waves.values() {
        for pair in wave.windows(2) {
            if same_level(pair[0].1, pair[1].1) {
                continue;
            }
            let ramp = pair[1].0 - pair[0].0;
            let window = (pair[0].0, pair[1].0 + INPUT_TAIL_PS);
            if ramp <= FAST_RAMP_PS {
                fast.push(window);
            } else {
                slow.push(window);
                longest = longest.max(ramp);
            }
        }
    }
    (fast, slow, longest)
}

/// Envelope of a pacer: 1 inside the windows, ramping up over the step
/// before each and down over the step after it. Windows closer than three
/// steps merge. A corner within CORNER_GAP_PS of an input corner moves a
/// quarter step later, because two breakpoints a fraction of a femtosecond
/// apart stopped ngspice with 'timestep too small'.
pub fn envelope(windows: &[(f64, f64)], step: f64, corners: &[f64], stop: f64) -> Wave {
    let mut sorted = windows.to_vec();
    sorted.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut merged: Vec<(f64, f64)> = Vec::new();
    for (start, end) in sorted {
        match merged.last_mut() {
            Some(last) if start - 2.0 * step <= last.1 + 3.0 * step => last.1 = last.1.max(end),
            _ => merged.push((start, end)),
        }
    }

    let clear = |t: f64| if corners.iter().any(|c| (c - t).abs() < CORNER_GAP_PS) { t + step / 4.0 } else { t };
    let mut wave: Wave = vec![(0.0, 0.0)];
    for (start, end) in merged {
        let up = clear(start - 2.0 * step);
        if up <= 0.0 {
            wave = vec![(0.0, 1.0)];
        } else {
            wave.push((up, 0.0));
            wave.push((clear(start - step), 1.0));
        }
        if end + step >= stop {
            wave.push((stop, 1.0));
            return wave;
        }
        wave.push((clear(end), 1.0));
        wave.push((clear(end + step), 0.0));
    }
    wave.push((stop, 0.0));
    wave
}

/// Edge pacer amplitude: the rising envelope while the far end is below 95 %
/// of VDD, plus the falling one while it is above 5 %, each switched by a
/// tanh over about 20 mV.
fn edge_envelope(vdd: f64) -> String {
    let far = format!("v(w{})", LADDER_SECTIONS);
    format!(
        "(v(pace_rising)*(0.5+0.5*tanh(100*({}-{}))) + v(pace_falling)*(0.5+0.5*tanh(100*({}-{}))))",
        num(SETTLED * vdd), far, far, num((1.0 - SETTLED) * vdd)
    )
}

/// Alters that place the pacers of one pass. A pass with no pacing gets
/// flat envelopes, so its step is the tran cap alone.
fn pacer_alters(pacing: Option<&Pacing>, step: f64, waves: &BTreeMap<String, Wave>, stop: f64) -> String {
    let corners: Vec<f64> = waves.values().flatten().map(|p| p.0).collect();
    let flat: Wave = vec![(0.0, 0.0), (stop, 0.0)];
    let [rising, falling, inputs, slow] = match pacing {
        Some(p) => [&p.rising, &p.falling, &p.inputs, &p.slow_inputs].map(|windows| envelope(windows, step, &corners, stop)),
        None => [flat.clone(), flat.clone(), flat.clone(), flat],
    };
    let slow_period = pacing.map_or(INPUT_PERIOD_PS, Pacing::slow_period);
    format!(
        "alter @vpace_rising[pwl] = {}\nalter @vpace_falling[pwl] = {}\nalter @vpace_edge_period[dc] = {}\n\
         alter @vpace_input[pwl] = {}\nalter @vpace_input_period[dc] = {}\n\
         alter @vpace_slow[pwl] = {}\nalter @vpace_slow_period[dc] = {}",
        pwl(&rising),
        pwl(&falling),
        num(EDGE_PERIOD_STEPS * step),
        pwl(&inputs),
        num(INPUT_PERIOD_PS),
        pwl(&slow),
        num(slow_period)
    )
}

/// Maximum step of a bare-ladder pass. The moment of a 25 um ladder came out
/// 0.5 % short at a 0.5 ps step, because its Elmore delay is only 1.8 ps.
pub fn ladder_step_ps(wire: &WireLoad) -> f64 {
    (wire.resistance_kohm * wire.capacitance_ff / 200.0).clamp(0.002, 0.5)
}

/// Times of a bare-ladder pass: one ramp, then six Elmore delays of the
/// ladder to settle, so the first moment is complete to well under 1e-3.
pub fn ladder_timeline(wire: &WireLoad) -> (f64, f64) {
    let elmore = wire.resistance_kohm * wire.capacitance_ff;
    (START_PS, START_PS + RC_STEP_PS + 20.0 * elmore + 100.0)
}

/// Times of a capacitance pass: the pin rises, settles, falls and settles.
#[derive(Debug, Clone, PartialEq)]
pub struct CapacitanceTimeline {
    pub rise_start: f64,
    pub rise_end: f64,
    pub fall_start: f64,
    pub fall_end: f64,
    pub stop: f64,
    pub pin: Wave,
}

/// The pin first rises and falls once unmeasured, and both methods then wait
/// the same lead time before their measured edges. Without that, D of
/// DLLx1_ASAP7_75t_SL with CLK high drew 4.9 % more charge on the ramp than
/// through the resistor, because the two rises came at different times after
/// the uic start and found the latch's inner nodes at different levels.
pub fn capacitance_timeline(ramp: f64, settle: f64, vdd: f64) -> CapacitanceTimeline {
    let first_fall = START_PS + ramp + CAPACITANCE_LEAD_PS / 2.0;
    let rise_start = first_fall + ramp + CAPACITANCE_LEAD_PS;
    let rise_end = rise_start + ramp + settle;
    let fall_start = rise_end + 1.0;
    let fall_end = fall_start + ramp + settle;
    CapacitanceTimeline {
        rise_start,
        rise_end,
        fall_start,
        fall_end,
        stop: fall_end + 1.0,
        pin: vec![
            (0.0, 0.0),
            (START_PS, 0.0),
            (START_PS + ramp, vdd),
            (first_fall, vdd),
            (first_fall + ramp, 0.0),
            (rise_start, 0.0),
            (rise_start + ramp, vdd),
            (fall_start, vdd),
            (fall_start + ramp, 0.0),
        ],
    }
}

// ----------------------------------------------------------------------------
// Pass identity
// ----------------------------------------------------------------------------

impl Pass {
    /// Hash of everything that can change this pass's result.
    pub fn hash(&self, deck: &Deck) -> String {
        let mut hasher = Sha256::new();
        hasher.update(deck.identity.as_bytes());
        hasher.update(format!("{:?}|{}", self.stimulus, self.max_step_ps).as_bytes());
        match &self.stimulus {
            Stimulus::Flop { arc, slew_ps, load_ff, wire, .. } => {
                if let Ok(timeline) = flop_timeline(&deck.cell, &deck.cell.arc[*arc], *slew_ps, *load_ff, wire, deck.corner.vdd, self.settle) {
                    hasher.update(format!("{:?}", timeline).as_bytes());
                }
            }
            Stimulus::Latch { slew_ps, load_ff, wire } => {
                if let Ok(timeline) = latch_timeline(&deck.cell, *slew_ps, *load_ff, wire, deck.corner.vdd, self.settle) {
                    hasher.update(format!("{:?}", timeline).as_bytes());
                }
            }
            Stimulus::Gate { slew_ps, load_ff, wire, .. } => {
                if let Ok(timeline) = gate_timeline(&deck.cell, *slew_ps, *load_ff, wire, deck.corner.vdd, self.settle) {
                    hasher.update(format!("{:?}", timeline).as_bytes());
                }
            }
            Stimulus::Capacitance { .. } => {
                if let Ok(timeline) = self.capacitance_timeline(deck.corner.vdd) {
                    hasher.update(format!("{:?}", timeline).as_bytes());
                }
            }
            Stimulus::CapacitanceRc { .. } => {
                if let Ok(timeline) = self.capacitance_timeline(deck.corner.vdd) {
                    hasher.update(format!("{:?}|{}", timeline, RC_DRIVE_KOHM).as_bytes());
                }
            }
            _ => {}
        }
        if let Some(offsets) = &self.offsets {
            for (path, value) in offsets {
                hasher.update(format!("|{}={:e}", path, value).as_bytes());
            }
        }
        hex(&hasher.finalize())[..24].to_string()
    }

    pub fn is_fresh(&self) -> bool {
        self.offsets.is_none()
    }

    /// Times of a capacitance pass, by a ramp or by a step through the resistor.
    pub fn capacitance_timeline(&self, vdd: f64) -> Result<CapacitanceTimeline> {
        match &self.stimulus {
            Stimulus::Capacitance { slew_ps, .. } => Ok(capacitance_timeline(slew_ps / 0.8, CAPACITANCE_SETTLE_PS, vdd)),
            Stimulus::CapacitanceRc { .. } => Ok(capacitance_timeline(RC_STEP_PS, RC_WINDOW_PS, vdd)),
            _ => fail!("{}: not a capacitance pass", self.label),
        }
    }
}

// ----------------------------------------------------------------------------
// Rendering
// ----------------------------------------------------------------------------

fn fill(template: &str, values: &[(&str, String)]) -> String {
    let mut text = template.to_string();
    for (key, value) in values {
        text = text.replace(&format!("{{{{{}}}}}", key), value);
    }
    text
}

fn pwl(wave: &Wave) -> String {
    let mut text = String::from("[");
    for (t, v) in wave {
        let _ = write!(text, " {}p {}", num(*t), num(*v));
    }
    text.push_str(" ]");
    text
}

/// Plain decimal text of a number, enough digits for a deck.
pub fn num(value: f64) -> String {
    let text = format!("{:.6}", value);
    let text = text.trim_end_matches('0').trim_end_matches('.').to_string();
    if text == "-0" {
        "0".to_string()
    } else {
        text
    }
}

fn driver_name(pin: &str) -> String {
    format!("v{}", pin.to_lowercase())
}

fn output_pin(deck: &Deck) -> Result<String> {
    match deck.cell.outputs().first() {
        Some(pin) => Ok(pin.name.clone()),
        None => fail!("{}: no output pin", deck.cell.name),
    }
}

pub fn control_script(deck: &Deck, passes: &[(&Pass, String)]) -> Result<String> {
    if deck.kind == DeckKind::Ladder {
        return ladder_script(deck, passes);
    }
    let mut drivers = String::new();
    for pin in deck.cell.inputs() {
        let _ = writeln!(drivers, "{} {}_drive 0 pwl(0 0 1n 0)", driver_name(&pin.name), pin.name);
        let _ = writeln!(drivers, "r{} {}_drive {} {}", pin.name.to_lowercase(), pin.name, pin.name, DRIVE_OHMS);
    }
    let mut ladder = String::new();
    let mut node = output_pin(deck)?;
    for k in 1..=LADDER_SECTIONS {
        let _ = writeln!(ladder, "rw{} {} w{} 1e-3", k, node, k);
        let _ = writeln!(ladder, "cw{} w{} 0 0", k, k);
        node = format!("w{}", k);
    }
    let mut bodies = String::new();
    for (pass, hash) in passes {
        bodies.push_str(&pass_body(deck, pass, hash)?);
    }
    Ok(fill(
        CONTROL,
        &[
            ("cell", deck.cell.name.clone()),
            ("corner", deck.corner.name.to_string()),
            ("deck", deck.name.clone()),
            ("model_card", deck.model_card.clone()),
            ("netlist", "netlist.sp".to_string()),
            ("temperature", num(deck.corner.temperature)),
            ("vdd", num(deck.corner.vdd)),
            ("drivers", drivers.trim_end().to_string()),
            ("ports", deck.cell.ports.join(" ")),
            ("ladder", ladder.trim_end().to_string()),
            ("far", format!("w{}", LADDER_SECTIONS)),
            ("edge_envelope", edge_envelope(deck.corner.vdd)),
            ("passes", bodies.trim_end().to_string()),
        ],
    ))
}

/// Bare ladder: a source, 40 sections and nothing else.
fn ladder_script(deck: &Deck, passes: &[(&Pass, String)]) -> Result<String> {
    let mut ladder = String::new();
    let mut node = "l0".to_string();
    for k in 1..=LADDER_SECTIONS {
        let _ = writeln!(ladder, "rl{} {} l{} 1e-3", k, node, k);
        let _ = writeln!(ladder, "cl{} l{} 0 0", k, k);
        node = format!("l{}", k);
    }
    let mut bodies = String::new();
    for (pass, hash) in passes {
        if !matches!(pass.stimulus, Stimulus::Ladder { .. }) {
            fail!("{}: only bare-ladder passes run in the ladder deck", pass.label);
        }
        bodies.push_str(&pass_body(deck, pass, hash)?);
    }
    Ok(fill(
        LADDER_CONTROL,
        &[
            ("ladder", ladder.trim_end().to_string()),
            ("passes", bodies.trim_end().to_string()),
        ],
    ))
}

fn common_alters(deck: &Deck, pass: &Pass, waves: &BTreeMap<String, Wave>, load_ff: f64, wire: &WireLoad, rc_pin: Option<&str>) -> Result<String> {
    let mut text = String::new();
    for k in 1..=LADDER_SECTIONS {
        let _ = writeln!(text, "alter rw{} {:.9e}", k, wire.section_ohms);
        let _ = writeln!(text, "alter cw{} {:.9e}", k, wire.section_farads);
    }
    for pin in deck.cell.inputs() {
        let wave = match waves.get(&pin.name) {
            Some(w) => w,
            None => fail!("{}: no waveform for input {}", pass.label, pin.name),
        };
        let _ = writeln!(text, "alter @{}[pwl] = {}", driver_name(&pin.name), pwl(wave));
        let ohms = if Some(pin.name.as_str()) == rc_pin { RC_DRIVE_KOHM * 1e3 } else { DRIVE_OHMS };
        let _ = writeln!(text, "alter r{} {}", pin.name.to_lowercase(), ohms);
    }
    let _ = writeln!(text, "alter cload {}f", num(load_ff));
    let zero: Vec<(String, f64)> = deck.sources.iter().map(|s| (s.path.clone(), 0.0)).collect();
    let offsets = pass.offsets.as_ref().unwrap_or(&zero);
    if !deck.sources.is_empty() && offsets.len() != deck.sources.len() {
        fail!("{}: {} offsets for {} gate-offset sources", pass.label, offsets.len(), deck.sources.len());
    }
    for (path, value) in offsets {
        let _ = writeln!(text, "alter @{}[dc] = {}", path, num(*value));
    }
    Ok(text.trim_end().to_string())
}

/// Stimulus, load and offset alters of a pass, then its pacers.
fn paced_alters(deck: &Deck, pass: &Pass, waves: &BTreeMap<String, Wave>, load_ff: f64, wire: &WireLoad, pacing: Option<&Pacing>, stop: f64) -> Result<String> {
    let common = common_alters(deck, pass, waves, load_ff, wire, None)?;
    Ok(format!("{}\n{}", common, pacer_alters(pacing, pass.max_step_ps, waves, stop)))
}

fn held(deck: &Deck, state: &BTreeMap<String, u8>, stop: f64) -> BTreeMap<String, Wave> {
    let mut waves = BTreeMap::new();
    for pin in deck.cell.inputs() {
        let level = if state.get(&pin.name) == Some(&1) { deck.corner.vdd } else { 0.0 };
        waves.insert(pin.name.clone(), vec![(0.0, level), (stop, level)]);
    }
    waves
}

fn pass_body(deck: &Deck, pass: &Pass, hash: &str) -> Result<String> {
    let vdd = deck.corner.vdd;
    let common = |stop: f64, cap: f64| {
        vec![
            ("hash", hash.to_string()),
            ("print_step", num(pass.max_step_ps)),
            ("max_step", num(cap)),
            ("stop", num(stop)),
            ("half", num(vdd / 2.0)),
            ("low", num(vdd * 0.1)),
            ("high", num(vdd * 0.9)),
        ]
    };
    match &pass.stimulus {
        Stimulus::Flop { arc, slew_ps, load_ff, wire, state } => {
            let arc_def = &deck.cell.arc[*arc];
            let data_pin = deck.cell.data_pin(arc_def, state)?;
            let timeline = flop_timeline(&deck.cell, arc_def, *slew_ps, *load_ff, wire, vdd, pass.settle)?;
            let mut waves = held(deck, state, timeline.stop);
            waves.insert(arc_def.related_pin.clone(), timeline.clock.clone());
            waves.insert(data_pin, timeline.data.clone());
            let pacing = Pacing::new(&deck.cell, &timeline.paced(&deck.cell, *load_ff, wire), &waves);
            let mut values = common(timeline.stop, OPEN_STEPS * pass.max_step_ps);
            values.extend([
                ("alters", paced_alters(deck, pass, &waves, *load_ff, wire, Some(&pacing), timeline.stop)?),
                ("clock", arc_def.related_pin.clone()),
                ("pin", arc_def.pin.clone()),
                ("output", format!("w{}", LADDER_SECTIONS)),
                ("fall_start", num(timeline.fall_start)),
                ("fall_end", num(timeline.fall_end)),
                ("rise_start", num(timeline.rise_start)),
                ("rise_end", num(timeline.rise_end)),
            ]);
            Ok(fill(FLOP, &values))
        }
        Stimulus::Latch { slew_ps, load_ff, wire } => {
            let Some(phases) = &deck.cell.phases else {
                fail!("{}: a latch pass needs the cell's phases", pass.label);
            };
            let timeline = latch_timeline(&deck.cell, *slew_ps, *load_ff, wire, vdd, pass.settle)?;
            let mut waves = held(deck, &BTreeMap::new(), timeline.stop);
            waves.insert(phases.clock.clone(), timeline.clock.clone());
            waves.insert(phases.data.clone(), timeline.data.clone());
            let pacing = Pacing::new(&deck.cell, &timeline.paced(&deck.cell, *load_ff, wire), &waves);
            let mut values = common(timeline.stop, OPEN_STEPS * pass.max_step_ps);
            values.extend([
                ("alters", paced_alters(deck, pass, &waves, *load_ff, wire, Some(&pacing), timeline.stop)?),
                ("clock", phases.clock.clone()),
                ("data", phases.data.clone()),
                ("open", if phases.transparent == 1 { "rise" } else { "fall" }.to_string()),
                ("pin", output_pin(deck)?),
                ("output", format!("w{}", LADDER_SECTIONS)),
                ("data_rise_start", num(timeline.data_rise.0)),
                ("data_rise_end", num(timeline.data_rise.1)),
                ("data_fall_start", num(timeline.data_fall.0)),
                ("data_fall_end", num(timeline.data_fall.1)),
                ("clock_rise_start", num(timeline.clock_rise.0)),
                ("clock_rise_end", num(timeline.clock_rise.1)),
                ("clock_fall_start", num(timeline.clock_fall.0)),
                ("clock_fall_end", num(timeline.clock_fall.1)),
            ]);
            Ok(fill(LATCH, &values))
        }
        Stimulus::Gate { slew_ps, load_ff, wire, state } => {
            let Some(clock) = deck.cell.pin.iter().find(|p| p.clock_gate.as_deref() == Some("clock")) else {
                fail!("{}: a gate pass needs the cell's clock_gate clock pin", pass.label);
            };
            let timeline = gate_timeline(&deck.cell, *slew_ps, *load_ff, wire, vdd, pass.settle)?;
            let mut waves = held(deck, state, timeline.stop);
            waves.insert(clock.name.clone(), timeline.clock.clone());
            let pacing = Pacing::new(&deck.cell, &timeline.paced(&deck.cell, *load_ff, wire), &waves);
            let mut values = common(timeline.stop, OPEN_STEPS * pass.max_step_ps);
            values.extend([
                ("alters", paced_alters(deck, pass, &waves, *load_ff, wire, Some(&pacing), timeline.stop)?),
                ("clock", clock.name.clone()),
                ("pin", output_pin(deck)?),
                ("output", format!("w{}", LADDER_SECTIONS)),
                ("rise_start", num(timeline.rise_start)),
                ("rise_end", num(timeline.rise_end)),
                ("fall_start", num(timeline.fall_start)),
                ("fall_end", num(timeline.fall_end)),
            ]);
            Ok(fill(GATE, &values))
        }
        Stimulus::Capacitance { pin, state, .. } => {
            let timeline = pass.capacitance_timeline(vdd)?;
            let mut waves = held(deck, state, timeline.stop);
            waves.insert(pin.clone(), timeline.pin.clone());
            let mut values = common(timeline.stop, pass.max_step_ps);
            values.extend([
                ("alters", paced_alters(deck, pass, &waves, 1.0, &WireLoad::NONE, None, timeline.stop)?),
                ("pin", pin.to_lowercase()),
                ("rise_start", num(timeline.rise_start)),
                ("rise_end", num(timeline.rise_end)),
                ("fall_start", num(timeline.fall_start)),
                ("fall_end", num(timeline.fall_end)),
            ]);
            Ok(fill(CAPACITANCE, &values))
        }
        Stimulus::CapacitanceRc { pin, state } => {
            let timeline = pass.capacitance_timeline(vdd)?;
            let mut waves = held(deck, state, timeline.stop);
            waves.insert(pin.clone(), timeline.pin.clone());
            let mut values = common(timeline.stop, pass.max_step_ps);
            values.extend([
                ("alters", common_alters(deck, pass, &waves, 1.0, &WireLoad::NONE, Some(pin))? + "\n" + &pacer_alters(None, pass.max_step_ps, &waves, timeline.stop)),
                ("pin", pin.clone()),
                ("rise_start", num(timeline.rise_start)),
                ("rise_end", num(timeline.rise_end)),
                ("fall_start", num(timeline.fall_start)),
                ("fall_end", num(timeline.fall_end)),
            ]);
            Ok(fill(CAPACITANCE_RC, &values))
        }
        Stimulus::Ladder { wire } => {
            let (start, stop) = ladder_timeline(wire);
            let mut lines = String::new();
            for k in 1..=LADDER_SECTIONS {
                let _ = writeln!(lines, "alter rl{} {:.9e}", k, wire.section_ohms);
                let _ = writeln!(lines, "alter cl{} {:.9e}", k, wire.section_farads);
            }
            let mut values = common(stop, pass.max_step_ps);
            values.extend([
                ("alters", lines.trim_end().to_string()),
                ("step", pwl(&vec![(0.0, 0.0), (start, 0.0), (start + RC_STEP_PS, vdd)])),
                ("far", format!("l{}", LADDER_SECTIONS)),
            ]);
            Ok(fill(LADDER, &values))
        }
    }
}

/// A small deck for tests: an inverter-like cell with one flop arc.
#[cfg(test)]
pub fn test_deck(netlist: &str) -> Deck {
    let cell = CellDef::read(crate::cell::TEST_CELL).unwrap();
    let corner = crate::corner::by_name("tt").unwrap();
    Deck::new("test", &cell, &corner, netlist.to_string(), "none.pm", Vec::new(), "test")
}

/// A deck for tests of another cell file, with no netlist.
#[cfg(test)]
pub fn test_deck_of(text: &str) -> Deck {
    let cell = CellDef::read(text).unwrap();
    let corner = crate::corner::by_name("tt").unwrap();
    Deck::new("test", &cell, &corner, String::new(), "none.pm", Vec::new(), "test")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn profile(pmos: f64, nmos: f64) -> Profile {
        Profile { name: "t".into(), pmos, nmos }
    }

    #[test]
    fn offsets_slow_both_polarities() {
        let p = profile(0.050, 0.025);
        assert_eq!(offset_value(Polarity::N, &p), 0.025);
        assert_eq!(offset_value(Polarity::P, &p), -0.050);
    }

    #[test]
    fn flop_timeline_orders_edges() {
        let deck = test_deck("");
        let t = flop_timeline(&deck.cell, &deck.cell.arc[0], 20.0, 5.76, &WireLoad::NONE, 0.7, 1.0).unwrap();
        assert!(t.fall_start < t.fall_end && t.fall_end < t.rise_start && t.rise_start < t.rise_end);
        // the data pin settles well before each measured clock edge
        let last_data_change = t.data.iter().map(|p| p.0).filter(|&x| x < t.rise_start).fold(0.0, f64::max);
        assert!(t.rise_start - last_data_change >= SETUP_GAP_PS);
        // D = 1 is captured before the falling output, D = 0 before the rising one
        assert_eq!(t.data[0].1, 0.0);
    }

    #[test]
    fn data_changes_after_the_clock_fall_ends() {
        let deck = test_deck("");
        for slew in [5.0, 320.0] {
            let t = flop_timeline(&deck.cell, &deck.cell.arc[0], slew, 46.08, &WireLoad::NONE, 0.7, 1.0).unwrap();
            // clock falls end at points 4 and 8, data ramps start at points 1 and 3
            assert!(t.data[1].0 >= t.clock[4].0 + DATA_DELAY_PS - 1e-9);
            assert!(t.data[3].0 >= t.clock[8].0 + DATA_DELAY_PS - 1e-9);
            for wave in [&t.clock, &t.data] {
                assert!(wave.windows(2).all(|p| p[1].0 > p[0].0));
            }
        }
    }

    fn wire_of(length_um: f64) -> WireLoad {
        let resistance_kohm = 0.0323151 * length_um;
        let capacitance_ff = 0.173323 * length_um;
        WireLoad { length_um, resistance_kohm, capacitance_ff, section_ohms: resistance_kohm * 1e3 / 40.0, section_farads: capacitance_ff * 1e-15 / 40.0 }
    }

    #[test]
    fn window_and_step_grow_with_the_wire() {
        let deck = test_deck("");
        let wire = wire_of(200.0);
        // 5 kohm into 34.66 + 0.72 fF, plus 6.46 kohm into 17.33 + 0.72 fF
        let tau = wire.time_constant_ps(5.0, 0.72);
        let hand = 5.0 * (0.173323 * 200.0 + 0.72) + 0.0323151 * 200.0 * (0.173323 * 100.0 + 0.72);
        assert!((tau - hand).abs() < 1e-9 && (tau - 293.5).abs() < 1.0, "{}", tau);
        let bare = flop_timeline(&deck.cell, &deck.cell.arc[0], 20.0, 0.72, &WireLoad::NONE, 0.7, 1.0).unwrap();
        let wired = flop_timeline(&deck.cell, &deck.cell.arc[0], 20.0, 0.72, &wire, 0.7, 1.0).unwrap();
        assert!((wired.segment - bare.segment - SETTLE_TAU * (tau - 5.0 * 0.72)).abs() < 1e-9);
        assert_eq!(max_step_ps(&deck.cell, 0.72, &WireLoad::NONE), MIN_STEP_PS);
        assert_eq!(max_step_ps(&deck.cell, 0.72, &wire), MAX_STEP_PS);
        assert!((max_step_ps(&deck.cell, 0.72, &wire_of(25.0)) - (2.2 * 5.0 * (0.72 + 0.173323 * 25.0) + 10.0) / 40.0).abs() < 1e-12);
    }

    #[test]
    fn settle_twin_doubles_the_window_after_the_ramp() {
        let flop = test_deck("");
        let gate = test_deck_of(crate::cell::TEST_GATE);
        let latch = latch_cell(crate::cell::TEST_LATCH);
        let wire = wire_of(100.0);
        let windows = |settle: f64| {
            let f = flop_timeline(&flop.cell, &flop.cell.arc[0], 40.0, 5.76, &wire, 0.7, settle).unwrap();
            let g = gate_timeline(&gate.cell, 40.0, 5.76, &wire, 0.7, settle).unwrap();
            let l = latch_timeline(&latch, 40.0, 5.76, &wire, 0.7, settle).unwrap();
            [(f.ramp, f.segment), (g.ramp, g.segment), (l.ramp, l.segment)]
        };
        let cells = [&flop.cell, &gate.cell, &latch];
        for (k, ((ramp, segment), (twin_ramp, twin_segment))) in windows(1.0).into_iter().zip(windows(SETTLE_TWIN)).enumerate() {
            let settle = cells[k].intrinsic_ps + SETTLE_TAU * wire.time_constant_ps(cells[k].drive_kohm, 5.76);
            assert_eq!((ramp, twin_ramp), (50.0, 50.0));
            assert!((segment - ramp - settle).abs() < 1e-9);
            assert!((twin_segment - twin_ramp - 2.0 * settle).abs() < 1e-9);
        }

        // the twin of a pass near the limit still runs, under its own limit
        let normal = latch_timeline(&latch, 320.0, 92.16, &wire_of(200.0), 0.7, 1.0).unwrap();
        assert!(normal.stop > WINDOW_LIMIT_PS / 2.0, "{}", normal.stop);
        latch_timeline(&latch, 320.0, 92.16, &wire_of(200.0), 0.7, SETTLE_TWIN).unwrap();
    }

    #[test]
    fn settle_twin_hashes_apart_and_normal_passes_keep_their_hash() {
        let flop = test_deck("x");
        let gate = test_deck_of(crate::cell::TEST_GATE);
        let latch = test_deck_of(crate::cell::TEST_LATCH);
        let state = BTreeMap::from([("ENA".to_string(), 1u8), ("SE".to_string(), 0u8)]);
        let pass = |stimulus| Pass { deck: 0, label: "p".into(), stimulus, max_step_ps: 0.75, settle: 1.0, offsets: None };
        let passes = [
            (pass(Stimulus::Flop { arc: 0, slew_ps: 20.0, load_ff: 5.76, wire: wire_of(100.0), state: BTreeMap::new() }), &flop),
            (pass(Stimulus::Latch { slew_ps: 320.0, load_ff: 1.44, wire: WireLoad::NONE }), &latch),
            (pass(Stimulus::Gate { slew_ps: 5.0, load_ff: 46.08, wire: wire_of(100.0), state }), &gate),
        ];

        // Hashes of the paced step control and the saved vectors. A change
        // here sends every cached pass back to ngspice.
        let before = ["e968d44867455db73a6cce85", "a736ff39d48f034c8606f6d5", "945a177903e9b028aca22b8b"];
        for ((normal, deck), hash) in passes.iter().zip(before) {
            assert_eq!(normal.hash(deck), hash);
            let twin = Pass { settle: SETTLE_TWIN, ..normal.clone() };
            assert_ne!(twin.hash(deck), hash);
        }
    }

    #[test]
    fn envelope_merges_close_windows_and_clears_input_corners() {
        let step = 2.0;
        let wave = envelope(&[(100.0, 200.0), (300.0, 400.0), (205.0, 250.0)], step, &[], 1000.0);
        assert_eq!(wave, vec![(0.0, 0.0), (96.0, 0.0), (98.0, 1.0), (250.0, 1.0), (252.0, 0.0), (296.0, 0.0), (298.0, 1.0), (400.0, 1.0), (402.0, 0.0), (1000.0, 0.0)]);

        // a corner on an input corner moves a quarter step later
        let wave = envelope(&[(100.0, 200.0)], step, &[96.0, 200.005], 1000.0);
        assert_eq!(wave[1], (96.5, 0.0));
        assert_eq!(wave[3], (200.5, 1.0));

        // a window that reaches the stop holds to it
        let wave = envelope(&[(100.0, 999.0)], step, &[], 1000.0);
        assert_eq!(wave.last(), Some(&(1000.0, 1.0)));
        assert!(wave.windows(2).all(|p| p[1].0 > p[0].0));
    }

    #[test]
    fn paced_windows_cover_each_measured_edge() {
        let deck = test_deck("");
        let wire = wire_of(100.0);
        let t = flop_timeline(&deck.cell, &deck.cell.arc[0], 320.0, 46.08, &wire, 0.7, 1.0).unwrap();
        let paced = t.paced(&deck.cell, 46.08, &wire);
        assert_eq!(paced.iter().map(|p| p.0).collect::<Vec<_>>(), vec![Edge::Fall, Edge::Rise]);
        for ((_, (start, end)), (from, to)) in paced.iter().zip([(t.fall_start, t.fall_end), (t.rise_start, t.rise_end)]) {
            assert_eq!(*start, from + EDGE_LEAD * t.ramp);
            assert!(*end <= to && *end > from + t.ramp);
        }
        let script = control_script(&deck, &[(&Pass { deck: 0, label: "p".into(), stimulus: Stimulus::Flop { arc: 0, slew_ps: 320.0, load_ff: 46.08, wire, state: BTreeMap::new() }, max_step_ps: 2.5, settle: 1.0, offsets: None }, "h".to_string())]).unwrap();
        assert!(script.contains(&format!("tran 2.5p {}p 0 20p uic", num(t.stop))), "{}", script);
        assert!(script.contains("alter @vpace_edge_period[dc] = 7.5"));

        // the input pacer runs from the uic start to the intrinsic time after the first ramp
        let first_end = t.clock[2].0;
        let start = format!("alter @vpace_input[pwl] = [ 0p 1 {}p 1 ", num(first_end + deck.cell.intrinsic_ps));
        assert!(script.contains(&start), "{}", script.lines().find(|l| l.starts_with("alter @vpace_input[")).unwrap());
    }

    #[test]
    fn ladder_alters_follow_the_wire() {
        let deck = test_deck("");
        let pass = Pass {
            deck: 0,
            label: "p".into(),
            stimulus: Stimulus::Flop { arc: 0, slew_ps: 20.0, load_ff: 1.0, wire: wire_of(100.0), state: BTreeMap::new() },
            max_step_ps: 1.0,
            settle: 1.0,
            offsets: None,
        };
        let script = control_script(&deck, &[(&pass, "h".to_string())]).unwrap();
        assert!(script.contains("rw40 w39 w40 1e-3") && script.contains("cload w40 0 1f"));
        assert!(script.contains("alter rw40 8.078775000e1") && script.contains("alter cw1 4.333075000e-16"), "{}", script);
        assert!(script.contains("v(w40)") && script.contains("v(QN)"));
        let bare = Pass { stimulus: Stimulus::Flop { arc: 0, slew_ps: 20.0, load_ff: 1.0, wire: WireLoad::NONE, state: BTreeMap::new() }, ..pass.clone() };
        let script = control_script(&deck, &[(&bare, "h".to_string())]).unwrap();
        assert!(script.contains("alter rw17 1.000000000e-3") && script.contains("alter cw17 0.000000000e0"), "{}", script);
        assert_ne!(pass.hash(&deck), bare.hash(&deck));
    }

    #[test]
    fn window_limit_fails_with_its_own_message() {
        let deck = test_deck("");
        let err = flop_timeline(&deck.cell, &deck.cell.arc[0], 320.0, 2000.0, &WireLoad::NONE, 0.7, 1.0).unwrap_err();
        assert!(err.0.contains("50 ns"));
    }

    #[test]
    fn fresh_hash_ignores_offsets_and_aged_hash_follows_them() {
        let deck = test_deck("x");
        let pass = |offsets| Pass {
            deck: 0,
            label: "p".into(),
            stimulus: Stimulus::Flop { arc: 0, slew_ps: 20.0, load_ff: 1.0, wire: WireLoad::NONE, state: BTreeMap::new() },
            max_step_ps: 1.0,
            settle: 1.0,
            offsets,
        };
        let fresh = pass(None).hash(&deck);
        let aged = pass(Some(vec![("v.xdut.vgm0".to_string(), 0.025)])).hash(&deck);
        let wrong = pass(Some(vec![("v.xdut.vgm0".to_string(), -0.025)])).hash(&deck);
        assert_ne!(fresh, aged);
        assert_ne!(aged, wrong);
        assert_eq!(fresh, pass(None).hash(&deck));
        assert_ne!(fresh, pass(None).hash(&test_deck("y")));
    }

    #[test]
    fn capacitance_times_stay_as_hashed() {
        let pass = |stimulus| Pass { deck: 0, label: "p".into(), stimulus, max_step_ps: 1.0, settle: 1.0, offsets: None };
        let charge = pass(Stimulus::Capacitance { pin: "D".into(), state: BTreeMap::new(), slew_ps: 20.0 });
        let resistor = pass(Stimulus::CapacitanceRc { pin: "D".into(), state: BTreeMap::new() });

        // a change of either timeline changes the key of every cached capacitance pass
        let levels = [0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.0];
        let timeline = |times: [f64; 5], pin: [f64; 9]| CapacitanceTimeline {
            rise_start: times[0],
            rise_end: times[1],
            fall_start: times[2],
            fall_end: times[3],
            stop: times[4],
            pin: pin.into_iter().zip(levels).collect(),
        };
        assert_eq!(charge.capacitance_timeline(0.7).unwrap(),   timeline([700.0, 875.0,  876.0,  1051.0, 1052.0], [0.0, 50.0, 75.0, 275.0, 300.0, 700.0, 725.0, 876.0,  901.0]));
        assert_eq!(resistor.capacitance_timeline(0.7).unwrap(), timeline([652.0, 1053.0, 1054.0, 1455.0, 1456.0], [0.0, 50.0, 51.0, 251.0, 252.0, 652.0, 653.0, 1054.0, 1055.0]));

        let flop = pass(Stimulus::Flop { arc: 0, slew_ps: 20.0, load_ff: 1.0, wire: WireLoad::NONE, state: BTreeMap::new() });
        assert!(flop.capacitance_timeline(0.7).unwrap_err().0.contains("not a capacitance pass"));
    }

    #[test]
    fn number_text() {
        assert_eq!(num(5.76), "5.76");
        assert_eq!(num(320.0), "320");
        assert_eq!(num(-0.0), "0");
        assert_eq!(num(-0.05), "-0.05");
    }

    fn latch_cell(text: &str) -> CellDef {
        CellDef::read(text).unwrap()
    }

    #[test]
    fn wave_level_between_and_past_its_points() {
        let wave: Wave = vec![(0.0, 0.1), (10.0, 0.3), (30.0, 0.7)];
        assert_eq!(level_at(&wave, -5.0), 0.1);
        assert!((level_at(&wave, 5.0) - 0.2).abs() < 1e-12);
        assert!((level_at(&wave, 25.0) - 0.6).abs() < 1e-12);
        assert_eq!(level_at(&wave, 10.0), 0.3);
        assert_eq!(level_at(&wave, 40.0), 0.7);
    }

    #[test]
    fn latch_timeline_in_both_senses() {
        for (text, open) in [(crate::cell::TEST_LATCH.to_string(), 0.7), (crate::cell::test_low_latch(), 0.0)] {
            let cell = latch_cell(&text);
            for (slew, load, wire) in [(5.0, 46.08, wire_of(200.0)), (320.0, 0.72, WireLoad::NONE), (20.0, 1.44, wire_of(100.0)), (40.0, 92.16, wire_of(25.0))] {
                let t = latch_timeline(&cell, slew, load, &wire, 0.7, 1.0).unwrap();
                assert!(t.data_rise.1 < t.data_fall.0 && t.data_fall.1 < t.clock_rise.0 && t.clock_rise.1 < t.clock_fall.0);
                assert!(t.clock_fall.1 < t.stop);
                assert_eq!(level_at(&t.clock, t.data_rise.0), open);
                assert_eq!(level_at(&t.clock, t.clock_rise.0 + t.ramp), open);
                assert_eq!(level_at(&t.clock, t.clock_rise.0), 0.7 - open);
                assert_eq!(level_at(&t.data, t.clock_rise.0), 0.7);
                assert_eq!(level_at(&t.data, t.clock_fall.0), 0.0);
            }
        }
    }

    #[test]
    fn latch_stimulus_in_the_wrong_phase_fails() {
        let high = latch_cell(crate::cell::TEST_LATCH);
        let t = latch_timeline(&high, 20.0, 5.76, &WireLoad::NONE, 0.7, 1.0).unwrap();
        check_phases(&t, 1, 0.7).unwrap();

        // the same waves read as a low-transparent latch
        let err = check_phases(&t, 0, 0.7).unwrap_err();
        assert!(err.0.contains("while the latch is opaque"), "{}", err);

        // a data edge measured after the latch has closed
        let mut late = t.clone();
        late.data_rise = (t.clock_rise.0 - 100.0, t.clock_rise.0 - 10.0);
        let err = check_phases(&late, 1, 0.7).unwrap_err();
        assert!(err.0.contains("data rise edge while the latch is opaque"), "{}", err);

        // a clock edge measured where the latch closes
        let mut closing = t.clone();
        let close = t.clock.iter().rev().find(|p| p.0 < t.clock_fall.0 && p.1 == 0.7).unwrap().0;
        closing.clock_fall = (close, close + 50.0);
        let err = check_phases(&closing, 1, 0.7).unwrap_err();
        assert!(err.0.contains("does not open the latch"), "{}", err);

        // the data rises before the latch closes, so it stores a high state
        let mut stored = t.clone();
        let close = t.data_fall.1 + 1.0;
        let shift = t.clock_rise.0 - SETUP_GAP_PS - close + 100.0;
        for point in stored.data.iter_mut().filter(|p| p.0 > close && p.0 < t.clock_rise.0) {
            point.0 -= shift;
        }
        let err = check_phases(&stored, 1, 0.7).unwrap_err();
        assert!(err.0.contains("stores no opposite state before the clock rise edge"), "{}", err);
    }

    #[test]
    fn latch_script_names_both_arcs() {
        let cell = latch_cell(&crate::cell::test_low_latch());
        let corner = crate::corner::by_name("tt").unwrap();
        let deck = Deck::new("test", &cell, &corner, String::new(), "none.pm", Vec::new(), "test");
        let pass = Pass {
            deck: 0,
            label: "p".into(),
            stimulus: Stimulus::Latch { slew_ps: 20.0, load_ff: 1.0, wire: WireLoad::NONE },
            max_step_ps: 1.0,
            settle: 1.0,
            offsets: None,
        };
        let script = control_script(&deck, &[(&pass, "h".to_string())]).unwrap();
        assert!(script.contains("meas tran clock_in_rise when v(CLK)=0.35 fall=1"), "{}", script);
        assert!(script.contains("meas tran data_in_fall when v(D)=0.35 fall=1"), "{}", script);
        assert!(script.contains("v(Q)") && !script.contains("{{"), "{}", script);
    }

    /// Vectors kept by each tran of a script, after the save check, and the
    /// same script with each saved vector left out in turn, which must fail.
    fn kept_vectors(script: &str) -> Vec<Vec<String>> {
        let runs = crate::run::check_saves(script).unwrap_or_else(|e| panic!("{}\n{}", e, script));
        for (number, line) in script.lines().enumerate().filter(|(_, l)| l.starts_with("save ")) {
            for vector in line.split_whitespace().skip(1) {
                let shorter = line.replace(&format!(" {}", vector), "");
                let mut lines: Vec<&str> = script.lines().collect();
                lines[number] = &shorter;
                let text = lines.join("\n");
                let err = crate::run::check_saves(&text).unwrap_err();
                assert!(err.0.contains(&format!("reads {} in", vector)), "{}: {}", vector, err);
            }
        }
        runs.into_iter().map(|run| run.into_iter().collect()).collect()
    }

    #[test]
    fn every_script_kind_saves_what_its_measures_read() {
        let pass = |stimulus| Pass { deck: 0, label: "p".into(), stimulus, max_step_ps: 1.0, settle: 1.0, offsets: None };
        let names = |list: &[&str]| list.iter().map(|n| n.to_string()).collect::<Vec<String>>();

        // Flop and both capacitance kinds in one script
        let flop = test_deck("");
        let passes = [
            pass(Stimulus::Flop { arc: 0, slew_ps: 20.0, load_ff: 1.0, wire: wire_of(100.0), state: BTreeMap::new() }),
            pass(Stimulus::Capacitance { pin: "D".into(), state: BTreeMap::new(), slew_ps: 20.0 }),
            pass(Stimulus::CapacitanceRc { pin: "CLK".into(), state: BTreeMap::new() }),
        ];
        let list: Vec<(&Pass, String)> = passes.iter().enumerate().map(|(k, p)| (p, format!("h{}", k))).collect();
        let script = control_script(&flop, &list).unwrap();
        assert_eq!(
            kept_vectors(&script),
            [names(&["clk", "qn", "time", "w40"]), names(&["d", "time", "vd#branch"]), names(&["clk", "time", "vclk#branch"])]
        );

        // Latch, gate and bare ladder
        let latch = test_deck_of(crate::cell::TEST_LATCH);
        let script = control_script(&latch, &[(&pass(Stimulus::Latch { slew_ps: 20.0, load_ff: 1.0, wire: WireLoad::NONE }), "h".into())]).unwrap();
        assert_eq!(kept_vectors(&script), [names(&["clk", "d", "q", "time", "w40"])]);

        let gate = test_deck_of(crate::cell::TEST_GATE);
        let state = BTreeMap::from([("ENA".to_string(), 1u8), ("SE".to_string(), 0u8)]);
        let script = control_script(&gate, &[(&pass(Stimulus::Gate { slew_ps: 20.0, load_ff: 1.0, wire: WireLoad::NONE, state }), "h".into())]).unwrap();
        assert_eq!(kept_vectors(&script), [names(&["clk", "gclk", "time", "w40"])]);

        let cell = CellDef::read(crate::cell::TEST_CELL).unwrap();
        let corner = crate::corner::by_name("tt").unwrap();
        let ladder = Deck::new("ladder", &cell, &corner, String::new(), "none.pm", Vec::new(), "test");
        let script = control_script(&ladder, &[(&pass(Stimulus::Ladder { wire: wire_of(25.0) }), "h".into())]).unwrap();
        assert_eq!(kept_vectors(&script), [names(&["l0", "l40", "time"])]);
    }

    #[test]
    fn gate_script_holds_the_state_and_times_both_clock_edges() {
        let deck = test_deck_of(crate::cell::TEST_GATE);
        let state = BTreeMap::from([("ENA".to_string(), 0u8), ("SE".to_string(), 1u8)]);
        let pass = Pass {
            deck: 0,
            label: "p".into(),
            stimulus: Stimulus::Gate { slew_ps: 20.0, load_ff: 1.0, wire: WireLoad::NONE, state },
            max_step_ps: 1.0,
            settle: 1.0,
            offsets: None,
        };
        let script = control_script(&deck, &[(&pass, "h".to_string())]).unwrap();
        assert!(script.contains("meas tran clk_rise when v(CLK)=0.35 rise=1"), "{}", script);
        assert!(script.contains("meas tran clk_fall when v(CLK)=0.35 fall=1"), "{}", script);
        assert!(script.contains("alter @vse[pwl] = [ 0p 0.7 "), "{}", script);
        assert!(script.contains("alter @vena[pwl] = [ 0p 0 "), "{}", script);
        assert!(script.contains("v(GCLK)") && !script.contains("{{"), "{}", script);

        let t = gate_timeline(&deck.cell, 20.0, 1.0, &WireLoad::NONE, 0.7, 1.0).unwrap();
        assert_eq!(level_at(&t.clock, t.rise_start), 0.0);
        assert_eq!(level_at(&t.clock, t.fall_start), 0.7);
        assert_eq!(level_at(&t.clock, t.stop), 0.0);
        assert!(t.rise_start >= SETUP_GAP_PS && t.rise_end < t.fall_start && t.fall_end < t.stop);
    }
}
