use std::path::Path;

use serde::de::DeserializeOwned;
use serde::Deserialize;
use sha2::{Digest, Sha256};

use crate::error::io_error;
use crate::{fail, Error, Result};

pub const COEFFICIENTS: &str = "aging/coefficients.toml";
pub const CALIBRATION: &str = "aging/calibration.toml";

/// The declared set of `aging/coefficients.toml`, prefactors not yet absolute.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Coefficients {
    pub reference: Reference,
    pub extrapolation: Extrapolation,
    pub nbti: Bti,
    pub pbti: Bti,
    pub hci: HciPair,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Reference {
    pub model: String,
    pub fins: u32,
    pub length: f64,
    pub temperature: f64,
    pub vgs: f64,
    pub vds: f64,
    pub idsat_bias: f64,
    pub idsat_loss: f64,
    pub age_years: f64,
    pub shift_bracket: f64,
    pub shift_steps: u32,
    pub scale_bracket: [f64; 2],
    pub scale_steps: u32,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Extrapolation {
    pub steps: usize,
    pub first: f64,
    pub year_seconds: f64,
}

/// One polarity's BTI coefficients under the paper's names.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields, rename_all = "UPPERCASE")]
pub struct Bti {
    pub tit0: f64,
    pub tittd: f64,
    pub titce: f64,
    pub titfd: f64,
    pub nit: f64,
    pub tot0: f64,
    pub totfd: f64,
    pub tottd: f64,
    pub totdd: f64,
    pub totde: f64,
    pub not: f64,
    pub ttd0: f64,
    pub tdcd: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HciPair {
    pub nmos: Hci,
    pub pmos: Hci,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields, rename_all = "UPPERCASE")]
pub struct Hci {
    pub tdlt: f64,
    pub tdle: f64,
    pub thci1: f64,
    pub tdce: f64,
    pub tdii: f64,
    pub thci2: f64,
    pub tdvd: f64,
    pub tdid: f64,
    pub hn: f64,
}

/// What `ubage calibrate` writes to `aging/calibration.toml`.
#[derive(Debug, Clone, PartialEq, serde::Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Calibration {
    pub calibration: Calibrated,
    pub nbti: BtiPrefactors,
    pub pbti: BtiPrefactors,
    pub hci: HciPrefactorPair,
    pub method2: Method2Point,
}

#[derive(Debug, Clone, PartialEq, serde::Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Calibrated {
    /// SHA-256 of the coefficient file's bytes that the calibration was made from, in lowercase hex
    pub coefficients_sha256: String,
    /// delvtrand shift that costs the reference device its declared Idsat loss, in volts
    pub bisected_shift: f64,
    pub loss_at_bisected: f64,
    /// one-shot ten-year NBTI shift of the reference device at its fresh bias, in volts
    pub scale: f64,
    pub one_shot_shift: f64,
    pub stepped_shift: f64,
    pub stepped_interface: f64,
    pub stepped_oxide: f64,
    pub iii_zero: bool,
}

#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
#[allow(non_snake_case)]
pub struct BtiPrefactors {
    pub TIT0: f64,
    pub TOT0: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HciPrefactorPair {
    pub nmos: HciPrefactors,
    pub pmos: HciPrefactors,
}

#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
#[allow(non_snake_case)]
pub struct HciPrefactors {
    pub THCI1: f64,
    pub THCI2: f64,
}

#[derive(Debug, Clone, PartialEq, serde::Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Method2Point {
    pub model: String,
    pub fins: u32,
    pub shift: f64,
    pub loss: f64,
    pub ids0mult: f64,
}

fn read_toml<T: DeserializeOwned>(path: &Path) -> Result<T> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    toml::from_str(&text).map_err(|e| Error(format!("{}: {}", path.display(), e.to_string().trim_end())))
}

impl Coefficients {
    pub fn load(path: &Path) -> Result<Coefficients> {
        let coefficients: Coefficients = read_toml(path)?;
        coefficients.validate().map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
        Ok(coefficients)
    }

