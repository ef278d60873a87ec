# ==============================================================================
# test_stress_post.py         Known-answer tests of the device stress figure
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import stress_post as post  # noqa: E402
from printed import figures  # noqa: E402

NETLIST = os.path.join(os.path.dirname(__file__), "cases", "stress_cell.spice")
VDD = 1.65
STEP = 0.1e-9


def write_record(path, nets=None, drop=None, text=None):
    """Quiet record on which given nets rise at given times: {net: (time, volts)}."""
    time = np.arange(0.0, 20e-9, STEP)
    columns = {"time": time, "vdd": VDD + 0 * time, "vss": 0 * time,
               "a": 0.6 + 0 * time, "b": 0.6 + 0 * time,
               "g1": 0 * time, "g2": VDD + 0 * time}
    for net, (at, volts) in (nets or {}).items():
        columns[net] = columns[net].copy()
        columns[net][int(round(at / STEP))] = volts
    if drop:
        del columns[drop]
    with open(path, "w") as handle:
        if text is not None:
            handle.write(text)
        else:
            handle.write(" ".join(columns) + "\n")
            np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")
    return path


def run(path, capsys, cell="pair", start=None, figure=None):
    extra = [] if start is None else ["--start", str(start)]
    extra += [] if figure is None else ["--figure", figure]
    status = post.main(["--record", str(path), "--netlist", NETLIST, "--cell", cell,
                        "--vdd", str(VDD)] + extra)
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.out


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_devices_are_read_across_continuations():
    assert post.devices(NETLIST, "pair") == [("XM1", "a", "g1", "b"), ("XM2", "b", "g2", "vdd")]


def test_bootstrapped_gate_300_mv_over(tmp_path, capsys):
    record = write_record(tmp_path / "r.dat", {"g1": (5e-9, 0.6 + VDD + 0.3)})
    status, found, text = run(record, capsys)
    assert status == 0
    assert found["stress_mv"] == pytest.approx(300.0, abs=0.01)
    assert "worst XM1 vgs at 5.00 ns" in text


def test_quiet_cell_is_far_below_the_rail(tmp_path, capsys):
    status, found, _ = run(write_record(tmp_path / "r.dat"), capsys)
    assert status == 0
    # largest across is the off PMOS, 1.05 V from gate and source to drain
    assert found["stress_mv"] == pytest.approx(-600.0, abs=0.01)


def test_negative_voltage_counts_by_magnitude(tmp_path, capsys):
    # PMOS gate pulled 50 mV below ground against its source at vdd
    record = write_record(tmp_path / "r.dat", {"g2": (3e-9, -0.05)})
    status, found, text = run(record, capsys)
    assert found["stress_mv"] == pytest.approx(50.0, abs=0.01)
    assert "worst XM2 vgs" in text


def test_drain_source_is_read(tmp_path, capsys):
    nets = {"a": (7e-9, 0.6 + VDD + 0.12), "g1": (7e-9, 1.2)}
    record = write_record(tmp_path / "r.dat", nets)
    status, found, text = run(record, capsys)
    assert found["stress_mv"] == pytest.approx(120.0, abs=0.01)
    assert "worst XM1 vds at 7.00 ns" in text


def test_start_leaves_out_the_earlier_record(tmp_path, capsys):
    nets = {"g1": (2e-9, 0.6 + VDD + 0.3), "g2": (8e-9, -0.1)}
    record = write_record(tmp_path / "r.dat", nets)
    status, found, text = run(record, capsys, start=5e-9)
    assert status == 0
    assert found["stress_mv"] == pytest.approx(100.0, abs=0.01)
    assert "worst XM2 vgs at 8.00 ns" in text


def test_start_after_the_record_fails(tmp_path, capsys):
    status, found, _ = run(write_record(tmp_path / "r.dat"), capsys, start=1e-6)
    assert status == 1
    assert "stress_mv" not in found


def test_figure_takes_the_given_name(tmp_path, capsys):
    record = write_record(tmp_path / "r.dat", {"g1": (5e-9, 0.6 + VDD + 0.3)})
    status, found, _ = run(record, capsys, figure="cmfb_stress_mv")
    assert status == 0
    assert found == {"cmfb_stress_mv": pytest.approx(300.0, abs=0.01)}


def test_figure_name_with_a_space_fails(tmp_path, capsys):
    status, found, _ = run(write_record(tmp_path / "r.dat"), capsys, figure="cmfb stress")
    assert status == 2
    assert found == {}


# ------------------------------------------------------------------------------
# Worst device, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, winner", [
    (("g1", 2e-9, 0.6 + VDD + 0.1), ("g2", 4e-9, -0.2), "XM2"),
    (("g1", 2e-9, 0.6 + VDD + 0.2), ("g2", 4e-9, -0.1), "XM1"),
])
def test_worst_device_wins_in_either_order(tmp_path, capsys, first, second, winner):
    nets = {first[0]: first[1:], second[0]: second[1:]}
    status, found, text = run(write_record(tmp_path / "r.dat", nets), capsys)
    assert found["stress_mv"] == pytest.approx(200.0, abs=0.01)
    assert f"worst {winner} " in text


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_net_fails(tmp_path, capsys):
    status, found, _ = run(write_record(tmp_path / "r.dat", drop="g2"), capsys)
    assert status == 1
    assert "stress_mv" not in found


def test_garbled_record_fails(tmp_path, capsys):
    text = "time vdd vss a b g1 g2\n0 1.65 0 0.6 0.6 oops 1.65\n"
    status, found, _ = run(write_record(tmp_path / "r.dat", text=text), capsys)
    assert status == 1


def test_missing_record_fails(tmp_path, capsys):
    status, _, _ = run(tmp_path / "none.dat", capsys)
    assert status == 1


def test_unknown_cell_fails(tmp_path, capsys):
    status, _, _ = run(write_record(tmp_path / "r.dat"), capsys, cell="nocell")
    assert status == 1


def test_cell_without_devices_fails(tmp_path, capsys):
    status, _, _ = run(write_record(tmp_path / "r.dat"), capsys, cell="empty")
    assert status == 1
