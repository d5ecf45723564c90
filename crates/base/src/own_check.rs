// Shared parts of the own checks

use std::fs::{self, File};
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, PoisonError};

use crate::error::{Error, Result};

pub const DECK: &str = "deck.sp";
pub const LOG: &str = "ngspice.log";
/// ngspice's stderr during a run, appended to the log once the run ends.
pub const ERRORS: &str = "ngspice.err";
pub const SIMULATOR: &str = "ngspice";
/// ngspice's start-up file in each run folder: the kit's own compatibility mode, which its
/// libs.tech/ngspice/spinit sets and sign-off sets too. The run folder is also the user's
/// start-up folder, so a .spiceinit in HOME cannot reach a run.
pub const INIT: &str = ".spiceinit";
pub const KIT_INIT: &str = "set ngbehavior=hsa\n";

/// Write the kit's start-up file into a run folder.
pub fn write_init(folder: &Path) -> Result<()> {
    let path = folder.join(INIT);
    fs::write(&path, KIT_INIT).map_err(|err| Error::in_file(&path, format!("cannot write ngspice's start-up file: {err}")))
}

// Paths

pub fn absolute(path: &Path) -> PathBuf {
    if path.is_absolute() {
        path.to_path_buf()
    } else {
        std::env::current_dir().map(|here| here.join(path)).unwrap_or_else(|_| path.to_path_buf())
    }
}

/// A path below the working folder, relative to it, so that a committed report names no machine's folders.
pub fn shown(path: &Path) -> String {
    shown_as_written(&absolute(path))
}

/// A path with the working folder taken off its front. Unlike `shown`, a relative path
/// stays exactly as written, with a leading "./" or a trailing "/".
pub fn shown_as_written(path: &Path) -> String {
    std::env::current_dir()
        .ok()
        .and_then(|here| path.strip_prefix(here).ok().map(Path::to_path_buf))
        .unwrap_or_else(|| path.to_path_buf())
        .display()
        .to_string()
}

// Runs

/// ngspice's version line, which also shows that it can be started.
pub fn simulator_version(simulator: &str) -> Result<String> {
    let output = Command::new(simulator)
        .arg("--version")
        .stdin(Stdio::null())
        .output()
        .map_err(|err| Error::new(format!("{simulator} cannot be started ({err}); it must be on PATH")))?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .map(str::to_string)
        .ok_or_else(|| Error::new(format!("{simulator} --version names no ngspice version")))
}

/// The simulator's version before any corner runs below `runs`.
pub fn simulator_for_runs(simulator: &str, runs: &Path) -> Result<String> {
    simulator_version(simulator).map_err(|err| {
        let runs = runs.join("CORNER").join(LOG);
        Error::new(format!("{}, so no corner was run and no ngspice log {} was written", err.message, runs.display()))
    })
}

/// Workers for `count` runs: one a core, and no more than there are runs.
pub fn workers(count: usize) -> usize {
    let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    cores.min(count)
}

/// Run `task` for every index below `count`, at most `workers` at once, and return the results in index order.
pub fn parallel<T: Send>(count: usize, workers: usize, task: impl Fn(usize) -> T + Sync) -> Vec<T> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<T>>> = Mutex::new((0..count).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.clamp(1, count.max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                if index >= count {
                    break;
                }
                let result = task(index);
                results.lock().unwrap_or_else(PoisonError::into_inner)[index] = Some(result);
            });
        }
    });

    // Every index is taken before the scope ends, and a task's panic ends the scope with it
    results
        .into_inner()
        .unwrap_or_else(PoisonError::into_inner)
        .into_iter()
        .map(|result| result.expect("every index is run before the scope ends"))
        .collect()
}

