//! SVG plots of DNL, INL and their extremes over many draws.

use crate::linearity::Linearity;
use anyhow::{anyhow, ensure, Context, Result};
use plotters::prelude::*;
use std::fmt::Display;
use std::path::Path;

pub const BINS: usize = 40;

const FONT: &str = "sans-serif";

/// One histogram, with an optional vertical line at a value of interest.
pub struct Panel<'a> {
    pub title: String,
    pub values: &'a [f64],
    pub marker: Option<f64>,
}

fn drawing<E: Display>(error: E) -> anyhow::Error {
    anyhow!("cannot draw the plot: {error}")
}

fn save(path: &Path, svg: &str) -> Result<()> {
    std::fs::write(path, svg).with_context(|| format!("cannot write {}", path.display()))
}

/// `count` equal bins from `low` to `high`, each as its left edge, right edge
/// and the number of values in it. The last bin holds `high` too, and values
/// outside the range are left out.
pub fn bins(values: &[f64], low: f64, high: f64, count: usize) -> Vec<(f64, f64, usize)> {
    let width = (high - low) / count as f64;
    let mut tally = vec![0; count];
    for &value in values {
        if !(value >= low && value <= high) {
            continue;
        }
        let index = (((value - low) / width) as usize).min(count - 1);
        tally[index] += 1;
    }
    tally
        .into_iter()
        .enumerate()
        .map(|(index, n)| (low + index as f64 * width, low + (index + 1) as f64 * width, n))
        .collect()
}

/// Range of the values and the marker, widened a little so no bar sits on the frame.
fn span(values: &[f64], marker: Option<f64>) -> (f64, f64) {
    let mut low = values.iter().copied().fold(f64::INFINITY, f64::min);
    let mut high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if let Some(m) = marker {
        low = low.min(m);
        high = high.max(m);
    }
    let pad = if high > low { 0.05 * (high - low) } else { 0.01 * high.abs().max(1.0) };
    (low - pad, high + pad)
}

pub fn histograms(path: &Path, title: &str, x_label: &str, panels: &[Panel]) -> Result<()> {
    ensure!(!panels.is_empty(), "no histogram to plot for {}", path.display());
    for panel in panels {
        ensure!(!panel.values.is_empty(), "histogram '{}' has no values", panel.title);
        ensure!(panel.values.iter().all(|v| v.is_finite()), "histogram '{}' holds a value that is not finite", panel.title);
        if let Some(m) = panel.marker {
            ensure!(m.is_finite(), "marker of histogram '{}' is {m}", panel.title);
        }
    }

    let columns = if panels.len() == 1 { 1 } else { 2 };
    let rows = panels.len().div_ceil(columns);
    let size = (500 * columns as u32, 40 + 300 * rows as u32);
    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, size).into_drawing_area();
        root.fill(&WHITE).map_err(drawing)?;
        let root = root.titled(title, (FONT, 18)).map_err(drawing)?;
        let areas = root.split_evenly((rows, columns));
        for (panel, area) in panels.iter().zip(areas.iter()) {
            let (low, high) = span(panel.values, panel.marker);
            let bars = bins(panel.values, low, high, BINS);
            let top = (bars.iter().map(|b| b.2).max().unwrap_or(0) as f64 * 1.1).ceil() as u32 + 1;
            let mut chart = ChartBuilder::on(area)
                .caption(&panel.title, (FONT, 14))
                .margin(10)
                .x_label_area_size(35)
                .y_label_area_size(45)
                .build_cartesian_2d(low..high, 0..top)
                .map_err(drawing)?;
            chart
                .configure_mesh()
                .disable_mesh()
                .x_desc(x_label)
                .y_desc("count")
                .x_label_formatter(&|x| format!("{x:.2}"))
                .draw()
                .map_err(drawing)?;
            chart
                .draw_series(
                    bars.iter().map(|&(left, right, n)| Rectangle::new([(left, 0), (right, n as u32)], BLUE.mix(0.5).filled())),
                )
                .map_err(drawing)?;
            if let Some(m) = panel.marker {
                chart.draw_series(LineSeries::new([(m, 0), (m, top)], RED.stroke_width(2))).map_err(drawing)?;
            }
        }
        root.present().map_err(drawing)?;
    }
    save(path, &svg)
}

/// DNL (upper panel) and INL (lower panel) against code.
pub fn curves(path: &Path, title: &str, linearity: &Linearity) -> Result<()> {
    ensure!(!linearity.dnl.is_empty() && !linearity.inl.is_empty(), "no DNL or INL to plot for {}", path.display());
    ensure!(
        linearity.dnl.iter().chain(&linearity.inl).all(|v| v.is_finite()),
        "a DNL or INL value is not finite"
    );

    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, (1000, 640)).into_drawing_area();
        root.fill(&WHITE).map_err(drawing)?;
        let root = root.titled(title, (FONT, 18)).map_err(drawing)?;
        let areas = root.split_evenly((2, 1));
        let last = (linearity.inl.len() - 1) as f64;
        // DNL entry 0 is the step into code 1
        let panels = [
            ("DNL (LSB)", linearity.dnl.iter().enumerate().map(|(i, &v)| ((i + 1) as f64, v)).collect::<Vec<_>>()),
            ("INL (LSB)", linearity.inl.iter().enumerate().map(|(i, &v)| (i as f64, v)).collect::<Vec<_>>()),
        ];
        for ((label, points), area) in panels.iter().zip(areas.iter()) {
            let reach = points.iter().map(|p| p.1.abs()).fold(0.0, f64::max).max(1e-3) * 1.15;
            let mut chart = ChartBuilder::on(area)
                .margin(10)
                .x_label_area_size(35)
                .y_label_area_size(55)
                .build_cartesian_2d(0.0..last.max(1.0), -reach..reach)
                .map_err(drawing)?;
            chart
                .configure_mesh()
                .disable_mesh()
                .x_desc("code")
                .y_desc(*label)
                .x_label_formatter(&|x| format!("{x:.0}"))
                .y_label_formatter(&|y| format!("{:.2}", if y.abs() < 0.005 { 0.0 } else { *y }))
                .draw()
                .map_err(drawing)?;
            chart.draw_series(LineSeries::new(points.iter().copied(), &BLUE)).map_err(drawing)?;
        }
        root.present().map_err(drawing)?;
    }
    save(path, &svg)
}
