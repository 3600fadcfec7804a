"""Tests of the lane script's measures on made-up waveforms (no simulation).

Run: python3 tests/test_lane_measures.py (exits non-zero on a failure).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import prbs  # noqa: E402
from model.lane import UI, T_FIRST, Waves, crossings, netlist_nodes  # noqa: E402
from runner import run_tests


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:]), "PRBS7 repeats every 127 bits"
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], k)) for k in range(1, 127)), "no shorter period"
    assert bits[:127].sum() == 64, "64 ones and 63 zeros a period"
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate([[2], bits[:127], [2]])) != 0))
    assert runs.max() == 7, "the longest run of a 7-bit PRBS is 7"


def test_prbs7_seed_checked():
    for seed in (0, 128):
        try:
            prbs.prbs7(10, seed)
        except ValueError:
            continue
        raise AssertionError(f"seed {seed} was taken")


def test_align_finds_phase_and_counts_errors():
    pattern = prbs.prbs7(127)
    stream = pattern[(np.arange(300) + 40) % 127].copy()
    assert prbs.align(stream) == (40, 0)
    stream[[5, 77, 201]] ^= 1
    assert prbs.align(stream) == (40, 3)


def test_align_refuses_short_streams():
    try:
        prbs.align(np.zeros(100, dtype=np.uint8))
    except ValueError:
        return
    raise AssertionError("100 bits were aligned")


def test_crossings_interpolate_both_ways():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(t, y, 0.25, +1), [0.25, 2.25])
    assert np.allclose(crossings(t, y, 0.25, -1), [1.75])
    assert np.allclose(crossings(t, y, 0.25, 0), [0.25, 1.75, 2.25])


def nrz(bits, delay, rise, amplitude, t):
    """A band-limited NRZ wave: bit k starts at T_FIRST + k UI + delay, edges of width `rise`."""
    y = np.full(t.shape, -amplitude if not bits[0] else amplitude)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = T_FIRST + k * UI + delay
            step = np.clip((t - start) / rise, 0, 1)
            y += (2 * amplitude if bits[k] else -2 * amplitude) * step
    return y


def eye_case(offset=0.0):
    """200 bits of PRBS7 as ref - out (+-0.2 V, 100 ps edges, 300 ps late, `offset` added), read
    through Waves, with the slots of bits 10 to 189."""
    bits = prbs.prbs7(200)
    t = np.arange(0, T_FIRST + 200 * UI, 1e-12)
    diff = nrz(bits, 300e-12, 100e-12, 0.2, t) + offset
    raw = {"time": t, "v(ref)": diff / 2 + 0.8, "v(out)": -diff / 2 + 0.8}
    w = Waves(raw, 1.2, {"ref": "v(ref)", "out": "v(out)"})
    return w, [(T_FIRST + k * UI, int(b)) for k, b in enumerate(bits) if 10 <= k < 190]


def test_eye_of_a_clean_nrz():
    w, slots = eye_case()
    eye = w.eye(slots)
    assert abs(eye.height - 0.4) < 1e-3, eye.height
    assert abs(eye.width - UI) < 3e-12, eye.width                      # zero crossing to zero crossing
    assert abs(eye.centre - (300e-12 + 50e-12 + UI / 2)) < 3e-12, eye.centre


def test_eye_width_at_the_threshold():
    w, slots = eye_case(offset=0.1)                                      # 100 mV off the threshold
    eye = w.eye(slots)
    assert abs(eye.height - 0.4) < 1e-3, eye.height                    # the height ignores the threshold
    assert abs(eye.width - (UI - 50e-12)) < 3e-12, eye.width            # 0 V crosses the ramps 25 ps off


def test_eye_closed_by_a_wrong_bit():
    w, slots = eye_case()
    slots[50] = (slots[50][0], 1 - slots[50][1])                          # a label that the wave contradicts
    eye = w.eye(slots)
    assert eye.height <= 0 and eye.width == 0, (eye.height, eye.width)


def test_netlist_nodes_flattens_and_leaves_out_resistor_only_nodes():
    """The lane's transient holds every node of the lane at its operating point except those that
    only the kit's resistors touch (KLU has no diagonal element for them)."""
    import tempfile
    cells = """* made-up cells
.subckt ladder top bot vdd vss
XR1 top mid vss rppd w=0.5u l=10u     ; only resistors touch mid
XR2 mid bot vss rppd w=0.5u l=10u
XM1 bot top vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt pair a vdd vss
Xl1 a n1 vdd vss ladder
Xl2 a gnd vdd vss ladder              ; gnd is node 0
C1 n1 vss 2f
L1 a x 1n                             ; x: only an inductor and a source
V1 x 0 0
.ends
"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cells.sp"
        path.write_text(cells)
        found = netlist_nodes([path], ["Xtop in vdd 0 pair", "Vin in 0 0.5"], "xtop.")
    # in is the top's, the ladders' mid nodes only resistors touch, x only L1 and V1, gnd is node 0
    assert found == {"xtop.n1"}, found


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())
