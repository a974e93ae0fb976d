* ring and bias kvco sweep

* drive supplies, hold and vctrl
vsupply vdda 0 {vdd}
vbiassupply vddbias 0 {vdd}
vground vss 0 0
vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
* Step vctrl by 0.1 V. Each step is long enough for settling plus two periods at ss_cold.
vsource vset 0 pwl(0 0 75n 0 75.05n 0.1 130n 0.1 130.05n 0.2 172n 0.2 172.05n 0.3
+ 204n 0.3 204.05n 0.4 231n 0.4 231.05n 0.5 256n 0.5 256.05n 0.6 281n 0.6 281.05n 0.7
+ 306n 0.7 306.05n 0.8 331n 0.8)
rsource vset vctrl 1k
iminsink imin vss 5u
ilssink ils vss 5u

* terminate itrack in an NMOS diode like the pump's
vtrack itrack itrackdiode 0
xtrack itrackdiode itrackdiode vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1

* instantiate bias and ring
xbias vddbias vss vctrl imin ils vbp vbn itrack bias
xring vdda vss vbp vbn hold
+ a[32] a[31] a[30] a[29] a[28] a[27] a[26] a[25] a[24] a[23] a[22] a[21] a[20]
+ a[19] a[18] a[17] a[16] a[15] a[14] a[13] a[12] a[11] a[10] a[9] a[8] a[7] a[6]
+ a[5] a[4] a[3] a[2] a[1] a[0]
+ b[32] b[31] b[30] b[29] b[28] b[27] b[26] b[25] b[24] b[23] b[22] b[21] b[20]
+ b[19] b[18] b[17] b[16] b[15] b[14] b[13] b[12] b[11] b[10] b[9] b[8] b[7] b[6]
+ b[5] b[4] b[3] b[2] b[1] b[0] ring

* load taps like the mux input, wires and logic gates
cloada0 a[0] vss 10f
cloada1 a[1] vss 10f
cloada2 a[2] vss 10f
cloada3 a[3] vss 10f
cloada4 a[4] vss 10f
cloada5 a[5] vss 10f
cloada6 a[6] vss 10f
cloada7 a[7] vss 10f
cloada8 a[8] vss 10f
cloada9 a[9] vss 10f
cloada10 a[10] vss 10f
cloada11 a[11] vss 10f
cloada12 a[12] vss 10f
cloada13 a[13] vss 10f
cloada14 a[14] vss 10f
cloada15 a[15] vss 10f
cloada16 a[16] vss 10f
cloada17 a[17] vss 10f
cloada18 a[18] vss 10f
cloada19 a[19] vss 10f
cloada20 a[20] vss 10f
cloada21 a[21] vss 10f
cloada22 a[22] vss 10f
cloada23 a[23] vss 10f
cloada24 a[24] vss 10f
cloada25 a[25] vss 10f
cloada26 a[26] vss 10f
cloada27 a[27] vss 10f
cloada28 a[28] vss 10f
cloada29 a[29] vss 10f
cloada30 a[30] vss 10f
cloada31 a[31] vss 10f
cloada32 a[32] vss 10f
cloadb0 b[0] vss 10f
cloadb1 b[1] vss 4f
cloadb2 b[2] vss 4f
cloadb3 b[3] vss 4f
cloadb4 b[4] vss 4f
cloadb5 b[5] vss 4f
cloadb6 b[6] vss 4f
cloadb7 b[7] vss 4f
cloadb8 b[8] vss 4f
cloadb9 b[9] vss 4f
cloadb10 b[10] vss 4f
cloadb11 b[11] vss 6f
cloadb12 b[12] vss 4f
cloadb13 b[13] vss 4f
cloadb14 b[14] vss 4f
cloadb15 b[15] vss 4f
cloadb16 b[16] vss 4f
cloadb17 b[17] vss 4f
cloadb18 b[18] vss 4f
cloadb19 b[19] vss 4f
cloadb20 b[20] vss 4f
cloadb21 b[21] vss 4f
cloadb22 b[22] vss 6f
cloadb23 b[23] vss 4f
cloadb24 b[24] vss 4f
cloadb25 b[25] vss 4f
cloadb26 b[26] vss 4f
cloadb27 b[27] vss 4f
cloadb28 b[28] vss 4f
cloadb29 b[29] vss 4f
cloadb30 b[30] vss 4f
cloadb31 b[31] vss 4f
cloadb32 b[32] vss 4f

.option method=gear
.control
save v(b[0]) v(xring.n[5]) v(xring.n[6]) v(b[5]) v(b[6]) v(vbn) v(vbp) v(vdda) i(vsupply) i(vbiassupply) i(vtrack)
tran 50p 331n
let half = mean(v(vdda)) / 2

