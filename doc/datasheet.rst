Tulpix pixel channel
====================

Tulpix is the front end of one pixel of a hybrid CdTe X-ray diffraction detector on SKY130.
It counts the sensor's charge by removing it in fixed packages. A charge-sensitive amplifier
(CSA) integrates the electrons, so its output rises from a baseline of 0.6 V. When the output
crosses the 0.7 V threshold, a continuous-time comparator fires, and the pump sequencer
dumps one precharged MIM capacitor into the CSA input. The output then falls by one package
(20 fC, about 0.19 V), and the counter counts one. At the end of a frame the charge is the
count times the package plus the residual, which is read as the change of the CSA output
between the baseline sample and the end sample. The count sets the range, so the feedback
capacitor can stay small (about 105 fF) and the residual resolves a 20 keV photon (0.73 fC)
with 0.09 fC of noise, supply noise included.

The channel sustains 0.2 uA of mean input current, a mean pump rate of 10 MHz, and counts
that to within 1% over a 5 us frame at every corner, with the pixel calibrated at the supply
and temperature of its frames (within 1.35% for a pixel three sigma out, see Calibration).
The CSA absorbs the Poisson bursts in between pumps. Beyond its maximum rate (about 0.3 uA
at ff_hot to 0.4 uA at ss_cold) the count reads low, and the overrange flag says so.

.. code-block:: text

              vref         vth                 clk  enable  frame_end
               |            |                   |     |        |
   sensor ---+--[ csa ]--out--[ comparator ]--comp--[ pump_ctrl ]--pump_strobe--[ frame_counter ]--count[11:0]
   200 fF    |    |                                  |          --pump_chain-->                  --overflow
   1 nA      |   rst                               pump                                          --overrange
             |                                       |
             +---------------------------in------[ pump ]--vp--[ refbuf ]-- vp_in
                                                                   |
                                    iref --[ bias ]-- ib_csa, ib_cmp, ib_buf

How a frame runs
----------------

A frame starts with a 50 ns reset of the CSA (`rst`). Pumping is held off by `enable` until
the baseline sample, 100 ns after the reset opens, when the CSA has settled and its reset
kT/C is frozen into the baseline. `enable` rises at the baseline sample and clears the counter
and the overrange flag. For the next 5 us every threshold crossing draws one pump. `enable`
falls 60 ns before the end sample, so no package is in flight when the output is sampled.
`frame_end` then stays high for three clock cycles, and the count latch takes the count, the
overflow flag and the overrange flag. The latch holds them through the next frame, so they
can be read out while the pixel counts again.

.. image:: frame.png

The plot shows 1.5 us of a frame at 0.05 uA on the extracted core at tt. Each photon
(1.08 fC in 10 ns) raises the output by about 10 mV. When the output crosses the threshold,
the comparator rises after about 8 ns, the sequencer raises `pump` on the next rising clock
edge after it has sampled the comparator on a falling edge, and the output falls by one
package within about 20 ns.

The sequencer samples the comparator on the falling edge of the 100 MHz pump clock, and its
pump flop is the second synchroniser stage on the rising edge. `pump` is therefore a
glitch-free flop output 5 ns to 15 ns after the comparator edge. A pump lasts three clock
cycles. The precharge then takes two more, so pumps are at least 50 ns apart. The pump flop
and its sequence take the clock through a clock gate (sky130_fd_sc_hd__dlclkp_1) only while
the first stage holds a high comparator or a pump and its idle cycles are in progress. The
first stage keeps the free clock, because its input is the asynchronous comparator, and a
clock gate's latch must only see a synchronised enable. The pump cycle, from the threshold
crossing to the output settled within 1% of a package, is 66.1 ns at worst at the
slow corner.

.. image:: pump_cycle.png

Pump and package
----------------

At rest the package capacitor C_X (a 3.2 um cap_mim_m3_1 with its bottom plate on VSSA,
about 28 fF with its switch junctions) sits on the pump reference V_P, which the reference
buffer drives from `vp_in` (1.3 V). When `pump` rises, the pump's non-overlap generator opens
the precharge switch and then closes the dump switch. C_X falls to the CSA's virtual ground
and delivers C_X (V_P - V_in), 20 fC at tt. When `pump` falls, the dump switch opens first,
and its half-size dummy takes back its channel charge. Then the precharge switch recharges
C_X from the buffer. vref, the CSA's reference input, carries no current.

