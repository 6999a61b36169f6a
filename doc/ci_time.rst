=============================================================================
ci_time.rst : CPU time of the CI run
=============================================================================

1 Measurement
=============

The figures come from the CI run of commit f3c0ba3 on 2026-12-23, a clean
clone (made with mktemp under /work, so that the shared folder lies beside
it) with an empty HOME running `bash .ci/run` on 8 cores with one ngspice
thread per run. The time of each run is the wall time from its command file
to the end of its log, which equals its CPU time because no core ran two
simulations. The flow's own runs use up to two threads, so its figure is
its wall time. The whole run took 45.8 minutes of wall time, against 34.7
minutes for commit 773ced3, whose column of the table below is that run's
(there taken as user time of the process tree).

2 Per bench
===========

The following table gives each bench's runs and time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Commit 773ced3, CPU-min
     - Commit f3c0ba3, CPU-min
     - Longest run, s
   * - function
     - 5
     - 18.7
     - 19.0
     - 240
   * - memory
     - 5
     - 5.3
     - 5.8
     - 76
   * - carry_7f and carry_ff
     - 10
     - 27.3
     - 26.3
     - 167
   * - mismatch
     - 60
     - 114.7
     - 111.6
     - 137
   * - offset
     - 300
     - 3.6
     - 4.4
     - 3
   * - power
     - 1
     - 1.5
     - 1.9
     - 116
   * - powerdown
     - 1
     - 0.6
     - 0.6
     - 39
   * - wake and leakage
     - 2
     - 1.2
     - 1.5
     - 62
   * - deadtime
     - 5
     - 6.4
     - 7.5
     - 93
   * - mode_race
     - 17
     - 28.8
     - 29.5
     - 122
   * - pd_race
     - 4
     - 13.7
     - 12.5
     - 195
   * - model (new)
     - 5
     -
     - 21.0
     - 271
   * - sequencer and reset test (new)
     - 2
     -
     - 0.0
     - 1
   * - flow (new)
     - 1
     -
     - 1.4
     - 85
   * - rcm, extracted, with DRC, LVS and extraction
     - 5
     - 6.0
     - 6.1
     - 92
   * - planted faults (quench_half, slow_chain, slow_chain_model, round_down, write_gate_phase)
     - 32
     - about 19
     - 42.8
     - 274
   * - total
     -
     - about 247
     - about 292
     -

3 Against the aim
=================

The run is 15.8 minutes over the 30-minute aim, within the 120-minute
limit. The model bench and its planted fault (slow_chain_model, which runs
the model bench again at all five corners) add 42 CPU-minutes, and the
sign-off command's fault check ran the faults after the rows, not beside
them, which took 12.3 minutes of the wall time with few cores busy. Mismatch
still takes 38% of the CPU time. A 10 ns maximum step on four mismatch
samples saved no time (model record, section 3), because the column write,
the spikes and the readout set its step, so the next lever is fewer
simulated microseconds per sample (a shorter preload and readout), which
was not tried.
