# ==============================================================================
# test_logic_run.py   Tests of the logic testbench output parser
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

sys.path.insert(0, os.path.join(ROOT, "rtl", "tb"))
import run_logic  # noqa: E402
from run_logic import BenchError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Known counts

def test_counts_parsed():
    counts = run_logic.parse(case("logic_pass.log"))
    assert counts == {"checks": 11820, "mismatches": 3, "gaps": 1, "reset_checks": 88, "unknown_outputs": 2}


def test_figures_add_every_run():
    rtl = run_logic.parse(case("logic_pass.log"))
    netlist = dict(rtl, mismatches=0, gaps=2, unknown_outputs=5)
    assert run_logic.figures({"rtl": rtl, "netlist": netlist}) == (6, 7)
    assert run_logic.figures({"netlist": netlist, "rtl": rtl}) == (6, 7)


def test_clean_run_is_zero():
    text = case("logic_pass.log").replace("mismatches = 3", "mismatches = 0")
    text = text.replace("gaps = 1", "gaps = 0").replace("unknown_outputs = 2", "unknown_outputs = 0")
    assert run_logic.figures({"rtl": run_logic.parse(text)}) == (0, 0)


# Bad output

def test_missing_count_fails():
    with pytest.raises(BenchError, match="unknown_outputs"):
        run_logic.parse(case("logic_missing.log"))


def test_garbled_count_fails():
    with pytest.raises(BenchError, match="not a count"):
        run_logic.parse(case("logic_garbled.log"))


@pytest.mark.parametrize("line", ["mismatches: 3", "mismatches = -1", "mismatches = x",
                                  "mismatches =3", "failures = 0", "Mismatches = 3"])
def test_other_garbled_lines_fail(line):
    text = case("logic_pass.log").replace("mismatches = 3", line)
    with pytest.raises(BenchError):
        run_logic.parse(text)


def test_unfinished_bench_fails():
    with pytest.raises(BenchError, match="end"):
        run_logic.parse(case("logic_unfinished.log"))


def test_repeated_count_fails():
    text = case("logic_pass.log").replace("gaps = 1\n", "gaps = 1\ngaps = 0\n")
    with pytest.raises(BenchError, match="repeats"):
        run_logic.parse(text)


def test_count_after_end_fails():
    text = case("logic_pass.log") + "mismatches = 0\n"
    with pytest.raises(BenchError, match="follows"):
        run_logic.parse(text)


def test_bench_that_checked_nothing_fails():
    text = case("logic_pass.log").replace("checks = 11820", "checks = 0")
    with pytest.raises(BenchError, match="checked nothing"):
        run_logic.parse(text)


def test_empty_output_fails():
    with pytest.raises(BenchError):
        run_logic.parse("")


# Missing input

def test_missing_netlist_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_logic.main(["--netlist", str(tmp_path / "absent.v")]) != 0
    assert "failures" not in capsys.readouterr().out
