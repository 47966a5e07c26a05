"""caysel-gain's model: gain per code, mismatch, offset, noise and compression from block parameters.

Every parameter comes from a block simulation at one corner (pga/model_bench.py); the
equations here are the circuit's, in its names. Differential quantities throughout.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.interpolate import CubicSpline

K_BOLTZMANN = 1.380649e-23
CODES = range(46)
TAPS = 15


class ModelError(Exception):
    """A model that cannot be built from the parameters it was given."""


def par(*r: float) -> float:
    """Resistors in parallel; an infinite one (an open) drops out."""
    g = sum(0.0 if math.isinf(x) else 1.0 / x for x in r)
    return math.inf if g == 0 else 1.0 / g


def db(x: float) -> float:
    return 20.0 * math.log10(abs(x))


def partition(code: int) -> tuple[int, int, int]:
    """The chip's code partition (benches/lib/selects.inc): the taps of stages 1, 2 and 3."""
    if not 0 <= code <= 3 * TAPS:
        raise ModelError(f"code {code} outside 0..{3 * TAPS}")
    return min(max(code - TAPS, 0), TAPS), min(code, TAPS), max(code - 2 * TAPS, 0)


@dataclass
class Mos:
    """A device at its operating point: small-signal conductances, drain noise, size."""

    gm: float
    gmb: float
    gds: float
    ids: float = 0.0
    sid: float = 0.0        # white drain-current noise, A^2/Hz (the device alone, from .noise)
    sfl: float = 0.0        # flicker drain-current noise at 1 Hz, A^2/Hz
    ef: float = 1.0         # flicker exponent
    vgt: float = 0.0        # Vgs - Vth
    w: float = 0.0          # total width, m
    l: float = 0.0          # length, m
    cgg: float = 0.0        # gate capacitance, F
    pmos: bool = False
    dlnid_dl: float = 0.0   # d ln(Id) / dL at fixed bias, 1/m (mismatch: the kit's L draw)
    dlnid_dw: float = 0.0
    dlngds_dl: float = 0.0  # the same for gds (a switch's Ron)
    dlngds_dw: float = 0.0

    @property
    def gm_src(self) -> float:
        """gm' = gm + gmb + gds: the conductance that a source node sees into the device."""
        return self.gm + self.gmb + self.gds

    def s_id(self, f: float) -> float:
        """Drain-current noise density at f, A^2/Hz."""
        return self.sid + self.sfl / f ** self.ef


@dataclass
class Stage:
    """One gain stage: the pair (p drives outn), split tails, PMOS sources, loads, sense, the string."""

    pair: tuple[Mos, Mos]
    tails: tuple[Mos, Mos]
    sources: tuple[Mos, Mos]            # PMOS current sources on outp, outn
    r_load: tuple[float, float]         # outp, outn
    r_sense: tuple[float, float]
    seg_p: list[float]                  # string, p side, from the source end: seg15 .. seg1, inner
    seg_n: list[float]
    switches: list[Mos]                 # tap k at index k-1; at Vds = 0, Ron = 1/gds
    g_out: tuple[float, float] = (0.0, 0.0)  # other conductance on outp, outn (the offset loop's aux drains)

    def __post_init__(self):
        if len(self.seg_p) != TAPS + 1 or len(self.seg_n) != TAPS + 1:
            raise ModelError(f"the string needs {TAPS + 1} segments a side")
        if len(self.switches) != TAPS:
            raise ModelError(f"the string needs {TAPS} switches")

    def r_on(self, tap: int) -> float:
        """Switch tap's on-resistance, in parallel with the string beyond its taps; 0 for tap 0 (no switch)."""
        if tap == 0:
            return 0.0
        beyond = sum(self.seg_p[TAPS + 1 - tap:]) + sum(self.seg_n[TAPS + 1 - tap:])
        return par(1.0 / self.switches[tap - 1].gds, beyond)

    def r_d(self, tap: int) -> float:
        """Rd_k: string resistance from the p source to the n source through tap k (both sides; tap 0: all)."""
        n = TAPS + 1 - tap if tap else TAPS + 1
        return sum(self.seg_p[:n]) + sum(self.seg_n[:n])

    def r_s(self, tap: int) -> float:
        """Resistance between the pair's sources: Rd_k + Ron_k, shunted by the two tails in series."""
        r_tails = 1.0 / self.tails[0].gds + 1.0 / self.tails[1].gds
        return par(self.r_d(tap) + self.r_on(tap), r_tails)

    def r_out(self, side: int, tap: int) -> float:
        """RL' of one side: load, sense, PMOS source, extra load and the degenerated pair's own ro."""
        m = self.pair[1 - side]                    # outp is the n device's drain
        ro_pair = (1.0 + m.gm_src * self.r_s(tap) / 2.0) / m.gds
        g_extra = self.g_out[side]
        return par(self.r_load[side], self.r_sense[side], 1.0 / self.sources[side].gds,
                   math.inf if g_extra == 0 else 1.0 / g_extra, ro_pair)

    def gain(self, tap: int) -> float:
        """G_k = (gm/gm') (RL'p + RL'n) / (Rd_k + Ron_k + 1/gm'p + 1/gm'n): per side RL'/(Rd_k/2 + Ron_k/2 + 1/gm')."""
        p, n = self.pair
        body = 0.5 * (p.gm / p.gm_src + n.gm / n.gm_src)
        rl = self.r_out(0, tap) + self.r_out(1, tap)
        return body * rl / (self.r_s(tap) + 1.0 / p.gm_src + 1.0 / n.gm_src)

    def gm_eff(self, tap: int) -> float:
        """Differential output current per differential input volt."""
        return self.gain(tap) / (0.5 * (self.r_out(0, tap) + self.r_out(1, tap)))


