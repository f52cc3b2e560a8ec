Design review
=============

The plan of the channel was reviewed before any circuit was drawn, and twice more from the
requirements alone. The table keeps every finding with its fix and the test or run that
covers it. Severity is the reviewers'. Where the build departs from the plan, the reason is
given under Departures.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A registered pump after a two-flop synchroniser starts three clock edges after a
       comparator edge that just misses one (31 ns at ss), so the pump cycle reads 81 ns.
     - serious
     - The pump flop is the second synchroniser stage (D = first stage AND idle AND
       enable). The first stage now samples on the falling edge (see R17).
     - Latency checks on both sides of the sampling edge in tests/rtl/pump_ctrl_tb.sv (5 ns
       to 15 ns from a comparator edge, plus clock-to-output); pump_cycle row.
   * - R2
     - A pump_cycle bench with one fast injection at one fixed time measured one clock
       phase and 15 times the rated slope.
     - serious
     - Ten one-package injections at 0.2 uA, 301 ns apart, walking through the clock
       period. The largest cycle is the figure.
     - benches/pump_cycle.py; pump_cycle row at ss_cold, -20 C and 70 C.
   * - R3
     - A pump with a plate reset to vref returned every package through vref, whose
       source impedance then moved the output inside the settling window.
     - serious
     - Precharge-and-dump pump with C_X on VSSA, precharged from the reference buffer.
       vref carries no current.
     - vref through 10 kOhm and 1 pF in benches/channel_supplies.spice for every channel
       bench; pump_cycle and counted_charge_typical rows.
   * - R4
     - A 4.5-package calibration burst clipped the CSA, so the residual gain read 14% to
       26% high.
     - serious
     - Calibration in the linear range: a 10 fC test charge with pumping held off, then
       single-package injections.
     - tulpix/protocol.py refuses a calibration whose output leaves 0.4 V to 0.7 V;
       test_clipped_calibration_step_is_refused.
   * - R5
     - Four pumps into an idle CSA drove its output below the floor, so the packages read
       5% low.
     - serious
     - Each pump follows one package of input.
     - package bench, which makes one injection after a CSA reset (see Departures).
   * - R6
     - A fixed 200 fC in ten_packages is 8.5 packages at the slow corner, so a missed pump
       could not be told.
     - serious
     - Ten packages at 0.2 uA, counted 200 ns after the input stops; absolute package
       bounded by its own row. The package is the corner's mismatch-free one (R19).
     - benches/ten_packages.py; ten_packages_slow and package_nominal rows.
   * - R7
     - Counted charge is conserved by any model, so model agreement at low rates cannot
       see a wrong package or dead time.
     - serious
     - The model is also compared at 0.6 uA, above the maximum rate, where the count is the
       sequencer's maximum and the residual is the CSA's clip level.
     - model_agreement at 0.02, 0.2 and 0.6 uA at every corner (frame bench). The planted
       fault package_small moves the model's package and is caught by package_nominal.
   * - R8
     - The residual is the difference of two samples, so the noise doubles in power, and
       the .noise operating point had no DC path at the input.
     - serious
     - Two-sample weighting 4 sin^2(pi f 5 us), load-limited white noise, 1 GOhm across
       C_f for the operating point.
     - benches/noise.sp; csa_noise row.
   * - R9
     - The sign-off exceeded its CPU budget by 100 minutes.
     - serious
     - Three corners, three frame currents, a CPU table per bench.
     - The CPU table below, from the benches' own cpu_s figures (R21, R23).
   * - R10
     - A free-running 12-bit count latch adds about 50 uW.
     - minor
     - Counter and latch behind sky130_fd_sc_hd__dlclkp clock gates.
     - channel_power with every logic cell in transistors (12.6 uW of logic at tt).
   * - R11
     - At 0.2 uA the frame-end output reaches 0.92 V in 1.7% of frames.
     - minor
     - The CSA must be linear up to 0.95 V at ss and 1.62 V.
     - csa_tb out_high_v (1.19 V at ss_cold); counted_charge at 0.2 uA. The bottom of the
       range (csa_tb out_low_v) falls short of 0.40 V at ff_hot and is in the failures list.
   * - R12
     - Neither kT/C term was stated, and reset kT/C cancels only after settling.
     - minor
     - Baseline sample 100 ns after reset release; package kT/C in the datasheet.
     - BASELINE in tulpix/protocol.py; the noise section of doc/datasheet.rst.
   * - R13
     - The residual gain taken from the signed pump step is negative, so a +5 fC residual
       read as -5 fC.
     - minor
     - G comes from a positive test charge.
     - test_frame_error_with_residuals_of_both_signs, test_gain_from_negative_step_is_refused.
   * - R14
     - A 2 mV PMOS pair offset needs 59 um^2 a device.
     - minor
     - Offset budgeted at 4 mV, carried into the package spread.
     - package_sigma row.

