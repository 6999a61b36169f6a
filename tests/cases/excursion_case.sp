* excursion_case.sp : storage node disturbances after phase_a rises
* -----------------------------------------------------------------------------
* phase_a rises at 100 ns and 300 ns. Bit 2 holds vdd and dips by first_mv
* after the first rise; bit 5 holds 0 and lifts by second_mv after the
* second. Bit 6 lifts by 500 mV before the window opens, which must not
* count. Run with the larger disturbance first, then second, then once more
* with bit 1 overshooting vdd by 250 mV after the first rise. B is named as
* in the schematic (xslice0.b), as the benches probe it.

.param vdd       = 1.2
.param first_mv  = 200
.param second_mv = 100
.param over_mv   = 0

.subckt fake_slice level=0 bump=0 at=1
vb b 0 pwl(0 {level}  {at} {level}  {at + 0.5n} {level + bump}  {at + 1n} {level})
rb b 0 1k
.ends fake_slice

.subckt fake_rcm
vphase phase_a 0 pwl(0 0  100n 0  100.1n {vdd}  200n {vdd}  200.1n 0  300n 0  300.1n {vdd})
rphase phase_a 0 1k
xslice0 fake_slice level=0
xslice1 fake_slice level={vdd} bump={over_mv * 1e-3} at=102n
xslice2 fake_slice level={vdd} bump={-first_mv * 1e-3} at=101n
xslice3 fake_slice level=0
xslice4 fake_slice level={vdd}
xslice5 fake_slice level=0 bump={second_mv * 1e-3} at=301n
xslice6 fake_slice level=0 bump=0.5 at=20n
xslice7 fake_slice level=0
.ends fake_rcm

.subckt fake_pixel
xrcm fake_rcm
.ends fake_pixel

xdut fake_pixel
vdd vdd 0 {vdd}
rdd vdd 0 1k

.control
let t_from = 50n
let t_to   = 400n
tran 0.1n 400n
.include ../../benches/excursion.ctl
set larger_first = "$&b_excursion_pct"
alterparam first_mv = 100
alterparam second_mv = 200
reset
tran 0.1n 400n
.include ../../benches/excursion.ctl
set larger_second = "$&b_excursion_pct"
alterparam over_mv = 250
reset
tran 0.1n 400n
.include ../../benches/excursion.ctl
let overshoot = b_excursion_pct
echo "larger_first = $larger_first"
echo "larger_second = $larger_second"
echo "overshoot = $&overshoot"
.endc

.end
