// ----------------------------------------------------------------------------
// path.rs : timed path, its SPEF and its ngspice run
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::Deserialize;
use sha2::{Digest, Sha256};

use crate::cell::{ArcDef, CellDef};
use crate::corner::{self, Corner};
use crate::deck::{self, Wave};
use crate::fail;
use crate::flow;
use crate::measure::{self, Raw};
use crate::model::{Direction, Edge, Error, Result};
use crate::netlist;
use crate::profile::Profile;
use crate::wire::{WireModel, SECTIONS};

const DECK: &str = include_str!("../decks/path.cir");

/// Clock period of the SDC in ps, far above the path delay.
pub const PERIOD_PS: f64 = 2000.0;

/// Load of a cell input pin when a window is sized, in fF. It lies well above
/// the D pin capacitance of DHLx2 (0.54 fF), because the window must be known
/// before any run.
pub const PIN_LOAD_FF: f64 = 2.0;

// ----------------------------------------------------------------------------
// Path file
// ----------------------------------------------------------------------------

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PathFile {
    verilog: String,
    design: String,
    clock: String,
    clock_slew_ps: f64,
    load_ff: f64,
    net: Vec<NetFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct NetFile {
    name: String,
    driver: String,
    sink: String,
    length_um: f64,
}

/// End of a wire: a pin as `instance:pin`, or a port by its name alone.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Terminal {
    Pin { instance: String, pin: String },
    Port(String),
}

impl Terminal {
    fn parse(text: &str) -> Terminal {
        match text.split_once(':') {
            Some((instance, pin)) => Terminal::Pin { instance: instance.to_string(), pin: pin.to_string() },
            None => Terminal::Port(text.to_string()),
        }
    }

    /// Name as written in the path file and the SPEF.
    pub fn label(&self) -> String {
        match self {
            Terminal::Pin { instance, pin } => format!("{}:{}", instance, pin),
            Terminal::Port(name) => name.clone(),
        }
    }

    /// Name in a column of the ngspice table and as a deck node.
    pub fn column(&self) -> String {
        match self {
            Terminal::Pin { instance, pin } => format!("{}_{}", instance, pin).to_lowercase(),
            Terminal::Port(name) => name.to_lowercase(),
        }
    }

