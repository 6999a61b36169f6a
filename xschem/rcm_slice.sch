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
C {devices/ipin.sym} -400 -60 0 0 {name=p18 lab=sleep}
C {devices/ipin.sym} -400 -40 0 0 {name=p19 lab=sleep_b}
T {static cell B, read buffer, dynamic cell A, sum, carry, column gates} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPfwda l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.5, off PMOS leakage} 50 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=fwd_stack}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPfbka l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.5, off PMOS leakage} 1010 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=bn}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=fbk_stack}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPrbufa l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, leakage; 150 fF read in 50 ns} 50 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=bn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=rbuf_stack}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPana l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, leakage, settles between spikes} 1650 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 lab=a}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l55 lab=an_stack}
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=sum_supply}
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
C {devices/lab_pin.sym} 1300 430 0 1 {name=l83 lab=sum_return}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPsum2c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, drives s and B at slow} 1650 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l85 lab=sum_supply}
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
C {devices/lab_pin.sym} 340 630 0 1 {name=l103 lab=sum_return}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=MPwsa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, charges B within the spike} 1330 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l113 lab=ws_p}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 600 0 0 {name=MPcarrya l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, leakage, ripples between spikes} 2290 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l126 lab=a}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l127 lab=carry_stacka}
C {devices/lab_pin.sym} 2260 600 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPcarryb l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, leakage, ripples between spikes} 50 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=cin}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 lab=carry_stackb}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 800 0 0 {name=MPwra l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.5, off in power-down; 80 ns write} 2290 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 770 0 1 {name=l157 lab=wr_p}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=MPrda l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, off in power-down; 150 fF read in 50 ns} 690 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 970 0 1 {name=l169 lab=rd_p}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l170 lab=read_en_b}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l171 lab=bit}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPfwdb l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.5, off PMOS leakage} 50 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l173 lab=fwd_stack}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l174 lab=b}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l175 lab=bn}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MPfbkb l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.5, off PMOS leakage} 370 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l177 lab=fbk_stack}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l178 lab=bn}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l179 lab=fb}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MPrbufb l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, leakage; 150 fF read in 50 ns} 690 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l181 lab=rbuf_stack}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l182 lab=bn}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l183 lab=q}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MPanb l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, leakage, settles between spikes} 1010 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l185 lab=an_stack}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l186 lab=a}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l187 lab=an}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MPheada l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked header, off while the pixel sleeps} 1330 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l190 lab=sleep}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l191 lab=head_stack}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPheadb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked header, off while the pixel sleeps} 1650 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l193 lab=head_stack}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l194 lab=sleep}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l195 lab=sum_supply}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1200 0 0 {name=MNfoota l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked footer, off while the pixel sleeps} 1970 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l197 lab=sum_return}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l198 lab=sleep_b}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l199 lab=foot_stack}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1200 0 0 {name=MNfootb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked footer, off while the pixel sleeps} 2290 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 1170 0 1 {name=l201 lab=foot_stack}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l202 lab=sleep_b}
C {devices/lab_pin.sym} 2260 1230 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2260 1200 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPwsb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked min L, charges B within the spike} 50 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l205 lab=s}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l206 lab=phase_w_b}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l207 lab=ws_p}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1400 0 0 {name=MPcarrya2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, leakage, ripples between spikes} 370 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l209 lab=carry_stacka}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l210 lab=a}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l211 lab=cout_b}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1400 0 0 {name=MPcarryb2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, leakage, ripples between spikes} 690 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l213 lab=carry_stackb}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l214 lab=cin}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l215 lab=cout_b}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1400 0 0 {name=MPwrb l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.5, off in power-down; 80 ns write} 1010 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l217 lab=bit}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l218 lab=write_en_b}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l219 lab=wr_p}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1400 0 0 {name=MPrdb l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked L 0.25, off in power-down; 150 fF read in 50 ns} 1330 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l221 lab=q}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l222 lab=read_en_b}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l223 lab=rd_p}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l224 lab=vdd}
