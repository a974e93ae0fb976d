v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump, 2 x (itrack + 2.5 uA) steered into vctrl or dump} -100 -460 0 0 0.6 0.6 {}
C {iopin.sym} -100 -160 0 0 {name=p1 lab=vdda}
C {iopin.sym} -100 760 0 0 {name=p2 lab=vss}
C {ipin.sym} 2300 140 0 0 {name=p3 lab=up}
C {ipin.sym} 2300 170 0 0 {name=p4 lab=upb}
C {ipin.sym} 2300 470 0 0 {name=p5 lab=dn}
C {ipin.sym} 2300 500 0 0 {name=p6 lab=dnb}
C {ipin.sym} 0 300 0 0 {name=p7 lab=en}
C {iopin.sym} 3000 320 0 0 {name=p8 lab=vctrl}
C {iopin.sym} 1340 260 0 0 {name=p9 lab=imin}
C {iopin.sym} 1480 260 0 0 {name=p10 lab=ils}
C {iopin.sym} 1600 300 0 1 {name=p11 lab=itrack}
C {lab_pin.sym} 2380 900 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2380 1500 0 0 {name=l2 sig_type=std_logic lab=vss}
T {Enable inverter} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 130 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter} 130 548 0 0 0.13 0.13 {}
C {lab_pin.sym} 120 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 600 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 300 0 1 {name=l5 sig_type=std_logic lab=enb}
T {Vgs/R reference, 2.5 uA, with start-up} 300 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns off PMOS mirrors} 330 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 1 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 uA diode, wide for low Vsg} 430 -52 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 uA into the Vgs device} 590 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, low Vgs for headroom} 390 348 0 0 0.13 0.13 {}
C {sg13g2_pr/rppd.sym} 380 560 0 0 {name=R1 w=0.5u l=310u model=rppd body=vss spiceprefix=X b=0 m=1}
T {157.6 kOhm sets 2.5 uA with vr} 410 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 1 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Vgs device, vr near 0.4 V at 2.5 uA} 630 534 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds n1 low while disabled} 530 548 0 0 0.13 0.13 {}
C {lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 600 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 600 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 140 0 1 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 480 0 0 {name=l15 sig_type=std_logic lab=vr}
C {lab_pin.sym} 580 200 0 1 {name=l16 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {senses the reference current} 790 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 600 0 0 {name=M10 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-down, under 1 uA} 790 548 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 1 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parks start-up off while disabled} 930 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 1 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start-up kick into n1} 690 -52 0 0 0.13 0.13 {}
C {lab_pin.sym} 780 0 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 640 0 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 600 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 0 {name=l21 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 0 0 1 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 780 300 0 1 {name=l23 sig_type=std_logic lab=sense}
T {Sinks for imin and ils, 5 uA each} 1080 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 uA into the NMOS diode} 1150 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 500 0 0 {name=M14 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {self-cascode top, wide so the bottom sits near 0.1 V} 1150 448 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=M15 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.5 uA diode, long for matching} 1150 534 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 350 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns off NMOS mirrors} 1270 298 0 0 0.13 0.13 {}
C {lab_pin.sym} 1140 0 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1140 550 0 1 {name=l25 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 1140 300 0 1 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 350 0 0 {name=l27 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1140 500 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 600 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 350 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 500 0 0 {name=M17 l=0.5u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {self-cascode top} 1350 434 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 600 0 0 {name=M18 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {5 uA minimum current of the bias} 1350 548 0 0 0.13 0.13 {}
C {lab_pin.sym} 1340 550 0 1 {name=l31 sig_type=std_logic lab=imm}
C {lab_pin.sym} 1340 500 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 600 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 500 0 0 {name=M19 l=0.5u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {self-cascode top} 1490 434 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=M20 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {5 uA level shift of the bias} 1490 548 0 0 0.13 0.13 {}
C {lab_pin.sym} 1480 550 0 1 {name=l34 sig_type=std_logic lab=ilm}
C {lab_pin.sym} 1480 500 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {itrack and reference mirrors, one PMOS diode for up and down} 1600 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M21 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {itrack diode, 0.42 to 0.53 V at 2.5 uA} 1730 534 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns off the tracking mirrors} 1830 298 0 0 0.13 0.13 {}
C {lab_pin.sym} 1780 350 0 0 {name=l37 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=M23 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies itrack into the PMOS diode, error common to up and down} 1950 534 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 500 0 0 {name=M24 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {self-cascode top} 2070 448 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 600 0 0 {name=M25 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {adds 2.5 uA of the pump reference, so the pump starts fast from 0 V} 2070 534 0 0 0.13 0.13 {}
C {lab_pin.sym} 2060 550 0 1 {name=l38 sig_type=std_logic lab=prm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M26 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS diode, itrack plus 2.5 uA, reference of both sources} 1950 -52 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 100 0 0 {name=M27 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {self-cascode top, long for flat currents over vctrl} 1950 34 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns off PMOS mirrors} 2070 -52 0 0 0.13 0.13 {}
C {lab_pin.sym} 2020 0 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 1940 50 0 1 {name=l40 sig_type=std_logic lab=pdm}
C {lab_pin.sym} 1940 300 0 1 {name=l41 sig_type=std_logic lab=pt}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M29 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copies the reference into the down diode} 2230 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=M30 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {self-cascode top} 2230 48 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=M31 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {self-cascode top} 2230 434 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=M32 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down diode} 2230 548 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 350 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns off the down mirror} 2350 284 0 0 0.13 0.13 {}
C {lab_pin.sym} 2220 50 0 1 {name=l42 sig_type=std_logic lab=ndm}
C {lab_pin.sym} 2220 300 0 1 {name=l43 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2220 550 0 1 {name=l44 sig_type=std_logic lab=nddm}
C {lab_pin.sym} 2300 350 0 0 {name=l45 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 600 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 350 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 500 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 600 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 350 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 500 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 600 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 100 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1940 0 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 0 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2220 0 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2220 100 0 1 {name=l58 sig_type=std_logic lab=vdda}
T {Up source and down sink, 2 x (itrack + 2.5 uA), steered into vctrl or dump} 2400 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M34 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {up source, 2 x the PMOS diode} 2630 -52 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=M35 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {self-cascode top, 8 um keeps the charge on px small} 2630 34 0 0 0.13 0.13 {}
C {lab_pin.sym} 2620 50 0 1 {name=l59 sig_type=std_logic lab=pxm}
C {lab_pin.sym} 2620 180 0 1 {name=l60 sig_type=std_logic lab=px}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 260 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up switch, well at px for a low Vsg at 1.08 V, small for little gate charge} 2730 208 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 260 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up switch, NMOS half for low vctrl, small for little gate charge} 2830 194 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 260 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up dump gate, well at px, sized as the switch} 2570 208 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 260 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up dump gate, sized as the switch} 2470 194 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 380 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down switch, small for little gate charge} 2830 328 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 380 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {down switch, well at nx, small for little gate charge} 2730 314 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 380 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down dump gate, sized as the switch} 2470 328 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 380 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {down dump gate, well at nx, sized as the switch} 2570 314 0 0 0.13 0.13 {}
C {lab_pin.sym} 2680 260 0 0 {name=l61 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2780 260 0 0 {name=l62 sig_type=std_logic lab=up}
C {lab_pin.sym} 2520 260 0 0 {name=l63 sig_type=std_logic lab=up}
C {lab_pin.sym} 2420 260 0 0 {name=l64 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2780 380 0 0 {name=l65 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2680 380 0 0 {name=l66 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2420 380 0 0 {name=l67 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2520 380 0 0 {name=l68 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2720 260 0 1 {name=l69 sig_type=std_logic lab=px}
C {lab_pin.sym} 2560 260 0 1 {name=l70 sig_type=std_logic lab=px}
C {lab_pin.sym} 2720 380 0 1 {name=l71 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2560 380 0 1 {name=l72 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2820 260 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 260 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 380 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 380 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 500 0 0 {name=M44 l=1u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {self-cascode top, 8 um keeps the charge on nx small} 2630 448 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=M45 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {down sink, 2 x the down diode} 2630 534 0 0 0.13 0.13 {}
C {lab_pin.sym} 2620 440 0 1 {name=l77 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2620 550 0 1 {name=l78 sig_type=std_logic lab=nxm}
C {lab_pin.sym} 2620 500 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 100 0 1 {name=l82 sig_type=std_logic lab=vdda}
T {Dump follower holds dump at vctrl} 2400 820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 960 0 0 {name=M46 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {10 uA tail, restores dump within a period} 2630 908 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1060 0 1 {name=M47 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input, own well, low Vsg for vctrl up to 0.55 V at 1.08 V} 2530 994 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 1060 0 0 {name=M48 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feedback input, own well} 2770 1008 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1300 0 1 {name=M49 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load, long for an offset of a few mV} 2530 1234 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1300 0 0 {name=M50 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load} 2770 1248 0 0 0.13 0.13 {}
C {sg13g2_pr/cap_cmim.sym} 2860 1240 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF holds dump through one-sided pulses} 2890 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 960 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 1010 0 1 {name=l84 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2480 1060 0 0 {name=l85 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2760 1060 0 1 {name=l86 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2480 1150 0 0 {name=l87 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2400 700 0 0 {name=l88 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2480 1300 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 1300 0 1 {name=l90 sig_type=std_logic lab=vss}
T {Discharge} 2920 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1300 0 0 {name=M51 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges 10 pF in 1 us} 2990 1234 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1400 0 0 {name=M52 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked to cut leakage at 125 C} 2990 1348 0 0 0.13 0.13 {}
C {lab_pin.sym} 2980 1350 0 1 {name=l91 sig_type=std_logic lab=dis}
C {lab_pin.sym} 2940 1300 0 0 {name=l92 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2940 1400 0 0 {name=l93 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2980 1300 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 1400 0 1 {name=l95 sig_type=std_logic lab=vss}
N -100 -160 120 -160 {}
N 120 -160 320 -160 {}
N 320 -160 380 -160 {}
N 380 -160 580 -160 {}
N 580 -160 640 -160 {}
N 640 -160 780 -160 {}
N 780 -160 880 -160 {}
N 880 -160 1140 -160 {}
N 1140 -160 1940 -160 {}
N 1940 -160 2060 -160 {}
N 2060 -160 2220 -160 {}
N 2220 -160 2620 -160 {}
N -100 760 120 760 {}
N 120 760 380 760 {}
N 380 760 520 760 {}
N 520 760 580 760 {}
N 580 760 780 760 {}
N 780 760 1140 760 {}
N 1140 760 1260 760 {}
N 1260 760 1340 760 {}
N 1340 760 1480 760 {}
N 1480 760 1720 760 {}
N 1720 760 1820 760 {}
N 1820 760 1940 760 {}
N 1940 760 2060 760 {}
N 2060 760 2220 760 {}
N 2220 760 2340 760 {}
N 2340 760 2620 760 {}
N 2380 900 2620 900 {}
N 2380 1500 2480 1500 {}
N 2480 1500 2760 1500 {}
N 2760 1500 2860 1500 {}
N 2860 1500 2980 1500 {}
N 120 -160 120 -30 {}
N 120 630 120 760 {}
N 80 0 80 300 {}
N 80 300 80 600 {}
N 0 300 80 300 {}
N 120 30 120 300 {}
N 120 300 120 570 {}
N 120 300 180 300 {}
N 320 -160 320 -30 {}
N 380 -160 380 -30 {}
N 580 -160 580 -30 {}
N 580 630 580 760 {}
N 520 630 520 760 {}
N 380 590 380 760 {}
N 420 0 460 0 {}
N 460 0 540 0 {}
N 380 30 380 60 {}
N 380 60 380 140 {}
N 380 140 380 370 {}
N 380 60 460 60 {}
N 460 0 460 60 {}
N 460 -120 460 0 {}
N 320 30 320 140 {}
N 320 140 380 140 {}
N 380 430 380 480 {}
N 380 480 380 530 {}
N 380 480 660 480 {}
N 660 480 660 600 {}
N 620 600 660 600 {}
N 580 30 580 200 {}
N 580 200 580 250 {}
N 580 250 580 330 {}
N 580 330 580 540 {}
N 580 540 580 570 {}
N 340 330 340 400 {}
N 340 330 580 330 {}
N 520 540 520 570 {}
N 520 540 580 540 {}
N 780 -160 780 -30 {}
N 880 -160 880 -30 {}
N 640 -160 640 -30 {}
N 780 630 780 760 {}
N 740 -120 740 0 {}
N 780 30 780 120 {}
N 780 120 780 200 {}
N 780 200 780 300 {}
N 780 300 780 570 {}
N 880 30 880 200 {}
N 780 200 880 200 {}
N 680 0 700 0 {}
N 700 0 700 120 {}
N 700 120 780 120 {}
N 640 30 640 250 {}
N 580 250 640 250 {}
N 1140 -160 1140 -30 {}
N 1100 -120 1100 0 {}
N 1140 30 1140 250 {}
N 1140 250 1140 300 {}
N 1140 300 1140 400 {}
N 1140 400 1140 470 {}
N 1140 530 1140 550 {}
N 1140 550 1140 570 {}
N 1140 630 1140 760 {}
N 1100 500 1100 600 {}
N 1100 600 1100 680 {}
N 1100 680 1300 680 {}
N 1300 680 1440 680 {}
N 1100 400 1100 500 {}
N 1100 400 1140 400 {}
N 1260 250 1260 320 {}
N 1140 250 1260 250 {}
N 1260 380 1260 760 {}
N 1340 260 1340 470 {}
N 1340 530 1340 550 {}
N 1340 550 1340 570 {}
N 1340 630 1340 760 {}
N 1300 500 1300 600 {}
N 1300 600 1300 680 {}
N 1480 260 1480 470 {}
N 1480 530 1480 550 {}
N 1480 550 1480 570 {}
N 1480 630 1480 760 {}
N 1440 500 1440 600 {}
N 1440 600 1440 680 {}
N 1600 300 1720 300 {}
N 1720 300 1820 300 {}
N 1820 300 1820 320 {}
N 1720 300 1720 400 {}
N 1720 400 1720 570 {}
N 1720 630 1720 760 {}
N 1820 380 1820 760 {}
N 1680 600 1680 680 {}
N 1680 680 1900 680 {}
N 1680 400 1680 600 {}
N 1680 400 1720 400 {}
N 1900 600 1900 680 {}
N 1940 630 1940 760 {}
N 2060 420 2060 470 {}
N 1940 420 2060 420 {}
N 2060 530 2060 550 {}
N 2060 550 2060 570 {}
N 2060 630 2060 760 {}
N 2020 500 2020 600 {}
N 2020 600 2020 720 {}
N 1440 720 2020 720 {}
N 1440 680 1440 720 {}
N 1940 -160 1940 -30 {}
N 2060 -160 2060 -30 {}
N 1940 30 1940 50 {}
N 1940 50 1940 70 {}
N 1900 0 1900 100 {}
N 1900 100 1900 200 {}
N 1900 200 1940 200 {}
N 1940 130 1940 200 {}
N 1940 200 1940 250 {}
N 1940 250 1940 300 {}
N 1940 300 1940 420 {}
N 1940 420 1940 570 {}
N 2060 30 2060 250 {}
N 1940 250 2060 250 {}
N 1900 -80 1900 0 {}
N 1900 -80 2180 -80 {}
N 2180 -80 2580 -80 {}
N 2220 -160 2220 -30 {}
N 2180 0 2180 100 {}
N 2180 -80 2180 0 {}
N 2220 30 2220 50 {}
N 2220 50 2220 70 {}
N 2220 130 2220 250 {}
N 2220 250 2220 300 {}
N 2220 300 2220 400 {}
N 2220 400 2220 470 {}
N 2220 530 2220 550 {}
N 2220 550 2220 570 {}
N 2220 630 2220 760 {}
N 2180 500 2180 600 {}
N 2180 600 2180 680 {}
N 2180 680 2580 680 {}
N 2180 400 2180 500 {}
N 2180 400 2220 400 {}
N 2340 250 2340 320 {}
N 2220 250 2340 250 {}
N 2340 380 2340 760 {}
N 2620 -160 2620 -30 {}
N 2580 0 2580 100 {}
N 2580 -80 2580 0 {}
N 2620 30 2620 50 {}
N 2620 50 2620 70 {}
N 2620 130 2620 180 {}
N 2620 180 2620 200 {}
N 2460 200 2560 200 {}
N 2560 200 2620 200 {}
N 2620 200 2720 200 {}
N 2720 200 2820 200 {}
N 2720 200 2720 230 {}
N 2820 200 2820 230 {}
N 2560 200 2560 230 {}
N 2460 200 2460 230 {}
N 2820 410 2820 440 {}
N 2720 410 2720 440 {}
N 2460 410 2460 440 {}
N 2560 410 2560 440 {}
N 2720 290 2720 320 {}
N 2820 290 2820 320 {}
N 2820 320 2820 350 {}
N 2720 320 2720 350 {}
N 2560 290 2560 320 {}
N 2460 290 2460 320 {}
N 2460 320 2460 350 {}
N 2560 320 2560 350 {}
N 2720 320 2820 320 {}
N 2820 320 2900 320 {}
N 2900 320 3000 320 {}
N 2400 320 2460 320 {}
N 2460 320 2560 320 {}
N 2460 440 2560 440 {}
N 2560 440 2620 440 {}
N 2620 440 2720 440 {}
N 2720 440 2820 440 {}
N 2620 440 2620 470 {}
N 2620 530 2620 550 {}
N 2620 550 2620 570 {}
N 2620 630 2620 760 {}
N 2580 500 2580 600 {}
N 2580 600 2580 680 {}
N 2620 900 2620 930 {}
N 3060 -120 3060 860 {}
N 2580 860 3060 860 {}
N 2580 860 2580 960 {}
N 460 -120 740 -120 {}
N 740 -120 1100 -120 {}
N 1100 -120 3060 -120 {}
N 2620 990 2620 1010 {}
N 2480 1010 2620 1010 {}
N 2620 1010 2760 1010 {}
N 2480 1010 2480 1030 {}
N 2760 1010 2760 1030 {}
N 2480 1090 2480 1150 {}
N 2480 1150 2480 1200 {}
N 2480 1200 2480 1270 {}
N 2520 1300 2620 1300 {}
N 2620 1300 2720 1300 {}
N 2480 1200 2620 1200 {}
N 2620 1200 2620 1300 {}
N 2760 1090 2760 1180 {}
N 2760 1180 2760 1270 {}
N 2700 1060 2720 1060 {}
N 2700 1060 2700 1180 {}
N 2700 1180 2760 1180 {}
N 2760 1180 2860 1180 {}
N 2860 1180 2860 1210 {}
N 2400 320 2400 700 {}
N 2400 700 2400 1180 {}
N 2400 1180 2700 1180 {}
N 2900 320 2900 1140 {}
N 2540 1140 2900 1140 {}
N 2540 1060 2540 1140 {}
N 2520 1060 2540 1060 {}
N 2480 1330 2480 1500 {}
N 2760 1330 2760 1500 {}
N 2860 1270 2860 1500 {}
N 2900 1140 2900 1240 {}
N 2900 1240 2980 1240 {}
N 2980 1240 2980 1270 {}
N 2980 1330 2980 1350 {}
N 2980 1350 2980 1370 {}
N 2980 1430 2980 1500 {}
