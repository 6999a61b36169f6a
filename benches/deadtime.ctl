* -----------------------------------------------------------------------------
* deadtime.ctl : dead time of the first spike after t_start
* -----------------------------------------------------------------------------
* The dead time runs from the sense node's first fall through v(vref) after
* t_start to the reset gate's next rise through half of vdd, which releases
* the node. Gives dead_ns, reset_ns (the reset gate's low time) and
* vc_error_mv, the node's distance from v(vc) 1 ns before the release. It
* is taken before the gate moves, because the gate's edge kicks the node by
* a few millivolts as the switch opens, which is not a short reset.
let dead_half = 0.5 * vecmax(v(vdd))
meas tran dead_cross when v(sense)=v(vref) fall=1 td=$&t_start
meas tran dead_on when v(xdut.xrst.reset_b)=$&dead_half fall=1 td=$&dead_cross
meas tran dead_off when v(xdut.xrst.reset_b)=$&dead_half rise=1 td=$&dead_on
let dead_opening = dead_off - 1n
meas tran dead_sense find v(sense) at=$&dead_opening
meas tran dead_vc find v(vc) at=$&dead_opening
let dead_ns     = (dead_off - dead_cross) * 1e9
let reset_ns    = (dead_off - dead_on) * 1e9
let vc_error_mv = abs(dead_vc - dead_sense) * 1e3
