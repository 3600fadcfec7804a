"""Tests of the tables the model writes for the RTL's training (model/train.py; no simulation).

Run: python3 tests/test_model_tables.py (exits non-zero on a failure).
"""

import sys
import tempfile
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, stateye, train  # noqa: E402
from runner import run_tests

UI = 500e-12


class Bathtub:
    """A made-up eye: BER rises as a Gaussian tail from edges at +-210 ps around 700 ps, and with
    the threshold's distance from 0 (V) over 1 mV."""
    taus = np.arange(0.0, 2.5e-9, 1e-12)
    centre = 700e-12

    def ber(self, theta):
        x = np.abs(self.taus - self.centre)
        return np.minimum(0.5, stateye.gauss_tail((210e-12 - x) / 8e-12) + stateye.gauss_tail((150e-3 - abs(theta)) / 1e-3))


def setup(fraction=0.0, offset=0.0):
    clock = SimpleNamespace(ck0=900e-12, ck180=1400e-12)
    line = 1650e-12 + 9.8e-12 * np.arange(128)            # 9.8 ps a code, 1.24 ns of range
    deskew = SimpleNamespace(delay={"e": line, "o": line.copy()})
    trim = blocks.SlicerTrim(signed=np.array([-31, -16, 0, 16, 31]),
                             threshold=np.array([-60.3, -31.5, 0.0, 31.5, 60.3]) * 1e-3, lsb=60.3e-3 * 2 / 62)
    bits = train.Bits(whole=np.arange(16) % 4, fraction=np.full(16, fraction), offset=np.full((16, 2), offset))
    bits.fraction[0], bits.offset[0] = 0.0, 0.0
    return bits, clock, deskew, trim


def test_decided_position_steps_once_a_ui_and_o_is_one_later():
    bits, clock, deskew, trim = setup()
    t = train.tables(bits, clock, deskew, trim, Bathtub(), 0.0, 1e-3, Bathtub.centre)
    k = t.code_k[0]
    assert np.all(np.diff(k[0]) >= 0) and np.all(np.diff(k[1]) >= 0), "k never falls as the delay grows"
    assert k[1, 0] == k[0, 0] + 1, (k[0, 0], k[1, 0])      # ck180 is one UI after ck0: one bit later
    assert k.min() == 0 and t.code_k.max() <= 63
    # it steps where the added delay crosses a UI boundary of the eye window
    step = np.flatnonzero(np.diff(k[0]))[0] + 1
    tau = t.tau[0, 0]
    assert tau[step - 1] > Bathtub.centre + UI / 2 - 12e-12 and tau[step] < Bathtub.centre - UI / 2 + 12e-12, (tau[step - 1], tau[step])
    assert np.all(tau >= Bathtub.centre - UI / 2 - 1e-15) and np.all(tau < Bathtub.centre + UI / 2 + 1e-15)


def test_error_probability_low_at_the_centre_high_at_the_window_edges():
    bits, clock, deskew, trim = setup()
    t = train.tables(bits, clock, deskew, trim, Bathtub(), 0.0, 1e-3, Bathtub.centre)
    p, tau = t.code_perr[0, 0], t.tau[0, 0]
    assert np.all(p[np.abs(tau - Bathtub.centre) < 150e-12] < 1e-6)
    assert np.all(p[np.abs(tau - Bathtub.centre) > 240e-12] > 0.2)


def test_a_fractional_skew_moves_the_window_by_its_codes():
    bits, clock, deskew, trim = setup(fraction=0.3)
    t = train.tables(bits, clock, deskew, trim, Bathtub(), 0.0, 1e-3, Bathtub.centre)
    s0 = np.flatnonzero(np.diff(t.code_k[0, 0]))[0]
    s1 = np.flatnonzero(np.diff(t.code_k[1, 0]))[0]
    # bit 1 arrives 0.3 UI later, so its windows start 150 ps (about 15 codes) later, modulo a UI
    per_ui = UI / 9.8e-12
    assert abs((s1 - s0) % per_ui - 150e-12 / 9.8e-12) <= 1.5, (s0, s1)


def test_idle_ones_follow_the_threshold_and_offset():
    bits, clock, deskew, trim = setup(offset=-12e-3)
    t = train.tables(bits, clock, deskew, trim, Bathtub(), 0.0, 1e-3, Bathtub.centre)
    p = t.trim_pone[1, 0]
    pos, neg = p[:32], p[32:]
    assert np.all(np.diff(pos) <= 1e-15), "t5 = 0 raises the threshold: fewer ones"
    assert np.all(np.diff(neg) >= -1e-15), "t5 = 1 lowers it: more ones"
    # an offset of -12 mV (the slicer needs 12 mV less to read 1) reads ones at code 0, and the
    # ones fall through a half at the code whose threshold is +12 mV: about 6 LSB of t5 = 0
    assert p[0] > 0.999
    half = np.flatnonzero(pos < 0.5)[0]
    assert abs(trim.at(half) - 12e-3) < trim.lsb, (half, trim.at(half))
    assert train.ideal_trim(trim, -12e-3, 0.0) in (half - 1, half)


