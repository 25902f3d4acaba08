use std::path::Path;

use crate::deck::{fill, spice, STRESS};
use crate::error::io_error;
use crate::kit::netlist::Device;
use crate::pool::Job;
use crate::{fail, Result};

pub const COLUMNS: [&str; 13] = ["device", "kit_name", "model", "nfin", "time", "vd", "vg", "vs", "vb", "ids", "vth", "weff", "leff"];

/// One time point of a device, with the terminal voltages as the kit labels them.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub time: f64,
    pub vd: f64,
    pub vg: f64,
    pub vs: f64,
    pub vb: f64,
    pub ids: f64,
    pub vth: f64,
    pub weff: f64,
    pub leff: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Trace {
    pub device: String,
    pub kit_name: String,
    pub model: String,
    pub nfin: u32,
    pub points: Vec<Point>,
}

/// The stress waveform of one cell and step, as both the Rust code and the numpy check read it.
#[derive(Debug, Clone, PartialEq)]
pub struct Waveform {
    pub title: String,
    pub traces: Vec<Trace>,
}

/// A device and the simulator's names for its four terminal nodes.
#[derive(Debug, Clone)]
pub struct Probe {
    pub device: Device,
    /// drain, gate, source and bulk as vectors, `0` for ground
    pub nodes: [String; 4],
    /// instance path of the device, such as `n.x1.n1`
    pub path: String,
}

impl Probe {
    pub fn vectors(&self) -> Vec<String> {
        let mut vectors = self.nodes.to_vec();
        for quantity in ["ids", "vth", "weff", "leff"] {
            vectors.push(format!("@{}[{}]", self.path, quantity));
        }
        vectors
    }
}

/// The vectors that the stress deck saves and writes, device after device.
pub fn vectors(probes: &[Probe]) -> Vec<String> {
    probes.iter().flat_map(Probe::vectors).collect()
}

/// One transient of `decks/stress.sp` on subcircuit X1, saved from `start` to `stop`.
pub struct StressRun<'a> {
    pub cell: &'a str,
    /// the deck's title after the cell name
    pub title: String,
    /// the job's label in messages
    pub label: String,
    pub temperature: f64,
    pub models: &'a Path,
    pub osdi: &'a Path,
    pub netlist: &'a Path,
    pub sources: String,
    pub nets: String,
    pub step: f64,
    pub start: f64,
    pub stop: f64,
}

/// The job of a stress transient that writes every probe's vectors to `stress.txt`.
pub fn stress_job(run: &StressRun, probes: &[Probe]) -> Result<Job> {
    let written = vectors(probes);
    // `.save` cannot take the ground node, which wrdata writes as a vector of zeros
    let saved: Vec<&str> = written.iter().map(String::as_str).filter(|v| *v != "0").collect();
    let deck = fill(
        STRESS,
        &[
            ("cell", run.cell.to_string()),
            ("label", run.title.clone()),
            ("temp", format!("{}", run.temperature)),
            ("models", run.models.display().to_string()),
            ("netlist", run.netlist.display().to_string()),
            ("sources", run.sources.clone()),
            ("nets", run.nets.clone()),
            ("saved", saved.join(" ")),
            ("step", spice(run.step)),
            ("stop", spice(run.stop)),
            ("start", spice(run.start)),
            ("vectors", written.join(" ")),
        ],
    )?;
    Ok(Job {
        label: run.label.clone(),
        deck,
        includes: vec![run.models.to_path_buf(), run.osdi.to_path_buf(), run.netlist.to_path_buf()],
        measures: Vec::new(),
        outputs: vec!["stress.txt".into()],
        retry: None,
    })
}

fn number(text: &str, path: &Path, line: usize, column: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => fail!("{}:{}: {} is {:?}, not a finite number", path.display(), line, column, text),
    }
}