* list segment starts
let start = vector(9)
let start[0] = 0
let start[1] = 75n
let start[2] = 130n
let start[3] = 172n
let start[4] = 204n
let start[5] = 231n
let start[6] = 256n
let start[7] = 281n
let start[8] = 306n
let stop = vector(9)
let stop[8] = 331n
let volts = vector(9) * 0.1
let freq = vector(9)
let skew = vector(9)
let tapskew = vector(9)
let bad = 0

* measure period and stage delays per segment
let i = 0
while i < 9
  if i < 8
    let stop[i] = start[i + 1]
  end
  let td = start[i] + 4n
  meas tran edge1 when v(b[0])=$&half rise=1 td=$&td
  meas tran edge2 when v(b[0])=$&half rise=2 td=$&td
  if edge2 > stop[i]
    echo "kvco: segment $&i too short for two periods"
    let bad = bad + 1
  end
  let freq[i] = 1e-6 / (edge2 - edge1)
  meas tran nfall when v(xring.n[5])=$&half fall=1 td=$&edge1
  meas tran nrise when v(xring.n[6])=$&half rise=1 td=$&nfall
  meas tran mrise when v(xring.n[5])=$&half rise=1 td=$&nrise
  meas tran mfall when v(xring.n[6])=$&half fall=1 td=$&mrise
  let skew[i] = ((nrise - nfall) - (mfall - mrise)) * 1e12
  meas tran brise when v(b[5])=$&half rise=1 td=$&edge1
  meas tran bfall when v(b[6])=$&half fall=1 td=$&brise
  meas tran cfall when v(b[5])=$&half fall=1 td=$&bfall
  meas tran crise when v(b[6])=$&half rise=1 td=$&cfall
  let tapskew[i] = ((bfall - brise) - (crise - cfall)) * 1e12
  let fnow = freq[i]
  let vnow = volts[i]
  let snow = skew[i]
  let tnow = tapskew[i]
  echo "kvco: vctrl $&vnow V, f $&fnow MHz, skew $&snow ps, tap skew $&tnow ps"
  let i = i + 1
end

* find the segment pair around 100 MHz
let k = -1
let i = 0
while i < 8
  if freq[i] < 100
    if freq[i + 1] >= 100
      let k = i
    end
  end
  let i = i + 1
end
if k < 0
  echo "kvco: 100 MHz not bracketed by the sweep"
  let bad = bad + 1
  let k = 0
end

* interpolate vctrl at lock
let x0 = volts[k]
let x1 = volts[k + 1]
let y0 = freq[k]
let y1 = freq[k + 1]
let vlock = x0 + (100 - y0) * (x1 - x0) / (y1 - y0)
let slope = (y1 - y0) / (x1 - x0)

* differentiate a parabola through the three nearest points
let m = k + 2
if k > 0
  if vlock - x0 < x1 - vlock
    let m = k - 1
  end
end
if m > 8
  let m = k - 1
end
let x2 = volts[m]
let y2 = freq[m]
let kvco = y0 * (2 * vlock - x1 - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (2 * vlock - x0 - x2) / ((x1 - x0) * (x1 - x2)) + y2 * (2 * vlock - x0 - x1) / ((x2 - x0) * (x2 - x1))

* interpolate skew and power at lock
let weight = (vlock - x0) / (x1 - x0)
let skewlock = skew[k] + weight * (skew[k + 1] - skew[k])
let tapskewlock = tapskew[k] + weight * (tapskew[k + 1] - tapskew[k])
let t1 = start[k] + 4n
let t2 = stop[k]
meas tran iring0 avg i(vsupply) from=$&t1 to=$&t2
meas tran ibias0 avg i(vbiassupply) from=$&t1 to=$&t2
meas tran itrack0 avg i(vtrack) from=$&t1 to=$&t2
let t1 = start[k + 1] + 4n
let t2 = stop[k + 1]
meas tran iring1 avg i(vsupply) from=$&t1 to=$&t2
meas tran ibias1 avg i(vbiassupply) from=$&t1 to=$&t2
meas tran itrack1 avg i(vtrack) from=$&t1 to=$&t2
let vsup = mean(v(vdda))
let ringpower = -(iring0 + weight * (iring1 - iring0)) * vsup * 1e6
let biaspower = -(ibias0 + weight * (ibias1 - ibias0)) * vsup * 1e6
let trackcurrent = (itrack0 + weight * (itrack1 - itrack0)) * 1e6

* report figures
let f_min_mhz = freq[0]
let vctrl_lock_v = vlock
let kvco_mhz_per_v = kvco
let kvco_secant_mhz_per_v = slope
let skew_ps = skewlock
let tap_skew_ps = tapskewlock
let ring_uw = ringpower
let bias_uw = biaspower
let itrack_ua = trackcurrent
let sweep_errors = bad
print f_min_mhz vctrl_lock_v kvco_mhz_per_v kvco_secant_mhz_per_v skew_ps tap_skew_ps ring_uw bias_uw itrack_ua sweep_errors
.endc
.end
