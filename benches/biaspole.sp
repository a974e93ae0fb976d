* bias pole bench

* drive supplies, held ring and vctrl
vsupply vdda 0 {vdd}
vground vss 0 0
vhold hold 0 {vdd}
vsource vset 0 0.25
rsource vset vctrl 1k
iminsink imin vss 5u
ilssink ils vss 5u
vtrack itrack itrackdiode 0
xtrack itrackdiode itrackdiode vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1

* instantiate bias and held ring
xbias vdda vss vctrl imin ils vbp vbn itrack bias
xring vdda vss vbp vbn hold
+ a[32] a[31] a[30] a[29] a[28] a[27] a[26] a[25] a[24] a[23] a[22] a[21] a[20]
+ a[19] a[18] a[17] a[16] a[15] a[14] a[13] a[12] a[11] a[10] a[9] a[8] a[7] a[6]
+ a[5] a[4] a[3] a[2] a[1] a[0]
+ b[32] b[31] b[30] b[29] b[28] b[27] b[26] b[25] b[24] b[23] b[22] b[21] b[20]
+ b[19] b[18] b[17] b[16] b[15] b[14] b[13] b[12] b[11] b[10] b[9] b[8] b[7] b[6]
+ b[5] b[4] b[3] b[2] b[1] b[0] ring

* inject test currents, one node at a time
iinjshift vss xbias.shift dc 0 ac 0
iinjconv vss xbias.conv dc 0 ac 0
iinjvbn vss vbn dc 0 ac 0
iinjvbp vss vbp dc 0 ac 0

.control
save vbn vbp xbias.shift xbias.conv i(vtrack)
foreach vnow 0.25 0.35 0.45 0.55
  alter vsource = $vnow

  * read itrack at the operating point
  op
  let itr = i(vtrack) * 1e6
  echo "biaspole: vctrl $vnow V, itrack $&itr uA"

  * find each node's corner from its driving-point impedance
  alter @iinjshift[acmag] = 1
  ac dec 40 1meg 10g
  meas ac zlow find vdb(xbias.shift) at=1meg
  let level = zlow - 3
  meas ac corner when vdb(xbias.shift)=$&level fall=1
  let shiftpole = corner / 1e6
  echo "biaspole: vctrl $vnow V, shift pole $&shiftpole MHz"
  alter @iinjshift[acmag] = 0
  alter @iinjconv[acmag] = 1
  ac dec 40 1meg 10g
  meas ac zlow find vdb(xbias.conv) at=1meg
  let level = zlow - 3
  meas ac corner when vdb(xbias.conv)=$&level fall=1
  let convpole = corner / 1e6
  echo "biaspole: vctrl $vnow V, conv pole $&convpole MHz"
  alter @iinjconv[acmag] = 0
  alter @iinjvbn[acmag] = 1
  ac dec 40 1meg 10g
  meas ac zlow find vdb(vbn) at=1meg
  let level = zlow - 3
  meas ac corner when vdb(vbn)=$&level fall=1
  let vbnpole = corner / 1e6
  echo "biaspole: vctrl $vnow V, vbn pole $&vbnpole MHz"
  alter @iinjvbn[acmag] = 0
  alter @iinjvbp[acmag] = 1
  ac dec 40 1meg 10g
  meas ac zlow find vdb(vbp) at=1meg
  let level = zlow - 3
  meas ac corner when vdb(vbp)=$&level fall=1
  let vbppole = corner / 1e6
  echo "biaspole: vctrl $vnow V, vbp pole $&vbppole MHz"
  alter @iinjvbp[acmag] = 0
end
.endc
.end
