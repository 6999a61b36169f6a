=============================================================================
failures.rst : design failures met, with cause and fix
=============================================================================

Each entry was met in simulation while the pixel was built. Entries without
a fix are still open and stand in signoff/pending where they miss a limit.
The figures of sections 1 to 3 come from block-level decks run on
2026-12-22 while each cell was designed (one deck per cell at the five
corners, kept outside the repository and not rerun since); those of
section 4 come from the pixel benches under benches/ on the same day. Those
of section 5 come from the working trees of 2026-12-22 and 2026-12-23 that
added the quench, the timed reset and the drawn counter memory. Where an
entry names a bench, the figure is from that pixel bench or from the corner
crossing record's runs. The comparator's decision times, its latch and
diode-node trials, the counter memory's load trials and the single-device
leakage figures come from block decks kept outside the repository and not
rerun since.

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
     - Closed (section 7). The pulse was not the diode node's: the tail's
       turn-on draws the input pair's channel charge from the free node,
       which really falls below VREF. MN21 gives that charge back, and the
       reset holds the node at a window's start until the tail has settled.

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

5 Power-down during a spike, dead time and the drawn counter memory
===================================================================

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - With the bias line grounded, a power-down at a spike held the spike
       high for the whole 2 us run at slow (2099 ns against 18.9 ns), with
       run high and hold low (pd_race at commit d0dfe75, edge -5 ns)
     - The tail and the output stage's sink both took vbn, and the spike
       ended only when fire fell.
     - The comparator takes the spike as a quench input that pulls its
       output to the not-firing state without bias, and the chain times
       the spike from its own latch.
   * - Dead time 48 ns at 5 MHz and 49 to 55 ns at the 5 nA slope after
       the quench (carry_7f and deadtime, five corners)
     - The reset started 10 ns after fire, through two starved stages, and
       the comparator's decision took about 43 ns at the 5 nA slope.
     - The reset and the spike are taken from the fire latch, and the two
       starved stages only time the latch's clear (6.4 to 9.0 ns of reset).
       The comparator was changed next.
   * - Comparator decision 42 to 47 ns at the 5 nA slope, 148 to 200 ns at
       300 pA (comparator with a node model, five corners)
     - The output stage tripped 1.4 to 1.9 mV past the pair's balance,
       because its sink was a copy of the tail, and the pair's output carried
       the 1/0.25 um stage's gate.
     - The second stage compares the pair's output with a copy of itself on
       the diode node (MP6 against MP11 with a mirrored sink), the tail is
       2 uA (two units, generator 20 uA into twenty units) and the pair is
       2.3/1 um. Decision 22 to 26 ns at 5 nA.
   * - A latch for positive feedback after the decision drew 25 uA once set,
       and stopped the whole pixel at 'timestep too small' in its snap
     - The pair's output fell below the tail, so MN2 conducted backwards.
     - Latch removed; the second stage above gives the speed instead.
   * - Parking the mirror's diode node low in power-down, to stop the enable
       pulse, drew 46 uA through the clamp and kicked sense to 1.35 V at
       enable
     - The clamp, the mirror and the pair then form a path to ground, and
       MN1's inverted channel couples into sense.
     - Dropped. The enable pulse stays open (section 1).
   * - Whole-pixel runs stopped at 'timestep too small' again with the new
       comparator, at slow in function and at fast in deadtime
     - The charge tolerance (chgtol) defaults to 1e-14 C, above the 6 to
       9 fC that the sense node swings, so the truncation error of the
       fF-level nodes was never controlled, the step grew and Newton failed
       at the next event. The bias source's clipped expression of v(pd) had
       a kink where pd rests, which stopped function at slow on its own.
     - chgtol 1e-16 with gear at reltol 1e-4, and the bias source is a
       linear function of an inverter of pd. reltol 1e-5 is no longer
       needed. chgtol 1e-15 still stopped function at typ and sf, carry_7f
       at slow and sf and deadtime at sf; trtol 1 at reltol 1e-4 stopped
       function at slow.
   * - The reset node error read 5.5 mV at the release (deadtime, slow)
     - The reset gate's edge kicks the node by about 5 mV as the switch
       opens, and the figure was taken at the gate's midpoint.
     - Taken 1 ns before the release, where it reads 0.1 to 0.4 mV.
   * - The spike-width measure voided every F1 run on the earlier circuit
     - pulses.ctl needs each pulse to fall, and the F1 spike never did.
     - widest.ctl ends a pulse still high at the end of the window.
   * - Without the counter memory's inner start values, function, memory and
       wake stopped within 2 ns at fs
     - A start from 0 V (uic) on every slice node.
     - The start values stay. They name the extracted nets (xslice0_b),
       because signoff does not rename probes of the drawn cell below the
       pixel's SPICE level (signoff/pending, pixel_schematic_benches).
   * - A first drawn counter memory counted at fast only (rcm, 256 errors
       at typ, slow, sf and fs; B's excursion 34 to 51%)
     - The slices were spread over 12 by 74 um, so the control lines
       carried 25 to 39 fF and a, b, s and q 15 to 23 fF, against the 0.3
       to 2 fF wire estimates that the driver and the write path were sized
       for. At typ phase_w was high for 0.5 ns of a 5 ns spike.
     - Redrawn in four rows per cell with one hand-chosen track per net
       (4,091 um2, 542 fF of wiring), and the driver's phase, hold and
       enable stages, the sum gate and the write path resized for the drawn
       loads. rcm passes at every corner.
   * - Control lines at 50 to 65 fF in the redrawn array
     - Sidewall coupling between lines 0.45 um apart over 146 um.
     - Lines spaced 1.2 um apart, 17 to 34 fF. The 10 to 15 fF target is
       not met.
   * - Magic's extraction ran for over 16 minutes without finishing
     - A 0.26 um wide Metal1 rectangle from an NMOS pin up to its via.
     - A 0.2 um Metal1 line with a 0.22 um pad at the via.
   * - Power-down current 48.6 nA at fast against the 50 nA limit
       (powerdown, extracted counter memory: comparator 1.6, decode 5.5,
       reset chain 3.0 and counter memory 38.3 nA, from a transient with
       each block on its own supply)
     - The resized counter memory: wider sum gate, write path and driver,
       and the minimum-length PMOS pass gates of the read and write paths,
       which see the full supply between a stored one and the column held
       low.
     - Met, with 1.4 nA of margin. The counter memory is over its 20 nA
       target, and stacking the phase_w and phase_a_b pull-ups and
       narrowing the sum gate's PMOS are the next steps.
   * - Off PMOS made short for leakage leaked more than long ones
     - In this kit a longer channel lowers the NMOS threshold (0.52 nA at
       L = 0.13 um against 5.5 nA at 0.5 um, w = 0.15 um, ff, 85 C,
       1.32 V), but raises the PMOS one (0.70 nA at 0.13 um, 0.12 nA at
       0.5 um, 0.054 nA at 1 um). These are single-device operating points
       from the kit's models, run while the counter memory was resized.
     - Off NMOS are of minimum length or stacked, and off PMOS are long or
       stacked.
   * - The first layout script read the netlists and routed them through
       channels
     - A general router, which the project does not use.
     - Rewritten with every device and track written in the script.
   * - Reset of 4.51 ns at ff, 1.32 V, -20 C against the 5 ns row (deadtime,
       corner crossing record, run A)
     - The starved stages are fastest at fast and cold, which no sign-off
       corner combines.
     - Both timer loads widened by 25% (1.25/1 um), 5.18 ns there and
       9.0 ns at slow.
   * - deadtime and wake stopped within 2 ns at 85 C and 1.08 V (ss and ff),
       and deadtime at fs once the timer changed
     - A uic start with the reference lines and the sense node at 0 V.
     - The fixture starts vc, vref and sense at their levels, and the
       leakage bench always starts from an operating point.
   * - Reset switch off current 33.9 pA at ff, 1.08 V, 85 C against the
       10 pA stretch row (leakage, corner crossing record, run D)
     - At the low supply the off switch's gate is only 0.13 V above VC.
     - Open, listed in signoff/pending. The stretch row's corner (fast,
       1.32 V) reads 1.56 pA.


