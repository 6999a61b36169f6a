v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=spike}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=read}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=write}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=phase_w}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=phase_w_b}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=phase_a}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=phase_a_b}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=hold}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=hold_b}
C {devices/opin.sym} -400 -180 0 0 {name=p12 lab=read_en}
C {devices/opin.sym} -400 -160 0 0 {name=p13 lab=read_en_b}
C {devices/opin.sym} -400 -140 0 0 {name=p14 lab=write_en}
C {devices/opin.sym} -400 -120 0 0 {name=p15 lab=write_en_b}
C {devices/ipin.sym} -400 -100 0 0 {name=p16 lab=sleep}
C {devices/opin.sym} -400 -80 0 0 {name=p17 lab=sleep_b}
C {devices/ipin.sym} -400 -60 0 0 {name=p18 lab=saturate}
C {devices/ipin.sym} -400 -40 0 0 {name=p19 lab=carry7}
T {non-overlapping phases, B feedback enable, column enables} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPspike l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, fast spike edge} 50 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=spike}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=spike_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNspikea l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 370 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=spike_b}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=spike}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=xspike}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNspikeb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 690 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=xspike}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=spike}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPxwa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, drives the phase_w_b stage} 1010 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=spike_b}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=xw1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPxwb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, drives the phase_w_b stage} 1330 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=xw2}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=phase_a}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=xw}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNxwa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, drives the phase_w_b stage} 1650 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=xw}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=spike_b}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MNxwb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, drives the phase_w_b stage} 1970 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l25 lab=xw}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=phase_a}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MPxaa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, drives the phase_a_b stage} 2290 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=spike}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l31 lab=xa1}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPxab l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, drives the phase_a_b stage} 50 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=xa1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=phase_w}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=xa}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MNxaa1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 370 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 170 0 1 {name=l37 lab=xa}
C {devices/lab_pin.sym} 300 200 0 0 {name=l38 lab=spike}
C {devices/lab_pin.sym} 340 230 0 1 {name=l39 lab=yxaa}
C {devices/lab_pin.sym} 340 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MNxaa2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 690 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 170 0 1 {name=l41 lab=yxaa}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 lab=spike}
C {devices/lab_pin.sym} 660 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 660 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNxab1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1010 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 170 0 1 {name=l45 lab=xa}
C {devices/lab_pin.sym} 940 200 0 0 {name=l46 lab=phase_w}
C {devices/lab_pin.sym} 980 230 0 1 {name=l47 lab=yxab}
C {devices/lab_pin.sym} 980 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MNxab2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1330 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l49 lab=yxab}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l50 lab=phase_w}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPphase_w_b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the phase_w stage and the drawn line} 1650 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 lab=xw}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l55 lab=phase_w_b}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MNphase_w_ba l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drives the drawn line} 1970 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l57 lab=phase_w_b}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l58 lab=xw}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l59 lab=xphase_w_b}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=MNphase_w_bb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drives the drawn line} 2290 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l61 lab=xphase_w_b}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l62 lab=xw}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPphase_wa l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked, off in power-down; 8 slices within 1 ns} 50 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=phase_w_b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=phase_w_stack}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=MNphase_wa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drawn line, 12 fF} 370 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 370 0 1 {name=l69 lab=phase_w}
C {devices/lab_pin.sym} 300 400 0 0 {name=l70 lab=phase_w_b}
C {devices/lab_pin.sym} 340 430 0 1 {name=l71 lab=xphase_w}
C {devices/lab_pin.sym} 340 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MNphase_wb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drawn line, 12 fF} 690 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 370 0 1 {name=l73 lab=xphase_w}
C {devices/lab_pin.sym} 620 400 0 0 {name=l74 lab=phase_w_b}
C {devices/lab_pin.sym} 660 430 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 660 400 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MPphase_a_ba l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked, off in power-down; 8 slices within 1 ns} 1010 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 370 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l78 lab=xa}
C {devices/lab_pin.sym} 980 430 0 1 {name=l79 lab=phase_a_b_stack}
C {devices/lab_pin.sym} 980 400 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MNphase_a_ba l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drives the phase_a stage} 1330 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l81 lab=phase_a_b}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l82 lab=xa}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l83 lab=xphase_a_b}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNphase_a_bb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drives the phase_a stage} 1650 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l85 lab=xphase_a_b}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l86 lab=xa}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 400 0 0 {name=MPphase_a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drawn line, 12 fF} 1970 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l90 lab=phase_a_b}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l91 lab=phase_a}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 400 0 0 {name=MNphase_aa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drawn line, 12 fF} 2290 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l93 lab=phase_a}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l94 lab=phase_a_b}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l95 lab=xphase_a}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNphase_ab l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drawn line, 12 fF} 50 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 lab=xphase_a}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=phase_a_b}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MPnorka l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triple stack, drawn hold line} 370 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 570 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 300 600 0 0 {name=l102 lab=spike}
C {devices/lab_pin.sym} 340 630 0 1 {name=l103 lab=xk1}
C {devices/lab_pin.sym} 340 600 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MPnorkb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triple stack, drawn hold line} 690 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 570 0 1 {name=l105 lab=xk1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l106 lab=phase_w}
C {devices/lab_pin.sym} 660 630 0 1 {name=l107 lab=xk2}
C {devices/lab_pin.sym} 660 600 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MPnorkc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triple stack, drawn hold line} 1010 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 570 0 1 {name=l109 lab=xk2}
C {devices/lab_pin.sym} 940 600 0 0 {name=l110 lab=write_en}
C {devices/lab_pin.sym} 980 630 0 1 {name=l111 lab=hold}
C {devices/lab_pin.sym} 980 600 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=MNka1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drops hold ahead of phase_w} 1330 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l113 lab=hold}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l114 lab=spike}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l115 lab=yka}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNka2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drops hold ahead of phase_w} 1650 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l117 lab=yka}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l118 lab=spike}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=MNkb1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1970 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l121 lab=hold}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l122 lab=phase_w}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l123 lab=ykb}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 600 0 0 {name=MNkb2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 2290 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l125 lab=ykb}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l126 lab=phase_w}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2260 600 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNkc1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 50 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 lab=hold}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=write_en}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 lab=ykc}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MNkc2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 370 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 770 0 1 {name=l133 lab=ykc}
C {devices/lab_pin.sym} 300 800 0 0 {name=l134 lab=write_en}
C {devices/lab_pin.sym} 340 830 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 340 800 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MPhold_ba l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, off in power-down} 690 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 770 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 620 800 0 0 {name=l138 lab=hold}
C {devices/lab_pin.sym} 660 830 0 1 {name=l139 lab=hold_b_stack}
C {devices/lab_pin.sym} 660 800 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MNhold_ba l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drawn line} 1010 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 770 0 1 {name=l141 lab=hold_b}
C {devices/lab_pin.sym} 940 800 0 0 {name=l142 lab=hold}
C {devices/lab_pin.sym} 980 830 0 1 {name=l143 lab=xhold_b}
C {devices/lab_pin.sym} 980 800 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=MNhold_bb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, drawn line} 1330 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l145 lab=xhold_b}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l146 lab=hold}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPread_en_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, on in power-down} 1650 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l150 lab=read}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l151 lab=read_en_b}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=MNread_en_ba l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1970 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l153 lab=read_en_b}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l154 lab=read}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l155 lab=xread_en_b}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 800 0 0 {name=MNread_en_bb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 2290 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 770 0 1 {name=l157 lab=xread_en_b}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l158 lab=read}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2260 800 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPread_ena l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.5, off in power-down} 50 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 970 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=read_en_b}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l163 lab=read_en_stack}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MNread_ena l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 370 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 970 0 1 {name=l165 lab=read_en}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l166 lab=read_en_b}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l167 lab=xread_en}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=MNread_enb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 690 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 970 0 1 {name=l169 lab=xread_en}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l170 lab=read_en_b}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MPwrite_en_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, on in power-down} 1010 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 970 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l174 lab=write}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l175 lab=write_en_b}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=MNwrite_en_ba l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1330 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l177 lab=write_en_b}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l178 lab=write}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l179 lab=xwrite_en_b}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MNwrite_en_bb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1650 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l181 lab=xwrite_en_b}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l182 lab=write}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1000 0 0 {name=MPwrite_ena l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.5, off in power-down} 1970 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l186 lab=write_en_b}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l187 lab=write_en_stack}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1000 0 0 {name=MNwrite_ena l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 2290 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l189 lab=write_en}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l190 lab=write_en_b}
C {devices/lab_pin.sym} 2260 1030 0 1 {name=l191 lab=xwrite_en}
C {devices/lab_pin.sym} 2260 1000 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNwrite_enb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 50 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l193 lab=xwrite_en}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l194 lab=write_en_b}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPxwc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {withholds phase_w at 0xFF; width of the MPxwa stack it joins} 50 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l197 lab=xw1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l198 lab=saturate_on}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l199 lab=xw2}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1400 0 0 {name=MPxwd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {withholds phase_w at 0xFF; width of the MPxwa stack it joins} 370 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l201 lab=xw1}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l202 lab=carry7}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l203 lab=xw2}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=MNxwc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {withholds phase_w at 0xFF; width of MNxwa} 690 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l205 lab=xw}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l206 lab=saturate_on}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l207 lab=xwfull}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=MNxwd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {withholds phase_w at 0xFF; width of MNxwa} 1010 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l209 lab=xwfull}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l210 lab=carry7}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1400 0 0 {name=MPphase_wb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked, off in power-down; 8 slices within 1 ns} 1330 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l213 lab=phase_w_stack}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l214 lab=phase_w_b}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l215 lab=phase_w}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPphase_a_bb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked, off in power-down; 8 slices within 1 ns} 1650 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l217 lab=phase_a_b_stack}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l218 lab=xa}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l219 lab=phase_a_b}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1400 0 0 {name=MPhold_bb l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, off in power-down} 1970 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l221 lab=hold_b_stack}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l222 lab=hold}
C {devices/lab_pin.sym} 1940 1430 0 1 {name=l223 lab=hold_b}
C {devices/lab_pin.sym} 1940 1400 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1400 0 0 {name=MPread_enb l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.5, off in power-down} 2290 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 1370 0 1 {name=l225 lab=read_en_stack}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l226 lab=read_en_b}
C {devices/lab_pin.sym} 2260 1430 0 1 {name=l227 lab=read_en}
C {devices/lab_pin.sym} 2260 1400 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPwrite_enb l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.5, off in power-down} 50 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l229 lab=write_en_stack}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l230 lab=write_en_b}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l231 lab=write_en}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1600 0 0 {name=MPsleep_ba l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked, off in power-down} 370 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l234 lab=sleep}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l235 lab=sleep_b_stack}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1600 0 0 {name=MPsleep_bb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked, off in power-down} 690 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l237 lab=sleep_b_stack}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l238 lab=sleep}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l239 lab=sleep_b}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MNsleep_b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on in power-down} 1010 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l241 lab=sleep_b}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l242 lab=sleep}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1600 0 0 {name=MNsat_in l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch input, open while sleep is high} 1330 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l245 lab=saturate}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l246 lab=sleep}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l247 lab=saturate_d}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MPsat_in l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch input, open while sleep is high} 1650 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l249 lab=saturate}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l250 lab=sleep_b}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l251 lab=saturate_d}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1600 0 0 {name=MPsat_offa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked both ways, either level in power-down} 1970 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l254 lab=saturate_d}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l255 lab=sat_off_pstack}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1600 0 0 {name=MPsat_offb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked both ways, either level in power-down} 2290 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l257 lab=sat_off_pstack}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l258 lab=saturate_d}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l259 lab=saturate_off}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNsat_offa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked both ways, either level in power-down} 50 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l261 lab=saturate_off}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l262 lab=saturate_d}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l263 lab=sat_off_nstack}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1800 0 0 {name=MNsat_offb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked both ways, either level in power-down} 370 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l265 lab=sat_off_nstack}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l266 lab=saturate_d}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=MPsat_ona l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked both ways, either level in power-down} 690 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l270 lab=saturate_off}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l271 lab=sat_on_pstack}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1800 0 0 {name=MPsat_onb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked both ways, either level in power-down} 1010 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l273 lab=sat_on_pstack}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l274 lab=saturate_off}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l275 lab=saturate_on}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=MNsat_ona l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked both ways, either level in power-down} 1330 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l277 lab=saturate_on}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l278 lab=saturate_off}
C {devices/lab_pin.sym} 1300 1830 0 1 {name=l279 lab=sat_on_nstack}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MNsat_onb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked both ways, either level in power-down} 1650 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l281 lab=sat_on_nstack}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l282 lab=saturate_off}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1800 0 0 {name=MNsat_keep l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch keeper, closed while sleep is low} 1970 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l285 lab=saturate_on}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l286 lab=sleep_b}
C {devices/lab_pin.sym} 1940 1830 0 1 {name=l287 lab=saturate_d}
C {devices/lab_pin.sym} 1940 1800 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1800 0 0 {name=MPsat_keep l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch keeper, closed while sleep is low} 2290 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 1770 0 1 {name=l289 lab=saturate_on}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l290 lab=sleep}
C {devices/lab_pin.sym} 2260 1830 0 1 {name=l291 lab=saturate_d}
C {devices/lab_pin.sym} 2260 1800 0 1 {name=l292 lab=vdd}