/// Reads the table that `wrdata` writes with `wr_singlescale` and `wr_vecnames`: a header of vector names, then
/// the time and every vector on each line.
pub fn from_wrdata(text: &str, path: &Path, probes: &[Probe], title: &str) -> Result<Waveform> {
    let expected = vectors(probes);
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    let Some((_, header)) = lines.next() else {
        fail!("{}: empty stress output", path.display());
    };
    let names: Vec<&str> = header.split_whitespace().collect();
    if names.first() != Some(&"time") || names[1..] != expected.iter().map(String::as_str).collect::<Vec<_>>()[..] {
        fail!("{}: header {:?} is not time and the vectors {:?}", path.display(), names, expected);
    }

    let mut traces: Vec<Trace> = probes
        .iter()
        .map(|probe| Trace {
            device: probe.device.name.clone(),
            kit_name: probe.device.kit_name.clone(),
            model: probe.device.model.clone(),
            nfin: probe.device.fins,
            points: Vec::new(),
        })
        .collect();
    for (index, line) in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != names.len() {
            fail!("{}:{}: {} values where the header has {}", path.display(), index + 1, words.len(), names.len());
        }
        let mut values = Vec::with_capacity(words.len());
        for (word, name) in words.iter().zip(&names) {
            values.push(number(word, path, index + 1, name)?);
        }
        for (position, trace) in traces.iter_mut().enumerate() {
            let v = &values[1 + position * 8..1 + (position + 1) * 8];
            trace.points.push(Point { time: values[0], vd: v[0], vg: v[1], vs: v[2], vb: v[3], ids: v[4], vth: v[5], weff: v[6], leff: v[7] });
        }
    }
    let waveform = Waveform { title: title.to_string(), traces };
    waveform.check(path)?;
    Ok(waveform)
}

impl Waveform {
    fn check(&self, path: &Path) -> Result<()> {
        for trace in &self.traces {
            if trace.points.len() < 2 {
                fail!("{}: device {} has {} time points, fewer than two", path.display(), trace.device, trace.points.len());
            }
            if trace.points.windows(2).any(|pair| !(pair[1].time > pair[0].time)) {
                fail!("{}: device {} has time points that do not rise", path.display(), trace.device);
            }
        }
        if self.traces.is_empty() {
            fail!("{}: no device", path.display());
        }
        Ok(())
    }

    pub fn to_tsv(&self) -> String {
        let mut text = format!("# {}\n{}\n", self.title, COLUMNS.join("\t"));
        for trace in &self.traces {
            for p in &trace.points {
                text.push_str(&format!(
                    "{}\t{}\t{}\t{}\t{:.12e}\t{:.12e}\t{:.12e}\t{:.12e}\t{:.12e}\t{:.12e}\t{:.12e}\t{:.12e}\t{:.12e}\n",
                    trace.device, trace.kit_name, trace.model, trace.nfin, p.time, p.vd, p.vg, p.vs, p.vb, p.ids, p.vth, p.weff, p.leff
                ));
            }
        }
        text
    }

