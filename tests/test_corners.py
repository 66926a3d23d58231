import json
import math
import re
import subprocess

import numpy as np
import pytest

from ventankpll import corners
from ventankpll.model import ModelError, Parameters, acquisition

ROOT = corners.SVH.parents[1]


# rounding

def test_round_significant_values():
    assert corners.round_significant(1.234567e-12) == 1.2346e-12
    assert corners.round_significant(-98765.4321) == -98765.0
    assert corners.round_significant(0.000123454999) == 0.00012345
    assert corners.round_significant(2.0e-9) == 2.0e-9
    assert corners.round_significant(np.float64(3.14159265)) == 3.1416
    assert corners.round_significant(1.234567, digits=3) == 1.23


def test_round_significant_keeps_integers_and_structure():
    value = {"n": 32, "flag": True, "name": "tt", "none": None, "list": [1.000004, np.int64(7)],
             "nested": {"array": np.array([1.111111, -2.222222])}}
    rounded = corners.round_significant(value)
    assert rounded == {"n": 32, "flag": True, "name": "tt", "none": None, "list": [1.0, 7],
                       "nested": {"array": [1.1111, -2.2222]}}
    assert type(rounded["list"][1]) is int


def test_round_significant_zero_loses_its_sign():
    assert math.copysign(1.0, corners.round_significant(-0.0)) == 1.0


def test_round_significant_is_idempotent():
    values = np.random.default_rng(5).normal(size=200) * 10.0 ** np.arange(-100, 100)
    once = corners.round_significant(values)
    assert corners.round_significant(once) == once


@pytest.mark.parametrize("value", [math.nan, math.inf, object()])
def test_round_significant_refuses(value):
    with pytest.raises(ModelError):
        corners.round_significant(value)


# the table of a corner

@pytest.fixture(scope="module")
def nominal_table():
    return corners.delivered_table(Parameters.nominal(), 16, "tt")


def test_table_holds_rounded_parameters(nominal_table):
    parameters = nominal_table["parameters"]
    assert parameters["c1"] == 1.43e-11 and parameters["n"] == 32
    for value in parameters["up_current"] + [parameters["fixed_capacitance"], parameters["varactor_span"]]:
        assert value == float(f"{value:.4e}")
    assert Parameters.from_dict(parameters).lock_voltage(16) is not None


def test_table_settling_figures(nominal_table):
    settling = nominal_table["behavioural"]
    low, high = settling["wide_cycles_range"]
    assert low <= settling["wide_cycles"] <= high
    low, high = settling["settle_cycles_range"]
    assert low <= settling["settle_cycles"] <= high
    assert settling["wide_cycles"] <= settling["settle_cycles"] < 500
    assert abs(settling["lock_phase_error"]) < 100e-12
    # the pump's up current at vmid into C1 and C2 of the plan
    assert settling["slew_rate"] == pytest.approx(100e-6 * (1 - math.exp(-0.9 / 0.15)) / 15.25e-12, rel=1e-4)
    assert settling["band"] == 16


def test_table_text_is_ordered_and_reads_back(nominal_table, tmp_path):
    path = tmp_path / "parameters_tt.json"
    corners.write_table(path, nominal_table)
    text = path.read_text()
    assert text.splitlines()[1].startswith(' "generated": "written by benches/model.py')
    assert "--corner tt" in text.splitlines()[1]
    keys = re.findall(r'^ "(\w+)":', text, re.MULTILINE)
    assert keys[0] == "generated" and keys[1:] == sorted(keys[1:])
    inner = re.findall(r'^  "(\w+)":', text[text.index('"parameters"'):], re.MULTILINE)
    assert inner == sorted(inner)
    assert corners.read_table(path) == json.loads(corners.dumps(nominal_table))
    assert corners.dumps(corners.read_table(path)) == text


