junco-level function, 8-bit mode from power-up, slow sine across a thermometer boundary

.include ../spice/junco_level.sp
.include harness.sp

.param ramp=2u clock_start=50n release=2.5u mode6=0 mode_time=1
.param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0

* idle at +302.3 mV (code 192, the boundary between thermometer units 11 and 12)
* until the power-up walk and the refresh after it are over, then one period of
* a 10.3 mV sine that crosses codes 191 to 194
.param idle=302.3m swing=10.3m period=30u start=42u
binp inp_source 0 v = vcm + 0.5*(idle + (time > start ? swing*sin(6.283185307*(time-start)/period) : 0))
binn inn_source 0 v = vcm - 0.5*(idle + (time > start ? swing*sin(6.283185307*(time-start)/period) : 0))

.save v(inp_source) v(inn_source)
.tran 20n 76u

.control
run
let input = v(inp_source) - v(inn_source)
wrdata input.txt input
eprvcd d_park d_ota_rst valid dir code7 code6 code5 code4 code3 code2 code1 code0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 > record.vcd
rusage time
.endc
.end
