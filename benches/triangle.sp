junco-level triangle, 6-bit mode from power-up, 6 LSB peak to peak near 0.8 of full scale at 15 mV/us

.include ../spice/junco_level.sp
.include harness.sp

.param ramp=2u clock_start=50n release=2.5u mode6=1 mode_time=1
.param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0

* idle at the middle of the triangle (480 mV, 0.8 of full scale) until the power-up
* walk and the refresh after it are over, then two periods of 112.5 mV peak to peak
* at 15 mV/us. The trough between the periods is held for 375 ns so that the second
* period meets the delta-t timer at another phase.
.param middle=480m half=56.25m slope=15e3 phase=0 start={26u+phase} hold=375n
.param quarter={half/slope}
vinput input 0 pwl(0 {middle} {start} {middle} {start+quarter} {middle+half} {start+3*quarter} {middle-half}
+ {start+3*quarter+hold} {middle-half} {start+5*quarter+hold} {middle+half} {start+7*quarter+hold} {middle-half}
+ {start+8*quarter+hold} {middle})
binp inp_source 0 v = vcm + 0.5*v(input)
binn inn_source 0 v = vcm - 0.5*v(input)

.save v(inp_source) v(inn_source) v(vcm) v(vdd) v(ota_rst) v(xdut.xfrontend.sump) v(xdut.xfrontend.sumn)
.tran 20n {start+8*quarter+hold+1u}

* summing-node common mode when the reset switches first open
.control
run
let half = vecmax(v(vdd))/2
meas tran switches_open when v(ota_rst)=$&half fall=1
let sum_cm = (v(xdut.xfrontend.sump) + v(xdut.xfrontend.sumn))/2
meas tran sum_cm_open find sum_cm at=$&switches_open
let sum_cm_error = 1000*(sum_cm_open - v(vcm)[length(v(vcm))-1])
echo "sum_cm_error_mv = $&sum_cm_error"
let input = v(inp_source) - v(inn_source)
wrdata input.txt input
eprvcd d_park d_ota_rst valid dir code7 code6 code5 code4 code3 code2 code1 code0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 > record.vcd
rusage time
.endc
.end
