v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -580 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -520 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -500 0 0 {name=p5 lab=out}
C {ipin.sym} -600 -480 0 0 {name=p6 lab=pd}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=Rla W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=an}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=Rlb W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 0 {name=l4 lab=vdda}
C {lab_pin.sym} 200 -370 0 0 {name=l5 lab=ap}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=vss}
T {1.7 kohm loads, 0.8 V swing} -100 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mina L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=an}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Minb L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l11 lab=ap}
C {lab_pin.sym} 180 -200 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 220 -170 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l14 lab=vss}
T {input pair} -100 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mtail L=0.5 W=13 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l16 lab=nref}
C {lab_pin.sym} 220 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=vss}
T {13x of the reference, 0.65 mA} 100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=Mrefhead L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} -420 -400 0 0 {name=l20 lab=pd}
C {lab_pin.sym} -380 -370 0 0 {name=l21 lab=rtop}
C {lab_pin.sym} -380 -400 0 0 {name=l22 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} -400 -200 0 0 {name=Rref W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -230 0 0 {name=l23 lab=rtop}
C {lab_pin.sym} -400 -170 0 0 {name=l24 lab=nref}
C {lab_pin.sym} -420 -200 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=Mref L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l26 lab=nref}
C {lab_pin.sym} -420 0 0 0 {name=l27 lab=nref}
C {lab_pin.sym} -380 30 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -380 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=Mrefclamp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l30 lab=nref}
C {lab_pin.sym} -220 200 0 0 {name=l31 lab=pd}
C {lab_pin.sym} -180 230 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -180 200 0 0 {name=l33 lab=vss}
T {50 uA reference, so the output level holds from balance to full switching} -500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=Cp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l34 lab=ap}
C {lab_pin.sym} 600 -170 0 0 {name=l35 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=Cn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l36 lab=an}
C {lab_pin.sym} 800 -170 0 0 {name=l37 lab=gn}
T {ac coupling} 500 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=Rbp W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l38 lab=tripp}
C {lab_pin.sym} 600 230 0 0 {name=l39 lab=gp}
C {lab_pin.sym} 580 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=Rbn W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l41 lab=tripn}
C {lab_pin.sym} 800 230 0 0 {name=l42 lab=gn}
C {lab_pin.sym} 780 200 0 0 {name=l43 lab=vss}
T {bias each input at its own replica trip point} 500 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Mrphead L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l44 lab=vdda}
C {lab_pin.sym} 1180 -400 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 1220 -370 0 0 {name=l46 lab=rps}
C {lab_pin.sym} 1220 -400 0 0 {name=l47 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Mrpp L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l48 lab=rps}
C {lab_pin.sym} 1180 -200 0 0 {name=l49 lab=tripp}
C {lab_pin.sym} 1220 -170 0 0 {name=l50 lab=tripp}
C {lab_pin.sym} 1220 -200 0 0 {name=l51 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mrpn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l52 lab=tripp}
C {lab_pin.sym} 1180 0 0 0 {name=l53 lab=tripp}
C {lab_pin.sym} 1220 30 0 0 {name=l54 lab=rpf}
C {lab_pin.sym} 1220 0 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mrpfoot L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l56 lab=rpf}
C {lab_pin.sym} 1180 200 0 0 {name=l57 lab=pdb}
C {lab_pin.sym} 1220 230 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=Crp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l60 lab=tripp}
C {lab_pin.sym} 1400 230 0 0 {name=l61 lab=vss}
T {trip decoupling} 1350 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=Mrnhead L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 1780 -400 0 0 {name=l63 lab=pd}
C {lab_pin.sym} 1820 -370 0 0 {name=l64 lab=rns}
C {lab_pin.sym} 1820 -400 0 0 {name=l65 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=Mrnp L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l66 lab=rns}
C {lab_pin.sym} 1780 -200 0 0 {name=l67 lab=tripn}
C {lab_pin.sym} 1820 -170 0 0 {name=l68 lab=tripn}
C {lab_pin.sym} 1820 -200 0 0 {name=l69 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mrnn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l70 lab=tripn}
C {lab_pin.sym} 1780 0 0 0 {name=l71 lab=tripn}
C {lab_pin.sym} 1820 30 0 0 {name=l72 lab=rnf}
C {lab_pin.sym} 1820 0 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mrnfoot L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l74 lab=rnf}
C {lab_pin.sym} 1780 200 0 0 {name=l75 lab=pdb}
C {lab_pin.sym} 1820 230 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=Crn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l78 lab=tripn}
C {lab_pin.sym} 2000 230 0 0 {name=l79 lab=vss}
T {trip decoupling} 1950 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=Mclampp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l80 lab=tripp}
C {lab_pin.sym} 1380 400 0 0 {name=l81 lab=pd}
C {lab_pin.sym} 1420 430 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=Mclampn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l84 lab=vdda}
C {lab_pin.sym} 1980 400 0 0 {name=l85 lab=pdb}
C {lab_pin.sym} 2020 430 0 0 {name=l86 lab=tripn}
C {lab_pin.sym} 2020 400 0 0 {name=l87 lab=vdda}
T {replicas of the first inverters at two thirds width, one a side} 1100 -480 0 0 0.2 0.2 {}
T {power-down drives the two sides apart, so the cross pair never fights} 1100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mp1p L=0.15 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l88 lab=vdda}
C {lab_pin.sym} -20 500 0 0 {name=l89 lab=gp}
C {lab_pin.sym} 20 530 0 0 {name=l90 lab=p1}
C {lab_pin.sym} 20 500 0 0 {name=l91 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Mp1n L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l92 lab=p1}
C {lab_pin.sym} -20 700 0 0 {name=l93 lab=gp}
C {lab_pin.sym} 20 730 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=Mp2p L=0.15 W=3.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l96 lab=vdda}
C {lab_pin.sym} 380 500 0 0 {name=l97 lab=p1}
C {lab_pin.sym} 420 530 0 0 {name=l98 lab=p2}
C {lab_pin.sym} 420 500 0 0 {name=l99 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=Mp2n L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l100 lab=p2}
C {lab_pin.sym} 380 700 0 0 {name=l101 lab=p1}
C {lab_pin.sym} 420 730 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=Moutp L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l104 lab=vdda}
C {lab_pin.sym} 780 500 0 0 {name=l105 lab=p2}
C {lab_pin.sym} 820 530 0 0 {name=l106 lab=out}
C {lab_pin.sym} 820 500 0 0 {name=l107 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=Moutn L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l108 lab=out}
C {lab_pin.sym} 780 700 0 0 {name=l109 lab=p2}
C {lab_pin.sym} 820 730 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Mn1p L=0.15 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l112 lab=vdda}
C {lab_pin.sym} -20 900 0 0 {name=l113 lab=gn}
C {lab_pin.sym} 20 930 0 0 {name=l114 lab=n1}
C {lab_pin.sym} 20 900 0 0 {name=l115 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mn1n L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l116 lab=n1}
C {lab_pin.sym} -20 1100 0 0 {name=l117 lab=gn}
C {lab_pin.sym} 20 1130 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mn2p L=0.15 W=3.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l120 lab=vdda}
C {lab_pin.sym} 380 900 0 0 {name=l121 lab=n1}
C {lab_pin.sym} 420 930 0 0 {name=l122 lab=n2}
C {lab_pin.sym} 420 900 0 0 {name=l123 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=Mn2n L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l124 lab=n2}
C {lab_pin.sym} 380 1100 0 0 {name=l125 lab=n1}
C {lab_pin.sym} 420 1130 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=Mn3p L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l128 lab=vdda}
C {lab_pin.sym} 780 900 0 0 {name=l129 lab=n2}
C {lab_pin.sym} 820 930 0 0 {name=l130 lab=n3}
C {lab_pin.sym} 820 900 0 0 {name=l131 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=Mn3n L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l132 lab=n3}
C {lab_pin.sym} 780 1100 0 0 {name=l133 lab=n2}
C {lab_pin.sym} 820 1130 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 820 1100 0 0 {name=l135 lab=vss}
T {first inverters match their replicas, later stages taper up to the load} -100 420 0 0 0.2 0.2 {}
T {n3 is a dummy so both chains see equal loads, the trim loop in outbuf sets the duty cycle} 700 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1100 0 0 {name=Cdummy model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l136 lab=n3}
C {lab_pin.sym} 1000 1130 0 0 {name=l137 lab=vss}
T {matches the load on out} 900 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=Mxpp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l138 lab=vdda}
C {lab_pin.sym} 1380 600 0 0 {name=l139 lab=p1}
C {lab_pin.sym} 1420 630 0 0 {name=l140 lab=n1}
C {lab_pin.sym} 1420 600 0 0 {name=l141 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=Mxpn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l142 lab=n1}
C {lab_pin.sym} 1380 800 0 0 {name=l143 lab=p1}
C {lab_pin.sym} 1420 830 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=Mxnp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l146 lab=vdda}
C {lab_pin.sym} 1780 600 0 0 {name=l147 lab=n1}
C {lab_pin.sym} 1820 630 0 0 {name=l148 lab=p1}
C {lab_pin.sym} 1820 600 0 0 {name=l149 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=Mxnn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l150 lab=p1}
C {lab_pin.sym} 1780 800 0 0 {name=l151 lab=n1}
C {lab_pin.sym} 1820 830 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l153 lab=vss}
T {minimum cross pair, a stronger one latches at ss_hot} 1300 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=Mpdbp L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 0 {name=l154 lab=vdda}
C {lab_pin.sym} 2580 500 0 0 {name=l155 lab=pd}
C {lab_pin.sym} 2620 530 0 0 {name=l156 lab=pdb}
C {lab_pin.sym} 2620 500 0 0 {name=l157 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=Mpdbn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 670 0 0 {name=l158 lab=pdb}
C {lab_pin.sym} 2580 700 0 0 {name=l159 lab=pd}
C {lab_pin.sym} 2620 730 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 2620 700 0 0 {name=l161 lab=vss}
C {capa.sym} 3000 -200 0 0 {name=cw_ap m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 -230 0 0 {name=l162 lab=ap}
C {lab_pin.sym} 3000 -170 0 0 {name=l163 lab=vss}
C {capa.sym} 3200 -200 0 0 {name=cw_an m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 -230 0 0 {name=l164 lab=an}
C {lab_pin.sym} 3200 -170 0 0 {name=l165 lab=vss}
C {capa.sym} 3400 -200 0 0 {name=cw_gp m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3400 -230 0 0 {name=l166 lab=gp}
C {lab_pin.sym} 3400 -170 0 0 {name=l167 lab=vss}
C {capa.sym} 3600 -200 0 0 {name=cw_gn m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 -230 0 0 {name=l168 lab=gn}
C {lab_pin.sym} 3600 -170 0 0 {name=l169 lab=vss}
C {capa.sym} 3800 -200 0 0 {name=cw_p1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 -230 0 0 {name=l170 lab=p1}
C {lab_pin.sym} 3800 -170 0 0 {name=l171 lab=vss}
C {capa.sym} 4000 -200 0 0 {name=cw_n1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4000 -230 0 0 {name=l172 lab=n1}
C {lab_pin.sym} 4000 -170 0 0 {name=l173 lab=vss}
C {capa.sym} 4200 -200 0 0 {name=cw_p2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4200 -230 0 0 {name=l174 lab=p2}
C {lab_pin.sym} 4200 -170 0 0 {name=l175 lab=vss}
C {capa.sym} 4400 -200 0 0 {name=cw_n2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4400 -230 0 0 {name=l176 lab=n2}
C {lab_pin.sym} 4400 -170 0 0 {name=l177 lab=vss}
C {capa.sym} 4600 -200 0 0 {name=cw_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4600 -230 0 0 {name=l178 lab=out}
C {lab_pin.sym} 4600 -170 0 0 {name=l179 lab=vss}
