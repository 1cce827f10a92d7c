#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges."""
import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from characterise import ROOT, bench_names, configuration, markdown, outcome, row_names, say, simulate  # noqa: E402

CONFIG = "crossings/crossings.toml"
BENCHES = {
    "dc": "regulation over VIN and load (pass device, divider, error amplifier)",
    "loop": "loop margins at 0.1 and 20 mA (error amplifier, Ahuja Cc, detectors)",
    "wake": "a wake through the sequencer on kit cells, detectors held",
    "bias": "start-up of the constant-gm bias",
    "holdloop": "loop gain of the detectors' hold buffers",
}
LOGS = Path("build/crossings")


def describe(corner):
    text = f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
    if "res" in corner:
        text += f", resistors {corner['res']}, capacitors {corner['cap']}"
    return text


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="Runs the blocks' shortest benches once at every corner of "
                                     f"{CONFIG} with `signoff sim`, and writes docs/crossings.md from a whole run "
                                     "(build/crossings/crossings.md from a part). Exits non-zero when a bench is "
                                     "missing or a run could not run; a missed row is recorded, not a failure.")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="runs at once (default: every core); each ngspice run is one thread")
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="only this bench (repeat)")
    parser.add_argument("--crossing", action="append", help="only this crossing (repeat)")
    args = parser.parse_args()
    os.chdir(ROOT)

    # Find the crossings and the benches present
    crossings = configuration(CONFIG)[0]["corner"]
    if args.crossing:
        unknown = set(args.crossing) - {c["name"] for c in crossings}
        if unknown:
            parser.error(f"no crossing {', '.join(sorted(unknown))} in {CONFIG}")
        crossings = [c for c in crossings if c["name"] in args.crossing]
    wanted = args.bench or list(BENCHES)
    present = bench_names(CONFIG)
    missing = [bench for bench in wanted if bench not in present]
    benches = [bench for bench in wanted if bench in present]
    names = row_names(CONFIG)
    whole = not (args.bench or args.crossing)
    commit = git("rev-parse", "--short=12", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    (ROOT / LOGS).mkdir(parents=True, exist_ok=True)
    for bench in missing:
        say(f"crossings: {bench}: not run: bench missing")
    runs = [(bench, corner["name"]) for bench in benches for corner in crossings]
    say(f"crossings: {len(runs)} runs ({len(benches)} benches at {len(crossings)} crossings), "
        f"{args.jobs} at a time; logs in {LOGS}/")

    # Run every bench at every crossing
    started = time.monotonic()

    def one(run):
        bench, corner = run
        folder = Path("build/signoff/crossings") / f"{bench}.{corner}"
        say(f"crossings: start {bench} at {corner}")
        status, seconds, printed = simulate(CONFIG, bench, corner, folder, LOGS / f"{bench}.{corner}.log")
        rows, figures, failure = outcome(bench, status, printed, folder, names)
        verdict = "could not run: " + failure if failure else "ran"
        say(f"crossings: end {bench} at {corner} after {seconds:.0f} s, exit {status}, {verdict}")
        return rows, figures, failure

    with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        results = dict(zip(runs, pool.map(one, runs)))
    elapsed = time.monotonic() - started

    # Tabulate each row across the crossings
    columns = [corner["name"] for corner in crossings]
    table = []
    for bench in benches:
        order = []
        cells = {}
        for corner in columns:
            for row in results[bench, corner][0]:
                if row["Name"] not in cells:
                    order.append(row["Name"])
                    cells[row["Name"]] = {"limit": row["Limit"]}
                short = row["Status"].replace(" on the schematic", "")
                cells[row["Name"]][corner] = f"{row['Worst']} {short}".strip()
        for name in order:
            table.append([bench, name, cells[name]["limit"]] + [cells[name].get(c, "not run") for c in columns])

    failures = [f"{bench}: not run: bench missing" for bench in missing]
    failures += [f"{bench} at {corner}: could not run: {results[bench, corner][2]}"
                 for bench, corner in runs if results[bench, corner][2]]
    missed = sum(cell.split(" ", 1)[-1].startswith("missed") for line in table for cell in line[3:])
    figures = [line for run in runs for line in results[run][1]]

    # Write the record
    made_at = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    scope = "every bench at every crossing" if whole else "part of the set (--bench or --crossing)"
    drawn = [cell["name"] for table in configuration(CONFIG) for cell in table.get("cell", []) if cell.get("layout")]
    netlists = (f"{', '.join(drawn)} extracted from its layout, the other blocks schematic" if drawn
                else "on the schematic")
    text = [
        "# Crossings",
        "",
        "This file is generated by `scripts/crossings.py` (`make crossings`); edit the script, not the file.",
        "",
        "Each block's shortest bench is run once, outside CI, at the crossings that the specification's ranges "
        f"allow. The corners are defined in `{CONFIG}`, which adds them to the configuration of `signoff/ldo.toml`. "
        f"These results come from {scope} at {made_at}, {netlists} ({len(runs)} runs, "
        f"{elapsed / 60:.1f} min with {args.jobs} at a time).",
        "",
        "## Crossings",
        "",
        markdown(("crossing", "process, VIN, temperature, passives"),
                 [(corner["name"], describe(corner)) for corner in crossings]),
        "",
        "## Benches",
        "",
        markdown(("bench", "what it covers"), [(bench, BENCHES[bench]) for bench in wanted]),
        "",
        "## Rows",
        "",
        "Each cell holds the row's worst figure at that crossing and its status, as signoff wrote them in the run "
        "folder's `spec/table.md`.",
        "",
        markdown(["bench", "row", "limit"] + columns, table),
        "",
        "## Failures",
        "",
        "\n".join(f"- {line}" for line in failures) if failures else "None.",
        "",
        "## Figures",
        "",
        "Every figure that each run printed, as signoff reported it.",
        "",
        "```",
        *figures,
        "```",
    ]
    out = Path("docs/crossings.md") if whole else LOGS / "crossings.md"
    (ROOT / out).write_text("\n".join(text) + "\n")
    say(f"crossings: {len(runs)} runs in {elapsed:.0f} s, {missed} missed cells, {len(failures)} failures; "
        f"wrote {out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
