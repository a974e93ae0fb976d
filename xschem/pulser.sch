v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 1530 0 0 {name=p3 lab=b0}
C {lab_pin.sym} -140 -190 0 0 {name=l500 lab=close_in}
C {ipin.sym} -140 1840 0 0 {name=p5 lab=arm_open}
C {ipin.sym} -140 1240 0 0 {name=p6 lab=arm_close}
C {ipin.sym} -140 410 0 0 {name=p7 lab=pol}
C {ipin.sym} -140 2150 0 0 {name=p8 lab=force_low}
C {ipin.sym} -140 2340 0 0 {name=p9 lab=en}
C {opin.sym} 440 3050 0 0 {name=p10 lab=pulse}
T {Mirror of the tap path: a ring stage on vbp and vbn, its A buffer, a tap driver, the tree and the mux output inverter} -140 -1300 0 0 0.3 0.3 {}
T {Every tap edge passes once through each stage type in each direction, so the mirror cancels the tap path's rise and fall difference} -140 -1260 0 0 0.2 0.2 {}
C {ipin.sym} -140 -900 0 0 {name=p4 lab=mout}
C {ipin.sym} -140 -1100 0 0 {name=p12 lab=vbp}
C {ipin.sym} -140 -1060 0 0 {name=p13 lab=vbn}
N -140 -900 -60 -900 {lab=mout}
N -60 -900 -20 -900 {lab=mout}
N -20 -950 -20 -900 {lab=mout}
N -20 -900 -20 -850 {lab=mout}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -950 0 0 {name=MMIP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -980 2 0 {name=l501 lab=vdda}
C {lab_pin.sym} 20 -950 2 0 {name=l502 lab=vdda}
T {unit stage, so that the ring stage starts from a sharp edge} -20 -800 0 0 0.2 0.2 {}
N 20 -920 20 -900 {lab=mirror_in}
N 20 -900 20 -880 {lab=mirror_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -850 0 0 {name=MMIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -820 2 0 {name=l503 lab=vss}
C {lab_pin.sym} 20 -850 2 0 {name=l504 lab=vss}
N 20 -900 140 -900 {lab=mirror_in}
C {lab_wire.sym} 80 -900 0 0 {name=l569 lab=mirror_in}
N 140 -900 140 -850 {lab=mirror_in}
N 140 -850 190 -850 {lab=mirror_in}
C {ring_stage.sym} 300 -900 0 0 {name=XMS}
C {lab_pin.sym} 190 -950 0 0 {name=l505 lab=vdda}
C {lab_pin.sym} 190 -930 0 0 {name=l506 lab=vss}
C {lab_pin.sym} 190 -910 0 0 {name=l507 lab=vbp}
C {lab_pin.sym} 190 -890 0 0 {name=l508 lab=vbn}
C {lab_pin.sym} 190 -870 0 0 {name=l509 lab=vdda}
T {the ring's own stage, hold tied off. Its node carries no next stage, because the lighter node halves the stage's own rise and fall difference at ss_cold and ff_hot} 190 -1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 410 -950 2 0 {name=l510 lab=mirror_node}
C {lab_pin.sym} 410 -910 2 0 {name=l511 lab=mirror_b}
N 410 -930 520 -930 {lab=mirror_a}
C {lab_wire.sym} 470 -930 0 0 {name=l570 lab=mirror_a}
N 520 -930 520 -900 {lab=mirror_a}
N 520 -900 580 -900 {lab=mirror_a}
C {capa.sym} 460 -850 0 0 {name=CMA m=1 value=8f}
C {lab_pin.sym} 460 -880 0 0 {name=l522 lab=mirror_a}
C {lab_pin.sym} 460 -820 0 0 {name=l523 lab=vss}
T {tap bus wire, as in the top netlist} 400 -790 0 0 0.2 0.2 {}
T {B tap wire} 380 -1060 0 0 0.2 0.2 {}
C {capa.sym} 420 -990 0 0 {name=CMB m=1 value=4f}
C {lab_pin.sym} 420 -1020 0 0 {name=l524 lab=mirror_b}
C {lab_pin.sym} 420 -960 0 0 {name=l525 lab=vss}
N 580 -950 580 -900 {lab=mirror_a}
N 580 -900 580 -850 {lab=mirror_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -950 0 0 {name=MMDP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -980 2 0 {name=l526 lab=vdda}
C {lab_pin.sym} 620 -950 2 0 {name=l527 lab=vdda}
T {copy of a tap driver} 560 -800 0 0 0.2 0.2 {}
N 620 -920 620 -900 {lab=mirror_drive}
N 620 -900 620 -880 {lab=mirror_drive}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -850 0 0 {name=MMDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -820 2 0 {name=l528 lab=vss}
C {lab_pin.sym} 620 -850 2 0 {name=l529 lab=vss}
N 620 -900 740 -900 {lab=mirror_drive}
C {lab_pin.sym} 740 -900 2 0 {name=l530 lab=mirror_drive}
T {tree copy: the on TG of a tap and of a group, each node with five off TGs} 800 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -900 0 0 {name=MMTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -930 2 0 {name=l531 lab=mirror_drive}
C {lab_pin.sym} 840 -870 2 0 {name=l532 lab=mirror_group}
C {lab_pin.sym} 800 -900 0 0 {name=l533 lab=vdda}
C {lab_pin.sym} 840 -900 2 0 {name=l534 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -900 0 0 {name=MMTP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -930 2 0 {name=l535 lab=mirror_group}
C {lab_pin.sym} 980 -870 2 0 {name=l536 lab=mirror_drive}
C {lab_pin.sym} 940 -900 0 0 {name=l537 lab=vss}
C {lab_pin.sym} 980 -900 2 0 {name=l538 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -760 0 0 {name=MMTNO l=0.13u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -790 2 0 {name=l539 lab=vss}
C {lab_pin.sym} 840 -730 2 0 {name=l540 lab=mirror_group}
C {lab_pin.sym} 800 -760 0 0 {name=l541 lab=vss}
C {lab_pin.sym} 840 -760 2 0 {name=l542 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -760 0 0 {name=MMTPO l=0.13u w=1.0u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -790 2 0 {name=l543 lab=mirror_group}
C {lab_pin.sym} 980 -730 2 0 {name=l544 lab=vss}
C {lab_pin.sym} 940 -760 0 0 {name=l545 lab=vdda}
C {lab_pin.sym} 980 -760 2 0 {name=l546 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -900 0 0 {name=MMGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -930 2 0 {name=l547 lab=mirror_group}
C {lab_pin.sym} 1140 -870 2 0 {name=l548 lab=mirror_tree}
C {lab_pin.sym} 1100 -900 0 0 {name=l549 lab=vdda}
C {lab_pin.sym} 1140 -900 2 0 {name=l550 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -900 0 0 {name=MMGP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -930 2 0 {name=l551 lab=mirror_tree}
C {lab_pin.sym} 1280 -870 2 0 {name=l552 lab=mirror_group}
C {lab_pin.sym} 1240 -900 0 0 {name=l553 lab=vss}
C {lab_pin.sym} 1280 -900 2 0 {name=l554 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -760 0 0 {name=MMGNO l=0.13u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -790 2 0 {name=l555 lab=vss}
C {lab_pin.sym} 1140 -730 2 0 {name=l556 lab=mirror_tree}
C {lab_pin.sym} 1100 -760 0 0 {name=l557 lab=vss}
C {lab_pin.sym} 1140 -760 2 0 {name=l558 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -760 0 0 {name=MMGPO l=0.13u w=1.0u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -790 2 0 {name=l559 lab=mirror_tree}
C {lab_pin.sym} 1280 -730 2 0 {name=l560 lab=vss}
C {lab_pin.sym} 1240 -760 0 0 {name=l561 lab=vdda}
C {lab_pin.sym} 1280 -760 2 0 {name=l562 lab=vdda}
C {lab_pin.sym} 1380 -900 0 0 {name=l563 lab=mirror_tree}
N 1380 -900 1420 -900 {lab=mirror_tree}
N 1420 -950 1420 -900 {lab=mirror_tree}
N 1420 -900 1420 -850 {lab=mirror_tree}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -950 0 0 {name=MMBP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -980 2 0 {name=l564 lab=vdda}
C {lab_pin.sym} 1460 -950 2 0 {name=l565 lab=vdda}
T {copy of the mux output inverter} 1400 -800 0 0 0.2 0.2 {}
N 1460 -920 1460 -900 {lab=close_in}
N 1460 -900 1460 -880 {lab=close_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -850 0 0 {name=MMBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -820 2 0 {name=l566 lab=vss}
C {lab_pin.sym} 1460 -850 2 0 {name=l567 lab=vss}
N 1460 -900 1580 -900 {lab=close_in}
C {lab_pin.sym} 1580 -900 2 0 {name=l568 lab=close_in}
T {Close path: close_in to close_t through two identical stages, close_tb aligned to it} -140 -500 0 0 0.3 0.3 {}
N -140 -190 -60 -190 {lab=close_in}
N -60 -190 -20 -190 {lab=close_in}
N -60 -190 -60 20 {lab=close_in}
N -60 20 540 20 {lab=close_in}
N 540 20 540 -190 {lab=close_in}
N 540 -190 580 -190 {lab=close_in}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MI1P l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 2 0 {name=l11 lab=vdda}
C {lab_pin.sym} 160 -190 2 0 {name=l12 lab=close_n}
C {lab_pin.sym} 20 -240 2 0 {name=l14 lab=vdda}
T {unit stage, same as the mux output buffer} -20 -80 0 0 0.2 0.2 {}
N -20 -240 -20 -190 {lab=close_in}
N -20 -190 -20 -140 {lab=close_in}
N 20 -210 20 -190 {lab=close_n}
N 20 -190 20 -170 {lab=close_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 -140 2 0 {name=l18 lab=vss}
N 20 -190 160 -190 {lab=close_n}
N 160 -190 280 -190 {lab=close_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=MI2P l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 2 0 {name=l19 lab=vdda}
C {lab_pin.sym} 360 -340 0 0 {name=l20 lab=close_t}
C {lab_pin.sym} 320 -240 2 0 {name=l22 lab=vdda}
T {unit stage} 280 -80 0 0 0.2 0.2 {}
N 280 -240 280 -190 {lab=close_n}
N 280 -190 280 -140 {lab=close_n}
N 320 -210 320 -190 {lab=close_t}
N 320 -190 320 -170 {lab=close_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 2 0 {name=l24 lab=vss}
C {lab_pin.sym} 320 -140 2 0 {name=l26 lab=vss}
N 320 -190 360 -190 {lab=close_t}
N 360 -190 360 -340 {lab=close_t}
N 360 -340 1040 -340 {lab=close_t}
N 1040 -340 1460 -340 {lab=close_t}
N 1040 -340 1040 -190 {lab=close_t}
N 1040 -190 1080 -190 {lab=close_t}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=MJP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 2 0 {name=l27 lab=vdda}
C {lab_pin.sym} 660 40 0 0 {name=l28 lab=close_tb}
C {lab_pin.sym} 620 -240 2 0 {name=l30 lab=vdda}
T {J starts one stage ahead of I2 and is made weaker to match. K1 and K2 then flip both nodes together} 580 -410 0 0 0.2 0.2 {}
N 580 -240 580 -190 {lab=close_in}
N 580 -190 580 -140 {lab=close_in}
N 620 -210 620 -190 {lab=close_tb}
N 620 -190 620 -170 {lab=close_tb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -140 0 0 {name=MJN l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -110 2 0 {name=l32 lab=vss}
C {lab_pin.sym} 620 -140 2 0 {name=l34 lab=vss}
N 620 -190 660 -190 {lab=close_tb}
N 660 -190 660 40 {lab=close_tb}
N 660 40 1160 40 {lab=close_tb}
N 1160 40 1340 40 {lab=close_tb}
N 1120 -190 1160 -190 {lab=close_tb}
N 1160 -190 1160 40 {lab=close_tb}
N 1340 40 1340 -190 {lab=close_tb}
N 1340 -190 1380 -190 {lab=close_tb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -240 0 0 {name=MK1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 2 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1120 -240 2 0 {name=l38 lab=vdda}
T {cross-coupled pair sets one crossing for close_t and close_tb} 1100 -80 0 0 0.2 0.2 {}
N 1080 -240 1080 -190 {lab=close_t}
N 1080 -190 1080 -140 {lab=close_t}
N 1120 -210 1120 -190 {lab=close_tb}
N 1120 -190 1120 -170 {lab=close_tb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -140 0 0 {name=MK1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -110 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 1120 -140 2 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=MK2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 2 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1420 -240 2 0 {name=l46 lab=vdda}
N 1380 -240 1380 -190 {lab=close_tb}
N 1380 -190 1380 -140 {lab=close_tb}
N 1420 -210 1420 -190 {lab=close_t}
N 1420 -190 1420 -170 {lab=close_t}
N 1420 -190 1460 -190 {lab=close_t}
N 1460 -190 1460 -340 {lab=close_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -140 0 0 {name=MK2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -110 2 0 {name=l48 lab=vss}
C {lab_pin.sym} 1420 -140 2 0 {name=l50 lab=vss}
T {Polarity select: pol = 0 passes close_tb, pol = 1 passes close_t, so close_x always rises} -140 180 0 0 0.3 0.3 {}
N -140 410 -60 410 {lab=pol}
N -60 410 -20 410 {lab=pol}
N -60 410 -60 280 {lab=pol}
N -60 280 640 280 {lab=pol}
N 640 280 640 360 {lab=pol}
N 640 360 680 360 {lab=pol}
N -60 410 -60 560 {lab=pol}
N -60 560 280 560 {lab=pol}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MIPOLP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 2 0 {name=l51 lab=vdda}
C {lab_pin.sym} 100 660 0 0 {name=l52 lab=pol_b}
C {lab_pin.sym} 20 360 2 0 {name=l54 lab=vdda}
N -20 360 -20 410 {lab=pol}
N -20 410 -20 460 {lab=pol}
N 20 390 20 410 {lab=pol_b}
N 20 410 20 430 {lab=pol_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MIPOLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 2 0 {name=l56 lab=vss}
C {lab_pin.sym} 20 460 2 0 {name=l58 lab=vss}
N 20 410 100 410 {lab=pol_b}
N 100 410 100 360 {lab=pol_b}
N 100 360 280 360 {lab=pol_b}
N 100 410 100 660 {lab=pol_b}
N 100 660 640 660 {lab=pol_b}
N 640 660 640 560 {lab=pol_b}
N 640 560 680 560 {lab=pol_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MTAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 300 0 0 {name=l59 lab=close_tb}
C {lab_pin.sym} 860 460 2 0 {name=l60 lab=close_x}
C {lab_pin.sym} 320 360 2 0 {name=l62 lab=vss}
T {both TGs identical and equally loaded} 260 700 0 0 0.2 0.2 {}
N 320 330 320 300 {lab=close_tb}
N 320 300 240 300 {lab=close_tb}
N 240 300 240 620 {lab=close_tb}
N 240 620 320 620 {lab=close_tb}
N 320 620 320 590 {lab=close_tb}
N 320 390 320 460 {lab=close_x}
N 320 460 320 530 {lab=close_x}
N 320 460 720 460 {lab=close_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 560 0 0 {name=MTAP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 560 2 0 {name=l66 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MTBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 300 2 0 {name=l67 lab=close_t}
C {lab_pin.sym} 720 360 2 0 {name=l70 lab=vss}
N 720 330 720 300 {lab=close_t}
N 720 300 800 300 {lab=close_t}
N 800 300 800 620 {lab=close_t}
N 800 620 720 620 {lab=close_t}
N 720 620 720 590 {lab=close_t}
N 720 390 720 460 {lab=close_x}
N 720 460 720 530 {lab=close_x}
N 720 460 860 460 {lab=close_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 560 0 0 {name=MTBP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 560 2 0 {name=l74 lab=vdda}
T {Close detector: reset_n low for three delay stages after close_x rises while armed} -140 780 0 0 0.3 0.3 {}
N -140 930 -60 930 {lab=close_x}
N -60 930 -20 930 {lab=close_x}
N -60 930 -60 1060 {lab=close_x}
N -60 1060 840 1060 {lab=close_x}
N 840 1060 840 930 {lab=close_x}
N 840 930 880 930 {lab=close_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MDC1P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 2 0 {name=l75 lab=vdda}
C {lab_pin.sym} 160 930 2 0 {name=l76 lab=close_d1}
C {lab_pin.sym} -140 930 0 0 {name=l77 lab=close_x}
C {lab_pin.sym} 20 880 2 0 {name=l78 lab=vdda}
T {0.2 um channel sets a 140 ps pulse at tt} 0 1100 0 0 0.2 0.2 {}
N -20 880 -20 930 {lab=close_x}
N -20 930 -20 980 {lab=close_x}
N 20 910 20 930 {lab=close_d1}
N 20 930 20 950 {lab=close_d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MDC1N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 2 0 {name=l80 lab=vss}
C {lab_pin.sym} 20 980 2 0 {name=l82 lab=vss}
N 20 930 160 930 {lab=close_d1}
N 160 930 280 930 {lab=close_d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=MDC2P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 850 2 0 {name=l83 lab=vdda}
C {lab_pin.sym} 460 930 2 0 {name=l84 lab=close_d2}
C {lab_pin.sym} 320 880 2 0 {name=l86 lab=vdda}
N 280 880 280 930 {lab=close_d1}
N 280 930 280 980 {lab=close_d1}
N 320 910 320 930 {lab=close_d2}
N 320 930 320 950 {lab=close_d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 980 0 0 {name=MDC2N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 2 0 {name=l88 lab=vss}
C {lab_pin.sym} 320 980 2 0 {name=l90 lab=vss}
N 320 930 460 930 {lab=close_d2}
N 460 930 580 930 {lab=close_d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MDC3P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 2 0 {name=l91 lab=vdda}
C {lab_pin.sym} 700 820 2 0 {name=l92 lab=close_d3}
C {lab_pin.sym} 620 880 2 0 {name=l94 lab=vdda}
N 580 880 580 930 {lab=close_d2}
N 580 930 580 980 {lab=close_d2}
N 620 910 620 930 {lab=close_d3}
N 620 930 620 950 {lab=close_d3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 980 0 0 {name=MDC3N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 2 0 {name=l96 lab=vss}
C {lab_pin.sym} 620 980 2 0 {name=l98 lab=vss}
N 620 930 700 930 {lab=close_d3}
N 700 930 700 820 {lab=close_d3}
N 700 820 1010 820 {lab=close_d3}
N 1010 820 1010 880 {lab=close_d3}
N 1010 880 1030 880 {lab=close_d3}
N 700 930 700 1080 {lab=close_d3}
N 700 1080 880 1080 {lab=close_d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=MRCP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 850 2 0 {name=l99 lab=vdda}
C {lab_pin.sym} 1300 930 2 0 {name=l100 lab=reset_n}
C {lab_pin.sym} 920 880 2 0 {name=l102 lab=vdda}
T {edge input sits next to the output} 1180 1000 0 0 0.2 0.2 {}
N 880 880 880 930 {lab=close_x}
N 880 930 880 980 {lab=close_x}
N 920 910 920 930 {lab=reset_n}
N 920 930 920 950 {lab=reset_n}
N 920 930 1070 930 {lab=reset_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 880 0 0 {name=MRCP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 850 2 0 {name=l103 lab=vdda}
C {lab_pin.sym} 1070 880 2 0 {name=l106 lab=vdda}
N 1070 910 1070 930 {lab=reset_n}
N 1070 930 1220 930 {lab=reset_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MRCP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 850 2 0 {name=l107 lab=vdda}
C {lab_pin.sym} 1220 880 2 0 {name=l110 lab=vdda}
N 1220 910 1220 930 {lab=reset_n}
N 1220 930 1300 930 {lab=reset_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 980 0 0 {name=MRCN0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1030 2 0 {name=l112 lab=rc_s1}
C {lab_pin.sym} 920 980 2 0 {name=l114 lab=vss}
N 920 1010 920 1030 {lab=rc_s1}
N 920 1030 920 1050 {lab=rc_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1080 0 0 {name=MRCN1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1130 2 0 {name=l116 lab=rc_s2}
C {lab_pin.sym} 920 1080 2 0 {name=l118 lab=vss}
N 920 1110 920 1130 {lab=rc_s2}
N 920 1130 920 1150 {lab=rc_s2}
N -140 1240 860 1240 {lab=arm_close}
N 860 1240 860 1180 {lab=arm_close}
N 860 1180 880 1180 {lab=arm_close}
N 860 1240 1160 1240 {lab=arm_close}
N 1160 1240 1160 880 {lab=arm_close}
N 1160 880 1180 880 {lab=arm_close}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1180 0 0 {name=MRCN2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1210 2 0 {name=l120 lab=vss}
C {lab_pin.sym} 920 1180 2 0 {name=l122 lab=vss}
T {Open detector, same shape as the close detector} -140 1400 0 0 0.3 0.3 {}
N -220 1530 -60 1530 {lab=b0_buffered}
N -60 1530 -20 1530 {lab=b0_buffered}
N -60 1530 -60 1660 {lab=b0_buffered}
N -60 1660 840 1660 {lab=b0_buffered}
N 840 1660 840 1530 {lab=b0_buffered}
N 840 1530 880 1530 {lab=b0_buffered}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=MDO1P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 2 0 {name=l123 lab=vdda}
C {lab_pin.sym} 160 1530 2 0 {name=l124 lab=open_d1}
C {lab_pin.sym} 20 1480 2 0 {name=l126 lab=vdda}
N -20 1480 -20 1530 {lab=b0_buffered}
N -20 1530 -20 1580 {lab=b0_buffered}
N 20 1510 20 1530 {lab=open_d1}
N 20 1530 20 1550 {lab=open_d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1580 0 0 {name=MDO1N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1610 2 0 {name=l128 lab=vss}
C {lab_pin.sym} 20 1580 2 0 {name=l130 lab=vss}
N 20 1530 160 1530 {lab=open_d1}
N 160 1530 280 1530 {lab=open_d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1480 0 0 {name=MDO2P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1450 2 0 {name=l131 lab=vdda}
C {lab_pin.sym} 460 1530 2 0 {name=l132 lab=open_d2}
C {lab_pin.sym} 320 1480 2 0 {name=l134 lab=vdda}
N 280 1480 280 1530 {lab=open_d1}
N 280 1530 280 1580 {lab=open_d1}
N 320 1510 320 1530 {lab=open_d2}
N 320 1530 320 1550 {lab=open_d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1580 0 0 {name=MDO2N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1610 2 0 {name=l136 lab=vss}
C {lab_pin.sym} 320 1580 2 0 {name=l138 lab=vss}
N 320 1530 460 1530 {lab=open_d2}
N 460 1530 580 1530 {lab=open_d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1480 0 0 {name=MDO3P l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1450 2 0 {name=l139 lab=vdda}
C {lab_pin.sym} 700 1420 2 0 {name=l140 lab=open_d3}
C {lab_pin.sym} 620 1480 2 0 {name=l142 lab=vdda}
N 580 1480 580 1530 {lab=open_d2}
N 580 1530 580 1580 {lab=open_d2}
N 620 1510 620 1530 {lab=open_d3}
N 620 1530 620 1550 {lab=open_d3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1580 0 0 {name=MDO3N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1610 2 0 {name=l144 lab=vss}
C {lab_pin.sym} 620 1580 2 0 {name=l146 lab=vss}
N 620 1530 700 1530 {lab=open_d3}
N 700 1530 700 1420 {lab=open_d3}
N 700 1420 1010 1420 {lab=open_d3}
N 1010 1420 1010 1480 {lab=open_d3}
N 1010 1480 1030 1480 {lab=open_d3}
N 700 1530 700 1680 {lab=open_d3}
N 700 1680 880 1680 {lab=open_d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1480 0 0 {name=MSOP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1450 2 0 {name=l147 lab=vdda}
C {lab_pin.sym} 1300 1530 2 0 {name=l148 lab=set_n}
C {lab_pin.sym} 920 1480 2 0 {name=l150 lab=vdda}
T {same NAND as the close detector} 1180 1600 0 0 0.2 0.2 {}
N 880 1480 880 1530 {lab=b0_buffered}
N 880 1530 880 1580 {lab=b0_buffered}
N 920 1510 920 1530 {lab=set_n}
N 920 1530 920 1550 {lab=set_n}
N 920 1530 1070 1530 {lab=set_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1480 0 0 {name=MSOP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 1450 2 0 {name=l151 lab=vdda}
C {lab_pin.sym} 1070 1480 2 0 {name=l154 lab=vdda}
N 1070 1510 1070 1530 {lab=set_n}
N 1070 1530 1220 1530 {lab=set_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1480 0 0 {name=MSOP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1450 2 0 {name=l155 lab=vdda}
C {lab_pin.sym} 1220 1480 2 0 {name=l158 lab=vdda}
N 1220 1510 1220 1530 {lab=set_n}
N 1220 1530 1300 1530 {lab=set_n}
N 1300 1530 1380 1530 {lab=set_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1580 0 0 {name=MSON0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1630 2 0 {name=l160 lab=so_s1}
C {lab_pin.sym} 920 1580 2 0 {name=l162 lab=vss}
N 920 1610 920 1630 {lab=so_s1}
N 920 1630 920 1650 {lab=so_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1680 0 0 {name=MSON1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1730 2 0 {name=l164 lab=so_s2}
C {lab_pin.sym} 920 1680 2 0 {name=l166 lab=vss}
N 920 1710 920 1730 {lab=so_s2}
N 920 1730 920 1750 {lab=so_s2}
N -140 1840 860 1840 {lab=arm_open}
N 860 1840 860 1780 {lab=arm_open}
N 860 1780 880 1780 {lab=arm_open}
N 860 1840 1160 1840 {lab=arm_open}
N 1160 1840 1160 1480 {lab=arm_open}
N 1160 1480 1180 1480 {lab=arm_open}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1780 0 0 {name=MSON2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1810 2 0 {name=l168 lab=vss}
C {lab_pin.sym} 920 1780 2 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1480 0 0 {name=MSIP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1450 2 0 {name=l171 lab=vdda}
C {lab_pin.sym} 1540 1530 2 0 {name=l172 lab=set}
C {lab_pin.sym} 1420 1480 2 0 {name=l174 lab=vdda}
T {unit stage} 1380 1660 0 0 0.2 0.2 {}
N 1380 1480 1380 1530 {lab=set_n}
N 1380 1530 1380 1580 {lab=set_n}
N 1420 1510 1420 1530 {lab=set}
N 1420 1530 1420 1550 {lab=set}
N 1420 1530 1540 1530 {lab=set}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1580 0 0 {name=MSIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1610 2 0 {name=l176 lab=vss}
C {lab_pin.sym} 1420 1580 2 0 {name=l178 lab=vss}
T {Reset merge: close pulse, force_low or en low} -140 1950 0 0 0.3 0.3 {}
N -140 2150 -20 2150 {lab=force_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MFIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 2 0 {name=l179 lab=vdda}
C {lab_pin.sym} 100 2300 0 0 {name=l180 lab=force_n}
C {lab_pin.sym} 20 2100 2 0 {name=l182 lab=vdda}
T {static input, minimum size} -240 2200 0 0 0.2 0.2 {}
N -20 2100 -20 2150 {lab=force_low}
N -20 2150 -20 2200 {lab=force_low}
N 20 2130 20 2150 {lab=force_n}
N 20 2150 20 2170 {lab=force_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MFIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2230 2 0 {name=l184 lab=vss}
C {lab_pin.sym} 20 2200 2 0 {name=l186 lab=vss}
N 20 2150 100 2150 {lab=force_n}
N 100 2150 100 2300 {lab=force_n}
N 100 2300 480 2300 {lab=force_n}
N 480 2300 480 2200 {lab=force_n}
N 480 2200 480 2100 {lab=force_n}
N 240 2150 280 2150 {lab=reset_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MRMP0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2070 2 0 {name=l187 lab=vdda}
C {lab_pin.sym} 800 2150 2 0 {name=l188 lab=rst}
C {lab_pin.sym} 240 2150 0 0 {name=l189 lab=reset_n}
C {lab_pin.sym} 320 2100 2 0 {name=l190 lab=vdda}
T {wide PMOS keeps the rst pulse full swing at ss_cold. en acts here without any clock} 240 2010 0 0 0.2 0.2 {}
N 280 2100 280 2150 {lab=reset_n}
N 280 2150 280 2200 {lab=reset_n}
N 320 2130 320 2150 {lab=rst}
N 320 2150 320 2170 {lab=rst}
N 320 2150 520 2150 {lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=MRMP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2070 2 0 {name=l191 lab=vdda}
C {lab_pin.sym} 520 2100 2 0 {name=l194 lab=vdda}
N 520 2130 520 2150 {lab=rst}
N 520 2150 720 2150 {lab=rst}
N -140 2340 680 2340 {lab=en}
N 680 2340 680 2200 {lab=en}
N 680 2200 680 2100 {lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=MRMP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2070 2 0 {name=l195 lab=vdda}
C {lab_pin.sym} 720 2100 2 0 {name=l198 lab=vdda}
N 720 2130 720 2150 {lab=rst}
N 720 2150 800 2150 {lab=rst}
N 800 2150 880 2150 {lab=rst}
N 320 2230 320 2260 {lab=rm_s1}
N 320 2260 440 2260 {lab=rm_s1}
N 440 2260 440 2170 {lab=rm_s1}
N 440 2170 520 2170 {lab=rm_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MRMN0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2260 0 0 {name=l200 lab=rm_s1}
C {lab_pin.sym} 320 2200 2 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=MRMN1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2230 0 0 {name=l204 lab=rm_s2}
C {lab_pin.sym} 480 2200 0 0 {name=l205 lab=force_n}
C {lab_pin.sym} 520 2200 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=MRMN2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2170 0 0 {name=l207 lab=rm_s2}
C {lab_pin.sym} 720 2230 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 680 2200 0 0 {name=l209 lab=en}
C {lab_pin.sym} 720 2200 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=MRIP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2070 2 0 {name=l211 lab=vdda}
C {lab_pin.sym} 1040 2150 2 0 {name=l212 lab=rst_b}
C {lab_pin.sym} 920 2100 2 0 {name=l214 lab=vdda}
T {drives the qb forcing device} 940 2030 0 0 0.2 0.2 {}
N 880 2100 880 2150 {lab=rst}
N 880 2150 880 2200 {lab=rst}
N 920 2130 920 2150 {lab=rst_b}
N 920 2150 920 2170 {lab=rst_b}
N 920 2150 1040 2150 {lab=rst_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2230 2 0 {name=l216 lab=vss}
C {lab_pin.sym} 920 2200 2 0 {name=l218 lab=vss}
T {Reset-dominant latch: q = NOR(rst, qb), qb = NOT(q + set AND rst_b)} -140 2360 0 0 0.3 0.3 {}
T {MQF and MBF act on both nodes at once, so a short pulse switches the latch without waiting for the loop} -140 2400 0 0 0.2 0.2 {}
N -120 2500 -60 2500 {lab=rst}
N -60 2500 -20 2500 {lab=rst}
N -60 2500 -60 2700 {lab=rst}
N -60 2700 -20 2700 {lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MQP0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2470 2 0 {name=l219 lab=vdda}
C {lab_pin.sym} 220 2550 2 0 {name=l220 lab=q_s}
C {lab_pin.sym} -120 2500 0 0 {name=l221 lab=rst}
C {lab_pin.sym} 20 2500 2 0 {name=l222 lab=vdda}
T {series pair sized for a fast q rise} 80 2480 0 0 0.2 0.2 {}
N 20 2530 20 2550 {lab=q_s}
N 20 2550 20 2570 {lab=q_s}
N 20 2550 220 2550 {lab=q_s}
N 220 2550 220 2570 {lab=q_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MQP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2650 2 0 {name=l224 lab=q}
C {lab_pin.sym} 20 2600 2 0 {name=l226 lab=vdda}
N -100 2600 -20 2600 {lab=qb}
N -100 2600 -100 2780 {lab=qb}
N -100 2780 140 2780 {lab=qb}
N 140 2780 140 2700 {lab=qb}
N 140 2700 180 2700 {lab=qb}
N 20 2630 20 2650 {lab=q}
N 20 2650 20 2670 {lab=q}
N 20 2650 220 2650 {lab=q}
N 220 2630 220 2650 {lab=q}
N 220 2650 220 2670 {lab=q}
N 220 2650 320 2650 {lab=q}
N 320 2650 400 2650 {lab=q}
N 400 2650 400 2600 {lab=q}
N 400 2600 580 2600 {lab=q}
N 400 2650 400 2860 {lab=q}
N 400 2860 860 2860 {lab=q}
N 860 2860 860 2700 {lab=q}
N 860 2700 880 2700 {lab=q}
N 140 2600 180 2600 {lab=set_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MQF l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2600 0 0 {name=l229 lab=set_n}
C {lab_pin.sym} 220 2600 2 0 {name=l230 lab=vdda}
T {set_n lifts q directly through the rst device} 280 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MQN0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2730 2 0 {name=l232 lab=vss}
C {lab_pin.sym} 20 2700 2 0 {name=l234 lab=vss}
T {fast q fall sets the close delay} -60 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=MQN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2730 2 0 {name=l236 lab=vss}
C {lab_pin.sym} 220 2700 2 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2500 0 0 {name=MBP0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2470 2 0 {name=l239 lab=vdda}
C {lab_pin.sym} 620 2550 2 0 {name=l240 lab=qb_s}
C {lab_pin.sym} 440 2500 0 0 {name=l241 lab=set}
C {lab_pin.sym} 520 2500 2 0 {name=l242 lab=vdda}
N 440 2500 480 2500 {lab=set}
N 440 2500 440 2700 {lab=set}
N 440 2700 580 2700 {lab=set}
T {qb gate, set blocked by rst_b} 500 2425 0 0 0.2 0.2 {}
N 520 2530 520 2550 {lab=qb_s}
N 520 2550 620 2550 {lab=qb_s}
N 620 2550 720 2550 {lab=qb_s}
N 720 2530 720 2550 {lab=qb_s}
N 620 2550 620 2570 {lab=qb_s}
N 680 2500 660 2500 {lab=rst_b}
N 660 2500 660 2460 {lab=rst_b}
N 660 2460 840 2460 {lab=rst_b}
N 840 2460 840 2600 {lab=rst_b}
N 840 2600 880 2600 {lab=rst_b}
N 840 2600 840 2880 {lab=rst_b}
N 840 2880 540 2880 {lab=rst_b}
N 540 2880 540 2800 {lab=rst_b}
N 540 2800 580 2800 {lab=rst_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2500 0 0 {name=MBP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2470 2 0 {name=l243 lab=vdda}
C {lab_pin.sym} 660 2460 0 0 {name=l245 lab=rst_b}
C {lab_pin.sym} 720 2500 2 0 {name=l246 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MBP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2650 2 0 {name=l248 lab=qb}
C {lab_pin.sym} 620 2600 2 0 {name=l250 lab=vdda}
N 620 2630 620 2650 {lab=qb}
N 620 2650 620 2670 {lab=qb}
N 620 2650 920 2650 {lab=qb}
N 920 2630 920 2650 {lab=qb}
N 920 2650 920 2670 {lab=qb}
N 920 2650 1000 2650 {lab=qb}
N 1000 2650 1000 2900 {lab=qb}
N 1000 2900 -100 2900 {lab=qb}
N -100 2780 -100 2900 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=MBF l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2570 2 0 {name=l251 lab=vdda}
C {lab_pin.sym} 920 2600 2 0 {name=l254 lab=vdda}
T {redundant in logic, speeds the reset} 1040 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=MBN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2750 2 0 {name=l256 lab=qb_m}
C {lab_pin.sym} 620 2700 2 0 {name=l258 lab=vss}
N 620 2730 620 2750 {lab=qb_m}
N 620 2750 620 2770 {lab=qb_m}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2800 0 0 {name=MBN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2830 2 0 {name=l260 lab=vss}
C {lab_pin.sym} 620 2800 2 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2700 0 0 {name=MBN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2730 2 0 {name=l264 lab=vss}
C {lab_pin.sym} 920 2700 2 0 {name=l266 lab=vss}
T {holds qb low once q is high} 1040 2720 0 0 0.2 0.2 {}
T {Driver for the gm-cell switch gate, about 20 fF} -140 2940 0 0 0.3 0.3 {}
N -140 3050 -20 3050 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MD1P l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 2 0 {name=l267 lab=vdda}
C {lab_pin.sym} 160 3050 2 0 {name=l268 lab=drive_n}
C {lab_pin.sym} -140 3050 0 0 {name=l269 lab=q}
C {lab_pin.sym} 20 3000 2 0 {name=l270 lab=vdda}
T {fanout of about 4 into D2} -20 3160 0 0 0.2 0.2 {}
N -20 3000 -20 3050 {lab=q}
N -20 3050 -20 3100 {lab=q}
N 20 3030 20 3050 {lab=drive_n}
N 20 3050 20 3070 {lab=drive_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3100 0 0 {name=MD1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3130 2 0 {name=l272 lab=vss}
C {lab_pin.sym} 20 3100 2 0 {name=l274 lab=vss}
N 20 3050 160 3050 {lab=drive_n}
N 160 3050 280 3050 {lab=drive_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=MD2P l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2970 2 0 {name=l275 lab=vdda}
C {lab_pin.sym} 320 3000 2 0 {name=l278 lab=vdda}
T {10 to 90 % edges near 55 ps into 20 fF at tt} 280 3160 0 0 0.2 0.2 {}
N 280 3000 280 3050 {lab=drive_n}
N 280 3050 280 3100 {lab=drive_n}
N 320 3030 320 3050 {lab=pulse}
N 320 3050 320 3070 {lab=pulse}
N 320 3050 440 3050 {lab=pulse}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3100 0 0 {name=MD2N l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3130 2 0 {name=l280 lab=vss}
C {lab_pin.sym} 320 3100 2 0 {name=l282 lab=vss}
T {b0 buffer: the opening detector loads b0 the same at every edge, armed or not} -740 1360 0 0 0.3 0.3 {}
N -700 1530 -620 1530 {lab=b0}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1480 0 0 {name=MB0P1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 1450 2 0 {name=l283 lab=vdda}
C {lab_pin.sym} -460 1530 2 0 {name=l284 lab=b0_inverted}
C {lab_pin.sym} -580 1480 2 0 {name=l286 lab=vdda}
T {small, so that b0 sees one light gate} -640 1640 0 0 0.2 0.2 {}
N -620 1480 -620 1530 {lab=b0}
N -620 1530 -620 1580 {lab=b0}
N -580 1510 -580 1530 {lab=b0_inverted}
N -580 1530 -580 1550 {lab=b0_inverted}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1580 0 0 {name=MB0N1 l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 1610 2 0 {name=l288 lab=vss}
C {lab_pin.sym} -580 1580 2 0 {name=l290 lab=vss}
N -580 1530 -460 1530 {lab=b0_inverted}
N -460 1530 -380 1530 {lab=b0_inverted}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 1480 0 0 {name=MB0P2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 1450 2 0 {name=l291 lab=vdda}
C {lab_pin.sym} -220 1530 2 0 {name=l292 lab=b0_buffered}
C {lab_pin.sym} -340 1480 2 0 {name=l294 lab=vdda}
T {drives the open detector's first stage and the set NAND} -380 1690 0 0 0.2 0.2 {}
N -380 1480 -380 1530 {lab=b0_inverted}
N -380 1530 -380 1580 {lab=b0_inverted}
N -340 1510 -340 1530 {lab=b0_buffered}
N -340 1530 -340 1550 {lab=b0_buffered}
N -340 1530 -220 1530 {lab=b0_buffered}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 1580 0 0 {name=MB0N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 1610 2 0 {name=l296 lab=vss}
C {lab_pin.sym} -340 1580 2 0 {name=l298 lab=vss}
T {logic clock driver: the lap controller's clock tree hangs here, not on b0} -740 1760 0 0 0.3 0.3 {}
C {lab_pin.sym} -700 1930 0 0 {name=l399 lab=b0}
N -700 1930 -620 1930 {lab=b0}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1880 0 0 {name=MCKP1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 1850 2 0 {name=l400 lab=vdda}
C {lab_pin.sym} -460 1930 2 0 {name=l401 lab=clk_inverted}
C {lab_pin.sym} -580 1880 2 0 {name=l402 lab=vdda}
T {as small as the open path's first gate} -640 2040 0 0 0.2 0.2 {}
N -620 1880 -620 1930 {lab=b0}
N -620 1930 -620 1980 {lab=b0}
N -580 1910 -580 1930 {lab=clk_inverted}
N -580 1930 -580 1950 {lab=clk_inverted}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1980 0 0 {name=MCKN1 l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 2010 2 0 {name=l403 lab=vss}
C {lab_pin.sym} -580 1980 2 0 {name=l404 lab=vss}
N -580 1930 -460 1930 {lab=clk_inverted}
N -460 1930 -380 1930 {lab=clk_inverted}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 1880 0 0 {name=MCKP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 1850 2 0 {name=l405 lab=vdda}
C {opin.sym} -220 1930 0 0 {name=p11 lab=clk}
C {lab_pin.sym} -340 1880 2 0 {name=l407 lab=vdda}
T {drives the routed clock root and its wire, about 20 fF} -380 2090 0 0 0.2 0.2 {}
N -380 1880 -380 1930 {lab=clk_inverted}
N -380 1930 -380 1980 {lab=clk_inverted}
N -340 1910 -340 1930 {lab=clk}
N -340 1930 -340 1950 {lab=clk}
N -340 1930 -220 1930 {lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 1980 0 0 {name=MCKN2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 2010 2 0 {name=l408 lab=vss}
C {lab_pin.sym} -340 1980 2 0 {name=l409 lab=vss}
