comparator_tb: delay, trip point and supply current of the comparator

* supplies
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 10
cdda vdda 0 10p
vssa_src vssa 0 0

* bias block output sinking 2 uA
ibias_src ibias vssa 2u
rbias ibias vssa 100meg

* threshold vth with its decoupling
vth_src vth_in 0 0.7
rth vth_in inn 10k
cth inn 0 1p

* CSA output stand-in, 2 mV/ns up through the threshold and back down
vin_src inp_in 0 pwl(0 0.6 100n 0.6 200n 0.8 300n 0.8 400n 0.6 500n 0.6)
rin inp_in inp 1k

* sky130_fd_sc_hd gate input and wire
cload out 0 15f

xcomparator inp inn out ibias vdda vssa comparator

.control
set num_threads=1
tran 20p 500n

meas tran vdd_level find v(vdda) at=50n
let half = vdd_level / 2

* rising ramp
meas tran t_cross_rise when v(inp)=v(inn) rise=1
meas tran t_out_rise when v(out)=half rise=1
meas tran vinp_rise find v(inp) when v(out)=half rise=1
let delay_ns = (t_out_rise - t_cross_rise) * 1e9

* falling ramp
meas tran t_cross_fall when v(inp)=v(inn) fall=1
meas tran t_out_fall when v(out)=half fall=1
meas tran vinp_fall find v(inp) when v(out)=half fall=1
let delay_fall_ns = (t_out_fall - t_cross_fall) * 1e9

* static trip point, the mean of both ramps
meas tran vinn_level find v(inn) at=150n
let trip_offset_mv = ((vinp_rise + vinp_fall) / 2 - vinn_level) * 1e3

* supply current with inp below the threshold, bias current included
meas tran i_idle avg i(vdda_src) from=50n to=100n
let idd_ua = -i_idle * 1e6

echo "delay_ns = $&delay_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "trip_offset_mv = $&trip_offset_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
