# div2: balanced state stable with small loads

With 400 ohm loads and 8 um hold pairs the divider had two stable states in simulation. Started from a 20 mV imbalance, the output difference grew to 0.15 V and then decayed to zero within 10 ns, while a 0.4 V start gave division. The hold loop gain is set by the tail current at the clock crossing, which the fixed clock pair limits (see div2-tail-headroom), and gm times R of the hold pair was close to 1 there.

The loads are now 700 ohm (rhigh, W = 2.85 um, L = 5 um) and the hold pairs 12 um. The divider then starts from a 10 mV imbalance at every corner, clock frequency (2.8 and 3.6 GHz) and amplitude (0.8 and 1.2 V differential peak) with the tank common mode at 0.8 and 1.0 V.

A noiseless simulation of a symmetric divider never leaves the balanced state. The buf testbench starts it with one step through 1 fF into d2p (and 1 fF to ground on d2n), and does not use .ic, because a forced imbalance at the operating point also charges the converter's coupling capacitors to a switched level that takes more than 10 ns to settle.
