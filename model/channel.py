#!/usr/bin/env python3
"""ashwire interposer channel: a 3 mm coupled RLGC silicon-interposer trace.

Three copper traces side by side in oxide, one ground plane below (microstrip, fully embedded).
Two uses of that cross-section:
  data   a1 v1 a2   the victim v1 between two aggressors, all three signal lines;
  clock  s1 ck s2   the forwarded clock between two shield traces grounded at both ends.

Per unit length, conductors 1..3, TEM in a homogeneous dielectric:

  Z(f) = diag(Zi_k(f)) + j w L             series impedance, ohm/m
  Y(f) = j w eps_r(f) eps0 mu0 inv(L)      shunt admittance, S/m  (C = eps mu inv(L), exact for TEM
                                           in one dielectric; G = w C tan(d) comes with eps_r's loss)
  L_kk  = Z0_air(w_e/h) / c0               Hammerstad's microstrip Z0 in air, Bahl-Garg width w_e for t
  L_kj  = mu0/(4 pi) ln(1 + (2 h_c/p)^2)   two filaments at height h_c over a plane, pitch p (images)
  Zi(f) = Rdc sqrt(1 + j f/fs)             internal impedance: Rdc below fs, Re Zi -> Rdc sqrt(f/(2 fs))
  Rdc   = 1/(sigma w t)                    the plane's DC resistance is neglected (wide plane)
  fs    : Rdc sqrt(f/(2 fs)) = Rs(f)/mu0 dL_kk/dn, Rs = sqrt(pi f mu0/sigma)
                                           (Wheeler's incremental-inductance rule: strip and plane,
                                           every wall receding by dn)
  eps_r(f) = eps_inf + d_eps/ln(f2/f1) ln((f2 + j f)/(f1 + j f))
                                           (Djordjevic-Sarkar wideband Debye: a causal eps_r whose
                                           tan(d) is nearly flat between f1 and f2)

Chain matrix of a line of length l, I flowing from near to far end:
  [V; I](near) = expm([[0, Z], [Y, 0]] l) [V; I](far) = [[A, B], [C, D]] [V; I](far)
  Y-parameters (currents into the ports): [[D B^-1, C - D B^-1 A], [-B^-1, B^-1 A]]
  The clock's shields are grounded by keeping only the ck rows and columns of the 6-port Y.

The ladder (lane/chan3mm.sp) cuts the line into N pi sections. A section's series branch per line is
Rdc dz (a0 + s a_L/w_ref + sum_k a_k s/(s + p_k)): a resistor, parallel R-L pairs (R_k = a_k Rdc dz,
L_k = R_k/p_k) and the self inductor, coupled to its neighbours by K elements. Each shunt capacitor
(to ground and between lines) is a C eps_inf with series R-C branches in parallel, one for each Debye
pole (C_k = a_k C, R_k = 1/(p_k C_k)). The a's are non-negative least-squares fits of Zi(f)/Rdc and
eps_r(f) over 10 MHz..20 GHz on fixed, log-spaced poles.

Command line (from the repository root):
  python3 model/channel.py            write lane/chan3mm.sp and doc/plots/channel_loss.png, then check
  python3 model/channel.py --check    check the committed lane/chan3mm.sp against the continuous model
The check runs ngspice (.ac and a single-bit .tran of the ladder) and exits non-zero if ngspice fails,
a number can't be computed, the ladder's victim |S21| at 1 GHz is outside -2.0 +- 0.1 dB, or its pulse
differs from the FFT pulse of the continuous model by more than 5 % of the peak.
"""

from __future__ import annotations

import argparse
import dataclasses
import functools
import os
import shutil
import subprocess
import sys
import tempfile

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # one thread: runs share the machine's cores
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402  (after the thread settings)
import scipy.linalg  # noqa: E402
import scipy.optimize  # noqa: E402
import skrf  # noqa: E402

MU0 = 4e-7 * np.pi              # H/m
EPS0 = 8.8541878128e-12         # F/m
C0 = 1.0 / np.sqrt(MU0 * EPS0)  # m/s

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LADDER_PATH = os.path.join(ROOT, "lane", "chan3mm.sp")
PLOT_PATH = os.path.join(ROOT, "doc", "plots", "channel_loss.png")
GENERATOR = "python3 model/channel.py"

S21_TARGET_DB = -2.0            # the specification: 2 dB loss at 1 GHz, the line alone, 50 Ohm
S21_TOL_DB = 0.1                # the architecture's +-0.1 dB on the victim
PULSE_LIMIT_PCT = 5.0           # ladder against continuous model, largest difference over the peak
F_CHECK = 1e9                   # the figure's frequency
BAND = (10e6, 20e9)             # fitted band of the skin and dielectric branches
Z_REF = 50.0                    # reference and termination of the S-parameters


