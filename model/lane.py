"""The ashwire lane at one corner: one data bit and the forwarded clock on transistors.

    python3 model/lane.py lane            under signoff: the [[bench]] lane, one corner a run

The script is the bench `lane` of signoff/ashwire.toml. signoff gives it the corner's model header
($SIGNOFF_HEADER), the seven cells ($SIGNOFF_NETLIST) and a run folder ($SIGNOFF_DIR). It
1. measures what the lane needs of the blocks at this corner, on their transistors:
   the serialiser's word clock after reset (when the bench may change d0..d7), the deskew's
   code-to-delay table and input capacitance, and, in a short lane run at code 0, the eye centre at
   the slicer input and the sampling clocks' phase;
2. sets the two deskew codes from those measurements (no transistor sweep, DR-11), keeping the two
   slicers in different UIs (their delays differ by less than half a UI);
3. runs the corner's whole transistor deck (lane/lane_top.sp): PRBS7 on the data bit, the clock
   lane through its own ser8, txdrv, shielded channel and rx_front into clkbuf with the spine and the
   other 15 bits' deskew inputs as load, and two aggressors carrying the victim's pattern inverted
   (DR-14);
4. prints the figures as `name = number` and draws the eye (eye_<corner>.png in the run folder).

Definitions of the printed figures:
- errors, bits: bits read out of des2to8's words (q0 earliest), against PRBS7 at its best phase,
  over every word after the checker's settling time; slicer_errors counts the slicers' SR outputs.
- eye_height_mv, eye_width_ui: at the slicer input (ref - out, positive for a 1). For each delay s
  after a bit's launch edge, h(s) = lowest 1 minus highest 0 over all settled bits; the height is
  the largest h, the width the span of s around it where every 1 lies above the slicer's 0 V
  threshold and every 0 below it.
- latency_ns: the worst, over bits whose decision changes the SR output, of the time from the
  ck1g edge that launched the bit from the last mux stage to that SR output's 50 % crossing
  (latency_mean_ns: the mean).
- energy_pj_per_bit: from the supplies, over whole words: the data bit's six blocks plus a
  sixteenth of the clock path (its ser8, txdrv, rx_front, clkbuf and the spine it drives).
- pad_swing_mv: peak-to-peak of the data bit's receive pad over the settled run.
- pad_latency_ps: mean delay from the receive pad's crossing to the slicer input's zero crossing.
- cpu_s_per_bit: CPU seconds of the whole-lane run over the bits it simulated.
- sck_e_spread_ps: peak-to-peak of slicer_e's clock edges against a straight 1 ns grid (DR-13).
- sck_e_settle_ps: how far the first two checked words' sck_e edges lie from edges of the same place
  in the word over the run's second half (the run's settling; the RX word clock's divider loads the
  clock in a 4 ns pattern, which is not settling).
- trim_e, trim_o, code_e, code_o: the slicers' trims and the deskew codes the run used.
"""

import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import prbs, spice  # noqa: E402

ROOT = spice.ROOT
UI = 500e-12
PERIOD = 2 * UI          # ck1g
WORD = 8 * UI            # one ser8 word, 4 ns
EDGE = 30e-12            # bench edges
T_FIRST = 1e-9           # first rising 50 % crossing of ck1g
T_RSTN_TX = 2.05e-9      # rstn of the TX dividers rises 50 ps after a ck1g rising edge (retimed to ck1g)
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LANE_FILES = ["lane/chan3mm.sp", "lane/tx_bit.sp", "lane/rx_bit.sp", "lane/clock_lane.sp", "lane/lane_top.sp"]
DATA_SUPPLIES = ["ser", "drv", "rxf", "slc", "dsk", "des"]
CLOCK_SUPPLIES = ["cser", "cdrv", "crxf", "cbuf"]

# The front run's length: the analog front settles (clkbuf's RC mean) before its eye is read.
SETTLE_NS = 30.0         # the front run's settling
PRE_BITS = 48            # bits of the front run after its settling
TMAX = "10p"             # largest time step of every transient
# The analog cells (drivers, front ends, deskew, clkbuf) start from their operating point, with
# their own biases settled, as in mission mode. The logic (ser8, des2to8) powers up: its supplies
# ramp from 0 V over the first nanosecond, so its latches need no operating point (a whole lane's
# latches gave ngspice none at the fast corner) and its resets set it. A ramp on every supply was
# tried: txdrv's reference then takes 50 to 100 ns to start (doc/failures.md), longer than the
# lane settles.
SUPPLY = "{vdd}"
LOGIC_SUPPLY = "PWL(0 0 1n {vdd})"

# The whole-lane run (full_run). The slicers start from their operating point with the analog
# cells, so a trimmed slicer's trim reference (an OTA loop that needs about 300 ns from a ramped
# supply) holds its rails from t = 0 (FL-6). The clock lane's driver is idle over the operating
# point and the first 2 ns, so clkbuf's RC mean starts at the clock's mean, not at one rail of it.
# clkbuf's duty servo still rings when the clock starts (about 8 ns a period, 3.5 ps left at 20 ns
# at slow, below 1 ps from 28 ns), which sets when the checker may start.
LANE_LOGIC_SUPPLIES = {"ser", "des", "cser"}
T_CIDLE = 2.0e-9         # the clock lane's driver leaves idle: ser8 toggles from about 1.2 ns on
LANE_RX_RESET_NS = 24.0  # des2to8's reset is released here; the checker starts a word later
CHECK_WORDS = 33         # words checked: 264 bits through both slicers and des2to8
TAIL_WORDS = 1           # after the last checked word: a read falls half a word after q changes
# Solver options of the whole-lane run, kept because the figures did not move against the
# reference run (doc/failures.md, lane script). The operating point is found by Sparse with source
# stepping alone (gmin stepping always failed on the lane, after some 40 s; noopiter skips the
# direct attempt, which fails too; should source stepping fail, ngspice's whole sequence follows),
# in a run of its own. Its node voltages hold the transient's own operating point (.ic), which KLU
# then solves in a few iterations: KLU found no operating point for the lane (singular matrices in
# gmin and source stepping) and breaks .noise, so it serves the transient only (the lane has no
# HBT). abstol 1 nA, vntol 0.1 mV and reltol 2e-3 loosen Newton's convergence (15 % fewer
# iterations); the step stays at tmax 10 ps, which sets the sampling clocks' accuracy (about 2 ps
# against 5 ps steps; 20 ps steps: 8 ps).
LANE_OP_OPTIONS = [".option gminsteps=0 noopiter abstol=1e-9 vntol=1e-4",
                   ".option abstol=1e-9 vntol=1e-4"]     # if that fails: ngspice's whole sequence
