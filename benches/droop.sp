junco-level droop, 200 us of idle input after a refresh with the residue at the window edge

* The residue sits 0.9 LSB above the level of each code, just inside the up threshold, at a
* code near each end of the range and at mid-scale. The three holds run one after another in
* the same mismatch sample. Only the difference of the two summing nodes' leakage moves the
* residue, through C_FB. Each node's leakage is its charge slope, the whole node capacitance
* times its own slope less C_FB times its output's slope, with the capacitors at their typical
* value, so the figure reads about 10% high at the fast corner and 10% low at the slow ones.

.include ../spice/junco_level.sp
.include static_harness.sp

* The project's reltol of 1e-4 holds here. With 3e-4, which took a sixth to a quarter less
* time, the supply ramp of slow_cold sample 1 stopped with a time step too small in a CI run
* with the 640 kOhm string and the 320 kOhm ladder.

.param code=128 mode6=0 opened=8u lsb=4.6875m
.param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0

* node capacitance, 40 units of cap_cmim and about 80 fF of wire, switch and OTA gate
.param unit=49f feedback={8*unit} node={40*unit+80f}
.csparam opened={opened} lsb={lsb} feedback={feedback} node={node}

* The step may grow to 1 us in the hold. Through the supply ramp and the return from the
* refresh a corner every 200 ns holds it shorter: a 4 us step across the return stopped
* ngspice at slow_cold.
vguard guard 0 pulse(0 1 0 200n 200n 0 400n {ceil((opened+3u)/400n)})
rguard guard 0 1meg

* the input ramps up with the supply
vinput input 0 pwl(0 0 1u {(code-128)*lsb+0.9*lsb})

.save v(xdut.xfrontend.outp) v(xdut.xfrontend.outn) v(xdut.xfrontend.sump) v(xdut.xfrontend.sumn)

.control
* The transient starts from zero charge everywhere (uic), where the supply ramp of
* static_harness.sp starts, so there is no operating point to find. The operating point with
* the supply at zero and the references already on forward-biases the switches' wells, and
* for half of the samples at fast_hot Newton reaches it only through gmin stepping.
let start = opened + 3u
let end = opened + 203u
let stop = end + 1u
let hold = end - start
let worst = 0
foreach level 128 8 248
  alterparam code = $level
  reset
  tran 20n $&stop 0 1u uic
  let residue = (v(xdut.xfrontend.outn) - v(xdut.xfrontend.outp))/2
  meas tran residue_start find residue at=$&start
  meas tran residue_end find residue at=$&end
  meas tran sump_start find v(xdut.xfrontend.sump) at=$&start
  meas tran sump_end find v(xdut.xfrontend.sump) at=$&end
  meas tran sumn_start find v(xdut.xfrontend.sumn) at=$&start
  meas tran sumn_end find v(xdut.xfrontend.sumn) at=$&end
  meas tran outp_start find v(xdut.xfrontend.outp) at=$&start
  meas tran outp_end find v(xdut.xfrontend.outp) at=$&end
  meas tran outn_start find v(xdut.xfrontend.outn) at=$&start
  meas tran outn_end find v(xdut.xfrontend.outn) at=$&end
  let droop = abs(residue_end - residue_start)/lsb
  * residue in LSB from its value at the start of the hold, for the datasheet's curve
  let droop_wave = (residue - residue_start)/lsb
  wrdata droop_code{$level}.txt droop_wave
  let residue_lsb = residue_start/lsb
  let leak_p = 1e12*(node*(sump_end - sump_start) - feedback*(outp_end - outp_start))/hold
  let leak_n = 1e12*(node*(sumn_end - sumn_start) - feedback*(outn_end - outn_start))/hold
  let leak_difference = leak_p - leak_n
  let drift = 1000*((sump_end + sumn_end) - (sump_start + sumn_start))/2
  let offset = 1000*(sump_start - sumn_start)
  echo "droop_code{$level}_lsb = $&droop"
  echo "residue_code{$level}_lsb = $&residue_lsb"
  echo "leakage_sump_code{$level}_pa = $&leak_p"
  echo "leakage_sumn_code{$level}_pa = $&leak_n"
  echo "leakage_difference_code{$level}_pa = $&leak_difference"
  echo "sum_cm_drift_code{$level}_mv = $&drift"
  echo "sump_less_sumn_code{$level}_mv = $&offset"
  if droop > worst
    let const.worst = droop
  end
end
echo "droop_lsb = $&worst"
.endc
.end
