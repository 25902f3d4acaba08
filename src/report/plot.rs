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
