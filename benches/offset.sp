* offset.sp : comparator input offset from a DC sweep
* -----------------------------------------------------------------------------
* The comparator alone, enabled, biased by the array generator's diode. The
* sense input sweeps through vref, and the trip point is where fire_raw
* crosses half of vdd.

.include bias.spice

vdd    vdd   0  {vdd}
vvref  vref  0  {vref}
vsense sense 0  {vref}
vrun   run   0  {vdd}
vrunb  run_b 0  0
vquench quench 0  0
vpd    pd    0  0
vdd_bench vdd_bench 0 {vdd}

xcmp  vdd 0 sense vref vbn run run_b quench fire_raw  comparator
cload fire_raw 0 2f

.csparam vref_mid  = {vref}
.csparam vref_low  = {vref - 0.05}
.csparam vref_high = {vref + 0.05}

.control
save v(fire_raw) v(vdd)
dc vsense $&vref_low $&vref_high 0.1m
let half = 0.5 * vecmax(v(vdd))
meas dc v_trip when v(fire_raw)=$&half fall=1
let offset_mv = (v_trip - vref_mid) * 1e3
echo "offset_mv = $&offset_mv"
.endc

.end
