# Loop bench start that traded its correction for ever

After the NMOS pair and vmid change, `signoff sim signoff/ventankpll.toml loop --corner ss_hot` stopped with "the transistor run's filter did not reach the settled state in 8 pre-runs". The pre-runs alternated between a first counted feedback edge at 8.595 ns (vctrl 6 mV high at the edge) and at 10.146 ns (6 mV low), and each correction sent the next run to the other edge.

## Cause

From the operating point the divider chain's first clock edges are chaotic in the start voltages: copies of the last pre-run with C1 and vctrl moved by −6, −3, +3 and +6 mV gave the later edge, and the unmoved start gave the earlier one. Kicking the div2 slave latch or the cml2cmos latch with `.ic` moved the edges but did not make them regular. Because ngspice is deterministic, the correction landed on the same two starts again and again.

## Fix

`benches/loop.py` keeps the starts already tried, and a new start within 0.25 mV of one of them moves by 0.25 mV for each such repeat, well inside the 1 mV tolerance of the settled state. The ss_hot run then settled on its seventh pre-run, and the loop rows held at tt, ss_hot and ff_cold in the same working tree and in the CI run of commit 3c33e32.
