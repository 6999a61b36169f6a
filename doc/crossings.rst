=============================================================================
crossings.rst : blocks at the crossings of the specified ranges
=============================================================================

1 Corners
=========

The sign-off corners put slow process with cold and low supply and fast
process with hot and high supply. The other crossings that the ranges of
1.08 to 1.32 V and -20 to 85 C allow, and passives against transistors,
are added by sweeps/corners.toml and run outside CI by `make crossings`. The
corners are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - slow
     - ss
     - 1.08
     - -20
     - wcs
   * - ss_hot_low
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_cold_low
     - ff
     - 1.08
     - -20
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_cold_high
     - ff
     - 1.32
     - -20
     - bcs
   * - fast
     - ff
     - 1.32
     - 85
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - ss_passives_bcs
     - ss
     - 1.08
     - -20
     - bcs

2 Runs
======

Each block's shortest bench ran once at every corner above: the comparator
(offset, 60 mismatch samples), the front end with its reset chain
(deadtime), the reset switch (leakage), power-down and wake (powerdown,
wake), the whole pixel through the 0x7F carry (carry_7f) and the drawn
counter memory alone (rcm), every pixel bench on the extracted counter
memory. The runs were the following, all on 2026-12-22 and 2026-12-23.

* Run A, `make crossings` at commit d684817, every bench and corner.
* Run B, `signoff sim sweeps/pixel.toml deadtime --corner
  ff_cold_high,ff_cold_low,ss_hot_low,fs,slow,fast -j 6` on the reset timer
  of commit 773ced3, with the fixture of commit d684817.
* Run C, `signoff sim sweeps/pixel.toml deadtime wake leakage --corner
  fs,ss_hot_low,ff_hot_low -j 8` at commit 773ced3.

Run A found two faults, which commit 773ced3 mends. The reset lasted
4.51 ns at ff_cold_high and 5.57 ns at ff_cold_low, against the 5 ns of the
reset_width row, so the timer's two gate loads were widened by 25%. wake and
deadtime stopped within 2 ns at ss_hot_low and ff_hot_low, because the
reference lines and the sense node started from 0 V (a uic start), and after
the timer change deadtime stopped the same way at fs. The fixture now starts
them at their levels. The carry, offset, power-down and counter memory
figures of run A are from the timer before the change, which those benches
do not depend on beyond the dead time.

3 Results
=========

The figures are given in the following tables, with the run that made each.
Every run at every corner met its row, except the leakage runs listed in
section 4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma, mV (A)
     - Power-down, nA (A)
     - Retention, bits (A)
     - Carry 0x7F miscount (A)
     - Carry rate, MHz (A)
     - Counter memory errors (A)
     - B excursion, % (A, rcm)
   * - slow
     - 4.02
     - 0.12
     - 0
     - 0
     - 8.39
     - 0
     - 14.4
   * - ss_hot_low
     - 4.07
     - 1.05
     - 0
     - 0
     - 7.63
     - 0
     - 23.4
   * - ff_cold_low
     - 4.01
     - 1.32
     - 0
     - 0
     - 8.67
     - 0
     - 7.9
   * - ff_hot_low
     - 4.05
     - 41.4
     - 0
     - 0
     - 7.89
     - 0
     - 8.6
   * - ff_cold_high
     - 4.00
     - 3.05
     - 0
     - 0
     - 8.94
     - 0
     - 8.5
   * - fast
     - 4.02
     - 48.6
     - 0
     - 0
     - 8.32
     - 0
     - 9.1
   * - ff_passives_wcs
     - 4.02
     - 48.6
     - 0
     - 0
     - 8.32
     - 0
     - 9.1
   * - ss_passives_bcs
     - 4.02
     - 0.12
     - 0
     - 0
     - 8.39
     - 0
     - 14.4

The dead time and the reset on the final timer are given in the following
table (dead time at the 5 nA, 1 nA and 300 pA slopes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - 5 nA, ns
     - 1 nA, ns
     - 300 pA, ns
     - Reset, ns
   * - slow
     - B
     - 33.7
     - 53.4
     - 84.9
     - 9.03
   * - ss_hot_low
     - C
     - 39.6
     - 62.4
     - 91.4
     - 12.02
   * - ff_cold_low
     - B
     - 28.0
     - 49.3
     - 93.6
     - 6.38
   * - ff_hot_low
     - C
     - 35.3
     - 65.0
     - 110.4
     - 9.11
   * - ff_cold_high
     - B
     - 27.6
     - 49.7
     - 95.6
     - 5.18
   * - fast
     - B
     - 34.6
     - 63.6
     - 105.2
     - 7.54
   * - fs
     - C
     - 36.8
     - 62.6
     - 98.0
     - 10.34

Wake-up in run C took 47.7 ns at fs, 65.4 ns at ss_hot_low and 38.5 ns at
ff_hot_low, with the node within 0.85 mV of VREF - 20 mV at the release.
Run A gave 35.7 to 76.5 ns at the other corners. The passive corners gave
the same figures as the transistor corners beside them within 0.1%, except
wake-up, which follows the bias line's resistor and capacitor: 41.4 ns at
ff_passives_wcs against 35.7 ns at fast, and 62.9 ns at ss_passives_bcs
against 76.5 ns at slow.

B's excursion in the counter memory reaches 23.4% of vdd at ss_hot_low, over
the 15% design target, with no count error. The power-down current reaches
48.6 nA at fast, inside the 50 nA limit, and is taken apart in the design
failure record (section 5).

4 Reset switch leakage
======================

The leakage bench did not finish within signoff's time-out at ss_hot_low
and ff_hot_low (run A) or at fs, ss_hot_low and ff_hot_low (run C), where
it started from 0 V (a uic start). It now always starts from an operating
point, which its idle chain and forced nodes have, and run D
(`signoff sim sweeps/pixel.toml leakage --corner
ss_hot_low,ff_hot_low,fs,fast,slow -j 5`, after commit 82fb457) finished at
every corner. The reset switch's off current is given in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Off current, pA
     - Node's net leakage, pA
   * - slow
     - 0.007
     - -0.14
   * - ss_hot_low
     - 0.79
     - 0.63
   * - fs
     - 1.44
     - 0.66
   * - fast
     - 1.56
     - 0.72
   * - ff_hot_low
     - 33.9
     - 32.6

At ff, 1.08 V and 85 C the switch leaks 33.9 pA, over the 10 pA of the
stretch row, which the specification sets at fast (1.32 V) and 85 C, where
it is 1.56 pA. At the low supply the switch's gate sits only 0.13 V above
its source at VC, so the PMOS is less far below its threshold. The stretch
row gates nothing, and the case stands in signoff/pending with its figure.
A gate driven above vdd, or a longer or stacked switch, would be the fix,
at some cost in the node's capacitance and the reset's speed.
