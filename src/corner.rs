// ----------------------------------------------------------------------------
// corner.rs : process, voltage and temperature corners
// ----------------------------------------------------------------------------

use crate::fail;
use crate::model::Result;

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub model_card: &'static str,
    pub liberty_corner: &'static str,
    pub vdd: f64,
    pub temperature: f64,
}

// ----------------------------------------------------------------------------
// Corners built in this release
// ----------------------------------------------------------------------------

const CORNERS: [Corner; 1] = [Corner {
    name:           "tt",
    model_card:     "7nm_TT.pm",
    liberty_corner: "TT",
    vdd:            0.7,
    temperature:    25.0,
}];

pub fn by_name(name: &str) -> Result<Corner> {
    for corner in CORNERS.iter() {
        if corner.name == name {
            return Ok(corner.clone());
        }
    }
    if name == "ss" || name == "ff" {
        fail!("corner '{}' is not built in this release", name);
    }
    fail!("unknown corner '{}'", name)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn typical_corner() {
        let corner = by_name("tt").unwrap();
        assert_eq!(corner.vdd, 0.7);
        assert_eq!(corner.model_card, "7nm_TT.pm");
    }

    #[test]
    fn unbuilt_and_unknown_corners_fail() {
        assert!(by_name("ss").unwrap_err().0.contains("not built"));
        assert!(by_name("nokit").unwrap_err().0.contains("unknown corner"));
    }
}
