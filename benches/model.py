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
    I = i_tail tanh((FB - FB0) gm / i_tail) + offset."""
    high, low = i_out[-5:].mean(), i_out[:5].mean()
    if not high > 0 > low:
        raise BenchError(f"output current does not change sign over the FB sweep ({low:g} .. {high:g})")
    scale = (high - low) / 2

    def residual(p):
        return (p[0] * np.tanh((fb - p[1]) / p[2]) + p[3] - i_out) / scale
    p, _ = levenberg(residual, [scale, crossing(fb, i_out), 0.05, 0.0])
    i_tail, v_lin = p[0], p[2]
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
    return h0, np.median(f[use] / np.tan(phase[use] / 2))


def ahuja_path(f, y):
    """Cc and X2's time constant (Cc + Cx2) / g from the admittance y = j w Cc / (1 + j w (Cc + Cx2) / g)."""
    w = 2 * np.pi * f
    z = 1 / y
    c_c = np.median(-1 / (w * z.imag))
    return c_c, np.median(z.real) * c_c


def detector_band(f, h, f_x2):
    """Gain, high-pass corner and mirror pole of the detectors' path
    h = a (j f / fl) / (1 + j f / fl) / (1 + j f / fm) / (1 + j f / fx2) + j w cp, fitted up to the first dip of
    |h| after its peak, where coupling past the path takes over. The pole is held at that dip if the fit puts it
    beyond."""
    mag = np.abs(h)
    rising = np.diff(mag) > 0
    peak = np.argmax(~rising)
    if peak == 0:
        raise BenchError("the detectors' path shows no peak within the sweep")
    dip = peak + np.argmax(rising[peak:]) if rising[peak:].any() else len(f) - 1
    top = f[dip]
    ceiling = np.array([np.inf, np.inf, math.log(top), np.inf])

    def form(p, x):
        a, f_low, f_pole, c_p = np.exp(np.minimum(p, ceiling))
        return (a * (1j * x / f_low) / (1 + 1j * x / f_low) / (1 + 1j * x / f_pole) / (1 + 1j * x / f_x2)
                + 2j * np.pi * x * c_p)

    def residual(p):
        r = (form(p, f[:dip + 1]) - h[:dip + 1]) / mag[:dip + 1]
        return np.concatenate((r.real, r.imag))
    start = [math.log(mag[peak]), math.log(f[peak] / 5), math.log(min(2 * f[peak], top)),
             math.log(mag[dip] / (2 * np.pi * top) / 10)]
    p, cost = levenberg(residual, start)
    gain, f_low, f_pole, _ = np.exp(np.minimum(p, ceiling))
    return dict(gain=gain, f_low=f_low, f_pole=f_pole, rms=math.sqrt(cost / (2 * (dip + 1))),
                held=f_pole >= top * (1 - 1e-9), f_peak=f[peak], peak=mag[peak], top=top)


def grid_fit(model, x, y, grids, weight=None):
    """Least squares over a grid of nonlinear parameters, the scale solved in closed form."""
    w = np.ones_like(y) if weight is None else weight
    best = (math.inf, None)
    for point in np.array(np.meshgrid(*grids, indexing="ij")).reshape(len(grids), -1).T:
        g = model(x, *point)
        scale = np.sum(w * g * y) / np.sum(w * g * g)
        if not scale > 0:
            continue
        err = np.sum(w * (scale * g - y) ** 2)
        if err < best[0]:
            best = (err, (scale, *point))
    if best[1] is None:
        raise BenchError("no grid point fits")
    return best[1]


def warn(message):
    print(f"# warning: {message}", flush=True)


def check_grid_bounds(fit, names, grids, values):
    """Name every parameter of a grid fit that ends on its grid's edge."""
    for name, grid, value in zip(names, grids, values):
        if len(grid) > 1 and value in (grid[0], grid[-1]):
            warn(f"{fit}: {name} = {value:.4g} ends at the bound of its grid [{grid[0]:.4g}, {grid[-1]:.4g}]")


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