6 Model, sequencer and flow
===========================

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The model fired its first spike after a gr low time early (52 ns
       against 952 ns for 10 nA after 1 us), or never again once the held
       time's charge passed the trip charge (sequencer testbench, and the
       model's known-answer test of a held node)
     - The model credited the node with the photocurrent's charge over the
       whole time gr had been low, because it asked whether the node was
       free at the end of an interval and not at its start.
     - Only an interval free from its start counts, and a node that was
       held starts its ramp at VC. The unit test keeps the case.
   * - The dead time at 300 pA read 85 to 105 ns from the VREF crossing
       (deadtime bench), and would have put a 1/Iph term into td
     - The comparator trips 0.35 to 1.26 mV below VREF, and the node takes
       50 ns or more at 300 pA to cover that.
     - The model bench times the dead time from the comparator's DC trip
       level and counts the ramp to it as charge, which gives 40 to 55 ns
       at 300 pA.
   * - A KLayout DRC of the sequencer's block gave 15 markers (trial runs
       of flow/run_flow.sh with the density rules on, not kept)
     - The kit's density rules (Activ, GatPoly, Metal1 to Metal5 and
       TopMetal density), written for a filled chip.
     - The flow script runs the kit's deck with its density rules off and
       counts every other marker.
   * - The comparator's input noise read 62,350 uV at sf against 91 to
       152 uV at the other corners (model bench, build/work/me/model3)
     - The noise deck set sense at the DC trip level from the 0.1 mV sweep,
       but the transition is a few microvolts wide there, so the operating
       point sat near a rail with a gain of 0.011 in place of about 5e5.
     - A bench loop through 1 GOhm and 1 F holds the output mid-swing for
       the operating point and opens above a few nHz. 83 to 153 uV at
       every corner.
   * - The sequencer's testbench had to let 0 to 3 spikes through in a dark
       frame and to switch the light off while gr was low
     - The model's held-node bug above.
     - Both removed once the model was fixed. The dark frame must now give
       exactly 0 spikes.

