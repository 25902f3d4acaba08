use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::aging::bti::Dielectric;
use crate::aging::coefficients::{Calibration, Coefficients, Polarity};
use crate::aging::extrapolate::{one_shot, step_times, stepped, Shift, Stress};
use crate::aging::idsat::IdsatBench;
use crate::aging::stress::{kelvin, rates, Model, Rates};
use crate::aging::waveform::{from_wrdata, stress_job, Probe, StressRun, Waveform};
use crate::aging::workload::Workload;
use crate::characterise::setup::CellSetup;
use crate::deck::spice;
use crate::error::{io_error, write_atomic};
use crate::kit::netlist::{CellNetlist, Device, Knob};
use crate::pool::{Counts, Job, Outcome, Pool};
use crate::proof::bench::Bench;
use crate::{fail, Result};

/// Step cap of a cell's stress transient. The integral of A^(1/n) is taken on the simulator's own points, and
/// HCI builds up only during output edges of a few tens of picoseconds, so the cap keeps several points on each.
pub const STRESS_STEP: f64 = 2e-12;

/// Span and step cap of the DC stress of method 3, as in the calibration.
const DC_SPAN: f64 = 1e-9;
const DC_STEP: f64 = 1e-11;

/// The four end-of-life views, each with its own way of ageing a cell.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Method {
    /// method 1, one-shot threshold shifts from the fresh transient
    OneShot,
    /// the reference, threshold shifts stepped in log time
    Stepped,
    /// method 2, drain-current scale for the one-shot shift
    Current,
    /// method 3, DC BTI stress with no recovery plus the HCI of method 1
    Dc,
}

impl Method {
    pub const ALL: [Method; 4] = [Method::OneShot, Method::Stepped, Method::Current, Method::Dc];

    pub fn view(self) -> &'static str {
        match self {
            Method::OneShot => "tt_eol_vth",
            Method::Stepped => "tt_eol_step",
            Method::Current => "tt_eol_ids",
            Method::Dc => "tt_eol_dc",
        }
    }

    pub fn from_view(view: &str) -> Option<Method> {
        Method::ALL.into_iter().find(|method| method.view() == view)
    }

    pub fn describe(self) -> &'static str {
        match self {
            Method::OneShot => "method 1, one-shot threshold shifts from the fresh stress transient",
            Method::Stepped => "the reference, threshold shifts stepped in log time with the stress transient rerun at each step",
            Method::Current => "method 2, each device's drain current scaled by the Idsat loss of its one-shot shift",
            Method::Dc => "method 3, BTI of DC stress at full gate drive with no recovery plus the one-shot HCI shift",
        }
    }
}

/// One device of an aged view: the stress it was aged by, its shift, and what its netlist line carries.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceShift {
    pub device: Device,
    pub rates: Rates,
    pub shift: Shift,
    /// Idsat loss at `shift`, as a fraction
    pub loss: f64,
    /// `delvtrand` or `ids0mult`
    pub knob: &'static str,
    pub value: f64,
}

/// One cell aged in every view.
#[derive(Debug, Clone)]
pub struct CellAging {
    pub cell: String,
    /// input pins in port order with their periods, and the stress load in farads
    pub inputs: Vec<(String, f64)>,
    pub load: f64,
    pub views: BTreeMap<Method, Vec<DeviceShift>>,
    /// the total shift of each device after each step of the reference
    pub history: Vec<Vec<f64>>,
}

/// Counts of the stress transients and of the Idsat runs, apart, because the budget is set on the first.
#[derive(Debug, Clone, Default)]
pub struct AgingCounts {
    pub stress: Counts,
    pub idsat: Counts,
    pub stress_seconds: f64,
}

pub struct Ager<'a> {
    pub coefficients: &'a Coefficients,
    pub calibration: &'a Calibration,
    pub workload: &'a Workload,
    pub pool: &'a Pool,
    /// the build folder
    pub out: PathBuf,
    pub dielectrics: BTreeMap<String, Dielectric>,
    pub counts: AgingCounts,
    /// step cap of the stress transients, `STRESS_STEP` but in a study of the cap
    pub step_cap: f64,
}

/// A cell's stress bench: the probe of every device and the deck's fixed part.
struct StressBench {
    setup: CellSetup,
    probes: Vec<Probe>,
    sources: String,
    window: (f64, f64),
    inputs: Vec<(String, f64)>,
    load: f64,
}

