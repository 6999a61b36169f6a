* -----------------------------------------------------------------------------
* excursion.ctl : B's largest excursion when phase_a rises, in the pixel
* -----------------------------------------------------------------------------
* For each rise of phase_a between t_from and t_to, the distance of every
* storage node B from the rail it holds, over the next 3 ns. Gives
* b_excursion_pct, the largest, as a share of vdd.
let exc_phase = v(xdut.xrcm.phase_a)
let exc_b0    = v(xdut.xrcm.xslice0.b)
let exc_b1    = v(xdut.xrcm.xslice1.b)
let exc_b2    = v(xdut.xrcm.xslice2.b)
let exc_b3    = v(xdut.xrcm.xslice3.b)
let exc_b4    = v(xdut.xrcm.xslice4.b)
let exc_b5    = v(xdut.xrcm.xslice5.b)
let exc_b6    = v(xdut.xrcm.xslice6.b)
let exc_b7    = v(xdut.xrcm.xslice7.b)
.include excursion_edges.ctl
