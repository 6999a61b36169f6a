* power.sp : pixel power at 1 MHz firing
* -----------------------------------------------------------------------------
* Power from the pixel's vdd and vc, averaged over whole firing periods from
* the first to the last spike of the window.

.include fixture.spice
.include photocurrent.spice
.include count.spice

.param preload = 0
.param iph     = {iph_power}
.param t_gr    = 200n
.param t_stop  = 5.0u
.param t_read  = 5.05u
.param pd_on   = 0
.param t_pd    = 1

iph   sense 0  pwl(0 0  {t_gr} 0  {t_gr + 1n} {iph}  {t_stop} {iph}  {t_stop + 1n} 0)

.control
save v(vdd) v(vc) v(xdut.spike) i(vdd) i(vvc)
let t_end = 5.0u
let t_max = 20n
.include run.ctl

let t_from = 200n
let t_to   = 5.0u
let pulse_wave  = v(xdut.spike)
let pulse_level = 0.5 * vecmax(v(vdd))
.include pulses.ctl

meas tran i_vdd avg i(vdd) from=$&pulse_first to=$&pulse_last
meas tran i_vc avg i(vvc) from=$&pulse_first to=$&pulse_last
meas tran v_vc avg v(vc) from=$&pulse_first to=$&pulse_last
let power_uw = -(vecmax(v(vdd)) * i_vdd + v_vc * i_vc) * 1e6
let rate_mhz = (pulse_count - 1) / (pulse_last - pulse_first) / 1e6
echo "power_uw = $&power_uw"
echo "rate_mhz = $&rate_mhz"
.endc

.end
