* Estimated wire loads of the Tulpix channel
* Each capacitor is dropped when the block that owns its net is drawn and extracted.
.subckt tulpix_wires vp ib_csa ib_cmp ib_buf vssa

* reference buffer output
cvp vp vssa 20f

* bias lines
cib_csa ib_csa vssa 10f
cib_cmp ib_cmp vssa 10f
cib_buf ib_buf vssa 10f
.ends tulpix_wires

* sequencer
.subckt tulpix_clock_wire clk vssd
cclk clk vssd 15f
.ends tulpix_clock_wire
