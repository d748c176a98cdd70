# ============================================================================
# Makefile    Build and test targets of the DURAS slice
# ============================================================================

PYTHON ?= python3

.PHONY: all cosim stimuli layout test signoff contribution crossings stretch_corners clean

all: cosim stimuli layout

# ----------------------------------------------------------------------------
# Calibration logic for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its library after the first .v argument, and these are .sv
# files, so it writes build/cosim/.so, which is then renamed.
cosim: build/cosim/duras_cal.so

build/cosim/duras_cal.so: rtl/duras_cal.sv rtl/duras_cal_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/duras_cal.sv ../../rtl/duras_cal_cosim.sv > vlnggen.log 2>&1
	test -f build/cosim/.so
	mv build/cosim/.so $@

# ----------------------------------------------------------------------------
# Data records of the lock benches
# ----------------------------------------------------------------------------
stimuli: build/stimuli/lock.spice

build/stimuli/lock.spice: duras/stimuli.py duras/prbs.py
	$(PYTHON) -m duras.stimuli build/stimuli

# ----------------------------------------------------------------------------
# Layout of the drawn blocks and the core
# ----------------------------------------------------------------------------
MAGIC  = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS = duras_preamp duras_latch duras_srlatch duras_detector

layout: $(BLOCKS:%=build/layout/%.gds) build/layout/duras_core.gds

build/layout/duras_core.gds: $(BLOCKS:%=build/layout/%.gds) layout/extblock.py
build/layout/duras_preamp.gds: layout/extblock.py
build/layout/duras_latch.gds build/layout/duras_srlatch.gds: layout/geometry.tcl

build/layout/%.gds: layout/%.tcl
	$(MAGIC) $< > build/$*.layout.log 2>&1 || { tail -20 build/$*.layout.log; exit 1; }
	test -f $@

# ----------------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------------
# Mismatch contributions on the schematic at typical, written to doc/
contribution: all
	rm -rf build/contribution
	signoff sim signoff/duras.toml clk2q --corner tt --schematic --out build/contribution
	$(PYTHON) -m duras.contribution build/contribution doc/contribution.rst --jobs 4

# Shortest block benches at the crossings of the ranges, and the capture
# margins on the extracted core
CROSSINGS = slow_hot fast_cold slow_passives_fast fast_passives_slow
# Every run is made, then the target fails if any of them did.
crossings: all
	mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSINGS); do for bench in startup trim preamp latch detector clk2q; do \
	  signoff sim benches/crossings/crossings.toml $$bench --corner $$corner --schematic \
	    --out build/crossings/$$bench/$$corner > build/crossings/$$bench.$$corner.log 2>&1 \
	    || { echo "failed: $$bench at $$corner, see build/crossings/$$bench.$$corner.log"; status=1; }; \
	done; \
	signoff sim benches/crossings/capture.toml capture --corner $$corner \
	  --out build/crossings/capture/$$corner > build/crossings/capture.$$corner.log 2>&1 \
	  || { echo "failed: capture at $$corner, see build/crossings/capture.$$corner.log"; status=1; }; \
	done; \
	exit $$status

# The stretch benches at slow and fast, which CI leaves out for its time:
# errors at 1 Gb/s and analog power on the extracted core. The four runs go
# side by side, each into a folder of its own.
STRETCH_BENCHES = lock_1g power
stretch_corners: all
	mkdir -p build/stretch_corners
	status=0; pids=""; \
	for corner in slow fast; do for bench in $(STRETCH_BENCHES); do \
	  signoff sim signoff/duras.toml $$bench --corner $$corner \
	    --out build/stretch_corners/$$bench/$$corner > build/stretch_corners/$$bench.$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in slow fast; do for bench in $(STRETCH_BENCHES); do \
	  echo "=== $$bench at $$corner"; tail -4 build/stretch_corners/$$bench.$$corner.log; \
	done; done; \
	exit $$status

# ----------------------------------------------------------------------------
# Synthesis and static timing of the calibration logic
# ----------------------------------------------------------------------------
# Reports go to build/timing, one a Liberty corner.
.PHONY: timing
TIMING_CORNERS = slow_1p08V_125C fast_1p32V_m40C

timing:
	mkdir -p build/timing
	TMPDIR=/tmp yosys -q -l build/timing/synth.log -c flow/synth.tcl > /dev/null
	for corner in $(TIMING_CORNERS); do \
	  CORNER=$$corner sta -no_splash -exit flow/timing.tcl > build/timing/$$corner.rpt 2>&1 || exit 1; \
	  tail -6 build/timing/$$corner.rpt; \
	done

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/duras.toml

clean:
	rm -rf build
