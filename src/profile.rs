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

/// Largest shift accepted, to catch a value written in mV.
const SHIFT_LIMIT: f64 = 0.5;

/// Seconds in a year of 365.25 days.
pub const YEAR: f64 = 365.25 * 86400.0;

// units accepted, with their factor to nm, s and V
const TIME_UNITS: [(&str, f64); 3] = [("s", 1.0), ("h", 3600.0), ("year", YEAR)];
const PERIOD_UNITS: [(&str, f64); 3] = [("s", 1.0), ("ns", 1e-9), ("ps", 1e-12)];
const LENGTH_UNITS: [(&str, f64); 1] = [("nm", 1.0)];
const DIFFUSION_UNITS: [(&str, f64); 1] = [("nm^2/s", 1.0)];
const PREFACTOR_UNITS: [(&str, f64); 1] = [("V/nm^2n", 1.0)];
const KV_UNITS: [(&str, f64); 1] = [("V^(1/2n)/s^0.5", 1.0)];

// keys of each form
const SHIFT_KEYS: [&str; 2] = ["form", "dvth"];
const STATIC_KEYS: [&str; 11] = [
    "form", "a", "a_unit", "delta", "tox", "tox_unit", "c", "c_unit", "n", "time", "time_unit",
];
const DUTY_KEYS: [&str; 17] = [
    "form", "kv", "kv_unit", "n", "xi1", "xi2", "te", "te_unit", "tox", "tox_unit", "c",
    "c_unit", "duty", "period", "period_unit", "time", "time_unit",
];

/// Periods of the cycle-by-cycle check of the duty form. The closed form
/// holds beta fixed over a period while the run lets it grow with t, so the
/// two differ by an amount that shrinks as the run grows. After this many
/// periods the committed duty profile differs by 0.010 % at d = 0.5 and by
/// 0.077 % at d = 0.99, inside the bound below.
pub const CHECK_PERIODS: usize = 1_000_000;

/// Largest relative difference between the closed form and the run.
pub const CHECK_BOUND: f64 = 1e-3;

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
        Evaluation::read(text).map(|evaluation| evaluation.profile)
    }

    pub fn load(path: impl AsRef<Path>) -> Result<Profile> {
        Evaluation::load(path).map(|evaluation| evaluation.profile)
    }
}

// ----------------------------------------------------------------------------
// Evaluated profile
// ----------------------------------------------------------------------------

/// A profile together with the working of each shift, for the cell report.
#[derive(Debug, Clone, PartialEq)]
pub struct Evaluation {
    pub profile: Profile,
    pub pmos: Device,
    pub nmos: Device,
}

/// One polarity: its form, the parameters as written and the shift in volts.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub form: Form,
    pub given: Vec<Given>,
    pub shift: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Form {
    Shift,
    Static(StaticStress),
    Duty(DutyCycle, Applied, Option<CycleCheck>),
}

/// A parameter as written in the profile, with an empty unit where it has none.
#[derive(Debug, Clone, PartialEq)]
pub struct Given {
    pub key: &'static str,
    pub value: f64,
    pub unit: String,
}

impl Evaluation {
    pub fn read(text: &str) -> Result<Evaluation> {
        parse(text).map_err(|e| Error(format!("profile: {}", e)))
    }

    pub fn load(path: impl AsRef<Path>) -> Result<Evaluation> {
        let path = path.as_ref();
        let text = match std::fs::read_to_string(path) {
            Ok(text) => text,
            Err(e) => fail!("profile {}: {}", path.display(), e),
        };
        parse(&text).map_err(|e| Error(format!("profile {}: {}", path.display(), e)))
    }

    pub fn device(&self, polarity: Polarity) -> &Device {
        match polarity {
            Polarity::N => &self.nmos,
            Polarity::P => &self.pmos,
        }
    }

