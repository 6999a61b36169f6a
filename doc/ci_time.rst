=============================================================================
ci_time.rst : CPU time of the CI run against the plan's budget
=============================================================================

1 Measurement
=============

The figures come from the CI run of commit 7876dcd on 2026-12-22, a clean
clone running `bash .ci/run` on 8 cores with one ngspice thread per run. The
time of each run is the wall time from its command file to the end of its
log, which equals its CPU time because no core ran two simulations. The whole
run took 21.8 minutes of wall time and 144 CPU-minutes (user and system
time of the process tree).

2 Per bench
===========

The following table compares each bench with the plan's CI time table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Plan, CPU-min
     - Measured, CPU-min
     - Longest run, s
   * - function
     - 5
     - 8
     - 12.8
     - 166
   * - memory
     - 5
     - 3
     - 3.9
     - 51
   * - carry_7f and carry_ff
     - 10
     - 10
     - 18.3
     - 122
   * - mismatch
     - 60
     - 60
     - 71.5
     - 89
   * - offset
     - 300
     - 25
     - 3.0
     - 1
   * - power
     - 1
     - 2
     - 1.1
     - 68
   * - powerdown
     - 1
     - 1
     - 0.5
     - 32
   * - wake and leakage
     - 2
     - 1
     - 1.0
     - 35
   * - mode_race
     - 16
     - 5
     - 16.8
     - 71
   * - planted faults (carry_7f at five corners, dead_time at slow)
     - 6
     - 20
     - about 10 (304 s of wall time)
     - not recorded
   * - total
     - 406
     - 160 with the model, sequencer and flow
     - 144
     -

The benches that overran the plan do so because the whole pixel needs gear
integration at reltol 1e-5 with a 2 ns maximum step to run without stopping
(design failures, section 4). The total is inside the 240 CPU-minutes that
30 minutes on 8 cores allow, but the model, sequencer and flow are still to
come.
