// gm/ID charts

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

use nil_drift_base::error::{Error, Result};
use crate::gmid::table::{branch, CurveKey, Row, Table};

const USAGE: &str = "usage: nil-drift charts TABLE [--out DIR] [--temp C] [--vds V]";
const PREFIX: &str = "sky130_fd_pr__";

// Page and plot area (px)
const WIDTH: f64 = 720.0;
const HEIGHT: f64 = 480.0;
const LEFT: f64 = 80.0;
const RIGHT: f64 = 590.0;
const TOP: f64 = 50.0;
const BOTTOM: f64 = 420.0;

// Drop a point nearer than this to the last one kept (px)
const SPACING: f64 = 0.5;

// Aim for about this many steps on a linear axis
const STEPS: f64 = 6.0;

const COLOURS: [&str; 8] = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#e377c2", "#17becf"];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Scale {
    Linear,
    Log,
}

/// One quantity drawn against gm/ID.
struct Quantity {
    suffix: &'static str,
    name: &'static str,
    label: &'static str,
    scale: Scale,
    value: fn(&Row) -> f64,
}

const QUANTITIES: [Quantity; 4] = [
    Quantity { suffix: "gm_gds", name: "gm/gds", label: "gm/gds (V/V)", scale: Scale::Linear, value: |row| row.gm_gds },
    Quantity { suffix: "ft", name: "fT", label: "fT (Hz)", scale: Scale::Log, value: |row| row.ft },
    Quantity { suffix: "id_w", name: "ID/W", label: "ID/W (A/µm)", scale: Scale::Log, value: |row| row.id_w },
    Quantity { suffix: "vgs", name: "VGS", label: "VGS (V)", scale: Scale::Linear, value: |row| row.vgs },
];

const X_LABEL: &str = "gm/ID (1/V)";

#[derive(Debug)]
struct Options {
    table: PathBuf,
    out: PathBuf,
    temp_c: f64,
    vds: f64,
}

/// One rendered chart and the file name it is written to.
#[derive(Debug, Clone, PartialEq)]
pub struct Chart {
    pub file: String,
    pub svg: String,
}

/// What every chart of one device names, in its comment and its title.
struct Heading<'a> {
    table: String,
    corner: &'a str,
    device: &'a str,
    temp_c: f64,
    vds: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
}

/// What a chart says around its curves: its provenance comment, title, axis labels and scale.
pub struct Frame<'a> {
    pub provenance: String,
    pub title: String,
    pub x_label: &'a str,
    pub y_label: &'a str,
    pub y_scale: Scale,
}

// Axes

#[derive(Debug, Clone, PartialEq)]
pub struct Axis {
    pub scale: Scale,
    pub low: f64,
    pub high: f64,
    pub ticks: Vec<(f64, String)>,
    pub minor: Vec<f64>,
}

/// The least and greatest of some values, or None where there are none.
pub fn extent(values: impl IntoIterator<Item = f64>) -> Option<(f64, f64)> {
    values.into_iter().fold(None, |range, value| match range {
        None => Some((value, value)),
        Some((low, high)) => Some((low.min(value), high.max(value))),
    })
}

/// The decades, as powers of ten, that enclose a positive range.
pub fn decades(low: f64, high: f64) -> (i32, i32) {
    // Allow for log10 of an exact power of ten landing a hair off the integer.
    let first = (low.log10() + 1e-9).floor() as i32;
    let last = (high.log10() - 1e-9).ceil() as i32;
    (first, last.max(first + 1))
}

/// A step of 1, 2 or 5 times a power of ten near `raw`.
fn nice_step(raw: f64) -> f64 {
    let magnitude = 10f64.powi(raw.log10().floor() as i32);
    let fraction = raw / magnitude;
    let factor = if fraction <= 1.0 {
        1.0
    } else if fraction <= 2.0 {
        2.0
    } else if fraction <= 5.0 {
        5.0
    } else {
        10.0
    };
    factor * magnitude
}

impl Axis {
    /// An axis over the values, widened to whole steps or whole decades.
    pub fn over(scale: Scale, values: &[f64]) -> Option<Axis> {
        let (low, high) = extent(values.iter().copied())?;
        Some(match scale {
            Scale::Linear => Axis::linear(low, high),
            Scale::Log => Axis::log(low, high),
        })
    }