    pub fn instance(&self) -> Option<&str> {
        match self {
            Terminal::Pin { instance, .. } => Some(instance),
            Terminal::Port(_) => None,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathNet {
    pub name: String,
    pub driver: Terminal,
    pub sink: Terminal,
    pub length_um: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathDef {
    pub design: String,
    pub clock: String,
    pub clock_slew_ps: f64,
    pub load_ff: f64,
    pub nets: Vec<PathNet>,
    pub verilog: Verilog,
}

impl PathDef {
    /// Path file and the Verilog netlist it names, beside it.
    pub fn load(path: &Path) -> Result<PathDef> {
        let text = fs::read_to_string(path).map_err(|e| Error(format!("path file {}: {}", path.display(), e)))?;
        let file = parse_file(&text).map_err(|e| Error(format!("path file {}: {}", path.display(), e)))?;
        let verilog_path = path.parent().unwrap_or(Path::new("")).join(&file.verilog);
        let verilog_text = fs::read_to_string(&verilog_path)
            .map_err(|e| Error(format!("path file {}: 'verilog': {}: {}", path.display(), verilog_path.display(), e)))?;
        let verilog = Verilog::read(&verilog_text).map_err(|e| Error(format!("{}: {}", verilog_path.display(), e)))?;
        PathDef::checked(file, verilog).map_err(|e| Error(format!("path file {}: {}", path.display(), e)))
    }

    /// Path file and Verilog text, as `load` reads them.
    pub fn read(text: &str, verilog_text: &str) -> Result<PathDef> {
        let file = parse_file(text).map_err(|e| Error(format!("path file: {}", e)))?;
        let verilog = Verilog::read(verilog_text).map_err(|e| Error(format!("{}: {}", file.verilog, e)))?;
        PathDef::checked(file, verilog).map_err(|e| Error(format!("path file: {}", e)))
    }

    fn checked(file: PathFile, verilog: Verilog) -> Result<PathDef> {
        let source = &file.verilog;
        if file.design != verilog.module {
            fail!("'design' is {}, but {} holds module {}", file.design, source, verilog.module);
        }
        match verilog.port(&file.clock) {
            Some(port) if port.direction == PortDirection::Input => {}
            _ => fail!("'clock' is {}, which is not an input port of {}", file.clock, source),
        }
        if !(file.clock_slew_ps.is_finite() && file.clock_slew_ps > 0.0) {
            fail!("'clock_slew_ps' must be a positive number, found {}", file.clock_slew_ps);
        }
        if !(file.load_ff.is_finite() && file.load_ff >= 0.0) {
            fail!("'load_ff' must be a number of at least 0, found {}", file.load_ff);
        }
        if file.net.is_empty() {
            fail!("no [[net]] is given");
        }

        let mut nets = Vec::new();
        for net in &file.net {
            if nets.iter().any(|n: &PathNet| n.name == net.name) {
                fail!("net {} is given twice", net.name);
            }
            if !verilog.has_net(&net.name) {
                fail!("net {} is not a net of {}", net.name, source);
            }
            if !(net.length_um.is_finite() && net.length_um > 0.0) {
                fail!("'length_um' of net {} must be a positive number, found {}", net.name, net.length_um);
            }
            let driver = Terminal::parse(&net.driver);
            let sink = Terminal::parse(&net.sink);
            for (key, terminal) in [("driver", &driver), ("sink", &sink)] {
                verilog.check_terminal(terminal, &net.name).map_err(|e| Error(format!("net {}: '{}' {}: {}", net.name, key, terminal.label(), e.0)))?;
            }
            nets.push(PathNet { name: net.name.clone(), driver, sink, length_um: net.length_um });
        }

        Ok(PathDef {
            design: file.design,
            clock: file.clock,
            clock_slew_ps: file.clock_slew_ps,
            load_ff: file.load_ff,
            nets,
            verilog,
        })
    }
}

/// A garbled value names its line and key, a missing key its own name.
fn parse_file(text: &str) -> Result<PathFile> {
    match toml::from_str(text) {
        Ok(file) => Ok(file),
        Err(e) => {
            let message = e.message().lines().map(str::trim).collect::<Vec<_>>().join(", ");
            match e.span() {
                Some(span) if !e.message().starts_with("missing field") => {
                    let line = text[..span.start].matches('\n').count() + 1;
                    let row = text.lines().nth(line - 1).unwrap_or("");
                    match row.split_once('=') {
                        Some((key, _)) => fail!("line {}, '{}': {}", line, key.trim(), message),
                        None => fail!("line {}: {}", line, message),
                    }
                }
                _ => fail!("{}", message),
            }
        }
    }
}

// ----------------------------------------------------------------------------
// Verilog netlist
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PortDirection {
    Input,
    Output,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: PortDirection,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// Pin and net pairs in the order written.
    pub pins: Vec<(String, String)>,
}

impl Instance {
    pub fn net(&self, pin: &str) -> Option<&str> {
        self.pins.iter().find(|(p, _)| p == pin).map(|(_, n)| n.as_str())
    }
}

/// One flat module with named connections, as a gate-level netlist is written.
#[derive(Debug, Clone, PartialEq)]
pub struct Verilog {
    pub module: String,
    pub ports: Vec<Port>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Verilog {
    pub fn read(text: &str) -> Result<Verilog> {
        let text = without_comments(text);
        let mut module: Option<(String, Vec<String>)> = None;
        let mut ports = Vec::new();
        let mut wires = Vec::new();
        let mut instances: Vec<Instance> = Vec::new();
        let mut ended = false;

        for raw in text.split(';') {
            let mut statement = raw.trim();
            if let Some(rest) = statement.strip_prefix("endmodule") {
                if ended || module.is_none() {
                    fail!("endmodule without its module");
                }
                ended = true;
                statement = rest.trim();
            }
            if statement.is_empty() {
                continue;
            }
            if ended {
                fail!("'{}' follows endmodule, but only one module is read", first_words(statement));
            }
            let keyword = statement.split_whitespace().next().unwrap_or("");
            let rest = statement[keyword.len()..].trim();
            match keyword {
                "module" => {
                    if module.is_some() {
                        fail!("a second module starts at '{}'", first_words(statement));
                    }
                    module = Some(module_header(rest)?);
                }
                _ if module.is_none() => fail!("'{}' stands outside a module", first_words(statement)),
                "input" | "output" => {
                    let direction = if keyword == "input" { PortDirection::Input } else { PortDirection::Output };
                    for name in names(rest, statement)? {
                        ports.push(Port { name, direction });
                    }
                }
                "wire" => wires.extend(names(rest, statement)?),
                "inout" | "assign" | "reg" | "supply0" | "supply1" => fail!("'{}' is not read: '{}'", keyword, first_words(statement)),
                _ => {
                    let instance = instance(statement)?;
                    if instances.iter().any(|i| i.name == instance.name) {
                        fail!("instance {} is written twice", instance.name);
                    }
                    instances.push(instance);
                }
            }
        }

        let Some((name, listed)) = module else {
            fail!("no module");
        };
        if !ended {
            fail!("module {} has no endmodule", name);
        }
        for port in &listed {
            if !ports.iter().any(|p: &Port| &p.name == port) {
                fail!("port {} of module {} has no direction", port, name);
            }
        }
        for port in &ports {
            if !listed.contains(&port.name) {
                fail!("{} is declared, but is not in the port list of module {}", port.name, name);
            }
        }
        Ok(Verilog { module: name, ports, wires, instances })
    }

    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|p| p.name == name)
    }

    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|i| i.name == name)
    }

    pub fn has_net(&self, name: &str) -> bool {
        self.port(name).is_some() || self.wires.iter().any(|w| w == name)
    }

    /// A pin must be connected to the net in the netlist, and a port must be
    /// the net itself.
    fn check_terminal(&self, terminal: &Terminal, net: &str) -> Result<()> {
        match terminal {
            Terminal::Port(name) => {
                if self.port(name).is_none() {
                    fail!("no port {} in module {}", name, self.module);
                }
                if name != net {
                    fail!("port {} is not net {}", name, net);
                }
            }
            Terminal::Pin { instance, pin } => {
                let Some(found) = self.instance(instance) else {
                    fail!("no instance {} in module {}", instance, self.module);
                };
                match found.net(pin) {
                    None => fail!("instance {} ({}) has no pin {} connected", instance, found.cell, pin),
                    Some(connected) if connected != net => fail!("pin {} of instance {} is connected to {}, not to {}", pin, instance, connected, net),
                    Some(_) => {}
                }
            }
        }
        Ok(())
    }
}

fn without_comments(text: &str) -> String {
    let mut out = String::new();
    let mut rest = text;
    loop {
        let line = rest.find("//");
        let block = rest.find("/*");
        match (line, block) {
            (Some(l), b) if b.is_none_or(|b| l < b) => {
                out.push_str(&rest[..l]);
                rest = rest[l..].find('\n').map_or("", |end| &rest[l + end..]);
            }
            (_, Some(b)) => {
                out.push_str(&rest[..b]);
                out.push(' ');
                rest = rest[b + 2..].find("*/").map_or("", |end| &rest[b + 2 + end + 2..]);
            }
            _ => {
                out.push_str(rest);
                return out;
            }
        }
    }
}

fn first_words(statement: &str) -> String {
    statement.split_whitespace().take(4).collect::<Vec<_>>().join(" ")
}

fn module_header(rest: &str) -> Result<(String, Vec<String>)> {
    let (name, list) = match rest.split_once('(') {
        Some((name, list)) => match list.trim_end().strip_suffix(')') {
            Some(list) => (name.trim(), list),
            None => fail!("module header '{}' has no closing parenthesis", rest),
        },
        None => (rest, ""),
    };
    if name.is_empty() || name.contains(char::is_whitespace) {
        fail!("module header '{}' is not read", rest);
    }
    Ok((name.to_string(), names(list, rest)?))
}

/// Comma-separated scalar names; a bus or a typed port is refused.
fn names(list: &str, statement: &str) -> Result<Vec<String>> {
    let mut found = Vec::new();
    for name in list.split(',').map(str::trim).filter(|n| !n.is_empty()) {
        if !name.chars().all(|c| c.is_alphanumeric() || c == '_' || c == '$') {
            fail!("'{}' in '{}' is not a scalar name", name, first_words(statement));
        }
        found.push(name.to_string());
    }
    Ok(found)
}

fn instance(statement: &str) -> Result<Instance> {
    let (Some(open), Some(close)) = (statement.find('('), statement.rfind(')')) else {
        fail!("'{}' is not an instance", first_words(statement));
    };
    let head: Vec<&str> = statement[..open].split_whitespace().collect();
    if head.len() != 2 || !statement[close + 1..].trim().is_empty() {
        fail!("'{}' is not an instance", first_words(statement));
    }
    let mut pins: Vec<(String, String)> = Vec::new();
    for item in statement[open + 1..close].split(',').map(str::trim) {
        let connection = item.strip_prefix('.').and_then(|c| c.split_once('(')).and_then(|(pin, net)| Some((pin.trim(), net.strip_suffix(')')?.trim())));
        let Some((pin, net)) = connection else {
            fail!("instance {}: '{}' is not a named connection .PIN(net)", head[1], item);
        };
        if pin.is_empty() || net.is_empty() {
            fail!("instance {}: '{}' is not a named connection .PIN(net)", head[1], item);
        }
        if pins.iter().any(|(p, _)| p == pin) {
            fail!("instance {}: pin {} is connected twice", head[1], pin);
        }
        pins.push((pin.to_string(), net.to_string()));
    }
    Ok(Instance { name: head[1].to_string(), cell: head[0].to_string(), pins })
}

/// Level of a constant net such as 1'b1, if it is one.
fn constant(net: &str) -> Option<u8> {
    match net {
        "1'b1" | "1'h1" | "1" => Some(1),
        "1'b0" | "1'h0" | "0" => Some(0),
        _ => None,
    }
}

// ----------------------------------------------------------------------------
// SPEF and SDC
// ----------------------------------------------------------------------------

/// Plain decimal text with twelve places, enough for a sum to 1e-12.
fn spef_number(value: f64) -> String {
    let text = format!("{:.12}", value);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

/// Node k of a net's ladder, from the driver pin (0) to the sink pin (40).
fn spef_node(net: &PathNet, k: usize) -> String {
    match k {
        0 => net.driver.label(),
        k if k == SECTIONS => net.sink.label(),
        k => format!("{}:{}", net.name, k),
    }
}

fn spef_direction(path: &PathDef, terminal: &Terminal, driver: bool) -> &'static str {
    let input = match terminal {
        Terminal::Port(name) => path.verilog.port(name).is_some_and(|p| p.direction == PortDirection::Input),
        Terminal::Pin { .. } => !driver,
    };
    if input { "I" } else { "O" }
}

/// SPEF of every net of the path, each the 40-section ladder of the
/// characterisation. Pin capacitances are left to the Liberty.
pub fn write_spef(path: &PathDef, wire: &WireModel) -> Result<String> {
    if wire.sections != SECTIONS {
        fail!("wire file {} has {} sections, but the ladder has {}", wire.name, wire.sections, SECTIONS);
    }
    let mut text = String::new();
    let _ = writeln!(text, "// generated by cravel path write, wire model {}", wire.name);
    for (key, value) in [
        ("*SPEF", "\"IEEE 1481-1998\""),
        ("*DESIGN", &format!("\"{}\"", path.design)),
        ("*DATE", "\"\""),
        ("*VENDOR", "\"cravel\""),
        ("*PROGRAM", "\"cravel path write\""),
        ("*VERSION", &format!("\"{}\"", env!("CARGO_PKG_VERSION"))),
        ("*DESIGN_FLOW", "\"NETLIST_TYPE_VERILOG\""),
        ("*DIVIDER", "/"),
        ("*DELIMITER", ":"),
        ("*BUS_DELIMITER", "[ ]"),
        ("*T_UNIT", "1 PS"),
        ("*C_UNIT", "1 FF"),
        ("*R_UNIT", "1 KOHM"),
        ("*L_UNIT", "1 HENRY"),
    ] {
        let _ = writeln!(text, "{:<14} {}", key, value);
    }

    // Ports
    text.push_str("\n*PORTS\n");
    for port in &path.verilog.ports {
        let _ = writeln!(text, "{} {}", port.name, if port.direction == PortDirection::Input { "I" } else { "O" });
    }

    // Nets
    for net in &path.nets {
        let (ohms, farads) = wire.section(net.length_um);
        let (kohm, ff) = (ohms / 1e3, farads * 1e15);
        let _ = writeln!(text, "\n*D_NET {} {}", net.name, spef_number(ff * SECTIONS as f64));
        text.push_str("*CONN\n");
        for (terminal, driver) in [(&net.driver, true), (&net.sink, false)] {
            let direction = spef_direction(path, terminal, driver);
            match terminal {
                Terminal::Port(name) => {
                    let _ = writeln!(text, "*P {} {}", name, direction);
                }
                Terminal::Pin { instance, .. } => {
                    let cell = path.verilog.instance(instance).map_or("", |i| i.cell.as_str());
                    let _ = writeln!(text, "*I {} {} *D {}", terminal.label(), direction, cell);
                }
            }
        }
        text.push_str("*CAP\n");
        for k in 1..=SECTIONS {
            let _ = writeln!(text, "{} {} {}", k, spef_node(net, k), spef_number(ff));
        }
        text.push_str("*RES\n");
        for k in 1..=SECTIONS {
            let _ = writeln!(text, "{} {} {} {}", k, spef_node(net, k - 1), spef_node(net, k), spef_number(kohm));
        }
        text.push_str("*END\n");
    }
    Ok(text)
}

/// Constraints of the path in library units (ps, fF).
pub fn write_sdc(path: &PathDef) -> String {
    let clock = &path.clock;
    let mut text = String::from("# generated by cravel path write, library units (ps, fF)\n\n");
    let _ = writeln!(text, "create_clock -name {} -period {} [get_ports {}]", clock, deck::num(PERIOD_PS), clock);
    let _ = writeln!(text, "set_input_transition {} [get_ports {}]", deck::num(path.clock_slew_ps), clock);

    // An ideal clock reaches the flip-flop with no slew, so the clock is
    // propagated to carry the port's transition to the clock pin.
    let _ = writeln!(text, "set_propagated_clock [get_clocks {}]", clock);
    for port in path.verilog.ports.iter().filter(|p| p.direction == PortDirection::Input && &p.name != clock) {
        let _ = writeln!(text, "set_input_delay 0 -clock {} [get_ports {}]", clock, port.name);
    }
    for port in path.verilog.ports.iter().filter(|p| p.direction == PortDirection::Output) {
        let _ = writeln!(text, "set_load {} [get_ports {}]", deck::num(path.load_ff), port.name);
        let _ = writeln!(text, "set_output_delay 0 -clock {} [get_ports {}]", clock, port.name);
    }
    text
}

// ----------------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Launch {
    pub edge: Edge,
    pub start: f64,
    pub end: f64,
}

