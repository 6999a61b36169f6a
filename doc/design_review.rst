=============================================================================
design_review.rst : review findings of the toktally plan
=============================================================================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it.
Their eight findings were folded into the plan; the table below gives each
one with the run that now covers it. The figures in the failing cases are
the reviewers' own hand calculations from the kit's models and Liberty
files, made before any circuit existed, and were not simulated here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A joined straight to B's storage node pulls B past its trip when
       phase_a rises, so 0x7F to 0x80 returns to 0x7F at slow.
     - Blocks carry, function and mismatch rows
     - A's transmission gate is fed from B's read buffer and A stays on gate
       capacitance (rcm_slice).
     - carry_7f prints b_excursion_pct at every corner, sf and fs included.
   * - R2
     - A gr fall 1 ns after fire rises makes a runt spike and a phase_w under
       1 ns, which scrambles the count.
     - Breaks the exact count in use
     - gr and power_down reach the comparator only through run, which a
       mutex arbitrates against fire and which changes only while the chain
       is idle; a fire latch makes every started spike full width.
     - mode_race rows at slow and fast (four edge times each way in CI);
       `make mode-race` runs the full sweep, recorded in the mode race
       sweep record, section 2.
   * - R3
     - One measured vdd feeds the bench's kit cells, which leak 45 to 75 nA
       at fast before the pixel leaks anything.
     - Blocks powerdown_current
     - Bench cells sit on vdd_bench; only the pixel's vdd and vc are
       measured; columns are driven low during power-down; devices off in
       power-down are of minimum length or stacked.
     - powerdown prints current_na and, apart, bench_na.
   * - R4
     - The linearity figure had no definition, and 60 ns of dead time gives
       4.24% against an ordinary least-squares line.
     - Blocks linearity at slow
     - The figure is defined before any result: 13 log-spaced currents from
       300 pA to 5 nA, ordinary least squares, largest relative deviation.
     - Not yet covered: the model and its measurement are not built, and
       the linearity row stands in signoff/pending.
   * - R5
     - With the bias generator off in power-down and a weak line, wake-up
       reaches 550 to 600 ns at slow.
     - Blocks the wake row
     - Tail of about 1 uA at slow; the bench's generator is 10 uA into a
       diode ten times the tail behind 10 kOhm and 2 pF, off in power-down.
     - wake prints time_ns beside settle_ns, the bias line's settling time,
       from a line that starts at 0 V.
   * - R6
     - The offset sizing loads the sense node, so the charge per spike is
       13 to 15 fC at slow and a bench sized from 9 fC fires at 3.6 MHz.
     - Fails the carry rate rows and the model agreement
     - Offset target 4.5 mV with the mirror near weak inversion; every bench
       sizes its photocurrent from the worst corner's charge.
     - benches/photocurrent.spice holds the sizing; the carry benches print
       rate_mhz at every corner.
   * - R7
     - About 390 ngspice runs and two long transients could overrun the
       120-minute limit.
     - Can break CI
     - Every bench sets a maximum step and minutes; offset is a DC sweep of
       the comparator alone; planted faults sit on corner rows.
     - The CI time record, section 2, gives CPU minutes per bench from a
       clean-clone run.
   * - R8
     - A mismatch run at exactly 1 MHz leaves about half of the 60 samples
       below 1 MHz.
     - Blocks mismatch_rate
     - The mismatch bench fires at about 1.1 MHz at slow.
     - mismatch prints rate_mhz and period_ns for every sample.

2 Changes after the review
==========================

One change to the plan was made while the pixel was built. It was then
given to a reviewer who had no part in it, with the specification and the
plan alone. The review found no logic fault in the change; its two findings
are rows C1.1 and C1.2, whose figures are again the reviewer's hand
figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the reset gate driven by run_b, power_down alone holds the node
       at VC. The wake bench needs the node 20 mV below VREF while
       power_down and gr are high, and the port table says power_down does
       not force the node, so the plan contradicted itself.
     - Blocks the wake row
     - mode_decode drives the reset gate with hold = not (gr or run): gr
       low holds the node once run has fallen, power_down alone does not.
       run still changes only through the mutex.
     - wake and powerdown benches; mode_race for gr and power_down edges.
   * - C1.1
     - Power-down with gr low holds hold high, so both pull-downs of the new
       NOR are off; unstacked they would leak 1.0 nA at fast, a fifth of
       the 5 nA share of the comparator, chain and decode.
     - Moderate
     - Each pull-down branch is two minimum NMOS in series (0.32 nA). Only
       the release of the reset gets slower, which is harmless.
     - powerdown prints current_na at fast.
   * - C1.2
     - With power_down and gr both high the node is free, so light can take
       it below VREF unseen and the next enable fires at once. "Enabling
       never makes a spike" and "both reach the reset gate only through
       run" no longer hold as written.
     - Low (documentation and safety argument)
     - The rules now read: hold rises only after run has fallen, so it
       passes the mutex; hold falling only releases the reset, and the fire
       latch holds the reset for the whole spike. Mode power_down = 1,
       gr = 1 is added below.
     - wake bench (one spike from a node 20 mV below VREF).