    /// Lines of the profile for a cell report, PMOS first.
    pub fn report(&self) -> String {
        let mut out = format!("profile {}\n", self.profile.name);
        for polarity in [Polarity::P, Polarity::N] {
            let device = self.device(polarity);
            let name = polarity.name();
            let row = |out: &mut String, label: &str, text: String| {
                out.push_str(&format!("{:<6}{:<10}{}\n", name, label, text));
            };

            let form = match device.form {
                Form::Shift => "shift",
                Form::Static(_) => "static",
                Form::Duty(..) => "duty",
            };
            row(&mut out, "form", form.to_string());
            let parameters = if device.form == Form::Shift { &[][..] } else { &device.given[..] };
            for given in parameters {
                let text = format!("{} {}", number(given.value), given.unit);
                row(&mut out, given.key, text.trim_end().to_string());
            }

            match &device.form {
                Form::Shift => {}
                Form::Static(stress) => {
                    let text = format!("{:.6} V, subtracted", stress.initial());
                    row(&mut out, "t = 0", text);
                }
                Form::Duty(cycle, applied, check) => {
                    let text = match applied {
                        Applied::NoStress => "none, no stress at d = 0".to_string(),
                        Applied::ClosedForm => format!(
                            "closed form, below the stress equation's {:.6} V",
                            cycle.stress(cycle.time, 0.0)
                        ),
                        Applied::StressCap => format!(
                            "stress equation, below the closed form's {:.6} V",
                            cycle.closed_form(cycle.time)
                        ),
                        Applied::FullStress => "stress equation at d = 1".to_string(),
                    };
                    row(&mut out, "applied", text);
                    let text = match check {
                        Some(check) => format!(
                            "{} periods, run {:.6} V, closed form {:.6} V, difference {:.4} % (bound {} %)",
                            check.periods,
                            check.run,
                            check.closed,
                            check.difference * 100.0,
                            CHECK_BOUND * 100.0
                        ),
                        None => "not run, the closed form is not used at this duty".to_string(),
                    };
                    row(&mut out, "cycles", text);
                }
            }
            row(&mut out, "shift", format!("{:.6} V", device.shift));
        }
        out
    }
}

/// Shortest text of a value, in exponent form when very small or large.
fn number(value: f64) -> String {
    let size = value.abs();
    if value == 0.0 || (1e-3..1e6).contains(&size) {
        format!("{}", value)
    } else {
        format!("{:e}", value)
    }
}

// ----------------------------------------------------------------------------
// Static form
// ----------------------------------------------------------------------------

/// Stress held for the whole time. Lengths are in nm and times in s.
#[derive(Debug, Clone, PartialEq)]
pub struct StaticStress {
    pub a: f64,
    pub delta: f64,
    pub tox: f64,
    pub c: f64,
    pub n: f64,
    pub time: f64,
}

impl StaticStress {
    /// A [(1 + delta) tox + sqrt(C t)]^(2n)
    pub fn at(&self, time: f64) -> f64 {
        let length = (1.0 + self.delta) * self.tox + (self.c * time).sqrt();
        self.a * length.powf(2.0 * self.n)
    }

    pub fn initial(&self) -> f64 {
        self.at(0.0)
    }

    /// The form at t = 0 is a few per cent of a ten-year shift and no
    /// device is aged then, so it is taken off.
    pub fn shift(&self) -> f64 {
        self.at(self.time) - self.initial()
    }
}

// ----------------------------------------------------------------------------
// Duty form
// ----------------------------------------------------------------------------

/// Stress for d T and recovery for (1 - d) T in every clock period T.
/// Lengths are in nm and times in s.
#[derive(Debug, Clone, PartialEq)]
pub struct DutyCycle {
    pub kv: f64,
    pub n: f64,
    pub xi1: f64,
    pub xi2: f64,
    pub te: f64,
    pub tox: f64,
    pub c: f64,
    pub duty: f64,
    pub period: f64,
    pub time: f64,
}

/// Which equation gave the shift.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Applied {
    NoStress,
    ClosedForm,
    StressCap,
    FullStress,
}

/// Closed form at t = N T against N periods of stress and recovery.
#[derive(Debug, Clone, PartialEq)]
pub struct CycleCheck {
    pub periods: usize,
    pub run: f64,
    pub closed: f64,
    pub difference: f64,
}

impl DutyCycle {
    /// [Kv (t - t0)^0.5 + dVth0^(1/2n)]^(2n)
    pub fn stress(&self, elapsed: f64, initial: f64) -> f64 {
        let exponent = 2.0 * self.n;
        (self.kv * elapsed.sqrt() + initial.powf(1.0 / exponent)).powf(exponent)
    }

