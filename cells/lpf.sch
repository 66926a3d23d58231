v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 -380 0 0 {name=p3 lab=vco_in}
C {ipin.sym} -200 -360 0 0 {name=p4 lab=frac}
C {iopin.sym} -200 -340 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=vss}
T {zero resistor, 38 kohm, set for the drawn core's 63 to 88 MHz/V} 340 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=1 L=119.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 400 30 0 0 {name=l2 lab=vzero}
C {lab_pin.sym} 380 0 0 0 {name=l3 lab=vss}
T {c1 14.3 pf, sixteen units} 340 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 240 0 0 {name=C1 model=cap_mim_m3_1 W=20.95 L=20.95 MF=16 spiceprefix=X}
C {lab_pin.sym} 400 210 0 0 {name=l4 lab=vzero}
C {lab_pin.sym} 400 270 0 0 {name=l5 lab=vss}
T {c2 0.17 pf with the switches' own capacitance, the core's varactors add 0.7 to 1.05 pf} 340 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 480 0 0 {name=C2 model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 450 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 400 510 0 0 {name=l7 lab=vss}
T {fractional c1, 25.9 pf more, switched at its bottom plate} 340 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 720 0 0 {name=C1F model=cap_mim_m3_1 W=20.95 L=20.95 MF=29 spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=lC1Ft lab=vzero}
C {lab_pin.sym} 400 750 0 0 {name=lC1Fb lab=c1f}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=MS1 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=lMS1d lab=c1f}
C {lab_pin.sym} 660 750 0 0 {name=lMS1s lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=lMS1g lab=frac}
C {lab_pin.sym} 660 720 0 0 {name=lMS1b lab=vss}
T {fractional c2, 0.58 pf more, 0.67 pf on vctrl in all} 340 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 960 0 0 {name=C2F model=cap_mim_m3_1 W=16.35 L=16.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=lC2Ft lab=vctrl}
C {lab_pin.sym} 400 990 0 0 {name=lC2Fb lab=c2f}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=lMS2d lab=c2f}
C {lab_pin.sym} 660 990 0 0 {name=lMS2s lab=vss}
C {lab_pin.sym} 620 960 0 0 {name=lMS2g lab=frac}
C {lab_pin.sym} 660 960 0 0 {name=lMS2b lab=vss}
T {third pole, 10 kohm to 0.3 pf and the core's varactors on vco_in, 13 mhz at 1.2 pf} 340 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R3 W=1 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=lR3a lab=vctrl}
C {lab_pin.sym} 400 1230 0 0 {name=lR3b lab=vco_in}
C {lab_pin.sym} 380 1200 0 0 {name=lR3c lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1200 0 0 {name=C3 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=lC3t lab=vco_in}
C {lab_pin.sym} 640 1230 0 0 {name=lC3b lab=c3b}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=lMS3d lab=c3b}
C {lab_pin.sym} 900 1230 0 0 {name=lMS3s lab=vss}
C {lab_pin.sym} 860 1200 0 0 {name=lMS3g lab=frac}
C {lab_pin.sym} 900 1200 0 0 {name=lMS3b lab=vss}
T {r3 bypass in integer mode, a pass gate for the whole 0.4 to 1.4 v window, about 0.9 kohm} 340 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MBN L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=lMBNd lab=vctrl}
C {lab_pin.sym} 420 1470 0 0 {name=lMBNs lab=vco_in}
C {lab_pin.sym} 380 1440 0 0 {name=lMBNg lab=fracb}
C {lab_pin.sym} 420 1440 0 0 {name=lMBNb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1440 0 0 {name=MBP L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1410 0 0 {name=lMBPd lab=vco_in}
C {lab_pin.sym} 660 1470 0 0 {name=lMBPs lab=vctrl}
C {lab_pin.sym} 620 1440 0 0 {name=lMBPg lab=frac}
C {lab_pin.sym} 660 1440 0 0 {name=lMBPb lab=vdda}
T {frac inverter} 340 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1680 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1650 0 0 {name=lMIPd lab=vdda}
C {lab_pin.sym} 420 1710 0 0 {name=lMIPs lab=fracb}
C {lab_pin.sym} 380 1680 0 0 {name=lMIPg lab=frac}
C {lab_pin.sym} 420 1680 0 0 {name=lMIPb lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 640 1680 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1650 0 0 {name=lMINd lab=fracb}
C {lab_pin.sym} 660 1710 0 0 {name=lMINs lab=vss}
C {lab_pin.sym} 620 1680 0 0 {name=lMINg lab=frac}
C {lab_pin.sym} 660 1680 0 0 {name=lMINb lab=vss}
