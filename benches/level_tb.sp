level_tb: thresholds, delay and supply current of the level detector

* supplies: the detector on its own source, so its current is read alone
vdda_src vdda 0 {vdd}
vlevel_src vdda_level 0 {vdd}
vssa_src vssa 0 0

* bias block, whose reference diode the detector's tail and sink mirror
iref_src vdda iref 5u
xbias iref ib_csa ib_cmp ib_buf vdda vssa bias
rib_csa vdda ib_csa 100k
rib_cmp vdda ib_cmp 100k
rib_buf vdda ib_buf 100k

* threshold line, fed as vth is
vtop_src vtop_in 0 1.025
rtop vtop_in vtop 10k
ctop vtop 0 1p

* CSA output stand-in: 20 kOhm into the 250 fF of the output node, the CSA loop's 5 ns
* slow ramp up through the threshold and back down at 0.02 mV/ns, then two steps up
* (one to 1.3 V, one to the CSA's upper clip) and the fall back after each
vin_src in_source 0 pwl(0 0.95 200n 0.95 7700n 1.10 8000n 1.10 15500n 0.95 15800n 0.95
+ 15801n 1.30 16100n 1.30 16101n 0.95 16400n 0.95 16401n 1.80 16700n 1.80 16701n 0.60 17000n 0.60)
rin in_source out 20k
cin out 0 250f

* one logic pin of the counter and the wire to it
cload above 0 6.7f

xlevel out vtop iref above vdda_level vssa level

.options reltol=1e-4
.control
set num_threads=1
save v(out) v(vtop) v(above) v(vdda_level) i(vlevel_src)
tran 0.1n 17000n 0 2n

meas tran vdd_level find v(vdda_level) at=100n
let half = vdd_level / 2

* supply current below and above the threshold
meas tran i_below avg i(vlevel_src) from=100n to=190n
meas tran i_above avg i(vlevel_src) from=7800n to=7990n
let below_ua = -i_below * 1e6
let above_ua = -i_above * 1e6
let supply_ua = max(below_ua, above_ua)

* thresholds on the slow ramps
meas tran rise_v find v(out) when v(above)=half rise=1
meas tran fall_v find v(out) when v(above)=half fall=1
meas tran line_v find v(vtop) at=7800n

* delay from the crossing of the rising threshold to the output, after each step
meas tran t_step_cross when v(out)=rise_v rise=2
meas tran t_step_out when v(above)=half rise=2
meas tran t_clip_cross when v(out)=rise_v rise=3
meas tran t_clip_out when v(above)=half rise=3
let delay_ns = (t_step_out - t_step_cross) * 1e9
let delay_clip_ns = (t_clip_out - t_clip_cross) * 1e9

* fall delay from the crossing of the falling threshold, after the step to 1.3 V
meas tran t_back_cross when v(out)=fall_v fall=2
meas tran t_back_out when v(above)=half fall=2
let delay_fall_ns = (t_back_out - t_back_cross) * 1e9

echo "supply_ua = $&supply_ua"
echo "below_ua = $&below_ua"
echo "above_ua = $&above_ua"
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "line_v = $&line_v"
echo "delay_ns = $&delay_ns"
echo "delay_clip_ns = $&delay_clip_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
