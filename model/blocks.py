"""Block measurements for the link model, on the corner's transistors.

Each function below writes one ngspice deck of the listed cells ($SIGNOFF_NETLIST) under the corner's
model header ($SIGNOFF_HEADER), runs it through the lane script's session (model/lane.py, Lane.sim:
one ngspice run, its CPU time logged, any ngspice error a SimError) and returns what the model needs:

  front_ac      rx_front's Zin(f) and Z_T(f) (.ac) with the lane's load on out and ref, its DC
                transfer (ref - out against pad current), txdrv's output admittance at the pad's
                operating point, and the output noise at the slicer input (.noise of the whole
                analog data path: txdrv, pads, the 3 mm line, rx_front; KLU is not used);
  tx_step       the data bit's TX side as in the lane (ser8, txdrv, the inverter and the two
                aggressor drivers) into the real line and receivers: which ck1g edge launches which
                serial bit, the driver's Norton current step, and the transistor front's own
                response to the same edges (a check of the pulse model);
  clock_phase   the clock lane (its txdrv fed with the clock ser8's own dout, shielded line,
                rx_front, clkbuf with the spine load): the phase of ck0 and ck180 after ck1g;
  deskew_table  both deskew lines' delays at a few codes (straight lines between them);
  slicer_trim   the slicer's switching threshold at a set of trim codes (its LSB and the trim's
                compression) and at code 0 (its nominal offset).

Frequencies: the .ac runs sweep the pulse model's own FFT grid (model/pulse.py, GRID), so no
transfer function is interpolated. Times are on the lane's clock: ck1g's first rising 50 % crossing
is T_FIRST, and a bit launched by the ck1g edge T_FIRST + m UI is "launched at slot m".
"""

import dataclasses

import numpy as np

from model import spice
from model.pulse import GRID

UI = 500e-12
PERIOD = 2 * UI
WORD = 8 * UI
T_FIRST = 1e-9
EDGE = 30e-12

# Loads that stand for what the lane has and these decks do not (the same estimates as lane/).
WIRE_OUT_REF = "6f"        # rx_bit: 30 um from rx_front to the two slicers, on out and on ref
SCK_LOAD = "30f"           # a slicer's and des2to8's clock inputs and 40 um of wire (deskew bench)
SPINE = "170f"             # lane_top: 850 um of spine a phase


def _wrdata(path, ncols):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames): a 2-D array, or SimError."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimError(f"{path} can't be read: {error}") from None
    if data.shape[1] != ncols or not np.all(np.isfinite(data)):
        raise spice.SimError(f"{path}: {data.shape[1]} columns (expected {ncols}) or a value that is not a number")
    return data


# Every operating point of these decks is found by source stepping alone first (no direct Newton
# attempt, no gmin stepping, no transient operating point): direct Newton fails on them and dynamic
# gmin stepping takes about ten times the iterations to the same point. Where source stepping
# fails, the deck runs again with ngspice's whole sequence.
OP_FIRST = (".option gminsteps=0 noopiter", "optran 0 0 1 0 1u 0")


def _sim(lane, body, name):
    """One ngspice run of `body` under the corner's header and cells, in the lane's run folder;
    returns its log text (the deck's echo lines) and adds its CPU time to the lane's."""
    option, optran = OP_FIRST
    quick = body.replace("\n.control\n", f"\n{option}\n.control\n{optran}\n", 1)
    if quick == body:
        raise ValueError(f"the deck {name} has no .control section")
    before = spice.children_cpu()
    for k, text in enumerate((quick, body)):
        deck = "\n".join([f"* ashwire model: {name} at {lane.corner}", f'.include "{lane.header}"',
                          f'.include "{lane.netlist}"', text, ".end", ""])
        try:
            text, _ = spice.run(deck, lane.folder, f"{name}_full" if k else name)
            break
        except spice.SimError:
            if k:
                raise
            lane.log(f"{name}: source stepping found no operating point (its messages: {name}.log); ngspice's "
                     f"whole sequence follows ({name}_full)")
    cpu = spice.children_cpu() - before             # a failed first attempt included
    lane.cpu += cpu
    lane.log(f"{name}: ngspice {cpu:.1f} CPU s")
    return text


# ---------------------------------------------------------------------------------------------
# front_ac: small-signal and DC figures of rx_front and txdrv, noise at the slicer input
# ---------------------------------------------------------------------------------------------

@dataclasses.dataclass
class FrontAC:
    f: np.ndarray            # Hz, the pulse grid's bins 0..K (bin 0 from a 1 kHz point)
    zin: np.ndarray          # ohm, rx_front's input impedance (cell alone, pad pin)
    zt: np.ndarray           # ohm, (ref - out) / I(pad) with the lane's load on out and ref
    y_tx: np.ndarray         # S, txdrv's output admittance at the pad's operating point (din 0 and 1 averaged)
    i_dc: np.ndarray         # A, pad current of the DC sweep
    v_dc: np.ndarray         # V, ref - out at those currents
    vpad: float              # V, rx_front's pad at zero current
    vcm: float               # V, (out + ref)/2 at zero current
    i_pos: float             # A, txdrv's current out of its pad pin into a pad held at vpad, din = 1
    i_neg: float             # A, the same, din = 0 (negative)
    noise_v: float           # V rms, ref - out, from .noise over NOISE_BAND
    noise_v_wide: float      # V rms, the same from 10 kHz (for the record: below 1 MHz it is drift)


