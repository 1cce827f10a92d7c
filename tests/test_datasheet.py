"""Tests of scripts/datasheet.py: the committed datasheet against the recorded run, and its formulas on known cases."""
import gzip
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet.py"
RECORD = ROOT / "tests" / "cases" / "datasheet"
DATASHEET = ROOT / "docs" / "datasheet.md"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402


def generate(run, output):
    label = (RECORD / "label.txt").read_text().strip()
    return subprocess.run([sys.executable, str(SCRIPT), str(run / "ldo"), "--label", label, "-o", str(output)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def differences(expected, got):
    """Every figure that differs between two datasheets, line by line, and any line whose words differ."""
    found = []
    old, new = expected.splitlines(), got.splitlines()
    if len(old) != len(new):
        found.append(f"{len(old)} lines expected, {len(new)} generated")
    for number, (a, b) in enumerate(zip(old, new), 1):
        figures_a, figures_b = NUMBER.findall(a), NUMBER.findall(b)
        if figures_a != figures_b:
            changed = [f"{x} -> {y}" for x, y in zip(figures_a, figures_b) if x != y]
            if len(figures_a) != len(figures_b):
                changed.append(f"{len(figures_a)} figures -> {len(figures_b)}")
            found.append(f"line {number}: {', '.join(changed)}")
        elif NUMBER.sub("#", a) != NUMBER.sub("#", b):
            found.append(f"line {number}: text differs")
    return found


@pytest.fixture
def record_copy(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RECORD, copy)
    return copy


# the committed datasheet

def test_datasheet_matches_the_recorded_run(tmp_path):
    out = tmp_path / "datasheet.md"
    result = generate(RECORD, out)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = differences(DATASHEET.read_text(), out.read_text())
    assert not found, "\n".join(found)


def test_every_field_of_the_template_is_filled(tmp_path):
    out = tmp_path / "datasheet.md"
    assert generate(RECORD, out).returncode == 0
    assert "{{" not in out.read_text()
    assert datasheet.FIELD.search((ROOT / "docs" / "datasheet.md.in").read_text())


def read_log(path):
    with gzip.open(str(path) + ".gz", "rt") as f:
        return f.read()


def write_log(path, text):
    with gzip.open(str(path) + ".gz", "wt") as f:
        f.write(text)


def test_rows_run_once_leave_min_and_max_empty(tmp_path):
    out = tmp_path / "datasheet.md"
    assert generate(RECORD, out).returncode == 0
    rows = {line.split(" | ")[0]: line.split(" | ") for line in out.read_text().splitlines() if line.startswith("| ")}
    for once in ("| Quiescent current", "| Shutdown current", "| Route violations"):
        assert rows[once][2] == "" and rows[once][3] != "" and rows[once][4] == "", rows[once]
    assert all(cell != "" for cell in rows["| Undershoot"][2:5])         # a row over three corners keeps its spread


def test_comparison_catches_one_changed_figure(record_copy, tmp_path):
    log = record_copy / "ldo" / "spec" / "iq" / "tt" / "run.log"
    text = read_log(log)
    iq = float(re.search(r"^iq_ua = (\S+)$", text, re.M)[1])
    write_log(log, re.sub(r"^iq_ua = \S+$", f"iq_ua = {iq + 1}", text, flags=re.M))
    out = tmp_path / "changed.md"
    assert generate(record_copy, out).returncode == 0
    found = differences(DATASHEET.read_text(), out.read_text())
    print("\n".join(found))
    assert any(f"{iq:.0f} -> {iq + 1:.0f}" in line for line in found)       # the introduction's idle current
    assert any(f"{iq:.1f} -> {iq + 1:.1f}" in line for line in found)       # the characteristics row
    assert len(found) >= 2                                                  # and the figures of merit


def test_comparison_catches_a_changed_word():
    text = DATASHEET.read_text()
    assert "is missed at every corner" in text
    found = differences(text, text.replace("is missed at every corner", "is missed at most corners", 1))
    assert len(found) == 1 and "text differs" in found[0]


# a missing file or figure stops the generator

@pytest.mark.parametrize("remove", ["ldo/spec/wake/tt/run.log.gz", "ldo_ea/report.json", "ldo/spec/values.csv",
                                    "ldo/spec/noise/fast/noise_1m_totals.txt.gz", "ldo/spec/model/slow/command.log.gz",
                                    "ldo_ea/netlists/ldo_ea.spice"])
def test_missing_file_fails(record_copy, tmp_path, remove):
    (record_copy / remove).unlink()   # a log is recorded gzipped, as NAME.log.gz
    out = tmp_path / "datasheet.md"
    result = generate(record_copy, out)
    print(result.stderr)
    assert result.returncode != 0
    assert result.stderr.startswith("datasheet: ")
    assert not out.exists()


@pytest.mark.parametrize("path, figure", [("ldo/spec/passleak/tt/run.log", "i_pass_top_ua"),
                                          ("ldo/spec/wake/fast/post.log", "t_wake_us"),
                                          ("ldo/spec/loop/tt_sample_3/post.log", "pm_min_deg"),
                                          ("ldo/spec/model/tt/command.log", "undershoot_transistor_mv")])
def test_missing_figure_fails(record_copy, tmp_path, path, figure):
    log = record_copy / path
    kept = [line for line in read_log(log).splitlines(True) if not line.startswith(figure + " = ")]
    assert len(kept) < len(read_log(log).splitlines())
    write_log(log, "".join(kept))
    result = generate(record_copy, tmp_path / "datasheet.md")
    assert result.returncode != 0
    assert figure in result.stderr


def test_missing_area_fails(record_copy, tmp_path):
    path = record_copy / "ldo_ea" / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["ldo_ea.area_um2"]
    path.write_text(json.dumps(report))
    result = generate(record_copy, tmp_path / "datasheet.md")
    assert result.returncode != 0 and "area_um2" in result.stderr


def test_uncaught_fault_fails(record_copy, tmp_path):
    path = record_copy / "ldo" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["faults"]["items"][0]["status"] = "fail"
    path.write_text(json.dumps(report))
    result = generate(record_copy, tmp_path / "datasheet.md")
    assert result.returncode != 0 and "not caught" in result.stderr


# formulas on cases with known answers

@pytest.mark.parametrize("x, digits, text", [(0.389914, 1, "0.4"), (2.14253, 1, "2"), (37.1466, 2, "37"),
                                             (4.02606, 3, "4.03"), (983.951, 2, "980"), (242.547, 2, "240"),
                                             (9.96, 2, "10"), (0.0995, 2, "0.1"), (25.0, 3, "25"), (0, 3, "0"),
                                             (-17.4911, 3, "-17.5"), (401.832, 3, "402"), (3878.83, 3, "3880")])
def test_significant(x, digits, text):
    assert datasheet.significant(x, digits) == text


def test_render():
    assert datasheet.render(27734.5632, ".0f") == "27735"
    assert datasheet.render(2.4937, ".1f") == "2.5"
    assert datasheet.render(101.5, "") == "102"
    assert datasheet.render("x71 and x233", "") == "x71 and x233"


def test_and_list():
    assert datasheet.and_list(["tt"]) == "tt"
    assert datasheet.and_list(["tt", "slow", "fast"]) == "tt, slow and fast"


def write_corner(run, bench, corner, log, text):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def test_spread_and_load_regulation(tmp_path):
    run = tmp_path / "run"
    for corner, vout, sag in (("tt", 1.35, 0.25e-3), ("slow", 1.351, 1.5e-3), ("fast", 1.349, 0.5e-3)):
        write_corner(run, "dc", corner, "run.log", f"point vin=1.8 iload=100u vout={vout}\n"
                                                   f"point vin=1.8 iload=20m vout={vout - sag}\n")
    for n, x in enumerate((2.0, 4.0, 9.0), 1):
        write_corner(run, "dc", f"tt_sample_{n}", "run.log", f"vout_err_mv = {x}\n")
    assert datasheet.value(run, "dc", "slow", "@loadreg") == pytest.approx(1.5)
    assert datasheet.value(run, "dc", "fast", "@vout") == 1.349
    least, typical, greatest, count = datasheet.spread(run, "dc", "@loadreg", "all")
    assert (least, typical, greatest, count) == pytest.approx((0.25, 0.25, 1.5, 3))
    assert datasheet.spread(run, "dc", "vout_err_mv", "samples") == pytest.approx((2.0, 5.0, 9.0, 3))
    with pytest.raises(datasheet.RunError, match="vout_err_mv"):
        datasheet.value(run, "dc", "tt", "vout_err_mv")


def test_upper_case_exponent_is_read(tmp_path):
    write_corner(tmp_path, "passleak", "tt", "run.log", "i_pass_top_ua = 7.47828E-05\n")
    assert datasheet.value(tmp_path, "passleak", "tt", "i_pass_top_ua") == 7.47828e-05


def test_missing_corner_fails(tmp_path):
    for corner in ("tt", "fast"):
        write_corner(tmp_path, "load", corner, "post.log", "undershoot_mv = 100\n")
    with pytest.raises(datasheet.RunError, match="slow"):
        datasheet.spread(tmp_path, "load", "undershoot_mv", "all")


def test_model_errors_and_margins(tmp_path):
    # model 90 against 100 (10 % below), 110 against 100 (10 % above), 50 against 40 (25 % above)
    for corner, model, transistor, pm_model, pm in (("tt", 90, 100, 100, 92), ("slow", 110, 100, 50, 52.5),
                                                    ("fast", 50, 40, 110, 101)):
        error = abs(model - transistor) / transistor * 100
        write_corner(tmp_path, "model", corner, "command.log",
                     f"undershoot_transistor_mv = {transistor}\nundershoot_model_mv = {model}\n"
                     f"undershoot_err_pct = {error}\npm_model_20ma_deg = {pm_model}\npm_model_100ua_deg = {pm}\n")
        write_corner(tmp_path, "loop", corner, "post.log", f"pm_20ma_deg = {pm}\npm_100ua_deg = {pm_model}\n")
    assert datasheet.signed_error_pct(90, 100) == pytest.approx(-10)
    assert datasheet.model_undershoot_errors(tmp_path) == \
        "10.0 % below the transistors' at tt, 10.0 % above at slow and 25.0 % above at fast"
    assert datasheet.margin_offsets(tmp_path, "20ma") == pytest.approx([8, -2.5, 9])
    assert datasheet.offset_range([8, 9.04], "high", "low") == "8.0 to 9.0 deg high"
    assert datasheet.offset_range([-8, -2.5], "high", "low") == "2.5 to 8.0 deg low"
    assert datasheet.offset_range([8, -2.5, 9], "high", "low") == "-2.5 to +9.0 deg off"
    assert datasheet.worst_model_agreement(tmp_path) == ("fast", pytest.approx(25))


def test_model_error_that_is_not_the_figures_fails(tmp_path):
    for corner in datasheet.CORNERS:
        write_corner(tmp_path, "model", corner, "command.log", "undershoot_transistor_mv = 100\n"
                                                               "undershoot_model_mv = 90\nundershoot_err_pct = 12\n")
    with pytest.raises(datasheet.RunError, match="undershoot_err_pct"):
        datasheet.model_undershoot_errors(tmp_path)


def test_detector_undershoot(tmp_path):
    for corner, live, off in (("tt", 102, 100), ("slow", 99.5, 100), ("fast", 103, 100)):
        write_corner(tmp_path, "load", corner, "post.log", f"undershoot_mv = {live}\nundershoot_noqfg_mv = {off}\n")
    assert datasheet.detector_undershoot(tmp_path) == \
        "change the worst undershoot by 0.5 to 3 mV, and it is deeper with them than without them at tt and fast"


def test_detector_undershoot_when_they_lower_it(tmp_path):
    for corner, live, off in (("tt", 122.5, 142.5), ("slow", 110, 112), ("fast", 190, 200)):
        write_corner(tmp_path, "load", corner, "post.log", f"undershoot_mv = {live}\nundershoot_noqfg_mv = {off}\n")
    assert datasheet.detector_undershoot(tmp_path) == "lower the worst undershoot by 2 to 20 mV"


def test_response_time_on_known_figures():
    # 100 pF, 140.5 mV, 37.1 uA and a 20 mA step give 1.3031 ps; a 19.9 mA step gives 1.3163 ps.
    assert datasheet.response_time_ps(140.5, 37.1, step=20e-3) == pytest.approx(1.303137, rel=1e-5)
    assert datasheet.response_time_ps(140.5, 37.1) == pytest.approx(1.316267, rel=1e-5)


def test_load_transients_table(tmp_path):
    write_corner(tmp_path, "iq", "tt", "post.log", "iq_ua = 40\n")
    for corner in ("tt", "slow", "fast"):
        write_corner(tmp_path, "load", corner, "post.log",
                     "undershoot_mv = 100\nundershoot_noqfg_mv = 125\nqfg_benefit_pct = 20\n")
        write_corner(tmp_path, "fastload", corner, "post.log",
                     "undershoot_fast_mv = 300\nundershoot_fast_noqfg_mv = 200\nqfg_benefit_fast_pct = -50\n")
    lines = datasheet.load_transients(tmp_path)
    # 100 pF x 0.1 V x 40 uA / 19.9 mA^2 = 1.0101 ps; three times that at 300 mV
    assert lines[2] == "| 1 us | tt | 100 | 125 | 20 | 1.01 |"
    assert lines[3] == "| 1 us | slow | 100 | 125 | 20 | - |"
    assert lines[5] == "| 100 ns | tt | 300 | 200 | -50 | 3.03 |"


def test_load_transients_without_the_fast_bench_fails(tmp_path):
    write_corner(tmp_path, "iq", "tt", "post.log", "iq_ua = 40\n")
    for corner in ("tt", "slow", "fast"):
        write_corner(tmp_path, "load", corner, "post.log",
                     "undershoot_mv = 100\nundershoot_noqfg_mv = 125\nqfg_benefit_pct = 20\n")
    with pytest.raises(datasheet.RunError, match="no .*fastload"):
        datasheet.load_transients(tmp_path)


def write_totals(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    with gzip.open(str(path) + ".gz", "wt") as f:
        f.write("".join(f"onoise_total{key} = {v}\n" for key, v in lines))


def test_noise_totals_and_shares(tmp_path):
    # a transistor with two generators printed under its total, and a resistor whose body and head add up:
    # 3^2 + 4^2 = 5^2 uV^2, so the total is 5 uV
    path = tmp_path / "noise_20m_totals.txt"
    write_totals(path, [("", 5e-6), (".m.xdut.xea.x1.msky130_fd_pr__nfet_01v8", 3e-6),
                        (".m.xdut.xea.x1.msky130_fd_pr__nfet_01v8.id", 2.9e-6),
                        (".m.xdut.xea.x1.msky130_fd_pr__nfet_01v8.1overf", 0.7e-6),
                        (".r.xrref.rbody", 12 ** 0.5 * 1e-6), (".r.xrref.rhead", 2e-6)])
    total, power = datasheet.noise_totals(str(path))
    assert total == 5e-6
    assert power == pytest.approx({"xdut.xea.x1": 9e-12, "xrref": 16e-12})
    assert datasheet.block_of("xdut.xea.x1") == "xea" and datasheet.block_of("xrref") == "xrref"


def test_noise_that_does_not_add_up_fails(tmp_path):
    path = tmp_path / "noise_20m_totals.txt"
    write_totals(path, [("", 5e-6), (".m.xdut.xea.x1.msky130_fd_pr__nfet_01v8", 3e-6)])
    with pytest.raises(datasheet.RunError, match="add up"):
        datasheet.noise_totals(str(path))


def test_wiring_between(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* core\n.subckt core x2 VOUT VSS\nCw1 VOUT x2 1e-13\nCw2 x2 VOUT 2.5e-15\n"
                       "Cw3 x2 VSS 4e-14\nX1 x2 VOUT sky130_fd_pr__cap_mim_m3_1 l=34 w=34\n.ends core\n")
    assert datasheet.wiring_between(str(netlist), ("x2", "VOUT")) == pytest.approx(102.5e-15)
    with pytest.raises(datasheet.RunError):
        datasheet.wiring_between(str(netlist), ("x2", "VIN"))


def test_caught_fault_text(tmp_path):
    items = [{"name": "a", "status": "pass", "text": "caught by spec:burst_undershoot: 401.832 mV (at most 250) at "
                                                     "slow; 3 values from 84.549 to 401.83, 1 outside"},
             {"name": "b", "status": "pass", "text": "caught by spec:seq_bench: 678 count (at most 0) at tt"},
             {"name": "c", "status": "pass", "text": "caught by lvs:ldo_ea: pfet_01v8: 20 in the layout"}]
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {"faults": {"items": items}}}))
    assert datasheet.caught(tmp_path, tmp_path, "ldo", "a") == {
        "check": "spec:burst_undershoot", "value": 401.832, "unit": "mV", "corner": "slow", "runs": 3, "outside": 1}
    assert datasheet.caught(tmp_path, tmp_path, "ldo", "b") == {
        "check": "spec:seq_bench", "value": 678, "unit": "count", "corner": "tt", "runs": 1, "outside": 1}
    assert datasheet.caught(tmp_path, tmp_path, "ldo_ea", "c") == {"check": "lvs:ldo_ea"}


