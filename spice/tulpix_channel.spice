* Tulpix channel: analog leaves, pump sequencer and wire loads
.subckt tulpix_channel in out vref vth vp_in iref rst clk rst_n enable comp pump pump_strobe
+ vdda vssa vddd vssd

* analog leaves
xcsa in out vref rst ib_csa vdda vssa csa
xcomparator out vth comp ib_cmp vdda vssa comparator
xpump pump vp in vdda vssa pump
xrefbuf vp_in vp ib_buf vdda vssa refbuf
xbias iref ib_csa ib_cmp ib_buf vdda vssa bias

* pump sequencer, sky130_fd_sc_hd cells
xsequencer clk rst_n enable comp pump pump_strobe vddd vssd pump_ctrl

* estimated wiring of the blocks not drawn yet
xwires vp ib_csa ib_cmp ib_buf clk vssa vssd tulpix_wires
.ends tulpix_channel