The package is not trimmed. It moves with the MIM corner (19.92 fC at tt, 22.63 fC at
ss_cold, 17.50 fC at ff_hot) and spreads by 0.65% (one sigma, tt) from pixel to
pixel, mostly through the CSA's input offset, which the 0.7 V span of C_X divides. That
spread is too large for one calibration per chip: a pixel three sigma out would count
0.93% + 3 x 0.65% = 2.9% off at 0.2 uA. Each pixel is therefore calibrated through its own
test-charge injector (see Calibration).

Calibration
-----------

The injector is a 3.2 um cap_mim_m3_1 from the global test line `test` to the CSA input, the
same plate as C_X. The line rests at 1.4 V and steps down, so that it brings the sensor's
sign of charge. With pumping held off, a 0.35 V step moves the output by Q_inj / G. After a
reset, a 0.7 V step takes the output over the threshold and draws one pump, so its settled
step is (2 Q_inj - Q_pkg) / G. Each pixel thus measures its gain and its package in units of
one injector charge Q_inj for the whole chip:

``G = Q_inj / step_gain``  and  ``Q_pkg = Q_inj (2 - step_pump / step_gain)``

The package and the gain move with supply and temperature, so each pixel is calibrated at the
supply and temperature of its frames.

Q_inj itself is taken once per chip against a known charge (the benches use the mismatch-free
pixel of the corner). The CSA's offset, the buffer's offset and C_X's mismatch then drop out,
and what is left is the injector's own mismatch and the pixel-to-pixel difference of the two
injections' dynamics. Over 30 fixed-seed mismatch samples the calibrated package spreads by
0.12% at tt, and by 0.13% and 0.14% at ss_cold and ff_hot (10 samples each; package bench,
extracted). With the worst error of the rated frames (0.93%, tt at 0.2 uA) the worst pixel
at three sigma counts within 1.35% (0.93% + 3 x 0.14%) at 0.2 uA. Without
the injector, with the package and gain of the corner's mismatch-free pixel for every pixel,
the ten mismatch samples of ten_packages count within 1.20% (ss_cold), and within 0.66%
with their own injector calibration.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - in
     - input
     - analog, virtual ground at vref
     - sensor anode (electrons flow out of this node)
   * - out
     - output
     - analog, 0.48 V to 1.05 V in use
     - CSA output, sampled for the residual
   * - vref
     - input
     - 0.6 V
     - CSA reference, decoupled on the block; no current
   * - vth
     - input
     - 0.7 V
     - comparator threshold, half a package above vref
   * - vp_in
     - input
     - 1.3 V
     - pump reference into the reference buffer
   * - iref
     - input
     - 5 uA into the pin
     - bias reference, mirrored to every block
   * - rst
     - input
     - 1.8 V logic
     - CSA reset, a global track, 50 ns at the frame start
   * - test
     - input
     - 1.4 V at rest, falling steps of 0.35 V and 0.7 V
     - global test line of the test-charge injector (20 fC a volt)
   * - vtop
     - input
     - 1.025 V
     - threshold of the level detector, a global line like vth; no current
   * - clk
     - input
     - 1.8 V logic, 100 MHz
     - pump clock; its rising edges move the pump
   * - rst_n
     - input
     - 1.8 V logic, active low
     - asynchronous reset of the logic
   * - enable
     - input
     - 1.8 V logic
     - pumping allowed; its rise clears the counter and the flag
   * - frame_end
     - input
     - 1.8 V logic
     - count latch open while high (three clock cycles)
   * - count[11:0]
     - output
     - 1.8 V logic
     - latched pump count of the last frame, saturating at 4095
   * - overflow
     - output
     - 1.8 V logic
     - latched: the count saturated
   * - overrange
     - output
     - 1.8 V logic
     - latched: six pumps ran back-to-back with the comparator high, or the CSA output was
       above the level detector's threshold at the baseline or the end sample (see below)
   * - pump_strobe
     - output
     - 1.8 V logic
     - one clock cycle at the start of each pump, for test
   * - vdda, vssa
     - supply
     - 1.62 V to 1.98 V
     - analog blocks
   * - vddd, vssd
     - supply
     - as vdda
     - logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply (vdda and vddd together)
     - 1.62 V to 1.98 V, each through 5 Ohm of grid with no decoupling outside the pixel;
       vssd 1 Ohm from vssa; 20 nV/√Hz of white noise on each in the noise estimate
   * - temperature
     - -20 C to 70 C
   * - sensor
     - 200 fF, 1 nA leakage, plus 250 fF of bump, pad and routing
   * - vref, vth, vtop, vp_in
     - 0.6 V, 0.7 V, 1.025 V, 1.3 V, each through 10 kOhm and 1 pF
   * - test
     - 1.4 V at rest through 1 kOhm
   * - iref
     - 5 uA
   * - pump clock
     - 100 MHz, 0.5 ns edges, through 50 Ohm
   * - frame
     - 50 ns reset, baseline sample 100 ns after release, 5 us, end sample
   * - rated input
     - 0.02 uA to 0.2 uA mean, Poisson
   * - power-up
     - wait 5 ms after vdda, vddd and iref are up before calibrating or starting a frame; the
       CSA's bias filter is slowest at ss, -20 C and 1.62 V

