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
NOISE_DECK = "benches/noise.sp"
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
    ("Output noise density", "1 kHz, 20 mA (.noise estimate)", "noise", "noise_1k_20ma_nv", "nV/rtHz", "all"),
    ("Output noise density", "100 kHz, 20 mA (.noise estimate)", "noise", "noise_100k_20ma_nv", "nV/rtHz", "all"),
    ("Output noise density", "1 kHz, 1 mA (.noise estimate)", "noise", "noise_1k_1ma_nv", "nV/rtHz", "all"),
    ("Output noise density", "100 kHz, 1 mA (.noise estimate)", "noise", "noise_100k_1ma_nv", "nV/rtHz", "all"),
    ("Output noise", "10 Hz to 10 MHz, 20 mA (.noise estimate)", "noise", "noise_20ma_uv", "uVrms", "all"),
    ("Output noise, without VREF's resistor", "the same, its share taken out", "noise", "noise_20ma_amp_uv",
     "uVrms", "all"),
    ("Output noise", "10 Hz to 10 MHz, 1 mA (.noise estimate)", "noise", "noise_1ma_uv", "uVrms", "all"),
    ("Output noise, without VREF's resistor", "the same, its share taken out", "noise", "noise_1ma_amp_uv",
     "uVrms", "all"),
    ("Undershoot, model", "the load bench's steps", "model", "undershoot_model_mv", "mV", "all"),
    ("Undershoot, model, detectors off", "the same", "model", "undershoot_model_noqfg_mv", "mV", "all"),
    ("Model against transistors", "undershoot, same load sequence", "model", "undershoot_err_pct", "%", "all"),
    ("Phase margin, model", "0.1 mA, loop broken as on the transistors", "model", "pm_model_100ua_deg", "deg", "all"),
    ("Phase margin, model", "20 mA, loop broken as on the transistors", "model", "pm_model_20ma_deg", "deg", "all"),
    ("Undershoot over the long record", "model, EN and load bursts", "model", "burst_undershoot_mv", "mV", "all"),
]

