# One cycle of a stale code when a search starts

The amplitude-hold case found `amp` at 8 for one reference period in the middle of a run that held code 9. The sequencer enters AMP on the same edge as it pulses the trim's start, and the trim loads its first code only on the next edge, so for one cycle the output mux passed the trim's old code (its reset value 8) to the oscillator's tail. The band search had the same hazard on entry to BAND, where a code from an earlier search could reach the bank for one cycle after band hold.

The output mux now keeps the sequencer's own code during the start pulse. Seen with `python3 benches/logic.py --dir build/work/logic/dev --case amp_hold`, working tree of 2026-12-22.
