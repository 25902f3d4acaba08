use std::collections::HashSet;
use std::fmt::Write as _;
use std::path::Path;

use super::{Cell, InputPin, Library, Sense, Table};
use crate::error::write_atomic;
use crate::kit::Header;
use crate::{Error, Result};

pub fn write_library(library: &Library, path: &Path) -> Result<()> {
    let text = render(library).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
    write_atomic(path, text.as_bytes())
}

pub fn render(library: &Library) -> Result<String> {
    render_checked(library).map_err(|e| Error(format!("library {}: {}", library.name, e)))
}

fn render_checked(library: &Library) -> Result<String> {
    identifier(&library.name, "library name")?;
    quotable(&library.comment, "comment")?;
    if library.cells.is_empty() {
        return Err(Error("no cells to write".into()));
    }

    // check every cell and collect its templates
    let mut delay_templates = Templates::new("delay_template");
    let mut power_templates = Templates::new("power_template");
    let mut largest_slew = f64::NEG_INFINITY;
    let mut names = HashSet::new();
    for cell in &library.cells {
        if !names.insert(cell.name.as_str()) {
            return Err(Error(format!("cell {} is written twice", cell.name)));
        }
        check_cell(cell).map_err(|e| Error(format!("cell {}: {}", cell.name, e)))?;
        for (_, table) in delay_tables(cell) {
            delay_templates.add(table);
            largest_slew = largest_slew.max(table.index_1[table.index_1.len() - 1]);
        }
        for (_, table) in power_tables(cell) {
            power_templates.add(table);
            largest_slew = largest_slew.max(table.index_1[table.index_1.len() - 1]);
        }
    }

    let mut out = Out::default();
    out.open(&format!("library ({})", library.name));
    header(&mut out, library, largest_slew)?;
    delay_templates.write(&mut out, "lu_table_template", "input_net_transition");
    power_templates.write(&mut out, "power_lut_template", "input_transition_time");
    for cell in &library.cells {
        write_cell(&mut out, cell, &delay_templates, &power_templates);
    }
    out.close();
    Ok(out.text)
}

fn header(out: &mut Out, library: &Library, largest_slew: f64) -> Result<()> {
    let header = &library.header;
    let time_unit = unit(header.time_unit, "s", "time_unit")?;
    let leakage_unit = unit(header.leakage_power_unit, "W", "leakage_power_unit")?;
    let capacitive_unit = capacitive_unit(header.capacitive_load_unit)?;
    let conditions = operating_conditions_name(header)?;

    out.attr("comment", &quoted(&library.comment));
    out.attr("delay_model", "table_lookup");

    // units
    out.line(&format!("capacitive_load_unit ({capacitive_unit});"));
    out.attr("current_unit", "\"1mA\"");
    out.attr("leakage_power_unit", &quoted(&leakage_unit));
    out.attr("pulling_resistance_unit", "\"1kohm\"");
    out.attr("time_unit", &quoted(&time_unit));
    out.attr("voltage_unit", "\"1V\"");
    out.line(&format!("voltage_map (VDD, {});", number(header.voltage)));
    out.line("voltage_map (VSS, 0);");

    // defaults
    out.attr("default_cell_leakage_power", "0");
    out.attr("default_fanout_load", "1");
    out.attr("default_max_transition", &number(largest_slew));
    out.attr("default_output_pin_cap", "0");
    out.attr("in_place_swap_mode", "match_footprint");

    // thresholds and nominal conditions
    let values = [
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("nom_process", header.process),
        ("nom_temperature", header.temperature),
        ("nom_voltage", header.voltage),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
    ];
    for (name, value) in values {
        finite(value, name)?;
        out.attr(name, &number(value));
    }

    out.open(&format!("operating_conditions ({conditions})"));
    out.attr("process", &number(header.process));
    out.attr("temperature", &number(header.temperature));
    out.attr("voltage", &number(header.voltage));
    out.close();
    out.attr("default_operating_conditions", &conditions);
    Ok(())
}