/// Times of the path run, in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct PathTimeline {
    pub ramp: f64,
    pub segment: f64,
    /// The falling launch, then the rising one
    pub launches: Vec<Launch>,
    pub stop: f64,
    pub clock: Wave,
    pub data: Wave,
}

/// Three clock rises, timed as in a flop pass. The first stores the level
/// that gives a high launch output, the second launches the falling output
/// and the third the rising one. `settle_ps` is what the path needs after
/// the clock ramp.
pub fn path_timeline(arc: &ArcDef, slew_ps: f64, settle_ps: f64, vdd: f64) -> Result<PathTimeline> {
    let ramp = slew_ps / 0.8;
    let segment = ramp + settle_ps;
    let (clock, data, rises) = deck::storing_edges(arc, ramp, segment, vdd)?;
    let stop = rises[2] + segment;

    for wave in [&clock, &data] {
        if wave.windows(2).any(|pair| !(pair[1].0 > pair[0].0)) {
            fail!("path stimulus has time points out of order");
        }
    }
    if stop > deck::WINDOW_LIMIT_PS {
        fail!("path window of {:.0} ps exceeds the 50 ns limit", stop);
    }
    Ok(PathTimeline {
        ramp,
        segment,
        launches: vec![
            Launch { edge: Edge::Fall, start: rises[1], end: rises[1] + segment - 1.0 },
            Launch { edge: Edge::Rise, start: rises[2], end: stop - 1.0 },
        ],
        stop,
        clock,
        data,
    })
}

fn opposite(edge: Edge) -> Edge {
    match edge {
        Edge::Rise => Edge::Fall,
        Edge::Fall => Edge::Rise,
    }
}

// ----------------------------------------------------------------------------
// Path circuit
// ----------------------------------------------------------------------------

/// A node whose crossings are measured, and whether its edge is opposite
/// to the launch edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    pub terminal: Terminal,
    pub node: String,
    pub inverted: bool,
}

#[derive(Debug, Clone)]
pub struct PathPlan {
    pub design: String,
    pub clock_node: String,
    pub probes: Vec<Probe>,
    pub timeline: PathTimeline,
    pub step_ps: f64,
    /// Cells of the instances, each once, in netlist order
    pub cells: Vec<CellDef>,
    pub drivers: String,
    pub instances: String,
    pub ladders: String,
    pub loads: String,
}

impl PathPlan {
    /// Columns of the result table after the launch name.
    pub fn columns(&self) -> Vec<String> {
        let mut columns: Vec<String> = self.probes.iter().map(|p| format!("clk_to_{}", p.terminal.column())).collect();
        if let Some(last) = self.probes.last() {
            columns.push(format!("{}_transition", last.terminal.column()));
        }
        columns
    }
}

/// Sense of a cell's arc from one pin to another: false when the output
/// follows the input, true when it is inverted.
fn arc_inverts(cell: &CellDef, from: &str, to: &str, instance: &str) -> Result<bool> {
    let Some(arc) = cell.arc.iter().find(|a| a.related_pin == from && a.pin == to) else {
        fail!("instance {} ({}) has no arc {}->{} in its cell file", instance, cell.name, from, to);
    };
    match arc.timing_sense.as_str() {
        "positive_unate" => Ok(false),
        "negative_unate" => Ok(true),
        other => fail!("arc {}->{} of {} is {}, so the path edge through it is not known", from, to, cell.name, other),
    }
}

fn cell_of<'a>(path: &PathDef, cells: &'a BTreeMap<String, CellDef>, instance: &str) -> Result<&'a CellDef> {
    let Some(found) = path.verilog.instance(instance) else {
        fail!("no instance {} in module {}", instance, path.verilog.module);
    };
    match cells.get(&found.cell) {
        Some(cell) => Ok(cell),
        None => fail!("no cell file for {} of instance {}", found.cell, instance),
    }
}

fn source_line(name: &str, node: &str, wave: &Wave) -> String {
    let points: Vec<String> = wave.iter().map(|(t, v)| format!("{}p {}", deck::num(*t), deck::num(*v))).collect();
    format!(
        "v{} {}_drive 0 pwl({})\nr{} {}_drive {} {}",
        name, node, points.join(" "), name, node, node, deck::DRIVE_OHMS
    )
}

