v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
T {zero resistor, 38 kohm, set for the drawn core's 63 to 88 MHz/V} 340 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=1 L=119.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 400 30 0 0 {name=l2 lab=vzero}
C {lab_pin.sym} 380 0 0 0 {name=l3 lab=vss}
T {c1 14.3 pf, sixteen units} 340 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 240 0 0 {name=C1 model=cap_mim_m3_1 W=20.95 L=20.95 MF=16 spiceprefix=X}
C {lab_pin.sym} 400 210 0 0 {name=l4 lab=vzero}
C {lab_pin.sym} 400 270 0 0 {name=l5 lab=vss}
T {c2 0.17 pf, the core's varactors add 0.7 to 1.05 pf on vctrl} 340 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 480 0 0 {name=C2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 450 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 400 510 0 0 {name=l7 lab=vss}
