* -----------------------------------------------------------------------------
* excursion_bit.ctl : one storage node's distance from its rail
* -----------------------------------------------------------------------------
* Over exc_edge to exc_end, the distance of exc_wave from the rail it holds;
* raises exc_worst where it is larger.
meas tran exc_max max exc_wave from=$&exc_edge to=$&exc_end
meas tran exc_min min exc_wave from=$&exc_edge to=$&exc_end
let exc_now = exc_max
if vecmax(v(vdd)) - exc_min lt exc_max
  let exc_now = vecmax(v(vdd)) - exc_min
end
if exc_now gt exc_worst
  let exc_worst = exc_now
end
