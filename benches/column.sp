* column.sp : four tiles on one set of columns, written and read apart
* -----------------------------------------------------------------------------
* A different word is written into each of four pixels that share the eight
* columns, then each is read back in turn with the others idle. The window
* stays closed, so every sense node is held at VC. errors counts the bits
* read wrong, and settle_ns is the longest time from read rising to the
* column inverters' last change.


.options klu

* supplies
vdd       vdd       0  {vdd}
vdd_bench vdd_bench 0  {vdd}

* lines
vvc    vc_src 0  {vc}
xrvc   vc_src vc 0  rppd w=0.5u l=1.7u b=0
xcvc   vc     0     cap_cmim w=25.77u l=25.77u
vvref  vref_src 0  {vref}
xrvref vref_src vref 0  rppd w=0.5u l=19.42u b=0
xcvref vref     0       cap_cmim w=25.77u l=25.77u
.include bias.spice

* row controls
xbgr  gr  gr_in  vdd_bench 0  sg13g2_buf_1
xbpd  pd  pd_in  vdd_bench 0  sg13g2_buf_1
xbsat sat sat_in vdd_bench 0  sg13g2_buf_1
vgr   gr_in  0  0
vpd   pd_in  0  0
vsat  sat_in 0  0
xbrd0 read0  read0_in  vdd_bench 0  sg13g2_buf_1
xbwr0 write0 write0_in vdd_bench 0  sg13g2_buf_1
xbrd1 read1  read1_in  vdd_bench 0  sg13g2_buf_1
xbwr1 write1 write1_in vdd_bench 0  sg13g2_buf_1
xbrd2 read2  read2_in  vdd_bench 0  sg13g2_buf_1
xbwr2 write2 write2_in vdd_bench 0  sg13g2_buf_1
xbrd3 read3  read3_in  vdd_bench 0  sg13g2_buf_1
xbwr3 write3 write3_in vdd_bench 0  sg13g2_buf_1

* writes at 50, 250, 450 and 650 ns, reads at 1.0, 1.3, 1.6 and 1.9 us
vwr0 write0_in 0  pwl(0 0  50n 0  50.1n {vdd}  130n {vdd}  130.1n 0)
vrd0 read0_in  0  pwl(0 0  1000n 0  1000.1n {vdd}  1250n {vdd}  1250.1n 0)
vwr1 write1_in 0  pwl(0 0  250n 0  250.1n {vdd}  330n {vdd}  330.1n 0)
vrd1 read1_in  0  pwl(0 0  1300n 0  1300.1n {vdd}  1550n {vdd}  1550.1n 0)
vwr2 write2_in 0  pwl(0 0  450n 0  450.1n {vdd}  530n {vdd}  530.1n 0)
vrd2 read2_in  0  pwl(0 0  1600n 0  1600.1n {vdd}  1850n {vdd}  1850.1n 0)
vwr3 write3_in 0  pwl(0 0  650n 0  650.1n {vdd}  730n {vdd}  730.1n 0)
vrd3 read3_in  0  pwl(0 0  1900n 0  1900.1n {vdd}  2150n {vdd}  2150.1n 0)

* column data
* Each writer holds a pixel's bit from 60 ns before its write to 60 ns
* after, and the writers let go of the columns at 860 ns.
vd0 d0_in 0  pwl(0 0  190n 0  190.1n {vdd}  390n {vdd}  390.1n 0  590n 0  590.1n {vdd})
vd1 d1_in 0  pwl(0 0  190n 0  190.1n {vdd}  390n {vdd}  390.1n {vdd}  590n {vdd}  590.1n 0)
vd2 d2_in 0  pwl(0 {vdd}  190n {vdd}  190.1n 0  390n 0  390.1n 0  590n 0  590.1n {vdd})
vd3 d3_in 0  pwl(0 {vdd}  190n {vdd}  190.1n 0  390n 0  390.1n {vdd}  590n {vdd}  590.1n 0)
vd4 d4_in 0  pwl(0 {vdd}  190n {vdd}  190.1n 0  390n 0  390.1n {vdd}  590n {vdd}  590.1n 0)
vd5 d5_in 0  pwl(0 {vdd}  190n {vdd}  190.1n 0  390n 0  390.1n 0  590n 0  590.1n {vdd})
vd6 d6_in 0  pwl(0 0  190n 0  190.1n {vdd}  390n {vdd}  390.1n {vdd}  590n {vdd}  590.1n 0)
vd7 d7_in 0  pwl(0 0  190n 0  190.1n {vdd}  390n {vdd}  390.1n 0  590n 0  590.1n {vdd})
vteb te_b_in 0  pwl(0 0  860n 0  860.1n {vdd})
.include columns.spice

