v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -70 100 -70 100 70 -100 70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vdda dir=inout}
T {vdda} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vss dir=inout}
T {vss} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=ref dir=in}
T {ref} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=fb dir=in}
T {fb} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=en dir=in}
T {en} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=hold dir=in}
T {hold} -95 44 0 0 0.2 0.2 {}
L 4 120 -30 100 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=up dir=out}
T {up} 95 -36 0 1 0.2 0.2 {}
L 4 120 -10 100 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=upb dir=out}
T {upb} 95 -16 0 1 0.2 0.2 {}
L 4 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=dn dir=out}
T {dn} 95 4 0 1 0.2 0.2 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=dnb dir=out}
T {dnb} 95 24 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.3 0.3 {hcenter=true}
