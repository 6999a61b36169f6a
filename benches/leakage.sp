* leakage.sp : reset switch leakage into the sense node
* -----------------------------------------------------------------------------
* The pixel integrates with the node held 20 mV above the threshold by an
* ideal source, so the reset switch is off and the comparator quiet. The
* source's current, less that of a second photodiode junction at the same
* bias, is the pixel's leakage into the node.

.include ../spice/toktally_pixel.spice
.include fixture.spice
.include preload.spice

.param preload = 0

vforce  sense     0  {vref + 0.02}
xpd_ref 0 sense_ref  dantenna w=5.13u l=5.13u
vdiode  sense_ref 0  {vref + 0.02}

vgr   gr_in    0  pwl(0 0  100n 0  100.1n {vdd})
vpd   pd_in    0  0
vwr   write_in 0  0
vteb  te_b_in  0  0
vrd   read_in  0  0

.control
save i(vforce) i(vdiode)
let t_end = 1u
let t_max = 2n
.include run.ctl
meas tran i_node avg i(vforce) from=0.8u to=1u
meas tran i_diode avg i(vdiode) from=0.8u to=1u
let reset_pa = (i_node - i_diode) * 1e12
echo "reset_pa = $&reset_pa"
.endc

.end
