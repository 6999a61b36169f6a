v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=vc}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=sense}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=fire}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=hold}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=spike}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=idle}
T {------------------------------------------------------------
reset_chain.sch : fire latch, delay stages and reset switch
------------------------------------------------------------} -400 -480 0 0 0.4 0.4 {}
T {fire latch} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MP1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, stacked} 40 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l2 lab=clear}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l3 lab=q_stack}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -140 0 0 {name=MP2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, stacked} 300 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l5 lab=q_stack}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l6 lab=q_b}
C {devices/lab_pin.sym} 280 -110 0 1 {name=l7 lab=q}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -140 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 560 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l9 lab=q}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l10 lab=clear}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 -140 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -140 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 820 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l13 lab=q}
C {devices/lab_pin.sym} 760 -140 0 0 {name=l14 lab=q_b}
C {devices/lab_pin.sym} 800 -110 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 -140 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -140 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, stacked} 1080 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l18 lab=fire}
C {devices/lab_pin.sym} 1060 -110 0 1 {name=l19 lab=q_b_stack}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -140 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, stacked} 1340 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l21 lab=q_b_stack}
C {devices/lab_pin.sym} 1280 -140 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 1320 -110 0 1 {name=l23 lab=q_b}
C {devices/lab_pin.sym} 1320 -140 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 40 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l25 lab=q_b}
C {devices/lab_pin.sym} -20 60 0 0 {name=l26 lab=fire}
C {devices/lab_pin.sym} 20 90 0 1 {name=l27 lab=q_b_fire_stack}
C {devices/lab_pin.sym} 20 60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 300 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 30 0 1 {name=l29 lab=q_b_fire_stack}
C {devices/lab_pin.sym} 240 60 0 0 {name=l30 lab=fire}
C {devices/lab_pin.sym} 280 90 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 60 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 560 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 30 0 1 {name=l33 lab=q_b}
C {devices/lab_pin.sym} 500 60 0 0 {name=l34 lab=q}
C {devices/lab_pin.sym} 540 90 0 1 {name=l35 lab=q_b_q_stack}
C {devices/lab_pin.sym} 540 60 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 820 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 30 0 1 {name=l37 lab=q_b_q_stack}
C {devices/lab_pin.sym} 760 60 0 0 {name=l38 lab=q}
C {devices/lab_pin.sym} 800 90 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 800 60 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MP5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, stacked} 1080 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l42 lab=done_b}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l43 lab=clear_stack}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 60 0 0 {name=MP6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, stacked} 1340 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l45 lab=clear_stack}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l46 lab=fire}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l47 lab=clear}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 40 200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 230 0 1 {name=l49 lab=clear}
C {devices/lab_pin.sym} -20 260 0 0 {name=l50 lab=done_b}
C {devices/lab_pin.sym} 20 290 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 300 200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 230 0 1 {name=l53 lab=clear}
C {devices/lab_pin.sym} 240 260 0 0 {name=l54 lab=fire}
C {devices/lab_pin.sym} 280 290 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 280 260 0 1 {name=l56 lab=vss}
T {width timer, stage 1} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 560 0 0 {name=MP8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 300 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 530 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 240 560 0 0 {name=l62 lab=q}
C {devices/lab_pin.sym} 280 590 0 1 {name=l63 lab=delay1}
C {devices/lab_pin.sym} 280 560 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, off in power-down} 560 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 530 0 1 {name=l65 lab=delay1}
C {devices/lab_pin.sym} 500 560 0 0 {name=l66 lab=q}
C {devices/lab_pin.sym} 540 590 0 1 {name=l67 lab=delay1_stack}
C {devices/lab_pin.sym} 540 560 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 560 0 0 {name=MN10 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long, times the spike} 820 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 530 0 1 {name=l69 lab=delay1_stack}
C {devices/lab_pin.sym} 760 560 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 800 590 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 800 560 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 560 0 0 {name=MP9 l=1.0u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate load, sets 5 ns at ff cold, no field in power-down} 1080 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l74 lab=delay1}
C {devices/lab_pin.sym} 1060 590 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1060 560 0 1 {name=l76 lab=vdd}
T {width timer, stage 2} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MP10 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, times the spike} 40 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 830 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} -20 860 0 0 {name=l78 lab=delay1}
C {devices/lab_pin.sym} 20 890 0 1 {name=l79 lab=delay2_stack}
C {devices/lab_pin.sym} 20 860 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 860 0 0 {name=MP11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 300 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 830 0 1 {name=l81 lab=delay2_stack}
C {devices/lab_pin.sym} 240 860 0 0 {name=l82 lab=delay1}
C {devices/lab_pin.sym} 280 890 0 1 {name=l83 lab=delay2}
C {devices/lab_pin.sym} 280 860 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 860 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 560 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 830 0 1 {name=l85 lab=delay2}
C {devices/lab_pin.sym} 500 860 0 0 {name=l86 lab=delay1}
C {devices/lab_pin.sym} 540 890 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 540 860 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 860 0 0 {name=MN12 l=1.0u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate load, sets 5 ns at ff cold, no field in power-down} 820 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 830 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 760 860 0 0 {name=l90 lab=delay2}
C {devices/lab_pin.sym} 800 890 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 800 860 0 1 {name=l92 lab=vss}
T {reset gate and switch} 0 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MP12 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, stacked} 40 1100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l95 lab=reset_b_stack}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1160 0 0 {name=MP13 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, stacked} 300 1100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l97 lab=reset_b_stack}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l98 lab=hold}
C {devices/lab_pin.sym} 280 1190 0 1 {name=l99 lab=reset_b}
C {devices/lab_pin.sym} 280 1160 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1160 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 560 1100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l101 lab=reset_b}
C {devices/lab_pin.sym} 500 1160 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 540 1190 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 540 1160 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1160 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 820 1100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l105 lab=reset_b}
C {devices/lab_pin.sym} 760 1160 0 0 {name=l106 lab=hold}
C {devices/lab_pin.sym} 800 1190 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 800 1160 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1160 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, leakage} 1080 1100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l109 lab=vc}
C {devices/lab_pin.sym} 1020 1160 0 0 {name=l110 lab=reset_b}
C {devices/lab_pin.sym} 1060 1190 0 1 {name=l111 lab=sense}
C {devices/lab_pin.sym} 1060 1160 0 1 {name=l112 lab=vdd}
T {spike buffer and idle} 0 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1660 0 0 {name=MP15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 1600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l118 lab=q}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l119 lab=spike_b}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1660 0 0 {name=MN15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 300 1600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l121 lab=spike_b}
C {devices/lab_pin.sym} 240 1660 0 0 {name=l122 lab=q}
C {devices/lab_pin.sym} 280 1690 0 1 {name=l123 lab=spike_b_nstack}
C {devices/lab_pin.sym} 280 1660 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1660 0 0 {name=MN16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 560 1600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l125 lab=spike_b_nstack}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l126 lab=q}
C {devices/lab_pin.sym} 540 1690 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 540 1660 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1660 0 0 {name=MP16 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, off in power-down} 820 1600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 760 1660 0 0 {name=l130 lab=spike_b}
C {devices/lab_pin.sym} 800 1690 0 1 {name=l131 lab=spike}
C {devices/lab_pin.sym} 800 1660 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1660 0 0 {name=MN17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 1080 1600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l133 lab=spike}
C {devices/lab_pin.sym} 1020 1660 0 0 {name=l134 lab=spike_b}
C {devices/lab_pin.sym} 1060 1690 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1060 1660 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1660 0 0 {name=MP17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, stacked} 1340 1600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1280 1660 0 0 {name=l138 lab=q}
C {devices/lab_pin.sym} 1320 1690 0 1 {name=l139 lab=idle_stack}
C {devices/lab_pin.sym} 1320 1660 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1860 0 0 {name=MP18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, stacked} 40 1800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l141 lab=idle_stack}
C {devices/lab_pin.sym} -20 1860 0 0 {name=l142 lab=spike}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l143 lab=idle}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1860 0 0 {name=MN18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 300 1800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1830 0 1 {name=l145 lab=idle}
C {devices/lab_pin.sym} 240 1860 0 0 {name=l146 lab=q}
C {devices/lab_pin.sym} 280 1890 0 1 {name=l147 lab=idle_q_stack}
C {devices/lab_pin.sym} 280 1860 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1860 0 0 {name=MN19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 560 1800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l149 lab=idle_q_stack}
C {devices/lab_pin.sym} 500 1860 0 0 {name=l150 lab=q}
C {devices/lab_pin.sym} 540 1890 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 540 1860 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1860 0 0 {name=MN20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 820 1800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l153 lab=idle}
C {devices/lab_pin.sym} 760 1860 0 0 {name=l154 lab=spike}
C {devices/lab_pin.sym} 800 1890 0 1 {name=l155 lab=idle_spike_stack}
C {devices/lab_pin.sym} 800 1860 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1860 0 0 {name=MN21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 1080 1800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l157 lab=idle_spike_stack}
C {devices/lab_pin.sym} 1020 1860 0 0 {name=l158 lab=spike}
C {devices/lab_pin.sym} 1060 1890 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1060 1860 0 1 {name=l160 lab=vss}
T {width timer output} 0 2060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MP19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 2100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l164 lab=delay2}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l165 lab=done_b}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2160 0 0 {name=MN22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 300 2100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 2130 0 1 {name=l167 lab=done_b}
C {devices/lab_pin.sym} 240 2160 0 0 {name=l168 lab=delay2}
C {devices/lab_pin.sym} 280 2190 0 1 {name=l169 lab=done_b_nstack}
C {devices/lab_pin.sym} 280 2160 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2160 0 0 {name=MN23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 560 2100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 2130 0 1 {name=l171 lab=done_b_nstack}
C {devices/lab_pin.sym} 500 2160 0 0 {name=l172 lab=delay2}
C {devices/lab_pin.sym} 540 2190 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 540 2160 0 1 {name=l174 lab=vss}
