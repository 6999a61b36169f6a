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
bright pixel never reads lower than a dim one. The RCM is drawn in Magic as
a block of the pixel tile, and every pixel bench simulates its extracted
layout.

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

The comparator, mode_decode and reset_chain are simulated from their
schematics with estimated wire loads, and the RCM from its extracted layout
(capacitance only) in every pixel bench. Every figure below was made by the
CI run of commit af7b9fe on 2026-12-24 (`bash .ci/run` on a clean clone with
an empty HOME and the shared folder beside it, 49.3 minutes of wall time and
322 CPU-minutes, exit 0), whose reports are build/signoff/toktally and
build/signoff/rcm. Its verdicts were SIGNOFF PASS toktally (52 of 52 rows,
4 of 4 planted faults), SIGNOFF PASS rcm, and SIGNOFF OPEN comparator and SIGNOFF OPEN
pixel, whose blocks are not drawn yet and stand in signoff/pending with the
project's other open items. The run's cost misses the project's aim of 240
CPU-minutes and 30 minutes on 8 cores; the CI time record gives each
bench's share and the reasons, and the item stands in signoff/pending.

The following table gives the worst value of each row of the specification
over the corners it runs at (typ, slow, fast, sf and fs unless a corner is
named).

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Function, readout minus spikes | 0 counts | 0 | every corner | extracted RCM |
| Function, spikes in the window | at least 8 | 13 | fs | extracted RCM |
| Memory, bits wrong over four words | 0 bits | 0 | every corner | extracted RCM |
| Carry 0x7F, miscount | 0 counts | 0 | every corner | extracted RCM |
| Carry 0x7F, firing rate | at least 5 MHz | 7.13 MHz | fs | extracted RCM |
| Carry 0xFF, miscount | 0 counts | 0 | every corner | extracted RCM |
| Carry 0xFF, firing rate | at least 5 MHz | 7.13 MHz | fs | extracted RCM |
| Dead time at 5 MHz | at most 100 ns | 21.1 ns | slow | extracted RCM |
| Mismatch, miscounts and misreads, 60 samples | 0 counts | 0 | slow | extracted RCM |
| Mismatch, lowest firing rate of 60 samples | at least 1 MHz | 1.178 MHz | slow | extracted RCM |
| Comparator offset sigma, 60 samples | at most 6 mV | 4.06 mV | fs | schematic |
| Power at 1.17 MHz firing | at most 8 uW | 3.92 uW | typ | extracted RCM |
| Power-down current, larger of 0x00 and 0xFE stored | at most 50 nA | 34.4 nA | fast | extracted RCM |
| Retention of 0x00 and 0xFE after 100 us of power-down | 0 bits | 0 | fast | extracted RCM |
| Wake-up with 20 mV of overdrive | at most 500 ns | 82.3 ns | slow | extracted RCM |
| Count after wake-up | 0 counts | 0 | slow | extracted RCM |
| Reset switch off current (stretch) | at most 10 pA | 1.56 pA | fast | reset chain alone |
| RCM alone, 0x7C and 0xFC counted through both carries | 0 counts | 0 | every corner | extracted RCM |
| Linearity, 300 pA to 5 nA | at most 3% | 2.03% | slow | model |
| Model against transistors, period at 1 nA | at most 3% | 0.115% | fs | model against extracted RCM |
| Sequencer testbench around the model, failed checks | 0 checks | 0 | once | RTL and model |
| Sequencer outputs unknown after reset | 0 outputs | 0 | once | RTL |
| Sequencer flow, routing and DRC markers | 0 markers | 0 | once | routed layout |
| Sequencer flow, derate early and late | at least 5% | 5% | once | flow's SDC |
| Sequencer flow, setup and hold slack at slow | at least 0 ns | 14.11 and 0.305 ns | slow Liberty | routed layout |
| Sequencer flow, setup and hold slack at fast | at least 0 ns | 15.10 and 0.112 ns | fast Liberty | routed layout |

