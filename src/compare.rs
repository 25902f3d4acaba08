use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use liberty_parse::liberty::Group;
use liberty_parse::Value;
use serde::{Deserialize, Serialize};

use crate::error::io_error;
use crate::liberty::text_value;
use crate::{fail, Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Delay,
    Slew,
    Energy,
    Capacitance,
}

impl Quantity {
    pub const ALL: [Quantity; 4] = [Quantity::Delay, Quantity::Slew, Quantity::Energy, Quantity::Capacitance];

    pub fn name(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
            Quantity::Energy => "energy",
            Quantity::Capacitance => "capacitance",
        }
    }

    fn of_table(table: &str) -> Option<Quantity> {
        match table {
            "cell_rise" | "cell_fall" => Some(Quantity::Delay),
            "rise_transition" | "fall_transition" => Some(Quantity::Slew),
            "rise_power" | "fall_power" => Some(Quantity::Energy),
            "rise_capacitance" | "fall_capacitance" => Some(Quantity::Capacitance),
            _ => None,
        }
    }
}

/// One compared value of a cell, with the two figures.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub cell: String,
    /// arc or pin, table and index values, such as `A-Y negative_unate when !B cell_rise (20, 1.44)`
    pub place: String,
    pub old: f64,
    pub new: f64,
}

impl Entry {
    pub fn text(&self) -> String {
        format!("{} {}", self.cell, self.place)
    }

    /// |new - old| / |old| in percent. Equal zeros give 0 %, and a zero old value against a nonzero new one is an error.
    pub fn percent(&self) -> Result<f64> {
        if self.old == 0.0 {
            if self.new == 0.0 {
                return Ok(0.0);
            }
            fail!("{}: old value is 0 and new value is {}, so the difference has no percent", self.text(), self.new);
        }
        Ok((self.new - self.old).abs() / self.old.abs() * 100.0)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub value: f64,
    pub entry: Entry,
}

/// Count and worst differences of one quantity. The absolute difference is in ps for delay and slew and
/// in the library's own unit otherwise.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Figures {
    pub entries: usize,
    pub percent: Option<Worst>,
    pub absolute: Option<Worst>,
}

impl Figures {
    fn add(&mut self, entry: &Entry, percent: f64, absolute: f64) {
        self.entries += 1;
        if self.percent.as_ref().is_none_or(|worst| percent > worst.value) {
            self.percent = Some(Worst { value: percent, entry: entry.clone() });
        }
        if self.absolute.as_ref().is_none_or(|worst| absolute > worst.value) {
            self.absolute = Some(Worst { value: absolute, entry: entry.clone() });
        }
    }

    fn merge(&mut self, other: &Figures) {
        self.entries += other.entries;
        for (mine, theirs) in [(&mut self.percent, &other.percent), (&mut self.absolute, &other.absolute)] {
            if let Some(theirs) = theirs {
                if mine.as_ref().is_none_or(|worst| theirs.value > worst.value) {
                    *mine = Some(theirs.clone());
                }
            }
        }
    }
}

/// Every matched entry of two libraries, as figures per cell and quantity.
#[derive(Debug, Clone)]
pub struct Comparison {
    pub old: PathBuf,
    pub new: PathBuf,
    pub library: String,
    pub time_unit: String,
    pub cells: BTreeMap<String, BTreeMap<Quantity, Figures>>,
}

impl Comparison {
    pub fn figures(&self, cell: &str, quantity: Quantity) -> Figures {
        self.cells.get(cell).and_then(|by| by.get(&quantity)).cloned().unwrap_or_default()
    }

    /// Worst of the given quantities over every cell. Cells are taken in name order, so a tie goes to the first.
    pub fn worst(&self, quantities: &[Quantity]) -> Figures {
        let mut all = Figures::default();
        for by in self.cells.values() {
            for quantity in quantities {
                if let Some(figures) = by.get(quantity) {
                    all.merge(figures);
                }
            }
        }
        all
    }

    pub fn entries(&self) -> usize {
        self.worst(&Quantity::ALL).entries
    }
}

