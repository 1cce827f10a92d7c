"""Tests of scripts/measure.py."""
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "measure.py"
C = "tests/cases/"

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
mc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mc)
_spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)


def run(*args, cwd=ROOT, signoff_dir=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(*args, **kw):
    """The figures printed by one successful call, checking the "NAME = VALUE" form."""
    p = run(*args, **kw)
    assert p.returncode == 0 and p.stderr == "", p.stderr
    found = {}
    for line in p.stdout.splitlines():
        m = re.fullmatch(r"([A-Za-z_]\w*) = (-?\d[\d.]*(e[-+]\d+)?)", line)
        assert m, line
        found[m[1]] = float(m[2])
    return found


def figure(*args, **kw):
    (value,) = figures(*args, **kw).values()
    return value


def fails(*args, **kw):
    """A call that must print nothing on stdout, one line on stderr, and exit non-zero."""
    p = run(*args, **kw)
    assert p.returncode != 0
    assert p.stdout == ""
    assert len(p.stderr.splitlines()) == 1 and p.stderr.startswith("measure.py: "), p.stderr
    return re.sub(r"\S*tests/cases/\S*", "FILE", p.stderr)    # so that a case's name is no match


# --- wake: exponential settling from t_en, final value averaged over [T_A, T_B] -------------

WAKE = [C + "wake.txt", "--en-col", "v(en)", "--final", *mc.T_FINAL]


def exact_wake_us(coeff, tol):
    """Output V*(1 + coeff*exp(-x/TAU)) after t_en: its average over the final window, then the
    time its band edge is crossed, in us after t_en."""
    t_a, t_b = mc.T_FINAL
    xa, xb = t_a - mc.T_EN, t_b - mc.T_EN
    v = mc.V_FINAL
    final = v * (1 + coeff * mc.TAU * (math.exp(-xa / mc.TAU) - math.exp(-xb / mc.TAU)) / (t_b - t_a))
    edge = final * (1 + math.copysign(tol, coeff))
    return mc.TAU * math.log(coeff * v / (edge - v)) * 1e6


@pytest.mark.parametrize("tol", [0.02, 0.05])
def test_wake_settling_from_below(tol):
    got = figure("wake", *WAKE, "--out-col", "v(out_up)", "--tol", tol)
    assert got == pytest.approx(exact_wake_us(-1, tol), abs=2e-3)    # 2 ns of ~2 us


def test_wake_settling_from_above():
    got = figure("wake", *WAKE, "--out-col", "v(out_down)", "--name", "t_wake_us")
    assert got == pytest.approx(exact_wake_us(mc.K_OVER, 0.02), abs=2e-3)


def test_wake_times_from_the_rising_edge_not_a_falling_one():
    # EN falls at 0.55 us and at 12.05 us and rises at 2.05 us: only the rise may start the clock.
    got = figure("wake", *WAKE, "--out-col", "v(out_up)")
    assert abs(got - exact_wake_us(-1, 0.02)) < 0.1 * (mc.T_EN - mc.T_EN_FALL) * 1e6


def test_wake_fails_when_en_never_rises():
    assert "never rises" in fails("wake", C + "wake.txt", "--en-col", "v(en_off)", "--out-col", "v(out_up)",
                                  "--final", *mc.T_FINAL)


def test_wake_fails_when_not_settled_at_t_a():
    assert "not settled" in fails("wake", C + "wake.txt", "--en-col", "v(en)", "--out-col", "v(out_up)",
                                  "--final", "3u", "11.9u")


def test_wake_fails_when_the_final_window_is_past_the_data():
    assert "outside the data" in fails("wake", C + "wake.txt", "--en-col", "v(en)", "--out-col", "v(out_up)",
                                       "--final", "10u", "20u")


@pytest.mark.parametrize("tol", ["0", "-0.02"])
def test_wake_fails_on_a_band_of_no_width(tol):
    fails("wake", *WAKE, "--out-col", "v(out_up)", "--tol", tol)


# --- undershoot: reference averaged before the step, minimum after -------------------------

STEP = ["undershoot", C + "step.txt", "--col", "v(out)"]
WIN_A = ["--window", "1u", "2u", "6.5u"]     # dip of DIP_A, then an overshoot of OVER_A
WIN_B = ["--window", "7e-6", "8e-6", "1e-5"]  # dip of DIP_B from LB


def test_undershoot_one_window():
    # The reference is L0, the mean of the ripple, not its peak at T_START (5 mV more); the
    # overshoot in the same window does not count.
    assert figure(*STEP, *WIN_A) == pytest.approx(mc.DIP_A * 1e3, abs=0.1)


def test_undershoot_reference_is_the_level_before_its_own_step():
    assert figure(*STEP, *WIN_B) == pytest.approx(mc.DIP_B * 1e3, abs=0.1)   # from LB, not L0


@pytest.mark.parametrize("windows", [WIN_A + WIN_B, WIN_B + WIN_A])
def test_undershoot_worst_window_in_either_order(windows):
    assert figure(*STEP, *windows, "--name", "undershoot_mv") == pytest.approx(max(mc.DIP_A, mc.DIP_B) * 1e3,
                                                                                abs=0.1)


REF_L0 = ["--ref", "0", "2u"]                 # the settled L0 before the first step


def test_undershoot_common_reference():
    # From L0 rather than LB: the 20 mV move before the second step counts too.
    assert figure(*STEP, *WIN_B, *REF_L0) == pytest.approx((mc.DIP_B + mc.L0 - mc.LB) * 1e3, abs=0.5)


@pytest.mark.parametrize("windows", [WIN_A + WIN_B, WIN_B + WIN_A])
def test_undershoot_common_reference_worst_in_either_order(windows):
    assert figure(*STEP, *windows, *REF_L0) == pytest.approx((mc.DIP_B + mc.L0 - mc.LB) * 1e3, abs=0.5)


def test_undershoot_fails_on_a_reference_past_the_data():
    assert "outside the data" in fails(*STEP, *WIN_A, "--ref", "9u", "12u")


def test_undershoot_fails_on_a_window_past_the_data():
    assert "outside the data" in fails(*STEP, "--window", "7u", "8u", "12u")


def test_undershoot_fails_on_a_window_out_of_order():
    fails(*STEP, "--window", "2u", "1u", "6u")


# --- err: worst |v - target| over the windows ------------------------------------------------

ERR = ["err", C + "step.txt", "--col", "v(out)", "--target", "1.35"]
QUIET_A = ["--window", "1u", "2u"]        # L0 with its ripple
QUIET_B = ["--window", "7.2u", "7.9u"]    # LB with its ripple, through a trough at 7.5 us


def test_err_one_window():
    assert figure(*ERR, *QUIET_A) == pytest.approx(mc.RIPPLE * 1e3, abs=0.01)


@pytest.mark.parametrize("windows", [QUIET_A + QUIET_B, QUIET_B + QUIET_A])
def test_err_worst_window_in_either_order(windows):
    assert figure(*ERR, *windows) == pytest.approx((mc.L0 - mc.LB + mc.RIPPLE) * 1e3, abs=0.01)


def test_err_without_window_takes_every_row():
    worst = max(mc.OVER_A, mc.L0 - mc.LB + mc.DIP_B) * 1e3       # the overshoot above, the dip below
    assert figure(*ERR) == pytest.approx(worst, abs=0.01)


def test_err_over_a_nested_dc_sweep():
    worst = np.max(np.abs(np.array(mc.DC_VOUT) - 1.35)) * 1e3
    assert figure("err", C + "dc_sweep.txt", "--col", "v(out)", "--target", "1.35") == pytest.approx(worst, abs=1e-3)
    assert "not increasing" in fails("err", C + "dc_sweep.txt", "--col", "v(out)", "--target", "1.35",
                                     "--window", "1.6", "1.9")


# --- pm: phase margin of a loop gain ---------------------------------------------------------

def gain_phase(f, a0, poles, zeros):
    """|LG| and its phase in degrees, as the sum of each factor's angle: unwrapped by nature."""
    mag = a0 * np.prod([np.hypot(1, f / z) for z in zeros], axis=0) / np.prod([np.hypot(1, f / p) for p in poles],
                                                                            axis=0)
    phase = np.degrees(sum(np.arctan(f / z) for z in zeros) - sum(np.arctan(f / p) for p in poles))
    return mag, phase


def principal_margin(phase):
    """180 minus the magnitude of a phase in degrees taken into (-180, 180]."""
    return 180 - abs(180 - (180 - phase) % 360)


def exact_margins(case, principal=True):
    """The margin at every unity crossing, each crossing found by bisection on log |LG|: from the
    principal phase, or 180 + the unwrapped phase."""
    f = np.logspace(2, 10, 20001)
    above = gain_phase(f, **case)[0] > 1
    margins = []
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        lo, hi = math.log(f[i]), math.log(f[i + 1])
        for _ in range(80):
            mid = (lo + hi) / 2
            if (gain_phase(np.exp(mid), **case)[0] > 1) == above[i]:
                lo = mid
            else:
                hi = mid
        phase = float(gain_phase(np.exp(lo), **case)[1])
        margins.append(principal_margin(phase) if principal else 180 + phase)
    return margins


def test_pm_one_pole():
    (p,) = mc.LG_1POLE["poles"]
    fc = p * math.sqrt(mc.LG_1POLE["a0"] ** 2 - 1)
    exact = 180 - math.degrees(math.atan(fc / p))                 # 90.06: a single pole gives -90
    assert figure("pm", C + "lg_1pole.txt", "--col", "lg") == pytest.approx(exact, abs=0.05)


def test_pm_two_poles():
    a0, (p1, p2) = mc.LG_2POLE["a0"], mc.LG_2POLE["poles"]
    # |LG| = 1: u^2/(p1 p2)^2 + u (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0, u = fc^2
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    exact = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    assert 40 < exact < 70
    assert figure("pm", C + "lg_2pole.txt", "--col", "lg") == pytest.approx(exact, abs=0.1)
    assert exact_margins(mc.LG_2POLE) == pytest.approx([exact], abs=1e-6)   # the bisection agrees


def test_pm_past_minus_180_is_the_principal_value():
    # The phase is -203 deg at the crossover, 157 deg as a principal value: the margin reads 23 deg, not -23.
    (unwrapped,) = exact_margins(mc.LG_3POLE, principal=False)
    (exact,) = exact_margins(mc.LG_3POLE)
    assert unwrapped < -10 and exact == pytest.approx(-unwrapped, abs=1e-9)
    assert figure("pm", C + "lg_3pole.txt", "--col", "lg") == pytest.approx(exact, abs=0.2)


def test_pm_of_a_mirrored_phase_is_the_same():
    # The conjugate loop gain climbs to +128 deg where the original falls to -128.
    got = figure("pm", C + "lg_2pole.txt", "--col", "lg")
    assert figure("pm", C + "lg_mirrored.txt", "--col", "lg") == pytest.approx(got, abs=1e-6)


@pytest.mark.parametrize("col, worst_at", [("lg_a", 0), ("lg_b", -1)])
def test_pm_worst_of_several_crossings(col, worst_at):
    exact = exact_margins(mc.LG_A if col == "lg_a" else mc.LG_B)
    assert len(exact) == 3 and exact[worst_at] == min(exact) and sorted(exact)[1] - min(exact) > 10
    assert figure("pm", C + "lg_multi.txt", "--col", col) == pytest.approx(min(exact), abs=0.2)


@pytest.mark.parametrize("files", [["lg_1pole.txt", "lg_2pole.txt"], ["lg_2pole.txt", "lg_1pole.txt"]])
def test_pm_worst_of_several_files_in_either_order(files):
    worst = min(exact_margins(mc.LG_1POLE) + exact_margins(mc.LG_2POLE))
    assert figure("pm", *[C + f for f in files], "--col", "lg") == pytest.approx(worst, abs=0.1)


def test_several_figures_from_one_call():
    got = figures("pm", C + "lg_1pole.txt", "--col", "lg", "--name", "pm_100ua_deg", "+",
                  "pm", C + "lg_2pole.txt", "--col", "lg", "--name", "pm_20ma_deg")
    assert list(got) == ["pm_100ua_deg", "pm_20ma_deg"]
    assert got["pm_100ua_deg"] == pytest.approx(exact_margins(mc.LG_1POLE)[0], abs=0.05)
    assert got["pm_20ma_deg"] == pytest.approx(exact_margins(mc.LG_2POLE)[0], abs=0.1)


@pytest.mark.parametrize("case, message", [
    ("lg_short.txt", "never falls below 1"),
    ("lg_low.txt", "not above 1"),
    ("lg_inverted.txt", "not positive real"),
])
def test_pm_fails_without_a_valid_crossing(case, message):
    assert message in fails("pm", C + case, "--col", "lg")


def test_pm_fails_on_a_real_column_or_a_transient():
    assert "not complex" in fails("pm", C + "lg_1pole.txt", "--col", "mag(lg)")
    assert "not 'frequency'" in fails("pm", C + "step.txt", "--col", "v(out)")


def test_pm_fails_if_any_file_fails():
    fails("pm", C + "lg_1pole.txt", C + "lg_short.txt", "--col", "lg")


# --- gm and hfpeak: where the loop gain turns negative real above its crossover ----------------

AC_GRID = np.logspace(2, 10, 8 * 20 + 1)      # the generator's sweep, for figures taken at its points


def response(f, a0, poles, zeros, resonances=()):
    """|LG| and its phase in degrees, each factor's angle summed: unwrapped by nature."""
    mag, phase = gain_phase(f, a0, poles, zeros)
    for f0, q in resonances:
        mag = mag / np.hypot(1 - (f / f0) ** 2, f / (f0 * q))
        phase = phase - np.degrees(np.arctan2(f / (f0 * q), 1 - (f / f0) ** 2))
    return mag, phase


def bisect(test, lo, hi):
    """The point in log f where test(f) changes, test(lo) being true."""
    lo, hi = math.log(lo), math.log(hi)
    for _ in range(100):
        mid = (lo + hi) / 2
        if test(math.exp(mid)):
            lo = mid
        else:
            hi = mid
    return math.exp(lo)


def exact_gain_margin(case):
    """The crossover, then the first point above it where the phase meets 180 + 360 k, by
    bisection on the closed form: (f_180, its margin in dB), or (crossover, None) when the phase
    meets none up to 10 GHz."""
    f = np.logspace(2, 10, 80001)
    mag, phase = response(f, **case)
    i = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0][0]
    f_cross = bisect(lambda x: response(x, **case)[0] > 1, f[i], f[i + 1])
    turn = np.floor((phase - 180) / 360)
    for j in np.nonzero(turn[1:] != turn[:-1])[0]:
        if f[j + 1] <= f_cross:
            continue
        start = turn[j]
        f_180 = bisect(lambda x: np.floor((response(x, **case)[1] - 180) / 360) == start, f[j], f[j + 1])
        assert f_180 > f_cross
        return f_180, -20 * math.log10(response(f_180, **case)[0])
    return f_cross, None


