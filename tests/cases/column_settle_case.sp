* column_settle_case.sp : last change of the column word in two reads
* -----------------------------------------------------------------------------
* Read A rises at 100 ns: q3 falls at 112 ns and q6 at 130 ns, so it settles
* in 30 ns. Read B rises at 300 ns and q1 rises at 310 ns, 10 ns. q2 changes
* at 90 ns, before read A, which does not count. Taken in either order the
* longest is 30 ns. Nothing changes from 200 to 280 ns.

vdd_bench vdd_bench 0 1.2
vq0 q0 0 1.2
vq1 q1 0 pwl(0 0    310n 0    310.1n 1.2)
vq2 q2 0 pwl(0 0    90n 0     90.1n 1.2)
vq3 q3 0 pwl(0 1.2  112n 1.2  112.1n 0)
vq4 q4 0 0
vq5 q5 0 1.2
vq6 q6 0 pwl(0 1.2  130n 1.2  130.1n 0)
vq7 q7 0 0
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
let t_on  = 200n
let tread = 280n
.include ../../benches/column_settle.ctl
let quiet = settle * 1e9

echo "a_then_b = $&a_then_b"
echo "b_then_a = $&b_then_a"
echo "quiet = $&quiet"
.endc

.end