/// Compares every delay, slew, energy and capacitance entry of two Liberty files.
pub fn compare(old: &Path, new: &Path) -> Result<Comparison> {
    let old_library = read_library(old)?;
    let new_library = read_library(new)?;
    let sides = Sides { old, new };
    if old_library.time_unit != new_library.time_unit {
        fail!(
            "time_unit differs between {} ({}) and {} ({})",
            old.display(),
            old_library.time_unit,
            new.display(),
            new_library.time_unit
        );
    }
    if old_library.load_unit != new_library.load_unit {
        fail!(
            "capacitive_load_unit differs between {} ({}) and {} ({})",
            old.display(),
            old_library.load_unit,
            new.display(),
            new_library.load_unit
        );
    }
    let ps = old_library.time_unit_ps;

    let mut cells = BTreeMap::new();
    for (cell_name, old_cell, new_cell) in sides.pair(&old_library.cells, &new_library.cells, |name| format!("cell {name}"))? {
        let mut by: BTreeMap<Quantity, Figures> = BTreeMap::new();
        let mut add = |table: &str, place: String, old_value: f64, new_value: f64| -> Result<()> {
            let entry = Entry { cell: cell_name.clone(), place, old: old_value, new: new_value };
            let quantity = Quantity::of_table(table).expect("tables are filtered on reading");
            let mut absolute = (new_value - old_value).abs();
            if matches!(quantity, Quantity::Delay | Quantity::Slew) {
                absolute *= ps;
            }
            let percent = entry.percent().map_err(|e| Error(format!("{e} ({} against {})", old.display(), new.display())))?;
            by.entry(quantity).or_default().add(&entry, percent, absolute);
            Ok(())
        };

        let pin_label = |name: &String| format!("cell {cell_name}, pin {name}");
        for (pin_name, old_pin, new_pin) in sides.pair(&old_cell.pins, &new_cell.pins, pin_label)? {
            let context = format!("cell {cell_name}, pin {pin_name}");
            if old_pin.direction != new_pin.direction {
                fail!(
                    "{context}: direction is {} in {} and {} in {}",
                    old_pin.direction,
                    old.display(),
                    new_pin.direction,
                    new.display()
                );
            }

            // capacitance
            let label = |table: &&'static str| format!("{context}: {table}");
            for (table, old_value, new_value) in sides.pair(&old_pin.capacitance, &new_pin.capacitance, label)? {
                add(table, format!("{pin_name} {table}"), *old_value, *new_value)?;
            }

            // timing and internal energy
            for (kind, old_groups, new_groups) in
                [("timing", &old_pin.timing, &new_pin.timing), ("internal_power", &old_pin.power, &new_pin.power)]
            {
                let label = |key: &GroupKey| format!("{context}: {kind} group {}", key.arc(pin_name));
                for (key, old_tables, new_tables) in sides.pair(old_groups, new_groups, label)? {
                    let arc = key.arc(pin_name);
                    let label = |table: &String| format!("{context}: {kind} group {arc}: table {table}");
                    for (table, old_table, new_table) in sides.pair(old_tables, new_tables, label)? {
                        let table_context = format!("{context}: {kind} group {arc}: table {table}");
                        for index in ["index_1", "index_2"] {
                            let (old_points, new_points) = match index {
                                "index_1" => (Some(&old_table.index_1), Some(&new_table.index_1)),
                                _ => (old_table.index_2.as_ref(), new_table.index_2.as_ref()),
                            };
                            if old_points != new_points {
                                fail!(
                                    "{table_context}: {index} is {} in {} and {} in {}",
                                    points_text(old_points),
                                    old.display(),
                                    points_text(new_points),
                                    new.display()
                                );
                            }
                        }
                        for (row, (old_row, new_row)) in old_table.values.iter().zip(&new_table.values).enumerate() {
                            for (column, (old_value, new_value)) in old_row.iter().zip(new_row).enumerate() {
                                let index = match &old_table.index_2 {
                                    Some(index_2) => format!("({}, {})", old_table.index_1[row], index_2[column]),
                                    None => format!("({})", old_table.index_1[column]),
                                };
                                add(table, format!("{arc} {table} {index}"), *old_value, *new_value)?;
                            }
                        }
                    }
                }
            }
        }
        cells.insert(cell_name.clone(), by);
    }

    let comparison = Comparison {
        old: old.to_path_buf(),
        new: new.to_path_buf(),
        library: old_library.name,
        time_unit: old_library.time_unit,
        cells,
    };
    for quantity in Quantity::ALL {
        if comparison.worst(&[quantity]).entries == 0 {
            fail!("no {} entry in {} and {} to compare", quantity.name(), old.display(), new.display());
        }
    }
    Ok(comparison)
}

fn points_text(points: Option<&Vec<f64>>) -> String {
    match points {
        Some(points) => {
            let texts: Vec<String> = points.iter().map(f64::to_string).collect();
            format!("({})", texts.join(", "))
        }
        None => "missing".into(),
    }
}

struct Sides<'a> {
    old: &'a Path,
    new: &'a Path,
}

