#!/usr/bin/env python3
"""Figures from ngspice wrdata files, printed as NAME = VALUE."""
import argparse
import math
import os
import re
import sys

import numpy as np

FIELD = r"-?\d\.\d{%d}e[-+]\d{2,3}"  # wrdata writes every number as "% .Ne" (N = numdgt, 8 by default)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class MeasureError(Exception):
    """A file or a waveform that gives no valid figure."""


def spice_number(text):
    """A number with an optional SPICE scale suffix: 2.5u -> 2.5e-6, 1meg -> 1e6."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not m:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def find_file(path):
    """PATH as given; if relative and absent, the same path under $SIGNOFF_DIR."""
    if os.path.isfile(path):
        return path
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not os.path.isabs(path) and run_dir:
        there = os.path.join(run_dir, path)
        if os.path.isfile(there):
            return there
        raise MeasureError(f"{path}: no such file (nor {there})")
    raise MeasureError(f"{path}: no such file")


def bad_row(line, columns, field):
    """What is wrong with a data row that does not match the file's format."""
    fields = line.split()
    if len(fields) != columns:
        return f"{len(fields)} fields where the header has {columns} names"
    bad = next(f for f in fields if not re.fullmatch(field, f))
    if bad.lower().lstrip("+-") in ("nan", "inf", "infinity"):
        return f"not finite: {bad!r}"
    if re.fullmatch(r"-?\d\.\d*(e[-+]?\d*)?", bad):
        return f"a number cut short or of another precision: {bad!r}"
    return f"not a number: {bad!r}"


class Table:
    """One wrdata file: the scale (first column) and the named vectors."""

    def __init__(self, path):
        self.path = path = find_file(path)
        try:
            with open(path, encoding="ascii") as f:
                text = f.read()
        except (OSError, UnicodeDecodeError) as e:
            raise MeasureError(f"{path}: cannot read as text: {e}")
        if not text.strip():
            raise MeasureError(f"{path}: empty file")
        if not text.endswith("\n"):
            raise MeasureError(f"{path}: truncated (the last line has no end)")
        lines = text.split("\n")[:-1]
        names = lines[0].split()
        if not names or re.fullmatch(r"[-+]?[\d.].*", names[0]):
            raise MeasureError(f"{path}: no header of vector names (write with set wr_vecnames)")
        if len(lines) < 2:
            raise MeasureError(f"{path}: no data rows")
        # One precision for the whole file, so that a number cut short shows.
        first = re.match(r"\s*-?\d\.(\d+)e", lines[1])
        field = FIELD % len(first.group(1)) if first else FIELD % 8
        row_format = re.compile(rf"\s*{field}(?:\s+{field}){{{len(names) - 1}}}\s*")
        for number, line in enumerate(lines[1:], start=2):
            if not row_format.fullmatch(line):
                raise MeasureError(f"{path}:{number}: {bad_row(line, len(names), field)}")
        data = np.array(" ".join(lines[1:]).split(), dtype=float).reshape(len(lines) - 1, len(names))
        if not np.all(np.isfinite(data)):
            raise MeasureError(f"{path}: a value overflows a float")
        self.scale_name, self.scale = names[0].lower(), data[:, 0]
        # A complex vector is the only thing that heads two adjacent columns alike.
        self.vectors = {}
        j = 1
        while j < len(names):
            key = names[j].lower()
            pair = j + 1 < len(names) and names[j + 1].lower() == key
            if key in self.vectors or key == self.scale_name:
                raise MeasureError(f"{path}: column {names[j]!r} appears more than once "
                                   "(write with set wr_singlescale)")
            self.vectors[key] = data[:, j] + 1j * data[:, j + 1] if pair else data[:, j]
            j += 2 if pair else 1

    def vector(self, name, complex_wanted=False):
        v = self.vectors.get(name.lower())
        if v is None:
            raise MeasureError(f"no column {name!r} (has: {', '.join(self.vectors)})")
        if np.iscomplexobj(v) != complex_wanted:
            kind = "complex (real and imaginary)" if complex_wanted else "real"
            raise MeasureError(f"column {name!r} is not {kind}")
        return v

    def need_scale(self, name):
        if self.scale_name != name:
            raise MeasureError(f"scale is {self.scale_name!r}, not {name!r}")
        return self.scale


