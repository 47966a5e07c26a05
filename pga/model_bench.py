"""The model bench: block simulations at signoff's corner, the model built from them, the chain on transistors.

Run by signoff as the command bench `model` (signoff/pga.toml): it reads $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR and $PDK_ROOT, prints gain_err_db and thd_dbc with the
figures beside them, and leaves model.json, params.json, sweeps.npz and chain_ac.raw in its
folder. Each block's DC sweep takes its bias current from the bias block, as in the chip.
Any failed simulation, unread figure or missing setting exits non-zero with one line.
"""

from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from pga import measure, model, netlist
from pga.model import Buffer, Chip, Geometry, Mos, OffsetLoop, Sigma, Stage

ROOT = Path(__file__).resolve().parent.parent
FIXTURE_NODES = (["inp", "inn", "outp", "outn", "vdd", "0", "ibias", "vcmo"]
                 + [f"sel{n}_{k}" for n in (1, 2, 3) for k in range(1, 16)])
STAGES = {1: ("xs1", "gain_stage"), 2: ("xs2", "gain_stage"), 3: ("xs3", "gain_stage3")}   # instance, cell
MOS_QUANTITIES = ("gm", "gmb", "gds", "ids", "vgt", "cgg")
F_GAIN = 1e6          # the gain row's frequency
F_THD = 2e6           # thd_stretch's tone
F_P1DB = 1e6          # the p1db bench's tone
HOLD_F = (2 * F_P1DB, 2 * F_THD)   # the tones' second harmonics: where the CMFB's hold on the CM is read
THD_CODE = 15
THD_OUT_PEAK = 0.5    # V peak differential at the output
SWEEP_CODES = (0, 10, 20, 30)
FIT_LENGTHS = (1e-6, 3e-6, 6e-6)

_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|unable to find definition|undefined parameter|"
                    r"unable to open input file|no such command|too (few|many) parameters", re.I | re.M)
_VALUE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I | re.M)


class BenchError(Exception):
    """A block simulation that failed or a figure that could not be read."""


# simulation

def spiceinit(folder: Path):
    """ngspice's start-up file in the run folder: the kit's OSDI models, one thread."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set: the kit's OSDI models are found under it")
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {p}" for p in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder: Path, name: str, body: str, header: Path, cells: Path) -> dict[str, float]:
    """Run one deck in the folder; every 'name = value' it prints, or BenchError."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n.include {header}\n.include {cells}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [m.group(0).strip() for m in _ERROR.finditer(log)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(bad[:3])}; see {name}.log")
    values = {m[1].lower(): float(m[2]) for m in _VALUE.finditer(log)}
    for k, v in values.items():
        if not math.isfinite(v):
            raise BenchError(f"{name}: {k} = {v}")
    return values


def need(values: dict[str, float], key: str, where: str) -> float:
    if key not in values:
        raise BenchError(f"{where}: no figure {key} in its log")
    return values[key]


# the circuit's devices, found by their nets

def orient_by_bulk(devices: list[netlist.Device]) -> list[netlist.Device]:
    """The devices, each MOS with its source on its bulk's net where its drain was there.

    An extraction writes a MOS with its drain and source in either order; the terminal on the
    bulk's net is the source, as the schematic writes it and as the model looks for it."""
    for d in devices:
        if d.cell in ("sg13_hv_nmos", "sg13_hv_pmos") and d.nodes[0] == d.nodes[3] != d.nodes[2]:
            d.nodes[0], d.nodes[2] = d.nodes[2], d.nodes[0]
    return devices


class Circuit:
    """The flattened chip: devices by nets, resistor chains walked through their joins."""

    def __init__(self, cells: dict[str, netlist.Subckt]):
        self.cells = cells
        self.devices = orient_by_bulk(netlist.flatten(cells, "pga", "xdut", FIXTURE_NODES))
        self.refs: dict[str, int] = {}
        for d in self.devices:
            for n in self._terminals(d):
                self.refs[n] = self.refs.get(n, 0) + 1

    @staticmethod
    def _terminals(d: netlist.Device) -> list[str]:
        if d.cell == "cwire":
            return []          # an extracted wire capacitance joins no device: joints stay joints
        if d.cell in ("rppd", "rhigh", "cap_cmim", "cparasitic"):
            return d.nodes[:2]
        return d.nodes[:3]

    def ports(self, inst: str) -> dict[str, str]:
        """Port name -> chip net of one block instance of the top level."""
        top = self.cells["pga"]
        outer = dict(zip(top.ports, FIXTURE_NODES))
        for i in top.instances:
            if i.name == inst:
                sub = self.cells[i.cell]
                return {p: outer.get(n, n if n in ("0",) else f"xdut.{n}") for p, n in zip(sub.ports, i.nodes)}
        raise BenchError(f"the top level has no instance {inst}")

    def mos(self, cell: str, where: str, d=None, g=None, s=None) -> netlist.Device:
        """The one device with these nets; drain and source may be swapped (an extraction names them
        either way), in which case it is returned with its drain and source as asked."""
        def match(x, d_, s_):
            return (x.cell == cell and x.path.startswith(where + ".") and len(set(x.nodes[:3])) > 1
                    and (d_ is None or x.nodes[0] == d_) and (g is None or x.nodes[1] == g)
                    and (s_ is None or x.nodes[2] == s_))
        found = [x for x in self.devices if match(x, d, s)]
        if not found and (d, s) != (None, None):
            found = [swap_ds(x) for x in self.devices if match(x, s, d)]
        if len(found) != 1:
            raise BenchError(f"{where}: {len(found)} {cell} with d={d} g={g} s={s}, expected one")
        return found[0]

    def resistors_at(self, net: str) -> list[netlist.Device]:
        return [x for x in self.devices if x.cell in ("rppd", "rhigh") and net in x.nodes[:2]
                and x.nodes[0] != x.nodes[1]]

    def joint(self, net: str) -> bool:
        """A net that only joins two resistor pieces in series."""
        return self.refs.get(net, 0) == 2 and len(self.resistors_at(net)) == 2

    def chain(self, start: str, first: netlist.Device | None = None,
              behind: list[netlist.Device] = ()) -> tuple[list[netlist.Device], str]:
        """Resistor pieces in series from `start` (not back over `behind`) through joints to the next non-joint net."""
        pieces, net = [], start
        nxt = first
        while True:
            if nxt is None:
                options = [r for r in self.resistors_at(net) if r not in pieces and r not in behind]
                if len(options) != 1:
                    raise BenchError(f"resistor chain at {net}: {len(options)} ways on")
                nxt = options[0]
            pieces.append(nxt)
            net = nxt.nodes[1] if nxt.nodes[0] == net else nxt.nodes[0]
            if not self.joint(net):
                return pieces, net
            nxt = None


