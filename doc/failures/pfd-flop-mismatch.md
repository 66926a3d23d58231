# Static phase error set by the detector's flip-flops

With mismatch, the first detector (one kit dfrtp_1 on each side) gave a static phase error of 15.7 to 51.5 ps over ten samples at tt against the specification's 40 ps, with 19.4 ps in the nominal run. The error of one sample moved by about the same amount at 0.4, 0.9 and 1.4 V, which points to a timing difference between the up and dn paths rather than a current mismatch.

## Mismatch in one block at a time

`signoff sim` draws mismatch for every device of a deck, so the split was made on copies of each sample's deck (run.sp and cells.spice). In a copy the devices of the other block were moved to copies of the kit subcircuits with MC_MM_SWITCH set to 0. Their AGAUSS calls still draw, so the block that keeps its mismatch sees the same values as in the full sample. With both blocks nominal the copy gives 19.41 ps, the same as the nominal run. The detector side includes the two clock inverters and the synchroniser flop of the testbench.

| Design, tt, ten samples | Full mismatch | Detector alone | Pump alone |
|---|---|---|---|
| First detector, one flip-flop a side | 15.7 to 51.5 ps | 11.6 to 52.1 ps | 14.0 to 29.2 ps |
| Second attempt, three flip-flops a side and the a21oi reset gate | 19.2 to 28.2 ps | 14.9 to 31.8 ps | 11.5 to 19.5 ps |

The detector sets the error. In three samples of the first design the detector's mismatch was split again. With mismatch in the flip-flops alone the error was 47.2, 36.3 and 30.0 ps, against 25.2, 19.7 and 15.4 ps with the detector's own transistors alone and 18.9, 19.3 and 19.6 ps with the clock inverters alone. The flip-flops are minimum-size inside (0.36 to 0.64 um devices), and the kit's dfrtp_2 and dfrtp_4 only add output devices, so their clock-to-q mismatch can only be averaged by placing several in parallel.

## First attempt: three flip-flops a side

Three dfrtp_1 were placed in parallel on each side, with their outputs joined, which triples the gate area of the clock-to-q path. The reset path (nand, inverter and a nor with pd) was sized 4/2 for the six loads. Ten samples gave 13.9 to 37.9 ps at tt, which meets the row, but 23.7 to 56.3 ps at ss_hot. The reset overlap grew to 0.29 to 0.32 ns at tt and 0.38 to 0.43 ns at ss_hot, so the pump's up and down mismatch acted for longer in every cycle.

The runs were `signoff sim signoff/ventankpll.toml pfd_cp --corner tt --out build/work/pump/a1_tt -j 1` and the same at ss_hot, with the row's ten samples, on the working tree of 22 December 2026.
