"""The README's results table: status of the stretch rows, read from their figures."""
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "results_table.py"


def test_stretch_status_from_figures(tmp_path):
    # a stretch row met at every corner, and one missed at one corner
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "undershoot_stretch,tt,122.2,mV,schematic\nundershoot_stretch,slow,102.7,mV,schematic\n"
        "undershoot_stretch,fast,144.9,mV,schematic\n"
        "psrr_stretch,tt,25.5,dB,schematic\npsrr_stretch,slow,24.9,dB,schematic\npsrr_stretch,fast,26,dB,schematic\n")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    pending = tmp_path / "pending"
    pending.write_text("# nothing open\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--pending", str(pending)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    rows = {line.split("|")[1].strip(): line for line in result.stdout.splitlines() if line.startswith("| ")}
    assert rows["undershoot_stretch"].endswith("| stretch, met |")
    assert rows["psrr_stretch"].endswith("| stretch, unmet |")
