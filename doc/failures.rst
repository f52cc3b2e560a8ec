Design failures
===============

Each failure met while building the channel, with its cause and fix. Every figure comes from
the schematic netlists. A figure named with its bench comes from that committed bench. One
marked as a sizing run comes from a plain ngspice deck on the block netlist that was used
while sizing and is not kept in the project.

Pump
----

Package low at first cut
   A 3.3 um x 3.3 um MIM gave 18.0 fC at tt in pump_tb, because the switch junctions and
   overlap add only about 1.4 fF to X, less than first estimated. The MIM is now 3.5 um x 3.5 um
   (20.0 fC at tt, 23.1 fC at ss_cold, 17.2 fC at ff_hot).

Comparator
----------

First cut too slow
   The first stage idled at 1.22 V with about 22 fF on it, and the tail PMOS had only
   0.22 V at 1.62 V, so the delay on a 2 mV/ns ramp was 11.7 ns in comparator_tb at
   ss_cold. The tail and
   second stage were split 8 uA and 4 uA and the PMOS mirrors made low-threshold.

Second stage twice the load device
   The second-stage NMOS was twice the mirror load while carrying the same 4 uA, which gave
   4 mV to 8 mV of systematic offset and 2 ns to 4 ns more delay (sizing runs at the three
   corners). It now equals the load.

ibias pin too low
   A regular pfet_01v8 diode (W=4, L=1) put the ibias pin 1.09 V (tt) to 1.18 V (ss) below
   vdda in sizing runs, close to the bias block's saturation limit. A low-threshold W=2, L=2 diode puts it
   0.6 V to 0.9 V below vdda.

Trip offset of 23.5 mV sigma
   Three of 30 mismatch samples of the package bench refused their calibration, because the
   output fell to 0.398 V after a pump. The comparator fired 20 mV early: its input pair
   (W=3, L=0.5) and its mirror load (W=0.5, L=0.5) gave a trip offset of 23.5 mV sigma over
   30 samples of comparator_tb at tt. The pair is now W=16, L=0.5 and the load W=2, L=1,
   which gives 6.3 mV sigma and a 9.0 ns delay at ss_cold. A larger load (W=4, L=1) gave
   5.8 mV but 13 ns.

CSA
---

Noise of plain folding sinks
   With long, undegenerated NMOS folding sinks the residual noise was 0.173 fC in sizing runs
   of the noise deck, against 0.1 fC. The kit's nfet_01v8 has a thermal noise of about 2.2
   times 4kT gm, so the sinks gave more noise than the input pair. Each sink now has 7 kOhm of
   res_high_po_0p69 in its source, which gives 0.090 fC at tt and 0.096 fC at ff_hot in the
   noise bench.

Bench current source loaded by its own resistor
   In the first noise deck, 100 MOhm from the input to ground beside the current source drew
   5 nA, and the residual gain read 91 fC/V instead of about 100 fC/V. The resistor now
   returns to a 0.5 V node.

Comparator noise through a shared supply
   The comparator copy that finds the trip point for the noise limit shared its supply
   resistor with the CSA, so its own noise at the trip point reached the CSA output. It now
   has a supply of its own.

Middlebrook current injection with the wrong sign
   The first csa_loop gave a loop phase that rose with frequency. The current ratio was taken
   with the return current flowing out of the OTA output. It is now taken flowing into it.

Output range short of 0.40 V at the bottom
   The plan asks for a linear CSA output from 0.40 V to 0.95 V. csa_tb finds the bottom,
   where the ramp slope falls 1% below its mid-range value, at 0.403 V at tt, 0.378 V at
   ss_cold and 0.425 V at ff_hot, so the range is short by up to 25 mV at ff_hot. The top
   (1.19 V at ss_cold) is well clear. The degeneration resistors take 0.11 V of the bottom
   headroom. In sizing runs a longer cascode-bias diode or longer NMOS cascodes lowered the
   gain at 0.40 V, and widening the sinks to 32 um restored it. The counted-charge rows are met at every corner with this range,
   and the fix (a lower cascode bias or less degeneration within the noise limit) is left
   for the block polish.
   At ss_cold and 70 C the pump_cycle bench finds the floor at 0.437 V, while one package
   after a crossing 20 mV over the threshold leaves the output at 0.417 V, so the bench
   refuses that run and the pump_cycle row stands in the pending list there. The 0.2 uA
   frame at the same point still counts within 0.90%.

Settling slower than planned
   The plan's budget has the CSA settle to 1% of a package in 37 ns at ss_cold, with an 8 ns
   time constant. csa_tb gives 38.8 ns at ss_cold and 49.4 ns at ff_hot, with a time constant
   of about 9 ns at ss_cold, because more transconductance would need more than 40 uA, and a
   smaller output load would push the ff_hot noise over 0.1 fC. The pump_cycle row is met
   at 79.32 ns against 80 ns.

Reference buffer
----------------

Regular PMOS threshold too high
   With pfet_01v8 the input pair was pushed into triode at 1.2 V (32 mV of systematic offset
   in a sizing run at tt). Every PMOS
   in the buffer is now low-threshold.

Short output PMOS
   At L=0.35 the output PMOS pushed the output-side mirror device into triode (8.9 mV of
   offset in a sizing run at tt). It is now L=1 with a W=4, L=8 mirror load.

