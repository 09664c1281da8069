//! SVG plots (plotters, SVG backend only: no fonts needed, byte-reproducible for the same numbers).

use crate::Error;
use plotters::prelude::*;
use std::path::Path;

pub struct Series {
    pub name: String,
    pub points: Vec<(f64, f64)>,
    /// Index into the palette.
    pub color: usize,
    /// Line width in pixels.
    pub width: u32,
}

const PALETTE: [RGBColor; 8] = [
    RGBColor(0, 0, 0),
    RGBColor(214, 39, 40),
    RGBColor(31, 119, 180),
    RGBColor(44, 160, 44),
    RGBColor(148, 103, 189),
    RGBColor(255, 127, 14),
    RGBColor(140, 86, 75),
    RGBColor(127, 127, 127),
];

pub fn color(i: usize) -> RGBColor {
    PALETTE[i % PALETTE.len()]
}

/// At most `max` points, evenly picked (the first and the last kept), so a committed SVG stays small.
pub fn decimate(p: &[(f64, f64)], max: usize) -> Vec<(f64, f64)> {
    if p.len() <= max {
        return p.to_vec();
    }
    let step = (p.len() - 1) as f64 / (max - 1) as f64;
    (0..max).map(|i| p[((i as f64 * step).round() as usize).min(p.len() - 1)]).collect()
}

fn err(path: &Path, e: impl std::fmt::Display) -> Error {
    Error(format!("{}: cannot draw the plot ({e}); fix: check the folder is writable", path.display()))
}

pub struct Axes<'a> {
    pub title: &'a str,
    pub x_desc: &'a str,
    pub y_desc: &'a str,
    pub x: (f64, f64),
    pub y: (f64, f64),
    pub log_x: bool,
}

fn draw_on<DB: DrawingBackend>(
    area: &DrawingArea<DB, plotters::coord::Shift>,
    ax: &Axes,
    series: &[Series],
) -> Result<(), String> {
    let mut b = ChartBuilder::on(area);
    b.caption(ax.title, ("sans-serif", 16)).margin(8).x_label_area_size(32).y_label_area_size(52);
    macro_rules! body {
        ($chart:expr) => {{
            let mut c = $chart;
            c.configure_mesh()
                .x_desc(ax.x_desc)
                .y_desc(ax.y_desc)
                .light_line_style(WHITE.mix(0.0))
                .draw()
                .map_err(|e| e.to_string())?;
            for s in series {
                let st = ShapeStyle::from(&color(s.color)).stroke_width(s.width);
                let pts = decimate(&s.points, 700);
                let name = s.name.clone();
                let (col, w) = (color(s.color), s.width);
                c.draw_series(LineSeries::new(pts, st)).map_err(|e| e.to_string())?.label(name).legend(
                    move |(x, y)| PathElement::new(vec![(x, y), (x + 18, y)], ShapeStyle::from(&col).stroke_width(w)),
                );
            }
            c.configure_series_labels()
                .background_style(WHITE.mix(0.85))
                .border_style(BLACK.mix(0.3))
                .position(SeriesLabelPosition::LowerRight)
                .draw()
                .map_err(|e| e.to_string())?;
        }};
    }
    if ax.log_x {
        body!(b.build_cartesian_2d((ax.x.0..ax.x.1).log_scale(), ax.y.0..ax.y.1).map_err(|e| e.to_string())?);
    } else {
        body!(b.build_cartesian_2d(ax.x.0..ax.x.1, ax.y.0..ax.y.1).map_err(|e| e.to_string())?);
    }
    Ok(())
}

/// One chart of line series.
pub fn lines(path: &Path, ax: &Axes, series: &[Series]) -> Result<(), Error> {
    let root = SVGBackend::new(path, (760, 420)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| err(path, e))?;
    draw_on(&root, ax, series).map_err(|e| err(path, e))?;
    root.present().map_err(|e| err(path, e))
}

/// Charts stacked top to bottom in one SVG (a Bode plot: magnitude over phase).
pub fn stacked(path: &Path, panels: &[(Axes, Vec<Series>)]) -> Result<(), Error> {
    let root = SVGBackend::new(path, (760, 330 * panels.len() as u32)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| err(path, e))?;
    for (area, (ax, s)) in root.split_evenly((panels.len(), 1)).iter().zip(panels) {
        draw_on(area, ax, s).map_err(|e| err(path, e))?;
    }
    root.present().map_err(|e| err(path, e))
}
