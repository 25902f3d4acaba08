use std::path::Path;

use crate::error::io_error;
use crate::{fail, Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// Pin directions and size from the kit LEF.
#[derive(Debug, Clone, PartialEq)]
pub struct Abstract {
    pub width: f64,
    pub height: f64,
    pub pins: Vec<(String, Direction)>,
}

impl Abstract {
    pub fn area(&self) -> f64 {
        self.width * self.height
    }
}

pub fn read_abstract(lef: &Path, cell: &str) -> Result<Abstract> {
    let text = std::fs::read_to_string(lef).map_err(|e| io_error(lef, e))?;
    let tokens: Vec<&str> = text
        .lines()
        .map(|line| line.split('#').next().unwrap_or(""))
        .flat_map(str::split_whitespace)
        .collect();
    let context = |problem: &str| Error(format!("{}: macro {cell}: {problem}", lef.display()));

    let Some(first) = tokens
        .windows(2)
        .position(|pair| pair[0] == "MACRO" && pair[1] == cell)
    else {
        fail!("{}: macro {cell} not found", lef.display());
    };

    let mut size = None;
    let mut pins: Vec<(String, Direction)> = Vec::new();
    let mut i = first + 2;
    loop {
        match tokens.get(i).copied() {
            None => return Err(context("no END before the end of the file")),
            Some("END") if tokens.get(i + 1) == Some(&cell) => break,
            Some("SIZE") => {
                size = match &tokens[i..] {
                    [_, width, "BY", height, ";", ..] => {
                        match (width.parse::<f64>(), height.parse::<f64>()) {
                            (Ok(width), Ok(height)) if width > 0.0 && height > 0.0 => {
                                Some((width, height))
                            }
                            _ => return Err(context("SIZE is not two positive numbers")),
                        }
                    }
                    _ => return Err(context("SIZE is not W BY H ;")),
                };
                i += 5;
            }
            Some("PIN") => {
                let name = tokens
                    .get(i + 1)
                    .copied()
                    .ok_or_else(|| context("PIN without a name"))?;
                let mut direction = None;
                let mut j = i + 2;
                loop {
                    match tokens.get(j).copied() {
                        None => return Err(context(&format!("pin {name} has no END"))),
                        Some("END") if tokens.get(j + 1) == Some(&name) => break,
                        Some("DIRECTION") => {
                            let found =
                                match (tokens.get(j + 1).copied(), tokens.get(j + 2).copied()) {
                                    (Some("INPUT"), Some(";")) => Direction::Input,
                                    (Some("OUTPUT"), Some(";")) => Direction::Output,
                                    (Some("INOUT"), Some(";")) => Direction::Inout,
                                    _ => {
                                        return Err(context(&format!(
                                            "pin {name} has a DIRECTION we do not read"
                                        )))
                                    }
                                };
                            if direction.replace(found).is_some() {
                                return Err(context(&format!(
                                    "pin {name} has two DIRECTION statements"
                                )));
                            }
                            j += 3;
                        }
                        Some(_) => j += 1,
                    }
                }
                let direction =
                    direction.ok_or_else(|| context(&format!("pin {name} has no DIRECTION")))?;
                pins.push((name.to_string(), direction));
                i = j + 2;
            }
            Some(_) => i += 1,
        }
    }

    let (width, height) = size.ok_or_else(|| context("no SIZE"))?;
    Ok(Abstract {
        width,
        height,
        pins,
    })
}
