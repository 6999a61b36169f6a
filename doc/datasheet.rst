=============================================================================
datasheet.rst : toktally pixel macro datasheet
=============================================================================

1 Description
=============

toktally is a hard macro for a digital-pixel image sensor on IHP SG13G2. It
is one self-resetting spiking pixel that turns photocurrent into an exact
8-bit count. The count is held in a reconfigurable counter memory (RCM), a
ripple XOR incrementer with eight static cells (B0 to B7) and eight dynamic
cells (A0 to A7), and not in flip-flops. Every device is a 1.2 V sg13_lv
MOS, and the pixel runs from a supply anywhere between 1.08 and 1.32 V with
fixed reset and threshold levels.

Photocurrent discharges the sense node from VC (0.95 V). When the node
falls to the comparator's trip level, which lay within 1.3 mV of VREF
(0.65 V) at every corner (section 6), the comparator fires, the reset chain latches the decision and
turns the reset PMOS on at once, and the same pulse (the spike) makes the
RCM write A + 1 into B. Two starved stages time the spike, and the spike
quenches the comparator to its not-firing state without bias, so a spike
always ends at its own width even when the array's bias line has been
grounded by a power-down. A then follows B again through B's read buffer.
The count is read and written on eight column lines through pass gates, so
a column of pixels can share them.

The firing period is

    T = C (VC - VTRIP) / (Iph - Ileak) + td(Iph)

where C (VC - VTRIP) is the charge that one period removes from the node,
Ileak is the node's net leakage (positive towards VC) and td is the dead
time from the trip to the release of the reset. The rate is close to
proportional to the photocurrent, and td bends it away from a straight
line. The count after a window is the number of spikes in it, modulo 256.

2 Block diagram
===============

The blocks and their main signals are shown below. Every block is drawn,
and the whole pixel is one tile (section 9), whose extracted layout every
pixel figure of section 6 simulates.

::

    light -> [photodiode] -> sense --+--> [comparator] -- fire_raw --> [mode_decode] -- fire --> [reset_chain] -- spike --> [rcm]
                                     ^        ^    ^                      ^     |  run, hold        |                  |
                  vc -- reset PMOS --+      vref  vbn         gr, power_down    +-------------------+           bit0..bit7

The sequencer of section 4.3 is synthesised logic for the array's
periphery. It drives gr, power_down, read, write and the column drivers of
a column of pixels.

3 Ports
=======

The pixel's ports are given in the following table.

============  =============  ==================================================
Port          Direction      Description
============  =============  ==================================================
vdd, vss      supply         1.08 to 1.32 V
vc            analog in      reset level, 0.95 V, fixed while vdd moves
vref          analog in      firing threshold, 0.65 V
vbn           analog in      comparator tail bias from the array's bias line
sense         analog         sense node, the photodiode connects here
gr            digital in     integration window, low holds the node at VC
power_down    digital in     turns the comparator off and keeps the count
read          digital in     drives B0 to B7 onto the column lines
write         digital in     writes the column lines into B and A
saturate      digital in     high: a spike that finds 0xFF leaves it there
bit0 to bit7  digital inout  column lines, shared by a column of pixels
============  =============  ==================================================

Every figure of section 6 was simulated with the following bench around
the pixel. vc is fed through 1 kOhm and vref and vbn through 10 kOhm of
rppd onto cap_cmim lines of 1 pF (vc, vref) and 2 pF (vbn). vbn comes from
20 uA into twenty kit NMOS diodes, each the size of one of the comparator's
three tail units, so the tail takes 3 uA. The generator is turned off and
grounded in power-down. The photodiode is a 20 fF
dantenna junction beside a current source. Each column line carries 150 fF
with a kit tri-state buffer for writes and a kit inverter as the next
stage, and the mode inputs come through kit buffers.

4 Modes and timing
==================

4.1 Modes
---------

The modes are given in the following table. read and write are used only
while gr is low, and never together.

