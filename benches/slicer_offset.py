"""slicer_offset: the threshold of one bit's receive path before and after the RTL's offset calibration.

    python3 benches/slicer_offset.py        under signoff: the [[bench]] slicer_offset, one corner and
                                            one mismatch sample a run (signoff/ashwire.toml)

What is simulated: the receive pad with its 150 fF of pad and ESD and nothing driving it but the
bench's DC current source Ipad (0 while calibrating: the driver idle, no line current, DR-2 and
DR-8), rx_front, and the bit's two slicers with inp = ref and inn = out as in lane/rx_bit.sp,
clocked as the lane clocks them (1 GHz full-swing CMOS, sck_o half a period after sck_e). Four
ngspice runs of one netlist, each loading the kit's mismatch sections with the sample's seed
($SIGNOFF_SEED, through signoff's header), so all four draw the same mismatch (checked: each
transient's operating point must give the DC run's ref - out to 1 uV):
  dc       a DC sweep of Ipad at code 0: ref - out against the pad current;
  code0    from the operating point at code 0: each slicer alone (ideal inputs), then the whole
           path, slicer_e then slicer_o (threshold searches, below);
  cal      from the operating point at code 0, line idle: the product's offset calibration,
           rtl/offset_cal.sv, in Icarus through ngspice's d_cosim (benches/slicer_offset_top.sv
           wraps it: decisions in, trims out), until done; the codes it chose;
  trimmed  from the operating point at those codes: the whole path, slicer_e then slicer_o.
The trimmed threshold is taken with the slicers' trim reference at its operating point, i.e.
settled: right after the calibration the reference is still recovering from the code changes (its
ladder centre dips about 17 mV at a change and needs some 100 ns, typ), which moved a threshold by
2.5 mV in a trial run (typ, sample 1); from the operating point, 300 ns of clocking moved it by
less than the search's resolution (same trial).

Definitions of the printed figures (mV, referred to the slicer input, ref - out):
- raw_mv: the threshold of the whole path at trim code 0: the pad current I at which a slicer's
  decision flips, as the change of ref - out it makes, (ref - out)(I) - (ref - out)(0); the larger
  magnitude of the two slicers. raw_e_mv, raw_o_mv: each slicer's, signed (positive: the slicer
  reads 0 with the line idle).
- trimmed_mv: the same at the codes offset_cal chose on this sample's own mismatch (code_e,
  code_o: the signed trim, t5 ? -m : +m; range_err: offset_cal's flag).
- slicer_raw_mv: the slicer's own offset at code 0: the same two slicers fed from ideal sources at
  the common mode of out and ref; the larger magnitude (slicer_raw_e_mv, slicer_raw_o_mv signed).
- fe_offset_mv: out - ref at zero pad current (DC operating point), the front end's part (DR-2).
- band_mv: the widest band of inputs in which a decision only repeats the one before (below).
- cal_ns: how long the calibration took in the bench; cpu_s: CPU seconds of the sample (Icarus
  compile and the four ngspice runs); retries: runs repeated with gear integration after ngspice's
  time step collapsed (below).

How a threshold is measured: by bisection on a static input, one decision a clock period, inside
one transient (the control script stops the transient, reads the slicer's held output, alters the
source, resumes). At 1 GHz a StrongARM does not resolve an input of a mV or so before it
precharges (2.9 mV wide at slow, 0.05-0.3 mV at typ and fast, sample 1 of the trial runs) and its
output then keeps the last decision, so the flip point depends on the decision before. So each
test decision is preceded, in the precharge half-period before it, by a preset of the slicer's held
output (a bench switch on q and qb, open while the slicer evaluates): preset low, the search finds
the rising flip point U; preset high, the falling flip point L; the threshold is (U + L)/2 (rising
and falling averaged; the two searches alternate decision by decision) and band = U - L. A test
input is applied 0.95 ns before its sampling edge, right after the edge before. With ideal inputs
both slicers are searched at once (each has its own sources); through the path they share the pad
current, so slicer_e is searched first, then slicer_o, and the other slicer decides on the same
input meanwhile, as it does in the lane (its precharge kick lands on the searched slicer's sampling
instant through out and ref: about 1.5 mV between its two decisions, typ, sample 1). ref - out at a
flip current is read from the DC sweep (linear interpolation between 2 uA points). Resolution, as
2 x window / 2**bits: 0.25 mV (1/8 of the 1.95 mV LSB) for each; a search that ends at its
window's edge is repeated over +-64 mV at the same resolution.

The calibration: offset_cal with WordsPerStep = 1 and PipeWords = PIPE_WORDS on a 1 GHz bench word
clock, each word holding the latest decision of each slicer in all 8 of its slots. The product
counts 16 words of 8 decisions a step; the simulation has no noise, so every decision at one code
is the same and one word decides as 16 would. The product's 4 pipeline words give a new code 32 ns
before its first counted decision, and the slicers' trim reference needs time: a code change pulls
its ladder centre down by about 17 mV, which recovers in some 25 ns and then overshoots by about
10 mV near 45 ns (typ, trial run), and the trim's gain follows it (the slicer cell's header: 3.4 %
per 10 mV); a change of t5 swaps the trim rails (1 % after 5.5 ns typ, 7 ns slow). So after each
trim change the wrapper keeps the words invalid for QUIET word clocks (offset_cal's word counter
does not move) and stops both slicers' clocks for all but the last two of them (their decisions
would not be counted; a stopped clock saves simulation time): each counted decision falls
QUIET + PIPE_WORDS - 0.5 = 31.5 ns after its code reached the slicer, where the product's first
counted decision falls (its 4 pipeline words of 8 ns). With 12 quiet words (13.5 ns) slicer_e's
ladder centre was still about 7 mV below its settled level after a change of t0 (at 31.5 ns about
1 mV above; typ sample 4, scratch run) and the bench's SAR chose a code the product would not: typ sample 4 with the present rx_front read slicer_e at code -11 as over-trimmed though
its settled threshold there is +1.4 mV, and ended at -10 (+7.9 mV); with 30 and with 60 quiet
words it kept -11 (scratch runs of the sample's calibration deck, 2026-12-20). The 18 more quiet
words cost about 23 CPU s a sample (same runs). The SAR, its order and its rule are the RTL's,
unchanged.

A run whose time step collapses ("Timestep too small") is repeated once with gear integration in
place of the trapezoidal rule, and counted in retries; a second failure fails the sample.
The script exits non-zero when a simulation fails, when calibration does not finish in 300 ns, when
the runs disagree on the mismatch, or when a search ends at its window's edge after the retry.
"""

