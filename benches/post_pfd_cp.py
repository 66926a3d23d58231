import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402

VOLTS = [0.4, 0.9, 1.4]
WIDE_RUN = 1
PERIOD = 10e-9
EDGE = 2e-9
CYCLES = 4
WIDE_CYCLES = 7
# a charge change of more than this share of the step between offsets (2 ps of phase) is not settled
SETTLE = 0.02

# fractional run at 0.9 V: fb lag of each cycle, a mismatch sample stopping after cycle 2
FRAC_LAGS = [0.0, -2.5e-9, 2.5e-9, -1.5e-9, -0.5e-9, 0.5e-9, 1e-9, 1.5e-9, 2e-9, 0.0, 6e-9]
FRAC_SAMPLE_CYCLES = 3
FRAC_SWEEP = range(0, 9)
FRAC_REPEAT = (0, 9)
FRAC_WIDE = 10
# the nominal run clocks the counted threshold over these lock-pulse cycles (on time, 2.5 ns early and late) and the
# wide cycle alone
FRAC_CLOCKED = range(0, 3)
# the detector is held clear until 1 ns and the first reference edge comes at 2 ns, so the pump's current here
# is the offset current alone
FRAC_STATIC_TIME = 1.5e-9
# two quanta of the modulator at 1.6 GHz, the most that the lock pulse moves
QUANTA = 2 * 0.625e-9

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
half = vdd / 2


class Unsettled(measure.MeasureError):
    """Charge per cycle still moving between two cycles at the same offset."""


def read_run(index_volt):
    return measure.read_wrdata(folder / f"pfd_cp_{index_volt}.txt")


def window(data, index_cycle):
    # from 1 ns before the reference edge to 1 ns before the next one
    start = index_cycle * PERIOD + EDGE - 3e-9
    keep = (data["time"] >= start) & (data["time"] <= start + PERIOD)
    return data["time"][keep], {name: values[keep] for name, values in data.items()}


def level(data, name, time):
    return float(np.interp(time, data["time"], data[name]))


def cycle(data, index_cycle):
    t, wave = window(data, index_cycle)

    # offset at the detector's own inputs, positive when fb lags
    ref_edge = measure.crossings(t, wave["v(ref)"], half, "rise")
    fb_edge = measure.crossings(t, wave["v(fb)"], half, "rise")
    offset = measure.phase_errors(ref_edge, fb_edge)[0]

    charge = measure.mean_power(t, wave["ifix"]) * (t[-1] - t[0])

    pulsed = all(len(measure.crossings(t, wave[name], half, edge)) == 1
                 for name in ("v(up)", "v(dn)") for edge in ("rise", "fall"))
    both = np.minimum(wave["v(up)"], wave["v(dn)"])
    rises = measure.crossings(t, both, half, "rise")
    falls = measure.crossings(t, both, half, "fall")
    overlap = falls[0] - rises[0] if len(rises) and len(falls) else 0.0
    return offset, charge, pulsed, overlap


def static_error(points):
    """Zero of the charge between the last two cycles, once cycles 1 and 3 at one offset agree."""
    (_, late_first), (x_early, early), (x_late, late) = [(point[0], point[1]) for point in points[1:4]]
    step = late - early
    if not step > 0:
        raise measure.MeasureError(f"charge does not rise with fb lag ({early:.3e} C, then {late:.3e} C)")
    if abs(late - late_first) > SETTLE * step:
        raise Unsettled(f"charge per cycle moved from {late_first:.4e} C to {late:.4e} C at one offset")
    return x_early - early * (x_late - x_early) / step


def gain(points):
    """Charge per cycle against offset between the early and late gain cycles, once cycles 1 and 3 at one
    offset agree, and the offset where that line crosses zero."""
    (_, late_first), (x_early, early), (x_late, late) = [(point[0], point[1]) for point in points[1:4]]
    if not x_late > x_early:
        raise measure.MeasureError(f"the gain cycles are not late then early ({x_late:.3e} s, {x_early:.3e} s)")
    step = late - early
    if not step > 0:
        raise measure.MeasureError(f"charge does not rise with fb lag in the gain cycles ({early:.3e} C, "
                                   f"then {late:.3e} C)")
    if abs(late - late_first) > SETTLE * step:
        raise Unsettled(f"charge per cycle moved from {late_first:.4e} C to {late:.4e} C at one gain offset")
    slope = step / (x_late - x_early)
    return slope, x_early - early / slope


