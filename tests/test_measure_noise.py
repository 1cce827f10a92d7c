"""Tests of scripts/measure.py's noise command, on spectra with known integrals and on a lone kit resistor."""
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from test_measure import CASES, C, ROOT, fails, figure, figures, mc, control_lines

BOLTZMANN = 1.380649e-23
T_NOMINAL = 300.15                       # ngspice's default 27 C

NOISE = C + "noise.txt"
WHITE_BAND = (10.0, 10e6)


def white_uv(density, f_a, f_b):
    return 1e6 * density * math.sqrt(f_b - f_a)


def flicker_uv(k, f_a, f_b):
    """rms of a density sqrt(k / f): the integral of k / f is k ln(f_b / f_a)."""
    return 1e6 * math.sqrt(k * math.log(f_b / f_a))


def test_density_of_white_and_flicker():
    got = figures("noise", NOISE, "--col", "white", "--at", "1k", "--name", "w", "+",
                  "noise", NOISE, "--col", "flicker", "--at", "1234", "--name", "fl", "+",
                  "noise", NOISE, "--col", "flicker", "--at", "1", "--name", "fl_end")
    assert got["w"] == pytest.approx(1e9 * mc.NOISE_WHITE, rel=1e-5)
    # between grid points: a power law is linear in log-log, so the interpolation is exact (to the 6 digits printed)
    assert got["fl"] == pytest.approx(1e9 * mc.NOISE_FLICKER / math.sqrt(1234), rel=1e-5)
    assert got["fl_end"] == pytest.approx(1e9 * mc.NOISE_FLICKER, rel=1e-5)


def test_band_of_white_and_flicker():
    got = figures("noise", NOISE, "--col", "white", "--band", "10", "10meg", "--name", "w", "+",
                  "noise", NOISE, "--col", "flicker", "--band", "10", "10meg", "--name", "fl", "+",
                  "noise", NOISE, "--col", "flicker", "--band", "17", "3.3meg", "--name", "fl_odd")
    assert got["w"] == pytest.approx(white_uv(mc.NOISE_WHITE, *WHITE_BAND), rel=1e-5)
    k = mc.NOISE_FLICKER ** 2
    assert got["fl"] == pytest.approx(flicker_uv(k, *WHITE_BAND), rel=1e-5)
    assert got["fl_odd"] == pytest.approx(flicker_uv(k, 17, 3.3e6), rel=1e-5)


def test_band_of_a_sum_and_with_parts_taken_out():
    k = mc.NOISE_FLICKER ** 2
    amp = math.hypot(white_uv(mc.NOISE_WHITE, *WHITE_BAND), flicker_uv(k, *WHITE_BAND))
    resistors = white_uv(math.hypot(mc.NOISE_RA, mc.NOISE_RB), *WHITE_BAND)
    got = figures("noise", NOISE, "--col", "onoise_spectrum", "--band", "10", "10meg", "--name", "all", "+",
                  "noise", NOISE, "--col", "onoise_spectrum", "--less", "r_a", "--less", "r_b",
                  "--band", "10", "10meg", "--name", "amp", "+",
                  "noise", NOISE, "--col", "onoise_spectrum", "--less", "r_a", "--less", "r_b",
                  "--at", "1k", "--name", "amp_1k")
    # a sum of power laws is not one power law within an interval: 20 points a decade keep the error small
    assert got["all"] == pytest.approx(math.hypot(amp, resistors), rel=1e-3)
    assert got["amp"] == pytest.approx(amp, rel=1e-3)
    assert got["amp_1k"] == pytest.approx(1e9 * math.sqrt(mc.NOISE_WHITE ** 2 + k / 1e3), rel=1e-3)
    # a slipped sign (adding the parts in place of taking them out) is far outside that
    assert math.hypot(amp, math.sqrt(2) * resistors) / got["all"] - 1 > 1e-2


def test_most_noise_of_several_files(tmp_path):
    f = np.logspace(0, 8, 161)
    for name, density in (("quiet.txt", 50e-9), ("loud.txt", 200e-9)):
        mc.wrdata(tmp_path / name, ["frequency", "onoise_spectrum"], [f, density * np.ones_like(f)])
    for files in (["quiet.txt", "loud.txt"], ["loud.txt", "quiet.txt"]):
        got = figure("noise", *files, "--col", "onoise_spectrum", "--band", "10", "10meg", signoff_dir=tmp_path)
        assert got == pytest.approx(white_uv(200e-9, *WHITE_BAND), rel=1e-5)


