* -----------------------------------------------------------------------------
* fixture.spice : common bench around one toktally pixel
* -----------------------------------------------------------------------------
* The deck that includes this file drives gr_in, pd_in, read_in, write_in,
* te_b_in and d0_in to d7_in, and hangs its photocurrent on sense.

* solver
* KLU cuts a whole-pixel run by about 15% against Sparse 1.3 with the same
* figures. It breaks .noise, so the noise deck, which does not include this
* file, names Sparse 1.3.
.options klu

* supplies
* Only vdd feeds the pixel. Every kit cell of the bench sits on vdd_bench,
* so that the pixel's current is measured alone.
vdd       vdd       0  {vdd}
vdd_bench vdd_bench 0  {vdd}

* reset level line
vvc    vc_src 0  {vc}
xrvc   vc_src vc 0  rppd w=0.5u l=1.7u b=0
xcvc   vc     0     cap_cmim w=25.77u l=25.77u

* threshold line
vvref  vref_src 0  {vref}
xrvref vref_src vref 0  rppd w=0.5u l=19.42u b=0
xcvref vref     0       cap_cmim w=25.77u l=25.77u

.include bias.spice

* photodiode junction
xpd   0 sense  dantenna w=5.13u l=5.13u

* control inputs
xbgr  gr    gr_in    vdd_bench 0  sg13g2_buf_1
xbpd  pd    pd_in    vdd_bench 0  sg13g2_buf_1
xbrd  read  read_in  vdd_bench 0  sg13g2_buf_1
xbwr  write write_in vdd_bench 0  sg13g2_buf_1
xbsat sat   sat_in   vdd_bench 0  sg13g2_buf_1

* saturate
* Low unless the deck sets these after including this file: a step from
* saturate_from to saturate_to at t_saturate, and a train of toggles of
* saturate_toggle volts, 4 ns wide every 8 ns, from t_toggle. saturating
* tells count.ctl the level latched at the window's start.
.param saturate_from   = 0
.param saturate_to     = 0
.param t_saturate      = 1
.param saturate_toggle = 0
.param t_toggle        = 1
.param toggles         = 1
vsat    sat_in     sat_toggle  pwl(0 {saturate_from}  {t_saturate} {saturate_from}  {t_saturate + 0.1n} {saturate_to})
vsattog sat_toggle 0           pulse(0 {saturate_toggle} {t_toggle} 0.5n 0.5n 3.5n 8n {toggles})
.csparam saturating = {saturate_from > 0.5}

.include columns.spice

* start-up state
* The latches, the mutex, the saturate latch and the hold delay have no
* unique operating point. These values hold them for the operating point
* at the fast corner and in the model bench's leakage deck, and are the
* starting values of a uic start elsewhere (benches/run.ctl chooses). The
* model bench's leakage deck failed its operating point at slow until the
* saturate latch and the hold delay were given here. The count is
* random until a column write. Inner nets keep their schematic names, which
* signoff turns into the extracted tile's flat names (xdut.xrcm.xslice0.b is
* xdut.xrcm_xslice0_b), and the model bench does the same. The lines and the
* node start at their levels, because a uic start from 0 V stopped within
* 2 ns at 85 C and 1.08 V.
.ic v(vc)={vc} v(vref)={vref} v(sense)={vc}
.ic v(xdut.run)=0 v(xdut.run_b)={vdd} v(xdut.fire)=0 v(xdut.spike)=0 v(xdut.idle)={vdd}
.ic v(xdut.xdec.side1)={vdd} v(xdut.xdec.side2)={vdd} v(xdut.xdec.grant)=0
.ic v(xdut.xrst.q)=0 v(xdut.xrst.q_b)={vdd}
.ic v(xdut.hold)={vdd} v(xdut.xdec.busy)=0 v(xdut.xdec.settle1)={vdd} v(xdut.xdec.settled)=0
.ic v(xdut.xrcm.xdriver.saturate_d)=0 v(xdut.xrcm.xdriver.saturate_off)={vdd} v(xdut.xrcm.xdriver.saturate_on)=0
.ic v(xdut.xrcm.phase_w)=0 v(xdut.xrcm.phase_a)={vdd} v(xdut.xrcm.hold)={vdd}
.ic v(xdut.xrcm.xdriver.xw)=0 v(xdut.xrcm.xdriver.xa)={vdd}
.ic v(xdut.xrcm.xslice0.b)=0 v(xdut.xrcm.xslice0.bn)={vdd} v(xdut.xrcm.xslice0.fb)=0 v(xdut.xrcm.xslice0.q)=0 v(xdut.xrcm.xslice0.a)=0
.ic v(xdut.xrcm.xslice1.b)=0 v(xdut.xrcm.xslice1.bn)={vdd} v(xdut.xrcm.xslice1.fb)=0 v(xdut.xrcm.xslice1.q)=0 v(xdut.xrcm.xslice1.a)=0
.ic v(xdut.xrcm.xslice2.b)=0 v(xdut.xrcm.xslice2.bn)={vdd} v(xdut.xrcm.xslice2.fb)=0 v(xdut.xrcm.xslice2.q)=0 v(xdut.xrcm.xslice2.a)=0
.ic v(xdut.xrcm.xslice3.b)=0 v(xdut.xrcm.xslice3.bn)={vdd} v(xdut.xrcm.xslice3.fb)=0 v(xdut.xrcm.xslice3.q)=0 v(xdut.xrcm.xslice3.a)=0
.ic v(xdut.xrcm.xslice4.b)=0 v(xdut.xrcm.xslice4.bn)={vdd} v(xdut.xrcm.xslice4.fb)=0 v(xdut.xrcm.xslice4.q)=0 v(xdut.xrcm.xslice4.a)=0
.ic v(xdut.xrcm.xslice5.b)=0 v(xdut.xrcm.xslice5.bn)={vdd} v(xdut.xrcm.xslice5.fb)=0 v(xdut.xrcm.xslice5.q)=0 v(xdut.xrcm.xslice5.a)=0
.ic v(xdut.xrcm.xslice6.b)=0 v(xdut.xrcm.xslice6.bn)={vdd} v(xdut.xrcm.xslice6.fb)=0 v(xdut.xrcm.xslice6.q)=0 v(xdut.xrcm.xslice6.a)=0
.ic v(xdut.xrcm.xslice7.b)=0 v(xdut.xrcm.xslice7.bn)={vdd} v(xdut.xrcm.xslice7.fb)=0 v(xdut.xrcm.xslice7.q)=0 v(xdut.xrcm.xslice7.a)=0

.csparam start_from_op = {vdd > 1.25}

* pixel
xdut  vdd 0 vc vref vbn sense gr pd read write sat
+     bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7  toktally_pixel
