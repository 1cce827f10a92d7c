#!/usr/bin/env python3
"""Synthetic inputs for tests/test_measure_ready.py."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_cases import truncated_and_garbled, wrdata  # noqa: E402

# Written into ready/, apart from the cases of make_cases.py, which are checked against that generator alone.

# ready.txt: 0 to 10 us, 100 ns points with 10 ns ones around each event, 1.8 V logic with 10 ns linear edges.
# RDY rises through its middle at 6.005 us. RDY_BOUNCE starts high, falls at 3.005 us and rises at 7.005 us.
# RDY_LATE rises at 9.505 us, and RDY_LOW never rises.
STEP = 10e-9
COARSE = 100e-9
FINE = ((2.95e-6, 3.06e-6), (3.9e-6, 4.1e-6), (5.95e-6, 6.2e-6), (6.95e-6, 7.06e-6), (7.9e-6, 8.1e-6),
        (9.1e-6, 9.3e-6), (9.45e-6, 10e-6))
T_END = 10e-6
LOGIC = 1.8
T_RDY, T_BOUNCE_FALL, T_BOUNCE_RISE, T_LATE = 6.005e-6, 3.005e-6, 7.005e-6, 9.505e-6

# v(out) is 1.35 V with three triangular dips (centre, depth) and a bump after 9 us. The first dip comes before
# RDY, the second 65 ns after it and the third after RDY_BOUNCE rises.
V_FINAL = 1.35
HALF = 40e-9
DIPS = ((4.0e-6, 0.100), (6.07e-6, 0.020), (8.0e-6, 0.007))
BUMP = (9.2e-6, 0.050)

# v(out_ramp) climbs linearly by RAMP to 1.35 V over the microsecond that ends at T_RAMP_END.
RAMP, T_RAMP_END = 0.030, 6.1e-6

# v(out_ripple) is 1.35 V until T_RIPPLE, then a 100 ns triangle between 1.34 and 1.35 V (mean 1.345 V).
T_RIPPLE, RIPPLE_LOW, RIPPLE_PERIOD = 9.5e-6, 1.340, 100e-9


def edge(t, t_mid, sense):
    """A 0..LOGIC step of 10 ns through its middle at t_mid, rising for sense +1."""
    x = np.clip((t - t_mid) / STEP + 0.5, 0, 1)
    return LOGIC * (x if sense > 0 else 1 - x)


def triangle(t, centre, depth):
    return depth * np.clip(1 - np.abs(t - centre) / HALF, 0, None)


def ready_case(out):
    steps = [np.arange(0, round(T_END / COARSE) + 1) * COARSE]
    steps += [np.arange(round(a / STEP), round(b / STEP) + 1) * STEP for a, b in FINE]
    t = np.unique(np.concatenate(steps).round(15))
    rdy = edge(t, T_RDY, +1)
    bounce = edge(t, T_BOUNCE_FALL, -1) + edge(t, T_BOUNCE_RISE, +1)
    late = edge(t, T_LATE, +1)
    low = np.zeros_like(t)

    dips = V_FINAL - sum(triangle(t, centre, depth) for centre, depth in DIPS) + triangle(t, *BUMP)
    ramp = V_FINAL - RAMP * np.clip((T_RAMP_END - t) / 1e-6, 0, 1)
    phase = np.clip(t - T_RIPPLE, 0, None) % RIPPLE_PERIOD / RIPPLE_PERIOD
    ripple = np.where(t < T_RIPPLE, V_FINAL,
                      RIPPLE_LOW + (V_FINAL - RIPPLE_LOW) * np.abs(2 * phase - 1))

    names = ["time", "v(rdy)", "v(rdy_bounce)", "v(rdy_late)", "v(rdy_low)", "v(out)", "v(out_ramp)",
             "v(out_ripple)"]
    wrdata(out / "ready.txt", names, [t, rdy, bounce, late, low, dips, ramp, ripple])


def broken_ready_cases(out):
    """ready.txt cut in its last row, and with one number garbled in row 40 of v(out)."""
    truncated_and_garbled(out / "ready.txt", out / "ready_truncated.txt", out / "ready_garbled.txt", 40, 5)


def main(out):
    out.mkdir(parents=True, exist_ok=True)
    ready_case(out)
    broken_ready_cases(out)
    print(f"make_ready_cases.py: wrote ready.txt, ready_truncated.txt and ready_garbled.txt in {out}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent / "ready")
