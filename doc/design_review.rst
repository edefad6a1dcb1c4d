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
     - Logic bench cases band_search_tt, band_search_ss and band_search_ff (targets from 2.8 to
       4.8 GHz in 80 MHz steps on each corner's tuning table), and the model's cold start.
   * - R5
     - The divider closed the loop at a random phase and gears narrowed on a timer, so 22 to 27
       of 60 starts never locked.
     - Blocks cold start, loss-of-lock recovery and register writes.
     - Divider released on a reference edge retimed onto c0; gears chosen by the FDC state.
     - tests/rtl/tb_gear_control.sv (gears by state), and model.cold_start_us, the worst over
       ratios 11.2, 16, 19.2 and a fractional ratio from five start phases each.
   * - R6
     - Wake with an unknown phase: 35 to 49 of 60 wakes never relocked.
     - Blocks relock.
     - Ring, bias and DAC keep running in standby; divider and retimer have a synchronous reset.
     - Divider and retimer reset in their benches, logic bench cases standby_wake and
       standby_wake_drift, and model.relock_us.
   * - R7
     - K_P 0.5 and K_I 2^-7 gave 3.75 to 4.16 MHz and 2.0 to 2.2 dB with delay and the rail pole.
     - Blocks peaking and bandwidth.
     - K_P 0.45 and K_I 2^-8, normalised by the gain trim. K_P was later raised to 148/256,
       because the measured rail pole and delay left the loop at 2.4 MHz (note "Loop bandwidth
       below its centre").
     - tests/rtl/tb_loop_filter.sv (the gains as built), and model.bw_min_mhz, model.bw_max_mhz
       and model.peaking_db at every corner after the loop's own gain trim.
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
     - benches/bias_start.sp (start-up time), the model bench's bias settling figure
       (model.bias_settle_ns), and the bias source of the noise budget (model.jitter_ps).
   * - R10
     - The whole transistor loop takes 65 to 160 minutes a corner, past CI's budget.
     - Breaks CI as budgeted.
     - CI uses the two-run form; the whole transistor loop at tt is a make target.
     - Every bench prints its run time and the CPU minutes of its parts; the whole loop's run
       time is recorded in the README. See also L2 and L3.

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
     - The divider's output is high for 5 or 6 periods below modulus 16 and N-9 periods from
       16, the retimer passes the level, and the model's quantizer samples the level as the
       flop does.
     - benches/divider_duty.sp and model.divider_high_min_pct and model.divider_high_max_pct
       (30 to 70 % at every modulus from 10 to 21), and logic bench case steps_50_mhz (50 MHz
       both ways, relock in the same band).
   * - S3
     - With the fine code at its end and the ring 10 MHz low, the wide gear absorbs the error with
       an average D of 0.32 and loss of lock is never declared.
     - The PHY sees lock on a wrong frequency.
     - gear_control also clears lock when the phase error stays outside its window for 64 cycles
       or the fine code stays at either end for 64 cycles.
     - tests/rtl/tb_gear_control.sv (each cause of loss), and logic bench case lock_loss_rail
       (a saturated fine code leaving 10 MHz, lock falls and the calibration relocks).
   * - S4
     - A frequency write from 3.0 to 4.75 GHz needs another band, which only the cold-start search
       changes, so the loop never relocks.
     - Breaks writes across bands.
     - The sequencer reruns the band search, fine search, acquisition and gain trim when a
       write moves the target beyond the fine range of the band in use.
     - Logic bench case band_change_writes (3.0 to 4.75 GHz and back).
   * - S5
     - A ring that drifts 20 MHz in standby needs about 345 ns of the integrator's slow pole after
       wake, so relock misses 1 µs.
     - Blocks relock under drift.
     - On wake the integrator is preset from the average of D in a wide gear and the stored
       K_DCO.
     - Logic bench case standby_wake_drift (±12 and ±24 MHz), and model.relock_us, which
       includes the drift of a temperature change in standby.

3. Review of the first loop
===========================

The first loop was reviewed after it was built, by reading its netlists, benches, logs and CI
figures and by rerunning its transistor deck at tt, and the revised plan was read once more. The
table below gives each finding and what covers it in this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ten transistor cycles did not start in lock. The fit came from an oscillator deck with
       lumped clock loads (the core runs 0.58 % faster at the same code), and the first
       interpolator edge after release came one ring period earlier than the bench assumed.
     - The transistor run shows counts and signs but not a loop in lock.
     - Every fit that serves the model or the transistor run is made on the whole core netlist at
       the run's own step. The transistor run is loaded with the model's settled state through
       the registers before TRACK, and its reference is placed from the first interpolator edge
       measured in the run.
     - Project row transistor_in_lock (loop.transistor_worst_difference_ps at most 25 ps at
       every corner). Notes "Transistor run that did not start in lock" and "Model that loses
       its placed reference after TRACK".
   * - L2
     - A 1 ps deck stopped at 11.88 ns with a 1e-24 s step, and every deck was rerun.
     - CI time.
     - Every bridge and co-simulation delay is an odd number of femtoseconds, so no event lands a
       rounding error after a step-grid point. The rerun is removed: a collapsed step fails its
       run.
     - Every bench prints its step retries (0), and note "ngspice: time-step collapse at a
       reference edge".
   * - L3
     - The transistor loop costs 10 to 27 s of CPU per simulated ns.
     - A long transistor step response overruns CI.
     - The transistor run's largest step is 4 ps (2.9 ps at ff), chosen from a measured table of
       cost and accuracy, and its fits use the same step. The core's operating point is solved
       once a bench and corner, and the later runs start from it. One setting (QUADCLOCK_WORKERS, by
       default the cores) sets the workers of every bench, and every ngspice process of every
       bench on the machine takes one of as many lock-file slots as there are cores
       (benches/spice.py), so signoff never runs more ngspice processes than cores.
     - Note "Largest time step of the transistor runs", and the CPU minutes that each bench
       prints for its parts.
   * - L4
     - The ring drifts 391 MHz from -40 to 125 °C at a fixed code.
     - A loop locked cold loses lock when the die warms.
     - See L5.
     - Open, in signoff/pending (temperature_drift_in_band).
   * - L5
     - A quarter band of drift rails the fine code after a band search at one sixth of the range.
     - Breaks a temperature ramp and relock after drift.
     - Fine range of twice the band step, band search at a quarter of it, and a bias temperature
       coefficient that keeps the drift inside the margin. Not made in this revision.
     - Open, in signoff/pending (temperature_drift_in_band).
   * - L6
     - A plain frequency step settles only after about 0.85 µs, 140 minutes a corner on
       transistors.
     - The agreement rows cannot be shown in CI by a plain step.
     - After its ten cycles the transistor run takes a reference phase step chosen on the
       model's loop, and the model runs the same step from the same state, its ring given the
       transistor ring's frequency error fitted before the step. The plain step runs as
       `make loop-step`, and the step with 26 cycles after it as `make loop-settle`.
     - loop.peak_error_pct at every corner in CI. loop.settle_error_pct stood open after two
       attempts (note "Transistor loop slower than the model after a phase step") and is met at
       every corner since the step of N2 and the receiver (sections 4 and 5); `make loop-step`
       is not yet recorded (loop_step_runs). `make loop-settle` is retired. Note "Step that
       compares the model with the transistor loop".
   * - L7
     - Gain trim read K_DCO as half at high gain, because the gear widened during the trim.
     - Bandwidth and peaking at ff.
     - The gear is frozen during the trim and each D is weighted by the K_FB in use.
     - Logic bench case gain_trim (0.2 to 1.3 MHz/LSB within 3 %), its planted fault
       (tests/faults/logic_trim_weight.patch), and the model's bandwidth and peaking at every
       corner.
   * - L8
     - Writes of more than about 19 MHz cleared lock, and the divider was high for 11 of 15
       periods at modulus 15.
     - False loss of lock on legal writes, and a wrong sign after a large step.
     - A write starts the loop in the gear that covers its size, and the same-sign loss rule
       counts only in the widest gear. The divider's output is high for 35 to 57 % of its cycle.
     - Logic bench case writes_3_to_40_mhz, benches/divider_duty.sp, and project rows
       divider_high_least and divider_high_most (model.divider_high_min_pct at least 30,
       model.divider_high_max_pct at most 70, at every corner).

4. Review of the self-calibrating loop
======================================

The self-calibrating loop was reviewed after it landed: CI was rerun on a fresh clone, the logs of
the model, loop and osc benches were read, the netlists were read by a review that ran nothing,
and the model was run at held-out targets and fractional words that no bench uses. The plan
revised for its findings was then reviewed once more by a review that had only the specification
and the plan (N10 to N14). The table below gives each finding of the loop's check against
transistors and of its gains, and what covers it in this revision. N4 to N9 concern the circuits
(CK_DIV and its load, the clock phases' loads, sleep, the output buffers' noise, the divider's top
speed and the supply), and each is in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The transistor ring ran 346, 652 and 159 ppm off the model's fit at tt, ss and ff, because
       the local fit measured each code 6 to 10.2 ns after the ring started, on the tail of the
       buffers' self-bias.
     - The transistor run did not start at rest, so settling could not be compared.
     - Each code of the local fit runs alone and is measured from 24 to 32 ns on the settled
       ring at the run's step. The ring's error is measured over the ten compared cycles (more
       than one period of the limit cycle) against the fit at the codes the run applied.
     - Project row ring_offset_abs (loop.ring_offset_abs_ppm at most 30 at every corner; 7.4,
       4.2 and 3.8 ppm at tt, ss and ff in the CI run on commit 34d964d). Note "Transistor ring
       off the model's fit before the step".
   * - N2
     - The compared peak came within three cycles of a reference phase step, before the loop
       answered, so it was the injected step plus the ring error's ramp.
     - agree_peak passed on a figure that could not fail on a wrong loop model.
     - After the ten cycles the reference takes a frequency step with a phase step set against
       it, and both runs are recorded until they settle.
     - loop.settle_error_pct and loop.peak_error_pct at every corner in CI: missed at ff (22.0
       and 22.8 %) in the CI run on commit 34d964d, met at every corner (at most 7.6 and 13.6 %)
       in the CI run on commit 67d82e8, once the reference reached the quantizer through the
       receiver (section 5). Note "Step that compares the model with the transistor loop".
   * - N3
     - The trimmed bandwidth sat at 2.39 to 2.40 MHz, and a gain fitted to the model's step
       response gave 2.27 to 2.84 MHz.
     - bandwidth_low had 12 % margin, and which figure was the bandwidth was open.
     - K_P raised from 115/256 to 148/256, which centres the trimmed loop at 3.0 MHz. The step
       fit, which overloaded the FDC and read a lag as gain, is replaced by a fit to three
       reference phase tones, and the rows take the least and largest of both methods.
     - model.bw_min_mhz, model.bw_max_mhz and model.peaking_db at every corner. Notes "Loop
       bandwidth below its centre" and "Bandwidth fitted to phase steps".
   * - N4
     - x0, a three-fin retimer flop output, drove the interpolator, the next flop and the logic's
       clock pin, no deck loaded it with the logic's clock input, and clk_ref carried 2 fF
       against its driver's 20 fF.
     - The transistor loop and the interpolator figures were measured without the load the chip
       has.
     - CK_DIV has its own driver (cells/clock_driver.sp) on x0, two fins and then eight and ten.
       Every core deck loads ck_div and clk_ref with the logic's clock-root input, 4.7 fF, which
       is the kit's largest clock buffer input (BUFx24_ASAP7_75t_R, 2.35 fF) doubled until the
       flow reports its own; the quantizer's fit loads clk_ref alike. The loop's transistor run
       clocks the logic from ck_div.
     - The core netlist, decks.core_instance and decks.LOGIC_CLOCK_LOAD, and the loop bench's
       transistor run at every corner. The datasheet's pin table gives both loads.
   * - N5
     - c0 carried the divider's clock pin, three retimer flops and 4 fF of wire, the other phases
       three flops and 2 fF, and the INL that the model took came from ideal x0 to x5 sources
       exactly a quarter period apart.
     - The spur row and the jitter budget's interpolator term rested on an INL measured without
       the skew of the clock buffers and the retimer.
     - c90, c180 and c270 each carry a dummy of the divider's clock pin (cells/divider.sp,
       divider_clock_load) and 4 fF of wire beside their three flops. The INL is measured in the
       whole core at the band table's code nearest 4 GHz, every code and code 0 after 63
       (benches/interpolator_core.py, `make inl`). The first core runs gave 0.39 steps at tt
       against 0.10 for the block, because CK_DIV's driver loaded x0 alone, so x1 to x4 now carry
       a copy of that driver with its load. The model takes the block figure, and the core's
       figure stands beside it in the README.
     - interpolator_inl_core_max_steps beside interpolator_inl_block_max_steps from `make inl` at
       every corner (0.152 against 0.102 steps at tt, model bench on commit f8650bb; 0.243 against 0.206 at ss and 0.113 against 0.157 at ff, `make inl` on commits 5f761cc and b54b020), outside signoff, because its cost at every corner and under the
       planted DAC fault would take CI past its time. Notes "Interpolator: INL in the core four
       times the block figure" and "Band table at ff: unloaded dummy drivers stopped the time
       steps".
   * - N6
     - Each output passes an AC-coupled restorer and a driver chain after the ring, whose noise
       reaches the output unsuppressed by the loop, while the budget's edge term covered only the
       divider path.
     - The jitter row understated the output's jitter.
     - The noise bench drives an output buffer from the ring node's own waveform into its 20 fF
       pin load, with en and oe high, and takes .noise with every node held at each stage's
       switching point, as for the edge path. The stages give white jitter on every edge, and
       the coupled input's noise is taken as a spectrum. The budget adds both at the output,
       outside the loop's transfers.
     - model.jitter_output_buffer_ps in the jitter sum (model.jitter_ps) at every corner, 0.18
       of 1.93 ps at tt, 0.27 of 1.73 ps at ss and 0.14 of 2.21 ps at ff in the CI run on commit b54b020, and the
       output buffer's line of the phase noise plot. Unit tests in tests/test_noise_budget.py
       and tests/test_noise_edge.py.
   * - N7
     - The fine DAC had no enable, so in sleep its code current flowed into the rail clamp, and
       with the ring stopped every buffer rested at its own trip point.
     - Sleep power, and glitches on the write clock while stopped.
     - Each DAC cell's switch is driven by a NAND of its bit and the ring's enable, and the
       quarter gate line is cut and held. A sleep pin, raised by the logic's buffer_hold in sleep
       only, holds every clock and output buffer's bias at ground, so each is static with its
       output low. Each output buffer gates its output low while oe (the logic's out_en) is
       low, through two flops clocked where drive1 falls, so the gate moves only while the
       output is low; the logic lowers out_en at least 8 cycles before the ring stops and
       raises it only at lock, 64 ns or more after the ring starts.
     - The modes bench at every corner: the core's supply current in sleep and standby
       (modes.sleep_*_ua, modes.standby_*_ua) and the four outputs over a stop and a start
       (modes.stop_shortest_pulse_pct, modes.start_shortest_pulse_pct, the bench fails on a pulse
       shorter than 40 % of the period, an output still running three periods after its gate
       closed, or one not held low). The logic bench's sleep case checks the order of out_en,
       ring_en and buffer_hold. Notes "Output gate: the operating point from rest failed at every
       corner", "Output gate: opened in TRACK before lock" and "Sleep: ring stopped six cycles
       after the output gate closed".
   * - N8
     - The divider's top-speed deck took its clock from the supply (5.3, 6.8 or 8.5 GHz), so at
       ff, 125 °C and 0.665 V it ran 5.3 GHz where the top band still runs near 8 GHz.
     - The crossings could not show that the divider counts at the fastest band that a band
       search can reach.
     - The modes bench counts every modulus from 8 to 31 with the divider's clock 5 % above the
       highest frequency of its own tuning table (band 15 at fine code 1023), from a source
       behind the clock buffer's 100 Ω with 15 ps edges, c0 and the divider's output loaded by
       the retimer's pins and the core's wire loads. A miscounted modulus fails the bench. The
       supply-picked deck is retired.
     - modes.divider_top_ghz, modes.divider_clock_ghz, modes.divider_top_margin_pct and
       modes.divider_top_count_errors at every corner (5.0 % and no miscount at tt, ss and ff, the divider clocked at 7.15, 5.70 and 8.92 GHz). The crossings are not yet run
       (corner_crossings).
   * - N9
     - The bias line's filter capacitor holds pbias to vdd_bias, while the band legs and the DAC
       cells sit on vdd_ring and vdd_dac, and every bench drove all pins from one source.
     - An integrator who split the pins could lose the jitter row, and the pushing was not
       measured.
     - The datasheet states that vdd_bias, vdd_ring and vdd_dac are one net at the IP's boundary,
       because the legs and the DAC cells take their gate drive from one line and one return
       cannot serve two pins. The modes bench measures the pushing at the code nearest 4 GHz.
     - modes.pushing_mhz_per_mv (+7.17, +4.82 and +6.92 MHz/mV at tt, ss and ff in the CI run on commit b54b020),
       modes.pushing_held_gate_mhz_per_mv and modes.pushing_bias_pin_mhz_per_mv (-25.3, -19.2 and
       -34.6 MHz/mV) at every corner, and the datasheet's supply section (section 3.1) with the
       supply noise that the jitter row allows. Note "Supply: the legs' gate line returned to
       another pin than the legs".
   * - N10
     - With the slow mode cancelled the ring's phase peaks at about the injected step whatever
       the loop gain.
     - agree_peak would again pass on any loop model.
     - The peak is also compared on the ring's frequency (first difference of its phase over
       four cycles), and the larger error is the figure. The model runs with K_DCO scaled by 0.7
       and 1.3 from the same state.
     - loop.peak_error_pct, and project row agree_sensitivity (loop.agree_sensitivity_pct at
       least 20 % at every corner; 34.3, 29.0 and 35.0 % in the CI run on commit 34d964d).
   * - N11
     - A step of 26 ps trips the widen rule in most phases of the limit cycle, so one run could
       change gear and the other not.
     - The comparison would pass or fail by the gear.
     - The gear is held at track in every compared run (GEAR_SET 0 and OVERRIDE bit 2), and the
       step's deviation is held at least three times above the wander before it.
     - The gear changes and the wander that the loop bench prints for every run.
   * - N12
     - Once the decisions diverge, the limit cycles of the two runs sit at unrelated phases,
       which moves settling by about ±20 % and a six-edge fit of the ring's error by ±43 to
       ±54 ppm.
     - Neither the rest row nor the settling row could be judged.
     - Both runs step on the first reference edge after D turns from -1 to +1, and the ring's
       error is measured on the transistor run alone, at the codes it applied.
     - loop.ring_offset_abs_ppm and loop.settle_error_pct at every corner.
   * - N13
     - A record of about 180 ns costs about 67 minutes of CPU at ff at its 2.9 ps step.
     - CI over its budget.
     - Larger steps at ff were traced to a Newton iterate that turns NaN inside the core (the
       quantizer's sense-amplifier nodes above the supply at the first reference edge), not to
       ref_in or the bias enable, so ff stays at 2.9 ps. The record ends at the model's planned
       settling time plus 20 %.
     - The minutes that every bench prints and CI's wall time in the README: 73.9 minutes with
       the loop bench at ff 67.0 against its 60 in the CI run on commit 34d964d, and 46.3 minutes
       with the loop bench at ff 40.4 in the CI run on commit 67d82e8, after the sense
       amplifier's nodes got the wire loads of their routing. Note "Largest step at ff: the loop
       deck stops on a NaN inside the core".
   * - N14
     - Five cycles of loop delay take a 3.0 MHz loop past 3.9 MHz.
     - A later pipeline change could break bandwidth_high unseen.
     - The loop equations state 2 cycles, 3 tolerated.
     - tests/rtl/tb_track.sv measures the latency from D to the fine code, and a unit test
       holds it equal to the equations' delay and checks the design gains at 2, 3 and 5 cycles.

5. Review of the reference receiver
===================================

The receiver that squares the reference before the quantizer is a new analog block, so it was
reviewed as the plan was: by a review that had the specification, the plan and the change, which
read the change and ran small decks of the receiver and the interpolator's output stage with the
core's loads at tt, ss and ff (transistors). It ran no bench, and it did not run the whole core,
mismatch seeds, the crossings or the doubled wire loads. The table below gives its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The quantizer's fit drove the receiver with a 15 ps edge, where the loop run's reference
       has 20 ps. The receiver's delay differs by 1.16, 1.20 and 1.01 ps at tt, ss and ff, so
       the model's quantizer sat about 1.1 ps off the transistor run's.
     - Medium: the compared runs started about 1.1 ps apart, as much as the wander before the
       step.
     - The fit takes both sources from the loop run's reference source (20.011 ps behind
       200 Ω, benches/decks.py).
     - block_fits.receiver_delay_ps in the loop and model benches at every corner.
   * - Q2
     - benches/quantizer_balance.sp still drove the quantizer's pins from sources, with no
       receiver.
     - Low: the balance deck of `make blocks` no longer matched the core.
     - The deck puts the receiver ahead of the reference and a copy of it ahead of div.
     - `make blocks` (quantizer_balance).
   * - Q3
     - Figures of the quantizer quoted from a commit before the sense amplifier's wire loads
       were raised, which lengthen its decision by 2.0 to 6.3 ps.
     - Low: figures of the documents out of date.
     - The figures are taken from the CI run of the revision that carries both changes.
     - README section 2.5 and note "Quantizer: balance point moved by unequal input edges".

The review also measured what holds. The 20 to 80 % rise of refq and div in the core differs by
0.72, 1.27 and 0.49 ps at tt, ss and ff, where ref_in and div differed by 2.7, 1.9 and 5.6 ps
before. The receiver's noise is in the edge path of the noise bench. Its delay moves by 0.042 to
0.085 ps per mV of its supply (vdd_qnt), which no budget term carries, because the budget has no
supply term for any block and the specification no supply-noise row.

6. Cost and robustness of the transistor runs
=============================================

The CI runs on commits b54b020 and 9cb4603 showed three faults of the benches rather than of the
loop: the transistor runs cost about twice their CPU of commit 67d82e8, the ring at ff ran 47.5 ppm
off the model's fit, and both planted circuit faults went uncounted because runs of the faulty
circuits stopped. The table below gives each case, what was changed and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The cause of the doubled cost was inferred, not measured.
     - Medium: a cheaper design could not be aimed.
     - The core deck's CPU per simulated ns measured at tt and ff with the output gates'
       synchronisers, the dummy buffers' back ends and the CK_DIV driver copies taken out in
       turn. Cost follows device count times time points, switching or not.
     - Note "Whole-core deck cost" (runs on commit 9cb4603, transistors).
   * - T2
     - Every output buffer held a two-flop synchroniser and a clock pair switching at up to
       4.8 GHz (22 % of the core's transistors), which also spent 3.8 % of a buffer's power.
     - Medium: CI past its time, and power spent on a gate that moves once a lock.
     - oe leaves the logic from a two-flop synchroniser on CK_DIV, and each driven buffer
       gates with one latch open while drive1 is low. The sequencer stops the ring and holds
       the divider only once the retimed oe is seen low.
     - tests/rtl/tb_output_gate.sv (24 checks), the logic bench, and the rows stop_pulse and
       start_pulse (modes bench, transistors, oe from a flop on CK_DIV) at every corner in the
       run of .ci/run on commit 51c2b36 (stop 49.2, 48.6 and 49.9 %, start 49.2, 48.7 and 49.9 %
       at tt, ss and ff). Notes "Output gate: one latch a buffer, dummies that end at
       drive1" and "Output gate: shut at a rerun calibration's arming".
   * - T3
     - The odd ring nodes' dummy buffers were whole output buffers with a gate and a 20 fF
       output stage that drive nothing.
     - Low: cost only.
     - A dummy of the front end and drive1, with the real buffer's later stages as gate-only
       loads of the same fins (cells/output_buffer_dummy.sp).
     - Rows quadrature, duty_low and duty_high (osc bench, transistors) at every corner in the
       run of .ci/run on commit 51c2b36 (2.74, 3.57 and 2.23 degrees, duty 49.3 to 51.5 %).
   * - T4
     - The fastest internal nodes (the sense amplifier's, the retimer flops') carried only
       0.15 to 0.3 fF, because the ASAP7 cards give no junction or fringe capacitance, so a
       step above 2.9 ps at ff turned a Newton iterate NaN. The ff fits and run then took
       different steps and the ring ran 47.5 ppm off its fit.
     - High: ring_offset_abs missed at ff.
     - Diffusion capacitance of 0.04 fF a fin beside those nodes, and one largest step for the
       fits and the transistor run of each corner (2.9 ps at ff, 4 ps at tt and ss).
     - Row ring_offset_abs (loop bench, transistors and model fit) at every corner in the run of
       .ci/run on commit 51c2b36 (4.6, 6.8 and 2.9 ppm at tt, ss and ff). Note "Largest step at ff: the loop deck stops on a NaN inside the
       core".
   * - T5
     - A run that stopped on a collapsed step or failed its operating point ended the bench
       with no second try, and a log reading reached_ns = nan passed as complete.
     - High: one chaotic stop failed a whole corner.
     - A stopped run is rerun once at half its largest step, and one whose operating point
       failed once with 100 MΩ node shunts, each counted in step_retries; a rerun that fails
       fails the bench with its name and time.
     - tests/test_spice.py (stand-in ngspice logs), and the step_retries figure of every bench
       in the run of .ci/run on commit 51c2b36. Note "Reruns at half the step".
   * - T6
     - Both planted circuit faults went uncounted, because runs of the faulty circuits stopped
       at some corner.
     - High: two of four faults not caught.
     - Each fault run at every corner by itself before entering the configuration. The model
       fault in the bias (gate-line filter capacitor at 1.2 pF) fails the jitter row; the DAC
       and output-buffer faults stay in where their runs still end early.
     - The [[fault]] entries in the run of .ci/run on commit 51c2b36. Note "Planted circuit faults:
       runs of the faulty circuits stopped".
   * - T7
     - The logic's code outputs reached the core through ideal bridges with no source
       impedance.
     - Low: edges at the code pins faster than the chip's.
     - A copy of the DFFHQNx1 flop's last two stages on each code pin (cells/logic_driver.sp)
       in every core deck and block fit.
     - tests/test_decks.py, and every bench of the run of .ci/run on commit 51c2b36. Note "Logic
       drivers on the core's code pins".
