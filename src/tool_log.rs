// ----------------------------------------------------------------------------
// tool_log.rs : warnings and errors in Yosys and OpenSTA logs
// ----------------------------------------------------------------------------

use crate::fail;
use crate::model::Result;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Tool {
    Yosys,
    Sta,
}

impl Tool {
    pub fn name(self) -> &'static str {
        match self {
            Tool::Yosys => "Yosys",
            Tool::Sta => "OpenSTA",
        }
    }
}

/// Every warning and error line of a log, as `line N: text`.
pub fn findings(tool: Tool, text: &str) -> Vec<String> {
    text.lines()
        .enumerate()
        .filter(|(_, line)| match tool {
            Tool::Yosys => yosys_finding(line),
            Tool::Sta => sta_finding(line),
        })
        .map(|(index, line)| format!("line {}: {}", index + 1, line.trim_end()))
        .collect()
}

/// Fails with every finding listed, and when the end line is missing, so a
/// crashed, cut or empty log never passes.
pub fn check_log(tool: Tool, text: &str, end_marker: &str) -> Result<()> {
    if text.trim().is_empty() {
        fail!("{} log is empty", tool.name());
    }
    let mut problems = findings(tool, text);
    if !text.lines().any(|line| line.trim_end() == end_marker) {
        problems.push(format!("the end line `{}` is missing, so the run did not finish", end_marker));
    }
    if !problems.is_empty() {
        fail!("{} log has {} finding(s)\n{}", tool.name(), problems.len(), problems.join("\n"));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Yosys
// ----------------------------------------------------------------------------

// ABC's own lines (`ABC: Warning: ...`) are not counted, because it warns on
// every network without latches and every kit file without an inverter, and
// a failed ABC run still ends in `ERROR:`. Nor is `Suppressed Warning:`, which
// marks a warning that the script expects by exact text and count.
fn yosys_finding(line: &str) -> bool {
    const STARTS: [&str; 4] = ["Warning:", "ERROR:", "WARNING:", "Lexer warning:"];
    if STARTS.iter().any(|start| line.starts_with(start)) {
        return true;
    }
    if let Some(rest) = line.strip_prefix("Warnings:") {
        return !no_warnings(rest);
    }
    located(line, ": Warning:") || located(line, ": ERROR:")
}

/// Summary `Warnings: 0 unique messages, 0 total` is the one clean form.
fn no_warnings(rest: &str) -> bool {
    let words: Vec<&str> = rest.split_whitespace().collect();
    matches!(words.as_slice(), ["0", "unique", "messages,", "0", "total"])
}

/// A message placed in a source file, `file.v:12: Warning: ...`
fn located(line: &str, tag: &str) -> bool {
    match line.find(tag) {
        Some(at) => {
            let place = &line[..at];
            match place.rsplit_once(':') {
                Some((file, number)) => !file.is_empty() && !number.is_empty() && number.bytes().all(|b| b.is_ascii_digit()),
                None => false,
            }
        }
        None => false,
    }
}

// ----------------------------------------------------------------------------
// OpenSTA
// ----------------------------------------------------------------------------

/// `Warning: ...`, `Warning 1212: ...`, `Error: ...` or `Error 1570: ...`
fn sta_finding(line: &str) -> bool {
    ["Warning", "Error"].iter().any(|word| match line.strip_prefix(word) {
        Some(rest) => {
            let rest = match rest.strip_prefix(' ') {
                Some(number) => number.trim_start_matches(|c: char| c.is_ascii_digit()),
                None => rest,
            };
            rest.starts_with(':')
        }
        None => false,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const YOSYS_END: &str = "map.tcl: end";
    const STA_END: &str = "mapped.tcl: end";

    fn yosys_log(middle: &str) -> String {
        format!(
            "1. Executing Liberty frontend.\n{middle}ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\nSuppressed Warning: Latch inferred for signal `\\counter.\\sampled' from process\n{YOSYS_END}\n\nEnd of script.\n"
        )
    }

    fn sta_log(middle: &str) -> String {
        format!("OpenSTA 3.1.0\nThis program comes with ABSOLUTELY NO WARRANTY.\n{middle}{STA_END}\n")
    }

    fn refused(tool: Tool, text: &str, end: &str, words: &str) {
        match check_log(tool, text, end) {
            Ok(()) => panic!("accepted a log that should fail on `{}`:\n{}", words, text),
            Err(e) => assert!(e.0.contains(words), "message does not say `{}`: {}", words, e.0),
        }
    }

    #[test]
    fn clean_logs_pass() {
        check_log(Tool::Yosys, &yosys_log(""), YOSYS_END).unwrap();
        check_log(Tool::Yosys, &yosys_log("Warnings: 0 unique messages, 0 total\n"), YOSYS_END).unwrap();
        check_log(Tool::Sta, &sta_log(""), STA_END).unwrap();
    }

    #[test]
    fn one_warning_fails_and_is_named() {
        let warning = "Warning: Resizing cell port counter._30_.QN from 1 bits to 2 bits.";
        refused(Tool::Yosys, &yosys_log(&format!("{warning}\n")), YOSYS_END, warning);
        assert_eq!(findings(Tool::Yosys, &yosys_log(&format!("{warning}\n"))), vec![format!("line 2: {warning}")]);
        refused(Tool::Yosys, &yosys_log("counter.v:12: Warning: Identifier `x' is implicitly declared.\n"), YOSYS_END, "counter.v:12: Warning");

        let warning = "Warning 1212: lib/cravel_tt.lib line 13178, timing group from output port.";
        refused(Tool::Sta, &sta_log(&format!("{warning}\n")), STA_END, warning);
        refused(Tool::Sta, &sta_log("Warning: no clocks defined.\n"), STA_END, "no clocks defined");
    }

    #[test]
    fn error_line_fails() {
        refused(Tool::Yosys, &yosys_log("ERROR: ABC failed with status 6\n"), YOSYS_END, "ABC failed");
        refused(Tool::Yosys, &yosys_log("counter.v:3: ERROR: syntax error, unexpected TOK_ID\n"), YOSYS_END, "syntax error");
        refused(Tool::Sta, &sta_log("Error: cannot read file lib/none.lib.\n"), STA_END, "cannot read file");
        refused(Tool::Sta, &sta_log("Error 1570: counter.v line 5, syntax error.\n"), STA_END, "syntax error");
    }

    #[test]
    fn warning_summary_counts_unless_zero() {
        refused(Tool::Yosys, &yosys_log("Warnings: 1 unique messages, 1 total\n"), YOSYS_END, "Warnings: 1 unique");
        refused(Tool::Yosys, &yosys_log("Warnings: 2 experimental features used (not excluded with -x).\n"), YOSYS_END, "experimental");
    }

    #[test]
    fn missing_end_line_fails() {
        let cut = yosys_log("").replace(YOSYS_END, "");
        refused(Tool::Yosys, &cut, YOSYS_END, "end line `map.tcl: end` is missing");
        refused(Tool::Sta, &sta_log("").replace(STA_END, ""), STA_END, "is missing");
        // a marker quoted inside another line is not the end line
        refused(Tool::Sta, &sta_log("").replace(STA_END, &format!("puts \"{STA_END}\"")), STA_END, "is missing");
    }

    #[test]
    fn empty_log_fails() {
        refused(Tool::Yosys, "", YOSYS_END, "empty");
        refused(Tool::Sta, "\n  \n", STA_END, "empty");
    }

    #[test]
    fn words_alone_are_not_findings() {
        let text = "Warnings are listed below.\nErrors: none\nNo warning here\nWarning1212: not the form\n";
        assert!(findings(Tool::Sta, text).is_empty(), "{:?}", findings(Tool::Sta, text));
        let text = "Added regex 'Latch inferred' to expected log messages list.\nlist: 3: Warning\n";
        assert!(findings(Tool::Yosys, text).is_empty(), "{:?}", findings(Tool::Yosys, text));
    }
}
