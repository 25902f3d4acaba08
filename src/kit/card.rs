use std::path::Path;

use crate::error::io_error;
use crate::{fail, Result};

/// The gate dielectric of one model card: `eot` in metres and `epsrox` relative to vacuum.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Dielectric {
    pub eot: f64,
    pub epsrox: f64,
}

pub const VACUUM_PERMITTIVITY: f64 = 8.8541878128e-12;

impl Dielectric {
    pub fn permittivity(&self) -> f64 {
        self.epsrox * VACUUM_PERMITTIVITY
    }
}

pub fn dielectric(path: &Path, model: &str) -> Result<Dielectric> {
    let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
    parse_dielectric(&text, path, model)
}

/// Reads `eot` and `epsrox` from the `.model` block of `model` and its `+` lines.
pub fn parse_dielectric(text: &str, path: &Path, model: &str) -> Result<Dielectric> {
    let mut inside = false;
    let mut found = false;
    let mut words: Vec<String> = Vec::new();
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed.to_ascii_lowercase().starts_with(".model") {
            inside = trimmed.split_whitespace().nth(1) == Some(model);
            found |= inside;
            if inside {
                words.extend(trimmed.split_whitespace().skip(2).map(String::from));
            }
            continue;
        }
        if inside {
            match trimmed.strip_prefix('+') {
                Some(rest) => words.extend(rest.split_whitespace().map(String::from)),
                None if trimmed.is_empty() || trimmed.starts_with('*') => {}
                None => inside = false,
            }
        }
    }
    if !found {
        fail!("{}: no .model {model}", path.display());
    }

    // words run name, '=', value
    let value = |key: &str| -> Result<f64> {
        let mut values = words
            .windows(3)
            .filter(|w| w[0].eq_ignore_ascii_case(key) && w[1] == "=")
            .map(|w| w[2].as_str());
        let Some(text) = values.next() else {
            fail!("{}: .model {model} has no {key}", path.display());
        };
        if values.next().is_some() {
            fail!("{}: .model {model} gives {key} twice", path.display());
        }
        match text.parse::<f64>() {
            Ok(number) if number.is_finite() && number > 0.0 => Ok(number),
            _ => fail!("{}: .model {model} has {key} = {text}, not a positive number", path.display()),
        }
    };
    Ok(Dielectric { eot: value("eot")?, epsrox: value("epsrox")? })
}

#[cfg(test)]
mod tests {
    use super::*;

    const CARD: &str = "* card\n.model nmos_rvt bsimcmg_va type = 1\n+eot     = 1e-009          eotbox  = 1.4e-007\n+toxp    = 2.1e-009        epsrox  = 3.9\n\n.model pmos_rvt bsimcmg_va type = -1\n+eot = 1.2e-009 epsrox = 3.5\n";

    #[test]
    fn reads_each_model_own_values() {
        let path = Path::new("card.pm");
        assert_eq!(parse_dielectric(CARD, path, "nmos_rvt").unwrap(), Dielectric { eot: 1e-9, epsrox: 3.9 });
        assert_eq!(parse_dielectric(CARD, path, "pmos_rvt").unwrap(), Dielectric { eot: 1.2e-9, epsrox: 3.5 });
    }

    #[test]
    fn eotbox_is_not_eot() {
        let text = ".model nmos_rvt bsimcmg_va\n+eotbox = 1.4e-007 epsrox = 3.9\n";
        let error = parse_dielectric(text, Path::new("card.pm"), "nmos_rvt").unwrap_err();
        assert!(error.0.contains("card.pm") && error.0.contains("no eot"), "{}", error.0);
    }

    #[test]
    fn missing_model_and_garbled_value_fail() {
        let path = Path::new("card.pm");
        assert!(parse_dielectric(CARD, path, "nmos_slvt").unwrap_err().0.contains("no .model nmos_slvt"));
        let garbled = CARD.replace("1.2e-009", "1.2e-0x9");
        assert!(parse_dielectric(&garbled, path, "pmos_rvt").unwrap_err().0.contains("eot = 1.2e-0x9"));
    }

    #[test]
    fn kit_card_gives_one_nanometre() {
        let Some(root) = std::env::var_os("PDK_ROOT") else { panic!("PDK_ROOT is not set") };
        let path = Path::new(&root).join("asap7/models/ngspice/7nm_TT.pm");
        for model in ["nmos_rvt", "pmos_rvt", "nmos_slvt", "pmos_lvt"] {
            assert_eq!(dielectric(&path, model).unwrap(), Dielectric { eot: 1e-9, epsrox: 3.9 });
        }
    }
}
