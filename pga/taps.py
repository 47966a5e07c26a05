"""Tap solver of the third gain stage: the chain at typical on the schematic, segment lengths into its string.

Codes 30..45 hold stages 1 and 2 at tap 15 and step stage 3 through taps 0..15. Each pass
simulates the chain at those codes (.ac at 1 MHz), reads stage 3's own gain (out3 over out2)
and the chip's, and moves each tap's outer string resistance Rd_k so that code 30 + k reads
30 + k dB, from the stage's gain G_k = A / (Rd_k/2 + c) with A and c fitted over the taps.

The chain's 1 MHz gain holds the offset loop's droop, which grows with stage 3's gain while the
loop's corner does not follow stage 3's code; the chain solve then bends stage 3's own steps to
make up for it. With --stage, stage 3's own gain steps by exactly 1 dB from tap 0 and only code
30 is held at 30 dB.
"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pga import measure as m

ROOT = Path(__file__).resolve().parents[1]
STRING = ROOT / "cells" / "degen_string3.spice"
CONFIG = ROOT / "signoff" / "pga.toml"
RUN = ROOT / "build" / "taps"

TAPS = 16  # tap 0 (no switch on) .. tap 15
CODES = tuple(range(30, 30 + TAPS))  # stage 3 at tap code - 30, stages 1 and 2 at tap 15
FREF = 1e6  # the gain's reference frequency
LMIN_UM = 0.5  # the rppd's shortest drawable length, each half of a segment
GRID_UM = 0.005  # the layout's grid for every length
FIT_LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0)  # lengths of the resistance fit
TOL_DB = 0.01  # largest code error at which the solver stops
MAX_PASSES = 6
# the kit's typical corner, as signoff's run header names it
CORNER_LIBS = (
    ("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"),
)
VDD = 3.3
TEMP = 27

# one rppd half of a segment: name, width, length
HALF_LINE = re.compile(r"^(xr(?:seg(\d+)|inner)([pn])([ab])\s.*\brppd w=)([0-9.]+)u l=([0-9.]+)u(.*)$")


class TapError(Exception):
    pass


@dataclass(frozen=True)
class ResistorFit:
    """One rppd at the string's width: R = r0 + r_per_um * l."""
    r0: float
    r_per_um: float

    def ohms(self, l_um):
        return self.r0 + self.r_per_um * np.asarray(l_um, dtype=float)


def half_length_um(r_half, fit: ResistorFit) -> float:
    """The drawn length of one half for its resistance, on the layout grid; never under the rppd's minimum."""
    l_um = (float(r_half) - fit.r0) / fit.r_per_um
    l_um = round(l_um / GRID_UM) * GRID_UM
    if not l_um >= LMIN_UM - 1e-9:
        raise TapError(f"a half of {r_half:.1f} ohm needs {l_um:.3f} um, under the rppd's {LMIN_UM} um")
    return l_um


def segments_from_rd(rd) -> np.ndarray:
    """One side's segments (index 0 the inner one, k segment k) from the outer string Rd_0..Rd_15 of both sides."""
    rd = np.asarray(rd, dtype=float)
    if rd.shape != (TAPS,):
        raise TapError(f"expected {TAPS} string resistances, got shape {rd.shape}")
    if np.any(np.diff(rd) >= 0) or rd[-1] <= 0:
        raise TapError("Rd_k must fall from tap 0 to tap 15 and stay positive")
    seg = np.empty(TAPS)
    seg[TAPS - 1] = rd[TAPS - 1] / 2
    seg[1:TAPS - 1] = (rd[1:TAPS - 1] - rd[2:TAPS]) / 2
    seg[0] = (rd[0] - rd[1]) / 2
    return seg


def rd_from_segments(seg) -> np.ndarray:
    """Rd_k = twice the segments from segment k to the source end (tap 0: every segment and the inner one)."""
    seg = np.asarray(seg, dtype=float)
    return 2 * np.cumsum(seg[::-1])[::-1]