    fn linear(low: f64, high: f64) -> Axis {
        // Open a flat range so that it still has a span.
        let (low, high) = if high > low {
            (low, high)
        } else {
            let half = if low == 0.0 { 1.0 } else { 0.1 * low.abs() };
            (low - half, high + half)
        };
        let step = nice_step((high - low) / STEPS);
        let first = (low / step + 1e-9).floor() as i64;
        let last = (high / step - 1e-9).ceil() as i64;
        let decimals = (-step.log10().floor()).max(0.0) as usize;
        let ticks = (first..=last)
            .map(|index| {
                let value = index as f64 * step;
                (value, format!("{value:.decimals$}"))
            })
            .collect();
        Axis { scale: Scale::Linear, low: first as f64 * step, high: last as f64 * step, ticks, minor: Vec::new() }
    }

    fn log(low: f64, high: f64) -> Axis {
        let (first, last) = decades(low, high);
        let ticks = (first..=last).map(|power| (10f64.powi(power), format!("1e{power}"))).collect();
        let minor =
            (first..last).flat_map(|power| (2..10).map(move |digit| digit as f64 * 10f64.powi(power))).collect();
        Axis { scale: Scale::Log, low: 10f64.powi(first), high: 10f64.powi(last), ticks, minor }
    }

    /// Where a value lies along the axis, 0 at the low end and 1 at the high end.
    pub fn fraction(&self, value: f64) -> f64 {
        match self.scale {
            Scale::Linear => (value - self.low) / (self.high - self.low),
            Scale::Log => (value.log10() - self.low.log10()) / (self.high.log10() - self.low.log10()),
        }
    }
}

// Drawing

