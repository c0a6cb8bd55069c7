Design notes
============

Each note records a design failure met while building the converter, with its cause and
the fix that was kept. Figures come from the block benches run while designing
(``signoff sim`` on the schematic at the corner named), unless a note names another run.

Controller and co-simulation
----------------------------

Co-simulation hung on a wide output vector
   ngspice's Icarus bridge (d_cosim with ``simulation="ivlng"``) stopped at the first time
   point whenever a port was wider than 32 bits. The controller has 53 output pins, so the
   wrapper ``controller_cosim`` keeps one input vector and splits the outputs into two
   vectors of 32 and 21 bits. A second bridge instance loading its own copy of the
   controller crashed ngspice, because Icarus runs one simulation a process.

Delta-t error of nearly one period from truncation
   Counting whole 1 us ticks between samples loses up to a tick at each end, so a delay
   difference of a few tens of nanoseconds between an up and a down threshold already
   gives an error above one period. dt is now the clock count since the previous sample,
   rounded to ticks with the remainder carried to later samples.

A time base that dropped its remainder
   The first rounding kept each dt within five clocks of its own clock count and held the
   carried remainder within 60 clocks. An interval of 10 clocks then always gave dt = 1,
   the remainder grew by two clocks a sample until it saturated, and the rest was lost, so
   crossings every 1.25 us lost a quarter tick a sample. dt is now the clock count plus
   the carried remainder, rounded to the nearest tick, and the new remainder (4 clocks
   back to 3 ahead) is carried whole. The summed dt since reset then stays within half a
   tick of the clock count, and between any two samples within 7/8 tick, at the price of
   up to 7/8 tick on a single dt. The keep-alive sample comes once the count with its
   remainder rounds to 255 ticks.

A refresh on every sixteenth crossing of a slope
   The walk rule counted 16 steps one way, each within 24 clocks of the last, so it also
   fired on any slope faster than 1 LSB per 3 us, and the refresh after it started 16
   clocks after the last sample, just before the next crossing of such a slope. A step now
   counts towards a walk only when it comes on the first clock after the blanking of the
   step before, which means that a comparator stayed asserted and the loop is slewing. A
   step that comes later is tracking and ends the run. The refresh after a walk, and the
   periodic one, start three clocks after a sample only where both comparators have
   released and the last interval is at least 15 clocks, so that the 9 clocks in which the
   refresh blinds the comparators end before a crossing at the same rate. After a walk
   with no sample the refresh waits 180 clocks in 8-bit mode and 720 in 6-bit mode, the
   time a slope of 0.05 LSB/us takes to cross. From 200 us a periodic refresh may also
   start once the input has been quiet for twice its last interval, and no refresh starts
   within 10 clocks of a keep-alive sample.

An idle input refreshed every 255 us
   The controller's bench held the input still after the power-up walk and found
   refreshes 286 and 255 us apart. The keep-alive sample set the last interval to 2036
   clocks and cleared the quiet time, so the input never counted as slowed and each
   refresh waited for the next keep-alive. A keep-alive sample now leaves both alone, and
   at an idle input the refresh comes every 200.6 us.

Refresh gaps on a moving input
   A refresh waits for a gap in the crossings, so on an input that keeps moving fast it
   comes later than 200 us. The controller's bench saw gaps of 250 us on its ten sine
   periods, 314 us on an 8-bit ramp of 1 LSB/us, 237 us on a 6-bit ramp of 0.7 LSB/us and
   442 us while a ramp was held beyond full scale. The droop row holds 200 us. Scaled
   linearly from the worst droop of the 30-sample run (0.112 LSB in 200 us at fast_hot),
   314 us gives about 0.18 LSB. That is an estimate, and no deck runs droop over 314 us.

Glitches on the array drive
   therm and fine were decoded from the level and park registers through gates, so a
   synthesised netlist could glitch at a thermometer boundary and at park and kick the
   summing nodes. Every array switch is now driven from its own flop, loaded with the
   decoded code at a step, with mid-scale at the start of a refresh and with the level at
   its return.

A refresh that starts on a sample parks an unsettled array
   Started on the edge that registers a sample, a refresh moved the array to mid-scale
   before it had settled at the new code, so the loop delay of that sample grew past
   1 us. The periodic refresh now starts two clocks after the sample, when the array has
   settled.

Blanking after a refresh shorter than the recovery
   Two clocks after the return left about 250 ns for the array, C_IN and the comparators
   to recover from the kick of the return, less than the settling and comparator delay
   together. The comparators are now ignored for four clocks after the return.

Reset leakage after a long walk
   During the power-up walk the residue is large, so the open reset devices see large
   drain voltages. The reset switch is a T-switch whose middle node is held at vcm while
   open, and the controller runs a refresh after a walk of 16 or more steps one way and
   after over-range.

A controller clocked on every edge at an idle input
   Every one of the controller's 136 flops took every clock edge, and its counters of the
   time since the last sample, the quiet time and the refresh age counted clocks. At an
   idle input it drew 111.2 uW in 8-bit mode, 44.5 uW of it in the clock network and
   63.0 uW in the flops, against the 20 uW of the plan's budget (benches/controller_power.py
   on the netlist of commit 0beb249 after clock tree synthesis, typical Liberty, the
   activity of an idle input over one periodic refresh interval). The controller now runs
   on three clocks, two of them through the kit's clock gate (sg13g2_lgcp_1). The
   prescaler of the 1 us tick and the four synchroniser flops take every edge. The tick
   counts of the three times take the last clock of each tick and the clocks of events.
   The rest of the state takes only the clocks where it can change: a sample and the
   clock after it, a refresh, blanking and over-range. Each time keeps the prescaler as it
   stood after its clear, so its tick count, the prescaler and that mark give the time in
   clocks exactly and every limit falls on the same clock as before. The controller's
   bench gives the same 29 sample records byte for byte, and the controller draws 13.9 uW
   in 8-bit mode and 14.1 uW in 6-bit mode, 2.7 uW of it in the clock network.

A reset release that could split the controller across an edge
   rst_n reached every flop of the controller directly as its asynchronous reset. The gated
   clocks reach their flops about 0.7 ns after clk reaches the flops on the free clock
   (routed netlist, slow corner), so a rise of rst_n between the two arrivals let the gated
   state leave reset a clock before the prescaler and the synchronisers, and the datasheet
   gave no rule for the release. The flow timed rst_n as an input arriving 0 to 25 ns after
   the edge, a rule that no user had been given. rst_n now clears two flops on clk, which
   release every other flop on the second edge after rst_n rises, and assertion is still
   immediate. Both clock gates are open while reset is held, since the controller resets
   into a refresh, so the first edge after the release reaches every flop, and the power-up
   hold and every later time come two clocks later than before. rst_n is now an
   asynchronous input in the flow's constraints, and the synchronised reset is timed from
   clk to every flop at both corners: recovery slack 62.3 ns at worst, at the flop of
   ota_rst on the falling edge, and removal slack 0.175 ns at the fast corner (flow run
   ``signoff sim signoff/junco.toml flow`` on commit d2d0527). The controller's bench
   releases rst_n at eight offsets across one clock period, the first in the instant of an
   edge, and finds the same samples and output changes in all eight, with park falling 66
   clocks after the first edge after each release (``signoff sim signoff/junco.toml logic``
   on commit b089380). In the zero-delay RTL the controller before the change also gave
   eight equal records, apart from its two clocks less of hold, so the bench guards the
   release but cannot show the split, which needs the netlist's clock skew. The two flops
   take every edge and draw 0.50 uW each at an idle input, and the controller draws 14.7 uW
   in 8-bit mode and 14.9 uW in 6-bit mode against 13.9 and 14.1 uW in the CI run at commit
   f421cec (power bench at typ on commit d2d0527, and report_power by instance on its
   netlist for the two flops).

