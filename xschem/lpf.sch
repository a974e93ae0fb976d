v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -100 -260 0 0 0.6 0.6 {}
C {iopin.sym} -100 -100 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -100 200 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1 w=1u l=58.1u model=rppd body=vss spiceprefix=X b=0 m=1}
T {15.0 kOhm puts the zero at 1.17 MHz} 130 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 130 0 0 {name=C1 model=cap_cmim w=55u l=55u m=2 spiceprefix=X}
T {9.1 pF in two plates of 55 um} 130 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 50 0 0 {name=C2 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
T {0.25 pF, ripple pole at 44 MHz} 330 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 65 0 1 {name=l1 sig_type=std_logic lab=mid}
N -100 -100 100 -100 {}
N 100 -100 300 -100 {}
N -100 200 100 200 {}
N 100 200 300 200 {}
N 100 -100 100 -30 {}
N 100 30 100 65 {}
N 100 65 100 100 {}
N 100 160 100 200 {}
N 300 -100 300 20 {}
N 300 80 300 200 {}