def threshold(data, line="v(xpfd.wide_d)", start=4 * PERIOD):
    # delay line from the start of a long pulse at the nor to the flop's data input
    falls = measure.crossings(data["time"], data["v(xpfd.any_b)"], half, "fall")
    rises = measure.crossings(data["time"], data[line], half, "rise")
    falls, rises = falls[falls > start], rises[rises > start]
    if not len(falls) or not len(rises):
        raise measure.MeasureError("no wide pulse reached the delay line's end")
    return rises[0] - falls[0]


def figure_name(lag):
    sign = "m" if lag < 0 else "p"
    return f"frac_q_{sign}{abs(lag) * 1e9:.1f}".replace(".", "p") + "_fc"


def fractional(data, cycles):
    """Charge per cycle against the measured offset, the pump currents either side of zero, the offset
    current, and the widest up/dn overlap, from the fractional run."""
    points = [cycle(data, index_cycle) for index_cycle in range(cycles)]
    offset_current = -level(data, "ifix", FRAC_STATIC_TIME)

    # the run starts 1 ns into cycle 0's window, where only the offset current flows
    missing = data["time"][0] - (EDGE - 3e-9)
    points[0] = (points[0][0], points[0][1] - offset_current * missing, *points[0][2:])

    # the wide-pulse cycle's pulses end after its window, so only the sweep's cycles are judged
    swept = points[:FRAC_WIDE]
    pulsed = all(point[2] for point in swept)
    middle, early, late = (points[index] for index in (0, 1, 2))
    up = (late[1] - middle[1]) / (late[0] - middle[0])
    down = (middle[1] - early[1]) / (middle[0] - early[0])
    overlap = max(point[3] for point in swept)
    return points, pulsed, offset_current, up, down, overlap


def balance(points):
    """Offset at which the charge per cycle crosses zero, over the sweep in order of offset."""
    ordered = sorted(points[index][:2] for index in FRAC_SWEEP)
    offsets, charges = (np.array(values) for values in zip(*ordered))
    return measure.zero_crossing(offsets, charges)


def read_kind():
    # "wide" when the 0.9 V run carries the wide-pulse cycles, "plain" for a mismatch sample
    return measure.read_kind(folder / "pfd_cp_kind.txt", "wide", "plain")


wide = read_kind()
frac_run = measure.read_wrdata(folder / "pfd_cp_frac.txt")
spe = {}
pulses = True
overlap = 0.0
wide_at_lock = 0
for index_volt, volt in enumerate(VOLTS):
    data = read_run(index_volt)
    count = WIDE_CYCLES if wide and index_volt == WIDE_RUN else CYCLES
    points = [cycle(data, index_cycle) for index_cycle in range(count)]
    pulses = pulses and all(point[2] for point in points)
    if pulses:
        spe[volt] = static_error(points[:CYCLES])
    overlap = max([overlap] + [point[3] for point in points[1:CYCLES]])

    lock = np.concatenate([window(data, index_cycle)[1]["v(wide_pulse)"] for index_cycle in range(1, CYCLES)])
    wide_at_lock = max(wide_at_lock, int(lock.max() > half))

    if wide and index_volt == WIDE_RUN:
        # sampled 6 ns after each reference edge, between one pulse's end and the next
        late, settled, early = (level(data, "v(wide_pulse)", index_cycle * PERIOD + EDGE + 6e-9) > half
                                for index_cycle in range(CYCLES, WIDE_CYCLES))
        wide_late, wide_early = int(late), int(early)
        wide_at_lock = max(wide_at_lock, int(settled))
        wide_run = data

# the gain cycles sit either side of a balance read from the 0.9 V run, which a missed pulse leaves meaningless,
# so their feedback edge can fall outside the cycle
if wide and pulses:
    gain_run = measure.read_wrdata(folder / "pfd_cp_gain.txt")
    gain_points = [cycle(gain_run, index_cycle) for index_cycle in range(CYCLES)]
    pulses = pulses and all(point[2] for point in gain_points)

