=============================================================================
model.rst : real-number model record
=============================================================================

1 Model and bench
=================

The real-number model (model/toktally_model.sv) fires a spike each time the
photocurrent, less the node's net leakage, has taken C (VC - VTRIP) from
the sense node since its release. The spike ends, and the node is released
again, a dead time td(Iph) after that trip, so the period is

    T = C (VC - VTRIP) / (Iph - Ileak) + td(Iph)

td is interpolated in log(Iph) between the three measured slopes and held
at the end values outside them. gr low holds the node at VC, power_down
turns the comparator off, and a spike cannot end earlier than the wake-up
time after power_down falls. The count takes one more at each spike, a
write loads it from the column and a read drives it onto the column. The B
cells are static, so the count is kept through power-down.

The model bench (benches/model_bench.py, bench model of the sign-off
configuration) runs once at each corner and simulates the blocks through
the sign-off command's header and netlist, on the whole extracted tile
(the comparator alone for the offset and noise decks). It inlines each
deck's includes and gives the tile's inner nets their extracted names
(xdut.xrst.reset_b is xdut.xrst_reset_b), as the sign-off command does for
plain decks. Its block runs are given in the following table. The decks
are in benches/model/, except the offset and wake benches, which it runs
as they are. The parameters of section 2 were taken before the front end
was drawn; the CI record's model figures are on the tile.

=============  ====================================================  ==================================
Deck           Circuit and stimulus                                  Parameters
=============  ====================================================  ==================================
offset.sp      the offset bench, comparator alone, no mismatch       trip_v, from offset_mv
dead.sp        whole pixel from just above trip_v, three slopes      dead times, reset_ns, charge_fc
leak.sp        whole pixel in the dark, node forced mid-swing        leak_pa, run_na
powerdown.sp   whole pixel in power-down, 2 us transient             powerdown_na
wake.sp        the wake bench, 20 mV of overdrive                    wake_ns
noise.sp       comparator alone at its trip level, .noise            noise estimate of the datasheet
period.sp      whole pixel at 1 nA, two whole periods                transistor period for agreement
=============  ====================================================  ==================================

The dead time is timed from the node's crossing of the comparator's DC
trip level, not of VREF. The comparator trips 0.35 to 1.26 mV below VREF,
and at 300 pA the node takes 50 ns or more to cover that, which the VREF
crossing of the dead time bench counts as dead time. Here it belongs to the
charge, which scales as 1/Iph like the rest of the ramp. The charge is what
5 nA less the leakage removes over a whole ramp from the reset release to
the next crossing. It therefore includes the kick of the reset gate at the
release and the comparator's input charge.

The bench writes the parameters to model_params.txt in its run folder,
runs the model in Icarus at 13 currents spaced evenly in logarithm from
300 pA to 5 nA and at 1 nA, and prints model.linearity_pct (the largest
deviation from an ordinary least-squares line through the 13 rates, in
percent of the line) and model.period_error_pct (the larger of the model's
errors against the two transistor periods at 1 nA). Its measurement code
(benches/model_measure.py) is tested in tests/test_model.py against the
4.24% of f = I / (Q + I td) with Q = 9 fC and td = 60 ns, in either order
of the points, and on garbled input. The model's own equations are tested
there against hand-computed periods, with and without leakage, and after a
gr low time under light.

2 Parameters and figures
========================

The figures below come from `signoff sim signoff/toktally.toml model
--corner typ,slow,fast,sf,fs -j 3 --out build/work/me/model3` on
2026-12-23, on the working tree that became commit bd36ffe (its noise
deck changed afterwards, which moves no figure of this record). The CI
runs of commits bd36ffe and f3c0ba3 (clean clones, 2026-12-23) gave the
same parameters and figures to the digits printed here, except the
agreement at slow, 0.021% in both but 0.0212% against 0.0208% in the run of
f3c0ba3, which takes the trip level from the offset bench's printed offset.
The parameters at each corner are given in the following table.

==========================================  =======  =======  =======  =======  =======
Parameter                                   typ      slow     fast     sf       fs
==========================================  =======  =======  =======  =======  =======
Charge per period Q, fC                     8.580    8.553    8.849    8.376    9.885
Trip level VTRIP, mV                        649.25   649.65   648.75   649.55   648.95
Node capacitance Q / (VC - VTRIP), fF       28.53    28.48    29.37    27.88    32.83
Net node leakage Ileak, pA                  -68.7    -15.5    -276.4   -15.6    -275.9
Dead time at 300 pA, ns                     42.50    55.03    40.22    47.35    43.69
Dead time at 1 nA, ns                       36.79    44.37    35.23    38.24    38.90
Dead time at 5 nA, ns                       28.47    32.27    28.09    28.45    31.38
Spike (reset) width, ns                     7.39     9.03     7.54     7.40     10.34
Wake-up, 20 mV overdrive, ns                55.2     77.7     36.7     64.2     47.7
Supply current integrating, uA              2.60     2.25     3.05     2.42     2.73
Supply current in power-down, nA            1.19     0.12     48.37    0.47     6.63
==========================================  =======  =======  =======  =======  =======

The leakage is negative (it discharges the node) because it includes the
bench photodiode's junction, which is a dark current of the sensor and not
of the pixel. The pixel's own net leakage, less that junction, is +0.72 pA
at fast (leakage bench). The model's figures are given in the following
table.

