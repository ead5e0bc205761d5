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
pub struct ArcDef {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    /// Stimulus kind, "flop" for a rising-edge flip-flop.
    pub stimulus: String,
    /// Data pin whose level decides the output edge.
    pub data_pin: String,
    /// Data level captured for a rising and for a falling output.
    pub rise_data: u8,
    pub fall_data: u8,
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
        for arc in &self.arc {
            for name in [&arc.related_pin, &arc.pin, &arc.data_pin] {
                if self.pin_def(name).is_none() {
                    fail!("cell file: arc names pin '{}', which is not defined", name);
                }
            }
            if arc.stimulus != "flop" {
                fail!("cell file: stimulus '{}' is not built in this release", arc.stimulus);
            }
            if arc.rise_data > 1 || arc.fall_data > 1 || arc.rise_data == arc.fall_data {
                fail!("cell file: rise_data and fall_data must be 0 and 1 in some order");
            }
        }
        Ok(())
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

    /// Data level captured for one output edge.
    pub fn data_for(&self, edge: Edge) -> u8 {
        match edge {
            Edge::Rise => self.rise_data,
            Edge::Fall => self.fall_data,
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

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = TEST_CELL;

    #[test]
    fn reads_good_file() {
        let cell = CellDef::read(GOOD).unwrap();
        assert_eq!(cell.arc[0].label(), "CLK->QN");
        assert_eq!(cell.arc[0].data_for(Edge::Fall), 1);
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
}