@dataclass
class Buffer:
    """The NMOS source followers into the ADC, each on its current sink."""

    followers: tuple[Mos, Mos]
    sinks: tuple[Mos, Mos]

    def gain(self) -> float:
        """A_buf = gm / (gm + gmb + gds + gds_sink), the two sides averaged."""
        return 0.5 * sum(f.gm / (f.gm_src + s.gds) for f, s in zip(self.followers, self.sinks))


@dataclass
class OffsetLoop:
    """The offset loop: differential integrator on the Miller OTA, into the degenerated aux pair on out1.

    Each integrator resistor is a string tapped by stage 3's selects: R_int,k is the string from
    senp to its tap k and that tap's switch, so that G3,k / R_int,k holds the corner at every code.
    """

    r_int: list[float]           # each integrator resistor (senp to nm, senn to np) at stage 3's taps 0..15
    c_int: float                 # each integrator capacitor
    aux: tuple[Mos, Mos]         # xma_int (drains out1n), xma_ref (drains out1p)
    aux_tails: tuple[Mos, Mos]
    r_deg: float                 # the aux pair's degeneration, source to source
    ota_in: tuple[Mos, Mos]      # the OTA's input pair
    ota_mirror: tuple[Mos, Mos]  # its first-stage mirror
    c_c: float                   # the OTA's Miller capacitor: unity gain at gm_in / Cc
    r_gate: float                # the aux gate's filter: xrbrk into xcf_int
    c_gate: float
    c_node: float = 0.0          # each OTA input node to ground: the input device's gate and the wire
    c_ref: float = 0.0           # the reference side's integrator capacitor (np to vref); 0: same as c_int
    z_ref_f: list[float] = field(default_factory=list)    # the bias block's vref output impedance against f
    z_ref_re: list[float] = field(default_factory=list)   # (none: vref an AC ground)
    z_ref_im: list[float] = field(default_factory=list)
    y_f: list[float] = field(default_factory=list)         # the string's admittances against f, at each tap:
    y21_re: list[list[float]] = field(default_factory=list)  # y21 from senp to the OTA input, y22 at the OTA input
    y21_im: list[list[float]] = field(default_factory=list)  # (none: a plain resistor R_int,k)
    y22_re: list[list[float]] = field(default_factory=list)
    y22_im: list[list[float]] = field(default_factory=list)

    def __post_init__(self):
        if len(self.r_int) != TAPS + 1 or not all(r > 0 for r in self.r_int):
            raise ModelError(f"the integrator resistor needs {TAPS + 1} positive values, one a stage-3 tap")
        if self.y_f and not all(len(y) == TAPS + 1 and all(len(v) == len(self.y_f) for v in y)
                                for y in (self.y21_re, self.y21_im, self.y22_re, self.y22_im)):
            raise ModelError(f"the string's admittances need {TAPS + 1} taps over {len(self.y_f)} frequencies")

    def string_y(self, f: float, tap3: int) -> tuple[complex, complex]:
        """y21, y22 of the integrator string at stage 3's tap (currents into it at senp and the OTA input).

        A plain resistor gives -1/R, 1/R; the string's own capacitance to the substrate and its
        switches' lag both, interpolated in log f from the string's .ac."""
        r = self.r_int[tap3]
        if not self.y_f:
            return complex(-1.0 / r), complex(1.0 / r)
        lf = math.log10(f)
        x = np.log10(self.y_f)
        if not x[0] <= lf <= x[-1]:
            raise ModelError(f"{f:.3g} Hz is outside the string's admittance sweep")

        def at(re, im):
            return complex(np.interp(lf, x, re[tap3]), np.interp(lf, x, im[tap3]))
        return at(self.y21_re, self.y21_im), at(self.y22_re, self.y22_im)

    def z_ref(self, f: float) -> complex:
        """vref's own impedance at f, interpolated in log f from the bias block's .ac."""
        if not self.z_ref_f:
            return 0j
        lf = math.log10(f)
        x = np.log10(self.z_ref_f)
        if not x[0] <= lf <= x[-1]:
            raise ModelError(f"{f:.3g} Hz is outside vref's impedance sweep")
        return complex(np.interp(lf, x, self.z_ref_re), np.interp(lf, x, self.z_ref_im))

    def gm_aux(self) -> float:
        """Differential aux current per volt between the aux gates: (gm/gm') / (R_deg + 1/gm'i + 1/gm'r)."""
        a, b = self.aux
        body = 0.5 * (a.gm / a.gm_src + b.gm / b.gm_src)
        return body / (self.r_deg + 1.0 / a.gm_src + 1.0 / b.gm_src)

    def g_drain(self) -> float:
        """Output conductance of one aux drain: gds over the degeneration's feedback."""
        a = self.aux[0]
        return a.gds / (1.0 + a.gm_src * (self.r_deg + 1.0 / self.aux[1].gm_src))

    def f_hp(self, after_out1: float, r_out1: float, tap3: int = 0) -> float:
        """High-pass corner: loop gain crossing, A(out1 -> out) * 2 RL'1 * Gm_aux / (2 pi R_int,k C)."""
        return after_out1 * 2.0 * r_out1 * self.gm_aux() / (2.0 * math.pi * self.r_int[tap3] * self.c_int)

    def integrator(self, f: float, tap3: int = 0) -> complex:
        """-(v(vintg) - v(vrefg)) per volt of (senp - senn): the integrator and both aux-gate filters.

        Nodal equations at nm, np and vref, with vint = A (np - nm), A = gm_in / (s Cc) the OTA's own
        gain, senp = +1/2 and senn = -1/2:
          nm:   -(y21 senp + y22 nm) + sC (vint - nm) - sC_node nm = 0
          np:   -(y21 senn + y22 np) + sC_ref (vref - np) - sC_node np = 0
          vref: sC_ref (np - vref) - vref / Z_ref - vref Y_gate = 0
        y21, y22 are the string's at stage 3's tap (string_y; -1/R and 1/R for a plain resistor).
        With vref an AC ground and a plain R this is A / (1 + sR(C + C_node) + A sRC).
        """
        s = 2j * math.pi * f
        a = 0.5 * (self.ota_in[0].gm + self.ota_in[1].gm) / (s * self.c_c)
        c, cn = self.c_int, self.c_node
        cr = self.c_ref or c
        filt = 1.0 / (1.0 + s * self.r_gate * self.c_gate)
        z = self.z_ref(f)
        y_gate = s * self.c_gate * filt
        y21, y22 = self.string_y(f, tap3)
        m = np.array([[-y22 - s * c * (a + 1) - s * cn, s * c * a, 0],
                      [0, -y22 - s * cr - s * cn, s * cr],
                      [0, s * cr, -s * cr - y_gate - (1 / z if z else 0)]], complex)
        rhs = np.array([0.5 * y21, -0.5 * y21, 0], complex)
        if not z:      # vref held: its row becomes vref = 0
            m[2] = [0, 0, 1]
        nm, np_, vref = np.linalg.solve(m, rhs)
        return complex(-(a * (np_ - nm) - vref) * filt)

    def loop_gain(self, f: float, after_out1: float, r_out1: float, tap3: int = 0) -> complex:
        """T(f) = A(out1 -> out) 2 RL'1 Gm_aux H_int(f), H_int with the aux gates' filters."""
        return after_out1 * 2.0 * r_out1 * self.gm_aux() * self.integrator(f, tap3)


