* -----------------------------------------------------------------------------
* count.spice : preload, integration window and readout inputs
* -----------------------------------------------------------------------------
* The word preload is written through the columns from 50 to 130 ns, gr is
* high from t_gr to t_stop, power_down is pd_on from t_pd, and read is high
* from t_read to the end.
.include preload.spice

vgr   gr_in    0  pwl(0 0  {t_gr} 0  {t_gr + 0.1n} {vdd}  {t_stop} {vdd}  {t_stop + 0.1n} 0)
vpd   pd_in    0  pwl(0 0  {t_pd} 0  {t_pd + 0.1n} {pd_on * vdd})
vwr   write_in 0  pwl(0 0  50n 0  50.1n {vdd}  130n {vdd}  130.1n 0)
vteb  te_b_in  0  pwl(0 0  160n 0  160.1n {vdd})
vrd   read_in  0  pwl(0 0  {t_read} 0  {t_read + 0.1n} {vdd})