@dataclasses.dataclass(frozen=True)
class CrossSection:
    """The interposer's signal layer: one copper layer in oxide over a ground plane."""
    w: float = 2.34e-6          # trace width: solve_width() gives 2.343 um for -2.0 dB at 1 GHz; 0.01 um grid
    t: float = 1.0e-6           # copper thickness: a 1 um RDL/thick-BEOL copper layer
    s: float = 4.0e-6           # edge-to-edge gap: both aggressors' far-end pulse 5.2 % of the victim's
                                # in 50 ohm (10 % at a 2 um gap), under the eye's 10 % crosstalk share
    h: float = 1.0e-6           # oxide from the trace's bottom to the ground plane (the layer below)
    er: float = 4.0             # oxide permittivity at 1 GHz: taken for deposited SiO2 (3.9 thermal)
    tand: float = 0.002         # oxide loss tangent at 1 GHz: taken for deposited oxide, above thermal
                                # oxide's; G is 0.2 % of w C, so its exact value hardly matters
    sigma: float = 5.0e7        # copper conductivity: taken 14 % under bulk 5.8e7 S/m for plated
                                # thin-film copper (grain and surface scattering)
    length: float = 3.0e-3      # the specification's 3 mm trace
    f1: float = 1e6             # Djordjevic-Sarkar lower corner: a decade below the band
    f2: float = 1e12            # Djordjevic-Sarkar upper corner: well above the band, tan(d) flat in it


# The two uses of the cross-section: conductor names in port order (near ends; far ends add 'o'),
# and which conductors are grounded shields.
GEOMETRIES = {
    "data": (("a1", "v1", "a2"), (False, False, False)),
    "clock": (("s1", "ck", "s2"), (True, False, True)),
    # not in the ladder: the shielded clock with a data line outside each shield, for the estimate of
    # what crosses the shields (crosstalk()); the lane's clock channel has no aggressors.
    "clock5": (("a1", "s1", "ck", "s2", "a2"), (False, True, False, True, False)),
}


# ---------------------------------------------------------------------------------------------
# Per-unit-length parameters
# ---------------------------------------------------------------------------------------------

def effective_width(w, t, h):
    """Bahl-Garg effective width of a strip of thickness t (Microstrip Lines and Slotlines)."""
    if w / h >= 1.0 / (2.0 * np.pi):
        return w + t / np.pi * (1.0 + np.log(2.0 * h / t))
    return w + t / np.pi * (1.0 + np.log(4.0 * np.pi * w / t))


def self_inductance(w, t, h):
    """External inductance per metre of one strip over a plane: Hammerstad's Z0 in air over c0."""
    u = effective_width(w, t, h) / h
    if u <= 1.0:
        z0_air = 60.0 * np.log(8.0 / u + u / 4.0)
    else:
        z0_air = 120.0 * np.pi / (u + 1.393 + 0.667 * np.log(u + 1.444))
    return z0_air / C0


def mutual_inductance(pitch, hc):
    """Two filaments at height hc over a ground plane, centre-to-centre pitch (image theory)."""
    return MU0 / (4.0 * np.pi) * np.log(1.0 + (2.0 * hc / pitch) ** 2)


def inductance_matrix(xs: CrossSection, n=3):
    """n x n external inductance matrix, H/m, n equal strips side by side at gap s."""
    p = xs.w + xs.s
    hc = xs.h + xs.t / 2.0
    k = np.arange(n)
    dist = np.abs(k[:, None] - k[None, :]) * p
    lm = mutual_inductance(np.where(dist > 0, dist, 1.0), hc)
    return np.where(dist > 0, lm, self_inductance(xs.w, xs.t, xs.h))


def dc_resistance(xs: CrossSection):
    """Rdc = 1/(sigma w t), ohm/m."""
    return 1.0 / (xs.sigma * xs.w * xs.t)


def surface_resistance(xs: CrossSection, f):
    """Rs = sqrt(pi f mu0 / sigma), ohm/square."""
    return np.sqrt(np.pi * f * MU0 / xs.sigma)


def skin_corner(xs: CrossSection):
    """fs where Rdc sqrt(f/(2 fs)) meets Wheeler's Rs/mu0 dL/dn (every wall receding by dn)."""
    dn = 1e-10
    lw = lambda w, t, h: self_inductance(w, t, h)
    dl_dn = (lw(xs.w - 2 * dn, xs.t - 2 * dn, xs.h + 2 * dn) - lw(xs.w, xs.t, xs.h)) / dn
    f = 1e9
    r_hf = surface_resistance(xs, f) / MU0 * dl_dn
    return f * dc_resistance(xs) ** 2 / (2.0 * r_hf ** 2)


def internal_impedance(xs: CrossSection, f):
    """Zi(f) = Rdc sqrt(1 + j f/fs), ohm/m."""
    return dc_resistance(xs) * np.sqrt(1.0 + 1j * np.asarray(f, float) / skin_corner(xs))


def ds_parameters(xs: CrossSection):
    """eps_inf and d_eps of the Djordjevic-Sarkar model so that eps_r(1 GHz) = er (1 - j tand)."""
    f0 = F_CHECK
    lg = np.log(xs.f2 / xs.f1)
    shape = np.log((xs.f2 + 1j * f0) / (xs.f1 + 1j * f0)) / lg
    d_eps = xs.er * xs.tand / -shape.imag
    eps_inf = xs.er - d_eps * shape.real
    return eps_inf, d_eps


def permittivity(xs: CrossSection, f):
    """eps_r(f) = eps_inf + d_eps/ln(f2/f1) ln((f2 + j f)/(f1 + j f))  (Djordjevic-Sarkar)."""
    eps_inf, d_eps = ds_parameters(xs)
    f = np.asarray(f, float)
    return eps_inf + d_eps / np.log(xs.f2 / xs.f1) * np.log((xs.f2 + 1j * f) / (xs.f1 + 1j * f))


