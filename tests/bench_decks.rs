// Core bench decks on stand-in circuits

use std::path::PathBuf;
use std::process::Command;
use std::sync::Mutex;

const LOOP_DECK: &str = "benches/loop/loop.sp";
const STARTUP_DECK: &str = "benches/startup/startup.sp";
const PSRR_DECK: &str = "benches/psrr/psrr.sp";
const SUPPLY_DECK: &str = "benches/supply/supply.sp";
const TEMPCO_DECK: &str = "benches/tempco/tempco.sp";
const THRESHOLD_DECK: &str = "benches/startup_threshold/threshold.sp";
const ZERO_STATE_DECK: &str = "benches/zero_state/zero_state.sp";

const LOOP_STAND_IN: &str = "tests/cases/bench_loop.spice";
const CORE_STAND_IN: &str = "tests/cases/bench_core.spice";
const STARTUP_STAND_IN: &str = "tests/cases/bench_startup.spice";
const OSCILLATOR_STAND_IN: &str = "tests/cases/bench_oscillator.spice";

const VDD: f64 = 1.8;

/// The oscillator benches' charge tolerance, which the sign-off includes from its configuration.
const TOLERANCE: &str = "benches/tolerance/long.spice";

/// Boltzmann's constant over the electron charge, in V/K
const K_OVER_Q: f64 = 8.617333262e-5;

// Run one ngspice at a time, however many tests run at once
static NGSPICE: Mutex<()> = Mutex::new(());

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// (kT/q) ln 8 at `temp` °C, in volts.
fn dvbe_ideal(temp: f64) -> f64 {
    K_OVER_Q * (temp + 273.15) * 8f64.ln()
}

// Reader

/// The figure printed as `name = number`. A figure that is missing, printed twice or not a
/// finite number is an error.
fn figure(log: &str, name: &str) -> Result<f64, String> {
    let values: Vec<&str> = log
        .lines()
        .filter_map(|line| line.split_once('='))
        .filter(|(left, _)| left.trim() == name)
        .map(|(_, right)| right.trim())
        .collect();
    match values.as_slice() {
        [] => Err(format!("{name} is not printed")),
        [value] => value
            .parse::<f64>()
            .ok()
            .filter(|number| number.is_finite())
            .ok_or_else(|| format!("{name} = '{value}' is not a number")),
        _ => Err(format!("{name} is printed {} times", values.len())),
    }
}

fn printed(log: &str, name: &str) -> bool {
    log.lines().filter_map(|line| line.split_once('=')).any(|(left, _)| left.trim() == name)
}

/// The numbers between the pieces of a line that begins with the first piece and ends with the
/// last; a number that does not parse reads as NaN.
fn numbers_between(line: &str, pieces: &[&str]) -> Option<Vec<f64>> {
    let (first, others) = pieces.split_first()?;
    let mut rest = line.trim().strip_prefix(first)?;
    let mut numbers = Vec::new();
    for (index, piece) in others.iter().enumerate() {
        let at = if index + 1 == others.len() { rest.strip_suffix(piece)?.len() } else { rest.find(piece)? };
        numbers.push(rest[..at].trim().parse::<f64>().unwrap_or(f64::NAN));
        rest = &rest[at + piece.len()..];
    }
    Some(numbers)
}

// Runs

struct Case<'a> {
    name: &'a str,
    deck: &'a str,
    stand_in: &'a str,
    temp: f64,
    params: &'a [(&'a str, f64)],
}

/// A finished run, its folder removed once the test has passed.
struct Run {
    folder: PathBuf,
    log: String,
}

impl Drop for Run {
    fn drop(&mut self) {
        if !std::thread::panicking() {
            let _ = std::fs::remove_dir_all(&self.folder);
        }
    }
}

fn run(case: &Case) -> Run {
    run_on(case, std::env::var_os("PATH").unwrap_or_default())
}

fn run_on(case: &Case, search_path: std::ffi::OsString) -> Run {
    run_at(case, search_path, VDD)
}

fn run_at(case: &Case, search_path: std::ffi::OsString, vdd: f64) -> Run {
    run_with(case, search_path, vdd, Some(TOLERANCE))
}

