* -----------------------------------------------------------------------------
* wake_levels.ctl : comparator's inner nodes at the power-down release
* -----------------------------------------------------------------------------
* Needs t_release. Prints the bias line and the comparator's tail, tail
* gate, mirror diode, first stage output and decision node in mV at the
* release, where a power-down long enough has let them settle.
meas tran level_vbn find v(vbn) at=$&t_release
meas tran level_tail find v(xdut.xcmp.tail) at=$&t_release
meas tran level_tail_gate find v(xdut.xcmp.tail_gate) at=$&t_release
meas tran level_diode find v(xdut.xcmp.diode) at=$&t_release
meas tran level_out find v(xdut.xcmp.out) at=$&t_release
meas tran level_decide find v(xdut.xcmp.decide) at=$&t_release
let vbn_mv       = level_vbn * 1e3
let tail_mv      = level_tail * 1e3
let tail_gate_mv = level_tail_gate * 1e3
let diode_mv     = level_diode * 1e3
let out_mv       = level_out * 1e3
let decide_mv    = level_decide * 1e3
echo "vbn_mv = $&vbn_mv"
echo "tail_mv = $&tail_mv"
echo "tail_gate_mv = $&tail_gate_mv"
echo "diode_mv = $&diode_mv"
echo "out_mv = $&out_mv"
echo "decide_mv = $&decide_mv"
