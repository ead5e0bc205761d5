// ----------------------------------------------------------------------------
// wire.rs : RC ladder of a routed wire
// ----------------------------------------------------------------------------

use std::path::Path;

use serde::Deserialize;

use crate::fail;
use crate::model::{Error, Result};

/// Sections of the ladder in the deck, which the wire file must match.
pub const SECTIONS: usize = 40;

/// Section resistance at L = 0. A zero resistance would stamp an infinite
/// conductance, so the zero-length wire is a 1 mohm short with no capacitance.
pub const ZERO_SECTION_OHMS: f64 = 1e-3;

// ----------------------------------------------------------------------------
// Wire file
// ----------------------------------------------------------------------------

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct WireFile {
    name: String,
    resistance: f64,
    resistance_unit: String,
    capacitance: f64,
    capacitance_unit: String,
    sections: usize,
    lengths_um: Vec<f64>,
}

/// Per-micron values in ohm/um and fF/um.
#[derive(Debug, Clone, PartialEq)]
pub struct WireModel {
    pub name: String,
    pub ohms_per_um: f64,
    pub ff_per_um: f64,
    pub sections: usize,
    pub lengths_um: Vec<f64>,
}

impl WireModel {
    pub fn read(text: &str) -> Result<WireModel> {
        parse(text).map_err(|e| Error(format!("wire file: {}", e)))
    }

    pub fn load(path: &Path) -> Result<WireModel> {
        let text = match std::fs::read_to_string(path) {
            Ok(text) => text,
            Err(e) => fail!("wire file {}: {}", path.display(), e),
        };
        parse(&text).map_err(|e| Error(format!("wire file {}: {}", path.display(), e)))
    }

    // ------------------------------------------------------------------------
    // Wire figures
    // ------------------------------------------------------------------------

    /// R_W of the whole wire in kohm.
    pub fn resistance_kohm(&self, length_um: f64) -> f64 {
        self.ohms_per_um * length_um / 1e3
    }

    /// C_W of the whole wire in fF.
    pub fn capacitance_ff(&self, length_um: f64) -> f64 {
        self.ff_per_um * length_um
    }

    /// One section as written to the deck, in ohms and farads.
    pub fn section(&self, length_um: f64) -> (f64, f64) {
        if length_um == 0.0 {
            return (ZERO_SECTION_OHMS, 0.0);
        }
        let count = self.sections as f64;
        let ohms = self.ohms_per_um * length_um / count;
        let farads = self.ff_per_um * length_um / count * 1e-15;
        (ohms, farads)
    }

    /// Elmore delay of the ladder with no driver and no load, in ps.
    pub fn bare_elmore_ps(&self, length_um: f64) -> f64 {
        let count = self.sections as f64;
        self.resistance_kohm(length_um) * self.capacitance_ff(length_um) * (count + 1.0) / (2.0 * count)
    }

