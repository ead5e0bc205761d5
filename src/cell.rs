// ----------------------------------------------------------------------------
// cell.rs : cell definition files
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::fail;
use crate::model::{Direction, Edge, Error, Result};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellDef {
    pub name: String,
    /// Kit netlist under $PDK_ROOT/asap7/netlist.
    pub netlist: String,
    /// Platform Liberty under $FLOW_HOME/platforms/asap7/lib/NLDM, with
    /// {corner} standing for TT, SS or FF.
    pub liberty: String,
    /// Platform LEF under $FLOW_HOME/platforms/asap7/lef.
    pub lef: String,
    /// Subcircuit ports in netlist order.
    pub ports: Vec<String>,
    /// Conservative driver resistance in kohm, used to size windows.
    pub drive_kohm: f64,
    /// Intrinsic delay allowance in ps, added to every window.
    pub intrinsic_ps: f64,
    pub pin: Vec<PinDef>,
    pub storage: Option<StorageDef>,
    /// Liberty clock_gating_integrated_cell of a clock gate.
    pub clock_gating_integrated_cell: Option<String>,
    /// Clock levels of a latch, for its stimulus.
    pub phases: Option<PhasesDef>,
    pub arc: Vec<ArcDef>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinDef {
    pub name: String,
    pub direction: String,
    #[serde(default)]
    pub clock: bool,
    pub function: Option<String>,
    /// Clock-gate role: "clock", "enable", "test" or "out".
    pub clock_gate: Option<String>,
    pub state_function: Option<String>,
    /// Levels of the other inputs while this pin's capacitance is measured.
    #[serde(default)]
    pub capacitance_states: Vec<BTreeMap<String, u8>>,
}

/// An `ff` or `latch` group, or a `statetable` whose variables are its
/// input list and its internal node.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StorageDef {
    pub kind: String,
    pub variables: [String; 2],
    pub attributes: Vec<[String; 2]>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PhasesDef {
    pub clock: String,
    pub data: String,
    /// Clock level at which the output follows the data
    pub transparent: u8,
    /// Clock level at which the stored state is held
    pub opaque: u8,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArcDef {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    /// Stimulus kind: "flop", "latch" or "gate".
    pub stimulus: String,
    /// Flop: data level captured for a rising and for a falling output.
    pub rise_data: Option<u8>,
    pub fall_data: Option<u8>,
    /// Levels of the other inputs during the measured edges. The table
    /// holds the slowest of them at every point. A flop's data pin is the
    /// one input that a state leaves free besides the clock.
    #[serde(default)]
    pub side_states: Vec<BTreeMap<String, u8>>,
}

/// What a timing pass measures for an arc.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Flop,
    /// Clock to output as the latch opens
    LatchClock,
    /// Data to output while the latch is transparent
    LatchData,
    /// Clock to gated clock of a clock gate held open
    Gate,
}

impl CellDef {
    pub fn read(text: &str) -> Result<CellDef> {
        let cell: CellDef = toml::from_str(text).map_err(|e| Error(format!("cell file: {}", e.message())))?;
        cell.validate()?;
        Ok(cell)
    }

    pub fn load(path: &Path) -> Result<CellDef> {
        let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
        CellDef::read(&text).map_err(|e| Error(format!("{}: {}", path.display(), e)))
    }

    fn validate(&self) -> Result<()> {
        if !(self.drive_kohm.is_finite() && self.drive_kohm > 0.0) {
            fail!("cell file: drive_kohm must be a positive number");
        }
        if !(self.intrinsic_ps.is_finite() && self.intrinsic_ps > 0.0) {
            fail!("cell file: intrinsic_ps must be a positive number");
        }
        for pin in &self.pin {
            let internal = pin.direction == "internal";
            if self.ports.contains(&pin.name) == internal {
                let what = if internal { "an internal pin must not be a port" } else { "it is not a port" };
                fail!("cell file: pin '{}': {}", pin.name, what);
            }
            if !["input", "output", "internal"].contains(&pin.direction.as_str()) {
                fail!("cell file: pin '{}' has direction '{}'", pin.name, pin.direction);
            }
        }
        self.validate_clock_gate()?;
        if let Some(storage) = self.storage.as_ref().filter(|s| s.kind == "statetable") {
            for name in storage.variables[0].split_whitespace() {
                if self.direction(name) != Some(Direction::Input) {
                    fail!("cell file: statetable input '{}' is not an input pin", name);
                }
            }
            if self.direction(&storage.variables[1]) != Some(Direction::Internal) {
                fail!("cell file: statetable node '{}' is not an internal pin", storage.variables[1]);
            }
            if storage.attributes.len() != 1 || storage.attributes[0][0] != "table" {
                fail!("cell file: a statetable takes one attribute, its table");
            }
        }
        for port in ["VDD", "VSS"] {
            if !self.ports.iter().any(|p| p == port) {
                fail!("cell file: port {} is missing", port);
            }
        }
        if let Some(phases) = &self.phases {
            if !self.arc.iter().any(|a| a.stimulus == "latch") {
                fail!("cell file: [phases] is given but no arc has the latch stimulus");
            }
            self.validate_phases(phases)?;
        }
        for arc in &self.arc {
            for (key, name, direction, what) in [("related_pin", &arc.related_pin, Direction::Input, "input"), ("pin", &arc.pin, Direction::Output, "output")] {
                if self.direction(name) != Some(direction) {
                    fail!("cell file: {} '{}' of an arc is not an {} pin of the cell", key, name, what);
                }
            }
            for state in &arc.side_states {
                for (name, level) in state {
                    if self.direction(name) != Some(Direction::Input) {
                        fail!("cell file: side_states of arc {} name '{}', which is not an input pin", arc.label(), name);
                    }
                    if *level > 1 {
                        fail!("cell file: side_states of arc {} set {} to {}", arc.label(), name, level);
                    }
                }
            }
            match arc.stimulus.as_str() {
                "flop" => self.validate_flop(arc)?,
                "latch" => self.validate_latch(arc)?,
                "gate" => self.validate_gate(arc)?,
                other => fail!("cell file: stimulus '{}' is not built in this release", other),
            }
            if let Some(when) = &arc.when {
                for state in &arc.side_states {
                    if !condition_holds(when, state).map_err(|e| Error(format!("cell file: when of arc {}: {}", arc.label(), e.0)))? {
                        fail!("cell file: side_states of arc {}: the state {:?} is outside its when \"{}\"", arc.label(), state, when);
                    }
                }
            }
            if let Some(state) = self.allowed_states(arc)?.into_iter().find(|s| !arc.states().contains(s)) {
                fail!("cell file: side_states of arc {} leave out {:?}, which the arc allows; every allowed state is screened", arc.label(), state);
            }
        }
        Ok(())
    }

    /// Every side state that an arc allows. A gate arc allows each level of
    /// its held pins under its `when`. A flop arc allows, for each data pin
    /// that its listed states name, each level of the other held pins under
    /// which that pin still sets the next state. Other arcs allow their
    /// listed states.
    pub fn allowed_states(&self, arc: &ArcDef) -> Result<Vec<BTreeMap<String, u8>>> {
        let condition = |state: &BTreeMap<String, u8>| -> Result<bool> {
            match &arc.when {
                Some(when) => condition_holds(when, state),
                None => Ok(true),
            }
        };
        let next_state = self.storage.as_ref().and_then(|s| s.attributes.iter().find(|a| a[0] == "next_state")).map(|a| a[1].clone());
        let mut allowed = Vec::new();
        match (arc.stimulus.as_str(), &next_state) {
            ("gate", _) if arc.when.is_some() => {
                let held: Vec<String> = self.inputs().into_iter().map(|p| p.name.clone()).filter(|n| *n != arc.related_pin).collect();
                for state in every_level(&held)? {
                    if condition(&state)? {
                        allowed.push(state);
                    }
                }
            }
            ("flop", Some(next_state)) => {
                let mut data_pins = Vec::new();
                for state in arc.states() {
                    let pin = self.data_pin(arc, &state)?;
                    if !data_pins.contains(&pin) {
                        data_pins.push(pin);
                    }
                }
                for data in data_pins {
                    let held: Vec<String> = self.inputs().into_iter().map(|p| p.name.clone()).filter(|n| *n != arc.related_pin && *n != data).collect();
                    for state in every_level(&held)? {
                        let mut levels = state.clone();
                        let mut next = Vec::new();
                        for level in [0, 1] {
                            levels.insert(data.clone(), level);
                            next.push(condition_holds(next_state, &levels).map_err(|e| Error(format!("cell file: next_state: {}", e.0)))?);
                        }
                        if next[0] != next[1] && condition(&state)? {
                            allowed.push(state);
                        }
                    }
                }
                if let Some(state) = arc.states().into_iter().find(|s| !allowed.contains(s)) {
                    fail!("cell file: side_states of arc {}: in the state {:?} the data pin does not set the next state", arc.label(), state);
                }
            }
            _ => allowed = arc.states(),
        }
        Ok(allowed)
    }

    /// Inputs that a side state leaves free, the arc's own related pin aside.
    fn free_inputs(&self, arc: &ArcDef, state: &BTreeMap<String, u8>) -> Vec<String> {
        self.inputs().into_iter().map(|p| p.name.clone()).filter(|name| *name != arc.related_pin && !state.contains_key(name)).collect()
    }

    /// Data pin of a flop pass in one side state.
    pub fn data_pin(&self, arc: &ArcDef, state: &BTreeMap<String, u8>) -> Result<String> {
        let free = self.free_inputs(arc, state);
        match free.as_slice() {
            [data] => Ok(data.clone()),
            _ => fail!(
                "cell file: side_states of arc {}: the state {:?} leaves [{}] free, but a flop state must hold every input except the clock and one data pin",
                arc.label(), state, free.join(", ")
            ),
        }
    }

    fn validate_flop(&self, arc: &ArcDef) -> Result<()> {
        let label = arc.label();
        let (Some(rise), Some(fall)) = (arc.rise_data, arc.fall_data) else {
            fail!("cell file: flop arc {} needs rise_data and fall_data", label);
        };
        if rise > 1 || fall > 1 || rise == fall {
            fail!("cell file: rise_data and fall_data must be 0 and 1 in some order");
        }
        for state in arc.states() {
            if state.contains_key(&arc.related_pin) {
                fail!("cell file: side_states of arc {} hold {}, which the stimulus drives", label, arc.related_pin);
            }
            self.data_pin(arc, &state)?;
        }
        Ok(())
    }

    /// A clock-gate arc is measured with the gate held open, so every state
    /// must hold each input other than the clock.
    fn validate_gate(&self, arc: &ArcDef) -> Result<()> {
        let label = arc.label();
        if self.clock_gating_integrated_cell.is_none() {
            fail!("cell file: gate arc {} needs clock_gating_integrated_cell", label);
        }
        if arc.rise_data.is_some() || arc.fall_data.is_some() {
            fail!("cell file: gate arc {} takes no rise_data or fall_data", label);
        }
        if !self.pin_def(&arc.related_pin).is_some_and(|p| p.clock_gate.as_deref() == Some("clock")) {
            fail!("cell file: gate arc {} must start at the clock_gate = \"clock\" pin", label);
        }
        if !self.pin_def(&arc.pin).is_some_and(|p| p.clock_gate.as_deref() == Some("out")) {
            fail!("cell file: gate arc {} must end at the clock_gate = \"out\" pin", label);
        }
        if arc.side_states.is_empty() {
            fail!("cell file: gate arc {} has no side_states; each must hold the enable and test pins open", label);
        }
        for state in &arc.side_states {
            if state.contains_key(&arc.related_pin) {
                fail!("cell file: side_states of arc {} hold {}, which the stimulus drives", label, arc.related_pin);
            }
            let free = self.free_inputs(arc, state);
            if !free.is_empty() {
                fail!("cell file: side_states of arc {}: the state {:?} leaves [{}] free", label, state, free.join(", "));
            }
        }
        Ok(())
    }

    /// One pin for each clock-gate role, and the roles only on a clock gate.
    fn validate_clock_gate(&self) -> Result<()> {
        let roles: Vec<(&str, &PinDef)> = self.pin.iter().filter_map(|p| p.clock_gate.as_deref().map(|r| (r, p))).collect();
        if roles.is_empty() {
            return Ok(());
        }
        if self.clock_gating_integrated_cell.is_none() {
            fail!("cell file: pins have a clock_gate role, but clock_gating_integrated_cell is not given");
        }
        for (role, direction) in [("clock", "input"), ("enable", "input"), ("test", "input"), ("out", "output")] {
            let pins: Vec<&&PinDef> = roles.iter().filter(|(r, _)| *r == role).map(|(_, p)| p).collect();
            match pins.as_slice() {
                [pin] if pin.direction == direction => {}
                [pin] => fail!("cell file: clock_gate \"{}\" pin '{}' must be an {}", role, pin.name, direction),
                _ => fail!("cell file: clock_gate \"{}\" must be given on exactly one pin", role),
            }
        }
        if let Some((role, pin)) = roles.iter().find(|(r, _)| !["clock", "enable", "test", "out"].contains(r)) {
            fail!("cell file: pin '{}' has clock_gate \"{}\"", pin.name, role);
        }
        Ok(())
    }

    /// A latch arc is measured only in its own phase: clock to output on the
    /// edge that opens the latch, data to output with the clock held at the
    /// transparent level.
    fn validate_latch(&self, arc: &ArcDef) -> Result<()> {
        let label = arc.label();
        let Some(phases) = &self.phases else {
            fail!("cell file: latch arc {} needs a [phases] table", label);
        };
        if arc.rise_data.is_some() || arc.fall_data.is_some() {
            fail!("cell file: latch arc {} takes its levels from [phases], not rise_data or fall_data", label);
        }
        let opening = if phases.transparent == 1 { "rising_edge" } else { "falling_edge" };
        if arc.related_pin == phases.clock {
            if arc.timing_type != opening {
                fail!(
                    "cell file: arc {} is timed as {}, but the latch opens on its {}",
                    label, arc.timing_type, opening
                );
            }
            if !arc.side_states.is_empty() {
                fail!("cell file: clock arc {} of a latch takes no side states", label);
            }
        } else if arc.related_pin == phases.data {
            if arc.timing_type != "combinational" {
                fail!("cell file: data arc {} of a latch must be combinational", label);
            }
            let held = BTreeMap::from([(phases.clock.clone(), phases.transparent)]);
            if arc.side_states != vec![held] {
                fail!(
                    "cell file: data arc {} must have side_states = [{{ {} = {} }}], the transparent phase",
                    label, phases.clock, phases.transparent
                );
            }
        } else {
            fail!("cell file: latch arc {} starts at neither the clock nor the data pin", label);
        }
        Ok(())
    }

    /// Checks of the latch phases that hold for the whole cell.
    fn validate_phases(&self, phases: &PhasesDef) -> Result<()> {
        if phases.transparent > 1 || phases.opaque > 1 || phases.transparent == phases.opaque {
            fail!("cell file: phases transparent and opaque must be 0 and 1 in some order");
        }
        for name in [&phases.clock, &phases.data] {
            if self.direction(name) != Some(Direction::Input) {
                fail!("cell file: phases name '{}', which is not an input pin", name);
            }
        }
        if !self.pin_def(&phases.clock).is_some_and(|p| p.clock) {
            fail!("cell file: phases clock '{}' is not a clock pin", phases.clock);
        }
        if let Some(storage) = &self.storage {
            let enable = storage.attributes.iter().find(|a| a[0] == "enable").map(|a| a[1].clone());
            let expected = if phases.transparent == 1 { phases.clock.clone() } else { format!("!{}", phases.clock) };
            if storage.kind != "latch" || enable.as_deref() != Some(expected.as_str()) {
                fail!("cell file: latch storage must have enable \"{}\" for transparent = {}", expected, phases.transparent);
            }
        }
        let mut outputs = self.arc.iter().filter(|a| a.stimulus == "latch").map(|a| &a.pin);
        if let Some(first) = outputs.next() {
            if outputs.any(|pin| pin != first) {
                fail!("cell file: the latch arcs end at different pins");
            }
        }
        Ok(())
    }

    /// Role of an arc in its timing pass.
    pub fn role(&self, arc: usize) -> Role {
        let arc = &self.arc[arc];
        match (&self.phases, arc.stimulus.as_str()) {
            (Some(phases), "latch") if arc.related_pin == phases.clock => Role::LatchClock,
            (Some(_), "latch") => Role::LatchData,
            (_, "gate") => Role::Gate,
            _ => Role::Flop,
        }
    }

    pub fn pin_def(&self, name: &str) -> Option<&PinDef> {
        self.pin.iter().find(|p| p.name == name)
    }

    pub fn direction(&self, name: &str) -> Option<Direction> {
        self.pin_def(name).map(|p| match p.direction.as_str() {
            "input" => Direction::Input,
            "output" => Direction::Output,
            _ => Direction::Internal,
        })
    }

    pub fn inputs(&self) -> Vec<&PinDef> {
        self.pin.iter().filter(|p| p.direction == "input").collect()
    }

    pub fn outputs(&self) -> Vec<&PinDef> {
        self.pin.iter().filter(|p| p.direction == "output").collect()
    }
}

// ----------------------------------------------------------------------------
// Liberty conditions
// ----------------------------------------------------------------------------

/// Every combination of levels of the pins, the first pin slowest.
fn every_level(pins: &[String]) -> Result<Vec<BTreeMap<String, u8>>> {
    if pins.len() > 12 {
        fail!("cell file: {} held pins are too many to list their states", pins.len());
    }
    Ok((0..1u32 << pins.len())
        .map(|code| pins.iter().enumerate().map(|(k, pin)| (pin.clone(), ((code >> (pins.len() - 1 - k)) & 1) as u8)).collect())
        .collect())
}

/// Value of a Liberty boolean expression (`!`, `*` or `&`, `+` or `|`, `^`,
/// parentheses) with every pin it names taken from `levels`.
pub fn condition_holds(text: &str, levels: &BTreeMap<String, u8>) -> Result<bool> {
    let tokens: Vec<String> = {
        let mut out = Vec::new();
        let mut name = String::new();
        for c in text.chars() {
            if c.is_alphanumeric() || c == '_' {
                name.push(c);
                continue;
            }
            if !name.is_empty() {
                out.push(std::mem::take(&mut name));
            }
            match c {
                '!' | '*' | '&' | '+' | '|' | '^' | '(' | ')' => out.push(c.to_string()),
                c if c.is_whitespace() => {}
                c => fail!("'{}' is not read in \"{}\"", c, text),
            }
        }
        if !name.is_empty() {
            out.push(name);
        }
        out
    };
    let mut at = 0;
    let value = condition_or(&tokens, &mut at, levels, text)?;
    if at != tokens.len() {
        fail!("\"{}\" has text after its end", text);
    }
    Ok(value)
}

fn condition_or(tokens: &[String], at: &mut usize, levels: &BTreeMap<String, u8>, text: &str) -> Result<bool> {
    let mut value = condition_and(tokens, at, levels, text)?;
    while *at < tokens.len() && ["+", "|", "^"].contains(&tokens[*at].as_str()) {
        let operator = tokens[*at].clone();
        *at += 1;
        let right = condition_and(tokens, at, levels, text)?;
        value = if operator == "^" { value != right } else { value || right };
    }
    Ok(value)
}

fn condition_and(tokens: &[String], at: &mut usize, levels: &BTreeMap<String, u8>, text: &str) -> Result<bool> {
    let mut value = condition_not(tokens, at, levels, text)?;
    while *at < tokens.len() && ["*", "&"].contains(&tokens[*at].as_str()) {
        *at += 1;
        value &= condition_not(tokens, at, levels, text)?;
    }
    Ok(value)
}

fn condition_not(tokens: &[String], at: &mut usize, levels: &BTreeMap<String, u8>, text: &str) -> Result<bool> {
    let Some(token) = tokens.get(*at) else {
        fail!("\"{}\" ends early", text);
    };
    *at += 1;
    match token.as_str() {
        "!" => Ok(!condition_not(tokens, at, levels, text)?),
        "(" => {
            let value = condition_or(tokens, at, levels, text)?;
            if tokens.get(*at).map(String::as_str) != Some(")") {
                fail!("\"{}\" has an open parenthesis", text);
            }
            *at += 1;
            Ok(value)
        }
        name if name.chars().all(|c| c.is_alphanumeric() || c == '_') => match levels.get(name) {
            Some(level) => Ok(*level == 1),
            None => fail!("\"{}\" names {}, which the state does not hold", text, name),
        },
        other => fail!("\"{}\" has '{}' where a pin belongs", text, other),
    }
}

impl ArcDef {
    pub fn label(&self) -> String {
        format!("{}->{}", self.related_pin, self.pin)
    }

    /// Data level captured for one output edge of a flop.
    pub fn data_for(&self, edge: Edge) -> Result<u8> {
        let level = match edge {
            Edge::Rise => self.rise_data,
            Edge::Fall => self.fall_data,
        };
        match level {
            Some(level) => Ok(level),
            None => fail!("arc {} has no {}_data", self.label(), edge.name()),
        }
    }

    /// Side states of the passes, one empty state where none are listed.
    pub fn states(&self) -> Vec<BTreeMap<String, u8>> {
        if self.side_states.is_empty() {
            vec![BTreeMap::new()]
        } else {
            self.side_states.clone()
        }
    }
}

/// Cell file of a small flop, for tests across the crate.
#[cfg(test)]
pub const TEST_CELL: &str = r#"
name = "X"
netlist = "n.sp"
liberty = "l.lib"
lef = "c.lef"
ports = ["VSS", "VDD", "CLK", "D", "QN"]
drive_kohm = 5.0
intrinsic_ps = 150.0
[[pin]]
name = "CLK"
direction = "input"
clock = true
[[pin]]
name = "D"
direction = "input"
[[pin]]
name = "QN"
direction = "output"
function = "IQN"
[[arc]]
related_pin = "CLK"
pin = "QN"
timing_type = "rising_edge"
timing_sense = "non_unate"
stimulus = "flop"
rise_data = 0
fall_data = 1
"#;

/// Cell file of a high-transparent latch, for tests across the crate.
#[cfg(test)]
pub const TEST_LATCH: &str = r#"
name = "L"
netlist = "n.sp"
liberty = "l.lib"
lef = "c.lef"
ports = ["VSS", "VDD", "CLK", "D", "Q"]
drive_kohm = 3.0
intrinsic_ps = 100.0
[[pin]]
name = "CLK"
direction = "input"
clock = true
[[pin]]
name = "D"
direction = "input"
[[pin]]
name = "Q"
direction = "output"
function = "IQ"
[storage]
kind = "latch"
variables = ["IQ", "IQN"]
attributes = [["data_in", "D"], ["enable", "CLK"]]
[phases]
clock = "CLK"
data = "D"
transparent = 1
opaque = 0
[[arc]]
related_pin = "CLK"
pin = "Q"
timing_type = "rising_edge"
timing_sense = "non_unate"
stimulus = "latch"
[[arc]]
related_pin = "D"
pin = "Q"
timing_type = "combinational"
timing_sense = "positive_unate"
stimulus = "latch"
side_states = [{ CLK = 1 }]
"#;

/// Cell file of a clock gate, for tests across the crate.
#[cfg(test)]
pub const TEST_GATE: &str = r#"
name = "G"
netlist = "n.sp"
liberty = "l.lib"
lef = "c.lef"
ports = ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"]
drive_kohm = 3.0
intrinsic_ps = 100.0
clock_gating_integrated_cell = "latch_posedge_precontrol"
[[pin]]
name = "CLK"
direction = "input"
clock = true
clock_gate = "clock"
[[pin]]
name = "ENA"
direction = "input"
clock_gate = "enable"
[[pin]]
name = "SE"
direction = "input"
clock_gate = "test"
[[pin]]
name = "IQ"
direction = "internal"
[[pin]]
name = "GCLK"
direction = "output"
clock_gate = "out"
state_function = "CLK & IQ"
[storage]
kind = "statetable"
variables = ["CLK ENA SE", "IQ"]
attributes = [["table", "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N"]]
[[arc]]
related_pin = "CLK"
pin = "GCLK"
timing_type = "combinational"
timing_sense = "positive_unate"
when = "(ENA) + (!ENA * SE)"
stimulus = "gate"
side_states = [{ ENA = 1, SE = 0 }, { ENA = 0, SE = 1 }, { ENA = 1, SE = 1 }]
"#;

/// The test flop given a scan input, with one side state per data pin.
#[cfg(test)]
pub fn test_scan_flop() -> String {
    TEST_CELL.replace("\"D\", \"QN\"]", "\"D\", \"SE\", \"SI\", \"QN\"]").replace(
        "[[pin]]\nname = \"QN\"",
        "[[pin]]\nname = \"SE\"\ndirection = \"input\"\n[[pin]]\nname = \"SI\"\ndirection = \"input\"\n[[pin]]\nname = \"QN\"",
    ) + "side_states = [{ SE = 0, SI = 0 }, { SE = 1, D = 0 }]\n"
}

/// The same latch made low-transparent.
#[cfg(test)]
pub fn test_low_latch() -> String {
    TEST_LATCH
        .replace("[\"enable\", \"CLK\"]", "[\"enable\", \"!CLK\"]")
        .replace("transparent = 1\nopaque = 0", "transparent = 0\nopaque = 1")
        .replace("rising_edge", "falling_edge")
        .replace("{ CLK = 1 }", "{ CLK = 0 }")
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = TEST_CELL;

    #[test]
    fn reads_good_file() {
        let cell = CellDef::read(GOOD).unwrap();
        assert_eq!(cell.arc[0].label(), "CLK->QN");
        assert_eq!(cell.arc[0].data_for(Edge::Fall).unwrap(), 1);
        assert_eq!(cell.role(0), Role::Flop);
        assert_eq!(cell.inputs().len(), 2);
    }

    #[test]
    fn missing_key_is_named() {
        let text = GOOD.replace("drive_kohm = 5.0\n", "");
        let err = CellDef::read(&text).unwrap_err();
        assert!(err.0.contains("drive_kohm"), "{}", err);
    }

    #[test]
    fn unknown_pin_and_equal_data_fail() {
        let err = CellDef::read(&GOOD.replace("related_pin = \"CLK\"", "related_pin = \"nokit\"")).unwrap_err();
        assert!(err.0.contains("related_pin 'nokit'"), "{}", err);
        let err = CellDef::read(&GOOD.replace("fall_data = 1", "fall_data = 0")).unwrap_err();
        assert!(err.0.contains("rise_data"));
    }

    #[test]
    fn garbled_file_fails() {
        assert!(CellDef::read("name = ").is_err());
        assert!(CellDef::read(&GOOD.replace("drive_kohm = 5.0", "drive_kohm = nan")).is_err());
    }

    #[test]
    fn latch_roles_and_both_senses() {
        let high = CellDef::read(TEST_LATCH).unwrap();
        assert_eq!((high.role(0), high.role(1)), (Role::LatchClock, Role::LatchData));
        let low = CellDef::read(&test_low_latch()).unwrap();
        assert_eq!(low.phases.as_ref().unwrap().transparent, 0);
        assert_eq!(low.role(1), Role::LatchData);
    }

    #[test]
    fn latch_data_arc_in_the_opaque_phase_fails() {
        let err = CellDef::read(&TEST_LATCH.replace("{ CLK = 1 }", "{ CLK = 0 }")).unwrap_err();
        assert!(err.0.contains("transparent phase"), "{}", err);
        let err = CellDef::read(&test_low_latch().replace("{ CLK = 0 }", "{ CLK = 1 }")).unwrap_err();
        assert!(err.0.contains("transparent phase"), "{}", err);
    }

    #[test]
    fn latch_clock_arc_on_the_closing_edge_fails() {
        let err = CellDef::read(&TEST_LATCH.replace("rising_edge", "falling_edge")).unwrap_err();
        assert!(err.0.contains("opens on its rising_edge"), "{}", err);
        let err = CellDef::read(&test_low_latch().replace("falling_edge", "rising_edge")).unwrap_err();
        assert!(err.0.contains("opens on its falling_edge"), "{}", err);
    }

    #[test]
    fn latch_phases_must_agree_with_the_storage_group() {
        let err = CellDef::read(&TEST_LATCH.replace("transparent = 1\nopaque = 0", "transparent = 0\nopaque = 1")).unwrap_err();
        assert!(err.0.contains("enable"), "{}", err);
        let err = CellDef::read(&TEST_LATCH.replace("transparent = 1\nopaque = 0", "transparent = 1\nopaque = 1")).unwrap_err();
        assert!(err.0.contains("0 and 1"), "{}", err);
        let start = TEST_LATCH.find("[phases]").unwrap();
        let end = TEST_LATCH.find("[[arc]]").unwrap();
        let text = format!("{}{}", &TEST_LATCH[..start], &TEST_LATCH[end..]);
        let err = CellDef::read(&text).unwrap_err();
        assert!(err.0.contains("[phases]"), "{}", err);
    }

    #[test]
    fn side_state_of_an_unknown_pin_fails() {
        let text = GOOD.replace("fall_data = 1", "fall_data = 1\nside_states = [{ nokit = 1 }]");
        let err = CellDef::read(&text).unwrap_err();
        assert!(err.0.contains("nokit"), "{}", err);
        let text = GOOD.replace("fall_data = 1", "fall_data = 1\nside_states = [{ CLK = 1 }]");
        let err = CellDef::read(&text).unwrap_err();
        assert!(err.0.contains("the stimulus drives"), "{}", err);
        let text = GOOD.replace("fall_data = 1", "fall_data = 1\nside_states = [{ D = 1 }]");
        let err = CellDef::read(&text).unwrap_err();
        assert!(err.0.contains("leaves [] free"), "{}", err);
    }

    #[test]
    fn flop_without_its_data_levels_fails() {
        let err = CellDef::read(&GOOD.replace("rise_data = 0\n", "")).unwrap_err();
        assert!(err.0.contains("rise_data"), "{}", err);
    }

    #[test]
    fn scan_flop_data_pin_follows_the_side_state() {
        let cell = CellDef::read(&test_scan_flop()).unwrap();
        let arc = &cell.arc[0];
        let pins: Vec<String> = arc.states().iter().map(|s| cell.data_pin(arc, s).unwrap()).collect();
        assert_eq!(pins, ["D", "SI"]);
    }

    #[test]
    fn missing_side_state_is_named() {
        let err = CellDef::read(&test_scan_flop().replace("{ SE = 0, SI = 0 }", "{ SE = 0 }")).unwrap_err();
        assert!(err.0.contains("side_states") && err.0.contains("[D, SI] free"), "{}", err);
        let err = CellDef::read(&TEST_GATE.replace("{ ENA = 0, SE = 1 }", "{ ENA = 0 }")).unwrap_err();
        assert!(err.0.contains("side_states") && err.0.contains("[SE] free"), "{}", err);
        let err = CellDef::read(&TEST_GATE.replace("side_states = [{ ENA = 1, SE = 0 }, { ENA = 0, SE = 1 }, { ENA = 1, SE = 1 }]\n", "")).unwrap_err();
        assert!(err.0.contains("no side_states"), "{}", err);
    }

    #[test]
    fn every_allowed_state_must_be_listed() {
        let err = CellDef::read(&TEST_GATE.replace(", { ENA = 1, SE = 1 }]", "]")).unwrap_err();
        assert!(err.0.contains("leave out {\"ENA\": 1, \"SE\": 1}"), "{}", err);
        let cell = CellDef::read(TEST_GATE).unwrap();
        assert_eq!(cell.allowed_states(&cell.arc[0]).unwrap().len(), 3);

        let storage = "[storage]\nkind = \"ff\"\nvariables = [\"IQN\", \"IQNN\"]\nattributes = [[\"clocked_on\", \"CLK\"], [\"next_state\", \"(!D * !SE) + (SE * !SI)\"]]\n";
        let scan = test_scan_flop() + storage;
        let err = CellDef::read(&scan).unwrap_err();
        assert!(err.0.contains("leave out {\"SE\": 0, \"SI\": 1}"), "{}", err);
        let four = scan.replace("{ SE = 1, D = 0 }]", "{ SE = 1, D = 0 }, { SE = 1, D = 1 }, { SE = 0, SI = 1 }]");
        let cell = CellDef::read(&four).unwrap();
        assert_eq!(cell.allowed_states(&cell.arc[0]).unwrap().len(), 4);
        let err = CellDef::read(&four.replace("{ SE = 0, SI = 0 }", "{ SE = 1, SI = 0 }")).unwrap_err();
        assert!(err.0.contains("does not set the next state"), "{}", err);
        let err = CellDef::read(&four.replace("(SE * !SI)", "(SE * !nokit)")).unwrap_err();
        assert!(err.0.contains("next_state") && err.0.contains("nokit"), "{}", err);
    }

    #[test]
    fn clock_gate_reads_and_checks_its_roles() {
        let cell = CellDef::read(TEST_GATE).unwrap();
        assert_eq!(cell.role(0), Role::Gate);
        assert_eq!(cell.direction("IQ"), Some(Direction::Internal));
        assert_eq!(cell.inputs().len(), 3);
        let err = CellDef::read(&TEST_GATE.replace("clock_gate = \"test\"", "clock_gate = \"enable\"")).unwrap_err();
        assert!(err.0.contains("clock_gate \"enable\""), "{}", err);
        let err = CellDef::read(&TEST_GATE.replace("{ ENA = 0, SE = 1 }", "{ ENA = 0, nokit = 1 }")).unwrap_err();
        assert!(err.0.contains("side_states") && err.0.contains("nokit"), "{}", err);
        let err = CellDef::read(&TEST_GATE.replace("\"CLK ENA SE\"", "\"CLK ENA nokit\"")).unwrap_err();
        assert!(err.0.contains("statetable input 'nokit'"), "{}", err);
        let err = CellDef::read(&TEST_GATE.replace("clock_gating_integrated_cell = \"latch_posedge_precontrol\"\n", "")).unwrap_err();
        assert!(err.0.contains("clock_gating_integrated_cell"), "{}", err);
    }

    #[test]
    fn conditions_read_as_liberty() {
        let levels = |ena: u8, se: u8| BTreeMap::from([("ENA".to_string(), ena), ("SE".to_string(), se)]);
        let enabled = "(ENA) + (!ENA * SE)";
        let table: Vec<bool> = [(0, 0), (0, 1), (1, 0), (1, 1)].iter().map(|&(e, s)| condition_holds(enabled, &levels(e, s)).unwrap()).collect();
        assert_eq!(table, [false, true, true, true]);
        assert!(condition_holds("ENA ^ SE", &levels(1, 0)).unwrap());
        assert!(!condition_holds("ENA & !SE | !ENA & SE", &levels(1, 1)).unwrap());
        for garbled in ["(ENA + SE", "ENA +", "ENA SE", "ENA # SE"] {
            assert!(condition_holds(garbled, &levels(1, 1)).is_err(), "{}", garbled);
        }
        let err = condition_holds("ENA * nokit", &levels(1, 1)).unwrap_err();
        assert!(err.0.contains("nokit"), "{}", err);
    }

    #[test]
    fn side_state_outside_its_when_fails() {
        let err = CellDef::read(&TEST_GATE.replace("when = \"(ENA) + (!ENA * SE)\"", "when = \"ENA\"")).unwrap_err();
        assert!(err.0.contains("outside its when"), "{}", err);
        let err = CellDef::read(&TEST_GATE.replace("when = \"(ENA) + (!ENA * SE)\"", "when = \"(ENA + \"")).unwrap_err();
        assert!(err.0.contains("when of arc CLK->GCLK"), "{}", err);
    }
}
