# A held code two bands off still locks in the nominal model

The first band-hold case for loss of lock held the nearest code plus two and expected `lost`. With `Parameters.nominal()` the varactor's tanh law spans about plus and minus 60 MHz over the supply, so codes 13 to 19 all reach 3.2 GHz (code 18 at 0.42 V) and the loop locked correctly. The case, not the logic, was wrong.

The wrong-code cases now hold the nearest code on one side whose whole tuning range misses the target (`Parameters.lock_voltage` gives none), code 20 at the nominal values, and the case that checks `lock` stays low holds code 10, six below the nearest. `lost` then sets and `lock` never asserts. Seen with `python3 benches/logic.py --dir build/work/logic/dev`, working tree of 2026-12-22.
