* periods_short_case.sp : only two pulses after t_from, which must fail
* -----------------------------------------------------------------------------
va a 0 pwl(0 0  140n 0  140.1n 1.2  145n 1.2  145.1n 0
+          330n 0  330.1n 1.2  335n 1.2  335.1n 0)
ra a 0 1k

.control
tran 0.1n 700n
let t_from      = 100n
let pulse_level = 0.6
let pulse_wave  = v(a)
.include ../../benches/periods.ctl
echo "error_pct = $&period_error_pct"
.endc

.end
