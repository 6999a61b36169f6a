=============================================================================
failures.rst : design failures met, with cause and fix
=============================================================================

Each entry was met in simulation while the pixel was built. Entries without
a fix are still open and stand in signoff/pending where they miss a limit.
The figures of sections 1 to 3 come from block-level decks run on
2026-12-22 while each cell was designed (one deck per cell at the five
corners, kept outside the repository and not rerun since); those of
section 4 come from the pixel benches under benches/ on the same day.

1 Comparator
============

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Decision took 34 ns at 60 nA
     - A mirror-copy PMOS in the output stage put about 40 fF on the pair's
       output node.
     - Output stage became a 1/0.25 um PMOS common source; pair made 2/2 um.
   * - fire_raw fell slowly after reset
     - The output stage's current sink was 0.15 uA.
     - Sink raised to half the tail current.
   * - Charge per spike 7.9 fC, under the 9 fC target
     - Too little capacitance beside the photodiode.
     - Pair area raised to 4 um2 per device; 1.5 fF wire estimate on sense.
   * - Enabling with sense 5 to 20 mV above VREF pulses fire_raw
     - The mirror's diode node floats to vdd while the tail is off and
       settles about 60 ns after the output.
     - Open. In the pixel the node sits at VC whenever run rises, so no
       pulse is seen; gating the output stage until the mirror conducts is
       the candidate fix.

2 Reset chain and mode decode
=============================

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Reset chain drew 14.8 nA in power-down at fast
     - Gate tunnelling of NMOS load capacitors and of always-on long
       starving devices, about 4.8 nA per um2.
     - Starving devices share the switching gate, and loads are placed so
       that no gate oxide sees the supply in power-down.
   * - Mode decode drew 8.6 nA in power-down at fast
     - Wide NAND pull-downs and minimum-length PMOS that are off.
     - NMOS widths halved, off PMOS made 0.3 to 0.5 um long.
   * - Spike width 2.9 ns at fast and 1 nA
     - Fast edges let the width follow the comparator's recovery.
     - Long pull-up added in stage 1, at a cost of about 6 ns of dead time.
   * - Wake bench could not hold the node below VREF in power-down
     - The reset gate took run_b, so power_down alone forced the node to VC
       (design review table, change C1).
     - Reset gate driven by hold = not (gr or run) from mode_decode.

3 Counter memory
================

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - ngspice refused the slice netlist
     - Two devices in the schematic shared one name.
     - Renamed.
   * - B rose to 145% of vdd after phase_w fell
     - Feedthrough of wide, long PMOS in the sum and write gates onto B
       while it floated.
     - PMOS gate area matched to its NMOS; B's feedback turns on right
       after phase_w falls. Excursion now about 6%.
   * - Phase gaps of 502 and 283 ps at fast
     - Two extra inverters in each non-overlap loop.
     - Inverters removed and the phase_w NOR pull-up shortened; gaps are
       291 and 238 ps against the 150 ps target.
   * - Carry ripple plus write 5.0 ns at slow, against 3 ns
     - Carry pull-ups kept weak and stacked for power-down leakage.
     - Partly fixed (4.65 to 3.79 ns of ripple). Open; the ripple runs after
       the spike, and only the 1.2 ns write falls inside it.
   * - RCM power-down current 19.5 to 28.4 nA at fast, against 20 nA
     - Sum gate branches and the carry NAND have single off devices.
     - Open. Clocked sum gate with stacked header and footer is the
       candidate fix.

4 Whole pixel in simulation
===========================

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Transient stopped at 'timestep too small' at a random spike
     - Newton failures that never recover once the step has grown to 2 ns
       during a spike plateau; reported at unrelated nodes. The front end or
       the counter memory alone ran clean. Trapezoidal integration, relaxed
       tolerances, KLU, bypass off and shunt resistors did not help; the
       root cause is not found.
     - Gear integration at reltol 1e-5 with a 2 ns maximum step ran every
       corner of the function bench.
   * - Start-up stopped at fast and fs, within the first 30 ns
     - A start from 0 V on every node (uic), with the supplies stepped or
       ramped over 3 to 50 ns.
     - Latch and mutex nodes get starting values (next two entries).
   * - Operating point failed and fell back to a transient one
     - Latches and the mutex have no unique operating point.
     - The fixture gives the run latch, the mutex, the fire latch, the
       driver's loop and the eight slices .ic values; the count is then
       cleared or preloaded by a column write.
   * - Operating point failed for mismatch sample 9 at slow, and took over
       6 minutes at slow under load
     - Not found; the op failed with more iterations, more gmin and source
       steps and a shunt on every node.
     - Workaround, not a root-cause fix: benches/run.ctl starts from the
       operating point at the fast corner (vdd above 1.25 V), where a uic
       start stops within 2 ns, and from the .ic values with uic at every
       other corner, which ran sample 9 clean.
   * - A column left floating at t = 0 made the operating point fail at
       typ, slow and sf
     - A tri-state column has no DC path, and the kit cells around it have
       no unique solution.
     - Every deck drives the columns from t = 0.
   * - 35 spikes counted where 12 fired
     - After the supply ramp the spike threshold was taken from vdd at
       t = 0, which is 0 V.
     - Threshold taken from the largest vdd of the run.
   * - Loops over spikes stopped one short
     - A count formed as mean times length was 1.9999999, not 2.
     - Counts are rounded to the nearest integer.
   * - A planted fault that lost 8 counts still met the carry row
     - The miscount was printed with its sign, and a limit of at most 0
       takes a negative count as met.
     - Count errors are printed as magnitudes.
   * - No mode race case reached a spike
     - Edge times were taken from the VREF crossing, and the comparator
       decides about 40 ns later at the 5 MHz slope.
     - Edge times are taken from the spike's rising edge.
   * - A single spike gave a division by zero in the rate
     - The rate needs two spikes.
     - The rate is 0 for fewer than two spikes.
