* csa_tb: CSA output step, settling and linear range

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground vssa 0 0
vreference reference_source 0 0.5
rreference reference_source vref 1k
creference vref 0 1n
vthreshold threshold_source 0 0.6
rthreshold threshold_source vth 1k

* bias output, 2 uA sink
ibias_csa ibias vssa 2u
rbias_csa ibias vssa 100meg

* reset at the start and again before the top-range ramp
vreset reset_source 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 1700n 0 1700.5n {vdd} 1750n {vdd} 1750.5n 0)
rreset reset_source rst 1k

* sensor: two 20 fC pulses out of the input (0.2 uA for 100 ns, output up), then a 0.2 uA ramp to the top
isensor in sensor_return pwl(0 0 200n 0 201n 0.2u 300n 0.2u 301n 0 1000n 0 1001n 0.2u 1100n 0.2u 1101n 0 1850n 0 1851n 0.2u 2550n 0.2u 2551n 0)
rsensor in sensor_return 100meg
vsensor_return sensor_return 0 0.5
csensor in 0 450f

* package stand-in: 20 fC into the input in 5 ns (output down 200 mV), then a 0.1 uA ramp from 0.7 V to the bottom
ipackage sensor_return in pwl(0 0 600n 0 600.5n 4u 605n 4u 605.5n 0 1200n 0 1201n 0.1u 1600n 0.1u 1601n 0)
rpackage in sensor_return 100meg

xcsa in out vref rst ibias vdda vssa csa

* output load: wire, comparator on its own supply, one gate on the comparator output
vsupply_cmp supply_cmp 0 {vdd}
ibias_cmp ibias_cmp vssa 2u
rbias_cmp ibias_cmp vssa 100meg
cwire out 0 15f
xcmp out vth cmp_out ibias_cmp supply_cmp vssa comparator
xgate_p gate_out cmp_out supply_cmp supply_cmp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xgate_n gate_out cmp_out vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0

.control
set num_threads=1
save out vsupply#branch
tran 0.1n 2600n 0 0.2n

* idle current and residual gain, each averaged over a quiet window
let idle = (time gt 150n) & (time lt 190n)
let idd = -1e6*mean(i(vsupply)*idle)/mean(idle)
let before = mean(v(out)*idle)/mean(idle)
let plateau = (time gt 560n) & (time lt 590n)
let after = mean(v(out)*plateau)/mean(plateau)
let gain = 20/(after - before)

* settling of the package step to 1% of 200 mV
let settled = (time gt 930n) & (time lt 950n)
let final = mean(v(out)*settled)/mean(settled)
let late = (time gt 600n) & (time lt 950n)
let outside = late & (abs(v(out) - final) gt 2m)
let settle = 1e9*(vecmax(outside*time) - 600n)

* top of the linear range: slope 1% below its value at 0.8 V
let slope = deriv(v(out))
let rising = (time gt 1870n) & (time lt 2550n)
let reference_band = rising & (v(out) gt 0.75) & (v(out) lt 0.85)
let reference_slope = mean(slope*reference_band)/mean(reference_band)
let bent_high = rising & (v(out) gt 0.85) & (slope lt 0.99*reference_slope)
let out_high = vecmin(bent_high*v(out) + (1 - bent_high)*10)

* bottom of the linear range: slope 1% below its value at 0.51 V
let falling = (time gt 1220n) & (time lt 1600n)
let reference_band_low = falling & (v(out) gt 0.48) & (v(out) lt 0.54)
let reference_slope_low = mean(slope*reference_band_low)/mean(reference_band_low)
let bent_low = falling & (v(out) lt 0.48) & (slope gt 0.99*reference_slope_low)
let out_low = vecmax(bent_low*v(out) - (1 - bent_low)*10)

echo "idd_ua = $&idd"
echo "gain_fc_per_v = $&gain"
echo "settle_ns = $&settle"
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
.endc
.end
