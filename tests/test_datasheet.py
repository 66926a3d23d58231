import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

Error = datasheet.DatasheetError


def case(name):
    return (CASES / name).read_text()


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def joined():
    table = datasheet.read_table(CASES / "datasheet_table.md")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    config = datasheet.read_config(CASES / "datasheet_config.toml")
    return table, values, config


# table.md

def test_table_rows():
    rows = datasheet.read_table(CASES / "datasheet_table.md")
    assert [row.status for row in rows] == ["met", "met on the schematic", "missed",
                                            "missed on the schematic (stretch)", "not measured"]
    assert [row.met for row in rows] == [True, True, False, False, False]
    assert [row.measured for row in rows] == [True, True, True, True, False]
    assert (rows[1].least, rows[1].greatest, rows[1].where) == (8.25, 32.5, "ss_hot sample 2")
    assert rows[2].unit == ""
    assert rows[4].least is None and rows[4].greatest is None


def test_table_missing(tmp_path):
    with pytest.raises(Error, match="cannot read"):
        datasheet.read_table(tmp_path / "table.md")


@pytest.mark.parametrize("old, new", [
    ("| least amp code", "least amp code"),
    ("| 2 | 16 | missed |", "| 2 | missed |"),
    ("| 8.25 | 32.5 | met on", "| 8.2x | 32.5 | met on"),
    ("| met |", "| passed |"),
    ("| Greatest |", "| Most |"),
    ("| ss_cold | 2.9 |", "|  | 2.9 |"),
    ("| ns |  |  |  |", "| ns |  | 1 |  |"),
    ("|---|---|---|---|---|---|---|---|", "|---|---|---|---|---|---|---|"),
])
def test_table_garbled(tmp_path, old, new):
    text = case("datasheet_table.md")
    assert old in text
    with pytest.raises(Error):
        datasheet.read_table(written(tmp_path, "table.md", text.replace(old, new, 1)))


def test_table_without_rows(tmp_path):
    header = "\n".join(case("datasheet_table.md").splitlines()[:2]) + "\n"
    with pytest.raises(Error, match="no rows"):
        datasheet.read_table(written(tmp_path, "table.md", header + "\n"))


# values.csv

def test_values_by_row():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert list(values) == ["range_low", "static_phase_error", "amplitude_reach", "spe_tight"]
    assert [(value.corner, value.value) for value in values["range_low"]] == [
        ("tt", 2.95), ("ss_cold", 3.05), ("ff_hot", 2.9)]
    samples = values["static_phase_error"]
    assert [(value.corner, value.sample) for value in samples] == [
        ("tt", 1), ("tt", 2), ("ss_hot", 1), ("ss_hot", 2)]
    assert values["amplitude_reach"][0].unit == ""
    assert values["range_low"][0].netlist == "configured"


