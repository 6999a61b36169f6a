* deadtime.sp : dead time at the 300 pA, 1 nA and 5 nA slopes
* -----------------------------------------------------------------------------
* A bench switch holds the sense node a little above the threshold while gr
* rises, then opens as the photocurrent starts, so that the node crosses
* VREF at the slope of that current without a whole ramp from VC. The lead
* gives the comparator about 400 ns of ramp before the crossing.

.include ../spice/toktally_pixel.spice
.include fixture.spice

.param preload = 0
.param iph     = 5n
.param lead    = {max(3m, iph * 400n / 45f)}
.param t_open  = 300n
.include preload.spice

* bench switch that sets the node
vstart  start 0  {vref + lead}
vset    set_in 0  pwl(0 0  150n 0  150.1n {vdd}  {t_open} {vdd}  {t_open + 0.1n} 0)
xbset   set   set_in vdd_bench 0  sg13g2_buf_1
xiset   set_b set    vdd_bench 0  sg13g2_inv_1
xswn    start set   sense 0          sg13_lv_nmos w=0.15u l=0.13u ng=1
xswp    start set_b sense vdd_bench  sg13_lv_pmos w=0.15u l=0.13u ng=1

vgr   gr_in    0  pwl(0 0  100n 0  100.1n {vdd})
vpd   pd_in    0  0
vwr   write_in 0  0
vteb  te_b_in  0  0
vrd   read_in  0  0
iph   sense    0  pwl(0 0  {t_open} 0  {t_open + 1n} {iph})

.control
save v(sense) v(vref) v(vc) v(vdd) v(xdut.xrst.reset_b)
let t_max   = 2n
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