    pub fn read(path: &Path) -> Result<Waveform> {
        let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
        Waveform::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Waveform> {
        let mut lines = text.lines().enumerate();
        let title = match lines.next() {
            Some((_, line)) if line.starts_with("# ") => line[2..].to_string(),
            _ => fail!("{}:1: no '# ' title line", path.display()),
        };
        match lines.next() {
            Some((_, line)) if line.split('\t').eq(COLUMNS) => {}
            Some((_, line)) => fail!("{}:2: header {:?} is not {}", path.display(), line, COLUMNS.join(" ")),
            None => fail!("{}: no header line", path.display()),
        }

        let mut traces: Vec<Trace> = Vec::new();
        for (index, line) in lines {
            let number_of_line = index + 1;
            let words: Vec<&str> = line.split('\t').collect();
            if words.len() != COLUMNS.len() {
                fail!("{}:{}: {} fields where the header has {}", path.display(), number_of_line, words.len(), COLUMNS.len());
            }
            let Ok(nfin) = words[3].parse::<u32>() else {
                fail!("{}:{}: nfin is {:?}", path.display(), number_of_line, words[3]);
            };
            let mut values = [0.0; 9];
            for (slot, (word, column)) in values.iter_mut().zip(words[4..].iter().zip(&COLUMNS[4..])) {
                *slot = number(word, path, number_of_line, column)?;
            }
            let [time, vd, vg, vs, vb, ids, vth, weff, leff] = values;
            let point = Point { time, vd, vg, vs, vb, ids, vth, weff, leff };
            match traces.last_mut() {
                Some(trace) if trace.device == words[0] => {
                    if trace.kit_name != words[1] || trace.model != words[2] || trace.nfin != nfin {
                        fail!("{}:{}: device {} changes its kit name, model or fins", path.display(), number_of_line, words[0]);
                    }
                    trace.points.push(point);
                }
                _ => {
                    if traces.iter().any(|trace| trace.device == words[0]) {
                        fail!("{}:{}: rows of device {} are not together", path.display(), number_of_line, words[0]);
                    }
                    traces.push(Trace {
                        device: words[0].to_string(),
                        kit_name: words[1].to_string(),
                        model: words[2].to_string(),
                        nfin,
                        points: vec![point],
                    });
                }
            }
        }
        let waveform = Waveform { title, traces };
        waveform.check(path)?;
        Ok(waveform)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn probe() -> Probe {
        Probe {
            device: Device {
                name: "N1".into(),
                kit_name: "M1".into(),
                model: "pmos_rvt".into(),
                fins: 3,
                length: "2e-08".into(),
                terminals: ["d", "g", "s", "b"].map(String::from),
            },
            nodes: ["v(d)", "v(g)", "0", "0"].map(String::from),
            path: "n.x1.n1".into(),
        }
    }

    const WRDATA: &str = " time v(d) v(g) 0 0 @n.x1.n1[ids] @n.x1.n1[vth] @n.x1.n1[weff] @n.x1.n1[leff]\n 0.0e+00 0.0 -7.0e-01 0.0 0.0 -0.0e+00 -3.2e-01 7.05e-08 1.6e-08\n 1.0e-11 0.0 -7.0e-01 0.0 0.0 -1.0e-12 -3.2e-01 7.05e-08 1.6e-08\n";

    #[test]
    fn wrdata_round_trips_through_tsv() {
        let waveform = from_wrdata(WRDATA, Path::new("stress.txt"), &[probe()], "reference step 1").unwrap();
        assert_eq!(waveform.traces[0].points.len(), 2);
        assert_eq!(waveform.traces[0].points[1].vg, -0.7);
        assert_eq!(waveform.traces[0].points[1].ids, -1e-12);
        let again = Waveform::parse(&waveform.to_tsv(), Path::new("a.tsv")).unwrap();
        assert_eq!(again, waveform);
    }

    #[test]
    fn wrdata_header_must_match() {
        let swapped = WRDATA.replace("@n.x1.n1[ids] @n.x1.n1[vth]", "@n.x1.n1[vth] @n.x1.n1[ids]");
        assert!(from_wrdata(&swapped, Path::new("stress.txt"), &[probe()], "t").unwrap_err().0.contains("stress.txt"));
        let short = WRDATA.replace(" 1.6e-08\n 1.0e-11", "\n 1.0e-11");
        assert!(from_wrdata(&short, Path::new("stress.txt"), &[probe()], "t").unwrap_err().0.contains("stress.txt:2"));
        assert!(from_wrdata("", Path::new("stress.txt"), &[probe()], "t").is_err());
    }

    #[test]
    fn bad_tsv_fails_with_its_name() {
        let waveform = from_wrdata(WRDATA, Path::new("stress.txt"), &[probe()], "t").unwrap();
        let text = waveform.to_tsv();
        let path = Path::new("cell.1.tsv");

        let missing_column = text.replace("\tleff", "");
        assert!(Waveform::parse(&missing_column, path).unwrap_err().0.contains("cell.1.tsv:2"));
        let mut truncated = text.clone();
        truncated.truncate(text.trim_end().rfind('\t').unwrap());
        assert!(Waveform::parse(&truncated, path).unwrap_err().0.contains("cell.1.tsv:4"));
        let garbled = text.replacen("-7.000000000000e-1", "-7.0x0e-1", 1);
        assert_ne!(garbled, text);
        assert!(Waveform::parse(&garbled, path).unwrap_err().0.contains("vg"));
        let nan = text.replacen("-7.000000000000e-1", "NaN", 1);
        assert!(Waveform::parse(&nan, path).is_err());
        assert!(Waveform::parse("", path).is_err());
        assert!(Waveform::read(Path::new("/nonexistent/cell.1.tsv")).unwrap_err().0.contains("/nonexistent/cell.1.tsv"));
    }

    // each of the three fields alone changing within one device's rows is refused
    #[test]
    fn device_fields_must_not_change_between_rows() {
        let text = from_wrdata(WRDATA, Path::new("stress.txt"), &[probe()], "t").unwrap().to_tsv();
        let last = text.trim_end().rfind('\n').unwrap() + 1;
        for (from, to) in [("N1\tM1\t", "N1\tM7\t"), ("\tpmos_rvt\t", "\tpmos_lvt\t"), ("\tpmos_rvt\t3\t", "\tpmos_rvt\t2\t")] {
            let changed = format!("{}{}", &text[..last], text[last..].replacen(from, to, 1));
            assert_ne!(changed, text, "{to}");
            let error = Waveform::parse(&changed, Path::new("cell.1.tsv")).unwrap_err();
            assert!(error.0.contains("cell.1.tsv:4") && error.0.contains("device N1 changes"), "{to}: {}", error.0);
        }
    }
}
