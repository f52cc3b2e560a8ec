* Tulpix analog level: the seven analog leaves, the test-charge injector among them
.subckt tulpix_analog in out vref vth vtop vp_in iref rst test comp above pump vdda vssa vssd

* analog leaves
xcsa in out vref rst ib_csa vdda vssa csa
xcomparator out vth comp ib_cmp vdda vssa comparator
xlevel out vtop iref above vdda vssa level
xpump pump vp in vdda vssa pump
xrefbuf vp_in vp ib_buf vdda vssa refbuf
xbias iref ib_csa ib_cmp ib_buf vdda vssa bias
xinjector test in injector
.ends tulpix_analog
