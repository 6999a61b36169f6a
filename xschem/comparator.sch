v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=sense}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=run}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=run_b}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=fire_raw}
T {------------------------------------------------------------
comparator.sch : sense comparator with gated tail
------------------------------------------------------------} -400 -480 0 0 0.4 0.4 {}
T {input pair and mirror} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MN1 l=2.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um2, offset and sense load} 40 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=diode}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l2 lab=sense}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -140 0 0 {name=MN2 l=2.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um2, offset and sense load} 300 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l6 lab=vref}
C {devices/lab_pin.sym} 280 -110 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -140 0 0 {name=MP1 l=1.0u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, weak inversion} 560 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l10 lab=diode}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l11 lab=diode}
C {devices/lab_pin.sym} 540 -140 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -140 0 0 {name=MP2 l=1.0u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, weak inversion} 820 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 -140 0 0 {name=l14 lab=diode}
C {devices/lab_pin.sym} 800 -110 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 800 -140 0 1 {name=l16 lab=vdd}
C {devices/capa.sym} 1040 -140 0 0 {name=C1 m=1 value=0.5f}
T {wire estimate} 1060 -160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 -170 0 1 {name=l17 lab=diode}
C {devices/lab_pin.sym} 1040 -110 0 1 {name=l18 lab=vss}
C {devices/capa.sym} 1300 -140 0 0 {name=C2 m=1 value=0.5f}
T {wire estimate} 1320 -160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=l20 lab=vss}
T {tail and bias switch} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN3 l=1.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one tenth of bias diode} 40 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 130 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} -20 160 0 0 {name=l22 lab=tail_gate}
C {devices/lab_pin.sym} 20 190 0 1 {name=l23 lab=tail_foot}
C {devices/lab_pin.sym} 20 160 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=MN4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacks the tail off} 300 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 130 0 1 {name=l25 lab=tail_foot}
C {devices/lab_pin.sym} 240 160 0 0 {name=l26 lab=run}
C {devices/lab_pin.sym} 280 190 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 280 160 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size} 560 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 130 0 1 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 500 160 0 0 {name=l30 lab=run}
C {devices/lab_pin.sym} 540 190 0 1 {name=l31 lab=tail_gate}
C {devices/lab_pin.sym} 540 160 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size} 820 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 130 0 1 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 760 160 0 0 {name=l34 lab=run_b}
C {devices/lab_pin.sym} 800 190 0 1 {name=l35 lab=tail_gate}
C {devices/lab_pin.sym} 800 160 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size} 1080 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l37 lab=tail_gate}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l38 lab=run_b}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l40 lab=vss}
C {devices/capa.sym} 1300 160 0 0 {name=C3 m=1 value=0.5f}
T {wire estimate} 1320 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l41 lab=tail_gate}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l42 lab=vss}
T {output clamp} 0 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 430 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} -20 460 0 0 {name=l44 lab=run}
C {devices/lab_pin.sym} 20 490 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 20 460 0 1 {name=l46 lab=vdd}
T {output inverter} 0 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, stacks the stage off} 40 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 730 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 760 0 0 {name=l48 lab=run_b}
C {devices/lab_pin.sym} 20 790 0 1 {name=l49 lab=decide_source}
C {devices/lab_pin.sym} 20 760 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 760 0 0 {name=MP6 l=0.25u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of mirror, threshold at balance} 300 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 730 0 1 {name=l51 lab=decide_source}
C {devices/lab_pin.sym} 240 760 0 0 {name=l52 lab=out}
C {devices/lab_pin.sym} 280 790 0 1 {name=l53 lab=decide}
C {devices/lab_pin.sym} 280 760 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 760 0 0 {name=MN7 l=1.0u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the tail} 560 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 730 0 1 {name=l55 lab=decide}
C {devices/lab_pin.sym} 500 760 0 0 {name=l56 lab=tail_gate}
C {devices/lab_pin.sym} 540 790 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 540 760 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 760 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 820 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 730 0 1 {name=l59 lab=decide}
C {devices/lab_pin.sym} 760 760 0 0 {name=l60 lab=run_b}
C {devices/lab_pin.sym} 800 790 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 800 760 0 1 {name=l62 lab=vss}
C {devices/capa.sym} 1040 760 0 0 {name=C4 m=1 value=0.5f}
T {wire estimate} 1060 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 730 0 1 {name=l63 lab=decide}
C {devices/lab_pin.sym} 1040 790 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 760 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 1340 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1280 760 0 0 {name=l66 lab=decide}
C {devices/lab_pin.sym} 1320 790 0 1 {name=l67 lab=fire_b}
C {devices/lab_pin.sym} 1320 760 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 40 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 930 0 1 {name=l69 lab=fire_b}
C {devices/lab_pin.sym} -20 960 0 0 {name=l70 lab=decide}
C {devices/lab_pin.sym} 20 990 0 1 {name=l71 lab=fire_b_nstack}
C {devices/lab_pin.sym} 20 960 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 300 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 930 0 1 {name=l73 lab=fire_b_nstack}
C {devices/lab_pin.sym} 240 960 0 0 {name=l74 lab=decide}
C {devices/lab_pin.sym} 280 990 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 280 960 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MP8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5, off in power-down} 560 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 930 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 500 960 0 0 {name=l78 lab=fire_b}
C {devices/lab_pin.sym} 540 990 0 1 {name=l79 lab=fire_raw}
C {devices/lab_pin.sym} 540 960 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 820 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 930 0 1 {name=l81 lab=fire_raw}
C {devices/lab_pin.sym} 760 960 0 0 {name=l82 lab=fire_b}
C {devices/lab_pin.sym} 800 990 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 800 960 0 1 {name=l84 lab=vss}
C {devices/capa.sym} 1040 960 0 0 {name=C5 m=1 value=1f}
T {wire estimate} 1060 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 930 0 1 {name=l85 lab=fire_raw}
C {devices/lab_pin.sym} 1040 990 0 1 {name=l86 lab=vss}