# without every pulse the charge and the delay line say nothing, so their rows go unmeasured
if pulses:
    print(f"spe_ps = {max(abs(value) for value in spe.values()) * 1e12:.2f}")
    for volt in VOLTS:
        print(f"spe_{str(volt).replace('.', 'p')}_ps = {spe[volt] * 1e12:.2f}")
else:
    print("up or dn missed a pulse, so neither the phase error nor the threshold is printed", file=sys.stderr)
print(f"overlap_ns = {overlap * 1e9:.3f}")
print(f"pulses_ok = {int(pulses)}")
if pulses and wide:
    slope, centre = gain(gain_points)
    print(f"gain_fc_per_ps = {slope * 1e15 * 1e-12:.4f}")
    print(f"gain_balance_ps = {centre * 1e12:.2f}")
    wide_threshold = threshold(wide_run)
    print(f"wide_threshold_ns = {wide_threshold * 1e9:.3f}")
    print(f"wide_margin_ns = {(wide_threshold - 2 * overlap) * 1e9:.3f}")
print(f"wide_at_lock = {wide_at_lock}")
if wide:
    print(f"wide_late = {wide_late}")
    print(f"wide_early = {wide_early}")

frac_cycles = len(FRAC_LAGS) if wide else FRAC_SAMPLE_CYCLES
frac_points, frac_pulsed, offset_current, up, down, frac_overlap = fractional(frac_run, frac_cycles)
print(f"frac_pulses_ok = {int(frac_pulsed)}")
if frac_pulsed:
    sweep = sorted(FRAC_SWEEP) if wide else list(range(FRAC_SAMPLE_CYCLES))
    table = np.array(sorted((frac_points[index][0], frac_points[index][1], FRAC_LAGS[index]) for index in sweep))
    np.savetxt(folder / "pfd_cp_frac_charge.txt", table,
               header=f"offset_s charge_c set_lag_s (fb lag at the detector's inputs, charge into vctrl at 0.9 V "
                      f"over one cycle), fractional mode, {'nominal circuit' if wide else 'mismatch sample'}")
    for index in sorted(sweep, key=lambda index: FRAC_LAGS[index]):
        print(f"{figure_name(FRAC_LAGS[index])} = {frac_points[index][1] * 1e15:.3f}")
    skew = max(abs(frac_points[index][0] - FRAC_LAGS[index]) for index in sweep)
    print(f"frac_skew_ps = {skew * 1e12:.2f}")
    print(f"frac_up_ua = {up * 1e6:.3f}")
    print(f"frac_down_ua = {down * 1e6:.3f}")
    print(f"frac_offset_ua = {offset_current * 1e6:.3f}")
    print(f"frac_offset_share = {offset_current / up:.4f}")
    print(f"frac_overlap_ns = {frac_overlap * 1e9:.3f}")
    if wide:
        lock_pulse = balance(frac_points)
        frac_threshold = threshold(frac_run, "v(xpfd.wide_long)", FRAC_WIDE * PERIOD)
        # the pump's memory of earlier pulses, as phase at the up current: the same offset nine cycles apart
        first, again = (frac_points[index][1] for index in FRAC_REPEAT)
        print(f"frac_repeat_ps = {(again - first) / up * 1e12:.1f}")
        print(f"frac_balance_ns = {lock_pulse * 1e9:.3f}")
        print(f"frac_wide_threshold_ns = {frac_threshold * 1e9:.3f}")
        print(f"frac_wide_margin_ns = {(frac_threshold - lock_pulse - QUANTA - frac_overlap) * 1e9:.3f}")
else:
    print("up or dn missed a pulse in the fractional run, so its charges are not printed", file=sys.stderr)
if wide:
    # the samples' clock rests, so nothing is counted there and a 0 would say nothing
    frac_lock = np.concatenate([window(frac_run, index_cycle)[1]["v(wide_pulse)"] for index_cycle in FRAC_CLOCKED])
    print(f"frac_wide_at_lock = {int(frac_lock.max() > half)}")

    # sampled 8.5 ns after the reference edge, once the 6 ns pulse has ended
    late_time = FRAC_WIDE * PERIOD + EDGE + 8.5e-9
    print(f"frac_wide_late = {int(level(frac_run, 'v(wide_pulse)', late_time) > half)}")
