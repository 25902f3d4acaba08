use std::borrow::Cow;
use std::collections::BTreeMap;
use std::io::Read;
use std::path::Path;

use liberty_parse::ast::{GroupItem, LibertyAst};
use liberty_parse::liberty::Group;
use liberty_parse::Value;
use sha2::{Digest, Sha256};

use crate::error::io_error;
use crate::{fail, Error, Result};

type Inflated = std::sync::Mutex<std::collections::HashMap<[u8; 32], std::sync::Arc<String>>>;
static INFLATED: std::sync::OnceLock<Inflated> = std::sync::OnceLock::new();

/// Decompressed text of a Liberty, gzip or plain.
pub fn load(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|e| io_error(path, e))?;
    let mut text = String::new();
    if bytes.starts_with(&[0x1f, 0x8b]) {
        // A build reads each kit Liberty once per cell and view, and inflating them was most of a warm
        // build's time, so the text is kept by the SHA-256 of the file's bytes. A key of path, size and
        // modification time served a same-size rewrite within one clock tick stale.
        let key: [u8; 32] = Sha256::digest(&bytes).into();
        let inflated = INFLATED.get_or_init(Default::default);
        if let Some(text) = inflated.lock().expect("inflated texts").get(&key) {
            return Ok(String::clone(text));
        }
        flate2::read::GzDecoder::new(bytes.as_slice())
            .read_to_string(&mut text)
            .map_err(|e| io_error(path, e))?;
        inflated.lock().expect("inflated texts").insert(key, std::sync::Arc::new(text.clone()));
    } else {
        text = String::from_utf8(bytes)
            .map_err(|_| Error(format!("{}: not UTF-8 text", path.display())))?;
    }
    Ok(text)
}

/// The one library group of the text, with cells and pins kept in file order.
pub fn parse(path: &Path, text: &str) -> Result<Group> {
    let text = close_area_lines(text);
    let ast = LibertyAst::from_string(&text).map_err(|e| {
        let report = e.to_string();
        let report: Vec<&str> = report.lines().take(12).collect();
        Error(format!(
            "{}: Liberty does not parse:\n{}",
            path.display(),
            report.join("\n")
        ))
    })?;
    let mut libraries = ast
        .0
        .into_iter()
        .filter(|item| matches!(item, GroupItem::Group(kind, _, _) if kind == "library"));
    match (libraries.next(), libraries.next()) {
        (Some(library), None) => Ok(Group::from_group_item(library)),
        _ => fail!("{}: not exactly one library group", path.display()),
    }
}

/// The kit's INVBUF files write some `area : NUMBER` lines without a semicolon, which the
/// parser rejects, so we add the semicolon to exactly those lines before parsing.
fn close_area_lines(text: &str) -> Cow<'_, str> {
    let unclosed = |line: &str| {
        line.trim_start()
            .strip_prefix("area")
            .and_then(|rest| rest.trim_start().strip_prefix(':'))
            .is_some_and(|value| value.trim().parse::<f64>().is_ok())
    };
    if !text.lines().any(unclosed) {
        return Cow::Borrowed(text);
    }
    let mut fixed = String::with_capacity(text.len() + 1024);
    for line in text.split_inclusive('\n') {
        let body = line.trim_end_matches(['\r', '\n']);
        fixed.push_str(body);
        if unclosed(body) {
            fixed.push_str(" ;");
        }
        fixed.push_str(&line[body.len()..]);
    }
    Cow::Owned(fixed)
}

/// `"1ps"` with units `[("ps", 1e-12)]` gives 1e-12.
pub fn scaled(text: &str, units: &[(&str, f64)]) -> Option<f64> {
    let split = text.find(|c: char| c.is_ascii_alphabetic())?;
    let scale: f64 = text[..split].parse().ok()?;
    let suffix = text[split..].to_ascii_lowercase();
    let unit = units.iter().find(|(name, _)| *name == suffix)?.1;
    (scale.is_finite() && scale > 0.0).then_some(scale * unit)
}

/// A Liberty attribute given as a quoted string or a bare word.
pub fn text_value(value: &Value) -> Option<&str> {
    match value {
        Value::String(text) | Value::Expression(text) => Some(text.as_str()),
        _ => None,
    }
}

pub(crate) fn points_text(points: Option<&Vec<f64>>) -> String {
    match points {
        Some(points) => {
            let texts: Vec<String> = points.iter().map(f64::to_string).collect();
            format!("({})", texts.join(", "))
        }
        None => "missing".into(),
    }
}

