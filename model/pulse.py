"""Pulse responses of the ashwire data path: driver, coupled channel, receiver, at the slicer input.

The data path is linear from the driver's Norton current to the current into rx_front's pad, and
nearly linear from there to the slicer input (ref - out). In the frequency domain, on one FFT grid:

  V_s(f) = I_N(f) H(f) Z_T(f)                                   (1)

  I_N(f)  the driver's Norton current (txdrv's current into a short at the pad's operating point),
          measured on transistors as a step and turned into one bit's pulse;
  H(f)    the channel's current transfer from that Norton source to the current into the victim's
          rx_front pad: the 6-port Y of the 3 mm coupled RLGC line (model/channel.py, yparams)
          between the drivers' and receivers' admittances, with 150 fF of pad plus ESD at each end
          and the lane's own wires (1 Ohm and 10 fF on each side of the victim, lane/tx_bit.sp and
          lane/rx_bit.sp);
  Z_T(f)  rx_front's transimpedance (ref - out)/I(pad) with the lane's load on out and ref (.ac).

The same form gives the crosstalk: I_N at an aggressor's near end, H to the victim's receiver.
Equation (1) is the product named in the brief; the receiver's mild compression is taken as a static
curve after it (section "Receiver curve" below), so the model reads as a Wiener system: a linear
filter, then rx_front's own DC transfer.

Reference: the pulse-response method of link analysis, e.g. B. K. Casper et al., "An accurate and
efficient analysis method for multi-Gb/s chip-to-chip signaling schemes", Symposium on VLSI Circuits,
2002, section 2 (pulse response, superposition of cursors).
"""

import dataclasses
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402


@dataclasses.dataclass(frozen=True)
class Grid:
    """The time and frequency grid of every pulse: n points at dt, bins up to fmax carried.

    t = k dt, k = 0..n-1 (a circular window of n dt = 32.8 ns, longer than any response here);
    f = k/(n dt), k = 0..K with K dt n >= fmax: above fmax (30 GHz) every transfer is taken as 0:
    rx_front's |Z_T| is 0.07 % of its DC value at 20 GHz (typ, front_ac run, 2026-12-20)."""
    dt: float = 1e-12          # s
    n: int = 32768
    fmax: float = 30e9         # Hz

    @property
    def df(self):
        return 1.0 / (self.n * self.dt)

    @property
    def f(self):
        return np.arange(int(np.ceil(self.fmax / self.df)) + 1) * self.df

    @property
    def t(self):
        return np.arange(self.n) * self.dt


GRID = Grid()


def spectrum(x, grid=GRID):
    """rfft of a waveform x (on grid.t, any unit), cut to the grid's carried bins 0..K."""
    return np.fft.rfft(x, grid.n)[:len(grid.f)]


