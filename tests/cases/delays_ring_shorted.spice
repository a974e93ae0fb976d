* three-stage ring whose tap 1 is driven from two nets
.subckt ring vdda vss vbp vbn hold a[2] a[1] a[0] b[2] b[1] b[0]
X0 vss n[1] a[1] vss sg13_lv_nmos w=0.24u l=0.13u
X1 a[1] n[2] vdda vdda sg13_lv_pmos w=0.42u l=0.13u
X2 a[0] n[0] vss vss sg13_lv_nmos w=0.24u l=0.13u
X4 vss n[2] a[2] vss sg13_lv_nmos w=0.24u l=0.13u
.ends