def test_stretch_rows(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "psrr_stretch"\nmin = 25\nunit = "dB"\nstretch = true\n\n'
                      '[[spec]]\nname = "undershoot_stretch"\nmax = 150\nunit = "mV"\nstretch = true\n\n'
                      '[[spec]]\nname = "noise_full"\nmax = 150\nunit = "uV"\nstretch = true\n')
    monkeypatch.setattr(datasheet, "LIMITS", [str(limits)])
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "psrr_stretch,tt,24.5,dB,s\npsrr_stretch,slow,25,dB,s\npsrr_stretch,fast,26,dB,s\n"
        "undershoot_stretch,tt,100,mV,s\nundershoot_stretch,slow,120,mV,s\nundershoot_stretch,fast,150,mV,s\n"
        "noise_full,tt,300,uV,s\nnoise_full,slow,200,uV,s\nnoise_full,fast,400,uV,s\n")
    # signoff's table lists a met stretch row too, and only the missed ones count
    (spec / "table.md").write_text("| a | missed on the schematic (stretch) |\n| b | missed on the schematic (stretch) |\n"
                                   "| c | met on the schematic (stretch) |\n")
    assert datasheet.stretch(tmp_path) == (
        "Three rows of the sign-off are stretch goals, which gate nothing. "
        "The PSRR goal (25 dB at 100 kHz) is missed at tt (24.5 dB), and met at slow (25 dB) and fast (26 dB). "
        "The undershoot goal (150 mV) is met at every corner, with 100 to 150 mV. "
        "The noise goal (150 uV rms without VREF's resistor) is missed at every corner, with 200 to 400 uV.")
    (spec / "table.md").write_text("| a | missed on the schematic (stretch) |\n")
    with pytest.raises(datasheet.RunError, match="table.md"):
        datasheet.stretch(tmp_path)


def test_mismatch_runs_and_transient_op(tmp_path):
    for n in range(1, 4):
        write_corner(tmp_path, "dc", f"tt_sample_{n}", "run.log", "")
    write_corner(tmp_path, "loop", "tt", "run.log", "")
    assert datasheet.mismatch_runs(tmp_path) == "the dc bench (3 samples at tt) alone"
    write_corner(tmp_path, "loop", "tt_sample_1", "run.log", "")
    assert datasheet.mismatch_runs(tmp_path) == "the dc bench (3 samples at tt) and the loop bench (1 sample at tt)"
    assert datasheet.transient_op(tmp_path).startswith("Every bench's operating point")
    write_corner(tmp_path, "wakeload", "slow", "run.log", "Note: Transient op started\n")
    assert datasheet.transient_op(tmp_path).startswith("The wakeload bench's operating point at slow converged")
