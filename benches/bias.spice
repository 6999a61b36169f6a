* -----------------------------------------------------------------------------
* bias.spice : the array's comparator bias generator and line
* -----------------------------------------------------------------------------
* 20 uA into twenty units of the comparator's three-unit tail, behind the line's
* 10 kOhm and 2 pF. In power-down the source turns off and a switch grounds
* the generator's node, as an array's generator may, so the line falls to
* 0 V with the pixel in any state. The source follows an inverter of pd
* linearly, because a clipped expression of v(pd) has a kink where pd rests
* at 0 V, and that kink stopped whole-pixel runs at 'timestep too small'.
xgpd  pd_b pd vdd_bench 0  sg13g2_inv_1
bgen  vdd_bench vbn_gen  i = {20u} * v(pd_b) / {vdd}
xgen0  vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen1  vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen2  vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen3  vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen4  vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen5  vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen6  vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen7  vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen8  vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen9  vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen10 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen11 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen12 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen13 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen14 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen15 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen16 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen17 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen18 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgen19 vbn_gen vbn_gen 0 0  sg13_lv_nmos w=1.0u l=1.0u ng=1
xgoff vbn_gen pd 0 0  sg13_lv_nmos w=1.0u l=0.13u ng=1
xrvbn vbn_gen vbn 0  rppd w=0.5u l=19.42u b=0
xcvbn vbn     0      cap_cmim w=36.46u l=36.46u

