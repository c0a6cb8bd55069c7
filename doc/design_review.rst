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
       function_refresh_seen holds that a refresh lies inside the compared record. The
       case at -0.5 V is not yet covered; the corner sweep of the function deck will.
   * - R4
     - A prescaler restarted at each sample loses its remainder, and the rebuilt time
       drifts by hundreds of microseconds over ten sine periods.
     - blocks model_sndr
     - dt counted in clocks from the previous sample, rounded to ticks, with the
       remainder carried to later samples.
     - Not yet covered. The controller's self-checking bench (summed dt against elapsed
       time over ten sine periods) and the rebuild tool's cases will cover it.
   * - R5
     - At full scale the saturated counter registered samples every few clocks with
       dt = 0, and the next crossing carried a wrong dt.
     - degrades the output
     - No sample while the counter sits at an end with the same comparator asserted,
       overrange flag, dt from 0 to 255.
     - Not yet covered. The controller's self-checking bench (ramp to 1.05 of full scale
       both ways, held 300 us) will cover it.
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
     - Not yet covered. The model and the rebuild tool will cover it.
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
     - Partly covered. The loopdelay bench triggers the periodic refresh with a sample
       at every corner. The collision sweep at the real 200 us interval waits for the
       controller's self-checking bench.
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
     - Partly covered. The loopdelay bench changes from 6-bit to 8-bit mode through a
       refresh at every corner. The other direction at half a 6-bit LSB of residue waits
       for the controller's self-checking bench.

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
       that follows the walk). Power-up near full scale in 8-bit mode is not yet covered;
       the function deck's corner sweep will.
   * - S3
     - Blanking ended before the array, C_IN and the comparators recovered from the
       return, so an idle input near a threshold gave a false crossing.
     - blocks triangle_extra and function_extra
     - Comparators ignored for four clocks after the return.
     - triangle bench at every corner counts extra events around the refresh that
       follows the walk. A refresh near each end of the range with the residue near a
       threshold is not yet covered.
   * - S4
     - dt from two truncated tick counts can be off by more than a period, and the
       triangle bench met the timer at one phase only.
     - blocks triangle_dt_error
     - dt from the clock count, rounded to ticks within 5/8 tick, remainder carried.
     - triangle bench at every corner, with the second period shifted by 3/8 tick.
       ``make triangle-phases`` sweeps the start across one tick in eighths at typical
       outside CI. Its run on 2026-12-22 (schematic) gave no missed or extra crossing at
       any of the eight phases and a worst delta-t error of 0.375 periods.
