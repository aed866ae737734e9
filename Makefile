# Honlo build and test

SIGNOFF ?= signoff
CONFIG := signoff/honlo.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := inductor buffer div16 core_off startup tuning bank_rating phase_noise pushing power first_decisions first_decisions_delayed calibration \
           model logic reset flow
CROSSINGS := ff_hot,tt_rc_high,tt_rc_low
JOBS ?= 3
RUNS ?= build/signoff/honlo build/kvco
VDD ?= 1.8
TEMPERATURE ?= 27
# ss_cold has ss_hot's process and res and cap, so with vdd and temp set the two would repeat each other
SWEEP_CORNERS := tt,ss_hot,ff_cold
SWEEP_VDD := 1.7,1.8,1.9
SWEEP_TEMP := -40,27,85
NOISE_CODES := $(shell seq -s, 0 31)
CROSSING_BENCHES := inductor buffer div16 tuning startup power

.PHONY: all setup build layout extract test unit signoff pending calibrate calibrate-model sizer device-fit $(BENCHES) \
        crossings sweep-supply-temperature sweep-noise-codes sweep-drift kvco plots clean

all: build

# Install the Python packages
setup: build/setup.done

build/setup.done: requirements.txt
	@echo "installing the Python packages"
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# Build the logic's co-simulation library and the search on the model
build: setup build/cosim/honlo_cal_cosim.so build/model/honlo_search

build/cosim/honlo_cal_cosim.so: rtl/honlo_cal_pkg.sv rtl/honlo_cal.sv rtl/honlo_cal_cosim.sv
	@echo "building the logic's Verilator library"
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -j 2 -Wall --top-module honlo_cal_cosim $(abspath rtl/honlo_cal_pkg.sv) $(abspath rtl/honlo_cal.sv) $(abspath rtl/honlo_cal_cosim.sv) > vlnggen.log 2>&1
	@# vlnggen names its output after a .v source only and exits 0 when Verilator fails, so take the library by hand
	mv build/cosim/.so $@

SEARCH_SOURCES := rtl/honlo_cal_pkg.sv rtl/honlo_cal.sv model/honlo_vco.sv model/honlo_div16_model.sv model/honlo_search_loop.sv model/honlo_search.sv

build/model/honlo_search: $(SEARCH_SOURCES)
	@echo "building the search on the model in Verilator"
	rm -rf build/model/search.obj && mkdir -p build/model
	verilator --binary --timing -j 2 --timescale 1ns/1fs --top-module honlo_search --Mdir build/model/search.obj \
	    -o honlo_search $(SEARCH_SOURCES) > build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }
	mv build/model/search.obj/honlo_search $@

# Draw the core in Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/honlo_core.gds

build/layout/honlo_core.gds: layout/honlo_core.tcl
	@echo "drawing honlo_core in Magic"
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/honlo_core.tcl > build/layout/magic.log 2>&1 || \
	    { grep "honlo_core:" build/layout/magic.log; rm -f $@; exit 1; }
	@grep "honlo_core:" build/layout/magic.log
	@test -s $@

# Extract the drawn core and merge its parallel fingers
extract: build/merged/honlo_core.spice

build/merged/honlo_core.spice: build/layout/honlo_core.gds layout/merge_fingers.py spice/honlo_core.spice
	@echo "extracting honlo_core in Magic and merging its fingers"
	$(SIGNOFF) extract signoff/honlo_core.toml honlo_core -D merged= --to build/magic
	$(PYTHON) layout/merge_fingers.py

# Run the project's own tests beside the sign-off, then list the open items
# Start the sign-off before the unit tests, because its calibration bench sets the length of the run.
test: build extract
	@mkdir -p build/logs
	@echo "running the unit tests in the background, log in build/logs/unit.log"
	@$(MAKE) --no-print-directory unit > build/logs/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$unit; unit_status=$$?; \
	echo "unit tests:"; cat build/logs/unit.log; \
	if [ $$unit_status -ne 0 ]; then echo "the unit tests failed"; status=1; fi; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit: build
	@echo "running the sizer and measurement tests"
	$(PYTHON) -m pytest -q tests
	@echo "running the logic's unit test in Icarus"
	mkdir -p build/tests
	iverilog -g2012 -Wall -Wno-timescale -o build/tests/honlo_cal_unit rtl/honlo_cal_pkg.sv rtl/honlo_cal.sv tests/honlo_cal_unit.sv
	vvp -n build/tests/honlo_cal_unit
	@echo "running the divide-by-16 model's unit test in Verilator"
	rm -rf build/tests/div16.obj
	verilator --binary --timing -j 2 --timescale 1ns/1fs --top-module honlo_div16_model_unit --Mdir build/tests/div16.obj \
	    -o honlo_div16_model_unit model/honlo_div16_model.sv tests/honlo_div16_model_unit.sv > build/tests/div16_verilator.log 2>&1 || \
	    { tail -20 build/tests/div16_verilator.log; exit 1; }
	build/tests/div16.obj/honlo_div16_model_unit
	@echo "running the logic in ngspice through d_cosim"
	tclsh tests/cosim_logic.tcl