def fit_stage(rd, gain):
    """A and c of G_k = A / (Rd_k/2 + c), least squares on 1/G_k against Rd_k/2."""
    rd = np.asarray(rd, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if rd.shape != gain.shape or rd.size < 2 or np.any(gain <= 0):
        raise TapError("the fit needs positive gains, one for each Rd_k")
    slope, offset = np.polyfit(rd / 2, 1 / gain, 1)
    if slope <= 0:
        raise TapError("the stage's gain does not fall with Rd")
    return 1 / slope, offset / slope


def updated_rd(rd, gain, target):
    """Each tap's Rd moved so that its gain meets the target, on the fitted constant term."""
    rd = np.asarray(rd, dtype=float)
    _, c = fit_stage(rd, gain)
    return 2 * ((rd / 2 + c) * np.asarray(gain) / np.asarray(target) - c)


def stage_targets(gain3, chain_db, stage_only=False):
    """Stage 3's gain at each tap that puts code 30 + k at 30 + k dB, from the pass's own chain gains.

    stage_only: tap 0 from code 30's error alone, and tap k exactly k dB above it.
    """
    gain3 = np.asarray(gain3, dtype=float)
    err_db = np.asarray(chain_db, dtype=float) - np.array(CODES, dtype=float)
    if stage_only:
        return gain3[0] * 10 ** ((np.arange(TAPS) - err_db[0]) / 20)
    return gain3 * 10 ** (-err_db / 20)


def remaining_db(gain3, chain_db, stage_only=False):
    """The errors the solver drives to zero: the codes' own, or stage 3's steps and code 30."""
    err_db = np.asarray(chain_db, dtype=float) - np.array(CODES, dtype=float)
    if not stage_only:
        return err_db
    steps = m.gain_db(np.asarray(gain3) / np.asarray(gain3)[0]) - np.arange(TAPS)
    return np.concatenate(([err_db[0]], steps[1:]))


def read_halves(path=STRING):
    """The string's half lengths (um) by segment, index 0 the inner one; both sides and halves must agree."""
    found = {}
    width = set()
    for line in Path(path).read_text().splitlines():
        hit = HALF_LINE.match(line)
        if hit:
            seg = int(hit.group(2)) if hit.group(2) else 0
            found[(seg, hit.group(3), hit.group(4))] = float(hit.group(6))
            width.add(float(hit.group(5)))
    if len(found) != 4 * TAPS:
        raise TapError(f"{path}: {len(found)} rppd halves, not {4 * TAPS}")
    if len(width) != 1:
        raise TapError(f"{path}: the halves have different widths {sorted(width)}")
    halves = np.array([found[(k, "p", "a")] for k in range(TAPS)])
    for (k, _, _), l_um in found.items():
        if abs(l_um - halves[k]) > 1e-9:
            raise TapError(f"{path}: segment {k}'s halves differ")
    return halves, width.pop()


def write_halves(halves, fit: ResistorFit, path=STRING):
    """Put the new half lengths and each p-side segment's resistance into the string file."""
    lines = []
    for line in Path(path).read_text().splitlines():
        hit = HALF_LINE.match(line)
        if hit:
            seg = int(hit.group(2)) if hit.group(2) else 0
            l_um = halves[seg]
            head = f"{hit.group(1)}{hit.group(5)}u l={l_um:.3f}u b=0"
            rest = hit.group(7)
            comment = rest.split("$", 1)[1].strip() if "$" in rest else ""
            if hit.group(3) == "p" and hit.group(4) == "a":
                ohms = f"{2 * float(fit.ohms(l_um)):.1f} ohm"
                comment = re.sub(r"^[0-9.]+ ohm", ohms, comment) if comment else ohms
            line = f"{head} $ {comment}" if comment else head
        lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")


def header():
    """The run header of signoff's typical corner, with the chip configuration's options."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TapError("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    lines = [f".lib {models / lib} {section}" for lib, section in CORNER_LIBS]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".option seed=1 {options}",
              f".temp {TEMP}", f".param vdd={VDD}"]
    return "\n".join(lines)


def ngspice(deck_text, name):
    """Run one deck in build/taps with the kit's start-up file; the raw file it writes."""
    RUN.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, RUN / ".spiceinit")
    deck = RUN / f"{name}.sp"
    raw = RUN / f"{name}.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(RUN / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, env=env, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0 or not raw.exists():
        raise TapError(f"ngspice failed on {deck} (see {RUN / (name + '.log')})")
    return m.read_raw(raw)


