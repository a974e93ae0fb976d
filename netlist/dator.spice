* DATOR top level
.subckt dator vdda vddd vss ref en oe code0 code1 code2 code3 code4 code5 code6 pulse frame

* ring and its bias
xring vdda vss vbp vbn hold
+ a32 a31 a30 a29 a28 a27 a26 a25 a24 a23 a22 a21 a20 a19 a18 a17 a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0
+ b32 b31 b30 b29 b28 b27 b26 b25 b24 b23 b22 b21 b20 b19 b18 b17 b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 ring
xbias vdda vss vctrl imin ils vbp vbn itrack bias

* loop
xpfd vdda vss ref b0 en pfd_hold up upb dn dnb pfd
xcp vdda vss up upb dn dnb en vctrl imin ils itrack cp
xlpf vctrl vss lpf

* tap selection and pulse
xmux vdda vss
+ a32 a31 a30 a29 a28 a27 a26 a25 a24 a23 a22 a21 a20 a19 a18 a17 a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0
+ sel_hi5 sel_hi4 sel_hi3 sel_hi2 sel_hi1 sel_hi0
+ sel_lo5 sel_lo4 sel_lo3 sel_lo2 sel_lo1 sel_lo0 mout mux
xpulser vdda vss b0 mout arm_open arm_close pol force_low en vbp vbn pulse clk0 pulser

* lap controller
xlogic vddd vss ref clk0 b11 b22 en oe code0 code1 code2 code3 code4 code5 code6
+ hold sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5
+ pol arm_open arm_close force_low frame pfd_hold lapctl

* tap bus wires, A side to the mux, B side spare but for tap 0
cwa0 a0 vss 8f
cwa1 a1 vss 8f
cwa2 a2 vss 8f
cwa3 a3 vss 8f
cwa4 a4 vss 8f
cwa5 a5 vss 8f
cwa6 a6 vss 8f
cwa7 a7 vss 8f
cwa8 a8 vss 8f
cwa9 a9 vss 8f
cwa10 a10 vss 8f
cwa11 a11 vss 8f
cwa12 a12 vss 8f
cwa13 a13 vss 8f
cwa14 a14 vss 8f
cwa15 a15 vss 8f
cwa16 a16 vss 8f
cwa17 a17 vss 8f
cwa18 a18 vss 8f
cwa19 a19 vss 8f
cwa20 a20 vss 8f
cwa21 a21 vss 8f
cwa22 a22 vss 8f
cwa23 a23 vss 8f
cwa24 a24 vss 8f
cwa25 a25 vss 8f
cwa26 a26 vss 8f
cwa27 a27 vss 8f
cwa28 a28 vss 8f
cwa29 a29 vss 8f
cwa30 a30 vss 8f
cwa31 a31 vss 8f
cwa32 a32 vss 8f
cwb0 b0 vss 10f
cwb1 b1 vss 4f
cwb2 b2 vss 4f
cwb3 b3 vss 4f
cwb4 b4 vss 4f
cwb5 b5 vss 4f
cwb6 b6 vss 4f
cwb7 b7 vss 4f
cwb8 b8 vss 4f
cwb9 b9 vss 4f
cwb10 b10 vss 4f
cwb11 b11 vss 4f
cwb12 b12 vss 4f
cwb13 b13 vss 4f
cwb14 b14 vss 4f
cwb15 b15 vss 4f
cwb16 b16 vss 4f
cwb17 b17 vss 4f
cwb18 b18 vss 4f
cwb19 b19 vss 4f
cwb20 b20 vss 4f
cwb21 b21 vss 4f
cwb22 b22 vss 4f
cwb23 b23 vss 4f
cwb24 b24 vss 4f
cwb25 b25 vss 4f
cwb26 b26 vss 4f
cwb27 b27 vss 4f
cwb28 b28 vss 4f
cwb29 b29 vss 4f
cwb30 b30 vss 4f
cwb31 b31 vss 4f
cwb32 b32 vss 4f

* lap controller clock root and its wire, as routed by the flow
* The co-simulation bridges load nothing, so this stands for the routed logic.
cclk0 clk0 vss 20f

* bias rails along the stage row
cwvbp vbp vdda 20f
cwvbn vbn vss 20f

* logic outputs and close path
cwsh0 sel_hi0 vss 5f
cwsl0 sel_lo0 vss 5f
cwsh1 sel_hi1 vss 5f
cwsl1 sel_lo1 vss 5f
cwsh2 sel_hi2 vss 5f
cwsl2 sel_lo2 vss 5f
cwsh3 sel_hi3 vss 5f
cwsl3 sel_lo3 vss 5f
cwsh4 sel_hi4 vss 5f
cwsl4 sel_lo4 vss 5f
cwsh5 sel_hi5 vss 5f
cwsl5 sel_lo5 vss 5f
cwarmo arm_open vss 5f
cwarmc arm_close vss 5f
cwpol pol vss 5f
cwforce force_low vss 5f
cwhold hold vss 10f
cwpfdhold pfd_hold vss 5f
cwmout mout vss 2f

* vdda decoupling, 2 x 70 um x 70 um cmim
xcdec vdda vss cap_cmim w=70u l=70u m=2
.ends dator
