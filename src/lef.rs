// ----------------------------------------------------------------------------
// lef.rs : cell area from the platform LEF
// ----------------------------------------------------------------------------

use crate::fail;
use crate::model::Result;

fn dimension(token: Option<&str>, what: &str, cell: &str) -> Result<f64> {
    match token.map(str::parse::<f64>) {
        Some(Ok(x)) if x.is_finite() && x > 0.0 => Ok(x),
        _ => fail!(
            "MACRO {cell}: SIZE {what} `{}` is not a positive number",
            token.unwrap_or("")
        ),
    }
}

/// Area in um2 of `MACRO cell`, from its `SIZE W BY H ;` statement.
pub fn read_area(text: &str, cell: &str) -> Result<f64> {
    let mut tokens = text
        .lines()
        .flat_map(|line| line.split('#').next().unwrap_or("").split_whitespace())
        .peekable();

    // find the macro
    loop {
        match tokens.next() {
            None => fail!("LEF has no MACRO {cell}"),
            Some("MACRO") if tokens.peek() == Some(&cell) => {
                tokens.next();
                break;
            }
            Some(_) => {}
        }
    }

    // Pins and obstructions close with END NAME or a bare END, so the macro
    // ends only at END followed by its own name.
    loop {
        match tokens.next() {
            None => fail!("MACRO {cell} is not closed"),
            Some("END") if tokens.peek() == Some(&cell) => fail!("MACRO {cell} has no SIZE"),
            Some("SIZE") => {
                let width = dimension(tokens.next(), "width", cell)?;
                if tokens.next() != Some("BY") {
                    fail!("MACRO {cell}: SIZE is not written as `SIZE W BY H ;`");
                }
                let height = dimension(tokens.next(), "height", cell)?;
                if tokens.next() != Some(";") {
                    fail!("MACRO {cell}: SIZE is not closed by `;`");
                }
                return Ok(width * height);
            }
            Some(_) => {}
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn platform_lef() -> String {
        let home = std::env::var("FLOW_HOME")
            .expect("FLOW_HOME must point at the OpenROAD flow directory");
        let path = format!("{home}/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef");
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {path}: {e}"))
    }

    #[test]
    fn dff_area_from_platform() {
        let area = read_area(&platform_lef(), "DFFHQNx1_ASAP7_75t_R").unwrap();
        assert!((area - 0.2916).abs() < 1e-12, "area {area}");
    }

    #[test]
    fn missing_macro_fails() {
        let err = read_area(&platform_lef(), "nokit").unwrap_err();
        assert!(err.0.contains("nokit"), "{err}");
    }

    #[test]
    fn missing_or_garbled_size_fails() {
        let no_size =
            "MACRO nokit\n  CLASS CORE ;\n  PIN A\n    PORT\n    END\n  END A\nEND nokit\n\
                       MACRO other\n  SIZE 1 BY 1 ;\nEND other\n";
        let err = read_area(no_size, "nokit").unwrap_err();
        assert!(err.0.contains("no SIZE"), "{err}");

        let garbled = "MACRO nokit\n  SIZE 0.5 BY wide ;\nEND nokit\n";
        let err = read_area(garbled, "nokit").unwrap_err();
        assert!(err.0.contains("height") && err.0.contains("wide"), "{err}");

        let commented =
            "# MACRO nokit\nMACRO nokit # SIZE 9 BY 9 ;\n  SIZE 0.5 BY 0.25 ;\nEND nokit\n";
        assert_eq!(read_area(commented, "nokit").unwrap(), 0.125);
    }
}
