// nil-drift command line

use std::process::ExitCode;

use nil_drift_analog::{core, dvbe, gmid, loop_reading, opamp_extracted, plot, res_views, size};
use nil_drift_array as array;
use nil_drift_base::error;

const USAGE: &str = "usage:
  nil-drift array SPEC [--out DIR]        compile an array spec into GDS, LEF and SPICE
  nil-drift check-array GDS SPEC [--report FILE] [--commit HASH]
                                          check a compiled array's ring, dummies, groups and centroids
  nil-drift char SWEEP [--out DIR] [--jobs N] [--split]
                                          build gm/ID, gm/gds and fT tables with ngspice
  nil-drift charts TABLE [--out DIR] [--temp C] [--vds V]
                                          draw the gm/ID charts of one table as SVG
  nil-drift check-point SWEEP [--tables DIR] [--runs DIR] [--report FILE] [--commit HASH]
                                          compare one table point of each corner with a direct .op
  nil-drift plot CSV --out FILE --title TEXT --x-label TEXT --y-label TEXT [--source TEXT]
                                          draw the series of a series,x,y CSV as an SVG chart
  nil-drift size SPEC [--out DIR]         size an op-amp from its spec on the gm/ID tables
  nil-drift core SPEC [--out DIR] [--runs DIR]
                                          size R1, R2, the PTAT mirror, the bias line and C_T of the sensor core
  nil-drift check-core-branches SPEC [--predictions FILE] [--runs DIR] [--report FILE] [--commit HASH]
                                          compare the core's residual in ngspice with the calculator's prediction
  nil-drift check-residual-card SPEC [--bench FILE] [--cells FILE] [--limits FILE] [--predictions FILE] [--values FILE] [--runs DIR] [--report FILE] [--commit HASH]
                                          run the tempco bench with the card's res_xhigh_po at every corner against the residual limit
  nil-drift check-sizer PREDICTIONS [--runs DIR] [--report FILE] [--commit HASH]
                                          compare the sizer's predictions with ngspice .op and .ac
  nil-drift check-dvbe RESULTS [--report FILE] [--commit HASH]
                                          judge delta-VBE of the PNP array against (kT/q) ln 8
  nil-drift check-res-views [DECK] [--model FILE] [--runs DIR] [--report FILE] [--commit HASH]
                                          compare res_xhigh_po of the kit and the project's model over temperature
  nil-drift check-loop-reading [--sizer FILE] [--predictions FILE] [--values FILE] [--report FILE] [--commit HASH]
                                          compare the sign-off loop gain at tt, 27 °C with the op-amp's gain times beta
  nil-drift check-opamp-extracted [PREDICTIONS] [--runs DIR] [--report FILE] [--commit HASH] [--corners]
                                          compare the op-amp's unity-gain runs on the schematic and the extraction;
                                          --corners prints each corner with its common mode";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("array") => array::main(&args[1..]),
        Some("check-array") => array::check::main(&args[1..]),
        Some("check-dvbe") => dvbe::main(&args[1..]),
        Some("char") => gmid::run::main(&args[1..]),
        Some("charts") => gmid::chart::main(&args[1..]),
        Some("check-point") => gmid::point::main(&args[1..]),
        Some("size") => size::main(&args[1..]),
        Some("core") => core::main(&args[1..]),
        Some("check-core-branches") => core::check::main(&args[1..]),
        Some("check-residual-card") => core::residual_card::main(&args[1..]),
        Some("plot") => plot::main(&args[1..]),
        Some("check-sizer") => size::check::main(&args[1..]),
        Some("check-res-views") => res_views::main(&args[1..]),
        Some("check-loop-reading") => loop_reading::main(&args[1..]),
        Some("check-opamp-extracted") => opamp_extracted::main(&args[1..]),
        Some("-h") | Some("--help") | Some("help") => {
            println!("{USAGE}");
            Ok(())
        }
        _ => Err(error::Error::usage(USAGE)),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(err) => {
            eprintln!("nil-drift: {err}");
            ExitCode::FAILURE
        }
    }
}
