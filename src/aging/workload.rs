use std::path::Path;

use serde::Deserialize;

use crate::error::io_error;
use crate::kit::Grid;
use crate::{fail, Error, Result};

pub const WORKLOAD: &str = "aging/workload.toml";

/// The only load rule so far: the middle point of the cell's own load grid.
const GRID_MIDDLE: &str = "grid middle";

/// The declared use of every cell, from `aging/workload.toml`.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Workload {
    /// of the first input, in hertz; each further input runs at half the one before
    pub frequency: f64,
    /// table slew of every input edge, in seconds
    pub slew: f64,
    pub supply: f64,
    pub temperature: f64,
    pub age_years: f64,
    pub load: String,
}

impl Workload {
    pub fn load(path: &Path) -> Result<Workload> {
        let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
        let workload: Workload = toml::from_str(&text).map_err(|e| Error(format!("{}: {}", path.display(), e.to_string().trim_end())))?;
        workload.validate().map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
        Ok(workload)
    }

    fn validate(&self) -> Result<()> {
        for (key, value) in [("frequency", self.frequency), ("slew", self.slew), ("supply", self.supply), ("age_years", self.age_years)] {
            if !(value > 0.0 && value.is_finite()) {
                fail!("{key} = {value} must be a finite number above zero");
            }
        }
        if !self.temperature.is_finite() {
            fail!("temperature = {} is not a finite number", self.temperature);
        }
        if self.load != GRID_MIDDLE {
            fail!("load = {:?} is not a known rule (\"{GRID_MIDDLE}\")", self.load);
        }
        Ok(())
    }

    /// Period of input `index` of the port list, the first being the fastest.
    pub fn period(&self, index: usize) -> f64 {
        2f64.powi(index as i32) / self.frequency
    }

    /// Output load in library units, the middle of an odd number of grid points.
    pub fn stress_load(&self, grid: &Grid) -> Result<f64> {
        let points = &grid.index_2;
        if points.len() % 2 == 0 {
            fail!("load grid {:?} has an even number of points, so it has no middle", points);
        }
        Ok(points[points.len() / 2])
    }

    /// End of life in seconds.
    pub fn age(&self, year_seconds: f64) -> f64 {
        self.age_years * year_seconds
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn declared() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/aging/workload.toml")).unwrap()
    }

    fn written(name: &str, text: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("ubage-workload-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    fn grid(loads: &[f64]) -> Grid {
        Grid { template: "t".into(), index_1: vec![5.0, 10.0], index_2: loads.to_vec() }
    }

    #[test]
    fn declared_workload_reads() {
        let workload = Workload::load(&written("declared.toml", &declared())).unwrap();
        assert_eq!(workload.frequency, 1e9);
        assert_eq!(workload.period(0), 1e-9);
        assert_eq!(workload.period(3), 8e-9);
        assert!((workload.age(3.15576e7) - 3.15576e8).abs() < 1.0);
    }

    // second review, case 2: each cell is loaded by the middle of its own grid
    #[test]
    fn load_is_the_middle_of_the_cells_own_grid() {
        let workload = Workload::load(&written("loads.toml", &declared())).unwrap();
        let small = grid(&[0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]);
        let bufx8 = grid(&[5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]);
        assert_eq!(workload.stress_load(&small).unwrap(), 2.88);
        assert_eq!(workload.stress_load(&bufx8).unwrap(), 46.08);
        assert!(workload.stress_load(&grid(&[1.0, 2.0, 3.0, 4.0])).is_err());
    }

    #[test]
    fn bad_files_fail_with_their_name() {
        let error = Workload::load(Path::new("/nonexistent/workload.toml")).unwrap_err();
        assert!(error.0.contains("/nonexistent/workload.toml"));
        let path = written("no_slew.toml", &declared().replace("slew = 40e-12\n", ""));
        let error = Workload::load(&path).unwrap_err();
        assert!(error.0.contains("no_slew.toml") && error.0.contains("slew"), "{}", error.0);
        let path = written("garbled.toml", &declared().replace("frequency = 1e9", "frequency = 1x9"));
        assert!(Workload::load(&path).unwrap_err().0.contains("garbled.toml"));
        let path = written("rule.toml", &declared().replace("\"grid middle\"", "\"grid top\""));
        assert!(Workload::load(&path).unwrap_err().0.contains("grid top"));
        let path = written("zero.toml", &declared().replace("supply = 0.7", "supply = 0.0"));
        assert!(Workload::load(&path).unwrap_err().0.contains("supply"));
        let path = written("extra.toml", &format!("{}duty = 0.5\n", declared()));
        assert!(Workload::load(&path).unwrap_err().0.contains("duty"));
    }
}
