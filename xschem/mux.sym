v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
T {@symname} -90 -90 0 0 0.3 0.3 {}
T {@name} -90 65 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdda dir=inout}
L 4 -120 -40 -100 -40 {}
T {vdda} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vss dir=inout}
L 4 -120 -20 -100 -20 {}
T {vss} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=a[32:0] dir=in}
L 4 -120 0 -100 0 {}
T {a[32:0]} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=sel_hi[5:0] dir=in}
L 4 -120 20 -100 20 {}
T {sel_hi[5:0]} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=sel_lo[5:0] dir=in}
L 4 -120 40 -100 40 {}
T {sel_lo[5:0]} -95 34 0 0 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=mout dir=out}
L 4 100 -40 120 -40 {}
T {mout} 95 -46 0 1 0.15 0.15 {}
