# Fractional pump charge depends on the pulses before it

In the pump bench's fractional sweep at tt, the charge of a cycle with the feedback on time changed by 2.8 fC between cycle 2 and cycle 12, which is about 49 ps of phase at the fractional up current. The integer pump shows no such change, because its pulses are a few hundred picoseconds long.

## Cause

The fractional pulses are 1.5 ns long in lock and up to 6 ns in the sweep. While the up current flows into the filter, the dummy node loses it, and its follower, whose output resistance is about 1.5 kΩ, lets the node move by up to 100 mV in a cycle and by 10 to 20 mV on average over several cycles. Each switching edge then moves the source nodes behind the switches by the difference between the dummy node and vctrl, and their charge goes into the filter. The replica's clamp follows the dummy node too, and moves the down bias by a few millivolts.

## Attempts

Run on the fractional cycles alone at tt, 0.9 V, from the same cell netlist:

| Change | Charge at zero offset, cycle 12 less cycle 2 |
|---|---|
| none | 2.8 fC |
| 4 pF more on the dummy node in fractional mode | −2.7 fC |
| offset current from a PMOS copy of the up sources in place of the down bias | 2.9 fC |
| a source of the offset current into the dummy node, which balances its mean current in lock | 3.5 fC |

None was kept. The effect belongs to the follower, which the integer figures hold as it is, so it stays open. The bench prints it as `frac_repeat_ps`, and the model's fractional rows must carry it.
