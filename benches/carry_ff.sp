* carry_ff.sp : count through the 0xFF carry at 5 MHz
* -----------------------------------------------------------------------------
* 0xFC is written through the columns, the pixel fires at 5 MHz or more for
* about seven spikes, and the count is read through the columns.

.include fixture.spice
.include photocurrent.spice
.include count.spice

.param preload = 252
.param iph     = {iph_5mhz}
.param t_gr    = 200n
.param t_stop  = 1.6u
.param t_read  = 1.75u
.param pd_on   = 0
.param t_pd    = 1
.csparam preload = {preload}

iph   sense 0  pwl(0 0  {t_gr} 0  {t_gr + 1n} {iph}  {t_stop} {iph}  {t_stop + 1n} 0)

.control
save v(sense) v(vref) v(vdd) v(vdd_bench) v(xdut.spike) v(xdut.xrst.reset_b)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let t_end = 2u
let t_max = 20n
.include run.ctl

let t_from = 200n
let t_to   = 1.75u
let tread  = 1.98u
.include count.ctl

echo "miscount = $&miscount"
echo "spikes = $&spike_count"
echo "rate_mhz = $&rate_mhz"
.endc

.end
