* wake_above.sp : no spike when the node wakes just above the threshold
* -----------------------------------------------------------------------------
* The bias line starts at 0 V with its generator off in power-down. With
* power_down and gr high, a bench switch holds the node offset_mv above the
* threshold until 30 ns before power_down falls, 2.4 us from the start. No
* light falls on the node, so the count must not move. margin_mv is the
* node's lowest level above the threshold after the release.
*
* At the release the comparator's tail is still 8 to 13 mV above, and at
* slow its mirror node 45 mV below, their levels after a hold ten times
* longer, which changes no count and moves margin_mv by less than 0.05 mV
* (CI time record, section 5).

.include fixture.spice
.include preload.spice

.param preload   = 90
.param offset_mv = 5
.param t_gr      = 200n
.param t_wake    = 2.4u
.param t_stop    = {t_wake + 900n}
.param t_read    = {t_wake + 1050n}
.csparam preload = {preload}
.csparam t_wake_at = {t_wake}

* bench switch that sets the node
.param offset       = {offset_mv}
.param preset_level = {vref + offset * 1m}
.param preset_on    = 220n
.param preset_off   = {t_wake - 30n}
.include node_preset.spice

vgr   gr_in    0  pwl(0 0  {t_gr} 0  {t_gr + 0.1n} {vdd}  {t_stop} {vdd}  {t_stop + 0.1n} 0)
vpd   pd_in    0  pwl(0 {vdd}  {t_wake} {vdd}  {t_wake + 0.1n} 0)
vwr   write_in 0  pwl(0 0  50n 0  50.1n {vdd}  130n {vdd}  130.1n 0)
vteb  te_b_in  0  pwl(0 0  160n 0  160.1n {vdd})
vrd   read_in  0  pwl(0 0  {t_read} 0  {t_read + 0.1n} {vdd})
iph   sense    0  0

.control
save v(vdd) v(vdd_bench) v(pd) v(sense) v(vref) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(vbn) v(xdut.xcmp.tail) v(xdut.xcmp.tail_gate) v(xdut.xcmp.diode) v(xdut.xcmp.out) v(xdut.xcmp.decide)
let t_end = t_wake_at + 1.2u
let t_max = 20n
.include run.ctl

let half = 0.5 * vecmax(v(vdd))
meas tran t_release when v(pd)=$&half fall=1
let t_gr_fall = t_wake_at + 900n
meas tran lowest min v(sense) from=$&t_release to=$&t_gr_fall
meas tran threshold find v(vref) at=$&t_release
let margin_mv = (lowest - threshold) * 1e3

let expect = preload
let tread  = t_wake_at + 1.18u
.include readout.ctl
let errors = abs(count - expect)
echo "errors = $&errors"
echo "margin_mv = $&margin_mv"
.include wake_levels.ctl
.endc

.end
