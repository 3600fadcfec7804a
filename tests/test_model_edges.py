"""Tests of the replay's edge responses (model/edges.py), the edges' timing that the statistical eye
takes (model/link.py, model/stateye.py) and the kinds of edge of ser8's run (model/lane.py), on
made-up waveforms (no simulation).

Run: python3 tests/test_model_edges.py (exits non-zero on a failure).
"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import edges, link, stateye  # noqa: E402
from model.lane import UI, crossings, stream_edges  # noqa: E402
from runner import run_tests
from test_model_stateye import model  # noqa: E402

DT = 1e-12
LEAD = edges.LEAD
N = LEAD + int(round(edges.TAIL / DT)) + 1
TAU = (np.arange(N) - LEAD) * DT
PATTERN = np.array([int(c) for c in "0000100110101111000101100111010000110"])


def step(delay=0.0, rise=150e-12, size=0.4):
    """A raised-cosine step of `size` V, starting `delay` after the launch and `rise` long."""
    x = np.clip((TAU - delay) / rise, 0, 1)
    return size * (0.5 - 0.5 * np.cos(np.pi * x))


def responses(rise, fall, v0=-0.2):
    return edges.EdgeResponses(dt=DT, lead=LEAD, v0=v0, rise=rise, fall=fall)


def kind(bits, k):
    """(edge, slot parity, whether the bit before stands alone) of bit k's edge (zeros before)."""
    before = [0, 0] + list(bits)
    return ("rise" if bits[k] else "fall", k % 2, before[k] != before[k + 1])


def replay(er, bits=PATTERN, delay=None):
    """The replay of `bits` launched UI apart from 1 ns, each edge shifted by delay[its kind]."""
    launches = 1e-9 + UI * np.arange(len(bits))
    n = int((launches[-1] + 3e-9) / DT)
    shifts = [(delay or {}).get(kind(bits, k), 0.0) for k in range(len(bits))]
    return launches, edges.replay(er, launches, bits, shifts, n)


def crossing_offsets(launches, v, bits, level=0.0):
    """{(edge, slot parity, bit before alone): [crossing - launch]} of every edge of the replay."""
    t = np.arange(len(v)) * DT
    out = {}
    for direction in (+1, -1):
        for x in crossings(t, v, level, direction):
            k = int(np.argmin(np.where(launches < x, x - launches, np.inf)))
            alone = k >= 2 and bits[k - 2] != bits[k - 1]
            out.setdefault(("rise" if direction > 0 else "fall", k % 2, alone), []).append(x - launches[k])
    return out


def test_a_linear_path_replays_as_its_step_superposed():
    """R = s, F = -s: equation (1) is the linear superposition sum_k (b_k - b_k-1) s(t - t_k)."""
    s = step()
    launches, v = replay(responses(s, -s))
    t = np.arange(len(v)) * DT
    want = np.full(len(v), -0.2)
    previous = 0
    for t_k, b in zip(launches, PATTERN):
        want += (b - previous) * np.interp(t - t_k, TAU, s, left=0.0, right=s[-1])
        previous = b
    assert np.max(np.abs(v - want)) < 1e-9, np.max(np.abs(v - want))


def test_a_late_falling_edge_shows_and_a_swapped_one_shows_the_other_way():
    s = step()
    launches, v = replay(responses(s, -step(delay=12e-12)))
    got = crossing_offsets(launches, v, PATTERN)
    rise = np.concatenate([x for k, x in got.items() if k[0] == "rise"])
    fall = np.concatenate([x for k, x in got.items() if k[0] == "fall"])
    # a lone bit crosses at the step's half swing only when the level before it has settled: both
    # directions see the same patterns, so the difference is the delay alone
    assert abs((np.mean(fall) - np.mean(rise)) - 12e-12) < 0.5e-12, (np.mean(fall) - np.mean(rise)) * 1e12
    launches, v = replay(responses(step(delay=12e-12), -s))
    got = crossing_offsets(launches, v, PATTERN)
    rise = np.concatenate([x for k, x in got.items() if k[0] == "rise"])
    fall = np.concatenate([x for k, x in got.items() if k[0] == "fall"])
    assert abs((np.mean(fall) - np.mean(rise)) + 12e-12) < 0.5e-12, (np.mean(fall) - np.mean(rise)) * 1e12


