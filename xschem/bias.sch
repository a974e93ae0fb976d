v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica bias} -460 -380 0 0 0.4 0.4 {}
C {iopin.sym} -460 -320 0 0 {name=p1 lab=vdda}
C {iopin.sym} -460 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} -420 -20 0 0 {name=p3 lab=vctrl}
C {iopin.sym} 360 -80 0 0 {name=p4 lab=imin}
C {iopin.sym} -380 -100 0 0 {name=p5 lab=ils}
C {opin.sym} 300 0 0 0 {name=p6 lab=vbp}
C {opin.sym} 140 -110 0 0 {name=p7 lab=vbn}
C {opin.sym} 380 40 0 0 {name=p8 lab=itrack}
T {level shift} -440 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MLSD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 2 0 {name=l1 lab=vdda}
C {lab_pin.sym} -380 -200 2 0 {name=l2 lab=vdda}
N -420 -200 -440 -200 {lab=ils}
N -440 -200 -440 -140 {lab=ils}
N -440 -140 -380 -140 {lab=ils}
N -380 -170 -380 -140 {lab=ils}
N -380 -140 -380 -100 {lab=ils}
N -380 -140 -340 -140 {lab=ils}
N -340 -140 -340 -200 {lab=ils}
N -340 -200 -300 -200 {lab=ils}
T {receives ils, 5 uA} -560 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -200 0 0 {name=MLSM l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -230 2 0 {name=l3 lab=vdda}
C {lab_pin.sym} -260 -200 2 0 {name=l4 lab=vdda}
T {half of ils biases the follower} -250 -280 0 0 0.2 0.2 {}
N -260 -170 -260 -110 {lab=shift}
N -260 -110 -260 -50 {lab=shift}
C {lab_wire.sym} -260 -80 0 0 {name=l24 lab=shift}
N -420 -20 -300 -20 {lab=vctrl}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -20 0 0 {name=MF l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -260 -20 -260 -50 {lab=shift}
C {lab_pin.sym} -260 10 2 0 {name=l5 lab=vss}
T {follower in its own well, shift is vctrl plus one Vsg so MC starts just below vctrl = 0} -420 40 0 0 0.2 0.2 {}
T {vctrl to current} -140 -320 0 0 0.3 0.3 {}
N -260 -110 -160 -110 {lab=shift}
N -160 -110 -160 100 {lab=shift}
N -160 100 -120 100 {lab=shift}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MC l=0.9u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 130 2 0 {name=l6 lab=vss}
C {lab_pin.sym} -80 100 2 0 {name=l7 lab=vss}
T {square-law converter without degeneration, short because MC2 removes its current at vctrl = 0, so its gate keeps the shift pole high} -140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MCD l=0.2u w=0.7u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 2 0 {name=l8 lab=vdda}
C {lab_pin.sym} -80 -200 2 0 {name=l9 lab=vdda}
N -120 -200 -140 -200 {lab=conv}
N -140 -200 -140 -140 {lab=conv}
N -140 -140 -80 -140 {lab=conv}
N -80 -170 -80 -140 {lab=conv}
N -80 -140 -80 70 {lab=conv}
C {lab_wire.sym} -80 -40 0 0 {name=l25 lab=conv}
N -80 -140 0 -140 {lab=conv}
N 0 -140 0 -200 {lab=conv}
N 0 -200 60 -200 {lab=conv}
T {conv diode, three short, narrow fingers for the conv pole, because it carries only the net converter current} -140 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -200 0 0 {name=MCM l=0.2u w=0.7u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -230 2 0 {name=l10 lab=vdda}
C {lab_pin.sym} 100 -200 2 0 {name=l11 lab=vdda}
T {3:7 into the vbn diode} 40 -300 0 0 0.2 0.2 {}
T {minimum current} 160 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MMM l=1u w=2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 2 0 {name=l12 lab=vdda}
C {lab_pin.sym} 220 -200 2 0 {name=l13 lab=vdda}
T {12 uA of imin keeps the ring above 33.4 MHz at vctrl = 0 at ss_cold, because the converter adds nothing at 0 V} 160 -340 0 0 0.2 0.2 {}
N 180 -200 160 -200 {lab=imin}
N 160 -200 160 -260 {lab=imin}
N 160 -260 300 -260 {lab=imin}
N 300 -260 300 -200 {lab=imin}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 0 {name=MMD l=1u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -230 2 0 {name=l14 lab=vdda}
C {lab_pin.sym} 360 -200 2 0 {name=l15 lab=vdda}
N 320 -200 300 -200 {lab=imin}
N 300 -200 300 -140 {lab=imin}
N 300 -140 360 -140 {lab=imin}
N 360 -170 360 -140 {lab=imin}
N 360 -140 360 -80 {lab=imin}
T {receives imin, 5 uA} 400 -210 0 0 0.2 0.2 {}
T {replica of the starving pair} -40 220 0 0 0.3 0.3 {}
N 100 -170 100 -110 {lab=vbn}
N 100 -110 140 -110 {lab=vbn}
N 140 -110 220 -110 {lab=vbn}
N 220 -170 220 -110 {lab=vbn}
N 100 -110 100 40 {lab=vbn}
N 100 40 100 70 {lab=vbn}
N 60 40 100 40 {lab=vbn}
N 60 40 60 100 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=MDN l=0.15u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 130 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 100 100 2 0 {name=l17 lab=vss}
T {vbn diode, one finger of MNS, so a stage sinks twice its current} -40 250 0 0 0.2 0.2 {}
N 100 40 200 40 {lab=vbn}
N 200 40 200 100 {lab=vbn}
N 200 100 220 100 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=MRN l=0.15u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 130 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 260 100 2 0 {name=l19 lab=vss}
T {equal to MDN, the vbp branch carries the vbn diode current} 160 280 0 0 0.2 0.2 {}
N 260 70 260 30 {lab=vbp}
N 260 30 260 0 {lab=vbp}
N 260 0 260 -10 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -40 0 0 {name=MRP l=0.15u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -70 2 0 {name=l20 lab=vdda}
C {lab_pin.sym} 260 -40 2 0 {name=l21 lab=vdda}
N 220 -40 200 -40 {lab=vbp}
N 200 -40 200 0 {lab=vbp}
N 200 0 260 0 {lab=vbp}
N 260 0 300 0 {lab=vbp}
T {vbp diode, one finger of MPS, holds the vbp pole above 100 MHz at ff_hot} 400 -120 0 0 0.2 0.2 {}
N 300 0 300 -40 {lab=vbp}
N 300 -40 340 -40 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -40 0 0 {name=MT l=0.9u w=0.28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -70 2 0 {name=l22 lab=vdda}
C {lab_pin.sym} 380 -40 2 0 {name=l23 lab=vdda}
N 380 -10 380 40 {lab=itrack}
T {itrack, 0.8 uA at lock at tt for the pump gain of the schematic loop, long so that its share of the vbp current rises at ss_cold and falls at ff_hot, opposite to Kvco} 400 60 0 0 0.2 0.2 {}
T {residual replica} -460 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 420 0 0 {name=MLS2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 390 2 0 {name=l29 lab=vdda}
C {lab_pin.sym} -260 420 2 0 {name=l30 lab=vdda}
C {lab_pin.sym} -300 420 0 0 {name=l31 lab=ils}
T {copy of MLSM} -440 380 0 0 0.2 0.2 {}
N -260 450 -260 480 {lab=shift2}
N -260 480 -260 510 {lab=shift2}
C {lab_wire.sym} -260 495 0 0 {name=l32 lab=shift2}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 540 0 0 {name=MF2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -260 540 -260 510 {lab=shift2}
C {lab_pin.sym} -260 570 2 0 {name=l33 lab=vss}
C {lab_pin.sym} -300 540 0 0 {name=l34 lab=vss}
T {copy of MF with its gate at vss} -440 600 0 0 0.2 0.2 {}
N -260 480 -160 480 {lab=shift2}
N -160 480 -160 600 {lab=shift2}
N -160 600 -120 600 {lab=shift2}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 600 0 0 {name=MC2 l=0.9u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 630 2 0 {name=l35 lab=vss}
C {lab_pin.sym} -80 600 2 0 {name=l36 lab=vss}
T {copy of MC, draws the converter's current at vctrl = 0} -140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 420 0 0 {name=MSD l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 390 2 0 {name=l37 lab=vdda}
C {lab_pin.sym} -80 420 2 0 {name=l38 lab=vdda}
N -120 420 -140 420 {lab=sd}
N -140 420 -140 480 {lab=sd}
N -140 480 -80 480 {lab=sd}
N -80 450 -80 480 {lab=sd}
N -80 480 -80 570 {lab=sd}
C {lab_wire.sym} -80 530 0 0 {name=l39 lab=sd}
N -20 480 -80 480 {lab=sd}
N -20 420 -20 480 {lab=sd}
N 0 420 -20 420 {lab=sd}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 420 0 0 {name=MSB l=0.2u w=0.4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 390 2 0 {name=l40 lab=vdda}
C {lab_pin.sym} 40 420 2 0 {name=l41 lab=vdda}
C {lab_pin.sym} 40 450 2 0 {name=l42 lab=conv}
T {five times the current at vctrl = 0 taken from conv, so the converter starts at about 0.2 V at every corner and adds nothing below} 80 400 0 0 0.2 0.2 {}
T {small diode, MC2 carries only 1.4 to 2.3 uA} -140 330 0 0 0.2 0.2 {}
