# Tulpix

Tulpix is the analog front end of one pixel of a hybrid X-ray diffraction detector, on
SKY130. A CdTe sensor pixel is read by continuous conversion: a charge-sensitive amplifier
(CSA) integrates the photon charge, a continuous-time comparator fires half a package above
the baseline, and a switched-MIM charge pump removes one fixed package (20 fC) from the CSA
input for every firing. A small sequencer on the 100 MHz pump clock runs the pumps and
marks each one with `pump_strobe`. At the end of a frame the charge is the number of pumps
times the package plus the residual left on the feedback capacitor, so the range is set by
the count and not by the feedback capacitor. The design carries the digital-integration
front end of XIDer to SKY130 (the XIDer readout ASIC thesis, sections 5.3.2 and 6.2.3).

```
          vref            vth                   clk  enable  rst_n
           |               |                     |     |      |
 sensor ---+--[ csa ]--out--+--[ comparator ]--comp--[ pump_ctrl ]--pump_strobe-->
 200 fF    |    |           |                        |
 1 nA      |   rst          +--[ level ]--above--> frame_counter (overrange)
           |                       |                 |
  test --[ injector ]             vtop              pump
           |                                         |
           +-----------------------------in------[ pump ]--vp--[ refbuf ]-- vp_in
                                                                  |
                                iref --[ bias ]-- ib_csa, ib_cmp, ib_buf
```

The channel exists in transistors, and every analog leaf is drawn. The seven analog leaves
(CSA, comparator, pump, reference buffer, bias block, test-charge injector and level
detector) are xschem schematics, each drawn by one Magic script in layout/ and simulated in
every bench as its extracted netlist (capacitance only). The logic (pump sequencer, counter
and count latch) is SystemVerilog synthesised to sky130_fd_sc_hd, and the two levels above
them are hand-written SPICE. The analog level (`tulpix_analog`) holds the leaves, and the
channel (`tulpix_channel`) adds the logic to it, so the block decks and the channel benches
simulate one netlist. The sequencer, which sits between the comparator and the pump, is
always simulated as the kit's cell netlists; the counter and latch run in Icarus in the
channel benches and in transistors in the power bench.

The pixel is built to hold in a matrix: its supplies come through a grid with no decoupling
outside the pixel, every reference capacitor returns to the rail that its block measures
against, the chip is calibrated pixel by pixel through the injector against one chip-wide
injector charge, and the overrange flag also sees a CSA output over its linear range at
either sample of a frame.

## Results

The figures below come from one `.ci/run` on a clean clone with an empty HOME, from `signoff
run` on every configuration in signoff/, with every analog leaf extracted from its layout
(capacitance only, parallel units merged) and the logic in kit cells and Icarus. The last
line of `signoff/tulpix.toml`'s run was `SIGNOFF PASS tulpix`. doc/datasheet.rst gives the same
figures with their sources, and the records on the model.