    /// dVth0 beta, with t at the end of the recovery and t - t0 its length
    pub fn recovery(&self, time: f64, elapsed: f64, initial: f64) -> f64 {
        initial * self.beta(time, elapsed)
    }

    /// Recovery cannot remove more than the whole shift, so beta is held at
    /// zero where a thin oxide or a short t would take it below.
    fn beta(&self, time: f64, elapsed: f64) -> f64 {
        let recovered = 2.0 * self.xi1 * self.te + (self.xi2 * self.c * elapsed).sqrt();
        let reach = 2.0 * self.tox + (self.c * time).sqrt();
        (1.0 - recovered / reach).max(0.0)
    }

    /// Long-term shift after stress, with beta held at its value at t.
    pub fn closed_form(&self, time: f64) -> f64 {
        let exponent = 2.0 * self.n;
        let beta = self.beta(time, (1.0 - self.duty) * self.period);
        let step = (self.kv * self.kv * self.duty * self.period).sqrt();
        (step / (1.0 - beta.powf(1.0 / exponent))).powf(exponent)
    }

    /// Shift at the profile time and the equation that gave it. The closed
    /// form divides by zero at d = 1 with te = 0, and near d = 1 it can
    /// exceed the stress held throughout, so the stress equation caps it.
    pub fn evaluate(&self) -> (f64, Applied) {
        if self.duty == 0.0 {
            return (0.0, Applied::NoStress);
        }
        let stress = self.stress(self.time, 0.0);
        if self.duty == 1.0 {
            return (stress, Applied::FullStress);
        }
        let closed = self.closed_form(self.time);
        if closed > stress {
            (stress, Applied::StressCap)
        } else {
            (closed, Applied::ClosedForm)
        }
    }

    /// Shift after the stress phase of the last of the given periods.
    pub fn cycle_run(&self, periods: usize) -> f64 {
        let stress_time = self.duty * self.period;
        let recovery_time = (1.0 - self.duty) * self.period;
        let mut shift = 0.0;
        let mut stressed = 0.0;
        for count in 1..=periods {
            stressed = self.stress(stress_time, shift);
            shift = self.recovery(count as f64 * self.period, recovery_time, stressed);
        }
        stressed
    }

