* -----------------------------------------------------------------------------
* drift_edges.ctl : largest drift of A while it floats
* -----------------------------------------------------------------------------
* Needs dft_phase (phase_a), dft_phase_b (phase_a_b), dft_a0 to dft_a7 (the
* eight A nodes), t_from and t_to. A floats from each fall of dft_phase
* until the gate opens again, at the first of dft_phase rising and
* dft_phase_b falling, which leads it by an inverter's delay. For each fall
* between t_from and t_to, the distance of every A from its level at the
* fall, over the float. Gives a_drift_pct, the largest, as a share of vdd,
* and dft_count, the floats seen.
let dft_level = 0.5 * vecmax(v(vdd))
let dft_high  = dft_phase gt dft_level
let dft_n     = length(dft_high)
let dft_down  = dft_high[1, dft_n - 1] lt dft_high[0, dft_n - 2]
let dft_time  = time[1, dft_n - 1]
let dft_before = floor(mean(dft_down and (dft_time le t_from)) * length(dft_down) + 0.5)
let dft_count  = floor(mean(dft_down and (dft_time gt t_from) and (dft_time lt t_to)) * length(dft_down) + 0.5)
let dft_worst  = 0
let dft_k = 1
while dft_k le dft_count
  let dft_index = dft_before + dft_k
  meas tran dft_fall when dft_phase=$&dft_level fall=$&dft_index
  meas tran dft_rise when dft_phase=$&dft_level rise=1 td=$&dft_fall
  meas tran dft_open when dft_phase_b=$&dft_level fall=1 td=$&dft_fall
  if dft_open lt dft_rise
    let dft_rise = dft_open
  end
  let dft_wave = dft_a0
  .include drift_bit.ctl
  let dft_wave = dft_a1
  .include drift_bit.ctl
  let dft_wave = dft_a2
  .include drift_bit.ctl
  let dft_wave = dft_a3
  .include drift_bit.ctl
  let dft_wave = dft_a4
  .include drift_bit.ctl
  let dft_wave = dft_a5
  .include drift_bit.ctl
  let dft_wave = dft_a6
  .include drift_bit.ctl
  let dft_wave = dft_a7
  .include drift_bit.ctl
  let dft_k = dft_k + 1
end
let a_drift_pct = 100 * dft_worst / vecmax(v(vdd))
