use std::borrow::Cow;
use std::io::Read;
use std::path::{Path, PathBuf};

use liberty_parse::ast::{GroupItem, LibertyAst};
use liberty_parse::liberty::Group;
use liberty_parse::Value;

use crate::error::io_error;
use crate::{fail, Error, Result};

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

/// Index vectors of a cell's first delay table, in library units (ps and fF).
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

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

/// Kit files of one flavour (`R`, `L` or `SL`).
#[derive(Debug, Clone)]
pub struct Kit {
    pub flavour: String,
    pub netlist: PathBuf,
    pub models: PathBuf,
    pub osdi: PathBuf,
    pub lef: PathBuf,
    pub liberty: Vec<PathBuf>,
}

/// Kit files under `$PDK_ROOT` and `$FLOW_HOME`.
pub fn locate(flavour: &str) -> Result<Kit> {
    let pdk_root = environment("PDK_ROOT")?;
    let flow_home = environment("FLOW_HOME")?;
    locate_in(&pdk_root, &flow_home, flavour)
}

/// Kit files under the given roots, which stand for `$PDK_ROOT` and `$FLOW_HOME`.
pub fn locate_in(pdk_root: &Path, flow_home: &Path, flavour: &str) -> Result<Kit> {
    let threshold = match flavour {
        "R" => "RVT",
        "L" => "LVT",
        "SL" => "SLVT",
        _ => fail!("unknown flavour {flavour:?} (R, L or SL)"),
    };

    let asap7 = pdk_root.join("asap7");
    let platform = flow_home.join("platforms/asap7");
    let netlist = asap7.join(format!("netlist/asap7sc7p5t_28_{flavour}.sp"));
    let (models, osdi) = device_models_in(pdk_root);
    let lef = platform.join(format!("lef/asap7sc7p5t_28_{flavour}_1x_220121a.lef"));
    for file in [&netlist, &models, &osdi, &lef] {
        if !file.is_file() {
            fail!("{}: kit file not found (flavour {flavour})", file.display());
        }
    }

    // TT Liberty files
    let folder = platform.join("lib/NLDM");
    let entries = std::fs::read_dir(&folder).map_err(|e| io_error(&folder, e))?;
    let mut liberty = Vec::new();
    for entry in entries {
        let entry = entry.map_err(|e| io_error(&folder, e))?;
        let name = entry.file_name();
        let Some(name) = name.to_str() else { continue };
        let middle = name
            .strip_prefix("asap7sc7p5t_")
            .and_then(|rest| rest.strip_suffix(".lib.gz"));
        if middle.is_some_and(|middle| format!("_{middle}").contains(&format!("_{threshold}_TT_")))
        {
            liberty.push(entry.path());
        }
    }
    if liberty.is_empty() {
        fail!(
            "{}: no kit Liberty matches asap7sc7p5t_*_{threshold}_TT_*.lib.gz",
            folder.display()
        );
    }
    liberty.sort();

    Ok(Kit {
        flavour: flavour.to_string(),
        netlist,
        models,
        osdi,
        lef,
        liberty,
    })
}

/// The TT model file and the compiled model under `$PDK_ROOT`, which every flavour shares.
pub fn device_models() -> Result<(PathBuf, PathBuf)> {
    let (models, osdi) = device_models_in(&environment("PDK_ROOT")?);
    for file in [&models, &osdi] {
        if !file.is_file() {
            fail!("{}: kit file not found", file.display());
        }
    }
    Ok((models, osdi))
}

fn device_models_in(pdk_root: &Path) -> (PathBuf, PathBuf) {
    let models = pdk_root.join("asap7/models/ngspice/7nm_TT.pm");
    let osdi = pdk_root.join("asap7/models/osdi/bsimcmg.osdi");
    (models, osdi)
}

fn environment(variable: &str) -> Result<PathBuf> {
    match std::env::var_os(variable) {
        Some(value) if !value.is_empty() => Ok(PathBuf::from(value)),
        _ => fail!("environment variable {variable} is not set (kit files are found through it)"),
    }
}