/// Run a deck in its own folder with ngspice's output in the log, and `read` the log.
pub fn run_deck<T>(
    simulator: &str,
    deck: &str,
    folder: &Path,
    read: impl FnOnce(&Path, &str) -> Result<T>,
) -> Result<T> {
    fs::create_dir_all(folder).map_err(|err| Error::in_file(folder, format!("cannot make the run folder: {err}")))?;
    let deck_path = folder.join(DECK);
    let log_path = folder.join(LOG);
    let errors_path = folder.join(ERRORS);

    // Remove the last run's files, so a run that writes nothing cannot reuse them
    for path in [&deck_path, &log_path, &errors_path] {
        match fs::remove_file(path) {
            Err(err) if err.kind() != ErrorKind::NotFound => {
                return Err(Error::in_file(path, format!("cannot remove the last run's file: {err}")))
            }
            _ => {}
        }
    }
    fs::write(&deck_path, deck).map_err(|err| Error::in_file(&deck_path, format!("cannot write the deck: {err}")))?;
    write_init(folder)?;

    // Run ngspice with stdout in the log and stderr apart: ngspice writes its notes to stderr at once
    // and its results to a buffered stdout, so one shared file can split a printed value
    let log =
        File::create(&log_path).map_err(|err| Error::in_file(&log_path, format!("cannot make the log: {err}")))?;
    let errors = File::create(&errors_path)
        .map_err(|err| Error::in_file(&errors_path, format!("cannot make the stderr file: {err}")))?;
    let status = Command::new(simulator)
        .args(["-b", DECK])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("SPICE_USERINIT_DIR", folder)
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(errors)
        .status()
        .map_err(|err| {
            Error::in_file(&log_path, format!("{simulator} cannot be started ({err}); it must be on PATH"))
        })?;

    // Append stderr to the log, so that its errors are read and the log's line numbers hold
    let mut text = fs::read_to_string(&log_path)
        .map_err(|err| Error::in_file(&log_path, format!("cannot read the ngspice log: {err}")))?;
    let errors = fs::read_to_string(&errors_path)
        .map_err(|err| Error::in_file(&errors_path, format!("cannot read ngspice's stderr: {err}")))?;
    if !errors.is_empty() {
        if !text.is_empty() && !text.ends_with('\n') {
            text.push('\n');
        }
        text.push_str(&errors);
        fs::write(&log_path, &text)
            .map_err(|err| Error::in_file(&log_path, format!("cannot append ngspice's stderr to the log: {err}")))?;
    }
    let parsed = read(&log_path, &text);
    if !status.success() {
        let exit = match status.code() {
            Some(code) => format!("ngspice exited with status {code}"),
            None => format!("ngspice ended without an exit status ({status})"),
        };
        let detail = match parsed {
            Err(err) => err.message,
            Ok(_) => "the log shows no error".into(),
        };
        return Err(Error::in_file(&log_path, format!("{exit}; {detail}")));
    }
    parsed
}

// ngspice output

/// A line of the log that reports a failure. The log holds ngspice's stdout and then its
/// stderr; a log written otherwise can hold an error that begins in the middle of a line.
/// The sweep runner reads its logs with a filter of its own, `log_errors`, which
/// matches other lines, so the two are kept apart.
pub fn reports_failure(line: &str) -> bool {
    let lower = line.to_lowercase();
    ["error", "fatal", "aborted", "timestep too small", "singular matrix"].iter().any(|word| lower.contains(word))
}

/// Read the vector `name` from a log line `name = value` into its slot, listing a value
/// that cannot be read or that was printed before. `lower` is the line in lower case.
pub fn read_printed(
    line: &str,
    lower: &str,
    number: usize,
    name: &str,
    slot: &mut Option<f64>,
    problems: &mut Vec<String>,
) {
    let Some(rest) = lower.strip_prefix(name) else { return };
    let value = rest
        .trim()
        .strip_prefix('=')
        .and_then(|text| text.trim().parse::<f64>().ok())
        .filter(|value| value.is_finite());
    match value {
        None => problems.push(format!("line {number}: cannot read the value of {name} from '{line}'")),
        Some(_) if slot.is_some() => problems.push(format!("line {number}: {name} is printed a second time")),
        Some(value) => *slot = Some(value),
    }
}

/// Compare in the integer units of a table key, so that 1.65 read from text matches.
pub fn same(value: f64, wanted: f64, scale: f64) -> bool {
    (value * scale).round() == (wanted * scale).round()
}

// Output

/// A number with `decimals` digits after the point of its mantissa.
pub fn scientific(value: f64, decimals: usize) -> String {
    format!("{value:.decimals$e}")
}

pub fn cell(value: Option<f64>, decimals: usize) -> String {
    value.map(|value| scientific(value, decimals)).unwrap_or_else(|| "n/a".into())
}

/// A relative error in percent, with its sign.
pub fn percent_cell(error: Option<f64>, decimals: usize) -> String {
    error.map(|error| format!("{:+.decimals$}", 100.0 * error)).unwrap_or_else(|| "n/a".into())
}

pub fn verdict(pass: bool) -> &'static str {
    if pass {
        "pass"
    } else {
        "FAIL"
    }
}

/// Index of the measured item with the largest error magnitude; the first one on a tie.
pub fn worst<T>(items: &[T], error: impl Fn(&T) -> Option<f64>) -> Option<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (index, item) in items.iter().enumerate() {
        let Some(error) = error(item) else { continue };
        if best.is_none_or(|(_, top)| error.abs() > top.abs()) {
            best = Some((index, error));
        }
    }
    best.map(|(index, _)| index)
}

/// The commit row of a report's item table.
pub fn commit_row(commit: Option<&str>) -> String {
    match commit {
        Some(hash) => format!("| Commit | `{hash}` |\n"),
        None => "| Commit | not given |\n".into(),
    }
}

// Report

/// Whether the folder of a report is made when it is missing.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Folder {
    Make,
    Existing,
}

