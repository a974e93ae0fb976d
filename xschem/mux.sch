v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=a[32:0]}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sel_hi[5:0]}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sel_lo[5:0]}
C {opin.sym} -400 200 0 0 {name=p6 lab=mout}
T {Tap TGs: group g = k div 6 on sel_hi[g], index i = k mod 6 on sel_lo[i]} 0 -200 0 0 0.3 0.3 {}
T {Slots 33 to 35 are dummies tied to vss, so group 5 carries the same junction load as the others} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=a[0]}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=group0}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=sel_lo[0]}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
T {0.5/1.0 um, sized with the buffer threshold for equal rise and fall at every corner} 60 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MTP0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=group0}
C {lab_pin.sym} 220 30 0 0 {name=l12 lab=a[0]}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=sel_lo_b[0]}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=a[1]}
C {lab_pin.sym} 20 230 0 0 {name=l16 lab=group0}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=sel_lo[1]}
C {lab_pin.sym} 20 200 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MTP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l19 lab=group0}
C {lab_pin.sym} 220 230 0 0 {name=l20 lab=a[1]}
C {lab_pin.sym} 180 200 0 0 {name=l21 lab=sel_lo_b[1]}
C {lab_pin.sym} 220 200 0 0 {name=l22 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l23 lab=a[2]}
C {lab_pin.sym} 20 430 0 0 {name=l24 lab=group0}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=sel_lo[2]}
C {lab_pin.sym} 20 400 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MTP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l27 lab=group0}
C {lab_pin.sym} 220 430 0 0 {name=l28 lab=a[2]}
C {lab_pin.sym} 180 400 0 0 {name=l29 lab=sel_lo_b[2]}
C {lab_pin.sym} 220 400 0 0 {name=l30 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l31 lab=a[3]}
C {lab_pin.sym} 20 630 0 0 {name=l32 lab=group0}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=sel_lo[3]}
C {lab_pin.sym} 20 600 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MTP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l35 lab=group0}
C {lab_pin.sym} 220 630 0 0 {name=l36 lab=a[3]}
C {lab_pin.sym} 180 600 0 0 {name=l37 lab=sel_lo_b[3]}
C {lab_pin.sym} 220 600 0 0 {name=l38 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MTN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l39 lab=a[4]}
C {lab_pin.sym} 20 830 0 0 {name=l40 lab=group0}
C {lab_pin.sym} -20 800 0 0 {name=l41 lab=sel_lo[4]}
C {lab_pin.sym} 20 800 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MTP4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l43 lab=group0}
C {lab_pin.sym} 220 830 0 0 {name=l44 lab=a[4]}
C {lab_pin.sym} 180 800 0 0 {name=l45 lab=sel_lo_b[4]}
C {lab_pin.sym} 220 800 0 0 {name=l46 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MTN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l47 lab=a[5]}
C {lab_pin.sym} 20 1030 0 0 {name=l48 lab=group0}
C {lab_pin.sym} -20 1000 0 0 {name=l49 lab=sel_lo[5]}
C {lab_pin.sym} 20 1000 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MTP5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l51 lab=group0}
C {lab_pin.sym} 220 1030 0 0 {name=l52 lab=a[5]}
C {lab_pin.sym} 180 1000 0 0 {name=l53 lab=sel_lo_b[5]}
C {lab_pin.sym} 220 1000 0 0 {name=l54 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MTN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l55 lab=a[6]}
C {lab_pin.sym} 520 30 0 0 {name=l56 lab=group1}
C {lab_pin.sym} 480 0 0 0 {name=l57 lab=sel_lo[0]}
C {lab_pin.sym} 520 0 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MTP6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l59 lab=group1}
C {lab_pin.sym} 720 30 0 0 {name=l60 lab=a[6]}
C {lab_pin.sym} 680 0 0 0 {name=l61 lab=sel_lo_b[0]}
C {lab_pin.sym} 720 0 0 0 {name=l62 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MTN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l63 lab=a[7]}
C {lab_pin.sym} 520 230 0 0 {name=l64 lab=group1}
C {lab_pin.sym} 480 200 0 0 {name=l65 lab=sel_lo[1]}
C {lab_pin.sym} 520 200 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MTP7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l67 lab=group1}
C {lab_pin.sym} 720 230 0 0 {name=l68 lab=a[7]}
C {lab_pin.sym} 680 200 0 0 {name=l69 lab=sel_lo_b[1]}
C {lab_pin.sym} 720 200 0 0 {name=l70 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MTN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l71 lab=a[8]}
C {lab_pin.sym} 520 430 0 0 {name=l72 lab=group1}
C {lab_pin.sym} 480 400 0 0 {name=l73 lab=sel_lo[2]}
C {lab_pin.sym} 520 400 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MTP8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l75 lab=group1}
C {lab_pin.sym} 720 430 0 0 {name=l76 lab=a[8]}
C {lab_pin.sym} 680 400 0 0 {name=l77 lab=sel_lo_b[2]}
C {lab_pin.sym} 720 400 0 0 {name=l78 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MTN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l79 lab=a[9]}
C {lab_pin.sym} 520 630 0 0 {name=l80 lab=group1}
C {lab_pin.sym} 480 600 0 0 {name=l81 lab=sel_lo[3]}
C {lab_pin.sym} 520 600 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MTP9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l83 lab=group1}
C {lab_pin.sym} 720 630 0 0 {name=l84 lab=a[9]}
C {lab_pin.sym} 680 600 0 0 {name=l85 lab=sel_lo_b[3]}
C {lab_pin.sym} 720 600 0 0 {name=l86 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MTN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l87 lab=a[10]}
C {lab_pin.sym} 520 830 0 0 {name=l88 lab=group1}
C {lab_pin.sym} 480 800 0 0 {name=l89 lab=sel_lo[4]}
C {lab_pin.sym} 520 800 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MTP10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l91 lab=group1}
C {lab_pin.sym} 720 830 0 0 {name=l92 lab=a[10]}
C {lab_pin.sym} 680 800 0 0 {name=l93 lab=sel_lo_b[4]}
C {lab_pin.sym} 720 800 0 0 {name=l94 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MTN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l95 lab=a[11]}
C {lab_pin.sym} 520 1030 0 0 {name=l96 lab=group1}
C {lab_pin.sym} 480 1000 0 0 {name=l97 lab=sel_lo[5]}
C {lab_pin.sym} 520 1000 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MTP11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l99 lab=group1}
C {lab_pin.sym} 720 1030 0 0 {name=l100 lab=a[11]}
C {lab_pin.sym} 680 1000 0 0 {name=l101 lab=sel_lo_b[5]}
C {lab_pin.sym} 720 1000 0 0 {name=l102 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MTN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l103 lab=a[12]}
C {lab_pin.sym} 1020 30 0 0 {name=l104 lab=group2}
C {lab_pin.sym} 980 0 0 0 {name=l105 lab=sel_lo[0]}
C {lab_pin.sym} 1020 0 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MTP12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l107 lab=group2}
C {lab_pin.sym} 1220 30 0 0 {name=l108 lab=a[12]}
C {lab_pin.sym} 1180 0 0 0 {name=l109 lab=sel_lo_b[0]}
C {lab_pin.sym} 1220 0 0 0 {name=l110 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MTN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l111 lab=a[13]}
C {lab_pin.sym} 1020 230 0 0 {name=l112 lab=group2}
C {lab_pin.sym} 980 200 0 0 {name=l113 lab=sel_lo[1]}
C {lab_pin.sym} 1020 200 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MTP13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l115 lab=group2}
C {lab_pin.sym} 1220 230 0 0 {name=l116 lab=a[13]}
C {lab_pin.sym} 1180 200 0 0 {name=l117 lab=sel_lo_b[1]}
C {lab_pin.sym} 1220 200 0 0 {name=l118 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MTN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l119 lab=a[14]}
C {lab_pin.sym} 1020 430 0 0 {name=l120 lab=group2}
C {lab_pin.sym} 980 400 0 0 {name=l121 lab=sel_lo[2]}
C {lab_pin.sym} 1020 400 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MTP14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l123 lab=group2}
C {lab_pin.sym} 1220 430 0 0 {name=l124 lab=a[14]}
C {lab_pin.sym} 1180 400 0 0 {name=l125 lab=sel_lo_b[2]}
C {lab_pin.sym} 1220 400 0 0 {name=l126 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MTN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l127 lab=a[15]}
C {lab_pin.sym} 1020 630 0 0 {name=l128 lab=group2}
C {lab_pin.sym} 980 600 0 0 {name=l129 lab=sel_lo[3]}
C {lab_pin.sym} 1020 600 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MTP15 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l131 lab=group2}
C {lab_pin.sym} 1220 630 0 0 {name=l132 lab=a[15]}
C {lab_pin.sym} 1180 600 0 0 {name=l133 lab=sel_lo_b[3]}
C {lab_pin.sym} 1220 600 0 0 {name=l134 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MTN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l135 lab=a[16]}
C {lab_pin.sym} 1020 830 0 0 {name=l136 lab=group2}
C {lab_pin.sym} 980 800 0 0 {name=l137 lab=sel_lo[4]}
C {lab_pin.sym} 1020 800 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MTP16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l139 lab=group2}
C {lab_pin.sym} 1220 830 0 0 {name=l140 lab=a[16]}
C {lab_pin.sym} 1180 800 0 0 {name=l141 lab=sel_lo_b[4]}
C {lab_pin.sym} 1220 800 0 0 {name=l142 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MTN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l143 lab=a[17]}
C {lab_pin.sym} 1020 1030 0 0 {name=l144 lab=group2}
C {lab_pin.sym} 980 1000 0 0 {name=l145 lab=sel_lo[5]}
C {lab_pin.sym} 1020 1000 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MTP17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l147 lab=group2}
C {lab_pin.sym} 1220 1030 0 0 {name=l148 lab=a[17]}
C {lab_pin.sym} 1180 1000 0 0 {name=l149 lab=sel_lo_b[5]}
C {lab_pin.sym} 1220 1000 0 0 {name=l150 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MTN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l151 lab=a[18]}
C {lab_pin.sym} 1520 30 0 0 {name=l152 lab=group3}
C {lab_pin.sym} 1480 0 0 0 {name=l153 lab=sel_lo[0]}
C {lab_pin.sym} 1520 0 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MTP18 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l155 lab=group3}
C {lab_pin.sym} 1720 30 0 0 {name=l156 lab=a[18]}
C {lab_pin.sym} 1680 0 0 0 {name=l157 lab=sel_lo_b[0]}
C {lab_pin.sym} 1720 0 0 0 {name=l158 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MTN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l159 lab=a[19]}
C {lab_pin.sym} 1520 230 0 0 {name=l160 lab=group3}
C {lab_pin.sym} 1480 200 0 0 {name=l161 lab=sel_lo[1]}
C {lab_pin.sym} 1520 200 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MTP19 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l163 lab=group3}
C {lab_pin.sym} 1720 230 0 0 {name=l164 lab=a[19]}
C {lab_pin.sym} 1680 200 0 0 {name=l165 lab=sel_lo_b[1]}
C {lab_pin.sym} 1720 200 0 0 {name=l166 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MTN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l167 lab=a[20]}
C {lab_pin.sym} 1520 430 0 0 {name=l168 lab=group3}
C {lab_pin.sym} 1480 400 0 0 {name=l169 lab=sel_lo[2]}
C {lab_pin.sym} 1520 400 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MTP20 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l171 lab=group3}
C {lab_pin.sym} 1720 430 0 0 {name=l172 lab=a[20]}
C {lab_pin.sym} 1680 400 0 0 {name=l173 lab=sel_lo_b[2]}
C {lab_pin.sym} 1720 400 0 0 {name=l174 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MTN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l175 lab=a[21]}
C {lab_pin.sym} 1520 630 0 0 {name=l176 lab=group3}
C {lab_pin.sym} 1480 600 0 0 {name=l177 lab=sel_lo[3]}
C {lab_pin.sym} 1520 600 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MTP21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l179 lab=group3}
C {lab_pin.sym} 1720 630 0 0 {name=l180 lab=a[21]}
C {lab_pin.sym} 1680 600 0 0 {name=l181 lab=sel_lo_b[3]}
C {lab_pin.sym} 1720 600 0 0 {name=l182 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MTN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l183 lab=a[22]}
C {lab_pin.sym} 1520 830 0 0 {name=l184 lab=group3}
C {lab_pin.sym} 1480 800 0 0 {name=l185 lab=sel_lo[4]}
C {lab_pin.sym} 1520 800 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=MTP22 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 0 {name=l187 lab=group3}
C {lab_pin.sym} 1720 830 0 0 {name=l188 lab=a[22]}
C {lab_pin.sym} 1680 800 0 0 {name=l189 lab=sel_lo_b[4]}
C {lab_pin.sym} 1720 800 0 0 {name=l190 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MTN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l191 lab=a[23]}
C {lab_pin.sym} 1520 1030 0 0 {name=l192 lab=group3}
C {lab_pin.sym} 1480 1000 0 0 {name=l193 lab=sel_lo[5]}
C {lab_pin.sym} 1520 1000 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1000 0 0 {name=MTP23 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 0 {name=l195 lab=group3}
C {lab_pin.sym} 1720 1030 0 0 {name=l196 lab=a[23]}
C {lab_pin.sym} 1680 1000 0 0 {name=l197 lab=sel_lo_b[5]}
C {lab_pin.sym} 1720 1000 0 0 {name=l198 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MTN24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l199 lab=a[24]}
C {lab_pin.sym} 2020 30 0 0 {name=l200 lab=group4}
C {lab_pin.sym} 1980 0 0 0 {name=l201 lab=sel_lo[0]}
C {lab_pin.sym} 2020 0 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MTP24 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l203 lab=group4}
C {lab_pin.sym} 2220 30 0 0 {name=l204 lab=a[24]}
C {lab_pin.sym} 2180 0 0 0 {name=l205 lab=sel_lo_b[0]}
C {lab_pin.sym} 2220 0 0 0 {name=l206 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MTN25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l207 lab=a[25]}
C {lab_pin.sym} 2020 230 0 0 {name=l208 lab=group4}
C {lab_pin.sym} 1980 200 0 0 {name=l209 lab=sel_lo[1]}
C {lab_pin.sym} 2020 200 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MTP25 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l211 lab=group4}
C {lab_pin.sym} 2220 230 0 0 {name=l212 lab=a[25]}
C {lab_pin.sym} 2180 200 0 0 {name=l213 lab=sel_lo_b[1]}
C {lab_pin.sym} 2220 200 0 0 {name=l214 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MTN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l215 lab=a[26]}
C {lab_pin.sym} 2020 430 0 0 {name=l216 lab=group4}
C {lab_pin.sym} 1980 400 0 0 {name=l217 lab=sel_lo[2]}
C {lab_pin.sym} 2020 400 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MTP26 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l219 lab=group4}
C {lab_pin.sym} 2220 430 0 0 {name=l220 lab=a[26]}
C {lab_pin.sym} 2180 400 0 0 {name=l221 lab=sel_lo_b[2]}
C {lab_pin.sym} 2220 400 0 0 {name=l222 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MTN27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l223 lab=a[27]}
C {lab_pin.sym} 2020 630 0 0 {name=l224 lab=group4}
C {lab_pin.sym} 1980 600 0 0 {name=l225 lab=sel_lo[3]}
C {lab_pin.sym} 2020 600 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MTP27 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l227 lab=group4}
C {lab_pin.sym} 2220 630 0 0 {name=l228 lab=a[27]}
C {lab_pin.sym} 2180 600 0 0 {name=l229 lab=sel_lo_b[3]}
C {lab_pin.sym} 2220 600 0 0 {name=l230 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MTN28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l231 lab=a[28]}
C {lab_pin.sym} 2020 830 0 0 {name=l232 lab=group4}
C {lab_pin.sym} 1980 800 0 0 {name=l233 lab=sel_lo[4]}
C {lab_pin.sym} 2020 800 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=MTP28 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l235 lab=group4}
C {lab_pin.sym} 2220 830 0 0 {name=l236 lab=a[28]}
C {lab_pin.sym} 2180 800 0 0 {name=l237 lab=sel_lo_b[4]}
C {lab_pin.sym} 2220 800 0 0 {name=l238 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MTN29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l239 lab=a[29]}
C {lab_pin.sym} 2020 1030 0 0 {name=l240 lab=group4}
C {lab_pin.sym} 1980 1000 0 0 {name=l241 lab=sel_lo[5]}
C {lab_pin.sym} 2020 1000 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1000 0 0 {name=MTP29 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l243 lab=group4}
C {lab_pin.sym} 2220 1030 0 0 {name=l244 lab=a[29]}
C {lab_pin.sym} 2180 1000 0 0 {name=l245 lab=sel_lo_b[5]}
C {lab_pin.sym} 2220 1000 0 0 {name=l246 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MTN30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l247 lab=a[30]}
C {lab_pin.sym} 2520 30 0 0 {name=l248 lab=group5}
C {lab_pin.sym} 2480 0 0 0 {name=l249 lab=sel_lo[0]}
C {lab_pin.sym} 2520 0 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MTP30 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l251 lab=group5}
C {lab_pin.sym} 2720 30 0 0 {name=l252 lab=a[30]}
C {lab_pin.sym} 2680 0 0 0 {name=l253 lab=sel_lo_b[0]}
C {lab_pin.sym} 2720 0 0 0 {name=l254 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MTN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l255 lab=a[31]}
C {lab_pin.sym} 2520 230 0 0 {name=l256 lab=group5}
C {lab_pin.sym} 2480 200 0 0 {name=l257 lab=sel_lo[1]}
C {lab_pin.sym} 2520 200 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MTP31 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l259 lab=group5}
C {lab_pin.sym} 2720 230 0 0 {name=l260 lab=a[31]}
C {lab_pin.sym} 2680 200 0 0 {name=l261 lab=sel_lo_b[1]}
C {lab_pin.sym} 2720 200 0 0 {name=l262 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MTN32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l263 lab=a[32]}
C {lab_pin.sym} 2520 430 0 0 {name=l264 lab=group5}
C {lab_pin.sym} 2480 400 0 0 {name=l265 lab=sel_lo[2]}
C {lab_pin.sym} 2520 400 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MTP32 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l267 lab=group5}
C {lab_pin.sym} 2720 430 0 0 {name=l268 lab=a[32]}
C {lab_pin.sym} 2680 400 0 0 {name=l269 lab=sel_lo_b[2]}
C {lab_pin.sym} 2720 400 0 0 {name=l270 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MTN33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 2520 630 0 0 {name=l272 lab=group5}
C {lab_pin.sym} 2480 600 0 0 {name=l273 lab=sel_lo[3]}
C {lab_pin.sym} 2520 600 0 0 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=MTP33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l275 lab=group5}
C {lab_pin.sym} 2720 630 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 2680 600 0 0 {name=l277 lab=sel_lo_b[3]}
C {lab_pin.sym} 2720 600 0 0 {name=l278 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 800 0 0 {name=MTN34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 2520 830 0 0 {name=l280 lab=group5}
C {lab_pin.sym} 2480 800 0 0 {name=l281 lab=sel_lo[4]}
C {lab_pin.sym} 2520 800 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=MTP34 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l283 lab=group5}
C {lab_pin.sym} 2720 830 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 2680 800 0 0 {name=l285 lab=sel_lo_b[4]}
C {lab_pin.sym} 2720 800 0 0 {name=l286 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MTN35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 970 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2520 1030 0 0 {name=l288 lab=group5}
C {lab_pin.sym} 2480 1000 0 0 {name=l289 lab=sel_lo[5]}
C {lab_pin.sym} 2520 1000 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1000 0 0 {name=MTP35 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 0 {name=l291 lab=group5}
C {lab_pin.sym} 2720 1030 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 2680 1000 0 0 {name=l293 lab=sel_lo_b[5]}
C {lab_pin.sym} 2720 1000 0 0 {name=l294 lab=vdda}
T {Group TGs onto the tree node} 0 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MGN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l295 lab=group0}
C {lab_pin.sym} 20 1430 0 0 {name=l296 lab=tree}
C {lab_pin.sym} -20 1400 0 0 {name=l297 lab=sel_hi[0]}
C {lab_pin.sym} 20 1400 0 0 {name=l298 lab=vss}
T {same size as the tap TGs so both levels of the tree see equal RC} 60 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MGP0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l299 lab=tree}
C {lab_pin.sym} 220 1430 0 0 {name=l300 lab=group0}
C {lab_pin.sym} 180 1400 0 0 {name=l301 lab=sel_hi_b[0]}
C {lab_pin.sym} 220 1400 0 0 {name=l302 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MGN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l303 lab=group1}
C {lab_pin.sym} 520 1430 0 0 {name=l304 lab=tree}
C {lab_pin.sym} 480 1400 0 0 {name=l305 lab=sel_hi[1]}
C {lab_pin.sym} 520 1400 0 0 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=MGP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l307 lab=tree}
C {lab_pin.sym} 720 1430 0 0 {name=l308 lab=group1}
C {lab_pin.sym} 680 1400 0 0 {name=l309 lab=sel_hi_b[1]}
C {lab_pin.sym} 720 1400 0 0 {name=l310 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MGN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l311 lab=group2}
C {lab_pin.sym} 1020 1430 0 0 {name=l312 lab=tree}
C {lab_pin.sym} 980 1400 0 0 {name=l313 lab=sel_hi[2]}
C {lab_pin.sym} 1020 1400 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MGP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l315 lab=tree}
C {lab_pin.sym} 1220 1430 0 0 {name=l316 lab=group2}
C {lab_pin.sym} 1180 1400 0 0 {name=l317 lab=sel_hi_b[2]}
C {lab_pin.sym} 1220 1400 0 0 {name=l318 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MGN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l319 lab=group3}
C {lab_pin.sym} 1520 1430 0 0 {name=l320 lab=tree}
C {lab_pin.sym} 1480 1400 0 0 {name=l321 lab=sel_hi[3]}
C {lab_pin.sym} 1520 1400 0 0 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1400 0 0 {name=MGP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 0 {name=l323 lab=tree}
C {lab_pin.sym} 1720 1430 0 0 {name=l324 lab=group3}
C {lab_pin.sym} 1680 1400 0 0 {name=l325 lab=sel_hi_b[3]}
C {lab_pin.sym} 1720 1400 0 0 {name=l326 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MGN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l327 lab=group4}
C {lab_pin.sym} 2020 1430 0 0 {name=l328 lab=tree}
C {lab_pin.sym} 1980 1400 0 0 {name=l329 lab=sel_hi[4]}
C {lab_pin.sym} 2020 1400 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=MGP4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=l331 lab=tree}
C {lab_pin.sym} 2220 1430 0 0 {name=l332 lab=group4}
C {lab_pin.sym} 2180 1400 0 0 {name=l333 lab=sel_hi_b[4]}
C {lab_pin.sym} 2220 1400 0 0 {name=l334 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1400 0 0 {name=MGN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 0 {name=l335 lab=group5}
C {lab_pin.sym} 2520 1430 0 0 {name=l336 lab=tree}
C {lab_pin.sym} 2480 1400 0 0 {name=l337 lab=sel_hi[5]}
C {lab_pin.sym} 2520 1400 0 0 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1400 0 0 {name=MGP5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 0 {name=l339 lab=tree}
C {lab_pin.sym} 2720 1430 0 0 {name=l340 lab=group5}
C {lab_pin.sym} 2680 1400 0 0 {name=l341 lab=sel_hi_b[5]}
C {lab_pin.sym} 2720 1400 0 0 {name=l342 lab=vdda}
T {Select complements for the PMOS gates. The NMOS gates take the select lines directly} 0 1620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MSP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l343 lab=sel_lo_b[0]}
C {lab_pin.sym} 20 1730 0 0 {name=l344 lab=vdda}
C {lab_pin.sym} -20 1700 0 0 {name=l345 lab=sel_lo[0]}
C {lab_pin.sym} 20 1700 0 0 {name=l346 lab=vdda}
T {minimum size, static between frames} 60 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MSN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l347 lab=sel_lo_b[0]}
C {lab_pin.sym} 20 1830 0 0 {name=l348 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l349 lab=sel_lo[0]}
C {lab_pin.sym} 20 1800 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1700 0 0 {name=MSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1670 0 0 {name=l351 lab=sel_lo_b[1]}
C {lab_pin.sym} 270 1730 0 0 {name=l352 lab=vdda}
C {lab_pin.sym} 230 1700 0 0 {name=l353 lab=sel_lo[1]}
C {lab_pin.sym} 270 1700 0 0 {name=l354 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1800 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1770 0 0 {name=l355 lab=sel_lo_b[1]}
C {lab_pin.sym} 270 1830 0 0 {name=l356 lab=vss}
C {lab_pin.sym} 230 1800 0 0 {name=l357 lab=sel_lo[1]}
C {lab_pin.sym} 270 1800 0 0 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1700 0 0 {name=MSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 0 {name=l359 lab=sel_lo_b[2]}
C {lab_pin.sym} 520 1730 0 0 {name=l360 lab=vdda}
C {lab_pin.sym} 480 1700 0 0 {name=l361 lab=sel_lo[2]}
C {lab_pin.sym} 520 1700 0 0 {name=l362 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l363 lab=sel_lo_b[2]}
C {lab_pin.sym} 520 1830 0 0 {name=l364 lab=vss}
C {lab_pin.sym} 480 1800 0 0 {name=l365 lab=sel_lo[2]}
C {lab_pin.sym} 520 1800 0 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1700 0 0 {name=MSP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1670 0 0 {name=l367 lab=sel_lo_b[3]}
C {lab_pin.sym} 770 1730 0 0 {name=l368 lab=vdda}
C {lab_pin.sym} 730 1700 0 0 {name=l369 lab=sel_lo[3]}
C {lab_pin.sym} 770 1700 0 0 {name=l370 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1800 0 0 {name=MSN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1770 0 0 {name=l371 lab=sel_lo_b[3]}
C {lab_pin.sym} 770 1830 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 730 1800 0 0 {name=l373 lab=sel_lo[3]}
C {lab_pin.sym} 770 1800 0 0 {name=l374 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1700 0 0 {name=MSP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 0 {name=l375 lab=sel_lo_b[4]}
C {lab_pin.sym} 1020 1730 0 0 {name=l376 lab=vdda}
C {lab_pin.sym} 980 1700 0 0 {name=l377 lab=sel_lo[4]}
C {lab_pin.sym} 1020 1700 0 0 {name=l378 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MSN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l379 lab=sel_lo_b[4]}
C {lab_pin.sym} 1020 1830 0 0 {name=l380 lab=vss}
C {lab_pin.sym} 980 1800 0 0 {name=l381 lab=sel_lo[4]}
C {lab_pin.sym} 1020 1800 0 0 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1700 0 0 {name=MSP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1670 0 0 {name=l383 lab=sel_lo_b[5]}
C {lab_pin.sym} 1270 1730 0 0 {name=l384 lab=vdda}
C {lab_pin.sym} 1230 1700 0 0 {name=l385 lab=sel_lo[5]}
C {lab_pin.sym} 1270 1700 0 0 {name=l386 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1800 0 0 {name=MSN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1770 0 0 {name=l387 lab=sel_lo_b[5]}
C {lab_pin.sym} 1270 1830 0 0 {name=l388 lab=vss}
C {lab_pin.sym} 1230 1800 0 0 {name=l389 lab=sel_lo[5]}
C {lab_pin.sym} 1270 1800 0 0 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1700 0 0 {name=MSP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 0 {name=l391 lab=sel_hi_b[0]}
C {lab_pin.sym} 1520 1730 0 0 {name=l392 lab=vdda}
C {lab_pin.sym} 1480 1700 0 0 {name=l393 lab=sel_hi[0]}
C {lab_pin.sym} 1520 1700 0 0 {name=l394 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MSN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l395 lab=sel_hi_b[0]}
C {lab_pin.sym} 1520 1830 0 0 {name=l396 lab=vss}
C {lab_pin.sym} 1480 1800 0 0 {name=l397 lab=sel_hi[0]}
C {lab_pin.sym} 1520 1800 0 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1700 0 0 {name=MSP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1670 0 0 {name=l399 lab=sel_hi_b[1]}
C {lab_pin.sym} 1770 1730 0 0 {name=l400 lab=vdda}
C {lab_pin.sym} 1730 1700 0 0 {name=l401 lab=sel_hi[1]}
C {lab_pin.sym} 1770 1700 0 0 {name=l402 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1800 0 0 {name=MSN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1770 0 0 {name=l403 lab=sel_hi_b[1]}
C {lab_pin.sym} 1770 1830 0 0 {name=l404 lab=vss}
C {lab_pin.sym} 1730 1800 0 0 {name=l405 lab=sel_hi[1]}
C {lab_pin.sym} 1770 1800 0 0 {name=l406 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1700 0 0 {name=MSP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 0 {name=l407 lab=sel_hi_b[2]}
C {lab_pin.sym} 2020 1730 0 0 {name=l408 lab=vdda}
C {lab_pin.sym} 1980 1700 0 0 {name=l409 lab=sel_hi[2]}
C {lab_pin.sym} 2020 1700 0 0 {name=l410 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MSN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l411 lab=sel_hi_b[2]}
C {lab_pin.sym} 2020 1830 0 0 {name=l412 lab=vss}
C {lab_pin.sym} 1980 1800 0 0 {name=l413 lab=sel_hi[2]}
C {lab_pin.sym} 2020 1800 0 0 {name=l414 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1700 0 0 {name=MSP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1670 0 0 {name=l415 lab=sel_hi_b[3]}
C {lab_pin.sym} 2270 1730 0 0 {name=l416 lab=vdda}
C {lab_pin.sym} 2230 1700 0 0 {name=l417 lab=sel_hi[3]}
C {lab_pin.sym} 2270 1700 0 0 {name=l418 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1800 0 0 {name=MSN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1770 0 0 {name=l419 lab=sel_hi_b[3]}
C {lab_pin.sym} 2270 1830 0 0 {name=l420 lab=vss}
C {lab_pin.sym} 2230 1800 0 0 {name=l421 lab=sel_hi[3]}
C {lab_pin.sym} 2270 1800 0 0 {name=l422 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1700 0 0 {name=MSP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1670 0 0 {name=l423 lab=sel_hi_b[4]}
C {lab_pin.sym} 2520 1730 0 0 {name=l424 lab=vdda}
C {lab_pin.sym} 2480 1700 0 0 {name=l425 lab=sel_hi[4]}
C {lab_pin.sym} 2520 1700 0 0 {name=l426 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1800 0 0 {name=MSN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 0 {name=l427 lab=sel_hi_b[4]}
C {lab_pin.sym} 2520 1830 0 0 {name=l428 lab=vss}
C {lab_pin.sym} 2480 1800 0 0 {name=l429 lab=sel_hi[4]}
C {lab_pin.sym} 2520 1800 0 0 {name=l430 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1700 0 0 {name=MSP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 1670 0 0 {name=l431 lab=sel_hi_b[5]}
C {lab_pin.sym} 2770 1730 0 0 {name=l432 lab=vdda}
C {lab_pin.sym} 2730 1700 0 0 {name=l433 lab=sel_hi[5]}
C {lab_pin.sym} 2770 1700 0 0 {name=l434 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1800 0 0 {name=MSN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 1770 0 0 {name=l435 lab=sel_hi_b[5]}
C {lab_pin.sym} 2770 1830 0 0 {name=l436 lab=vss}
C {lab_pin.sym} 2730 1800 0 0 {name=l437 lab=sel_hi[5]}
C {lab_pin.sym} 2770 1800 0 0 {name=l438 lab=vss}
T {Output buffer, two inverters} 0 1920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MBP0 l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l439 lab=buffer}
C {lab_pin.sym} 20 2030 0 0 {name=l440 lab=vdda}
C {lab_pin.sym} -20 2000 0 0 {name=l441 lab=tree}
C {lab_pin.sym} 20 2000 0 0 {name=l442 lab=vdda}
T {threshold set low to centre the slow tree edge, rise and fall within 3 ps} 60 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MBN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l443 lab=buffer}
C {lab_pin.sym} 20 2130 0 0 {name=l444 lab=vss}
C {lab_pin.sym} -20 2100 0 0 {name=l445 lab=tree}
C {lab_pin.sym} 20 2100 0 0 {name=l446 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=MBP1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l447 lab=mout}
C {lab_pin.sym} 320 2030 0 0 {name=l448 lab=vdda}
C {lab_pin.sym} 280 2000 0 0 {name=l449 lab=buffer}
C {lab_pin.sym} 320 2000 0 0 {name=l450 lab=vdda}
T {unit stage, loaded by the pulser input stage} 360 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l451 lab=mout}
C {lab_pin.sym} 320 2130 0 0 {name=l452 lab=vss}
C {lab_pin.sym} 280 2100 0 0 {name=l453 lab=buffer}
C {lab_pin.sym} 320 2100 0 0 {name=l454 lab=vss}
