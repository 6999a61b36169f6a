* period.sp : transistor pixel's firing period
* -----------------------------------------------------------------------------
* The node is set just above the trip level, so the first spike comes after
* a short ramp, and the run goes on through one or two whole periods. iph,
* periods, t_end and t_step come from the bench script.

.include ../fixture.spice

.param preload = 0
.param lead    = {max(3m, iph * 400n / 45f)}
.param t_open  = 300n
.include ../preload.spice

* node set above the trip level
.param preset_level = {vtrip + lead}
.param preset_on    = 150n
.param preset_off   = {t_open}
.include ../node_preset.spice

vgr   gr_in    0  pwl(0 0  100n 0  100.1n {vdd})
vpd   pd_in    0  0
vwr   write_in 0  0
vteb  te_b_in  0  0
vrd   read_in  0  0
iph   sense    0  pwl(0 0  {t_open} 0  {t_open + 1n} {iph})

.csparam t_end   = {t_end}
.csparam t_max   = {t_step}
.csparam periods = {periods}

.control
save v(vdd) v(xdut.spike)
.include ../run.ctl
let half = 0.5 * vecmax(v(vdd))
meas tran spike1 when v(xdut.spike)=$&half rise=1
meas tran spike2 when v(xdut.spike)=$&half rise=2
let period1_ns = (spike2 - spike1) * 1e9
echo "period1_ns = $&period1_ns"
if periods > 1
  meas tran spike3 when v(xdut.spike)=$&half rise=3
  let period2_ns = (spike3 - spike2) * 1e9
  echo "period2_ns = $&period2_ns"
end
.endc

.end