def waveform(x_f, grid=GRID):
    """Inverse of spectrum(): the real waveform on grid.t of bins 0..K (the bins above K taken as 0)."""
    full = np.zeros(grid.n // 2 + 1, complex)
    full[:len(x_f)] = x_f
    return np.fft.irfft(full, grid.n)


# ---------------------------------------------------------------------------------------------
# Channel: the current transfer H(f) of equation (1)
# ---------------------------------------------------------------------------------------------

C_PAD = 150e-15        # F, pad plus ESD at each end of every line (the specification)
R_WIRE = 1.0           # ohm, the victim's wire on each side (lane/tx_bit.sp, lane/rx_bit.sp)
C_WIRE = 10e-15        # F, the same wires' load (estimate in those files)


def line_y(f):
    """Y-parameters (S), shape (nf, 6, 6), of the 3 mm coupled RLGC line at f (Hz); port order
    a1 v1 a2 (near ends) a1o v1o a2o (far ends). model/channel.py, yparams (chain matrix of the
    per-unit-length Z(f) and Y(f), the same cross-section that writes lane/chan3mm.sp)."""
    from model import channel
    return channel.yparams(channel.CrossSection(), np.asarray(f, float), 3)


def transfers(f, y_line, y_tx, z_in, c_pad=C_PAD, r_wire=R_WIRE, c_wire=C_WIRE):
    """Current transfers (dimensionless, complex, each shape (nf,)) from a driver's Norton current
    to the current into the victim's rx_front pad: {"v": from the victim's driver, "a1", "a2": from
    each aggressor's}.

    f       Hz, the frequencies
    y_line  S, (nf, 6, 6), line_y(f)
    y_tx    S, (nf,), txdrv's output admittance (every driver; aggressors sit straight on their pads)
    z_in    ohm, (nf,), rx_front's input impedance (every receiver; aggressors' straight on their pads)
    c_pad   F, pad plus ESD at each of the six line ends
    r_wire, c_wire  ohm, F: the victim's wire between its driver and pad, and between pad and receiver

    Nodal form, per frequency, nodes 0..5 the line's ports and 6, 7 the victim's driver and receiver
    pins (the wires' far sides):
        (Y_line (+) diag(jw c_pad + Y_term) + wires) V = e_k,    H_k = V_7 / z_in
    with Y_term = y_tx at the aggressors' near ends, 1/z_in at their far ends, and e_k a unit current
    into node 6 (victim) or node 0 or 2 (aggressors)."""
    f = np.asarray(f, float)
    nf = len(f)
    jw = 2j * np.pi * f
    g_w = 1.0 / r_wire
    m = np.zeros((nf, 8, 8), complex)
    m[:, :6, :6] = y_line
    for k in range(6):
        m[:, k, k] += jw * c_pad
    for k in (0, 2):
        m[:, k, k] += y_tx
    for k in (3, 5):
        m[:, k, k] += 1.0 / z_in
    for a, b in ((1, 6), (4, 7)):
        m[:, a, a] += g_w
        m[:, b, b] += g_w
        m[:, a, b] -= g_w
        m[:, b, a] -= g_w
    m[:, 6, 6] += y_tx + jw * c_wire
    m[:, 7, 7] += 1.0 / z_in + jw * c_wire
    rhs = np.zeros((nf, 8, 3), complex)
    rhs[:, 6, 0] = rhs[:, 0, 1] = rhs[:, 2, 2] = 1.0
    v = np.linalg.solve(m, rhs)
    h = v[:, 7, :] / z_in[:, None]
    return {"v": h[:, 0], "a1": h[:, 1], "a2": h[:, 2]}


# ---------------------------------------------------------------------------------------------
# Driver: the Norton current I_N(f) of equation (1)
# ---------------------------------------------------------------------------------------------

def norton(i_out, v_pin, y_tx, grid=GRID):
    """The driver's Norton current change (A) on grid.t, from its measured pin current and voltage.

    i_out  A, current out of txdrv's pad pin, on grid.t (a window; its first value is the reference)
    v_pin  V, the pin's voltage, same grid
    y_tx   S, (K+1,), txdrv's output admittance on the grid's bins
    A Norton source i_N in parallel with y_tx gives i_out = i_N - y_tx v_pin, so
        dI_N(f) = dI_out(f) + y_tx(f) dV_pin(f),
    taken on the changes from the window's first sample, through their time differences (which
    vanish at both ends of a settled window, so the circular FFT adds nothing)."""
    d_i = np.diff(i_out - i_out[0], prepend=0.0)
    d_v = np.diff(v_pin - v_pin[0], prepend=0.0)
    d_n = d_i + waveform(y_tx * spectrum(d_v, grid), grid)    # only the correction is band-limited
    return np.cumsum(d_n)


STEP_BEFORE = 200e-12      # s of a step kept before its launch edge
STEP_AFTER = 1.9e-9        # s after it: the driver's current has settled (the next step comes 2 ns on)


def unit_step(i_n, t_rise, t_fall, before=STEP_BEFORE, after=STEP_AFTER, dt=GRID.dt):
    """The driver's normalised step s(t) (0 before, 1 after), t = k dt from `before` ahead of the
    launch edge, the mean of a rising step (launched at t_rise) and the mirror of a falling one
    (launched at t_fall), from a Norton current i_n on a dt grid starting at 0.
    Returns (s, delta_i): delta_i (A) the rising step's full size."""
    k0, k1 = int(round((t_rise - before) / dt)), int(round((t_fall - before) / dt))
    m = int(round((before + after) / dt))
    r = i_n[k0:k0 + m] - i_n[k0]
    fl = i_n[k1:k1 + m] - i_n[k1]
    d_r, d_f = r[-1], -fl[-1]
    if len(r) < m or len(fl) < m or d_r <= 0 or d_f <= 0:
        raise ValueError("the driver's steps do not fit the window or do not change the current")
    return 0.5 * (r / d_r + -fl / d_f), 0.5 * (d_r + d_f)


# ---------------------------------------------------------------------------------------------
# Receiver curve and the pulse model
# ---------------------------------------------------------------------------------------------

def receiver(u, i_dc, v_dc):
    """rx_front's DC transfer g (V): ref - out at the slicer input for a pad current u (A), from its
    .dc sweep (i_dc, v_dc), straight on beyond the sweep's ends. Applied after the linear part, g
    carries the front end's compression (about 3 % at +-0.2 mA) and its nominal offset g(0)."""
    u = np.asarray(u, float)
    v = np.interp(u, i_dc, v_dc)
    lo, hi = u < i_dc[0], u > i_dc[-1]
    s_lo = (v_dc[1] - v_dc[0]) / (i_dc[1] - i_dc[0])
    s_hi = (v_dc[-1] - v_dc[-2]) / (i_dc[-1] - i_dc[-2])
    return np.where(lo, v_dc[0] + (u - i_dc[0]) * s_lo, np.where(hi, v_dc[-1] + (u - i_dc[-1]) * s_hi, v))


def receiver_inverse(v, i_dc, v_dc):
    """The pad current (A) at which g reaches v (V): the inverse of receiver() within the sweep."""
    return np.interp(v, v_dc, i_dc)


@dataclasses.dataclass
class PulseModel:
    """One bit's pulse responses at the slicer input, in the current-equivalent u (A) before g:
    u(t) = i_mid + sum_k a_k u_v(t - t_k) + sum_k b_k u_a1(t - t_k) + sum_k c_k u_a2(t - t_k),
    v(t) = g(u(t)), symbols a, b, c = +-1 launched at t_k (victim, aggressor 1, aggressor 2).
    Arrays on the grid, index (t - launch)/dt + lead."""
    dt: float                # s
    lead: int                # samples before the launch edge at index 0
    u_v: np.ndarray          # A, the victim's own symbol
    u_a1: np.ndarray         # A, aggressor 1's symbol onto the victim (the victim's driver step)
    u_a2: np.ndarray         # A, aggressor 2's
    u_r: np.ndarray          # A, both aggressors of the lane bench onto the victim while the victim
                             # sends +1 and they send -1 (lane/lane_top.sp: the victim's dout
                             # inverted through one gate), from their own measured step
    i_mid: float             # A, the mean of the pad current's two levels (the driver's imbalance)
    i_dc: np.ndarray         # A, the receiver curve's sweep
    v_dc: np.ndarray         # V

    def g(self, u):
        return receiver(u, self.i_dc, self.v_dc)

    @property
    def t(self):
        return (np.arange(len(self.u_v)) - self.lead) * self.dt


PULSE_LEAD = 500           # samples (ps) kept before each launch edge: room for precursors


def symbol_pulse(step, delta_i, ui, grid=GRID):
    """The Norton current of one +1 symbol (A) on the grid, launch at index PULSE_LEAD:
    (delta_i / 2) (s(t) - s(t - ui)), s the driver's normalised step (unit_step, its first sample
    `before` ahead of the launch)."""
    n_ui = int(round(ui / grid.dt))
    k0 = PULSE_LEAD - int(round(STEP_BEFORE / grid.dt))
    s = np.ones(grid.n)
    s[:k0] = 0.0
    s[k0:k0 + len(step)] = step
    return 0.5 * delta_i * (s - np.roll(s, n_ui) * (np.arange(grid.n) >= n_ui))


def pulse_model(ac, i_n, i_na, t_rise, t_fall, i_lo, i_hi, ui, grid=GRID):
    """The PulseModel of equation (1) from block measurements.

    ac        blocks.FrontAC (zin, zt, y_tx on the grid's bins, the DC curve)
    i_n, i_na A, Norton currents of the victim's and aggressor 1's drivers on the grid (norton())
    t_rise, t_fall  s, launch edges of the measured rising and falling steps (grid time)
    i_lo, i_hi      A, the victim's settled pad-pin currents for a 0 and a 1 (the two DC levels)
    ui        s, one bit
    The victim's u_v and the aggressors' u_a1, u_a2 use the victim driver's step (every data bit of
    the slice has the same driver, launched on the same ck1g edges); u_r uses aggressor 1's own
    measured step, launched from the victim's dout through the inverter as in the lane bench."""
    f = grid.f
    h = transfers(f, line_y(f), ac.y_tx, ac.zin)
    zt_n = ac.zt / ac.zt[0].real               # Z_T normalised: its DC gain is g's slope at 0
    step, d_i = unit_step(i_n, t_rise, t_fall)
    q = spectrum(symbol_pulse(step, d_i, ui))
    step_a, d_a = unit_step(-i_na, t_rise, t_fall)   # the aggressors fall when the victim rises
    q_a = -spectrum(symbol_pulse(step_a, d_a, ui))    # their current while the victim sends +1
    return PulseModel(dt=grid.dt, lead=PULSE_LEAD, u_v=waveform(q * h["v"] * zt_n),
                      u_a1=waveform(q * h["a1"] * zt_n), u_a2=waveform(q * h["a2"] * zt_n),
                      u_r=waveform(q_a * (h["a1"] + h["a2"]) * zt_n), i_mid=0.5 * (i_lo + i_hi),
                      i_dc=ac.i_dc, v_dc=ac.v_dc)


def from_blocks(ac, tx, ui, grid=GRID):
    """pulse_model() from blocks.front_ac and blocks.tx_step: the pin currents and voltages put on
    the grid (held at their last value after the run), their Norton currents, the steps' launch
    edges and the pad current's two levels (the pin current settled before each step)."""
    n = len(tx.t)
    if n > grid.n:
        raise ValueError("the tx_step run is longer than the pulse grid")

    def on_grid(x):
        y = np.full(grid.n, x[-1])
        y[:n] = x
        return y
    i_n = norton(on_grid(tx.i_pin), on_grid(tx.v_pin), ac.y_tx, grid)
    i_na = norton(on_grid(tx.i_pin_a), on_grid(tx.v_pin_a), ac.y_tx, grid)
    t_rise = tx.launch(tx.rises[0]) - tx.t[0]
    t_fall = tx.launch(tx.falls[0]) - tx.t[0]
    k_r, k_f = int(round(t_rise / grid.dt)), int(round(t_fall / grid.dt))
    i_lo, i_hi = tx.i_pin[k_r - 10], tx.i_pin[k_f - 10]
    return pulse_model(ac, i_n, i_na, t_rise, t_fall, i_lo, i_hi, ui, grid)
