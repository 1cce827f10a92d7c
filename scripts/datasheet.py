#!/usr/bin/env python3
"""The datasheet's generated tables from a signoff run folder."""
import argparse
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results_table import CORNERS, extracted  # noqa: E402

DATASHEET = "docs/datasheet.md"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")
POINT = re.compile(r"^point vin=(\S+) iload=(\S+) vout=(\S+)")

# parameter, conditions, bench, figure, unit, corners ("all" or one corner)
CHARACTERISTICS = [
    ("Output voltage", "VIN 1.8 V, 0.1 mA", "dc", "@vout", "V", "all"),
    ("Output error, worst", "VIN 1.62 to 1.98 V, 0 to 20 mA", "dc", "vout_err_mv", "mV", "all"),
    ("Output error, mismatch", "30 samples, worst over VIN and load", "dc", "vout_err_mv", "mV", "samples"),
    ("Load regulation", "0.1 to 20 mA, VIN 1.8 V", "dc", "@loadreg", "mV", "all"),
    ("Line regulation", "VIN 1.62 against 1.8 V, 20 mA, -40 and 100 C", "line", "dvout_mv", "mV", "slow"),
    ("Quiescent current", "enabled, no load, CLK running", "iq", "iq_ua", "uA", "tt"),
    ("Shutdown current", "EN low, CLK running", "shutdown", "i_shdn_ua", "uA", "tt"),
    ("Wake time", "EN rising to VOUT within 2 %, 1 mA", "wake", "t_wake_us", "us", "all"),
    ("EN to RDY", "10 MHz CLK", "wake", "t_rdy_us", "us", "all"),
    ("VOUT after RDY", "largest |VOUT - final| over 3 us, 1 mA", "wake", "ready_excursion_mv", "mV", "all"),
    ("Undershoot", "0.1 to 20 mA, 1 us edges, worst of four steps", "load", "undershoot_mv", "mV", "all"),
    ("Undershoot, detectors off", "the same, Cq on VSS", "load", "undershoot_noqfg_mv", "mV", "all"),
    ("Settling after a step", "0.1 to 20 mA, to 5 mV", "settle", "settle_step_us", "us", "all"),
    ("Settling after a release", "20 to 0.1 mA, to 5 mV", "settle", "settle_release_us", "us", "all"),
    ("Phase margin", "0.1 mA", "loop", "pm_100ua_deg", "deg", "all"),
    ("Phase margin", "20 mA", "loop", "pm_20ma_deg", "deg", "all"),
    ("Phase margin, worst load", "0.1, 0.3, 1, 3, 10 and 20 mA", "loop", "pm_min_deg", "deg", "all"),
    ("Phase margin, worst load, detectors off", "the same, Cq on VSS", "loop", "pm_min_noqfg_deg", "deg", "all"),
    ("Gain margin", "0.1 mA (a bound, see the notes)", "loop", "gm_100ua_db", "dB", "all"),
    ("Gain margin", "20 mA (a bound, see the notes)", "loop", "gm_20ma_db", "dB", "all"),
    ("PSRR", "1 kHz, 20 mA", "psrr", "psrr_1k_db", "dB", "all"),
    ("PSRR", "100 kHz, 20 mA", "psrr", "psrr_100k_db", "dB", "all"),
    ("PSRR", "1 MHz, 20 mA", "psrr", "psrr_1m_db", "dB", "all"),
    ("Error after a VIN step", "1.62 to 1.98 V, 1 us edges, 10 us later, 20 mA", "linestep",
     "linestep_full_mv", "mV", "all"),
    ("Output after start-up", "VIN ramp 0 to VIN in 20 us, EN high", "startup", "vout_v", "V", "all"),
    ("Pass leakage", "VG at the amplifier's top, VOUT 1.35 V", "passleak", "i_pass_top_ua", "uA", "all"),
    ("Bias start-up", "BIAS_EN rising to 5 % of the final current", "bias", "t_start_us", "us", "all"),
    ("Testbench mismatches", "sequencer against its reference model", "rtl", "failures", "count", "once"),
    ("Unknown outputs after reset", "sequencer, Icarus", "rtl", "unknown_outputs", "count", "once"),
    ("Route violations", "sequencer, stock flow", "flow", "route_violations", "count", "once"),
    ("Setup slack", "ss_n40C_1v60, 5 % derate", "flow", "setup_slack_slow_ns", "ns", "once"),
    ("Hold slack", "ss_n40C_1v60, 5 % derate", "flow", "hold_slack_slow_ns", "ns", "once"),
    ("Setup slack", "ff_100C_1v95, 5 % derate", "flow", "setup_slack_fast_ns", "ns", "once"),
    ("Hold slack", "ff_100C_1v95, 5 % derate", "flow", "hold_slack_fast_ns", "ns", "once"),
    ("Undershoot, model", "the load bench's steps", "model", "undershoot_model_mv", "mV", "all"),
    ("Undershoot, model, detectors off", "the same", "model", "undershoot_model_noqfg_mv", "mV", "all"),
    ("Model against transistors", "undershoot, same load sequence", "model", "undershoot_err_pct", "%", "tt"),
    ("Pass device fit error", "rms over its gate voltage range", "model", "pass_fit_rms_pct", "%", "all"),
    ("Undershoot over the long record", "model, EN and load bursts", "model", "burst_undershoot_mv", "mV", "all"),
]

