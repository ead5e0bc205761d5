// ----------------------------------------------------------------------------
// netlist.rs : kit SPICE reader and simulation netlist writer
// ----------------------------------------------------------------------------

use std::collections::{HashMap, HashSet};

use nom::branch::alt;
use nom::bytes::complete::take_till1;
use nom::character::complete::{char, space0, space1};
use nom::combinator::{all_consuming, map};
use nom::multi::separated_list0;
use nom::sequence::{delimited, separated_pair, tuple};
use nom::IResult;

use crate::fail;
use crate::model::Result;

// ----------------------------------------------------------------------------
// Parsed netlist
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Element {
    /// Resistor or capacitor; the kind is the first letter of the name.
    Passive {
        name: String,
        nodes: [String; 2],
        value: String,
    },
    Mos(Mos),
    Call {
        name: String,
        nodes: Vec<String>,
        subckt: String,
    },
}

#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub params: Vec<(String, String)>,
}

impl Element {
    pub fn name(&self) -> &str {
        match self {
            Element::Passive { name, .. } => name,
            Element::Mos(mos) => &mos.name,
            Element::Call { name, .. } => name,
        }
    }

    pub fn nodes(&self) -> Vec<&str> {
        match self {
            Element::Passive { nodes, .. } => nodes.iter().map(|n| n.as_str()).collect(),
            Element::Mos(mos) => vec![&mos.drain, &mos.gate, &mos.source, &mos.bulk],
            Element::Call { nodes, .. } => nodes.iter().map(|n| n.as_str()).collect(),
        }
    }
}

// ----------------------------------------------------------------------------
// Device polarity
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub const BOTH: [Polarity; 2] = [Polarity::N, Polarity::P];

    pub fn name(self) -> &'static str {
        match self {
            Polarity::N => "nmos",
            Polarity::P => "pmos",
        }
    }

    pub fn of_model(model: &str) -> Option<Polarity> {
        let model = model.to_ascii_lowercase();
        if model.starts_with("nmos") {
            Some(Polarity::N)
        } else if model.starts_with("pmos") {
            Some(Polarity::P)
        } else {
            None
        }
    }
}

fn polarity_of(mos: &Mos, subckt: &str) -> Result<Polarity> {
    match Polarity::of_model(&mos.model) {
        Some(polarity) => Ok(polarity),
        None => fail!(
            "device '{}' in '{}' has model '{}', which is neither nmos nor pmos",
            mos.name,
            subckt,
            mos.model
        ),
    }
}

// ----------------------------------------------------------------------------
// Cards
// ----------------------------------------------------------------------------

struct Card {
    line: usize,
    text: String,
}

/// Text of one physical line without its `$` annotation.
fn without_annotation(line: &str) -> &str {
    let mut previous = ' ';
    for (at, c) in line.char_indices() {
        if c == '$' && previous.is_whitespace() {
            return &line[..at];
        }
        previous = c;
    }
    line
}

fn cards(text: &str) -> Result<Vec<Card>> {
    let mut cards: Vec<Card> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_start();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }

        if let Some(rest) = line.strip_prefix('+') {
            let rest = without_annotation(rest).trim();
            match cards.last_mut() {
                Some(card) => {
                    if !rest.is_empty() {
                        card.text.push(' ');
                        card.text.push_str(rest);
                    }
                }
                None => fail!(
                    "line {}: continuation line with nothing to continue",
                    index + 1
                ),
            }
            continue;
        }

        let body = without_annotation(line).trim();
        if !body.is_empty() {
            cards.push(Card {
                line: index + 1,
                text: body.to_string(),
            });
        }
    }
    Ok(cards)
}

// ----------------------------------------------------------------------------
// Card fields
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
enum Field<'a> {
    Word(&'a str),
    Param(&'a str, &'a str),
}

fn word(input: &str) -> IResult<&str, &str> {
    take_till1(|c: char| c.is_whitespace() || c == '=')(input)
}