// a written library read back, for the comparison

/// A timing or internal_power group is matched by these.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub(crate) struct GroupKey {
    pub(crate) related_pin: String,
    pub(crate) sense: Option<String>,
    pub(crate) when: Option<String>,
}

impl GroupKey {
    /// `A-Y negative_unate when !B`
    pub(crate) fn arc(&self, pin: &str) -> String {
        let mut text = format!("{}-{}", self.related_pin, pin);
        if let Some(sense) = &self.sense {
            text.push_str(&format!(" {sense}"));
        }
        if let Some(when) = &self.when {
            text.push_str(&format!(" when {when}"));
        }
        text
    }
}

#[derive(Debug, Clone, PartialEq)]
pub(crate) struct Table {
    pub(crate) index_1: Vec<f64>,
    /// `None` for a table of one variable
    pub(crate) index_2: Option<Vec<f64>>,
    /// rows follow index_1 and columns index_2, or one row along index_1
    pub(crate) values: Vec<Vec<f64>>,
}

pub(crate) type Tables = BTreeMap<String, Table>;

#[derive(Debug, Default)]
pub(crate) struct Pin {
    pub(crate) direction: String,
    pub(crate) capacitance: BTreeMap<&'static str, f64>,
    pub(crate) timing: BTreeMap<GroupKey, Tables>,
    pub(crate) power: BTreeMap<GroupKey, Tables>,
}

#[derive(Debug, Default)]
pub(crate) struct Cell {
    pub(crate) pins: BTreeMap<String, Pin>,
}

#[derive(Debug)]
pub(crate) struct Library {
    pub(crate) name: String,
    pub(crate) time_unit: String,
    pub(crate) time_unit_ps: f64,
    pub(crate) load_unit: String,
    pub(crate) cells: BTreeMap<String, Cell>,
}

fn value_text(value: &Value) -> String {
    match value {
        Value::Bool(flag) => flag.to_string(),
        Value::Float(number) => number.to_string(),
        Value::FloatGroup(points) => points_text(Some(points)),
        Value::String(text) | Value::Expression(text) => text.clone(),
    }
}

pub(crate) fn read_library(path: &Path) -> Result<Library> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    let library = parse(path, &text)?;

    // units
    let time_unit = match library.simple_attributes.get("time_unit").and_then(text_value) {
        Some(text) => text.to_string(),
        None => fail!("{}: no time_unit", path.display()),
    };
    let Some(time_unit_ps) = scaled(&time_unit, &[("ps", 1.0), ("ns", 1e3)]) else {
        fail!("{}: time_unit \"{time_unit}\" is not a number of ps or ns", path.display());
    };
    let Some(load_unit) = library.complex_attributes.get("capacitive_load_unit") else {
        fail!("{}: no capacitive_load_unit", path.display());
    };
    let load_unit = load_unit.iter().map(value_text).collect::<Vec<_>>().join(",");

    // table templates
    let mut templates: BTreeMap<&str, &Group> = BTreeMap::new();
    for group in library.groups.iter().filter(|g| g.type_ == "lu_table_template" || g.type_ == "power_lut_template") {
        if templates.insert(group.name.as_str(), group).is_some() {
            fail!("{}: template {} is defined twice", path.display(), group.name);
        }
    }

    let mut cells = BTreeMap::new();
    for group in library.groups.iter().filter(|g| g.type_ == "cell") {
        let context = format!("{}: cell {}", path.display(), group.name);
        let cell = read_cell(group, &templates, &context)?;
        if cells.insert(group.name.clone(), cell).is_some() {
            fail!("{context}: defined twice");
        }
    }
    if cells.is_empty() {
        fail!("{}: no cell", path.display());
    }
    Ok(Library { name: library.name.clone(), time_unit, time_unit_ps, load_unit, cells })
}

fn read_cell(group: &Group, templates: &BTreeMap<&str, &Group>, context: &str) -> Result<Cell> {
    let mut cell = Cell::default();
    for child in &group.groups {
        match child.type_.as_str() {
            "pin" => {
                let context = format!("{context}, pin {}", child.name);
                let pin = read_pin(child, templates, &context)?;
                if cell.pins.insert(child.name.clone(), pin).is_some() {
                    fail!("{context}: defined twice");
                }
            }
            // not compared
            "pg_pin" | "leakage_power" => {}
            other => fail!("{context}: group {other} ({}) is not read by ubage compare", child.name),
        }
    }
    Ok(cell)
}

