# toktally

toktally is a hard macro for a digital-pixel image sensor on IHP SG13G2. It
is one self-resetting spiking pixel whose 8-bit count lives in a
reconfigurable counter memory (RCM): a ripple XOR incrementer with static
cells B0 to B7 and dynamic cells A0 to A7, in place of flip-flops. Every
device is a 1.2 V sg13_lv MOS.

Photocurrent discharges the sense node from VC = 0.95 V. When the node falls
to VREF = 0.65 V the comparator fires, the reset chain latches the decision
and turns the reset PMOS on at once, and the same pulse (the spike) makes
the RCM write A + 1 into B. Two starved stages time the spike (5.2 to 12 ns
over the corners and their crossings, in the corner crossing record),
and the spike quenches the comparator to its not-firing state, so that a
spike always ends at its own width even when the array's bias line has been
grounded by a power-down. A then follows B again through B's read buffer.
B0 to B7 are read and written through pass gates on eight columns. With
saturate high a spike that finds the count at 0xFF leaves it there, so a
bright pixel never reads lower than a dim one. The whole pixel is drawn in
Magic as one tile of 58.80 by 42.37 um (2,491 um2) that an array steps,
with its columns, row lines and rails running from edge to edge, and every
pixel bench simulates the extracted tile.

When the comparator's tail turns on, its input pair draws channel charge
from the sense node. At a window's start the reset holds the node until the
tail has settled, so vc supplies that charge, and where the node must stay
free (a wake-up from power-down with the window open) a small NMOS on sense
switched by run gives the charge back.

```
 light -> [photodiode] -> sense --+--> [comparator] -- fire_raw --> [mode_decode] -- fire --> [reset_chain] -- spike --> [rcm]
                                  ^        ^    ^                      ^     |  run, hold        |                  |
               vc -- reset PMOS --+      vref  vbn         gr, power_down    +-------------------+           bit0..bit7
```

## 1 Results

Every pixel bench simulates the whole pixel extracted from its drawn tile
(capacitance only); the comparator's offset row takes the comparator
extracted alone, the leakage row the reset chain alone and the RCM's rows
the RCM alone. Every figure below was made by the CI run of commit b4415aa
on 2026-12-24 (`bash .ci/run` on a clean clone with an empty HOME and the
shared folder beside it, 92.0 minutes of wall time and 542 CPU-minutes),
whose reports are build/signoff/NAME for each configuration, except the
leakage figure, which is noted in its row. Its verdicts were SIGNOFF PASS
comparator, pixel and rcm, and SIGNOFF FAIL toktally: 51 of 52 rows met,
with wake_above missed, and 3 of 5 planted faults caught. The miss, the
fault that it hides (charge_return) and quench_half, which the redrawn
comparator no longer lets any row see, stand in signoff/pending; the
clean-clone CI run of commit f9aa816 on 2026-12-25 ended in SIGNOFF OPEN
toktally with those misses and exit 0 (87.9 minutes, 490 CPU-minutes).
Both runs' cost misses the project's aim of 240 CPU-minutes and 30 minutes on 8 cores; the
CI time record gives each bench's share, and the item stands in
signoff/pending.

The following table gives the worst value of each row of the specification
over the corners it runs at (typ, slow, fast, sf and fs unless a corner is
named).

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Function, readout minus spikes | 0 counts | 0 | every corner | extracted tile |
| Function, spikes in the window | at least 8 | 12 | fs | extracted tile |
| Memory, bits wrong over four words | 0 bits | 0 | every corner | extracted tile |
| Carry 0x7F, miscount | 0 counts | 0 | every corner | extracted tile |
| Carry 0x7F, firing rate | at least 5 MHz | 6.46 MHz | fs | extracted tile |
| Carry 0xFF, miscount | 0 counts | 0 | every corner | extracted tile |
| Carry 0xFF, firing rate | at least 5 MHz | 6.46 MHz | fs | extracted tile |
| Dead time at 5 MHz | at most 100 ns | 24.4 ns | slow | extracted tile |
| Mismatch, miscounts and misreads, 60 samples | 0 counts | 0 | slow | extracted tile |
| Mismatch, lowest firing rate of 60 samples | at least 1 MHz | 1.091 MHz | slow | extracted tile |
| Comparator offset sigma, 60 samples | at most 6 mV | 4.34 mV | fast | extracted comparator |
| Power at 1.08 MHz firing | at most 8 uW | 5.36 uW | typ | extracted tile |
| Power-down current, larger of 0x00 and 0xFE stored | at most 50 nA | 34.2 nA | fast | extracted tile |
| Retention of 0x00 and 0xFE after 100 us of power-down | 0 bits | 0 | fast | extracted tile |
| Wake-up with 20 mV of overdrive | at most 500 ns | 83.1 ns | slow | extracted tile |
| Count after wake-up | 0 counts | 0 | slow | extracted tile |
| Reset switch off current (stretch) | at most 10 pA | 1.42 pA (not measured in the CI run, whose configuration did not list the reset chain alone; from `signoff sim signoff/toktally.toml leakage --corner fast` on the next commit) | fast | extracted reset chain alone |
| RCM alone, 0x7C and 0xFC counted through both carries | 0 counts | 0 | every corner | extracted RCM |
| Linearity, 300 pA to 5 nA | at most 3% | 2.09% | slow | model |
| Model against transistors, period at 1 nA | at most 3% | 0.162% | fs | model against extracted tile |
| Tile, 0x7C and 0xFC counted through both carries and read out | 0 counts | 0 | every corner | extracted tile |
| Sequencer testbench around the model, failed checks | 0 checks | 0 | once | RTL and model |
| Sequencer outputs unknown after reset | 0 outputs | 0 | once | RTL |
| Sequencer flow, routing and DRC markers | 0 markers | 0 | once | routed layout |
| Sequencer flow, derate early and late | at least 5% | 5% | once | flow's SDC |
| Sequencer flow, setup and hold slack at slow | at least 0 ns | 14.11 and 0.305 ns | slow Liberty | routed layout |
| Sequencer flow, setup and hold slack at fast | at least 0 ns | 15.10 and 0.112 ns | fast Liberty | routed layout |

