use std::path::{Path, PathBuf};

use crate::kit::netlist::{self, CellNetlist};
use crate::kit::{self, Direction, Grid, Header, Kit};
use crate::{fail, Result};

use crate::deck::spice;

use super::delay::START;
use super::logic::{self, SideState};

/// One cell of one flavour, with everything read from the kit.
#[derive(Debug, Clone)]
pub struct CellSetup {
    pub cell: String,
    pub kit: Kit,
    pub header: Header,
    pub grid: Grid,
    pub area: f64,
    pub inputs: Vec<String>,
    pub output: String,
    pub netlist: CellNetlist,
    /// the netlist file written for this view, which decks include
    pub netlist_path: PathBuf,
}

pub fn setup(cell: &str, kit: &Kit, view_dir: &Path) -> Result<CellSetup> {
    let liberty_path = kit::liberty_for(kit, cell)?;
    let header = kit::read_header(&liberty_path)?;
    let grid = kit::read_grid(&liberty_path, cell)?;
    let abstract_view = kit::read_abstract(&kit.lef, cell)?;
    let netlist = netlist::read(&kit.netlist, cell)?;

    let is_supply = |name: &str| name == "VDD" || name == "VSS";
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for port in &netlist.ports {
        if is_supply(port) {
            continue;
        }
        let Some((_, direction)) = abstract_view.pins.iter().find(|(name, _)| name == port) else {
            fail!("{}: cell {} has no pin {} that its netlist has", kit.lef.display(), cell, port);
        };
        match direction {
            Direction::Input => inputs.push(port.clone()),
            Direction::Output => outputs.push(port.clone()),
            Direction::Inout => fail!("{}: cell {} pin {} is inout", kit.lef.display(), cell, port),
        }
    }
    if outputs.len() != 1 {
        fail!("{}: cell {} has {} outputs, and one is supported", kit.lef.display(), cell, outputs.len());
    }
    for (pin, _) in &abstract_view.pins {
        if !netlist.ports.contains(pin) {
            fail!("{}: cell {} pin {} is not a port of its netlist", kit.netlist.display(), cell, pin);
        }
    }

    let netlist_path = view_dir.join(format!("{cell}.sp"));
    crate::error::write_atomic(&netlist_path, netlist.render(&kit.netlist).as_bytes())?;
    crate::error::write_atomic(&view_dir.join(format!("{cell}.devices.tsv")), netlist.device_map().as_bytes())?;
    // decks run in their own folders, so they include the netlist by its absolute path
    let netlist_path = std::fs::canonicalize(&netlist_path).map_err(|e| crate::error::io_error(&netlist_path, e))?;

    Ok(CellSetup {
        cell: cell.to_string(),
        kit: kit.clone(),
        header,
        grid,
        area: abstract_view.area(),
        inputs,
        output: outputs.remove(0),
        netlist,
        netlist_path,
    })
}

impl CellSetup {
    pub(super) fn includes(&self) -> Vec<PathBuf> {
        vec![self.kit.models.clone(), self.kit.osdi.clone(), self.netlist_path.clone()]
    }

    fn ports(&self) -> String {
        self.netlist.ports.iter().map(|p| p.to_lowercase()).collect::<Vec<_>>().join(" ")
    }

    pub(super) fn common(&self) -> Vec<(&'static str, String)> {
        vec![
            ("cell", self.cell.clone()),
            ("temp", format!("{}", self.header.temperature)),
            ("models", self.kit.models.display().to_string()),
            ("netlist", self.netlist_path.display().to_string()),
            ("vdd", format!("{}", self.header.voltage)),
            ("ports", self.ports()),
        ]
    }

    pub(super) fn vdd(&self) -> f64 {
        self.header.voltage
    }

    /// Seconds of input ramp from rail to rail for a table slew, by the thresholds of that edge.
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let h = &self.header;
        let share = if rising {
            (h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise) / 100.0
        } else {
            (h.slew_upper_threshold_pct_fall - h.slew_lower_threshold_pct_fall) / 100.0
        };
        slew * h.time_unit * h.slew_derate_from_library / share
    }

    /// The longer of the two input ramps, which sets the run's windows.
    pub(super) fn longest_ramp(&self, slew: f64) -> f64 {
        self.ramp(slew, true).max(self.ramp(slew, false))
    }

    /// Values of a deck that drives `pin` with a ramp from START in one side state.
    pub(super) fn pin_values(&self, pin: &str, state: &SideState, slew: f64) -> Vec<(&'static str, String)> {
        let mut values = self.common();
        values.extend([
            ("pin", pin.to_lowercase()),
            ("output", self.output.to_lowercase()),
            ("state", logic::condition(&state.levels)),
            ("slew", format!("{slew}")),
            ("t1", spice(START)),
            ("t1_end", spice(START + self.ramp(slew, true))),
            ("sources", self.side_sources(pin, state)),
        ]);
        values
    }

    fn side_sources(&self, pin: &str, state: &SideState) -> String {
        state
            .levels
            .iter()
            .filter(|(name, _)| name != pin)
            .map(|(name, high)| {
                format!("V{name} {} 0 dc {}", name.to_lowercase(), if *high { self.vdd() } else { 0.0 })
            })
            .collect::<Vec<_>>()
            .join("\n")
    }
}
