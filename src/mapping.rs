// ----------------------------------------------------------------------------
// mapping.rs : counter mapped to a written library
// ----------------------------------------------------------------------------

use std::fmt::Write as _;

use crate::fail;
use crate::model::{Error, Result};

pub const YOSYS_END: &str = "map.tcl: end";
pub const STA_END: &str = "mapped.tcl: end";

// ----------------------------------------------------------------------------
// Netlist reader
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Number(String),
    Text(String),
    Symbol(char),
}

struct Lexer {
    chars: Vec<char>,
    at: usize,
    line: usize,
}

impl Lexer {
    fn new(text: &str) -> Lexer {
        Lexer { chars: text.chars().collect(), at: 0, line: 1 }
    }

    fn peek(&self, ahead: usize) -> Option<char> {
        self.chars.get(self.at + ahead).copied()
    }

    fn bump(&mut self) -> Option<char> {
        let c = self.peek(0)?;
        self.at += 1;
        if c == '\n' {
            self.line += 1;
        }
        Some(c)
    }

    fn take_while(&mut self, keep: impl Fn(char) -> bool) -> String {
        let mut taken = String::new();
        while let Some(c) = self.peek(0).filter(|&c| keep(c)) {
            taken.push(c);
            self.bump();
        }
        taken
    }

    /// Every token with the line it starts on
    fn tokens(mut self) -> Result<Vec<(Token, usize)>> {
        let mut tokens = Vec::new();
        while let Some(c) = self.peek(0) {
            let line = self.line;
            if c.is_whitespace() {
                self.bump();
            } else if c == '/' && self.peek(1) == Some('/') {
                self.take_while(|c| c != '\n');
            } else if c == '/' && self.peek(1) == Some('*') {
                self.bump();
                self.bump();
                loop {
                    match self.bump() {
                        Some('*') if self.peek(0) == Some('/') => {
                            self.bump();
                            break;
                        }
                        Some(_) => {}
                        None => fail!("line {line}: comment is not closed"),
                    }
                }
            } else if c == '\\' {
                // escaped identifier, ended by white space
                self.bump();
                let word = self.take_while(|c| !c.is_whitespace());
                if word.is_empty() {
                    fail!("line {line}: empty escaped identifier");
                }
                tokens.push((Token::Word(word), line));
            } else if c.is_ascii_alphabetic() || c == '_' || c == '$' {
                tokens.push((Token::Word(self.take_while(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$')), line));
            } else if c.is_ascii_digit() || c == '\'' {
                let mut number = self.take_while(|c| c.is_ascii_digit());
                if self.peek(0) == Some('\'') {
                    self.bump();
                    number.push('\'');
                    number.push_str(&self.take_while(|c| c.is_ascii_alphanumeric() || c == '_' || c == '?'));
                }
                tokens.push((Token::Number(number), line));
            } else if c == '"' {
                self.bump();
                let text = self.take_while(|c| c != '"' && c != '\n');
                if self.bump() != Some('"') {
                    fail!("line {line}: string is not closed");
                }
                tokens.push((Token::Text(text), line));
            } else {
                self.bump();
                tokens.push((Token::Symbol(c), line));
            }
        }
        Ok(tokens)
    }
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map(|t| t.1).unwrap_or(1)
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|t| &t.0)
    }

    fn next(&mut self) -> Result<Token> {
        match self.tokens.get(self.at) {
            Some((token, _)) => {
                self.at += 1;
                Ok(token.clone())
            }
            None => fail!("line {}: netlist ends inside a statement", self.line()),
        }
    }

    fn word(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Token::Word(word) => Ok(word),
            other => fail!("line {line}: expected a name, found {}", shown(&other)),
        }
    }

    fn symbol(&mut self, wanted: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Symbol(c) if c == wanted => Ok(()),
            other => fail!("line {line}: expected `{wanted}`, found {}", shown(&other)),
        }
    }

    fn at_symbol(&self, wanted: char) -> bool {
        self.peek() == Some(&Token::Symbol(wanted))
    }

    /// Tokens up to `;`, which may hold names, numbers, bit selects and
    /// concatenations only. An operator is logic that no cell holds.
    fn plain_statement(&mut self, what: &str) -> Result<()> {
        loop {
            let line = self.line();
            match self.next()? {
                Token::Symbol(';') => return Ok(()),
                Token::Word(_) | Token::Number(_) => {}
                Token::Symbol('[' | ']' | ':' | '{' | '}' | ',' | '=') => {}
                other => fail!("line {line}: {what} holds {}, logic left unmapped", shown(&other)),
            }
        }
    }

