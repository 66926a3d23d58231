"""Closes the loops of pll_ctrl around the Plant of ventankpll.model, one reference period at a time."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ventankpll.model import Parameters, Plant  # noqa: E402

PERIOD_PS = 10_000
TARGET_HZ = 3.2e9
DRIVEN = ("ref_clk", "fb_clk", "cnt_clk", "amp_ok", "wide_pulse")

CTRL, BAND, AMP, STATUS, BAND_RESULT, AMP_RESULT, COUNT, RATIO_INT, RATIO_FRAC_LO, RATIO_FRAC_HI = range(10)
RUN, HOLD, BYPASS, POWER_DOWN = range(4)
RESTART, FRAC, DITHER = 0x04, 0x08, 0x10
OUTPUTS = ("band", "amp", "preset", "pd", "bypass", "lock", "lost", "cal_fail", "frac", "ratio")


def level(handle):
    """Integer value of a DUT output, refusing x and z."""
    bits = str(handle.value)
    if not bits or bits.strip("01"):
        raise AssertionError(f"{handle._name} is {bits} (x or z)")
    return int(bits, 2)


@dataclass
class Record:
    """One row a reference period, taken just before ref_clk rises."""
    time: list = field(default_factory=list)
    band: list = field(default_factory=list)
    amp: list = field(default_factory=list)
    preset: list = field(default_factory=list)
    pd: list = field(default_factory=list)
    bypass: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    lost: list = field(default_factory=list)
    cal_fail: list = field(default_factory=list)
    frac: list = field(default_factory=list)
    ratio: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)
    phase_error: list = field(default_factory=list)
    frequency: list = field(default_factory=list)
    # the level that wide_pulse takes at the start of the next period
    wide_pulse: list = field(default_factory=list)


class Harness:
    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.inputs = {name: getattr(dut, name) for name in DRIVEN}
        self.record = Record()
        self.release_time = None
        self.pending = []
        # (time, ratio taken) at each rising fb_clk that the plant stops at
        self.feedback = []

    def use(self, plant):
        self.plant = plant
        self.record = Record()
        self.release_time = None
        self.feedback = []

    def outputs(self):
        dut = self.dut
        return {name: level(getattr(dut, name)) for name in OUTPUTS}

    def timeline(self, events):
        timeline = []
        for seconds, name, value in events:
            at = round(seconds * 1e12)
            if not 0 <= at <= PERIOD_PS:
                raise AssertionError(f"plant event {name} at {seconds} s lies outside the period")
            # an event rounded onto the next period's start is put 1 ps ahead of it
            timeline.append((min(at, PERIOD_PS - 1), self.inputs[name], int(value)))
        return timeline

    async def period(self):
        now = self.outputs()
        plant = self.plant
        row = self.record
        row.time.append(plant.time)
        for name in OUTPUTS:
            getattr(row, name).append(now[name])

        # register port inputs change at mid-period, away from the rising edge
        writes = [(PERIOD_PS // 2, handle, value) for handle, value in self.pending]
        self.pending = []
        # the modulator is held at 16 through the search, so the plant need not stop at its edges there
        if now["frac"] and (not now["preset"] or now["ratio"] != 16):
            await self.fractional_period(now, writes)
        else:
            events = plant.cycle(now["band"], now["amp"], now["preset"], now["pd"], now["frac"], now["ratio"])
            timeline = sorted(writes + self.timeline(events), key=lambda item: item[0])
            elapsed = 0
            for at, handle, value in timeline:
                if at > elapsed:
                    await Timer(at - elapsed, unit="ps")
                    elapsed = at
                handle.value = value
            await Timer(PERIOD_PS - elapsed, unit="ps")
        row.vctrl.append(plant.vctrl)
        row.phase_error.append(plant.phase_error)
        row.frequency.append(plant.frequency)
        row.wide_pulse.append(plant.wide)
        return now

    async def fractional_period(self, now, writes):
        """The plant stops at each rising fb_clk, so that the divider takes the ratio that the modulator
        registers on that edge, as the real divider does at its reload point."""
        plant = self.plant
        plant.begin(now["band"], now["amp"], now["preset"], now["pd"], now["frac"], now["ratio"])
        waiting = list(writes)
        elapsed = 0
        while True:
            events, ended = plant.advance(pause=True)
            timeline = self.timeline(events)
            stop = timeline[-1][0] if timeline and not ended else PERIOD_PS
            due = [item for item in waiting if item[0] <= stop]
            waiting = [item for item in waiting if item[0] > stop]
            for at, handle, value in sorted(timeline + due, key=lambda item: item[0]):
                if at > elapsed:
                    await Timer(at - elapsed, unit="ps")
                    elapsed = at
                handle.value = value
            if ended:
                break
            # the modulator's flop takes the edge in this time step; its output is read 1 ps later
            await Timer(1, unit="ps")
            elapsed += 1
            plant.core.ratio_next = level(self.dut.ratio)
            self.feedback.append((plant.core.time, plant.core.ratio_next))
        if elapsed < PERIOD_PS:
            await Timer(PERIOD_PS - elapsed, unit="ps")

    async def run(self, periods, until=None):
        """Runs up to periods reference periods, stopping early once until(outputs) is true."""
        for count in range(periods):
            now = await self.period()
            if until is not None and until(now):
                return count + 1
        return None

    async def reset(self, periods=10):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        for handle in self.inputs.values():
            handle.value = 0
        # the asynchronous reset must reach the outputs before the first read
        await Timer(1, unit="ps")
        await self.run(periods)
        dut.rst_n.value = 1
        self.release_time = self.plant.time
        # the reset synchroniser holds the registers for two more edges
        await self.run(3)

    async def write(self, address, data):
        dut = self.dut
        self.pending = [(dut.reg_addr, address), (dut.reg_wdata, data), (dut.reg_we, 1)]
        await self.period()
        self.pending = [(dut.reg_we, 0)]
        await self.period()

    async def read(self, address):
        """reg_rdata is registered, so it holds the value one edge after the address is set."""
        self.pending = [(self.dut.reg_addr, address)]
        await self.period()
        await self.period()
        return level(self.dut.reg_rdata)

    def lock_time(self):
        return lock_time(self.record, self.release_time)


def lock_time(record, release_time, limit=100e-12):
    """Seconds from reset release to the later of lock rising for good and the phase error
    staying inside limit to the end, or None if either never happens."""
    locks = record.lock
    errors = record.phase_error
    if not locks or len(errors) != len(locks) or len(record.time) != len(locks):
        raise ValueError("the record's lock, phase error and time columns differ in length")
    if not locks[-1]:
        return None
    rise = len(locks) - 1
    while rise > 0 and locks[rise - 1]:
        rise -= 1
    settled = len(errors)
    while settled > 0 and abs(errors[settled - 1]) <= limit:
        settled -= 1
    if settled == len(errors):
        return None
    return record.time[max(rise, settled)] - release_time


def start_plant(parameters, seed):
    return Plant(parameters, seed=seed)


def band_frequencies(parameters, vctrl):
    return [parameters.band_frequency(band, vctrl) for band in range(32)]


def nearest_band(parameters):
    """Code whose frequency at vmid is nearest the target."""
    frequencies = band_frequencies(parameters, parameters.vmid)
    return min(range(32), key=lambda band: abs(frequencies[band] - TARGET_HZ))