================  ==========  ==  ====  =====  ============  ============  =======================
Mode              power_down  gr  read  write  Comparator    Sense node    Count
================  ==========  ==  ====  =====  ============  ============  =======================
Power-down        1           0   0     0      off, clamped  held at VC    kept
Idle              0           0   0     0      off, clamped  held at VC    kept
Integrate         0           1   0     0      on            free-running  one more per spike
Read              0           0   1     0      off           held at VC    B drives the column
Write (clear)     0           0   0     1      off           held at VC    B and A take the column
Power-down, open  1           1   0     0      off, clamped  free          kept
================  ==========  ==  ====  =====  ============  ============  =======================

A change of gr or power_down never cuts a spike short or stretches one. A
mutex decides between the change and a rising fire, so a spike either
completes at its full width or never starts, and every such count moves by
0 or 1. The count is random at power-up and has meaning only after a column
write.

In power-down with the window open (power_down and gr high) the node is
free and the comparator off. At wake-up a node below the trip level fires
once. A node just above it can also fire once: in the CI run of commit
b4415aa a node 5 mV above VREF fired one spike at slow, and nodes 5 and
20 mV above it at fast, although the node stayed 2.2 to 17.6 mV above
VREF. That spike is not the node crossing the trip level, its cause in the
comparator is not confirmed (design failure record, section 9), and the
miss stands in signoff/pending. MN21 is there to give back the charge that
the input pair draws from the node as its tail turns on (design review,
F12). The period after a wake-up spike runs up to 8% short (7.80% at fast)
while the bias line settles. The sequencer never uses this mode. The model
fires at wake-up only for a node below the trip level, so it does not have
the extra spike.

When gr rises the reset keeps the node at VC for 13 to 19 ns more, until
the comparator's tail current has settled, so that the pair's charge comes
from vc and not from the node (design review, F31). The window's first
period therefore starts at VC, like every other.

saturate selects the count's behaviour at 0xFF. Low, the count wraps
modulo 256, as every count row of the specification requires. High, a
spike that finds the count at 0xFF leaves it there, so a bright pixel never
reads lower than a dim one. The pixel latches saturate only while its
reset holds the node (gr and run low), so the level at the start of a
window holds until the window's last spike has completed.

4.2 Timing
----------

The timing that the array must give the pixel is given in the following
table. The wake-up time is the specification's limit. The guard covers the
dead time of a spike that the mutex granted just before gr fell.

===================================  ======  ======================================
Interval                             Least   Reason
===================================  ======  ======================================
power_down fall to gr rise           500 ns  bias line settling and wake-up
column word to write rise            50 ns   column line settling, 150 fF
write pulse                          80 ns   B written through the column
write fall to column released        30 ns   hold of the written word
gr fall to read, write, power_down   150 ns  a spike in flight completes
gr fall to a saturate change         150 ns  a spike in flight completes
read rise to column sampled          200 ns  column read settling, 150 fF
===================================  ======  ======================================

4.3 Sequencer
-------------

The sequencer (rtl/toktally_sequencer.sv) orders one frame per request:
power-down released, wake, a column write of 0 that clears the count, the
gr window, the guard, and readout, then power-down again. It resets into
power-down with the columns driven with word 0 and every other output low
but power_down. The columns carry word 0 whenever power_down is high, so a
stored one never charges a floating column. rst_n asserts at once and
is released through two flip-flops, so every state flip-flop leaves reset
on the same clock edge. frame_request must be synchronous to clk and is
ignored while busy is high. Every control output comes from a flip-flop.
Its ports are given in the following table.

================  =========  =====  ============================================================
Port              Direction  Width  Function
================  =========  =====  ============================================================
clk               in         1      clock
rst_n             in         1      asynchronous reset, active low
frame_request     in         1      starts a frame when idle
saturate_request  in         1      saturate level of the next frame, taken with the request
power_down        out        1      pixel power-down, high when idle and in reset
gr                out        1      integration window
read              out        1      pixel drives its count onto the column
write             out        1      count follows the column
saturate          out        1      pixel's saturate, held for the frame, 0 after reset
column_drive      out        1      enable of the column's tri-state drivers, high in power-down
column_word       out        8      word driven for the clear and in power-down, always 0
column_in         in         8      column as read, sampled on the edge that ends read
count             out        8      captured count, 0 after reset
count_valid       out        1      count captured, cleared by the next accepted request
busy              out        1      frame in progress
================  =========  =====  ============================================================