The CSA's amplifier takes its mirror gates from the bias block through a low-pass filter, a
15 um PMOS with its gate on vssa into a 10 um x 10 um PMOS capacitor on vdda, which keeps the
bias block's noise out of the CSA. As the supply comes up, the capacitor lifts the filtered
node towards vdda, and the node settles to the bias diode's voltage through the PMOS alone.
At zero drop the PMOS is 0.94 MOhm at ff_hot and 70 C and 2.1 GOhm at ss_cold and -20 C,
where its gate-source voltage is near its threshold and it is nearly off. Until the node has
settled, the amplifier's tail current is short. The wait covers the slowest mismatch sample
of that corner about twice over (see Results).

Results
-------

Every figure below comes from one `.ci/run` on a clean clone (`signoff run
signoff/tulpix.toml`), unless its row says otherwise. "Extracted" means every analog leaf
(CSA, comparator, pump, reference buffer, bias block, test-charge injector and level
detector) as extracted from its layout, capacitance only. The worst of the conditions listed
is given, with where it falls.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - result
     - bench, corners and temperature
     - source
   * - counted against injected charge, 0.02 to 0.2 uA
     - 2%
     - 0.93% worst (tt, 0.2 uA); 0.72% at ss_cold and 0.78% at ff_hot, 0.2 uA
     - frame at tt (27 C), ss_cold (-20 C), ff_hot (70 C), and ss_cold at 70 C
     - extracted
   * - overrange flag in the rated frames
     - never
     - clear in all nine rated frames
     - frame, every corner, 0.02, 0.1 and 0.2 uA
     - extracted
   * - overrange flag, 216.8 fC burst 250 ns before the end sample
     - set
     - set at tt, ss_cold and ff_hot
     - late_burst, every corner
     - extracted
   * - ten packages at 1.62 V, slow corner
     - 1 package
     - 0.061 packages in every sample
     - ten_packages, ss_cold, -20 C
     - extracted
   * - counted charge of each of those samples, chip's package and gain; own injector
     - 2%; 2%
     - 1.20% worst; 0.66% worst
     - ten_packages, ss_cold, 10 mismatch samples
     - extracted
   * - package
     - 16 to 24.5 fC
     - 19.92 fC (tt), 22.63 fC (ss_cold), 17.50 fC (ff_hot)
     - package, each corner at its temperature
     - extracted
   * - package spread (sigma over mean), raw
     - 1.5% (stretch 0.5%)
     - 0.65%, stretch missed
     - package, tt, 30 mismatch samples
     - extracted
   * - package spread after the injector calibration
     - 0.35%
     - 0.12% (tt, 30 samples), 0.13% (ss_cold), 0.14% (ff_hot, 10 samples each)
     - package
     - extracted
   * - CSA residual noise, 20 nV/√Hz on vdda and vddd
     - 0.1 fC
     - 0.091 fC rms at worst over the three corners and 0.094 fC at ss_cold and 70 C
     - noise, every corner, and each at -20 C and 70 C
     - extracted, .noise
   * - supply gain to the CSA output, 10 kHz to 30 MHz
     - 0.25 V/V
     - vdda 0.18 V/V worst (ff_hot, 70 C), vddd 1.2e-8 V/V, vssd 1.7e-5 V/V
     - supply_gain, every corner at -20 C and 70 C
     - extracted
   * - pump cycle, crossing to 1% of a package
     - 80 ns (stretch 65 ns)
     - 66.1 ns at 70 C, 63.6 ns at -20 C, stretch missed
     - pump_cycle, ss_cold, 1.62 V
     - extracted
   * - channel power, no input
     - 200 uW
     - 182.3 uW (167.0 uW analog, 5.6 uW logic, 9.7 uW clock)
     - power, tt, 1.8 V, 27 C, every logic cell in transistors
     - extracted
   * - power-up wait: CSA bias filter within 5 mV, CSA output in reset within 1 mV, pump
       reference within 0.1 mV, from the end of the supply ramp (project rows)
     - 5 ms
     - 2.04 ms (ss_cold, -20 C); 1.37 ms to 2.40 ms over 10 mismatch samples at ss_cold;
       at most 23 us at every other corner and temperature (ss_cold, 70 C)
     - powerup, supplies, references and iref ramped from zero in 10 ns and in 10 us, every
       corner at -20 C and 70 C; 10 mismatch samples at ss_cold
     - extracted
   * - first frames after the wait: ten 5 us frames at 0.2 uA with the bias filter 5 mV
       short, counted with the settled gain and package (project row)
     - 2%
     - 0.74% worst, against 0.74% with the filter settled; the held filter moves the package
       by -0.024% and the gain by -0.003%
     - powerup_check, ss_cold
     - model, its parameters from block runs on the extracted analog level
   * - calibration taken at the end of the wait, against the same calibration settled
       (project row)
     - 0.1%
     - package -0.021%, gain -0.003%
     - powerup_check, ss_cold
     - extracted
   * - CSA loop phase margin
     - 60 deg
     - 71.6 deg worst (tt, -20 C)
     - csa_loop, every corner at -20 C and 70 C
     - extracted
   * - reference buffer phase margin
     - 60 deg
     - 69.4 deg worst (ff_hot, 70 C)
     - refbuf_loop, every corner at -20 C and 70 C
     - extracted
   * - CSA linear output range
     - below 0.48 V to above 1.05 V
     - 0.440 V and 1.090 V worst (ss_cold, 70 C)
     - csa_tb, every corner at -20 C and 70 C
     - extracted
   * - level detector threshold, current, delay
     - 1.0 V to 1.05 V, 1 uA, 30 ns
     - rising 1.030 V to 1.038 V, falling 1.027 V to 1.036 V, mismatch samples 1.022 V to 1.037 V; 0.76 uA at most; 29.5 ns at most (ff_hot, 70 C)
     - level_tb, every corner at -20 C, 27 C and 70 C; 30 mismatch samples at tt
     - extracted
   * - model against transistors, counted charge
     - 1%
     - 0.36% worst (tt, 0.2 uA); 0.03% to 0.06% at 0.6 uA
     - frame at 0.02, 0.2 and 0.6 uA, each corner
     - model and extracted
   * - logic bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     - logic, Icarus
     - RTL around the model
   * - routed logic: violations, setup and hold slack with a 5% derate
     - 0, no negative slack
     - 0 violations; setup 0.87 ns slow, 1.06 ns fast; hold 0.69 ns slow, 0.21 ns fast
     - flow, sky130hd ss_100C_1v60 and ff_n40C_1v95
     - routed layout

