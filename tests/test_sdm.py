import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ventankpll import sdm

ROOT = Path(__file__).resolve().parents[1]

LONG = 1 << 16
M = sdm.MODULUS

# valid R: int 15 with frac at least 39322, or int 16 with frac at most 26214
VALID = [(15, 39322), (15, 40960), (15, 47000), (15, 58982), (15, 65535),
         (16, 0), (16, 1), (16, 512), (16, 13107), (16, 26214)]
SIMPLE = [(15, 40960), (16, 512)]


def registers(ratio_int, ratio_frac, dither, cycles):
    """The RTL's registers stepped one fb_clk edge at a time, as a reference for the vectorised model."""
    lfsr = sdm.LFSR_SEED
    sum1 = sum2 = sum3 = 0
    carry1 = carry2 = carry3 = 0
    carry1_delay = [0, 0]
    carry2_last = carry3_last = inner_last = 0
    ratios = []
    for _ in range(cycles):
        dither_bit = int(dither) & lfsr >> 22
        inner = carry2_last + carry3 - carry3_last
        y = carry1_delay[1] + inner - inner_last
        ratios.append((ratio_int + y) % 32)

        lfsr = (lfsr << 1 | ((lfsr >> 22) ^ (lfsr >> 17)) & 1) & (1 << 23) - 1
        total1, total2, total3 = sum1 + ratio_frac + dither_bit, sum2 + sum1, sum3 + sum2
        carry1_delay = [carry1, carry1_delay[0]]
        carry2_last, carry3_last, inner_last = carry2, carry3, inner
        sum1, carry1 = total1 % M, total1 // M
        sum2, carry2 = total2 % M, total2 // M
        sum3, carry3 = total3 % M, total3 // M
    return np.array(ratios)


def spectrum(sequence, segment=4096):
    """Hann-windowed periodogram averaged over whole segments of the sequence less its mean."""
    error = np.asarray(sequence, dtype=float)
    error = error - error.mean()
    count = len(error) // segment
    frames = error[:count * segment].reshape(count, segment) * np.hanning(segment)
    return np.fft.rfftfreq(segment), np.mean(np.abs(np.fft.rfft(frames, axis=1)) ** 2, axis=0)


def band_power(frequency, power, low, high):
    return np.mean(power[(frequency >= low) & (frequency < high)])


def tone_db(sequence, low=0.005, high=0.1, half=16):
    """Largest line between low and high above the median of the 33 bins around it."""
    frequency, power = spectrum(sequence)
    tiny = 1e-30
    return max(10 * np.log10((power[bin] + tiny) / (np.median(power[bin - half:bin + half + 1]) + tiny))
               for bin in np.nonzero((frequency >= low) & (frequency < high))[0])


@pytest.mark.parametrize("dither", [False, True])
@pytest.mark.parametrize("ratio_int, ratio_frac", [(15, 39322), (15, 40960), (16, 512), (16, 26214), (15, 65535)])
def test_model_matches_the_registers(ratio_int, ratio_frac, dither):
    expected = registers(ratio_int, ratio_frac, dither, 3000)
    assert np.array_equal(sdm.ratio_sequence(ratio_int, ratio_frac, dither, 3000), expected)


def test_start_and_short_sequences():
    assert sdm.ratio_sequence(15, 40960, True, 0).size == 0
    assert list(sdm.ratio_sequence(15, 40960, True, 4)) == [15, 15, 15, 15]
    assert np.array_equal(sdm.ratio_sequence(16, 0, False, 1000), np.full(1000, 16))


def test_lfsr_is_balanced_and_long():
    bits = sdm.lfsr_bits(LONG)
    assert abs(bits.mean() - 0.5) < 0.01
    assert bits[0] == sdm.LFSR_SEED >> 22 & 1
    windows = {tuple(bits[index:index + 23]) for index in range(0, LONG - 23, 23)}
    assert len(windows) == len(range(0, LONG - 23, 23))