/// Circuit, probes and times of the path. The first net must start at a
/// flip-flop clocked by the path clock, every later net at the cell that
/// the net before it ends on, and the last net at an output port.
pub fn plan(path: &PathDef, cells: &BTreeMap<String, CellDef>, wire: &WireModel, vdd: f64) -> Result<PathPlan> {
    let verilog = &path.verilog;

    // Launch flip-flop
    let first = &path.nets[0];
    let Terminal::Pin { instance: launch, pin: launch_pin } = &first.driver else {
        fail!("net {} starts at a port, but the path must start at a flip-flop", first.name);
    };
    let launch_cell = cell_of(path, cells, launch)?;
    let Some(arc) = launch_cell.arc.iter().find(|a| a.stimulus == "flop" && &a.pin == launch_pin) else {
        fail!("instance {} ({}) has no flop arc to {}", launch, launch_cell.name, launch_pin);
    };
    let launch_instance = verilog.instance(launch).expect("checked by the reader");
    if launch_instance.net(&arc.related_pin) != Some(path.clock.as_str()) {
        fail!("pin {} of instance {} is not on clock {}", arc.related_pin, launch, path.clock);
    }
    let data_pin = launch_cell.data_pin(arc, &arc.states()[0])?;
    let data_port = match launch_instance.net(&data_pin) {
        Some(net) if verilog.port(net).is_some_and(|p| p.direction == PortDirection::Input) && net != path.clock => net.to_string(),
        _ => fail!("pin {} of instance {} must be on an input port of its own", data_pin, launch),
    };

    // Chain of nets and the edge sense through each cell
    let mut probes = Vec::new();
    let mut inverted = false;
    for (index, net) in path.nets.iter().enumerate() {
        if index > 0 {
            let before = &path.nets[index - 1];
            let (Terminal::Pin { instance, pin: input }, Terminal::Pin { instance: next, pin: output }) = (&before.sink, &net.driver) else {
                fail!("net {} must start at the cell that net {} ends on", net.name, before.name);
            };
            if instance != next {
                fail!("net {} starts at {}, but net {} ends on {}", net.name, next, before.name, instance);
            }
            let cell = cell_of(path, cells, instance)?;
            inverted ^= arc_inverts(cell, input, output, instance)?;
        }
        for terminal in [&net.driver, &net.sink] {
            probes.push(Probe { terminal: terminal.clone(), node: terminal.column(), inverted });
        }
    }
    let last = path.nets.last().expect("at least one net");
    match &last.sink {
        Terminal::Port(name) if verilog.port(name).is_some_and(|p| p.direction == PortDirection::Output) => {}
        other => fail!("net {} ends on {}, but the path must end at an output port", last.name, other.label()),
    }

    // Instances, with each wire pin on its own node
    let wired: BTreeSet<String> = path.nets.iter().map(|n| n.name.clone()).collect();
    let mut used_cells: Vec<CellDef> = Vec::new();
    let mut nodes: BTreeSet<String> = BTreeSet::new();
    let mut instances = String::new();
    for instance in &verilog.instances {
        let cell = cell_of(path, cells, &instance.name)?;
        if !used_cells.iter().any(|c| c.name == cell.name) {
            used_cells.push(cell.clone());
        }
        for (pin, _) in &instance.pins {
            if !cell.ports.contains(pin) {
                fail!("instance {} connects pin {}, which {} does not have", instance.name, pin, cell.name);
            }
        }
        let mut line = format!("x{}", instance.name);
        for port in &cell.ports {
            let node = match (port.as_str(), instance.net(port)) {
                ("VDD" | "VSS", _) => port.clone(),
                (_, Some(net)) if constant(net) == Some(1) => "VDD".to_string(),
                (_, Some(net)) if constant(net) == Some(0) => "VSS".to_string(),
                (_, Some(net)) if wired.contains(net) => {
                    let terminal = Terminal::Pin { instance: instance.name.clone(), pin: port.clone() };
                    if !path.nets.iter().any(|n| n.name == net && (n.driver == terminal || n.sink == terminal)) {
                        fail!("pin {} is on net {}, but is neither its driver nor its sink", terminal.label(), net);
                    }
                    terminal.column()
                }
                (_, Some(net)) => {
                    let driven = net == path.clock || net == data_port;
                    if cell.direction(port) == Some(Direction::Input) && !driven && verilog.port(net).is_some() {
                        fail!("pin {} of instance {} is on port {}, which the run drives with nothing", port, instance.name, net);
                    }
                    net.to_lowercase()
                }
                (_, None) if cell.direction(port) == Some(Direction::Output) => format!("{}_{}", instance.name, port).to_lowercase(),
                (_, None) => fail!("input {} of instance {} is not connected", port, instance.name),
            };
            nodes.insert(node.to_lowercase());
            line.push(' ');
            line.push_str(&node);
        }
        let _ = writeln!(instances, "{} {}", line, cell.name);

        // A latch on the path must be open while the launched edge passes:
        // held at its transparent level, or open while the path clock is
        // high, which lasts past the settled path in every cycle.
        if let Some(phases) = &cell.phases {
            if path.nets.iter().any(|n| n.sink.instance() == Some(&instance.name)) {
                let net = instance.net(&phases.clock);
                let held = net.and_then(constant) == Some(phases.transparent);
                let clocked = net == Some(path.clock.as_str()) && phases.transparent == 1;
                if !held && !clocked {
                    fail!(
                        "latch {} must have {} tied to {} or on clock {}, to be open while the launched edge passes",
                        instance.name, phases.clock, phases.transparent, path.clock
                    );
                }
            }
        }
    }

    // Wires, sized before the run from the drive values and the loads
    let mut ladders = String::new();
    let mut settle = 0.0;
    let mut step = deck::MAX_STEP_PS;
    for net in &path.nets {
        let instance = net.driver.instance().expect("every net starts at a cell");
        let cell = cell_of(path, cells, instance)?;
        let load = match net.sink {
            Terminal::Port(_) => path.load_ff,
            Terminal::Pin { .. } => PIN_LOAD_FF,
        };
        let load_wire = flow::wire_load(wire, net.length_um);
        settle += cell.intrinsic_ps + deck::SETTLE_TAU * load_wire.time_constant_ps(cell.drive_kohm, load);
        step = step.min(deck::max_step_ps(cell, load, &load_wire));

        let (ohms, farads) = wire.section(net.length_um);
        let node = |k: usize| match k {
            0 => net.driver.column(),
            k if k == SECTIONS => net.sink.column(),
            k => format!("{}_w{}", net.name, k).to_lowercase(),
        };
        for k in 1..SECTIONS {
            if !nodes.insert(node(k)) {
                fail!("wire node {} of net {} clashes with a node of the netlist", node(k), net.name);
            }
        }
        for k in 1..=SECTIONS {
            let _ = writeln!(ladders, "r{}_{} {} {} {:.9e}", net.name, k, node(k - 1), node(k), ohms);
            let _ = writeln!(ladders, "c{}_{} {} 0 {:.9e}", net.name, k, node(k), farads);
        }
    }

    // Stimulus and loads
    let timeline = path_timeline(arc, path.clock_slew_ps, settle, vdd)?;
    let drivers = format!(
        "{}\n{}",
        source_line(&path.clock, &path.clock.to_lowercase(), &timeline.clock),
        source_line(&data_port, &data_port.to_lowercase(), &timeline.data)
    );
    let mut loads = String::new();
    for port in verilog.ports.iter().filter(|p| p.direction == PortDirection::Output) {
        let _ = writeln!(loads, "cload_{} {} 0 {}f", port.name, port.name.to_lowercase(), deck::num(path.load_ff));
    }

    Ok(PathPlan {
        design: path.design.clone(),
        clock_node: path.clock.to_lowercase(),
        probes,
        timeline,
        step_ps: step,
        cells: used_cells,
        drivers,
        instances: instances.trim_end().to_string(),
        ladders: ladders.trim_end().to_string(),
        loads: loads.trim_end().to_string(),
    })
}

// ----------------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------------

/// Everything of a run that is not the path itself.
#[derive(Debug, Clone)]
pub struct RunSetting {
    pub library: String,
    pub corner: Corner,
    pub model_card: PathBuf,
    pub osdi: PathBuf,
    /// Netlist file name in the run folder and its text, one per cell
    pub netlists: Vec<(String, String)>,
}

fn fill(template: &str, values: &[(&str, String)]) -> String {
    let mut text = template.to_string();
    for (key, value) in values {
        text = text.replace(&format!("{{{{{}}}}}", key), value);
    }
    text
}

pub fn render(plan: &PathPlan, setting: &RunSetting, step_ps: f64) -> String {
    let vdd = setting.corner.vdd;
    let half = deck::num(vdd / 2.0);
    let mut measures = String::new();
    let mut names = Vec::new();
    let mut measure = |line: String, name: String| {
        measures.push_str(&line);
        measures.push('\n');
        names.push(name);
    };
    for launch in &plan.timeline.launches {
        let edge = launch.edge.name();
        let (start, end) = (deck::num(launch.start), deck::num(launch.end));
        let name = format!("t_{}_{}", plan.clock_node, edge);
        measure(format!("meas tran {} when v({})={} rise=1 td={}p", name, plan.clock_node, half, start), name);
        for (index, probe) in plan.probes.iter().enumerate() {
            let sense = if probe.inverted { opposite(launch.edge) } else { launch.edge }.name();
            let column = probe.terminal.column();
            let mut levels = vec![("t", half.clone())];
            if index + 1 == plan.probes.len() {
                levels.push(("t10", deck::num(vdd * 0.1)));
                levels.push(("t90", deck::num(vdd * 0.9)));
            }
            for (prefix, level) in levels {
                let name = format!("{}_{}_{}", prefix, column, edge);
                measure(format!("meas tran {} when v({})={} {}=1 td={}p", name, probe.node, level, sense, start), name);
            }
            for (prefix, at) in [("pre", &start), ("end", &end)] {
                let name = format!("{}_{}_{}", prefix, column, edge);
                measure(format!("meas tran {} find v({}) at={}p", name, probe.node, at), name);
            }
        }
    }
    let prints: Vec<String> = names.iter().map(|n| format!("print {} >> results.txt", n)).collect();

    // Nodes the measures read, each saved once
    let mut saved: Vec<String> = Vec::new();
    for node in std::iter::once(&plan.clock_node).chain(plan.probes.iter().map(|p| &p.node)) {
        let vector = format!("v({})", node);
        if !saved.contains(&vector) {
            saved.push(vector);
        }
    }

    let includes: Vec<String> = setting.netlists.iter().map(|(file, _)| format!(".include \"{}\"", file)).collect();
    fill(
        DECK,
        &[
            ("design", plan.design.clone()),
            ("library", setting.library.clone()),
            ("corner", setting.corner.name.to_string()),
            ("step", deck::num(step_ps)),
            ("model_card", setting.model_card.display().to_string()),
            ("includes", includes.join("\n")),
            ("temperature", deck::num(setting.corner.temperature)),
            ("vdd", deck::num(vdd)),
            ("drivers", plan.drivers.clone()),
            ("instances", plan.instances.clone()),
            ("ladders", plan.ladders.clone()),
            ("loads", plan.loads.clone()),
            ("stop", deck::num(plan.timeline.stop)),
            ("saved", saved.join(" ")),
            ("measures", measures.trim_end().to_string()),
            ("prints", prints.join("\n")),
        ],
    )
}

// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------

/// One launch of the path: clock to each node's 50 % crossing, then the
/// transition at the end, each in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct PathDelay {
    pub launch: Edge,
    pub columns: Vec<(String, f64)>,
}

