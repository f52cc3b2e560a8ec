* noise: CSA residual charge noise, two samples 5 us apart, in the channel's bias and references

* supplies as a matrix gives them, each with 20 nV/sqrt(Hz) of white noise
* A resistor's open-circuit voltage drives a source in series with each supply, so the resistor
* carries no current and the supply's DC is untouched. 24.13 kOhm held at 27 C gives
* 4kTR = (20 nV)^2 a hertz at every bench temperature. A value that follows the bench
* temperature through an expression makes ngspice treat the resistor as noiseless.
vsupply supply 0 {vdd}
esupply_noise supply_noisy supply analog_noise 0 1
ranalog_noise analog_noise 0 24.13k temp=27
rsupply supply_noisy vdda 5
vground vssa 0 0
vdigital digital 0 {vdd}
edigital_noise digital_noisy digital digital_noise 0 1
rdigital_noise digital_noise 0 24.13k temp=27
rdigital digital_noisy vddd 5
rdigital_ground vssd vssa 1

* references through the channel's source impedances
vreference reference_source 0 0.6
rreference reference_source vref 10k
creference vref 0 1p
vthreshold threshold_source 0 0.7
rthreshold threshold_source vth 10k
cthreshold vth 0 1p
vpump_ref pump_ref_source 0 1.3
rpump_ref pump_ref_source vp_in 10k
cpump_ref vp_in 0 1p
* the sequencer's output stage holding `pump` low, an inverter of kit size on vddd
xdriver_p pump vddd vddd vddd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdriver_n pump vddd vssd vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
vreset reset_source 0 0
rreset reset_source rst 1k

* bias block from the bench current, as in the channel
iref_source vdda iref 5u
rref_source vdda iref 100meg
cref iref 0 1p
xbias iref ib_csa ib_cmp ib_buf vdda vssa bias
xrefbuf vp_in vp ib_buf vdda vssa refbuf

* CSA with reset open and a 1 GOhm DC path across C_f, no leakage
xcsa in out vref rst ib_csa vdda vssa csa
rfeedback in out 1g
csensor in 0 200f
* test-charge injector, its line idle at 1.4 V through 1 kOhm
vtest test_source 0 1.4
rtest test_source test 1k
xinjector test in injector
cbump in 0 250f
xpump pump vp in vdda vssa pump
itest 0 in dc 0 ac 1

* comparator with one gate of the logic on its output
xcmp out vth cmp_out ib_cmp vdda vssa comparator
xgate_p gate_out cmp_out vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xgate_n gate_out cmp_out vssd vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0

* comparator copy for its trip point and bandwidth
* It has its own supply so that its noise at the trip point stays out of the CSA output.
vsupply_probe supply_probe 0 {vdd}
rhalf_top supply_probe half 1meg
rhalf_bottom half 0 1meg
vprobe probe 0 dc 0.7 ac 1
vthreshold_probe threshold_probe 0 0.7
ibias_probe ibias_probe 0 2u
rbias_probe ibias_probe 0 100meg
xcmp_probe probe threshold_probe probe_out ibias_probe supply_probe vssa comparator
xprobe_gate_p probe_gate probe_out supply_probe supply_probe sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xprobe_gate_n probe_gate probe_out vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0

.control
set num_threads=1

* comparator trip point by bisection to 0.1 uV
set low = 0.6
set high = 0.8
let step = 0
while step < 21
  let middle = ($low + $high)/2
  set middle_volts = "$&middle"
  alter vprobe dc = $middle_volts
  op
  if v(probe_out) > v(half)
    set high = $middle_volts
  else
    set low = $middle_volts
  end
  let step = step + 1
end
let trip = ($low + $high)/2
set comparator_trip_v = "$&trip"

* comparator unity-gain frequency at its trip point
alter vprobe dc = $comparator_trip_v
ac dec 20 1k 100g
meas ac unity_hz when vdb(probe_out)=0
set limit = "$&unity_hz"
let limit_mhz = unity_hz/1e6
set integration_limit_mhz = "$&limit_mhz"

* residual gain from a 100 kHz input current
ac lin 1 100k 100k
let gain = 1e15/(2*pi*100e3*mag(v(out)))
set gain_fc_per_v = "$&gain"

* output noise, with one summary for the contributions
noise v(out) itest dec 50 100 $limit 1
let feedback_resistor = onoise_total_rfeedback
let devices = onoise_total^2 - feedback_resistor^2
set contributions_ok = 0
if feedback_resistor > 0 & devices > 0
  set contributions_ok = 1
end
set feedback_resistor_v = "$&feedback_resistor"
setplot previous

* two-sample weighting, integrated exactly over each interval
let frequency_points = frequency
let psd = onoise_spectrum^2
let separation = 5e-6
let points = length(frequency_points)
let weighted = 0
let k = 1
while k < points
  let f1 = frequency_points[k-1]
  let f2 = frequency_points[k]
  let weight = 2*(f2 - f1) - (sin(2*pi*f2*separation) - sin(2*pi*f1*separation))/(pi*separation)
  let weighted = weighted + 0.5*(psd[k-1] + psd[k])*weight
  let k = k + 1
end
let charge = $gain_fc_per_v*sqrt(weighted)

echo "comparator_trip_v = $comparator_trip_v"
echo "integration_limit_mhz = $integration_limit_mhz"
echo "gain_fc_per_v = $gain_fc_per_v"
if $contributions_ok = 1 & weighted > 0
  echo "charge_noise_fc = $&charge"
else
  echo "noise check failed: 1 GOhm gives $feedback_resistor_v V, or the devices give no noise"
end
.endc
.end