NOISE_BAND = (1e6, 10e9)   # Hz: below 1 MHz noise moves slower than a training and acts as offset
                           # drift (re-calibration); above 10 GHz the front end has no gain left
NOISE_POINTS = 10          # a decade: the density is integrated in log f (trapezoids of S f d ln f)
DC_STEP = "10u"            # A: the receiver curve bends by 3 % over 0.2 mA, so a straight line
                           # between points misses it by nanovolts

# Each half of the DC curve starts from the operating point (source stepping finds no point at
# -300 uA from nothing at fast), and txdrv's admittance is a deck of its own, its pads at rx_front's
# level from the start (at fast, source stepping finds no point after they are moved there).
AC_DECK = """* rx_front with the lane's load on out and ref: the wire and both slicers (clocks low: precharge,
* the state .ac can linearise; a clocked StrongARM has no operating point in evaluation)
Vdd_f vddf 0 {{vdd}}
Iin 0 padf dc 0 ac 1
Xfe padf outf reff vddf 0 rx_front
Cw_of outf 0 {wire}
Cw_rf reff 0 {wire}
Xs1 reff outf 0 0 0 0 0 0 0 q1 q1b vddf 0 slicer
Xs2 reff outf 0 0 0 0 0 0 0 q2 q2b vddf 0 slicer
.control
set wr_singlescale
set wr_vecnames
op
let vpad = v(padf)
let vcm = (v(outf) + v(reff)) / 2
echo "fe_op $&vpad $&vcm"
dc Iin 0 300u {dc_step}
let vs = v(reff) - v(outf)
wrdata {folder}/front_dc_up.txt vs
dc Iin 0 -300u -{dc_step}
let vs = v(reff) - v(outf)
wrdata {folder}/front_dc_down.txt vs
ac lin 1 1k 1k
let zt = v(reff) - v(outf)
wrdata {folder}/front_ac0.txt v(padf) zt
ac lin {npts} {fstart:.10e} {fstop:.10e}
let zt = v(reff) - v(outf)
wrdata {folder}/front_ac.txt v(padf) zt
.endc
"""

TX_AC_DECK = """* txdrv's output admittance at din = 0 and at din = 1, each pad held at rx_front's pad level
Vdd_t vddt 0 {{vdd}}
Vpt0 padt0 0 dc {vpad:.6f} ac 1
Xtx0 0 0 padt0 vddt 0 txdrv
Vpt1 padt1 0 dc {vpad:.6f} ac 1
Xtx1 vddt 0 padt1 vddt 0 txdrv
.control
set wr_singlescale
set wr_vecnames
op
let ineg = i(Vpt0)
let ipos = i(Vpt1)
echo "tx_op $&ineg $&ipos"
ac lin 1 1k 1k
let ytx0 = -i(Vpt0)
let ytx1 = -i(Vpt1)
wrdata {folder}/tx_ac0.txt ytx0 ytx1
ac lin {npts} {fstart:.10e} {fstop:.10e}
let ytx0 = -i(Vpt0)
let ytx1 = -i(Vpt1)
wrdata {folder}/tx_ac.txt ytx0 ytx1
.endc
"""

NOISE_DECK = """* the whole analog data path for .noise: driver, wires, pads, the 3 mm coupled line, receivers
Vdd_n vddn 0 {{vdd}}
Vdinn dinn 0 {{vdd}}
Xtn dinn 0 ptni vddn 0 txdrv
Cw_tn ptni 0 10f
Rw_tn ptni ptn 1
Va1 dina1 0 0
Xta1 dina1 0 pa1 vddn 0 txdrv
Xta2 dina1 0 pa2 vddn 0 txdrv
Xp1 pa1 0 pad_esd
Xp2 ptn 0 pad_esd
Xp3 pa2 0 pad_esd
Xch pa1 ptn pa2 pr1 prn pr2 0 chan3mm_data
Xp4 pr1 0 pad_esd
Xp5 prn 0 pad_esd
Xp6 pr2 0 pad_esd
Xra1 pr1 oa1 ra1 vddn 0 rx_front
Xra2 pr2 oa2 ra2 vddn 0 rx_front
Rw_rn prn prni 1
Cw_rn prni 0 10f
Inz 0 prni dc 0 ac 1
Xfn prni outn refn vddn 0 rx_front
Cw_on outn 0 {wire}
Cw_rn2 refn 0 {wire}
Xn1 refn outn 0 0 0 0 0 0 0 n1 n1b vddn 0 slicer
Xn2 refn outn 0 0 0 0 0 0 0 n2 n2b vddn 0 slicer
.control
set wr_singlescale
set wr_vecnames
noise v(refn,outn) Inz dec {points} 10k {fhi:.4e}
setplot previous
wrdata {folder}/front_noise.txt onoise_spectrum
.endc
"""


