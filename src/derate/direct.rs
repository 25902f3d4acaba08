//! The direct check of each flavour's derate: the arc and table point that set it, run in ngspice on the fresh and
//! the reference netlist, must give the unrounded derate within BOUND_PCT (third review, T3).

use std::collections::BTreeSet;
use std::path::{Component, Path, PathBuf};

use liberty_parse::liberty::Group;
use liberty_parse::Value;
use serde::{Deserialize, Serialize};

use crate::characterise::logic::{self, TruthTable};
use crate::deck::{fill, spice};
use crate::error::{io_error, write_atomic};
use crate::kit::{self, Header};
use crate::liberty::read::{load, parse, text_value};
use crate::liberty::Sense;
use crate::pool::{Counts, Job, Outcome, Pool};
use crate::{fail, Error, Result};

use super::{Derate, Derates, FlavourDerate, Point};

/// Largest difference between the direct ratio and the unrounded derate, in percent of the derate.
pub const BOUND_PCT: f64 = 0.5;

const DECK: &str = include_str!("../../decks/derate_direct.sp");

/// Step cap of every run, in seconds. It is fixed rather than taken from the ramp or the output slew, as the
/// characteriser's caps are, so the two simulations share no step rule.
pub const STEP_CAP: f64 = 0.1e-12;
/// A deck that ngspice stops with a timestep too small is run once more with the step cap divided by this.
/// The fixed cap met such a stop at a ramp corner in a trial deck with two edges.
const RETRY_REFINE: f64 = 2.0;
/// The input ramp starts here, after the operating point.
const START: f64 = 20e-12;
/// Settling time after the ramp: this floor plus SETTLE_DELAYS times the longer of the two table delays.
const SETTLE_FLOOR: f64 = 200e-12;
const SETTLE_DELAYS: f64 = 10.0;
/// The output must be within this share of the supply of its rail at the ramp's start and at the end.
const SETTLED_SHARE: f64 = 0.01;
/// Relative agreement asked of derate.json's point (and of the method comparison's check points) with the
/// libraries' own entries, and of the unrounded derate with the point's ratio. Both were read from the same
/// files, so only a stale or edited file differs.
pub const AGREEMENT: f64 = 1e-6;

pub struct Inputs {
    /// `build/derate/derate.json`
    pub derates: PathBuf,
    /// the build folder, with `netlists/VIEW/CELL.sp`, the ngspice cache and run folders
    pub out: PathBuf,
    pub jobs: usize,
    /// JSON written with each flavour's figures
    pub summary: PathBuf,
    pub quiet: bool,
}

// summary

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Verdict {
    Pass,
    Fail,
    /// the flavour has no derate to check, with the reason derate.json gives
    NoDerate,
}

/// One side state's delays on both netlists.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StateDelays {
    /// levels of the other inputs, such as `A2 & !B`, or `always` for a single-input cell
    pub state: String,
    /// `rise` or `fall`, the related pin's edge
    pub input_edge: String,
    pub fresh_ps: f64,
    pub aged_ps: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Direct {
    pub point: Point,
    pub fresh_netlist: PathBuf,
    pub reference_netlist: PathBuf,
    /// the candidate libraries' entries at the point
    pub fresh_table_ps: f64,
    pub aged_table_ps: f64,
    pub states: Vec<StateDelays>,
    /// the slowest state on each netlist
    pub fresh_ps: f64,
    pub fresh_state: String,
    pub aged_ps: f64,
    pub aged_state: String,
    /// aged_ps / fresh_ps
    pub ratio: f64,
    pub unrounded: f64,
    /// (ratio - unrounded) / unrounded, in percent
    pub difference_pct: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct FlavourDirect {
    pub flavour: String,
    pub verdict: Verdict,
    /// why the verdict is fail or no_derate
    pub reasons: Vec<String>,
    pub direct: Option<Direct>,
}

/// What `ubage derate-direct` writes to `build/derate/direct.json`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Summary {
    pub derates: PathBuf,
    /// the commit that derate.json names
    pub commit: String,
    pub fresh: String,
    pub reference: String,
    pub bound_pct: f64,
    pub step_cap_ps: f64,
    pub flavours: Vec<FlavourDirect>,
    pub ngspice_runs: usize,
    pub cached_runs: usize,
    /// runs whose result came from the retry deck with the finer step
    pub retried_runs: usize,
    pub cpu_seconds: f64,
    pub verdict: Verdict,
}

// bound and worst

/// The direct ratio's difference from the unrounded derate in percent, and whether it is within BOUND_PCT.
pub fn compare(ratio: f64, unrounded: f64) -> Result<(f64, bool)> {
    if !(ratio.is_finite() && ratio > 0.0) {
        fail!("direct ratio {ratio} is not a positive number");
    }
    if !(unrounded.is_finite() && unrounded > 0.0) {
        fail!("unrounded derate {unrounded} is not a positive number");
    }
    let difference = (ratio - unrounded) / unrounded * 100.0;
    Ok((difference, difference.abs() <= BOUND_PCT))
}

/// The slowest of one netlist's side states, as (state, delay).
pub fn slowest(delays: &[(String, f64)]) -> Result<(String, f64)> {
    let mut worst: Option<&(String, f64)> = None;
    for entry in delays {
        if !entry.1.is_finite() {
            fail!("side state {}: delay {} is not a number", entry.0, entry.1);
        }
        if worst.is_none_or(|best| entry.1 > best.1) {
            worst = Some(entry);
        }
    }
    match worst {
        Some(entry) => Ok(entry.clone()),
        None => fail!("no side state was run"),
    }
}

// Boolean functions