The records below (Counting over rate, Bursts and overload) and their transistor points were
made by `make records` before this release's changes to the supplies, the clock, the
calibration and the flag, and were not run again. Their figures stand for the earlier
channel and are kept as they were.

Counting over rate
------------------

.. image:: rate_record.png

The rate record runs the model on ten 5 us frames of Poisson photons at each of 15 mean
currents from 1 nA to 0.6 uA, at tt, ss_cold and ff_hot, each with its parameters from its
own block run (`make records`, records/tulpix_records.toml; the values are in
doc/records/rate_record.csv). Within the rated 0.02 uA to 0.2 uA the worst frame counts
0.72% low at tt and ss_cold and 0.76% low at ff_hot. The error grows with rate because the
packages grow with the input sag. Below 0.02 uA a frame holds less than 100 fC, and its
worst error is 0.79 fC. In the three worst of those frames a photon arrived within 10 ns
before the baseline or the end sample, and the output had not settled on it when it was
sampled.

The count holds within about 1% up to 0.35 uA at tt, 0.4 uA at ss_cold and 0.3 uA at
ff_hot, where the pump runs out of time. Above that it falls fast (18% low at 0.5 uA at
tt, 32% at 0.6 uA), and every frame sets the overrange flag. The flag first sets in some
frames at 0.3 uA (tt, 2 of 10), 0.35 uA (ss_cold, 2 of 10) and 0.25 uA (ff_hot, 2 of 10), in
none at the rated 0.2 uA.