/// Write a file through a temporary one beside it, so that a reader never sees half a report.
pub fn write_replacing(file: &Path, text: &str, folder: Folder) -> Result<()> {
    let mut name =
        file.file_name().ok_or_else(|| Error::in_file(file, "the report path names no file"))?.to_os_string();
    name.push(".tmp");
    let temporary = file.with_file_name(name);
    if folder == Folder::Make {
        if let Some(folder) = file.parent().filter(|folder| !folder.as_os_str().is_empty()) {
            fs::create_dir_all(folder)
                .map_err(|err| Error::in_file(folder, format!("cannot make the folder: {err}")))?;
        }
    }

    fs::write(&temporary, text).map_err(|err| Error::in_file(&temporary, format!("cannot write the report: {err}")))?;
    fs::rename(&temporary, file).map_err(|err| {
        let _ = fs::remove_file(&temporary);
        Error::in_file(file, format!("cannot move the report into place: {err}"))
    })
}

/// Write the report on a pass, and remove an older one on a fail, so that a stale pass is
/// never left in place. `label` begins each line printed about the report.
pub fn settle_report(
    report: Option<&Path>,
    pass: bool,
    folder: Folder,
    label: &str,
    text: impl FnOnce() -> String,
) -> Result<()> {
    let Some(report) = report else { return Ok(()) };
    if pass {
        write_replacing(report, &text(), folder)?;
        println!("{label} {}", report.display());
    } else if report.exists() {
        fs::remove_file(report)
            .map_err(|err| Error::in_file(report, format!("cannot remove the older report: {err}")))?;
        println!("{label} {} removed", report.display());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::{case, scratch_file};

    #[test]
    fn runs_use_the_kits_compatibility_mode() {
        println!("run: ngspice in a run folder reads the kit's start-up file and names the hs a mode");
        let folder = scratch_file("own-check", "init");
        let deck = "init\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n";
        let text = run_deck(SIMULATOR, deck, &folder, |_, text| Ok(text.to_string())).unwrap();
        assert_eq!(std::fs::read_to_string(folder.join(INIT)).unwrap(), KIT_INIT);
        assert!(text.contains("Compatibility modes selected: hs a"), "no compatibility mode in the log: {text}");
    }

    #[test]
    fn stderr_never_splits_a_printed_value() {
        println!("run: a note on stderr while a value is half printed leaves the value's line whole, with the note after it");
        let simulator = case("ngspice_split_note.sh");
        let folder = scratch_file("own-check", "split");
        let text = run_deck(simulator.to_str().unwrap(), "* empty deck\n", &folder, |_, text| Ok(text.to_string())).unwrap();
        println!("  log: {text:?}");
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines, ["v(out) = 9.9989701168e-01", "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]);
        assert_eq!(fs::read_to_string(folder.join(LOG)).unwrap(), text);
    }

    #[test]
    fn parallel_keeps_the_order_and_the_worker_count() {
        println!("parallel: 20 tasks on 3 workers come back in index order, never more than 3 at once");
        let running = AtomicUsize::new(0);
        let most = AtomicUsize::new(0);
        let results = parallel(20, 3, |index| {
            let now = running.fetch_add(1, Ordering::SeqCst) + 1;
            most.fetch_max(now, Ordering::SeqCst);
            std::thread::sleep(std::time::Duration::from_millis(2));
            running.fetch_sub(1, Ordering::SeqCst);
            index * index
        });
        assert_eq!(results, (0..20).map(|index| index * index).collect::<Vec<_>>());
        assert!(most.load(Ordering::SeqCst) <= 3);
        assert!(parallel(0, 4, |index| index).is_empty());
        assert_eq!(parallel(2, 0, |index| index + 1), vec![1, 2]);
    }

    #[test]
    fn relative_paths_are_shown_tidied_or_as_written() {
        println!("paths: shown tidies a relative path, shown_as_written keeps it as written");
        let here = std::env::current_dir().unwrap();
        assert_eq!(shown(Path::new("./build/x")), "build/x");
        assert_eq!(shown_as_written(Path::new("./build/x")), "./build/x");
        assert_eq!(shown_as_written(&here.join("build/x")), "build/x");
        assert_eq!(shown_as_written(Path::new("/opt/pdk")), "/opt/pdk");
    }

    #[test]
    fn numbers_in_cells() {
        println!("cells: mantissa decimals, signed percent and n/a for a missing value");
        assert_eq!(scientific(1.8669280252e5, 4), "1.8669e5");
        assert_eq!(cell(Some(9.4629011466e-5), 5), "9.46290e-5");
        assert_eq!(cell(None, 5), "n/a");
        assert_eq!(percent_cell(Some(-0.008), 4), "-0.8000");
        assert_eq!(percent_cell(Some(0.3), 2), "+30.00");
        assert_eq!(percent_cell(None, 2), "n/a");
    }
}
