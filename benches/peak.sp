peak detector trip amplitude and settling on a 3.2 GHz tank signal

* amplitude in volts of differential peak: slow ramp, then steps across the trip point
vamp amp 0 pwl(0 0.8 50n 0.8 850n 1.2 900n 1.2 900.1n 0.9 1150n 0.9 1150.1n 1.1)

vsup vdda 0 {vdd}
iib vdda ib pwl(0 10u 1.4u 10u 1.4001u 0)
vpd pd_source 0 pwl(0 0 1.4u 0 1.4001u {vdd})
rpd pd_source pd 50

* tank drive through 200 ohm a side at a 0.9 V common mode
bsource_p source_p 0 v = 0.9 + 0.5 * v(amp) * sin(2 * 3.14159265 * 3.2e9 * time)
bsource_n source_n 0 v = 0.9 - 0.5 * v(amp) * sin(2 * 3.14159265 * 3.2e9 * time)
vprobe probe_p source_p dc 0 ac 1
rsource_p probe_p inp 200
rsource_n source_n inn 200

xpeak vdda 0 inp inn ib pd amp_ok peakdet

* synchroniser input and route
cload amp_ok 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(amp) v(amp_ok) v(xpeak.hold) v(xpeak.rep) i(vsup) i(vprobe)

tran 1p 1.5u 0 6.25p
meas tran supply avg i(vsup) from=800n to=850n
meas tran supply_pd avg i(vsup) from=1.45u to=1.5u
meas tran amp_ok_pd avg v(amp_ok) from=1.45u to=1.5u
let current_ua = -supply * 1e6
let pd_current_ua = -supply_pd * 1e6
echo "current_ua = $&current_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "pd_amp_ok_v = $&amp_ok_pd"

let amplitude = v(amp)
let ok = v(amp_ok)
let hold = v(xpeak.hold)
let rep = v(xpeak.rep)
wrdata peak_wave.txt amplitude ok hold rep

* input capacitance at the ramp's starting bias, with both inputs driven straight from their sources
alter rsource_p = 1m
alter rsource_n = 1m
ac lin 1 3.2e9 3.2e9
let input_ff = -imag(i(vprobe)) / (2 * 3.14159265 * 3.2e9) * 1e15
echo "input_ff = $&input_ff"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
