# Tail flicker noise through the differential ISF came out low

The first estimate of the oscillator carried the tail's slow noise through the differential ISF, with a noise-modulating function that follows whichever side of the pair conducts. At tt it gave -103.6 dBc/Hz at 1 MHz and 0.56 ps of loop jitter from the tail. That route implies a tail pushing of 13.6 MHz/mA, but a direct check, two 40 ns tank runs of which one draws 200 uA more from the tail node, moved the frequency by 25.5 MHz/mA. A change of tail current also moves the amplitude and the tank's common mode, and both reach the varactors, which a differential kick never excites.

The tail's slow noise is now turned into phase noise by the pushing measured in the same ISF transient (a 200 uA step after the last kick, with the bias drift before the step carried forward), times the tail current noise from a `.noise` run with the tank held at its balanced point. At tt (`python3 -m ventankpll.noise --corner tt --band 19 --vctrl 0.8897 --kvco 83.49e6 --out DIR`, working tree of 22 December 2026, 112 s of CPU) the pushing reads -24.9 MHz/mA, the free-running oscillator -96.8 dBc/Hz at 1 MHz, and the tail alone 1.23 ps of the 1.31 ps total with the plan's loop. Most of the tail noise is the flicker noise of the tail mirror's diode (xmdt, L = 0.25 um), mirrored into the tail unfiltered.

The tail current noise is now averaged over the 16 held points of the cycle instead of the balanced point, which left the tail in triode at ss_cold (`doc/failures/noise-ss-cold-tail.md`). The mirror's flicker is filtered on the tail gate line (`doc/failures/vco-tail-flicker.md`).