/// The simulator's vector of a terminal node: a port is a net of the deck, any other node lies inside X1.
fn node_vector(netlist: &CellNetlist, node: &str) -> String {
    if netlist.ports.iter().any(|port| port == node) {
        format!("v({})", node.to_lowercase())
    } else {
        format!("v(x1.{})", node.to_lowercase())
    }
}

pub fn probes(netlist: &CellNetlist) -> Vec<Probe> {
    netlist
        .devices
        .iter()
        .map(|device| Probe {
            device: device.clone(),
            nodes: device.terminals.clone().map(|node| node_vector(netlist, &node)),
            path: format!("n.x1.{}", device.name.to_lowercase()),
        })
        .collect()
}

/// The DC bench of method 3: every device of the cell alone, gate at full drive, drain, source and bulk at 0.
pub fn dc_netlist(netlist: &CellNetlist) -> Result<CellNetlist> {
    let mut devices = Vec::new();
    for device in &netlist.devices {
        let gate = match Polarity::of_model(&device.model)? {
            Polarity::N => "gn",
            Polarity::P => "gp",
        };
        devices.push(Device { terminals: ["d", gate, "0", "0"].map(String::from), ..device.clone() });
    }
    Ok(CellNetlist {
        cell: format!("ubage_dc_{}", netlist.cell),
        ports: ["d", "gn", "gp"].map(String::from).to_vec(),
        devices,
        parasitics: Vec::new(),
        body: Vec::new(),
    })
}

fn dc_probes(netlist: &CellNetlist) -> Vec<Probe> {
    netlist
        .devices
        .iter()
        .map(|device| Probe {
            device: device.clone(),
            nodes: [format!("v({})", device.terminals[0]), format!("v({})", device.terminals[1]), "0".into(), "0".into()],
            path: format!("n.x1.{}", device.name.to_lowercase()),
        })
        .collect()
}

/// Threshold shifts by kit device name, as the netlist writer takes them.
fn threshold_knob(devices: &[Device], shifts: &[f64]) -> Knob {
    Knob::Threshold(devices.iter().zip(shifts).map(|(device, shift)| (device.kit_name.clone(), *shift)).collect())
}

fn stress_file(outcome: &Outcome, job: &Job) -> Result<String> {
    match outcome.files.get("stress.txt") {
        Some(bytes) => Ok(String::from_utf8_lossy(bytes).into_owned()),
        None => fail!("{}: the run gave no stress.txt", job.label),
    }
}

impl<'a> Ager<'a> {
    fn folder(&self, method: Method) -> PathBuf {
        self.out.join("stress").join(method.view())
    }

    fn write_netlist(&self, path: &Path, text: &str) -> Result<PathBuf> {
        write_atomic(path, text.as_bytes())?;
        std::fs::canonicalize(path).map_err(|e| io_error(path, e))
    }

    fn bench(&self, setup: &CellSetup) -> Result<StressBench> {
        let workload = self.workload;
        let rise = setup.ramp(workload.slew / setup.header.time_unit, true);
        let fall = setup.ramp(workload.slew / setup.header.time_unit, false);
        let fastest = workload.period(0);
        // the window starts a quarter of the fastest period in, where every input has been low for a while
        let start = fastest / 4.0;
        if rise.max(fall) >= start {
            fail!("{}: input ramps of {rise:e} s and {fall:e} s do not fit in a quarter period of {fastest:e} s", setup.cell);
        }

        let supply = workload.supply;
        let mut sources = vec![format!("VDD vdd 0 {supply}"), "VSS vss 0 0".to_string()];
        let mut inputs = Vec::new();
        for (index, pin) in setup.inputs.iter().enumerate() {
            let period = workload.period(index);
            // rises end at half a period and falls at the whole, so the input is low at the window's ends
            sources.push(format!(
                "V{pin} {} 0 pulse(0 {supply} {} {} {} {} {})",
                pin.to_lowercase(),
                spice(period / 2.0 - rise),
                spice(rise),
                spice(fall),
                spice(period / 2.0 - fall),
                spice(period)
            ));
            inputs.push((pin.clone(), period));
        }
        let load = workload.stress_load(&setup.grid)? * setup.header.capacitive_load_unit;
        sources.push(format!("CLOAD {} 0 {}", setup.output.to_lowercase(), spice(load)));
        let slowest = workload.period(setup.inputs.len().saturating_sub(1));

        Ok(StressBench {
            setup: setup.clone(),
            probes: probes(&setup.netlist),
            sources: sources.join("\n"),
            window: (start, start + slowest),
            inputs,
            load,
        })
    }