def front_ac(lane):
    """rx_front's Zin and Z_T and DC transfer, txdrv's output admittance at rx_front's pad level,
    and the noise (three runs)."""
    f = GRID.f
    k = len(f) - 1                     # bins 1..K swept on the grid; bin 0 from 1 kHz
    grid = dict(folder=lane.folder, npts=k, fstart=f[1], fstop=f[-1])
    text = _sim(lane, AC_DECK.format(wire=WIRE_OUT_REF, dc_step=DC_STEP, **grid), "front_ac")
    ops = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] == "fe_op":
            ops[words[0]] = [float(x) for x in words[1:]]
    if len(ops.get("fe_op", [])) != 2:
        raise spice.SimError("front_ac printed no operating point of rx_front")
    text = _sim(lane, TX_AC_DECK.format(vpad=ops["fe_op"][0], **grid), "tx_ac")
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] == "tx_op":
            ops[words[0]] = [float(x) for x in words[1:]]
    if len(ops.get("tx_op", [])) != 2:
        raise spice.SimError("tx_ac printed no operating point of txdrv")
    _sim(lane, "\n".join([lane.lane_includes(), NOISE_DECK.format(wire=WIRE_OUT_REF, folder=lane.folder,
                                                                  fhi=NOISE_BAND[1], points=NOISE_POINTS)]), "front_noise")
    folder = lane.folder
    cplx = lambda a, c: a[:, c] + 1j * a[:, c + 1]
    columns = []
    for name, n in (("front_ac", 5), ("tx_ac", 5)):
        sweep, at_dc = _wrdata(folder / f"{name}.txt", n), _wrdata(folder / f"{name}0.txt", n)
        if len(sweep) != k or not np.allclose(sweep[:, 0], f[1:], rtol=1e-6):
            raise spice.SimError(f"{name}'s .ac points are not the pulse grid's bins")
        columns += [np.concatenate([cplx(at_dc, c).real, cplx(sweep, c)]) for c in (1, 3)]
    zin, zt, y0, y1 = columns
    y_tx = 0.5 * (y0 + y1)
    up, down = _wrdata(folder / "front_dc_up.txt", 2), _wrdata(folder / "front_dc_down.txt", 2)
    dc = np.concatenate([down[::-1], up[1:]])
    nz = _wrdata(folder / "front_noise.txt", 2)
    fn, sn = nz[:, 0], nz[:, 1] ** 2            # V^2/Hz
    band = (fn >= NOISE_BAND[0] * 0.999) & (fn <= NOISE_BAND[1] * 1.001)
    noise = float(np.sqrt(np.trapezoid(sn[band] * fn[band], np.log(fn[band]))))
    wide = float(np.sqrt(np.trapezoid(sn * fn, np.log(fn))))
    out = FrontAC(f=f, zin=zin, zt=zt, y_tx=y_tx, i_dc=dc[:, 0], v_dc=dc[:, 1], vpad=ops["fe_op"][0],
                  vcm=ops["fe_op"][1], i_pos=ops["tx_op"][1], i_neg=ops["tx_op"][0], noise_v=noise,
                  noise_v_wide=wide)
    lane.log(f"front_ac: Zin at 1 GHz {abs(np.interp(1e9, f, zin.real) + 1j * np.interp(1e9, f, zin.imag)):.1f} Ohm, "
             f"Z_T at DC {zt[0].real:.0f} Ohm, txdrv {out.i_pos * 1e6:.1f} / {out.i_neg * 1e6:.1f} uA into "
             f"{out.vpad:.3f} V, |Z_tx| at 1 GHz {1 / abs(np.interp(1e9, f, y_tx.real) + 1j * np.interp(1e9, f, y_tx.imag)):.0f} Ohm; "
             f"noise at the slicer input {noise * 1e3:.3f} mV rms over {NOISE_BAND[0]:.0e}-{NOISE_BAND[1]:.0e} Hz "
             f"({wide * 1e3:.3f} mV from 10 kHz)")
    return out


# ---------------------------------------------------------------------------------------------
# tx_step: the data bit's TX side into the real line and receivers
# ---------------------------------------------------------------------------------------------

@dataclasses.dataclass
class TxStep:
    t: np.ndarray            # s, 1 ps grid from 0 to the run's end
    dout: np.ndarray         # V, ser8's dout
    i_pin: np.ndarray        # A, out of the victim txdrv's pad pin (into the 10 fF / 1 Ohm wire)
    v_pin: np.ndarray        # V, at that pin
    i_pin_a: np.ndarray      # A, out of aggressor 1's txdrv pad pin (straight onto its pad)
    v_pin_a: np.ndarray      # V, at that pin
    v_s: np.ndarray          # V, the victim's slicer input ref - out (transistors)
    m_first: int             # slot of serial bit 0 (d0 of the first word): bit i leaves at slot m_first + i
    rises: list              # slots of the pattern's rising data edges
    falls: list              # slots of its falling data edges
    t_cq: float              # s, ck1g edge to dout's 50 % crossing (median over the pattern's edges)

    def launch(self, slot):
        """The ck1g edge (s) that launches a bit at `slot`."""
        return T_FIRST + slot * UI


