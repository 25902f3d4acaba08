use std::path::{Path, PathBuf};

use crate::deck::{fill, spice, IDVG};
use crate::error::{io_error, write_atomic};
use crate::kit::netlist::{CellNetlist, Device};
use crate::pool::{Job, Outcome, Pool};
use crate::proof::threshold::{self, Polarity, Sweep};
use crate::{fail, Error, Result};

/// The device models of the R, L and SL cells.
pub const MODELS: [&str; 6] = ["nmos_rvt", "nmos_lvt", "nmos_slvt", "pmos_rvt", "pmos_lvt", "pmos_slvt"];

pub const FINS: u32 = 3;
/// drawn gate length, metres
pub const LENGTH: f64 = 20e-9;
pub const TEMPERATURE: f64 = 25.0;
pub const SUPPLY: f64 = 0.7;
pub const DRAIN_BIAS: f64 = 0.05;
pub const GATE_STEP: f64 = 1e-3;

/// Where the proof and probe decks find the kit and write their device netlists.
#[derive(Debug, Clone)]
pub struct Bench {
    pub models: PathBuf,
    pub folder: PathBuf,
}

/// One device's sweep and operating point.
#[derive(Debug, Clone)]
pub struct Measured {
    pub model: String,
    /// requested shift in volts, 0 for the fresh device
    pub request: f64,
    pub weff: f64,
    pub leff: f64,
    /// |Vth| of the model's operating point at Vgs = 0 and |Vds| = 50 mV
    pub vth: f64,
    pub sweep: Sweep,
}

/// A lone device of the proof as a subcircuit, so that the netlist writer writes its knob.
pub fn device_cell(model: &str) -> CellNetlist {
    lone_device(&format!("ubage_{model}"), model, FINS, &kit_length(LENGTH))
}

/// A length as the kit's netlists write it (`2e-08`). The netlist text keys the run cache, so the lone
/// device keeps the spelling it was first run with.
fn kit_length(metres: f64) -> String {
    let text = format!("{metres:e}");
    let Some((mantissa, exponent)) = text.split_once('e') else {
        return text;
    };
    let (sign, digits) = match exponent.strip_prefix('-') {
        Some(digits) => ("-", digits),
        None => ("+", exponent),
    };
    format!("{mantissa}e{sign}{digits:0>2}")
}

/// One device `N1` (kit name `M1`) with ports d, g, s and b.
pub fn lone_device(cell: &str, model: &str, fins: u32, length: &str) -> CellNetlist {
    let ports: Vec<String> = ["d", "g", "s", "b"].map(String::from).to_vec();
    CellNetlist {
        cell: cell.to_string(),
        ports: ports.clone(),
        devices: vec![Device {
            name: "N1".into(),
            kit_name: "M1".into(),
            model: model.to_string(),
            fins,
            length: length.to_string(),
            terminals: [0, 1, 2, 3].map(|i| ports[i].clone()),
        }],
        parasitics: Vec::new(),
        body: Vec::new(),
    }
}

impl Bench {
    /// Writes a device netlist under the bench folder and returns its absolute path.
    pub fn write_netlist(&self, stem: &str, text: &str) -> Result<PathBuf> {
        let path = self.folder.join("netlists").join(format!("{stem}.sp"));
        write_atomic(&path, text.as_bytes())?;
        std::fs::canonicalize(&path).map_err(|e| io_error(&path, e))
    }

    pub fn includes(&self, netlist: &Path, pool: &Pool) -> Vec<PathBuf> {
        vec![self.models.clone(), pool.osdi.clone(), netlist.to_path_buf()]
    }

    /// The deck and netlist are named by the parameter that the netlist writer put on the device, so
    /// the fresh sweep of discovery and of the proof is one deck and runs once.
    pub fn sweep_job(&self, pool: &Pool, model: &str, text: &str) -> Result<Job> {
        let polarity = Polarity::of_model(model)?;
        let sign = polarity.sign();
        let Some(label) = text
            .lines()
            .find(|line| line.starts_with("N1 "))
            .and_then(|line| line.split_whitespace().last())
            .filter(|word| word.contains('='))
        else {
            fail!("shift proof {model}: the device netlist has no N1 line with a parameter");
        };
        let netlist = self.write_netlist(&format!("{model}_{}", label.replace('=', "_")), text)?;
        let deck = fill(
            IDVG,
            &[
                ("model", model.to_string()),
                ("fins", FINS.to_string()),
                ("label", label.to_string()),
                ("temp", format!("{TEMPERATURE}")),
                ("models", self.models.display().to_string()),
                ("netlist", netlist.display().to_string()),
                ("vds", spice(sign * DRAIN_BIAS)),
                ("cell", device_cell(model).cell),
                ("gate_stop", spice(sign * SUPPLY)),
                ("gate_step", spice(sign * GATE_STEP)),
            ],
        )?;
        Ok(Job {
            label: format!("shift proof {model} {label}"),
            deck,
            includes: self.includes(&netlist, pool),
            measures: ["weff", "leff", "vth"].map(String::from).to_vec(),
            outputs: vec!["idvg.txt".into()],
            retry: None,
        })
    }
}

pub fn measure(job: &Job, outcome: &Outcome, model: &str, request: f64) -> Result<Measured> {
    let polarity = Polarity::of_model(model)?;
    let Some(bytes) = outcome.files.get("idvg.txt") else {
        fail!("{}: the run gave no idvg.txt", job.label);
    };
    let text = String::from_utf8_lossy(bytes);
    let sweep = threshold::parse_sweep(&text, polarity).map_err(|e| Error(format!("{}: idvg.txt: {}", job.label, e)))?;
    let vth = match polarity {
        Polarity::N => outcome.measures["vth"],
        Polarity::P => -outcome.measures["vth"],
    };
    if vth <= 0.0 {
        fail!("{}: the model's vth is {} V, which has the wrong sign for {}", job.label, outcome.measures["vth"], model);
    }
    Ok(Measured {
        model: model.to_string(),
        request,
        weff: outcome.measures["weff"],
        leff: outcome.measures["leff"],
        vth,
        sweep,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_as_the_kit_writes_them() {
        assert_eq!(kit_length(20e-9), "2e-08");
        assert_eq!(kit_length(16e-9), "1.6e-08");
        assert_eq!(kit_length(1e-10), "1e-10");
        assert_eq!(kit_length(2e20), "2e+20");
        assert_eq!(device_cell("pmos_slvt").devices[0].length, kit_length(LENGTH));
    }
}