/// A coordinate rounded to 0.1 px, without a trailing ".0".
fn px(value: f64) -> String {
    let tenths = (value * 10.0).round() as i64;
    let sign = if tenths < 0 { "-" } else { "" };
    let (whole, part) = (tenths.abs() / 10, tenths.abs() % 10);
    if part == 0 {
        format!("{sign}{whole}")
    } else {
        format!("{sign}{whole}.{part}")
    }
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

/// Text for an XML comment, which must not hold "--" nor end in "-".
fn comment_text(text: &str) -> String {
    let mut safe = text.to_string();
    while safe.contains("--") {
        safe = safe.replace("--", "- -");
    }
    if safe.ends_with('-') {
        safe.push(' ');
    }
    safe
}

/// Round to 0.1 px and drop every point nearer than SPACING to the last one kept.
fn thin(points: &[(f64, f64)]) -> Vec<(i64, i64)> {
    let limit = (SPACING * 10.0).powi(2);
    let mut kept: Vec<(i64, i64)> = Vec::new();
    for &(x, y) in points {
        let point = ((x * 10.0).round() as i64, (y * 10.0).round() as i64);
        if let Some(&(last_x, last_y)) = kept.last() {
            let (dx, dy) = ((point.0 - last_x) as f64, (point.1 - last_y) as f64);
            if dx * dx + dy * dy < limit {
                continue;
            }
        }
        kept.push(point);
    }
    kept
}

fn tenths(value: i64) -> String {
    px(value as f64 / 10.0)
}

/// The gm/ID axis and the quantity axis over every point of every series.
fn axes(scale: Scale, series: &[Series]) -> (Axis, Axis) {
    let xs: Vec<f64> = series.iter().flat_map(|one| one.points.iter().map(|point| point.0)).collect();
    let ys: Vec<f64> = series.iter().flat_map(|one| one.points.iter().map(|point| point.1)).collect();
    let x_axis = Axis::over(Scale::Linear, &xs).expect("every series holds points");
    let y_axis = Axis::over(scale, &ys).expect("every series holds points");
    (x_axis, y_axis)
}

fn draw(heading: &Heading, quantity: &Quantity, series: &[Series]) -> String {
    let frame = Frame {
        provenance: format!(
            "Generated by nil-drift charts from table {}, corner {}, {} °C, VDS {} V",
            heading.table, heading.corner, heading.temp_c, heading.vds
        ),
        title: format!("{} {}, {}, {} °C, VDS = {} V", heading.device, quantity.name, heading.corner, heading.temp_c, heading.vds),
        x_label: X_LABEL,
        y_label: quantity.label,
        y_scale: quantity.scale,
    };
    draw_xy(&frame, series)
}

/// An SVG chart of the series on a linear x axis; every series must hold a point.
pub fn draw_xy(frame: &Frame, series: &[Series]) -> String {
    let (x_axis, y_axis) = axes(frame.y_scale, series);
    let at_x = |value: f64| LEFT + x_axis.fraction(value) * (RIGHT - LEFT);
    let at_y = |value: f64| BOTTOM - y_axis.fraction(value) * (BOTTOM - TOP);
    let mut svg = String::new();

    // Provenance and page
    svg.push_str(&format!("<!-- {} -->\n", comment_text(&frame.provenance)));
    svg.push_str(&format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{h}\" viewBox=\"0 0 {w} {h}\" \
         font-family=\"sans-serif\" font-size=\"12\">\n",
        w = px(WIDTH),
        h = px(HEIGHT)
    ));
    svg.push_str(&format!("<rect width=\"{}\" height=\"{}\" fill=\"white\"/>\n", px(WIDTH), px(HEIGHT)));
    svg.push_str(&format!(
        "<text x=\"{}\" y=\"28\" text-anchor=\"middle\" font-size=\"14\">{}</text>\n",
        px((LEFT + RIGHT) / 2.0),
        escape(&frame.title)
    ));

    // Grid
    let mut minor_grid = String::new();
    for &value in &y_axis.minor {
        minor_grid.push_str(&format!("M{} {}H{}", px(LEFT), px(at_y(value)), px(RIGHT)));
    }
    if !minor_grid.is_empty() {
        svg.push_str(&format!("<path d=\"{minor_grid}\" stroke=\"#eeeeee\"/>\n"));
    }
    let mut grid = String::new();
    for (value, _) in &x_axis.ticks {
        grid.push_str(&format!("M{} {}V{}", px(at_x(*value)), px(TOP), px(BOTTOM)));
    }
    for (value, _) in &y_axis.ticks {
        grid.push_str(&format!("M{} {}H{}", px(LEFT), px(at_y(*value)), px(RIGHT)));
    }
    svg.push_str(&format!("<path d=\"{grid}\" stroke=\"#d0d0d0\"/>\n"));

    // Frame and ticks
    let mut ticks = String::new();
    for (value, _) in &x_axis.ticks {
        ticks.push_str(&format!("M{} {}v5", px(at_x(*value)), px(BOTTOM)));
    }
    for (value, _) in &y_axis.ticks {
        ticks.push_str(&format!("M{} {}h-5", px(LEFT), px(at_y(*value))));
    }
    for &value in &y_axis.minor {
        ticks.push_str(&format!("M{} {}h-3", px(LEFT), px(at_y(value))));
    }
    svg.push_str(&format!(
        "<rect x=\"{}\" y=\"{}\" width=\"{}\" height=\"{}\" fill=\"none\" stroke=\"black\"/>\n",
        px(LEFT),
        px(TOP),
        px(RIGHT - LEFT),
        px(BOTTOM - TOP)
    ));
    svg.push_str(&format!("<path d=\"{ticks}\" stroke=\"black\"/>\n"));

    // Tick labels
    svg.push_str("<g text-anchor=\"middle\">\n");
    for (value, label) in &x_axis.ticks {
        svg.push_str(&format!("<text x=\"{}\" y=\"{}\">{label}</text>\n", px(at_x(*value)), px(BOTTOM + 19.0)));
    }
    svg.push_str("</g>\n<g text-anchor=\"end\">\n");
    for (value, label) in &y_axis.ticks {
        svg.push_str(&format!("<text x=\"{}\" y=\"{}\">{label}</text>\n", px(LEFT - 8.0), px(at_y(*value) + 4.0)));
    }
    svg.push_str("</g>\n");

    // Axis labels
    svg.push_str(&format!(
        "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">{}</text>\n",
        px((LEFT + RIGHT) / 2.0),
        px(BOTTOM + 44.0),
        escape(frame.x_label)
    ));
    let (label_x, label_y) = (px(20.0), px((TOP + BOTTOM) / 2.0));
    svg.push_str(&format!(
        "<text x=\"{label_x}\" y=\"{label_y}\" text-anchor=\"middle\" transform=\"rotate(-90 {label_x} {label_y})\">{}</text>\n",
        escape(frame.y_label)
    ));

    // Curves and legend
    svg.push_str("<g fill=\"none\" stroke-width=\"1.5\">\n");
    for (index, one) in series.iter().enumerate() {
        let points: Vec<(f64, f64)> = one.points.iter().map(|&(x, y)| (at_x(x), at_y(y))).collect();
        let coordinates: Vec<String> =
            thin(&points).iter().map(|&(x, y)| format!("{},{}", tenths(x), tenths(y))).collect();
        svg.push_str(&format!(
            "<polyline stroke=\"{}\"{} points=\"{}\"/>\n",
            COLOURS[index % COLOURS.len()],
            dashes(index),
            coordinates.join(" ")
        ));
    }
    svg.push_str("</g>\n<g stroke-width=\"1.5\">\n");
    for (index, one) in series.iter().enumerate() {
        let y = TOP + 12.0 + 20.0 * index as f64;
        svg.push_str(&format!(
            "<path d=\"M{} {}h24\" stroke=\"{}\"{}/><text x=\"{}\" y=\"{}\">{}</text>\n",
            px(RIGHT + 16.0),
            px(y),
            COLOURS[index % COLOURS.len()],
            dashes(index),
            px(RIGHT + 46.0),
            px(y + 4.0),
            escape(&one.label)
        ));
    }
    svg.push_str("</g>\n</svg>\n");
    svg
}

