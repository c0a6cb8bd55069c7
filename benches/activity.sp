junco-level energy per sample, idle input and three steady slopes in 8-bit mode

.include ../spice/junco_level.sp
.include harness.sp

.param ramp=2u clock_start=50n release=2.5u mode6=0 mode_time=1
.param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0

* The input idles half an LSB above mid-scale through the refresh after power-up, which
* ends near 13.3 us, and then rises at 0.1, 0.3 and 1 LSB/us, one sample an LSB. Each
* slope starts and ends half an LSB from a level and holds there for 1.5 us, so that the
* loop settles from its last sample inside the segment.
.param lsb=4.6875m hold=1.5u
.param idle_start=15u idle_end=21u
.param slow_start={idle_end} slow_end={slow_start+20u}
.param medium_start={slow_end+hold} medium_end={medium_start+40u/3}
.param fast_start={medium_end+hold} fast_end={fast_start+8u}
vinput input 0 pwl(0 {0.5*lsb} {slow_start} {0.5*lsb} {slow_end} {2.5*lsb} {medium_start} {2.5*lsb}
+ {medium_end} {6.5*lsb} {fast_start} {6.5*lsb} {fast_end} {14.5*lsb})
binp inp_source 0 v = vcm + 0.5*v(input)
binn inn_source 0 v = vcm - 0.5*v(input)

* valid is high for one clock with each sample
avalid [valid] [valid_level] drive

* power drawn from the supply and the three references, in W, a reference that sinks
* current at zero as in the power bench
bpower power 0 v = -v(supply)*i(vsupply) + max(0, -v(refp_source)*i(vrefp_source))
+ + max(0, -v(refn_source)*i(vrefn_source)) + max(0, -v(cm_source)*i(vcm_source))

.save v(power) v(valid_level)
.tran 20n {fast_end+hold+0.5u}

* energy in J and samples in each segment
.meas tran idle_energy integ v(power) from={idle_start} to={idle_end}
.meas tran slow_energy integ v(power) from={slow_start} to={slow_end+hold}
.meas tran medium_energy integ v(power) from={medium_start} to={medium_end+hold}
.meas tran fast_energy integ v(power) from={fast_start} to={fast_end+hold}
.meas tran idle_valid integ v(valid_level) from={idle_start} to={idle_end}
.meas tran slow_valid integ v(valid_level) from={slow_start} to={slow_end+hold}
.meas tran medium_valid integ v(valid_level) from={medium_start} to={medium_end+hold}
.meas tran fast_valid integ v(valid_level) from={fast_start} to={fast_end+hold}

* samples, segment length in us, and energy in pJ, in all and per sample; the dynamic part
* leaves out the idle power over the segment
.meas tran idle_samples param='floor(idle_valid/(vdd*125n) + 0.5)'
.meas tran slow_samples param='floor(slow_valid/(vdd*125n) + 0.5)'
.meas tran medium_samples param='floor(medium_valid/(vdd*125n) + 0.5)'
.meas tran fast_samples param='floor(fast_valid/(vdd*125n) + 0.5)'
.meas tran idle_pj param='1e12*idle_energy'
.meas tran slow_pj param='1e12*slow_energy'
.meas tran medium_pj param='1e12*medium_energy'
.meas tran fast_pj param='1e12*fast_energy'
.meas tran idle_us param='1e6*(idle_end - idle_start)'
.meas tran slow_us param='1e6*(slow_end + hold - slow_start)'
.meas tran medium_us param='1e6*(medium_end + hold - medium_start)'
.meas tran fast_us param='1e6*(fast_end + hold - fast_start)'
.meas tran idle_uw param='idle_pj/idle_us'
.meas tran slow_pj_per_sample param='slow_pj/slow_samples'
.meas tran medium_pj_per_sample param='medium_pj/medium_samples'
.meas tran fast_pj_per_sample param='fast_pj/fast_samples'
.meas tran slow_dynamic_pj param='(slow_pj - idle_uw*slow_us)/slow_samples'
.meas tran medium_dynamic_pj param='(medium_pj - idle_uw*medium_us)/medium_samples'
.meas tran fast_dynamic_pj param='(fast_pj - idle_uw*fast_us)/fast_samples'

.end