fn param(input: &str) -> IResult<&str, (&str, &str)> {
    separated_pair(word, tuple((space0, char('='), space0)), word)(input)
}

fn field(input: &str) -> IResult<&str, Field<'_>> {
    alt((
        map(param, |(key, value)| Field::Param(key, value)),
        map(word, Field::Word),
    ))(input)
}

fn fields(input: &str) -> IResult<&str, Vec<Field<'_>>> {
    all_consuming(delimited(space0, separated_list0(space1, field), space0))(input)
}

type Split<'a> = (Vec<&'a str>, Vec<(&'a str, &'a str)>);

/// Leading words and trailing key=value parameters of one card.
fn split_card(card: &Card) -> Result<Split<'_>> {
    let parsed = match fields(&card.text) {
        Ok((_, parsed)) => parsed,
        Err(_) => fail!("line {}: cannot read '{}'", card.line, card.text),
    };

    let mut words = Vec::new();
    let mut params = Vec::new();
    for field in parsed {
        match field {
            Field::Word(word) if params.is_empty() => words.push(word),
            Field::Word(word) => fail!(
                "line {}: '{}' follows a parameter in '{}'",
                card.line,
                word,
                card.text
            ),
            Field::Param(key, value) => params.push((key, value)),
        }
    }
    Ok((words, params))
}

fn is_keyword(word: &str, keyword: &str) -> bool {
    word.eq_ignore_ascii_case(keyword)
}

// ----------------------------------------------------------------------------
// Subcircuit blocks
// ----------------------------------------------------------------------------

struct Block {
    name: String,
    ports: Vec<String>,
    line: usize,
    body: Vec<Card>,
}

fn blocks(text: &str) -> Result<Vec<Block>> {
    let mut blocks = Vec::new();
    let mut open: Option<Block> = None;

    for card in cards(text)? {
        let first = card.text.split_whitespace().next().unwrap_or("");

        if is_keyword(first, ".subckt") {
            if let Some(block) = &open {
                fail!(
                    "line {}: .subckt inside '{}', which opens at line {}",
                    card.line,
                    block.name,
                    block.line
                );
            }
            let (words, params) = split_card(&card)?;
            if words.len() < 2 {
                fail!("line {}: .subckt without a name", card.line);
            }
            if !params.is_empty() {
                fail!(
                    "line {}: parameters on '{}' are not supported",
                    card.line,
                    words[1]
                );
            }
            open = Some(Block {
                name: words[1].to_string(),
                ports: words[2..].iter().map(|w| w.to_string()).collect(),
                line: card.line,
                body: Vec::new(),
            });
        } else if is_keyword(first, ".ends") {
            match open.take() {
                Some(block) => blocks.push(block),
                None => fail!("line {}: .ends without .subckt", card.line),
            }
        } else if is_keyword(first, ".end") {
            break;
        } else if first.starts_with('.') {
            fail!("line {}: card '{}' is not supported", card.line, first);
        } else {
            match open.as_mut() {
                Some(block) => block.body.push(card),
                None => fail!(
                    "line {}: element outside any .subckt: '{}'",
                    card.line,
                    card.text
                ),
            }
        }
    }

    if let Some(block) = open {
        fail!("'{}' (line {}) has no .ends", block.name, block.line);
    }
    Ok(blocks)
}

// ----------------------------------------------------------------------------
// Elements
// ----------------------------------------------------------------------------

