junco-level datasheet
=====================

junco-level is a level-crossing analog-to-digital converter IP for IHP SG13G2. It takes a
differential input of 1.2 V peak-to-peak full scale around 0.7 V and registers a sample
only when the input has moved by one LSB since the last one, 4.6875 mV in 8-bit mode or
18.75 mV in 6-bit mode. Each sample gives the code of the level crossed, its direction and
the time since the previous sample in 1 us ticks. The loop delay from a crossing to the
settled DAC is 1 us or less.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vinp, vinn
     - analog in
     - differential input, common mode 0.7 V, 1.2 V peak-to-peak full scale
   * - vrefp, vrefn, vcm
     - analog in
     - references of 1.0 V, 0.4 V and 0.7 V
   * - iref
     - analog in
     - 2 uA bias current, sunk by the IP
   * - clk
     - in
     - 8 MHz clock
   * - rst_n
     - in
     - reset, active low, asserted asynchronously, released through a two-flop
       synchroniser on clk, at any time relative to clk
   * - mode6
     - in
     - 6-bit mode when high
   * - trim_up[4:0], trim_dn[4:0]
     - in
     - comparator trim, bit 4 the sign, set by the host
   * - code[7:0]
     - out
     - level crossed, 128 at mid-scale; in 6-bit mode a multiple of 4
   * - dt[7:0]
     - out
     - time since the previous sample in 1 us ticks, 0 to 255
   * - valid
     - out
     - one clock high with each sample
   * - dir
     - out
     - high for an upward crossing
   * - overrange
     - out
     - input beyond the range while the counter sits at an end
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typical
     - max
   * - vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - -40 C
     - 27 C
     - 105 C
   * - clock
     -
     - 8 MHz
     -
   * - vrefp, vrefn, vcm
     -
     - 1.0 V, 0.4 V, 0.7 V
     -
   * - iref
     -
     - 2 uA
     -
   * - input, differential
     - -0.6 V
     -
     - +0.6 V

The corners simulated are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot
(ss, 1.08 V, 105 C) and fast_hot (ff, 1.32 V, 105 C), with the resistor and capacitor
corners that go with each process corner.

References
----------

vrefp and vrefn load a 640 kOhm fine string and a 320 kOhm window ladder in parallel,
which draw a static 2.8 uA out of vrefp and into vrefn. Each sample draws charge as well,
since the array moves capacitors between the references. The thresholds of the
characteristics below hold with vrefp and vrefn each driven through 100 Ohm or less and
decoupled by 100 pF or more at the pins, which is how every bench drives them. A higher
source resistance is a gain error of about 6 uV per ohm at the ends of the range, which
the trim at mid-scale does not remove, and the threshold row was missed at 150 Ohm on the
worst of 30 mismatch samples at fast_hot. vcm draws a few nA of leakage at 105 C and a
little charge at each refresh, and the benches drive it through 20 Ohm with 100 pF.

.. list-table::
   :header-rows: 1

   * - load
     - vrefp
     - vrefn
     - vcm
   * - static current, typ (corners)
     - 2.85 uA out (2.56 to 3.11 uA)
     - 2.85 uA in (2.57 to 3.12 uA)
     - 3 nA or less
   * - 8-bit step inside a thermometer unit
     - 2 fC
     - 4 fC
     -
   * - 6-bit step
     - 15 to 17 fC
     - 14 to 16 fC
     -
   * - step across a thermometer boundary
     - 117 to 133 fC out
     - 119 to 134 fC in
     -
   * - refresh
     - 11 to 28 fC
     - 15 to 29 fC
     - up to 21 fC

The figures come from ``signoff sim signoff/junco.toml references --corner CORNER`` at the
four corners on 2026-12-24 at commit 2d28123 (transistors, with the OTA, reset switch and
comparators extracted and the string and ladder schematic), with 100 Ohm on vrefp and
vrefn. The charge of a step is the charge through the source in the 1.5 us after the step
less that in the 1.5 us before it. At a thermometer boundary it is about twice the charge
that the moving capacitors hold, and it leaves vrefp and enters vrefn in equal measure, so
part of it passes through a unit's switches while they change. With one boundary crossing
a microsecond it adds 0.12 uA to the static current.

Power
-----

Static power is the power that the supply and the references deliver to the IP at an idle
input, with the controller clocked at 8 MHz. The table gives it by part at typ from the
power bench of the run of ``bash .ci/run`` on 2026-12-24 at commit 0ec2f1e. A reference
that sinks current (vrefn, and vcm at an idle input) counts zero, since its source draws
power to sink it.

