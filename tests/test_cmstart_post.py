# ==============================================================================
# test_cmstart_post.py        Known-answer tests of the common-mode start-up
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import cmstart_post as post  # noqa: E402
from printed import figures  # noqa: E402

PERIOD = 50e-9


def write_record(path, errors, header=None):
    """One common-mode error a period, held over the whole period."""
    step = 0.5e-9
    time = np.arange(0.0, len(errors) * PERIOD, step)
    index = np.minimum((time / PERIOD).astype(int), len(errors) - 1)
    vocm = 0.675 + np.array(errors)[index]
    zero = 0 * time
    columns = [time, zero, zero, vocm, 0.675 + zero, 0.5 + zero, zero, zero, zero]
    names = header or ["time", "vin", "vres", "vocm", "vcm", "vref", "code1", "code0", "ivdd"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")
    return path


def run(path, periods, capsys):
    status = post.main(["--record", str(path), "--periods", str(periods), "--rail-up", "100e-9"])
    return status, figures(capsys.readouterr().out)


def test_settles_after_known_count(tmp_path, capsys):
    errors = [0.3, 0.2, 0.1, 0.05, 0.02, 0.006, 0.004, 0.001, 0.0, 0.0]
    status, found = run(write_record(tmp_path / "r.dat", errors), len(errors), capsys)
    assert status == 0
    assert found["settle_periods"] == 4


def test_negative_excursion_counts_too(tmp_path, capsys):
    errors = [0.3, 0.0, 0.0, -0.02, 0.0, 0.0, 0.0, 0.0]
    status, found = run(write_record(tmp_path / "r.dat", errors), len(errors), capsys)
    assert found["settle_periods"] == 2


def test_late_excursion_sets_the_count_in_either_order(tmp_path, capsys):
    early = [0.0, 0.0, 0.009, 0.0, 0.0, 0.0, 0.0, 0.0]
    late = [0.0, 0.0, 0.0, 0.0, 0.0, 0.009, 0.0, 0.0]
    assert post.settle_periods(early, 2) == 1
    assert post.settle_periods(late, 2) == 4


def test_settled_from_the_start_is_zero():
    assert post.settle_periods([0.1, 0.0, 0.0, 0.0], 1) == 0


def test_never_settled_fails(tmp_path, capsys):
    errors = [0.3, 0.2, 0.1, 0.05, 0.02, 0.01, 0.01, 0.01]
    status, found = run(write_record(tmp_path / "r.dat", errors), len(errors), capsys)
    assert status == 1
    assert "settle_periods" not in found


def test_record_shorter_than_periods_fails(tmp_path, capsys):
    status, found = run(write_record(tmp_path / "r.dat", [0.0] * 4), 8, capsys)
    assert status == 1


def test_missing_record_fails(tmp_path, capsys):
    status, found = run(tmp_path / "none.dat", 4, capsys)
    assert status == 1


def test_garbled_record_fails(tmp_path, capsys):
    path = tmp_path / "r.dat"
    path.write_text("time vin vres\n0 1\n")
    status, found = run(path, 4, capsys)
    assert status == 1
