v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch : sense comparator with gated tail
------------------------------------------------------------} -900 -600 0 0 0.4 0.4 {}
T {input pair and mirror} -100 -470 0 0 0.3 0.3 {}
T {output clamp} 460 -470 0 0 0.3 0.3 {}
T {quench, bias-free return to not firing} 780 -470 0 0 0.3 0.3 {}
T {second stage against a replica of the mirror} 1220 -470 0 0 0.3 0.3 {}
T {output inverters} 2160 -470 0 0 0.3 0.3 {}
T {tail and bias switch} -660 480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -900 -420 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 460 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -100 0 0 {name=p3 lab=sense}
C {devices/ipin.sym} -900 -20 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -900 20 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -900 320 0 0 {name=p6 lab=run}
C {devices/ipin.sym} -900 360 0 0 {name=p7 lab=run_b}
C {devices/ipin.sym} -900 400 0 0 {name=p9 lab=quench}
C {devices/opin.sym} 2720 -40 0 0 {name=p8 lab=fire_raw}
N -900 -420 2460 -420 {lab=vdd}
N -900 460 2460 460 {lab=vss}
N -900 320 460 320 {lab=run}
N -900 360 1680 360 {lab=run_b}
N -900 400 1840 400 {lab=quench}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MN1 l=1.0u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.3 um2, offset against sense load} -68 -67 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 1 {name=MN2 l=1.0u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.3 um2, offset against sense load} 268 -67 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -300 0 1 {name=MP1 l=1.0u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion, keeps diode high} -92 -267 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MP2 l=1.0u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion, keeps diode high} 292 -267 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l4 lab=vdd}
N -80 -330 -80 -420 {lab=vdd}
N 280 -330 280 -420 {lab=vdd}
N -900 -100 -120 -100 {lab=sense}
N -900 -20 340 -20 {lab=vref}
N 340 -20 340 -100 {lab=vref}
N 340 -100 320 -100 {lab=vref}
N -40 -300 240 -300 {lab=diode}
N -80 -270 -80 -130 {lab=diode}
N -80 -240 40 -240 {lab=diode}
N 40 -240 40 -300 {lab=diode}
N -80 -160 1260 -160 {lab=diode}
N 280 -270 280 -130 {lab=out}
N 280 -200 1440 -200 {lab=out}
N 1440 -200 1440 -160 {lab=out}
N 1440 -160 1460 -160 {lab=out}
N -80 -70 -80 -40 {lab=tail}
N -80 -40 280 -40 {lab=tail}
N 280 -70 280 -40 {lab=tail}
N 120 -40 120 0 {lab=tail}
C {devices/lab_wire.sym} 100 -160 0 0 {name=l28 lab=diode}
C {devices/lab_wire.sym} 380 -200 0 0 {name=l29 lab=out}
C {devices/lab_wire.sym} 200 -40 0 0 {name=l30 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=MN3 l=1.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one of three tail units, 1 uA} 12 93 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 60 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 1 {name=MN20 l=1.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one of three tail units, 1 uA} 228 93 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 240 60 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=MN22 l=1.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {third unit, 3 uA tail for the dead time} 412 93 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 60 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 0 {name=MN4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacks the tail off} 132 213 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 180 0 1 {name=l7 lab=vss}
N 0 30 0 0 {lab=tail}
N 0 0 240 0 {lab=tail}
N 240 0 240 30 {lab=tail}
N 0 90 0 120 {lab=tail_foot}
N 0 120 240 120 {lab=tail_foot}
N 240 90 240 120 {lab=tail_foot}
N 120 120 120 150 {lab=tail_foot}
N 120 210 120 460 {lab=vss}
N 80 180 60 180 {lab=run}
N 60 180 60 320 {lab=run}
N -40 60 -60 60 {lab=tail_gate}
N -60 60 -60 140 {lab=tail_gate}
N 280 60 300 60 {lab=tail_gate}
N 300 60 300 140 {lab=tail_gate}
N 400 30 400 0 {lab=tail}
N 240 0 400 0 {lab=tail}
N 400 90 400 120 {lab=tail_foot}
N 240 120 400 120 {lab=tail_foot}
N 360 60 340 60 {lab=tail_gate}
N 340 60 340 140 {lab=tail_gate}
N 300 140 340 140 {lab=tail_gate}
C {devices/lab_wire.sym} 180 120 0 0 {name=l31 lab=tail_foot}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 80 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size} -648 113 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -660 80 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 80 0 1 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size} -472 113 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} -460 80 0 0 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 240 0 1 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size} -472 273 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} -460 240 0 0 {name=l10 lab=vss}
N -900 20 -460 20 {lab=vbn}
N -660 50 -660 20 {lab=vbn}
N -460 50 -460 20 {lab=vbn}
N -660 140 300 140 {lab=tail_gate}
N -660 110 -660 140 {lab=tail_gate}
N -460 110 -460 140 {lab=tail_gate}
N -460 140 -460 210 {lab=tail_gate}
N -460 270 -460 460 {lab=vss}
N -700 80 -720 80 {lab=run}
N -720 80 -720 320 {lab=run}
N -420 80 -400 80 {lab=run_b}
N -400 80 -400 360 {lab=run_b}
N -420 240 -400 240 {lab=run_b}
C {devices/lab_wire.sym} -200 140 0 0 {name=l32 lab=tail_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 532 -267 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l11 lab=vdd}
N 520 -330 520 -420 {lab=vdd}
N 520 -270 520 -200 {lab=out}
N 480 -300 460 -300 {lab=run}
N 460 -300 460 320 {lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, stacks the stage off} 1312 -267 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -160 0 0 {name=MP6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MP11, light load on out} 1512 -127 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1500 -160 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -160 0 0 {name=MP11 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of MP6 at balance} 1312 -127 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 -160 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 180 0 1 {name=MN17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica sink} 1288 213 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 180 0 0 {name=MN7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN17, trips at balance} 1512 213 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1500 180 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 180 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 1752 213 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1740 180 0 1 {name=l17 lab=vss}
N 1300 -330 1300 -420 {lab=vdd}
N 1260 -300 1220 -300 {lab=run_b}
N 1220 -300 1220 360 {lab=run_b}
N 1300 -270 1300 -240 {lab=stage2_source}
N 1300 -240 1300 -190 {lab=stage2_source}
N 1300 -240 1500 -240 {lab=stage2_source}
N 1500 -240 1500 -190 {lab=stage2_source}
N 1300 -130 1300 150 {lab=nref}
N 1500 -130 1500 150 {lab=decide}
N 1340 180 1460 180 {lab=nref}
N 1400 180 1400 100 {lab=nref}
N 1300 100 1400 100 {lab=nref}
N 1300 210 1300 460 {lab=vss}
N 1500 210 1500 460 {lab=vss}
N 1500 0 2180 0 {lab=decide}
N 1740 0 1740 150 {lab=decide}
N 1740 210 1740 460 {lab=vss}
N 1700 180 1680 180 {lab=run_b}
N 1680 180 1680 360 {lab=run_b}
C {devices/lab_wire.sym} 1420 -240 0 0 {name=l33 lab=stage2_source}
C {devices/lab_wire.sym} 1300 40 0 0 {name=l34 lab=nref}
C {devices/lab_wire.sym} 2140 0 0 0 {name=l35 lab=decide}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -160 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 2252 -127 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2240 -160 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 60 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 2252 93 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2240 60 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 180 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 2252 213 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2240 180 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -160 0 0 {name=MP8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5, off in power-down} 2472 -127 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2460 -160 0 1 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 60 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 2472 93 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2460 60 0 1 {name=l22 lab=vss}
N 2200 -160 2180 -160 {lab=decide}
N 2180 -160 2180 180 {lab=decide}
N 2200 60 2180 60 {lab=decide}
N 2200 180 2180 180 {lab=decide}
N 2240 -190 2240 -420 {lab=vdd}
N 2240 -130 2240 30 {lab=fire_b}
N 2240 90 2240 150 {lab=fire_b_nstack}
N 2240 210 2240 460 {lab=vss}
N 2240 -40 2400 -40 {lab=fire_b}
N 2420 -160 2400 -160 {lab=fire_b}
N 2400 -160 2400 60 {lab=fire_b}
N 2400 60 2420 60 {lab=fire_b}
N 2460 -190 2460 -420 {lab=vdd}
N 2460 -130 2460 30 {lab=fire_raw}
N 2460 90 2460 460 {lab=vss}
N 2460 -40 2720 -40 {lab=fire_raw}
C {devices/lab_wire.sym} 2360 -40 0 0 {name=l36 lab=fire_b}
C {devices/lab_wire.sym} 2240 120 0 1 {name=l37 lab=fire_b_nstack}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 872 33 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 0 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 872 153 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 120 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 872 273 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 240 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {overrides the pair, needs no bias} 1072 -267 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 180 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {overrides the second stage} 1912 213 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 180 0 1 {name=l27 lab=vss}
N 820 0 800 0 {lab=quench}
N 800 0 800 400 {lab=quench}
N 820 120 800 120 {lab=quench}
N 820 240 800 240 {lab=quench}
N 860 -30 860 -420 {lab=vdd}
N 860 30 860 90 {lab=quench_b}
N 860 150 860 210 {lab=quench_nstack}
N 860 270 860 460 {lab=vss}
N 860 60 1020 60 {lab=quench_b}
N 1020 60 1020 -300 {lab=quench_b}
N 1060 -330 1060 -420 {lab=vdd}
N 1060 -270 1060 -200 {lab=out}
N 1900 0 1900 150 {lab=decide}
N 1900 210 1900 460 {lab=vss}
N 1860 180 1840 180 {lab=quench}
N 1840 180 1840 400 {lab=quench}
C {devices/lab_wire.sym} 960 60 0 0 {name=l38 lab=quench_b}
C {devices/lab_wire.sym} 860 180 0 1 {name=l39 lab=quench_nstack}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -180 0 0 {name=MN21 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {returns the charge that MN1 takes from sense as the tail turns on; 0.6/0.4 leaves the node +3 mV (slow) to +8 mV (fast) after a wake} -368 -233 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -210 0 1 {name=l40 lab=run}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l41 lab=run}
C {devices/lab_pin.sym} -380 -180 0 1 {name=l42 lab=vss}
N -420 -180 -440 -180 {lab=sense}
N -440 -180 -440 -100 {lab=sense}
