* widest_case.sp : pulses of known width for widest.ctl
* -----------------------------------------------------------------------------
* wide_first has 10 ns then 4 ns, narrow_first 4 ns then 10 ns, and each
* starts with a 30 ns pulse that rises before the window. stuck rises at
* 200 ns and never falls, so it ends at t_to.

vwide   wide_first   0 pwl(0 0  30n 0  30.1n 1.2  60n 1.2  60.1n 0  100n 0  100.1n 1.2  110n 1.2  110.1n 0  200n 0  200.1n 1.2  204n 1.2  204.1n 0)
vnarrow narrow_first 0 pwl(0 0  30n 0  30.1n 1.2  60n 1.2  60.1n 0  100n 0  100.1n 1.2  104n 1.2  104.1n 0  200n 0  200.1n 1.2  210n 1.2  210.1n 0)
vstuck  stuck        0 pwl(0 0  100n 0  100.1n 1.2  104n 1.2  104.1n 0  200n 0  200.1n 1.2)
rwide   wide_first   0 1k
rnarrow narrow_first 0 1k
rstuck  stuck        0 1k

.control
tran 0.1n 300n
let t_from      = 50n
let t_to        = 290n
let pulse_level = 0.6
let pulse_limit = 8n

let pulse_wave = v(wide_first)
.include ../../benches/widest.ctl
let wide_first_ns = pulse_widest * 1e9
let wide_first_count = pulse_count
let wide_first_wide = pulse_wide

let pulse_wave = v(narrow_first)
.include ../../benches/widest.ctl
let narrow_first_ns = pulse_widest * 1e9
let narrow_first_wide = pulse_wide

let pulse_wave = v(stuck)
.include ../../benches/widest.ctl
let stuck_ns = pulse_widest * 1e9
let stuck_count = pulse_count

echo "wide_first_ns = $&wide_first_ns"
echo "narrow_first_ns = $&narrow_first_ns"
echo "pulses = $&wide_first_count"
echo "wide_first_wide = $&wide_first_wide"
echo "narrow_first_wide = $&narrow_first_wide"
echo "stuck_ns = $&stuck_ns"
echo "stuck_pulses = $&stuck_count"
.endc

.end
