* DATOR bench fixture

* supplies through 1 ohm, rising in 2 ns with en low
* The benches start from this power-up (uic) rather than from an operating point, which
* failed to converge at ss_cold and in some mismatch samples.
vsupa supa 0 pwl(0 0 2n {vdd})
rsupa supa vdda 1
vsupd supd 0 pwl(0 0 2n {vdd})
rsupd supd vddd 1

* 100 MHz reference from 50 ohm, 50 ps edges
* The ring is released on the 17th rising edge. Benches that start locked shift every later
* edge by ref_shift, so that the ring's first edges land at the locked phase. A run from
* the bench's own table takes ref_shift_table, and a run after a coarse run takes what
* that run found.
.param ref_shift = 0
vref refsrc reflate pulse(0 {vdd} 2n 50p 50p 4.95n 10n 17)
vreflate reflate 0 pulse(0 {vdd} {172e-9 + ref_shift} 50p 50p 4.95n 10n)
rref refsrc ref 50

* digital inputs through kit buffers
xbufen en_buf en_src vddd 0 sg13g2_buf_1
xbufoe oe_buf oe_src vddd 0 sg13g2_buf_1
xbufc0 code_buf0 code_src0 vddd 0 sg13g2_buf_1
xbufc1 code_buf1 code_src1 vddd 0 sg13g2_buf_1
xbufc2 code_buf2 code_src2 vddd 0 sg13g2_buf_1
xbufc3 code_buf3 code_src3 vddd 0 sg13g2_buf_1
xbufc4 code_buf4 code_src4 vddd 0 sg13g2_buf_1
xbufc5 code_buf5 code_src5 vddd 0 sg13g2_buf_1
xbufc6 code_buf6 code_src6 vddd 0 sg13g2_buf_1

xdut vdda vddd 0 ref en_buf oe_buf code_buf0 code_buf1 code_buf2 code_buf3 code_buf4 code_buf5 code_buf6
+ pulse frame dator

* gm-cell switch, 20 fF of gate: 12 um, scaled from 16.9 fF measured at 10 um at tt
xload 0 pulse 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
cframe frame 0 5f

* lap controller image, 300 ps clock to output
.model lapctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/lapctl.vvp"] delay=300p