/// A Liberty `function` or `when`, over the cell's inputs by index.
#[derive(Debug, Clone, PartialEq)]
pub enum Expression {
    Constant(bool),
    Input(usize),
    Not(Box<Expression>),
    And(Vec<Expression>),
    Or(Vec<Expression>),
    Xor(Vec<Expression>),
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> std::result::Result<Vec<Token>, String> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_ascii_alphanumeric() || c == '_' {
            let mut name = String::new();
            while let Some(&c) = chars.peek().filter(|c| c.is_ascii_alphanumeric() || **c == '_') {
                name.push(c);
                chars.next();
            }
            tokens.push(Token::Name(name));
            continue;
        }
        chars.next();
        let token = match c {
            c if c.is_whitespace() => continue,
            '!' => Token::Not,
            '\'' => Token::Prime,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            other => return Err(format!("'{other}' is not a Liberty operator")),
        };
        tokens.push(token);
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: Vec<Token>,
    position: usize,
    inputs: &'a [String],
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    /// Operands joined at one bracket depth. A space between two operands is an AND, as in Liberty.
    fn level(&mut self) -> std::result::Result<Expression, String> {
        let mut operands = vec![self.unary()?];
        let mut operators = Vec::new();
        loop {
            let operator = match self.peek() {
                None | Some(Token::Close) => break,
                Some(Token::And) => Token::And,
                Some(Token::Or) => Token::Or,
                Some(Token::Xor) => Token::Xor,
                Some(Token::Name(_) | Token::Not | Token::Open) => {
                    operators.push(Token::And);
                    operands.push(self.unary()?);
                    continue;
                }
                Some(Token::Prime) => return Err("' follows no operand".into()),
            };
            self.position += 1;
            operators.push(operator);
            operands.push(self.unary()?);
        }

        // ABC and Yosys bind ^ differently against & and |, so a mix without brackets is refused
        let xors = operators.iter().filter(|o| **o == Token::Xor).count();
        if xors > 0 && xors < operators.len() {
            return Err("^ is mixed with & or | without brackets, which tools read differently".into());
        }
        if operands.len() == 1 {
            return Ok(operands.remove(0));
        }
        if xors > 0 {
            return Ok(Expression::Xor(operands));
        }
        let mut sums = Vec::new();
        let mut product = vec![operands.remove(0)];
        for (operator, operand) in operators.into_iter().zip(operands) {
            if operator == Token::Or {
                sums.push(product_of(std::mem::take(&mut product)));
            }
            product.push(operand);
        }
        sums.push(product_of(product));
        Ok(if sums.len() == 1 { sums.remove(0) } else { Expression::Or(sums) })
    }

    fn unary(&mut self) -> std::result::Result<Expression, String> {
        if self.peek() == Some(&Token::Not) {
            self.position += 1;
            return Ok(Expression::Not(Box::new(self.unary()?)));
        }
        let mut operand = self.primary()?;
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            operand = Expression::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn primary(&mut self) -> std::result::Result<Expression, String> {
        let token = self.peek().cloned();
        self.position += 1;
        match token {
            Some(Token::Name(name)) => match name.as_str() {
                "0" => Ok(Expression::Constant(false)),
                "1" => Ok(Expression::Constant(true)),
                _ => match self.inputs.iter().position(|input| *input == name) {
                    Some(index) => Ok(Expression::Input(index)),
                    None => Err(format!("{name} is not an input of the cell")),
                },
            },
            Some(Token::Open) => {
                let inner = self.level()?;
                if self.peek() != Some(&Token::Close) {
                    return Err("a bracket is not closed".into());
                }
                self.position += 1;
                Ok(inner)
            }
            Some(other) => Err(format!("{other:?} where an operand belongs")),
            None => Err("the expression ends where an operand belongs".into()),
        }
    }
}

fn product_of(mut factors: Vec<Expression>) -> Expression {
    if factors.len() == 1 {
        factors.remove(0)
    } else {
        Expression::And(factors)
    }
}

impl Expression {
    /// Parses a Liberty Boolean expression over `inputs`, with ! and ' binding tightest, then &, then |.
    pub fn parse(text: &str, inputs: &[String]) -> Result<Expression> {
        let garbled = |problem: String| Error(format!("expression \"{text}\" does not parse: {problem}"));
        let mut parser = Parser { tokens: tokens(text).map_err(garbled)?, position: 0, inputs };
        let expression = parser.level().map_err(garbled)?;
        if parser.position != parser.tokens.len() {
            return Err(garbled("a closing bracket has no opening one".into()));
        }
        Ok(expression)
    }

    /// The value with input `i` at `levels[i]`.
    pub fn value(&self, levels: &[bool]) -> bool {
        match self {
            Expression::Constant(value) => *value,
            Expression::Input(index) => levels[*index],
            Expression::Not(inner) => !inner.value(levels),
            Expression::And(terms) => terms.iter().all(|t| t.value(levels)),
            Expression::Or(terms) => terms.iter().any(|t| t.value(levels)),
            Expression::Xor(terms) => terms.iter().filter(|t| t.value(levels)).count() % 2 == 1,
        }
    }