import os
import re
import subprocess
import sys
import resource
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import spice  # noqa: E402

PIPE_WORDS = 2           # words ignored after a trim change (1 ns each); see the docstring
WORDS_PER_STEP = 1       # words counted a SAR step
QUIET = 30               # word clocks without a valid word after a trim change: the product's 32 ns (above)

# Search windows and bits (volts at the slicer input; path windows are turned into pad current
# with the front end's transimpedance from the DC sweep). 2 x window / 2**bits is the resolution.
IDEAL_WINDOW, IDEAL_BITS = 0.032, 8       # slicer alone at code 0: +-32 mV, 0.25 mV
RAW_WINDOW, RAW_BITS = 0.004, 5           # path at code 0, about the slicer alone: +-4 mV, 0.25 mV
TRIM_WINDOW, TRIM_BITS = 0.008, 6         # path after calibration, about zero line current: +-8 mV, 0.25 mV
WIDE_WINDOW, WIDE_BITS = 0.064, 9         # retry when a search ends at its window's edge: +-64 mV, 0.25 mV
# The transient's largest time step. Sample 1 at typ gave the same figures, within one step of the
# searches, at 10, 20, 40 and 80 ps (scratch runs of this script, 2026-12-20); 40 ps costs about
# two thirds of the CPU time of 20 ps.
TSTEP = "40p"
CAL_TSTEP = "40p"        # the calibration run's
CAL_LIMIT_NS = 300       # the calibration must end within this (6 steps of about 33 ns: 170 ns)
DC_SWEEP = (-150e-6, 150e-6, 2e-6)        # Ipad sweep for ref - out (A)
TRIMS = [f"t{s}{k}" for s in "eo" for k in range(5, -1, -1)]


class BenchError(RuntimeError):
    """The bench could not produce its figures."""