The mode added by C1 is given in the following table, in the form of the
plan's mode table.

.. list-table::
   :header-rows: 1

   * - Mode
     - power_down
     - gr
     - Comparator
     - Sense node
     - Count
   * - Power-down, integrating window open
     - 1
     - 1
     - off, clamped
     - not forced
     - held; the next enable fires at once if the node is below VREF

3 Review of the first circuit
=============================

The first whole-pixel circuit was reviewed by rerunning CI from a clean
clone, reading the leaf netlists and benches, and running variants of the
benches at corners and edge times that CI does not use. Its findings F1 to
F6, and F7 to F10 from a further review of the changes made for them, are
given in the following table with the fix and the row or run that now
covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the bias line grounded in power-down, gr falling and power_down
       rising together just before a spike leave fire and the spike high
       for the whole run, because the tail and the output stage's sink both
       take vbn and the spike ended only when fire fell.
     - Breaks retention and the exact count in use
     - The comparator takes the spike as a quench input, which pulls its
       output to the not-firing state with no bias. The reset chain times
       the spike from its own latch, so the spike never waits on the
       comparator. Every bench's generator now grounds the line.
     - pd_race rows at slow and fast, with the spike no wider than twice an
       undisturbed one; `make pd-race-long` reads out after 100 us (mode
       race record, section 3).
   * - F2
     - 13 to 15 fC per spike with 64 to 71 ns of dead time at the 5 nA
       slope gives 2.8 to 3.5% of linearity against the 3% limit.
     - Fails linearity at some corners
     - The reset starts from the fire latch directly and lasts a timed
       5.2 to 12 ns over the corners and their crossings. The comparator's
       second stage now compares the pair's output with a copy of itself on
       the diode node, with a 2 uA tail, which halves its decision.
     - dead_time_5na at every corner (at most 45 ns), with the 1 nA and
       300 pA dead times printed beside it, and reset_width (at least 5 ns).
   * - F3
     - The leakage figure netted the reset switch against the comparator's
       gate, so it read -0.016 pA and could never fail a maximum.
     - Row could not fail
     - The reset chain alone, with its sense pin 20 mV above VREF, gives
       the switch's own off current as a magnitude; the pixel's net node
       leakage is printed apart.
     - reset_leakage (stretch) on leakage.reset_pa; leakage.node_pa.
   * - F4
     - Mode-race edges 5 to 10 ns apart never reach the mutex's decision
       window, which is picoseconds wide.
     - Untested case
     - No circuit change. `make mode-race` bisects each sweep to 10 ps.
     - mode_race_decision at the last decision point found at slow; mode
       race record, section 2.
   * - F5
     - The plan asked for at least 9 fC per spike, and the first circuit
       raised the pair's area to reach it.
     - Costs sensitivity
     - The charge per spike is a result.
     - carry_7f prints charge_fc at every corner.
   * - F6
     - CI did not print the pending list.
     - Open items unseen
     - .ci/run prints signoff/pending at its end, whatever the verdict.
     - The CI log.
   * - F7
     - Ending the spike alone leaves fire_raw high with no bias, so the
       mutex never grants the change, run stays high and the node drifts
       below VREF.
     - High
     - The quench returns fire_raw to low at every spike, so the mutex
       grants the pending change, run falls and hold rises.
     - pd_race_run, pd_race_hold and pd_race_sense 2 us after the race, and
       a second window after wake (pd_race_second, pd_race_second_count).
   * - F8
     - The CI time table no longer held with the new benches.
     - Medium
     - The F1 row ends about 2 us after the race, the dead times come from
       a short start near VREF, and rcm_count uses two preloads.
     - The CI time record, from the final run.
   * - F9
     - Shortening the chain alone leaves about 45 ns at the 5 nA slope.
     - Medium
     - The comparator was changed as well (design failure record,
       section 5). The 35 ns target is met at typ, slow, fast and sf and
       missed by up to 4.6 ns at fs and at the crossings.
     - dead_time_5na at every corner.
   * - F10
     - Under a layout fault only nets labelled in the top cell can be
       probed, and the RCM bench would need a spike width typed in.
     - Medium
     - Every inner net that a bench reads is labelled in the RCM's top
       cell, and benches/rcm.sp drives 5 ns spikes.
     - rcm_count at every corner; the layout fault.

