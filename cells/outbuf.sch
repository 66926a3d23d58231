v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -580 0 0 {name=p1 lab=vddd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=in}
C {ipin.sym} -600 -520 0 0 {name=p4 lab=ref}
C {ipin.sym} -600 -500 0 0 {name=p5 lab=bypass}
C {ipin.sym} -600 -480 0 0 {name=p6 lab=pd}
C {opin.sym} -600 -460 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mselpa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=bypass}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=sel_s}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mselpb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=sel_s}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=selin}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mselna L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=selin}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=bypass}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mselnb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=selin}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
T {in is selected only with bypass and pd both low} -100 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Mginpa L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=vddd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=in}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=nin}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=Mginpb L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l21 lab=vddd}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=selin}
C {lab_pin.sym} 820 -70 0 0 {name=l23 lab=nin}
C {lab_pin.sym} 820 -100 0 0 {name=l24 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mginna L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l25 lab=nin}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=in}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=gin_s}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mginnb L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=gin_s}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=selin}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=Mgrefpa L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l33 lab=vddd}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 1220 -70 0 0 {name=l35 lab=nref}
C {lab_pin.sym} 1220 -100 0 0 {name=l36 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=Mgrefpb L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l37 lab=vddd}
C {lab_pin.sym} 1380 -100 0 0 {name=l38 lab=bypass}
C {lab_pin.sym} 1420 -70 0 0 {name=l39 lab=nref}
C {lab_pin.sym} 1420 -100 0 0 {name=l40 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mgrefna L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l41 lab=nref}
C {lab_pin.sym} 1180 100 0 0 {name=l42 lab=ref}
C {lab_pin.sym} 1220 130 0 0 {name=l43 lab=gref_s}
C {lab_pin.sym} 1220 100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mgrefnb L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=gref_s}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=bypass}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=Mmuxpa L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l49 lab=vddd}
C {lab_pin.sym} 1780 -100 0 0 {name=l50 lab=nin}
C {lab_pin.sym} 1820 -70 0 0 {name=l51 lab=mux}
C {lab_pin.sym} 1820 -100 0 0 {name=l52 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=Mmuxpb L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l53 lab=vddd}
C {lab_pin.sym} 1980 -100 0 0 {name=l54 lab=nref}
C {lab_pin.sym} 2020 -70 0 0 {name=l55 lab=mux}
C {lab_pin.sym} 2020 -100 0 0 {name=l56 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=Mmuxna L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l57 lab=mux}
C {lab_pin.sym} 1780 100 0 0 {name=l58 lab=nin}
C {lab_pin.sym} 1820 130 0 0 {name=l59 lab=mux_s}
C {lab_pin.sym} 1820 100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=Mmuxnb L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l61 lab=mux_s}
C {lab_pin.sym} 1780 300 0 0 {name=l62 lab=nref}
C {lab_pin.sym} 1820 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l64 lab=vss}
T {nand mux, pmos 4 um for equal edges} 500 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=Mdrv1p L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l65 lab=vddd}
C {lab_pin.sym} 2380 -100 0 0 {name=l66 lab=mux}
C {lab_pin.sym} 2420 -70 0 0 {name=l67 lab=mid}
C {lab_pin.sym} 2420 -100 0 0 {name=l68 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=Mdrv1n L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l69 lab=mid}
C {lab_pin.sym} 2380 100 0 0 {name=l70 lab=mux}
C {lab_pin.sym} 2420 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2420 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=Mdrv2p L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l73 lab=vddd}
C {lab_pin.sym} 2780 -100 0 0 {name=l74 lab=mid}
C {lab_pin.sym} 2820 -70 0 0 {name=l75 lab=out}
C {lab_pin.sym} 2820 -100 0 0 {name=l76 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=Mdrv2n L=0.15 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l77 lab=out}
C {lab_pin.sym} 2780 100 0 0 {name=l78 lab=mid}
C {lab_pin.sym} 2820 130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2820 100 0 0 {name=l80 lab=vss}
T {pmos 2.7x for equal edges, fanout 4 then 5 into 250 fF} 2300 -250 0 0 0.2 0.2 {}
C {capa.sym} 3400 -200 0 0 {name=cw_nin m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3400 -230 0 0 {name=l81 lab=nin}
C {lab_pin.sym} 3400 -170 0 0 {name=l82 lab=vss}
C {capa.sym} 3600 -200 0 0 {name=cw_nref m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 -230 0 0 {name=l83 lab=nref}
C {lab_pin.sym} 3600 -170 0 0 {name=l84 lab=vss}
C {capa.sym} 3800 -200 0 0 {name=cw_mux m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 -230 0 0 {name=l85 lab=mux}
C {lab_pin.sym} 3800 -170 0 0 {name=l86 lab=vss}
C {capa.sym} 4000 -200 0 0 {name=cw_mid m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4000 -230 0 0 {name=l87 lab=mid}
C {lab_pin.sym} 4000 -170 0 0 {name=l88 lab=vss}
C {capa.sym} 4200 -200 0 0 {name=cw_out m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4200 -230 0 0 {name=l89 lab=out}
C {lab_pin.sym} 4200 -170 0 0 {name=l90 lab=vss}
C {capa.sym} 4400 -200 0 0 {name=cw_selin m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4400 -230 0 0 {name=l91 lab=selin}
C {lab_pin.sym} 4400 -170 0 0 {name=l92 lab=vss}
