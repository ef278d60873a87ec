#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py         Characteristics tables from sign-off values
# ==============================================================================
"""Writes the datasheet's characteristics tables from the values.csv files of sign-off runs.

The rows and limits come from the configuration and its included limits. Each
corner gets one table with a schematic, an extracted and a model column; the
model column holds the model's own figure for the rows it predicts.
"""

import argparse
import csv
import os
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")

# Rows that the model predicts, and the model's row for each
MODEL_ROWS = {"gain_error": "model_gain_error", "noise": "model_noise"}


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_rows(config):
    """Rows of a configuration and its includes, in order: name, limit text, unit, stretch."""
    try:
        with open(config, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from None
    rows = []
    include = table.get("include")
    if include:
        rows += read_rows(include)
    for spec in table.get("spec", []):
        limits = []
        if "min" in spec:
            limits.append(f">= {spec['min']:g}")
        if "max" in spec:
            limits.append(f"<= {spec['max']:g}")
        if not limits:
            raise TableError(f"row {spec.get('name')} in {config} has no limit")
        rows.append({
            "name": spec["name"],
            "limit": " and ".join(limits),
            "unit": spec.get("unit", ""),
            "stretch": bool(spec.get("stretch", False)),
            "corners": spec.get("corners", list(CORNERS)),
        })
    return rows


def read_values(path):
    """{(row, corner): [values]} from a sign-off values.csv.

    A row judged over mismatch samples gives two values at a corner (its mean
    less and plus 3 sigma), whose place reads "tt, 3sigma of 30 samples".
    """
    if not os.path.isfile(path):
        raise TableError(f"no values at {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} is not a sign-off values.csv")
        for record in reader:
            corner = record["where"].split(",")[0].strip()
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: {record['row']} at {corner} is not a number") from None
            values.setdefault((record["row"], corner), []).append(value)
    if not values:
        raise TableError(f"{path} holds no values")
    return values


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def cell(values, row, corner):
    found = values.get((row, corner))
    if not found:
        return ""
    return " / ".join(f"{value:.4g}" for value in found)


def corner_table(rows, corner, schematic, extracted):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 16 10 14 14 12",
        "",
        "   * - Row",
        "     - Limit",
        "     - Unit",
        "     - Schematic",
        "     - Extracted",
        "     - Model",
    ]
    for row in rows:
        if corner not in row["corners"] or row["name"] in MODEL_ROWS.values():
            continue
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
        model = MODEL_ROWS.get(row["name"])
        lines += [
            f"   * - {name}",
            f"     - {row['limit']}",
            f"     - {row['unit']}",
            f"     - {cell(schematic, row['name'], corner) or '-'}",
            f"     - {cell(extracted, row['name'], corner) or '-'}",
            f"     - {(cell(extracted, model, corner) if model else '') or '-'}",
        ]
    return lines


def model_rows(rows, extracted):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 26 16 10 16 16 16",
        "",
        "   * - Row",
        "     - Limit",
        "     - Unit",
    ] + [f"     - {corner}" for corner in CORNERS]
    for row in rows:
        if not row["name"].startswith("model"):
            continue
        lines += [f"   * - {row['name']}" + (" (stretch)" if row["stretch"] else ""),
                  f"     - {row['limit']}", f"     - {row['unit']}"]
        lines += [f"     - {cell(extracted, row['name'], corner) or '-'}" for corner in CORNERS]
    return lines


def markdown_table(rows, schematic, extracted):
    """One table of every row, schematic, extracted and model at each corner."""
    header = "| row | limit |" + "".join(f" {corner} sch | {corner} ext | {corner} model |"
                                        for corner in CORNERS)
    lines = [header, "|" + "---|" * (2 + 3 * len(CORNERS))]
    for row in rows:
        if row["name"] in MODEL_ROWS.values():
            continue
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
        cells = [name, f"{row['limit']} {row['unit']}".strip()]
        model = MODEL_ROWS.get(row["name"])
        for corner in CORNERS:
            if corner not in row["corners"]:
                cells += ["", "", ""]
                continue
            cells += [cell(schematic, row["name"], corner), cell(extracted, row["name"], corner),
                      cell(extracted, model, corner) if model else ""]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/stage.toml")
    parser.add_argument("--schematic", required=True, help="values.csv of the schematic run")
    parser.add_argument("--extracted", required=True, help="values.csv of the extracted run")
    parser.add_argument("--output", required=True)
    parser.add_argument("--markdown", help="also write one wide Markdown table here")
    arguments = parser.parse_args(argv)
    try:
        rows = read_rows(arguments.config)
        schematic = read_values(arguments.schematic)
        extracted = read_values(arguments.extracted)
        text = [".. Generated by scripts/datasheet_tables.py from the values.csv of the",
                ".. schematic and extracted sign-off runs. Do not edit.", ""]
        for corner in CORNERS:
            text += [f".. _characteristics-{corner}:", "",
                     f"The following table gives every row at {corner}.", ""]
            text += corner_table(rows, corner, schematic, extracted) + [""]
        text += ["The model's own rows, from the extracted run, are given in the following table.", ""]
        text += model_rows(rows, extracted) + [""]
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(text))
    if arguments.markdown:
        with open(arguments.markdown, "w") as handle:
            handle.write("\n".join(markdown_table(rows, schematic, extracted)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
