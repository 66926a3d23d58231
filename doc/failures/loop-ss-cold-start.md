# Transistor run at ss_cold out of lock

At ss_cold the transistor run of the loop bench has its first feedback edge 3.3 ns into the run, 2.3 ns after preset lets go. In the CI run of commit 0f8cc15 the start needed all six pre-runs to bring vctrl within 1 mV of the settled state, and the bench then stopped because the charge window of the first cycle began before the run did.

Skipping that early edge (commit 44e967c) was wrong. With no reference edge to meet it, the first feedback edge set dn, which pulled vctrl to 0.15 V before the next edge, and the bench stopped with the detector not idle.

Commit 47d779b counts from the first edge again and reads the first cycle's charge just after preset release. In its CI run the ss_cold bench ran to its end, but the transistor run did not hold lock: clk_out 1.5804 GHz and 2992 ps of phase error over the ten cycles, against 1.5990 to 1.5995 GHz at the other four corners. The cause is not found. The likely suspects are the short time between preset release and the first edge, and the start voltages that the pre-runs reached only at their last try. The project row lock_frequency stands in `signoff/pending` at ss_cold until this is mended.