# figures of the model bench that are results, not fitted parameters
MODEL_RESULTS = ("undershoot_", "burst_", "pm_model_")
FIT = "_fit_rms_pct"
WARNING = re.compile(r"^# warning: (.*)$")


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
    names = [n for n in per_corner[CORNERS[0]] if not n.startswith(MODEL_RESULTS) and not n.endswith(FIT)]
    if not names:
        return ["The model bench printed no parameters in this run."]
    lines = ["| parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for n in names:
        lines.append(f"| `{n}` | " + " | ".join(fmt(per_corner[c].get(n)) for c in CORNERS) + " |")
    return lines


def model_fits(run):
    """Each fit's rms residual at each corner, and what the bench warned of (parameters that end at a bound)."""
    per_corner = {c: figures(os.path.join(run, "spec", "model", c)) for c in CORNERS}
    names = [n for n in per_corner[CORNERS[0]] if n.endswith(FIT)]
    if not names:
        return ["The model bench printed no fit residuals in this run."]
    lines = ["| fit | " + " | ".join(f"rms residual at {c}, %" for c in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for n in names:
        lines.append(f"| {n[:-len(FIT)]} | " + " | ".join(fmt(per_corner[c].get(n)) for c in CORNERS) + " |")
    lines += ["", "What the model bench warned of at each corner, as it printed it:", ""]
    for c in CORNERS:
        path = os.path.join(run, "spec", "model", c, "command.log")
        if not os.path.exists(path):
            lines.append(f"- {c}: not in this run.")
            continue
        with open(path) as f:
            warnings = [m[1] for m in map(WARNING.match, f) if m]
        lines.append(f"- {c}: " + ("; ".join(warnings) if warnings else "none") + ".")
    return lines


def noise_totals(path):
    """Each device instance's integrated output noise power (V^2) from a .noise run's 'print all' of its totals,
    and the run's total. An instance is the device's hierarchical path; a resistor's body and heads add up."""
    total, parts = None, {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^onoise_total(\S*) = (\S+)$", line.strip())
            if not m:
                continue
            if m[1] == "":
                total = float(m[2])
            else:
                parts[m[1]] = float(m[2])
    if total is None:
        sys.exit(f"datasheet: {path} has no onoise_total")
    keys = set(parts)

    def is_part(key):      # a generator of a device whose total is printed too (.id, _thermal, ...)
        return any(key[:i] in keys for i in range(1, len(key)) if key[i] in "._")
    power = {}
    for key, v in parts.items():
        if is_part(key):
            continue
        path_ = key.lstrip("._").split(".")[1:-1] if "." in key.lstrip("._") else [key]
        instance = ".".join(path_)
        power[instance] = power.get(instance, 0.0) + v * v
    if abs(sum(power.values()) - total ** 2) > 1e-3 * total ** 2:
        sys.exit(f"datasheet: {path}: the devices' noise does not add up to onoise_total")
    return total, power


def block_of(instance):
    names = instance.split(".")
    return names[1] if names[0] == "xdut" and len(names) > 2 else names[0]


def subckt_lines(folder):
    """Instance lines of every subcircuit in a run's cells.spice and in the analog top level, by subcircuit."""
    found = {"": {}}
    for path in (os.path.join(folder, "cells.spice"), "spice/ldo_analog.sp", NOISE_DECK):
        if not os.path.exists(path):
            continue
        with open(path) as f:
            name = ""           # a deck's own top level
            for line in f:
                words = line.split()
                if words and words[0].lower() == ".subckt":
                    name = words[1].lower()
                    found[name] = {}
                elif words and words[0].lower() == ".ends":
                    name = ""
                elif name is not None and words and words[0][0] in "Xx":
                    found[name][words[0].lower()] = words
    return found


def describe(instance, lines):
    """The device behind a path such as xdut.xea.x71: its model, size and nets, from the run's netlists."""
    names = instance.split(".")
    if len(names) == 1:
        words = lines[""].get(names[0])
    elif names[0] == "xdut" and len(names) == 3:
        top = lines.get("ldo_analog", {}).get(names[1])
        words = lines.get(top[-1].lower() if top else None, {}).get(names[2])
    else:
        return ""
    if not words:
        return ""
    plain = [w for w in words[1:] if "=" not in w]
    size = {k.lower(): v for k, _, v in (w.partition("=") for w in words if "=" in w)}
    model = plain[-1].replace("sky130_fd_pr__", "")
    nets = plain[:-1]
    what = f"{model} W {size.get('w', '?')} L {size.get('l', '?')}"
    if model.startswith(("nfet", "pfet")):
        return f"{what}, d {nets[0]}, g {nets[1]}, s {nets[2]}"
    return f"{what}, {' to '.join(nets[:2])}"


def noise_shares(run):
    """The blocks' shares of the integrated output noise at each corner and load, and the devices that give the
    most at tt, 20 mA."""
    loads = (("20m", "20 mA"), ("1m", "1 mA"))
    got = {}
    for c in CORNERS:
        for load, _ in loads:
            path = os.path.join(run, "spec", "noise", c, f"noise_{load}_totals.txt")
            if os.path.exists(path):
                got[c, load] = noise_totals(path)
    if not got:
        return ["The noise bench wrote no totals in this run."]
    blocks = sorted({block_of(i) for _, power in got.values() for i in power})
    columns = [(c, load, label) for load, label in loads for c in CORNERS if (c, load) in got]
    lines = ["| block | " + " | ".join(f"{c}, {label}" for c, _, label in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for b in sorted(blocks, key=lambda b: -sum(v for i, v in got.get((CORNERS[0], "20m"), (0, {}))[1].items()
                                                if block_of(i) == b)):
        cells = []
        for c, load, _ in columns:
            total, power = got[c, load]
            share = sum(v for i, v in power.items() if block_of(i) == b)
            cells.append(f"{1e6 * share ** 0.5:.3g} uV, {100 * share / total ** 2:.2g} %")
        lines.append(f"| {b} | " + " | ".join(cells) + " |")
    lines.append("| all | " + " | ".join(f"{1e6 * got[c, load][0]:.3g} uV" for c, load, _ in columns) + " |")
    if (CORNERS[0], "20m") in got:
        total, power = got[CORNERS[0], "20m"]
        nets = subckt_lines(os.path.join(run, "spec", "noise", CORNERS[0]))
        lines += ["", f"The devices that give the most at {CORNERS[0]}, 20 mA (names as in the run's netlist; the "
                  "error amplifier's are the extractor's):", "",
                  "| device | what | rms | share of the power |", "|---|---|---|---|"]
        for i, v in sorted(power.items(), key=lambda kv: -kv[1])[:12]:
            lines.append(f"| {i} | {describe(i, nets)} | {1e6 * v ** 0.5:.3g} uV | {100 * v / total ** 2:.2g} % |")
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
    text = splice(text, "fits", model_fits(a.run))
    text = splice(text, "noise", noise_shares(a.run))
    with open(DATASHEET, "w") as f:
        f.write(text)
    print(f"datasheet: wrote {DATASHEET}")


if __name__ == "__main__":
    main()
