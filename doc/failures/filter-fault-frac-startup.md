# Planted filter fault not caught: the model bench stops in its fractional start-up

In the clean-clone `.ci/run` of commit 94409b4 the planted fault `tests/faults/lpf_zero_resistor_half.patch` was not caught. With the loop filter's zero resistor drawn at half its length, the model bench at ss_hot stopped with "the fractional start-up at R = 15.625 did not hold lock: band 18, amp 4", so it printed no phase_margin there, and signoff found no item of spec:phase_margin that went from pass to fail.

## Cause

The model bench computes the integer figures and then the fractional mode, and it exits on a fractional start-up that loses lock before it prints the integer rows. Under the fault the integer margin should fail, but the bench never reports it.

## Status

Open, not yet mended. The bench must print the integer rows whatever its fractional part finds, and report a fractional start-up that loses lock as a fractional figure, never as a crash that hides the integer rows.
