v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -580 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=ckp}
C {ipin.sym} -600 -520 0 0 {name=p4 lab=ckn}
C {opin.sym} -600 -500 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -480 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -460 0 0 {name=p7 lab=ib}
C {ipin.sym} -600 -440 0 0 {name=p8 lab=pd}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=Rmp W=2.85 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=mp}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=Rmn W=2.85 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 0 {name=l4 lab=vdda}
C {lab_pin.sym} 200 -370 0 0 {name=l5 lab=mn}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=vss}
T {700 ohm loads, hold loop gain above 1 with the tail starved at the clock crossing} -100 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mmsa L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=mn}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=outn}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=ms}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Mmsb L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l11 lab=mp}
C {lab_pin.sym} 180 -200 0 0 {name=l12 lab=outp}
C {lab_pin.sym} 220 -170 0 0 {name=l13 lab=ms}
C {lab_pin.sym} 220 -200 0 0 {name=l14 lab=vss}
T {sense pair} -100 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=Mmha L=0.15 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l15 lab=mn}
C {lab_pin.sym} 580 -200 0 0 {name=l16 lab=mp}
C {lab_pin.sym} 620 -170 0 0 {name=l17 lab=mh}
C {lab_pin.sym} 620 -200 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=Mmhb L=0.15 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l19 lab=mp}
C {lab_pin.sym} 780 -200 0 0 {name=l20 lab=mn}
C {lab_pin.sym} 820 -170 0 0 {name=l21 lab=mh}
C {lab_pin.sym} 820 -200 0 0 {name=l22 lab=vss}
T {hold pair wider than sense for regeneration} 500 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mmcs L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l23 lab=ms}
C {lab_pin.sym} 180 0 0 0 {name=l24 lab=ckp}
C {lab_pin.sym} 220 30 0 0 {name=l25 lab=mt}
C {lab_pin.sym} 220 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mmch L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=mh}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=ckn}
C {lab_pin.sym} 620 30 0 0 {name=l29 lab=mt}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=vss}
T {clock pair fixed at 10 um a device by the tank load} 100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mmtail L=0.5 W=250 nf=25 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l31 lab=mt}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 420 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l34 lab=vss}
T {25x of nb for 1.25 mA, low vdsat under the clock pair} 300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -400 0 0 {name=Rsp W=2.85 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1600 -370 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 1580 -400 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -400 0 0 {name=Rsn W=2.85 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 1800 -370 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1780 -400 0 0 {name=l40 lab=vss}
T {700 ohm loads, hold loop gain above 1 with the tail starved at the clock crossing} 1500 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=Mssa L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 1580 -200 0 0 {name=l42 lab=mp}
C {lab_pin.sym} 1620 -170 0 0 {name=l43 lab=ss}
C {lab_pin.sym} 1620 -200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=Mssb L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1780 -200 0 0 {name=l46 lab=mn}
C {lab_pin.sym} 1820 -170 0 0 {name=l47 lab=ss}
C {lab_pin.sym} 1820 -200 0 0 {name=l48 lab=vss}
T {sense pair} 1500 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=Msha L=0.15 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 2180 -200 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 2220 -170 0 0 {name=l51 lab=sh}
C {lab_pin.sym} 2220 -200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=Mshb L=0.15 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 2380 -200 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 2420 -170 0 0 {name=l55 lab=sh}
C {lab_pin.sym} 2420 -200 0 0 {name=l56 lab=vss}
T {hold pair wider than sense for regeneration} 2100 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mscs L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l57 lab=ss}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=ckn}
C {lab_pin.sym} 1820 30 0 0 {name=l59 lab=st}
C {lab_pin.sym} 1820 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=Msch L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l61 lab=sh}
C {lab_pin.sym} 2180 0 0 0 {name=l62 lab=ckp}
C {lab_pin.sym} 2220 30 0 0 {name=l63 lab=st}
C {lab_pin.sym} 2220 0 0 0 {name=l64 lab=vss}
T {clock pair fixed at 10 um a device by the tank load} 1700 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=Mstail L=0.5 W=250 nf=25 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l65 lab=st}
C {lab_pin.sym} 1980 200 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 2020 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l68 lab=vss}
T {25x of nb for 1.25 mA, low vdsat under the clock pair} 1900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=Mdiode L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 0 {name=l69 lab=ib}
C {lab_pin.sym} 3380 200 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 3420 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 3420 200 0 0 {name=l72 lab=vss}
T {ib diode, 100 uA} 3300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=Mcopy L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l73 lab=pb}
C {lab_pin.sym} 3580 200 0 0 {name=l74 lab=ib}
C {lab_pin.sym} 3620 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 3620 200 0 0 {name=l76 lab=vss}
T {half copy, 50 uA} 3500 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -200 0 0 {name=Mpdiode L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 3380 -200 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 3420 -170 0 0 {name=l79 lab=pb}
C {lab_pin.sym} 3420 -200 0 0 {name=l80 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=Mpcopy L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 3580 -200 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 3620 -170 0 0 {name=l83 lab=nb}
C {lab_pin.sym} 3620 -200 0 0 {name=l84 lab=vdda}
T {turnaround 1:1} 3300 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=Mnb L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 170 0 0 {name=l85 lab=nb}
C {lab_pin.sym} 3780 200 0 0 {name=l86 lab=nb}
C {lab_pin.sym} 3820 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 3820 200 0 0 {name=l88 lab=vss}
T {tail reference, 5 uA/um} 3700 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=Mpd L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 0 {name=l89 lab=ib}
C {lab_pin.sym} 3980 200 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 4020 230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 4020 200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=Mpdnb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 0 {name=l93 lab=nb}
C {lab_pin.sym} 4180 200 0 0 {name=l94 lab=pd}
C {lab_pin.sym} 4220 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 4220 200 0 0 {name=l96 lab=vss}
T {power-down clamps} 3900 260 0 0 0.2 0.2 {}
C {capa.sym} 4600 -200 0 0 {name=cw_mp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4600 -230 0 0 {name=l97 lab=mp}
C {lab_pin.sym} 4600 -170 0 0 {name=l98 lab=vss}
C {capa.sym} 4800 -200 0 0 {name=cw_mn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4800 -230 0 0 {name=l99 lab=mn}
C {lab_pin.sym} 4800 -170 0 0 {name=l100 lab=vss}
C {capa.sym} 5000 -200 0 0 {name=cw_outp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5000 -230 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 5000 -170 0 0 {name=l102 lab=vss}
C {capa.sym} 5200 -200 0 0 {name=cw_outn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5200 -230 0 0 {name=l103 lab=outn}
C {lab_pin.sym} 5200 -170 0 0 {name=l104 lab=vss}
C {capa.sym} 5400 -200 0 0 {name=cw_ckp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5400 -230 0 0 {name=l105 lab=ckp}
C {lab_pin.sym} 5400 -170 0 0 {name=l106 lab=vss}
C {capa.sym} 5600 -200 0 0 {name=cw_ckn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5600 -230 0 0 {name=l107 lab=ckn}
C {lab_pin.sym} 5600 -170 0 0 {name=l108 lab=vss}
C {capa.sym} 5800 -200 0 0 {name=cw_ib m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5800 -230 0 0 {name=l109 lab=ib}
C {lab_pin.sym} 5800 -170 0 0 {name=l110 lab=vss}
