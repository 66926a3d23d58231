v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=up}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=upb}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=dn}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=dnb}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=icp_ref}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=ib_cpamp}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=vmid}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=preset}
C {ipin.sym} -200 -210 0 0 {name=p13 lab=frac}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=pd}
C {iopin.sym} -200 -180 0 0 {name=p12 lab=vctrl}
T {pd and preset inverters} 340 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPPD L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 420 30 0 0 {name=l2 lab=pdb}
C {lab_pin.sym} 380 0 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNPD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 660 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 660 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MPPS L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 900 30 0 0 {name=l10 lab=presetb}
C {lab_pin.sym} 860 0 0 0 {name=l11 lab=preset}
C {lab_pin.sym} 900 0 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MNPS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l13 lab=presetb}
C {lab_pin.sym} 1140 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l15 lab=preset}
C {lab_pin.sym} 1140 0 0 0 {name=l16 lab=vss}
T {icp_ref diode 4/1 per the bias convention, mirrored into the pmos diode} 340 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MREF L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l17 lab=icp_ref}
C {lab_pin.sym} 420 270 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 380 240 0 0 {name=l19 lab=icp_ref}
C {lab_pin.sym} 420 240 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=MMIR L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 660 270 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l23 lab=icp_ref}
C {lab_pin.sym} 660 240 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 240 0 0 {name=MPDIO L=1 W=115 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 210 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 900 270 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 860 240 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 900 240 0 0 {name=l28 lab=vdda}
T {up sources, main and replica, wide for headroom at 1.4 V} 340 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MUP L=1 W=120 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 420 510 0 0 {name=l30 lab=psrc}
C {lab_pin.sym} 380 480 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 420 480 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 640 480 0 0 {name=MUPR L=1 W=120 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 450 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 660 510 0 0 {name=l34 lab=rp}
C {lab_pin.sym} 620 480 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 660 480 0 0 {name=l36 lab=vdda}
T {down sources 40/1, low overdrive for headroom at 0.4 V} 340 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MDN L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l37 lab=nsrc}
C {lab_pin.sym} 420 750 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 380 720 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 420 720 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=MDNR L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l41 lab=rn}
C {lab_pin.sym} 660 750 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 660 720 0 0 {name=l44 lab=vss}
T {up steering pair 8/0.15 for a small drop, preset series device and its match} 340 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=MSU L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l45 lab=psrc}
C {lab_pin.sym} 420 990 0 0 {name=l46 lab=pu1}
C {lab_pin.sym} 380 960 0 0 {name=l47 lab=upb}
C {lab_pin.sym} 420 960 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 640 960 0 0 {name=MGU L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l49 lab=pu1}
C {lab_pin.sym} 660 990 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 620 960 0 0 {name=l51 lab=preset}
C {lab_pin.sym} 660 960 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 880 960 0 0 {name=MSUD L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 930 0 0 {name=l53 lab=psrc}
C {lab_pin.sym} 900 990 0 0 {name=l54 lab=pu2}
C {lab_pin.sym} 860 960 0 0 {name=l55 lab=up}
C {lab_pin.sym} 900 960 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1120 960 0 0 {name=MGUD L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 930 0 0 {name=l57 lab=pu2}
C {lab_pin.sym} 1140 990 0 0 {name=l58 lab=dummy}
C {lab_pin.sym} 1100 960 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1140 960 0 0 {name=l60 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1360 960 0 0 {name=MPRU L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 930 0 0 {name=l61 lab=psrc}
C {lab_pin.sym} 1380 990 0 0 {name=l62 lab=dummy}
C {lab_pin.sym} 1340 960 0 0 {name=l63 lab=presetb}
C {lab_pin.sym} 1380 960 0 0 {name=l64 lab=vdda}
T {down steering pair 4/0.15, preset series device and its match} 340 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MSD L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l65 lab=nd1}
C {lab_pin.sym} 420 1230 0 0 {name=l66 lab=nsrc}
C {lab_pin.sym} 380 1200 0 0 {name=l67 lab=dn}
C {lab_pin.sym} 420 1200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=MGD L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l69 lab=vctrl}
C {lab_pin.sym} 660 1230 0 0 {name=l70 lab=nd1}
C {lab_pin.sym} 620 1200 0 0 {name=l71 lab=presetb}
C {lab_pin.sym} 660 1200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=MSDD L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l73 lab=nd2}
C {lab_pin.sym} 900 1230 0 0 {name=l74 lab=nsrc}
C {lab_pin.sym} 860 1200 0 0 {name=l75 lab=dnb}
C {lab_pin.sym} 900 1200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=MGDD L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l77 lab=dummy}
C {lab_pin.sym} 1140 1230 0 0 {name=l78 lab=nd2}
C {lab_pin.sym} 1100 1200 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 1140 1200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1200 0 0 {name=MPRD L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1170 0 0 {name=l81 lab=dummy}
C {lab_pin.sym} 1380 1230 0 0 {name=l82 lab=nsrc}
C {lab_pin.sym} 1340 1200 0 0 {name=l83 lab=preset}
C {lab_pin.sym} 1380 1200 0 0 {name=l84 lab=vss}
T {replica switches, always on, sized as the pump's} 340 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=MSUR L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l85 lab=rp}
C {lab_pin.sym} 420 1470 0 0 {name=l86 lab=rp1}
C {lab_pin.sym} 380 1440 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 1440 0 0 {name=l88 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 640 1440 0 0 {name=MGUR L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1410 0 0 {name=l89 lab=rp1}
C {lab_pin.sym} 660 1470 0 0 {name=l90 lab=vrep}
C {lab_pin.sym} 620 1440 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 660 1440 0 0 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 880 1440 0 0 {name=MGDR L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1410 0 0 {name=l93 lab=vrep}
C {lab_pin.sym} 900 1470 0 0 {name=l94 lab=rn1}
C {lab_pin.sym} 860 1440 0 0 {name=l95 lab=vdda}
C {lab_pin.sym} 900 1440 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1440 0 0 {name=MSDR L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1410 0 0 {name=l97 lab=rn1}
C {lab_pin.sym} 1140 1470 0 0 {name=l98 lab=rn}
C {lab_pin.sym} 1100 1440 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 1140 1440 0 0 {name=l100 lab=vss}
T {replica loop compensation, 1 pf miller} 340 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1680 0 0 {name=CC model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1650 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 400 1710 0 0 {name=l102 lab=vrep}
T {replica reference clamp at the up sources' saturation edge, 50/1 for a sharp knee} 340 1810 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 1920 0 0 {name=RCL W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1890 0 0 {name=l103 lab=dummy}
C {lab_pin.sym} 400 1950 0 0 {name=l104 lab=vclamp}
C {lab_pin.sym} 380 1920 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1920 0 0 {name=MCL L=1 W=50 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1890 0 0 {name=l106 lab=vclamp}
C {lab_pin.sym} 660 1950 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 1920 0 0 {name=l108 lab=vbp}
C {lab_pin.sym} 660 1920 0 0 {name=l109 lab=vclamp}
T {amplifier bias, 20 ua diode per the bias convention, 40 ua follower tails, 10 ua replica amplifier tails} 340 2050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2160 0 0 {name=MBA L=1 W=0.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l110 lab=ib_cpamp}
C {lab_pin.sym} 420 2190 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 380 2160 0 0 {name=l112 lab=ib_cpamp}
C {lab_pin.sym} 420 2160 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 2160 0 0 {name=MBP L=1 W=0.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2130 0 0 {name=l114 lab=vpa}
C {lab_pin.sym} 660 2190 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 620 2160 0 0 {name=l116 lab=ib_cpamp}
C {lab_pin.sym} 660 2160 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 2160 0 0 {name=MPA L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2130 0 0 {name=l118 lab=vdda}
C {lab_pin.sym} 900 2190 0 0 {name=l119 lab=vpa}
C {lab_pin.sym} 860 2160 0 0 {name=l120 lab=vpa}
C {lab_pin.sym} 900 2160 0 0 {name=l121 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2160 0 0 {name=MT1N L=1 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2130 0 0 {name=l122 lab=t1n}
C {lab_pin.sym} 1140 2190 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1100 2160 0 0 {name=l124 lab=ib_cpamp}
C {lab_pin.sym} 1140 2160 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2160 0 0 {name=MT1P L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2130 0 0 {name=l126 lab=vdda}
C {lab_pin.sym} 1380 2190 0 0 {name=l127 lab=t1p}
C {lab_pin.sym} 1340 2160 0 0 {name=l128 lab=vpa}
C {lab_pin.sym} 1380 2160 0 0 {name=l129 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2160 0 0 {name=MT2N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l130 lab=t2n}
C {lab_pin.sym} 1620 2190 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1580 2160 0 0 {name=l132 lab=ib_cpamp}
C {lab_pin.sym} 1620 2160 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2160 0 0 {name=MT2P L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2130 0 0 {name=l134 lab=vdda}
C {lab_pin.sym} 1860 2190 0 0 {name=l135 lab=t2p}
C {lab_pin.sym} 1820 2160 0 0 {name=l136 lab=vpa}
C {lab_pin.sym} 1860 2160 0 0 {name=l137 lab=vdda}
T {dummy follower, complementary input for the whole window, 2 um loads for gain} 340 2290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2400 0 0 {name=MA1N1 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l138 lab=a1x}
C {lab_pin.sym} 420 2430 0 0 {name=l139 lab=t1n}
C {lab_pin.sym} 380 2400 0 0 {name=l140 lab=a1p}
C {lab_pin.sym} 420 2400 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 2400 0 0 {name=MA1N2 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2370 0 0 {name=l142 lab=dummy}
C {lab_pin.sym} 660 2430 0 0 {name=l143 lab=t1n}
C {lab_pin.sym} 620 2400 0 0 {name=l144 lab=dummy}
C {lab_pin.sym} 660 2400 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 2400 0 0 {name=MA1L1 L=2 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l146 lab=vdda}
C {lab_pin.sym} 900 2430 0 0 {name=l147 lab=a1x}
C {lab_pin.sym} 860 2400 0 0 {name=l148 lab=a1x}
C {lab_pin.sym} 900 2400 0 0 {name=l149 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 2400 0 0 {name=MA1L2 L=2 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 2370 0 0 {name=l150 lab=vdda}
C {lab_pin.sym} 1140 2430 0 0 {name=l151 lab=dummy}
C {lab_pin.sym} 1100 2400 0 0 {name=l152 lab=a1x}
C {lab_pin.sym} 1140 2400 0 0 {name=l153 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2400 0 0 {name=MA1P1 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 2370 0 0 {name=l154 lab=t1p}
C {lab_pin.sym} 1380 2430 0 0 {name=l155 lab=a1y}
C {lab_pin.sym} 1340 2400 0 0 {name=l156 lab=a1p}
C {lab_pin.sym} 1380 2400 0 0 {name=l157 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2400 0 0 {name=MA1P2 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l158 lab=t1p}
C {lab_pin.sym} 1620 2430 0 0 {name=l159 lab=dummy}
C {lab_pin.sym} 1580 2400 0 0 {name=l160 lab=dummy}
C {lab_pin.sym} 1620 2400 0 0 {name=l161 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 2400 0 0 {name=MA1L3 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1860 2370 0 0 {name=l162 lab=a1y}
C {lab_pin.sym} 1860 2430 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1820 2400 0 0 {name=l164 lab=a1y}
C {lab_pin.sym} 1860 2400 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 2400 0 0 {name=MA1L4 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=l166 lab=dummy}
C {lab_pin.sym} 2100 2430 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2060 2400 0 0 {name=l168 lab=a1y}
C {lab_pin.sym} 2100 2400 0 0 {name=l169 lab=vss}
T {dummy node reservoir, 1 pf} 340 2530 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2640 0 0 {name=CD model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2610 0 0 {name=l170 lab=dummy}
C {lab_pin.sym} 400 2670 0 0 {name=l171 lab=vss}
T {replica amplifier, sets the down current} 340 2770 0 0 0.25 0.25 {}
T {nmos half drives vbn through mirrors, because vbn sits below the input common mode near 1.4 V} 1400 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2880 0 0 {name=MA2N1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2850 0 0 {name=l172 lab=a2d1}
C {lab_pin.sym} 420 2910 0 0 {name=l173 lab=t2n}
C {lab_pin.sym} 380 2880 0 0 {name=l174 lab=vrep}
C {lab_pin.sym} 420 2880 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 2880 0 0 {name=MA2N2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2850 0 0 {name=l176 lab=a2d2}
C {lab_pin.sym} 660 2910 0 0 {name=l177 lab=t2n}
C {lab_pin.sym} 620 2880 0 0 {name=l178 lab=vclamp}
C {lab_pin.sym} 660 2880 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 2880 0 0 {name=MA2D1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 2850 0 0 {name=l180 lab=vdda}
C {lab_pin.sym} 900 2910 0 0 {name=l181 lab=a2d1}
C {lab_pin.sym} 860 2880 0 0 {name=l182 lab=a2d1}
C {lab_pin.sym} 900 2880 0 0 {name=l183 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 2880 0 0 {name=MA2O1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 2850 0 0 {name=l184 lab=vdda}
C {lab_pin.sym} 1140 2910 0 0 {name=l185 lab=vbn}
C {lab_pin.sym} 1100 2880 0 0 {name=l186 lab=a2d1}
C {lab_pin.sym} 1140 2880 0 0 {name=l187 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2880 0 0 {name=MA2D2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 2850 0 0 {name=l188 lab=vdda}
C {lab_pin.sym} 1380 2910 0 0 {name=l189 lab=a2d2}
C {lab_pin.sym} 1340 2880 0 0 {name=l190 lab=a2d2}
C {lab_pin.sym} 1380 2880 0 0 {name=l191 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2880 0 0 {name=MA2O2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2850 0 0 {name=l192 lab=vdda}
C {lab_pin.sym} 1620 2910 0 0 {name=l193 lab=a2f}
C {lab_pin.sym} 1580 2880 0 0 {name=l194 lab=a2d2}
C {lab_pin.sym} 1620 2880 0 0 {name=l195 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 2880 0 0 {name=MA2F L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1860 2850 0 0 {name=l196 lab=a2f}
C {lab_pin.sym} 1860 2910 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1820 2880 0 0 {name=l198 lab=a2f}
C {lab_pin.sym} 1860 2880 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 2880 0 0 {name=MA2O3 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2850 0 0 {name=l200 lab=vbn}
C {lab_pin.sym} 2100 2910 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 2060 2880 0 0 {name=l202 lab=a2f}
C {lab_pin.sym} 2100 2880 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3120 0 0 {name=MA2P1 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3090 0 0 {name=l204 lab=t2p}
C {lab_pin.sym} 420 3150 0 0 {name=l205 lab=a2y}
C {lab_pin.sym} 380 3120 0 0 {name=l206 lab=vrep}
C {lab_pin.sym} 420 3120 0 0 {name=l207 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3120 0 0 {name=MA2P2 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3090 0 0 {name=l208 lab=t2p}
C {lab_pin.sym} 660 3150 0 0 {name=l209 lab=vbn}
C {lab_pin.sym} 620 3120 0 0 {name=l210 lab=vclamp}
C {lab_pin.sym} 660 3120 0 0 {name=l211 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 3120 0 0 {name=MA2L3 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 3090 0 0 {name=l212 lab=a2y}
C {lab_pin.sym} 900 3150 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 860 3120 0 0 {name=l214 lab=a2y}
C {lab_pin.sym} 900 3120 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 3120 0 0 {name=MA2L4 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 3090 0 0 {name=l216 lab=vbn}
C {lab_pin.sym} 1140 3150 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1100 3120 0 0 {name=l218 lab=a2y}
C {lab_pin.sym} 1140 3120 0 0 {name=l219 lab=vss}
T {follower input select and preset output, long vmid gate for low leakage into vctrl} 340 3250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3360 0 0 {name=MNTV L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3330 0 0 {name=l220 lab=a1p}
C {lab_pin.sym} 420 3390 0 0 {name=l221 lab=vctrl}
C {lab_pin.sym} 380 3360 0 0 {name=l222 lab=presetb}
C {lab_pin.sym} 420 3360 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 3360 0 0 {name=MPTV L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3330 0 0 {name=l224 lab=vctrl}
C {lab_pin.sym} 660 3390 0 0 {name=l225 lab=a1p}
C {lab_pin.sym} 620 3360 0 0 {name=l226 lab=preset}
C {lab_pin.sym} 660 3360 0 0 {name=l227 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 880 3360 0 0 {name=MNTM L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 3330 0 0 {name=l228 lab=a1p}
C {lab_pin.sym} 900 3390 0 0 {name=l229 lab=vmid}
C {lab_pin.sym} 860 3360 0 0 {name=l230 lab=preset}
C {lab_pin.sym} 900 3360 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3360 0 0 {name=MPTM L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3330 0 0 {name=l232 lab=vmid}
C {lab_pin.sym} 1140 3390 0 0 {name=l233 lab=a1p}
C {lab_pin.sym} 1100 3360 0 0 {name=l234 lab=presetb}
C {lab_pin.sym} 1140 3360 0 0 {name=l235 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3360 0 0 {name=MNTO L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3330 0 0 {name=l236 lab=vctrl}
C {lab_pin.sym} 1380 3390 0 0 {name=l237 lab=dummy}
C {lab_pin.sym} 1340 3360 0 0 {name=l238 lab=preset}
C {lab_pin.sym} 1380 3360 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3360 0 0 {name=MPTO L=0.15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3330 0 0 {name=l240 lab=dummy}
C {lab_pin.sym} 1620 3390 0 0 {name=l241 lab=vctrl}
C {lab_pin.sym} 1580 3360 0 0 {name=l242 lab=presetb}
C {lab_pin.sym} 1620 3360 0 0 {name=l243 lab=vdda}
T {power-down clamps, long vctrl pull-down for low leakage} 340 3490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3600 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l244 lab=icp_ref}
C {lab_pin.sym} 420 3630 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 380 3600 0 0 {name=l246 lab=pd}
C {lab_pin.sym} 420 3600 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 3600 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3570 0 0 {name=l248 lab=ib_cpamp}
C {lab_pin.sym} 660 3630 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 620 3600 0 0 {name=l250 lab=pd}
C {lab_pin.sym} 660 3600 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 3600 0 0 {name=MPD3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 3570 0 0 {name=l252 lab=vbn}
C {lab_pin.sym} 900 3630 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 860 3600 0 0 {name=l254 lab=pd}
C {lab_pin.sym} 900 3600 0 0 {name=l255 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3600 0 0 {name=MPD4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3570 0 0 {name=l256 lab=vdda}
C {lab_pin.sym} 1140 3630 0 0 {name=l257 lab=vbp}
C {lab_pin.sym} 1100 3600 0 0 {name=l258 lab=pdb}
C {lab_pin.sym} 1140 3600 0 0 {name=l259 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1360 3600 0 0 {name=MPD5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3570 0 0 {name=l260 lab=vdda}
C {lab_pin.sym} 1380 3630 0 0 {name=l261 lab=vpa}
C {lab_pin.sym} 1340 3600 0 0 {name=l262 lab=pdb}
C {lab_pin.sym} 1380 3600 0 0 {name=l263 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3600 0 0 {name=MPD6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3570 0 0 {name=l264 lab=vctrl}
C {lab_pin.sym} 1620 3630 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1580 3600 0 0 {name=l266 lab=pd}
C {lab_pin.sym} 1620 3600 0 0 {name=l267 lab=vss}
T {wire loads} 340 3730 0 0 0.25 0.25 {}
C {capa.sym} 400 3840 0 0 {name=cw_psrc value=3f}
C {lab_pin.sym} 400 3810 0 0 {name=l268 lab=psrc}
C {lab_pin.sym} 400 3870 0 0 {name=l269 lab=vss}
C {capa.sym} 640 3840 0 0 {name=cw_nsrc value=3f}
C {lab_pin.sym} 640 3810 0 0 {name=l270 lab=nsrc}
C {lab_pin.sym} 640 3870 0 0 {name=l271 lab=vss}
C {capa.sym} 880 3840 0 0 {name=cw_dummy value=5f}
C {lab_pin.sym} 880 3810 0 0 {name=l272 lab=dummy}
C {lab_pin.sym} 880 3870 0 0 {name=l273 lab=vss}
C {capa.sym} 1120 3840 0 0 {name=cw_vbn value=5f}
C {lab_pin.sym} 1120 3810 0 0 {name=l274 lab=vbn}
C {lab_pin.sym} 1120 3870 0 0 {name=l275 lab=vss}
C {capa.sym} 1360 3840 0 0 {name=cw_vbp value=5f}
C {lab_pin.sym} 1360 3810 0 0 {name=l276 lab=vbp}
C {lab_pin.sym} 1360 3870 0 0 {name=l277 lab=vss}
C {capa.sym} 1600 3840 0 0 {name=cw_vrep value=2f}
C {lab_pin.sym} 1600 3810 0 0 {name=l278 lab=vrep}
C {lab_pin.sym} 1600 3870 0 0 {name=l279 lab=vss}
C {capa.sym} 1840 3840 0 0 {name=cw_vclamp value=1f}
C {lab_pin.sym} 1840 3810 0 0 {name=l280 lab=vclamp}
C {lab_pin.sym} 1840 3870 0 0 {name=l281 lab=vss}
C {capa.sym} 2080 3840 0 0 {name=cw_a1p value=1f}
C {lab_pin.sym} 2080 3810 0 0 {name=l282 lab=a1p}
C {lab_pin.sym} 2080 3870 0 0 {name=l283 lab=vss}
T {fractional current, 2.7/1 beside the icp_ref diode for 0.6 of the integer pump} 340 3970 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4080 0 0 {name=MREFF L=1 W=2.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4050 0 0 {name=lMREFFt lab=reff}
C {lab_pin.sym} 420 4110 0 0 {name=lMREFFu lab=vss}
C {lab_pin.sym} 380 4080 0 0 {name=lMREFFg lab=icp_ref}
C {lab_pin.sym} 420 4080 0 0 {name=lMREFFb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 4080 0 0 {name=MSWR L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 4050 0 0 {name=lMSWRt lab=icp_ref}
C {lab_pin.sym} 660 4110 0 0 {name=lMSWRu lab=reff}
C {lab_pin.sym} 620 4080 0 0 {name=lMSWRg lab=frac}
C {lab_pin.sym} 660 4080 0 0 {name=lMSWRb lab=vss}
T {offset current, 6/1 on vbn for 0.15 of the down sources' 40/1, off under preset} 340 4210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4320 0 0 {name=MOFF L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4290 0 0 {name=lMOFFt lab=offd}
C {lab_pin.sym} 420 4350 0 0 {name=lMOFFu lab=vss}
C {lab_pin.sym} 380 4320 0 0 {name=lMOFFg lab=vbn}
C {lab_pin.sym} 420 4320 0 0 {name=lMOFFb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 4320 0 0 {name=MSWO L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 4290 0 0 {name=lMSWOt lab=offs}
C {lab_pin.sym} 660 4350 0 0 {name=lMSWOu lab=offd}
C {lab_pin.sym} 620 4320 0 0 {name=lMSWOg lab=frac}
C {lab_pin.sym} 660 4320 0 0 {name=lMSWOb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 4320 0 0 {name=MSWP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 4290 0 0 {name=lMSWPt lab=vctrl}
C {lab_pin.sym} 900 4350 0 0 {name=lMSWPu lab=offs}
C {lab_pin.sym} 860 4320 0 0 {name=lMSWPg lab=presetb}
C {lab_pin.sym} 900 4320 0 0 {name=lMSWPb lab=vss}
