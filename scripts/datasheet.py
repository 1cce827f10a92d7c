#!/usr/bin/env python3
"""The datasheet, written from its template and a signoff run folder."""
import argparse
import csv
import gzip
import json
import math
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from results_table import CORNERS, extracted  # noqa: E402

TEMPLATE = os.path.join(ROOT, "docs", "datasheet.md.in")
DATASHEET = os.path.join(ROOT, "docs", "datasheet.md")
LIMITS = [os.path.join(ROOT, "signoff", name) for name in ("ldo.limits.toml", "ldo.toml")]
ANALOG_TOP = os.path.join(ROOT, "spice", "ldo_analog.sp")
NOISE_DECK = os.path.join(ROOT, "benches", "noise.sp")

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)
POINT = re.compile(r"^point vin=(\S+) iload=(\S+) vout=(\S+)")
WARNING = re.compile(r"^# warning: (.*)$")
TRANSIENT_OP = re.compile(r"^Note: Transient op started")
NOISE_TOTAL = re.compile(r"^onoise_total(\S*) = (\S+)$")
FIELD = re.compile(r"\{\{([a-z0-9_]+)(?::([^}]+))?\}\}")
LOGS = ("run.log", "post.log", "command.log")

# the Ahuja capacitor's plates: the compensation node and VOUT in the extracted core
COMPENSATION = ("x2", "VOUT")

