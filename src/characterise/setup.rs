use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::kit::netlist::{self, CellNetlist};
use crate::kit::{self, Direction, Grid, Header, Kit};
use crate::{fail, Result};

use crate::deck::spice;

use super::delay::START;
use super::logic::{self, SideState};

/// Amperes drawn from VDD to ground, outside the cell, in the truth, delay and capacitance decks. VDD
/// reaches the cell through on PMOS in most states, and its branch current moves between Newton iterations
/// by more than ngspice's test of that branch lets pass (reltol of the current plus abstol, 1 pA), so gmin
/// and source stepping stalled and transients cut their step until they barely advanced. With the bias the
/// test is 100 pA. It returns to ground and not through VSS, so it changes no node voltage and no current
/// read through VSS or an input, and the delay deck's supply charge carries it as it carries leakage.
pub const SUPPLY_BIAS: f64 = 100e-9;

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

/// Where a view's netlist comes from: the fresh view writes it from the kit's, an aged view takes the one
/// that `ubage age` wrote.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum NetlistFile {
    Fresh,
    Aged,
}

/// Points added to a cell's kit grid, in library units. They apply to every view and flavour of the cell,
/// so all of its tables share one grid.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct ExtraPoints {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

impl ExtraPoints {
    pub fn is_empty(&self) -> bool {
        self.index_1.is_empty() && self.index_2.is_empty()
    }
}

/// The kit grid with the extra points merged in. A point already on the grid, a point outside it or a
/// point that is not a finite number is an error, because each would leave the table unchanged or
/// extrapolated.
pub fn merge_points(grid: &Grid, extra: &ExtraPoints, cell: &str) -> Result<Grid> {
    let merge = |axis: &str, kit_points: &[f64], added: &[f64]| -> Result<Vec<f64>> {
        let mut points = kit_points.to_vec();
        for &point in added {
            let (first, last) = (kit_points[0], kit_points[kit_points.len() - 1]);
            if !point.is_finite() || point <= first || point >= last {
                fail!("cell {cell}: added {axis} point {point} is not strictly inside the kit grid ({first} to {last})");
            }
            if points.iter().any(|&p| (p - point).abs() <= 1e-9 * p.abs().max(1.0)) {
                fail!("cell {cell}: added {axis} point {point} is already on the grid");
            }
            points.push(point);
        }
        points.sort_by(|a, b| a.partial_cmp(b).expect("finite"));
        Ok(points)
    };
    Ok(Grid {
        template: grid.template.clone(),
        index_1: merge("index_1", &grid.index_1, &extra.index_1)?,
        index_2: merge("index_2", &grid.index_2, &extra.index_2)?,
    })
}

/// Points that `ubage.toml` adds to one cell's grid (`[grid.CELL]`, by base name), with why.
#[derive(Debug, Clone, PartialEq, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridAddition {
    #[serde(default)]
    pub index_1: Vec<f64>,
    #[serde(default)]
    pub index_2: Vec<f64>,
    /// where signoff found a table outside its bound between grid points, and by how much
    pub reason: String,
}

/// The added points of every chosen cell of one flavour, by full cell name, and a sentence for the
/// library's `comment` on each. The view plays no part, so every view of a cell gets the same grid.
pub fn grid_additions(
    additions: &BTreeMap<String, GridAddition>,
    cells: &[String],
    chosen: &[String],
    flavour: &str,
) -> Result<(BTreeMap<String, ExtraPoints>, BTreeMap<String, String>)> {
    let mut points = BTreeMap::new();
    let mut notes = BTreeMap::new();
    for (base, addition) in additions {
        if !cells.contains(base) {
            fail!("[grid.{base}] names no cell of [build] cells");
        }
        if addition.index_1.is_empty() && addition.index_2.is_empty() {
            fail!("[grid.{base}] adds no point");
        }
        if addition.reason.trim().is_empty() {
            fail!("[grid.{base}] gives no reason");
        }
        if !chosen.contains(base) {
            continue;
        }
        let cell = format!("{base}_ASAP7_75t_{flavour}");
        let list = |values: &[f64]| values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(", ");
        let mut added = Vec::new();
        if !addition.index_1.is_empty() {
            added.push(format!("index_1 {} ps", list(&addition.index_1)));
        }
        if !addition.index_2.is_empty() {
            added.push(format!("index_2 {} fF", list(&addition.index_2)));
        }
        let reason = addition.reason.trim().trim_end_matches('.');
        notes.insert(cell.clone(), format!("The kit grid of {cell} gains {} in every view, because {reason}.", added.join(" and ")));
        points.insert(cell, ExtraPoints { index_1: addition.index_1.clone(), index_2: addition.index_2.clone() });
    }
    Ok((points, notes))
}

pub fn setup(cell: &str, kit: &Kit, view_dir: &Path) -> Result<CellSetup> {
    setup_view(cell, kit, view_dir, NetlistFile::Fresh, &ExtraPoints::default())
}

pub fn setup_view(cell: &str, kit: &Kit, view_dir: &Path, file: NetlistFile, extra: &ExtraPoints) -> Result<CellSetup> {
    let liberty_path = kit::liberty_for(kit, cell)?;
    let header = kit::read_header(&liberty_path)?;
    let grid = merge_points(&kit::read_grid(&liberty_path, cell)?, extra, cell)?;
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
    match file {
        NetlistFile::Fresh => {
            crate::error::write_atomic(&netlist_path, netlist.render(&kit.netlist).as_bytes())?;
            crate::error::write_atomic(&view_dir.join(format!("{cell}.devices.tsv")), netlist.device_map().as_bytes())?;
        }
        NetlistFile::Aged => check_aged(&netlist_path, cell)?,
    }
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

/// An aged netlist must exist and be the one written for this cell; `ubage age` writes it.
fn check_aged(path: &Path, cell: &str) -> Result<()> {
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            fail!("{}: no aged netlist of {cell}; ubage age writes it", path.display())
        }
        Err(error) => return Err(crate::error::io_error(path, error)),
    };
    let first = text.lines().next().unwrap_or_default();
    if !first.starts_with(&format!("* {cell} from ")) {
        fail!("{}: first line does not name cell {cell}: {first}", path.display());
    }
    if !text.contains(&format!("\n.subckt {cell} ")) {
        fail!("{}: no subcircuit {cell}", path.display());
    }
    Ok(())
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
            ("sources", [self.bias_source(), self.side_sources(pin, state)].join("\n").trim_end().to_string()),
        ]);
        values
    }

    pub(super) fn bias_source(&self) -> String {
        format!("IBIAS vdd 0 dc {}", spice(SUPPLY_BIAS))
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