fn write_cell(out: &mut Out, cell: &Cell, delay: &Templates, power: &Templates) {
    let average = cell.leakage.iter().find(|l| l.when.is_none()).expect("average checked with the cell");

    out.open(&format!("cell ({})", cell.name));
    out.attr("area", &number(cell.area));
    out.attr("cell_leakage_power", &number(average.value));
    for (name, kind) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        out.open(&format!("pg_pin ({name})"));
        out.attr("direction", "input");
        out.attr("pg_type", kind);
        out.attr("voltage_name", &quoted(name));
        out.close();
    }

    // state leakage first, the average last
    let by_state = cell.leakage.iter().filter(|l| l.when.is_some());
    for leakage in by_state.chain([average]) {
        out.open("leakage_power ()");
        out.attr("value", &number(leakage.value));
        if let Some(when) = &leakage.when {
            out.attr("when", &quoted(when));
        }
        out.attr("related_pg_pin", "VDD");
        out.close();
    }

    for pin in &cell.inputs {
        write_input(out, pin);
    }

    let output = &cell.output;
    out.open(&format!("pin ({})", output.name));
    out.attr("direction", "output");
    out.attr("function", &quoted(&output.function));
    out.attr("related_power_pin", "VDD");
    out.attr("related_ground_pin", "VSS");
    out.attr("max_capacitance", &number(output.max_capacitance));
    for timing in &output.timing {
        out.open("timing ()");
        out.attr("related_pin", &quoted(&timing.related_pin));
        let sense = match timing.sense {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
        };
        out.attr("timing_sense", sense);
        out.attr("timing_type", "combinational");
        if let Some(when) = &timing.when {
            out.attr("when", &quoted(when));
            let condition = sdf_condition(when).expect("condition checked with the cell");
            out.attr("sdf_cond", &quoted(&condition));
        }
        write_table(out, "cell_rise", &timing.cell_rise, delay);
        write_table(out, "rise_transition", &timing.rise_transition, delay);
        write_table(out, "cell_fall", &timing.cell_fall, delay);
        write_table(out, "fall_transition", &timing.fall_transition, delay);
        out.close();
    }
    for energy in &output.internal_power {
        out.open("internal_power ()");
        out.attr("related_pin", &quoted(&energy.related_pin));
        out.attr("related_pg_pin", "VDD");
        write_table(out, "rise_power", &energy.rise_power, power);
        write_table(out, "fall_power", &energy.fall_power, power);
        out.close();
    }
    out.close();

    out.close();
}

fn write_input(out: &mut Out, pin: &InputPin) {
    out.open(&format!("pin ({})", pin.name));
    out.attr("direction", "input");
    out.attr("related_power_pin", "VDD");
    out.attr("related_ground_pin", "VSS");
    out.attr("capacitance", &number(pin.rise_capacitance.max(pin.fall_capacitance)));
    out.attr("rise_capacitance", &number(pin.rise_capacitance));
    out.attr("fall_capacitance", &number(pin.fall_capacitance));
    out.attr("max_transition", &number(pin.max_transition));
    out.close();
}

fn write_table(out: &mut Out, kind: &str, table: &Table, templates: &Templates) {
    out.open(&format!("{kind} ({})", templates.name_of(table)));
    out.line(&format!("index_1 (\"{}\");", row(&table.index_1)));
    out.line(&format!("index_2 (\"{}\");", row(&table.index_2)));
    out.line("values ( \\");
    for (i, values) in table.values.iter().enumerate() {
        let end = if i + 1 < table.values.len() { ", \\" } else { " \\" };
        out.line(&format!("  \"{}\"{end}", row(values)));
    }
    out.line(");");
    out.close();
}

// Checks

