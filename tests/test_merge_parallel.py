# ==============================================================================
# test_merge_parallel.py      Known-answer tests of the finger merge
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_parallel as merge  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:6], {k: float(v) for k, v in params.items()})
    return found


def merged_case():
    with open(CASE) as handle:
        return merge.merge(handle.readlines())


def test_counts():
    _, before, after = merged_case()
    assert (before, after) == (4, 3)


def test_swapped_fingers_become_one_device_of_m_two():
    lines, _, _ = merged_case()
    nets, params = devices(lines)["X0"]
    assert nets == ["out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert params["m"] == 2
    assert params["w"] == 2 and params["l"] == 0.5


def test_junctions_keep_their_sum_and_side():
    lines, _, _ = merged_case()
    _, params = devices(lines)["X0"]
    # X1 has its drain on vss, so its source area joins the out side
    assert params["ad"] * params["m"] == pytest.approx(0.58 + 1.16)
    assert params["as"] * params["m"] == pytest.approx(0.29 + 0.87)
    assert params["pd"] * params["m"] == pytest.approx(4.58 + 8.58)
    assert params["ps"] * params["m"] == pytest.approx(2.29 + 6.87)


def test_other_width_and_model_stay_apart():
    lines, _, _ = merged_case()
    found = devices(lines)
    assert found["X2"][1]["m"] == 1 and found["X2"][1]["w"] == 4
    assert found["X3"][1]["m"] == 1
    assert found["X3"][0][4] == "sky130_fd_pr__pfet_01v8_lvt"


def test_other_lines_pass_unchanged():
    lines, _, _ = merged_case()
    assert "X4 in vss vss sky130_fd_pr__res_high_po_0p35 l=6.5" in lines
    assert "Cw0 out vss 1.5e-15" in lines
    assert lines[-1] == ".ends two_fingers"


def test_main_writes_the_file(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert merge.main([CASE, str(target)]) == 0
    assert "4 MOS fingers merged into 3 devices" in capsys.readouterr().out
    assert target.read_text().count("\nX") == 4


def test_garbled_parameter_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(".subckt c a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.5 as pd=1 ps=1\n.ends c\n")
    assert merge.main([str(source), str(tmp_path / "out.spice")]) == 1


def test_missing_width_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(".subckt c a b\nX0 a b a a sky130_fd_pr__nfet_01v8 l=0.5 ad=0.5 as=0.5 pd=1 ps=1\n.ends c\n")
    assert merge.main([str(source), str(tmp_path / "out.spice")]) == 1


def test_unfinished_subcircuit_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(".subckt c a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.5 as=0.5 pd=1 ps=1\n")
    assert merge.main([str(source), str(tmp_path / "out.spice")]) == 1


def test_missing_file_fails(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_a_device_with_m_counts_as_its_fingers(tmp_path):
    source = tmp_path / "m.spice"
    source.write_text(".subckt c a b\n"
                      "X0 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=1 as=2 pd=3 ps=4 m=3\n"
                      "X1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=5 as=6 pd=7 ps=8 m=1\n"
                      ".ends c\n")
    lines, before, after = merge.merge(source.read_text().splitlines(True))
    _, params = devices(lines)["X0"]
    assert (before, after) == (4, 1)
    assert params["m"] == 4
    assert params["ad"] * 4 == pytest.approx(3 * 1 + 5)
    assert params["ps"] * 4 == pytest.approx(3 * 4 + 8)


def test_fractional_m_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(".subckt c a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=1 as=1 pd=1 ps=1 m=1.5\n.ends c\n")
    assert merge.main([str(source), str(tmp_path / "out.spice")]) == 1
