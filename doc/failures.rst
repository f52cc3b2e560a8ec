Design failures
===============

Each failure met while building the channel, with its cause and fix. A figure comes from the
schematic netlists unless it says drawn, in which case it comes from the extracted layout of
the CSA, the comparator and the pump. A figure named with its bench comes from that committed
bench. One marked as a sizing run, or as a sizing copy of a bench, comes from a plain ngspice
deck on the block netlist that was used while sizing and is not kept in the project.

Pump
----

Package low at first cut
   A 3.3 um x 3.3 um MIM gave 18.0 fC at tt in pump_tb, because the switch junctions and
   overlap add only about 1.4 fF to X, less than first estimated. The MIM became 3.5 um x 3.5 um
   (20.0 fC at tt, 23.1 fC at ss_cold, 17.2 fC at ff_hot), and 3.2 um x 3.2 um once drawn
   (see Layout).

Dummy residue above 0.1 fC when drawn
   pump_tb on the drawn pump gives a residue of +0.20 fC at tt, +0.24 fC at ss_cold and
   +0.11 fC at ff_hot when the dump switch opens, against -0.02 fC to -0.04 fC on the
   schematic and the plan's 0.1 fC (1 mV at the CSA output). The extracted wiring makes the
   difference, and which net couples into out has not been traced. The 2 mV settling window of the pump cycle still closes at
   62.5 ns worst, so the residue is left as it is for now.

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
   The plan asks for a linear CSA output from 0.40 V to 0.95 V. csa_tb found the bottom,
   where the ramp slope falls 1% below its mid-range value, at 0.403 V at tt, 0.378 V at
   ss_cold and 0.425 V at ff_hot, and the pump_cycle bench found 0.437 V at ss_cold and 70 C,
   where one package after a crossing 20 mV over the threshold left the output at 0.417 V.
   The degeneration resistors take about 0.13 V of the bottom headroom. The window is now
   0.1 V higher (vref 0.6 V, vth 0.7 V, vp_in 1.3 V, so the package span stays 0.7 V), the
   cascode-bias diode M6 is wider (W=0.5) so the folding nodes sit lower, and the top mirror
   is W=3.4, L=1.5. The output in use is 0.48 V to 1.05 V, one package below the threshold
   less three sigma of comparator offset up to the 0.2 uA frame's end level. csa_tb on the
   drawn CSA gives 0.4411 V to 1.1088 V at ss_cold and 70 C, the worst of every corner at
   both temperature ends, and the crossed corners keep at least 34 mV at the bottom and
   14 mV at the top (fs, 1.62 V, 70 C, schematic).

Settling slower than planned
   The plan's budget has the CSA settle to 1% of a package in 37 ns at ss_cold, with an 8 ns
   time constant. The first cut gave 38.8 ns at ss_cold and 49.4 ns at ff_hot in csa_tb, and
   79.32 ns of pump cycle at ss_cold and 70 C against 80 ns. Three attempts, each a
   pump_cycle run at ss_cold and both temperature ends:

   1. Tail at 40 uA with a 10 um² input pair (W=20, L=0.5) for less input capacitance, 7 uA
      more in the folding sinks than the pair takes so that the mirror side is not starved
      when a dump steers the pair, and a 9 um load MIM for the noise: 71.8 ns at 70 C, with
      the comparator and the pump drawn. About 4 ns of that came from the drawn comparator.
   2. The first synchroniser stage samples the comparator on the falling clock edge, so the
      pump flop starts a pump 5 ns to 15 ns after a comparator edge instead of 10 ns to
      21 ns, and the first stage still has half a period to resolve (included in 1).
   3. The comparator's second stage at 6 uA (1.5 ns faster at ss on its schematic), its
      layout redrawn around its high-impedance nodes (9.11 ns against 11.7 ns at ss_cold
      drawn), and the top mirror and load resized for the range and the reset (an 8 um load
      MIM): 62.5 ns at 70 C and 60.2 ns at -20 C on the extracted CSA, comparator and pump,
      inside the 65 ns stretch row.

Package spread above the stretch row
   The package spread over 30 mismatch samples rose from 0.34% to 0.61% (package, tt, drawn
   CSA), above the 0.5% stretch row, after the CSA's input pair went from 30 um² to 10 um² a
   device. Its offset, about 3.4 mV sigma by the kit's 10.9 mV um, divides the 0.7 V span of
   the package, which accounts for most of the rise. The other contributions were not split
   out. The smaller pair was kept for the noise and the settling, and the binding 1.5% row
   keeps more than half of its margin.

