* sat_edge.sp : saturate edges across spikes at 0xFF
* -----------------------------------------------------------------------------
* 0xFE is written through the columns and saturate is set to latched before
* the window. The pixel fires at 5 MHz or more for about four spikes, so
* the count reaches 0xFF and then spikes find it there. From 100 ns into the
* window until 20 ns before gr falls, saturate changes every 4 ns, so every
* spike (5 ns or wider) holds at least one edge, and edges of both
* directions fall inside the spikes that find 0xFF. The pixel takes saturate only while
* it holds the node at reset, so the count must follow the latched level:
* stopped at 0xFF when latched is 1, wrapped when it is 0.

.include fixture.spice
.include photocurrent.spice
.include count.spice

.param latched = 1
.param preload = 254
.param iph     = {iph_5mhz}
.param t_gr    = 200n
.param t_stop  = 800n
.param t_read  = 950n
.param pd_on   = 0
.param t_pd    = 1
.csparam preload = {preload}

.param saturate_from   = {latched * vdd}
.param saturate_to     = {latched * vdd}
.param saturate_toggle = {vdd - 2 * latched * vdd}
.param t_toggle        = {t_gr + 100n}
.param toggles         = {floor((t_stop - 20n - t_toggle) / 8n)}

iph   sense 0  pwl(0 0  {t_gr} 0  {t_gr + 1n} {iph}  {t_stop} {iph}  {t_stop + 1n} 0)

.control
save v(sense) v(vdd) v(vdd_bench) v(xdut.spike) v(sat)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let t_end = 1.2u
let t_max = 2n
.include run.ctl

let t_from = 200n
let t_to   = 950n
let tread  = 1.18u
.include count.ctl

echo "errors = $&miscount"
echo "spikes = $&spike_count"
echo "count = $&count"
.endc

.end
