=============================================================================
ci_time.rst : CPU time of the CI run
=============================================================================

1 Measurement
=============

The figures come from the CI run of commit af7b9fe on 2026-12-24, a clean
clone (made under /work, so that the shared folder lies beside it) with an
empty HOME running `bash .ci/run` on 8 cores with one ngspice thread per
run. The time of each run is the wall time from its command file to the end
of its log, read from the files' times. During the rows no more than eight
simulations ran at once, so a run's wall time is its CPU time. The planted
faults run after the rows, all four at once, and their runs are timed the
same way from their own folders; no more than six of their simulations
ran at once, so their wall times are CPU times too. The flow's own runs use up
to two threads, so its figure is its wall time.

The whole run took 322 CPU-minutes, rows and faults, from a clean clone,
and 49.3 minutes of wall time on 8 cores. A last CI run of commit 5db0997,
whose decks differ only in comments, on 2026-12-24 (a clean clone made by
mktemp beside the shared folder, exit 0, SIGNOFF PASS toktally and rcm)
took 316 CPU-minutes and 48.7 minutes, read the same way; the tables
below are those of commit af7b9fe. The CI run of commit 654b3dc
took about 465 CPU-minutes (401 of rows and about 62 of faults) and 73.1
minutes.

2 Per bench
===========

The following table gives each bench's runs and time in both runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Commit 654b3dc, CPU-min
     - Commit af7b9fe, CPU-min
     - Longest run, s
   * - function
     - 5
     - 37.7
     - 21.8
     - 280
   * - memory
     - 5
     - 10.3
     - 5.5
     - 68
   * - carry_7f and carry_ff (two of carry_ff with saturate high)
     - 12
     - 65.3
     - 42.7
     - 235
   * - mismatch
     - 60
     - 114.4
     - 87.8
     - 98
   * - offset
     - 300
     - 3.5
     - 3.5
     - 1
   * - power
     - 1
     - 2.1
     - 1.7
     - 103
   * - powerdown (two words, 201 us)
     - 1
     - 1.6
     - 1.3
     - 76
   * - wake and leakage
     - 2
     - 1.7
     - 1.3
     - 52
   * - wake_above
     - 4
     - 5.0
     - 2.7
     - 44
   * - wake_far
     - 2
     - 8.0
     - 6.0
     - 180
   * - window_start
     - 5
     - 3.0
     - 2.5
     - 33
   * - sat_edge
     - 4
     - 21.1
     - 16.8
     - 263
   * - deadtime
     - 5
     - 11.7
     - 7.9
     - 101
   * - mode_race
     - 17
     - 44.9
     - 28.9
     - 122
   * - pd_race
     - 4
     - 18.3
     - 14.1
     - 218
   * - model
     - 5
     - 32.0
     - 22.3
     - 280
   * - sequencer and reset test
     - 2
     - 0.0
     - 0.0
     - 1
   * - flow
     - 1
     - 1.3
     - 1.4
     - 83
   * - rcm, extracted, with DRC, LVS and extraction
     - 5
     - 18.1
     - 10.5
     - 134
   * - comparator offset on the schematic
     - 60
     - 1.0
     - 0.7
     - 1
   * - total of the rows
     -
     - 401
     - 279.3
     -
   * - planted fault quench_half (pd_race)
     - 4
     -
     - 13.0
     - 204
   * - planted fault slow_chain (deadtime)
     - 5
     -
     - 8.2
     - 106
   * - planted fault slow_chain_model (model)
     - 5
     -
     - 21.0
     - 272
   * - planted fault round_down (sequencer)
     - 1
     -
     - 0.0
     - 1
   * - total of the planted faults
     -
     - about 62
     - 42.2
     -
   * - whole run
     -
     - about 465
     - 321.5
     -

3 What changed
==============

Four changes cut the time, and none removes or moves a row, corner, sample,
limit, at value, hold or planted fault.