LANE_TRAN_OPTIONS = ".option klu abstol=1e-9 vntol=1e-4 reltol=2e-3"
DESKEW_CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]
SCK_LOAD = "30f"         # estimate: a slicer's and des2to8's clock inputs and 40 um of wire
SLICER_IN_LOAD = 30e-15  # estimate: two slicer inputs and 30 um of wire on out and on ref


def level_source(name, levels, changes):
    """A full-swing voltage source V<name> on net <name>: levels[0] from t = 0, and levels[k] from
    changes[k] on, moving over EDGE (only where the level changes)."""
    pwl = [f"0 {'{vdd}' if levels[0] else '0'}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = changes[k]
            pwl.append(f"{t:.4e} {'{vdd}' if levels[k - 1] else '0'} {t + EDGE:.4e} {'{vdd}' if levels[k] else '0'}")
    return f"V{name} {name} 0 PWL({' '.join(pwl)})"


class Lane:
    def __init__(self, args):
        self.behavioural = args.behavioural
        if self.behavioural:
            self.folder = Path(args.out).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.corner = "typ"
            self.header = self.folder / "header.spice"
            self.header.write_text(standalone_header())
            (self.folder / ".spiceinit").write_text(standalone_spiceinit())
            os.environ["SPICE_USERINIT_DIR"] = str(self.folder)
            self.netlist = ROOT / "model" / "behavioural.sp"
        else:
            self.header, self.netlist, self.folder, self.corner = spice.signoff_env()
        self.vdd = spice.vdd()
        self.log_lines = []
        self.cpu = 0.0

    # ---- bookkeeping ----
    def log(self, text):
        self.log_lines.append(text)
        print(f"# {text}", flush=True)

    def sim(self, body, name, minutes=60):
        deck = "\n".join([f"* ashwire lane script: {name} at {self.corner}",
                          f'.include "{self.header}"', f'.include "{self.netlist}"', body, ".end", ""])
        start = time.time()
        text, cpu = spice.run(deck, self.folder, name, minutes)
        self.cpu += cpu
        self.log(f"{name}: ngspice {cpu:.1f} CPU s ({time.time() - start:.0f} s)")
        return spice.read_raw(self.folder / f"{name}.raw"), cpu

    def lane_includes(self):
        return "\n".join([f'.include "{os.path.expandvars(STDCELLS)}"'] +
                         [f'.include "{ROOT / name}"' for name in LANE_FILES])

    def clock_source(self, name="ck1g"):
        return f"V{name} {name} 0 PULSE(0 {{vdd}} {T_FIRST - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} {UI - EDGE:.4e} {PERIOD:.1e})"

    # ---- 1a. the serialiser's word clock and clock-to-output after reset ----
    def ser8_timing(self):
        body = [self.clock_source(),
                f"Vrstn rstn 0 PWL(0 0 {T_RSTN_TX - EDGE / 2:.4e} 0 {T_RSTN_TX + EDGE / 2:.4e} {{vdd}})",
                f"Vdd vdd 0 {LOGIC_SUPPLY}",
                "Xs d1 d0 d1 d0 d1 d0 d1 d0 ck1g rstn dout ck250 vdd 0 ser8",
                "Vd1 d1 0 {vdd}", "Vd0 d0 0 0",
                "Cl dout 0 37f  $ estimate: txdrv's din (35 fF) and 10 um of wire",
                "Cl250 ck250 0 10f  $ estimate: the RTL's clock input",
                ".control", "set filetype=binary", "save v(ck250) v(dout)",
                f"tran 5p 24n 0 {TMAX}", "write ser8_timing.raw", ".endc"]
        raw, _ = self.sim("\n".join(body), "ser8_timing")
        t = raw["time"]
        rises = crossings(t, raw["v(ck250)"], self.vdd / 2, +1)
        rises = rises[rises > T_RSTN_TX]
        if len(rises) < 3 or np.any(np.abs(np.diff(rises) - WORD) > 20e-12):
            raise spice.SimError(f"ser8's ck250 is not a 4 ns clock after reset: rising edges {rises * 1e9} ns")
        # ser8's contract: d0..d7 change between a rising edge of ck250 and 1.5 ns after it, and are
        # captured on the next falling edge. The bench, standing in for the RTL, changes them 0.5 ns
        # after each rising edge; word 0 is captured at the first falling edge after reset.
        self.word_change = rises[1] + 500e-12
        cross = crossings(t, raw["v(dout)"], self.vdd / 2, 0)
        cross = cross[cross > rises[1]]
        if len(cross) < 8:
            raise spice.SimError("ser8's dout does not toggle for the clock pattern 10101010")
        self.t_cq = float(np.median((cross - T_FIRST) % UI))
        rising = crossings(t, raw["v(dout)"], self.vdd / 2, +1)
        rising = rising[rising > rises[1]]
        # the clock lane's 1 (d0) leaves on ck1g edges of one polarity: rising edges, or falling
        self.clock_one_on_rising = bool(np.median((rising - T_FIRST) % PERIOD) < UI)
        self.log(f"ser8: ck250 rises at {rises[0] * 1e9:.3f} ns, {rises[1] * 1e9:.3f} ns, ... after rstn at "
                 f"{T_RSTN_TX * 1e9:.2f} ns; words change 0.5 ns after each rising edge, from "
                 f"{self.word_change * 1e9:.3f} ns; ck1g edge to dout {self.t_cq * 1e12:.0f} ps; the clock pattern's "
                 f"ones leave on ck1g's {'rising' if self.clock_one_on_rising else 'falling'} edges")

    # ---- 1b. the deskew's code-to-delay table and input capacitance ----
    def deskew_table(self):
        """Delays of both lines at nine codes (0, 16, ... 112, 127), each held 8 ns, from 25 ns on
        (the margin covers the deskew's bias start-up, about 16 ns at fast from a ramped supply, should
        its operating point ever be taken from 0 V): each code
        changes 0.3 ns before a rising edge of cki_e, and the delays are read three periods later,
        from edges that enter after the change and leave before the next one (the lines hold up to
        about four periods, and a code change moves the edges inside them). The clock is periodic, so
        a delay is known only modulo whole periods: code 0's is read from the first output edge
        after its input edge, and each later code follows on from the one before. Whole periods don't
        matter to the codes, which place edges modulo a UI. Between the nine codes the table is the
        straight line through its neighbours (the line is built of equal steps). The input
        capacitance comes from one rising edge's charge."""
        codes = DESKEW_CODES
        hold = 8 * PERIOD
        t0 = T_FIRST + 24e-9
        t_end = t0 + len(codes) * hold
        body = [self.clock_source("cki_e"),
                f"Vcki_o cki_o 0 PULSE(0 {{vdd}} {T_FIRST + UI - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} {UI - EDGE:.4e} {PERIOD:.1e})",
                f"Vdd vdd 0 {SUPPLY}",
                "Xd cki_e cki_o c6 c5 c4 c3 c2 c1 c0 c6 c5 c4 c3 c2 c1 c0 cko_e cko_o vdd 0 deskew",
                f"Cle cko_e 0 {SCK_LOAD}  $ estimate: slicer and des2to8 clock inputs and 40 um of wire",
                f"Clo cko_o 0 {SCK_LOAD}  $ estimate: the same"]
        body += [level_source(f"c{bit}", [code >> bit & 1 for code in codes],
                              [t0 + k * hold - 300e-12 for k in range(len(codes))]) for bit in range(7)]
        body += [".control", "set filetype=binary", "save v(cki_e) v(cki_o) v(cko_e) v(cko_o) i(vcki_e)",
                 f"tran 5p {t_end:.4e} 0 {TMAX}", "write deskew_table.raw", ".endc"]
        raw, _ = self.sim("\n".join(body), "deskew_table")
        t = raw["time"]
        tables = {}
        for line in "eo":
            ins = crossings(t, raw[f"v(cki_{line})"], self.vdd / 2, +1)
            outs = crossings(t, raw[f"v(cko_{line})"], self.vdd / 2, +1)
            delays = []
            for k in range(len(codes)):
                t_in = t0 + k * hold + 3 * PERIOD + (UI if line == "o" else 0)
                t_in = ins[np.argmin(np.abs(ins - t_in))]
                later = outs[(outs > t_in) & (outs < t_in + hold - 3 * PERIOD - UI - 300e-12)]
                if not len(later):
                    raise spice.SimError(f"deskew line {line}: no output edge at code {codes[k]}")
                if delays:   # the edge that follows on from the last code's delay
                    delays.append(later[np.argmin(np.abs(later - t_in - delays[-1]))] - t_in)
                else:
                    delays.append(later[0] - t_in)
            tables[line] = np.interp(np.arange(128), codes, delays)
            if np.any(np.diff(delays) <= 0):
                raise spice.SimError(f"deskew line {line} is not monotonic at codes {codes}: {np.round(np.array(delays) * 1e12)} ps")
        ins = crossings(t, raw["v(cki_e)"], self.vdd / 2, +1)
        ins = ins[ins > t0]
        window = (t > ins[0] - 100e-12) & (t < ins[0] + 300e-12)
        self.deskew_cin = max(float(np.trapezoid(-raw["i(vcki_e)"][window], t[window])) / self.vdd, 0.0)
        self.tables = tables
        for line in "eo":
            d = tables[line] * 1e12
            self.log(f"deskew line {line} (delays modulo whole clock periods): {d[0]:.0f} ps at code 0, {d[-1]:.0f} ps at 127 "
                     f"(codes {', '.join(map(str, codes))}: {', '.join(f'{x:.0f}' for x in d[codes])} ps)")
        self.log(f"deskew input capacitance {self.deskew_cin * 1e15:.1f} fF (charge of one rising edge over vdd); "
                 f"the other 15 bits load each spine phase with {15 * self.deskew_cin * 1e15:.0f} fF")

    # ---- 1c. the analog front: eye centre at the slicer input and the clock's phase ----
    def front_run(self):
        """The lane without its serialisers and RX logic: the drivers take ideal data and clock
        edges where ser8's dout would put them (its clock-to-output measured in 1a), so the eye
        centre and ck0's phase come out against the same ck1g edges as in the whole lane."""
        n_bits = int(SETTLE_NS * 2) + PRE_BITS
        t_end = T_FIRST + n_bits * UI
        bits = prbs.prbs7(n_bits)
        launch = T_FIRST + UI * np.arange(n_bits)

        edges = [launch[k] + self.t_cq - EDGE / 2 for k in range(n_bits)]   # where ser8's dout moves
        clock = np.arange(n_bits) % 2 == (0 if self.clock_one_on_rising else 1)
        body = [self.lane_includes(), level_source("din", bits, edges), level_source("dinc", clock, edges),
                "Vidle idle 0 0", f"Vdd vdd 0 {SUPPLY}", f"Vdda vdda 0 {SUPPLY}",
                FRONT_DECK.format(cdsk16=16 * self.deskew_cin, cslc=SLICER_IN_LOAD),
                ".control", "set filetype=binary", "save v(din) v(padrx) v(out) v(ref) v(ck0) v(ck180)",
                f"tran 5p {t_end:.4e} 0 {TMAX}", "write front.raw", ".endc"]
        raw, _ = self.sim("\n".join(body), "front")
        w = Waves(raw, self.vdd, FRONT_PROBES)
        start = SETTLE_NS * 1e-9
        slots = [(t, int(b)) for t, b in zip(launch, bits) if start <= t < t_end - 2e-9]
        eye = w.eye(slots)
        if eye.height <= 0:
            raise spice.SimError(f"the eye at the slicer input is closed ({eye.height * 1e3:.1f} mV) in the front run")
        self.eye_centre = eye.centre
        self.ck_phase = {"e": w.edges("ck0", start), "o": w.edges("ck180", start)}
        self.log(f"front run: eye centre {eye.centre * 1e12:.0f} ps after the launch edge, height "
                 f"{eye.height * 1e3:.0f} mV, width {eye.width / UI:.2f} UI; ck0 rises "
                 f"{((self.ck_phase['e'][0] - T_FIRST) % PERIOD) * 1e12:.0f} ps after a ck1g rising edge")

    # ---- 2. the codes ----
    def choose_codes(self):
        """The smallest delays that put each slicer's clock on an eye centre, with the two clocks in
        different UIs: their added delays differ by less than half a UI (each slicer alone could land
        on the same UI as the other, losing every other bit)."""
        target = T_FIRST + self.eye_centre          # eye centres repeat every UI after a ck1g edge
        options = {}
        for line in "eo":
            table = self.tables[line]
            sck0 = self.ck_phase[line][0] + table[0]
            phase = (target - sck0) % UI
            added = table - table[0]
            options[line] = [(d, int(np.argmin(np.abs(added - d)))) for d in phase + UI * np.arange(4)
                             if d <= added[-1] + 10e-12]
            if not options[line]:
                raise spice.SimError(f"deskew line {line} can't add {phase * 1e12:.0f} ps: its range is {added[-1] * 1e12:.0f} ps")
        pairs = [(de + do, abs(de - do), ce, co) for de, ce in options["e"] for do, co in options["o"]
                 if abs(de - do) < UI / 2]
        if not pairs:
            raise spice.SimError("no pair of deskew codes puts the two slicers in different UIs within range")
        _, _, self.code_e, self.code_o = min(pairs)
        for line, code in (("e", self.code_e), ("o", self.code_o)):
            table = self.tables[line]
            self.log(f"code {line} = {code}: adds {(table[code] - table[0]) * 1e12:.0f} ps to the line's delay at code 0, "
                     f"which puts sck_{line} on an eye centre (the smallest such delay, from the front run's eye "
                     f"centre and ck{'0' if line == 'e' else '180'} and the deskew table)")

    # ---- 3. the whole lane ----
    def full_run(self, code_e, code_o, trim_e=0, trim_o=0):
        """The corner's whole transistor deck (lane/lane_top.sp) at deskew codes code_e, code_o
        (7-bit) and slicer trims trim_e, trim_o (6-bit {t5, t4..t0}: t5 the sign, 0 raising the
        threshold). The TX sends PRBS7 from its reset; des2to8's reset is released at
        LANE_RX_RESET_NS and the checker reads CHECK_WORDS words from a word later (self.check_start
        to self.check_stop). Returns the run's Waves and its end time."""
        for name, value, top in (("code_e", code_e, 128), ("code_o", code_o, 128), ("trim_e", trim_e, 64), ("trim_o", trim_o, 64)):
            if not 0 <= int(value) < top:
                raise spice.SimError(f"{name} = {value} is not a {top.bit_length() - 1}-bit code")
        self.code_e, self.code_o, self.trim_e, self.trim_o = int(code_e), int(code_o), int(trim_e), int(trim_o)
        t_rx = LANE_RX_RESET_NS * 1e-9
        self.check_start = t_rx + WORD                   # the checker starts a word after des2to8's reset
        self.check_stop = self.check_start + (CHECK_WORDS + 0.75) * WORD
        t_end = self.check_stop + TAIL_WORDS * WORD
        n_words = int(math.ceil((t_end - self.word_change) / WORD)) + 2
        bits = prbs.prbs7(8 * n_words)
        body = [self.lane_includes(), self.clock_source(),
                f"Vrstn_tx rstn_tx 0 PWL(0 0 {T_RSTN_TX - EDGE / 2:.4e} 0 {T_RSTN_TX + EDGE / 2:.4e} {{vdd}})",
                f"Vrstn_rx rstn_rx 0 PWL(0 0 {t_rx - EDGE / 2:.4e} 0 {t_rx + EDGE / 2:.4e} {{vdd}})",
                "Vidle idle 0 0",
                f"Vcidle cidle 0 PWL(0 {{vdd}} {T_CIDLE - EDGE / 2:.4e} {{vdd}} {T_CIDLE + EDGE / 2:.4e} 0)"]
        # the RTL's word register, changing 0.5 ns after ck250 rises; word 0 is there from t = 0
        changes = [self.word_change + (w - 1) * WORD for w in range(n_words)]
        body += [level_source(f"d{i}", bits[i::8], changes) for i in range(8)]
        for line, code in (("e", self.code_e), ("o", self.code_o)):
            body += [f"V{line}{bit} {line}{bit} 0 {'{vdd}' if code >> bit & 1 else '0'}" for bit in range(7)]
        for line, trim in (("e", self.trim_e), ("o", self.trim_o)):
            body += [f"Vt{line}{bit} t{line}{bit} 0 {'{vdd}' if trim >> bit & 1 else '0'}" for bit in range(6)]
        supplies = DATA_SUPPLIES + CLOCK_SUPPLIES + ["agg"]
        body += [f"Vdd_{s} vdd_{s} 0 {LOGIC_SUPPLY if s in LANE_LOGIC_SUPPLIES else SUPPLY}" for s in supplies]
        ports = (" ".join(f"d{i}" for i in range(8)) + " ck1g rstn_tx rstn_rx idle cidle " +
                 " ".join(f"e{b}" for b in range(6, -1, -1)) + " " + " ".join(f"o{b}" for b in range(6, -1, -1)) + " " +
                 " ".join(f"te{b}" for b in range(5, -1, -1)) + " " + " ".join(f"to{b}" for b in range(5, -1, -1)) + " " +
                 " ".join(f"q{i}" for i in range(8)) + " ck250b ck250rx " + " ".join(f"vdd_{s}" for s in supplies) + " 0")
        body.append(f"Xlane {ports} lane_top cdsk15={15 * self.deskew_cin:.4e}")
        # the operating point (Sparse), then the transient from it (KLU)
        op, before = None, children_cpu()
        for k, options in enumerate(LANE_OP_OPTIONS):
            try:
                op, _ = self.sim("\n".join(body + [options, ".control", "set filetype=binary", "op",
                                                   "rusage totiter", f"write lane_op{k}.raw", ".endc"]), f"lane_op{k}")
                break
            except spice.SimError as error:
                self.log(f"lane: no operating point with {options} ({error})")
        op_cpu = children_cpu() - before                 # failed attempts included
        if op is None:
            raise spice.SimError("the lane has no operating point")
        flat = netlist_nodes([self.netlist] + [ROOT / name for name in LANE_FILES], body, "xlane.")
        held = [f".ic v({node})={op[f'v({node})'][0]:.10g}" for node in sorted(flat) if f"v({node})" in op]
        probes = sorted(set(LANE_PROBES.values()) | {f"v(q{i})" for i in range(8)} | {f"i(vdd_{s})" for s in supplies})
        body += [LANE_TRAN_OPTIONS, *held, ".control", "set filetype=binary", "save " + " ".join(probes),
                 f"tran 5p {t_end:.4e} 0 {TMAX}", "rusage all", "write lane.raw", ".endc"]
        raw, cpu = self.sim("\n".join(body), "lane", minutes=100)
        self.lane_cpu, self.sim_bits = op_cpu + cpu, int((t_end - T_FIRST) / UI)
        self.log(f"lane: codes {self.code_e}/{self.code_o}, trims {self.trim_e}/{self.trim_o} (e/o); {self.sim_bits} bits "
                 f"simulated, {CHECK_WORDS} words checked from {self.check_start * 1e9:.1f} ns; operating point (Sparse) "
                 f"{op_cpu:.0f} CPU s; transient (KLU): {rusage(self.folder / 'lane.log')}")
        return Waves(raw, self.vdd, LANE_PROBES), t_end

    # ---- 4. the figures ----
    def figures(self, w, t_end):
        fig = {}
        start, stop = self.check_start, self.check_stop  # the checked words (full_run)
        stream = w.words(start, stop)                   # des2to8's words, q0 first
        if stream.size < 254:
            raise spice.SimError(f"only {stream.size} bits came out of des2to8 after settling")
        _, fig["errors"] = prbs.align(stream)
        fig["bits"] = int(stream.size)
        decisions = w.decisions(start, stop)            # both slicers' SR outputs
        _, fig["slicer_errors"] = prbs.align(np.array([d[1] for d in decisions]))
        slots = w.tx_slots(start - WORD, stop)          # what ser8 sent, read from its dout
        _, fig["tx_errors"] = prbs.align(np.array([b for _, b in slots]))
        eye = w.eye(slots)
        fig["eye_height_mv"] = eye.height * 1e3
        fig["eye_width_ui"] = eye.width / UI
        for line in "eo":                               # where each slicer samples, against the eye centre
            edges = w.edges(f"sck_{line}", start)
            offset = ((edges - T_FIRST - eye.centre + UI / 2) % UI) - UI / 2
            fig[f"sample_offset_{line}_ps"] = float(np.mean(offset)) * 1e12
        edges = w.edges("sck_e", start)
        residual = edges - edges[0] - PERIOD * np.round((edges - edges[0]) / PERIOD)
        fig["sck_e_spread_ps"] = float(np.ptp(residual)) * 1e12
        # settling: the first two words' sampling edges against edges of the same place in the word
        # (the RX word clock's divider loads the clock in a 4 ns pattern) over the run's second half
        late = {k: np.mean(residual[len(residual) // 2:][(np.arange(len(residual)) % 4)[len(residual) // 2:] == k]) for k in range(4)}
        fig["sck_e_settle_ps"] = float(max(abs(residual[k] - late[k % 4]) for k in range(8))) * 1e12
        lat = w.latencies(slots, decisions, eye.centre)
        fig["latency_ns"] = float(np.max(lat)) * 1e9
        fig["latency_mean_ns"] = float(np.mean(lat)) * 1e9
        fig["pad_swing_mv"] = float(np.ptp(w.v("padrx", start, stop))) * 1e3
        fig["pad_latency_ps"] = w.pad_latency(slots) * 1e12
        words = int((stop - start) / WORD)
        n = words * 8
        energy = {s: w.energy(f"i(vdd_{s})", start, start + words * WORD) for s in DATA_SUPPLIES + CLOCK_SUPPLIES}
        data = sum(energy[s] for s in DATA_SUPPLIES)
        clock = sum(energy[s] for s in CLOCK_SUPPLIES)
        fig["energy_pj_per_bit"] = (data + clock / 16) / n * 1e12
        for s in DATA_SUPPLIES + CLOCK_SUPPLIES:
            fig[f"e_{s}_pj"] = energy[s] / n * 1e12
        fig["cpu_s_per_bit"] = self.lane_cpu / self.sim_bits
        fig["code_e"], fig["code_o"] = self.code_e, self.code_o
        fig["trim_e"], fig["trim_o"] = self.trim_e, self.trim_o
        self.eye, self.w, self.slots = eye, w, slots
        return fig

    def plot(self, fig):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        eye, w = self.eye, self.w
        s = np.arange(-UI, UI, 2e-12)
        plt.figure(figsize=(7, 4.2), dpi=100)
        for t0, bit in self.slots:
            y = np.interp(t0 + eye.centre + s, w.t, w.diff)
            plt.plot(s * 1e12, y * 1e3, color="tab:blue" if bit else "tab:red", lw=0.4, alpha=0.35)
        plt.axhline(0, color="k", lw=0.5)
        plt.title(f"ashwire lane, {self.corner} corner, transistors: slicer input (ref - out), {len(self.slots)} bits\n"
                  f"eye {fig['eye_height_mv']:.0f} mV x {fig['eye_width_ui']:.2f} UI; {fig['errors']} errors in {fig['bits']} bits",
                  fontsize=9)
        plt.xlabel("time from the eye centre (ps)")
        plt.ylabel("mV")
        plt.tight_layout()
        plt.savefig(self.folder / f"eye_{self.corner}.png")
        plt.close()


class Eye:
    def __init__(self, height, width, centre):
        self.height, self.width, self.centre = height, width, centre


# Nets of the whole lane and of the front run, by the names the measures use.
LANE_PROBES = {"dout": "v(xlane.dout)", "padrx": "v(xlane.padrx)", "ref": "v(xlane.xrx.ref)", "out": "v(xlane.xrx.out)",
               "sck_e": "v(xlane.xrx.sck_e)", "sck_o": "v(xlane.xrx.sck_o)", "qe": "v(xlane.xrx.qe)",
               "qo": "v(xlane.xrx.qo)", "ck0": "v(xlane.ck0)", "ck180": "v(xlane.ck180)", "ck250": "v(ck250b)"}
FRONT_PROBES = {"padrx": "v(padrx)", "ref": "v(ref)", "out": "v(out)", "ck0": "v(ck0)", "ck180": "v(ck180)"}

# The front run's circuit: the lane of lane/lane_top.sp less ser8s, slicers, deskew and des2to8,
# whose loads stand as capacitors. Its drivers take ideal edges where ser8's dout would put them.
FRONT_DECK = """* data bit and aggressors
Xtx din idle padtxi vdd 0 txdrv
Rw_tx padtxi padtx 1    $ wire estimate, as in tx_bit
Cw_tx padtxi 0 10f      $ wire-load estimate, as in tx_bit
Xinv adin din vdda 0 sg13g2_inv_2
Xta1 adin idle pta1 vdda 0 txdrv
Xta2 adin idle pta2 vdda 0 txdrv
Xp1 pta1 0 pad_esd
Xp2 padtx 0 pad_esd
Xp3 pta2 0 pad_esd
Xch pta1 padtx pta2 pra1 padrx pra2 0 chan3mm_data
Xp4 pra1 0 pad_esd
Xp5 padrx 0 pad_esd
Xp6 pra2 0 pad_esd
Xra1 pra1 oa1 ra1 vdda 0 rx_front
Xra2 pra2 oa2 ra2 vdda 0 rx_front
Rw_rx padrx padi 1      $ wire estimate, as in rx_bit
Cw_rx padi 0 10f        $ wire-load estimate, as in rx_bit
Xfe padi out ref vdd 0 rx_front
Cl_out out 0 {cslc:.4e}   $ two slicer inputs and 30 um of wire (estimate)
Cl_ref ref 0 {cslc:.4e}   $ the same
* clock lane from its driver on
Xtc dinc 0 pctxi vdd 0 txdrv
Rw_ct pctxi pctx 1      $ wire estimate, as in tx_bit
Cw_ct pctxi 0 10f       $ wire-load estimate, as in tx_bit
Xpc1 pctx 0 pad_esd
Xchc pctx pcrx 0 chan3mm_clock
Xpc2 pcrx 0 pad_esd
Rw_crx pcrx pcrxi 1     $ wire estimate, as in clock_lane
Cw_crx pcrxi 0 10f      $ wire-load estimate, as in clock_lane
Xfc pcrxi outc refc vdd 0 rx_front
Cw_oc outc 0 10f        $ wire-load estimate, as in clock_lane
Xbuf outc ck0 ck180 ck250 vdd 0 clkbuf
Csp0 ck0 0 170f         $ spine estimate, as in lane_top
Csp180 ck180 0 170f     $ the same
Cdk0 ck0 0 {cdsk16:.4e}   $ 16 deskew inputs, measured
Cdk180 ck180 0 {cdsk16:.4e}   $ the same
Cw_250 ck250 0 50f      $ wire-load estimate: the RX word clock's net"""


class Waves:
    """A run's waveforms and the measures taken from them; `probes` names the nets."""

    def __init__(self, raw, vdd, probes):
        self.raw, self.vdd, self.p = raw, vdd, probes
        self.time = raw["time"]
        self.t = np.arange(0, self.time[-1], 1e-12)
        self.diff = np.interp(self.t, self.time, raw[probes["ref"]] - raw[probes["out"]])

    def y(self, name):
        return self.raw[self.p.get(name, name)]

    def v(self, name, start=0, stop=None):
        keep = (self.time >= start) & (self.time <= (stop or self.time[-1]))
        return self.y(name)[keep]

    def edges(self, name, start=0, direction=+1):
        found = crossings(self.time, self.y(name), self.vdd / 2, direction)
        return found[found > start]

    def tx_slots(self, start, stop):
        """[(launch edge, bit)] of every bit launched in [start, stop]: dout read mid-bit, the bit
        starting at the ck1g edge (either polarity) that launched it."""
        dout = self.y("dout")
        cross = crossings(self.time, dout, self.vdd / 2, 0)
        cross = cross[cross > start]
        tcq = np.median((cross - T_FIRST) % UI)       # the last mux stage's clock-to-output delay
        launch = np.arange(T_FIRST, stop, UI)
        launch = launch[launch >= start]
        bits = np.interp(launch + tcq + UI / 2, self.time, dout) > self.vdd / 2
        return list(zip(launch, bits.astype(int)))

    def eye(self, slots):
        """The eye at the slicer input, with the slicer's threshold at 0 V (out - ref trimmed to it).
        At each delay s after a bit's launch edge: h(s) = lowest 1 minus highest 0. The height is the
        largest h; the width is the span of s around it where every 1 is above 0 V and every 0
        below; the centre is that span's middle."""
        s = np.arange(0, 2.5e-9, 1e-12)
        ones = [np.interp(t0 + s, self.t, self.diff) for t0, bit in slots if bit]
        zeros = [np.interp(t0 + s, self.t, self.diff) for t0, bit in slots if not bit]
        if not ones or not zeros:
            raise spice.SimError("the pattern has no ones or no zeros")
        low_one, high_zero = np.min(ones, axis=0), np.max(zeros, axis=0)
        h = low_one - high_zero
        best = int(np.argmax(h))
        is_open = (low_one > 0) & (high_zero < 0)
        if h[best] <= 0 or not is_open.any():
            return Eye(h[best], 0.0, s[best])
        if not is_open[best]:                       # the largest h lies off the threshold: take the
            best = int(np.argmax(np.where(is_open, h, -np.inf)))   # best point that is open at it
        lo, hi = best, best
        while lo > 0 and is_open[lo - 1]:
            lo -= 1
        while hi < len(s) - 1 and is_open[hi + 1]:
            hi += 1
        return Eye(float(np.max(h)), s[hi] - s[lo], (s[hi] + s[lo]) / 2)

    def words(self, start, stop):
        """des2to8's words read half a word away from where its outputs change, q0 first, as one stream."""
        clock = self.edges("ck250", start)
        changes = np.concatenate([crossings(self.time, self.raw[f"v(q{i})"], self.vdd / 2, 0) for i in range(8)])
        changes = changes[changes > start]
        if not len(clock) or not len(changes):
            raise spice.SimError("des2to8 gives no words (its ck250 or q0..q7 never move)")
        phase = np.angle(np.mean(np.exp(2j * np.pi * (changes - clock[0]) / WORD))) / (2 * np.pi) * WORD
        reads = np.arange(clock[0] + phase + WORD / 2, stop, WORD)
        reads = reads[reads > start]
        bits = [(np.interp(reads, self.time, self.raw[f"v(q{i})"]) > self.vdd / 2).astype(np.uint8) for i in range(8)]
        return np.stack(bits, axis=1).reshape(-1)

    def decisions(self, start, stop):
        """[(sampling edge, bit, slicer)] of both slicers in time order: each SR output read just
        before its slicer's next sampling edge."""
        found = []
        for line in "eo":
            edges = self.edges(f"sck_{line}", start)
            edges = edges[edges < stop]
            q = np.interp(edges[1:] - 20e-12, self.time, self.y(f"q{line}")) > self.vdd / 2
            found += [(edge, int(bit), line) for edge, bit in zip(edges[:-1], q)]
        return sorted(found)

    def latencies(self, slots, decisions, centre):
        """Launch edge to SR output for each decision that changes its slicer's output. The bit that a
        sampling edge decides is the one launched nearest `centre` (the eye centre's delay after
        launch) before it; a decision that differs from that bit is an error, not a latency."""
        found = []
        launches = np.array([s[0] for s in slots])
        tx = np.array([s[1] for s in slots])
        last = {}
        for edge, bit, line in decisions:
            before, last[line] = last.get(line), bit
            k = int(np.argmin(np.abs(edge - launches - centre)))
            if before is None or before == bit or tx[k] != bit or abs(edge - launches[k] - centre) > UI / 2:
                continue
            out = crossings(self.time, self.y(f"q{line}"), self.vdd / 2, +1 if bit else -1)
            out = out[(out > edge) & (out < edge + PERIOD)]
            if len(out):
                found.append(out[0] - launches[k])
        if not found:
            raise spice.SimError("no slicer output changed, so no latency can be measured")
        return np.array(found)

    def pad_latency(self, slots):
        """Mean delay from the receive pad's mid-level crossing to the slicer input's zero crossing,
        over the bits that change."""
        pad = self.y("padrx")
        keep = self.time > slots[0][0]
        mid = (pad[keep].max() + pad[keep].min()) / 2
        pads = crossings(self.time, pad, mid, 0)
        diffs = crossings(self.t, self.diff, 0.0, 0)
        found = []
        for (_, bit), (t1, nxt) in zip(slots, slots[1:]):
            if bit == nxt:
                continue
            p = pads[(pads > t1) & (pads < t1 + PERIOD)]
            if len(p):
                d = diffs[(diffs > p[0]) & (diffs < p[0] + PERIOD)]
                if len(d):
                    found.append(d[0] - p[0])
        if not found:
            raise spice.SimError("no pad transition was followed by a slicer-input crossing")
        return float(np.mean(found))

    def energy(self, name, t_a, t_b):
        keep = (self.time >= t_a) & (self.time <= t_b)
        return -self.vdd * float(np.trapezoid(self.raw[name][keep], self.time[keep]))


def crossings(t, y, level, direction=+1):
    """Times where y crosses level (direction +1 rising, -1 falling, 0 both), linearly interpolated."""
    above = y > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[~above[change]]
    elif direction < 0:
        change = change[above[change]]
    y0, y1, t0, t1 = y[change], y[change + 1], t[change], t[change + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def children_cpu():
    """CPU seconds of this process's finished child processes (the ngspice runs)."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


KIT_RESISTORS = {"rppd", "rsil", "rhigh"}


def netlist_nodes(files, top, prefix):
    """The nodes under `prefix` of the deck made of `files` (subcircuits) and the lines `top`,
    flattened as ngspice names them, less those that only the kit's resistors (and elements that
    stamp no node-to-node term: V, I, E, L) touch. KLU's matrix has no diagonal element for such a
    node, so the transient can't hold it with .ic (ngspice: "KLU mode cannot create a new element";
    the ten nodes were found by bisecting the .ic list: the two slicers' trim ladders)."""
    lines = []
    for text in [Path(f).read_text() for f in files] + ["\n".join(top)]:
        for line in text.split("\n"):
            line = re.split(r"\s;|\s\$\s", line)[0].strip().lower()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    subckts, body, inside = {}, [], None
    for words in (line.split() for line in lines):
        if words[0] == ".subckt":
            inside = subckts[words[1]] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            inside = None
        elif not words[0].startswith("."):
            (inside[1] if inside else body).append(words)
    kinds = {}

    def expand(elements, path, ports):
        for words in elements:
            name = lambda node: "0" if node in ("0", "gnd") else ports.get(node, path + node)
            if words[0][0] == "x":
                pins = [w for w in words[1:] if "=" not in w]
                if pins[-1] in subckts:
                    formal, inner = subckts[pins[-1]]
                    expand(inner, f"{path}{words[0]}.", dict(zip(formal, map(name, pins[:-1]))))
                    continue
                kind, nodes = ("res" if pins[-1] in KIT_RESISTORS else "dev"), pins[:-1]
            elif words[0][0] in "rc":
                kind, nodes = "dev", words[1:3]
            elif words[0][0] in "viel":
                kind, nodes = "branch", words[1:3]
            else:
                continue
            for node in map(name, nodes):
                kinds.setdefault(node, set()).add(kind)
    expand(body, "", {})
    return {node for node, found in kinds.items() if node.startswith(prefix) and "dev" in found}


def rusage(log):
    """ngspice's own count of a transient's work (its `rusage all` lines in the log), in one line."""
    found = dict(re.findall(r"^(Transient timepoints|Transient iterations|Rejected timepoints|Transient analysis time|"
                            r"Transient load time)(?: \(seconds\))? = ([0-9.eE+-]+)", Path(log).read_text(), re.M))
    if len(found) < 5:
        raise spice.SimError(f"{log} has no rusage account of the transient")
    points, iters = int(found["Transient timepoints"]), int(found["Transient iterations"])
    load = float(found["Transient load time"]) / float(found["Transient analysis time"])
    return (f"{points} time points ({found['Rejected timepoints']} rejected), {iters} iterations "
            f"({iters / points:.2f} a point), device evaluation {100 * load:.0f} % of its time")


def standalone_header():
    """The typical corner's model header, written as signoff writes it (behavioural runs only)."""
    folder = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {folder}/cornerMOSlv.lib mos_tt", f".lib {folder}/cornerRES.lib res_typ",
             f".lib {folder}/cornerCAP.lib cap_typ", ".temp 27", ".param vdd=1.2"]
    return "\n".join(os.path.expandvars(line) for line in lines) + "\n"


def standalone_spiceinit():
    osdi = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] +
                     [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["lane"], help="the [[bench]] this run serves")
    parser.add_argument("--behavioural", action="store_true",
                        help="the behavioural stand-ins of model/behavioural.sp, typical corner, outside signoff")
    parser.add_argument("--out", default="build/lane_behavioural", help="run folder for --behavioural")
    parser.add_argument("--trim-e", type=int, default=0, help="slicer_e's trim {t5, t4..t0} (0..63; t5 = 1 lowers the threshold)")
    parser.add_argument("--trim-o", type=int, default=0, help="slicer_o's trim, as --trim-e")
    args = parser.parse_args()
    try:
        lane = Lane(args)
        lane.ser8_timing()
        lane.deskew_table()
        lane.front_run()
        lane.choose_codes()
        waves, t_end = lane.full_run(lane.code_e, lane.code_o, args.trim_e, args.trim_o)
        fig = lane.figures(waves, t_end)
    except spice.SimError as error:
        print(f"lane: the run failed: {error}", file=sys.stderr)
        return 1
    finally:
        if "lane" in locals():
            (lane.folder / "lane_script.log").write_text("\n".join(lane.log_lines) + "\n")
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    lane.plot(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