Noise over the limit with the channel's bias and reference
   With the CSA fed from the bias block and vref through the channel's 10 kOhm and 1 pF,
   the first cut gave 0.113 fC at ff_hot and 0.116 fC at ss and 70 C in a sizing copy of the
   noise deck. Weighted for the two samples, the input pair gave 28% of the noise power,
   the folding sinks with their resistors 28%, the vref source 13% and the bias block's
   mirror 12%. vref is now decoupled on the pixel by two 18 um x 18 um PMOS capacitors
   (about 5 pF), the mirror gates inside the amplifier are filtered by a 15 um PMOS with its
   gate on vssa and a 10 um x 10 um PMOS capacitor, and the cascode bias line has its own
   6 um x 6 um capacitor. At zero drop the filter PMOS is 0.94 MOhm at ff_hot and 70 C and
   2.1 GOhm at ss_cold and -20 C, where it is nearly off (powerup bench, extracted), so
   the filter also sets the wait after power-up. With the first-cut core that gave
   0.102 fC at ss and 70 C. The core changes of the settling entry (smaller input pair,
   more current, a larger load) bring the worst to 0.0937 fC (noise, ss_cold at 70 C, drawn
   CSA, with the estimated wiring of the drawn nets taken out of the bench), against the
   0.095 fC that the drawn core must keep.

Reset loop with 40 degrees of phase margin
   In reset the amplifier runs at unity gain through the reset switch and sees C_in on its
   output, so its crossover came near the mirror pole and the phase margin was 38 to 42
   degrees. A stronger reset switch (W=2, L=0.15) took the input pole out of the loop, which
   gave 53 degrees. A 0.7 pF PMOS capacitor switched onto the output only during reset now
   lowers the crossover, which gives 62.5 to 69.7 degrees in csa_loop on the drawn CSA at
   every corner and both temperature ends. A long reset switch, which puts C_f and its
   resistance in the loop, needed more than 1 MOhm for 60 degrees and was not taken.

Baseline moved with the reset width
   The wider cascode-bias diode of the range entry slowed the recovery of the mirror node
   after a reset from the top of the range, and the output after release moved by 9.9 mV
   between a 35 ns and a 60 ns reset from 1.0 V at ff_hot and 70 C (csa_tb, schematic). A
   top mirror of 3.4 um x 1.5 um instead of 4.5 um x 2 um has less gate capacitance, and the
   shift is now 3.4 mV at most (csa_tb from 0.95 V, the review's 0.85 V in the raised
   window, drawn CSA), against 35 mV in the first cut.

Range read from a band that the comparator had bent
   With the raised window csa_tb read a floor of 0.572 V at sf, 1.62 V and -20 C, where the
   output falls linearly to 0.38 V. Its reference band ended 40 mV below the comparator's
   threshold, and the comparator's input kick when it trips bends the ramp's slope by about
   2% for the next 100 ns. Both reference bands now start at least 140 mV from the
   threshold, and the slope is taken over 20 ns of a 2 ns grid. csa_tb and the pump_cycle
   bench now read the range with one measurement, tulpix.measure.linear_range.

Open-loop gain below 60 dB
   The plan asks for 60 dB so that the virtual ground moves by less than 0.5 mV over the
   output range. csa_loop reads about 55 dB in reset at 10 Hz, because the folding sinks sit
   close to the edge of saturation with 0.15 V on their resistors and the 7 uA top current
   halves the output resistance. The virtual ground then moves by about 1 mV over the
   0.57 V in use, 0.14% of the package, which the counted-charge rows absorb.

Feedback capacitor 5% large when drawn
   Magic extracts about 4.7 fF between the top plate of C_f and the rim of its own bottom
   plate, which the kit's MIM model (area only) does not have, so the drawn residual gain is
   105.9 fC/V at tt against 100.4 fC/V on the schematic. The calibration measures G at each
   corner, so the count is not affected. The MIM is kept at 6.9 um, because 100 fF drawn
   would slow the settling by about 4%.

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

Layout
------