def compile_rtl(folder):
    """Compile the bench wrapper and the product's offset_cal for d_cosim; return the .vvp path."""
    vvp = folder / "slicer_offset.vvp"
    cmd = ["iverilog", "-g2012", "-Wall",
           "-P", f"slicer_offset_top.WordsPerStep={WORDS_PER_STEP}",
           "-P", f"slicer_offset_top.PipeWords={PIPE_WORDS}",
           "-P", f"slicer_offset_top.Quiet={QUIET}",
           "-s", "slicer_offset_top", "-o", str(vvp),
           str(ROOT / "benches" / "slicer_offset_top.sv"), str(ROOT / "rtl" / "offset_cal.sv")]
    done = subprocess.run(cmd, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[:400]}")
    return vvp


def netlist(header, cells, vvp=None, codes=(0, 0)):
    """The circuit: pad, front end, two slicers, their input switches and presets, and either the
    digital side (offset_cal in Icarus, vvp) or trim inputs held at codes (slicer_e, slicer_o)."""
    return f"""* ashwire slicer_offset: one mismatch sample at one corner (written by benches/slicer_offset.py)
.include "{header}"
.include "{cells}"
Vdd vdd 0 {{vdd}}
* ---- the bit's receive path, as lane/rx_bit.sp ----
Ipad 0 pad dc 0           ; bench stimulus: current into the pad; 0 = the driver idle (no line current)
Cpad pad 0 150f           ; pad plus ESD (the project's own capacitor)
Rw_pad pad padi 1         ; wire estimate, as lane/rx_bit.sp
Cw_pad padi 0 10f         ; wire-load estimate, as lane/rx_bit.sp
Xfe padi out ref vdd 0 rx_front
Cw_out out 0 6f           ; wire-load estimate, as lane/rx_bit.sp
Cw_ref ref 0 6f           ; wire-load estimate, as lane/rx_bit.sp
* slicer inputs: inp = ref, inn = out through closed bench switches (path), or ideal sources at the
* same common mode (the slicer alone); cpath/cideal are the bench's mode levels
Spe ref pe cpath 0 swin
Sne out ne cpath 0 swin
Spo ref po cpath 0 swin
Sno out no cpath 0 swin
Sie ipe pe cideal 0 swin
Sje ine ne cideal 0 swin
Sio ipo po cideal 0 swin
Sjo ino no cideal 0 swin
Vipe ipe 0 dc 0.8
Vine ine 0 dc 0.8
Vipo ipo 0 dc 0.8
Vino ino 0 dc 0.8
Vcpath cpath 0 dc 1
Vcideal cideal 0 dc 0
.model swin sw vt=0.5 vh=0.1 ron=1 roff=1e12
* ---- sampling clocks as the lane gives them, 1 GHz full-swing CMOS with 50 % duty and 30 ps edges
* (10-90 %): ck_e rises through vdd/2 at 0.5 ns + k, ck_o half a period later, both low until
* then. Written as tanh of a sine, which sets no breakpoints (a pulse source sets four a period,
* each a short time step; the u() steps fall where the clocks are at 0 V); the
* slicers get them through the bench's gate (cen_e, cen_o: 1, or 0 during the calibration's quiet
* times, always switched while the clock is low) ----
Bcke ck_e 0 v = {{vdd/2}} * (1 + tanh(11.7 * sin(6.283185307e9 * time - 3.141592654))) * u(time - 0.25e-9)
Bcko ck_o 0 v = {{vdd/2}} * (1 - tanh(11.7 * sin(6.283185307e9 * time - 3.141592654))) * u(time - 0.75e-9)
Bgte sck_e 0 v = v(ck_e) * v(cen_e)
Bgto sck_o 0 v = v(ck_o) * v(cen_o)
Xsle pe ne sck_e te5 te4 te3 te2 te1 te0 qe qeb vdd 0 slicer
Xslo po no sck_o to5 to4 to3 to2 to1 to0 qo qob vdd 0 slicer
Cqe qe 0 12f              ; des2to8's input and wire (estimate, as benches/slicer.sp)
Cqeb qeb 0 12f
Cqo qo 0 12f
Cqob qob 0 12f
* ---- presets of the held outputs for the threshold searches: a switch closed for 0.33 ns in the
* middle of each slicer's precharge half-period, in series with an enable switch closed while
* pen = 1 (never during the calibration); sine controls set no breakpoints (no extra time steps) ----
Spqe qe nqe pwe 0 swpre
Spbe qeb nbe pwe 0 swpre
Spqo qo nqo pwo 0 swpre
Spbo qob nbo pwo 0 swpre
Seqe nqe pqe pen 0 swin
Sebe nbe pbe pen 0 swin
Seqo nqo pqo pen 0 swin
Sebo nbo pbo pen 0 swin
Vpqe pqe 0 dc 0
Vpbe pbe 0 dc {{vdd}}
Vpqo pqo 0 dc 0
Vpbo pbo 0 dc {{vdd}}
Vpen pen 0 dc 0
Vpwe pwe 0 sin(0 1 1G 0 0 0)     ; peaks at k + 0.25 ns: closed from about k + 0.10 to k + 0.43 ns
Vpwo pwo 0 sin(0 1 1G 0 0 180)   ; peaks at k + 0.75 ns
.model swpre sw vt=0.5 vh=0.1 ron=100 roff=1e12
{digital(vvp, codes)}"""


