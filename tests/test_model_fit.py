# Tests of the model bench's fitting functions
import importlib.util
import math
import os

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "..", "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_pair_fit_recovers_tail_and_gm():
    print("pair fit on a known tanh")
    fb = np.linspace(0.1, 0.7, 121)
    i_out = 8e-6 * np.tanh((fb - 0.401) * 70e-6 / 8e-6) + 0.1e-6
    i_tail, gm, fb_zero = bench.fit_pair(fb, i_out)
    assert i_tail == pytest.approx(8e-6, rel=1e-3)
    assert gm == pytest.approx(70e-6, rel=1e-3)
    assert fb_zero == pytest.approx(0.401 - math.atanh(0.1 / 8) * 8 / 70, abs=1e-4)


def test_pair_fit_fails_without_sign_change():
    print("pair fit on a current that never changes sign")
    fb = np.linspace(0.1, 0.7, 121)
    with pytest.raises(bench.BenchError):
        bench.fit_pair(fb, 1e-6 + 0 * fb)


def test_edge_both_ways():
    print("limits of VG at the top and the bottom, and their knee")
    vg = np.linspace(0, 1.8, 361)
    top = 5e-6 * 0.5 * (1 + np.tanh((1.7 - vg) / 0.03))
    bottom = -5e-6 * 0.5 * (1 + np.tanh((vg - 0.1) / 0.05))
    half, knee = bench.fit_edge(vg, top, falling=True)
    assert half == pytest.approx(1.7, abs=2e-3)
    assert knee == pytest.approx(0.03, rel=0.05)
    half, knee = bench.fit_edge(vg, bottom, falling=False)
    assert half == pytest.approx(0.1, abs=2e-3)
    assert knee == pytest.approx(0.05, rel=0.05)


def test_poles():
    print("two equal poles from a complex response")
    f = np.logspace(3, 9, 121)
    h0, fp = bench.two_poles(f, 7e-5 / (1 + 1j * f / 2e7) ** 2)
    assert h0 == pytest.approx(7e-5, rel=1e-3)
    assert fp == pytest.approx(2e7, rel=1e-3)


def test_ahuja_path_without_miller():
    print("Ahuja path's Cc and X2 time constant, the Miller capacitor taken out first")
    f = np.logspace(3, 6, 61)
    s = 2j * np.pi * f
    c_c, c_x2, g, c_m = 2.3e-12, 0.3e-12, 1.8e-4, 0.8e-12
    y = s * c_c * g / (g + s * (c_c + c_x2)) + s * c_m
    found, tau = bench.ahuja_path(f, y - s * c_m)
    assert found == pytest.approx(c_c, rel=1e-6)
    assert tau == pytest.approx((c_c + c_x2) / g, rel=1e-6)


def test_detector_band():
    print("detectors' band-pass path under a coupling capacitance, its pole held at the dip")
    f = np.logspace(3, 9, 121)
    path = 4e-6 * (1j * f / 3e5) / (1 + 1j * f / 3e5) / (1 + 1j * f / 5e6) / (1 + 1j * f / 1.3e7)
    band = bench.detector_band(f, path + 2j * np.pi * f * 2e-15, 1.3e7)
    assert band["gain"] == pytest.approx(4e-6, rel=0.05)
    assert band["f_low"] == pytest.approx(3e5, rel=0.05)
    assert band["f_pole"] == pytest.approx(5e6, rel=0.05)
    assert not band["held"]
    assert band["f_peak"] < band["top"] < 1e8
    fast = 4e-6 * (1j * f / 3e5) / (1 + 1j * f / 3e5) / (1 + 1j * f / 5e8) / (1 + 1j * f / 1.3e7)
    band = bench.detector_band(f, fast + 2j * np.pi * f * 20e-15, 1.3e7)
    assert band["held"]
    assert band["f_pole"] == pytest.approx(band["top"])
    with pytest.raises(bench.BenchError):
        bench.detector_band(f, 2j * np.pi * f * 1e-15, 1.3e7)


