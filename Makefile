# nil-drift build and tests

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

CARGO ?= cargo
NIL_DRIFT := target/release/nil-drift
STAGE := scripts/stage.sh
CONFIG := signoff/sensor_core.toml
# Arrays from the design's own specs, from the sizer's and from the core calculator's
DESIGN_ARRAYS := pnp_1x8 pnp_ref startup_sense startup_kick startup_pull_up
SIZE_ARRAYS := opamp_miller_pair opamp_miller_load opamp_miller_sources opamp_miller_cc opamp_miller_rz
CORE_ARRAYS := ptat_mirror ptat_resistors_high timing_cap bias_line_n bias_line_p
# Test arrays of the resistor and MIM drawers, signed off beside the core's
TEST_ARRAYS := res_pair res_xhigh_pair mim_cross
ARRAYS := $(DESIGN_ARRAYS) $(SIZE_ARRAYS) $(CORE_ARRAYS) $(TEST_ARRAYS)
ARRAY_VIEWS := $(foreach cell,$(ARRAYS),build/arrays/$(cell).gds)
# Sources of the binary's own dispatch and of each crate of the workspace
MAIN_SOURCES := $(shell find src -name '*.rs') Cargo.toml Cargo.lock
BASE_SOURCES := $(shell find crates/base -name '*.rs') crates/base/Cargo.toml
ARRAY_SOURCES := $(shell find crates/array -name '*.rs') crates/array/Cargo.toml
ANALOG_SOURCES := $(shell find crates/analog -name '*.rs') crates/analog/Cargo.toml
SOURCES := $(MAIN_SOURCES) $(BASE_SOURCES) $(ARRAY_SOURCES) $(ANALOG_SOURCES)
# Each output depends on the sources of the crates whose code writes it. The binary is only an
# order-only prerequisite, to avoid rerunning the tables, the sizer and the core calculator when
# only the array compiler changes.
ARRAY_CODE := $(MAIN_SOURCES) $(BASE_SOURCES) $(ARRAY_SOURCES)
ANALOG_CODE := $(MAIN_SOURCES) $(BASE_SOURCES) $(ANALOG_SOURCES)

OPAMP_RUNS := build/runs/opamp_extracted

.PHONY: all arrays layout check-array size cells check-sizer opamp-extracted test unit-tests check-dvbe check-point signoff pending clean study-loop-probe tables small-table bench-char charts offset-long startup-threshold startup-crossings startup-grid disturbance core-charts

all: arrays size core layout

$(NIL_DRIFT): $(SOURCES)
	$(CARGO) build --release --locked

arrays: $(ARRAY_VIEWS)

$(DESIGN_ARRAYS:%=build/arrays/%.gds): build/arrays/%.gds: designs/sensor_core/arrays/%.toml tech/sky130.toml $(ARRAY_CODE) | $(NIL_DRIFT)
	$(NIL_DRIFT) array $<

$(SIZE_ARRAYS:%=build/arrays/%.gds): build/arrays/%.gds: build/size/opamp_miller.spice tech/sky130.toml $(ARRAY_CODE) | $(NIL_DRIFT)
	$(NIL_DRIFT) array build/size/arrays/$*.toml

$(CORE_ARRAYS:%=build/arrays/%.gds): build/arrays/%.gds: build/core/sensor_core_parts.spice tech/sky130.toml $(ARRAY_CODE) | $(NIL_DRIFT)
	$(NIL_DRIFT) array build/core/arrays/$*.toml

build/arrays/res_pair.gds: tests/cases/array_resistor_pair.toml tech/sky130.toml $(ARRAY_CODE) | $(NIL_DRIFT)
	$(NIL_DRIFT) array $<

build/arrays/res_xhigh_pair.gds: tests/cases/array_resistor_xhigh.toml tech/sky130.toml $(ARRAY_CODE) | $(NIL_DRIFT)
	$(NIL_DRIFT) array $<

build/arrays/mim_cross.gds: tests/cases/array_mim_cross.toml tech/sky130.toml $(ARRAY_CODE) | $(NIL_DRIFT)
	$(NIL_DRIFT) array $<

# Cells assembled from the arrays by KLayout Python scripts, each signed off before the next
# cell up places it
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_LIBRARY := scripts/layout/assembly.py tech/sky130.toml
LAID_CELLS := startup bias_line opamp_miller

layout: $(LAID_CELLS:%=build/cells/%.gds)