The times are parameters in ns, each rounded up to whole clock cycles with
at least one cycle a phase. Their defaults are given in the following
table.

===============  =========  ===============  ====================================
Parameter        Default    Cycles at 20 ns  Meaning
===============  =========  ===============  ====================================
CLOCK_NS         20         -                clock period (50 MHz)
WINDOW_NS        1,000,000  50,000           gr high (1 ms)
WAKE_NS          500        25               power_down fall to the clear
COLUMN_SETUP_NS  50         3                drivers on to write rise
WRITE_NS         80         4                write pulse
WRITE_HOLD_NS    30         2                write fall to drivers off
GUARD_NS         150        8                gr fall to read rise
READ_SETTLE_NS   200        10               read rise to capture
===============  =========  ===============  ====================================

At the defaults a frame runs as given in the following table, from the
clock edge that samples the request. One more cycle, with the drivers off
and gr low, sits before gr rises.

==========  =================================================================
Time, ns    Event
==========  =================================================================
0           power_down falls, busy rises, column drivers on with word 0
560         write rises
640         write falls
680         drivers off
700         gr rises
700 + W     gr falls, W being the window
+160        read rises
+200        count_valid rises, read falls
+220        column drivers on with word 0
+240        power_down rises, busy falls
==========  =================================================================

5 Model
=======

The real-number model (model/toktally_model.sv) takes the photocurrent as a
real and gr, power_down, read, write and the column, and gives the spikes,
the count and the column readout, wake-up after power-down and retention
through it. It computes the period of section 1, with td interpolated in
log(Iph) between the dead times at 300 pA, 1 nA and 5 nA and held at the end
values outside them. A spike cannot end earlier than the wake-up time after
power_down falls. Its supply current is the integrating or the power-down
current, with no charge per spike. The readout is ideal, so column settling
is left to the sequencer's READ_SETTLE_NS.