fn element(card: &Card) -> Result<Element> {
    let (words, params) = split_card(card)?;
    let name = words[0];
    let letter = name.chars().next().unwrap_or(' ').to_ascii_lowercase();
    let owned = |list: &[&str]| list.iter().map(|w| w.to_string()).collect::<Vec<_>>();

    match letter {
        'r' | 'c' => {
            if words.len() != 4 || !params.is_empty() {
                fail!("line {}: expected '{} node node value'", card.line, name);
            }
            Ok(Element::Passive {
                name: name.to_string(),
                nodes: [words[1].to_string(), words[2].to_string()],
                value: words[3].to_string(),
            })
        }
        'm' => {
            if words.len() != 6 {
                fail!(
                    "line {}: expected '{} drain gate source bulk model' and parameters",
                    card.line,
                    name
                );
            }
            Ok(Element::Mos(Mos {
                name: name.to_string(),
                drain: words[1].to_string(),
                gate: words[2].to_string(),
                source: words[3].to_string(),
                bulk: words[4].to_string(),
                model: words[5].to_string(),
                params: params
                    .iter()
                    .map(|(key, value)| (key.to_string(), value.to_string()))
                    .collect(),
            }))
        }
        'x' => {
            if words.len() < 2 {
                fail!("line {}: call '{}' names no subcircuit", card.line, name);
            }
            if !params.is_empty() {
                fail!(
                    "line {}: parameters on call '{}' are not supported",
                    card.line,
                    name
                );
            }
            Ok(Element::Call {
                name: name.to_string(),
                nodes: owned(&words[1..words.len() - 1]),
                subckt: words[words.len() - 1].to_string(),
            })
        }
        _ => fail!("line {}: element '{}' is not supported", card.line, name),
    }
}

fn subckt(block: &Block) -> Result<Subckt> {
    let mut elements = Vec::with_capacity(block.body.len());
    let mut names = HashSet::new();
    for card in &block.body {
        let element = element(card)?;
        if !names.insert(element.name().to_ascii_lowercase()) {
            fail!(
                "line {}: '{}' appears twice in '{}'",
                card.line,
                element.name(),
                block.name
            );
        }
        elements.push(element);
    }
    Ok(Subckt {
        name: block.name.clone(),
        ports: block.ports.clone(),
        elements,
    })
}

// ----------------------------------------------------------------------------
// Extraction
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, PartialEq)]
enum Visit {
    New,
    Open,
    Done,
}

struct Walk<'a> {
    blocks: &'a [Block],
    index: HashMap<String, usize>,
    state: Vec<Visit>,
    order: Vec<Subckt>,
}

impl Walk<'_> {
    fn visit(&mut self, at: usize) -> Result<()> {
        match self.state[at] {
            Visit::Done => return Ok(()),
            Visit::Open => fail!("'{}' calls itself", self.blocks[at].name),
            Visit::New => {}
        }
        self.state[at] = Visit::Open;

        let block = &self.blocks[at];
        let subckt = subckt(block)?;
        for (element, card) in subckt.elements.iter().zip(&block.body) {
            if let Element::Call {
                name,
                subckt: callee,
                ..
            } = element
            {
                match self.index.get(&callee.to_ascii_lowercase()) {
                    Some(&next) => self.visit(next)?,
                    None => fail!(
                        "line {}: '{}' in '{}' calls subcircuit '{}', which is not defined",
                        card.line,
                        name,
                        block.name,
                        callee
                    ),
                }
            }
        }

        self.state[at] = Visit::Done;
        self.order.push(subckt);
        Ok(())
    }
}

/// Subcircuit of `cell` and every subcircuit it calls, callees first.
/// Names are matched without regard to case, as SPICE does.
pub fn extract(text: &str, cell: &str) -> Result<Vec<Subckt>> {
    let blocks = blocks(text)?;

    let mut index = HashMap::new();
    for (at, block) in blocks.iter().enumerate() {
        if let Some(first) = index.insert(block.name.to_ascii_lowercase(), at) {
            fail!(
                "'{}' is defined twice (lines {} and {})",
                block.name,
                blocks[first].line,
                block.line
            );
        }
    }

    let top = match index.get(&cell.to_ascii_lowercase()) {
        Some(&at) => at,
        None => fail!("cell '{}' is not in the netlist", cell),
    };

    let mut walk = Walk {
        blocks: &blocks,
        index,
        state: vec![Visit::New; blocks.len()],
        order: Vec::new(),
    };
    walk.visit(top)?;
    Ok(walk.order)
}