/// The TT Liberty of the flavour that holds `cell`.
pub fn liberty_for(kit: &Kit, cell: &str) -> Result<PathBuf> {
    let mut holders = Vec::new();
    for path in &kit.liberty {
        let text = load(path)?;
        if cell_spans(path, &text)?
            .iter()
            .any(|span| span.name == cell)
        {
            holders.push(path.clone());
        }
    }
    match holders.len() {
        1 => Ok(holders.remove(0)),
        0 => fail!(
            "cell {cell} is in none of the kit Liberty files searched: {}",
            listing(&kit.liberty)
        ),
        _ => fail!(
            "cell {cell} is in more than one kit Liberty file: {}",
            listing(&holders)
        ),
    }
}

fn listing(paths: &[PathBuf]) -> String {
    let names: Vec<String> = paths.iter().map(|p| p.display().to_string()).collect();
    names.join(", ")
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

/// `"1ps"` with units `[("ps", 1e-12)]` gives 1e-12.
pub(crate) fn scaled(text: &str, units: &[(&str, f64)]) -> Option<f64> {
    let split = text.find(|c: char| c.is_ascii_alphabetic())?;
    let scale: f64 = text[..split].parse().ok()?;
    let suffix = text[split..].to_ascii_lowercase();
    let unit = units.iter().find(|(name, _)| *name == suffix)?.1;
    (scale.is_finite() && scale > 0.0).then_some(scale * unit)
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

/// Decompressed text of a Liberty, gzip or plain.
fn load(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|e| io_error(path, e))?;
    let mut text = String::new();
    if bytes.starts_with(&[0x1f, 0x8b]) {
        flate2::read::GzDecoder::new(bytes.as_slice())
            .read_to_string(&mut text)
            .map_err(|e| io_error(path, e))?;
    } else {
        text = String::from_utf8(bytes)
            .map_err(|_| Error(format!("{}: not UTF-8 text", path.display())))?;
    }
    Ok(text)
}

/// The one library group of the text, with cells and pins kept in file order.
pub(crate) fn parse(path: &Path, text: &str) -> Result<Group> {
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

/// A `cell (NAME) { ... }` group at library level, as byte offsets into the text.
struct CellSpan {
    name: String,
    start: usize,
    end: usize,
}

/// Every library-level cell group, found by a scan that skips comments and quoted strings.
fn cell_spans(path: &Path, text: &str) -> Result<Vec<CellSpan>> {
    let bytes = text.as_bytes();
    let identifier = |b: u8| b.is_ascii_alphanumeric() || b == b'_';
    let mut spans = Vec::new();
    let mut open: Option<(String, usize)> = None;
    let mut depth = 0usize;
    let mut i = 0;
    while i < bytes.len() {
        match bytes[i] {
            b'/' if bytes.get(i + 1) == Some(&b'*') => match text[i + 2..].find("*/") {
                Some(offset) => i += offset + 4,
                None => fail!("{}: comment not closed", path.display()),
            },
            b'"' => match text[i + 1..].find('"') {
                Some(offset) => i += offset + 2,
                None => fail!("{}: quoted string not closed", path.display()),
            },
            b'{' => {
                depth += 1;
                i += 1;
            }
            b'}' => {
                if depth == 0 {
                    fail!("{}: unbalanced braces", path.display());
                }
                depth -= 1;
                if depth == 1 {
                    if let Some((name, start)) = open.take() {
                        spans.push(CellSpan {
                            name,
                            start,
                            end: i + 1,
                        });
                    }
                }
                i += 1;
            }
            b'c' if depth == 1
                && open.is_none()
                && bytes[i..].starts_with(b"cell")
                && (i == 0 || !identifier(bytes[i - 1]))
                && !bytes.get(i + 4).copied().is_some_and(identifier) =>
            {
                match cell_opening(&text[i + 4..]) {
                    Some((name, brace)) => {
                        open = Some((name, i));
                        i += 4 + brace;
                    }
                    None => i += 4,
                }
            }
            _ => i += 1,
        }
    }
    if depth != 0 {
        fail!("{}: unbalanced braces", path.display());
    }
    Ok(spans)
}

/// After the keyword `cell`: the name and the offset of the opening brace.
fn cell_opening(rest: &str) -> Option<(String, usize)> {
    let after = rest.trim_start();
    let inner = after.strip_prefix('(')?;
    let close = inner.find(')')?;
    let name = inner[..close].trim().trim_matches('"').trim().to_string();
    let tail = &inner[close + 1..];
    if !tail.trim_start().starts_with('{') {
        return None;
    }
    let brace = rest.len() - tail.len() + (tail.len() - tail.trim_start().len());
    Some((name, brace))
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