def segment(t, y, a, b):
    """The samples of y on [a, b], with its linearly interpolated values at a and b."""
    if np.any(np.diff(t) < 0):
        raise MeasureError("the scale is not increasing: windows need one sweep")
    if not t[0] <= a < b <= t[-1]:
        raise MeasureError(f"window {a:g}..{b:g} is empty or outside the data {t[0]:g}..{t[-1]:g}")
    inside = (t > a) & (t < b)
    return (np.concatenate(([a], t[inside], [b])),
            np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)])))


def mean(t, y, a, b):
    """Time average of the piecewise-linear waveform over [a, b]."""
    tt, yy = segment(t, y, a, b)
    return np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (b - a)


def undershoot(t, v, windows, ref=None):
    """Undershoot, mV. Each window (T_PRE, T_START, T_END): reference = time average of v over
    [T_PRE, T_START], where it settled before the step; undershoot = reference - min of v over
    [T_START, T_END]. The largest over all windows. With --ref T_A T_B, every window's
    reference is instead the time average over [T_A, T_B] (the settled level before a train
    of steps that follow each other too closely to settle in between)."""
    worst = -math.inf
    for pre, start, end in windows:
        if not pre < start:
            raise MeasureError(f"window {pre:g} {start:g} {end:g}: T_PRE must precede T_START")
        level = mean(t, v, *ref) if ref else mean(t, v, pre, start)
        worst = max(worst, level - segment(t, v, start, end)[1].min())
    return worst * 1e3


def benefit(t, v, v_without, windows, ref=None):
    """Benefit, percent: the undershoot of v_without less that of v, over the undershoot of
    v_without, both read as the undershoot command reads them (same windows and reference).
    Negative when v dips deeper. An error when v_without does not dip."""
    base = undershoot(t, v_without, windows, ref)
    if base <= 0:
        raise MeasureError(f"no dip without: the undershoot of the reference vector is {base:g} mV")
    return 100 * (base - undershoot(t, v, windows, ref)) / base


def wake(t, en, out, tol, t_a, t_b):
    """Wake time, us: t_settle - t_en. t_en = first rising crossing of EN through the middle of
    its swing (min..max). final = time average of out over [T_A, T_B]. t_settle = the last time
    before T_A at which |out - final| > tol*|final| (linearly interpolated band crossing)."""
    mid = (en.min() + en.max()) / 2
    rise = np.nonzero((en[:-1] < mid) & (en[1:] >= mid))[0]
    if not rise.size:
        raise MeasureError("EN never rises through the middle of its swing")
    i = rise[0]
    t_en = t[i] + (mid - en[i]) / (en[i + 1] - en[i]) * (t[i + 1] - t[i])
    if t_en >= t_a:
        raise MeasureError(f"EN rises at {t_en:g}, not before T_A = {t_a:g}")
    final = mean(t, out, t_a, t_b)
    band = tol * abs(final)
    if band == 0:
        raise MeasureError("the final value is zero: no band to settle into")
    tt, dev = segment(t, out - final, t[0], t_a)
    if abs(dev[-1]) > band:
        raise MeasureError(f"output is {dev[-1]:+g} from its final {final:g} at T_A = {t_a:g}: "
                           f"not settled within {tol:g}")
    outside = np.nonzero(np.abs(dev) > band)[0]
    if not outside.size:
        raise MeasureError("output is within the band from the start: nothing to time")
    j = outside[-1]
    edge = math.copysign(band, dev[j])
    t_settle = tt[j] + (edge - dev[j]) / (dev[j + 1] - dev[j]) * (tt[j + 1] - tt[j])
    if t_settle <= t_en:
        raise MeasureError(f"output settles at {t_settle:g}, before EN rises at {t_en:g}")
    return (t_settle - t_en) * 1e6


def reg_error(t, v, target, windows):
    """Regulation error, mV: the largest |v - target| over all samples in all windows (their
    ends interpolated); over every row when no window is given."""
    if not windows:
        return np.max(np.abs(v - target)) * 1e3
    return max(np.max(np.abs(segment(t, v, a, b)[1] - target)) for a, b in windows) * 1e3


