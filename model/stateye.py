"""Eyes of the ashwire data bit from its pulse responses (model/pulse.py, PulseModel).

Deterministic (DR-4): the lane bench's exact stimulus replayed through the pulses,
    u(t) = i_mid + sum_k a_k (u_v + u_r)(t - t_k),    v(t) = g(u(t)),
a_k = +-1 the bit launched by the ck1g edge t_k, the aggressors carrying -a_k (lane/lane_top.sp).
Its eye is measured by the lane's own function (model/lane.py, Waves.eye) on the lane's time grid.

Statistical: at a sampling instant tau after the decided bit's launch, with the victim's other bits
and both aggressors' bits independent and equally likely +-1 (every pattern, every alignment of
the aggressors' bits; aggressors launch on the victim's ck1g edges, as every bit of the slice does):
    u = i_mid + a_0 c_0(tau) + S(tau),  S = sum_{k != 0} a_k u_v(tau - k UI) + sum_k b_k u_a1(tau - k UI)
                                            + sum_k c_k u_a2(tau - k UI)
    v = g(u) + n,  n ~ N(0, sigma_n^2)                     (rx_front's .noise at the slicer input)
The distribution of S is the convolution of the two-point distributions of its cursors (each
cursor rounded to the u grid's bin); g maps it onto a v grid; the noise is a Gaussian convolution
in v. A decision at threshold theta is wrong with
    BER(tau, theta) = 1/2 P(v < theta | a_0 = +1) + 1/2 P(v > theta | a_0 = -1),
and the sampling clock's random jitter (sigma_j, Gaussian) averages BER over tau, with the duty
distortion dcd that the pulses miss (the receiver's rising and falling responses differ; measured,
model/link.py) as dual-Dirac deterministic jitter:
    BER_j(tau, theta) = sum_d w(d) BER(tau + d, theta),
    w(d) ~ exp(-(d - dcd/2)^2 / (2 sigma_j^2)) + exp(-(d + dcd/2)^2 / (2 sigma_j^2)).
With sigma_n = sigma_j = 0 the set where BER > 0 is bounded by the worst-case patterns: the same eye
as the deterministic replay of a pattern holding every combination of the cursors' bits.

Reference: the statistical eye method of B. K. Casper et al., "An accurate and efficient analysis
method for multi-Gb/s chip-to-chip signaling schemes", Symposium on VLSI Circuits 2002, section 3
(the pulse's cursors as independent random variables, their distributions convolved).
"""

import dataclasses
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402
from scipy.special import erfc  # noqa: E402

UI = 500e-12


# ---------------------------------------------------------------------------------------------
# Deterministic replay
# ---------------------------------------------------------------------------------------------

