import importlib.util
import tomllib
from pathlib import Path

import pytest

from ventankpll import spice
from ventankpll.spice import SimulationError, defined_subcircuits, failed_measures

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


def load_bench():
    spec = importlib.util.spec_from_file_location("trimmed_bench", BENCHES / "trimmed.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trimmed = load_bench()


def write_includes(folder):
    header = folder / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    cells = folder / "cells.spice"
    cells.write_text(".subckt vco_core a\n.ends\n.subckt coil outp outn vss\n.ends\n")
    includes = [header, cells]
    return includes, defined_subcircuits(cells.read_text())


# deck writing

@pytest.mark.parametrize("bench", sorted(trimmed.CODES))
def test_every_deck_takes_its_codes(bench, tmp_path):
    includes, defined = write_includes(tmp_path)
    values = {name: 3 for name in trimmed.CODES[bench]}
    source = (BENCHES / f"{bench}.sp").read_text()
    text = trimmed.trimmed_deck(source, BENCHES, includes, defined, values)
    lines = text.splitlines()
    assert lines[0] == source.splitlines()[0]
    assert lines[1:3] == [f".include {path.resolve()}" for path in includes]
    assert not any("coil.spice" in line for line in lines)
    parameters = [line for line in lines if line.startswith(".param")]
    for name in values:
        assert sum(f" {name}=3" in line for line in parameters) == 1


def test_drift_deck_keeps_the_code_selection(tmp_path):
    includes, defined = write_includes(tmp_path)
    source = (BENCHES / "drift.sp").read_text()
    text = trimmed.trimmed_deck(source, BENCHES, includes, defined, {"acode_cold": 1, "acode_hot": 5})
    assert ".param code=16 vc=0.9 acode_cold=1 acode_hot=5 calhot=0" in text
    assert ".param acode={calhot*acode_hot + (1-calhot)*acode_cold}" in text
    assert text.count("alterparam calhot") == 2


def test_include_not_defined_elsewhere_is_kept(tmp_path):
    includes, defined = write_includes(tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "extra.spice").write_text(".subckt load a\n.ends\n")
    source = "title\n.include ../extra.spice\n.param acode=8\n.end\n"
    text = trimmed.trimmed_deck(source, tmp_path / "benches", includes, defined, {"acode": 2})
    assert f".include {(tmp_path / 'extra.spice').resolve()}" in text
    assert ".param acode=2" in text


def test_missing_include_fails(tmp_path):
    includes, defined = write_includes(tmp_path)
    with pytest.raises(trimmed.BenchError, match="missing"):
        trimmed.trimmed_deck("title\n.include nowhere.spice\n.param acode=8\n", tmp_path, includes, defined,
                             {"acode": 1})


def test_missing_parameter_fails(tmp_path):
    includes, defined = write_includes(tmp_path)
    with pytest.raises(trimmed.BenchError, match="acode_hot"):
        trimmed.trimmed_deck("title\n.param acode_cold=8\n", tmp_path, includes, defined,
                             {"acode_cold": 1, "acode_hot": 2})


def test_parameter_set_twice_fails(tmp_path):
    includes, defined = write_includes(tmp_path)
    with pytest.raises(trimmed.BenchError, match="twice"):
        trimmed.trimmed_deck("title\n.param acode=8\n.param acode=4\n", tmp_path, includes, defined, {"acode": 1})


def test_deck_without_title_fails(tmp_path):
    includes, defined = write_includes(tmp_path)
    with pytest.raises(trimmed.BenchError, match="title"):
        trimmed.trimmed_deck(".param acode=8\n", tmp_path, includes, defined, {"acode": 1})


def test_similar_names_are_left_alone():
    found = set()
    assert trimmed.set_parameters(".param code=0 acode=8 acodex=2", {"acode": 5}, found) == \
        ".param code=0 acode=5 acodex=2"
    assert found == {"acode"}


# figures in the logs

def test_figures_of_echo_and_measures():
    text = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "ta                  =  6.388740e-09",
        "tdelay              =  1.5e-10 targ=  2.5e-10 trig=  1.0e-10",
        "kvco_band = 19",
        "v(vmid) = 9.0e-01",
        "No. of Data Rows : 2008",
        "f_high_ghz = 3.51774",
    ])
    assert trimmed.figures(text) == [("ta", "6.388740e-09"), ("tdelay", "1.5e-10"), ("kvco_band", "19"),
                                     ("f_high_ghz", "3.51774")]


def test_failed_search_measures_are_forgiven():
    text = "\n".join([
        "Error: measure  ta  when(WHEN) : out of interval",
        " meas tran ta when vd=0 rise=2 failed!",
        "Error: measure  tc  when(WHEN) : out of interval",
        " meas tran tc when vd=0 rise=2 failed!",
    ])
    kept = failed_measures(text, ("ta", "tb")).splitlines()
    assert kept == text.splitlines()[2:]
    assert failed_measures(text, ()) == text


# the cells that a configuration of the core alone lacks

def test_schematic_cells(tmp_path, monkeypatch):
    (tmp_path / "build/netlist").mkdir(parents=True)
    (tmp_path / "build/netlist/bias.spice").write_text(".subckt bias a\n.ends\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert defined_subcircuits(spice.schematic_cells(["bias"])) == {"bias"}
    with pytest.raises(SimulationError, match="make netlist"):
        spice.schematic_cells(["bias", "peakdet"])


# the configurations

@pytest.mark.parametrize("config, bench", [("ventankpll", "bank"), ("ventankpll", "drift"), ("vco_core", "core")])
def test_configured_command(config, bench):
    with open(ROOT / f"signoff/{config}.toml", "rb") as file:
        benches = {entry["name"]: entry for entry in tomllib.load(file)["bench"]}
    assert benches[bench]["command"] == f"python3 benches/trimmed.py {bench}"
    assert (BENCHES / f"{bench}.sp").exists() and (BENCHES / f"post_{bench}.py").exists()
