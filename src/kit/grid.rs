use std::path::Path;

use liberty_parse::liberty::Group;
use liberty_parse::Value;

use super::spans::cell_spans;
use crate::liberty::read::{load, parse};
use crate::{fail, Error, Result};

/// Index vectors of a cell's first delay table, in library units (ps and fF).
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

pub fn read_grid(liberty: &Path, cell: &str) -> Result<Grid> {
    let text = load(liberty)?;
    let spans = cell_spans(liberty, &text)?;
    let Some(span) = spans.iter().find(|span| span.name == cell) else {
        fail!("{}: cell {cell} not found", liberty.display());
    };
    if spans.iter().filter(|span| span.name == cell).count() > 1 {
        fail!(
            "{}: cell {cell} is defined more than once",
            liberty.display()
        );
    }

    // Parse the header and this one cell only, which keeps debug builds quick.
    let excerpt = format!(
        "{}\n{}\n}}\n",
        &text[..spans[0].start],
        &text[span.start..span.end]
    );
    let library = parse(liberty, &excerpt)?;
    let context = |problem: &str| Error(format!("{}: cell {cell}: {problem}", liberty.display()));

    let Some(cell_group) = library
        .groups
        .iter()
        .find(|g| g.type_ == "cell" && g.name == cell)
    else {
        return Err(context("cell group lost in parsing"));
    };
    let output = cell_group
        .groups
        .iter()
        .find(|g| g.type_ == "pin" && is_output(g))
        .ok_or_else(|| context("no output pin"))?;
    let timing = output
        .groups
        .iter()
        .find(|g| g.type_ == "timing")
        .ok_or_else(|| context(&format!("output pin {} has no timing group", output.name)))?;
    let table = timing
        .groups
        .iter()
        .find(|g| g.type_ == "cell_rise" || g.type_ == "cell_fall")
        .ok_or_else(|| {
            context(&format!(
                "first timing group of pin {} has no cell_rise or cell_fall",
                output.name
            ))
        })?;

    let template = library
        .groups
        .iter()
        .find(|g| g.type_ == "lu_table_template" && g.name == table.name)
        .ok_or_else(|| {
            context(&format!(
                "lu_table_template {} not in the header",
                table.name
            ))
        })?;
    for (variable, expected) in [
        ("variable_1", "input_net_transition"),
        ("variable_2", "total_output_net_capacitance"),
    ] {
        match template.simple_attributes.get(variable) {
            Some(Value::Expression(found)) if found == expected => {}
            _ => {
                return Err(context(&format!(
                    "template {} does not have {variable} : {expected}",
                    table.name
                )))
            }
        }
    }

    let index = |name: &str| -> Result<Vec<f64>> {
        let (values, source) = match table.complex_attributes.get(name) {
            Some(values) => (values, table.type_.as_str()),
            None => match template.complex_attributes.get(name) {
                Some(values) => (values, "template"),
                None => {
                    return Err(context(&format!(
                        "{name} is in neither {} nor its template {}",
                        table.type_, table.name
                    )))
                }
            },
        };
        match values.as_slice() {
            [Value::FloatGroup(points)]
                if !points.is_empty()
                    && points.iter().all(|p| p.is_finite())
                    && points.windows(2).all(|pair| pair[0] < pair[1]) =>
            {
                Ok(points.clone())
            }
            _ => Err(context(&format!(
                "{name} of {source} {} is not an ascending list of numbers",
                table.name
            ))),
        }
    };

    Ok(Grid {
        template: table.name.clone(),
        index_1: index("index_1")?,
        index_2: index("index_2")?,
    })
}

fn is_output(pin: &Group) -> bool {
    match pin.simple_attributes.get("direction") {
        Some(Value::Expression(direction)) | Some(Value::String(direction)) => {
            direction == "output"
        }
        _ => false,
    }
}