# parameter, conditions, bench, figure, unit, corners ("all", "once", "samples" or one corner)
CHARACTERISTICS = [
    ("Output voltage", "VIN 1.8 V, 0.1 mA", "dc", "@vout", "V", "all"),
    ("Output error, worst", "VIN 1.62 to 1.98 V, 0 to 20 mA", "dc", "vout_err_mv", "mV", "all"),
    ("Output error, mismatch", "{samples} samples, worst over VIN and load", "dc", "vout_err_mv", "mV", "samples"),
    ("Load regulation", "0.1 to 20 mA, VIN 1.8 V", "dc", "@loadreg", "mV", "all"),
    ("Line regulation", "VIN 1.62 against 1.8 V, 20 mA, -40 and 100 C", "line", "dvout_mv", "mV", "slow"),
    ("Quiescent current", "enabled, no load, CLK running", "iq", "iq_ua", "uA", "tt"),
    ("Shutdown current", "EN low, CLK running", "shutdown", "i_shdn_ua", "uA", "tt"),
    ("Wake time", "EN rising to VOUT within 2 %, 1 mA", "wake", "t_wake_us", "us", "all"),
    ("EN to RDY", "10 MHz CLK", "wake", "t_rdy_us", "us", "all"),
    ("VOUT after RDY", "largest |VOUT - final| over 3 us, 1 mA", "wake", "ready_excursion_mv", "mV", "all"),
    ("Undershoot", "0.1 to 20 mA, 1 us edges, worst of four steps", "load", "undershoot_mv", "mV", "all"),
    ("Undershoot, detectors off", "the same, Cq on VSS", "load", "undershoot_noqfg_mv", "mV", "all"),
    ("Undershoot, 100 ns edges", "0.1 to 20 mA, worst of four steps, two soon after a release", "fastload",
     "undershoot_fast_mv", "mV", "all"),
    ("Undershoot, 100 ns edges, detectors off", "the same, Cq on VSS", "fastload", "undershoot_fast_noqfg_mv", "mV",
     "all"),
    ("Release peak, 100 ns edges", "20 to 0.1 mA, above the settled output", "fastload", "overshoot_fast_mv", "mV",
     "all"),
    ("Release peak, 100 ns edges, detectors off", "the same, Cq on VSS", "fastload", "overshoot_fast_noqfg_mv", "mV",
     "all"),
    ("Settling after a step", "0.1 to 20 mA, to 5 mV", "settle", "settle_step_us", "us", "all"),
    ("Settling after a release", "20 to 0.1 mA, to 5 mV", "settle", "settle_release_us", "us", "all"),
    ("Phase margin", "0.1 mA", "loop", "pm_100ua_deg", "deg", "all"),
    ("Phase margin", "20 mA", "loop", "pm_20ma_deg", "deg", "all"),
    ("Phase margin, worst load", "0.1, 0.3, 1, 3, 10 and 20 mA", "loop", "pm_min_deg", "deg", "all"),
    ("Phase margin, worst load, detectors off", "the same, Cq on VSS", "loop", "pm_min_noqfg_deg", "deg", "all"),
    ("Phase margin, worst load, mismatch", "{samples} samples, 0.1 to 20 mA", "loop", "pm_min_deg", "deg", "samples"),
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

# planted fault: configuration, patch, slip, the check that must catch it, and what that check is
FAULTS = [
    ("ldo", "divider_unit_miswired", "the last divider unit below FB wired from the wrong node",
     "spec:vout_accuracy", "output error (dc bench)"),
    ("ldo", "pullup_gate_on_pre", "the VG pull-up switch driven by PRE instead of its complement",
     "spec:no_load", "no-load error (noload bench)"),
    ("ldo_ea", "pair_half_on_fb", "one VREF half of the input pair drawn on FB",
     "lvs:ldo_ea", "LVS of the drawn core"),
    ("ldo", "pass_width_slip", "the pass device drawn 200 um wide instead of 2000 um",
     "spec:burst_undershoot", "the model's long-record undershoot, through its fitted pass parameters"),
    ("ldo", "seq_shutdown_one_step", "the sequencer drops BIAS_EN on the same edge as the other outputs, skipping "
     "the two-step shutdown", "spec:seq_bench", "the sequencer's testbench (rtl bench)"),
]
CAUGHT = re.compile(r"^caught by (\w+:\w+): (\S+) (\S+) \(([^)]*)\) at ([^;]+?)"
                    r"(?:; (\d+) values from \S+ to \S+(?:, (\d+) outside)?)?$")

# stretch row: what the datasheet calls it and the condition after its limit
STRETCH = {
    "undershoot_stretch": ("undershoot", ""),
    "psrr_stretch": ("PSRR", " at 100 kHz"),
    "noise_full": ("noise", " rms without VREF's resistor"),
}


class RunError(Exception):
    """A file or a figure that the datasheet needs is not in the run."""


def need(condition, message):
    if not condition:
        raise RunError(message)


def log_text(path):
    """A run's log, or the same log gzipped beside it (as tests/cases records it); None when neither is there."""
    if os.path.isfile(path):
        with open(path) as f:
            return f.read()
    if os.path.isfile(path + ".gz"):
        with gzip.open(path + ".gz", "rt") as f:
            return f.read()
    return None


def read(path):
    text = log_text(path)
    need(text is not None, f"no {path}")
    return text


def significant(x, digits):
    """x rounded to a number of significant figures, in plain notation."""
    if x == 0:
        return "0"
    for _ in range(2):
        decimals = digits - 1 - math.floor(math.log10(abs(x)))
        x = round(x, decimals)
    text = f"{x:.{max(decimals, 0)}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def fmt(x, unit=""):
    return f"{x:.4f}" if unit == "V" else f"{x:.3g}"


NUMBERS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine")


def count_word(n, capital=False):
    word = NUMBERS[n] if n < len(NUMBERS) else str(n)
    return word.capitalize() if capital else word


def and_list(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# bench logs

def figures(folder):
    """Every NAME = NUMBER line of a run's ngspice and post-processing logs."""
    found = {}
    for log in LOGS:
        for line in (log_text(os.path.join(folder, log)) or "").splitlines():
            m = FIGURE.match(line)
            if m:
                found[m[1]] = float(m[2])
    return found


def operating_points(folder):
    points = {}
    for line in (log_text(os.path.join(folder, "run.log")) or "").splitlines():
        m = POINT.match(line)
        if m:
            points[(float(m[1]), m[2])] = float(m[3])
    return points


def value(run, bench, corner, name):
    """One figure of one bench run; a figure that is not there stops the datasheet."""
    folder = os.path.join(run, "spec", bench, corner)
    need(os.path.isdir(folder), f"no {folder}")
    where = f"{bench} bench at {corner}"
    if name in ("@vout", "@loadreg"):
        points = operating_points(folder)
        need((1.8, "100u") in points, f"no operating point at VIN 1.8 V, 0.1 mA in the {where}")
        if name == "@vout":
            return points[(1.8, "100u")]
        need((1.8, "20m") in points, f"no operating point at VIN 1.8 V, 20 mA in the {where}")
        return 1000 * (points[(1.8, "100u")] - points[(1.8, "20m")])
    found = figures(folder)
    need(name in found, f"no {name} in the {where}")
    return found[name]


def corner_folders(run, bench, corners):
    base = os.path.join(run, "spec", bench)
    need(os.path.isdir(base), f"no {base}")
    names = sorted(os.listdir(base))
    if corners == "samples":
        found = [n for n in names if "_sample_" in n]
    else:
        wanted = {"all": CORNERS, "once": ("tt",)}.get(corners, (corners,))
        found = [n for n in names if n.split("_temp")[0] in wanted]
        missing = [c for c in wanted if not any(n.split("_temp")[0] == c for n in found)]
        need(not missing, f"no {', '.join(missing)} run of the {bench} bench in {base}")
    need(found, f"no {corners} run of the {bench} bench in {base}")
    return found


def source(run, bench, corners, count):
    if bench == "model":
        kind = "model, fitted from block simulations"
    elif bench == "rtl":
        kind = "Icarus, RTL and synthesised gate netlist"
    elif bench == "flow":
        kind = "routed database of the stock flow"
    else:
        drawn = extracted(run, bench)
        kind = f"{', '.join(sorted(drawn))} extracted, other blocks schematic" if drawn else "schematic"
    where = {"all": "tt, slow, fast", "samples": f"tt, {count} samples", "once": "one run"}.get(corners, corners)
    return f"{bench} bench, {where}; {kind}"


def spread(run, bench, name, corners):
    """Least, typical and greatest of a figure: typical is tt's, or the mean over mismatch samples."""
    values = {f: value(run, bench, f, name) for f in corner_folders(run, bench, corners)}
    if corners == "samples":
        typical = statistics.mean(values.values())
    else:
        at_tt = [v for f, v in values.items() if f.split("_temp")[0] == CORNERS[0]]
        typical = statistics.mean(at_tt) if at_tt else None
    return min(values.values()), typical, max(values.values()), len(values)


def characteristics(run):
    lines = ["| parameter | conditions | min | typ | max | unit | source |", "|---|---|---|---|---|---|---|"]
    for parameter, conditions, bench, name, unit, corners in CHARACTERISTICS:
        least, typical, greatest, count = spread(run, bench, name, corners)
        typical = "-" if typical is None else fmt(typical, unit)
        # one run bounds nothing: its figure stands as typical, min and max stay empty
        least, greatest = ("", "") if count == 1 else (fmt(least, unit), fmt(greatest, unit))
        lines.append(f"| {parameter} | {conditions.format(samples=count)} | {least} | {typical} | "
                     f"{greatest} | {unit} | {source(run, bench, corners, count)} |")
    return lines


# the model bench

def model_parameters(run):
    per_corner = {c: figures(os.path.join(run, "spec", "model", c)) for c in CORNERS}
    names = [n for n in per_corner[CORNERS[0]] if not n.startswith(MODEL_RESULTS) and not n.endswith(FIT)]
    need(names, "the model bench printed no parameters at tt")
    lines = ["| parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for n in names:
        lines.append(f"| `{n}` | " + " | ".join(fmt(value(run, "model", c, n)) for c in CORNERS) + " |")
    return lines


def model_fits(run):
    """Each fit's rms residual at each corner, and what the bench warned of (parameters that end at a bound)."""
    per_corner = {c: figures(os.path.join(run, "spec", "model", c)) for c in CORNERS}
    names = [n for n in per_corner[CORNERS[0]] if n.endswith(FIT)]
    need(names, "the model bench printed no fit residuals at tt")
    lines = ["| fit | " + " | ".join(f"rms residual at {c}, %" for c in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for n in names:
        lines.append(f"| {n[:-len(FIT)]} | " + " | ".join(fmt(value(run, "model", c, n)) for c in CORNERS) + " |")
    lines += ["", "What the model bench warned of at each corner, as it printed it:", ""]
    for c in CORNERS:
        text = read(os.path.join(run, "spec", "model", c, "command.log"))
        warnings = [m[1] for m in map(WARNING.match, text.splitlines()) if m]
        lines.append(f"- {c}: " + ("; ".join(warnings) if warnings else "none") + ".")
    return lines


def signed_error_pct(model, transistor):
    return 100 * (model - transistor) / transistor


def model_undershoot_errors(run):
    """The model's undershoot against the transistors' at each corner, with its sign."""
    words = []
    for c in CORNERS:
        error = value(run, "model", c, "undershoot_err_pct")
        signed = signed_error_pct(value(run, "model", c, "undershoot_model_mv"),
                                  value(run, "model", c, "undershoot_transistor_mv"))
        need(abs(abs(signed) - error) < 0.01, f"the model bench's undershoot_err_pct at {c} is not "
             f"|model - transistor| / transistor")
        words.append(f"{error:.1f} % {'above' if signed > 0 else 'below'}" + (" the transistors'" if not words else "")
                     + f" at {c}")
    return and_list(words)


def margin_offsets(run, load):
    """The model's phase margin less the transistors', at each corner."""
    return [value(run, "model", c, f"pm_model_{load}_deg") - value(run, "loop", c, f"pm_{load}_deg")
            for c in CORNERS]


def offset_range(offsets, high, low):
    """A range of offsets as words, such as '7.9 to 10.6 deg high'."""
    least, greatest = min(offsets), max(offsets)
    if least > 0:
        return f"{least:.1f} to {greatest:.1f} deg {high}"
    if greatest < 0:
        return f"{-greatest:.1f} to {-least:.1f} deg {low}"
    return f"{least:+.1f} to {greatest:+.1f} deg off"


def worst_model_agreement(run):
    errors = {c: value(run, "model", c, "undershoot_err_pct") for c in CORNERS}
    corner = max(errors, key=errors.get)
    return corner, errors[corner]


# the noise bench

def open_text(path):
    """A text file, or the same file gzipped beside it."""
    if os.path.exists(path):
        return open(path)
    need(os.path.exists(path + ".gz"), f"no {path}")
    return gzip.open(path + ".gz", "rt")


def noise_parts(lines):
    """The total and every printed part of a .noise run's 'print all' of its integrated noise (V rms)."""
    total, parts = None, {}
    for line in lines:
        m = NOISE_TOTAL.match(line.strip())
        if not m:
            continue
        if m[1] == "":
            total = float(m[2])
        else:
            parts[m[1]] = float(m[2])
    return total, parts


def device_totals(parts):
    """The parts that are a device's own total: a generator of a device whose total is printed too (.id,
    _thermal, ...) is left out."""
    keys = set(parts)
    return {key: v for key, v in parts.items()
            if not any(key[:i] in keys for i in range(1, len(key)) if key[i] in "._")}


def noise_totals(path):
    """Each device instance's integrated output noise power (V^2), and the run's total (V rms). An instance is the
    device's hierarchical path; a resistor's body and heads add up."""
    with open_text(path) as f:
        total, parts = noise_parts(f)
    need(total is not None, f"{path} has no onoise_total")
    power = {}
    for key, v in device_totals(parts).items():
        path_ = key.lstrip("._").split(".")[1:-1] if "." in key.lstrip("._") else [key]
        instance = ".".join(path_)
        power[instance] = power.get(instance, 0.0) + v * v
    need(abs(sum(power.values()) - total ** 2) <= 1e-3 * total ** 2,
         f"{path}: the devices' noise does not add up to onoise_total")
    return total, power


def block_of(instance):
    names = instance.split(".")
    return names[1] if names[0] == "xdut" and len(names) > 2 else names[0]


def subckt_lines(folder):
    """Instance lines of every subcircuit in a run's cells.spice and in the analog top level, by subcircuit."""
    found = {"": {}}
    for path in (os.path.join(folder, "cells.spice"), ANALOG_TOP, NOISE_DECK):
        name = ""           # a deck's own top level
        for line in read(path).splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name = words[1].lower()
                found[name] = {}
            elif words and words[0].lower() == ".ends":
                name = ""
            elif words and words[0][0] in "Xx":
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
        words = None
    need(words, f"no netlist line for {instance} in the noise bench's netlists")
    plain = [w for w in words[1:] if "=" not in w]
    size = {k.lower(): v for k, _, v in (w.partition("=") for w in words if "=" in w)}
    model = plain[-1].replace("sky130_fd_pr__", "")
    nets = plain[:-1]
    what = f"{model} W {size.get('w', '?')} L {size.get('l', '?')}"
    if model.startswith(("nfet", "pfet")):
        return f"{what}, d {nets[0]}, g {nets[1]}, s {nets[2]}"
    return f"{what}, {' to '.join(nets[:2])}"


NOISE_LOADS = (("20m", "20 mA"), ("1m", "1 mA"))


def noise_runs(run):
    return {(c, load): noise_totals(os.path.join(run, "spec", "noise", c, f"noise_{load}_totals.txt"))
            for c in CORNERS for load, _ in NOISE_LOADS}


def largest_noise(run, count=12):
    """The devices that give the most noise at tt, 20 mA, with their descriptions."""
    total, power = noise_totals(os.path.join(run, "spec", "noise", CORNERS[0], "noise_20m_totals.txt"))
    nets = subckt_lines(os.path.join(run, "spec", "noise", CORNERS[0]))
    return total, [(i, describe(i, nets), v) for i, v in sorted(power.items(), key=lambda kv: -kv[1])[:count]]


def noise_shares(run):
    """The blocks' shares of the integrated output noise at each corner and load, and the devices that give the
    most at tt, 20 mA."""
    got = noise_runs(run)
    blocks = sorted({block_of(i) for _, power in got.values() for i in power})
    columns = [(c, load, label) for load, label in NOISE_LOADS for c in CORNERS]
    lines = ["| block | " + " | ".join(f"{c}, {label}" for c, _, label in columns) + " |",
             "|---|" + "---|" * len(columns)]
    reference = got[CORNERS[0], "20m"][1]
    for b in sorted(blocks, key=lambda b: -sum(v for i, v in reference.items() if block_of(i) == b)):
        cells = []
        for c, load, _ in columns:
            total, power = got[c, load]
            share = sum(v for i, v in power.items() if block_of(i) == b)
            cells.append(f"{1e6 * share ** 0.5:.3g} uV, {100 * share / total ** 2:.2g} %")
        lines.append(f"| {b} | " + " | ".join(cells) + " |")
    lines.append("| all | " + " | ".join(f"{1e6 * got[c, load][0]:.3g} uV" for c, load, _ in columns) + " |")
    total, largest = largest_noise(run)
    lines += ["", f"The devices that give the most at {CORNERS[0]}, 20 mA (names as in the run's netlist; the "
              "error amplifier's are the extractor's):", "",
              "| device | what | rms | share of the power |", "|---|---|---|---|"]
    for i, what, v in largest:
        lines.append(f"| {i} | {what} | {1e6 * v ** 0.5:.3g} uV | {100 * v / total ** 2:.2g} % |")
    return lines


def vcn_devices(run):
    """The extracted amplifier's devices on VCN among the largest contributors: the two the text explains."""
    names = [i.split(".")[-1] for i, what, _ in largest_noise(run)[1]
             if i.startswith("xdut.xea.") and ", d vcn," in what]
    need(len(names) == 2, f"{len(names)} devices of the amplifier on vcn among the largest noise contributors, "
         "where the text explains two")
    return and_list(names)


# signoff's own records

def report(folder):
    text = read(os.path.join(folder, "report.json"))
    try:
        return json.loads(text)
    except json.JSONDecodeError as e:
        raise RunError(f"{folder}/report.json: {e}")


def verdict(run, ea_run):
    words = []
    for folder in (run, ea_run):
        r = report(folder)
        need("verdict" in r, f"no verdict in {folder}/report.json")
        checks = r.get("checks", {})
        spec = checks.get("spec", {}).get("items", [])
        faults = checks.get("faults", {}).get("items", [])
        counts = []
        rows = [i for i in spec if i["name"] != "corners"]        # signoff adds an item for the corners run
        if rows:
            met = sum(i["status"] == "pass" for i in rows)
            counts.append(f"{met} of {len(rows)} row{'s' if len(rows) != 1 else ''} met")
        need(faults, f"no planted fault in {folder}/report.json")
        got = sum(i["status"] == "pass" for i in faults)
        counts.append(f"{got} of {len(faults)} planted fault{'s' if len(faults) != 1 else ''} caught")
        words.append(f"SIGNOFF {r['verdict']} on `{os.path.basename(os.path.normpath(folder))}` ({', '.join(counts)})")
    return "signoff run ended " + " and ".join(words)


def caught(run, ea_run, configuration, fault):
    """What caught a planted fault: the check, the figure, the corner, and how many of the runs were outside."""
    folder = {"ldo": run, "ldo_ea": ea_run}[configuration]
    items = {i["name"]: i for i in report(folder).get("checks", {}).get("faults", {}).get("items", [])}
    need(fault in items, f"no planted fault {fault} in {folder}/report.json")
    item = items[fault]
    need(item["status"] == "pass", f"planted fault {fault} was not caught: {item['text']}")
    if item["text"].startswith("caught by lvs:"):
        return {"check": item["text"].split(": ")[0][len("caught by "):]}
    m = CAUGHT.match(item["text"])
    need(m, f"planted fault {fault}: unexpected text {item['text']!r}")
    runs = int(m[6]) if m[6] else 1
    outside = int(m[7]) if m[7] else runs
    return {"check": m[1], "value": float(m[2]), "unit": m[3], "corner": m[5], "runs": runs, "outside": outside}


def faults(run, ea_run):
    lines = ["| fault | slip | caught by |", "|---|---|---|"]
    for configuration, name, slip, check, what in FAULTS:
        got = caught(run, ea_run, configuration, name)
        need(got["check"] == check, f"planted fault {name} was caught by {got['check']}, where the datasheet "
             f"names {check}")
        if "value" in got:
            unit = "" if got["unit"] == "count" else f" {got['unit']}"
            what += f": `{check.split(':')[1]}` {significant(got['value'], 3)}{unit} at {got['corner']}"
            if got["runs"] > 1:
                what += f", {got['outside']} of {got['runs']} outside"
        else:
            what += f" (`{configuration}` configuration)"
        lines.append(f"| `tests/faults/{name}.patch` | {slip} | {what} |")
    return lines


def pass_width_fault(run, ea_run):
    got = caught(run, ea_run, "ldo", "pass_width_slip")
    worst = f"{significant(got['value'], 3)} {got['unit']}"
    if got["outside"] == 1:
        return f"at the {got['corner']} corner only ({worst})"
    return f"at {got['outside']} of {got['runs']} corners, worst at {got['corner']} ({worst})"


def limits():
    rows = {}
    for path in LIMITS:
        with open(path, "rb") as f:
            for spec in tomllib.load(f).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def row_values(run):
    """signoff's values.csv: each row's figure at each run, keyed by row and plain corner."""
    path = os.path.join(run, "spec", "values.csv")
    found = {}
    with open_text(path) as f:
        for r in csv.DictReader(f):
            corner = r["where"].split()[0].split("_sample")[0].split("_temp")[0]
            found.setdefault((r["row"], corner), []).append(float(r["value"]))
    return found


def meets(spec, x):
    return ("min" not in spec or x >= spec["min"]) and ("max" not in spec or x <= spec["max"])


def stretch(run):
    """A sentence for each stretch row: where it is met and where missed, with the figures."""
    got = row_values(run)
    rows = {name: spec for name, spec in limits().items() if spec.get("stretch")}
    need(set(rows) == set(STRETCH), f"the stretch rows are {', '.join(sorted(rows))}, where the datasheet names "
         f"{', '.join(sorted(STRETCH))}")
    missed_rows = 0
    sentences = [f"{count_word(len(rows), capital=True)} rows of the sign-off are stretch goals, which gate nothing."]
    for name, spec in rows.items():
        noun, condition = STRETCH[name]
        bound = spec["min"] if "min" in spec else spec["max"]
        figure = {}
        for c in CORNERS:
            need((name, c) in got, f"no {name} at {c} in {run}/spec/values.csv")
            values = got[name, c]
            figure[c] = min(values) if "min" in spec else max(values)
        unit = spec["unit"]
        missed = [c for c in CORNERS if not meets(spec, figure[c])]
        met = [c for c in CORNERS if meets(spec, figure[c])]
        missed_rows += bool(missed)

        def at(corners):
            return and_list(f"{c} ({significant(figure[c], 3)} {unit})" for c in corners)
        span = f"{significant(min(figure.values()), 3)} to {significant(max(figure.values()), 3)} {unit}"
        if not missed:
            verdict_ = f"met at every corner, with {span}"
        elif not met:
            verdict_ = f"missed at every corner, with {span}"
        else:
            verdict_ = f"missed at {at(missed)}, and met at {at(met)}"
        sentences.append(f"The {noun} goal ({significant(bound, 3)} {unit}{condition}) is {verdict_}.")
    table = read(os.path.join(run, "spec", "table.md"))
    listed = sum(1 for line in table.splitlines()
                 if line.endswith("(stretch) |") and line.split("|")[-2].strip().startswith("missed"))
    need(listed == missed_rows, f"{run}/spec/table.md lists {listed} missed stretch rows, the figures {missed_rows}")
    return " ".join(sentences)


# the drawn core

def ea_area(ea_run):
    found = report(ea_run).get("figures", {})
    need("ldo_ea.area_um2" in found, f"no ldo_ea.area_um2 in {ea_run}/report.json")
    return found["ldo_ea.area_um2"]


def wiring_between(netlist, nets):
    """The extracted wiring capacitance (F) between two nets."""
    total, count = 0.0, 0
    for line in read(netlist).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and set(words[1:3]) == set(nets):
            total += float(words[3])
            count += 1
    need(count, f"no capacitance between {' and '.join(nets)} in {netlist}")
    return total


# the run as a whole

def mismatch_runs(run):
    benches = []
    for bench in sorted(os.listdir(os.path.join(run, "spec"))):
        folder = os.path.join(run, "spec", bench)
        samples = [n for n in os.listdir(folder) if "_sample_" in n] if os.path.isdir(folder) else []
        if samples:
            corners = sorted({n.split("_sample_")[0] for n in samples})
            plural = "s" if len(samples) != 1 else ""
            benches.append(f"the {bench} bench ({len(samples)} sample{plural} at {and_list(corners)})")
    need(benches, f"no mismatch samples in {run}/spec")
    return and_list(benches) + (" alone" if len(benches) == 1 else "")


def transient_op(run):
    """The runs whose operating point came only from ngspice's transient fallback."""
    found = []
    spec = os.path.join(run, "spec")
    for bench in sorted(os.listdir(spec)):
        for corner in sorted(os.listdir(os.path.join(spec, bench))) if os.path.isdir(os.path.join(spec, bench)) else []:
            text = log_text(os.path.join(spec, bench, corner, "run.log")) or ""
            if any(TRANSIENT_OP.match(line) for line in text.splitlines()):
                found.append((bench, corner))
    if not found:
        return "Every bench's operating point converged without ngspice's transient fallback."
    if len(found) == 1:
        bench, corner = found[0]
        which = f"The {bench} bench's operating point at {corner} converged"
    else:
        which = f"The operating points of {and_list(f'the {b} bench at {c}' for b, c in found)} converged"
    return (f"{which} only through ngspice's transient fallback. The run starts from reset, so every flop starts "
            "known, but an analog node may start unsettled.")


def detector_undershoot(run):
    """How much the detectors change the worst undershoot, and where they deepen it."""
    change = {c: value(run, "load", c, "undershoot_mv") - value(run, "load", c, "undershoot_noqfg_mv")
              for c in CORNERS}
    sizes = [abs(v) for v in change.values()]
    deeper = [c for c in CORNERS if change[c] > 0]
    where = ("at every corner" if len(deeper) == len(CORNERS) else
             f"at {and_list(deeper)}" if deeper else "at no corner")
    if not deeper:
        return f"lower the worst undershoot by {significant(min(sizes), 2)} to {significant(max(sizes), 2)} mV"
    return (f"change the worst undershoot by {significant(min(sizes), 2)} to {significant(max(sizes), 2)} mV, and it "
            f"is deeper with them than without them {where}")


# Figure of merit of capacitor-less regulators (Hazucha et al., JSSC 2005): C_L dV I_Q / dI^2.
C_LOAD = 100e-12
LOAD_STEP = 20e-3 - 100e-6


def response_time_ps(dip_mv, iq_ua, c_load=C_LOAD, step=LOAD_STEP):
    """The figure of merit, ps, of a dip in mV at a quiescent current in uA."""
    return 1e12 * c_load * dip_mv * 1e-3 * iq_ua * 1e-6 / step ** 2


def load_transients(run):
    """Worst dip with and without the detectors, their benefit and the figure of merit, tt, both edges."""
    iq = value(run, "iq", "tt", "iq_ua")
    lines = ["| edges | corner | dip with detectors (mV) | dip without (mV) | benefit (%) | figure of merit (ps) |",
             "|---|---|---|---|---|---|"]
    for edges, bench, suffix in (("1 us", "load", ""), ("100 ns", "fastload", "_fast")):
        for corner in CORNERS:
            dip = value(run, bench, corner, f"undershoot{suffix}_mv")
            without = value(run, bench, corner, f"undershoot{suffix}_noqfg_mv")
            benefit = value(run, bench, corner, f"qfg_benefit{suffix}_pct")
            merit = significant(response_time_ps(dip, iq), 3) if corner == "tt" else "-"
            lines.append(f"| {edges} | {corner} | {significant(dip, 4)} | {significant(without, 4)} | "
                         f"{significant(benefit, 2)} | {merit} |")
    return lines


def check_claims(run):
    """Statements of the text that the run must bear out."""
    drawn = set()
    for bench in os.listdir(os.path.join(run, "spec")):
        drawn |= extracted(run, bench)
    need(drawn == {"ldo_ea"}, f"the run extracts {', '.join(sorted(drawn)) or 'nothing'}, where the text says "
         "only ldo_ea is drawn")
    latest = max(value(run, "wake", c, "t_wake_us") for c in CORNERS)
    ready = min(value(run, "wake", c, "t_rdy_us") for c in CORNERS)
    need(latest < ready, f"VOUT is within 2 % only {latest} us after EN, after RDY at {ready} us")


def fields(run, ea_run, label):
    """Every name that the template can use, each a function of the run."""
    def fig(bench, corner, name):
        return lambda: value(run, bench, corner, name)
    return {
        "run": lambda: f"Every figure of the run in this datasheet, in its tables and its text, is written by "
                       f"`scripts/datasheet.py` from `docs/datasheet.md.in` and the {label}; "
                       f"{verdict(run, ea_run)}.",
        "shutdown_ua": fig("shutdown", "tt", "i_shdn_ua"),
        "iq_ua": fig("iq", "tt", "iq_ua"),
        "wake_us": fig("wake", "tt", "t_wake_us"),
        "rdy_us": fig("wake", "tt", "t_rdy_us"),
        "noise_1k_nv": fig("noise", "tt", "noise_1k_20ma_nv"),
        "noise_100k_nv": fig("noise", "tt", "noise_100k_20ma_nv"),
        "vcn_devices": lambda: vcn_devices(run),
        "detector_undershoot": lambda: detector_undershoot(run),
        "load_transients": lambda: "\n".join(load_transients(run)),
        "fast_dip_worst_mv": lambda: max(value(run, "fastload", c, "undershoot_fast_mv") for c in CORNERS),
        "fast_peak_worst_mv": lambda: max(value(run, "fastload", c, "overshoot_fast_mv") for c in CORNERS),
        "model_undershoot_errors": lambda: model_undershoot_errors(run),
        "model_pm_light": lambda: max(abs(x) for x in margin_offsets(run, "100ua")),
        "model_pm_full_high": lambda: offset_range(margin_offsets(run, "20ma"), "high", "low"),
        "model_pm_full_above": lambda: offset_range(margin_offsets(run, "20ma"), "above", "below"),
        "model_worst_corner": lambda: worst_model_agreement(run)[0],
        "model_worst_pct": lambda: worst_model_agreement(run)[1],
        "pass_width_fault": lambda: pass_width_fault(run, ea_run),
        "mismatch_runs": lambda: mismatch_runs(run),
        "transient_op": lambda: transient_op(run),
        "stretch": lambda: stretch(run),
        "ea_area_um2": lambda: ea_area(ea_run),
        "compensation_wiring_ff": lambda: 1e15 * wiring_between(os.path.join(ea_run, "netlists", "ldo_ea.spice"),
                                                                COMPENSATION),
        "characteristics": lambda: "\n".join(characteristics(run)),
        "model": lambda: "\n".join(model_parameters(run)),
        "fits": lambda: "\n".join(model_fits(run)),
        "noise": lambda: "\n".join(noise_shares(run)),
        "faults": lambda: "\n".join(faults(run, ea_run)),
    }


def render(x, spec):
    """A field's value as text: a digit spec gives that many significant figures, another is a format spec."""
    if isinstance(x, str):
        need(not spec, f"a format {spec!r} for a text field")
        return x
    if not spec:
        return significant(x, 3)
    return significant(x, int(spec)) if spec.isdigit() else format(x, spec)


def generate(template, run, ea_run, label):
    need(os.path.isdir(os.path.join(run, "spec")), f"no spec folder in {run}")
    check_claims(run)
    known = fields(run, ea_run, label)
    unknown = sorted({m[1] for m in FIELD.finditer(template)} - set(known))
    need(not unknown, f"the template uses unknown fields: {', '.join(unknown)}")
    cache = {}

    def fill(m):
        if m[1] not in cache:
            cache[m[1]] = known[m[1]]()
        return render(cache[m[1]], m[2])
    return FIELD.sub(fill, template)


def main():
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("run", help="a signoff run folder of signoff/ldo.toml (build/signoff/ldo)")
    p.add_argument("--ea-run", help="the same run's folder of signoff/ldo_ea.toml (default: RUN_ea)")
    p.add_argument("--label", required=True, help="how the datasheet names the run")
    p.add_argument("--template", default=TEMPLATE)
    p.add_argument("-o", "--output", default=DATASHEET)
    a = p.parse_args()
    run = os.path.normpath(a.run)
    ea_run = a.ea_run or run + "_ea"
    print(f"datasheet: reading {run} and {ea_run}")
    try:
        text = generate(read(a.template), run, ea_run, a.label)
    except RunError as e:
        sys.exit(f"datasheet: {e}")
    with open(a.output, "w") as f:
        f.write(text)
    print(f"datasheet: wrote {a.output}")


if __name__ == "__main__":
    main()
