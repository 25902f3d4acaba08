use std::path::Path;

use crate::aging::cell::Method;
use crate::aging::workload::Workload;
use crate::{fail, Error, Result};

/// What an aged library was aged by, for its `comment`.
pub struct Aging<'a> {
    pub method: Method,
    pub workload: &'a Workload,
    /// the files of the workload, the coefficient set and its calibration, as read
    pub sources: &'a Sources,
}

/// The `comment` of one flavour and view. `grid_notes` name the points added to the kit's grids, with why.
pub fn library_comment(flavour: &str, view: &str, aging: Option<&Aging>, grid_notes: &[String]) -> String {
    let mut text = match aging {
        None => format!(
            "written by ubage build: fresh {view} view of ASAP7 {flavour} cells, characterised in ngspice on the kit's extracted netlists, with index grids from the kit's own tables."
        ),
        Some(aging) => {
            let workload = aging.workload;
            format!(
                "written by ubage build: end-of-life {view} view of ASAP7 {flavour} cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. \
                 Aging method: {}. \
                 Age {} years under the workload of {} (first input at {} GHz, each further input at half the one before, {} ps edges, {} V, {} C) \
                 with the coefficient set of {} scaled by {}. \
                 The coefficient set and the workload are assumed, not measured.",
                aging.method.describe(),
                workload.age_years,
                aging.sources.workload,
                workload.frequency / 1e9,
                workload.slew * 1e12,
                workload.supply,
                workload.temperature,
                aging.sources.coefficients,
                aging.sources.calibration,
            )
        }
    };
    for note in grid_notes {
        text.push(' ');
        text.push_str(note);
    }
    text
}

/// The workload, coefficient set and calibration files that aged a library, as its build read them.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Sources {
    workload: String,
    coefficients: String,
    calibration: String,
}

// the text around each name in the comment of an aged library
const WORKLOAD_BEFORE: &str = " under the workload of ";
const WORKLOAD_AFTER: &str = " (first input at ";
const COEFFICIENTS_BEFORE: &str = " with the coefficient set of ";
const COEFFICIENTS_AFTER: &str = " scaled by ";
const CALIBRATION_AFTER: &str = ". The coefficient set and the workload are assumed, not measured.";

impl Sources {
    /// Names go into Markdown code spans and SDC comment lines, and are read back from a comment between set
    /// phrases, so a name that would break either or that holds one of those phrases is refused.
    pub fn new(workload: &str, coefficients: &str, calibration: &str) -> Result<Sources> {
        let phrases = [WORKLOAD_BEFORE, WORKLOAD_AFTER, COEFFICIENTS_BEFORE, COEFFICIENTS_AFTER, CALIBRATION_AFTER];
        for (what, name) in [("workload", workload), ("coefficient set", coefficients), ("calibration", calibration)] {
            if name.is_empty() || name.trim() != name || name.chars().any(|c| c.is_control() || matches!(c, '\\' | '"' | '`')) {
                fail!("the {what} file name {name:?} is empty, padded with spaces or holds a control character, backslash, quote or backtick");
            }
            if let Some(phrase) = phrases.iter().find(|phrase| name.contains(phrase.trim())) {
                fail!("the {what} file name {name:?} holds `{}`, which an aged library's comment puts around the names", phrase.trim());
            }
        }
        Ok(Sources { workload: workload.into(), coefficients: coefficients.into(), calibration: calibration.into() })
    }

    pub fn workload(&self) -> &str {
        &self.workload
    }

    pub fn coefficients(&self) -> &str {
        &self.coefficients
    }

    pub fn calibration(&self) -> &str {
        &self.calibration
    }

    /// The names in the `comment` that `library_comment` writes for an aged view.
    pub fn from_comment(comment: &str) -> Result<Sources> {
        for phrase in [WORKLOAD_BEFORE, COEFFICIENTS_BEFORE] {
            match comment.matches(phrase).count() {
                0 => fail!("the comment has no `{}`, so it names no file", phrase.trim()),
                1 => {}
                _ => fail!("the comment holds `{}` more than once", phrase.trim()),
            }
        }
        let workload = between(comment, WORKLOAD_BEFORE, WORKLOAD_AFTER)?;
        let coefficients = between(comment, COEFFICIENTS_BEFORE, COEFFICIENTS_AFTER)?;
        let calibration = between(comment, &format!("{COEFFICIENTS_BEFORE}{coefficients}{COEFFICIENTS_AFTER}"), CALIBRATION_AFTER)?;
        Sources::new(workload, coefficients, calibration)
    }
}

/// The text of `comment` from the end of `before` up to `after`.
fn between<'a>(comment: &'a str, before: &str, after: &str) -> Result<&'a str> {
    let Some(start) = comment.find(before).map(|at| at + before.len()) else {
        fail!("the comment has no `{}`", before.trim());
    };
    match comment[start..].find(after) {
        Some(length) => Ok(&comment[start..start + length]),
        None => fail!("the comment has no `{}` after `{}`", after.trim(), before.trim()),
    }
}