def test_noise_refuses_what_gives_no_figure():
    assert "outside the sweep" in fails("noise", NOISE, "--col", "white", "--at", "1g")
    assert "not an increasing band" in fails("noise", NOISE, "--col", "white", "--band", "10meg", "10")
    assert "not an increasing band" in fails("noise", NOISE, "--col", "white", "--band", "0.1", "10")
    assert "exceed" in fails("noise", NOISE, "--col", "r_a", "--less", "r_b", "--band", "10", "10meg")
    assert "no column" in fails("noise", NOISE, "--col", "onoise_spectrum", "--less", "nothing",
                                "--band", "10", "10meg")
    assert "not real" in fails("noise", C + "lg_1pole.txt", "--col", "lg", "--at", "1k")
    assert "scale is" in fails("noise", C + "step.txt", "--col", "v(out)", "--at", "1k")


# --- the kit's resistor, in ngspice -------------------------------------------------------------

def ngspice_kit(decks, folder):
    """Run decks of tests/cases that read the kit's models in folder, side by side; a missing ngspice or kit fails."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    assert os.path.isfile(f"{kit}/sky130A/libs.tech/ngspice/sky130.lib.spice"), f"no sky130A kit under {kit}"
    runs = []
    for deck in decks:
        shutil.copy(CASES / deck, folder)
        runs.append(subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.DEVNULL,
                                     stderr=subprocess.DEVNULL, env=dict(os.environ, PDK_ROOT=kit)))
    # Start both before waiting: each spends most of its time reading the kit's library.
    for deck, run in zip(decks, runs):
        try:
            code = run.wait(timeout=300)
        except subprocess.TimeoutExpired:
            for other in runs:
                other.kill()
            raise
        assert code == 0, f"ngspice failed on {deck}"


def test_noise_probe_writes_what_the_bench_writes():
    lines = control_lines(ROOT / "benches" / "noise.sp")
    assert lines and control_lines(CASES / "noise_probe.sp") == lines


def test_lone_resistor_makes_its_thermal_noise(tmp_path):
    """The reference resistor (res_high_po, W 1, L 56) alone at VOUT: its density is sqrt(4 k T R), R read from
    its own DC current, and the integral is that times sqrt(10 MHz - 10 Hz), here and in ngspice's own total."""
    ngspice_kit(["lone_resistor.sp", "noise_probe.sp"], tmp_path)
    (r,) = re.findall(r"^r = (\S+)$", (tmp_path / "lone_resistor.txt").read_text(), re.M)
    r = float(r)
    assert 15e3 < r < 22e3, r                 # sheet resistance near 1 kOhm a square, 56 squares in its body
    density = math.sqrt(4 * BOLTZMANN * T_NOMINAL * r)
    for load in ("20m", "1m"):
        name = f"noise_{load}.dat"
        got = figures("noise", name, "--col", "onoise_spectrum", "--at", "1k", "--name", "at_1k", "+",
                      "noise", name, "--col", "onoise_spectrum", "--at", "100k", "--name", "at_100k", "+",
                      "noise", name, "--col", "onoise_spectrum", "--band", "10", "10meg", "--name", "band", "+",
                      "noise", name, "--col", "onoise_spectrum", "--less", "onoise_r.xrref.rbody",
                      "--less", "onoise_r.xrref.rhead", "--band", "10", "10meg", "--name", "rest",
                      signoff_dir=tmp_path)
        print(f"lone resistor at {load}: R = {r:.1f} Ohm, 4kTR gives {1e9 * density:.4f} nV/rtHz;", got)
        assert got["at_1k"] == pytest.approx(1e9 * density, rel=1e-3)
        assert got["at_100k"] == pytest.approx(1e9 * density, rel=1e-3)
        assert got["band"] == pytest.approx(white_uv(density, *WHITE_BAND), rel=1e-3)
        (total,) = re.findall(r"^onoise_total = (\S+)$", (tmp_path / f"noise_{load}_totals.txt").read_text(), re.M)
        assert got["band"] == pytest.approx(1e6 * float(total), rel=1e-3)
        assert got["rest"] < 1e-2 * got["band"]     # the resistor's parts are all of it