def test_tables_round_trip_in_the_interface_format():
    bits, clock, deskew, trim = setup(fraction=0.7, offset=5e-3)
    t = train.tables(bits, clock, deskew, trim, Bathtub(), 0.0, 1e-3, Bathtub.centre)
    with tempfile.TemporaryDirectory() as d:
        train.write_tables(t, d)
        back = train.read_tables(d)
        lines = (Path(d) / "code_perr.hex").read_text().split("\n")
    assert len(lines) == 16 * 2 * 128 + 1 and lines[-1] == ""
    assert all(x == x.lower() and len(x) <= 4 for x in lines[:-1])
    assert np.array_equal(back["skew.hex"], t.skew)
    assert np.array_equal(back["code_k.hex"], t.code_k)
    assert np.array_equal(back["code_perr.hex"], train.to_fixed(t.code_perr))
    assert back["trim_pone.hex"].shape == (16, 2, 64)
    # index (b*2 + L)*128 + c
    flat = np.array([int(x, 16) for x in lines[:-1]])
    assert flat[(5 * 2 + 1) * 128 + 77] == train.to_fixed(t.code_perr)[5, 1, 77]


def test_code_delay_is_the_deskew_line_in_ps_and_agrees_with_code_k():
    bits, clock, deskew, trim = setup(fraction=0.4)
    deskew.delay["o"] = deskew.delay["o"] + 3e-12       # the two lines apart, to see the index
    t = train.tables(bits, clock, deskew, trim, Bathtub(), 0.0, 1e-3, Bathtub.centre)
    with tempfile.TemporaryDirectory() as d:
        train.write_tables(t, d)
        back = train.read_tables(d)["code_delay.hex"]
        flat = [int(x, 16) for x in (Path(d) / "code_delay.hex").read_text().split()]
    assert len(flat) == 16 * 2 * 128
    assert flat[(7 * 2 + 0) * 128 + 100] == round(1650 + 9.8 * 100)      # ps, line e of bit 7 at code 100
    assert flat[(7 * 2 + 1) * 128 + 100] == round(1653 + 9.8 * 100)      # line o, 3 ps later
    assert np.array_equal(back, t.code_delay)
    # the stand-in's fallback without this file: 500 dk/dc ps a code, between the first and last
    # codes where k changes; the written delays must move the clock by the same slope
    k = t.code_k[3, 0]
    steps = np.flatnonzero(np.diff(k)) + 1
    slope_k = 500.0 * (k[steps[-1]] - k[steps[0]]) / (steps[-1] - steps[0])
    slope_d = (back[3, 0, 127] - back[3, 0, 0]) / 127
    assert abs(slope_k - slope_d) < 0.3, (slope_k, slope_d)


def test_probabilities_saturate_at_65535():
    assert list(train.to_fixed([0.0, 0.5, 0.99999, 1.0])) == [0, 32768, 65535, 65535]


def test_bits_are_fixed_by_the_seed_and_bit0_is_the_lanes():
    a, b = train.draw_bits("typ"), train.draw_bits("typ")
    assert np.array_equal(a.whole, b.whole) and np.array_equal(a.offset, b.offset)
    assert a.whole[0] == 0 and a.fraction[0] == 0 and np.all(a.offset[0] == 0)
    assert a.whole.min() >= 0 and a.whole.max() <= 3 and np.all((a.fraction >= 0) & (a.fraction < 1))
    assert np.std(a.offset[1:]) > 1e-3


HARNESS_OK = "\n".join(["some log line", "train_word_clocks = 1723", "train_error = 0"] +
                       [f"bit {b} code_e {10 + b} code_o {11 + b} trim_e {b} trim_o {32 + b}" for b in range(16)]) + "\n"


def test_harness_output_is_parsed():
    wc, err, codes, trims = train.parse_harness(HARNESS_OK)
    assert wc == 1723 and err == 0
    assert codes[3].tolist() == [13, 14] and trims[15].tolist() == [15, 47]


def test_harness_output_missing_a_bit_or_a_figure_fails():
    for bad in (HARNESS_OK.replace("bit 7 code_e", "bit 77 code_e"),
                "\n".join(l for l in HARNESS_OK.split("\n") if not l.startswith("bit 9 ")),
                HARNESS_OK.replace("train_error = 0", ""),
                HARNESS_OK + "train_word_clocks = 5\n"):
        try:
            train.parse_harness(bad)
        except Exception:
            continue
        raise AssertionError(f"accepted: {bad[:60]!r}")


def test_trim_table_mirrors_its_codes_and_takes_a_reversed_trim_as_it_is():
    measured = (-31, 0, 8, 16, 24, 31)
    rising = [-62e-3, 0.0, 16e-3, 32e-3, 48e-3, 62e-3]
    t = blocks.trim_table(measured, rising)
    assert list(t.signed) == [-31, -24, -16, -8, 0, 8, 16, 24, 31], t.signed
    assert abs(t.lsb - 2e-3) < 1e-12 and abs(t.at(32 | 16) + 32e-3) < 1e-12 and abs(t.at(12) - 24e-3) < 1e-12
    # the sign swapped in the cell: every code moves the threshold the other way
    t = blocks.trim_table(measured, [-x for x in rising])
    assert abs(t.lsb + 2e-3) < 1e-12 and abs(t.at(16) + 32e-3) < 1e-12 and abs(t.at(32 | 16) - 32e-3) < 1e-12


def test_trim_table_refuses_a_garbled_measurement():
    for bad in ([-62e-3, 0.0, 16e-3, 40e-3, 32e-3, 62e-3],        # not monotonic
                [-62e-3, 0.0, 16e-3, 32e-3, 48e-3, 0.199]):       # at the search's edge
        try:
            blocks.trim_table((-31, 0, 8, 16, 24, 31), bad)
        except blocks.spice.SimError:
            continue
        raise AssertionError(f"trim_table took {bad}")


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())