Model
-----

A refresh among the loop-delay steps
   The model bench's first transistor deck stepped the input right after power-up. The
   first sample after power-up ends the walk and starts its refresh, which fell among the
   timed steps. The deck now moves the input by 2 LSB first, taken as two samples, and then
   times four steps at four quarter-clock phases 7 to 9 clocks apart, so that no refresh
   starts before it ends. The bench fails if one does. Since the deck steps at the three
   code places of the loop-delay bench, the input starts 2.5 LSB below mid-scale, so that
   the loop takes two samples in a row after the return, and jumps to each place from
   below, where the loop takes one sample every three clocks. Every sample follows the last
   within 15 clocks, and the bench also fails if a step does not move between its place's
   codes.

Steps timed from the old release
   With the reset synchroniser park falls two clocks later, on clock 67 of the model
   bench's transistor deck, the edge on which the deck first moved the input, and the
   bench stopped with 'the array is still parked at the first move' (``signoff sim
   signoff/junco.toml model`` at typ on commit d2d0527). The bench's input now jumps to its
   first place on clock 78, three clocks after the power-up walk's second sample.

Array deck too short at slow_cold
   With 30 ns slots the input step of the array deck had not settled at slow_cold, and a
   thermometer unit read 16.28 LSB there against 15.99 at typ. The deck now moves one unit
   or tap at a time and gives the input step a longer slot, and every unit reads 15.99 LSB
   at every corner.

Array deck too short for the longer string
   With the 640 kOhm string the array deck read each fine tap 28 ns after it moved, before
   the middle taps had settled, and its taps came out up to 1.1 mV (0.23 LSB) short in an
   S-shaped pattern. The model's down step then never settled inside its band and the
   model bench stopped. The slots are now 80 ns, every tap reads within 0.01 LSB of its
   ideal step, and the array deck feeds the references through 100 Ohm as the harnesses do.

Model loop delay early at slow_hot
   With the 640 kOhm string and the 320 kOhm ladder, the model's loop delay at slow_hot
   missed the transistors' by 23.8% on one step of the model bench in the CI run of
   2026-12-24 (commit e43b2f3), against 0.98% at worst before. The transistors' up steps had
   become 5 to 20 ns slower, and at the step half a clock after an edge the transistors'
   up comparator decided after the next edge while the model's decided before it, so the
   two delays differed by a clock. Three attempts were made, each run with ``signoff sim
   signoff/junco.toml model`` at typ and slow_hot.

   * The array deck's 80 ns slots and the comparator bench's references as the ladder's
     middle taps present them (the notes above): typ 3.1%, slow_hot 23.8%.
   * Each fine tap reaching the residue late by its own settling beyond that of tap 1, as
     the array deck measures it (up to 12.7 ns at slow_hot): typ 1.3%, slow_hot 21.8%. The
     other three steps at slow_hot came within 8 ns of the transistors'.
   * The comparator characterised with its references and bias current from the bias block
     itself, with the down comparator on the same residue and taps, and with its middle
     delay deck at the loop delay's own step (one LSB under and half an LSB over at the
     residue): slow_hot unchanged at 21.8%.

   The up comparator's nodes were saved at slow_hot in the bench's converter deck of four
   steps and in its comparator deck, and compared edge by edge. At the step half a clock
   after an edge the transistors' up output crossed vdd/2 190.5 ns after the input step,
   2.5 ns after the edge, and the model's equations on the converter's own residue decided
   at 186.6 ns. The comparator alone, driven by the converter's outn and outp from ideal
   sources, decided at 191.8 ns, so the comparator behaves in the converter within 1.3 ns
   of how it behaves alone, and the model's equations were wrong for its input. The delay
   decks stepped the residue in 1 ns through 2 kOhm, while the residue reaches the
   comparators as the amplifier's step response, 10.6 ns of delay and a pole of 66 ns at
   slow_hot. The comparator is not one pole and a delay. On a slow rise its gain stage
   turns on later than on a step, so the pole and delay fitted to steps (50.6 and 19.7 ns)
   decided early on the residue's rise, by 5 ns on the up step's levels and by 20 ns on the
   down step's (190.8 against 185.8 ns and 319.3 against 299.1 ns in the comparator deck
   with the residue's shape). The other candidates were small. The kick-back moved the
   ladder taps by 0.03 mV (0.4 ns), the residue's common mode sat 2.3 mV above vcm
   (0.4 ns), the 20 MOhm across the harnesses' reference current raised the bias by 1.6%
   (0.5 ns), the controller input's load moved the edge by 0.2 ns, and that step's history,
   0.35 us after the return from a down step, made it 1.5 ns slower than a step after a
   long wait. The supply stayed within 0.1 mV of 1.08 V.

   The comparator's delay decks now take the loop delay's up and down steps between the
   residue levels that the residue deck gives (its gain and offset), shaped by the residue
   deck's pole and driven straight onto the inputs at the residue's common mode, with the
   reference current through 20 MOhm as in the harnesses. The pole and delay are those with
   which the model's own equations meet both steps, and the clipping level is the one that
   meets the down step's overdrive reached from 40 mV below it. At slow_hot they are
   67.3 ns, 1.2 ns and 15.5 mV. Where the two steps ask for a delay below zero, -2.2 ns at
   slow_cold, the delay is zero and the pole errs by 0.7 ns, early on one step and late on
   the other. With the array change of the next note, the bench at its three code places
   gave the following (``signoff sim signoff/junco.toml model --corner C``, commit 98aae4a,
   the model and the extracted core at the same corner). At the start of this change the
   bench's four steps at slow_hot gave 21.7%.

   .. list-table::
      :header-rows: 1

      * - corner
        - worst loop-delay error (%)
        - step
        - comparator pole and delay (ns)
        - model SNDR (dB)
        - model ENOB (bits)
      * - typ
        - 0.79
        - 8
        - 59.7, 5.1
        - 61.0
        - 9.84
      * - slow_cold
        - 1.78
        - 8
        - 64.6, 0
        - 61.1
        - 9.85
      * - slow_hot
        - 1.39
        - 8
        - 67.3, 1.2
        - 60.9
        - 9.83
      * - fast_hot
        - 1.29
        - 8
        - 55.4, 16.0
        - 62.8
        - 10.14

   Run side by side at slow_hot, the bench took 169 s of CPU against 114 s at the start of
   this change, nearly all of the difference in the converter deck at three code places
   (90 s of analysis against 37 s). The comparator deck's shaped steps run for 0.6 us with
   1 ns time steps, which moved their delays by 0.07 ns against 1.2 us with 0.5 ns steps.