| row | limit | figure | bench and where |
|---|---|---|---|
| counted_charge | at most 2% at every corner | 0.93% worst (tt, 0.2 uA); 0.72% at ss_cold and 0.78% at ff_hot, 0.2 uA | frame, tt, ss_cold, ff_hot at 0.02, 0.1 and 0.2 uA |
| counted_charge_typical | at most 2% | 0.03% at 0.1 uA, 0.93% at 0.2 uA | frame, tt |
| counted_charge_slow_hot (project) | at most 2% | 0.77% | frame, ss_cold at 70 C, 0.2 uA |
| flag_rated_frames (project) | no flag | clear in all nine rated frames | frame, every corner, 0.02 to 0.2 uA |
| flag_late_burst (project) | flag set | set at tt, ss_cold and ff_hot | late_burst, 216.8 fC 250 ns before the end sample, every corner |
| model_agreement | at most 1% | 0.36% worst (tt, 0.2 uA); 0.03% to 0.06% at 0.6 uA | frame, every corner at 0.02, 0.2 and 0.6 uA |
| ten_packages_slow | at most 1 package | 0.061 packages in every sample | ten_packages, ss_cold, 10 mismatch samples |
| ten_packages_chip_charge, ten_packages_pixel_charge (project) | at most 2% | 1.20% worst; 0.66% worst | ten_packages, ss_cold, 10 mismatch samples |
| package_sigma | at most 1.5% (stretch 0.5%) | 0.65%, stretch missed | package, tt, 30 mismatch samples |
| calibrated_package_sigma (project) | at most 0.35% | 0.12% (tt, 30 samples); 0.13%, 0.14% (ss_cold, ff_hot, 10 samples) | package |
| package_nominal (project) | 16 fC to 24.5 fC | 19.92 fC at tt, 22.63 fC at ss_cold, 17.50 fC at ff_hot | package |
| csa_noise | at most 0.1 fC | 0.091 fC worst (ff_hot); 0.085 fC at tt, 0.079 fC at ss_cold | noise with 20 nV/√Hz on vdda and vddd, every corner |
| csa_noise_temperature (project) | at most 0.1 fC | 0.094 fC worst (ss_cold at 70 C) | noise, every corner at -20 C and 70 C |
| supply_gain_vdda, _vddd, _vssd (project) | at most 0.25 V/V | vdda 0.18 V/V worst (ff_hot, 70 C), vddd 1.2e-8 V/V, vssd 1.7e-5 V/V | supply_gain, every corner at -20 C and 70 C |
| powerup_wait, powerup_wait_mismatch (project) | at most 5 ms | 2.04 ms (ss_cold, -20 C); 1.37 ms to 2.40 ms over 10 mismatch samples; at most 23 us elsewhere | powerup, supplies ramped from zero in 10 ns and 10 us, every corner at -20 C and 70 C; 10 samples at ss_cold |
| powerup_frame, powerup_calibration (project) | at most 2%; at most 0.1% | 0.74% (model frames, 0.2 uA); 0.021% | powerup_check, ss_cold, bias filter held 5 mV short |
| pump_cycle | at most 80 ns (stretch 65 ns) | 66.1 ns at 70 C, 63.6 ns at -20 C, stretch missed | pump_cycle, ss_cold at -20 C and 70 C |
| pump_cycle_input (project) | at most 15 ns | 1.9 ns | pump_cycle, ss_cold |
| channel_power | at most 200 uW | 182.3 uW (167.0 uW analog, 5.6 uW logic, 9.7 uW clock) | power, tt, every logic cell in transistors, clock counted |
| csa_stability | at least 60 deg | 71.6 deg worst (tt, -20 C) | csa_loop, every corner at -20 C and 70 C |
| csa_reset_stability (project) | at least 60 deg | 66.9 deg worst (ff_hot, 70 C) | csa_loop in reset |
| csa_loop_rebuild, csa_reset_loop_rebuild (project) | -8% to 8% | 4.8% to 6.3% integrating, -1.9% to -1.2% in reset | csa_loop |
| csa_reset_recovery (project) | at most 10 mV | 3.6 mV worst (ff_hot, 70 C) | csa_tb, every corner at -20 C and 70 C |
| csa_range_low, csa_range_high (project) | bottom at most 0.48 V, top at least 1.05 V | 0.440 V and 1.090 V worst (ss_cold, 70 C) | csa_tb |
| refbuf_stability | at least 60 deg | 69.4 deg worst (ff_hot, 70 C) | refbuf_loop, every corner at -20 C and 70 C |
| level_threshold_rise, _fall, _mismatch, level_supply, level_delay (project) | 1.0 V to 1.05 V, 1 uA, 30 ns | rising 1.030 V to 1.038 V, falling 1.027 V to 1.036 V, mismatch samples 1.022 V to 1.037 V; 0.76 uA at most; 29.5 ns at most (ff_hot, 70 C) | level_tb, every corner at -20, 27 and 70 C; 30 samples at tt |
| logic_bench, logic_reset | no failure, no unknown output | 0 and 0 | logic, Icarus |
| flow_routed and the four slacks | no violation, no negative slack | 0 violations; setup 0.87 ns slow, 1.06 ns fast; hold 0.69 ns slow, 0.21 ns fast | flow, sky130hd, 5% derate |

The 0.2 uA frames count low because the CSA input sags by about 17.6 mV per uA of input
current, so each package is larger in a frame than in the calibration, and the reference
buffer does not recover fully between pumps. The model takes the sag into account and agrees
with the transistors to 0.36% there. Every sample of ten_packages counts ten pumps, so its
figure is the leakage over the count. With the package and gain of the corner's
mismatch-free pixel, a mismatch sample counts up to 1.20% off, because the CSA's offset
spreads the raw package by 0.65%. Through its own injector the same samples count within
0.66%, and the calibrated package spreads by 0.12% to 0.14%, so the worst pixel at three
sigma counts within 0.93% + 3 x 0.14% = 1.35% at 0.2 uA.

