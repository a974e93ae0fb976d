* pump up and down currents against vctrl

* drive supplies and the enable
vsupply vdda 0 {vdd}
vground vss 0 0
venable en 0 {vdd}

* One pump with up held on and one with down held on, each with its own bias, so that
* itrack follows vctrl as in the loop. Both outputs sit on the swept vctrl.
vset vset 0 0.4
vupout vset vctrlup 0
vdnout vset vctrldn 0
vonup upon 0 {vdd}
voffup upoff 0 0
xbiasup vdda vss vctrlup iminup ilsup vbpup vbnup itrackup bias
xpumpup vdda vss upon upoff upoff upon en vctrlup iminup ilsup itrackup cp
xbiasdn vdda vss vctrldn imindn ilsdn vbpdn vbndn itrackdn bias
xpumpdn vdda vss upoff upon upon upoff en vctrldn imindn ilsdn itrackdn cp

.control
dc vset 0.2 0.65 0.005
let up = -i(vupout)
let down = i(vdnout)
let imbalance = 200 * (up - down) / (up + down)

* print the currents and imbalance at the lock voltages of interest
foreach vnow 0.30 0.40 0.45 0.48 0.50 0.52 0.54 0.56 0.58 0.60
  meas dc iup find up at=$vnow
  meas dc idn find down at=$vnow
  meas dc imb find imbalance at=$vnow
  let upua = iup * 1e6
  let dnua = idn * 1e6
  echo "pumpdc: vctrl $vnow V, up $&upua uA, down $&dnua uA, imbalance $&imb %"
end

* find the highest vctrl with up and down within 1.5%
meas dc vbalanced when imbalance=-1.5 fall=last
meas dc vbalancedhigh when imbalance=1.5 rise=last
.endc
.end