def loop_response(f, lg):
    """log |LG| and its phase in degrees unwrapped from the lowest frequency, where LG must
    exceed 1 and be positive real (|phase| < 90)."""
    if not (f[0] > 0 and np.all(np.diff(f) > 0)):
        raise MeasureError("frequency is not positive and increasing")
    mag = np.abs(lg)
    if mag[0] <= 1:
        raise MeasureError(f"|LG| = {mag[0]:g} at the lowest frequency {f[0]:g}: not above 1")
    if np.any(mag == 0):
        raise MeasureError("|LG| is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(lg)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"LG phase is {phase[0]:g} deg at the lowest frequency: "
                           "not positive real (check the sign of the return ratio)")
    return np.log(mag), phase


def phase_margin(f, lg):
    """Phase margin, deg: 180 minus the magnitude of the principal phase of the loop gain
    (return ratio) LG, in (-180, 180], at each frequency where |LG| crosses 1 (log |LG| against
    log f, linear between the bracketing points; the phase linear in log f there, from the
    first point by the principal step to the second). The smallest over all crossings. LG at
    the lowest frequency must exceed 1 and be positive real (|phase| < 90)."""
    lm, _ = loop_response(f, lg)
    cross = np.nonzero((lm[:-1] > 0) != (lm[1:] > 0))[0]
    if not cross.size:
        raise MeasureError(f"|LG| never falls below 1 up to {f[-1]:g}")
    x = lm[cross] / (lm[cross] - lm[cross + 1])
    phase = np.angle(lg[cross]) + x * np.angle(lg[cross + 1] / lg[cross])
    principal = np.pi - np.mod(np.pi - phase, 2 * np.pi)
    return np.min(180 - np.abs(np.degrees(principal)))


def nearest_approach(f, lg):
    """Nearest approach of the loop gain LG to -1: the least |1 + LG| over the sweep. The
    smallest over all files."""
    if not (f[0] > 0 and np.all(np.diff(f) > 0)):
        raise MeasureError("frequency is not positive and increasing")
    return np.abs(1 + lg).min()


def phase_crossing(f, lg):
    """log |LG| at each point, the crossover's segment, and the first point above the
    crossover where the phase reaches an odd multiple of 180 deg as (segment, fraction), or
    None when it reaches none."""
    lm, phase = loop_response(f, lg)
    falls = np.nonzero((lm[:-1] > 0) & (lm[1:] <= 0))[0]
    if not falls.size:
        raise MeasureError(f"|LG| never falls below 1 up to {f[-1]:g}")
    c = falls[0]
    x_cross = lm[c] / (lm[c] - lm[c + 1])

    # Count half turns: the phase meets 180 + 360 k between points that differ in turn.
    turn = np.floor((phase - 180) / 360)
    for i in range(c, len(f) - 1):
        if turn[i + 1] == turn[i]:
            continue
        level = 180 + 360 * (turn[i] + (turn[i + 1] > turn[i]))
        x = (level - phase[i]) / (phase[i + 1] - phase[i])
        if i > c or x >= x_cross:
            return lm, c, (i, x)
    return lm, c, None


def gain_margin(f, lg):
    """Gain margin, dB: -20 log10 |LG| at the first frequency above the crossover (where |LG|
    first falls through 1) at which LG is negative real, that is where its phase, unwrapped
    from the lowest frequency, meets an odd multiple of 180 deg (-180 for an ordinary loop; a
    phase that climbs through +180 counts too). Log |LG| and the phase are linear in log f
    between the bracketing points. When the phase meets none up to the top of the sweep, the
    margin within the sweep is unbounded and the figure bounds the margin from below, the smaller of two:
    -20 log10 (1 - m), m being the least |1 + LG| of the points above the crossover (LG meets
    the negative real axis nowhere nearer to 0 than 1 - m), where m < 1; and -20 log10 |LG| at
    the top of the sweep, which bounds a crossing above the sweep while |LG| falls there. |LG|
    at the top must lie below its value a decade lower, or else no bound follows and that is an error.
    The smallest over all files. LG at the lowest frequency must exceed 1 and be positive real
    (|phase| < 90)."""
    lm, c, found = phase_crossing(f, lg)
    if found is None:
        decade = f >= f[-1] / 10
        if f[-1] / f[0] < 10 or lm[-1] >= lm[decade][0]:
            raise MeasureError("LG meets no odd multiple of 180 deg above the crossover and |LG| does not fall "
                               "over the sweep's last decade: no gain margin can be bounded in this sweep")
        bound = -20 / math.log(10) * lm[-1]
        nearest = np.abs(1 + lg[c + 1:]).min()
        if nearest < 1:
            bound = min(bound, -20 * math.log10(1 - nearest))
        return bound
    i, x = found
    return -20 / math.log(10) * (lm[i] + x * (lm[i + 1] - lm[i]))


