bank bench of the datasheet tests
xvco vdda 0 tankp tankn vctrl b0 b1 b2 b3 b4 a0 a1 a2 a3 ib pd 0 vco_core
xcoil tankp tankn 0 coil
xload divs tankp divs 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2
.end
