cdac passive mapping check
.include ../spice/cdac.sp

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp_pad 0 {vrefp}
rrefp vrefp_pad vrefp 20
vrefn vrefn_pad 0 {vrefn}
rrefn vrefn_pad vrefn 20
vvcm vcm_pad 0 {vcm}
rvcm vcm_pad vcm 20

* input vin = +100 mV through 1 kOhm
vinp vinp_src 0 {vcm+0.05}
rinp vinp_src vinp 1k
vinn vinn_src 0 {vcm-0.05}
rinn vinn_src vinn 1k

* ota outputs held at vcm, the passive stand-in
routp outp vcm_pad 100
routn outn vcm_pad 100

* summing nodes held at vcm until 100 ns
vhold hold 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xholdp sump hold vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdn sumn hold vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vpark park 0 pwl(0 {vdd} 150n {vdd} 151n 0)

* code 128 until 400 ns, then one step up every 100 ns to 152
vtherm0 therm0 0 {vdd}
vtherm1 therm1 0 {vdd}
vtherm2 therm2 0 {vdd}
vtherm3 therm3 0 {vdd}
vtherm4 therm4 0 {vdd}
vtherm5 therm5 0 {vdd}
vtherm6 therm6 0 {vdd}
vtherm7 therm7 0 {vdd}
vtherm8 therm8 0 pwl(0n 0 1900n 0 1901n {vdd})
vtherm9 therm9 0 0
vtherm10 therm10 0 0
vtherm11 therm11 0 0
vtherm12 therm12 0 0
vtherm13 therm13 0 0
vtherm14 therm14 0 0
vfine0 fine0 0 pwl(0n {vdd} 400n {vdd} 401n 0 1900n 0 1901n {vdd} 2000n {vdd} 2001n 0)
vfine1 fine1 0 pwl(0n 0 400n 0 401n {vdd} 500n {vdd} 501n 0 2000n 0 2001n {vdd} 2100n {vdd} 2101n 0)
vfine2 fine2 0 pwl(0n 0 500n 0 501n {vdd} 600n {vdd} 601n 0 2100n 0 2101n {vdd} 2200n {vdd} 2201n 0)
vfine3 fine3 0 pwl(0n 0 600n 0 601n {vdd} 700n {vdd} 701n 0 2200n 0 2201n {vdd} 2300n {vdd} 2301n 0)
vfine4 fine4 0 pwl(0n 0 700n 0 701n {vdd} 800n {vdd} 801n 0 2300n 0 2301n {vdd} 2400n {vdd} 2401n 0)
vfine5 fine5 0 pwl(0n 0 800n 0 801n {vdd} 900n {vdd} 901n 0 2400n 0 2401n {vdd} 2500n {vdd} 2501n 0)
vfine6 fine6 0 pwl(0n 0 900n 0 901n {vdd} 1000n {vdd} 1001n 0 2500n 0 2501n {vdd} 2600n {vdd} 2601n 0)
vfine7 fine7 0 pwl(0n 0 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0 2600n 0 2601n {vdd} 2700n {vdd} 2701n 0)
vfine8 fine8 0 pwl(0n 0 1100n 0 1101n {vdd} 1200n {vdd} 1201n 0 2700n 0 2701n {vdd})
vfine9 fine9 0 pwl(0n 0 1200n 0 1201n {vdd} 1300n {vdd} 1301n 0)
vfine10 fine10 0 pwl(0n 0 1300n 0 1301n {vdd} 1400n {vdd} 1401n 0)
vfine11 fine11 0 pwl(0n 0 1400n 0 1401n {vdd} 1500n {vdd} 1501n 0)
vfine12 fine12 0 pwl(0n 0 1500n 0 1501n {vdd} 1600n {vdd} 1601n 0)
vfine13 fine13 0 pwl(0n 0 1600n 0 1601n {vdd} 1700n {vdd} 1701n 0)
vfine14 fine14 0 pwl(0n 0 1700n 0 1701n {vdd} 1800n {vdd} 1801n 0)
vfine15 fine15 0 pwl(0n 0 1800n 0 1801n {vdd} 1900n {vdd} 1901n 0)

xdut vinp vinn sump sumn outp outn vrefp vrefn vcm
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ park vdd vss cdac

.control
save sump sumn
* tmax 10 ns lets the idle part run; the pwl corners force fine steps at every edge
tran 0.1n 103100n 0 10n
let vd = v(sump) - v(sumn)
let npoints = length(time)

* sump - sumn = k (vin - vdac), k = c_in / c_total, so it falls as the code rises
* settled value of each code, 10 ns before the next edge (no meas, so nothing can fail silently)
let settled = vector(25)
let k = 0
while k <= 24
  let tk = 390n + k * 100n
  let i = floor(mean(time le tk) * npoints + 0.5) - 1
  let settled[k] = vd[i]
  let k = k + 1
end
let lsb = settled[0] - settled[1]
let lsb_boundary = settled[15] - settled[16]
let lsb_step_mv = 1000 * lsb
let lsb_step_boundary_mv = 1000 * lsb_boundary
let lsb_min_mv = 1000 * vecmin(settled[0,23] - settled[1,24])
let lsb_max_mv = 1000 * vecmax(settled[0,23] - settled[1,24])

* crossing code, the last code whose settled sump - sumn is still positive
let crossing_code = -1
let k = 0
while k < 24
  if settled[k] > 0
    if settled[k + 1] <= 0
      let crossing_code = 128 + k
    end
  end
  let k = k + 1
end

* settling to 0.25 lsb of the settled value, from the middle of the code edge:
* the last sample outside the band, interpolated to the band edge
let thr = 0.25 * lsb
let settle = vector(25)
let found = 0
let k = 1
while k <= 24
  let t1 = 400n + (k - 1) * 100n
  let t2 = t1 + 90n
  let err = abs(vd - settled[k])
  let tlast = vecmax(time * (err gt thr) * (time ge t1) * (time le t2))
  if tlast > t1
    let i = floor(mean(time le tlast) * npoints + 0.5) - 1
    let tset = time[i] + (time[i + 1] - time[i]) * (err[i] - thr) / (err[i] - err[i + 1])
    let settle[k] = (tset - t1) * 1e9 - 0.5
    let found = found + 1
  end
  let k = k + 1
end
let settle_ns = settle[1]
let settle_boundary_ns = settle[16]
let settle_worst_ns = vecmax(settle)

* droop over 100 us with every switch static
let i0 = floor(mean(time le 3100n) * npoints + 0.5) - 1
let i1 = npoints - 1
let droop_uv = 1e6 * (vd[i1] - vd[i0])
let droop_p_uv = 1e6 * (v(sump)[i1] - v(sump)[i0])
let droop_n_uv = 1e6 * (v(sumn)[i1] - v(sumn)[i0])
let droop_us = 1e6 * (time[i1] - time[i0])
let droop_lsb = (vd[i1] - vd[i0]) / lsb

if crossing_code > 0
  print crossing_code
end
print lsb_step_mv lsb_step_boundary_mv lsb_min_mv lsb_max_mv
if found = 24
  print settle_ns settle_boundary_ns settle_worst_ns
end
print droop_us droop_uv droop_p_uv droop_n_uv droop_lsb
.endc
.end
