* Estimated wire loads of the Tulpix channel that no drawn block owns
* Each capacitor is dropped when the block that owns its net is drawn and extracted.
.subckt tulpix_wires out vtop above vssa vssd

* level detector beside the comparator: its branch of the CSA output, its share of the
* threshold line and its output to the logic
cout out vssa 2f
cvtop vtop vssa 5f
cabove above vssd 5f
.ends tulpix_wires

* sequencer
.subckt tulpix_clock_wire clk vssd
cclk clk vssd 15f
.ends tulpix_clock_wire
