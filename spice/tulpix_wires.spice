* Estimated wire loads of the Tulpix channel that no drawn block owns

* sequencer
.subckt tulpix_clock_wire clk vssd
cclk clk vssd 15f
.ends tulpix_clock_wire
