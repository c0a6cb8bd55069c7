ota alone in its tracking feedback, differential loop gain

* The reset switches are not part of this cell. With rst low they are open, so the
* inductors stand in for the last reset: they hold each summing node at its output's DC
* level and are open at every frequency shown.

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vbot bot 0 {vcm}
* source and input switch, reference and array switch
rinp inp bot 2k
rinn inn bot 2k
rrefp refp bot 1k
rrefn refn bot 1k
vrst rst 0 0

* bias, 2 uA through a pmos mirror
iref pb 0 2u
xmpd pb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1 ib pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xota fn fp op on vcm ib rst vdd vss ota
ldcp op sp 1e9
ldcn on sn 1e9
* Cu = 50 fF: C_FB 8 Cu, C_IN 16 Cu, array 16 Cu per side
xfbp sp op cap_cmim w=16.33u l=16.33u m=1
xfbn sn on cap_cmim w=16.33u l=16.33u m=1
xinp sp inp cap_cmim w=23.09u l=23.09u m=1
xinn sn inn cap_cmim w=23.09u l=23.09u m=1
xarp sp refp cap_cmim w=23.09u l=23.09u m=1
xarn sn refn cap_cmim w=23.09u l=23.09u m=1
* comparator inputs and wire, 80 fF per output
xclp op vss cap_cmim w=7.3u l=7.3u m=1
xcln on vss cap_cmim w=7.3u l=7.3u m=1
* loop break, Tian's double injection as in ota_stb.sp
vxp fp sp dc 0 ac 0.5
vxn fn sn dc 0 ac 0.5 180
ixp 0 fp dc 0 ac 0
ixn 0 fn dc 0 ac 0 180

.control
save op on sp sn fp fn vxp#branch vxn#branch vdd#branch
op
let idd = -i(vdd)*1e6
let vocm = (v(op) + v(on))/2
let vos = (v(op) - v(on))*1e3
echo "operating point: supply $&idd uA, output common mode $&vocm V, output difference $&vos mV"
* voltage injection
ac dec 50 1k 1g
let tv = -(v(sp) - v(sn))/(v(fp) - v(fn))
* current injection
alter vxp acmag = 0
alter vxn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = 0.5
ac dec 50 1k 1g
* i(vx) leaves the OTA input side toward the summing node
let ir = i(vxp) - i(vxn)
let ti = ir/(1 - ir)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let d = db(t)
let p = 180/pi*cph(t)
let lnf = ln(real(frequency))
let npts = length(lnf)
let dc = d[0]
echo "loop gain at 1 kHz $&dc dB"
* first falling 0 dB crossing, interpolated on log frequency
let ugf = 0
let pm = 0
let i = 1
while i < npts
  if d[i-1] > 0 and d[i] <= 0
    let x = d[i-1]/(d[i-1] - d[i])
    let ugf = exp(lnf[i-1] + x*(lnf[i] - lnf[i-1]))
    let ph = p[i-1] + x*(p[i] - p[i-1])
    * continuous phase may start a turn away from zero
    while ph > 0
      let ph = ph - 360
    end
    while ph <= -360
      let ph = ph + 360
    end
    let pm = 180 + ph
    break
  end
  let i = i + 1
end
* gain margin where the phase has fallen 180 degrees from its value at 1 kHz
let gm = 0
while i < npts
  if p[i] - p[0] <= -180
    let gm = -d[i]
    break
  end
  let i = i + 1
end
if ugf > 0
  let fu = ugf/1e6
  echo "ugf_mhz = $&fu"
  echo "gain_margin_db = $&gm"
  echo "phase_margin_deg = $&pm"
end
.endc
.end
