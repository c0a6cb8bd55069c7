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
tran 0.1n 103010n
let vd = v(sump) - v(sumn)
* sump - sumn = k (vin - vdac), k = c_in / c_total, so it falls as the code rises
meas tran v128 find vd at=390n
meas tran v129 find vd at=490n
meas tran v143 find vd at=1790n
meas tran v144 find vd at=1890n
let lsb = v128 - v129
let lsb_boundary = v143 - v144
let lsb_step_mv = 1000 * lsb
let lsb_step_boundary_mv = 1000 * lsb_boundary

* crossing, the last code below vin
let tcross = -1
meas tran tcross when vd=0 fall=1 from=400n to=2800n
let crossing_code = 128 + floor((tcross - 400n) / 100n)

* settling to 0.25 lsb of the final value, from the middle of the code edge
let err = abs(vd - v129)
let thr = 0.25 * abs(lsb)
let tset = -1
meas tran tset when err=thr fall=last from=400n to=490n
let settle_ns = (tset - 400.5n) * 1e9
let errb = abs(vd - v144)
let thrb = 0.25 * abs(lsb_boundary)
let tsetb = -1
meas tran tsetb when errb=thrb fall=last from=1800n to=1890n
let settle_boundary_ns = (tsetb - 1800.5n) * 1e9

* droop over 100 us with every switch static
meas tran vd0 find vd at=3000n
meas tran vd1 find vd at=103000n
meas tran vp0 find v(sump) at=3000n
meas tran vp1 find v(sump) at=103000n
meas tran vn0 find v(sumn) at=3000n
meas tran vn1 find v(sumn) at=103000n
let droop_uv = 1e6 * (vd1 - vd0)
let droop_p_uv = 1e6 * (vp1 - vp0)
let droop_n_uv = 1e6 * (vn1 - vn0)
let droop_lsb = (vd1 - vd0) / lsb

if tcross > 0
  print crossing_code
end
print lsb_step_mv lsb_step_boundary_mv
if tset > 0
  print settle_ns
end
if tsetb > 0
  print settle_boundary_ns
end
print droop_uv droop_p_uv droop_n_uv droop_lsb
.endc
.end