def resistor_fit(width_um) -> ResistorFit:
    """r0 and ohms per um of one rppd at the string's width, typical, near the sources' level."""
    rows = []
    for n, l_um in enumerate(FIT_LENGTHS_UM):
        rows.append(f"xr{n} a{n} b{n} 0 rppd w={width_um}u l={l_um}u b=0")
        rows.append(f"va{n} a{n} 0 dc 1.05")
        rows.append(f"vb{n} b{n} 0 dc 1.0")
    save = " ".join(f"i(va{n})" for n in range(len(FIT_LENGTHS_UM)))
    deck = (f"taps: rppd resistance against length\n{header()}\n" + "\n".join(rows)
            + f"\n.control\nset num_threads=1\nop\nwrite rfit.raw {save}\n.endc\n.end\n")
    plot = ngspice(deck, "rfit")[0]
    r = np.array([0.05 / abs(float(np.real(plot.vars[f"i(va{n})"][0])))
                  for n in range(len(FIT_LENGTHS_UM))])
    slope, r0 = np.polyfit(FIT_LENGTHS_UM, r, 1)
    resid = np.max(np.abs(r - (r0 + slope * np.array(FIT_LENGTHS_UM))) / r)
    if resid > 0.002:
        raise TapError(f"rppd resistance is not linear in length (residual {resid:.2%})")
    return ResistorFit(r0, slope)


def chain_gains():
    """Stage 3's gain (out3 / out2) and the chip's gain in dB at codes 30..45, 1 MHz."""
    codes = " ".join(str(c) for c in CODES)
    deck = f"""taps: the chain at codes {CODES[0]}..{CODES[-1]}, 1 mhz
{header()}
.param code = {CODES[0]}
.param thermo = 0
.param vid_dc = 0
.param acmag = 1
.param vamp = 0
.param fin = 1e6
.param vcm_shift = 0
vdd vdd 0 {{vdd}}
ibias_src 0 ibias dc 20u
.include {ROOT / 'cells' / 'pga.spice'}
.include {ROOT / 'benches' / 'lib' / 'fixture.inc'}
.control
set num_threads=1
set appendwrite
foreach c {codes}
  alterparam code = $c
  reset
  ac lin 1 {FREF:g} {FREF:g}
  write chain.raw v(inp) v(inn) v(xdut.out2p) v(xdut.out2n) v(xdut.out3p) v(xdut.out3n) v(outp) v(outn)
end
.endc
.end
"""
    plots = ngspice(deck, "chain")
    if len(plots) != len(CODES):
        raise TapError(f"chain.raw holds {len(plots)} plots, not {len(CODES)}")
    g3, chip = [], []
    for p in plots:
        v = p.vars
        vin = m.diff(v["v(inp)"], v["v(inn)"])
        v2 = m.diff(v["v(xdut.out2p)"], v["v(xdut.out2n)"])
        v3 = m.diff(v["v(xdut.out3p)"], v["v(xdut.out3n)"])
        vout = m.diff(v["v(outp)"], v["v(outn)"])
        g3.append(abs(complex(v3[0] / v2[0])))
        chip.append(float(m.gain_db(vout / vin)[0]))
    return np.array(g3), np.array(chip)


def solve(stage_only=False):
    halves, width = read_halves()
    fit = resistor_fit(width)
    print(f"rppd w={width}u: {fit.r0:.2f} ohm + {fit.r_per_um:.2f} ohm/um a half")
    for n in range(1, MAX_PASSES + 1):
        rd = rd_from_segments(2 * fit.ohms(halves))
        g3, chip = chain_gains()
        err = remaining_db(g3, chip, stage_only)
        print(f"pass {n}: errors {err.min():+.3f} .. {err.max():+.3f} dB, "
              f"Rd_15 {rd[-1]:.0f} ohm, Rd_0 {rd[0]:.0f} ohm")
        if np.max(np.abs(err)) <= TOL_DB:
            break
        seg = segments_from_rd(updated_rd(rd, g3, stage_targets(g3, chip, stage_only)))
        halves = np.array([half_length_um(r / 2, fit) for r in seg])
        write_halves(halves, fit)
    else:
        raise TapError(f"still off by {np.max(np.abs(err)):.3f} dB after {MAX_PASSES} passes")
    a, c = fit_stage(rd, g3)
    own = m.steps_db(m.gain_db(g3))
    for code, g, e in zip(CODES, chip, chip - np.array(CODES)):
        print(f"code {code}: {g:7.3f} dB ({e:+.3f})")
    print(f"stage 3: A {a:.0f} ohm, constant term {c:.0f} ohm, tap 0 {float(m.gain_db(g3[0])):.3f} dB, "
          f"tap 15 {float(m.gain_db(g3[-1])):.3f} dB, its own steps {own.min():.3f} .. {own.max():.3f} dB")


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] != "--stage"):
        print("usage: python3 -m pga.taps [--stage]", file=sys.stderr)
        return 2
    try:
        solve(stage_only=len(argv) == 2)
    except (TapError, m.MeasureError) as err:
        print(f"taps: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
