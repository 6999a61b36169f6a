* trip.sp : comparator's DC trip level for the model
* -----------------------------------------------------------------------------
* As the offset bench, with no mismatch: the comparator alone, enabled and
* biased by the array generator, its sense input swept down through vref.

.include ../bias.spice

vdd       vdd       0  {vdd}
vdd_bench vdd_bench 0  {vdd}
vvref     vref      0  {vref}
vsense    sense     0  {vref}
vrun      run       0  {vdd}
vrunb     run_b     0  0
vquench   quench    0  0
vpd       pd        0  0

xcmp  vdd 0 sense vref vbn run run_b quench fire_raw  comparator
cload fire_raw 0 2f

.csparam vref_low  = {vref - 0.05}
.csparam vref_high = {vref + 0.05}

.control
save v(fire_raw) v(vdd)
dc vsense $&vref_low $&vref_high 0.1m
let half = 0.5 * vecmax(v(vdd))
meas dc trip_v when v(fire_raw)=$&half fall=1
echo "trip_v = $&trip_v"
.endc

.end
