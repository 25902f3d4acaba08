use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::read::{points_text, read_library, GroupKey};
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
