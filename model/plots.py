"""Plots of a model run (PNG, in the run folder; the committed copies in doc/plots/ name their run).

  stat_eye_<corner>.png   the statistical eye of one bit (log10 BER over sampling instant and
                          threshold, contours at 1e-3 .. 1e-12) and its bathtubs at the trimmed
                          threshold and at the worst slicer's trained threshold
  training_<corner>.png   the RTL's deskew sweep on the model: errors per decision against code for
                          both lines of a few bits, the model's error probability beside them, and
                          the codes the training chose. The two do not coincide at the window
                          edges: the RTL's PRBS7 checker is self-synchronising (rtl/prbs7_check.sv),
                          so one wrong decision fails up to three checks, and with each decision
                          wrong with probability p the checker fails a check with probability
                          (1 - (1 - 2p)^3) / 2 (0.41 at p = 0.22, 0.44 at p = 0.25), above p
"""

import csv

import numpy as np

UI = 500e-12


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def stat_eye(path, corner, eye, centre, g0, worst, fig):
    """worst: (label, tau, theta) of the slicer with the least timing margin."""
    plt = _plt()
    ber = 0.5 * (eye.below1 + eye.above0)
    lg = np.log10(np.clip(ber, 1e-30, 1.0))
    x = (eye.taus - centre) * 1e12
    y = eye.v * 1e3
    f, (a1, a2) = plt.subplots(2, 1, figsize=(7, 7.2), dpi=100, gridspec_kw={"height_ratios": [1.6, 1]}, sharex=True,
                               layout="constrained")
    im = a1.pcolormesh(x, y, lg.T, shading="auto", cmap="viridis", vmin=-16, vmax=0, rasterized=True)
    cs = a1.contour(x, y, lg.T, levels=[-12, -9, -6, -3], colors="w", linewidths=0.7)
    a1.clabel(cs, fmt=lambda v: f"1e{int(v)}", fontsize=7)
    a1.axhline(g0 * 1e3, color="k", lw=0.5, ls=":")
    a1.plot([(worst[1] - centre) * 1e12], [worst[2] * 1e3], "r+", ms=10)
    hh = fig["eye_height_1e12_mv"]
    a1.set_ylim(-1.6 * hh / 2 * 1.25, 1.6 * hh / 2 * 1.25)
    a1.set_ylabel("threshold at the slicer input (mV)")
    f.colorbar(im, ax=[a1, a2], label="log10 BER (upper panel)", pad=0.01, shrink=0.6, anchor=(0, 1))
    a1.set_title(f"ashwire model, {corner} corner: statistical eye of one bit\n"
                 f"noise {fig['noise_mv']:.2f} mV rms, jitter 3 ps rms, edges' timing {fig['edge_dj_ps']:.1f} ps p-p, all crosstalk alignments;\n"
                 f"at 1e-12: {hh:.0f} mV, {fig['eye_width_1e12_ui']:.2f} UI (+: the least-margin slicer)", fontsize=8)
    for theta, label, style in ((g0, "trimmed threshold g(0)", "-"), (worst[2], f"{worst[0]} (least margin), trained", "--")):
        a2.semilogy(x, np.clip(eye.ber(theta), 1e-30, 1), style, lw=1, label=label)
    a2.axhline(1e-12, color="0.5", lw=0.5)
    a2.axvline((worst[1] - centre) * 1e12, color="r", lw=0.6, ls=":", label="its trained sampling instant")
    a2.set_ylim(1e-18, 1)
    a2.set_xlabel("sampling instant from the eye's centre (ps)")
    a2.set_ylabel("BER")
    a2.legend(fontsize=7, loc="lower left")
    a2.set_title(f"bathtubs; timing margin at 1e-12 (least of 32 slicers) {fig['timing_margin_ui']:.3f} UI", fontsize=9)
    f.savefig(path)
    plt.close(f)


def read_trace(path):
    """The harness's deskew trace: {(bit, line): (codes, errors, decisions)} (line 0 = e, 1 = o)."""
    rows = {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            key = (int(r["bit"]), int(r["line"]))
            rows.setdefault(key, []).append((int(r["code"]), int(r["errors"]), int(r["decisions"])))
    out = {}
    for key, vals in rows.items():
        vals.sort()
        a = np.array(vals)
        out[key] = (a[:, 0], a[:, 1], a[:, 2])
    return out


def training(path, corner, trace, tables, codes, fig, bits_shown=(0, 5, 10)):
    plt = _plt()
    f, axes = plt.subplots(len(bits_shown), 1, figsize=(7, 2.2 * len(bits_shown) + 0.6), dpi=100, sharex=True)
    for ax, b in zip(np.atleast_1d(axes), bits_shown):
        for li, (name, col) in enumerate((("slicer_e (ck0 line)", "tab:blue"), ("slicer_o (ck180 line)", "tab:red"))):
            if (b, li) in trace:
                c, e, d = trace[(b, li)]
                ax.plot(c, e / np.maximum(d, 1), ".", ms=3, color=col, label=f"{name}: RTL errors / decisions")
            ax.plot(np.arange(128), tables.code_perr[b, li], "-", lw=0.6, color=col, alpha=0.6,
                    label=f"{name}: model's error probability")
            ax.axvline(codes[b, li], color=col, lw=1, ls="--")
        ax.set_ylabel(f"bit {b}\nerror rate")
        ax.set_ylim(-0.03, 0.75)
        ax.grid(lw=0.3)
    np.atleast_1d(axes)[0].legend(fontsize=6, loc="upper center", ncol=2, bbox_to_anchor=(0.5, 1.0))
    np.atleast_1d(axes)[-1].set_xlabel("deskew code (dashed: the code training chose)")
    np.atleast_1d(axes)[0].set_title(f"ashwire, {corner} corner: the RTL's deskew sweep on the model's 16 bits\n"
                                     f"(three shown); training took {fig['train_word_clocks']} 16-bit words (8 ns each)", fontsize=9)
    f.tight_layout()
    f.savefig(path)
    plt.close(f)