def rlgc(xs: CrossSection, f, n=3):
    """R, L, G, C per metre, each (nf, n, n): Z = R + j w L, Y = G + j w C (L includes Zi's part)."""
    f = np.atleast_1d(np.asarray(f, float))
    w = 2.0 * np.pi * f
    lext = inductance_matrix(xs, n)
    cvac = EPS0 * MU0 * np.linalg.inv(lext)         # capacitance matrix in vacuum, F/m
    zi = internal_impedance(xs, f)
    eye = np.eye(n)
    r = zi.real[:, None, None] * eye
    with np.errstate(divide="ignore", invalid="ignore"):
        li = np.where(w > 0, zi.imag / np.where(w > 0, w, 1.0), 0.0)
    l = lext[None] + li[:, None, None] * eye
    eps = permittivity(xs, f)
    c = eps.real[:, None, None] * cvac[None]
    g = (w * -eps.imag)[:, None, None] * cvac[None]   # = w C tan(d)
    return r, l, g, c


# ---------------------------------------------------------------------------------------------
# Continuous model: networks
# ---------------------------------------------------------------------------------------------

def yparams(xs: CrossSection, f, n=3):
    """2n-port Y-parameters (nf, 2n, 2n) of the n-conductor line, ports (near 1..n, far 1..n)."""
    f = np.atleast_1d(np.asarray(f, float))
    r, l, g, c = rlgc(xs, f, n)
    out = np.empty((len(f), 2 * n, 2 * n), complex)
    zero = np.zeros((n, n))
    for i, fi in enumerate(f):
        jw = 2j * np.pi * fi
        z = r[i] + jw * l[i]
        y = g[i] + jw * c[i]
        t = scipy.linalg.expm(np.block([[zero, z], [y, zero]]) * xs.length)
        a, b, cc, d = t[:n, :n], t[:n, n:], t[n:, :n], t[n:, n:]
        binv = np.linalg.inv(b)
        out[i] = np.block([[d @ binv, cc - d @ binv @ a], [-binv, binv @ a]])
    return out


def _ports(geometry):
    """Indices of the kept ports of the 6-port: all for data, the clock line's two for clock."""
    names, grounded = GEOMETRIES[geometry]
    keep = [k for k in range(len(names)) if not grounded[k]]
    return keep + [k + len(names) for k in keep]


def sparams(xs: CrossSection, geometry, f, z0=Z_REF):
    """S-parameters in z0: data (nf, 6, 6) ports a1 v1 a2 a1o v1o a2o; clock (nf, 2, 2) ck cko."""
    y = yparams(xs, f, len(GEOMETRIES[geometry][0]))
    keep = _ports(geometry)
    y = y[:, keep][:, :, keep]
    return skrf.network.y2s(y, z0)


def network(xs: CrossSection, geometry, f, z0=Z_REF):
    """scikit-rf Network of the continuous model (f in Hz, > 0)."""
    names, grounded = GEOMETRIES[geometry]
    keep = _ports(geometry)
    allnames = list(names) + [n + "o" for n in names]
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                       s=sparams(xs, geometry, f, z0), z0=z0, name=f"chan3mm_{geometry}")
    net.port_names = [allnames[k] for k in keep]
    return net


def figures(xs: CrossSection, f=F_CHECK):
    """|S21| of victim and clock, NEXT and FEXT of one aggressor onto the victim, dB at f."""
    sd = sparams(xs, "data", [f])[0]
    sc = sparams(xs, "clock", [f])[0]
    db = lambda x: 20.0 * np.log10(abs(x))
    return {"s21_victim_db": db(sd[4, 1]), "s21_clock_db": db(sc[1, 0]),
            "next_db": db(sd[1, 0]), "fext_db": db(sd[4, 0]), "s11_victim_db": db(sd[1, 1])}


def solve_width(xs: CrossSection, target_db=S21_TARGET_DB):
    """Trace width that puts the victim's |S21| at 1 GHz on target_db (everything else held)."""
    err = lambda w: figures(dataclasses.replace(xs, w=w))["s21_victim_db"] - target_db
    return scipy.optimize.brentq(err, 0.5e-6, 20e-6, xtol=1e-10)


# ---------------------------------------------------------------------------------------------
# Pulse response of the continuous model (FFT of S21)
# ---------------------------------------------------------------------------------------------

PULSE = dict(delay=100e-12, edge=30e-12, bit=500e-12)   # one 500 ps bit at 50 %, 30 ps 0-100 % edges


def pulse_wave(t, delay=PULSE["delay"], edge=PULSE["edge"], bit=PULSE["bit"], amp=1.0):
    """Trapezoid: rises from delay over edge, flat for bit - edge, falls over edge (ngspice PULSE)."""
    t = np.asarray(t, float)
    flat = bit - edge
    up = np.clip((t - delay) / edge, 0.0, 1.0)
    down = np.clip((t - delay - edge - flat) / edge, 0.0, 1.0)
    return amp * (up - down)


@functools.lru_cache(maxsize=8)
def _y_fft(xs: CrossSection, geometry, n, dt):
    """Y-parameters of the kept ports on the rfft grid of n points at dt (DC included)."""
    f = np.fft.rfftfreq(n, dt)
    keep = _ports(geometry)
    y = yparams(xs, f, len(GEOMETRIES[geometry][0]))[:, keep][:, :, keep]
    return f, y


