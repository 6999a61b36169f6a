* leak.sp : node leakage and supply current while integrating
* -----------------------------------------------------------------------------
* The pixel integrates in the dark with its node forced half way between VC
* and the trip level. The source's current is the node's net leakage, with
* the photodiode's own junction, signed so that a positive current charges
* the node towards VC.

.include ../fixture.spice
.include ../preload.spice

.param preload = 0

vforce  sense 0  {(vc + vtrip) / 2}

vgr   gr_in    0  pwl(0 0  100n 0  100.1n {vdd})
vpd   pd_in    0  0
vwr   write_in 0  0
vteb  te_b_in  0  0
vrd   read_in  0  0

.control
save i(vforce) i(vdd)
* from an operating point, as the leakage bench
tran 1n 1u 0 20n
meas tran i_node avg i(vforce) from=0.8u to=1u
meas tran i_supply avg i(vdd) from=0.8u to=1u
let leak_pa = i_node * 1e12
let run_na  = -i_supply * 1e9
echo "leak_pa = $&leak_pa"
echo "run_na = $&run_na"
.endc

.end
