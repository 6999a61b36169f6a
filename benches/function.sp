* function.sp : clear, count a photocurrent step, read the count out
* -----------------------------------------------------------------------------
* The count is cleared through the columns, the pixel integrates 5 nA long
* enough for one spike at the 5 nA slope, the photocurrent then steps up to
* about 5 MHz firing, and the count is read through the columns.

.include fixture.spice
.include photocurrent.spice
.include count.spice

.param preload = 0
.param iph_lo  = 5n
.param iph_hi  = {iph_5mhz}
.param t_gr    = 200n
.param t_step  = 3.3u
.param t_stop  = 5.0u
.param t_read  = 5.15u
.param pd_on   = 0
.param t_pd    = 1
.csparam preload = {preload}

iph   sense 0  pwl(0 0  {t_gr} 0  {t_gr + 1n} {iph_lo}  {t_step} {iph_lo}  {t_step + 1n} {iph_hi}
+                {t_stop} {iph_hi}  {t_stop + 1n} 0)

.control
save v(sense) v(vref) v(vdd) v(vdd_bench) v(xdut.spike) v(xdut.xrst.reset_b)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let t_end = 5.4u
let t_max = 20n
.include run.ctl

let t_from  = 200n
let t_to    = 5.15u
let tread   = 5.38u
.include count.ctl

* dead time of the first spike, at the 5 nA slope
let half = 0.5 * vecmax(v(vdd))
meas tran t_cross when v(sense)=v(vref) fall=1 td=250n
meas tran t_release when v(xdut.xrst.reset_b)=$&half rise=1 td=$&t_cross
let dead_ns = (t_release - t_cross) * 1e9

echo "errors = $&miscount"
echo "spikes = $&spike_count"
echo "dead_ns = $&dead_ns"
.endc

.end
