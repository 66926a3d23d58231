v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=pd}
C {opin.sym} -400 -320 0 0 {name=p5 lab=fb}
C {opin.sym} -400 -300 0 0 {name=p6 lab=cnt}
T {input inverter, small to keep clk near 7 fF} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} -20 -200 0 0 {name=l4 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=clk}
C {capa.sym} 100 -100 0 0 {name=cw_clk value=1f}
C {lab_pin.sym} 100 -130 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 100 -70 0 0 {name=l10 lab=vss}
C {capa.sym} 100 100 0 0 {name=cw_clkb value=1f}
C {lab_pin.sym} 100 70 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 100 130 0 0 {name=l12 lab=vss}
T {release latch, open while clk is low, so ck never starts with a runt
pull-up and nand pull-down widened for the release edge} 200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} 220 -170 0 0 {name=l14 lab=la}
C {lab_pin.sym} 220 -200 0 0 {name=l15 lab=vddd}
C {lab_pin.sym} 180 -200 0 0 {name=l16 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=la}
C {lab_pin.sym} 220 30 0 0 {name=l18 lab=mb}
C {lab_pin.sym} 220 0 0 0 {name=l19 lab=vddd}
C {lab_pin.sym} 180 0 0 0 {name=l20 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 220 230 0 0 {name=l22 lab=lb}
C {lab_pin.sym} 220 200 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l24 lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l25 lab=lb}
C {lab_pin.sym} 220 430 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l28 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l29 lab=vddd}
C {lab_pin.sym} 420 -170 0 0 {name=l30 lab=lc}
C {lab_pin.sym} 420 -200 0 0 {name=l31 lab=vddd}
C {lab_pin.sym} 380 -200 0 0 {name=l32 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=lc}
C {lab_pin.sym} 420 30 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 420 0 0 0 {name=l35 lab=vddd}
C {lab_pin.sym} 380 0 0 0 {name=l36 lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l37 lab=mb}
C {lab_pin.sym} 420 230 0 0 {name=l38 lab=ld}
C {lab_pin.sym} 420 200 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=ld}
C {lab_pin.sym} 420 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l44 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l45 lab=vddd}
C {lab_pin.sym} 620 -170 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 620 -200 0 0 {name=l47 lab=vddd}
C {lab_pin.sym} 580 -200 0 0 {name=l48 lab=mb}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l49 lab=vddd}
C {lab_pin.sym} 620 30 0 0 {name=l50 lab=hold}
C {lab_pin.sym} 620 0 0 0 {name=l51 lab=vddd}
C {lab_pin.sym} 580 0 0 0 {name=l52 lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN6 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=hold}
C {lab_pin.sym} 620 230 0 0 {name=l54 lab=le}
C {lab_pin.sym} 620 200 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l56 lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN7 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=le}
C {lab_pin.sym} 620 430 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l60 lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l61 lab=vddd}
C {lab_pin.sym} 820 -170 0 0 {name=l62 lab=pdb}
C {lab_pin.sym} 820 -200 0 0 {name=l63 lab=vddd}
C {lab_pin.sym} 780 -200 0 0 {name=l64 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l65 lab=pdb}
C {lab_pin.sym} 820 30 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l68 lab=pd}
C {capa.sym} 800 200 0 0 {name=cw_hold value=0.5f}
C {lab_pin.sym} 800 170 0 0 {name=l69 lab=hold}
C {lab_pin.sym} 800 230 0 0 {name=l70 lab=vss}
C {capa.sym} 800 400 0 0 {name=cw_pd value=2f}
C {lab_pin.sym} 800 370 0 0 {name=l71 lab=pd}
C {lab_pin.sym} 800 430 0 0 {name=l72 lab=vss}
T {clock gate, wide pmos stack for the ck rise
into stage 1 and retimer b} 1000 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP9 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l73 lab=vddd}
C {lab_pin.sym} 1020 -170 0 0 {name=l74 lab=ga}
C {lab_pin.sym} 1020 -200 0 0 {name=l75 lab=vddd}
C {lab_pin.sym} 980 -200 0 0 {name=l76 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP10 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l77 lab=ga}
C {lab_pin.sym} 1020 30 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 1020 0 0 0 {name=l79 lab=vddd}
C {lab_pin.sym} 980 0 0 0 {name=l80 lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN9 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l81 lab=ck}
C {lab_pin.sym} 1020 230 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l84 lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN10 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l85 lab=ck}
C {lab_pin.sym} 1020 430 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l88 lab=hold}
C {capa.sym} 1200 0 0 0 {name=cw_ck value=2f}
C {lab_pin.sym} 1200 -30 0 0 {name=l89 lab=ck}
C {lab_pin.sym} 1200 30 0 0 {name=l90 lab=vss}
T {stage 1, 800 MHz, wide y and q paths for 2 GHz at ss_hot} 1600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MP11 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l91 lab=vddd}
C {lab_pin.sym} 1620 -170 0 0 {name=l92 lab=x1_a}
C {lab_pin.sym} 1620 -200 0 0 {name=l93 lab=vddd}
C {lab_pin.sym} 1580 -200 0 0 {name=l94 lab=q1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP12 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l95 lab=x1_a}
C {lab_pin.sym} 1620 30 0 0 {name=l96 lab=x1}
C {lab_pin.sym} 1620 0 0 0 {name=l97 lab=vddd}
C {lab_pin.sym} 1580 0 0 0 {name=l98 lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l99 lab=x1}
C {lab_pin.sym} 1620 230 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l102 lab=q1}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MP13 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l103 lab=vddd}
C {lab_pin.sym} 1820 -170 0 0 {name=l104 lab=y1}
C {lab_pin.sym} 1820 -200 0 0 {name=l105 lab=vddd}
C {lab_pin.sym} 1780 -200 0 0 {name=l106 lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN12 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l107 lab=y1}
C {lab_pin.sym} 1820 30 0 0 {name=l108 lab=y1_a}
C {lab_pin.sym} 1820 0 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l110 lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN13 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l111 lab=y1_a}
C {lab_pin.sym} 1820 230 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l114 lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MP14 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l115 lab=vddd}
C {lab_pin.sym} 2020 -170 0 0 {name=l116 lab=q1}
C {lab_pin.sym} 2020 -200 0 0 {name=l117 lab=vddd}
C {lab_pin.sym} 1980 -200 0 0 {name=l118 lab=y1}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN14 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l119 lab=q1}
C {lab_pin.sym} 2020 30 0 0 {name=l120 lab=q1_a}
C {lab_pin.sym} 2020 0 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l122 lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MN15 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l123 lab=q1_a}
C {lab_pin.sym} 2020 230 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l126 lab=y1}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MN16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l127 lab=q1}
C {lab_pin.sym} 2020 430 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l130 lab=pd}
C {capa.sym} 2200 -200 0 0 {name=cw_x1 value=0.3f}
C {lab_pin.sym} 2200 -230 0 0 {name=l131 lab=x1}
C {lab_pin.sym} 2200 -170 0 0 {name=l132 lab=vss}
C {capa.sym} 2200 0 0 0 {name=cw_y1 value=0.3f}
C {lab_pin.sym} 2200 -30 0 0 {name=l133 lab=y1}
C {lab_pin.sym} 2200 30 0 0 {name=l134 lab=vss}
C {capa.sym} 2200 200 0 0 {name=cw_q1 value=1f}
C {lab_pin.sym} 2200 170 0 0 {name=l135 lab=q1}
C {lab_pin.sym} 2200 230 0 0 {name=l136 lab=vss}
T {stage 2, 400 MHz, as stage 1 to shorten the ripple} 2400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MP15 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l137 lab=vddd}
C {lab_pin.sym} 2420 -170 0 0 {name=l138 lab=x2_a}
C {lab_pin.sym} 2420 -200 0 0 {name=l139 lab=vddd}
C {lab_pin.sym} 2380 -200 0 0 {name=l140 lab=q2}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP16 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l141 lab=x2_a}
C {lab_pin.sym} 2420 30 0 0 {name=l142 lab=x2}
C {lab_pin.sym} 2420 0 0 0 {name=l143 lab=vddd}
C {lab_pin.sym} 2380 0 0 0 {name=l144 lab=q1}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MN17 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l145 lab=x2}
C {lab_pin.sym} 2420 230 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l148 lab=q2}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MP17 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l149 lab=vddd}
C {lab_pin.sym} 2620 -170 0 0 {name=l150 lab=y2}
C {lab_pin.sym} 2620 -200 0 0 {name=l151 lab=vddd}
C {lab_pin.sym} 2580 -200 0 0 {name=l152 lab=q1}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MN18 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l153 lab=y2}
C {lab_pin.sym} 2620 30 0 0 {name=l154 lab=y2_a}
C {lab_pin.sym} 2620 0 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2580 0 0 0 {name=l156 lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MN19 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l157 lab=y2_a}
C {lab_pin.sym} 2620 230 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2620 200 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2580 200 0 0 {name=l160 lab=q1}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MP18 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l161 lab=vddd}
C {lab_pin.sym} 2820 -170 0 0 {name=l162 lab=q2}
C {lab_pin.sym} 2820 -200 0 0 {name=l163 lab=vddd}
C {lab_pin.sym} 2780 -200 0 0 {name=l164 lab=y2}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MN20 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l165 lab=q2}
C {lab_pin.sym} 2820 30 0 0 {name=l166 lab=q2_a}
C {lab_pin.sym} 2820 0 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l168 lab=q1}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MN21 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l169 lab=q2_a}
C {lab_pin.sym} 2820 230 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 2820 200 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2780 200 0 0 {name=l172 lab=y2}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MN22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l173 lab=q2}
C {lab_pin.sym} 2820 430 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2780 400 0 0 {name=l176 lab=pd}
C {capa.sym} 3000 -200 0 0 {name=cw_x2 value=0.3f}
C {lab_pin.sym} 3000 -230 0 0 {name=l177 lab=x2}
C {lab_pin.sym} 3000 -170 0 0 {name=l178 lab=vss}
C {capa.sym} 3000 0 0 0 {name=cw_y2 value=0.3f}
C {lab_pin.sym} 3000 -30 0 0 {name=l179 lab=y2}
C {lab_pin.sym} 3000 30 0 0 {name=l180 lab=vss}
C {capa.sym} 3000 200 0 0 {name=cw_q2 value=1f}
C {lab_pin.sym} 3000 170 0 0 {name=l181 lab=q2}
C {lab_pin.sym} 3000 230 0 0 {name=l182 lab=vss}
T {stage 3, 200 MHz, two thirds width} 3200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MP19 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l183 lab=vddd}
C {lab_pin.sym} 3220 -170 0 0 {name=l184 lab=x3_a}
C {lab_pin.sym} 3220 -200 0 0 {name=l185 lab=vddd}
C {lab_pin.sym} 3180 -200 0 0 {name=l186 lab=q3}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l187 lab=x3_a}
C {lab_pin.sym} 3220 30 0 0 {name=l188 lab=x3}
C {lab_pin.sym} 3220 0 0 0 {name=l189 lab=vddd}
C {lab_pin.sym} 3180 0 0 0 {name=l190 lab=q2}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MN23 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l191 lab=x3}
C {lab_pin.sym} 3220 230 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 3220 200 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 3180 200 0 0 {name=l194 lab=q3}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -200 0 0 {name=MP21 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 0 {name=l195 lab=vddd}
C {lab_pin.sym} 3420 -170 0 0 {name=l196 lab=y3}
C {lab_pin.sym} 3420 -200 0 0 {name=l197 lab=vddd}
C {lab_pin.sym} 3380 -200 0 0 {name=l198 lab=q2}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MN24 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l199 lab=y3}
C {lab_pin.sym} 3420 30 0 0 {name=l200 lab=y3_a}
C {lab_pin.sym} 3420 0 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 3380 0 0 0 {name=l202 lab=x3}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MN25 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 0 {name=l203 lab=y3_a}
C {lab_pin.sym} 3420 230 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 3420 200 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 3380 200 0 0 {name=l206 lab=q2}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MP22 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l207 lab=vddd}
C {lab_pin.sym} 3620 -170 0 0 {name=l208 lab=q3}
C {lab_pin.sym} 3620 -200 0 0 {name=l209 lab=vddd}
C {lab_pin.sym} 3580 -200 0 0 {name=l210 lab=y3}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MN26 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l211 lab=q3}
C {lab_pin.sym} 3620 30 0 0 {name=l212 lab=q3_a}
C {lab_pin.sym} 3620 0 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 3580 0 0 0 {name=l214 lab=q2}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MN27 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l215 lab=q3_a}
C {lab_pin.sym} 3620 230 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 3620 200 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 3580 200 0 0 {name=l218 lab=y3}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MN28 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l219 lab=q3}
C {lab_pin.sym} 3620 430 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 3620 400 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 3580 400 0 0 {name=l222 lab=pd}
C {capa.sym} 3800 -200 0 0 {name=cw_x3 value=0.3f}
C {lab_pin.sym} 3800 -230 0 0 {name=l223 lab=x3}
C {lab_pin.sym} 3800 -170 0 0 {name=l224 lab=vss}
C {capa.sym} 3800 0 0 0 {name=cw_y3 value=0.3f}
C {lab_pin.sym} 3800 -30 0 0 {name=l225 lab=y3}
C {lab_pin.sym} 3800 30 0 0 {name=l226 lab=vss}
C {capa.sym} 3800 200 0 0 {name=cw_q3 value=1f}
C {lab_pin.sym} 3800 170 0 0 {name=l227 lab=q3}
C {lab_pin.sym} 3800 230 0 0 {name=l228 lab=vss}
T {stage 4, 100 MHz, two thirds width} 4000 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=MP23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 0 {name=l229 lab=vddd}
C {lab_pin.sym} 4020 -170 0 0 {name=l230 lab=x4_a}
C {lab_pin.sym} 4020 -200 0 0 {name=l231 lab=vddd}
C {lab_pin.sym} 3980 -200 0 0 {name=l232 lab=q4}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MP24 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l233 lab=x4_a}
C {lab_pin.sym} 4020 30 0 0 {name=l234 lab=x4}
C {lab_pin.sym} 4020 0 0 0 {name=l235 lab=vddd}
C {lab_pin.sym} 3980 0 0 0 {name=l236 lab=q3}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MN29 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 0 {name=l237 lab=x4}
C {lab_pin.sym} 4020 230 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 4020 200 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 3980 200 0 0 {name=l240 lab=q4}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -200 0 0 {name=MP25 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 0 {name=l241 lab=vddd}
C {lab_pin.sym} 4220 -170 0 0 {name=l242 lab=y4}
C {lab_pin.sym} 4220 -200 0 0 {name=l243 lab=vddd}
C {lab_pin.sym} 4180 -200 0 0 {name=l244 lab=q3}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MN30 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l245 lab=y4}
C {lab_pin.sym} 4220 30 0 0 {name=l246 lab=y4_a}
C {lab_pin.sym} 4220 0 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 4180 0 0 0 {name=l248 lab=x4}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MN31 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 0 {name=l249 lab=y4_a}
C {lab_pin.sym} 4220 230 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 4220 200 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 4180 200 0 0 {name=l252 lab=q3}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -200 0 0 {name=MP26 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 0 {name=l253 lab=vddd}
C {lab_pin.sym} 4420 -170 0 0 {name=l254 lab=q4}
C {lab_pin.sym} 4420 -200 0 0 {name=l255 lab=vddd}
C {lab_pin.sym} 4380 -200 0 0 {name=l256 lab=y4}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=MN32 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=l257 lab=q4}
C {lab_pin.sym} 4420 30 0 0 {name=l258 lab=q4_a}
C {lab_pin.sym} 4420 0 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 4380 0 0 0 {name=l260 lab=q3}
C {sky130_fd_pr/nfet_01v8.sym} 4400 200 0 0 {name=MN33 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 170 0 0 {name=l261 lab=q4_a}
C {lab_pin.sym} 4420 230 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 4420 200 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 4380 200 0 0 {name=l264 lab=y4}
C {sky130_fd_pr/nfet_01v8.sym} 4400 400 0 0 {name=MN34 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 370 0 0 {name=l265 lab=q4}
C {lab_pin.sym} 4420 430 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 4420 400 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 4380 400 0 0 {name=l268 lab=pd}
C {capa.sym} 4600 -200 0 0 {name=cw_x4 value=0.3f}
C {lab_pin.sym} 4600 -230 0 0 {name=l269 lab=x4}
C {lab_pin.sym} 4600 -170 0 0 {name=l270 lab=vss}
C {capa.sym} 4600 0 0 0 {name=cw_y4 value=0.3f}
C {lab_pin.sym} 4600 -30 0 0 {name=l271 lab=y4}
C {lab_pin.sym} 4600 30 0 0 {name=l272 lab=vss}
C {capa.sym} 4600 200 0 0 {name=cw_q4 value=1f}
C {lab_pin.sym} 4600 170 0 0 {name=l273 lab=q4}
C {lab_pin.sym} 4600 230 0 0 {name=l274 lab=vss}
T {reset devices are minimum width because pd stops every clock first,
so each one only holds a node whose own drivers are off} 1600 440 0 0 0.2 0.2 {}
T {retimer a samples q4 on q1 rising, so the ripple of stages 2 to 4
has a whole 1.25 ns period to settle, small since q4 moves every 10 ns} 1600 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MP27 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l275 lab=vddd}
C {lab_pin.sym} 1620 830 0 0 {name=l276 lab=xa_a}
C {lab_pin.sym} 1620 800 0 0 {name=l277 lab=vddd}
C {lab_pin.sym} 1580 800 0 0 {name=l278 lab=q4}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MP28 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l279 lab=xa_a}
C {lab_pin.sym} 1620 1030 0 0 {name=l280 lab=xa}
C {lab_pin.sym} 1620 1000 0 0 {name=l281 lab=vddd}
C {lab_pin.sym} 1580 1000 0 0 {name=l282 lab=q1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MN35 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l283 lab=xa}
C {lab_pin.sym} 1620 1230 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l286 lab=q4}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MP29 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l287 lab=vddd}
C {lab_pin.sym} 1820 830 0 0 {name=l288 lab=ya}
C {lab_pin.sym} 1820 800 0 0 {name=l289 lab=vddd}
C {lab_pin.sym} 1780 800 0 0 {name=l290 lab=q1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MN36 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l291 lab=ya}
C {lab_pin.sym} 1820 1030 0 0 {name=l292 lab=ya_a}
C {lab_pin.sym} 1820 1000 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1780 1000 0 0 {name=l294 lab=xa}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MN37 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l295 lab=ya_a}
C {lab_pin.sym} 1820 1230 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1780 1200 0 0 {name=l298 lab=q1}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MP30 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l299 lab=vddd}
C {lab_pin.sym} 2020 830 0 0 {name=l300 lab=qa}
C {lab_pin.sym} 2020 800 0 0 {name=l301 lab=vddd}
C {lab_pin.sym} 1980 800 0 0 {name=l302 lab=ya}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MN38 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l303 lab=qa}
C {lab_pin.sym} 2020 1030 0 0 {name=l304 lab=qa_a}
C {lab_pin.sym} 2020 1000 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l306 lab=q1}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN39 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l307 lab=qa_a}
C {lab_pin.sym} 2020 1230 0 0 {name=l308 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=l310 lab=ya}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MP31 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l311 lab=vddd}
C {lab_pin.sym} 2020 1430 0 0 {name=l312 lab=qa}
C {lab_pin.sym} 2020 1400 0 0 {name=l313 lab=vddd}
C {lab_pin.sym} 1980 1400 0 0 {name=l314 lab=pdb}
C {capa.sym} 2200 800 0 0 {name=cw_xa value=0.3f}
C {lab_pin.sym} 2200 770 0 0 {name=l315 lab=xa}
C {lab_pin.sym} 2200 830 0 0 {name=l316 lab=vss}
C {capa.sym} 2200 1000 0 0 {name=cw_ya value=0.3f}
C {lab_pin.sym} 2200 970 0 0 {name=l317 lab=ya}
C {lab_pin.sym} 2200 1030 0 0 {name=l318 lab=vss}
C {capa.sym} 2200 1200 0 0 {name=cw_qa value=1f}
C {lab_pin.sym} 2200 1170 0 0 {name=l319 lab=qa}
C {lab_pin.sym} 2200 1230 0 0 {name=l320 lab=vss}
T {retimer b samples qa on ck rising, so fb keeps only the ck delay and one flop
qa settles 145 to 320 ps after ck at every corner, well inside the 625 ps period} 2400 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MP32 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l321 lab=vddd}
C {lab_pin.sym} 2420 830 0 0 {name=l322 lab=xb_a}
C {lab_pin.sym} 2420 800 0 0 {name=l323 lab=vddd}
C {lab_pin.sym} 2380 800 0 0 {name=l324 lab=qa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=MP33 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l325 lab=xb_a}
C {lab_pin.sym} 2420 1030 0 0 {name=l326 lab=xb}
C {lab_pin.sym} 2420 1000 0 0 {name=l327 lab=vddd}
C {lab_pin.sym} 2380 1000 0 0 {name=l328 lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MN40 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l329 lab=xb}
C {lab_pin.sym} 2420 1230 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 2380 1200 0 0 {name=l332 lab=qa}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=MP34 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l333 lab=vddd}
C {lab_pin.sym} 2620 830 0 0 {name=l334 lab=yb}
C {lab_pin.sym} 2620 800 0 0 {name=l335 lab=vddd}
C {lab_pin.sym} 2580 800 0 0 {name=l336 lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=MN41 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 970 0 0 {name=l337 lab=yb}
C {lab_pin.sym} 2620 1030 0 0 {name=l338 lab=yb_a}
C {lab_pin.sym} 2620 1000 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 2580 1000 0 0 {name=l340 lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1200 0 0 {name=MN42 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l341 lab=yb_a}
C {lab_pin.sym} 2620 1230 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 2620 1200 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 2580 1200 0 0 {name=l344 lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=MP35 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l345 lab=vddd}
C {lab_pin.sym} 2820 830 0 0 {name=l346 lab=qb}
C {lab_pin.sym} 2820 800 0 0 {name=l347 lab=vddd}
C {lab_pin.sym} 2780 800 0 0 {name=l348 lab=yb}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=MN43 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l349 lab=qb}
C {lab_pin.sym} 2820 1030 0 0 {name=l350 lab=qb_a}
C {lab_pin.sym} 2820 1000 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 2780 1000 0 0 {name=l352 lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MN44 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l353 lab=qb_a}
C {lab_pin.sym} 2820 1230 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 2820 1200 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 2780 1200 0 0 {name=l356 lab=yb}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1400 0 0 {name=MN45 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 0 {name=l357 lab=qb}
C {lab_pin.sym} 2820 1430 0 0 {name=l358 lab=vss}
C {lab_pin.sym} 2820 1400 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 2780 1400 0 0 {name=l360 lab=pd}
C {capa.sym} 3000 800 0 0 {name=cw_xb value=0.3f}
C {lab_pin.sym} 3000 770 0 0 {name=l361 lab=xb}
C {lab_pin.sym} 3000 830 0 0 {name=l362 lab=vss}
C {capa.sym} 3000 1000 0 0 {name=cw_yb value=0.3f}
C {lab_pin.sym} 3000 970 0 0 {name=l363 lab=yb}
C {lab_pin.sym} 3000 1030 0 0 {name=l364 lab=vss}
C {capa.sym} 3000 1200 0 0 {name=cw_qb value=1f}
C {lab_pin.sym} 3000 1170 0 0 {name=l365 lab=qb}
C {lab_pin.sym} 3000 1230 0 0 {name=l366 lab=vss}
T {output drivers for a dfrtp clk, a buf_2 and the route} 3200 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=MP36 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l367 lab=vddd}
C {lab_pin.sym} 3220 830 0 0 {name=l368 lab=fbb}
C {lab_pin.sym} 3220 800 0 0 {name=l369 lab=vddd}
C {lab_pin.sym} 3180 800 0 0 {name=l370 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1000 0 0 {name=MN46 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 970 0 0 {name=l371 lab=fbb}
C {lab_pin.sym} 3220 1030 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 3220 1000 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 3180 1000 0 0 {name=l374 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 3400 800 0 0 {name=MP37 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 770 0 0 {name=l375 lab=vddd}
C {lab_pin.sym} 3420 830 0 0 {name=l376 lab=fb}
C {lab_pin.sym} 3420 800 0 0 {name=l377 lab=vddd}
C {lab_pin.sym} 3380 800 0 0 {name=l378 lab=fbb}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1000 0 0 {name=MN47 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 970 0 0 {name=l379 lab=fb}
C {lab_pin.sym} 3420 1030 0 0 {name=l380 lab=vss}
C {lab_pin.sym} 3420 1000 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 3380 1000 0 0 {name=l382 lab=fbb}
C {sky130_fd_pr/pfet_01v8.sym} 3600 800 0 0 {name=MP38 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l383 lab=vddd}
C {lab_pin.sym} 3620 830 0 0 {name=l384 lab=cntb}
C {lab_pin.sym} 3620 800 0 0 {name=l385 lab=vddd}
C {lab_pin.sym} 3580 800 0 0 {name=l386 lab=q3}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1000 0 0 {name=MN48 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 970 0 0 {name=l387 lab=cntb}
C {lab_pin.sym} 3620 1030 0 0 {name=l388 lab=vss}
C {lab_pin.sym} 3620 1000 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 3580 1000 0 0 {name=l390 lab=q3}
C {sky130_fd_pr/pfet_01v8.sym} 3800 800 0 0 {name=MP39 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 770 0 0 {name=l391 lab=vddd}
C {lab_pin.sym} 3820 830 0 0 {name=l392 lab=cnt}
C {lab_pin.sym} 3820 800 0 0 {name=l393 lab=vddd}
C {lab_pin.sym} 3780 800 0 0 {name=l394 lab=cntb}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1000 0 0 {name=MN49 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 970 0 0 {name=l395 lab=cnt}
C {lab_pin.sym} 3820 1030 0 0 {name=l396 lab=vss}
C {lab_pin.sym} 3820 1000 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 3780 1000 0 0 {name=l398 lab=cntb}
C {capa.sym} 4000 600 0 0 {name=cw_fbb value=0.3f}
C {lab_pin.sym} 4000 570 0 0 {name=l399 lab=fbb}
C {lab_pin.sym} 4000 630 0 0 {name=l400 lab=vss}
C {capa.sym} 4000 800 0 0 {name=cw_fb value=3f}
C {lab_pin.sym} 4000 770 0 0 {name=l401 lab=fb}
C {lab_pin.sym} 4000 830 0 0 {name=l402 lab=vss}
C {capa.sym} 4000 1000 0 0 {name=cw_cntb value=0.3f}
C {lab_pin.sym} 4000 970 0 0 {name=l403 lab=cntb}
C {lab_pin.sym} 4000 1030 0 0 {name=l404 lab=vss}
C {capa.sym} 4000 1200 0 0 {name=cw_cnt value=3f}
C {lab_pin.sym} 4000 1170 0 0 {name=l405 lab=cnt}
C {lab_pin.sym} 4000 1230 0 0 {name=l406 lab=vss}
