#!/usr/bin/env python3
"""Plots a training trace of the harness: the deskew sweep's error maps and the SAR steps.

Usage: python3 tb/plot_training.py TRACE.csv CAL_TRACE.csv HARNESS_OUTPUT.txt OUT.png "SOURCE"

TRACE.csv and CAL_TRACE.csv are the harness's +trace and +cal_trace files; HARNESS_OUTPUT.txt is
what it printed (the chosen codes and trims); SOURCE names the run, printed under the plot.
Top: errors counted at each code of both lines of four bits, the chosen codes marked. Bottom: the
signed trim tried at each SAR step of the same bits' slicers.
"""

import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BITS = (0, 5, 10, 15)


def signed(t):
    return -(t % 32) if t >= 32 else t % 32


def main():
    trace, cal, printed, out, source = sys.argv[1:6]
    errs = {}
    with open(trace) as f:
        for r in csv.DictReader(f):
            errs.setdefault((int(r["bit"]), int(r["line"])), []).append((int(r["code"]), int(r["errors"])))
    steps = {}
    with open(cal) as f:
        for r in csv.DictReader(f):
            steps.setdefault((int(r["bit"]), int(r["line"])), []).append((int(r["step"]), int(r["trim"]),
                                                                         int(r["ones"]), int(r["decisions"])))
    chosen = {}
    with open(printed) as f:
        for line in f:
            m = re.match(r"bit (\d+) code_e (\d+) code_o (\d+) trim_e (\d+) trim_o (\d+)", line)
            if m:
                b = int(m.group(1))
                chosen[b] = (int(m.group(2)), int(m.group(3)), int(m.group(4)), int(m.group(5)))

    fig, axes = plt.subplots(2, len(BITS), figsize=(11, 5.2), gridspec_kw={"height_ratios": [3, 2]})
    for i, b in enumerate(BITS):
        ax = axes[0][i]
        for line, style in ((0, "-"), (1, "--")):
            pts = sorted(errs.get((b, line), []))
            ax.plot([c for c, _ in pts], [e for _, e in pts], style, lw=1,
                    label="slicer_e" if line == 0 else "slicer_o")
            if b in chosen:
                ax.axvline(chosen[b][line], color="C0" if line == 0 else "C1", lw=0.8, ls=":")
        ax.set_title(f"bit {b}", fontsize=9)
        ax.set_xlabel("deskew code", fontsize=8)
        if i == 0:
            ax.set_ylabel("checker errors in 8 words", fontsize=8)
            ax.legend(fontsize=7)
        ax.tick_params(labelsize=7)
        ax = axes[1][i]
        for line, marker in ((0, "o"), (1, "s")):
            pts = sorted(steps.get((b, line), []))
            ax.plot([s for s, _, _, _ in pts], [signed(t) for _, t, _, _ in pts], marker=marker, ms=3, lw=1,
                    label="slicer_e" if line == 0 else "slicer_o")
        ax.set_xlabel("SAR step", fontsize=8)
        if i == 0:
            ax.set_ylabel("signed trim tried, LSB", fontsize=8)
        ax.tick_params(labelsize=7)
    fig.text(0.5, 0.005, source, ha="center", fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=72)


if __name__ == "__main__":
    main()