Slow recovery of vp
   In refbuf_tb at tt, with a pump every 50 ns, vp comes back within 1 mV of rest 156 ns
   after a precharge starts, against the 20 ns of the shortest precharge in the plan. The
   worst vp error at the end of a precharge is 3.3 mV (0.46% of the package). The output
   PMOS (about 115 uS) supplies each 20 fC package, and the slow Miller loop (1.6 MHz at tt)
   turns the dip into an overshoot that settles over about 150 ns. About three times the
   output-stage transconductance or 20 pF of decoupling would fix it, and neither fits the
   12 uA budget of the first cut, so the fix is left for the block polish.

Pump sequencer
--------------

Power-up reset in the RTL testbench
   The testbench first started with rst_n already low, so the asynchronous reset saw no edge
   and the outputs stayed unknown until the first clock. The reset now starts unknown and
   falls at time zero, as it does at power-up.

Synthesised net named 0
   Yosys names internal nets by number after renaming, and a net named 0 inside a SPICE
   subcircuit is the global ground. The netlist writer now prefixes such names with n.

Calibration
-----------

Package injections walked out of the linear range
   With four single-package injections in a row, a package 12% off the injected 20 fC (the
   MIM corners move the package and not the injected charge) walks the output by 35 mV to
   40 mV a pump, out of 0.4 V to 0.7 V by the fourth pump at ss_cold and ff_hot. The
   synthetic-waveform test of the calibration showed it. The CSA is now reset before each
   injection.

Pump cycle injections walked away from the threshold
   In the first whole sign-off run, the pump_cycle bench gave no value at ss_cold. Its ten
   back-to-back one-package injections each put in 20 fC while each pump took out 23.4 fC,
   so the output started every injection lower, and one never reached the threshold. Each
   injection now starts from a reset baseline, and its charge is sized from the instance's
   own residual gain to stop 20 mV past the threshold.

Sequencer cells missing from a plain deck
   The first power bench was a plain deck, and ngspice stopped on the sequencer's first cell
   ("too few nodes"). signoff supplies the kit's cells only to cells that a deck instantiates
   itself, and the sequencer's cells sit inside its own netlist. The power bench is now a
   command bench like the other channel benches, which include the kit's cell netlists.

Power-up operating point with the CSA input floating
   The first tracks started every signal low at time zero, so the operating point was solved
   with the reset switch open and the CSA input floating. The CSA then settled from an
   arbitrary state during the first 200 ns, and the residual gain read 0.2% low in the frame
   bench at tt and 0.1 uA. A
   track that starts asserted now holds its level in the operating point.

Leakage counted twice in the calibrated package
   The package was taken as the injected charge less G times the settled step, and the
   injected charge included the 1 nA leakage over the 150 ns between the settled windows. The
   step already has the leakage drift removed, so the package read 0.15 fC (0.75%) high, and
   every frame counted about 0.7% too much charge at 0.1 uA. The measurement test missed it,
   because pytest.approx adds an absolute tolerance of 1e-12 that swallows any charge in
   coulombs. The tests now compare with no absolute tolerance and catch the error, and the
   package takes the pulse charge alone.

Package grows with the input current at the dump
   After the leakage fix the frame bench at tt counted 1.0% low at 0.2 uA, against 0.16% low
   at 0.1 uA and 0.22% high at 0.02 uA. The same 0.2 uA frame, rerun with the package node X
   probed, showed a mean swing of 707.4 mV a pump in the frame against 702.0 mV in the
   calibration. Two parts add up. The CSA input
   sits below its rest level by about 18 mV per uA of input current, because the OTA needs
   that much input to slew its output at I/C_f, and C_X discharges to wherever the input is
   when the dump switch opens. That is 4 mV (0.57%) on average at 0.2 uA, where the
   calibration pumps end with no input current. The reference buffer also overshoots by 1 mV
   to 2 mV at frame rates (0.2%). The plan allowed 0.5% of package change with rate. The
   frame still meets its 2% row at every corner, and the fix (more OTA transconductance or a
   faster reference buffer) is left for the block polish.

Gain window ending on the next reset
   In the first cut of the shorter calibration the gain's settled window ended at 450 ns,
   where the reset before the package injection begins, so its last point sat at the reset
   level. The synthetic-waveform test of the calibration read the residual gain 3% low
   (96.9 fF for 100 fF). The window now ends 2 ns before the reset.

Benches
-------

Transient tolerance too loose for the package
   At ngspice's default reltol of 1e-3, four like injections in the package bench, then a
   channel run, gave packages from 20.027 fC to 20.077 fC at tt. On the analog level the
   package bench read 17.343 fC at ff_hot against 17.262 fC at reltol 1e-4, and the frame
   bench's calibration read 17.269 fC at ff_hot against 17.306 fC in a calibration run at
   reltol 1e-5. Every transient now runs at reltol 1e-4, where like injections agree within
   0.02% (see the design review, Departures from the plan).

Ten identical samples in ten_packages
   Once ten_packages divided by the corner's mismatch-free package, its figure depended on
   the pump count alone, so both samples of a two-sample run at ss_cold printed
   0.060775 packages. A row whose samples all print the same cannot show that mismatch
   acts. The bench now also prints the CSA output change over the count (residual_v), which
   follows each sample's package and comparator offset.

Two frames from make frame
   With the slow-hot row in place, `signoff sim` of the frame bench at tt and one current
   also ran that current at 70 C, because a row's temperature is swept at whatever corner
   is asked for. make frame now gives the temperature as well.
