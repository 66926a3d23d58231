# Pump bench: 50 ps steps moved the flops' edges

To make the pump bench cheaper, its maximum step was raised from 10 ps to 50 ps. The charge per cycle then changed from cycle to cycle at a fixed offset by up to 1.7 fC (about 15 ps of phase), and at 1.4 V the up pulse came out 7 ps wider than with 10 ps steps. Setting `reltol`, `trtol` or `chgtol` tighter changed nothing, so the solver's error control does not see the kit flip-flops' internal edges and the step stays at its maximum through them.

The bench now keeps a 100 ps maximum step and adds a source of time-step marks, a PWL with a breakpoint every 20 ps from 1.9 to 4.1 ns of every 10 ns cycle, repeated. The solver cuts its step at each mark, so the edges are taken with steps of a few picoseconds while the quiet part of the cycle is not. Against 2 ps steps at 1.4 V (tt, one mismatch sample) the charge per cycle is within 0.03 fC (0.3 ps), against 0.44 fC with plain 50 ps steps, and one 50 ns run costs about 10 CPU seconds against 17 with 10 ps steps.

Seen in plain ngspice runs of one sample's deck under build/work/pump/t1 on the working tree of 22 December 2026 (tt, vctrl at 1.4 V, maximum steps of 50, 20, 10, 5 and 2 ps, with and without marks).

## Later trim of the marks

To cut the cost further, the maximum step was raised to 200 ps, the 20 ps marks were kept from 1.9 to 3.3 ns, and marks every 50 ps were added from 3.35 to 4.1 ns. The runs also stop as soon as their last window closes (39 ns, and 68.5 ns for the run with the wide-pulse cycles). Against the 100 ps bench on the same sample, the error moved by 0.11 ps and the wide-pulse threshold by less than 1 ps, with 23 % fewer time points. Without the 50 ps marks the threshold moved by 44 ps, because the end of the delay line fell between 200 ps steps, and with 40 ps marks over the pulses the error moved by 0.5 ps.

Cycle 0 of each run cannot replace cycle 3 as the settled reference. With pd held for the first nanosecond, its charge still differed from that of cycle 2, at the same offset, by 2.2 fC at 0.4 V (−5.11 against −2.95 fC), while cycles 1 and 3 agreed within 0.01 fC. Every run therefore keeps four cycles.

Seen in plain ngspice runs of tt sample 1's deck under build/work/pump/speed on the working tree of 22 December 2026.