impl Sides<'_> {
    /// Items of two maps by key. A key on one side only is an error that names it and both files.
    fn pair<'m, K: Ord, V>(
        &self,
        old: &'m BTreeMap<K, V>,
        new: &'m BTreeMap<K, V>,
        label: impl Fn(&K) -> String,
    ) -> Result<Vec<(&'m K, &'m V, &'m V)>> {
        for (key, _) in old.iter().filter(|(key, _)| !new.contains_key(key)) {
            fail!("{} is in {} and not in {}", label(key), self.old.display(), self.new.display());
        }
        for (key, _) in new.iter().filter(|(key, _)| !old.contains_key(key)) {
            fail!("{} is in {} and not in {}", label(key), self.new.display(), self.old.display());
        }
        Ok(old.iter().map(|(key, value)| (key, value, &new[key])).collect())
    }
}

/// A timing or internal_power group is matched by these.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
struct GroupKey {
    related_pin: String,
    sense: Option<String>,
    when: Option<String>,
}

impl GroupKey {
    /// `A-Y negative_unate when !B`
    fn arc(&self, pin: &str) -> String {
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
struct Table {
    index_1: Vec<f64>,
    /// `None` for a table of one variable
    index_2: Option<Vec<f64>>,
    /// rows follow index_1 and columns index_2, or one row along index_1
    values: Vec<Vec<f64>>,
}

type Tables = BTreeMap<String, Table>;

#[derive(Debug, Default)]
struct Pin {
    direction: String,
    capacitance: BTreeMap<&'static str, f64>,
    timing: BTreeMap<GroupKey, Tables>,
    power: BTreeMap<GroupKey, Tables>,
}

#[derive(Debug, Default)]
struct Cell {
    pins: BTreeMap<String, Pin>,
}

#[derive(Debug)]
struct Library {
    name: String,
    time_unit: String,
    time_unit_ps: f64,
    load_unit: String,
    cells: BTreeMap<String, Cell>,
}

fn value_text(value: &Value) -> String {
    match value {
        Value::Bool(flag) => flag.to_string(),
        Value::Float(number) => number.to_string(),
        Value::FloatGroup(points) => points_text(Some(points)),
        Value::String(text) | Value::Expression(text) => text.clone(),
    }
}

fn read_library(path: &Path) -> Result<Library> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    let library = crate::kit::parse(path, &text)?;

    // units
    let time_unit = match library.simple_attributes.get("time_unit").and_then(text_value) {
        Some(text) => text.to_string(),
        None => fail!("{}: no time_unit", path.display()),
    };
    let Some(time_unit_ps) = crate::kit::scaled(&time_unit, &[("ps", 1.0), ("ns", 1e3)]) else {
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

/// Where `ubage compare` reads and writes, and what made the two libraries.
#[derive(Debug, Clone)]
pub struct Inputs {
    pub old: PathBuf,
    pub new: PathBuf,
    pub out: PathBuf,
    pub summary: PathBuf,
    pub old_commit: Option<String>,
    pub new_commit: Option<String>,
    /// the command that built both libraries
    pub command: Option<String>,
}

impl Inputs {
    pub fn command_line(&self) -> String {
        let mut line = format!(
            "ubage compare --old {} --new {} --out {} --summary {}",
            self.old.display(),
            self.new.display(),
            self.out.display(),
            self.summary.display()
        );
        for (flag, value) in [("--old-commit", &self.old_commit), ("--new-commit", &self.new_commit), ("--command", &self.command)] {
            if let Some(value) = value {
                line.push_str(&format!(" {flag} '{}'", value.replace('\'', "'\\''")));
            }
        }
        line
    }
}

/// The figures that other reports quote, as written to the JSON summary.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Summary {
    pub old: PathBuf,
    pub new: PathBuf,
    // null is allowed, and a missing field is still an error
    #[serde(deserialize_with = "Option::deserialize")]
    pub old_commit: Option<String>,
    #[serde(deserialize_with = "Option::deserialize")]
    pub new_commit: Option<String>,
    #[serde(deserialize_with = "Option::deserialize")]
    pub command: Option<String>,
    pub entries: usize,
    pub worst_delay_slew_pct: f64,
    pub worst_delay_slew_pct_entry: String,
    pub worst_delay_slew_ps: f64,
    pub worst_delay_slew_ps_entry: String,
    pub worst_energy_pct: f64,
    pub worst_energy_pct_entry: String,
    /// in the library's energy unit (capacitive_load_unit times a volt squared)
    pub worst_energy: f64,
    pub worst_energy_entry: String,
    pub worst_capacitance_pct: f64,
    pub worst_capacitance_pct_entry: String,
}

pub fn read_summary(path: &Path) -> Result<Summary> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    let summary: Summary = serde_json::from_str(&text).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
    let figures = [
        summary.worst_delay_slew_pct,
        summary.worst_delay_slew_ps,
        summary.worst_energy_pct,
        summary.worst_energy,
        summary.worst_capacitance_pct,
    ];
    if figures.iter().any(|v| !v.is_finite() || *v < 0.0) || summary.entries == 0 {
        fail!("{}: a worst figure is negative or not finite, or no entry was compared", path.display());
    }
    Ok(summary)
}

/// The markdown report, its JSON summary and the comparison they were written from.
#[derive(Debug, Clone)]
pub struct Written {
    pub text: String,
    pub summary: Summary,
    pub comparison: Comparison,
}

fn worst_of(comparison: &Comparison, quantities: &[Quantity]) -> (Worst, Worst) {
    let figures = comparison.worst(quantities);
    (figures.percent.expect("every quantity has entries"), figures.absolute.expect("every quantity has entries"))
}

pub fn report(inputs: &Inputs) -> Result<Written> {
    let comparison = compare(&inputs.old, &inputs.new)?;
    let timing = [Quantity::Delay, Quantity::Slew];
    let (timing_pct, timing_ps) = worst_of(&comparison, &timing);
    let (energy_pct, energy) = worst_of(&comparison, &[Quantity::Energy]);
    let (capacitance_pct, _) = worst_of(&comparison, &[Quantity::Capacitance]);
    let timing_entries = comparison.worst(&timing).entries;

    let summary = Summary {
        old: inputs.old.clone(),
        new: inputs.new.clone(),
        old_commit: inputs.old_commit.clone(),
        new_commit: inputs.new_commit.clone(),
        command: inputs.command.clone(),
        entries: comparison.entries(),
        worst_delay_slew_pct: timing_pct.value,
        worst_delay_slew_pct_entry: timing_pct.entry.text(),
        worst_delay_slew_ps: timing_ps.value,
        worst_delay_slew_ps_entry: timing_ps.entry.text(),
        worst_energy_pct: energy_pct.value,
        worst_energy_pct_entry: energy_pct.entry.text(),
        worst_energy: energy.value,
        worst_energy_entry: energy.entry.text(),
        worst_capacitance_pct: capacitance_pct.value,
        worst_capacitance_pct_entry: capacitance_pct.entry.text(),
    };

    let at = |commit: &Option<String>| commit.as_ref().map(|c| format!(" (ubage at {c})")).unwrap_or_default();
    let mut out = String::new();
    out.push_str(&format!("# Liberty comparison of {}\n\n", comparison.library));
    out.push_str(&format!(
        "Written by `ubage compare` from the old Liberty `{}`{} and the new Liberty `{}`{}.\n\n",
        inputs.old.display(),
        at(&inputs.old_commit),
        inputs.new.display(),
        at(&inputs.new_commit)
    ));
    if let Some(command) = &inputs.command {
        out.push_str(&format!("Both libraries were built by `{command}`, and this report by\n\n"));
    } else {
        out.push_str("The report was written by\n\n");
    }
    out.push_str(&format!("    {}\n\n", inputs.command_line()));
    out.push_str(&format!(
        "Every entry of the matched tables and every input pin capacitance is compared, {} in all, and leakage, area and max_capacitance are not. A difference in percent is |new - old| / |old| × 100, \
         and the absolute difference is in ps for delay and slew (the library's time_unit is {}) and in the library's own unit for energy and capacitance. \
         An entry is named by its arc or pin, its table and its index_1 and index_2 values.\n\n",
        summary.entries, comparison.time_unit
    ));
    out.push_str(&format!(
        "Over the {timing_entries} delay and slew entries, the worst difference is {:.3} % at {} and the worst absolute difference is {:.3} ps at {}.\n",
        timing_pct.value,
        timing_pct.entry.text(),
        timing_ps.value,
        timing_ps.entry.text()
    ));

    for quantity in Quantity::ALL {
        let unit = match quantity {
            Quantity::Delay | Quantity::Slew => "ps",
            Quantity::Energy | Quantity::Capacitance => "library unit",
        };
        let mut title = quantity.name().to_string();
        title[..1].make_ascii_uppercase();
        out.push_str(&format!("\n## {title}\n\n"));
        if quantity == Quantity::Energy {
            out.push_str(
                "Internal energy changes sign within some tables, so an entry near zero can show a large percent with a small absolute difference.\n\n",
            );
        }
        out.push_str(&format!("| cell | entries | worst | at | worst absolute ({unit}) | at |\n|---|---|---|---|---|---|\n"));
        for cell in comparison.cells.keys() {
            let figures = comparison.figures(cell, quantity);
            match (&figures.percent, &figures.absolute) {
                (Some(percent), Some(absolute)) => out.push_str(&format!(
                    "| {cell} | {} | {:.3} % | {} | {:.4} | {} |\n",
                    figures.entries, percent.value, percent.entry.place, absolute.value, absolute.entry.place
                )),
                _ => out.push_str(&format!("| {cell} | 0 | none | | none | |\n")),
            }
        }
    }

    Ok(Written { text: out, summary, comparison })
}