def pulse_response(xs: CrossSection, geometry="data", drive=(1,), out=4, z_term=Z_REF, c_pad=0.0,
                   current=False, amp=1.0, dt=1e-12, n=8192):
    """Voltage at port `out` for one bit (PULSE) applied at the ports in `drive`, by FFT.

    Every kept port k is loaded by z_term[k] (ohm, np.inf for open; a scalar for all) in parallel
    with c_pad. The drive is an EMF of amp volts behind the port's own z_term (current=False), or an
    ideal current of amp amperes into the port (current=True). Nodal form, per frequency:
        (Y_line + diag(1/z_term + j w c_pad)) V = I_src.
    With every port in 50 ohm and no pad this is V_out = S_out,in V_s/2, the S21 pulse.
    Returns (t, source waveform, v_out)."""
    f, y = _y_fft(xs, geometry, n, dt)
    nport = y.shape[1]
    zt = np.broadcast_to(np.asarray(z_term, float), (nport,))
    yt = np.where(np.isinf(zt), 0.0, 1.0 / np.where(np.isinf(zt), 1.0, zt))
    t = np.arange(n) * dt
    src = pulse_wave(t, amp=amp)
    spec = np.fft.rfft(src)
    isrc = np.zeros((len(f), nport), complex)
    for k in drive:
        isrc[:, k] = spec if current else spec * yt[k]
    ytot = y + (yt[None, :] + 2j * np.pi * f[:, None] * c_pad)[:, :, None] * np.eye(nport)[None]
    v = np.linalg.solve(ytot, isrc[:, :, None])[:, out, 0]
    return t, src, np.fft.irfft(v, n)


def crosstalk(xs: CrossSection = CrossSection()):
    """Peak crosstalk over the victim's own peak, per cent, one-bit pulses (informative figures):
    50 ohm everywhere, no pads: NEXT and FEXT of one aggressor, FEXT of both;
    lane-like: driver 2 kohm (the architecture's floor), receiver 30 ohm (its Zin target), 150 fF
    pads, current drive, FEXT of both aggressors at the receiver;
    shielded clock (clock5): both data lines outside the shields onto the clock's far end, lane-like."""
    out = {}
    pk = np.max(np.abs(pulse_response(xs)[2]))
    out["next_pulse_pct"] = 100 * np.max(np.abs(pulse_response(xs, drive=(0,), out=1)[2])) / pk
    out["fext_pulse_pct"] = 100 * np.max(np.abs(pulse_response(xs, drive=(0,), out=4)[2])) / pk
    out["fext2_pulse_pct"] = 100 * np.max(np.abs(pulse_response(xs, drive=(0, 2), out=4)[2])) / pk
    lane = dict(z_term=[2e3, 2e3, 2e3, 30.0, 30.0, 30.0], c_pad=150e-15, current=True, amp=0.4e-3)
    pk = np.max(np.abs(pulse_response(xs, **lane)[2]))
    out["lane_like_fext2_pct"] = 100 * np.max(np.abs(pulse_response(xs, drive=(0, 2), **lane)[2])) / pk
    pk = np.max(np.abs(pulse_response(xs, "clock5", **lane)[2]))
    out["clock_shielded_lane_like_xtalk_pct"] = 100 * np.max(np.abs(
        pulse_response(xs, "clock5", drive=(0, 2), **lane)[2])) / pk
    return out


# ---------------------------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------------------------

N_SECTIONS = 12                 # 250 um sections: 1.7 ps of LC delay each, under a tenth of a 30 ps edge
SKIN_POLES = np.array([4e9, 15e9, 60e9])            # Hz; Zi bends above fs ~4.6 GHz: 3 poles, Re and
                                                    # Im of Zi within 1 % over 10 MHz..20 GHz
DIEL_POLES = np.array([1e7, 1.2e8, 1.5e9, 2e10])    # Hz; ~1.1 decade apart across the band: tan(d)
                                                    # within 10 %, eps' within 0.02 % over the band


def _nnls_fit(target, basis, f):
    """Non-negative least squares, real and imaginary parts each weighted by their own scale."""
    wr = 1.0 / np.maximum(np.abs(target.real), 1e-30)
    wi = 1.0 / np.maximum(np.abs(target.imag), 1e-3 * np.abs(target))
    a = np.vstack([basis.real * wr[:, None], basis.imag * wi[:, None]])
    b = np.concatenate([target.real * wr, target.imag * wi])
    coef, _ = scipy.optimize.nnls(a, b)
    return coef


def fit_skin(xs: CrossSection):
    """Zi(f)/Rdc ~ a0 + a_L s/w_ref + sum_k a_k s/(s + p_k); returns (a0, aL, w_ref, [(p_k, a_k)])."""
    f = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 240)
    s = 2j * np.pi * f
    target = internal_impedance(xs, f) / dc_resistance(xs)
    wref = 2.0 * np.pi * 1e9
    p = 2.0 * np.pi * SKIN_POLES
    basis = np.column_stack([np.ones_like(s), s / wref] + [s / (s + pk) for pk in p])
    coef = _nnls_fit(target, basis, f)
    return coef[0], coef[1], wref, [(pk, ak) for pk, ak in zip(p, coef[2:]) if ak > 0]