    /// Text for pass hashes. The name and the length grid are left out,
    /// because neither changes a simulation. The length of a pass must be
    /// hashed with the pass.
    pub fn identity(&self) -> String {
        format!(
            "wire r={:e} ohm/um c={:e} fF/um sections={} zero={:e} ohm",
            self.ohms_per_um, self.ff_per_um, self.sections, ZERO_SECTION_OHMS
        )
    }
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

fn parse(text: &str) -> Result<WireModel> {
    let file: WireFile = match toml::from_str(text) {
        Ok(file) => file,
        Err(e) => {
            let message: Vec<&str> = e.message().lines().map(str::trim).collect();

            // A missing key carries a span over the whole file, so it gets no
            // line number.
            match e.span() {
                Some(span) if !e.message().starts_with("missing field") => {
                    let line = text[..span.start].matches('\n').count() + 1;
                    fail!("line {}: {}", line, message.join(", "))
                }
                _ => fail!("{}", message.join(", ")),
            }
        }
    };

    if file.name.trim().is_empty() {
        fail!("'name' is empty");
    }

    let ohms_per_um = per_um("resistance", file.resistance, &file.resistance_unit)?;
    let ff_per_um = per_um("capacitance", file.capacitance, &file.capacitance_unit)?;
    for (key, value) in [("resistance", ohms_per_um), ("capacitance", ff_per_um)] {
        if !(value.is_finite() && value > 0.0) {
            fail!("'{}' must be a positive number, found {}", key, value);
        }
    }

    if file.sections != SECTIONS {
        fail!("'sections' is {}, but the deck ladder has {}", file.sections, SECTIONS);
    }

    // length grid
    match file.lengths_um.first() {
        Some(first) if *first == 0.0 => {}
        Some(first) => fail!("'lengths_um' must start at 0, found {}", first),
        None => fail!("'lengths_um' is empty"),
    }
    for pair in file.lengths_um.windows(2) {
        if !(pair[1].is_finite() && pair[1] > pair[0]) {
            fail!("'lengths_um' must increase strictly, found {} after {}", pair[1], pair[0]);
        }
    }

    Ok(WireModel {
        name: file.name,
        ohms_per_um,
        ff_per_um,
        sections: file.sections,
        lengths_um: file.lengths_um,
    })
}

/// Converts a per-micron value to ohm/um or fF/um.
fn per_um(key: &str, value: f64, unit: &str) -> Result<f64> {
    let factor = match (key, unit) {
        ("resistance", "ohm/um") => 1.0,
        ("resistance", "kohm/um") => 1e3,
        ("capacitance", "fF/um") => 1.0,
        ("capacitance", "pF/um") => 1e3,
        _ => fail!("unknown unit '{}' in '{}_unit'", unit, key),
    };
    Ok(value * factor)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const SIGNAL: &str = include_str!("../wires/asap7_signal.toml");

    fn close(value: f64, hand: f64) -> bool {
        ((value - hand) / hand).abs() < 1e-12
    }

    fn signal() -> WireModel {
        WireModel::read(SIGNAL).unwrap()
    }

    fn edited(from: &str, to: &str) -> String {
        assert!(SIGNAL.contains(from), "{}", from);
        SIGNAL.replace(from, to)
    }

    fn message(text: &str) -> String {
        WireModel::read(text).unwrap_err().0
    }

    // hand values
    #[test]
    fn committed_file() {
        let wire = signal();
        assert_eq!(wire.name, "asap7_signal");
        assert_eq!(wire.sections, SECTIONS);
        assert_eq!(wire.lengths_um, vec![0.0, 25.0, 50.0, 100.0, 200.0]);
    }

    #[test]
    fn kohm_converted_to_ohm() {
        let wire = signal();
        assert!(close(wire.ohms_per_um, 32.3151), "{}", wire.ohms_per_um);
        assert!(close(wire.ff_per_um, 0.173323), "{}", wire.ff_per_um);
    }

    #[test]
    fn wire_at_100_um() {
        let wire = signal();
        assert!(close(wire.resistance_kohm(100.0), 3.23151));
        assert!(close(wire.capacitance_ff(100.0), 17.3323));
    }

    #[test]
    fn section_at_100_um() {
        let (ohms, farads) = signal().section(100.0);
        assert!(close(ohms, 80.78775), "{}", ohms);
        assert!(close(farads, 0.4333075e-15), "{}", farads);
    }

    #[test]
    fn section_at_zero_length() {
        assert_eq!(signal().section(0.0), (ZERO_SECTION_OHMS, 0.0));
    }

    #[test]
    fn bare_elmore_at_100_um() {
        let hand = 3.23151 * 17.3323 * 41.0 / 80.0;
        let elmore = signal().bare_elmore_ps(100.0);
        assert!(close(elmore, hand), "{} against {}", elmore, hand);
    }

    #[test]
    fn picofarad_unit() {
        let wire = WireModel::read(&edited(
            "capacitance      = 0.173323\ncapacitance_unit = \"fF/um\"",
            "capacitance      = 0.000173323\ncapacitance_unit = \"pF/um\"",
        ))
        .unwrap();
        assert!(close(wire.ff_per_um, 0.173323), "{}", wire.ff_per_um);
    }

    #[test]
    fn identity_follows_values() {
        let wire = signal();
        let mut other = wire.clone();
        other.name = "renamed".to_string();
        assert_eq!(wire.identity(), other.identity());
        other.ff_per_um *= 1.0 + 1e-12;
        assert_ne!(wire.identity(), other.identity());
    }

    // rejected files
    #[test]
    fn missing_key() {
        let text = edited("capacitance_unit = \"fF/um\"\n", "");
        let message = message(&text);
        assert!(message.contains("missing field `capacitance_unit`"), "{}", message);
        assert!(!message.contains("line"), "{}", message);
    }

    #[test]
    fn unknown_key() {
        let message = message(&format!("{}layer = \"M2\"\n", SIGNAL));
        assert!(message.contains("unknown field `layer`"), "{}", message);
    }

    #[test]
    fn unknown_unit() {
        let message = message(&edited("\"kohm/um\"", "\"ohm/mm\""));
        assert!(message.contains("unknown unit 'ohm/mm' in 'resistance_unit'"), "{}", message);
    }

    #[test]
    fn capacitance_unit_for_resistance() {
        let message = message(&edited("\"kohm/um\"", "\"fF/um\""));
        assert!(message.contains("unknown unit 'fF/um' in 'resistance_unit'"), "{}", message);
    }

    #[test]
    fn zero_resistance() {
        let message = message(&edited("0.0323151", "0.0"));
        assert!(message.contains("'resistance' must be a positive number"), "{}", message);
    }

    #[test]
    fn infinite_capacitance() {
        let message = message(&edited("0.173323", "inf"));
        assert!(message.contains("'capacitance' must be a positive number"), "{}", message);
    }

    #[test]
    fn garbled_number() {
        let message = message(&edited("0.0323151", "0.03x23151"));
        assert!(message.contains("line 5"), "{}", message);
    }

    #[test]
    fn other_section_count() {
        let message = message(&edited("sections         = 40", "sections         = 20"));
        assert!(message.contains("'sections' is 20"), "{}", message);
    }

    #[test]
    fn lengths_not_from_zero() {
        let message = message(&edited("[0, 25,", "[10, 25,"));
        assert!(message.contains("must start at 0"), "{}", message);
    }

    #[test]
    fn lengths_not_increasing() {
        let message = message(&edited("50, 100", "50, 50"));
        assert!(message.contains("must increase strictly"), "{}", message);
    }

    #[test]
    fn missing_file() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("wires/nokit_signal.toml");
        let message = WireModel::load(&path).unwrap_err().0;
        assert!(message.contains("wires/nokit_signal.toml"), "{}", message);
    }
}