    fn validate(&self) -> Result<()> {
        for (table, bti) in [("nbti", &self.nbti), ("pbti", &self.pbti)] {
            for (key, value) in [("NIT", bti.nit), ("NOT", bti.not)] {
                if !(value > 0.0 && value < 1.0) {
                    fail!("[{table}] {key} = {value} is not a time exponent between 0 and 1");
                }
            }
            for (key, value) in [("TIT0", bti.tit0), ("TOT0", bti.tot0), ("TTD0", bti.ttd0)] {
                if !(value >= 0.0 && value.is_finite()) {
                    fail!("[{table}] {key} = {value} must be finite and not negative");
                }
            }
        }
        for (table, hci) in [("hci.nmos", &self.hci.nmos), ("hci.pmos", &self.hci.pmos)] {
            if !(hci.hn > 0.0 && hci.hn < 1.0) {
                fail!("[{table}] HN = {} is not a time exponent between 0 and 1", hci.hn);
            }
        }
        let split = self.nbti.tit0 + self.nbti.tot0;
        if (split - 1.0).abs() > 1e-9 {
            fail!("[nbti] TIT0 + TOT0 = {split}, but as shares of the reference shift they must add up to 1");
        }
        if self.extrapolation.steps < 2 || !(self.extrapolation.first > 0.0 && self.extrapolation.first < 1.0) {
            fail!(
                "[extrapolation] needs at least 2 steps and 0 < first < 1, not steps = {} and first = {}",
                self.extrapolation.steps,
                self.extrapolation.first
            );
        }
        let [low, high] = self.reference.scale_bracket;
        if !(low > 0.0 && high > low) {
            fail!("[reference] scale_bracket = [{low}, {high}] is not a rising pair of positive factors");
        }
        Ok(())
    }

    /// The end-of-life age in seconds.
    pub fn age(&self) -> f64 {
        self.reference.age_years * self.extrapolation.year_seconds
    }

    pub fn bti(&self, polarity: Polarity) -> &Bti {
        match polarity {
            Polarity::N => &self.pbti,
            Polarity::P => &self.nbti,
        }
    }

    pub fn hci(&self, polarity: Polarity) -> &Hci {
        match polarity {
            Polarity::N => &self.hci.nmos,
            Polarity::P => &self.hci.pmos,
        }
    }
}

/// SHA-256 of a file's bytes in lowercase hex.
pub fn file_sha256(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|e| io_error(path, e))?;
    Ok(Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect())
}

impl Calibration {
    /// Reads a calibration and refuses it unless it was made from the bytes of `coefficients`, because
    /// prefactors solved for one set give another set a different end of life.
    pub fn load(path: &Path, coefficients: &Path) -> Result<Calibration> {
        let calibration: Calibration = read_toml(path)?;
        let recorded = &calibration.calibration.coefficients_sha256;
        if recorded.len() != 64 || !recorded.chars().all(|c| c.is_ascii_digit() || ('a'..='f').contains(&c)) {
            fail!("{}: coefficients_sha256 {recorded:?} is not a SHA-256 in lowercase hex", path.display());
        }
        let found = file_sha256(coefficients)?;
        if *recorded != found {
            fail!(
                "{} was made from a coefficient set with SHA-256 {recorded}, and {} has {found}; run `ubage calibrate --coefficients {}` to calibrate this set",
                path.display(),
                coefficients.display(),
                coefficients.display()
            );
        }
        Ok(calibration)
    }

    pub fn bti(&self, polarity: Polarity) -> BtiPrefactors {
        match polarity {
            Polarity::N => self.pbti,
            Polarity::P => self.nbti,
        }
    }

    pub fn hci(&self, polarity: Polarity) -> HciPrefactors {
        match polarity {
            Polarity::N => self.hci.nmos,
            Polarity::P => self.hci.pmos,
        }
    }
}

