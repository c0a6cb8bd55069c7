Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases through it. A second review of the plan and the specification followed.
Each finding below was fixed in the plan or in the design. The last column names the
bench or run that covers it, or says plainly that nothing covers it yet and which part
will. Benches named here run in ``signoff run signoff/junco.toml`` unless the entry says
otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The array raised side p with D, as the input does, so the residue was
       -G(Vin + Vdac) and the loop ran away or settled on a mirrored code.
     - blocks every function row
     - Side p takes T units on vrefn and the fine cap on tap 16 - F, side n the mirror
       image, so outp - outn = -G(Vin - Vdac).
     - Row dac_mapping (cdac bench, the residue changes sign at code 149 for +100 mV).
       The loopdelay bench times positive steps at every corner, which settle only if
       D rises.
   * - R2
     - In reset the OTA drives the whole summing node through the reset switch, whose
       resistance with C_FB put a pole near crossover (30 to 52 degrees).
     - blocks ota_phase_margin
     - Cu of 50 fF, second stage at 20 uA a side, reset switch under 2 kOhm near vcm at
       slow_cold, extra Miller capacitance switched in by rst, reset held three clocks.
     - ota_stb bench at every corner, loop gain in reset with the reset switch as
       transistors and C_IN, array and C_FB as cap_cmim, and the CMFB loop.
   * - R3
     - At the return from a refresh the array moves in 1 ns while C_IN follows through
       the source, so at an idle input far from mid-scale the residue kicks past the
       threshold and a false step follows.
     - blocks function_extra
     - Comparators ignored from the park edge until four clocks after the return (two in
       the plan, lengthened by case S3).
     - function bench at typical, counted for extra events, with the refresh that follows
       the power-up walk at an idle input of +302 mV (code 192). Row
       function_refresh_seen holds that a refresh lies inside the compared record. Rows
       end_low_extra and end_low_missed (end_low bench, an idle input of -0.5 V from
       power-up, compared from the refresh that follows the walk) at slow_cold, where the
       return recovers slowest.
   * - R4
     - A prescaler restarted at each sample loses its remainder, and the rebuilt time
       drifts by hundreds of microseconds over ten sine periods.
     - blocks model_sndr
     - dt counted in clocks from the previous sample, rounded to ticks, with the
       remainder carried to later samples.
     - Row controller_bench (logic bench, case R4_sine: summed dt against elapsed time
       over ten sine periods, worst 0.875 tick). The rebuild tool's cases catch a factor
       of 2 in time.
   * - R5
     - At full scale the saturated counter registered samples every few clocks with
       dt = 0, and the next crossing carried a wrong dt.
     - degrades the output
     - No sample while the counter sits at an end with the same comparator asserted,
       overrange flag, dt from 0 to 255.
     - Row controller_bench (logic bench, case R5_overrange: ramps to 1.05 of full scale
       both ways, held 300 us, no sample at an end and overrange set).
   * - R6
     - The threshold budget left out array INL, invisible at code 128 where the array
       sits in its park state.
     - blocks threshold_error_8b
     - INL in the budget, thresholds taken at codes 4, 128 and 252 within 20 us of a
       refresh.
     - trim bench at codes 4, 128 and 252, every corner, 8 mismatch samples.
   * - R7
     - A binary trim carry exceeds 1.5 mV once gm falls at 105 C.
     - blocks trim_step
     - 0.75 mV step with unary upper bits from identical unit cells, comparator pairs
       sized for about 1 mV of offset sigma.
     - trim bench, largest adjacent step over all 32 codes, every corner, 8 mismatch
       samples.
   * - R8
     - SNDR had no budget, and a hold rebuild with opposite threshold errors sits at
       44.2 dB.
     - blocks model_sndr
     - Linear rebuild through the crossed levels with a frequency fit.
     - Row model_sndr (model bench, -1 dBFS 100 Hz sine in 8-bit mode rebuilt by the
       rebuild tool, at every corner), and the rebuild tool's cases.
   * - R9
     - The loop-delay budget left out the residue's own rise after the step.
     - degrades margin
     - Residue rise budgeted, comparator pairs at 4 uA.
     - loopdelay bench at every corner, timed from the instant the input passes the
       threshold.
   * - R10
     - A periodic refresh that collides with a triangle crossing reports it late.
     - blocks triangle_dt_error in long runs
     - The periodic refresh starts two clocks after a sample, or when 200 us have passed
       since the last one.
     - The loopdelay bench triggers the periodic refresh with a sample at every corner.
       Row controller_bench (logic bench, case R10_collisions: a crossing at each clock
       from 2 before to 14 after the start of a periodic refresh at the real interval).
   * - R11
     - With a short power-up refresh the switches opened while the output common mode
       was still low, and the input pair's tail collapsed at slow_cold.
     - blocks triangle rows at slow_cold
     - ota_rst and park held 64 clocks after rst_n rises.
     - Row summing_node_common_mode (triangle bench, vdd ramp and rst_n released 0.5 us
       after it, summing-node common mode within 20 mV of vcm when the switches first
       open), every corner.
   * - R12
     - mode6 moved the ladder taps at once but the step two flops later, giving a
       spurious step and a reversal.
     - degrades mode changes
     - mode_sel driven on the edge that starts the refresh, the step changed with it.
     - The loopdelay bench changes from 6-bit to 8-bit mode through a refresh at every
       corner. Row controller_bench (logic bench, case R12_modes: mode changes both ways
       at half a 6-bit LSB of residue).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - A sample that starts the periodic refresh sends the array to mid-scale before it
       settles at the new code, so its loop delay reaches 1.14 us.
     - blocks loop_delay_8b
     - The periodic refresh starts two clocks after the sample.
     - loopdelay bench, an 8-bit step 150 us after the last refresh at every corner.
       Its delay counts in loop_delay_8b, and row refresh_sample_settled holds the
       residue within 0.25 LSB when the array parks.
   * - S2
     - After a power-up walk toward full scale at fast_hot the reset devices leak into
       the summing node and corrupt the reference until the next refresh.
     - blocks function rows near full scale
     - T-switch reset with its middle node held at vcm while open, and a refresh
       16 clocks after any walk or over-range ends.
     - triangle bench at fast_hot (power-up walk to 0.8 of full scale, then the refresh
       that follows the walk). Rows end_high_extra and end_high_missed (end_high bench,
       power-up in 8-bit mode with the input 0.1 LSB inside the up threshold of code 251)
       at fast_hot and slow_cold.
   * - S3
     - Blanking ended before the array, C_IN and the comparators recovered from the
       return, so an idle input near a threshold gave a false crossing.
     - blocks triangle_extra and function_extra
     - Comparators ignored for four clocks after the return.
     - triangle bench at every corner counts extra events around the refresh that
       follows the walk. The end_low and end_high benches hold the residue near a
       threshold near each end of the range through that refresh, at slow_cold (both
       ends) and fast_hot (the upper end).
   * - S4
     - dt from two truncated tick counts can be off by more than a period, and the
       triangle bench met the timer at one phase only.
     - blocks triangle_dt_error
     - dt from the clock count, rounded to ticks, remainder carried (rounding changed
       with D2).
     - triangle bench at every corner, with the second period shifted by 3/8 tick.
       ``make triangle-phases`` sweeps the start across one tick in eighths at typical
       outside CI. Its run on 2026-12-22 (schematic) gave no missed or extra crossing at
       any of the eight phases and a worst delta-t error of 0.375 periods.

