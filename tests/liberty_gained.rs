// ----------------------------------------------------------------------------
// liberty_gained.rs : reading of tables with a gained index
// ----------------------------------------------------------------------------

use std::fs;
use std::path::PathBuf;
use std::process::Command;

use cravel::liberty;
use cravel::model::{CellModel, Table};
use cravel::tool_log::{self, Tool};

const NETLIST: &str = "module top(a1, a2, y1, y2);
  input a1, a2;
  output y1, y2;
  GAINED_SLEW_BUF slew (.A(a1), .Y(y1));
  GAINED_LOAD_BUF load (.A(a2), .Y(y2));
endmodule
";

// Each arc is read exactly on its gained index, where the table's own row or
// column differs from what the template grid would give.
const SCRIPT: &str = "read_liberty $::env(CRAVEL_LIBERTY)
read_verilog top.v
link_design top
set_input_transition 8 [get_ports a1]
set_load 6 [get_ports y1]
set_input_transition 16 [get_ports a2]
set_load 3 [get_ports y2]
report_dcalc -from slew/A -to slew/Y -digits 4
report_dcalc -from load/A -to load/Y -digits 4
puts \"gained.tcl: end\"
";

const END: &str = "gained.tcl: end";

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

fn cells() -> Vec<CellModel> {
    liberty::read_cells(&fs::read_to_string(case("gained_index.lib")).unwrap()).unwrap()
}

fn at(table: &Table, slew: f64, load: f64) -> f64 {
    let i = table.index_1.iter().position(|&s| s == slew).unwrap();
    let j = table.index_2.iter().position(|&c| c == load).unwrap();
    table.values[i][j]
}

/// Both cells keep the grid's template while one index line has an entry
/// more, and the header is the small header, with no template added.
#[test]
fn gained_index_keeps_the_header() {
    let text = fs::read_to_string(case("gained_index.lib")).unwrap();
    let small = liberty::read_header(&fs::read_to_string(case("small_header.lib")).unwrap()).unwrap();
    liberty::header_matches(&small, &liberty::read_header(&text).unwrap()).unwrap();
    let cells = cells();
    assert_eq!(cells.len(), 2);
    for (cell, slews, loads) in [(&cells[0], 4, 3), (&cells[1], 3, 4)] {
        let arc = &cell.arcs[0];
        assert_eq!(arc.template, "delay_template_3x3", "{}", cell.name);
        assert_eq!((arc.tables.cell_fall.index_1.len(), arc.tables.cell_fall.index_2.len()), (slews, loads), "{}", cell.name);
    }
}

/// OpenSTA must read the library with no warning and take each delay and
/// transition from the gained row or column.
#[test]
fn opensta_reads_a_gained_index_with_no_warning() {
    let folder = std::env::temp_dir().join(format!("cravel-gained-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    fs::write(folder.join("top.v"), NETLIST).unwrap();
    fs::write(folder.join("gained.tcl"), SCRIPT).unwrap();

    let output = Command::new("sta")
        .args(["-no_init", "-exit", "gained.tcl"])
        .current_dir(&folder)
        .env("CRAVEL_LIBERTY", case("gained_index.lib"))
        .output()
        .unwrap_or_else(|e| panic!("the reading test needs OpenSTA (sta) on the PATH: {}", e));
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "sta failed:\n{}", log);
    tool_log::check_log(Tool::Sta, &log, END).unwrap_or_else(|e| panic!("{}\n{}", e, log));

    // rise delay, rise transition, fall delay, fall transition of each arc
    let mut expected = Vec::new();
    for (cell, (slew, load)) in cells().iter().zip([(8.0, 6.0), (16.0, 3.0)]) {
        let tables = &cell.arcs[0].tables;
        for table in [&tables.cell_rise, &tables.rise_transition, &tables.cell_fall, &tables.fall_transition] {
            expected.push(at(table, slew, load));
        }
    }
    let read: Vec<f64> = log.lines().filter_map(|l| l.strip_prefix("Table value = ")).map(|v| v.trim().parse().unwrap()).collect();
    assert_eq!(read, expected, "{}", log);
    let _ = fs::remove_dir_all(&folder);
}
