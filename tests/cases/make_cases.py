#!/usr/bin/env python3
"""Synthetic inputs for tests/test_measure.py."""
import sys
from pathlib import Path

import numpy as np

# wake.txt: EN falls (0.5 us), rises (2 us) and falls again (12 us), 100 ns linear edges, 0..1.8 V.
# The output discharges after the first fall; from t_en (middle of the rising edge) it settles
# exponentially with TAU, from below in v(out_up), from above (K above final) in v(out_down).
EN_V = 1.8
EN_EDGES = ((0.5e-6, -1), (2.0e-6, +1), (12.0e-6, -1))
EDGE = 100e-9
T_EN = 2.0e-6 + EDGE / 2
T_EN_FALL = 0.5e-6 + EDGE / 2
V_FINAL = 1.35
TAU = 0.5e-6
K_OVER = 0.4
T_FINAL = (10e-6, 11.9e-6)
T_WAKE_END = 12.5e-6

# step.txt: a 1.35 V output with 5 mV, 1 MHz ripple before each step; a 60 mV dip at 2 us, a
# 90 mV overshoot at 4.5 us, a move to 1.33 V over 6.5..7 us, then a 100 mV dip at 8 us.
# Each dip and overshoot is D*(x/TAU_DIP)*exp(1 - x/TAU_DIP), its peak D at x = TAU_DIP.
L0, LB = 1.35, 1.33
RIPPLE, F_RIPPLE = 5e-3, 1e6
TAU_DIP = 0.2e-6
DIP_A, T_DIP_A = 0.060, 2e-6
OVER_A, T_OVER_A = 0.090, 4.5e-6
DIP_B, T_DIP_B = 0.100, 8e-6
RIPPLE_SPANS = ((0.0, 2e-6), (7e-6, 8e-6))
# step_pair.txt: without the feature the dips are PAIR_A and PAIR_B times deeper.
PAIR_A, PAIR_B = 2.0, 1.5
T_STEP_END = 10e-6

# recovery.txt: 1.35 V with a 30 mV spike at 0.5 us (TAU_SPIKE); at 2 us the load steps, VOUT moves to 1.34 V
# over 100 ns and dips 80 mV below it (bottom at 2.2 us), then rebounds 20 mV above it at 5 us (top at 5.2 us).
# The dip and the rebound have the shape of step.txt's dips; 10 ns points.
SPIKE, T_SPIKE, TAU_SPIKE = 0.030, 0.5e-6, 50e-9
T_LOAD, T_LOAD_END, L_LOADED = 2e-6, 2.1e-6, 1.34
DIP_R, T_DIP_R = 0.080, 2e-6
BUMP_R, T_BUMP_R = 0.020, 5e-6
T_REC_END = 12e-6

# dc_sweep.txt: a nested dc sweep (VIN inner, load outer), its scale restarting for each load.
DC_VIN = (1.62, 1.8, 1.98)
DC_VOUT = ((1.351, 1.352, 1.353), (1.338, 1.340, 1.341))

