use super::histogram::{bin_labels, Histogram};

/// One arc class's histogram as a bar plot.
pub fn bar_plot(title: &str, histogram: &Histogram) -> String {
    let (width, height) = (600.0, 320.0);
    let (left, right, top, bottom) = (60.0, 580.0, 50.0, 260.0);
    let tallest = histogram.counts.iter().copied().max().unwrap_or(0).max(1) as f64;
    let slot = (right - left) / histogram.counts.len() as f64;
    let mut svg = String::new();
    svg.push_str(&format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width}\" height=\"{height}\" viewBox=\"0 0 {width} {height}\" font-family=\"sans-serif\" font-size=\"12\">\n"
    ));
    svg.push_str(&format!("<title>{}</title>\n", escape(title)));
    svg.push_str(&format!("<rect width=\"{width}\" height=\"{height}\" fill=\"white\"/>\n"));
    svg.push_str(&format!("<text x=\"{}\" y=\"24\" text-anchor=\"middle\" font-size=\"14\">{}</text>\n", width / 2.0, escape(title)));

    for (bin, (count, label)) in histogram.counts.iter().zip(bin_labels()).enumerate() {
        let bar = (bottom - top) * *count as f64 / tallest;
        let x = left + slot * bin as f64;
        let middle = x + slot / 2.0;
        svg.push_str(&format!(
            "<rect x=\"{:.1}\" y=\"{:.1}\" width=\"{:.1}\" height=\"{:.1}\" fill=\"#4a78a8\"/>\n",
            x + 0.1 * slot,
            bottom - bar,
            0.8 * slot,
            bar
        ));
        svg.push_str(&format!("<text x=\"{middle:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{count}</text>\n", bottom - bar - 4.0));
        svg.push_str(&format!("<text x=\"{middle:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>\n", bottom + 16.0, escape(&label)));
    }

    svg.push_str(&format!("<line x1=\"{left}\" y1=\"{bottom}\" x2=\"{right}\" y2=\"{bottom}\" stroke=\"black\"/>\n"));
    svg.push_str(&format!("<line x1=\"{left}\" y1=\"{top}\" x2=\"{left}\" y2=\"{bottom}\" stroke=\"black\"/>\n"));
    svg.push_str(&format!(
        "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">error against the kit's table entry</text>\n",
        (left + right) / 2.0,
        bottom + 40.0
    ));
    svg.push_str(&format!(
        "<text transform=\"translate(24 {}) rotate(-90)\" text-anchor=\"middle\">entries</text>\n",
        (top + bottom) / 2.0
    ));
    svg.push_str("</svg>\n");
    svg
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

/// One series of a scatter plot: its name in the key and its (x, y) points.
pub struct Series {
    pub name: String,
    pub points: Vec<(f64, f64)>,
}

/// The mark shapes, one per series in order; a fifth series starts them again in grey.
const SHAPES: [&str; 4] = ["circle", "square", "triangle", "diamond"];
const COLOURS: [&str; 4] = ["#4a78a8", "#d0713a", "#4c9a5b", "#8a5aa8"];

