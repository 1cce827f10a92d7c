"""Tests of the ready command of scripts/measure.py."""
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "measure.py"
C = "tests/cases/ready/"

_spec = importlib.util.spec_from_file_location("make_ready_cases", CASES / "make_ready_cases.py")
rc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rc)


def run(*args):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figure(*args):
    p = run(*args)
    assert p.returncode == 0 and p.stderr == "", p.stderr
    m = re.fullmatch(r"([A-Za-z_]\w*) = (-?\d[\d.]*(e[-+]\d+)?)\n", p.stdout)
    assert m, p.stdout
    return float(m[2])


def fails(*args):
    p = run(*args)
    assert p.returncode != 0
    assert p.stdout == ""
    assert len(p.stderr.splitlines()) == 1 and p.stderr.startswith("measure.py: "), p.stderr
    return p.stderr


def ready(rdy="v(rdy)", out="v(out)", span="3u", final=("9.5u", "10u"), case="ready.txt"):
    return ["ready", C + case, "--rdy-col", rdy, "--out-col", out, "--span", span, "--final", *final]


# --- known answers ------------------------------------------------------------------------

def test_dip_after_rdy_counts_and_the_larger_one_before_does_not():
    # 20 mV at 6.07 us; the 100 mV dip at 4 us comes before RDY and the 7 mV one at 8 us is smaller.
    assert figure(*ready()) == pytest.approx(rc.DIPS[1][1] * 1e3, abs=1e-4)


def test_window_end_is_interpolated():
    # RDY at 6.005 us, 50 ns span: the dip's falling side at 6.055 us, 15 ns short of its bottom.
    centre, depth = rc.DIPS[1]
    expected = depth * (1 - (centre - (rc.T_RDY + 50e-9)) / rc.HALF) * 1e3
    assert figure(*ready(span="50n")) == pytest.approx(expected, abs=1e-4)


def test_window_start_is_the_interpolated_crossing():
    # On the ramp, 95 ns before its end at 6.1 us, the output is 2.85 mV low; a sample either side gives 0.15 mV
    # more or less.
    expected = rc.RAMP * (rc.T_RAMP_END - rc.T_RDY) / 1e-6 * 1e3
    assert figure(*ready(out="v(out_ramp)", span="1u")) == pytest.approx(expected, abs=1e-4)


def test_a_bump_inside_a_longer_span_counts():
    assert figure(*ready(span="3.5u")) == pytest.approx(rc.BUMP[1] * 1e3, abs=1e-4)


def test_final_is_the_time_average_of_the_late_window():
    # The ripple between 1.34 and 1.35 V averages 1.345 V, so a flat 1.35 V reads 5 mV.
    expected = (rc.V_FINAL - (rc.RIPPLE_LOW + rc.V_FINAL) / 2) * 1e3
    assert figure(*ready(out="v(out_ripple)")) == pytest.approx(expected, abs=1e-4)


def test_edge_is_the_rising_crossing_not_the_fall():
    # RDY_BOUNCE falls at 3.005 us over the 100 mV dip at 4 us and rises at 7.005 us, before the 7 mV dip at 8 us.
    assert figure(*ready(rdy="v(rdy_bounce)", span="2u")) == pytest.approx(rc.DIPS[2][1] * 1e3, abs=1e-4)


def test_name_is_printed():
    p = run(*ready(), "--name", "ready_excursion_mv")
    assert p.returncode == 0 and p.stdout.startswith("ready_excursion_mv = ")


# --- inputs that give no figure ---------------------------------------------------------

def test_fails_when_rdy_never_rises():
    assert "never rises" in fails(*ready(rdy="v(rdy_low)"))


def test_fails_when_the_final_window_starts_before_rdy():
    assert "not before T_A" in fails(*ready(final=("5u", "10u")))


def test_fails_when_the_span_runs_past_the_data():
    assert "outside the data" in fails(*ready(rdy="v(rdy_late)", final=("9.6u", "10u")))


@pytest.mark.parametrize("span", ["0", "-1u"])
def test_fails_on_a_span_of_no_length(span):
    fails(*ready(span=span))


def test_fails_on_a_missing_column():
    assert "no column" in fails(*ready(out="v(vout)"))


def test_fails_on_a_missing_file():
    assert "no such file" in fails(*ready(case="no_such_case.txt"))


def test_fails_on_a_garbled_number():
    assert "not a number" in fails(*ready(case="ready_garbled.txt"))


def test_fails_on_a_truncated_file():
    assert "truncated" in fails(*ready(case="ready_truncated.txt"))


def test_a_failing_ready_command_voids_the_joined_ones():
    p = run("wake", "tests/cases/wake.txt", "--en-col", "v(en)", "--out-col", "v(out_up)", "--final", "10u", "11.9u",
            "+", *ready(rdy="v(rdy_low)"))
    assert p.returncode == 1 and p.stdout == ""


def test_cases_are_as_the_generator_writes_them(tmp_path):
    rc.main(tmp_path)
    made = sorted(p.name for p in tmp_path.glob("*.txt"))
    assert made == sorted(p.name for p in (CASES / "ready").glob("*.txt"))
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / "ready" / name).read_text(), name
