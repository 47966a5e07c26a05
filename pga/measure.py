"""Measurements of the pga benches: ngspice raw files in, figures out; anything unreadable raises."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# half power: 10*log10(2) = 3.0103 dB
HALF_POWER_DB = 10.0 * np.log10(2.0)

# a phase step larger than this between adjacent points cannot be unwrapped safely
MAX_PHASE_STEP_DEG = 150.0
NOTCH_BELOW = 0.01  # |T| under which a 180-degree flip of a loop's phase is a zero on the jw axis


class MeasureError(Exception):
    """A figure that cannot be read or measured."""


class LoopSignError(MeasureError):
    """A loop that is not negative feedback at its lowest frequency: no margin exists."""


# ngspice raw files

_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
                "dimensions", "command", "option", "variables", "binary", "values")
_REPEATABLE = ("command", "option")


@dataclass
class Plot:
    """One plot of a raw file; vars maps lower-case names to arrays (the scale is real)."""

    title: str
    name: str
    flags: str
    scale: str
    vars: dict = field(default_factory=dict)

    def vec(self, name: str) -> np.ndarray:
        """The vector called name (case-insensitive); MeasureError if the plot lacks it."""
        key = name.lower()
        if key not in self.vars:
            raise MeasureError(f"plot '{self.name}' has no vector '{name}' "
                               f"(it has: {', '.join(self.vars)})")
        return self.vars[key]


def _line(data: bytes, pos: int, path) -> tuple[str, int]:
    end = data.find(b"\n", pos)
    end = len(data) if end < 0 else end
    raw = data[pos:end]
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: garbled raw file: non-text bytes where a header "
                           f"or ascii value line is expected (byte {pos})") from None
    return text.rstrip("\r"), end + 1


def _number(tok: str, is_complex: bool, where: str) -> complex | float:
    try:
        if is_complex:
            parts = tok.split(",")
            if len(parts) != 2:
                raise ValueError
            return complex(float(parts[0]), float(parts[1]))
        if "," in tok:
            raise ValueError
        return float(tok)
    except ValueError:
        raise MeasureError(f"{where}: '{tok}' is not a "
                           f"{'complex (re,im)' if is_complex else 'real'} number") from None


def _read_one_plot(data: bytes, pos: int, path) -> tuple[Plot, int]:
    hdr: dict[str, str] = {}
    names: list[str] = []
    line, pos = _line(data, pos, path)
    if not line.lower().startswith("title:"):
        raise MeasureError(f"{path}: garbled raw file: a plot must start with 'Title:', "
                           f"found '{line[:40]}' (extra data or wrong No. Points?)")
    while True:
        key, sep, value = line.partition(":")
        k = key.strip().lower()
        if not sep or k not in _HEADER_KEYS:
            raise MeasureError(f"{path}: unknown or garbled header line '{line[:60]}'")
        if k in hdr and k not in _REPEATABLE:
            raise MeasureError(f"{path}: header line '{key}:' repeated")
        hdr[k] = value.strip()
        if k == "variables":
            while True:
                if pos >= len(data):
                    raise MeasureError(f"{path}: raw file ends inside the variable list")
                line, pos = _line(data, pos, path)
                if line.strip().lower() in ("binary:", "values:"):
                    break
                tok = line.split()
                if len(tok) < 3 or tok[0] != str(len(names)):
                    raise MeasureError(f"{path}: garbled variable line '{line[:60]}'")
                names.append(tok[1].lower())
            continue
        if k in ("binary", "values"):
            break
        if pos >= len(data):
            raise MeasureError(f"{path}: raw file ends inside the header "
                               f"(no 'Binary:' or 'Values:' line)")
        line, pos = _line(data, pos, path)

    for need in ("plotname", "flags", "no. variables", "no. points", "variables"):
        if need not in hdr:
            raise MeasureError(f"{path}: header lacks '{need}:'")
    flags = hdr["flags"].lower().split()
    kinds = [w for w in flags if w in ("real", "complex")]
    if len(kinds) != 1 or any(w not in ("real", "complex", "padded") for w in flags):
        raise MeasureError(f"{path}: unsupported or garbled Flags: '{hdr['flags']}'")
    is_complex = kinds[0] == "complex"
    try:
        nvars = int(hdr["no. variables"])
        npts = int(hdr["no. points"])
    except ValueError:
        raise MeasureError(f"{path}: garbled No. Variables / No. Points") from None
    if nvars < 1 or nvars != len(names):
        raise MeasureError(f"{path}: No. Variables says {nvars}, the list has {len(names)}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a variable name appears twice in plot "
                           f"'{hdr['plotname']}'")
    if npts < 1:
        raise MeasureError(f"{path}: plot '{hdr['plotname']}' has zero points")

    if "binary" in hdr:
        width = 2 if is_complex else 1
        count = npts * nvars * width
        if pos + 8 * count > len(data):
            raise MeasureError(f"{path}: binary data truncated: plot '{hdr['plotname']}' "
                               f"needs {8 * count} bytes, {len(data) - pos} remain")
        arr = np.frombuffer(data, dtype="<f8", count=count, offset=pos).reshape(
            npts, nvars, width)
        pos += 8 * count
        cols = arr[..., 0] + 1j * arr[..., 1] if is_complex else arr[..., 0].copy()
    else:
        cols = np.empty((npts, nvars), dtype=complex if is_complex else float)
        for p in range(npts):
            for n in range(nvars):
                while True:
                    if pos >= len(data):
                        raise MeasureError(f"{path}: ascii data truncated at point {p} "
                                           f"of {npts} (variable {n})")
                    line, pos = _line(data, pos, path)
                    if line.strip():
                        break
                tok = line.split()
                where = f"{path}: point {p}, variable '{names[n]}'"
                if n == 0:
                    if len(tok) != 2 or tok[0] != str(p):
                        raise MeasureError(f"{where}: expected '{p} value', found "
                                           f"'{line.strip()[:40]}' (truncated or garbled)")
                    tok = tok[1:]
                if len(tok) != 1:
                    raise MeasureError(f"{where}: garbled value line '{line.strip()[:40]}'")
                cols[p, n] = _number(tok[0], is_complex, where)

    bad = ~np.isfinite(cols)
    if bad.any():
        p, n = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: non-finite value at point {p} of '{names[n]}'")
    vecs = {nm: cols[:, i] for i, nm in enumerate(names)}
    if is_complex and not np.any(vecs[names[0]].imag):
        vecs[names[0]] = vecs[names[0]].real.copy()
    plot = Plot(title=hdr.get("title", ""), name=hdr["plotname"], flags=hdr["flags"],
                scale=names[0], vars=vecs)
    return plot, pos


def read_raw(path) -> list[Plot]:
    """All plots of an ngspice raw file (binary or ascii, real or complex, appended)."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read raw file ({exc.strerror})") from None
    plots: list[Plot] = []
    pos = 0
    while True:
        while pos < len(data) and data[pos:pos + 1] in (b" ", b"\t", b"\r", b"\n"):
            pos += 1
        if pos >= len(data):
            break
        plot, pos = _read_one_plot(data, pos, path)
        plots.append(plot)
    if not plots:
        raise MeasureError(f"{path}: empty raw file")
    return plots