def trim_bits(code):
    """{t5, t4..t0} of a signed trim code."""
    mag = abs(code)
    return [1 if code < 0 else 0] + [(mag >> k) & 1 for k in range(4, -1, -1)]


def digital(vvp, codes):
    """The digital side, or the trim inputs held at codes. The analog devices come first and in the
    same order in every deck, so every run draws the same mismatch (checked: d0)."""
    if vvp is None:
        levels = trim_bits(codes[0]) + trim_bits(codes[1])
        return ("".join(f"V{n} {n} 0 {'{vdd}' if b else '0'}\n" for n, b in zip(TRIMS, levels))
                + "Vcen_e cen_e 0 1\nVcen_o cen_o 0 1\n")
    return f"""* ---- the digital side: benches/slicer_offset_top.sv (offset_cal inside) in Icarus ----
Vwclk wclk 0 sin({{vdd/2}} {{vdd/2}} 1G 0 0 90)   ; bench word clock: rises through vdd/2 at k + 0.75 ns
Vrstn rstn 0 pwl(0 {{vdd}} 0.1n {{vdd}} 0.13n 0 0.3n 0 0.33n {{vdd}})   ; a falling edge: Icarus sees no event at t = 0
Vgo go 0 dc 0
aadc [wclk rstn go ck_e ck_o qe qo] [wclk_d rstn_d go_d cke_d cko_d qe_d qo_d] tod
.model tod adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
acal [wclk_d rstn_d go_d cke_d cko_d qe_d qo_d]
+ [te5_d te4_d te3_d te2_d te1_d te0_d to5_d to4_d to3_d to2_d to1_d to0_d busy_d done_d rerr_d cen_e_d cen_o_d] cal
.model cal d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p
adac [te5_d te4_d te3_d te2_d te1_d te0_d to5_d to4_d to3_d to2_d to1_d to0_d busy_d done_d rerr_d]
+ [te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 busy done rerr] toa
.model toa dac_bridge out_low=0 out_high={{vdd}} t_rise=30p t_fall=30p
aden [cen_e_d cen_o_d] [cen_e cen_o] toen
.model toen dac_bridge out_low=0 out_high=1 t_rise=30p t_fall=30p
"""


