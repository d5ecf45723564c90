// Core bench decks on stand-in circuits

use std::path::PathBuf;
use std::process::Command;
use std::sync::Mutex;

const LOOP_DECK: &str = "benches/loop/loop.sp";
const STARTUP_DECK: &str = "benches/startup/startup.sp";
const PSRR_DECK: &str = "benches/psrr/psrr.sp";
const THRESHOLD_DECK: &str = "benches/startup_threshold/threshold.sp";

const LOOP_STAND_IN: &str = "tests/cases/bench_loop.spice";
const CORE_STAND_IN: &str = "tests/cases/bench_core.spice";
const STARTUP_STAND_IN: &str = "tests/cases/bench_startup.spice";

const VDD: f64 = 1.8;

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

/// Run the deck unchanged after its title line, with the header and the stand-in put in as
/// signoff puts in its own.
fn run_on(case: &Case, search_path: std::ffi::OsString) -> Run {
    let folder = std::env::temp_dir().join(format!("nil_drift_bench_decks_{}_{}", case.name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();

    // Split the deck at its title line
    let deck = std::fs::read_to_string(root().join(case.deck)).unwrap_or_else(|error| panic!("cannot read {}: {error}", case.deck));
    let (title, body) = deck.split_once('\n').unwrap_or_else(|| panic!("{} has no line after its title", case.deck));

    // Write the header, the stand-in and the deck
    let mut header = format!(".temp {}\n.param vdd={VDD}\n", case.temp);
    for (name, value) in case.params {
        header += &format!(".param {name}={value:e}\n");
    }
    let stand_in = root().join(case.stand_in);
    let text = format!("{title}\n{header}.include \"{}\"\n{body}", stand_in.display());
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
    assert!(output.status.success(), "{}: ngspice exited with {}; see {}", case.name, output.status, folder.join("run.log").display());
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

// Start-up bench

const LEVEL_WITHHELD: &str = "so the loop does not regulate; no level figure";
const SLOW_LEVEL_WITHHELD: &str = "after the slow ramp the voltage across R1 is";
const STARTUP_TEMP: f64 = 125.0;
const SUPPLY_RESISTANCE: f64 = 1e6;

fn startup_run(name: &str, level: f64, slow_level: f64) -> Run {
    let params = [
        ("level_ratio", level),
        ("slow_level_ratio", slow_level),
        ("supply_slope", 1.0),
        ("supply_resistance", SUPPLY_RESISTANCE),
    ];
    run(&Case { name, deck: STARTUP_DECK, stand_in: CORE_STAND_IN, temp: STARTUP_TEMP, params: &params })
}

#[test]
fn startup_levels_printed_up_to_the_latch_limit() {
    println!("startup: V(R1) at 1.49 and at 0.49 of (kT/q) ln 8 after both ramps is printed, at 125 C");
    for (name, level) in [("startup_1_49", 1.49), ("startup_0_49", 0.49)] {
        println!(" level {level}");
        let run = startup_run(name, level, level);
        let vr1_mv = 1e3 * level * dvbe_ideal(STARTUP_TEMP);
        run.clean()
            .near("level_ratio", level, 1e-4)
            .near("slow_level_ratio", level, 1e-4)
            .near("vr1_mv", vr1_mv, 1e-4 * vr1_mv)
            .near("slow_vr1_mv", vr1_mv, 1e-4 * vr1_mv)
            .near("half_core_idd_ua", 1e6 * VDD / SUPPLY_RESISTANCE, 1e-3)
            .near("slow_vdd_at_500us", VDD / 2.0, 1e-6);
    }
}

#[test]
fn startup_levels_withheld_just_past_the_latch_limit() {
    println!("startup: V(R1) at 1.51 of (kT/q) ln 8 after both ramps is withheld, at 125 C");
    let run = startup_run("startup_1_51", 1.51, 1.51);
    run.clean().withheld("level_ratio", LEVEL_WITHHELD).withheld("slow_level_ratio", SLOW_LEVEL_WITHHELD);
    let vr1_mv = 1e3 * 1.51 * dvbe_ideal(STARTUP_TEMP);
    run.near("vr1_mv", vr1_mv, 1e-4 * vr1_mv).near("slow_vr1_mv", vr1_mv, 1e-4 * vr1_mv);
}

#[test]
fn startup_ramps_judged_apart_in_both_orders() {
    println!("startup: 1.49 after one ramp and 1.51 after the other prints only the first, in both orders");
    let run = startup_run("startup_fast_regulates", 1.49, 1.51);
    run.clean().near("level_ratio", 1.49, 1e-4).withheld("slow_level_ratio", SLOW_LEVEL_WITHHELD);
    let run = startup_run("startup_slow_regulates", 1.51, 1.49);
    run.clean().withheld("level_ratio", LEVEL_WITHHELD).near("slow_level_ratio", 1.49, 1e-4);
}

// Supply bench

const PSRR_TEMP: f64 = -40.0;
const PSRR_DB: f64 = 45.0;
const PSRR_WITHHELD: &str = "so the core is not running; no figure";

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

// Start-up threshold bench

#[test]
fn threshold_and_pulldown_match_the_stand_in() {
    println!("startup_threshold: the comparator's set threshold and pull-down are read back");
    for (name, threshold_na, pulldown_ua) in [("threshold_60n", 60.0, 2.0), ("threshold_150n", 150.0, 0.5)] {
        println!(" threshold {threshold_na} nA, pull-down {pulldown_ua} uA");
        let params = [("sense_threshold", threshold_na * 1e-9), ("pulldown_current", pulldown_ua * 1e-6)];
        let run = run(&Case { name, deck: THRESHOLD_DECK, stand_in: STARTUP_STAND_IN, temp: 27.0, params: &params });
        run.clean().near("threshold_na", threshold_na, 0.01).near("pulldown_ua", pulldown_ua, 1e-4);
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