Two points were run on transistors at tt with the frame bench (`signoff sim`, extracted
core), on the same pulse train as the model. These runs, and the burst points below, were made before the
counter's input pins were added as loads in the channel, which moved the CI frames by at
most 0.02 percentage points.

.. list-table::
   :header-rows: 1

   * - point
     - transistors
     - model on the same frame
     - apart
   * - 0.05 uA
     - -0.25% (12 pumps)
     - -0.30% (12 pumps)
     - 0.05%
   * - 0.4 uA
     - -1.13% (99 pumps, flag set)
     - -1.17% (99 pumps, flag set)
     - 0.03%

Bursts and overload
-------------------

.. image:: burst_record.png

The burst record puts one burst of 1 fC to 1 pC (in a photon's 10 ns) 1 us after the
baseline sample of an otherwise dark frame, and compares the counted charge with the
charge of the burst and the leakage (doc/records/burst_record.csv). Up to 100 fC the model
counts within 0.2% (0.5% at ff_hot), though from about 50 fC the output passes the top of
its linear range. From about 120 fC the output clips at the supply, the input sags by
hundreds of millivolts, and each package grows with it, so the count reads low: 3.7% to
4.1% at 200 fC, 4.7% to 5.2% for XIDer's burst of 200 photons of 30 keV (216.8 fC, the XIDer
readout ASIC thesis, section 6.5.2), 22% at 500 fC and 55% at 1 pC, where the input's
junctions conduct and charge is lost. A burst of about six packages sets the overrange
flag: from 110 fC at tt, from 100 fC at ff_hot, and between 120 fC and 200 fC at ss_cold,
whose package is larger. Every burst from 200 fC up sets it at every corner.

XIDer's current-source pump removes the same package whatever its output voltage, so it
counts through such a burst without loss until its input junctions conduct (thesis, section
6.5.2). Tulpix reads 3.4% low on transistors for the same burst, and flags it.

.. list-table::
   :header-rows: 1

   * - burst, tt
     - transistors
     - model on the same frame
     - apart
   * - 216.8 fC
     - -3.41% (11 pumps, flag set)
     - -4.74% (11 pumps, flag set)
     - 1.38%
   * - 1 pC
     - -50.6% (25 pumps, flag set)
     - -54.9% (23 pumps, flag set)
     - 8.8%

The model overstates the loss in saturation: its packages grow more than the transistors'
do while the input is far below its virtual ground. Below saturation the two agree as in
the frames. The first model had no floor on its input and read 40% low at 1 pC against the
transistors' 50.6% (see Design failures in doc/failures.rst).

CPU cost
--------

.. list-table::
   :header-rows: 1

   * - run (`make records`)
     - CPU seconds
   * - rate record, 150 model frames and one block run, each corner
     - 118 (tt), 176 (ss_cold), 155 (ff_hot)
   * - burst record, 13 model frames and one block run, each corner
     - 13.9 (tt), 12.7 (ss_cold), 13.1 (ff_hot)
   * - transistor points: frames at 0.05 and 0.4 uA, bursts of 216.8 fC and 1 pC, at tt
     - 227, 397, 203 and 220 (ngspice only)
   * - pump cycle for the plot, ss_cold at -20 C
     - 126

The whole of `make records` takes about 28 CPU minutes, so it stays out of CI.

What changed from XIDer
-----------------------

Tulpix carries the digital-integration front end of XIDer (the XIDer readout ASIC thesis,
sections 5.3.2 and 6.1.1) from a 65 nm process at 1.2 V to SKY130 at 1.8 V. The principle is
the same: a CSA, a comparator at a threshold, and a pump that removes a fixed package for
each firing, so the range is set by the count. Five things differ.

* **One stage with an analog residual.** XIDer pipelines a coarse stage and a fine stage,
  and moves the coarse stage's remainder into the fine one (thesis, section 6.2.4). Tulpix
  keeps one stage and reads what is left on the feedback capacitor as an analog residual at
  the frame end, to be digitised by a residual ADC in a later release. This needs one CSA,
  comparator and pump instead of two of each, and leaves the fine resolution to the
  residual's noise (0.09 fC).
