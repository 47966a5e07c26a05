"""SPICE subcircuits read and flattened, so that the model finds each device of a block by its nets."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

# the kit's devices: the model reads their operating points and sizes; "cwire" is an extracted
# wire capacitance (a C line of a layout's netlist), read like a cparasitic
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim", "cparasitic", "cwire"}


class NetlistError(Exception):
    """A netlist that cannot be read, or a device that is not where the circuit puts it."""


@dataclass
class Instance:
    name: str
    nodes: list[str]
    cell: str
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: list[Instance] = field(default_factory=list)


@dataclass
class Device:
    """A kit device of the flattened circuit: path as ngspice names it (xdut.xs1.x39), nets flattened."""

    path: str
    cell: str
    nodes: list[str]
    params: dict[str, str]

    def number(self, key: str) -> float:
        """A size parameter in SI units (w=500u -> 5e-4)."""
        if key not in self.params:
            raise NetlistError(f"{self.path}: no parameter {key}")
        return spice_number(self.params[key])

    def op(self, quantity: str) -> str:
        """The ngspice vector of an operating-point quantity of this device, as the kit nests it."""
        inner = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos",
                 "rppd": "nr1", "rhigh": "nr1"}[self.cell]
        return f"@n.{self.path}.{inner}[{quantity}]"


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix: '0.45u', '2.5meg', '1e-6'."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise NetlistError(f"'{text}' is not a number")
    return float(m[1]) * _SUFFIX.get(m[2] or "", 1.0)


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: '{raw}'")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read(*texts: str) -> dict[str, Subckt]:
    """Every .subckt in the texts, by lower-case name: instances x... (the kit's devices are x lines)
    and capacitors c... (an extraction's wire capacitances) as cwire devices with their c."""
    cells: dict[str, Subckt] = {}
    current: Subckt | None = None
    for text in texts:
        for line in _logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = Subckt(words[1], ports)
                cells[current.name] = current
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("c") and current is not None:
                if len(words) != 4:
                    raise NetlistError(f"capacitor without two nodes and a value: '{line}'")
                spice_number(words[3])
                current.instances.append(Instance(words[0], words[1:3], "cwire", {"c": words[3]}))
            elif words[0].startswith("x") and current is not None:
                line = re.sub(r"\s*=\s*", "=", line.lower())
                words = line.split()
                pos = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                if len(pos) < 2:
                    raise NetlistError(f"instance without nodes and cell: '{line}'")
                current.instances.append(Instance(words[0], pos[:-1], pos[-1], params))
    return cells


def flatten(cells: dict[str, Subckt], top: str, path: str, nodes: list[str]) -> list[Device]:
    """The kit devices under instance `path` of subckt `top` (its ports on `nodes`), nets named as ngspice names them."""
    if top not in cells:
        raise NetlistError(f"no subckt {top}")
    out: list[Device] = []

    def walk(cell: Subckt, prefix: str, netmap: dict[str, str]):
        def net(n):
            if n in netmap:
                return netmap[n]
            return n if n in ("0", "gnd") else f"{prefix}.{n}"

        for inst in cell.instances:
            nodes = [net(n) for n in inst.nodes]
            where = f"{prefix}.{inst.name}"
            if inst.cell in KIT_DEVICES:
                out.append(Device(where, inst.cell, nodes, inst.params))
            elif inst.cell in cells:
                sub = cells[inst.cell]
                if len(sub.ports) != len(nodes):
                    raise NetlistError(f"{where}: {len(nodes)} nodes for {sub.name}'s {len(sub.ports)} ports")
                walk(sub, where, dict(zip(sub.ports, nodes)))
            else:
                raise NetlistError(f"{where}: unknown cell {inst.cell}")

    sub = cells[top]
    if len(sub.ports) != len(nodes):
        raise NetlistError(f"{path}: {len(nodes)} nodes for {top}'s {len(sub.ports)} ports")
    walk(sub, path, dict(zip(sub.ports, nodes)))
    return out


def strip_includes(text: str) -> str:
    """A cell file without its .include lines (signoff's netlist already holds the sub-blocks)."""
    return "\n".join(l for l in text.splitlines() if not l.lower().lstrip().startswith(".include"))


def top_level(root: Path, netlist: Path) -> dict[str, Subckt]:
    """The chip as a deck sees it: cells/pga.spice over the blocks that signoff hands over."""
    return read(strip_includes((root / "cells" / "pga.spice").read_text()), Path(netlist).read_text())
