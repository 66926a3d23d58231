# STATUS's lock bit taken straight from the fb_clk domain

The register block read STATUS bit 0 from the `lock` output, `lock_held && !stall`, where `stall` is a flop of the reference watchdog on `fb_clk`. The sequencer already took `stall` through its two-flop synchroniser into `ref_clk` (`stall_sync`), but `reg_rdata` sampled the raw bit, so a stall that rose near a `ref_clk` edge could be caught changing by a register read. The crossing was held only by the 5 ns maximum delay of `fb_clk` to `ref_clk`, which bounds skew and does not make a capture safe.

A new case, `stall_reaches_status_synchronised`, stops the reference in lock with STATUS addressed and reads `reg_rdata` before each `ref_clk` edge once the reference is back. On the old RTL the first edge already read 0x50 (lock 0), one flop after the fb_clk bit; the reads were 0x50, 0x50, 0x50, 0x40, 0x42, 0x42. Seen with `python3 benches/logic.py --dir build/logic_old --case stall_reaches_status_synchronised` on the RTL of commit 6f45a98 with the new case, working tree of 2026-12-24.

## Fix

- STATUS reads lock as `lock_held && !stall_sync`, the bit after the existing synchroniser `stall_to_ref`. The reads after the reference comes back are now 0x51, 0x51, 0x50, 0x40, 0x42, 0x42: the stall passes the two flops before the register takes it.
- The `lock` and `lost` outputs keep the raw `stall`, because the watchdog must clear `lock` and raise `lost` while `ref_clk` is stopped, and their false path from `fb_clk` stays. The path from `stall` now ends only at the synchroniser's first flop, under the same 5 ns maximum delay as the other crossings.

Every other case and the reset test pass as before (`python3 benches/logic.py`, 30 cases), and the planted fault of the watchdog clocked from `ref_clk` also fails the new case. In the routed block timed at the slow corner, the paths from `fb_clk` to `ref_clk` had ended at `regs.reg_rdata[0]` (2.34 ns inside the 5 ns bound) besides the synchronisers' first flops, and now end only at `stall_to_ref.meta` and the eight Gray bits of `inputs_sync`. The flow met every row (`python3 flow/run.py`, working tree of 2026-12-24: setup 0.226 and 3.223 ns, hold 0.270 and 0.099 ns, no violations). Synthesis mapped the logic into 1407 cells against 1496 before, with the same 329 flops, so the routed block went from 1584 to 1515 cells; the difference is the mapper's, not the one gate that changed.
