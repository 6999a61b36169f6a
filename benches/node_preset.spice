* -----------------------------------------------------------------------------
* node_preset.spice : bench switch that sets the sense node
* -----------------------------------------------------------------------------
* The including deck gives preset_level, preset_on and preset_off. A
* minimum-size transmission gate through kit cells holds the node at the
* level between the two times and then opens, so the node leaves the level
* at the photocurrent's own slope.
vpreset preset 0  {preset_level}
vset    set_in 0  pwl(0 0  {preset_on} 0  {preset_on + 0.1n} {vdd}  {preset_off} {vdd}  {preset_off + 0.1n} 0)
xbset   set   set_in vdd_bench 0  sg13g2_buf_1
xiset   set_b set    vdd_bench 0  sg13g2_inv_1
xswn    preset set   sense 0          sg13_lv_nmos w=0.15u l=0.13u ng=1
xswp    preset set_b sense vdd_bench  sg13_lv_pmos w=0.15u l=0.13u ng=1
