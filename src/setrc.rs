// ----------------------------------------------------------------------------
// setrc.rs : platform wire figures and wire model checks
// ----------------------------------------------------------------------------

use crate::fail;
use crate::model::Result;
use crate::wire::WireModel;

/// Relative error allowed between the wire model and the platform figures.
pub const PLATFORM_SHARE: f64 = 1e-3;

/// Relative error allowed between R_W or C_W and a hand product.
pub const PRODUCT_SHARE: f64 = 1e-9;

// ----------------------------------------------------------------------------
// Platform figures
// ----------------------------------------------------------------------------

/// Signal-wire resistance and capacitance of setRC.tcl, in kohm/um and fF/um
/// as the platform writes them.
pub fn signal_rc(text: &str) -> Result<(f64, f64)> {
    let mut found = None;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"set_wire_rc") || !words.contains(&"-signal") {
            continue;
        }
        if found.is_some() {
            fail!("setRC line {}: second set_wire_rc -signal line", index + 1);
        }
        let resistance = flag_value(&words, "-resistance", index + 1)?;
        let capacitance = flag_value(&words, "-capacitance", index + 1)?;
        found = Some((resistance, capacitance));
    }
    match found {
        Some(figures) => Ok(figures),
        None => fail!("setRC: no set_wire_rc -signal line"),
    }
}

fn flag_value(words: &[&str], flag: &str, line: usize) -> Result<f64> {
    let position = match words.iter().position(|word| *word == flag) {
        Some(position) => position,
        None => fail!("setRC line {}: set_wire_rc -signal has no {}", line, flag),
    };
    let word = match words.get(position + 1) {
        Some(word) => *word,
        None => fail!("setRC line {}: {} has no value", line, flag),
    };
    match word.parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
        _ => fail!("setRC line {}: {} value '{}' is not a positive number", line, flag, word),
    }
}

// ----------------------------------------------------------------------------
// Wire model checks
// ----------------------------------------------------------------------------

fn relative_error(value: f64, reference: f64) -> f64 {
    ((value - reference) / reference).abs()
}

/// Compares the wire model with the platform figures of `signal_rc`. The
/// kohm factor is applied here on its own, so a unit fault in the wire reader
/// cannot cancel out.
pub fn compare(model: &WireModel, platform: (f64, f64)) -> Result<String> {
    let platform_ohms = platform.0 * 1000.0;
    let platform_ff = platform.1;
    let resistance_error = relative_error(model.ohms_per_um, platform_ohms);
    let capacitance_error = relative_error(model.ff_per_um, platform_ff);

    let report = format!(
        "R {} ohm/um against platform {} ohm/um (error {:.3e}), \
         C {} fF/um against platform {} fF/um (error {:.3e})",
        model.ohms_per_um, platform_ohms, resistance_error, model.ff_per_um, platform_ff, capacitance_error
    );

    // NaN errors must fail, so the test is written as a pass condition
    let within = resistance_error <= PLATFORM_SHARE && capacitance_error <= PLATFORM_SHARE;
    if !within {
        fail!(
            "wire model check failed for {}: {}, limit {:e}",
            model.name,
            report,
            PLATFORM_SHARE
        );
    }
    Ok(format!("wire {}: {}", model.name, report))
}