def swap_ds(x: netlist.Device) -> netlist.Device:
    """The same MOS with its drain and source (nets and junctions) exchanged."""
    params = dict(x.params)
    for p, q in (("ad", "as"), ("pd", "ps")):
        if p in params or q in params:
            params[p], params[q] = x.params.get(q, "0"), x.params.get(p, "0")
    nodes = [x.nodes[2], x.nodes[1], x.nodes[0], *x.nodes[3:]]
    return replace(x, nodes=nodes, params=params)


def tap_net(net: str) -> tuple[int, str] | None:
    m = re.search(r"(?:^|[._])t(\d+)([pn])$", net)
    return (int(m[1]), m[2]) if m else None


def find_stage(c: Circuit, inst: str) -> dict:
    """The devices of one gain stage instance, by the stage's own nets."""
    pt = c.ports(inst)
    where = f"xdut.{inst}"
    pair_p = c.mos("sg13_hv_nmos", where, d=pt["outn"], g=pt["inp"])
    pair_n = c.mos("sg13_hv_nmos", where, d=pt["outp"], g=pt["inn"])
    src_p, src_n = pair_p.nodes[2], pair_n.nodes[2]
    tails = [c.mos("sg13_hv_nmos", where, d=src_p, s="0"), c.mos("sg13_hv_nmos", where, d=src_n, s="0")]
    sources = [c.mos("sg13_hv_pmos", where, d=pt["outp"], s="vdd"), c.mos("sg13_hv_pmos", where, d=pt["outn"], s="vdd")]
    loads, sense = [], []
    for out in (pt["outp"], pt["outn"]):
        to_vdd = [r for r in c.resistors_at(out) if "vdd" in r.nodes[:2]]
        if len(to_vdd) != 1:
            raise BenchError(f"{where}: {len(to_vdd)} load resistors on {out}")
        loads.append([to_vdd[0]])
        rest = [r for r in c.resistors_at(out) if r is not to_vdd[0]]
        if len(rest) != 1:
            raise BenchError(f"{where}: {len(rest)} sense chains on {out}")
        sense.append(c.chain(out, rest[0])[0])
    string, t1 = {}, {}
    for side, src in (("p", src_p), ("n", src_n)):
        segs, net, behind = [], src, []
        for k in range(15, 0, -1):
            pieces, net = c.chain(net, behind=behind)
            behind = pieces
            if tap_net(net) != (k, side):
                raise BenchError(f"{where}: the string's {side} side reaches {net}, expected tap {k}")
            segs.append(pieces)
        string[side], t1[side] = segs, net
    inner, end = c.chain(t1["p"], behind=string["p"][-1])
    if tap_net(end) != (1, "n"):
        raise BenchError(f"{where}: the string's middle runs from t1p to {end}, expected t1n")
    half = len(inner) // 2
    if 2 * half != len(inner):
        raise BenchError(f"{where}: {len(inner)} pieces between t1p and t1n, expected an even count")
    string["p"].append(inner[:half])
    string["n"].append(inner[half:][::-1])
    taps = {}
    for x in c.devices:
        if x.cell != "sg13_hv_nmos" or not x.path.startswith(where + "."):
            continue
        a, b = tap_net(x.nodes[0]), tap_net(x.nodes[2])
        if a and b and a[0] == b[0] and {a[1], b[1]} == {"p", "n"}:
            if a[0] in taps:
                raise BenchError(f"{where}: two switches on tap {a[0]}")
            taps[a[0]] = x
    if sorted(taps) != list(range(1, 16)):
        raise BenchError(f"{where}: switches found on taps {sorted(taps)}, expected 1..15")
    return {"ports": pt, "pair": [pair_p, pair_n], "tails": tails, "sources": sources, "loads": loads,
            "sense": sense, "string": string, "switches": [taps[k] for k in range(1, 16)]}


def find_buffer(c: Circuit) -> dict:
    pt = c.ports("xbuf")
    w = "xdut.xbuf"
    return {"ports": pt,
            "followers": [c.mos("sg13_hv_nmos", w, g=pt["inp"], s=pt["outp"]), c.mos("sg13_hv_nmos", w, g=pt["inn"], s=pt["outn"])],
            "sinks": [c.mos("sg13_hv_nmos", w, d=pt["outp"], s="0"), c.mos("sg13_hv_nmos", w, d=pt["outn"], s="0")]}


def integrator_string(c: Circuit, where: str, sen: str, side: str) -> tuple[list[list[netlist.Device]], str, list]:
    """The integrator resistor from sen to the OTA input: the pieces up to each of stage 3's taps, the OTA
    input's net, and the tap switches.

    A string tapped by stage 3's selects runs sen -> rt0 -> rt1 ... -> rt15, with switch k from
    rt<k> to the OTA input; a plain chain (no taps) is the same resistor at every tap, with no switch.
    """
    pieces, net = c.chain(sen)
    if not re.search(rf"(?:^|[._])rt0{side}$", net):
        return [pieces] * (model.TAPS + 1), net, []
    upto, tap_nets, behind = [list(pieces)], [net], pieces
    for k in range(1, model.TAPS + 1):
        more, net = c.chain(net, behind=behind)
        if not re.search(rf"(?:^|[._])rt{k}{side}$", net):
            raise BenchError(f"{where}: the integrator string's {side} side reaches {net}, expected rt{k}{side}")
        upto.append(upto[-1] + more)
        tap_nets.append(net)
        behind = more
    switches, ends = [], set()
    for k, tn in enumerate(tap_nets):
        found = [x for x in c.devices if x.cell == "sg13_hv_nmos" and x.path.startswith(where + ".")
                 and tn in (x.nodes[0], x.nodes[2])]
        if len(found) != 1:
            raise BenchError(f"{where}: {len(found)} switches on {tn}, expected one")
        switches.append(found[0])
        ends.add(found[0].nodes[2] if found[0].nodes[0] == tn else found[0].nodes[0])
    if len(ends) != 1:
        raise BenchError(f"{where}: the {side} side's tap switches end on {sorted(ends)}, not on one OTA input")
    return upto, ends.pop(), switches


