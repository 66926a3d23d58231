# Lock run showed no progress under signoff

The lock run was first made to report its progress from the "Reference value" lines that ngspice prints during a transient, with `unset norefvalue` in the deck's control block. The lines never appeared. Both the project's `.spiceinit` and signoff's set `norefvalue`, and ngspice keeps the flag once it is set (neither `unset` nor `set norefvalue=0` clears it), so a 20-minute run printed nothing until it ended.

The loop decks now pause the transient with `stop when time > T` at chosen breakpoints of the reference source, echo the simulated time to the log, and `resume`. The bench reads those lines from the log while ngspice runs and prints the lock run's cycle count to stderr every ten cycles. Each pause adds one breakpoint to the run. A pause is placed at a corner of the reference's PWL, which is already a breakpoint, so the time steps of the run are otherwise unchanged. On a 2 us RC test with three pauses the waveform differed from the unpaused run by at most 30 nV.