Model array step at the thermometer boundary
   With the model bench stepping at codes 143 and 144, the transistors' down steps from 144
   to 143 settled 78 ns sooner than the model's at slow_hot (0.5437 against 0.6216 us,
   14.3%, and 16.2% on the second). There unit 8 switches off through the references at
   once, while the fine cap moves from tap 0 to tap 15 and takes its charge through the
   string, so for a few ns the array's level falls short of the new one by up to 15 LSB.
   The residue rose 1.4 LSB within 40 ns and overshot its new level by 0.43 LSB, while the
   model's level moved whole after one delay and rose with its 68 ns pole. The model's
   array now gives the units' level and the fine tap's level each after its own settling, a
   unit as tap 0, and the array deck times the unit steps as well as the taps. Each part's
   settling is taken against the mean of the residue deck's two array steps, which arrive
   at tap 1 and at tap 0: at slow_hot -3.5 ns for the units and tap 0 and up to 16.2 ns for
   the middle taps. The two down steps then came within 0.3% at slow_hot, and in the runs
   of the table above the worst step at every corner is the up step from 143 to 144, 5 to
   7 ns early.

Model SNDR at the threshold row's limit
   The model bench gives both comparators one offset and trims it out, so its SNDR and ENOB
   hold for exact, equal thresholds. The sine run of ``signoff sim signoff/junco.toml model
   --corner slow_hot`` on commit 812083d was repeated with vvp on the bench's own model
   program and block parameters, both trims at zero, and the two comparators' offsets set
   so that each input-referred threshold sat 2.3 mV from ideal, from the residue's gain
   (1.971) and offset (0.49 mV) and the ladder's window references. The run with the
   bench's own offsets and trims gave the bench's 60.92 dB again. Only slow_hot was run.

   .. list-table::
      :header-rows: 1

      * - thresholds
        - samples
        - SNDR (dB)
        - ENOB (bits)
      * - as trimmed in the bench
        - 458
        - 60.9
        - 9.83
      * - up 2.3 mV high, down 2.3 mV low
        - 456
        - 48.5
        - 7.77
      * - up 2.3 mV low, down 2.3 mV high
        - 494
        - 52.8
        - 8.47

   Both patterns meet the 44 dB row. The wider band misses the 8-bit ENOB stretch row, so
   the datasheet and README name the model rows' thresholds and give it as missed. Rows
   model_sndr and model_enob do not yet take these patterns.

Flow
----

Routing tracks off the cells' grid
   The platform's track definition does not fall on the standard cells' grid of 0.48 um
   across and 0.42 um up. flow/tracks.tcl lays the tracks of Metal1 to Metal5 on that
   grid.

Decap cells and rule M1.b
   The platform's decap cells as fill gave M1.b errors in the routed design's DRC. The
   fill is now sg13g2_fill_1 and sg13g2_fill_2 only.

Clock tree held by the fanout limit
   The Liberty fanout limit of 8 binds the clock buffers too, so the clock tree is built
   in clusters of 8. With the registered array drive the controller synthesises to 1104
   cells with 136 flops, and detailed routing takes 285 s of the flow's 353 s on two
   cores (``make flow``, 2026-12-23).

Delay buffers on the free clock
   With the clock gates in place, clock tree synthesis matched the latency of the few
   flops on the free clock to the gated trees with six buf_8 delay buffers, which took
   every edge and drew 4.4 uW. The tree is now built without insertion delay from buf_2
   and buf_4, and the hold repair pads the few paths between the trees. In 8-bit mode the
   controller drew 24.6 uW with gating and the flow's default clock tree, 18.0 uW without
   the delay buffers, 15.1 uW with the small buffers, and 13.9 uW once every time limit was
   compared with the tick count and the prescaler and the sample arithmetic was held still
   between samples. The routed flow then gave setup slack of 9.72 and 9.89 ns and hold
   slack of 0.343 and 0.112 ns at the slow and fast corners, with no violation.

Power estimate after clock tree synthesis
   The power bench takes the controller's netlist after clock tree synthesis, with wire
   loads estimated from the placement, because routing takes most of the flow's time. In a
   run of the whole flow outside CI, the same activity on the routed design with extracted
   parasitics gave 11.6 uW against
   13.9 uW, and 105.4 uW against 111.2 uW for the controller of commit 0beb249, so the
   estimate is the higher figure. The gate-level run gives the cell models 0.1 ns from
   clock to flop output, because the zero-delay clock tree would otherwise let a flop take
   data launched on its own edge, and it must agree with the RTL on every output at every
   clock.

Analog blocks
-------------

Reversed PMOS pins in drawn schematics
   The kit's PMOS symbol has its source at the top. The first comparator netlist put the
   PMOS drains on vdd. Each netlist is now read back device by device, drain first.

Floating plate of the switched Miller capacitor
   With rst low the free plate of the extra Miller capacitor floated and the operating
   point failed. A small transmission gate now shorts that capacitor across while
   tracking, which adds no load.

Miller switch that barely conducted
   Placed at the first-stage output (0.53 V at slow_cold), the switch of the extra Miller
   capacitance hardly turned on and the reset loop crossed at 11 MHz with 55 degrees. The
   switch sits on the output side (about 0.7 V), where its PMOS conducts.

Wide single-finger PMOS
   A 24 um single-finger PMOS showed a threshold of 0.73 V against 0.60 V for narrow
   devices at ss and -40 C, which put the reset switch at 7.5 kOhm. Wide devices are built
   from fingers of about 4 um.

Second-stage current high from channel-length modulation
   The sinks of the OTA's second stage gave 23 to 25 uA instead of 20 uA because their
   drains sit at 0.7 V against the 0.33 V diode. They are now 2 um long, 18 units.

CMFB pair in triode at slow_hot
   The CMFB pair entered triode and left 12 mV of output common-mode error. The PMOS diode
   and loads are 8u/2u and the pair 4u/2u.

Charge injection of the reset switch
   PMOS channel charge put 24 mV on the summing-node common mode at fast_hot. Half-size
   dummies on the opposite phase brought it to 18.7 mV. The dummies were later removed
   for droop (next note), which moved the common mode 3 us after the switches open by only
   a few mV (14 to 20 mV against 17 to 19 mV at fast_hot).

Droop from the OTA offset under mismatch
   With 8 mismatch samples at fast_hot droop reached 0.36 LSB (``signoff sim
   signoff/junco.toml droop --corner fast_hot --samples 8``), and 0.75 LSB with 30
   samples. Each summing node took in about 0.45 nA, 0.32 nA of it gate-induced drain
   leakage of the off inner PMOS and 0.14 nA gate current of the PMOS dummy, which is on.
   The two sides matched within 1% and no device's own leakage moved by more than 0.3 pA
   between samples. The imbalance came from the node voltages instead. The OTA offset
   holds sump and sumn up to 5 mV apart, and each node's leakage fell by about 1.8 pA for
   every mV it rose, 1.2 pA/mV of it from the dummies' gate current. A 3.2 mV offset gave
   6.5 pA between the sides. The dummies are removed and the inner PMOS is 10 um on two
   fingers with the summing node on the shared drain. The slope is now about 0.4 pA/mV,
   each node leaks 0.17 nA, and the worst of 30 samples at fast_hot is 0.115 LSB. A body
   tied to the middle node cut the drain leakage to 6 pA but doubled the slope, so the
   bodies stay on the rails. The OTA input gate leaks about 1.5 pA a side and is not a
   cause.

Comparator bias from narrow fingers
   The comparator tails ran at 10 uA instead of 4 uA because the bias diode was made of
   1 um fingers and the tails of single 28 um fingers. Every device mirrored from ib is now
   built from the same 2u/4u finger.

