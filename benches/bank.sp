bank: band codes at the ends of the control window
.include ../cells/coil.spice

* acode is the amp code on which the trim lands, written in by benches/trimmed.py
.param code=0 vc=0.4 acode=8

* supplies and fixture
vdda vdda 0 {vdd}
iib vdda ib 100u
vpd pd 0 0
vctrl vctrl 0 {vc}
vband0 band0 0 {vdd*(code - 2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vband2 band2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vband3 band3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vband4 band4 0 {vdd*floor(code/16)}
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

* window ends for every code, and the band whose centre is nearest 3.2 GHz
set near = 0
set distance = 1e12
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  alterparam vc = 0.4
  reset
  tran 1p 10n 6n 6.25p
  let vd = v(tankp) - v(tankn)
  wrdata bank_c{$code}_lo.txt vd
  meas tran ta when vd=0 rise=2
  meas tran tb when vd=0 rise=10
  let fcode = 8/(tb - ta)
  set flow = $&fcode
  alterparam vc = 1.4
  reset
  tran 1p 10n 6n 6.25p
  let vd = v(tankp) - v(tankn)
  wrdata bank_c{$code}_hi.txt vd
  meas tran ta when vd=0 rise=2
  meas tran tb when vd=0 rise=10
  let fcode = abs((8/(tb - ta) + $flow)/2 - 3.2e9)
  if fcode < $distance
    set near = $code
    set distance = $&fcode
  end
end

* gain points in that band
echo "kvco_band = $near"
alterparam code = $near
foreach vv 0.55 0.725 0.9 1.075 1.25
  alterparam vc = $vv
  reset
  tran 1p 10n 6n 6.25p
  let vd = v(tankp) - v(tankn)
  wrdata kvco_{$vv}.txt vd
end
.endc
.end
