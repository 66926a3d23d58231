core: oscillator core on its coil and loads, top band at the top of the window
.include ../cells/coil.spice

* acode is the amp code on which the trim lands, written in by benches/trimmed.py
.param acode=8

* supplies and fixture
vdda vdda 0 {vdd}
iib vdda ib 100u
vpd pd 0 0
vctrl vctrl 0 1.4
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}
vband3 band3 0 {vdd}
vband4 band4 0 {vdd}
vamp0 amp0 0 {vdd*(acode - 2*floor(acode/2))}
vamp1 amp1 0 {vdd*(floor(acode/2) - 2*floor(acode/4))}
vamp2 amp2 0 {vdd*(floor(acode/4) - 2*floor(acode/8))}
vamp3 amp3 0 {vdd*floor(acode/8)}

xvco vdda 0 tankp tankn vctrl band0 band1 band2 band3 band4 amp0 amp1 amp2 amp3 ib pd 0 vco_core
xcoil tankp tankn 0 coil
cw_tankp tankp 0 6f
cw_tankn tankn 0 6f

* div2 clock pair stand-in, master and slave gates at the cml tail level
vdivs divs 0 0.35
xdivpm divs tankp divs 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdivps divs tankp divs 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdivnm divs tankn divs 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdivns divs tankn divs 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* peak detector input stand-in
xpkp vdda tankp pks 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkn vdda tankn pks 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpk pks 0 200f
rpk pks 0 100k

.ic v(tankp)=0.95 v(tankn)=0.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

tran 1p 10n 6n 6.25p
let vd = v(tankp) - v(tankn)
wrdata core_top.txt vd
.endc
.end