7 Power-down, waking, window start and saturation
=================================================

The figures of this section come from scratch decks that split the pixel's
supply by block and list each device's drain current at fast (power-down,
100 us shortened to 20 us) and from the wake and window_start benches, all
on the schematic of the counter memory, on 2026-12-23. They were not kept.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Power-down 48.8 nA with 0x00 written and 66.3 nA with 0xFF at fast,
       of which the counter memory drew 38.4 and 55.9 nA
     - Each slice's sum gate had one off PMOS of 0.3/0.13 um across the
       supply in each branch (1.4 to 1.6 nA each), and a stored one leaked
       through the column pass PMOS into a column held low and through the
       write gate's PMOS into the sum.
     - The sum gate's pull-ups sit behind a stacked header and its
       pull-downs behind a stacked footer, both off while sleep (the
       pixel's hold) is high; the column, write and output pull-ups are
       stacks of two. 31.5 and 33.8 nA on the schematic, and 31.0 and
       33.3 nA with the redrawn RCM extracted (powerdown in the CI run of
       commit 654b3dc), against a 30 nA target that is not met.
   * - Stacking two 0.3/0.13 um PMOS saved only a third: 0.48 nA against
       0.70 nA for one 0.15/0.13 um device
     - In this kit the stack effect of off PMOS is weak, while a longer
       channel raises the PMOS threshold.
     - The write gate's PMOS became two 0.15/0.5 um devices, and the other
       stacks use 0.25 or 0.5 um where speed allows.
   * - Waking from power-down with the window open fired one spike with the
       node 5 to 50 mV above VREF (a 42 mV fall at slow, 43 mV at fast)
     - As the bias line recovers and the tail turns on, the input pair's
       channel charge forms under MN1 and is drawn from the free node.
     - MN21, 0.6/0.4 um with its source and drain on run, releases a
       matching charge into sense as run rises, before the tail draws it.
       The net step is +2.7 mV at slow and +8.2 mV at fast, upwards, and
       the transient low is 3.5 to 5.3 mV below the start while run is
       still low.
   * - Every window's first period began 48 mV (slow) and 54 mV (fast)
       low in the dark
     - The reset released the node when gr rose, before run and the tail.
     - hold falls through a starved delay (MN34 and MP32 of 0.15/4 um) that
       holds the reset 13 to 19 ns after gr rises, while rising at once.
       The node then moves 1.9 to 5.2 mV over the first 50 ns, mostly the
       reset switch's own release (window_start in the CI run of commit
       654b3dc).
   * - After a wake-up with the node 0.3 V below VREF under light, the next
       period ran 6 to 7% short (117 ns against 125 ns at slow and fast)
     - The first spike comes 26 to 66 ns after the release, while the bias
       line is still settling, and the rest of the pair's charge is drawn
       from the free node as the tail current keeps rising.
     - None. Every spike is counted and the periods after it are normal;
       wake_far_period holds it within 10%.
   * - The model bench's leakage deck failed its operating point at slow
       ('timestep too small' at the first point, CI run of commit 190bb0d),
       so linearity and agreement had no value there
     - The saturate latch in the driver and the hold delay in mode_decode
       added states with no unique operating point, and the deck starts
       from one at every corner.
     - The fixture gives both their idle levels as initial values, as it
       does for the other latches.

8 Simulation time
=================