/// Dash the curves once the colours have all been used.
fn dashes(index: usize) -> &'static str {
    if index < COLOURS.len() {
        ""
    } else {
        " stroke-dasharray=\"6 3\""
    }
}

// Charts of a table

fn list(values: &BTreeSet<i64>, scale: f64) -> String {
    values.iter().map(|value| format!("{}", *value as f64 / scale)).collect::<Vec<_>>().join(", ")
}

/// The four charts of each device of the table, at one temperature and VDS.
pub fn render(table: &Table, temp_c: f64, vds: f64) -> Result<Vec<Chart>> {
    let fail = |message: String| Error::in_file(&table.path, message);
    let probe = CurveKey::new("", 0.0, temp_c, vds);
    let (temp_c, vds) = (probe.temp_mc as f64 / 1e3, probe.vds_uv as f64 / 1e6);
    let devices: BTreeSet<&str> = table.keys().map(|key| key.device.as_str()).collect();
    let mut charts = Vec::new();
    let mut files = BTreeSet::new();

    for device in devices {
        let keys: Vec<&CurveKey> = table.keys().filter(|key| key.device == device).collect();

        // Find the temperature and VDS
        let temperatures: BTreeSet<i64> = keys.iter().map(|key| key.temp_mc).collect();
        if !temperatures.contains(&probe.temp_mc) {
            return Err(fail(format!(
                "{device} has no curve at {temp_c} °C (the table holds {} °C)",
                list(&temperatures, 1e3)
            )));
        }
        let drains: BTreeSet<i64> =
            keys.iter().filter(|key| key.temp_mc == probe.temp_mc).map(|key| key.vds_uv).collect();
        if !drains.contains(&probe.vds_uv) {
            return Err(fail(format!(
                "{device} has no curve at VDS = {vds} V and {temp_c} °C (the table holds VDS = {} V)",
                list(&drains, 1e6)
            )));
        }

        // Take the branch of every length
        let lengths: BTreeSet<i64> = keys.iter().map(|key| key.length_nm).collect();
        let mut curves = Vec::new();
        for length_nm in lengths {
            let length_um = length_nm as f64 / 1e3;
            let key = CurveKey { device: device.to_string(), length_nm, temp_mc: probe.temp_mc, vds_uv: probe.vds_uv };
            let rows = branch(table.curve(&key)?);
            if rows.len() < 2 {
                return Err(fail(format!(
                    "{device} at L = {length_um} um, {temp_c} °C, VDS = {vds} V has {} point(s) on its falling \
                     gm/ID branch, and a chart needs at least two",
                    rows.len()
                )));
            }
            curves.push((length_um, rows));
        }

        // Name the files
        let short = device.strip_prefix(PREFIX).unwrap_or(device);
        if short.is_empty() || !short.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-' || c == '.') {
            return Err(fail(format!("the device name {device} cannot be used in a file name")));
        }
        if !files.insert(short.to_string()) {
            return Err(fail(format!("two devices share the file name {short} once {PREFIX} is dropped")));
        }

        // Draw the four charts
        let heading = Heading { table: table.path.display().to_string(), corner: &table.corner, device, temp_c, vds };
        for quantity in &QUANTITIES {
            let mut series = Vec::new();
            for (length_um, rows) in &curves {
                let points: Vec<(f64, f64)> = rows.iter().map(|row| (row.gm_id, (quantity.value)(row))).collect();
                if quantity.scale == Scale::Log && points.iter().any(|point| point.1 <= 0.0) {
                    return Err(fail(format!(
                        "{device} at L = {length_um} um has a {} of zero or below on its branch, \
                         which a log axis cannot show",
                        quantity.name
                    )));
                }
                series.push(Series { label: format!("L = {length_um} µm"), points });
            }
            charts.push(Chart {
                file: format!("{short}_{}.svg", quantity.suffix),
                svg: draw(&heading, quantity, &series),
            });
        }
    }
    Ok(charts)
}

