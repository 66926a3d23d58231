# Transistor loop runs track a drifting oscillator

`make loop CORNER=tt` (40 transistor cycles from a 0.3 ns error) crosses zero sooner than the model and then stays near −143 ps, where the model from the same start turns at −33 ps and comes back. The phase error is flat over the last six cycles, so this is not an overshoot. Over those cycles vctrl sits 53 mV under C1, a steady 1.34 µA of down current that C1 follows at 0.94 mV every 10 ns (`build/loop/tt/lock.txt` of the working tree of 24 December 2026 at commit 8e9c724). The loop is tracking an oscillator whose frequency rises by about 7 kHz/ns. For that ramp the loop's natural frequency (about 0.6 MHz with 94 µA, 75 MHz/V and 15.3 pF) gives a steady error of 153 ps, close to what the run shows.

## Cause

The tail's gate filter (1.11 MΩ and 9.1 pF, about 10 µs) is bypassed only while preset is high. The transistor runs start from the operating point, where the tank does not oscillate, and release preset after 1 ns, so the filter holds the gate voltage of a still tank and moves towards that of the oscillating one over microseconds. A tank run at band 17, amp code 1 and 0.8515 V with the filter open from the start rose from 3199.87 to 3200.24 MHz between 30 and 39 ns, about 40 kHz/ns, before a vctrl step was applied, and went on rising after it (the block measurements' tank deck, `blocks.write_tank_deck`, with a 20 mV step of the tuning source at 40 ns, run once for this note at tt). In the chip preset lasts through the band search, several microseconds, so the tail has settled in oscillation before the loop is closed.

## Status

The model's loop dynamics are not in question: the settling run with the stand-in oscillator agrees with the model within 4.3 % at tt. The rows that read the transistor runs (lock, lock_typical, lock_frequency and lock_frequency_crossings) are taken with this drift present, which makes them pessimistic. Holding preset in the transistor runs until the tail has settled in oscillation needs about 100 ns more of the whole core in every pre-run, which the CPU budget does not yet allow, so it is not done.
