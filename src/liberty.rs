// ----------------------------------------------------------------------------
// liberty.rs : Liberty header, index and cell reader and writer
// ----------------------------------------------------------------------------

use nom::bytes::complete::take_while1;
use nom::character::complete::char;
use nom::combinator::cut;
use nom::error::{ErrorKind, ParseError};
use nom::IResult;

use crate::fail;
use crate::model::{
    ArcTables, CellModel, Direction, Error, Pin, Result, Storage, Table, TimingArc,
};

// ----------------------------------------------------------------------------
// Header
// ----------------------------------------------------------------------------

/// Scale and unit name, (1, "ps") for "1ps"
pub type Unit = (f64, String);

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

/// One `lu_table_template` or `power_lut_template` group
#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    /// "lu_table_template" or "power_lut_template"
    pub kind: String,
    pub name: String,
    /// variable_1, variable_2, ... in order
    pub variables: Vec<String>,
    /// index_1, index_2, ... in order; may be shorter than `variables`
    pub indices: Vec<Vec<f64>>,
}

/// Levels of one `input_voltage` or `output_voltage` group
#[derive(Debug, Clone, PartialEq)]
pub struct VoltageLevels {
    pub name: String,
    pub low: f64,
    pub high: f64,
    pub min: f64,
    pub max: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub delay_model: String,

    pub time_unit: Unit,
    pub voltage_unit: Unit,
    pub current_unit: Unit,
    pub pulling_resistance_unit: Unit,
    pub leakage_power_unit: Unit,
    pub capacitive_load_unit: Unit,

    pub voltage_map: Vec<(String, f64)>,

    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,

    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,

    pub default_max_transition: f64,
    /// other `default_*` attributes, values as written
    pub defaults: Vec<(String, String)>,
    pub in_place_swap_mode: Option<String>,

    pub operating_conditions: Vec<OperatingConditions>,
    pub default_operating_conditions: String,

    pub templates: Vec<Template>,

    pub input_voltage: Vec<VoltageLevels>,
    pub output_voltage: Vec<VoltageLevels>,
}

impl Header {
    #[rustfmt::skip]
    fn units(&self) -> [(&'static str, &Unit); 6] {
        [
            ("time_unit",               &self.time_unit),
            ("voltage_unit",            &self.voltage_unit),
            ("current_unit",            &self.current_unit),
            ("pulling_resistance_unit", &self.pulling_resistance_unit),
            ("leakage_power_unit",      &self.leakage_power_unit),
            ("capacitive_load_unit",    &self.capacitive_load_unit),
        ]
    }

    fn scalars(&self) -> [(&'static str, f64); 13] {
        let values = [
            self.nom_process,
            self.nom_temperature,
            self.nom_voltage,
            self.input_threshold_pct_rise,
            self.input_threshold_pct_fall,
            self.output_threshold_pct_rise,
            self.output_threshold_pct_fall,
            self.slew_lower_threshold_pct_rise,
            self.slew_lower_threshold_pct_fall,
            self.slew_upper_threshold_pct_rise,
            self.slew_upper_threshold_pct_fall,
            self.slew_derate_from_library,
            self.default_max_transition,
        ];
        std::array::from_fn(|k| (SCALAR_NAMES[k], values[k]))
    }
}

// numeric library attributes, in the order of Header::scalars
const SCALAR_NAMES: [&str; 13] = [
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
];

// Variables of the template every written delay table refers to
const DELAY_VARIABLES: [&str; 2] = ["input_net_transition", "total_output_net_capacitance"];

// Descriptive library attributes of the platform file, not carried over
const DROPPED_ATTRIBUTES: [&str; 3] = ["comment", "date", "revision"];

const INPUT_LEVELS: [&str; 4] = ["vil", "vih", "vimin", "vimax"];
const OUTPUT_LEVELS: [&str; 4] = ["vol", "voh", "vomin", "vomax"];

const STATETABLE: &str = "statetable";

// Roles of clock_gate_<role>_pin
const CLOCK_GATE_ROLES: [&str; 4] = ["clock", "enable", "test", "out"];

const TABLE_NAMES: [&str; 4] = [
    "cell_rise",
    "rise_transition",
    "cell_fall",
    "fall_transition",
];

// ----------------------------------------------------------------------------
// Syntax tree
// ----------------------------------------------------------------------------

#[derive(Debug)]
struct Statement {
    name: String,
    line: usize,
    kind: Kind,
}

#[derive(Debug)]
enum Kind {
    /// `name : value ;`
    Simple(String),
    /// `name ( args ) ;`
    Complex(Vec<String>),
    /// `name ( args ) { body }`
    Group(Vec<String>, Vec<Statement>),
}

impl Statement {
    fn is_group(&self, name: &str) -> bool {
        self.name == name && matches!(self.kind, Kind::Group(..))
    }

    fn group(&self) -> Option<(&[String], &[Statement])> {
        match &self.kind {
            Kind::Group(args, body) => Some((args, body)),
            _ => None,
        }
    }

    fn group_name(&self) -> Result<&str> {
        match &self.kind {
            Kind::Group(args, _) if args.len() == 1 => Ok(&args[0]),
            _ => fail!(
                "line {}: `{}` group must have exactly one name",
                self.line,
                self.name
            ),
        }
    }

    fn body(&self) -> &[Statement] {
        match &self.kind {
            Kind::Group(_, body) => body,
            _ => &[],
        }
    }
}

// ----------------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------------

/// Syntax failure, located by the length of the text left after it
#[derive(Debug)]
struct Syntax {
    rest: usize,
    message: Option<String>,
}

impl<'a> ParseError<&'a str> for Syntax {
    fn from_error_kind(input: &'a str, _kind: ErrorKind) -> Self {
        Syntax {
            rest: input.len(),
            message: None,
        }
    }

    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, Syntax>;

fn failure<T>(input: &str, message: impl Into<String>) -> Parsed<'_, T> {
    Err(nom::Err::Failure(Syntax {
        rest: input.len(),
        message: Some(message.into()),
    }))
}

// whitespace, comments and line continuations
fn blank(mut input: &str) -> Parsed<'_, ()> {
    loop {
        let trimmed = input.trim_start();
        if let Some(after) = trimmed.strip_prefix("/*") {
            match after.find("*/") {
                Some(end) => input = &after[end + 2..],
                None => return failure(trimmed, "comment is not closed"),
            }
        } else if let Some(after) = trimmed.strip_prefix('\\') {
            let after = after.trim_start_matches([' ', '\t', '\r']);
            if !after.starts_with('\n') {
                return Ok((trimmed, ()));
            }
            input = after;
        } else {
            return Ok((trimmed, ()));
        }
    }
}

// Spaces and tabs only, never a newline, so an error stays on its own line.
fn spaces(input: &str) -> &str {
    input.trim_start_matches([' ', '\t', '\r'])
}

fn token(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| !c.is_whitespace() && !"(){};:,\"\\".contains(c))(input)
}

fn quoted(input: &str) -> Parsed<'_, &str> {
    let (rest, _) = char('"')(input)?;
    match rest.find('"') {
        Some(end) => Ok((&rest[end + 1..], &rest[..end])),
        None => failure(input, "string is not closed"),
    }
}

fn value(input: &str) -> Parsed<'_, &str> {
    match quoted(input) {
        Err(nom::Err::Error(_)) => token(input),
        other => other,
    }
}

fn arguments(input: &str) -> Parsed<'_, Vec<String>> {
    let (input, _) = char('(')(input)?;
    let (mut input, _) = blank(input)?;
    let mut args = Vec::new();
    if let Some(rest) = input.strip_prefix(')') {
        return Ok((rest, args));
    }

    loop {
        let (rest, item) = cut(value)(input)?;
        args.push(item.to_string());
        let (rest, _) = blank(rest)?;
        if let Some(rest) = rest.strip_prefix(',') {
            input = blank(rest)?.0;
        } else if let Some(rest) = rest.strip_prefix(')') {
            return Ok((rest, args));
        } else {
            return failure(rest, "expected `,` or `)`");
        }
    }
}

// text and line starts
struct Source<'t> {
    text: &'t str,
    newlines: Vec<usize>,
}

impl<'t> Source<'t> {
    fn new(text: &'t str) -> Source<'t> {
        Source {
            text,
            newlines: text.match_indices('\n').map(|(at, _)| at).collect(),
        }
    }

    fn line_at(&self, rest: usize) -> usize {
        let offset = self.text.len() - rest;
        self.newlines.partition_point(|&at| at < offset) + 1
    }

    fn line_of(&self, input: &str) -> usize {
        self.line_at(input.len())
    }

    fn line_text(&self, line: usize) -> &'t str {
        let start = if line < 2 {
            0
        } else {
            self.newlines[line - 2] + 1
        };
        let end = self
            .newlines
            .get(line - 1)
            .copied()
            .unwrap_or(self.text.len());
        self.text[start..end].trim()
    }

    fn error(&self, err: nom::Err<Syntax>) -> Error {
        let syntax = match err {
            nom::Err::Error(syntax) | nom::Err::Failure(syntax) => syntax,
            nom::Err::Incomplete(_) => Syntax {
                rest: 0,
                message: None,
            },
        };
        let line = self.line_at(syntax.rest);
        let message = syntax.message.unwrap_or_else(|| "cannot parse".to_string());
        let mut shown: String = self.line_text(line).chars().take(80).collect();
        if shown.is_empty() {
            shown = "end of text".to_string();
        }
        Error(format!("line {line}: {message} at `{shown}`"))
    }

