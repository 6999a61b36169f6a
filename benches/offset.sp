* offset.sp : comparator input offset from a DC sweep
* -----------------------------------------------------------------------------
* The comparator alone, enabled, biased by the array generator's diode. The
* sense input sweeps through vref, and the trip point is where fire_raw
* crosses half of vdd.

.include comparator_alone.spice

vsense sense 0  {vref}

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