Cases from the second review
----------------------------

Two more cases came from a second reading of the plan, with nothing simulated. Both held for
the plan as written. C1 was checked by reading the plan, which held pumping off only before
the end sample. C2 showed itself in the first whole sign-off run of the channel, where the
plan's back-to-back injections walked the output away from the threshold at ss_cold until an
injection never crossed it. Both are fixed in the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 40 32 22

   * - id
     - failing case
     - fix
     - covered by
   * - C1
     - Pumping was not held off around the baseline sample. A package dumped just as the
       baseline is sampled was either left out of the count or counted with only part of its
       fall in the output change, which is 4% of a 0.1 uA frame.
     - `enable` stays low from the end of the calibration through the frame reset, and rises
       exactly at the baseline sample, so the first pump can only start on the next clock edge
       and its dump comes after the sample. The bench counts strobes from the baseline on.
       The counter, when it is built, must be cleared at the same moment.
     - baseline_hold row (frame.pumps_before_baseline at 0.1 and 0.2 uA, every corner), and
       counted_charge rows.
   * - C2
     - In the pump_cycle bench the injection current still flowed for about 50 ns after the
       crossing, and the output's lag behind it cancelled part of the pump's settling tail,
       so the cycle read short (the case worked out a true 84 ns cycle reading as about 79 ns).
     - Each injection starts from a reset baseline and stops 20 mV past the threshold, with
       the charge sized from the instance's own residual gain, so the input current ends
       before the dump.
     - pump_cycle_input row (pump_cycle.input_after_crossing_ns at most 15 ns), pump_cycle
       row.

Findings on the first channel and on the revised plan
-----------------------------------------------------

