"""Tests of the pulse model's equations (model/pulse.py) against hand values (no simulation).

Run: python3 tests/test_model_pulse.py (exits non-zero on a failure).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import pulse  # noqa: E402
from model.pulse import GRID  # noqa: E402
from runner import run_tests

UI = 500e-12
G_TX = 1e-5          # S: a driver of 100 kOhm
Z_IN = 20.0          # ohm


class FlatFront:
    """A front end with a flat Z_T of 1 kOhm, Zin 20 Ohm and a linear DC curve."""
    f = GRID.f
    zin = np.full(len(GRID.f), Z_IN, complex)
    zt = np.full(len(GRID.f), 1000.0, complex)
    y_tx = np.full(len(GRID.f), G_TX, complex)
    i_dc = np.linspace(-4e-4, 4e-4, 81)
    v_dc = 1000.0 * i_dc


def test_channel_dc_transfer_is_the_hand_divider():
    """At DC the victim's Norton current splits between the driver's conductance and the path of
    wire (1 Ohm), line (Rdc 3 mm = 25.64 Ohm: 1/(5e7 S/m x 2.34 um x 1 um) x 3 mm), wire (1 Ohm)
    and Zin (20 Ohm); no DC reaches the victim from an aggressor."""
    f = GRID.f[:3]
    h = pulse.transfers(f, pulse.line_y(f), np.full(3, G_TX), np.full(3, Z_IN))
    r_line = 3e-3 / (5e7 * 2.34e-6 * 1e-6)
    g_path = 1.0 / (1.0 + r_line + 1.0 + Z_IN)
    want = g_path / (g_path + G_TX)
    assert abs(h["v"][0] - want) < 1e-6, (h["v"][0], want)
    assert abs(h["a1"][0]) < 1e-9 and abs(h["a2"][0]) < 1e-9, (h["a1"][0], h["a2"][0])
    # the line is symmetric: both aggressors couple alike at every frequency
    h = pulse.transfers(GRID.f, pulse.line_y(GRID.f), FlatFront.y_tx, FlatFront.zin)
    assert np.max(np.abs(h["a1"] - h["a2"])) < 1e-9


def test_pulse_area_and_peak_against_hand_values():
    """A clean 0.4 mA step through the line into a flat 1 kOhm front end: the symbol pulse's area is
    (dI/2) UI H(0); a long symbol (4 ns) settles to (dI/2) H(0), and the 500 ps one's peak overshoots
    that by less than the line's reflection at 20 Ohm allows (under 15 %)."""
    step = np.clip((np.arange(2100) - 200) / 30.0, 0, 1)      # 30 ps ramp from its launch
    d_i = 0.4e-3
    q = pulse.spectrum(pulse.symbol_pulse(step, d_i, UI))
    h = pulse.transfers(GRID.f, pulse.line_y(GRID.f), FlatFront.y_tx, FlatFront.zin)
    u = pulse.waveform(q * h["v"])
    area = u.sum() * GRID.dt
    want = d_i / 2 * UI * h["v"][0].real
    assert abs(area / want - 1) < 1e-6, (area, want)
    assert 1.0 < u.max() / (d_i / 2 * h["v"][0].real) < 1.15, (u.max(), d_i / 2)
    long = pulse.waveform(pulse.spectrum(pulse.symbol_pulse(step, d_i, 4e-9)) * h["v"])
    plateau = long[pulse.PULSE_LEAD + 3000]
    assert abs(plateau / (d_i / 2 * h["v"][0].real) - 1) < 1e-3, (plateau, d_i / 2)
    # launched at index PULSE_LEAD: nothing arrives before the launch (the line's delay is > 0)
    assert np.max(np.abs(u[:pulse.PULSE_LEAD])) < 0.01 * u.max()


def test_norton_current_is_recovered_from_pin_current_and_voltage():
    """A Norton source i_N in parallel with y = G + jwC (50 fF) into a load: the pin current is
    i_N - y v; norton() takes i_N back from it."""
    t = GRID.t
    i_n = 2e-4 * np.clip((t - 1e-9) / 40e-12, 0, 1)
    v = 8e-3 * (1 - np.exp(-np.clip(t - 1.02e-9, 0, None) / 60e-12))
    y = G_TX + 2j * np.pi * GRID.f * 50e-15
    i_out = i_n - np.cumsum(pulse.waveform(y * pulse.spectrum(np.diff(v, prepend=0.0))))
    got = pulse.norton(i_out, v, y)
    k = t < 8e-9
    assert np.max(np.abs(got[k] - (i_n[k] - i_n[0]))) < 1e-3 * 2e-4, np.max(np.abs(got[k] - i_n[k]))


def test_unit_step_averages_rise_and_mirrored_fall():
    t = np.arange(6000) * 1e-12
    rise = np.clip((t - 1.0e-9) / 40e-12, 0, 1)
    fall = np.clip((t - 3.0e-9) / 60e-12, 0, 1)
    i = -2e-4 + 4e-4 * rise - 4e-4 * fall
    s, d = pulse.unit_step(i, 1.0e-9, 3.0e-9)
    assert abs(d - 4e-4) < 1e-12
    assert abs(s[0]) < 1e-12 and abs(s[-1] - 1) < 1e-12
    k = 200 + 20                                  # 20 ps after the launch edge
    assert abs(s[k] - 0.5 * (20 / 40 + 20 / 60)) < 1e-9, s[k]


def test_receiver_curve_extends_straight_and_inverts():
    i_dc = np.linspace(-3e-4, 3e-4, 61)
    v_dc = 1000 * i_dc - 1e8 * i_dc ** 3
    assert abs(pulse.receiver(0.0, i_dc, v_dc)) < 1e-12
    s_hi = (v_dc[-1] - v_dc[-2]) / (i_dc[-1] - i_dc[-2])
    assert abs(pulse.receiver(4e-4, i_dc, v_dc) - (v_dc[-1] + 1e-4 * s_hi)) < 1e-12
    for u in (-2.5e-4, 1e-5, 2e-4):
        assert abs(pulse.receiver_inverse(pulse.receiver(u, i_dc, v_dc), i_dc, v_dc) - u) < 2e-7


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())