// ----------------------------------------------------------------------------
// Simulation netlist with gate-offset sources
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub original: String,
    pub renamed: String,
    /// Gate-offset source, in series between `gate` and `inner_gate`.
    pub source: String,
    pub subckt: String,
    pub model: String,
    pub polarity: Polarity,
    pub gate: String,
    pub inner_gate: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Prepared {
    pub text: String,
    pub devices: Vec<Device>,
}

/// Every MOS device gets a 0 V source `VG<name> <gate> <inner> dc 0` in
/// series with its gate. The source value is V(gate) - V(inner), so a
/// positive value slows an NMOS device and a negative value slows a PMOS one.
pub fn prepare(subckts: &[Subckt]) -> Result<Prepared> {
    let mut text = String::new();
    let mut devices = Vec::new();

    for subckt in subckts {
        let mut nets = net_names(subckt);
        let mut names = element_names(subckt);
        open_subckt(&mut text, subckt);

        for element in &subckt.elements {
            let mos = match element {
                Element::Mos(mos) => mos,
                other => {
                    write_element(&mut text, other);
                    continue;
                }
            };

            let polarity = polarity_of(mos, &subckt.name)?;
            let renamed = new_name(&mut names, format!("N{}", mos.name), subckt)?;
            let source = new_name(&mut names, format!("VG{}", mos.name), subckt)?;

            // A clash is only possible with a hand-made netlist, so the
            // inner net is lengthened until it is unique.
            let mut inner_gate = format!("{}__g{}", mos.gate, mos.name);
            while nets.contains(&inner_gate.to_ascii_lowercase()) {
                inner_gate.push('_');
            }
            nets.insert(inner_gate.to_ascii_lowercase());

            write_card(
                &mut text,
                &[
                    source.as_str(),
                    mos.gate.as_str(),
                    inner_gate.as_str(),
                    "dc",
                    "0",
                ],
            );
            write_mos(&mut text, mos, &renamed, &inner_gate, &[]);

            devices.push(Device {
                original: mos.name.clone(),
                renamed,
                source,
                subckt: subckt.name.clone(),
                model: mos.model.clone(),
                polarity,
                gate: mos.gate.clone(),
                inner_gate,
            });
        }

        close_subckt(&mut text, subckt);
    }

    Ok(Prepared { text, devices })
}

// ----------------------------------------------------------------------------
// Plain simulation netlist
// ----------------------------------------------------------------------------

pub fn prepare_plain(subckts: &[Subckt]) -> Result<String> {
    prepare_plain_with(subckts, |_, _| Ok(Vec::new()))
}

/// Plain netlist with extra instance parameters, asked of `extra` for every
/// MOS device. A parameter the device already carries is an error.
pub fn prepare_plain_with<F>(subckts: &[Subckt], mut extra: F) -> Result<String>
where
    F: FnMut(&Mos, Polarity) -> Result<Vec<(String, String)>>,
{
    let mut text = String::new();

    for subckt in subckts {
        let mut names = element_names(subckt);
        open_subckt(&mut text, subckt);

        for element in &subckt.elements {
            let mos = match element {
                Element::Mos(mos) => mos,
                other => {
                    write_element(&mut text, other);
                    continue;
                }
            };

            let polarity = polarity_of(mos, &subckt.name)?;
            let renamed = new_name(&mut names, format!("N{}", mos.name), subckt)?;
            let added = extra(mos, polarity)?;
            for (key, _) in &added {
                if mos
                    .params
                    .iter()
                    .any(|(have, _)| have.eq_ignore_ascii_case(key))
                {
                    fail!(
                        "device '{}' in '{}' already sets '{}'",
                        mos.name,
                        subckt.name,
                        key
                    );
                }
            }
            write_mos(&mut text, mos, &renamed, &mos.gate, &added);
        }

        close_subckt(&mut text, subckt);
    }

    Ok(text)
}

