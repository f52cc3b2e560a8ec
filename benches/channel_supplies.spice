* Bench supplies and references of the Tulpix channel and its analog level

* supplies, each through its own source impedance
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
cdda vdda 0 100p
vssa_source vssa 0 0
vddd_source vddd_s 0 {vdd}
rddd vddd_s vddd 0.5
cddd vddd 0 100p
vssd_source vssd 0 0

* references through real source impedances
vref_source vref_s 0 0.6
rvref vref_s vref 10k
cvref vref 0 1p
vth_source vth_s 0 0.7
rvth vth_s vth 10k
cvth vth 0 1p
vp_source vp_s 0 1.3
rvp vp_s vp_in 10k
cvp vp_in 0 1p

* bias reference current from the analog supply
iref_source vdda iref 5u
rref_source vdda iref 100meg
cref iref 0 1p

* sensor: 200 fF detector, 250 fF bump, pad and routing; its currents come with the pulses
csensor in 0 200f
cbump in 0 250f
