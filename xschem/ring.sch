v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring of 33 starved stages} -520 -300 0 0 0.4 0.4 {}
C {iopin.sym} -520 -220 0 0 {name=p1 lab=vdda}
C {iopin.sym} -520 -190 0 0 {name=p2 lab=vss}
C {ipin.sym} -520 -160 0 0 {name=p3 lab=vbp}
C {ipin.sym} -520 -130 0 0 {name=p4 lab=vbn}
C {ipin.sym} -520 0 0 0 {name=p5 lab=hold}
C {opin.sym} 300 -220 0 0 {name=p6 lab=a[32:0]}
C {opin.sym} 300 -190 0 0 {name=p7 lab=b[32:0]}
T {hold inverter} -440 -150 0 0 0.3 0.3 {}
N -520 0 -460 0 {lab=hold}
N -460 -60 -460 0 {lab=hold}
N -460 0 -460 60 {lab=hold}
N -460 -60 -420 -60 {lab=hold}
N -460 60 -420 60 {lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -60 0 0 {name=MHP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -90 2 0 {name=l1 lab=vdda}
C {lab_pin.sym} -380 -60 2 0 {name=l2 lab=vdda}
T {minimum length, drives one hold gate} -340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 90 2 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 60 2 0 {name=l4 lab=vss}
N -380 -30 -380 0 {lab=holdb}
N -380 0 -380 30 {lab=holdb}
N -380 0 -110 0 {lab=holdb}
C {lab_wire.sym} -250 0 0 0 {name=l22 lab=holdb}
T {stage 0, the only one whose hold device acts} -110 -150 0 0 0.3 0.3 {}
C {ring_stage.sym} 0 -30 0 0 {name=XS0}
C {lab_pin.sym} -110 -80 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} -110 -60 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -110 -40 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} -110 -20 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} -110 20 0 0 {name=l9 lab=n[32]}
C {lab_pin.sym} 110 -80 2 0 {name=l10 lab=n[0]}
C {lab_pin.sym} 110 -60 2 0 {name=l11 lab=a[0]}
C {lab_pin.sym} 110 -40 2 0 {name=l12 lab=b[0]}
T {stages 1 to 32, hold tied off, ring node n[k] is the output of stage k} -110 140 0 0 0.3 0.3 {}
C {ring_stage.sym} 0 250 0 0 {name=XS[32:1]}
C {lab_pin.sym} -110 200 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} -110 220 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -110 240 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} -110 260 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} -110 280 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} -110 300 0 0 {name=l18 lab=n[31:0]}
C {lab_pin.sym} 110 200 2 0 {name=l19 lab=n[32:1]}
C {lab_pin.sym} 110 220 2 0 {name=l20 lab=a[32:1]}
C {lab_pin.sym} 110 240 2 0 {name=l21 lab=b[32:1]}