TX_DECK = """* the data bit's TX side after ser8, as in lane/lane_top.sp and lane/tx_bit.sp, into the real line
* and receivers; dout is ser8's own, from the lane script's ser8 run (a PWL of its edges)
Cw_dout dout 0 4f       $ as tx_bit
Xtx dout 0 ptx vdd 0 txdrv
Vam ptx padtxi 0        $ ammeter at txdrv's pad pin
Cw_pad padtxi 0 10f     $ as tx_bit
Rw_pad padtxi padtx 1   $ as tx_bit
Xinv adin dout vdda 0 sg13g2_inv_2
Cw_adin adin 0 8f       $ as lane_top
Xta1 adin 0 pta1x vdda 0 txdrv
Vam1 pta1x pta1 0       $ ammeter at aggressor 1's pad pin
Xta2 adin 0 pta2 vdda 0 txdrv
Xp1 pta1 0 pad_esd
Xp2 padtx 0 pad_esd
Xp3 pta2 0 pad_esd
Xch pta1 padtx pta2 pra1 padrx pra2 0 chan3mm_data
Xp4 pra1 0 pad_esd
Xp5 padrx 0 pad_esd
Xp6 pra2 0 pad_esd
Xra1 pra1 oa1 ra1 vdda 0 rx_front
Xra2 pra2 oa2 ra2 vdda 0 rx_front
Rw_rx padrx padi 1      $ as rx_bit
Cw_rx padi 0 10f        $ as rx_bit
Xfe padi out ref vdd 0 rx_front
Cw_out out 0 {wire}
Cw_ref ref 0 {wire}
Xs1 ref out 0 0 0 0 0 0 0 q1 q1b vdd 0 slicer
Xs2 ref out 0 0 0 0 0 0 0 q2 q2b vdd 0 slicer"""

PRE_STEP = 0.5e-9          # s of the run before the rising step's launch edge (from the operating point)
STEP_SETTLE = 2e-9         # s from each step's launch to the next, and after the last


def edge_pwl(name, t, v, t_start, t_end, around=50e-12, step=10e-12):
    """A voltage source on net `name` that follows v(t + t_start) for t in 0 .. t_end - t_start:
    points every `step` within `around` of each mid-level crossing, held in between. (Each PWL
    point is a time step of the run: 2 ps points made a clock-lane run 2.5 times longer.)"""
    from model.lane import crossings
    mid = 0.5 * (v.max() + v.min())
    cross = crossings(t, v, mid, 0)
    cross = cross[(cross > t_start + around) & (cross < t_end - around)]
    pts = [t_start] + [x for c in cross for x in np.arange(c - around, c + around + step / 2, step)] + [t_end]
    pts = np.unique(np.clip(pts, t_start, t_end))
    vals = np.interp(pts, t, v)
    pairs = " ".join(f"{a - t_start:.5e} {b:.5f}" for a, b in zip(pts, vals))
    return f"V{name} {name} 0 PWL({pairs})"


def tx_step(lane):
    """txdrv, the inverter and the aggressor drivers -> pads, 3 mm line, pads -> rx_front.

    The victim driver takes ser8's dout from the lane script's ser8 run (model/lane.py, ser8_timing),
    from 0.5 ns before its first rising edge's launch to 2 ns after its first falling edge's (the
    falling edge launched 4 UI after the rising one): one rising and one falling step, each settled
    for 2 ns. The analog cells start from their operating point, as in the lane; the run's time 0 is
    the lane's t_start, and the waveforms are returned on the lane's time."""
    from model.lane import SUPPLY
    ser = spice.read_raw(lane.folder / "ser8_timing.raw")
    rise = lane.first_slot + 8
    t_start = T_FIRST + rise * UI - PRE_STEP
    t_end = T_FIRST + (rise + 4) * UI + STEP_SETTLE
    if t_end > ser["time"][-1]:
        raise spice.SimError(f"tx_step needs ser8's dout up to {t_end * 1e9:.1f} ns; its run ends at {ser['time'][-1] * 1e9:.1f} ns")
    body = [lane.lane_includes(), f"Vdd vdd 0 {SUPPLY}", f"Vdda vdda 0 {SUPPLY}",
            edge_pwl("dout", ser["time"], ser["v(dout)"], t_start, t_end),
            TX_DECK.format(wire=WIRE_OUT_REF), ".control", "set filetype=binary",
            "save v(dout) v(ptx) i(vam) v(pta1x) i(vam1) v(ref) v(out)",
            f"tran 5p {t_end - t_start:.4e} 0 10p", "write tx_step.raw", ".endc"]
    _sim(lane, "\n".join(body), "tx_step")
    raw = spice.read_raw(lane.folder / "tx_step.raw")
    t = np.arange(0, raw["time"][-1], 1e-12)
    at = lambda name: np.interp(t, raw["time"], raw[name])
    out = TxStep(t=t + t_start, dout=at("v(dout)"), i_pin=at("i(vam)"), v_pin=at("v(ptx)"), i_pin_a=at("i(vam1)"),
                 v_pin_a=at("v(pta1x)"), v_s=at("v(ref)") - at("v(out)"), m_first=lane.first_slot, rises=[rise],
                 falls=[rise + 4], t_cq=lane.t_cq)
    lane.log(f"tx_step: a rising step launched at slot {rise} and a falling one at {rise + 4}")
    return out