# Loop gains, 100 Hz .. 10 GHz at 20 points a decade: A0 / prod(1 + j f / p) * prod(1 + j f / z).
LG_1POLE = dict(a0=1000.0, poles=(1e4,), zeros=())
LG_2POLE = dict(a0=1000.0, poles=(1e4, 1e7), zeros=())
LG_3POLE = dict(a0=1000.0, poles=(1e4, 2e6, 2e6), zeros=())          # beyond -180 deg: PM < 0
# Three crossings each (down, up, down): the first is the worst in lg_a, the last in lg_b.
LG_A = dict(a0=1000.0, poles=(1e3, 1e5, 5e7, 5e7, 5e7), zeros=(1e6, 1e6, 1e6))
LG_B = dict(a0=1000.0, poles=(1e3, 3e5, 1e8, 1e8, 1e8), zeros=(1e6, 1e6, 1e6))
# Gain margins: through -180 deg above the crossover (6 dB in lg_gm, 16.5 dB in lg_gm_b); through +180 deg on
# right-half-plane poles (lg_up); through -180 deg twice below the crossover and once above it (lg_cond); a
# resonance (f0, Q) above the -180 deg point that stands above |LG| there (lg_res).
LG_GM = dict(a0=1000.0, poles=(1e4, 1e7, 1e7), zeros=())
LG_GM_B = dict(a0=300.0, poles=(1e4, 1e7, 1e7), zeros=())
LG_UP = dict(a0=1000.0, poles=(1e3, -1e7, -1e7, -1e7, -1e7), zeros=())
LG_COND = dict(a0=1e5, poles=(1e2, 1e3, 1e3, 1e6, 1e7, 1e7), zeros=(1e4, 1e4))
LG_RES = dict(a0=100.0, poles=(1e4, 1e7, 1e7), zeros=(), resonances=((1.5e7, 8.0),))
# Impedances with a resonant peak above a rising slope, 0.5 Ohm at DC.
Z_A = dict(a0=0.5, poles=(), zeros=(1e4,), resonances=((1e6, 2.0),))
Z_B = dict(a0=0.5, poles=(), zeros=(1e4,), resonances=((1e6, 0.8),))

# Double injection at a break between a transconductor's output D and its load R, in the loop bench's layout:
# v(D) and v(R) under a 1 V probe voltage, the probe's current under a 1 A current into D. gm may have a pole
# (gm_pole); the driver and the load are each a resistance, with a parallel capacitance where given.
# The true return ratio is gm Zd Zl / (Zd + Zl).
MB_BELOW = dict(gm=1e-3, gm_pole=None, r_drive=100e3, c_drive=0.0, r_load=10e3, c_load=1e-9)
MB_ABOVE = dict(gm=1e-3, gm_pole=None, r_drive=10e3, c_drive=0.0, r_load=100e3, c_load=1e-9)
MB_TWO_POLE = dict(gm=1e-3, gm_pole=1e6, r_drive=1e6, c_drive=1e-12, r_load=100e3, c_load=1e-9)
MB_TWO_POLE_B = dict(gm=1e-3, gm_pole=2e5, r_drive=1e6, c_drive=1e-12, r_load=100e3, c_load=1e-9)
# Unity-gain followers around an open-loop gain A (a loop gain of the form above); the input under test varies.
FOLLOW_P = dict(a0=1000.0, poles=(1e4,), zeros=())
FOLLOW_N = dict(a0=1000.0, poles=(1e4, 1e7), zeros=())
FOLLOW_IN = dict(a0=2.0, poles=(1e6,), zeros=())
# Parallel RC driven by 1 A (ohms, farads), and RC dividers from VIN (R1 in series, R2 || C to ground).
RC_LIGHT = dict(r=10.0, c=100e-12)
RC_FULL = dict(r=1.0, c=100e-12)
DIVIDER = dict(r1=9e3, r2=1e3, c=10e-9, vin=0.5)
DIVIDER_B = dict(r1=7e3, r2=3e3, c=10e-9, vin=0.5)

# noise.txt: output noise densities (V/rtHz), 1 Hz .. 100 MHz at 20 points a decade: a white floor NOISE_WHITE, a
# flicker part NOISE_FLICKER / sqrt(f) (its corner with the floor at 1 kHz), two resistor parts NOISE_RA and
# NOISE_RB (white, 50 nV/rtHz together), each alone and summed in power in onoise_spectrum.
NOISE_WHITE = 100e-9
NOISE_FLICKER = 100e-9 * 1e3 ** 0.5
NOISE_RA, NOISE_RB = 30e-9, 40e-9


def truncated_and_garbled(source, truncated, garbled, row, column):
    """SOURCE cut in its last row, and SOURCE with one number garbled in ROW, COLUMN."""
    lines = source.read_text().splitlines(keepends=True)
    truncated.write_text("".join(lines)[:-10])
    fields = lines[row].split()
    fields[column] = fields[column][:4] + "x" + fields[column][5:]
    lines[row] = "".join(f"{x:>15} " for x in fields) + "\n"
    garbled.write_text("".join(lines))