    fn statement<'a>(&self, input: &'a str) -> Parsed<'a, Statement> {
        let line = self.line_of(input);
        let (input, name) = cut(token)(input)?;
        let name = name.to_string();
        let (input, _) = blank(input)?;

        // simple attribute
        if let Some(rest) = input.strip_prefix(':') {
            let (rest, _) = blank(rest)?;
            let (rest, value) = cut(value)(rest)?;
            let statement = Statement {
                name,
                line,
                kind: Kind::Simple(value.to_string()),
            };

            // The platform library ends some simple attributes at the line
            // end without `;` (area of ICGx2p67DC), which Liberty allows.
            let rest = spaces(rest);
            return match rest.strip_prefix(';') {
                Some(rest) => Ok((rest, statement)),
                None if rest.is_empty() || rest.starts_with('\n') => Ok((rest, statement)),
                None => failure(rest, format!("expected `;` after `{}`", statement.name)),
            };
        }

        // complex attribute or group
        if input.starts_with('(') {
            let (rest, args) = arguments(input)?;
            let rest = spaces(rest);
            if let Some(rest) = rest.strip_prefix(';') {
                return Ok((
                    rest,
                    Statement {
                        name,
                        line,
                        kind: Kind::Complex(args),
                    },
                ));
            }
            if let Some(rest) = rest.strip_prefix('{') {
                let (rest, body) = self.group_body(rest, &name, line)?;
                return Ok((
                    rest,
                    Statement {
                        name,
                        line,
                        kind: Kind::Group(args, body),
                    },
                ));
            }
            return failure(rest, format!("expected `;` or `{{` after `{name} (...)`"));
        }

        failure(input, format!("expected `:` or `(` after `{name}`"))
    }

    fn group_body<'a>(
        &self,
        mut input: &'a str,
        name: &str,
        line: usize,
    ) -> Parsed<'a, Vec<Statement>> {
        let mut body = Vec::new();
        loop {
            input = blank(input)?.0;
            if input.is_empty() {
                return failure(
                    input,
                    format!("group `{name}` opened at line {line} is not closed"),
                );
            }
            if let Some(rest) = input.strip_prefix('}') {
                let rest = spaces(rest);
                return Ok((rest.strip_prefix(';').unwrap_or(rest), body));
            }
            let (rest, statement) = self.statement(input)?;
            body.push(statement);
            input = rest;
        }
    }

    fn file(&self) -> Result<Vec<Statement>> {
        let mut statements = Vec::new();
        let mut input = self.text;
        loop {
            input = blank(input).map_err(|e| self.error(e))?.0;
            if input.is_empty() {
                return Ok(statements);
            }
            let (rest, statement) = self.statement(input).map_err(|e| self.error(e))?;
            statements.push(statement);
            input = rest;
        }
    }

    // library name and statements up to the first cell or closing brace
    fn header(&self) -> Result<(String, Vec<Statement>)> {
        let opened = |input: &'t str| -> Parsed<'t, (String, usize)> {
            let (input, _) = blank(input)?;
            let line = self.line_of(input);
            let (rest, keyword) = cut(token)(input)?;
            if keyword != "library" {
                return failure(input, "expected `library (name) {`");
            }
            let (rest, _) = blank(rest)?;
            let (rest, args) = cut(arguments)(rest)?;
            if args.len() != 1 {
                return failure(rest, "library group must have exactly one name");
            }
            let (rest, _) = blank(rest)?;
            match rest.strip_prefix('{') {
                Some(rest) => Ok((rest, (args[0].clone(), line))),
                None => failure(rest, "expected `{` after `library (...)`"),
            }
        };
        let (mut input, (name, line)) = opened(self.text).map_err(|e| self.error(e))?;

        let mut statements = Vec::new();
        loop {
            input = blank(input).map_err(|e| self.error(e))?.0;
            if input.is_empty() {
                fail!("library `{name}` opened at line {line} ends before its first cell or closing brace");
            }
            if input.starts_with('}') || starts_cell(input) {
                return Ok((name, statements));
            }
            let (rest, statement) = self.statement(input).map_err(|e| self.error(e))?;
            statements.push(statement);
            input = rest;
        }
    }
}

fn starts_cell(input: &str) -> bool {
    match token(input) {
        Ok((rest, "cell")) => matches!(blank(rest), Ok((rest, _)) if rest.starts_with('(')),
        _ => false,
    }
}

// ----------------------------------------------------------------------------
// Attribute helpers
// ----------------------------------------------------------------------------

fn number(text: &str, what: &str, line: usize) -> Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(x) if x.is_finite() => Ok(x),
        _ => fail!("line {line}: `{what}` value `{text}` is not a number"),
    }
}

fn number_list(text: &str, what: &str, line: usize) -> Result<Vec<f64>> {
    text.split(',')
        .map(|item| number(item, what, line))
        .collect()
}

fn index_list(statement: &Statement) -> Result<Vec<f64>> {
    match &statement.kind {
        Kind::Complex(args) if args.len() == 1 => {
            number_list(&args[0], &statement.name, statement.line)
        }
        _ => fail!(
            "line {}: `{}` must hold one quoted list",
            statement.line,
            statement.name
        ),
    }
}

fn parse_unit(text: &str, what: &str, line: usize) -> Result<Unit> {
    let split = text
        .find(|c: char| !(c.is_ascii_digit() || c == '.'))
        .unwrap_or(text.len());
    let (scale, name) = text.split_at(split);
    if scale.is_empty() || name.is_empty() {
        fail!("line {line}: `{what}` value `{text}` is not a number followed by a unit");
    }
    Ok((number(scale, what, line)?, name.to_string()))
}

// simple attributes of one group
struct Attributes<'s> {
    owner: String,
    entries: Vec<(&'s str, &'s str, usize)>,
}

impl<'s> Attributes<'s> {
    fn new(owner: String) -> Attributes<'s> {
        Attributes {
            owner,
            entries: Vec::new(),
        }
    }

    fn add(&mut self, statement: &'s Statement, value: &'s str) -> Result<()> {
        if let Some((_, _, first)) = self
            .entries
            .iter()
            .find(|(name, _, _)| *name == statement.name)
        {
            fail!(
                "line {}: `{}` of {} is given twice (first at line {first})",
                statement.line,
                statement.name,
                self.owner
            );
        }
        self.entries.push((&statement.name, value, statement.line));
        Ok(())
    }

    fn strict(owner: String, body: &'s [Statement], allowed: &[&str]) -> Result<Attributes<'s>> {
        let mut attributes = Attributes::new(owner);
        for statement in body {
            match &statement.kind {
                Kind::Simple(value) if allowed.contains(&statement.name.as_str()) => {
                    attributes.add(statement, value)?
                }
                _ => fail!(
                    "line {}: `{}` is not expected in {}",
                    statement.line,
                    statement.name,
                    attributes.owner
                ),
            }
        }
        Ok(attributes)
    }

    fn get(&self, name: &str) -> Option<(&'s str, usize)> {
        self.entries
            .iter()
            .find(|(key, _, _)| *key == name)
            .map(|(_, value, line)| (*value, *line))
    }

    fn text(&self, name: &str) -> Result<&'s str> {
        match self.get(name) {
            Some((value, _)) => Ok(value),
            None => fail!("{} has no `{name}`", self.owner),
        }
    }

    fn number(&self, name: &str) -> Result<f64> {
        match self.get(name) {
            Some((value, line)) => number(value, name, line),
            None => fail!("{} has no `{name}`", self.owner),
        }
    }

    fn optional_number(&self, name: &str) -> Result<Option<f64>> {
        self.get(name)
            .map(|(value, line)| number(value, name, line))
            .transpose()
    }

    fn unit(&self, name: &str) -> Result<Unit> {
        match self.get(name) {
            Some((value, line)) => parse_unit(value, name, line),
            None => fail!("{} has no `{name}`", self.owner),
        }
    }
}

// ----------------------------------------------------------------------------
// Header reader
// ----------------------------------------------------------------------------

/// Reads the library-level part of a Liberty file. The text must continue
/// with a cell group or the library's closing brace after the header, so a
/// truncated file is refused.
pub fn read_header(text: &str) -> Result<Header> {
    let source = Source::new(text);
    let (name, statements) = source.header()?;
    let statements: Vec<&Statement> = statements.iter().collect();
    header_from(&name, &statements)
}

