use std::path::{Path, PathBuf};

use crate::error::io_error;
use crate::liberty::read::load;
use crate::{fail, Result};

pub mod card;
mod grid;
mod header;
mod lef;
pub mod netlist;
mod spans;

pub use grid::{read_grid, Grid};
pub use header::{read_header, Header};
pub use lef::{read_abstract, Abstract, Direction};
use spans::cell_spans;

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