/// Write every chart through a temporary file, so an interrupted run leaves the old ones.
pub fn write(charts: &[Chart], out: &Path) -> Result<Vec<PathBuf>> {
    fs::create_dir_all(out).map_err(|err| Error::in_file(out, format!("cannot make the folder: {err}")))?;
    let mut staged = Vec::new();
    for chart in charts {
        let temporary = out.join(format!(".{}.tmp", chart.file));
        if let Err(err) = fs::write(&temporary, &chart.svg) {
            for (left, _) in &staged {
                let _ = fs::remove_file(left);
            }
            let _ = fs::remove_file(&temporary);
            return Err(Error::in_file(&temporary, format!("cannot write: {err}")));
        }
        staged.push((temporary, out.join(&chart.file)));
    }
    let mut written = Vec::new();
    for (temporary, path) in staged {
        fs::rename(&temporary, &path).map_err(|err| Error::in_file(&path, format!("cannot rename: {err}")))?;
        written.push(path);
    }
    Ok(written)
}

// Command line

fn parse_options(args: &[String]) -> Result<Options> {
    let mut table = None;
    let mut out = None;
    let mut temp_c = None;
    let mut vds = None;
    let mut rest = args.iter();

    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" | "--temp" | "--vds" => {
                let Some(value) = rest.next() else {
                    return Err(Error::new(format!("{arg} needs a value\n{USAGE}")));
                };
                let number = || -> Result<f64> {
                    value
                        .parse::<f64>()
                        .ok()
                        .filter(|number| number.is_finite())
                        .ok_or_else(|| Error::new(format!("{arg} '{value}' is not a number\n{USAGE}")))
                };
                let repeated = match arg.as_str() {
                    "--out" => out.replace(PathBuf::from(value)).is_some(),
                    "--temp" => temp_c.replace(number()?).is_some(),
                    _ => vds.replace(number()?).is_some(),
                };
                if repeated {
                    return Err(Error::new(format!("{arg} is given twice\n{USAGE}")));
                }
            }
            flag if flag.starts_with("--") => return Err(Error::new(format!("unknown option {flag}\n{USAGE}"))),
            path if table.is_none() => table = Some(PathBuf::from(path)),
            extra => return Err(Error::new(format!("one table at a time; '{extra}' is one too many\n{USAGE}"))),
        }
    }

    Ok(Options {
        table: table.ok_or_else(|| Error::new(USAGE))?,
        out: out.unwrap_or_else(|| PathBuf::from("doc/charts")),
        temp_c: temp_c.unwrap_or(27.0),
        vds: vds.unwrap_or(1.65),
    })
}

