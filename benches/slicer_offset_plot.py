"""Summary and plot of slicer_offset mismatch runs: the generator of doc/plots/slicer_offset.png.

    python3 benches/slicer_offset_plot.py OUT_TYP OUT_SLOW OUT_FAST [--png doc/plots/slicer_offset.png]

Each OUT is the --out folder of one `signoff sim signoff/ashwire.toml slicer_offset --corner X
--samples N` run. The script reads every sample's printed figures (command.log) and offset_cal's
trace (the SAR lines of slicer_offset_cal.log), prints a table per corner (worst and sigma of the
raw, trimmed and slicer-alone offsets, the front end's out - ref at zero input, the codes of the
worst samples, CPU seconds a sample), and draws two panels: each slicer's trimmed threshold
against its raw one for every sample, and offset_cal's trace (signed trim code by counted word) of
the sample with the largest trimmed offset. It simulates nothing.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ["typ", "slow", "fast"]
COLOURS = {"typ": "tab:green", "slow": "tab:blue", "fast": "tab:red"}


def samples(out, corner):
    """[(sample number, {figure: value}, sample folder)] of one run folder."""
    rows = []
    for folder in sorted(Path(out).glob(f"spec/slicer_offset/{corner}_sample_*"),
                         key=lambda p: int(p.name.rsplit("_", 1)[1])):
        log = folder / "command.log"
        if not log.exists():
            raise SystemExit(f"{log} is missing")
        fig = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+) = (\S+)$", log.read_text(), re.M)}
        if "trimmed_mv" not in fig:
            raise SystemExit(f"{log} holds no trimmed_mv: the sample failed")
        rows.append((int(folder.name.rsplit("_", 1)[1]), fig, folder))
    if not rows:
        raise SystemExit(f"no {corner} samples in {out}")
    return rows


def signed(bits):
    mag = int(bits[1:], 2)
    return -mag if bits[0] == "1" else mag


def trace(folder):
    """offset_cal's counted words: [(trim_e, trim_o)] signed codes, from the cal run's log."""
    out = []
    for m in re.finditer(r"^SAR \d+ trim_e ([01]{6}) trim_o ([01]{6})", (folder / "slicer_offset_cal.log").read_text(), re.M):
        out.append((signed(m.group(1)), signed(m.group(2))))
    return out


def table(corner, rows):
    def col(name):
        return np.array([f[name] for _, f, _ in rows])
    raw, trim, alone, fe = col("raw_mv"), col("trimmed_mv"), col("slicer_raw_mv"), col("fe_offset_mv")
    raw_each = np.concatenate([col("raw_e_mv"), col("raw_o_mv")])
    alone_each = np.concatenate([col("slicer_raw_e_mv"), col("slicer_raw_o_mv")])
    trim_each = np.concatenate([col("trimmed_e_mv"), col("trimmed_o_mv")])
    worst = sorted(rows, key=lambda r: -r[1]["trimmed_mv"])[:3]
    lines = [f"{corner}: {len(rows)} samples",
             f"  raw_mv (path, code 0)      worst {raw.max():.2f}, sigma of each slicer's {raw_each.std(ddof=1):.2f}, mean {raw_each.mean():+.2f}",
             f"  trimmed_mv                 worst {trim.max():.2f}, sigma of each slicer's {trim_each.std(ddof=1):.2f}, mean {trim_each.mean():+.2f}",
             f"  slicer_raw_mv (alone)      worst {alone.max():.2f}, sigma of each slicer's {alone_each.std(ddof=1):.2f}",
             f"  fe_offset_mv (out - ref)   largest {np.abs(fe).max():.2f}, sigma {fe.std(ddof=1):.2f}, mean {fe.mean():+.2f}",
             f"  band_mv largest {col('band_mv').max():.2f}; range_err in {int(col('range_err').sum())} samples",
             f"  cpu_s a sample             mean {col('cpu_s').mean():.0f}, largest {col('cpu_s').max():.0f}",
             "  worst trimmed samples: " + "; ".join(
                 f"sample {n}: {f['trimmed_mv']:.2f} mV (e {f['trimmed_e_mv']:+.2f} at code {int(f['code_e']):+d}, "
                 f"o {f['trimmed_o_mv']:+.2f} at code {int(f['code_o']):+d}; raw e {f['raw_e_mv']:+.2f}, o {f['raw_o_mv']:+.2f})"
                 for n, f, _ in worst)]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("outs", nargs=3, help="run folders of typ, slow and fast")
    parser.add_argument("--png", help="write the plot here")
    args = parser.parse_args()
    runs = {c: samples(o, c) for c, o in zip(CORNERS, args.outs)}
    for c in CORNERS:
        print(table(c, runs[c]))
    if not args.png:
        return 0
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for c in CORNERS:
        for s, marker in (("e", "o"), ("o", "^")):
            a.scatter([f[f"raw_{s}_mv"] for _, f, _ in runs[c]], [f[f"trimmed_{s}_mv"] for _, f, _ in runs[c]],
                      s=12, marker=marker, color=COLOURS[c], alpha=0.7,
                      label=f"{c}, slicer_{s}")
    for y in (-10, 10):
        a.axhline(y, color="k", lw=0.8, ls="--")
    a.set_xlabel("threshold at code 0, mV (ref - out)")
    a.set_ylabel("threshold after offset_cal, mV")
    a.set_title("receive path threshold, 30 mismatch samples a corner", fontsize=9)
    a.legend(fontsize=6, ncol=2, loc="lower right")
    a.grid(alpha=0.3)
    corner, (n, f, folder) = max(((c, r) for c in CORNERS for r in runs[c]), key=lambda cr: cr[1][1]["trimmed_mv"])
    words = trace(folder)
    b.step(range(len(words)), [w[0] for w in words], where="post", label=f"slicer_e (ends {int(f['code_e']):+d})")
    b.step(range(len(words)), [w[1] for w in words], where="post", ls="--", label=f"slicer_o (ends {int(f['code_o']):+d})")
    b.set_xlabel("valid word (1 ns each, quiet times left out)")
    b.set_ylabel("signed trim code")
    b.set_title(f"offset_cal's trace, {corner} sample {n} (largest trimmed, {f['trimmed_mv']:.1f} mV)", fontsize=9)
    b.legend(fontsize=7)
    b.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.png, metadata={"Description": "generated by benches/slicer_offset_plot.py from slicer_offset "
                                    "runs: " + ", ".join(str(Path(o).resolve()) for o in args.outs)})
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
