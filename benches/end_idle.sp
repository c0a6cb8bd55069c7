* whole converter from power-up in 8-bit mode, idle input near one end of the range

.param ramp=2u clock_start=50n release=2.5u mode6=0 mode_time=1
.param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0
binp inp_source 0 v = {vcm} + 0.5*{idle}
binn inn_source 0 v = {vcm} - 0.5*{idle}

.save v(inp_source) v(inn_source)
.tran 20n {finish}

.control
run
let input = v(inp_source) - v(inn_source)
wrdata input.txt input
eprvcd d_park d_ota_rst valid dir code7 code6 code5 code4 code3 code2 code1 code0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 > record.vcd
rusage time
.endc