fn header_from(library: &str, statements: &[&Statement]) -> Result<Header> {
    let owner = format!("library `{library}`");
    let mut attributes = Attributes::new(owner.clone());
    let mut capacitive_load_unit = None;
    let mut voltage_map = Vec::new();
    let mut operating_conditions = Vec::new();
    let mut templates: Vec<Template> = Vec::new();
    let mut input_voltage = Vec::new();
    let mut output_voltage = Vec::new();

    for statement in statements {
        let name = statement.name.as_str();
        let line = statement.line;
        match &statement.kind {
            Kind::Simple(_) if DROPPED_ATTRIBUTES.contains(&name) => {}
            Kind::Simple(value) => match name {
                "delay_model"
                | "time_unit"
                | "voltage_unit"
                | "current_unit"
                | "pulling_resistance_unit"
                | "leakage_power_unit"
                | "in_place_swap_mode" => attributes.add(statement, value)?,
                _ if name.starts_with("default_") => attributes.add(statement, value)?,
                _ if SCALAR_NAMES.contains(&name) => attributes.add(statement, value)?,
                _ => fail!("line {line}: library attribute `{name}` is not handled"),
            },

            Kind::Complex(args) => match name {
                "capacitive_load_unit" => {
                    if capacitive_load_unit.is_some() {
                        fail!("line {line}: `capacitive_load_unit` is given twice");
                    }
                    if args.len() != 2 || args[1].is_empty() {
                        fail!("line {line}: `capacitive_load_unit` must be (number, unit)");
                    }
                    let scale = number(&args[0], name, line)?;
                    capacitive_load_unit = Some((scale, args[1].clone()));
                }
                "voltage_map" => {
                    if args.len() != 2 {
                        fail!("line {line}: `voltage_map` must be (supply, voltage)");
                    }
                    if voltage_map.iter().any(|(supply, _)| *supply == args[0]) {
                        fail!("line {line}: voltage_map `{}` is given twice", args[0]);
                    }
                    voltage_map.push((args[0].clone(), number(&args[1], name, line)?));
                }
                _ => fail!("line {line}: library attribute `{name}` is not handled"),
            },

            Kind::Group(_, body) => match name {
                "operating_conditions" => {
                    let group = statement.group_name()?;
                    let owner = format!("operating_conditions `{group}`");
                    let fields =
                        Attributes::strict(owner, body, &["process", "temperature", "voltage"])?;
                    if operating_conditions
                        .iter()
                        .any(|c: &OperatingConditions| c.name == group)
                    {
                        fail!("line {line}: operating_conditions `{group}` is given twice");
                    }
                    operating_conditions.push(OperatingConditions {
                        name: group.to_string(),
                        process: fields.number("process")?,
                        temperature: fields.number("temperature")?,
                        voltage: fields.number("voltage")?,
                    });
                }
                "lu_table_template" | "power_lut_template" => {
                    let template = template_from(statement)?;
                    if templates
                        .iter()
                        .any(|t| t.kind == template.kind && t.name == template.name)
                    {
                        fail!("line {line}: {name} `{}` is given twice", template.name);
                    }
                    templates.push(template);
                }
                "input_voltage" => input_voltage.push(levels_from(statement, &INPUT_LEVELS)?),
                "output_voltage" => output_voltage.push(levels_from(statement, &OUTPUT_LEVELS)?),

                // Driver waveforms are dropped on purpose. Without them every
                // timer drives the written tables with a plain linear ramp.
                "normalized_driver_waveform" => {}

                _ => fail!("line {line}: library group `{name}` is not handled"),
            },
        }
    }

    // required content
    let Some(capacitive_load_unit) = capacitive_load_unit else {
        fail!("{owner} has no `capacitive_load_unit`");
    };
    if voltage_map.is_empty() {
        fail!("{owner} has no `voltage_map`");
    }
    if operating_conditions.is_empty() {
        fail!("{owner} has no `operating_conditions` group");
    }
    if input_voltage.is_empty() {
        fail!("{owner} has no `input_voltage` group");
    }
    if output_voltage.is_empty() {
        fail!("{owner} has no `output_voltage` group");
    }

    let default_operating_conditions = attributes.text("default_operating_conditions")?.to_string();
    if !operating_conditions
        .iter()
        .any(|c| c.name == default_operating_conditions)
    {
        fail!("default_operating_conditions `{default_operating_conditions}` names no operating_conditions group");
    }

    let defaults = attributes
        .entries
        .iter()
        .filter(|(name, _, _)| {
            name.starts_with("default_")
                && *name != "default_operating_conditions"
                && *name != "default_max_transition"
        })
        .map(|(name, value, _)| (name.to_string(), value.to_string()))
        .collect();

    Ok(Header {
        delay_model: attributes.text("delay_model")?.to_string(),

        time_unit: attributes.unit("time_unit")?,
        voltage_unit: attributes.unit("voltage_unit")?,
        current_unit: attributes.unit("current_unit")?,
        pulling_resistance_unit: attributes.unit("pulling_resistance_unit")?,
        leakage_power_unit: attributes.unit("leakage_power_unit")?,
        capacitive_load_unit,

        voltage_map,

        nom_process: attributes.number("nom_process")?,
        nom_temperature: attributes.number("nom_temperature")?,
        nom_voltage: attributes.number("nom_voltage")?,

        input_threshold_pct_rise: attributes.number("input_threshold_pct_rise")?,
        input_threshold_pct_fall: attributes.number("input_threshold_pct_fall")?,
        output_threshold_pct_rise: attributes.number("output_threshold_pct_rise")?,
        output_threshold_pct_fall: attributes.number("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: attributes.number("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: attributes.number("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: attributes.number("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: attributes.number("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: attributes.number("slew_derate_from_library")?,

        default_max_transition: attributes.number("default_max_transition")?,
        defaults,
        in_place_swap_mode: attributes
            .get("in_place_swap_mode")
            .map(|(value, _)| value.to_string()),

        operating_conditions,
        default_operating_conditions,
        templates,
        input_voltage,
        output_voltage,
    })
}

fn template_from(statement: &Statement) -> Result<Template> {
    let name = statement.group_name()?;
    let mut variables: Vec<(usize, String, usize)> = Vec::new();
    let mut indices: Vec<(usize, Vec<f64>, usize)> = Vec::new();

    for item in statement.body() {
        let position = |prefix: &str| -> Option<usize> {
            item.name
                .strip_prefix(prefix)
                .and_then(|n| n.parse::<usize>().ok())
                .filter(|&n| n > 0)
        };
        match (&item.kind, position("variable_"), position("index_")) {
            (Kind::Simple(value), Some(n), _) if !variables.iter().any(|v| v.0 == n) => {
                variables.push((n, value.clone(), item.line))
            }
            (Kind::Complex(_), _, Some(n)) if !indices.iter().any(|v| v.0 == n) => {
                indices.push((n, index_list(item)?, item.line))
            }
            _ => fail!(
                "line {}: `{}` is not expected in {} `{name}`",
                item.line,
                item.name,
                statement.name
            ),
        }
    }

    variables.sort_by_key(|v| v.0);
    indices.sort_by_key(|v| v.0);
    for (expected, (n, _, line)) in variables.iter().enumerate() {
        if *n != expected + 1 {
            fail!(
                "line {line}: {} `{name}` has variable_{n} without variable_{}",
                statement.name,
                expected + 1
            );
        }
    }
    for (expected, (n, _, line)) in indices.iter().enumerate() {
        if *n != expected + 1 || *n > variables.len() {
            fail!(
                "line {line}: {} `{name}` has index_{n} without variable_{n} or index_{}",
                statement.name,
                expected + 1
            );
        }
    }
    if variables.is_empty() {
        fail!(
            "line {}: {} `{name}` has no variable_1",
            statement.line,
            statement.name
        );
    }

    Ok(Template {
        kind: statement.name.clone(),
        name: name.to_string(),
        variables: variables.into_iter().map(|v| v.1).collect(),
        indices: indices.into_iter().map(|v| v.1).collect(),
    })
}

fn levels_from(statement: &Statement, names: &[&str; 4]) -> Result<VoltageLevels> {
    let name = statement.group_name()?;
    let fields = Attributes::strict(
        format!("{} `{name}`", statement.name),
        statement.body(),
        names,
    )?;
    Ok(VoltageLevels {
        name: name.to_string(),
        low: fields.number(names[0])?,
        high: fields.number(names[1])?,
        min: fields.number(names[2])?,
        max: fields.number(names[3])?,
    })
}

// ----------------------------------------------------------------------------
// Index lines of one platform table
// ----------------------------------------------------------------------------

/// index_1 and index_2 of one platform table; its values are never read
pub fn read_index_lines(
    text: &str,
    cell: &str,
    pin: &str,
    related_pin: &str,
    table: &str,
) -> Result<(Vec<f64>, Vec<f64>)> {
    let source = Source::new(text);
    let top = source.file()?;
    let library = match top.as_slice() {
        [library] if library.is_group("library") => library,
        _ => fail!("text is not one `library` group"),
    };

    let Some(cell_group) = library.body().iter().find(|s| {
        s.is_group("cell")
            && s.group()
                .is_some_and(|(args, _)| args.iter().any(|a| a == cell))
    }) else {
        fail!("cell `{cell}` not found in the library");
    };

    let Some(pin_group) = cell_group.body().iter().find(|s| {
        s.is_group("pin")
            && s.group()
                .is_some_and(|(args, _)| args.iter().any(|a| a == pin))
    }) else {
        fail!("cell `{cell}` has no pin `{pin}`");
    };

    let arcs: Vec<&Statement> = pin_group
        .body()
        .iter()
        .filter(|s| s.is_group("timing"))
        .filter(|s| {
            s.body().iter().any(|a| {
                a.name == "related_pin"
                    && matches!(&a.kind, Kind::Simple(v) if v.split_whitespace().any(|p| p == related_pin))
            })
        })
        .collect();
    if arcs.is_empty() {
        fail!("pin `{pin}` of cell `{cell}` has no timing arc from `{related_pin}`");
    }

    // Arcs that differ only in their `when` condition share one grid, so
    // every match is read and any disagreement is refused.
    let mut found: Option<(Vec<f64>, Vec<f64>, usize)> = None;
    for arc in arcs {
        let Some(group) = arc.body().iter().find(|s| s.is_group(table)) else {
            continue;
        };
        let index = |name: &str| -> Result<Vec<f64>> {
            match group.body().iter().find(|s| s.name == name) {
                Some(statement) => index_list(statement),
                None => fail!("line {}: table `{table}` has no {name}", group.line),
            }
        };
        let grid = (index("index_1")?, index("index_2")?);
        match &found {
            Some((index_1, index_2, line)) if (index_1, index_2) != (&grid.0, &grid.1) => fail!(
                "line {}: table `{table}` of arc `{related_pin}` -> `{pin}` of cell `{cell}` \
                 has another grid than at line {line}",
                group.line
            ),
            Some(_) => {}
            None => found = Some((grid.0, grid.1, group.line)),
        }
    }

    match found {
        Some((index_1, index_2, _)) => Ok((index_1, index_2)),
        None => fail!("arc `{related_pin}` -> `{pin}` of cell `{cell}` has no `{table}` table"),
    }
}

// ----------------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------------

// header numbers, shortest exact form
fn exact(x: f64) -> String {
    format!("{x}")
}

// cell numbers, nine significant digits
fn rounded(x: f64) -> String {
    if x == 0.0 {
        return "0".to_string();
    }
    let nine: f64 = format!("{x:.8e}").parse().unwrap_or(x);
    format!("{nine}")
}

fn joined(values: &[f64], format: fn(f64) -> String) -> String {
    values
        .iter()
        .map(|&x| format(x))
        .collect::<Vec<_>>()
        .join(", ")
}

fn is_bare(value: &str) -> bool {
    !value.is_empty()
        && value
            .chars()
            .all(|c| c.is_ascii_alphanumeric() || "_.-+".contains(c))
}

fn written_value(value: &str) -> String {
    if is_bare(value) {
        value.to_string()
    } else {
        format!("\"{value}\"")
    }
}

fn unit_text(unit: &Unit) -> String {
    format!("{}{}", exact(unit.0), unit.1)
}

/// Name of the delay template of a table on the platform grid. The header
/// must declare it with the variables input_net_transition and
/// total_output_net_capacitance, as delay_template_7x7 of the platform does.
pub fn delay_template_name(table: &Table) -> String {
    format!(
        "delay_template_{}x{}",
        table.index_1.len(),
        table.index_2.len()
    )
}

/// `library (NAME) {` and the header, no closing brace
pub fn write_header(library_name: &str, header: &Header) -> String {
    let mut out = String::new();
    let mut line = |text: String| {
        out.push_str(&text);
        out.push('\n');
    };

    line(format!("library ({library_name}) {{"));
    line(format!("  delay_model : {};", header.delay_model));

    // units
    for (name, unit) in header.units() {
        if name == "capacitive_load_unit" {
            line(format!(
                "  capacitive_load_unit ({},{});",
                exact(unit.0),
                unit.1
            ));
        } else {
            line(format!("  {name} : \"{}\";", unit_text(unit)));
        }
    }
    for (supply, voltage) in &header.voltage_map {
        line(format!("  voltage_map ({supply}, {});", exact(*voltage)));
    }

    // defaults, thresholds and nominal values
    for (name, value) in &header.defaults {
        line(format!("  {name} : {};", written_value(value)));
    }
    if let Some(mode) = &header.in_place_swap_mode {
        line(format!("  in_place_swap_mode : {};", written_value(mode)));
    }
    for (name, value) in header.scalars() {
        line(format!("  {name} : {};", exact(value)));
    }

    // operating conditions
    for conditions in &header.operating_conditions {
        line(format!("  operating_conditions ({}) {{", conditions.name));
        line(format!("    process : {};", exact(conditions.process)));
        line(format!(
            "    temperature : {};",
            exact(conditions.temperature)
        ));
        line(format!("    voltage : {};", exact(conditions.voltage)));
        line("  }".to_string());
    }
    line(format!(
        "  default_operating_conditions : {};",
        header.default_operating_conditions
    ));

    // templates
    for template in &header.templates {
        line(format!("  {} ({}) {{", template.kind, template.name));
        for (n, variable) in template.variables.iter().enumerate() {
            line(format!("    variable_{} : {variable};", n + 1));
        }
        for (n, index) in template.indices.iter().enumerate() {
            line(format!(
                "    index_{} (\"{}\");",
                n + 1,
                joined(index, exact)
            ));
        }
        line("  }".to_string());
    }

    // signal levels
    let groups = [
        ("input_voltage", &header.input_voltage, &INPUT_LEVELS),
        ("output_voltage", &header.output_voltage, &OUTPUT_LEVELS),
    ];
    for (kind, list, names) in groups {
        for levels in list {
            line(format!("  {kind} ({}) {{", levels.name));
            let values = [levels.low, levels.high, levels.min, levels.max];
            for (name, value) in names.iter().zip(values) {
                line(format!("    {name} : {};", exact(value)));
            }
            line("  }".to_string());
        }
    }

    out
}

fn write_table(out: &mut String, name: &str, template: &str, table: &Table) {
    let pad = "        ";
    out.push_str(&format!("{pad}{name} ({template}) {{\n"));
    out.push_str(&format!(
        "{pad}  index_1 (\"{}\");\n",
        joined(&table.index_1, rounded)
    ));
    out.push_str(&format!(
        "{pad}  index_2 (\"{}\");\n",
        joined(&table.index_2, rounded)
    ));
    out.push_str(&format!("{pad}  values ( \\\n"));
    for (i, row) in table.values.iter().enumerate() {
        let separator = if i + 1 < table.values.len() { "," } else { "" };
        out.push_str(&format!(
            "{pad}    \"{}\"{separator} \\\n",
            joined(row, rounded)
        ));
    }
    out.push_str(&format!("{pad}  );\n"));
    out.push_str(&format!("{pad}}}\n"));
}

fn write_storage(out: &mut String, storage: &Storage) {
    let (first, second) = &storage.variables;
    let opening = if storage.kind == STATETABLE {
        format!("    {STATETABLE} (\"{first}\", \"{second}\") {{\n")
    } else {
        format!("    {} ({first},{second}) {{\n", storage.kind)
    };
    out.push_str(&opening);
    for (name, value) in &storage.attributes {
        out.push_str(&format!("      {name} : \"{value}\";\n"));
    }
    out.push_str("    }\n");
}

/// One `cell (...) { ... }` group. Every number must be finite, because the
/// result cannot report an error and `read_cells` refuses NaN.
pub fn write_cell(cell: &CellModel) -> String {
    let mut out = String::new();
    let line = |out: &mut String, text: String| {
        out.push_str(&text);
        out.push('\n');
    };

    line(&mut out, format!("  cell ({}) {{", cell.name));
    line(&mut out, format!("    area : {};", rounded(cell.area)));
    for (name, value) in &cell.attributes {
        line(&mut out, format!("    {name} : {};", written_value(value)));
    }
    for (supply, kind) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        line(&mut out, format!("    pg_pin ({supply}) {{"));
        line(&mut out, format!("      pg_type : {kind};"));
        line(&mut out, format!("      voltage_name : \"{supply}\";"));
        line(&mut out, "    }".to_string());
    }

    // A statetable goes ahead of the pins, as in the platform library,
    // while ff and latch groups stay after them.
    let statetable = cell.storage.as_ref().filter(|s| s.kind == STATETABLE);
    if let Some(storage) = statetable {
        write_storage(&mut out, storage);
    }

    // pins
    for pin in &cell.pins {
        line(&mut out, format!("    pin ({}) {{", pin.name));
        line(
            &mut out,
            format!("      direction : {};", pin.direction.name()),
        );
        if let Some(node) = &pin.internal_node {
            line(&mut out, format!("      internal_node : \"{node}\";"));
        }
        if pin.clock {
            line(&mut out, "      clock : true;".to_string());
        }
        if let Some(role) = &pin.clock_gate {
            line(&mut out, format!("      clock_gate_{role}_pin : true;"));
        }
        if let Some(function) = &pin.function {
            line(&mut out, format!("      function : \"{function}\";"));
        }
        if let Some(function) = &pin.state_function {
            line(&mut out, format!("      state_function : \"{function}\";"));
        }
        if let Some((rise, fall)) = pin.capacitance {
            line(
                &mut out,
                format!("      capacitance : {};", rounded(rise.max(fall))),
            );
            line(
                &mut out,
                format!("      rise_capacitance : {};", rounded(rise)),
            );
            line(
                &mut out,
                format!("      fall_capacitance : {};", rounded(fall)),
            );
        }
        if let Some(limit) = pin.max_capacitance {
            line(
                &mut out,
                format!("      max_capacitance : {};", rounded(limit)),
            );
        }
        if pin.direction != Direction::Internal {
            line(&mut out, "      related_power_pin : VDD;".to_string());
            line(&mut out, "      related_ground_pin : VSS;".to_string());
        }

        for arc in cell.arcs.iter().filter(|arc| arc.pin == pin.name) {
            line(&mut out, "      timing () {".to_string());
            line(
                &mut out,
                format!("        related_pin : \"{}\";", arc.related_pin),
            );
            line(
                &mut out,
                format!("        timing_sense : {};", arc.timing_sense),
            );
            line(
                &mut out,
                format!("        timing_type : {};", arc.timing_type),
            );
            if let Some(when) = &arc.when {
                line(&mut out, format!("        when : \"{when}\";"));
            }
            if let Some(condition) = &arc.sdf_cond {
                line(&mut out, format!("        sdf_cond : \"{condition}\";"));
            }
            write_table(&mut out, "cell_rise", &arc.template, &arc.tables.cell_rise);
            write_table(&mut out, "rise_transition", &arc.template, &arc.tables.rise_transition);
            write_table(&mut out, "cell_fall", &arc.template, &arc.tables.cell_fall);
            write_table(&mut out, "fall_transition", &arc.template, &arc.tables.fall_transition);
            line(&mut out, "      }".to_string());
        }
        line(&mut out, "    }".to_string());
    }

    // ff or latch
    if let Some(storage) = cell.storage.as_ref().filter(|s| s.kind != STATETABLE) {
        write_storage(&mut out, storage);
    }

    line(&mut out, "  }".to_string());
    out
}

pub fn write_library(name: &str, header: &Header, cells: &[String]) -> String {
    let mut out = String::from("/* Generated by cravel from its own ngspice runs; rebuilt by make, not edited. */\n");
    out.push_str(&write_header(name, header));
    for cell in cells {
        out.push_str(cell);
        if !cell.ends_with('\n') {
            out.push('\n');
        }
    }
    out.push_str("}\n");
    out
}

// ----------------------------------------------------------------------------
// Cell reader
// ----------------------------------------------------------------------------

/// Reads back a library written by `write_library`, or bare cell groups
/// written by `write_cell`. In a library every table must name a header
/// template with the delay variables.
pub fn read_cells(text: &str) -> Result<Vec<CellModel>> {
    let source = Source::new(text);
    let top = source.file()?;

    let (cells, header): (Vec<&Statement>, Option<Header>) = match top.as_slice() {
        [library] if library.is_group("library") => {
            let name = library.group_name()?;
            let (cells, rest): (Vec<&Statement>, Vec<&Statement>) =
                library.body().iter().partition(|s| s.is_group("cell"));
            (cells, Some(header_from(name, &rest)?))
        }
        _ => (top.iter().collect(), None),
    };

    let templates = header.as_ref().map(|h| h.templates.as_slice());
    cells
        .into_iter()
        .map(|statement| cell_from(statement, templates))
        .collect()
}

fn cell_from(statement: &Statement, templates: Option<&[Template]>) -> Result<CellModel> {
    if !statement.is_group("cell") {
        fail!(
            "line {}: `{}` is not a cell group",
            statement.line,
            statement.name
        );
    }
    let name = statement.group_name()?;
    let owner = format!("cell `{name}`");

    let mut area = None;
    let mut supplies = Vec::new();
    let mut pins = Vec::new();
    let mut arcs = Vec::new();
    let mut storage: Option<Storage> = None;
    let mut extras = Attributes::new(owner.clone());

    for item in statement.body() {
        let line = item.line;
        match (&item.kind, item.name.as_str()) {
            (Kind::Simple(value), "area") => {
                if area.is_some() {
                    fail!("line {line}: `area` of {owner} is given twice");
                }
                area = Some(number(value, "area", line)?);
            }
            (Kind::Simple(value), _) => extras.add(item, value)?,

            (Kind::Group(..), "pg_pin") => {
                let supply = item.group_name()?;
                let fields = Attributes::strict(
                    format!("pg_pin `{supply}` of {owner}"),
                    item.body(),
                    &["pg_type", "voltage_name"],
                )?;
                let expected = match supply {
                    "VDD" => "primary_power",
                    "VSS" => "primary_ground",
                    _ => fail!("line {line}: pg_pin `{supply}` of {owner} is not VDD or VSS"),
                };
                if fields.text("pg_type")? != expected || fields.text("voltage_name")? != supply {
                    fail!("line {line}: pg_pin `{supply}` of {owner} must be {expected} on voltage `{supply}`");
                }
                if supplies.contains(&supply) {
                    fail!("line {line}: pg_pin `{supply}` of {owner} is given twice");
                }
                supplies.push(supply);
            }

            (Kind::Group(..), "pin") => {
                let (pin, pin_arcs) = pin_from(item, &owner, templates)?;
                if pins.iter().any(|p: &Pin| p.name == pin.name) {
                    fail!("line {line}: pin `{}` of {owner} is given twice", pin.name);
                }
                if let Some(role) = &pin.clock_gate {
                    if let Some(first) = pins.iter().find(|p| p.clock_gate.as_ref() == Some(role)) {
                        fail!(
                            "line {line}: `clock_gate_{role}_pin` of {owner} is given on pin `{}` and pin `{}`",
                            first.name,
                            pin.name
                        );
                    }
                }
                pins.push(pin);
                arcs.extend(pin_arcs);
            }

            (Kind::Group(args, body), "ff" | "latch") => {
                if storage.is_some() {
                    fail!("line {line}: {owner} has a second storage group");
                }
                if args.len() != 2 {
                    fail!(
                        "line {line}: `{}` of {owner} must name two variables",
                        item.name
                    );
                }
                let mut attributes = Vec::new();
                for field in body {
                    match &field.kind {
                        Kind::Simple(value) => attributes.push((field.name.clone(), value.clone())),
                        _ => fail!(
                            "line {}: `{}` is not expected in `{}` of {owner}",
                            field.line,
                            field.name,
                            item.name
                        ),
                    }
                }
                storage = Some(Storage {
                    kind: item.name.clone(),
                    variables: (args[0].clone(), args[1].clone()),
                    attributes,
                });
            }

            (Kind::Group(..), STATETABLE) => {
                if storage.is_some() {
                    fail!("line {line}: {owner} has a second storage group");
                }
                storage = Some(statetable_from(item, &owner)?);
            }

            _ => fail!("line {line}: `{}` is not expected in {owner}", item.name),
        }
    }

    let Some(area) = area else {
        fail!("{owner} has no `area`");
    };
    for supply in ["VDD", "VSS"] {
        if !supplies.contains(&supply) {
            fail!("{owner} has no pg_pin `{supply}`");
        }
    }

    Ok(CellModel {
        name: name.to_string(),
        area,
        pins,
        storage,
        arcs,
        attributes: extras
            .entries
            .iter()
            .map(|(n, v, _)| (n.to_string(), v.to_string()))
            .collect(),
    })
}

fn statetable_from(statement: &Statement, cell: &str) -> Result<Storage> {
    let line = statement.line;
    let owner = format!("statetable at line {line} of {cell}");
    let Some((args, body)) = statement.group() else {
        fail!("line {line}: `{STATETABLE}` of {cell} is not a group");
    };
    if args.len() != 2 {
        fail!("line {line}: `{STATETABLE}` of {cell} must name its inputs and its internal nodes");
    }

    let fields = Attributes::strict(owner.clone(), body, &["table"])?;
    let Some(table) = filled(&fields, "table")? else {
        fail!("line {line}: {owner} has no `table`");
    };

    Ok(Storage {
        kind: STATETABLE.to_string(),
        variables: (args[0].clone(), args[1].clone()),
        attributes: vec![("table".to_string(), table)],
    })
}

// optional text attribute that must not be blank
fn filled(fields: &Attributes, name: &str) -> Result<Option<String>> {
    match fields.get(name) {
        Some((value, line)) if value.trim().is_empty() => {
            fail!("line {line}: `{name}` of {} has no value", fields.owner)
        }
        other => Ok(other.map(|(value, _)| value.to_string())),
    }
}

fn clock_gate_role(attribute: &str) -> Option<&'static str> {
    let role = attribute
        .strip_prefix("clock_gate_")?
        .strip_suffix("_pin")?;
    CLOCK_GATE_ROLES.into_iter().find(|known| *known == role)
}

// attributes a pin of this direction must not carry
fn misplaced(direction: Direction, attribute: &str) -> bool {
    match direction {
        Direction::Input => matches!(
            attribute,
            "internal_node" | "state_function" | "clock_gate_out_pin"
        ),
        Direction::Output => matches!(
            attribute,
            "internal_node"
                | "clock_gate_clock_pin"
                | "clock_gate_enable_pin"
                | "clock_gate_test_pin"
        ),
        Direction::Internal => !matches!(attribute, "direction" | "internal_node"),
    }
}

fn pin_from(
    statement: &Statement,
    cell: &str,
    templates: Option<&[Template]>,
) -> Result<(Pin, Vec<TimingArc>)> {
    let name = statement.group_name()?;
    let owner = format!("pin `{name}` of {cell}");
    let mut fields = Attributes::new(owner.clone());
    let mut timing = Vec::new();
    let allowed = [
        "direction",
        "clock",
        "function",
        "state_function",
        "internal_node",
        "capacitance",
        "rise_capacitance",
        "fall_capacitance",
        "max_capacitance",
        "related_power_pin",
        "related_ground_pin",
    ];

    for item in statement.body() {
        match &item.kind {
            Kind::Simple(value)
                if allowed.contains(&item.name.as_str())
                    || clock_gate_role(&item.name).is_some() =>
            {
                fields.add(item, value)?
            }
            Kind::Group(..) if item.name == "timing" => timing.push(item),
            _ => fail!(
                "line {}: `{}` is not expected in {owner}",
                item.line,
                item.name
            ),
        }
    }

    let direction = match fields.text("direction")? {
        "input" => Direction::Input,
        "output" => Direction::Output,
        "internal" => Direction::Internal,
        other => fail!("{owner} has direction `{other}`, not input, output or internal"),
    };
    for (attribute, _, line) in &fields.entries {
        if misplaced(direction, attribute) {
            fail!(
                "line {line}: `{attribute}` is not expected in {} {owner}",
                direction.name()
            );
        }
    }
    if direction == Direction::Internal {
        if let Some(group) = timing.first() {
            fail!(
                "line {}: `timing` is not expected in internal {owner}",
                group.line
            );
        }
        if fields.get("internal_node").is_none() {
            fail!(
                "line {}: internal {owner} has no `internal_node`",
                statement.line
            );
        }
    }

    let clock = match fields.get("clock") {
        None | Some(("false", _)) => false,
        Some(("true", _)) => true,
        Some((other, line)) => {
            fail!("line {line}: `clock` of {owner} is `{other}`, not true or false")
        }
    };
    let mut clock_gate: Option<String> = None;
    for (attribute, value, line) in &fields.entries {
        let Some(role) = clock_gate_role(attribute) else {
            continue;
        };
        if *value != "true" {
            fail!("line {line}: `{attribute}` of {owner} is `{value}`, not true");
        }
        if let Some(first) = &clock_gate {
            fail!("line {line}: {owner} has both `clock_gate_{first}_pin` and `{attribute}`");
        }
        clock_gate = Some(role.to_string());
    }
    for (attribute, supply) in [("related_power_pin", "VDD"), ("related_ground_pin", "VSS")] {
        if let Some((value, line)) = fields.get(attribute) {
            if value != supply {
                fail!("line {line}: `{attribute}` of {owner} is `{value}`, not {supply}");
            }
        }
    }

    // input capacitance, all three or none
    let total = fields.optional_number("capacitance")?;
    let rise = fields.optional_number("rise_capacitance")?;
    let fall = fields.optional_number("fall_capacitance")?;
    let capacitance = match (total, rise, fall) {
        (None, None, None) => None,
        (Some(total), Some(rise), Some(fall)) => {
            if !close(total, rise.max(fall), 1e-6) {
                fail!("{owner} has capacitance {total}, not the larger of {rise} and {fall}");
            }
            Some((rise, fall))
        }
        _ => fail!("{owner} must give capacitance, rise_capacitance and fall_capacitance together"),
    };

    let arcs = timing
        .into_iter()
        .map(|group| arc_from(group, name, &owner, templates))
        .collect::<Result<Vec<_>>>()?;
    let pin = Pin {
        name: name.to_string(),
        direction,
        clock,
        clock_gate,
        function: fields.get("function").map(|(value, _)| value.to_string()),
        state_function: filled(&fields, "state_function")?,
        internal_node: filled(&fields, "internal_node")?,
        capacitance,
        max_capacitance: fields.optional_number("max_capacitance")?,
    };
    Ok((pin, arcs))
}

fn arc_from(
    statement: &Statement,
    pin: &str,
    owner: &str,
    templates: Option<&[Template]>,
) -> Result<TimingArc> {
    if statement.group().is_some_and(|(args, _)| !args.is_empty()) {
        fail!("line {}: `timing` of {owner} takes no name", statement.line);
    }
    let mut fields = Attributes::new(format!(
        "timing group at line {} of {owner}",
        statement.line
    ));
    let mut tables: Vec<(&str, Table)> = Vec::new();
    let mut template: Option<&str> = None;

    for item in statement.body() {
        match &item.kind {
            Kind::Simple(value)
                if [
                    "related_pin",
                    "timing_sense",
                    "timing_type",
                    "when",
                    "sdf_cond",
                ]
                .contains(&item.name.as_str()) =>
            {
                fields.add(item, value)?
            }
            Kind::Group(..) if TABLE_NAMES.contains(&item.name.as_str()) => {
                if tables.iter().any(|(name, _)| *name == item.name) {
                    fail!(
                        "line {}: `{}` is given twice in {}",
                        item.line,
                        item.name,
                        fields.owner
                    );
                }
                let name = item.group_name()?;
                match template {
                    Some(first) if first != name => fail!(
                        "line {}: `{}` names template `{name}`, and an earlier table of {} names `{first}`",
                        item.line,
                        item.name,
                        fields.owner
                    ),
                    _ => template = Some(name),
                }
                tables.push((&item.name, table_from(item, templates)?));
            }
            _ => fail!(
                "line {}: `{}` is not expected in {}",
                item.line,
                item.name,
                fields.owner
            ),
        }
    }

    let mut take = |name: &str| -> Result<Table> {
        match tables.iter().position(|(key, _)| *key == name) {
            Some(at) => Ok(tables.swap_remove(at).1),
            None => fail!("{} has no `{name}` table", fields.owner),
        }
    };
    let arc_tables = ArcTables {
        cell_rise: take("cell_rise")?,
        cell_fall: take("cell_fall")?,
        rise_transition: take("rise_transition")?,
        fall_transition: take("fall_transition")?,
    };

    let Some(template) = template else {
        fail!("{} names no table template", fields.owner);
    };

    Ok(TimingArc {
        related_pin: fields.text("related_pin")?.to_string(),
        pin: pin.to_string(),
        timing_type: fields.text("timing_type")?.to_string(),
        timing_sense: fields.text("timing_sense")?.to_string(),
        when: filled(&fields, "when")?,
        sdf_cond: filled(&fields, "sdf_cond")?,
        template: template.to_string(),
        tables: arc_tables,
    })
}

fn table_from(statement: &Statement, templates: Option<&[Template]>) -> Result<Table> {
    let line = statement.line;
    let template = statement.group_name()?;
    if let Some(templates) = templates {
        let declared = templates
            .iter()
            .find(|t| t.kind == "lu_table_template" && t.name == template);
        match declared {
            None => fail!("line {line}: template `{template}` is not declared in the header"),
            Some(t) if t.variables != DELAY_VARIABLES => fail!(
                "line {line}: template `{template}` has variables {:?}, not {:?}",
                t.variables,
                DELAY_VARIABLES
            ),
            Some(_) => {}
        }
    }

    let mut index_1 = None;
    let mut index_2 = None;
    let mut values = None;
    for item in statement.body() {
        let slot = match (&item.kind, item.name.as_str()) {
            (Kind::Complex(_), "index_1") => &mut index_1,
            (Kind::Complex(_), "index_2") => &mut index_2,
            (Kind::Complex(_), "values") => &mut values,
            _ => fail!(
                "line {}: `{}` is not expected in `{}`",
                item.line,
                item.name,
                statement.name
            ),
        };
        if slot.is_some() {
            fail!(
                "line {}: `{}` is given twice in `{}`",
                item.line,
                item.name,
                statement.name
            );
        }
        *slot = Some(item);
    }

    let (Some(index_1), Some(index_2), Some(values_statement)) = (index_1, index_2, values) else {
        fail!(
            "line {line}: `{}` must give index_1, index_2 and values",
            statement.name
        );
    };
    let index_1 = index_list(index_1)?;
    let index_2 = index_list(index_2)?;

    let Kind::Complex(rows) = &values_statement.kind else {
        unreachable!()
    };
    if rows.len() != index_1.len() {
        fail!(
            "line {}: `{}` has {} value rows for {} index_1 entries",
            values_statement.line,
            statement.name,
            rows.len(),
            index_1.len()
        );
    }
    let mut grid = Vec::with_capacity(rows.len());
    for row in rows {
        let parsed = number_list(row, "values", values_statement.line)?;
        if parsed.len() != index_2.len() {
            fail!(
                "line {}: `{}` has a row of {} values for {} index_2 entries",
                values_statement.line,
                statement.name,
                parsed.len(),
                index_2.len()
            );
        }
        grid.push(parsed);
    }

    Ok(Table {
        index_1,
        index_2,
        values: grid,
    })
}

// ----------------------------------------------------------------------------
// Cell list of any library
// ----------------------------------------------------------------------------

/// Storage group names that make a cell sequential
const STORAGE_GROUPS: [&str; 5] = ["ff", "ff_bank", "latch", "latch_bank", "statetable"];

/// Library name, and every cell with the name of its storage group (ff,
/// latch, statetable) where it has one. Reads any Liberty library, the kit's
/// included, whose one top statement is the library group.
pub fn library_cells(text: &str) -> Result<(String, Vec<(String, Option<String>)>)> {
    let source = Source::new(text);
    let top = source.file()?;
    let library = match top.as_slice() {
        [library] if library.is_group("library") => library,
        [] => fail!("no library group"),
        _ => fail!("line {}: the library group must be the one top statement", top[0].line),
    };
    let name = library.group_name()?.to_string();

    let mut cells = Vec::new();
    for cell in library.body().iter().filter(|s| s.is_group("cell")) {
        let storage = cell
            .body()
            .iter()
            .find(|s| STORAGE_GROUPS.iter().any(|g| s.is_group(g)))
            .map(|s| s.name.clone());
        cells.push((cell.group_name()?.to_string(), storage));
    }
    if cells.is_empty() {
        fail!("library `{name}` has no cell");
    }
    Ok((name, cells))
}

// ----------------------------------------------------------------------------
// Header check
// ----------------------------------------------------------------------------

fn close(a: f64, b: f64, relative: f64) -> bool {
    a == b || (a - b).abs() <= relative * a.abs().max(b.abs())
}

fn same(a: f64, b: f64) -> bool {
    close(a, b, 1e-12)
}

fn differs(field: &str, platform: impl std::fmt::Debug, written: impl std::fmt::Debug) -> Error {
    Error(format!(
        "header field `{field}` differs (platform {platform:?}, written {written:?})"
    ))
}

fn paired<'a, T>(
    what: &str,
    platform: &'a [T],
    written: &'a [T],
    key: impl Fn(&T) -> String,
) -> Result<Vec<(&'a T, &'a T)>> {
    let mut pairs = Vec::new();
    for entry in platform {
        match written.iter().find(|w| key(w) == key(entry)) {
            Some(other) => pairs.push((entry, other)),
            None => fail!(
                "{what} `{}` of the platform header is missing from the written header",
                key(entry)
            ),
        }
    }
    if let Some(extra) = written
        .iter()
        .find(|w| !platform.iter().any(|p| key(p) == key(w)))
    {
        fail!(
            "{what} `{}` of the written header is not in the platform header",
            key(extra)
        );
    }
    Ok(pairs)
}

