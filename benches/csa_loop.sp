* csa_loop: CSA loop gain by double injection at the OTA output, integrating and in reset

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground vssa 0 0
vreference reference_source 0 0.6
rreference reference_source vref 1k
creference vref 0 1n
vthreshold threshold_source 0 0.7
rthreshold threshold_source vth 1k
vpump_ref pump_ref_source 0 1.3
rpump_ref pump_ref_source vp 1k
vpump pump_source 0 0
rpump pump_source pump 1k
vreset reset_source 0 0
rreset reset_source rst 1k

* bias outputs, 2 uA sinks
ibias_csa ibias vssa 2u
rbias_csa ibias vssa 100meg
ibias_cmp ibias_cmp vssa 2u
rbias_cmp ibias_cmp vssa 100meg

* OTA with the loop broken at its output
xota vref in ota_out ibias vdda vssa csa_ota
vinject feedback ota_out dc 0 ac 1
iinject 0 feedback dc 0 ac 0

* csa feedback network with its kit devices
xcf in feedback sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xcl feedback vssa sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
xreset feedback rst in vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xdummy in rst_b in vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xreset_load feedback rst reset_load vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xreset_cap vssa reset_load vssa vssa sky130_fd_pr__pfet_01v8 L=2.25 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0
xinv_p rst_b rst vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xinv_n rst_b rst vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* DC path for the operating point only, with its pole near 160 Hz
rdc in feedback 10g

* sensor and bump capacitance, pump idle on the input
csensor in 0 450f
* test-charge injector, its line idle at 1.4 V through 1 kOhm
vtest test_source 0 1.4
rtest test_source test 1k
xinjector in test sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xpump pump vp in vdda vssa pump

* output load: wire, comparator, one gate on the comparator output
cwire feedback 0 15f
xcmp feedback vth cmp_out ibias_cmp vdda vssa comparator
xgate_p gate_out cmp_out vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xgate_n gate_out cmp_out vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0

* output load: level detector, biased from its own reference diode
iref_level vdda iref 5u
xbias_level iref ib_csa_level ib_cmp_level ib_buf_level vdda vssa bias
rib_csa_level vdda ib_csa_level 100k
rib_cmp_level vdda ib_cmp_level 100k
rib_buf_level vdda ib_buf_level 100k
vtop_src vtop_source 0 1.025
rtop vtop_source vtop 10k
ctop vtop 0 1p
xlevel feedback vtop iref level_out vdda vssa level
clevel_out level_out 0 6.7f

* the csa cell itself with the same loads, to check the rebuilt network
xcsa in_cell cell_out vref rst ibias_cell vdda vssa csa
ibias_cell ibias_cell vssa 2u
rbias_cell ibias_cell vssa 100meg
ibias_cmp_cell ibias_cmp_cell vssa 2u
rbias_cmp_cell ibias_cmp_cell vssa 100meg
rdc_cell in_cell cell_out 10g
csensor_cell in_cell 0 450f
xinjector_cell in_cell test sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xpump_cell pump vp in_cell vdda vssa pump
cwire_cell cell_out 0 15f
xcmp_cell cell_out vth cmp_out_cell ibias_cmp_cell vdda vssa comparator
xgate_p_cell gate_out_cell cmp_out_cell vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xgate_n_cell gate_out_cell cmp_out_cell vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
xlevel_cell cell_out vtop iref level_out_cell vdda vssa level
clevel_out_cell level_out_cell 0 6.7f
itest_cell 0 in_cell dc 0 ac 0
itest 0 in dc 0 ac 0

.control
set num_threads=1
save feedback ota_out cell_out vinject#branch supply

* the reset case drives rst from the supply
op
let supply_level = v(supply)
set supply_volts = "$&supply_level"

foreach mode 0 1
  if $mode = 1
    alter vreset dc = $supply_volts
    set prefix = "reset_"
    set start = 10
  else
    set prefix = ""
    set start = 1k
  end
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  alter @itest[acmag] = 0
  alter @itest_cell[acmag] = 0

  * voltage injection
  ac dec 40 $start 10g
  let t_voltage = -v(ota_out)/v(feedback)
  set voltage_plot = $curplot

  * current injection
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 $start 10g
  let i_return = i(vinject)
  let t_current = i_return/(1 - i_return)

  * Middlebrook's combination
  let t_voltage_2 = {$voltage_plot}.t_voltage
  let loop = (t_voltage_2*t_current - 1)/(t_voltage_2 + t_current + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)

  * one crossing of unity gain
  let above = loop_db gt 0
  let points = length(above)
  let crossings = 0
  let k = 1
  while k < points
    if above[k] ne above[k-1]
      let crossings = crossings + 1
    end
    let k = k + 1
  end

  meas ac crossover_hz when loop_db=0
  meas ac crossover_phase_deg find loop_phase when loop_db=0
  let low_phase = loop_phase[0]
  let margin = 180 + crossover_phase_deg
  let crossover_mhz = crossover_hz/1e6
  let loop_gain_low_db = loop_db[0]
  set loop_plot = $curplot

  * closed loop against the csa cell at 100 kHz
  alter @iinject[acmag] = 0
  alter @itest[acmag] = 1
  alter @itest_cell[acmag] = 1
  ac lin 1 100k 100k
  let rebuild_error = 100*(mag(v(feedback))/mag(v(cell_out)) - 1)
  set rebuild_error_pct = "$&rebuild_error"
  setplot $loop_plot

  echo "{$prefix}loop_gain_{$start}hz_db = $&loop_gain_low_db"
  echo "{$prefix}crossover_mhz = $&crossover_mhz"
  echo "{$prefix}rebuild_error_pct = $rebuild_error_pct"
  echo "{$prefix}unity_crossings = $&crossings"
  if crossings = 1 & abs(low_phase) < 45
    echo "{$prefix}phase_margin_deg = $&margin"
  else
    echo "{$prefix}loop gain check failed: crossings $&crossings, phase at $start Hz $&low_phase"
  end
end
.endc
.end
