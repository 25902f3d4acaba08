use std::collections::BTreeMap;
use std::path::Path;

use crate::deck::spice;
use crate::error::io_error;
use crate::{fail, Result};

/// A transistor as the characteriser renames it, with its kit name kept.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub kit_name: String,
    pub model: String,
    pub fins: u32,
    pub length: String,
    /// drain, gate, source and bulk nodes as the kit labels them
    pub terminals: [String; 4],
}

#[derive(Debug, Clone)]
pub struct CellNetlist {
    pub cell: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// the `PM_*` parasitic subcircuits, as in the kit
    pub parasitics: Vec<String>,
    /// every other line of the cell subcircuit (R, C, X), as in the kit
    pub body: Vec<String>,
}

/// What an aged view changes on each device, keyed by the kit's device name (M0, M1, ...).
#[derive(Debug, Clone, PartialEq)]
pub enum Knob {
    /// Threshold shift ΔVth in volts, positive where the device gets slower. It is written as
    /// `delvtrand=-ΔVth` because a positive DELVTRAND lowers |Vth| in BSIM-CMG.
    Threshold(BTreeMap<String, f64>),
    /// Drain-current scale, written as `ids0mult=SCALE`.
    Current(BTreeMap<String, f64>),
}

impl Knob {
    /// The instance parameter written on each device line.
    pub fn parameter(&self) -> &'static str {
        match self {
            Knob::Threshold(_) => "delvtrand",
            Knob::Current(_) => "ids0mult",
        }
    }

    fn table(&self) -> &BTreeMap<String, f64> {
        match self {
            Knob::Threshold(table) | Knob::Current(table) => table,
        }
    }
}

/// Joins `+` continuation lines and keeps the line number of each statement.
fn statements(text: &str) -> Vec<(usize, String)> {
    let mut joined: Vec<(usize, String)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = joined.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        joined.push((number + 1, line.trim_end().to_string()));
    }
    joined
}

fn strip_annotations(line: &str) -> &str {
    match line.find('$') {
        Some(at) => line[..at].trim_end(),
        None => line,
    }
}

pub fn read(path: &Path, cell: &str) -> Result<CellNetlist> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    parse(&text, path, cell)
}

pub fn parse(text: &str, path: &Path, cell: &str) -> Result<CellNetlist> {
    let prefix = format!("PM_{cell}%");
    let mut parasitics = Vec::new();
    let mut found: Option<CellNetlist> = None;
    let mut current: Option<(String, Vec<String>)> = None;
    let mut inside_cell = false;

    for (number, line) in statements(text) {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            let words: Vec<&str> = trimmed.split_whitespace().collect();
            let Some(name) = words.get(1) else {
                fail!("{}:{}: .subckt with no name", path.display(), number);
            };
            if *name == cell {
                inside_cell = true;
                found = Some(CellNetlist {
                    cell: cell.to_string(),
                    ports: words[2..].iter().map(|w| w.to_string()).collect(),
                    devices: Vec::new(),
                    parasitics: Vec::new(),
                    body: Vec::new(),
                });
            } else if name.starts_with(&prefix) {
                current = Some((name.to_string(), vec![strip_annotations(trimmed).to_string()]));
            }
            continue;
        }
        if lower.starts_with(".ends") {
            if let Some((_, mut lines)) = current.take() {
                lines.push(".ends".to_string());
                parasitics.push(lines.join("\n"));
            }
            inside_cell = false;
            continue;
        }
        if let Some((_, lines)) = current.as_mut() {
            if !(trimmed.is_empty() || trimmed.starts_with('*')) {
                lines.push(strip_annotations(trimmed).to_string());
            }
            continue;
        }
        if !inside_cell || trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        let netlist = found.as_mut().expect("inside the cell");
        match trimmed.chars().next().map(|c| c.to_ascii_lowercase()) {
            Some('m') => netlist.devices.push(device(trimmed, path, number, cell)?),
            Some('r') | Some('c') | Some('x') => netlist.body.push(strip_annotations(trimmed).to_string()),
            _ => fail!("{}:{}: cell {}: cannot parse line '{}'", path.display(), number, cell, trimmed),
        }
    }

    let Some(mut netlist) = found else {
        fail!("{}: no subcircuit {}", path.display(), cell);
    };
    // a file cut off inside the cell would otherwise give a cell with devices missing
    if inside_cell {
        fail!("{}: cell {}: subcircuit has no .ends", path.display(), cell);
    }
    if let Some((name, _)) = current {
        fail!("{}: cell {}: subcircuit {} has no .ends", path.display(), cell, name);
    }
    if netlist.devices.is_empty() {
        fail!("{}: cell {} has no transistor", path.display(), cell);
    }
    netlist.parasitics = parasitics;
    Ok(netlist)
}

