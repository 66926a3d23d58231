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


# the fractional mode

FRAC_SPUR = {"name": "frac_spur", "figure": "model.frac_spur_dbc", "max": -45, "unit": "dBc",
             "about": "largest spur in fractional mode (model)"}


def fractional_config():
    table, values, config = joined()
    config["bench"].append({"name": "model", "cell": ["vco_core", "pfd", "cp"]})
    config["spec"].append(dict(FRAC_SPUR))
    return table, values, config


def frac_figures(absent=()):
    integer = datasheet.read_figures(CASES / "datasheet_model.log")
    both = {**integer, **datasheet.read_figures(CASES / "datasheet_frac_model.log")}
    return {corner: dict(integer if corner in absent else both) for corner in datasheet.CORNERS}


def log_path(corner):
    return f"{corner}/command.log"


def test_join_run_without_fractional_rows():
    rows = datasheet.join(*fractional_config())
    row = rows[-1]
    assert row.spec.name == "frac_spur"
    assert row.values == [] and not row.table.measured
    assert (row.table.limit, row.table.unit, row.table.status) == ("at most -45", "dBc", "not measured")
    assert row.source == "model"


def test_join_fractional_row_in_the_table():
    table, values, config = fractional_config()
    table.append(datasheet.TableRow(FRAC_SPUR["about"], "at most -45", "-55.5", "dBc", "ff_cold", -57.0, -55.5,
                                    "met", True, True))
    values["frac_spur"] = [value("tt", -57.0), value("ff_cold", -55.5)]
    rows = datasheet.join(table, values, config)
    assert rows[-1].table.measured and len(rows[-1].values) == 2


def test_join_run_without_an_integer_row():
    table, values, config = joined()
    with pytest.raises(Error, match="lacks setup_slow"):
        datasheet.join(table[:-1], values, config)


def test_join_table_row_beyond_the_configuration():
    table, values, config = joined()
    config["spec"] = [entry for entry in config["spec"] if entry["name"] != "setup_slow"]
    with pytest.raises(Error, match="beyond"):
        datasheet.join(table, values, config)


def test_fractional_rows_by_name():
    assert datasheet.fractional("frac_lock") and datasheet.fractional("mmd_ratios")
    assert not datasheet.fractional("jitter") and not datasheet.fractional("lock")


def row_of(status, met, measured=True, pending=""):
    spec = datasheet.Spec("frac_phase_margin", "model", "phase margin in fractional mode", False, False, "deg", 50,
                          None)
    table = datasheet.TableRow(spec.about, "at least 50", "46.78" if measured else "", "deg",
                               "ff_hot" if measured else "", 46.78 if measured else None,
                               57.26 if measured else None, status, met, measured)
    values = [value("tt", 52.66), value("ff_hot", 46.78)] if measured else []
    return datasheet.Row(spec, table, values, "model", pending)


def test_status_of_a_pending_row_is_open():
    assert datasheet.status_text(row_of("missed", False)) == "**not met**"
    assert datasheet.status_text(row_of("missed", False, pending="unmet at ff_hot")) == "**not met**, open"
    assert datasheet.status_text(row_of("met", True, pending="not built")) == "open"
    assert datasheet.status_text(row_of("not measured", False, False, "not built")) == "not measured"


def fake_run(rows, items=()):
    report = {"verdict": "FAIL", "figures": {}, "checks": {"spec": {"status": "fail", "items": list(items)}}}
    return datasheet.Run("ventankpll", Path("run"), "signoff run", "3d3bf4b", "clean", "", "FAIL", rows, report)


def test_pending_reason_from_the_report_first():
    run = fake_run([row_of("missed", False)], [{"name": "frac_phase_margin", "status": "fail", "text": "",
                                                "pending": "from the run"}])
    pending = [("ventankpll:spec:frac_phase_margin", "from the tree"), ("ventankpll:spec:frac_lock", "not built")]
    assert datasheet.pending_reason(run, "spec", "frac_phase_margin", pending) == "from the run"
    assert datasheet.pending_reason(run, "spec", "frac_lock", pending) == "not built"
    assert datasheet.pending_reason(run, "spec", "frac_spur", pending) == ""
    datasheet.mark_pending([run], pending)
    assert run.rows[0].pending == "from the run"