.. list-table::
   :header-rows: 1

   * - part
     - 8-bit mode
     - 6-bit mode
   * - analog supply, iref included
     - 113.3 uW
     - 111.8 uW
   * - references, vrefp, vrefn and vcm
     - 2.8 uW
     - 2.8 uW
   * - controller
     - 14.7 uW
     - 14.9 uW
   * - whole IP
     - 130.9 uW
     - 129.5 uW

The analog parts are averaged over 8 us of idle input after a refresh, in a transient of
the front end on transistors. The controller's part comes from its netlist after clock
tree synthesis in the stock flow, with wire loads estimated from the placement, the kit's
typical Liberty (1.2 V, 25 C) and OpenROAD's report_power. Its switching activity comes
from a gate-level logic run of an idle input over one periodic refresh interval (200.6 us,
which holds one refresh and one keep-alive sample), which must agree with the RTL on every
output at every clock. In a run of the whole flow outside CI on 2026-12-23, the routed
netlist with extracted parasitics gave 11.6 uW in 8-bit mode with the same activity, below
the 13.9 uW that the netlist after clock tree synthesis then gave, before the reset
synchroniser. The controller runs three clocks from the clk pin, two of them through the
kit's clock gate, so at an idle input only the tick prescaler and the synchronisers take
every edge, the time counters take one edge a tick, and the rest of the state takes an
edge only at a sample or a refresh. Of its power, 3.5 uW is in the clock network.

Operation
---------

A sample is registered on the second clock edge after a comparator fires: one edge for
the synchroniser, one for the counter, which moves the DAC on the same edge. valid is high
for that clock, code holds the new level, dir its direction and dt the time since the
previous sample. dt is the clock count since the previous sample with the remainder of
earlier samples, rounded to ticks of 8 clocks. The summed dt therefore stays within half a
tick of the time since reset, and each dt within 7/8 tick of its own interval. With no
crossing for 255 ticks the converter registers a keep-alive sample with the same code and
dt = 255.

In 8-bit mode the code moves by 1, in 6-bit mode by 4 with code[1:0] zero. A change of
mode6 takes effect through a refresh.

Refresh
-------

The summing nodes float while the converter tracks, so leakage slowly moves the residue.
A refresh parks C_IN on vcm and the array at mid-scale while the reset switches close for
three clocks, then returns both on one edge. The comparators are ignored from the start of
the refresh to four clocks after the return, 9 clocks in all. A refresh runs after
power-up, after a mode change, after a walk of 16 or more steps one way or over-range, and
periodically. The periodic refresh is due 150 us after the last one and starts three
clocks after a sample, once both comparators have released and the last interval was 15
clocks or more, so that it ends before a crossing at the same rate. From 200 us it may
also start once the input has been quiet for twice its last interval. At an idle input it
therefore comes every 200 us. On a steadily moving input it waits for such a gap: the
controller's bench saw gaps of up to 314 us on an 8-bit ramp of 1 LSB/us. No refresh runs
while overrange is high, so droop is not bounded then. The refresh after over-range ends
clears it.

Reset and power-up
------------------

rst_n is asserted asynchronously. As soon as it falls, with or without a clock, every flop
of the controller takes its reset value: ota_rst and park high, the array at mid-scale,
code 128, dt 0, and valid, dir, overrange and mode_sel low. The outputs hold these values
while rst_n stays low.

The release is synchronised to clk by two flops, so rst_n may rise at any time relative to
clk, and every flop of the controller, those on the gated clocks included, leaves reset on
the same edge. The controller starts on the third rising edge of clk after rst_n rises.
ota_rst and park then stay asserted for 64 clocks while the OTA and its common-mode loop
settle. park falls on the 67th rising edge after rst_n rises, 66 to 67 clock periods after
the rise, and ota_rst on the falling edge half a clock before. Until then code, dt, valid,
dir and overrange hold their reset values, and mode_sel takes the level of mode6. A rise
of rst_n within the setup and hold window of a clock edge is taken on that edge or on the
next, so that everything after it may come one clock later.

The code then starts at 128 and walks to the input one step per loop delay, about 64 us to
full scale in 8-bit mode, with ordinary samples of true dt. A refresh follows the walk.

Trim
----

Each threshold has a signed 5-bit trim, chosen at 27 C and 1.2 V in production and held by
the host. The Trim procedure document gives the steps and the offsets before and after
trim.