    fn uses(&self, index: usize) -> bool {
        match self {
            Expression::Constant(_) => false,
            Expression::Input(input) => *input == index,
            Expression::Not(inner) => inner.uses(index),
            Expression::And(terms) | Expression::Or(terms) | Expression::Xor(terms) => terms.iter().any(|t| t.uses(index)),
        }
    }
}

// side states

/// A side state that a direct run holds, with the related pin's edge in it.
#[derive(Debug, Clone, PartialEq)]
pub struct DriveState {
    pub levels: Vec<(String, bool)>,
    pub input_rising: bool,
}

impl DriveState {
    pub fn name(&self) -> String {
        if self.levels.is_empty() {
            "always".into()
        } else {
            logic::condition(&self.levels)
        }
    }
}

/// Every state of the other inputs in which an edge on `pin` moves the output with the given edge and which
/// the timing group allows: its sense, where it names one, and its `when`.
pub fn side_states(
    function: &str,
    inputs: &[String],
    pin: &str,
    output_rising: bool,
    timing_sense: Option<&str>,
    when: Option<&str>,
) -> Result<Vec<DriveState>> {
    if inputs.len() > 16 {
        fail!("{} inputs are more than a direct run enumerates", inputs.len());
    }
    let Some(pin_index) = inputs.iter().position(|input| input == pin) else {
        fail!("{pin} is not an input of the cell");
    };
    let output = Expression::parse(function, inputs)?;
    let sense = match timing_sense {
        None | Some("non_unate") => None,
        Some("positive_unate") => Some(Sense::PositiveUnate),
        Some("negative_unate") => Some(Sense::NegativeUnate),
        Some(other) => fail!("timing_sense {other} is not positive_unate, negative_unate or non_unate"),
    };
    let condition = match when {
        Some(text) => {
            let condition = Expression::parse(text, inputs)?;
            if condition.uses(pin_index) {
                fail!("when \"{text}\" names the related pin {pin}");
            }
            Some(condition)
        }
        None => None,
    };

    let bits = |vector: usize| -> Vec<bool> { (0..inputs.len()).map(|bit| vector & (1 << bit) != 0).collect() };
    let table = TruthTable {
        inputs: inputs.to_vec(),
        output: String::new(),
        rows: (0..1usize << inputs.len()).map(|vector| output.value(&bits(vector))).collect(),
    };
    let Some(arc) = table.arcs().into_iter().find(|arc| arc.pin == pin) else {
        fail!("function \"{function}\" follows {pin} in no state of the other inputs");
    };
    let mut states = Vec::new();
    for state in arc.states {
        if sense.is_some_and(|sense| sense != state.sense) {
            continue;
        }
        if let Some(condition) = &condition {
            let levels: Vec<bool> = inputs
                .iter()
                .map(|input| state.levels.iter().any(|(name, high)| name == input && *high))
                .collect();
            if !condition.value(&levels) {
                continue;
            }
        }
        let input_rising = (state.sense == Sense::PositiveUnate) == output_rising;
        states.push(DriveState { levels: state.levels, input_rising });
    }
    if states.is_empty() {
        fail!("no state of the other inputs moves the output with {pin} in this timing group");
    }
    Ok(states)
}

// libraries and netlists

/// What a direct run takes from a candidate library for the setting arc.
#[derive(Debug, Clone, PartialEq)]
pub struct LibraryArc {
    pub header: Header,
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,
    /// the table's entry at the point, in ps
    pub table_ps: f64,
}

pub fn read_arc(path: &Path, point: &Point) -> Result<LibraryArc> {
    let header = kit::read_header(path)?;
    let library = parse(path, &load(path)?)?;
    let context = format!("{}: cell {}", path.display(), point.cell);
    let mut cells = library.groups.iter().filter(|g| g.type_ == "cell" && g.name == point.cell);
    let cell = match (cells.next(), cells.next()) {
        (Some(cell), None) => cell,
        (None, _) => fail!("{context}: not in the library"),
        _ => fail!("{context}: defined twice"),
    };

    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in cell.groups.iter().filter(|g| g.type_ == "pin") {
        match pin.simple_attributes.get("direction").and_then(text_value) {
            Some("input") => inputs.push(pin.name.clone()),
            Some("output") => outputs.push(pin),
            _ => fail!("{context}: pin {} is neither input nor output", pin.name),
        }
    }
    let [output] = outputs.as_slice() else {
        fail!("{context}: {} outputs, where one is supported", outputs.len());
    };
    if output.name != point.pin {
        fail!("{context}: the output is {}, and derate.json names {}", output.name, point.pin);
    }
    let Some(function) = output.simple_attributes.get("function").and_then(text_value) else {
        fail!("{context}: output {} has no function", output.name);
    };

    let attribute = |group: &Group, name: &str| group.simple_attributes.get(name).and_then(text_value).map(str::to_string);
    let mut groups = output.groups.iter().filter(|g| {
        g.type_ == "timing"
            && attribute(g, "related_pin").as_deref() == Some(point.related_pin.as_str())
            && attribute(g, "timing_sense") == point.timing_sense
            && attribute(g, "when") == point.when
    });
    let arc = point.text();
    let timing = match (groups.next(), groups.next()) {
        (Some(timing), None) => timing,
        (None, _) => fail!("{}: no timing group of {arc}", path.display()),
        _ => fail!("{}: more than one timing group of {arc}", path.display()),
    };
    let Some(table) = timing.groups.iter().find(|g| g.type_ == point.table) else {
        fail!("{}: no table {} in the timing group of {arc}", path.display(), point.table);
    };
    let template = library.groups.iter().find(|g| g.type_ == "lu_table_template" && g.name == table.name);
    let index = |name: &str| -> Result<Vec<f64>> {
        let values = table.complex_attributes.get(name).or_else(|| template.and_then(|t| t.complex_attributes.get(name)));
        match values.map(Vec::as_slice) {
            Some([Value::FloatGroup(points)]) if points.iter().all(|p| p.is_finite()) => Ok(points.clone()),
            _ => fail!("{}: {name} of {arc} is not a list of numbers", path.display()),
        }
    };
    let (index_1, index_2) = (index("index_1")?, index("index_2")?);
    let find = |points: &[f64], value: f64, what: &str| -> Result<usize> {
        match points.iter().position(|p| (p - value).abs() <= 1e-9 * value.abs().max(1.0)) {
            Some(position) => Ok(position),
            None => fail!("{}: {what} {value} is not a grid point of {arc}", path.display()),
        }
    };
    let row = find(&index_1, point.slew_ps * 1e-12 / header.time_unit, "slew")?;
    let column = find(&index_2, point.load_ff * 1e-15 / header.capacitive_load_unit, "load")?;
    let value = match table.complex_attributes.get("values").and_then(|rows| rows.get(row)) {
        Some(Value::FloatGroup(values)) if values.len() == index_2.len() => values[column],
        _ => fail!("{}: the values of {arc} are not {} rows of {}", path.display(), index_1.len(), index_2.len()),
    };
    if !value.is_finite() {
        fail!("{}: entry {value} of {arc} is not a number", path.display());
    }
    Ok(LibraryArc {
        inputs,
        output: output.name.clone(),
        function: function.to_string(),
        table_ps: value * header_ps(path, &header)?,
        header,
    })
}

/// ps per library time unit.
fn header_ps(path: &Path, header: &Header) -> Result<f64> {
    if !(header.time_unit.is_finite() && header.time_unit > 0.0) {
        fail!("{}: time_unit is not a positive time", path.display());
    }
    Ok(header.time_unit / 1e-12)
}

/// The ports of `cell`'s subcircuit, in order.
pub fn netlist_ports(path: &Path, cell: &str) -> Result<Vec<String>> {
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            fail!("{}: no netlist of {cell}", path.display())
        }
        Err(error) => return Err(io_error(path, error)),
    };
    let mut lines = text.lines();
    while let Some(line) = lines.next() {
        let mut words = line.split_whitespace();
        if !(words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell)) {
            continue;
        }
        let mut ports: Vec<String> = words.map(str::to_string).collect();
        for next in lines.by_ref() {
            match next.trim_start().strip_prefix('+') {
                Some(rest) => ports.extend(rest.split_whitespace().map(str::to_string)),
                None => break,
            }
        }
        if ports.iter().any(|port| port.contains('=')) {
            fail!("{}: subcircuit {cell} has parameters, which a direct run does not set", path.display());
        }
        return Ok(ports);
    }
    fail!("{}: no subcircuit {cell}", path.display())
}

// one run

/// One direct run: a netlist of the cell with its related pin driven by one straight ramp in one side state.
#[derive(Debug, Clone)]
pub struct Run {
    pub cell: String,
    pub view: String,
    /// absolute, because decks run in folders of their own
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub pin: String,
    pub output: String,
    pub state: DriveState,
    pub output_rising: bool,
    pub slew_ps: f64,
    pub load_ff: f64,
    /// time the output gets after the ramp ends, in seconds
    pub settle: f64,
}

const MEASURES: [&str; 3] = ["delay", "before", "after"];

impl Run {
    /// Seconds of the ramp from rail to rail, whose time between the library's slew thresholds is the slew.
    fn ramp(&self, header: &Header) -> f64 {
        let share = if self.state.input_rising {
            header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise
        } else {
            header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall
        } / 100.0;
        self.slew_ps * 1e-12 * header.slew_derate_from_library / share
    }

    fn stop(&self, header: &Header) -> f64 {
        START + self.ramp(header) + self.settle
    }