The first channel was reviewed from its netlists, benches and runs (R15 to R22), and the
plan as revised for them was read once more (R23 to R27). Each finding below is answered by
a change in the circuits or the benches and by the row, test or run named beside it.
Figures on the drawn core come from the extracted layouts of the CSA, the comparator and the
pump, with the reference buffer and the bias block on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - The noise bench was quieter than the channel: ideal 2 uA bias sinks and vref through
       1 kOhm and 1 nF, against the bias block and 10 kOhm with 1 pF in the channel. With
       both the first cut gave 0.113 fC at ff_hot.
     - serious
     - The noise bench feeds the CSA from the bias block and takes vref through 10 kOhm and
       1 pF. vref is decoupled on the pixel by about 5 pF of PMOS capacitor, and the mirror
       gates inside the amplifier are filtered (see R26).
     - csa_noise and csa_noise_temperature rows on the noise bench.
   * - R16
     - Each process ran at one temperature, while slow and hot is the worst point of the
       noise, the settling and the output floor.
     - serious
     - Project rows hold the noise at -20 C and 70 C at every corner, the 0.2 uA frame at ss,
       1.62 V and 70 C, and the CSA's range, reset margin and reset recovery at both
       temperature ends.
     - csa_noise_temperature, counted_charge_slow_hot, csa_range_low, csa_range_high,
       csa_reset_stability, csa_reset_recovery.
   * - R17
     - The pump cycle was 79.3 ns against 80 ns on the schematic, so drawn wiring would fail
       the row.
     - serious
     - The CSA tail is 40 uA with a 10 um² input pair, and the folding sinks carry 7 uA above
       the pair. The first synchroniser stage samples on the falling clock edge, so the pump
       follows a comparator edge by 5 ns to 15 ns. The comparator's second stage runs at
       6 uA and its layout keeps its high-impedance nodes short.
     - pump_cycle row on the drawn core (and pump_cycle_stretch); latency checks in
       tests/rtl/pump_ctrl_tb.sv.
   * - R18
     - At ss, 1.62 V and 70 C the CSA's linear floor lay above the level that one package
       leaves after a crossing 20 mV over the threshold.
     - serious
     - The window is 0.1 V higher (vref 0.6 V, vth 0.7 V, vp_in 1.3 V), the cascode bias sits
       lower and the top mirror is resized, so the output in use (0.48 V to 1.05 V) lies
       inside the linear range at every corner, both temperature ends and the crossed
       corners. The pump_cycle bench measures the range at its own corner and temperature
       and refuses a settled output outside it.
     - csa_range_low and csa_range_high rows; pump_cycle (out_low_v, out_high_v);
       test_pump_cycles_settle_near_the_floor, test_linear_range_finds_both_ends.
   * - R19
     - ten_packages divided by the instance's own package, so every instance counted ten
       and the figure was the leakage term alone.
     - moderate
     - Ten of the corner's mismatch-free packages are injected and counted in one channel
       run with the sample's mismatch and no calibration. The bench finds that package on
       the analog level with mismatch off, and fails unless the log shows that ngspice took
       MC_MM_SWITCH = 0.
     - ten_packages_slow; test_count_sees_a_package_off_by_ten_percent.
   * - R20
     - In reset the amplifier had 40 to 42 degrees of phase margin, and the level after
       release moved by 35 mV as the reset width went from 35 ns to 60 ns.
     - moderate
     - A stronger reset switch (W=2, L=0.15) and a 0.7 pF load switched onto the output only
       in reset, and a smaller top mirror for a fast mirror node.
     - csa_reset_stability (the reset case of csa_loop) and csa_reset_recovery (csa_tb,
       35 ns against 60 ns from 0.95 V, at most 10 mV).
   * - R21, R23
     - The whole sign-off took 218 CPU minutes, about 110 minutes on two cores, before any
       block is extracted.
     - serious
     - The budget is 150 CPU minutes with the drawn core extracted. The package bench and
       the mismatch-free reference are block decks, the calibration is one injection, the
       transients run with KLU and a 2 ns maximum step, and the noise deck finds the
       comparator's trip point by bisection in seconds.
     - The CPU line that .ci/run prints; the CPU table below.
   * - R22
     - The package is C_X (V_P - V_in), so it follows the CSA input: the 0.2 uA frames
       counted 0.7% to 1.0% low, and an overload counted 10% low with nothing to show it.
     - serious
     - More CSA transconductance (R17) for the rated rates. pump_tb prints the package with
       the input pulled from 0.6 V to 0.3 V, and a pump that does not follow the input was
       not found within the binding rows, because the package of a precharged capacitor is
       its voltage span by construction. The overrange flag and the overload record come
       with the counter and the model.
     - pump_tb package_rise_pct; counted_charge at 0.2 uA; the overrange checks of the
       logic bench; the rate and burst records with their transistor points in
       doc/datasheet.rst.
   * - R24
     - The power left after the counter, latch and an overrange detector was smaller than
       the first channel suggested.
     - serious
     - The CSA takes about 21 uA more and the comparator 2 uA more, which leaves room for
       the 8 uW of counter and latch and a detector of at most 1 uA under 190 uW.
     - channel_power row.
   * - R25
     - With the counter and latch in Icarus, the power bench would lose their supply
       current.
     - serious
     - The power bench keeps every logic cell at transistor level. Only the frames may use
       d_cosim once the counter exists.
     - channel_power row (power bench with the sequencer, counter and latch in the kit's
       cell netlists).
   * - R26
     - The noise split into about 0.095 fC from the CSA core, 0.042 fC from the bias block
       and 0.044 fC from vref, so a quiet vref alone still left 0.104 fC.
     - serious
     - The budget was rebuilt from weighted contributions of each device (see Design
       failures, CSA). The bias line and vref are filtered, and the core's input
       capacitance is lower.
     - csa_noise and csa_noise_temperature rows.
   * - R27
     - A package deck without the comparator unloads the CSA output, which shortens the
       settling and raises the package.
     - moderate
     - The package deck simulates the channel's own analog level, comparator included as
       the CSA's load and biased from the bias block. Only the sequencer is left out (see
       Departures).
     - package bench; package_nominal and package_sigma rows.

Findings on release 1 and on the release-2 plan
-----------------------------------------------

