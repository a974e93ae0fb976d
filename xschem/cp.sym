v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -110 100 -110 100 130 -100 130 -100 -110 {}
L 4 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=vdda dir=inout}
T {vdda} -95 -96 0 0 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vss dir=inout}
T {vss} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=up dir=in}
T {up} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=upb dir=in}
T {upb} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=dn dir=in}
T {dn} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=dnb dir=in}
T {dnb} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=en dir=in}
T {en} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vctrl dir=inout}
T {vctrl} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=imin dir=inout}
T {imin} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=ils dir=inout}
T {ils} -95 84 0 0 0.2 0.2 {}
T {@symname} 0 -140 0 0 0.3 0.3 {hcenter=true}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=itrack dir=inout}
T {itrack} -95 104 0 0 0.2 0.2 {}
T {@name} 0 135 0 0 0.3 0.3 {hcenter=true}
