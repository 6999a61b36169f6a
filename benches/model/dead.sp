* dead.sp : dead time at three slopes and charge per swing
* -----------------------------------------------------------------------------
* As the dead time bench, but timed from the node's crossing of the
* comparator's DC trip level (vtrip, given by the model bench), so that the
* ramp to the trip level belongs to the charge and the dead time holds only
* the decision and the reset. At 5 nA the run goes on through a whole ramp
* from the reset release to the next crossing, which gives the charge.

.include ../fixture.spice

.param preload = 0
.param iph     = 5n
.param lead    = {max(3m, iph * 400n / 45f)}
.param t_open  = 300n
.include ../preload.spice

* node set above the trip level
.param preset_level = {vtrip + lead}
.param preset_on    = 150n
.param preset_off   = {t_open}
.include ../node_preset.spice

vgr   gr_in    0  pwl(0 0  100n 0  100.1n {vdd})
vpd   pd_in    0  0
vwr   write_in 0  0
vteb  te_b_in  0  0
vrd   read_in  0  0
iph   sense    0  pwl(0 0  {t_open} 0  {t_open + 1n} {iph})

.csparam trip_level = {vtrip}

.control
save v(sense) v(vdd) v(xdut.xrst.reset_b)
let t_max   = 20n
let t_start = 310n

* 300 pA
alterparam iph = 300p
reset
let t_end = 1.2u
.include ../run.ctl
.include dead.ctl
echo "dead_300pa_ns = $&dead_ns"

* 1 nA
alterparam iph = 1n
reset
let t_end = 900n
.include ../run.ctl
.include dead.ctl
echo "dead_1na_ns = $&dead_ns"

* 5 nA, on through a whole ramp
alterparam iph = 5n
reset
let t_end = 3.6u
.include ../run.ctl
.include dead.ctl
meas tran next_cross when v(sense)=$&trip_level fall=1 td=$&dead_off
let ramp_ns = (next_cross - dead_off) * 1e9
echo "dead_5na_ns = $&dead_ns"
echo "reset_ns = $&reset_ns"
echo "ramp_5na_ns = $&ramp_ns"
.endc

.end
