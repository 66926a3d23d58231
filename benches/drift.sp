drift: band found at one end of the temperature range at vmid, held across it
.include ../cells/coil.spice

* the amp codes on which the trim lands at -40 C and at 125 C, written in by benches/trimmed.py;
* calhot picks the one of the calibration being run
.param code=16 vc=0.9 acode_cold=8 acode_hot=8 calhot=0
.param acode={calhot*acode_hot + (1-calhot)*acode_cold}

* supplies; the bias cell gives the oscillator its current and the preset voltage vmid
vdda vdda 0 {vdd}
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

xbias vdda 0 pd ib 0 0 0 0 vmid bias
xvco vdda 0 tankp tankn vctrl band0 band1 band2 band3 band4 amp0 amp1 amp2 amp3 ib pd 0 vco_core
xcoil tankp tankn 0 coil
cw_tankp tankp 0 6f
cw_tankn tankn 0 6f
cw_ib ib 0 20f
cw_vmid vmid 0 30f

* pump amplifier input on vmid
xvmid_load 0 vmid 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* div2 clock pair stand-in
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

* the deck overrides the corner's temperature on purpose, after every reset, to find
* the band at one end of the range and hold it at the other (process and supply stay the corner's)
foreach cal -40 125
  if $cal < 0
    set other = 125
    set tag = cold
    alterparam calhot = 0
  else
    set other = -40
    set tag = hot
    alterparam calhot = 1
  end

  * preset voltage at both ends
  foreach held $cal $other
    reset
    option temp=$held
    op
    let vm = v(vmid)
    echo "$&vm" > vmid_t{$held}.txt
  end
  reset
  option temp=$cal
  op
  let vm = v(vmid)
  set preset = $&vm
  alterparam vc = $preset

  * binary search at vmid for the highest code below 3.2 GHz, then the nearer of it and the next code up
  set found = 0
  foreach weight 16 8 4 2 1
    let trialv = $found + $weight
    set trial = $&trialv
    alterparam code = $trial
    reset
    option temp=$cal
    tran 1p 10n 6n 6.25p
    let vd = v(tankp) - v(tankn)
    meas tran ta when vd=0 rise=2
    meas tran tb when vd=0 rise=10
    let fcode = 8/(tb - ta)
    if fcode < 3.2e9
      set found = $trial
    end
  end
  set near = $found
  set distance = 1e12
  let abovev = $found + 1
  set above = $&abovev
  if $found = 31
    set above = 31
  end
  foreach trial $found $above
    alterparam code = $trial
    reset
    option temp=$cal
    tran 1p 10n 6n 6.25p
    let vd = v(tankp) - v(tankn)
    meas tran ta when vd=0 rise=2
    meas tran tb when vd=0 rise=10
    let fcode = abs(8/(tb - ta) - 3.2e9)
    if fcode < $distance
      set near = $trial
      set distance = $&fcode
    end
  end
  echo "cal_band_$tag = $near"
  alterparam code = $near

  * control voltage sweep in that band at both temperatures
  foreach held $cal $other
    foreach vv 0.2 0.45 0.7 0.95 1.2 1.45 1.7
      alterparam vc = $vv
      reset
      option temp=$held
      tran 1p 10n 6n 6.25p
      let vd = v(tankp) - v(tankn)
      wrdata drift_cal{$cal}_t{$held}_v{$vv}.txt vd
    end
  end
end
.endc
.end