    pub fn label(&self) -> String {
        format!(
            "{} {} direct {}-{} state {} slew {} load {}",
            self.cell,
            self.view,
            self.pin,
            self.output,
            self.state.name(),
            self.slew_ps,
            self.load_ff
        )
    }

    pub fn job(&self, header: &Header, models: &Path, osdi: &Path) -> Result<Job> {
        Ok(Job {
            label: self.label(),
            deck: self.deck(header, models, STEP_CAP)?,
            includes: vec![models.to_path_buf(), osdi.to_path_buf(), self.netlist.clone()],
            measures: MEASURES.iter().map(|m| m.to_string()).collect(),
            outputs: vec![],
            retry: Some(self.deck(header, models, STEP_CAP / RETRY_REFINE)?),
        })
    }

    pub fn deck(&self, header: &Header, models: &Path, step: f64) -> Result<String> {
        let vdd = header.voltage;
        let edge = |rising: bool| if rising { "rise" } else { "fall" };
        let rail = |high: bool| if high { vdd } else { 0.0 };
        let input_pct = if self.state.input_rising { header.input_threshold_pct_rise } else { header.input_threshold_pct_fall };
        let output_pct = if self.output_rising { header.output_threshold_pct_rise } else { header.output_threshold_pct_fall };
        let ramp = self.ramp(header);
        if !(ramp.is_finite() && ramp > 0.0) {
            fail!("{}: the library's slew thresholds give no input ramp", self.label());
        }
        let stop = self.stop(header);

        let mut nodes = Vec::new();
        for port in &self.ports {
            let known = ["VDD", "VSS"].contains(&port.as_str())
                || *port == self.output
                || *port == self.pin
                || self.state.levels.iter().any(|(name, _)| name == port);
            if !known {
                fail!("{}: netlist port {port} is neither a supply, the output nor an input of the state", self.label());
            }
            nodes.push(port.to_lowercase());
        }
        let sources = self
            .state
            .levels
            .iter()
            .map(|(name, high)| format!("V{name} {} 0 dc {}", name.to_lowercase(), rail(*high)))
            .collect::<Vec<_>>()
            .join("\n");
        let values = [
            ("cell", self.cell.clone()),
            ("view", self.view.clone()),
            ("input_edge", edge(self.state.input_rising).to_string()),
            ("output_edge", edge(self.output_rising).to_string()),
            ("state", self.state.name()),
            ("slew", format!("{}", self.slew_ps)),
            ("load_text", format!("{} fF", self.load_ff)),
            ("temp", format!("{}", header.temperature)),
            ("models", models.display().to_string()),
            ("netlist", self.netlist.display().to_string()),
            ("vdd", format!("{vdd}")),
            ("pin", self.pin.to_lowercase()),
            ("from", format!("{}", rail(!self.state.input_rising))),
            ("to", format!("{}", rail(self.state.input_rising))),
            ("start", spice(START)),
            ("end", spice(START + ramp)),
            ("sources", sources),
            ("ports", nodes.join(" ")),
            ("output", self.output.to_lowercase()),
            ("load", spice(self.load_ff * 1e-15)),
            ("step", spice(step)),
            ("stop", spice(stop)),
            ("input_mid", spice(vdd * input_pct / 100.0)),
            ("output_mid", spice(vdd * output_pct / 100.0)),
            ("last", spice(stop - STEP_CAP)),
        ];
        fill(DECK, &values)
    }

    /// The 50 % delay in ps, after checking that the output started and ended on its rails.
    pub fn delay_ps(&self, header: &Header, outcome: &Outcome) -> Result<f64> {
        let label = self.label();
        let get = |name: &str| -> Result<f64> {
            match outcome.measures.get(name) {
                Some(value) if value.is_finite() => Ok(*value),
                Some(value) => fail!("{label}: measurement {name} is {value}, not a number"),
                None => fail!("{label}: measurement {name} did not come back"),
            }
        };
        let vdd = header.voltage;
        let (first, last) = if self.output_rising { (0.0, vdd) } else { (vdd, 0.0) };
        for (name, rail, at) in [("before", first, START), ("after", last, self.stop(header))] {
            let level = get(name)?;
            if (level - rail).abs() > SETTLED_SHARE * vdd {
                fail!("{label}: the output is at {level:.4} V at {:.1} ps, not at its rail of {rail} V", at / 1e-12);
            }
        }
        let delay = get("delay")?;
        let ramp = self.ramp(header);
        if !(delay > -ramp && delay < ramp + self.settle) {
            fail!("{label}: delay {delay:e} s lies outside the run");
        }
        Ok(delay / 1e-12)
    }
}

/// Seconds the output gets after the ramp, from the longest of a point's delays in ps, passing over any
/// that is not a number.
pub fn settle_time(delays_ps: &[f64]) -> f64 {
    let longest = delays_ps.iter().copied().filter(|d| d.is_finite()).fold(0.0, f64::max);
    SETTLE_FLOOR + SETTLE_DELAYS * longest * 1e-12
}

// the check

/// One flavour's runs, listed in the job list from `first`.
struct Plan {
    flavour: String,
    point: Point,
    unrounded: f64,
    fresh: LibraryArc,
    reference: LibraryArc,
    states: Vec<DriveState>,
    runs: Vec<Run>,
    first: usize,
    /// what makes the flavour fail before any run
    reasons: Vec<String>,
}

enum Entry {
    Planned(Box<Plan>),
    NoDerate(String, String),
}

/// A view that names one folder, so that `netlists/VIEW` stays inside the build.
pub fn folder_name(view: &str) -> bool {
    let mut components = Path::new(view).components();
    matches!((components.next(), components.next()), (Some(Component::Normal(_)), None))
}

pub fn run(inputs: &Inputs) -> Result<()> {
    run_with_ngspice(inputs, Path::new("ngspice"))
}