signoff: build extract
	@echo "checking the lock"
	$(SIGNOFF) lock
	@# Run the other configurations on two cores at low priority beside the main one, so that the main
	@# run's calibration, which sets the length of CI, seldom shares its core. On a machine at half the
	@# usual speed the second configuration's 40 start-up samples took 94 minutes on one core and 91 on two,
	@# so at nice 10 they gain little from the second core, but they still end before the calibration.
	@mkdir -p build/logs
	@pids=""; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|$(CONFIG)) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    echo "running signoff on $$config in the background, log in build/logs/signoff_$$name.log"; \
	    nice -n 10 $(SIGNOFF) run -j 2 $$config > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	echo "running signoff on $(CONFIG)"; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; \
	    echo "signoff on signoff/$${entry#*:}.toml:"; cat build/logs/signoff_$${entry#*:}.log; \
	done; \
	exit $$status

pending:
	@echo "open items in signoff/pending"
	@cat signoff/pending

# Run the main job, the whole-circuit calibration at typical, and print each decision as it is made
calibrate: build extract
	rm -rf build/calibrate
	$(PYTHON) benches/follow_decisions.py build/calibrate/spec/calibration/$(CORNER)/run.log \
	    $(SIGNOFF) sim $(CONFIG) calibration --corner $(CORNER) --out build/calibrate

# Run the same search on the model, from the corner's block simulations or, with PARAMETERS, in seconds
calibrate-model: build
ifdef PARAMETERS
	build/model/honlo_search +vco_parameters=$(PARAMETERS) +vdd=$(VDD) +temperature=$(TEMPERATURE)
else
	$(MAKE) extract
	$(SIGNOFF) sim $(CONFIG) model_search --corner $(CORNER) --out build/calibrate-model
endif

# Run one bench at one corner
$(BENCHES): build extract
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Size the core
sizer: setup
	$(PYTHON) sizer/size_core.py

device-fit: setup
	$(PYTHON) sizer/fit_devices.py

# Run each block's shortest bench at the crossings, outside CI and without mismatch
crossings: build extract
	$(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings

# Sweeps that are too long for CI
# Search on the model across supply and temperature at the four corners, each point from its own block simulations
sweep-supply-temperature: build extract
	@echo "running full searches on the model over $(SWEEP_VDD) V and $(SWEEP_TEMP) C at $(SWEEP_CORNERS), $(JOBS) at a time, into build/sweep-supply-temperature"
	@$(SIGNOFF) sim $(CONFIG) model_search --corner $(SWEEP_CORNERS) --at vdd=$(SWEEP_VDD) --at temp=$(SWEEP_TEMP) -j $(JOBS) \
	    --out build/sweep-supply-temperature; \
	status=$$?; \
	$(PYTHON) benches/sweep_table.py build/sweep-supply-temperature/spec/model_search build/sweep_supply_temperature.md \
	    code frequency_ghz error_pct initial_error_pct done_us fail || status=1; \
	exit $$status

# Estimate phase noise at every code at typical, about 25 CPU minutes a code
sweep-noise-codes: build extract
	@echo "running the phase-noise estimate at every code at tt, $(JOBS) at a time, into build/sweep-noise-codes"
	@$(SIGNOFF) sim $(CONFIG) phase_noise --corner tt --at code=$(NOISE_CODES) -j $(JOBS) --out build/sweep-noise-codes; \
	status=$$?; \
	$(PYTHON) benches/sweep_table.py build/sweep-noise-codes/spec/phase_noise build/sweep_noise_codes.md \
	    code f_ghz amplitude_v pushing_mhz_per_ma pn_1mhz_dbc share_tank_white_pct share_tank_flicker_pct \
	    share_tail_white_pct share_tail_flicker_pct || status=1; \
	exit $$status

# Frequency of every code at -40 and 85 C at 1.8 V for each process, and its drift per degree
# ss_hot and ff_cold stand for the ss and ff processes, because with vdd and temp set their twins would repeat them
sweep-drift: build extract
	@echo "running the tuning bench at -40 and 85 C for tt, ss and ff, $(JOBS) at a time, into build/drift"
	@$(SIGNOFF) sim $(CONFIG) tuning --corner tt,ss_hot,ff_cold --at vdd=1.8 --at temp=-40,85 -j $(JOBS) --out build/drift; \
	status=$$?; \
	$(PYTHON) benches/drift_table.py build/drift/spec/tuning build/drift_table.md || status=1; \
	exit $$status

# Frequency and KVCO against vtune at codes 0, 16 and 31 at the four corners, about 2 minutes a corner
kvco: build extract
	@echo "running the kvco bench at the four corners, $(JOBS) at a time, into build/kvco"
	$(SIGNOFF) sim $(CONFIG) kvco --corner tt,ss_hot,ss_cold,ff_cold -j $(JOBS) --out build/kvco

# Plot the datasheet's curves from the run folders of the benches
plots: setup
	$(PYTHON) doc/plot_datasheet.py $(RUNS)

clean:
	rm -rf build
