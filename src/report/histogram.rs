use crate::{fail, Result};

/// Median; the mean of the two middle values for an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() || values.iter().any(|v| !v.is_finite()) {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(|a, b| a.partial_cmp(b).expect("finite"));
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

/// Upper edges of the kit error bins in percent. Every bin holds its lower edge and not its upper
/// one, and the last bin has no upper edge.
pub const KIT_BIN_EDGES_PCT: [f64; 5] = [1.0, 2.0, 5.0, 10.0, 25.0];

/// Error counts per bin of `KIT_BIN_EDGES_PCT`, with the count and median of all.
#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub counts: [usize; KIT_BIN_EDGES_PCT.len() + 1],
    pub entries: usize,
    pub median: Option<f64>,
}

pub fn bin_of(error_pct: f64) -> usize {
    KIT_BIN_EDGES_PCT.iter().take_while(|edge| error_pct >= **edge).count()
}

pub fn histogram(errors: &[f64]) -> Result<Histogram> {
    if let Some(bad) = errors.iter().find(|e| !e.is_finite() || **e < 0.0) {
        fail!("error {bad} % cannot be binned");
    }
    let mut counts = [0; KIT_BIN_EDGES_PCT.len() + 1];
    for error in errors {
        counts[bin_of(*error)] += 1;
    }
    Ok(Histogram { counts, entries: errors.len(), median: median(errors) })
}

/// Bin names, from `0 to 1 %` to `25 % and over`.
pub fn bin_labels() -> Vec<String> {
    let mut labels = Vec::new();
    let mut lower = 0.0;
    for edge in KIT_BIN_EDGES_PCT {
        labels.push(format!("{lower} to {edge} %"));
        lower = edge;
    }
    labels.push(format!("{lower} % and over"));
    labels
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn median_odd_even_and_order() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[1.0, 2.0, 3.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&[1.0, 2.0, 3.0, 4.0]), Some(2.5));
        assert_eq!(median(&[]), None);
        assert_eq!(median(&[1.0, f64::NAN]), None);
    }
}
