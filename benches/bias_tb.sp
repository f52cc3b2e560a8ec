bias_tb: mirror output currents and supply current of the bias block

* supplies
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 10
cdda vdda 0 10p
vssa_src vssa 0 0

* reference current from the bench
iref_src vdda iref 5u
rref vdda iref 100meg

* block inputs stand-in: diode-connected PMOS at each ibias pin
vsense_csa vdda load_csa 0
vsense_cmp vdda load_cmp 0
vsense_buf vdda load_buf 0
xload_csa ib_csa ib_csa load_csa vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xload_cmp ib_cmp ib_cmp load_cmp vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xload_buf ib_buf ib_buf load_buf vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

xbias iref ib_csa ib_cmp ib_buf vdda vssa bias

.control
set num_threads=1
tran 1n 2u

meas tran i_csa avg i(vsense_csa) from=1.5u to=2u
meas tran i_cmp avg i(vsense_cmp) from=1.5u to=2u
meas tran i_buf avg i(vsense_buf) from=1.5u to=2u
meas tran i_supply avg i(vdda_src) from=1.5u to=2u
let ib_csa_ua = i_csa * 1e6
let ib_cmp_ua = i_cmp * 1e6
let ib_buf_ua = i_buf * 1e6
let idd_ua = -i_supply * 1e6

* worst output against two fifths of iref
let ib_error_pct = abs(ib_csa_ua/2 - 1)*100
if abs(ib_cmp_ua/2 - 1)*100 > ib_error_pct
  let ib_error_pct = abs(ib_cmp_ua/2 - 1)*100
end
if abs(ib_buf_ua/2 - 1)*100 > ib_error_pct
  let ib_error_pct = abs(ib_buf_ua/2 - 1)*100
end

echo "ib_csa_ua = $&ib_csa_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "idd_ua = $&idd_ua"
echo "ib_error_pct = $&ib_error_pct"
.endc
.end
