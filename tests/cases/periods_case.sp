* periods_case.sp : pulse trains with known periods for periods.ctl
* -----------------------------------------------------------------------------
* Train a has its first pulse 40 ns after t_from = 100 ns, then periods of
* 190 and 200 ns. Train b has 210 and 200 ns. A pulse before t_from is not
* counted. Train c repeats train a 24 us later, where a picosecond is below
* the printed time's resolution.

.param vdd = 1.2
va a 0 pwl(0 0  50n 0  50.1n 1.2  55n 1.2  55.1n 0
+          140n 0  140.1n 1.2  145n 1.2  145.1n 0
+          330n 0  330.1n 1.2  335n 1.2  335.1n 0
+          530n 0  530.1n 1.2  535n 1.2  535.1n 0)
vb b 0 pwl(0 0  140n 0  140.1n 1.2  145n 1.2  145.1n 0
+          350n 0  350.1n 1.2  355n 1.2  355.1n 0
+          550n 0  550.1n 1.2  555n 1.2  555.1n 0)
ra a 0 1k
vc c 0 pwl(0 0  24050n 0  24050.1n 1.2  24055n 1.2  24055.1n 0
+          24140n 0  24140.1n 1.2  24145n 1.2  24145.1n 0
+          24330n 0  24330.1n 1.2  24335n 1.2  24335.1n 0
+          24530n 0  24530.1n 1.2  24535n 1.2  24535.1n 0)
rb b 0 1k
rc c 0 1k

.control
tran 0.1n 24.7u 0 10n
let t_from      = 100n
let pulse_level = 0.6
let pulse_wave  = v(a)
.include ../../benches/periods.ctl
echo "a_first_ns = $&first_ns"
echo "a_error_pct = $&period_error_pct"
let pulse_wave  = v(b)
.include ../../benches/periods.ctl
echo "b_error_pct = $&period_error_pct"
echo "b_second_ns = $&second_period_ns"
let t_from      = 24100n
let pulse_wave  = v(c)
.include ../../benches/periods.ctl
echo "c_first_ns = $&first_ns"
echo "c_error_pct = $&period_error_pct"
.endc

.end
