"""Word-line loads of the column benches, from the extracted column.

In the macro each word line crosses 16 columns. A column bench draws one of them, extracted, so
its lines already carry that column's wire and cell gates; the other 15 columns' share is a
lumped capacitor on each line. This module measures one column's share of each of the four
lines and writes it as ngspice parameters:

    c_wwl_col ... c_rwlb_col     one column's capacitance on the line: its extracted wire (every
                                 capacitor on the net, the far plate taken as ground) plus the
                                 gates of the cell transistors on it
    c_wwl_line ... c_rwlb_line   what the bench's own column does not hold: 15 x the column's share

Gate capacitance of a transistor is the oxide capacitance over the channel and the two gate
overlaps, eps0 * epsroxo * W * (L / toxo + 2 * lov / toxovo), with toxo, toxovo, epsroxo and
lov read from the kit's typical sg13_lv model cards and the instance's W, L and pre_layout.
That is the gate's largest capacitance (channel inverted), so the load errs on the heavy side.

Each row's line differs a little at the column's ends, so every parameter takes the largest
row, again on the heavy side.

    python3 -m sitcrl_sim.line_loads EXTRACTED.spice MODEL_PARM.lib OUT.inc
"""

import re
import sys
from pathlib import Path

EPS0 = 8.8541878128e-12
LINES = ("wwl", "wwlb", "rwl", "rwlb")
ROWS = 16
OTHER_COLUMNS = 15
MOS_MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LineLoadError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 0.15u, 55.5f, 1.294e-17 or 2meg."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise LineLoadError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def oxide_params(model_lib):
    """toxo, toxovo, epsroxo and lov (as a, b of a - (1 - pre_layout) * b) of each sg13_lv card."""
    text = Path(model_lib).read_text().lower()
    params = {}
    for device, card in MOS_MODELS.items():
        start = re.search(rf"^\.model\s+{card}\s", text, re.M)
        if not start:
            raise LineLoadError(f"{model_lib}: no model card {card}")
        end = re.search(r"^\.model\s", text[start.end():], re.M)
        body = text[start.end(): start.end() + end.start() if end else len(text)]
        found = {}
        for name in ("toxo", "toxovo", "epsroxo"):
            match = re.search(rf"\b{name}\s*=\s*'?({NUMBER})", body)
            if not match:
                raise LineLoadError(f"{model_lib}: {card} has no {name}")
            found[name] = float(match.group(1))
        match = re.search(rf"\blov\s*=\s*'({NUMBER})\s*-\s*\(\(1-pre_layout\)\*({NUMBER})\s*\)\s*'", body)
        if not match:
            raise LineLoadError(f"{model_lib}: {card} has no lov of the form 'a -((1-pre_layout)*b)'")
        found["lov"] = (float(match.group(1)), float(match.group(2)))
        params[device] = found
    return params


def gate_cap(params, w, l, pre_layout):
    """Largest gate capacitance of one transistor: channel plus both overlaps."""
    lov = params["lov"][0] - (1 - pre_layout) * params["lov"][1]
    eps = EPS0 * params["epsroxo"]
    return eps * w * (l / params["toxo"] + 2 * lov / params["toxovo"])


def parse_netlist(path):
    """The capacitors and transistors of a flat extracted subcircuit, nets in lower case."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    caps, mos = [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise LineLoadError(f"{path}: capacitor line {line!r} has no value")
            caps.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
        elif kind == "x" and len(words) >= 6 and words[5].lower() in MOS_MODELS:
            keys = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            try:
                w, l = spice_number(keys["w"]), spice_number(keys["l"])
            except KeyError as error:
                raise LineLoadError(f"{path}: transistor {words[0]} has no {error}") from None
            copies = spice_number(keys.get("m", "1")) * spice_number(keys.get("ng", "1"))
            if "ng" in keys:
                w = w / spice_number(keys["ng"])  # w is the total over the fingers
            mos.append({"name": words[0], "gate": words[2].lower(), "model": words[5].lower(), "w": w, "l": l,
                        "copies": copies, "pre_layout": spice_number(keys.get("pre_layout", "1"))})
    return caps, mos


def column_loads(netlist, model_lib, rows=ROWS):
    """Per line and row: (wire, gates, gate count) of one column, in farads."""
    caps, mos = parse_netlist(netlist)
    params = oxide_params(model_lib)
    loads = {}
    for line in LINES:
        for row in range(rows):
            net = f"{line}{row}"
            wire = sum(value for a, b, value in caps if (a == net) != (b == net))
            gates = [m for m in mos if m["gate"] == net]
            gate = sum(m["copies"] * gate_cap(params[m["model"]], m["w"], m["l"], m["pre_layout"]) for m in gates)
            if wire <= 0 or not gates:
                raise LineLoadError(f"{netlist}: net {net} has {wire:.3g} F of wire and {len(gates)} gates; "
                                    "both are needed")
            loads[(line, row)] = (wire, gate, len(gates))
    return loads


def include_text(loads, netlist, rows=ROWS):
    out = [
        "* Word-line loads of the column benches: generated by sitcrl_sim/line_loads.py from",
        f"* {Path(netlist).name}, the column as extracted by signoff; edit the generator, never this file.",
        "* c_LINE_col: one column's share of the line, its extracted wire (every capacitor on the",
        "* net, far plate to ground) plus the largest gate capacitance of the cell transistors on it",
        f"* (channel and overlaps from the kit's typical sg13_lv cards); the largest of the {rows} rows.",
        f"* c_LINE_line: what the bench's own column does not hold, {OTHER_COLUMNS} x the column's share,",
        "* as the other 15 columns of the macro load the same line.",
    ]
    for line in LINES:
        each = [loads[(line, row)] for row in range(rows)]
        wire, gate, count = max(each, key=lambda r: r[0] + r[1])
        low = min(r[0] + r[1] for r in each)
        out.append(f"* {line}: wire {wire * 1e15:.3f} fF, {count} gates {gate * 1e15:.3f} fF, rows span "
                   f"{low * 1e15:.3f} to {(wire + gate) * 1e15:.3f} fF")
    for line in LINES:
        share = max(sum(loads[(line, row)][:2]) for row in range(rows))
        out.append(f".param c_{line}_col = {share * 1e15:.3f}f")
    for line in LINES:
        share = max(sum(loads[(line, row)][:2]) for row in range(rows))
        out.append(f".param c_{line}_line = {OTHER_COLUMNS * share * 1e15:.3f}f")
    return "\n".join(out) + "\n"


def write_include(argv, prog, make_text):
    """Command line of a load reader: EXTRACTED.spice MODEL_PARM.lib OUT.inc, with
    make_text(netlist, model_lib) giving the include file's text; returns the exit status."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(f"usage: python3 -m sitcrl_sim.{prog} EXTRACTED.spice MODEL_PARM.lib OUT.inc", file=sys.stderr)
        return 2
    netlist, model_lib, out = argv
    try:
        text = make_text(netlist, model_lib)
    except (LineLoadError, OSError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"{prog}: wrote {out}")
    return 0


def main(argv=None):
    return write_include(argv, "line_loads",
                         lambda netlist, model_lib: include_text(column_loads(netlist, model_lib), netlist))


if __name__ == "__main__":
    sys.exit(main())
