* csa_tb: CSA output step, settling, linear range and reset recovery

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground vssa 0 0
vreference reference_source 0 0.6
rreference reference_source vref 1k
creference vref 0 1n
vthreshold threshold_source 0 0.7
rthreshold threshold_source vth 1k

* bias output, 2 uA sink
ibias_csa ibias vssa 2u
rbias_csa ibias vssa 100meg

* reset at the start and again before the top-range ramp
vreset reset_source 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 1900n 0 1900.5n {vdd} 1950n {vdd} 1950.5n 0)
rreset reset_source rst 1k

* sensor: two 20 fC pulses out of the input (0.2 uA for 100 ns, output up), then a 0.2 uA ramp to the top
isensor in sensor_return pwl(0 0 200n 0 201n 0.2u 300n 0.2u 301n 0 1000n 0 1001n 0.2u 1100n 0.2u 1101n 0 2050n 0 2051n 0.2u 2750n 0.2u 2751n 0)
rsensor in sensor_return 100meg
vsensor_return sensor_return 0 0.6
csensor in 0 450f
* test-charge injector, its line idle at 1.4 V through 1 kOhm
vtest test_source 0 1.4
rtest test_source test 1k
xinjector in test sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1

* package stand-in: 20 fC into the input in 5 ns (output down 200 mV), then a 0.1 uA ramp from 0.8 V to the bottom
ipackage sensor_return in pwl(0 0 600n 0 600.5n 4u 605n 4u 605.5n 0 1200n 0 1201n 0.1u 1800n 0.1u 1801n 0)
rpackage in sensor_return 100meg

xcsa in out vref rst ibias vdda vssa csa

* output load: comparator on its own supply, one gate on the comparator output
vsupply_cmp supply_cmp 0 {vdd}
ibias_cmp ibias_cmp vssa 2u
rbias_cmp ibias_cmp vssa 100meg
xcmp out vth cmp_out ibias_cmp supply_cmp vssa comparator
xgate_p gate_out cmp_out supply_cmp supply_cmp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xgate_n gate_out cmp_out vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0

* output load: level detector on the same supply, biased from its own reference diode
iref_level supply_cmp iref 5u
xbias_level iref ib_csa_level ib_cmp_level ib_buf_level supply_cmp vssa bias
rib_csa_level supply_cmp ib_csa_level 100k
rib_cmp_level supply_cmp ib_cmp_level 100k
rib_buf_level supply_cmp ib_buf_level 100k
vtop_src vtop_source 0 1.025
rtop vtop_source vtop 10k
ctop vtop 0 1p
xlevel out vtop iref level_out supply_cmp vssa level
clevel_out level_out 0 6.7f

* reset recovery: two more CSAs on a supply of their own, charged to 0.95 V and reset for 35 ns and 60 ns,
* released together
vsupply_reset supply_reset 0 {vdd}
rsupply_reset supply_reset vdda_reset 1
vreset_short reset_short_source 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 465n 0 465.5n {vdd} 500n {vdd} 500.5n 0)
rreset_short reset_short_source rst_short 1k
vreset_long reset_long_source 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 440n 0 440.5n {vdd} 500n {vdd} 500.5n 0)
rreset_long reset_long_source rst_long 1k
icharge_short in_short sensor_return pwl(0 0 150n 0 151n 0.2u 325n 0.2u 326n 0)
icharge_long in_long sensor_return pwl(0 0 150n 0 151n 0.2u 325n 0.2u 326n 0)
csensor_short in_short 0 450f
xinjector_short in_short test sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
csensor_long in_long 0 450f
xinjector_long in_long test sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
ibias_short ibias_short vssa 2u
ibias_long ibias_long vssa 2u
xcsa_short in_short out_short vref rst_short ibias_short vdda_reset vssa csa
xcsa_long in_long out_long vref rst_long ibias_long vdda_reset vssa csa
cload_short out_short 0 45f
cload_long out_long 0 45f

.control
set num_threads=1
save out out_short out_long vsupply#branch
tran 0.1n 2800n 0 0.2n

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

* the linear range is read from these ramps by benches/csa_range.py
wrdata csa_range.data v(out)

* reset recovery: the baseline 100 ns after release must not depend on the reset width
meas tran charged find v(out_short) at=430n
meas tran base_short find v(out_short) at=600n
meas tran base_long find v(out_long) at=600n
let reset_width_shift_mv = 1000*abs(base_short - base_long)

echo "idd_ua = $&idd"
echo "gain_fc_per_v = $&gain"
echo "settle_ns = $&settle"
echo "reset_from_v = $&charged"
echo "reset_width_shift_mv = $&reset_width_shift_mv"
.endc
.end
