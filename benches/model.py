#!/usr/bin/env python3
# Model bench of the LDO
import math
import os
import re
import string
import subprocess
import sys
import threading
import time

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "ldo.osdi")
VOUT = 1.35
STEP = 0.2
OVERSHOOT = 0.1
BOLTZMANN_OVER_Q = 8.617333e-5

# the load bench's sequence and its undershoot windows
LOAD = ("PWL(0 100u 5u 100u 6u 20m 12u 20m 13u 100u 13.2u 100u 14.2u 20m 18u 20m 19u 100u 19.5u 100u "
        "20.5u 20m 24u 20m 25u 100u 26u 100u 27u 20m 30u 20m 31u 100u)")
LOAD_REF = (3e-6, 5e-6)
LOAD_WINDOWS = [(3e-6, 5e-6, 12e-6), (12e-6, 13.2e-6, 18e-6), (18e-6, 19.5e-6, 24e-6), (24e-6, 26e-6, 30e-6)]

# A co-simulator that does not load leaves ngspice waiting for it at 0% CPU after one warning, so the run is
# killed on that warning or on Icarus's own error. The time bound is a safety stop well above a slow corner's run.
COSIM_FAILED = re.compile(r"mismatched XSPICE/co-simulator|Icarus shim failed|Unable to open input file")
SAFETY_STOP = 3600


class BenchError(Exception):
    """A simulation, a fit or a measurement that gives no figure."""


class Clock:
    def __init__(self):
        self.start = self.last = time.monotonic()

    def lap(self, what):
        now = time.monotonic()
        print(f"# {what}: {now - self.last:.1f} s (total {now - self.start:.1f} s)", flush=True)
        self.last = now


def report(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


# --- simulations

def run_deck(workdir, name, **values):
    with open(os.path.join(DECKS, name + ".sp")) as f:
        text = string.Template(f.read()).substitute(values)
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)

    # watch the log as it is written
    log = os.path.join(workdir, name + ".log")
    process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck], cwd=workdir,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    stopped = []

    def stop(reason):
        stopped.append(reason)
        process.kill()
    safety = threading.Timer(SAFETY_STOP, stop, [f"no end after {SAFETY_STOP} s"])
    safety.start()
    try:
        with open(log, "w") as out:
            for line in process.stdout:
                out.write(line)
                out.flush()
                if not stopped and COSIM_FAILED.search(line):
                    stop(f"the co-simulator did not load: {line.strip()}")
        rc = process.wait()
    finally:
        safety.cancel()
        if process.poll() is None:
            process.kill()
            process.wait()
    if stopped:
        raise BenchError(f"{name}: ngspice stopped: {stopped[0]}")

    # check the log for a failed run
    with open(log) as f:
        text = f.read()
    failed = re.search(r"^(error|.*\berror\b.*:|.*simulation\(s\) aborted|.*timestep too small)", text,
                       re.IGNORECASE | re.MULTILINE)
    if rc != 0 or failed:
        tail = failed.group(0) if failed else text.strip().splitlines()[-1:]
        raise BenchError(f"{name}: ngspice failed (exit {rc}): {tail}")


def table(workdir, name):
    try:
        return measure.Table(os.path.join(workdir, name))
    except measure.MeasureError as e:
        raise BenchError(str(e)) from None


# --- fits

def crossing(x, y, level=0.0):
    """First x where y crosses level, linearly interpolated."""
    s = np.sign(y - level)
    i = np.nonzero(s[:-1] != s[1:])[0]
    if not i.size:
        raise BenchError(f"no crossing of {level:g}")
    i = i[0]
    return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def fit_pair(fb, i_out):
    """Tail current, transconductance and the FB of zero output current, from I(FB) at a held VG:
    I = i_tail tanh((FB - FB0) gm / i_tail) + offset, currents in units of half the swing."""
    high, low = i_out[-5:].mean(), i_out[:5].mean()
    if not high > 0 > low:
        raise BenchError(f"output current does not change sign over the FB sweep ({low:g} .. {high:g})")
    scale = (high - low) / 2
    span = fb[-1] - fb[0]

    def residual(p):
        return p[0] * np.tanh((fb - p[1]) / p[2]) + p[3] - i_out / scale
    p, _, _ = solve("pair", residual, [[1.0, crossing(fb, i_out), 0.05, 0.0]], {
        "i_tail": Bound(0, np.inf, "a tail current is positive"),
        "fb0": Bound(fb[0], fb[-1], "the pair balances within the sweep", "the pair balances within the sweep"),
        "v_lin": Bound(1e-4, span, "narrower than 0.1 mV the tanh is a step between the sweep's points",
                       "wider than the sweep neither plateau is reached"),
        "offset": Bound(-1, 1, "an offset beyond half the swing leaves no sign change",
                        "an offset beyond half the swing leaves no sign change")})
    i_tail, v_lin = p[0] * scale, p[2]
    return i_tail, i_tail / v_lin, crossing(fb, i_out)