def peak_above(case, f0):
    """The largest |LG| in dB of the generator's points above f0."""
    return 20 * math.log10(response(AC_GRID[AC_GRID > f0], **case)[0].max())


GM = ["gm", C + "lg_gm.txt", "--col"]


def test_gm_through_minus_180():
    f_180, exact = exact_gain_margin(mc.LG_GM)
    assert 5 < exact < 7 and f_180 == pytest.approx(1e7, rel=0.01)
    assert figure(*GM, "lg") == pytest.approx(exact, abs=0.02)


def test_gm_through_plus_180():
    f_180, exact = exact_gain_margin(mc.LG_UP)
    assert response(f_180, **mc.LG_UP)[1] == pytest.approx(180, abs=1e-6) and exact > 50
    assert figure(*GM, "lg_up") == pytest.approx(exact, abs=0.1)      # 100 dB a decade there


def test_gm_skips_the_crossings_below_the_crossover():
    # The phase passes -180 twice where |LG| is 67 and 31 dB: those belong to a conditionally stable loop.
    f_180, exact = exact_gain_margin(mc.LG_COND)
    assert f_180 > 1e6 and exact > 30
    assert figure(*GM, "lg_cond", "--name", "gm_db") == pytest.approx(exact, abs=0.05)


def test_gm_without_a_crossing_bounds_it_by_the_nearest_approach_to_minus_one():
    # Two real poles: the phase tends to -180 and never meets it, so the margin is unbounded;
    # the figure is the bound from the least |1 + LG| of the generator's points above the crossover.
    f_cross, exact = exact_gain_margin(mc.LG_2POLE)
    assert exact is None
    above = AC_GRID[AC_GRID > f_cross]
    mag, phase = response(above, **mc.LG_2POLE)
    nearest = np.abs(1 + mag * np.exp(1j * np.radians(phase))).min()
    bound = -20 * math.log10(1 - nearest)
    assert 9 < bound < 11 and -peak_above(mc.LG_2POLE, f_cross) < 0.2     # |LG| alone would bound it near 0 dB
    assert figure("gm", C + "lg_2pole.txt", "--col", "lg") == pytest.approx(bound, abs=1e-3)