class Control:
    """Writes a transient's .control script: one transient advanced stop by stop.

    Stops fall 50 ps after each half nanosecond. At a stop 50 ps after one of its sampling edges a
    slicer under search gets its next test (input and preset level: 'apply'); at the stop 0.55 ns
    after an edge its decision of that edge is read ('read'). slicer_e samples at k + 0.5 ns and
    slicer_o at k ns, so each stop is an apply for one slicer and a read for the other. A test
    applied at one stop is sampled 0.95 ns later and read 1.5 ns later; the U and L searches of a
    slicer alternate test by test, so each search has its decision back before its next test.
    """

    def __init__(self, vdd):
        self.vdd = vdd
        self.lines = []

    def emit(self, *lines):
        self.lines.extend(lines)

    def step(self):
        """Advance the transient to the next stop."""
        self.emit("let tn = tn + 0.5e-9", "stop when time > $&tn", "resume", "delete all", "let ph = 1 - ph")

    def start_job(self, s, lo, hi, bits):
        """A search on slicer s ('e' or 'o') over [lo, hi] (control-script expressions)."""
        self.emit(f"let lo0_{s} = {lo}", f"let hi0_{s} = {hi}",
                  f"let ulo_{s} = lo0_{s}", f"let uhi_{s} = hi0_{s}",
                  f"let llo_{s} = lo0_{s}", f"let lhi_{s} = hi0_{s}",
                  f"let nt_{s} = {2 * bits}", f"let a_{s} = 0", f"let act_{s} = 1")

    def apply(self, s, mode):
        """Next test of slicer s: input (mode 'ideal' or 'path') and preset level."""
        q, b = ("pqe", "pbe") if s == "e" else ("pqo", "pbo")
        if mode == "ideal":
            ip, inn = ("vipe", "vine") if s == "e" else ("vipo", "vino")
            put = [f"let vp = vcm + x/2", f"let vn = vcm - x/2", f"alter {ip} dc = $&vp", f"alter {inn} dc = $&vn"]
        else:
            put = ["alter ipad dc = $&x"]
        self.emit(f"if act_{s} gt 0.5",
                  f"  if a_{s} lt nt_{s}",
                  f"    if a_{s} - 2*floor(a_{s}/2) lt 0.5",
                  f"      let xu_{s} = (ulo_{s} + uhi_{s})/2",
                  f"      let x = xu_{s}",
                  f"      alter v{q} dc = 0",
                  f"      alter v{b} dc = {self.vdd}",
                  "    else",
                  f"      let xl_{s} = (llo_{s} + lhi_{s})/2",
                  f"      let x = xl_{s}",
                  f"      alter v{q} dc = {self.vdd}",
                  f"      alter v{b} dc = 0",
                  "    end",
                  *[f"    {line}" for line in put],
                  "  end",
                  f"  let a_{s} = a_{s} + 1",
                  "end")

    def read(self, s):
        """Decision of slicer s at its last edge, into the search it belongs to."""
        self.emit(f"if act_{s} gt 0.5",
                  f"  let r = a_{s} - 2",
                  "  if r gt -0.5",
                  f"    let qv = v(q{s})[length(v(q{s}))-1]",
                  f"    if r - 2*floor(r/2) lt 0.5",
                  f"      if qv gt {self.vdd / 2}",
                  f"        let uhi_{s} = xu_{s}",
                  "      else",
                  f"        let ulo_{s} = xu_{s}",
                  "      end",
                  "    else",
                  f"      if qv gt {self.vdd / 2}",
                  f"        let lhi_{s} = xl_{s}",
                  "      else",
                  f"        let llo_{s} = xl_{s}",
                  "      end",
                  "    end",
                  f"    if r gt nt_{s} - 1.5",
                  f"      let act_{s} = 0",
                  "    end",
                  "  end",
                  "end")

    def run_jobs(self, modes):
        """Stops until every search started is finished; modes: {'e': 'ideal'|'path', 'o': ...}."""
        self.emit("let busy = act_e + act_o", "while busy gt 0.5")
        self.step()
        # ph = 0: a stop at k + 0.05 ns (slicer_e read, slicer_o apply); ph = 1: at k + 0.55 ns
        self.emit("if ph lt 0.5")
        self.read("e")
        self.apply("o", modes.get("o", "path"))
        self.emit("else")
        self.apply("e", modes.get("e", "path"))
        self.read("o")
        self.emit("end", "let busy = act_e + act_o", "end")

    def wait(self, ns):
        """Let the transient run for about ns nanoseconds (whole stops)."""
        self.emit(f"let tw = tn + {ns}e-9 - 1e-13", "while tn lt tw")
        self.step()
        self.emit("end")

    def result(self, name, s):
        """Print a finished search: its rising and falling flip points and whether either bound moved."""
        self.emit(f"let {name}_u = (ulo_{s} + uhi_{s})/2", f"let {name}_l = (llo_{s} + lhi_{s})/2",
                  f"let {name}_edge = (ulo_{s} eq lo0_{s}) + (uhi_{s} eq hi0_{s}) + (llo_{s} eq lo0_{s}) + (lhi_{s} eq hi0_{s})",
                  f"echo RESULT {name}_u $&{name}_u", f"echo RESULT {name}_l $&{name}_l",
                  f"echo RESULT {name}_edge $&{name}_edge")

    def search(self, name, s, mode, centre, window, bits, to_input):
        """One search on slicer s, with a wide retry when it ends at its window's edge.

        centre and window are in volts of ref - out at the flip (control-script expressions);
        to_input turns such an expression into the search variable (volts, or the pad current)."""
        self.start_job(s, to_input(f"({centre}) - {window}"), to_input(f"({centre}) + {window}"), bits)
        self.run_jobs({s: mode})
        self.emit(f"let edge = (ulo_{s} eq lo0_{s}) + (uhi_{s} eq hi0_{s}) + (llo_{s} eq lo0_{s}) + (lhi_{s} eq hi0_{s})",
                  "if edge gt 0.5", f"  echo RETRY {name}")
        self.start_job(s, to_input(f"({centre}) - {WIDE_WINDOW}"), to_input(f"({centre}) + {WIDE_WINDOW}"), WIDE_BITS)
        self.run_jobs({s: mode})
        self.emit("end")
        self.result(name, s)


