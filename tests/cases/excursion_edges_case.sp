* excursion_edges_case.sp : storage node disturbances in the RCM alone
* -----------------------------------------------------------------------------
* The RCM is the deck's own instance xrcm. phase_a rises at 100 ns and 300 ns
* and falls at 200 ns. Bit 2 holds vdd and dips by 200 mV after the first
* rise, bit 5 holds 0 and lifts by 100 mV after the second. Bit 4 dips by
* 300 mV after the fall, and bit 6 by 400 mV 5 ns after the first rise,
* neither of which may count.

.param vdd = 1.2

.subckt fake_slice level=0 bump=0 at=1
vb b 0 pwl(0 {level}  {at} {level}  {at + 0.5n} {level + bump}  {at + 1n} {level})
rb b 0 1k
.ends fake_slice

.subckt fake_rcm
vphase phase_a 0 pwl(0 0  100n 0  100.1n {vdd}  200n {vdd}  200.1n 0  300n 0  300.1n {vdd})
rphase phase_a 0 1k
xslice0 fake_slice level=0
xslice1 fake_slice level={vdd}
xslice2 fake_slice level={vdd} bump=-0.2 at=101n
xslice3 fake_slice level=0
xslice4 fake_slice level={vdd} bump=-0.3 at=201n
xslice5 fake_slice level=0 bump=0.1 at=301n
xslice6 fake_slice level={vdd} bump=-0.4 at=105n
xslice7 fake_slice level=0
.ends fake_rcm

xrcm fake_rcm
vdd vdd 0 {vdd}
rdd vdd 0 1k

.control
tran 0.1n 400n
let t_from    = 50n
let t_to      = 400n
let exc_phase = v(xrcm.phase_a)
let exc_b0    = v(xrcm.xslice0.b)
let exc_b1    = v(xrcm.xslice1.b)
let exc_b2    = v(xrcm.xslice2.b)
let exc_b3    = v(xrcm.xslice3.b)
let exc_b4    = v(xrcm.xslice4.b)
let exc_b5    = v(xrcm.xslice5.b)
let exc_b6    = v(xrcm.xslice6.b)
let exc_b7    = v(xrcm.xslice7.b)
.include ../../benches/excursion_edges.ctl
echo "worst = $&b_excursion_pct"
echo "rises = $&exc_count"
.endc

.end
