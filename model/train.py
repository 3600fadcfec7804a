"""The model's 16 bits as the RTL's behavioural lane sees them, and the RTL's training run on them.

The interface (binding, shared with the RTL): five $readmemh files in one folder, passed to the
training harness as +lane_dir=FOLDER:
  skew.hex       16 entries: bit b's whole-UI delay against the clock lane, W_b (0..15);
  code_k.hex     16*2*128 entries, index (b*2 + L)*128 + c: the serial position k (0..63) that slicer L
                 (0: slicer_e on the ck0 line, 1: slicer_o on ck180) of bit b decides on its n-th edge
                 at deskew code c: position 2n + k, i.e. stream bit 2n + k - W_b;
  code_perr.hex  same index: the probability that this decision is wrong, x 65536, saturated at 65535;
  trim_pone.hex  16*2*64 entries, index (b*2 + L)*64 + t: the probability that slicer L reads 1 while
                 the driver is idle, at trim code t = {t5, t4..t0}, x 65536, saturated at 65535;
  code_delay.hex same index as code_k.hex: D_L(c) in ps, rounded, the deskew line's delay from its
                 input to its output at code c (the stand-in moves bit b's word clock by the change of
                 line e's delay; only differences between codes matter to it). The model measures one
                 deskew at the corner, so every bit carries the same two lines.

Timing (the equations behind code_k and code_perr). Slicer L of bit b samples at
    t_n = T_FIRST + Phi_L(c) + n PERIOD,     Phi_e(c) = phi_ck0 + D_e(c),  Phi_o(c) = phi_ck180 + D_o(c)
phi the clock's phases after ck1g (blocks.clock_phase) and D the deskew's delays, whole periods
included (blocks.deskew_table). Bit b's data arrive as if launched (W_b + f_b) UI after the lane's own
bit (the lane's bit, b = 0, has W = f = 0); the decided bit is the one whose eye window
[tau_c - UI/2, tau_c + UI/2) holds the instant, tau_c the statistical eye's centre:
    k = floor((Phi_L(c) - f_b UI - tau_c) / UI + 1/2) + K0,   tau = Phi_L(c) - f_b UI - (k - K0) UI,
K0 one constant for every bit, line and code (edge numbering is the stand-in's own), and
    perr = BER_j(tau, theta_bL)            (stateye.StatEye, with noise and 3 ps rms jitter)
at the slicer's threshold after calibration, theta_bL = thr(t*) + o_bL, t* the trim code that puts
theta nearest the signal's zero level g(0) (an ideal calibration; the RTL's own result is what the
margins below use).

Offsets: o_bL = delta_slc,bL - delta_fe,b, the slicer's own random offset less the front end's
(common to a bit's two slicers), both Gaussian with the sigmas of OFFSET_SIGMA, drawn with a fixed
seed; bit 0 (the lane's) has none. In idle the slicer input is g(0) + n, so
    P(one | t) = P(g(0) + n > thr(t) + o_bL) = Q((thr(t) + o_bL - g(0)) / sigma_n).
"""

import dataclasses
import re
import shlex
import subprocess
from pathlib import Path

import numpy as np

from model import spice

UI = 500e-12
PERIOD = 2 * UI
N_BITS = 16
SEED = 20261220            # fixed: skews and offsets of the 16 bits
SKEW_WHOLE = (0, 3)        # UI, whole part of a bit's skew, uniform (bit 0: 0)
SKEW_FRACTION = (0.0, 1.0) # UI, fractional part, uniform (bit 0: 0)
SIGMA_J = 3e-12            # s rms, the specification's assumed clock jitter
BER_TARGET = 1e-12
P_SCALE = 65536

# Random offsets referred to the slicer input, one sigma (V), per corner:
#   front   rx_front's out - ref at zero input, common to a bit's two slicers: the sample standard
#           deviation of offset_mv over 30 mismatch samples, `signoff sim signoff/ashwire.toml
#           rx_front_ac --corner X --samples 30` (2026-12-20): 14.1 / 11.3 / 16.4 mV typ / slow / fast
#           (largest 42.7 / 33.5 / 49.9 mV);
#   slicer  each slicer's own offset at trim code 0 (ideal inputs at the front end's common mode): the
#           sample standard deviation of slicer_raw_e_mv and slicer_raw_o_mv over the 60 slicers of the
#           slicer_offset bench (30 samples a corner, the slicer with its resistor-string trim), bench
#           slicer_offset in `.ci/run` on a clean clone of commit b087c9d (2026-12-20): 10.4 / 9.6 /
#           10.2 mV typ / slow / fast.
OFFSET_SIGMA = {
    "typ": {"front": 14.1e-3, "slicer": 10.4e-3},
    "slow": {"front": 11.3e-3, "slicer": 9.6e-3},
    "fast": {"front": 16.4e-3, "slicer": 10.2e-3},
}
OFFSET_SOURCE = "the slicer's sigma from the slicer_offset bench at the corner"


@dataclasses.dataclass
class Bits:
    """The 16 bits' own parameters."""
    whole: np.ndarray        # (16,) int, W_b
    fraction: np.ndarray     # (16,) float, f_b (UI)
    offset: np.ndarray       # (16, 2) V, o_bL