def levenberg(residual, p0, steps=200):
    """Levenberg-Marquardt on a residual vector, numerical Jacobian."""
    p = np.array(p0, dtype=float)
    r = residual(p)
    cost = r @ r
    lam = 1e-3
    for _ in range(steps):
        jac = np.empty((r.size, p.size))
        for k in range(p.size):
            dp = np.zeros_like(p)
            dp[k] = 1e-6 * max(abs(p[k]), 1e-3)
            jac[:, k] = (residual(p + dp) - r) / dp[k]
        a = jac.T @ jac
        g = jac.T @ r
        while True:
            step = np.linalg.solve(a + lam * np.diag(np.diag(a) + 1e-30), -g)
            trial = p + step
            rt = residual(trial)
            if np.all(np.isfinite(rt)) and rt @ rt < cost:
                p, r, cost = trial, rt, rt @ rt
                lam = max(lam / 3, 1e-9)
                break
            lam *= 10
            if lam > 1e9:
                return p, cost
        if np.max(np.abs(step)) < 1e-9:
            break
    return p, cost


def pass_current(p, vsg, vsd, ut):
    log_is, vth, n, theta, lam, eta, v_off, s_off = p
    vp = (vsg - vth + eta * vsd) / n
    i = math.exp(log_is) * (ekv(vp / ut) - ekv((vp - vsd) / ut)) * (1 + lam * np.sqrt(vsd * vsd + 1e-4))
    i = i / (1 + theta * ut * np.log1p(np.exp(np.minimum(vp / ut, 80))))
    return i / (1 + np.exp(np.minimum((v_off - vsg) / s_off, 80)))


def fit_pass(vsg, vsd, i_drain, ut):
    """EKV parameters of the pass device from log I(VSG) at two VSD: first above 0.1 uA with the
    deep-off roll-off parked, then over the whole range."""
    def residual_above(floor, parked=()):
        use = i_drain > floor

        def residual(p):
            full = np.concatenate((p, parked))
            return np.log(np.maximum(pass_current(full, vsg[use], vsd[use], ut), 1e-30)) - np.log(i_drain[use])
        return residual, use.sum()

    residual, _ = residual_above(1e-7, parked=(-1.0, 0.1))
    first = min((levenberg(residual, [math.log(1e-3), vth, 1.5, 1.0, 0.5, 0.01]) for vth in (0.4, 0.7, 1.0)),
                key=lambda fit: fit[1])[0]
    residual, count = residual_above(1e-12)
    p, cost = min((levenberg(residual, np.concatenate((first, [v_off, 0.1]))) for v_off in (0.2, 0.35, 0.5)),
                  key=lambda fit: fit[1])
    rms = math.sqrt(cost / count)
    if rms > 0.2:
        raise BenchError(f"pass device fit: rms error {100 * rms:.0f} % of the current")
    return p, rms


def recovery_rate(t, dev, limited_below, ut):
    """I / C of a pseudo-resistor from the slope of a gate returning from a step."""
    slope = np.gradient(dev, t)
    x = (1 - np.exp(dev / ut)) if limited_below else (np.exp(-dev / ut) - 1)
    use = np.abs(dev) > ut / 2
    if use.sum() < 5:
        raise BenchError("the detector gate moved too little to fit its pseudo-resistor")
    rate = np.sum(slope[use] * x[use]) / np.sum(x[use] ** 2)
    return abs(rate)


