v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=gr}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=power_down}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=fire_raw}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=idle}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=fire}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=run}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=run_b}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=hold}
T {------------------------------------------------------------
mode_decode.sch : run latch and mutex against fire
------------------------------------------------------------} -400 -480 0 0 0.4 0.4 {}
T {request} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l2 lab=gr}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l3 lab=gr_b}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -140 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 300 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l5 lab=gr_b}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l6 lab=gr}
C {devices/lab_pin.sym} 280 -110 0 1 {name=l7 lab=gr_b_nstack}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -140 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 560 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l9 lab=gr_b_nstack}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l10 lab=gr}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 -140 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -140 0 0 {name=MP2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, stacked} 820 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 -140 0 0 {name=l14 lab=gr_b}
C {devices/lab_pin.sym} 800 -110 0 1 {name=l15 lab=request_stack}
C {devices/lab_pin.sym} 800 -140 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -140 0 0 {name=MP3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, stacked} 1080 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l17 lab=request_stack}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l18 lab=power_down}
C {devices/lab_pin.sym} 1060 -110 0 1 {name=l19 lab=request}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -140 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 1340 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l21 lab=request}
C {devices/lab_pin.sym} 1280 -140 0 0 {name=l22 lab=gr_b}
C {devices/lab_pin.sym} 1320 -110 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 -140 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 40 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l25 lab=request}
C {devices/lab_pin.sym} -20 60 0 0 {name=l26 lab=power_down}
C {devices/lab_pin.sym} 20 90 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 60 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 300 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 240 60 0 0 {name=l30 lab=request}
C {devices/lab_pin.sym} 280 90 0 1 {name=l31 lab=request_b}
C {devices/lab_pin.sym} 280 60 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 560 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 30 0 1 {name=l33 lab=request_b}
C {devices/lab_pin.sym} 500 60 0 0 {name=l34 lab=request}
C {devices/lab_pin.sym} 540 90 0 1 {name=l35 lab=request_b_nstack}
C {devices/lab_pin.sym} 540 60 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 820 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 30 0 1 {name=l37 lab=request_b_nstack}
C {devices/lab_pin.sym} 760 60 0 0 {name=l38 lab=request}
C {devices/lab_pin.sym} 800 90 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 800 60 0 1 {name=l40 lab=vss}
T {mode change detect} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 330 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 360 0 0 {name=l42 lab=request}
C {devices/lab_pin.sym} 20 390 0 1 {name=l43 lab=set_hold}
C {devices/lab_pin.sym} 20 360 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 360 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 300 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 330 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 240 360 0 0 {name=l46 lab=run_b}
C {devices/lab_pin.sym} 280 390 0 1 {name=l47 lab=set_hold}
C {devices/lab_pin.sym} 280 360 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 560 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 330 0 1 {name=l49 lab=set_hold}
C {devices/lab_pin.sym} 500 360 0 0 {name=l50 lab=request}
C {devices/lab_pin.sym} 540 390 0 1 {name=l51 lab=set_hold_stack}
C {devices/lab_pin.sym} 540 360 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 360 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 820 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 330 0 1 {name=l53 lab=set_hold_stack}
C {devices/lab_pin.sym} 760 360 0 0 {name=l54 lab=run_b}
C {devices/lab_pin.sym} 800 390 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 800 360 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 1080 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l58 lab=request_b}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l59 lab=clear_hold}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 360 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 1340 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l62 lab=run}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l63 lab=clear_hold}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 40 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 530 0 1 {name=l65 lab=clear_hold}
C {devices/lab_pin.sym} -20 560 0 0 {name=l66 lab=request_b}
C {devices/lab_pin.sym} 20 590 0 1 {name=l67 lab=clear_hold_stack}
C {devices/lab_pin.sym} 20 560 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 560 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 300 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 530 0 1 {name=l69 lab=clear_hold_stack}
C {devices/lab_pin.sym} 240 560 0 0 {name=l70 lab=run}
C {devices/lab_pin.sym} 280 590 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 280 560 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 560 0 0 {name=MP9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5, off in power-down} 560 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 530 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 500 560 0 0 {name=l74 lab=set_hold}
C {devices/lab_pin.sym} 540 590 0 1 {name=l75 lab=change}
C {devices/lab_pin.sym} 540 560 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 560 0 0 {name=MP10 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5, off in power-down} 820 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 530 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 760 560 0 0 {name=l78 lab=clear_hold}
C {devices/lab_pin.sym} 800 590 0 1 {name=l79 lab=change}
C {devices/lab_pin.sym} 800 560 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 560 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 1080 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l81 lab=change}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l82 lab=set_hold}
C {devices/lab_pin.sym} 1060 590 0 1 {name=l83 lab=change_stack}
C {devices/lab_pin.sym} 1060 560 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 560 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 1340 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l85 lab=change_stack}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l86 lab=clear_hold}
C {devices/lab_pin.sym} 1320 590 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 560 0 1 {name=l88 lab=vss}
T {mutex} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 830 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -20 860 0 0 {name=l90 lab=fire_raw}
C {devices/lab_pin.sym} 20 890 0 1 {name=l91 lab=side1}
C {devices/lab_pin.sym} 20 860 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 860 0 0 {name=MP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 300 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 830 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 240 860 0 0 {name=l94 lab=side2}
C {devices/lab_pin.sym} 280 890 0 1 {name=l95 lab=side1}
C {devices/lab_pin.sym} 280 860 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 860 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 560 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 830 0 1 {name=l97 lab=side1}
C {devices/lab_pin.sym} 500 860 0 0 {name=l98 lab=fire_raw}
C {devices/lab_pin.sym} 540 890 0 1 {name=l99 lab=side1_stack}
C {devices/lab_pin.sym} 540 860 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 860 0 0 {name=MN14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 820 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 830 0 1 {name=l101 lab=side1_stack}
C {devices/lab_pin.sym} 760 860 0 0 {name=l102 lab=side2}
C {devices/lab_pin.sym} 800 890 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 800 860 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 860 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 1080 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1020 860 0 0 {name=l106 lab=change}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l107 lab=side2}
C {devices/lab_pin.sym} 1060 860 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 860 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 1340 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1280 860 0 0 {name=l110 lab=idle}
C {devices/lab_pin.sym} 1320 890 0 1 {name=l111 lab=side2}
C {devices/lab_pin.sym} 1320 860 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MP15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l114 lab=side1}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l115 lab=side2}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1060 0 0 {name=MN15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 300 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l117 lab=side2}
C {devices/lab_pin.sym} 240 1060 0 0 {name=l118 lab=change}
C {devices/lab_pin.sym} 280 1090 0 1 {name=l119 lab=side2_stack1}
C {devices/lab_pin.sym} 280 1060 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1060 0 0 {name=MN16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 560 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l121 lab=side2_stack1}
C {devices/lab_pin.sym} 500 1060 0 0 {name=l122 lab=idle}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l123 lab=side2_stack2}
C {devices/lab_pin.sym} 540 1060 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1060 0 0 {name=MN17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 820 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l125 lab=side2_stack2}
C {devices/lab_pin.sym} 760 1060 0 0 {name=l126 lab=side1}
C {devices/lab_pin.sym} 800 1090 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 800 1060 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1060 0 0 {name=MP16 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, metastability filter} 1080 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l129 lab=side2}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l130 lab=side1}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l131 lab=fire}
C {devices/lab_pin.sym} 1060 1060 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1060 0 0 {name=MN18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 1340 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l133 lab=fire}
C {devices/lab_pin.sym} 1280 1060 0 0 {name=l134 lab=side1}
C {devices/lab_pin.sym} 1320 1090 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1320 1060 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=MP17 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, metastability filter} 40 1200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l137 lab=side1}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l138 lab=side2}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l139 lab=grant}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1260 0 0 {name=MN19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L} 300 1200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l141 lab=grant}
C {devices/lab_pin.sym} 240 1260 0 0 {name=l142 lab=side2}
C {devices/lab_pin.sym} 280 1290 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 280 1260 0 1 {name=l144 lab=vss}
T {run latch} 0 1460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MP18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l148 lab=grant}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l149 lab=set_b}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1560 0 0 {name=MP19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 300 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1530 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 240 1560 0 0 {name=l152 lab=request}
C {devices/lab_pin.sym} 280 1590 0 1 {name=l153 lab=set_b}
C {devices/lab_pin.sym} 280 1560 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1560 0 0 {name=MN20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 560 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l155 lab=set_b}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l156 lab=grant}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l157 lab=set_b_stack}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1560 0 0 {name=MN21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 820 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l159 lab=set_b_stack}
C {devices/lab_pin.sym} 760 1560 0 0 {name=l160 lab=request}
C {devices/lab_pin.sym} 800 1590 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 800 1560 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1560 0 0 {name=MP20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 1080 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1530 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l164 lab=grant}
C {devices/lab_pin.sym} 1060 1590 0 1 {name=l165 lab=reset_b}
C {devices/lab_pin.sym} 1060 1560 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1560 0 0 {name=MP21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 1340 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l168 lab=request_b}
C {devices/lab_pin.sym} 1320 1590 0 1 {name=l169 lab=reset_b}
C {devices/lab_pin.sym} 1320 1560 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MN22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 40 1700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l171 lab=reset_b}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l172 lab=grant}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l173 lab=reset_b_stack}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1760 0 0 {name=MN23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 300 1700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l175 lab=reset_b_stack}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l176 lab=request_b}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 280 1760 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=MP22 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5, off in power-down} 560 1700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l180 lab=set_b}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l181 lab=run}
C {devices/lab_pin.sym} 540 1760 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1760 0 0 {name=MP23 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5, off in power-down} 820 1700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 760 1760 0 0 {name=l184 lab=run_b}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l185 lab=run}
C {devices/lab_pin.sym} 800 1760 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=MN24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 1080 1700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l187 lab=run}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l188 lab=set_b}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l189 lab=run_stack}
C {devices/lab_pin.sym} 1060 1760 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1760 0 0 {name=MN25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 1340 1700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l191 lab=run_stack}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l192 lab=run_b}
C {devices/lab_pin.sym} 1320 1790 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1320 1760 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1960 0 0 {name=MP24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 40 1900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l196 lab=reset_b}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l197 lab=run_b}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1960 0 0 {name=MP25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L} 300 1900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1930 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 240 1960 0 0 {name=l200 lab=run}
C {devices/lab_pin.sym} 280 1990 0 1 {name=l201 lab=run_b}
C {devices/lab_pin.sym} 280 1960 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1960 0 0 {name=MN26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 560 1900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1930 0 1 {name=l203 lab=run_b}
C {devices/lab_pin.sym} 500 1960 0 0 {name=l204 lab=reset_b}
C {devices/lab_pin.sym} 540 1990 0 1 {name=l205 lab=run_b_stack}
C {devices/lab_pin.sym} 540 1960 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1960 0 0 {name=MN27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, stacked} 820 1900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1930 0 1 {name=l207 lab=run_b_stack}
C {devices/lab_pin.sym} 760 1960 0 0 {name=l208 lab=run}
C {devices/lab_pin.sym} 800 1990 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 800 1960 0 1 {name=l210 lab=vss}
T {hold_now: gr and run both low} 0 2100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MP26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, on in power-down} 40 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2170 0 1 {name=lh1a lab=vdd}
C {devices/lab_pin.sym} -20 2200 0 0 {name=lh1b lab=gr}
C {devices/lab_pin.sym} 20 2230 0 1 {name=lh1c lab=hold_pstack}
C {devices/lab_pin.sym} 20 2200 0 1 {name=lh1d lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2320 0 0 {name=MP27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, series with MP26} 40 2260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2290 0 1 {name=lh2a lab=hold_pstack}
C {devices/lab_pin.sym} -20 2320 0 0 {name=lh2b lab=run}
C {devices/lab_pin.sym} 20 2350 0 1 {name=lh2c lab=hold_now}
C {devices/lab_pin.sym} 20 2320 0 1 {name=lh2d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2200 0 0 {name=MN28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 300 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 2170 0 1 {name=lh3a lab=hold_now}
C {devices/lab_pin.sym} 240 2200 0 0 {name=lh3b lab=gr}
C {devices/lab_pin.sym} 280 2230 0 1 {name=lh3c lab=hold_gr_stack}
C {devices/lab_pin.sym} 280 2200 0 1 {name=lh3d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2320 0 0 {name=MN29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 300 2260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 2290 0 1 {name=lh4a lab=hold_gr_stack}
C {devices/lab_pin.sym} 240 2320 0 0 {name=lh4b lab=gr}
C {devices/lab_pin.sym} 280 2350 0 1 {name=lh4c lab=vss}
C {devices/lab_pin.sym} 280 2320 0 1 {name=lh4d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MN30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 560 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 2170 0 1 {name=lh5a lab=hold_now}
C {devices/lab_pin.sym} 500 2200 0 0 {name=lh5b lab=run}
C {devices/lab_pin.sym} 540 2230 0 1 {name=lh5c lab=hold_run_stack}
C {devices/lab_pin.sym} 540 2200 0 1 {name=lh5d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2320 0 0 {name=MN31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 560 2260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 2290 0 1 {name=lh6a lab=hold_run_stack}
C {devices/lab_pin.sym} 500 2320 0 0 {name=lh6b lab=run}
C {devices/lab_pin.sym} 540 2350 0 1 {name=lh6c lab=vss}
C {devices/lab_pin.sym} 540 2320 0 1 {name=lh6d lab=vss}

T {hold: falls only once the tail current has settled, rises at once} 0 2500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MP28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked, off in power-down} 50 2540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l216 lab=hold_now}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l217 lab=busy_stack}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2600 0 0 {name=MP29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked, off in power-down} 310 2540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 2570 0 1 {name=l219 lab=busy_stack}
C {devices/lab_pin.sym} 240 2600 0 0 {name=l220 lab=hold_now}
C {devices/lab_pin.sym} 280 2630 0 1 {name=l221 lab=busy}
C {devices/lab_pin.sym} 280 2600 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=MN32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on in power-down} 570 2540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 2570 0 1 {name=l223 lab=busy}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l224 lab=hold_now}
C {devices/lab_pin.sym} 540 2630 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 540 2600 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2600 0 0 {name=MP30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min, fast return} 830 2540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 2570 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 760 2600 0 0 {name=l228 lab=busy}
C {devices/lab_pin.sym} 800 2630 0 1 {name=l229 lab=settle1}
C {devices/lab_pin.sym} 800 2600 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MN33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 1090 2540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 2570 0 1 {name=l231 lab=settle1}
C {devices/lab_pin.sym} 1020 2600 0 0 {name=l232 lab=busy}
C {devices/lab_pin.sym} 1060 2630 0 1 {name=l233 lab=settle1_stack}
C {devices/lab_pin.sym} 1060 2600 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2720 0 0 {name=MN34 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 4, starves the fall: hold released 13 to 19 ns after gr} 50 2660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l235 lab=settle1_stack}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l236 lab=busy}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2720 0 0 {name=MP31 l=1.0u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate load of the delay} 310 2660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 2690 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 240 2720 0 0 {name=l240 lab=settle1}
C {devices/lab_pin.sym} 280 2750 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 280 2720 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2720 0 0 {name=MP32 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 4, starves the rise} 570 2660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 2690 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 500 2720 0 0 {name=l244 lab=settle1}
C {devices/lab_pin.sym} 540 2750 0 1 {name=l245 lab=settle2_stack}
C {devices/lab_pin.sym} 540 2720 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2720 0 0 {name=MP33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked, off in power-down} 830 2660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 2690 0 1 {name=l247 lab=settle2_stack}
C {devices/lab_pin.sym} 760 2720 0 0 {name=l248 lab=settle1}
C {devices/lab_pin.sym} 800 2750 0 1 {name=l249 lab=settled}
C {devices/lab_pin.sym} 800 2720 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2720 0 0 {name=MN35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min, fast return} 1090 2660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 2690 0 1 {name=l251 lab=settled}
C {devices/lab_pin.sym} 1020 2720 0 0 {name=l252 lab=settle1}
C {devices/lab_pin.sym} 1060 2750 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 1060 2720 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2840 0 0 {name=MN36 l=1.0u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate load of the delay} 50 2780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l256 lab=settled}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l257 lab=vss}
C {devices/lab_pin.sym} 20 2840 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2840 0 0 {name=MP34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on in power-down} 310 2780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 2810 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 240 2840 0 0 {name=l260 lab=busy}
C {devices/lab_pin.sym} 280 2870 0 1 {name=l261 lab=hold}
C {devices/lab_pin.sym} 280 2840 0 1 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2840 0 0 {name=MP35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on in power-down} 570 2780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 2810 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 500 2840 0 0 {name=l264 lab=settled}
C {devices/lab_pin.sym} 540 2870 0 1 {name=l265 lab=hold}
C {devices/lab_pin.sym} 540 2840 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2840 0 0 {name=MN37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 830 2780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 2810 0 1 {name=l267 lab=hold}
C {devices/lab_pin.sym} 760 2840 0 0 {name=l268 lab=busy}
C {devices/lab_pin.sym} 800 2870 0 1 {name=l269 lab=hold_stack}
C {devices/lab_pin.sym} 800 2840 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2840 0 0 {name=MN38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, off in power-down} 1090 2780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 2810 0 1 {name=l271 lab=hold_stack}
C {devices/lab_pin.sym} 1020 2840 0 0 {name=l272 lab=settled}
C {devices/lab_pin.sym} 1060 2870 0 1 {name=l273 lab=vss}
C {devices/lab_pin.sym} 1060 2840 0 1 {name=l274 lab=vss}
