#!/usr/bin/env python3
"""Every bench of the LDO's configuration at one corner, side by side."""
import argparse
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGS = Path("build/characterise")

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, flush=True)


def configuration(path):
    """The tables of a configuration and of every file it includes, the top one first."""
    with open(path, "rb") as f:
        top = tomllib.load(f)
    included = top.get("include", [])
    tables = [top]
    for name in [included] if isinstance(included, str) else included:
        tables += configuration(name)
    return tables


def bench_names(config):
    return [bench["name"] for table in configuration(config) for bench in table.get("bench", [])]


def row_names(config):
    """The name of each row, keyed by its bench and the label that signoff's table shows (its about, else its
    name): two rows of different benches may share an about line."""
    return {(spec["figure"].split(".")[0], spec.get("about", spec["name"])): spec["name"]
            for table in configuration(config) for spec in table.get("spec", [])}


def read_table(path, bench, names):
    """The rows of a spec/table.md that signoff wrote, each as a dict of its columns."""
    lines = path.read_text().splitlines()
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != len(head):
            raise ValueError(f"{path}: a line of {len(cells)} cells under {len(head)} headings")
        row = dict(zip(head, cells))
        row["Name"] = names.get((bench, row["Row"]), row["Row"])
        rows.append(row)
    return rows


def simulate(config, bench, corner, out, log, extra=()):
    """One `signoff sim` run: its exit status, time in seconds and printed lines."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out), *extra]
    started = time.monotonic()
    with open(log, "w") as f:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        f.write(" ".join(command) + "\n" + done.stdout)
    return done.returncode, time.monotonic() - started, done.stdout.splitlines()


def outcome(bench, status, printed, folder, names):
    """The rows signoff wrote for one run, its printed figures, and why it could not run (None if it ran)."""
    figures = [line for line in printed if line.startswith(bench + " ")]
    table = ROOT / folder / "spec" / "table.md"
    if not table.is_file():
        return [], figures, f"exit {status}, no {table.relative_to(ROOT)}"
    rows = read_table(table, bench, names)
    unread = [row for row in rows if not row["Status"].startswith(("met", "missed"))]
    if unread:
        return rows, figures, f"exit {status}, row {unread[0]['Name']} {unread[0]['Status']}"
    missed = [row for row in rows if row["Status"].startswith("missed") and "stretch" not in row["Status"]]
    if status != 0 and not (status == 1 and missed):
        return rows, figures, f"exit {status} with no row missed (see its log)"
    return rows, figures, None


def markdown(head, lines):
    text = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    text += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="Runs every bench of a configuration at one corner with "
                                     "`signoff sim`, JOBS at a time, and prints one table of the rows that "
                                     "signoff wrote. Exits non-zero only when a bench could not run.")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="benches at once (default: every core); each ngspice run is one thread")
    parser.add_argument("--config", default="signoff/ldo.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("bench", nargs="*", help="only these benches (default: every bench)")
    args = parser.parse_args()
    os.chdir(ROOT)

    # Collect the benches and the rows' names
    benches = bench_names(args.config)
    unknown = set(args.bench) - set(benches)
    if unknown:
        parser.error(f"no bench {', '.join(sorted(unknown))} in {args.config}")
    benches = [bench for bench in benches if not args.bench or bench in args.bench]
    names = row_names(args.config)
    stem = Path(args.config).stem
    (ROOT / LOGS).mkdir(parents=True, exist_ok=True)
    say(f"characterise: {len(benches)} benches of {args.config} at {args.corner}, {args.jobs} at a time; "
        f"logs in {LOGS}/")

    # Run them side by side
    started = time.monotonic()
    running = []

    def one(bench):
        folder = Path("build/signoff") / f"{stem}.sim.{bench}"
        with print_lock:
            running.append(bench)
            print(f"characterise: start {bench} ({len(running)} running)", flush=True)
        status, seconds, printed = simulate(args.config, bench, args.corner, folder, LOGS / f"{bench}.log")
        rows, figures, failure = outcome(bench, status, printed, folder, names)
        with print_lock:
            running.remove(bench)
            verdict = "could not run: " + failure if failure else "ran"
            print(f"characterise: end {bench} after {seconds:.0f} s, exit {status}, {verdict}", flush=True)
        return rows, figures, failure

    with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        results = dict(zip(benches, pool.map(one, benches)))

    # Tabulate the rows as signoff wrote them
    lines = [(bench, row["Name"], row["Worst"] or "-", row["Unit"], row["Limit"], row["Where"] or "-",
              row["Status"]) for bench in benches for row in results[bench][0]]
    figures = [line for bench in benches for line in results[bench][1]]
    failed = [f"{bench}: {results[bench][2]}" for bench in benches if results[bench][2]]
    missed = [line for line in lines if line[-1].startswith("missed")]
    summary = "\n\n".join([
        f"Rows at {args.corner}, from each run folder's spec/table.md",
        markdown(("bench", "row", "figure", "unit", "limit", "where", "status"), lines),
        "Figures as the benches printed them\n\n" + "\n".join(figures),
        "Could not run\n\n" + ("\n".join(failed) if failed else "none")])
    (ROOT / LOGS / "summary.md").write_text(summary + "\n")
    say("\n" + summary + "\n")
    say(f"characterise: {len(benches)} benches in {time.monotonic() - started:.0f} s, {len(lines)} rows, "
        f"{len(missed)} missed, {len(failed)} benches could not run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
