refbuf_loop: loop gain of the pump reference buffer with the pump as its load

vdd vdd 0 {vdd}
rdd vdd vdda 1
rss vssa 0 1

vref ref 0 1.3
rref ref in 10k

ibias ibias vssa 2u
rbias ibias vssa 100meg

* unity-gain loop broken between out and inn
xamp in feedback out ibias vdda vssa refbuf_amp
vinject feedback out dc 0 ac 1
iinject vssa feedback dc 0 ac 0

* output decoupling as in refbuf
xdecouple out vssa sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* the whole refbuf beside the broken loop, to check that both sit at the same operating point
ibias_reference ibias_reference vssa 2u
rbias_reference ibias_reference vssa 100meg
xreference in vp_reference ibias_reference vdda vssa refbuf

* idle pump, X hangs on vp through the precharge switch
vpump pdrive vssa 0
rpump pdrive pump 1k
xpump pump out pout vdda vssa pump
vcsa vground vssa 0.6
rcsa pout vground 100

.control
set num_threads=1

op
let op_error_mv = abs(v(out) - v(vp_reference))*1000
set opplot = "$curplot"

* voltage injection
ac dec 40 10 10g
let tv = -v(out)/v(feedback)
set vplot = "$curplot"

* current injection
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 10 10g
let ti = i(vinject)/(1 - i(vinject))

* Middlebrook's combination of the two
let tv_run = {$vplot}.tv
let loop = (tv_run*ti - 1)/(tv_run + ti + 2)
let loop_mag = abs(loop)
let loop_phase = cph(loop)*180/pi

* count the unity crossings
let crossings = 0
let k = 1
while k < length(loop_mag)
  if (loop_mag[k-1] - 1)*(loop_mag[k] - 1) < 0
    let crossings = crossings + 1
  end
  let k = k + 1
end

* phase margin at |T| = 1
* measures print to measures.log, so that stdout carries only the figures
meas ac unity when loop_mag=1 fall=1 >> measures.log
meas ac phase_unity find loop_phase at=unity >> measures.log
let phase_margin_deg = 180 + phase_unity
let unity_gain_mhz = unity/1e6
let op_error_mv = {$opplot}.op_error_mv
if op_error_mv > 5
  echo "broken loop sits $&op_error_mv mV away from refbuf, no margin reported"
else
  if crossings = 1
    echo "phase_margin_deg = $&phase_margin_deg"
    echo "unity_gain_mhz = $&unity_gain_mhz"
  else
    echo "loop gain crosses unity $&crossings times, no margin reported"
  end
end
.endc
.end