def test_detector_band_whose_peak_the_coupling_hides():
    print("detectors' band-pass path under a coupling capacitance large enough that |h| never falls")
    f = np.logspace(3, 9, 121)
    path = 2e-6 * (1j * f / 3e5) / (1 + 1j * f / 3e5) / (1 + 1j * f / 5e6) / (1 + 1j * f / 1.3e7)
    h = path + 2j * np.pi * f * 200e-15
    assert np.all(np.diff(np.abs(h)) > 0)
    band = bench.detector_band(f, h, 1.3e7)
    # The window ends where the coupling has half the slope, before the path's poles, so the gain and the
    # high-pass corner come out only near their values (10 and 14 % high here).
    assert band["gain"] == pytest.approx(2e-6, rel=0.15)
    assert band["f_low"] == pytest.approx(3e5, rel=0.2)
    assert band["f_peak"] < band["top"] < 1e7
    assert band["rms"] < 0.05


def test_decay_and_recovery():
    print("return time and slew of a detector gate")
    t = np.linspace(0, 2e-6, 2001)
    assert bench.decay_time("test_return", t, 0.1 * np.exp(-t / 0.4e-6), 0.01, 0.08) == pytest.approx(0.4e-6, rel=1e-3)
    ut = 0.02585
    dev = np.empty_like(t)
    dev[0] = -0.15
    for k in range(1, t.size):
        dev[k] = dev[k - 1] + 0.05e6 * (1 - math.exp(dev[k - 1] / ut)) * (t[k] - t[k - 1])
    assert bench.recovery_rate("test_slew", t, dev, True, ut) == pytest.approx(0.05e6, rel=0.02)
    with pytest.raises(bench.BenchError):
        bench.decay_time("test_return", t, 0.1 + 0 * t, 0.01, 0.08)


def test_pass_fit_recovers_its_own_curve():
    print("pass-device fit on a curve of its own form, at two drain voltages")
    ut = 0.02585
    truth = [math.log(0.05), 1.0, 2.4, 40.0, 1.0, 0.02, 0.35, 0.07]
    vsg = np.tile(np.linspace(0, 1.8, 181), 2)
    vsd = np.repeat([0.45, 0.65], 181)
    i = bench.pass_current(truth, vsg, vsd, ut)
    p, rms = bench.fit_pass(vsg, vsd, i, ut)
    assert rms < 0.05
    for v in (0.5, 1.0, 1.5):
        assert bench.pass_current(p, np.array([v]), np.array([0.45]), ut)[0] == pytest.approx(
            bench.pass_current(truth, np.array([v]), np.array([0.45]), ut)[0], rel=0.1)


def test_bounds_are_named(capsys):
    print("a fit that ends at a bound says so and why, prints its residual, and a value under its floor is named")
    x = np.linspace(0, 1, 41)
    y = np.exp(-3 * x)

    def residual(p):
        return p[0] * np.exp(-p[1] * x) - y
    bounds = {"a": bench.Bound(0, 10, "an amplitude is positive", "ten times the data"),
              "k": bench.Bound(0.5, 2, "slower than 0.5 is not a decay here", "a test's ceiling")}
    p, rms, side = bench.solve("test_decay", residual, [[1.0, 1.0]], bounds)
    assert p[1] == pytest.approx(2, rel=1e-4)
    assert list(side) == [0, 1]
    assert rms > 0.01
    bounds["k"] = bench.Bound(0.5, 5, "slower than 0.5 is not a decay here", "a test's ceiling")
    p, rms, side = bench.solve("test_free", residual, [[1.0, 1.0]], bounds)
    assert p == pytest.approx([1, 3], rel=1e-6)
    assert rms < 1e-8
    assert not side.any()
    assert bench.floor("k_tail", -0.2, 0.0) == 0.0
    assert bench.floor("r_prf", 5e4, 1e3) == 5e4
    out = capsys.readouterr().out
    assert "test_decay: k = 2 ends at its upper bound 2: a test's ceiling" in out
    assert "test_decay_fit_rms_pct = " in out
    assert "test_free: " not in out
    assert "k_tail fitted as -0.2, held at its floor 0" in out
    assert "r_prf" not in out
    with pytest.raises(ValueError):
        bench.Bound(0, 1, "a reason for the lower end only")


def test_unbounded_parameter_never_ends_at_a_bound(capsys):
    print("a parameter without bounds that runs far out (a log amplitude towards nothing) is not at a bound")
    x = np.linspace(1, 2, 21)

    def residual(p):
        return np.concatenate((x - p[1] * x, [np.exp(p[0])]))      # exp(p[0]) is best at nothing: p[0] runs off
    bounds = {"log_a": bench.Bound(-np.inf, np.inf), "b": bench.Bound(-np.inf, np.inf)}
    p, rms, side = bench.solve("test_open", residual, [[0.0, 0.5]], bounds)
    assert p[1] == pytest.approx(1, rel=1e-6)
    assert p[0] < -5
    assert not side.any()
    assert "ends at" not in capsys.readouterr().out


