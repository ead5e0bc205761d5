// ----------------------------------------------------------------------------
// profile.rs : ageing profile read from TOML
// ----------------------------------------------------------------------------

use std::path::Path;

use toml::{Table, Value};

use crate::fail;
use crate::model::{Error, Result};
use crate::netlist::Polarity;

// ----------------------------------------------------------------------------
// Profile
// ----------------------------------------------------------------------------

/// Threshold shifts in volts. A positive shift always slows the device
/// (NMOS threshold up, PMOS threshold more negative).
#[derive(Debug, Clone, PartialEq)]
pub struct Profile {
    pub name: String,
    pub pmos: f64,
    pub nmos: f64,
}

/// Forms planned for a later release (power-law NBTI).
const FORMS_NOT_BUILT: [&str; 2] = ["static", "duty"];

/// Largest shift accepted, to catch a value written in mV.
const SHIFT_LIMIT: f64 = 0.5;

impl Profile {
    pub fn shift(&self, polarity: Polarity) -> f64 {
        match polarity {
            Polarity::N => self.nmos,
            Polarity::P => self.pmos,
        }
    }

    pub fn is_fresh(&self) -> bool {
        self.pmos == 0.0 && self.nmos == 0.0
    }

    pub fn read(text: &str) -> Result<Profile> {
        parse(text).map_err(|e| Error(format!("profile: {}", e)))
    }

    pub fn load(path: impl AsRef<Path>) -> Result<Profile> {
        let path = path.as_ref();
        let text = match std::fs::read_to_string(path) {
            Ok(text) => text,
            Err(e) => fail!("profile {}: {}", path.display(), e),
        };
        parse(&text).map_err(|e| Error(format!("profile {}: {}", path.display(), e)))
    }
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

fn parse(text: &str) -> Result<Profile> {
    let table: Table = match text.parse() {
        Ok(table) => table,
        Err(e) => {
            let e: toml::de::Error = e;
            let message: Vec<&str> = e.message().lines().map(str::trim).collect();
            match e.span() {
                Some(span) => {
                    let line = text[..span.start].matches('\n').count() + 1;
                    fail!("garbled TOML at line {}: {}", line, message.join(", "))
                }
                None => fail!("garbled TOML: {}", message.join(", ")),
            }
        }
    };

    only_keys(&table, "", &["name", "pmos", "nmos"])?;

    let name = match required(&table, "", "name")? {
        Value::String(name) if !name.trim().is_empty() => name.clone(),
        Value::String(_) => fail!("'name' is empty"),
        other => fail!("'name' must be a string, found {}", other.type_str()),
    };

    Ok(Profile {
        name,
        pmos: device_shift(&table, "pmos")?,
        nmos: device_shift(&table, "nmos")?,
    })
}

fn device_shift(top: &Table, key: &str) -> Result<f64> {
    let table = match required(top, "", key)? {
        Value::Table(table) => table,
        other => fail!("'{}' must be a table, found {}", key, other.type_str()),
    };

    // Check the form before the other keys, because a form that is not built
    // yet has keys of its own.
    let form = match required(table, key, "form")? {
        Value::String(form) => form.as_str(),
        other => fail!(
            "'{}.form' must be a string, found {}",
            key,
            other.type_str()
        ),
    };
    if FORMS_NOT_BUILT.contains(&form) {
        fail!("form '{}' in '{}.form' is not built yet", form, key);
    }
    if form != "shift" {
        fail!("unknown form '{}' in '{}.form'", form, key);
    }

    only_keys(table, key, &["form", "dvth"])?;

    let path = format!("{}.dvth", key);
    let dvth = match required(table, key, "dvth")? {
        Value::Float(value) => *value,
        Value::Integer(value) => *value as f64,
        other => fail!("'{}' must be a number, found {}", path, other.type_str()),
    };
    if !dvth.is_finite() {
        fail!("'{}' must be finite, found {}", path, dvth);
    }
    if dvth.abs() > SHIFT_LIMIT {
        fail!(
            "'{}' is {} V, beyond the {} V limit (the unit is volts)",
            path,
            dvth,
            SHIFT_LIMIT
        );
    }
    Ok(dvth)
}

fn dotted(table: &str, key: &str) -> String {
    if table.is_empty() {
        key.to_string()
    } else {
        format!("{}.{}", table, key)
    }
}

fn required<'a>(table: &'a Table, name: &str, key: &str) -> Result<&'a Value> {
    match table.get(key) {
        Some(value) => Ok(value),
        None => fail!("missing key '{}'", dotted(name, key)),
    }
}

