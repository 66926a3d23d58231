# Register writes lost just after reset release

In the first run of the band hold cases, the wrong-code case locked in band 16 and the register read-back showed BAND at its reset value 16 while CTRL held mode 1. The testbench wrote BAND on the first reference edge after releasing `rst_n`, but the reset synchroniser keeps the register block in reset for two more edges, so that write was dropped and the mode write that followed it was taken.

The register port inputs were also changed at the period boundary, in the same time step as the rising edge of `ref_clk`, which leaves the sampled value to the simulator's ordering.

The testbench now waits three reference periods after the release before it touches the register port, and drives `reg_addr`, `reg_wdata` and `reg_we` at mid-period. A write takes two periods and a read two periods, because `reg_rdata` is registered. Seen with `python3 benches/logic.py --dir build/work/logic/dev --case band_hold_wrong`, working tree of 2026-12-22.