def test_table_ignores_noise_below_its_digits(nominal_table):
    nominal = Parameters.nominal()
    shaken = Parameters.from_dict({name: (np.asarray(value) * (1 + 3e-12) if isinstance(value, (float, np.ndarray))
                                          and name != "both_current" else value)
                                   for name, value in nominal.to_dict().items()})
    rounded = corners.round_significant(shaken.to_dict())
    assert rounded == nominal_table["parameters"]


def test_acquisition_refuses_a_band_that_cannot_lock():
    with pytest.raises(ModelError):
        acquisition(Parameters.nominal(), 31)


# reading

def test_read_table_missing_file(tmp_path):
    with pytest.raises(ModelError):
        corners.read_table(tmp_path / "parameters_tt.json")


def test_read_table_garbled(tmp_path):
    path = tmp_path / "parameters_tt.json"
    path.write_text('{"generated": "x", "corner": "tt", "parameters": {')
    with pytest.raises(ModelError):
        corners.read_table(path)


def test_read_table_without_parameters(tmp_path):
    path = tmp_path / "parameters_tt.json"
    path.write_text('{"generated": "x", "corner": "tt", "behavioural": {}}')
    with pytest.raises(ModelError, match="parameters"):
        corners.read_table(path)


# the committed tables

@pytest.mark.parametrize("corner", corners.CORNERS)
def test_load_each_corner(corner):
    table = corners.table(corner)
    parameters = corners.load(corner)
    assert isinstance(parameters, Parameters)
    assert table["corner"] == corner and f"--corner {corner})" in table["generated"]
    assert parameters.lock_voltage(table["behavioural"]["band"]) is not None
    assert parameters.to_dict()["c1"] == table["parameters"]["c1"]


def test_load_unknown_corner():
    with pytest.raises(ModelError, match="ss_hot"):
        corners.load("slow")


def test_committed_svh_is_current():
    tables = {corner: corners.table(corner) for corner in corners.CORNERS}
    assert corners.SVH.read_text() == corners.svh_text(tables)


# the SystemVerilog model's tuning law against the Python model's

LAW_BENCH = """`timescale 1ns / 1ps
`include "pll_core_corners.svh"
module law_tb;
    logic       ref_in = 1'b0;
    logic       preset = 1'b1;
    logic       pd = 1'b1;
    logic [4:0] band = 5'd0;
    wire        clk_out;
    wire        fb_clk;
    wire        cnt_clk;
    wire        amp_ok;
    wire        wide_pulse;
    int         rises = 0;
    logic [4:0] codes [7] = '{0, 1, 2, 4, 8, 16, 31};

    pll_core #(`PLL_CORE_SS_COLD) core (.ref_in(ref_in), .clk_out(clk_out), .fb_clk(fb_clk), .cnt_clk(cnt_clk),
        .amp_ok(amp_ok), .wide_pulse(wide_pulse), .band(band), .amp(4'd15), .preset(preset), .bypass(1'b0),
        .pd(pd));

    always #5 ref_in = !ref_in;
    always @(posedge clk_out) rises++;

    initial begin
        #1 pd = 1'b0;
        foreach (codes[index]) begin
            band = codes[index];
            #100;
            rises = 0;
            #1000;
            $display("band %0d %0d", band, rises);
        end
        $finish;
    end

endmodule
"""


def test_sv_tuning_law_matches_the_model(tmp_path):
    (tmp_path / "law_tb.sv").write_text(LAW_BENCH)
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "behavioural"), "-o", "law.vvp", "law_tb.sv",
                    str(ROOT / "behavioural" / "pll_core.sv")], cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", "law.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    found = {int(band): int(rises) for band, rises in re.findall(r"^band (\d+) (\d+)$", run.stdout, re.MULTILINE)}
    assert sorted(found) == [0, 1, 2, 4, 8, 16, 31]
    parameters = corners.load("ss_cold")
    for band, rises in found.items():
        # clk_out rises over 1 us, at half the oscillator's frequency
        expected = parameters.band_frequency(band, parameters.vmid) / 2 * 1e-6
        assert abs(rises - expected) <= 1.5, f"band {band}: {rises} clk_out cycles, the model {expected:.1f}"