* **A switched-MIM package instead of a current source.** XIDer's package is a current
  source switched onto the input for half a clock period, trimmed by three bits
  (thesis, section 6.2.3). Tulpix precharges a MIM capacitor to a buffered V_P and dumps it
  into the input. The package then depends on a capacitor and a voltage, not on a current
  and a clock width, so it needs no trim, and its spread is 0.61% without one. The price is
  that the package is C_X (V_P - V_in) and follows the CSA input. XIDer's current source
  is insensitive to its output voltage, so its count survives a saturated CSA (thesis,
  section 6.5.2). In Tulpix the input sags by about 17 mV per uA of input current, so the
  packages grow by 0.5% at 0.2 uA and the frames count 0.5% to 0.8% low. When the CSA
  saturates, its input falls by hundreds of millivolts, each package grows with it (to about
  twice its size when the input reaches its floor), and the count reads low. Tulpix is therefore rated only while the CSA holds its virtual
  ground, and it sets an overrange flag when it does not.
* **An overrange flag.** The flag has two sources. A rule in the logic sets it when five
  pumps in a row each start in the first clock cycle allowed after the previous one
  (`pump_chain`), six back-to-back pumps in all, which happens only when the comparator stayed
  high through them. A level detector (a small comparator of 0.76 uA on the CSA
  output against the global line `vtop` at 1.025 V) sets it when the output is above the top
  of its linear range at the baseline sample or the end sample, so a burst in the last few
  hundred nanoseconds of a frame, or just before its baseline, is flagged too (late_burst,
  every corner). The frame measurement refuses a sample outside 0.48 V to 1.05 V unless the
  flag is set. The rated frames of the counted-charge rows leave it clear at every corner.
  In 1,000 model frames at 0.2 uA and ff_hot, one had a Poisson cluster between the reset's
  release and the baseline that took the baseline to 1.055 V, and was flagged.
* **A sampling sequencer.** XIDer's pump logic gates its clock track with the comparator
  and the pump enable, and the clock's high time sets the package (thesis, section 6.2.3). A
  sky130_fd_sc_hd flop costs 41 fJ a cycle, so Tulpix samples the comparator with one flop
  on a 100 MHz clock and runs a fixed three-cycle pump, and the counter and its latch sit
  behind clock gates (sky130_fd_sc_hd__dlclkp) that open only for a pump or a frame edge, as
  does the sequencer apart from its first stage. All the logic draws 5.6 uW and the
  pixel's clock load 9.7 uW (power bench, tt).
