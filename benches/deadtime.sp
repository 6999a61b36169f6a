* deadtime.sp : dead time at the 300 pA, 1 nA and 5 nA slopes
* -----------------------------------------------------------------------------
* A bench switch holds the sense node a little above the threshold while gr
* rises, then opens as the photocurrent starts, so that the node crosses
* VREF at the slope of that current without a whole ramp from VC. The lead
* gives the comparator about 400 ns of ramp before the crossing.

.include fixture.spice

.param preload = 0
.param iph     = 5n
.param lead    = {max(3m, iph * 400n / 45f)}
.param t_open  = 300n
.include preload.spice

* bench switch that sets the node
.param preset_level = {vref + lead}
.param preset_on    = 150n
.param preset_off   = {t_open}
.include node_preset.spice

vgr   gr_in    0  pwl(0 0  100n 0  100.1n {vdd})
vpd   pd_in    0  0
vwr   write_in 0  0
vteb  te_b_in  0  0
vrd   read_in  0  0
iph   sense    0  pwl(0 0  {t_open} 0  {t_open + 1n} {iph})

.control
save v(sense) v(vref) v(vc) v(vdd) v(xdut.xrst.reset_b)
let t_max   = 20n
let t_start = 310n

* 300 pA
alterparam iph = 300p
reset
let t_end = 1.2u
.include run.ctl
.include deadtime.ctl
set dead_300pa = "$&dead_ns"

* 1 nA
alterparam iph = 1n
reset
let t_end = 900n
.include run.ctl
.include deadtime.ctl
set dead_1na = "$&dead_ns"

* 5 nA
alterparam iph = 5n
reset
let t_end = 800n
.include run.ctl
.include deadtime.ctl

echo "dead_5na_ns = $&dead_ns"
echo "dead_1na_ns = $dead_1na"
echo "dead_300pa_ns = $dead_300pa"
echo "reset_ns = $&reset_ns"
echo "vc_error_mv = $&vc_error_mv"
.endc

.end