    fn stress_job(&self, bench: &StressBench, step: usize, netlist: &Path) -> Result<Job> {
        let setup = &bench.setup;
        let (start, stop) = bench.window;
        let run = StressRun {
            cell: &setup.cell,
            title: format!("step {} of the reference, one period of the slowest input", step + 1),
            label: format!("stress {} step {}", setup.cell, step + 1),
            temperature: self.workload.temperature,
            models: &setup.kit.models,
            osdi: &self.pool.osdi,
            netlist,
            sources: bench.sources.clone(),
            nets: setup.netlist.ports.iter().map(|p| p.to_lowercase()).collect::<Vec<_>>().join(" "),
            step: self.step_cap,
            start,
            stop,
        };
        stress_job(&run, &bench.probes)
    }

    fn dc_job(&self, setup: &CellSetup) -> Result<(Job, Vec<Probe>)> {
        let dc = dc_netlist(&setup.netlist)?;
        let path = self.write_netlist(&self.folder(Method::Dc).join(format!("{}.1.sp", setup.cell)), &dc.render(&setup.kit.netlist))?;
        let probes = dc_probes(&dc);
        let supply = self.workload.supply;
        let run = StressRun {
            cell: &dc.cell,
            title: format!("every device alone at |Vgs| = {supply} V and Vds = 0"),
            label: format!("stress {} DC", setup.cell),
            temperature: self.workload.temperature,
            models: &setup.kit.models,
            osdi: &self.pool.osdi,
            netlist: &path,
            sources: format!("VD d 0 0\nVGN gn 0 {supply}\nVGP gp 0 {}", -supply),
            nets: dc.ports.join(" "),
            step: DC_STEP,
            start: 0.0,
            stop: DC_SPAN,
        };
        Ok((stress_job(&run, &probes)?, probes))
    }

