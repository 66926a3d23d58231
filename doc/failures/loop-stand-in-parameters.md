# Stand-in oscillator ran on its default tuning law

The first settling run at tt (`signoff sim signoff/ventankpll.toml loop --corner tt`, working tree of 2026-12-22) settled with vctrl at exactly 0.9000 V, although the tank runs had put the lock voltage of band 20 at 0.8434 V. The fitted law had been written as a top-level `.param` line, and ngspice gives a subcircuit's own `.param` defaults precedence over global parameters of the same name, so the stand-in ran on its defaults (lock at 0.9 V, 80 MHz/V, 0.3 ns divider delay, 60 ps edge). The model, started on the fitted law, then disagreed with the run by 35.4 %, and the transistor run that followed started 4.5 MHz off frequency and drifted to −92.8 ps in ten cycles.

The defaults are now declared with `params:` on the subcircuit line and the fitted values are passed on the instance line in `pll_settle`. `tests/test_settle.py` runs the stand-in on a law that differs from every default and checks the feedback frequency and the first edge.
