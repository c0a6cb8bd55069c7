ota loop stability, reset and tracking differential loops and cmfb loop

* Differential loops use Tian's double injection (a 0 V probe source and a current source)
* at the break between each summing node and its OTA input, so the DC operating point is kept.
* The CMFB loop has no pin to break at, so its loop gain comes from the closed-loop response
* of the output common mode to vcm at the OTA's vcm pin, T = H/(1 - H); the sense and
* reference devices of the replica pairs share their tails, so vcm enters where the output
* common mode does.

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vbot bot 0 {vcm}
vrsth rsth 0 {vdd}
vrstl rstl 0 0

* bias, 2 uA from a pmos mirror
iref pb 0 2u
xmpd pb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1 ib1 pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 ib2 pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp3 ib3 pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp4 ib4 pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset, differential loop
xota1 fn1 fp1 op1 on1 vcm ib1 rsth vdd vss ota
xsw1 op1 on1 sp1 sn1 vcm rsth vdd vss reset_switch
xfb1p sp1 op1 cap_cmim w=16.33u l=16.33u m=1
xfb1n sn1 on1 cap_cmim w=16.33u l=16.33u m=1
xin1p sp1 bot cap_cmim w=23.09u l=23.09u m=1
xin1n sn1 bot cap_cmim w=23.09u l=23.09u m=1
xar1p sp1 bot cap_cmim w=23.09u l=23.09u m=1
xar1n sn1 bot cap_cmim w=23.09u l=23.09u m=1
xcl1p op1 vss cap_cmim w=7.3u l=7.3u m=1
xcl1n on1 vss cap_cmim w=7.3u l=7.3u m=1
vx1p fp1 sp1 dc 0 ac 0.5
vx1n fn1 sn1 dc 0 ac 0.5 180
ix1p 0 fp1 dc 0 ac 0
ix1n 0 fn1 dc 0 ac 0 180

* tracking, differential loop; the inductor holds the summing nodes at their reset level
xota2 fn2 fp2 op2 on2 vcm ib2 rstl vdd vss ota
xsw2 op2 on2 sp2 sn2 vcm rstl vdd vss reset_switch
ldc2p op2 sp2 1e9
ldc2n on2 sn2 1e9
xfb2p sp2 op2 cap_cmim w=16.33u l=16.33u m=1
xfb2n sn2 on2 cap_cmim w=16.33u l=16.33u m=1
xin2p sp2 bot cap_cmim w=23.09u l=23.09u m=1
xin2n sn2 bot cap_cmim w=23.09u l=23.09u m=1
xar2p sp2 bot cap_cmim w=23.09u l=23.09u m=1
xar2n sn2 bot cap_cmim w=23.09u l=23.09u m=1
xcl2p op2 vss cap_cmim w=7.3u l=7.3u m=1
xcl2n on2 vss cap_cmim w=7.3u l=7.3u m=1
vx2p fp2 sp2 dc 0 ac 0.5
vx2n fn2 sn2 dc 0 ac 0.5 180
ix2p 0 fp2 dc 0 ac 0
ix2n 0 fn2 dc 0 ac 0 180

* cmfb loop in reset
vcm3 vcm3 0 dc {vcm} ac 1
xota3 sn3 sp3 op3 on3 vcm3 ib3 rsth vdd vss ota
xsw3 op3 on3 sp3 sn3 vcm rsth vdd vss reset_switch
xfb3p sp3 op3 cap_cmim w=16.33u l=16.33u m=1
xfb3n sn3 on3 cap_cmim w=16.33u l=16.33u m=1
xin3p sp3 bot cap_cmim w=23.09u l=23.09u m=1
xin3n sn3 bot cap_cmim w=23.09u l=23.09u m=1
xar3p sp3 bot cap_cmim w=23.09u l=23.09u m=1
xar3n sn3 bot cap_cmim w=23.09u l=23.09u m=1
xcl3p op3 vss cap_cmim w=7.3u l=7.3u m=1
xcl3n on3 vss cap_cmim w=7.3u l=7.3u m=1

* cmfb loop in tracking
vcm4 vcm4 0 dc {vcm} ac 1
xota4 sn4 sp4 op4 on4 vcm4 ib4 rstl vdd vss ota
xsw4 op4 on4 sp4 sn4 vcm rstl vdd vss reset_switch
ldc4p op4 sp4 1e9
ldc4n on4 sn4 1e9
xfb4p sp4 op4 cap_cmim w=16.33u l=16.33u m=1
xfb4n sn4 on4 cap_cmim w=16.33u l=16.33u m=1
xin4p sp4 bot cap_cmim w=23.09u l=23.09u m=1
xin4n sn4 bot cap_cmim w=23.09u l=23.09u m=1
xar4p sp4 bot cap_cmim w=23.09u l=23.09u m=1
xar4n sn4 bot cap_cmim w=23.09u l=23.09u m=1
xcl4p op4 vss cap_cmim w=7.3u l=7.3u m=1
xcl4n on4 vss cap_cmim w=7.3u l=7.3u m=1