def test_launch_delays_move_only_their_own_kind_of_edge():
    s = step(rise=60e-12)                     # settles within a bit: no ISI, so only the delays move
    delay = {("rise", 1, True): -8e-12, ("fall", 0, False): 5e-12}
    launches, v0 = replay(responses(s, -s))
    launches, v1 = replay(responses(s, -s), delay=delay)
    a, b = crossing_offsets(launches, v0, PATTERN), crossing_offsets(launches, v1, PATTERN)
    assert set(a) == set(b) and len(a) == 8, sorted(a)
    for kind in a:
        moved = np.mean(b[kind]) - np.mean(a[kind])
        assert abs(moved - delay.get(kind, 0.0)) < 0.2e-12, (kind, moved * 1e12)


def test_edge_responses_come_back_from_a_run_of_one_rise_and_one_fall():
    """A made-up tx_step run: v_s = V0 + R(t - r) + F(t - f), R and F unequal, each settling with
    a tail of the shape the model's own steps have, R's of the model's size and F's larger; from_runs
    returns R and F, and F ends at -R."""
    r, f, t_end = 1.0e-9, 3.0e-9, 5.0e-9
    tail_shape = np.exp(-np.clip(TAU, 0, None) / 0.8e-9) * (TAU > 0)
    r_true = step(size=0.39) - 0.006 * tail_shape
    f_true = -step(delay=9e-12, rise=180e-12, size=0.39) + 0.010 * tail_shape
    m_rise = step(size=0.38) - 0.006 * tail_shape          # the model: R's tail, and F's shape at a
    m_fall = -m_rise                                        # smaller size (equation 5 scales it)
    t = np.arange(0.4e-9, t_end, DT)
    v0 = -0.195
    v_s = v0 + np.interp(t - r, TAU, r_true, left=0.0, right=r_true[-1]) + \
        np.interp(t - f, TAU, f_true, left=0.0, right=f_true[-1])
    er = edges.from_runs(t, v_s, r, f, m_rise, m_fall)
    assert abs(er.v0 - v0) < 1e-12
    assert np.max(np.abs(er.rise - r_true)) < 2e-6, np.max(np.abs(er.rise - r_true))
    assert np.max(np.abs(er.fall - f_true)) < 2e-6, np.max(np.abs(er.fall - f_true))
    assert abs(er.rise[-1] + er.fall[-1]) < 1e-12, (er.rise[-1], er.fall[-1])


def test_continuations_by_change_and_to_a_level():
    m = 1e-3 * np.exp(-np.arange(100) / 20.0)
    x = np.linspace(0.0, 1.0, 100)
    added = edges.continued(x, m, 50)
    assert abs(added[99] - (x[50] + m[99] - m[50])) < 1e-15
    scaled = edges.continued(x, m, 50, scale_to=0.4)
    assert abs(scaled[50] - x[50]) < 1e-15 and abs(scaled[99] - 0.4) < 1e-15
    assert abs(edges.continued(x, np.zeros(100), 50, scale_to=0.4)[70] - 0.4) < 1e-15


def test_a_late_edge_moves_the_bathtub_and_a_pair_narrows_it_whichever_sign():
    pm = model()
    taus = np.arange(0.0, 0.65e-9, 1e-12)
    base = stateye.stat_eye(pm, taus, 2e-3, 3e-12, du=0.2e-6, phases=[0.0])
    late = stateye.stat_eye(pm, taus, 2e-3, 3e-12, offsets=(10e-12,), du=0.2e-6, phases=[0.0])
    lo0, hi0 = base.edges(0.0, 1e-12, 0.31e-9)
    lo1, hi1 = late.edges(0.0, 1e-12, 0.32e-9)
    assert abs((lo1 - lo0) - 10e-12) < 1e-12 and abs((hi1 - hi0) - 10e-12) < 1e-12, ((lo1 - lo0) * 1e12, (hi1 - hi0) * 1e12)
    # a falling edge 20 ps late against the rising one, or 20 ps early: the same width
    widths = []
    for lag in ((0.0, 20e-12), (20e-12, 0.0)):
        offsets = link.edge_offsets(lag, {"a rise": ("rise", 0.0), "a fall": ("fall", 0.0)})
        eye = stateye.stat_eye(pm, taus, 2e-3, 3e-12, offsets=list(offsets.values()), du=0.2e-6, phases=[0.0])
        lo, hi = eye.edges(0.0, 1e-12, 0.32e-9)
        widths.append(hi - lo)
    w0 = hi0 - lo0
    assert abs(widths[0] - widths[1]) < 0.5e-12 and 17e-12 < w0 - widths[0] < 23e-12, [w * 1e12 for w in (w0, *widths)]


