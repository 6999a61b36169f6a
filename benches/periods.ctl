* -----------------------------------------------------------------------------
* periods.ctl : first pulse and the second period against the third
* -----------------------------------------------------------------------------
* Needs pulse_wave, pulse_level and t_from. From the first three rising
* crossings after t_from, gives first_ns (t_from to the first),
* second_period_ns, third_period_ns and period_error_pct, the second
* period's distance from the third as a share of the third. Each search
* starts 1 ns after the last crossing, which a search from the crossing
* itself can find again. A 1 ps offset was lost in the printed time after
* about 10 us, and no pulse rises twice within 1 ns.
meas tran period_t1 when pulse_wave=$&pulse_level rise=1 td=$&t_from
let period_after = period_t1 + 1n
meas tran period_t2 when pulse_wave=$&pulse_level rise=1 td=$&period_after
let period_after = period_t2 + 1n
meas tran period_t3 when pulse_wave=$&pulse_level rise=1 td=$&period_after
let first_ns         = (period_t1 - t_from) * 1e9
let second_period_ns = (period_t2 - period_t1) * 1e9
let third_period_ns  = (period_t3 - period_t2) * 1e9
let period_error_pct = 100 * abs(second_period_ns - third_period_ns) / third_period_ns
