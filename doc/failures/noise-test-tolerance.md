# Noise tests that passed with a factor of 2 in the code

The first tests of the oscillator combination compared densities near 1e-14 rad^2/Hz and 1e-24 A^2/Hz with `pytest.approx(value, rel=1e-9)`. pytest adds an absolute tolerance of 1e-12 unless it is given, so these tests passed with the differential share of a device's noise halved instead of quartered, with the varactor gates' share of the gain doubled, and with the pump's white noise left unweighted by the reset pulse. Found by planting each change in a copy of `ventankpll/noise.py` and running `tests/test_noise.py` against it. Every comparison of a small quantity now gives `abs=0`, and each planted change fails at least one test.
