* pixel_count.sp : both carries at 5 MHz on the tile, two windows
* -----------------------------------------------------------------------------
* 0x7C is written through the columns, the pixel fires at 5 MHz or more
* through the 0x7F carry and is read out; then 0xFC is written, counted
* through the 0xFF carry and read out. errors adds both words' misses, and
* one more for a window whose spikes stop short of its carry (fewer than 4),
* since a short window would read back right without testing the carry.

.include fixture.spice
.include photocurrent.spice

.param first   = 124
.param second  = 252
.param iph     = {iph_5mhz}
.csparam first  = {first}
.csparam second = {second}

* columns
* The writers drive the first word until 1.6 us and the second after it,
* and let go of the columns outside the writes.
.param t_swap = 1.6u
vd0 d0_in 0 pwl(0 {vdd * (first - 2 * floor(first / 2))}          {t_swap} {vdd * (first - 2 * floor(first / 2))}
+               {t_swap + 0.1n} {vdd * (second - 2 * floor(second / 2))})
vd1 d1_in 0 pwl(0 {vdd * (floor(first / 2) - 2 * floor(first / 4))}     {t_swap} {vdd * (floor(first / 2) - 2 * floor(first / 4))}
+               {t_swap + 0.1n} {vdd * (floor(second / 2) - 2 * floor(second / 4))})
vd2 d2_in 0 pwl(0 {vdd * (floor(first / 4) - 2 * floor(first / 8))}     {t_swap} {vdd * (floor(first / 4) - 2 * floor(first / 8))}
+               {t_swap + 0.1n} {vdd * (floor(second / 4) - 2 * floor(second / 8))})
vd3 d3_in 0 pwl(0 {vdd * (floor(first / 8) - 2 * floor(first / 16))}    {t_swap} {vdd * (floor(first / 8) - 2 * floor(first / 16))}
+               {t_swap + 0.1n} {vdd * (floor(second / 8) - 2 * floor(second / 16))})
vd4 d4_in 0 pwl(0 {vdd * (floor(first / 16) - 2 * floor(first / 32))}   {t_swap} {vdd * (floor(first / 16) - 2 * floor(first / 32))}
+               {t_swap + 0.1n} {vdd * (floor(second / 16) - 2 * floor(second / 32))})
vd5 d5_in 0 pwl(0 {vdd * (floor(first / 32) - 2 * floor(first / 64))}   {t_swap} {vdd * (floor(first / 32) - 2 * floor(first / 64))}
+               {t_swap + 0.1n} {vdd * (floor(second / 32) - 2 * floor(second / 64))})
vd6 d6_in 0 pwl(0 {vdd * (floor(first / 64) - 2 * floor(first / 128))}  {t_swap} {vdd * (floor(first / 64) - 2 * floor(first / 128))}
+               {t_swap + 0.1n} {vdd * (floor(second / 64) - 2 * floor(second / 128))})
vd7 d7_in 0 pwl(0 {vdd * (floor(first / 128) - 2 * floor(first / 256))} {t_swap} {vdd * (floor(first / 128) - 2 * floor(first / 256))}
+               {t_swap + 0.1n} {vdd * (floor(second / 128) - 2 * floor(second / 256))})
vteb te_b_in 0 pwl(0 0  160n 0  160.1n {vdd}  {t_swap} {vdd}  {t_swap + 0.1n} 0  1.76u 0  1.7601u {vdd})

* controls
* Two windows of 1.1 us, each read 150 ns after gr falls.
vwr  write_in 0 pwl(0 0  50n 0  50.1n {vdd}  130n {vdd}  130.1n 0
+                   1.65u 0  1.6501u {vdd}  1.73u {vdd}  1.7301u 0)
vgr  gr_in    0 pwl(0 0  200n 0  200.1n {vdd}  1.3u {vdd}  1.3001u 0
+                   1.8u 0  1.8001u {vdd}  2.9u {vdd}  2.9001u 0)
vrd  read_in  0 pwl(0 0  1.45u 0  1.4501u {vdd}  1.58u {vdd}  1.5801u 0
+                   3.05u 0  3.0501u {vdd})
vpd  pd_in    0 0

iph  sense 0  pwl(0 0  200n 0  201n {iph}  1.3u {iph}  1.301u 0
+                 1.8u 0  1.801u {iph}  2.9u {iph}  2.901u 0)

.control
save v(sense) v(vref) v(vdd) v(vdd_bench) v(xdut.spike)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let t_end = 3.2u
let t_max = 20n
.include run.ctl

* first window, through 0x7F
let preload = first
let t_from  = 200n
let t_to    = 1.45u
let tread   = 1.57u
.include count.ctl
let errors    = miscount + (spike_count lt 4)
let spikes    = spike_count
let slowest   = rate_mhz

* second window, through 0xFF
let preload = second
let t_from  = 1.8u
let t_to    = 3.05u
let tread   = 3.18u
.include count.ctl
let errors  = errors + miscount + (spike_count lt 4)
let spikes  = spikes + spike_count
if rate_mhz lt slowest
  let slowest = rate_mhz
end

echo "errors = $&errors"
echo "spikes = $&spikes"
echo "rate_mhz = $&slowest"
.endc

.end