def fit_dielectric(xs: CrossSection):
    """eps_r(f) ~ e_inf + sum_k a_k/(1 + s/p_k); returns (e_inf, [(p_k, a_k)])."""
    f = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 240)
    s = 2j * np.pi * f
    target = permittivity(xs, f)
    p = 2.0 * np.pi * DIEL_POLES
    basis = np.column_stack([np.ones_like(s)] + [1.0 / (1.0 + s / pk) for pk in p])
    coef = _nnls_fit(target, basis, f)
    return coef[0], [(pk, ak) for pk, ak in zip(p, coef[1:]) if ak > 0]


def _g(x):
    return f"{x:.6g}"


def _ladder_subckt(xs: CrossSection, geometry, nsec):
    names, grounded = GEOMETRIES[geometry]
    dz = xs.length / nsec
    rdc = dc_resistance(xs)
    a0, al, wref, skin = fit_skin(xs)
    e_inf, diel = fit_dielectric(xs)
    lext = inductance_matrix(xs)
    cvac = EPS0 * MU0 * np.linalg.inv(lext)
    lself = lext[0, 0] + rdc * al / wref           # external plus the fit's internal inductance
    kc = {(0, 1): lext[0, 1] / lself, (1, 2): lext[1, 2] / lself, (0, 2): lext[0, 2] / lself}
    cg = cvac.sum(axis=1)                           # to-ground capacitance per line (vacuum), F/m
    cc = {(0, 1): -cvac[0, 1], (1, 2): -cvac[1, 2], (0, 2): -cvac[0, 2]}

    def node(k, i):
        if i == 0:
            return "gnd" if grounded[k] else names[k]
        if i == nsec:
            return "gnd" if grounded[k] else names[k] + "o"
        return f"{names[k]}_{i}"

    ports = [names[k] for k in range(3) if not grounded[k]]
    ports += [names[k] + "o" for k in range(3) if not grounded[k]]
    lines = []
    lines.append(f".subckt chan3mm_{geometry} {' '.join(ports)} gnd")
    lines.append(f"* {nsec} pi sections of {dz * 1e6:.0f} um. Per section and line: R0, "
                 f"{len(skin)} skin R||L pairs, self L; K to the neighbours;")
    lines.append(f"* shunt and coupling C each with {len(diel)} series R-C dielectric branches.")
    if any(grounded):
        lines.append("* Shields s1 and s2 are grounded at both ends here; their ladders are inside.")
    # series branches
    for i in range(1, nsec + 1):
        for k in range(3):
            n0, n1 = node(k, i - 1), node(k, i)
            x = f"{names[k]}_{i}"
            r0 = rdc * a0 * dz
            lines.append(f"R{x} {n0} {x}r {_g(r0)}")
            prev = f"{x}r"
            for j, (pk, ak) in enumerate(skin):
                rk = rdc * ak * dz
                nxt = f"{x}s{j}"
                lines.append(f"Rs{j}{x} {prev} {nxt} {_g(rk)}")
                lines.append(f"Ls{j}{x} {prev} {nxt} {_g(rk / pk)}")
                prev = nxt
            lines.append(f"L{x} {prev} {n1} {_g(lself * dz)}")
        for (k1, k2), kv in kc.items():
            lines.append(f"K{names[k1]}{names[k2]}_{i} L{names[k1]}_{i} L{names[k2]}_{i} {kv:.6f}")
    # shunt branches: half at the two ends (pi sections)
    def shunt(tag, na, nb, cval):
        if na == nb:
            return
        lines.append(f"C{tag} {na} {nb} {_g(cval * e_inf)}")
        for j, (pk, ak) in enumerate(diel):
            ck = cval * ak
            lines.append(f"Cd{j}{tag} {na} {tag}d{j} {_g(ck)}")
            lines.append(f"Rd{j}{tag} {tag}d{j} {nb} {_g(1.0 / (pk * ck))}")
    for i in range(nsec + 1):
        wgt = 0.5 if i in (0, nsec) else 1.0
        for k in range(3):
            shunt(f"g{names[k]}_{i}", node(k, i), "gnd", cg[k] * dz * wgt)
        for (k1, k2), cv in cc.items():
            shunt(f"c{names[k1]}{names[k2]}_{i}", node(k1, i), node(k2, i), cv * dz * wgt)
    lines.append(f".ends chan3mm_{geometry}")
    return lines


