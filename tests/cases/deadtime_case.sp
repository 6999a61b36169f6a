* deadtime_case.sp : known crossing and reset edges for deadtime.ctl
* -----------------------------------------------------------------------------
* The node falls through VREF at 100 ns (before the window) and at 400 ns.
* The reset gate falls at 130 ns and 430 ns and rises at 138 ns and 438 ns,
* so the dead time is 38 ns and the reset 8 ns. The node sits 2 mV below VC
* while the gate rises.

.subckt fake_chain
vgate reset_b 0 pwl(0 1.2  130n 1.2  130.1n 0  138n 0  138.1n 1.2
+                   430n 1.2  430.1n 0  438n 0  438.1n 1.2)
.ends fake_chain

.subckt fake_pixel
xrst fake_chain
.ends fake_pixel

xdut fake_pixel
vdd   vdd   0 1.2
vvref vref  0 0.65
vvc   vc    0 0.95
vsense sense 0 pwl(0 0.95  90n 0.66  110n 0.64  131n 0.948  139n 0.95
+                  300n 0.95  390n 0.66  410n 0.64  431n 0.948  440n 0.948  441n 0.95)

.control
tran 0.1n 500n
let t_start = 200n
.include ../../benches/deadtime.ctl
echo "dead_ns = $&dead_ns"
echo "reset_ns = $&reset_ns"
echo "vc_error_mv = $&vc_error_mv"
.endc

.end
