v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-starved ring stage} -560 -330 0 0 0.4 0.4 {}
C {iopin.sym} -200 -270 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -140 -180 0 0 {name=p3 lab=vbp}
C {ipin.sym} -140 120 0 0 {name=p4 lab=vbn}
C {ipin.sym} 80 -90 0 0 {name=p5 lab=holdb}
C {ipin.sym} -140 -30 0 0 {name=p6 lab=in}
C {opin.sym} 200 -30 0 0 {name=p7 lab=out}
C {opin.sym} 420 -30 0 0 {name=p8 lab=a}
C {opin.sym} 420 210 0 0 {name=p9 lab=b}
N -140 -180 -20 -180 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPS l=0.15u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 2 0 {name=l1 lab=vdda}
C {lab_pin.sym} 20 -180 2 0 {name=l2 lab=vdda}
T {starving source, 1.05 um2 for the delay mismatch, short for the vbp pole, two fingers halve the xp junction} -560 -210 0 0 0.2 0.2 {}
N 20 -150 20 -120 {lab=xp}
C {lab_wire.sym} 20 -135 0 0 {name=l18 lab=xp}
N -140 -30 -60 -30 {lab=in}
N -60 -90 -60 -30 {lab=in}
N -60 -30 -60 30 {lab=in}
N -60 -90 -20 -90 {lab=in}
N -60 30 -20 30 {lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=MPW l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 2 0 {name=l3 lab=vdda}
T {switch, wide enough that the ring still reaches 116 MHz at ss_cold} -560 -110 0 0 0.2 0.2 {}
N 20 -60 20 -30 {lab=out}
N 20 -30 20 0 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MNW l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l4 lab=vss}
T {switch, width against MPW centres the stage threshold} -560 10 0 0 0.2 0.2 {}
N 20 60 20 90 {lab=xn}
C {lab_wire.sym} 20 75 0 0 {name=l19 lab=xn}
N -140 120 -20 120 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNS l=0.15u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 120 2 0 {name=l6 lab=vss}
T {starving sink, 0.75 um2 for the delay mismatch, short for the vbn pole, two fingers halve the xn junction} -560 110 0 0 0.2 0.2 {}
N 20 -30 100 -30 {lab=out}
N 100 -30 180 -30 {lab=out}
N 180 -30 200 -30 {lab=out}
C {capa.sym} 100 30 0 0 {name=CW m=1 value=3f lvs_ignore=open}
N 100 0 100 -30 {lab=out}
C {lab_pin.sym} 100 60 0 0 {name=l7 lab=vss}
T {wire estimate until the extracted
layout replaces it} 40 80 0 0 0.2 0.2 {}
N 80 -90 140 -90 {lab=holdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -90 0 0 {name=MH l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -120 2 0 {name=l8 lab=vdda}
C {lab_pin.sym} 180 -90 2 0 {name=l9 lab=vdda}
N 180 -60 180 -30 {lab=out}
T {holds n[0] at 0.81 V at ss_cold with vctrl at 0.5 V} 120 -190 0 0 0.2 0.2 {}
N 200 -30 260 -30 {lab=out}
N 260 -90 260 -30 {lab=out}
N 260 -30 260 30 {lab=out}
N 260 -90 280 -90 {lab=out}
N 260 30 280 30 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -90 0 0 {name=MAP l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -120 2 0 {name=l10 lab=vdda}
C {lab_pin.sym} 320 -90 2 0 {name=l11 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 30 0 0 {name=MAN l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 60 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 320 30 2 0 {name=l13 lab=vss}
N 320 -60 320 -30 {lab=a}
N 320 -30 320 0 {lab=a}
N 320 -30 420 -30 {lab=a}
T {tap A to its tap driver in the mux and 8 fF of bus, kept small for the ring node. The pulser's mirror holds a copy of this stage, so change both together} 440 -110 0 0 0.2 0.2 {}
N 260 30 260 150 {lab=out}
N 260 150 260 270 {lab=out}
N 260 150 280 150 {lab=out}
N 260 270 280 270 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MBP l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 2 0 {name=l14 lab=vdda}
C {lab_pin.sym} 320 150 2 0 {name=l15 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 270 0 0 {name=MBN l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 300 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 320 270 2 0 {name=l17 lab=vss}
N 320 180 320 210 {lab=b}
N 320 210 320 240 {lab=b}
N 320 210 420 210 {lab=b}
T {tap B, the same as A so that both taps load the node alike} 440 150 0 0 0.2 0.2 {}