The comparator and the pump are drawn by layout/comparator.tcl and layout/pump.tcl. Each
places the kit's device generators in one row, with gate pins going up to metal3 tracks in
a channel above the row and source and drain pins going down to a channel below it. The
pump keeps its wiring in these channels. The comparator keeps only its inputs, ibias and
supplies there, and wires its high-impedance nodes over and beside the row. The CSA is drawn
as two leaves: layout/csa_ota.tcl draws its amplifier as a pmos row over an nmos row with
tracks above, between and below them, and layout/csa.tcl places that layout as a subcell and
draws the capacitors, the reset switches and the decoupling around it. Figures come from the
analog configurations of the blocks on Magic's extraction (parasitics "c").

Unwired poly contacts below the metal1 minimum area
   The generators put a poly contact at both ends of every gate. An L = 0.15 um gate has a
   metal1 pad of 0.29 um x 0.23 um on it, below the 0.083 um² of met1.6, and KLayout and
   Magic both flagged the contact that was left unwired. Each gate contact now gets a
   metal1 patch grown away from the device.

P diffusion too far from its well tap
   The first comparator had one vdda tap at the end of a 16 um row of pmos, and Magic
   reported LU.3 (p diffusion within 15 um of an n tap). The taps of every well are now
   placed so that no p diffusion is more than 15 um from one, which takes a tap at each end
   of the pump's long well.