/// Run the deck unchanged after its title line, with the header and the stand-in put in as
/// signoff puts in its own, the supply parameter at `vdd`, and the configuration's include of
/// the charge tolerance where `tolerance` names one.
fn run_with(case: &Case, search_path: std::ffi::OsString, vdd: f64, tolerance: Option<&str>) -> Run {
    let folder = std::env::temp_dir().join(format!("nil_drift_bench_decks_{}_{}", case.name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();

    // Split the deck at its title line
    let deck = std::fs::read_to_string(root().join(case.deck)).unwrap_or_else(|error| panic!("cannot read {}: {error}", case.deck));
    let (title, body) = deck.split_once('\n').unwrap_or_else(|| panic!("{} has no line after its title", case.deck));

    // Write the header, the stand-in and the deck
    let mut header = format!(".temp {}\n.param vdd={vdd}\n", case.temp);
    if let Some(tolerance) = tolerance {
        header += &format!(".include \"{}\"\n", root().join(tolerance).display());
    }
    for (name, value) in case.params {
        header += &format!(".param {name}={value:e}\n");
    }
    let stand_in = root().join(case.stand_in);
    let text = format!("{title}\n{header}.include \"{}\"\n{body}", stand_in.display());
    ngspice_in(case.name, folder, &text, search_path)
}

/// Run `text` as run.sp in `folder`, one ngspice at a time, and keep its log.
fn ngspice_in(name: &str, folder: PathBuf, text: &str, search_path: std::ffi::OsString) -> Run {
    std::fs::write(folder.join("run.sp"), text).unwrap();

    // Keep any user's start-up file out, and read the kit's compatibility mode as signoff does
    std::fs::write(folder.join(".spiceinit"), "set num_threads=1\nset ngbehavior=hsa\n").unwrap();

    let output = {
        let _one_at_a_time = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        Command::new("ngspice")
            .args(["-b", "run.sp"])
            .current_dir(&folder)
            .env("PATH", search_path)
            .env("SPICE_USERINIT_DIR", &folder)
            .output()
    };
    let output = output.unwrap_or_else(|error| {
        let _ = std::fs::remove_dir_all(&folder);
        panic!("ngspice could not be started ({error}); it must be on PATH")
    });
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("run.log"), &log).unwrap();
    assert!(output.status.success(), "{name}: ngspice exited with {}; see {}", output.status, folder.join("run.log").display());
    Run { folder, log }
}

impl Run {
    fn log_path(&self) -> PathBuf {
        self.folder.join("run.log")
    }

    /// Fail on any ngspice error line.
    fn clean(&self) -> &Self {
        let errors: Vec<&str> = self.log.lines().filter(|line| line.trim_start().to_lowercase().starts_with("error")).collect();
        assert!(errors.is_empty(), "ngspice errors in {}: {errors:?}", self.log_path().display());
        self
    }

    fn value(&self, name: &str) -> f64 {
        figure(&self.log, name).unwrap_or_else(|error| panic!("{error} in {}", self.log_path().display()))
    }

    /// Compare a printed figure with the hand value.
    fn near(&self, name: &str, hand: f64, tolerance: f64) -> &Self {
        let deck = self.value(name);
        println!("  {name}: deck {deck}, hand {hand:.6}");
        assert!((deck - hand).abs() <= tolerance, "{name}: deck {deck}, hand {hand}, more than {tolerance} apart");
        self
    }

    /// A withheld figure: not printed, with the deck's own reason in the log.
    fn withheld(&self, name: &str, reason: &str) -> &Self {
        println!("  {name}: withheld");
        assert!(!printed(&self.log, name), "{name} is printed in {}", self.log_path().display());
        assert!(self.log.contains(reason), "'{reason}' missing from {}", self.log_path().display());
        self
    }

    fn not_printed(&self, name: &str) -> &Self {
        println!("  {name}: not printed");
        assert!(!printed(&self.log, name), "{name} is printed in {}", self.log_path().display());
        self
    }

    /// The numbers in the deck's reason, the one line made of `pieces` with a number between
    /// each two, against the hand values.
    fn reason_near(&self, pieces: &[&str], hands: &[f64], tolerance: f64) -> &Self {
        let lines: Vec<Vec<f64>> = self.log.lines().filter_map(|line| numbers_between(line, pieces)).collect();
        let words = pieces.join("#");
        let [numbers] = lines.as_slice() else {
            panic!("'{words}' is printed {} times in {}, not once", lines.len(), self.log_path().display());
        };
        self.numbers_near(&words, numbers, hands, tolerance)
    }

    /// As reason_near, for the first of the lines made of `pieces`, where the deck repeats a reason.
    fn first_reason_near(&self, pieces: &[&str], hands: &[f64], tolerance: f64) -> &Self {
        let words = pieces.join("#");
        let numbers = self
            .log
            .lines()
            .find_map(|line| numbers_between(line, pieces))
            .unwrap_or_else(|| panic!("'{words}' is not printed in {}", self.log_path().display()));
        self.numbers_near(&words, &numbers, hands, tolerance)
    }

    fn numbers_near(&self, words: &str, numbers: &[f64], hands: &[f64], tolerance: f64) -> &Self {
        let pieces: Vec<&str> = words.split('#').collect();
        assert_eq!(numbers.len(), hands.len(), "'{words}' holds {} numbers", numbers.len());
        for (deck, hand) in numbers.iter().zip(hands) {
            println!("  reason '{}...': deck {deck}, hand {hand:.6}", pieces[0]);
            assert!((deck - hand).abs() <= tolerance, "'{words}': deck {deck}, hand {hand}, more than {tolerance} apart");
        }
        self
    }

    /// The 1 ms ramp not run: the deck's words, one transient, and no slow figure.
    fn slow_run_skipped(&self) -> &Self {
        println!("  slow run: skipped");
        assert!(self.log.contains(SLOW_RUN_SKIPPED), "'{SLOW_RUN_SKIPPED}' missing from {}", self.log_path().display());
        let transients = self.log.matches("Initial Transient Solution").count();
        assert_eq!(transients, 1, "{transients} transients in {}", self.log_path().display());
        let slow: Vec<&str> =
            self.log.lines().filter_map(|line| line.split_once('=')).map(|(left, _)| left.trim()).filter(|name| name.starts_with("slow_")).collect();
        assert!(slow.is_empty(), "{slow:?} printed in {}", self.log_path().display());
        self
    }
}

// Loop bench

/// The stand-in loop of tests/cases/bench_loop.spice, worked by hand.
struct Loop {
    dc_gain: f64,
    beta: f64,
    pole_1_hz: f64,
    pole_2_hz: f64,
    output_resistance: f64,
    gate_conductance: f64,
    gate_capacitance: f64,
}

impl Loop {
    /// Gain and phase in degrees of the loop at `frequency`.
    fn at(&self, frequency: f64) -> (f64, f64) {
        let omega = 2.0 * std::f64::consts::PI * frequency;
        let load_real = 1.0 + self.output_resistance * self.gate_conductance;
        let load_imaginary = omega * self.output_resistance * self.gate_capacitance;
        let magnitude = self.dc_gain * self.beta
            / (1.0 + (frequency / self.pole_1_hz).powi(2)).sqrt()
            / (1.0 + (frequency / self.pole_2_hz).powi(2)).sqrt()
            / load_real.hypot(load_imaginary);
        let phase = -(frequency / self.pole_1_hz).atan() - (frequency / self.pole_2_hz).atan() - load_imaginary.atan2(load_real);
        (magnitude, phase.to_degrees())
    }

    /// Frequency where the loop gain falls through 1.
    fn crossover_hz(&self) -> f64 {
        let (mut low, mut high) = (1.0_f64, 1e8_f64);
        for _ in 0..200 {
            let middle = (low * high).sqrt();
            if self.at(middle).0 > 1.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        low
    }

    /// Gain at 1 Hz in dB and phase margin in degrees.
    fn hand_figures(&self) -> (f64, f64) {
        let (gain, _) = self.at(1.0);
        let (_, phase) = self.at(self.crossover_hz());
        (20.0 * gain.log10(), 180.0 + phase)
    }

    fn params(&self, dvbe_ratio: f64) -> Vec<(&'static str, f64)> {
        vec![
            ("dvbe_ratio", dvbe_ratio),
            ("loop_gain", self.dc_gain),
            ("loop_beta", self.beta),
            ("pole_1_hz", self.pole_1_hz),
            ("pole_2_hz", self.pole_2_hz),
            ("output_resistance", self.output_resistance),
            ("gate_conductance", self.gate_conductance),
            ("gate_capacitance", self.gate_capacitance),
        ]
    }
}

const LOOP: Loop = Loop {
    dc_gain: 1000.0,
    beta: 0.5,
    pole_1_hz: 10.0,
    pole_2_hz: 5e3,
    output_resistance: 1e3,
    gate_conductance: 1e-6,
    gate_capacitance: 10e-15,
};

const NO_LOOP_FIGURE: &str = "of (kT/q) ln 8; no loop figure";
const READINGS_DIFFER: &str = "the Tian and Middlebrook readings differ";

fn loop_run(name: &str, stand_in: &Loop, temp: f64, dvbe_ratio: f64) -> Run {
    let params = stand_in.params(dvbe_ratio);
    run(&Case { name, deck: LOOP_DECK, stand_in: LOOP_STAND_IN, temp, params: &params })
}

#[test]
fn loop_gain_and_phase_margin_match_the_hand_loop() {
    println!("loop: a two-pole stand-in at 27 C against its loop gain worked by hand");
    let crossover = LOOP.crossover_hz();
    let (gain_db, pm_deg) = LOOP.hand_figures();
    let run = loop_run("loop_hand", &LOOP, 27.0, 1.0);
    run.clean()
        .near("gain_db", gain_db, 0.05)
        .near("pm_deg", pm_deg, 0.2)
        .near("tian_gain_db", gain_db, 0.05)
        .near("middlebrook_gain_db", gain_db, 0.05)
        .near("tian_pm_deg", pm_deg, 0.2)
        .near("middlebrook_pm_deg", pm_deg, 0.2)
        .near("gain_difference_db", 0.0, 0.01)
        .near("pm_difference_deg", 0.0, 0.01)
        .near("crossover_khz", crossover / 1e3, 0.01 * crossover / 1e3);
}

#[test]
fn loop_figures_withheld_just_past_each_delta_vbe_limit() {
    println!("loop: delta-VBE at 0.79 and 1.21 of (kT/q) ln 8 withholds gain_db and pm_deg, 0.81 and 1.19 prints them, at 125 C");
    let (gain_db, pm_deg) = LOOP.hand_figures();
    for (name, ratio) in [("loop_dvbe_0_79", 0.79), ("loop_dvbe_1_21", 1.21)] {
        println!(" delta-VBE ratio {ratio}");
        let run = loop_run(name, &LOOP, 125.0, ratio);
        run.clean().withheld("gain_db", NO_LOOP_FIGURE).withheld("pm_deg", NO_LOOP_FIGURE);
        run.value("tian_gain_db");
        run.value("crossover_khz");
    }
    for (name, ratio) in [("loop_dvbe_0_81", 0.81), ("loop_dvbe_1_19", 1.19)] {
        println!(" delta-VBE ratio {ratio}");
        let run = loop_run(name, &LOOP, 125.0, ratio);
        run.clean().near("gain_db", gain_db, 0.05).near("pm_deg", pm_deg, 0.2);
        assert!(!run.log.contains(NO_LOOP_FIGURE));
    }
}

#[test]
fn loop_figures_withheld_without_a_middlebrook_reading() {
    println!("loop: a gate that draws no current leaves Middlebrook's current ratio undefined; the loop figures are withheld");
    let open_gate = Loop { gate_conductance: 0.0, gate_capacitance: 0.0, ..LOOP };
    let run = loop_run("loop_open_gate", &open_gate, 27.0, 1.0);
    println!("  tian_gain_db: {}", run.value("tian_gain_db"));
    let reading = figure(&run.log, "middlebrook_gain_db");
    println!("  middlebrook_gain_db: {reading:?}");
    assert!(reading.is_err());
    run.withheld("gain_db", READINGS_DIFFER).withheld("pm_deg", READINGS_DIFFER);
}

// Oscillator stand-in

/// The stand-in core of tests/cases/bench_oscillator.spice, worked by hand.
#[derive(Clone, Copy)]
struct Oscillator {
    level: f64,
    slow_level: f64,
    level_tc: f64,
    supply_resistance: f64,
    fout_hz: f64,
    tc: [f64; 3],
    duty_offset: f64,
    chirp: f64,
    step: f64,
    step_until: f64,
    tail: f64,
    tau: f64,
    ripple: f64,
    start: f64,
    t_zero: f64,
    pulldown_vov: f64,
    m6_vov: f64,
    gate_extra: f64,
    x_inject: f64,
}

const OSCILLATOR: Oscillator = Oscillator {
    level: 1.0,
    slow_level: 1.0,
    level_tc: 0.0,
    supply_resistance: 1e6,
    fout_hz: 20.1e3,
    tc: [0.0; 3],
    duty_offset: 0.0,
    chirp: 0.0,
    step: 0.0,
    step_until: 0.0,
    tail: 0.0,
    tau: 1.0,
    ripple: 0.0,
    start: 0.0,
    t_zero: 0.0,
    pulldown_vov: 0.1,
    m6_vov: 0.0,
    gate_extra: 0.0,
    x_inject: 0.0,
};

impl Oscillator {
    fn params(&self) -> Vec<(&'static str, f64)> {
        vec![
            ("level_ratio", self.level),
            ("slow_level_ratio", self.slow_level),
            ("level_tc", self.level_tc),
            ("supply_slope", 1.0),
            ("supply_resistance", self.supply_resistance),
            ("fout_hz", self.fout_hz),
            ("fout_tc1", self.tc[0]),
            ("fout_tc2", self.tc[1]),
            ("fout_tc3", self.tc[2]),
            ("fout_duty_offset", self.duty_offset),
            ("fout_chirp", self.chirp),
            ("vr1_step", self.step),
            ("vr1_step_until", self.step_until),
            ("vr1_tail", self.tail),
            ("vr1_tau", self.tau),
            ("vr1_ripple", self.ripple),
            ("vr1_start", self.start),
            ("t_zero", self.t_zero),
            ("pulldown_vov", self.pulldown_vov),
            ("m6_vov", self.m6_vov),
            ("gate_draw", self.gate_draw()),
            ("x_inject", self.x_inject),
        ]
    }

    /// FOUT's frequency at `temp` °C.
    fn frequency(&self, temp: f64) -> f64 {
        let x = temp - 25.0;
        self.fout_hz * (1.0 + self.tc[0] * x + self.tc[1] * x * x + self.tc[2] * x * x * x)
    }

    /// FOUT's phase in cycles after `cycles` cycles at its starting frequency.
    fn phase(&self, cycles: f64) -> f64 {
        cycles + self.chirp * cycles * cycles / 2.0
    }

    /// FOUT's rising edges up to `until`, where its phase reaches n + 1/4 - duty offset/2.
    fn rising_edges(&self, temp: f64, until: f64) -> Vec<f64> {
        let frequency = self.frequency(temp);
        if frequency <= 0.0 {
            return Vec::new();
        }

        // Solve u + chirp u^2/2 = phase for the cycle count u
        let cycles = |phase: f64| if self.chirp == 0.0 { phase } else { ((1.0 + 2.0 * self.chirp * phase).sqrt() - 1.0) / self.chirp };
        (0..)
            .map(|n| cycles(n as f64 + 0.25 - self.duty_offset / 2.0) / frequency)
            .take_while(|&edge| edge <= until)
            .collect()
    }

    /// Shape of the ripple on V(R1) at `time`, from -1 to 1.
    fn ripple_shape(&self, time: f64, temp: f64) -> f64 {
        let angle = 2.0 * std::f64::consts::PI * self.phase(self.frequency(temp) * time) - std::f64::consts::FRAC_PI_2;
        angle.sin()
    }

    /// Level of V(R1) at `temp` °C in units of (kT/q) ln 8, before the supply, step, tail and ripple.
    fn level_at(&self, time: f64, temp: f64) -> f64 {
        let level = if time < 1e-3 { self.level } else { self.slow_level };
        level * (1.0 + self.level_tc * (temp - 25.0))
    }

    /// V(R1) at `time` after a supply ramp of `ramp` seconds, or with the supply at VDD from the
    /// start where `ramp` is zero; it follows the supply, and at t = 0 it is `start` of its value.
    fn vr1(&self, time: f64, ramp: f64, temp: f64) -> f64 {
        let supply = if ramp == 0.0 { 1.0 } else { (time / ramp).min(1.0) };
        let start = if time <= 0.0 { self.start } else { 1.0 };
        let step = if time < self.step_until { 1.0 + self.step } else { 1.0 };
        let tail = 1.0 + self.tail * (-time / self.tau).exp();
        self.level_at(time, temp) * dvbe_ideal(temp) * supply * start * step * tail * (1.0 + self.ripple * self.ripple_shape(time, temp))
    }

    /// Largest and least V(R1) from `from` to `to`, both ends included.
    fn extremes_vr1(&self, from: f64, to: f64, ramp: f64, temp: f64) -> (f64, f64) {
        const PIECES: usize = 20_000;
        (0..=PIECES)
            .map(|piece| self.vr1(from + (to - from) * piece as f64 / PIECES as f64, ramp, temp))
            .fold((f64::MIN, f64::MAX), |(top, bottom), value| (top.max(value), bottom.min(value)))
    }

    /// Peak-to-peak V(R1) over the last `window` seconds of a run against its mean over the
    /// last `mean_window` seconds, in per cent.
    fn swing_pct(&self, run: f64, window: f64, mean_window: f64, ramp: f64, temp: f64) -> f64 {
        let (top, bottom) = self.extremes_vr1(run - window, run, ramp, temp);
        100.0 * (top - bottom) / self.mean_vr1(run - mean_window, run, ramp, temp).abs()
    }

    /// Peak-to-peak V(R1) over the last five whole FOUT periods against its mean there, in per
    /// cent. None below six rising edges.
    fn ripple_pct(&self, ramp: f64, run: f64, temp: f64) -> Option<f64> {
        let edges = self.rising_edges(temp, run);
        if edges.len() < 6 {
            return None;
        }
        let (from, to) = (edges[edges.len() - 6], edges[edges.len() - 1]);

        // The five periods must all come after the settle time
        if from < self.settle(ramp, run, temp)? {
            return None;
        }
        let (top, bottom) = self.extremes_vr1(from, to, ramp, temp);
        Some(100.0 * (top - bottom) / self.mean_vr1(from, to, ramp, temp))
    }

    /// Last time V(R1) crosses 1 % away from the last whole period's mean. None below two
    /// rising edges.
    fn raw_settle(&self, ramp: f64, run: f64, temp: f64) -> Option<f64> {
        let edges = self.rising_edges(temp, run);
        if edges.len() < 2 {
            return None;
        }
        let final_mean = self.mean_vr1(edges[edges.len() - 2], edges[edges.len() - 1], ramp, temp);
        let excess = |time: f64| (self.vr1(time, ramp, temp) - final_mean).abs() / final_mean.abs() - 0.01;

        // Find the last sign change on a 1 ns grid, then halve the interval down to rounding
        let pieces = (run / 1e-9).round() as usize;
        let at = |piece: usize| run * piece as f64 / pieces as f64;
        let piece = (0..pieces).rev().find(|&piece| excess(at(piece)) * excess(at(piece + 1)) <= 0.0)?;
        let (mut low, mut high) = (at(piece), at(piece + 1));
        for _ in 0..60 {
            let middle = (low + high) / 2.0;
            if excess(low) * excess(middle) <= 0.0 {
                high = middle;
            } else {
                low = middle;
            }
        }
        Some((low + high) / 2.0)
    }

    /// Mean of V(R1) from `from` to `to`, by the midpoint rule.
    fn mean_vr1(&self, from: f64, to: f64, ramp: f64, temp: f64) -> f64 {
        const PIECES: usize = 20_000;
        let width = (to - from) / PIECES as f64;
        (0..PIECES).map(|piece| self.vr1(from + (piece as f64 + 0.5) * width, ramp, temp)).sum::<f64>() / PIECES as f64
    }

    /// End of the last FOUT-period window whose mean V(R1) lies outside +/-1 % of the last
    /// whole period's mean, the first window running from zero to the first rising edge.
    /// None below two rising edges.
    fn settle(&self, ramp: f64, run: f64, temp: f64) -> Option<f64> {
        let edges = self.rising_edges(temp, run);
        if edges.len() < 2 {
            return None;
        }
        let last = edges.len() - 1;
        let final_mean = self.mean_vr1(edges[last - 1], edges[last], ramp, temp);
        let windows = std::iter::once((0.0, edges[0])).chain(edges.windows(2).map(|pair| (pair[0], pair[1])));
        let mut settle = 0.0;
        for (from, to) in windows {
            if (self.mean_vr1(from, to, ramp, temp) - final_mean).abs() > 0.01 * final_mean.abs() {
                settle = to;
            }
        }
        Some(settle)
    }

    /// Current of the stand-in's pull-down in nA: kp/2 (W/L) vov^2 with kp = 2e-5 A/V2 and W = L.
    fn pulldown_na(&self) -> f64 {
        1e9 * 1e-5 * self.pulldown_vov * self.pulldown_vov
    }

    /// Current of the stand-in's M6 in nA at x = 0, its fingers each as the pull-down, with
    /// ngspice's gmin of 1e-12 S across each drain junction, whose bulk sits 0.5 V + m6_vov below
    /// the drain's 1 V rail.
    fn m6_na(&self) -> f64 {
        self.m6_na_at(0.0)
    }

    /// The same with x at `x` volts, which adds to each finger's overdrive.
    fn m6_na_at(&self, x: f64) -> f64 {
        let overdrive = (self.m6_vov + x).max(0.0);
        let junction = 1e-12 * (1.5 + self.m6_vov);
        1e9 * M6_FINGERS as f64 * (1e-5 * overdrive * overdrive + junction)
    }

    /// What the stand-in draws from the mirror gates until the hold lets go, in A: the pull-down's
    /// and M6's currents and gate_extra. Only the zero-current bench holds the gates, and its
    /// runs set t_zero to the opening, so the other benches' runs draw nothing.
    fn gate_draw(&self) -> f64 {
        if self.t_zero > 0.0 {
            1e-9 * (self.pulldown_na() + self.m6_na()) + self.gate_extra
        } else {
            0.0
        }
    }

    /// Rising edges in the last 200 us of a run.
    fn cycles(&self, run: f64, temp: f64) -> usize {
        self.rising_edges(temp, run).iter().filter(|&&edge| edge > run - 200e-6).count()
    }

    /// Residual in °C of the straight line through 25 and 65 °C. With f = f0 (1 + a x + b x^2 +
    /// c x^3) and x = T - 25, the line reads back x (a + b x + c x^2)/(a + 40 b + 1600 c), so the
    /// residual is x (x - 40) (b + c (x + 40))/(a + 40 b + 1600 c).
    fn residual(&self, temp: f64) -> f64 {
        let [a, b, c] = self.tc;
        let x = temp - 25.0;
        x * (x - 40.0) * (b + c * (x + 40.0)) / (a + 40.0 * b + 1600.0 * c)
    }
}

// Start-up bench

const LEVEL_WITHHELD: &str = "so the loop does not regulate; no level figure";
const SLOW_LEVEL_WITHHELD: &str = "after the slow ramp the voltage across R1 is";
const SLOW_RUN_SKIPPED: &str =
    "startup: the loop does not regulate after the 10 us ramp, so the 1 ms ramp is not run; no slow level or settle figure";
const RIPPLE_WORDS: [&str; 2] = ["startup: V(R1) moves by ", " % over the last five FOUT periods, 1 % or more; no settle time"];
const SWING_WORDS: [&str; 2] = ["startup: V(R1) swings by ", " % over the last 20 us, so the loop does not regulate; no level figure"];
const STARTUP_TEMP: f64 = 125.0;
const FAST_RAMP: f64 = 10e-6;
const FAST_RUN: f64 = 400e-6;
const SLOW_RAMP: f64 = 1e-3;
const SLOW_RUN: f64 = 1.3e-3;
const SWING_WINDOW: f64 = 20e-6;
const LEVEL_WINDOW: f64 = 10e-6;

/// Tolerance on a level averaged over `window` seconds of a V(R1) with a ripple. ngspice's meas
/// avg starts at the first sample after its from= time, up to one 0.5 us step late, and that
/// moves the mean by up to 2 r of the step's share of the window.
fn level_tolerance(core: &Oscillator, window: f64) -> f64 {
    1e-4 + 2.0 * core.ripple * 0.5e-6 / window
}

fn startup_run(name: &str, core: &Oscillator) -> Run {
    let params = core.params();
    run(&Case { name, deck: STARTUP_DECK, stand_in: OSCILLATOR_STAND_IN, temp: STARTUP_TEMP, params: &params })
}

fn levels(level: f64, slow_level: f64) -> Oscillator {
    Oscillator { level, slow_level, ..OSCILLATOR }
}

#[test]
fn startup_settling_cycles_and_ripple_match_the_hand_waveform() {
    println!("startup: FOUT at 20.1 kHz and a 0.495 % ripple on V(R1) locked to it, against the waveform worked by hand, at 125 C");
    let core = Oscillator { ripple: 0.00495, ..OSCILLATOR };
    let edges = core.rising_edges(STARTUP_TEMP, FAST_RUN);
    let settle = core.settle(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
    let slow_settle = core.settle(SLOW_RAMP, SLOW_RUN, STARTUP_TEMP).unwrap();
    println!("  hand: V(R1) settles within the first window, so settle_us is the first rising edge, 1/(4f) = {:.4} us", 1e6 * edges[0]);
    assert_eq!(settle, edges[0]);

    // Peak-to-peak of L (1 + r sin) over whole periods is 2 r L, against a mean of L
    let ripple_pct = core.ripple_pct(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
    assert!((ripple_pct - 100.0 * 2.0 * core.ripple).abs() < 1e-6);

    // V(R1) leaves the 1 % band last on the ramp, near 0.99 of it, as the ripple stays inside
    let raw_settle = core.raw_settle(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
    println!("  hand: V(R1) last crosses 1 % from its final mean at {:.4} us, on the ramp", 1e6 * raw_settle);
    assert!(raw_settle < FAST_RAMP);

    let run = startup_run("startup_hand", &core);
    run.clean()
        .near("fout_rises", edges.len() as f64, 0.0)
        .near("fout_cycles", core.cycles(FAST_RUN, STARTUP_TEMP) as f64, 0.0)
        .near("settle_us", 1e6 * settle, 0.01)
        .near("raw_settle_us", 1e6 * raw_settle, 0.01)
        .near("vr1_ripple_pct", ripple_pct, 0.002)
        .near("slow_fout_rises", core.rising_edges(STARTUP_TEMP, SLOW_RUN).len() as f64, 0.0)
        .near("slow_settle_from_start_us", 1e6 * slow_settle, 0.01)
        .near("slow_settle_us", (1e6 * slow_settle - 1000.0).max(0.0), 0.01)
        .near("pulldown_na", core.pulldown_na(), 1e-4 * core.pulldown_na())
        .near("slow_pulldown_na", core.pulldown_na(), 1e-4 * core.pulldown_na());
    assert!(!run.log.contains(RIPPLE_WORDS[0]));
}

#[test]
fn startup_settle_withheld_just_past_the_ripple_limit() {
    println!("startup: a ripple on V(R1) of 0.495 % prints settle_us and of 0.505 % withholds it, 0.99 % and 1.01 % peak to peak, at 125 C");
    for (name, ripple) in [("startup_ripple_0_495", 0.00495), ("startup_ripple_0_505", 0.00505)] {
        let core = Oscillator { ripple, ..OSCILLATOR };
        let ripple_pct = core.ripple_pct(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
        let settle = core.settle(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
        println!(" ripple {:.3} %: hand vr1_ripple_pct {ripple_pct:.6}", 100.0 * ripple);
        let run = startup_run(name, &core);
        let level = core.mean_vr1(FAST_RUN - LEVEL_WINDOW, FAST_RUN, FAST_RAMP, STARTUP_TEMP) / dvbe_ideal(STARTUP_TEMP);
        run.clean().near("vr1_ripple_pct", ripple_pct, 0.002).near("level_ratio", level, level_tolerance(&core, LEVEL_WINDOW));
        if ripple_pct >= 1.0 {
            run.withheld("settle_us", RIPPLE_WORDS[1]).reason_near(&RIPPLE_WORDS, &[ripple_pct], 0.002);
        } else {
            run.near("settle_us", 1e6 * settle, 0.01);
            assert!(!run.log.contains(RIPPLE_WORDS[0]));
        }
    }
}

#[test]
fn startup_settle_moves_past_a_step_just_over_one_percent() {
    println!("startup: V(R1) 0.99 % and 1.01 % high until the middle of FOUT's second period, at 125 C");
    let edges = OSCILLATOR.rising_edges(STARTUP_TEMP, FAST_RUN);
    let step_until = (edges[1] + edges[2]) / 2.0;
    for (name, step, edge) in [("startup_step_0_99", 0.0099, 0), ("startup_step_1_01", 0.0101, 1)] {
        println!(" step {:.2} % until {:.3} us; settle_us at rising edge {}", 100.0 * step, 1e6 * step_until, edge + 1);
        let core = Oscillator { step, step_until, ..OSCILLATOR };
        let settle = core.settle(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
        assert_eq!(settle, edges[edge]);
        let slow_settle = core.settle(SLOW_RAMP, SLOW_RUN, STARTUP_TEMP).unwrap();
        let run = startup_run(name, &core);
        run.clean()
            .near("vr1_ripple_pct", core.ripple_pct(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap(), 0.002)
            .near("settle_us", 1e6 * settle, 0.01)
            .near("slow_settle_us", (1e6 * slow_settle - 1000.0).max(0.0), 0.01);
    }
}

#[test]
fn startup_settle_withheld_when_a_step_ends_within_the_last_five_periods() {
    println!("startup: V(R1) 0.99 % and 1.01 % high until the middle of FOUT's third period, inside the last five periods, at 125 C");
    let edges = OSCILLATOR.rising_edges(STARTUP_TEMP, FAST_RUN);
    let step_until = (edges[2] + edges[3]) / 2.0;
    assert!(step_until > edges[edges.len() - 6]);
    for (name, step) in [("startup_late_step_0_99", 0.0099), ("startup_late_step_1_01", 0.0101)] {
        let core = Oscillator { step, step_until, ..OSCILLATOR };

        // The step spans a tenth of the five periods: 100 s/(1 + s/10) per cent peak to peak
        let ripple_pct = core.ripple_pct(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
        assert!((ripple_pct - 100.0 * step / (1.0 + step / 10.0)).abs() < 1e-4);
        println!(" step {:.2} % until {:.3} us: hand vr1_ripple_pct {ripple_pct:.6}", 100.0 * step, 1e6 * step_until);
        let run = startup_run(name, &core);
        run.clean().near("vr1_ripple_pct", ripple_pct, 0.002);
        if ripple_pct >= 1.0 {
            run.withheld("settle_us", RIPPLE_WORDS[1]).reason_near(&RIPPLE_WORDS, &[ripple_pct], 0.002);
        } else {
            run.near("settle_us", 1e6 * edges[0], 0.01);
        }
    }
}

#[test]
fn startup_raw_settle_matches_the_hand_tail() {
    println!("startup: V(R1) 5 % high decaying with 40 us, against its last crossing of the 1 % band worked by hand, at 125 C");
    let core = Oscillator { tail: 0.05, tau: 40e-6, ..OSCILLATOR };

    // Nearly 40 us ln 5, where 5 % e^(-t/40 us) falls through 1 %
    let raw_settle = core.raw_settle(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
    println!("  hand: last crossing at {:.4} us, against 40 ln 5 = {:.4} us", 1e6 * raw_settle, 40.0 * 5f64.ln());
    let settle = core.settle(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
    let ripple_pct = core.ripple_pct(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
    let run = startup_run("startup_tail", &core);
    run.clean()
        .near("raw_settle_us", 1e6 * raw_settle, 0.01)
        .near("settle_us", 1e6 * settle, 0.01)
        .near("vr1_ripple_pct", ripple_pct, 0.002);
}

#[test]
fn startup_swing_matches_the_hand_waveform() {
    println!("startup: FOUT at 40 kHz and a 2 % ripple on V(R1), whose last 10 us and 20 us means differ, at 125 C");
    let core = Oscillator { fout_hz: 40e3, ripple: 0.02, ..OSCILLATOR };
    let swing = core.swing_pct(FAST_RUN, SWING_WINDOW, SWING_WINDOW, FAST_RAMP, STARTUP_TEMP);
    let slow_swing = core.swing_pct(SLOW_RUN, SWING_WINDOW, SWING_WINDOW, SLOW_RAMP, STARTUP_TEMP);
    let over_10_us = core.swing_pct(FAST_RUN, SWING_WINDOW, LEVEL_WINDOW, FAST_RAMP, STARTUP_TEMP);
    println!("  hand: {swing:.6} % against the 20 us mean, {over_10_us:.6} % against the 10 us mean");
    let run = startup_run("startup_swing_hand", &core);
    run.clean().near("vr1_swing_pct", swing, 0.005).near("slow_vr1_swing_pct", slow_swing, 0.005);
}

#[test]
fn startup_level_withheld_and_slow_run_skipped_just_past_the_swing_limit() {
    const SLOW_RIPPLE_WITHHELD: &str = "after the slow ramp V(R1) moves by";
    println!("startup: V(R1) swinging by 4.9 % prints level_ratio and runs the slow ramp; by 5.1 % it withholds both, at 125 C");

    // At 50 kHz the last 20 us hold one whole period and the last 10 us half of one, so the
    // swing is 200 r % against either mean
    for (name, ripple) in [("startup_swing_4_9", 0.0245), ("startup_swing_5_1", 0.0255)] {
        let core = Oscillator { fout_hz: 50e3, ripple, ..OSCILLATOR };
        let swing = core.swing_pct(FAST_RUN, SWING_WINDOW, SWING_WINDOW, FAST_RAMP, STARTUP_TEMP);
        assert!((swing - core.swing_pct(FAST_RUN, SWING_WINDOW, LEVEL_WINDOW, FAST_RAMP, STARTUP_TEMP)).abs() < 1e-6);
        let level = core.mean_vr1(FAST_RUN - LEVEL_WINDOW, FAST_RUN, FAST_RAMP, STARTUP_TEMP) / dvbe_ideal(STARTUP_TEMP);
        let ripple_pct = core.ripple_pct(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
        println!(" ripple {:.2} %: hand vr1_swing_pct {swing:.6}, level_ratio {level:.6}, vr1_ripple_pct {ripple_pct:.6}", 100.0 * ripple);

        let run = startup_run(name, &core);
        run.clean()
            .near("vr1_swing_pct", swing, 0.01)
            .near("vr1_ripple_pct", ripple_pct, 0.01)
            .withheld("settle_us", RIPPLE_WORDS[1])
            .reason_near(&RIPPLE_WORDS, &[ripple_pct], 0.01);
        if swing >= 5.0 {
            run.withheld("level_ratio", LEVEL_WITHHELD).reason_near(&SWING_WORDS, &[swing], 0.01).slow_run_skipped();
        } else {
            let slow_swing = core.swing_pct(SLOW_RUN, SWING_WINDOW, SWING_WINDOW, SLOW_RAMP, STARTUP_TEMP);
            let slow_level = core.mean_vr1(SLOW_RUN - LEVEL_WINDOW, SLOW_RUN, SLOW_RAMP, STARTUP_TEMP) / dvbe_ideal(STARTUP_TEMP);
            let tolerance = level_tolerance(&core, LEVEL_WINDOW);
            run.near("level_ratio", level, tolerance).near("slow_vr1_swing_pct", swing, 0.01).near("slow_level_ratio", slow_level, tolerance);
            assert!((slow_swing - swing).abs() < 1e-6);
            assert!(!run.log.contains(SWING_WORDS[0]) && !run.log.contains(SLOW_RUN_SKIPPED));
            run.withheld("slow_settle_us", SLOW_RIPPLE_WITHHELD);
        }
    }
}

#[test]
fn startup_levels_printed_up_to_the_latch_limit() {
    println!("startup: V(R1) at 1.49 and at 0.49 of (kT/q) ln 8 after both ramps is printed, at 125 C");
    for (name, level) in [("startup_1_49", 1.49), ("startup_0_49", 0.49)] {
        println!(" level {level}");
        let run = startup_run(name, &levels(level, level));
        let vr1_mv = 1e3 * level * dvbe_ideal(STARTUP_TEMP);
        run.clean()
            .near("level_ratio", level, 1e-4)
            .near("slow_level_ratio", level, 1e-4)
            .near("vr1_mv", vr1_mv, 1e-4 * vr1_mv)
            .near("slow_vr1_mv", vr1_mv, 1e-4 * vr1_mv)
            .near("vr1_swing_pct", 0.0, 1e-6)
            .near("slow_vr1_swing_pct", 0.0, 1e-6);
    }
}

#[test]
fn startup_levels_withheld_just_past_the_latch_limit() {
    println!("startup: V(R1) at 1.51 of (kT/q) ln 8 after the 10 us ramp is withheld and the 1 ms ramp is not run, at 125 C");
    let run = startup_run("startup_1_51", &levels(1.51, 1.51));
    let vr1_mv = 1e3 * 1.51 * dvbe_ideal(STARTUP_TEMP);
    run.clean().withheld("level_ratio", LEVEL_WITHHELD).near("vr1_mv", vr1_mv, 1e-4 * vr1_mv).slow_run_skipped();
}

#[test]
fn startup_slow_level_judged_apart_and_skipped_after_a_fast_latch() {
    println!("startup: 1.49 after the 10 us ramp and 1.51 after the 1 ms ramp prints only the first; 1.51 then 1.49 skips the slow run");
    let run = startup_run("startup_fast_regulates", &levels(1.49, 1.51));
    run.clean().near("level_ratio", 1.49, 1e-4).withheld("slow_level_ratio", SLOW_LEVEL_WITHHELD);
    assert!(!run.log.contains(SLOW_RUN_SKIPPED));
    let run = startup_run("startup_fast_latches", &levels(1.51, 1.49));
    run.clean().withheld("level_ratio", LEVEL_WITHHELD).slow_run_skipped();
}

#[test]
fn startup_settle_and_ripple_withheld_when_fout_never_rises() {
    println!("startup: a FOUT held low withholds the settle times and the ripple, at 125 C");
    let run = startup_run("startup_fout_low", &Oscillator { fout_hz: 0.0, ..OSCILLATOR });
    run.clean()
        .near("fout_rises", 0.0, 0.0)
        .near("fout_cycles", 0.0, 0.0)
        .near("slow_fout_rises", 0.0, 0.0)
        .withheld("settle_us", "startup: FOUT rose 0 times, too few for a period mean; no settle time")
        .withheld("raw_settle_us", "startup: FOUT rose 0 times, too few for a period mean; no settle time")
        .withheld("vr1_ripple_pct", "startup: fewer than five whole FOUT periods after the settle time; no ripple figure")
        .withheld("slow_settle_us", "startup: after the slow ramp FOUT rose 0 times, too few for a period mean; no settle time")
        .withheld("slow_settle_from_start_us", "after the slow ramp FOUT rose 0 times")
        .near("level_ratio", 1.0, 1e-4);
}

#[test]
fn startup_settle_and_ripple_withheld_just_below_their_edge_counts() {
    println!("startup: one rising edge withholds settle_us and two print it; five withhold vr1_ripple_pct and six print it, at 125 C");

    // FOUT at 1 kHz rises at 250 us and 1250 us, once in the fast run and twice in the slow one
    let core = Oscillator { fout_hz: 1e3, ripple: 0.00495, ..OSCILLATOR };
    println!(" FOUT at 1 kHz");
    let slow_settle = core.settle(SLOW_RAMP, SLOW_RUN, STARTUP_TEMP).unwrap();
    assert!(core.settle(FAST_RAMP, FAST_RUN, STARTUP_TEMP).is_none());
    let run = startup_run("startup_one_rise", &core);
    run.clean()
        .near("fout_rises", 1.0, 0.0)
        .withheld("settle_us", "startup: FOUT rose 1 times, too few for a period mean; no settle time")
        .near("slow_fout_rises", 2.0, 0.0)
        .near("slow_settle_from_start_us", 1e6 * slow_settle, 0.01)
        .near("slow_settle_us", (1e6 * slow_settle - 1000.0).max(0.0), 0.01);

    for (name, fout_hz, rises) in [("startup_five_rises", 12e3, 5), ("startup_six_rises", 14.5e3, 6)] {
        println!(" FOUT at {} kHz", fout_hz / 1e3);
        let core = Oscillator { fout_hz, ripple: 0.00495, ..OSCILLATOR };
        assert_eq!(core.rising_edges(STARTUP_TEMP, FAST_RUN).len(), rises);
        let run = startup_run(name, &core);
        run.clean()
            .near("fout_rises", rises as f64, 0.0)
            .near("settle_us", 1e6 * core.settle(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap(), 0.01);
        match core.ripple_pct(FAST_RAMP, FAST_RUN, STARTUP_TEMP) {
            None => run.withheld("vr1_ripple_pct", "startup: fewer than five whole FOUT periods after the settle time; no ripple figure"),
            Some(ripple_pct) => run.near("vr1_ripple_pct", ripple_pct, 0.002),
        };
    }
}

#[test]
fn startup_ripple_needs_five_periods_after_the_settle_time() {
    println!("startup: at 14.5 kHz the run holds six rising edges; settled at the first edge the ripple is printed, settled one edge later it is not, at 125 C");
    let base = Oscillator { fout_hz: 14.5e3, ripple: 0.00495, ..OSCILLATOR };
    let edges = base.rising_edges(STARTUP_TEMP, FAST_RUN);
    assert_eq!(edges.len(), 6);

    // A 1.01 % step until the middle of the second period moves the settle time to the second edge
    let stepped = Oscillator { step: 0.0101, step_until: (edges[1] + edges[2]) / 2.0, ..base };
    let settle = stepped.settle(FAST_RAMP, FAST_RUN, STARTUP_TEMP).unwrap();
    assert_eq!(settle, edges[1]);
    assert!(base.ripple_pct(FAST_RAMP, FAST_RUN, STARTUP_TEMP).is_some());
    assert!(stepped.ripple_pct(FAST_RAMP, FAST_RUN, STARTUP_TEMP).is_none());
    println!(" settled at {:.3} us, five periods from {:.3} us", 1e6 * settle, 1e6 * edges[0]);
    let run = startup_run("startup_six_rises_late_settle", &stepped);
    run.clean()
        .near("settle_us", 1e6 * settle, 0.01)
        .withheld("vr1_ripple_pct", "startup: fewer than five whole FOUT periods after the settle time; no ripple figure");
}

// Zero-current start bench

const ZERO_TEMP: f64 = -40.0;
const ZERO_OPEN: f64 = 20e-6;
const ZERO_RUN: f64 = 400e-6;
const ZERO_FALLBACK_WINDOW: f64 = 20e-6;
const NOT_AT_ZERO: &str = "so the run did not start at zero current; no figures";
const BELOW_HALF: &str = "below 0.5, so the settle time is the whole run";
const TOO_FEW_FOR_SETTLE: &str = "too few for a period mean, so the settle time is the whole run";
const ZERO_LATCHED: &str = "so the core has latched high; no level figure";

/// The zero-current bench's figures worked by hand on the stand-in.
struct ZeroFigures {
    rises: usize,
    vr1_mv: f64,
    level: f64,
    swing_pct: f64,
    settle_us: f64,
    window: f64,
}

/// Level and swing over the last whole FOUT period, or over the last 20 us where FOUT rose fewer
/// than twice; the settle time over FOUT periods, or the whole run where the level is below 0.5
/// or FOUT rose fewer than twice.
fn zero_figures(core: &Oscillator) -> ZeroFigures {
    let edges = core.rising_edges(ZERO_TEMP, ZERO_RUN);
    let rises = edges.len();
    let (from, to) = if rises >= 2 { (edges[rises - 2], edges[rises - 1]) } else { (ZERO_RUN - ZERO_FALLBACK_WINDOW, ZERO_RUN) };
    let mean = core.mean_vr1(from, to, 0.0, ZERO_TEMP);
    let (top, bottom) = core.extremes_vr1(from, to, 0.0, ZERO_TEMP);
    let level = mean / dvbe_ideal(ZERO_TEMP);
    let settle = if level < 0.5 || rises < 2 { ZERO_RUN } else { core.settle(0.0, ZERO_RUN, ZERO_TEMP).unwrap() };
    ZeroFigures { rises, vr1_mv: 1e3 * mean, level, swing_pct: 100.0 * (top - bottom) / mean.abs(), settle_us: 1e6 * settle, window: to - from }
}

/// The zero-current bench on the stand-in, whose waveforms start where the bench's holds open.
fn zero_run(name: &str, core: &Oscillator) -> Run {
    let params = Oscillator { t_zero: ZERO_OPEN, ..*core }.params();
    run(&Case { name, deck: ZERO_STATE_DECK, stand_in: OSCILLATOR_STAND_IN, temp: ZERO_TEMP, params: &params })
}

impl Run {
    /// The zero-current bench's figures against the hand ones.
    fn zero_figures_near(&self, core: &Oscillator, hand: &ZeroFigures) -> &Self {
        println!(
            "  hand: {} rises, level {:.6}, swing {:.6} %, settle {:.4} us",
            hand.rises, hand.level, hand.swing_pct, hand.settle_us
        );
        self.near("fout_rises", hand.rises as f64, 0.0)
            .near("vr1_mv", hand.vr1_mv, level_tolerance(core, hand.window) * hand.vr1_mv.abs())
            .near("level_ratio", hand.level, level_tolerance(core, hand.window))
            .near("swing_pct", hand.swing_pct, 0.01)
            .near("settle_us", hand.settle_us, 0.01)
            .near("pulldown_na", core.pulldown_na(), 1e-4 * core.pulldown_na())
    }
}

#[test]
fn zero_state_figures_match_the_hand_waveform() {
    println!("zero_state: V(R1) 5 % high decaying with 40 us and a 0.495 % ripple locked to FOUT at 20.1 kHz, from zero until the holds open at 20 us, at -40 C");
    let core = Oscillator { tail: 0.05, tau: 40e-6, ripple: 0.00495, ..OSCILLATOR };
    let hand = zero_figures(&core);
    assert!(hand.settle_us > 0.0 && hand.settle_us < 200.0);
    let run = zero_run("zero_state_hand", &core);
    run.clean().zero_figures_near(&core, &hand).near("vr1_start_mv", 0.0, 1e-9).start_figures_near(&core);
    for words in [NO_FIGURES, BELOW_HALF, TOO_FEW_FOR_SETTLE, ZERO_LATCHED] {
        assert!(!run.log.contains(words), "'{words}' in {}", run.log_path().display());
    }
}

#[test]
fn zero_state_pulldown_current_matches_the_square_law() {
    println!("zero_state: the stand-in's pull-down at 0.1 V and 0.2 V of overdrive, 100 nA and 400 nA by hand, before the opening and at the end");
    for (name, pulldown_vov) in [("zero_state_pulldown_100n", 0.1), ("zero_state_pulldown_400n", 0.2)] {
        let core = Oscillator { pulldown_vov, ..OSCILLATOR };
        zero_run(name, &core)
            .clean()
            .near("pulldown_na", core.pulldown_na(), 1e-4 * core.pulldown_na())
            .near("pulldown_start_na", core.pulldown_na(), 1e-4 * core.pulldown_na());
    }
}

#[test]
fn zero_state_figures_withheld_just_past_each_start_limit() {
    println!("zero_state: V(R1) at 0.99 % and 1.01 % of (kT/q) ln 8 before the opening, then the gates 9.9 mV and 10.1 mV below VDD, at -40 C");
    let vr1_cases = [("zero_state_vr1_0_99", 0.0099), ("zero_state_vr1_1_01", 0.0101)];
    for (name, start) in vr1_cases {
        let core = Oscillator { start, ..OSCILLATOR };
        let start_mv = 1e3 * start * dvbe_ideal(ZERO_TEMP);
        println!(" V(R1) before the opening: hand {start_mv:.6} mV");
        let run = zero_run(name, &core);
        run.clean().near("vr1_start_mv", start_mv, 1e-6).start_figures_near(&core);
        zero_start_judged(&run, &core, start < 0.01, NOT_AT_ZERO);
    }

    // Pull the gates down through the hold by a pull-down current that the hold's guard counts
    let gate_cases = [("zero_state_gate_9_9", 0.0099), ("zero_state_gate_10_1", 0.0101)];
    for (name, gate_gap) in gate_cases {
        let pulldown_vov = (gate_gap / parallel(HOLD_RON, GATE_KEEPER) / 1e-5).sqrt();
        let core = Oscillator { pulldown_vov, ..OSCILLATOR };
        println!(" gates {:.1} mV below VDD, pull-down {:.1} nA", 1e3 * gate_gap, core.pulldown_na());
        let run = zero_run(name, &core);
        run.clean().near("vr1_start_mv", 0.0, 1e-9).near("gate_start_v", VDD - gate_gap, GATE_DIGIT).start_figures_near(&core);
        zero_start_judged(&run, &core, gate_gap <= 0.01, NOT_AT_ZERO);
    }
}

#[test]
fn zero_state_figures_withheld_just_past_the_x_limit() {
    println!("zero_state: x held 0.99 mV and 1.01 mV from VSS before the opening, above and below it, at -40 C");
    for (name, x_mv) in [("zero_state_x_0_99", 0.99), ("zero_state_x_1_01", 1.01), ("zero_state_x_minus_0_99", -0.99), ("zero_state_x_minus_1_01", -1.01)] {
        let core = Oscillator { x_inject: 1e-3 * x_mv / parallel(HOLD_RON, X_RESISTOR), ..OSCILLATOR };
        println!(" x at {x_mv} mV, {:.4} uA into the hold", 1e6 * core.x_inject);
        let run = zero_run(name, &core);
        run.clean().start_figures_near(&core);
        zero_start_judged(&run, &core, x_mv.abs() <= 1.0, X_ON);
        if x_mv.abs() > 1.0 {
            run.reason_near(&X_ON_WORDS, &[x_mv], 1e-4);
        }
    }
}

#[test]
fn zero_state_figures_withheld_just_past_the_hold_current_limit() {
    println!("zero_state: the gate hold carries 4.9 nA and 5.1 nA more and less than the pull-down's 100 nA, at -40 C");
    for (name, extra_na) in [("zero_state_hold_4_9", 4.9), ("zero_state_hold_5_1", 5.1), ("zero_state_hold_minus_4_9", -4.9), ("zero_state_hold_minus_5_1", -5.1)] {
        let core = Oscillator { gate_extra: 1e-9 * extra_na, ..OSCILLATOR };
        println!(" {extra_na} nA besides the pull-down");
        let run = zero_run(name, &core);
        run.clean().start_figures_near(&core);
        zero_start_judged(&run, &core, extra_na.abs() <= 5.0, HOLD_DRAWN);
        if extra_na.abs() > 5.0 {
            run.reason_near(&HOLD_DRAWN_WORDS, &[hold_gap_na(&core)], 0.01);
        }
    }
}

#[test]
fn zero_state_hold_current_counts_m6() {
    println!("zero_state: M6 leaks 30 nA from the held gate as 15 fingers; counted it passes the guard, and a gate net that carries 30 nA less fails it, at -40 C");
    let m6_vov = (30e-9 / M6_FINGERS as f64 / 1e-5).sqrt();
    let leaking = Oscillator { m6_vov, ..OSCILLATOR };
    assert!((leaking.m6_na() - 30.0).abs() < 0.03);
    let run = zero_run("zero_state_m6_counted", &leaking);
    run.clean().start_figures_near(&leaking);
    zero_start_judged(&run, &leaking, true, HOLD_DRAWN);

    // The same M6, with the gate net drawing only the pull-down's current
    let short = Oscillator { gate_extra: -30e-9, ..leaking };
    let run = zero_run("zero_state_m6_not_drawn", &short);
    run.clean().start_figures_near(&short).reason_near(&HOLD_DRAWN_WORDS, &[hold_gap_na(&short)], 0.01);
    zero_start_judged(&run, &short, false, HOLD_DRAWN);
}

#[test]
fn zero_state_figures_withheld_just_past_the_leakage_limit() {
    println!("zero_state: hold switches whose off resistance leaks 0.99 pA and 1.01 pA at the 1.8 V supply, from deliberate test bugs");
    for (name, patch, leak_pa) in [
        ("zero_state_leak_0_99", "tests/cases/zero_state_switch_leak_0_99pa.patch", 0.99),
        ("zero_state_leak_1_01", "tests/cases/zero_state_switch_leak_1_01pa.patch", 1.01),
    ] {
        let deck = patched_deck(name, ZERO_STATE_DECK, patch);
        let core = Oscillator { t_zero: ZERO_OPEN, ..OSCILLATOR };
        let params = core.params();
        let run = run(&Case { name, deck: deck.to_str().unwrap(), stand_in: OSCILLATOR_STAND_IN, temp: ZERO_TEMP, params: &params });
        run.clean().near("hold_leak_pa", leak_pa, 1e-4);
        zero_start_judged(&run, &core, leak_pa < 1.0, HOLD_LEAKS);
    }
}

#[test]
fn zero_state_deck_counts_every_m6_finger() {
    println!("zero_state: the deck sums as many M6 fingers as the sized op-amp and the stand-in hold");
    let deck = std::fs::read_to_string(root().join(ZERO_STATE_DECK)).unwrap();
    let line = deck.lines().find(|line| line.starts_with("let m6_fingers = ")).expect("the deck sets no m6_fingers");
    let in_deck: usize = line.trim_start_matches("let m6_fingers = ").trim().parse().expect("m6_fingers is not a whole number");
    for (file, prefix) in [("cells/opamp_miller.spice", "XM6_"), (OSCILLATOR_STAND_IN, "XM6_")] {
        let text = std::fs::read_to_string(root().join(file)).unwrap();
        let fingers = text.lines().filter(|line| line.starts_with(prefix)).count();
        println!("  {file}: {fingers} fingers, deck {in_deck}");
        assert_eq!(fingers, in_deck, "{file} holds {fingers} M6 fingers, the zero_state deck sums {in_deck}");
    }
    assert_eq!(in_deck, M6_FINGERS);
}

#[test]
fn hold_builds_the_state_where_the_operating_point_fails() {
    println!("zero_state: on a deck whose operating point fails, an .ic leaves the gate net at VSS, and the bench's hold element builds the held state by the opening");
    let hold = hold_lines();
    let ic = ".ic v(xdut.gate)={vdd}\n".to_string();
    for (name, start, held) in [("hold_op_failure_ic", ic, false), ("hold_op_failure_switch", hold, true)] {
        let run = op_failure_run(name, &start);
        for words in ["source stepping failed", "Transient op started"] {
            assert!(run.log.contains(words), "'{words}' missing from {}", run.log_path().display());
        }
        if held {
            let gate = VDD * OP_FAILURE_PULL / (OP_FAILURE_PULL + HOLD_RON);
            let x = VDD * HOLD_RON / (OP_FAILURE_PULL + HOLD_RON);
            run.near("gate_open_v", gate, 1e-5).near("x_open_v", x, 1e-6);
        } else {
            for name in ["gate_start_v", "gate_open_v"] {
                let gate = run.value(name);
                println!("  {name}: {gate}");
                assert!(gate < 0.01 * VDD, "{name}: the .ic held the gate at {gate} V in {}", run.log_path().display());
            }
        }
    }
}

// Start state

/// On-resistance of the bench's hold switches, its leakage probe's off-resistance, and the
/// stand-in's keeper on the gates and resistor on x.
const HOLD_RON: f64 = 1e3;
const HOLD_ROFF: f64 = 1e15;
const GATE_KEEPER: f64 = 1e9;
const X_RESISTOR: f64 = 1e6;
const HOLD_US: f64 = 19.999;
const RELEASE_US: f64 = 19.9995;
const M6_FINGERS: usize = 15;

/// Half the last digit of the gate voltage as ngspice's echo prints it, five digits near 1.8 V
const GATE_DIGIT: f64 = 5e-5;
const OP_FAILURE_DECK: &str = "tests/cases/hold_op_failure.sp";
const OP_FAILURE_PULL: f64 = 1e7;

const NO_FIGURES: &str = "; no figures";
const X_ON: &str = "more than 1 mV, so M6 may conduct; no figures";
const X_ON_WORDS: [&str; 2] = ["zero_state: x is ", " mV from VSS before the opening, more than 1 mV, so M6 may conduct; no figures"];
const HOLD_DRAWN: &str = "more than 5 nA, so another branch draws on the held gate; no figures";
const HOLD_DRAWN_WORDS: [&str; 2] = [
    "zero_state: the gate hold's current differs from the pull-down's and M6's by ",
    " nA before the opening, more than 5 nA, so another branch draws on the held gate; no figures",
];
const HOLD_LEAKS: &str = "not below 1 pA, so it loads the released nodes; no figures";

fn parallel(first: f64, second: f64) -> f64 {
    first * second / (first + second)
}

/// The gate hold's current less the pull-down's and M6's before the opening in nA, as the bench reads it:
/// the keeper to VDD supplies its share of the draw.
fn hold_gap_na(core: &Oscillator) -> f64 {
    let core = Oscillator { t_zero: ZERO_OPEN, ..*core };
    let gate_gap = core.gate_draw() * parallel(HOLD_RON, GATE_KEEPER);
    1e9 * (core.gate_draw() - gate_gap / GATE_KEEPER) - core.pulldown_na() - core.m6_na()
}

impl Run {
    /// The start state before the opening against the stand-in worked by hand: the gates at VDD through the
    /// hold and the keeper, loaded by the draw; x at what x_inject makes across the hold and its
    /// resistor; the supply current of the stand-in's resistor and the keeper.
    fn start_figures_near(&self, core: &Oscillator) -> &Self {
        let core = Oscillator { t_zero: ZERO_OPEN, ..*core };
        let draw = core.gate_draw();
        let gate_gap = draw * parallel(HOLD_RON, GATE_KEEPER);
        let x = core.x_inject * parallel(HOLD_RON, X_RESISTOR);
        self.near("hold_us", HOLD_US, 1e-6)
            .near("release_us", RELEASE_US, 1e-3)
            .near("gate_start_v", VDD - gate_gap, GATE_DIGIT)
            .near("x_start_mv", 1e3 * x, 1e-5)
            .near("gate_hold_na", 1e9 * (draw - gate_gap / GATE_KEEPER), 0.01 + 1e-5 * 1e9 * draw)
            .near("x_hold_na", 1e9 * x / HOLD_RON, 0.01)
            .near("pulldown_start_na", core.pulldown_na(), 1e-3 + 1e-4 * core.pulldown_na())
            .near("m6_start_na", core.m6_na_at(x), 1e-3 + 1e-4 * core.m6_na_at(x))
            .near("supply_start_ua", 1e6 * (VDD / core.supply_resistance + gate_gap / GATE_KEEPER), 1e-4)
            .near("hold_leak_pa", 1e12 * VDD / HOLD_ROFF, 1e-6)
    }
}

/// A run that started at zero current prints its three figures; one that did not withholds them
/// and says `reason`.
fn zero_start_judged(run: &Run, core: &Oscillator, at_zero: bool, reason: &str) {
    if at_zero {
        run.zero_figures_near(core, &zero_figures(core));
        assert!(!run.log.contains(NO_FIGURES), "'{NO_FIGURES}' in {}", run.log_path().display());
    } else {
        run.withheld("settle_us", reason).withheld("level_ratio", reason).withheld("swing_pct", reason);
    }
}

/// A copy of `deck` in the test's own folder with `patch`, a deliberate test bug, applied.
fn patched_deck(name: &str, deck: &str, patch: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("nil_drift_bench_decks_patched_{name}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join(std::path::Path::new(deck).parent().unwrap())).unwrap();
    std::fs::copy(root().join(deck), folder.join(deck)).unwrap();
    let status = Command::new("patch")
        .args(["-p1", "--quiet", "-i"])
        .arg(root().join(patch))
        .current_dir(&folder)
        .status()
        .unwrap_or_else(|error| panic!("patch could not be started ({error}); it must be on PATH"));
    assert!(status.success(), "{patch} does not apply to {deck}");
    folder.join(deck)
}

/// The bench's hold element, from its timing parameters to the switches' model.
fn hold_lines() -> String {
    let deck = std::fs::read_to_string(root().join(ZERO_STATE_DECK)).unwrap();
    let lines: Vec<&str> = deck.lines().collect();
    let first = lines.iter().position(|line| line.starts_with(".param t_ramp=")).expect("the zero_state deck has no .param t_ramp");
    let last = lines.iter().position(|line| line.starts_with(".model hold_switch ")).expect("the zero_state deck has no hold_switch model");
    assert!(first < last, "the zero_state deck's hold_switch model comes before its timing parameters");
    lines[first..=last].join("\n") + "\n"
}

/// Run the deck whose operating point fails, with `start` put in before its control block.
fn op_failure_run(name: &str, start: &str) -> Run {
    let folder = std::env::temp_dir().join(format!("nil_drift_bench_decks_{name}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let deck = std::fs::read_to_string(root().join(OP_FAILURE_DECK)).unwrap();
    let (circuit, control) = deck.split_once(".control\n").unwrap_or_else(|| panic!("{OP_FAILURE_DECK} has no control block"));
    let text = format!("{circuit}.param vdd={VDD}\n{start}.control\n{control}");
    ngspice_in(name, folder, &text, std::env::var_os("PATH").unwrap_or_default())
}

#[test]
fn zero_state_settle_is_the_whole_run_just_below_half_the_level() {
    println!("zero_state: a final level of 0.49 reports the whole 400 us run as its settle time; 0.51 settles within the first window, at -40 C");
    for (name, level) in [("zero_state_level_0_49", 0.49), ("zero_state_level_0_51", 0.51)] {
        let core = levels(level, level);
        let hand = zero_figures(&core);
        println!(" level {level}");
        let run = zero_run(name, &core);
        run.clean().zero_figures_near(&core, &hand);
        if level < 0.5 {
            assert_eq!(hand.settle_us, 1e6 * ZERO_RUN);
            assert!(run.log.contains(BELOW_HALF));
        } else {
            assert_eq!(hand.settle_us, 0.0);
            assert!(!run.log.contains(BELOW_HALF));
        }
    }
}

#[test]
fn zero_state_swing_withheld_just_below_a_microvolt() {
    println!("zero_state: a final V(R1) of 0.99 uV withholds the swing and 1.01 uV prints it, both with the whole run as settle time, at -40 C");
    for (name, vr1_uv) in [("zero_state_vr1_0_99_uv", 0.99), ("zero_state_vr1_1_01_uv", 1.01)] {
        let level = 1e-6 * vr1_uv / dvbe_ideal(ZERO_TEMP);
        println!(" V(R1) {vr1_uv} uV, level {level:.4e}");
        let run = zero_run(name, &levels(level, level));
        run.clean().near("settle_us", 1e6 * ZERO_RUN, 0.01).near("level_ratio", level, 1e-4 * level).near("vr1_mv", 1e-3 * vr1_uv, 1e-7);
        assert!(run.log.contains(BELOW_HALF));
        if vr1_uv < 1.0 {
            run.withheld("swing_pct", "too near zero for a swing; no swing figure");
        } else {
            run.near("swing_pct", 0.0, 1e-6);
        }
    }
}

#[test]
fn zero_state_level_withheld_just_past_the_latch_limit() {
    println!("zero_state: a final level of 1.49 is printed and 1.51 withheld, with the settle time and swing printed in both, at -40 C");
    for (name, level) in [("zero_state_level_1_49", 1.49), ("zero_state_level_1_51", 1.51)] {
        let core = levels(level, level);
        let hand = zero_figures(&core);
        println!(" level {level}");
        let run = zero_run(name, &core);
        run.clean().near("settle_us", hand.settle_us, 0.01).near("swing_pct", hand.swing_pct, 0.01);
        if level > 1.5 {
            run.withheld("level_ratio", ZERO_LATCHED);
        } else {
            run.near("level_ratio", level, 1e-4);
            assert!(!run.log.contains(ZERO_LATCHED));
        }
    }
}

#[test]
fn zero_state_swing_follows_the_ripple_over_the_last_period() {
    println!("zero_state: a ripple of 2.45 % and 2.55 % on V(R1), 4.9 % and 5.1 % peak to peak over the last FOUT period, at -40 C");
    for (name, ripple) in [("zero_state_swing_4_9", 0.0245), ("zero_state_swing_5_1", 0.0255)] {
        let core = Oscillator { ripple, ..OSCILLATOR };
        let hand = zero_figures(&core);

        // Over one whole period the ripple's peak to peak is 2 r of the mean
        assert!((hand.swing_pct - 200.0 * ripple).abs() < 1e-3);
        zero_run(name, &core).clean().zero_figures_near(&core, &hand);
    }
}

#[test]
fn zero_state_settle_is_the_whole_run_below_two_rising_edges() {
    println!("zero_state: FOUT held low and FOUT at 1 kHz (one rise) report the whole run; at 5 kHz it rises twice and settles by its periods, at -40 C");
    for (name, fout_hz, rises) in [("zero_state_fout_low", 0.0, 0), ("zero_state_one_rise", 1e3, 1), ("zero_state_two_rises", 5e3, 2)] {
        let core = Oscillator { fout_hz, ripple: 0.00495, ..OSCILLATOR };
        let hand = zero_figures(&core);
        assert_eq!(hand.rises, rises);
        println!(" FOUT at {} kHz", fout_hz / 1e3);
        let run = zero_run(name, &core);
        run.clean().zero_figures_near(&core, &hand);
        if rises < 2 {
            assert_eq!(hand.settle_us, 1e6 * ZERO_RUN);
            assert!(run.log.contains(TOO_FEW_FOR_SETTLE));
            assert!(run.log.contains(&format!("zero_state: FOUT rose {rises} times, too few for a whole period; level and swing over the last 20 us")));
        } else {
            assert!(!run.log.contains(TOO_FEW_FOR_SETTLE));
        }
    }
}

#[test]
fn zero_state_without_a_pulldown_device_is_an_error() {
    println!("zero_state: a core without the start-up's pull-down device gives an ngspice error, which voids the run");
    let params = [("level_ratio", 1.0), ("slow_level_ratio", 1.0), ("supply_slope", 1.0), ("supply_resistance", SUPPLY_RESISTANCE)];
    let run = run(&Case { name: "zero_state_no_pulldown", deck: ZERO_STATE_DECK, stand_in: CORE_STAND_IN, temp: ZERO_TEMP, params: &params });
    let errors: Vec<&str> = run.log.lines().filter(|line| line.trim_start().to_lowercase().starts_with("error")).collect();
    println!("  errors: {errors:?}");
    assert!(!errors.is_empty(), "no ngspice error in {}", run.log_path().display());
}

// Disturbance bench

const DISTURBANCE_DECK: &str = "benches/disturbance/disturbance.sp";
const DISTURBANCE_VDD: f64 = 3.0;
const DISTURBANCE_TEMP: f64 = -40.0;
const DISTURBANCE_RUN: f64 = 460e-6;
const DISTURBANCE_START: f64 = 40e-6;
const NOT_REGULATING: &str = "so it did not start from the regulating state; no figures";
const AFTER_BELOW_HALF: &str = "below 0.5, so the settle time is the whole run after the event";
const AFTER_TOO_FEW: &str = "too few for a period mean, so the settle time is the whole run after the event";
const AFTER_LATCHED: &str = "so the core has latched high; no level figure";

/// The bench's three events: name, end of the event, and the least supply during it. The step
/// ends 0.1 us after it starts, and each dip after two 1 us edges and 10 us held low.
const EVENTS: [(&str, f64, f64); 3] = [("step", 40.1e-6, 3.0), ("dip", 52e-6, 2.0), ("brownout", 52e-6, 0.5)];

/// One event's figures worked by hand on the stand-in, whose V(R1) does not follow the supply.
struct EventFigures {
    rises: usize,
    before_level: f64,
    level: f64,
    swing_pct: f64,
    settle_us: f64,
    vr1_low_mv: f64,
    window: f64,
}

/// Level and swing over the last whole FOUT period after the event, or the last 20 us where FOUT
/// rose fewer than twice after it; the settle time from the end of the event over the FOUT
/// periods after it, or the whole time after the event where the level is below 0.5 or FOUT rose
/// fewer than twice.
fn event_figures(core: &Oscillator, over: f64) -> EventFigures {
    let temp = DISTURBANCE_TEMP;
    let edges: Vec<f64> = core.rising_edges(temp, DISTURBANCE_RUN).into_iter().filter(|&edge| edge > over).collect();
    let rises = edges.len();
    let (from, to) = if rises >= 2 { (edges[rises - 2], edges[rises - 1]) } else { (DISTURBANCE_RUN - ZERO_FALLBACK_WINDOW, DISTURBANCE_RUN) };
    let mean = core.mean_vr1(from, to, 0.0, temp);
    let (top, bottom) = core.extremes_vr1(from, to, 0.0, temp);
    let level = mean / dvbe_ideal(temp);
    let settle = if level < 0.5 || rises < 2 {
        DISTURBANCE_RUN
    } else {
        let windows = std::iter::once((over, edges[0])).chain(edges.windows(2).map(|pair| (pair[0], pair[1])));
        let mut settle = over;
        for (from, to) in windows {
            if (core.mean_vr1(from, to, 0.0, temp) - mean).abs() > 0.01 * mean.abs() {
                settle = to;
            }
        }
        settle
    };
    let before = core.mean_vr1(DISTURBANCE_START - 10e-6, DISTURBANCE_START, 0.0, temp) / dvbe_ideal(temp);
    let (_, low) = core.extremes_vr1(DISTURBANCE_START, DISTURBANCE_RUN, 0.0, temp);
    EventFigures {
        rises,
        before_level: before,
        level,
        swing_pct: 100.0 * (top - bottom) / mean.abs(),
        settle_us: 1e6 * (settle - over),
        vr1_low_mv: 1e3 * low,
        window: to - from,
    }
}

/// The stand-in regulating from t = 0, its V(R1) apart from the supply.
fn disturbance_params(core: &Oscillator) -> Vec<(&'static str, f64)> {
    core.params().into_iter().map(|(name, value)| if name == "supply_slope" { (name, 0.0) } else { (name, value) }).collect()
}

fn disturbance_run(name: &str, core: &Oscillator) -> Run {
    let params = disturbance_params(core);
    let case = Case { name, deck: DISTURBANCE_DECK, stand_in: OSCILLATOR_STAND_IN, temp: DISTURBANCE_TEMP, params: &params };
    run_at(&case, std::env::var_os("PATH").unwrap_or_default(), DISTURBANCE_VDD)
}

const REGULATING: Oscillator = Oscillator { start: 1.0, ..OSCILLATOR };

impl Run {
    /// Every event's figures against the hand ones.
    fn event_figures_near(&self, core: &Oscillator) -> &Self {
        for (event, over, low) in EVENTS {
            let hand = event_figures(core, over);
            println!(
                "  {event} hand: {} rises, level {:.6}, swing {:.6} %, settle {:.4} us",
                hand.rises, hand.level, hand.swing_pct, hand.settle_us
            );
            self.near(&format!("{event}_fout_rises"), hand.rises as f64, 0.0)
                .near(&format!("{event}_before_level"), hand.before_level, 1e-3)
                .near(&format!("{event}_vdd_low_v"), low, 1e-6)
                .near(&format!("{event}_vr1_low_mv"), hand.vr1_low_mv, 1e-3 * hand.vr1_low_mv.abs() + 1e-6)
                .near(&format!("{event}_pulldown_na"), core.pulldown_na(), 1e-4 * core.pulldown_na())
                .near(&format!("{event}_pulldown_peak_na"), core.pulldown_na(), 1e-4 * core.pulldown_na())
                .near(&format!("{event}_swing_pct"), hand.swing_pct, 0.01)
                .near(&format!("{event}_settle_us"), hand.settle_us, 0.01);
            if hand.level <= 1.5 {
                self.near(&format!("{event}_level_ratio"), hand.level, level_tolerance(core, hand.window));
            }
        }
        self
    }
}

#[test]
fn disturbance_figures_match_the_hand_waveform() {
    println!("disturbance: V(R1) 5 % high decaying with 60 us and a 0.495 % ripple locked to FOUT at 20.1 kHz, regulating from t = 0, three events, at -40 C");
    let core = Oscillator { tail: 0.05, tau: 60e-6, ripple: 0.00495, ..REGULATING };
    let run = disturbance_run("disturbance_hand", &core);
    run.clean().event_figures_near(&core);
    for words in [NOT_REGULATING, AFTER_BELOW_HALF, AFTER_TOO_FEW, AFTER_LATCHED] {
        assert!(!run.log.contains(words), "'{words}' in {}", run.log_path().display());
    }
    for (event, over, _) in EVENTS {
        assert!(event_figures(&core, over).settle_us > 0.0, "{event}: the tail must reach past the end of the event");
    }
}

#[test]
fn disturbance_settle_counts_from_the_end_of_each_event() {
    println!("disturbance: a 2 % step on V(R1) until 100 us settles at the FOUT edge after it, counted from 40.1 us after the step and from 52 us after each dip, at -40 C");
    let core = Oscillator { step: 0.02, step_until: 100e-6, ..REGULATING };
    let edge = core.rising_edges(DISTURBANCE_TEMP, DISTURBANCE_RUN).into_iter().find(|&edge| edge > 100e-6).unwrap();
    let run = disturbance_run("disturbance_from_the_end", &core);
    run.clean().event_figures_near(&core);
    for (event, over, _) in EVENTS {
        let hand = 1e6 * (edge - over);
        assert!((event_figures(&core, over).settle_us - hand).abs() < 1e-9);
        run.near(&format!("{event}_settle_us"), hand, 0.01);
    }
}

#[test]
fn disturbance_figures_withheld_just_past_the_regulating_start() {
    println!("disturbance: V(R1) at 0.899 and 0.901 of its level at t = 0, then 1.099 and 1.101, at -40 C");
    for (name, start) in [("disturbance_start_0_899", 0.899), ("disturbance_start_0_901", 0.901), ("disturbance_start_1_099", 1.099), ("disturbance_start_1_101", 1.101)] {
        let core = Oscillator { start, ..REGULATING };
        println!(" start at {start} of the level");
        let run = disturbance_run(name, &core);
        run.clean();
        if (start - 1.0f64).abs() > 0.1 {
            for (event, _, _) in EVENTS {
                run.withheld(&format!("{event}_settle_us"), NOT_REGULATING)
                    .withheld(&format!("{event}_level_ratio"), NOT_REGULATING)
                    .withheld(&format!("{event}_swing_pct"), NOT_REGULATING);
            }
        } else {
            run.event_figures_near(&core);
            assert!(!run.log.contains(NOT_REGULATING));
        }
    }
}

#[test]
fn disturbance_settle_is_the_whole_run_just_below_half_the_level() {
    println!("disturbance: a level of 0.49 (started at 1/0.49 of it) reports the whole time after each event; 0.51 settles at once, at -40 C");
    for (name, level) in [("disturbance_level_0_49", 0.49), ("disturbance_level_0_51", 0.51)] {
        let core = Oscillator { level, slow_level: level, start: 1.0 / level, ..OSCILLATOR };
        println!(" level {level}");
        let run = disturbance_run(name, &core);
        run.clean().event_figures_near(&core);
        for (event, over, _) in EVENTS {
            let whole = 1e6 * (DISTURBANCE_RUN - over);
            if level < 0.5 {
                run.near(&format!("{event}_settle_us"), whole, 0.01);
                assert!(run.log.contains(&format!("after the {event} the final level is ")));
            } else {
                run.near(&format!("{event}_settle_us"), 0.0, 0.01);
            }
        }
        assert_eq!(run.log.contains(AFTER_BELOW_HALF), level < 0.5);
    }
}

#[test]
fn disturbance_level_withheld_just_past_the_latch_limit() {
    println!("disturbance: a level of 1.49 is printed and 1.51 withheld after each event, at -40 C");
    for (name, level) in [("disturbance_level_1_49", 1.49), ("disturbance_level_1_51", 1.51)] {
        let core = Oscillator { level, slow_level: level, start: 1.0 / level, ..OSCILLATOR };
        println!(" level {level}");
        let run = disturbance_run(name, &core);
        run.clean().event_figures_near(&core);
        for (event, _, _) in EVENTS {
            if level > 1.5 {
                run.withheld(&format!("{event}_level_ratio"), AFTER_LATCHED);
            }
        }
        assert_eq!(run.log.contains(AFTER_LATCHED), level > 1.5);
    }
}

#[test]
fn disturbance_swing_follows_the_ripple_over_the_last_period() {
    println!("disturbance: a ripple of 2.45 % and 2.55 % on V(R1), 4.9 % and 5.1 % peak to peak after each event, at -40 C");
    for (name, ripple) in [("disturbance_swing_4_9", 0.0245), ("disturbance_swing_5_1", 0.0255)] {
        let core = Oscillator { ripple, start: 1.0 / (1.0 - ripple), ..REGULATING };
        for (_, over, _) in EVENTS {
            assert!((event_figures(&core, over).swing_pct - 200.0 * ripple).abs() < 1e-3);
        }
        disturbance_run(name, &core).clean().event_figures_near(&core);
    }
}

#[test]
fn disturbance_settle_is_the_whole_run_below_two_rising_edges_after_the_event() {
    println!("disturbance: FOUT at 2 kHz rises once after each event and reports the whole time after it; at 4 kHz it rises twice and settles by its periods, at -40 C");
    for (name, fout_hz, rises) in [("disturbance_one_rise", 2e3, 1), ("disturbance_two_rises", 4e3, 2)] {
        let core = Oscillator { fout_hz, ..REGULATING };
        for (_, over, _) in EVENTS {
            assert_eq!(event_figures(&core, over).rises, rises);
        }
        println!(" FOUT at {} kHz", fout_hz / 1e3);
        let run = disturbance_run(name, &core);
        run.clean().event_figures_near(&core);
        assert_eq!(run.log.contains(AFTER_TOO_FEW), rises < 2);
    }
}

#[test]
fn disturbance_without_a_pulldown_device_is_an_error() {
    println!("disturbance: a core without the start-up's pull-down device gives an ngspice error, which voids the run");
    let params = [("level_ratio", 1.0), ("slow_level_ratio", 1.0), ("supply_slope", 0.0), ("supply_resistance", SUPPLY_RESISTANCE)];
    let case = Case { name: "disturbance_no_pulldown", deck: DISTURBANCE_DECK, stand_in: CORE_STAND_IN, temp: DISTURBANCE_TEMP, params: &params };
    let run = run_at(&case, std::env::var_os("PATH").unwrap_or_default(), DISTURBANCE_VDD);
    let errors: Vec<&str> = run.log.lines().filter(|line| line.trim_start().to_lowercase().starts_with("error")).collect();
    println!("  errors: {errors:?}");
    assert!(!errors.is_empty(), "no ngspice error in {}", run.log_path().display());
}

// Charge tolerance of the oscillator benches

#[test]
fn oscillator_benches_fail_without_the_charge_tolerance() {
    println!("tolerance: each oscillator bench without the configuration's oscillator_chgtol gives an ngspice error, which voids the run");
    let core = Oscillator { start: 1.0, ..OSCILLATOR };
    let params = core.params();
    for (name, deck) in [("tolerance_startup", STARTUP_DECK), ("tolerance_zero_state", ZERO_STATE_DECK), ("tolerance_supply", SUPPLY_DECK), ("tolerance_tempco", TEMPCO_DECK), ("tolerance_disturbance", DISTURBANCE_DECK)] {
        let case = Case { name, deck, stand_in: OSCILLATOR_STAND_IN, temp: 27.0, params: &params };
        let run = run_with(&case, std::env::var_os("PATH").unwrap_or_default(), VDD, None);
        let errors: Vec<&str> = run.log.lines().filter(|line| line.trim_start().to_lowercase().starts_with("error")).collect();
        println!("  {deck}: {} error line(s), the first {:?}", errors.len(), errors.first());
        assert!(!errors.is_empty(), "no ngspice error in {}", run.log_path().display());
    }
}

#[test]
fn both_tolerance_forms_set_the_charge_tolerance() {
    println!("tolerance: the long form gives 1e-16 and the CI form 1e-15, no looser than the 1e-15 whose figures the long form matched");
    for (file, value) in [("benches/tolerance/long.spice", 1e-16), ("benches/tolerance/ci.spice", 1e-15)] {
        let text = std::fs::read_to_string(root().join(file)).unwrap();
        let line = text.lines().find(|line| line.starts_with(".param oscillator_chgtol=")).unwrap_or_else(|| panic!("{file} sets no oscillator_chgtol"));
        let read: f64 = line.trim_start_matches(".param oscillator_chgtol=").trim().parse().unwrap();
        println!("  {file}: {read:e}");
        assert_eq!(read, value);
        assert!(text.contains(".csparam oscillator_chgtol={oscillator_chgtol}"));
    }
}

// Supply rejection bench

const PSRR_TEMP: f64 = -40.0;
const PSRR_DB: f64 = 45.0;
const PSRR_WITHHELD: &str = "so the core is not running; no figure";
const SUPPLY_RESISTANCE: f64 = 1e6;

/// Relative change of V(R1) over relative change of VDD that gives `db` by hand.
fn supply_slope(db: f64) -> f64 {
    10f64.powf(-db / 20.0)
}

fn psrr_run(name: &str, level: f64) -> Run {
    let params = [
        ("level_ratio", level),
        ("slow_level_ratio", level),
        ("supply_slope", supply_slope(PSRR_DB)),
        ("supply_resistance", SUPPLY_RESISTANCE),
    ];
    run(&Case { name, deck: PSRR_DECK, stand_in: CORE_STAND_IN, temp: PSRR_TEMP, params: &params })
}

#[test]
fn psrr_matches_the_hand_slope() {
    println!("psrr: V(R1) with a relative supply slope of {:.6} gives {PSRR_DB} dB by hand, at -40 C", supply_slope(PSRR_DB));

    // Work the plateaus at VDD -5 % and +5 % by hand
    let slope = supply_slope(PSRR_DB);
    let level_mv = 1e3 * dvbe_ideal(PSRR_TEMP);
    let low_mv = level_mv * (1.0 - 0.05 * slope);
    let high_mv = level_mv * (1.0 + 0.05 * slope);
    let change = (high_mv - low_mv) / ((high_mv + low_mv) / 2.0);

    let run = psrr_run("psrr_hand", 1.0);
    run.clean()
        .near("dc_db", 20.0 * (0.1 / change).log10(), 0.1)
        .near("current_change_ppm", 1e6 * change, 1.0)
        .near("vr1_low_mv", low_mv, 1e-4 * low_mv)
        .near("vr1_high_mv", high_mv, 1e-4 * high_mv);
}

#[test]
fn psrr_withheld_just_past_each_level_limit() {
    println!("psrr: a level of 0.79 and 1.21 of (kT/q) ln 8 withholds dc_db, 0.81 and 1.19 prints it, at -40 C");
    for (name, level) in [("psrr_0_79", 0.79), ("psrr_1_21", 1.21)] {
        println!(" level {level}");
        let run = psrr_run(name, level);
        run.clean().withheld("dc_db", PSRR_WITHHELD);
        run.value("current_change_ppm");
    }
    for (name, level) in [("psrr_0_81", 0.81), ("psrr_1_19", 1.19)] {
        println!(" level {level}");
        psrr_run(name, level).clean().near("dc_db", PSRR_DB, 0.1);
    }
}

// Supply current bench

const SUPPLY_TEMP: f64 = 27.0;
const SUPPLY_RUN: f64 = 200e-6;
const SUPPLY_WITHHELD: &str = "too few for a whole period; no supply figure";

fn supply_run(name: &str, core: &Oscillator) -> Run {
    let params = core.params();
    run(&Case { name, deck: SUPPLY_DECK, stand_in: OSCILLATOR_STAND_IN, temp: SUPPLY_TEMP, params: &params })
}

#[test]
fn supply_current_and_frequency_match_the_stand_in() {
    println!("supply: a 750 kohm core with FOUT at 50 kHz and at 12.5 kHz, three rising edges in 200 us for the second, at 27 C");
    for (name, fout_hz) in [("supply_50k", 50e3), ("supply_12k5", 12.5e3)] {
        println!(" FOUT at {} kHz", fout_hz / 1e3);
        let core = Oscillator { supply_resistance: 750e3, fout_hz, ..OSCILLATOR };
        let fout_khz = core.frequency(SUPPLY_TEMP) / 1e3;
        let run = supply_run(name, &core);
        run.clean()
            .near("fout_rises", core.rising_edges(SUPPLY_TEMP, SUPPLY_RUN).len() as f64, 0.0)
            .near("idd_ua", 1e6 * VDD / core.supply_resistance, 1e-4)
            .near("fout_khz", fout_khz, 1e-4 * fout_khz);
    }
}

#[test]
fn supply_figure_withheld_below_three_rising_edges() {
    println!("supply: FOUT at 10 kHz rises twice in 200 us, so idd_ua is withheld, at 27 C");
    let core = Oscillator { supply_resistance: 750e3, fout_hz: 10e3, ..OSCILLATOR };
    assert_eq!(core.rising_edges(SUPPLY_TEMP, SUPPLY_RUN).len(), 2);
    let run = supply_run("supply_two_rises", &core);
    run.clean()
        .near("fout_rises", 2.0, 0.0)
        .withheld("idd_ua", "supply: FOUT rose 2 times in 200 us, too few for a whole period; no supply figure")
        .withheld("fout_khz", SUPPLY_WITHHELD);
}

// Tempco bench

const TEMPCO_TEMPS: [f64; 6] = [0.0, 25.0, 45.0, 65.0, 85.0, 100.0];
const TEMPCO_RUN: f64 = 240e-6;
const TEMPCO: Oscillator = Oscillator { fout_hz: 50e3, tc: [3.3e-3, 1e-5, 0.0], ..OSCILLATOR };
const TOO_FEW_RISES: &str = "too few for two whole periods; no residual figure";
const UNEVEN_DIVIDE: &str = "is not an even divide by two; no residual figure";
const TEMPCO_NOT_REGULATING: [&str; 4] =
    ["tempco: at ", " degC V(R1) is ", " of (kT/q) ln 8 and swings by ", " %, so the loop does not regulate; no residual figure"];

fn tempco_run(name: &str, core: &Oscillator) -> Run {
    let params = core.params();
    run(&Case { name, deck: TEMPCO_DECK, stand_in: OSCILLATOR_STAND_IN, temp: 27.0, params: &params })
}

/// Largest residual by magnitude, and its temperature.
fn worst_residual(core: &Oscillator) -> (f64, f64) {
    TEMPCO_TEMPS
        .iter()
        .map(|&temp| (core.residual(temp).abs(), temp))
        .fold((0.0, f64::NAN), |worst, next| if next.0 > worst.0 { next } else { worst })
}

#[test]
fn tempco_residuals_match_the_hand_line() {
    println!("tempco: tc1 3.3e-3, tc2 1e-5 at 50 kHz, the residual b x (x - 40)/(a + 40 b) at every temperature");
    let run = tempco_run("tempco_hand", &TEMPCO);
    run.clean();
    for temp in TEMPCO_TEMPS {
        println!(" {temp} C");
        let fout_hz = TEMPCO.frequency(temp);
        run.near(&format!("fout_hz_at_{temp}"), fout_hz, 1e-5 * fout_hz)
            .near(&format!("duty_at_{temp}"), 0.5, 1e-4)
            .near(&format!("residual_at_{temp}"), TEMPCO.residual(temp), 0.01);
    }
    let (worst, _) = worst_residual(&TEMPCO);
    run.near("residual_c", worst, 0.01);
}

#[test]
fn tempco_worst_residual_picked_in_both_orders() {
    println!("tempco: the largest residual at 100 C, at 0 C, and a negative one at 100 C above a positive one at 45 C");
    let cases = [
        ("tempco_worst_100", [3.3e-3, 1e-5, 0.0], 100.0),
        ("tempco_worst_0", [3.3e-3, 1e-5, -5e-8], 0.0),
        ("tempco_worst_negative", [3.3e-3, -1e-5, 0.0], 100.0),
    ];
    for (name, tc, worst_temp) in cases {
        let core = Oscillator { tc, ..TEMPCO };
        let (worst, temp) = worst_residual(&core);
        println!(
            " tc {tc:?}: residual {:.4} C at 0 C, {:.4} C at 45 C, {:.4} C at 100 C",
            core.residual(0.0),
            core.residual(45.0),
            core.residual(100.0)
        );
        assert_eq!(temp, worst_temp);
        let run = tempco_run(name, &core);
        run.clean()
            .near("residual_at_0", core.residual(0.0), 0.01)
            .near("residual_at_45", core.residual(45.0), 0.01)
            .near("residual_at_100", core.residual(100.0), 0.01)
            .near("residual_c", worst, 0.01);
    }
}

#[test]
fn tempco_residual_withheld_past_the_duty_limit() {
    println!("tempco: a FOUT duty cycle off half by 3 % and 2.1 % withholds residual_c, by 1.9 % and 1 % prints it");
    let (worst, _) = worst_residual(&TEMPCO);
    for (name, duty_offset) in [("tempco_duty_3", 0.03), ("tempco_duty_2_1", 0.021), ("tempco_duty_1_9", 0.019), ("tempco_duty_1", 0.01)] {
        println!(" duty offset {:.1} %", 100.0 * duty_offset);
        let run = tempco_run(name, &Oscillator { duty_offset, ..TEMPCO });
        run.clean().near("duty_at_0", 0.5 + duty_offset, 1e-4);
        if duty_offset > 0.02 {
            // After the first uneven divide the later temperatures get only a look at the loop
            run.not_printed("duty_at_100").withheld("residual_c", UNEVEN_DIVIDE).withheld("residual_at_100", UNEVEN_DIVIDE);
        } else {
            run.near("duty_at_100", 0.5 + duty_offset, 1e-4);
            assert!(!run.log.contains(UNEVEN_DIVIDE));
            run.near("residual_c", worst, 0.01);
        }
    }
}

#[test]
fn tempco_residual_withheld_past_the_period_limit() {
    println!("tempco: a FOUT chirp of 1.1e-3 per cycle puts its second and third periods past 1e-3 apart and withholds residual_c; 0.9e-3 prints it");
    let (worst, _) = worst_residual(&TEMPCO);
    for (name, chirp) in [("tempco_chirp_1_1", 1.1e-3), ("tempco_chirp_0_9", 0.9e-3)] {
        let core = Oscillator { chirp, ..TEMPCO };

        // The chirp scales every temperature's edges alike, so the straight line's residual stays
        let edges = core.rising_edges(0.0, TEMPCO_RUN);
        let (period_a, period_b) = (edges[2] - edges[1], edges[3] - edges[2]);
        let change = (period_a - period_b) / period_a;
        let measured_hz = 2.0 / (edges[3] - edges[1]);
        println!(" chirp {chirp:e}: periods {:.4} us and {:.4} us at 0 C, {change:.3e} apart", 1e6 * period_a, 1e6 * period_b);
        let run = tempco_run(name, &core);
        run.clean().near("fout_hz_at_0", measured_hz, 1e-5 * measured_hz);
        if change > 1e-3 {
            run.withheld("residual_c", UNEVEN_DIVIDE).withheld("residual_at_0", UNEVEN_DIVIDE);
        } else {
            assert!(!run.log.contains(UNEVEN_DIVIDE));
            run.near("residual_c", worst, 0.01);
        }
    }
}

#[test]
fn tempco_residual_withheld_when_fout_is_too_slow_at_one_temperature() {
    println!("tempco: FOUT at 14.5 kHz rises three times in 240 us at 0 C, which withholds every residual and later frequency; at 15 kHz it rises four times");
    let (worst, _) = worst_residual(&TEMPCO);

    let slow = Oscillator { fout_hz: 14.5e3, ..TEMPCO };
    assert_eq!(slow.rising_edges(0.0, TEMPCO_RUN).len(), 3);
    assert_eq!(slow.rising_edges(25.0, TEMPCO_RUN).len(), 4);
    println!(" FOUT at 14.5 kHz");
    let run = tempco_run("tempco_three_rises", &slow);
    run.clean().withheld("fout_hz_at_0", "tempco: FOUT at 0 degC rose 3 times, too few for two whole periods; no residual figure");
    run.not_printed("fout_hz_at_25");
    run.withheld("residual_c", TOO_FEW_RISES);
    for temp in TEMPCO_TEMPS {
        run.withheld(&format!("residual_at_{temp}"), TOO_FEW_RISES);
    }

    let fast = Oscillator { fout_hz: 15e3, ..TEMPCO };
    assert_eq!(fast.rising_edges(0.0, TEMPCO_RUN).len(), 4);
    println!(" FOUT at 15 kHz");
    let run = tempco_run("tempco_four_rises", &fast);
    run.clean().near("fout_hz_at_0", fast.frequency(0.0), 1e-5 * fast.frequency(0.0)).near("residual_c", worst, 0.01);
    assert!(!run.log.contains(TOO_FEW_RISES));
}

/// Level of V(R1) at `temp` °C over the last 20 us of the run, in units of (kT/q) ln 8, and its
/// swing there in per cent.
fn tempco_level_and_swing(core: &Oscillator, temp: f64) -> (f64, f64) {
    let mean = core.mean_vr1(TEMPCO_RUN - SWING_WINDOW, TEMPCO_RUN, FAST_RAMP, temp);
    (mean / dvbe_ideal(temp), core.swing_pct(TEMPCO_RUN, SWING_WINDOW, SWING_WINDOW, FAST_RAMP, temp))
}

/// Check a run that stops measuring at `stop`, the first temperature where the loop does not
/// regulate: the later temperatures get only a 40 us look at the loop, which prints a level
/// and no frequency.
fn tempco_stops_at(run: &Run, core: &Oscillator, stop: f64) {
    let (level, swing) = tempco_level_and_swing(core, stop);
    println!(" stops at {stop} C: hand level {level:.6}, swing {swing:.6} %");
    let tolerance = level_tolerance(core, SWING_WINDOW);
    run.clean().near(&format!("level_at_{stop}"), level, tolerance).first_reason_near(&TEMPCO_NOT_REGULATING, &[stop, level, swing], 0.01);
    for temp in TEMPCO_TEMPS {
        let fout = format!("fout_hz_at_{temp}");
        if temp < stop {
            run.near(&format!("level_at_{temp}"), tempco_level_and_swing(core, temp).0, tolerance).near(&fout, core.frequency(temp), 1e-5 * core.frequency(temp));
        } else {
            run.not_printed(&fout);
        }
        if temp > stop {
            run.value(&format!("level_at_{temp}"));
        }
        run.not_printed(&format!("residual_at_{temp}"));
    }
    let looks = run.log.matches("Initial Transient Solution").count();
    assert_eq!(looks, TEMPCO_TEMPS.len(), "{looks} transients, one for each temperature");
    run.withheld("residual_c", TEMPCO_NOT_REGULATING[3]);
}

#[test]
fn tempco_stops_just_past_each_level_limit() {
    println!("tempco: V(R1) at 0.79 and 1.21 of (kT/q) ln 8 stops the run at 0 C with no residual; 0.81 and 1.19 print every residual");
    for (name, level) in [("tempco_level_0_79", 0.79), ("tempco_level_1_21", 1.21)] {
        println!(" level {level}");
        let core = Oscillator { level, ..TEMPCO };
        tempco_stops_at(&tempco_run(name, &core), &core, 0.0);
    }
    let (worst, _) = worst_residual(&TEMPCO);
    for (name, level) in [("tempco_level_0_81", 0.81), ("tempco_level_1_19", 1.19)] {
        println!(" level {level}");
        let run = tempco_run(name, &Oscillator { level, ..TEMPCO });
        run.clean();
        for temp in TEMPCO_TEMPS {
            run.near(&format!("level_at_{temp}"), level, 1e-4).near(&format!("residual_at_{temp}"), TEMPCO.residual(temp), 0.01);
        }
        run.near("residual_c", worst, 0.01);
        assert!(!run.log.contains(TEMPCO_NOT_REGULATING[3]));
    }
}

#[test]
fn tempco_stops_at_the_first_temperature_that_does_not_regulate() {
    println!("tempco: V(R1) rising by 0.35 %/C from 1.0 at 25 C reaches 1.21 at 85 C; 0 to 65 C give a frequency, 85 and 100 C none");
    let core = Oscillator { level_tc: 3.5e-3, ..TEMPCO };
    for temp in TEMPCO_TEMPS {
        println!("  hand level at {temp} C: {:.6}", tempco_level_and_swing(&core, temp).0);
    }
    tempco_stops_at(&tempco_run("tempco_stops_at_85", &core), &core, 85.0);
}

#[test]
fn tempco_stops_just_past_the_swing_limit() {
    println!("tempco: V(R1) swinging by 5.1 % at 0 C stops the run there with no residual; by 4.9 % at most prints every residual");

    // The swing per unit ripple r is D/(1 + r M), with D the ripple shape's peak to peak over the
    // last 20 us and M its mean there; solve for the r that gives a swing of S per cent
    let ripple_for = |temp: f64, swing: f64| {
        let from = TEMPCO_RUN - SWING_WINDOW;
        let unit = Oscillator { ripple: 1.0, ..TEMPCO };
        let (top, bottom) = (0..=20_000)
            .map(|piece| unit.ripple_shape(from + SWING_WINDOW * piece as f64 / 20_000.0, temp))
            .fold((f64::MIN, f64::MAX), |(top, bottom), value| (top.max(value), bottom.min(value)));
        let mean = (0..20_000).map(|piece| unit.ripple_shape(from + SWING_WINDOW * (piece as f64 + 0.5) / 20_000.0, temp)).sum::<f64>() / 20_000.0;
        swing / (100.0 * (top - bottom) - swing * mean)
    };

    let core = Oscillator { ripple: ripple_for(0.0, 5.1), ..TEMPCO };
    println!(" ripple {:.6} %", 100.0 * core.ripple);
    tempco_stops_at(&tempco_run("tempco_swing_5_1", &core), &core, 0.0);

    let ripple = TEMPCO_TEMPS.iter().map(|&temp| ripple_for(temp, 4.9)).fold(f64::MAX, f64::min);
    let core = Oscillator { ripple, ..TEMPCO };
    println!(" ripple {:.6} %", 100.0 * core.ripple);
    let swings: Vec<f64> = TEMPCO_TEMPS.iter().map(|&temp| tempco_level_and_swing(&core, temp).1).collect();
    println!("  hand swings from 0 to 100 C: {swings:.4?} %");
    assert!((swings.iter().cloned().fold(0.0, f64::max) - 4.9).abs() < 1e-6);
    let (worst, _) = worst_residual(&core);
    let run = tempco_run("tempco_swing_4_9", &core);
    run.clean();
    for temp in TEMPCO_TEMPS {
        run.near(&format!("level_at_{temp}"), tempco_level_and_swing(&core, temp).0, level_tolerance(&core, SWING_WINDOW))
            .near(&format!("residual_at_{temp}"), core.residual(temp), 0.01);
    }
    run.near("residual_c", worst, 0.01);
    assert!(!run.log.contains(TEMPCO_NOT_REGULATING[3]));
}

// Start-up threshold bench

#[test]
fn threshold_release_and_pullup_match_the_stand_in() {
    println!("startup_threshold: the release current, the op-amp's pull-up there, the current above which it wins, and the pull-down at 300 nA, up and back down");

    // The stand-in's pull-down falls linearly from its full value at 0.8 of the threshold to zero
    // at 1.2, so it reaches 1 % at 1.196 of the threshold. The op-amp wins on the flat part where
    // ratio I passes the full pull-down, else on the slope at I = 3 P / (ratio + 2.5 P / threshold).
    let cases = [("threshold_60n", 60.0, 20.0, 1.0, 20.0), ("threshold_150n", 150.0, 100.0, 0.5, 300.0 / (0.5 + 250.0 / 150.0))];
    for (name, threshold_na, pulldown_na, ratio, wins_na) in cases {
        let release_na = 1.196 * threshold_na;
        println!(" threshold {threshold_na} nA, pull-down {pulldown_na} nA, pull-up {ratio} of the bias: hand release {release_na:.3} nA, op-amp wins above {wins_na:.3} nA");
        let params = [("sense_threshold", threshold_na * 1e-9), ("pulldown_current", pulldown_na * 1e-9), ("pullup_ratio", ratio)];
        let run = run(&Case { name, deck: THRESHOLD_DECK, stand_in: STARTUP_STAND_IN, temp: 27.0, params: &params });
        run.clean()
            .near("pulldown_max_na", pulldown_na, 1e-3)
            .near("release_na", release_na, 0.01)
            .near("pullup_at_release_na", ratio * release_na, 0.01)
            .near("opamp_wins_na", wins_na, 0.01)
            .near("released_na", 0.0, 1e-6)
            .near("release_down_na", release_na, 0.01)
            .near("rearmed_na", pulldown_na, 1e-3);
    }
}

// Reader and launcher

fn case_log(name: &str) -> String {
    std::fs::read_to_string(root().join("tests/cases").join(name)).unwrap()
}

#[test]
fn reader_takes_printed_figures() {
    println!("reader: the figures of a loop log are read as printed");
    let log = case_log("bench_log_good.txt");
    assert_eq!(figure(&log, "gain_db"), Ok(53.9275));
    assert_eq!(figure(&log, "pm_deg"), Ok(51.9949));
    assert_eq!(figure(&log, "gain_difference_db"), Ok(0.0));
    assert_eq!(figure(&log, "crossover_khz"), Ok(3.92964));
}

#[test]
fn reader_fails_on_a_missing_figure() {
    println!("reader: a withheld gain_db is an error, never zero");
    let log = case_log("bench_log_missing.txt");
    for name in ["gain_db", "pm_deg"] {
        let read = figure(&log, name);
        println!("  {name}: {read:?}");
        assert_eq!(read, Err(format!("{name} is not printed")));
    }
    assert!(figure(&log, "tian_gain_db").is_ok());
}

#[test]
fn reader_fails_on_garbled_figures() {
    println!("reader: empty, malformed, nan, inf and measure lines with trailing words are errors");
    let log = case_log("bench_log_garbled.txt");
    for name in ["middlebrook_gain_db", "gain_db", "pm_deg", "crossover_khz", "tian_pm_deg", "tian_gain_1hz"] {
        let read = figure(&log, name);
        println!("  {name}: {read:?}");
        assert!(read.as_ref().is_err_and(|error| error.contains("is not a number")), "{name}: {read:?}");
    }
    assert_eq!(figure(&log, "tian_gain_db"), Ok(53.9362));
}

#[test]
fn reader_fails_on_a_repeated_figure() {
    println!("reader: a figure printed twice is an error");
    let log = case_log("bench_log_repeated.txt");
    assert_eq!(figure(&log, "gain_db"), Err("gain_db is printed 2 times".to_string()));
}

#[test]
#[should_panic(expected = "ngspice could not be started")]
fn missing_ngspice_fails() {
    println!("launcher: with no ngspice on PATH the run fails");
    let params = LOOP.params(1.0);
    let case = Case { name: "loop_no_ngspice", deck: LOOP_DECK, stand_in: LOOP_STAND_IN, temp: 27.0, params: &params };
    let _ = run_on(&case, "/nonexistent/nil_drift/bin".into());
}