def find_loop(c: Circuit) -> dict:
    pt = c.ports("xdcoc")
    w = "xdut.xdcoc"
    aux = [c.mos("sg13_hv_nmos", w, d=pt["corn"]), c.mos("sg13_hv_nmos", w, d=pt["corp"])]
    s_int, s_ref = aux[0].nodes[2], aux[1].nodes[2]
    tails = [c.mos("sg13_hv_nmos", w, d=s_int, s="0"), c.mos("sg13_hv_nmos", w, d=s_ref, s="0")]
    deg, end = c.chain(s_int, [r for r in c.resistors_at(s_int)][0])
    if end != s_ref:
        raise BenchError(f"{w}: the aux degeneration runs from {s_int} to {end}")
    integ, nm, switches = integrator_string(c, w, pt["senp"], "p")
    # the wire on nm: the schematic's estimate, or every extracted capacitance of the drawn block on it
    wires = [x for x in c.devices if x.cell in ("cparasitic", "cwire") and x.path.startswith(w + ".")
             and nm in x.nodes[:2]]
    # a capacitor larger than the generator's 30 um is repeated units in parallel
    caps = [x for x in c.devices if x.cell == "cap_cmim" and x.path.startswith(w + ".") and nm in x.nodes[:2]]
    others = {n for x in caps for n in x.nodes[:2] if n != nm}
    if not caps or len(others) != 1:
        raise BenchError(f"{w}: {len(caps)} integrator capacitor units on {nm}, to {sorted(others)}; "
                         "expected units in parallel to one node")
    vint = others.pop()
    gate = aux[0].nodes[1]
    brk = [r for r in c.resistors_at(gate) if vint in r.nodes[:2]]
    cf = [x for x in c.devices if x.cell == "cap_cmim" and x.path.startswith(w + ".") and gate in x.nodes[:2]]
    if len(brk) != 1 or len(cf) != 1:
        raise BenchError(f"{w}: {len(brk)} resistors from {vint} to the aux gate and {len(cf)} filter capacitors on it")
    # the ota by its nets, so that its schematic (xota.*) and the drawn block's flat netlist both serve:
    # the input pair is the pmos on its own well, the mirror the nmos on the pair's drains, and the
    # Miller units the cmim on the first stage's output (the drain of the non-inverting input)
    ota = f"{w} (ota)"
    ins = [x for x in c.devices if x.path.startswith(w + ".") and x.cell == "sg13_hv_pmos" and x.nodes[2] == x.nodes[3]
           and x.nodes[2] != "vdd"]
    if len(ins) != 2:
        raise BenchError(f"{ota}: {len(ins)} input devices (pmos on their own well), expected 2")
    drains = {x.nodes[0] for x in ins}
    mirror = [x for x in c.devices if x.path.startswith(w + ".") and x.cell == "sg13_hv_nmos" and x.nodes[0] in drains
              and x.nodes[2] == "0"]
    if len(mirror) != 2:
        raise BenchError(f"{ota}: {len(mirror)} mirror devices, expected 2")
    cc = [x for x in c.devices if x.cell == "cap_cmim" and x.path.startswith(w + ".") and set(x.nodes[:2]) & drains]
    if not cc or len({tuple(sorted(x.nodes[:2])) for x in cc}) != 1:
        raise BenchError(f"{ota}: {len(cc)} compensation capacitor units, expected units in parallel")
    integ_n, np_, switches_n = integrator_string(c, w, pt["senn"], "n")
    cref = [x for x in c.devices if x.cell == "cap_cmim" and x.path.startswith(w + ".") and np_ in x.nodes[:2]]
    if not cref or any(pt["vref"] not in x.nodes[:2] for x in cref):
        raise BenchError(f"{w}: the reference integrator capacitor from {np_} to {pt['vref']} is not there")
    # the wires on the strings' own nets (a drawn block's extracted capacitances; none on the schematic)
    p_nets = {n for x in integ[-1] + switches for n in x.nodes[:3]} - {nm, "0"}
    n_nets = {n for x in integ_n[-1] + switches_n for n in x.nodes[:3]} - {np_, "0"}
    string_wires = [x for x in c.devices if x.cell in ("cparasitic", "cwire") and x.path.startswith(w + ".")
                    and set(x.nodes[:2]) & p_nets]
    return {"ports": pt, "aux": aux, "aux_tails": tails, "deg": deg, "integ": integ, "switches": switches,
            "nm": nm, "c_int": caps, "c_ref": cref, "string_wires": string_wires, "n_nets": n_nets,
            "r_gate": brk, "c_gate": cf, "c_c": cc,
            "c_wire_nm": sum(x.number("c") for x in wires if not set(x.nodes[:2]) & p_nets),
            "ota_in": ins, "ota_mirror": mirror}


# decks

def fixture(code: int, thermo: int, acmag: float = 1.0) -> str:
    """The chip in the benches' own fixture (benches/lib/fixture.inc and selects.inc), inlined."""
    lib = ROOT / "benches" / "lib"
    top = netlist.strip_includes((ROOT / "cells" / "pga.spice").read_text())
    fix = netlist.strip_includes((lib / "fixture.inc").read_text())
    sel = (lib / "selects.inc").read_text()
    return (f".param code = {code}\n.param thermo = {thermo}\n.param vid_dc = 0\n.param acmag = {acmag}\n"
            f".param vamp = 0\n.param fin = 1e6\n.param vcm_shift = 0\n"
            f"vdd vdd 0 {{vdd}}\nibias_src 0 ibias dc 20u\n{top}\n{fix}\n{sel}\n")


def op_deck(devices: list[netlist.Device], nets: list[str]) -> str:
    """The chip at code 45 with every select up to the tap high, so that every stage's switches are on."""
    lines = [fixture(45, 1), ".control", "op", "write op.raw"]
    for i, d in enumerate(devices):
        for q in MOS_QUANTITIES:
            lines += [f"let q = {d.op(q)}", f'echo "d{i}_{q} = $&q"']
    for i, n in enumerate(nets):
        lines += [f"let q = v({n})", f'echo "v{i} = $&q"']
    return "\n".join(lines + [".endc"])


def nodesets(raw: Path) -> str:
    """.nodeset for every node of the operating point: each later .op starts there, not from zero."""
    p = measure.read_plot(raw)
    lines = []
    for name, vec in p.vars.items():
        m = re.fullmatch(r"v\(([^()#]+)\)", name)
        if m:
            lines.append(f".nodeset v({m[1]})={float(np.real(vec[0])):.6g}")
    if len(lines) < 50:
        raise BenchError(f"{raw}: {len(lines)} node voltages, too few for the chip")
    return "\n".join(lines)


def values_deck(pieces: list[tuple[str, float, float]], v_at: float, caps: list[tuple[float, float]]) -> str:
    """Each resistor (cell, w, l) with 10 mV across at v_at, each cmim at 1 V ac: their values at the corner."""
    lines = [f"vtop top 0 {v_at + 0.005}", f"vbot bot 0 {v_at - 0.005}"]
    for i, (cell, w, l) in enumerate(pieces):
        lines += [f"vr{i} top r{i} 0", f"xr{i} r{i} bot 0 {cell} w={w:.4g} l={l:.5g} b=0"]
    for i, (w, l) in enumerate(caps):
        lines += [f"vc{i} cin c{i} dc 0 ac 1", f"xc{i} c{i} 0 cap_cmim w={w:.4g} l={l:.4g}"]
    lines += ["vcin cin 0 dc 0", ".control", "op"]
    lines += [f'let q = 0.01 / i(vr{i})\necho "r{i} = $&q"' for i in range(len(pieces))]
    if caps:
        lines += ["ac lin 1 1e6 1e6"]
        lines += [f'let q = mag(i(vc{i})) / (2 * pi * 1e6)\necho "c{i} = $&q"' for i in range(len(caps))]
    return "\n".join(lines + [".endc"])


