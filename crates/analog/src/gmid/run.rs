// gm/ID sweep runner

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;

use super::sweep::{Device, Polarity, Sweep};
use super::table::{number, Row, COLUMNS, TERMINAL_COLUMNS};
use nil_drift_base::error::{Error, Result};
use nil_drift_base::own_check::{parallel, simulator_version, SIMULATOR};

const RESULTS: &str = "results.txt";
const QUANTITIES: [&str; 4] = ["id", "gm", "gds", "cgg"];

/// Step of the second sweep that gives the drain terminal's conductance, V.
pub const OFFSET_V: f64 = 0.01;

/// Solver tolerances tight enough to take a difference of two solutions 10 mV apart.
pub const SOLVER_OPTIONS: &str = ".options reltol=1e-9 abstol=1e-18 vntol=1e-12";

/// One ngspice process: a corner, and the lengths and temperatures it holds.
#[derive(Debug, Clone)]
pub struct Job {
    pub corner: String,
    pub lengths: Vec<f64>,
    pub temperatures: Vec<f64>,
    pub folder: PathBuf,
}

impl Job {
    fn label(&self) -> String {
        if self.lengths.len() == 1 && self.temperatures.len() == 1 {
            format!("{} L={} um {} °C", self.corner, self.lengths[0], self.temperatures[0])
        } else {
            self.corner.clone()
        }
    }

    fn sweeps(&self, sweep: &Sweep) -> usize {
        self.temperatures.len() * sweep.vds.len()
    }
}

/// A table row before it is written: which curve it belongs to, and its point.
#[derive(Debug, Clone)]
pub struct Record {
    pub device: usize,
    pub length: f64,
    pub temp: f64,
    pub vds: f64,
    pub row: Row,
    pub terminal: Terminal,
}

/// The drain terminal's current and its conductance, which hold the substrate current that the
/// instance's own ID and gds leave out.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Terminal {
    pub id: f64,
    pub gds: f64,
}

/// Plan the processes: one for each corner, or with `split` one for each corner, length and temperature.
pub fn plan(sweep: &Sweep, runs: &Path, split: bool) -> Vec<Job> {
    let mut jobs = Vec::new();
    for corner in &sweep.corners {
        if split {
            for length in &sweep.lengths_um {
                for temp in &sweep.temperatures {
                    jobs.push(Job {
                        corner: corner.clone(),
                        lengths: vec![*length],
                        temperatures: vec![*temp],
                        folder: runs.join(format!("{corner}_L{length}_T{temp}")),
                    });
                }
            }
        } else {
            jobs.push(Job {
                corner: corner.clone(),
                lengths: sweep.lengths_um.clone(),
                temperatures: sweep.temperatures.clone(),
                folder: runs.join(corner),
            });
        }
    }
    jobs
}

fn instance(device: &Device, index: usize) -> String {
    match device.polarity {
        Polarity::N => format!("xn{index}"),
        Polarity::P => format!("xp{index}"),
    }
}

/// Vectors written for each sweep, in the order of the results file.
pub fn vectors(sweep: &Sweep, job: &Job) -> Vec<(usize, f64, &'static str, String)> {
    let mut vectors = Vec::new();
    for (device_index, device) in sweep.devices.iter().enumerate() {
        for (length_index, length) in job.lengths.iter().enumerate() {
            let inner = device.inner(&instance(device, device_index * 100 + length_index));
            for quantity in QUANTITIES {
                vectors.push((device_index, *length, quantity, format!("@{inner}[{quantity}]")));
            }
        }
    }
    vectors
}

/// Drain sense sources, one for each device and length, in the order of `vectors`.
pub fn senses(sweep: &Sweep, job: &Job) -> Vec<(usize, f64, String)> {
    let mut senses = Vec::new();
    for (device_index, device) in sweep.devices.iter().enumerate() {
        for (length_index, length) in job.lengths.iter().enumerate() {
            senses.push((device_index, *length, format!("vs{}", instance(device, device_index * 100 + length_index))));
        }
    }
    senses
}