def decay_time(t, dev, low, high):
    """Time constant of a gate returning towards its bias, from log |dev| between two levels."""
    use = (np.abs(dev) > low) & (np.abs(dev) < high)
    if use.sum() < 5:
        raise BenchError("the detector gate gave too few points for its return time")
    slope = np.polyfit(t[use], np.log(np.abs(dev[use])), 1)[0]
    if slope >= 0:
        raise BenchError("the detector gate does not return towards its bias")
    return -1 / slope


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
    report("pass_fit_rms_pct", 100 * rms)
    clock.lap("pass device and divider")

    # fit the amplifier's pair and output stage
    amp = dict(common, fb_start=vref - 0.3, fb_stop=vref + 0.3, fb_high=vref + 0.2, fb_low=vref - 0.2,
               fb_zero=vref, vg_near_top=round(vdd - 0.6, 4))
    run_deck(workdir, "amp_dc", **amp)
    sweep = table(workdir, "amp_fb.dat")
    i_tail, gm, fb_zero = fit_pair(sweep.scale, sweep.vector("i(vg)"))
    amp["fb_zero"] = fb_zero
    zero = table(workdir, "amp_vg_zero.dat")
    r_out = -1 / np.polyfit(zero.scale, zero.vector("i(vg)"), 1)[0]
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
    report("detector_ac_fit_rms_pct", 100 * path["rms"])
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
    grids = [np.geomspace(0.5, 200, 300)]
    i_cas, g_cas = grid_fit(lambda x, g: (1 - np.exp(-x * g)), x2_dev[moving], i_ah[moving], grids)
    check_grid_bounds("Ahuja path", ["g_cas / i_cas"], grids, [g_cas])
    g_cas *= i_cas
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
    i_prf = recovery_rate(t[fall], qf_dev[fall], True, ut) * (c_q + c_qf)
    grids = [np.linspace(-0.3, 0.3, 61), np.linspace(1.0, 3.0, 41)]
    f_is, f_v0, f_n = grid_fit(lambda q, v0, n: detector_current(-q, 1, v0, n, ut), qf_dev[fall], -d_dev[fall],
                               grids)
    check_grid_bounds("fall detector", ["f_v0", "f_n"], grids, [f_v0, f_n])
    boosted = np.abs(d_dev[fall]) > 0.2 * np.abs(d_dev[fall]).max()
    k_tail = np.sum(e_dev[fall][boosted] * d_dev[fall][boosted]) / np.sum(d_dev[fall][boosted] ** 2) - 1

    rise = window(t, 6.1e-6, 8.95e-6)
    i_prr = recovery_rate(t[rise], qr_dev[rise] - qr_dev[np.argmax(t >= 5.9e-6)], False, ut) * (c_q + c_qr)
    # Take the fall detector's share out of the rise. QR returns within a few hundred ns while QF stays raised
    # for microseconds, so the fall detector's cut would otherwise be read as rise current at QR's bias.
    up = d_dev + detector_current(-qf_dev, f_is, f_v0, f_n, ut)
    before = window(t, 5.5e-6, 5.95e-6)
    r_is, r_v0, r_n = grid_fit(lambda q, v0, n: detector_current(q, 1, v0, n, ut), qr_dev[rise] - qr_dev[before].mean(),
                               up[rise] - up[before].mean(), grids)
    check_grid_bounds("rise detector", ["r_v0", "r_n"], grids, [r_v0, r_n])
    # deep in weak inversion only i_s e^(v0 / n ut) is defined, so v0 may sit on its bound while gm stays fixed
    report("detector_fall_gm_us", 1e6 * ekv_gm(f_is, f_v0, f_n, ut))
    report("detector_rise_gm_us", 1e6 * ekv_gm(r_is, r_v0, r_n, ut))

    back = window(t, 4.1e-6, 5.9e-6)
    r_prf = floor("r_prf", decay_time(t[back], qf_dev[back], 0.01, 0.08) / (c_q + c_qf) - ut / i_prf, 1e3)
    back = window(t, 1.06e-6, 1.9e-6)
    r_prr = floor("r_prr", decay_time(t[back], qr_dev[back], 0.005, 0.05) / (c_q + c_qr) - ut / i_prr, 1e3)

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
    best = (math.inf, None)
    for centre in np.linspace(vsg[0], vsg[-1], 61):
        for width in np.geomspace(0.01, 0.5, 40):
            err = np.sum((cgg[0] + c_ch / (1 + np.exp(-(vsg - centre) / width)) - cgg) ** 2)
            if err < best[0]:
                best = (err, (centre, width))
    fitted.update(p_cgs_off=cgg[0] - cgd[0], p_cgd_off=cgd[0], p_cch=c_ch,
                  p_xd=float(np.clip((cgd.max() - cgd[0]) / c_ch, 0, 1)), p_vcg=best[1][0], p_vc=best[1][1])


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
        long_record(fitted, common, workdir, clock, common["vdd"])
    except BenchError as e:
        sys.exit(f"model bench: {e}")
