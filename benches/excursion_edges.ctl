* -----------------------------------------------------------------------------
* excursion_edges.ctl : largest excursion of B over the rises of phase_a
* -----------------------------------------------------------------------------
* Needs exc_phase (phase_a), exc_b0 to exc_b7 (the eight B nodes), t_from
* and t_to. For each rise of exc_phase between t_from and t_to, the distance
* of every B from the rail it holds, over the next 3 ns. Gives
* b_excursion_pct, the largest, as a share of vdd.
let exc_level  = 0.5 * vecmax(v(vdd))
let exc_high   = exc_phase gt exc_level
let exc_n      = length(exc_high)
let exc_up     = exc_high[1, exc_n - 1] gt exc_high[0, exc_n - 2]
let exc_time   = time[1, exc_n - 1]
let exc_before = floor(mean(exc_up and (exc_time le t_from)) * length(exc_up) + 0.5)
let exc_count  = floor(mean(exc_up and (exc_time gt t_from) and (exc_time lt t_to)) * length(exc_up) + 0.5)
let exc_worst  = 0
let exc_k = 1
while exc_k le exc_count
  let exc_index = exc_before + exc_k
  meas tran exc_edge when exc_phase=$&exc_level rise=$&exc_index
  let exc_end = exc_edge + 3n
  let exc_wave = exc_b0
  .include excursion_bit.ctl
  let exc_wave = exc_b1
  .include excursion_bit.ctl
  let exc_wave = exc_b2
  .include excursion_bit.ctl
  let exc_wave = exc_b3
  .include excursion_bit.ctl
  let exc_wave = exc_b4
  .include excursion_bit.ctl
  let exc_wave = exc_b5
  .include excursion_bit.ctl
  let exc_wave = exc_b6
  .include excursion_bit.ctl
  let exc_wave = exc_b7
  .include excursion_bit.ctl
  let exc_k = exc_k + 1
end
let b_excursion_pct = 100 * exc_worst / vecmax(v(vdd))
