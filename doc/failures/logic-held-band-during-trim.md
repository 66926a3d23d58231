# Band hold trimmed the amplitude in the wrong band

In band hold the sequencer loaded the BAND register into the band output only on entry to TRACK, so BIAS and AMP ran with the last calibrated code (16 after reset) and the amplitude trim was made in a band that the loop would not use. The band hold case, which checks the band on every period with `pd` low, failed.

The sequencer now loads the held code when it leaves OFF in band hold. Seen with `python3 benches/logic.py --dir build/work/logic/dev --case band_hold_right`, working tree of 2026-12-22.
