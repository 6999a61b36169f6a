* readout_case.sp : column word 0xA5 read against two expected words
* -----------------------------------------------------------------------------
* The q outputs hold 0xA5 (a low q is a one) from 100 ns. Read against 0xA5
* no bit is wrong; against 0x5A every bit is. 0xA5 given as a hair under
* 165, as a word passed as a real number can arrive, still has no bit wrong.

vdd_bench vdd_bench 0 1.2
vq0 q0 0 pwl(0 1.2  100n 1.2  100.1n 0)
vq1 q1 0 pwl(0 0    100n 0    100.1n 1.2)
vq2 q2 0 pwl(0 1.2  100n 1.2  100.1n 0)
vq3 q3 0 pwl(0 0    100n 0    100.1n 1.2)
vq4 q4 0 pwl(0 0    100n 0    100.1n 1.2)
vq5 q5 0 pwl(0 1.2  100n 1.2  100.1n 0)
vq6 q6 0 pwl(0 0    100n 0    100.1n 1.2)
vq7 q7 0 pwl(0 1.2  100n 1.2  100.1n 0)
rload vdd_bench 0 1k

.control
tran 0.1n 200n
let tread  = 150n
let expect = 165
.include ../../benches/readout.ctl
let wrong_same = bits_wrong
let expect = 90
.include ../../benches/readout.ctl
let wrong_swapped = bits_wrong
let expect = 165 - 1e-12
.include ../../benches/readout.ctl
let wrong_inexact = bits_wrong
let tread  = 50n
.include ../../benches/readout.ctl
let early_count = count
echo "count = $&count"
echo "wrong_same = $&wrong_same"
echo "wrong_swapped = $&wrong_swapped"
echo "wrong_inexact = $&wrong_inexact"
echo "early_count = $&early_count"
.endc

.end
