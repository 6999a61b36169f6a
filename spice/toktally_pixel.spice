* -----------------------------------------------------------------------------
* toktally_pixel.spice : self-resetting spiking pixel with 8-bit RCM
* -----------------------------------------------------------------------------

.subckt toktally_pixel vdd vss vc vref vbn sense gr power_down read write saturate
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7

* front end
xcmp  vdd vss sense vref vbn run run_b spike fire_raw    comparator
xdec  vdd vss gr power_down fire_raw idle fire run run_b hold  mode_decode
xrst  vdd vss vc sense fire hold spike idle               reset_chain

* count
xrcm  vdd vss spike hold saturate read write bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7  rcm

.ends toktally_pixel