Characteristics
---------------

Each row is the specification's limit and the worst value over the corners typ, slow_cold,
slow_hot and fast_hot, and over 8 mismatch samples where the row has them, from the run of
``bash .ci/run`` on a clean clone on 2026-12-24 (commit 0ec2f1e). Extracted core means the
OTA, the reset switch and the comparators extracted from their layouts and the bias block,
array and ladder schematic. Model means the real-number model with its parameters from
block decks of the extracted core at the same corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - corner or sample
     - view
   * - loop delay, 8-bit mode, eight clock phases at codes 128, 136 and 143
     - 1 us or less
     - 0.665 us
     - slow_hot, 137 to 136
     - extracted core
   * - loop delay, 6-bit mode, at codes 128, 136 and 140 (stretch, missed)
     - 0.5 us or less
     - 0.566 us
     - slow_hot, 132 to 128
     - extracted core
   * - window threshold error after trim, 8-bit mode
     - 2.3 mV or less
     - 1.95 mV
     - fast_hot, sample 6
     - extracted core
   * - trim step, input-referred
     - 1.5 mV or less
     - 0.773 mV
     - slow_cold, sample 4
     - extracted core
   * - trim range less untrimmed offset
     - 0 mV or more
     - 5.71 mV
     - fast_hot, sample 7
     - extracted core
   * - triangle at 15 mV/us, 6-bit mode, missed and extra crossings, centred at 480 mV
     - 0
     - 0
     - every corner
     - extracted core
   * - triangle, delta-t error
     - 1 period or less
     - 0.75 period
     - every corner
     - extracted core
   * - droop over 200 us of idle input
     - 0.25 LSB or less
     - 0.0624 LSB
     - fast_hot, sample 2
     - extracted core
   * - static power of the whole IP, idle input, 8-bit mode
     - 160 uW or less
     - 130.9 uW
     - typ
     - extracted core and controller netlist
   * - same, 6-bit mode
     - 160 uW or less
     - 129.5 uW
     - typ
     - extracted core and controller netlist
   * - SNDR, -1 dBFS 100 Hz sine, 8-bit mode
     - 44 dB or more
     - 60.9 dB
     - slow_hot
     - model, exact and equal thresholds
   * - ENOB, same sine (stretch, missed with the thresholds 2.3 mV out in opposite
       directions)
     - 8 bits or more
     - 9.83 bits
     - slow_hot
     - model, exact and equal thresholds
   * - model loop delay against the transistors'
     - 15 % or less
     - 1.78 %
     - slow_cold
     - model and extracted core
   * - function from power-up, code error
     - 1 LSB or less
     - 0
     - typ
     - extracted core
   * - OTA phase margin, reset and tracking
     - 60 deg or more
     - 71.4 deg
     - fast_hot
     - extracted core
   * - CMFB phase margin
     - 45 deg or more
     - 66.9 deg
     - fast_hot
     - extracted core
   * - controller bench failures, reset unknown outputs
     - 0
     - 0 and 0
     - 37 cases
     - logic, Icarus
   * - controller setup slack at 8 MHz, 5% derate
     - 0 ns or more
     - 9.66 ns
     - slow, 1.08 V, 125 C
     - routed netlist
   * - controller hold slack, 5% derate
     - 0 ns or more
     - 0.107 ns
     - fast, 1.32 V, -40 C
     - routed netlist
   * - controller route violations
     - 0
     - 0
     - 
     - routed netlist

The triangle row holds for the placement of the converter's deck. The triangle is centred
at 480 mV, so its peaks pass the 6-bit levels at 525 mV and 431.25 mV by 0.6 and 0.4 LSB.
A peak that passes a level by a smaller part of an LSB stays past it for less than the loop
delay, and that crossing may not be taken.

The SNDR and ENOB rows above take the model with exact, equal up and down thresholds, as
the model bench runs it. The threshold row allows each threshold 2.3 mV from ideal after
trim. The same model at slow_hot with both trims at zero and the comparators' offsets set
so that the up threshold sits 2.3 mV high and the down threshold 2.3 mV low gave 48.5 dB
and 7.77 bits, which meets the SNDR row and misses the ENOB stretch row. With the up
threshold 2.3 mV low and the down threshold 2.3 mV high it gave 52.8 dB and 8.47 bits.
Those two runs took the model program and block parameters of ``signoff sim
signoff/junco.toml model --corner slow_hot`` on 2026-12-24 at commit 812083d and changed
only the offsets and trims. The other corners were not run with these thresholds.