Trim step over 2 mV at 105 C
   With a 28-unit bias diode the trim step was 2.0 mV at the comparator input at typ, and
   1u/2u units gave 2.05 to 2.24 mV under mismatch where segments change. A 44-unit diode
   with 2u/4u units, which halves the unit mismatch, keeps the largest step at 1.63 mV at
   the comparator input (0.82 mV at the converter input) at fast_hot.

Systematic offset of the comparator's gain stage
   A 4u/0.5u gain device gave 1.65 mV of systematic offset and a matched 16u/2u one a
   150 ns delay. 8u/1u gives 0.9 mV and 71 ns.

Trim step that grew with temperature
   The trim unit current came from iref while the pair's gm falls with temperature, so the
   input-referred step grew from 0.65 mV at typ to 0.83 to 0.89 mV at fast_hot, and a code
   set at 27 C over-corrected at 105 C in proportion to the code. A 13.5 kOhm rppd now
   sits between the ib pin and the bias diode, and the trim units (1u/20u) take their gate
   from the pin, 27 mV above the diode, so the unit current falls with temperature as the
   pair's gm does. The ratio of the 15-code span at 105 C to that at 27 C went from 1.26 to
   about 1.01 at tt, and is 1.07 to 1.11 at ff with 1.32 V, about 5% of it from the supply.
   Units of 4u/4u were tried and dropped, since they raised the ff ratio to 1.14. The bias
   diode is now 11 fingers of 2u/4u and each tail and the gain sink 22.

Trim search outside the ramp
   Measured both ways, the search with the trim at -15 failed for samples 2, 3 and 6 at
   fast_hot (``measure dn_off out of interval``), because the full trim and the offset
   left the 3.5 LSB ramp of the threshold bench. The ramp is now 5 LSB.

Thresholds that move with the code
   Both thresholds of a sample move together with the code, so the cause is a gain error
   between C_IN and the array and not the comparators. Over the 8 samples at typ the
   thresholds move by -0.8 mV on average from code 4 to code 252, and by 2.35 mV in sample
   6, about 0.2% of full scale. Part of it was the references' IR drop (next note). The
   trim bench run at typ with the references through 0, 20 and 100 Ohm, on samples 1 to 6
   before and after the string and ladder change, separates the two parts. What stays at
   0 Ohm is the capacitor part, C_IN against the array with its switches and wiring: +0.27
   to +0.77 mV in samples 1 to 5 and -1.25 mV in sample 6, the same before and after the
   change within 0.06 mV. The reference part was the same in every sample, -1.10 mV at
   20 Ohm and -5.44 mV at 100 Ohm before the change, and is -0.22 mV and -1.11 mV after it.
   Of the 2.35 mV of sample 6 in the CI run, 1.10 mV came from the references and 1.25 mV
   from the capacitors. The mean capacitor part of samples 1 to 5, about +0.5 mV, suggests a
   systematic gain error of about +400 ppm besides the mismatch, which no run without
   mismatch has confirmed. The capacitor part is not reduced yet. Larger units would cut it
   at the cost of loop delay and reset stability.

Reference current through the references' source
   The string (16 rppd segments of 4 kOhm, 64 kOhm) and the window ladder (128 units of
   1 kOhm) drew 14.2 uA out of vrefp and into vrefn, and every bench fed them through
   20 Ohm. The drop lowered vrefp - vrefn by 0.57 mV, a gain error of about -940 ppm that
   moved the thresholds by about 0.55 mV at codes 4 and 252, which the trim at code 128
   cannot see, and each further ohm of source added 27 uV there. The segments are now
   0.5u x 77.36u (40 kOhm, 640 kOhm in all) and the units 0.5u x 4.593u (2.5 kOhm,
   320 kOhm), which draw 2.84 uA at typ (2.56 to 3.11 uA over the corners), so an ohm
   moves the thresholds at the range ends by about 6 uV. The worst sample of the 30-sample
   run at fast_hot (sample 26), run alone by the trim bench's script, gave a threshold
   error of 2.016, 1.787, 2.092 and 2.389 mV with 0, 50, 100 and 150 Ohm on each of vrefp
   and vrefn, so the row holds to about 135 Ohm. The datasheet allows 100 Ohm with 100 pF,
   and every harness now feeds vrefp and vrefn through 100 Ohm. A tap of the longer string
   settles to 0.25 LSB in up to 23 ns against 2.3 ns (cdac bench at slow_hot), and the
   loopdelay bench at 100 Ohm gave the same worst delays at every corner as before, since
   only the up steps, which set neither row, became 5 to 20 ns slower. The ladder carries
   the smaller share because its middle taps feed the comparators' reference pairs. The
   string's estimated tap wiring in spice/cdac.sp was left at 3 fF a tap, although the string
   became about five times longer. It is now 10 fF a tap, the longest route in a string of
   77 um segments side by side with the fine switches in a row below them (about 100 um of
   Metal2 at about 0.1 fF/um with its neighbours). The runs of 2026-12-24 from commit
   10abc59 on carry it.

Comparator bench's window references
   The comparator bench fed each window reference through its own resistor, the ladder's
   resistance at its middle taps. With the 320 kOhm ladder that is 80 kOhm, and two
   separate 80 kOhm sources made the reference pair's kick differential: the comparator
   took 142 ns against 118 ns at 5 mV of underdrive and 1 mV of overdrive. The real taps
   lie two 2.5 kOhm units apart, so the kick is common to both. The model took its
   comparator timing from that bench, and its loop delay missed the transistors' by 23.6%
   at typ, one clock on one step. The bench now hangs both references off one 78.75 kOhm
   resistor, two 2.5 kOhm units apart, and the model's loop delay is within 3.1% of the
   transistors' at typ (``signoff sim signoff/junco.toml model --corner typ``).

Slow operating point of the threshold decks
   At slow_cold the operating point of a threshold deck failed with a singular matrix in
   the bias ladder, and ngspice fell back to a transient operating point. One such deck
   took 922 s while the comparator was drawn, and in the CI run of 2026-12-23 sample 1 at
   slow_cold passed the 30-minute limit of the trim command, so the trim rows had no
   figure. With the supply at zero and the references on, the switch wells are forward
   biased, as in the droop deck. The threshold deck now starts from zero charge with the
   supply ramp (uic), and the trim bench may run for 60 minutes.

Threshold decks that stopped in the supply ramp
   With the new string and ladder, the corner deck of slow_cold sample 2 stopped with
   'Timestep too small' at node vdd 0.345 us into the supply ramp, at 20 Ohm and at
   100 Ohm alike, and with the references ramped with the supply the search deck of sample
   6 stopped at 60.9 us instead. ngspice spent 7.6 s on the first 0.345 us before it
   stopped. A breakpoint every 0.2 us through the ramp let the deck run, as did the
   project's reltol of 1e-4 in place of 3e-4, which moved the thresholds by 0.03 mV at most
   and took a fifth more time at slow_cold. The threshold decks now run at 1e-4. The cause
   is not known. It looks like the stops of review finding E6, which are not covered yet.

