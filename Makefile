# treeclock build and checks

SHELL := /bin/bash
ROOT := $(abspath .)
CONFIG := signoff/treeclock.toml
CORNERS := tt ss ff

.PHONY: all loop ring blocks test unit-test signoff lock-copy clean

all: cosim-lib model

include rtl/Makefile.inc
include model/Makefile.inc

# Closed transistor loop at the typical corner
loop: all
	signoff sim $(CONFIG) loop --corner tt

# Ring bench at every corner
ring:
	for corner in $(CORNERS); do signoff sim $(CONFIG) ring --corner $$corner || exit 1; done

# Unit tests of the measurement code
unit-test:
	tclsh tests/test_measure.tcl

# Unit tests, logic tests and the whole sign-off run
test: all unit-test logic-test cosim-check
	signoff run $(CONFIG)

clean:
	rm -rf build