/// As `run`, with the ngspice executable named explicitly.
pub fn run_with_ngspice(inputs: &Inputs, ngspice: &Path) -> Result<()> {
    // A failed run must not leave an older summary standing
    match std::fs::remove_file(&inputs.summary) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => return Err(io_error(&inputs.summary, error)),
        _ => {}
    }

    let derates = Derates::load(&inputs.derates)?;
    let context = inputs.derates.display().to_string();
    for view in [&derates.range.fresh, &derates.range.reference] {
        if !folder_name(view) {
            fail!("{context}: view {view:?} is not a folder name");
        }
    }
    if derates.range.fresh == derates.range.reference {
        fail!("{context}: the fresh and the reference view are both {}", derates.range.fresh);
    }
    if derates.flavours.is_empty() {
        fail!("{context}: no flavour");
    }
    let (models, osdi) = kit::device_models()?;

    let mut entries = Vec::new();
    let mut jobs = Vec::new();
    let mut seen = BTreeSet::new();
    for flavour in &derates.flavours {
        let name = &flavour.flavour;
        if !seen.insert(name.clone()) {
            fail!("{context}: flavour {name} is listed twice");
        }
        let Some(derate) = &flavour.derate else {
            match &flavour.no_derate {
                Some(reason) if !reason.trim().is_empty() => {
                    entries.push(Entry::NoDerate(name.clone(), reason.clone()));
                    continue;
                }
                _ => fail!("{context}: flavour {name} has neither a derate nor a reason for none"),
            }
        };
        let plan = plan(flavour, derate, &derates, &inputs.out, &models, &osdi, &mut jobs)
            .map_err(|e| Error(format!("{context}: flavour {name}: {e}")))?;
        entries.push(Entry::Planned(Box::new(plan)));
    }
    if !entries.iter().any(|entry| matches!(entry, Entry::Planned(_))) {
        fail!("{context}: no flavour has a derate, so nothing was checked");
    }

    let pool = Pool {
        jobs: inputs.jobs,
        cache: inputs.out.join("cache"),
        runs: inputs.out.join("runs"),
        osdi: osdi.clone(),
        progress: !inputs.quiet,
    };
    let (outcomes, counts) = pool.run_with_ngspice(ngspice, &jobs)?;

    let mut flavours = Vec::new();
    for entry in entries {
        flavours.push(match entry {
            Entry::NoDerate(flavour, reason) => {
                FlavourDirect { flavour, verdict: Verdict::NoDerate, reasons: vec![reason], direct: None }
            }
            Entry::Planned(plan) => evaluate(*plan, &outcomes)?,
        });
    }
    let summary = summarise(&inputs.derates, &derates, flavours, &counts);
    let json = serde_json::to_string_pretty(&summary).map_err(|e| Error(format!("direct summary: {e}")))?;
    write_atomic(&inputs.summary, json.as_bytes())?;

    for flavour in &summary.flavours {
        println!("{}", line(flavour));
    }
    println!(
        "{}: {} ngspice runs ({} from the cache), {:.1} s CPU",
        inputs.summary.display(),
        summary.ngspice_runs,
        summary.cached_runs,
        summary.cpu_seconds
    );
    if summary.verdict == Verdict::Fail {
        let failed: Vec<&str> =
            summary.flavours.iter().filter(|f| f.verdict == Verdict::Fail).map(|f| f.flavour.as_str()).collect();
        fail!("direct check of the derate fails for {}", failed.join(", "));
    }
    Ok(())
}

fn plan(
    entry: &FlavourDerate,
    derate: &Derate,
    derates: &Derates,
    out: &Path,
    models: &Path,
    osdi: &Path,
    jobs: &mut Vec<Job>,
) -> Result<Plan> {
    let (point, unrounded) = (&derate.setting, derate.unrounded);
    let output_rising = match point.table.as_str() {
        "cell_rise" => true,
        "cell_fall" => false,
        other => fail!("table {other} is not cell_rise or cell_fall"),
    };
    if !(point.slew_ps.is_finite() && point.slew_ps > 0.0 && point.load_ff.is_finite() && point.load_ff > 0.0) {
        fail!("{}: slew and load must be positive numbers", point.text());
    }

    let fresh = read_arc(&entry.fresh_library, point)?;
    let reference = read_arc(&entry.reference_library, point)?;
    let plain = |header: &Header| Header { library: String::new(), ..header.clone() };
    if plain(&fresh.header) != plain(&reference.header) {
        fail!(
            "{} and {} differ in units, conditions or thresholds",
            entry.fresh_library.display(),
            entry.reference_library.display()
        );
    }
    if (&fresh.inputs, &fresh.function) != (&reference.inputs, &reference.function) {
        fail!("the two libraries give {} different inputs or functions", point.cell);
    }
    let states = side_states(
        &fresh.function,
        &fresh.inputs,
        &point.related_pin,
        output_rising,
        point.timing_sense.as_deref(),
        point.when.as_deref(),
    )
    .map_err(|e| Error(format!("{}: {e}", point.text())))?;

    let mut reasons = Vec::new();
    for (side, table, given) in [("fresh", fresh.table_ps, point.fresh_ps), ("aged", reference.table_ps, point.aged_ps)] {
        if (table - given).abs() > AGREEMENT * table.abs() || !given.is_finite() {
            reasons.push(format!("the {side} library gives {table} ps at the point, and derate.json {given} ps"));
        }
    }
    if (point.ratio() - unrounded).abs() > AGREEMENT * unrounded.abs() || !unrounded.is_finite() {
        reasons.push(format!("the unrounded derate {unrounded} is not the point's ratio {}", point.ratio()));
    }

    let settle = settle_time(&[fresh.table_ps, reference.table_ps, point.fresh_ps, point.aged_ps]);
    let first = jobs.len();
    let mut runs = Vec::new();
    let mut ports: Option<Vec<String>> = None;
    for view in [&derates.range.fresh, &derates.range.reference] {
        let path = out.join("netlists").join(view).join(format!("{}.sp", point.cell));
        let view_ports = netlist_ports(&path, &point.cell)?;
        if ports.as_ref().is_some_and(|p| *p != view_ports) {
            fail!("{}: the ports of {} differ from the fresh netlist's", path.display(), point.cell);
        }
        let netlist = std::fs::canonicalize(&path).map_err(|e| io_error(&path, e))?;
        for state in &states {
            let run = Run {
                cell: point.cell.clone(),
                view: view.clone(),
                netlist: netlist.clone(),
                ports: view_ports.clone(),
                pin: point.related_pin.clone(),
                output: fresh.output.clone(),
                state: state.clone(),
                output_rising,
                slew_ps: point.slew_ps,
                load_ff: point.load_ff,
                settle,
            };
            jobs.push(run.job(&fresh.header, models, osdi)?);
            runs.push(run);
        }
        ports = Some(view_ports);
    }
    Ok(Plan {
        flavour: entry.flavour.clone(),
        point: point.clone(),
        unrounded,
        fresh,
        reference,
        states,
        runs,
        first,
        reasons,
    })
}

