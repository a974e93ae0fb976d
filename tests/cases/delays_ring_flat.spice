* three-stage ring, flat as an extraction gives it
.subckt ring vdda vss vbp vbn hold a[2] a[1] a[0] b[2] b[1] b[0]
X0 vss n[1] a[1] vss sg13_lv_nmos w=0.24u l=0.13u
X1 a[1] n[1] vdda vdda sg13_lv_pmos w=0.42u l=0.13u
X2 a[0] n[0] vss vss sg13_lv_nmos w=0.24u l=0.13u
X3 vdda n[0] a[0] vdda sg13_lv_pmos w=0.42u l=0.13u
X4 vss net7 a[2] vss sg13_lv_nmos w=0.24u l=0.13u
X5 vdda net7 a[2] vdda sg13_lv_pmos
+ w=0.42u l=0.13u
X6 b[0] n[0] vss vss sg13_lv_nmos w=0.24u l=0.13u
C0 a[0] vss 1f
.ends
