* column_settle_missing_case.sp : a read with no q7, which must fail
* -----------------------------------------------------------------------------

vdd_bench vdd_bench 0 1.2
vq0 q0 0 1.2
vq1 q1 0 pwl(0 0    310n 0    310.1n 1.2)
vq2 q2 0 pwl(0 0    90n 0     90.1n 1.2)
vq3 q3 0 pwl(0 1.2  112n 1.2  112.1n 0)
vq4 q4 0 0
vq5 q5 0 1.2
vq6 q6 0 pwl(0 1.2  130n 1.2  130.1n 0)
rload vdd_bench 0 1k

.control
tran 0.1n 400n
let half = 0.6

let settle = 0
let t_on  = 100n
let tread = 250n
.include ../../benches/column_settle.ctl
let t_on  = 300n
let tread = 390n
.include ../../benches/column_settle.ctl
let a_then_b = settle * 1e9

let settle = 0
let t_on  = 300n
let tread = 390n
.include ../../benches/column_settle.ctl
let t_on  = 100n
let tread = 250n
.include ../../benches/column_settle.ctl
let b_then_a = settle * 1e9

let settle = 0
.include ../../benches/column_settle.ctl
let only_a = settle * 1e9

echo "a_then_b = $&a_then_b"
echo "b_then_a = $&b_then_a"
echo "only_a = $&only_a"
.endc

.end
