# -----------------------------------------------------------------------------
# Makefile : netlists, sign-off and sweeps of the toktally pixel
# -----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST  := build/netlist
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists function-typ unit signoff test mode-race pd-race-long crossings \
        pixel-linearity logic flow comparator-picture plot-tools carry-plot rate-plot clean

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

# layouts
# Magic exits 0 after a script error, so the GDS is removed first and must
# exist afterwards. The tile reads the blocks' GDS and logs, and writes its
# LEF and the two by two array beside its GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT  := build/layout
BLOCKS  := rcm comparator reset_chain mode_decode

.PHONY: layout layout-picture

layout: $(LAYOUT)/toktally_pixel.gds

$(LAYOUT)/toktally_pixel.gds: $(addprefix $(LAYOUT)/,$(addsuffix .gds,$(BLOCKS)))

$(LAYOUT)/%.gds: layout/%.tcl layout/rows.tcl
	@mkdir -p $(LAYOUT)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAYOUT)/$*.log 2>&1 < /dev/null
	@test -s $@ && ! grep -q '^Error' $(LAYOUT)/$*.log || { tail -5 $(LAYOUT)/$*.log; exit 1; }

# pictures of the layouts for the documents, outside CI
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PAIR_BOX := 0,2.5,9.2,5.3

layout-picture: layout
	klayout -zz -r layout/picture.py -rd gds=$(LAYOUT)/rcm.gds -rd lyp=$(LYP) -rd png=doc/rcm_layout.png
	klayout -zz -r layout/picture.py -rd gds=$(LAYOUT)/toktally_pixel.gds -rd lyp=$(LYP) -rd png=doc/tile_layout.png
	klayout -zz -r layout/picture.py -rd gds=$(LAYOUT)/comparator.gds -rd lyp=$(LYP) -rd box=$(PAIR_BOX) \
	    -rd png=doc/comparator_pair.png

# main job: the whole pixel counting at typical
function-typ: netlists layout
	signoff sim signoff/toktally.toml function --corner typ

# sequencer's testbench and reset test in Icarus, and its flow
logic:
	bash benches/logic_bench.sh sequencer
	bash benches/logic_bench.sh reset

flow:
	bash flow/run_flow.sh

# measurement code against known answers
unit:
	python3 -m unittest -v tests.test_measure tests.test_widest tests.test_race_bisect \
	    tests.test_excursion_edges tests.test_drift_edges tests.test_model

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: netlists layout
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config; \
	done

test: unit signoff

# full mode race sweep and bisection to the mutex's decision point, outside
# CI, one sweep per corner and edge (make -j4 mode-race runs them together);
# build/mode_race/decisions_*.txt are recorded in doc/mode_race.rst
MODE_RACE_EDGES_NS := -40 -30 -20 -10 -5 0 2 5 10
MODE_RACE_SWEEPS   := slow_0 slow_1 fast_0 fast_1
mode-race: $(addprefix build/mode_race/decisions_,$(addsuffix .txt,$(MODE_RACE_SWEEPS)))

build/mode_race/decisions_%.txt: netlists layout
	@mkdir -p build/mode_race
	python3 benches/race_bisect.py --corners $(word 1,$(subst _, ,$*)) \
	    --which $(word 2,$(subst _, ,$*)) --edges-ns $(MODE_RACE_EDGES_NS) \
	    --tolerance-ps 10 --jobs 1 --runs build/work/race/bisect_$* --record $@

# power-down during a spike, read out after 100 us, outside CI; the quiet
# power-down runs at a 50 ns maximum step
PD_RACE_EDGES := -1e-9,3e-9
pd-race-long: netlists layout
	@mkdir -p build/pd_race_long
	signoff sim signoff/toktally.toml pd_race --corner slow,fast -j 2 \
	    --at edge=$(PD_RACE_EDGES) --at hold_time=100e-6 --at step_max=50e-9 \
	    --out build/work/race/pd_race_long > build/pd_race_long/results.txt \
	    || { cat build/pd_race_long/results.txt; exit 1; }
	cat build/pd_race_long/results.txt

