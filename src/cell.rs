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
    /// Levels of the other inputs while this pin's capacitance is measured.
    #[serde(default)]
    pub capacitance_states: Vec<BTreeMap<String, u8>>,
}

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
    /// Stimulus kind: "flop" or "latch".
    pub stimulus: String,
    /// Flop: data pin whose level decides the output edge.
    pub data_pin: Option<String>,
    /// Flop: data level captured for a rising and for a falling output.
    pub rise_data: Option<u8>,
    pub fall_data: Option<u8>,
    /// Levels of the other inputs during the measured edges. The table
    /// holds the slowest of them at every point.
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
            if !self.ports.contains(&pin.name) {
                fail!("cell file: pin '{}' is not a port", pin.name);
            }
            if pin.direction != "input" && pin.direction != "output" {
                fail!("cell file: pin '{}' has direction '{}'", pin.name, pin.direction);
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
            for name in [&arc.related_pin, &arc.pin] {
                if self.pin_def(name).is_none() {
                    fail!("cell file: arc names pin '{}', which is not defined", name);
                }
            }
            for state in &arc.side_states {
                for (name, level) in state {
                    if self.direction(name) != Some(Direction::Input) {
                        fail!("cell file: side state of arc {} names '{}', which is not an input pin", arc.label(), name);
                    }
                    if *level > 1 {
                        fail!("cell file: side state of arc {} sets {} to {}", arc.label(), name, level);
                    }
                }
            }
            match arc.stimulus.as_str() {
                "flop" => self.validate_flop(arc)?,
                "latch" => self.validate_latch(arc)?,
                other => fail!("cell file: stimulus '{}' is not built in this release", other),
            }
        }
        Ok(())
    }

    fn validate_flop(&self, arc: &ArcDef) -> Result<()> {
        let label = arc.label();
        let Some(data) = &arc.data_pin else {
            fail!("cell file: flop arc {} has no data_pin", label);
        };
        if self.direction(data) != Some(Direction::Input) {
            fail!("cell file: data_pin '{}' of arc {} is not an input pin", data, label);
        }
        let (Some(rise), Some(fall)) = (arc.rise_data, arc.fall_data) else {
            fail!("cell file: flop arc {} needs rise_data and fall_data", label);
        };
        if rise > 1 || fall > 1 || rise == fall {
            fail!("cell file: rise_data and fall_data must be 0 and 1 in some order");
        }
        for state in &arc.side_states {
            for name in [&arc.related_pin, data] {
                if state.contains_key(name) {
                    fail!("cell file: side state of arc {} holds {}, which the stimulus drives", label, name);
                }
            }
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
        if arc.data_pin.is_some() || arc.rise_data.is_some() || arc.fall_data.is_some() {
            fail!("cell file: latch arc {} takes its pins from [phases], not data_pin, rise_data or fall_data", label);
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
            _ => Role::Flop,
        }
    }

    pub fn pin_def(&self, name: &str) -> Option<&PinDef> {
        self.pin.iter().find(|p| p.name == name)
    }

    pub fn direction(&self, name: &str) -> Option<Direction> {
        self.pin_def(name).map(|p| if p.direction == "input" { Direction::Input } else { Direction::Output })
    }

    pub fn inputs(&self) -> Vec<&PinDef> {
        self.pin.iter().filter(|p| p.direction == "input").collect()
    }

    pub fn outputs(&self) -> Vec<&PinDef> {
        self.pin.iter().filter(|p| p.direction == "output").collect()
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
data_pin = "D"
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
        let err = CellDef::read(&GOOD.replace("data_pin = \"D\"", "data_pin = \"nokit\"")).unwrap_err();
        assert!(err.0.contains("nokit"));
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
        let text = GOOD.replace("fall_data = 1", "fall_data = 1\nside_states = [{ D = 1 }]");
        let err = CellDef::read(&text).unwrap_err();
        assert!(err.0.contains("the stimulus drives"), "{}", err);
    }

    #[test]
    fn flop_without_its_data_keys_fails() {
        let err = CellDef::read(&GOOD.replace("data_pin = \"D\"\n", "")).unwrap_err();
        assert!(err.0.contains("data_pin"), "{}", err);
        let err = CellDef::read(&GOOD.replace("rise_data = 0\n", "")).unwrap_err();
        assert!(err.0.contains("rise_data"), "{}", err);
    }
}