def read_plot(path, name: str | None = None) -> Plot:
    """The one plot of a raw file, or the one whose Plotname contains name."""
    plots = read_raw(path)
    if name is not None:
        plots = [p for p in plots if name.lower() in p.name.lower()]
    if len(plots) != 1:
        what = f"named like '{name}'" if name is not None else "in all"
        raise MeasureError(f"{path}: expected one plot {what}, found {len(plots)}")
    return plots[0]


# checks on inputs

def _vector(x, what: str, real: bool = False, min_len: int = 1) -> np.ndarray:
    a = np.asarray(x)
    if a.ndim != 1 or a.size < min_len:
        raise MeasureError(f"{what}: expected a 1-D array of at least {min_len} points, "
                           f"got shape {a.shape}")
    if not (np.issubdtype(a.dtype, np.number) and a.dtype != bool):
        raise MeasureError(f"{what}: not numeric ({a.dtype})")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{what}: contains NaN or inf")
    if real and np.iscomplexobj(a):
        if np.any(a.imag):
            raise MeasureError(f"{what}: expected real values")
        a = a.real
    return a


def _scalar(x, what: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: expected a real number, got {x!r}") from None
    if not np.isfinite(v):
        raise MeasureError(f"{what}: not finite")
    return v


def _freq(f, min_len: int = 2) -> np.ndarray:
    f = _vector(f, "frequency", real=True, min_len=min_len).astype(float)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency: must be positive and strictly increasing")
    return f


def _pair(f, y, what: str, min_len: int = 2) -> tuple[np.ndarray, np.ndarray]:
    f = _freq(f, min_len)
    y = _vector(y, what)
    if y.size != f.size:
        raise MeasureError(f"{what}: {y.size} points against {f.size} frequencies")
    return f, y


def _in_range(f: np.ndarray, f0: float, what: str) -> float:
    f0 = _scalar(f0, what)
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{what} = {f0:g} Hz lies outside the sweep "
                           f"{f[0]:g}..{f[-1]:g} Hz")
    return f0


