* DATOR lap controller, RTL in Icarus
* The deck defines the d_cosim model lapctl_rtl: the path of the compiled image and the
* 300 ps clock-to-output delay.
* Threshold at half the supply: a band between in_low and in_high would hand Icarus
* an unknown on every clock edge, which it takes as a second edge.
.subckt lapctl vddd vss ref clk0 tap11 tap22 en oe code0 code1 code2 code3 code4 code5 code6
+ hold sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5
+ pol arm_open arm_close force_low frame pfd_hold

* input sampling
.model lapctl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
ain [ref clk0 tap11 tap22 en oe code0 code1 code2 code3 code4 code5 code6]
+ [d_ref d_clk0 d_tap11 d_tap22 d_en d_oe d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6] lapctl_in

* register image, 300 ps clock to output
acore [d_ref d_clk0 d_tap11 d_tap22 d_en d_oe d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6]
+ [d_hold d_sh0 d_sh1 d_sh2 d_sh3 d_sh4 d_sh5 d_sl0 d_sl1 d_sl2 d_sl3 d_sl4 d_sl5
+ d_pol d_armo d_armc d_force d_frame d_pfdhold] lapctl_rtl

* output drivers, 100 ps edges into the blocks' own input stages
* Until Icarus has evaluated its reset, each output stands at its reset value, so the
* operating point sees a held ring, a reset latch and one selected tap.
.model lapctl_out_high dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p)
.model lapctl_out_low dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
aouthigh [d_hold d_pfdhold d_sh0 d_sl0 d_force] [hold pfd_hold sel_hi0 sel_lo0 force_low] lapctl_out_high
aoutlow [d_sh1 d_sh2 d_sh3 d_sh4 d_sh5 d_sl1 d_sl2 d_sl3 d_sl4 d_sl5 d_pol d_armo d_armc d_frame]
+ [sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 pol arm_open arm_close frame]
+ lapctl_out_low
.ends lapctl