N implant spacing between neighbouring nmos
   Two W = 2 um nmos with 0.625 um between their diffusions left 0.375 um between the
   implants that the GDS writer grows around them, against 0.38 um (nsdm.1 in KLayout's
   deck, which Magic's rules do not flag). Neighbouring devices of one type are now at
   least 0.64 um apart.

Metal3 too close to the MIM bottom plate
   A vdda track that started 0.46 um from the array of MIM units broke capm.11 in Magic
   (1.34 um from capm to unrelated metal3) and capm.2b_a in KLayout (1.2 um from the bottom
   plate). Only the vssa track, which is the bottom plate, now comes closer than 1.4 um.

Single-pin track below the metal3 minimum area
   The vp track of the pump reaches one pin, so its 0.38 um x 0.34 um of metal3 was under
   the 0.24 um² of met3.6. It is extended along its level.

Comparator slowed by wiring around the second stage
   The first drawn comparator had a delay of 13.8 ns at ss_cold against 9.03 ns on the
   schematic. Taking the wiring capacitances out of the extracted netlist one net at a time
   showed that the second-stage output second cost most. Its track ran beside the track of
   inverted, and the first inverter multiplies that coupling by its gain. Its current
   source also coupled the 4 uA stage's swing back into ibias. The inverters now sit across
   the boundary of their own well next to the second stage, inverted reaches the second
   inverter outside the span of second, ibias runs in the lower channel, and XM7 is drawn
   as two fingers on one drain stripe. The delay is 9.92 ns at tt, 11.01 ns at ss_cold and
   8.82 ns at ff_hot (8.38 ns, 9.03 ns and 7.39 ns on the schematic). The layout with no
   wiring capacitance gives 8.4 ns at ss_cold, so most of the rest is the 6.8 fF on first,
   of which 1.5 fF is between the drain and tail stripes inside the input pair.

Comparator slowed by the channel wiring of first and second
   With XM7 at three units (6 uA) the schematic gives 8.37 ns at ss_cold in comparator_tb.
   The layout of the previous entry with XM7 drawn as three fingers gave 10.56 ns at ss_cold
   on its extracted netlist (9.33 ns at tt and 7.54 ns at ff_hot, against 7.56 ns and
   6.28 ns on the schematic), with 69.4 fF of wiring. Taking the wiring capacitances of one
   net at a time out of that netlist saved 1.66 ns on first, 0.97 ns on second, 0.61 ns on
   tail and 0.46 ns on inverted. Every stripe faced its neighbours in metal1 along its whole
   length, and first and second reached metal3 tracks of 13 um and 11 um through metal2
   drops. The drops of first ran between the drops of tail, and its track ran beside those
   of tail and mirror.

   Each stripe is now contacted only where it is wired. The tail stripes drop in metal1 to
   one strap under the row, first runs straight over the row in metal4 and mirror in metal3,
   and XM3 takes the inner fingers of the ABBA pair so that the two drains of first sit side
   by side. XM7 is placed above the second stage and the inverters, so second is one short
   metal1 wire, and inverted and out are metal1 wires under and over the inverters. ibias
   reaches XM7 on a track of its own above the row. The wiring is 45.7 fF, and the extracted
   netlist gives 8.03 ns at tt, 9.11 ns at ss_cold and 6.36 ns at ff_hot in comparator_tb.
   Without any wiring capacitance it gives 7.80 ns at ss_cold. Of the 1.3 ns that remain,
   0.86 ns is on first, mostly its own stripes in the pair and the gate of XM8, and 0.43 ns
   on second. Metal4 for first saved 0.1 fF and 0.06 ns over metal3, while mirror was
   slower in metal4 than in metal3.

Package raised by the wiring of x
   The first drawn pump had C_X at the centre of a 3 x 3 array with x leaving between the
   rows on metal4 in a 1.2 um gap of the bottom plate, and gave 27.6 fC at ss_cold. The
   wiring of x then had 4.7 fF to vssa. C_X now sits at the edge of a 2 x 3 array, turned so
   that its bottom-plate contact is away from the switches, and x leaves its top plate
   straight towards them. The package is 22.9 fC at tt, 26.1 fC at ss_cold and 20.1 fC at
   ff_hot (20.05 fC, 23.23 fC and 17.25 fC on the schematic), so ss_cold is above the
   24.5 fC of package_nominal. The extracted netlist with the wiring capacitances of x
   removed gives 19.96 fC at tt. Of the 3.8 fF that remain on x, Magic gives 1.7 fF to a
   lone 3.5 um x 3.5 um unit (1.37 fF from the top plate to the rim of its bottom plate),
   which the kit's model, an area term only, does not hold. C_X must shrink by about 4 fF
   to bring the drawn package back to 20 fC at tt. A trial of the pump's configuration with
   every unit at 3.2 um x 3.2 um in both the schematic and the layout, not kept in the
   project, gave 19.8 fC at tt, 22.6 fC at ss_cold and 17.4 fC at ff_hot and signed off.

CSA level cut off from its amplifier
   The first CSA layout failed LVS twice. The vdda track of the decoupling XM7 ended 0.9 um
   short of the amplifier's vdda track, so the amplifier's well, sources and bodies came out
   as a net of their own. The metal4 from the top plate of C_f up to the switch row had no
   via3 at its upper end, so in was split between C_f and the switches. Both joins are now
   drawn, and the amplifier leaves its vdda and inp tracks running to its left edge, where
   the CSA level continues them.

Metal3 piece below the minimum area, again
   The fold_out piece between the drain of XM18 and its metal4 riser was 0.67 um long
   (0.23 um², met3.6 in Magic and m3.6 in KLayout). The riser now sits 0.3 um further out.

CSA settling slowed by the wiring of the folded cascode
   The first drawn CSA settled in 42.2 ns at tt in csa_tb, against 29.8 ns on the schematic.
   The step itself hardly changed. After a package the schematic's output undershoots its
   final value by 1.05 mV, and the drawn one by 2.2 mV. The settling time ends at the last
   sample outside 2 mV, so it jumps by about 10 ns once the undershoot passes 2 mV.
   Removing the extracted capacitances of one net at a time showed that the mirror node
   (the gates of XM11 and XM15) costs 0.09 mV of undershoot for each fF, three times more
   than any other node of the amplifier. The first layout had 9.3 fF on it, because the
   rows were centred on their tallest devices and mirror reached XM13 through two tracks
   and a riser.
   The input pair now sits over the folding sinks, XM13 and XM17 are raised into the channel
   between the rows with the drain of XM13 straight under that of XM12, the mirror gates
   have contacts on their lower side only and are strapped on metal1 to that drain, and the
   drain of XM15 is strapped to the source of XM16. Mirror is down to 6.3 fF, and the
   settling is 38.6 ns at tt, 27.4 ns at ss_cold and 32.4 ns at ff_hot against the
   configuration's 40 ns. The undershoot at tt is still 2.0 mV, so that figure sits on the
   edge of its window, and a few more fF on the mirror node or across C_f would move it by
   about 10 ns. Most of what is left lies inside the devices (gate to stripe and stripe to
   stripe), where the layout cannot reach it.

Magic's fringe capacitance across C_f
   Magic gives a lone 6.9 um x 6.9 um cap_mim_m3_1 4.7 fF from its top plate to its own
   bottom plate, on top of the device, which the kit's model (an area term only) does not
   hold. With the wiring, the drawn CSA has 5.5 fF between in and out, so C_f acts as about
   105 fF. The residual gain reads 105.8 fC/V at tt against 100.3 fC/V on the schematic, and
   csa_loop's check of its rebuilt feedback network against the csa cell now differs by
   5.5%. The channel calibrates its gain, so the counted charge does not depend on it. The
   same fringe adds about 8.7 fF to the 9 um load, which damps the loop.

Model and logic
---------------

Model apart from the transistors at 0.2 uA
   The first model, with a fixed package, counted 0.13% low at 0.2 uA at tt while the
   transistor frame counted 0.81% low on the same pulses, so they agreed to 0.68% (0.61% at
   ss_cold and 0.41% at ff_hot) against the 1% limit. Probing the block run showed the CSA
   input 3.9 mV below its settled level during a 0.2 uA injection (17 mV per uA), which makes
   every package 0.55% larger in a frame than in the calibration, whose dump switch opens
   after its injection has stopped. The model now lets its input sag with the current that
   the loop follows, with the output through the open-loop gain, and with the charge of a
   clipped output, and scales the package by that sag over V_P less the input. The
   agreement at 0.2 uA at tt became 0.25%.

Model without a floor on its input
   With its input sag but no floor, the model let a 1 pC burst take the CSA input 1.4 V down
   and counted it 40% low, while the transistors counted it 50.6% low (burst bench, tt).
   A 1.5 pC burst in the block run showed the input dipping to -0.74 V and settling at
   -0.17 V, 0.77 V under its virtual ground, where the input's junctions conduct. The model
   now stops its input there and drops the charge beyond, and reads 54.9% low. It still
   overstates the loss in saturation (54.9% against 50.6% at 1 pC, 4.7% against 3.4% at
   216.8 fC), which the datasheet states with the burst record.

Overrange flag set at the rated rate
   The first rule set the flag after three chained pumps (four back-to-back). In a sizing
   run of the model (Poisson frames at 0.2 uA, seeds 100 onwards, not kept in the project)
   it set in none of 40 frames with tt parameters, but in 6 of 80 with ff_hot parameters
   (a smaller package, so the pump is busier). Four chained
   pumps still set it in 1 of 80, and five in none of 80, so the flag now needs five chained
   pumps, and the run counter is three bits wide. The flag measures a run of back-to-back
   pumps rather than the output level, so it also sets in some frames at 0.3 uA whose
   output stays below 1 V, and it misses bursts of about 50 fC up to six packages that
   leave the linear range briefly (see the datasheet, Bursts and overload).

Counter outputs unknown in the reset test
   The first logic bench held `rst_n` low from time zero, and 14 outputs (the latched count
   and both flags) stayed unknown, because the latch's flops have an asynchronous reset that
   Icarus only runs on an edge of `rst_n`, and their gated clock never ran. The hardware
   resets on the level, so the bench now powers up with `rst_n` unknown and asserts it 1 ns
   later, as a power-on reset would. The model run does the same from its track file.

Slow channel decks with the counter in Icarus
   The first frame with the counter in d_cosim took 449 CPU seconds and 91,622 time points
   instead of 272 seconds and 55,986, because ngspice lowers trtol to 1 in any deck with
   XSPICE devices. Every channel deck now sets `xtrtol` back to 7, and the frame took 56,178
   time points again.

Flow stuck in detailed routing
   With the stock 1 um core margin, the pins on the right edge broke the metal3 spacing to
   the vias of the outer metal4 power stripe, and detailed routing took 8 minutes (17 CPU
   minutes) to clear them. A 4 um core margin removed the conflict.

Matrix supplies and calibration
-------------------------------

Supply noise through the vref decoupling
   With 20 nV/√Hz on vdda and vddd in the noise bench, csa_noise read 0.1065 fC at tt and
   0.111 fC at tt and 70 C (noise, schematic reference buffer and bias block), because
   vref's 5 pF of PMOS gate capacitance sat on vdda. The old capacitor also gave only
   2.46 pF at ss_cold. It is now a PMOS in accumulation on vssa. The kit's accumulation
   varactor (cap_var_lvt) was tried first, but every instance of it fails Magic's licon.16
   rule on its own gate, so it cannot pass the drawn block's DRC.

A noise resistor that follows the temperature is silent
   The first supply-noise source was a resistor whose value followed the bench
   temperature through `temper`. ngspice turns such a resistor into a behavioural element
   with no noise, so the first noise run showed no supply noise at all (0.084 fC at tt). The
   resistor is now 24.13 kOhm held at 27 C with its own `temp`, which gives 20 nV/√Hz at
   every bench temperature.

Clock power returned by an ideal source
   The first clock figure took the mean product of the clock source's voltage and current
   and read 0.44 uW, because a ramp through 50 Ohm gives back on the falling edge almost
   all the charge it gave on the rising edge. A CMOS clock driver draws that charge from its
   supply and dumps it to ground, so the power bench now counts the charge that leaves the
   source times the supply (10.7 uW at tt, power, schematic reference buffer and bias).

Injector steps of the wrong sign and size
   A rising step of the test line put positive charge on the CSA input and moved the
   output down, so the line now rests at 1.4 V and falls. A pump step three times the
   gain step (1.05 V) took the output to 0.836 V before the pump, over the calibration's
   0.8 V window, so the pump step is twice the 0.35 V gain step.

Reset load and vref decoupling short of their value
   The old vref decoupling, two 18 um x 18 um PMOS on vdda, gave 4.13 pF at tt and only
   2.46 pF at ss_cold at 0.6 V (sizing runs at 100 kHz, schematic devices). The PMOS in
   accumulation on vssa that replaces it (W=224, L=3.3, four fingers) gives 5.50 pF to
   5.70 pF at every corner and temperature end. The reset load moved to vssa the same way
   (0.60 pF to 0.63 pF). Magic's varactor generator drew a separate well for each finger, and
   xschem's cap_var_lvt symbol writes both VM= and m=, so VM=2 simulated four times the
   capacitance; neither matters since the varactor was dropped.

Guard rings against the MIM keep-out
   Moving the pump's precharge switch left to make room for the ring around the dump switch
   broke the MIM keep-out for other metal3 (capm.11 in Magic, capm.2b_a in KLayout). The dump
   switch and its dummy moved right by 0.45 um instead. The reset load's well taps lacked
   0.18 um of n-well around them (diff/tap.10), and the well was grown.

Resistor marker lost on a second write
   Magic dropped the rpm layer of the buffer's poly resistor on the second `gds write` of a
   cell in one Magic run, so RZ extracted as a generic poly resistor and LVS failed.
   layout/refbuf.tcl now writes the amplifier, clears memory and reads it back from its GDS
   before it builds the buffer around it.

Buffer and bias block against the kit's rules
   CD first sat too close to unrelated metal3 (capm.11, capm.2b_a), the input pair's tail
   strap missed two stripes so a dummy was not dropped in LVS, a 56 um bias row with taps
   only at its ends broke the latch-up distance rule (LU.2), and single-via metal3 tracks
   were under the minimum area. CD and the nz via stack moved, the strap was extended, a
   substrate tap now runs along the whole bias row and doubles as its vssa strap, and the
   tracks run to the block's edge.

Level detector loading the CSA
   The first detector pair (4 um² a device) with an estimated 5 fF of wire slowed the CSA's
   loop from 5.25 ns to 5.70 ns (model block run, tt). A 2 um² pair placed beside the
   comparator, with 2 fF of wire, gives 5.38 ns. A regular-threshold PMOS mirror needed
   1.2 V of gate drive at ss and -20 C, which put the pair in triode and gave a negative fall
   delay; the mirror is low-threshold now. The model's detector delay first missed a reset
   crossing that fell on the reset instant, which its synthetic test found.

Injector's gain step on top of the bench's test charge
   The first injector calibration put the 0.35 V gain step on the output that the bench's
   10 fC test charge had left, to save a slot. Sample 17 of the package bench at ff_hot then
   reached 0.803 V, over the calibration's 0.8 V window, and the run gave no value (clean-clone
   `.ci/run`). The gain step now has a slot of its own after a reset, which lengthens the
   package deck from 1.21 us to 1.59 us.

