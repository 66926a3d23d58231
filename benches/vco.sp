vco: start-up, amplitude and tail current by trim code
.include ../cells/coil.spice

.param acode=8 kick=0 ibstart=0 rhold=1e15

* supplies and fixture; ib comes from its own rail so that vdda carries the core alone
vdda vdda 0 {vdd}
vfix vfix 0 {vdd}
iib vfix ib pwl(0 {ibstart} 1n 100u)
vpd pd 0 0
* gate filter bypassed, as under preset while the logic starts the core and trims its amplitude
vsettle settle 0 {vdd}
vctrl vctrl 0 0.9
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 {vdd}
vamp0 amp0 0 {vdd*(acode - 2*floor(acode/2))}
vamp1 amp1 0 {vdd*(floor(acode/2) - 2*floor(acode/4))}
vamp2 amp2 0 {vdd*(floor(acode/4) - 2*floor(acode/8))}
vamp3 amp3 0 {vdd*floor(acode/8)}

xvco vdda 0 tankp tankn vctrl band0 band1 band2 band3 band4 amp0 amp1 amp2 amp3 ib pd settle vco_core
xcoil tankp tankn 0 coil

* the 2 fF route imbalance is what starts the oscillator from the ib ramp
cw_tankp tankp 0 8f
cw_tankn tankn 0 6f

* tank holders, open except in the bias run
rholdp tankp vfix {rhold}
rholdn tankn vfix {rhold}

* differential kick for the trim runs, off for the start-up run
ikick tankp tankn pulse(0 {kick} 0.2n 20p 20p 200p 1)

* div2 clock pair stand-in
vdivs divs 0 0.35
xdivpm divs tankp divs 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdivps divs tankp divs 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdivnm divs tankn divs 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdivns divs tankn divs 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* peak detector input stand-in
xpkp vfix tankp pks 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkn vfix tankn pks 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpk pks 0 200f
rpk pks 0 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(tankp) v(tankn) v(vdda) i(vdda)

* static current of the bias branches. The tank is held at vdd from the fixture rail, so the p pair
* has no drain voltage, the tail draws from the holders and vdda carries the bias alone. No device
* is probed, because an extracted core renumbers its devices.
alterparam ibstart = 100u
alterparam rhold = 1e-3
reset
op
let overhead = -i(vdda)
wrdata overhead.txt overhead
alterparam ibstart = 0
alterparam rhold = 1e15
reset

* start-up from a zero bias current at the reset code; the 100 uA diode current charges the
* tail gate line's 9 pF for about 60 ns before the core starts
tran 1p 150n 0 6.25p
let vd = v(tankp) - v(tankn)
let cm = (v(tankp) + v(tankn))/2
let power = -v(vdda)*i(vdda)
wrdata startup.txt vd cm power

* amplitude, tail current and power for every trim code, biased from the start and kicked
alterparam kick = 2m
alterparam ibstart = 100u
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam acode = $code
  reset
  tran 1p 16n 12n 6.25p
  let vd = v(tankp) - v(tankn)
  let cm = (v(tankp) + v(tankn))/2
  let power = -v(vdda)*i(vdda)
  let supply = v(vdda)
  wrdata amp_{$code}.txt vd cm power supply
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