@dataclass
class Chip:
    stage1: Stage
    stage2: Stage
    stage3: Stage
    buffer: Buffer
    loop: OffsetLoop
    temp_c: float = 27.0

    @property
    def kt4(self) -> float:
        return 4.0 * K_BOLTZMANN * (self.temp_c + 273.15)

    def after_out1(self, code: int) -> float:
        """A(out1 -> out) = G2 G3 A_buf: the forward gain that the offset loop sees from stage 1's output."""
        _, t2, t3 = partition(code)
        return self.stage2.gain(t2) * self.stage3.gain(t3) * self.buffer.gain()

    def r_out1(self, code: int) -> float:
        t1 = partition(code)[0]
        return 0.5 * (self.stage1.r_out(0, t1) + self.stage1.r_out(1, t1))

    def loop_return(self, code: int, f: float) -> complex:
        """1 + T(f) at a code: T = G2 G3 A_buf 2 RL'1 Gm_aux H_int(f), H_int at stage 3's tap."""
        return 1.0 + self.loop.loop_gain(f, self.after_out1(code), self.r_out1(code), partition(code)[2])

    def gain(self, code: int, f: float = 1e6) -> float:
        """|H(code, f)| = G1 G2 G3 A_buf / |1 + T(f)|: the offset loop's high-pass, and its lift where T lags past 90 deg."""
        t1 = partition(code)[0]
        return self.stage1.gain(t1) * self.after_out1(code) / abs(self.loop_return(code, f))

    def gain_db(self, code: int, f: float = 1e6) -> float:
        return db(self.gain(code, f))

    def f_hp(self, code: int) -> float:
        return self.loop.f_hp(self.after_out1(code), self.r_out1(code), partition(code)[2])


# noise

def stage_noise(st: Stage, tap: int, f: float, kt4: float) -> dict[str, float]:
    """Input-referred noise of one stage by contributor, V^2/Hz (differential).

    pair: 2 S_id / gm^2; tails: S_id (R_s/2 gm'/gm)^2 each; PMOS sources, loads and sense:
    S (RL'/G)^2 each side; string: 4kT R_d (gm'/gm)^2; switch: S_id Ron^2 (gm'/gm)^2.
    """
    p, n = st.pair
    g = st.gain(tap)
    lift = 0.5 * (p.gm_src / p.gm + n.gm_src / n.gm)      # gm'/gm: a source-side voltage needs this much more
    rs_half = st.r_s(tap) / 2.0
    out = {
        "pair": p.s_id(f) / p.gm ** 2 + n.s_id(f) / n.gm ** 2,
        "tails": sum(t.s_id(f) for t in st.tails) * (rs_half * lift) ** 2,
        "PMOS sources": sum(s.s_id(f) * (st.r_out(i, tap) / g) ** 2 for i, s in enumerate(st.sources)),
        "loads": sum((kt4 / st.r_load[i] + kt4 / st.r_sense[i]) * (st.r_out(i, tap) / g) ** 2 for i in (0, 1)),
        "string": kt4 * st.r_d(tap) * lift ** 2,
        "switches": 0.0,
    }
    if tap:
        sw = st.switches[tap - 1]
        beyond = sum(st.seg_p[TAPS + 1 - tap:]) + sum(st.seg_n[TAPS + 1 - tap:])
        r_on = st.r_on(tap)
        # the switch's channel noise and the string beyond it, both across Ron || beyond
        out["switches"] = (sw.s_id(f) + kt4 / beyond) * r_on ** 2 * lift ** 2
    return out


