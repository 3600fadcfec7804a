"""Tests of the model's eyes (model/stateye.py) on made-up pulses (no simulation).

Run: python3 tests/test_model_stateye.py (exits non-zero on a failure).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import pulse, stateye  # noqa: E402
from model.lane import UI, Waves  # noqa: E402
from runner import run_tests

DT = 1e-12
LEAD = 500


def smooth_pulse(cursors, width=UI, rise=120e-12, n=6000):
    """A pulse on a 1 ps grid (launch at index LEAD): a sum of raised-cosine-edged bits of height
    cursors[j] starting at j UI (j = 0 the main bit), in A."""
    t = (np.arange(n) - LEAD) * DT
    p = np.zeros(n)
    for j, c in enumerate(cursors):
        a = np.clip((t - j * width) / rise, 0, 1)
        b = np.clip((t - j * width - width) / rise, 0, 1)
        p += c * (0.5 - 0.5 * np.cos(np.pi * a) - (0.5 - 0.5 * np.cos(np.pi * b)))
    return p


def model(g_curve=False, zero_aggressors=False):
    """A PulseModel: victim 200 uA with ISI of 15 % and -6 %, two aggressors of 8 % and -3 %."""
    u_v = smooth_pulse([200e-6, 30e-6, -12e-6])
    u_a = np.zeros_like(u_v) if zero_aggressors else smooth_pulse([16e-6, -6e-6])
    i_dc = np.linspace(-400e-6, 400e-6, 801)
    v_dc = 1000.0 * i_dc if not g_curve else 1100.0 * i_dc - 4e8 * i_dc ** 3 + 0.002
    return pulse.PulseModel(dt=DT, lead=LEAD, u_v=u_v, u_a1=u_a, u_a2=u_a.copy(), u_r=-2 * u_a,
                            i_mid=1e-6, i_dc=i_dc, v_dc=v_dc)


def every_pattern():
    """Three streams whose joint windows hold every combination that the pulses above can see:
    the victim a de Bruijn sequence of order 4 (period 16), the aggressors sequences of periods 5
    and 7 holding every 2-bit window; 16 x 5 x 7 = 560 bits hold every joint window (coprime)."""
    v = np.array([int(c) for c in "0000100110101111"])
    a = np.array([int(c) for c in "00110"])
    b = np.array([int(c) for c in "0001011"])
    n = 560 + 40
    k = np.arange(n)
    return v[k % 16], a[k % 5], b[k % 7]


def deterministic(pm, agg_delay=0.0):
    v, a, b = every_pattern()
    n_bits = len(v)
    launches = 1e-9 + UI * np.arange(n_bits)
    n = int((launches[-1] + 3e-9) / DT)
    wave = stateye.replay(pm, launches, 2.0 * v - 1, 0.0, n, aggressors=(2.0 * a - 1, 2.0 * b - 1), agg_delay=agg_delay)
    slots = [(launches[k], int(v[k])) for k in range(20, n_bits - 10)]
    return Waves.eye(stateye.ReplayWaves(np.arange(n) * DT, wave), slots)


def statistical_support(pm, theta=0.0, phases=None, du=0.02e-6):
    taus = np.arange(0.0, 0.75e-9, 1e-12)
    eye = stateye.stat_eye(pm, taus, 0.0, 0.0, du=du, dv=0.05e-3, phases=phases)
    lo, hi = eye.opening(1e-300)              # BER exactly 0: the worst patterns' bounds
    h = np.nan_to_num(hi - lo, nan=0.0)
    b = eye.ber(theta)
    is_open = b < 1e-300
    return float(h.max()), eye.taus[is_open], eye


def test_noise_off_statistical_eye_equals_the_deterministic_eye():
    """At one alignment of the aggressors (launched with the victim, and 180 ps after it), the
    statistical path's eye with noise and jitter off (where BER > 0) is the deterministic replay's
    of a stimulus holding every pattern, measured by the lane's own eye function."""
    for g_curve, delay in ((False, 0.0), (True, 0.0), (True, 180e-12)):
        pm = model(g_curve)
        det = deterministic(pm, delay)
        h, open_taus, _ = statistical_support(pm, theta=0.0, phases=[delay])
        # bins: each cursor rounded to 0.02 uA (11 cursors: 0.11 uA, 0.12 mV at most), v to 0.05 mV
        assert abs(det.height - h) < 0.2e-3, (g_curve, delay, det.height, h)
        width = open_taus[-1] - open_taus[0] + 1e-12
        assert abs(det.width - width) < 2.5e-12, (g_curve, delay, det.width, width)


