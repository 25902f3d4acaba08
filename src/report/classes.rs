use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::signoff::ReferenceEntry;
use crate::liberty::read::text_value;
use crate::{fail, Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Delay,
    Slew,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

/// Sense of an arc in our Liberty. A non-unate arc is an input pin whose timing groups to the
/// output carry both senses.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum ArcSense {
    Inverting,
    NonInverting,
    NonUnate,
}

/// Quantity, output edge and sense of a table entry.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct ArcClass {
    pub quantity: Quantity,
    pub edge: Edge,
    pub sense: ArcSense,
}

impl ArcClass {
    pub fn all() -> Vec<ArcClass> {
        let mut classes = Vec::new();
        for quantity in [Quantity::Delay, Quantity::Slew] {
            for edge in [Edge::Rise, Edge::Fall] {
                for sense in [ArcSense::Inverting, ArcSense::NonInverting, ArcSense::NonUnate] {
                    classes.push(ArcClass { quantity, edge, sense });
                }
            }
        }
        classes
    }

    pub(super) fn words(&self) -> [&'static str; 3] {
        let quantity = match self.quantity {
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
        };
        let edge = match self.edge {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        };
        let sense = match self.sense {
            ArcSense::Inverting => "inverting",
            ArcSense::NonInverting => "non-inverting",
            ArcSense::NonUnate => "non-unate",
        };
        [quantity, edge, sense]
    }

    /// `delay, rise, inverting`
    pub fn label(&self) -> String {
        self.words().join(", ")
    }

    /// `delay_rise_inverting`, for file names
    pub fn slug(&self) -> String {
        self.words().map(|word| word.replace('-', "_")).join("_")
    }
}

/// Quantity and output edge of a Liberty table name.
pub fn table_kind(table: &str) -> Option<(Quantity, Edge)> {
    match table {
        "cell_rise" => Some((Quantity::Delay, Edge::Rise)),
        "cell_fall" => Some((Quantity::Delay, Edge::Fall)),
        "rise_transition" => Some((Quantity::Slew, Edge::Rise)),
        "fall_transition" => Some((Quantity::Slew, Edge::Fall)),
        _ => None,
    }
}

/// Cell, related pin and output pin of a timing arc.
pub type ArcKey = (String, String, String);

/// The sense of every timing arc of our own Liberty, and the cells it holds.
#[derive(Debug, Clone, Default)]
pub struct Senses {
    pub arcs: BTreeMap<ArcKey, ArcSense>,
    /// the `when` of each conditional timing group, by arc
    pub whens: BTreeMap<ArcKey, Vec<String>>,
    pub cells: Vec<String>,
    pub path: PathBuf,
}

pub fn read_senses(text: &str, path: &Path) -> Result<Senses> {
    let parsed = liberty_parse::parse_lib(text).map_err(|e| {
        let report = e.to_string();
        let report: Vec<&str> = report.lines().take(12).collect();
        Error(format!("{}: Liberty does not parse:\n{}", path.display(), report.join("\n")))
    })?;
    let Some(library) = parsed.0.first() else {
        fail!("{}: no library group", path.display());
    };

    let mut found: BTreeMap<ArcKey, (bool, bool)> = BTreeMap::new();
    let mut whens: BTreeMap<ArcKey, Vec<String>> = BTreeMap::new();
    for (cell_name, cell) in &library.cells {
        for (pin_name, pin) in &cell.pins {
            for timing in pin.groups.iter().filter(|g| g.type_ == "timing") {
                let context = format!("{}: cell {cell_name}, pin {pin_name}", path.display());
                let Some(related) = timing.simple_attributes.get("related_pin").and_then(text_value) else {
                    fail!("{context}: timing group without related_pin");
                };
                let Some(sense) = timing.simple_attributes.get("timing_sense").and_then(text_value) else {
                    fail!("{context}: timing group from {related} without timing_sense");
                };
                let (positive, negative) = match sense {
                    "positive_unate" => (true, false),
                    "negative_unate" => (false, true),
                    "non_unate" => (true, true),
                    other => fail!("{context}: timing group from {related} has timing_sense {other}"),
                };
                if related.split_whitespace().next().is_none() {
                    fail!("{context}: timing group with an empty related_pin");
                }
                let when = timing.simple_attributes.get("when").and_then(text_value);
                for related_pin in related.split_whitespace() {
                    let key = (cell_name.clone(), related_pin.to_string(), pin_name.clone());
                    if let Some(when) = when {
                        whens.entry(key.clone()).or_default().push(when.to_string());
                    }
                    let seen = found.entry(key).or_default();
                    seen.0 |= positive;
                    seen.1 |= negative;
                }
            }
        }
    }

    let arcs = found
        .into_iter()
        .map(|(key, seen)| {
            let sense = match seen {
                (true, true) => ArcSense::NonUnate,
                (true, false) => ArcSense::NonInverting,
                _ => ArcSense::Inverting,
            };
            (key, sense)
        })
        .collect();
    let mut cells: Vec<String> = library.cells.keys().cloned().collect();
    cells.sort();
    Ok(Senses { arcs, whens, cells, path: path.to_path_buf() })
}

/// The arc class of one entry of signoff's reference CSV (`arc` as `A-Y`, or `A-Y@!B` for a group with a `when`).
/// A conditional entry takes the class of its pin, so both groups of an XNOR2 pin count as non-unate.
pub fn classify(entry: &ReferenceEntry, senses: &Senses) -> Result<ArcClass> {
    let Some((quantity, edge)) = table_kind(&entry.table) else {
        fail!("{} {}: table {} is not a delay or slew table", entry.cell, entry.arc, entry.table);
    };
    let (pins, when) = match entry.arc.split_once('@') {
        Some((pins, when)) => (pins, Some(when)),
        None => (entry.arc.as_str(), None),
    };
    let pins = pins.split_once('-').filter(|(from, to)| !from.is_empty() && !to.is_empty() && !to.contains('-'));
    let (Some((related, output)), true) = (pins, when.map_or(true, |w| !w.is_empty())) else {
        fail!("{}: arc {} is not of the form INPUT-OUTPUT or INPUT-OUTPUT@WHEN", entry.cell, entry.arc);
    };
    if !senses.cells.contains(&entry.cell) {
        fail!("{}: no cell {}", senses.path.display(), entry.cell);
    }
    let key = (entry.cell.clone(), related.to_string(), output.to_string());
    let Some(sense) = senses.arcs.get(&key) else {
        fail!("{}: cell {} has no timing group from {} to {}", senses.path.display(), entry.cell, related, output);
    };
    if let Some(when) = when {
        if !senses.whens.get(&key).is_some_and(|listed| listed.iter().any(|w| w == when)) {
            fail!(
                "{}: cell {} has no timing group from {} to {} when \"{}\"",
                senses.path.display(),
                entry.cell,
                related,
                output,
                when
            );
        }
    }
    Ok(ArcClass { quantity, edge, sense: *sense })
}

pub fn errors_by_class(entries: &[ReferenceEntry], senses: &Senses) -> Result<BTreeMap<ArcClass, Vec<f64>>> {
    let mut by_class: BTreeMap<ArcClass, Vec<f64>> = BTreeMap::new();
    for entry in entries {
        by_class.entry(classify(entry, senses)?).or_default().push(entry.error_pct());
    }
    Ok(by_class)
}