The drawn blocks are judged on their DRC, their LVS and one row on their extracted
netlists, in configurations of their own (same `.ci/run`), whose last lines were all
`SIGNOFF PASS`. Wiring is all the capacitance that Magic extracts outside the devices,
supply to supply included.

| configuration | row | figure (tt, ss_cold, ff_hot) | area | wiring |
|---|---|---|---|---|
| signoff/comparator.toml | delay, at most 12 ns | 8.03, 9.11, 6.36 ns | 386 um² | 46 fF |
| signoff/pump.toml | package, 16 fC to 24.5 fC | 19.92, 22.63, 17.48 fC | 862 um² | 85 fF |
| signoff/csa_ota.toml | phase_margin, at least 60 deg | 71.8, 72.0, 72.3 deg | 3694 um² | 288 fF |
| signoff/csa.toml | settling, at most 40 ns | 31.0, 29.2, 33.6 ns | 6432 um² | 378 fF |
| signoff/refbuf.toml | rate_error, at most 5 mV | 3.16, 3.11, 3.04 mV | 1904 um² | 344 fF |
| signoff/bias.toml | output_error, at most 3% | 1.40%, 0.03%, 2.52% | 289 um² | 29 fF |
| signoff/injector.toml | charge_per_volt, 18 fF to 30 fF | 23.6, 27.6, 20.0 fF | 18 um² | 2.6 fF |
| signoff/level.toml | threshold_rise, 1.0 V to 1.05 V | 1.031, 1.030, 1.038 V | 132 um² | 22 fF |

Five faults are planted in copies of the project. signoff/pump.toml drives the precharge
switch on the wrong phase, which the package row catches, and leaves the dummy switch's gate
off its net in the layout, which LVS catches. signoff/bias.toml leaves two units of the
reference diode with their drain open in the layout, which LVS catches.
signoff/tulpix.toml draws C_X at 2.6 um, which takes the package (a parameter of the model)
to about 3 fC and is caught by package_nominal, and loads the sequencer's count with 1
instead of 2 after a pump, which the logic bench catches as pumps 40 ns apart. The whole
`.ci/run` took 200.8 CPU minutes (33 minutes on eight cores), of which the 13 frames took
112. That is over the 150-minute budget, and the frame, pump_cycle, flow and logic benches
ran longer than half of their time-outs under that load (doc/design_review.rst, CPU time).
signoff/pending lists the parts of release 2 that are not built yet (the residual ADC and
continuous frames) and the CPU budget (ci_cpu_budget).

## Blocks

| block | file | ports | content |
|---|---|---|---|
| `csa` | xschem/csa.sch, csa_ota.sch; layout/csa.tcl, csa_ota.tcl | in out vref rst ibias vdda vssa | folded-cascode OTA with a low-threshold PMOS pair and degenerated folding sinks, a filtered mirror bias, C_f (cap_mim_m3_1, about 105 fF drawn), a load MIM, reset switch with its dummy in a guard ring and a reset-only load, vref decoupling on vssa (a PMOS in accumulation) |
| `comparator` | xschem/comparator.sch; layout/comparator.tcl | inp inn out ibias vdda vssa | PMOS-input differential stage, common-source stage, two inverters |
| `pump` | xschem/pump.sch; layout/pump.tcl | pump vp out vdda vssa | C_X on VSSA precharged to vp by a PMOS switch and dumped into the CSA input by an NMOS switch with a half-size dummy, both in a guard ring, local non-overlap generator |
| `refbuf` | xschem/refbuf.sch, refbuf_amp.sch; layout/refbuf.tcl | in out ibias vdda vssa | two-stage Miller buffer with an NMOS pair in unity gain, 0.8 pF on its output to vssa |
| `bias` | xschem/bias.sch; layout/bias.tcl | iref ib_csa ib_cmp ib_buf vdda vssa | one NMOS diode for the 5 uA bench current, 2 uA sinks to each block, in one interdigitated row |
| `injector` | xschem/injector.sch; layout/injector.tcl | test in | a 3.2 um cap_mim_m3_1 from the global test line to the CSA input |
| `level` | xschem/level.sch; layout/level.tcl | in top iref out vdda vssa | NMOS-pair comparator of under 1 uA, high while the CSA output is above the `vtop` line (1.025 V) |
| `pump_ctrl` | rtl/pump_ctrl.sv | clk rst_n enable comp pump pump_strobe pump_chain (vddd vssd) | sampling flop on the falling clock edge, pump flop as the second synchroniser stage behind a clock gate that opens only while a comparator level or a pump is in progress, three cycles of pump and two of precharge; `pump_chain` marks a pump that starts in the first cycle allowed |
| `frame_counter` | rtl/frame_counter.sv | clk rst_n enable above frame_end pump_strobe pump_chain count[11:0] overflow overrange | 12-bit saturating counter cleared when `enable` rises, sticky overrange flag after five chained pumps (six back-to-back) or with `above` high at the baseline or the first edge of `frame_end`, count latch clocked while `frame_end` is high, each behind a sky130_fd_sc_hd__dlclkp_1 clock gate |
| `tulpix_logic` | rtl/tulpix_logic.sv | clk rst_n enable comp above frame_end pump pump_strobe count[11:0] overflow overrange (vddd vssd) | the sequencer and the counter, synthesised flat for the power bench |
| `tulpix_analog` | spice/tulpix_analog.spice | in out vref vth vtop vp_in iref rst test comp above pump vdda vssa vssd | the seven analog leaves |
| `tulpix_channel` | spice/tulpix_channel.spice, spice/tulpix_wires.spice | in out vref vth vtop vp_in iref rst test clk rst_n enable frame_end comp above pump pump_strobe pump_chain count_0 … count_11 overflow overrange vdda vssa vddd vssd | the analog level, the synthesised sequencer in kit cells, the clock wire, and the synthesised counter and latch in Icarus through d_cosim |

