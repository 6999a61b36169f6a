* missing_case.sp : count.ctl with the column q5 missing, which must fail
* -----------------------------------------------------------------------------

.subckt fake_pixel
vearly early 0 pwl(0 0  190n 0  190.1n 1.2  210n 1.2  210.1n 0)
vtrain train 0 pulse(0 1.2 300n 0.1n 0.1n 10n 200n 6)
bspike spike 0 v = v(early) + v(train)
.ends fake_pixel

xdut fake_pixel
vdd       vdd       0 1.2
vdd_bench vdd_bench 0 1.2
vq0 q0 0 1.2
vq1 q1 0 0
vq2 q2 0 1.2
vq3 q3 0 1.2
vq4 q4 0 1.2

vq6 q6 0 1.2
vq7 q7 0 1.2
rload vdd 0 1k

.control
tran 0.1n 1.8u
let preload = 252
let saturating = 0
let t_from  = 200n
let t_to    = 1.7u
let tread   = 1.75u
.include ../../benches/count.ctl
let narrowest_ns = pulse_narrowest * 1e9
echo "spikes = $&spike_count"
echo "rate_mhz = $&rate_mhz"
echo "count = $&count"
echo "miscount = $&miscount"
echo "narrowest_ns = $&narrowest_ns"
.endc

.end