/// Names the first header field that differs
pub fn header_matches(platform: &Header, written: &Header) -> Result<()> {
    if platform.delay_model != written.delay_model {
        return Err(differs(
            "delay_model",
            &platform.delay_model,
            &written.delay_model,
        ));
    }

    for ((name, p), (_, w)) in platform.units().into_iter().zip(written.units()) {
        if !same(p.0, w.0) || p.1 != w.1 {
            return Err(differs(name, unit_text(p), unit_text(w)));
        }
    }

    for (p, w) in paired(
        "voltage_map",
        &platform.voltage_map,
        &written.voltage_map,
        |v| v.0.clone(),
    )? {
        if !same(p.1, w.1) {
            return Err(differs(&format!("voltage_map {}", p.0), p.1, w.1));
        }
    }

    for ((name, p), (_, w)) in platform.scalars().into_iter().zip(written.scalars()) {
        if !same(p, w) {
            return Err(differs(name, p, w));
        }
    }

    for (p, w) in paired(
        "default attribute",
        &platform.defaults,
        &written.defaults,
        |v| v.0.clone(),
    )? {
        let equal = match (p.1.parse::<f64>(), w.1.parse::<f64>()) {
            (Ok(a), Ok(b)) => same(a, b),
            _ => p.1 == w.1,
        };
        if !equal {
            return Err(differs(&p.0, &p.1, &w.1));
        }
    }
    if platform.in_place_swap_mode != written.in_place_swap_mode {
        return Err(differs(
            "in_place_swap_mode",
            &platform.in_place_swap_mode,
            &written.in_place_swap_mode,
        ));
    }

    // operating conditions
    let conditions = paired(
        "operating_conditions",
        &platform.operating_conditions,
        &written.operating_conditions,
        |c| c.name.clone(),
    )?;
    for (p, w) in conditions {
        let fields = [
            ("process", p.process, w.process),
            ("temperature", p.temperature, w.temperature),
            ("voltage", p.voltage, w.voltage),
        ];
        for (field, a, b) in fields {
            if !same(a, b) {
                return Err(differs(
                    &format!("operating_conditions {} {field}", p.name),
                    a,
                    b,
                ));
            }
        }
    }
    if platform.default_operating_conditions != written.default_operating_conditions {
        return Err(differs(
            "default_operating_conditions",
            &platform.default_operating_conditions,
            &written.default_operating_conditions,
        ));
    }

    // templates
    for (p, w) in paired("template", &platform.templates, &written.templates, |t| {
        format!("{} {}", t.kind, t.name)
    })? {
        if p.variables != w.variables {
            return Err(differs(
                &format!("{} {} variables", p.kind, p.name),
                &p.variables,
                &w.variables,
            ));
        }
        if p.indices.len() != w.indices.len() {
            return Err(differs(
                &format!("{} {} index count", p.kind, p.name),
                p.indices.len(),
                w.indices.len(),
            ));
        }
        for (n, (a, b)) in p.indices.iter().zip(&w.indices).enumerate() {
            if a.len() != b.len() || a.iter().zip(b).any(|(x, y)| !same(*x, *y)) {
                return Err(differs(
                    &format!("{} {} index_{}", p.kind, p.name, n + 1),
                    a,
                    b,
                ));
            }
        }
    }

    // signal levels
    for (kind, names, p_list, w_list) in [
        (
            "input_voltage",
            &INPUT_LEVELS,
            &platform.input_voltage,
            &written.input_voltage,
        ),
        (
            "output_voltage",
            &OUTPUT_LEVELS,
            &platform.output_voltage,
            &written.output_voltage,
        ),
    ] {
        for (p, w) in paired(kind, p_list, w_list, |v| v.name.clone())? {
            let pairs = [
                (p.low, w.low),
                (p.high, w.high),
                (p.min, w.min),
                (p.max, w.max),
            ];
            for (name, (a, b)) in names.iter().zip(pairs) {
                if !same(a, b) {
                    return Err(differs(&format!("{kind} {} {name}", p.name), a, b));
                }
            }
        }
    }

    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::Edge;

    const SMALL: &str = include_str!("../tests/cases/liberty/small_header.lib");

    fn platform_lib(threshold: &str) -> String {
        let home = std::env::var("FLOW_HOME")
            .expect("FLOW_HOME must point at the OpenROAD flow directory");
        let path = format!(
            "{home}/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_{threshold}_TT_nldm_220123.lib"
        );
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {path}: {e}"))
    }

    fn small() -> Header {
        read_header(SMALL).unwrap()
    }

    fn edited(from: &str, to: &str) -> Header {
        assert!(SMALL.contains(from), "`{from}` is not in the small header");
        read_header(&SMALL.replacen(from, to, 1)).unwrap()
    }

    fn line_number(text: &str, needle: &str) -> usize {
        text[..text.find(needle).unwrap()].matches('\n').count() + 1
    }

    /// Both orders of the comparison must fail and name `field`.
    fn mismatch_both_ways(base: &Header, other: &Header, field: &str) {
        for (platform, written) in [(base, other), (other, base)] {
            let err = header_matches(platform, written).unwrap_err();
            assert!(err.0.contains(field), "`{err}` does not name `{field}`");
        }
    }

    // ------------------------------------------------------------------------
    // Header
    // ------------------------------------------------------------------------

    #[test]
    fn platform_header_round_trip() {
        for threshold in ["RVT", "LVT", "SLVT"] {
            let platform = read_header(&platform_lib(threshold)).unwrap();
            let delay = platform
                .templates
                .iter()
                .find(|t| t.name == "delay_template_7x7")
                .unwrap();
            assert_eq!(delay.variables, DELAY_VARIABLES);

            let text = write_library("aged", &platform, &[]);
            assert!(!text.contains("driver_waveform"));
            let written = read_header(&text).unwrap();
            header_matches(&platform, &written).unwrap();
            assert_eq!(platform, written);
        }
    }

    #[test]
    fn small_header_fields() {
        let header = small();
        assert_eq!(header.time_unit, (1.0, "ps".to_string()));
        assert_eq!(header.capacitive_load_unit, (1.0, "ff".to_string()));
        assert_eq!(
            header.voltage_map,
            vec![("VDD".to_string(), 0.8), ("VSS".to_string(), 0.0)]
        );
        assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
        assert_eq!(header.default_max_transition, 200.0);
        assert_eq!(
            header.defaults,
            vec![("default_fanout_load".to_string(), "1".to_string())]
        );
        assert_eq!(header.operating_conditions.len(), 2);
        assert_eq!(header.templates.len(), 3);
        assert_eq!(header.templates[0].indices[1], vec![1.5, 6.0, 24.0]);
        assert_eq!(header.input_voltage[0].high, 0.8);
        header_matches(&header, &header).unwrap();
    }

    #[test]
    fn every_scalar_is_written_under_its_own_name() {
        let mut header = small();
        let fields = [
            &mut header.nom_process,
            &mut header.nom_temperature,
            &mut header.nom_voltage,
            &mut header.input_threshold_pct_rise,
            &mut header.input_threshold_pct_fall,
            &mut header.output_threshold_pct_rise,
            &mut header.output_threshold_pct_fall,
            &mut header.slew_lower_threshold_pct_rise,
            &mut header.slew_lower_threshold_pct_fall,
            &mut header.slew_upper_threshold_pct_rise,
            &mut header.slew_upper_threshold_pct_fall,
            &mut header.slew_derate_from_library,
            &mut header.default_max_transition,
        ];
        for (k, field) in fields.into_iter().enumerate() {
            *field = k as f64 + 0.25;
        }
        let back = read_header(&write_library("aged_small", &header, &[])).unwrap();
        assert_eq!(back, header);
    }

    #[test]
    fn changed_time_unit_is_named() {
        mismatch_both_ways(
            &small(),
            &edited("time_unit : \"1ps\"", "time_unit : \"1ns\""),
            "time_unit",
        );
    }

    #[test]
    fn changed_threshold_is_named() {
        let other = edited(
            "slew_upper_threshold_pct_rise : 80",
            "slew_upper_threshold_pct_rise : 70",
        );
        mismatch_both_ways(&small(), &other, "slew_upper_threshold_pct_rise");
    }

    #[test]
    fn changed_template_index_is_named() {
        let other = edited("index_2 (\"1.5, 6, 24\")", "index_2 (\"1.5, 6, 25\")");
        mismatch_both_ways(&small(), &other, "delay_template_3x3 index_2");
    }

    #[test]
    fn dropped_operating_conditions_is_named() {
        let group = "  operating_conditions (slow_0p72v_125c) {\n    process : 1;\n    \
                     temperature : 125;\n    voltage : 0.72;\n  }\n";
        let dropped = edited(group, "");
        assert_eq!(dropped.operating_conditions.len(), 1);

        let err = header_matches(&small(), &dropped).unwrap_err();
        assert!(
            err.0.contains("slow_0p72v_125c") && err.0.contains("missing"),
            "{err}"
        );
        let err = header_matches(&dropped, &small()).unwrap_err();
        assert!(
            err.0.contains("slow_0p72v_125c") && err.0.contains("not in the platform"),
            "{err}"
        );
    }

    #[test]
    fn truncated_header_fails() {
        let platform = platform_lib("RVT");
        let cut = platform
            .find("lu_table_template (delay_template_7x7)")
            .unwrap()
            + 60;
        let err = read_header(&platform[..cut]).unwrap_err();
        assert!(err.0.contains("not closed"), "{err}");

        let cut = SMALL.find("  input_voltage").unwrap();
        let err = read_header(&SMALL[..cut]).unwrap_err();
        assert!(err.0.contains("ends before"), "{err}");
    }

    #[test]
    fn missing_attribute_is_named() {
        let err = read_header(&SMALL.replacen("  nom_voltage : 0.8;\n", "", 1)).unwrap_err();
        assert!(err.0.contains("nom_voltage"), "{err}");

        let err = read_header(&SMALL.replacen(
            "  default_operating_conditions : typical_0p8v_40c;\n",
            "",
            1,
        ))
        .unwrap_err();
        assert!(err.0.contains("default_operating_conditions"), "{err}");
    }

    #[test]
    fn non_numeric_index_fails() {
        let text = SMALL.replacen("index_1 (\"4, 16, 64\")", "index_1 (\"4, sixteen, 64\")", 1);
        let line = line_number(&text, "sixteen");
        let err = read_header(&text).unwrap_err();
        assert!(err.0.contains(&format!("line {line}:")), "{err}");
        assert!(
            err.0.contains("index_1") && err.0.contains("sixteen"),
            "{err}"
        );
    }

    #[test]
    fn unparsable_line_is_named() {
        let text = SMALL.replacen("  nom_voltage : 0.8;", "  nom_voltage 0.8;", 1);
        let line = line_number(&text, "nom_voltage 0.8");
        let err = read_header(&text).unwrap_err();
        assert!(
            err.0.contains(&format!("line {line}:")) && err.0.contains("nom_voltage 0.8"),
            "{err}"
        );

        let text = SMALL.replacen("  nom_process : 1;", "  nom_process : one;", 1);
        let err = read_header(&text).unwrap_err();
        assert!(
            err.0.contains("nom_process") && err.0.contains("one"),
            "{err}"
        );
    }

    #[test]
    fn unknown_library_statement_fails() {
        let text = SMALL.replacen(
            "  nom_process : 1;",
            "  nom_process : 1;\n  nokit_mode : on;",
            1,
        );
        let err = read_header(&text).unwrap_err();
        assert!(err.0.contains("nokit_mode"), "{err}");
    }

    // ------------------------------------------------------------------------
    // Index lines
    // ------------------------------------------------------------------------

    fn doubling(first: f64) -> Vec<f64> {
        (0..7).map(|k| first * f64::powi(2.0, k)).collect()
    }

    fn assert_list(actual: &[f64], expected: &[f64]) {
        assert_eq!(actual.len(), expected.len(), "{actual:?} vs {expected:?}");
        for (a, e) in actual.iter().zip(expected) {
            assert!(
                (a - e).abs() <= 1e-12 * e.abs(),
                "{actual:?} vs {expected:?}"
            );
        }
    }

    #[test]
    fn platform_index_lines() {
        let text = platform_lib("RVT");
        let cases = [
            ("DFFHQNx1_ASAP7_75t_R", "QN", 0.72),
            ("DHLx2_ASAP7_75t_R", "Q", 1.44),
        ];
        for (cell, pin, first_load) in cases {
            for table in TABLE_NAMES {
                let (index_1, index_2) = read_index_lines(&text, cell, pin, "CLK", table).unwrap();
                assert_list(&index_1, &doubling(5.0));
                assert_list(&index_2, &doubling(first_load));
            }
        }
        assert_eq!(doubling(1.44)[6], 92.16);
    }

    #[test]
    fn missing_index_line_parts_are_named() {
        let text = platform_lib("RVT");
        let cell = "DFFHQNx1_ASAP7_75t_R";
        let cases = [
            ("nokit", "QN", "CLK", "cell_rise"),
            (cell, "nokit", "CLK", "cell_rise"),
            (cell, "QN", "nokit", "cell_rise"),
            (cell, "QN", "CLK", "nokit"),
        ];
        for (cell, pin, related, table) in cases {
            let err = read_index_lines(&text, cell, pin, related, table).unwrap_err();
            assert!(err.0.contains("`nokit`"), "{err}");
        }
    }

    // ------------------------------------------------------------------------
    // Cells
    // ------------------------------------------------------------------------

    /// A 3x3 table on the small header grid whose every entry differs.
    fn table(seed: f64) -> Table {
        let grid = Table::filled(&[4.0, 16.0, 64.0], &[1.5, 6.0, 24.0], 0.0);
        grid.map(|i, j, _| {
            let (i, j) = (i as f64, j as f64);
            seed / 3.0 + 2.9173 * i + 0.5772156649 * j * j + 0.01 * i * j * seed
        })
    }

    fn arc(
        related_pin: &str,
        pin: &str,
        timing_type: &str,
        timing_sense: &str,
        seed: f64,
    ) -> TimingArc {
        TimingArc {
            related_pin: related_pin.to_string(),
            pin: pin.to_string(),
            timing_type: timing_type.to_string(),
            timing_sense: timing_sense.to_string(),
            when: None,
            sdf_cond: None,
            template: "delay_template_3x3".to_string(),
            tables: ArcTables {
                cell_rise: table(seed),
                cell_fall: table(seed + 1.1),
                rise_transition: table(seed + 2.3),
                fall_transition: table(seed + 3.7),
            },
        }
    }

    fn pin(name: &str, direction: Direction, clock: bool) -> Pin {
        Pin {
            name: name.to_string(),
            direction,
            clock,
            clock_gate: None,
            function: None,
            state_function: None,
            internal_node: None,
            capacitance: None,
            max_capacitance: None,
        }
    }

    fn models() -> Vec<CellModel> {
        let output = |name: &str, function: &str| Pin {
            function: Some(function.to_string()),
            max_capacitance: Some(24.0),
            ..pin(name, Direction::Output, false)
        };
        let input = |name: &str, clock: bool, rise: f64, fall: f64| Pin {
            capacitance: Some((rise, fall)),
            ..pin(name, Direction::Input, clock)
        };

        let flop = CellModel {
            name: "DFFHQNx1_ASAP7_75t_R".to_string(),
            area: 1.08 * 0.27,
            pins: vec![
                output("QN", "IQN"),
                input("CLK", true, 0.471234567891, 0.4690001),
                input("D", false, 0.5512, 0.5587654321),
            ],
            storage: Some(Storage {
                kind: "ff".to_string(),
                variables: ("IQN".to_string(), "IQNN".to_string()),
                attributes: vec![
                    ("clocked_on".to_string(), "CLK".to_string()),
                    ("next_state".to_string(), "!D".to_string()),
                ],
            }),
            arcs: vec![arc("CLK", "QN", "rising_edge", "non_unate", 11.0)],
            attributes: vec![],
        };

        let latch = CellModel {
            name: "DHLx2_ASAP7_75t_R".to_string(),
            area: 0.864 * 0.27,
            pins: vec![
                output("Q", "IQ"),
                input("CLK", true, 0.47, 0.48),
                input("D", false, 0.56, 0.55),
            ],
            storage: Some(Storage {
                kind: "latch".to_string(),
                variables: ("IQ".to_string(), "IQN".to_string()),
                attributes: vec![
                    ("enable".to_string(), "CLK".to_string()),
                    ("data_in".to_string(), "D".to_string()),
                ],
            }),
            arcs: vec![
                arc("CLK", "Q", "rising_edge", "non_unate", 17.0),
                arc("D", "Q", "combinational", "positive_unate", 23.0),
            ],
            attributes: vec![("cell_footprint".to_string(), "dhl x2".to_string())],
        };

        vec![flop, latch]
    }

    fn assert_close(actual: f64, expected: f64, what: &str) {
        let scale = actual.abs().max(expected.abs());
        assert!(
            (actual - expected).abs() <= 1e-6 * scale,
            "{what}: {actual} vs {expected}"
        );
    }

    fn assert_table(actual: &Table, expected: &Table, what: &str) {
        assert_list_close(&actual.index_1, &expected.index_1, what);
        assert_list_close(&actual.index_2, &expected.index_2, what);
        assert_eq!(actual.values.len(), expected.values.len(), "{what}");
        for (a, e) in actual.values.iter().zip(&expected.values) {
            assert_list_close(a, e, what);
        }
    }

    fn assert_list_close(actual: &[f64], expected: &[f64], what: &str) {
        assert_eq!(actual.len(), expected.len(), "{what}");
        for (a, e) in actual.iter().zip(expected) {
            assert_close(*a, *e, what);
        }
    }

    fn assert_cells(actual: &[CellModel], expected: &[CellModel]) {
        assert_eq!(actual.len(), expected.len());
        for (a, e) in actual.iter().zip(expected) {
            assert_eq!(a.name, e.name);
            assert_close(a.area, e.area, "area");
            assert_eq!(a.storage, e.storage);
            assert_eq!(a.attributes, e.attributes);

            assert_eq!(a.pins.len(), e.pins.len());
            for (p, q) in a.pins.iter().zip(&e.pins) {
                assert_eq!(
                    (&p.name, p.direction, p.clock, &p.function),
                    (&q.name, q.direction, q.clock, &q.function)
                );
                assert_eq!(
                    (&p.clock_gate, &p.state_function, &p.internal_node),
                    (&q.clock_gate, &q.state_function, &q.internal_node)
                );
                assert_eq!(
                    p.capacitance.is_some(),
                    q.capacitance.is_some(),
                    "{}",
                    p.name
                );
                if let (Some(x), Some(y)) = (p.capacitance, q.capacitance) {
                    assert_close(x.0, y.0, "rise_capacitance");
                    assert_close(x.1, y.1, "fall_capacitance");
                }
                assert_eq!(p.max_capacitance.is_some(), q.max_capacitance.is_some());
                if let (Some(x), Some(y)) = (p.max_capacitance, q.max_capacitance) {
                    assert_close(x, y, "max_capacitance");
                }
            }

            assert_eq!(a.arcs.len(), e.arcs.len());
            for (x, y) in a.arcs.iter().zip(&e.arcs) {
                let what = format!("{} {} -> {}", a.name, y.related_pin, y.pin);
                assert_eq!(
                    (&x.related_pin, &x.pin, &x.timing_type, &x.timing_sense),
                    (&y.related_pin, &y.pin, &y.timing_type, &y.timing_sense)
                );
                assert_eq!((&x.when, &x.sdf_cond), (&y.when, &y.sdf_cond), "{what}");
                assert_eq!(x.template, y.template, "{what}");
                for edge in Edge::BOTH {
                    assert_table(x.tables.delay(edge), y.tables.delay(edge), &what);
                    assert_table(x.tables.transition(edge), y.tables.transition(edge), &what);
                }
            }
        }
    }

    #[test]
    fn cell_round_trip() {
        let cells = models();
        let corners = &cells[0].arcs[0].tables.cell_rise;
        assert!(corners.get(0, 0) != corners.get(2, 2) && corners.get(0, 2) != corners.get(2, 0));

        let groups: Vec<String> = cells.iter().map(write_cell).collect();
        let text = write_library("aged_small", &small(), &groups);
        assert_cells(&read_cells(&text).unwrap(), &cells);
        assert_cells(&read_cells(&groups.concat()).unwrap(), &cells);

        header_matches(&small(), &read_header(&text).unwrap()).unwrap();
        assert!(text.contains("capacitance : 0.471234568;"));
    }

    #[test]
    fn undeclared_template_fails() {
        let mut cells = models();
        cells[0].arcs[0].template = "delay_template_2x3".to_string();
        let text = write_library("aged_small", &small(), &[write_cell(&cells[0])]);
        let err = read_cells(&text).unwrap_err();
        assert!(err.0.contains("delay_template_2x3"), "{err}");
    }

    /// A table with a gained slew or load keeps the template of the grid,
    /// whose index lines it overrides, so the header stays the platform's.
    #[test]
    fn gained_index_keeps_the_grid_template() {
        let gained_slew = |table: &Table| {
            let mut out = table.clone();
            out.index_1.insert(2, 32.0);
            let row: Vec<f64> = out.values[1].iter().zip(&out.values[2]).map(|(a, b)| 0.4 * a + 0.6 * b + 0.25).collect();
            out.values.insert(2, row);
            out
        };
        let gained_load = |table: &Table| {
            let mut out = table.clone();
            out.index_2.insert(1, 3.0);
            for row in out.values.iter_mut() {
                let value = 0.7 * row[0] + 0.3 * row[1] - 0.125;
                row.insert(1, value);
            }
            out
        };
        for gain in [&gained_slew as &dyn Fn(&Table) -> Table, &gained_load] {
            let mut cells = models();
            let tables = &mut cells[0].arcs[0].tables;
            for table in [&mut tables.cell_rise, &mut tables.cell_fall, &mut tables.rise_transition, &mut tables.fall_transition] {
                *table = gain(table);
            }
            let text = write_library("aged_small", &small(), &[write_cell(&cells[0])]);
            assert_eq!(text.matches("(delay_template_3x3) {").count(), 4 + 1, "{text}");
            assert!(!text.contains("delay_template_4x3") && !text.contains("delay_template_3x4"));
            assert_cells(&read_cells(&text).unwrap(), &cells[..1]);
            header_matches(&small(), &read_header(&text).unwrap()).unwrap();
        }
    }

    #[test]
    fn tables_of_one_arc_naming_two_templates_fail() {
        let text = write_library("aged_small", &small(), &[write_cell(&models()[0])]);
        let mixed = text.replacen("cell_fall (delay_template_3x3)", "cell_fall (constraint_template_3x3)", 1);
        let err = read_cells(&mixed).unwrap_err();
        assert!(err.0.contains("names template `constraint_template_3x3`"), "{err}");
    }

    #[test]
    fn unparsed_cell_content_fails() {
        let text = write_cell(&models()[0]);
        let extra = text.replacen(
            "direction : input;",
            "direction : input;\n      max_transition : 320;",
            1,
        );
        let err = read_cells(&extra).unwrap_err();
        assert!(err.0.contains("max_transition"), "{err}");

        let short = text.replacen("index_2 (\"1.5, 6, 24\");", "index_2 (\"1.5, 6\");", 1);
        let err = read_cells(&short).unwrap_err();
        assert!(err.0.contains("index_2"), "{err}");

        let err = read_cells(&text[..text.find("    pin (D)").unwrap()]).unwrap_err();
        assert!(err.0.contains("not closed"), "{err}");
    }

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // Values exact in nine digits, so the read model compares equal.
    fn short_table(seed: f64) -> Table {
        Table::filled(&[4.0, 16.0, 64.0], &[1.5, 6.0, 24.0], 0.0)
            .map(|i, j, _| seed + 2.5 * i as f64 + 0.75 * j as f64)
    }

    fn gate_arc(when: &str, sdf_cond: &str, seed: f64) -> TimingArc {
        TimingArc {
            when: Some(when.to_string()),
            sdf_cond: Some(sdf_cond.to_string()),
            tables: ArcTables {
                cell_rise: short_table(seed),
                cell_fall: short_table(seed + 1.0),
                rise_transition: short_table(seed + 2.0),
                fall_transition: short_table(seed + 3.0),
            },
            ..arc("CLK", "GCLK", "combinational", "positive_unate", 0.0)
        }
    }

    fn gate() -> CellModel {
        let input = |name: &str, role: &str, rise: f64, fall: f64| Pin {
            clock_gate: Some(role.to_string()),
            capacitance: Some((rise, fall)),
            ..pin(name, Direction::Input, role == "clock")
        };

        CellModel {
            name: "ICGx1_ASAP7_75t_R".to_string(),
            area: 0.405,
            pins: vec![
                Pin {
                    internal_node: Some("IQ".to_string()),
                    ..pin("IQ", Direction::Internal, false)
                },
                Pin {
                    clock_gate: Some("out".to_string()),
                    state_function: Some("CLK & IQ".to_string()),
                    max_capacitance: Some(24.0),
                    ..pin("GCLK", Direction::Output, false)
                },
                input("CLK", "clock", 1.25, 1.5),
                input("ENA", "enable", 0.375, 0.5),
                input("SE", "test", 0.5, 0.4375),
            ],
            storage: Some(Storage {
                kind: STATETABLE.to_string(),
                variables: ("CLK ENA SE".to_string(), "IQ".to_string()),
                attributes: vec![(
                    "table".to_string(),
                    "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N "
                        .to_string(),
                )],
            }),
            arcs: vec![
                gate_arc("(ENA) + (!ENA * SE)", "(ENA) | (~ENA & SE)", 10.0),
                gate_arc("(!ENA * !SE)", "(~ENA & ~SE)", 20.0),
            ],
            attributes: vec![(
                "clock_gating_integrated_cell".to_string(),
                "latch_posedge_precontrol".to_string(),
            )],
        }
    }

    fn gate_text() -> String {
        write_cell(&gate())
    }

    /// Reading `from` replaced by `to` must fail at the last line of `to`
    /// and name `attribute`.
    fn garbled_fails(from: &str, to: &str, attribute: &str) {
        let text = gate_text();
        assert!(text.contains(from), "`{from}` is not in the written gate");
        let line = line_number(&text, from) + to.matches('\n').count();
        let text = text.replacen(from, to, 1);
        let err = read_cells(&text).unwrap_err();
        assert!(
            err.0.contains(&format!("line {line}:")) && err.0.contains(attribute),
            "`{err}` does not name line {line} and `{attribute}`"
        );
    }

    #[test]
    fn gate_round_trip() {
        let cell = gate();
        let group = write_cell(&cell);
        let text = write_library("aged_small", &small(), std::slice::from_ref(&group));
        assert_eq!(read_cells(&text).unwrap(), vec![cell.clone()]);
        assert_eq!(read_cells(&group).unwrap(), vec![cell.clone()]);

        let mut cells = models();
        cells.insert(1, cell);
        let groups: Vec<String> = cells.iter().map(write_cell).collect();
        let text = write_library("aged_small", &small(), &groups);
        let back = read_cells(&text).unwrap();
        assert_cells(&back, &cells);
        assert_eq!(back[1], cells[1]);
    }

    #[test]
    fn gate_form() {
        let text = gate_text();
        let expected = [
            "    area : 0.405;\n    clock_gating_integrated_cell : latch_posedge_precontrol;\n",
            "    statetable (\"CLK ENA SE\", \"IQ\") {\n      table : \"L L L : - : L , L L H",
            "    pin (IQ) {\n      direction : internal;\n      internal_node : \"IQ\";\n    }\n",
            "      clock_gate_out_pin : true;\n      state_function : \"CLK & IQ\";\n",
            "      clock : true;\n      clock_gate_clock_pin : true;\n",
            "        timing_type : combinational;\n        when : \"(ENA) + (!ENA * SE)\";\n        \
             sdf_cond : \"(ENA) | (~ENA & SE)\";\n",
        ];
        for part in expected {
            assert!(text.contains(part), "`{part}` is not in\n{text}");
        }
        assert!(text.find("statetable").unwrap() < text.find("pin (IQ)").unwrap());
    }

    #[test]
    fn storage_groups_keep_their_form() {
        let cells = models();
        let flop = write_cell(&cells[0]);
        assert!(flop.ends_with(
            "    }\n    ff (IQN,IQNN) {\n      clocked_on : \"CLK\";\n      next_state : \"!D\";\n    }\n  }\n"
        ));
        let latch = write_cell(&cells[1]);
        assert!(latch.ends_with(
            "    }\n    latch (IQ,IQN) {\n      enable : \"CLK\";\n      data_in : \"D\";\n    }\n  }\n"
        ));
    }

    #[test]
    fn garbled_clock_gate_fails() {
        let enable = "      clock_gate_enable_pin : true;";
        garbled_fails(
            enable,
            "      clock_gate_enable_pin : yes;",
            "clock_gate_enable_pin",
        );
        garbled_fails(
            enable,
            "      clock_gate_enable_pin : false;",
            "clock_gate_enable_pin",
        );
        garbled_fails(
            enable,
            "      clock_gate_out_pin : true;",
            "clock_gate_out_pin",
        );
        garbled_fails(
            enable,
            "      clock_gate_scan_pin : true;",
            "clock_gate_scan_pin",
        );
        garbled_fails(
            enable,
            "      clock_gate_enable_pin : true;\n      clock_gate_test_pin : true;",
            "clock_gate_test_pin",
        );

        let mut twice = gate();
        twice.pins[4].clock_gate = Some("enable".to_string());
        let text = write_cell(&twice);
        let line = line_number(&text, "pin (SE)");
        let err = read_cells(&text).unwrap_err();
        assert!(
            err.0.contains(&format!("line {line}:")) && err.0.contains("clock_gate_enable_pin"),
            "{err}"
        );
    }

    #[test]
    fn garbled_statetable_fails() {
        let table = "      table : \"L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N \";";
        let text = gate_text().replacen(&format!("{table}\n"), "", 1);
        let line = line_number(&text, "statetable (");
        let err = read_cells(&text).unwrap_err();
        assert!(
            err.0.contains(&format!("line {line}:")) && err.0.contains("`table`"),
            "{err}"
        );

        garbled_fails(table, "      table : \"\";", "table");
        garbled_fails(table, "      tables : \"L - : - : N\";", "tables");
        garbled_fails(
            "statetable (\"CLK ENA SE\", \"IQ\")",
            "statetable (\"CLK ENA SE\")",
            "statetable",
        );

        let flop = "    ff (IQN,IQNN) {\n      clocked_on : \"CLK\";\n    }\n";
        let text = gate_text().replacen("    pin (IQ) {", &format!("{flop}    pin (IQ) {{"), 1);
        let line = line_number(&text, "ff (IQN,IQNN)");
        let err = read_cells(&text).unwrap_err();
        assert!(
            err.0.contains(&format!("line {line}:")) && err.0.contains("second storage group"),
            "{err}"
        );
    }

    #[test]
    fn garbled_internal_pin_fails() {
        let node = "      internal_node : \"IQ\";";
        garbled_fails(
            node,
            "      internal_node : \"IQ\";\n      capacitance : 0.5;",
            "capacitance",
        );
        garbled_fails(
            node,
            "      internal_node : \"IQ\";\n      max_transition : 320;",
            "max_transition",
        );
        garbled_fails(
            node,
            "      internal_node : \"IQ\";\n      related_power_pin : VDD;",
            "related_power_pin",
        );
        garbled_fails(node, "      internal_node : \"\";", "internal_node");
        garbled_fails(
            "      state_function : \"CLK & IQ\";",
            "      internal_node : \"IQ\";",
            "internal_node",
        );

        let text = gate_text().replacen(&format!("{node}\n"), "", 1);
        let line = line_number(&text, "pin (IQ)");
        let err = read_cells(&text).unwrap_err();
        assert!(
            err.0.contains(&format!("line {line}:")) && err.0.contains("internal_node"),
            "{err}"
        );
    }

    #[test]
    fn garbled_condition_fails() {
        let when = "        when : \"(!ENA * !SE)\";";
        garbled_fails(when, "        when : \"\";", "when");
        garbled_fails(when, "        when : ;", "when");
        garbled_fails(
            when,
            "        when : \"(!ENA * !SE)\";\n        when : \"(ENA)\";",
            "when",
        );
        garbled_fails(
            "        sdf_cond : \"(~ENA & ~SE)\";",
            "        sdf_cond : \"\";",
            "sdf_cond",
        );
        garbled_fails(
            when,
            "        when : \"(!ENA * !SE)\";\n        sdf_edges : both_edges;",
            "sdf_edges",
        );
    }

    #[test]
    fn library_cells_name_their_storage() {
        let text = "library (kit) {\n  time_unit : \"1ps\";\n  cell (INVx1) {\n    pin (A) { direction : input; }\n  }\n  cell (DFF) {\n    ff (IQ,IQN) { clocked_on : \"CLK\"; next_state : \"D\"; }\n  }\n  cell (ICG) {\n    statetable (\"CLK ENA\", \"IQ\") { table : \"L L : - : L\"; }\n  }\n}\n";
        let (name, cells) = library_cells(text).unwrap();
        assert_eq!(name, "kit");
        assert_eq!(
            cells,
            vec![
                ("INVx1".to_string(), None),
                ("DFF".to_string(), Some("ff".to_string())),
                ("ICG".to_string(), Some("statetable".to_string())),
            ]
        );
    }

    #[test]
    fn library_cells_refuse_a_file_without_cells() {
        assert!(library_cells("").is_err());
        assert!(library_cells("library (empty) {\n  time_unit : \"1ps\";\n}\n").is_err());
        assert!(library_cells("cell (A) {\n}\n").is_err());
    }

    #[test]
    fn nine_significant_digits() {
        assert_eq!(rounded(1.0 / 3.0), "0.333333333");
        assert_eq!(rounded(46.08), "46.08");
        assert_eq!(rounded(-0.0), "0");
        assert_eq!(rounded(123456789012.0), "123456789000");
    }
}