def loop_noise_current(lp: OffsetLoop, f: float, kt4: float, tap3: int = 0) -> float:
    """Noise of the offset loop as the difference of the two aux drain currents on out1, A^2/Hz.

    A gate or series voltage v moves the drains by +-v Gm_aux, a difference of 2 v Gm_aux.
    aux tails: S (R/(R + 2/gm'))^2 each; aux devices: S (2/(1 + gm'(R + 1/gm')))^2 each;
    degeneration: 4kT R (2 Gm_aux)^2; the integrator's resistors 2 x 4kT R |H_int(f)|^2 and
    the OTA's input pair and mirror at vint (noise gain one above the loop's crossover),
    times (2 Gm_aux)^2.
    """
    a, b = lp.aux
    r = lp.r_deg
    split = r / (r + 1.0 / a.gm_src + 1.0 / b.gm_src)
    tails = sum(t.s_id(f) for t in lp.aux_tails) * split ** 2
    devices = sum(m.s_id(f) * (2.0 / (1.0 + m.gm_src * (r + 1.0 / o.gm_src))) ** 2 for m, o in ((a, b), (b, a)))
    g2 = (2.0 * lp.gm_aux()) ** 2
    degen = kt4 * r * g2
    integ = 2.0 * kt4 * lp.r_int[tap3] * abs(lp.integrator(f, tap3)) ** 2
    gin = 0.5 * (lp.ota_in[0].gm + lp.ota_in[1].gm)
    ota = (sum(m.s_id(f) for m in lp.ota_in) + sum(m.s_id(f) for m in lp.ota_mirror)) / gin ** 2
    return tails + devices + degen + (integ + ota) * g2


def input_noise(chip: Chip, code: int, f: float = 1e6) -> dict[str, float]:
    """Input-referred noise density by contributor, V^2/Hz: stage 1 by part, then the later stages and the loop.

    Stage 2's input noise over G1^2, stage 3's over (G1 G2)^2, the buffer's over (G1 G2 G3)^2;
    the loop's current on out1 over stage 1's Gm^2, with the integrator resistor at stage 3's tap.
    """
    t1, t2, t3 = partition(code)
    kt4 = chip.kt4
    s1, s2, s3 = chip.stage1, chip.stage2, chip.stage3
    g1, g2 = s1.gain(t1), s2.gain(t2)
    out = stage_noise(s1, t1, f, kt4)
    out["stage 2"] = sum(stage_noise(s2, t2, f, kt4).values()) / g1 ** 2
    out["stage 3"] = sum(stage_noise(s3, t3, f, kt4).values()) / (g1 * g2) ** 2
    bf = chip.buffer
    buf = sum((fo.s_id(f) + si.s_id(f)) / fo.gm ** 2 for fo, si in zip(bf.followers, bf.sinks))
    out["buffer"] = buf / (g1 * g2 * s3.gain(t3)) ** 2
    out["offset loop"] = loop_noise_current(chip.loop, f, kt4, t3) / s1.gm_eff(t1) ** 2
    return out


def total(contributors: dict[str, float]) -> float:
    """Uncorrelated contributors add in power."""
    return float(sum(contributors.values()))


# compression

