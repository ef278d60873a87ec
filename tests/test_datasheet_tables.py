# ==============================================================================
# test_datasheet_tables.py    Known-answer tests of the datasheet tables
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_tables as tables  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def rows_of(text, corner):
    """{row: [limit, unit, schematic, extracted, model]} of one corner's table."""
    block = text.split(f"_characteristics-{corner}:")[1].split(".. _characteristics")[0]
    found = {}
    current = None
    for line in block.splitlines():
        if line.startswith("   * - "):
            current = line[7:]
            found[current] = []
        elif line.startswith("     - ") and current is not None:
            found[current].append(line[7:])
    return found


def build(tmp_path, schematic="tables_schematic.csv", extracted="tables_extracted.csv"):
    output = tmp_path / "tables.rst"
    status = tables.main(["--config", case("tables_config.toml"), "--schematic", case(schematic),
                          "--extracted", case(extracted), "--output", str(output)])
    return status, output


def test_each_figure_lands_in_its_column(tmp_path):
    status, output = build(tmp_path)
    assert status == 0
    text = output.read_text()
    slow = rows_of(text, "slow")
    assert slow["gain_error"] == ["<= 1", "%", "0.567", "0.7099", "0.6715"]
    tt = rows_of(text, "tt")
    assert tt["power"] == ["<= 4", "mW", "1.89", "1.88", "-"]
    assert tt["threshold_high"] == [">= -80 and <= 80", "mV", "-", "-30.05 / 28.07", "-"]
    assert "power" not in rows_of(text, "fast")


def test_model_rows_stand_apart(tmp_path):
    _, output = build(tmp_path)
    text = output.read_text()
    assert "model_gain_error" not in rows_of(text, "tt")
    assert "   * - model_gain_error" in text.split("model's own rows")[1]


def test_missing_values_fail(tmp_path):
    status, _ = build(tmp_path, extracted="none.csv")
    assert status == 1


def test_garbled_values_fail(tmp_path):
    status, _ = build(tmp_path, schematic="tables_config.toml")
    assert status == 1


def test_value_that_is_no_number_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\ngain_error,tt,abc,%,schematic\n")
    with pytest.raises(tables.TableError):
        tables.read_values(str(garbled))


def test_row_without_limit_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "gain_error"\nfigure = "transfer.gain_error_pct"\n')
    with pytest.raises(tables.TableError):
        tables.read_rows(str(config))


def test_markdown_table_puts_model_beside_extracted(tmp_path):
    markdown = tmp_path / "table.md"
    output = tmp_path / "tables.rst"
    status = tables.main(["--config", case("tables_config.toml"), "--schematic",
                          case("tables_schematic.csv"), "--extracted", case("tables_extracted.csv"),
                          "--output", str(output), "--markdown", str(markdown)])
    assert status == 0
    lines = markdown.read_text().splitlines()
    gain = [line for line in lines if line.startswith("| gain_error ")][0].split(" | ")
    assert gain[2:5] == ["0.234", "0.2431", "0.2387"]
    assert gain[5:8] == ["0.567", "0.7099", "0.6715"]
    assert not any(line.startswith("| model_gain_error") for line in lines)
