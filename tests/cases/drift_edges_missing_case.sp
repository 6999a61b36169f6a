* drift_edges_missing_case.sp : one A node missing
* -----------------------------------------------------------------------------
* phase_a falls at 100 ns and 300 ns and rises at 110 ns and 310 ns;
* phase_a_b opens the gate early, at 108 ns, in the first float. Bit 0
* steps by 300 mV at 108.5 ns, after the gate opened, which may not count. Bit 2
* holds vdd and sags by 90 mV during the first float, bit 5 holds 0 and
* lifts by 60 mV during the second. Bit 4 sags by 300 mV while phase_a is
* high, and bit 6 steps by 400 mV after the first rise, neither of which
* may count.

.param vdd = 1.2

.subckt fake_slice level=0 bump=0 at=1
va a 0 pwl(0 {level}  {at} {level}  {at + 2n} {level + bump}  {at + 4n} {level})
ra a 0 1k
.ends fake_slice

.subckt fake_rcm
vphase phase_a 0 pwl(0 {vdd}  100n {vdd}  100.1n 0  110n 0  110.1n {vdd}  300n {vdd}  300.1n 0  310n 0  310.1n {vdd})
rphase phase_a 0 1k
vphaseb phase_a_b 0 pwl(0 0  100n 0  100.1n {vdd}  108n {vdd}  108.1n 0  300n 0  300.1n {vdd}  310n {vdd}  310.1n 0)
rphaseb phase_a_b 0 1k
xslice0 fake_slice level=0 bump=0.3 at=108.5n
xslice1 fake_slice level={vdd}
xslice2 fake_slice level={vdd} bump=-0.09 at=103n
xslice3 fake_slice level=0
xslice4 fake_slice level={vdd} bump=-0.3 at=200n
xslice5 fake_slice level=0 bump=0.06 at=304n
xslice6 fake_slice level={vdd} bump=-0.4 at=112n
xslice7 fake_slice level=0
.ends fake_rcm

xrcm fake_rcm
vdd vdd 0 {vdd}
rdd vdd 0 1k

.control
tran 0.1n 400n
let t_from    = 50n
let t_to      = 400n
let dft_phase   = v(xrcm.phase_a)
let dft_phase_b = v(xrcm.phase_a_b)
let dft_a0    = v(xrcm.xslice0.a)
let dft_a1    = v(xrcm.xslice1.a)
let dft_a2    = v(xrcm.xslice2.a)
let dft_a3    = v(xrcm.xslice3.nothere)
let dft_a4    = v(xrcm.xslice4.a)
let dft_a5    = v(xrcm.xslice5.a)
let dft_a6    = v(xrcm.xslice6.a)
let dft_a7    = v(xrcm.xslice7.a)
.include ../../benches/drift_edges.ctl
echo "worst = $&a_drift_pct"
echo "floats = $&dft_count"
.endc

.end
