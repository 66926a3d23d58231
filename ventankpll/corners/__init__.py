"""Fitted model parameters of each sign-off corner, as delivered with the IP.

    from ventankpll import corners
    parameters = corners.load("ss_hot")     # a ventankpll.model.Parameters
"""

import json
import math
from importlib import resources
from pathlib import Path

import numpy as np

from ventankpll.model import ModelError, Parameters, acquisition, settle

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
SIGNIFICANT_DIGITS = 5
GENERATOR = "benches/model.py"
SVH = Path(__file__).resolve().parents[2] / "behavioural" / "pll_core_corners.svh"


def _pump_at_vmid(values, curve):
    """A pump curve of the table at vmid, scaled to the fractional current, rounded as the table is."""
    found = values["parameters"]
    current = np.interp(found["vmid"], found["vctrl_points"], found[curve])
    return round_significant(found["frac_pump_share"] * float(current))


def frac_up_current(values):
    return _pump_at_vmid(values, "up_current")


def frac_down_current(values):
    return _pump_at_vmid(values, "down_current")


def frac_offset_current(values):
    return round_significant(values["parameters"]["frac_offset"] * frac_up_current(values))


# pll_core.sv parameter, and its table section and key, or the function that derives it from the table
SV_PARAMETERS = (
    ("F_REF", "parameters", "f_ref"),
    ("VDD", "parameters", "vdd"),
    ("VMID", "parameters", "vmid"),
    ("INDUCTANCE", "parameters", "inductance"),
    ("FIXED_CAPACITANCE", "parameters", "fixed_capacitance"),
    *((f"BIT_CAPACITANCE_{bit}", "parameters", ("bit_capacitance", bit)) for bit in range(5)),
    ("VARACTOR_SPAN", "parameters", "varactor_span"),
    ("VARACTOR_CENTER", "parameters", "varactor_center"),
    ("VARACTOR_WIDTH", "parameters", "varactor_width"),
    ("FREQUENCY_SCALE", "parameters", "frequency_scale"),
    ("AMP_OK_CODE", "parameters", "amp_ok_code"),
    ("AMP_SETTLE", "parameters", "amp_settle"),
    ("WIDE_CYCLES", "behavioural", "wide_cycles"),
    ("SETTLE_CYCLES", "behavioural", "settle_cycles"),
    ("LOCK_PHASE_ERROR", "behavioural", "lock_phase_error"),
    ("SLEW_RATE", "behavioural", "slew_rate"),
    ("FRAC_UP_CURRENT", frac_up_current),
    ("FRAC_DOWN_CURRENT", frac_down_current),
    ("FRAC_OFFSET_CURRENT", frac_offset_current),
    ("FRAC_R", "parameters", "frac_r"),
    ("FRAC_C1", "parameters", "frac_c1"),
    ("FRAC_C2", "parameters", "frac_c2"),
    ("FRAC_R3", "parameters", "frac_r3"),
    ("FRAC_C3", "parameters", "frac_c3"),
    ("FRAC_WIDE_THRESHOLD", "parameters", "frac_wide_threshold"),
)


def round_significant(value, digits=SIGNIFICANT_DIGITS):
    """value with every float rounded to digits significant digits, through lists and dicts."""
    if value is None or isinstance(value, (bool, str)):
        return value
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"cannot round {value}")
        if value == 0:
            return 0.0
        return float(f"{value:.{digits - 1}e}")
    if isinstance(value, (list, tuple, np.ndarray)):
        return [round_significant(item, digits) for item in value]
    if isinstance(value, dict):
        return {key: round_significant(item, digits) for key, item in value.items()}
    raise ModelError(f"cannot round a {type(value).__name__}")


def generated_note(corner):
    return (f"written by {GENERATOR} (signoff sim signoff/ventankpll.toml model --corner {corner}) and copied "
            "here by make delivered, do not edit")


def delivered_table(parameters, band, corner):
    """The table of one corner: the model's parameters rounded, and the settling figures of the behavioural
    model fitted on those rounded parameters in band, so that a rerun writes the same file."""
    rounded = Parameters.from_dict(round_significant(parameters.to_dict()))
    wide, settled = acquisition(rounded, band)
    _, errors = settle(rounded, band)
    pump = float(np.interp(rounded.vmid, rounded.vctrl_points, rounded.up_current))
    behavioural = {
        "band": band,
        "wide_cycles": wide[len(wide) // 2],
        "wide_cycles_range": [wide[0], wide[-1]],
        "settle_cycles": settled[len(settled) // 2],
        "settle_cycles_range": [settled[0], settled[-1]],
        "lock_phase_error": float(errors[-1]),
        "slew_rate": pump / (rounded.c1 + rounded.c2),
    }
    return {
        "generated": generated_note(corner),
        "corner": corner,
        "significant_digits": SIGNIFICANT_DIGITS,
        "parameters": round_significant(rounded.to_dict()),
        "behavioural": round_significant(behavioural),
    }


def _sorted(value):
    if isinstance(value, dict):
        return {key: _sorted(value[key]) for key in sorted(value)}
    return value


def dumps(table):
    """JSON text with the generator's note first and every other key sorted."""
    ordered = {"generated": table["generated"]}
    ordered.update(_sorted({key: item for key, item in table.items() if key != "generated"}))
    return json.dumps(ordered, indent=1) + "\n"


def write_table(path, table):
    Path(path).write_text(dumps(table))


def read_table(path):
    try:
        text = Path(path).read_text() if isinstance(path, (str, Path)) else path.read_text()
        table = json.loads(text)
    except (OSError, json.JSONDecodeError) as failure:
        raise ModelError(f"cannot read the corner table {path}: {failure}") from failure
    missing = {"generated", "corner", "parameters", "behavioural"} - set(table if isinstance(table, dict) else ())
    if missing:
        raise ModelError(f"{path} lacks {', '.join(sorted(missing))}")
    return table


def table(corner):
    """The delivered table of a corner, as a dict."""
    if corner not in CORNERS:
        raise ModelError(f"unknown corner {corner!r}, the corners are {', '.join(CORNERS)}")
    found = read_table(resources.files(__name__) / f"parameters_{corner}.json")
    if found["corner"] != corner:
        raise ModelError(f"parameters_{corner}.json holds corner {found['corner']}")
    return found


def load(corner):
    """The model's Parameters of a corner."""
    try:
        return Parameters.from_dict(table(corner)["parameters"])
    except TypeError as failure:
        raise ModelError(f"parameters_{corner}.json: {failure}") from failure


def _sv_value(value):
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def svh_text(tables):
    """pll_core_corners.svh: one macro of pll_core parameters for each corner's table."""
    lines = [
        "// generated by python3 -m ventankpll.corners svh from ventankpll/corners/parameters_*.json, do not edit",
        "`ifndef PLL_CORE_CORNERS_SVH",
        "`define PLL_CORE_CORNERS_SVH",
    ]
    for corner in CORNERS:
        values = tables[corner]
        entries = []
        for name, *source in SV_PARAMETERS:
            if callable(source[0]):
                value = source[0](values)
            elif isinstance(source[1], tuple):
                value = values[source[0]][source[1][0]][source[1][1]]
            else:
                value = values[source[0]][source[1]]
            entries.append(f"    .{name}({_sv_value(value)})")
        lines += ["", f"`define PLL_CORE_{corner.upper()} \\", ", \\\n".join(entries)]
    lines += ["", "`endif"]
    return "\n".join(lines) + "\n"
