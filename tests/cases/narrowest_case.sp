* narrowest_case.sp : two pulses of unequal width, in both orders
* -----------------------------------------------------------------------------
* wide_first has 10 ns then 4 ns; narrow_first has 4 ns then 10 ns. Both
* must give 4 ns, from crossing to crossing at half height.

vwide   wide_first   0 pwl(0 0  100n 0  100.1n 1.2  110n 1.2  110.1n 0  200n 0  200.1n 1.2  204n 1.2  204.1n 0)
vnarrow narrow_first 0 pwl(0 0  100n 0  100.1n 1.2  104n 1.2  104.1n 0  200n 0  200.1n 1.2  210n 1.2  210.1n 0)
rwide   wide_first   0 1k
rnarrow narrow_first 0 1k

.control
tran 0.1n 300n
let t_from      = 50n
let t_to        = 290n
let pulse_level = 0.6
let pulse_wave  = v(wide_first)
.include ../../benches/pulses.ctl
let wide_first_ns = pulse_narrowest * 1e9
let wide_first_count = pulse_count
let pulse_wave  = v(narrow_first)
.include ../../benches/pulses.ctl
let narrow_first_ns = pulse_narrowest * 1e9
echo "wide_first_ns = $&wide_first_ns"
echo "narrow_first_ns = $&narrow_first_ns"
echo "pulses = $&wide_first_count"
.endc

.end
