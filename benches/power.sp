Tulpix power bench
.include $ROOT/spice/tulpix_channel.spice
.include $ROOT/spice/tulpix_wires.spice
.include $ROOT/benches/channel_supplies.spice

xchannel in out vref vth vp_in iref rst clk rst_n enable comp pump pump_strobe
+ vdda vssa vddd vssd tulpix_channel

* tracks: a short reset, then pumping enabled with no photons
vrst_source rst_s 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
rrst rst_s rst 1k
vrst_n_source rst_n_s 0 pwl(0 0 20n 0 20.5n {vdd})
rrst_n rst_n_s rst_n 1k
venable_source enable_s 0 pwl(0 0 100n 0 100.5n {vdd})
renable enable_s enable 1k

.control
set num_threads=1
save i(vdda_source) i(vddd_source) v(out) v(pump_strobe)
tran 0.1n 3u 0 0.5n
meas tran analog_current avg i(vdda_source) from=1u to=3u
meas tran logic_current avg i(vddd_source) from=1u to=3u
meas tran strobes_seen max v(pump_strobe) from=1u to=3u
let power = -(analog_current + logic_current) * 1e6 * vdd
let analog = -analog_current * 1e6 * vdd
let logic = -logic_current * 1e6 * vdd
echo "power_uw = $&power"
echo "analog_power_uw = $&analog"
echo "logic_power_uw = $&logic"
echo "strobe_peak_v = $&strobes_seen"
.endc
.end
