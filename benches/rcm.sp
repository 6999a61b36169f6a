* rcm.sp : the counter memory alone through the 0x7F and 0xFF carries
* -----------------------------------------------------------------------------
* Each of three words is written through the columns, counted up by eight
* spikes of 5 ns at 5 MHz and read back: 0x7C from t = 0 and 0xFC from
* 2.1 us with saturate low, and 0xFC from 4.2 us with saturate high, which
* must stop at 0xFF. sleep is high around each write and read, as the
* pixel's hold is, and low while the spikes come.

.param t_word = 2.1u

* KLU, as in the pixel's fixture
.options klu

* supplies
* Only vdd feeds the RCM. Every kit cell of the bench sits on vdd_bench.
vdd       vdd       0  {vdd}
vdd_bench vdd_bench 0  {vdd}

* spikes, eight in each word
vsp0  spike_0  0        pulse(0 {vdd} 300n 0.1n 0.1n 4.9n 200n 8)
vsp1  spike_1  spike_0  pulse(0 {vdd} {t_word + 300n} 0.1n 0.1n 4.9n 200n 8)
vsp2  spike_in spike_1  pulse(0 {vdd} {2 * t_word + 300n} 0.1n 0.1n 4.9n 200n 8)

* column words 0x7C, then 0xFC twice, only bit 7 differs
vd0   d0_in  0  0
vd1   d1_in  0  0
vd2   d2_in  0  {vdd}
vd3   d3_in  0  {vdd}
vd4   d4_in  0  {vdd}
vd5   d5_in  0  {vdd}
vd6   d6_in  0  {vdd}
vd7   d7_in  0  pwl(0 0  {t_word} 0  {t_word + 0.1n} {vdd})

* column drivers on for 160 ns, write from 50 to 130 ns, read from 1800 to
* 2050 ns, in each word
vteb  te_b_in  0  pulse(0 {vdd} 160n 0.1n 0.1n {t_word - 160.2n} {t_word})
vwr   write_in 0  pulse(0 {vdd} 50n 0.1n 0.1n 80n {t_word})
vrd   read_in  0  pulse(0 {vdd} 1800n 0.1n 0.1n 250n {t_word})

* sleep low from 200 to 1750 ns in each word, saturate high in the third,
* changed while sleep is high
vsl   sleep_in 0  pulse({vdd} 0 200n 0.1n 0.1n 1550n {t_word})
vsat  sat_in   0  pwl(0 0  {2 * t_word + 20n} 0  {2 * t_word + 20.1n} {vdd})

* control inputs
xbsp  spike spike_in vdd_bench 0  sg13g2_buf_1
xbrd  read  read_in  vdd_bench 0  sg13g2_buf_1
xbwr  write write_in vdd_bench 0  sg13g2_buf_1
xbsl  sleep sleep_in vdd_bench 0  sg13g2_buf_1
xbsat sat   sat_in   vdd_bench 0  sg13g2_buf_1

.include columns.spice