pub fn main(args: &[String]) -> Result<()> {
    let options = parse_options(args)?;
    let table = Table::load(&options.table)?;
    let charts = render(&table, options.temp_c, options.vds)?;
    for path in write(&charts, &options.out)? {
        println!("charts: wrote {}", path.display());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use nil_drift_base::testing::{case, scratch_folder};

    fn scratch(name: &str) -> PathBuf {
        scratch_folder(&format!("chart-{name}"))
    }

    fn args(words: &[&str]) -> Vec<String> {
        words.iter().map(|word| word.to_string()).collect()
    }

    fn load(name: &str) -> Table {
        Table::load(&case(name)).unwrap()
    }

    #[test]
    fn charts_of_a_table_are_written() {
        println!("charts: two devices at L = 1 and 4 um give 8 files, two polylines each, both lengths in the legend");
        let out = scratch("written");
        let table = case("gmid_chart_two.csv");
        main(&args(&[&table.display().to_string(), "--out", &out.display().to_string()])).unwrap();

        let mut names: Vec<String> =
            fs::read_dir(&out).unwrap().map(|entry| entry.unwrap().file_name().into_string().unwrap()).collect();
        names.sort();
        let mut expected = Vec::new();
        for device in ["nfet_g5v0d10v5", "pfet_g5v0d10v5"] {
            for suffix in ["ft", "gm_gds", "id_w", "vgs"] {
                expected.push(format!("{device}_{suffix}.svg"));
            }
        }
        assert_eq!(names, expected);

        for name in &names {
            let svg = fs::read_to_string(out.join(name)).unwrap();
            assert!(svg.starts_with("<!-- Generated by nil-drift charts from table "), "{name}");
            let comment = svg.lines().next().unwrap();
            for part in [&table.display().to_string(), "corner tt", "27 °C", "VDS 1.65 V"] {
                assert!(comment.contains(part), "{name}: {comment}");
            }
            assert_eq!(svg.matches("<polyline").count(), 2, "{name}");
            assert!(svg.contains(">L = 1 µm</text>") && svg.contains(">L = 4 µm</text>"), "{name}");
            let device = format!("sky130_fd_pr__{}", &name[..14]);
            assert!(svg.contains(&format!("{device} ")) && svg.contains(", tt, 27 °C, VDS = 1.65 V</text>"), "{name}");
            assert!(svg.ends_with("</svg>\n"), "{name}");
        }
        assert!(!fs::read_dir(&out).unwrap().any(|entry| entry
            .unwrap()
            .file_name()
            .to_string_lossy()
            .ends_with(".tmp")));
        let _ = fs::remove_dir_all(&out);
    }

    #[test]
    fn linear_table_gives_one_curve() {
        println!(
            "charts: the linear table at 27 °C and VDS 1 V gives 4 charts of one polyline over the 3-point branch"
        );
        let charts = render(&load("gmid_linear.csv"), 27.0, 1.0).unwrap();
        let files: Vec<&str> = charts.iter().map(|chart| chart.file.as_str()).collect();
        assert_eq!(files, ["nfet_test_gm_gds.svg", "nfet_test_ft.svg", "nfet_test_id_w.svg", "nfet_test_vgs.svg"]);
        for chart in &charts {
            assert_eq!(chart.svg.matches("<polyline").count(), 1);
            assert!(chart.svg.contains(">L = 2 µm</text>"));
            let points = chart.svg.split("points=\"").nth(1).unwrap().split('"').next().unwrap();
            assert_eq!(points.split(' ').count(), 3, "{}: {points}", chart.file);
        }

        // Check gm/gds 100, 90 and 80 at gm/ID 20, 15 and 10 /V, on axes of 10 to 20 /V and 80 to 100
        let gain = &charts[0].svg;
        assert!(gain.contains("points=\"590,50 335,235 80,420\""), "{gain}");
    }

    #[test]
    fn linear_range_in_both_orders() {
        println!("axis: a linear range from 3 and 17 is 0 to 20 in steps of 5, whichever comes first");
        let rising = Axis::over(Scale::Linear, &[3.0, 17.0]).unwrap();
        let falling = Axis::over(Scale::Linear, &[17.0, 3.0]).unwrap();
        assert_eq!(rising, falling);
        assert_eq!((rising.low, rising.high), (0.0, 20.0));
        let labels: Vec<&str> = rising.ticks.iter().map(|tick| tick.1.as_str()).collect();
        assert_eq!(labels, ["0", "5", "10", "15", "20"]);

        assert_eq!(extent([0.3, 2.5, 1.0]), Some((0.3, 2.5)));
        assert_eq!(extent([2.5, 0.3, 1.0]), Some((0.3, 2.5)));
        assert_eq!(extent(Vec::new()), None);

        let small = Axis::over(Scale::Linear, &[0.62, 0.31]).unwrap();
        let labels: Vec<&str> = small.ticks.iter().map(|tick| tick.1.as_str()).collect();
        assert_eq!(labels, ["0.3", "0.4", "0.5", "0.6", "0.7"]);
    }

    #[test]
    fn flat_range_is_opened() {
        println!("axis: a flat linear range of 5 and a flat log range at 1e-6 still span their values");
        let flat = Axis::over(Scale::Linear, &[5.0, 5.0]).unwrap();
        assert!(flat.low < 5.0 && flat.high > 5.0, "{flat:?}");
        assert_eq!(decades(1e-6, 1e-6), (-6, -5));
    }

    #[test]
    fn log_decades_in_both_orders() {
        println!("axis: values 3e-9 and 2e-5, in both orders, get decades 1e-9 to 1e-4");
        for values in [[3e-9, 2e-5], [2e-5, 3e-9]] {
            let axis = Axis::over(Scale::Log, &values).unwrap();
            assert_eq!((axis.low, axis.high), (1e-9, 1e-4));
            let labels: Vec<&str> = axis.ticks.iter().map(|tick| tick.1.as_str()).collect();
            assert_eq!(labels, ["1e-9", "1e-8", "1e-7", "1e-6", "1e-5", "1e-4"]);
            assert_eq!(axis.minor.len(), 5 * 8);
        }
        assert_eq!(decades(1e-6, 1e-3), (-6, -3));
        assert_eq!(decades(1e6, 3e10), (6, 11));
        assert!((Axis::over(Scale::Log, &[1e-6, 1e-3]).unwrap().fraction(1e-5) - 1.0 / 3.0).abs() < 1e-12);
    }

    #[test]
    fn curves_in_both_orders_share_axes() {
        println!("axis: the axes of two curves are the same whichever curve holds the least and the greatest value");
        let low = Series { label: "L = 1 µm".into(), points: vec![(20.0, 3e-9), (10.0, 1e-8)] };
        let high = Series { label: "L = 4 µm".into(), points: vec![(25.0, 1e-6), (5.0, 2e-5)] };
        let one = axes(Scale::Log, &[low, high]);
        let low = Series { label: "L = 1 µm".into(), points: vec![(20.0, 3e-9), (10.0, 1e-8)] };
        let high = Series { label: "L = 4 µm".into(), points: vec![(25.0, 1e-6), (5.0, 2e-5)] };
        let two = axes(Scale::Log, &[high, low]);
        assert_eq!(one, two);
        assert_eq!((one.0.low, one.0.high), (5.0, 25.0));
        assert_eq!((one.1.low, one.1.high), (1e-9, 1e-4));
    }

    #[test]
    fn missing_temperature_or_vds_fails_and_writes_nothing() {
        println!(
            "charts: 30 °C, VDS 1.65 V and a -40 °C run missing L = 4 um fail, naming the table, and write nothing"
        );
        let table = case("gmid_linear.csv").display().to_string();
        let two = case("gmid_chart_two.csv").display().to_string();
        let cases = [
            (vec![table.as_str(), "--temp", "30", "--vds", "1"], "has no curve at 30 °C (the table holds 27 °C)"),
            (vec![table.as_str()], "has no curve at VDS = 1.65 V and 27 °C (the table holds VDS = 1, 2 V)"),
            (vec![two.as_str(), "--temp", "-40"], "no curve for sky130_fd_pr__nfet_g5v0d10v5 at L = 4 um, -40 °C"),
        ];
        for (words, expected) in cases {
            let out = scratch("missing");
            let mut words = words.clone();
            let folder = out.display().to_string();
            words.extend(["--out", folder.as_str()]);
            let err = main(&args(&words)).unwrap_err().to_string();
            println!("  refused: {err}");
            assert!(err.starts_with(words[0]) && err.contains(expected), "{err}");
            assert!(!out.exists(), "{} was made", out.display());
        }
    }

    #[test]
    fn short_branch_fails() {
        println!("charts: a curve with one point on its falling gm/ID branch is refused");
        let err = render(&load("gmid_chart_short_branch.csv"), 27.0, 1.65).unwrap_err().to_string();
        println!("  refused: {err}");
        assert!(err.contains("gmid_chart_short_branch.csv") && err.contains("has 1 point(s)"), "{err}");
    }

    #[test]
    fn garbled_table_fails() {
        println!("charts: a missing and a garbled table fail naming the file");
        for name in ["gmid_nothing_here.csv", "gmid_garbled.csv"] {
            let out = scratch("garbled");
            let err = main(&args(&[&case(name).display().to_string(), "--out", &out.display().to_string()]))
                .unwrap_err()
                .to_string();
            println!("  refused: {err}");
            assert!(err.contains(name), "{err}");
            assert!(!out.exists());
        }
    }

    #[test]
    fn renders_are_byte_equal() {
        println!("charts: two renders and two runs of the same table are byte-equal");
        let table = load("gmid_chart_two.csv");
        assert_eq!(render(&table, 27.0, 1.65).unwrap(), render(&table, 27.0, 1.65).unwrap());

        let first = scratch("first");
        let second = scratch("second");
        let path = case("gmid_chart_two.csv").display().to_string();
        for out in [&first, &second] {
            main(&args(&[&path, "--out", &out.display().to_string()])).unwrap();
        }
        for chart in render(&table, 27.0, 1.65).unwrap() {
            assert_eq!(fs::read(first.join(&chart.file)).unwrap(), fs::read(second.join(&chart.file)).unwrap());
        }
        let _ = fs::remove_dir_all(&first);
        let _ = fs::remove_dir_all(&second);
    }

    #[test]
    fn points_are_rounded_and_thinned() {
        println!("drawing: coordinates round to 0.1 px and a point within 0.5 px of the last kept is dropped");
        let kept = thin(&[(10.0, 10.0), (10.3, 10.3), (10.4, 10.0), (10.5, 10.0), (10.54, 10.0), (20.04, 30.06)]);
        assert_eq!(kept, [(100, 100), (105, 100), (200, 301)]);
        assert_eq!(px(12.0), "12");
        assert_eq!(px(12.34), "12.3");
        assert_eq!(px(-0.26), "-0.3");
        assert_eq!(px(-0.04), "0");
    }

    #[test]
    fn comment_and_title_are_escaped() {
        println!("drawing: '--' in a table path and '<&' in a device name cannot break the SVG");
        assert_eq!(comment_text("a--b---"), "a- -b- - - ");
        assert!(!comment_text("x----y-").contains("--"));
        assert_eq!(escape("a<b&c>"), "a&lt;b&amp;c&gt;");
    }

    #[test]
    fn command_line_errors() {
        println!(
            "command: no TABLE, two tables, a flag without a value, a bad number, a repeat and an unknown option fail"
        );
        for words in [
            vec![],
            vec!["a.csv", "b.csv"],
            vec!["a.csv", "--out"],
            vec!["a.csv", "--temp", "warm"],
            vec!["a.csv", "--vds", "inf"],
            vec!["a.csv", "--vds", "1", "--vds", "2"],
            vec!["a.csv", "--corner", "tt"],
        ] {
            assert!(parse_options(&args(&words)).is_err(), "{words:?}");
        }
        let options = parse_options(&args(&["a.csv", "--temp", "-40", "--vds", "0.3"])).unwrap();
        assert_eq!((options.temp_c, options.vds, options.out), (-40.0, 0.3, PathBuf::from("doc/charts")));
        let options = parse_options(&args(&["a.csv"])).unwrap();
        assert_eq!((options.temp_c, options.vds), (27.0, 1.65));
    }
}