4 Cases from a second review of the plan
========================================

Three cases were found by reading the plan. Each was checked against the
circuit and is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - P1
     - A disable that wins the mutex while fire rises would leave a runt on
       the fire latch if the latch took fire straight from the comparator.
     - Scrambles the count at 0x7F
     - Already handled: the fire latch takes fire, the mutex's grant, not
       fire_raw.
     - mode_race rows and mode_race_decision at the decision point.
   * - P2
     - A power-down during a spike removes the bias that ends the spike.
     - Breaks retention
     - Fixed, as F1 and F7.
     - pd_race rows.
   * - P3
     - If power_down forced the node to VC, the wake bench would start
       20 mV above VREF instead of below it and still pass.
     - Hides an untested case
     - Already handled by change C1: the reset gate takes hold, and
       power_down alone does not force the node. The wake bench now fails
       unless the node is within 2 mV of VREF - 20 mV at the release.
     - wake_overdrive.

5 Changes to the plan made with these repairs
=============================================

Three changes depart from the plan's wording. They were made while the
repairs above were built and have not been given to a separate reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Ref
     - Change
     - Reason and run
   * - C2
     - The comparator's tail is 2 uA, and the bench's generator gives
       20 uA into twenty unit diodes, still ten times the tail.
     - The decision at the 5 nA slope (dead_time_5na, 30.5 to 36.8 ns in
       the CI run of commit 773ced3). Power at 1.21 MHz is 3.85 uW against
       8 uW in the same run.
   * - C3
     - Off PMOS that see the supply in power-down are long or stacked, and
       only off NMOS are of minimum length or stacked.
     - In the kit's models a longer channel raises the PMOS threshold and
       lowers the NMOS one (design failure record, section 5).
   * - C4
     - The comparator's output stage is a second differential stage (the
       pair's output against a copy on the diode node) rather than one
       common-source device with a tail-mirrored sink.
     - It trips at the first stage's balance at every corner and needs no
       bias for its sink, which the quench relies on (pd_race rows).


6 Review of the landed specification
====================================

