#!/usr/bin/env python3
# ==============================================================================
# plot_transfer.py            Residue plot from the transfer bench log
# ==============================================================================
"""Draws the residue against the input, and the output common mode over the
prelude, from the level lines that benches/transfer_post.py prints."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_log(path):
    prelude, levels = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and fields[0] == "prelude":
                prelude.append((int(fields[1]), float(fields[2])))
            elif len(fields) == 4 and fields[0] == "level":
                levels.append((float(fields[1]), int(fields[2]), float(fields[3])))
    if not prelude or not levels:
        raise SystemExit(f"plot_transfer: no prelude or level lines in {path}")
    return prelude, levels


def main(log_path, png_path, title="tt"):
    prelude, levels = read_log(log_path)
    figure, (residue, common) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100,
                                             gridspec_kw={"width_ratios": [2, 1]})

    colours = {-1: "tab:blue", 0: "tab:green", 1: "tab:red"}
    for d in (-1, 0, 1):
        points = [(vin, vres) for vin, code, vres in levels if code == d]
        if points:
            residue.plot(*zip(*points), "o-", ms=3, color=colours[d], label=f"D = {d:+d}")
    for edge in (-125, 125):
        residue.axvline(edge, color="grey", lw=0.5, ls=":")
    residue.set_xlabel("input (mV)")
    residue.set_ylabel("residue (mV)")
    residue.set_title(f"Residue at {title}")
    residue.legend(fontsize=7)
    residue.grid(alpha=0.3)

    common.plot(*zip(*prelude), "o-", ms=3, color="black")
    common.axhspan(-5, 5, color="tab:green", alpha=0.15)
    common.set_xlabel("prelude period")
    common.set_ylabel("output CM - vcm (mV)")
    common.set_title("Prelude common mode")
    common.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_transfer.py POST_LOG PNG")
    main(sys.argv[1], sys.argv[2])
