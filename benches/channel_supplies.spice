* Bench supplies and references of the Tulpix channel and its analog level

* supplies as a matrix grid gives them, with no decoupling but what the pixel draws
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda 5
vssa_source vssa 0 0
vddd_source vddd_s 0 {vdd}
rddd vddd_s vddd 5
* the logic's ground current returns to the bench ground through the grid
rssd vssd vssa 1

* references through real source impedances
vref_source vref_s 0 0.6
rvref vref_s vref 10k
cvref vref 0 1p
vth_source vth_s 0 0.7
rvth vth_s vth 10k
cvth vth 0 1p
vtop_source vtop_s 0 1.025
rvtop vtop_s vtop 10k
cvtop vtop 0 1p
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