* **A 20 fC package.** SKY130 devices are slower, so the pump cycle is 50 ns at least and
  about 60 ns with its settling. A 20 fC package (XIDer's coarse package is about 8.7 fC)
  then carries the rated 0.2 uA at a mean pump rate of 10 MHz.

The real-number model
---------------------

The model (model/) is SystemVerilog with real-valued nets around the channel's own logic
RTL, simulated in Icarus with a 0.1 ns step. It has one module for each analog block.

* The sensor delivers the charge of its pulses (trapezoids with 1 ns edges, as in the
  transistor benches) and 1 nA of leakage.
* The CSA integrates the net input charge Q (sensor less pumps) with its residual gain G,
  clips at its output limits, and settles with one time constant:
  ``target = clip(V_base + (Q - Q_reset) / G, V_low, V_high)`` and
  ``out <- out + (target - out) (1 - exp(-dt / tau))``. In reset it holds its baseline.
* The CSA input sags by ``R_in G (target - out) / tau`` with the current that the loop is
  following, by ``(out - V_base) / A`` through the open-loop gain, and by the charge that a
  clipped output leaves on the input node over the input capacitance C_in. The input cannot
  fall further than the depth at which its junctions conduct, and the charge beyond that is
  lost.
* The comparator follows ``out > V_th`` after its rising or its falling delay. An excursion
  shorter than the delay is lost.
* The pump adds ``Q_pkg (1 - sag / span)`` to the pumped charge at a fixed delay after
  `pump` rises, where span is V_P less the settled input, so the package is C_X (V_P - V_in).
* The level detector follows ``out > V_top`` after its own rise or fall delay.
* The logic is rtl/pump_ctrl.sv and rtl/frame_counter.sv themselves, with the kit's
  functional model of the clock gate.

The parameters are never stored. The frame bench runs a block deck of its own at the same
corner (tulpix/model.py) on the analog level, with `pump` driven through a kit inverter,
while the transistor frame runs beside it. The deck calibrates G and Q_pkg, which the
transistor frame uses as well, then injects 40 fC from a reset, fires two pumps with no input flowing, drives the CSA
into both rails, throws a 1.5 pC burst at it, and probes the input node and V_P. It takes
about 12 CPU seconds. The table gives what it measured beside the 0.02 uA frames of the clean
`.ci/run` (tt at 27 C, ss_cold at -20 C, ff_hot at 70 C, every block extracted).

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - taken from
   * - G (fC/V)
     - 105.9
     - 120.5
     - 92.6
     - 10 fC test charge, settled step
   * - Q_pkg (fC)
     - 19.92
     - 22.63
     - 17.50
     - one injection and its pump, as the calibration
   * - V_base (V)
     - 0.5995
     - 0.5989
     - 0.6007
     - settled output after a reset, leakage removed
   * - V_th (V)
     - 0.700
     - 0.700
     - 0.700
     - the threshold node
   * - tau (ns)
     - 5.74
     - 5.57
     - 6.13
     - half and tenth points of the output after a pump with no input
   * - pump to dump (ns)
     - 9.1
     - 10.9
     - 8.6
     - the same step, extrapolated to its start
   * - comparator rise and fall (ns)
     - 7.7, 5.8
     - 8.8, 5.1
     - 5.9, 7.5
     - threshold crossing at 2 mV/ns to `comp`, and after the second pump
   * - V_low, V_high (V)
     - 0.13, 1.80
     - 0.14, 1.62
     - 0.13, 1.98
     - plateaus of a 0.2 uA pull down and a 0.6 uA overload
   * - span (V)
     - 0.701
     - 0.701
     - 0.701
     - V_P less the settled input
   * - R_in (mV per uA)
     - 17.6
     - 16.3
     - 19.1
     - input sag during a 0.2 uA injection, less the open-loop part
   * - C_in (fF)
     - 660
     - 677
     - 645
     - fall rate of the input while the output is clipped at 0.6 uA
   * - A (V/V)
     - 640
     - 566
     - 687
     - settled output over settled input after 40 fC
   * - input floor (V)
     - 0.79
     - 0.79
     - 0.81
     - settled input less its level after the 1.5 pC burst
   * - V_top (V)
     - 1.032
     - 1.030
     - 1.039
     - level detector's trip point on slow ramps up and down
   * - detector rise and fall (ns)
     - 16.7, 20.4
     - 15.3, 21.8
     - 21.0, 18.7
     - level detector's output after the burst and after the reset that follows

Noise
-----

The residual is the difference of two samples of the CSA output 5 us apart, so the CSA's
output noise from .noise is weighted by 4 sin²(pi f 5 us) and integrated up to the
comparator's unity-gain frequency at its trip point. With 450 fF on the input (sensor, bump,
pad and routing), the injector on its test line, the bias block in place, vref through
10 kOhm and 1 pF, and 20 nV/√Hz of white noise on vdda and on vddd, each through 5 Ohm of
grid, that gives 0.091 fC rms at worst over the three corners and 0.094 fC at ss_cold and 70 C (noise bench, extracted). Its vref decoupling returns to vssa, so
the supplies reach the output with a gain of at most 0.18 V/V (supply_gain bench),
and their noise adds only a few hundredths of a femtocoulomb. With the old decoupling on
vdda the same supply noise took the tt figure to 0.107 fC. ngspice has no periodic noise
analysis and its devices are silent in a transient, so this is an estimate from .noise of
the CSA at rest. It does not hold the noise of the clocked parts.

Two kT/C terms are not in that figure.

* The reset's kT/C is frozen onto the feedback capacitor when the reset opens. The baseline
  is sampled 100 ns later (about 20 settling time constants), so it is in both samples and
  cancels.
* Each package carries the kT/C of C_X, sampled when the precharge switch opens:
  sqrt(k T C_X) with C_X = Q_pkg / span = 19.86 fC / 0.70 V = 28.3 fF is 0.011 fC at 27 C
  (0.010 fC at -20 C, 0.012 fC at 70 C). The packages of a frame are independent, so they add
  sqrt(N) times that: 0.024 fC for the five pumps of a 0.02 uA frame, 0.077 fC for the 50 of a
  0.2 uA frame and 0.11 fC at the maximum rate.