def test_launch_shifts_take_the_tx_step_run_s_kind_as_their_reference():
    """Against the median of the edges of the tx_step run's kind (polarity 1, after a longer run)."""
    delay = {10: 200e-12, 12: 204e-12, 20: 202e-12, 11: 196e-12, 13: 210e-12, 15: 190e-12}
    kinds = {10: ("rise", 0, False), 12: ("rise", 0, False), 20: ("rise", 0, False), 11: ("rise", 1, True),
             13: ("fall", 1, False), 15: ("fall", 1, True)}
    kinds.update({10: ("rise", 1, False), 12: ("rise", 1, False), 20: ("rise", 1, False)})
    got = link.launch_shifts(delay, kinds, 1)
    want = {10: -2e-12, 12: 2e-12, 20: 0.0, 11: -6e-12, 13: 0.0, 15: -20e-12}
    assert set(got) == set(want), got
    for slot, d in want.items():
        assert abs(got[slot][1] - d) < 1e-15 and got[slot][0] == kinds[slot][0], (slot, got[slot])
    offsets = link.edge_offsets((3e-12, 9e-12), got)
    assert abs(offsets[15] - (9e-12 - 20e-12)) < 1e-15 and abs(offsets[11] - (3e-12 - 6e-12)) < 1e-15
    # no edge of the reference kind: no reference, so no shift
    try:
        link.launch_shifts(delay, kinds, 0)
    except link.spice.SimError:
        return
    raise AssertionError("launch_shifts took a stream with no edge of the tx_step run's kind")


def test_edge_lag_reads_a_late_falling_edge():
    """A tx_step run made of the pulse model's own steps (a linear receiver), its fall 7 ps late:
    lag (0, 7 ps). Each crossing is read against the levels around its own step, so the run's
    absolute level does not enter."""
    pm = model()
    m_rise, m_fall = link.model_steps(pm, LEAD, int(round(edges.TAIL / DT)))
    r, f = 1.0e-9, 3.0e-9
    t = np.arange(0.5e-9, 5.0e-9, DT)
    v_s = np.interp(t - r, TAU, m_rise, left=0.0, right=m_rise[-1]) + \
        np.interp(t - f - 7e-12, TAU, m_fall, left=0.0, right=m_fall[-1])
    tx = SimpleNamespace(t=t, v_s=v_s, rises=[0], falls=[4], launch=lambda slot: r + slot * UI)
    a_rise, a_fall = link.edge_lag(pm, tx)
    assert abs(a_rise) < 0.3e-12 and abs(a_fall - 7e-12) < 0.3e-12, (a_rise * 1e12, a_fall * 1e12)


def test_stream_edges_name_each_kind():
    got = stream_edges([0, 1, 1, 0, 1, 0, 0, 1], 13)
    assert got[+1] == [(14, ("rise", 0, False)), (17, ("rise", 1, True)), (20, ("rise", 0, False))], got[+1]
    assert got[-1] == [(16, ("fall", 0, False)), (18, ("fall", 0, True))], got[-1]
    # zeros stand before the stream: a first bit of 1 is a rise after a long run
    assert stream_edges([1, 0], 4) == {+1: [(4, ("rise", 0, False))], -1: [(5, ("fall", 1, True))]}


def test_replay_eye_of_the_lane_reads_the_lane_s_stream():
    """replay_eye sends the lane's bits (lane_stimulus) and measures them with the lane's eye."""
    s = step()
    er = responses(s, -s)
    lane = SimpleNamespace(first_slot=13)
    first, n_bits = 40, 100
    slots = [(1e-9 + (first + k) * UI, 0) for k in range(n_bits)]
    n_t = int((slots[-1][0] + 3e-9) / DT)
    stream_slots, stream = link.lane_stimulus(13, 20)
    measured = stream_edges(stream, stream_slots[0])
    shifts = {slot: (kind[0], 0.0) for d in (+1, -1) for slot, kind in measured[d]}
    eye, sent = link.replay_eye(lane, er, shifts, slots, n_t, 13)
    mine = dict(zip(stream_slots.tolist(), stream.tolist()))
    assert [b for _, b in sent] == [mine[first + k] for k in range(n_bits)]
    assert 0.8 * UI < eye.width <= UI, eye.width
    # an edge that the eye reads and ser8's run did not measure is no replay
    del shifts[min(k for k in shifts if k >= first)]
    try:
        link.replay_eye(lane, er, shifts, slots, n_t, 13)
    except link.spice.SimError:
        return
    raise AssertionError("replay_eye read an edge with no launch shift")


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())
