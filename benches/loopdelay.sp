junco-level loop delay, steps to 1.25 LSB in both modes and both directions, timed from the input step

.include ../spice/junco_level.sp
.include harness.sp

.param ramp=2u clock_start=50n release=2.5u mode6=1 mode_time=24u
.param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0
.param lsb=4.6875m lsb6={4*lsb} edge=1n

* 6-bit steps at 16 and 20 us, a slow move back inside the window before the change to
* 8-bit mode at 24 us, 8-bit steps at 28 and 32 us, and at 180 us an 8-bit step whose
* sample starts the periodic refresh (150 us after the last one)
.param t6up=16u t6dn=20u t8up=28u t8dn=32u trefresh=180u
vinput input 0 pwl(0 {0.5*lsb}
+ {t6up} {0.5*lsb} {t6up+edge} {1.25*lsb6}
+ {t6dn} {1.25*lsb6} {t6dn+edge} {lsb6-1.25*lsb6}
+ {t6dn+2u} {lsb6-1.25*lsb6} {t6dn+3u} {0.5*lsb}
+ {t8up} {0.5*lsb} {t8up+edge} {1.25*lsb}
+ {t8dn} {1.25*lsb} {t8dn+edge} {lsb-1.25*lsb}
+ {trefresh} {lsb-1.25*lsb} {trefresh+edge} {1.25*lsb})
binp inp_source 0 v = {vcm} + 0.5*v(input)
binn inn_source 0 v = {vcm} - 0.5*v(input)

.save v(input) v(park) v(vdd) v(xdut.xfrontend.outp) v(xdut.xfrontend.outn)
.tran 5n {trefresh+4u}

.csparam t6up={t6up} t6dn={t6dn} t8up={t8up} t8dn={t8dn} trefresh={trefresh} lsb={lsb} lsb6={lsb6} edge={edge}
.control
run
let residue = (v(xdut.xfrontend.outn) - v(xdut.xfrontend.outp))/2
let half = vecmax(v(vdd))/2

* the crossing instant is where the input passes the threshold
let zero = 0
meas tran cross_6up when v(input)=$&lsb6 rise=1 from=$&t6up
meas tran cross_6dn when v(input)=$&zero fall=1 from=$&t6dn
meas tran cross_8up when v(input)=$&lsb rise=1 from=$&t8up
meas tran cross_8dn when v(input)=$&zero fall=1 from=$&t8dn
meas tran cross_8refresh when v(input)=$&lsb rise=1 from=$&trefresh

* settled within 0.25 LSB of the new level, input-referred residue (outn - outp)/2
let band6 = 0.5*lsb6
let band6n = -0.5*lsb6
let band8 = 0.5*lsb
let band8n = -0.5*lsb
let end_6dn = t6dn + 3.5u
let end_8dn = t8dn + 3.5u
let after_refresh_step = trefresh + edge
meas tran settle_6up when residue=$&band6 fall=last from=$&t6up to=$&t6dn
meas tran settle_6dn when residue=$&band6n rise=last from=$&t6dn to=$&end_6dn
meas tran settle_8up when residue=$&band8 fall=last from=$&t8up to=$&t8dn
meas tran settle_8dn when residue=$&band8n rise=last from=$&t8dn to=$&end_8dn

* the refresh parks the array, so the step into it is timed to its first settling
* and must still be settled when the park edge comes
meas tran settle_8refresh when residue=$&band8 fall=1 from=$&after_refresh_step
meas tran parked when v(park)=$&half rise=1 from=$&trefresh
let before_park = parked - 2n
meas tran residue_at_park find residue at=$&before_park

let delay_6up = 1e6*(settle_6up - cross_6up)
let delay_6dn = 1e6*(settle_6dn - cross_6dn)
let delay_8up = 1e6*(settle_8up - cross_8up)
let delay_8dn = 1e6*(settle_8dn - cross_8dn)
let delay_8refresh = 1e6*(settle_8refresh - cross_8refresh)
* larger of two as (a + b + |a - b|)/2
let delay_6b = (delay_6up + delay_6dn + abs(delay_6up - delay_6dn))/2
let delay_8step = (delay_8up + delay_8dn + abs(delay_8up - delay_8dn))/2
let delay_8b = (delay_8step + delay_8refresh + abs(delay_8step - delay_8refresh))/2
let settled = abs(residue_at_park/lsb - 0.25)
echo "delay_6up_us = $&delay_6up"
echo "delay_6dn_us = $&delay_6dn"
echo "delay_8up_us = $&delay_8up"
echo "delay_8dn_us = $&delay_8dn"
echo "delay_8refresh_us = $&delay_8refresh"
echo "delay_6b_us = $&delay_6b"
echo "delay_8b_us = $&delay_8b"
echo "settled_at_park_lsb = $&settled"
rusage time
.endc
.end
