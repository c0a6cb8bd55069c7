junco-level reference currents, static and charge per code step

.include ../spice/junco_level.sp
.include static_harness.sp

* the harness returns to code 127 after its refresh, then the deck steps the code
.param code=127 mode6=0 opened=8u lsb=4.6875m
.param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0
.csparam vdd={vdd} opened={opened}

* input near code 130, so the residue stays within a few LSB for codes 127 to 133
vinput input 0 {2*lsb}

.save i(vrefp_source) i(vrefn_source) i(vcm_source)

.control
* events 3 us apart: thermometer boundary 127 to 128 (a unit moves and the fine cap goes
* from tap 15 to tap 0), a 6-bit step 128 to 132, an 8-bit fine step 132 to 133, and a
* refresh that parks the array on 128 for 3 clocks and returns it to 133
let high = vdd
let opened1 = opened + 1n
let back = opened + 63.5n
let back0 = back - 1n
let back1 = back + 1n
let boundary = opened + 5u
let boundary1 = boundary + 1n
let coarse = boundary + 3u
let coarse1 = coarse + 1n
let fine = coarse + 3u
let fine1 = fine + 1n
let refresh = fine + 3u
let refresh1 = refresh + 1n
let opening = refresh + 375n
let opening1 = opening + 1n
let return = opening + 62.5n
let return1 = return + 1n
let stop = refresh + 3u

alter @vtherm7[pwl] = [ 0 $&high $&back $&high $&back1 0 $&boundary 0 $&boundary1 $&high ]
alter @vfine15[pwl] = [ 0 0 $&back 0 $&back1 $&high $&boundary $&high $&boundary1 0 ]
alter @vfine0[pwl] = [ 0 $&high $&back $&high $&back1 0 $&boundary 0 $&boundary1 $&high $&coarse $&high $&coarse1 0 $&refresh 0 $&refresh1 $&high $&return $&high $&return1 0 ]
alter @vfine4[pwl] = [ 0 0 $&coarse 0 $&coarse1 $&high $&fine $&high $&fine1 0 ]
alter @vfine5[pwl] = [ 0 0 $&fine 0 $&fine1 $&high $&refresh $&high $&refresh1 0 $&return 0 $&return1 $&high ]
alter @vreset[pwl] = [ 0 $&high $&opened $&high $&opened1 0 $&refresh 0 $&refresh1 $&high $&opening $&high $&opening1 0 ]
alter @vpark[pwl] = [ 0 $&high $&back0 $&high $&back 0 $&refresh 0 $&refresh1 $&high $&return $&high $&return1 0 ]

tran 10n $&stop

* Charge out of vrefp and vcm and into vrefn, at marks 1.5 us apart from 1.5 us before the
* first event, and 2 us before it for the static current. Each sum is interpolated between
* time points, since a .meas that misses its window keeps an old value.
let charge_vrefp = integ(-i(vrefp_source))
let charge_vrefn = integ(i(vrefn_source))
let charge_vcm = integ(-i(vcm_source))
let npoints = length(time)
let marks = vector(10)
let marks[0] = boundary - 2u
let k = 1
while k < 10
  let marks[k] = boundary + (k - 2) * 1.5u
  let k = k + 1
end
let at_vrefp = vector(10)
let at_vrefn = vector(10)
let at_vcm = vector(10)
let k = 0
while k < 10
  let when = marks[k]
  let i = floor(mean(time le when) * npoints + 0.5) - 1
  let part = (when - time[i]) / (time[i + 1] - time[i])
  let at_vrefp[k] = charge_vrefp[i] + part * (charge_vrefp[i + 1] - charge_vrefp[i])
  let at_vrefn[k] = charge_vrefn[i] + part * (charge_vrefn[i + 1] - charge_vrefn[i])
  let at_vcm[k] = charge_vcm[i] + part * (charge_vcm[i + 1] - charge_vcm[i])
  let k = k + 1
end

* static currents, out of vrefp and vcm and into vrefn, over 2 us of idle input
let vrefp_static_ua = 1e6 * (at_vrefp[2] - at_vrefp[0]) / 2u
let vrefn_static_ua = 1e6 * (at_vrefn[2] - at_vrefn[0]) / 2u
let vcm_static_ua = 1e6 * (at_vcm[2] - at_vcm[0]) / 2u
print vrefp_static_ua
print vrefn_static_ua
print vcm_static_ua

* Charge of each event in the 1.5 us after it, less that of the 1.5 us before it, so that
* the static current cancels. Positive is drawn out of the source, for vrefn too, where it
* opposes the static current.
let k = 2
foreach name boundary coarse fine refresh
  let q_vrefp_{$name}_fc = 1e15 * (at_vrefp[k + 1] - 2 * at_vrefp[k] + at_vrefp[k - 1])
  let q_vrefn_{$name}_fc = -1e15 * (at_vrefn[k + 1] - 2 * at_vrefn[k] + at_vrefn[k - 1])
  let q_vcm_{$name}_fc = 1e15 * (at_vcm[k + 1] - 2 * at_vcm[k] + at_vcm[k - 1])
  print q_vrefp_{$name}_fc
  print q_vrefn_{$name}_fc
  print q_vcm_{$name}_fc
  let k = k + 2
end
.endc
.end
