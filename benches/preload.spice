* -----------------------------------------------------------------------------
* preload.spice : column data for one constant word, preload
* -----------------------------------------------------------------------------
vd0 d0_in 0 {vdd * (preload - 2 * floor(preload / 2))}
vd1 d1_in 0 {vdd * (floor(preload / 2) - 2 * floor(preload / 4))}
vd2 d2_in 0 {vdd * (floor(preload / 4) - 2 * floor(preload / 8))}
vd3 d3_in 0 {vdd * (floor(preload / 8) - 2 * floor(preload / 16))}
vd4 d4_in 0 {vdd * (floor(preload / 16) - 2 * floor(preload / 32))}
vd5 d5_in 0 {vdd * (floor(preload / 32) - 2 * floor(preload / 64))}
vd6 d6_in 0 {vdd * (floor(preload / 64) - 2 * floor(preload / 128))}
vd7 d7_in 0 {vdd * (floor(preload / 128) - 2 * floor(preload / 256))}