/// The ngspice deck of a job.
pub fn deck(sweep: &Sweep, job: &Job) -> String {
    let mut deck = String::new();
    let _ = writeln!(deck, "gm/ID sweep, corner {}", job.corner);
    let _ = writeln!(deck, ".lib \"{}\" {}", sweep.library.display(), job.corner);
    deck.push_str("\n* Bias, the pfet mirrored from the nfet's sources\n");
    let _ = writeln!(deck, "Vgn gn 0 0\nVdn dn 0 {}", sweep.vds[0]);
    let _ = writeln!(deck, "Vbn bn 0 {}", -sweep.vsb);
    deck.push_str("Egp gp 0 gn 0 -1\nEdp dp 0 dn 0 -1\n");
    let _ = writeln!(deck, "Vbp bp 0 {}", sweep.vsb);

    deck.push_str("\n* Devices\n");
    for (device_index, device) in sweep.devices.iter().enumerate() {
        let (drain, gate, bulk) = match device.polarity {
            Polarity::N => ("dn", "gn", "bn"),
            Polarity::P => ("dp", "gp", "bp"),
        };
        for (length_index, length) in job.lengths.iter().enumerate() {
            let name = instance(device, device_index * 100 + length_index);
            let _ = writeln!(deck, "vs{name} {drain} {drain}_{name} 0");
            let _ = writeln!(deck, "{name} {drain}_{name} {gate} 0 {bulk} {} w={} l={}", device.name, sweep.width_um, length);
        }
    }

    let names: Vec<String> = vectors(sweep, job)
        .into_iter()
        .map(|(_, _, _, name)| name)
        .chain(senses(sweep, job).into_iter().map(|(_, _, name)| format!("i({name})")))
        .collect();
    let currents: Vec<String> = senses(sweep, job).into_iter().map(|(_, _, name)| format!("i({name})")).collect();
    let temps: Vec<String> = job.temperatures.iter().map(|temp| format!("{temp}")).collect();
    let vds: Vec<String> = sweep.vds.iter().map(|value| format!("{value}")).collect();
    // Tighten the solver, because the drain conductance is the difference of two solutions 10 mV apart
    let _ = writeln!(deck, "\n{SOLVER_OPTIONS}");
    deck.push_str("\n.control\nset num_threads=1\nset appendwrite\nset wr_vecnames\nset wr_singlescale\n");
    deck.push_str("option numdgt=8\n");
    let _ = writeln!(deck, "save {}", names.join(" "));
    let _ = writeln!(deck, "foreach celsius {}", temps.join(" "));
    deck.push_str("  option temp=$celsius\n");
    let _ = writeln!(deck, "  foreach vds {}", vds.join(" "));
    deck.push_str("    alter vdn dc = $vds\n");
    let _ = writeln!(deck, "    dc vgn {} {} {}", sweep.vgs_start, sweep.vgs_stop, sweep.vgs_step);
    let _ = writeln!(deck, "    echo \"sweep temp=$celsius vds=$vds\" >> {RESULTS}");
    let _ = writeln!(deck, "    wrdata {RESULTS} {}", names.join(" "));
    deck.push_str("    destroy all\n");

    // Sweep again a little higher, for the conductance of the drain terminal
    let _ = writeln!(deck, "    let offset = $vds + {OFFSET_V}");
    deck.push_str("    alter vdn dc = $&offset\n");
    let _ = writeln!(deck, "    dc vgn {} {} {}", sweep.vgs_start, sweep.vgs_stop, sweep.vgs_step);
    let _ = writeln!(deck, "    echo \"offset temp=$celsius vds=$vds\" >> {RESULTS}");
    let _ = writeln!(deck, "    wrdata {RESULTS} {}", currents.join(" "));
    deck.push_str("    destroy all\n    echo \"progress temp=$celsius vds=$vds\"\n  end\nend\n.endc\n\n.end\n");
    deck
}

/// Lines of an ngspice log that report an error.
pub fn log_errors(log: &str) -> Vec<String> {
    log.lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.starts_with("error") || lower.contains("fatal") || lower.contains("could not find")
                || lower.contains("unknown subckt") || lower.contains("no such")
                || lower.contains("singular matrix") || lower.contains("timestep too small")
        })
        .map(str::to_string)
        .collect()
}

fn parse_value(text: &str) -> Option<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite())
}

/// One sweep block of the results file: its temperature and VDS, and its rows of values.
struct Block {
    temp: f64,
    vds: f64,
    rows: Vec<(usize, Vec<f64>)>,
}

