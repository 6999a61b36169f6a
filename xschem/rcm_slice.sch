v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=bit}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=cin}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=cin_b}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=cout}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=cout_b}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=phase_w}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=phase_w_b}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=phase_a}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=phase_a_b}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=hold}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=hold_b}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=read_en}
C {devices/ipin.sym} -400 -120 0 0 {name=p15 lab=read_en_b}
C {devices/ipin.sym} -400 -100 0 0 {name=p16 lab=write_en}
C {devices/ipin.sym} -400 -80 0 0 {name=p17 lab=write_en_b}
T {static cell B, read buffer, dynamic cell A, sum, carry, column gates} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPfwd l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L, least PMOS leakage when off} 50 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=bn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNfwda l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 370 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=bn}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=xfwd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNfwdb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 690 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=xfwd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPfbk l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L, least PMOS leakage when off} 1010 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=bn}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=fb}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNfbka l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1330 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=fb}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=bn}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=xfbk}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNfbkb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1650 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=xfbk}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=bn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MNhold l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min, on in power-down} 1970 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l25 lab=fb}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=hold}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l27 lab=b}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MPhold l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min, on in power-down} 2290 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l29 lab=fb}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=hold_b}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l31 lab=b}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPrbuf l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5, PMOS leakage; 150 fF read in 50 ns} 50 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=bn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=q}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MNrbufa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 370 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 170 0 1 {name=l37 lab=q}
C {devices/lab_pin.sym} 300 200 0 0 {name=l38 lab=bn}
C {devices/lab_pin.sym} 340 230 0 1 {name=l39 lab=xrbuf}
C {devices/lab_pin.sym} 340 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MNrbufb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 690 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 170 0 1 {name=l41 lab=xrbuf}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 lab=bn}
C {devices/lab_pin.sym} 660 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 660 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min, on in power-down} 1010 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 170 0 1 {name=l45 lab=a}
C {devices/lab_pin.sym} 940 200 0 0 {name=l46 lab=phase_a}
C {devices/lab_pin.sym} 980 230 0 1 {name=l47 lab=q}
C {devices/lab_pin.sym} 980 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MPa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min, on in power-down} 1330 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l49 lab=q}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l50 lab=phase_a_b}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l51 lab=a}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPan l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5, PMOS leakage, settles between spikes} 1650 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 lab=a}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l55 lab=an}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MNana l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1970 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l57 lab=an}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l58 lab=a}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l59 lab=xan}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=MNanb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 2290 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l61 lab=xan}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l62 lab=a}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPsum1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, drives s and B at slow} 50 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=cin_b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=xs1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=MPsum1d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, drives s and B at slow} 370 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 370 0 1 {name=l69 lab=xs1}
C {devices/lab_pin.sym} 300 400 0 0 {name=l70 lab=a}
C {devices/lab_pin.sym} 340 430 0 1 {name=l71 lab=s}
C {devices/lab_pin.sym} 340 400 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MNsum1d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triple stack, leakage; W for the write at slow} 690 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 370 0 1 {name=l73 lab=s}
C {devices/lab_pin.sym} 620 400 0 0 {name=l74 lab=a}
C {devices/lab_pin.sym} 660 430 0 1 {name=l75 lab=ys1}
C {devices/lab_pin.sym} 660 400 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MNsum1e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triple stack, leakage; W for the write at slow} 1010 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 370 0 1 {name=l77 lab=ys1}
C {devices/lab_pin.sym} 940 400 0 0 {name=l78 lab=a}
C {devices/lab_pin.sym} 980 430 0 1 {name=l79 lab=zs1}
C {devices/lab_pin.sym} 980 400 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MNsum1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triple stack, leakage; W for the write at slow} 1330 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l81 lab=zs1}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l82 lab=cin}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPsum2c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, drives s and B at slow} 1650 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l86 lab=cin}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l87 lab=xs2}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 400 0 0 {name=MPsum2d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, drives s and B at slow} 1970 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l89 lab=xs2}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l90 lab=an}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l91 lab=s}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 400 0 0 {name=MNsum2d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triple stack, leakage; W for the write at slow} 2290 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l93 lab=s}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l94 lab=an}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l95 lab=ys2}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNsum2e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triple stack, leakage; W for the write at slow} 50 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 lab=ys2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=an}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 lab=zs2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MNsum2c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triple stack, leakage; W for the write at slow} 370 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 570 0 1 {name=l101 lab=zs2}
C {devices/lab_pin.sym} 300 600 0 0 {name=l102 lab=cin_b}
C {devices/lab_pin.sym} 340 630 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MNwsa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, discharges B within the spike at slow} 690 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 570 0 1 {name=l105 lab=s}
C {devices/lab_pin.sym} 620 600 0 0 {name=l106 lab=phase_w}
C {devices/lab_pin.sym} 660 630 0 1 {name=l107 lab=ws}
C {devices/lab_pin.sym} 660 600 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MNwsb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, discharges B within the spike at slow} 1010 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 570 0 1 {name=l109 lab=ws}
C {devices/lab_pin.sym} 940 600 0 0 {name=l110 lab=phase_w}
C {devices/lab_pin.sym} 980 630 0 1 {name=l111 lab=b}
C {devices/lab_pin.sym} 980 600 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=MPws l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3, charges B within the spike, leakage} 1330 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l113 lab=s}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l114 lab=phase_w_b}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l115 lab=b}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNcarrya l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage, ripples between spikes} 1650 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l117 lab=cout_b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l118 lab=a}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l119 lab=xc}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=MNcarryb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage, ripples between spikes} 1970 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l121 lab=xc}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l122 lab=cin}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 600 0 0 {name=MPcarrya l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5, PMOS leakage, ripples between spikes} 2290 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l126 lab=a}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l127 lab=cout_b}
C {devices/lab_pin.sym} 2260 600 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPcarryb l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5, PMOS leakage, ripples between spikes} 50 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=cin}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 lab=cout_b}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MPcouta l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, leakage, ripples between spikes} 370 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 770 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 300 800 0 0 {name=l134 lab=cout_b}
C {devices/lab_pin.sym} 340 830 0 1 {name=l135 lab=xcp}
C {devices/lab_pin.sym} 340 800 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MPcoutb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, leakage, ripples between spikes} 690 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 770 0 1 {name=l137 lab=xcp}
C {devices/lab_pin.sym} 620 800 0 0 {name=l138 lab=cout_b}
C {devices/lab_pin.sym} 660 830 0 1 {name=l139 lab=cout}
C {devices/lab_pin.sym} 660 800 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MNcouta l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1010 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 770 0 1 {name=l141 lab=cout}
C {devices/lab_pin.sym} 940 800 0 0 {name=l142 lab=cout_b}
C {devices/lab_pin.sym} 980 830 0 1 {name=l143 lab=xcout}
C {devices/lab_pin.sym} 980 800 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=MNcoutb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1330 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l145 lab=xcout}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l146 lab=cout_b}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNwra l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1650 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l149 lab=bit}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l150 lab=write_en}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l151 lab=wr}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=MNwrb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L, leakage} 1970 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l153 lab=wr}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l154 lab=write_en}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l155 lab=b}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 800 0 0 {name=MPwr l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, off in power-down} 2290 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 770 0 1 {name=l157 lab=bit}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l158 lab=write_en_b}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l159 lab=b}
C {devices/lab_pin.sym} 2260 800 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNrda l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, 150 fF read in 50 ns} 50 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 970 0 1 {name=l161 lab=q}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=read_en}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l163 lab=rd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MNrdb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, 150 fF read in 50 ns} 370 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 970 0 1 {name=l165 lab=rd}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l166 lab=read_en}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l167 lab=bit}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=MPrd l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, off in power-down; 150 fF read in 50 ns} 690 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 970 0 1 {name=l169 lab=q}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l170 lab=read_en_b}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l171 lab=bit}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l172 lab=vdd}
