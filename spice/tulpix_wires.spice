* Estimated wire load of the channel clock, which no drawn block owns

* sequencer
.subckt tulpix_clock_wire clk vssd
cclk clk vssd 15f
.ends tulpix_clock_wire