def test_fractional_rows_at_every_corner():
    run = fake_run([row_of("missed", False, pending="unmet at ff_hot"),
                    row_of("not measured", False, False, "not built: no settling run")])
    run.rows[1].spec = datasheet.Spec("frac_lock", "loop", "phase error in fractional lock", False, False, "ps",
                                      None, 100)
    text = datasheet.fractional_rows(run, frac_figures(absent=("ss_hot",)))
    lines = text.splitlines()
    assert lines[2].startswith("| Phase margin, lower of R = 15.6 and R = 16.4 | frac_phase_margin | 52.66 |  |")
    assert "| **46.78** | ° | at least 50 | model | **not met**, open |" in lines[2]
    assert lines[3].endswith("| not measured |")
    assert lines[4].startswith("| Closed-loop bandwidth at R = 15.625 |  | 1.3095 |  | 1.3095 |")
    reason = "| Phase error in lock at R = 15.625, last twenty transistor cycles (`frac_lock`) | not built: no settling run |"
    assert reason in text


def test_fractional_rows_need_the_configuration():
    with pytest.raises(Error, match="no rows of the fractional mode"):
        datasheet.fractional_rows(fake_run([]), frac_figures())


def test_frac_jitter_parts_add_in_power():
    table = datasheet.frac_jitter_table(frac_figures(), log_path)
    lines = table.splitlines()
    assert "| Reference and detector | 0.1000 |" in table
    assert lines[-1] == "| **total** |" + " **1.3638** |" * 5


def test_frac_jitter_parts_that_do_not_add_up():
    figures = frac_figures()
    figures["ff_cold"]["frac_jitter_ps"] = ("1.5000", 1.5)
    with pytest.raises(Error, match="ff_cold add to 1.3638"):
        datasheet.frac_jitter_table(figures, log_path)


def test_frac_jitter_group_against_its_sources():
    figures = frac_figures()
    figures["tt"]["frac_jitter_source_oscillator_tail_ps_estimate"] = ("0.3000", 0.3)
    with pytest.raises(Error, match="oscillator sources at tt"):
        datasheet.frac_jitter_table(figures, log_path)


def test_frac_figures_missing_one():
    figures = frac_figures()
    del figures["ss_cold"]["frac_jitter_pump_ps_estimate"]
    with pytest.raises(Error, match="ss_cold/command.log lacks frac_jitter_pump_ps_estimate"):
        datasheet.frac_jitter_table(figures, log_path)


@pytest.mark.parametrize("make", [datasheet.frac_jitter_table, datasheet.frac_spur_table,
                                  datasheet.frac_loop_table])
def test_frac_tables_at_a_corner_without_figures(make):
    table = make(frac_figures(absent=("ss_hot",)), log_path)
    assert all(line.split("|")[3].strip() == "not measured" for line in table.splitlines()[2:-2])
    assert table.endswith("The model bench printed no fractional figures at ss_hot.")
    assert make(frac_figures(absent=datasheet.CORNERS), log_path) == \
        "The model bench printed no fractional figures in this run."


def test_frac_spur_is_the_largest_line():
    table = datasheet.frac_spur_table(frac_figures(), log_path)
    assert table.splitlines()[-1].startswith("| **Largest spur** (dBc) | **-56.50** at 1.4100 MHz, R = 15.625 |")
    figures = frac_figures()
    figures["tt"]["frac_spur_dbc"] = ("-57.00", -57.0)
    with pytest.raises(Error, match="frac_spur_dbc at tt"):
        datasheet.frac_spur_table(figures, log_path)


def test_ratio_codes_from_the_rtl():
    table = datasheet.ratio_table(ROOT / "rtl/pll_regs.sv")
    assert "| 15.6250000 | 1024000 | 0x0F | 0xA0 | 0x00 | 1562.5000 |  |" in table
    assert "| 15.6000061 | 1022362 | 0x0F | 0x99 | 0x9A | 1560.0006 | lowest accepted |" in table
    assert "| 16.3999939 | 1074790 | 0x10 | 0x66 | 0x66 | 1639.9994 | highest accepted |" in table


def test_ratio_range_other_than_the_rows(tmp_path):
    text = (ROOT / "rtl/pll_regs.sv").read_text()
    assert "21'd1022362" in text
    path = written(tmp_path, "pll_regs.sv", text.replace("21'd1022362", "21'd1022361"))
    with pytest.raises(Error, match="not 15.6 to 16.4"):
        datasheet.ratio_limits(path)


def test_ports_of_the_fractional_mode():
    assert {"ratio", "frac"} <= datasheet.spice_ports(ROOT / "cells/pll_core.spice", "pll_core")
    assert {"ratio", "frac"} <= datasheet.verilog_ports(ROOT / "rtl/pll_ctrl.sv", "pll_ctrl")


def test_phase_noise_line_names_the_fractional_curve(tmp_path):
    run = fake_run([])
    run.folder = tmp_path
    assert "integer mode alone" in datasheet.phase_noise_line(run)
    (tmp_path / "spec/model/tt").mkdir(parents=True)
    (tmp_path / "spec/model/tt/frac_phase_noise.txt").write_text("")
    assert datasheet.phase_noise_line(run).startswith("The dashed curve is the fractional mode's total")