def length_deck(devices: list[netlist.Device], volts: dict[str, float], dl: float) -> str:
    """Each device at its own operating point with L - dl and L + dl: how its current and gds move with L."""
    lines = []
    for i, d in enumerate(devices):
        dn, gn, sn, bn = d.nodes[:4]
        for node, tag in ((gn, "g"), (sn, "s"), (bn, "b")):
            lines.append(f"v{tag}{i} {tag}{i} 0 {volts[node] if node != '0' else 0.0}")
        size = " ".join(f"{k}={v}" for k, v in d.params.items() if k != "l")
        for tag, l in (("m", d.number("l") - dl), ("p", d.number("l") + dl)):
            lines += [f"vd{i}{tag} d{i}{tag} 0 {volts[dn] if dn != '0' else 0.0}",
                      f"x{i}{tag} d{i}{tag} g{i} s{i} b{i} {d.cell} {size} l={l:.6g}"]
    lines += [".control", "op"]
    for i, d in enumerate(devices):
        for tag in "mp":
            dev = f"@n.x{i}{tag}.n{d.cell}"
            lines += [f"let q = -i(vd{i}{tag})", f'echo "id{i}{tag} = $&q"',
                      f"let q = {dev}[gds]", f'echo "gds{i}{tag} = $&q"']
    return "\n".join(lines + [".endc"])


def switch_deck(devices: list[netlist.Device], volts: dict[str, float], gate: str) -> str:
    """Each switch alone, its gate at the net `gate`, drain and source at its source's operating point: gds."""
    lines = []
    for i, d in enumerate(devices):
        dn, gn, sn, bn = d.nodes[:4]
        def v(n):
            return volts[n] if n != "0" else 0.0
        lines += [f"vg{i} g{i} 0 {v(gate)}", f"vs{i} s{i} 0 {v(sn)}", f"vd{i} d{i} 0 {v(sn)}", f"vb{i} b{i} 0 {v(bn)}",
                  f"x{i} d{i} g{i} s{i} b{i} {d.cell} " + " ".join(f"{k}={x}" for k, x in d.params.items())]
    lines += [".control", "op"]
    for i, d in enumerate(devices):
        lines += [f"let q = @n.x{i}.n{d.cell}[gds]", f'echo "g{i} = $&q"']
    return "\n".join(lines + [".endc"])


Y_SWEEP = (1e2, 1e9, 10)    # Hz, Hz, points a decade: the integrator string's admittances


def string_y_deck(pieces: list[netlist.Device], switches: list[netlist.Device], sen: str, ota: str,
                  volts: dict[str, float], wires: list[netlist.Device] = (), antiphase: set[str] = frozenset()) -> str:
    """The integrator string alone from sen to the OTA input, once for each of stage 3's taps (one copy without
    switches if it has none): its resistors' and switches' own capacitances, the OTA input held at its
    operating point. Run a drives sen with 1 V ac, run b the OTA input; -i(vo) is y21 in run a, y22 in run b.

    wires are the wire capacitances on the string's nets. A wire's far end on the other side's string
    (antiphase, driven the other way in the differential loop) is a ground for twice its capacitance; any
    other far end (a select, a supply, the substrate, the OTA input) is an AC ground.
    """
    v_ota = volts[ota] if ota != "0" else 0.0
    taps = range(len(switches)) if switches else range(1)
    lines = [f"vgon gon 0 {volts['vdd']}"]
    for t in taps:
        for run, (ac_sen, ac_ota) in (("a", (1, 0)), ("b", (0, 1))):
            tag = f"{t}{run}"

            def node(n):
                if n == "0":
                    return "0"
                return {sen: f"sen{tag}", ota: f"ota{tag}"}.get(n, f"{n.replace('.', '_')}_{tag}")
            lines += [f"vi{tag} sen{tag} 0 dc {v_ota} ac {ac_sen}", f"vo{tag} ota{tag} 0 dc {v_ota} ac {ac_ota}"]
            for k, r in enumerate(pieces):
                lines.append(f"xr{k}_{tag} {' '.join(node(n) for n in r.nodes[:3])} {r.cell} "
                             + " ".join(f"{a}={b}" for a, b in r.params.items()))
            for k, m in enumerate(switches):
                d, g, s_, b = (node(n) for n in m.nodes[:4])
                gate = "gon" if k == t else "0"
                lines.append(f"xs{k}_{tag} {d} {gate} {s_} {b} {m.cell} " + " ".join(f"{a}={x}" for a, x in m.params.items()))
            own = {n for x in list(pieces) + list(switches) for n in x.nodes[:3]} - {"0", ota}
            for k, cw in enumerate(wires):
                a, b = cw.nodes[:2]
                if a not in own:
                    a, b = b, a
                if a not in own:
                    continue
                far = node(b) if b in own or b == ota else "0"
                cval = cw.number("c") * (2.0 if b in antiphase else 1.0)
                lines.append(f"cw{k}_{tag} {node(a)} {far} {cval:.6g}")
    lo, hi, per = Y_SWEEP
    vecs = " ".join(f"i(vo{t}{run})" for t in taps for run in "ab")
    return "\n".join(lines + [".control", f"ac dec {per} {lo} {hi}", f"write string_y.raw {vecs}", ".endc"])


NOISE_F = (1e5, 1e6)


def device_noise_deck(devices: list[netlist.Device], volts: dict[str, float]) -> str:
    """Each device alone at its operating point, its drain on 1 ohm (noiseless): drain noise at 0.1 and 1 MHz."""
    lines = []
    for i, d in enumerate(devices):
        dn, gn, sn, bn = d.nodes[:4]
        def v(n):
            return volts[n] if n != "0" else 0.0
        lines += [f"vg{i} g{i} 0 dc {v(gn)} ac 1", f"vs{i} s{i} 0 {v(sn)}", f"vb{i} b{i} 0 {v(bn)}",
                  f"vd{i} dd{i} 0 {v(dn)}", f"rd{i} dd{i} d{i} 1 noisy=0",
                  f"x{i} d{i} g{i} s{i} b{i} {d.cell} " + " ".join(f"{k}={x}" for k, x in d.params.items())]
    lines += [".control"]
    for i, d in enumerate(devices):
        lines += [f"noise v(d{i}) vg{i} dec 1 {NOISE_F[0]} {NOISE_F[1]}", f"setplot noise{2 * i + 1}",
                  "let q = onoise_spectrum[0]", f'echo "n{i}_lo = $&q"', "let q = onoise_spectrum[1]",
                  f'echo "n{i}_hi = $&q"', f"let q = @n.x{i}.n{d.cell}[gds]", f'echo "g{i} = $&q"']
    return "\n".join(lines + [".endc"])


