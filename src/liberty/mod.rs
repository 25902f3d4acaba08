pub mod comment;
pub mod compare;
pub mod pending;
pub mod read;
mod writer;

pub use writer::write_library;

use crate::kit::Header;

/// A 2-D NLDM table: rows follow `index_1` (input slew), columns `index_2` (load).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub sense: Sense,
    /// `when` and `sdf_cond`, only for a non-unate pin
    pub when: Option<String>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// Internal energy per transition, in the library's energy unit (fJ).
#[derive(Debug, Clone, PartialEq)]
pub struct InternalPower {
    pub related_pin: String,
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    /// in library units (fF)
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub max_capacitance: f64,
    pub timing: Vec<Timing>,
    pub internal_power: Vec<InternalPower>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    /// `None` for the cell's average
    pub when: Option<String>,
    /// in the library's leakage power unit (pW)
    pub value: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub output: OutputPin,
    pub leakage: Vec<Leakage>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    /// units, thresholds and conditions, as read from the kit header
    pub header: Header,
    pub comment: String,
    pub cells: Vec<Cell>,
}

impl Cell {
    /// The output function and every timing group's pin, sense and `when`, which every view of a cell
    /// must share, because only the netlist changes between views.
    pub fn logic(&self) -> String {
        let mut groups: Vec<String> = self
            .output
            .timing
            .iter()
            .map(|timing| format!("{} {:?} {}", timing.related_pin, timing.sense, timing.when.as_deref().unwrap_or("always")))
            .collect();
        groups.sort();
        format!("{} = {}; {}", self.output.name, self.output.function, groups.join(", "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> Table {
        Table { index_1: vec![1.0], index_2: vec![1.0], values: vec![vec![1.0]] }
    }

    fn timing(pin: &str, sense: Sense, when: Option<&str>) -> Timing {
        Timing {
            related_pin: pin.into(),
            sense,
            when: when.map(str::to_string),
            cell_rise: table(),
            cell_fall: table(),
            rise_transition: table(),
            fall_transition: table(),
        }
    }

    fn cell(function: &str, timing: Vec<Timing>) -> Cell {
        Cell {
            name: "X".into(),
            area: 1.0,
            inputs: vec![],
            output: OutputPin { name: "Y".into(), function: function.into(), max_capacitance: 1.0, timing, internal_power: vec![] },
            leakage: vec![],
        }
    }

    #[test]
    fn logic_names_function_and_groups_in_any_order() {
        let a = timing("A", Sense::NegativeUnate, None);
        let b = timing("B", Sense::PositiveUnate, Some("!A"));
        let reference = cell("!(A & B)", vec![a.clone(), b.clone()]);
        assert_eq!(reference.logic(), cell("!(A & B)", vec![b.clone(), a.clone()]).logic());
        assert_ne!(reference.logic(), cell("(A & B)", vec![a.clone(), b.clone()]).logic());
        assert_ne!(reference.logic(), cell("!(A & B)", vec![a.clone(), timing("B", Sense::NegativeUnate, Some("!A"))]).logic());
        assert_ne!(reference.logic(), cell("!(A & B)", vec![a.clone(), timing("B", Sense::PositiveUnate, Some("A"))]).logic());
        assert_ne!(reference.logic(), cell("!(A & B)", vec![a]).logic());
    }
}
