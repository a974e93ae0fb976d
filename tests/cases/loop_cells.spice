* cells of the loop bench tests, ports only
.subckt ring vdda vss vbp vbn hold a[0] a[1] a[2] b[0] b[1] b[2]
.ends
.subckt bias vdda vss vctrl imin ils vbp vbn itrack
.ends
.subckt cp vdda vss up upb dn dnb en vctrl imin ils itrack
XMF dump dump tail tail sg13_lv_pmos w=8u l=0.5u ng=1 m=1
.ends
.subckt lpf vctrl vss
.ends