    pub fn cycle_check(&self, periods: usize, bound: f64) -> Result<CycleCheck> {
        let run = self.cycle_run(periods);
        let closed = self.closed_form(periods as f64 * self.period);
        let difference = (run - closed).abs() / closed;
        if !(difference <= bound) {
            fail!(
                "the closed form gives {:.6e} V at {} periods and the cycle-by-cycle run {:.6e} V, \
                 {:.4} % apart, beyond the {} % bound",
                closed,
                periods,
                run,
                difference * 100.0,
                bound * 100.0
            );
        }
        Ok(CycleCheck { periods, run, closed, difference })
    }
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

fn parse(text: &str) -> Result<Evaluation> {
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

    let pmos = device(&table, "pmos")?;
    let nmos = device(&table, "nmos")?;
    Ok(Evaluation {
        profile: Profile { name, pmos: pmos.shift, nmos: nmos.shift },
        pmos,
        nmos,
    })
}

fn device(top: &Table, key: &str) -> Result<Device> {
    let table = match required(top, "", key)? {
        Value::Table(table) => table,
        other => fail!("'{}' must be a table, found {}", key, other.type_str()),
    };

    let form = match required(table, key, "form")? {
        Value::String(form) => form.as_str(),
        other => fail!(
            "'{}.form' must be a string, found {}",
            key,
            other.type_str()
        ),
    };
    let (known, build): (&[&str], fn(Reader) -> Result<Device>) = match form {
        "shift" => (&SHIFT_KEYS, shift_device),
        "static" => (&STATIC_KEYS, static_device),
        "duty" => (&DUTY_KEYS, duty_device),
        _ => fail!("unknown form '{}' in '{}.form'", form, key),
    };
    only_keys(table, key, known)?;
    build(Reader { table, name: key, given: Vec::new() })
}

fn shift_device(reader: Reader) -> Result<Device> {
    let path = reader.path("dvth");
    let dvth = reader.number("dvth")?;
    if dvth.abs() > SHIFT_LIMIT {
        fail!(
            "'{}' is {} V, beyond the {} V limit (the unit is volts)",
            path,
            dvth,
            SHIFT_LIMIT
        );
    }
    let given = vec![Given { key: "dvth", value: dvth, unit: "V".to_string() }];
    Ok(Device { form: Form::Shift, given, shift: dvth })
}

fn static_device(mut reader: Reader) -> Result<Device> {
    let stress = StaticStress {
        a: reader.scaled("a", &PREFACTOR_UNITS, Range::Positive)?,
        delta: reader.plain("delta", Range::AboveMinusOne)?,
        tox: reader.scaled("tox", &LENGTH_UNITS, Range::Positive)?,
        c: reader.scaled("c", &DIFFUSION_UNITS, Range::Positive)?,
        n: reader.plain("n", Range::Positive)?,
        time: reader.scaled("time", &TIME_UNITS, Range::Positive)?,
    };
    let shift = limited(reader.name, "static", stress.shift())?;
    Ok(Device { form: Form::Static(stress), given: reader.given, shift })
}

fn duty_device(mut reader: Reader) -> Result<Device> {
    // xi2 must be positive, because without it a period with te = 0
    // recovers nothing and the closed form divides by zero.
    let cycle = DutyCycle {
        kv: reader.scaled("kv", &KV_UNITS, Range::Positive)?,
        n: reader.plain("n", Range::Positive)?,
        xi1: reader.plain("xi1", Range::NotNegative)?,
        xi2: reader.plain("xi2", Range::Positive)?,
        te: reader.scaled("te", &LENGTH_UNITS, Range::NotNegative)?,
        tox: reader.scaled("tox", &LENGTH_UNITS, Range::Positive)?,
        c: reader.scaled("c", &DIFFUSION_UNITS, Range::Positive)?,
        duty: reader.plain("duty", Range::Fraction)?,
        period: reader.scaled("period", &PERIOD_UNITS, Range::Positive)?,
        time: reader.scaled("time", &TIME_UNITS, Range::Positive)?,
    };
    let (shift, applied) = cycle.evaluate();
    let shift = limited(reader.name, "duty", shift)?;

    let check = match applied {
        Applied::NoStress | Applied::FullStress => None,
        Applied::ClosedForm | Applied::StressCap => {
            match cycle.cycle_check(CHECK_PERIODS, CHECK_BOUND) {
                Ok(check) => Some(check),
                Err(e) => fail!("'{}' duty form: {}", reader.name, e),
            }
        }
    };
    Ok(Device { form: Form::Duty(cycle, applied, check), given: reader.given, shift })
}

fn limited(name: &str, form: &str, shift: f64) -> Result<f64> {
    if !(shift.abs() <= SHIFT_LIMIT) {
        fail!(
            "the {} form of '{}' gives {} V, beyond the {} V limit",
            form,
            name,
            shift,
            SHIFT_LIMIT
        );
    }
    Ok(shift)
}

// ----------------------------------------------------------------------------
// Parameters
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy)]
enum Range {
    Positive,
    NotNegative,
    AboveMinusOne,
    Fraction,
}

/// Reads the parameters of one polarity's table and keeps them as written.
struct Reader<'a> {
    table: &'a Table,
    name: &'a str,
    given: Vec<Given>,
}