Threshold decks that stopped at a comparator's decision
   With the string's tap wire load raised from 3 to 10 fF, the search deck of typ sample 2
   stopped with 'Timestep too small' at node vdd 17.63 us into the deck in the CI run of
   2026-12-24 at commit 1bd43e9, and the corner deck of fast_hot sample 18 of ``make
   mismatch30`` stopped so at 44.85 us. Run alone, each deck stopped at the same instant
   again, and with 3 fF, with the deck cut short at 17.7 us or with method=trap it ran on.
   The saved nodes show the down comparator's gain stage starting its regeneration after
   steps of 0.3 to 0.5 us on the slow input ramp. The next step was cut to 6e-19 s without
   converging. The deck let the step grow to 500 ns. With 200 ns both decks ran to the
   end, the thresholds of typ sample 2 moved by 0.01 mV against 3 fF or a 100 ns step, and
   neither deck took more time. The threshold decks now let the step grow to 200 ns, and
   ``signoff sim signoff/junco.toml trim --corner typ,slow_cold,slow_hot,fast_hot --samples
   8`` ran all 32 runs to the end with the three trim rows met (worst threshold error
   1.95 mV at fast_hot sample 6, as in the CI run at commit f421cec).
   Where the stop comes from inside ngspice is not known. The trim runs of the 30-sample
   record were made with 500 ns.

Layout
------

Generator straps that shorted the ports
   The first extractions of the OTA and the reset switch shorted inp to inn and each output
   to its summing node (``signoff extract``). By default the kit's device generator draws a
   metal2 strap with via1 along every source, drain and gate, and those ran under the
   cells' own metal2 buses. The devices are now generated with ``viasrc 0 viadrn 0 viagate
   0``, and each script places its own cuts.

PMOS placed by its box
   A PMOS generated without top gate contacts has its nwell 0.13 um taller at the top, so
   its bounding box is not centred on the device. Placed by the box centre, the metal1 from
   the OTA's second-stage sources ended 0.065 um short and LVS found vdd open on eight
   devices. PMOS devices are now placed by their own centre.

Gate contacts at one end only
   With the top or bottom gate contacts left out, the generator shifts the diffusion toward
   the uncontacted end, and the kit's DRC deck reported pSD.i and pSD.j in the reset
   switch. Every device there has both gate contacts and is wired at one end.

Comparator layout
   LVS first counted 56 NMOS against 55, because the bias diode's last drain stripe lay
   beyond its gate bar, and found the sink rails joined only through the substrate. The
   gate bar now covers the stripe and metal1 straps join the rails at both ends. Magic
   writes the rppd without EXTBlock (111/0), so the script adds that layer around the
   resistor's marker after writing the GDS.

Wire loads after extraction
   The extraction of each drawn cell holds its own wiring, for example 26.9 fF on each OTA
   output inside the cell. The estimated loads in spice/frontend.sp, spice/cdac.sp and
   spice/junco_level.sp stand for the routes between blocks (the OTA outputs to the reset
   switch, C_FB and the comparators, the bias and reference lines, the summing nodes across
   the array, the controller's lines). No layout covers those routes yet, so every one of
   them stays until the top level is drawn.

Small pads
   Unused gate contacts and via landings narrower than the metal area and enclosure rules
   gave M1.d, M2.d, M4.d, M2.b, M3.b, V1.c1, M2.c1 and V2.c1 errors. Pads are at least
   0.4 um, the gaps between neighbouring pads are filled, and single-finger gate pads are
   widened.

Benches
-------

Loop delay at one clock phase
   Every step of the first loopdelay deck arrived 0.6 of a clock after an edge. The bench
   now steps up and down at eight phases across one clock in both modes. At slow_hot the
   worst and best phase of each direction differ by 0.11 us, and the worst 8-bit delay is
   0.600 us (down step at the phase of the edge) against 0.528 us at the single phase
   before (``signoff sim signoff/junco.toml loopdelay --corner slow_hot``).

Loop-delay step inside the walk refresh
   The first phase-swept deck started its steps 1.35 us after the power-up refresh. The
   controller counts the power-up as a walk and refreshes 16 clocks after its last sample,
   so the first down step landed inside that refresh and settled 1.20 us after its
   crossing at typ. The steps now start at 15 us, after that refresh. A crossing that meets
   a refresh is the case of review finding D7 and is not yet covered.

Loop delay at one code
   The loopdelay bench stepped only between codes 128 and 129, string taps 0 and 1, while
   the 640 kOhm string's middle tap settles slowest and a unit moves at the thermometer
   boundary. Its one deck now powers up in 6-bit mode and steps up and down at eight phases
   at 128 and 132, 136 and 140, and 140 and 144, changes to 8-bit mode, takes one step from
   143 to 144, steps at 143 and 144, 136 and 137, and 128 and 129, and then takes the
   refresh step from 128 to 129. The bench fails if a refresh falls inside a timed step's
   window or in the microsecond before it, or if a step does not move between its place's
   codes. At slow_hot the worst 8-bit step is the down step from 137 to 136 at phase 3,
   0.665 us, against 0.651 us at 129 to 128 and 0.591 us at 144 to 143. At slow_cold 137 to
   136 is the worst too (0.561 us against 0.546 us), and at typ and fast_hot 129 to 128
   stays the worst (0.559 and 0.526 us), with the place at 136 and 137 within 1.3 ns. The
   worst 6-bit step is 132 to 128 at every corner (0.566 us at slow_hot), with the place at
   136 and 140 within 0.3 ns of it and the one at 140 and 144 0.04 to 0.05 us faster. The
   delays at 128 and 129 came out within 0.3 ns of the bench at one place at slow_hot and
   fast_hot (``signoff sim signoff/junco.toml loopdelay --corner CORNER`` at each corner on
   2026-12-24, extracted core).

A move down that stopped one code high
   The first deck with three places ramped the input down from the thermometer boundary to
   mid-scale at 2 LSB/us and returned as soon as the ramp reached the down level. The loop
   lagged the ramp by a step, the last down crossing held its overdrive for about 0.2 us,
   inside the blanking of the step before, and the loop stopped at 129. The refresh step
   then did not move from 128 to 129 and the bench failed on its code check at slow_hot.
   The input now jumps between places, and a move down returns only after the loop has
   slewed to the place's code.

Cost of the three places
   With 2.75 us pairs and ramps between places the three places took about 1.9 times the
   CPU of the bench at one place at slow_hot. Pairs of 19 clocks with 1 us windows, jumps of at
   most 8 steps in place of ramps, and the clock guard off in the power-up hold and in each
   step's tail from 0.9 us brought the bench to 1.65 times the Newton iterations of the
   bench at one place (87744 against 53034 at slow_hot, 89411 against 54000 at fast_hot).
   Run side by side at slow_hot the two took 545 s and 316 s of CPU (1.73 times) and 9.1
   and 3.3 minutes of wall time. Each timed step costs about 550 iterations wherever it
   stands, and two decks side by side took as many iterations as one deck (88215).

   The 6-bit places are now visited rising and the 8-bit places falling. The input moves to
   the middle of 8-bit code 142 at the end of the 6-bit places, inside the 6-bit window of
   code 140, the mode changes there, and the 8-bit step after the mode change goes from 143
   to 144, at the thermometer boundary. The input then moves through 22 samples in place of
   35. The clock guard is also off wherever the loop has settled between places, between
   the power-up refreshes and before the refresh step. Run side by side at slow_hot the
   bench took 84733 transient iterations against 87832 for the previous order (1.60 times
   the bench at one place) and 400 s of CPU against 407 s. Every one of the 96 timed steps
   came out within 0.3 ns of the previous order at slow_hot, 0.4 ns at fast_hot and 0.2 ns
   at slow_cold, the refresh step within 0.1 ns, and the step after the mode change, now
   from 143 to 144, within 1.1 ns of its delay from 128 to 129 (0.549 against 0.550 us at
   slow_hot). The figures come from ``signoff sim signoff/junco.toml loopdelay --corner
   CORNER`` on 2026-12-24 at each corner with the extracted core, against runs of the
   previous order at the same three corners, and typ was run in the new order only.

   A move sample costs about 60 time points (200 iterations) and a timed step about 150
   (525 iterations), so most of the cost is fixed by what the bench measures. At slow_hot
   the 48 pairs take 64% of the time points, the idle before the refresh step 16%, the
   power-up 6%, the moves between places and the mode change 12% and the refresh step 2%.
   The idle runs at the 20 ns step limit, 6 points a clock, and ends when the periodic
   refresh is armed, 150 us after the mode change's refresh, so time saved after the mode
   change goes into the idle and saves only where the guard was on.

Operating point of the droop bench
   With the supply at zero and the references and input already on, the switches' wells
   are forward biased, and ngspice reached that operating point only through gmin stepping
   for 4 of 8 samples at fast_hot, whatever itl1. The droop transients now start from zero
   charge with the supply ramp (uic), and no run log shows an operating-point message. At
   fast_hot sample 3 the figure is the same either way (0.11536 LSB).

Droop bench in one transient
   The droop deck ran each of its three codes in a transient of its own from zero charge,
   and each supply ramp took more time points than a 200 us hold. benches/droop.py now
   ramps the supply once and holds codes 128, 8 and 248 in turn in one transient. Code 128
   follows the opening of the reset switches at power-up as before. Each later code follows
   a refresh: the array parks and the reset switches close together, as at power-up, the
   input moves to the code's level while C_IN is parked, and 2 us later the switches open
   and the array and C_IN return half a clock after them. Each hold runs 200 us from 3 us
   after its opening, and droop_code8.txt, droop_code128.txt and droop_code248.txt hold
   each code's residue with its time moved so that every hold starts 3 us after the first
   opening, as doc/figures/curves.py reads them.

   Against the three transients on the same samples (``signoff sim signoff/junco.toml droop
   --corner CORNER --samples N`` with each deck on 2026-12-24, extracted core), the figures
   moved as follows, the three transients at fast_hot and slow_cold being the 30-sample run
   of Mismatch runs outside CI. Of the CI samples the worst stays fast_hot sample 2, 0.0624
   LSB with either deck, and of the 30 at fast_hot sample 26, 0.1143 LSB against 0.1142.
   At slow_cold each node leaks about 0.2 pA and droop is at the bench's floor (Droop hold
   at a 200 ns step). Half of its 90 per-code figures moved by 0.00013 LSB or less and 5
   by more than 0.001 LSB.

   .. list-table::
      :header-rows: 1

      * - corner, samples
        - largest droop change (LSB)
        - largest residue change (LSB)
      * - fast_hot, 1 to 30
        - 0.0005
        - 0.0003
      * - typ, 1 to 4
        - 0.0004
        - 0.0001
      * - slow_hot, 1 and 2
        - 0.0008
        - 0.0001
      * - slow_cold, 1 to 30
        - 0.0022, at droops of 0.017 LSB or less
        - 0.0001

   Run side by side with the three transients on one sample, ngspice took 29.9 s against
   35.9 s at typ, 29.1 s against 39.0 s at fast_hot and 36.7 s against 57.2 s at slow_cold,
   with 5316, 5851 and 6468 Newton iterations against 6034, 7164 and 8321. ``signoff sim``
   on samples 1 and 2 at slow_hot took 68 s of CPU against 95 s. The supply ramp takes 220
   to 270 time points and each refresh's closing about 110, so the deck saves a little over
   a ramp's worth at each later code. Closing the switches half a clock after the park, as
   the controller does, took about 40 time points more a refresh and moved droop by 0.0002
   LSB and the residue by 0.0001 LSB at most (fast_hot samples 1 to 8).

