# Honlo build and test

SIGNOFF ?= signoff
CONFIG := signoff/honlo.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := inductor buffer div16 core_off startup tuning bank_rating phase_noise power first_decisions first_decisions_delayed calibration model
CROSSINGS := ff_hot,tt_rc_high,tt_rc_low
CROSSING_BENCHES := inductor buffer div16 tuning startup power

.PHONY: all setup build layout extract test unit signoff pending calibrate sizer device-fit $(BENCHES) \
        crossings sweep-supply-temperature sweep-noise-codes clean

all: build

# Install the Python packages
setup: build/setup.done

build/setup.done: requirements.txt
	@echo "installing the Python packages"
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# Build the logic's co-simulation library
build: setup build/cosim/honlo_cal_cosim.so

build/cosim/honlo_cal_cosim.so: rtl/honlo_cal_pkg.sv rtl/honlo_cal.sv rtl/honlo_cal_cosim.sv
	@echo "building the logic's Verilator library"
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -j 2 -Wall --top-module honlo_cal_cosim $(abspath rtl/honlo_cal_pkg.sv) $(abspath rtl/honlo_cal.sv) $(abspath rtl/honlo_cal_cosim.sv) > vlnggen.log 2>&1
	@# vlnggen names its output after a .v source only and exits 0 when Verilator fails, so take the library by hand
	mv build/cosim/.so $@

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

# Run the project's own tests, then the sign-off
test: build unit signoff pending

unit: build
	@echo "running the sizer and measurement tests"
	$(PYTHON) -m pytest -q tests
	@echo "running the logic's unit test in Icarus"
	mkdir -p build/tests
	iverilog -g2012 -Wall -Wno-timescale -o build/tests/honlo_cal_unit rtl/honlo_cal_pkg.sv rtl/honlo_cal.sv tests/honlo_cal_unit.sv
	vvp -n build/tests/honlo_cal_unit
	@echo "running the logic in ngspice through d_cosim"
	tclsh tests/cosim_logic.tcl

signoff: build extract
	@echo "checking the lock"
	$(SIGNOFF) lock
	@# Run the other configurations at low priority beside the main one, so that they take the
	@# cores that the main run leaves idle while its calibration finishes on one thread
	@mkdir -p build/logs
	@pids=""; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|$(CONFIG)) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    echo "running signoff on $$config in the background, log in build/logs/signoff_$$name.log"; \
	    nice -n 10 $(SIGNOFF) run $$config > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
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

# Run the main job, the whole-circuit calibration at typical
calibrate: build extract
	$(SIGNOFF) sim $(CONFIG) calibration --corner $(CORNER)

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
sweep-supply-temperature:
	@echo "the full search across supply and temperature needs the real-number model, which is not built yet"
	@exit 1

sweep-noise-codes:
	@echo "the phase-noise sweep over all codes is not built yet"
	@exit 1

clean:
	rm -rf build
