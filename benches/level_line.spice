* Threshold line of the level detector, fed from outside the pixel as vth is
vtop_source vtop_s 0 1.025
rvtop vtop_s vtop 10k
cvtop vtop 0 1p
