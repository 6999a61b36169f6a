* powerdown.sp : supply current in power-down for the model
* -----------------------------------------------------------------------------
* power_down high and gr low from the start, no light, the node held at reset.
* The pixel's vdd and vc currents are averaged once the start has settled.

.include ../fixture.spice
.include ../preload.spice

.param preload = 0

vgr   gr_in    0  0
vpd   pd_in    0  {vdd}
vwr   write_in 0  0
vteb  te_b_in  0  0
vrd   read_in  0  0
iph   sense    0  0

.control
save i(vdd) i(vvc)
tran 1n 2u 0 20n
meas tran i_vdd avg i(vdd) from=1u to=2u
meas tran i_vc avg i(vvc) from=1u to=2u
let powerdown_na = -(i_vdd + i_vc) * 1e9
echo "powerdown_na = $&powerdown_na"
.endc

.end
