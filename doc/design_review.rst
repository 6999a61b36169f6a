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
