* -----------------------------------------------------------------------------
* drift_bit.ctl : one dynamic node's drift over one float
* -----------------------------------------------------------------------------
* Over dft_fall to dft_rise, the distance of dft_wave from its value at
* dft_fall, either way; raises dft_worst where it is larger.
meas tran dft_start find dft_wave at=$&dft_fall
meas tran dft_max max dft_wave from=$&dft_fall to=$&dft_rise
meas tran dft_min min dft_wave from=$&dft_fall to=$&dft_rise
let dft_now = dft_max - dft_start
if dft_start - dft_min gt dft_now
  let dft_now = dft_start - dft_min
end
if dft_now gt dft_worst
  let dft_worst = dft_now
end