* pixels
xpd0  0 sense0  dantenna w=5.13u l=5.13u
xdut0 vdd 0 vc vref vbn sense0 gr pd read0 write0 sat
+       bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7  toktally_pixel
xpd1  0 sense1  dantenna w=5.13u l=5.13u
xdut1 vdd 0 vc vref vbn sense1 gr pd read1 write1 sat
+       bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7  toktally_pixel
xpd2  0 sense2  dantenna w=5.13u l=5.13u
xdut2 vdd 0 vc vref vbn sense2 gr pd read2 write2 sat
+       bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7  toktally_pixel
xpd3  0 sense3  dantenna w=5.13u l=5.13u
xdut3 vdd 0 vc vref vbn sense3 gr pd read3 write3 sat
+       bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7  toktally_pixel

* start-up state
* The lines and nodes start at their levels, and the latches are held as in the
* single-pixel fixture, and each count starts random until its write.
.ic v(vc)={vc} v(vref)={vref}
.ic v(sense0)={vc} v(xdut0.run)=0 v(xdut0.run_b)={vdd} v(xdut0.fire)=0 v(xdut0.spike)=0 v(xdut0.idle)={vdd} v(xdut0.hold)={vdd}
.ic v(sense1)={vc} v(xdut1.run)=0 v(xdut1.run_b)={vdd} v(xdut1.fire)=0 v(xdut1.spike)=0 v(xdut1.idle)={vdd} v(xdut1.hold)={vdd}
.ic v(sense2)={vc} v(xdut2.run)=0 v(xdut2.run_b)={vdd} v(xdut2.fire)=0 v(xdut2.spike)=0 v(xdut2.idle)={vdd} v(xdut2.hold)={vdd}
.ic v(sense3)={vc} v(xdut3.run)=0 v(xdut3.run_b)={vdd} v(xdut3.fire)=0 v(xdut3.spike)=0 v(xdut3.idle)={vdd} v(xdut3.hold)={vdd}

.csparam word0 = 60
.csparam word1 = 195
.csparam word2 = 90
.csparam word3 = 165
.csparam start_from_op = {vdd > 1.25}

.control
save v(vdd) v(vdd_bench) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(read0) v(read1) v(read2) v(read3)
let t_end = 2.2u
let t_max = 20n
.include run.ctl

let errors = 0
let settle = 0
let half = 0.5 * vecmax(v(vdd_bench))

* pixel 0
let expect = word0
let tread  = 1240n
.include readout.ctl
let errors = errors + bits_wrong
let t_on = 1000n
.include column_settle.ctl

* pixel 1
let expect = word1
let tread  = 1540n
.include readout.ctl
let errors = errors + bits_wrong
let t_on = 1300n
.include column_settle.ctl

* pixel 2
let expect = word2
let tread  = 1840n
.include readout.ctl
let errors = errors + bits_wrong
let t_on = 1600n
.include column_settle.ctl

* pixel 3
let expect = word3
let tread  = 2140n
.include readout.ctl
let errors = errors + bits_wrong
let t_on = 1900n
.include column_settle.ctl

let settle_ns = settle * 1e9
echo "errors = $&errors"
echo "settle_ns = $&settle_ns"
.endc

.end
