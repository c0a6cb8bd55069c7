comparator bench: threshold, trim step and range, delay, supply current

* supplies
Vddc vddc 0 {vdd}
Vdds vdds 0 {vdd}
Vcm cm 0 {vcm}

* bias as the bias block makes it, iref through an NMOS diode and a PMOS mirror
Iref vdds iref 2u
Xbn1 iref iref 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbn2 pbias iref 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbp1 pbias pbias vdds vdds sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbp2 ib pbias vdds vdds sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Window references of the 8-bit mode, one LSB either side of vcm, as the ladder's middle
* taps present them: 80 kOhm to its ends in common and two 2.5 kOhm units apart. Two
* separate 80 kOhm sources made the kick of the reference pair differential and slowed the
* comparator by 20 ns at small overdrive, which the converter does not show.
.param lsb=4.6875m
Rladder cm ladder 78.75k
Vrefp refp_s ladder {lsb}
Vrefn refn_s ladder {-lsb}
Rrefp refp_s refp 2.5k
Rrefn refn_s refn 2.5k

* residue drive, vd = 2 (vdp + vst) around vcm, 2 kOhm per side like the amplifier output
Vdp xp cm dc 0
Vst inp_s xp dc 0 pulse(-5m 1.15m 200n 1n 1n 10u 20u)
Ein cm inn_s inp_s cm 1
Rinp inp_s inp 2k
Rinn inn_s inn 2k

* static trim pins
Vt4 t4 0 dc 0
Vt3 t3 0 dc 0
Vt2 t2 0 dc 0
Vt1 t1 0 dc 0
Vt0 t0 0 dc 0

Xdut inp inn refp refn t4 t3 t2 t1 t0 out ib vddc 0 comparator

* controller input as load
Xldn 0 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xldp vdds out vdds vdds sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save v(vddc) v(out) v(refp) v(refn) i(vddc) v(xdut.gain)
op
let vh = v(vddc)
let half = vh / 2
let ref = 1000 * (v(refp) - v(refn))
set ref_mv = $&ref
set vhigh = $&vh
set vhalf = $&half
set failed = 0
set maxstep = 0
set first = 1

* codes -15 to -0 with t4 low, then +0 to +15 with t4 high, which raises the threshold
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let sgn = floor($index / 16)
  let mag = sgn * ($index - 16) + (1 - sgn) * (15 - $index)
  let b3 = floor(mag / 8)
  let b2 = floor(mag / 4) - 2 * floor(mag / 8)
  let b1 = floor(mag / 2) - 2 * floor(mag / 4)
  let b0 = mag - 2 * floor(mag / 2)
  let v4 = sgn * $vhigh
  let v3 = b3 * $vhigh
  let v2 = b2 * $vhigh
  let v1 = b1 * $vhigh
  let v0 = b0 * $vhigh
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  * out crosses vdd/2 where the gain stage's output crosses the level gstar at which the two
  * inverters turn, and no trim code moves gstar. The first code finds its threshold with
  * sweeps each finer and narrower, down to 1 uV, and takes gstar there. The gain node moves
  * about 0.8 V/mV and is straight near the threshold, so each later code takes one sweep of
  * 50 uV steps from 0.3 mV below to 1.2 mV above the last threshold (a code moves it by
  * about 0.65 mV), and its crossing of gstar lands within 0.0003 mV of the 1 uV sweep's.
  set found = 0
  if $first = 0
    let lo = $prev_fine - 0.3m
    let hi = $prev_fine + 1.2m
    dc vdp $&lo $&hi 50u
    let gain_first = v(xdut.gain)[0]
    let gain_last = v(xdut.gain)[length(v(xdut.gain)) - 1]
    if gain_first < $gstar
      if gain_last > $gstar
        let fine = 1
        meas dc fine when v(xdut.gain)=$gstar rise=1
        set found = 1
      end
    end
  end
  if $found = 0
    dc vdp -20m 30m 0.5m
    let coarse = 1
    meas dc coarse when v(out)=$vhalf rise=1
    if coarse > 0.5
      set failed = 1
      echo "no crossing at index $index"
      let coarse = 0
    end
    let lo = coarse - 0.6m
    let hi = coarse + 0.6m
    dc vdp $&lo $&hi 20u
    let middle = 1
    meas dc middle when v(out)=$vhalf rise=1
    if middle > 0.5
      set failed = 1
      echo "no middle crossing at index $index"
      let middle = 0
    end
    let lo = middle - 25u
    let hi = middle + 25u
    dc vdp $&lo $&hi 1u
    let fine = 1
    meas dc fine when v(out)=$vhalf rise=1
    if fine > 0.5
      set failed = 1
      echo "no fine crossing at index $index"
      let fine = 0
    end
    if $first = 1
      let gain_at = 0
      meas dc gain_at find v(xdut.gain) when v(out)=$vhalf rise=1
      set gstar = $&gain_at
    end
  end
  let thr = 2000 * fine
  let code = (2 * floor($index / 16) - 1) * abs(floor($index / 16) * ($index - 16) + (1 - floor($index / 16)) * (15 - $index))
  echo "code $&code threshold $&thr mV"
  if $first = 0
    let step = abs(thr - $prev)
    if step > $maxstep
      set maxstep = $&step
    end
  end
  set first = 0
  set prev = $&thr
  set prev_fine = $&fine
  if $index = 0
    set thr_m15 = $&thr
  end
  if $index = 31
    set thr_p15 = $&thr
  end
  if $index = 15
    set thr_zero = $&thr
  end
end

* delay at trim 0, from 10 mV below the threshold to 2.3 mV above it
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
let vset = $thr_zero / 2000
alter vdp dc = $&vset
* steps of up to 0.5 ns moved the delay by 0.007 ns against 0.2 ns
tran 0.2n 700n 0 0.5n
let tout = 1
meas tran tout when v(out)=$vhalf rise=1
let icmp = 1
meas tran icmp avg i(vddc) from=100n to=190n
if tout > 0.5
  set failed = 1
  echo "no output edge"
end
let delay = (tout - 200.5n) * 1e9
if tout < 200.5n
  set failed = 1
  echo "output switched before the step"
end

if $failed = 0
  let up = $thr_p15 - $thr_zero
  let down = $thr_zero - $thr_m15
  let range = up
  if down < up
    let range = down
  end
  let offset = $thr_zero - $ref_mv
  let icmpu = -1e6 * icmp
  let step_input = $maxstep / 2
  echo "threshold_mv = $thr_zero"
  echo "ref_mv = $ref_mv"
  echo "offset_mv = $&offset"
  echo "trim_step_residue_mv = $maxstep"
  echo "trim_step_input_mv = $&step_input"
  echo "trim_range_up_mv = $&up"
  echo "trim_range_down_mv = $&down"
  echo "trim_range_mv = $&range"
  echo "delay_ns = $&delay"
  echo "i_comparator_ua = $&icmpu"
end
.endc
.end