def test_gm_without_a_crossing_or_an_approach_is_bounded_by_the_top_of_the_sweep():
    # One pole: LG stays in the right half plane, |1 + LG| > 1 everywhere, so only the sweep's top bounds it.
    top = AC_GRID[-1:]
    mag, _ = response(top, **mc.LG_1POLE)
    bound = -20 * math.log10(mag[0])
    assert 55 < bound < 65
    assert figure("gm", C + "lg_1pole.txt", "--col", "lg") == pytest.approx(bound, abs=1e-3)


def test_gm_fails_where_no_bound_follows(tmp_path):
    # One pole with |LG| rising again over the last decade: no bound.
    text = (CASES / "lg_1pole.txt").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    count = len(rows)
    for k, row in enumerate(rows[-20:]):
        re_, im = float(row[1]), float(row[2])
        scale = 1.3 ** (k + 1)
        row[1], row[2] = f"{re_ * scale: .8e}", f"{im * scale: .8e}"
    body = "\n".join(" ".join(r) for r in rows)
    path = tmp_path / "lg_rising.txt"
    path.write_text(text[0] + "\n" + body + "\n")
    assert count > 40
    assert "no gain margin can be bounded" in fails("gm", str(path), "--col", "lg")


@pytest.mark.parametrize("files", [["lg_gm.txt", "lg_gm_b.txt"], ["lg_gm_b.txt", "lg_gm.txt"]])
def test_gm_worst_of_several_files_in_either_order(files):
    low, high = exact_gain_margin(mc.LG_GM)[1], exact_gain_margin(mc.LG_GM_B)[1]
    assert high - low > 10
    assert figure("gm", *[C + f for f in files], "--col", "lg") == pytest.approx(low, abs=0.02)


def test_hfpeak_finds_a_resonance_above_the_minus_180_point():
    f_180, margin = exact_gain_margin(mc.LG_RES)
    exact = peak_above(mc.LG_RES, f_180)
    assert exact > -margin + 3                     # the resonance stands well above |LG| at f_180
    assert figure("hfpeak", C + "lg_gm.txt", "--col", "lg_res") == pytest.approx(exact, abs=1e-4)


def test_hfpeak_without_a_crossing_starts_at_the_crossover():
    f_cross, _ = exact_gain_margin(mc.LG_2POLE)
    got = figures("hfpeak", C + "lg_2pole.txt", "--col", "lg", "+", "gm", C + "lg_2pole.txt", "--col", "lg")
    assert got["hfpeak_db"] == pytest.approx(peak_above(mc.LG_2POLE, f_cross), abs=1e-4)
    assert got["gm_db"] > -got["hfpeak_db"] + 9       # gm's bound comes from |1 + LG|, not from this peak


@pytest.mark.parametrize("files", [["lg_gm.txt", "lg_gm_b.txt"], ["lg_gm_b.txt", "lg_gm.txt"]])
def test_hfpeak_worst_of_several_files_in_either_order(files):
    peaks = [peak_above(case, exact_gain_margin(case)[0]) for case in (mc.LG_GM, mc.LG_GM_B)]
    assert peaks[0] - peaks[1] > 10
    assert figure("hfpeak", *[C + f for f in files], "--col", "lg") == pytest.approx(max(peaks), abs=1e-4)