def _phase_deg(h: np.ndarray, notch_below: float | None = None) -> np.ndarray:
    """Unwrapped phase in degrees; a jump over MAX_PHASE_STEP_DEG between two points raises.

    With notch_below, a jump between two points whose magnitudes both lie under it, and
    where the magnitude has its lowest point of the neighbourhood, is taken as the response
    passing a zero on the jw axis (the phase flips by 180 degrees there at any sweep density)
    and is kept as np.unwrap leaves it.
    """
    ph = np.degrees(np.unwrap(np.angle(h)))
    step = np.abs(np.diff(ph))
    bad = np.flatnonzero(step > MAX_PHASE_STEP_DEG)
    if notch_below is not None and bad.size:
        mag = np.abs(h)
        lo, hi = np.maximum(bad - 2, 0), np.minimum(bad + 3, mag.size)
        notch = np.array([mag[i] < notch_below and mag[i + 1] < notch_below
                          and min(mag[i], mag[i + 1]) <= mag[a:b].min()
                          for i, a, b in zip(bad, lo, hi)])
        bad = bad[~notch]
    if bad.size:
        raise MeasureError(f"phase moves {step[bad].max():.0f} deg between adjacent points: "
                           f"the sweep is too coarse to unwrap it")
    return ph


def _cross(x: np.ndarray, y: np.ndarray, k: int, level: float) -> float:
    """x where y reaches level on the segment k-1..k (linear in x and y)."""
    y0, y1 = y[k - 1], y[k]
    if y1 == y0:
        return float(x[k])
    return float(x[k - 1] + (level - y0) * (x[k] - x[k - 1]) / (y1 - y0))


# frequency domain

def gain_db(h):
    """20*log10(|h|), element by element."""
    a = np.asarray(h)
    if not (np.issubdtype(a.dtype, np.number) and np.all(np.isfinite(a))):
        raise MeasureError("gain_db: input is not finite numbers")
    mag = np.abs(a)
    if np.any(mag == 0):
        raise MeasureError("gain_db: zero magnitude has no dB value")
    return 20.0 * np.log10(mag)


def value_at(f, y, f0):
    """y at f0, linear in log f (complex y: dB magnitude and unwrapped phase interpolated)."""
    f, y = _pair(f, y, "value_at: y", min_len=1)
    f0 = _in_range(f, f0, "value_at: f0")
    lf, l0 = np.log10(f), np.log10(f0)
    if np.iscomplexobj(y):
        mag = np.interp(l0, lf, gain_db(y))
        ph = np.interp(l0, lf, np.unwrap(np.angle(y)))
        return complex(10.0 ** (mag / 20.0) * np.exp(1j * ph))
    return float(np.interp(l0, lf, y))


