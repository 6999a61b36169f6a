* leakage.sp : reset switch off current and the node's net leakage
* -----------------------------------------------------------------------------
* A reset chain alone, idle with fire and hold low, has its sense pin forced
* 20 mV above the threshold; the source's current is the reset switch's own
* off current, taken as a magnitude. Beside it the whole pixel integrates with
* its node forced to the same level. That source's current, less that of a
* second photodiode junction at the same bias, is the node's net leakage,
* signed so that a positive current charges the node towards VC.

.include fixture.spice
.include preload.spice

.param preload = 0

* reset chain alone
vfire_in   fire_in   0  0
vhold_in   hold_in   0  0
xbfire     fire      fire_in  vdd_bench 0  sg13g2_buf_1
xbhold     hold      hold_in  vdd_bench 0  sg13g2_buf_1
vswitch    sense_chain 0  {vref + 0.02}
xchain     vdd 0 vc sense_chain fire hold spike_chain idle_chain  reset_chain
xspike     spike_load spike_chain vdd_bench 0  sg13g2_inv_1

* whole pixel
vforce  sense     0  {vref + 0.02}
xpd_ref 0 sense_ref  dantenna w=5.13u l=5.13u
vdiode  sense_ref 0  {vref + 0.02}

vgr   gr_in    0  pwl(0 0  100n 0  100.1n {vdd})
vpd   pd_in    0  0
vwr   write_in 0  0
vteb  te_b_in  0  0
vrd   read_in  0  0

.control
save i(vforce) i(vdiode) i(vswitch)
* Always from an operating point: a uic start stalls at 85 C and 1.08 V, and
* the idle chain and the forced nodes have one operating point.
tran 1n 1u 0 20n
meas tran i_switch avg i(vswitch) from=0.8u to=1u
meas tran i_node avg i(vforce) from=0.8u to=1u
meas tran i_diode avg i(vdiode) from=0.8u to=1u
let reset_pa = abs(i_switch) * 1e12
let node_pa  = (i_node - i_diode) * 1e12
echo "reset_pa = $&reset_pa"
echo "node_pa = $&node_pa"
.endc

.end