def test_values_missing(tmp_path):
    with pytest.raises(Error, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("old, new", [
    ("range_low,tt,2.95,GHz,configured", "range_low,tt,2.95,GHz"),
    ("range_low,tt,2.95,GHz,configured", "range_low,tt,2.95x,GHz,configured"),
    ("range_low,tt,2.95,GHz,configured", "range_low,tt,nan,GHz,configured"),
    ("range_low,tt,2.95,GHz,configured", "range_low,tt_hot,2.95,GHz,configured"),
    ("range_low,tt,2.95,GHz,configured", "range_low,tt sample,2.95,GHz,configured"),
    ("range_low,tt,2.95,GHz,configured", "range_low,tt,2.95,GHz,drawn"),
    ("range_low,ss_cold,3.05,GHz", "range_low,ss_cold,3.05,MHz"),
    ("range_low,ss_cold,3.05,GHz", "range_low,tt,3.05,GHz"),
    ("row,where,value,unit,netlist", "row,where,value,unit"),
    ("amplitude_reach,tt,3.0", "amplitude reach,tt,3.0"),
])
def test_values_garbled(tmp_path, old, new):
    text = case("datasheet_values.csv")
    assert old in text
    with pytest.raises(Error):
        datasheet.read_values(written(tmp_path, "values.csv", text.replace(old, new, 1)))


# the table against the configuration and the values

def test_join_sources():
    rows = datasheet.join(*joined())
    assert [row.spec.name for row in rows] == ["range_low", "static_phase_error", "amplitude_reach", "spe_tight",
                                               "setup_slow"]
    assert [row.source for row in rows] == ["extracted layout", "schematic", "extracted layout", "schematic",
                                            "routed netlist"]
    assert rows[3].spec.stretch and not rows[0].spec.stretch
    assert [row.spec.own for row in rows] == [False, False, True, True, True]
    assert rows[4].values == []


def test_join_order_differs():
    table, values, config = joined()
    table[0], table[1] = table[1], table[0]
    with pytest.raises(Error, match="stands where"):
        datasheet.join(table, values, config)


def test_join_row_without_values():
    table, values, config = joined()
    del values["amplitude_reach"]
    with pytest.raises(Error, match="amplitude_reach is measured"):
        datasheet.join(table, values, config)


def test_join_unknown_values():
    table, values, config = joined()
    values["power"] = values.pop("spe_tight")
    with pytest.raises(Error, match="power"):
        datasheet.join(table, values, config)


def test_join_netlist_contradicts_layout():
    table, values, config = joined()
    for value in values["range_low"]:
        value.netlist = "schematic"
    with pytest.raises(Error, match="bench bank"):
        datasheet.join(table, values, config)


def test_source_of_a_mixed_bench():
    assert datasheet.source("loop", {"vco_core", "cp"}, {"vco_core"}, {"schematic"}) == "schematic, extracted vco_core"
    assert datasheet.source("model", {"vco_core", "cp"}, {"vco_core"}, {"schematic"}) == "model"
    with pytest.raises(Error):
        datasheet.source("sweep", set(), {"vco_core"}, {"configured"})


# min, typical and max

def value(corner, number, sample=None):
    return datasheet.Value(corner, sample, str(number), number, "ps", "schematic")


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    values = [value("ss_hot", 32.5), value("tt", 12.5), value("ff_cold", 8.25)][::order]
    assert datasheet.spread(values) == ("8.25", "12.5", "32.5")


def test_typical_is_the_mean_of_tt_samples():
    values = [value("tt", 10.25, 1), value("tt", 12.75, 2), value("ss_hot", 40.5, 1)]
    assert datasheet.spread(values) == ("10.25", "11.50", "40.5")
    assert datasheet.corner_list(values) == "tt, ss_hot, 2 samples each"


def test_whole_numbers_lose_their_point():
    assert datasheet.shown("16.0") == "16"
    assert datasheet.shown("-45.0") == "-45"
    assert datasheet.shown("0.05") == "0.05"


# bench logs and run records

def test_figures_of_a_log():
    figures = datasheet.read_figures(CASES / "datasheet_model.log")
    assert figures["jitter_ps"] == ("0.5000", 0.5)
    assert "pump" not in figures


def test_figures_garbled(tmp_path):
    text = case("datasheet_model.log")
    with pytest.raises(Error, match="twice"):
        datasheet.read_figures(written(tmp_path, "twice.log", text + "jitter_ps = 0.6\n"))
    with pytest.raises(Error, match="not a number"):
        datasheet.read_figures(written(tmp_path, "word.log", text.replace("= 0.5000", "= half")))
    with pytest.raises(Error, match="lacks"):
        datasheet.need(datasheet.read_figures(CASES / "datasheet_model.log"), ["spur_dbc"], "model.log")


def test_jitter_sources_add_in_power():
    figures = datasheet.read_figures(CASES / "datasheet_model.log")
    table = datasheet.jitter_table({corner: figures for corner in datasheet.CORNERS})
    lines = table.splitlines()
    assert lines[2].startswith("| reference | 0.4000")
    assert lines[-1].startswith("| **total** | **0.5000**")


def test_jitter_sources_that_do_not_add_up():
    figures = datasheet.read_figures(CASES / "datasheet_model.log")
    figures["jitter_ps"] = ("0.7000", 0.7)
    with pytest.raises(Error, match="add to 0.5000"):
        datasheet.jitter_table({corner: figures for corner in datasheet.CORNERS})


def test_provenance_record(tmp_path):
    (tmp_path / "provenance.txt").write_text(case("datasheet_provenance.txt"))
    record = datasheet.read_provenance(tmp_path)
    assert record["command"] == "signoff run signoff/ventankpll.toml"
    assert record["tree"] == "clean"
    assert datasheet.read_provenance(tmp_path, commit="3d3bf4b")["commit"].startswith("3d3bf4b")
    with pytest.raises(Error, match="was given"):
        datasheet.read_provenance(tmp_path, commit="7ae31a4")


@pytest.mark.parametrize("old, new", [
    ("tree = clean", "tree = unknown"),
    ("commit = ", "revision = "),
    ("tree = clean", "tree clean"),
])
def test_provenance_garbled(tmp_path, old, new):
    (tmp_path / "provenance.txt").write_text(case("datasheet_provenance.txt").replace(old, new))
    with pytest.raises(Error):
        datasheet.read_provenance(tmp_path)


def test_provenance_given(tmp_path):
    record = datasheet.read_provenance(tmp_path, "3d3bf4b", "signoff run signoff/vco_core.toml")
    assert record["commit"] == "3d3bf4b"
    with pytest.raises(Error, match="commit"):
        datasheet.read_provenance(tmp_path, "", "signoff run signoff/vco_core.toml")


# sources in the tree

def test_ports_of_both_parts():
    core = datasheet.spice_ports(ROOT / "cells/pll_core.spice", "pll_core")
    assert {"vdda", "vddd", "vss", "ref_in", "clk_out", "band", "amp", "pd"} <= core
    assert "band4" not in core
    logic = datasheet.verilog_ports(ROOT / "rtl/pll_ctrl.sv", "pll_ctrl")
    assert {"ref_clk", "rst_n", "reg_rdata", "lock", "lost", "cal_fail"} <= logic


def test_pin_table_must_match_ports():
    lines = ["| Pin | Description |", "|---|---|", "| `vdda` | supply |", "| `band[4:0]`, `pd` | controls |"]
    datasheet.check_table(lines, 0, {"vdda", "band", "pd"}, "case")
    with pytest.raises(Error, match="lacks amp"):
        datasheet.check_table(lines, 0, {"vdda", "band", "pd", "amp"}, "case")


def test_startup_from_the_rtl():
    parameters = datasheet.rtl_parameters(ROOT / "rtl")
    table, elapsed = datasheet.startup_table(parameters)
    # 2 + 8 + 100 + 4 * 30 + 5 * (16 + 128 + 1) + 2 * (16 + 512 + 1) + 4 * 32
    assert elapsed == 2141
    assert "| 1783 | 17.83 | 20.13 |" in table


def test_fill_placeholders(tmp_path):
    (tmp_path / "img").mkdir()
    (tmp_path / "img/plot.png").write_bytes(b"")
    text = datasheet.fill("# Title\n{{one}}\n![plot](img/plot.png)\n", {"one": "text"}, {}, tmp_path)
    assert text == "# Title\ntext\n![plot](img/plot.png)\n"
    with pytest.raises(Error, match="unknown placeholder"):
        datasheet.fill("{{two}}\n", {}, {}, tmp_path)
    with pytest.raises(Error, match="no place for one"):
        datasheet.fill("# Title\n", {"one": "text"}, {}, tmp_path)
    with pytest.raises(Error, match="missing"):
        datasheet.fill("![plot](img/lock.png)\n", {}, {}, tmp_path)