def dc_control():
    """The dc run's .control block: ref - out against the pad current, at code 0."""
    lo, hi, step = DC_SWEEP
    return "\n".join([".control",
                      f"dc ipad {lo} {hi} {step}",
                      "let ro = v(ref) - v(out)",
                      f"let i0 = {round(-lo / step)}",
                      "let d0 = ro[i0]",
                      f"let zt = (ro[i0 + 1] - ro[i0 - 1]) / {2 * step}",
                      "let vcm = (v(ref)[i0] + v(out)[i0]) / 2",
                      "wrdata dc_ro.txt ro",
                      "echo RESULT d0 $&d0", "echo RESULT zt $&zt", "echo RESULT vcm $&vcm",
                      ".endc", ".end"]) + "\n"


def begin(vdd, d0, zt, vcm, saves, tstep=None):
    """A transient's control preamble: the first stop at 0.55 ns, the DC run's figures, op0."""
    c = Control(vdd)
    c.emit(".option xtrtol=7",
           ".control",
           "set noaskquit",
           "save v(out) v(ref) " + " ".join(f"v({n})" for n in saves),
           f"alter vipe dc = {vcm!r}", f"alter vine dc = {vcm!r}", f"alter vipo dc = {vcm!r}", f"alter vino dc = {vcm!r}",
           "stop when time > 0.55e-9",
           f"tran {tstep or TSTEP} 1u",
           "delete all",
           "let tn = 0.55e-9", "let ph = 1",
           f"let d0 = {d0!r}", f"let zt = {zt!r}", f"let vcm = {vcm!r}",
           "let op0 = v(ref)[0] - v(out)[0]", "echo RESULT op0 $&op0",
           "let act_e = 0", "let act_o = 0", "let a_e = 0", "let a_o = 0", "let x = 0")
    return c


def end(c):
    c.emit("echo RESULT t_end $&tn", "rusage all", "quit 0", ".endc", ".end")
    return "\n".join(c.lines) + "\n"


def amps(expr):
    """ref - out at the flip (volts, a control-script expression) -> the pad current that gives it."""
    return f"(({expr}) - d0)/zt"


def code0_control(vdd, d0, zt, vcm):
    """Each slicer alone with ideal inputs (both at once), then the whole path, at code 0."""
    c = begin(vdd, d0, zt, vcm, ["qe", "qo"])
    c.emit("alter vcpath dc = 0", "alter vcideal dc = 1", "alter vpen dc = 1")
    c.wait(1)
    c.start_job("e", f"-{IDEAL_WINDOW}", f"{IDEAL_WINDOW}", IDEAL_BITS)
    c.start_job("o", f"-{IDEAL_WINDOW}", f"{IDEAL_WINDOW}", IDEAL_BITS)
    c.run_jobs({"e": "ideal", "o": "ideal"})
    for s in "eo":
        c.emit(f"let edge = (ulo_{s} eq lo0_{s}) + (uhi_{s} eq hi0_{s}) + (llo_{s} eq lo0_{s}) + (lhi_{s} eq hi0_{s})",
               "if edge gt 0.5", f"  echo RETRY ideal_{s}")
        c.start_job(s, f"-{WIDE_WINDOW}", f"{WIDE_WINDOW}", WIDE_BITS)
        c.run_jobs({s: "ideal"})
        c.emit("end")
        c.result(f"ideal_{s}", s)
    # the whole path; each search about the slicer's own threshold
    c.emit("alter vcideal dc = 0", "alter vcpath dc = 1")
    c.wait(2)
    for s in "eo":
        c.emit(f"let ctr_{s} = (ideal_{s}_u + ideal_{s}_l)/2")
        c.search(f"raw_{s}", s, "path", f"ctr_{s}", RAW_WINDOW, RAW_BITS, amps)
    return end(c)


