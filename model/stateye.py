"""Eyes of the ashwire data bit from its pulse responses (model/pulse.py, PulseModel).

Deterministic: a stimulus replayed through the pulses,
    u(t) = i_mid + sum_k a_k (u_v + u_r)(t - t_k),    v(t) = g(u(t)),
a_k = +-1 the bit launched by the ck1g edge t_k, the aggressors carrying -a_k (lane/lane_top.sp):
the pulse model's own steps (model/link.py) and the worst patterns' eye that bounds the statistical
one. The lane bench's stimulus is replayed through the receiver's own edges (model/edges.py).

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
and the sampling clock's random jitter (sigma_j, Gaussian) averages BER over tau, with the edges'
timing that the pulses miss as deterministic jitter: the offsets o_c of the data's kinds of edge
(rising or falling, launched on either ck1g polarity, after one bit or more; measured, model/link.py),
equally likely:
    BER_j(tau, theta) = sum_d w(d) BER(tau - d, theta),
    w(d) ~ sum_c exp(-(d - o_c)^2 / (2 sigma_j^2)).
Two offsets of +-dcd/2 are the dual-Dirac model of a duty distortion dcd, whatever its sign.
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

def replay(pm, launches, symbols, t0, n, aggressors=None, agg_delay=0.0, pulse_span=10e-9):
    """v(t) (V) on t = t0 + k dt, k = 0..n-1 (dt = pm.dt), for the victim's symbols (+-1) launched at
    `launches` (s, on the dt grid). With aggressors=None, the lane bench's aggressors carry the
    victim's inverse:
        u = i_mid + sum_k a_k (u_v + u_r)(t - t_k),
    and with aggressors = (b, c), two symbol streams of their own launched agg_delay (s) after the
    victim's bits:
        u = i_mid + sum_k (a_k u_v(t - t_k) + b_k u_a1(t - t_k - agg_delay) + c_k u_a2(t - t_k - agg_delay));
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
    shift = int(round(agg_delay / dt))
    for j, (sym, pulse) in enumerate(streams):
        at = idx + (shift if j else 0)
        ok = (at >= 0) & (at < n + keep)
        train = np.zeros(n + keep)
        np.add.at(train, at[ok], np.asarray(sym, float)[ok])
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

ALIGNMENTS = 8             # the aggressors' launch phases tried: 0, UI/8, ... 7 UI/8 after the victim's


