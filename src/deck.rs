use crate::{fail, Result};

pub const TRUTH: &str = include_str!("../decks/truth.sp");
pub const TRUTH_VECTOR: &str = include_str!("../decks/truth_vector.sp");
pub const DELAY: &str = include_str!("../decks/delay.sp");
pub const DELAY_LOAD: &str = include_str!("../decks/delay_load.sp");
pub const DELAY_WINDOW_FIRST: &str = include_str!("../decks/delay_window_first.sp");
pub const DELAY_WINDOW_NEXT: &str = include_str!("../decks/delay_window_next.sp");
pub const CAPACITANCE: &str = include_str!("../decks/capacitance.sp");
pub const IDVG: &str = include_str!("../decks/idvg.sp");
pub const III: &str = include_str!("../decks/iii.sp");
pub const STRESS: &str = include_str!("../decks/stress.sp");
pub const IDSAT: &str = include_str!("../decks/idsat.sp");

/// Fills every `{name}` of a template. A placeholder with no value, or a value with no placeholder, is an error.
pub fn fill(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut used = vec![false; values.len()];
    let mut rest = template;
    while let Some(open) = rest.find('{') {
        out.push_str(&rest[..open]);
        let Some(close) = rest[open..].find('}') else {
            fail!("template has an unclosed placeholder near '{}'", &rest[open..rest.len().min(open + 30)]);
        };
        let name = &rest[open + 1..open + close];
        match values.iter().position(|(key, _)| *key == name) {
            Some(index) => {
                out.push_str(&values[index].1);
                used[index] = true;
            }
            None => fail!("template placeholder {{{name}}} has no value"),
        }
        rest = &rest[open + close + 1..];
    }
    out.push_str(rest);
    if let Some(index) = used.iter().position(|u| !u) {
        fail!("value '{}' has no placeholder in the template", values[index].0);
    }
    Ok(out)
}

/// A time or capacitance in SPICE form, with enough digits that decks are reproducible.
pub fn spice(value: f64) -> String {
    format!("{value:.6e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fill_replaces_and_checks_both_ways() {
        assert_eq!(fill("a {x} b {y}", &[("x", "1".into()), ("y", "2".into())]).unwrap(), "a 1 b 2");
        assert!(fill("a {x} b {y}", &[("x", "1".into())]).is_err());
        assert!(fill("a {x}", &[("x", "1".into()), ("z", "3".into())]).is_err());
        assert!(fill("a {x", &[("x", "1".into())]).is_err());
    }

    #[test]
    fn every_template_has_a_title_line() {
        for template in [TRUTH, DELAY, CAPACITANCE, IDVG, III, STRESS, IDSAT] {
            assert!(template.starts_with("* ubage "));
        }
    }
}
