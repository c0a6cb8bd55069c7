.include ../spice/junco_level.sp
.include static_harness.sp

.param lsb=4.6875m opened=6u level={(code-128)*lsb} travel={span*lsb} rate={1*lsb/1u}
.param rising={opened+1.5u} peak={rising+2*travel/rate} falling={peak+2*travel/rate}
vinput input 0 pwl(0 {level-travel} {rising} {level-travel} {peak} {level+travel} {falling} {level-travel})

.save v(input) v(up) v(dn)
* The transient starts from zero charge (uic) where the supply ramp of static_harness.sp
* starts. The operating point with the supply at zero and the references already on
* forward-biases the switch wells, and at slow_cold ngspice fell back to a transient
* operating point that ran for tens of minutes.
* The step may grow to 100 ns between the comparators' edges: against 10 ns it took a third
* of the time points and moved the thresholds by 0.003 mV.
.tran 100n {falling+0.3u} uic

* each threshold is taken halfway between its rising and falling toggles, so that
* the comparators' delay cancels
.meas tran up_on find v(input) when v(up)={vdd/2} rise=1 from={rising} to={peak}
.meas tran up_off find v(input) when v(up)={vdd/2} fall=1 from={peak} to={falling+0.3u}
.meas tran dn_off find v(input) when v(dn)={vdd/2} fall=1 from={rising} to={peak}
.meas tran dn_on find v(input) when v(dn)={vdd/2} rise=1 from={peak} to={falling+0.3u}
.meas tran up_error_mv param='1000*((up_on+up_off)/2-level-lsb)'
.meas tran dn_error_mv param='1000*((dn_on+dn_off)/2-level+lsb)'