fn check_cell(cell: &Cell) -> Result<()> {
    identifier(&cell.name, "cell name")?;
    finite(cell.area, "area")?;
    if cell.inputs.is_empty() {
        return Err(Error("no input pins".into()));
    }

    let mut pins: Vec<&str> = Vec::new();
    for pin in &cell.inputs {
        identifier(&pin.name, "input pin name")?;
        if pins.contains(&pin.name.as_str()) {
            return Err(Error(format!("input pin {} is listed twice", pin.name)));
        }
        pins.push(&pin.name);
        finite(pin.rise_capacitance, &format!("pin {} rise_capacitance", pin.name))?;
        finite(pin.fall_capacitance, &format!("pin {} fall_capacitance", pin.name))?;
        finite(pin.max_transition, &format!("pin {} max_transition", pin.name))?;
    }
    let output = &cell.output;
    identifier(&output.name, "output pin name")?;
    if pins.contains(&output.name.as_str()) || ["VDD", "VSS"].contains(&output.name.as_str()) {
        return Err(Error(format!("output pin {} clashes with another pin", output.name)));
    }
    if ["VDD", "VSS"].iter().any(|p| pins.contains(p)) {
        return Err(Error("an input pin is named like a supply pin".into()));
    }
    finite(output.max_capacitance, &format!("pin {} max_capacitance", output.name))?;
    expression(&output.function, &pins)
        .map_err(|e| Error(format!("pin {} function \"{}\": {}", output.name, output.function, e)))?;

    // leakage
    let mut states = HashSet::new();
    let mut averages = 0;
    for leakage in &cell.leakage {
        match &leakage.when {
            Some(when) => {
                let mut all = pins.clone();
                all.push(&output.name);
                expression(when, &all).map_err(|e| Error(format!("leakage when \"{when}\": {e}")))?;
                if !states.insert(when.as_str()) {
                    return Err(Error(format!("leakage when \"{when}\" is listed twice")));
                }
                finite(leakage.value, &format!("leakage when \"{when}\""))?;
            }
            None => {
                averages += 1;
                finite(leakage.value, "average leakage")?;
            }
        }
    }
    match averages {
        0 => return Err(Error("no average leakage (a leakage with no when)".into())),
        1 => {}
        n => return Err(Error(format!("{n} average leakages (leakage with no when), expected one"))),
    }

    // arcs
    if output.timing.is_empty() {
        return Err(Error(format!("pin {} has no timing group", output.name)));
    }
    for timing in &output.timing {
        let arc = arc_label(&timing.related_pin, timing.when.as_deref());
        if !pins.contains(&timing.related_pin.as_str()) {
            return Err(Error(format!("{arc}: related_pin is not an input of the cell")));
        }
        if let Some(when) = &timing.when {
            expression(when, &pins).map_err(|e| Error(format!("{arc}: when: {e}")))?;
        }
    }
    for energy in &output.internal_power {
        if !pins.contains(&energy.related_pin.as_str()) {
            return Err(Error(format!(
                "internal_power from {}: related_pin is not an input of the cell",
                energy.related_pin
            )));
        }
    }
    for (label, table) in delay_tables(cell).into_iter().chain(power_tables(cell)) {
        check_table(table).map_err(|e| Error(format!("{label}: {e}")))?;
    }
    Ok(())
}

fn arc_label(related_pin: &str, when: Option<&str>) -> String {
    match when {
        Some(when) => format!("timing from {related_pin} when \"{when}\""),
        None => format!("timing from {related_pin}"),
    }
}

fn delay_tables(cell: &Cell) -> Vec<(String, &Table)> {
    let mut tables = Vec::new();
    for timing in &cell.output.timing {
        let arc = arc_label(&timing.related_pin, timing.when.as_deref());
        tables.push((format!("{arc} cell_rise"), &timing.cell_rise));
        tables.push((format!("{arc} rise_transition"), &timing.rise_transition));
        tables.push((format!("{arc} cell_fall"), &timing.cell_fall));
        tables.push((format!("{arc} fall_transition"), &timing.fall_transition));
    }
    tables
}

fn power_tables(cell: &Cell) -> Vec<(String, &Table)> {
    let mut tables = Vec::new();
    for energy in &cell.output.internal_power {
        let from = &energy.related_pin;
        tables.push((format!("internal_power from {from} rise_power"), &energy.rise_power));
        tables.push((format!("internal_power from {from} fall_power"), &energy.fall_power));
    }
    tables
}

fn check_table(table: &Table) -> Result<()> {
    for (name, index) in [("index_1", &table.index_1), ("index_2", &table.index_2)] {
        if index.is_empty() {
            return Err(Error(format!("{name} is empty")));
        }
        for (i, value) in index.iter().enumerate() {
            finite(*value, &format!("{name} point {i}"))?;
        }
        // compared as written, so two points that round alike are caught too
        let written: Vec<f64> = index.iter().map(|v| number(*v).parse().unwrap()).collect();
        if let Some(i) = (1..written.len()).find(|&i| written[i] <= written[i - 1]) {
            return Err(Error(format!(
                "{name} does not increase at point {i} ({} after {})",
                number(index[i]),
                number(index[i - 1])
            )));
        }
    }

    let values = &table.values;
    if values.is_empty() {
        return Err(Error("table has no values".into()));
    }
    let width = values[0].len();
    if let Some(i) = values.iter().position(|r| r.len() != width) {
        return Err(Error(format!("ragged rows: row 0 has {width} values, row {i} has {}", values[i].len())));
    }
    if values.len() != table.index_1.len() {
        return Err(Error(format!("{} rows, but index_1 has {} points", values.len(), table.index_1.len())));
    }
    if width != table.index_2.len() {
        return Err(Error(format!("{width} columns, but index_2 has {} points", table.index_2.len())));
    }
    for (i, values) in values.iter().enumerate() {
        for (j, value) in values.iter().enumerate() {
            finite(*value, &format!("value at row {i}, column {j}"))?;
        }
    }
    Ok(())
}

