# AURT build

PDK_ROOT ?= /opt/pdk
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
PACKAGES := numpy scipy pytest klayout
READY := $(VENV)/ready

# Command benches call python3 from PATH, so signoff runs with the environment's bin first.
SIGNOFF := PATH="$(abspath $(VENV))/bin:$$PATH" signoff

export PDK_ROOT

.PHONY: setup rtl logic layout picture clean

# Make the virtual environment with every Python package the project imports
# Every target that runs Python waits for it, so make test and make signoff set it up.
setup: $(READY)

$(READY):
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(PACKAGES)
	$(VENV)/bin/python -c "import numpy, scipy, pytest, klayout.db"
	touch $@

rtl: build/rtl/aurt_ctrl.sp

build/rtl/aurt_ctrl.json build/rtl/aurt_ctrl.v &: rtl/aurt_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c scripts/synth_ctrl.tcl

build/rtl/aurt_ctrl.sp: build/rtl/aurt_ctrl.json scripts/netlist_to_spice.py | $(READY)
	$(PYTHON) scripts/netlist_to_spice.py $< $@ --top aurt_ctrl --cells $(KIT_SPICE)

logic: rtl | $(READY)
	$(PYTHON) bench/logic.py

layout: build/gds/aurt_bitcell.gds build/gds/aurt_replica.gds build/gds/aurt_bit.gds build/gds/aurt_slice.gds

PERIPHERY := layout/aurt_bit.py layout/periphery.py
REPLICA := layout/aurt_replica.py layout/aurt_bitcell.py $(PERIPHERY)

build/gds/aurt_slice.gds: layout/aurt_slice.py $(REPLICA) | $(READY)
	$(PYTHON) layout/aurt_slice.py $@

build/gds/aurt_bit.gds: $(PERIPHERY) | $(READY)
	$(PYTHON) layout/aurt_bit.py $@

build/gds/aurt_bitcell.gds build/gds/aurt_bitcell_tile.gds &: layout/aurt_bitcell.py | $(READY)
	$(PYTHON) layout/aurt_bitcell.py build/gds

build/gds/aurt_replica.gds: $(REPLICA) | $(READY)
	$(PYTHON) layout/aurt_replica.py $@

picture: build/gds/aurt_slice.gds layout/plot_slice.py layout/plot_bit.py layout/plot_cells.py
	$(PYTHON) layout/plot_slice.py doc/aurt_slice.png
	$(PYTHON) layout/plot_bit.py doc/aurt_bit.png doc/aurt_bit_latch.png
	$(PYTHON) layout/plot_cells.py

clean:
	rm -rf build/rtl build/logic build/gds

.PHONY: netlists benches test signoff

netlists: netlist/aurt_array.sp

netlist/aurt_array.sp: scripts/gen_array.py | $(READY)
	$(PYTHON) scripts/gen_array.py $@

benches: netlists | $(READY)
	$(PYTHON) scripts/gen_benches.py bench

test: $(READY)
	$(PYTHON) -m pytest -q

# Run as many simulations at once as the cores and the free memory allow.
# Each macro simulation holds about 2.5 GB (2,621,440 kB).
SIGNOFF_JOBS ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ { jobs = int($$2 / 2621440); \
    if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

# Run every configuration at once. Each one but the macro's runs one simulation at a time and
# prints its log when the macro's ends; the macro's takes the remaining simulations. The
# slice's checks and runs then share the cores that the macro's last pattern run leaves idle.
MACRO_CONFIG := signoff/aurt.toml
OTHER_CONFIGS := $(filter-out $(MACRO_CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))
MACRO_JOBS = $(shell jobs=$$(( $(SIGNOFF_JOBS) - $(words $(OTHER_CONFIGS)) )); echo $$(( jobs < 1 ? 1 : jobs )))

signoff: rtl netlists layout | $(READY)
	@mkdir -p build/signoff; pids=""; \
	for config in $(OTHER_CONFIGS); do \
	    log=build/signoff/$$(basename $$config .toml).log; \
	    echo "signoff run $$config, one simulation at a time, log in $$log"; \
	    $(SIGNOFF) run -j 1 $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "signoff run $(MACRO_CONFIG), $(MACRO_JOBS) simulations at a time"; \
	status=0; $(SIGNOFF) run -j $(MACRO_JOBS) $(MACRO_CONFIG) || status=1; \
	set -- $$pids; \
	for config in $(OTHER_CONFIGS); do \
	    wait $$1 || status=1; shift; \
	    echo "signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Records outside CI; each writes its runs under build/records and prints a summary
.PHONY: step-halving crossings slice-mismatch cost

# Halve every step bound of the read and pattern decks, at ss 1.55 V 0 C and fs 1.55 V 70 C
step-halving: rtl netlists
	$(PYTHON) scripts/gen_benches.py build/records/halved --halved
	@mkdir -p build/records/halving
	@for point in "ss 1.55 0" "fs 1.55 70"; do set -- $$point; \
	    for bound in bench halved; do \
	        case $$bound in bench) benches=bench ;; *) benches=build/records/halved ;; esac; \
	        out=build/records/halving/$$1-$$bound; \
	        $(SIGNOFF) sim signoff/aurt.toml read pattern --corner $$1 --at vdd=$$2 --at temp=$$3 \
	            -D benches=$$benches --out $$out > $$out.log 2>&1 & \
	    done; \
	done; wait
	$(PYTHON) scripts/compare_runs.py build/records/halving

# Run each block's shortest bench at the crossings of the specification's ranges, 10 samples
CROSSINGS := "ss 1.55 0" "ff 1.55 70" "ff 1.95 0" "sf 1.95 70" "fs 1.95 0"

crossings: rtl netlists
	@mkdir -p build/records/crossings
	@for point in $(CROSSINGS); do set -- $$point; \
	    out=build/records/crossings/$$1-$$2-$$3; \
	    $(SIGNOFF) sim signoff/aurt.toml read snm offset slice --corner $$1 --at vdd=$$2 --at temp=$$3 \
	        --samples 10 -j 1 --out $$out > $$out.log 2>&1 & \
	done; wait
	@for point in $(CROSSINGS); do set -- $$point; \
	    echo "== $$1 $$2 V $$3 C"; cat build/records/crossings/$$1-$$2-$$3/spec/table.md; \
	done

# Read the slice with 100 fixed-seed mismatch samples at fs, 1.55 V, 70 C
slice-mismatch: netlists
	@mkdir -p build/records
	$(SIGNOFF) sim signoff/aurt.toml slice --corner fs --at vdd=1.55 --samples 100 \
	    -j $(SIGNOFF_JOBS) --out build/records/slice-mismatch > build/records/slice-mismatch.log 2>&1
	$(PYTHON) scripts/slice_samples.py build/records/slice-mismatch

# Run one bench at one point with ngspice's solver counts (rusage all)
COST_BENCH ?= pattern
COST_POINT ?= tt 1.8 25

cost: rtl netlists layout
	@mkdir -p build/records/cost
	@set -- $(COST_POINT); \
	echo "$(COST_BENCH) at $$1, $$2 V, $$3 C"; \
	$(SIGNOFF) sim signoff/aurt.toml $(COST_BENCH) --corner $$1 --at vdd=$$2 --at temp=$$3 --samples 0 -j 1 \
	    --out build/records/cost/run > build/records/cost/run.log 2>&1
	$(PYTHON) scripts/solver_counts.py build/records/cost/run/spec/$(COST_BENCH)/*/run.log
