* -----------------------------------------------------------------------------
* widest.ctl : widest pulse of pulse_wave, open pulses included
* -----------------------------------------------------------------------------
* Needs pulse_wave, pulse_level, pulse_limit, t_from and t_to. A pulse rises
* inside the window. One still high at t_to ends there, so that a stuck
* pulse is measured rather than failing the fall measure. Gives pulse_count,
* pulse_widest (seconds) and pulse_wide (pulses wider than pulse_limit).
let widest_high = pulse_wave gt pulse_level
let widest_n    = length(widest_high)
let widest_up   = widest_high[1, widest_n - 1] gt widest_high[0, widest_n - 2]
let widest_down = widest_high[1, widest_n - 1] lt widest_high[0, widest_n - 2]
let widest_time = time[1, widest_n - 1]
let widest_edge = widest_up and (widest_time gt t_from) and (widest_time lt t_to)
let pulse_count = floor(mean(widest_edge) * length(widest_edge) + 0.5)

* each pulse from its rising crossing
let widest_before = floor(mean(widest_up and (widest_time le t_from)) * length(widest_up) + 0.5)
let pulse_widest  = 0
let pulse_wide    = 0
let widest_k = 1
while widest_k le pulse_count
  let widest_index = widest_before + widest_k
  meas tran widest_rise when pulse_wave=$&pulse_level rise=$&widest_index
  let widest_end = t_to
  let widest_falls = floor(mean(widest_down and (widest_time gt widest_rise)) * length(widest_down) + 0.5)
  if widest_falls gt 0
    meas tran widest_fall when pulse_wave=$&pulse_level fall=1 td=$&widest_rise
    if widest_fall lt t_to
      let widest_end = widest_fall
    end
  end
  let widest_width = widest_end - widest_rise
  if widest_width gt pulse_widest
    let pulse_widest = widest_width
  end
  if widest_width gt pulse_limit
    let pulse_wide = pulse_wide + 1
  end
  let widest_k = widest_k + 1
end
