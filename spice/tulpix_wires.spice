* Estimated wire loads of the Tulpix channel
* Each capacitor is dropped when the block that owns its net is drawn and extracted.
.subckt tulpix_wires in out vref vth comp pump vp ib_csa ib_cmp ib_buf vssa vssd

* csa
cin in vssa 10f
cout out vssa 15f
cvref vref vssa 20f

* comparator
cvth vth vssa 20f
ccomp comp vssd 10f

* pump
cpump pump vssd 10f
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
