* pd_race.sp : gr fall and power-down together at a spike
* -----------------------------------------------------------------------------

.include fixture.spice
.include photocurrent.spice

.param edge      = -1n
.param preload   = 127
.param iph       = {iph_5mhz}
.param hold_time = 2u
.param step_max  = 2n
.param t_gr      = 200n
.param t_event   = 10u
.param t_wake    = {t_event + hold_time}
.csparam edge      = {edge}
.csparam preload   = {preload}
.csparam hold_time = {hold_time}
.csparam step_max  = {step_max}
.csparam vc_level  = {vc}

* Timing after the race
* ---------------------
* t_event  gr falls and power_down rises
* +200n    columns driven low for the rest of the power-down
* t_wake   power_down falls, the bias line comes back
* +50n     read, sampled at +140n
* +170n    clear by a column write of 0
* +600n    second gr window, 500 ns
* +1250n   read, sampled at +1340n

iph   sense 0  pwl(0 0  {t_gr} 0  {t_gr + 1n} {iph})

vgr   gr_in    0  pwl(0 0  {t_gr} 0  {t_gr + 0.1n} {vdd}  {t_event} {vdd}  {t_event + 0.1n} 0
+                        {t_wake + 600n} 0  {t_wake + 600.1n} {vdd}  {t_wake + 1100n} {vdd}  {t_wake + 1100.1n} 0)
vpd   pd_in    0  pwl(0 0  {t_event} 0  {t_event + 0.1n} {vdd}  {t_wake} {vdd}  {t_wake + 0.1n} 0)
vrd   read_in  0  pwl(0 0  {t_wake + 50n} 0  {t_wake + 50.1n} {vdd}  {t_wake + 150n} {vdd}  {t_wake + 150.1n} 0
+                        {t_wake + 1250n} 0  {t_wake + 1250.1n} {vdd})
vwr   write_in 0  pwl(0 0  50n 0  50.1n {vdd}  130n {vdd}  130.1n 0
+                        {t_wake + 170n} 0  {t_wake + 170.1n} {vdd}  {t_wake + 250n} {vdd}  {t_wake + 250.1n} 0)
vteb  te_b_in  0  pwl(0 0  160n 0  160.1n {vdd}  {t_event + 200n} {vdd}  {t_event + 200.1n} 0
+                        {t_wake + 20n} 0  {t_wake + 20.1n} {vdd}  {t_wake + 160n} {vdd}  {t_wake + 160.1n} 0
+                        {t_wake + 260n} 0  {t_wake + 260.1n} {vdd})

* preload, then 0 for the clear
vd0 d0_in 0 pwl(0 {vdd * (preload - 2 * floor(preload / 2))}            150n {vdd * (preload - 2 * floor(preload / 2))}            150.1n 0)
vd1 d1_in 0 pwl(0 {vdd * (floor(preload / 2) - 2 * floor(preload / 4))}     150n {vdd * (floor(preload / 2) - 2 * floor(preload / 4))}     150.1n 0)
vd2 d2_in 0 pwl(0 {vdd * (floor(preload / 4) - 2 * floor(preload / 8))}     150n {vdd * (floor(preload / 4) - 2 * floor(preload / 8))}     150.1n 0)
vd3 d3_in 0 pwl(0 {vdd * (floor(preload / 8) - 2 * floor(preload / 16))}    150n {vdd * (floor(preload / 8) - 2 * floor(preload / 16))}    150.1n 0)
vd4 d4_in 0 pwl(0 {vdd * (floor(preload / 16) - 2 * floor(preload / 32))}   150n {vdd * (floor(preload / 16) - 2 * floor(preload / 32))}   150.1n 0)
vd5 d5_in 0 pwl(0 {vdd * (floor(preload / 32) - 2 * floor(preload / 64))}   150n {vdd * (floor(preload / 32) - 2 * floor(preload / 64))}   150.1n 0)
vd6 d6_in 0 pwl(0 {vdd * (floor(preload / 64) - 2 * floor(preload / 128))}  150n {vdd * (floor(preload / 64) - 2 * floor(preload / 128))}  150.1n 0)
vd7 d7_in 0 pwl(0 {vdd * (floor(preload / 128) - 2 * floor(preload / 256))} 150n {vdd * (floor(preload / 128) - 2 * floor(preload / 256))} 150.1n 0)

.control
save v(vdd) v(vdd_bench) v(sense) v(xdut.run) v(xdut.hold) v(xdut.fire_raw) v(xdut.fire)
+ v(xdut.spike) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* undisturbed run
* It ends after the first spike, the only one that it measures, and before
* the second, which comes near 455 ns at slow and fast.
let t_end = 420n
let t_max = step_max
.include run.ctl
let half = 0.5 * vecmax(v(vdd))
meas tran t_spike when v(xdut.spike)=$&half rise=1 td=250n
meas tran t_drop when v(xdut.spike)=$&half fall=1 td=$&t_spike
let nominal_ns = (t_drop - t_spike) * 1e9

* the race
* Vectors stay with their run's plot, so shell variables carry them over.
let t_event = t_spike + edge
let t_wake  = t_event + hold_time
let t_end   = t_wake + 1350n
set event_at = "$&t_event"
set wake_at  = "$&t_wake"
set end_at   = "$&t_end"
set nominal  = "$&nominal_ns"
alterparam t_event = $event_at
reset
let t_end = $end_at
let t_max = step_max
.include run.ctl
let t_event    = $event_at
let t_wake     = $wake_at
let nominal_ns = $nominal
let half       = 0.5 * vecmax(v(vdd))

* pixel state just before wake
let state_index = floor(mean(time lt t_wake - 10n) * length(time) + 0.5)
let state_vdd   = v(vdd)[state_index]
let run_pct      = 100 * abs(v(xdut.run)[state_index]) / state_vdd
let hold_pct     = 100 * v(xdut.hold)[state_index] / state_vdd
let fire_pct     = 100 * v(xdut.fire)[state_index] / state_vdd
let fire_raw_pct = 100 * v(xdut.fire_raw)[state_index] / state_vdd
let sense_mv     = 1000 * abs(v(sense)[state_index] - vc_level)

* spikes, and the widest of the whole run
let pulse_wave  = v(xdut.spike)
let pulse_level = half
let pulse_limit = 2 * nominal_ns * 1e-9
let t_from = 200n
let t_to   = t_end
.include widest.ctl
let widest_ns = pulse_widest * 1e9
let wide      = pulse_wide

* count after the race
let t_to  = t_wake + 140n
.include widest.ctl
let spikes = pulse_count
let expect = preload + spikes - 256 * floor((preload + spikes) / 256)
let tread  = t_to
.include readout.ctl
let errors = abs(count - expect)
let moves  = count - preload

* second window, from a clear
let t_from = t_wake + 260n
let t_to   = t_wake + 1340n
.include widest.ctl
let second_spikes = pulse_count
let expect = second_spikes - 256 * floor(second_spikes / 256)
let tread  = t_to
.include readout.ctl
let second_count  = count
let second_errors = abs(count - expect)

echo "errors = $&errors"
echo "moves = $&moves"
echo "spikes = $&spikes"
echo "wide = $&wide"
echo "widest_ns = $&widest_ns"
echo "nominal_ns = $&nominal_ns"
echo "run_pct = $&run_pct"
echo "hold_pct = $&hold_pct"
echo "sense_mv = $&sense_mv"
echo "fire_pct = $&fire_pct"
echo "fire_raw_pct = $&fire_raw_pct"
echo "second_errors = $&second_errors"
echo "second_count = $&second_count"
echo "second_spikes = $&second_spikes"
.endc

.end