pub use crate::proof::threshold::Polarity;

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn written(name: &str, text: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("ubage-coefficients-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    fn declared() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/aging/coefficients.toml")).unwrap()
    }

    #[test]
    fn declared_set_reads() {
        let path = written("declared.toml", &declared());
        let set = Coefficients::load(&path).unwrap();
        assert_eq!(set.reference.model, "pmos_rvt");
        assert_eq!(set.bti(Polarity::P).tit0, 0.6);
        assert_eq!(set.bti(Polarity::N).tit0, 0.5);
        assert!((set.age() - 3.15576e8).abs() < 1.0);
    }

    #[test]
    fn missing_file_names_it() {
        let error = Coefficients::load(Path::new("/nonexistent/coefficients.toml")).unwrap_err();
        assert!(error.0.contains("/nonexistent/coefficients.toml"), "{}", error.0);
    }

    #[test]
    fn garbled_file_names_it() {
        let path = written("garbled.toml", "[nbti\nTIT0 = 0.6\n");
        let error = Coefficients::load(&path).unwrap_err();
        assert!(error.0.contains("garbled.toml"), "{}", error.0);
    }

    #[test]
    fn missing_key_names_file_and_key() {
        let text = declared().replace("TOTDE = 1.0\nNOT = 0.2\nTTD0 = 1.0\nTDCD = 0.5\n\n# PBTI", "TOTDE = 1.0\nTTD0 = 1.0\nTDCD = 0.5\n\n# PBTI");
        assert_ne!(text, declared());
        let path = written("no_not.toml", &text);
        let error = Coefficients::load(&path).unwrap_err();
        assert!(error.0.contains("no_not.toml") && error.0.contains("NOT") && error.0.contains("nbti"), "{}", error.0);
    }

    #[test]
    fn unknown_key_fails() {
        let text = declared().replace("[nbti]\n", "[nbti]\nTIT1 = 0.5\n");
        let path = written("unknown.toml", &text);
        let error = Coefficients::load(&path).unwrap_err();
        assert!(error.0.contains("unknown.toml") && error.0.contains("TIT1"), "{}", error.0);
    }

    fn committed_calibration() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/aging/calibration.toml")).unwrap()
    }

    #[test]
    fn calibration_key_missing_names_file_and_key() {
        let committed = committed_calibration();
        let set = written("set.toml", &declared());
        assert!(Calibration::load(&written("calibration.toml", &committed), &set).is_ok());
        let text: String = committed.lines().filter(|line| !line.starts_with("TOT0")).map(|line| format!("{line}\n")).collect();
        let error = Calibration::load(&written("calibration_no_tot0.toml", &text), &set).unwrap_err();
        assert!(error.0.contains("calibration_no_tot0.toml") && error.0.contains("TOT0"), "{}", error.0);
        let error = Calibration::load(&written("calibration_garbled.toml", &committed.replacen("scale = ", "scale == ", 1)), &set).unwrap_err();
        assert!(error.0.contains("calibration_garbled.toml"), "{}", error.0);
    }

    // a calibration of one set must not age another: NIT 0.25 to 0.30 moved a shift from 11.6 to 19.9 mV
    #[test]
    fn calibration_of_another_set_is_refused() {
        let committed = committed_calibration();
        let calibration = written("calibration_other.toml", &committed);
        let changed = written("set_nit.toml", &declared().replacen("NIT = 0.25", "NIT = 0.30", 2));
        let error = Calibration::load(&calibration, &changed).unwrap_err();
        for part in ["calibration_other.toml", "set_nit.toml", "ubage calibrate", &file_sha256(&changed).unwrap()] {
            assert!(error.0.contains(part), "{part}: {}", error.0);
        }

        // one byte more, a comment, is another set too
        let commented = written("set_comment.toml", &format!("{}# one more line\n", declared()));
        assert!(Calibration::load(&calibration, &commented).unwrap_err().0.contains("set_comment.toml"));
        assert!(Calibration::load(&calibration, Path::new("/nonexistent/coefficients.toml")).unwrap_err().0.contains("/nonexistent/coefficients.toml"));
    }

    #[test]
    fn calibration_without_a_digest_is_refused() {
        let committed = committed_calibration();
        let set = written("set_digest.toml", &declared());
        let missing: String = committed.lines().filter(|line| !line.starts_with("coefficients_sha256")).map(|line| format!("{line}\n")).collect();
        assert_ne!(missing, committed);
        let error = Calibration::load(&written("calibration_no_digest.toml", &missing), &set).unwrap_err();
        assert!(error.0.contains("calibration_no_digest.toml") && error.0.contains("coefficients_sha256"), "{}", error.0);

        let digest = file_sha256(&set).unwrap();
        for bad in [digest.to_uppercase(), digest[1..].to_string(), format!("{}g", &digest[1..])] {
            let text = committed.replacen(&digest, &bad, 1);
            assert_ne!(text, committed);
            let error = Calibration::load(&written("calibration_bad_digest.toml", &text), &set).unwrap_err();
            assert!(error.0.contains("calibration_bad_digest.toml"), "{bad}: {}", error.0);
        }
    }

    #[test]
    fn digest_is_sha256_of_the_bytes() {
        // the SHA-256 of "abc", FIPS 180-2 appendix B.1
        let path = written("abc.txt", "abc");
        assert_eq!(file_sha256(&path).unwrap(), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    }

    #[test]
    fn hci_time_exponent_must_lie_inside_zero_and_one() {
        for table in ["nmos", "pmos"] {
            let header = format!("[hci.{table}]\n");
            let at = declared().find(&header).unwrap();
            for (value, refused) in [("0.0", true), ("1.0", true), ("1.5", true), ("-0.2", true), ("0.999", false), ("0.001", false)] {
                let mut text = declared();
                let line = text[at..].find("HN = ").unwrap() + at;
                let end = text[line..].find('\n').unwrap() + line;
                text.replace_range(line..end, &format!("HN = {value}"));
                let result = Coefficients::load(&written(&format!("hn_{table}.toml"), &text));
                if refused {
                    let error = result.unwrap_err();
                    assert!(error.0.contains(&format!("[hci.{table}] HN = ")), "{value}: {}", error.0);
                } else {
                    assert!(result.is_ok(), "{table} HN = {value}");
                }
            }
        }
    }

    #[test]
    fn split_must_add_up() {
        let path = written("split.toml", &declared().replace("TIT0 = 0.6", "TIT0 = 0.61"));
        let error = Coefficients::load(&path).unwrap_err();
        assert!(error.0.contains("split.toml") && error.0.contains("TIT0 + TOT0"), "{}", error.0);
    }
}