build/cells/startup.gds: $(foreach cell,startup_kick startup_sense startup_pull_up,build/arrays/$(cell).gds)
build/cells/bias_line.gds: $(foreach cell,bias_line_n bias_line_p,build/arrays/$(cell).gds)
build/cells/opamp_miller.gds: $(foreach cell,$(SIZE_ARRAYS),build/arrays/$(cell).gds)

$(LAID_CELLS:%=build/cells/%.gds): build/cells/%.gds: scripts/layout/%.py $(LAYOUT_LIBRARY)
	$(LAYOUT_PYTHON) $< --arrays build/arrays --out build/cells

build/extracted/%.spice: build/arrays/%.gds $(CONFIG)
	signoff extract $(CONFIG) $*

test:
	$(STAGE) build $(MAKE) --no-print-directory $(NIL_DRIFT)
	$(STAGE) arrays $(MAKE) --no-print-directory arrays
	$(STAGE) tables $(MAKE) --no-print-directory tables
	$(STAGE) size $(MAKE) --no-print-directory size
	$(STAGE) core $(MAKE) --no-print-directory core build/models/res_xhigh_po_tc.spice
	$(STAGE) layout $(MAKE) --no-print-directory layout
	$(STAGE) unit-tests $(MAKE) --no-print-directory unit-tests
	$(STAGE) own-checks $(MAKE) --no-print-directory check-array check-dvbe check-point check-sizer check-res-views check-core-branches
	$(STAGE) signoff $(MAKE) --no-print-directory signoff
	$(STAGE) loop-reading $(MAKE) --no-print-directory check-loop-reading
	$(STAGE) residual-card $(MAKE) --no-print-directory check-residual-card
	$(STAGE) opamp-extracted scripts/listed_miss.sh opamp-extracted $(OPAMP_RUNS)/report.md 'the extraction loses [0-9.]+ deg of phase margin against the schematic, past 5 deg' -- $(MAKE) --no-print-directory opamp-extracted
	$(MAKE) --no-print-directory pending

unit-tests:
	$(CARGO) test --release --locked --workspace

# Own structural check of every compiled array against its spec
# Test arrays name their spec here, and the others find theirs by the cell's name
spec_res_pair := tests/cases/array_resistor_pair.toml
spec_res_xhigh_pair := tests/cases/array_resistor_xhigh.toml
spec_mim_cross := tests/cases/array_mim_cross.toml
array_spec = $(or $(spec_$(1)),$(if $(filter $(1),$(DESIGN_ARRAYS)),designs/sensor_core/arrays/$(1).toml),$(if $(filter $(1),$(SIZE_ARRAYS)),build/size/arrays/$(1).toml),$(if $(filter $(1),$(CORE_ARRAYS)),build/core/arrays/$(1).toml),no-spec-for-$(1).toml)

check-array: arrays
	@failed=""; \
	$(foreach cell,$(ARRAYS),$(NIL_DRIFT) check-array build/arrays/$(cell).gds $(call array_spec,$(cell)) --report build/runs/array_check/$(cell).md --commit $(COMMIT) || failed="$$failed $(cell)";) \
	if [ -n "$$failed" ]; then echo "check-array: failed:$$failed"; exit 1; fi

check-dvbe: $(NIL_DRIFT) build/extracted/pnp_1x8.spice
	NIL_DRIFT=$(NIL_DRIFT) benches/dvbe/run.sh build/extracted/pnp_1x8.spice build/runs/dvbe build/runs/dvbe/report.md

check-point: $(NIL_DRIFT) build/gmid/tt.csv
	$(NIL_DRIFT) check-point designs/gmid/sweep.toml --report build/runs/gmid_point/report.md --commit $$(git rev-parse --short HEAD 2> /dev/null || echo none)

# Entries of the configuration's [vars], such as -D tolerance=ci for the CI form of the benches
SIGNOFF_VARS ?=

signoff: arrays size core layout build/models/res_xhigh_po_tc.spice
	scripts/signoff.sh $(CONFIG) $(SIGNOFF_VARS)

offset-long: arrays size core
	signoff sim $(CONFIG) offset --schematic --samples 300

startup-threshold: arrays size core
	signoff sim $(CONFIG) startup_threshold --schematic

# Studies outside CI, each with its run report under runs/
startup-crossings: arrays size core
	signoff sim signoff/crossings.toml zero_state --schematic
	python3 scripts/study_report.py --title "Zero-current start at the corner crossings" --command "make startup-crossings" --run build/signoff/crossings.sim.zero_state/spec:zero_state --out runs/startup_crossings.md