def ratio_error(value, reference):
    """value / reference - 1: how far value lies from reference, as a fraction of it."""
    v = _scalar(value, "ratio_error: value")
    r = _scalar(reference, "ratio_error: reference")
    if r == 0:
        raise MeasureError("ratio_error: a zero reference")
    return v / r - 1.0


def diff(vp, vn):
    """The differential quantity vp - vn (a swapped pair reads 180 degrees away)."""
    return np.asarray(vp) - np.asarray(vn)


def buffer_gain(vars_):
    """H = v(outp,outn) / v(sp,sn): the buffer from its drive sources, through their 10 kohm."""
    for name in ("v(sp)", "v(sn)", "v(outp)", "v(outn)"):
        if name not in vars_:
            raise MeasureError(f"buffer_gain: no vector {name}")
    return diff(vars_["v(outp)"], vars_["v(outn)"]) / diff(vars_["v(sp)"], vars_["v(sn)"])


def bandwidth_3db(f, h, fref):
    """Lowest frequency above fref where |h| is 3.0103 dB below |h(fref)| (log f interpolated)."""
    f, h = _pair(f, h, "bandwidth_3db: h")
    fref = _in_range(f, fref, "bandwidth_3db: fref")
    db = gain_db(h)
    ref = np.interp(np.log10(fref), np.log10(f), db)
    up = f > fref
    lf = np.concatenate(([np.log10(fref)], np.log10(f[up])))
    d = np.concatenate(([ref], db[up]))
    k = np.flatnonzero(d <= ref - HALF_POWER_DB)
    if k.size == 0:
        raise MeasureError(f"bandwidth_3db: |h| never falls 3 dB below its value at "
                           f"{fref:g} Hz up to {f[-1]:g} Hz")
    return 10.0 ** _cross(lf, d, k[0], ref - HALF_POWER_DB)


def peaking(f, h, fref):
    """(peak, f_peak): the largest |h| at or above fref in dB over |h(fref)| (0 when none is higher)."""
    f, h = _pair(f, h, "peaking: h")
    fref = _in_range(f, fref, "peaking: fref")
    db = gain_db(h)
    ref = np.interp(np.log10(fref), np.log10(f), db)
    up = f > fref
    if not np.any(up) or db[up].max() <= ref:
        return 0.0, float(fref)
    k = int(np.argmax(np.where(up, db, -np.inf)))
    return float(db[k] - ref), float(f[k])


def highpass_corner(f, h, fref):
    """(fc, phase(fc) - phase(fref) in deg), fc the highest f < fref 3.0103 dB under |h(fref)|."""
    f, h = _pair(f, h, "highpass_corner: h")
    fref = _in_range(f, fref, "highpass_corner: fref")
    db = gain_db(h)
    ph = _phase_deg(h.astype(complex))
    lf_all = np.log10(f)
    ref = np.interp(np.log10(fref), lf_all, db)
    down = f < fref
    lf = np.concatenate(([np.log10(fref)], lf_all[down][::-1]))
    d = np.concatenate(([ref], db[down][::-1]))
    k = np.flatnonzero(d <= ref - HALF_POWER_DB)
    if k.size == 0:
        raise MeasureError(f"highpass_corner: |h| never falls 3 dB below its value at "
                           f"{fref:g} Hz down to {f[0]:g} Hz")
    lfc = _cross(lf, d, k[0], ref - HALF_POWER_DB)
    rel = np.interp(lfc, lf_all, ph) - np.interp(np.log10(fref), lf_all, ph)
    return 10.0 ** lfc, float(rel)