Release 1 was reviewed from a clean clone, its runs and its datasheet (R28 to R34), and the
plan for release 2 was read with hand calculations on the kit's models (R35 to R40). R29,
R35, R36, R38 and R39 concern the residual ADC and continuous frames, which are not built
yet, so nothing covers them so far. Figures below come from the run named in the last
column, with every analog leaf extracted unless it says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R28
     - vref was decoupled by a PMOS gate capacitor on vdda, so above about 2.5 MHz it
       followed vdda, with a vdda-to-output gain of up to 3.9. With 20 nV/√Hz on vdda the
       noise rose from 0.090 fC to 0.110 fC, and no bench fed the pixel from a grid.
     - serious
     - vref's decoupling is a PMOS in accumulation with source, drain, body and well on vssa
       (5.5 pF to 5.7 pF at every corner, against 2.5 pF to 4.6 pF before), and the reset
       load moved to vssa too. The channel benches take vdda and vddd through 5 Ohm with no
       bench decoupling and vssd 1 Ohm from vssa. The noise bench puts 20 nV/√Hz on vdda
       and vddd. The CSA's reset switch and the pump's dump switch sit in p+ guard rings.
     - csa_noise and csa_noise_temperature with supply noise; supply_gain_vdda,
       supply_gain_vddd and supply_gain_vssd (benches/supply_gain.sp) at every corner and
       both temperature ends.
   * - R29
     - A continuous boundary that raises `enable` with `frame_end` latches the cleared
       counter.
     - moderate
     - Not built yet: it comes with continuous frames.
     - Nothing yet.
   * - R30
     - The overrange flag could not see a burst in the last 300 ns before the end sample or
       just before the baseline, and the frame measurement accepted samples outside the
       linear range.
     - serious
     - A level detector (xschem/level.sch, under 1 uA) compares the CSA output with a global
       line at 1.025 V, and the logic sets the flag when it is high at the baseline edge or
       at the first edge of `frame_end`. The run rule stays. The frame measurement refuses
       a sample outside 0.48 V to 1.05 V unless the flag is set.
     - flag_late_burst (late_burst, 216.8 fC 250 ns before the end sample, every corner);
       flag_rated_frames (every rated frame); the level_* rows on level_tb; the burst cases
       before the end sample and before the baseline in benches/logic_bench.sv; the sample
       tests in tests/test_measure.py.
   * - R31
     - The counted-charge rows calibrated each pixel on itself, while the datasheet promised
       one calibration per chip: 0.8% + 3 x 0.61% = 2.6%.
     - serious
     - A test-charge injector (a 3.2 um MIM from a global test line to the CSA input) gives
       each pixel its gain and package in units of one chip-wide injector charge. The
       calibrated package spreads by 0.12% where the raw package spreads by 0.65%,
       so the worst rate error plus three sigma is 1.35% (0.93% + 3 x 0.14%). ten_packages prints each
       sample's counted-charge error with the chip's package and gain and with its own
       injector calibration.
     - calibrated_package_sigma (package bench, 30 samples at every corner);
       ten_packages_chip_charge and ten_packages_pixel_charge; signoff/injector.toml.
   * - R32
     - The sign-off failed on a loaded machine: the 0.6 uA frames ran into their 15-minute
       time-out.
     - serious
     - The sensor's photons reach the transient through a table source that sets no
       breakpoints, the frame deck holds the frame alone (the calibration comes from the
       block run beside it, and the channel waits in reset with its clock stopped), the
       sequencer's flops are clock-gated, the frame's transient runs at reltol 2e-4, and
       the column clock has 0.5 ns edges. The channel benches simulate the extracted
       blocks with each unit of a multiplied device merged back into one device
       (scripts/merge_parallel.py, 195 transistors as 108), which took the frames from 92
       to 66 CPU minutes. Under CI's own load the 0.6 uA frames still took 382 s to 474 s of
       wall time in three clean-clone runs, at or just over half of the frame bench's former
       15 minutes, so its time-out is 20 minutes. The flow bench took 186 s to 214 s there,
       over half of its former 5 minutes, and its time-out is 8 minutes, because the stock
       flow's run time is not the project's to cut.
     - The CPU table below, measured in a whole `.ci/run` that loads every core.
   * - R33
     - csa_loop's rebuilt network had a rebuild error of 4.8% to 6.3% with no limit.
     - minor
     - The rebuild error of both loops is a row of at most 8%, where the phase margin moves
       by under 2 degrees.
     - csa_loop_rebuild and csa_reset_loop_rebuild.
   * - R34
     - baseline_hold could not fail, because `enable` is low through its whole window.
     - minor
     - Removed. The sequencer's refusal to start a pump while `enable` is low is checked by
       tests/rtl/pump_ctrl_tb.sv and the logic bench, and the frame now holds no calibration
       before its baseline.
     - tests/rtl/pump_ctrl_tb.sv; logic_bench.
   * - R35, R36, R38, R39
     - The ADC's sampling, DAC matching, the continuous boundary decks and the digital
       residual's noise budget.
     - serious, moderate
     - Not built yet: they come with the residual ADC and continuous frames.
     - Nothing yet.
   * - R37
     - Mid-rate calibration or a faster buffer alone cannot close 2% with a 0.61% spread.
     - serious
     - The per-pixel calibration of R31 removes the CSA offset from the spread.
     - calibrated_package_sigma.
   * - R40
     - The power bench did not count the pixel's clock load (about 11 uW).
     - moderate
     - The power bench counts the charge that leaves the clock source, as the column's
       driver would draw it, and the pump flop and its sequence take the clock through a
       clock gate only while the first stage holds a high comparator or a pump is in
       progress. The first stage keeps the free clock, because its input is asynchronous.
     - channel_power (clock_power_uw); tests/rtl/pump_ctrl_tb.sv.
   * - R41
     - No bench powered up; at ss_cold the CSA's filtered bias settles in 2 ms, and the
       datasheet named no wait.
     - moderate
     - The datasheet gives a 5 ms wait.
     - powerup_wait, powerup_wait_mismatch, powerup_frame, powerup_calibration.