At 0.2 uA the two add up to about 0.12 fC rms, a sixth of the 0.73 fC of a 20 keV photon.
The Poisson spread of the photons themselves (about 33 fC in a 0.2 uA frame) is far larger.

Logic
-----

The logic is SystemVerilog synthesised to sky130_fd_sc_hd: the pump sequencer
(rtl/pump_ctrl.sv), the counter with its latch and flag (rtl/frame_counter.sv), and both
together (rtl/tulpix_logic.sv), 122 cells in all (1435 um² of cell area, yosys with the tt Liberty).

.. list-table::
   :header-rows: 1

   * - register
     - clock
     - function
   * - sample
     - falling edge of clk
     - first synchroniser stage of `comp`
   * - pump, count[1:0]
     - clk through the pump gate, open while `sample`, `pump` or `count` is set
     - three cycles of pump, a precharge cycle, then idle; count 1 marks the first idle cycle
   * - pump_strobe, pump_chain
     - clk through the pump gate
     - one cycle at the start of each pump; pump_chain if it started in the first idle cycle
   * - armed, total[11:0], run[2:0], over
     - clk through the count gate, open while `pump_strobe` is high or `enable` differs from
       `armed`
     - saturating count, cleared when `enable` rises (a strobe on that edge counts one);
       run of chained pumps; overrange
   * - count[11:0], overflow, overrange
     - clk through the latch gate, open while `frame_end` is high
     - the frame's count, `total` at 4095, and the flag

Only the sequencer's first stage runs on the free-running clock. The sequencer sits between
the comparator and the pump, so it stays in kit cells in every channel bench. The counter and latch only clock on a pump or a frame edge. In the frame
benches they run as the synthesised netlist in Icarus through ngspice's d_cosim, and the
frame reads its count from the latch. In the power bench every cell is in transistors,
because Icarus draws no supply current.

The logic bench (benches/logic_bench.sv) runs the logic around the real-number model with
the tt parameters and checks a reset from power-up with every output known, the pump shape
(30 ns long, at least 50 ns apart), a dark frame, a 15 fC burst, a 0.2 uA frame (latch
equal to the strobes, charge within 1.5%, no flag), a 0.6 uA frame (near 100 pumps, flag
set), the next frame clearing the flag while the latch holds the last frame, bursts of 40 fC
(no flag) and 300 fC (flag), bursts of 150 fC and 216.8 fC 100 ns to 300 ns before the end
sample and of 100 fC and 216.8 fC before the baseline (flag), three more 0.2 uA frames (no
flag), no pump while disabled, and a 216 us frame that saturates the count at 4095 with the
overflow flag. The stock OpenROAD flow takes the logic to a routed
block on sky130hd (flow/), with the slow and fast Liberty corners and a 5% derate.

Layout
------

Every analog leaf is drawn by one Magic script (layout/): the CSA (with its amplifier
`csa_ota` as a cell of its own), the comparator, the pump, the reference buffer (with its
amplifier `refbuf_amp`), the bias block, the test-charge injector and the level detector.
Each passes DRC and LVS in its own configuration with one row on its extracted netlist, and
every figure marked extracted above simulates their extracted netlists. The CSA's reset
switch and the pump's dump switch, both on the CSA input, sit in p+ guard rings on vssa. The
reference buffer's input pair is interdigitated A B B A with dummies, its mirror B A A B,
and its 2 pF Miller and 0.8 pF output MIMs lie over the transistors. The bias mirror is one
row of 13 unit fingers with a dummy at each end. The pictures are drawn by `make pictures`.

.. list-table::
   :header-rows: 1

   * - block
     - area
     - wiring capacitance
   * - csa (with csa_ota)
     - 6432 um²
     - 378 fF
   * - comparator
     - 386 um²
     - 46 fF
   * - pump
     - 862 um²
     - 85 fF
   * - refbuf (with refbuf_amp)
     - 1904 um²
     - 344 fF
   * - bias
     - 289 um²
     - 29 fF
   * - injector
     - 18 um²
     - 2.6 fF
   * - level
     - 132 um²
     - 22 fF

.. image:: csa_layout.png

.. image:: comparator_layout.png

.. image:: pump_layout.png

.. image:: refbuf_layout.png

.. image:: bias_layout.png

.. image:: injector_layout.png

.. image:: level_layout.png