Stretch pump cycle lost
   The pump cycle at ss_cold and 70 C went from 62.9 ns (release 1) to 64.9 ns with the
   gated sequencer, the grid supplies and the drawn buffer (clean-clone `.ci/run`), and to
   66.1 ns with the level detector on the CSA output and the 0.5 ns clock edges, over
   the 65 ns stretch row, which gates nothing. The same run at reltol 1e-4 instead of 2e-4
   gave 65.58 ns, so the tolerance is not the cause. The binding 80 ns row keeps its margin,
   and the loss was not chased further.

Level detector slower when drawn
   The first drawn detector took 31.6 ns at tt and up to 32.4 ns at ff_hot from a step to
   1.3 V to its output, against 30 ns, because its first and second nodes carried 2.7 fF and
   1.9 fF of wiring. A floorplan in four rows, the input pair in A B B A order, a single gate
   contact on the inverter and the output moved off the gate line bring it to 29.5 ns at
   worst (level_tb, ff_hot, 70 C, drawn), with little margin left.

CPU time
--------

0.6 uA frames cut by their time-out under load
   The frame's sensor was a PWL source, so the transient had to land on all four corners of
   every photon pulse, 11,116 corners in a 0.6 uA frame at about 0.05 CPU s each, and the
   three 0.6 uA frames ran into their 15-minute time-out in a loaded sign-off. The photons now
   come from a table through XSPICE's filesource, which sets no breakpoints: at 0.2 uA and tt
   a frame took 457 CPU s instead of 562 s under the same load and counted -0.804% against
   -0.805% (frame, schematic buffer and bias). The calibration's test currents keep their
   PWL breakpoints.

