"""Tests of the merge of parallel units in an extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from merge_parallel import NetlistError, merge  # noqa: E402

NETLIST = """* two units and a lone device
.subckt pair a b g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=2
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.5 ps=3.0 w=1 l=2
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=2
X4 a b sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
C0 a vss 1.5f
.ends
"""


def devices(lines):
    return [line.split() for line in lines if line[:1] == "X"]


def test_units_in_parallel_become_one_device_with_their_junctions_kept():
    lines, before, after = merge(NETLIST.splitlines(keepends=True))
    assert (before, after) == (4, 3)
    merged = {words[0]: words for words in devices(lines)}
    first = dict(word.split("=") for word in merged["X0"][6:])
    assert first["m"] == "2" and first["mult"] == "2"
    # X1 runs the other way round, so its source side joins X0's drain side
    assert float(first["ad"]) == pytest.approx((0.29 + 0.5) / 2)
    assert float(first["as"]) == pytest.approx((0.145 + 0.1) / 2)
    assert float(first["ps"]) == pytest.approx((1.29 + 1.0) / 2)
    assert "m=" not in " ".join(merged["X2"]) and "m=" not in " ".join(merged["X3"])
    assert "X4" in merged and "C0 a vss 1.5f\n" in lines


def test_devices_of_another_width_or_net_stay_apart():
    lines, _, after = merge(NETLIST.replace("w=2 l=2", "w=1 l=2").splitlines(keepends=True))
    assert after == 2
    assert [words[0] for words in devices(lines)] == ["X0", "X2", "X4"]


def test_a_garbled_device_line_is_refused():
    with pytest.raises(NetlistError):
        merge(NETLIST.replace("w=1 l=2\nX2", "w=one l=2\nX2").splitlines(keepends=True))
    with pytest.raises(NetlistError):
        merge(NETLIST.replace(" ad=0.1 ", " ad ").splitlines(keepends=True))


def test_the_script_fails_on_a_missing_or_empty_netlist(tmp_path):
    script = ROOT / "scripts" / "merge_parallel.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "absent.spice", tmp_path / "out"],
                             capture_output=True, text=True)
    assert missing.returncode == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, script, empty, tmp_path / "out"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "no subcircuit" in result.stderr
