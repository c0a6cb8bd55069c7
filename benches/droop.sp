junco-level droop, 200 us of idle input after a refresh with the residue at the window edge

.include ../spice/junco_level.sp
.include static_harness.sp

.param code=128 mode6=0 opened=8u lsb=4.6875m
.param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0

* 0.9 LSB above the level of code 128, just inside the up threshold
vinput input 0 {0.9*lsb}

.save v(xdut.xfrontend.outp) v(xdut.xfrontend.outn)
.tran 20n {opened+205u} 0 200n

.meas tran residue_start find par('(v(xdut.xfrontend.outn)-v(xdut.xfrontend.outp))/2') at={opened+3u}
.meas tran residue_end find par('(v(xdut.xfrontend.outn)-v(xdut.xfrontend.outp))/2') at={opened+203u}
.meas tran droop_lsb param='abs(residue_end-residue_start)/lsb'
.meas tran residue_start_lsb param='residue_start/lsb'
.end