def check_hp_phase(phase_rel_deg, centre=45.0, tol=15.0):
    """phase_rel_deg itself if within centre +- tol (a first-order high-pass leads +45 deg)."""
    v = _scalar(phase_rel_deg, "check_hp_phase: phase")
    if abs(v - centre) > tol:
        raise MeasureError(f"high-pass phase at the corner is {v:+.1f} deg, not "
                           f"{centre:+.0f} +- {tol:.0f} deg: a wrong-signed loop or a "
                           f"swapped pair, not a first-order high-pass")
    return v


def highpass_first_order(f, h, fref):
    """(fc, phase) of highpass_corner, once the phase at fc shows a first-order high-pass."""
    fc, phase = highpass_corner(f, h, fref)
    check_hp_phase(phase)
    return fc, phase


# gain steps

def steps_db(gains_db) -> np.ndarray:
    """Adjacent differences g[k+1] - g[k] of the gains in code order."""
    g = _vector(gains_db, "steps_db: gains", real=True, min_len=2)
    return np.diff(g.astype(float))


def step_extremes(gains_db):
    """(smallest, largest) adjacent step of the gains in code order."""
    s = steps_db(gains_db)
    return float(s.min()), float(s.max())


def step_error_db(gains_db, step=1.0):
    """Largest |g[k+1] - g[k] - step| of the gains in code order."""
    return float(np.max(np.abs(steps_db(gains_db) - step)))


# loops

def middlebrook(tv, ti):
    """Loop gain from double injection: T = (tv*ti - 1)/(tv + ti + 2)."""
    # tv = -vy/vx, ti = -iy/ix: x the load side, y the driver side, both currents in the
    # loop's direction. T is positive real at low frequency for negative feedback.
    tv, ti = np.asarray(tv), np.asarray(ti)
    den = tv + ti + 2.0
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("middlebrook: tv or ti is not finite")
    if np.any(den == 0):
        raise MeasureError("middlebrook: tv + ti + 2 = 0, the loop gain is undefined")
    return (tv * ti - 1.0) / den


def norton_loop_gain(va_v, vb_v, iz, va_i, vb_i, ii, r):
    """Loop gain across series r (a driver, b load): floating-current run v, shunt-current run i."""
    args = [np.asarray(x, dtype=complex) for x in (va_v, vb_v, iz, va_i, vb_i, ii, r)]
    if not all(np.all(np.isfinite(x)) for x in args):
        raise MeasureError("norton_loop_gain: an input is not finite")
    va_v, vb_v, iz, va_i, vb_i, ii, r = args
    if np.any(r == 0) or np.any(vb_v == 0):
        raise MeasureError("norton_loop_gain: r or v(b) of the voltage run is zero")
    # run v: floating iz from a to b across r == series source r*iz (+ at b) between
    # the driver-side virtual node m and b: vx = v(b), vy = v(m) = v(b) - r*iz
    tv = -(vb_v - r * iz) / vb_v
    # run i: ii into b; iy = current arriving at b from the driver through r, ix =
    # current leaving b into the load (both taken in the loop's direction)
    iy = (va_i - vb_i) / r
    ix = ii + iy
    if np.any(ix == 0):
        raise MeasureError("norton_loop_gain: no current enters the load side")
    return middlebrook(tv, -iy / ix)


def _loop(f, T):
    f, T = _pair(f, T, "loop gain T")
    T = T.astype(complex)
    if not T[0].real > 0:
        raise LoopSignError(f"the loop is positive at low frequency: no phase margin "
                            f"(T({f[0]:g} Hz) = {T[0]:.3g})")
    if not abs(T[0]) > 1:
        raise LoopSignError(f"|T| = {abs(T[0]):.3g} <= 1 at {f[0]:g} Hz: no loop gain to "
                            f"measure a margin on")
    # A zero on the jw axis far below unity gain (a feed-through cancelling the loop's own
    # path) flips the phase by 180 degrees; the margins read the phase modulo 360 there.
    return f, gain_db(T), _phase_deg(T, notch_below=NOTCH_BELOW)