impl PathDelay {
    pub fn value(&self, column: &str) -> Result<f64> {
        match self.columns.iter().find(|(name, _)| name == column) {
            Some((_, value)) => Ok(*value),
            None => fail!("{} launch has no column {}", self.launch.name(), column),
        }
    }
}

fn found(raw: &Raw, name: &str, label: &str, what: &str) -> Result<f64> {
    match raw.get(name) {
        Some(v) if v.is_finite() => Ok(*v),
        _ => fail!("{}: no {} (measure {})", label, what, name),
    }
}

/// Figures of both launches, rise first, after the settle and span checks.
pub fn figures(plan: &PathPlan, raw: &Raw, vdd: f64, label: &str) -> Result<Vec<PathDelay>> {
    let timeline = &plan.timeline;
    measure::check_end(found(raw, "tend", label, "end time")? * 1e12, timeline.stop, label)?;
    let mut rows = Vec::new();
    for launch in timeline.launches.iter().rev() {
        let edge = launch.edge.name();
        let clock = found(raw, &format!("t_{}_{}", plan.clock_node, edge), label, &format!("clock crossing at the {} launch", edge))? * 1e12;
        let mut columns = Vec::new();
        for probe in &plan.probes {
            let column = probe.terminal.column();
            let sense = if probe.inverted { opposite(launch.edge) } else { launch.edge };
            let (before, after) = if sense == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
            let node = probe.terminal.label();
            let place = |when: &str| format!("at {} {} the {} launch", node, when, edge);
            measure::check_level(found(raw, &format!("pre_{}_{}", column, edge), label, &place("before"))?, before, vdd, label, &place("before"))?;
            measure::check_level(found(raw, &format!("end_{}_{}", column, edge), label, &place("at the end of"))?, after, vdd, label, &place("at the end of"))?;
            let crossing = found(raw, &format!("t_{}_{}", column, edge), label, &format!("50 % crossing at {} in the {} launch", node, edge))? * 1e12;
            let delay = crossing - clock;
            measure::check_span(delay, timeline.segment, label, &format!("clock to {} delay of the {} launch", node, edge))?;
            columns.push((format!("clk_to_{}", column), delay));
        }
        let last = plan.probes.last().expect("a path has probes");
        let column = last.terminal.column();
        let node = last.terminal.label();
        let low = found(raw, &format!("t10_{}_{}", column, edge), label, &format!("10 % crossing at {} in the {} launch", node, edge))? * 1e12;
        let high = found(raw, &format!("t90_{}_{}", column, edge), label, &format!("90 % crossing at {} in the {} launch", node, edge))? * 1e12;
        let sense = if last.inverted { opposite(launch.edge) } else { launch.edge };
        let transition = if sense == Edge::Rise { high - low } else { low - high };
        measure::check_span(transition, timeline.segment, label, &format!("{} transition of the {} launch", node, edge))?;
        columns.push((format!("{}_transition", column), transition));
        rows.push(PathDelay { launch: launch.edge, columns });
    }
    Ok(rows)
}

/// Every figure at the normal step against the same at half the step.
pub fn half_step_check(normal: &[PathDelay], half: &[PathDelay], step_ps: f64, label: &str) -> Result<()> {
    let shape = |rows: &[PathDelay]| -> Vec<(Edge, Vec<String>)> {
        rows.iter().map(|r| (r.launch, r.columns.iter().map(|(c, _)| c.clone()).collect())).collect()
    };
    if normal.is_empty() || shape(normal) != shape(half) {
        fail!("{}: the half-step run does not give the same launches and figures as the normal run", label);
    }
    let mut misses = Vec::new();
    for (a, b) in normal.iter().zip(half) {
        for ((column, x), (_, y)) in a.columns.iter().zip(&b.columns) {
            if !measure::half_step_agrees(*x, *y) {
                misses.push(format!(
                    "{}: {} of the {} launch is {:.3} ps at a {} ps step against {:.3} ps at {} ps",
                    label, column, a.launch.name(), x, deck::num(step_ps), y, deck::num(step_ps / 2.0)
                ));
            }
        }
    }
    if !misses.is_empty() {
        fail!("half-step check failed\n{}", misses.join("\n"));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Result table
// ----------------------------------------------------------------------------

pub fn write_ngspice_delays(rows: &[PathDelay], library: &str) -> String {
    let mut text = format!("# generated by cravel path simulate; ngspice, {}, clk 50 % to each node's 50 %, ps\n", library);
    let Some(first) = rows.first() else {
        return text;
    };
    let widths: Vec<usize> = first.columns.iter().map(|(name, _)| name.len().max(10)).collect();
    let _ = write!(text, "{:<6}", "launch");
    for ((name, _), width) in first.columns.iter().zip(&widths) {
        let _ = write!(text, "  {:>width$}", name, width = width);
    }
    text.push('\n');
    for row in rows {
        let _ = write!(text, "{:<6}", row.launch.name());
        for ((_, value), width) in row.columns.iter().zip(&widths) {
            let _ = write!(text, "  {:>width$.3}", value, width = width);
        }
        text.push('\n');
    }
    text
}

/// Rows of a result table. Both launches must be there, once each, with a
/// number in every column of the header.
pub fn read_ngspice_delays(text: &str) -> Result<Vec<PathDelay>> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty() && !l.trim_start().starts_with('#'));
    let Some((_, header)) = lines.next() else {
        fail!("ngspice delays: no header line");
    };
    let header: Vec<&str> = header.split_whitespace().collect();
    if header.first() != Some(&"launch") || header.len() < 3 || !header[1..header.len() - 1].iter().all(|c| c.starts_with("clk_to_")) || !header[header.len() - 1].ends_with("_transition") {
        fail!("ngspice delays: header '{}' is not launch, clk_to_ columns and a transition", header.join(" "));
    }

    let mut rows: Vec<PathDelay> = Vec::new();
    for (number, line) in lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let Some(launch) = Edge::from_name(fields[0]) else {
            fail!("ngspice delays line {}: '{}' is not a launch (rise or fall)", number + 1, fields[0]);
        };
        if fields.len() != header.len() {
            fail!("ngspice delays line {}: {} values for the {} columns of the header", number + 1, fields.len() - 1, header.len() - 1);
        }
        if rows.iter().any(|r| r.launch == launch) {
            fail!("ngspice delays line {}: a second {} row", number + 1, launch.name());
        }
        let mut columns = Vec::new();
        for (name, field) in header[1..].iter().zip(&fields[1..]) {
            match field.parse::<f64>() {
                Ok(value) if value.is_finite() => columns.push((name.to_string(), value)),
                _ => fail!("ngspice delays line {}: {} '{}' is not a number", number + 1, name, field),
            }
        }
        rows.push(PathDelay { launch, columns });
    }
    for edge in Edge::BOTH {
        if !rows.iter().any(|r| r.launch == edge) {
            fail!("ngspice delays: no {} row", edge.name());
        }
    }
    Ok(rows)
}

// ----------------------------------------------------------------------------
// Netlists and runs
// ----------------------------------------------------------------------------

fn pdk_root() -> Result<PathBuf> {
    match std::env::var("PDK_ROOT") {
        Ok(value) if !value.is_empty() => Ok(PathBuf::from(value)),
        _ => fail!("PDK_ROOT is not set"),
    }
}

/// Netlist of each cell, in the run folder under its own name. A fresh cell
/// is the plain kit netlist and an aged one the DELVTRAND reference netlist
/// of the profile.
pub fn cell_netlists(cells: &[CellDef], aged: Option<(&Profile, &Path)>) -> Result<Vec<(String, String)>> {
    let root = pdk_root()?;
    let mut kits: BTreeMap<String, String> = BTreeMap::new();
    let mut subckts: BTreeMap<String, String> = BTreeMap::new();
    let mut netlists = Vec::new();
    for cell in cells {
        let text = match aged {
            None => {
                if !kits.contains_key(&cell.netlist) {
                    let path = root.join("asap7/netlist").join(&cell.netlist);
                    let text = fs::read_to_string(&path).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
                    kits.insert(cell.netlist.clone(), text);
                }
                let plain = netlist::prepare_plain(&netlist::extract(&kits[&cell.netlist], &cell.name)?)?;
                format!("* {} fresh, plain kit netlist\n\n{}", cell.name, plain)
            }
            Some((profile, folder)) => {
                let path = folder.join(format!("{}.sp", cell.name));
                let text = fs::read_to_string(&path).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
                let title = format!("* {} aged reference, profile {}", cell.name, profile.name);
                if text.lines().next() != Some(title.as_str()) {
                    fail!("{}: first line is not '{}'", path.display(), title);
                }
                text
            }
        };

        // Both cells share one deck, so their subcircuit names must differ
        let mut defined = text.lines().filter_map(|line| {
            let mut words = line.split_whitespace();
            match words.next() {
                Some(word) if word.eq_ignore_ascii_case(".subckt") => words.next(),
                _ => None,
            }
        });
        if !defined.clone().any(|name| name.eq_ignore_ascii_case(&cell.name)) {
            fail!("{}: the netlist of {} does not define it", cell.name, cell.name);
        }
        for name in defined.by_ref() {
            if let Some(other) = subckts.insert(name.to_lowercase(), cell.name.clone()) {
                fail!("subcircuit {} is defined by both {} and {}", name, other, cell.name);
            }
        }
        netlists.push((format!("{}.sp", cell.name), text));
    }
    Ok(netlists)
}

