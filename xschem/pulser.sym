v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -100 -100 100 -100 {}
L 4 -100 140 100 140 {}
L 4 -100 -100 -100 140 {}
L 4 100 -100 100 140 {}
T {@symname} -90 -130 0 0 0.3 0.3 {}
T {@name} -90 145 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdda dir=inout}
L 4 -120 -80 -100 -80 {}
T {vdda} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vss dir=inout}
L 4 -120 -60 -100 -60 {}
T {vss} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=b0 dir=in}
L 4 -120 -40 -100 -40 {}
T {b0} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=mout dir=in}
L 4 -120 -20 -100 -20 {}
T {mout} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=arm_open dir=in}
L 4 -120 0 -100 0 {}
T {arm_open} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=arm_close dir=in}
L 4 -120 20 -100 20 {}
T {arm_close} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=pol dir=in}
L 4 -120 40 -100 40 {}
T {pol} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=force_low dir=in}
L 4 -120 60 -100 60 {}
T {force_low} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=en dir=in}
L 4 -120 80 -100 80 {}
T {en} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vbp dir=in}
L 4 -120 100 -100 100 {}
T {vbp} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vbn dir=in}
L 4 -120 120 -100 120 {}
T {vbn} -95 114 0 0 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=pulse dir=out}
L 4 100 -80 120 -80 {}
T {pulse} 95 -86 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=clk dir=out}
L 4 100 -60 120 -60 {}
T {clk} 95 -66 0 1 0.15 0.15 {}
