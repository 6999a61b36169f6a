* widest_missing_case.sp : widest.ctl on a net that does not exist
* -----------------------------------------------------------------------------

vpulse pulse 0 pwl(0 0  100n 0  100.1n 1.2  110n 1.2  110.1n 0)
rpulse pulse 0 1k

.control
tran 0.1n 300n
let t_from      = 50n
let t_to        = 290n
let pulse_level = 0.6
let pulse_limit = 8n
let pulse_wave  = v(spike)
.include ../../benches/widest.ctl
let widest_ns = pulse_widest * 1e9
echo "widest_ns = $&widest_ns"
.endc

.end