def _unity(f: np.ndarray, mag: np.ndarray) -> float:
    if not mag[0] > 0:
        raise MeasureError(f"|T| <= 1 at the lowest frequency {f[0]:g} Hz")
    k = np.flatnonzero(mag <= 0)
    if k.size == 0:
        raise MeasureError(f"|T| never falls to 1 up to {f[-1]:g} Hz")
    return _cross(np.log10(f), mag, k[0], 0.0)


def unity_gain_freq(f, T):
    """First frequency where |T| falls through 1 (log f, dB interpolated)."""
    f, T = _pair(f, T, "loop gain T")
    return 10.0 ** _unity(f, gain_db(T))


def phase_margin(f, T):
    """180 + phase(T) at the unity-gain frequency, phase unwrapped from the lowest f."""
    f, mag, ph = _loop(f, T)
    lfu = _unity(f, mag)
    return float(180.0 + np.interp(lfu, np.log10(f), ph))


def gain_margin(f, T, fmax=None):
    """Smallest -20*log10|T| where phase crosses -180 - 360*k above unity gain; else at fmax."""
    f, mag, ph = _loop(f, T)
    lf = np.log10(f)
    lfu = _unity(f, mag)
    lmax = lf[-1] if fmax is None else np.log10(_in_range(f, fmax, "gain_margin: fmax"))
    if lmax <= lfu:
        raise MeasureError("gain_margin: fmax lies below the unity-gain frequency")
    m = (ph + 180.0) / 360.0          # integer where the phase is an odd multiple of 180
    fl = np.floor(m)
    margins = []
    for i in np.flatnonzero(fl[:-1] != fl[1:]):
        j = max(fl[i], fl[i + 1])
        t = (j - m[i]) / (m[i + 1] - m[i])
        lx = lf[i] + t * (lf[i + 1] - lf[i])
        if lfu < lx <= lmax:
            margins.append(-(mag[i] + t * (mag[i + 1] - mag[i])))
    if margins:
        return float(min(margins))
    return float(-np.interp(lmax, lf, mag))


# time domain

