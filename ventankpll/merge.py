"""Merges the parallel fingers of Magic's extracted vco_core into one instance each.

Magic writes every gate finger, varactor unit and MIM unit as its own instance, which made
the extracted core five times the schematic's device count and the benches about ten times
slower. Fingers with the same model, size and nets become one instance with m = count, and
their junction areas and perimeters are averaged, so the sums are kept. Parasitic
capacitors between the same two nets are summed. Resistors are left as drawn.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
UNITS = ("sky130_fd_pr__cap_var_lvt", "sky130_fd_pr__cap_mim_m3_1")


class NetlistError(ValueError):
    pass


def parameters(words):
    values = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"'{word}' is not a parameter")
        name, value = word.split("=", 1)
        values[name.lower()] = value
    return values


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(text):
    """The merged netlist text of one flat extracted subcircuit."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise NetlistError("the netlist must hold exactly one subcircuit")
    body = lines[heads[0] + 1:ends[0]]
    if any(line.startswith("+") for line in body):
        raise NetlistError("continuation lines are not expected in the extracted netlist")

    groups = OrderedDict()
    kept = []
    couplings = OrderedDict()
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) != 4:
                raise NetlistError(f"unexpected capacitor line '{line}'")
            pair = tuple(sorted(words[1:3]))
            couplings[pair] = couplings.get(pair, 0.0) + number(words[3])
        elif kind == "X":
            model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise NetlistError(f"no kit model on '{line}'")
            at = words.index(model)
            nets, values = words[1:at], parameters(words[at + 1:])
            if model in MOS:
                if len(nets) != 4:
                    raise NetlistError(f"a MOS line needs four nets: '{line}'")
                drain, gate, source, body_net = nets
                if drain > source:
                    drain, source = source, drain
                    for a, b in (("ad", "as"), ("pd", "ps")):
                        values[a], values[b] = values.get(b, "0"), values.get(a, "0")
                key = (model, drain, gate, source, body_net, values["w"], values["l"])
            elif model in UNITS:
                key = (model, *nets, values.get("w"), values.get("l"))
            else:
                kept.append(line)
                continue
            groups.setdefault(key, []).append(values)
        else:
            raise NetlistError(f"unexpected element '{words[0]}'")

    out = lines[:heads[0] + 1]
    for index, (key, members) in enumerate(groups.items()):
        model = key[0]
        count = len(members)
        if model in MOS:
            nets = " ".join(key[1:5])
            areas = " ".join(f"{name}={sum(number(m.get(name, '0')) for m in members) / count:.6g}"
                             for name in ("ad", "pd", "as", "ps"))
            out.append(f"XM{index} {nets} {model} {areas} w={key[5]} l={key[6]} m={count}")
        else:
            nets = " ".join(key[1:-2])
            sizes = " ".join(f"{name}={value}" for name, value in (("w", key[-2]), ("l", key[-1])) if value)
            out.append(f"XU{index} {nets} {model} {sizes} m={count}")
    out += [f"XR{index} " + line.split(None, 1)[1] for index, line in enumerate(kept)]
    out += [f"Cw{index} {a} {b} {value:.6g}" for index, ((a, b), value) in enumerate(couplings.items())]
    out += lines[ends[0]:]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m ventankpll.merge EXTRACTED.spice MERGED.spice")
    source = Path(sys.argv[1])
    if not source.exists():
        sys.exit(f"{source} is missing; run make layout")
    Path(sys.argv[2]).write_text(merge(source.read_text()))