/// The files named by the `comment` of the library at `path`, which must be the end-of-life `view` of `flavour`
/// as `ubage build` writes it.
pub fn read_sources(path: &Path, flavour: &str, view: &str) -> Result<Sources> {
    let text = super::read::load(path)?;
    let library = super::read::parse(path, &text)?;
    let Some(comment) = library.simple_attributes.get("comment").and_then(super::read::text_value) else {
        fail!("{}: no comment, so the files that aged the library are not known", path.display());
    };
    let head = format!("written by ubage build: end-of-life {view} view of ASAP7 {flavour} cells,");
    if !comment.starts_with(&head) {
        fail!("{}: the comment does not begin with `{head}`, so it is not the {view} library of flavour {flavour}", path.display());
    }
    Sources::from_comment(comment).map_err(|e| Error(format!("{}: {e}", path.display())))
}

/// The one set of files that aged every library given, each as its path, flavour and view.
pub fn common_sources(libraries: &[(&Path, &str, &str)]) -> Result<Sources> {
    let mut common: Option<(&Path, Sources)> = None;
    for &(path, flavour, view) in libraries {
        let sources = read_sources(path, flavour, view)?;
        match &common {
            Some((first, known)) if *known != sources => fail!(
                "{} was aged from {}, {} and {}, but {} from {}, {} and {}",
                first.display(),
                known.workload,
                known.coefficients,
                known.calibration,
                path.display(),
                sources.workload,
                sources.coefficients,
                sources.calibration
            ),
            Some(_) => {}
            None => common = Some((path, sources)),
        }
    }
    match common {
        Some((_, sources)) => Ok(sources),
        None => fail!("no aged library to read the coefficient set and the workload from"),
    }
}

/// The sentence that every report and SDC of aged timing carries. `name` sets a file name in its text, such as
/// in backticks for Markdown.
pub fn assumed_sentence(sources: &Sources, name: impl Fn(&str) -> String) -> String {
    format!(
        "The coefficient set ({}, scaled by {}) and the workload ({}) are assumed, not measured.",
        name(&sources.coefficients),
        name(&sources.calibration),
        name(&sources.workload)
    )
}