def cursor_table(pm, taus, ui=UI, floor=1e-4, phase=0.0):
    """For sampling instants taus (s after the decided bit's launch): the main cursor c0 (A, shape
    (n_tau,)), the victim's other cursors u_v(tau - k ui), k != 0 (A, (n_tau, n_v)), and both
    aggressors' u_a1, u_a2 (tau - phase - k ui), all k (A, (n_tau, n_a)), for aggressors launched
    `phase` (s) after the victim; every k inside the pulses' span. Cursors whose largest size over
    taus is under floor x the largest main cursor are left out."""
    dt, n = pm.dt, len(pm.u_v)
    taus = np.asarray(taus, float)
    m_ui = int(round(ui / dt))
    base = np.round(taus / dt).astype(int) + pm.lead
    ks = np.arange(-(n // m_ui) - 1, n // m_ui + 2)
    c0 = pm.u_v[base]
    out = []
    for pulses, shift, skip0 in (((pm.u_v,), 0, True), ((pm.u_a1, pm.u_a2), int(round(phase / dt)), False)):
        cols = []
        for pulse in pulses:
            for k in ks:
                if skip0 and k == 0:
                    continue
                idx = base - shift - k * m_ui
                if np.any(idx < 0) or np.any(idx >= n):
                    continue
                cols.append(pulse[idx])
        c = np.stack(cols, axis=1)
        out.append(c[:, np.max(np.abs(c), axis=0) >= floor * np.max(np.abs(c0))])
    return c0, out[0], out[1]


def worst_case(pm, taus, ui=UI):
    """The worst-case eye (no noise, no jitter): (lowest 1, highest 0) at the slicer input (V) at
    each tau, over every pattern of the victim's and aggressors' bits and every one of ALIGNMENTS
    launch phases of the aggressors."""
    lo1, hi0 = None, None
    for j in range(ALIGNMENTS):
        c0, cv, ca = cursor_table(pm, taus, ui, floor=0.0, phase=j * ui / ALIGNMENTS)
        s = np.sum(np.abs(cv), axis=1) + np.sum(np.abs(ca), axis=1)
        a, b = pm.g(pm.i_mid + c0 - s), pm.g(pm.i_mid - c0 + s)
        lo1 = a if lo1 is None else np.minimum(lo1, a)
        hi0 = b if hi0 is None else np.maximum(hi0, b)
    return lo1, hi0


@dataclasses.dataclass
class StatEye:
    taus: np.ndarray         # s after the launch, 1 ps apart
    v: np.ndarray            # V, the threshold grid (bin edges)
    below1: np.ndarray       # P(v < theta | 1) at (tau, theta), after noise and jitter
    above0: np.ndarray       # P(v > theta | 0)
    sigma_n: float           # V rms
    sigma_j: float           # s rms
    offsets: tuple           # s, the deterministic jitter's offsets, equally likely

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


def stat_eye(pm, taus, sigma_n, sigma_j, offsets=(0.0,), du=0.1e-6, dv=0.1e-3, ui=UI, phases=None):
    """The statistical eye on taus (s, 1 ps apart; the timing average needs 8 sigma_j + max |o| of
    extra span on either side, which the returned eye drops). du (A) and dv (V) are the u and v
    grids' bins. offsets (s): the edges' timing that the pulses do not carry, deterministic jitter
    of equally likely offsets: the timing kernel is w(d) = mean_c N(d - o_c).
    The aggressors' bits are random at each of their launch phases (s after the victim's; by
    default ALIGNMENTS of them, 0 .. UI in equal steps), and each of P(v < theta | 1) and
    P(v > theta | 0) is the largest over the phases: the eye holds at every alignment."""
    taus = np.asarray(taus, float)
    if phases is None:
        phases = [j * ui / ALIGNMENTS for j in range(ALIGNMENTS)]
    tables = [cursor_table(pm, taus, ui, phase=ph) for ph in phases]
    c0, cv = tables[0][0], tables[0][1]
    spread = max(float(np.max(np.sum(np.abs(cv), axis=1) + np.sum(np.abs(t[2]), axis=1))) for t in tables)
    half = int(np.ceil(spread / du)) + 2
    n_u = 2 * half + 1
    s_grid = (np.arange(n_u) - half) * du
    # the victim's own ISI on a u grid centred on 0, once
    p_v = np.zeros((len(taus), n_u))
    p_v[:, half] = 1.0
    for col in np.round(cv / du).astype(int).T:
        if np.any(col):
            p_v = _spread_rows(p_v, col)
    u_lo = pm.i_mid - np.max(np.abs(c0)) - half * du
    u_hi = pm.i_mid + np.max(np.abs(c0)) + half * du
    v_lo = float(pm.g(u_lo)) - 8 * sigma_n - 4 * dv
    v_hi = float(pm.g(u_hi)) + 8 * sigma_n + 4 * dv
    n_v = int(np.ceil((v_hi - v_lo) / dv)) + 1
    edges = v_lo + np.arange(n_v + 1) * dv
    # the mapping of u bins onto v bins through g, for a_0 = +1 and -1 (the same at every phase)
    vbin = {a0: np.clip(np.floor((pm.g(pm.i_mid + a0 * c0[:, None] + s_grid[None, :]) - v_lo) / dv).astype(int),
                        0, n_v - 1) for a0 in (1, -1)}
    below1 = above0 = None
    for _, _, ca in tables:
        p = p_v
        for col in np.round(ca / du).astype(int).T:
            if np.any(col):
                p = _spread_rows(p, col)
        b1, a0_ = _cdfs(p, vbin, n_v)
        below1 = b1 if below1 is None else np.maximum(below1, b1)
        above0 = a0_ if above0 is None else np.maximum(above0, a0_)
    below1, above0 = _noise(below1, sigma_n, dv), _noise(above0, sigma_n, dv)
    offsets = tuple(float(o) for o in offsets)
    below1, above0 = _timing(below1, taus, sigma_j, offsets), _timing(above0, taus, sigma_j, offsets)
    keep = slice(None)
    if len(below1) < len(taus):
        m = (len(taus) - len(below1)) // 2
        keep = slice(m, m + len(below1))
    return StatEye(taus=taus[keep], v=edges, below1=below1, above0=above0, sigma_n=sigma_n, sigma_j=sigma_j,
                   offsets=offsets)


def _cdfs(p, vbin, n_v):
    """P(v < edge | 1) and P(v > edge | 0) without noise, at the v grid's bin edges, from S's
    distribution p on the u grid mapped through g (vbin: each u bin's v bin, per tau and a_0)."""
    rows = p.shape[0]
    offs = (np.arange(rows) * n_v)[:, None]
    pv = {a0: np.bincount((vbin[a0] + offs).ravel(), weights=p.ravel(), minlength=rows * n_v).reshape(rows, n_v)
          for a0 in (1, -1)}
    below1 = np.concatenate([np.zeros((rows, 1)), np.cumsum(pv[1], axis=1)], axis=1)
    above0 = np.concatenate([np.cumsum(pv[-1][:, ::-1], axis=1)[:, ::-1], np.zeros((rows, 1))], axis=1)
    return below1, above0


def _noise(cdf, sigma_n, dv):
    """A tail probability along v convolved with the Gaussian noise (the same as convolving the
    distribution, as the kernel is linear), summed directly: an FFT's round-off, about 1e-16 of the
    largest bin, would put a floor under the BER near 1e-15. The kernel ends at 8 sigma; beyond the
    grid the tails hold their edge values. Applied to the largest tail over the aggressors'
    phases, it is at least the largest of the noisy tails (the kernel is positive)."""
    if sigma_n <= 0:
        return cdf
    from scipy.ndimage import convolve1d
    m = int(np.ceil(8 * sigma_n / dv))
    x = np.arange(-m, m + 1) * dv
    w = np.exp(-0.5 * (x / sigma_n) ** 2)
    return convolve1d(cdf, w / w.sum(), axis=1, mode="nearest")


def _timing(tail, taus, sigma_j, offsets):
    """The average along tau over the sampling clock's Gaussian jitter and the edges' deterministic
    jitter (equally likely offsets; an edge o late moves the bathtub o later, so the tail at tau is
    the jitter-free one at tau - o); the span shrinks by the kernel's half-width at each end."""
    if sigma_j <= 0 and not any(offsets):
        return tail
    dt = taus[1] - taus[0]
    # the Gaussian runs to 8 sigma (Q(8) = 6e-16): cut at 5 sigma, where it is still 3e-7 of its
    # peak, it set the edge of a 1e-12 bathtub by where it ended
    m = int(np.ceil((8 * sigma_j + max(abs(o) for o in offsets)) / dt)) + 1
    d = np.arange(-m, m + 1) * dt
    if sigma_j > 0:
        w = sum(np.exp(-0.5 * ((d - x) / sigma_j) ** 2) for x in offsets)
    else:
        w = sum(np.maximum(0.0, 1 - np.abs(d - x) / dt) for x in offsets)
    w /= w.sum()
    rows = len(taus) - 2 * m
    if rows < 3:
        raise ValueError("the span of tau is too short for the timing average")
    # tail(tau) -> sum_d w(d) tail(tau - d): row r of the result is tau index r + m
    from scipy.ndimage import convolve1d
    return convolve1d(tail, w, axis=0, mode="nearest")[m:m + rows]


def gauss_tail(x):
    """P(N(0,1) > x)."""
    return 0.5 * erfc(np.asarray(x, float) / np.sqrt(2.0))
