=============================================================================
ci_time.rst : CPU time of the CI run
=============================================================================

1 Measurement
=============

The figures come from the CI run of commit 773ced3 on 2026-12-23, a clean
clone with an empty HOME running `bash .ci/run` on 8 cores with one ngspice
thread per run. The time of each run is the wall time from its command file
to the end of its log, which equals its CPU time because no core ran two
simulations. The whole run took 34.7 minutes of wall time and 246 CPU-minutes
(user time of the process tree), against 21.8 minutes and 144 CPU-minutes
for commit 7876dcd. The earlier column of the table below is that run's.

2 Per bench
===========

The following table gives each bench's runs and CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Commit d0dfe75, CPU-min
     - Commit 773ced3, CPU-min
     - Longest run, s
   * - function
     - 5
     - 12.8
     - 18.7
     - 234
   * - memory
     - 5
     - 3.9
     - 5.3
     - 65
   * - carry_7f and carry_ff
     - 10
     - 18.3
     - 27.3
     - 177
   * - mismatch
     - 60
     - 71.5
     - 114.7
     - 143
   * - offset
     - 300
     - 3.0
     - 3.6
     - 2
   * - power
     - 1
     - 1.1
     - 1.5
     - 88
   * - powerdown
     - 1
     - 0.5
     - 0.6
     - 36
   * - wake and leakage
     - 2
     - 1.0
     - 1.2
     - 48
   * - deadtime (new)
     - 5
     - 
     - 6.4
     - 80
   * - mode_race (one more edge)
     - 17
     - 16.8
     - 28.8
     - 127
   * - pd_race (new)
     - 4
     - 
     - 13.7
     - 208
   * - rcm, extracted, with DRC, LVS and extraction (new)
     - 5
     - 
     - 6.0
     - 91
   * - planted faults (quench_half on pd_race_wide, slow_chain on dead_time_5na, write_gate_phase on LVS)
     - 9
     - about 10
     - about 19
     - 200
   * - total
     - 424
     - 144
     - about 247
     - 

Every whole-pixel run got slower for three reasons. The counter memory is
now its extracted layout, the charge tolerance of 1e-16 C that keeps the
runs from stopping makes the solver take more steps, and the spikes come
about 20% faster at the same photocurrent because the dead time is shorter.
The reltol of 1e-4 in place of 1e-5 pays back part of it. The run is 4.7
minutes over the 30-minute aim, within the 120-minute limit. Mismatch is the
largest lever: its 60 samples take 46% of the CPU time.
