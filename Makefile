SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := vtc_core vtc_tail vtc_bias vtc_enable vtc_bank vtc_buf vtc_decap vtc_coil
NETLISTS := $(CELLS:%=build/netlists/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
DRAWN := $(patsubst build/layout/%.gds,%,$(LAYOUTS))

.PHONY: all netlists layout rules merged band test signoff check crossings stops tailnoise-sweep pushing-step clean

all: netlists

netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# Each script writes its GDS and its own cells, named after it, into build/layout
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@ $(@D)/$*.mag $(@D)/$*_*.mag
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.magic.log 2>&1
	@test -s $@ || { tail -n 20 $(@D)/$*.magic.log; exit 1; }
	klayout -b -r layout/rppd_extblock.py -rd gds=$@

# The drawn core reads its three cells from their Magic files
build/layout/vtc_tank.gds: build/layout/vtc_core.gds build/layout/vtc_tail.gds build/layout/vtc_bank.gds

# Own measurement of LU.b and the wide-metal spacing rules
rules: layout
	tclsh tools/rules.tcl $(LAYOUTS)

# Drawn cells as signoff simulates them, with parallel fingers merged. Run before signoff run.
merged: layout netlists
	signoff extract -D core_netlist= -D tail_netlist= -D bank_netlist= -D tank_netlist= signoff/veltankclock_core.toml $(DRAWN)
	for cell in $(DRAWN); do \
		tclsh tools/merge_fingers.tcl build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

band: netlists
	signoff sim signoff/veltankclock.toml band --corner tt
	@cat build/signoff/veltankclock/spec/table.md

test:
	tclsh tests/all.tcl

signoff: netlists
	signoff run signoff/veltankclock.toml

# The drawn core's sign-off, our own rule check and the tests run one after
# the other beside the whole circuit's sign-off, whose runs leave cores idle
# near their end. That one starts first, because it empties its folder at the
# start and the core's planted fault copies the whole project and build. The
# logs print in order, so the test summary is the last line; a failed step
# still lets the rest run and then fails the target.
check: netlists merged
	@signoff run signoff/veltankclock.toml > build/check-signoff.log 2>&1 & whole=$$!; \
	signoff run signoff/veltankclock_core.toml > build/check-core.log 2>&1; \
	tclsh tools/rules.tcl $(LAYOUTS) > build/check-rules.log 2>&1; rules=$$?; \
	tclsh tests/all.tcl > build/check-tests.log 2>&1; tests=$$?; \
	wait $$whole; \
	cat build/check-signoff.log build/check-core.log build/check-rules.log build/check-tests.log; \
	for log in build/check-signoff.log build/check-core.log; do \
		case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) exit 1;; esac; \
	done; \
	[ $$rules -eq 0 ] || exit 1; \
	exit $$tests

# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI; the table in doc/design_notes.rst comes from this run
CROSSING_CORNERS := ff_low,ss_pbcs,ff_pwcs,tt_pbcs,tt_pwcs
CROSSING_BENCHES := pushing startup dutyloop decap_z

crossings: netlists
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings
	@cat build/crossings/spec/table.md

# A disable edge at eight phases of the clock, both ends of the band, at the
# three sign-off corners, outside CI
stops: netlists merged
	signoff sim signoff/stops.toml stop --corner tt,slow,fast --out build/stops
	@cat build/stops/spec/table.md

tailnoise-sweep: netlists
	signoff sim signoff/veltankclock.toml tailnoise_sweep --corner tt

# Pushing at typical with the sign-off step and with half of it
pushing-step: netlists
	signoff sim signoff/veltankclock.toml pushing --corner tt --out build/pushing-4ps
	signoff sim signoff/veltankclock.toml pushing --corner tt --at tstep=2p --out build/pushing-2ps

clean:
	rm -rf build spec
