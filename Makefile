# treeclock build and checks

SHELL := /bin/bash
ROOT := $(abspath .)
CONFIG := signoff/treeclock.toml
CORNERS := tt ss ff

.PHONY: all loop loop-full entry spur-samples ring blocks test unit-test clean

all: cosim-lib model

include rtl/Makefile.inc
include model/Makefile.inc

# Closed transistor loop at the typical corner
# The run prints its progress, lists the rows that missed, and fails only when
# a simulation fails.
loop: all
	tclsh bench/watch.tcl $(CONFIG) loop tt

# Whole pull-in on transistors at the typical corner, both signs of phase error
loop-full: all
	signoff sim bench/blocks.toml loop_full --corner tt
	signoff sim bench/blocks.toml loop_full_opposite --corner tt

# Injection entry on transistors at every corner
entry: all
	tclsh bench/watch.tcl bench/blocks.toml entry tt,ss,ff

# Lock at ss with mismatch, outside CI
# Each sample's lock run starts at its own equilibrium, so its phase error
# there is that die's static offset, and its spur is read at it.
SPUR_SAMPLES := 4
spur-samples: all
	signoff sim -j $(SPUR_SAMPLES) --out build/spur_samples $(CONFIG) loop --corner ss --samples $(SPUR_SAMPLES)

# Ring bench at every corner
ring:
	for corner in $(CORNERS); do signoff sim $(CONFIG) ring --corner $$corner || exit 1; done

# Block testbenches at every corner, outside sign-off
BLOCK_BENCHES := bias dac outbuf div pfd_cp
blocks:
	for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  signoff sim bench/blocks.toml $$bench --corner $$corner || exit 1; done; done

# Unit tests of the measurement code
unit-test:
	tclsh tests/test_measure.tcl
	tclsh tests/test_watch.tcl
	tclsh tests/test_cycles.tcl
	tclsh tests/test_preset.tcl
	tclsh tests/test_logic_bench.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_pfd_cp.tcl
	"$$PYTHON_EXE" tests/test_jitter.py
	tclsh tests/test_spo.tcl
	tclsh tests/test_select.tcl
	tclsh tests/test_ref_level.tcl
	tclsh tests/test_skew.tcl

# Unit tests, logic tests and the whole sign-off run of both configurations
test: all unit-test logic-test cosim-check
	status=0; signoff run $(CONFIG) || status=1; \
	  signoff run signoff/tc_ring.toml || status=1; exit $$status

clean:
	rm -rf build
