# -----------------------------------------------------------------------------
# Makefile : netlists, sign-off and sweeps of the toktally pixel
# -----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST  := build/netlist
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists function-typ unit signoff test mode-race clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and runs that start together need the
# memory undo buffer or some exit without a netlist.
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(NETLIST)) -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "no netlist for $*"; rm -f $@; exit 1; }

# main job: the whole pixel counting at typical
function-typ: netlists
	signoff sim signoff/toktally.toml function --corner typ

# measurement code against known answers
unit:
	python3 -m unittest -v tests.test_measure

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: netlists
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config; \
	done

test: unit signoff

# full mode race sweep, outside CI; results go to doc/mode_race.rst
MODE_RACE_EDGES := -40e-9,-30e-9,-20e-9,-10e-9,-5e-9,0,2e-9,5e-9,10e-9
mode-race: netlists
	@for corner in slow fast; do for which in 0 1; do \
	    signoff sim signoff/toktally.toml mode_race --corner $$corner \
	        --at edge=$(MODE_RACE_EDGES) --at which=$$which; \
	done; done

clean:
	rm -rf build