Reset hold of the droop bench's refreshes
   With the controller's three clocks of reset at each refresh, the residue at the start of
   the holds of codes 8 and 248 came 0.024 LSB above its value after power-up and the
   summing nodes 15 mV higher (``signoff sim signoff/junco.toml droop --corner fast_hot
   --samples 2``, sample 1, on the first form of the one-transient deck). The closing of
   the reset switches kicks the common mode of the summing nodes and outputs through the
   OTA's compensation switches, to 905 mV at fast_hot and to 613 mV at slow_cold, and it
   settles with a time constant of 120 to 150 ns, so that three clocks later it is still
   19 mV above its settled value at fast_hot and 8 mV below at slow_cold. The bench holds the
   switches closed for 2 us, after which the residue starts within 0.0001 LSB of its value
   after power-up (decks run to the second hold with holds of 375 ns, 1 us and 2 us at
   fast_hot and slow_cold, sample 1). In the converter a refresh opens with that
   common-mode error, 17 mV above vcm at fast_hot and 13 mV below at slow_cold against 2
   and 5 mV below at power-up (sample 1), which the summing-node common-mode row, taken at
   the first opening after power-up, does not see.

Droop guard that set no breakpoints
   The droop deck's guard, a pulse source of zero width with a corner every 200 ns, set no
   breakpoint after its first period in ngspice 45, so the step grew to 1 us from about
   3 us into each transient, through the end of the supply ramp and across the opening
   (fast_hot sample 1, 1 us steps from 3.1 to 7.1 us and from 10.3 us on). Droop hold at a
   200 ns step describes the guard as holding the step, which it did not. A guard that
   works, a PWL source with the same corners, added 331 time points to the one-transient
   deck up to the start of its second hold (fast_hot sample 1) and moved droop by 0.0002 LSB
   at most (fast_hot samples 1 and 2, code 128), so the deck has no guard and its step may
   grow to 1 us throughout, as before.

A front-end bench held its code through the refresh
   The threshold bench first held the array at its code while parked, so at the return
   only C_IN moved and the code lost its reference. Far from mid-scale (code 4) the
   residue left the comparators' range and no threshold was found. The bench now parks
   the array on mid-scale as the controller does, and moves it to the code on the return.

Operating point of the front-end benches
   With the supply present from the start, the operating point of the front end failed for
   one mismatch sample at slow_cold and code 252, and ngspice's transient fallback stopped
   on a small time step. The front-end harness now ramps the supply from zero over 1 us,
   as the whole-converter harness does, so the operating point at the start is the trivial
   one. The droop bench also holds its time step to 200 ns through the supply ramp and the
   return from the refresh, since a 4 us step across the return stopped it at slow_cold. One mismatch sample at typical still
   stopped on a small time step at the end of the park edge, whatever the step limit. The
   harness now drives park, ota_rst and the code through 1 kOhm, the output resistance of a
   controller pin, which the ideal sources had left out.

Clock breakpoints that set the simulation time
   The whole-converter harness made its clock as an analog pulse with 1 ns edges. Each
   pulse corner is a breakpoint after which ngspice restarts with a tenth of its last step,
   and inside an edge that step is already below 0.1 ns, so every period of 125 ns cost
   about 50 time points even at an idle input. The clock is now a digital oscillator
   (d_osc) with its rising edges where the analog clock crossed vdd/2, and a 40 us piece
   of the 8-bit loopdelay deck at typ took 6184 time points and 75 s against 21763 and
   211 s, with the same loop delays to 0.4 ns.

