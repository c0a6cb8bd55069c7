Trim procedure
==============

Each window comparator has a signed 5-bit current trim in its load, set on the pins
trim_up[4:0] and trim_dn[4:0]. Bit 4 is the sign and bits 3 to 0 the magnitude, so a code
runs from -15 to +15. The host holds the two codes for the life of the part. They are
chosen once in production at 27 C and 1.2 V and then held over supply and temperature.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - temperature
     - 27 C
   * - vdd
     - 1.2 V
   * - vrefp, vrefn, vcm
     - 1.0 V, 0.4 V, 0.7 V
   * - source of vrefp and vrefn
     - 100 Ohm or less each, 100 pF or more at the pins
   * - clock
     - 8 MHz
   * - mode6
     - low (8-bit mode, LSB 4.6875 mV)
   * - input slope while a threshold is taken
     - 0.02 LSB/us (94 uV/us) or less

A threshold is taken within 100 us of a refresh, half the time over which droop is held
to 0.25 LSB. The input at the first sample past the threshold, less the
slope times 0.5 us of loop delay, is the measured threshold. At 0.02 LSB/us the spread of
the loop delay over the clock phase adds less than 0.03 mV.

Steps
-----

1. Set both trim codes to 0. Hold the input 0.5 LSB below mid-scale and release rst_n.
   After the power-up walk and its refresh the code reads 128.
2. Ramp the input up past the up threshold of code 128. The sample to code 129 gives the
   up threshold. Ramp it back down past the down threshold of code 129. The sample to
   code 128 gives the down threshold. Each threshold less its ideal value (one LSB from
   the level, so 4.6875 mV and 0 mV) is that comparator's untrimmed offset, referred to the
   input.
3. Repeat step 2 with both codes at +15 and then at -15. The change of each threshold from
   its untrimmed value is that comparator's range in each direction.
4. For each comparator take the direction whose range opposes the offset, and the code of
   that sign whose magnitude is the offset over the range times 15, rounded and held to 15.
5. Check the range. A part passes only if, for each comparator, the smaller of its two
   ranges is at least its untrimmed offset, so that an offset of either sign would have
   been covered. Measuring both directions replaces the assumption that they are equal.
6. Set the chosen codes and take both thresholds again at codes 4, 128 and 252 (the input
   near -0.58 V, 0 V and +0.58 V). Every one must lie within 2.3 mV of its ideal value.
7. Store the two codes with the part.

Trim step and drift
-------------------

The trim unit current follows the input pair's gm over temperature, so a code set at 27 C
moves the threshold at 105 C by about the same voltage as at 27 C. The largest
input-referred step over all 32 codes is 1.5 mV or less at every corner (row trim_step).
With the codes held from 27 C, the trimmed thresholds at the corners stay within 2.3 mV
(row threshold_error_8b, 8 mismatch samples in CI, and 30 samples at fast_hot and
slow_cold in the mismatch run that the design notes record). The thresholds of one part
move together by up to 2.4 mV between codes 4 and 252, which step 6 takes in. In the run
that the design notes record (typ, samples 1 to 6, references through 0, 20 and 100 Ohm)
the capacitors, C_IN against the array, gave -1.25 to +0.77 mV of it, and the references'
source 1.11 mV at 100 Ohm, about 6 uV an ohm. A source above 100 Ohm therefore moves the
thresholds at the range ends, which the trim at mid-scale does not see.

Simulated trim
--------------

The trim bench (``benches/trim.py``) runs steps 1 to 6 on transistors with the array held
at each code by a static harness instead of the converter loop. It takes each threshold
halfway between the comparator's rising and falling toggles on a 1 LSB/us ramp, which
cancels the comparator's delay. The ramped production method of step 2 with the converter
running has not been simulated. The table gives the offsets before and after trim for the
8 mismatch samples at typ of the CI run of 2026-12-24 at commit f421cec (tt, 27 C, 1.2 V,
schematic with the ota, reset_switch and comparator extracted, vrefp and vrefn through
100 Ohm). After trim the errors are at code 128.

.. list-table::
   :header-rows: 1

   * - sample
     - up offset before (mV)
     - down offset before (mV)
     - trim_up
     - trim_dn
     - up error after (mV)
     - down error after (mV)
     - worst after, codes 4 to 252 (mV)
   * - 1
     - 0.45
     - 0.43
     - +1
     - -1
     - -0.20
     - -0.19
     - 0.60
   * - 2
     - -1.51
     - -1.67
     - -2
     - +3
     - -0.29
     - 0.23
     - 0.67
   * - 3
     - 0.20
     - -0.65
     - 0
     - +1
     - 0.20
     - -0.01
     - 0.53
   * - 4
     - 0.19
     - -0.92
     - 0
     - +1
     - 0.19
     - -0.27
     - 0.56
   * - 5
     - -0.75
     - -1.21
     - -1
     - +2
     - -0.15
     - 0.07
     - 0.63
   * - 6
     - 0.66
     - 0.18
     - +1
     - 0
     - 0.01
     - 0.17
     - 1.54
   * - 7
     - -2.29
     - -1.56
     - -4
     - +3
     - 0.11
     - 0.31
     - 0.53
   * - 8
     - 0.33
     - 0.20
     - +1
     - 0
     - -0.31
     - 0.20
     - 0.95

Before trim the offsets span -2.29 to +0.66 mV. After trim they lie within 0.31 mV at code
128, about half the trim step of 0.63 to 0.67 mV. The worst error over codes 4, 128 and
252 is 1.54 mV (sample 6 at code 4), where the code dependence adds to the trim's
quantisation. Every sample's smaller range exceeds its offset by 6.75 mV or more.
A positive code moves the up threshold down and the down threshold up, since the down
comparator sees the residue inverted.
