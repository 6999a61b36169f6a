* mismatch.sp : one mismatch sample counting across the 0x7F carry
* -----------------------------------------------------------------------------
* 0x7E is written through the columns, the pixel fires at about 1.1 MHz at
* the slow corner for two spikes, across the 0x7F carry, and the count is
* read through the columns. Two spikes give the carry and one period, which
* is all the rows need, in about half the time of four.

.include fixture.spice
.include photocurrent.spice
.include count.spice

.param preload = 126
.param iph     = {iph_1mhz}
.param t_gr    = 200n
.param t_stop  = 2.45u
.param t_read  = 2.55u
.param pd_on   = 0
.param t_pd    = 1
.csparam preload = {preload}

iph   sense 0  pwl(0 0  {t_gr} 0  {t_gr + 1n} {iph}  {t_stop} {iph}  {t_stop + 1n} 0)

.control
save v(sense) v(vref) v(vdd) v(vdd_bench) v(xdut.spike)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let t_end = 2.8u
* A 20 ns step stopped 3 of the 60 samples at 'timestep too small' on the
* node's reset, so this bench keeps 2 ns.
let t_max = 2n
.include run.ctl

let t_from = 200n
let t_to   = 2.55u
let tread  = 2.78u
.include count.ctl

let period_ns = 1e3 / rate_mhz
echo "errors = $&miscount"
echo "spikes = $&spike_count"
echo "rate_mhz = $&rate_mhz"
echo "period_ns = $&period_ns"
.endc

.end
