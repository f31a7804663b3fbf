SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := vtc_core vtc_tail vtc_bias vtc_bank vtc_buf vtc_decap vtc_coil
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists band test signoff check tailnoise-sweep pushing-step clean

all: netlists

netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

band: netlists
	signoff sim signoff/veltankclock.toml band --corner tt
	@cat build/signoff/veltankclock/spec/table.md

test:
	tclsh tests/all.tcl

signoff: netlists
	signoff run signoff/veltankclock.toml

# Sign-off first, so the test summary is the last line; a failed sign-off
# still lets the tests run and then fails the target.
check: netlists
	@signoff run signoff/veltankclock.toml | tee build/check-signoff.log; \
	verdict=$$(tail -n 1 build/check-signoff.log); \
	set -o pipefail; tclsh tests/all.tcl | tee build/check-tests.log; tests=$$?; \
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) exit 1;; esac; \
	exit $$tests

tailnoise-sweep: netlists
	signoff sim signoff/veltankclock.toml tailnoise_sweep --corner tt

# Pushing at typical with the sign-off step and with half of it
pushing-step: netlists
	signoff sim signoff/veltankclock.toml pushing --corner tt --out build/pushing-2ps
	signoff sim signoff/veltankclock.toml pushing --corner tt --at tstep=1p --out build/pushing-1ps

clean:
	rm -rf build spec
