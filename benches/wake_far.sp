* wake_far.sp : one spike, then a normal period, when the node wakes far below
* -----------------------------------------------------------------------------
* As wake_above.sp, with the node held 0.3 V below the threshold and light
* for 5 MHz on it. power_down falls: the comparator must fire at once on the
* far node, and the period after that spike must equal the next one, which
* shows that the first reset restored the node and left the pixel in its
* normal cycle. The count is read after gr falls.

.include fixture.spice
.include photocurrent.spice
.include preload.spice

.param preload   = 90
.param iph       = {iph_5mhz}
.param t_gr      = 200n
.param t_wake    = 2.4u
.param t_stop    = {t_wake + 900n}
.param t_read    = {t_wake + 1050n}
.csparam preload = {preload}
.csparam t_wake_at = {t_wake}

* bench switch that sets the node
.param preset_level = {vref - 0.3}
.param preset_on    = 220n
.param preset_off   = {t_wake - 30n}
.include node_preset.spice

vgr   gr_in    0  pwl(0 0  {t_gr} 0  {t_gr + 0.1n} {vdd}  {t_stop} {vdd}  {t_stop + 0.1n} 0)
vpd   pd_in    0  pwl(0 {vdd}  {t_wake} {vdd}  {t_wake + 0.1n} 0)
vwr   write_in 0  pwl(0 0  50n 0  50.1n {vdd}  130n {vdd}  130.1n 0)
vteb  te_b_in  0  pwl(0 0  160n 0  160.1n {vdd})
vrd   read_in  0  pwl(0 0  {t_read} 0  {t_read + 0.1n} {vdd})
iph   sense    0  pwl(0 0  {t_gr} 0  {t_gr + 1n} {iph}  {t_stop} {iph}  {t_stop + 1n} 0)

.control
save v(vdd) v(vdd_bench) v(pd) v(sense) v(xdut.spike) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(vbn) v(xdut.xcmp.tail) v(xdut.xcmp.tail_gate) v(xdut.xcmp.diode) v(xdut.xcmp.out) v(xdut.xcmp.decide)
let t_end = t_wake_at + 1.2u
let t_max = 20n
.include run.ctl

let half = 0.5 * vecmax(v(vdd))
meas tran t_release when v(pd)=$&half fall=1
let t_from      = t_release
let pulse_wave  = v(xdut.spike)
let pulse_level = half
.include periods.ctl

let t_to  = t_wake_at + 1050n
let tread = t_wake_at + 1.18u
.include count.ctl
echo "errors = $&miscount"
echo "spikes = $&spike_count"
echo "first_ns = $&first_ns"
echo "period_error_pct = $&period_error_pct"
.include wake_levels.ctl
.endc

.end
