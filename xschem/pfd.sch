v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state PFD} 0 -60 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 40 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 60 0 0 {name=p4 lab=fb}
C {ipin.sym} -300 80 0 0 {name=p5 lab=en}
C {ipin.sym} -300 100 0 0 {name=p6 lab=hold}
C {opin.sym} -300 120 0 0 {name=p7 lab=up}
C {opin.sym} -300 140 0 0 {name=p8 lab=upb}
C {opin.sym} -300 160 0 0 {name=p9 lab=dn}
C {opin.sym} -300 180 0 0 {name=p10 lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MU1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=up_master}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=up_ma}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {master pull-down, stacked} 40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MU2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=up_ma}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=up_master_b}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vss}
T {master hold, stacked} 300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=up_master}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vss}
T {master reset, fast so qb follows the reset} 560 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MU4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l13 lab=up_mp}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 800 170 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vdda}
T {reset blocks master pull-up} 820 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l17 lab=up_master}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1060 170 0 0 {name=l19 lab=up_mp}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=vdda}
T {master loads 1 while clock low} 1080 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MU6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l21 lab=up_master}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=up_master_b}
C {lab_pin.sym} 1320 170 0 0 {name=l23 lab=up_mp}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vdda}
T {master hold} 1340 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MU7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l25 lab=up_master_b}
C {lab_pin.sym} -20 420 0 0 {name=l26 lab=up_master}
C {lab_pin.sym} 20 450 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l28 lab=vss}
T {master feedback inverter} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 420 0 0 {name=MU8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l29 lab=up_master_b}
C {lab_pin.sym} 240 420 0 0 {name=l30 lab=up_master}
C {lab_pin.sym} 280 390 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 280 420 0 0 {name=l32 lab=vdda}
T {master feedback inverter} 300 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MU9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l33 lab=qbu}
C {lab_pin.sym} -20 640 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 20 670 0 0 {name=l35 lab=up_sa}
C {lab_pin.sym} 20 640 0 0 {name=l36 lab=vss}
T {set path, stacked} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=MU10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 0 {name=l37 lab=up_sa}
C {lab_pin.sym} 240 640 0 0 {name=l38 lab=up_master}
C {lab_pin.sym} 280 670 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 640 0 0 {name=l40 lab=vss}
T {set path, stacked} 300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MU11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l41 lab=qbu}
C {lab_pin.sym} 500 640 0 0 {name=l42 lab=qu}
C {lab_pin.sym} 540 670 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 540 640 0 0 {name=l44 lab=vss}
T {slave hold} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=MU12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l45 lab=up_sp}
C {lab_pin.sym} 760 640 0 0 {name=l46 lab=qu}
C {lab_pin.sym} 800 610 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 800 640 0 0 {name=l48 lab=vdda}
T {slave hold, wide for a fast qb rise} 820 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=MU13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=l49 lab=qbu}
C {lab_pin.sym} 1020 640 0 0 {name=l50 lab=ref}
C {lab_pin.sym} 1060 610 0 0 {name=l51 lab=up_sp}
C {lab_pin.sym} 1060 640 0 0 {name=l52 lab=vdda}
T {slave pull-up} 1080 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 640 0 0 {name=MU14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l53 lab=qbu}
C {lab_pin.sym} 1280 640 0 0 {name=l54 lab=up_master}
C {lab_pin.sym} 1320 610 0 0 {name=l55 lab=up_sp}
C {lab_pin.sym} 1320 640 0 0 {name=l56 lab=vdda}
T {slave pull-up} 1340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MU15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l57 lab=qu}
C {lab_pin.sym} -20 860 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 20 890 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 860 0 0 {name=l60 lab=vss}
T {reset wins over set} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 860 0 0 {name=MU16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l61 lab=qu}
C {lab_pin.sym} 240 860 0 0 {name=l62 lab=qbu}
C {lab_pin.sym} 280 890 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 280 860 0 0 {name=l64 lab=vss}
T {slave output} 300 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 860 0 0 {name=MU17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 890 0 0 {name=l65 lab=up_qn}
C {lab_pin.sym} 500 860 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 540 830 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 540 860 0 0 {name=l68 lab=vdda}
T {stacked NOR pull-up} 560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 860 0 0 {name=MU18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 890 0 0 {name=l69 lab=qu}
C {lab_pin.sym} 760 860 0 0 {name=l70 lab=qbu}
C {lab_pin.sym} 800 830 0 0 {name=l71 lab=up_qn}
C {lab_pin.sym} 800 860 0 0 {name=l72 lab=vdda}
T {stacked NOR pull-up} 820 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l73 lab=dn_master}
C {lab_pin.sym} -20 1080 0 0 {name=l74 lab=fb}
C {lab_pin.sym} 20 1110 0 0 {name=l75 lab=dn_ma}
C {lab_pin.sym} 20 1080 0 0 {name=l76 lab=vss}
T {master pull-down, stacked} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1080 0 0 {name=MD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1050 0 0 {name=l77 lab=dn_ma}
C {lab_pin.sym} 240 1080 0 0 {name=l78 lab=dn_master_b}
C {lab_pin.sym} 280 1110 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 280 1080 0 0 {name=l80 lab=vss}
T {master hold, stacked} 300 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1050 0 0 {name=l81 lab=dn_master}
C {lab_pin.sym} 500 1080 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 540 1110 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 540 1080 0 0 {name=l84 lab=vss}
T {master reset, fast so qb follows the reset} 560 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1080 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1110 0 0 {name=l85 lab=dn_mp}
C {lab_pin.sym} 760 1080 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 800 1050 0 0 {name=l87 lab=vdda}
C {lab_pin.sym} 800 1080 0 0 {name=l88 lab=vdda}
T {reset blocks master pull-up} 820 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1080 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 0 {name=l89 lab=dn_master}
C {lab_pin.sym} 1020 1080 0 0 {name=l90 lab=fb}
C {lab_pin.sym} 1060 1050 0 0 {name=l91 lab=dn_mp}
C {lab_pin.sym} 1060 1080 0 0 {name=l92 lab=vdda}
T {master loads 1 while clock low} 1080 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1080 0 0 {name=MD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1110 0 0 {name=l93 lab=dn_master}
C {lab_pin.sym} 1280 1080 0 0 {name=l94 lab=dn_master_b}
C {lab_pin.sym} 1320 1050 0 0 {name=l95 lab=dn_mp}
C {lab_pin.sym} 1320 1080 0 0 {name=l96 lab=vdda}
T {master hold} 1340 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MD7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l97 lab=dn_master_b}
C {lab_pin.sym} -20 1300 0 0 {name=l98 lab=dn_master}
C {lab_pin.sym} 20 1330 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l100 lab=vss}
T {master feedback inverter} 40 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1300 0 0 {name=MD8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1330 0 0 {name=l101 lab=dn_master_b}
C {lab_pin.sym} 240 1300 0 0 {name=l102 lab=dn_master}
C {lab_pin.sym} 280 1270 0 0 {name=l103 lab=vdda}
C {lab_pin.sym} 280 1300 0 0 {name=l104 lab=vdda}
T {master feedback inverter} 300 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MD9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 0 {name=l105 lab=qbd}
C {lab_pin.sym} -20 1520 0 0 {name=l106 lab=fb}
C {lab_pin.sym} 20 1550 0 0 {name=l107 lab=dn_sa}
C {lab_pin.sym} 20 1520 0 0 {name=l108 lab=vss}
T {set path, stacked} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1520 0 0 {name=MD10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1490 0 0 {name=l109 lab=dn_sa}
C {lab_pin.sym} 240 1520 0 0 {name=l110 lab=dn_master}
C {lab_pin.sym} 280 1550 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 280 1520 0 0 {name=l112 lab=vss}
T {set path, stacked} 300 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1520 0 0 {name=MD11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1490 0 0 {name=l113 lab=qbd}
C {lab_pin.sym} 500 1520 0 0 {name=l114 lab=qd}
C {lab_pin.sym} 540 1550 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 540 1520 0 0 {name=l116 lab=vss}
T {slave hold} 560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1520 0 0 {name=MD12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1550 0 0 {name=l117 lab=dn_sp}
C {lab_pin.sym} 760 1520 0 0 {name=l118 lab=qd}
C {lab_pin.sym} 800 1490 0 0 {name=l119 lab=vdda}
C {lab_pin.sym} 800 1520 0 0 {name=l120 lab=vdda}
T {slave hold, wide for a fast qb rise} 820 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1520 0 0 {name=MD13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1550 0 0 {name=l121 lab=qbd}
C {lab_pin.sym} 1020 1520 0 0 {name=l122 lab=fb}
C {lab_pin.sym} 1060 1490 0 0 {name=l123 lab=dn_sp}
C {lab_pin.sym} 1060 1520 0 0 {name=l124 lab=vdda}
T {slave pull-up} 1080 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1520 0 0 {name=MD14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1550 0 0 {name=l125 lab=qbd}
C {lab_pin.sym} 1280 1520 0 0 {name=l126 lab=dn_master}
C {lab_pin.sym} 1320 1490 0 0 {name=l127 lab=dn_sp}
C {lab_pin.sym} 1320 1520 0 0 {name=l128 lab=vdda}
T {slave pull-up} 1340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=MD15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 0 {name=l129 lab=qd}
C {lab_pin.sym} -20 1740 0 0 {name=l130 lab=rst}
C {lab_pin.sym} 20 1770 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1740 0 0 {name=l132 lab=vss}
T {reset wins over set} 40 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1740 0 0 {name=MD16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1710 0 0 {name=l133 lab=qd}
C {lab_pin.sym} 240 1740 0 0 {name=l134 lab=qbd}
C {lab_pin.sym} 280 1770 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 280 1740 0 0 {name=l136 lab=vss}
T {slave output} 300 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1740 0 0 {name=MD17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l137 lab=dn_qn}
C {lab_pin.sym} 500 1740 0 0 {name=l138 lab=rst}
C {lab_pin.sym} 540 1710 0 0 {name=l139 lab=vdda}
C {lab_pin.sym} 540 1740 0 0 {name=l140 lab=vdda}
T {stacked NOR pull-up} 560 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1740 0 0 {name=MD18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l141 lab=qd}
C {lab_pin.sym} 760 1740 0 0 {name=l142 lab=qbd}
C {lab_pin.sym} 800 1710 0 0 {name=l143 lab=dn_qn}
C {lab_pin.sym} 800 1740 0 0 {name=l144 lab=vdda}
T {stacked NOR pull-up} 820 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=MU19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l225 lab=up_inverted}
C {lab_pin.sym} -20 1960 0 0 {name=l226 lab=qu}
C {lab_pin.sym} 20 1990 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 20 1960 0 0 {name=l228 lab=vss}
T {up delay, small like the pass gate} 40 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1960 0 0 {name=MU20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1990 0 0 {name=l229 lab=up_inverted}
C {lab_pin.sym} 240 1960 0 0 {name=l230 lab=qu}
C {lab_pin.sym} 280 1930 0 0 {name=l231 lab=vdda}
C {lab_pin.sym} 280 1960 0 0 {name=l232 lab=vdda}
T {up delay, small like the pass gate} 300 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1960 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1930 0 0 {name=l233 lab=up}
C {lab_pin.sym} 500 1960 0 0 {name=l234 lab=up_inverted}
C {lab_pin.sym} 540 1990 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 540 1960 0 0 {name=l236 lab=vss}
T {drives up switch and dump} 560 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1960 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1990 0 0 {name=l237 lab=up}
C {lab_pin.sym} 760 1960 0 0 {name=l238 lab=up_inverted}
C {lab_pin.sym} 800 1930 0 0 {name=l239 lab=vdda}
C {lab_pin.sym} 800 1960 0 0 {name=l240 lab=vdda}
T {drives up switch and dump} 820 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1960 0 0 {name=MU21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1930 0 0 {name=l241 lab=up_passed}
C {lab_pin.sym} 1020 1960 0 0 {name=l242 lab=vdda}
C {lab_pin.sym} 1060 1990 0 0 {name=l243 lab=qu}
C {lab_pin.sym} 1060 1960 0 0 {name=l244 lab=vss}
T {always-on pass gate, one small inverter delay} 1080 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1960 0 0 {name=MU22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1990 0 0 {name=l245 lab=up_passed}
C {lab_pin.sym} 1280 1960 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1320 1930 0 0 {name=l247 lab=qu}
C {lab_pin.sym} 1320 1960 0 0 {name=l248 lab=vdda}
T {always-on pass gate, one small inverter delay} 1340 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1960 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1930 0 0 {name=l249 lab=upb}
C {lab_pin.sym} 1540 1960 0 0 {name=l250 lab=up_passed}
C {lab_pin.sym} 1580 1990 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1580 1960 0 0 {name=l252 lab=vss}
T {drives up switch and dump} 1600 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1960 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1990 0 0 {name=l253 lab=upb}
C {lab_pin.sym} 1800 1960 0 0 {name=l254 lab=up_passed}
C {lab_pin.sym} 1840 1930 0 0 {name=l255 lab=vdda}
C {lab_pin.sym} 1840 1960 0 0 {name=l256 lab=vdda}
T {drives up switch and dump} 1860 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=MD19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 0 {name=l257 lab=dn_inverted}
C {lab_pin.sym} -20 2180 0 0 {name=l258 lab=qd}
C {lab_pin.sym} 20 2210 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 20 2180 0 0 {name=l260 lab=vss}
T {down delay, small like the pass gate} 40 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2180 0 0 {name=MD20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2210 0 0 {name=l261 lab=dn_inverted}
C {lab_pin.sym} 240 2180 0 0 {name=l262 lab=qd}
C {lab_pin.sym} 280 2150 0 0 {name=l263 lab=vdda}
C {lab_pin.sym} 280 2180 0 0 {name=l264 lab=vdda}
T {down delay, small like the pass gate} 300 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2180 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2150 0 0 {name=l265 lab=dn}
C {lab_pin.sym} 500 2180 0 0 {name=l266 lab=dn_inverted}
C {lab_pin.sym} 540 2210 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 540 2180 0 0 {name=l268 lab=vss}
T {drives down switch and dump} 560 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2180 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2210 0 0 {name=l269 lab=dn}
C {lab_pin.sym} 760 2180 0 0 {name=l270 lab=dn_inverted}
C {lab_pin.sym} 800 2150 0 0 {name=l271 lab=vdda}
C {lab_pin.sym} 800 2180 0 0 {name=l272 lab=vdda}
T {drives down switch and dump} 820 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2180 0 0 {name=MD21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2150 0 0 {name=l273 lab=dn_passed}
C {lab_pin.sym} 1020 2180 0 0 {name=l274 lab=vdda}
C {lab_pin.sym} 1060 2210 0 0 {name=l275 lab=qd}
C {lab_pin.sym} 1060 2180 0 0 {name=l276 lab=vss}
T {always-on pass gate, one small inverter delay} 1080 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2180 0 0 {name=MD22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2210 0 0 {name=l277 lab=dn_passed}
C {lab_pin.sym} 1280 2180 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 1320 2150 0 0 {name=l279 lab=qd}
C {lab_pin.sym} 1320 2180 0 0 {name=l280 lab=vdda}
T {always-on pass gate, one small inverter delay} 1340 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2180 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2150 0 0 {name=l281 lab=dnb}
C {lab_pin.sym} 1540 2180 0 0 {name=l282 lab=dn_passed}
C {lab_pin.sym} 1580 2210 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1580 2180 0 0 {name=l284 lab=vss}
T {drives down switch and dump} 1600 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2180 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2210 0 0 {name=l285 lab=dnb}
C {lab_pin.sym} 1800 2180 0 0 {name=l286 lab=dn_passed}
C {lab_pin.sym} 1840 2150 0 0 {name=l287 lab=vdda}
C {lab_pin.sym} 1840 2180 0 0 {name=l288 lab=vdda}
T {drives down switch and dump} 1860 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l177 lab=both}
C {lab_pin.sym} -20 2400 0 0 {name=l178 lab=qu}
C {lab_pin.sym} 20 2430 0 0 {name=l179 lab=na}
C {lab_pin.sym} 20 2400 0 0 {name=l180 lab=vss}
T {both-high NAND} 40 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l181 lab=na}
C {lab_pin.sym} 240 2400 0 0 {name=l182 lab=qd}
C {lab_pin.sym} 280 2430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l184 lab=vss}
T {both-high NAND} 300 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2430 0 0 {name=l185 lab=both}
C {lab_pin.sym} 500 2400 0 0 {name=l186 lab=qu}
C {lab_pin.sym} 540 2370 0 0 {name=l187 lab=vdda}
C {lab_pin.sym} 540 2400 0 0 {name=l188 lab=vdda}
T {both-high NAND} 560 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2430 0 0 {name=l189 lab=both}
C {lab_pin.sym} 760 2400 0 0 {name=l190 lab=qd}
C {lab_pin.sym} 800 2370 0 0 {name=l191 lab=vdda}
C {lab_pin.sym} 800 2400 0 0 {name=l192 lab=vdda}
T {both-high NAND} 820 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2620 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 0 {name=l193 lab=holdb}
C {lab_pin.sym} -20 2620 0 0 {name=l194 lab=hold}
C {lab_pin.sym} 20 2650 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 2620 0 0 {name=l196 lab=vss}
T {hold inverter} 40 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2620 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2650 0 0 {name=l197 lab=holdb}
C {lab_pin.sym} 240 2620 0 0 {name=l198 lab=hold}
C {lab_pin.sym} 280 2590 0 0 {name=l199 lab=vdda}
C {lab_pin.sym} 280 2620 0 0 {name=l200 lab=vdda}
T {hold inverter} 300 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2840 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2810 0 0 {name=l201 lab=rst}
C {lab_pin.sym} -20 2840 0 0 {name=l202 lab=both}
C {lab_pin.sym} 20 2870 0 0 {name=l203 lab=r1}
C {lab_pin.sym} 20 2840 0 0 {name=l204 lab=vss}
T {reset NAND3, drives 8 gates} 40 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2840 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2810 0 0 {name=l205 lab=r1}
C {lab_pin.sym} 240 2840 0 0 {name=l206 lab=en}
C {lab_pin.sym} 280 2870 0 0 {name=l207 lab=r2}
C {lab_pin.sym} 280 2840 0 0 {name=l208 lab=vss}
T {reset NAND3, drives 8 gates} 300 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2840 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2810 0 0 {name=l209 lab=r2}
C {lab_pin.sym} 500 2840 0 0 {name=l210 lab=holdb}
C {lab_pin.sym} 540 2870 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 540 2840 0 0 {name=l212 lab=vss}
T {reset NAND3, drives 8 gates} 560 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2840 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2870 0 0 {name=l213 lab=rst}
C {lab_pin.sym} 760 2840 0 0 {name=l214 lab=both}
C {lab_pin.sym} 800 2810 0 0 {name=l215 lab=vdda}
C {lab_pin.sym} 800 2840 0 0 {name=l216 lab=vdda}
T {reset NAND3} 820 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2840 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2870 0 0 {name=l217 lab=rst}
C {lab_pin.sym} 1020 2840 0 0 {name=l218 lab=en}
C {lab_pin.sym} 1060 2810 0 0 {name=l219 lab=vdda}
C {lab_pin.sym} 1060 2840 0 0 {name=l220 lab=vdda}
T {reset NAND3} 1080 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2840 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2870 0 0 {name=l221 lab=rst}
C {lab_pin.sym} 1280 2840 0 0 {name=l222 lab=holdb}
C {lab_pin.sym} 1320 2810 0 0 {name=l223 lab=vdda}
C {lab_pin.sym} 1320 2840 0 0 {name=l224 lab=vdda}
T {reset NAND3} 1340 2760 0 0 0.2 0.2 {}
