* Tulpix analog level: the five leaves and the test-charge injector
.subckt tulpix_analog in out vref vth vp_in iref rst test comp pump vdda vssa vssd

* analog leaves
xcsa in out vref rst ib_csa vdda vssa csa
xcomparator out vth comp ib_cmp vdda vssa comparator
xpump pump vp in vdda vssa pump
xrefbuf vp_in vp ib_buf vdda vssa refbuf
xbias iref ib_csa ib_cmp ib_buf vdda vssa bias
xinjector test in injector
.ends tulpix_analog