# ---------------------------------------------------------------------------------------------
# deskew_table: the two lines' code-to-delay tables
# ---------------------------------------------------------------------------------------------

DESKEW_CODES = (0, 64, 127)  # the straight lines between them miss the present line by up to 2.7 /
                             # 2.8 / 3.1 ps typ / slow / fast (codes 122 / 56 / 72), under half a step
                             # (5.8 to 9.4 ps): every code of the deskew bench's runs (signoff sim
                             # signoff/ashwire.toml deskew --corner C; typ, slow 2026-12-20 on the cell
                             # before its start-up mend, fast 2026-12-21); at codes 32 and 96 up to 2.4 ps
DESKEW_HOLD = 6e-9         # s a code is held: the measured edge enters 1.3 ns after the change and
                           # leaves up to 3.7 ns later (code 127 at slow, the deskew cell's header)
DESKEW_LEAD = 2            # code 0 is read at the 3rd rising input edge: the first, from the operating
                           # point, fixes whole periods and leaves the line early
DESKEW_TMAX = "20p"        # the table is a straight line between its codes; its steps' own error at
                           # 20 ps is under that line's


@dataclasses.dataclass
class DeskewTable:
    codes: tuple             # the measured codes
    delay: dict              # s, {"e": (128,), "o": (128,)}: input rising edge to output rising edge,
                             # whole periods included, straight lines between the measured codes
    measured: dict           # s, {"e": [...], "o": [...]} at `codes`
    cin: float               # F, one clock input's capacitance (charge of a rising edge over vdd)


def deskew_table(lane):
    """Both lines of one deskew, 30 fF on each output (the deskew bench's load), at DESKEW_CODES.

    Each code is held DESKEW_HOLD; the e code changes 0.3 ns before a rising edge of cki_e and the o
    code 0.3 ns before one of cki_o (each while its own clock is low, as the cell asks), and each
    line's delay is read from the rising input edge one period after that change. The first output
    edge of each line (from the operating point, nothing in flight) fixes the whole periods; code 0
    is read by continuity with it, and each later code as the first edge out after the last code's
    delay: the line is monotonic (row deskew_monotonic) and 64 codes add less than a period (0.45 to
    0.54 ns over the corners, the deskew bench). Between the measured codes the table is the
    straight line: the line is built of equal units, but its steps run 5.8 to 9.4 ps, so the table
    misses a code by up to 3.1 ps (DESKEW_CODES); the deskew bench checks every code."""
    from model.lane import SUPPLY, crossings, level_source
    codes = DESKEW_CODES
    # code 0 holds from the start, its read edge entering as if it had changed a period before
    n_first = DESKEW_LEAD - 1
    change = {"e": [T_FIRST + (n_first * PERIOD) + k * DESKEW_HOLD - 0.3e-9 for k in range(len(codes))]}
    change["o"] = [c + UI for c in change["e"]]
    t_end = change["e"][-1] + DESKEW_HOLD
    body = [lane.clock_source("cki_e"),
            f"Vcki_o cki_o 0 PULSE(0 {{vdd}} {T_FIRST + UI - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} {UI - EDGE:.4e} {PERIOD:.1e})",
            f"Vdd vdd 0 {SUPPLY}",
            "Xd cki_e cki_o e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0 cko_e cko_o vdd 0 deskew",
            f"Cle cko_e 0 {SCK_LOAD}", f"Clo cko_o 0 {SCK_LOAD}"]
    for line in "eo":
        body += [level_source(f"{line}{bit}", [c >> bit & 1 for c in codes], [0.0] + change[line][1:])
                 for bit in range(7)]
    body += [".control", "set filetype=binary", "save v(cki_e) v(cki_o) v(cko_e) v(cko_o) i(vcki_e)",
             f"tran 5p {t_end:.4e} 0 {DESKEW_TMAX}", "write deskew_table.raw", ".endc"]
    _sim(lane, "\n".join(body), "deskew_table")
    raw = spice.read_raw(lane.folder / "deskew_table.raw")
    t = raw["time"]
    measured = {}
    for line in "eo":
        ins = crossings(t, raw[f"v(cki_{line})"], lane.vdd / 2, +1)
        outs = crossings(t, raw[f"v(cko_{line})"], lane.vdd / 2, +1)
        if not len(ins) or not len(outs):
            raise spice.SimError(f"deskew line {line}: no clock edges")
        prev = outs[0] - ins[0]
        found = []
        for k, code in enumerate(codes):
            t_in = ins[np.argmin(np.abs(ins - (change[line][k] + 0.3e-9 + PERIOD)))] if k else ins[DESKEW_LEAD]
            nxt = change[line][k + 1] if k + 1 < len(codes) else t_end
            cand = outs[(outs > t_in) & (outs < nxt)]
            if not len(cand):
                raise spice.SimError(f"deskew line {line}: the edge entering at {t_in * 1e9:.2f} ns (code {code}) "
                                     f"does not leave before the next change")
            if k == 0:
                out = cand[np.argmin(np.abs(cand - t_in - prev))]
            else:               # the next edge out after the last code's delay (monotonic; 64 codes
                later = cand[cand - t_in > prev]    # add 0.6 to 0.73 ns, under a period)
                if not len(later):
                    raise spice.SimError(f"deskew line {line}: no edge leaves later than code {codes[k - 1]}'s delay")
                out = later[0]
            prev = out - t_in
            found.append(prev)
        if np.any(np.diff(found) <= 0):
            raise spice.SimError(f"deskew line {line} is not monotonic at codes {codes}: {np.round(np.array(found) * 1e12)} ps")
        measured[line] = found
    ins = crossings(t, raw["v(cki_e)"], lane.vdd / 2, +1)
    window = (t > ins[2] - 100e-12) & (t < ins[2] + 300e-12)
    cin = max(float(np.trapezoid(-raw["i(vcki_e)"][window], t[window])) / lane.vdd, 0.0)
    out = DeskewTable(codes=codes, delay={line: np.interp(np.arange(128), codes, measured[line]) for line in "eo"},
                      measured=measured, cin=cin)
    for line in "eo":
        lane.log(f"deskew line {line}: {', '.join(f'{d * 1e12:.0f}' for d in measured[line])} ps at codes "
                 f"{', '.join(map(str, codes))} (whole periods included)")
    lane.log(f"deskew input capacitance {cin * 1e15:.2f} fF")
    return out