def test_cascode_fit():
    print("Ahuja path's cascode: standing current and transconductance of a known exponential")
    x = np.linspace(-0.05, 0.2, 101)
    i_cas, g_cas = 6e-6, 1.5e-4
    i_cas_fit, g_cas_fit = bench.fit_cascode(x, i_cas * (1 - np.exp(-x * g_cas / i_cas)))
    assert i_cas_fit == pytest.approx(i_cas, rel=1e-4)
    assert g_cas_fit == pytest.approx(g_cas, rel=1e-4)


def test_gate_charge_fit():
    print("pass gate's channel capacitance: centre and width of a known logistic step at five points")

    class Sweep:
        scale = np.array([1e6])

        def __init__(self, cgg, cgd):
            self.cgg, self.cgd = cgg, cgd

        def vector(self, name, complex_wanted=False):
            k = int(name[4:-1])
            w = 2 * np.pi * 1e6
            return np.array([(-1j * w * self.cgg[k]) if name.startswith("i(vg") else 1j * w * self.cgd[k]])
    vsg = np.linspace(0.3, 1.2, 5)
    cgg = 1e-12 + 4e-12 / (1 + np.exp(-(vsg - 0.75) / 0.12))
    cgg[0], cgg[-1] = 1e-12, 5e-12
    fitted = {"_ac_vsg": vsg}
    bench.fit_gate_charge(Sweep(cgg, 0.3 * cgg), 1.8, fitted)
    assert fitted["p_vcg"] == pytest.approx(0.75, abs=0.01)
    assert fitted["p_vc"] == pytest.approx(0.12, rel=0.05)


def test_detector_gm():
    print("detector transconductance against a numerical slope, in weak and strong inversion")
    ut = 0.02585
    for v0 in (-0.3, 0.0, 0.2):
        step = 1e-6
        slope = 1e-7 * (bench.ekv(np.array([(v0 + step) / (1.5 * ut)])) -
                        bench.ekv(np.array([(v0 - step) / (1.5 * ut)])))[0] / (2 * step)
        assert bench.ekv_gm(1e-7, v0, 1.5, ut) == pytest.approx(slope, rel=1e-5)
    assert bench.ekv_gm(1e-7, -0.5, 1.5, ut) == pytest.approx(
        1e-7 * math.exp(-0.5 / (1.5 * ut)) / (1.5 * ut), rel=5e-3)


def test_rise_fit_after_the_fall_share():
    print("rise detector fitted from a current that also holds the fall detector's cut")
    ut = 0.02585
    t = np.linspace(0, 3e-6, 301)
    qf = 0.1 * np.exp(-t / 2e-6)
    qr = 0.07 * np.exp(-t / 0.1e-6)
    rise = bench.detector_current(qr, 2e-7, -0.05, 1.5, ut)
    current = rise - bench.detector_current(-qf, 3e-7, 0.0, 1.4, ut)
    up = current + bench.detector_current(-qf, 3e-7, 0.0, 1.4, ut)
    i_s, v0, n = bench.fit_detector("test_rise", qr, up, ut)
    assert bench.ekv_gm(i_s, v0, n, ut) == pytest.approx(bench.ekv_gm(2e-7, -0.05, 1.5, ut), rel=1e-3)
    assert bench.detector_current(np.array([0.1]), 1e-7, -0.5, 1.5, ut)[0] == pytest.approx(
        1e-7 * math.exp(-0.5 / (1.5 * ut)) * (math.exp(0.1 / (1.5 * ut)) - 1), rel=2e-2)


def test_weak_detector_ends_at_its_bound(capsys):
    print("a detector deep in weak inversion: v0 goes to its lower bound with the reason, gm holds")
    ut = 0.02585
    q = np.linspace(0, 0.08, 81)
    current = bench.detector_current(q, 1e-7, -0.45, 1.3, ut)
    i_s, v0, n = bench.fit_detector("test_weak", q, current, ut)
    assert v0 == pytest.approx(-0.3, abs=1e-3)
    assert n == pytest.approx(1.3, rel=0.02)
    assert bench.ekv_gm(i_s, v0, n, ut) == pytest.approx(bench.ekv_gm(1e-7, -0.45, 1.3, ut), rel=0.01)
    assert "test_weak: v0 = -0.3 ends at its lower bound -0.3: deep in weak inversion" in capsys.readouterr().out
