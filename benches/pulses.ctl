* -----------------------------------------------------------------------------
* pulses.ctl : pulses of pulse_wave between t_from and t_to
* -----------------------------------------------------------------------------
* A rising crossing of pulse_level is one pulse. Gives pulse_count,
* pulse_first and pulse_last (its first and last rising crossings) and
* pulse_narrowest (seconds from a rising to the next falling crossing).
let pulse_high  = pulse_wave gt pulse_level
let pulse_n     = length(pulse_high)
let pulse_up    = pulse_high[1, pulse_n - 1] gt pulse_high[0, pulse_n - 2]
let pulse_time  = time[1, pulse_n - 1]
let pulse_edge  = pulse_up and (pulse_time gt t_from) and (pulse_time lt t_to)
let pulse_count = floor(mean(pulse_edge) * length(pulse_edge) + 0.5)
let pulse_first = vecmin(pulse_time + (1 - pulse_edge) * 1)
let pulse_last  = vecmax(pulse_time * pulse_edge)

* narrowest pulse in the window
let pulse_before    = floor(mean(pulse_up and (pulse_time le t_from)) * length(pulse_up) + 0.5)
let pulse_narrowest = 1
let pulse_k = 1
while pulse_k le pulse_count
  let pulse_index = pulse_before + pulse_k
  meas tran pulse_rise when pulse_wave=$&pulse_level rise=$&pulse_index
  meas tran pulse_fall when pulse_wave=$&pulse_level fall=1 td=$&pulse_rise
  if pulse_fall - pulse_rise lt pulse_narrowest
    let pulse_narrowest = pulse_fall - pulse_rise
  end
  let pulse_k = pulse_k + 1
end