    fn model(&self, device: &str) -> Result<Model<'a>> {
        let polarity = Polarity::of_model(device)?;
        let Some(dielectric) = self.dielectrics.get(device) else {
            fail!("no eot and epsrox read for model {device}");
        };
        Ok(Model {
            bti: self.coefficients.bti(polarity),
            bti_prefactors: self.calibration.bti(polarity),
            hci: self.coefficients.hci(polarity),
            hci_prefactors: self.calibration.hci(polarity),
            dielectric: *dielectric,
            kelvin: kelvin(self.workload.temperature),
        })
    }

    fn stresses(&self, waveform: &Waveform) -> Result<Vec<Stress>> {
        let mut stresses = Vec::new();
        for trace in &waveform.traces {
            let model = self.model(&trace.model)?;
            stresses.push(Stress::new(rates(trace, &model)?, model.bti, model.hci));
        }
        Ok(stresses)
    }

    /// Runs a batch of stress decks and writes each waveform to its files.
    fn run_stress(&mut self, batch: &[(Job, Vec<Probe>, Vec<PathBuf>, String)]) -> Result<Vec<Waveform>> {
        let jobs: Vec<Job> = batch.iter().map(|(job, ..)| job.clone()).collect();
        let started = std::time::Instant::now();
        let (outcomes, counts) = self.pool.run(&jobs)?;
        self.counts.stress_seconds += started.elapsed().as_secs_f64();
        self.counts.stress.add(&counts);
        let mut waveforms = Vec::new();
        for ((job, probes, paths, title), outcome) in batch.iter().zip(&outcomes) {
            let text = stress_file(outcome, job)?;
            let waveform = from_wrdata(&text, Path::new(&format!("{} stress.txt", job.label)), probes, title)?;
            let tsv = waveform.to_tsv();
            for path in paths {
                write_atomic(path, tsv.as_bytes())?;
            }
            waveforms.push(waveform);
        }
        Ok(waveforms)
    }

    /// Ages every cell in the four views and writes their waveforms, step netlists, aged netlists and shift
    /// tables.
    pub fn age(&mut self, setups: &[CellSetup]) -> Result<Vec<CellAging>> {
        if !self.calibration.calibration.iii_zero {
            fail!("the calibration was made with a nonzero iii, and the stress waveforms carry no substrate current");
        }
        let benches: Vec<StressBench> = setups.iter().map(|setup| self.bench(setup)).collect::<Result<_>>()?;
        let offsets: Vec<usize> = benches
            .iter()
            .scan(0, |total, bench| {
                let start = *total;
                *total += bench.probes.len();
                Some(start)
            })
            .collect();
        let total: usize = benches.iter().map(|bench| bench.probes.len()).sum();
        let extrapolation = &self.coefficients.extrapolation;
        let age = self.workload.age(extrapolation.year_seconds);
        let times = step_times(age, extrapolation.first, extrapolation.steps);
        let steps = extrapolation.steps;

        // the reference, every cell's step k in one batch; the first step also runs the DC decks
        let mut fresh: Vec<Stress> = Vec::new();
        let mut dc: Vec<Stress> = Vec::new();
        let mut last: Vec<Stress> = Vec::new();
        let history = stepped(&times, total, |k, shifts| {
            let mut batch = Vec::new();
            for (bench, &offset) in benches.iter().zip(&offsets) {
                let setup = &bench.setup;
                let devices = &setup.netlist.devices;
                let models = &setup.kit.netlist;
                let text = if k == 0 {
                    setup.netlist.render(models)
                } else {
                    let reached: Vec<f64> = shifts[offset..offset + devices.len()].iter().map(Shift::total).collect();
                    setup.netlist.render_aged(models, &threshold_knob(devices, &reached))?
                };
                let folder = self.folder(Method::Stepped);
                let netlist = self.write_netlist(&folder.join(format!("{}.{}.sp", setup.cell, k + 1)), &text)?;
                let job = self.stress_job(bench, k, &netlist)?;
                let mut paths = vec![folder.join(format!("{}.{}.tsv", setup.cell, k + 1))];
                if k == 0 {
                    paths.push(self.folder(Method::OneShot).join(format!("{}.1.tsv", setup.cell)));
                }
                let title = format!("ubage stress waveform of {}, step {} of {steps}, {}", setup.cell, k + 1, job.label);
                batch.push((job, bench.probes.clone(), paths, title));
            }
            if k == 0 {
                for bench in &benches {
                    let (job, probes) = self.dc_job(&bench.setup)?;
                    let path = self.folder(Method::Dc).join(format!("{}.1.tsv", bench.setup.cell));
                    let title = format!("ubage DC stress waveform of {}, {}", bench.setup.cell, job.label);
                    batch.push((job, probes, vec![path], title));
                }
            }
            let waveforms = self.run_stress(&batch)?;
            let mut stresses = Vec::with_capacity(total);
            for waveform in &waveforms[..benches.len()] {
                stresses.extend(self.stresses(waveform)?);
            }
            if k == 0 {
                fresh = stresses.clone();
                for waveform in &waveforms[benches.len()..] {
                    dc.extend(self.stresses(waveform)?);
                }
            }
            last = stresses.clone();
            Ok(stresses)
        })?;

        // shifts of every method
        let reached = history.last().expect("at least two steps");
        let devices: Vec<&Device> = benches.iter().flat_map(|bench| bench.setup.netlist.devices.iter()).collect();
        let cell_of = |index: usize| {
            let position = offsets.iter().rposition(|&offset| offset <= index).expect("offsets start at zero");
            benches[position].setup.cell.clone()
        };
        let mut shifts: BTreeMap<Method, Vec<(Rates, Shift)>> = BTreeMap::new();
        for index in 0..total {
            let once = one_shot(&fresh[index], age);
            let dc_stress = &dc[index];
            if dc_stress.rates.duty < 1.0 - 1e-9 {
                fail!("device {} of the DC bench of {} is under stress for only {} of its span", devices[index].name, cell_of(index), dc_stress.rates.duty);
            }
            let mut held = *dc_stress;
            held.rates.hci = fresh[index].rates.hci;
            held.hn = fresh[index].hn;
            let dc_shift = one_shot(&held, age);
            shifts.entry(Method::OneShot).or_default().push((fresh[index].rates, once));
            shifts.entry(Method::Current).or_default().push((fresh[index].rates, once));
            shifts.entry(Method::Stepped).or_default().push((last[index].rates, reached[index]));
            shifts.entry(Method::Dc).or_default().push((held.rates, dc_shift));
        }

        // Idsat loss of every shift, each distinct deck once
        let idsat = IdsatBench {
            bench: Bench { models: setups.first().map(|s| s.kit.models.clone()).unwrap_or_default(), folder: self.out.join("idsat") },
            temperature: self.coefficients.reference.temperature,
            bias: self.coefficients.reference.idsat_bias,
        };
        let mut jobs: Vec<Job> = Vec::new();
        let mut slots: BTreeMap<(Method, usize), usize> = BTreeMap::new();
        for method in [Method::OneShot, Method::Stepped, Method::Dc] {
            for (index, (_, shift)) in shifts[&method].iter().enumerate() {
                let device = devices[index];
                let length: f64 = match device.length.parse() {
                    Ok(length) => length,
                    Err(_) => fail!("device {} has length {:?}", device.kit_name, device.length),
                };
                let knob = Knob::Threshold(BTreeMap::from([("M1".to_string(), shift.total())]));
                let job = idsat.job(self.pool, &device.model, device.fins, length, &knob)?;
                let slot = match jobs.iter().position(|other| other.deck == job.deck) {
                    Some(slot) => slot,
                    None => {
                        jobs.push(job);
                        jobs.len() - 1
                    }
                };
                slots.insert((method, index), slot);
            }
        }
        let (outcomes, counts) = self.pool.run(&jobs)?;
        self.counts.idsat.add(&counts);
        let mut losses = Vec::with_capacity(jobs.len());
        for (job, outcome) in jobs.iter().zip(&outcomes) {
            losses.push(crate::aging::idsat::read_outcome(job, outcome)?.loss);
        }

        // per cell, every view
        let mut agings = Vec::new();
        for (bench, &offset) in benches.iter().zip(&offsets) {
            let count = bench.probes.len();
            let mut views = BTreeMap::new();
            for method in Method::ALL {
                let mut rows = Vec::new();
                for index in offset..offset + count {
                    let (rates, shift) = shifts[&method][index];
                    let source = if method == Method::Current { Method::OneShot } else { method };
                    let loss = losses[slots[&(source, index)]];
                    let (knob, value) = match method {
                        Method::Current => ("ids0mult", 1.0 - loss),
                        _ => ("delvtrand", -shift.total()),
                    };
                    rows.push(DeviceShift { device: devices[index].clone(), rates, shift, loss, knob, value });
                }
                views.insert(method, rows);
            }
            let history = history.iter().map(|step| step[offset..offset + count].iter().map(Shift::total).collect()).collect();
            agings.push(CellAging { cell: bench.setup.cell.clone(), inputs: bench.inputs.clone(), load: bench.load, views, history });
        }

        for (aging, setup) in agings.iter().zip(setups) {
            self.write_views(aging, setup)?;
        }
        Ok(agings)
    }

    fn write_views(&self, aging: &CellAging, setup: &CellSetup) -> Result<()> {
        for (method, rows) in &aging.views {
            let values: BTreeMap<String, f64> = rows.iter().map(|row| (row.device.kit_name.clone(), row.shift.total())).collect();
            let knob = match method {
                Method::Current => Knob::Current(rows.iter().map(|row| (row.device.kit_name.clone(), row.value)).collect()),
                _ => Knob::Threshold(values),
            };
            let netlist = setup.netlist.render_aged(&setup.kit.netlist, &knob)?;
            write_atomic(&self.out.join("netlists").join(method.view()).join(format!("{}.sp", aging.cell)), netlist.as_bytes())?;
            let title = format!("ubage shifts of {} in {}, {}", aging.cell, method.view(), method.describe());
            write_atomic(&self.out.join("shifts").join(method.view()).join(format!("{}.tsv", aging.cell)), shift_table(&title, rows).as_bytes())?;
        }
        Ok(())
    }
}

