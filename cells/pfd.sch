v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=fb}
C {opin.sym} -200 -320 0 0 {name=p5 lab=up}
C {opin.sym} -200 -300 0 0 {name=p6 lab=upb}
C {opin.sym} -200 -280 0 0 {name=p7 lab=dn}
C {opin.sym} -200 -260 0 0 {name=p8 lab=dnb}
C {opin.sym} -200 -240 0 0 {name=p10 lab=wide_pulse}
C {ipin.sym} -200 -230 0 0 {name=p11 lab=frac}
C {ipin.sym} -200 -220 0 0 {name=p9 lab=pd}
C {ipin.sym} -200 -210 0 0 {name=p12 lab=clk}
T {state flops, five in parallel on each side to average their clock-to-q mismatch} 340 -110 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrtp_1.sym} 400 0 0 0 {name=xup VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 310 0 0 0 {name=l2 lab=vddd}
C {lab_pin.sym} 310 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 490 -20 0 0 {name=l4 lab=qup}
C {sky130_stdcells/dfrtp_1.sym} 880 0 0 0 {name=xdn VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 790 -20 0 0 {name=l5 lab=fb}
C {lab_pin.sym} 790 0 0 0 {name=l6 lab=vddd}
C {lab_pin.sym} 790 20 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 970 -20 0 0 {name=l8 lab=qdn}
C {sky130_stdcells/dfrtp_1.sym} 1360 0 0 0 {name=xup2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1270 -20 0 0 {name=l301 lab=ref}
C {lab_pin.sym} 1270 0 0 0 {name=l302 lab=vddd}
C {lab_pin.sym} 1270 20 0 0 {name=l303 lab=rstb}
C {lab_pin.sym} 1450 -20 0 0 {name=l304 lab=qup}
C {sky130_stdcells/dfrtp_1.sym} 1840 0 0 0 {name=xup3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1750 -20 0 0 {name=l305 lab=ref}
C {lab_pin.sym} 1750 0 0 0 {name=l306 lab=vddd}
C {lab_pin.sym} 1750 20 0 0 {name=l307 lab=rstb}
C {lab_pin.sym} 1930 -20 0 0 {name=l308 lab=qup}
C {sky130_stdcells/dfrtp_1.sym} 2320 0 0 0 {name=xdn2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2230 -20 0 0 {name=l309 lab=fb}
C {lab_pin.sym} 2230 0 0 0 {name=l310 lab=vddd}
C {lab_pin.sym} 2230 20 0 0 {name=l311 lab=rstb}
C {lab_pin.sym} 2410 -20 0 0 {name=l312 lab=qdn}
C {sky130_stdcells/dfrtp_1.sym} 2800 0 0 0 {name=xdn3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2710 -20 0 0 {name=l313 lab=fb}
C {lab_pin.sym} 2710 0 0 0 {name=l314 lab=vddd}
C {lab_pin.sym} 2710 20 0 0 {name=l315 lab=rstb}
C {lab_pin.sym} 2890 -20 0 0 {name=l316 lab=qdn}
C {sky130_stdcells/dfrtp_1.sym} 3280 0 0 0 {name=xup4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3190 -20 0 0 {name=l317 lab=ref}
C {lab_pin.sym} 3190 0 0 0 {name=l318 lab=vddd}
C {lab_pin.sym} 3190 20 0 0 {name=l319 lab=rstb}
C {lab_pin.sym} 3370 -20 0 0 {name=l320 lab=qup}
C {sky130_stdcells/dfrtp_1.sym} 3760 0 0 0 {name=xup5 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3670 -20 0 0 {name=l321 lab=ref}
C {lab_pin.sym} 3670 0 0 0 {name=l322 lab=vddd}
C {lab_pin.sym} 3670 20 0 0 {name=l323 lab=rstb}
C {lab_pin.sym} 3850 -20 0 0 {name=l324 lab=qup}
C {sky130_stdcells/dfrtp_1.sym} 4240 0 0 0 {name=xdn4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4150 -20 0 0 {name=l325 lab=fb}
C {lab_pin.sym} 4150 0 0 0 {name=l326 lab=vddd}
C {lab_pin.sym} 4150 20 0 0 {name=l327 lab=rstb}
C {lab_pin.sym} 4330 -20 0 0 {name=l328 lab=qdn}
C {sky130_stdcells/dfrtp_1.sym} 4720 0 0 0 {name=xdn5 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4630 -20 0 0 {name=l329 lab=fb}
C {lab_pin.sym} 4630 0 0 0 {name=l330 lab=vddd}
C {lab_pin.sym} 4630 20 0 0 {name=l331 lab=rstb}
C {lab_pin.sym} 4810 -20 0 0 {name=l332 lab=qdn}
T {reset gate, one and-or-invert stage so the overlap is the least that clears all ten flops} 340 130 0 0 0.25 0.25 {}
C {sky130_stdcells/a21oi_2.sym} 420 260 0 0 {name=xreset VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 220 0 0 {name=l9 lab=qup}
C {lab_pin.sym} 340 260 0 0 {name=l10 lab=qdn}
C {lab_pin.sym} 340 300 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 500 260 0 0 {name=l12 lab=rstb}
T {up true path, weak pmos so the pair crosses low} 340 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=MPUA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l30 lab=vddd}
C {lab_pin.sym} 420 750 0 0 {name=l31 lab=qup_n}
C {lab_pin.sym} 380 720 0 0 {name=l32 lab=qup}
C {lab_pin.sym} 420 720 0 0 {name=l33 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=MNUA L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l34 lab=qup_n}
C {lab_pin.sym} 660 750 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=l36 lab=qup}
C {lab_pin.sym} 660 720 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 720 0 0 {name=MPUB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 690 0 0 {name=l38 lab=vddd}
C {lab_pin.sym} 900 750 0 0 {name=l39 lab=up}
C {lab_pin.sym} 860 720 0 0 {name=l40 lab=qup_n}
C {lab_pin.sym} 900 720 0 0 {name=l41 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 720 0 0 {name=MNUB L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 690 0 0 {name=l42 lab=up}
C {lab_pin.sym} 1140 750 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1100 720 0 0 {name=l44 lab=qup_n}
C {lab_pin.sym} 1140 720 0 0 {name=l45 lab=vss}
T {up complement path, pass gate in place of the first inverter} 340 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MNUT L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l46 lab=qup_d}
C {lab_pin.sym} 420 990 0 0 {name=l47 lab=qup}
C {lab_pin.sym} 380 960 0 0 {name=l48 lab=vddd}
C {lab_pin.sym} 420 960 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 960 0 0 {name=MPUT L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l50 lab=qup}
C {lab_pin.sym} 660 990 0 0 {name=l51 lab=qup_d}
C {lab_pin.sym} 620 960 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 660 960 0 0 {name=l53 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 880 960 0 0 {name=MPUC L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 930 0 0 {name=l54 lab=vddd}
C {lab_pin.sym} 900 990 0 0 {name=l55 lab=upb}
C {lab_pin.sym} 860 960 0 0 {name=l56 lab=qup_d}
C {lab_pin.sym} 900 960 0 0 {name=l57 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 960 0 0 {name=MNUC L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 930 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 1140 990 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1100 960 0 0 {name=l60 lab=qup_d}
C {lab_pin.sym} 1140 960 0 0 {name=l61 lab=vss}
T {dn true path, weak nmos so the pair crosses high} 340 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPDA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l62 lab=vddd}
C {lab_pin.sym} 420 1230 0 0 {name=l63 lab=qdn_n}
C {lab_pin.sym} 380 1200 0 0 {name=l64 lab=qdn}
C {lab_pin.sym} 420 1200 0 0 {name=l65 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=MNDA L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l66 lab=qdn_n}
C {lab_pin.sym} 660 1230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l68 lab=qdn}
C {lab_pin.sym} 660 1200 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 1200 0 0 {name=MPDB L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l70 lab=vddd}
C {lab_pin.sym} 900 1230 0 0 {name=l71 lab=dn}
C {lab_pin.sym} 860 1200 0 0 {name=l72 lab=qdn_n}
C {lab_pin.sym} 900 1200 0 0 {name=l73 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=MNDB L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 1140 1230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1100 1200 0 0 {name=l76 lab=qdn_n}
C {lab_pin.sym} 1140 1200 0 0 {name=l77 lab=vss}
T {dn complement path, pass gate in place of the first inverter} 340 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MNDT L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l78 lab=qdn_d}
C {lab_pin.sym} 420 1470 0 0 {name=l79 lab=qdn}
C {lab_pin.sym} 380 1440 0 0 {name=l80 lab=vddd}
C {lab_pin.sym} 420 1440 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1440 0 0 {name=MPDT L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1410 0 0 {name=l82 lab=qdn}
C {lab_pin.sym} 660 1470 0 0 {name=l83 lab=qdn_d}
C {lab_pin.sym} 620 1440 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 660 1440 0 0 {name=l85 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 880 1440 0 0 {name=MPDC L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1410 0 0 {name=l86 lab=vddd}
C {lab_pin.sym} 900 1470 0 0 {name=l87 lab=dnb}
C {lab_pin.sym} 860 1440 0 0 {name=l88 lab=qdn_d}
C {lab_pin.sym} 900 1440 0 0 {name=l89 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1440 0 0 {name=MNDC L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1410 0 0 {name=l90 lab=dnb}
C {lab_pin.sym} 1140 1470 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1100 1440 0 0 {name=l92 lab=qdn_d}
C {lab_pin.sym} 1140 1440 0 0 {name=l93 lab=vss}
T {wire loads, qup and qdn run about 50 um along five flops} 340 1570 0 0 0.25 0.25 {}
C {capa.sym} 400 1680 0 0 {name=cw_rstb value=2f}
C {lab_pin.sym} 400 1650 0 0 {name=l94 lab=rstb}
C {lab_pin.sym} 400 1710 0 0 {name=l95 lab=vss}
C {capa.sym} 640 1680 0 0 {name=cw_qup value=5f}
C {lab_pin.sym} 640 1650 0 0 {name=l96 lab=qup}
C {lab_pin.sym} 640 1710 0 0 {name=l97 lab=vss}
C {capa.sym} 880 1680 0 0 {name=cw_qdn value=5f}
C {lab_pin.sym} 880 1650 0 0 {name=l98 lab=qdn}
C {lab_pin.sym} 880 1710 0 0 {name=l99 lab=vss}
T {wide pulse, the flop samples the delayed pulse at the pulse's end} 340 1810 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 400 1900 0 0 {name=xany VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 1880 0 0 {name=l201 lab=qup}
C {lab_pin.sym} 340 1920 0 0 {name=l202 lab=qdn}
C {lab_pin.sym} 460 1900 0 0 {name=l203 lab=any_b}
T {replica of the reset gate} 580 1810 0 0 0.25 0.25 {}
C {sky130_stdcells/a21oi_2.sym} 660 1900 0 0 {name=xrep VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 580 1860 0 0 {name=l204 lab=any_b}
C {lab_pin.sym} 580 1900 0 0 {name=l205 lab=vddd}
C {lab_pin.sym} 580 1940 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 740 1900 0 0 {name=l211 lab=rep3}
T {margin, three delay gates so the threshold stays above twice the reset overlap at the slow corners} 340 1990 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 400 2040 0 0 {name=xdly1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 2040 0 0 {name=l212 lab=rep3}
C {lab_pin.sym} 440 2040 0 0 {name=l213 lab=dly1}
C {sky130_stdcells/dlygate4sd3_1.sym} 640 2040 0 0 {name=xdly2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 2040 0 0 {name=l214 lab=dly1}
C {lab_pin.sym} 680 2040 0 0 {name=l215 lab=dly2}
C {sky130_stdcells/dlygate4sd3_1.sym} 880 2040 0 0 {name=xdly3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 2040 0 0 {name=l230 lab=dly2}
C {lab_pin.sym} 920 2040 0 0 {name=l231 lab=wide_d}
C {sky130_stdcells/inv_1.sym} 400 2160 0 0 {name=xpdinv VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 2160 0 0 {name=l216 lab=pd}
C {lab_pin.sym} 440 2160 0 0 {name=l217 lab=pdb}
C {sky130_stdcells/dfrtp_1.sym} 880 2160 0 0 {name=xwide VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 790 2140 0 0 {name=l218 lab=any_b}
C {lab_pin.sym} 790 2160 0 0 {name=l219 lab=wide_d}
C {lab_pin.sym} 790 2180 0 0 {name=l220 lab=pdb}
C {lab_pin.sym} 970 2140 0 0 {name=l221 lab=wide_int}
C {capa.sym} 1360 2040 0 0 {name=cw_any_b value=1f}
C {lab_pin.sym} 1360 2010 0 0 {name=l222 lab=any_b}
C {lab_pin.sym} 1360 2070 0 0 {name=l223 lab=vss}
T {fractional threshold, a three-bit ripple counter of clk's rising edges that flags at the seventh} 340 2300 0 0 0.25 0.25 {}
T {one small gate on clk, held high and quiet in integer mode and once the count is full, clk on A next to the output} 340 2340 0 0 0.25 0.25 {}
C {sky130_stdcells/nand3_1.sym} 400 2440 0 0 {name=xclkgate VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 2400 0 0 {name=lf1 lab=clk}
C {lab_pin.sym} 340 2440 0 0 {name=lf2 lab=frac}
C {lab_pin.sym} 340 2480 0 0 {name=lf3 lab=full_n}
C {lab_pin.sym} 460 2440 0 0 {name=lf4 lab=gclk_n}
T {inv_1, the gated clock drives one flop} 580 2340 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 640 2440 0 0 {name=xgclk VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 2440 0 0 {name=lf13 lab=gclk_n}
C {lab_pin.sym} 680 2440 0 0 {name=lf14 lab=gclk}
T {counter held clear between pulses, inv_1 for three resets} 340 2540 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 400 2600 0 0 {name=xanyinv VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 2600 0 0 {name=lf16 lab=any_b}
C {lab_pin.sym} 440 2600 0 0 {name=lf17 lab=any}
T {each stage toggles on its own q_n and clocks the next, so the seventh edge moves cnt0 alone and the flag sees no ripple} 340 2680 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrbp_1.sym} 400 2780 0 0 {name=xcnt0 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 2760 0 0 {name=lc100 lab=gclk}
C {lab_pin.sym} 310 2780 0 0 {name=lc101 lab=cnt0_n}
C {lab_pin.sym} 310 2800 0 0 {name=lc102 lab=any}
C {lab_pin.sym} 490 2760 0 0 {name=lc103 lab=cnt0}
C {lab_pin.sym} 490 2780 0 0 {name=lc104 lab=cnt0_n}
C {sky130_stdcells/dfrbp_1.sym} 880 2780 0 0 {name=xcnt1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 790 2760 0 0 {name=lc105 lab=cnt0_n}
C {lab_pin.sym} 790 2780 0 0 {name=lc106 lab=cnt1_n}
C {lab_pin.sym} 790 2800 0 0 {name=lc107 lab=any}
C {lab_pin.sym} 970 2760 0 0 {name=lc108 lab=cnt1}
C {lab_pin.sym} 970 2780 0 0 {name=lc109 lab=cnt1_n}
C {sky130_stdcells/dfrbp_1.sym} 1360 2780 0 0 {name=xcnt2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1270 2760 0 0 {name=lc110 lab=cnt1_n}
C {lab_pin.sym} 1270 2780 0 0 {name=lc111 lab=cnt2_n}
C {lab_pin.sym} 1270 2800 0 0 {name=lc112 lab=any}
C {lab_pin.sym} 1450 2760 0 0 {name=lc113 lab=cnt2}
C {lab_pin.sym} 1450 2780 0 0 {name=lc114 lab=cnt2_n}
T {count of seven, cnt0 on A because it is the last to rise} 340 2900 0 0 0.25 0.25 {}
C {sky130_stdcells/nand3_1.sym} 400 3000 0 0 {name=xfull VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 2960 0 0 {name=lf18 lab=cnt0}
C {lab_pin.sym} 340 3000 0 0 {name=lf19 lab=cnt1}
C {lab_pin.sym} 340 3040 0 0 {name=lf21 lab=cnt2}
C {lab_pin.sym} 460 3000 0 0 {name=lf22 lab=full_n}
C {sky130_stdcells/inv_1.sym} 640 3000 0 0 {name=xflag VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 3000 0 0 {name=lf23 lab=full_n}
C {lab_pin.sym} 680 3000 0 0 {name=lf20 lab=wide_long}
C {sky130_stdcells/dfrtp_1.sym} 880 3260 0 0 {name=xwidef VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 790 3240 0 0 {name=lf5 lab=any_b}
C {lab_pin.sym} 790 3260 0 0 {name=lf6 lab=wide_long}
C {lab_pin.sym} 790 3280 0 0 {name=lf7 lab=pdb}
C {lab_pin.sym} 970 3240 0 0 {name=lf8 lab=wide_frac}
T {threshold select} 340 3360 0 0 0.25 0.25 {}
C {sky130_stdcells/mux2_1.sym} 400 3460 0 0 {name=xwidesel VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 3440 0 0 {name=lf9 lab=wide_int}
C {lab_pin.sym} 360 3480 0 0 {name=lf10 lab=wide_frac}
C {lab_pin.sym} 360 3520 0 0 {name=lf11 lab=frac}
C {lab_pin.sym} 440 3460 0 0 {name=lf12 lab=wide_pulse}
