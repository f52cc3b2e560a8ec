pump_tb: package, its change with the CSA input, dummy residue, non-overlap gaps and leakage of the pump

* supplies
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 10
cdda vdda 0 10p
vssa_src vssa 0 0

* pump reference, as the buffer output with its decoupling
vp_src vp_in 0 1.3
rvp vp_in vp 1k
cvp vp 0 1p

* CSA input held as a virtual ground, its current is the package
vout out 0 0.6

* pump strobe from the sequencer flop, five pumps 50 ns apart
vpump_src pump_in 0 pulse(0 {vdd} 20n 150p 150p 30n 50n 5)
rpump pump_in pump 1k

xpump pump vp out vdda vssa pump

.option reltol=1e-4 gmin=1e-15

.control
set num_threads=1
tran 10p 420n

* charge into out, pumps 2 to 5
meas tran q_pumps integ i(vout) from=68n to=268n
let package_fc = q_pumps / 4 * 1e15

* dummy residue at each falling edge
meas tran q_fall2 integ i(vout) from=99.5n to=110n
meas tran q_fall3 integ i(vout) from=149.5n to=160n
meas tran q_fall4 integ i(vout) from=199.5n to=210n
meas tran q_fall5 integ i(vout) from=249.5n to=260n
let residue_fc = (q_fall2 + q_fall3 + q_fall4 + q_fall5) / 4 * 1e15

* non-overlap gaps at half supply, second pump
meas tran vdd_level find v(vdda) at=10n
let half = vdd_level / 2
meas tran t_pre_off when v(xpump.pre_b)=half rise=2
meas tran t_dump_on when v(xpump.dump)=half rise=2
meas tran t_dump_off when v(xpump.dump)=half fall=2
meas tran t_pre_on when v(xpump.pre_b)=half fall=2
let gap_rise_ns = (t_dump_on - t_pre_off) * 1e9
let gap_fall_ns = (t_pre_on - t_dump_off) * 1e9

* idle current into out, dump switch off
meas tran i_idle avg i(vout) from=370n to=420n
let leak_pa = abs(i_idle) * 1e12

echo "package_fc = $&package_fc"
echo "residue_fc = $&residue_fc"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "leak_pa = $&leak_pa"

* package with the CSA input pulled down to 0.3 V, as in saturation
set package_rest = "$&package_fc"
alter vout dc = 0.3
tran 10p 420n
meas tran q_low integ i(vout) from=68n to=268n
let package_low_fc = q_low / 4 * 1e15
let package_rise_pct = 100 * (package_low_fc / $package_rest - 1)

echo "package_low_input_fc = $&package_low_fc"
echo "package_rise_pct = $&package_rise_pct"
.endc
.end
