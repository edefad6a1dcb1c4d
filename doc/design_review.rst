.. ----------------------------------------------------------------------------
.. design_review.rst: review findings and what covers them
.. ----------------------------------------------------------------------------

=====================================
Hogback Quad Clock: design review
=====================================

1. Plan review
==============

The plan was reviewed before design work by four reviews that had only the specification and the
plan. They worked concrete cases by hand and reported faults that they could show. The table below
gives each finding, its severity, the fix taken into the design and the test or run that covers it.
A finding whose part is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ring swings from ground to its rail (0.32 to 0.53 V) while plain buffers switch near
       0.35 V, so duty falls to 27 to 47 % and the divider gets no clock on the lowest band at ff.
     - Blocks the duty rows and the band search at ff.
     - Every clock and output buffer starts with a level-restoring stage, an AC-coupled inverter
       self-biased by a feedback resistor.
     - osc bench: duty of the four outputs at 2.8 and 4.8 GHz at every corner
       (osc.duty_min_pct, osc.duty_max_pct) and the clock-buffer swing on the lowest band
       (osc.clock_swing_lowest_band_v).
   * - R2
     - A synchroniser on D made the FDC loop four cycles long, which limit-cycles at 16 MHz and
       swings the quantizer by up to 32 ps.
     - Blocks hold, peaking and bandwidth.
     - D is retimed on the falling reference edge in the quantizer and taken by the FDC with no
       synchroniser, so D(n) moves the edge compared at REF n+2.
     - Logic test tests/rtl/tb_r2.sv (the edge at REF n+2 moves, the one at n+1 does not), and
       the hold row.
   * - R3
     - The interpolator code changed while an edge was formed, giving errors of +61 and -85 ps
       at N = 16.25.
     - Breaks fractional division, hold and spur.
     - The retimer gives X5 at X0 + 1.5 T and the interpolator latches its code there, for the
       next edge.
     - benches/interpolator_codes.sp (every code transition including the wrap, largest edge
       error), and the count row on transistors.
   * - R4
     - A band search at mid-scale fine code leaves a quarter of the targets out of reach.
     - Blocks cold start at about 25 % of frequencies.
     - The band search runs at one sixth of the fine range.
     - The loop bench's tuning measurement searches this way. The sweep of targets across 2.8 to
       4.8 GHz in the logic bench belongs to the band-search logic, which is not built yet.
   * - R5
     - The divider closed the loop at a random phase and gears narrowed on a timer, so 22 to 27
       of 60 starts never locked.
     - Blocks cold start, loss-of-lock recovery and register writes.
     - Divider released on a reference edge retimed onto c0; gears chosen by the FDC state.
     - tests/rtl/tb_gear_control.sv (gears by state). Cold start over random phases belongs to
       the model and sequencer, not built yet.
   * - R6
     - Wake with an unknown phase: 35 to 49 of 60 wakes never relocked.
     - Blocks relock.
     - Ring, bias and DAC keep running in standby; divider and retimer have a synchronous reset.
     - Divider and retimer reset in their benches. The relock runs belong to the sequencer and
       model, not built yet.
   * - R7
     - K_P 0.5 and K_I 2^-7 gave 3.75 to 4.16 MHz and 2.0 to 2.2 dB with delay and the rail pole.
     - Blocks peaking and bandwidth.
     - K_P 0.45 and K_I 2^-8, normalised by the gain trim.
     - tests/rtl/tb_loop_filter.sv (the gains as built). Bandwidth and peaking over corners
       belong to the model bench, not built yet.
   * - R8
     - The reference was buffered on one side of the quantizer only, so the loop balanced the
       flop with its inputs 15 to 30 ps apart.
     - Blocks hold and sign.
     - Matched input buffers, and clk_ref from a buffer of its own.
     - benches/quantizer_balance.sp (balance point at tt), and the sign row.
   * - R9
     - A bias filter slow enough for jitter left the current 24 to 39 % short when the band
       search starts.
     - Blocks jitter or cold start.
     - Filter below 0.5 MHz with a start-up switch across its resistor, 1 us allowed.
     - benches/bias_start.sp (start-up time). The output current noise belongs to the noise
       budget, not built yet.
   * - R10
     - The whole transistor loop takes 65 to 160 minutes a corner, past CI's budget.
     - Breaks CI as budgeted.
     - CI uses the two-run form; the whole transistor loop at tt is a make target.
     - Every bench prints its run time (osc_run_minutes, loop_run_minutes and each run's
       minutes); the whole loop's run time is recorded in the README.

2. Second review of the plan
============================

A second reading of the plan and the specification, with no simulation, gave five more cases. Each
is entered below in the same form, with what this revision does about it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a cold start at -40 °C the fine code may have a quarter of a band step left. When the
       die warms to 125 °C the ring slows by more than that and the fine code reaches its end.
     - Loses lock in use; every row passes because each starts and ends at one temperature.
     - Held: the ring runs 391 MHz (about 1.2 band steps) slower at 125 °C than at -40 °C at a
       fixed code on transistors, so the case is real. The bias needs a positive temperature
       coefficient and the fine range more margin; not made yet.
     - Open, in signoff/pending (temperature_drift_in_band). doc/notes has the measurement.
   * - S2
     - The flop samples the divider level, and a 2-period pulse gives the wrong sign once the edge
       leads the reference by more than 2 periods, as after a 50 MHz frequency write.
     - The loop runs away instead of relocking.
     - The divider's output is a wide pulse (high for N-10 periods from modulus 16, N-4 below),
       the retimer passes the level, and the model's quantizer samples the level as the flop
       does. A 50 MHz step exceeds the widest gear's range, so whether the phase stays inside
       the correct-sign span needs the model.
     - Divider bench (high and low times); the 50 MHz steps both ways belong to the model bench,
       in signoff/pending (frequency_step_50mhz).
   * - S3
     - With the fine code at its end and the ring 10 MHz low, the wide gear absorbs the error with
       an average D of 0.32 and loss of lock is never declared.
     - The PHY sees lock on a wrong frequency.
     - gear_control also clears lock when the phase error stays outside its window for 64 cycles
       or the fine code stays at either end for 64 cycles.
     - tests/rtl/tb_gear_control.sv (each cause of loss). The 10 MHz case in the model is in
       signoff/pending (loss_of_lock_model_case).
   * - S4
     - A frequency write from 3.0 to 4.75 GHz needs another band, which only the cold-start search
       changes, so the loop never relocks.
     - Breaks writes across bands.
     - The sequencer must rerun the band search, fine search, acquisition and gain trim when a
       write moves the target beyond the fine range. The sequencer is not built yet.
     - In signoff/pending (band_change_on_write), with a 3.0 to 4.75 GHz write both ways for
       the logic bench.
   * - S5
     - A ring that drifts 20 MHz in standby needs about 345 ns of the integrator's slow pole after
       wake, so relock misses 1 µs.
     - Blocks relock under drift.
     - On wake, measure the offset from the average of D in a wide gear and preset the
       integrator with the stored K_DCO. Standby and wake are not built yet.
     - In signoff/pending (relock_after_standby_drift), with a relock run that includes the drift.
