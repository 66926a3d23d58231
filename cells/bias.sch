v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ib_vco}
C {opin.sym} -400 -320 0 0 {name=p5 lab=ib_div}
C {opin.sym} -400 -300 0 0 {name=p6 lab=ib_cmp}
C {opin.sym} -400 -280 0 0 {name=p7 lab=ib_cpamp}
C {opin.sym} -400 -260 0 0 {name=p8 lab=icp_ref}
C {opin.sym} -400 -240 0 0 {name=p9 lab=vmid}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {core 10 uA, long for matching} -60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=4 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=bp}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=bn}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {k = 4 against m1} 180 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=R1 W=1 L=35.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=ns}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=vss}
T {sets the core current} 420 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l12 lab=bn}
C {lab_pin.sym} 700 0 0 0 {name=l13 lab=bp}
C {lab_pin.sym} 740 -30 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 740 0 0 0 {name=l15 lab=vdda}
T {pmos unit 10 uA, l = 2 for matching} 660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M4 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l16 lab=bp}
C {lab_pin.sym} 940 0 0 0 {name=l17 lab=bp}
C {lab_pin.sym} 980 -30 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=st}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=pd}
C {lab_pin.sym} 1220 -30 0 0 {name=l22 lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=l23 lab=vdda}
T {weak start-up pull-up} 1140 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M6 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l24 lab=st}
C {lab_pin.sym} 1420 0 0 0 {name=l25 lab=bn}
C {lab_pin.sym} 1460 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l27 lab=vss}
T {clears start-up once running} 1380 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l28 lab=bp}
C {lab_pin.sym} 1660 0 0 0 {name=l29 lab=st}
C {lab_pin.sym} 1700 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l31 lab=vss}
T {start-up kick} 1620 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l32 lab=pdb}
C {lab_pin.sym} -20 240 0 0 {name=l33 lab=pd}
C {lab_pin.sym} 20 210 0 0 {name=l34 lab=vdda}
C {lab_pin.sym} 20 240 0 0 {name=l35 lab=vdda}
T {power-down inverter and clamps} -60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 210 0 0 {name=l36 lab=pdb}
C {lab_pin.sym} 220 240 0 0 {name=l37 lab=pd}
C {lab_pin.sym} 260 270 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 260 240 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 210 0 0 {name=l40 lab=st}
C {lab_pin.sym} 460 240 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 500 270 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l44 lab=bn}
C {lab_pin.sym} 700 240 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 740 270 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 740 240 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l48 lab=bp}
C {lab_pin.sym} 940 240 0 0 {name=l49 lab=pdb}
C {lab_pin.sym} 980 210 0 0 {name=l50 lab=vdda}
C {lab_pin.sym} 980 240 0 0 {name=l51 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l52 lab=bpr}
C {lab_pin.sym} 1180 240 0 0 {name=l53 lab=pdb}
C {lab_pin.sym} 1220 210 0 0 {name=l54 lab=vdda}
C {lab_pin.sym} 1220 240 0 0 {name=l55 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 240 0 0 {name=M14 L=2 W=8 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 270 0 0 {name=l56 lab=ib_vco}
C {lab_pin.sym} 1420 240 0 0 {name=l57 lab=bpr}
C {lab_pin.sym} 1460 210 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 1460 240 0 0 {name=l59 lab=vdda}
T {10 v/r units, 120 uA that barely moves with temperature, so the tank's drift stays small} 1380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=M15 L=2 W=8 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l60 lab=ib_div}
C {lab_pin.sym} 1660 240 0 0 {name=l61 lab=bp}
C {lab_pin.sym} 1700 210 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 1700 240 0 0 {name=l63 lab=vdda}
T {10 units, 100 uA} 1620 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M16 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l64 lab=ib_cmp}
C {lab_pin.sym} -20 480 0 0 {name=l65 lab=bp}
C {lab_pin.sym} 20 450 0 0 {name=l66 lab=vdda}
C {lab_pin.sym} 20 480 0 0 {name=l67 lab=vdda}
T {1 unit, 10 uA} -60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 480 0 0 {name=M17 L=2 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 510 0 0 {name=l68 lab=ib_cpamp}
C {lab_pin.sym} 220 480 0 0 {name=l69 lab=bp}
C {lab_pin.sym} 260 450 0 0 {name=l70 lab=vdda}
C {lab_pin.sym} 260 480 0 0 {name=l71 lab=vdda}
T {2 units, 20 uA} 180 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 480 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 510 0 0 {name=l72 lab=dtop}
C {lab_pin.sym} 460 480 0 0 {name=l73 lab=pd}
C {lab_pin.sym} 500 450 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 500 480 0 0 {name=l75 lab=vdda}
T {wide so its drop is negligible} 420 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 480 0 0 {name=R2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 450 0 0 {name=l76 lab=dtop}
C {lab_pin.sym} 720 510 0 0 {name=l77 lab=vref}
C {lab_pin.sym} 700 480 0 0 {name=l78 lab=vss}
T {equal halves, about 3 uA, set the v/r reference at vdda/2} 660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 480 0 0 {name=R3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 450 0 0 {name=l79 lab=vref}
C {lab_pin.sym} 960 510 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 940 480 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 480 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l82 lab=vmid}
C {lab_pin.sym} 1200 510 0 0 {name=l83 lab=vss}
T {quiets vmid against kickback} 1140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=M19 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 450 0 0 {name=l84 lab=tail}
C {lab_pin.sym} 1420 480 0 0 {name=l85 lab=bn}
C {lab_pin.sym} 1460 510 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1460 480 0 0 {name=l87 lab=vss}
T {amplifier tail 10 uA} 1380 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 480 0 0 {name=M20 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l88 lab=da}
C {lab_pin.sym} 1660 480 0 0 {name=l89 lab=x}
C {lab_pin.sym} 1700 510 0 0 {name=l90 lab=tail}
C {lab_pin.sym} 1700 480 0 0 {name=l91 lab=vss}
T {lvt input pair for tail headroom} 1620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=M21 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l92 lab=bpr}
C {lab_pin.sym} -20 720 0 0 {name=l93 lab=vref}
C {lab_pin.sym} 20 750 0 0 {name=l94 lab=tail}
C {lab_pin.sym} 20 720 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 720 0 0 {name=M22 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 750 0 0 {name=l96 lab=da}
C {lab_pin.sym} 220 720 0 0 {name=l97 lab=da}
C {lab_pin.sym} 260 690 0 0 {name=l98 lab=vdda}
C {lab_pin.sym} 260 720 0 0 {name=l99 lab=vdda}
T {load mirror} 180 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 720 0 0 {name=M23 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 750 0 0 {name=l100 lab=bpr}
C {lab_pin.sym} 460 720 0 0 {name=l101 lab=da}
C {lab_pin.sym} 500 690 0 0 {name=l102 lab=vdda}
C {lab_pin.sym} 500 720 0 0 {name=l103 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 720 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l104 lab=vdda}
C {lab_pin.sym} 720 750 0 0 {name=l105 lab=bpr}
T {dominant pole of the v/r loop} 660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 720 0 0 {name=M24 L=2 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l106 lab=x}
C {lab_pin.sym} 940 720 0 0 {name=l107 lab=bpr}
C {lab_pin.sym} 980 690 0 0 {name=l108 lab=vdda}
C {lab_pin.sym} 980 720 0 0 {name=l109 lab=vdda}
T {lvt units, 25 uA through rref} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 720 0 0 {name=R4 W=1 L=110.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 690 0 0 {name=l110 lab=x}
C {lab_pin.sym} 1200 750 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1180 720 0 0 {name=l112 lab=vss}
T {rref, same width as the filter r} 1140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 720 0 0 {name=M25 L=2 W=8 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l113 lab=icp_ref}
C {lab_pin.sym} 1420 720 0 0 {name=l114 lab=bpr}
C {lab_pin.sym} 1460 690 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 1460 720 0 0 {name=l116 lab=vdda}
T {8 units, 100 uA} 1380 640 0 0 0.2 0.2 {}
C {capa.sym} 1680 720 0 0 {name=cw_bp value=10f}
C {lab_pin.sym} 1680 690 0 0 {name=l117 lab=bp}
C {lab_pin.sym} 1680 750 0 0 {name=l118 lab=vss}
C {capa.sym} 0 960 0 0 {name=cw_bn value=3f}
C {lab_pin.sym} 0 930 0 0 {name=l119 lab=bn}
C {lab_pin.sym} 0 990 0 0 {name=l120 lab=vss}
C {capa.sym} 240 960 0 0 {name=cw_bpr value=6f}
C {lab_pin.sym} 240 930 0 0 {name=l121 lab=bpr}
C {lab_pin.sym} 240 990 0 0 {name=l122 lab=vss}
C {capa.sym} 480 960 0 0 {name=cw_x value=3f}
C {lab_pin.sym} 480 930 0 0 {name=l123 lab=x}
C {lab_pin.sym} 480 990 0 0 {name=l124 lab=vss}
C {capa.sym} 720 960 0 0 {name=cw_vmid value=4f}
C {lab_pin.sym} 720 930 0 0 {name=l125 lab=vmid}
C {lab_pin.sym} 720 990 0 0 {name=l126 lab=vss}
C {capa.sym} 960 960 0 0 {name=cw_st value=1f}
C {lab_pin.sym} 960 930 0 0 {name=l127 lab=st}
C {lab_pin.sym} 960 990 0 0 {name=l128 lab=vss}
C {capa.sym} 1200 960 0 0 {name=cw_pdb value=4f}
C {lab_pin.sym} 1200 930 0 0 {name=l129 lab=pdb}
C {lab_pin.sym} 1200 990 0 0 {name=l130 lab=vss}
T {one unit into the divider adds 0.57 V that rises with temperature} 1380 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=M26 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1230 0 0 {name=l131 lab=vmid}
C {lab_pin.sym} 1420 1200 0 0 {name=l132 lab=bp}
C {lab_pin.sym} 1460 1170 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 1460 1200 0 0 {name=l134 lab=vdda}
T {vmid divider, 68 k thevenin: the larger share of the temperature-rising current steepens vmid to 2.7 mV/C, which the tank needs at its landed amp codes} 1620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1200 0 0 {name=R5 W=0.35 L=598 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1170 0 0 {name=l135 lab=dtop}
C {lab_pin.sym} 1680 1230 0 0 {name=l136 lab=vmid}
C {lab_pin.sym} 1660 1200 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 1200 0 0 {name=R6 W=0.35 L=76.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1170 0 0 {name=l138 lab=vmid}
C {lab_pin.sym} 1920 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1900 1200 0 0 {name=l140 lab=vss}
T {quiets the v/r reference} 2100 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1200 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 1170 0 0 {name=l141 lab=vref}
C {lab_pin.sym} 2160 1230 0 0 {name=l142 lab=vss}
C {capa.sym} 2400 1200 0 0 {name=cw_vref value=4f}
C {lab_pin.sym} 2400 1170 0 0 {name=l143 lab=vref}
C {lab_pin.sym} 2400 1230 0 0 {name=l144 lab=vss}