====================================  =======  =======  =======  =======  =======  =====
Figure                                typ      slow     fast     sf       fs       Limit
====================================  =======  =======  =======  =======  =======  =====
Linearity, 300 pA to 5 nA, %          1.616    2.081    0.990    1.903    0.996    3
Model period at 1 nA, ns              8065.6   8466.8   6967.9   8285.5   7785.7
Transistor periods at 1 nA, ns        8063.1   8465.3   6967.3   8283.2   7775.1
Agreement at 1 nA, %                  0.031    0.021    0.009    0.027    0.137    3
====================================  =======  =======  =======  =======  =======  =====

Linearity is met at every corner, and the 1.5% design target is missed at
slow (2.08%) and sf (1.90%), where the dead time at 300 pA is longest. The
largest deviation sits at 300 pA, where the fitted line is smallest. The
rates and their fits at every corner are shown below (`make rate-plot
MODEL_RUN=build/work/me/model3/spec/model`).

.. image:: rate_vs_current.png

3 Step of the transistor run
============================

The transistor run at 1 nA covers two periods of about 8 us. When it was
set up, every other whole-pixel bench ran at a 2 ns maximum step. Its
period at typ at four maximum steps is given in the following table. The 2, 20 and 50 ns
rows come from the composed deck of the typ run of build/work/me/model1,
run again with ngspice at each step, and the 10 ns row from the bench with
MODEL_PIXEL_STEP=10n (build/work/me/model10n). The times are wall times on
a loaded machine, one thread each.

============  ================  =================  ===========
Maximum step  First period, ns  Second period, ns  Run time, s
============  ================  =================  ===========
2 ns          8063.25           8063.28            125
10 ns         8063.2            8063.2             69
20 ns         8063.08           8063.11            67
50 ns         8062.61           8062.63            62
============  ================  =================  ===========

At 20 ns the period moves by 0.17 ns (0.002%) and the run takes half the
time, so the bench uses 20 ns. Beyond it the run is no faster, because the
spikes and the reset set the step. The same trial on four mismatch samples
at slow (10 ns against 2 ns, build/work/me/mm10 and mm2) changed the rate
by 0.02% and saved no time, because the mismatch bench's column write,
spikes and readout set its step. The benches without a race now run at
20 ns as well, with KLU (CI time record, section 3).

4 Transistor pixel at the linearity currents
============================================

`make pixel-linearity` runs the model bench at typ and then the transistor
pixel for one whole period at each of the 13 currents (benches/pixel_rates.py,
at the bench's 20 ns step). The record below is from `python3
benches/pixel_rates.py build/work/me/model1/spec/model/typ --out
build/linearity/pixel --jobs 3`, the target's second step run on the typ
model run of build/work/me/model1, whose parameters equal those of
section 2.

===========  ==========  ==========  ==============
Current, nA  Pixel, kHz  Model, kHz  Model error, %
===========  ==========  ==========  ==============
0.3000       42.9074     42.8904     -0.040
0.3793       52.1143     52.0942     -0.038
0.4795       63.7454     63.7218     -0.037
0.6062       78.4363     78.4089     -0.035
0.7663       96.9885     96.9571     -0.032
0.9688       120.4130    120.3759    -0.031
1.2247       149.9813    149.9380    -0.029
1.5483       187.2929    187.2417    -0.027
1.9574       234.3589    234.2959    -0.027
2.4746       293.6987    293.6213    -0.026
3.1284       368.4626    368.3773    -0.023
3.9550       462.5946    462.5158    -0.017
5.0000       581.0069    580.9717    -0.006
===========  ==========  ==========  ==============

The transistor pixel's linearity by the same definition is 1.647%, against
the model's 1.616%. The model is slow by 0.006 to 0.040% over the range.
The other corners were not run this way.

5 Block runs, dead time and noise
=================================

The model bench's block runs keep the whole extracted pixel, so the spike
net carries the counter memory's real load, and its dead time and leakage
decks now run at a 20 ns maximum step with KLU (CI time record, section 3).
The noise deck names Sparse 1.3, because KLU breaks .noise. The figures of
this section come from the CI run of commit af7b9fe.

The model's dead time at 5 nA is timed from the trip level and the dead
time bench's from VREF, so the bench's figure also holds the ramp from
VREF down to the trip level, (VREF - VTRIP) C / (5 nA - Ileak). With that
share taken off, the two must agree within 1.5 ns. They are given in the
following table.

======  ===============  ===============  ===========  ===========
Corner  deadtime, ns     model, ns        Share, ns    Residual, ns
======  ===============  ===============  ===========  ===========
typ     32.51            28.65            4.36         -0.50
slow    34.02            32.49            2.05         -0.52
fast    34.98            28.24            7.21         -0.47
sf      30.77            28.64            2.59         -0.46
fs      37.11            31.53            6.72         -1.14
======  ===============  ===============  ===========  ===========

The residual, 0.5 ns and 1.1 ns at fs, is the difference between the two
benches' preset levels and the node's capacitance at the two levels, well
below the 10 ns that moves linearity by about 0.5%.

The planted fault slow_chain_model (the width timer's gate loads drawn
10 um long) moved the model's linearity to 2.62 to 5.06% over the five
corners in the same run, above the 3% limit at three of them and most at
slow, 5.06%, 2.06 points over it, so the sign-off caught it on the
linearity row. The
comparator's input noise from the Sparse 1.3 deck is 115.9, 83.33, 152.8,
95.0 and 141.7 uV rms at typ, slow, fast, sf and fs, equal to the CI run
of commit 654b3dc to the digits of the datasheet's noise table.
