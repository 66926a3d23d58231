detector and pump bench of the datasheet tests
xpfd vddd 0 ref fb up upb dn dnb wide 0 pd 0 pfd
xcp vdda 0 up upb dn dnb icp ib vmid preset 0 pd vctrl cp
xinv ref 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2
.end