BIAS_PINS = ("ibias", "vcm1", "vcm2", "vref", "vcmo", "ib_gs1", "ib_gs2", "ib_gs3", "ib_dcoc", "ib_buf", "vdd", "vss")
BIAS_PORTS = BIAS_PINS[5:10]   # the bias block's current outputs: stages 1, 2, 3, offset loop, buffer


def bias_source(port: str) -> str:
    """The bias block from its 20 uA, as in the chip, each net named as its port: the block under test takes
    `port`, the other current outputs a 1 V sink."""
    sinks = "\n".join(f"vo_{p} {p} 0 1.0" for p in BIAS_PORTS if p != port)
    nets = " ".join("0" if p == "vss" else p for p in BIAS_PINS)
    return f"ibias_src 0 ibias dc 20u\n{sinks}\nxbias {nets} bias\n"


def bias_port_of(c: "Circuit", inst: str, port: str) -> str:
    """The bias block's port whose net reaches port of instance inst in the top level."""
    net = c.ports(inst)[port]
    found = [p for p, n in c.ports("xbias").items() if n == net]
    if len(found) != 1:
        raise BenchError(f"{inst}.{port} is on {net}, which {len(found)} ports of the bias block drive")
    return found[0]


def cm_response(name: str) -> list[str]:
    """Control lines: the output CM per ampere into each output at each frequency of HOLD_F, as name_re_i, name_im_i."""
    out = []
    for i, f in enumerate(HOLD_F):
        out += [f"ac lin 1 {f} {f}", "let c = (v(outp) + v(outn)) / 2",
                "let q = real(c)", f'echo "{name}_re_{i} = $&q"', "let q = imag(c)", f'echo "{name}_im_{i} = $&q"']
    return out


def stage_sweep_deck(cell: str, bias: tuple[str, str], tap: int, v_cm_in: float, span: float, name: str,
                     points: int) -> str:
    """One gain stage, its bias current and common mode (bias: the bias block's ports) from the bias block:
    DC transfer, CMFB closed and open.

    First the CMFB closed (the output common mode held at vcm at every input) and the CM
    response to equal currents into both outputs at the tones' second harmonics; then
    pgate held at its operating point through 1 mohm (the CMFB open) and both again. The
    ratio of the two CM responses is 1 / (1 + T_cm).
    """
    sel = "\n".join(f"vs{k} s{k} 0 {{vdd * {1 if k == tap else 0}}}" for k in range(1, 16))
    s = " ".join(f"s{k}" for k in range(1, 16))
    ib, vcm = bias
    sweep = f"dc vid {-span} {span} {2 * span / (points - 1)}"
    return (f"vdd vdd 0 {{vdd}}\n{bias_source(ib)}vcmi cmi 0 {v_cm_in}\nvid sig 0 0\n"
            f"ep inp cmi sig 0 0.5\nen inn cmi sig 0 -0.5\n{sel}\n"
            f"xdut inp inn outp outn vdd 0 {ib} {vcm} {s} {cell}\n"
            ".param vpg = 0 rpg = 1e15\nvpg pgh 0 {vpg}\nrpg xdut.pgate pgh {rpg}\n"
            "icmp 0 outp dc 0 ac 1\nicmn 0 outn dc 0 ac 1\n"
            + "\n".join([".control", sweep, f"write {name}.raw v(sig) v(outp) v(outn)", "op",
                       "let vp = v(xdut.pgate)", 'echo "pgate = $&vp"', "alterparam vpg = $&vp", *cm_response("cm_closed"),
                       "alterparam rpg = 1m", "reset", sweep,
                       f"write {name}_open.raw v(sig) v(outp) v(outn)", *cm_response("cm_open"),
                       ".endc"]))


def vref_deck() -> str:
    """The bias block alone, 1 A AC into vref: the output impedance that the offset loop's reference sees."""
    return ("vdd vdd 0 {vdd}\n" + bias_source("") + "iz 0 vref dc 0 ac 1\n"
            ".control\nac dec 10 1e2 1e9\nwrite vref.raw v(vref)\n.endc")


def buffer_sweep_deck(ib: str, v_cm_in: float, span: float, points: int) -> str:
    """The output buffer, its bias current (ib, the bias block's port) from the bias block, into the ADC load:
    differential DC transfer."""
    return (f"vdd vdd 0 {{vdd}}\n{bias_source(ib)}vcmi cmi 0 {v_cm_in}\nvid sig 0 0\n"
            f"ep inp cmi sig 0 0.5\nen inn cmi sig 0 -0.5\n"
            f"xdut inp inn outp outn vdd 0 {ib} out_buffer\ncadc outp outn 2p\n"
            f".control\ndc vid {-span} {span} {2 * span / (points - 1)}\nwrite sweep_buf.raw v(sig) v(outp) v(outn)\n.endc")


def chain_deck(vdd: float, start: str) -> str:
    """The chain on transistors: |H| at 1 MHz at every code and the response at a few codes.

    Each code sets the select sources by alter, so each .op starts from the last one.
    """
    lines = [fixture(0, 0), start, ".control", "set appendwrite"]
    for code in model.CODES:
        for stage, tap in zip((1, 2, 3), model.partition(code)):
            lines += [f"alter vsel{stage}_{k} dc = {vdd if k == tap else 0}" for k in range(1, 16)]
        lines += [f"ac lin 1 {F_GAIN} {F_GAIN}", "let q = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
                  f'echo "tran_{code} = $&q"']
        if code in SWEEP_CODES:
            lines += ["ac dec 10 1e3 1e9", "write chain_ac.raw v(inp) v(inn) v(outp) v(outn)"]
    return "\n".join(lines + [".endc"])


def noise_deck(start: str) -> str:
    """.noise at code 30, 1 MHz, as the noise bench runs it."""
    return "\n".join([fixture(30, 0), start, ".control", f"noise v(outp,outn) vsig lin 1 {F_GAIN} {F_GAIN}",
                      "setplot noise1", "let q = inoise_spectrum * 1e9", 'echo "noise_tran_nv = $&q"', ".endc"])


# the model from the simulations

def mos_of(values: dict[str, float], index: int, d: netlist.Device, where: str) -> Mos:
    q = {k: need(values, f"d{index}_{k}", where) for k in MOS_QUANTITIES}
    pmos = d.cell == "sg13_hv_pmos"
    return Mos(gm=abs(q["gm"]), gmb=abs(q["gmb"]), gds=abs(q["gds"]), ids=abs(q["ids"]), vgt=abs(q["vgt"]),
               w=d.number("w"), l=d.number("l"), cgg=abs(q["cgg"]), pmos=pmos)