def fit_cubic(x: np.ndarray, y: np.ndarray, amp: float) -> tuple[float, float]:
    """a1 and a3 of y = a1 x + a3 x^3, least squares over |x| <= amp (at least six sweep steps)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if not np.all(np.isfinite(y)) or x.size < 5:
        raise ModelError("a DC sweep too short or not finite")
    if amp > np.max(np.abs(x)) * (1 + 1e-9) or amp <= 0:
        raise ModelError(f"an amplitude of {amp:.3g} V is outside the sweep (+-{np.max(np.abs(x)):.3g} V)")
    y = y - np.interp(0.0, x, y)
    amp = max(amp, 6.0 * float(np.min(np.abs(np.diff(x)))))
    k = np.abs(x) <= amp * (1 + 1e-9)
    if np.count_nonzero(k) < 5:
        raise ModelError(f"fewer than 5 sweep points within +-{amp:.3g} V")
    a = np.linalg.lstsq(np.stack([x[k], x[k] ** 3], axis=1), y[k], rcond=None)[0]
    return float(a[0]), float(a[1])


def cascade(*stages: tuple[float, float]) -> tuple[float, float]:
    """a1, a3 of stages in cascade: a3 = a3' a1''  + a1'^3 a3'' (to third order)."""
    a1, a3 = stages[0]
    for b1, b3 in stages[1:]:
        a1, a3 = a1 * b1, a3 * b1 + a1 ** 3 * b3
    return a1, a3


def p1db_in(a1: float, a3: float) -> float:
    """Input peak amplitude at 1 dB compression of y = a1 x + a3 x^3: sqrt(0.145 |a1/a3|)."""
    if a3 * a1 >= 0:
        raise ModelError("no compression: a3 has the sign of a1")
    k = 4.0 / 3.0 * (1.0 - 10.0 ** (-1.0 / 20.0))          # 0.1452
    return math.sqrt(k * abs(a1 / a3))


def hd3_dbc(a1: float, a3: float, amp_in: float) -> float:
    """Third harmonic against the fundamental at input peak amplitude A: (a3 A^3 / 4) / (a1 A + 3 a3 A^3 / 4)."""
    h3 = abs(a3) * amp_in ** 3 / 4.0
    h1 = abs(a1 * amp_in + 0.75 * a3 * amp_in ** 3)
    return db(h3 / h1)


Sweeps = dict[str, tuple[np.ndarray, np.ndarray]]   # "s1_t0", "s2_t15", "s3_t0", "buf": (input, output), differential


def path_blocks(code: int) -> tuple[str, ...]:
    """The sweeps that a tone passes at a code: each stage at its tap, then the buffer."""
    t1, t2, t3 = partition(code)
    return f"s1_t{t1}", f"s2_t{t2}", f"s3_t{t3}", "buf"


def chain_cubic(sw: Sweeps, code: int, amp_in: float, hold: dict[str, float] | None = None) -> tuple[float, float]:
    """a1, a3 of the chain at a code: each block's cubic fitted over the amplitude that reaches it (curve_at_tone)."""
    blocks, amp, out = path_blocks(code), amp_in, []
    for b in blocks:
        a1, a3 = fit_cubic(*curve_at_tone(sw, b, hold), amp)
        out.append((a1, a3))
        amp = abs(a1 * amp + a3 * amp ** 3)
    return cascade(*out)


# distortion

THD_HARMONICS = 5       # the 2nd to the 5th over the fundamental, as the thd bench counts them
PERIOD_POINTS = 1024    # samples of one period of the tone