- KLU replaced Sparse 1.3 in every transient deck, through the pixel's
  fixture and the counter memory's own bench. It cut a carry run by 15%
  with the same figures. The noise deck of the model bench names Sparse
  1.3, because KLU breaks .noise, and the configuration's shared options
  are unchanged.
- The benches without a race run at a 20 ns maximum step in place of 2 ns:
  function, memory, the two carries, power, the three wake benches,
  leakage, deadtime and the model bench's dead time and leakage decks. The
  race benches (mode_race, pd_race and sat_edge) keep 2 ns and no preset.
  The mismatch sample keeps 2 ns, because at 20 ns three of its 60 samples
  stopped at 'timestep too small' on the node's reset, and the counter
  memory's bench keeps 1 ns, which it needs for the same reason (design
  failure record, section 8).
- The undisturbed first run of mode_race and pd_race ends at 420 ns, after
  its one measured spike, in place of 600 ns. The mode race's decision
  point was bisected again and CI runs its new edge (mode race record,
  section 2.4).
- The project's rows and the planted faults are listed longest first,
  since the sign-off command queues runs in the order of the rows.

The maximum step bounds only the quiet ramps. A spike takes about 1,000
accepted time points at steps of 2 to 15 ps over some 30 ns, and a column
write, a window edge or a read a few hundred, whatever the maximum step,
so the benches that fire many spikes gained from KLU alone. Each changed
bench was compared at one corner with its figures at 2 ns and Sparse 1.3,
from `signoff sim` runs of the two working trees on 2026-12-23, in the
following table. No figure moved by more than the error control's own
noise.

=============  ======  ================================  ==========================
Bench          Corner  Figure                            2 ns, Sparse / 20 ns, KLU
=============  ======  ================================  ==========================
function       slow    errors, spikes, dead_ns           0, 15, 33.936 / 0, 15, 33.94
carry_7f       slow    rate_mhz, dead_ns                 8.07693, 21.1075 / 8.0769, 21.107
carry_7f       slow    b_excursion_pct, charge_fc        6.56083, 8.72887 / 6.5606, 8.7289
carry_ff       slow    miscount, spikes, rate_mhz        0, 11, 8.0769 / 0, 11, 8.0771
memory         slow    errors                            0 / 0
deadtime       slow    dead at 5 nA, 1 nA, 300 pA, ns    34.017, 53.981, 86.288 / 34.021, 53.972, 86.303
deadtime       slow    reset_ns, vc_error_mv             9.0262, 0.1526 / 9.0261, 0.1526
power          typ     power_uw, rate_mhz                3.9204, 1.1675 / 3.92, 1.1674
wake           slow    time_ns, node_error_mv            82.309, 0.6511 / 82.258, 0.6506
wake_above     slow    margin_mv at 5 and 20 mV          0.9254, 15.973 / 0.9452, 15.973
wake_far       slow    first_ns, period_error_pct        66.242, 5.9615 / 66.209, 5.9834
leakage        fast    reset_pa, node_pa                 1.5592, 1.7111 / 1.5592, 1.7111
model          slow    linearity_pct, period_error_pct   2.0297, 0.0183 / 2.0307, 0.0173
model          slow    dead_5na_ns, charge_fc            32.483, 8.8349 / 32.492, 8.8348
mismatch       slow    rate_mhz, samples 1 and 2         1.2151, 1.2402 / 1.2153, 1.2404
pd_race        slow    -1 ns: every figure               equal to the digits printed
mode_race      slow    -2.402 ns: runts, delay_ns        0, 0.0993 / bisected again
=============  ======  ================================  ==========================

The mismatch row was compared at 20 ns on samples 1 and 2 before the three
stopped samples sent it back to 2 ns. With KLU at 2 ns all 60 samples ran
through before the CI run (`signoff sim ... mismatch --corner slow`, lowest
rate 1.17827 MHz at sample 25 against 1.178 MHz in the CI run of commit
654b3dc).

