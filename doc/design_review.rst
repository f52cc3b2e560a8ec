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
       enable).
     - Latency checks at both clock phases in tests/rtl/pump_ctrl_tb.sv (10 ns to 20 ns
       from a comparator edge, plus clock-to-output); pump_cycle row.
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
     - The model is also compared at 0.6 uA, above the maximum rate.
     - Not built yet. The model stands in signoff/pending with the rule.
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
     - Not built yet (counter and latch are pending); channel_power row once they are.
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
     - BASELINE in tulpix/protocol.py. The datasheet is not written yet (pending).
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

Findings on the first channel
-----------------------------

The first channel was reviewed from its netlists, benches and runs. The findings that the
benches answer are kept here. The others change the circuits and are covered where those
are built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - Each process ran at one temperature, while slow and hot is the worst point of the
       CSA's settling and of its output floor.
     - serious
     - The 0.2 uA frame is held to the counted-charge limit at ss, 1.62 V and 70 C by a
       project row. The noise rows at both temperature ends are not written yet.
     - counted_charge_slow_hot row.
   * - R18
     - At ss, 1.62 V and 70 C the CSA's linear floor lies above the level that one package
       leaves after a crossing 20 mV over the threshold, so the pump-cycle run settled onto
       the floor and not onto its charge-balance value.
     - serious
     - The pump_cycle bench measures the CSA's linear range at its own corner and
       temperature and refuses a settled output outside it. The range comes from ramps on
       the analog level with the comparator as load, read as csa_tb reads out_low_v and
       out_high_v. Moving the window or the floor is left to the CSA.
     - pump_cycle (out_low_v, out_high_v); the run at 70 C is refused and stands in
       signoff/pending.
   * - R19
     - ten_packages divided by the instance's own package, so every instance counted ten
       and the figure was the leakage term alone.
     - moderate
     - Ten of the corner's mismatch-free packages are injected and counted in one channel
       run with the sample's mismatch and no calibration. The bench finds that package on
       the analog level with mismatch off, and fails unless the log shows that ngspice took
       MC_MM_SWITCH = 0.
     - ten_packages_slow; test_count_sees_a_package_off_by_ten_percent.
   * - R21, R23
     - The whole sign-off took 218 CPU minutes, about 110 minutes on two cores, before any
       block is extracted.
     - serious
     - The budget is 150 CPU minutes with the drawn core extracted. The package bench and
       the mismatch-free reference are block decks, the calibration is one injection, and
       the transients run with KLU and a 2 ns maximum step.
     - The CPU table below.
   * - R27
     - A package deck without the comparator unloads the CSA output, which shortens the
       settling and raises the package.
     - moderate
     - The package deck simulates the channel's own analog level, comparator included as
       the CSA's load and biased from the bias block. Only the sequencer is left out (see
       Departures).
     - package bench; package_nominal and package_sigma rows.

Departures from the plan
------------------------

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
  most of the sequencer's 8 uW. To keep the 10 ns to 21 ns latency of the pump-cycle
  budget, though, its gate must open on the comparator's own asynchronous edge, and a gate
  latch that sees that edge as the clock rises can pass a runt pulse to the synchroniser,
  so the change is neither simple nor safe enough for the first cut.
* The pump_cycle injections start from a reset baseline rather than from the level left by
  the previous pump, so the injected charge can be sized once from the instance's gain (case
  C2).
* The CSA input pair is 30 um^2 a device rather than 15 um^2, for the folding-node resistance.
  Its folding sinks are degenerated by 7 kOhm of poly resistor, because the kit's NMOS thermal
  noise is about 2.2 times 4kT gm. With plain long sinks the noise was 0.173 fC.
* The comparator input pair is 8 um^2 a device, for a trip offset of 6.3 mV sigma without
  trim.

CPU time
--------

The command benches print the CPU seconds of their ngspice runs (cpu_s). The plain decks
were timed with `time` around `signoff sim` at tt, signoff's own work included. All figures
are on the schematic netlists, on this 8-core machine, which two other workers shared.

Before and paired come from single runs of the benches before and after this change, side by
side in groups of up to three at a load of 1.5 to 6 (tt, and ss_cold for ten_packages and
pump_cycle). The last two columns come from one whole `signoff run -j 3` of
signoff/tulpix.toml at a load of 2.3 to 6.0, mostly about 4.5. That run took 4170 CPU
seconds (user and sys), which matches the sum of the table.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in a whole sign-off
     - CPU seconds a run, before
     - paired
     - in the whole sign-off
     - CPU seconds in the whole sign-off
   * - frame at 0.02 uA
     - 3
     - 154
     - 141
     - 97 to 124
     - 330
   * - frame at 0.1 uA
     - 3
     - 193
     - 167
     - 131 to 160
     - 443
   * - frame at 0.2 uA, with ss_cold at 70 C
     - 4
     - 193
     - 199
     - 196 to 223
     - 843
   * - frame at 0.6 uA, for the model row only
     - 3
     - 268
     - 281
     - 325 to 335
     - 993
   * - package
     - 33 (three corners, 30 samples at tt)
     - 41 to 46
     - 1.5 to 3.1
     - 1.3 to 2.2
     - 57
   * - ten_packages (reference deck and counting run)
     - 10
     - 136
     - 44
     - 38 to 55
     - 459
   * - pump_cycle (levels deck and ten injections)
     - 2
     - 101 to 123
     - 83 to 84
     - 81
     - 162
   * - power
     - 1
     - 49
     - 49
     - 57
     - 57
   * - noise
     - 3
     - 265
     - 265
     -
     - about 800
   * - csa_loop
     - 6
     - 2
     - 2
     -
     - 12
   * - refbuf_loop
     - 6
     - 1.3
     - 1.3
     -
     - 8
   * - build and tests (`make test`)
     - 1
     - 5
     - 5
     -
     - 5

The whole sign-off of the schematic thus takes about 4170 CPU seconds, or 70 CPU minutes,
against the 150 CPU minutes that `.ci/run` may take with the drawn core extracted. The same
benches before this change would have taken about 105 CPU minutes on this machine (the
runs of the Before column, with 12 frames). The frames are 63% of the total. The three
frames at 0.6 uA alone take 17 CPU minutes, and they serve only the model_agreement row,
which is pending until the model is built. The noise deck takes 13 CPU minutes and is
being rebuilt to take seconds. The plan keeps 44 CPU minutes for the logic bench, the
flow, the drawn-block configurations and the faults, so about 36 CPU minutes are left for
the growth of the channel transients with the extracted core.

The reltol of 1e-4 costs the frames about what the shorter calibration saves, because
every clock edge takes more time points. Most of a channel transient is the 100 MHz clock,
which sets the time step on every edge of about 500 transistors.