def replay(pm, launches, symbols, t0, n, aggressors=None, pulse_span=10e-9):
    """v(t) (V) on t = t0 + k dt, k = 0..n-1 (dt = pm.dt), for the victim's symbols (+-1) launched at
    `launches` (s, on the dt grid). With aggressors=None, the lane bench's aggressors carry the
    victim's inverse:
        u = i_mid + sum_k a_k (u_v + u_r)(t - t_k),
    and with aggressors = (b, c), two symbol streams of their own on the same launches:
        u = i_mid + sum_k (a_k u_v + b_k u_a1 + c_k u_a2)(t - t_k);
    v = g(u). Bits before the first launch count as absent (u starts at i_mid)."""
    dt = pm.dt
    keep = int(round(pulse_span / dt)) + pm.lead
    launches = np.asarray(launches, float)
    idx = np.round((launches - t0) / dt).astype(int)
    if np.any(np.abs(launches - t0 - idx * dt) > dt / 10):
        raise ValueError("a launch edge is not on the replay's time grid")
    ok = (idx >= 0) & (idx < n + keep)
    size = 2 * (n + keep)
    if aggressors is None:
        streams = [(symbols, pm.u_v + pm.u_r)]
    else:
        streams = [(symbols, pm.u_v), (aggressors[0], pm.u_a1), (aggressors[1], pm.u_a2)]
    acc = np.zeros(size // 2 + 1, complex)
    for sym, pulse in streams:
        train = np.zeros(n + keep)
        np.add.at(train, idx[ok], np.asarray(sym, float)[ok])
        acc += np.fft.rfft(train, size) * np.fft.rfft(pulse[:keep], size)
    u = pm.i_mid + np.fft.irfft(acc, size)[pm.lead:pm.lead + n]
    return pm.g(u)


class ReplayWaves:
    """What Waves.eye reads (model/lane.py): a 1 ps grid t and the slicer input on it, diff."""

    def __init__(self, t, diff):
        self.t, self.diff = t, diff


# ---------------------------------------------------------------------------------------------
# Statistical eye
# ---------------------------------------------------------------------------------------------

def cursor_table(pm, taus, ui=UI, floor=1e-4):
    """For sampling instants taus (s after the decided bit's launch): the main cursor c0 (A, shape
    (n_tau,)) and every other cursor (A, shape (n_tau, n_c)): the victim's u_v(tau - k ui), k != 0,
    and each aggressor's u_a1, u_a2 (tau - k ui), all k inside the pulses' span. Cursors whose
    largest size over taus is under floor x the largest main cursor are left out."""
    dt, n = pm.dt, len(pm.u_v)
    taus = np.asarray(taus, float)
    m_ui = int(round(ui / dt))
    base = np.round(taus / dt).astype(int) + pm.lead
    ks = np.arange(-(n // m_ui) - 1, n // m_ui + 2)
    c0 = pm.u_v[base]
    cols = []
    for pulse, skip0 in ((pm.u_v, True), (pm.u_a1, False), (pm.u_a2, False)):
        for k in ks:
            if skip0 and k == 0:
                continue
            idx = base - k * m_ui
            if np.any(idx < 0) or np.any(idx >= n):
                continue
            cols.append(pulse[idx])
    c = np.stack(cols, axis=1)
    keep = np.max(np.abs(c), axis=0) >= floor * np.max(np.abs(c0))
    return c0, c[:, keep]


def worst_case(pm, taus, ui=UI):
    """The worst-case eye (no noise, no jitter): (lowest 1, highest 0) at the slicer input (V) at
    each tau, over every pattern of the victim's and aggressors' bits."""
    c0, c = cursor_table(pm, taus, ui, floor=0.0)
    s = np.sum(np.abs(c), axis=1)
    return pm.g(pm.i_mid + c0 - s), pm.g(pm.i_mid - c0 + s)


@dataclasses.dataclass
class StatEye:
    taus: np.ndarray         # s after the launch, 1 ps apart
    v: np.ndarray            # V, the threshold grid (bin edges)
    below1: np.ndarray       # P(v < theta | 1) at (tau, theta), after noise and jitter
    above0: np.ndarray       # P(v > theta | 0)
    sigma_n: float           # V rms
    sigma_j: float           # s rms
    dcd: float               # s, dual-Dirac

    def ber(self, theta):
        """BER(tau) at one threshold theta (V): the bathtub, shape (n_tau,)."""
        k = np.searchsorted(self.v, theta)
        k = int(np.clip(k, 1, len(self.v) - 1))
        w = (theta - self.v[k - 1]) / (self.v[k] - self.v[k - 1])
        b1 = (1 - w) * self.below1[:, k - 1] + w * self.below1[:, k]
        b0 = (1 - w) * self.above0[:, k - 1] + w * self.above0[:, k]
        return 0.5 * (b1 + b0)

    def ber_at(self, tau, theta):
        return float(np.interp(tau, self.taus, self.ber(theta)))

    def opening(self, level):
        """Per tau, the thresholds (lo, hi) (V) between which BER < level (nan where none)."""
        ok = 0.5 * (self.below1 + self.above0) < level
        lo = np.full(len(self.taus), np.nan)
        hi = np.full(len(self.taus), np.nan)
        for r in range(len(self.taus)):
            k = np.flatnonzero(ok[r])
            if len(k):
                lo[r], hi[r] = self.v[k[0]], self.v[k[-1]]
        return lo, hi

    def height(self, level):
        """The largest vertical opening at BER < level (V) and the tau where it is."""
        lo, hi = self.opening(level)
        h = np.nan_to_num(hi - lo, nan=0.0)
        r = int(np.argmax(h))
        return float(h[r]), float(self.taus[r])

    def edges(self, theta, level, tau_ref):
        """The bathtub's two edges (s) at threshold theta: the span of tau around tau_ref where
        BER < level; (nan, nan) if tau_ref itself is not inside such a span."""
        b = self.ber(theta)
        r = int(np.argmin(np.abs(self.taus - tau_ref)))
        if b[r] >= level:
            return np.nan, np.nan
        lo = r
        while lo > 0 and b[lo - 1] < level:
            lo -= 1
        hi = r
        while hi < len(b) - 1 and b[hi + 1] < level:
            hi += 1
        if lo == 0 or hi == len(b) - 1:
            raise ValueError("the bathtub's edge lies outside the computed span of tau")
        # interpolate the crossings in log BER
        lb = np.log10(np.maximum(b, 1e-300))
        ll = np.log10(level)
        t_lo = np.interp(ll, [lb[lo], lb[lo - 1]], [self.taus[lo], self.taus[lo - 1]])
        t_hi = np.interp(ll, [lb[hi], lb[hi + 1]], [self.taus[hi], self.taus[hi + 1]])
        return float(t_lo), float(t_hi)


def _spread_rows(p, s):
    """(p moved by +s[r] bins + p moved by -s[r] bins) / 2, row by row: one cursor of size s
    (in bins) with a +-1 symbol, convolved into each row's distribution (zeros shifted in)."""
    out = np.zeros_like(p)
    for v in np.unique(s):
        rows = np.flatnonzero(s == v)
        if v == 0:
            out[rows] = p[rows]
            continue
        v = abs(int(v))
        out[rows, v:] += 0.5 * p[rows, :-v]
        out[rows, :-v] += 0.5 * p[rows, v:]
    return out


def stat_eye(pm, taus, sigma_n, sigma_j, dcd=0.0, du=0.1e-6, dv=0.1e-3, ui=UI):
    """The statistical eye on taus (s, 1 ps apart; the timing average needs 5 sigma_j + dcd/2 of
    extra span on either side, which the returned eye drops). du (A) and dv (V) are the u and v
    grids' bins. dcd (s): a duty-cycle distortion the pulses do not carry, taken as dual-Dirac
    deterministic jitter: the timing kernel is w(d) = (N(d - dcd/2) + N(d + dcd/2)) / 2."""
    taus = np.asarray(taus, float)
    c0, c = cursor_table(pm, taus, ui)
    spread = np.sum(np.abs(c), axis=1)
    # S's distribution on a u grid centred on 0
    half = int(np.ceil(np.max(spread) / du)) + 2
    n_u = 2 * half + 1
    p = np.zeros((len(taus), n_u))
    p[:, half] = 1.0
    shifts = np.round(c / du).astype(int)
    for j in range(c.shape[1]):
        if np.any(shifts[:, j]):
            p = _spread_rows(p, shifts[:, j])
    s_grid = (np.arange(n_u) - half) * du
    # onto the v grid through g, for a_0 = +1 and -1
    u_lo = pm.i_mid - np.max(np.abs(c0)) - half * du
    u_hi = pm.i_mid + np.max(np.abs(c0)) + half * du
    v_lo = float(pm.g(u_lo)) - 8 * sigma_n - 4 * dv
    v_hi = float(pm.g(u_hi)) + 8 * sigma_n + 4 * dv
    n_v = int(np.ceil((v_hi - v_lo) / dv)) + 1
    edges = v_lo + np.arange(n_v + 1) * dv
    pv = {}
    for a0 in (1, -1):
        out = np.zeros((len(taus), n_v))
        for r in range(len(taus)):
            vv = pm.g(pm.i_mid + a0 * c0[r] + s_grid)
            k = np.clip(np.floor((vv - v_lo) / dv).astype(int), 0, n_v - 1)
            out[r] = np.bincount(k, weights=p[r], minlength=n_v)
        pv[a0] = out
    # noise: a Gaussian convolution along v, summed directly (an FFT's round-off, about 1e-16 of
    # the largest bin, would put a floor under the BER near 1e-15); the kernel ends at 8 sigma
    if sigma_n > 0:
        from scipy.ndimage import convolve1d
        m = int(np.ceil(8 * sigma_n / dv))
        x = np.arange(-m, m + 1) * dv
        w = np.exp(-0.5 * (x / sigma_n) ** 2)
        w /= w.sum()
        for a0 in pv:
            pv[a0] = convolve1d(pv[a0], w, axis=1, mode="constant", cval=0.0)
    # P(v < edge | 1) and P(v > edge | 0) at the bin edges
    below1 = np.concatenate([np.zeros((len(taus), 1)), np.cumsum(pv[1], axis=1)], axis=1)
    above0 = np.concatenate([np.cumsum(pv[-1][:, ::-1], axis=1)[:, ::-1], np.zeros((len(taus), 1))], axis=1)
    # jitter: a Gaussian average along tau
    keep = slice(None)
    if sigma_j > 0 or dcd > 0:
        dt = taus[1] - taus[0]
        m = int(np.ceil((5 * sigma_j + dcd / 2) / dt)) + 1
        d = np.arange(-m, m + 1) * dt
        if sigma_j > 0:
            w = sum(np.exp(-0.5 * ((d - x) / sigma_j) ** 2) for x in (-dcd / 2, dcd / 2))
        else:
            w = sum(np.maximum(0.0, 1 - np.abs(d - x) / dt) for x in (-dcd / 2, dcd / 2))
        w /= w.sum()
        rows = len(taus) - 2 * m
        if rows < 3:
            raise ValueError("the span of tau is too short for the jitter's average")
        below1 = sum(w[i] * below1[i:i + rows] for i in range(2 * m + 1))
        above0 = sum(w[i] * above0[i:i + rows] for i in range(2 * m + 1))
        keep = slice(m, m + rows)
    return StatEye(taus=taus[keep], v=edges, below1=below1, above0=above0, sigma_n=sigma_n, sigma_j=sigma_j,
                   dcd=dcd)


def gauss_tail(x):
    """P(N(0,1) > x)."""
    return 0.5 * erfc(np.asarray(x, float) / np.sqrt(2.0))