def _record(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = _vector(t, "time", real=True, min_len=2).astype(float)
    v = _vector(v, "waveform", real=True).astype(float)
    if v.size != t.size:
        raise MeasureError(f"waveform: {v.size} points against {t.size} times")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time: not increasing")
    return t, v


def _harmonics(t, v, f0, ncycles, orders, tend):
    t, v = _record(t, v)
    f0 = _scalar(f0, "tone: f0")
    if f0 <= 0:
        raise MeasureError("tone: f0 must be positive")
    if int(ncycles) != ncycles or ncycles < 1:
        raise MeasureError(f"tone: ncycles must be a whole number >= 1, got {ncycles}")
    ncycles = int(ncycles)
    period = 1.0 / f0
    slack = 1e-6 * period
    tend = t[-1] if tend is None else _scalar(tend, "tone: tend")
    if tend > t[-1] + slack:
        raise MeasureError(f"tone: tend {tend:g} s lies beyond the record end {t[-1]:g} s")
    tend = min(tend, t[-1])
    tstart = tend - ncycles * period
    if tstart < t[0] - slack:
        raise MeasureError(f"tone: record {t[0]:g}..{tend:g} s is shorter than "
                           f"{ncycles} periods of {f0:g} Hz")
    tstart = max(tstart, t[0])
    native = np.count_nonzero((t >= tstart) & (t <= tend))
    npp = max(64, 4 * max(orders), 2 * int(np.ceil(native / ncycles)))
    n = ncycles * npp
    tu = tstart + np.arange(n) * ((tend - tstart) / n)
    vu = np.interp(tu, t, v)
    return [complex(2.0 / n * np.sum(vu * np.exp(-2j * np.pi * k * f0 * tu)))
            for k in orders]


def tone(t, v, f0, ncycles, tend=None) -> complex:
    """Complex peak amplitude of the f0 component over the last ncycles periods ending at tend."""
    # The record is resampled linearly, so an amplitude reads low by about (w*h)^2/12 for a
    # time step h; a ratio of two tones on one record cancels most of it.
    return _harmonics(t, v, f0, ncycles, (1,), tend)[0]


def thd_dbc(t, v, f0, ncycles, nharm=5, tend=None):
    """10*log10(sum |c_k|^2, k = 2..nharm, over |c_1|^2), c_k from the window of tone()."""
    if int(nharm) != nharm or nharm < 2:
        raise MeasureError(f"thd_dbc: nharm must be a whole number >= 2, got {nharm}")
    c = np.abs(np.array(_harmonics(t, v, f0, ncycles, range(1, int(nharm) + 1), tend)))
    if c[0] == 0:
        raise MeasureError("thd_dbc: no fundamental in the window")
    ratio = np.sum(c[1:] ** 2) / c[0] ** 2
    if ratio == 0:
        raise MeasureError("thd_dbc: harmonics exactly zero, THD has no dB value")
    return float(10.0 * np.log10(ratio))


def p1db(amp_in, amp_out):
    """Input amplitude where gain first falls 1 dB below the gain at the smallest input."""
    a = _vector(amp_in, "p1db: amp_in", real=True, min_len=3).astype(float)
    b = _vector(amp_out, "p1db: amp_out", real=True).astype(float)
    if a.size != b.size:
        raise MeasureError(f"p1db: {a.size} inputs against {b.size} outputs")
    if np.any(a <= 0) or np.any(b <= 0):
        raise MeasureError("p1db: amplitudes must be positive")
    order = np.argsort(a, kind="stable")
    a, b = a[order], b[order]
    if np.any(np.diff(a) == 0):
        raise MeasureError("p1db: repeated input amplitude")
    comp = 20.0 * np.log10(b / a)
    comp = comp - comp[0]
    k = np.flatnonzero(comp <= -1.0)
    if k.size == 0:
        raise MeasureError(f"p1db: gain never falls 1 dB (down {-comp.min():.2f} dB at "
                           f"{a[-1]:g})")
    return 10.0 ** (_cross(20.0 * np.log10(a), comp, k[0], -1.0) / 20.0)


def settle_time(t, v, t0, tol, final=None):
    """Earliest time >= t0 after which |v - final| <= tol to the record end, minus t0."""
    t, v = _record(t, v)
    t0 = _scalar(t0, "settle_time: t0")
    tol = _scalar(tol, "settle_time: tol")
    if tol <= 0:
        raise MeasureError("settle_time: tol must be positive")
    if t[-1] <= t0:
        raise MeasureError(f"settle_time: record ends at {t[-1]:g} s, before t0 = {t0:g} s")
    last = t >= t[-1] - 0.05 * (t[-1] - t[0])
    final = float(np.mean(v[last])) if final is None else _scalar(final, "settle_time: final")
    if np.any(np.abs(v[last] - final) > tol):
        raise MeasureError(f"settle_time: not settled over the last 5 % of the record "
                           f"(peak error {np.max(np.abs(v[last] - final)):.3g}, tol {tol:g})")
    after = t > t0
    ts = np.concatenate(([t0], t[after]))
    e = np.concatenate(([np.interp(t0, t, v)], v[after])) - final
    out = np.flatnonzero(np.abs(e) > tol)
    if out.size == 0:
        return 0.0
    k = out[-1] + 1
    return _cross(ts, e, k, tol * np.sign(e[k - 1])) - t0


def worst(values, key=abs):
    """The element of values with the largest key(element) (first one on a tie)."""
    vals = list(np.asarray(values).ravel()) if isinstance(values, np.ndarray) else list(values)
    if not vals:
        raise MeasureError("worst: no values")
    keys = [key(v) for v in vals]
    if not all(np.isfinite(float(k)) for k in keys):
        raise MeasureError("worst: a value (or its key) is NaN or inf")
    return vals[int(np.argmax(keys))]