# ---------------------------------------------------------------------------------------------
# clock_phase: where ck0 and ck180 rise after ck1g
# ---------------------------------------------------------------------------------------------

CLOCK_SETTLE = 16e-9       # s: clkbuf's duty servo rings after the clock starts, longest at slow
CLOCK_TMAX = "20p"
CLOCK_READ = 3e-9          # s of edges read after it: three of each phase
CLOCK_IDLE = 2e-9          # s the clock lane's driver idles from the start

CLOCK_DECK = """* the clock lane from its driver on, as lane/clock_lane.sp and lane/lane_top.sp: dout is built
* from ser8's own edges (the lane script's ser8 run), 10101010 with d0 = 1 as the clock lane sends it;
* the driver idles over the operating point and the first {idle_ns} ns (clkbuf's RC mean then starts
* at the clock's mean rather than at one of its rails)
Vcidle cidle 0 PWL(0 {{vdd}} {idle:.4e} {{vdd}} {idle_end:.4e} 0)
Xtc doutc cidle pctxi vdd 0 txdrv
Cw_ct pctxi 0 10f       $ as tx_bit
Rw_ct pctxi pctx 1      $ as tx_bit
Xpc1 pctx 0 pad_esd
Xchc pctx pcrx 0 chan3mm_clock
Xpc2 pcrx 0 pad_esd
Rw_crx pcrx pcrxi 1     $ as clock_lane
Cw_crx pcrxi 0 10f      $ as clock_lane
Xfc pcrxi outc refc vdd 0 rx_front
Cw_oc outc 0 10f        $ as clock_lane
Xbuf outc ck0 ck180 ck250 vdd 0 clkbuf
Csp0 ck0 0 {spine}      $ as lane_top
Csp180 ck180 0 {spine}  $ as lane_top
Cdk0 ck0 0 {cdsk16:.4e}   $ 16 deskew inputs (measured, deskew_table)
Cdk180 ck180 0 {cdsk16:.4e}
Cw_250 ck250 0 50f      $ estimate: the RX word clock's net"""


@dataclasses.dataclass
class ClockPhase:
    ck0: float               # s, mean of (ck0's rising edges - T_FIRST) modulo PERIOD, over the read span
    ck180: float             # s, the same for ck180 (taken in ck0 + 0 .. PERIOD)
    spread: float            # s, peak-to-peak of ck0's edges against a straight 1 ns grid in that span
    drift: float             # s, mean ck0 phase in the read span's second half less its first half


def clock_dout(lane, n_slots):
    """ser8's clock-pattern dout (10101010, d0 = 1 first) as the PWL of its own edges: a rising edge
    after one bit on d0's ck1g polarity and a falling edge after one bit on the other, both from the
    lane script's ser8 run (lane.launch_edges), each put at its slot. Returns (t, v) on a 1 ps grid
    from 0."""
    ser = spice.read_raw(lane.folder / "ser8_timing.raw")
    t, v = ser["time"], ser["v(dout)"]
    d0_parity = lane.first_slot % 2
    up = lane.launch_edges[("rise", d0_parity, True)][0]
    down = lane.launch_edges[("fall", 1 - d0_parity, True)][0]
    span = np.arange(-100e-12, 100e-12, 1e-12)
    rise = np.interp(up + span, t, v)
    fall = np.interp(down + span, t, v)
    r_off = (up - T_FIRST) % UI              # each edge's delay from its ck1g edge
    f_off = (down - T_FIRST) % UI
    grid = np.arange(0, T_FIRST + n_slots * UI, 1e-12)
    out = np.full(grid.shape, 0.0)
    for m in range(-2, n_slots):
        up_edge = (m % 2) == d0_parity
        centre = T_FIRST + m * UI + (r_off if up_edge else f_off)
        shape = rise if up_edge else fall
        k = (grid >= centre + span[0])
        out[k] = np.interp(grid[k] - centre, span, shape, left=shape[0], right=shape[-1])
    return grid, out


