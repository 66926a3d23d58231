v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=pd}
C {opin.sym} -400 -280 0 0 {name=p7 lab=amp_ok}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib input, 10 uA} -60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=hold}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {long sinks, about 2.5 uA} 180 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=rep}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {10 uA to the pmos bias} 660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M5 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 980 -30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vdda}
T {lvt for headroom at 1.71 V} 900 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=gp}
T {ac coupling, large against the gate} 1140 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C2 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1440 30 0 0 {name=l24 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l25 lab=vb}
C {lab_pin.sym} 1680 30 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 1660 0 0 0 {name=l27 lab=vss}
T {gate bias, corner far below 3.2 GHz} 1620 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 0 {name=l28 lab=vb}
C {lab_pin.sym} 0 270 0 0 {name=l29 lab=gn}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 210 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 220 240 0 0 {name=l32 lab=gp}
C {lab_pin.sym} 260 270 0 0 {name=l33 lab=hold}
C {lab_pin.sym} 260 240 0 0 {name=l34 lab=vss}
T {matched followers, l = 0.3 for offset} 180 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=M7 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 210 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 460 240 0 0 {name=l36 lab=gn}
C {lab_pin.sym} 500 270 0 0 {name=l37 lab=hold}
C {lab_pin.sym} 500 240 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=M8 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 700 240 0 0 {name=l40 lab=vb2}
C {lab_pin.sym} 740 270 0 0 {name=l41 lab=rep}
C {lab_pin.sym} 740 240 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=M9 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 210 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 940 240 0 0 {name=l44 lab=vb2}
C {lab_pin.sym} 980 270 0 0 {name=l45 lab=rep}
C {lab_pin.sym} 980 240 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 240 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 210 0 0 {name=l47 lab=hold}
C {lab_pin.sym} 1200 270 0 0 {name=l48 lab=vss}
T {hold, droop under 2 mV a half cycle} 1140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 240 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 210 0 0 {name=l49 lab=rep}
C {lab_pin.sym} 1440 270 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l51 lab=dtop}
C {lab_pin.sym} 1660 240 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 1700 210 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 1700 240 0 0 {name=l54 lab=vdda}
T {divider switch} 1620 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R3 W=0.35 L=126 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 0 {name=l55 lab=dtop}
C {lab_pin.sym} 0 510 0 0 {name=l56 lab=vb2}
C {lab_pin.sym} -20 480 0 0 {name=l57 lab=vss}
T {taps at 0.47 and 0.66 of vdda} -60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 480 0 0 {name=R4 W=0.35 L=71.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 450 0 0 {name=l58 lab=vb2}
C {lab_pin.sym} 240 510 0 0 {name=l59 lab=vb}
C {lab_pin.sym} 220 480 0 0 {name=l60 lab=vss}
T {sets the trip amplitude} 180 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 480 0 0 {name=R5 W=0.35 L=182 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 450 0 0 {name=l61 lab=vb}
C {lab_pin.sym} 480 510 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 460 480 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 480 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l64 lab=vb2}
C {lab_pin.sym} 720 510 0 0 {name=l65 lab=vss}
T {tap decoupling} 660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 480 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l66 lab=vb}
C {lab_pin.sym} 960 510 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 480 0 0 {name=M11 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 510 0 0 {name=l68 lab=tail}
C {lab_pin.sym} 1180 480 0 0 {name=l69 lab=pbias}
C {lab_pin.sym} 1220 450 0 0 {name=l70 lab=vdda}
C {lab_pin.sym} 1220 480 0 0 {name=l71 lab=vdda}
T {tail 10 uA} 1140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 480 0 0 {name=M12 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 510 0 0 {name=l72 lab=da}
C {lab_pin.sym} 1420 480 0 0 {name=l73 lab=hold}
C {lab_pin.sym} 1460 450 0 0 {name=l74 lab=tail}
C {lab_pin.sym} 1460 480 0 0 {name=l75 lab=tail}
T {lvt pair in its own well} 1380 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 480 0 0 {name=M13 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 510 0 0 {name=l76 lab=o1}
C {lab_pin.sym} 1660 480 0 0 {name=l77 lab=rep}
C {lab_pin.sym} 1700 450 0 0 {name=l78 lab=tail}
C {lab_pin.sym} 1700 480 0 0 {name=l79 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M14 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l80 lab=da}
C {lab_pin.sym} -20 720 0 0 {name=l81 lab=da}
C {lab_pin.sym} 20 750 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l83 lab=vss}
T {mirror load} -60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 720 0 0 {name=M15 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 690 0 0 {name=l84 lab=o1}
C {lab_pin.sym} 220 720 0 0 {name=l85 lab=da}
C {lab_pin.sym} 260 750 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 260 720 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 720 0 0 {name=M16 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 690 0 0 {name=l88 lab=o2}
C {lab_pin.sym} 460 720 0 0 {name=l89 lab=o1}
C {lab_pin.sym} 500 750 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 500 720 0 0 {name=l91 lab=vss}
T {twice m15, balanced at 10 uA} 420 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 720 0 0 {name=M17 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l92 lab=o2}
C {lab_pin.sym} 700 720 0 0 {name=l93 lab=pbias}
C {lab_pin.sym} 740 690 0 0 {name=l94 lab=vdda}
C {lab_pin.sym} 740 720 0 0 {name=l95 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 960 720 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l96 lab=amp_ok}
C {lab_pin.sym} 940 720 0 0 {name=l97 lab=o2}
C {lab_pin.sym} 980 690 0 0 {name=l98 lab=vdda}
C {lab_pin.sym} 980 720 0 0 {name=l99 lab=vdda}
T {output inverter} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l100 lab=amp_ok}
C {lab_pin.sym} 1180 720 0 0 {name=l101 lab=o2}
C {lab_pin.sym} 1220 750 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 720 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l104 lab=pdb}
C {lab_pin.sym} 1420 720 0 0 {name=l105 lab=pd}
C {lab_pin.sym} 1460 690 0 0 {name=l106 lab=vdda}
C {lab_pin.sym} 1460 720 0 0 {name=l107 lab=vdda}
T {power-down inverter and clamps} 1380 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 690 0 0 {name=l108 lab=pdb}
C {lab_pin.sym} 1660 720 0 0 {name=l109 lab=pd}
C {lab_pin.sym} 1700 750 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1700 720 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l112 lab=ib}
C {lab_pin.sym} -20 960 0 0 {name=l113 lab=pd}
C {lab_pin.sym} 20 990 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 960 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 990 0 0 {name=l116 lab=pbias}
C {lab_pin.sym} 220 960 0 0 {name=l117 lab=pdb}
C {lab_pin.sym} 260 930 0 0 {name=l118 lab=vdda}
C {lab_pin.sym} 260 960 0 0 {name=l119 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 930 0 0 {name=l120 lab=o1}
C {lab_pin.sym} 460 960 0 0 {name=l121 lab=pd}
C {lab_pin.sym} 500 990 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 500 960 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 990 0 0 {name=l124 lab=o2}
C {lab_pin.sym} 700 960 0 0 {name=l125 lab=pdb}
C {lab_pin.sym} 740 930 0 0 {name=l126 lab=vdda}
C {lab_pin.sym} 740 960 0 0 {name=l127 lab=vdda}
C {capa.sym} 960 960 0 0 {name=cw_gp value=1f}
C {lab_pin.sym} 960 930 0 0 {name=l128 lab=gp}
C {lab_pin.sym} 960 990 0 0 {name=l129 lab=vss}
C {capa.sym} 1200 960 0 0 {name=cw_gn value=1f}
C {lab_pin.sym} 1200 930 0 0 {name=l130 lab=gn}
C {lab_pin.sym} 1200 990 0 0 {name=l131 lab=vss}
C {capa.sym} 1440 960 0 0 {name=cw_hold value=2f}
C {lab_pin.sym} 1440 930 0 0 {name=l132 lab=hold}
C {lab_pin.sym} 1440 990 0 0 {name=l133 lab=vss}
C {capa.sym} 1680 960 0 0 {name=cw_rep value=2f}
C {lab_pin.sym} 1680 930 0 0 {name=l134 lab=rep}
C {lab_pin.sym} 1680 990 0 0 {name=l135 lab=vss}
C {capa.sym} 0 1200 0 0 {name=cw_vb value=3f}
C {lab_pin.sym} 0 1170 0 0 {name=l136 lab=vb}
C {lab_pin.sym} 0 1230 0 0 {name=l137 lab=vss}
C {capa.sym} 240 1200 0 0 {name=cw_vb2 value=3f}
C {lab_pin.sym} 240 1170 0 0 {name=l138 lab=vb2}
C {lab_pin.sym} 240 1230 0 0 {name=l139 lab=vss}
C {capa.sym} 480 1200 0 0 {name=cw_pbias value=2f}
C {lab_pin.sym} 480 1170 0 0 {name=l140 lab=pbias}
C {lab_pin.sym} 480 1230 0 0 {name=l141 lab=vss}
C {capa.sym} 720 1200 0 0 {name=cw_tail value=1f}
C {lab_pin.sym} 720 1170 0 0 {name=l142 lab=tail}
C {lab_pin.sym} 720 1230 0 0 {name=l143 lab=vss}
C {capa.sym} 960 1200 0 0 {name=cw_o1 value=1f}
C {lab_pin.sym} 960 1170 0 0 {name=l144 lab=o1}
C {lab_pin.sym} 960 1230 0 0 {name=l145 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=cw_o2 value=1f}
C {lab_pin.sym} 1200 1170 0 0 {name=l146 lab=o2}
C {lab_pin.sym} 1200 1230 0 0 {name=l147 lab=vss}
C {capa.sym} 1440 1200 0 0 {name=cw_ib value=2f}
C {lab_pin.sym} 1440 1170 0 0 {name=l148 lab=ib}
C {lab_pin.sym} 1440 1230 0 0 {name=l149 lab=vss}
C {capa.sym} 1680 1200 0 0 {name=cw_pdb value=3f}
C {lab_pin.sym} 1680 1170 0 0 {name=l150 lab=pdb}
C {lab_pin.sym} 1680 1230 0 0 {name=l151 lab=vss}