Review of the first converter
-----------------------------

The first converter was reviewed by reading its netlists, benches and controller against
the worst case, and by running its benches with more mismatch samples or at other clock
phases than the benches themselves take.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The droop bench kept both sides identical, so the leakage of the two summing nodes
       cancelled. With 30 mismatch samples at fast_hot droop reached 0.75 LSB.
     - blocks droop
     - The leakage is gate-induced drain leakage of the inner PMOS and gate current of
       the injection dummies, equal on both sides, but it falls with the node voltage, so
       the OTA offset between the summing nodes unbalances it. The dummies are gone and the
       inner PMOS is a 10 um two-finger device with the summing node on its shared drain,
       which cuts the slope from 1.8 to about 0.4 pA/mV.
     - Rows droop (8 mismatch samples at typ) and droop_every_corner (8 samples at the
       other corners), codes 8, 128 and 248, on the drawn reset switch and OTA. Row reset_switch_droop on the drawn cell alone.
       ``make mismatch30`` runs 30 samples at fast_hot and slow_cold outside CI.
   * - D2
     - dt is held within 5/8 tick of the clock count, so the carried remainder is never
       repaid on some interval sequences and the summed dt drifts.
     - blocks model_sndr
     - dt is the clock count with the carried remainder rounded to the nearest tick, and
       the whole remainder, 4 clocks back to 3 ahead, is carried. The summed dt stays
       within 7/8 tick of the time between any two samples.
     - Row controller_bench (logic bench, cases D2_fraction0 to D2_fraction7 and
       D2_random, 10,000 samples each, worst summed error 0.625 tick). Own row
       triangle_summed_dt on the triangle deck at every corner.
   * - D3
     - Every loop-delay step arrived 0.6 of a clock after an edge, so the race between the
       comparator and the sampling edge was seen at one phase.
     - degrades loop_delay_8b
     - The loopdelay bench steps up and down at eight phases across one clock in both
       modes and reports the worst, and keeps the step whose sample starts the periodic
       refresh. Its two decks run side by side.
     - Rows loop_delay_8b, loop_delay_6b and refresh_sample_settled at every corner.
   * - D4
     - Threshold error after trim reached 3.10 mV with 30 samples at fast_hot, because the
       trim step grew with temperature and the thresholds moved with the code.
     - thin margin on threshold_error_8b
     - The trim units take their gate from the ib pin above a 13.5 kOhm rppd in series
       with the bias diode, so the unit current falls with temperature as the pair's gm
       does (span at 105 C against 27 C from 1.26 to about 1.01 at tt). The search runs
       at +15 and -15. The code dependence comes from C_IN against the array and is not
       reduced yet.
     - Rows threshold_error_8b, trim_step and trim_range_margin at every corner with 8
       samples, the trim measured at +15 and -15. Row comparator_trim_step on the drawn
       comparator alone. ``make mismatch30`` runs 30 samples at fast_hot and slow_cold
       outside CI.
   * - D5
     - The leaf sheets were written by a generator as a grid of devices with net labels.
     - degrades review and LVS
     - The generator is removed and the sheets are the sources. ota, reset_switch and
       comparator are drawn as a designer reads them, with the pairs mirrored about the
       centre and the signal running left to right.
     - LVS of the three drawn cells against these sheets in their own configurations.
   * - D6
     - rstring had no vss pin, so its rppd bodies sat on vrefn, and the droop bench's
       operating point converged only through ngspice's transient fallback.
     - degrades fidelity
     - rstring has a vss pin with every body on it. The droop bench starts from zero
       charge with the supply ramp (uic), because the operating point with the supply at
       zero and the references on forward-biases the switches' wells and needed gmin
       stepping for half of the samples at fast_hot.
     - cdac and droop benches.
   * - D7
     - The walk rule also fires on a steady slope, so a ramp refreshes every 16 crossings
       and the sample after each refresh comes late.
     - blocks loop_delay_8b on a moving input
     - A step counts towards a walk only on the first clock after the blanking of the
       step before, when a comparator stayed asserted. Each refresh starts three clocks
       after a sample only where both comparators have released and the last interval
       leaves room for its 9 clocks of blanking.
     - Row controller_bench (logic bench, cases D7 at 0.05 to 1 LSB/us in both modes,
       refreshes counted, every sample within 1 us of its crossing, worst 0.81 us, and
       walk8, walk6, idle for the refresh after a walk and the keep-alive sample).