Frames dearer with every block drawn
   With the reference buffer, the bias block and the injector extracted, and the supplies on
   the grid, the first clean-clone `.ci/run` took 151.2 CPU minutes, and the 0.6 uA frames
   took 590 s of wall time under its own load. The extracted buffer has 45 devices where its
   schematic has 13 (each unit of a multiplied device is a device of its own), so every
   channel deck costs more a time point. The frame deck now holds the frame alone (its
   calibration comes from the block run beside it, and the channel waits in reset with its
   clock stopped until the frame reset), the sequencer's flops are gated, the column clock
   has 0.5 ns edges (8% less CPU in a short frame deck), and the frame and the count of
   ten_packages run at reltol 3e-4 (2e-4 saved 20% against 1e-4 in a short frame deck, and
   the tt frames at 0.2 and 0.6 uA counted within 0.04% of their charge at 2e-4). The power
   bench averages 0.3 us to 0.8 us. With the level detector drawn as well, the next
   clean-clone run still took 166.0 CPU minutes, 92 of them in the frames. The channel
   benches now simulate the extracted blocks with each unit of a multiplied device merged
   into one device (195 transistors as 108), and the following run took 130.9 CPU minutes,
   73 in the frames, with the longest frame at 402 s of wall time, and the next one 121.7
   CPU minutes with the longest frame at 463 s, just over half of the frame bench's
   15-minute time-out, which is now 20 minutes. Two other levers were
   tried in a short frame deck and dropped: ngspice's device bypass changed the CSA output
   by 0.18 V, and a sine clock through a kit clock buffer, which sets no breakpoints, took
   49% more CPU.