fn finite(value: f64, what: &str) -> Result<()> {
    if value.is_finite() {
        Ok(())
    } else {
        Err(Error(format!("{what} is {value}")))
    }
}

fn identifier(name: &str, what: &str) -> Result<()> {
    let mut chars = name.chars();
    let starts_well = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if starts_well && chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        Ok(())
    } else {
        Err(Error(format!("{what} \"{name}\" is not a plain identifier")))
    }
}

fn quotable(text: &str, what: &str) -> Result<()> {
    if text.chars().any(|c| c == '"' || c == '\\' || c.is_control()) {
        return Err(Error(format!("{what} holds a quote, backslash or control character")));
    }
    Ok(())
}

// Boolean expressions

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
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
            ' ' => continue,
            '!' => Token::Not,
            '*' | '&' => Token::And,
            '+' | '|' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            other => return Err(Error(format!("'{other}' is not supported"))),
        };
        tokens.push(token);
    }
    Ok(tokens)
}

/// Checks a Liberty boolean expression over `pins`. Every operator must be written out,
/// because an AND left implicit by a space would be lost in the SDF condition.
fn expression(text: &str, pins: &[&str]) -> Result<()> {
    let mut operand_next = true;
    let mut depth = 0usize;
    for token in tokens(text)? {
        match (&token, operand_next) {
            (Token::Name(name), true) => {
                let constant = name == "0" || name == "1";
                if !constant && !pins.contains(&name.as_str()) {
                    return Err(Error(format!("{name} is not a pin of the cell")));
                }
                operand_next = false;
            }
            (Token::Not, true) => {}
            (Token::Open, true) => depth += 1,
            (Token::And | Token::Or | Token::Xor, false) => operand_next = true,
            (Token::Close, false) if depth > 0 => depth -= 1,
            _ => return Err(Error(format!("unexpected {token:?}"))),
        }
    }
    if operand_next || depth > 0 {
        return Err(Error("expression is incomplete".into()));
    }
    Ok(())
}

/// The same condition in SDF (Verilog) operators, `(A * !B)` becoming `(A & ~B)`.
fn sdf_condition(when: &str) -> Result<String> {
    let mut text = String::new();
    for token in tokens(when)? {
        match token {
            Token::Name(name) => text.push_str(&name),
            Token::Not => text.push('~'),
            Token::And => text.push_str(" & "),
            Token::Or => text.push_str(" | "),
            Token::Xor => text.push_str(" ^ "),
            Token::Open => text.push('('),
            Token::Close => text.push(')'),
        }
    }
    Ok(text)
}

// Units and names