/// The sentence with each file name as a Markdown code span.
pub fn assumed_markdown(sources: &Sources) -> String {
    assumed_sentence(sources, |name| format!("`{name}`"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn workload() -> Workload {
        Workload { frequency: 1e9, slew: 40e-12, supply: 0.7, temperature: 25.0, age_years: 10.0, load: "grid middle".into() }
    }

    fn sources() -> Sources {
        Sources::new("aging/workload.toml", "aging/coefficients.toml", "aging/calibration.toml").unwrap()
    }

    fn aged_comment(sources: &Sources, notes: &[String]) -> String {
        let workload = workload();
        let aging = Aging { method: Method::Stepped, workload: &workload, sources };
        library_comment("R", "tt_eol_step", Some(&aging), notes)
    }

    #[test]
    fn aged_comment_names_the_method_age_and_assumptions() {
        let workload = workload();
        let sources = sources();
        for method in Method::ALL {
            let aging = Aging { method, workload: &workload, sources: &sources };
            let text = library_comment("R", method.view(), Some(&aging), &[]);
            assert!(text.contains(method.describe()), "{text}");
            assert!(text.contains("assumed"), "{text}");
            assert!(text.contains("Age 10 years"), "{text}");
            assert!(text.contains("aging/coefficients.toml") && text.contains("aging/workload.toml"), "{text}");
            assert!(text.contains(&format!("end-of-life {} view", method.view())), "{text}");
        }
        let fresh = library_comment("R", "tt", None, &["index_1 of NAND2xp5 gains 240 ps.".into()]);
        assert!(!fresh.contains("assumed") && fresh.contains("fresh tt view") && fresh.ends_with("gains 240 ps."));
    }

    #[test]
    fn names_read_back_from_the_comment() {
        let other = Sources::new("run b/workload.toml", "run b/set.toml", "run b/scale.toml").unwrap();
        for sources in [sources(), other] {
            let notes = ["The kit grid of NAND2xp5_ASAP7_75t_R gains index_1 240 ps in every view, because the test scales the set.".to_string()];
            assert_eq!(Sources::from_comment(&aged_comment(&sources, &[])).unwrap(), sources);
            assert_eq!(Sources::from_comment(&aged_comment(&sources, &notes)).unwrap(), sources);
        }
    }

    #[test]
    fn comment_without_the_names_fails() {
        let fresh = library_comment("R", "tt", None, &[]);
        assert!(Sources::from_comment(&fresh).unwrap_err().0.contains("names no file"));

        let good = aged_comment(&sources(), &[]);
        for (garbled, says) in [
            (good.replace(" scaled by aging/calibration.toml", ""), "no `scaled by`"),
            (good.replace("aging/calibration.toml. The coefficient set", "aging/calibration.toml The coefficient set"), "are assumed"),
            (good.replace("aging/workload.toml", ""), "file name \"\""),
            (good.replace("aging/coefficients.toml", " aging/coefficients.toml"), "padded with spaces"),
            (format!("{good} {good}"), "more than once"),
        ] {
            let message = Sources::from_comment(&garbled).unwrap_err().0;
            assert!(message.contains(says), "{says}: {message}");
        }
    }

    #[test]
    fn names_that_would_break_a_report_are_refused() {
        for name in ["", " aging/workload.toml", "aging/workload.toml ", "runs scaled by 2/workload.toml", "aging\\workload.toml", "aging/`workload`.toml", "aging/\"workload\".toml", "aging/workload.toml\n"] {
            assert!(Sources::new(name, "aging/coefficients.toml", "aging/calibration.toml").is_err(), "{name:?}");
            assert!(Sources::new("aging/workload.toml", name, "aging/calibration.toml").is_err(), "{name:?}");
            assert!(Sources::new("aging/workload.toml", "aging/coefficients.toml", name).is_err(), "{name:?}");
        }
    }

    #[test]
    fn sentence_names_each_file() {
        let sentence = assumed_markdown(&sources());
        assert_eq!(
            sentence,
            "The coefficient set (`aging/coefficients.toml`, scaled by `aging/calibration.toml`) and the workload (`aging/workload.toml`) are assumed, not measured."
        );
        let plain = assumed_sentence(&sources(), str::to_string);
        assert!(plain.contains("(aging/workload.toml)") && !plain.contains('`'), "{plain}");
    }

    fn library_file(test: &str, comment: Option<&str>) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("ubage-comment-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("{test}.lib"));
        let attribute = comment.map(|text| format!("  comment : \"{text}\";\n")).unwrap_or_default();
        std::fs::write(&path, format!("library (ubage_asap7_R_tt_eol_step) {{\n{attribute}  time_unit : \"1ps\";\n}}\n")).unwrap();
        path
    }

    #[test]
    fn names_read_from_a_library_file() {
        let path = library_file("good", Some(&aged_comment(&sources(), &[])));
        assert_eq!(read_sources(&path, "R", "tt_eol_step").unwrap(), sources());

        // another flavour or view, no comment, a fresh comment, a garbled or missing file
        let message = read_sources(&path, "L", "tt_eol_step").unwrap_err().0;
        assert!(message.contains("good.lib") && message.contains("not the tt_eol_step library of flavour L"), "{message}");
        assert!(read_sources(&path, "R", "tt_eol_vth").unwrap_err().0.contains("not the tt_eol_vth library"));
        let bare = library_file("bare", None);
        assert!(read_sources(&bare, "R", "tt_eol_step").unwrap_err().0.contains("no comment"));
        let fresh = library_file("fresh", Some(&library_comment("R", "tt_eol_step", None, &[])));
        assert!(read_sources(&fresh, "R", "tt_eol_step").is_err());
        let cut = library_file("cut", Some(&aged_comment(&sources(), &[])));
        let text = std::fs::read_to_string(&cut).unwrap();
        std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
        assert!(read_sources(&cut, "R", "tt_eol_step").unwrap_err().0.contains("cut.lib"));
        assert!(read_sources(&path.with_file_name("none.lib"), "R", "tt_eol_step").unwrap_err().0.contains("none.lib"));
    }

    #[test]
    fn libraries_aged_from_other_files_fail_in_either_order() {
        let first = library_file("first", Some(&aged_comment(&sources(), &[])));
        let other = Sources::new("aging/workload.toml", "aging/coefficients_b.toml", "aging/calibration.toml").unwrap();
        let second = library_file("second", Some(&aged_comment(&other, &[])));
        let same = library_file("same", Some(&aged_comment(&sources(), &[])));

        let agreed = common_sources(&[(first.as_path(), "R", "tt_eol_step"), (same.as_path(), "R", "tt_eol_step")]).unwrap();
        assert_eq!(agreed, sources());
        for pair in [[first.as_path(), second.as_path()], [second.as_path(), first.as_path()]] {
            let message = common_sources(&[(pair[0], "R", "tt_eol_step"), (pair[1], "R", "tt_eol_step")]).unwrap_err().0;
            assert!(message.contains("coefficients_b.toml") && message.contains("first.lib") && message.contains("second.lib"), "{message}");
        }
        assert!(common_sources(&[]).unwrap_err().0.contains("no aged library"));
    }
}
