v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state PFD} 60 -320 0 0 0.6 0.6 {}
C {iopin.sym} 60 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 60 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} 60 190 0 0 {name=p3 lab=ref}
C {ipin.sym} 60 1590 0 0 {name=p4 lab=fb}
C {ipin.sym} 880 620 0 0 {name=p5 lab=en}
C {ipin.sym} 900 1170 0 0 {name=p6 lab=hold}
C {opin.sym} 1860 190 0 1 {name=p7 lab=up}
C {opin.sym} 1860 470 0 1 {name=p8 lab=upb}
C {opin.sym} 1860 1590 0 1 {name=p9 lab=dn}
C {opin.sym} 1860 1870 0 1 {name=p10 lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MU1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master pull-down, stacked} 230 208 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=MU2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master hold, stacked} 230 328 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 260 0 0 {name=MU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master reset, fast so qb follows the reset} 370 208 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MU4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset blocks master pull-up} 230 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master loads 1 while clock low} 230 54 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 120 0 0 {name=MU6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master hold} 370 54 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 260 0 0 {name=MU7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master feedback inverter} 510 208 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 120 0 0 {name=MU8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master feedback inverter} 510 54 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MU9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set path, stacked} 750 208 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=MU10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set path, stacked} 750 328 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 260 0 0 {name=MU11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave hold} 890 208 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MU12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave hold, wide for a fast qb rise} 750 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 120 0 0 {name=MU13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave pull-up} 750 54 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 120 0 0 {name=MU14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave pull-up} 890 54 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 260 0 0 {name=MU15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset wins over set} 1190 208 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 260 0 0 {name=MU16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave output} 1050 208 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MU17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked NOR pull-up} 1050 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 120 0 0 {name=MU18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked NOR pull-up} 1050 54 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1660 0 0 {name=MD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master pull-down, stacked} 230 1608 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1780 0 0 {name=MD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master hold, stacked} 230 1728 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1660 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master reset, fast so qb follows the reset} 370 1608 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset blocks master pull-up} 230 1334 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1520 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master loads 1 while clock low} 230 1454 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1520 0 0 {name=MD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master hold} 370 1454 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1660 0 0 {name=MD7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master feedback inverter} 510 1608 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1520 0 0 {name=MD8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master feedback inverter} 510 1454 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1660 0 0 {name=MD9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set path, stacked} 750 1608 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1780 0 0 {name=MD10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set path, stacked} 750 1728 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1660 0 0 {name=MD11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave hold} 890 1608 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MD12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave hold, wide for a fast qb rise} 750 1334 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1520 0 0 {name=MD13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave pull-up} 750 1454 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1520 0 0 {name=MD14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave pull-up} 890 1454 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1660 0 0 {name=MD15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset wins over set} 1190 1608 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1660 0 0 {name=MD16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave output} 1050 1608 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1400 0 0 {name=MD17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked NOR pull-up} 1050 1334 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1520 0 0 {name=MD18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked NOR pull-up} 1050 1454 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 260 0 0 {name=MU19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up delay, small like the pass gate} 1450 208 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 120 0 0 {name=MU20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up delay, small like the pass gate} 1450 54 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives up switch and dump} 1590 208 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 120 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives up switch and dump} 1590 54 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 2 0 {name=MU21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always-on pass gate, one small inverter delay} 1510 348 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 400 0 0 {name=MU22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always-on pass gate, one small inverter delay} 1450 334 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 540 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives up switch and dump} 1750 488 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 400 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives up switch and dump} 1750 334 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1660 0 0 {name=MD19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down delay, small like the pass gate} 1450 1608 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1520 0 0 {name=MD20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {down delay, small like the pass gate} 1450 1454 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1660 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives down switch and dump} 1590 1608 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1520 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives down switch and dump} 1590 1454 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 2 0 {name=MD21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always-on pass gate, one small inverter delay} 1510 1748 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1800 0 0 {name=MD22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always-on pass gate, one small inverter delay} 1450 1734 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1940 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives down switch and dump} 1750 1888 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 1800 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives down switch and dump} 1750 1734 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 840 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {both-high NAND} 1050 788 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 960 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {both-high NAND} 1050 908 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 700 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {both-high NAND} 1050 634 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 700 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {both-high NAND} 1170 634 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1240 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold inverter} 1050 1188 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1100 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold inverter} 1050 1034 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 840 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset NAND3, drives 8 gates} 1450 788 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 960 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset NAND3, drives 8 gates} 1450 908 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1080 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset NAND3, drives 8 gates} 1450 1028 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 700 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset NAND3} 1450 634 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 700 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset NAND3} 1570 634 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 700 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset NAND3} 1690 634 0 0 0.13 0.13 {}
T {Up master latch} 140 -160 0 0 0.4 0.4 {}
T {Up slave latch} 680 -160 0 0 0.4 0.4 {}
T {Up output drivers} 1360 -160 0 0 0.4 0.4 {}
T {Down master latch} 140 1240 0 0 0.4 0.4 {}
T {Down slave latch} 680 1240 0 0 0.4 0.4 {}
T {Down output drivers} 1360 1240 0 0 0.4 0.4 {}
T {Reset} 960 560 0 0 0.4 0.4 {}
N 220 30 220 60 {}
N 220 60 220 90 {}
N 220 60 360 60 {}
N 360 60 360 90 {}
N 220 150 220 190 {}
N 220 190 220 230 {}
N 360 150 360 190 {}
N 360 190 360 230 {}
N 220 190 360 190 {}
N 360 190 460 190 {}
N 220 290 220 320 {}
N 220 320 220 350 {}
N 60 190 100 190 {}
N 100 190 180 190 {}
N 180 120 180 190 {}
N 180 190 180 260 {}
N 100 190 100 -80 {}
N 100 -80 660 -80 {}
N 660 -80 660 190 {}
N 660 190 700 190 {}
N 460 120 460 190 {}
N 460 190 460 260 {}
N 500 150 500 190 {}
N 500 190 500 230 {}
N 500 190 580 190 {}
N 580 190 580 450 {}
N 580 450 270 450 {}
N 270 450 160 450 {}
N 270 450 270 120 {}
N 270 120 320 120 {}
N 160 450 160 380 {}
N 160 380 180 380 {}
N 460 260 460 320 {}
N 460 320 640 320 {}
N 640 320 640 380 {}
N 640 380 700 380 {}
N 740 30 740 60 {}
N 740 60 740 90 {}
N 740 60 880 60 {}
N 880 60 880 90 {}
N 740 150 740 190 {}
N 740 190 740 230 {}
N 880 150 880 190 {}
N 880 190 880 230 {}
N 740 190 880 190 {}
N 880 190 1000 190 {}
N 740 290 740 320 {}
N 740 320 740 350 {}
N 700 120 700 190 {}
N 700 190 700 260 {}
N 840 260 820 260 {}
N 820 260 820 480 {}
N 820 480 980 480 {}
N 980 480 1100 480 {}
N 1100 480 1100 190 {}
N 700 0 680 0 {}
N 680 0 680 -100 {}
N 680 -100 1220 -100 {}
N 1220 -100 1220 190 {}
N 640 380 640 440 {}
N 640 440 800 440 {}
N 800 440 800 120 {}
N 800 120 840 120 {}
N 1040 30 1040 60 {}
N 1040 60 1040 90 {}
N 1040 150 1040 190 {}
N 1040 190 1040 230 {}
N 1040 190 1100 190 {}
N 1100 190 1180 190 {}
N 1180 190 1180 230 {}
N 1180 190 1220 190 {}
N 1220 190 1300 190 {}
N 1000 120 1000 190 {}
N 1000 190 1000 260 {}
N 1300 190 1400 190 {}
N 1400 120 1400 190 {}
N 1400 190 1400 260 {}
N 1440 150 1440 190 {}
N 1440 190 1440 230 {}
N 1440 190 1540 190 {}
N 1540 120 1540 190 {}
N 1540 190 1540 260 {}
N 1580 150 1580 190 {}
N 1580 190 1580 230 {}
N 1580 190 1860 190 {}
N 1300 190 1300 370 {}
N 1300 370 1440 370 {}
N 1440 370 1580 370 {}
N 1440 430 1580 430 {}
N 1580 430 1580 470 {}
N 1580 470 1700 470 {}
N 1700 400 1700 470 {}
N 1700 470 1700 540 {}
N 1740 430 1740 470 {}
N 1740 470 1740 510 {}
N 1740 470 1860 470 {}
N 220 1430 220 1460 {}
N 220 1460 220 1490 {}
N 220 1460 360 1460 {}
N 360 1460 360 1490 {}
N 220 1550 220 1590 {}
N 220 1590 220 1630 {}
N 360 1550 360 1590 {}
N 360 1590 360 1630 {}
N 220 1590 360 1590 {}
N 360 1590 460 1590 {}
N 220 1690 220 1720 {}
N 220 1720 220 1750 {}
N 60 1590 100 1590 {}
N 100 1590 180 1590 {}
N 180 1520 180 1590 {}
N 180 1590 180 1660 {}
N 100 1590 100 1320 {}
N 100 1320 660 1320 {}
N 660 1320 660 1590 {}
N 660 1590 700 1590 {}
N 460 1520 460 1590 {}
N 460 1590 460 1660 {}
N 500 1550 500 1590 {}
N 500 1590 500 1630 {}
N 500 1590 580 1590 {}
N 580 1590 580 1850 {}
N 580 1850 270 1850 {}
N 270 1850 160 1850 {}
N 270 1850 270 1520 {}
N 270 1520 320 1520 {}
N 160 1850 160 1780 {}
N 160 1780 180 1780 {}
N 460 1660 460 1720 {}
N 460 1720 640 1720 {}
N 640 1720 640 1780 {}
N 640 1780 700 1780 {}
N 740 1430 740 1460 {}
N 740 1460 740 1490 {}
N 740 1460 880 1460 {}
N 880 1460 880 1490 {}
N 740 1550 740 1590 {}
N 740 1590 740 1630 {}
N 880 1550 880 1590 {}
N 880 1590 880 1630 {}
N 740 1590 880 1590 {}
N 880 1590 1000 1590 {}
N 740 1690 740 1720 {}
N 740 1720 740 1750 {}
N 700 1520 700 1590 {}
N 700 1590 700 1660 {}
N 840 1660 820 1660 {}
N 820 1660 820 1880 {}
N 820 1880 940 1880 {}
N 940 1880 1100 1880 {}
N 1100 1880 1100 1590 {}
N 700 1400 680 1400 {}
N 680 1400 680 1300 {}
N 680 1300 1220 1300 {}
N 1220 1300 1220 1590 {}
N 640 1780 640 1840 {}
N 640 1840 800 1840 {}
N 800 1840 800 1520 {}
N 800 1520 840 1520 {}
N 1040 1430 1040 1460 {}
N 1040 1460 1040 1490 {}
N 1040 1550 1040 1590 {}
N 1040 1590 1040 1630 {}
N 1040 1590 1100 1590 {}
N 1100 1590 1180 1590 {}
N 1180 1590 1180 1630 {}
N 1180 1590 1220 1590 {}
N 1220 1590 1300 1590 {}
N 1000 1520 1000 1590 {}
N 1000 1590 1000 1660 {}
N 1300 1590 1400 1590 {}
N 1400 1520 1400 1590 {}
N 1400 1590 1400 1660 {}
N 1440 1550 1440 1590 {}
N 1440 1590 1440 1630 {}
N 1440 1590 1540 1590 {}
N 1540 1520 1540 1590 {}
N 1540 1590 1540 1660 {}
N 1580 1550 1580 1590 {}
N 1580 1590 1580 1630 {}
N 1580 1590 1860 1590 {}
N 1300 1590 1300 1770 {}
N 1300 1770 1440 1770 {}
N 1440 1770 1580 1770 {}
N 1440 1830 1580 1830 {}
N 1580 1830 1580 1870 {}
N 1580 1870 1700 1870 {}
N 1700 1800 1700 1870 {}
N 1700 1870 1700 1940 {}
N 1740 1830 1740 1870 {}
N 1740 1870 1740 1910 {}
N 1740 1870 1860 1870 {}
N 1040 730 1040 770 {}
N 1040 770 1040 810 {}
N 1160 730 1160 770 {}
N 1040 770 1160 770 {}
N 1160 770 1400 770 {}
N 1040 870 1040 900 {}
N 1040 900 1040 930 {}
N 1000 700 1000 770 {}
N 1000 770 1000 840 {}
N 1000 770 980 770 {}
N 980 770 980 480 {}
N 940 1880 940 1020 {}
N 940 1020 940 960 {}
N 940 960 1000 960 {}
N 940 1020 1100 1020 {}
N 1100 1020 1100 700 {}
N 1100 700 1120 700 {}
N 1000 1100 1000 1170 {}
N 1000 1170 1000 1240 {}
N 900 1170 1000 1170 {}
N 1040 1130 1040 1170 {}
N 1040 1170 1040 1210 {}
N 1040 1170 1380 1170 {}
N 1380 1170 1380 1080 {}
N 1380 1080 1400 1080 {}
N 1380 1170 1620 1170 {}
N 1620 1170 1620 700 {}
N 1620 700 1640 700 {}
N 1440 730 1440 770 {}
N 1440 770 1440 810 {}
N 1560 730 1560 770 {}
N 1680 730 1680 770 {}
N 1440 770 1560 770 {}
N 1560 770 1680 770 {}
N 1680 770 1780 770 {}
N 1440 870 1440 900 {}
N 1440 900 1440 930 {}
N 1440 990 1440 1020 {}
N 1440 1020 1440 1050 {}
N 1400 700 1400 770 {}
N 1400 770 1400 840 {}
N 880 620 1340 620 {}
N 1340 620 1520 620 {}
N 1520 620 1520 700 {}
N 1340 620 1340 960 {}
N 1340 960 1400 960 {}
N 220 410 220 380 {}
N 360 290 360 260 {}
N 220 -30 220 0 {}
N 500 290 500 260 {}
N 500 90 500 120 {}
N 740 410 740 380 {}
N 880 290 880 260 {}
N 740 -30 740 0 {}
N 1180 290 1180 260 {}
N 1040 290 1040 260 {}
N 1040 -30 1040 0 {}
N 220 1810 220 1780 {}
N 360 1690 360 1660 {}
N 220 1370 220 1400 {}
N 500 1690 500 1660 {}
N 500 1490 500 1520 {}
N 740 1810 740 1780 {}
N 880 1690 880 1660 {}
N 740 1370 740 1400 {}
N 1180 1690 1180 1660 {}
N 1040 1690 1040 1660 {}
N 1040 1370 1040 1400 {}
N 1440 290 1440 260 {}
N 1440 90 1440 120 {}
N 1580 290 1580 260 {}
N 1580 90 1580 120 {}
N 1740 570 1740 540 {}
N 1740 370 1740 400 {}
N 1440 1690 1440 1660 {}
N 1440 1490 1440 1520 {}
N 1580 1690 1580 1660 {}
N 1580 1490 1580 1520 {}
N 1740 1970 1740 1940 {}
N 1740 1770 1740 1800 {}
N 1040 990 1040 960 {}
N 1040 670 1040 700 {}
N 1160 670 1160 700 {}
N 1040 1270 1040 1240 {}
N 1040 1070 1040 1100 {}
N 1440 1110 1440 1080 {}
N 1440 670 1440 700 {}
N 1560 670 1560 700 {}
N 1680 670 1680 700 {}
C {lab_pin.sym} 360 60 0 1 {name=l1 sig_type=std_logic lab=up_mp}
C {lab_pin.sym} 220 320 0 1 {name=l2 sig_type=std_logic lab=up_ma}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=rst}
C {lab_pin.sym} 320 260 0 0 {name=l4 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 190 0 1 {name=l5 sig_type=std_logic lab=up_master_b}
C {lab_pin.sym} 640 320 0 1 {name=l6 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 880 60 0 1 {name=l7 sig_type=std_logic lab=up_sp}
C {lab_pin.sym} 740 320 0 1 {name=l8 sig_type=std_logic lab=up_sa}
C {lab_pin.sym} 1040 60 0 1 {name=l9 sig_type=std_logic lab=up_qn}
C {lab_pin.sym} 1000 190 0 0 {name=l10 sig_type=std_logic lab=qbu}
C {lab_pin.sym} 1000 0 0 0 {name=l11 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1140 260 0 0 {name=l12 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1300 190 0 1 {name=l13 sig_type=std_logic lab=qu}
C {lab_pin.sym} 1400 400 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 360 1460 0 1 {name=l16 sig_type=std_logic lab=dn_mp}
C {lab_pin.sym} 220 1720 0 1 {name=l17 sig_type=std_logic lab=dn_ma}
C {lab_pin.sym} 180 1400 0 0 {name=l18 sig_type=std_logic lab=rst}
C {lab_pin.sym} 320 1660 0 0 {name=l19 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 1590 0 1 {name=l20 sig_type=std_logic lab=dn_master_b}
C {lab_pin.sym} 640 1720 0 1 {name=l21 sig_type=std_logic lab=dn_master}
C {lab_pin.sym} 880 1460 0 1 {name=l22 sig_type=std_logic lab=dn_sp}
C {lab_pin.sym} 740 1720 0 1 {name=l23 sig_type=std_logic lab=dn_sa}
C {lab_pin.sym} 1040 1460 0 1 {name=l24 sig_type=std_logic lab=dn_qn}
C {lab_pin.sym} 1000 1590 0 0 {name=l25 sig_type=std_logic lab=qbd}
C {lab_pin.sym} 1000 1400 0 0 {name=l26 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1140 1660 0 0 {name=l27 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1300 1590 0 1 {name=l28 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1400 1800 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 190 0 0 {name=l31 sig_type=std_logic lab=up_inverted}
C {lab_pin.sym} 1540 1590 0 0 {name=l32 sig_type=std_logic lab=dn_inverted}
C {lab_pin.sym} 1700 470 0 0 {name=l33 sig_type=std_logic lab=up_passed}
C {lab_pin.sym} 1700 1870 0 0 {name=l34 sig_type=std_logic lab=dn_passed}
C {lab_pin.sym} 1040 900 0 1 {name=l35 sig_type=std_logic lab=na}
C {lab_pin.sym} 1380 1170 0 1 {name=l36 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1780 770 0 1 {name=l37 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1440 900 0 1 {name=l38 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1440 1020 0 1 {name=l39 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1400 770 0 0 {name=l40 sig_type=std_logic lab=both}
C {lab_pin.sym} 220 260 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 410 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 290 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -30 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 120 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 360 120 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 90 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 260 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 410 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 290 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -30 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 120 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 120 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 290 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 290 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -30 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 120 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 1660 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1810 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1690 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1370 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 1520 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 360 1520 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 1690 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1490 0 1 {name=l66 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 1660 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1810 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1690 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1370 0 1 {name=l70 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 1520 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 1520 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 1690 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1690 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1370 0 1 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 1520 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1440 290 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 90 0 1 {name=l78 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 290 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 90 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 400 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 400 0 1 {name=l82 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1740 570 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 370 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1440 1690 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1490 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 1690 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1490 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 1800 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1800 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1740 1970 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 1770 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 840 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 990 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 670 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1160 670 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 1270 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1070 0 1 {name=l98 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1440 840 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 960 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1110 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 670 0 1 {name=l102 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 670 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 670 0 1 {name=l104 sig_type=std_logic lab=vdda}
