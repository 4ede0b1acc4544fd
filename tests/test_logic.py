# ----------------------------------------------------------------------
# test_logic.py    reader of the logic testbench's output
# ----------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read(name):
    return logic.read_output((CASES / name).read_text())


def test_clean_run():
    figures, failed = read("logic_clean_log.txt")
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0
    assert figures["longest_cycles"] == 1804
    assert figures["longest_us"] == pytest.approx(56.375)
    assert failed == []


def test_failed_checks_listed_and_counted():
    figures, failed = read("logic_failed_log.txt")
    assert figures["failures"] == 2
    assert figures["reset_unknowns"] == 3
    assert [name for name, _ in failed] == ["between_2_3", "reset_calibration"]
    assert failed[1][1] == "took 1931 clk_ref cycles, over 1920"


@pytest.mark.parametrize("name", [
    "logic_garbled_log.txt",
    "logic_cut_log.txt",
    "logic_miscount_log.txt",
    "logic_fraction_log.txt",
    "logic_twice_log.txt",
])
def test_bad_output_fails(name):
    with pytest.raises(logic.LogicError):
        read(name)


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.read_output("")


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stdout
    assert "failures =" not in result.stdout


def test_notes_skipped_and_numbered_names_read():
    text = ("# wait_sel 1: first short window 392 and first long window 832 periods after hold\n"
            "longest_cycles_1 = 1882\nfailures = 0\nreset_unknowns = 0\n")
    figures, failed = logic.read_output(text)
    assert figures["longest_cycles_1"] == 1882
    assert failed == []


def test_comment_without_its_space_fails():
    with pytest.raises(logic.LogicError):
        logic.read_output("#wait_sel 1\nfailures = 0\nreset_unknowns = 0\n")