Review of the finished converter
--------------------------------

The converter that met every row, with the OTA, the reset switch and the comparators
extracted, was read against what a user integrates: the whole IP's supply, the
references it loads, a sensor pinned at full scale and the rebuilt signal with real
thresholds. Whole-converter cases were run beside the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - The static power row counted the analog supply and the references only. The
       controller drew nothing in co-simulation, while its routed netlist drew 98 uW at
       zero input activity with all 136 flops clocked on every edge, so the IP drew
       about 220 uW at an idle input against 160 uW.
     - blocks static_power for the IP as delivered
     - The controller runs on three clocks, two of them through the kit's clock gate.
       The prescaler and the synchronisers take every edge, the time counters the last
       clock of each tick, and the rest of the state only the clocks where it can
       change. The clock tree has no delay buffers on the free clock.
     - Rows static_power and static_power_6b (power bench: the analog deck in each mode,
       and the controller's netlist after clock tree synthesis with the typical Liberty
       and the activity of a gate-level run of an idle input over one periodic refresh
       interval). The flow rows at both corners and row controller_bench.
   * - E2
     - Over-range holds off every refresh, so a sensor pinned at full scale droops
       without bound, and a steady slope defers the periodic refresh up to 314 us.
     - no bound on the error after over-range
     - Not yet covered. A refresh while over-range and a ceiling on the time between
       refreshes in every case will fix it.
     - Not yet covered. The controller's bench will run 5 ms beyond each end with a
       drooping front end, time the return crossing and print the longest gap between
       refreshes, and a droop row of the project's own will run over that gap.
   * - E3
     - The string and the window ladder drew 14.2 uA from the references, and every
       bench fed them through 20 Ohm. The IR drop is a gain error that the trim at
       mid-scale cannot see, and about 27 Ohm of source failed the worst 30-sample case.
     - thin margin on threshold_error_8b
     - A 640 kOhm string and a 320 kOhm ladder draw 2.8 uA. The datasheet states the
       static current, the charge of each kind of step and the largest source, 100 Ohm
       with 100 pF on each of vrefp and vrefn, and every harness drives them so.
     - Rows threshold_error_8b, trim_step and trim_range_margin at every corner with 8
       samples at 100 Ohm. The references deck prints the static current and the charge
       per step. A run recorded in the design notes separates the references' part of
       the code dependence from the capacitors'.
   * - E4
     - The model gives both comparators one nominal offset and trims it out, so its SNDR
       and ENOB assume exact, equal thresholds.
     - the model rows overstate the converter
     - Not yet covered. The model will run with the up and down thresholds at the
       threshold row's limit in both opposite-sign patterns.
     - Not yet covered. Rows model_sndr and model_enob will take the worse pattern, and
       the model will be compared with the transistors on a sine.
   * - E5
     - The summing-node common mode is read when ota_rst crosses vdd/2, before the
       reset devices open and their charge lands.
     - thin margin on the quantity that R11 guards
     - Not yet covered. The row will be read 0.5 to 1 us after the switches open.
     - Not yet covered. Row summing_node_common_mode, read after the opening at every
       corner.
   * - E6
     - Whole-converter decks stop with a time step too small where a comparator
       decision meets a guard breakpoint 1 ns before a falling clock edge.
     - blocks any run that meets it
     - Not yet covered. The cause will be found and the harness made to finish for any
       input timing.
     - Not yet covered. A deck of the project's own will put comparator decisions at
       every offset from the clock edges at slow_hot.