The figures of this section come from copies of the benches' decks run at
slow on 2026-12-23 while the sign-off was made cheaper, with ngspice's own
count of time points, and from the benches as committed where a bench is
named. They were not kept.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - A 20 ns maximum step in place of 2 ns cut the carry bench by only
       2% of its time points (11,792 against 12,232 accepted)
     - A spike takes about 1,000 accepted points at steps of 2 to 15 ps
       over some 30 ns, as the write, the carry, A's update and the reset
       follow one another, whatever the maximum step. Only the quiet ramps
       are bounded by it.
     - Kept, with KLU: the mismatch sample fell from 5,181 to 4,072
       accepted points and its time by 24%. The benches' fixed events
       (start, write, window and read) and their spikes set the rest.
   * - A charge tolerance of 1e-15 C halved the time points, and a
       truncation factor (trtol) of 14 cut them by a fifth, but both
       stopped a mismatch sample at 'timestep too small' on the
       photodiode's junction during a reset
     - The reset pulls the sense node through 0.3 V in about a
       nanosecond, and a looser tolerance lets the step run past it.
     - Both stay at their values (chgtol 1e-16, trtol 7), with reltol
       1e-4.
   * - The counter memory's own bench stopped at 'timestep too small' on
       its spike input with a maximum step of 5, 10 or 20 ns, with KLU or
       Sparse 1.3
     - Not found. Each stop came at a spike's rising edge from its source,
       at 1.1 to 5.5 us depending on the step and the solver, and none
       came at 1 ns.
     - rcm.sp keeps 1 ns, with KLU.
   * - Presetting the mismatch sample's node 60 mV above VREF, opened
       100 ns after gr rose, made the sample slower, not faster, and moved
       its rate by 1%
     - At a 20 ns step the first ramp costs some 40 points, less than the
       switch's two edges, and the switch's junctions add capacitance to
       the node.
     - The mismatch sample keeps its ramp from VC and no switch on the
       node.
   * - A power-down run of 0xFF as the first word of the bench reported one
       wrong bit although the word read back was 0xFF
     - readout.ctl compared each bit with floor() of the expected word, and
       a word passed to the bench as 255.0 arrived as 254.99999999999997.
     - The expected word is rounded before its bits are taken, with a
       test case just under 165.
   * - wake_far with its power-down held for 24 us found its second and
       third spikes at the time of the first, and stopped on a division by
       zero
     - periods.ctl started each search 1 ps after the last crossing, and
       at 24 us that picosecond fell below the printed time's resolution.
     - The search starts 1 ns after the last crossing, with a test case at
       24 us.
   * - With a 20 ns maximum step, 3 of the 60 mismatch samples (25, 43 and
       48) stopped at 'timestep too small' on the photodiode's junction or
       on vc during a reset, in the CI run of commit ccbe73f
     - As with the looser tolerances above, a long step on the ramp before
       the crossing leaves the reset's steep fall without a converging
       step. Sparse 1.3 at 20 ns stopped sample 48 alone, KLU at 2 ns none
       of the three.
     - The mismatch bench keeps 2 ns, with KLU, and all 60 samples ran
       through at 2 ns before the next CI run. Every other bench at 20 ns
       ran through at every corner in the same CI run.


9 The drawn tile
================