# the SystemVerilog model's fractional loop with a fixed ratio, without the logic

RATIO_BENCH = """`timescale 1ns / 1ps
`include "pll_core_corners.svh"
module ratio_tb;
    logic ref_in = 1'b0;
    logic preset = 1'b1;
    logic pd = 1'b1;
    wire  clk_out;
    wire  fb_clk;
    wire  cnt_clk;
    wire  amp_ok;
    wire  wide_pulse;
    int   rises = 0;
    int   wide_rises = 0;

    pll_core #(`PLL_CORE_TT) core (.ref_in(ref_in), .clk_out(clk_out), .fb_clk(fb_clk), .cnt_clk(cnt_clk),
        .amp_ok(amp_ok), .wide_pulse(wide_pulse), .band(5'd@BAND@), .amp(4'd15), .preset(preset), .bypass(1'b0),
        .pd(pd), .frac(1'b1), .ratio(5'd@RATIO@));

    always #5 ref_in = !ref_in;
    always @(posedge clk_out) rises++;
    always @(posedge wide_pulse) wide_rises++;

    initial begin
        #1 pd = 1'b0;
        #2000 preset = 1'b0;
        #30000;
        rises = 0;
        wide_rises = 0;
        #10000;
        $display("rises %0d wide %0d vctrl %f", rises, wide_rises, core.vctrl);
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("ratio", [15, 17])
def test_sv_fractional_loop_follows_ratio(tmp_path, ratio):
    parameters = corners.load("tt")
    band = min(range(32), key=lambda code: abs(parameters.band_frequency(code, parameters.vmid) - 2 * ratio * 100e6))
    bench = RATIO_BENCH.replace("@BAND@", str(band)).replace("@RATIO@", str(ratio))
    (tmp_path / "ratio_tb.sv").write_text(bench)
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "behavioural"), "-o", "ratio.vvp", "ratio_tb.sv",
                    str(ROOT / "behavioural" / "pll_core.sv")], cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", "ratio.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    rises, wide, vctrl = re.search(r"^rises (\d+) wide (\d+) vctrl (\S+)$", run.stdout, re.MULTILINE).groups()
    # clk_out runs at ratio times the reference once the loop has settled, 1000 reference cycles here
    assert abs(int(rises) - 1000 * ratio) <= 2, f"{rises} clk_out cycles at ratio {ratio}"
    assert int(wide) == 0
    assert 0.0 < float(vctrl) < parameters.vdd


def test_svh_derives_the_fractional_pump():
    values = corners.table("tt")
    found = values["parameters"]
    up = np.interp(found["vmid"], found["vctrl_points"], found["up_current"]) * found["frac_pump_share"]
    assert corners.frac_up_current(values) == pytest.approx(up, rel=1e-4)
    assert corners.frac_offset_current(values) == pytest.approx(found["frac_offset"] * up, rel=1e-4)
    assert ".FRAC_OFFSET_CURRENT(" in corners.svh_text({corner: corners.table(corner) for corner in corners.CORNERS})


def committed_run(folder):
    package = corners.SVH.parent.parent / "ventankpll" / "corners"
    for corner in corners.CORNERS:
        (folder / corner).mkdir()
        name = f"parameters_{corner}.json"
        (folder / corner / name).write_bytes((package / name).read_bytes())


def test_check_passes_on_equal_tables(tmp_path, capsys):
    from ventankpll.corners.__main__ import check
    committed_run(tmp_path)
    check(tmp_path)
    assert "equal the run's" in capsys.readouterr().out


def test_check_refuses_a_changed_or_missing_table(tmp_path):
    from ventankpll.corners.__main__ import check
    committed_run(tmp_path)
    with (tmp_path / "tt" / "parameters_tt.json").open("a") as handle:
        handle.write(" ")
    with pytest.raises(ModelError, match="parameters_tt.json"):
        check(tmp_path)
    (tmp_path / "ff_hot" / "parameters_ff_hot.json").unlink()
    with pytest.raises(ModelError, match="missing"):
        check(tmp_path)