@pytest.mark.parametrize("command", ["gm", "hfpeak"])
@pytest.mark.parametrize("case, message", [
    ("lg_short.txt", "never falls below 1"),
    ("lg_low.txt", "not above 1"),
    ("lg_inverted.txt", "not positive real"),
])
def test_loop_figures_fail_without_a_valid_crossover(command, case, message):
    assert message in fails(command, C + case, "--col", "lg")


@pytest.mark.parametrize("command", ["gm", "hfpeak", "peaking"])
def test_ac_figures_fail_on_a_real_column_or_a_transient(command):
    extra = ["--ref-freq", "1k"] if command == "peaking" else []
    assert "not complex" in fails(command, C + "lg_1pole.txt", "--col", "mag(lg)", *extra)
    assert "not 'frequency'" in fails(command, C + "step.txt", "--col", "v(out)", *extra)


# --- loop gains from raw vectors: double injection and followers ------------------------------

MB = {"below": ("mb_one_pole.txt", "", mc.MB_BELOW), "above": ("mb_one_pole.txt", "2", mc.MB_ABOVE),
      "two_pole": ("mb_two_pole.txt", "", mc.MB_TWO_POLE), "two_pole_b": ("mb_two_pole.txt", "2", mc.MB_TWO_POLE_B)}
INJECT = ("vpd", "vvout", "ivprb")


def read(path, *names):
    table = measure.Table(str(path))
    return table.scale, [table.vector(n, complex_wanted=True) for n in names]


def within(got, exact, db=0.1, deg=1.0):
    """Whether got follows exact within db in magnitude and deg in phase at every point."""
    ratio = got / exact
    return (np.max(np.abs(20 * np.log10(np.abs(ratio)))) < db
            and np.max(np.abs(np.degrees(np.angle(ratio)))) < deg)


def above_rounding(exact):
    """Where |T| is above -100 dB. Below that, T is lost in the rounding of eight digits, because Tv Ti is then
    within a part in 1e5 of 1."""
    return np.abs(exact) > 1e-5


def sign_slips(v_drain, v_return, i_probe):
    """T with the sign of either injection's ratio turned."""
    tv, ti = -v_drain / v_return, (1 - i_probe) / i_probe
    return [(a * b - 1) / (a + b + 2) for a, b in ((-tv, ti), (tv, -ti))]


def exact_pm_of(loop, f_low=10.0):
    """The principal margin at each unity crossing of the closed form loop(f), by bisection."""
    f = np.logspace(math.log10(f_low), 10, 40001)
    above = np.abs(loop(f)) > 1
    margins = []
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        f_cross = bisect(lambda x: (abs(loop(np.array([x]))[0]) > 1) == above[i], f[i], f[i + 1])
        margins.append(principal_margin(math.degrees(np.angle(loop(np.array([f_cross]))[0]))))
    return margins


def closed(function, **case):
    return lambda f: function(f, **case)


@pytest.mark.parametrize("key", list(MB))
def test_double_injection_gives_the_true_return_ratio(key):
    name, suffix, case = MB[key]
    print(f"double injection on {key}: T against gm Zd Zl / (Zd + Zl)")
    f, vectors = read(CASES / name, *(n + suffix for n in INJECT))
    exact = mc.true_loop(f, **case)
    shown = above_rounding(exact)
    assert within(measure.middlebrook(*vectors)[shown], exact[shown])
    for slipped in sign_slips(*vectors):
        assert not within(slipped[shown], exact[shown])


def test_the_one_pole_cases_put_the_load_on_either_side_of_the_driver():
    assert mc.MB_BELOW["r_load"] < mc.MB_BELOW["r_drive"] and mc.MB_ABOVE["r_load"] > mc.MB_ABOVE["r_drive"]


@pytest.mark.parametrize("key", list(MB))
def test_pm_from_a_double_injection(key):
    name, suffix, case = MB[key]
    (exact,) = exact_pm_of(closed(mc.true_loop, **case))
    got = figure("pm", C + name, "--inject", *(n + suffix for n in INJECT))
    print(f"pm on {key}: {got:.3f} deg, closed form {exact:.3f}")
    assert got == pytest.approx(exact, abs=0.1)


@pytest.mark.parametrize("files", [["mb_one_pole.txt", "mb_two_pole.txt"], ["mb_two_pole.txt", "mb_one_pole.txt"]])
def test_pm_from_injections_worst_of_several_files_in_either_order(files):
    one, two = (exact_pm_of(closed(mc.true_loop, **c))[0] for c in (mc.MB_BELOW, mc.MB_TWO_POLE))
    assert one - two > 10
    got = figure("pm", *[C + f for f in files], "--inject", *INJECT, "--name", "pm_min_deg")
    assert got == pytest.approx(two, abs=0.1)


def test_gm_and_hfpeak_from_a_double_injection():
    f, vectors = read(CASES / "mb_two_pole.txt", *(n + "2" for n in INJECT))
    exact = mc.true_loop(f, **mc.MB_TWO_POLE_B)
    got = figures("gm", C + "mb_two_pole.txt", "--inject", *(n + "2" for n in INJECT), "+",
                  "hfpeak", C + "mb_two_pole.txt", "--inject", *(n + "2" for n in INJECT))
    assert got["gm_db"] == pytest.approx(measure.gain_margin(f, exact), abs=0.1)
    assert got["hfpeak_db"] == pytest.approx(measure.hf_peak(f, exact), abs=0.1)


@pytest.mark.parametrize("key", ["below", "two_pole_b"])
def test_near_is_the_least_distance_to_minus_one(key):
    name, suffix, case = MB[key]
    f = np.logspace(2, 10, 8 * 20 + 1)
    exact = np.abs(1 + mc.true_loop(f, **case)).min()
    got = figure("near", C + name, "--inject", *(n + suffix for n in INJECT))
    print(f"near on {key}: {got:.5f}, closed form {exact:.5f}")
    assert got == pytest.approx(exact, abs=1e-4)


@pytest.mark.parametrize("files", [["mb_one_pole.txt", "mb_two_pole.txt"], ["mb_two_pole.txt", "mb_one_pole.txt"]])
def test_near_worst_of_several_files_in_either_order(files):
    f = np.logspace(2, 10, 8 * 20 + 1)
    one, two = (np.abs(1 + mc.true_loop(f, **c)).min() for c in (mc.MB_ABOVE, mc.MB_TWO_POLE_B))
    assert one - two > 0.1
    got = figure("near", *[C + f for f in files], "--inject", *(n + "2" for n in INJECT))
    assert got == pytest.approx(two, abs=1e-4)


@pytest.mark.parametrize("command", ["pm", "gm", "hfpeak", "near"])
def test_injection_figures_fail_on_a_broken_file_or_column(command):
    figure(command, C + "mb_one_pole.txt", "--inject", *INJECT)             # the intact file measures
    assert "truncated" in fails(command, C + "mb_truncated.txt", "--inject", *INJECT)
    assert "truncated" in fails(command, C + "mb_one_pole.txt", C + "mb_truncated.txt", "--inject", *INJECT)
    assert "no column 'ivprb3'" in fails(command, C + "mb_one_pole.txt", "--inject", "vpd", "vvout", "ivprb3")
    assert "no such file" in fails(command, C + "missing.txt", "--inject", *INJECT)