def ladder_text(xs: CrossSection = CrossSection(), nsec=N_SECTIONS):
    """The text of lane/chan3mm.sp (deterministic: no dates, fixed number formats)."""
    fig = figures(xs)
    lext = inductance_matrix(xs)
    cmat = xs.er * EPS0 * MU0 * np.linalg.inv(lext)
    h = [
        "* lane/chan3mm.sp -- GENERATED FILE: do not edit by hand.",
        f"* Written by `{GENERATOR}` (run from the repository root); the generator is model/channel.py.",
        "* tests/test_channel.py fails if this file differs from what the generator writes now.",
        "*",
        "* ashwire 3 mm silicon-interposer channel: a coupled RLGC ladder of three copper traces in",
        "* oxide over a ground plane, with skin-effect (parallel R-L) and dielectric (series R-C) branches.",
        f"* Cross-section: w {xs.w * 1e6:.2f} um, t {xs.t * 1e6:.2f} um, gap {xs.s * 1e6:.2f} um, "
        f"oxide {xs.h * 1e6:.2f} um to the plane,",
        f"*   eps_r {xs.er:g}, tan(d) {xs.tand:g} at 1 GHz, copper {xs.sigma:.3g} S/m, length "
        f"{xs.length * 1e3:g} mm.",
        f"* Per mm: Rdc {dc_resistance(xs) * 1e-3:.3f} ohm (skin corner {skin_corner(xs) / 1e9:.2f} GHz), "
        f"L {lext[1, 1] * 1e6:.4f} nH, M12 {lext[0, 1] * 1e6:.4f} nH, M13 {lext[0, 2] * 1e6:.4f} nH,",
        f"*   C to ground (middle line) {cmat[1].sum() * 1e9:.4f} pF, C12 {-cmat[0, 1] * 1e9:.4f} pF, "
        f"C13 {-cmat[0, 2] * 1e9:.4f} pF, G = w C tan(d).",
        "* Continuous model at 1 GHz, the line alone in 50 ohm, other lines in 50 ohm (computed by the",
        f"*   generator): victim |S21| {fig['s21_victim_db']:.3f} dB, clock |S21| "
        f"{fig['s21_clock_db']:.3f} dB, NEXT {fig['next_db']:.1f} dB, FEXT {fig['fext_db']:.1f} dB.",
        "* The ladder's own figures come from `python3 model/channel.py --check` (ngspice .ac/.tran).",
        "* No process corners: the interposer is not the chiplet's process; the same channel at all corners.",
        "* Ideal R, L, C and K elements: this is a model of the interposer, not a product cell.",
        "*",
        "* Subcircuits:",
        "*   chan3mm_data  a1 v1 a2 a1o v1o a2o gnd   victim v1 between aggressors a1, a2; near ends, then far",
        "*   chan3mm_clock ck cko gnd                 clock between shields grounded at both ends",
        "*   pad_esd       p gnd                      150 fF pad plus ESD, one at each end of every line",
        "",
    ]
    body = _ladder_subckt(xs, "data", nsec) + [""] + _ladder_subckt(xs, "clock", nsec) + [""]
    pad = [
        ".subckt pad_esd p gnd",
        "* The specification's 150 fF of pad plus ESD at each end of a line. The kit's bondpad model is",
        "* empty, so this is the project's own estimate: an ideal capacitor to ground.",
        "Cpad p gnd 150f",
        ".ends pad_esd",
        "",
    ]
    return "\n".join(h + body + pad)


def write_ladder(path=LADDER_PATH, xs: CrossSection = CrossSection(), nsec=N_SECTIONS):
    text = ladder_text(xs, nsec)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)
    return text


# ---------------------------------------------------------------------------------------------
# Check: the ladder in ngspice against the continuous model
# ---------------------------------------------------------------------------------------------

AC_POINTS = 10                  # per decade, 10 MHz..10 GHz, for the plot's overlay
TRAN_STOP = 3e-9


def _check_deck(ladder_path, workdir):
    p = PULSE
    src = (f"PULSE(0 1 {p['delay']:.6g} {p['edge']:.6g} {p['edge']:.6g} "
           f"{p['bit'] - p['edge']:.6g} 1)")
    deck = f"""chan3mm check: ladder .ac and single-bit .tran, 50 ohm source and loads, no pads
.include {ladder_path}
* S21 and S11 of the victim: drive v1, aggressors terminated at both ends
Vs1 s1 0 dc 0 ac 1
Rs1 s1 x1v1 50
Ra1n x1a1 0 50
Ra2n x1a2 0 50
Ra1f x1a1o 0 50
Rv1f x1v1o 0 50
Ra2f x1a2o 0 50
X1 x1a1 x1v1 x1a2 x1a1o x1v1o x1a2o 0 chan3mm_data
* NEXT and FEXT: drive a1, all other ends in 50 ohm
Vs2 s2 0 dc 0 ac 1
Rs2 s2 x2a1 50
Rv1n x2v1 0 50
Ra2n2 x2a2 0 50
Ra1f2 x2a1o 0 50
Rv1f2 x2v1o 0 50
Ra2f2 x2a2o 0 50
X2 x2a1 x2v1 x2a2 x2a1o x2v1o x2a2o 0 chan3mm_data
* clock line, shields grounded inside
Vs3 s3 0 dc 0 ac 1
Rs3 s3 x3ck 50
Rckf x3cko 0 50
X3 x3ck x3cko 0 chan3mm_clock
* single bit into the victim for the pulse check
Vp sp 0 {src}
Rsp sp x4v1 50
Ra1n4 x4a1 0 50
Ra2n4 x4a2 0 50
Ra1f4 x4a1o 0 50
Rv1f4 x4v1o 0 50
Ra2f4 x4a2o 0 50
X4 x4a1 x4v1 x4a2 x4a1o x4v1o x4a2o 0 chan3mm_data
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 {F_CHECK:.6g} {F_CHECK:.6g}
wrdata {workdir}/ac1g.txt v(x1v1o) v(x1v1) v(x2v1) v(x2v1o) v(x3cko)
ac dec {AC_POINTS} 10meg 10g
wrdata {workdir}/acsweep.txt v(x1v1o) v(x1v1) v(x2v1) v(x2v1o) v(x3cko)
tran 0.5p {TRAN_STOP:.6g} 0 0.5p
wrdata {workdir}/tran.txt v(x4v1o) v(sp)
.endc
.end
"""
    path = os.path.join(workdir, "check.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    return path


def _read_wrdata(path, ncols_expected):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != ncols_expected or data.shape[0] < 1 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"unreadable ngspice output {path}: shape {data.shape}")
    return data