/// Read the next block that starts with `word temp=T vds=V`, holding `columns` after the sweep column.
fn read_block<'a>(
    lines: &mut impl Iterator<Item = (usize, &'a str)>,
    word: &str,
    columns: &[String],
    sweep: &Sweep,
    fail: &dyn Fn(usize, String) -> Error,
) -> Result<Option<Block>> {
    let Some((number, line)) = lines.next() else { return Ok(None) };
    let marker = line
        .strip_prefix(word)
        .and_then(|rest| rest.strip_prefix(' '))
        .ok_or_else(|| fail(number, format!("expected a '{word} temp=T vds=V' line, found '{line}'")))?;
    let mut temp = None;
    let mut vds = None;
    for field in marker.split_whitespace() {
        match field.split_once('=') {
            Some(("temp", value)) => temp = parse_value(value),
            Some(("vds", value)) => vds = parse_value(value),
            _ => return Err(fail(number, format!("cannot read the sweep line '{line}'"))),
        }
    }
    let (Some(temp), Some(vds)) = (temp, vds) else {
        return Err(fail(number, format!("cannot read the sweep line '{line}'")));
    };

    // Header of the block's columns
    let (number, header) = lines.next().ok_or_else(|| fail(number, "the sweep has no column header".into()))?;
    let found: Vec<&str> = header.split_whitespace().collect();
    let expected: Vec<&str> = std::iter::once("v-sweep").chain(columns.iter().map(String::as_str)).collect();
    if found.len() != expected.len() {
        return Err(fail(number, format!("{} output columns where {} were saved", found.len(), expected.len())));
    }
    for (name, wanted) in found.iter().zip(&expected) {
        if !name.eq_ignore_ascii_case(wanted) {
            return Err(fail(number, format!("output column '{name}' cannot be parsed; expected '{wanted}'")));
        }
    }

    // Points of the block
    let points = sweep.vgs_points();
    let mut rows = Vec::new();
    let mut last = number;
    for point in 0..points {
        let stopped = |at: usize| fail(at, format!("the sweep at {temp} °C, VDS {vds} V stopped after {point} of {points} points; it did not converge"));
        let (number, line) = lines.next().ok_or_else(|| stopped(last))?;
        last = number;
        if line.starts_with("sweep") || line.starts_with("offset") {
            return Err(stopped(number));
        }
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|field| parse_value(field).ok_or_else(|| fail(number, format!("'{field}' is not a number"))))
            .collect::<Result<_>>()?;
        if values.len() != expected.len() {
            return Err(fail(number, format!("{} values where {} columns were saved", values.len(), expected.len())));
        }
        let wanted = sweep.vgs_start + point as f64 * sweep.vgs_step;
        if (values[0] - wanted).abs() > 1e-6 {
            return Err(fail(number, format!("VGS {} V where the sweep expects {wanted} V", values[0])));
        }
        rows.push((number, values));
    }
    Ok(Some(Block { temp, vds, rows }))
}

/// Read a job's results file into records.
pub fn parse_results(sweep: &Sweep, job: &Job, text: &str, source: &Path, log: &Path) -> Result<Vec<Record>> {
    let fail = |line: usize, message: String| Error {
        line: Some(line),
        ..Error::in_file(source, format!("{message} (ngspice log {})", log.display()))
    };
    let vectors = vectors(sweep, job);
    let senses = senses(sweep, job);
    let currents: Vec<String> = senses.iter().map(|(_, _, name)| format!("i({name})")).collect();
    let main_columns: Vec<String> = vectors.iter().map(|vector| vector.3.clone()).chain(currents.iter().cloned()).collect();
    let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line.trim())).filter(|(_, line)| !line.is_empty());
    let mut records = Vec::new();
    let mut seen = Vec::new();

    while let Some(block) = read_block(&mut lines, "sweep", &main_columns, sweep, &fail)? {
        let offset = read_block(&mut lines, "offset", &currents, sweep, &fail)?.ok_or_else(|| {
            Error::in_file(source, format!("the sweep at {} °C, VDS {} V has no offset sweep (ngspice log {})", block.temp, block.vds, log.display()))
        })?;
        if (offset.temp - block.temp).abs() > 1e-9 || (offset.vds - block.vds).abs() > 1e-9 {
            return Err(fail(offset.rows[0].0, "the offset sweep does not follow its sweep".into()));
        }
        seen.push((block.temp, block.vds));
        let (temp, vds) = (block.temp, block.vds);

        for (point, ((number, values), (_, shifted))) in block.rows.iter().zip(&offset.rows).enumerate() {
            let vgs = sweep.vgs_start + point as f64 * sweep.vgs_step;
            for (chunk, (device, length, _)) in senses.iter().enumerate() {
                let [id, gm, gds, cgg] = [1, 2, 3, 4].map(|column| values[chunk * 4 + column].abs());
                let terminal = values[1 + vectors.len() + chunk].abs();
                let raised = shifted[1 + chunk].abs();
                let name = &sweep.devices[*device].name;
                if id <= 0.0 || gds <= 0.0 || cgg <= 0.0 {
                    return Err(fail(*number, format!("{name} at L = {length} um, VGS = {vgs} V has ID, gds or Cgg of zero")));
                }
                let row = Row {
                    vgs,
                    id,
                    gm,
                    gds,
                    cgg,
                    gm_id: gm / id,
                    id_w: id / sweep.width_um,
                    gm_gds: gm / gds,
                    ft: gm / (2.0 * std::f64::consts::PI * cgg),
                };
                records.push(Record {
                    device: *device,
                    length: *length,
                    temp,
                    vds,
                    row,
                    terminal: Terminal { id: terminal, gds: (raised - terminal) / OFFSET_V },
                });
            }
        }
    }

    // Every temperature and VDS once
    for temp in &job.temperatures {
        for vds in &sweep.vds {
            let count = seen.iter().filter(|(t, v)| (t - temp).abs() < 1e-9 && (v - vds).abs() < 1e-9).count();
            if count != 1 {
                return Err(Error::in_file(
                    source,
                    format!("{count} sweeps at {temp} °C and VDS {vds} V, where one was expected (ngspice log {})", log.display()),
                ));
            }
        }
    }
    Ok(records)
}

