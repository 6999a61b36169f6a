* powerdown.sp : supply current and retention over 100 us of power-down
* -----------------------------------------------------------------------------
* 0xA5 is written through the columns, power_down is held for 100 us with gr
* low so the node sits at reset, and the columns are driven low meanwhile.
* The count is read back after power_down falls. Currents come from the
* transient, averaged over the last 10 us of power-down.

.include ../spice/toktally_pixel.spice
.include fixture.spice

.param t_pd_on  = 250n
.param t_pd_off = 100.3u
.param t_read   = 100.4u
.csparam expect = 165

* 0xA5 during the write, then low
vd0 d0_in 0 pwl(0 {vdd}  200n {vdd}  200.1n 0)
vd1 d1_in 0 0
vd2 d2_in 0 pwl(0 {vdd}  200n {vdd}  200.1n 0)
vd3 d3_in 0 0
vd4 d4_in 0 0
vd5 d5_in 0 pwl(0 {vdd}  200n {vdd}  200.1n 0)
vd6 d6_in 0 0
vd7 d7_in 0 pwl(0 {vdd}  200n {vdd}  200.1n 0)

vteb  te_b_in  0  pwl(0 0  160n 0  160.1n {vdd}  300n {vdd}  300.1n 0
+                     100.2u 0  100.2001u {vdd})
vwr   write_in 0  pwl(0 0  50n 0  50.1n {vdd}  130n {vdd}  130.1n 0)
vpd   pd_in    0  pwl(0 0  {t_pd_on} 0  {t_pd_on + 0.1n} {vdd}  {t_pd_off} {vdd}  {t_pd_off + 0.1n} 0)
vrd   read_in  0  pwl(0 0  {t_read} 0  {t_read + 0.1n} {vdd})
vgr   gr_in    0  0
iph   sense    0  0

.control
save v(vdd_bench) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdd) i(vvc) i(vdd_bench)
let t_end = 100.65u
let t_max = 50n
.include run.ctl

meas tran i_vdd avg i(vdd) from=90u to=100u
meas tran i_vc avg i(vvc) from=90u to=100u
meas tran i_bench avg i(vdd_bench) from=90u to=100u
let current_na = -(i_vdd + i_vc) * 1e9
let bench_na   = -i_bench * 1e9

let tread = 100.63u
.include readout.ctl
echo "current_na = $&current_na"
echo "bench_na = $&bench_na"
echo "errors = $&bits_wrong"
.endc

.end
