* -----------------------------------------------------------------------------
* count.ctl : spikes in the window and the word read at its end
* -----------------------------------------------------------------------------
* Needs t_from, t_to, tread and preload. A spike is a rising crossing of half
* of vdd on the pixel's spike net. Gives spike_count, count, miscount (the
* word read less preload plus spikes, modulo 256) and rate_mhz.
let pulse_wave  = v(xdut.spike)
let pulse_level = 0.5 * vecmax(v(vdd))
.include pulses.ctl
let spike_count = pulse_count
let expect = preload + spike_count - 256 * floor((preload + spike_count) / 256)
.include readout.ctl
let miscount = count - expect
let rate_mhz = (spike_count - 1) / (pulse_last - pulse_first) / 1e6
