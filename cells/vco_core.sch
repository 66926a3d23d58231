v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=band0}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=band1}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=band2}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=band3}
C {ipin.sym} -600 -430 0 0 {name=p16 lab=band4}
C {ipin.sym} -600 -420 0 0 {name=p10 lab=amp0}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=amp1}
C {ipin.sym} -600 -380 0 0 {name=p12 lab=amp2}
C {ipin.sym} -600 -360 0 0 {name=p13 lab=amp3}
C {ipin.sym} -600 -340 0 0 {name=p14 lab=ib}
C {ipin.sym} -600 -320 0 0 {name=p15 lab=pd}
C {ipin.sym} -600 -300 0 0 {name=p17 lab=settle}
T {pmos about 1.8x nmos for a symmetric swing; nmos fingers 2.8 um} -60 -240 0 0 0.2 0.2 {}
T {half of each nmos is lvt, so the stack starts from rest at ss, 1.71 V and -40 C, where the standard pairs need the whole supply} 340 -20 0 0 0.2 0.2 {}
T {lvt at l = 0.18: the same start-up gm as 0.15 and half its extra drift with temperature} 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.15 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP2 L=0.15 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 220 -70 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=33.6 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN2 L=0.15 W=33.6 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MN1L L=0.18 W=33.6 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l9l lab=outp}
C {lab_pin.sym} 380 100 0 0 {name=l10l lab=outn}
C {lab_pin.sym} 420 130 0 0 {name=l11l lab=tail}
C {lab_pin.sym} 420 100 0 0 {name=l12l lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MN2L L=0.18 W=33.6 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l13l lab=outn}
C {lab_pin.sym} 580 100 0 0 {name=l14l lab=outp}
C {lab_pin.sym} 620 130 0 0 {name=l15l lab=tail}
C {lab_pin.sym} 620 100 0 0 {name=l16l lab=vss}
T {ib diode and copy at the shared l = 1 density} -60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MD L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l17 lab=ib}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 20 530 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 500 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 470 0 0 {name=l21 lab=ib}
C {lab_pin.sym} -220 500 0 0 {name=l22 lab=pd}
C {lab_pin.sym} -180 530 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -180 500 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MX L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 180 500 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 220 530 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPX L=0.5 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPY L=0.5 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=vdda}
T {tail units short and wide for low vov under the pair} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MDT L=0.25 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 380 500 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 420 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MBD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 580 500 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 620 530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l44 lab=vss}
T {rc on the tail gate line, corner 15 kHz, well under the 1.9 MHz loop bandwidth, filters the mirror's flicker} 340 900 0 0 0.2 0.2 {}
T {1.1 meg and 9 pF, because the resistor's own noise above the corner falls as 1 / (r c^2)} 340 930 0 0 0.2 0.2 {}
T {high_po, not xhigh_po, whose voltage-dependent body is silent in .noise} 340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1100 0 0 {name=RT L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1070 0 0 {name=l412 lab=nbias}
C {lab_pin.sym} 400 1130 0 0 {name=l413 lab=ngate}
C {lab_pin.sym} 380 1100 0 0 {name=l414 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=CT model=cap_mim_m3_1 W=30 L=25 MF=6 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l415 lab=ngate}
C {lab_pin.sym} 600 1130 0 0 {name=l416 lab=vss}
T {settle shorts rt while the amp trim steps; w = 8 for 0.4 % left 200 ns after a step at ss_cold, where body effect leaves it little overdrive} 740 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MTB L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l417 lab=nbias}
C {lab_pin.sym} 780 1100 0 0 {name=l418 lab=settle}
C {lab_pin.sym} 820 1130 0 0 {name=l419 lab=ngate}
C {lab_pin.sym} 820 1100 0 0 {name=l420 lab=vss}
T {tail 15 units plus 2 4 8 16 by the amp bits} 740 340 0 0 0.2 0.2 {}
T {pass and clamp switches pick each trim gate} 940 640 0 0 0.2 0.2 {}
T {pass gates widen with their units, because their channel noise reaches the trim gates after the filter; the 8 and 16 unit ones got 2 and 4 um} 940 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MT L=0.25 W=10 nf=1 mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 780 500 0 0 {name=l46 lab=ngate}
C {lab_pin.sym} 820 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MT0 L=0.25 W=10 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 980 500 0 0 {name=l50 lab=tg0}
C {lab_pin.sym} 1020 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MG0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l53 lab=ngate}
C {lab_pin.sym} 1180 500 0 0 {name=l54 lab=amp0}
C {lab_pin.sym} 1220 530 0 0 {name=l55 lab=tg0}
C {lab_pin.sym} 1220 500 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MZ0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l57 lab=tg0}
C {lab_pin.sym} 1180 700 0 0 {name=l58 lab=ampb0}
C {lab_pin.sym} 1220 730 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 760 0 0 {name=MPIA0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 980 760 0 0 {name=l62 lab=amp0}
C {lab_pin.sym} 1020 790 0 0 {name=l63 lab=ampb0}
C {lab_pin.sym} 1020 760 0 0 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 860 0 0 {name=MNIA0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l65 lab=ampb0}
C {lab_pin.sym} 980 860 0 0 {name=l66 lab=amp0}
C {lab_pin.sym} 1020 890 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 860 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MT1 L=0.25 W=10 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 1380 500 0 0 {name=l70 lab=tg1}
C {lab_pin.sym} 1420 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1420 500 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l73 lab=ngate}
C {lab_pin.sym} 1580 500 0 0 {name=l74 lab=amp1}
C {lab_pin.sym} 1620 530 0 0 {name=l75 lab=tg1}
C {lab_pin.sym} 1620 500 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MZ1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l77 lab=tg1}
C {lab_pin.sym} 1580 700 0 0 {name=l78 lab=ampb1}
C {lab_pin.sym} 1620 730 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 760 0 0 {name=MPIA1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 730 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 1380 760 0 0 {name=l82 lab=amp1}
C {lab_pin.sym} 1420 790 0 0 {name=l83 lab=ampb1}
C {lab_pin.sym} 1420 760 0 0 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 860 0 0 {name=MNIA1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l85 lab=ampb1}
C {lab_pin.sym} 1380 860 0 0 {name=l86 lab=amp1}
C {lab_pin.sym} 1420 890 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1420 860 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MT2 L=0.25 W=10 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 1780 500 0 0 {name=l90 lab=tg2}
C {lab_pin.sym} 1820 530 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 500 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MG2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l93 lab=ngate}
C {lab_pin.sym} 1980 500 0 0 {name=l94 lab=amp2}
C {lab_pin.sym} 2020 530 0 0 {name=l95 lab=tg2}
C {lab_pin.sym} 2020 500 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MZ2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l97 lab=tg2}
C {lab_pin.sym} 1980 700 0 0 {name=l98 lab=ampb2}
C {lab_pin.sym} 2020 730 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2020 700 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 760 0 0 {name=MPIA2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 730 0 0 {name=l101 lab=vdda}
C {lab_pin.sym} 1780 760 0 0 {name=l102 lab=amp2}
C {lab_pin.sym} 1820 790 0 0 {name=l103 lab=ampb2}
C {lab_pin.sym} 1820 760 0 0 {name=l104 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 860 0 0 {name=MNIA2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l105 lab=ampb2}
C {lab_pin.sym} 1780 860 0 0 {name=l106 lab=amp2}
C {lab_pin.sym} 1820 890 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1820 860 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MT3 L=0.25 W=10 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 2180 500 0 0 {name=l110 lab=tg3}
C {lab_pin.sym} 2220 530 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2220 500 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MG3 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l113 lab=ngate}
C {lab_pin.sym} 2380 500 0 0 {name=l114 lab=amp3}
C {lab_pin.sym} 2420 530 0 0 {name=l115 lab=tg3}
C {lab_pin.sym} 2420 500 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MZ3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l117 lab=tg3}
C {lab_pin.sym} 2380 700 0 0 {name=l118 lab=ampb3}
C {lab_pin.sym} 2420 730 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2420 700 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 760 0 0 {name=MPIA3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 730 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 2180 760 0 0 {name=l122 lab=amp3}
C {lab_pin.sym} 2220 790 0 0 {name=l123 lab=ampb3}
C {lab_pin.sym} 2220 760 0 0 {name=l124 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2200 860 0 0 {name=MNIA3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l125 lab=ampb3}
C {lab_pin.sym} 2180 860 0 0 {name=l126 lab=amp3}
C {lab_pin.sym} 2220 890 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2220 860 0 0 {name=l128 lab=vss}
T {three varactor groups biased 0.6 V apart flatten kvco over the window, w = 2.28 keeps it under 100 MHz/V at ff_hot} 2340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -100 0 0 {name=CC0P model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 0 {name=l129 lab=outp}
C {lab_pin.sym} 2400 -70 0 0 {name=l130 lab=vg0p}
C {sky130_fd_pr/cap_var_lvt.sym} 2400 100 0 0 {name=CV0P[24:0] model=cap_var_lvt W=2.28 L=0.25 VM=1 spiceprefix=X}
C {lab_pin.sym} 2400 70 0 0 {name=l131 lab=vg0p}
C {lab_pin.sym} 2400 130 0 0 {name=l132 lab=vctrl}
C {lab_pin.sym} 2360 120 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 300 0 0 {name=RG0P L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 270 0 0 {name=l134 lab=vg0p}
C {lab_pin.sym} 2500 330 0 0 {name=l135 lab=vbl}
C {lab_pin.sym} 2480 300 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -100 0 0 {name=CC0N model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -130 0 0 {name=l137 lab=outn}
C {lab_pin.sym} 2700 -70 0 0 {name=l138 lab=vg0n}
C {sky130_fd_pr/cap_var_lvt.sym} 2700 100 0 0 {name=CV0N[24:0] model=cap_var_lvt W=2.28 L=0.25 VM=1 spiceprefix=X}
C {lab_pin.sym} 2700 70 0 0 {name=l139 lab=vg0n}
C {lab_pin.sym} 2700 130 0 0 {name=l140 lab=vctrl}
C {lab_pin.sym} 2660 120 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 300 0 0 {name=RG0N L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 270 0 0 {name=l142 lab=vg0n}
C {lab_pin.sym} 2800 330 0 0 {name=l143 lab=vbl}
C {lab_pin.sym} 2780 300 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -100 0 0 {name=CC1P model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -130 0 0 {name=l145 lab=outp}
C {lab_pin.sym} 3000 -70 0 0 {name=l146 lab=vg1p}
C {sky130_fd_pr/cap_var_lvt.sym} 3000 100 0 0 {name=CV1P[24:0] model=cap_var_lvt W=2.28 L=0.25 VM=1 spiceprefix=X}
C {lab_pin.sym} 3000 70 0 0 {name=l147 lab=vg1p}
C {lab_pin.sym} 3000 130 0 0 {name=l148 lab=vctrl}
C {lab_pin.sym} 2960 120 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 300 0 0 {name=RG1P L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3100 270 0 0 {name=l150 lab=vg1p}
C {lab_pin.sym} 3100 330 0 0 {name=l151 lab=vbm}
C {lab_pin.sym} 3080 300 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -100 0 0 {name=CC1N model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -130 0 0 {name=l153 lab=outn}
C {lab_pin.sym} 3300 -70 0 0 {name=l154 lab=vg1n}
C {sky130_fd_pr/cap_var_lvt.sym} 3300 100 0 0 {name=CV1N[24:0] model=cap_var_lvt W=2.28 L=0.25 VM=1 spiceprefix=X}
C {lab_pin.sym} 3300 70 0 0 {name=l155 lab=vg1n}
C {lab_pin.sym} 3300 130 0 0 {name=l156 lab=vctrl}
C {lab_pin.sym} 3260 120 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 300 0 0 {name=RG1N L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3400 270 0 0 {name=l158 lab=vg1n}
C {lab_pin.sym} 3400 330 0 0 {name=l159 lab=vbm}
C {lab_pin.sym} 3380 300 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -100 0 0 {name=CC2P model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -130 0 0 {name=l161 lab=outp}
C {lab_pin.sym} 3600 -70 0 0 {name=l162 lab=vg2p}
C {sky130_fd_pr/cap_var_lvt.sym} 3600 100 0 0 {name=CV2P[24:0] model=cap_var_lvt W=2.28 L=0.25 VM=1 spiceprefix=X}
C {lab_pin.sym} 3600 70 0 0 {name=l163 lab=vg2p}
C {lab_pin.sym} 3600 130 0 0 {name=l164 lab=vctrl}
C {lab_pin.sym} 3560 120 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 300 0 0 {name=RG2P L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3700 270 0 0 {name=l166 lab=vg2p}
C {lab_pin.sym} 3700 330 0 0 {name=l167 lab=vdda}
C {lab_pin.sym} 3680 300 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -100 0 0 {name=CC2N model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 -130 0 0 {name=l169 lab=outn}
C {lab_pin.sym} 3900 -70 0 0 {name=l170 lab=vg2n}
C {sky130_fd_pr/cap_var_lvt.sym} 3900 100 0 0 {name=CV2N[24:0] model=cap_var_lvt W=2.28 L=0.25 VM=1 spiceprefix=X}
C {lab_pin.sym} 3900 70 0 0 {name=l171 lab=vg2n}
C {lab_pin.sym} 3900 130 0 0 {name=l172 lab=vctrl}
C {lab_pin.sym} 3860 120 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 300 0 0 {name=RG2N L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 270 0 0 {name=l174 lab=vg2n}
C {lab_pin.sym} 4000 330 0 0 {name=l175 lab=vdda}
C {lab_pin.sym} 3980 300 0 0 {name=l176 lab=vss}
T {25 single units as an instance array, as drawn; the kit symbol writes VM as m too, which the lvs reads differently} 2340 -200 0 0 0.2 0.2 {}
T {ac coupling 5x the varactor, rg for 3 ns bias settling} 2440 380 0 0 0.2 0.2 {}
T {gate bias taps at 2/3 and 1/3 of vdda, pd opens the string} 2340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 800 0 0 {name=RD2 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 770 0 0 {name=l177 lab=vdda}
C {lab_pin.sym} 2400 830 0 0 {name=l178 lab=vbm}
C {lab_pin.sym} 2380 800 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 800 0 0 {name=RD1 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 770 0 0 {name=l180 lab=vbm}
C {lab_pin.sym} 2600 830 0 0 {name=l181 lab=vbl}
C {lab_pin.sym} 2580 800 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 800 0 0 {name=RD0 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 770 0 0 {name=l183 lab=vbl}
C {lab_pin.sym} 2800 830 0 0 {name=l184 lab=vbs}
C {lab_pin.sym} 2780 800 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MDS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l186 lab=vbs}
C {lab_pin.sym} 2980 800 0 0 {name=l187 lab=pdb}
C {lab_pin.sym} 3020 830 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 3020 800 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 760 0 0 {name=MPIPD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 730 0 0 {name=l190 lab=vdda}
C {lab_pin.sym} 3180 760 0 0 {name=l191 lab=pd}
C {lab_pin.sym} 3220 790 0 0 {name=l192 lab=pdb}
C {lab_pin.sym} 3220 760 0 0 {name=l193 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3200 860 0 0 {name=MNIPD L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 830 0 0 {name=l194 lab=pdb}
C {lab_pin.sym} 3180 860 0 0 {name=l195 lab=pd}
C {lab_pin.sym} 3220 890 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 3220 860 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 800 0 0 {name=CBM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 770 0 0 {name=l198 lab=vbm}
C {lab_pin.sym} 3400 830 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 800 0 0 {name=CBL model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 770 0 0 {name=l200 lab=vbl}
C {lab_pin.sym} 3600 830 0 0 {name=l201 lab=vss}
T {binary bank, lsb 32 fF of mim a node, 25 fF switched, switch on while its band bit is low} -60 1340 0 0 0.2 0.2 {}
T {higher bits' unit mims are smaller by up to 6 %, which evens out the fixed junction and wire load of every switch} -60 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CB0P model=cap_mim_m3_1 W=3.82 L=3.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l202 lab=outp}
C {lab_pin.sym} 0 1530 0 0 {name=l203 lab=sb0p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=CB0N model=cap_mim_m3_1 W=3.82 L=3.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l204 lab=outn}
C {lab_pin.sym} 200 1530 0 0 {name=l205 lab=sb0n}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MS0 L=0.15 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l206 lab=sb0p}
C {lab_pin.sym} -20 1700 0 0 {name=l207 lab=bandb0}
C {lab_pin.sym} 20 1730 0 0 {name=l208 lab=sb0n}
C {lab_pin.sym} 20 1700 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=ML0P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l210 lab=sb0p}
C {lab_pin.sym} -20 1900 0 0 {name=l211 lab=bandb0}
C {lab_pin.sym} 20 1930 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=ML0N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1870 0 0 {name=l214 lab=sb0n}
C {lab_pin.sym} 180 1900 0 0 {name=l215 lab=bandb0}
C {lab_pin.sym} 220 1930 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 220 1900 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=MH0P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l218 lab=vdda}
C {lab_pin.sym} 380 1900 0 0 {name=l219 lab=bandb0}
C {lab_pin.sym} 420 1930 0 0 {name=l220 lab=sb0p}
C {lab_pin.sym} 420 1900 0 0 {name=l221 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=MH0N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l222 lab=vdda}
C {lab_pin.sym} 580 1900 0 0 {name=l223 lab=bandb0}
C {lab_pin.sym} 620 1930 0 0 {name=l224 lab=sb0n}
C {lab_pin.sym} 620 1900 0 0 {name=l225 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 1660 0 0 {name=MPIB0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1630 0 0 {name=l226 lab=vdda}
C {lab_pin.sym} 380 1660 0 0 {name=l227 lab=band0}
C {lab_pin.sym} 420 1690 0 0 {name=l228 lab=bandb0}
C {lab_pin.sym} 420 1660 0 0 {name=l229 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=MNIB0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1730 0 0 {name=l230 lab=bandb0}
C {lab_pin.sym} 380 1760 0 0 {name=l231 lab=band0}
C {lab_pin.sym} 420 1790 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 420 1760 0 0 {name=l233 lab=vss}
T {weak long pulls park each off switch at vdda} -60 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 0 0 {name=CB1P model=cap_mim_m3_1 W=3.78 L=3.78 MF=2 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l238 lab=outp}
C {lab_pin.sym} 1000 1530 0 0 {name=l239 lab=sb1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CB1N model=cap_mim_m3_1 W=3.78 L=3.78 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l240 lab=outn}
C {lab_pin.sym} 1200 1530 0 0 {name=l241 lab=sb1n}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=MS1 L=0.15 W=4.8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 0 {name=l242 lab=sb1p}
C {lab_pin.sym} 980 1700 0 0 {name=l243 lab=bandb1}
C {lab_pin.sym} 1020 1730 0 0 {name=l244 lab=sb1n}
C {lab_pin.sym} 1020 1700 0 0 {name=l245 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=ML1P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 0 {name=l246 lab=sb1p}
C {lab_pin.sym} 980 1900 0 0 {name=l247 lab=bandb1}
C {lab_pin.sym} 1020 1930 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 1020 1900 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=ML1N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l250 lab=sb1n}
C {lab_pin.sym} 1180 1900 0 0 {name=l251 lab=bandb1}
C {lab_pin.sym} 1220 1930 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 1220 1900 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1900 0 0 {name=MH1P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 0 {name=l254 lab=vdda}
C {lab_pin.sym} 1380 1900 0 0 {name=l255 lab=bandb1}
C {lab_pin.sym} 1420 1930 0 0 {name=l256 lab=sb1p}
C {lab_pin.sym} 1420 1900 0 0 {name=l257 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1900 0 0 {name=MH1N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 0 {name=l258 lab=vdda}
C {lab_pin.sym} 1580 1900 0 0 {name=l259 lab=bandb1}
C {lab_pin.sym} 1620 1930 0 0 {name=l260 lab=sb1n}
C {lab_pin.sym} 1620 1900 0 0 {name=l261 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1660 0 0 {name=MPIB1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1630 0 0 {name=l262 lab=vdda}
C {lab_pin.sym} 1380 1660 0 0 {name=l263 lab=band1}
C {lab_pin.sym} 1420 1690 0 0 {name=l264 lab=bandb1}
C {lab_pin.sym} 1420 1660 0 0 {name=l265 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1760 0 0 {name=MNIB1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 0 {name=l266 lab=bandb1}
C {lab_pin.sym} 1380 1760 0 0 {name=l267 lab=band1}
C {lab_pin.sym} 1420 1790 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 1420 1760 0 0 {name=l269 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=CB2P model=cap_mim_m3_1 W=3.75 L=3.75 MF=4 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l274 lab=outp}
C {lab_pin.sym} 2000 1530 0 0 {name=l275 lab=sb2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1500 0 0 {name=CB2N model=cap_mim_m3_1 W=3.75 L=3.75 MF=4 spiceprefix=X}
C {lab_pin.sym} 2200 1470 0 0 {name=l276 lab=outn}
C {lab_pin.sym} 2200 1530 0 0 {name=l277 lab=sb2n}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1700 0 0 {name=MS2 L=0.15 W=4.8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 0 {name=l278 lab=sb2p}
C {lab_pin.sym} 1980 1700 0 0 {name=l279 lab=bandb2}
C {lab_pin.sym} 2020 1730 0 0 {name=l280 lab=sb2n}
C {lab_pin.sym} 2020 1700 0 0 {name=l281 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1900 0 0 {name=ML2P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 0 {name=l282 lab=sb2p}
C {lab_pin.sym} 1980 1900 0 0 {name=l283 lab=bandb2}
C {lab_pin.sym} 2020 1930 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 2020 1900 0 0 {name=l285 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1900 0 0 {name=ML2N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1870 0 0 {name=l286 lab=sb2n}
C {lab_pin.sym} 2180 1900 0 0 {name=l287 lab=bandb2}
C {lab_pin.sym} 2220 1930 0 0 {name=l288 lab=vss}
C {lab_pin.sym} 2220 1900 0 0 {name=l289 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1900 0 0 {name=MH2P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1870 0 0 {name=l290 lab=vdda}
C {lab_pin.sym} 2380 1900 0 0 {name=l291 lab=bandb2}
C {lab_pin.sym} 2420 1930 0 0 {name=l292 lab=sb2p}
C {lab_pin.sym} 2420 1900 0 0 {name=l293 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1900 0 0 {name=MH2N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1870 0 0 {name=l294 lab=vdda}
C {lab_pin.sym} 2580 1900 0 0 {name=l295 lab=bandb2}
C {lab_pin.sym} 2620 1930 0 0 {name=l296 lab=sb2n}
C {lab_pin.sym} 2620 1900 0 0 {name=l297 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1660 0 0 {name=MPIB2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1630 0 0 {name=l298 lab=vdda}
C {lab_pin.sym} 2380 1660 0 0 {name=l299 lab=band2}
C {lab_pin.sym} 2420 1690 0 0 {name=l300 lab=bandb2}
C {lab_pin.sym} 2420 1660 0 0 {name=l301 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1760 0 0 {name=MNIB2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1730 0 0 {name=l302 lab=bandb2}
C {lab_pin.sym} 2380 1760 0 0 {name=l303 lab=band2}
C {lab_pin.sym} 2420 1790 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 2420 1760 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1500 0 0 {name=CB3P model=cap_mim_m3_1 W=3.72 L=3.72 MF=8 spiceprefix=X}
C {lab_pin.sym} 3000 1470 0 0 {name=l310 lab=outp}
C {lab_pin.sym} 3000 1530 0 0 {name=l311 lab=sb3p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1500 0 0 {name=CB3N model=cap_mim_m3_1 W=3.72 L=3.72 MF=8 spiceprefix=X}
C {lab_pin.sym} 3200 1470 0 0 {name=l312 lab=outn}
C {lab_pin.sym} 3200 1530 0 0 {name=l313 lab=sb3n}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1700 0 0 {name=MS3 L=0.15 W=4.8 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1670 0 0 {name=l314 lab=sb3p}
C {lab_pin.sym} 2980 1700 0 0 {name=l315 lab=bandb3}
C {lab_pin.sym} 3020 1730 0 0 {name=l316 lab=sb3n}
C {lab_pin.sym} 3020 1700 0 0 {name=l317 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1900 0 0 {name=ML3P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1870 0 0 {name=l318 lab=sb3p}
C {lab_pin.sym} 2980 1900 0 0 {name=l319 lab=bandb3}
C {lab_pin.sym} 3020 1930 0 0 {name=l320 lab=vss}
C {lab_pin.sym} 3020 1900 0 0 {name=l321 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1900 0 0 {name=ML3N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1870 0 0 {name=l322 lab=sb3n}
C {lab_pin.sym} 3180 1900 0 0 {name=l323 lab=bandb3}
C {lab_pin.sym} 3220 1930 0 0 {name=l324 lab=vss}
C {lab_pin.sym} 3220 1900 0 0 {name=l325 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1900 0 0 {name=MH3P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1870 0 0 {name=l326 lab=vdda}
C {lab_pin.sym} 3380 1900 0 0 {name=l327 lab=bandb3}
C {lab_pin.sym} 3420 1930 0 0 {name=l328 lab=sb3p}
C {lab_pin.sym} 3420 1900 0 0 {name=l329 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1900 0 0 {name=MH3N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1870 0 0 {name=l330 lab=vdda}
C {lab_pin.sym} 3580 1900 0 0 {name=l331 lab=bandb3}
C {lab_pin.sym} 3620 1930 0 0 {name=l332 lab=sb3n}
C {lab_pin.sym} 3620 1900 0 0 {name=l333 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1660 0 0 {name=MPIB3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1630 0 0 {name=l334 lab=vdda}
C {lab_pin.sym} 3380 1660 0 0 {name=l335 lab=band3}
C {lab_pin.sym} 3420 1690 0 0 {name=l336 lab=bandb3}
C {lab_pin.sym} 3420 1660 0 0 {name=l337 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1760 0 0 {name=MNIB3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1730 0 0 {name=l338 lab=bandb3}
C {lab_pin.sym} 3380 1760 0 0 {name=l339 lab=band3}
C {lab_pin.sym} 3420 1790 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 3420 1760 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 1500 0 0 {name=CB4P model=cap_mim_m3_1 W=3.71 L=3.71 MF=16 spiceprefix=X}
C {lab_pin.sym} 5000 1470 0 0 {name=l376 lab=outp}
C {lab_pin.sym} 5000 1530 0 0 {name=l377 lab=sb4p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 1500 0 0 {name=CB4N model=cap_mim_m3_1 W=3.71 L=3.71 MF=16 spiceprefix=X}
C {lab_pin.sym} 5200 1470 0 0 {name=l378 lab=outn}
C {lab_pin.sym} 5200 1530 0 0 {name=l379 lab=sb4n}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1700 0 0 {name=MS4 L=0.15 W=4.8 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 1670 0 0 {name=l380 lab=sb4p}
C {lab_pin.sym} 4980 1700 0 0 {name=l381 lab=bandb4}
C {lab_pin.sym} 5020 1730 0 0 {name=l382 lab=sb4n}
C {lab_pin.sym} 5020 1700 0 0 {name=l383 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1900 0 0 {name=ML4P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 1870 0 0 {name=l384 lab=sb4p}
C {lab_pin.sym} 4980 1900 0 0 {name=l385 lab=bandb4}
C {lab_pin.sym} 5020 1930 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 5020 1900 0 0 {name=l387 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1900 0 0 {name=ML4N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 1870 0 0 {name=l388 lab=sb4n}
C {lab_pin.sym} 5180 1900 0 0 {name=l389 lab=bandb4}
C {lab_pin.sym} 5220 1930 0 0 {name=l390 lab=vss}
C {lab_pin.sym} 5220 1900 0 0 {name=l391 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1900 0 0 {name=MH4P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1870 0 0 {name=l392 lab=vdda}
C {lab_pin.sym} 5380 1900 0 0 {name=l393 lab=bandb4}
C {lab_pin.sym} 5420 1930 0 0 {name=l394 lab=sb4p}
C {lab_pin.sym} 5420 1900 0 0 {name=l395 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 5600 1900 0 0 {name=MH4N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 1870 0 0 {name=l396 lab=vdda}
C {lab_pin.sym} 5580 1900 0 0 {name=l397 lab=bandb4}
C {lab_pin.sym} 5620 1930 0 0 {name=l398 lab=sb4n}
C {lab_pin.sym} 5620 1900 0 0 {name=l399 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1660 0 0 {name=MPIB4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1630 0 0 {name=l400 lab=vdda}
C {lab_pin.sym} 5380 1660 0 0 {name=l401 lab=band4}
C {lab_pin.sym} 5420 1690 0 0 {name=l402 lab=bandb4}
C {lab_pin.sym} 5420 1660 0 0 {name=l403 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1760 0 0 {name=MNIB4 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1730 0 0 {name=l404 lab=bandb4}
C {lab_pin.sym} 5380 1760 0 0 {name=l405 lab=band4}
C {lab_pin.sym} 5420 1790 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 5420 1760 0 0 {name=l407 lab=vss}
T {fixed tank trim} -60 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CFP model=cap_mim_m3_1 W=20 L=23.04 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l346 lab=outp}
C {lab_pin.sym} 0 2230 0 0 {name=l347 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2200 0 0 {name=CFN model=cap_mim_m3_1 W=20 L=23.04 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2170 0 0 {name=l348 lab=outn}
C {lab_pin.sym} 200 2230 0 0 {name=l349 lab=vss}
