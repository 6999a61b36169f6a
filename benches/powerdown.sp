* powerdown.sp : supply current and retention over 100 us of power-down
* -----------------------------------------------------------------------------
* The two words that leak most, 0x00 and then 0xFF, are each written through
* the columns, held for 100 us of power-down with gr low so the node sits at
* reset, and read back after power_down falls. The columns are driven with
* word 0 throughout each power-down, as the sequencer drives them. Currents
* come from the transient, averaged over the last 10 us of each power-down,
* and the larger is the figure.

.include ../spice/toktally_pixel.spice
.include fixture.spice

.param t_second = 100.8u
.param t_pd_on  = 250n
.param t_pd_off = 100.3u
.param t_read   = 100.4u
.param t_unread = 100.7u

* 0x00, then 0xFF during the second write; word 0 otherwise
vd0 d0_in 0  pwl(0 0  {t_second} 0  {t_second + 0.1n} {vdd}  {t_second + 200n} {vdd}  {t_second + 200.1n} 0)
vd1 d1_in d0_in 0
vd2 d2_in d0_in 0
vd3 d3_in d0_in 0
vd4 d4_in d0_in 0
vd5 d5_in d0_in 0
vd6 d6_in d0_in 0
vd7 d7_in d0_in 0

* drivers on for each write and through each power-down, off for each read
vteb  te_b_in  0  pwl(0 0  160n 0  160.1n {vdd}  300n {vdd}  300.1n 0
+                     {t_pd_off - 0.1u} 0  {t_pd_off - 0.0999u} {vdd}
+                     {t_second} {vdd}  {t_second + 0.1n} 0
+                     {t_second + 160n} 0  {t_second + 160.1n} {vdd}  {t_second + 300n} {vdd}  {t_second + 300.1n} 0
+                     {t_second + t_pd_off - 0.1u} 0  {t_second + t_pd_off - 0.0999u} {vdd})
vwr   write_in 0  pwl(0 0  50n 0  50.1n {vdd}  130n {vdd}  130.1n 0
+                     {t_second + 50n} 0  {t_second + 50.1n} {vdd}  {t_second + 130n} {vdd}  {t_second + 130.1n} 0)
vpd   pd_in    0  pwl(0 0  {t_pd_on} 0  {t_pd_on + 0.1n} {vdd}  {t_pd_off} {vdd}  {t_pd_off + 0.1n} 0
+                     {t_second + t_pd_on} 0  {t_second + t_pd_on + 0.1n} {vdd}
+                     {t_second + t_pd_off} {vdd}  {t_second + t_pd_off + 0.1n} 0)
vrd   read_in  0  pwl(0 0  {t_read} 0  {t_read + 0.1n} {vdd}  {t_unread} {vdd}  {t_unread + 0.1n} 0
+                     {t_second + t_read} 0  {t_second + t_read + 0.1n} {vdd})
vgr   gr_in    0  0
iph   sense    0  0

.control
save v(vdd_bench) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdd) i(vvc) i(vdd_bench)
let t_end = 201.45u
let t_max = 50n
.include run.ctl

* word 0x00
meas tran i_vdd_00 avg i(vdd) from=90u to=100u
meas tran i_vc_00 avg i(vvc) from=90u to=100u
meas tran i_bench_00 avg i(vdd_bench) from=90u to=100u
let current_00_na = -(i_vdd_00 + i_vc_00) * 1e9
let tread  = 100.63u
let expect = 0
.include readout.ctl
let errors_00 = bits_wrong

* word 0xFF
meas tran i_vdd_ff avg i(vdd) from=190.8u to=200.8u
meas tran i_vc_ff avg i(vvc) from=190.8u to=200.8u
meas tran i_bench_ff avg i(vdd_bench) from=190.8u to=200.8u
let current_ff_na = -(i_vdd_ff + i_vc_ff) * 1e9
let tread  = 201.43u
let expect = 255
.include readout.ctl
let errors_ff = bits_wrong

let larger_first  = current_00_na
let larger_second = current_ff_na
.include larger.ctl
let current_na = larger
let bench_na = -i_bench_ff * 1e9
let errors   = errors_00 + errors_ff
echo "current_na = $&current_na"
echo "current_00_na = $&current_00_na"
echo "current_ff_na = $&current_ff_na"
echo "bench_na = $&bench_na"
echo "errors = $&errors"
.endc

.end
