"""Parallel fingers of an extracted netlist as one device each: python3 layout/merge.py IN OUT.

The extraction writes every finger of a multi-finger MOS as its own device. Fingers on the
same nets with the same l and finger width become one device with ng fingers, the summed
width and the summed junction areas and perimeters; a device whose terminals all sit on one
net (a shorted dummy) is dropped. Every other line, the capacitances included, is kept.
"""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "pd", "as", "ps")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number with an optional scale letter."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]?)", text)
    if not m or m.group(2).lower() not in SCALE:
        raise SystemExit(f"merge: cannot read the number {text!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def parse_device(line):
    """(name, nodes, model, params) of an X line, or None if it is no X line."""
    tokens = line.split()
    if not tokens or not tokens[0].upper().startswith("X"):
        return None
    params = OrderedDict()
    words = []
    for tok in tokens[1:]:
        if "=" in tok:
            key, value = tok.split("=", 1)
            params[key.lower()] = value
        else:
            words.append(tok)
    if len(words) < 2:
        raise SystemExit(f"merge: cannot read the device line {line.strip()!r}")
    return tokens[0], words[:-1], words[-1], params


def merge(lines):
    """The netlist's lines with parallel fingers merged and shorted dummies dropped."""
    out, groups, order = [], {}, []
    for line in lines:
        dev = parse_device(line)
        if dev is None:
            out.append(line)
            continue
        name, nodes, model, params = dev
        if len(set(nodes)) == 1:
            continue
        if model not in MOS:
            out.append(line)
            continue
        if len(nodes) != 4:
            raise SystemExit(f"merge: {name} has {len(nodes)} nodes, not 4")
        d, g, s, b = nodes
        flip = s < d
        key = (model, g, b, min(d, s), max(d, s), params["l"], params["w"])
        if key not in groups:
            groups[key] = {"name": name, "n": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
            order.append(key)
            out.append(key)
        grp = groups[key]
        grp["n"] += 1
        ad, pd, as_, ps = (number(params[k]) for k in JUNCTION)
        if flip:
            ad, pd, as_, ps = as_, ps, ad, pd
        grp["ad"] += ad
        grp["pd"] += pd
        grp["as"] += as_
        grp["ps"] += ps
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, g, b, d, s, l, w = item
            grp = groups[item]
            n = grp["n"]
            text.append(f"{grp['name']} {d} {g} {s} {b} {model} ad={grp['ad']:.6g} pd={grp['pd']:.6g}"
                        f" as={grp['as']:.6g} ps={grp['ps']:.6g} w={number(w) * n:.6g} l={l}"
                        f" ng={n} pre_layout=0\n")
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 layout/merge.py IN.spice OUT.spice")
    with open(argv[1]) as f:
        lines = f.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"merge: {argv[1]} holds no subcircuit")
    merged = merge(lines)
    with open(argv[2], "w") as f:
        f.writelines(merged)
    before = sum(1 for line in lines if line[:1].upper() == "X")
    after = sum(1 for line in merged if line[:1].upper() == "X")
    print(f"merge: {before} devices in, {after} out")


if __name__ == "__main__":
    main(sys.argv)