class Transfer:
    """A block's measured DC transfer, differential in to out: a cubic spline through its sweep, zero at zero input."""

    def __init__(self, x: np.ndarray, y: np.ndarray, name: str = "block"):
        x = np.asarray(x, float)
        y = np.asarray(y, float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 8:
            raise ModelError(f"{name}: a DC sweep of {x.size} inputs and {y.size} outputs, need 8 or more of each")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError(f"{name}: a DC sweep that is not finite")
        if np.any(np.diff(x) <= 0) or not x[0] < 0.0 < x[-1]:
            raise ModelError(f"{name}: the sweep's input must rise through zero")
        self.name = name
        self.lo, self.hi = float(x[0]), float(x[-1])
        self._spline = CubicSpline(x, y)
        self._y0 = float(self._spline(0.0))

    def __call__(self, v: np.ndarray) -> np.ndarray:
        v = np.asarray(v, float)
        if v.min() < self.lo or v.max() > self.hi:
            raise ModelError(f"{self.name}: {np.max(np.abs(v)):.3g} V peak is outside its sweep "
                             f"({self.lo:.3g} .. {self.hi:.3g} V)")
        return self._spline(v) - self._y0

    def slope(self) -> float:
        """Small-signal gain: the transfer's slope at zero input."""
        return float(self._spline(0.0, 1))


def harmonics(wave: np.ndarray, n: int = THD_HARMONICS) -> np.ndarray:
    """Complex peak amplitudes of harmonics 1..n of one period sampled evenly."""
    wave = np.asarray(wave, float)
    if wave.size < 4 * n:
        raise ModelError(f"{wave.size} samples a period are too few for {n} harmonics")
    return np.fft.rfft(wave)[1:n + 1] * 2.0 / wave.size


def thd_of(c: np.ndarray) -> float:
    """THD in dBc from harmonic amplitudes 1..n: 10 log10(sum |c_k|^2, k >= 2, over |c_1|^2)."""
    a = np.abs(np.asarray(c))
    ratio = np.sum(a[1:] ** 2) / a[0] ** 2
    if not ratio > 0:
        raise ModelError("the harmonics are exactly zero: THD has no dB value")
    return float(10.0 * np.log10(ratio))


def tone_through(blocks: list[Transfer], amp_in: float, points: int = PERIOD_POINTS) -> np.ndarray:
    """One period at the last block's output for amp_in sin(wt) at the first block's input."""
    v = amp_in * np.sin(2.0 * np.pi * np.arange(points) / points)
    for b in blocks:
        v = b(v)
    return v


def amp_for_fundamental(blocks: list[Transfer], out_peak: float) -> float:
    """Input peak whose fundamental at the last block's output is out_peak, by bisection."""
    gain = abs(np.prod([b.slope() for b in blocks]))
    first = blocks[0]
    lo, hi = 0.0, min(4.0 * out_peak / gain, 0.999 * first.hi, -0.999 * first.lo)

    def fund(a):
        try:
            return abs(harmonics(tone_through(blocks, a))[0])
        except ModelError:
            return math.inf           # a later block driven past its sweep: checked at the end
    if not fund(hi) > out_peak:
        raise ModelError(f"no input within the sweeps reaches {out_peak} V peak at the output")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if fund(mid) < out_peak else (lo, mid)
    amp = 0.5 * (lo + hi)
    reached = abs(harmonics(tone_through(blocks, amp))[0])     # a block past its sweep raises here
    if abs(reached - out_peak) > 1e-6 * out_peak:
        raise ModelError(f"no input within the sweeps reaches {out_peak} V peak at the output")
    return amp


def curve_at_tone(sw: Sweeps, name: str, hold: dict[str, float] | None = None) -> tuple[np.ndarray, np.ndarray]:
    """A block's DC transfer as a tone sees it: for a stage with hold, y_open + w (y_closed - y_open).

    y_closed is the stage's DC transfer with its CMFB closed (the output CM held at vcm at
    every input), y_open the one with the CMFB open, pgate held at its operating point (the
    CM free). The CM that the outputs' even orders make moves at twice the tone, where the
    CMFB holds only the fraction w = |T_cm / (1 + T_cm)| of it (hold[name]). Without hold, or
    for the buffer, the sweep itself.
    """
    if name not in sw:
        raise ModelError(f"no DC sweep of {name}")
    if hold is None or name == "buf":
        return sw[name]
    if f"{name}_open" not in sw or name not in hold:
        raise ModelError(f"{name}: no sweep with its CMFB open, or no CM hold at the tone")
    (xc, yc), (xo, yo), w = sw[name], sw[f"{name}_open"], hold[name]
    if np.shape(xc) != np.shape(xo) or not np.allclose(xc, xo, rtol=0, atol=1e-9):
        raise ModelError(f"{name}: its two DC sweeps are not on the same inputs")
    if not 0.0 <= w <= 2.0:
        raise ModelError(f"{name}: a CM hold of {w:.3g} is not a loop's |T / (1 + T)|")
    yc, yo = np.asarray(yc, float), np.asarray(yo, float)
    return np.asarray(xc, float), yo + w * (yc - yo)


def chain_blocks(sw: Sweeps, code: int, hold: dict[str, float] | None = None) -> list[Transfer]:
    """The blocks in the signal path at a code, each as its measured DC transfer at the tone (curve_at_tone)."""
    return [Transfer(*curve_at_tone(sw, n, hold), name=n) for n in path_blocks(code)]


def thd_model(sw: Sweeps, code: int, out_peak: float, loop_return=None,
              hold: dict[str, float] | None = None) -> tuple[float, float]:
    """THD in dBc at an output peak, and the input peak that gives it: the tone through each block's DC transfer.

    Harmonics 2..5 by FFT of one period. hold: each stage's CM hold at the tone's second
    harmonic (curve_at_tone; its magnitude only, the phase of the CMFB's correction is left
    out); none: the transfers with the CMFB closed. loop_return(n) is 1 + T at n times the
    tone: the offset loop divides each harmonic by it, and the input must be |1 + T(f)|
    larger for the same output.
    """
    blocks = chain_blocks(sw, code, hold)
    amp = amp_for_fundamental(blocks, out_peak)
    c = harmonics(tone_through(blocks, amp))
    if loop_return is not None:
        c[1:] = c[1:] / np.array([loop_return(n) for n in range(2, c.size + 1)])
        amp *= abs(loop_return(1))
    return thd_of(c), amp


def p1db_model(sw: Sweeps, code: int = 0, hold: dict[str, float] | None = None) -> float:
    """Input P1dB: the input peak whose fundamental through each block's DC transfer is 1 dB under A times the small-signal gain."""
    blocks = chain_blocks(sw, code, hold)
    gain = abs(np.prod([b.slope() for b in blocks]))
    first = blocks[0]
    lo, hi = 0.0, 0.999 * min(first.hi, -first.lo)
    target = 10.0 ** (-1.0 / 20.0)

    def ratio(a):
        try:
            return abs(harmonics(tone_through(blocks, a))[0]) / (a * gain)
        except ModelError:
            return 0.0                # a later block driven past its sweep: checked at the end
    if not ratio(hi) < target:
        raise ModelError(f"the chain compresses less than 1 dB within its first block's sweep (+-{hi:.3g} V)")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if ratio(mid) > target else (lo, mid)
    amp = 0.5 * (lo + hi)
    reached = abs(harmonics(tone_through(blocks, amp))[0]) / (amp * gain)   # a block past its sweep raises here
    if abs(reached - target) > 1e-6:
        raise ModelError("no 1 dB compression point within the sweeps")
    return amp


# mismatch

@dataclass
class Sigma:
    """Local-mismatch standard deviations, from the kit's own mismatch models.

    MOS (sg13g2_moshv_mismatch.lib, used by sg13g2_moshv_mod_mismatch.lib): delvto sigma =
    sg13g2_hv_{n,p}mos_delvto_mm / sqrt(W L / um^2); factuo sigma = sg13g2_hv_{n,p}mos_factuo_mm /
    sqrt(W L / um^2); W and L each drawn once per instance with sigma sg13g2_hv_{n,p}mos_dw_mm and
    _dl_mm (3 nm, not scaled by area). rppd and rhigh (resistors_mod_mismatch.lib, r3_cmc): rsh
    times exp(0.01 smm_rsh nsmm / sqrt(L W / um^2)), W + smm_w nsmm / sqrt(L / um), L + smm_l nsmm /
    sqrt(W / um), with smm_rsh 1.5 (rppd) and 5 (rhigh) %um, smm_w = smm_l = 0.01 um^1.5.
    """

    nmos_delvto: float = 0.007
    nmos_factuo: float = 0.005
    pmos_delvto: float = 0.0045
    pmos_factuo: float = 0.004
    mos_dl: float = 3e-9
    mos_dw: float = 3e-9
    rppd_rsh_pct: float = 1.5
    rhigh_rsh_pct: float = 5.0
    res_w_um: float = 0.01
    res_l_um: float = 0.01

    def _area(self, m: Mos) -> float:
        return math.sqrt(m.w * m.l * 1e12)

    def vt(self, m: Mos) -> float:
        return (self.pmos_delvto if m.pmos else self.nmos_delvto) / self._area(m)

    def beta(self, m: Mos) -> float:
        return (self.pmos_factuo if m.pmos else self.nmos_factuo) / self._area(m)

    def current(self, m: Mos) -> float:
        """Relative sigma of the drain current at a fixed bias: Vt, mobility, and the L and W draws."""
        return math.sqrt((self.vt(m) * m.gm / m.ids) ** 2 + self.beta(m) ** 2
                         + (m.dlnid_dl * self.mos_dl) ** 2 + (m.dlnid_dw * self.mos_dw) ** 2)

    def vgs(self, m: Mos) -> float:
        """The same referred to the gate: the offset of a device that carries a fixed current."""
        return self.current(m) * m.ids / m.gm

    def r_on(self, m: Mos) -> float:
        """Relative sigma of a switch's on-conductance: Vt over Vgs - Vt, mobility, L and W."""
        return math.sqrt((self.vt(m) / m.vgt) ** 2 + self.beta(m) ** 2
                         + (m.dlngds_dl * self.mos_dl) ** 2 + (m.dlngds_dw * self.mos_dw) ** 2)

    def res(self, w: float, l: float, rhigh: bool = False) -> float:
        """Relative sigma of a resistor piece's body: sheet, width and length terms in power."""
        wu, lu = w * 1e6, l * 1e6
        rsh = 0.01 * (self.rhigh_rsh_pct if rhigh else self.rppd_rsh_pct) / math.sqrt(wu * lu)
        return math.sqrt(rsh ** 2 + (self.res_w_um / math.sqrt(lu) / wu) ** 2
                         + (self.res_l_um / math.sqrt(wu) / lu) ** 2)


Piece = tuple[float, float, float]     # w, l, body ohms (the part that mismatch scales)


@dataclass
class Geometry:
    """Resistor pieces that the mismatch draws: each string segment's, each load's, each sense chain's."""

    seg_p: list[list[Piece]]
    seg_n: list[list[Piece]]
    load: list[Piece]
    sense: list[Piece]

    def sigma_chain(self, pieces: list[Piece], sig: Sigma) -> float:
        """Ohms sigma of a chain of pieces drawn independently."""
        return math.sqrt(sum((body * sig.res(w, l)) ** 2 for w, l, body in pieces))


def draw_stage(st: Stage, geo: Geometry, sig: Sigma, rng: np.random.Generator) -> Stage:
    """One mismatch draw of a stage: every resistor piece, the pair's gm, the switches' Ron."""

    def chain(pieces):
        return sum(body * sig.res(w, l) * rng.standard_normal() for w, l, body in pieces)

    def pair_gm(m: Mos) -> Mos:
        # at the split tail's fixed current gm goes as sqrt(beta W / L): half the relative draw of
        # mobility, W and L; a threshold shift, the L draw's larger effect on the current, leaves gm
        dbeta = math.sqrt(sig.beta(m) ** 2 + (sig.mos_dl / m.l) ** 2 + (sig.mos_dw / m.w) ** 2)
        k = 1.0 + 0.5 * dbeta * rng.standard_normal()
        return replace(m, gm=m.gm * k, gmb=m.gmb * k)

    def switch(m: Mos) -> Mos:
        return replace(m, gds=m.gds * (1.0 + sig.r_on(m) * rng.standard_normal()))

    return Stage(tuple(pair_gm(m) for m in st.pair), st.tails, st.sources,
                 tuple(r + chain(geo.load) for r in st.r_load), tuple(r + chain(geo.sense) for r in st.r_sense),
                 [r + chain(pcs) for r, pcs in zip(st.seg_p, geo.seg_p)],
                 [r + chain(pcs) for r, pcs in zip(st.seg_n, geo.seg_n)],
                 [switch(m) for m in st.switches], st.g_out)


Geometries = tuple[Geometry, Geometry, Geometry]     # stages 1, 2 and 3


def gain_draws(chip: Chip, geos: Geometries, sig: Sigma, draws: int, seed: int, f: float = 1e6) -> np.ndarray:
    """Gain in dB at every code over seeded mismatch draws: array (draws, codes)."""
    rng = np.random.default_rng(seed)
    out = np.empty((draws, len(CODES)))
    stages = (chip.stage1, chip.stage2, chip.stage3)
    for i in range(draws):
        s1, s2, s3 = (draw_stage(st, geo, sig, rng) for st, geo in zip(stages, geos))
        c = Chip(s1, s2, s3, chip.buffer, chip.loop, chip.temp_c)
        out[i] = [c.gain_db(code, f) for code in CODES]
    return out


def offset_before(chip: Chip, geos: Geometries, sig: Sigma, v_load: tuple[float, float, float],
                  code: int = 30) -> dict[str, float]:
    """Output offset sigma before cancellation by contributor, V (the loop held open, its aux gates equal).

    pair: sqrt(2) sigma_Vgs at the input; tails: sqrt(2) sigma_I R_s/2 gm'/gm at the input; loads:
    V_RL sigma_RL/RL RL'/RL at the stage output; PMOS sources: sqrt(2) sigma_I RL'; aux pair: its
    tails' and its own current draws on out1; buffer: the followers' Vgs and the sinks' current
    over gm. Stage 1 terms times G1 G2 G3 A_buf, stage 2's times G2 G3 A_buf, stage 3's times G3 A_buf,
    the buffer's times A_buf; v_load is each stage's load voltage. The CMFB amplifier's own offset
    moves only the common mode.
    """
    t1, t2, t3 = partition(code)
    s1, s2, s3, bf, lp = chip.stage1, chip.stage2, chip.stage3, chip.buffer, chip.loop
    ab = bf.gain()
    r2 = math.sqrt(2.0)
    out: dict[str, float] = {}

    def stage_terms(st: Stage, tap: int, after: float, name: str, geo: Geometry, v_rl: float):
        g = st.gain(tap)
        p, t, src = st.pair[0], st.tails[0], st.sources[0]
        rl = st.r_out(0, tap)
        out[f"{name} pair"] = g * after * r2 * sig.vgs(p)
        out[f"{name} tails"] = g * after * r2 * sig.current(t) * t.ids * st.r_s(tap) / 2.0 * p.gm_src / p.gm
        out[f"{name} loads"] = after * r2 * v_rl * geo.sigma_chain(geo.load, sig) / st.r_load[0] * rl / st.r_load[0]
        out[f"{name} PMOS sources"] = after * r2 * sig.current(src) * src.ids * rl

    g3 = s3.gain(t3)
    stage_terms(s1, t1, s2.gain(t2) * g3 * ab, "stage 1", geos[0], v_load[0])
    stage_terms(s2, t2, g3 * ab, "stage 2", geos[1], v_load[1])
    stage_terms(s3, t3, ab, "stage 3", geos[2], v_load[2])
    a, t = lp.aux[0], lp.aux_tails[0]
    di_aux = r2 * math.hypot(sig.current(t) * t.ids, sig.vgs(a) * lp.gm_aux())
    out["aux pair"] = di_aux * s1.r_out(0, t1) * chip.after_out1(code)
    fo, si = bf.followers[0], bf.sinks[0]
    out["buffer"] = r2 * math.hypot(sig.vgs(fo), sig.current(si) * si.ids / fo.gm) * ab
    return out


def offset_after(chip: Chip, sig: Sigma) -> dict[str, float]:
    """Output offset sigma after cancellation, V: the loop holds outp - outn at the OTA's input offset.

    OTA pair sqrt(2) sigma_Vgs; mirror sqrt(2) sigma_I I / gm_in. The integrator's resistors carry
    no DC current, and the aux pair's and the stages' offsets are divided by the loop's DC gain.
    """
    lp = chip.loop
    pin, mir = lp.ota_in[0], lp.ota_mirror[0]
    return {"OTA pair": math.sqrt(2) * sig.vgs(pin),
            "OTA mirror": math.sqrt(2) * sig.current(mir) * mir.ids / pin.gm}


def rss(parts: dict[str, float]) -> float:
    return math.sqrt(sum(v * v for v in parts.values()))


def chip_from_dict(d: dict) -> Chip:
    """A Chip from its asdict() form (the model bench's params.json)."""

    def mos(x):
        return Mos(**x)

    def pair(x):
        return tuple(mos(m) for m in x)

    def stage(x):
        return Stage(pair(x["pair"]), pair(x["tails"]), pair(x["sources"]), tuple(x["r_load"]),
                     tuple(x["r_sense"]), list(x["seg_p"]), list(x["seg_n"]),
                     [mos(m) for m in x["switches"]], tuple(x["g_out"]))

    lp = dict(d["loop"])
    for k in ("aux", "aux_tails", "ota_in", "ota_mirror"):
        lp[k] = pair(lp[k])
    lp["r_int"] = list(lp["r_int"])
    return Chip(stage(d["stage1"]), stage(d["stage2"]), stage(d["stage3"]),
                Buffer(pair(d["buffer"]["followers"]), pair(d["buffer"]["sinks"])), OffsetLoop(**lp), d["temp_c"])


def geometry_from_dict(d: dict) -> Geometry:
    def pcs(x):
        return [tuple(p) for p in x]
    return Geometry([pcs(s) for s in d["seg_p"]], [pcs(s) for s in d["seg_n"]], pcs(d["load"]), pcs(d["sense"]))


def geometries_from_list(d: list) -> Geometries:
    """The three stages' geometries from their asdict() forms, stage 1 first."""
    if not isinstance(d, list) or len(d) != 3:
        raise ModelError("the geometry needs one entry for each of the three stages")
    return tuple(geometry_from_dict(x) for x in d)
