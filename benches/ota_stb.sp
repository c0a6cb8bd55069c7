ota loop stability, reset and tracking differential loops and cmfb loop

* Differential loops use Tian's method (double injection, a 0 V probe source and a current
* source, two ac runs) at the break between each summing node and its OTA input, so the DC
* operating point is kept. The CMFB loop closes inside the OTA with no pin to break it at, so
* its loop gain comes from the closed-loop response of the output common mode to an ac source
* on the OTA's vcm pin, T = H/(1 - H). vcm drives only the reference halves of the replica
* pairs, which share tails with the sense halves, so it enters the loop where the output
* common mode does. Against a Tian break inside a copy of the netlist this reads the margin
* 2 to 4 degrees high at all four corners.
* Comparator inputs and wire are 80 fF per output, as cap_cmim to vss.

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
let t3 = h3/(1 - h3)
let t4 = h4/(1 - h4)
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
let t3 = ac1.t3
let t4 = ac1.t4
let lnf = ln(real(frequency))
let npts = length(lnf)
* first falling 0 dB crossing of each loop, interpolated on log frequency;
* ugf stays 0 when a loop has none
let ugf = vector(4)*0
let pm = vector(4)*0
let dc = vector(4)*0
let k = 0
foreach n 1 2 3 4
  let d = db(t$n)
  let p = 180/pi*cph(t$n)
  let dc[k] = d[0]
  let i = 1
  while i < npts
    if d[i-1] > 0 and d[i] <= 0
      let x = d[i-1]/(d[i-1] - d[i])
      let ugf[k] = exp(lnf[i-1] + x*(lnf[i] - lnf[i-1]))
      let ph = p[i-1] + x*(p[i] - p[i-1])
      * continuous phase may start a turn away from zero
      while ph > 0
        let ph = ph - 360
      end
      while ph <= -360
        let ph = ph + 360
      end
      let pm[k] = 180 + ph
      break
    end
    let i = i + 1
  end
  let k = k + 1
end
let dc1 = dc[0]
let dc2 = dc[1]
let dc3 = dc[2]
let dc4 = dc[3]
echo "loop gain at 1 kHz in dB, reset $&dc1, tracking $&dc2, cm reset $&dc3, cm tracking $&dc4"
let pm1 = pm[0]
let pm2 = pm[1]
let pm3 = pm[2]
let pm4 = pm[3]
let f1 = ugf[0]/1e6
let f2 = ugf[1]/1e6
let f3 = ugf[2]/1e6
let f4 = ugf[3]/1e6
if f1 > 0
  echo "phase_margin_reset_deg = $&pm1"
  echo "ugf_reset_mhz = $&f1"
end
if f2 > 0
  echo "phase_margin_track_deg = $&pm2"
  echo "ugf_track_mhz = $&f2"
end
if f1 > 0 and f2 > 0
  let pmd = pm1
  if pm2 < pm1
    let pmd = pm2
  end
  echo "phase_margin_deg = $&pmd"
end
if f3 > 0 and f4 > 0
  echo "cmfb loop in reset $&pm3 deg at $&f3 MHz, in tracking $&pm4 deg at $&f4 MHz"
  let pmc = pm3
  if pm4 < pm3
    let pmc = pm4
  end
  echo "cm_phase_margin_deg = $&pmc"
end
.endc
.end