Review of the power landing
---------------------------

The converter after its power work, with the controller's clocks gated and the references'
current cut, was read again with its benches, and the loop-delay bench was run with its
input moved to other codes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - The model's loop delay missed the transistors' by 21.8% at slow_hot, where at one
       clock phase the model's up comparator decided about 5 ns early and took the
       earlier clock edge. The row had been met at 0.98%.
     - the model no longer stood for the transistors at the slow corner
     - The comparator's delay decks stepped the residue in 1 ns, while the residue
       reaches the comparators as the amplifier's step response, on which the comparator
       decides later than one pole and a delay fitted to steps predict. The delay decks
       now take the loop delay's own steps shaped by the residue deck's pole, and the
       model's array delivers the units and the fine tap each after its own settling.
     - Row model_loop_delay_agreement at every corner (model bench, steps at codes 128
       and 129, 136 and 137, 143 and 144 in both directions at all four quarters of a
       clock).
   * - G2
     - The loop-delay bench stepped only between codes 128 and 129. The string's middle
       tap settles slowest and the thermometer boundary moves a unit.
     - unmeasured margin on loop_delay_8b and the 6-bit stretch row
     - The bench steps at the present codes, the middle tap and the thermometer boundary,
       both directions, eight phases, both modes (128 and 129, 136 and 137, 143 and 144 in
       8-bit mode, 128 and 132, 136 and 140, 140 and 144 in 6-bit mode), and the rows take
       the worst step. It prints the codes, direction and phase of each mode's worst step
       and the worst at each place, and fails if a refresh falls in a timed step's window
       or a step misses its codes.
     - Rows loop_delay_8b and loop_delay_6b (loopdelay bench at every corner).
   * - G3
     - The power bench counted the current that vrefn sinks as a credit of 1.14 uW.
     - a row must count what a user pays
     - Each reference's power counts at zero or above, in the power bench and the energy
       deck.
     - Rows static_power and static_power_6b (power bench).
   * - G4
     - rst_n reached every flop of the controller directly, so a release near a clock
       edge could let some flops leave reset a clock before others, and the datasheet did
       not say how rst_n may be released.
     - a wrong start-up state in a user's chip
     - rst_n is asserted at once and released through a two-flop synchroniser on clk,
       whose output resets every flop, those on the gated clocks included. The datasheet
       states it.
     - Row controller_bench (logic bench, cases release0 to release7, rst_n released at
       eight offsets across one clock, the first in the instant of an edge, the samples
       and output traces of the eight runs compared line by line, each differing line a
       failure, and in every case park falling 66 clocks after the first edge after each
       rise of rst_n). The flow rows at both corners time the synchronised reset from clk
       to every flop, with rst_n an asynchronous input.
   * - G5
     - The 30-sample trim and droop figures, the energy-per-sample curve and the string's
       tap wire estimate of 3 fF dated from before the string became five times longer.
     - the record did not describe the design
     - The tap wire estimate is 10 fF, the longest route of the present string. The
       30-sample runs and the energy curve were run again on the present design.
     - ``make mismatch30`` and the activity curve, both on 2026-12-24, recorded in the
       design notes and the datasheet. One trim run of the 60 (fast_hot sample 18) stopped
       on a time step too small and has no figure, as finding E6 describes.

Review of the datasheet's claims
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - H1
     - Model SNDR, refresh and triangle statements held only for exact thresholds, inputs
       within range and one placement.
     - misleads a user
     - Each statement names its condition.
     - Model sine at slow_hot, thresholds 2.3 mV out.
