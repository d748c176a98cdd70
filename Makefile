# ============================================================================
# Makefile    Build and test targets of the DURAS slice
# ============================================================================

PYTHON ?= python3

.PHONY: all cosim stimuli test signoff clean

all: cosim stimuli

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

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/duras.toml

clean:
	rm -rf build