The project's own rows are given in the following table.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Dead time at the 5 nA slope | at most 45 ns | 39.6 ns | fs | extracted tile |
| Reset width | at least 5 ns | 9.26 ns | fast | extracted tile |
| Node at the wake-up release, from VREF - 20 mV | at most 2 mV | 1.26 mV | slow | extracted tile |
| Wake with the node 5 and 20 mV above VREF, count change | 0 counts | 1 (missed at slow 5 mV and fast 5 and 20 mV, in signoff/pending) | slow, fast | extracted tile |
| Wake with the node 0.3 V below VREF, count error | 0 counts | 0 | slow, fast | extracted tile |
| Wake 0.3 V below VREF, period after the spike against the next | at most 10% | 7.80% | fast | extracted tile |
| Node's change over 50 ns after gr rises in the dark | at most 10 mV | 4.76 mV | typ | extracted tile |
| gr rising to the reset's release of the node | at most 40 ns | 22.99 ns | fs | extracted tile |
| 0xFF carry with saturate high, readout minus 0xFF | 0 counts | 0 | slow, fast | extracted tile |
| saturate toggling across spikes at 0xFF, readout error | 0 counts | 0 | slow, fast | extracted tile |
| RCM alone, 0xFC and eight spikes with saturate high, minus 0xFF | 0 counts | 0 | every corner | extracted RCM |
| Mode race: count error, change, runts | 0, 0 to 1, 0 | 0, 0 to 1, 0 | slow, fast | extracted tile |
| Mode race at the mutex's decision point (-5.408 ns) | 0 runts | 0 | slow | extracted tile |
| Power-down during a spike: count error, change, wide spikes | 0, 0 to 1, 0 | 0, 1, 0 | slow, fast | extracted tile |
| Power-down during a spike: run, hold, node from VC | 10%, 90%, 5 mV | 0.0002%, 100%, 1.01 mV | slow, fast | extracted tile |
| Four tiles on one set of columns, bits wrong | 0 bits | 0 | slow, fast | four extracted tiles |
| Four tiles on one set of columns, read settling | at most 50 ns | 24.5 ns | slow | four extracted tiles |
| Power-down during a spike: second window error, count | 0, at least 1 | 0, 3 | slow, fast | extracted tile |

The figures without a row are given in the following table, per corner.

| Figure | typ | slow | fast | sf | fs |
|---|---|---|---|---|---|
| Dead time at 1 nA, ns | 57.9 | 57.8 | 64.6 | 52.8 | 65.6 |
| Dead time at 300 pA, ns | 104.1 | 90.8 | 108.3 | 91.0 | 101.8 |
| Charge per spike, VC to VREF, fC | 9.45 | 9.50 | 9.69 | 9.25 | 11.01 |
| Reset held after gr rises, ns | 16.5 | 21.6 | 15.2 | 17.5 | 23.0 |
| B's largest excursion when phase_a rises, pixel, % of vdd | 6.6 | 6.5 | 6.5 | 6.0 | 6.7 |
| B's largest excursion, RCM alone with 5 ns spikes, % of vdd | 6.2 | 14.5 | 6.3 | 5.6 | 7.0 |
| A's largest drift while it floats, RCM alone, % of vdd | 4.9 | 2.4 | 6.2 | 5.0 | 3.4 |

