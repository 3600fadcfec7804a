#!/usr/bin/env python3
"""Tests of the interposer channel model (model/channel.py) and its generated ladder lane/chan3mm.sp.

Plain functions named test_*: `python3 tests/test_channel.py` runs them all and exits non-zero if one
fails (pytest is not installed here; `python3 -m pytest tests/test_channel.py` collects the same
functions where it is). The ngspice tests fail, never skip, when ngspice is missing.
"""

import os
import sys
import tempfile
import traceback

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import channel as ch  # noqa: E402

XS = ch.CrossSection()


def test_continuous_s21_at_1ghz():
    """The specification's 2 dB at 1 GHz: victim alone in 50 ohm, aggressors in 50 ohm."""
    fig = ch.figures(XS)
    assert abs(fig["s21_victim_db"] - ch.S21_TARGET_DB) <= ch.S21_TOL_DB, fig
    # the clock line in its shielded geometry is meant to lose the same 2 dB
    assert abs(fig["s21_clock_db"] - ch.S21_TARGET_DB) <= ch.S21_TOL_DB, fig


def test_width_is_the_solved_width():
    """The stated width sits on the 0.01 um grid next to the width solved for -2.0 dB."""
    assert abs(ch.solve_width(XS) - XS.w) <= 0.005e-6


def test_networks_passive_reciprocal():
    f = np.logspace(7, 10, 16)
    data = ch.network(XS, "data", f)
    clock = ch.network(XS, "clock", f)
    assert data.nports == 6 and clock.nports == 2
    assert data.port_names == ["a1", "v1", "a2", "a1o", "v1o", "a2o"]
    assert clock.port_names == ["ck", "cko"]
    for net in (data, clock):
        assert net.is_reciprocal()
        assert np.max(np.linalg.svd(net.s, compute_uv=False)) <= 1.0 + 1e-9


def test_pulse_response_is_the_s21_pulse():
    """The nodal pulse (every port in 50 ohm) equals the pulse made directly from S21 V_s/2."""
    n, dt = 4096, 1e-12
    t, vs, v = ch.pulse_response(XS, n=n, dt=dt)
    f = np.fft.rfftfreq(n, dt)
    s21 = ch.sparams(XS, "data", f)[:, 4, 1]
    v_s = np.fft.irfft(np.fft.rfft(vs) * s21 / 2.0, n)
    assert np.max(np.abs(v - v_s)) <= 1e-6 * np.max(np.abs(v_s))


def test_committed_ladder_equals_generator():
    """lane/chan3mm.sp is exactly what the generator writes now (it can't drift from its generator)."""
    with open(ch.LADDER_PATH) as fh:
        committed = fh.read()
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "chan3mm.sp")
        ch.write_ladder(path, XS)
        with open(path) as fh:
            fresh = fh.read()
    assert committed == fresh, "lane/chan3mm.sp differs from `python3 model/channel.py`'s output"
    assert committed.startswith("* lane/chan3mm.sp -- GENERATED FILE: do not edit by hand.")


def test_ladder_element_names_unique():
    """No element name is used twice inside a subcircuit (ngspice would not always say so)."""
    seen, sub = set(), None
    for line in ch.ladder_text(XS).splitlines():
        if line.startswith(".subckt"):
            seen, sub = set(), line.split()[1]
        elif line and line[0] in "RLCK":
            name = line.split()[0].lower()
            assert name not in seen, f"{name} twice in {sub}"
            seen.add(name)


def test_ladder_in_ngspice():
    """Regenerate the ladder in a temporary folder and run the check: |S21| at 1 GHz from ngspice .ac
    within -2.0 +- 0.1 dB, pulse within 5 % of the continuous model's FFT pulse."""
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "chan3mm.sp")
        ch.write_ladder(path, XS)
        ok, fig, _ = ch.check(path, XS, verbose=False)
    assert abs(fig["s21_1g_ladder_db"] - ch.S21_TARGET_DB) <= ch.S21_TOL_DB, fig
    assert fig["pulse_disagreement_pct"] <= ch.PULSE_LIMIT_PCT, fig
    assert ok, fig


def test_check_fails_on_a_broken_ladder():
    """A ladder that ngspice can't run makes the check raise, never pass."""
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "chan3mm.sp")
        text = ch.ladder_text(XS).replace(".ends chan3mm_data", "", 1)
        with open(path, "w") as fh:
            fh.write(text)
        try:
            ch.check(path, XS, verbose=False)
        except RuntimeError:
            return
        raise AssertionError("check passed on a ladder with a missing .ends")


def main():
    tests = [(k, v) for k, v in sorted(globals().items()) if k.startswith("test_") and callable(v)]
    failed = 0
    for name, fn in tests:
        try:
            fn()
            print(f"PASS {name}")
        except Exception:                                   # any error is a failure
            failed += 1
            print(f"FAIL {name}")
            traceback.print_exc()
    print(f"{len(tests) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