def draw_bits(corner, seed=SEED):
    """Skews and offsets of the 16 bits, from a fixed seed; bit 0 is the lane's (no skew, no offset)."""
    rng = np.random.default_rng(seed)
    whole = rng.integers(SKEW_WHOLE[0], SKEW_WHOLE[1] + 1, N_BITS)
    fraction = rng.uniform(SKEW_FRACTION[0], SKEW_FRACTION[1], N_BITS)
    sig = OFFSET_SIGMA[corner]
    front = rng.normal(0.0, sig["front"], N_BITS)
    own = rng.normal(0.0, sig["slicer"], (N_BITS, 2))
    offset = own - front[:, None]
    whole[0], fraction[0], offset[0] = 0, 0.0, 0.0
    return Bits(whole=whole, fraction=fraction, offset=offset)


def sampling_phase(clock, deskew, line, codes):
    """Phi_L(c) (s): the sampling edges' time after a ck1g rising edge, modulo nothing (whole periods
    of the deskew included), for line "e" or "o" at deskew codes `codes`."""
    base = clock.ck0 if line == "e" else clock.ck180
    return base + deskew.delay[line][np.asarray(codes)]


def raw_k(phi, fraction, tau_c):
    """floor((Phi - f UI - tau_c)/UI + 1/2): the decided position before the constant K0."""
    return np.floor((phi - fraction * UI - tau_c) / UI + 0.5).astype(int)


def ideal_trim(trim, offset, g0):
    """The trim code t* (0..63) whose threshold thr(t) + offset lies nearest g0 (V)."""
    codes = np.arange(64)
    return int(codes[np.argmin(np.abs(trim.at(codes) + offset - g0))])


@dataclasses.dataclass
class Tables:
    skew: np.ndarray         # (16,)
    code_k: np.ndarray       # (16, 2, 128)
    code_perr: np.ndarray    # (16, 2, 128) probabilities
    trim_pone: np.ndarray    # (16, 2, 64) probabilities
    k0: int
    tau: np.ndarray          # (16, 2, 128) s, the sampling instant after the decided bit's launch
    code_delay: np.ndarray   # (16, 2, 128) int ps, D_L(c)


def tables(bits, clock, deskew, trim, eye, g0, sigma_n, tau_c):
    """The five tables of the interface from the model (see the module's docstring)."""
    codes = np.arange(128)
    raw = np.zeros((N_BITS, 2, 128), int)
    phis = {}
    for li, line in enumerate("eo"):
        phis[line] = sampling_phase(clock, deskew, line, codes)
        for b in range(N_BITS):
            raw[b, li] = raw_k(phis[line], bits.fraction[b], tau_c)
    k0 = -int(raw.min())
    code_k = raw + k0
    if code_k.max() > 63:
        raise ValueError(f"the decided positions span {code_k.max() + 1} UI: more than code_k.hex's 0..63")
    tau = np.zeros((N_BITS, 2, 128))
    perr = np.zeros((N_BITS, 2, 128))
    pone = np.zeros((N_BITS, 2, 64))
    tcodes = np.arange(64)
    for b in range(N_BITS):
        for li, line in enumerate("eo"):
            tau[b, li] = phis[line] - bits.fraction[b] * UI - raw[b, li] * UI
            theta = trim.at(ideal_trim(trim, bits.offset[b, li], g0)) + bits.offset[b, li]
            perr[b, li] = np.interp(tau[b, li], eye.taus, eye.ber(theta))
            z = (trim.at(tcodes) + bits.offset[b, li] - g0) / sigma_n
            pone[b, li] = 0.5 * _erfc(z / np.sqrt(2.0))
    if tau.min() < eye.taus[0] or tau.max() > eye.taus[-1]:
        raise ValueError("a sampling instant lies outside the statistical eye's span")
    delay_ps = np.stack([np.round(np.asarray(deskew.delay[line]) * 1e12) for line in "eo"]).astype(int)
    if delay_ps.min() < 0:
        raise ValueError("a deskew delay below zero: code_delay.hex is unsigned")
    code_delay = np.broadcast_to(delay_ps, (N_BITS, 2, 128)).copy()
    return Tables(skew=bits.whole.copy(), code_k=code_k, code_perr=perr, trim_pone=pone, k0=k0, tau=tau,
                  code_delay=code_delay)


def _erfc(x):
    from scipy.special import erfc
    return erfc(x)


def to_fixed(p):
    """Probabilities as the interface's integers: p x 65536, saturated at 65535."""
    return np.minimum(np.round(np.asarray(p) * P_SCALE), P_SCALE - 1).astype(int)