Crossed corners
---------------

`make crossed` runs each block's bench once, outside CI, at corners that the
specification's ranges allow but the locked corners do not name. A bench whose rows sweep
the temperature runs at -20 C and 70 C at each of them. The table gives the worst figure
of each bench over those runs, from one run of `make crossed` with the CSA, the comparator
and the pump drawn.

.. list-table::
   :header-rows: 1

   * - corner
     - process, supply, temperature, passives
   * - ss_1v62_hot
     - ss, 1.62 V, 70 C, high
   * - ff_1v62_hot
     - ff, 1.62 V, 70 C, low
   * - ff_1v98_cold
     - ff, 1.98 V, -20 C, low
   * - ss_passives_low
     - ss, 1.62 V, -20 C, low
   * - ff_passives_high
     - ff, 1.98 V, 70 C, high
   * - sf_1v62, fs_1v62
     - sf and fs, 1.62 V, 27 C, nominal

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - worst over the crossed corners
     - where
   * - csa_tb
     - out_low_v, out_high_v (rows at most 0.48 V, at least 1.05 V)
     - 0.4446 V, 1.0664 V
     - fs_1v62 at 70 C
   * - csa_tb
     - reset_width_shift_mv (at most 10 mV)
     - 4.58 mV
     - ff_passives_high at 70 C
   * - csa_tb
     - settle_ns
     - 39.6 ns
     - sf_1v62 at -20 C
   * - csa_loop
     - phase_margin_deg, reset_phase_margin_deg (at least 60)
     - 70.2, 66.5 deg
     - fs_1v62 at -20 C, ff_1v98_cold at -20 C
   * - noise
     - charge_noise_fc (at most 0.1 fC)
     - 0.0919 fC
     - ss_1v62_hot at 70 C
   * - comparator_tb
     - delay_ns (at most 12 ns), trip_offset_mv
     - 9.11 ns, -3.23 mV
     - ss_passives_low, fs_1v62
   * - pump_tb
     - package_fc (16 fC to 24.5 fC), residue_fc
     - 17.22 to 22.75 fC, 0.245 fC
     - ss_passives_low and ff_passives_high, ss_passives_low
   * - refbuf_tb
     - vp_rate_error_mv
     - 4.09 mV
     - ss_1v62_hot
   * - refbuf_loop
     - phase_margin_deg (at least 60)
     - 69.1 deg
     - ss_passives_low at 70 C
   * - bias_tb
     - ib_csa_ua, ib_cmp_ua, ib_buf_ua
     - 2.00 to 2.05 uA
     - every crossed corner

