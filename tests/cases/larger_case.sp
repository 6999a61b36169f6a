* larger_case.sp : larger.ctl on two unequal figures in both orders
* -----------------------------------------------------------------------------
v1 x 0 1
r1 x 0 1k

.control
op
let larger_first  = 48.4
let larger_second = 65.9
.include ../../benches/larger.ctl
echo "second_larger = $&larger"
let larger_first  = 65.9
let larger_second = 48.4
.include ../../benches/larger.ctl
echo "first_larger = $&larger"
let larger_first  = -3
let larger_second = -7
.include ../../benches/larger.ctl
echo "both_negative = $&larger"
.endc

.end
