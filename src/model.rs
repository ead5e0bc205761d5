// ----------------------------------------------------------------------------
// model.rs : timing tables and cell models shared by every stage
// ----------------------------------------------------------------------------

use std::fmt;

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

#[macro_export]
macro_rules! fail {
    ($($arg:tt)*) => { return Err($crate::model::Error(format!($($arg)*))) };
}

impl From<std::io::Error> for Error {
    fn from(e: std::io::Error) -> Self {
        Error(e.to_string())
    }
}

// ----------------------------------------------------------------------------
// Edges
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn from_name(name: &str) -> Option<Edge> {
        Edge::BOTH.into_iter().find(|e| e.name() == name)
    }
}

// ----------------------------------------------------------------------------
// Two-axis table (index_1 = input slew in ps, index_2 = load in fF)
// ----------------------------------------------------------------------------

/// Values are held row by row, `values[i][j]` at `index_1[i]`, `index_2[j]`,
/// in the Liberty units of the platform header (ps, fF).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn filled(index_1: &[f64], index_2: &[f64], value: f64) -> Table {
        Table {
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
            values: vec![vec![value; index_2.len()]; index_1.len()],
        }
    }

    pub fn get(&self, i: usize, j: usize) -> f64 {
        self.values[i][j]
    }

    pub fn map(&self, f: impl Fn(usize, usize, f64) -> f64) -> Table {
        let mut out = self.clone();
        for (i, row) in out.values.iter_mut().enumerate() {
            for (j, v) in row.iter_mut().enumerate() {
                *v = f(i, j, *v);
            }
        }
        out
    }
}

/// Delay and transition tables of one timing arc, by output edge.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcTables {
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

impl ArcTables {
    pub fn delay(&self, edge: Edge) -> &Table {
        match edge {
            Edge::Rise => &self.cell_rise,
            Edge::Fall => &self.cell_fall,
        }
    }

    pub fn transition(&self, edge: Edge) -> &Table {
        match edge {
            Edge::Rise => &self.rise_transition,
            Edge::Fall => &self.fall_transition,
        }
    }
}

// ----------------------------------------------------------------------------
// Cell model as written to Liberty
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Internal,
}

impl Direction {
    pub fn name(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Internal => "internal",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub clock: bool,
    /// Clock-gate role ("clock", "enable", "test" or "out"), written as
    /// clock_gate_<role>_pin.
    pub clock_gate: Option<String>,
    /// Output function, for example "IQN".
    pub function: Option<String>,
    /// Output state function of a statetable cell, for example "CLK & IQ".
    pub state_function: Option<String>,
    /// Statetable node of an internal pin, for example "IQ".
    pub internal_node: Option<String>,
    /// Measured input capacitance in fF (rise, fall); none for outputs.
    pub capacitance: Option<(f64, f64)>,
    /// Last load index, written as max_capacitance on outputs.
    pub max_capacitance: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimingArc {
    pub related_pin: String,
    pub pin: String,
    /// Liberty timing_type, for example "rising_edge" or "combinational".
    pub timing_type: String,
    /// Liberty timing_sense, for example "non_unate".
    pub timing_sense: String,
    /// State condition of the arc, for example "(ENA) + (!ENA * SE)".
    pub when: Option<String>,
    /// The same condition in SDF syntax, for example "(ENA) | (~ENA & SE)".
    pub sdf_cond: Option<String>,
    /// Template that every table of the arc names. A table with an index
    /// gained off the platform grid keeps the template of that grid, and its
    /// own index lines override the template's.
    pub template: String,
    pub tables: ArcTables,
}

/// Storage group of a sequential cell (`ff`, `latch` or `statetable`).
/// A statetable holds its input and internal node names as the two
/// variables, ("CLK ENA SE", "IQ"), and its rows as the one attribute
/// `table`.
#[derive(Debug, Clone, PartialEq)]
pub struct Storage {
    /// "ff", "latch" or "statetable"
    pub kind: String,
    pub variables: (String, String),
    /// Attribute name and value pairs in order, for example
    /// ("clocked_on", "CLK"), ("next_state", "!D").
    pub attributes: Vec<(String, String)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub pins: Vec<Pin>,
    pub storage: Option<Storage>,
    pub arcs: Vec<TimingArc>,
    /// Extra cell-level attributes, for example clock_gating_integrated_cell.
    pub attributes: Vec<(String, String)>,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn edge_names_read_back() {
        for edge in Edge::BOTH {
            assert_eq!(Edge::from_name(edge.name()), Some(edge));
        }
        for garbled in ["Rise", "FALL", "rsie", "fall ", ""] {
            assert_eq!(Edge::from_name(garbled), None, "{:?}", garbled);
        }
    }
}