impl Reader<'_> {
    fn path(&self, key: &str) -> String {
        dotted(self.name, key)
    }

    fn number(&self, key: &str) -> Result<f64> {
        let path = self.path(key);
        let value = match required(self.table, self.name, key)? {
            Value::Float(value) => *value,
            Value::Integer(value) => *value as f64,
            other => fail!("'{}' must be a number, found {}", path, other.type_str()),
        };
        if !value.is_finite() {
            fail!("'{}' must be finite, found {}", path, value);
        }
        Ok(value)
    }

    fn checked(&self, key: &str, range: Range) -> Result<f64> {
        let path = self.path(key);
        let value = self.number(key)?;
        match range {
            Range::Positive if value <= 0.0 => {
                fail!("'{}' must be positive, found {}", path, value)
            }
            Range::NotNegative if value < 0.0 => {
                fail!("'{}' must not be negative, found {}", path, value)
            }
            Range::AboveMinusOne if value <= -1.0 => {
                fail!("'{}' must be above -1, found {}", path, value)
            }
            Range::Fraction if value < 0.0 => {
                fail!("'{}' is {}, a duty cycle below 0", path, value)
            }
            Range::Fraction if value > 1.0 => {
                fail!("'{}' is {}, a duty cycle above 1", path, value)
            }
            _ => Ok(value),
        }
    }

    /// Dimensionless parameter, which has no unit key.
    fn plain(&mut self, key: &'static str, range: Range) -> Result<f64> {
        let value = self.checked(key, range)?;
        self.given.push(Given { key, value, unit: String::new() });
        Ok(value)
    }

    /// Parameter with its unit key, returned in nm, s or V.
    fn scaled(&mut self, key: &'static str, units: &[(&str, f64)], range: Range) -> Result<f64> {
        let value = self.checked(key, range)?;

        let unit_key = format!("{}_unit", key);
        let accepted: Vec<String> = units.iter().map(|(unit, _)| format!("\"{}\"", unit)).collect();
        let accepted = accepted.join(", ");
        let unit = match self.table.get(&unit_key) {
            Some(Value::String(unit)) => unit,
            Some(other) => fail!(
                "'{}' must be a string, found {}",
                self.path(&unit_key),
                other.type_str()
            ),
            None => fail!(
                "'{}' has no unit, missing key '{}' ({})",
                self.path(key),
                self.path(&unit_key),
                accepted
            ),
        };
        let factor = match units.iter().find(|(name, _)| name == unit) {
            Some((_, factor)) => *factor,
            None => fail!(
                "unit \"{}\" of '{}' is not accepted, '{}' takes {}",
                unit,
                self.path(key),
                self.path(&unit_key),
                accepted
            ),
        };

        self.given.push(Given { key, value, unit: unit.clone() });
        Ok(value * factor)
    }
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

    fn case(file: &str) -> String {
        std::fs::read_to_string(path(&format!("tests/cases/profiles/{}", file))).unwrap()
    }

    fn refused(text: &str) -> String {
        Profile::read(text).unwrap_err().0
    }

    fn duty_nbti() -> DutyCycle {
        match Evaluation::load(path("profiles/duty_nbti.toml")).unwrap().pmos.form {
            Form::Duty(cycle, ..) => cycle,
            other => panic!("{:?}", other),
        }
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

    // ------------------------------------------------------------------------
    // Static form
    // ------------------------------------------------------------------------

    #[test]
    fn static_hand_calculation() {
        // PMOS: (1 + 3) 1 nm = 4 nm and sqrt(2.56 nm^2/s 3600 s) = 96 nm, so
        // 0.004 (100^0.5 - 4^0.5) = 0.004 (10 - 2) = 0.032 V, with 0.008 V at t = 0.
        // NMOS: (1 + 0.25) 0.8 nm = 1 nm and sqrt(4 nm^2/s 16 s) = 8 nm, so
        // 0.01 (9^0.5 - 1^0.5) = 0.01 (3 - 1) = 0.020 V, with 0.010 V at t = 0.
        let evaluation = Evaluation::load(path("tests/cases/profiles/static.toml")).unwrap();
        assert!((evaluation.profile.pmos - 0.032).abs() < 1e-12, "{:?}", evaluation.profile);
        assert!((evaluation.profile.nmos - 0.020).abs() < 1e-12, "{:?}", evaluation.profile);

        let initial = |device: &Device| match &device.form {
            Form::Static(stress) => stress.initial(),
            other => panic!("{:?}", other),
        };
        assert!((initial(&evaluation.pmos) - 0.008).abs() < 1e-12);
        assert!((initial(&evaluation.nmos) - 0.010).abs() < 1e-12);
    }

    #[test]
    fn static_profile() {
        let evaluation = Evaluation::load(path("profiles/static_nbti.toml")).unwrap();
        let profile = &evaluation.profile;
        assert_eq!(profile.name, "static_nbti");
        assert!((profile.pmos - 0.040).abs() < 5e-4, "{:?}", profile);
        assert!((profile.nmos - 0.020).abs() < 5e-4, "{:?}", profile);

        // value at t = 0, a few per cent of the ten-year shift
        for device in [&evaluation.pmos, &evaluation.nmos] {
            let Form::Static(stress) = &device.form else { panic!("{:?}", device.form) };
            let fraction = stress.initial() / device.shift;
            assert!(fraction > 0.02 && fraction < 0.06, "{}", fraction);
        }
    }

    #[test]
    fn time_units() {
        let hours = Profile::read(&case("static.toml")).unwrap();
        let seconds = case("static.toml")
            .replace("time      = 1.0\ntime_unit = \"h\"", "time      = 3600\ntime_unit = \"s\"");
        assert_ne!(seconds, case("static.toml"));
        assert_eq!(Profile::read(&seconds).unwrap().pmos, hours.pmos);

        let years = std::fs::read_to_string(path("profiles/static_nbti.toml")).unwrap();
        let seconds = years
            .replace("time      = 10.0", "time      = 315576000")
            .replace("time_unit = \"year\"", "time_unit = \"s\"");
        assert!(!seconds.contains("\"year\""));
        assert_eq!(Profile::read(&seconds).unwrap(), Profile::read(&years).unwrap());
    }

    // ------------------------------------------------------------------------
    // Duty form
    // ------------------------------------------------------------------------

    #[test]
    fn duty_hand_calculation() {
        // beta = 1 - (2 1 2.4996 nm + sqrt(0.25 64 nm^2/s 40 ns)) / (2 1 nm + sqrt(64 nm^2/s 1 s))
        //      = 1 - (4.9992 + 0.0008) / (2 + 8) = 0.5, and beta^(1/2n) = 0.5^2 = 0.25.
        // PMOS: sqrt(150^2 0.5 80 ns) = 150 2e-4 = 0.03, so (0.03 / 0.75)^0.5 = 0.2 V.
        // NMOS: sqrt(37.5^2 0.5 80000 ps) = 0.0075, so (0.0075 / 0.75)^0.5 = 0.1 V.
        let evaluation = Evaluation::load(path("tests/cases/profiles/duty.toml")).unwrap();
        assert!((evaluation.profile.pmos - 0.2).abs() < 1e-9, "{:?}", evaluation.profile);
        assert!((evaluation.profile.nmos - 0.1).abs() < 1e-9, "{:?}", evaluation.profile);
        for device in [&evaluation.pmos, &evaluation.nmos] {
            let Form::Duty(_, applied, _) = &device.form else { panic!("{:?}", device.form) };
            assert_eq!(*applied, Applied::ClosedForm);
        }
    }

    #[test]
    fn duty_profile() {
        let evaluation = Evaluation::load(path("profiles/duty_nbti.toml")).unwrap();
        let profile = &evaluation.profile;
        assert_eq!(profile.name, "duty_nbti");
        assert!((profile.pmos - 0.030).abs() < 5e-4, "{:?}", profile);
        assert!((profile.nmos - 0.015).abs() < 5e-4, "{:?}", profile);
        for device in [&evaluation.pmos, &evaluation.nmos] {
            let Form::Duty(_, applied, check) = &device.form else { panic!("{:?}", device.form) };
            assert_eq!(*applied, Applied::ClosedForm);
            assert!(check.is_some());
        }
    }

    #[test]
    fn stress_returns_initial_shift_at_t0() {
        let cycle = duty_nbti();
        let initial = 0.030;
        assert!((cycle.stress(0.0, initial) - initial).abs() < 1e-15);

        // The copied slide reads "2^n sqrt(dVth0)" in place of the 2n-th root.
        let misread = (cycle.kv * 0.0 + 2f64.powf(cycle.n) * initial.sqrt()).powf(2.0 * cycle.n);
        assert!(misread > 10.0 * initial, "{}", misread);
    }

    #[test]
    fn duty_never_above_stress() {
        let cycle = duty_nbti();
        let stress = cycle.stress(cycle.time, 0.0);
        let at = |duty: f64| DutyCycle { duty, ..cycle.clone() };

        assert_eq!(at(0.0).evaluate(), (0.0, Applied::NoStress));
        assert_eq!(at(1.0).evaluate(), (stress, Applied::FullStress));

        // closed form above the stress value near d = 1
        for duty in [0.9, 0.99] {
            let ratio = at(duty).closed_form(cycle.time) / stress;
            assert!(ratio > 1.0, "{} {}", duty, ratio);
            assert_eq!(at(duty).evaluate(), (stress, Applied::StressCap));
        }

        let (shift, applied) = at(0.5).evaluate();
        assert_eq!(applied, Applied::ClosedForm);
        assert!(shift < stress);
    }

    #[test]
    fn cycle_check_bound() {
        // measured difference 1.03e-4 at d = 0.5
        let cycle = duty_nbti();
        let check = cycle.cycle_check(CHECK_PERIODS, CHECK_BOUND).unwrap();
        assert!(check.difference > 0.9e-4 && check.difference < 1.2e-4, "{:?}", check);

        assert!(cycle.cycle_check(CHECK_PERIODS, 1.01 * check.difference).is_ok());
        let message = cycle.cycle_check(CHECK_PERIODS, 0.99 * check.difference).unwrap_err().0;
        assert!(message.contains("0.0103 % apart, beyond the"), "{}", message);

        // shorter run further off, widest duty inside the bound
        let short = cycle.cycle_check(CHECK_PERIODS / 10, 1.0).unwrap();
        assert!(short.difference > 4.0 * check.difference, "{:?}", short);
        let widest = DutyCycle { duty: 0.99, ..cycle }.cycle_check(CHECK_PERIODS, 1.0).unwrap();
        assert!(widest.difference < CHECK_BOUND, "{:?}", widest);
        assert!(widest.difference > 0.5 * CHECK_BOUND, "{:?}", widest);
    }

    #[test]
    fn cycle_run_hand_calculation() {
        // Stress for 1 s from 0: (0.04 1^0.5)^0.5 = 0.2 V.
        // Recovery for 1 s up to t = 2 s: 1 - (0 + sqrt(0.5 2 1)) / (2 + sqrt(2 2)) = 0.75, so 0.15 V.
        // Stress for 1 s from 0.15 V: (0.04 + 0.15^2)^0.5 = 0.0625^0.5 = 0.25 V.
        let cycle = DutyCycle {
            kv: 0.04,
            n: 0.25,
            xi1: 0.9,
            xi2: 0.5,
            te: 0.0,
            tox: 1.0,
            c: 2.0,
            duty: 0.5,
            period: 2.0,
            time: 4.0,
        };
        assert!((cycle.cycle_run(1) - 0.2).abs() < 1e-12);
        assert!((cycle.cycle_run(2) - 0.25).abs() < 1e-12, "{}", cycle.cycle_run(2));
    }

    #[test]
    fn duty_out_of_range() {
        let high = case("duty.toml").replacen("duty        = 0.5", "duty        = 1.01", 2);
        let message = refused(&high);
        assert!(message.contains("'pmos.duty' is 1.01, a duty cycle above 1"), "{}", message);

        let low = case("duty.toml").replacen("duty        = 0.5", "duty        = -0.01", 2);
        let message = refused(&low);
        assert!(message.contains("'pmos.duty' is -0.01, a duty cycle below 0"), "{}", message);
    }

    // ------------------------------------------------------------------------
    // Parameter errors
    // ------------------------------------------------------------------------

    #[test]
    fn missing_parameter() {
        let text = case("static.toml").replace("c         = 4.0\n", "");
        let message = refused(&text);
        assert!(message.contains("missing key 'nmos.c'"), "{}", message);
    }

    #[test]
    fn missing_unit() {
        let text = case("duty.toml").replacen("te_unit     = \"nm\"\n", "", 1);
        let message = refused(&text);
        assert!(message.contains("'pmos.te' has no unit, missing key 'pmos.te_unit'"), "{}", message);
    }

    #[test]
    fn wrong_unit() {
        let text = case("static.toml").replace("\"h\"", "\"day\"");
        let message = refused(&text);
        assert!(
            message.contains(
                "unit \"day\" of 'pmos.time' is not accepted, 'pmos.time_unit' takes \"s\", \"h\", \"year\""
            ),
            "{}",
            message
        );

        let text = case("duty.toml").replace("\"ps\"", "\"us\"");
        let message = refused(&text);
        assert!(message.contains("unit \"us\" of 'nmos.period'"), "{}", message);
    }

    #[test]
    fn non_finite_parameter() {
        let text = case("static.toml").replace("tox       = 0.8", "tox       = nan");
        let message = refused(&text);
        assert!(message.contains("'nmos.tox' must be finite"), "{}", message);

        let text = case("duty.toml").replacen("kv          = 150.0", "kv          = inf", 1);
        let message = refused(&text);
        assert!(message.contains("'pmos.kv' must be finite"), "{}", message);
    }

    #[test]
    fn parameter_range_and_type() {
        let text = case("static.toml").replace("tox       = 1.0", "tox       = -1.0");
        assert!(refused(&text).contains("'pmos.tox' must be positive, found -1"));

        let text = case("static.toml").replace("delta     = 0.25", "delta     = -1.0");
        assert!(refused(&text).contains("'nmos.delta' must be above -1, found -1"));

        let text = case("duty.toml").replacen("xi2         = 0.25", "xi2         = 0", 1);
        assert!(refused(&text).contains("'pmos.xi2' must be positive, found 0"));

        let text = case("static.toml").replace("a         = 0.004", "a         = \"4 mV\"");
        assert!(refused(&text).contains("'pmos.a' must be a number, found string"));

        let text = case("static.toml").replace("a_unit    = \"V/nm^2n\"", "a_unit    = 1");
        assert!(refused(&text).contains("'pmos.a_unit' must be a string, found integer"));
    }

    #[test]
    fn form_keys() {
        let text = case("static.toml")
            .replace("delta     = 3.0\n", "delta     = 3.0\ndelta_unit = \"nm\"\n");
        assert!(refused(&text).contains("unknown key 'pmos.delta_unit'"));

        let text = case("duty.toml").replacen("form        = \"duty\"", "form        = \"cyclic\"", 1);
        assert!(refused(&text).contains("unknown form 'cyclic' in 'pmos.form'"));
    }

    #[test]
    fn form_shift_limit() {
        let text = case("static.toml").replace("a         = 0.004", "a         = 0.1");
        let message = refused(&text);
        assert!(
            message.contains("the static form of 'pmos' gives 0.8 V, beyond the 0.5 V limit"),
            "{}",
            message
        );
    }

    // ------------------------------------------------------------------------
    // Report
    // ------------------------------------------------------------------------

    #[test]
    fn report_lines() {
        let report = Evaluation::load(path("tests/cases/profiles/static.toml")).unwrap().report();
        for line in [
            "profile static\n",
            "pmos  form      static\n",
            "pmos  a         0.004 V/nm^2n\n",
            "pmos  delta     3\n",
            "pmos  time      1 h\n",
            "pmos  t = 0     0.008000 V, subtracted\n",
            "pmos  shift     0.032000 V\n",
            "nmos  t = 0     0.010000 V, subtracted\n",
            "nmos  shift     0.020000 V\n",
        ] {
            assert!(report.contains(line), "{}\n{}", line, report);
        }

        let report = Evaluation::load(path("profiles/duty_nbti.toml")).unwrap().report();
        for line in [
            "pmos  kv        2.167e-9 V^(1/2n)/s^0.5\n",
            "pmos  period    1 ns\n",
            "pmos  applied   closed form, below the stress equation's 0.038666 V\n",
            "pmos  cycles    1000000 periods, run 0.001149 V, closed form 0.001149 V, \
             difference 0.0103 % (bound 0.1 %)\n",
            "nmos  shift     0.014999 V\n",
        ] {
            assert!(report.contains(line), "{}\n{}", line, report);
        }

        let report = Evaluation::load(path("profiles/eol_bti.toml")).unwrap().report();
        assert_eq!(
            report,
            "profile eol_bti\n\
             pmos  form      shift\npmos  shift     0.050000 V\n\
             nmos  form      shift\nnmos  shift     0.025000 V\n"
        );
    }
}