def write_tables(t, folder):
    """skew.hex, code_k.hex, code_perr.hex, trim_pone.hex, code_delay.hex into folder: one hex number
    a line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = {"skew.hex": t.skew.reshape(-1), "code_k.hex": t.code_k.reshape(-1),
             "code_perr.hex": to_fixed(t.code_perr).reshape(-1), "trim_pone.hex": to_fixed(t.trim_pone).reshape(-1),
             "code_delay.hex": t.code_delay.reshape(-1)}
    for name, values in files.items():
        (folder / name).write_text("".join(f"{int(v):x}\n" for v in values))
    return folder


def read_tables(folder):
    """The five files back, as integer arrays of the interface's shapes (a check of the format)."""
    folder = Path(folder)
    shapes = {"skew.hex": (16,), "code_k.hex": (16, 2, 128), "code_perr.hex": (16, 2, 128),
              "trim_pone.hex": (16, 2, 64), "code_delay.hex": (16, 2, 128)}
    out = {}
    for name, shape in shapes.items():
        lines = (folder / name).read_text().split("\n")
        if lines[-1] != "":
            raise ValueError(f"{name} does not end in a newline")
        lines = lines[:-1]
        if not all(re.fullmatch(r"[0-9a-f]+", x) for x in lines):
            raise ValueError(f"{name} holds a line that is not one hex number")
        values = np.array([int(x, 16) for x in lines])
        if values.size != int(np.prod(shape)):
            raise ValueError(f"{name} has {values.size} entries, not {int(np.prod(shape))}")
        out[name] = values.reshape(shape)
    return out


# ---------------------------------------------------------------------------------------------
# The RTL's training harness
# ---------------------------------------------------------------------------------------------

@dataclasses.dataclass
class Training:
    word_clocks: int
    error: int
    codes: np.ndarray        # (16, 2)
    trims: np.ndarray        # (16, 2)
    trace: str               # path of the deskew sweep's CSV
    cal_trace: str           # path of the calibration's CSV
    cpu: float               # s, build and run


def parse_harness(text):
    """train_word_clocks, train_error and the 16 'bit B code_e C code_o C trim_e T trim_o T' lines."""
    wc = re.findall(r"^train_word_clocks = (\d+)\s*$", text, re.M)
    err = re.findall(r"^train_error = ([01])\s*$", text, re.M)
    rows = re.findall(r"^bit (\d+) code_e (\d+) code_o (\d+) trim_e (\d+) trim_o (\d+)\s*$", text, re.M)
    if len(wc) != 1 or len(err) != 1:
        raise spice.SimError("the training harness did not print train_word_clocks and train_error once each")
    codes = np.full((N_BITS, 2), -1)
    trims = np.full((N_BITS, 2), -1)
    for b, ce, co, te, to in rows:
        b = int(b)
        if not 0 <= b < N_BITS:
            raise spice.SimError(f"the training harness printed bit {b}")
        codes[b] = int(ce), int(co)
        trims[b] = int(te), int(to)
    if np.any(codes < 0) or len(rows) != N_BITS:
        raise spice.SimError(f"the training harness printed {len(rows)} bit lines, not one for each of the 16 bits")
    if np.any(codes > 127) or np.any(trims > 63):
        raise spice.SimError("the training harness printed a code over 127 or a trim over 63")
    return int(wc[0]), int(err[0]), codes, trims


HARNESS_SEED = 1           # the stand-in's clock and divider phases and the TX start offset
WORDS_NEVER = 65535        # the RTL's training-word counter saturates here: a training that ends on
                           # its error flag never completes and is given this count (link.figures)


def harness(lane, folder):
    """The RTL's training of the 16 bits on the tables in `folder`: the RTL's own harness (the
    logic's Makefile, target train-harness) built into the run folder (no cache), then run with
    +lane_dir=folder and a fixed seed. A training that ends on its error flag is returned with
    error = 1: its word count is the count up to the flag, not a training time (link.figures)."""
    import shutil
    root = spice.ROOT
    out = Path(lane.folder) / "harness"
    shutil.rmtree(out, ignore_errors=True)              # built afresh in every run: no cache
    trace, cal = out / "deskew_trace.csv", out / "cal_trace.csv"
    before = spice.children_cpu()
    # No wall-clock limit: the harness stops itself after a fixed count of words (link_tb's
    # run_limit_words, a $fatal), and signoff's time-out of the bench fails a run that hangs.
    built = subprocess.run(["make", "-s", "train-harness", f"OUT={out}", "VERILATOR_JOBS=1"], cwd=root,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise spice.SimError(f"the training harness did not build: {(built.stdout + built.stderr)[-600:]}")
    cmd = [str(out / "obj" / "Vlink_tb"), f"+lane_dir={folder}", f"+seed={HARNESS_SEED}", f"+trace={trace}",
           f"+cal_trace={cal}", "+verilator+quiet"]
    done = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    cpu = spice.children_cpu() - before
    (out / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spice.SimError(f"the training harness failed (exit {done.returncode}): {(done.stdout + done.stderr)[-600:]}")
    wc, err, codes, trims = parse_harness(done.stdout)
    lane.log(f"training: {' '.join(shlex.quote(c) for c in cmd)}: {wc} 16-bit words (8 ns each), error flag {err}; "
             f"build and run {cpu:.1f} CPU s")
    for path in (trace, cal):
        if not path.exists():
            raise spice.SimError(f"the training harness wrote no {path.name}")
    return Training(word_clocks=wc, error=err, codes=codes, trims=trims, trace=str(trace), cal_trace=str(cal), cpu=cpu)
