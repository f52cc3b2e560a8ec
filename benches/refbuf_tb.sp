refbuf_tb: pump reference buffer driving the pump at its fastest rate

* supplies, the pump on its own source so idd is the buffer alone
vdd vdd 0 {vdd}
rdd vdd vdda 1
vddp vddp 0 {vdd}
rddp vddp vddpump 1
rss vssa 0 1

* reference, 1.2 V through 10 kOhm with no pad decoupling (a gate draws no current, so this is the worst case)
vref ref 0 1.3
rref ref in 10k

* bias block output, 2 uA sunk from ibias
ibias ibias vssa 2u
rbias ibias vssa 100meg

xdut in vp ibias vdda vssa refbuf

* pump at the fastest rate, 30 ns high every 50 ns, 20 pumps from 500 ns
vpump pdrive vssa pulse(0 {vdd} 500n 0.5n 0.5n 29.5n 50n 20)
rpump pdrive pump 1k
xpump pump vp pout vddpump vssa pump

* CSA virtual ground
vcsa vground vssa 0.6
rcsa pout vground 100

.control
set num_threads=1
save v(vp) v(in) i(vdd)
tran 0.05n 2500n

* rest values before the first pump
* measures print to measures.log, so that stdout carries only the figures
meas tran vrest avg v(vp) from=400n to=495n >> measures.log
meas tran vin avg v(in) from=400n to=495n >> measures.log
meas tran iavg avg i(vdd) from=400n to=495n >> measures.log
meas tran vmin min v(vp) from=500n to=2500n >> measures.log

* the last precharge starts at 1480 ns and the pump then idles
let err = abs(v(vp) - vrest)
meas tran trecover when err=1m cross=last from=1480n to=2500n >> measures.log

* vp wherever a precharge can end: 20 ns after each start, and any time after the last one
meas tran vlow min v(vp) from=1500n to=2500n >> measures.log
meas tran vhigh max v(vp) from=1500n to=2500n >> measures.log
let worst = vhigh - vrest
if vrest - vlow > worst
  let worst = vrest - vlow
end
let k = 0
while k < 20
  let tend = 549.5e-9 + k*50e-9
  meas tran vend find v(vp) at=$&tend >> measures.log
  let error = abs(vend - vrest)
  if error > worst
    let worst = error
  end
  let k = k + 1
end

let vp_offset_mv = (vrest - vin)*1000
let vp_kick_mv = (vrest - vmin)*1000
let vp_recover_ns = (trecover - 1480e-9)*1e9
let vp_rate_error_mv = worst*1000
let idd_ua = -iavg*1e6
echo "vp_offset_mv = $&vp_offset_mv"
echo "vp_kick_mv = $&vp_kick_mv"
echo "vp_recover_ns = $&vp_recover_ns"
echo "vp_rate_error_mv = $&vp_rate_error_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