@pytest.mark.parametrize("args", [
    ["--inject", "vpd", "vvout"],
    ["--inject", *INJECT, "--col", "vpd"],
    ["--follower", "vpd", "vvout", "--inject", *INJECT],
    [],
])
def test_loop_commands_take_exactly_one_source(args):
    fails("pm", C + "mb_one_pole.txt", *args)


FOLLOWERS = {"p": ("vhqp", "vvqp", mc.FOLLOW_P), "n": ("vhqn", "vvqn", mc.FOLLOW_N)}


@pytest.mark.parametrize("key", list(FOLLOWERS))
def test_follower_loop_gain_is_the_open_loop_gain(key):
    out, into, case = FOLLOWERS[key]
    print(f"follower {key}: H/(1 - H) against A")
    f, (v_out, v_in) = read(CASES / "follower.txt", out, into)
    assert within(measure.follower_loop(v_out, v_in), mc.loop_gain(f, **case))
    (exact,) = exact_pm_of(closed(mc.loop_gain, **case), f_low=100.0)
    assert figure("pm", C + "follower.txt", "--follower", out, into) == pytest.approx(exact, abs=0.1)


def test_follower_worst_of_two_in_either_order(tmp_path):
    # The second file holds the same followers under each other's names.
    f, vectors = read(CASES / "follower.txt", "vhqn", "vvqn", "vhqp", "vvqp")
    names = ["frequency"]
    columns = [f]
    for name, v in zip(("vhqp", "vvqp", "vhqn", "vvqn"), vectors):
        names += [name, name]
        columns += [v.real, v.imag]
    mc.wrdata(tmp_path / "swapped.txt", names, columns)
    p_margin, n_margin = (exact_pm_of(closed(mc.loop_gain, **c), f_low=100.0)[0] for c in (mc.FOLLOW_P, mc.FOLLOW_N))
    assert p_margin - n_margin > 10
    for files in ([C + "follower.txt", tmp_path / "swapped.txt"], [tmp_path / "swapped.txt", C + "follower.txt"]):
        assert figure("pm", *files, "--follower", "vhqp", "vvqp") == pytest.approx(n_margin, abs=0.1)


# --- output impedance scaled by frequency, rejection of the input ------------------------------

def db(x):
    return 20 * np.log10(np.abs(x))


@pytest.mark.parametrize("f_ref", [1e9, 3.3e7])
def test_peaking_times_freq_on_an_rc(f_ref):
    z = mc.parallel_rc(AC_GRID, **mc.RC_LIGHT)
    exact = db(z * AC_GRID).max() - db(mc.parallel_rc(f_ref, **mc.RC_LIGHT) * f_ref)
    plain = db(z).max() - db(mc.parallel_rc(f_ref, **mc.RC_LIGHT))
    assert abs(exact - plain) > 10
    got = figures("peaking", C + "z_rc.txt", "--col", "v(vout)", "--times-freq", "--ref-freq", f_ref, "+",
                  "peaking", C + "z_rc.txt", "--col", "v(vout)", "--ref-freq", f_ref, "--name", "plain_db")
    assert got["peaking_db"] == pytest.approx(exact, abs=0.02)
    assert got["plain_db"] == pytest.approx(plain, abs=0.02)


def test_peaking_times_freq_fails_on_a_broken_file():
    assert "truncated" in fails("peaking", C + "lg_truncated.txt", "--col", "lg", "--times-freq", "--ref-freq", "1g")


def exact_psrr(case, f):
    out, into = mc.divider(np.atleast_1d(f), **case)
    return -db(out / into)


@pytest.mark.parametrize("f_at", ["1k", "33k", "1meg"])
def test_psrr_at_a_spot_frequency(f_at):
    exact = exact_psrr(mc.DIVIDER, measure.spice_number(f_at))[0]
    got = figure("psrr", C + "divider.txt", "--out-col", "v(vout)", "--in-col", "v(vin)", "--at", f_at)
    print(f"psrr at {f_at}: {got:.4f} dB, closed form {exact:.4f}")
    assert got == pytest.approx(exact, abs=0.02)


def test_psrr_worst_is_the_least_over_the_sweep():
    exact = exact_psrr(mc.DIVIDER, AC_GRID).min()
    assert exact == pytest.approx(-db(mc.DIVIDER["r2"] / (mc.DIVIDER["r1"] + mc.DIVIDER["r2"])), abs=0.01)
    got = figure("psrr", C + "divider.txt", "--out-col", "v(vout)", "--in-col", "v(vin)", "--worst")
    assert got == pytest.approx(exact, abs=1e-4)


@pytest.mark.parametrize("files", [["divider.txt", "divider_b.txt"], ["divider_b.txt", "divider.txt"]])
def test_psrr_worst_of_several_files_in_either_order(files):
    low, high = (exact_psrr(c, 1e3)[0] for c in (mc.DIVIDER_B, mc.DIVIDER))
    assert high - low > 5
    got = figure("psrr", *[C + f for f in files], "--out-col", "v(vout)", "--in-col", "v(vin)", "--at", "1k")
    assert got == pytest.approx(low, abs=0.02)


@pytest.mark.parametrize("args, message", [
    (["--at", "10"], "outside the sweep"),
    (["--at", "1k", "--worst"], "not allowed with"),
    ([], "one of the arguments"),
])
def test_psrr_fails(args, message):
    assert message in fails("psrr", C + "divider.txt", "--out-col", "v(vout)", "--in-col", "v(vin)", *args)


def test_psrr_fails_on_a_missing_column_or_file():
    assert "no column 'v(out)'" in fails("psrr", C + "divider.txt", "--out-col", "v(out)", "--in-col", "v(vin)",
                                          "--worst")
    assert "no such file" in fails("psrr", C + "missing.txt", "--out-col", "v(vout)", "--in-col", "v(vin)",
                                   "--worst")


# --- peaking: the top of |Z| above its level at a reference frequency -------------------------

F_REF = 3.3e4            # on the rising slope, between two points of the sweep


def exact_peaking(case):
    mag, _ = response(AC_GRID, **case)
    return 20 * math.log10(mag.max()) - 20 * math.log10(response(F_REF, **case)[0])


def test_peaking_one_file():
    exact = exact_peaking(mc.Z_A)
    assert 30 < exact < 40
    assert figure("peaking", C + "z_a.txt", "--col", "z", "--ref-freq", "33k") == pytest.approx(exact, abs=0.02)


@pytest.mark.parametrize("files", [["z_a.txt", "z_b.txt"], ["z_b.txt", "z_a.txt"]])
def test_peaking_worst_of_several_files_in_either_order(files):
    high, low = exact_peaking(mc.Z_A), exact_peaking(mc.Z_B)
    assert high - low > 5
    got = figure("peaking", *[C + f for f in files], "--col", "z", "--ref-freq", F_REF, "--name", "z_peak_db")
    assert got == pytest.approx(high, abs=0.02)