The first crossed run found the CSA's range short: the top at 1.049 V at ff, 1.62 V and
70 C and at 1.024 V at fs, 1.62 V and 70 C, and the bottom at 0.483 V at ss with low
passives and 70 C. A wider cascode-bias diode and a resized top mirror mended the circuit,
and the rows csa_range_low and csa_range_high now hold the range at the locked corners at
both temperature ends. The same run read a bottom of 0.572 V at sf, 1.62 V and -20 C, which
was the comparator's kick in csa_tb's reference band and not the circuit (see Design
failures, CSA). Every crossed case now meets every row of its bench, so none is listed in
signoff/pending.

Departures from the plan
------------------------

* The chip is calibrated pixel by pixel through a test-charge injector, one of the plan's
  options, because the CSA's offset gives the raw package a spread of 0.65% and the rate error
  alone is 0.93% at 0.2 uA, so one package for the chip cannot close 2% at three sigma. The
  counted-charge frames run the corner's mismatch-free pixel, whose injector calibration is
  the chip's reference, and take their gain and package from the block run beside them, on
  the analog level with `pump` from the bench. The mismatch benches (package, ten_packages)
  calibrate through the injector.
* The channel benches simulate the extracted blocks with every unit of a multiplied device
  merged into one device with m and mult (scripts/merge_parallel.py, on the netlists that
  `signoff extract` writes). The kit's models scale their mismatch by mult, so a merged
  device draws the spread of its units' mean. The drawn blocks' own configurations simulate
  the netlists as Magic extracts them. Against the unmerged netlists the tt frame at 0.02 uA
  counted 0.457% against 0.464% and the package moved by 0.03%.
* The sequencer's first stage keeps the free clock, while the plan gates all its flops,
  because its input is the asynchronous comparator.
* The level detector has no bottom threshold. A package is dumped only after the output
  passes vth, so the lowest level is about 0.51 V, and a second comparator would take the
  detector to about 1.5 uA.

* The CSA and the reference buffer are each split into an amplifier leaf (`csa_ota`,
  `refbuf_amp`) and the block around it. A loop can only be broken outside a subcircuit, so
  csa_loop and refbuf_loop rebuild the feedback network around the amplifier with the same
  kit devices, and check that the rebuilt loop sits at the operating point of the block.
* The calibration makes one single-package injection where the plan has four, and the gain
  test and the injection sit closer together, so it ends at 830 ns instead of 2410 ns. The
  injection follows a CSA reset, because the gain test leaves the output on the threshold.
  Like injections now agree within 0.02%, so more of them add nothing. With four
  injections in the frame bench's calibration, the first lay within 0.005% of the mean of
  four at tt, 0.004% at ss_cold and 0.011% at ff_hot. In the package bench, the single
  injection with the shorter windows moved the package by 0.011% at most against four
  injections at the old spacing (tt, ss_cold and ff_hot). All these runs are on the
  schematic.
* The package bench and the mismatch-free reference of ten_packages simulate the analog
  level alone (`tulpix_analog`, which the channel also instantiates), without the
  sequencer. `pump` comes from a bench track through a sky130_fd_sc_hd__inv_1 on the logic
  supply, and the comparator drives the D pin of a sky130_fd_sc_hd__dfrtp_1 held in reset,
  which is its load in the channel. The track raises `pump` 85 ns after the injection
  starts, for three clock cycles, where the sequencer puts it at tt and ss_cold. At ff_hot
  the comparator fires sooner and the sequencer pumps one clock period earlier, while the
  input current still flows, so there the package bench reads 0.25% below the channel's own
  calibration (17.262 fC against 17.305 fC in the frame bench at 0.1 uA). At tt the two
  agree within 0.01% (20.064 fC and 20.065 fC). Because the pump time does not follow the
  comparator there, package_sigma leaves out the comparator's offset, which in the channel
  only decides on which clock edge the pump starts.