    /// `( ... )` with nested parentheses, names, numbers, bit selects and
    /// concatenations; strings are allowed in parameters alone.
    fn parenthesised(&mut self, strings: bool) -> Result<()> {
        self.symbol('(')?;
        let mut depth = 1;
        while depth > 0 {
            let line = self.line();
            match self.next()? {
                Token::Symbol('(') => depth += 1,
                Token::Symbol(')') => depth -= 1,
                Token::Word(_) | Token::Number(_) => {}
                Token::Text(_) if strings => {}
                Token::Symbol('.' | '[' | ']' | ':' | '{' | '}' | ',') => {}
                other => fail!("line {line}: connection holds {}, logic left unmapped", shown(&other)),
            }
        }
        Ok(())
    }

    fn module(&mut self, instances: &mut Vec<Instance>) -> Result<()> {
        self.word()?;
        if self.at_symbol('(') {
            self.parenthesised(false)?;
        }
        self.symbol(';')?;
        loop {
            let line = self.line();
            let word = match self.next()? {
                Token::Word(word) => word,
                other => fail!("line {line}: expected a statement, found {}", shown(&other)),
            };
            match word.as_str() {
                "endmodule" => return Ok(()),
                "input" | "output" | "inout" | "wire" => self.plain_statement("a declaration")?,
                "assign" => self.plain_statement("an assignment")?,
                "reg" | "always" | "initial" => {
                    fail!("line {line}: `{word}` describes logic or storage that no library cell holds")
                }
                "module" => fail!("line {line}: module opened inside a module"),
                cell => {
                    if self.at_symbol('#') {
                        self.next()?;
                        self.parenthesised(true)?;
                    }
                    let name = self.word()?;
                    self.parenthesised(false)?;
                    self.symbol(';')?;
                    instances.push(Instance { cell: cell.to_string(), name, line });
                }
            }
        }
    }
}

fn shown(token: &Token) -> String {
    match token {
        Token::Word(w) => format!("`{w}`"),
        Token::Number(n) => format!("`{n}`"),
        Token::Text(t) => format!("\"{t}\""),
        Token::Symbol(c) => format!("`{c}`"),
    }
}

/// Cell instances of a structural netlist as Yosys writes it. Any construct
/// other than declarations, plain assignments and instances fails.
pub fn read_netlist(text: &str) -> Result<Vec<Instance>> {
    let mut parser = Parser { tokens: Lexer::new(text).tokens()?, at: 0 };
    let mut instances = Vec::new();
    let mut modules = 0;
    while parser.peek().is_some() {
        let line = parser.line();
        match parser.next()? {
            Token::Word(w) if w == "module" => {
                parser.module(&mut instances)?;
                modules += 1;
            }
            other => fail!("line {line}: expected `module`, found {}", shown(&other)),
        }
    }
    if modules == 0 {
        fail!("no module in the netlist");
    }
    Ok(instances)
}

// ----------------------------------------------------------------------------
// Libraries
// ----------------------------------------------------------------------------

/// Library name and its cells, each with its storage group if it has one
#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub cells: Vec<(String, Option<String>)>,
}

impl Library {
    pub fn read(text: &str) -> Result<Library> {
        let (name, cells) = crate::liberty::library_cells(text)?;
        Ok(Library { name, cells })
    }