def fit_edge(vg, i_out, falling):
    """Where a saturated output current halves as VG nears a limit, and the knee's width."""
    plateau = np.median(i_out[len(i_out) // 3: 2 * len(i_out) // 3])
    share = i_out / plateau
    if falling:
        order = slice(None)
    else:
        order = slice(None, None, -1)
    x, y = vg[order], share[order]
    start = np.argmax(y > 0.9)
    x, y = x[start:], y[start:]
    half = crossing(x, y, 0.5)
    width = abs(crossing(x, y, 0.25) - crossing(x, y, 0.75))
    return half, width / math.log(3)


def two_poles(f, h):
    """The pole of h0 / (1 + j f / fp)^2, from the phase where it lies between -10 and -120 deg."""
    h0 = h[:3].real.mean()
    phase = -np.unwrap(np.angle(h / h0))
    use = (phase > np.radians(10)) & (phase < np.radians(120))
    if use.sum() < 3:
        raise BenchError("no pole in the response")
    f_pole = np.median(f[use] / np.tan(phase[use] / 2))
    misfit("pair_poles", h0 / (1 + 1j * f[use] / f_pole) ** 2, h[use])
    return h0, f_pole


def ahuja_path(f, y):
    """Cc and X2's time constant (Cc + Cx2) / g from the admittance y = j w Cc / (1 + j w (Cc + Cx2) / g)."""
    w = 2 * np.pi * f
    z = 1 / y
    c_c = np.median(-1 / (w * z.imag))
    tau = np.median(z.real) * c_c
    misfit("ahuja_ac", 1j * w * c_c / (1 + 1j * w * tau), y)
    return c_c, tau


def detector_band(f, h, f_x2):
    """Gain, high-pass corner and mirror pole of the detectors' path
    h = a (j f / fl) / (1 + j f / fl) / (1 + j f / fm) / (1 + j f / fx2) + j w cp, fitted up to the first dip of
    |h| after its peak, where coupling past the path takes over. The pole is held at that dip if the fit puts it
    beyond. Where the coupling hides the peak, the flattest point of |h| stands for it."""
    mag = np.abs(h)
    rising = np.diff(mag) > 0
    peak = np.argmax(~rising)
    if peak > 0:
        dip = peak + np.argmax(rising[peak:]) if rising[peak:].any() else len(f) - 1
    else:
        # Where the coupling hides the peak, |h| only flattens: take its flattest point as the peak and fit up to
        # where the coupling's rise (slope 1) has taken over half the slope.
        slope = np.diff(np.log(mag)) / np.diff(np.log(f))
        peak = int(np.argmin(slope))
        if slope[peak] > 0.5:
            raise BenchError("the detectors' path shows no peak and no flattening within the sweep")
        steep = slope[peak:] > 0.5
        dip = peak + int(np.argmax(steep)) if steep.any() else len(f) - 1
    top = f[dip]

    def form(p, x):
        a, f_low, f_pole, c_p = np.exp(p)
        return (a * (1j * x / f_low) / (1 + 1j * x / f_low) / (1 + 1j * x / f_pole) / (1 + 1j * x / f_x2)
                + 2j * np.pi * x * c_p)

    def residual(p):
        r = (form(p, f[:dip + 1]) - h[:dip + 1]) / mag[:dip + 1]
        return np.concatenate((r.real, r.imag))
    start = [math.log(mag[peak]), math.log(f[peak] / 5), math.log(min(2 * f[peak], top)),
             math.log(mag[dip] / (2 * np.pi * top) / 10)]
    band = "the band fitted, up to the first dip of |h| after its peak"
    p, rms, side = solve("detector_ac", residual, [start], {
        "log_gain": Bound(-np.inf, np.inf),
        "log_f_low": Bound(math.log(f[0]), math.log(top), band, band),
        "log_f_pole": Bound(math.log(f[0]), math.log(top), band,
                            "above the dip coupling past the path takes over, so the pole is held there"),
        "log_c_p": Bound(-np.inf, np.inf)})
    gain, f_low, f_pole, _ = np.exp(p)
    held = side[2] > 0
    return dict(gain=gain, f_low=f_low, f_pole=top if held else f_pole, rms=rms, held=held, f_peak=f[peak],
                peak=mag[peak], top=top)


def warn(message):
    print(f"# warning: {message}", flush=True)


def misfit(name, model, data):
    """Print the rms of (model - data) / |data| of an estimate made in closed form, as NAME_fit_rms_pct."""
    r = np.abs((model - data) / np.abs(data))
    rms = math.sqrt(np.mean(r ** 2))
    report(f"{name}_fit_rms_pct", 100 * rms)
    return rms


class Bound:
    """A fitted parameter's range, and why each finite end stands there."""

    def __init__(self, low, high, why_low=None, why_high=None):
        if (math.isfinite(low) and not why_low) or (math.isfinite(high) and not why_high):
            raise ValueError("a finite bound needs its reason")
        self.low, self.high, self.why_low, self.why_high = low, high, why_low, why_high


def solve(fit, residual, starts, bounds):
    """Least squares with bounds, by scipy's trust-region reflective method, from each start in turn; the best
    stands. Prints its rms residual as FIT_fit_rms_pct (residuals are relative) and warns of each parameter that
    ends at a bound, with the bound's reason. BOUNDS maps each parameter's name to its Bound, in the order of a
    start. Returns the parameters, the rms residual and, for each parameter, -1, 0 or 1 for the lower bound, none
    or the upper bound."""
    names = list(bounds)
    low = np.array([bounds[n].low for n in names], dtype=float)
    high = np.array([bounds[n].high for n in names], dtype=float)
    span = high - low
    best = None
    for start in starts:
        x0 = np.asarray(start, dtype=float)
        margin = np.where(np.isfinite(span), 1e-6 * span, 0)
        x0 = np.minimum(np.maximum(x0, low + margin), high - margin)
        try:
            result = least_squares(residual, x0, bounds=(low, high), method="trf", x_scale="jac")
        except ValueError as e:
            raise BenchError(f"{fit} fit: {e}") from None
        if result.status > 0 and np.all(np.isfinite(result.fun)) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise BenchError(f"{fit} fit did not converge from any start")
    rms = math.sqrt(np.mean(best.fun ** 2))
    report(f"{fit}_fit_rms_pct", 100 * rms)
    # the method's iterates stay strictly inside, so a parameter within a millionth of its range of a bound is on it
    # (an infinite end is never reached: a parameter that runs far out there is a finite number all the same)
    near = 1e-6 * np.where(np.isfinite(span), span, 1 + np.abs(best.x))
    at_low = np.isfinite(low) & (best.x - low <= near)
    at_high = np.isfinite(high) & (high - best.x <= near)
    sides = np.where(at_low, -1, np.where(at_high, 1, best.active_mask))
    for name, side, value in zip(names, sides, best.x):
        if side:
            b = bounds[name]
            edge, why, which = (b.low, b.why_low, "lower") if side < 0 else (b.high, b.why_high, "upper")
            warn(f"{fit}: {name} = {value:.4g} ends at its {which} bound {edge:.4g}: {why}")
    return best.x, rms, sides


def floor(name, value, low):
    """VALUE, or LOW with a warning when the fit gave less."""
    if value < low:
        warn(f"{name} fitted as {value:.4g}, held at its floor {low:.4g}")
        return low
    return value


def ekv(x):
    return np.log1p(np.exp(np.minimum(x / 2, 80))) ** 2


def detector_current(q, i_s, v0, n, ut):
    """Change of an EKV detector's current as its gate moves q from its bias, towards more current for q > 0."""
    return i_s * (ekv((v0 + q) / (n * ut)) - ekv(v0 / (n * ut)))


def ekv_gm(i_s, v0, n, ut):
    """Slope of i_s ekv(v0 / (n ut)) against v0, the detector's transconductance at its bias."""
    half = np.exp(np.minimum(v0 / (2 * n * ut), 80))
    return i_s / (n * ut) * np.log1p(half) * half / (1 + half)


def pass_current(p, vsg, vsd, ut):
    log_is, vth, n, theta, lam, eta, v_off, s_off = p
    vp = (vsg - vth + eta * vsd) / n
    i = math.exp(log_is) * (ekv(vp / ut) - ekv((vp - vsd) / ut)) * (1 + lam * np.sqrt(vsd * vsd + 1e-4))
    i = i / (1 + theta * ut * np.log1p(np.exp(np.minimum(vp / ut, 80))))
    return i / (1 + np.exp(np.minimum((v_off - vsg) / s_off, 80)))


PASS_BOUNDS = {
    "log_is": Bound(-np.inf, np.inf),
    "vth": Bound(0.0, 1.8, "a PMOS threshold lies within the supply", "a PMOS threshold lies within the supply"),
    "n": Bound(1.0, 5.0, "a slope factor is at least 1", "a slope of 5 UT per e-fold is beyond a bulk MOSFET"),
    "theta": Bound(0.0, np.inf, "mobility degradation lowers the current, never raises it"),
    "lambda": Bound(0.0, np.inf, "the output conductance is positive"),
    "eta": Bound(0.0, 1.0, "drain-induced barrier lowering raises the current with VSD",
                 "at 1 the drain would hold the channel as strongly as the gate"),
    "v_off": Bound(-1.0, 1.8, "1 V below VSS the roll-off is parked out of the supply",
                   "the roll-off lies within the supply"),
    "s_off": Bound(0.005, 1.0, "narrower than 5 mV the roll-off is a step between the sweep's points",
                   "wider than 1 V the roll-off spans the whole sweep")}


def fit_pass(vsg, vsd, i_drain, ut):
    """EKV parameters of the pass device from log I(VSG) at two VSD: first above 0.1 uA with the
    deep-off roll-off parked, then over the whole range."""
    def residual_above(floor, parked=()):
        use = i_drain > floor

        def residual(p):
            full = np.concatenate((p, parked))
            return np.log(np.maximum(pass_current(full, vsg[use], vsd[use], ut), 1e-30)) - np.log(i_drain[use])
        return residual

    parked = (-1.0, 0.1)
    first_bounds = {k: v for k, v in PASS_BOUNDS.items() if k not in ("v_off", "s_off")}
    first, _, _ = solve("pass_above_0u1", residual_above(1e-7, parked),
                        [[math.log(1e-3), vth, 1.5, 1.0, 0.5, 0.01] for vth in (0.4, 0.7, 1.0)], first_bounds)
    p, rms, _ = solve("pass", residual_above(1e-12),
                      [np.concatenate((first, [v_off, 0.1])) for v_off in (0.2, 0.35, 0.5)], PASS_BOUNDS)
    if rms > 0.2:
        raise BenchError(f"pass device fit: rms error {100 * rms:.0f} % of the current")
    return p, rms


def recovery_rate(name, t, dev, limited_below, ut):
    """I / C of a pseudo-resistor from the slope of a gate returning from a step."""
    slope = np.gradient(dev, t)
    x = (1 - np.exp(dev / ut)) if limited_below else (np.exp(-dev / ut) - 1)
    use = np.abs(dev) > ut / 2
    if use.sum() < 5:
        raise BenchError("the detector gate moved too little to fit its pseudo-resistor")
    rate = np.sum(slope[use] * x[use]) / np.sum(x[use] ** 2)
    report(f"{name}_fit_rms_pct", 100 * math.sqrt(np.mean((rate * x[use] - slope[use]) ** 2))
           / np.abs(slope[use]).max())
    return abs(rate)


def decay_time(name, t, dev, low, high):
    """Time constant of a gate returning towards its bias, from log |dev| between two levels."""
    use = (np.abs(dev) > low) & (np.abs(dev) < high)
    if use.sum() < 5:
        raise BenchError("the detector gate gave too few points for its return time")
    line = np.polyfit(t[use], np.log(np.abs(dev[use])), 1)
    if line[0] >= 0:
        raise BenchError("the detector gate does not return towards its bias")
    report(f"{name}_fit_rms_pct", 100 * math.sqrt(np.mean((np.polyval(line, t[use]) - np.log(np.abs(dev[use])))
                                                          ** 2)))
    return -1 / line[0]


def fit_cascode(x2_dev, i_ah):
    """Standing current and transconductance of the Ahuja path's cascode from i = i_cas (1 - e^(-x g_cas / i_cas)),
    X2's move x against the current it passes; the current in units of its largest."""
    top = np.abs(i_ah).max()

    def residual(p):
        return p[0] * (1 - np.exp(-x2_dev * p[1])) - i_ah / top
    p, _, _ = solve("cascode", residual, [[1.0, g] for g in (2.0, 10.0, 40.0)], {
        "i_cas": Bound(0.0, np.inf, "the cascode's standing current is positive"),
        "g_over_i": Bound(0.5, 200.0, "below 0.5 /V the exponential is a line over X2's swing, and i_cas is lost",
                          "five times a MOSFET's largest gm / I, 1 / UT")})
    i_cas = p[0] * top
    return i_cas, p[1] * i_cas


def fit_detector(name, q, current, ut):
    """i_s, v0 and n of a detector, current = detector_current(q, i_s, v0, n); i_s is solved in closed form at each
    (v0, n), and the residual is in units of the largest current."""
    top = np.abs(current).max()

    def scaled(p):
        g = detector_current(q, 1, p[0], p[1], ut)
        return g, np.sum(g * current) / np.sum(g * g)

    def residual(p):
        g, i_s = scaled(p)
        return (i_s * g - current) / top
    weak = "deep in weak inversion only i_s e^(v0 / n UT) is defined, so v0 goes down while gm holds"
    p, _, _ = solve(name, residual, [[v0, 1.5] for v0 in (-0.2, 0.0, 0.2)], {
        "v0": Bound(-0.3, 0.3, weak, "300 mV above threshold a 50 nA detector would be far wider than drawn"),
        "n": Bound(1.0, 3.0, "a slope factor is at least 1", "a slope of 3 UT per e-fold is beyond a bulk MOSFET")})
    _, i_s = scaled(p)
    if not i_s > 0:
        raise BenchError(f"{name}: the current does not follow the detector's gate")
    return i_s, p[0], p[1]


def window(t, a, b):
    return (t >= a) & (t <= b)


# --- the bench

def cap_size(netlist, node):
    """W and L of the cap_mim_m3_1 instance whose first terminal is NODE in the extracted amplifier."""
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 3 and fields[1].lower() == node and "cap_mim_m3_1" in fields[3]:
            size = dict(f.lower().split("=") for f in fields[4:] if "=" in f)
            return f"W={size['w']} L={size['l']}"
    raise BenchError(f"no cap_mim_m3_1 on {node} in the netlist")


def main():
    clock = Clock()
    if not os.path.isfile(OSDI):
        raise BenchError(f"{OSDI} is missing (make model)")
    workdir = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as f:
        netlist_text = f.read()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    ut = BOLTZMANN_OVER_Q * (temp + 273.15)
    common = dict(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT, vdd=vdd, vref=vref,
                  vout=VOUT, vout_low=VOUT - STEP, vout_high=VOUT + STEP, vout_over=VOUT + OVERSHOOT, vg_hold=round(vdd - 0.8, 4))
    fitted = {}
    print(f"# model bench at {os.environ.get('SIGNOFF_CORNER')}: {vdd} V, {temp} C", flush=True)

    # fit the divider and the pass device
    run_deck(workdir, "pass", **common)
    dc = table(workdir, "pass_dc.dat")
    vg = dc.scale
    i_div = -dc.vector("i(vod)")[0]
    fitted["r_div"] = VOUT / i_div
    fitted["k_div"] = dc.vector("v(fbd)")[0] / VOUT
    drains = {"i(vo1)": VOUT, "i(vo2)": VOUT - STEP, "i(vo3)": VOUT + OVERSHOOT}
    vsg = np.tile(vdd - vg, len(drains))
    vsd = np.concatenate([np.full_like(vg, vdd - v) for v in drains.values()])
    p, rms = fit_pass(vsg, vsd, np.concatenate([dc.vector(name) for name in drains]), ut)
    fitted.update(p_is=math.exp(p[0]), p_vth=p[1], p_n=p[2], p_theta=p[3], p_lambda=p[4], p_eta=p[5],
                  p_voff=p[6], p_soff=p[7])
    clock.lap("pass device and divider")

    # fit the amplifier's pair and output stage
    amp = dict(common, fb_start=vref - 0.3, fb_stop=vref + 0.3, fb_high=vref + 0.2, fb_low=vref - 0.2,
               fb_zero=vref, vg_near_top=round(vdd - 0.6, 4))
    run_deck(workdir, "amp_dc", **amp)
    sweep = table(workdir, "amp_fb.dat")
    i_tail, gm, fb_zero = fit_pair(sweep.scale, sweep.vector("i(vg)"))
    amp["fb_zero"] = fb_zero
    zero = table(workdir, "amp_vg_zero.dat")
    line = np.polyfit(zero.scale, zero.vector("i(vg)"), 1)
    r_out = -1 / line[0]
    i_zero = zero.vector("i(vg)")
    report("r_out_fit_rms_pct", 100 * math.sqrt(np.mean((np.polyval(line, zero.scale) - i_zero) ** 2))
           / np.ptp(i_zero))
    if r_out <= 0:
        raise BenchError(f"output resistance {r_out:g} is not positive")
    high = table(workdir, "amp_vg_high.dat")
    low = table(workdir, "amp_vg_low.dat")
    top, knee_top = fit_edge(high.scale, high.vector("i(vg)"), falling=True)
    bottom, knee_bottom = fit_edge(low.scale, low.vector("i(vg)"), falling=False)
    vg_mid = (top + bottom) / 2
    v_os = fb_zero - vref - (amp["vg_hold"] - vg_mid) / (r_out * gm)
    fitted.update(i_tail=i_tail, gm=gm, v_os=v_os, r_out=r_out, vg_top=vdd - top, vg_bottom=bottom,
                  v_knee=(knee_top + knee_bottom) / 2)
    clock.lap("amplifier DC")

    # measure the drawn capacitors and the pass device's gate charge
    run_deck(workdir, "pass_ac", **common, **pass_ac_values(vdd, fitted, ut),
             cq_size=cap_size(netlist_text, "qf"), cc_size=cap_size(netlist_text, "x2"),
             cm_size=cap_size(netlist_text, "vg"))
    pac = table(workdir, "pass_ac.dat")
    w_pac = 2 * np.pi * pac.scale[0]
    c_q = -pac.vector("i(vcq)", complex_wanted=True)[0].imag / w_pac
    c_c_drawn = -pac.vector("i(vcc)", complex_wanted=True)[0].imag / w_pac
    c_m = -pac.vector("i(vcm)", complex_wanted=True)[0].imag / w_pac
    fit_gate_charge(pac, vdd, fitted)
    fitted["c_m"] = c_m
    report("c_c_drawn", c_c_drawn)
    clock.lap("pass device AC and capacitors")

    run_deck(workdir, "amp_ac", **amp)
    ac = table(workdir, "amp_ac.dat")
    f = ac.scale
    w = 2 * np.pi * f
    _, f_pair = two_poles(f, ac.vector("i(vga)", complex_wanted=True))
    y_out = -ac.vector("i(vgb)", complex_wanted=True)
    # Take Cm's current out of every reading at VG, because VG is held in each copy. Read VG's capacitance
    # above 1 MHz, because the bias lines' slow loops make its admittance inductive below.
    band = (f >= 1e6) & (f <= 1e7)
    c_out = np.median(y_out.imag[band] / w[band]) - c_m
    low_f = f < 1e6
    y_ah = ac.vector("i(vgc)", complex_wanted=True) - 1j * w * c_m
    c_c, tau_x2 = ahuja_path(f[low_f], y_ah[low_f])
    report("c_c_fitted", c_c)
    fitted.update(f_pair=f_pair, c_out=floor("c_out", c_out, 1e-15), c_c=c_c)

    # fit the detectors' path (Cm cancels in the difference)
    f_x2 = 1 / (2 * math.pi * tau_x2)
    y_det = ac.vector("i(vgd)", complex_wanted=True) - ac.vector("i(vgc)", complex_wanted=True)
    path = detector_band(f, y_det, f_x2)
    share = path["peak"] / np.interp(path["f_peak"], f, np.abs(y_ah))
    report("detector_ac_peak_ua_per_v", 1e6 * path["peak"])
    report("detector_ac_share_pct", 100 * share)
    if path["rms"] > 0.3:
        raise BenchError(f"detectors' path fit: rms error {100 * path['rms']:.0f} %")
    f_mirror = path["f_pole"]
    if share < 0.01:
        warn(f"the detectors' path is {100 * share:.2g} % of the Ahuja path, too small to measure its pole; "
             f"f_mirror is held at the band's top, {path['top']:.3g} Hz")
        f_mirror = path["top"]
    elif path["held"]:
        warn(f"the detectors' mirror pole ends at the top of its band, {path['top']:.3g} Hz")
    report("detector_ac_pole_hz", f_mirror)
    fitted["f_mirror"] = f_mirror
    clock.lap("amplifier AC")

    # fit the Ahuja path's large signal and the detectors
    run_deck(workdir, "amp_tran", **amp)
    tr = table(workdir, "amp_tran.dat")
    t = tr.scale

    x2 = tr.vector("v(xeac.x2)")
    i_c = tr.vector("i(vgc)") - c_m * np.gradient(tr.vector("v(voutc)"), t)
    rest = window(t, 0.5e-6, 1e-6)
    x2_dev = x2 - x2[rest].mean()
    i_ah = i_c - i_c[rest].mean()
    moving = np.abs(x2_dev) > 1e-3
    i_cas, g_cas = fit_cascode(x2_dev[moving], i_ah[moving])
    c_x2 = floor("c_x2", tau_x2 * g_cas - c_c, 1e-15)
    fitted.update(i_cas=i_cas, g_cas=g_cas, c_x2=c_x2)

    qf, qr = tr.vector("v(xead.qf)"), tr.vector("v(xead.qr)")
    i_miller = c_m * np.gradient(tr.vector("v(voutd)"), t)
    i_d, i_e = tr.vector("i(vgd)") - i_miller, tr.vector("i(vge)") - i_miller
    qf_dev, qr_dev = qf - qf[rest].mean(), qr - qr[rest].mean()
    d_dev, e_dev = i_d - i_d[rest].mean(), i_e - i_e[rest].mean()
    after_fall = np.argmax(t >= 1.06e-6)
    k_f = qf_dev[after_fall] / -STEP
    after_rise = np.argmax(t >= 6.06e-6)
    k_r = (qr_dev[after_rise] - qr_dev[np.argmax(t >= 5.9e-6)]) / STEP
    if not (0 < k_f < 1 and 0 < k_r < 1):
        raise BenchError(f"detector coupling out of range: fall {k_f:g}, rise {k_r:g}")
    c_qf = c_q * (1 / k_f - 1)
    c_qr = c_q * (1 / k_r - 1)

    fall = window(t, 1.1e-6, 3.95e-6)
    i_prf = recovery_rate("fall_slew", t[fall], qf_dev[fall], True, ut) * (c_q + c_qf)
    f_is, f_v0, f_n = fit_detector("fall_detector", -qf_dev[fall], -d_dev[fall], ut)
    boosted = np.abs(d_dev[fall]) > 0.2 * np.abs(d_dev[fall]).max()
    k_tail = np.sum(e_dev[fall][boosted] * d_dev[fall][boosted]) / np.sum(d_dev[fall][boosted] ** 2) - 1

    rise = window(t, 6.1e-6, 8.95e-6)
    i_prr = recovery_rate("rise_slew", t[rise], qr_dev[rise] - qr_dev[np.argmax(t >= 5.9e-6)], False, ut) * (c_q + c_qr)
    # Take the fall detector's share out of the rise. QR returns within a few hundred ns while QF stays raised
    # for microseconds, so the fall detector's cut would otherwise be read as rise current at QR's bias.
    up = d_dev + detector_current(-qf_dev, f_is, f_v0, f_n, ut)
    before = window(t, 5.5e-6, 5.95e-6)
    r_is, r_v0, r_n = fit_detector("rise_detector", qr_dev[rise] - qr_dev[before].mean(),
                                    up[rise] - up[before].mean(), ut)
    report("detector_fall_gm_us", 1e6 * ekv_gm(f_is, f_v0, f_n, ut))
    report("detector_rise_gm_us", 1e6 * ekv_gm(r_is, r_v0, r_n, ut))

    back = window(t, 4.1e-6, 5.9e-6)
    r_prf = floor("r_prf", decay_time("fall_return", t[back], qf_dev[back], 0.01, 0.08) / (c_q + c_qf) - ut / i_prf, 1e3)
    back = window(t, 1.06e-6, 1.9e-6)
    r_prr = floor("r_prr", decay_time("rise_return", t[back], qr_dev[back], 0.005, 0.05) / (c_q + c_qr) - ut / i_prr, 1e3)

    held = window(t, 1.3e-6, 1.5e-6)
    slope = STEP / 0.5e-6
    lift = np.abs(tr.vector("v(xeaf.qf)") - tr.vector("v(xeaf.qf)")[rest].mean())[held].mean()
    lift_r = np.abs(tr.vector("v(xeaf.qr)") - tr.vector("v(xeaf.qr)")[rest].mean())[held].mean()
    g_hold = c_q * slope / max((lift + lift_r) / 2, 1e-6)
    fitted.update(c_q=c_q, c_qf=c_qf, c_qr=c_qr, i_prf=i_prf, i_prr=i_prr, r_prf=r_prf, r_prr=r_prr, f_is=f_is, f_v0=f_v0, f_n=f_n,
                  r_is=r_is, r_v0=r_v0, r_n=r_n, k_tail=floor("k_tail", k_tail, 0.0), g_hold=g_hold)
    clock.lap("Ahuja path and detectors")

    # fit the bias start-up and the pull-up
    run_deck(workdir, "bias", **common, vhalf=vdd / 2, vg_pull=vdd - 0.1)
    b = table(workdir, "bias.dat")
    i_unit = b.vector("i(vun)")
    final = i_unit[window(b.scale, 5e-6, 6e-6)].mean()
    outside = np.nonzero((np.abs(i_unit / final - 1) > 0.05) & (b.scale < 5e-6))[0]
    t_start = b.scale[outside[-1]] - 1.005e-6
    if t_start <= 0:
        raise BenchError(f"bias start-up time {t_start:g} is not positive")
    fitted["t_bias"] = t_start / 6.296
    fitted["g_pu"] = b.vector("i(vgp)")[-1] / 0.1
    if fitted["g_pu"] <= 0:
        raise BenchError("the pull-up passes no current")
    clock.lap("bias and pull-up")

    for name, value in fitted.items():
        report(name, value)
    return fitted, common, workdir, clock, ut


def pass_ac_values(vdd, fitted, ut):
    """Pass-device copies for the AC deck at five gate voltages, from the amplifier's top to 20 mA,
    each with its own drain source so that each drain current is read alone."""
    p = [math.log(fitted["p_is"])] + [fitted[k] for k in ("p_vth", "p_n", "p_theta", "p_lambda", "p_eta",
                                                          "p_voff", "p_soff")]
    vsg = np.linspace(0, vdd, 3601)
    i = pass_current(p, vsg, vdd - VOUT, ut)
    on = crossing(vsg, i, 20e-3) if i.max() > 20e-3 else vdd
    levels = np.linspace(fitted["vg_top"], on, 5)
    fitted["_ac_vsg"] = levels
    copies = "\n".join(
        f"VG{k} g{k} 0 {vdd - level:.5f} ac 1\nVO{k} d{k} 0 {VOUT}\nXP{k} vin g{k} d{k} ldo_pass"
        for k, level in enumerate(levels))
    return dict(pass_copies=copies, pass_vectors=" ".join(f"i(vg{k}) i(vo{k})" for k in range(len(levels))))


def fit_gate_charge(pac, vdd, fitted):
    """Gate capacitance of the pass device from off to 20 mA: overlap terms, and a channel term
    (a logistic step in VSG) shared between source and drain."""
    w = 2 * np.pi * pac.scale[0]
    vsg = fitted.pop("_ac_vsg")
    cgg = np.array([-pac.vector(f"i(vg{k})", complex_wanted=True)[0].imag / w for k in range(len(vsg))])
    cgd = np.array([pac.vector(f"i(vo{k})", complex_wanted=True)[0].imag / w for k in range(len(vsg))])
    c_ch = cgg[-1] - cgg[0]
    if c_ch <= 0:
        raise BenchError("the pass device's gate capacitance does not grow as it turns on")

    def residual(p):
        return (cgg[0] + c_ch / (1 + np.exp(-(vsg - p[0]) / p[1])) - cgg) / c_ch
    read = "the channel forms within the range read, from the amplifier's top to 20 mA"
    starts = [[c, w] for c in np.linspace(vsg[0], vsg[-1], 5)[1:-1] for w in (0.03, 0.1, 0.3)]
    p, _, _ = solve("gate_charge", residual, starts, {
        "centre": Bound(vsg[0], vsg[-1], read, read),
        "width": Bound(0.01, 0.5, "sharper than 10 mV the step falls between the five points read",
                       "wider than 0.5 V the step spans the whole range read")})
    fitted.update(p_cgs_off=cgg[0] - cgd[0], p_cgd_off=cgd[0], p_cch=c_ch,
                  p_xd=float(np.clip((cgd.max() - cgd[0]) / c_ch, 0, 1)), p_vcg=p[0], p_vc=p[1])


def model_card(fitted):
    return " ".join(f"{k}={v:.6g}" for k, v in fitted.items())


def compare(fitted, common, workdir, clock):
    run_deck(workdir, "load_transistor", **common, load=LOAD)
    clock.lap("transistor load steps")
    run_deck(workdir, "load_model", **common, load=LOAD, parameters=model_card(fitted), osdi=OSDI)
    clock.lap("model load steps")
    tt = table(workdir, "load_transistor.dat")
    tm = table(workdir, "load_model.dat")
    try:
        u_t = measure.undershoot(tt.scale, tt.vector("v(vout)"), LOAD_WINDOWS, LOAD_REF)
        u_m = measure.undershoot(tm.scale, tm.vector("v(vout)"), LOAD_WINDOWS, LOAD_REF)
        u_q = measure.undershoot(tm.scale, tm.vector("v(vout2)"), LOAD_WINDOWS, LOAD_REF)
    except measure.MeasureError as e:
        raise BenchError(str(e)) from None
    report("undershoot_transistor_mv", u_t)
    report("undershoot_model_mv", u_m)
    report("undershoot_model_noqfg_mv", u_q)
    report("undershoot_err_pct", 100 * abs(u_m - u_t) / u_t)


def model_loop(fitted, common, workdir, clock):
    """The model's phase margin at 0.1 and 20 mA, with and without the detectors, from the same double injection
    as the loop bench on the transistors (its pm_100ua_deg and pm_20ma_deg stand beside these)."""
    run_deck(workdir, "loop_model", **common, parameters=model_card(fitted), osdi=OSDI)
    clock.lap("model loop")
    for load, label in (("100u", "100ua"), ("20m", "20ma")):
        tab = table(workdir, f"loop_model_{load}.dat")
        for suffix, cols in (("", ("vpd", "vvout", "ivprb")), ("_noqfg", ("vpd2", "vvout2", "ivprb2"))):
            lg = measure.middlebrook(*(tab.vector(c, complex_wanted=True) for c in cols))
            try:
                pm = measure.phase_margin(tab.need_scale("frequency"), lg)
            except measure.MeasureError as e:
                # no row reads these figures: a loop without a margin (a pass device that cannot carry the load
                # leaves |T| under 1) is named and left unprinted, and the rows' figures still come
                warn(f"model loop at {load}A{suffix.replace('_', ', ')}: no phase margin: {e}")
                continue
            report(f"pm_model_{label}{suffix}_deg", pm)


def record_plan(vdd):
    """EN and load PWLs of the long record, and each cycle's reference window and step windows.
    Each cycle wakes, waits for READY, then runs a 0.1 to 20 mA step and three bursts that start
    0.2, 0.5 and 1 us after the release before them ends (their order rotates), and sleeps."""
    gaps = [(0.2, 0.5, 1.0), (1.0, 0.2, 0.5), (0.5, 1.0, 0.2)]
    sleeps = [60, 60, 10, 60, 60, 60, 10, 60, 60, 60]
    enable, load, cycles = [(0, 0)], [(0, 0)], []
    t = 5.0
    for k, sleep in enumerate(sleeps):
        enable += [(t, 0), (t + 0.01, 1)]
        load += [(t, 0), (t + 0.01, 0.1e-3)]
        start, steps = t + 15, []
        for gap in (0,) + gaps[k % 3] + (2.0,):
            start += gap
            load += [(start, 0.1e-3), (start + 1, 20e-3), (start + 5, 20e-3), (start + 6, 0.1e-3)]
            steps.append((start - 0.1, start, start + 5))
            start += 6
        cycles.append(((t + 12, t + 14.9), steps))
        t_off = start + 4
        enable += [(t_off, 1), (t_off + 0.01, 0)]
        load += [(t_off, 0.1e-3), (t_off + 0.01, 0)]
        t = t_off + sleep
    stop = t + 5

    def pwl(points, unit):
        return "PWL(" + " ".join(f"{a:.7g}u {b * unit:.6g}" for a, b in points) + ")"
    return pwl(enable, vdd), pwl(load, 1), cycles, stop


def long_record(fitted, common, workdir, clock, vdd):
    vvp = os.path.join(workdir, "ldo_seq.vvp")
    built = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model", "icg_behaviour.v"),
                            os.path.join(ROOT, "rtl", "ldo_seq.sv")], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog: {built.stderr.strip()}")
    enable, load, cycles, stop = record_plan(vdd)
    # pass the vvp file relative to the run folder, because ngspice lowercases the paths in sim_args
    run_deck(workdir, "record", **common, parameters=model_card(fitted), osdi=OSDI, vvp=os.path.basename(vvp),
             enable=enable,
             load=load, vhalf=vdd / 2, stop=f"{stop:.4g}u")
    clock.lap(f"long record, {stop:.0f} us")
    rec = table(workdir, "record.dat")
    t, vout = rec.scale, rec.vector("v(vout)")
    worst = 0.0
    try:
        for ref, steps in cycles:
            ref = (ref[0] * 1e-6, ref[1] * 1e-6)
            steps = [tuple(x * 1e-6 for x in step) for step in steps]
            worst = max(worst, measure.undershoot(t, vout, steps, ref))
    except measure.MeasureError as e:
        raise BenchError(str(e)) from None
    rdy = rec.vector("v(rdy)")
    wakes = np.count_nonzero((rdy[:-1] < vdd / 2) & (rdy[1:] >= vdd / 2))
    if wakes != len(cycles):
        raise BenchError(f"RDY rose {wakes} times in {len(cycles)} wakes")
    report("burst_wakes", wakes)
    report("burst_undershoot_mv", worst)


if __name__ == "__main__":
    try:
        fitted, common, workdir, clock, ut = main()
        compare(fitted, common, workdir, clock)
        model_loop(fitted, common, workdir, clock)
        long_record(fitted, common, workdir, clock, common["vdd"])
    except BenchError as e:
        sys.exit(f"model bench: {e}")