/// A scatter plot with one `class="mark"` element per point, a zero line and a key of the series. The note goes
/// under the title, and names the run that made the figure.
pub fn scatter_plot(title: &str, note: &str, x_label: &str, y_label: &str, series: &[Series]) -> String {
    let (width, height) = (640.0, 400.0);
    let (left, right, top, bottom) = (70.0, 520.0, 50.0, 340.0);
    let points = series.iter().flat_map(|series| series.points.iter());
    let (mut x_low, mut x_high, mut y_high) = (0.0_f64, 0.0_f64, 0.0_f64);
    for &(x, y) in points {
        x_low = x_low.min(x);
        x_high = x_high.max(x);
        y_high = y_high.max(y.abs());
    }
    let (x_low, x_high) = span(x_low, x_high);
    let (y_low, y_high) = span(-y_high, y_high);
    let x_at = |x: f64| left + (right - left) * (x - x_low) / (x_high - x_low);
    let y_at = |y: f64| bottom - (bottom - top) * (y - y_low) / (y_high - y_low);

    let mut svg = String::new();
    svg.push_str(&format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width}\" height=\"{height}\" viewBox=\"0 0 {width} {height}\" font-family=\"sans-serif\" font-size=\"12\">\n"
    ));
    svg.push_str(&format!("<title>{}</title>\n", escape(title)));
    svg.push_str(&format!("<rect width=\"{width}\" height=\"{height}\" fill=\"white\"/>\n"));
    svg.push_str(&format!("<text x=\"{}\" y=\"24\" text-anchor=\"middle\" font-size=\"14\">{}</text>\n", (left + right) / 2.0, escape(title)));
    svg.push_str(&format!("<text x=\"{}\" y=\"40\" text-anchor=\"middle\" font-size=\"10\">{}</text>\n", (left + right) / 2.0, escape(note)));

    // axes and ticks
    for step in 0..=4 {
        let x = x_low + (x_high - x_low) * step as f64 / 4.0;
        svg.push_str(&format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>\n", x_at(x), bottom + 16.0, tick(x)));
        let y = y_low + (y_high - y_low) * step as f64 / 4.0;
        svg.push_str(&format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{}</text>\n", left - 6.0, y_at(y) + 4.0, tick(y)));
    }
    svg.push_str(&format!("<line x1=\"{left}\" y1=\"{bottom}\" x2=\"{right}\" y2=\"{bottom}\" stroke=\"black\"/>\n"));
    svg.push_str(&format!("<line x1=\"{left}\" y1=\"{top}\" x2=\"{left}\" y2=\"{bottom}\" stroke=\"black\"/>\n"));
    svg.push_str(&format!("<line x1=\"{left}\" y1=\"{0:.1}\" x2=\"{right}\" y2=\"{0:.1}\" stroke=\"#999999\" stroke-dasharray=\"4 3\"/>\n", y_at(0.0)));
    svg.push_str(&format!("<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">{}</text>\n", (left + right) / 2.0, bottom + 40.0, escape(x_label)));
    svg.push_str(&format!(
        "<text transform=\"translate(20 {}) rotate(-90)\" text-anchor=\"middle\">{}</text>\n",
        (top + bottom) / 2.0,
        escape(y_label)
    ));

    // marks, then the key
    for (index, series) in series.iter().enumerate() {
        for &(x, y) in &series.points {
            svg.push_str(&shape(index, "mark", x_at(x), y_at(y)));
        }
    }
    for (index, series) in series.iter().enumerate() {
        let y = top + 10.0 + 20.0 * index as f64;
        svg.push_str(&shape(index, "key", right + 24.0, y));
        svg.push_str(&format!(
            "<text x=\"{}\" y=\"{:.1}\">{} ({} {})</text>\n",
            right + 36.0,
            y + 4.0,
            escape(&series.name),
            series.points.len(),
            if series.points.len() == 1 { "entry" } else { "entries" }
        ));
    }
    svg.push_str("</svg>\n");
    svg
}

/// An axis range that holds both ends, widened where they meet.
fn span(low: f64, high: f64) -> (f64, f64) {
    if high - low > 1e-12 {
        (low, high)
    } else {
        (low - 1.0, high + 1.0)
    }
}

fn tick(value: f64) -> String {
    let text = format!("{value:.2}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

fn shape(series: usize, class: &str, x: f64, y: f64) -> String {
    let colour = if series < COLOURS.len() { COLOURS[series] } else { "#777777" };
    let style = format!("class=\"{class}\" fill=\"none\" stroke=\"{colour}\"");
    match SHAPES[series % SHAPES.len()] {
        "circle" => format!("<circle {style} cx=\"{x:.1}\" cy=\"{y:.1}\" r=\"3\"/>\n"),
        "square" => format!("<rect {style} x=\"{:.1}\" y=\"{:.1}\" width=\"6\" height=\"6\"/>\n", x - 3.0, y - 3.0),
        "triangle" => format!(
            "<polygon {style} points=\"{x:.1},{:.1} {:.1},{:.1} {:.1},{:.1}\"/>\n",
            y - 3.5,
            x - 3.5,
            y + 3.0,
            x + 3.5,
            y + 3.0
        ),
        _ => format!("<polygon {style} points=\"{x:.1},{:.1} {:.1},{y:.1} {x:.1},{:.1} {:.1},{y:.1}\"/>\n", y - 4.0, x + 4.0, y + 4.0, x - 4.0),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_mark_per_point_and_a_key_per_series() {
        let series = vec![
            Series { name: "R".into(), points: vec![(10.0, -1.0), (20.0, 0.5), (30.0, 2.0)] },
            Series { name: "S&L".into(), points: vec![(15.0, 0.0)] },
        ];
        let svg = scatter_plot("a < b", "run", "x", "y", &series);
        assert_eq!(svg.matches("class=\"mark\"").count(), 4);
        assert_eq!(svg.matches("<circle class=\"mark\"").count(), 3);
        assert_eq!(svg.matches("<rect class=\"mark\"").count(), 1);
        assert_eq!(svg.matches("class=\"key\"").count(), 2);
        assert!(svg.contains("a &lt; b") && svg.contains("S&amp;L (1 entry)"));
        assert!(svg.starts_with("<svg ") && svg.ends_with("</svg>\n"));
    }

    #[test]
    fn flat_or_empty_points_keep_a_finite_scale() {
        for points in [vec![], vec![(0.0, 0.0)], vec![(5.0, 0.0), (5.0, 0.0)]] {
            let svg = scatter_plot("flat", "run", "x", "y", &[Series { name: "R".into(), points }]);
            assert!(!svg.contains("NaN") && !svg.contains("inf"), "{svg}");
        }
    }
}
