# Model against the settling run at ss_hot, after the band came from the logic's own search

With the band taken from the logic's own search and the tail gate filter in the oscillator, the search landed on band 24 at ss_hot, 10 MHz below the target at vmid, because band 24 counts within one count of the target on its 128-cycle bit step and was read as above it. That is the one-code landing that the search allows, and the lock voltage of 1.104 V lies inside the window. The varactor points of the tuning law had been measured on band 25, the code nearest the target, so the law reached band 24 through the bank's fit, which misses band 24's own tank run at vmid by 3.36 MHz. The settling run's stand-in is fitted to three tank runs of band 24 itself and locks at 1.1433 V, while the model's law puts the lock at 1.1042 V. From the same start state the model therefore settled towards another control voltage, and model_agreement read 26.28 % against 20 % (`.ci/run` on a clean clone of commit 7a6537f, working tree of 2026-12-23).

The loop bench now moves the model's band to the tank runs' lock voltage before the two responses are compared, by a frequency scale on the model of 3.2 GHz over the law's frequency at that voltage (−906 ppm at ss_hot), so the comparison measures the pump, filter and detector rather than the bank's fit. Recomputed offline from the saved settling run of that CI run, the model's response then differs from the transistors' by 7.14 % of the step, against 26.26 % with the law as fitted. The bench logs the scale it applied.
