* Tulpix channel: analog level, pump sequencer, clock wire, counter and count latch
.subckt tulpix_channel in out vref vth vtop vp_in iref rst test clk rst_n enable frame_end
+ comp above pump pump_strobe pump_chain count_0 count_1 count_2 count_3 count_4 count_5
+ count_6 count_7 count_8 count_9 count_10 count_11 overflow overrange vdda vssa vddd vssd

xanalog in out vref vth vtop vp_in iref rst test comp above pump vdda vssa vssd tulpix_analog

* pump sequencer, sky130_fd_sc_hd cells
xsequencer clk rst_n enable comp pump pump_strobe pump_chain vddd vssd pump_ctrl

xclock_wire clk vssd tulpix_clock_wire

* counter and count latch, synthesised, in Icarus
* Their input pins load the channel's nets as the kit's cells would, from the tt Liberty
* capacitance of the pins that each input drives in build/synth/frame_counter.v.
xcounter_pins clk rst_n enable above frame_end pump_strobe pump_chain vssd tulpix_counter_pins
* The bench defines the d_cosim model tulpix_frame_counter, because the compiled netlist's
* path belongs to the build. The data bridges are 1 ns slower than the clock bridge, so a
* sequencer output that moves on a clock edge reaches the counter after that edge, even when
* one time step holds both crossings.
aclock_bridge [clk] [clk_digital] tulpix_clock_bridge
adata_bridge [rst_n enable above frame_end pump_strobe pump_chain]
+ [rst_n_digital enable_digital above_digital frame_end_digital pump_strobe_digital
+ pump_chain_digital] tulpix_data_bridge
acounter [clk_digital rst_n_digital enable_digital above_digital frame_end_digital
+ pump_strobe_digital pump_chain_digital]
+ [count_11_digital count_10_digital count_9_digital count_8_digital count_7_digital
+ count_6_digital count_5_digital count_4_digital count_3_digital count_2_digital
+ count_1_digital count_0_digital overflow_digital overrange_digital]
+ tulpix_frame_counter
alatch_bridge [count_11_digital count_10_digital count_9_digital count_8_digital
+ count_7_digital count_6_digital count_5_digital count_4_digital count_3_digital
+ count_2_digital count_1_digital count_0_digital overflow_digital overrange_digital]
+ [count_11 count_10 count_9 count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1
+ count_0 overflow overrange] tulpix_latch_bridge

* An unknown latch bit comes out at half the supply, so that the bench refuses it.
.model tulpix_clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model tulpix_data_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n
.model tulpix_latch_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.ends tulpix_channel

.subckt tulpix_counter_pins clk rst_n enable above frame_end pump_strobe pump_chain vssd
* two clock gates
cclk clk vssd 8.3f
* asynchronous resets of 32 flops
crst_n rst_n vssd 115.1f
cenable enable vssd 7.5f
cabove above vssd 1.7f
cframe_end frame_end vssd 6.6f
cpump_strobe pump_strobe vssd 12.4f
cpump_chain pump_chain vssd 6.9f
.ends tulpix_counter_pins