The operating point is the plan's, with the window 0.1 V higher: package 20 fC at tt from
C_X (1.3 V − 0.6 V), vref 0.6 V, vth 0.7 V, vp_in 1.3 V, vtop 1.025 V, the test line at 1.4 V
at rest, iref 5 uA, pump clock 100 MHz. The CSA output in use runs from 0.48 V to 1.05 V.

## Frame and calibration

A bench calibrates its own instance on the analog level (`tulpix_analog`), where `pump` comes
from the bench through a kit inverter, rising 85 ns after an injection starts and staying high
for three clock cycles, as the sequencer does at tt. With the pump held off, a 10 fC test
current gives the residual gain G (C per V at the CSA output). Then one single-package
injection after a CSA reset draws one pump, and the package is the injected charge less G
times the settled output step.

The chip itself is calibrated pixel by pixel through its test-charge injector, a 3.2 um MIM
from the global test line `test` to the CSA input. The line rests at 1.4 V and falls, because
a falling step brings the sensor's sign of charge. A 0.35 V step gives Q_inj / G, and after a
reset a 0.7 V step draws one pump, so each pixel measures its gain and its package in units
of one chip-wide injector charge Q_inj: the package is Q_inj (2 − step_pump / step_gain).
The package bench runs both calibrations on every mismatch sample, and the spread of the
injector charge that would make each pixel's calibrated package exact is the spread that the
chip sees (calibrated_package_sigma). ten_packages counts each sample's charge with the
corner's mismatch-free package and gain, and with the sample's own injector calibration
against the mismatch-free pixel's Q_inj.

The frame bench runs 5 us of seeded Poisson photons (30 keV in CdTe, 1.08 fC in 10 ns) with
1 nA of leakage on the channel. Its gain and package come from the block run beside it, which
also gives the model its parameters, so the channel deck holds the frame alone: it sits in
reset with its clock stopped until the frame reset, and crosses that time in a few hundred
steps. `enable` rises at the baseline sample, 100 ns after the reset opens, and falls 60 ns
before the end sample. `frame_end` then stays high for three clock cycles, and the count latch
takes the counter's value, its overflow and its overrange flag. The counted charge is the
latched count times the package, plus G times the output change between the two samples, and
the injected charge is the sensor's charge over the same window. The bench also prints the
number of `pump_strobe` edges in the frame (`strobes`), and it refuses a latch bit that is
unknown or not at a rail.

The photons reach the transient from a table through XSPICE's filesource, which sets no
breakpoints. As a PWL source they made the transient stop at every corner of every pulse
(11,116 corners in a 0.6 uA frame). The calibration's test currents keep their breakpoints.

