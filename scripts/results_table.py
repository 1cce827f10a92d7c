#!/usr/bin/env python3
"""The README's results table from a signoff run folder."""
import argparse
import csv
import json
import os
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")

# benches whose figures come from no transistor netlist of their own
KINDS = {"model": "model, fitted from blocks with ldo_ea extracted",
         "rtl": "Icarus, RTL and gate netlist",
         "flow": "routed netlist of the stock flow"}


def limits():
    rows = {}
    for path, kind in (("signoff/ldo.limits.toml", "specification"), ("signoff/ldo.toml", "project")):
        with open(path, "rb") as f:
            for spec in tomllib.load(f).get("spec", []):
                rows[spec["name"]] = dict(spec, kind=kind)
    return rows


def extracted(run, bench):
    """The blocks that a bench's runs simulated from an extracted layout: signoff's values.csv calls every run
    with a schematic block in it "schematic", so the cells.spice of each run folder is read instead."""
    names = set()
    folder = os.path.join(run, "spec", bench)
    for corner in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        path = os.path.join(folder, corner, "cells.spice")
        if os.path.isfile(path):
            with open(path) as f:
                names.update(line.split()[1].rstrip(",") for line in f if line.endswith(", extracted by Magic\n"))
    return names


def meets(spec, x):
    return ("min" not in spec or x >= spec["min"]) and ("max" not in spec or x <= spec["max"])


def pending(path):
    reasons = {}
    with open(path) as f:
        for line in f:
            line = line.strip()
            if line and not line.startswith("#"):
                key, _, reason = line.partition(" ")
                reasons[key] = reason.strip()
    return reasons


def main():
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("run")
    p.add_argument("--pending", default="signoff/pending")
    a = p.parse_args()
    values_path = os.path.join(a.run, "spec", "values.csv")
    report_path = os.path.join(a.run, "report.json")
    for path in (values_path, report_path, a.pending):
        if not os.path.exists(path):
            sys.exit(f"results_table: no {path}")
    with open(report_path) as f:
        items = {i["name"]: i for i in json.load(f)["checks"]["spec"]["items"]}
    figures = {}
    with open(values_path) as f:
        for r in csv.DictReader(f):
            corner = r["where"].split()[0].split("_sample")[0].split("_temp")[0]
            key = (r["row"], corner)
            value = float(r["value"])
            figures.setdefault(key, []).append((value, r["unit"], r["netlist"]))
    rows = limits()
    reasons = pending(a.pending)
    print("| row | of | limit | tt | slow | fast | from | status |")
    print("|---|---|---|---|---|---|---|---|")
    for name, spec in rows.items():
        limit = " ".join(x for x in (f"min {spec['min']}" if "min" in spec else "",
                                     f"max {spec['max']}" if "max" in spec else "") if x) + f" {spec.get('unit', '')}"
        cells, source, worsts = [], set(), []
        for c in CORNERS:
            got = figures.get((name, c))
            if not got:
                cells.append("-")
                continue
            vals = [v for v, _, _ in got]
            worst = max(vals) if "max" in spec else min(vals)
            worsts.append(worst)
            source.update(n for _, _, n in got)
            cells.append(f"{worst:.4g}" + (f" ({len(vals)} samples)" if len(vals) > 1 else ""))
        bench = spec["figure"].split(".")[0]
        drawn = extracted(a.run, bench) if source else set()
        if drawn:
            source = {f"{n}, {' '.join(sorted(drawn))} extracted" for n in source}
        if source and bench in KINDS:
            source = {KINDS[bench]}
        item = items.get(name, {})
        status = item.get("status", "not run")
        if spec.get("stretch"):
            # signoff reports a stretch row as a note, not an item, so its status is read from the figures
            status = "stretch, " + ("met" if worsts and all(meets(spec, x) for x in worsts) else "unmet")
        elif status == "pass":
            status = "met"
        else:
            key = f"ldo:spec:{name}"
            status = "missed, in `signoff/pending`" if key in reasons else f"{status}: {item.get('text', '')[:60]}"
        print(f"| {name} | {spec['kind']} | {limit.strip()} | " + " | ".join(cells) + f" | {', '.join(sorted(source)) or '-'} | {status} |")


if __name__ == "__main__":
    main()