def build(folder: Path, header: Path, cells_path: Path, temp_c: float) -> tuple[Chip, model.Geometries, tuple, dict]:
    cells = netlist.top_level(ROOT, cells_path)
    if "bias" not in cells or tuple(cells["bias"].ports) != BIAS_PINS:
        got = tuple(cells["bias"].ports) if "bias" in cells else "no cell"
        raise BenchError(f"the bias block's ports are {got}, expected {BIAS_PINS}")
    c = Circuit(cells)
    st = {n: find_stage(c, inst) for n, (inst, _) in STAGES.items()}
    bf = find_buffer(c)
    lp = find_loop(c)
    bias = {n: (bias_port_of(c, inst, "ibias"), bias_port_of(c, inst, "vcm")) for n, (inst, _) in STAGES.items()}
    bias_buf = bias_port_of(c, "xbuf", "ibias")

    # operating point, every select high: the strings carry no DC current, so each switch sits at its own Vgs
    mos_list: list[netlist.Device] = []
    for s_ in st.values():
        mos_list += s_["pair"] + s_["tails"] + s_["sources"] + s_["switches"]
    mos_list += bf["followers"] + bf["sinks"] + lp["aux"] + lp["aux_tails"] + lp["ota_in"] + lp["ota_mirror"]
    nets = ["vdd", "inp", "inn"] + [f"xdut.out{n}{x}" for n in (1, 2, 3) for x in "pn"] + [st[1]["pair"][0].nodes[2]]
    op = simulate(folder, "op", op_deck(mos_list, nets), header, cells_path)
    mos = {d.path: mos_of(op, i, d, "op") for i, d in enumerate(mos_list)}
    volts = {k[2:-1]: float(np.real(x[0])) for k, x in measure.read_plot(folder / "op.raw").vars.items()
             if k.startswith("v(")}
    dl = Sigma().mos_dl
    lv = simulate(folder, "lengths", length_deck(mos_list, volts, dl), header, cells_path)
    for i, d in enumerate(mos_list):
        m = mos[d.path]
        idm, idp = need(lv, f"id{i}m", "lengths"), need(lv, f"id{i}p", "lengths")
        gm_, gp = need(lv, f"gds{i}m", "lengths"), need(lv, f"gds{i}p", "lengths")
        if abs(idm + idp) > 1e-9:
            m.dlnid_dl = (idp - idm) / (dl * (idp + idm))
        m.dlngds_dl = (gp - gm_) / (dl * (gp + gm_))
        m.dlnid_dw = m.dlngds_dw = 1.0 / d.number("w")
    # drain noise of each device alone at its operating point, as white plus 1/f through two frequencies
    nv = simulate(folder, "device_noise", device_noise_deck(mos_list, volts), header, cells_path)
    f_lo, f_hi = NOISE_F
    for i, d in enumerate(mos_list):
        m = mos[d.path]
        r = 1.0 / (1.0 + need(nv, f"g{i}", "device_noise"))
        s_lo, s_hi = ((need(nv, f"n{i}_{k}", "device_noise") / r) ** 2 for k in ("lo", "hi"))
        flicker = max(s_lo - s_hi, 0.0) / (1.0 / f_lo - 1.0 / f_hi)
        m.sid, m.sfl, m.ef = s_hi - flicker / f_hi, flicker, 1.0
    v = {n: need(op, f"v{i}", "op") for i, n in enumerate(nets)}
    # the integrator string's tap switches, each on (its gate at vdd, as a high select or the NOR's output holds
    # it) at the OTA input's operating point
    r_switch = [0.0] * (model.TAPS + 1)
    if lp["switches"]:
        sv = simulate(folder, "loop_switches", switch_deck(lp["switches"], volts, "vdd"), header, cells_path)
        r_switch = [1.0 / abs(need(sv, f"g{i}", "loop_switches")) for i in range(len(lp["switches"]))]

    # the string's admittances at each tap, with its own capacitances (the OTA input at AC ground)
    simulate(folder, "string_y", string_y_deck(lp["integ"][-1], lp["switches"], lp["ports"]["senp"], lp["nm"], volts,
                                               lp["string_wires"], lp["n_nets"]), header, cells_path)
    yp = measure.read_plot(folder / "string_y.raw")
    y_f = [float(x) for x in np.real(yp.vec("frequency"))]
    taps = range(model.TAPS + 1) if lp["switches"] else [0] * (model.TAPS + 1)
    y21 = [-yp.vec(f"i(vo{t}a)") for t in taps]
    y22 = [-yp.vec(f"i(vo{t}b)") for t in taps]

    # resistor and capacitor values at the corner
    pieces: dict[tuple[str, float, float], None] = {}
    def key(r):
        return (r.cell, r.number("w"), r.number("l"))
    widths = set()
    for s_ in st.values():
        for r in [*s_["loads"][0], *s_["loads"][1], *s_["sense"][0], *s_["sense"][1]]:
            pieces[key(r)] = None
        for side in "pn":
            for seg in s_["string"][side]:
                for r in seg:
                    if r.cell != "rppd":
                        raise BenchError(f"{r.path}: a string piece of {r.cell}, expected rppd")
                    pieces[key(r)] = None
                    widths.add(round(r.number("w"), 12))
    for r in lp["deg"] + lp["integ"][-1] + lp["r_gate"]:
        pieces[key(r)] = None
    for w_ in sorted(widths):
        for l in FIT_LENGTHS:
            pieces[("rppd", w_, l)] = None
    plist = list(pieces)
    groups = [lp["c_int"], lp["c_gate"], lp["c_c"], lp["c_ref"]]
    units = [x for g in groups for x in g]
    vals = simulate(folder, "values", values_deck(plist, v[st[1]["pair"][0].nodes[2]],
                                                  [(x.number("w"), x.number("l")) for x in units]), header, cells_path)
    r_of = {k: need(vals, f"r{i}", "values") for i, k in enumerate(plist)}
    unit_c = [need(vals, f"c{i}", "values") for i in range(len(units))]
    sums, k = [], 0
    for g in groups:          # each capacitor, the sum of its units
        sums.append(sum(unit_c[k:k + len(g)]))
        k += len(g)
    c_int, c_gate, c_c, c_ref = sums
    simulate(folder, "vref", vref_deck(), header, cells_path)
    zp = measure.read_plot(folder / "vref.raw")
    z_f, z = np.real(zp.vec("frequency")), zp.vec("v(vref)")

    # each string width from its lengths: R = (Rsh / W) L + R_head, fitted on three lengths
    ls = np.array(FIT_LENGTHS)
    fits = {}
    for w_ in sorted(widths):
        rs = np.array([r_of[("rppd", w_, l)] for l in FIT_LENGTHS])
        slope, head = np.polyfit(ls, rs, 1)
        fits[w_] = (slope, head, float(np.max(np.abs(np.polyval([slope, head], ls) - rs))))

    def string_piece(r):
        slope, head, _ = fits[round(r.number("w"), 12)]
        return slope * r.number("l") + head

    def chain_r(rs_):
        return sum(r_of[key(r)] for r in rs_)

    fit_err = max(abs(string_piece(r) - r_of[key(r)]) / r_of[key(r)]
                  for s_ in st.values() for side in "pn" for seg in s_["string"][side] for r in seg)

    sig = Sigma()
    stages, geos = {}, []
    for n, s_ in st.items():
        segs = {side: [sum(string_piece(r) for r in seg) for seg in s_["string"][side]] for side in "pn"}
        stages[n] = Stage(
            pair=tuple(mos[d.path] for d in s_["pair"]), tails=tuple(mos[d.path] for d in s_["tails"]),
            sources=tuple(mos[d.path] for d in s_["sources"]),
            r_load=tuple(chain_r(x) for x in s_["loads"]), r_sense=tuple(chain_r(x) for x in s_["sense"]),
            seg_p=segs["p"], seg_n=segs["n"], switches=[mos[d.path] for d in s_["switches"]])

        def pcs(seg):
            return [(r.number("w"), r.number("l"), fits[round(r.number("w"), 12)][0] * r.number("l")) for r in seg]

        def whole(chain_):   # a long piece's head is under 1 %: its whole value is the body
            return [(r.number("w"), r.number("l"), r_of[key(r)]) for r in chain_]
        geos.append(Geometry([pcs(x) for x in s_["string"]["p"]], [pcs(x) for x in s_["string"]["n"]],
                             whole(s_["loads"][0]), whole(s_["sense"][0])))
    r_int = [chain_r(x) + r for x, r in zip(lp["integ"], r_switch)]
    loop = OffsetLoop(r_int=r_int, c_int=c_int, aux=tuple(mos[d.path] for d in lp["aux"]),
                      aux_tails=tuple(mos[d.path] for d in lp["aux_tails"]), r_deg=chain_r(lp["deg"]),
                      ota_in=tuple(mos[d.path] for d in lp["ota_in"]), ota_mirror=tuple(mos[d.path] for d in lp["ota_mirror"]),
                      c_c=c_c, r_gate=chain_r(lp["r_gate"]), c_gate=c_gate,
                      c_node=lp["c_wire_nm"] + 0.5 * sum(mos[d.path].cgg for d in lp["ota_in"]), c_ref=c_ref,
                      z_ref_f=[float(x) for x in z_f], z_ref_re=[float(x) for x in np.real(z)],
                      z_ref_im=[float(x) for x in np.imag(z)], y_f=y_f,
                      y21_re=[[float(x) for x in np.real(y)] for y in y21], y21_im=[[float(x) for x in np.imag(y)] for y in y21],
                      y22_re=[[float(x) for x in np.real(y)] for y in y22], y22_im=[[float(x) for x in np.imag(y)] for y in y22])
    g_aux = loop.g_drain()
    stages[1].g_out = (g_aux, g_aux)
    chip = Chip(stages[1], stages[2], stages[3], Buffer(tuple(mos[d.path] for d in bf["followers"]),
                                                        tuple(mos[d.path] for d in bf["sinks"])), loop, temp_c)

    def cm(n):
        return 0.5 * (v[f"xdut.out{n}p"] + v[f"xdut.out{n}n"])
    v_load = tuple(v["vdd"] - cm(n) for n in (1, 2, 3))
    info = {"rppd_sheet_ohm_sq": {f"{w_ * 1e6:g}u": f[0] * w_ for w_, f in fits.items()},
            "rppd_head_ohm": {f"{w_ * 1e6:g}u": f[1] for w_, f in fits.items()},
            "fit_resid_ohm": max(f[2] for f in fits.values()),
            "string_fit_err_rel": fit_err, "c_int_f": c_int, "r_int_ohm": r_int, "v": v, "sigma": asdict(sig),
            "in_cm": [0.5 * (v["inp"] + v["inn"]), cm(1), cm(2)], "out3_cm": cm(3),
            "vcm": [volts.get(c.ports(inst)["vcm"], math.nan) for inst, _ in STAGES.values()],
            "bias": {str(n): list(b) for n, b in bias.items()}, "bias_buf": bias_buf}
    return chip, tuple(geos), v_load, info