fn evaluate(plan: Plan, outcomes: &[Outcome]) -> Result<FlavourDirect> {
    let count = plan.states.len();
    let mut delays = Vec::new();
    for (index, run) in plan.runs.iter().enumerate() {
        let Some(outcome) = outcomes.get(plan.first + index) else {
            fail!("{}: the pool returned no outcome", run.label());
        };
        delays.push(run.delay_ps(&plan.fresh.header, outcome)?);
    }
    let (fresh_delays, aged_delays) = delays.split_at(count);
    let named = |side: &[f64]| -> Vec<(String, f64)> {
        plan.states.iter().zip(side).map(|(state, delay)| (state.name(), *delay)).collect()
    };
    let (fresh_state, fresh_ps) = slowest(&named(fresh_delays))?;
    let (aged_state, aged_ps) = slowest(&named(aged_delays))?;
    let ratio = aged_ps / fresh_ps;
    let (difference_pct, within) = compare(ratio, plan.unrounded)?;

    let mut reasons = plan.reasons;
    if !within {
        reasons.push(format!(
            "the direct ratio {ratio:.5} differs from the unrounded derate {:.5} by {difference_pct:.3} %, more than {BOUND_PCT} %",
            plan.unrounded
        ));
    }
    let states = plan
        .states
        .iter()
        .zip(fresh_delays.iter().zip(aged_delays))
        .map(|(state, (fresh, aged))| StateDelays {
            state: state.name(),
            input_edge: if state.input_rising { "rise" } else { "fall" }.into(),
            fresh_ps: *fresh,
            aged_ps: *aged,
        })
        .collect();
    let reference_run = &plan.runs[count];
    Ok(FlavourDirect {
        flavour: plan.flavour,
        verdict: if reasons.is_empty() { Verdict::Pass } else { Verdict::Fail },
        reasons,
        direct: Some(Direct {
            point: plan.point,
            fresh_netlist: plan.runs[0].netlist.clone(),
            reference_netlist: reference_run.netlist.clone(),
            fresh_table_ps: plan.fresh.table_ps,
            aged_table_ps: plan.reference.table_ps,
            states,
            fresh_ps,
            fresh_state,
            aged_ps,
            aged_state,
            ratio,
            unrounded: plan.unrounded,
            difference_pct,
        }),
    })
}

fn summarise(path: &Path, derates: &Derates, flavours: Vec<FlavourDirect>, counts: &Counts) -> Summary {
    let verdict = if flavours.iter().any(|f| f.verdict == Verdict::Fail) { Verdict::Fail } else { Verdict::Pass };
    Summary {
        derates: path.to_path_buf(),
        commit: derates.commit.clone(),
        fresh: derates.range.fresh.clone(),
        reference: derates.range.reference.clone(),
        bound_pct: BOUND_PCT,
        step_cap_ps: STEP_CAP / 1e-12,
        flavours,
        ngspice_runs: counts.started,
        cached_runs: counts.cached,
        retried_runs: counts.retried,
        cpu_seconds: counts.cpu_seconds,
        verdict,
    }
}

