pfd_cp: charge per reference cycle against phase offset

* cycles 0 to 3 put fb 50 ps early, late, early and late, and cycle 0 only settles the pump
* cycles 4 to 6 of the 0.9 V run put fb 2 ns late, on time and 2 ns early for wide_pulse
* a mismatch sample stops after cycle 3, because the wide-pulse cycles run on the nominal circuit alone
* the nominal circuit then runs four more cycles at 0.9 V, 20 ps either side of the balance of cycles 2 and 3
* last comes the fractional mode at 0.9 V: fb on time, 2.5 ns early and 2.5 ns late, and on the nominal circuit
* alone the rest of -2.5 to +2.5 ns, on time again, and 6 ns late for wide_pulse
.param o0=-50p o1=50p o2=-50p o3=50p o4=2n o5=0 o6=-2n
vsampled sampled 0 {MC_MM_SWITCH}

* supplies and fixture
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vdd/2}
vpd pd 0 0
vpreset preset 0 0
vfrac frac 0 0
iicp vdd icp_ref 100u
iamp vdd ib_cpamp 20u
vfix vctrl 0 0.9

* the detector is held clear for the first nanosecond, so that no start-up pulse upsets the pump
vpdpfd pdpfd 0 pwl(0 {vdd} 0.9n {vdd} 1n 0)

* 100 MHz clocks, 100 ps edges, one kit inverter each
vrefin refin 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
vfbin fbin 0 pwl(0 {vdd}
+ {2n+o0} {vdd} {2.1n+o0} 0 {7n+o0} 0 {7.1n+o0} {vdd}
+ {12n+o1} {vdd} {12.1n+o1} 0 {17n+o1} 0 {17.1n+o1} {vdd}
+ {22n+o2} {vdd} {22.1n+o2} 0 {27n+o2} 0 {27.1n+o2} {vdd}
+ {32n+o3} {vdd} {32.1n+o3} 0 {37n+o3} 0 {37.1n+o3} {vdd}
+ {42n+o4} {vdd} {42.1n+o4} 0 {47n+o4} 0 {47.1n+o4} {vdd}
+ {52n+o5} {vdd} {52.1n+o5} 0 {57n+o5} 0 {57.1n+o5} {vdd}
+ {62n+o6} {vdd} {62.1n+o6} 0 {67n+o6} 0 {67.1n+o6} {vdd})
xrefinv refin vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
xfbinv fbin vss vss vdd vdd fb sky130_fd_sc_hd__inv_2

* the 1.6 GHz clock rests through the integer runs, because its edges would only add time steps where frac gates
* it off
vclkin clkin 0 pwl(0 0 1n 0)
xclkinv clkin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* time-step marks every 20 ps over the pulses and every 50 ps over the wide-pulse delay line
* with 50 ps steps and no marks the flops' edges land several ps off, and 10 ps steps throughout cost twice the time
vmarks marks 0 pwl(0n 0 1.9n 0 1.92n 0 1.94n 0 1.96n 0 1.98n 0 2n 0 2.02n 0 2.04n 0 2.06n 0 2.08n 0
+ 2.1n 0 2.12n 0 2.14n 0 2.16n 0 2.18n 0 2.2n 0 2.22n 0 2.24n 0 2.26n 0 2.28n 0 2.3n 0 2.32n 0
+ 2.34n 0 2.36n 0 2.38n 0 2.4n 0 2.42n 0 2.44n 0 2.46n 0 2.48n 0 2.5n 0 2.52n 0 2.54n 0 2.56n 0
+ 2.58n 0 2.6n 0 2.62n 0 2.64n 0 2.66n 0 2.68n 0 2.7n 0 2.72n 0 2.74n 0 2.76n 0 2.78n 0 2.8n 0
+ 2.82n 0 2.84n 0 2.86n 0 2.88n 0 2.9n 0 2.92n 0 2.94n 0 2.96n 0 2.98n 0 3n 0 3.02n 0 3.04n 0
+ 3.06n 0 3.08n 0 3.1n 0 3.12n 0 3.14n 0 3.16n 0 3.18n 0 3.2n 0 3.22n 0 3.24n 0 3.26n 0 3.28n 0
+ 3.3n 0 3.35n 0 3.4n 0 3.45n 0 3.5n 0 3.55n 0 3.6n 0 3.65n 0 3.7n 0 3.75n 0 3.8n 0 3.85n 0 3.9n 0
+ 3.95n 0 4n 0 4.05n 0 4.1n 0 10n 0) r=0
rmarks marks 0 1k

xpfd vdd vss ref fb up upb dn dnb wide_pulse frac pdpfd clk pfd
xcp vdd vss up upb dn dnb icp_ref ib_cpamp vmid preset frac pd vctrl cp

* the logic's synchroniser flop takes wide_pulse
vpdb pdb 0 {vdd}
xsync wide_pulse vdd pdb vss vss vdd vdd wide_sync sky130_fd_sc_hd__dfrtp_1

* wire loads between blocks, as in pll_core
cw_ref ref vss 20f
cw_fb fb vss 20f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_wide_pulse wide_pulse vss 10f
cw_clk clk vss 15f
cw_ib_cpamp ib_cpamp vss 20f
cw_icp_ref icp_ref vss 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save i(vfix) up dn ref fb wide_pulse xpfd.any_b xpfd.wide_d xpfd.wide_long