SWEEP_STEP = {0: 2.5e-3, 15: 1e-3}   # V a point, by tap: the THD tone at code 15 spans about 100 points of each


def sweeps(folder: Path, header: Path, cells_path: Path, info: dict) -> tuple[model.Sweeps, dict[float, dict[str, float]]]:
    """DC transfer sweeps of each stage at taps 0 and 15 (CMFB closed, and open as "_open") and of the buffer.

    Each stage at its own input common mode, with its bias current and vcm from the bias block's
    ports that reach it in the chip.

    Also each stage's CM hold at each frequency of HOLD_F, |T_cm / (1 + T_cm)|, from the ratio
    of its CM responses with the CMFB closed and open: {f: {block: hold}}.
    """
    out, hold = {}, {}
    for stage, (_, cell) in STAGES.items():
        cm_in, bias = info["in_cm"][stage - 1], tuple(info["bias"][str(stage)])
        for tap, span in ((0, 2.0), (15, 0.4)):
            name = f"sweep_s{stage}_t{tap}"
            points = int(round(2 * span / SWEEP_STEP[tap])) + 1
            v = simulate(folder, name, stage_sweep_deck(cell, bias, tap, cm_in, span, name, points), header, cells_path)
            key = f"s{stage}_t{tap}"
            out[key] = read_sweep(folder / f"{name}.raw")
            out[f"{key}_open"] = read_sweep(folder / f"{name}_open.raw")
            for i, f in enumerate(HOLD_F):
                closed = complex(need(v, f"cm_closed_re_{i}", name), need(v, f"cm_closed_im_{i}", name))
                opened = complex(need(v, f"cm_open_re_{i}", name), need(v, f"cm_open_im_{i}", name))
                if opened == 0:
                    raise BenchError(f"{name}: no common-mode response at {f:g} Hz with the CMFB open")
                hold.setdefault(f, {})[key] = abs(1.0 - closed / opened)
    simulate(folder, "sweep_buf", buffer_sweep_deck(info["bias_buf"], info["out3_cm"], 2.0, 1601), header, cells_path)
    out["buf"] = read_sweep(folder / "sweep_buf.raw")
    return out, hold


def read_sweep(raw: Path) -> tuple[np.ndarray, np.ndarray]:
    p = measure.read_plot(raw)
    return np.real(p.vec("v(sig)")), np.real(p.vec("v(outp)")) - np.real(p.vec("v(outn)"))