def cal_control(vdd, d0, zt, vcm):
    """offset_cal's calibration with the line idle and no presets; the codes it chose."""
    c = begin(vdd, d0, zt, vcm, ["done", "busy", "rerr"] + TRIMS, CAL_TSTEP)
    c.wait(1.5)
    # offset_cal's reset has put both trims at code 0: any bit high or undriven fails
    c.emit("let pre = 0")
    for name in TRIMS:
        c.emit(f"let pre = pre + (abs(v({name})[length(v({name}))-1]) gt 0.05)")
    c.emit("echo RESULT pre_bits $&pre")
    c.emit(f"alter vgo dc = {vdd}", "let tdone = tn",
           "let dn = 0", f"let tlim = tn + {CAL_LIMIT_NS}e-9", "while dn lt 0.5",
           "let tn = tn + 2e-9", "stop when time > $&tn", "resume", "delete all",
           f"let dn = v(done)[length(v(done))-1] gt {vdd / 2}",
           "if tn gt tlim", f"  echo FAIL calibration did not finish within {CAL_LIMIT_NS} ns", "  quit 1", "end", "end",
           "let tdone = tn - tdone", "echo RESULT cal_ns $&tdone")
    c.wait(1)
    for name in ["rerr"] + TRIMS:
        c.emit(f"let bit = v({name})[length(v({name}))-1] gt {vdd / 2}", f"echo RESULT {name} $&bit")
    return end(c)


def trimmed_control(vdd, d0, zt, vcm):
    """The whole path at the calibrated codes, each search about zero line current."""
    c = begin(vdd, d0, zt, vcm, ["qe", "qo"])
    c.emit("alter vpen dc = 1")
    c.wait(2)
    for s in "eo":
        c.search(f"trim_{s}", s, "path", "d0", TRIM_WINDOW, TRIM_BITS, amps)
    return end(c)