def hf_peak(f, lg):
    """High-frequency peak, dB: 20 log10 of the largest |LG| of the points above the frequency
    where gm measures (above the crossover when the phase meets no odd multiple of 180 deg).
    The largest over all files."""
    lm, c, found = phase_crossing(f, lg)
    first = c + 1 if found is None else found[0] + 1
    return 20 / math.log(10) * lm[first:].max()


def peaking(f, z, f_ref, times_freq=False):
    """Peaking, dB: the largest 20 log10 |Z| over the sweep minus 20 log10 |Z| at F (linear
    in log f between the bracketing points). Z is complex; with --times-freq, |Z| f is taken
    in place of |Z|, which is flat for a bare capacitance. The largest over all files."""
    if not (f[0] > 0 and np.all(np.diff(f) > 0)):
        raise MeasureError("frequency is not positive and increasing")
    if not f[0] <= f_ref <= f[-1]:
        raise MeasureError(f"reference frequency {f_ref:g} is outside the sweep {f[0]:g}..{f[-1]:g}")
    mag = np.abs(z) * f if times_freq else np.abs(z)
    if np.any(mag == 0):
        raise MeasureError("|Z| is zero at some frequency")
    db = 20 * np.log10(mag)
    return db.max() - np.interp(math.log(f_ref), np.log(f), db)


def rejection(f, v_out, v_in, f_at=None):
    """Rejection, dB: -20 log10 |OUT/IN| at F (linear in log f between the bracketing points);
    without F, its least value over the sweep. The smallest over all files."""
    if not (f[0] > 0 and np.all(np.diff(f) > 0)):
        raise MeasureError("frequency is not positive and increasing")
    if np.any(v_in == 0) or np.any(v_out == 0):
        raise MeasureError("OUT or IN is zero at some frequency")
    db = -20 * np.log10(np.abs(v_out / v_in))
    if f_at is None:
        return db.min()
    if not f[0] <= f_at <= f[-1]:
        raise MeasureError(f"frequency {f_at:g} is outside the sweep {f[0]:g}..{f[-1]:g}")
    return np.interp(math.log(f_at), np.log(f), db)


def noise_power(table, col, less):
    """S^2 of the spectral density COL less the sum of the LESS columns' squares, V^2/Hz, real columns all."""
    power = table.vector(col) ** 2
    for name in less:
        power = power - table.vector(name) ** 2
    if np.any(power < -1e-6 * table.vector(col) ** 2):
        raise MeasureError(f"the columns taken out exceed {col} at some frequency")
    return np.maximum(power, 0.0)


def noise_density(f, power, f_at):
    """Noise density, nV/rtHz: sqrt of the power density at F, linear in log f and log power between the
    bracketing points. The largest over all files."""
    if not (f[0] > 0 and np.all(np.diff(f) > 0)):
        raise MeasureError("frequency is not positive and increasing")
    if not f[0] <= f_at <= f[-1]:
        raise MeasureError(f"frequency {f_at:g} is outside the sweep {f[0]:g}..{f[-1]:g}")
    if np.any(power <= 0):
        raise MeasureError("the noise power is zero at some frequency")
    return 1e9 * math.sqrt(math.exp(np.interp(math.log(f_at), np.log(f), np.log(power))))


def power_law_area(f1, f2, p1, p2):
    """The integral from F1 to F2 of the power law through (F1, P1) and (F2, P2); a straight line where either
    power is zero."""
    if p1 <= 0 or p2 <= 0:
        return (p1 + p2) / 2 * (f2 - f1)
    r = f2 / f1
    a = math.log(p2 / p1) / math.log(r)
    if abs(a + 1) < 1e-9:
        return p1 * f1 * math.log(r)
    return p1 * f1 * (r ** (a + 1) - 1) / (a + 1)