Power-down current at fast is 30.9 nA with 0x00 stored and 34.2 nA with
0xFE, the two words that bound it, against a design target of 30 nA that is
not met. With 0xFF stored, in the CI run of commit 654b3dc, the RCM took
21.9 of 33.3 nA, the mode decoder 6.4, the reset chain 3.0, the comparator
1.6 and vc 0.5 (a copy of that run's powerdown deck with the pixel's supply
split by block, not kept). The node's net leakage (reset switch,
comparator gate and junctions, less the photodiode's own) is +0.48 pA at
fast, charging the node (the leakage run named in the table). The tile
measures 58.80 by 42.37 um (2,491.4 um2, aspect 1.39) with 673
transistors, passes DRC, LVS and the LEF check, and carries 1,041.6 fF of
extracted wiring; a two by two array of tiles passes DRC and LVS. The drawn
comparator measures 200.9 um2 with 35.5 fF of wiring, and the RCM 1,381.2
um2 with 735.2 fF (the area and wiring figures of the same run). The
extracted sense node carries 3.98 fF of wiring, against the schematic's
former estimate of 1.5 fF (`signoff extract` of the tile on the tree of commit
5f8a6ca). The crossings of the ranges are recorded in the
corner crossing record; they were not rerun on this circuit. The datasheet
(doc/datasheet.rst) gives the ports, modes, timing, the tile's pin plan and
every figure with its netlist, the model record (doc/model.rst) the
model's parameters at each corner of an earlier run. The release runs
(`signoff run --release`) were not made on this commit.

## 2 Getting started

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make,
Python 3, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`, the sign-off
command of this machine. The plot targets install Debian's
python3-matplotlib and xvfb. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

Main job, the whole pixel counting a photocurrent step at typical (prints
the readout error, the spike count and the dead time):

    make function-typ

All tests, as CI runs them (netlists, the layouts, measurement tests, and
`signoff run` whole on each configuration in signoff/, then the pending
list):

    bash .ci/run

## 3 Layout of the repository

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: comparator, reset_chain, mode_decode, rcm_driver, rcm_slice |
| spice/ | hand-written levels above them: rcm, toktally_pixel, and toktally_array (two by two tiles, for the abutment check) |
| layout/ | one Magic script per drawn block (comparator, reset_chain, mode_decode, rcm), their shared rows and primitives (rows.tcl), the tile's script (toktally_pixel.tcl), and the picture script |
| model/ | the real-number SystemVerilog model of the pixel and its rate testbench |
| rtl/ | the frame sequencer |
| flow/ | the sequencer's script through the stock OpenROAD flow, its SDC and settings |
| benches/ | one ngspice deck per row, the model bench and its block decks (model/), the sequencer's testbenches, the shared fixture and measurement scripts |
| signoff/ | the locked limits, the four configurations (toktally, the pixel's rows on the extracted tile; rcm, the counter memory alone; comparator, the comparator alone; pixel, the tile's DRC, LVS, LEF, its counting row and the column) and the pending list |
| sweeps/ | the corners at the crossings of the ranges, outside CI |
| tests/ | measurement and model tests (cases/) and planted faults (faults/) |
| doc/ | datasheet, model record, design review, failures, CI time, mode race and corner crossing records, pictures and their plot scripts (plots/) |

The longer runs are make targets outside CI, and their results, misses
included, are recorded in doc/. They are given in the following table.

| Target | Runs | Record |
|---|---|---|
| `make layout` | every block's layout, the tile, its LEF and the two by two array into build/layout/ (CI runs it too) | |
| `make layout-picture` | doc/rcm_layout.png, doc/tile_layout.png and doc/comparator_pair.png | |
| `make -j4 mode-race` | gr and power_down edges bisected to the mutex's decision point | mode race record, section 2 |
| `make pd-race-long` | power-down during a spike, read out after 100 us | mode race record, section 3 |
| `make crossings` | each block's shortest bench at the crossings of the ranges | corner crossing record |
| `make pixel-linearity` | the transistor pixel at the 13 linearity currents at typ beside the model | model record, section 4 |
| `make logic` | the sequencer's testbench and reset test in Icarus (CI runs them too) | |
| `make flow` | the sequencer through the stock OpenROAD flow (CI runs it too) | |
| `make comparator-picture` | doc/comparator_schematic.png | |
| `make carry-plot` | doc/carry_7f_slow.png, the pixel counting through 0x7F at slow | |
| `make rate-plot` | doc/rate_vs_current.png, from the model bench of a whole run | model record, section 2 |