def clock_phase(lane, cin):
    """The clock lane's driver, shielded channel, rx_front and clkbuf with the spine's load (170 fF a
    phase and 16 deskew inputs of capacitance cin), from the operating point, for CLOCK_SETTLE +
    CLOCK_READ: the phases of ck0 and ck180 read over the last CLOCK_READ."""
    from model.lane import SUPPLY, crossings
    n_slots = int(np.ceil((CLOCK_SETTLE + CLOCK_READ) / UI)) + 2
    tg, vg = clock_dout(lane, n_slots)
    t_end = CLOCK_SETTLE + CLOCK_READ
    body = [lane.lane_includes(), f"Vdd vdd 0 {SUPPLY}", edge_pwl("doutc", tg, vg, 0.0, t_end),
            CLOCK_DECK.format(spine=SPINE, cdsk16=16 * cin, idle_ns=f"{CLOCK_IDLE * 1e9:g}", idle=CLOCK_IDLE - EDGE / 2,
                              idle_end=CLOCK_IDLE + EDGE / 2), ".control", "set filetype=binary",
            "save v(doutc) v(ck0) v(ck180) v(outc)", f"tran 5p {t_end:.4e} 0 {CLOCK_TMAX}", "write clock_phase.raw", ".endc"]
    _sim(lane, "\n".join(body), "clock_phase")
    raw = spice.read_raw(lane.folder / "clock_phase.raw")
    t = raw["time"]
    e0 = crossings(t, raw["v(ck0)"], lane.vdd / 2, +1)
    e180 = crossings(t, raw["v(ck180)"], lane.vdd / 2, +1)
    e0, e180 = e0[e0 > CLOCK_SETTLE], e180[e180 > CLOCK_SETTLE]
    if len(e0) < 3 or len(e180) < 3:
        raise spice.SimError("clock_phase: ck0 or ck180 does not toggle after the settling time")
    ph0 = (e0 - T_FIRST) % PERIOD
    ph0 = ph0[0] + ((ph0 - ph0[0] + PERIOD / 2) % PERIOD) - PERIOD / 2     # no wrap inside the set
    ph180 = (e180 - T_FIRST) % PERIOD
    ph180 = ph0.mean() + ((ph180 - ph0.mean()) % PERIOD)
    half = len(ph0) // 2
    out = ClockPhase(ck0=float(ph0.mean()), ck180=float(ph180.mean()), spread=float(np.ptp(ph0)),
                     drift=float(ph0[half:].mean() - ph0[:half].mean()))
    lane.log(f"clock_phase: ck0 rises {out.ck0 * 1e12:.1f} ps and ck180 {out.ck180 * 1e12:.1f} ps after a ck1g "
             f"rising edge (modulo 1 ns; {len(ph0)} edges from {CLOCK_SETTLE * 1e9:.0f} ns), spacing "
             f"{(out.ck180 - out.ck0) * 1e12:.1f} ps; spread {out.spread * 1e12:.2f} ps, drift {out.drift * 1e12:.2f} ps")
    return out


# ---------------------------------------------------------------------------------------------
# slicer_trim: the slicer's threshold against its trim code
# ---------------------------------------------------------------------------------------------

TRIM_CODES = (-31, 0, 8, 16, 24, 31)   # signed trims measured (-m: t5 = 1); at codes 1 and 4 the
                                        # straight line between them is within 0.06 mV of a measurement
                                        # (typ, all magnitudes 0, 1, 4, 8, 16, 24, 31, both signs, 2026-12-20)
TRIM_MIRRORED = (8, 16, 24)             # thr(-m) = -thr(+m): t5 swaps the two rails of each pair of a
                                        # symmetric circuit; measured alike within the search's 0.39 mV at
                                        # typ, slow and fast (both signs, 2026-12-20)
TRIM_HALVINGS = 10                # bisection of +-TRIM_SPAN: 0.39 mV resolution
TRIM_SPAN = 0.2                   # V
TRIM_CLOCK = 0.15e-9              # s: a trial's clock edge; the operating point is the precharge
TRIM_READ = 1.2e-9                # s from that edge to reading q
TRIM_TMAX = "50p"                 # a decision is a sign: the steps that resolve it need not be fine


@dataclasses.dataclass
class SlicerTrim:
    signed: np.ndarray       # signed trim s = +m (t5 = 0) or -m (t5 = 1) of the measured codes
    threshold: np.ndarray    # V, the switching threshold of inp - inn at those codes (nominal devices)
    lsb: float               # V, (threshold(+31) - threshold(-31)) / 62, as the slicer bench defines it

    def at(self, code):
        """Threshold (V) at a 6-bit code {t5, t4..t0}: the straight line between the measured codes."""
        code = np.asarray(code)
        s = np.where(code & 32, -(code & 31), code & 31)
        return np.interp(s, self.signed, self.threshold)