// ----------------------------------------------------------------------------
// Names
// ----------------------------------------------------------------------------

fn net_names(subckt: &Subckt) -> HashSet<String> {
    let mut nets: HashSet<String> = subckt
        .ports
        .iter()
        .map(|p| p.to_ascii_lowercase())
        .collect();
    for element in &subckt.elements {
        for node in element.nodes() {
            nets.insert(node.to_ascii_lowercase());
        }
    }
    nets
}

fn element_names(subckt: &Subckt) -> HashSet<String> {
    subckt
        .elements
        .iter()
        .map(|e| e.name().to_ascii_lowercase())
        .collect()
}

fn new_name(names: &mut HashSet<String>, name: String, subckt: &Subckt) -> Result<String> {
    if !names.insert(name.to_ascii_lowercase()) {
        fail!(
            "new element '{}' clashes with a name in '{}'",
            name,
            subckt.name
        );
    }
    Ok(name)
}

// ----------------------------------------------------------------------------
// Output
// ----------------------------------------------------------------------------

const LINE_WIDTH: usize = 80;

/// One card, wrapped onto `+` lines near LINE_WIDTH.
fn write_card(out: &mut String, fields: &[&str]) {
    let mut width = 0;
    for (at, field) in fields.iter().enumerate() {
        if at > 0 {
            if width + 1 + field.len() > LINE_WIDTH {
                out.push_str("\n+ ");
                width = 2;
            } else {
                out.push(' ');
                width += 1;
            }
        }
        out.push_str(field);
        width += field.len();
    }
    out.push('\n');
}

fn open_subckt(out: &mut String, subckt: &Subckt) {
    let mut fields = vec![".subckt", subckt.name.as_str()];
    fields.extend(subckt.ports.iter().map(|p| p.as_str()));
    write_card(out, &fields);
}

fn close_subckt(out: &mut String, subckt: &Subckt) {
    out.push_str(".ends ");
    out.push_str(&subckt.name);
    out.push_str("\n\n");
}

fn write_element(out: &mut String, element: &Element) {
    match element {
        Element::Passive { name, nodes, value } => write_card(
            out,
            &[
                name.as_str(),
                nodes[0].as_str(),
                nodes[1].as_str(),
                value.as_str(),
            ],
        ),
        Element::Call {
            name,
            nodes,
            subckt,
        } => {
            let mut fields = vec![name.as_str()];
            fields.extend(nodes.iter().map(|n| n.as_str()));
            fields.push(subckt.as_str());
            write_card(out, &fields);
        }
        Element::Mos(mos) => write_mos(out, mos, &mos.name, &mos.gate, &[]),
    }
}

