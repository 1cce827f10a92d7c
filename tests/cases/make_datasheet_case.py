#!/usr/bin/env python3
"""A small record of a signoff run, holding only what scripts/datasheet.py reads."""
import argparse
import gzip
import json
import os
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "scripts"))
import datasheet  # noqa: E402

KEEP = (datasheet.FIGURE, datasheet.POINT, datasheet.WARNING, datasheet.TRANSIENT_OP)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def write_gzipped(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "wb") as raw:
        with gzip.GzipFile(fileobj=raw, mode="wb", mtime=0, filename="") as f:
            f.write(text.encode())


def lines_of(path, keep):
    with open(path) as f:
        return "".join(line for line in f if keep(line))


def named_devices(run):
    """The instance names of the devices that the datasheet's noise table describes."""
    return {instance.split(".")[-1] for instance, _, _ in datasheet.largest_noise(run)[1]}


def record_bench_run(source, target, devices=()):
    os.makedirs(target, exist_ok=True)
    for log in datasheet.LOGS:
        path = os.path.join(source, log)
        if os.path.isfile(path):
            text = lines_of(path, lambda line: any(p.match(line) for p in KEEP))
            if text:
                write_gzipped(os.path.join(target, log + ".gz"), text)
    path = os.path.join(source, "cells.spice")
    if os.path.isfile(path):
        # the markers of extracted blocks, and for the noise bench the devices it names
        write(os.path.join(target, "cells.spice"), lines_of(
            path, lambda line: line.endswith(", extracted by Magic\n")
            or line.lower().startswith((".subckt", ".ends")) and devices
            or line.split()[:1] and line.split()[0].lower() in devices))
    for name in sorted(os.listdir(source)):
        if name.endswith("_totals.txt"):
            with open(os.path.join(source, name)) as f:
                total, parts = datasheet.noise_parts(f)
            kept = datasheet.device_totals(parts)
            text = f"onoise_total = {total!r}\n" + "".join(f"onoise_total{k} = {v!r}\n" for k, v in kept.items())
            write_gzipped(os.path.join(target, name + ".gz"), text)


def trimmed_report(path, figures=()):
    with open(path) as f:
        report = json.load(f)
    checks = report.get("checks", {})
    kept = {"verdict": report["verdict"],
            "figures": {k: v for k, v in report.get("figures", {}).items() if k in figures},
            "checks": {name: {"items": checks[name]["items"]} for name in ("spec", "faults") if name in checks}}
    return json.dumps(kept, indent=1) + "\n"


def main():
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("run", help="a signoff run folder of signoff/ldo.toml (build/signoff/ldo)")
    p.add_argument("--label", required=True, help="how the datasheet names the run")
    p.add_argument("--out", default=os.path.join(HERE, "datasheet"))
    a = p.parse_args()
    run = os.path.normpath(a.run)
    ea_run = run + "_ea"
    shutil.rmtree(a.out, ignore_errors=True)
    ldo, ldo_ea = os.path.join(a.out, "ldo"), os.path.join(a.out, "ldo_ea")

    # bench runs
    spec = os.path.join(run, "spec")
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for corner in sorted(os.listdir(os.path.join(spec, bench))):
            described = (bench, corner) == ("noise", datasheet.CORNERS[0])
            record_bench_run(os.path.join(spec, bench, corner), os.path.join(ldo, "spec", bench, corner),
                             named_devices(run) if described else ())
    print(f"make_datasheet_case: recorded the bench runs of {spec}")

    # signoff's tables, stretch rows only
    stretch = {name for name, row in datasheet.limits().items() if row.get("stretch")}
    write(os.path.join(ldo, "spec", "values.csv"), lines_of(
        os.path.join(spec, "values.csv"), lambda line: line.startswith("row,") or line.split(",")[0] in stretch))
    write(os.path.join(ldo, "spec", "table.md"), lines_of(
        os.path.join(spec, "table.md"), lambda line: line.startswith(("| Row", "|---")) or "(stretch)" in line))

    # reports and the drawn core
    write(os.path.join(ldo, "report.json"), trimmed_report(os.path.join(run, "report.json")))
    write(os.path.join(ldo_ea, "report.json"), trimmed_report(os.path.join(ea_run, "report.json"),
                                                              figures=("ldo_ea.area_um2",)))
    nets = set(datasheet.COMPENSATION)
    write(os.path.join(ldo_ea, "netlists", "ldo_ea.spice"), lines_of(
        os.path.join(ea_run, "netlists", "ldo_ea.spice"),
        lambda line: line.startswith(("*", ".subckt", ".ends")) or set(line.split()[1:3]) == nets))
    write(os.path.join(a.out, "label.txt"), a.label + "\n")

    print(f"make_datasheet_case: wrote {a.out}")


if __name__ == "__main__":
    main()