* start-up state, as in the pixel's fixture
.ic v(xrcm.phase_w)=0 v(xrcm.phase_a)={vdd} v(xrcm.hold)={vdd}
.ic v(xrcm.xdriver.xw)=0 v(xrcm.xdriver.xa)={vdd}
.ic v(xrcm.xslice0.b)=0 v(xrcm.xslice0.bn)={vdd} v(xrcm.xslice0.fb)=0 v(xrcm.xslice0.q)=0 v(xrcm.xslice0.a)=0
.ic v(xrcm.xslice1.b)=0 v(xrcm.xslice1.bn)={vdd} v(xrcm.xslice1.fb)=0 v(xrcm.xslice1.q)=0 v(xrcm.xslice1.a)=0
.ic v(xrcm.xslice2.b)=0 v(xrcm.xslice2.bn)={vdd} v(xrcm.xslice2.fb)=0 v(xrcm.xslice2.q)=0 v(xrcm.xslice2.a)=0
.ic v(xrcm.xslice3.b)=0 v(xrcm.xslice3.bn)={vdd} v(xrcm.xslice3.fb)=0 v(xrcm.xslice3.q)=0 v(xrcm.xslice3.a)=0
.ic v(xrcm.xslice4.b)=0 v(xrcm.xslice4.bn)={vdd} v(xrcm.xslice4.fb)=0 v(xrcm.xslice4.q)=0 v(xrcm.xslice4.a)=0
.ic v(xrcm.xslice5.b)=0 v(xrcm.xslice5.bn)={vdd} v(xrcm.xslice5.fb)=0 v(xrcm.xslice5.q)=0 v(xrcm.xslice5.a)=0
.ic v(xrcm.xslice6.b)=0 v(xrcm.xslice6.bn)={vdd} v(xrcm.xslice6.fb)=0 v(xrcm.xslice6.q)=0 v(xrcm.xslice6.a)=0
.ic v(xrcm.xslice7.b)=0 v(xrcm.xslice7.bn)={vdd} v(xrcm.xslice7.fb)=0 v(xrcm.xslice7.q)=0 v(xrcm.xslice7.a)=0

xrcm  vdd 0 spike sleep sat read write bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7  rcm

.control
save v(vdd) v(vdd_bench) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xrcm.phase_a) v(xrcm.phase_a_b) v(xrcm.xslice0.b) v(xrcm.xslice1.b) v(xrcm.xslice2.b)
+ v(xrcm.xslice3.b) v(xrcm.xslice4.b) v(xrcm.xslice5.b) v(xrcm.xslice6.b)
+ v(xrcm.xslice7.b) v(xrcm.xslice0.a) v(xrcm.xslice1.a) v(xrcm.xslice2.a)
+ v(xrcm.xslice3.a) v(xrcm.xslice4.a) v(xrcm.xslice5.a) v(xrcm.xslice6.a)
+ v(xrcm.xslice7.a)
* A longer maximum step (5 to 20 ns) stopped the run at 'timestep too
* small' on a spike's edge, so this bench keeps 1 ns.
tran 0.1n 6.3u 0 1n

* words read, each against preload plus eight
let errors = 0
let tread  = 2000n
let expect = 132
.include readout.ctl
let errors = errors + abs(count - expect)
let tread  = 4100n
let expect = 4
.include readout.ctl
let errors = errors + abs(count - expect)
let tread  = 6200n
let expect = 255
.include readout.ctl
let saturate_errors = abs(count - expect)

* B's excursion at every rise of phase_a
let t_from    = 250n
let t_to      = 6.3u
let exc_phase = v(xrcm.phase_a)
let exc_b0    = v(xrcm.xslice0.b)
let exc_b1    = v(xrcm.xslice1.b)
let exc_b2    = v(xrcm.xslice2.b)
let exc_b3    = v(xrcm.xslice3.b)
let exc_b4    = v(xrcm.xslice4.b)
let exc_b5    = v(xrcm.xslice5.b)
let exc_b6    = v(xrcm.xslice6.b)
let exc_b7    = v(xrcm.xslice7.b)
.include excursion_edges.ctl

* A's drift while it floats
let dft_phase   = v(xrcm.phase_a)
let dft_phase_b = v(xrcm.phase_a_b)
let dft_a0    = v(xrcm.xslice0.a)
let dft_a1    = v(xrcm.xslice1.a)
let dft_a2    = v(xrcm.xslice2.a)
let dft_a3    = v(xrcm.xslice3.a)
let dft_a4    = v(xrcm.xslice4.a)
let dft_a5    = v(xrcm.xslice5.a)
let dft_a6    = v(xrcm.xslice6.a)
let dft_a7    = v(xrcm.xslice7.a)
.include drift_edges.ctl

echo "errors = $&errors"
echo "saturate_errors = $&saturate_errors"
echo "a_drift_pct = $&a_drift_pct"
echo "b_excursion_pct = $&b_excursion_pct"
.endc

.end
