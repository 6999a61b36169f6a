=============================================================================
ci_time.rst : CPU time of the CI run
=============================================================================

1 Measurement
=============

The figures come from the CI run of commit bd36ffe on 2026-12-23, a clean
clone with an empty HOME running `bash .ci/run` on 8 cores with one ngspice
thread per run. The time of each run is the wall time from its command file
to the end of its log, which equals its CPU time because no core ran two
simulations. The flow's own runs use up to two threads, so its figure is
its wall time. The whole run took 46.6 minutes of wall time, against 34.7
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
     - Commit bd36ffe, CPU-min
     - Longest run, s
   * - function
     - 5
     - 18.7
     - 22.2
     - 282
   * - memory
     - 5
     - 5.3
     - 7.0
     - 91
   * - carry_7f and carry_ff
     - 10
     - 27.3
     - 35.0
     - 235
   * - mismatch
     - 60
     - 114.7
     - 119.5
     - 148
   * - offset
     - 300
     - 3.6
     - 3.4
     - 2
   * - power
     - 1
     - 1.5
     - 1.5
     - 92
   * - powerdown
     - 1
     - 0.6
     - 0.5
     - 31
   * - wake and leakage
     - 2
     - 1.2
     - 1.1
     - 42
   * - deadtime
     - 5
     - 6.4
     - 6.6
     - 88
   * - mode_race
     - 17
     - 28.8
     - 26.0
     - 105
   * - pd_race
     - 4
     - 13.7
     - 12.1
     - 191
   * - model (new)
     - 5
     -
     - 18.8
     - 247
   * - sequencer and reset test (new)
     - 2
     -
     - 0.0
     - 1
   * - flow (new)
     - 1
     -
     - 1.3
     - 77
   * - rcm, extracted, with DRC, LVS and extraction
     - 5
     - 6.0
     - 6.7
     - 93
   * - planted faults (quench_half, slow_chain, slow_chain_model, round_down, write_gate_phase)
     - 32
     - about 19
     - 39.5
     - 248
   * - total
     -
     - about 247
     - about 301
     -

3 Against the aim
=================

The run is 16.6 minutes over the 30-minute aim, within the 120-minute
limit. The model bench and its planted fault (slow_chain_model, which runs
the model bench again at all five corners) add 38 CPU-minutes, and the
sign-off command's fault check ran the faults after the rows, not beside
them, which took 11.4 minutes of the wall time with few cores busy. Mismatch
still takes 40% of the CPU time. A 10 ns maximum step on four mismatch
samples saved no time (model record, section 3), because the column write,
the spikes and the readout set its step, so the next lever is fewer
simulated microseconds per sample (a shorter preload and readout), which
was not tried.