/// One ngspice process with one thread in its own run folder. Returns the
/// measures and the wall time in seconds.
fn run_deck(folder: &Path, design: &str, deck_text: &str, setting: &RunSetting) -> Result<(Raw, f64)> {
    if folder.exists() {
        fs::remove_dir_all(folder)?;
    }
    fs::create_dir_all(folder)?;
    fs::write(folder.join("path.cir"), deck_text)?;
    for (file, text) in &setting.netlists {
        fs::write(folder.join(file), text)?;
    }
    let start = Instant::now();
    let status = crate::run::ngspice(folder, "path.cir", &setting.osdi)?;
    let seconds = start.elapsed().as_secs_f64();
    let hash = deck::hex(&Sha256::digest(deck_text.as_bytes()))[..24].to_string();
    crate::ledger::record(design, &[("path", &hash)], seconds)?;
    if !status.success() {
        fail!("ngspice exited with {} (log in {})", status, folder.display());
    }

    let results_path = folder.join("results.txt");
    let text = fs::read_to_string(&results_path).map_err(|e| Error(format!("{}: {} (log in {})", results_path.display(), e, folder.display())))?;
    let Some(raw) = measure::parse_results(&text)?.remove("path") else {
        fail!("ngspice did not finish the path run (log in {})", folder.display());
    };
    Ok((raw, seconds))
}

/// Error lines of an ngspice log, which a finished run must not have.
fn log_errors(folder: &Path) -> Result<Vec<String>> {
    let path = folder.join("ngspice.log");
    let text = fs::read_to_string(&path).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
    Ok(text.lines().map(str::trim).filter(|l| l.to_lowercase().starts_with("error")).map(str::to_string).collect())
}

/// One run of the path at one maximum step.
#[derive(Debug, Clone)]
pub struct PathRun {
    pub step_ps: f64,
    pub seconds: f64,
    pub folder: PathBuf,
    pub rows: Vec<PathDelay>,
}

fn checked_run(plan: &PathPlan, setting: &RunSetting, step_ps: f64, folder: PathBuf) -> Result<PathRun> {
    let label = format!("{} {} at a {} ps step", plan.design, setting.library, deck::num(step_ps));
    let (raw, seconds) = run_deck(&folder, &plan.design, &render(plan, setting, step_ps), setting)?;
    let rows = figures(plan, &raw, setting.corner.vdd, &label).map_err(|e| Error(format!("{} (log in {})", e, folder.display())))?;
    let errors = log_errors(&folder)?;
    if !errors.is_empty() {
        fail!("{}: ngspice reported errors (log in {})\n{}", label, folder.display(), errors.join("\n"));
    }
    Ok(PathRun { step_ps, seconds, folder, rows })
}

/// The path at its maximum step and at half of it, as two ngspice runs in
/// folders of their own under `runs`. The half-step run must agree.
pub fn simulate(plan: &PathPlan, setting: &RunSetting, runs: &Path, jobs: usize) -> Result<(PathRun, PathRun)> {
    let folder = |tag: &str| runs.join(format!("path-{}-{}-{}", setting.library, std::process::id(), tag));
    let (normal, half) = if jobs >= 2 {
        std::thread::scope(|scope| {
            let half = scope.spawn(|| checked_run(plan, setting, plan.step_ps / 2.0, folder("half")));
            let normal = checked_run(plan, setting, plan.step_ps, folder("normal"));
            (normal, half.join().unwrap_or_else(|_| Err(Error("half-step run panicked".into()))))
        })
    } else {
        (checked_run(plan, setting, plan.step_ps, folder("normal")), checked_run(plan, setting, plan.step_ps / 2.0, folder("half")))
    };
    let (normal, half) = (normal?, half?);
    half_step_check(&normal.rows, &half.rows, plan.step_ps, &format!("{} {}", plan.design, setting.library))?;
    Ok((normal, half))
}

/// Kit models and corner of a run.
pub fn run_setting(library: &str, corner_name: &str, netlists: Vec<(String, String)>) -> Result<RunSetting> {
    let root = pdk_root()?;
    let corner = corner::by_name(corner_name)?;
    let osdi = root.join("asap7/models/osdi/bsimcmg.osdi");
    let model_card = root.join("asap7/models/ngspice").join(corner.model_card);
    for file in [&osdi, &model_card] {
        if !file.exists() {
            fail!("{} is missing", file.display());
        }
    }
    Ok(RunSetting { library: library.to_string(), corner, model_card, osdi, netlists })
}

