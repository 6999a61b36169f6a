* -----------------------------------------------------------------------------
* photocurrent.spice : photocurrents sized from the worst-corner charge
* -----------------------------------------------------------------------------
* Sized from the charge per spike and the dead time at the corner that fires
* slowest, with margin, so every corner fires at or above the named rate.
.param iph_5mhz  = 85n
.param iph_1mhz  = 11n
.param iph_power = 10.5n