Time reversal in the Icarus bridge
   With the digital clock alone, ngspice processed a clock edge inside a trial step,
   Icarus moved past it, and the step was then rejected. The retry asked Icarus for an
   earlier time and the bridge printed "time reversal" errors (29 in the 40 us piece),
   which void a run. A delay on the bridge (irreversible=1, or an output delay of 0.1 to
   1 ns) changed nothing. A breakpoint 1 ns before every clock edge, from a repeating PWL
   source with one corner each half period, keeps the step across each edge near 2 ns,
   and the same piece then ran with no error in 84 s. The 8-bit loopdelay deck at typ now
   takes 214 s against 1317 s, with loop delays within 0.6 ns of the CI run.

Time step of the threshold and whole-converter decks
   The threshold decks ran with a 10 ns step limit and the function, triangle and end
   decks with 5 ns. With the digital clock the whole-converter decks take 20 ns, as the
   loopdelay decks did, and the threshold decks 100 ns. At typ the function and triangle
   records and the trim figures of the 8 CI samples came out as in the CI run of
   2026-12-23 to 0.005 mV, and the summing-node common mode at the opening of the reset
   switches moved from 1.39 to 1.95 mV. With the 5 ns limit and the analog clock, a 20 ns
   limit in the function deck gave time reversal errors too. The comparator bench, which
   the trim bench also runs, finds each of its 32 thresholds with three DC sweeps of
   0.5 mV, 20 uV and 1 uV instead of two of 0.1 mV and 1 uV. That halved its time (28 s
   against 53 s, fast_hot sample 1 with the cell extracted), and no threshold moved by
   more than 0.00001 mV.

   For CI time the threshold decks now let the step grow to 500 ns and run at reltol 3e-4,
   and the whole-converter decks run at reltol 3e-4 through the harness. On the typ decks
   of sample 1 the 500 ns limit took a sixth less time than 100 ns and moved the
   thresholds by 0.021 mV at most. Against reltol 1e-4, 3e-4 moved the thresholds of
   samples 1 and 2 at typ by 0.020 mV at most and the loop delays by 0.8 ns at most, and left
   the triangle, function and end records unchanged, while the whole-converter decks took
   a fifth to a third less time. From the second trim code on, the comparator sweep starts
   with a 20 uV sweep from 0.3 mV below to 1.2 mV above the last threshold, and falls back
   to the whole range where that finds no crossing. Its figures at typ, samples 1 and 2,
   came out as before to 0.00001 mV, in 20 s against 26 s.

Droop hold at a 200 ns step
   The droop bench held its step to 200 ns over the whole 200 us, and the hold took two
   thirds of its time points. A pulse source with a corner every 200 ns now holds the step
   through the supply ramp and the return, and the step may grow to 1 us in the hold. A
   run at fast_hot took 38 s against 55 s, both with the KLU solver. Sample 2 at fast_hot, the worst of the CI run
   of 2026-12-23 at 0.0556 LSB, read 0.0624 LSB
   (``signoff sim signoff/junco.toml trim droop --corner slow_cold,fast_hot --samples 2``).
   Droop below about 0.02 LSB is at the bench's floor: sample 1 at typ read 0.0096 LSB with
   the 200 ns step and reltol 1e-4 or 1e-6, 0.0056 LSB with a 1 us step, and 0.0061 to
   0.016 LSB at its three codes with ngspice's KLU solver, whatever the reltol. gmin of
   1e-15 and abstol of 1e-15 changed nothing.

KLU solver that stopped a threshold deck
   KLU took about a tenth less time than the default Sparse solver, but the corner deck of
   slow_cold sample 1 stopped with a time step too small on vdd at 0.41 us of the supply
   ramp, where Sparse ran through (``signoff sim signoff/junco.toml trim droop --corner
   slow_cold --samples 2``). With KLU the droop figures also moved, as the note above
   gives. The project stays on Sparse.

Bench file that shadowed a cell file
   ngspice looks an included name up along its source path first, so ``.include cdac.sp``
   in the top level found the passive DAC bench of the same name. The trim command reads
   the project's includes in itself, each relative to its own file.

Measure results used inside the control section
   A ``.meas`` result is not a control-section vector, so a measure that used it failed and
   ngspice then ran the analysis a second time with the co-simulation already spent. Such
   measures are now made in the control section, with ``.csparam`` for the deck's times.

Corner crossings
----------------

Each block's shortest bench was run once outside CI at the corners where the
specification's ranges cross (``make crossings``, configuration benches/crossings.toml, on
2026-12-23). The drawn OTA and reset switch were extracted in every run, and the comparator
in its own and the power runs. No block stopped working and no row was missed there, so no
case was added as a row.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow_cold
     - fast_hot at 1.08 V
     - ss, -40 C, bcs passives
     - ff, 105 C, wcs passives
   * - OTA phase margin, reset (deg)
     - 60 or more
     - 73.4
     - 71.7
     - 73.1
     - 71.7
   * - CMFB phase margin (deg)
     - 45 or more
     - 67.8
     - 67.3
     - 64.5
     - 70.0
   * - cdac crossing code at +100 mV
     - 149
     - 149
     - 149
     - 149
     - 149
   * - reset switch droop, nodes 6 mV apart (LSB)
     - 0.25 or less
     - 0.0009
     - 0.131
     - 0.0008
     - 0.092
   * - reset switch resistance (kOhm)
     - 2 or less
     - 1.54
     - 0.52
     - 1.54
     - 0.32
   * - comparator trim step, input-referred (mV)
     - 1.5 or less
     - 0.734
     - 0.562
     - 0.648
     - 0.647
   * - comparator trim range, residue (mV)
     -
     - 20.5
     - 16.7
     - 18.4
     - 19.3
   * - comparator delay (ns)
     -
     - 100
     - 91
     - 100
     - 104
   * - static power (uW)
     - 160 or less at typ
     - 98.5
     - 117.1
     - 100.2
     - 146.2

These runs are nominal, without mismatch samples.

Mismatch runs outside CI
------------------------

``make mismatch30`` runs trim and droop with 30 mismatch samples at fast_hot and slow_cold.
It was run on 2026-12-24 at commit 10abc59, on the 640 kOhm string and the 320 kOhm ladder
with 100 Ohm on vrefp and vrefn, as ``signoff sim signoff/junco.toml trim droop --corner
fast_hot,slow_cold --samples 30 -j 3`` (the OTA, reset switch and comparators extracted,
the rest schematic), in 53 minutes and 156 CPU-minutes beside other runs.

Every one of the 60 droop samples met the row. The worst was 0.114 LSB at fast_hot
(sample 26) and 0.017 LSB at slow_cold (sample 27). The run of 2026-12-23 on the 64 kOhm
string and 128 kOhm ladder gave 0.112 LSB (fast_hot sample 10), which now reads 0.101 LSB.

59 of the 60 trim runs met the three trim rows. The corner deck of fast_hot sample 18
stopped with 'Timestep too small' at node vdd 44.85 us into the deck, on the ramp at
code 252, so that sample has no figure. Its search deck had finished (untrimmed offsets
-0.26 and -1.88 mV, trim codes 0 and +3). The stop is of the kind that review finding
E6 describes, whose cause is not found yet, and it stands in signoff/pending with that
finding. The table gives the worst of the runs that finished, with the run of 2026-12-23
in brackets.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - fast_hot, worst of 29
     - slow_cold, worst of 30
   * - threshold error after trim (mV)
     - 2.3 or less
     - 2.10 (sample 26) [2.09]
     - 1.49 (sample 26) [1.50]
   * - trim step, input-referred (mV)
     - 1.5 or less
     - 0.643 (sample 29) [0.643]
     - 0.782 (sample 29) [0.782]
   * - trim range less untrimmed offset (mV)
     - 0 or more
     - 2.75 (sample 26) [2.74]
     - 5.92 (sample 26) [5.93]

