"""Tests of the link model's printed figures (model/link.py figures(); no simulation).

The eye here is made up, with bathtub edges known by construction, so that the figures' definitions
(timing_margin_ui: twice the smaller distance from the trained sampling instant to the 1e-12 bathtub
edges at the trained threshold, the least over the 32 slicers, 0 where the bathtub is closed) are
checked against hand values.

Run: python3 tests/test_model_figures.py (exits non-zero on a failure).
"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, link, train  # noqa: E402
from runner import run_tests

UI = 500e-12
LAG = (0.0, 0.0)                          # no edge timing beyond the pulses'
OFFSETS = {"a rise": 0.0, "a fall": 0.0}


class SquareEye:
    """A made-up statistical eye: BER 1e-20 inside [lo, hi] and 0.5 outside, for any threshold within
    +-open_v (V) of 0; 0.5 everywhere beyond. Its 1e-12 bathtub edges are lo and hi (to the 1 ps grid)."""

    def __init__(self, lo=450e-12, hi=900e-12, open_v=50e-3):
        self.taus = np.arange(0.0, 2.0e-9, 1e-12)
        self.lo, self.hi, self.open_v = lo, hi, open_v

    def ber(self, theta):
        inside = (self.taus >= self.lo) & (self.taus <= self.hi) & (abs(theta) < self.open_v)
        return np.where(inside, 1e-20, 0.5)

    edges = link.stateye.StatEye.edges

    def height(self, level):
        return 2 * self.open_v, 0.5 * (self.lo + self.hi)


def setup(tau_e, tau_o, offset=0.0):
    """32 slicers: every slicer of every bit samples at tau_e (line e) or tau_o (line o) at its
    trained code; bit 5's slicer_o at tau_o + 100 ps (the worst). Thresholds: trim code 0 at 0 V."""
    trim = blocks.SlicerTrim(signed=np.array([-31, 0, 31]), threshold=np.array([-60e-3, 0.0, 60e-3]),
                             lsb=120e-3 / 62)
    tau = np.zeros((16, 2, 128))
    tau[:, 0, :], tau[:, 1, :] = tau_e, tau_o
    tau[5, 1, 40] = tau_o + 100e-12
    tab = SimpleNamespace(tau=tau)
    codes = np.full((16, 2), 40)
    tr = SimpleNamespace(word_clocks=1800, error=0, codes=codes, trims=np.zeros((16, 2), int))
    bits = train.Bits(whole=np.zeros(16, int), fraction=np.zeros(16), offset=np.full((16, 2), offset))
    m = SimpleNamespace(trim=trim, ac=SimpleNamespace(noise_v=1e-3))
    pm = SimpleNamespace(g=lambda u: 0.0)
    lane = SimpleNamespace(log=lambda text: None)
    return lane, m, pm, bits, tab, tr


def test_timing_margin_is_twice_the_nearer_edge_at_the_worst_slicer():
    eye = SquareEye()                                   # edges 450 and 900 ps
    lane, m, pm, bits, tab, tr = setup(tau_e=675e-12, tau_o=700e-12)
    fig = link.figures(lane, m, pm, 675e-12, eye, 0.08, bits, tab, tr, LAG, OFFSETS)
    # bit 5 slicer_o at 800 ps: 350 ps to the left edge, 100 ps to the right: 2 x 100 ps = 0.4 UI
    assert abs(fig["timing_margin_ui"] - 0.4) < 0.005, fig["timing_margin_ui"]
    assert abs(fig["eye_width_1e12_ui"] - 0.9) < 0.005, fig["eye_width_1e12_ui"]
    assert abs(fig["eye_height_1e12_mv"] - 100.0) < 1e-9, fig["eye_height_1e12_mv"]


def test_timing_margin_is_zero_where_a_bathtub_is_closed():
    eye = SquareEye()
    lane, m, pm, bits, tab, tr = setup(tau_e=675e-12, tau_o=700e-12)
    tab.tau[9, 0, 40] = 1.2e-9                         # bit 9's slicer_e samples outside its eye
    fig = link.figures(lane, m, pm, 675e-12, eye, 0.08, bits, tab, tr, LAG, OFFSETS)
    assert fig["timing_margin_ui"] == 0.0 and fig["eye_width_1e12_worst_ui"] == 0.0, fig


def test_a_threshold_outside_the_vertical_opening_closes_every_bathtub():
    eye = SquareEye(open_v=50e-3)
    lane, m, pm, bits, tab, tr = setup(tau_e=675e-12, tau_o=675e-12, offset=60e-3)
    bits.offset[0] = 0.0                               # bit 0 (the lane's) has no offset
    fig = link.figures(lane, m, pm, 675e-12, eye, 0.08, bits, tab, tr, LAG, OFFSETS)
    assert fig["timing_margin_ui"] == 0.0, fig["timing_margin_ui"]
    assert abs(fig["trim_residual_max_mv"] - 60.0) < 1e-9, fig["trim_residual_max_mv"]


def test_a_training_that_ends_on_its_error_flag_never_completes():
    eye = SquareEye()
    lane, m, pm, bits, tab, tr = setup(tau_e=675e-12, tau_o=700e-12)
    fig = link.figures(lane, m, pm, 675e-12, eye, 0.08, bits, tab, tr, LAG, OFFSETS)
    assert fig["train_word_clocks"] == 1800 and fig["train_error"] == 0, fig
    tr.error = 1
    fig = link.figures(lane, m, pm, 675e-12, eye, 0.08, bits, tab, tr, LAG, OFFSETS)
    # the count up to the flag stays apart; the training's figure is the counter's full count
    assert fig["train_word_clocks"] == train.WORDS_NEVER == 65535, fig["train_word_clocks"]
    assert fig["train_stop_word_clocks"] == 1800 and fig["train_error"] == 1, fig


def test_duty_distortion_keeps_its_sign_and_the_spread_does_not():
    eye = SquareEye()
    lane, m, pm, bits, tab, tr = setup(tau_e=675e-12, tau_o=700e-12)
    shifts = {1: ("rise", 0.0), 2: ("fall", 0.0), 3: ("rise", -8e-12), 4: ("fall", 3e-12)}
    swapped = {1: ("fall", 0.0), 2: ("rise", 0.0), 3: ("fall", -8e-12), 4: ("rise", 3e-12)}
    late_fall = link.figures(lane, m, pm, 675e-12, eye, 0.08, bits, tab, tr, (2e-12, 14e-12),
                             link.edge_offsets((2e-12, 14e-12), shifts))
    late_rise = link.figures(lane, m, pm, 675e-12, eye, 0.08, bits, tab, tr, (14e-12, 2e-12),
                             link.edge_offsets((14e-12, 2e-12), swapped))
    assert abs(late_fall["dcd_ps"] - 12.0) < 1e-9 and abs(late_rise["dcd_ps"] + 12.0) < 1e-9
    # offsets 2, 14, -6, 17 ps against 14, 2, 17, -6 ps: a spread of 23 ps either way
    assert abs(late_fall["edge_dj_ps"] - 23.0) < 1e-9 and abs(late_rise["edge_dj_ps"] - 23.0) < 1e-9


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())
