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
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=Mtrimp1 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l200 lab=vddd}
C {lab_pin.sym} 2380 800 0 0 {name=l201 lab=mux}
C {lab_pin.sym} 2420 830 0 0 {name=l202 lab=trim_p}
C {lab_pin.sym} 2420 800 0 0 {name=l203 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=Mtrimp2 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l204 lab=trim_p}
C {lab_pin.sym} 2380 1000 0 0 {name=l205 lab=vc}
C {lab_pin.sym} 2420 1030 0 0 {name=l206 lab=mid}
C {lab_pin.sym} 2420 1000 0 0 {name=l207 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=Mtrimn2 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l208 lab=mid}
C {lab_pin.sym} 2380 1200 0 0 {name=l209 lab=vc}
C {lab_pin.sym} 2420 1230 0 0 {name=l210 lab=trim_n}
C {lab_pin.sym} 2420 1200 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=Mtrimn1 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l212 lab=trim_n}
C {lab_pin.sym} 2380 1400 0 0 {name=l213 lab=mux}
C {lab_pin.sym} 2420 1430 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 2420 1400 0 0 {name=l215 lab=vss}
T {trim inverter beside drv1, about 20 % of duty cycle a volt of vc} 2300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mpdbp L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l216 lab=vddd}
C {lab_pin.sym} -20 800 0 0 {name=l217 lab=pd}
C {lab_pin.sym} 20 830 0 0 {name=l218 lab=pdb}
C {lab_pin.sym} 20 800 0 0 {name=l219 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mpdbn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l220 lab=pdb}
C {lab_pin.sym} -20 1000 0 0 {name=l221 lab=pd}
C {lab_pin.sym} 20 1030 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=Ravg1 W=0.69 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l224 lab=out}
C {lab_pin.sym} 600 830 0 0 {name=l225 lab=avg1}
C {lab_pin.sym} 580 800 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=Cavg1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l227 lab=avg1}
C {lab_pin.sym} 800 930 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1100 0 0 {name=Ravg2 W=0.69 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1070 0 0 {name=l229 lab=avg1}
C {lab_pin.sym} 600 1130 0 0 {name=l230 lab=vavg}
C {lab_pin.sym} 580 1100 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=Cavg2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l232 lab=vavg}
C {lab_pin.sym} 800 1230 0 0 {name=l233 lab=vss}
T {two 10 kohm poles near 0.3 ns, so the loop stays fast and the pair sees only symmetric ripple} 500 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=Mrefsw L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l234 lab=vddd}
C {lab_pin.sym} 1180 800 0 0 {name=l235 lab=pd}
C {lab_pin.sym} 1220 830 0 0 {name=l236 lab=ref_t}
C {lab_pin.sym} 1220 800 0 0 {name=l237 lab=vddd}
C {sky130_fd_pr/res_high_po.sym} 1200 1050 0 0 {name=Rreft W=0.69 L=63 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1020 0 0 {name=l238 lab=ref_t}
C {lab_pin.sym} 1200 1080 0 0 {name=l239 lab=vref}
C {lab_pin.sym} 1180 1050 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1250 0 0 {name=Rrefb W=0.69 L=63 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1220 0 0 {name=l241 lab=vref}
C {lab_pin.sym} 1200 1280 0 0 {name=l242 lab=ref_b}
C {lab_pin.sym} 1180 1250 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Mrefswn L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l244 lab=ref_b}
C {lab_pin.sym} 1180 1500 0 0 {name=l245 lab=pdb}
C {lab_pin.sym} 1220 1530 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=Cref model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l248 lab=vref}
C {lab_pin.sym} 1400 1230 0 0 {name=l249 lab=vss}
T {vdd/2 at about 30 uA, switched off in power-down} 1100 700 0 0 0.2 0.2 {}
T {30 kohm arms, so the switches move the duty cycle by about 0.1 %} 1100 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=Mbiassw L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l250 lab=vddd}
C {lab_pin.sym} 1780 800 0 0 {name=l251 lab=pd}
C {lab_pin.sym} 1820 830 0 0 {name=l252 lab=bias_t}
C {lab_pin.sym} 1820 800 0 0 {name=l253 lab=vddd}
C {sky130_fd_pr/res_high_po.sym} 1800 1050 0 0 {name=Rbias W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1020 0 0 {name=l254 lab=bias_t}
C {lab_pin.sym} 1800 1080 0 0 {name=l255 lab=nbias}
C {lab_pin.sym} 1780 1050 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=Mbias L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l257 lab=nbias}
C {lab_pin.sym} 1780 1300 0 0 {name=l258 lab=nbias}
C {lab_pin.sym} 1820 1330 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1820 1300 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=Mbiasoff L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l261 lab=nbias}
C {lab_pin.sym} 1980 1300 0 0 {name=l262 lab=pd}
C {lab_pin.sym} 2020 1330 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2020 1300 0 0 {name=l264 lab=vss}
T {20 uA} 1700 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1400 0 0 {name=Mtail L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 0 {name=l265 lab=tail}
C {lab_pin.sym} 2980 1400 0 0 {name=l266 lab=nbias}
C {lab_pin.sym} 3020 1430 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 3020 1400 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1200 0 0 {name=Minref L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1170 0 0 {name=l269 lab=ota_d}
C {lab_pin.sym} 2880 1200 0 0 {name=l270 lab=vref}
C {lab_pin.sym} 2920 1230 0 0 {name=l271 lab=tail}
C {lab_pin.sym} 2920 1200 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1200 0 0 {name=Minavg L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1170 0 0 {name=l273 lab=vc}
C {lab_pin.sym} 3080 1200 0 0 {name=l274 lab=vavg}
C {lab_pin.sym} 3120 1230 0 0 {name=l275 lab=tail}
C {lab_pin.sym} 3120 1200 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1000 0 0 {name=Mloadd L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 970 0 0 {name=l277 lab=vddd}
C {lab_pin.sym} 2880 1000 0 0 {name=l278 lab=ota_d}
C {lab_pin.sym} 2920 1030 0 0 {name=l279 lab=ota_d}
C {lab_pin.sym} 2920 1000 0 0 {name=l280 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1000 0 0 {name=Mloadm L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 970 0 0 {name=l281 lab=vddd}
C {lab_pin.sym} 3080 1000 0 0 {name=l282 lab=ota_d}
C {lab_pin.sym} 3120 1030 0 0 {name=l283 lab=vc}
C {lab_pin.sym} 3120 1000 0 0 {name=l284 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1400 0 0 {name=Mvcoff L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1370 0 0 {name=l285 lab=vc}
C {lab_pin.sym} 3280 1400 0 0 {name=l286 lab=pd}
C {lab_pin.sym} 3320 1430 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 3320 1400 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 1100 0 0 {name=Cint model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 1070 0 0 {name=l289 lab=vc}
C {lab_pin.sym} 3300 1130 0 0 {name=l290 lab=vss}
T {wide pair and long mirror, their offset sets the spread of about 0.2 % of duty} 2800 1500 0 0 0.2 0.2 {}
T {vc rises while clk_out is high less than half the time} 2800 850 0 0 0.2 0.2 {}
C {capa.sym} 3600 800 0 0 {name=cw_vc m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 770 0 0 {name=l291 lab=vc}
C {lab_pin.sym} 3600 830 0 0 {name=l292 lab=vss}
C {capa.sym} 3800 800 0 0 {name=cw_vavg m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 770 0 0 {name=l293 lab=vavg}
C {lab_pin.sym} 3800 830 0 0 {name=l294 lab=vss}
C {capa.sym} 4000 800 0 0 {name=cw_vref m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4000 770 0 0 {name=l295 lab=vref}
C {lab_pin.sym} 4000 830 0 0 {name=l296 lab=vss}