At fast_hot the first converter gave 3 samples above 2.3 mV and steps of 0.83 to
0.89 mV. With the trim unit current now following the pair's gm the fast_hot step is
below the slow_cold one. The worst sample, fast_hot 26, has an untrimmed offset of
5.4 mV on the down threshold and trim codes of -9 and +10. With the codes set at 27 C
its thresholds are 1.47 mV off at code 128 at fast_hot in the run of 2026-12-24, and 2.10
mV at code 4, where the code dependence listed as open in signoff/pending adds 0.6 mV. Samples 1 to 8
of these seeds are the CI samples.

Simulation time
---------------

The CI run of 2026-12-23 on a clean clone at commit 3cc71a9 took 4403 s of wall time on 8
cores, against the 30 minutes that CI aims at. The trim bench ran seven decks a run, six
of them threshold decks that each started from zero charge, and took 186 run-minutes.
Droop took 83, loopdelay 57, triangle 34 and the end benches 31. The drawn cells'
configurations ran after the converter's.

Five changes brought the CI run of 2026-12-23 at commit 45baf82 to 1506 s, with every
figure of the earlier run within the changes that the notes above give.

* The trim bench runs one search deck, whose trims change between its three ramps, and
  one corner deck, which takes codes 4, 128 and 252 in turn with a refresh before each as
  the controller makes one. At typ sample 1 the thresholds came out within 0.006 mV of
  the seven decks.
* The threshold decks let the step grow to 500 ns, and they and the whole-converter decks
  run at reltol 3e-4 (Time step of the threshold and whole-converter decks).
* The comparator sweep starts near the last threshold, and the droop hold may take 1 us
  steps (Droop hold at a 200 ns step).
* make check runs the drawn cells' configurations beside the converter's.
* Those run at nice 10 with three cores each, so that they take the cores that the
  converter's last runs and planted faults leave idle. At normal priority with one core
  each, the same benches took 1710 s at commit c88869e and 1846 s at commit 64ba038, and the
  converter's spec check took 1456 s and 1624 s against 1265 s.

The wall time of each run, summed over the runs of a bench, was as follows in the CI runs
at the two ends.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - run-minutes at 3cc71a9
     - run-minutes at 45baf82
   * - trim
     - 32
     - 186
     - 54
   * - droop
     - 32
     - 83
     - 25
   * - loopdelay (two decks side by side)
     - 4
     - 57
     - 27
   * - triangle
     - 4
     - 34
     - 13
   * - end_high and end_low
     - 3
     - 31
     - 12
   * - model
     - 4
     - 16
     - 6.2
   * - function
     - 1
     - 9
     - 3.0
   * - flow (two cores)
     - 1
     - 8.5
     - 3.5
   * - logic
     - 1
     - 2.6
     - 0.9

The converter's spec check took 1265 s and its planted faults 231 s. The end benches'
rows come last among the converter's, so their three runs start about 17 minutes in and
set the end of the spec check.

Tried and dropped: a threshold ramp of 2 LSB/us saved 4% of a trim run (298 s against
312 s for two runs at typ) and moved thresholds by 0.013 mV, since the comparators'
toggles and not the ramp set each deck's time. A clock that falls 0.3 ns before each
rising edge, in place of the guard source, and a guard with one corner a period, both
gave time reversal errors in the loopdelay decks at typ, since falling clock edges need
the guard as much as rising ones.

CPU time
^^^^^^^^

The CI run at commit 0beb249 took 212 CPU-minutes, about 110 minutes on two cores, against
the 120 minutes that CI has. .ci/run now prints its wall and CPU time, the CPU time of
every process it waited for. The CPU of each bench was measured with ``signoff sim``
under ``/usr/bin/time`` at typ on samples 1 and 2, and each change was timed against the
deck before it on the same header and netlist, side by side, since one figure on the shared
machine wandered by about 20%.

.. list-table::
   :header-rows: 1

   * - change
     - CPU a run, before and after
     - figures before and after
   * - comparator bench: the first code is found by three DC sweeps as before, and every
       later code by one 50 uV sweep read at the gain stage's output, whose crossing of
       the inverters' switching level no trim code moves
     - 19 to 31 s, 8 to 15 s
     - thresholds of all 32 codes within 0.0002 mV, trim step within 0.0001 mV, delay
       within 0.007 ns (typ, slow_cold and fast_hot, samples 1 and 2)
   * - loopdelay: the 8-bit deck's clock guard stops through its 111 us idle stretch
     - 14696 against 19758 time points
     - delays within 0.17 ns, settled_at_park_lsb within 0.0004 (typ, slow_cold)
   * - whole-converter harness at a charge tolerance of 1e-13 C
     - a quarter to a third less
     - triangle, function and end records identical at every corner that CI runs them,
       loop delays within 1.1 ns (fast_hot)
   * - droop at reltol 3e-4
     - a sixth to a quarter less
     - reverted, since slow_cold sample 1 then stopped in the supply ramp

Each bench's CPU in CI at typ, before the changes, was: trim 46.8 minutes (32 runs),
loopdelay 27.0 (4), droop 24.5 (32), triangle 14.6 (4), model 13.0 (8 with its planted
fault), comparator 12.1 (32), end_high and end_low 13.5 (3), function 2.7, logic 3.8 and
flow about 7. Tried and dropped: a comparator in a DC feedback loop, one operating point
a code (18 s a run, since Newton lost the high-gain loop at every code); a comparator
sweep of 100 uV steps (thresholds moved by 0.0007 mV); a 62.5 ns step limit in the
8-bit loop-delay deck (the refresh step's delay moved by 1.5 ns); a droop hold of up to
2 us steps (the worst sample moved from 0.0624 to 0.0682 LSB); trtol, vntol and bypass
options (no change in iterations or time points); reltol 5e-4 and 1e-3 in the threshold
decks (thresholds moved by up to 0.09 and 0.26 mV); a core utilisation of 20% in the flow
(five detailed-routing passes in place of four).

The CI run of 2026-12-24 on a clean clone at commit f421cec took 1164 s of wall time and
127 CPU-minutes on 8 cores, with the threshold and droop decks at reltol 1e-4 and the
whole-IP power bench (about 1.7 CPU-minutes, most of it the controller's flow to clock
tree synthesis). An earlier run that day at commit e43b2f3, with the droop deck at 3e-4,
took 1118 s and 121 CPU-minutes. At 127 CPU-minutes CI needs a little over an hour on two
cores.

The CI run of 2026-12-24 on a clean clone at commit 0ec2f1e took 1314 s of wall time and
141 CPU-minutes on 8 cores. The loop-delay bench now steps at three code places in each
mode, about 1.6 times the Newton iterations of one place, and the model bench's transistor
deck steps at the same three places, about 1.5 times its CPU a run, which with the planted
fault's reruns is 8 runs. Against that, the droop bench holds its three codes in one
transient with one supply ramp, a fifth to a third less CPU a run, and the loop-delay bench
visits its places in the order that takes fewest samples to move between them. An earlier
run that day at commit 1bd43e9, which failed on the trim deck of typ sample 2 (the note
on threshold decks that stopped at a comparator's decision), took 1291 s and 136
CPU-minutes.