* Every transient runs at reltol 1e-4 with KLU and a 2 ns maximum step. At the default
  reltol of 1e-3 the package came out up to 0.5% off and like injections in the channel
  lay 0.25% apart, which hid any effect of the maximum step. The table gives the package
  bench at three corners and the frame bench at tt and 0.1 uA, on the schematic. The frame
  runs of a group ran side by side on the same machine. We chose the largest step that
  moves the package by less than 0.05% and the frame error by less than 0.1 percentage
  points. KLU gives the same figures as the default solver within that accuracy.

  .. list-table::
     :header-rows: 1

     * - transient
       - package at tt, ss_cold, ff_hot
       - frame error
       - frame CPU seconds
     * - reltol 1e-4, KLU, 0.5 ns
       - 20.064, 23.200, 17.262 fC
       - -0.1407%
       - 186 (first group)
     * - reltol 1e-4, KLU, 1 ns
       - 20.064, 23.201, 17.256 fC
       - -0.1404%
       - 175 (first group)
     * - reltol 1e-4, KLU, 2 ns
       - 20.064, 23.202, 17.262 fC
       - -0.1345%
       - 167 (second group)
     * - reltol 1e-4, default solver, 2 ns
       - 20.064 fC at tt
       - -0.1256%
       - 206 (first group)
     * - reltol 1e-3, KLU, 2 ns
       - 20.098, 23.198, 17.343 fC
       - -0.0866%
       - 94 (second group)

  At ff_hot the frame at 0.1 uA read +0.149% at reltol 1e-4, +0.152% at 2e-4 and +0.062%
  at 1e-3, with 151, 125 and 86 CPU seconds, and its calibrated package read 17.305 fC,
  17.302 fC and 17.269 fC. Against a calibration run at reltol 1e-5 (17.306 fC), 2e-4 in the
  channel costs 0.04% of the package, while in the package bench it costs 0.08% at ff_hot.
  A channel-only tolerance of 2e-4 is therefore the next lever, worth 17% of a frame, if
  the extracted core needs it.
* We kept the free-running 100 MHz sequencer clock. A clock that runs only while the
  comparator is high or a pump is in progress would save most of the three quarters of a
  channel transient that the clock costs (it would be busy about 40% of a 0.1 uA frame) and
  most of the sequencer's 8 uW. To keep the 5 ns to 15 ns latency of the pump-cycle
  budget, though, its gate must open on the comparator's own asynchronous edge, and a gate
  latch that sees that edge as the clock rises can pass a runt pulse to the synchroniser,
  so the change is neither simple nor safe enough for the first cut.
* The pump_cycle injections start from a reset baseline rather than from the level left by
  the previous pump, so the injected charge can be sized once from the instance's gain (case
  C2).
* The operating window is 0.1 V above the plan's: vref 0.6 V, vth 0.7 V and vp_in 1.3 V, so
  the package span V_P - V_in stays 0.7 V. The output in use is 0.48 V to 1.05 V. The CSA's
  input pair keeps about 0.45 V for its tail at ss, 1.62 V and -20 C, and the reference
  buffer's NMOS pair works at 1.3 V with the same 12 uA (refbuf_tb and refbuf_loop at every
  corner).
* The first synchroniser stage samples the comparator on the falling clock edge and the pump
  flop stays on the rising edge, so a pump follows a comparator edge by 5 ns to 15 ns instead
  of 10 ns to 21 ns, and the first stage has 5 ns to resolve.
* The CSA input pair is 10 um² a device (W=20, L=0.5), below the plan's 15 um², because the
  input capacitance sets both the noise and the settling. Its offset enters package_sigma.
  The folding sinks are degenerated by 5 kOhm of poly resistor and carry 27 uA, 7 uA more
  than the pair, because the kit's NMOS thermal noise is about 2.2 times 4kT gm and because
  a dump that steers the pair must not starve the mirror side.
* The CSA has three parts that the plan does not list: two PMOS capacitors of about 5 pF on
  vref, a filter of a long PMOS and a PMOS capacitor on the gates of its current mirrors,
  and a 0.7 pF load that the reset switches onto its output only during reset (R15, R20,
  R26). The CSA takes about 58 uA at tt, the comparator about 16 uA.
* The comparator input pair is 8 um² a device, for a trip offset of 6.3 mV sigma without
  trim.
* The CSA's open-loop gain is about 55 dB rather than 60 dB, so the virtual ground moves by
  about 1 mV over the output in use (see Design failures, CSA).
