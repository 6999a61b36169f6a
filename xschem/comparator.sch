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
C {devices/ipin.sym} -400 -260 0 0 {name=p9 lab=quench}
C {devices/opin.sym} -400 -240 0 0 {name=p8 lab=fire_raw}
T {------------------------------------------------------------
comparator.sch : sense comparator with gated tail
------------------------------------------------------------} -400 -480 0 0 0.4 0.4 {}
T {input pair and mirror} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MN1 l=1.0u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.3 um2, offset against sense load} 40 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=diode}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l2 lab=sense}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -140 0 0 {name=MN2 l=1.0u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.3 um2, offset against sense load} 300 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l6 lab=vref}
C {devices/lab_pin.sym} 280 -110 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -140 0 0 {name=MP1 l=1.0u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion, keeps diode high} 560 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l10 lab=diode}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l11 lab=diode}
C {devices/lab_pin.sym} 540 -140 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -140 0 0 {name=MP2 l=1.0u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion, keeps diode high} 820 -200 0 0 0.15 0.15 {}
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
T {one of two tail units, 1 uA} 40 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 130 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} -20 160 0 0 {name=l22 lab=tail_gate}
C {devices/lab_pin.sym} 20 190 0 1 {name=l23 lab=tail_foot}
C {devices/lab_pin.sym} 20 160 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=MN20 l=1.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one of two tail units, 1 uA} 300 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 130 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 240 160 0 0 {name=l26 lab=tail_gate}
C {devices/lab_pin.sym} 280 190 0 1 {name=l27 lab=tail_foot}
C {devices/lab_pin.sym} 280 160 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MN4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacks the tail off} 560 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 130 0 1 {name=l29 lab=tail_foot}
C {devices/lab_pin.sym} 500 160 0 0 {name=l30 lab=run}
C {devices/lab_pin.sym} 540 190 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 540 160 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size} 820 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 130 0 1 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 760 160 0 0 {name=l34 lab=run}
C {devices/lab_pin.sym} 800 190 0 1 {name=l35 lab=tail_gate}
C {devices/lab_pin.sym} 800 160 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size} 1080 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l38 lab=run_b}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l39 lab=tail_gate}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size} 1340 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l41 lab=tail_gate}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l42 lab=run_b}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 0 360 0 0 {name=C3 m=1 value=0.5f}
T {wire estimate} 20 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 330 0 1 {name=l45 lab=tail_gate}
C {devices/lab_pin.sym} 0 390 0 1 {name=l46 lab=vss}
T {output clamp} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 630 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l48 lab=run}
C {devices/lab_pin.sym} 20 690 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 20 660 0 1 {name=l50 lab=vdd}
T {second stage against a replica of the mirror} 0 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, stacks the stage off} 40 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} -20 960 0 0 {name=l52 lab=run_b}
C {devices/lab_pin.sym} 20 990 0 1 {name=l53 lab=stage2_source}
C {devices/lab_pin.sym} 20 960 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 960 0 0 {name=MP6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MP11, light load on out} 300 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 930 0 1 {name=l55 lab=stage2_source}
C {devices/lab_pin.sym} 240 960 0 0 {name=l56 lab=out}
C {devices/lab_pin.sym} 280 990 0 1 {name=l57 lab=decide}
C {devices/lab_pin.sym} 280 960 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MP11 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of MP6 at balance} 560 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 930 0 1 {name=l59 lab=stage2_source}
C {devices/lab_pin.sym} 500 960 0 0 {name=l60 lab=diode}
C {devices/lab_pin.sym} 540 990 0 1 {name=l61 lab=nref}
C {devices/lab_pin.sym} 540 960 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=MN17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica sink} 820 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 930 0 1 {name=l63 lab=nref}
C {devices/lab_pin.sym} 760 960 0 0 {name=l64 lab=nref}
C {devices/lab_pin.sym} 800 990 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 800 960 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=MN7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN17, trips at balance} 1080 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l67 lab=decide}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l68 lab=nref}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 1340 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l71 lab=decide}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l72 lab=run_b}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1320 960 0 1 {name=l74 lab=vss}
C {devices/capa.sym} 0 1160 0 0 {name=C4 m=1 value=0.5f}
T {wire estimate} 20 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l75 lab=decide}
C {devices/lab_pin.sym} 0 1190 0 1 {name=l76 lab=vss}
T {output inverters} 0 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l78 lab=decide}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l79 lab=fire_b}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1460 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 300 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1430 0 1 {name=l81 lab=fire_b}
C {devices/lab_pin.sym} 240 1460 0 0 {name=l82 lab=decide}
C {devices/lab_pin.sym} 280 1490 0 1 {name=l83 lab=fire_b_nstack}
C {devices/lab_pin.sym} 280 1460 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1460 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 560 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l85 lab=fire_b_nstack}
C {devices/lab_pin.sym} 500 1460 0 0 {name=l86 lab=decide}
C {devices/lab_pin.sym} 540 1490 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 540 1460 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1460 0 0 {name=MP8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5, off in power-down} 820 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 760 1460 0 0 {name=l90 lab=fire_b}
C {devices/lab_pin.sym} 800 1490 0 1 {name=l91 lab=fire_raw}
C {devices/lab_pin.sym} 800 1460 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1460 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 1080 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l93 lab=fire_raw}
C {devices/lab_pin.sym} 1020 1460 0 0 {name=l94 lab=fire_b}
C {devices/lab_pin.sym} 1060 1490 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1060 1460 0 1 {name=l96 lab=vss}
C {devices/capa.sym} 1300 1460 0 0 {name=C5 m=1 value=1f}
T {wire estimate} 1320 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l97 lab=fire_raw}
C {devices/lab_pin.sym} 1300 1490 0 1 {name=l98 lab=vss}
T {quench, bias-free return to not firing} 0 1660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 1700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l100 lab=quench}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l101 lab=quench_b}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1760 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 300 1700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l103 lab=quench_b}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l104 lab=quench}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l105 lab=quench_nstack}
C {devices/lab_pin.sym} 280 1760 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 560 1700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l107 lab=quench_nstack}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l108 lab=quench}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 540 1760 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1760 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {overrides the pair, needs no bias} 820 1700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 760 1760 0 0 {name=l112 lab=quench_b}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l113 lab=out}
C {devices/lab_pin.sym} 800 1760 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {overrides the second stage} 1080 1700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l115 lab=decide}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l116 lab=quench}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1060 1760 0 1 {name=l118 lab=vss}
