* memory.sp : write and read 0x55, 0xAA, 0x00 and 0xFF through the columns
* -----------------------------------------------------------------------------
* Each word takes 450 ns: column drivers on from 0 to 160 ns, write from 50
* to 130 ns, read from 200 to 420 ns, sampled at 410 ns. Every bit changes
* between the first two words.

.include fixture.spice

.param t_word = 450n

* even and odd column data: 1 0 0 1 and 0 1 0 1 over the four words
vd0 d0_in 0 pwl(0 {vdd}  {t_word} {vdd}  {t_word + 0.1n} 0  {3 * t_word} 0  {3 * t_word + 0.1n} {vdd})
vd2 d2_in 0 pwl(0 {vdd}  {t_word} {vdd}  {t_word + 0.1n} 0  {3 * t_word} 0  {3 * t_word + 0.1n} {vdd})
vd4 d4_in 0 pwl(0 {vdd}  {t_word} {vdd}  {t_word + 0.1n} 0  {3 * t_word} 0  {3 * t_word + 0.1n} {vdd})
vd6 d6_in 0 pwl(0 {vdd}  {t_word} {vdd}  {t_word + 0.1n} 0  {3 * t_word} 0  {3 * t_word + 0.1n} {vdd})
vd1 d1_in 0 pwl(0 0  {t_word} 0  {t_word + 0.1n} {vdd}  {2 * t_word} {vdd}  {2 * t_word + 0.1n} 0  {3 * t_word} 0  {3 * t_word + 0.1n} {vdd})
vd3 d3_in 0 pwl(0 0  {t_word} 0  {t_word + 0.1n} {vdd}  {2 * t_word} {vdd}  {2 * t_word + 0.1n} 0  {3 * t_word} 0  {3 * t_word + 0.1n} {vdd})
vd5 d5_in 0 pwl(0 0  {t_word} 0  {t_word + 0.1n} {vdd}  {2 * t_word} {vdd}  {2 * t_word + 0.1n} 0  {3 * t_word} 0  {3 * t_word + 0.1n} {vdd})
vd7 d7_in 0 pwl(0 0  {t_word} 0  {t_word + 0.1n} {vdd}  {2 * t_word} {vdd}  {2 * t_word + 0.1n} 0  {3 * t_word} 0  {3 * t_word + 0.1n} {vdd})

* the same pulses in each word
vteb  te_b_in  0  pulse(0 {vdd} 160n 0.1n 0.1n 290n {t_word})
vwr   write_in 0  pulse(0 {vdd} 50n 0.1n 0.1n 80n {t_word})
vrd   read_in  0  pulse(0 {vdd} 200n 0.1n 0.1n 220n {t_word})
vgr   gr_in    0  0
vpd   pd_in    0  0
iph   sense    0  0

.control
save v(vdd_bench) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let t_end = 1.8u
let t_max = 20n
.include run.ctl

let errors = 0
let tread  = 410n
let expect = 85
.include readout.ctl
let errors = errors + bits_wrong
let tread  = 860n
let expect = 170
.include readout.ctl
let errors = errors + bits_wrong
let tread  = 1310n
let expect = 0
.include readout.ctl
let errors = errors + bits_wrong
let tread  = 1760n
let expect = 255
.include readout.ctl
let errors = errors + bits_wrong
echo "errors = $&errors"
.endc

.end
