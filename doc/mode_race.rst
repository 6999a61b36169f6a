=============================================================================
mode_race.rst : gr and power_down edges against a spike
=============================================================================

1 Race
======

gr and power_down reach the comparator only through run, which the mutex of
mode_decode changes only while fire, the reset chain and the spike are low.
When a mode edge and a rising fire_raw arrive together, the mutex grants one
of them. If fire wins, the spike completes at full width, the count moves by
1 and run falls after the spike. If the mode change wins, no spike starts
and the count stays. The edge time at which the grant changes sides is the
decision point.

Every edge time in this record is given in ns from the rising edge of the
first spike in an undisturbed run of the same bench, so a negative time
comes before the spike. The bench carries that spike time from its first run
to its second with six significant digits, so edge times land on a 1 ps
grid.

2 Mode edge alone
=================

2.1 Method
----------

benches/mode_race.sp drops gr (which = 0) or raises power_down (which = 1)
with the count preloaded to 0x7F. Each case must move the count by 0 or 1,
agree with the spikes seen, and show no phase_w pulse narrower than 80% of
an undisturbed one. Wherever a spike fired, the bench also prints the spike
delay (the first spike's rising edge against the undisturbed one) and the
width of phase_w.

`make mode-race` runs benches/race_bisect.py. It sweeps the edge times -40,
-30, -20, -10, -5, 0, 2, 5 and 10 ns at slow and fast for both edges, then
bisects between the two neighbouring times where the count change turns
from 0 to 1 until they lie 10 ps apart, one run per round and one process
per sweep (`make -j4 mode-race` runs the four together). It stops with an error when a run fails, a figure is missing or not
a number, the count moves by other than 0 or 1, or a sweep shows no change
or more than one. The record goes to build/mode_race/decisions_C_W.txt, with
the edge, spike delay and phase_w width on both sides of each decision point
and every run below them. A count error or a runt in any run makes the
target fail.

CI runs the edge times -40, -5, 5 and 10 ns of each sweep, and -5.408 ns at
slow with gr falling, which is the spike side of the last decision point
found (section 2.5).

2.2 Full sweep at commit 7876dcd
--------------------------------

The sweep ran on 2026-12-22 at commit 7876dcd (`make mode-race` as it stood
then, 36 runs, no bisection). Every case met all three conditions; none
failed. The width is the narrowest phase_w pulse of the run (none where no
spike fired), beside the undisturbed width. A power_down rise just before
the spike lengthens phase_w by up to 4 ns at slow, because the comparator's
tail turns off and its output recovers later; it never shortens it. The
results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Time, ns
     - Count error
     - Change
     - Runts
     - phase_w, ns
     - Undisturbed, ns
   * - slow
     - gr falls
     - -40
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - gr falls
     - -30
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - gr falls
     - -20
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - gr falls
     - -10
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - gr falls
     - -5
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - gr falls
     - 0
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - gr falls
     - 2
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - gr falls
     - 5
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - gr falls
     - 10
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - power_down rises
     - -40
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - power_down rises
     - -30
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - power_down rises
     - -20
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - power_down rises
     - -10
     - 0
     - 1
     - 0
     - 21.8
     - 17.8
   * - slow
     - power_down rises
     - -5
     - 0
     - 1
     - 0
     - 20.0
     - 17.8
   * - slow
     - power_down rises
     - 0
     - 0
     - 1
     - 0
     - 18.7
     - 17.8
   * - slow
     - power_down rises
     - 2
     - 0
     - 1
     - 0
     - 18.3
     - 17.8
   * - slow
     - power_down rises
     - 5
     - 0
     - 1
     - 0
     - 17.9
     - 17.8
   * - slow
     - power_down rises
     - 10
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - fast
     - gr falls
     - -40
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - gr falls
     - -30
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - gr falls
     - -20
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - gr falls
     - -10
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - gr falls
     - -5
     - 0
     - 1
     - 0
     - 13.1
     - 13.1
   * - fast
     - gr falls
     - 0
     - 0
     - 1
     - 0
     - 13.1
     - 13.1
   * - fast
     - gr falls
     - 2
     - 0
     - 1
     - 0
     - 13.1
     - 13.1
   * - fast
     - gr falls
     - 5
     - 0
     - 1
     - 0
     - 13.0
     - 13.1
   * - fast
     - gr falls
     - 10
     - 0
     - 1
     - 0
     - 13.1
     - 13.1
   * - fast
     - power_down rises
     - -40
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - power_down rises
     - -30
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - power_down rises
     - -20
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - power_down rises
     - -10
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - power_down rises
     - -5
     - 0
     - 1
     - 0
     - 14.8
     - 13.1
   * - fast
     - power_down rises
     - 0
     - 0
     - 1
     - 0
     - 13.8
     - 13.1
   * - fast
     - power_down rises
     - 2
     - 0
     - 1
     - 0
     - 13.5
     - 13.1
   * - fast
     - power_down rises
     - 5
     - 0
     - 1
     - 0
     - 13.1
     - 13.1
   * - fast
     - power_down rises
     - 10
     - 0
     - 1
     - 0
     - 13.1
     - 13.1

2.3 Decision point
------------------

The four sweeps were bisected at commit b0a4789 (the comparator with its
quench input and second stage, the reset timed from the fire latch, the
extracted counter memory) with the command below for each corner C and
edge W, one process per sweep, as `make -j4 mode-race` now runs them. The record is
build/mode_race/decisions_C_W.txt. Each sweep took 18
runs, and none of the 72 runs gave a count error or a runt. Commit 773ced3
later widened the reset timer's loads, which lengthens phase_w by about
1 ns but does not move the mutex's decision, because the spike's rising
edge comes from the fire latch and not from the timer.

::

    python3 benches/race_bisect.py --corners C --which W \
        --edges-ns -40 -30 -20 -10 -5 0 2 5 10 --tolerance-ps 10 --jobs 1 \
        --runs build/work/race/bisect_C_W \
        --record build/mode_race/decisions_C_W.txt

The decision points are given in the following table. The edge is the last
one at which no spike fired and the first one at which the spike fired, in
ns from the undisturbed spike's rising edge. The spike delay is that of the
spike on the late side against the undisturbed spike, and phase_w is its
width beside the undisturbed one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - No spike, ns
     - Spike, ns
     - Spike delay, ns
     - phase_w, ns
     - Undisturbed, ns
   * - slow
     - gr falls
     - -2.412
     - -2.402
     - 0.377
     - 5.33
     - 5.33
   * - slow
     - power_down rises
     - -2.383
     - -2.374
     - 0.664
     - 5.33
     - 5.33
   * - fast
     - gr falls
     - -1.376
     - -1.367
     - 0.079
     - 5.12
     - 5.12
   * - fast
     - power_down rises
     - -1.358
     - -1.348
     - 0.066
     - 5.12
     - 5.12

CI kept the edge -2.402 ns at slow with gr falling (row mode_race_decision)
until the solver change of section 2.4.
A spike that the mutex grants late starts up to 0.66 ns late and is still
full width, so no runt reaches the counter memory on either side of the
decision.

2.4 Decision point after the solver change
------------------------------------------

KLU replaced Sparse 1.3 in every transient deck, and the undisturbed first
run of the bench now ends at 420 ns, after its only measured spike, in
place of 600 ns. Both change the step history of the two runs by more than
the 10 ps bracket, so the sweep at slow with gr falling was bisected again
on 2026-12-23, on the working tree of this change with both in place and
the 2 ns maximum step kept, with the command below (four processes in
place of one, which changes no run). Its record was
build/mode_race/decisions_slow_0.txt. It took 25 runs, and none gave a
count error or a runt.

::

    python3 benches/race_bisect.py --corners slow --which 0 \
        --edges-ns -40 -30 -20 -10 -5 0 2 5 10 --tolerance-ps 10 --jobs 4 \
        --runs build/work/race/bisect_slow_0 \
        --record build/mode_race/decisions_slow_0.txt

The decision point moved by 76 ps, from between -2.412 and -2.402 ns to
between -2.488 and -2.480 ns. On the spike side the spike starts 0.457 ns
late and phase_w is 6.11 ns against an undisturbed 6.10 ns, so the
granted spike is still full width. The old CI edge, -2.402 ns, then lay
78 ps on the spike side, where the spike is only 0.098 ns late, so CI ran
-2.480 ns (row mode_race_decision) until the tile was drawn (section 2.5).
The other three sweeps (slow with power_down rising, and fast) were not
bisected again, and section 2.3 keeps their last brackets, which CI does
not use.

2.5 Decision point on the drawn tile
------------------------------------

Once the whole pixel was drawn, the benches simulate the extracted front end
and the comparator's third tail unit, which moves every delay between a
spike's start and the mutex. The sweep at slow with gr falling was bisected
again on 2026-12-24, on the working tree that drew the tile, with the
command of section 2.4 (four processes). Its record was
build/mode_race/decisions_slow_0.txt. It took 25 runs, and none gave a
count error or a runt.

The decision point moved by 2.93 ns, from between -2.488 and -2.480 ns to
between -5.416 and -5.408 ns. On the spike side the spike starts 2.571 ns
late and phase_w is 9.09 ns, the undisturbed width, so the granted spike is
full width. CI now runs -5.408 ns (row mode_race_decision). The other three
sweeps were not bisected again.

3 Power-down during a spike
===========================

3.1 Method
----------

The array's bias generator grounds the bias line in power-down, so a
power-down that arrives while a spike is decided or high takes the
comparator's bias away before the spike ends. benches/pd_race.sp preloads
0x7F, starts the photocurrent of the 5 MHz benches with gr, and drops gr and
raises power_down together at the edge time. 2 us later, just before wake,
it reads run, hold and the sense node. It then releases power_down, reads
the count (reads are legal only out of power-down), clears it with a column
write, opens a second gr window of 500 ns and reads that count. The
photocurrent stays on throughout.

The following table lists the figures that hold rows. Each row runs at slow
and fast, at edge times of -1 and 3 ns. At -1 ns the power-down arrives
after the mutex has granted fire and before the spike rises, and at 3 ns it
arrives during the spike. The decision point for gr alone lies near
-2.4 ns at slow (section 2.3), and with both edges together at -3 ns no
spike fired.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Meaning
   * - errors
     - pd_race
     - at most 0 counts
     - readout after the race minus preload and spikes
   * - moves
     - pd_race_moves
     - 0 to 1 counts
     - count change
   * - wide
     - pd_race_wide
     - at most 0 spikes
     - spikes wider than twice the undisturbed spike
   * - run_pct
     - pd_race_run
     - at most 10% of vdd
     - run just before wake
   * - hold_pct
     - pd_race_hold
     - at least 90% of vdd
     - hold just before wake
   * - sense_mv
     - pd_race_sense
     - at most 5 mV
     - sense node's distance from VC just before wake
   * - second_errors
     - pd_race_second
     - at most 0 counts
     - readout of the second window minus its spikes
   * - second_count
     - pd_race_second_count
     - at least 1 count
     - count of the second window

The bench also prints spikes, widest_ns, nominal_ns (the undisturbed spike),
fire_pct and fire_raw_pct (just before wake) and second_spikes, which hold no
row. A spike still high at the end of the run counts as ending there.

`make pd-race-long` runs the same four cases with 100 us of power-down
before wake and writes build/pd_race_long/results.txt. Its runs use a 50 ns
maximum step in place of 2 ns. Truncation error control steps the spike and
the windows far below that, and at slow and -1 ns the 100 us run matches the
2 us run at 2 ns to 1 ps of spike width.

3.2 Results
-----------

The circuit before the fix is commit d0dfe75 in a separate worktree, with the
grounding bias generator, this deck and widest.ctl copied in and the bench
added to its configuration, run at slow and -5 ns, inside that circuit's
window of 0 to 11 ns. The 2 us runs of the final circuit are the four CI
cases of the CI run of commit 773ced3 on 2026-12-23. The 100 us runs were made
by `make pd-race-long` on an intermediate working tree of 2026-12-22 that
had the quench input but not yet the comparator's new second stage, the 2 uA
tail or the drawn counter memory. They were not repeated on the final
circuit. The figures are given in the following table, with the CPU time of
each run.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Corner
     - Edge, ns
     - Power-down
     - Change
     - Widest spike, ns
     - Undisturbed, ns
     - run, % of vdd
     - hold, % of vdd
     - fire, % of vdd
     - Sense, mV
     - Second window
     - CPU, s
   * - d0dfe75
     - slow
     - -5
     - 2 us
     - 1
     - 2099.2
     - 18.93
     - 100
     - 0
     - 100
     - 1.01
     - 3 of 3
     - 111
   * - 773ced3
     - slow
     - -1
     - 2 us
     - 1
     - 8.70
     - 8.70
     - 0
     - 100
     - 0
     - 1.01
     - 4 of 4
     - 204
   * - 773ced3
     - slow
     - 3
     - 2 us
     - 1
     - 8.70
     - 8.70
     - 0
     - 100
     - 0
     - 1.01
     - 4 of 4
     - 206
   * - 773ced3
     - fast
     - -1
     - 2 us
     - 1
     - 7.26
     - 7.26
     - 0
     - 100
     - 0
     - 0.73
     - 4 of 4
     - 205
   * - 773ced3
     - fast
     - 3
     - 2 us
     - 1
     - 7.27
     - 7.26
     - 0
     - 100
     - 0
     - 0.73
     - 4 of 4
     - 208
   * - intermediate
     - slow
     - -1, 3
     - 100 us
     - 1
     - 7.61
     - 7.61
     - 0
     - 100
     - 0
     - 1.01
     - 3 of 3
     - about 132
   * - intermediate
     - fast
     - -1, 3
     - 100 us
     - 1
     - 6.30
     - 6.29
     - 0
     - 100
     - 0
     - 0.73
     - 3 of 3
     - about 132

Before the fix the spike stayed high for 2.1 us, until the bias line came
back after wake, and fire, fire_raw and run were still at vdd with hold low
just before wake. The node stayed at VC only because the stuck spike kept
the reset switch on. The count read preload + 1, and the second window
counted 3 spikes of 3, so that circuit fails pd_race_wide, pd_race_run and
pd_race_hold and meets the other rows. On the final circuit every case
meets every row, the widest spike is within 0.02 ns of the undisturbed one,
and the second window counts every spike. The planted fault quench_half
(the quench without its second-stage pull-down) stretched the spike to
18.6 ns against 8.68 ns at slow and -1 ns in the same CI run, and
pd_race_wide caught it. At fast and at 3 ns it left the spike at its width. The
four CI cases took 13.7 CPU-minutes.