@pytest.mark.parametrize("f_ref", ["50", "20g"])
def test_peaking_fails_on_a_reference_outside_the_sweep(f_ref):
    assert "outside the sweep" in fails("peaking", C + "z_a.txt", "--col", "z", "--ref-freq", f_ref)


@pytest.mark.parametrize("command", [["gm"], ["hfpeak"], ["peaking", "--ref-freq", "1k"]])
@pytest.mark.parametrize("case, message", [("lg_truncated.txt", "truncated"), ("lg_garbled.txt", "not a number")])
def test_ac_figures_fail_on_a_broken_file(command, case, message):
    name, *extra = command
    figure(name, C + "lg_gm_b.txt", "--col", "lg", *extra)            # the intact file measures
    assert message in fails(name, C + case, "--col", "lg", *extra)
    assert message in fails(name, C + "lg_gm.txt", C + case, "--col", "lg", *extra)


# --- settle, overshoot, rebound: a load step's recovery ----------------------------------------

REC = C + "recovery.txt"
REF = ["--ref", "1.5u", "1.9u"]            # 1.35 V before the step


def recovery(t):
    """recovery.txt's closed form."""
    def bump(t0, depth, tau=mc.TAU_DIP):
        x = max(t - t0, 0) / tau
        return depth * x * math.exp(1 - x)
    load = (mc.L0 - mc.L_LOADED) * min(max((t - mc.T_LOAD) / (mc.T_LOAD_END - mc.T_LOAD), 0), 1)
    return (mc.L0 - load + bump(mc.T_SPIKE, mc.SPIKE, mc.TAU_SPIKE) - bump(mc.T_DIP_R, mc.DIP_R)
            + bump(mc.T_BUMP_R, mc.BUMP_R))


def crossing_time(level, lo, hi):
    """Where recovery(t) - level changes sign in [lo, hi], by bisection."""
    above = recovery(lo) > level
    for _ in range(100):
        mid = (lo + hi) / 2
        if (recovery(mid) > level) == above:
            lo = mid
        else:
            hi = mid
    return lo


T_DIP_BOTTOM = mc.T_DIP_R + mc.TAU_DIP
T_BUMP_TOP = mc.T_BUMP_R + mc.TAU_DIP


def test_recovery_closed_form():
    assert recovery(T_DIP_BOTTOM) == pytest.approx(mc.L_LOADED - mc.DIP_R, abs=1e-6)
    assert recovery(T_BUMP_TOP) == pytest.approx(mc.L_LOADED + mc.BUMP_R, abs=1e-6)


SETTLE = ["settle", REC, "--col", "v(out)", "--edge-end", "2.1u", "--final", "9u", "11u"]


def test_settle_times_the_last_exit_from_the_band():
    # A 5 mV band: VOUT comes back into it from below at about 3 us, leaves on the rebound and settles from above.
    exact = crossing_time(mc.L_LOADED + 0.005, T_BUMP_TOP, 9e-6) - mc.T_LOAD_END
    first = crossing_time(mc.L_LOADED - 0.005, T_DIP_BOTTOM, mc.T_BUMP_R) - mc.T_LOAD_END
    assert exact - first > 2e-6
    assert figure(*SETTLE, "--band", "5m") == pytest.approx(exact * 1e6, abs=2e-3)


def test_settle_from_below():
    # A 25 mV band holds the 20 mV rebound: VOUT settles on its way up out of the dip.
    exact = crossing_time(mc.L_LOADED - 0.025, T_DIP_BOTTOM, mc.T_BUMP_R) - mc.T_LOAD_END
    assert figure(*SETTLE, "--band", "25m", "--name", "t_settle_us") == pytest.approx(exact * 1e6, abs=2e-3)


def test_settle_is_zero_when_within_the_band_throughout():
    assert figure("settle", REC, "--col", "v(out)", "--edge-end", "9u", "--final", "10u", "11u",
                  "--band", "5m") == 0


@pytest.mark.parametrize("args, message", [
    (["--edge-end", "2.1u", "--final", "5u", "6u", "--band", "1m"], "not settled"),
    (["--edge-end", "9u", "--final", "5u", "6u", "--band", "1m"], "must precede"),
    (["--edge-end", "2.1u", "--final", "9u", "13u", "--band", "5m"], "outside the data"),
    (["--edge-end", "2.1u", "--final", "9u", "11u", "--band", "0"], "must be positive"),
])
def test_settle_fails(args, message):
    assert message in fails("settle", REC, "--col", "v(out)", *args)


def test_overshoot_above_the_reference():
    exact = (recovery(T_BUMP_TOP) - mc.L0) * 1e3                  # 10 mV: from 1.35 V, not from 1.34 V
    assert figure("overshoot", REC, "--col", "v(out)", *REF, "--window", "4u", "8u") == pytest.approx(exact, abs=1e-3)


def test_overshoot_takes_the_largest_in_the_window():
    got = figure("overshoot", REC, "--col", "v(out)", *REF, "--window", "0.4u", "8u", "--name", "overshoot_mv")
    assert got == pytest.approx(mc.SPIKE * 1e3, abs=1e-3)


def test_overshoot_below_the_reference_is_negative():
    exact = (recovery(4e-6) - mc.L0) * 1e3                        # still climbing out of the dip at 4 us
    assert exact < -9
    assert figure("overshoot", REC, "--col", "v(out)", *REF, "--window", "2.1u", "4u") == pytest.approx(exact, abs=1e-3)


def test_overshoot_fails_on_a_window_past_the_data():
    assert "outside the data" in fails("overshoot", REC, "--col", "v(out)", *REF, "--window", "4u", "13u")


REBOUND = ["rebound", REC, "--col", "v(out)", *REF, "--final", "9u", "11u"]


def test_rebound_counts_only_what_follows_the_minimum():
    # The 30 mV spike before the dip is higher than the rebound, and is in the window too.
    dip = mc.L0 - recovery(T_DIP_BOTTOM)
    exact = 100 * (recovery(T_BUMP_TOP) - mc.L_LOADED) / dip
    assert exact == pytest.approx(100 * 0.02 / 0.09, abs=0.01)
    assert figure(*REBOUND, "--window", "0.4u", "8u") == pytest.approx(exact, abs=1e-3)


def test_rebound_is_zero_without_one():
    assert figure(*REBOUND, "--window", "0.4u", "4u", "--name", "rebound_pct") == 0


def test_rebound_fails_without_a_dip():
    assert "no dip" in fails("rebound", REC, "--col", "v(out)", "--ref", "2.15u", "2.25u", "--window", "9u", "11u",
                             "--final", "9u", "11u")


