* -----------------------------------------------------------------------------
* dead.ctl : trip-level crossing to reset release
* -----------------------------------------------------------------------------
let dead_half = 0.5 * vecmax(v(vdd))
meas tran dead_cross when v(sense)=$&trip_level fall=1 td=$&t_start
meas tran dead_on when v(xdut.xrst.reset_b)=$&dead_half fall=1 td=$&dead_cross
meas tran dead_off when v(xdut.xrst.reset_b)=$&dead_half rise=1 td=$&dead_on
let dead_ns  = (dead_off - dead_cross) * 1e9
let reset_ns = (dead_off - dead_on) * 1e9