def run_ladder(ladder_path=LADDER_PATH):
    """Run the ladder's check deck in ngspice; returns dict of arrays (complex S at 1 GHz and swept)."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found")
    workdir = tempfile.mkdtemp(prefix="chan3mm_")
    try:
        deck = _check_deck(os.path.abspath(ladder_path), workdir)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        proc = subprocess.run(["ngspice", "-b", deck], cwd=workdir, env=env,
                              capture_output=True, text=True)
        if proc.returncode != 0:
            raise RuntimeError(f"ngspice exited {proc.returncode}:\n{proc.stdout[-2000:]}\n{proc.stderr[-2000:]}")
        for word in ("Error", "error:", "singular"):
            if word in proc.stdout or word in proc.stderr:
                raise RuntimeError(f"ngspice reported '{word}':\n{proc.stdout[-2000:]}\n{proc.stderr[-2000:]}")
        res = {}
        for key in ("ac1g", "acsweep"):
            d = _read_wrdata(os.path.join(workdir, key + ".txt"), 11)
            v = d[:, 1::2] + 1j * d[:, 2::2]
            # 1 V EMF through 50 ohm into 50 ohm ports: S21 = 2 V_out; S11 = 2 V_in - 1
            res[key] = {"f": d[:, 0], "s21": 2 * v[:, 0], "s11": 2 * v[:, 1] - 1,
                        "next": 2 * v[:, 2], "fext": 2 * v[:, 3], "s21_clock": 2 * v[:, 4]}
        d = _read_wrdata(os.path.join(workdir, "tran.txt"), 3)
        res["tran"] = {"t": d[:, 0], "vout": d[:, 1], "vsrc": d[:, 2]}
        return res
    finally:
        shutil.rmtree(workdir, ignore_errors=True)


def check(ladder_path=LADDER_PATH, xs: CrossSection = CrossSection(), verbose=True):
    """Compare the ladder (ngspice) with the continuous model. Returns (ok, figures, ladder run)."""
    db = lambda x: 20.0 * np.log10(np.abs(x))
    cont = figures(xs)
    lad = run_ladder(ladder_path)
    a = lad["ac1g"]
    if not np.isclose(a["f"][0], F_CHECK, rtol=1e-6):
        raise RuntimeError(f"ngspice .ac point at {a['f'][0]} Hz, expected {F_CHECK}")
    t, vs, vc = pulse_response(xs)
    tr = lad["tran"]
    keep = t <= tr["t"][-1]
    vl = np.interp(t[keep], tr["t"], tr["vout"])
    vsl = np.interp(t[keep], tr["t"], tr["vsrc"])
    src_err = np.max(np.abs(vsl - vs[keep]))
    peak = np.max(np.abs(vc[keep]))
    dis = 100.0 * np.max(np.abs(vl - vc[keep])) / peak
    fig = {
        "s21_1g_ladder_db": float(db(a["s21"][0])),
        "s21_1g_continuous_db": float(cont["s21_victim_db"]),
        "s21_clock_1g_ladder_db": float(db(a["s21_clock"][0])),
        "s21_clock_1g_continuous_db": float(cont["s21_clock_db"]),
        "next_1g_ladder_db": float(db(a["next"][0])),
        "next_1g_continuous_db": float(cont["next_db"]),
        "fext_1g_ladder_db": float(db(a["fext"][0])),
        "fext_1g_continuous_db": float(cont["fext_db"]),
        "pulse_peak_mv": float(1e3 * peak),
        "pulse_peak_ladder_mv": float(1e3 * np.max(np.abs(vl))),
        "pulse_disagreement_pct": float(dis),
    }
    for k, v in fig.items():
        if not np.isfinite(v):
            raise RuntimeError(f"{k} is not a number")
    if src_err > 1e-3:
        raise RuntimeError(f"ngspice's source differs from the model's pulse by {src_err:.3g} V")
    fails = []
    if abs(fig["s21_1g_ladder_db"] - S21_TARGET_DB) > S21_TOL_DB:
        fails.append(f"ladder victim |S21| at 1 GHz {fig['s21_1g_ladder_db']:.3f} dB outside "
                     f"{S21_TARGET_DB} +- {S21_TOL_DB} dB")
    if dis > PULSE_LIMIT_PCT:
        fails.append(f"pulse disagreement {dis:.2f} % over {PULSE_LIMIT_PCT} %")
    ok = not fails
    if verbose:
        for k, v in fig.items():
            print(f"{k} = {v:.4f}")
        for msg in fails:
            print("FAIL: " + msg)
        print("channel_check = " + ("pass" if ok else "FAIL"))
    return ok, fig, lad


# ---------------------------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------------------------

def plot(lad, xs: CrossSection = CrossSection(), path=PLOT_PATH):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(7, 10, 301)
    sd = sparams(xs, "data", f)
    sc = sparams(xs, "clock", f)
    db = lambda x: 20.0 * np.log10(np.abs(x))
    sw = lad["acsweep"]
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                   gridspec_kw={"height_ratios": [1, 1.3]})
    through = [("victim |S21|", sd[:, 4, 1], "s21", "C0", "-"),
               ("clock |S21| (shields grounded)", sc[:, 1, 0], "s21_clock", "C1", "--")]
    coupled = [("NEXT a1 -> v1", sd[:, 1, 0], "next", "C2", "-"),
               ("FEXT a1 -> v1o", sd[:, 4, 0], "fext", "C3", "-")]
    for ax, curves in ((ax1, through), (ax2, coupled)):
        for label, y, key, col, ls in curves:
            ax.semilogx(f, db(y), color=col, ls=ls, label=label + ", RLGC model")
            ax.semilogx(sw["f"], db(sw[key]), "o", ms=3.5, mfc="none", color=col)
        ax.plot([], [], "o", ms=3.5, mfc="none", color="k", label="ladder lane/chan3mm.sp, ngspice .ac")
        ax.axvline(F_CHECK, color="0.5", ls=":", lw=0.8)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7, loc="lower left")
    v1g = db(lad["ac1g"]["s21"][0])
    ax1.plot([F_CHECK], [v1g], "kx", ms=7)
    ax1.annotate(f"1 GHz: {v1g:.2f} dB (ladder)", xy=(F_CHECK, v1g), xytext=(1.4e9, -1.2),
                 fontsize=8)
    ax1.set_ylim(-4, 0)
    ax1.set_ylabel("|S21| (dB)")
    ax1.set_title("ashwire chan3mm: 3 mm interposer trace, line alone in 50 ohm, other ends in "
                  "50 ohm, no pads", fontsize=9)
    ax2.set_ylim(-80, -20)
    ax2.set_xlim(1e7, 1e10)
    ax2.set_ylabel("crosstalk (dB)")
    ax2.set_xlabel("frequency (Hz)")
    fig.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


# ---------------------------------------------------------------------------------------------

def fit_errors(xs: CrossSection = CrossSection()):
    """Largest errors of the ladder's rational fits over 10 MHz..20 GHz, per cent."""
    f = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 400)
    s = 2j * np.pi * f
    a0, al, wref, skin = fit_skin(xs)
    z = a0 + al * s / wref + sum(ak * s / (s + pk) for pk, ak in skin)
    zt = internal_impedance(xs, f) / dc_resistance(xs)
    e_inf, diel = fit_dielectric(xs)
    e = e_inf + sum(ak / (1.0 + s / pk) for pk, ak in diel)
    et = permittivity(xs, f)
    return {"skin_fit_err_pct": 100 * np.max(np.abs(z - zt) / np.abs(zt)),
            "eps_fit_err_pct": 100 * np.max(np.abs(e.real / et.real - 1)),
            "tand_fit_err_pct": 100 * np.max(np.abs((e.imag / e.real) / (et.imag / et.real) - 1))}