TRAN = [
    ["settle", "--edge-end", "2u", "--final", "2.8u", "2.9u", "--band", "50m"],
    ["overshoot", "--ref", "0", "1u", "--window", "1u", "2.9u"],
    ["rebound", "--ref", "0", "1u", "--window", "1.5u", "2.9u", "--final", "2.8u", "2.9u"],
]


@pytest.mark.parametrize("command", TRAN, ids=[c[0] for c in TRAN])
@pytest.mark.parametrize("case, message", [("truncated.txt", "truncated"), ("garbled.txt", "not a number")])
def test_transient_figures_fail_on_a_broken_file(command, case, message):
    name, *args = command
    figure(name, C + "short.txt", "--col", "v(out)", *args)         # the intact file measures
    assert message in fails(name, C + case, "--col", "v(out)", *args)


# --- broken files: each would give 60 mV intact ---------------------------------------------

SHORT = ["--col", "v(out)", "--window", "1u", "2u", "2.9u"]


def test_the_intact_file_measures():
    assert figure("undershoot", C + "short.txt", *SHORT) == pytest.approx(mc.DIP_A * 1e3, abs=0.1)


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "no header"),
    ("truncated.txt", "truncated"),
    ("cut_number.txt", "cut short"),
    ("short_row.txt", "1 fields where the header has 2"),
    ("garbled.txt", "not a number"),
    ("nan.txt", "not finite"),
    ("appended.txt", "not a number"),
    ("no_singlescale.txt", "more than once"),
    ("missing.txt", "no such file"),
])
def test_broken_file_prints_nothing(case, message):
    assert message in fails("undershoot", C + case, *SHORT)


def test_missing_column_prints_nothing():
    assert "no column 'v(vout)'" in fails("undershoot", C + "short.txt", "--col", "v(vout)",
                                          "--window", "1u", "2u", "2.9u")


def test_one_failure_among_several_prints_nothing():
    good = ["undershoot", C + "short.txt", *SHORT]
    bad = ["undershoot", C + "garbled.txt", *SHORT, "--name", "other_mv"]
    fails(*good, "+", *bad)
    fails(*bad, "+", *good)


@pytest.mark.parametrize("args", [
    [],
    ["undershoot", C + "short.txt", *SHORT, "+"],
    ["undershoot", C + "short.txt", *SHORT, "+", "undershoot", C + "short.txt", *SHORT],   # same name twice
    ["undershoot", C + "short.txt", *SHORT, "--name", "load.undershoot"],
    ["undershoot", C + "short.txt", "--col", "v(out)", "--window", "1u", "2x", "2.9u"],
    ["nokit", C + "short.txt"],
])
def test_bad_command_lines_print_nothing(args):
    fails(*args)


# --- where FILE is looked for ----------------------------------------------------------------

def test_relative_file_is_found_under_signoff_dir():
    assert figure("undershoot", "short.txt", *SHORT, signoff_dir=CASES) == pytest.approx(mc.DIP_A * 1e3, abs=0.1)
    assert "no such file" in fails("undershoot", "short.txt", *SHORT)


def test_file_in_the_current_folder_comes_first(tmp_path):
    shutil.copy(CASES / "step.txt", tmp_path / "short.txt")       # the long record, under the short's name
    got = figure("undershoot", "short.txt", "--col", "v(out)", *WIN_B, cwd=tmp_path, signoff_dir=CASES)
    assert got == pytest.approx(mc.DIP_B * 1e3, abs=0.1)


def test_absolute_path_is_not_redirected():
    fails("undershoot", str(ROOT / "short.txt"), *SHORT, signoff_dir=CASES)


def test_help_names_signoff_dir():
    p = run("--help")
    assert p.returncode == 0 and "SIGNOFF_DIR" in p.stdout


def test_gm_help_says_when_it_is_only_a_bound():
    p = run("gm", "--help")
    assert p.returncode == 0 and "bounds the margin from below" in " ".join(p.stdout.split())


# --- the cases themselves --------------------------------------------------------------------

def test_cases_are_as_the_generator_writes_them(tmp_path):
    """The committed inputs are the generator's output (numbers equal to their last digit's rounding)."""
    mc.main(tmp_path)
    made = sorted(p.name for p in tmp_path.glob("*.txt"))
    assert made == sorted(p.name for p in CASES.glob("*.txt"))
    for name in made:
        new, old = (tmp_path / name).read_text(), (CASES / name).read_text()
        if new == old:
            continue
        assert len(new) == len(old) and new.count("\n") == old.count("\n"), name
        for a, b in zip(new.split(), old.split()):
            assert a == b or float(a) == pytest.approx(float(b), rel=1e-7), name


# --- ngspice's own files ----------------------------------------------------------------------

