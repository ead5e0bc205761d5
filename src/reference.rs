// ----------------------------------------------------------------------------
// reference.rs : aged reference netlist for sign-off
// ----------------------------------------------------------------------------

use crate::fail;
use crate::model::Result;
use crate::netlist::{self, Subckt};
use crate::profile::Profile;

/// Plain netlist with `delvtrand = -dVth` on every device. BSIM-CMG subtracts
/// DELVTRAND inside the devsign term, so a negative value raises |Vth| for
/// both polarities. The gate-offset sources are deliberately not used here,
/// because this netlist is the independent check of them.
pub fn write_reference(subckts: &[Subckt], profile: &Profile) -> Result<String> {
    let top = match subckts.last() {
        Some(top) => top,
        None => fail!("reference netlist: no subcircuits to write"),
    };

    let body = netlist::prepare_plain_with(subckts, |_, polarity| {
        let delvtrand = number(-profile.shift(polarity));
        Ok(vec![("delvtrand".to_string(), delvtrand)])
    })?;

    // Title as a comment, so the file also reads correctly when included
    let mut out = format!("* {} aged reference, profile {}\n", top.name, profile.name);
    out.push_str(&format!(
        "* dVth pmos {} V, nmos {} V\n\n",
        number(profile.pmos),
        number(profile.nmos)
    ));
    out.push_str(&body);
    Ok(out)
}

/// Avoids writing "-0" for a fresh profile.
fn number(value: f64) -> String {
    if value == 0.0 {
        "0".to_string()
    } else {
        format!("{}", value)
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::extract;

    fn read(path: &str) -> String {
        let path = format!("{}/{}", env!("CARGO_MANIFEST_DIR"), path);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {}", path, e))
    }

    fn profile(name: &str) -> Profile {
        Profile::read(&read(&format!("profiles/{}.toml", name))).unwrap()
    }

    /// delvtrand of the device card that starts with `name`.
    fn delvtrand(text: &str, name: &str) -> String {
        let mut card = String::new();
        for line in text.lines() {
            if let Some(rest) = line.strip_prefix('+') {
                if !card.is_empty() {
                    card.push_str(rest);
                }
            } else if !card.is_empty() {
                break;
            } else if line.split_whitespace().next() == Some(name) {
                card.push_str(line);
            }
        }
        let field = card
            .split_whitespace()
            .find(|f| f.starts_with("delvtrand="))
            .unwrap_or_else(|| panic!("no delvtrand on {}", name));
        field["delvtrand=".len()..].to_string()
    }

    #[test]
    fn polarities_get_their_own_shift() {
        let subckts = extract(&read("tests/cases/netlist/nested.sp"), "inv_pair").unwrap();
        let text = write_reference(&subckts, &profile("eol_bti")).unwrap();

        assert!(text.starts_with("* inv_pair aged reference, profile eol_bti\n"));
        assert_eq!(delvtrand(&text, "NM1"), "-0.025");
        assert_eq!(delvtrand(&text, "NM3"), "-0.05");
        assert_eq!(delvtrand(&text, "Nm2"), "-0.05");
        assert!(!text.contains("VG"));
        assert!(!text.to_ascii_lowercase().contains(" w="));
    }

    #[test]
    fn kit_flop_reference() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK");
        let path = format!("{}/asap7/netlist/asap7sc7p5t_28_R.sp", root);
        let kit = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {}", path, e));
        let subckts = extract(&kit, "DFFHQNx1_ASAP7_75t_R").unwrap();
        let text = write_reference(&subckts, &profile("eol_bti")).unwrap();

        assert!(text.starts_with("* DFFHQNx1_ASAP7_75t_R aged reference, profile eol_bti\n"));
        for index in 0..12 {
            assert_eq!(delvtrand(&text, &format!("NM{}", index)), "-0.025");
        }
        for index in 12..24 {
            assert_eq!(delvtrand(&text, &format!("NM{}", index)), "-0.05");
        }
        assert_eq!(text.matches("delvtrand=").count(), 24);
    }

    #[test]
    fn fresh_profile_writes_zero() {
        let subckts = extract(&read("tests/cases/netlist/nested.sp"), "inv_pair").unwrap();
        let text = write_reference(&subckts, &profile("zero")).unwrap();
        assert_eq!(delvtrand(&text, "NM1"), "0");
        assert_eq!(delvtrand(&text, "Nm2"), "0");
    }

    #[test]
    fn device_without_polarity_fails() {
        let subckts = extract(&read("tests/cases/netlist/nested.sp"), "odd_model").unwrap();
        let error = write_reference(&subckts, &profile("eol_bti")).unwrap_err();
        assert!(error.0.contains("'M1'"), "{}", error);
        assert!(error.0.contains("neither nmos nor pmos"), "{}", error);
    }
}
