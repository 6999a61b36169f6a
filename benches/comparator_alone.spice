* -----------------------------------------------------------------------------
* comparator_alone.spice : comparator enabled, biased by the array generator
* -----------------------------------------------------------------------------
* The including deck drives sense.
.include bias.spice

vdd       vdd       0  {vdd}
vdd_bench vdd_bench 0  {vdd}
vvref     vref      0  {vref}
vrun      run       0  {vdd}
vrunb     run_b     0  0
vquench   quench    0  0
vpd       pd        0  0

xcmp  vdd 0 sense vref vbn run run_b quench fire_raw  comparator
cload fire_raw 0 2f