The figures of this section come from the working tree of 2026-12-24 that
drew the comparator, the reset chain and the mode decoder and placed them
with the counter memory as one tile: the blocks' DRC and LVS through the
sign-off command, copies of the function bench's deck at typ with the
extracted tile (capacitors removed from one net at a time, or a third tail
unit added by hand), the deadtime bench at slow on schematic copies of the
reset chain, the faults' benches on copies of the project with each patch
applied, and copies of the CI run's wake_above and deadtime decks with a
capacitor added by hand. They were not kept.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - With the front end drawn, the comparator took 40.0 ns from the node
       crossing VREF to fire_raw at the 5 nA slope at typ, and the dead
       time was 51.4 ns against the 45 ns row (about 22 ns of decision on
       the schematic)
     - The first stage's output (out) is a high-impedance node in weak
       inversion, so its delay goes with its capacitance over the tail
       current. Its wiring came to 8.5 fF against the schematic's 0.5 fF
       estimate, 2.5 fF of it to run and 1.4 fF to the gr and power_down
       lines that crossed the comparator. Without out's wiring the
       decision took 27.3 ns, without diode's (15.9 fF) 37.8 ns, without
       sense's (7.25 fF) 37.4 ns, and with a third tail unit 33.6 ns.
     - The mode decoder moved beside the channel, so gr and power_down no
       longer cross the comparator (39.0 ns). The comparator was drawn
       again with each drain rising straight into the mirror contact above
       it, no switching line beside out or diode, and the ports below the
       pair: out fell from 7.33 to 1.17 fF, diode from 13.26 to 4.65 fF
       and sense from 4.54 to 2.11 fF in the comparator alone. A third
       tail unit (MN22) raises the tail from 2 to 3 uA on the same bias
       line. Alone, on a block deck with 45 fF on sense, the decision fell
       from 47.3 to 28.2 ns at typ. A first redraw with one tall logic row
       brought out to 1.01 fF but decide to 7.39 fF and the decision to
       38 ns, so the logic sits in two rows.
   * - The tile's first DRC found the ring's p+ taps drawn as transistor
       diffusion, N-well too near a block's taps where two blocks shared a
       rail, merged vias on that rail, and a block's supply pad 0.07 um
       from the channel's vref line
     - The ring used Magic's pdiff beside psd in place of the substrate
       tap type alone, and blocks that share a rail each bring their own
       N-well and vias to it.
     - The ring is drawn in psd alone, stacked blocks keep their own rails
       0.75 um apart (each reaches the straps through its own pads), and
       the lowest block stands 0.54 um above the channel.
   * - The two by two array's LVS found none of its ports
     - A port's label must lie on a shape of the top cell, and the array
       held only instances.
     - Each of the array's labels sits on a short piece of its layer in
       the array's own cell.
   * - The planted slow_chain fault, a schematic edit, no longer reached
       the benches once every pixel bench simulated the extracted tile; a
       layout fault that doubles both starved gates' length (5 um, which
       fits the row) gave a dead time of 42.7 ns at slow, inside the 45 ns
       row
     - The benches read the layout, not the schematic, and a longer
       starving device only doubles the two stages' 9 ns.
     - The fault is planted in both views as a different slip: the first
       stage's long NMOS gate lands on the stage's own output (one poly
       stripe with the PMOS gate of its column), which gave 59.4 ns at slow
       on the schematic copy, and on the drawn tile a dead time of 69.4 ns
       and a model linearity of 4.11% at slow. quench_half is planted in
       both views too.
   * - quench_half, MN14 left out of the redrawn comparator, was not caught:
       pd_race's widest spike was 11.64 ns against 11.67 ns undisturbed at
       slow, and 8.754 against 8.753 ns at fast
     - Not found. The redrawn comparator's decide node carries 2.3 fF of
       wiring against 3.4 fF before, which may let the second stage's
       other pull-downs end fire_raw in time, but this was not checked.
     - The fault stays in, listed in signoff/pending as not caught. A
       second circuit fault, charge_return (MN21 left out of both views),
       makes the wake with the node 5 or 20 mV above VREF fire at slow and
       fast (the node fell 24 and 11 mV below VREF at slow), and
       wake_above catches it.
   * - Pixel benches run on the schematic (--schematic) stopped at
       'timestep too small' on vc at 1.51 us in the memory bench at typ
     - The leaf schematics no longer carry the estimated wire loads, which
       LVS refuses as ideal capacitors, so some nodes hold only device
       capacitance.
     - None. Every pixel figure comes from the extracted tile, and the
       schematics serve LVS and the model's reading of the circuit.
   * - On the redrawn comparator, the wake with the node 5 mV above VREF
       fired one spike at slow, and at 5 and 20 mV at fast (row
       wake_above, CI run of commit b4415aa), while the node stayed 2.2 to
       17.6 mV above VREF
     - Not confirmed. In power-down both first-stage nodes sit near vdd.
       As the tail starts, out, now carrying 1.17 fF of wiring, is pulled
       down by MN2 before the mirror's node, which carries the mirror's
       gates and dummies, has fallen to let MP2 conduct, and the second
       stage takes out below diode for a decision.
     - Open, in signoff/pending. 6 fF added from out to vss in copies of
       the CI run's decks cleared all three cases (no spike) and gave a
       dead time at the 5 nA slope of 43.6 ns at fs, against 45 ns; 3 fF
       left the fast 5 mV case firing. A capacitor, or a second stage
       enabled a fixed delay after run as F26 proposes, is still to be
       drawn.
   * - The leakage bench stopped at 'unknown subckt' on reset_chain in the
       CI run of commit b4415aa, and its stretch row was not measured
     - The bench takes the reset chain alone, and once the pixel was listed
       as one drawn cell the configuration no longer listed the reset
       chain.
     - The reset chain is listed again, with its layout, and the bench gave
       1.42 pA at fast (`signoff sim signoff/toktally.toml leakage --corner
       fast` on the next commit).
   * - The tile's first sense pin, a Metal5 pad at the sense line's upper
       end, would have landed inside the comparator's own vss shield once
       the comparator moved to the top of the column
     - The pad was placed at the end of the line nearest the comparator.
     - The pad sits at the line's lower end, at the reset chain's port, in
       a window of the sense line's shield.
