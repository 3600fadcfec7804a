"""Edge responses of the ashwire data bit at the slicer input.

The deterministic replay of the lane bench's stimulus superposes the receiver's own responses to a
rising and to a falling data edge, measured on transistors in the tx_step run (model/blocks.py),
rather than one linear pulse, so that it carries the unequal rise and fall of ser8, the driver and
rx_front, with the inverted aggressors (lane/lane_top.sp) inside both responses:

  v(t) = V0 + sum_{k: 0 -> 1} R(t - t_k - d_k) + sum_{k: 1 -> 0} F(t - t_k - d_k)               (1)

  V0       V, the slicer input (ref - out) after a long run of zeros: the tx_step run's start
  R, F     V, the responses to a rising and to a falling edge launched at 0 from settled levels,
           0 before the edge; F(inf) = -R(inf)
  t_k      s, the ck1g edge that launches bit k
  d_k      s, how much later ser8 launches bit k's edge than the tx_step run's edge of the same
           direction (model/link.py, launch_shifts): ser8's delay depends on the bit before the
           edge, on the ck1g polarity and on the word's inputs changing near the edge

From the tx_step run, slicer input v_s(t), a rising edge launched at r and a falling one at f:

  R(tau) = v_s(r + tau) - V0,                            tau <= T_R = f - r              (2)
  F(tau) = v_s(f + tau) - V0 - R(f - r + tau),           tau <= T_F = the run's end - f  (3)

Past T_R and T_F the run holds no more of an edge, and each response settles with the shape of
the pulse model's own step response m(tau) (model/pulse.py: the linear tail of Z_T), with R by
its change and F scaled so that it ends at -R(inf):

  R(tau) = R(T_R) + m_R(tau) - m_R(T_R)                                                  (4)
  F(tau) = -R(inf) + (F(T_F) + R(inf)) (m_F(tau) - m_F(inf)) / (m_F(T_F) - m_F(inf))    (5)

so that an even number of edges leaves no drift. Equation (1) is exact for a linear path with
unequal rising and falling edges, and takes a nonlinear receiver as the sum of its two large-signal
edges; the pattern's effect on an edge's own shape, past its timing, is what it leaves out.

Reference: J. Ren and K. Oh, "Multiple edge responses for fast and accurate system simulations",
IEEE Transactions on Advanced Packaging, vol. 31, no. 4, 2008, sections II and III (the double edge
response: a rising and a falling step response superposed at each transition).
"""

import dataclasses

import numpy as np

UI = 500e-12
LEAD = 500                 # samples (ps) of each response kept before its launch edge
TAIL = 12e-9               # s of each response kept; past it both are at their final values


@dataclasses.dataclass
class EdgeResponses:
    """R and F of equation (1) on a grid tau = k dt - lead dt."""
    dt: float                # s
    lead: int                # samples before the launch edge at index 0
    v0: float                # V, the zeros' level
    rise: np.ndarray         # V, R(tau)
    fall: np.ndarray         # V, F(tau)

    @property
    def tau(self):
        return (np.arange(len(self.rise)) - self.lead) * self.dt


def continued(x, m, k_end, scale_to=None):
    """x (V) past index k_end with the shape of m (V, the same grid, long enough to settle):
    x(k_end) + m - m(k_end) (equation 4), or, with scale_to, the value x settles at, scaled so that
    it ends there (equation 5). A model tail that has settled by k_end (under 10 uV) leaves x at
    its end value."""
    out = np.array(x, float)
    tail = m[k_end:] - m[-1]
    if scale_to is None:
        out[k_end:] = x[k_end] + m[k_end:] - m[k_end]
    elif abs(tail[0]) < 1e-5:
        out[k_end:] = scale_to
    else:
        out[k_end:] = scale_to + (x[k_end] - scale_to) * tail / tail[0]
    return out


def from_runs(t, v_s, r, f, m_rise, m_fall, lead=LEAD, dt=1e-12, tail=TAIL):
    """EdgeResponses from the tx_step run.

    t, v_s   s, V: the run's time (on the lane's clock) and slicer input, on a dt grid
    r, f     s: the launch edges of its rising and its falling step (f > r)
    m_rise, m_fall  V: the pulse model's own responses to a lone rising and a lone falling step
             launched at 0, on tau = k dt - lead dt, k = 0 .. lead + tail/dt (each from its settled level)
    """
    n = lead + int(round(tail / dt)) + 1
    if len(m_rise) != n or len(m_fall) != n:
        raise ValueError("the model's step responses do not span the edge responses' grid")
    if t[0] > r - lead * dt:
        raise ValueError("the tx_step run starts less than the responses' lead before its rising edge")
    v0 = float(v_s[0])
    tau = (np.arange(n) - lead) * dt
    k_r = lead + int(round((f - r) / dt))           # index of tau = T_R
    k_f = lead + int(np.floor((t[-1] - f) / dt)) - 1   # index of tau = T_F, inside the run
    rise = np.interp(r + tau, t, v_s) - v0
    rise = continued(rise, m_rise, k_r)
    r_inf = float(rise[-1])
    fall = np.interp(f + tau, t, v_s, right=np.nan) - v0 - np.interp(f - r + tau, tau, rise)
    fall = continued(np.nan_to_num(fall), m_fall, k_f, scale_to=-r_inf)
    return EdgeResponses(dt=dt, lead=lead, v0=v0, rise=rise, fall=fall)


def replay(er, launches, bits, shifts, n):
    """v(t) (V) of equation (1) on t = k er.dt, k = 0..n-1, for bits launched at `launches` (s),
    each bit's edge (where it differs from the bit before) `shifts` (s) later; before the first
    launch the line holds zeros."""
    t = np.arange(n) * er.dt
    v = np.full(n, er.v0)
    tau = er.tau
    previous = 0
    for t_k, b, d in zip(launches, np.asarray(bits, int), shifts):
        if b == previous:
            continue
        response = er.rise if b else er.fall
        at = t_k + d
        k0 = max(0, int(np.floor((at + tau[0]) / er.dt)))
        k1 = min(n, int(np.ceil((at + tau[-1]) / er.dt)) + 1)
        if k0 < n:
            v[k0:k1] += np.interp(t[k0:k1] - at, tau, response)
            v[k1:] += response[-1]
        previous = b
    return v