def wrdata(path, names, columns):
    """One file as ngspice wrdata writes it."""
    header = " " + " ".join(f"{n:<15}" for n in names) + "\n"
    rows = "".join("".join(f"{v: .8e} " for v in row) + "\n" for row in zip(*columns))
    path.write_text(header + rows)


def dip(t, t0, depth, tau=TAU_DIP):
    x = np.clip((t - t0) / tau, 0, None)
    return depth * x * np.exp(1 - x)


def en_wave(t, edges):
    level = np.full_like(t, EN_V if edges[0][1] < 0 else 0.0)
    for t0, sense in edges:
        level += sense * EN_V * np.clip((t - t0) / EDGE, 0, 1)
    return level


def loop_gain(f, a0, poles, zeros, resonances=()):
    s = 1j * f
    gain = a0 * np.prod([1 + s / z for z in zeros], axis=0) / np.prod([1 + s / p for p in poles], axis=0)
    for f0, q in resonances:
        gain = gain / (1 - (f / f0) ** 2 + s / (f0 * q))
    return gain


def injections(f, gm, gm_pole, r_drive, c_drive, r_load, c_load):
    """v(D), v(R) under the probe voltage and the probe current under the injected current, from the nodes'
    equations: gm v(R) leaves D, Zd and the probe also; the probe current enters Zl."""
    s = 2j * np.pi * f
    a = gm / (1 + 1j * f / gm_pole) if gm_pole else gm + 0 * s
    y_drive, y_load = 1 / r_drive + s * c_drive, 1 / r_load + s * c_load
    v_return = -y_drive / (a + y_drive + y_load)
    probe_current = y_load / (a + y_drive + y_load)
    return v_return + 1, v_return, probe_current


def true_loop(f, gm, gm_pole, r_drive, c_drive, r_load, c_load):
    s = 2j * np.pi * f
    a = gm / (1 + 1j * f / gm_pole) if gm_pole else gm + 0 * s
    z_drive, z_load = 1 / (1 / r_drive + s * c_drive), 1 / (1 / r_load + s * c_load)
    return a * z_drive * z_load / (z_drive + z_load)


def parallel_rc(f, r, c):
    return r / (1 + 2j * np.pi * f * r * c)


def divider(f, r1, r2, c, vin):
    z2 = parallel_rc(f, r2, c)
    return vin * z2 / (r1 + z2), np.full(f.shape, vin, dtype=complex)


def wake_case(out):
    t = np.unique(np.concatenate([
        np.arange(0, T_WAKE_END + 1e-12, 100e-9),
        np.arange(0.45e-6, 0.8e-6, 5e-9),            # the first fall and the discharge
        np.arange(1.95e-6, 2.15e-6, 5e-9),           # the rising edge
        np.arange(2.1e-6, 6e-6, 20e-9),              # settling
        [T_EN]]).round(15))
    x = t - T_EN
    discharged = np.where(t < T_EN_FALL, V_FINAL, V_FINAL * np.exp(-(t - T_EN_FALL) / 0.1e-6))
    up = np.where(x < 0, discharged, V_FINAL * (1 - np.exp(-x / TAU)))
    down = np.where(x < 0, discharged, V_FINAL * (1 + K_OVER * np.exp(-x / TAU)))
    en = en_wave(t, EN_EDGES)
    en_off = en_wave(t, EN_EDGES[:1])
    wrdata(out / "wake.txt", ["time", "v(en)", "v(en_off)", "v(out_up)", "v(out_down)"],
           [t, en, en_off, up, down])


def step_case(out):
    t = np.arange(0, round(T_STEP_END / 20e-9) + 1) * 20e-9
    base = np.interp(t, [6.5e-6, 7e-6], [L0, LB])
    ripple = sum(np.where((t >= a - 1e-15) & (t <= b + 1e-15), RIPPLE * np.cos(2 * np.pi * F_RIPPLE * t), 0)
                 for a, b in RIPPLE_SPANS)
    v = base + ripple - dip(t, T_DIP_A, DIP_A) + dip(t, T_OVER_A, OVER_A) - dip(t, T_DIP_B, DIP_B)
    wrdata(out / "step.txt", ["time", "v(out)"], [t, v])


