import re
import shutil

import numpy as np
import pytest

from ventankpll import blocks, measure, trim
from ventankpll import loopdeck as loop
from ventankpll.spice import Session, SimulationError, run_ngspice, session_commands

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

CIRCUIT = [
    "rc step",
    "vin in 0 pulse(0 1 1n 10p 10p 5n 20n)",
    "rin in out 1k",
    "cout out 0 1p",
    ".ic v(out)=0.2",
]


def control(name, saves=("v(out)",)):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
            "tran 10p 8n", f"wrdata {name}.txt " + " ".join(saves), ".endc", ".end"]


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


class BareDeck(loop.Deck):
    def __init__(self, vdd):
        self.vdd, self.corner, self.includes, self.kick_divider = vdd, "tt", [], False


def source_values(lines):
    """Value of every independent source line in a deck, by name."""
    values = {}
    for line in lines:
        match = re.match(r"^(v\w+)\s+\S+\s+0\s+(\S+)$", line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def alter_values(commands):
    return dict(re.match(r"^alter (\S+) = (\S+)$", command).groups() for command in commands)


def test_commands_split_at_the_save_line():
    settings, run = session_commands(control("first"))
    assert settings == ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    assert run[0] == "delete all" and run[1] == "save v(out)"
    assert run[-2].startswith("wrdata first.txt") and run[-1] == "destroy all"


def test_commands_without_a_save_are_refused():
    with pytest.raises(SimulationError):
        session_commands([".control", "tran 10p 8n", ".endc"])


@pytest.mark.parametrize("vdd", [1.8, 1.71, 1.89])
def test_tank_alters_repeat_the_deck_values(tmp_path, vdd):
    deck = BareDeck(vdd)
    for band, vctrl in ((0, 0.8872), (17, 0.43720), (31, 1.2134)):
        path = blocks.write_tank_deck(deck, tmp_path, "tank", band, 5, vctrl, ["v(tankp)"], control_block=False)
        lines = path.read_text().splitlines()
        assert lines[-1] == ".end" and ".control" not in lines
        values = source_values(lines)
        for source, value in alter_values(blocks.tank_alters(deck, band, vctrl)).items():
            assert values[source] == value


@pytest.mark.parametrize("vdd", [1.8, 1.71])
def test_trim_alters_repeat_the_deck_values(tmp_path, vdd):
    deck = BareDeck(vdd)
    for code in (0, 7, 11, 15):
        lines = trim.write_tank(deck, tmp_path, "tank", code, None, control_block=False).read_text().splitlines()
        values = source_values(lines)
        for source, value in alter_values(trim.amp_alters(deck, code)).items():
            assert values[source] == value
    tone = (0.94712, 3.1913e9, 1.06854)
    lines = trim.write_detector(deck, tmp_path, "detector", *tone, None, 60e-9, control_block=False)
    values = source_values(lines.read_text().splitlines())
    for source, value in trim.tone_values(*tone).items():
        assert values[source] == value


@needs_ngspice
def test_altered_runs_match_fresh_processes(tmp_path):
    fresh = {}
    for level in ("1", "0.5"):
        lines = [line.replace("pulse(0 1 ", f"pulse(0 {level} ") for line in CIRCUIT]
        name = f"fresh_{level}"
        run_ngspice(write(tmp_path / f"{name}.sp", lines + control(name)), tmp_path / f"{name}.log")
        fresh[level] = measure.read_wrdata(tmp_path / f"{name}.txt")

    settings, _ = session_commands(control("unused"))
    with Session(write(tmp_path / "rc.sp", CIRCUIT + [".end"]), tmp_path / "rc.log", settings) as session:
        for level in ("0.5", "1", "0.5"):
            name = f"session_{level}"
            _, commands = session_commands(control(name))
            text = session.run(name, [f"alter @vin[pulse] = [ 0 {level} 1n 10p 10p 5n 20n ]"] + commands,
                               tmp_path / f"{name}.log")
            assert "tran 10p 8n" in text
            data = measure.read_wrdata(tmp_path / f"{name}.txt")
            np.testing.assert_array_equal(data["v(out)"], fresh[level]["v(out)"])
            np.testing.assert_array_equal(data["time"], fresh[level]["time"])
        first = (tmp_path / "session_0.5.log").read_text()
        assert first.startswith("* session_0.5, in the ngspice session on rc.sp")


@needs_ngspice
def test_a_failing_run_is_named_and_ends_the_session(tmp_path):
    session = Session(write(tmp_path / "rc.sp", CIRCUIT + [".end"]), tmp_path / "rc.log")
    session.run("good", ["tran 10p 2n"], tmp_path / "good.log")
    with pytest.raises(SimulationError, match="bad run"):
        session.run("bad run", ["tran 10p 2n", "nosuchcommand"], tmp_path / "bad.log")
    assert session.process.poll() is not None
    with pytest.raises(SimulationError, match="after the end"):
        session.run("after the end", ["tran 10p 2n"], tmp_path / "after.log")


@needs_ngspice
def test_a_bad_deck_fails_on_loading(tmp_path):
    with pytest.raises(SimulationError, match="loading"):
        Session(write(tmp_path / "bad.sp", CIRCUIT + [".include nokit_missing.spice", ".end"]),
                tmp_path / "bad.log")


@needs_ngspice
def test_session_cpu_is_charged_once(tmp_path):
    with Session(write(tmp_path / "rc.sp", CIRCUIT + [".end"]), tmp_path / "rc.log") as session:
        session.run("long", ["tran 1p 400n"], tmp_path / "long.log")
        spent = session.seconds()
        assert spent >= 0
        assert session.seconds() < spent + 0.05


class ToneDeck(loop.Deck):
    """A tank stand-in whose frequency follows vtune, 1 GHz and 10 % a volt."""

    def __init__(self, run_dir):
        self.run_dir, self.vdd = run_dir, 1.8

    def write_tank(self, name, band, amp, vctrl, tstop, saves=("v(tankp)", "v(tankn)"), loop_filter=False):
        lines = [f"tone {name}", f"vtune tune 0 {vctrl:.5f}", "rtune tune 0 1k",
                 "btankp tankp 0 v = 0.5 * sin(6.283185307e9 * (1 + 0.1 * v(tune)) * time)", "rtankn tankn 0 1k"]
        lines += self.control(name, tstop, list(saves), max_step=10e-12)
        return write(self.run_dir / f"{name}.sp", lines)


@needs_ngspice
def test_loop_tank_runs_share_a_session_per_band(tmp_path):
    tank = blocks.SessionTank(ToneDeck(tmp_path), 3, lambda text: None)
    try:
        for vctrl in (0.5, 1.0, 0.5):
            assert tank.frequency(4, vctrl) == pytest.approx(1e9 * (1 + 0.1 * vctrl), rel=1e-4)
    finally:
        tank.close()
    assert len(tank.frequencies) == 2
    assert ".control" not in (tmp_path / "tank_b4_session.sp").read_text()
    for name in ("tank_b4_v500", "tank_b4_v1000"):
        assert (tmp_path / f"{name}.txt").exists()
        assert "alter vtune" in (tmp_path / f"{name}.log").read_text()
