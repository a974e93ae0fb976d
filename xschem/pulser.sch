v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=b0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=mout}
C {ipin.sym} -400 160 0 0 {name=p5 lab=arm_open}
C {ipin.sym} -400 200 0 0 {name=p6 lab=arm_close}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pol}
C {ipin.sym} -400 280 0 0 {name=p8 lab=force_low}
C {ipin.sym} -400 320 0 0 {name=p9 lab=en}
C {opin.sym} -400 360 0 0 {name=p10 lab=pulse}
T {Close path: mout to close_t through two identical stages, close_tb aligned to it} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=close_n}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=mout}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vdda}
T {unit stage, same as the mux output buffer} 60 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l15 lab=close_n}
C {lab_pin.sym} 20 130 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l17 lab=mout}
C {lab_pin.sym} 20 100 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MI2P l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 320 30 0 0 {name=l20 lab=close_t}
C {lab_pin.sym} 280 0 0 0 {name=l21 lab=close_n}
C {lab_pin.sym} 320 0 0 0 {name=l22 lab=vdda}
T {unit stage} 360 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l23 lab=close_t}
C {lab_pin.sym} 320 130 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l25 lab=close_n}
C {lab_pin.sym} 320 100 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MJP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 620 30 0 0 {name=l28 lab=close_tb}
C {lab_pin.sym} 580 0 0 0 {name=l29 lab=mout}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=vdda}
T {J starts one stage ahead of I2 and is made weaker to match. K1 and K2 then flip both nodes together} 660 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MJN l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l31 lab=close_tb}
C {lab_pin.sym} 620 130 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l33 lab=mout}
C {lab_pin.sym} 620 100 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MK1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1120 30 0 0 {name=l36 lab=close_tb}
C {lab_pin.sym} 1080 0 0 0 {name=l37 lab=close_t}
C {lab_pin.sym} 1120 0 0 0 {name=l38 lab=vdda}
T {cross-coupled pair sets one crossing for close_t and close_tb} 1160 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MK1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l39 lab=close_tb}
C {lab_pin.sym} 1120 130 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1080 100 0 0 {name=l41 lab=close_t}
C {lab_pin.sym} 1120 100 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MK2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1420 30 0 0 {name=l44 lab=close_t}
C {lab_pin.sym} 1380 0 0 0 {name=l45 lab=close_tb}
C {lab_pin.sym} 1420 0 0 0 {name=l46 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MK2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l47 lab=close_t}
C {lab_pin.sym} 1420 130 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l49 lab=close_tb}
C {lab_pin.sym} 1420 100 0 0 {name=l50 lab=vss}
T {Polarity select: pol = 0 passes close_t, pol = 1 passes close_tb, so close_x always rises} 0 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MIPOLP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 20 530 0 0 {name=l52 lab=pol_b}
C {lab_pin.sym} -20 500 0 0 {name=l53 lab=pol}
C {lab_pin.sym} 20 500 0 0 {name=l54 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MIPOLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l55 lab=pol_b}
C {lab_pin.sym} 20 630 0 0 {name=l56 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l57 lab=pol}
C {lab_pin.sym} 20 600 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MTAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l59 lab=close_t}
C {lab_pin.sym} 320 530 0 0 {name=l60 lab=close_x}
C {lab_pin.sym} 280 500 0 0 {name=l61 lab=pol_b}
C {lab_pin.sym} 320 500 0 0 {name=l62 lab=vss}
T {both TGs identical and equally loaded} 360 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MTAP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l63 lab=close_x}
C {lab_pin.sym} 520 530 0 0 {name=l64 lab=close_t}
C {lab_pin.sym} 480 500 0 0 {name=l65 lab=pol}
C {lab_pin.sym} 520 500 0 0 {name=l66 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MTBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l67 lab=close_tb}
C {lab_pin.sym} 820 530 0 0 {name=l68 lab=close_x}
C {lab_pin.sym} 780 500 0 0 {name=l69 lab=pol}
C {lab_pin.sym} 820 500 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MTBP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l71 lab=close_x}
C {lab_pin.sym} 1020 530 0 0 {name=l72 lab=close_tb}
C {lab_pin.sym} 980 500 0 0 {name=l73 lab=pol_b}
C {lab_pin.sym} 1020 500 0 0 {name=l74 lab=vdda}
T {Close detector: reset_n low for three delay stages after close_x rises while armed} 0 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MDC1P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 20 1030 0 0 {name=l76 lab=close_d1}
C {lab_pin.sym} -20 1000 0 0 {name=l77 lab=close_x}
C {lab_pin.sym} 20 1000 0 0 {name=l78 lab=vdda}
T {0.2 um channel sets a 140 ps pulse at tt} 60 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MDC1N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l79 lab=close_d1}
C {lab_pin.sym} 20 1130 0 0 {name=l80 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l81 lab=close_x}
C {lab_pin.sym} 20 1100 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MDC2P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l83 lab=vdda}
C {lab_pin.sym} 320 1030 0 0 {name=l84 lab=close_d2}
C {lab_pin.sym} 280 1000 0 0 {name=l85 lab=close_d1}
C {lab_pin.sym} 320 1000 0 0 {name=l86 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MDC2N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l87 lab=close_d2}
C {lab_pin.sym} 320 1130 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 280 1100 0 0 {name=l89 lab=close_d1}
C {lab_pin.sym} 320 1100 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MDC3P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l91 lab=vdda}
C {lab_pin.sym} 620 1030 0 0 {name=l92 lab=close_d3}
C {lab_pin.sym} 580 1000 0 0 {name=l93 lab=close_d2}
C {lab_pin.sym} 620 1000 0 0 {name=l94 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MDC3N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l95 lab=close_d3}
C {lab_pin.sym} 620 1130 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 580 1100 0 0 {name=l97 lab=close_d2}
C {lab_pin.sym} 620 1100 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MRCP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 920 1030 0 0 {name=l100 lab=reset_n}
C {lab_pin.sym} 880 1000 0 0 {name=l101 lab=close_x}
C {lab_pin.sym} 920 1000 0 0 {name=l102 lab=vdda}
T {edge input sits next to the output} 960 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=MRCP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l103 lab=vdda}
C {lab_pin.sym} 1120 1030 0 0 {name=l104 lab=reset_n}
C {lab_pin.sym} 1080 1000 0 0 {name=l105 lab=close_d3}
C {lab_pin.sym} 1120 1000 0 0 {name=l106 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MRCP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l107 lab=vdda}
C {lab_pin.sym} 1320 1030 0 0 {name=l108 lab=reset_n}
C {lab_pin.sym} 1280 1000 0 0 {name=l109 lab=arm_close}
C {lab_pin.sym} 1320 1000 0 0 {name=l110 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MRCN0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l111 lab=reset_n}
C {lab_pin.sym} 920 1130 0 0 {name=l112 lab=rc_s1}
C {lab_pin.sym} 880 1100 0 0 {name=l113 lab=close_x}
C {lab_pin.sym} 920 1100 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MRCN1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 0 {name=l115 lab=rc_s1}
C {lab_pin.sym} 1120 1130 0 0 {name=l116 lab=rc_s2}
C {lab_pin.sym} 1080 1100 0 0 {name=l117 lab=close_d3}
C {lab_pin.sym} 1120 1100 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MRCN2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l119 lab=rc_s2}
C {lab_pin.sym} 1320 1130 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l121 lab=arm_close}
C {lab_pin.sym} 1320 1100 0 0 {name=l122 lab=vss}
T {Open detector, same shape as the close detector} 0 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1650 0 0 {name=MDO1P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l123 lab=vdda}
C {lab_pin.sym} 20 1680 0 0 {name=l124 lab=open_d1}
C {lab_pin.sym} -20 1650 0 0 {name=l125 lab=b0_buffered}
C {lab_pin.sym} 20 1650 0 0 {name=l126 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MDO1N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l127 lab=open_d1}
C {lab_pin.sym} 20 1780 0 0 {name=l128 lab=vss}
C {lab_pin.sym} -20 1750 0 0 {name=l129 lab=b0_buffered}
C {lab_pin.sym} 20 1750 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1650 0 0 {name=MDO2P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1620 0 0 {name=l131 lab=vdda}
C {lab_pin.sym} 320 1680 0 0 {name=l132 lab=open_d2}
C {lab_pin.sym} 280 1650 0 0 {name=l133 lab=open_d1}
C {lab_pin.sym} 320 1650 0 0 {name=l134 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1750 0 0 {name=MDO2N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1720 0 0 {name=l135 lab=open_d2}
C {lab_pin.sym} 320 1780 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 280 1750 0 0 {name=l137 lab=open_d1}
C {lab_pin.sym} 320 1750 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1650 0 0 {name=MDO3P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1620 0 0 {name=l139 lab=vdda}
C {lab_pin.sym} 620 1680 0 0 {name=l140 lab=open_d3}
C {lab_pin.sym} 580 1650 0 0 {name=l141 lab=open_d2}
C {lab_pin.sym} 620 1650 0 0 {name=l142 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=MDO3N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 0 {name=l143 lab=open_d3}
C {lab_pin.sym} 620 1780 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 580 1750 0 0 {name=l145 lab=open_d2}
C {lab_pin.sym} 620 1750 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1650 0 0 {name=MSOP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1620 0 0 {name=l147 lab=vdda}
C {lab_pin.sym} 920 1680 0 0 {name=l148 lab=set_n}
C {lab_pin.sym} 880 1650 0 0 {name=l149 lab=b0_buffered}
C {lab_pin.sym} 920 1650 0 0 {name=l150 lab=vdda}
T {same NAND as the close detector} 960 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1650 0 0 {name=MSOP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1620 0 0 {name=l151 lab=vdda}
C {lab_pin.sym} 1120 1680 0 0 {name=l152 lab=set_n}
C {lab_pin.sym} 1080 1650 0 0 {name=l153 lab=open_d3}
C {lab_pin.sym} 1120 1650 0 0 {name=l154 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1650 0 0 {name=MSOP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1620 0 0 {name=l155 lab=vdda}
C {lab_pin.sym} 1320 1680 0 0 {name=l156 lab=set_n}
C {lab_pin.sym} 1280 1650 0 0 {name=l157 lab=arm_open}
C {lab_pin.sym} 1320 1650 0 0 {name=l158 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1750 0 0 {name=MSON0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 0 {name=l159 lab=set_n}
C {lab_pin.sym} 920 1780 0 0 {name=l160 lab=so_s1}
C {lab_pin.sym} 880 1750 0 0 {name=l161 lab=b0_buffered}
C {lab_pin.sym} 920 1750 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1750 0 0 {name=MSON1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1720 0 0 {name=l163 lab=so_s1}
C {lab_pin.sym} 1120 1780 0 0 {name=l164 lab=so_s2}
C {lab_pin.sym} 1080 1750 0 0 {name=l165 lab=open_d3}
C {lab_pin.sym} 1120 1750 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1750 0 0 {name=MSON2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1720 0 0 {name=l167 lab=so_s2}
C {lab_pin.sym} 1320 1780 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1280 1750 0 0 {name=l169 lab=arm_open}
C {lab_pin.sym} 1320 1750 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1650 0 0 {name=MSIP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1620 0 0 {name=l171 lab=vdda}
C {lab_pin.sym} 1620 1680 0 0 {name=l172 lab=set}
C {lab_pin.sym} 1580 1650 0 0 {name=l173 lab=set_n}
C {lab_pin.sym} 1620 1650 0 0 {name=l174 lab=vdda}
T {unit stage} 1660 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1750 0 0 {name=MSIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 0 {name=l175 lab=set}
C {lab_pin.sym} 1620 1780 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1580 1750 0 0 {name=l177 lab=set_n}
C {lab_pin.sym} 1620 1750 0 0 {name=l178 lab=vss}
T {Reset merge: close pulse, force_low or en low} 0 1940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MFIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l179 lab=vdda}
C {lab_pin.sym} 20 2130 0 0 {name=l180 lab=force_n}
C {lab_pin.sym} -20 2100 0 0 {name=l181 lab=force_low}
C {lab_pin.sym} 20 2100 0 0 {name=l182 lab=vdda}
T {static input, minimum size} 60 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MFIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l183 lab=force_n}
C {lab_pin.sym} 20 2230 0 0 {name=l184 lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l185 lab=force_low}
C {lab_pin.sym} 20 2200 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MRMP0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l187 lab=vdda}
C {lab_pin.sym} 320 2130 0 0 {name=l188 lab=rst}
C {lab_pin.sym} 280 2100 0 0 {name=l189 lab=reset_n}
C {lab_pin.sym} 320 2100 0 0 {name=l190 lab=vdda}
T {wide PMOS keeps the rst pulse full swing at ss_cold. en acts here without any clock} 360 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=MRMP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2070 0 0 {name=l191 lab=vdda}
C {lab_pin.sym} 520 2130 0 0 {name=l192 lab=rst}
C {lab_pin.sym} 480 2100 0 0 {name=l193 lab=force_n}
C {lab_pin.sym} 520 2100 0 0 {name=l194 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=MRMP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2070 0 0 {name=l195 lab=vdda}
C {lab_pin.sym} 720 2130 0 0 {name=l196 lab=rst}
C {lab_pin.sym} 680 2100 0 0 {name=l197 lab=en}
C {lab_pin.sym} 720 2100 0 0 {name=l198 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MRMN0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=l199 lab=rst}
C {lab_pin.sym} 320 2230 0 0 {name=l200 lab=rm_s1}
C {lab_pin.sym} 280 2200 0 0 {name=l201 lab=reset_n}
C {lab_pin.sym} 320 2200 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=MRMN1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2170 0 0 {name=l203 lab=rm_s1}
C {lab_pin.sym} 520 2230 0 0 {name=l204 lab=rm_s2}
C {lab_pin.sym} 480 2200 0 0 {name=l205 lab=force_n}
C {lab_pin.sym} 520 2200 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=MRMN2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2170 0 0 {name=l207 lab=rm_s2}
C {lab_pin.sym} 720 2230 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 680 2200 0 0 {name=l209 lab=en}
C {lab_pin.sym} 720 2200 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2100 0 0 {name=MRIP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2070 0 0 {name=l211 lab=vdda}
C {lab_pin.sym} 1320 2130 0 0 {name=l212 lab=rst_b}
C {lab_pin.sym} 1280 2100 0 0 {name=l213 lab=rst}
C {lab_pin.sym} 1320 2100 0 0 {name=l214 lab=vdda}
T {drives the qb forcing device} 1360 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l215 lab=rst_b}
C {lab_pin.sym} 1320 2230 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 1280 2200 0 0 {name=l217 lab=rst}
C {lab_pin.sym} 1320 2200 0 0 {name=l218 lab=vss}
T {Reset-dominant latch: q = NOR(rst, qb), qb = NOT(q + set AND rst_b)} 0 2390 0 0 0.3 0.3 {}
T {MQF and MBF act on both nodes at once, so a short pulse switches the latch without waiting for the loop} 0 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MQP0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l219 lab=vdda}
C {lab_pin.sym} 20 2630 0 0 {name=l220 lab=q_s}
C {lab_pin.sym} -20 2600 0 0 {name=l221 lab=rst}
C {lab_pin.sym} 20 2600 0 0 {name=l222 lab=vdda}
T {series pair sized for a fast q rise} 60 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MQP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l223 lab=q_s}
C {lab_pin.sym} 220 2630 0 0 {name=l224 lab=q}
C {lab_pin.sym} 180 2600 0 0 {name=l225 lab=qb}
C {lab_pin.sym} 220 2600 0 0 {name=l226 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=MQF l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l227 lab=q_s}
C {lab_pin.sym} 420 2630 0 0 {name=l228 lab=q}
C {lab_pin.sym} 380 2600 0 0 {name=l229 lab=set_n}
C {lab_pin.sym} 420 2600 0 0 {name=l230 lab=vdda}
T {set_n lifts q directly through the rst device} 460 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MQN0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l231 lab=q}
C {lab_pin.sym} 20 2730 0 0 {name=l232 lab=vss}
C {lab_pin.sym} -20 2700 0 0 {name=l233 lab=rst}
C {lab_pin.sym} 20 2700 0 0 {name=l234 lab=vss}
T {fast q fall sets the close delay} 60 2660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=MQN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 0 {name=l235 lab=q}
C {lab_pin.sym} 220 2730 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 180 2700 0 0 {name=l237 lab=qb}
C {lab_pin.sym} 220 2700 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2600 0 0 {name=MBP0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2570 0 0 {name=l239 lab=vdda}
C {lab_pin.sym} 520 2630 0 0 {name=l240 lab=qb_s}
C {lab_pin.sym} 480 2600 0 0 {name=l241 lab=set}
C {lab_pin.sym} 520 2600 0 0 {name=l242 lab=vdda}
T {qb gate, set blocked by rst_b} 560 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2600 0 0 {name=MBP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2570 0 0 {name=l243 lab=vdda}
C {lab_pin.sym} 720 2630 0 0 {name=l244 lab=qb_s}
C {lab_pin.sym} 680 2600 0 0 {name=l245 lab=rst_b}
C {lab_pin.sym} 720 2600 0 0 {name=l246 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=MBP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l247 lab=qb_s}
C {lab_pin.sym} 920 2630 0 0 {name=l248 lab=qb}
C {lab_pin.sym} 880 2600 0 0 {name=l249 lab=q}
C {lab_pin.sym} 920 2600 0 0 {name=l250 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2600 0 0 {name=MBF l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2570 0 0 {name=l251 lab=vdda}
C {lab_pin.sym} 1120 2630 0 0 {name=l252 lab=qb}
C {lab_pin.sym} 1080 2600 0 0 {name=l253 lab=rst_b}
C {lab_pin.sym} 1120 2600 0 0 {name=l254 lab=vdda}
T {redundant in logic, speeds the reset} 1160 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2700 0 0 {name=MBN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2670 0 0 {name=l255 lab=qb}
C {lab_pin.sym} 520 2730 0 0 {name=l256 lab=qb_m}
C {lab_pin.sym} 480 2700 0 0 {name=l257 lab=set}
C {lab_pin.sym} 520 2700 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2700 0 0 {name=MBN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2670 0 0 {name=l259 lab=qb_m}
C {lab_pin.sym} 720 2730 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 680 2700 0 0 {name=l261 lab=rst_b}
C {lab_pin.sym} 720 2700 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2700 0 0 {name=MBN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2670 0 0 {name=l263 lab=qb}
C {lab_pin.sym} 920 2730 0 0 {name=l264 lab=vss}
C {lab_pin.sym} 880 2700 0 0 {name=l265 lab=q}
C {lab_pin.sym} 920 2700 0 0 {name=l266 lab=vss}
T {holds qb low once q is high} 960 2660 0 0 0.15 0.15 {}
T {Driver for the gm-cell switch gate, about 20 fF} 0 2840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MD1P l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l267 lab=vdda}
C {lab_pin.sym} 20 3030 0 0 {name=l268 lab=drive_n}
C {lab_pin.sym} -20 3000 0 0 {name=l269 lab=q}
C {lab_pin.sym} 20 3000 0 0 {name=l270 lab=vdda}
T {fanout of about 4 into D2} 60 2960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3100 0 0 {name=MD1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 0 {name=l271 lab=drive_n}
C {lab_pin.sym} 20 3130 0 0 {name=l272 lab=vss}
C {lab_pin.sym} -20 3100 0 0 {name=l273 lab=q}
C {lab_pin.sym} 20 3100 0 0 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=MD2P l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l275 lab=vdda}
C {lab_pin.sym} 320 3030 0 0 {name=l276 lab=pulse}
C {lab_pin.sym} 280 3000 0 0 {name=l277 lab=drive_n}
C {lab_pin.sym} 320 3000 0 0 {name=l278 lab=vdda}
T {10 to 90 % edges near 55 ps into 20 fF at tt} 360 2960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3100 0 0 {name=MD2N l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3070 0 0 {name=l279 lab=pulse}
C {lab_pin.sym} 320 3130 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 280 3100 0 0 {name=l281 lab=drive_n}
C {lab_pin.sym} 320 3100 0 0 {name=l282 lab=vss}
T {b0 buffer: the opening detector loads b0 the same at every edge, armed or not} 0 3290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3450 0 0 {name=MB0P1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3420 0 0 {name=l283 lab=vdda}
C {lab_pin.sym} 20 3480 0 0 {name=l284 lab=b0_inverted}
C {lab_pin.sym} -20 3450 0 0 {name=l285 lab=b0}
C {lab_pin.sym} 20 3450 0 0 {name=l286 lab=vdda}
T {small, so that b0 sees one light gate} 60 3410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3550 0 0 {name=MB0N1 l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3520 0 0 {name=l287 lab=b0_inverted}
C {lab_pin.sym} 20 3580 0 0 {name=l288 lab=vss}
C {lab_pin.sym} -20 3550 0 0 {name=l289 lab=b0}
C {lab_pin.sym} 20 3550 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3450 0 0 {name=MB0P2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3420 0 0 {name=l291 lab=vdda}
C {lab_pin.sym} 320 3480 0 0 {name=l292 lab=b0_buffered}
C {lab_pin.sym} 280 3450 0 0 {name=l293 lab=b0_inverted}
C {lab_pin.sym} 320 3450 0 0 {name=l294 lab=vdda}
T {drives the open detector's first stage and the set NAND} 360 3410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3550 0 0 {name=MB0N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3520 0 0 {name=l295 lab=b0_buffered}
C {lab_pin.sym} 320 3580 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 280 3550 0 0 {name=l297 lab=b0_inverted}
C {lab_pin.sym} 320 3550 0 0 {name=l298 lab=vss}