The landing that built the whole specification was reviewed by rerunning CI
from a clean clone, reading the netlists, the layout script, the model, the
sequencer and the flow, and running bench variants at words, levels and
currents that CI does not use. Its findings F11 to F25, and F26 to F31 from
further reviews of the plan's changes for them, are given in the following
table. The failing cases are the reviewers' figures. Rows marked open are
taken up by later work, named by its subject.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F11
     - Power-down at fast reads 65.9 nA with 0xFF written against the
       50 nA limit, and only 0xA5 was measured.
     - Fails a binding row
     - The sum gate sits behind a stacked header and footer switched by
       sleep (the pixel's hold), the column and write pass PMOS are
       stacked, and every pull-up that is off in power-down is a stack of
       two (section 7 of the design failure record).
     - powerdown_current on the larger of 0x00 and 0xFF, with retention of
       both (powerdown_retention).
   * - F12
     - Waking with the node 9 to 20 mV above VREF and no light fires one
       spike, because the tail's turn-on draws the input pair's channel
       charge from the free node.
     - Miscount in use
     - MN21, an NMOS of 0.6/0.4 um on sense whose source and drain are run,
       gives the charge back as run rises, before the tail draws it.
     - wake_above at slow and fast, node 5 and 20 mV above VREF after 2 us
       of power-down; wake_far; wake and wake_overdrive unchanged.
   * - F13
     - The sequencer leaves the columns floating in power-down while the
       bench holds them low.
     - Medium
     - The sequencer drives word 0 on the columns whenever power_down is
       high, from its reset on.
     - An assertion in the sequencer testbench (sequencer row) and a check
       in the reset test; powerdown drives word 0 in both power-downs.
   * - F14
     - The default window wraps the count above about 2 nA, and the window
       is fixed at synthesis.
     - Medium
     - Open, taken up with the sequencer's run-time window. The saturating
       mode below stops the count at 0xFF meanwhile.
     - carry_ff_saturate, saturate_edge, rcm_saturate; sequencer frames
       with saturate high.
   * - F15
     - The sequencer testbench passes three timing mutations and runs one
       parameter set.
     - Medium
     - Open, taken up with the sequencer's run-time window.
     -
   * - F16
     - The flow's DRC uses the reduced deck and ignores antennas.
     - Low
     - Open, taken up with the flow's repairs.
     -
   * - F17
     - Static timing reads one extraction corner at slow and fast.
     - Low
     - Open, taken up with the flow's repairs.
     -
   * - F18
     - The agreement row at 1 nA cannot see the dead time.
     - Medium
     - Open, taken up with the model's checks.
     -
   * - F19
     - The model's equations and tests are thinner than its record.
     - Low
     - Open, taken up with the model's checks.
     -
   * - F20
     - The model's leakage comes from one node voltage.
     - Low
     - Open, taken up with the model's checks.
     -
   * - F21
     - The counter memory's columns end on one edge and its lines enter
       from one side, so it cannot be tiled.
     - High for the array
     - Redrawn: columns on Metal4 from the top edge to the bottom edge, the
       row lines on Metal3 through the block, every port on the boundary.
     - The layout's DRC and LVS; the tile's abutment comes with the drawn
       pixel.
   * - F22
     - The counter memory takes 4,091 um2, seven times a standard-cell
       counter.
     - High for the array
     - Redrawn with shared diffusion and lines over the device rows, two
       rows of four slices.
     - rcm.area_um2: 1,381 um2 (37.09 by 37.24 um) in the CI run of commit
       654b3dc.
   * - F23
     - Thin rails, one strap, one tap per cell.
     - Medium
     - Redrawn with a vdd and vss strap in every slice and tap strips.
     - The layout's DRC and LVS.
   * - F24
     - Nothing shields the dynamic nodes from above, and A's drift is not
       printed.
     - Medium
     - A Metal5 shield on vss over every A node, and rcm.sp prints A's
       largest drift while it floats.
     - rcm.a_drift_pct beside rcm.b_excursion_pct.
   * - F25
     - make logic and make flow exit 0 on a failing figure.
     - Low
     - Open, taken up with the sequencer's run-time window.
     -
   * - F26
     - A second stage that waits for the mirror's current would freeze the
       pixel with the node far below VREF.
     - High
     - No part of the enable waits on the mirror. MN21 acts on run alone,
       and the reset's hold delay is a fixed delay.
     - wake_far at slow and fast: one spike at once, and the period after
       it within 10% of the next (up to 7.80% short at fast while the
       bias line settles, CI run of commit b4415aa).
   * - F27
     - The power-down rule allowed single off PMOS across the supply.
     - High
     - The rule is now two devices in series on every off path, or a
       stacked header (F11).
     - powerdown_current at 0x00 and 0xFF.
   * - F28
     - A saturate edge inside a late spike's phase_w could cut or start a
       write.
     - Medium
     - The driver latches saturate while sleep (the pixel's hold) is high,
       so no edge reaches phase_w during a window or a spike.
     - saturate_edge at slow and fast, saturate toggling every 4 ns across
       spikes at 0xFF, latched high and low.
   * - F29
     - The CI budget was stale, and the tile adds to it.
     - Medium
     - The mismatch sample counts two spikes across 0x7F instead of four.
       The mismatch row stays on the extracted counter memory, because a
       configuration's layout key applies to every bench and the locked
       rows share one configuration. Not met: CI took 73.1 minutes, since
       every whole-pixel run became slower with the larger circuit and its
       extracted wiring.
     - The CI time record.
   * - F30
     - The sequencer's reset leaves the columns floating.
     - Medium-low
     - Word 0 is driven from reset (F13).
     - The reset test.
   * - F31
     - Every window starts with a 46 to 54 mV kick on the node, so every
       first period is 16 to 18% short.
     - Medium
     - The reset now releases the node 13 to 19 ns after gr rises, through
       a starved delay in mode_decode, once the tail current has settled.
       The model's part is open, taken up with the model's checks.
     - window_start_step at every corner (at most 10 mV).

7 Review of the landing that redrew the counter memory
======================================================

The landing of commit 654b3dc was reviewed by rerunning CI from a clean
clone with an empty HOME, running six bench variants that CI does not run,
and reading the plan's new CI budget and the work order drawn from it. Its
findings are given in the following table, with the failing cases as the
reviewers gave them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F32
     - The sign-off costs 465 to 490 CPU-minutes, about four hours on a
       2-core machine against CI's 120-minute limit.
     - High
     - KLU in every transient deck; a 20 ns maximum step on the benches
       without a race; the race benches' undisturbed runs end after their
       one measured spike; rows and planted faults are queued longest
       first. Not met: the run took 322 CPU-minutes against the 240,
       because a spike, a column write, a window edge and a read each take
       hundreds to a thousand time points at steps of picoseconds whatever
       the maximum step, and every row keeps its events.
     - The CI time record, sections 2, 4 and 6, and the ci_time item of
       signoff/pending.
   * - F33
     - powerdown.sp held 0x00 and 0xFF as the words that leak most, but
       0x7F leaks 33.36 nA against 0xFF's 33.30 nA at fast.
     - Low
     - Each slice's leakage was measured by its bit and its carry in, and
       the bench now holds 0x00 and 0xFE, the words that bound the
       current.
     - powerdown_current and powerdown_retention at fast on both words;
       the per-slice increments in the datasheet, section 6.
   * - F34
     - A preset node a few mV above VREF can start a mismatch sample below
       its own trip level and count a burst of spikes.
     - High
     - No preset is used. A preset 60 mV above VREF was tried: at a 20 ns
       step it saved no time and its switch's junctions moved the rate by
       1%, so the sample keeps its whole first ramp from VC.
     - The mismatch row's 60 samples, from VC as before; the trial in the
       design failure record, section 8.
   * - F35
     - KLU, a longer step or a preset moves the race rows off their
       bisected decision point.
     - High
     - mode_race, pd_race and sat_edge keep a 2 ns maximum step and no
       preset. The decision point was bisected again after the change and
       moved by 76 ps, so CI runs the new edge, -2.480 ns.
     - mode_race_decision; the mode race record, section 2.4.
   * - F36
     - A shorter power-down hold would leave the comparator's inner nodes
       unsettled at the wake rows' release.
     - Medium
     - Every hold keeps its length. wake_above and wake_far run at a
       20 ns maximum step, and print the inner nodes at the release.
       pd_race keeps 2 ns through its hold, since ngspice holds one
       maximum step for a whole transient.
     - The inner nodes at the release against a hold ten times longer, at
       slow and fast, in the CI time record, section 5.
   * - F37
     - Block runs without the counter memory's load on the spike net would
       give another dead time at 5 nA, which the agreement row cannot see.
     - Medium
     - The model bench's block runs keep the whole extracted pixel, so
       the spike net carries its real load, at a 20 ns maximum step.
     - The model's dead time at 5 nA beside the pixel's at every corner,
       and slow_chain_model's linearity, in the model record, section 5.
   * - F38
     - KLU in the configuration's shared options would reach the noise
       bench, which it breaks.
     - Medium
     - KLU is selected in the transient decks (the pixel's fixture and the
       counter memory's bench). The noise deck names Sparse 1.3.
     - noise_uv at every corner against the CI run of commit 654b3dc, in
       the model record, section 5.

8 Changes made with the drawn tile
==================================

The whole pixel is now one drawn tile (datasheet, section 9), and every
pixel bench, the model's block runs included, simulates its extracted
layout. The findings that the tile takes further are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F21
     - The counter memory could not be tiled, and no tile showed that the
       pixel's lines run on across its edges.
     - High for the array
     - The tile's columns, row lines, rails and straps run from edge to
       edge, and Magic writes its LEF abstract.
     - DRC and LVS of a two by two array of tiles (toktally_array), and
       the pixel configuration's LEF check.
   * - F23
     - No guard ring stood between the counter memory and the sense node.
     - Medium
     - A ring of p+ taps on vss closes round the comparator, and its
       right side runs the tile's height between the front end and the
       counter memory.
     - The tile's DRC and LVS.
   * - F29
     - The tile adds pixel_count, a column bench, a layout fault and an
       extracted front end to CI.
     - Medium
     - pixel_count is one run per corner with both carries in short
       windows; the column bench runs at slow and fast; the layout fault
       is caught by LVS and costs no simulation. The mismatch row stays on
       the extracted tile, because a configuration's layout key reaches
       every bench and the locked rows share one configuration.
     - The CI time record, and the ci_time item of signoff/pending.

The drawing itself raised the items below, each recorded with its cause in
the design failure record, section 9.

- The drawn comparator's first-stage output carried 8.5 fF of wiring
  against a 0.5 fF estimate, and the dead time at the 5 nA slope rose to
  51.4 ns at typ. The comparator was drawn again with short drains and a
  third tail unit (3 uA); the dead time is now under the 45 ns row at every
  corner (row dead_time_5na).
- The circuit faults slow_chain, slow_chain_model and quench_half were
  edits of a schematic, which no bench reads once every bench simulates the
  layout. Each is now planted in the block's schematic and its layout
  alike, so LVS passes and the benches see the slip.
- The leaf schematics lost their estimated wire loads, which LVS refuses as
  ideal capacitors. Pixel benches run on the schematics alone stopped at
  'timestep too small', so every pixel figure comes from the extracted
  tile.
- The datasheet's section 4.1 still promised that a node above the trip
  level never fires at wake-up, and its noise table named the tile's CI
  run. It now gives the wake_above miss and the table's own run.