# The grid's 81 points, or those of GRID_CORNERS (names with commas between them). A missed row
# still lets the second bench and the report run, and fails the target at the end; any other
# error of signoff sim stops it at once.
GRID_CONFIG := signoff/startup_grid.toml
GRID_CORNERS ?=
GRID_RUNS := build/signoff/startup_grid.sim

startup-grid: arrays size core
	missed=0; \
	for bench in zero_state startup; do \
		signoff sim $(GRID_CONFIG) $$bench --schematic $(if $(GRID_CORNERS),--corner $(GRID_CORNERS)) || { code=$$?; [ $$code -eq 1 ] || exit $$code; missed=1; }; \
	done; \
	python3 scripts/study_report.py --title "Start-up over the specification's grid" --command "make startup-grid$(if $(GRID_CORNERS), GRID_CORNERS=$(GRID_CORNERS))" --config $(GRID_CONFIG) $(if $(GRID_CORNERS),--corner $(GRID_CORNERS)) --run $(GRID_RUNS).zero_state/spec:zero_state --run $(GRID_RUNS).startup/spec:startup --out runs/startup_grid.md; \
	exit $$missed

disturbance: arrays size core
	signoff sim signoff/disturbance.toml disturbance --schematic
	signoff sim $(CONFIG) startup_threshold --schematic
	python3 scripts/study_report.py --title "Supply disturbances from the regulating state" --command "make disturbance" --run build/signoff/disturbance.sim.disturbance/spec:disturbance --run build/signoff/sensor_core.sim.startup_threshold/spec:startup_threshold --out runs/disturbance.md

# Charts of the core page: the start-up waveform at tt, and FOUT against temperature from the
# tempco logs of the last make signoff
WAVEFORM := build/signoff/sensor_core.sim.waveform/spec/waveform/tt/waveform.txt
COMMIT = $$(git rev-parse --short HEAD 2> /dev/null || echo none)

core-charts: arrays size core
	signoff sim $(CONFIG) waveform --schematic --corner tt
	scripts/chart_data.sh waveform $(WAVEFORM) build/charts/startup_tt.csv
	$(NIL_DRIFT) plot build/charts/startup_tt.csv --out doc/charts/core_startup_tt.svg --title "sensor_core start-up, 10 us ramp, tt, 27 °C" --x-label "time (us)" --y-label "V, or ratio for V(R1)" --source "signoff sim waveform --schematic --corner tt at $(COMMIT)"
	scripts/chart_data.sh tempco build/signoff/sensor_core/spec/tempco build/charts/fout_temperature.csv
	$(NIL_DRIFT) plot build/charts/fout_temperature.csv --out doc/charts/core_fout_temperature.svg --title "sensor_core FOUT against temperature" --x-label "temperature (°C)" --y-label "FOUT (kHz)" --source "tempco logs of make signoff, charted at $(COMMIT)"

pending:
	@echo "== signoff/pending: open rows"
	@cat signoff/pending

clean:
	rm -rf build

study-loop-probe:
	mkdir -p build/study/loop_probe
	cd build/study/loop_probe && ngspice -b $(CURDIR)/study/loop_probe/loop_probe.sp

tables: build/gmid/tt.csv

build/gmid/tt.csv: designs/gmid/sweep.toml $(ANALOG_CODE) | $(NIL_DRIFT)
	$(NIL_DRIFT) char designs/gmid/sweep.toml

small-table: $(NIL_DRIFT)
	$(NIL_DRIFT) char tests/cases/gmid_small_sweep.toml --out build/small --runs build/runs/char/small
	{ echo "# Copied from build/small/tt.csv by make small-table"; cat build/small/tt.csv; } > tests/cases/gmid_tt_small.csv

bench-char: $(NIL_DRIFT)
	NIL_DRIFT=$(NIL_DRIFT) benches/char/bench.sh designs/gmid/sweep.toml

charts: build/gmid/tt.csv
	$(NIL_DRIFT) charts build/gmid/tt.csv --temp 27 --vds 1.65 --out doc/charts

size: build/size/opamp_miller.spice

build/size/opamp_miller.spice: designs/sensor_core/opamp_miller.toml tech/sky130.toml build/gmid/tt.csv $(ANALOG_CODE) | $(NIL_DRIFT)
	$(NIL_DRIFT) size designs/sensor_core/opamp_miller.toml

