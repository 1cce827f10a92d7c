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
    print("two equal poles, and a band's upper corner, from complex responses")
    f = np.logspace(3, 9, 121)
    h0, fp = bench.two_poles(f, 7e-5 / (1 + 1j * f / 2e7) ** 2)
    assert h0 == pytest.approx(7e-5, rel=1e-3)
    assert fp == pytest.approx(2e7, rel=1e-3)
    band = 1e-6 * (1j * f / 1e5) / (1 + 1j * f / 1e5) / (1 + 1j * f / 3e7)
    assert bench.pole_frequency(f, band) == pytest.approx(3e7, rel=0.05)
    with pytest.raises(bench.BenchError):
        bench.pole_frequency(f, 1e-6 + 0 * f)


def test_decay_and_recovery():
    print("return time and slew of a detector gate")
    t = np.linspace(0, 2e-6, 2001)
    assert bench.decay_time(t, 0.1 * np.exp(-t / 0.4e-6), 0.01, 0.08) == pytest.approx(0.4e-6, rel=1e-3)
    ut = 0.02585
    dev = np.empty_like(t)
    dev[0] = -0.15
    for k in range(1, t.size):
        dev[k] = dev[k - 1] + 0.05e6 * (1 - math.exp(dev[k - 1] / ut)) * (t[k] - t[k - 1])
    assert bench.recovery_rate(t, dev, True, ut) == pytest.approx(0.05e6, rel=0.02)
    with pytest.raises(bench.BenchError):
        bench.decay_time(t, 0.1 + 0 * t, 0.01, 0.08)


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
