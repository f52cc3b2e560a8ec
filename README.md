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
 200 fF    |    |                                    |
 1 nA      |   rst                                  pump
           |                                         |
           +-----------------------------in------[ pump ]--vp--[ refbuf ]-- vp_in
                                                                  |
                                iref --[ bias ]-- ib_csa, ib_cmp, ib_buf
```

The whole channel exists as first-cut transistors at the schematic level. The five analog
leaves are xschem schematics, the pump sequencer is SystemVerilog synthesised to
sky130_fd_sc_hd and simulated as the kit's cell netlists, and the two levels above them are
hand-written SPICE. The analog level (`tulpix_analog`) holds the five leaves and their
estimated wire loads, and the channel (`tulpix_channel`) adds the sequencer to it, so the
block decks and the channel benches simulate one netlist.

## Results

Every figure comes from `signoff run signoff/tulpix.toml` on the schematic netlists with
estimated wire loads. The comparator, the pump and the CSA have since been drawn (layout/),
and signoff/tulpix.toml now simulates their extracted netlists. The table has not been rerun
with them. Each drawn block has a configuration of its own, listed below the table.

| row | limit | figure | bench and where |
|---|---|---|---|
| counted_charge_typical | at most 2% | 0.13% at 0.1 uA, 0.95% at 0.2 uA | frame, tt |
| counted_charge | at most 2% at every corner, extracted | 0.95% worst (tt, 0.2 uA), on the schematic | frame, tt, ss_cold, ff_hot at 0.02, 0.1 and 0.2 uA |
| counted_charge_slow_hot (project) | at most 2% | 0.90% | frame, ss_cold at 70 C, 0.2 uA |
| ten_packages_slow | at most 1 package | 0.061 packages in every sample | ten_packages, ss_cold, 10 mismatch samples |
| package_sigma | at most 1.5% (stretch 0.5%) | 0.34% | package, tt, 30 mismatch samples |
| package_nominal (project) | 16 fC to 24.5 fC | 20.06 fC at tt, 23.20 fC at ss_cold, 17.26 fC at ff_hot | package |
| csa_noise | at most 0.1 fC | 0.096 fC worst (ff_hot) | noise, every corner |
| pump_cycle | at most 80 ns (stretch 65 ns) | 73.68 ns at -20 C, refused at 70 C | pump_cycle, ss_cold at -20 C and 70 C |
| pump_cycle_input (project) | at most 15 ns | 2.92 ns at -20 C | pump_cycle, ss_cold |
| baseline_hold (project) | no pump | none | frame, every corner, 0.1 and 0.2 uA |
| channel_power | at most 200 uW | 135.4 uW (127.0 uW analog, 8.4 uW logic) | power, tt |
| csa_stability | at least 60 deg | 65.7 deg worst (ff_hot, -20 C) | csa_loop, every corner at -20 C and 70 C |
| refbuf_stability | at least 60 deg | 69.8 deg worst (ff_hot, 70 C) | refbuf_loop, every corner at -20 C and 70 C |
| model_agreement, logic and flow rows | | not measured, the model, the counter and the flow are not built | |

The frame at 0.2 uA counts low because the package grows with the input current that flows
while the dump switch is open (doc/failures.rst has the numbers). Every sample of
ten_packages counts ten pumps, so its figure is the leakage over the count (0.061 of a
package). The pump cycle at ss_cold and 70 C is refused, because one package after the
crossing leaves the CSA output at 0.417 V, below its linear floor of 0.437 V there, so the
output settles onto the floor. A 5 us frame, calibration included, takes 1.6 to 5.6 CPU
minutes on the schematic at 0.02 uA to 0.6 uA, and the whole sign-off about 70 CPU minutes.

The drawn blocks are judged on their DRC, their LVS and one row on their extracted
netlists. The CSA is drawn as its amplifier, which csa_loop benches alone, and the block
around it. Wiring is all the capacitance that Magic extracts outside the devices, supply to
supply included.

| configuration | row | figure (tt, ss_cold, ff_hot) | area | wiring |
|---|---|---|---|---|
| signoff/comparator.toml | delay, at most 12 ns | 10.8, 11.7, 9.7 ns | 517 um² | 65 fF |
| signoff/pump.toml | package, 16 fC to 24.5 fC | 19.8, 22.5, 17.4 fC | 862 um² | 84 fF |
| signoff/csa_ota.toml | phase_margin, at least 60 deg | 70.9, 70.7, 71.7 deg | 3694 um² | 288 fF |
| signoff/csa.toml | settling, at most 40 ns | 30.6, 28.2, 34.0 ns | 6698 um² | 459 fF |

Rows that are not met, and the parts that are not built yet, are listed in
`signoff/pending` with their reasons. The pump-cycle stretch row (65 ns) is missed by 9 ns
at -20 C. It gates nothing, so signoff prints it as a note and keeps no pending row for it.
The CSA settles with a time constant of about 9 ns within its 40 uA, and 65 ns needs about
7 ns.

## Blocks

| block | file | ports | content |
|---|---|---|---|
| `csa` | xschem/csa.sch, csa_ota.sch | in out vref rst ibias vdda vssa | folded-cascode OTA with a low-threshold PMOS pair and degenerated folding sinks, C_f of 100 fF (cap_mim_m3_1), reset switch with its dummy |
| `comparator` | xschem/comparator.sch | inp inn out ibias vdda vssa | PMOS-input differential stage, common-source stage, two inverters |
| `pump` | xschem/pump.sch | pump vp out vdda vssa | C_X on VSSA precharged to vp by a PMOS switch and dumped into the CSA input by an NMOS switch with a half-size dummy, local non-overlap generator |
| `refbuf` | xschem/refbuf.sch, refbuf_amp.sch | in out ibias vdda vssa | two-stage Miller buffer with an NMOS pair in unity gain, 0.8 pF on its output |
| `bias` | xschem/bias.sch | iref ib_csa ib_cmp ib_buf vdda vssa | one NMOS diode for the 5 uA bench current, 2 uA sinks to each block |
| `pump_ctrl` | rtl/pump_ctrl.sv | clk rst_n enable comp pump pump_strobe (vddd vssd) | sampling flop, pump flop as the second synchroniser stage, three cycles of pump and two of precharge |
| `tulpix_analog` | spice/tulpix_analog.spice, spice/tulpix_wires.spice | in out vref vth vp_in iref rst comp pump vdda vssa vssd | the five leaves and their wire loads |
| `tulpix_channel` | spice/tulpix_channel.spice | in out vref vth vp_in iref rst clk rst_n enable comp pump pump_strobe vdda vssa vddd vssd | the analog level, the synthesised sequencer and the clock wire |

The operating point is the plan's: package 20 fC at tt from C_X (1.2 V − 0.5 V), vref 0.5 V,
vth 0.6 V, vp_in 1.2 V, iref 5 uA, pump clock 100 MHz.

## Frame and calibration

Each bench that needs the package calibrates its own instance. With pumping held off by
`enable`, a 10 fC test charge gives the residual gain G (C per V at the CSA output). Then
one single-package injection after a CSA reset draws one pump, and the package is the
injected charge less G times the settled output step. The calibration takes 830 ns.

The frame bench calibrates in the channel, then runs 5 us of seeded Poisson photons (30 keV
in CdTe, 1.08 fC in 10 ns) with 1 nA of leakage. `enable` stays low through the frame reset
and rises at the baseline sample, 100 ns after the reset opens, and falls 60 ns before the
end sample. The counted charge is the number of `pump_strobe` edges in the frame times the
package, plus G times the output change between the two samples, and the injected charge is
the sensor's charge over the same window.

The package bench, and the mismatch-free reference package of ten_packages, calibrate on
the analog level alone. There `pump` comes from the bench through a kit inverter, rising
85 ns after the injection starts and staying high for three clock cycles, as the sequencer
does at tt. Every transient runs at reltol 1e-4 with KLU and a 2 ns maximum step.

## Use

The tools come with the machine: ngspice, xschem, yosys, iverilog, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`. The project needs `signoff` for its sign-off. It judges what the
project has built against the locked limits in signoff/tulpix.limits.toml, and only a last
line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

Run one 5 us frame at tt (0.1 uA by default, `IIN=2e-7` for 0.2 uA). It prints the counted
and the injected charge:

    make frame

Run the tests (netlists, synthesis, the sequencer testbench and the measurement tests):

    make test

CI runs `.ci/run`, which does both builds, the tests and `signoff run` on every
configuration in signoff/, and prints signoff/pending.

## Documents

doc/design_review.rst holds the review of the plan with the test or run that covers each
finding, the departures from the plan and the CPU time of each bench. doc/failures.rst
keeps every design failure met so far with its cause and fix.