def main() -> int:
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells_path = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as e:
        print(f"model bench: {e.args[0]} is not set (signoff sets it)", file=sys.stderr)
        return 2
    except ValueError as e:
        print(f"model bench: a corner setting that is not a number ({e})", file=sys.stderr)
        return 2
    if not os.environ.get("PDK_ROOT"):
        print("model bench: PDK_ROOT is not set (the IHP SG13G2 kit's folder)", file=sys.stderr)
        return 2
    try:
        spiceinit(folder)
        chip, geos, v_load, info = build(folder, header, cells_path, temp_c)
        a, hold = sweeps(folder, header, cells_path, info)
        start = nodesets(folder / "op.raw")
        tran = simulate(folder, "chain", chain_deck(float(os.environ["SIGNOFF_VDD"]), start), header, cells_path)
        gain_tran = [need(tran, f"tran_{c}", "chain") for c in model.CODES]
        noise_tran = need(simulate(folder, "noise", noise_deck(start), header, cells_path), "noise_tran_nv", "noise")
        gain_model = [chip.gain_db(c, F_GAIN) for c in model.CODES]
        err = [m - t for m, t in zip(gain_model, gain_tran)]
        worst = int(np.argmax(np.abs(err)))

        def loop(n):
            return chip.loop_return(THD_CODE, n * F_THD)
        thd, amp = model.thd_model(a, THD_CODE, THD_OUT_PEAK, loop, hold[2 * F_THD])
        thd_closed, _ = model.thd_model(a, THD_CODE, THD_OUT_PEAK, loop)
        p1 = model.p1db_model(a, 0)
        p1_hold = model.p1db_model(a, 0, hold[2 * F_P1DB])
        noise = model.input_noise(chip, 30, F_GAIN)
        noise_nv = {k: math.sqrt(v) * 1e9 for k, v in noise.items()}
        noise_total = math.sqrt(model.total(noise)) * 1e9
        sig = Sigma()
        before = model.offset_before(chip, geos, sig, v_load, 30)
        before45 = model.offset_before(chip, geos, sig, v_load, 45)
        noise45_nv = math.sqrt(model.total(model.input_noise(chip, 45, F_GAIN))) * 1e9
        after = model.offset_after(chip, sig)
    except (BenchError, netlist.NetlistError, model.ModelError, measure.MeasureError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 1

    for c in model.CODES:
        print(f"code {c:2d}: model {gain_model[c]:8.3f} dB, transistors {gain_tran[c]:8.3f} dB, "
              f"difference {err[c]:+.3f} dB")
    print("rppd of the strings: " + ", ".join(f"w={w_}: sheet {x:.2f} ohm/sq, head {info['rppd_head_ohm'][w_]:.2f} ohm"
                                             for w_, x in info["rppd_sheet_ohm_sq"].items()) + "; "
          f"string pieces from the fit within {100 * info['string_fit_err_rel']:.3f} % of their own simulation")
    print(f"noise at code 30, 1 MHz (model, nV/rtHz): " + ", ".join(f"{k} {v:.2f}" for k, v in noise_nv.items()))
    print(f"offset sigma before cancellation, code 30 (model, mV at the output): "
          + ", ".join(f"{k} {1e3 * v:.2f}" for k, v in before.items()))
    print(f"offset sigma after cancellation (model, mV at the output): "
          + ", ".join(f"{k} {1e3 * v:.2f}" for k, v in after.items()))
    print(f"gain_err_db = {abs(err[worst]):.4f}")
    print(f"gain_err_code = {worst}")
    print(f"THD at {THD_OUT_PEAK} V peak, {F_THD / 1e6:g} MHz, code {THD_CODE} (model): {thd:.2f} dBc with each stage's "
          f"CM hold at {2 * F_THD / 1e6:g} MHz (" + ", ".join(f"{k} {v:.3f}" for k, v in hold[2 * F_THD].items()) + "), "
          f"{thd_closed:.2f} dBc with the CMFB holding the CM at every frequency; {1e3 * amp:.2f} mV peak in")
    print(f"input P1dB at code 0, {F_P1DB / 1e6:g} MHz (model): {p1:.4f} V through the DC transfers, {p1_hold:.4f} V "
          f"with each stage's CM hold at {2 * F_P1DB / 1e6:g} MHz ("
          + ", ".join(f"{k} {v:.3f}" for k, v in hold[2 * F_P1DB].items()) + ")")
    print(f"thd_dbc = {thd:.2f}")
    print(f"p1db_in_v = {p1:.4f}")
    print(f"noise_model_nv = {noise_total:.3f}")
    print(f"noise_tran_nv = {noise_tran:.3f}")
    print(f"offset_before_sigma_mv = {1e3 * model.rss(before):.3f}")
    print(f"offset_after_sigma_mv = {1e3 * model.rss(after):.3f}")
    print(f"f_hp_khz = {chip.f_hp(30) / 1e3:.2f}")
    print("high-pass corner (model, kHz): " + ", ".join(f"code {c} {chip.f_hp(c) / 1e3:.2f}" for c in (15, 30, 31, 40, 45)))
    print("integrator resistor at stage 3's taps (model, kohm): " + " ".join(f"{r / 1e3:.1f}" for r in chip.loop.r_int))
    print(f"code 45 (model): input noise {noise45_nv:.3f} nV/rtHz at 1 MHz, offset sigma before cancellation "
          f"{1e3 * model.rss(before45):.2f} mV at the output")

    (folder / "model.json").write_text(json.dumps({
        "corner": corner, "codes": list(model.CODES), "gain_model_db": gain_model, "gain_tran_db": gain_tran,
        "gain_err_db": abs(err[worst]), "gain_err_code": worst, "thd_dbc": thd, "thd_in_peak_v": amp,
        "thd_cm_closed_dbc": thd_closed, "p1db_cm_hold_v": p1_hold,
        "cm_hold": {f"{f:g}": h for f, h in hold.items()},
        "p1db_in_v": p1, "noise_nv": noise_nv, "noise_total_nv": noise_total, "noise_bench_nv": noise_tran,
        "offset_before_mv": {k: 1e3 * v for k, v in before.items()}, "offset_before_mv_sigma": 1e3 * model.rss(before),
        "offset_after_mv": {k: 1e3 * v for k, v in after.items()}, "offset_after_mv_sigma": 1e3 * model.rss(after),
        "f_hp_khz": chip.f_hp(30) / 1e3, "f_hp_khz_by_code": [chip.f_hp(c) / 1e3 for c in model.CODES],
        "noise_total_nv_code45": noise45_nv, "offset_before_mv_sigma_code45": 1e3 * model.rss(before45),
        "info": info,
    }, indent=1))
    (folder / "params.json").write_text(json.dumps({"chip": asdict(chip), "geometry": [asdict(g) for g in geos],
                                                    "v_load": list(v_load)}))
    np.savez(folder / "sweeps.npz", **{k: np.stack(v) for k, v in a.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
