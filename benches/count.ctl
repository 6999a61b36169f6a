* -----------------------------------------------------------------------------
* count.ctl : spikes in the window and the word read at its end
* -----------------------------------------------------------------------------
* Needs t_from, t_to, tread, preload and saturating. A spike is a rising
* crossing of half of vdd on the pixel's spike net. Gives spike_count, count,
* miscount (the size of the word read less preload plus spikes, modulo 256,
* or stopped at 255 when saturating, so that a short count fails a limit of
* 0 as a long one does) and rate_mhz (0 for a single spike).
let pulse_wave  = v(xdut.spike)
let pulse_level = 0.5 * vecmax(v(vdd))
.include pulses.ctl
let spike_count = pulse_count
let expect = preload + spike_count - 256 * floor((preload + spike_count) / 256)
if saturating
  let expect = preload + spike_count
  if expect gt 255
    let expect = 255
  end
end
.include readout.ctl
let miscount = abs(count - expect)
let rate_mhz = 0
if spike_count gt 1
  let rate_mhz = (spike_count - 1) / (pulse_last - pulse_first) / 1e6
end