def parse(log):
    """{name: value} of the RESULT lines; BenchError on a FAIL line."""
    out = {}
    for line in log.splitlines():
        if line.startswith("FAIL"):
            raise BenchError(line)
        m = re.match(r"^RESULT (\S+) (\S+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


class Sample:
    """The four runs of one sample, their logs and CPU time."""

    def __init__(self):
        self.header, self.cells, self.folder, self.corner = spice.signoff_env()
        self.vdd = spice.vdd()
        self.r = {}
        self.cpu = {}
        self.retries = 0

    def run(self, name, deck):
        try:
            log, cpu = spice.run(deck, self.folder, f"slicer_offset_{name}")
        except spice.SimError as error:
            # one retry with gear integration when the time step collapsed (typ sample 23 of the
            # first 30-sample run, at a trim change in the calibration run; any small change of
            # the numerics passed it); the retry is counted in the figure retries
            if "Timestep too small" not in str(error) or ".option xtrtol=7\n" not in deck:
                raise
            self.retries += 1
            log, cpu = spice.run(deck.replace(".option xtrtol=7\n", ".option xtrtol=7 method=gear\n"),
                                 self.folder, f"slicer_offset_{name}_gear")
        self.cpu[name] = cpu
        got = parse(log)
        if name != "dc":
            if "op0" not in got or abs(got["op0"] - self.r["d0"]) > 1e-6:
                raise BenchError(f"run {name}: its operating point has ref - out = {got.get('op0')} V where the dc "
                                 f"run has {self.r['d0']} V: the runs did not draw the same mismatch")
            del got["op0"]
        if "t_end" in got:
            got[f"t_end_{name}"] = got.pop("t_end")
        self.r.update(got)
        return got


def main():
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        smp = Sample()
        vdd, folder, r = smp.vdd, smp.folder, smp.r
        seed = os.environ.get("SIGNOFF_SEED", "none")
        smp.run("dc", netlist(smp.header, smp.cells) + dc_control())
        if not all(k in r for k in ("d0", "zt", "vcm")):
            raise BenchError(f"the dc run printed no d0, zt or vcm; log {folder / 'slicer_offset_dc.log'}")
        fixed = (vdd, r["d0"], r["zt"], r["vcm"])
        smp.run("code0", netlist(smp.header, smp.cells) + code0_control(*fixed))
        vvp = compile_rtl(folder)
        smp.run("cal", netlist(smp.header, smp.cells, vvp=vvp) + cal_control(*fixed))
        need = ["cal_ns", "rerr", "pre_bits"] + TRIMS
        missing = [k for k in need if k not in r]
        if missing:
            raise BenchError(f"the cal run printed no {', '.join(missing)}; log {folder / 'slicer_offset_cal.log'}")
        if r["pre_bits"] != 0:
            raise BenchError("the trims were not all at code 0 before calibration (offset_cal's reset)")
        codes = []
        for s in "eo":
            bits = [int(r[f"t{s}{k}"]) for k in range(5, -1, -1)]
            mag = int("".join(map(str, bits[1:])), 2)
            codes.append(-mag if bits[0] else mag)
        smp.run("trimmed", netlist(smp.header, smp.cells, codes=tuple(codes)) + trimmed_control(*fixed))
        need = [f"{k}_{s}_{b}" for k in ("ideal", "raw", "trim") for s in "eo" for b in "ul"]
        missing = [k for k in need if k not in r]
        if missing:
            raise BenchError(f"the runs printed no {', '.join(missing)}; logs in {folder}")
        edges = [k for k in r if k.endswith("_edge") and r[k] > 0.5]
        if edges:
            raise BenchError(f"searches ended at their window's edge after the wide retry: {', '.join(edges)}")
        # ref - out against pad current, from the DC sweep
        table = np.loadtxt(folder / "dc_ro.txt")
        cur, ro = table[:, 0], table[:, 1]
        if not np.all(np.diff(ro) > 0):
            raise BenchError("ref - out is not monotonic in the pad current over the DC sweep")
        d0 = r["d0"]

        def at(i):
            if not cur[0] <= i <= cur[-1]:
                raise BenchError(f"a flip current of {i * 1e6:.1f} uA lies outside the DC sweep")
            return float(np.interp(i, cur, ro))

        fig = {}
        for k, s in enumerate("eo"):
            fig[f"slicer_raw_{s}_mv"] = (r[f"ideal_{s}_u"] + r[f"ideal_{s}_l"]) / 2 * 1e3
            fig[f"raw_{s}_mv"] = ((at(r[f"raw_{s}_u"]) + at(r[f"raw_{s}_l"])) / 2 - d0) * 1e3
            fig[f"trimmed_{s}_mv"] = ((at(r[f"trim_{s}_u"]) + at(r[f"trim_{s}_l"])) / 2 - d0) * 1e3
            fig[f"code_{s}"] = codes[k]
        band = max(abs(r[f"ideal_{s}_u"] - r[f"ideal_{s}_l"]) for s in "eo") * 1e3
        for k in ("raw", "trim"):
            for s in "eo":
                band = max(band, abs(at(r[f"{k}_{s}_u"]) - at(r[f"{k}_{s}_l"])) * 1e3)
        fig["raw_mv"] = max(abs(fig["raw_e_mv"]), abs(fig["raw_o_mv"]))
        fig["trimmed_mv"] = max(abs(fig["trimmed_e_mv"]), abs(fig["trimmed_o_mv"]))
        fig["slicer_raw_mv"] = max(abs(fig["slicer_raw_e_mv"]), abs(fig["slicer_raw_o_mv"]))
        fig["fe_offset_mv"] = -d0 * 1e3
        fig["band_mv"] = band
        fig["range_err"] = r["rerr"]
        fig["cal_ns"] = r["cal_ns"] * 1e9
        fig["retries"] = smp.retries
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        fig["cpu_s"] = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)
        (folder / "slicer_offset_script.log").write_text(
            f"corner {smp.corner}, seed {seed}, ngspice CPU s: "
            + ", ".join(f"{k} {v:.1f}" for k, v in smp.cpu.items()) + "\n"
            + "".join(f"{k} {v!r}\n" for k, v in sorted(r.items())))
    except (spice.SimError, BenchError, OSError, ValueError) as error:
        print(f"slicer_offset: the run failed: {error}", file=sys.stderr)
        return 1
    order = ["raw_mv", "trimmed_mv", "slicer_raw_mv", "fe_offset_mv", "raw_e_mv", "raw_o_mv", "trimmed_e_mv",
             "trimmed_o_mv", "slicer_raw_e_mv", "slicer_raw_o_mv", "code_e", "code_o", "range_err", "band_mv",
             "cal_ns", "retries", "cpu_s"]
    for name in order:
        print(f"{name} = {fig[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