def step_pair_case(out):
    """step.txt's two dips without ripple, and the same output without a feature: dips of
    PAIR_A and PAIR_B times as deep."""
    t = np.arange(0, round(T_STEP_END / 20e-9) + 1) * 20e-9
    base = np.interp(t, [6.5e-6, 7e-6], [L0, LB])
    with_feature = base - dip(t, T_DIP_A, DIP_A) - dip(t, T_DIP_B, DIP_B)
    without = base - dip(t, T_DIP_A, PAIR_A * DIP_A) - dip(t, T_DIP_B, PAIR_B * DIP_B)
    wrdata(out / "step_pair.txt", ["time", "v(out)", "v(out2)"], [t, with_feature, without])


def recovery_case(out):
    t = np.arange(0, round(T_REC_END / 10e-9) + 1) * 10e-9
    load = (L0 - L_LOADED) * np.clip((t - T_LOAD) / (T_LOAD_END - T_LOAD), 0, 1)
    v = (L0 - load + dip(t, T_SPIKE, SPIKE, TAU_SPIKE) - dip(t, T_DIP_R, DIP_R) + dip(t, T_BUMP_R, BUMP_R))
    wrdata(out / "recovery.txt", ["time", "v(out)"], [t, v])


def dc_case(out):
    wrdata(out / "dc_sweep.txt", ["v-sweep", "v(out)"], [DC_VIN * len(DC_VOUT), np.ravel(DC_VOUT)])


def ac_cases(out):
    f = np.logspace(2, 10, 8 * 20 + 1)

    def ac(name, *vectors):
        names, columns = ["frequency"], [f]
        for vec_name, lg in vectors:
            if np.iscomplexobj(lg):
                names += [vec_name, vec_name]
                columns += [lg.real, lg.imag]
            else:
                names.append(vec_name)
                columns.append(lg)
        wrdata(out / name, names, columns)

    lg1 = loop_gain(f, **LG_1POLE)
    ac("lg_1pole.txt", ("lg", lg1), ("mag(lg)", np.abs(lg1)))
    ac("lg_2pole.txt", ("lg", loop_gain(f, **LG_2POLE)))
    ac("lg_3pole.txt", ("lg", loop_gain(f, **LG_3POLE)))
    ac("lg_multi.txt", ("lg_a", loop_gain(f, **LG_A)), ("lg_b", loop_gain(f, **LG_B)))
    ac("lg_inverted.txt", ("lg", -lg1))                                   # sign of the return ratio
    ac("lg_mirrored.txt", ("lg", np.conj(loop_gain(f, **LG_2POLE))))
    ac("lg_low.txt", ("lg", lg1 / 2000))                                  # below 1 from the start
    keep = f <= 1e6
    wrdata(out / "lg_short.txt", ["frequency", "lg", "lg"], [f[keep], lg1.real[keep], lg1.imag[keep]])

    ac("lg_gm.txt", ("lg", loop_gain(f, **LG_GM)), ("lg_up", loop_gain(f, **LG_UP)),
       ("lg_cond", loop_gain(f, **LG_COND)), ("lg_res", loop_gain(f, **LG_RES)))
    ac("lg_gm_b.txt", ("lg", loop_gain(f, **LG_GM_B)))
    ac("z_a.txt", ("z", loop_gain(f, **Z_A)))
    ac("z_b.txt", ("z", loop_gain(f, **Z_B)))

    # Raw vectors of the loop, hold, output impedance and rejection benches, in their layouts.
    ac("mb_one_pole.txt", *zip(("vpd", "vvout", "ivprb"), injections(f, **MB_BELOW)),
       *zip(("vpd2", "vvout2", "ivprb2"), injections(f, **MB_ABOVE)))
    ac("mb_two_pole.txt", *zip(("vpd", "vvout", "ivprb"), injections(f, **MB_TWO_POLE)),
       *zip(("vpd2", "vvout2", "ivprb2"), injections(f, **MB_TWO_POLE_B)))
    follower_in = loop_gain(f, **FOLLOW_IN)
    closed = {}
    for key, case in (("p", FOLLOW_P), ("n", FOLLOW_N)):
        a = loop_gain(f, **case)
        closed[key] = a / (1 + a) * follower_in
    ac("follower.txt", ("vhqp", closed["p"]), ("vvqp", follower_in), ("vhqn", closed["n"]), ("vvqn", follower_in))
    ac("z_rc.txt", ("v(vout)", parallel_rc(f, **RC_LIGHT)), ("v(vout2)", parallel_rc(f, **RC_FULL)))
    ac("divider.txt", *zip(("v(vout)", "v(vin)"), divider(f, **DIVIDER)))
    ac("divider_b.txt", *zip(("v(vout)", "v(vin)"), divider(f, **DIVIDER_B)))
    lines = (out / "mb_one_pole.txt").read_text().splitlines(keepends=True)
    (out / "mb_truncated.txt").write_text("".join(lines)[:-10])

    # Broken AC files, from lg_gm_b.txt: cut in its last row, and a number garbled in row 100.
    truncated_and_garbled(out / "lg_gm_b.txt", out / "lg_truncated.txt", out / "lg_garbled.txt", 100, 1)