@pytest.mark.parametrize("dither", [False, True])
@pytest.mark.parametrize("ratio_int, ratio_frac", VALID)
def test_mean_is_r(ratio_int, ratio_frac, dither):
    sequence = sdm.ratio_sequence(ratio_int, ratio_frac, dither, LONG)
    offset = np.sum(sdm.lfsr_bits(LONG - 3)) if dither else 0

    # y sums to the first stage's carries from all but the last three inputs, plus the last value of
    # the inner difference (-1 to 2)
    assert abs(np.sum(sequence - ratio_int) - ((LONG - 3) * ratio_frac + offset) / M) < 3
    assert abs(sdm.mean_ratio(sequence) - sdm.ratio_value(ratio_int, ratio_frac) - 0.5 * dither / M) < 8 / LONG


@pytest.mark.parametrize("dither", [False, True])
@pytest.mark.parametrize("ratio_int, ratio_frac", VALID)
def test_ratio_stays_within_12_to_20(ratio_int, ratio_frac, dither):
    sequence = sdm.ratio_sequence(ratio_int, ratio_frac, dither, LONG)
    assert sequence.min() >= 12 and sequence.max() <= 20
    y = sequence - ratio_int
    assert y.min() >= -3 and y.max() <= 4


def test_output_uses_the_whole_range():
    y = sdm.modulator_output(39322, True, LONG)
    assert set(np.unique(y)) == set(range(-3, 5))


@pytest.mark.parametrize("ratio_int, ratio_frac, dither", [(15, 39322, True), (16, 26214, True),
                                                          (16, 26214, False), (16, 12345, False)])
def test_error_rises_60_db_a_decade(ratio_int, ratio_frac, dither):
    sequence = sdm.ratio_sequence(ratio_int, ratio_frac, dither, 1 << 18)
    frequency, power = spectrum(sequence)
    rise = 10 * np.log10(band_power(frequency, power, 0.08, 0.12) / band_power(frequency, power, 0.008, 0.012))

    # (2 sin(pi f))^6 from 0.01 to 0.1 of the step rate
    shaped = 60 * np.log10(np.sin(np.pi * 0.1) / np.sin(np.pi * 0.01))
    assert abs(rise - shaped) < 3


@pytest.mark.parametrize("ratio_int, ratio_frac", SIMPLE)
def test_dither_breaks_the_idle_tone(ratio_int, ratio_frac):
    plain = sdm.ratio_sequence(ratio_int, ratio_frac, False, 1 << 18)
    dithered = sdm.ratio_sequence(ratio_int, ratio_frac, True, 1 << 18)
    assert tone_db(plain) > 40
    assert tone_db(dithered) < 6

    # a simple fraction repeats within 256 steps without dither, and not within 4096 with it
    settled = plain[64:]
    assert any(np.array_equal(settled[period:], settled[:-period]) for period in range(1, 257))
    settled = dithered[64:]
    assert not any(np.array_equal(settled[period:], settled[:-period]) for period in range(1, 4097))


@pytest.mark.parametrize("ratio_int, ratio_frac", [(32, 0), (16, -1), (16, M)])
def test_settings_out_of_their_fields(ratio_int, ratio_frac):
    with pytest.raises(ValueError):
        sdm.ratio_sequence(ratio_int, ratio_frac, False, 10)


def test_mean_of_nothing():
    with pytest.raises(ValueError):
        sdm.mean_ratio([])


def test_bench_cases_have_names_of_their_own():
    spec = importlib.util.spec_from_file_location("logic_bench_sdm", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    names = bench.case_names("sdm_cases")

    # the bench merges every module's results by case name
    others = set(bench.case_names("cases")) | set(bench.case_names("core_cases"))
    assert len(names) >= 7 and len(set(names)) == len(names)
    assert not set(names) & others
    assert "sdm_run_drop" in names