pub const SHIFT_COLUMNS: [&str; 16] = [
    "device",
    "kit_name",
    "model",
    "nfin",
    "duty",
    "rate_interface",
    "rate_oxide",
    "rate_hci",
    "interface",
    "oxide",
    "hci",
    "recovery",
    "shift",
    "idsat_loss",
    "knob",
    "value",
];

/// The shift table of one cell and view. Interface and oxide are DC values; the shift is the recovered BTI sum
/// plus HCI, positive where the device gets slower.
pub fn shift_table(title: &str, rows: &[DeviceShift]) -> String {
    let mut text = format!("# {title}\n{}\n", SHIFT_COLUMNS.join("\t"));
    for row in rows {
        let d = &row.device;
        let (r, s) = (&row.rates, &row.shift);
        text.push_str(&format!(
            "{}\t{}\t{}\t{}\t{:.9e}\t{:.9e}\t{:.9e}\t{:.9e}\t{:.9e}\t{:.9e}\t{:.9e}\t{:.9e}\t{:.9e}\t{:.9e}\t{}\t{:.9e}\n",
            d.name,
            d.kit_name,
            d.model,
            d.fins,
            r.duty,
            r.interface,
            r.oxide,
            r.hci,
            s.interface,
            s.oxide,
            s.hci,
            s.recovery,
            s.total(),
            row.loss,
            row.knob,
            row.value
        ));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::proof::bench::lone_device;

    fn netlist() -> CellNetlist {
        let mut cell = lone_device("NAND", "nmos_rvt", 3, "2e-08");
        cell.ports = ["VSS", "VDD", "A", "Y"].map(String::from).to_vec();
        cell.devices[0].terminals = ["Y", "N_M1_g", "VSS", "VSS"].map(String::from);
        let mut pmos = cell.devices[0].clone();
        pmos.name = "N2".into();
        pmos.kit_name = "M2".into();
        pmos.model = "pmos_rvt".into();
        pmos.terminals = ["VDD", "A", "Y", "VDD"].map(String::from);
        cell.devices.push(pmos);
        cell
    }

    #[test]
    fn ports_are_deck_nets_and_other_nodes_lie_inside_the_cell() {
        let found = probes(&netlist());
        assert_eq!(found[0].nodes, ["v(y)", "v(x1.n_m1_g)", "v(vss)", "v(vss)"].map(String::from));
        assert_eq!(found[1].nodes, ["v(vdd)", "v(a)", "v(y)", "v(vdd)"].map(String::from));
        assert_eq!(found[1].path, "n.x1.n2");
    }

    #[test]
    fn dc_bench_holds_each_device_at_its_own_gate_drive() {
        let dc = dc_netlist(&netlist()).unwrap();
        assert_eq!(dc.devices[0].terminals, ["d", "gn", "0", "0"].map(String::from));
        assert_eq!(dc.devices[1].terminals, ["d", "gp", "0", "0"].map(String::from));
        assert_eq!((dc.devices[1].name.as_str(), dc.devices[1].fins), ("N2", 3));
        let probes = dc_probes(&dc);
        assert_eq!(probes[1].nodes, ["v(d)", "v(gp)", "0", "0"].map(String::from));

        let mut unknown = netlist();
        unknown.devices[1].model = "resistor".into();
        assert!(dc_netlist(&unknown).is_err());
    }

    #[test]
    fn shift_table_has_a_field_per_column() {
        let cell = netlist();
        let rows: Vec<DeviceShift> = cell
            .devices
            .iter()
            .map(|device| DeviceShift {
                device: device.clone(),
                rates: Rates { interface: 1e-17, oxide: 2e-20, hci: 0.0, duty: 0.5 },
                shift: Shift { interface: 0.01, oxide: 0.005, hci: 1e-4, recovery: 0.8 },
                loss: 0.03,
                knob: "delvtrand",
                value: -0.0121,
            })
            .collect();
        let text = shift_table("NAND in tt_eol_vth", &rows);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "# NAND in tt_eol_vth");
        assert_eq!(lines[1].split('\t').collect::<Vec<_>>(), SHIFT_COLUMNS);
        for line in &lines[2..] {
            assert_eq!(line.split('\t').count(), SHIFT_COLUMNS.len());
        }
        // shift = 0.8 x (0.01 + 0.005) + 1e-4
        assert!(lines[2].contains("\t1.210000000e-2\t3.000000000e-2\tdelvtrand\t"), "{}", lines[2]);
    }

    #[test]
    fn views_are_named_once() {
        let views: std::collections::BTreeSet<&str> = Method::ALL.iter().map(|m| m.view()).collect();
        assert_eq!(views.len(), 4);
        assert_eq!(Method::Stepped.view(), "tt_eol_step");
    }
}
