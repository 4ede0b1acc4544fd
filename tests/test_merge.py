# ----------------------------------------------------------------------
# test_merge.py    finger merging against a known extracted netlist
# ----------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from ossra.merge import MergeError, merge

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("xmerged")]


def parameter(fields, name):
    return float(next(field for field in fields if field.startswith(f"{name}=")).split("=")[1])


def test_alike_fingers_join_either_way_round():
    merged = devices(merge((CASES / "extracted_fingers.spice").read_text()))
    joined = [fields for fields in merged if parameter(fields, "m") == 3]
    assert len(merged) == 2 and len(joined) == 1
    assert parameter(joined[0], "mult") == 3
    assert parameter(joined[0], "w") == 80 and parameter(joined[0], "ad") == pytest.approx(11.6)


def test_edge_finger_kept_apart_with_suffix_read():
    merged = devices(merge((CASES / "extracted_fingers.spice").read_text()))
    edge = next(fields for fields in merged if parameter(fields, "m") == 1)
    drain_first = edge[1] < edge[3]
    assert drain_first
    # top is the drain here, so its 23.2 um2 stays on the drain side and the k suffix is read
    assert parameter(edge, "ad" if edge[1] == "top" else "as") == pytest.approx(23.2)
    assert parameter(edge, "ps" if edge[1] == "top" else "pd") == pytest.approx(5620.3)


def test_capacitors_and_other_lines_kept():
    text = merge((CASES / "extracted_fingers.spice").read_text())
    assert "X4 gate vdd sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in text
    assert "C0 gate top 1.4e-15" in text
    assert re.search(r"^\.ends cell$", text, re.M)


def test_garbled_and_multiple_devices_fail():
    with pytest.raises(MergeError):
        merge((CASES / "extracted_garbled.spice").read_text())
    with pytest.raises(MergeError):
        merge(".subckt cell d g s\nX0 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2\n.ends cell\n")


def test_command_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ossra.merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "merge:" in done.stderr