A preset of the mismatch sample's node, which F34 allowed, was tried on
samples 1 and 2: 60 mV above VREF, opened 100 ns after gr rose, with any
spike before the opening counted as an error. It made the runs no faster,
because at a 20 ns step the first ramp from VC costs some 40 time points,
fewer than the switch's two edges, and the switch's junctions on the node
lengthened the period by 1%. The bench keeps its whole first ramp and no
switch, so F34's case cannot arise.

4 Core use
==========

The following table gives how busy the 8 cores were in each phase of the
run, as the sum of the simulations' times over the phase's wall time.

======================================  ==========  ===================
Phase                                   Wall, min   Cores busy, average
======================================  ==========  ===================
Tools, netlists, tests, comparator,     2.6         4.4
pixel and counter memory
toktally's rows                         34.5        7.8
toktally's planted faults               12.3        3.4
======================================  ==========  ===================

During the rows all 8 cores were busy until their last two minutes (5.9
cores from the 32nd to the 34th minute, then the last run alone), since
the race benches start first and the short wake, window and dead time runs
fill the end. The planted faults run after the rows, all four at once, and
the sign-off command ran each fault's simulations two at a time. The
dead time and pd_race faults ended within 6.6 minutes, and
slow_chain_model's five model runs took three rounds of about four
minutes, the last on one core, so the faults' 42 CPU-minutes take 12.3
minutes of wall time whatever their order in the configuration.

5 Power-down holds
==================

wake_above and wake_far hold power-down for 2.4 us before the release, and
now step through the hold at up to 20 ns. Their print of the comparator's
inner nodes at the release, from the CI run of section 1, was compared
with a hold ten times longer (`signoff sim` with `--at t_wake=24e-6` on
the working tree of this change, 2026-12-23, the wake_far run at slow
again after the periods.ctl repair of the design failure record, section
8) in the following table. The bias line, the tail's gate, the first stage's output
and the decision node sit at their rails within 0.03 mV in both.

=====================  ======  ==========  ============  ========================
Bench                  Corner  Tail, mV    Diode, mV     Figure
                               2.4 / 24    2.4 / 24      2.4 / 24 us
=====================  ======  ==========  ============  ========================
wake_above, 5 mV       slow    676 / 668   868 / 913     margin 0.95 / 0.94 mV
wake_above, 20 mV      slow    679 / 671   869 / 913     margin 15.97 / 15.97 mV
wake_above, 5 mV       fast    736 / 723   1308 / 1303   margin -1.53 / -1.49 mV
wake_above, 20 mV      fast    742 / 731   1307 / 1301   margin 13.52 / 13.56 mV
wake_far               slow    591 / 588   854 / 906     period error 5.98 / 6.29%
wake_far               fast    686 / 682   1305 / 1315   period error 6.88 / 6.98%
=====================  ======  ==========  ============  ========================

The tail is 3 to 13 mV lower after the longer hold and the mirror's diode
node at slow is still rising, 45 to 52 mV higher, but no count changes and
no row's figure moves by more than 0.31 points, so the 2.4 us hold stands
for a long power-down. pd_race keeps a 2 ns step through its 2 us hold,
since ngspice holds one maximum step for a whole transient and the race at
the hold's start needs 2 ns.

6 Against the aim
=================

The whole run took 322 CPU-minutes against the 240 asked for, and 49.3
minutes of wall time against the 30-minute aim, so neither is met. On a
2-core machine it would take about 2.7 hours, past CI's 120-minute limit.
The run is 31% cheaper than that of commit 654b3dc (465 CPU-minutes) and
its wall time 33% shorter.

Three attempts are recorded in the design failure record, section 8: the
20 ns step with KLU (kept, except where it stopped runs), looser charge and
truncation tolerances (both stopped a mismatch sample), and a preset of the
mismatch node (no faster). The rows that could not be made shorter without
weakening them are these.

- mismatch (88 CPU-minutes): 60 samples, each with a column write, a window
  edge, two spikes across the carry, gr falling and a read, about 5,000
  accepted time points, and a 20 ns step stopped three samples.