def print_model(xs: CrossSection = CrossSection()):
    """Print the cross-section's figures as `name = number`."""
    lext = inductance_matrix(xs)
    cmat = xs.er * EPS0 * MU0 * np.linalg.inv(lext)
    r, l, g, c = rlgc(xs, [F_CHECK])
    rows = {
        "width_um": xs.w * 1e6,
        "width_for_minus2db_um": solve_width(xs) * 1e6,
        "rdc_ohm_per_mm": dc_resistance(xs) * 1e-3,
        "skin_corner_ghz": skin_corner(xs) / 1e9,
        "r_1ghz_ohm_per_mm": r[0, 1, 1] * 1e-3,
        "r_10ghz_ohm_per_mm": rlgc(xs, [10e9])[0][0, 1, 1] * 1e-3,
        "l_self_nh_per_mm": lext[1, 1] * 1e6,
        "m12_nh_per_mm": lext[0, 1] * 1e6,
        "m13_nh_per_mm": lext[0, 2] * 1e6,
        "c_ground_middle_pf_per_mm": cmat[1].sum() * 1e9,
        "c12_pf_per_mm": -cmat[0, 1] * 1e9,
        "c13_pf_per_mm": -cmat[0, 2] * 1e9,
        "g_1ghz_us_per_mm": g[0, 1, 1] * 1e3,
        "tand_from_g_1ghz": g[0, 1, 1] / (2 * np.pi * F_CHECK * c[0, 1, 1]),
        "z0_lossless_ohm": np.sqrt(lext[1, 1] / c[0, 1, 1]),
        "delay_lossless_ps": xs.length * np.sqrt(lext[1, 1] * c[0, 1, 1]) * 1e12,
    }
    rows.update(figures(xs))
    rows["s21_victim_10mhz_db"] = figures(xs, 10e6)["s21_victim_db"]
    rows["s21_victim_10ghz_db"] = figures(xs, 10e9)["s21_victim_db"]
    rows.update(crosstalk(xs))
    rows.update(fit_errors(xs))
    for k, v in rows.items():
        print(f"{k} = {v:.4f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="only check the existing ladder file")
    ap.add_argument("--ladder", default=LADDER_PATH, help="ladder file to write and/or check")
    ap.add_argument("--no-plot", action="store_true", help="skip doc/plots/channel_loss.png")
    args = ap.parse_args(argv)
    xs = CrossSection()
    print_model(xs)
    if not args.check:
        write_ladder(args.ladder, xs)
        print(f"wrote {os.path.relpath(args.ladder, os.getcwd())}")
    try:
        ok, fig, lad = check(args.ladder, xs)
    except Exception as exc:                                     # a check that can't run fails
        print(f"FAIL: channel check could not run: {exc}")
        print("channel_check = FAIL")
        return 2
    if not args.check and not args.no_plot:
        plot(lad, xs)
        print(f"wrote {os.path.relpath(PLOT_PATH, os.getcwd())}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
