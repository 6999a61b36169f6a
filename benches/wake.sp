* wake.sp : power-down release to a correct count, 20 mV of overdrive
* -----------------------------------------------------------------------------
* The bias line starts at 0 V with its generator off in power-down. With
* power_down and gr high, a bench switch sets the node 20 mV below the
* threshold and opens. power_down then falls; the time runs to the end of
* the first spike, when the count has moved from the preload by one. The node
* must still be 20 mV below the threshold at the release, or the overdrive
* is not the one the wake-up time is stated for.

.include fixture.spice
.include preload.spice

.param preload  = 90
.param t_gr     = 200n
.param t_wake   = 400n
.param t_stop   = 1.3u
.param t_read   = 1.45u
.csparam preload = {preload}

* bench switch that sets the node
.param preset_level = {vref - 0.02}
.param preset_on    = 220n
.param preset_off   = 370n
.include node_preset.spice

vgr   gr_in    0  pwl(0 0  {t_gr} 0  {t_gr + 0.1n} {vdd}  {t_stop} {vdd}  {t_stop + 0.1n} 0)
vpd   pd_in    0  pwl(0 {vdd}  {t_wake} {vdd}  {t_wake + 0.1n} 0)
vwr   write_in 0  pwl(0 0  50n 0  50.1n {vdd}  130n {vdd}  130.1n 0)
vteb  te_b_in  0  pwl(0 0  160n 0  160.1n {vdd})
vrd   read_in  0  pwl(0 0  {t_read} 0  {t_read + 0.1n} {vdd})
iph   sense    0  0

.control
save v(vdd) v(vdd_bench) v(pd) v(vbn) v(sense) v(vref) v(xdut.spike) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let t_end = 1.6u
let t_max = 20n
.include run.ctl

let half = 0.5 * vecmax(v(vdd))
meas tran t_release when v(pd)=$&half fall=1
meas tran t_counted when v(xdut.spike)=$&half fall=1 td=$&t_release
let time_ns = (t_counted - t_release) * 1e9

* overdrive at the release
meas tran v_node find v(sense) at=$&t_release
meas tran v_threshold find v(vref) at=$&t_release
let node_error_mv = abs(v_node - (v_threshold - 0.02)) * 1e3

* bias line within 1% of where it ends
let vbn_final = v(vbn)[length(v(vbn)) - 1]
let vbn_near  = 0.99 * vbn_final
meas tran t_settled when v(vbn)=$&vbn_near rise=1 td=$&t_release
let settle_ns = (t_settled - t_release) * 1e9

let expect = preload + 1
let tread  = 1.58u
.include readout.ctl
let errors = abs(count - expect)
echo "time_ns = $&time_ns"
echo "settle_ns = $&settle_ns"
echo "errors = $&errors"
echo "node_error_mv = $&node_error_mv"
.endc

.end
