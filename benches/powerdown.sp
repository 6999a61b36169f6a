* powerdown.sp : supply current and retention over 100 us of power-down
* -----------------------------------------------------------------------------
* The two words that bound the current, 0x00 and then 0xFE, are each written
* through the columns, held for 100 us of power-down with gr low so the node
* sits at reset, and read back after power_down falls. The columns are
* driven with word 0 throughout each power-down, as the sequencer drives
* them. Currents come from the transient, averaged over the last 10 us of
* each power-down, and the larger is the figure.
*
* A slice's leakage follows its bit and its carry in. A one over a low
* carry in leaks most, a zero over a low carry in least, and bit 0's carry
* in is always high, where a zero leaks a little more than a one. So 0xFE
* leaks most and 0x00 least (datasheet, section 6).

.include fixture.spice

.param first_word  = 0
.param second_word = 254
.param t_second = 100.8u
.param t_pd_on  = 250n
.param t_pd_off = 100.3u
.param t_read   = 100.4u
.param t_unread = 100.7u
.csparam first_word  = {first_word}
.csparam second_word = {second_word}

* column bits of the two words
.param f0 = {vdd * (first_word - 2 * floor(first_word / 2))}
.param f1 = {vdd * (floor(first_word / 2) - 2 * floor(first_word / 4))}
.param f2 = {vdd * (floor(first_word / 4) - 2 * floor(first_word / 8))}
.param f3 = {vdd * (floor(first_word / 8) - 2 * floor(first_word / 16))}
.param f4 = {vdd * (floor(first_word / 16) - 2 * floor(first_word / 32))}
.param f5 = {vdd * (floor(first_word / 32) - 2 * floor(first_word / 64))}
.param f6 = {vdd * (floor(first_word / 64) - 2 * floor(first_word / 128))}
.param f7 = {vdd * (floor(first_word / 128) - 2 * floor(first_word / 256))}
.param s0 = {vdd * (second_word - 2 * floor(second_word / 2))}
.param s1 = {vdd * (floor(second_word / 2) - 2 * floor(second_word / 4))}
.param s2 = {vdd * (floor(second_word / 4) - 2 * floor(second_word / 8))}
.param s3 = {vdd * (floor(second_word / 8) - 2 * floor(second_word / 16))}
.param s4 = {vdd * (floor(second_word / 16) - 2 * floor(second_word / 32))}
.param s5 = {vdd * (floor(second_word / 32) - 2 * floor(second_word / 64))}
.param s6 = {vdd * (floor(second_word / 64) - 2 * floor(second_word / 128))}
.param s7 = {vdd * (floor(second_word / 128) - 2 * floor(second_word / 256))}

* first word, then the second during the second write; word 0 otherwise
vd0 d0_in 0  pwl(0 {f0}  200n {f0}  200.1n 0  {t_second} 0  {t_second + 0.1n} {s0}  {t_second + 200n} {s0}  {t_second + 200.1n} 0)
vd1 d1_in 0  pwl(0 {f1}  200n {f1}  200.1n 0  {t_second} 0  {t_second + 0.1n} {s1}  {t_second + 200n} {s1}  {t_second + 200.1n} 0)
vd2 d2_in 0  pwl(0 {f2}  200n {f2}  200.1n 0  {t_second} 0  {t_second + 0.1n} {s2}  {t_second + 200n} {s2}  {t_second + 200.1n} 0)
vd3 d3_in 0  pwl(0 {f3}  200n {f3}  200.1n 0  {t_second} 0  {t_second + 0.1n} {s3}  {t_second + 200n} {s3}  {t_second + 200.1n} 0)
vd4 d4_in 0  pwl(0 {f4}  200n {f4}  200.1n 0  {t_second} 0  {t_second + 0.1n} {s4}  {t_second + 200n} {s4}  {t_second + 200.1n} 0)
vd5 d5_in 0  pwl(0 {f5}  200n {f5}  200.1n 0  {t_second} 0  {t_second + 0.1n} {s5}  {t_second + 200n} {s5}  {t_second + 200.1n} 0)
vd6 d6_in 0  pwl(0 {f6}  200n {f6}  200.1n 0  {t_second} 0  {t_second + 0.1n} {s6}  {t_second + 200n} {s6}  {t_second + 200.1n} 0)
vd7 d7_in 0  pwl(0 {f7}  200n {f7}  200.1n 0  {t_second} 0  {t_second + 0.1n} {s7}  {t_second + 200n} {s7}  {t_second + 200.1n} 0)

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

* first word
meas tran i_vdd_first avg i(vdd) from=90u to=100u
meas tran i_vc_first avg i(vvc) from=90u to=100u
meas tran i_bench_first avg i(vdd_bench) from=90u to=100u
let current_first_na = -(i_vdd_first + i_vc_first) * 1e9
let tread  = 100.63u
let expect = first_word
.include readout.ctl
let errors_first = bits_wrong

* second word
meas tran i_vdd_second avg i(vdd) from=190.8u to=200.8u
meas tran i_vc_second avg i(vvc) from=190.8u to=200.8u
meas tran i_bench_second avg i(vdd_bench) from=190.8u to=200.8u
let current_second_na = -(i_vdd_second + i_vc_second) * 1e9
let tread  = 201.43u
let expect = second_word
.include readout.ctl
let errors_second = bits_wrong

let larger_first  = current_first_na
let larger_second = current_second_na
.include larger.ctl
let current_na = larger
let bench_na = -i_bench_second * 1e9
let errors   = errors_first + errors_second
echo "current_na = $&current_na"
echo "current_first_na = $&current_first_na"
echo "current_second_na = $&current_second_na"
echo "bench_na = $&bench_na"
echo "errors = $&errors"
.endc

.end