    fn storage(&self, cell: &str) -> Option<Option<&str>> {
        self.cells.iter().find(|(name, _)| name == cell).map(|(_, storage)| storage.as_deref())
    }
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

/// Cells used, per library in the order given with the written library
/// first, and per cell by name.
#[derive(Debug, Clone, PartialEq)]
pub struct Usage {
    pub library: String,
    pub cells: Vec<(String, usize)>,
}

/// Every sequential instance must be a written cell, with at least one
/// flip-flop and one latch, and every instance a cell of a library given.
pub fn check(written: &Library, kit: &[Library], instances: &[Instance]) -> Result<Vec<Usage>> {
    let mut problems = Vec::new();
    for (cell, _) in &written.cells {
        if let Some(other) = kit.iter().find(|k| k.storage(cell).is_some()) {
            problems.push(format!("cell {} is in both {} and {}, so its library is not known", cell, written.name, other.name));
        }
    }

    let mut usage: Vec<Usage> = std::iter::once(written).chain(kit).map(|l| Usage { library: l.name.clone(), cells: Vec::new() }).collect();
    let (mut flops, mut latches) = (0, 0);
    for instance in instances {
        let place = format!("instance {} at line {}", instance.name, instance.line);
        if instance.cell.starts_with('$') {
            problems.push(format!("{place}: internal cell {} is left unmapped", instance.cell));
            continue;
        }
        let found = std::iter::once(written).chain(kit).enumerate().find_map(|(k, l)| l.storage(&instance.cell).map(|s| (k, l, s)));
        let Some((index, library, storage)) = found else {
            problems.push(format!("{place}: cell {} is in none of the libraries given", instance.cell));
            continue;
        };
        match (index, storage) {
            (0, Some("ff" | "ff_bank")) => flops += 1,
            (0, Some("latch" | "latch_bank")) => latches += 1,
            (0, _) | (_, None) => {}
            (_, Some(group)) => {
                problems.push(format!("{place}: sequential cell {} ({}) is from {}, not from the written library {}", instance.cell, group, library.name, written.name));
            }
        }
        let cells = &mut usage[index].cells;
        match cells.iter_mut().find(|(name, _)| *name == instance.cell) {
            Some((_, count)) => *count += 1,
            None => cells.push((instance.cell.clone(), 1)),
        }
    }
    if flops == 0 {
        problems.push(format!("no flip-flop of {} is in the netlist", written.name));
    }
    if latches == 0 {
        problems.push(format!("no latch of {} is in the netlist", written.name));
    }
    if !problems.is_empty() {
        return Err(Error(problems.join("\n")));
    }

    usage.retain(|u| !u.cells.is_empty());
    for u in &mut usage {
        u.cells.sort();
    }
    Ok(usage)
}

/// Cell count table, one row per library and cell
pub fn usage_table(usage: &[Usage]) -> String {
    let library_width = usage.iter().map(|u| u.library.len()).chain([7]).max().unwrap_or(7);
    let cell_width = usage.iter().flat_map(|u| u.cells.iter().map(|(c, _)| c.len())).chain([4]).max().unwrap_or(4);
    let mut text = format!("{:<library_width$}  {:<cell_width$}  count\n", "library", "cell");
    for u in usage {
        for (cell, count) in &u.cells {
            let _ = writeln!(text, "{:<library_width$}  {:<cell_width$}  {:>5}", u.library, cell, count);
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn library(name: &str, cells: &[(&str, Option<&str>)]) -> Library {
        Library {
            name: name.to_string(),
            cells: cells.iter().map(|(c, s)| (c.to_string(), s.map(str::to_string))).collect(),
        }
    }

    fn written() -> Library {
        library("cravel_tt", &[("DFFHQNx1_ASAP7_75t_R", Some("ff")), ("DHLx2_ASAP7_75t_R", Some("latch")), ("ICGx1_ASAP7_75t_R", Some("statetable"))])
    }

    fn kit() -> Vec<Library> {
        vec![
            library("kit_simple", &[("NAND2xp33_ASAP7_75t_R", None), ("NOR3xp33_ASAP7_75t_R", None)]),
            library("kit_invbuf", &[("INVx1_ASAP7_75t_R", None)]),
            library("kit_seq", &[("DFFHQNx2_ASAP7_75t_R", Some("ff"))]),
        ]
    }

    const CLEAN: &str = "/* Generated by Yosys */

module counter(clk, enable, clear, sample, count, sampled);
  input clk;
  wire clk;
  input enable;
  output [3:0] count;
  wire [3:0] count;
  output sampled;
  wire _00_;
  wire _01_;
  INVx1_ASAP7_75t_R _15_ (
    .A(_00_),
    .Y(count[3])
  );
  NAND2xp33_ASAP7_75t_R _20_ (
    .A(enable),
    .B(count[0]),
    .Y(_01_)
  );
  DFFHQNx1_ASAP7_75t_R _30_ (
    .CLK(clk),
    .D(_01_),
    .QN(_00_)
  );
  DHLx2_ASAP7_75t_R _34_ (
    .CLK(sample),
    .D(count[3]),
    .Q(sampled)
  );
  assign count[2:0] = { _01_, 2'h0 };
endmodule
";

    fn checked(netlist: &str) -> Result<Vec<Usage>> {
        check(&written(), &kit(), &read_netlist(netlist)?)
    }

    fn refused(netlist: &str, words: &str) {
        match checked(netlist) {
            Ok(_) => panic!("accepted a netlist that should fail on `{}`", words),
            Err(e) => assert!(e.0.contains(words), "message does not say `{}`: {}", words, e.0),
        }
    }

    #[test]
    fn clean_netlist_passes() {
        let usage = checked(CLEAN).unwrap();
        assert_eq!(usage[0].library, "cravel_tt");
        assert_eq!(usage[0].cells, vec![("DFFHQNx1_ASAP7_75t_R".to_string(), 1), ("DHLx2_ASAP7_75t_R".to_string(), 1)]);
        let table = usage_table(&usage);
        assert!(table.lines().nth(1).unwrap().starts_with("cravel_tt "), "{}", table);
        assert_eq!(table.lines().count(), 5, "{}", table);
    }

    #[test]
    fn left_internal_cell_fails() {
        let netlist = CLEAN.replace("DFFHQNx1_ASAP7_75t_R _30_ (\n    .CLK(clk),\n    .D(_01_),\n    .QN(_00_)", "\\$_DFF_P_  _30_ (\n    .C(clk),\n    .D(_01_),\n    .Q(_00_)");
        refused(&netlist, "internal cell $_DFF_P_ is left unmapped");
        refused(&CLEAN.replace("DHLx2_ASAP7_75t_R _34_", "\\$dlatch #(.WIDTH(32'd1), .EN_POLARITY(1'h1)) _34_"), "internal cell $dlatch");
    }

    #[test]
    fn flop_of_another_library_fails() {
        let netlist = CLEAN.replace("DFFHQNx1_ASAP7_75t_R _30_", "DFFHQNx2_ASAP7_75t_R _30_");
        refused(&netlist, "sequential cell DFFHQNx2_ASAP7_75t_R (ff) is from kit_seq");
        refused(&CLEAN.replace("DFFHQNx1_ASAP7_75t_R _30_", "DFFHQNx3_ASAP7_75t_L _30_"), "is in none of the libraries given");
    }

    #[test]
    fn netlist_without_latch_fails() {
        let netlist = CLEAN.replace("DHLx2_ASAP7_75t_R _34_", "INVx1_ASAP7_75t_R _34_");
        refused(&netlist, "no latch of cravel_tt");
        refused(&CLEAN.replace("DFFHQNx1_ASAP7_75t_R _30_", "NOR3xp33_ASAP7_75t_R _30_"), "no flip-flop of cravel_tt");
    }

    #[test]
    fn logic_left_as_expressions_fails() {
        refused(&CLEAN.replace("assign count[2:0] = { _01_, 2'h0 };", "assign count[2] = _00_ & _01_;"), "logic left unmapped");
        refused(&CLEAN.replace("  wire _00_;", "  reg _00_;"), "`reg`");
        refused(&CLEAN.replace("endmodule", "  always @(posedge clk) _00_ <= _01_;\nendmodule"), "`always`");
        assert!(read_netlist(&CLEAN.replace("endmodule", "")).is_err());
        assert!(read_netlist("").is_err());
    }

    #[test]
    fn cell_in_both_written_and_kit_fails() {
        let mut kit = kit();
        kit[2].cells.push(("DHLx2_ASAP7_75t_R".to_string(), Some("latch".to_string())));
        let error = check(&written(), &kit, &read_netlist(CLEAN).unwrap()).unwrap_err();
        assert!(error.0.contains("DHLx2_ASAP7_75t_R is in both cravel_tt and kit_seq"), "{}", error.0);
    }

    #[test]
    fn unequal_counts_read_back_in_both_orders() {
        let extra = "  INVx1_ASAP7_75t_R _40_ (.A(_00_), .Y(_01_));\n  INVx1_ASAP7_75t_R _41_ (.A(_00_), .Y(_01_));\nendmodule";
        let more_inverters = CLEAN.replace("endmodule", extra);
        let extra = "  NAND2xp33_ASAP7_75t_R _40_ (.A(_00_), .B(_00_), .Y(_01_));\n  NAND2xp33_ASAP7_75t_R _41_ (.A(_00_), .B(_00_), .Y(_01_));\nendmodule";
        let more_nands = CLEAN.replace("endmodule", extra);
        let counts = |netlist: &str| -> Vec<(String, Vec<(String, usize)>)> {
            checked(netlist).unwrap().into_iter().map(|u| (u.library, u.cells)).collect()
        };
        let first = counts(&more_inverters);
        let second = counts(&more_nands);
        assert_eq!(first[1], ("kit_simple".to_string(), vec![("NAND2xp33_ASAP7_75t_R".to_string(), 1)]));
        assert_eq!(first[2], ("kit_invbuf".to_string(), vec![("INVx1_ASAP7_75t_R".to_string(), 3)]));
        assert_eq!(second[1], ("kit_simple".to_string(), vec![("NAND2xp33_ASAP7_75t_R".to_string(), 3)]));
        assert_eq!(second[2], ("kit_invbuf".to_string(), vec![("INVx1_ASAP7_75t_R".to_string(), 1)]));

        // instances in reverse order give the same table
        let mut instances = read_netlist(&more_inverters).unwrap();
        instances.reverse();
        assert_eq!(check(&written(), &kit(), &instances).unwrap(), checked(&more_inverters).unwrap());
    }

    #[test]
    fn escaped_names_read_back() {
        let netlist = "module counter(a, y);\n  input a;\n  output y;\n  \\DFFHQNx1_ASAP7_75t_R  \\count_reg[0]  (.CLK(a), .D(a), .QN(y));\n  DHLx2_ASAP7_75t_R \\sample;latch  (.CLK(a), .D(a), .Q(y));\nendmodule\n";
        let instances = read_netlist(netlist).unwrap();
        assert_eq!(instances[0].cell, "DFFHQNx1_ASAP7_75t_R");
        assert_eq!(instances[0].name, "count_reg[0]");
        assert_eq!(instances[1].name, "sample;latch");
        assert_eq!(instances[1].line, 5);
    }
}
