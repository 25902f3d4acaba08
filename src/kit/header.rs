use std::path::Path;

use liberty_parse::liberty::Group;
use liberty_parse::Value;

use super::spans::cell_spans;
use crate::liberty::read::{load, parse, scaled};
use crate::{Error, Result};

/// What the characteriser takes from the header of the kit's TT Liberty.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library: String,
    /// `time_unit` in seconds (1ps gives 1e-12)
    pub time_unit: f64,
    /// `capacitive_load_unit` in farads (1,ff gives 1e-15)
    pub capacitive_load_unit: f64,
    /// `leakage_power_unit` in watts (1pW gives 1e-12)
    pub leakage_power_unit: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub process: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

pub fn read_header(liberty: &Path) -> Result<Header> {
    let text = load(liberty)?;
    let spans = cell_spans(liberty, &text)?;
    let header = match spans.first() {
        Some(span) => format!("{}\n}}\n", &text[..span.start]),
        None => text,
    };
    let library = parse(liberty, &header)?;

    let number = |name: &str| number_attribute(liberty, &library, name);
    let unit = |name: &str, units: &[(&str, f64)]| -> Result<f64> {
        match library.simple_attributes.get(name) {
            Some(Value::String(text)) => scaled(text, units)
                .ok_or_else(|| garbled(liberty, name, &format!("{text:?} is not a known unit"))),
            Some(other) => Err(garbled(
                liberty,
                name,
                &format!("{} is not a quoted unit", other.to_string()),
            )),
            None => Err(garbled(liberty, name, "is missing")),
        }
    };

    let capacitive_load_unit = match library.complex_attributes.get("capacitive_load_unit") {
        Some(values) => match values.as_slice() {
            [Value::Float(scale), Value::Expression(unit)] => {
                match unit.to_ascii_lowercase().as_str() {
                    "ff" => scale * 1e-15,
                    "pf" => scale * 1e-12,
                    _ => {
                        return Err(garbled(
                            liberty,
                            "capacitive_load_unit",
                            &format!("unit {unit:?} is not ff or pf"),
                        ))
                    }
                }
            }
            _ => {
                return Err(garbled(
                    liberty,
                    "capacitive_load_unit",
                    "is not (NUMBER, ff|pf)",
                ))
            }
        },
        None => return Err(garbled(liberty, "capacitive_load_unit", "is missing")),
    };

    Ok(Header {
        library: library.name.clone(),
        time_unit: unit("time_unit", &[("ps", 1e-12), ("ns", 1e-9)])?,
        capacitive_load_unit,
        leakage_power_unit: unit(
            "leakage_power_unit",
            &[("pw", 1e-12), ("nw", 1e-9), ("uw", 1e-6)],
        )?,
        voltage: number("nom_voltage")?,
        temperature: number("nom_temperature")?,
        process: number("nom_process")?,
        input_threshold_pct_rise: number("input_threshold_pct_rise")?,
        input_threshold_pct_fall: number("input_threshold_pct_fall")?,
        output_threshold_pct_rise: number("output_threshold_pct_rise")?,
        output_threshold_pct_fall: number("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: number("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: number("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: number("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: number("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: number("slew_derate_from_library")?,
    })
}

fn garbled(liberty: &Path, attribute: &str, problem: &str) -> Error {
    Error(format!(
        "{}: garbled header, attribute {attribute} {problem}",
        liberty.display()
    ))
}

fn number_attribute(liberty: &Path, library: &Group, name: &str) -> Result<f64> {
    let value = match library.simple_attributes.get(name) {
        Some(Value::Float(value)) => Some(*value),
        Some(Value::String(text)) => text.trim().parse::<f64>().ok(),
        Some(_) => None,
        None => return Err(garbled(liberty, name, "is missing")),
    };
    match value {
        Some(value) if value.is_finite() => Ok(value),
        _ => Err(garbled(liberty, name, "is not a number")),
    }
}