fn only_keys(table: &Table, name: &str, known: &[&str]) -> Result<()> {
    for key in table.keys() {
        if !known.contains(&key.as_str()) {
            fail!("unknown key '{}'", dotted(name, key));
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn path(file: &str) -> String {
        format!("{}/{}", env!("CARGO_MANIFEST_DIR"), file)
    }

    fn bad(file: &str) -> String {
        Profile::load(path(&format!("tests/cases/profiles/{}", file)))
            .unwrap_err()
            .0
    }

    #[test]
    fn end_of_life_profile() {
        let profile = Profile::load(path("profiles/eol_bti.toml")).unwrap();
        assert_eq!(profile.name, "eol_bti");
        assert_eq!(profile.shift(Polarity::P), 0.050);
        assert_eq!(profile.shift(Polarity::N), 0.025);
        assert!(!profile.is_fresh());
    }

    #[test]
    fn zero_profile_is_fresh() {
        let profile = Profile::load(path("profiles/zero.toml")).unwrap();
        assert_eq!(profile.name, "zero");
        assert!(profile.is_fresh());
    }

    #[test]
    fn missing_key() {
        let message = bad("missing_key.toml");
        assert!(message.contains("missing key 'nmos.dvth'"), "{}", message);
    }

    #[test]
    fn nan_value() {
        let message = bad("nan.toml");
        assert!(
            message.contains("'pmos.dvth' must be finite"),
            "{}",
            message
        );
    }

    #[test]
    fn infinite_value() {
        let message = bad("inf.toml");
        assert!(
            message.contains("'nmos.dvth' must be finite"),
            "{}",
            message
        );
    }

    #[test]
    fn wrong_type() {
        let message = bad("wrong_type.toml");
        assert!(
            message.contains("'pmos.dvth' must be a number"),
            "{}",
            message
        );
    }

    #[test]
    fn unknown_key() {
        let message = bad("unknown_key.toml");
        assert!(message.contains("unknown key 'nmos.slope'"), "{}", message);
    }

    #[test]
    fn garbled_toml() {
        let message = bad("garbled.toml");
        assert!(message.contains("garbled TOML at line 5"), "{}", message);
    }

    #[test]
    fn static_form_not_built() {
        let message = bad("static.toml");
        assert!(
            message.contains("form 'static' in 'pmos.form' is not built yet"),
            "{}",
            message
        );
    }

    #[test]
    fn duty_form_not_built() {
        let message = bad("duty.toml");
        assert!(
            message.contains("form 'duty' in 'nmos.form' is not built yet"),
            "{}",
            message
        );
    }

    #[test]
    fn millivolts_rejected() {
        let text = "name = \"mv\"\n[pmos]\nform = \"shift\"\ndvth = 50\n\
                    [nmos]\nform = \"shift\"\ndvth = 0.025\n";
        let message = Profile::read(text).unwrap_err().0;
        assert!(message.contains("'pmos.dvth' is 50 V"), "{}", message);
    }

    #[test]
    fn missing_name() {
        let text =
            "[pmos]\nform = \"shift\"\ndvth = 0.05\n[nmos]\nform = \"shift\"\ndvth = 0.025\n";
        let message = Profile::read(text).unwrap_err().0;
        assert!(message.contains("missing key 'name'"), "{}", message);
    }
}