The channel benches take their supplies as a pixel matrix gives them: vdda and vddd each
through 5 Ohm with no decoupling but what the pixel draws, vssa as the bench ground and vssd
1 Ohm from it. The pump clock crosses half the supply at 5 ns + k 10 ns with 0.5 ns edges
through 50 Ohm.

The channel benches run the gate-level counter and latch (build/synth/frame_counter.vvp, on
the kit's functional cell models) in Icarus through ngspice's d_cosim, behind adc bridges on
`clk`, `rst_n`, `enable`, `frame_end`, `pump_strobe` and `pump_chain`, and dac bridges on the
latch outputs. The bridges draw nothing, so the capacitance of the kit-cell pins that each of
those inputs drives in the synthesised counter (from the tt Liberty, 112 fF on `rst_n` and
2 fF to 12 fF on the others) is placed on its net in the channel. ngspice lowers trtol from 7
to 1 in a deck with XSPICE devices, which would make a frame 65% longer, so every channel deck
sets `xtrtol` back to 7. The sequencer, which sits between the comparator and the pump, is
always simulated as the kit's cell netlists. The power bench keeps every logic cell in
transistors (build/synth/tulpix_logic.spice), so the counter's clock gates draw their share
of the supply.

Calibrations run at reltol 1e-4 with KLU and a 2 ns maximum step. The frame, the late burst
and the count of ten_packages need less than the package, and run at reltol 3e-4
(tulpix/frame.py gives the comparison behind it); the pump cycle's count runs at 2e-4.

The power-up bench (benches/powerup.py) ramps the supplies, the references, the test line
and iref together from zero, with no initial condition, on the analog level with the CSA in
reset and the pump held off, and prints the wait until the CSA's filtered bias, the CSA
output and the pump reference have settled. benches/powerup_check.py holds the filtered
bias 5 mV short of its operating point, as it may stand at the end of that wait, and runs
the injector calibration and the model's block run with it: the calibration against the
settled one, and ten model frames at 0.2 uA counted with the settled gain and package.

## Use

The tools come with the machine: ngspice, xschem, yosys, iverilog, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`. The project needs `signoff` for its sign-off. It judges what the
project has built against the locked limits in signoff/tulpix.limits.toml, and only a last
line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

Run one 5 us frame at tt (0.1 uA by default, `IIN=2e-7` for 0.2 uA). It prints the counted
and the injected charge:

    make frame

Run the tests (netlists, synthesis, layouts, the sequencer testbench and the measurement
tests):

    make test

Draw every analog leaf into build/layout, and render their pictures into doc/:

    make layout
    make pictures

Run each block's bench once at the crossed corners of crossed/tulpix_crossed.toml (ss and
ff at 1.62 V and 70 C, ff at 1.98 V and -20 C, the passives against the transistors, sf
and fs). This is kept out of CI and takes about 20 CPU minutes:

    make crossed

Take the channel logic (`tulpix_logic`: the sequencer, the counter, the count latch and the
overrange flag) through the stock OpenROAD flow on sky130hd to a routed layout in
build/flow. The flow repairs timing at the slow and the fast Liberty corner together, and
the worst slacks are then read from the routed design with one corner loaded at a time. The
flow bench runs the same script, about 2.5 CPU minutes:

    make flow

CI runs `.ci/run`, which does the builds, the tests and `signoff run` on every
configuration in signoff/, prints signoff/pending and ends with its own CPU time.

Run the long records on the real-number model (counted against injected charge from 1 nA
to 0.6 uA, and the count error against the size of one burst, at tt, ss_cold and ff_hot),
their transistor points at tt and a pump cycle at ss_cold, and draw the datasheet's plots
into doc/ with the records in doc/records/. This is kept out of CI:

    make records

## Model

model/ holds the real-number SystemVerilog model of the channel: one module for each analog
block (sensor, CSA, comparator, pump, level detector) with real-valued nets, around the logic RTL itself. It
runs in Icarus. Its parameters come from a block deck that the frame bench simulates at its
own corner (tulpix/model.py), and the frame bench runs it on the transistor frame's pulses
and clock phase and prints model_agreement_pct. The logic bench (benches/logic_bench.sv) is
a self-checking testbench of the logic around the model.

## Documents

doc/datasheet.rst explains the channel, its ports, operating conditions and results, what
changed from XIDer, the noise, the model and its records. doc/design_review.rst holds the
review of the plan with the test or run that covers each finding, the departures from the
plan and the CPU time of each bench. doc/failures.rst keeps every design failure met so far
with its cause and fix.