def noise_band(f, power, f_a, f_b):
    """Integrated noise, uV rms: sqrt of the power density's integral from FA to FB, each interval between
    points taken as a power law (exact for white and 1/f noise), the ends interpolated. The largest over all
    files."""
    if not (f[0] > 0 and np.all(np.diff(f) > 0)):
        raise MeasureError("frequency is not positive and increasing")
    if not f[0] <= f_a < f_b <= f[-1]:
        raise MeasureError(f"band {f_a:g}..{f_b:g} is not an increasing band within the sweep {f[0]:g}..{f[-1]:g}")

    def at(x):
        if np.any(power <= 0):
            return float(np.interp(x, f, power))
        return math.exp(np.interp(math.log(x), np.log(f), np.log(power)))
    inside = (f > f_a) & (f < f_b)
    fs = np.concatenate(([f_a], f[inside], [f_b]))
    ps = np.concatenate(([at(f_a)], power[inside], [at(f_b)]))
    total = sum(power_law_area(fs[k], fs[k + 1], ps[k], ps[k + 1]) for k in range(len(fs) - 1))
    return 1e6 * math.sqrt(total)


def middlebrook(v_drain, v_return, i_probe):
    """Return ratio from a double injection at one break, the probe a voltage source from the
    driving node D to the returning node R and a 1 A current source into D, each run alone:
    Tv = -v(D)/v(R) under the voltage, Ti = (1 - i)/i under the current, i being the probe
    source's current from D to R; T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    tv = -v_drain / v_return
    ti = (1 - i_probe) / i_probe
    return (tv * ti - 1) / (tv + ti + 2)


def follower_loop(v_out, v_in):
    """Loop gain of a unity-gain follower from its closed-loop gain H = OUT/IN: T = H/(1 - H)."""
    h = v_out / v_in
    return h / (1 - h)


def settling(t, v, t_edge, t_a, t_b, band):
    """Settling time, us: final = time average of v over [T_A, T_B]; the last time in
    [T_E, T_A] at which |v - final| > B (the band crossing linearly interpolated), minus T_E.
    0 when v stays within the band from T_E on. An error when v is outside the band at T_A."""
    if not t_edge < t_a:
        raise MeasureError(f"T_E = {t_edge:g} must precede T_A = {t_a:g}")
    final = mean(t, v, t_a, t_b)
    tt, dev = segment(t, v - final, t_edge, t_a)
    if abs(dev[-1]) > band:
        raise MeasureError(f"v is {dev[-1]:+g} from its final {final:g} at T_A = {t_a:g}: "
                           f"not settled within {band:g}")
    outside = np.nonzero(np.abs(dev) > band)[0]
    if not outside.size:
        return 0.0
    j = outside[-1]
    edge = math.copysign(band, dev[j])
    t_in = tt[j] + (edge - dev[j]) / (dev[j + 1] - dev[j]) * (tt[j + 1] - tt[j])
    return (t_in - t_edge) * 1e6


def overshoot(t, v, ref, window):
    """Overshoot, mV: the largest v over [T_S, T_E] minus the time average of v over
    [T_A, T_B]. Negative when v stays below that level, and printed so."""
    return (segment(t, v, *window)[1].max() - mean(t, v, *ref)) * 1e3


def rebound(t, v, ref, window, final):
    """Rebound, percent of the dip: dip = time average of v over [T_A, T_B] minus the smallest
    v in [T_S, T_E]; rebound = the largest v after that minimum, within [T_S, T_E], minus the
    time average over [T_C, T_D]. The figure is 100 * rebound / dip, and 0 when the rebound is
    negative. An error when the dip is not positive."""
    tt, vv = segment(t, v, *window)
    low = np.argmin(vv)
    dip = mean(t, v, *ref) - vv[low]
    if dip <= 0:
        raise MeasureError(f"no dip: the smallest v in the window is {-dip:+g} from the reference")
    rise = vv[low:].max() - mean(t, v, *final)
    return 100 * max(rise, 0.0) / dip


def measure(args, table):
    if args.cmd == "ready":
        t = table.need_scale("time")
        return ready_excursion(t, table.vector(args.rdy_col), table.vector(args.out_col), args.span, *args.final)
    if args.cmd == "undershoot":
        return undershoot(table.need_scale("time"), table.vector(args.col), args.window, args.ref)
    if args.cmd == "benefit":
        return benefit(table.need_scale("time"), table.vector(args.col), table.vector(args.without), args.window,
                       args.ref)
    if args.cmd == "wake":
        t = table.need_scale("time")
        return wake(t, table.vector(args.en_col), table.vector(args.out_col), args.tol, *args.final)
    if args.cmd == "err":
        return reg_error(table.scale, table.vector(args.col), args.target, args.window)
    if args.cmd == "settle":
        return settling(table.need_scale("time"), table.vector(args.col), args.edge_end, *args.final, args.band)
    if args.cmd == "overshoot":
        return overshoot(table.need_scale("time"), table.vector(args.col), args.ref, args.window)
    if args.cmd == "rebound":
        return rebound(table.need_scale("time"), table.vector(args.col), args.ref, args.window, args.final)
    f = table.need_scale("frequency")
    if args.cmd == "noise":
        power = noise_power(table, args.col, args.less)
        if args.at is not None:
            return noise_density(f, power, args.at)
        return noise_band(f, power, *args.over)
    if args.cmd == "peaking":
        return peaking(f, table.vector(args.col, complex_wanted=True), args.ref_freq, args.times_freq)
    if args.cmd == "psrr":
        v_out, v_in = (table.vector(c, complex_wanted=True) for c in (args.out_col, args.in_col))
        return rejection(f, v_out, v_in, args.at)
    loop = {"pm": phase_margin, "gm": gain_margin, "hfpeak": hf_peak, "near": nearest_approach}[args.cmd]
    return loop(f, loop_gain(args, table))


def loop_gain(args, table):
    """The loop gain a loop command reads: a column of its own, or combined from raw vectors."""
    if args.col:
        return table.vector(args.col, complex_wanted=True)
    if args.inject:
        return middlebrook(*(table.vector(c, complex_wanted=True) for c in args.inject))
    return follower_loop(*(table.vector(c, complex_wanted=True) for c in args.follower))


# The worst of several files: the smallest margin, the largest peak, the most noise.
WORST = {"pm": min, "gm": min, "hfpeak": max, "near": min, "peaking": max, "psrr": min, "noise": max}


def run(args):
    values = []
    for path in args.file:
        table = Table(path)
        try:
            values.append(measure(args, table))
        except MeasureError as e:
            raise MeasureError(f"{table.path}: {e}") from None
    return WORST.get(args.cmd, min)(values)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SystemExit(f"measure.py: {message} (see --help)")


def waveform_command(sub, name, function, ref_help=None, window_help=None):
    """A command on one transient vector; with ref_help, its reference level and window too."""
    s = sub.add_parser(name, help=function.__doc__.split(":")[0], description=function.__doc__)
    s.add_argument("file", nargs=1, metavar="FILE", help="wrdata file (or under $SIGNOFF_DIR)")
    s.add_argument("--col", required=True, help="output vector")
    if ref_help:
        s.add_argument("--ref", nargs=2, type=spice_number, required=True, metavar=("T_A", "T_B"),
                       help=f"seconds; {ref_help}")
        s.add_argument("--window", nargs=2, type=spice_number, required=True, metavar=("T_S", "T_E"),
                       help=f"seconds; {window_help}")
    return s


def parser():
    epilog = ("Join several commands with a lone '+': all are measured before any line is printed, and if one fails\n"
              "none is. A failure prints one line to stderr and exits 1 (2 for a bad command line). A relative FILE\n"
              "that does not exist is looked for under $SIGNOFF_DIR. Times and levels accept SPICE suffixes.")
    p = Parser(prog="measure.py", description=__doc__, epilog=epilog,
               formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=Parser)
    num = spice_number

    def step_command(name, function, first, col_help):
        """A command on the dips of a train of load steps: its file, output vector, windows and reference."""
        s = sub.add_parser(name, help=function.__doc__.split(first)[0], description=function.__doc__)
        s.add_argument("file", nargs=1, metavar="FILE", help="wrdata file (or under $SIGNOFF_DIR)")
        s.add_argument("--col", required=True, help=col_help)
        s.add_argument("--window", nargs=3, type=num, action="append", required=True,
                       metavar=("T_PRE", "T_START", "T_END"), help="seconds; repeat for each step")
        s.add_argument("--ref", nargs=2, type=num, metavar=("T_A", "T_B"),
                       help="seconds; one reference level for every window")
        return s

    s = step_command("undershoot", undershoot, ".", "output vector, as in the header")
    s.add_argument("--name", default="undershoot_mv")

    s = step_command("benefit", benefit, ":", "output vector with the feature")
    s.add_argument("--without", required=True, help="the same output without it")
    s.add_argument("--name", default="benefit_pct")

    s = sub.add_parser("wake", help=wake.__doc__.split(".")[0], description=wake.__doc__)
    s.add_argument("file", nargs=1, metavar="FILE", help="wrdata file (or under $SIGNOFF_DIR)")
    s.add_argument("--en-col", required=True, help="enable vector")
    s.add_argument("--out-col", required=True, help="output vector")
    s.add_argument("--tol", type=num, default=0.02, help="band as a fraction of |final| (default 0.02)")
    s.add_argument("--final", nargs=2, type=num, required=True, metavar=("T_A", "T_B"),
                   help="seconds; the output must be settled here")
    s.add_argument("--name", default="t_wake_us")

    s = sub.add_parser("err", help=reg_error.__doc__.split(",")[0], description=reg_error.__doc__)
    s.add_argument("file", nargs=1, metavar="FILE", help="wrdata file (or under $SIGNOFF_DIR)")
    s.add_argument("--col", required=True, help="output vector")
    s.add_argument("--target", type=num, required=True, help="volts")
    s.add_argument("--window", nargs=2, type=num, action="append", default=[], metavar=("T_A", "T_B"),
                   help="in scale units (seconds in a transient); repeat; none: all rows")
    s.add_argument("--name", default="reg_err_mv")

    for name, function, sep, worst, unit in (("pm", phase_margin, ",", "the smallest margin", "deg"),
                                             ("gm", gain_margin, ":", "the smallest margin", "db"),
                                             ("hfpeak", hf_peak, ":", "the largest peak", "db"),
                                             ("near", nearest_approach, ":", "the nearest", "")):
        s = sub.add_parser(name, help=function.__doc__.split(sep)[0], description=function.__doc__)
        s.add_argument("file", nargs="+", metavar="FILE",
                       help=f"wrdata AC files (or under $SIGNOFF_DIR); {worst} of all")
        source = s.add_mutually_exclusive_group(required=True)
        source.add_argument("--col", help="complex loop-gain vector (two columns of that name)")
        source.add_argument("--inject", nargs=3, metavar=("VD", "VR", "I"),
                            help="complex vectors of a double injection: v(D) and v(R) under the voltage, the "
                                 "probe current under the current; T = (Tv Ti - 1)/(Tv + Ti + 2), "
                                 "Tv = -VD/VR, Ti = (1 - I)/I")
        source.add_argument("--follower", nargs=2, metavar=("OUT", "IN"),
                            help="complex output and input of a unity-gain follower; T = H/(1 - H), H = OUT/IN")
        s.add_argument("--name", default=f"{name}_{unit}" if unit else name)

    s = waveform_command(sub, "settle", settling)
    s.add_argument("--edge-end", type=num, required=True, metavar="T_E",
                   help="seconds; the end of the edge that disturbs v, where the clock starts")
    s.add_argument("--final", nargs=2, type=num, required=True, metavar=("T_A", "T_B"),
                   help="seconds; v must be settled here")
    s.add_argument("--band", type=num, required=True, metavar="B", help="volts, either side of the final value")
    s.add_argument("--name", default="t_settle_us")

    s = waveform_command(sub, "overshoot", overshoot, "the reference level", "where the peak is looked for")
    s.add_argument("--name", default="overshoot_mv")

    s = waveform_command(sub, "rebound", rebound, "the level before the dip", "the dip and its recovery")
    s.add_argument("--final", nargs=2, type=num, required=True, metavar=("T_C", "T_D"),
                   help="seconds; the level after the recovery")
    s.add_argument("--name", default="rebound_pct")

    s = sub.add_parser("peaking", help=peaking.__doc__.split(":")[0], description=peaking.__doc__)
    s.add_argument("file", nargs="+", metavar="FILE",
                   help="wrdata AC files (or under $SIGNOFF_DIR); the largest peaking of all")
    s.add_argument("--col", required=True, help="complex vector (two columns of that name)")
    s.add_argument("--ref-freq", type=num, required=True, metavar="F", help="hertz; within the sweep")
    s.add_argument("--times-freq", action="store_true", help="take |Z| f in place of |Z|")
    s.add_argument("--name", default="peaking_db")

    s = sub.add_parser("psrr", help=rejection.__doc__.split(":")[0], description=rejection.__doc__)
    s.add_argument("file", nargs="+", metavar="FILE",
                   help="wrdata AC files (or under $SIGNOFF_DIR); the smallest rejection of all")
    s.add_argument("--out-col", required=True, metavar="OUT", help="complex output vector")
    s.add_argument("--in-col", required=True, metavar="IN", help="complex input vector")
    spot = s.add_mutually_exclusive_group(required=True)
    spot.add_argument("--at", type=num, metavar="F", help="hertz; within the sweep")
    spot.add_argument("--worst", action="store_true", help="the least rejection over the sweep")
    s.add_argument("--name", default="psrr_db")

    s = sub.add_parser("noise", help="Output noise from a .noise spectrum: its density at F or its integral "
                       "over a band", description=noise_density.__doc__ + "\n\n" + noise_band.__doc__)
    s.add_argument("file", nargs="+", metavar="FILE",
                   help="wrdata noise files (or under $SIGNOFF_DIR); the most noise of all")
    s.add_argument("--col", required=True, help="real density vector, V/rtHz (onoise_spectrum)")
    s.add_argument("--less", action="append", default=[], metavar="COL",
                   help="a contribution, V/rtHz, taken out in power; repeat")
    spot = s.add_mutually_exclusive_group(required=True)
    spot.add_argument("--at", type=num, metavar="F", help="hertz; the density there, nV/rtHz")
    spot.add_argument("--band", nargs=2, type=num, metavar=("FA", "FB"), dest="over",
                      help="hertz; the rms over it, uV")
    s.add_argument("--name", default="noise")

    ready_command(sub)
    return p


def ready_excursion(t, rdy, out, span, t_a, t_b):
    """Excursion after RDY, mV: t_rdy = first rising crossing of RDY through the middle of its
    swing (min..max). final = time average of out over [T_A, T_B], which must start after t_rdy.
    The figure is the largest |out - final| over [t_rdy, t_rdy + SPAN], its ends interpolated."""
    if span <= 0:
        raise MeasureError("--span must be positive")
    mid = (rdy.min() + rdy.max()) / 2
    rise = np.nonzero((rdy[:-1] < mid) & (rdy[1:] >= mid))[0]
    if not rise.size:
        raise MeasureError("RDY never rises through the middle of its swing")
    i = rise[0]
    t_rdy = t[i] + (mid - rdy[i]) / (rdy[i + 1] - rdy[i]) * (t[i + 1] - t[i])
    if t_a <= t_rdy:
        raise MeasureError(f"RDY rises at {t_rdy:g}, not before T_A = {t_a:g}")
    final = mean(t, out, t_a, t_b)
    return np.max(np.abs(segment(t, out - final, t_rdy, t_rdy + span)[1])) * 1e3


def ready_command(sub):
    s = sub.add_parser("ready", help=ready_excursion.__doc__.split(":")[0], description=ready_excursion.__doc__)
    s.add_argument("file", nargs=1, metavar="FILE", help="wrdata file (or under $SIGNOFF_DIR)")
    s.add_argument("--rdy-col", required=True, help="ready vector")
    s.add_argument("--out-col", required=True, help="output vector")
    s.add_argument("--span", type=spice_number, required=True, metavar="SPAN", help="seconds after RDY rises")
    s.add_argument("--final", nargs=2, type=spice_number, required=True, metavar=("T_A", "T_B"),
                   help="seconds; the final level")
    s.add_argument("--name", default="ready_excursion_mv")


def main(argv):
    commands = [[]]
    for arg in argv:
        if arg == "+":
            commands.append([])
        else:
            commands[-1].append(arg)
    try:
        jobs = [parser().parse_args(c) for c in commands]
        names = [a.name for a in jobs]
        for n in names:
            if not NAME.fullmatch(n) or names.count(n) > 1:
                raise MeasureError(f"figure name {n!r} is not a unique identifier")
        lines = []
        for args in jobs:
            if getattr(args, "tol", 0.02) <= 0:
                raise MeasureError("--tol must be positive")
            if getattr(args, "band", 1) <= 0:
                raise MeasureError("--band must be positive")
            with np.errstate(all="ignore"):
                value = run(args)
            if not math.isfinite(value):
                raise MeasureError(f"{args.name}: the result is not finite")
            lines.append(f"{args.name} = {value:.6g}")
    except SystemExit as e:
        if e.code in (0, None):
            raise
        sys.stderr.write(f"{e.code}\n" if isinstance(e.code, str) else "measure.py: bad command line\n")
        return 2
    except MeasureError as e:
        sys.stderr.write(f"measure.py: {e}\n")
        return 1
    except Exception as e:  # a fault of this script still must not leave a figure
        sys.stderr.write(f"measure.py: internal error: {type(e).__name__}: {e}\n")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
