* mode_race.sp : gr fall or power_down rise placed around a spike
* -----------------------------------------------------------------------------
* which = 0 drops gr, which = 1 raises power_down, edge seconds from the rising
* edge of the spike in an undisturbed first run.

.include fixture.spice
.include photocurrent.spice
.include count.spice

.param edge    = 0
.param which   = 0
.param preload = 127
.param iph     = {iph_5mhz}
.param t_gr    = 200n
.param t_event = 10u
.param t_stop  = {t_event + which * 100n}
.param t_pd    = t_event
.param pd_on   = which
.param t_read  = {t_event + 250n}
.csparam preload = {preload}
.csparam edge    = {edge}

iph   sense 0  pwl(0 0  {t_gr} 0  {t_gr + 1n} {iph})

.control
save v(sense) v(vref) v(vdd) v(vdd_bench) v(xdut.spike) v(xdut.xrcm.phase_w)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* undisturbed run
* It ends after the first spike, the only one that it measures, and before
* the second, which comes near 455 ns at slow and fast.
let t_end = 420n
let t_max = 2n
.include run.ctl
let half = 0.5 * vecmax(v(vdd))
meas tran t_spike when v(xdut.spike)=$&half rise=1 td=250n
meas tran w_rise when v(xdut.xrcm.phase_w)=$&half rise=1 td=$&t_spike
meas tran w_fall when v(xdut.xrcm.phase_w)=$&half fall=1 td=$&w_rise
let width_ns = (w_fall - w_rise) * 1e9

* the same with the mode edge
* Vectors stay with their run's plot, so shell variables carry them over.
let t_event = t_spike + edge
let t_end   = t_event + 420n
set event_at = "$&t_event"
set spike_at = "$&t_spike"
set end_at   = "$&t_end"
set nominal  = "$&width_ns"
alterparam t_event = $event_at
reset
let t_end = $end_at
let t_max = 2n
.include run.ctl
let t_event  = $event_at
let t_spike  = $spike_at
let width_ns = $nominal
let half     = 0.5 * vecmax(v(vdd))

let t_from = 200n
let t_to   = t_event + 250n
let tread  = t_event + 400n
.include count.ctl
let moves  = count - preload
let spikes = spike_count

* first spike against the undisturbed one
if spikes gt 0
  meas tran t_first when v(xdut.spike)=$&half rise=1 td=250n
  let delay_ns = (t_first - t_spike) * 1e9
end

* every phase_w pulse, and the narrowest
let pulse_wave  = v(xdut.xrcm.phase_w)
let pulse_level = half
.include pulses.ctl
let phase_w_ns = pulse_narrowest * 1e9
let runts      = phase_w_ns lt 0.8 * width_ns

echo "errors = $&miscount"
echo "moves = $&moves"
echo "runts = $&runts"
echo "spikes = $&spikes"
echo "nominal_ns = $&width_ns"
if spikes gt 0
  echo "delay_ns = $&delay_ns"
  echo "phase_w_ns = $&phase_w_ns"
end
.endc

.end
