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
     - package bench; the CSA is also reset before each injection (see Departures).
   * - R6
     - A fixed 200 fC in ten_packages is 8.5 packages at the slow corner, so a missed pump
       could not be told.
     - serious
     - Ten of the instance's own packages, measured in the same run; absolute package
       bounded by its own row.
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
     - The CPU table below, from the benches' own cpu_s figures.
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

Departures from the plan
------------------------

* The CSA and the reference buffer are each split into an amplifier leaf (`csa_ota`,
  `refbuf_amp`) and the block around it. A loop can only be broken outside a subcircuit, so
  csa_loop and refbuf_loop rebuild the feedback network around the amplifier with the same
  kit devices, and check that the rebuilt loop sits at the operating point of the block.
* The calibration resets the CSA before each of its four single-package injections. At the
  capacitor corners the package is 12% away from the injected 20 fC, so four injections in a
  row would walk the output out of its linear range.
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
were timed as single runs of `signoff sim` at tt on this machine, including the signoff
overhead. All figures are on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in a whole sign-off
     - CPU seconds a run
   * - frame (calibration and 5 us frame)
     - 12 (three corners at 0.02, 0.1, 0.2 and 0.6 uA)
     - 86 to 89 at 0.02 uA, 99 to 103 at 0.1 uA, 122 to 128 at 0.2 uA, 187 to 192 at 0.6 uA
   * - package
     - 33 (three corners and 30 samples at tt)
     - 26 to 30
   * - ten_packages (calibration run and counting run)
     - 10
     - 77
   * - pump_cycle (calibration run and ten injections)
     - 2
     - 58 to 61
   * - power
     - 1
     - 30
   * - noise
     - 3
     - 150
   * - csa_loop
     - 6
     - 1.5
   * - refbuf_loop
     - 6
     - 1.1

A frame at tt takes at most 2.2 CPU minutes, inside the 5 minutes allowed. Most of it is
the 7.6 us transient of about 500 transistors with the 100 MHz clock, which sets the time
step on every edge. The noise deck is slow because it finds the comparator's trip point with
a fine DC sweep and integrates up to the comparator's unity-gain frequency of several GHz.
A whole sign-off of the schematic took about 9 minutes on eight cores.