fn run_job(sweep: &Sweep, job: &Job, progress: &Mutex<()>) -> Result<Vec<Record>> {
    let folder = &job.folder;
    if folder.exists() {
        std::fs::remove_dir_all(folder).map_err(|err| Error::in_file(folder, format!("cannot clear: {err}")))?;
    }
    std::fs::create_dir_all(folder).map_err(|err| Error::in_file(folder, format!("cannot make: {err}")))?;
    let deck_path = folder.join("deck.sp");
    let log_path = folder.join("ngspice.log");
    std::fs::write(&deck_path, deck(sweep, job)).map_err(|err| Error::in_file(&deck_path, format!("cannot write: {err}")))?;
    nil_drift_base::own_check::write_init(folder)?;

    let mut child = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("SPICE_USERINIT_DIR", folder)
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .map_err(|err| Error::new(format!("ngspice cannot be started ({err}); it must be on PATH")))?;

    // Copy stderr aside while stdout is read for progress
    let stderr = child.stderr.take().unwrap();
    let errors = std::thread::spawn(move || {
        let mut text = String::new();
        for line in BufReader::new(stderr).lines().map_while(std::result::Result::ok) {
            text.push_str(&line);
            text.push('\n');
        }
        text
    });
    let mut log = String::new();
    let total = job.sweeps(sweep);
    let mut done = 0;
    for line in BufReader::new(child.stdout.take().unwrap()).lines().map_while(std::result::Result::ok) {
        if let Some(rest) = line.trim().strip_prefix("progress ") {
            done += 1;
            let temp = rest.split_whitespace().next().and_then(|field| field.strip_prefix("temp=")).unwrap_or("?");
            let _guard = progress.lock();
            println!("char: {}: {temp} °C, {done} of {total} sweeps", job.label());
            let _ = std::io::stdout().flush();
        }
        log.push_str(&line);
        log.push('\n');
    }
    let status = child.wait().map_err(|err| Error::new(format!("ngspice did not finish: {err}")))?;
    log.push_str(&errors.join().unwrap_or_default());
    std::fs::write(&log_path, &log).map_err(|err| Error::in_file(&log_path, format!("cannot write: {err}")))?;

    let reported = log_errors(&log);
    if !status.success() {
        let cause = reported.first().map(|line| format!(": {line}")).unwrap_or_default();
        return Err(Error::new(format!(
            "ngspice exited with {status} for {}{cause} (log {})",
            job.label(),
            log_path.display()
        )));
    }
    if !reported.is_empty() {
        return Err(Error::new(format!(
            "ngspice reported an error for {}: {} (log {})",
            job.label(),
            reported[0],
            log_path.display()
        )));
    }
    let results = folder.join(RESULTS);
    let text = std::fs::read_to_string(&results)
        .map_err(|err| Error::in_file(&results, format!("ngspice wrote no results ({err}); log {}", log_path.display())))?;
    parse_results(sweep, job, &text, &results, &log_path)
}

/// Run the jobs, at most `workers` at once, and return each one's records in plan order.
pub fn run_all(sweep: &Sweep, jobs: &[Job], workers: usize) -> Result<Vec<Vec<Record>>> {
    let progress = Mutex::new(());
    parallel(jobs.len(), workers, |index| run_job(sweep, &jobs[index], &progress)).into_iter().collect()
}

