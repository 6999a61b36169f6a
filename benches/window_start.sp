* window_start.sp : the node's step when gr opens a window in the dark
* -----------------------------------------------------------------------------
* The pixel is awake and idle with the node at reset. gr rises with no light
* on the node; step_mv is the node's change over the next 50 ns, where it is
* free and should hold its level. hold_ns is the time from gr rising to the
* release of the reset.

.include fixture.spice
.include preload.spice

.param preload = 0
.param t_gr    = 400n
.csparam preload = {preload}

vgr   gr_in    0  pwl(0 0  {t_gr} 0  {t_gr + 0.1n} {vdd})
vpd   pd_in    0  0
vwr   write_in 0  pwl(0 0  50n 0  50.1n {vdd}  130n {vdd}  130.1n 0)
vteb  te_b_in  0  pwl(0 0  160n 0  160.1n {vdd})
vrd   read_in  0  0
iph   sense    0  0

.control
save v(vdd) v(vdd_bench) v(gr) v(sense) v(xdut.hold)
let t_end = 500n
let t_max = 0.5n
.include run.ctl

let half = 0.5 * vecmax(v(vdd))
meas tran t_open when v(gr)=$&half rise=1
meas tran t_free when v(xdut.hold)=$&half fall=1
let t_after = t_open + 50n
meas tran node_before find v(sense) at=$&t_open
meas tran node_after find v(sense) at=$&t_after
let step_mv = abs(node_after - node_before) * 1e3
let hold_ns = (t_free - t_open) * 1e9
echo "step_mv = $&step_mv"
echo "hold_ns = $&hold_ns"
.endc

.end