def noise_case(out):
    f = np.logspace(0, 8, 8 * 20 + 1)
    flat = np.ones_like(f)
    white, flicker = NOISE_WHITE * flat, NOISE_FLICKER / np.sqrt(f)
    r_a, r_b = NOISE_RA * flat, NOISE_RB * flat
    total = np.sqrt(white ** 2 + flicker ** 2 + r_a ** 2 + r_b ** 2)
    wrdata(out / "noise.txt", ["frequency", "onoise_spectrum", "white", "flicker", "r_a", "r_b"],
           [f, total, white, flicker, r_a, r_b])


def broken_cases(out):
    """Faults a signoff run can leave behind, each made from short.txt: step.txt up to 3 us."""
    lines = (out / "step.txt").read_text().splitlines(keepends=True)[:152]
    good = "".join(lines)
    (out / "short.txt").write_text(good)

    def with_field(row, col, text):          # row `row` of short.txt with one field replaced
        fields = lines[row].split()
        fields[col:col + 1] = [text] if text else []
        return "".join(lines[:row]) + "".join(f"{x:>15} " for x in fields) + "\n" + "".join(lines[row + 1:])

    (out / "empty.txt").write_text("")
    (out / "header_only.txt").write_text(lines[0])
    (out / "no_header.txt").write_text("".join(lines[1:]))
    (out / "truncated.txt").write_text(good[:-10])       # cut in the last row, mid-number
    (out / "cut_number.txt").write_text(with_field(110, 1, lines[110].split()[1][:6]))
    (out / "short_row.txt").write_text(with_field(110, 1, ""))
    (out / "garbled.txt").write_text(with_field(110, 1, "1.3498x7e+00"))
    (out / "nan.txt").write_text(with_field(110, 1, "nan"))
    (out / "appended.txt").write_text(good + good)       # two wrdata runs under `set appendwrite`
    t, v = np.loadtxt(out / "short.txt", skiprows=1, unpack=True)
    wrdata(out / "no_singlescale.txt", ["time", "v(out)", "time", "v(in)"], [t, v, t, v + 0.45])


def main(out):
    out.mkdir(parents=True, exist_ok=True)
    wake_case(out)
    step_case(out)
    step_pair_case(out)
    recovery_case(out)
    dc_case(out)
    ac_cases(out)
    noise_case(out)
    broken_cases(out)    # from step.txt
    print(f"make_cases.py: wrote {len(list(out.glob('*.txt')))} case files in {out}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent)
