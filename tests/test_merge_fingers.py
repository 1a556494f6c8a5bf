import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases" / "merge_fingers"
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_three_fingers_become_one_device():
    merged, before, after = merge_fingers.merge((CASES / "three_fingers.spice").read_text())
    assert (before, after) == (4, 2)
    mos = [words for words in devices(merged).values() if words[5] == "sg13_hv_nmos"]
    short = next(words for words in mos if "l=0.5u" in words)
    params = dict(word.split("=") for word in short[6:])
    assert params["ng"] == "3"
    assert float(params["w"]) == pytest.approx(12e-6)
    assert float(params["ad"]) == pytest.approx(3 * 0.76e-12)
    assert float(params["ps"]) == pytest.approx(3 * 4.38e-6)
    long = next(words for words in mos if "l=1u" in words)
    assert dict(word.split("=") for word in long[6:])["ng"] == "1"


def test_other_lines_are_kept():
    merged, _, _ = merge_fingers.merge((CASES / "three_fingers.spice").read_text())
    assert "X4 A B VSS rppd l=44u w=4u b=0" in merged
    assert "Cw0 A B 1.5e-15" in merged
    assert merged.splitlines()[1] == ".subckt cell A B G VSS"
    assert merged.rstrip().endswith(".ends cell")


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt cell A B\nX0 A G B VSS sg13_hv_nmos w=4u l=0.5u ad=junk as=1p pd=1u ps=1u\n.ends\n")
    result = run(garbled, tmp_path / "out.spice")
    assert result.returncode != 0 and "not a number" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell A B\nR1 A B 1k\n.ends\n")
    assert run(empty, tmp_path / "out.spice").returncode != 0
