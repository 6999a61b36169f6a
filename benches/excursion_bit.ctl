* -----------------------------------------------------------------------------
* excursion_bit.ctl : one storage node's distance from its rail
* -----------------------------------------------------------------------------
* Over exc_edge to exc_end, the distance of exc_wave from the rail it holds,
* either side of it; raises exc_worst where it is larger.
meas tran exc_max max exc_wave from=$&exc_edge to=$&exc_end
meas tran exc_min min exc_wave from=$&exc_edge to=$&exc_end
let exc_rail     = vecmax(v(vdd))
let exc_off_high = exc_rail - exc_min
if exc_max - exc_rail gt exc_off_high
  let exc_off_high = exc_max - exc_rail
end
let exc_off_low = exc_max
if -exc_min gt exc_off_low
  let exc_off_low = -exc_min
end
let exc_now = exc_off_high
if exc_off_low lt exc_off_high
  let exc_now = exc_off_low
end
if exc_now gt exc_worst
  let exc_worst = exc_now
end