/// Compares R_W and C_W at one length with the product of length and the
/// per-micron figures as written.
pub fn hand_product(model: &WireModel, length_um: f64, hand_kohm: f64, hand_ff: f64) -> Result<()> {
    let resistance = model.resistance_kohm(length_um);
    let capacitance = model.capacitance_ff(length_um);
    let resistance_error = relative_error(resistance, hand_kohm);
    let capacitance_error = relative_error(capacitance, hand_ff);

    let within = resistance_error <= PRODUCT_SHARE && capacitance_error <= PRODUCT_SHARE;
    if !within {
        fail!(
            "wire model check failed for {} at {} um: R_W {} kohm against hand {} kohm (error {:.3e}), \
             C_W {} fF against hand {} fF (error {:.3e}), limit {:e}",
            model.name,
            length_um,
            resistance,
            hand_kohm,
            resistance_error,
            capacitance,
            hand_ff,
            capacitance_error,
            PRODUCT_SHARE
        );
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const SETRC: &str = include_str!("../tests/fixtures/setrc_signal.tcl");
    const SIGNAL: &str = include_str!("../wires/asap7_signal.toml");

    const SIGNAL_LINE: &str = "set_wire_rc -signal -resistance 3.23151E-02 -capacitance 1.73323E-01\n";
    const CLOCK_LINE: &str = "set_wire_rc -clock -resistance 5.13971E-02 -capacitance 1.44549E-01\n";
    const LAYER_LINE: &str = "set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01\n";

    fn signal() -> WireModel {
        WireModel::read(SIGNAL).unwrap()
    }

    fn scaled(resistance: f64, capacitance: f64) -> WireModel {
        let mut model = signal();
        model.ohms_per_um *= resistance;
        model.ff_per_um *= capacitance;
        model
    }

    fn failure(result: Result<String>) -> String {
        let message = result.unwrap_err().0;
        assert!(message.starts_with("wire model check failed"), "{}", message);
        message
    }

    // platform reader
    #[test]
    fn fixture_signal_line() {
        assert_eq!(signal_rc(SETRC).unwrap(), (3.23151e-2, 1.73323e-1));
    }

    #[test]
    fn clock_and_layer_lines_ignored() {
        let text = format!("{}{}{}", LAYER_LINE, CLOCK_LINE, SIGNAL_LINE);
        assert_eq!(signal_rc(&text).unwrap(), (3.23151e-2, 1.73323e-1));
    }

    #[test]
    fn flags_swapped() {
        let text = "set_wire_rc -signal -capacitance 1.73323E-01 -resistance 3.23151E-02\n";
        assert_eq!(signal_rc(text).unwrap(), (3.23151e-2, 1.73323e-1));
    }

    #[test]
    fn no_signal_line() {
        let text = format!("{}{}", LAYER_LINE, CLOCK_LINE);
        let message = signal_rc(&text).unwrap_err().0;
        assert!(message.contains("no set_wire_rc -signal line"), "{}", message);
    }

    #[test]
    fn two_signal_lines() {
        let text = format!("{}{}{}", SIGNAL_LINE, CLOCK_LINE, SIGNAL_LINE);
        let message = signal_rc(&text).unwrap_err().0;
        assert!(message.contains("line 3: second set_wire_rc -signal line"), "{}", message);
    }

    #[test]
    fn missing_flag() {
        let text = "set_wire_rc -signal -resistance 3.23151E-02\n";
        let message = signal_rc(text).unwrap_err().0;
        assert!(message.contains("has no -capacitance"), "{}", message);
    }

    #[test]
    fn unparsed_number() {
        let text = "set_wire_rc -signal -resistance 3.23l51E-02 -capacitance 1.73323E-01\n";
        let message = signal_rc(text).unwrap_err().0;
        assert!(message.contains("'3.23l51E-02' is not a positive number"), "{}", message);
    }

    // platform comparison
    #[test]
    fn committed_wire_against_platform() {
        let report = compare(&signal(), signal_rc(SETRC).unwrap()).unwrap();
        assert!(report.contains("R 32.315"), "{}", report);
    }

    #[test]
    fn resistance_past_share() {
        let platform = signal_rc(SETRC).unwrap();
        failure(compare(&scaled(1.0011, 1.0), platform));
        failure(compare(&scaled(0.9989, 1.0), platform));
    }

    #[test]
    fn capacitance_past_share() {
        let platform = signal_rc(SETRC).unwrap();
        failure(compare(&scaled(1.0, 1.0011), platform));
        failure(compare(&scaled(1.0, 0.9989), platform));
    }

    #[test]
    fn inside_share() {
        let platform = signal_rc(SETRC).unwrap();
        for (resistance, capacitance) in [(1.0009, 1.0), (0.9991, 1.0), (1.0, 1.0009), (1.0, 0.9991)] {
            compare(&scaled(resistance, capacitance), platform).unwrap();
        }
    }

    #[test]
    fn resistance_read_as_ohm() {
        let message = failure(compare(&scaled(1e-3, 1.0), signal_rc(SETRC).unwrap()));
        assert!(message.contains("32.3151 ohm/um"), "{}", message);
    }

    // hand product
    #[test]
    fn hand_product_at_100_um() {
        hand_product(&signal(), 100.0, 3.23151, 17.3323).unwrap();
        hand_product(&signal(), 100.0, 3.23151 * (1.0 + 0.5e-9), 17.3323).unwrap();
    }

    #[test]
    fn hand_product_past_share() {
        for (hand_kohm, hand_ff) in [(3.23151 * (1.0 + 2e-9), 17.3323), (3.23151, 17.3323 * (1.0 - 2e-9))] {
            let message = hand_product(&signal(), 100.0, hand_kohm, hand_ff).unwrap_err().0;
            assert!(message.starts_with("wire model check failed"), "{}", message);
        }
    }
}
