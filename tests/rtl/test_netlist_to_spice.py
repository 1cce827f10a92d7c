"""Gate netlist to SPICE on a placed and routed case"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "seq_final_case.v"
TOP = "seq_final_case"


def run(*args, **env):
    result = subprocess.run(args, cwd=ROOT, capture_output=True, text=True, env={**os.environ, **env})
    print(result.stdout, result.stderr)
    return result


def to_json(netlist, json_path):
    result = run(os.environ.get("YOSYS", "yosys"), "-q", "-c", "scripts/netlist_json.tcl",
                 NETLIST=str(netlist), NETLIST_TOP=TOP, NETLIST_JSON=str(json_path))
    assert result.returncode == 0
    return json_path


@pytest.fixture(scope="module")
def converted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("final")
    json_path = to_json(CASE, folder / "case.json")
    spice = folder / "case.sp"
    result = run(sys.executable, "scripts/netlist_to_spice.py", str(json_path), "-o", str(spice), "--top", TOP)
    assert result.returncode == 0
    return json_path, spice, result.stdout


def cards(spice):
    return [line.split() for line in spice.read_text().splitlines() if line.startswith("X")]


# Physical-only cells
def test_drops_tap_fill_and_decap(converted):
    _, spice, out = converted
    assert "dropped 2 sky130_fd_sc_hd__tapvpwrvgnd_1: well tap" in out
    assert "dropped 4 sky130_fd_sc_hd__decap_3: decoupling capacitor" in out
    assert "dropped 1 sky130_fd_sc_hd__decap_8: decoupling capacitor" in out
    assert "dropped 1 sky130_fd_sc_hd__fill_1: filler" in out
    assert "dropped 1 sky130_fd_sc_hd__fill_2: filler" in out
    kinds = [card[-1] for card in cards(spice)]
    assert not [kind for kind in kinds if re.search(r"__(tap|fill|decap)", kind)]
    assert len(kinds) == 8


# Antenna diode and pin order
def test_keeps_the_diode_in_kit_order(converted):
    _, spice, _ = converted
    found = {card[0]: card[1:] for card in cards(spice)}
    assert found["XANTENNA_input1_A"] == ["EN", "VGND", "VGND", "VPWR", "VPWR", "sky130_fd_sc_hd__diode_2"]
    assert found["Xsync_1__DFF_PN0_"] == ["gclk", "sync_0", "RST_N", "VGND", "VGND", "VPWR", "VPWR", "Q",
                                         "sky130_fd_sc_hd__dfrtp_1"]
    assert f".subckt {TOP} CLK EN Q RST_N VPWR VGND" in spice.read_text()


# Clock check on the same JSON
def test_clock_check_passes(converted):
    json_path, spice, _ = converted
    result = run(sys.executable, "scripts/check_clock.py", str(json_path), "--top", TOP, "--spice", str(spice),
                 "--reset", "RST_N", "--registered", "Q")
    assert result.returncode == 0
    assert "2 flops on u_icg.GCLK" in result.stdout


def test_clock_check_fails_on_a_flop_on_clk(tmp_path):
    text = CASE.read_text().replace(" (.CLK(gclk),\n    .D(net1),", " (.CLK(CLK),\n    .D(net1),")
    assert text != CASE.read_text()
    netlist = tmp_path / "case.v"
    netlist.write_text(text)
    json_path = to_json(netlist, tmp_path / "case.json")
    result = run(sys.executable, "scripts/check_clock.py", str(json_path), "--top", TOP)
    assert result.returncode == 1
    assert "net CLK also reaches sync[0]$_DFF_PN0_.CLK" in result.stdout