* no filter, because an ideal source holds vctrl
let volts = vector(3)
let volts[0] = 0.4
let volts[1] = 0.9
let volts[2] = 1.4

let sampled = @vsampled[dc]
if sampled = 0
  echo "wide" > pfd_cp_kind.txt
else
  echo "plain" > pfd_cp_kind.txt

  * KLU for the samples alone, because in the nominal gain cycles at ss_cold it shifted one time step
  * and moved the gain by 0.9 %
  option klu
end

let iv = 0
while iv < 3
  let vnow = volts[iv]
  alter vfix dc = $&vnow
  let stop = 39n
  if iv = 1 & sampled = 0
    let stop = 68.5n
  end
  tran 10p $&stop 0 200p
  let ifix = i(vfix)
  wrdata pfd_cp_{$&iv}.txt ifix v(up) v(dn) v(ref) v(fb) v(wide_pulse) v(xpfd.any_b) v(xpfd.wide_d)

  * balance as a source offset, from the charges of cycles 2 and 3; meas prints them among the figures
  if iv = 1 & sampled = 0
    meas tran balance_q_early integ i(vfix) from=19n to=29n
    meas tran balance_q_late integ i(vfix) from=29n to=39n
    let centre = -50p - balance_q_early * 100p / (balance_q_late - balance_q_early)
    set gain_centre = $&centre
  end
  let iv = iv + 1
end

* gain cycles: balance, then 20 ps late, early and late
if sampled = 0
  alter vfix dc = 0.9
  let vsup = @vdd[dc]
  let centre = $gain_centre
  let shift = vector(4)
  let shift[0] = centre
  let shift[1] = centre + 20p
  let shift[2] = centre - 20p
  let shift[3] = centre + 20p
  let wave = vector(34)
  let wave[1] = vsup
  let k = 0
  while k < 4
    let j = 2 + 8 * k
    let at = 2n + 10n * k + shift[k]
    let wave[j] = at
    let wave[j + 1] = vsup
    let wave[j + 2] = at + 0.1n
    let wave[j + 3] = 0
    let wave[j + 4] = at + 5n
    let wave[j + 5] = 0
    let wave[j + 6] = at + 5.1n
    let wave[j + 7] = vsup
    let k = k + 1
  end
  alter @vfbin[pwl] = wave
  tran 10p 39n 0 200p
  let ifix = i(vfix)
  wrdata pfd_cp_gain.txt ifix v(up) v(dn) v(ref) v(fb)
end

* fractional mode
let vsup = @vdd[dc]
alter vfix dc = 0.9
alter vfrac dc = $&vsup
let lags = vector(11) * 0
let lags[1] = -2.5n
let lags[2] = 2.5n
let lags[3] = -1.5n
let lags[4] = -0.5n
let lags[5] = 0.5n
let lags[6] = 1n
let lags[7] = 1.5n
let lags[8] = 2n
let lags[10] = 6n
let cycles = 3
let stop = 29n
if sampled = 0
  let cycles = 11
  let stop = 111n
end
let wave = vector(2 + 8 * cycles)
let wave[1] = vsup
let k = 0
while k < cycles
  let j = 2 + 8 * k
  let at = 2n + 10n * k + lags[k]
  let wave[j] = at
  let wave[j + 1] = vsup
  let wave[j + 2] = at + 0.1n
  let wave[j + 3] = 0
  let wave[j + 4] = at + 5n
  let wave[j + 5] = 0
  let wave[j + 6] = at + 5.1n
  let wave[j + 7] = vsup
  let k = k + 1
end
alter @vfbin[pwl] = wave

* clock at 0.64 ns, 60 ps edges into the inverter
* it runs only over the cycles whose wide_pulse is read (0 to 2 and, from 98 ns, the 6 ns cycle 10) and rests in
* the samples, because its edges double a sample's time points and the pulses and charges do not depend on it
if sampled = 0
  let pause = 31n
  let resume = 98n
  let periods = floor(stop / 0.64n) + 2
  let kept = 0
  let k = 0
  while k < periods
    let at = 0.2n + 0.64n * k
    if at + 380p <= pause | at >= resume
      let kept = kept + 1
    end
    let k = k + 1
  end
  let ticks = vector(8 * kept) * 0
  let j = 0
  let k = 0
  while k < periods
    let at = 0.2n + 0.64n * k
    if at + 380p <= pause | at >= resume
      let ticks[j] = at
      let ticks[j + 2] = at + 60p
      let ticks[j + 3] = vsup
      let ticks[j + 4] = at + 320p
      let ticks[j + 5] = vsup
      let ticks[j + 6] = at + 380p
      let j = j + 8
    end
    let k = k + 1
  end
  alter @vclkin[pwl] = ticks
end

* the marks cover the integer cycles only, so they are flattened here and the steps held to 50 ps; at tt 200 ps
* moved the charges by up to 4.8 fC, and 100 ps took as long as 50 ps
let flat = vector(4) * 0
let flat[2] = 10n
alter @vmarks[pwl] = flat
tran 10p $&stop 0 50p
let ifix = i(vfix)
wrdata pfd_cp_frac.txt ifix v(up) v(dn) v(ref) v(fb) v(wide_pulse) v(xpfd.any_b) v(xpfd.wide_long)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