/// The CSV text of one corner's table.
pub fn table_text(sweep: &Sweep, corner: &str, simulator: &str, command: &str, records: &mut [Record]) -> String {
    records.sort_by(|a, b| {
        (a.device, a.length, a.temp, a.vds, a.row.vgs)
            .partial_cmp(&(b.device, b.length, b.temp, b.vds, b.row.vgs))
            .unwrap()
    });
    let names: Vec<&str> = sweep.devices.iter().map(|device| device.name.as_str()).collect();
    let mut text = String::new();
    let _ = writeln!(text, "# gm/ID table of {}", names.join(" and "));
    let _ = writeln!(text, "# generator: nil-drift char");
    let _ = writeln!(text, "# command: {command}");
    let _ = writeln!(text, "# sweep: {}", sweep.path.display());
    let _ = writeln!(text, "# pdk: {}", sweep.pdk.display());
    let _ = writeln!(text, "# library: {}", sweep.library.display());
    let _ = writeln!(text, "# simulator: {simulator}");
    let _ = writeln!(text, "# corner: {corner}");
    let _ = writeln!(text, "# width_um: {}", sweep.width_um);
    let _ = writeln!(text, "# vsb_v: {}", sweep.vsb);
    let _ = writeln!(text, "{},{}", COLUMNS.join(","), TERMINAL_COLUMNS.join(","));
    for record in records.iter() {
        let row = &record.row;
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{},{},{},{},{},{},{},{},{}",
            names[record.device],
            record.length,
            record.temp,
            record.vds,
            number(row.vgs),
            number(row.id),
            number(row.gm),
            number(row.gds),
            number(row.cgg),
            number(row.gm_id),
            number(row.id_w),
            number(row.gm_gds),
            number(row.ft),
            number(record.terminal.id),
            number(record.terminal.gds)
        );
    }
    text
}

/// Build every corner's table; write them all, or none.
pub fn characterise(sweep: &Sweep, out: &Path, runs: &Path, workers: usize, split: bool, command: &str) -> Result<Vec<PathBuf>> {
    let simulator = simulator_version(SIMULATOR)?;
    let jobs = plan(sweep, runs, split);
    println!(
        "char: {} ngspice processes, {} at once, {} sweeps of {} points each",
        jobs.len(),
        workers.min(jobs.len()),
        jobs.iter().map(|job| job.sweeps(sweep)).sum::<usize>(),
        sweep.vgs_points()
    );
    let outcomes = run_all(sweep, &jobs, workers)?;

    let mut by_corner: BTreeMap<&str, Vec<Record>> = BTreeMap::new();
    for (job, records) in jobs.iter().zip(outcomes) {
        by_corner.entry(job.corner.as_str()).or_default().extend(records);
    }

    let mut files = Vec::new();
    for corner in &sweep.corners {
        let mut records = by_corner.remove(corner.as_str()).unwrap_or_default();
        let text = table_text(sweep, corner, &simulator, command, &mut records);
        files.push((out.join(format!("{corner}.csv")), text.into_bytes()));
    }
    nil_drift_base::staged::write_all(&files)
}

pub fn main(args: &[String]) -> Result<()> {
    let mut sweep_path = None;
    let mut out = PathBuf::from("build/gmid");
    let mut runs = None;
    let mut workers = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let mut split = false;
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = PathBuf::from(rest.next().ok_or_else(|| Error::new("--out needs a folder"))?),
            "--runs" => runs = Some(PathBuf::from(rest.next().ok_or_else(|| Error::new("--runs needs a folder"))?)),
            "--jobs" => {
                let value = rest.next().ok_or_else(|| Error::new("--jobs needs a number"))?;
                workers = value.parse().ok().filter(|count| *count > 0).ok_or_else(|| Error::new(format!("--jobs {value} is not a positive number")))?;
            }
            "--split" => split = true,
            flag if flag.starts_with('-') => return Err(Error::new(format!("unknown option {flag}"))),
            path if sweep_path.is_none() => sweep_path = Some(PathBuf::from(path)),
            extra => return Err(Error::new(format!("one sweep file at a time; '{extra}' is one too many"))),
        }
    }
    let sweep_path = sweep_path.ok_or_else(|| Error::new("usage: nil-drift char SWEEP [--out DIR] [--runs DIR] [--jobs N] [--split]"))?;
    let sweep = Sweep::load(&sweep_path)?;
    let runs = runs.unwrap_or_else(|| PathBuf::from("build/runs/char").join(if split { "split" } else { "planned" }));
    let command = format!("nil-drift char {}", args.join(" "));
    for path in characterise(&sweep, &out, &runs, workers, split, &command)? {
        println!("char: wrote {}", path.display());
    }
    Ok(())
}
