* three-stage ring built from stage instances, as a schematic gives it
.subckt ring vdda vss vbp vbn hold a[2] a[1] a[0] b[2] b[1] b[0]
XS0 vdda vss vbp vbn holdb n[2] n[0] a[0] b[0] ring_stage
XS[2] vdda vss vbp vbn vdda n[1] n[2] a[2] b[2] ring_stage
XS[1] vdda vss vbp vbn vdda n[0] n[1] a[1] b[1] ring_stage
XMHN holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
.subckt ring_stage vdda vss vbp vbn holdb in out a b
XMPW out in xp vdda sg13_lv_pmos w=1.2u l=0.13u
XMAP a out vdda vdda sg13_lv_pmos w=0.42u l=0.13u
XMAN a out vss vss sg13_lv_nmos w=0.24u l=0.13u
XMBN b out vss vss sg13_lv_nmos w=0.24u l=0.13u
.ends