/// `1e-12` with base `s` gives `1ps`. Only decades of 1, 10 and 100 are accepted.
fn unit(value: f64, base: &str, what: &str) -> Result<String> {
    const PREFIXES: [(&str, f64); 6] = [("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)];
    for (prefix, scale) in PREFIXES {
        for multiplier in [1.0, 10.0, 100.0] {
            if (value / (multiplier * scale) - 1.0).abs() < 1e-9 {
                return Ok(format!("{}{prefix}{base}", number(multiplier)));
            }
        }
    }
    Err(Error(format!("{what} of {value} {base} has no Liberty spelling")))
}

fn capacitive_unit(value: f64) -> Result<String> {
    for (name, scale) in [("ff", 1e-15), ("pf", 1e-12)] {
        for multiplier in [1.0, 10.0, 100.0] {
            if (value / (multiplier * scale) - 1.0).abs() < 1e-9 {
                return Ok(format!("{},{name}", number(multiplier)));
            }
        }
    }
    Err(Error(format!("capacitive_load_unit of {value} F has no Liberty spelling")))
}

/// `PVT_0P7V_25C` for 0.7 V and 25 C, with `M` for a minus sign.
fn operating_conditions_name(header: &Header) -> Result<String> {
    finite(header.voltage, "nom_voltage")?;
    finite(header.temperature, "nom_temperature")?;
    let spell = |value: f64| number(value).replace('.', "P").replace('-', "M");
    Ok(format!("PVT_{}V_{}C", spell(header.voltage), spell(header.temperature)))
}

// Text

fn quoted(text: &str) -> String {
    format!("\"{text}\"")
}

fn row(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

/// Six significant digits, trailing zeros dropped. Plain decimals are written from 1e-9
/// to 1e15 and exponent form outside that range.
fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let scientific = format!("{value:.5e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("exponent form");
    let exponent: i32 = exponent.parse().expect("exponent form");
    let sign = if value < 0.0 { "-" } else { "" };
    let digits: String = mantissa.chars().filter(|c| c.is_ascii_digit()).collect();

    if !(-9..=15).contains(&exponent) {
        let mantissa = trim(&format!("{}.{}", &digits[..1], &digits[1..]));
        return format!("{sign}{mantissa}e{exponent}");
    }
    let point = exponent + 1;
    let text = if point <= 0 {
        format!("0.{}{digits}", "0".repeat((-point) as usize))
    } else if point as usize >= digits.len() {
        format!("{digits}{}", "0".repeat(point as usize - digits.len()))
    } else {
        format!("{}.{}", &digits[..point as usize], &digits[point as usize..])
    };
    format!("{sign}{}", trim(&text))
}

fn trim(text: &str) -> String {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text.to_string()
    }
}

// Templates

struct Template {
    name: String,
    size: String,
    index_1: String,
    index_2: String,
}

/// One template per distinct pair of index rows as written, named by size and ordinal.
struct Templates {
    prefix: &'static str,
    entries: Vec<Template>,
}

impl Templates {
    fn new(prefix: &'static str) -> Self {
        Templates { prefix, entries: Vec::new() }
    }

    fn find(&self, table: &Table) -> Option<&Template> {
        let (index_1, index_2) = (row(&table.index_1), row(&table.index_2));
        self.entries.iter().find(|t| t.index_1 == index_1 && t.index_2 == index_2)
    }

    fn add(&mut self, table: &Table) {
        if self.find(table).is_some() {
            return;
        }
        let size = format!("{}x{}", table.index_1.len(), table.index_2.len());
        let ordinal = self.entries.iter().filter(|t| t.size == size).count();
        self.entries.push(Template {
            name: format!("{}_{size}_{ordinal}", self.prefix),
            size,
            index_1: row(&table.index_1),
            index_2: row(&table.index_2),
        });
    }

    fn name_of(&self, table: &Table) -> &str {
        &self.find(table).expect("template collected before writing").name
    }

    fn write(&self, out: &mut Out, group: &str, slew_variable: &str) {
        for template in &self.entries {
            out.open(&format!("{group} ({})", template.name));
            out.attr("variable_1", slew_variable);
            out.attr("variable_2", "total_output_net_capacitance");
            out.line(&format!("index_1 (\"{}\");", template.index_1));
            out.line(&format!("index_2 (\"{}\");", template.index_2));
            out.close();
        }
    }
}

#[derive(Default)]
struct Out {
    text: String,
    depth: usize,
}

impl Out {
    fn line(&mut self, line: &str) {
        let _ = writeln!(self.text, "{:width$}{line}", "", width = 2 * self.depth);
    }

    fn attr(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : {value};"));
    }

    fn open(&mut self, head: &str) {
        self.line(&format!("{head} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(-0.0), "0");
        assert_eq!(number(25.0), "25");
        assert_eq!(number(0.7), "0.7");
        assert_eq!(number(46.08), "46.08");
        assert_eq!(number(-0.0231217), "-0.0231217");
        assert_eq!(number(1.23456789), "1.23457");
        assert_eq!(number(123456789.0), "123457000");
        assert_eq!(number(0.000123456789), "0.000123457");
        assert_eq!(number(9.999996), "10");
        assert_eq!(number(1.5e-9), "0.0000000015");
        assert_eq!(number(1.5e-10), "1.5e-10");
        assert_eq!(number(-2.5e16), "-2.5e16");
    }

    #[test]
    fn units() {
        assert_eq!(unit(1e-12, "s", "time_unit").unwrap(), "1ps");
        assert_eq!(unit(1e-9, "s", "time_unit").unwrap(), "1ns");
        assert_eq!(unit(1e-11, "s", "time_unit").unwrap(), "10ps");
        assert_eq!(unit(1e-12, "W", "leakage_power_unit").unwrap(), "1pW");
        assert!(unit(2e-12, "s", "time_unit").is_err());
        assert_eq!(capacitive_unit(1e-15).unwrap(), "1,ff");
        assert_eq!(capacitive_unit(1e-12).unwrap(), "1,pf");
        assert!(capacitive_unit(3e-15).is_err());
    }

    #[test]
    fn conditions() {
        assert_eq!(sdf_condition("(A1 * !A2)").unwrap(), "(A1 & ~A2)");
        assert_eq!(sdf_condition("!B").unwrap(), "~B");
        assert_eq!(sdf_condition("A + B ^ C").unwrap(), "A | B ^ C");
        let pins = ["A", "B"];
        assert!(expression("(A * !B)", &pins).is_ok());
        assert!(expression("!(A + B)", &pins).is_ok());
        assert!(expression("A B", &pins).is_err());
        assert!(expression("A'", &pins).is_err());
        assert!(expression("A *", &pins).is_err());
        assert!(expression("(A * B", &pins).is_err());
        assert!(expression("A * B)", &pins).is_err());
        assert!(expression("A * C", &pins).is_err());
        assert!(expression("", &pins).is_err());
    }

    // a tie cell's function is a constant alone
    #[test]
    fn constants_are_operands() {
        assert!(expression("1", &[]).is_ok());
        assert!(expression("0", &["A"]).is_ok());
        assert!(expression("!A * 1 + 0", &["A"]).is_ok());
        assert!(expression("2", &["A"]).unwrap_err().0.contains("2 is not a pin"));
        assert!(expression("10", &["A"]).is_err());
    }

    fn table(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Table {
        Table { index_1, index_2, values }
    }

    #[test]
    fn table_shapes() {
        let good = table(vec![5.0, 10.0], vec![1.0, 2.0, 4.0], vec![vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0]]);
        assert!(check_table(&good).is_ok());

        let mut rows = good.clone();
        rows.values.pop();
        assert!(check_table(&rows).unwrap_err().0.contains("index_1 has 2"));

        let mut columns = good.clone();
        columns.index_2.push(8.0);
        assert!(check_table(&columns).unwrap_err().0.contains("index_2 has 4"));

        let mut ragged = good.clone();
        ragged.values[1].pop();
        assert!(check_table(&ragged).unwrap_err().0.contains("ragged"));

        let mut empty = good.clone();
        empty.values.clear();
        assert!(check_table(&empty).unwrap_err().0.contains("no values"));

        let mut empty_index = good.clone();
        empty_index.index_2.clear();
        assert!(check_table(&empty_index).unwrap_err().0.contains("index_2 is empty"));

        let mut infinite = good.clone();
        infinite.values[0][2] = f64::INFINITY;
        assert!(check_table(&infinite).unwrap_err().0.contains("row 0, column 2 is inf"));

        let mut decreasing = good.clone();
        decreasing.index_1 = vec![10.0, 5.0];
        assert!(check_table(&decreasing).unwrap_err().0.contains("index_1 does not increase"));

        // equal once written with six digits
        let mut collapsed = good.clone();
        collapsed.index_2 = vec![1.0, 1.0000001, 4.0];
        assert!(check_table(&collapsed).unwrap_err().0.contains("index_2 does not increase"));
    }

    #[test]
    fn operating_conditions() {
        let mut header = Header {
            library: "nokit".into(),
            time_unit: 1e-12,
            capacitive_load_unit: 1e-15,
            leakage_power_unit: 1e-12,
            voltage: 0.7,
            temperature: 25.0,
            process: 1.0,
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 10.0,
            slew_lower_threshold_pct_fall: 10.0,
            slew_upper_threshold_pct_rise: 90.0,
            slew_upper_threshold_pct_fall: 90.0,
            slew_derate_from_library: 1.0,
        };
        assert_eq!(operating_conditions_name(&header).unwrap(), "PVT_0P7V_25C");
        header.voltage = 0.63;
        header.temperature = -40.0;
        assert_eq!(operating_conditions_name(&header).unwrap(), "PVT_0P63V_M40C");
    }
}
