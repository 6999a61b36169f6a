* -----------------------------------------------------------------------------
* excursion.ctl : B's largest excursion when phase_a rises
* -----------------------------------------------------------------------------
* For each rise of phase_a between t_from and t_to, the distance of every
* storage node B from the rail it holds, over the next 3 ns. Gives
* b_excursion_pct, the largest, as a share of vdd.
let exc_level  = 0.5 * vecmax(v(vdd))
let exc_high   = v(xdut.xrcm.phase_a) gt exc_level
let exc_n      = length(exc_high)
let exc_up     = exc_high[1, exc_n - 1] gt exc_high[0, exc_n - 2]
let exc_time   = time[1, exc_n - 1]
let exc_before = floor(mean(exc_up and (exc_time le t_from)) * length(exc_up) + 0.5)
let exc_count  = floor(mean(exc_up and (exc_time gt t_from) and (exc_time lt t_to)) * length(exc_up) + 0.5)
let exc_worst  = 0
let exc_k = 1
while exc_k le exc_count
  let exc_index = exc_before + exc_k
  meas tran exc_edge when v(xdut.xrcm.phase_a)=$&exc_level rise=$&exc_index
  let exc_end = exc_edge + 3n
  let exc_wave = v(xdut.xrcm.xslice0.b)
  .include excursion_bit.ctl
  let exc_wave = v(xdut.xrcm.xslice1.b)
  .include excursion_bit.ctl
  let exc_wave = v(xdut.xrcm.xslice2.b)
  .include excursion_bit.ctl
  let exc_wave = v(xdut.xrcm.xslice3.b)
  .include excursion_bit.ctl
  let exc_wave = v(xdut.xrcm.xslice4.b)
  .include excursion_bit.ctl
  let exc_wave = v(xdut.xrcm.xslice5.b)
  .include excursion_bit.ctl
  let exc_wave = v(xdut.xrcm.xslice6.b)
  .include excursion_bit.ctl
  let exc_wave = v(xdut.xrcm.xslice7.b)
  .include excursion_bit.ctl
  let exc_k = exc_k + 1
end
let b_excursion_pct = 100 * exc_worst / vecmax(v(vdd))
