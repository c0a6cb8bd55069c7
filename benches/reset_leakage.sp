reset switch leakage, 200 us open into summing nodes of the converter's capacitance

* The OTA is left out, so each summing node floats on its own capacitance and the two
* nodes drift apart by the difference of their leakage. In the converter the OTA holds them
* together and that difference flows through C_FB instead, so the input-referred droop is
* the drift apart times the node capacitance over twice C_FB. During reset each output
* equals its summing node, and the nodes start 6 mV apart, above the largest OTA offset in
* 30 samples of the droop bench at fast_hot, because the leakage difference grows with it.

.param lsb=4.6875m opened=5u hold=200u offset=6m
.param unit_side=16.33u array_side=23.09u
.csparam opened={opened} hold={hold} lsb={lsb}

* supply and vcm through their sources' resistance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 200p
vss vss 0 0
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 20
ccm vcm 0 100p

* rst from a controller pin, 1 kOhm
vrst rst_drive 0 pwl(0 {vdd} {opened} {vdd} {opened+1n} 0)
rrst rst_drive rst 1k

* OTA outputs through its closed-loop output resistance, each at its summing node's level
voutp outp_source 0 {vcm+offset/2}
routp outp_source outp 1k
voutn outn_source 0 {vcm-offset/2}
routn outn_source outn 1k

* C_IN and the array from each summing node to nodes held by the references, C_FB to its
* output, each 16 or 8 units of 50 fF
vbottom bottom_source 0 {vcm}
rbottom bottom_source bottom 20
xinp sump bottom cap_cmim w={array_side} l={array_side}
xarrayp sump bottom cap_cmim w={array_side} l={array_side}
xfeedbackp sump outp cap_cmim w={unit_side} l={unit_side}
xinn sumn bottom cap_cmim w={array_side} l={array_side}
xarrayn sumn bottom cap_cmim w={array_side} l={array_side}
xfeedbackn sumn outn cap_cmim w={unit_side} l={unit_side}

xdut outp outn sump sumn vcm rst vdd vss reset_switch

* a second switch held closed, 1 uA through each side for its resistance
vclosed closed_drive 0 {vdd}
rclosed closed_drive closed 1k
vclosedp closedp_source 0 {vcm}
rclosedp closedp_source closedp 1k
vclosedn closedn_source 0 {vcm}
rclosedn closedn_source closedn 1k
itestp 0 testp 1u
itestn 0 testn 1u
xclosed closedp closedn testp testn vcm closed vdd vss reset_switch

.save v(sump) v(sumn) v(closedp) v(closedn) v(testp) v(testn)

.control
* The transient starts from zero charge with the supply ramp, so no operating point is needed.
let start = opened + 3u
let end = start + hold
let stop = end + 1u
tran 20n $&stop 0 200n uic
meas tran sump_start find v(sump) at=$&start
meas tran sump_end find v(sump) at=$&end
meas tran sumn_start find v(sumn) at=$&start
meas tran sumn_end find v(sumn) at=$&end
* 40 units on each node against 8 of C_FB
let apart = (sump_end - sumn_end) - (sump_start - sumn_start)
let droop = abs(apart)*40/8/2/lsb
let leak_p = 1e12*40*50f*(sump_end - sump_start)/hold
let leak_n = 1e12*40*50f*(sumn_end - sumn_start)/hold
let leak_difference = leak_p - leak_n
let drift = 1000*((sump_end + sumn_end) - (sump_start + sumn_start))/2
let across_p = v(testp) - v(closedp)
let across_n = v(testn) - v(closedn)
meas tran closed_p find across_p at=$&end
meas tran closed_n find across_n at=$&end
let resistance = 1e-3*max(closed_p, closed_n)/1u
echo "leakage_sump_pa = $&leak_p"
echo "leakage_sumn_pa = $&leak_n"
echo "leakage_difference_pa = $&leak_difference"
echo "sum_cm_drift_mv = $&drift"
echo "switch_kohm = $&resistance"
echo "droop_lsb = $&droop"
.endc
.end