/// BSIM-CMG takes no W (the width comes from nfin), so it is dropped.
fn write_mos(out: &mut String, mos: &Mos, name: &str, gate: &str, extra: &[(String, String)]) {
    let params: Vec<String> = mos
        .params
        .iter()
        .chain(extra)
        .filter(|(key, _)| !key.eq_ignore_ascii_case("w"))
        .map(|(key, value)| format!("{}={}", key, value))
        .collect();

    let mut fields = vec![
        name,
        mos.drain.as_str(),
        gate,
        mos.source.as_str(),
        mos.bulk.as_str(),
    ];
    fields.push(mos.model.as_str());
    fields.extend(params.iter().map(|p| p.as_str()));
    write_card(out, &fields);
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const DFF: &str = "DFFHQNx1_ASAP7_75t_R";

    fn kit_netlist() -> String {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK");
        let path = format!("{}/asap7/netlist/asap7sc7p5t_28_R.sp", root);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {}", path, e))
    }

    fn case(name: &str) -> String {
        let path = format!(
            "{}/tests/cases/netlist/{}",
            env!("CARGO_MANIFEST_DIR"),
            name
        );
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {}", path, e))
    }

    fn devices(subckt: &Subckt) -> Vec<&Mos> {
        subckt
            .elements
            .iter()
            .filter_map(|e| match e {
                Element::Mos(mos) => Some(mos),
                _ => None,
            })
            .collect()
    }

    /// Card lines of a written netlist with continuations joined.
    fn joined(text: &str) -> Vec<String> {
        let mut lines: Vec<String> = Vec::new();
        for line in text.lines() {
            match line.strip_prefix('+') {
                Some(rest) => lines.last_mut().unwrap().push_str(rest),
                None => lines.push(line.to_string()),
            }
        }
        lines
    }

    // Kit flip-flop

    #[test]
    fn kit_flop_extracts() {
        let text = kit_netlist();
        let subckts = extract(&text, DFF).unwrap();
        let top = subckts.last().unwrap();

        assert_eq!(top.name, DFF);
        assert_eq!(top.ports, ["VSS", "VDD", "CLK", "D", "QN"]);

        let mos = devices(top);
        assert_eq!(mos.len(), 24);
        for (at, device) in mos.iter().enumerate() {
            assert_eq!(device.name, format!("M{}", at));
        }
        assert_eq!(mos.iter().filter(|m| m.model == "nmos_rvt").count(), 12);
        assert_eq!(mos.iter().filter(|m| m.model == "pmos_rvt").count(), 12);

        let mut called: Vec<&str> = top
            .elements
            .iter()
            .filter_map(|e| match e {
                Element::Call { subckt, .. } => Some(subckt.as_str()),
                _ => None,
            })
            .collect();
        called.sort();
        let mut parasitics: Vec<&str> = subckts[..subckts.len() - 1]
            .iter()
            .map(|s| s.name.as_str())
            .collect();
        parasitics.sort();
        assert_eq!(called, parasitics);
        assert!(parasitics.len() > 10);
        assert!(parasitics
            .iter()
            .all(|name| name.starts_with("PM_DFFHQNx1_ASAP7_75t_R%")));
    }

    #[test]
    fn kit_flop_prepares() {
        let text = kit_netlist();
        let subckts = extract(&text, DFF).unwrap();
        let prepared = prepare(&subckts).unwrap();
        let lines = joined(&prepared.text);

        assert_eq!(prepared.devices.len(), 24);
        assert!(!prepared.text.contains('$'));

        for line in &lines {
            let first = line.split_whitespace().next().unwrap_or("");
            assert!(!first.to_ascii_lowercase().starts_with('m'), "{}", line);
            assert!(
                !line
                    .split_whitespace()
                    .any(|f| f.to_ascii_lowercase().starts_with("w=")),
                "{}",
                line
            );
        }

        for device in &prepared.devices {
            assert!(device.renamed.starts_with('N'));
            assert_eq!(device.subckt, DFF);

            let sources: Vec<&String> = lines
                .iter()
                .filter(|l| l.split_whitespace().next() == Some(device.source.as_str()))
                .collect();
            assert_eq!(sources.len(), 1);
            let expected = format!(
                "{} {} {} dc 0",
                device.source, device.gate, device.inner_gate
            );
            assert_eq!(sources[0], &expected);

            let card = lines
                .iter()
                .find(|l| l.split_whitespace().next() == Some(device.renamed.as_str()))
                .unwrap();
            let fields: Vec<&str> = card.split_whitespace().collect();
            assert_eq!(fields[2], device.inner_gate);
            assert!(fields.contains(&"L=2e-08"));
            assert!(fields.iter().any(|f| f.starts_with("nfin=")));
        }

        let first = &prepared.devices[0];
        assert_eq!(first.original, "M0");
        assert_eq!(first.renamed, "NM0");
        assert_eq!(first.source, "VGM0");
        assert_eq!(first.inner_gate, "N_M0_g__gM0");
        assert_eq!(first.polarity, Polarity::N);
        assert_eq!(prepared.devices[12].polarity, Polarity::P);

        let offsets = lines.iter().filter(|l| l.starts_with("VG")).count();
        assert_eq!(offsets, 24);
    }

    #[test]
    fn kit_flop_plain() {
        let text = kit_netlist();
        let subckts = extract(&text, DFF).unwrap();
        let plain = prepare_plain(&subckts).unwrap();

        assert!(plain.contains("NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2\n"));
        assert!(!plain.contains("VG"));
        assert!(!plain.contains("W="));
    }

    // Hand-written netlist

    #[test]
    fn nested_calls_come_first() {
        let subckts = extract(&case("nested.sp"), "TOP_CELL").unwrap();
        let names: Vec<&str> = subckts.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["leaf_rc", "inv_pair", "top_cell"]);

        let pair = &subckts[1];
        assert_eq!(pair.ports, ["vss", "vdd", "a", "y"]);
        let mos = devices(pair);
        assert_eq!(mos.len(), 3);
        assert_eq!(
            mos[0].params,
            [
                ("L".to_string(), "2e-08".to_string()),
                ("W".to_string(), "2.7e-08".to_string()),
                ("nfin".to_string(), "1".to_string()),
            ]
        );
        assert_eq!(mos[1].model, "PMOS_RVT");
    }

    #[test]
    fn continuation_and_annotation() {
        let subckts = extract(&case("nested.sp"), "leaf_rc").unwrap();
        let leaf = &subckts[0];
        assert_eq!(leaf.ports, ["vss", "a", "b", "c"]);
        assert_eq!(
            leaf.elements[0],
            Element::Passive {
                name: "r1".to_string(),
                nodes: ["a".to_string(), "b".to_string()],
                value: "12.5".to_string(),
            }
        );
        assert_eq!(leaf.elements.len(), 3);
    }

    #[test]
    fn inner_net_avoids_existing_net() {
        let subckts = extract(&case("nested.sp"), "inv_pair").unwrap();
        let prepared = prepare(&subckts).unwrap();
        let device = prepared
            .devices
            .iter()
            .find(|d| d.original == "M1")
            .unwrap();
        assert_eq!(device.gate, "a");
        assert_eq!(device.inner_gate, "a__gM1_");
        assert!(prepared.text.contains("VGM1 a a__gM1_ dc 0\n"));

        let lowercase = prepared
            .devices
            .iter()
            .find(|d| d.original == "m2")
            .unwrap();
        assert_eq!(lowercase.renamed, "Nm2");
        assert_eq!(lowercase.source, "VGm2");
        assert_eq!(lowercase.polarity, Polarity::P);
    }

    #[test]
    fn undefined_subckt_fails_with_its_name() {
        let error = extract(&case("nested.sp"), "broken").unwrap_err();
        assert!(error.0.contains("'nokit_leaf'"), "{}", error);
        assert!(error.0.contains("not defined"), "{}", error);
    }

    #[test]
    fn unknown_cell_fails_with_its_name() {
        let error = extract(&case("nested.sp"), "nokit_cell").unwrap_err();
        assert!(error.0.contains("'nokit_cell'"), "{}", error);
    }

    #[test]
    fn unknown_model_fails() {
        let subckts = extract(&case("nested.sp"), "odd_model").unwrap();
        let error = prepare(&subckts).unwrap_err();
        assert!(error.0.contains("'nokit_fet'"), "{}", error);
        assert!(prepare_plain(&subckts).is_err());
    }

    #[test]
    fn fields_split_at_equals() {
        let card = Card {
            line: 1,
            text: "M1 d g s b nmos_rvt L = 2e-08 nfin=2".to_string(),
        };
        let (words, params) = split_card(&card).unwrap();
        assert_eq!(words, ["M1", "d", "g", "s", "b", "nmos_rvt"]);
        assert_eq!(params, [("L", "2e-08"), ("nfin", "2")]);
    }
}