def test_every_alignment_is_at_least_as_closed_as_each_one():
    pm = model(True)
    h_all, _, _ = statistical_support(pm, du=0.05e-6)
    for delay in (0.0, 180e-12, 375e-12):
        assert h_all <= deterministic(pm, delay).height + 0.4e-3, (delay, h_all)


def test_worst_case_matches_the_support():
    pm = model(True)
    taus = np.arange(0.0, 0.75e-9, 1e-12)
    lo1, hi0 = stateye.worst_case(pm, taus)
    h_wc = float(np.max(lo1 - hi0))
    h, _, _ = statistical_support(pm, du=0.05e-6)
    # 8 alignments, each cursor rounded to 0.05 uA (11 cursors: 0.3 mV at most), v to 0.05 mV
    assert abs(h_wc - h) < 0.4e-3, (h_wc, h)


def test_noise_alone_gives_the_gaussian_tail():
    """One cursor, no ISI, no crosstalk, linear receiver: BER = Q((c0 - |theta - v_mid|)/sigma)/2 + ..."""
    pm = model(zero_aggressors=True)
    pm.u_v = smooth_pulse([200e-6])
    sigma = 30e-3
    taus = np.arange(0.2e-9, 0.5e-9, 1e-12)
    eye = stateye.stat_eye(pm, taus, sigma, 0.0, du=0.02e-6, dv=0.5e-3, phases=[0.0])
    r = int(np.argmin(np.abs(eye.taus - 0.35e-9)))   # the flat top of the bit
    c0 = pm.u_v[LEAD + 350] * 1000.0
    mid = pm.i_mid * 1000.0
    for theta in (0.0, 0.05, -0.08):
        want = 0.5 * stateye.gauss_tail((mid + c0 - theta) / sigma) + 0.5 * stateye.gauss_tail((theta - mid + c0) / sigma)
        got = eye.ber(theta)[r]
        assert abs(np.log10(got) - np.log10(want)) < 0.02, (theta, got, want)


def test_jitter_widens_nothing_when_absent_and_narrows_the_bathtub():
    pm = model()
    taus = np.arange(0.0, 0.65e-9, 1e-12)
    e0 = stateye.stat_eye(pm, taus, 2e-3, 0.0, du=0.2e-6, phases=[0.0])
    e3 = stateye.stat_eye(pm, taus, 2e-3, 3e-12, du=0.2e-6, phases=[0.0])
    ed = stateye.stat_eye(pm, taus, 2e-3, 3e-12, offsets=(-10e-12, 10e-12), du=0.2e-6, phases=[0.0])
    w = [np.subtract(*e.edges(0.0, 1e-12, 0.31e-9)[::-1]) for e in (e0, e3, ed)]
    assert w[0] > w[1] > w[2], w
    # a Gaussian jitter of 3 ps takes about 2 x 7 x 3 ps at 1e-12 off the width (less: the slope is finite)
    assert 20e-12 < w[0] - w[1] < 45e-12, w
    # dual-Dirac: 20 ps more
    assert abs((w[1] - w[2]) - 20e-12) < 3e-12, w


def test_replay_of_the_lane_bench_uses_the_inverted_aggressors():
    pm = model()
    v, _, _ = every_pattern()
    launches = 1e-9 + UI * np.arange(len(v))
    n = int((launches[-1] + 3e-9) / DT)
    a = stateye.replay(pm, launches, 2.0 * v - 1, 0.0, n)
    b = stateye.replay(pm, launches, 2.0 * v - 1, 0.0, n, aggressors=(1 - 2.0 * v, 1 - 2.0 * v))
    # u_r = -2 u_a: the lane bench's crosstalk is both aggressors sending the victim's inverse
    assert np.max(np.abs(a - b)) < 1e-9, np.max(np.abs(a - b))


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())