Planted C_X fault lost to the merged netlists
   The planted fault that draws C_X at 2.6 um left its top plate off its strap, so the pump
   no longer matched its schematic. `signoff extract` refuses such a layout, so the fault's
   copy kept the clean pump's merged netlist and package_nominal stayed met. The fault now
   sizes C_X at 2.6 um in the schematic and the layout alike and moves the strap to reach
   it, which reads 14.6 fC at tt (package, on the fault's copy).

Flow over half of its time-out
   Under CI's own load the flow bench took 195 s and 214 s of wall time in two runs, over
   half of its 5-minute time-out. The stock flow's run time is not the project's to cut, so
   its time-out is 8 minutes.

CPU over its budget on a loaded machine
   With the power-up benches added, three clean-clone runs of `.ci/run` took 170.7, 200.8
   and 204.5 CPU minutes (commits c920037, d3b49fd and 7a90d7f), against the budget of 150,
   and in the last one the frame (896 s), flow (384 s), pump_cycle (356 s) and logic bench
   (107 s) ran past half of their time-outs. The same decks had taken 121.7 and 134.7 CPU
   minutes in the two clean-clone runs before them; every unchanged bench took 23% to 96%
   more CPU a run, so the machine under load is slower than it was. Tried: the power-up
   check's 0.2 uA frame moved from transistors (316 CPU s in the run of c920037) to ten
   model frames from a block run (96 CPU s in the run of d3b49fd). Tried on a hand-edited
   copy of the tt 0.02 uA frame deck and dropped: the clock through XSPICE filesource and a
   smooth tanh clock, neither with breakpoints, each took far fewer time points but changed
   the latched count and the end residual. Not met: the frames are 112 of the minutes, and
   the kit-cell sequencer is about 240 of the channel's 350 simulated transistors, so a
   cheaper channel deck needs a change of how the benches simulate the sequencer. The item
   stands in signoff/pending as ci_cpu_budget.