The model bench (benches/model_bench.py) runs at each corner and takes
every parameter from block simulations of that corner, through the
sign-off command's header and netlist, on the extracted tile. The trip
level comes from a DC sweep of the comparator alone. The dead times come
from the whole pixel with its node set just above the trip level and timed
from the node's crossing of it, and the charge from a whole ramp at 5 nA
from the reset release to the next crossing. The node's net leakage and the
integrating supply current come from the pixel integrating in the dark with
its node forced half way between VC and the trip level, and the power-down
current from a transient with power_down high. The wake-up time is that of
the wake bench. The leakage includes the bench photodiode's own junction,
so the rate has an offset at zero light. The parameters at each corner and
the transistor pixel's rates at the 13 linearity currents beside the
model's are given in the model record, sections 2 and 4. The figure below
shows the model's rates at every corner with their fitted lines (`make
rate-plot`, from the model bench run of the model record, section 2).

.. image:: rate_vs_current.png

6 Electrical characteristics
============================

The electrical characteristics are given in the following tables, with
the specification's limit, the worst value over the corners that the row
runs at, and the netlist that the figure comes from. "Tile" means the
whole pixel extracted from its drawn tile (capacitance only), "comparator"
and "RCM" the drawn block extracted alone, and "model" the model with its
parameters from block runs on the tile. The corners are typ (tt, 1.20 V, 27 C), slow (ss,
1.08 V, -20 C, worst-case passives), fast (ff, 1.32 V, 85 C, best-case
passives), sf (1.08 V, -20 C) and fs (1.08 V, 85 C), with VC = 0.95 V and
VREF = 0.65 V at each. Every figure of this section and of section 9 was
made by the CI run of commit b4415aa on 2026-12-24 (`bash .ci/run` on
a clean clone with an empty HOME), except where a row says otherwise. That
run missed one project row, the wake with the node just above VREF, which
stands in signoff/pending. The reset switch's leakage was not measured in
it, because its bench takes the reset chain alone, which the configuration
did not yet list; the 1.42 pA given is from `signoff sim
signoff/toktally.toml leakage --corner fast` on the next commit, which
lists it.

The counting and memory rows are given in the following table.

============================================  =============  =========  ======  ========================
Row                                           Limit          Worst      Corner  Netlist
============================================  =============  =========  ======  ========================
Readout minus spikes, step of light           0 counts       0          every   tile
Spikes in the function window                 8 or more      12         fs      tile
Bits wrong over 0x55, 0xAA, 0x00, 0xFF        0 bits         0          every   tile
Miscount through 0x7F, 0x7C preloaded         0 counts       0          every   tile
Miscount through 0xFF, 0xFC preloaded         0 counts       0          every   tile
Firing rate in the carry benches              5 MHz or more  6.46 MHz   fs      tile
Dead time at 5 MHz                            100 ns         24.4 ns    slow    tile
Miscounts and misreads, 60 mismatch samples   0 counts       0          slow    tile
Lowest firing rate of 60 mismatch samples     1 MHz or more  1.091 MHz  slow    tile
RCM alone through both carries, 5 ns spikes   0 counts       0          every   RCM
RCM alone, 0xFC and 8 spikes, saturate high   0xFF           0xFF       every   RCM
0xFF carry with saturate high                 0xFF           0xFF       slow    tile
saturate toggling across spikes at 0xFF       0 counts       0          slow    tile
Tile through both carries, read out           0 counts       0          every   tile
Four tiles on one column set, bits wrong      0 bits         0          slow    four tiles
Four tiles on one column set, read settling   50 ns          24.5 ns    slow    four tiles
============================================  =============  =========  ======  ========================

The analog, power and model rows are given in the following table.

============================================  =============  =========  ======  ========================
Row                                           Limit          Worst      Corner  Netlist
============================================  =============  =========  ======  ========================
Comparator offset sigma, 60 samples           6 mV           4.34 mV    fast    comparator
Power at 1.08 MHz firing                      8 uW           5.36 uW    typ     tile
Power-down current, 0x00 or 0xFE stored       50 nA          34.2 nA    fast    tile
Bits changed after 100 us, 0x00 and 0xFE      0 bits         0          fast    tile
Wake-up, 20 mV of overdrive                   500 ns         83.1 ns    slow    tile
Count after wake-up minus (preload + 1)       0 counts       0          slow    tile
Reset switch leakage (stretch row)            10 pA          1.42 pA    fast    reset chain
Linearity, 300 pA to 5 nA                     3%             2.09%      slow    model
Model against transistors, period at 1 nA     3%             0.162%     fs      model against tile
============================================  =============  =========  ======  ========================

The project's own rows, which hold the design's margins, are given in the
following table.

============================================  =============  =========  ======  ========================
Row                                           Limit          Worst      Corner  Netlist
============================================  =============  =========  ======  ========================
Dead time at the 5 nA slope, from VREF        45 ns          39.6 ns    fs      tile
Spike (reset) width                           5 ns or more   9.26 ns    fast    tile
Node at the wake-up release                   2 mV           1.26 mV    slow    tile
Mode change near a spike, count change        0 to 1         0 to 1     slow    tile
Mode change near a spike, error and runts     0, 0           0, 0       slow    tile
Power-down during a spike, wide spikes        0              0          slow    tile
Wake 5 and 20 mV above VREF, count change     0 counts       1 (miss)   slow    tile
Wake 0.3 V below VREF, count error            0 counts       0          slow    tile
Wake 0.3 V below VREF, next period's error    10%            7.80%      fast    tile
Node's change 50 ns after gr rises, dark      10 mV          4.76 mV    typ     tile
============================================  =============  =========  ======  ========================

The sequencer's rows are given in the following table. They run once, with
no corner, and the flow times the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners of the kit's standard cells.

============================================  ==========  =========  =========================
Row                                           Limit       Value      Source
============================================  ==========  =========  =========================
Failed checks of the testbench and model      0           0          RTL and model, Icarus
Outputs unknown after reset                   0           0          RTL, Icarus
Routing and DRC markers of the flow           0           0          routed layout
Timing derate, early and late                 5% or more  5%         SDC of the flow
Setup slack, slow                             0 or more   14.11 ns   routed layout, OpenSTA
Hold slack, slow                              0 or more   0.305 ns   routed layout, OpenSTA
Setup slack, fast                             0 or more   15.10 ns   routed layout, OpenSTA
Hold slack, fast                              0 or more   0.112 ns   routed layout, OpenSTA
============================================  ==========  =========  =========================

Other figures of the design, without a row, are given in the following
table per corner.

===========================================  ======  ======  ======  ======  ======
Figure                                       typ     slow    fast    sf      fs
===========================================  ======  ======  ======  ======  ======
Charge per period (model), fC                8.87    8.83    9.14    8.66    10.17
Trip level below VREF (model), mV            0.75    0.35    1.26    0.45    1.05
Dead time at 1 nA from the trip level, ns    37.0    44.7    35.4    38.5    39.1
Dead time at 300 pA from the trip level, ns  42.7    55.4    40.5    47.7    43.9
Supply current integrating, uA               2.60    2.25    3.07    2.42    2.73
Reset held after gr rises, ns                13.6    17.2    12.9    14.3    19.0
===========================================  ======  ======  ======  ======  ======

The reset switch leaks 33.9 pA at ff, 1.08 V and 85 C, a crossing of the
ranges outside the stretch row's corner (corner crossing record, section
4). The stretch row gates nothing.

The power-down current at fast is 30.89 nA with 0x00 stored and
34.25 nA with 0xFE, the two words that bound it, against the 50 nA limit
and a 30 nA design target that is not met. The slice increments below were
measured before the front end was drawn, when the same two words read
31.05 and 34.41 nA.

A slice's leakage depends on its bit and on its carry in, which is high
only when every lower bit is one (bit 0's always is). Over a low carry in a
stored one leaks most. The netlist suggests why: the carry gate's NMOS
stack then has one device on and one off, so the off device takes the
whole supply with no stack effect, while a zero leaves both off. That
path's share was not simulated apart from the rest of the slice. The increments in the following table come
from the powerdown bench at fast holding six words (three runs of this
bench with the words set by --at first_word and --at second_word, on
2026-12-23, before the CI run named in the README). Every one of the six
words reads 30.70 nA plus the increments of its eight slices, within
0.01 nA.

=============================================  ==============
Slice state                                    Against a zero
                                               over a low
                                               carry in, nA
=============================================  ==============
One, carry in low                              +0.48
One, carry in high                             +0.33
Zero, carry in high (bit 0, or above ones)     +0.35
=============================================  ==============

The six words read 31.05 nA (0x00), 31.38 (0x01), 31.53 (0x80), 33.34
(0xFF), 33.36 (0x7F) and 34.41 nA (0xFE). A zero in bit 0 over its
always-high carry in leaks 0.02 nA more than a one, and every higher slice
then sees a low carry in, where a one leaks most, so 0xFE is the largest
word. The smallest is 0x00, the only word whose slices above bit 0 all hold
a zero over a low carry in. No device stands alone across the supply in power-down in the RCM:
the sum gate sits behind a stacked header and footer that sleep (the
pixel's hold) turns off, and every other off path is a stack of two. The
blocks' own shares at fast are given in the following table, from a copy of
the powerdown deck of the CI run of commit 654b3dc, which held 0x00 and
0xFF, with the pixel's supply split by block (not kept). It was not rerun
with 0xFE.

=====================  ========  ========
Block                  0x00, nA  0xFF, nA
=====================  ========  ========
Counter memory         19.6      21.9
Mode decoder           6.4       6.4
Reset chain            3.0       3.0
Comparator             1.6       1.6
vc (sense node)        0.5       0.5
Total                  31.0      33.3
=====================  ========  ========

7 Noise
=======

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise of the firing period is an estimate. The model
bench runs a .noise analysis of the comparator alone, held by a bench loop
at the input level where its output sits mid-swing, integrates the output
noise from 10 Hz to 10 GHz and refers it to the input by the gain at
1 kHz. It adds the reset's kT/C on the node's capacitance
C = Q / (VC - VTRIP) and divides the sum by the node's slope at 1 nA. The
estimates are given in the following table, beside the shot noise of the
photocurrent's own charge over one period, sqrt(q / Q). The table comes
from the CI run of commit 654b3dc, on the comparator's schematic before it
was drawn (model record, section 5), and no figure of the drawn comparator
is in it.

====================================  ======  ======  ======  ======  ======
Estimate                              typ     slow    fast    sf      fs
====================================  ======  ======  ======  ======  ======
Comparator input noise, uV rms        115.9   83.3    152.8   95.0    141.7
Reset kT/C on the node, uV rms        374.9   344.7   403.8   348.2   382.5
Period noise at 1 nA, ns rms          10.8    10.3    10.3    10.3    10.8
Period noise at 1 nA, % of period     0.130   0.118   0.143   0.120   0.135
Shot noise of one period's charge, %  0.425   0.426   0.419   0.430   0.397
====================================  ======  ======  ======  ======  ======

The photocurrent's own shot noise is about three times the circuit's
noise at every corner, so the pixel adds little to the sensor's noise
floor at 1 nA.

8 Stability and start-up
========================

No stability or start-up row applies. The comparator is the pixel's only
amplifier and runs open loop, so no feedback amplifier needs a phase
margin. No block of the pixel biases itself, because the tail bias comes
from the array's line, and the latches and the mutex are set by hold from
the mode inputs. The one loop, the self-reset through the reset chain,
ends every spike without bias through the quench, which the power-down
during a spike rows (pd_race) show.

9 Layout
========

9.1 Tile
--------

The pixel is drawn as one tile that the array steps at its own size, 58.80
by 42.37 um (2,491.4 um2, aspect 1.39, a 58.80 um row pitch and a 42.37 um
column pitch; toktally_pixel.area_um2 of the CI run of commit b4415aa, and
the tile script's own print of its size). The block sizes below are the
block scripts' prints, and the transistor counts and the wiring figures of
this section are from `signoff extract` on the tree of commit 5f8a6ca,
whose layout the later commits keep. Each block is drawn by its own Magic script
(layout/comparator.tcl, reset_chain.tcl, mode_decode.tcl and rcm.tcl, on
the shared rows and primitives of layout/rows.tcl), and
layout/toktally_pixel.tcl places them and draws the tile's own lines. The
tile holds 673 transistors: the schematic's 664, with the comparator's
pair and mirror drawn as two fingers each and four dummies, and the RCM's
1 um phase_a PMOS as two fingers.

The RCM stands on the right. The front end stands in an 18.45 um column on
the left: the mode decoder beside the channel, the reset chain turned over
above it, and the comparator at the top inside a ring of p+ substrate taps
on vss. The ring's right side runs the tile's full height between the front
end and the RCM, and its left side along the tile's left edge, so the
comparator is also kept from the RCM of the tile beside it. A channel along
the bottom carries the row lines on Metal3, and five Metal4 lines in the gap
beside the ring take read, write, saturate, spike and hold to the RCM's
left-hand pins. The front-end nets run on Metal4 over the blocks, each on
its own slot. Metal5 on vss shields the RCM's dynamic cells, the
comparator's pair and the sense line, and TopMetal is left to the array.

The tile's pins are given in the following table (tile corner at 0, 0).
Every line runs from edge to edge, so that the tiles of a row share their
row lines and rails and the tiles of a column share their columns and
straps.

==============  =======  ================================================
Pins            Layer    Place
==============  =======  ================================================
bit0 to bit7    Metal4   columns from the bottom edge to the top edge at
                         x = 29.195, 36.575, 43.955, 51.335, 57.485,
                         50.105, 42.725 and 35.345 um
gr              Metal3   line from the left edge to the right, y = 0.66 um
power_down      Metal3   line, y = 1.07 um
read            Metal3   line, y = 1.48 um
write           Metal3   line, y = 1.89 um
saturate        Metal3   line, y = 2.30 um
vc              Metal3   line, y = 4.04 um
vbn             Metal3   line, y = 4.45 um
vref            Metal3   line, y = 4.86 um
vss             Metal3   0.3 um rail at y = 0.2 um on a Metal1 rail from
                         y = 0 to 0.35 um, Metal4 straps from edge to edge
                         at x = 1.415 and 18.635 um, Metal1 ring sides at
                         x = 0.35 and 20.43 um
vdd             Metal3   0.3 um rail at y = 3.58 um, Metal4 straps from
                         edge to edge at x = 1.825, 18.225 and 58.40 um
sense           Metal5   0.9 um pad at x = 2.645, y = 22.62 um, in a
                         window of the sense line's shield
==============  =======  ================================================

Magic writes the tile's LEF abstract beside its GDS (`make layout` gives
build/layout/toktally_pixel.lef), with its size, its pins and the rest of
its metal as obstruction. The pixel configuration's LEF check compares it
with the layout. A two by two array of tiles (build/layout/toktally_array.gds,
drawn by the same script) passes DRC and LVS against a netlist in which the
tiles of a row share its lines and those of a column its columns, which
shows that every line runs on across the tiles' edges.

9.2 Blocks
----------

The blocks are given in the following table. Sizes are between rail
centres; each block is 18.45 um wide but the RCM.

=============  ==============  ===========  ===============================
Block          Size, um        Transistors  Drawing
=============  ==============  ===========  ===============================
comparator     18.45 x 10.25   37 (29)      pair in common centroid
                                            (D A B B A D) under the
                                            interdigitated mirror, each
                                            drain rising straight into the
                                            mirror contact above it, three
                                            tail units side by side
reset_chain    18.45 x 7.86    41           two rows, the reset switch
                                            beside the sense slot
mode_decode    18.45 x 10.87   73           three rows, the mutex's two
                                            sides on tracks of equal length
rcm            37.09 x 37.24   522 (521)    eight slices in two rows of
                                            four and the driver
=============  ==============  ===========  ===============================

The extracted wiring on the sense node is 3.98 fF in the tile, against the
1.5 fF that the schematic used to estimate. The comparator's first-stage
output (out) carries 1.17 fF and its mirror node (diode) 4.82 fF, which
set its decision time at the slow slopes (design failure record, section
9). The extracted comparator's offset sigma over 60 fixed-seed samples was
4.31 to 4.34 mV over the five corners in the CI run of commit b4415aa,
against 4.06 mV at worst on the schematic; the first drawing, with the
same pair, gave 3.95 mV extracted against 4.25 mV on the schematic over
300 samples at typ (a block run outside CI), which suggests that the
difference lies within the sampling's spread. The final drawing was not run
with 300 samples. The figures are from `signoff extract signoff/toktally.toml
toktally_pixel` on the working tree of this layout.

The RCM's slices are 7.38 by 18.23 um with three device rows (storage, sum
and count). Slices 0 to 3 run left to right above the middle vss rail and
slices 4 to 7 run back below it, turned by 180 degrees, so the carry turns
at the right end and slice 7 ends beside the driver at the left end. Series
stacks share one diffusion strip, nets reach Metal3 tracks between the
PMOS and NMOS strips, and Metal4 risers join the rows. The drawn tile and
the comparator's input pair are shown below (`make layout-picture`).

.. image:: tile_layout.png

.. image:: comparator_pair.png

The pixel counting through the 0x7F carry at slow with the RCM extracted
is shown below (`make carry-plot`, the carry_7f bench at slow with its
waves written out). The picture was made on the first drawing of the RCM
and has not been made again on the present circuit. The count briefly
shows other values while a spike writes B, which is the ripple of the
incrementer.

.. image:: carry_7f_slow.png

The comparator's schematic is shown below.

.. image:: comparator_schematic.png

The sequencer through the kit's stock OpenROAD flow occupies a die of 131.5
by 131.5 um with a core of 9,072 um2, 217 standard cells (37 flip-flops)
and 3,573 um2 of cell area, from the flow's final report in the release run
of commit bd36ffe (`signoff run signoff/toktally.toml --release` on the CI
clone).