* The overrange flag is a rule in the logic, not an analog detector, so it costs no analog
  current. It sets after six back-to-back pumps with the comparator high, which tells an
  input above the maximum rate or a burst of about six packages (100 fC to 200 fC by
  corner), rather than the output level itself. Smaller bursts from about 50 fC up leave
  the linear range without setting it, and the model counts them within 0.5% (burst
  record). Frames at 0.3 uA, below the maximum rate,
  set it in 2 of 10 at tt while counting within 1%.
* The model's parameters come from a block run that the frame bench makes beside each
  transistor frame, on the analog level with `pump` from the bench, and not from the
  frame's own calibration, so the model is built from other runs than the one it is judged
  against. Besides the plan's package, threshold, dead time and output range, it takes the
  comparator's two delays, the CSA's settling and the input's sag (with current, output
  and clipping), because the sag sets the package at rate and in saturation (R22).

CPU time
--------

The last `.ci/run` on a clean clone with an empty HOME (commit d3b49fd) took 200.8 CPU
minutes (user and sys, which it prints at its end) and 33 minutes on this 8-core machine,
with every analog leaf extracted, the model and the logic bench in the frames, and the flow.
That is over the 150-minute budget. Every bench ran while signoff kept every core busy, and
the command benches print the CPU seconds of their simulations (cpu_s). The wall time of the
longest run of each bench is given against half of its time-out, and four benches ran longer
than that: the frame, pump_cycle, the flow and the logic bench.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU seconds a run
     - CPU minutes in all
     - longest wall time, half of the time-out
   * - frame (13 frames with the model's block run)
     - 13
     - 366 (tt, 0.02 uA) to 692 (ss_cold, 0.6 uA)
     - 111.8
     - 774 s, 600 s
   * - ten_packages (chip reference, pixel calibration, count)
     - 10
     - 143 to 150
     - 24.6
     - 168 s, 300 s
   * - pump_cycle (levels deck and ten injections)
     - 2
     - 245 and 262
     - 8.5
     - 355 s, 300 s
   * - package (three corners, 30 samples at tt, 10 at ss_cold and ff_hot)
     - 53
     - 7 to 9
     - 6.9
     - 14 s, 900 s
   * - power, every logic cell in transistors
     - 1
     - 352
     - 5.9
     - 450 s, 900 s
   * - flow (synthesis to routing and two slack runs)
     - 1
     - 328
     - 5.5
     - 344 s, 240 s
   * - late_burst
     - 3
     - 90 to 96
     - 4.6
     - 101 s, 150 s
   * - powerup (6 corner and temperature runs, 10 samples at ss_cold)
     - 16
     - 11 to 14
     - 3.4
     - 15 s, 900 s
   * - powerup_check (two calibrations, two block runs, 20 model frames)
     - 1
     - 96
     - 1.6
     - 74 s, 900 s
   * - logic bench (Icarus)
     - 1
     - not printed
     - in the rest
     - 116 s, 90 s
   * - the rest: noise, csa_tb, csa_loop, refbuf_loop, supply_gain and level_tb (plain
       decks, 72 runs), the logic bench, the eight drawn-block configurations with their
       faults, and `make test`
     -
     - not printed
     - 28.2
     - 59 s (csa_tb), 900 s

The benches other than the power-up pair ran the same decks as in the two clean-clone runs
before them, which took 121.7 and 134.7 CPU minutes on this machine, with the frames at
187 s to 461 s of CPU a run. Here every one of those benches took 23% to 96% more CPU per
run; their decks are unchanged, so the rise comes from the machine under load. The power-up
pair adds 5.0 CPU minutes. A run of commit c920037 on the same day, with the power-up
check's frame still on transistors (316 CPU s), took 170.7 CPU minutes. The frames are 112
of the 201 minutes, and in each frame the kit-cell sequencer is about 240 of the 350
simulated transistors. The clean-clone run of commit 7a90d7f, which changes only documents
against d3b49fd and printed the same figures, took 204.5 CPU minutes and 36 minutes, with
its longest frame at 896 s of wall time, three quarters of the frame bench's time-out, the
flow at 384 s, pump_cycle at 356 s and the logic bench at 107 s. The budget stands unmet
in signoff/pending (ci_cpu_budget), with the attempts in doc/failures.rst. The run was not
repeated on two cores.
