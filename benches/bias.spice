* -----------------------------------------------------------------------------
* bias.spice : the array's comparator bias generator and line
* -----------------------------------------------------------------------------
* 10 uA into a diode ten times the comparator's tail, off in power-down,
* behind the bias line's 10 kOhm and 2 pF.
bgen  vdd_bench vbn_gen  i = {10u} * max(0, min(1, 1 - v(pd) / {vdd}))
xgen0 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen1 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen2 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen3 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen4 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen5 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen6 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen7 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen8 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen9 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xrvbn vbn_gen vbn 0  rppd w=0.5u l=19.42u b=0
xcvbn vbn     0      cap_cmim w=36.46u l=36.46u

