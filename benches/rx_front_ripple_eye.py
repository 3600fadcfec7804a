"""Post script of bench rx_front_ripple: the eye at out - ref of each copy, with and without ripple.

Reads ripple.dat, which benches/rx_front_ripple.sp writes in the run folder ($SIGNOFF_DIR): time,
din and ref - out of the two copies (clean; RX supply with three tones of 10 mV peak each at
103 MHz, 517 MHz and 1.013 GHz). Bit k is launched by the bench's bit clock at T0 + k x UI; its value is din read
250 ps later (mid-bit). The bits must be PRBS7 (model/prbs.py), or the run fails. Each copy's eye
is the lane's measure (model/lane.py, Waves.eye: for each delay s after a bit's launch, the lowest
1 minus the highest 0 over the bits; the height is the largest, the width the span around it where
every 1 is above 0 V and every 0 below) over the 127 bits launched from 6 ns on.
Prints eye_height_mv_X, eye_width_ui_X for X = clean, ripple, and eye_loss_mv_ripple: the clean
height minus the rippled one. Exits non-zero when the data are missing or wrong.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import prbs  # noqa: E402
from model.lane import Waves, UI  # noqa: E402

T0 = 250e-12          # first rising edge of the bench's bit clock (Vck), the first launch
SETTLE = 6e-9         # bits launched before this are not measured
BITS = 127            # one PRBS7 period
COPIES = ["clean", "ripple"]


class Trace:
    """The two attributes that Waves.eye reads: a 1 ps time grid and the slicer-input voltage."""

    def __init__(self, time, diff):
        self.t = np.arange(0, time[-1], 1e-12)
        self.diff = np.interp(self.t, time, diff)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = folder / "ripple.dat"
    if not data.exists():
        sys.exit(f"rx_front_ripple_eye: {data} is missing (the deck did not run to its end)")
    table = np.loadtxt(data, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 2 + len(COPIES):
        sys.exit(f"rx_front_ripple_eye: {data} has {table.shape} columns, not time, din and {len(COPIES)} copies")
    time, din = table[:, 0], table[:, 1]
    first = int(np.ceil((SETTLE - T0) / UI))
    launch = T0 + UI * np.arange(first, first + BITS)
    if launch[-1] + 2.5e-9 > time[-1] + 1e-12:
        sys.exit(f"rx_front_ripple_eye: the run ends at {time[-1] * 1e9:.2f} ns, before the last bit's window")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    bits = (np.interp(launch + UI / 2, time, din) > vdd / 2).astype(int)
    phase, errors = prbs.align(bits)
    if errors:
        sys.exit(f"rx_front_ripple_eye: the bench's data are not PRBS7 ({errors} of {BITS} bits off)")
    slots = list(zip(launch, bits))
    heights, eyes, traces = {}, {}, {}
    for column, name in enumerate(COPIES, start=2):
        traces[name] = Trace(time, table[:, column])
        eye = eyes[name] = Waves.eye(traces[name], slots)
        heights[name] = eye.height * 1e3
        print(f"eye_height_mv_{name} = {eye.height * 1e3:.2f}")
        print(f"eye_width_ui_{name} = {eye.width / UI:.4f}")
    for name in COPIES[1:]:
        print(f"eye_loss_mv_{name} = {heights['clean'] - heights[name]:.2f}")
    plot(folder, slots, traces, eyes)


def plot(folder, slots, traces, eyes):
    """Both eyes, each bit's ref - out from one UI before to one UI after the clean eye's centre."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    corner = os.environ.get("SIGNOFF_CORNER", "run")
    s = np.arange(-UI, UI, 2e-12)
    centre = eyes["clean"].centre
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80, sharey=True)
    for ax, name, label in zip(axes, COPIES, ["clean RX supply", "RX supply + 10 mV tones at 103, 517, 1013 MHz"]):
        trace = traces[name]
        for t0, bit in slots:
            ax.plot(s * 1e12, np.interp(t0 + centre + s, trace.t, trace.diff) * 1e3,
                    color="tab:blue" if bit else "tab:red", lw=0.4, alpha=0.35)
        ax.axhline(0, color="k", lw=0.5)
        ax.set_title(f"{label}\neye {eyes[name].height * 1e3:.0f} mV x {eyes[name].width / UI:.2f} UI", fontsize=8)
        ax.set_xlabel("time from the clean eye's centre (ps)", fontsize=8)
    axes[0].set_ylabel("ref - out (mV)", fontsize=8)
    fig.suptitle(f"rx_front through the 3 mm channel, {corner} corner, 127 bits of PRBS7", fontsize=9)
    fig.tight_layout()
    fig.savefig(folder / f"rx_front_ripple_{corner}.png")
    plt.close(fig)


if __name__ == "__main__":
    main()