The project's own rows are given in the following table.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Dead time at the 5 nA slope | at most 45 ns | 37.1 ns | fs | extracted RCM |
| Reset width | at least 5 ns | 7.39 ns | typ | extracted RCM |
| Node at the wake-up release, from VREF - 20 mV | at most 2 mV | 0.65 mV | slow | extracted RCM |
| Wake with the node 5 and 20 mV above VREF, count change | 0 counts | 0 | slow, fast | extracted RCM |
| Wake with the node 0.3 V below VREF, count error | 0 counts | 0 | slow, fast | extracted RCM |
| Wake 0.3 V below VREF, period after the spike against the next | at most 10% | 6.88% | fast | extracted RCM |
| Node's change over 50 ns after gr rises in the dark | at most 10 mV | 5.17 mV | fast | extracted RCM |
| gr rising to the reset's release of the node | at most 40 ns | 18.96 ns | fs | extracted RCM |
| 0xFF carry with saturate high, readout minus 0xFF | 0 counts | 0 | slow, fast | extracted RCM |
| saturate toggling across spikes at 0xFF, readout error | 0 counts | 0 | slow, fast | extracted RCM |
| RCM alone, 0xFC and eight spikes with saturate high, minus 0xFF | 0 counts | 0 | every corner | extracted RCM |
| Mode race: count error, change, runts | 0, 0 to 1, 0 | 0, 0 to 1, 0 | slow, fast | extracted RCM |
| Mode race at the mutex's decision point (-2.480 ns) | 0 runts | 0 | slow | extracted RCM |
| Power-down during a spike: count error, change, wide spikes | 0, 0 to 1, 0 | 0, 1, 0 | slow, fast | extracted RCM |
| Power-down during a spike: run, hold, node from VC | 10%, 90%, 5 mV | 0.0002%, 100%, 1.01 mV | slow, fast | extracted RCM |
| Power-down during a spike: second window error, count | 0, at least 1 | 0, 3 | slow, fast | extracted RCM |

The figures without a row are given in the following table, per corner.

| Figure | typ | slow | fast | sf | fs |
|---|---|---|---|---|---|
| Dead time at 1 nA, ns | 56.9 | 54.0 | 64.8 | 50.6 | 63.6 |
| Dead time at 300 pA, ns | 102.0 | 86.3 | 107.8 | 87.6 | 100.1 |
| Charge per spike, VC to VREF, fC | 8.75 | 8.73 | 8.98 | 8.56 | 10.02 |
| Reset held after gr rises, ns | 13.6 | 17.2 | 12.9 | 14.3 | 19.0 |
| B's largest excursion when phase_a rises, pixel, % of vdd | 6.6 | 6.6 | 6.5 | 6.0 | 6.7 |
| B's largest excursion, RCM alone with 5 ns spikes, % of vdd | 6.2 | 14.5 | 6.3 | 5.6 | 7.0 |
| A's largest drift while it floats, RCM alone, % of vdd | 4.9 | 2.4 | 6.2 | 5.0 | 3.4 |

Power-down current at fast is 31.0 nA with 0x00 stored and 34.4 nA with
0xFE, the two words that bound it (datasheet, section 6, gives each
slice's share by its bit and carry in), against a design target of 30 nA
that is not met. With 0xFF stored, in the CI run of commit 654b3dc, the
RCM took 21.9 of 33.3 nA, the mode decoder 6.4, the reset chain 3.0, the
comparator 1.6 and vc 0.5 (a copy of that run's powerdown deck with the
pixel's supply split by block, not kept). The node's net leakage (reset switch,
comparator gate and junctions, less the photodiode's own) is +1.71 pA at
fast, charging the node. The drawn RCM measures 37.09 by 37.24 um
(1,381 um2, aspect 1.00), passes DRC and LVS, and carries 735 fF of
extracted wiring (rcm.area_um2 and rcm.wiring_fF of the same run). The
crossings of the ranges are recorded in the corner crossing record; they
were not rerun on this circuit. The datasheet (doc/datasheet.rst) gives the
ports, modes, timing and every figure with its netlist, the model record
(doc/model.rst) the model's parameters at each corner of an earlier run.
The release runs (`signoff run --release`) were not made on this commit.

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