cells: size core
	mkdir -p cells
	cp build/size/opamp_miller.spice cells/opamp_miller.spice
	cp build/core/sensor_core_parts.spice cells/sensor_core_parts.spice

.PHONY: core check-core-branches check-residual-card

core: build/core/sensor_core_parts.spice

build/core/sensor_core_parts.spice: designs/sensor_core/core.toml designs/sensor_core/opamp_miller.toml build/size/opamp_miller.spice build/gmid/tt.csv models/res_xhigh_po_tc.spice $(wildcard benches/core/*.sp) tech/sky130.toml $(ANALOG_CODE) | $(NIL_DRIFT)
	$(NIL_DRIFT) core designs/sensor_core/core.toml

check-core-branches: core
	$(NIL_DRIFT) check-core-branches designs/sensor_core/core.toml --report build/runs/core_branches/report.md --commit $$(git rev-parse --short HEAD 2> /dev/null || echo none)

check-residual-card: core models/res_xhigh_po_tc.spice
	$(NIL_DRIFT) check-residual-card designs/sensor_core/core.toml --report build/runs/residual_card/report.md --commit $$(git rev-parse --short HEAD 2> /dev/null || echo none)

check-sizer: size
	$(NIL_DRIFT) check-sizer build/size/opamp_miller.predictions.toml --report build/runs/sizer_check/report.md --commit $$(git rev-parse --short HEAD 2> /dev/null || echo none)

# The op-amp in unity gain at each corner of the sizer's predictions, at its common mode, on the
# schematic and on the sign-off's netlists, then the own comparison; signoff's output and exit
# status go beside each run's folder, which signoff keeps to its own files
opamp-extracted: $(NIL_DRIFT) arrays size core layout
	rm -rf $(OPAMP_RUNS)
	mkdir -p $(OPAMP_RUNS)/schematic $(OPAMP_RUNS)/extraction
	$(NIL_DRIFT) check-opamp-extracted build/size/opamp_miller.predictions.toml --corners > $(OPAMP_RUNS)/corners.txt
	while read -r corner common_mode; do \
	  for column in schematic extraction; do \
	    flag=$$([ $$column = schematic ] && echo --schematic || true); \
	    echo "opamp-extracted: $$corner on the $$column column, common mode $$common_mode V"; \
	    status=0; \
	    signoff sim $(CONFIG) opamp_unity $$flag --corner $$corner --at vcm=$$common_mode --out $(OPAMP_RUNS)/$$column/$$corner > $(OPAMP_RUNS)/$$column/$$corner.txt 2>&1 || status=$$?; \
	    echo "signoff sim exit status $$status" >> $(OPAMP_RUNS)/$$column/$$corner.txt; \
	  done; \
	done < $(OPAMP_RUNS)/corners.txt
	$(NIL_DRIFT) check-opamp-extracted build/size/opamp_miller.predictions.toml --runs $(OPAMP_RUNS) --report $(OPAMP_RUNS)/report.md --commit $(COMMIT)

.PHONY: models check-res-views

KIT_COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined
RES_XHIGH_PO_KIT := $(KIT_COMBINED)/continuous/models_resistors.spice $(KIT_COMBINED)/rescap/sky130_fd_pr__model__res.model.spice

build/models/res_xhigh_po_tc.spice: models/make_res_xhigh_po_tc.py $(RES_XHIGH_PO_KIT)
	python3 models/make_res_xhigh_po_tc.py --out $@

models: build/models/res_xhigh_po_tc.spice
	cp build/models/res_xhigh_po_tc.spice models/res_xhigh_po_tc.spice

check-res-views: $(NIL_DRIFT) models/res_xhigh_po_tc.spice
	$(NIL_DRIFT) check-res-views benches/res_views/res_views.sp --model models/res_xhigh_po_tc.spice --runs build/runs/res_views --report build/runs/res_views/report.md --commit $$(git rev-parse --short HEAD 2> /dev/null || echo none)

.PHONY: check-loop-reading

check-loop-reading: $(NIL_DRIFT)
	$(NIL_DRIFT) check-loop-reading --sizer build/runs/sizer_check/report.md --predictions build/core/sensor_core.predictions.toml --values build/signoff/sensor_core/spec/values.csv --report build/runs/loop_reading/report.md --commit $$(git rev-parse --short HEAD 2> /dev/null || echo none)