fn device(line: &str, path: &Path, number: usize, cell: &str) -> Result<Device> {
    let words: Vec<&str> = strip_annotations(line).split_whitespace().collect();
    let garbled = || crate::Error(format!("{}:{}: cell {}: cannot parse device line '{}'", path.display(), number, cell, line));
    if words.len() < 6 {
        return Err(garbled());
    }
    let mut fins = None;
    let mut length = None;
    for word in &words[6..] {
        let Some((key, value)) = word.split_once('=') else {
            return Err(garbled());
        };
        match key.to_ascii_lowercase().as_str() {
            "nfin" => fins = Some(value.parse::<u32>().map_err(|_| garbled())?),
            "l" => length = Some(value.to_string()),
            "w" => {}
            _ => return Err(garbled()),
        }
    }
    let (Some(fins), Some(length)) = (fins, length) else {
        return Err(garbled());
    };
    let kit_name = words[0].to_string();
    Ok(Device {
        name: format!("N{}", &kit_name[1..]),
        kit_name,
        model: words[5].to_string(),
        fins,
        length,
        terminals: [words[1], words[2], words[3], words[4]].map(String::from),
    })
}

impl CellNetlist {
    /// The netlist that is characterised and that `signoff` simulates. Devices start with N so that
    /// ngspice binds the OSDI model, and carry no `W=`, which the OSDI model refuses.
    pub fn render(&self, source: &Path) -> String {
        self.write(source, "", |_| String::new())
    }

    /// As `render`, with the knob's instance parameter on every device line.
    pub fn render_aged(&self, source: &Path, knob: &Knob) -> Result<String> {
        let mut values = BTreeMap::new();
        for (name, &value) in knob.table() {
            if !value.is_finite() {
                fail!("{}: cell {}: device {name}: {} value {value} is not a finite number", source.display(), self.cell, knob.parameter());
            }
            let value = match knob {
                Knob::Threshold(_) => -value,
                Knob::Current(_) if value <= 0.0 => {
                    fail!("{}: cell {}: device {name}: current scale {value} is not above zero", source.display(), self.cell);
                }
                Knob::Current(_) => value,
            };
            values.insert(name.clone(), value);
        }
        self.render_parameter(source, knob.parameter(), &values)
    }

    /// As `render`, with `parameter=VALUE` on every device line as given. Knob discovery uses it to try an
    /// instance parameter of the model before that parameter serves as a knob.
    pub fn render_parameter(&self, source: &Path, parameter: &str, values: &BTreeMap<String, f64>) -> Result<String> {
        let place = format!("{}: cell {}", source.display(), self.cell);

        // one value per device
        let mut written: BTreeMap<&str, String> = BTreeMap::new();
        for device in &self.devices {
            let name = device.kit_name.as_str();
            let Some(&value) = values.get(name) else {
                fail!("{place}: device {name} has no {parameter} value");
            };
            if !value.is_finite() {
                fail!("{place}: device {name}: {parameter} value {value} is not a finite number");
            }
            // a negated zero shift is -0, which would be written as -0.000000e0
            written.insert(name, spice(if value == 0.0 { 0.0 } else { value }));
        }
        if let Some(name) = values.keys().find(|name| !written.contains_key(name.as_str())) {
            fail!("{place}: {parameter} table names {name}, which is not a device of the cell");
        }

        Ok(self.write(source, &format!(", {parameter} per device"), |device| {
            format!(" {parameter}={}", written[device.kit_name.as_str()])
        }))
    }

    fn write(&self, source: &Path, note: &str, parameter: impl Fn(&Device) -> String) -> String {
        let mut out = String::new();
        out.push_str(&format!("* {} from {}, devices renamed M to N, W dropped{}\n", self.cell, source.display(), note));
        for block in &self.parasitics {
            out.push_str(block);
            out.push_str("\n\n");
        }
        out.push_str(&format!(".subckt {} {}\n", self.cell, self.ports.join(" ")));
        for device in &self.devices {
            let [drain, gate, source, bulk] = &device.terminals;
            out.push_str(&format!(
                "{} {} {} {} {} {} L={} nfin={}{}\n",
                device.name, drain, gate, source, bulk, device.model, device.length, device.fins, parameter(device)
            ));
        }
        for line in &self.body {
            out.push_str(line);
            out.push('\n');
        }
        out.push_str(".ends\n");
        out
    }

    /// Kit name, model, fins and terminals of every device, one per line.
    pub fn device_map(&self) -> String {
        let mut out = String::from("name\tkit_name\tmodel\tnfin\tdrain\tgate\tsource\tbulk\n");
        for d in &self.devices {
            out.push_str(&format!(
                "{}\t{}\t{}\t{}\t{}\n",
                d.name,
                d.kit_name,
                d.model,
                d.fins,
                d.terminals.join("\t")
            ));
        }
        out
    }
}