.control
save fp1 fn1 sp1 sn1 fp2 fn2 sp2 sn2 op3 on3 op4 on4 vx1p#branch vx1n#branch vx2p#branch vx2n#branch
* voltage injection
ac dec 50 1k 1g
let tv1 = -(v(sp1) - v(sn1))/(v(fp1) - v(fn1))
let tv2 = -(v(sp2) - v(sn2))/(v(fp2) - v(fn2))
let h3 = (v(op3) + v(on3))/2
let h4 = (v(op4) + v(on4))/2
let tc3 = h3/(1 - h3)
let tc4 = h4/(1 - h4)
let tcdb3 = db(tc3)
let tcdb4 = db(tc4)
let tcph3 = 180/pi*cph(tc3)
let tcph4 = 180/pi*cph(tc4)
* current injection
alter vx1p acmag = 0
alter vx1n acmag = 0
alter vx2p acmag = 0
alter vx2n acmag = 0
alter ix1p acmag = 0.5
alter ix1n acmag = 0.5
alter ix2p acmag = 0.5
alter ix2n acmag = 0.5
ac dec 50 1k 1g
* i(vx) leaves the OTA input side toward the summing node
let ir1 = i(vx1p) - i(vx1n)
let ir2 = i(vx2p) - i(vx2n)
let ti1 = ir1/(1 - ir1)
let ti2 = ir2/(1 - ir2)
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let tdb1 = db(t1)
let tdb2 = db(t2)
let tph1 = 180/pi*cph(t1)
let tph2 = 180/pi*cph(t2)
let tcdb3 = ac1.tcdb3
let tcdb4 = ac1.tcdb4
let tcph3 = ac1.tcph3
let tcph4 = ac1.tcph4
* a failed measure keeps its old value, so each starts at -1 and is checked
let ugf1 = -1
let ugf2 = -1
let ugf3 = -1
let ugf4 = -1
let ph1 = -999
let ph2 = -999
let ph3 = -999
let ph4 = -999
meas ac ugf1 when tdb1=0 fall=1
meas ac ugf2 when tdb2=0 fall=1
meas ac ugf3 when tcdb3=0 fall=1
meas ac ugf4 when tcdb4=0 fall=1
if ugf1 > 0
  meas ac ph1 find tph1 at=ugf1
end
if ugf2 > 0
  meas ac ph2 find tph2 at=ugf2
end
if ugf3 > 0
  meas ac ph3 find tcph3 at=ugf3
end
if ugf4 > 0
  meas ac ph4 find tcph4 at=ugf4
end
let dc1 = tdb1[0]
let dc2 = tdb2[0]
let dc3 = tcdb3[0]
let dc4 = tcdb4[0]
echo "loop gain at 1 kHz, dB: reset $&dc1 tracking $&dc2 cm reset $&dc3 cm tracking $&dc4"
if ugf1 > 0 and ph1 > -999
  let pm1 = 180 + ph1
  let f1 = ugf1/1e6
  echo "phase_margin_reset_deg = $&pm1"
  echo "ugf_reset_mhz = $&f1"
end
if ugf2 > 0 and ph2 > -999
  let pm2 = 180 + ph2
  let f2 = ugf2/1e6
  echo "phase_margin_track_deg = $&pm2"
  echo "ugf_track_mhz = $&f2"
end
if ugf1 > 0 and ph1 > -999 and ugf2 > 0 and ph2 > -999
  let pm = pm1
  if pm2 < pm1
    let pm = pm2
  end
  echo "phase_margin_deg = $&pm"
end
if ugf3 > 0 and ph3 > -999 and ugf4 > 0 and ph4 > -999
  let pm3 = 180 + ph3
  let pm4 = 180 + ph4
  let f3 = ugf3/1e6
  let f4 = ugf4/1e6
  echo "cmfb loop: reset $&pm3 deg at $&f3 MHz, tracking $&pm4 deg at $&f4 MHz"
  let pmc = pm3
  if pm4 < pm3
    let pmc = pm4
  end
  echo "cm_phase_margin_deg = $&pmc"
end
.endc
.end