# each block's shortest bench at the crossings of the ranges, outside CI;
# results go to the corner crossing record, misses included, so a missed row
# does not stop the other runs
CROSSING_CORNERS := slow,ss_hot_low,ff_cold_low,ff_hot_low,ff_cold_high,fast,ff_passives_wcs,ss_passives_bcs
CROSSING_BENCHES := offset deadtime leakage wake powerdown carry_7f
crossings: netlists layout
	@mkdir -p build/crossings
	-signoff sim sweeps/pixel.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    -j 4 --out build/crossings/pixel > build/crossings/pixel.txt
	-signoff sim sweeps/rcm.toml rcm --corner $(CROSSING_CORNERS) \
	    -j 4 --out build/crossings/rcm > build/crossings/rcm.txt
	cat build/crossings/pixel.txt build/crossings/rcm.txt

# transistor pixel at the 13 linearity currents at typ beside the model,
# outside CI; recorded in the model record
pixel-linearity: netlists layout
	@mkdir -p build/linearity
	signoff sim signoff/toktally.toml model --corner typ --out build/linearity/model
	python3 benches/pixel_rates.py build/linearity/model/spec/model/typ \
	    --out build/linearity/pixel --jobs 4 | tee build/linearity/results.txt

# picture of the comparator schematic for the documents, outside CI; the
# kit's xschemrc follows $PDK, so it is pinned to the IHP kit here
comparator-picture: xschem/comparator.sch
	@mkdir -p $(HOME)/.xschem
	command -v xvfb-run > /dev/null || { apt-get update && apt-get install -y xvfb; }
	rm -f doc/comparator_schematic.png
	PDK=ihp-sg13g2 xvfb-run -a xschem -q --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set dark_colorscheme 0' \
	    --command 'xschem print png $(abspath doc/comparator_schematic.png) 3300 1000 -1040 -640 2860 540' \
	    $< < /dev/null
	@test -s doc/comparator_schematic.png

# plots for the documents, outside CI; matplotlib comes from Debian and runs
# under the system interpreter
PLOT_PYTHON := /usr/bin/python3
CARRY_RUN   := build/plots/carry/spec/carry_7f/slow
CARRY_WAVES := build/plots/carry_waves
CARRY_NODES := v(sense) v(vref) v(vdd) v(xdut.spike) \
               $(foreach bit,0 1 2 3 4 5 6 7,v(xdut.xrcm_xslice$(bit)_b))

plot-tools:
	$(PLOT_PYTHON) -c 'import matplotlib' 2> /dev/null || \
	    { apt-get update && apt-get install -y python3-matplotlib; }

# the slow carry run, then its deck again with the waves written out
carry-plot: netlists layout plot-tools
	rm -rf build/plots/carry $(CARRY_WAVES)
	signoff sim signoff/toktally.toml carry_7f --corner slow --out build/plots/carry
	mkdir -p $(CARRY_WAVES)
	cp $(CARRY_RUN)/cells.spice build/plots/carry/spice/.spiceinit $(CARRY_WAVES)/
	awk '/^\.endc/ { print "set wr_singlescale"; print "set wr_vecnames"; \
	    print "wrdata carry_7f.txt $(CARRY_NODES)" } { print }' $(CARRY_RUN)/run.sp > $(CARRY_WAVES)/run.sp
	cd $(CARRY_WAVES) && ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	$(PLOT_PYTHON) doc/plots/plot_carry.py $(CARRY_WAVES)/carry_7f.txt --out doc/carry_7f_slow.png

# rate against photocurrent at every corner from the model bench of a whole
# run (MODEL_RUN=<out>/spec/model for a signoff sim run)
MODEL_RUN ?= build/signoff/toktally/spec/model
rate-plot: plot-tools
	$(PLOT_PYTHON) doc/plots/plot_rates.py $(MODEL_RUN) --out doc/rate_vs_current.png

clean:
	rm -rf build
