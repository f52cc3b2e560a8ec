* supply_gain: gain from vdda, vddd and vssd to the CSA output, pump idle, CSA integrating

.include $ROOT/spice/tulpix_analog.spice

* matrix supplies: 5 Ohm of grid, only the decoupling drawn in the pixel
vdda_source vdda_s 0 dc {vdd} ac 0
rdda vdda_s vdda 5
vddd_source vddd_s 0 dc {vdd} ac 0
rddd vddd_s vddd 5
vssd_source vssd_s 0 dc 0 ac 0
rssd vssd_s vssd 1
vssa_source vssa 0 0

* references through their bench impedances
vref_source vref_s 0 0.6
rvref vref_s vref 10k
cvref vref 0 1p
vth_source vth_s 0 0.7
rvth vth_s vth 10k
cvth vth 0 1p
vtop_source vtop_s 0 1.025
rvtop vtop_s vtop 10k
cvtop vtop 0 1p
vp_source vp_s 0 1.3
rvp vp_s vp_in 10k
cvp vp_in 0 1p

* bias reference current from the analog supply
iref_source vdda iref 5u
rref_source vdda iref 100meg
cref iref 0 1p

* reset open
vreset reset_source 0 0
rreset reset_source rst 1k

* sensor and bump, no leakage
csensor in 0 200f
cbump in 0 250f

* DC path for the operating point only, its pole near 150 Hz
rfeedback in out 10g

* test-charge injector's line idle at 1.4 V through 1 kOhm
vtest test_source 0 1.4
rtest test_source test 1k

xanalog in out vref vth vtop vp_in iref rst test comp above pump vdda vssa vssd tulpix_analog
* the level detector's counter pin (tt Liberty)
cabove_pin above vssd 1.7f

* The sequencer's output stage holds pump low from vddd and vssd, and the comparator drives one
* gate of the logic, both with the kit cells' devices.
xdriver_p pump vddd vddd vddd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdriver_n pump vddd vssd vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
xgate_p gate_out comp vddd vddd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xgate_n gate_out comp vssd vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0

.control
set num_threads=1
save out vdda vddd vssd

op
let out_level = v(out)
echo "out_dc_v = $&out_level"

* each supply in turn, the gain taken against the ripple at the pixel's own pin
foreach supply vdda vddd vssd
  alter @vdda_source[acmag] = 0
  alter @vddd_source[acmag] = 0
  alter @vssd_source[acmag] = 0
  alter @{$supply}_source[acmag] = 1
  ac dec 50 10k 30meg
  let gain = mag(v(out)/v($supply))
  let worst = vecmax(gain)
  let hz = real(frequency)
  let worst_hz = vecmax(hz*(gain ge worst))
  echo "supply_gain_{$supply} = $&worst"
  echo "supply_gain_{$supply}_hz = $&worst_hz"
  meas ac supply_gain_{$supply}_1mhz find gain at=1meg
  meas ac supply_gain_{$supply}_30mhz find gain at=30meg
  destroy all
end
.endc
.end