# figures of the model bench that are results, not fitted parameters
MODEL_RESULTS = ("undershoot_", "burst_", "pass_fit_")


def figures(folder):
    """Every NAME = NUMBER line of a run's ngspice and post-processing logs."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.exists(path):
            with open(path) as f:
                for line in f:
                    m = FIGURE.match(line)
                    if m:
                        found[m[1]] = float(m[2])
    return found


def operating_points(folder):
    points = {}
    path = os.path.join(folder, "run.log")
    if os.path.exists(path):
        with open(path) as f:
            for line in f:
                m = POINT.match(line)
                if m:
                    points[(float(m[1]), m[2])] = float(m[3])
    return points


def value(run, bench, corner, name):
    folder = os.path.join(run, "spec", bench, corner)
    if name == "@vout":
        return operating_points(folder).get((1.8, "100u"))
    if name == "@loadreg":
        points = operating_points(folder)
        if (1.8, "100u") in points and (1.8, "20m") in points:
            return 1000 * (points[(1.8, "100u")] - points[(1.8, "20m")])
        return None
    return figures(folder).get(name)


def corner_folders(run, bench, corners):
    base = os.path.join(run, "spec", bench)
    if not os.path.isdir(base):
        return []
    names = sorted(os.listdir(base))
    if corners == "samples":
        return [n for n in names if "_sample_" in n]
    wanted = {"all": CORNERS, "once": ("tt",)}.get(corners, (corners,))
    return [n for n in names if n.split("_temp")[0] in wanted]


def source(run, bench, corners, count):
    if bench == "model":
        kind = "model, fitted from block simulations"
    elif bench == "rtl":
        kind = "Icarus, RTL and synthesised gate netlist"
    elif bench == "flow":
        kind = "routed database of the stock flow"
    else:
        drawn = extracted(os.path.join(run), bench)
        kind = f"{', '.join(sorted(drawn))} extracted, other blocks schematic" if drawn else "schematic"
    where = {"all": "tt, slow, fast", "samples": f"tt, {count} samples", "once": "one run"}.get(corners, corners)
    return f"{bench} bench, {where}; {kind}"


def fmt(x, unit=""):
    if x is None:
        return "-"
    return f"{x:.4f}" if unit == "V" else f"{x:.3g}"


def characteristics(run):
    lines = ["| parameter | conditions | min | typ | max | unit | source |", "|---|---|---|---|---|---|---|"]
    for parameter, conditions, bench, name, unit, corners in CHARACTERISTICS:
        folders = corner_folders(run, bench, corners)
        values = {f: value(run, bench, f, name) for f in folders}
        got = [v for v in values.values() if v is not None]
        if not got:
            lines.append(f"| {parameter} | {conditions} | - | - | - | {unit} | not in this run |")
            continue
        if corners == "samples":
            typ = statistics.mean(got)
        else:
            typical = [v for f, v in values.items() if f.startswith(CORNERS[0]) and v is not None]
            typ = statistics.mean(typical) if typical else None
        lines.append(f"| {parameter} | {conditions} | {fmt(min(got), unit)} | {fmt(typ, unit)} | {fmt(max(got), unit)} | {unit} | "
                     f"{source(run, bench, corners, len(got))} |")
    return lines


def model_parameters(run):
    per_corner = {c: figures(os.path.join(run, "spec", "model", c)) for c in CORNERS}
    names = [n for n in per_corner[CORNERS[0]] if not n.startswith(MODEL_RESULTS)]
    if not names:
        return ["The model bench printed no parameters in this run."]
    lines = ["| parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for n in names:
        lines.append(f"| `{n}` | " + " | ".join(fmt(per_corner[c].get(n)) for c in CORNERS) + " |")
    return lines


def splice(text, key, lines):
    begin, end = f"<!-- generated: {key} -->", f"<!-- end: {key} -->"
    if begin not in text or end not in text:
        sys.exit(f"datasheet: {DATASHEET} has no {key} section")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main():
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("run", help="a signoff run folder of signoff/ldo.toml (build/signoff/ldo)")
    p.add_argument("--label", required=True, help="how the datasheet names the run")
    a = p.parse_args()
    if not os.path.isdir(os.path.join(a.run, "spec")):
        sys.exit(f"datasheet: no spec folder in {a.run}")
    with open(DATASHEET) as f:
        text = f.read()
    print(f"datasheet: reading {a.run}")
    text = splice(text, "run", [f"The tables of figures and model parameters below are generated by scripts/datasheet.py from the "
                                f"{a.label}."])
    text = splice(text, "characteristics", characteristics(a.run))
    text = splice(text, "model", model_parameters(a.run))
    with open(DATASHEET, "w") as f:
        f.write(text)
    print(f"datasheet: wrote {DATASHEET}")


if __name__ == "__main__":
    main()