/// Cell file of every instance, from `folder/<cell>.toml`.
pub fn load_cells(path: &PathDef, folder: &Path) -> Result<BTreeMap<String, CellDef>> {
    let mut cells = BTreeMap::new();
    for instance in &path.verilog.instances {
        if !cells.contains_key(&instance.cell) {
            let cell = CellDef::load(&folder.join(format!("{}.toml", instance.cell)))?;
            if cell.name != instance.cell {
                fail!("cell file of {} names {}", instance.cell, cell.name);
            }
            cells.insert(instance.cell.clone(), cell);
        }
    }
    Ok(cells)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const PATH: &str = include_str!("../tests/cases/path/path.toml");
    const VERILOG: &str = include_str!("../tests/cases/path/path.v");
    const SIGNAL: &str = include_str!("../wires/asap7_signal.toml");

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn committed() -> PathDef {
        PathDef::read(PATH, VERILOG).unwrap()
    }

    fn edited(from: &str, to: &str) -> String {
        assert!(PATH.contains(from), "{}", from);
        PATH.replace(from, to)
    }

    fn message(text: &str) -> String {
        PathDef::read(text, VERILOG).unwrap_err().0
    }

    fn cells(path: &PathDef) -> BTreeMap<String, CellDef> {
        load_cells(path, &root().join("cells")).unwrap()
    }

    fn committed_plan() -> PathPlan {
        let path = committed();
        plan(&path, &cells(&path), &WireModel::read(SIGNAL).unwrap(), 0.7).unwrap()
    }

    // path file
    #[test]
    fn committed_path() {
        let path = committed();
        assert_eq!(path.design, "path");
        assert_eq!((path.clock_slew_ps, path.load_ff), (20.0, 2.88));
        assert_eq!(path.nets[0].driver, Terminal::Pin { instance: "launch".into(), pin: "QN".into() });
        assert_eq!(path.nets[1].sink, Terminal::Port("out".into()));
        assert_eq!(path.verilog.instance("latch").unwrap().net("CLK"), Some("clk"));
    }

    #[test]
    fn missing_file() {
        let message = PathDef::load(&root().join("tests/cases/path/nopath.toml")).unwrap_err().0;
        assert!(message.contains("tests/cases/path/nopath.toml"), "{}", message);
    }

    #[test]
    fn missing_verilog() {
        let folder = std::env::temp_dir().join(format!("cravel-path-verilog-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let file = folder.join("path.toml");
        fs::write(&file, edited("\"path.v\"", "\"nopath.v\"")).unwrap();
        let message = PathDef::load(&file).unwrap_err().0;
        let _ = fs::remove_dir_all(&folder);
        assert!(message.contains("'verilog'") && message.contains("nopath.v"), "{}", message);
    }

    #[test]
    fn missing_key() {
        let message = message(&edited("load_ff       = 2.88\n", ""));
        assert!(message.contains("missing field `load_ff`"), "{}", message);
        let message = super::tests::message(&edited("sink      = \"out\"\n", ""));
        assert!(message.contains("missing field `sink`"), "{}", message);
    }

    #[test]
    fn garbled_number() {
        let message = message(&edited("clock_slew_ps = 20.0", "clock_slew_ps = 2o.0"));
        assert!(message.contains("line 8, 'clock_slew_ps'"), "{}", message);
        let message = super::tests::message(&edited("length_um = 50.0", "length_um = \"50\""));
        assert!(message.contains("'length_um'"), "{}", message);
    }

    #[test]
    fn unknown_key() {
        let message = message(&format!("{}corner = \"tt\"\n", PATH));
        assert!(message.contains("unknown field `corner`"), "{}", message);
    }

    #[test]
    fn sink_pin_not_in_netlist() {
        let message = message(&edited("\"latch:D\"", "\"latch:DN\""));
        assert!(message.contains("net launch_qn: 'sink' latch:DN: instance latch (DHLx2_ASAP7_75t_R) has no pin DN connected"), "{}", message);
    }

    #[test]
    fn driver_instance_not_in_netlist() {
        let message = message(&edited("\"launch:QN\"", "\"capture:QN\""));
        assert!(message.contains("'driver' capture:QN: no instance capture in module path"), "{}", message);
    }

    #[test]
    fn pin_on_another_net() {
        let message = message(&edited("\"latch:D\"", "\"latch:Q\""));
        assert!(message.contains("pin Q of instance latch is connected to out, not to launch_qn"), "{}", message);
    }

    #[test]
    fn port_not_in_netlist() {
        let message = message(&edited("sink      = \"out\"", "sink      = \"q\""));
        assert!(message.contains("'sink' q: no port q in module path"), "{}", message);
    }

    #[test]
    fn net_design_and_clock_checked() {
        assert!(message(&edited("name      = \"out\"", "name      = \"nonet\"")).contains("net nonet is not a net of path.v"));
        assert!(message(&edited("design        = \"path\"", "design        = \"top\"")).contains("'design' is top"));
        assert!(message(&edited("clock         = \"clk\"", "clock         = \"out\"")).contains("'clock' is out, which is not an input port"));
        assert!(message(&edited("length_um = 50.0", "length_um = -50.0")).contains("'length_um' of net out must be a positive number"));
    }

    #[test]
    fn garbled_verilog() {
        let message = PathDef::read(PATH, &VERILOG.replace(".D(d),", "d,")).unwrap_err().0;
        assert!(message.contains("'d' is not a named connection"), "{}", message);
        let message = PathDef::read(PATH, &VERILOG.replace("endmodule", "")).unwrap_err().0;
        assert!(message.contains("has no endmodule"), "{}", message);
    }

    // SPEF
    #[derive(Default)]
    struct SpefNet {
        name: String,
        nodes: Vec<String>,
        kohm: f64,
        ff: f64,
        connections: Vec<String>,
        first_resistor_from: String,
    }

    fn spef_nets(text: &str) -> Vec<SpefNet> {
        let mut nets: Vec<SpefNet> = Vec::new();
        let mut section = "";
        for line in text.lines() {
            let fields: Vec<&str> = line.split_whitespace().collect();
            match fields.first().copied() {
                Some("*D_NET") => {
                    nets.push(SpefNet { name: fields[1].to_string(), ..Default::default() });
                    section = "";
                }
                Some(key @ ("*CONN" | "*CAP" | "*RES" | "*END")) => section = key,
                Some(_) if !nets.is_empty() => {
                    let net = nets.last_mut().unwrap();
                    let mut add = |node: &str| {
                        if !net.nodes.iter().any(|n| n == node) {
                            net.nodes.push(node.to_string());
                        }
                    };
                    match section {
                        "*CONN" => net.connections.push(fields[1].to_string()),
                        "*CAP" => {
                            add(fields[1]);
                            net.ff += fields[2].parse::<f64>().unwrap();
                        }
                        "*RES" => {
                            add(fields[1]);
                            add(fields[2]);
                            net.kohm += fields[3].parse::<f64>().unwrap();
                            if net.first_resistor_from.is_empty() {
                                net.first_resistor_from = fields[1].to_string();
                            }
                        }
                        _ => {}
                    }
                }
                _ => {}
            }
        }
        nets
    }

    #[test]
    fn spef_totals_follow_the_wire_file() {
        let path = committed();
        let wire = WireModel::read(SIGNAL).unwrap();
        let text = write_spef(&path, &wire).unwrap();
        assert!(text.starts_with("// generated by cravel"));
        for unit in ["*T_UNIT        1 PS", "*C_UNIT        1 FF", "*R_UNIT        1 KOHM", "*L_UNIT        1 HENRY"] {
            assert!(text.contains(unit), "{}", unit);
        }
        assert!(text.contains("*PORTS\nclk I\nd I\nout O\n"));

        let nets = spef_nets(&text);
        assert_eq!(nets.len(), 2);
        for (net, (length, driver)) in nets.iter().zip([(100.0, "launch:QN"), (50.0, "latch:Q")]) {
            let resistance = length * 0.0323151;
            let capacitance = length * 0.173323;
            assert!(((net.kohm - resistance) / resistance).abs() < 1e-9, "{} R {} against {}", net.name, net.kohm, resistance);
            assert!(((net.ff - capacitance) / capacitance).abs() < 1e-9, "{} C {} against {}", net.name, net.ff, capacitance);
            assert_eq!(net.nodes.len(), SECTIONS + 1, "{}", net.name);
            assert_eq!(net.connections[0], driver);
            assert_eq!(net.first_resistor_from, driver);
            assert!(text.contains(&format!("*D_NET {} {}", net.name, spef_number(capacitance))));
        }
        assert!(text.contains("*I launch:QN O *D DFFHQNx1_ASAP7_75t_R\n*I latch:D I *D DHLx2_ASAP7_75t_R\n"));
        assert!(text.contains("*I latch:Q O *D DHLx2_ASAP7_75t_R\n*P out O\n"));
        assert!(text.contains("40 out:39 out 0.040393875\n"));
    }

    #[test]
    fn sdc_in_library_units() {
        let text = write_sdc(&committed());
        assert!(text.starts_with("# generated by cravel"));
        for line in [
            "create_clock -name clk -period 2000 [get_ports clk]",
            "set_input_transition 20 [get_ports clk]",
            "set_input_delay 0 -clock clk [get_ports d]",
            "set_load 2.88 [get_ports out]",
            "set_output_delay 0 -clock clk [get_ports out]",
        ] {
            assert!(text.contains(line), "{}", line);
        }
    }

    // stimulus and deck
    #[test]
    fn stimulus_stores_one_then_zero() {
        let plan = committed_plan();
        let t = &plan.timeline;
        let vdd = 0.7;
        let rises: Vec<f64> = t.clock.windows(2).filter(|p| p[0].1 == 0.0 && p[1].1 == vdd).map(|p| p[0].0).collect();
        assert_eq!(rises.len(), 3);
        assert_eq!((t.launches[0].edge, t.launches[0].start), (Edge::Fall, rises[1]));
        assert_eq!((t.launches[1].edge, t.launches[1].start), (Edge::Rise, rises[2]));
        for (rise, stored) in rises.iter().zip([0.0, vdd, 0.0]) {
            for at in [rise - deck::SETUP_GAP_PS, *rise, rise + t.ramp] {
                assert_eq!(deck::level_at(&t.data, at), stored, "data at {} ps", at);
            }
        }
        assert!(t.launches[0].end < t.launches[1].start && t.launches[1].end < t.stop);
        assert!((t.ramp - 25.0).abs() < 1e-12);
    }

    #[test]
    fn window_and_step_from_the_wires() {
        let plan = committed_plan();
        let tau_launch = 5.0 * (17.3323 + PIN_LOAD_FF) + 3.23151 * (17.3323 / 2.0 + PIN_LOAD_FF);
        let tau_latch = 4.0 * (8.66615 + 2.88) + 1.615755 * (8.66615 / 2.0 + 2.88);
        let hand = 25.0 + 150.0 + 6.0 * tau_launch + 150.0 + 6.0 * tau_latch;
        assert!((plan.timeline.segment - hand).abs() < 1e-9, "{} against {}", plan.timeline.segment, hand);
        assert_eq!(plan.step_ps, deck::MAX_STEP_PS);
        assert_eq!(plan.columns(), ["clk_to_launch_qn", "clk_to_latch_d", "clk_to_latch_q", "clk_to_out", "out_transition"]);
    }

    #[test]
    fn deck_holds_the_path() {
        let plan = committed_plan();
        let setting = RunSetting {
            library: "cravel_tt".into(),
            corner: corner::by_name("tt").unwrap(),
            model_card: PathBuf::from("7nm_TT.pm"),
            osdi: PathBuf::from("bsimcmg.osdi"),
            netlists: vec![("DFFHQNx1_ASAP7_75t_R.sp".into(), String::new()), ("DHLx2_ASAP7_75t_R.sp".into(), String::new())],
        };
        let text = render(&plan, &setting, 1.25);
        assert!(text.starts_with("* cravel timed path path"));
        assert!(!text.contains("{{"));
        assert!(text.contains("xlaunch VSS VDD clk d launch_qn DFFHQNx1_ASAP7_75t_R\n"));
        assert!(text.contains("xlatch VSS VDD clk latch_d latch_q DHLx2_ASAP7_75t_R\n"));
        assert!(text.contains("rlaunch_qn_1 launch_qn launch_qn_w1 8.078775000e1\n"));
        assert!(text.contains("claunch_qn_40 latch_d 0 4.333075000e-16\n"));
        assert!(text.contains("rout_40 out_w39 out 4.039387500e1\n"));
        assert!(text.contains("cload_out out 0 2.88f\n"));
        assert!(text.contains("tran 1.25p "));
        assert!(text.contains("meas tran t_latch_q_fall when v(latch_q)=0.35 fall=1 td="));
        assert!(text.contains("meas tran t90_out_rise when v(out)=0.63 rise=1 td="));

        // the run keeps the clock and the probed nodes alone
        assert!(text.contains("delete all\nsave v(clk) v(launch_qn) v(latch_d) v(latch_q) v(out)\ntran 1.25p "), "{}", text);
        let runs = crate::run::check_saves(&text).unwrap();
        let kept: Vec<Vec<&str>> = runs.iter().map(|run| run.iter().map(String::as_str).collect()).collect();
        assert_eq!(kept, [["clk", "latch_d", "latch_q", "launch_qn", "out", "time"]]);
    }

    #[test]
    fn opaque_latch_is_refused() {
        for closed in [".CLK(1'b0)", ".CLK(d)"] {
            let path = PathDef::read(PATH, &VERILOG.replace(".CLK(clk), .D(launch_qn)", &format!("{}, .D(launch_qn)", closed))).unwrap();
            let err = plan(&path, &cells(&path), &WireModel::read(SIGNAL).unwrap(), 0.7).unwrap_err();
            assert!(err.0.contains("latch latch must have CLK tied to 1 or on clock clk"), "{}", err);
        }
        let held = PathDef::read(PATH, &VERILOG.replace(".CLK(clk), .D(launch_qn)", ".CLK(1'b1), .D(launch_qn)")).unwrap();
        assert!(plan(&held, &cells(&held), &WireModel::read(SIGNAL).unwrap(), 0.7).is_ok());
    }

    #[test]
    fn third_pin_on_a_wire_is_refused() {
        let verilog = VERILOG.replace("endmodule", "  DHLx2_ASAP7_75t_R    spare  (.CLK(1'b1), .D(launch_qn), .Q(spare_q));\nendmodule");
        let path = PathDef::read(PATH, &verilog).unwrap();
        let err = plan(&path, &cells(&path), &WireModel::read(SIGNAL).unwrap(), 0.7).unwrap_err();
        assert!(err.0.contains("pin spare:D is on net launch_qn, but is neither its driver nor its sink"), "{}", err);
    }

    // figures
    /// Measures of a run in which every node follows the clock by 10 ps
    /// more than the one before it.
    fn raw_of(plan: &PathPlan) -> Raw {
        let vdd = 0.7;
        let s = 1e-12;
        let mut raw = Raw::new();
        raw.insert("tend".into(), plan.timeline.stop * s);
        for launch in &plan.timeline.launches {
            let edge = launch.edge.name();
            let clock = launch.start + plan.timeline.ramp / 2.0;
            raw.insert(format!("t_clk_{}", edge), clock * s);
            let (before, after) = if launch.edge == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
            for (index, probe) in plan.probes.iter().enumerate() {
                let column = probe.terminal.column();
                raw.insert(format!("t_{}_{}", column, edge), (clock + 10.0 * (index + 1) as f64) * s);
                raw.insert(format!("pre_{}_{}", column, edge), before);
                raw.insert(format!("end_{}_{}", column, edge), after);
            }
            let out = clock + 40.0;
            let (early, late) = if launch.edge == Edge::Rise { ("t10", "t90") } else { ("t90", "t10") };
            raw.insert(format!("{}_out_{}", early, edge), (out - 8.0) * s);
            raw.insert(format!("{}_out_{}", late, edge), (out + 8.0) * s);
        }
        raw
    }

    #[test]
    fn figures_by_hand() {
        let plan = committed_plan();
        let rows = figures(&plan, &raw_of(&plan), 0.7, "p").unwrap();
        assert_eq!(rows.iter().map(|r| r.launch).collect::<Vec<_>>(), [Edge::Rise, Edge::Fall]);
        for row in &rows {
            let values: Vec<f64> = row.columns.iter().map(|(_, v)| *v).collect();
            for (value, hand) in values.iter().zip([10.0, 20.0, 30.0, 40.0, 16.0]) {
                assert!((value - hand).abs() < 1e-9, "{:?}", row);
            }
        }
    }

    #[test]
    fn missing_crossing_names_node_and_launch() {
        let plan = committed_plan();
        let mut raw = raw_of(&plan);
        raw.remove("t_latch_d_fall");
        let err = figures(&plan, &raw, 0.7, "path cravel_tt").unwrap_err();
        assert!(err.0.contains("path cravel_tt: no 50 % crossing at latch:D in the fall launch"), "{}", err);
    }

    #[test]
    fn unsettled_node_and_late_crossing_fail() {
        let plan = committed_plan();
        let mut raw = raw_of(&plan);
        raw.insert("pre_launch_qn_rise".into(), 0.02);
        let err = figures(&plan, &raw, 0.7, "p").unwrap_err();
        assert!(err.0.contains("not settled at launch:QN before the rise launch"), "{}", err);

        let mut raw = raw_of(&plan);
        raw.insert("end_out_fall".into(), 0.35);
        let err = figures(&plan, &raw, 0.7, "p").unwrap_err();
        assert!(err.0.contains("not settled at out at the end of the fall launch"), "{}", err);

        let mut raw = raw_of(&plan);
        raw.insert("t_out_rise".into(), raw["t_clk_rise"] + (plan.timeline.segment + 1.0) * 1e-12);
        let err = figures(&plan, &raw, 0.7, "p").unwrap_err();
        assert!(err.0.contains("clock to out delay of the rise launch"), "{}", err);
    }

    #[test]
    fn half_step_twin_bound() {
        let plan = committed_plan();
        let rows = figures(&plan, &raw_of(&plan), 0.7, "p").unwrap();
        let mut finer = rows.clone();
        finer[1].columns[3].1 += 0.099;
        half_step_check(&rows, &finer, 2.5, "p").unwrap();
        finer[1].columns[3].1 += 0.011;
        let err = half_step_check(&rows, &finer, 2.5, "p").unwrap_err();
        assert!(err.0.contains("clk_to_out of the fall launch is 40.000 ps at a 2.5 ps step against 40.110 ps at 1.25 ps"), "{}", err);

        // a run that lost a launch or a figure is never a pass
        let message = "does not give the same launches and figures";
        assert!(half_step_check(&rows, &rows[..1], 2.5, "p").unwrap_err().0.contains(message));
        let mut short = rows.clone();
        short[0].columns.pop();
        assert!(half_step_check(&rows, &short, 2.5, "p").unwrap_err().0.contains(message));
        assert!(half_step_check(&[], &[], 2.5, "p").unwrap_err().0.contains(message));
    }

    // result table
    fn table() -> String {
        let plan = committed_plan();
        write_ngspice_delays(&figures(&plan, &raw_of(&plan), 0.7, "p").unwrap(), "cravel_tt")
    }

    #[test]
    fn table_reads_back() {
        let text = table();
        assert!(text.starts_with("# generated by cravel path simulate; ngspice, cravel_tt,"));
        let rows = read_ngspice_delays(&text).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].launch, Edge::Fall);
        assert_eq!(rows[0].value("clk_to_latch_q").unwrap(), 30.0);
        assert_eq!(rows[1].value("out_transition").unwrap(), 16.0);
        assert!(rows[0].value("clk_to_latch").is_err());
    }

    #[test]
    fn table_missing_row_fails() {
        let text: String = table().lines().filter(|l| !l.starts_with("fall")).map(|l| format!("{}\n", l)).collect();
        assert!(read_ngspice_delays(&text).unwrap_err().0.contains("no fall row"));
    }

    #[test]
    fn table_garbled_number_fails() {
        let text = table().replacen("30.000", "3O.000", 1);
        let err = read_ngspice_delays(&text).unwrap_err();
        assert!(err.0.contains("line 3: clk_to_latch_q '3O.000' is not a number"), "{}", err);
    }

    #[test]
    fn table_missing_column_fails() {
        let text = table().replacen("  clk_to_latch_d", "", 1);
        assert!(read_ngspice_delays(&text).unwrap_err().0.contains("5 values for the 4 columns"));
        let text: String = table().lines().map(|l| l.rsplit_once("  ").map_or(l, |(head, _)| head).to_string() + "\n").collect();
        assert!(read_ngspice_delays(&text).unwrap_err().0.contains("not launch, clk_to_ columns and a transition"));
        assert!(read_ngspice_delays("# nothing\n").unwrap_err().0.contains("no header line"));
    }

    #[test]
    fn table_second_row_of_a_launch_fails() {
        let text = table();
        let rise = text.lines().find(|l| l.starts_with("rise")).unwrap().to_string();
        let err = read_ngspice_delays(&format!("{}{}\n", text, rise)).unwrap_err();
        assert!(err.0.contains("a second rise row"), "{}", err);
    }
}