def slicer_trim(lane, vcm):
    """Slicers at the trim codes of TRIM_CODES, side by side, inputs from ideal sources at the front
    end's output common mode vcm (V) with 6 fF of wire each, q and qb loaded with 12 fF (the slicer
    bench's load): each instance's threshold by bisection of its own DC input, all in step. Each
    trial starts from the operating point (clock low: precharge), the clock rises at 0.15 ns and
    q is read 1.2 ns later (+-2 mV resolves in 0.46 ns at slow, the slicer's header; an input
    closer to the threshold than that may stay unresolved, which errs by less than the input).
    The codes of TRIM_MIRRORED with t5 = 1 are taken as the mirror of their t5 = 0 twins."""
    signed = list(TRIM_CODES)
    n = len(signed)
    body = ["Vdd vdd 0 {vdd}", f"Vck ck 0 PULSE(0 {{vdd}} {TRIM_CLOCK:.3e} 30p 30p 2.2n 10n)"]
    for k, s in enumerate(signed):
        code = (32 if s < 0 else 0) | abs(s)
        bits = " ".join("vdd" if code >> b & 1 else "0" for b in range(5, -1, -1))
        body += [f"Vp{k} p{k} 0 dc {vcm:.5f}", f"Vn{k} n{k} 0 dc {vcm:.5f}",
                 f"X{k} p{k} n{k} ck {bits} q{k} qb{k} vdd 0 slicer", f"Cq{k} q{k} 0 12f", f"Cqb{k} qb{k} 0 12f"]
    # the search: lo, hi, mid live in the const plot; each trial alters the DC sources only (no
    # reset: a reset re-reads the model libraries, about 7 s a trial)
    body += [".control", "setplot const", f"let lo = vector({n}) * 0 - {TRIM_SPAN}",
             f"let hi = vector({n}) * 0 + {TRIM_SPAN}", "let mid = (lo + hi) / 2", f"repeat {TRIM_HALVINGS}"]
    for k in range(n):
        body += [f"let vp = {vcm:.5f} + mid[{k}] / 2", f"let vn = {vcm:.5f} - mid[{k}] / 2",
                 f"alter Vp{k} dc = $&vp", f"alter Vn{k} dc = $&vn"]
    body += [f"tran 5p {TRIM_CLOCK + TRIM_READ:.3e} 0 {TRIM_TMAX}"]
    for k in range(n):
        body += [f"let qf = v(q{k})[length(v(q{k})) - 1]", f'set q{k}s = "$&qf"']
    body += ["setplot const", "destroy all"]
    for k in range(n):
        body += [f"if $q{k}s > {lane.vdd / 2:.4f}", f"let hi[{k}] = mid[{k}]", "else", f"let lo[{k}] = mid[{k}]", "end"]
    body += ["let mid = (lo + hi) / 2", "end",
             "let k = 0", f"while k < {n}", "let v = mid[k]", "echo \"thr $&k $&v\"", "let k = k + 1", "end",
             ".endc"]
    text = _sim(lane, "\n".join(body), "slicer_trim")
    thr = {}
    for line in text.split("\n"):
        w = line.split()
        if len(w) == 3 and w[0] == "thr":
            thr[int(float(w[1]))] = float(w[2])
    if sorted(thr) != list(range(len(signed))):
        raise spice.SimError(f"slicer_trim printed thresholds for {sorted(thr)} of {len(signed)} codes")
    out = trim_table(signed, [thr[k] for k in range(len(signed))])
    lane.log(f"slicer_trim: thresholds {', '.join(f'{s:+d}: {v * 1e3:.2f}' for s, v in zip(out.signed, out.threshold))} "
             f"mV; LSB {out.lsb * 1e3:.3f} mV; code 0 {out.at(0) * 1e3:.3f} mV")
    return out


def trim_table(signed, thresholds):
    """The SlicerTrim of thresholds (V) measured at signed trims, with TRIM_MIRRORED's negative codes
    added as mirrors. A trim that lowers the threshold as its signed code rises is taken as it is
    (its LSB comes out negative): the calibration, not this measurement, is what such a slicer fails.
    Thresholds that are not monotonic, or that lie at the search's edge, are no measurement."""
    signed, th = list(signed), list(thresholds)
    for m in TRIM_MIRRORED:
        signed.append(-m)
        th.append(-th[signed.index(m)])
    order = np.argsort(signed)
    signed, th = np.array(signed)[order], np.array(th)[order]
    steps = np.diff(th)
    if not (np.all(steps > 0) or np.all(steps < 0)) or np.any(np.abs(th) > TRIM_SPAN * 0.99):
        raise spice.SimError(f"slicer_trim: thresholds not monotonic in the trim or at the search's edge: {np.round(th * 1e3, 2)} mV")
    return SlicerTrim(signed=signed, threshold=th, lsb=float((th[-1] - th[0]) / (signed[-1] - signed[0])))