fn read_pin(group: &Group, templates: &BTreeMap<&str, &Group>, context: &str) -> Result<Pin> {
    let Some(direction) = group.simple_attributes.get("direction").and_then(text_value) else {
        fail!("{context}: no direction");
    };
    let mut pin = Pin { direction: direction.to_string(), ..Pin::default() };

    if direction == "input" {
        for name in ["rise_capacitance", "fall_capacitance"] {
            let value = match group.simple_attributes.get(name) {
                Some(Value::Float(number)) => Some(*number),
                Some(Value::String(text)) => text.trim().parse::<f64>().ok(),
                Some(_) => None,
                None => fail!("{context}: input pin has no {name}"),
            };
            match value {
                Some(value) if value.is_finite() => pin.capacitance.insert(name, value),
                _ => fail!("{context}: {name} is not a finite number"),
            };
        }
    }

    for child in &group.groups {
        let (groups, tables): (&mut BTreeMap<GroupKey, Tables>, &[&str]) = match child.type_.as_str() {
            "timing" => (&mut pin.timing, &["cell_rise", "cell_fall", "rise_transition", "fall_transition"]),
            "internal_power" => (&mut pin.power, &["rise_power", "fall_power"]),
            other => fail!("{context}: group {other} is not read by ubage compare"),
        };
        let attribute = |name: &str| child.simple_attributes.get(name).and_then(text_value).map(str::to_string);
        let Some(related_pin) = attribute("related_pin") else {
            fail!("{context}: {} group without related_pin", child.type_);
        };
        let key = GroupKey { related_pin, sense: attribute("timing_sense"), when: attribute("when") };
        let context = format!("{context}, {} group {}", child.type_, key.arc(&group.name));

        let mut read = Tables::new();
        for table in &child.groups {
            if !tables.contains(&table.type_.as_str()) {
                fail!("{context}: table {} is not read by ubage compare", table.type_);
            }
            let context = format!("{context}, table {}", table.type_);
            let values = read_table(table, templates, &context)?;
            if read.insert(table.type_.clone(), values).is_some() {
                fail!("{context}: defined twice");
            }
        }
        if groups.insert(key, read).is_some() {
            fail!("{context}: two groups with the same related_pin, timing_sense and when");
        }
    }
    Ok(pin)
}

fn read_table(table: &Group, templates: &BTreeMap<&str, &Group>, context: &str) -> Result<Table> {
    let template = templates.get(table.name.as_str());
    let index = |name: &str| -> Result<Option<Vec<f64>>> {
        let values = table.complex_attributes.get(name).or_else(|| template.and_then(|t| t.complex_attributes.get(name)));
        match values.map(Vec::as_slice) {
            None => Ok(None),
            Some([Value::FloatGroup(points)]) if !points.is_empty() && points.iter().all(|p| p.is_finite()) => {
                Ok(Some(points.clone()))
            }
            Some(_) => fail!("{context}: {name} is not a list of finite numbers"),
        }
    };
    let Some(index_1) = index("index_1")? else {
        fail!("{context}: no index_1 in the table or its template {}", table.name);
    };
    let index_2 = index("index_2")?;

    let Some(rows) = table.complex_attributes.get("values") else {
        fail!("{context}: no values");
    };
    let mut values = Vec::new();
    for row in rows {
        match row {
            Value::FloatGroup(points) => values.push(points.clone()),
            other => fail!("{context}: values row {} is not a list of numbers", value_text(other)),
        }
    }
    let (row_count, column_count) = match &index_2 {
        Some(index_2) => (index_1.len(), index_2.len()),
        None => (1, index_1.len()),
    };
    if values.len() != row_count || values.iter().any(|row| row.len() != column_count) {
        fail!("{context}: values are not {row_count} rows of {column_count}");
    }
    for (row, points) in values.iter().enumerate() {
        if let Some(column) = points.iter().position(|v| !v.is_finite()) {
            let index = match &index_2 {
                Some(index_2) => format!("({}, {})", index_1[row], index_2[column]),
                None => format!("({})", index_1[column]),
            };
            fail!("{context}: value {} at {index} is not finite", points[column]);
        }
    }
    Ok(Table { index_1, index_2, values })
}
