# ==============================================================================
# test_noise_post.py          Known-answer tests of the noise estimate
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import noise_post as post  # noqa: E402
from printed import figures  # noqa: E402


def test_ktc_of_one_picofarad_at_105c():
    assert post.sampled_ktc_vrms(105.0, 1e-12) == pytest.approx(102.2e-6, rel=2e-3)


def test_ktc_falls_as_root_of_capacitance():
    ratio = post.sampled_ktc_vrms(27.0, 1e-12) / post.sampled_ktc_vrms(27.0, 4e-12)
    assert ratio == pytest.approx(2.0)


def test_amplifier_noise_is_referred_by_the_gain():
    total = post.input_noise_vrms(200e-6, 2.0, -273.15 + 1e-9, 1e-12)
    assert total == pytest.approx(100e-6, rel=1e-3)


def test_sources_add_in_power():
    ktc = post.sampled_ktc_vrms(27.0, 1e-12)
    total = post.input_noise_vrms(2 * ktc, 2.0, 27.0, 1e-12)
    assert total == pytest.approx(ktc * 2 ** 0.5)


def test_main_reads_the_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("noise run\namp_output_vrms = 2.0e-4\n")
    assert post.main(["--log", str(log), "--temp", "27"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["amp_input_uvrms"] == pytest.approx(100.0)
    assert found["input_uvrms"] == pytest.approx((100.0 ** 2 + 91.04 ** 2) ** 0.5, rel=1e-3)


def test_missing_log_fails(tmp_path, capsys):
    assert post.main(["--log", str(tmp_path / "none.log"), "--temp", "27"]) == 1
    assert "input_uvrms" not in capsys.readouterr().out


def test_missing_figure_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("noise run\nsomething else = 1\n")
    assert post.main(["--log", str(log), "--temp", "27"]) == 1


def test_garbled_figure_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("amp_output_vrms = nan\n")
    assert post.main(["--log", str(log), "--temp", "27"]) == 1


def test_missing_temperature_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    log = tmp_path / "run.log"
    log.write_text("amp_output_vrms = 2.0e-4\n")
    assert post.main(["--log", str(log)]) == 2
