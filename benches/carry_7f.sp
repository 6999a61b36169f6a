* carry_7f.sp : count through the 0x7F carry at 5 MHz
* -----------------------------------------------------------------------------
* 0x7C is written through the columns, the pixel fires at 5 MHz or more for
* about seven spikes, and the count is read through the columns. The dead
* time is taken at the third spike, the charge per spike from the ramp after
* it (VC to VREF at the known photocurrent), and B's excursion at every
* phase_a rise.

.include fixture.spice
.include photocurrent.spice
.include count.spice

.param preload = 124
.param iph     = {iph_5mhz}
.param t_gr    = 200n
.param t_stop  = 1.6u
.param t_read  = 1.75u
.param pd_on   = 0
.param t_pd    = 1
.csparam preload = {preload}
.csparam iph_a   = {iph}

iph   sense 0  pwl(0 0  {t_gr} 0  {t_gr + 1n} {iph}  {t_stop} {iph}  {t_stop + 1n} 0)

.control
save v(sense) v(vref) v(vdd) v(vdd_bench) v(xdut.spike) v(xdut.xrst.reset_b) v(xdut.xrcm.phase_a)
+ v(xdut.xrcm.xslice0.b) v(xdut.xrcm.xslice1.b) v(xdut.xrcm.xslice2.b) v(xdut.xrcm.xslice3.b)
+ v(xdut.xrcm.xslice4.b) v(xdut.xrcm.xslice5.b) v(xdut.xrcm.xslice6.b) v(xdut.xrcm.xslice7.b)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let t_end = 2u
let t_max = 20n
.include run.ctl

let t_from = 200n
let t_to   = 1.75u
let tread  = 1.98u
.include count.ctl
.include excursion.ctl

* dead time at the third spike, at 5 MHz
let half = 0.5 * vecmax(v(vdd))
meas tran t_cross when v(sense)=v(vref) fall=3 td=250n
meas tran t_release when v(xdut.xrst.reset_b)=$&half rise=1 td=$&t_cross
let dead_ns = (t_release - t_cross) * 1e9

* charge per spike, reset release to the next crossing
meas tran t_next when v(sense)=v(vref) fall=4 td=250n
let charge_fc = iph_a * (t_next - t_release) * 1e15

echo "miscount = $&miscount"
echo "spikes = $&spike_count"
echo "rate_mhz = $&rate_mhz"
echo "dead_ns = $&dead_ns"
echo "b_excursion_pct = $&b_excursion_pct"
echo "charge_fc = $&charge_fc"
.endc

.end