- function and the two carries (64 CPU-minutes): 9 to 15 spikes each,
  about 1,000 time points a spike. Fewer spikes would change the printed
  spike counts and shrink the margins of function_spikes, carry_7f_spikes
  and carry_ff_spikes.
- mode_race, pd_race and sat_edge (60 CPU-minutes): they keep the 2 ns step
  and every edge time and hold (F35, F36).
- the model bench and slow_chain_model (43 CPU-minutes): the whole pixel
  in its block runs, for the spike net's real load (F37), and the
  transistor period at 1 nA for the agreement row.

What is left is a leaner circuit, which is outside this change: the
counter memory's 521 devices are four fifths of the pixel's, and each
device has three internal nodes in the kit's model, so a whole-pixel time
point solves about 2,900 equations. The open item stands in signoff/pending
as ci_time.

7 The drawn tile
================

The CI run of commit b4415aa on 2026-12-24, the first with the whole pixel
drawn and extracted, was made the same way (a clean clone made beside the
shared folder, an empty HOME, 8 cores). The whole run took 542 CPU-minutes
(user time, read from the shell's `time` around `bash .ci/run`) against the
240 CPU-minute budget, and 92.0 minutes of wall time against the 30-minute
aim. It ended red, with exit 2: SIGNOFF PASS comparator, pixel and
rcm, and SIGNOFF FAIL toktally on wake_above and the charge_return fault,
which the next commit lists in signoff/pending. The following table gives
the time of each bench read from its runs' files, as in section 2. The
faults ran together, up to ten simulations on 8 cores, so their times
there are wall times that overstate their CPU time.

.. list-table::
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Minutes
     - Longest run, s
   * - toktally: mismatch
     - 60
     - 137.8
     - 171
   * - toktally: mode_race
     - 17
     - 38.7
     - 166
   * - toktally: carry_ff and carry_7f
     - 12
     - 65.0
     - 387
   * - toktally: function
     - 5
     - 36.0
     - 464
   * - toktally: model
     - 5
     - 29.1
     - 372
   * - toktally: sat_edge
     - 4
     - 22.3
     - 342
   * - toktally: pd_race
     - 4
     - 17.7
     - 271
   * - toktally: the other benches
     - 326
     - 49.7
     - 247
   * - toktally: faults (slow_chain_model 74.3, quench_half 45.2, slow_chain 30.0, charge_return 14.0)
     - 43
     - 163.5
     - 1580
   * - pixel: pixel_count
     - 5
     - 52.1
     - 650
   * - pixel: column
     - 2
     - 18.8
     - 620
   * - rcm: rcm
     - 5
     - 16.9
     - 206
   * - comparator: offset
     - 60
     - 1.3
     - 3

Against the CI run of commit af7b9fe (section 2) every whole-pixel run is
slower on the extracted tile: the mismatch samples by 57%, function by
65%, the carries by 52%. The tile's own configuration adds 72 minutes and
its layout fault, which LVS catches, less than one. The run is past the
30-minute aim and close to CI's 120-minute limit on 8 cores; it stands in
signoff/pending as ci_time.

The CI run of commit f9aa816 on 2026-12-25 was made the same way, on the
commits after b4415aa, which list that run's misses in signoff/pending, add
the reset chain alone for the leakage bench, make pixel_count count a
window that stops short of its carry as an error, and change comments and
documents. The whole run took 490 CPU-minutes (user time, from the shell's
`time`) against the 240 CPU-minute budget, and 87.9 minutes of wall time
against the 30-minute aim. It ended green, with exit 0: SIGNOFF PASS
comparator, pixel and rcm, and SIGNOFF OPEN toktally with the same misses,
each in signoff/pending. Its log gives each check group's wall time:
toktally's rows 2,679 s and faults 1,768 s, pixel's rows 595 s, rcm's rows
191 s, and less than 15 s for each layout check. Its bench folders were
not kept, so no bench-by-bench table was made for it; the 52 CPU-minutes
less than b4415aa's run are not assigned to any bench.