def ngspice(deck, folder):
    """Run a deck of tests/cases in folder. A missing ngspice fails the test, because the check cannot run."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    print(f"running ngspice on {deck}")
    shutil.copy(CASES / deck, folder)
    subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, timeout=300, check=True)


def test_real_ngspice_files(tmp_path):
    """wrdata's own output, read back: an RC enable response and a one-pole loop gain."""
    ngspice("rc_probe.sp", tmp_path)
    # The generator writes the format ngspice writes, byte for byte.
    text = (tmp_path / "rc_tran.txt").read_text()
    names = text.split("\n", 1)[0].split()
    mc.wrdata(tmp_path / "again.txt", names, np.loadtxt(tmp_path / "rc_tran.txt", skiprows=1, unpack=True))
    assert (tmp_path / "again.txt").read_text() == text
    assert (tmp_path / "rc_ac.txt").read_text().split("\n", 1)[0].split() == ["frequency", "v(lg)", "v(lg)"]

    got = figures("wake", "rc_tran.txt", "--en-col", "v(en)", "--out-col", "v(out)", "--final", "15u", "20u", "+",
                  "pm", "rc_ac.txt", "--col", "v(lg)", signoff_dir=tmp_path)
    tau = 1e3 * 1e-9
    assert got["t_wake_us"] == pytest.approx(tau * math.log(50) * 1e6, abs=5e-3)
    assert got["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))), abs=0.02)


def control_lines(path):
    """A deck's let and wrdata lines, the file names left out."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == "let":
            lines.append(" ".join(words))
        elif words and words[0] == "wrdata":
            lines.append(" ".join(words[:1] + words[2:]))
    return lines


@pytest.mark.parametrize("probe, bench", [("loop_probe.sp", "loop.sp"), ("hold_probe.sp", "holdloop.sp"),
                                          ("zout_probe.sp", "zout.sp"), ("psrr_probe.sp", "psrr.sp")])
def test_probes_write_what_their_benches_write(probe, bench):
    lines = control_lines(ROOT / "benches" / bench)
    assert lines and control_lines(CASES / probe) == lines


# The loop probe's two loops: 1 mS into 1 Meg, RL || 1 nF; the second behind a pole of 1 / (2 pi 1k 795.775p).
PROBE_POLE = 1 / (2 * math.pi * 1e3 * 795.775e-12)


def probe_loops(load):
    one = dict(gm=1e-3, gm_pole=None, r_drive=1e6, c_drive=0.0, r_load=load, c_load=1e-9)
    return {"": one, "2": dict(one, gm_pole=PROBE_POLE)}


def test_loop_probe_through_measure(tmp_path):
    ngspice("loop_probe.sp", tmp_path)
    header = (tmp_path / "loop_100k.dat").read_text().split("\n", 1)[0].split()
    assert header == ["frequency"] + [n for n in ("vpd", "vvout", "ivprb", "vpd2", "vvout2", "ivprb2") for _ in "ri"]
    margins = {}
    for load, tag in ((100e3, "100k"), (10e3, "10k")):
        for suffix, case in probe_loops(load).items():
            f, vectors = read(tmp_path / f"loop_{tag}.dat", *(n + suffix for n in INJECT))
            exact = mc.true_loop(f, **case)
            shown = above_rounding(exact)
            assert within(measure.middlebrook(*vectors)[shown], exact[shown]), (tag, suffix)
            for slipped in sign_slips(*vectors):
                assert not within(slipped[shown], exact[shown]), (tag, suffix)
            (margins[tag, suffix],) = exact_pm_of(closed(mc.true_loop, **case))
    got = figures(*[x for tag in ("100k", "10k") for suffix in ("", "2") for x in
                    ("pm", f"loop_{tag}.dat", "--inject", *(n + suffix for n in INJECT),
                     "--name", f"pm_{tag}{suffix}", "+")][:-1], signoff_dir=tmp_path)
    print("loop probe margins:", got)
    for (tag, suffix), exact in margins.items():
        assert got[f"pm_{tag}{suffix}"] == pytest.approx(exact, abs=0.1)

    # the smallest over both loads, given in either order
    worst = min(margins["100k", "2"], margins["10k", "2"])
    assert abs(margins["100k", "2"] - margins["10k", "2"]) > 5
    for files in (["loop_100k.dat", "loop_10k.dat"], ["loop_10k.dat", "loop_100k.dat"]):
        got = figure("pm", *files, "--inject", "vpd2", "vvout2", "ivprb2", signoff_dir=tmp_path)
        assert got == pytest.approx(worst, abs=0.1)


def test_hold_probe_through_measure(tmp_path):
    ngspice("hold_probe.sp", tmp_path)
    loops = {"p": dict(a0=1000.0, poles=(1 / (2 * math.pi * 1e3 * 15.9155e-9),), zeros=())}
    loops["n"] = dict(loops["p"], poles=loops["p"]["poles"] + (1 / (2 * math.pi * 1e3 * 15.9155e-12),))
    for key, case in loops.items():
        f, (v_out, v_in) = read(tmp_path / "holdloop.dat", f"vhq{key}", f"vvq{key}")
        assert within(measure.follower_loop(v_out, v_in), mc.loop_gain(f, **case)), key
        (exact,) = exact_pm_of(closed(mc.loop_gain, **case))
        got = figure("pm", "holdloop.dat", "--follower", f"vhq{key}", f"vvq{key}", signoff_dir=tmp_path)
        print(f"hold probe {key}: {got:.3f} deg, closed form {exact:.3f}")
        assert got == pytest.approx(exact, abs=0.1)


def test_zout_probe_through_measure(tmp_path):
    ngspice("zout_probe.sp", tmp_path)
    f = np.logspace(2, 9, 7 * 20 + 1)
    exact = {}
    for name, r in (("zout_light.dat", 10.0), ("zout_full.dat", 100.0)):
        z = mc.parallel_rc(f, r, 100e-12)
        exact[name] = (db(z * f).max() - db(mc.parallel_rc(1e7, r, 100e-12) * 1e7), db(z).max() - db(z[-1]))
    assert abs(exact["zout_light.dat"][0] - exact["zout_full.dat"][0]) > 5
    for files in (["zout_light.dat", "zout_full.dat"], ["zout_full.dat", "zout_light.dat"]):
        got = figures("peaking", *files, "--col", "v(vout)", "--times-freq", "--ref-freq", "10meg", "--name", "zres",
                      "+", "peaking", *files, "--col", "v(vout)", "--ref-freq", "1g", "--name", "zpeak",
                      signoff_dir=tmp_path)
        assert got["zres"] == pytest.approx(max(e[0] for e in exact.values()), abs=0.02)
        assert got["zpeak"] == pytest.approx(max(e[1] for e in exact.values()), abs=0.02)


def test_psrr_probe_through_measure(tmp_path):
    ngspice("psrr_probe.sp", tmp_path)
    case = dict(r1=9e3, r2=1e3, c=10e-9, vin=1.0)
    got = figures("psrr", "psrr.dat", "--out-col", "v(vout)", "--in-col", "v(vin)", "--at", "1k", "--name", "p1k", "+",
                  "psrr", "psrr.dat", "--out-col", "v(vout)", "--in-col", "v(vin)", "--at", "100k", "--name", "p100k",
                  "+", "psrr", "psrr.dat", "--out-col", "v(vout)", "--in-col", "v(vin)", "--worst", "--name", "worst",
                  signoff_dir=tmp_path)
    print("psrr probe:", got)
    assert got["p1k"] == pytest.approx(exact_psrr(case, 1e3)[0], abs=0.01)
    assert got["p100k"] == pytest.approx(exact_psrr(case, 1e5)[0], abs=0.01)
    assert got["worst"] == pytest.approx(exact_psrr(case, np.logspace(3, 8, 101)).min(), abs=0.01)


# --- benefit: undershoot without a feature less the undershoot with it, over the first ------
PAIR = ["benefit", C + "step_pair.txt", "--col", "v(out)", "--without", "v(out2)"]


def test_benefit_one_window():
    assert figure(*PAIR, *WIN_A) == pytest.approx(100 * (1 - 1 / mc.PAIR_A), abs=0.1)


def test_benefit_takes_the_worst_dip_of_each_vector():
    worst_with = max(mc.DIP_A, mc.DIP_B)
    worst_without = max(mc.PAIR_A * mc.DIP_A, mc.PAIR_B * mc.DIP_B)
    got = figure(*PAIR, *WIN_A, *WIN_B, "--name", "qfg_benefit_pct")
    assert got == pytest.approx(100 * (worst_without - worst_with) / worst_without, abs=0.1)


def test_benefit_is_negative_when_the_feature_dips_deeper():
    swapped = ["benefit", C + "step_pair.txt", "--col", "v(out2)", "--without", "v(out)"]
    assert figure(*swapped, *WIN_A) == pytest.approx(100 * (1 - mc.PAIR_A), abs=0.2)


def test_benefit_fails_without_a_dip():
    flat = ["benefit", C + "step_pair.txt", "--col", "v(out)", "--without", "v(out2)", "--window", "0", "0.5u", "1u"]
    assert "no dip" in fails(*flat)
