* -----------------------------------------------------------------------------
* fixture.spice : common bench around one toktally pixel
* -----------------------------------------------------------------------------
* The deck that includes this file drives gr_in, pd_in, read_in, write_in,
* te_b_in and d0_in to d7_in, and hangs its photocurrent on sense.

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

* columns
* Kit tri-state buffers write, kit inverters read (q is the inverted bit),
* and each column carries 150 fF. Every deck drives the columns from t = 0,
* because a floating column leaves the operating point without a solution.
xwd0  bit0 d0_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd1  bit1 d1_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd2  bit2 d2_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd3  bit3 d3_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd4  bit4 d4_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd5  bit5 d5_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd6  bit6 d6_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd7  bit7 d7_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xcb0  bit0 0  cap_cmim w=9.95u l=9.95u
xcb1  bit1 0  cap_cmim w=9.95u l=9.95u
xcb2  bit2 0  cap_cmim w=9.95u l=9.95u
xcb3  bit3 0  cap_cmim w=9.95u l=9.95u
xcb4  bit4 0  cap_cmim w=9.95u l=9.95u
xcb5  bit5 0  cap_cmim w=9.95u l=9.95u
xcb6  bit6 0  cap_cmim w=9.95u l=9.95u
xcb7  bit7 0  cap_cmim w=9.95u l=9.95u
xrd0  q0 bit0 vdd_bench 0  sg13g2_inv_1
xrd1  q1 bit1 vdd_bench 0  sg13g2_inv_1
xrd2  q2 bit2 vdd_bench 0  sg13g2_inv_1
xrd3  q3 bit3 vdd_bench 0  sg13g2_inv_1
xrd4  q4 bit4 vdd_bench 0  sg13g2_inv_1
xrd5  q5 bit5 vdd_bench 0  sg13g2_inv_1
xrd6  q6 bit6 vdd_bench 0  sg13g2_inv_1
xrd7  q7 bit7 vdd_bench 0  sg13g2_inv_1

* start-up state
* The latches and the mutex have no unique operating point. These values hold
* them for the operating point at the fast corner, and are the starting
* values of a uic start at the others (benches/run.ctl chooses). The count is
* random until a column write.
.ic v(xdut.run)=0 v(xdut.run_b)={vdd} v(xdut.fire)=0 v(xdut.spike)=0 v(xdut.idle)={vdd}
.ic v(xdut.xdec.side1)={vdd} v(xdut.xdec.side2)={vdd} v(xdut.xdec.grant)=0
.ic v(xdut.xrst.q)=0 v(xdut.xrst.q_b)={vdd}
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
xdut  vdd 0 vc vref vbn sense gr pd read write
+     bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7  toktally_pixel
