=============================================================================
ci_time.rst : CPU time of the CI run
=============================================================================

1 Measurement
=============

The figures come from the CI run of commit 654b3dc on 2026-12-23, a clean
clone (made under /work, so that the shared folder lies beside it) with an
empty HOME running `bash .ci/run` on 8 cores with one ngspice thread per
run. The time of each run is the wall time from its command file to the end
of its log, read from the files' times, which equals its CPU time because
no core ran two simulations. The flow's own runs use up to two threads, so
its figure is its wall time. The planted faults run after the rows, and
their time is the sign-off command's own figure for its fault check. The
whole run took 73.1 minutes of wall time, against 45.8 minutes for commit
f3c0ba3, whose column of the table below is that run's.

2 Per bench
===========

The following table gives each bench's runs and time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Commit f3c0ba3, CPU-min
     - Commit 654b3dc, CPU-min
     - Longest run, s
   * - function
     - 5
     - 19.0
     - 37.7
     - 484
   * - memory
     - 5
     - 5.8
     - 10.3
     - 133
   * - carry_7f and carry_ff (two of carry_ff with saturate high)
     - 12
     - 26.3
     - 65.3
     - 389
   * - mismatch
     - 60
     - 111.6
     - 114.4
     - 132
   * - offset
     - 300
     - 4.4
     - 3.5
     - 1
   * - power
     - 1
     - 1.9
     - 2.1
     - 130
   * - powerdown (two words, 201 us)
     - 1
     - 0.6
     - 1.6
     - 96
   * - wake and leakage
     - 2
     - 1.5
     - 1.7
     - 70
   * - wake_above (new)
     - 4
     -
     - 5.0
     - 81
   * - wake_far (new)
     - 2
     -
     - 8.0
     - 241
   * - window_start (new)
     - 5
     -
     - 3.0
     - 40
   * - sat_edge (new)
     - 4
     -
     - 21.1
     - 334
   * - deadtime
     - 5
     - 7.5
     - 11.7
     - 153
   * - mode_race
     - 17
     - 29.5
     - 44.9
     - 187
   * - pd_race
     - 4
     - 12.5
     - 18.3
     - 288
   * - model
     - 5
     - 21.0
     - 32.0
     - 443
   * - sequencer and reset test
     - 2
     - 0.0
     - 0.0
     - 1
   * - flow
     - 1
     - 1.4
     - 1.3
     - 82
   * - rcm, extracted, with DRC, LVS and extraction
     - 5
     - 6.1
     - 18.1
     - 271
   * - comparator offset on the schematic (new)
     - 60
     -
     - 1.0
     - 2
   * - planted faults, run after the rows (CPU-min in f3c0ba3, wall time of the fault check in 654b3dc)
     - 5 faults
     - 42.8
     - 17.9 min of wall time
     -
   * - total of the rows
     -
     - 249 (rows only)
     - 401
     -

3 Against the aim
=================

The run is 43.1 minutes over the 30-minute aim, within the 120-minute
limit, so the aim is not met. Every whole-pixel run became 50 to 130%
slower: the counter memory now holds 521 devices against 393, and its
extracted netlist 2,851 capacitors (735 fF) against 2,029 (542 fF), and
every step of a whole-pixel run solves all of it. The new rows add about
53 CPU-minutes (wake_above, wake_far, window_start, sat_edge and the two
carry_ff runs with saturate high), and sat_edge alone 21, because saturate's
edges every 4 ns set its step.

The mismatch sample now counts two spikes across 0x7F instead of four, in
2.8 us of simulated time against 4.6 us, which kept the row at 114 CPU-min
on the slower circuit where it would otherwise have reached about 180. The
mismatch row stays on the extracted counter memory: the sign-off command
applies a configuration's layout key to every bench, and the
specification's rows share one locked configuration, so the row cannot be
put on the schematic alone.

The levers not taken are fewer whole-pixel runs per row (fewer mode-race
edges in CI, which would ease a gate), a bench for saturate's edges on the
driver alone, and the model bench's own transistor runs, which the
slow_chain_model fault repeats at every corner after the rows.