Thirty mismatch samples at fast_hot and slow_cold, outside CI (``make mismatch30`` on
2026-12-24 at commit 10abc59, extracted core, 100 Ohm on vrefp and vrefn), gave a worst
threshold error after trim of 2.10 mV and a worst droop of 0.114 LSB, both at fast_hot
sample 26. One of the 60 trim runs (fast_hot sample 18) stopped on a time step too small
and has no figure. The design notes record those runs.

Noise
-----

The input-referred noise below is an estimate from ngspice .noise at typ, run with
``signoff sim benches/figures.toml noise --corner typ`` on 2026-12-23, integrated from
1 kHz to 10 MHz. The refresh resets the front end about every 200 us, and the
comparators and the 8 MHz sampling pass little above 10 MHz. It is not a transient noise
simulation.

.. list-table::
   :header-rows: 1

   * - source
     - referred to the converter input
   * - OTA in its tracking feedback
     - 193 uV rms (673 nV/rtHz at 1 kHz, 84 nV/rtHz at 100 kHz)
   * - one comparator
     - 86 uV rms (172 uV at its own input)
   * - both
     - 211 uV rms, 0.045 LSB
   * - through the OTA and the comparator's 1.32 MHz bandwidth
     - 102 uV rms, 0.022 LSB

The OTA deck takes the ideal capacitors of the stability bench, so the noise of the
switches and the ladder is left out.

Curves
------

Loop delay over the clock phase at typ between codes 128 and 129, from ``signoff sim
signoff/junco.toml loopdelay --corner typ`` on 2026-12-23 at commit c88869e, with the ota,
reset switch and comparators extracted, before the string and ladder took less current.
The characteristics above take the worst of three code places. Each step is timed from the instant the input crosses the threshold to the DAC
settled within 0.25 LSB.

.. image:: figures/loopdelay.png

Threshold error before and after trim over the 8 mismatch samples at typ, from
``signoff sim signoff/junco.toml trim --corner typ --samples 8`` on 2026-12-23 at commit
c88869e.

.. image:: figures/trim.png

Droop over 200 us of idle input after a refresh, at codes 8, 128 and 248, 8 mismatch
samples at typ, from ``signoff sim signoff/junco.toml droop --corner typ`` on 2026-12-23 at
commit c88869e.

.. image:: figures/droop.png

Output spectrum of the real-number model for a -1 dBFS 100 Hz sine in 8-bit mode, rebuilt
by linear interpolation through the crossed levels, from ``signoff sim signoff/junco.toml
model --corner typ`` on 2026-12-23 at commit c88869e (model with exact and equal
thresholds, its parameters from block decks of the extracted cells at typ). SNDR is
62.2 dB and ENOB 10.0, above the 8-bit quantisation because the rebuild interpolates
between crossings.

.. image:: figures/model_spectrum.png

Energy per sample against input activity at typ in 8-bit mode, supply and references, the
controller left out, from ``signoff sim benches/figures.toml activity --corner typ --out
build/figures/side`` on 2026-12-24 at commit eae6967 (transistors, with the ota, reset switch and
comparators extracted, the 640 kOhm string and 320 kOhm ladder, and a reference that sinks
current counted at zero). The idle power is 116.8 uW, and a sample adds 4 to 15 pJ over
the idle power of its segment, so the energy per sample is the static power over the rate of
samples.

.. list-table::
   :header-rows: 1

   * - input
     - samples a us
     - energy per sample
   * - idle
     - 0
     - static 116.8 uW
   * - 0.1 LSB/us
     - 0.093
     - 1270 pJ
   * - 0.3 LSB/us
     - 0.27
     - 440 pJ
   * - 1 LSB/us
     - 0.84
     - 143 pJ

.. image:: figures/activity.png

Input-referred noise density of the OTA and a comparator, from the noise run above.

.. image:: figures/noise.png

Layout
------

The OTA with its common-mode feedback, the reset switch and the comparator are drawn, each
from one Magic script, with common-centroid input pairs, dummies, guard rings and the two
sides mirrored about the centre. The array, ladder and bias block are schematic.

.. list-table::
   :header-rows: 1

   * - ota
     - reset_switch
     - comparator
   * - .. image:: figures/ota_layout.png
     - .. image:: figures/reset_switch_layout.png
     - .. image:: figures/comparator_layout.png
