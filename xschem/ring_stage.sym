v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -70 90 -70 {}
L 4 -90 70 90 70 {}
L 4 -90 -70 -90 70 {}
L 4 90 -70 90 70 {}
B 5 -112.5 -52.5 -107.5 -47.5 {name=vdda dir=inout}
L 4 -110 -50 -90 -50 {}
T {vdda} -85 -54 0 0 0.2 0.2 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=vss dir=inout}
L 4 -110 -30 -90 -30 {}
T {vss} -85 -34 0 0 0.2 0.2 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=vbp dir=in}
L 4 -110 -10 -90 -10 {}
T {vbp} -85 -14 0 0 0.2 0.2 {}
B 5 -112.5 7.5 -107.5 12.5 {name=vbn dir=in}
L 4 -110 10 -90 10 {}
T {vbn} -85 6 0 0 0.2 0.2 {}
B 5 -112.5 27.5 -107.5 32.5 {name=holdb dir=in}
L 4 -110 30 -90 30 {}
T {holdb} -85 26 0 0 0.2 0.2 {}
B 5 -112.5 47.5 -107.5 52.5 {name=in dir=in}
L 4 -110 50 -90 50 {}
T {in} -85 46 0 0 0.2 0.2 {}
B 5 107.5 -52.5 112.5 -47.5 {name=out dir=out}
L 4 90 -50 110 -50 {}
T {out} 85 -54 0 1 0.2 0.2 {}
B 5 107.5 -32.5 112.5 -27.5 {name=a dir=out}
L 4 90 -30 110 -30 {}
T {a} 85 -34 0 1 0.2 0.2 {}
B 5 107.5 -12.5 112.5 -7.5 {name=b dir=out}
L 4 90 -10 110 -10 {}
T {b} 85 -14 0 1 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.2 0.2 {}