/// `R: OAI21xp5_ASAP7_75t_R A1-Y cell_rise (160 ps, 0.36 fF): 27.89 ps fresh, 32.75 ps aged, ratio 1.17431
/// against 1.17443 (-0.010 %), pass`
fn line(flavour: &FlavourDirect) -> String {
    let verdict = match flavour.verdict {
        Verdict::Pass => "pass",
        Verdict::Fail => "FAIL",
        Verdict::NoDerate => "no derate",
    };
    let mut text = match &flavour.direct {
        Some(direct) => format!(
            "{}: {}: {:.2} ps fresh, {:.2} ps aged, ratio {:.5} against {:.5} ({:+.3} %), {verdict}",
            flavour.flavour,
            direct.point.text(),
            direct.fresh_ps,
            direct.aged_ps,
            direct.ratio,
            direct.unrounded,
            direct.difference_pct
        ),
        None => format!("{}: {verdict}", flavour.flavour),
    };
    for reason in &flavour.reasons {
        text.push_str(&format!("\n  {reason}"));
    }
    text
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn fixture(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures").join(name)
    }

    /// Rise and fall thresholds differ, so that a swapped edge moves the deck.
    fn header() -> Header {
        Header {
            library: "direct".into(),
            time_unit: 1e-12,
            capacitive_load_unit: 1e-15,
            leakage_power_unit: 1e-12,
            voltage: 0.7,
            temperature: 25.0,
            process: 1.0,
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 40.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 30.0,
            slew_lower_threshold_pct_rise: 10.0,
            slew_upper_threshold_pct_rise: 90.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
        }
    }

    fn point(table: &str, slew_ps: f64, load_ff: f64) -> Point {
        Point {
            cell: "INVx1_ASAP7_75t_R".into(),
            related_pin: "A".into(),
            pin: "Y".into(),
            timing_sense: Some("negative_unate".into()),
            when: None,
            table: table.into(),
            slew_ps,
            load_ff,
            fresh_ps: 1.0,
            aged_ps: 1.0,
        }
    }

    fn nand2_run(input_rising: bool, output_rising: bool) -> Run {
        Run {
            cell: "NAND2xp5_ASAP7_75t_R".into(),
            view: "tt".into(),
            netlist: PathBuf::from("/nowhere/NAND2xp5_ASAP7_75t_R.sp"),
            ports: names(&["VSS", "VDD", "A", "B", "Y"]),
            pin: "A".into(),
            output: "Y".into(),
            state: DriveState { levels: vec![("B".into(), true)], input_rising },
            output_rising,
            slew_ps: 20.0,
            load_ff: 1.44,
            settle: 300e-12,
        }
    }

    fn outcome(values: &[(&str, f64)]) -> Outcome {
        let measures: BTreeMap<String, f64> = values.iter().map(|(name, value)| (name.to_string(), *value)).collect();
        Outcome { measures, ..Outcome::default() }
    }

    // bound

    #[test]
    fn bound_holds_just_inside_and_fails_just_past_in_both_directions() {
        let unrounded = 1.1744;
        for (factor, within) in [(1.00499, true), (1.00501, false), (0.99501, true), (0.99499, false)] {
            let (difference, passed) = compare(unrounded * factor, unrounded).unwrap();
            assert_eq!(passed, within, "factor {factor}: {difference} %");
            assert!((difference - (factor - 1.0) * 100.0).abs() < 1e-9, "{difference}");
        }
        assert!(compare(unrounded, unrounded).unwrap().1);
    }

    #[test]
    fn bound_refuses_figures_that_are_not_positive_numbers() {
        for (ratio, unrounded) in [(f64::NAN, 1.1), (1.1, f64::NAN), (f64::INFINITY, 1.1), (0.0, 1.1), (1.1, 0.0), (-1.1, -1.1)] {
            assert!(compare(ratio, unrounded).is_err(), "{ratio} {unrounded}");
        }
    }

    // slowest state

    #[test]
    fn slowest_state_is_picked_in_either_order() {
        let a = ("A2 & B".to_string(), 31.5);
        let b = ("A1 & !A2".to_string(), 29.0);
        assert_eq!(slowest(&[a.clone(), b.clone()]).unwrap(), a);
        assert_eq!(slowest(&[b.clone(), a.clone()]).unwrap(), a);
        assert_eq!(slowest(std::slice::from_ref(&b)).unwrap(), b);
    }

    #[test]
    fn slowest_state_fails_on_nothing_or_a_non_number() {
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[("B".into(), 30.0), ("!B".into(), f64::NAN)]).is_err());
        assert!(slowest(&[("B".into(), f64::NAN), ("!B".into(), 30.0)]).is_err());
    }

    // functions

    fn truth(text: &str, inputs: &[&str]) -> Vec<bool> {
        let inputs = names(inputs);
        let expression = Expression::parse(text, &inputs).unwrap();
        (0..1usize << inputs.len())
            .map(|vector| expression.value(&(0..inputs.len()).map(|bit| vector & (1 << bit) != 0).collect::<Vec<_>>()))
            .collect()
    }

    #[test]
    fn functions_of_the_libraries_evaluate() {
        assert_eq!(truth("!A", &["A"]), [true, false]);
        assert_eq!(truth("!(A & B & C)", &["A", "B", "C"]), (0..8).map(|v| v != 7).collect::<Vec<_>>());
        assert_eq!(truth("(A & B) | (!A & !B)", &["A", "B"]), [true, false, false, true]);
        let maji = truth("(!B & !A) | (!B & !C) | (!C & !A)", &["A", "B", "C"]);
        assert_eq!(maji, (0..8u32).map(|v| v.count_ones() < 2).collect::<Vec<_>>());
        let aoi22 = truth("!((A1 & A2) | (B2 & B1))", &["A1", "A2", "B2", "B1"]);
        assert_eq!(aoi22, (0..16).map(|v| !((v & 3) == 3 || (v & 12) == 12)).collect::<Vec<_>>());
    }

    #[test]
    fn liberty_spellings_give_the_same_function() {
        let reference = truth("!(A & B) | C", &["A", "B", "C"]);
        for text in ["(A * B)' + C", "!(A B) + C", "!(A&B)|C", "C | !(A & B)"] {
            assert_eq!(truth(text, &["A", "B", "C"]), reference, "{text}");
        }
        assert_eq!(truth("A ^ B", &["A", "B"]), [false, true, true, false]);
        assert_eq!(truth("(A ^ B) & C", &["A", "B", "C"]), [false, false, false, false, false, true, true, false]);
        assert_eq!(truth("1", &["A"]), [true, true]);
    }

    #[test]
    fn garbled_functions_fail() {
        let inputs = names(&["A", "B", "C"]);
        for text in ["", "A &", "& A", "(A & B", "A & B)", "A # B", "A ^ B & C", "A | B ^ C", "A & D", "'A", "A !", "()"] {
            assert!(Expression::parse(text, &inputs).is_err(), "{text:?}");
        }
    }

    // side states

    #[test]
    fn nand3_c_rises_in_one_state_with_c_falling() {
        let states = side_states("!(A & B & C)", &names(&["A", "B", "C"]), "C", true, Some("negative_unate"), None).unwrap();
        assert_eq!(states, vec![DriveState { levels: vec![("A".into(), true), ("B".into(), true)], input_rising: false }]);
        let falling = side_states("!(A & B & C)", &names(&["A", "B", "C"]), "C", false, None, None).unwrap();
        assert!(falling[0].input_rising);
    }

    #[test]
    fn oai21_b_has_three_states_and_a1_one() {
        let inputs = names(&["A1", "A2", "B"]);
        let function = "!((A1 & B) | (A2 & B))";
        let states = side_states(function, &inputs, "B", true, Some("negative_unate"), None).unwrap();
        let named: Vec<String> = states.iter().map(DriveState::name).collect();
        assert_eq!(named, ["A1 & !A2", "!A1 & A2", "A1 & A2"]);
        let states = side_states(function, &inputs, "A1", true, Some("negative_unate"), None).unwrap();
        assert_eq!(states.iter().map(DriveState::name).collect::<Vec<_>>(), ["!A2 & B"]);
    }

    #[test]
    fn xnor_groups_keep_only_the_states_of_their_when_and_sense() {
        let inputs = names(&["A", "B"]);
        let function = "(A & B) | (!A & !B)";
        let negative = side_states(function, &inputs, "B", false, Some("negative_unate"), Some("!A")).unwrap();
        assert_eq!(negative, vec![DriveState { levels: vec![("A".into(), false)], input_rising: true }]);
        let positive = side_states(function, &inputs, "B", false, Some("positive_unate"), Some("A")).unwrap();
        assert_eq!(positive, vec![DriveState { levels: vec![("A".into(), true)], input_rising: false }]);
        assert_eq!(side_states(function, &inputs, "B", true, None, None).unwrap().len(), 2);
    }

    #[test]
    fn side_states_fail_where_the_group_allows_none() {
        let inputs = names(&["A", "B"]);
        let xnor = "(A & B) | (!A & !B)";
        // a when that contradicts the sense, a when on the related pin, a pin the function ignores
        assert!(side_states(xnor, &inputs, "B", false, Some("negative_unate"), Some("A")).is_err());
        assert!(side_states(xnor, &inputs, "B", false, None, Some("B")).is_err());
        assert!(side_states("!A", &inputs, "B", true, None, None).is_err());
        assert!(side_states(xnor, &inputs, "C", true, None, None).is_err());
        assert!(side_states(xnor, &inputs, "B", true, Some("negative"), None).is_err());
        assert!(side_states("(A & B", &inputs, "B", true, None, None).is_err());
        assert!(side_states(xnor, &inputs, "B", true, None, Some("A &")).is_err());
    }

    // netlists

    #[test]
    fn netlist_ports_are_read_and_a_missing_netlist_fails() {
        let ports = netlist_ports(&fixture("derate_direct_INVx1_tt.sp"), "INVx1_ASAP7_75t_R").unwrap();
        assert_eq!(ports, names(&["VSS", "VDD", "A", "Y"]));

        let missing = netlist_ports(&case("derate_direct_nothing.sp"), "INVx1_ASAP7_75t_R").unwrap_err();
        assert!(missing.0.contains("no netlist of INVx1_ASAP7_75t_R"), "{missing}");
        let other = netlist_ports(&fixture("derate_direct_INVx1_tt.sp"), "INVx2_ASAP7_75t_R").unwrap_err();
        assert!(other.0.contains("no subcircuit INVx2_ASAP7_75t_R"), "{other}");
    }

    #[test]
    fn continued_subcircuit_lines_are_read() {
        let folder = std::env::temp_dir().join(format!("ubage-direct-ports-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("cell.sp");
        std::fs::write(&path, "* cell\n.subckt CELL VSS VDD\n+ A Y\nN0 Y A VSS VSS nmos_rvt\n.ends\n").unwrap();
        assert_eq!(netlist_ports(&path, "CELL").unwrap(), names(&["VSS", "VDD", "A", "Y"]));
        std::fs::write(&path, "* cell\n.subckt CELL VSS VDD A Y dvt=0\n.ends\n").unwrap();
        assert!(netlist_ports(&path, "CELL").is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // libraries

    #[test]
    fn library_entry_and_function_are_read() {
        let arc = read_arc(&case("derate_direct_R_tt.lib"), &point("cell_rise", 160.0, 0.72)).unwrap();
        assert_eq!(arc.table_ps, 29.6392);
        assert_eq!((arc.inputs, arc.output, arc.function.as_str()), (names(&["A"]), "Y".to_string(), "!A"));
        assert_eq!(arc.header.output_threshold_pct_rise, 50.0);
        let fall = read_arc(&case("derate_direct_R_tt_eol_step.lib"), &point("cell_fall", 20.0, 1.44)).unwrap();
        assert_eq!(fall.table_ps, 13.5774);
    }

    #[test]
    fn library_lookups_off_the_tables_fail() {
        let library = case("derate_direct_R_tt.lib");
        let mut off_grid = point("cell_rise", 150.0, 0.72);
        assert!(read_arc(&library, &off_grid).unwrap_err().0.contains("slew 150 is not a grid point"));
        off_grid = point("cell_rise", 160.0, 0.7);
        assert!(read_arc(&library, &off_grid).unwrap_err().0.contains("load 0.7 is not a grid point"));
        let mut other = point("rise_power", 160.0, 0.72);
        assert!(read_arc(&library, &other).unwrap_err().0.contains("no table rise_power"));
        other = point("cell_rise", 160.0, 0.72);
        other.when = Some("B".into());
        assert!(read_arc(&library, &other).unwrap_err().0.contains("no timing group"));
        other = point("cell_rise", 160.0, 0.72);
        other.cell = "INVx2_ASAP7_75t_R".into();
        assert!(read_arc(&library, &other).unwrap_err().0.contains("not in the library"));
        assert!(read_arc(&case("derate_direct_nothing.lib"), &point("cell_rise", 160.0, 0.72)).is_err());
    }

    #[test]
    fn table_without_an_index_takes_the_index_of_its_own_template() {
        // cell_rise names the second of two templates and cell_fall the first, and each entry is its row and column
        let library = case("derate_direct_two_templates.lib");
        assert_eq!(read_arc(&library, &point("cell_rise", 20.0, 1.44)).unwrap().table_ps, 11.0);
        assert_eq!(read_arc(&library, &point("cell_rise", 40.0, 5.76)).unwrap().table_ps, 23.0);
        assert_eq!(read_arc(&library, &point("cell_fall", 10.0, 0.72)).unwrap().table_ps, 2.2);
        let error = read_arc(&library, &point("cell_rise", 10.0, 1.44)).unwrap_err();
        assert!(error.0.contains("slew 10 is not a grid point"), "{error}");
    }

    // decks

    #[test]
    fn deck_has_a_title_line() {
        assert!(DECK.starts_with("* ubage "));
    }

    #[test]
    fn deck_ramps_by_the_thresholds_of_the_input_edge() {
        let models = Path::new("/models.pm");
        // rising input: 10-90 %, so the 20 ps slew is a 25 ps ramp, and the output falls through 30 %
        let deck = nand2_run(true, false).deck(&header(), models, STEP_CAP).unwrap();
        assert!(deck.contains("Va a 0 pwl(0 0 2.000000e-11 0 4.500000e-11 0.7)"), "{deck}");
        assert!(deck.contains("trig v(a) val=3.500000e-1 rise=1 targ v(y) val=2.100000e-1 fall=1"), "{deck}");
        assert!(deck.contains("VB b 0 dc 0.7"), "{deck}");
        assert!(deck.contains("X1 vss vdd a b y NAND2xp5_ASAP7_75t_R"), "{deck}");
        assert!(deck.contains("CLOAD y 0 1.440000e-15"), "{deck}");
        assert!(deck.contains("tran 1.000000e-13 3.450000e-10 0 1.000000e-13"), "{deck}");
        // falling input: 20-80 %, so the same slew is a 33.3 ps ramp
        let deck = nand2_run(false, true).deck(&header(), models, STEP_CAP).unwrap();
        assert!(deck.contains("Va a 0 pwl(0 0.7 2.000000e-11 0.7 5.333333e-11 0)"), "{deck}");
        assert!(deck.contains("trig v(a) val=2.800000e-1 fall=1 targ v(y) val=3.500000e-1 rise=1"), "{deck}");
    }

    #[test]
    fn deck_fails_naming_the_arc_where_the_slew_thresholds_give_no_ramp() {
        let models = Path::new("/models.pm");
        // equal thresholds give an endless ramp, and a lower threshold over the upper one a negative ramp
        let mut equal = header();
        equal.slew_lower_threshold_pct_rise = 90.0;
        let mut crossed = header();
        crossed.slew_lower_threshold_pct_fall = 85.0;
        for (header, input_rising) in [(&equal, true), (&crossed, false)] {
            let run = nand2_run(input_rising, !input_rising);
            let error = run.deck(header, models, STEP_CAP).unwrap_err();
            assert!(error.0.starts_with(&format!("{}: ", run.label())), "{error}");
            assert!(error.0.contains("slew thresholds give no input ramp"), "{error}");
        }

        // the other edge's thresholds are left alone
        assert!(nand2_run(false, true).deck(&equal, models, STEP_CAP).is_ok());
        assert!(nand2_run(true, false).deck(&crossed, models, STEP_CAP).is_ok());
    }

    #[test]
    fn deck_refuses_a_port_it_cannot_drive() {
        let mut run = nand2_run(true, false);
        run.ports.push("C".into());
        assert!(run.deck(&header(), Path::new("/models.pm"), STEP_CAP).is_err());
    }

    #[test]
    fn delay_is_read_in_ps_from_a_settled_run() {
        let run = nand2_run(true, false);
        let good = outcome(&[("delay", 12.5e-12), ("before", 0.7), ("after", 0.001)]);
        assert!((run.delay_ps(&header(), &good).unwrap() - 12.5).abs() < 1e-9);
    }

    #[test]
    fn missing_or_garbled_measurements_fail() {
        let run = nand2_run(true, false);
        let cases: [&[(&str, f64)]; 7] = [
            &[("before", 0.7), ("after", 0.0)],
            &[("delay", f64::NAN), ("before", 0.7), ("after", 0.0)],
            &[("delay", 12.5e-12), ("after", 0.0)],
            // the output started or ended away from its rail, as on a swapped edge
            &[("delay", 12.5e-12), ("before", 0.0), ("after", 0.0)],
            &[("delay", 12.5e-12), ("before", 0.7), ("after", 0.35)],
            // crossings outside the run
            &[("delay", -30e-12), ("before", 0.7), ("after", 0.0)],
            &[("delay", 400e-12), ("before", 0.7), ("after", 0.0)],
        ];
        for values in cases {
            assert!(run.delay_ps(&header(), &outcome(values)).is_err(), "{values:?}");
        }
    }
}
