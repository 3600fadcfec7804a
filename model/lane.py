"""The ashwire lane at one corner: one data bit and the forwarded clock on transistors, and the link model.

    python3 model/lane.py model           under signoff: the [[bench]] model, one corner a run
    python3 model/lane.py lane            under signoff: the [[bench]] lane, one corner a run

The script serves the benches `model` and `lane` of signoff/ashwire.toml. signoff gives it the
corner's model header ($SIGNOFF_HEADER), the seven cells ($SIGNOFF_NETLIST) and a run folder
($SIGNOFF_DIR). Both benches
1. measure the serialiser's word clock after reset (when the bench may change d0..d7), which ck1g
   edge launches which bit and its delay by kind of edge (ser8_timing), and where ser8 launches
   every edge of the lane's own stream (ser8_stream);
2. run the link model (model/link.py): the blocks on their transistors, the pulse responses, the
   deterministic replay of this lane's stimulus and the statistical eye of the 16 bits, the RTL's
   training on the model's bits, and the model's figures (see model/link.py);
The bench `lane` then
3. runs the corner's whole transistor deck (lane/lane_top.sp) at the deskew codes and slicer trims
   that the training chose for bit 0, the lane's own bit (DR-11): PRBS7 on the data bit, the clock
   lane through its own ser8, txdrv, shielded channel and rx_front into clkbuf with the spine and the
   other 15 bits' deskew inputs as load, and two aggressors carrying the victim's pattern inverted
   (DR-14);
4. prints the figures as `name = number`, with model_eye_err_pct = 100 |model - lane| / lane of
   the eye height at the slicer input and model_eye_width_err_ui = |model - lane| of its width (UI),
   both eyes measured by Waves.eye on the same bits (DR-4; the model's is the replay of
   model/edges.py), and draws the eye (eye_<corner>.png in the run folder).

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
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import link, prbs, spice, train  # noqa: E402

ROOT = spice.ROOT
UI = 500e-12
PERIOD = 2 * UI          # ck1g
WORD = 8 * UI            # one ser8 word, 4 ns
EDGE = 30e-12            # bench edges
T_FIRST = 1e-9           # first rising 50 % crossing of ck1g
T_RSTN_TX = 2.05e-9      # rstn of the TX dividers rises 50 ps after a ck1g rising edge (retimed to ck1g)
T_WORD1 = 8.7e-9         # ser8's run changes its word here: ck250 rises 4 ns + 0.25..0.47 ns after rstn's
                         # edge and again 4 ns later (the ser8 cell's header), so 8.7 ns is inside the
                         # RTL's window (0 to 1.5 ns after that edge) at every corner; checked in the run
# ser8's run: word 1 gives the tx_step run a rising and a falling edge after long runs, 2 ns apart;
# words 2 and 3 hold every other kind of edge (rising and falling, on either ck1g polarity, after
# one bit and after a longer run)
SER8_WORDS = ((1, 1, 1, 1, 0, 0, 0, 0), (0, 1, 1, 0, 1, 0, 1, 0), (0, 1, 0, 1, 0, 0, 0, 0))
SER8_RUN = 23e-9         # s: word 3's last edge leaves about 21.7 ns
SER8_TMAX = "20p"
SER8_LOAD = "55f"        # the lane's load on dout (txdrv's din, the aggressors' inverter, 20 um of wire)
                         # as one capacitance of the same delay
STREAM_TMAX = "40p"      # ser8_stream: its delays are taken against its own edges, which cancels most
                         # of what the longer step moves
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LANE_FILES = ["lane/chan3mm.sp", "lane/tx_bit.sp", "lane/rx_bit.sp", "lane/clock_lane.sp", "lane/lane_top.sp"]
DATA_SUPPLIES = ["ser", "drv", "rxf", "slc", "dsk", "des"]
CLOCK_SUPPLIES = ["cser", "cdrv", "crxf", "cbuf"]

TMAX = "20p"             # largest time step of the whole-lane transient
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
# clkbuf's duty servo still moves the sampling edges after the clock starts, longest at slow, and
# the checker waits until they have come to within a few ps of their place; by then the first copy
# of word 0 (ser8 sends it twice) has long left the TX, so the checked stream is PRBS7 throughout.
LANE_LOGIC_SUPPLIES = {"ser", "des", "cser"}
T_CIDLE = 2.0e-9         # the clock lane's driver leaves idle: ser8 toggles from about 1.2 ns on
LANE_RX_RESET_NS = 12.0  # des2to8's reset is released here; the checker starts a word later
CHECK_WORDS = 32         # words checked: 256 bits through both slicers and des2to8, over PRBS7's two periods
TAIL_WORDS = 1           # after the last checked word: a read falls half a word after q changes
# Solver options of the whole-lane run, kept because the figures did not move against the
# reference run (doc/failures.md, lane script). The operating point is found by Sparse with source
# stepping alone (gmin stepping always failed on the lane, after some 40 s; noopiter skips the
# direct attempt, which fails too; should source stepping fail, ngspice's whole sequence follows),
# in a run of its own. Its node voltages hold the transient's own operating point (.ic), which KLU
# then solves in a few iterations: KLU found no operating point for the lane (singular matrices in
# gmin and source stepping) and breaks .noise, so it serves the transient only (the lane has no
# HBT). abstol 1 nA, vntol 0.1 mV and reltol 2e-3 loosen Newton's convergence (15 % fewer
# iterations); the step limit (TMAX) sets the sampling clocks' accuracy, a few ps at 20 ps, and
# hardly moves the slicer input.
# Each attempt also deselects ngspice's last resort, the transient operating point ("optran", armed
# by default: 10 us of transient at 100 ns steps), with its own optran command (step 0): on the
# whole lane that transient ran 67 minutes at slow before failing (CI run of commit b087c9d,
# 2026-12-20), where the second attempt's gmin stepping found the point in 56 CPU s.
LANE_OP_OPTIONS = [(".option gminsteps=0 noopiter abstol=1e-9 vntol=1e-4", "optran 0 0 1 0 1u 0"),
                   (".option abstol=1e-9 vntol=1e-4", "optran 1 1 1 0 1u 0")]   # then ngspice's gmin and source stepping
LANE_TRAN_OPTIONS = ".option klu abstol=1e-9 vntol=1e-4 reltol=2e-3"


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

    def sim(self, body, name):
        deck = "\n".join([f"* ashwire lane script: {name} at {self.corner}",
                          f'.include "{self.header}"', f'.include "{self.netlist}"', body, ".end", ""])
        start = time.time()
        text, cpu = spice.run(deck, self.folder, name)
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
        """ser8 alone from reset: its word clock, which ck1g edge launches which bit of the lane's
        words, and its ck1g-to-dout delay by kind of edge. The words are 00000000 until T_WORD1 and
        then SER8_WORDS (d0 first); T_WORD1 lies where the lane changes its word 1 (0.5 ns after
        ck250's second rising edge, checked below), so dout's first rising edge is d0 of word 1.
        model/blocks.py reads this run's dout as the data driver's input (word 1's two edges) and
        builds the clock lane's pattern from its edges; model/edges.py shifts each edge of its replay
        by the delays measured here (self.launch_delay)."""
        words = [(0,) * 8] + list(SER8_WORDS)
        changes = [0.0] + [T_WORD1 + k * WORD for k in range(len(SER8_WORDS))]
        body = [self.clock_source(),
                f"Vrstn rstn 0 PWL(0 0 {T_RSTN_TX - EDGE / 2:.4e} 0 {T_RSTN_TX + EDGE / 2:.4e} {{vdd}})",
                f"Vdd vdd 0 {LOGIC_SUPPLY}",
                "Xs d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstn dout ck250 vdd 0 ser8"]
        body += [level_source(f"d{j}", [w[j] for w in words], changes) for j in range(8)]
        body += [f"Cl dout 0 {SER8_LOAD}",
                 "Cl250 ck250 0 10f  $ estimate: the RTL's clock input",
                 ".control", "set filetype=binary", "save v(ck250) v(dout)",
                 f"tran 5p {SER8_RUN:.4e} 0 {SER8_TMAX}", "write ser8_timing.raw", ".endc"]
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
        if not rises[1] < T_WORD1 < rises[1] + 1.5e-9:
            raise spice.SimError(f"ser8's run changes its word at {T_WORD1 * 1e9:.2f} ns, outside the window from "
                                 f"ck250's rising edge at {rises[1] * 1e9:.3f} ns to 1.5 ns after it")
        dout = raw["v(dout)"]
        edges = {+1: crossings(t, dout, self.vdd / 2, +1), -1: crossings(t, dout, self.vdd / 2, -1)}
        edges = {d: e[e > T_RSTN_TX] for d, e in edges.items()}       # before: the supply ramps
        if not len(edges[+1]):
            raise spice.SimError("ser8's dout never rises")
        self.t_cq = float(np.median((np.concatenate(list(edges.values())) - T_FIRST) % UI))
        # the slot of the lane's serial bit 8 w + j, for its words w >= 1, is first_slot + 8 w + j
        self.first_slot = int(np.round((edges[+1][0] - T_FIRST - self.t_cq) / UI)) - 8
        # every edge against the stream (word 0 leaves twice): its slot, its delay, and its kind
        expected = stream_edges([b for w in words[:1] + words for b in w], self.first_slot - 8)
        found = {}
        for d, name in ((+1, "rise"), (-1, "fall")):
            if len(edges[d]) != len(expected[d]):
                raise spice.SimError(f"ser8's dout has {len(edges[d])} {name} edges after reset, where its words give "
                                     f"{len(expected[d])}: at {np.round(edges[d] * 1e9, 3)} ns")
            for x, (slot, kind) in zip(edges[d], expected[d]):
                delay = x - T_FIRST - slot * UI
                if not 0 < delay < UI:
                    raise spice.SimError(f"ser8's dout {name} edge at {x * 1e9:.3f} ns is not the bit of slot {slot}")
                found.setdefault(kind, []).append((x, delay))
        if len(found) != 8:
            raise spice.SimError(f"ser8's run holds {len(found)} of the 8 kinds of edge: {sorted(found)}")
        # by kind (edge, polarity, after one bit), polarity 0 a rising ck1g edge: the mean delay, and
        # the crossings themselves (the clock lane's pattern is built from its own kinds)
        self.launch_delay = {kind: float(np.mean([d for _, d in v])) for kind, v in found.items()}
        self.launch_edges = {kind: [x for x, _ in v] for kind, v in found.items()}
        self.clock_one_on_rising = self.first_slot % 2 == 0
        self.log(f"ser8: ck250 rises at {rises[0] * 1e9:.3f} ns, {rises[1] * 1e9:.3f} ns, ... after rstn at "
                 f"{T_RSTN_TX * 1e9:.2f} ns; words change 0.5 ns after each rising edge, from "
                 f"{self.word_change * 1e9:.3f} ns; d0 (the clock pattern's ones) leaves on ck1g's "
                 f"{'rising' if self.clock_one_on_rising else 'falling'} edges; bit j of word w >= 1 leaves at slot "
                 f"{self.first_slot} + 8 w + j; ck1g edge to dout, ps (rising/falling ck1g edge, after a longer run/one bit): "
                 + "; ".join(f"{name} " + ", ".join(f"{self.launch_delay[(name, p, one)] * 1e12:.1f}"
                                                    for p in (0, 1) for one in (False, True)) for name in ("rise", "fall")))

    def span(self):
        """(check_start, check_stop, t_end) (s) of the whole-lane run: des2to8's reset is released at
        LANE_RX_RESET_NS, the checker reads CHECK_WORDS words from a word later, and the run ends
        TAIL_WORDS after them."""
        check_start = LANE_RX_RESET_NS * 1e-9 + WORD
        check_stop = check_start + (CHECK_WORDS + 0.75) * WORD
        return check_start, check_stop, check_stop + TAIL_WORDS * WORD

    def word_sources(self, t_end):
        """The RTL's word register up to t_end: PRBS7, changing 0.5 ns after ck250 rises (word 0 from
        t = 0), as sources on d0..d7."""
        n_words = int(math.ceil((t_end - self.word_change) / WORD)) + 2
        bits = prbs.prbs7(8 * n_words)
        changes = [self.word_change + (w - 1) * WORD for w in range(n_words)]
        return [level_source(f"d{i}", bits[i::8], changes) for i in range(8)]

    # ---- 1b. ser8's launch of every bit of the lane's stream ----
    def ser8_stream(self):
        """ser8 alone with the lane's own words and word changes (word_sources) over the whole-lane
        run, into ser8_timing's load: the ck1g-to-dout delay of every edge, {slot: delay} (s), in
        self.stream_delay, and its kind, {slot: kind}, in self.stream_kind. ser8 holds its bits on
        dynamic nodes, and an input that changes near a launch edge moves that edge; the replay and
        the statistical eye take each edge where this run puts it."""
        t_end = self.span()[2]
        body = [self.clock_source(),
                f"Vrstn rstn 0 PWL(0 0 {T_RSTN_TX - EDGE / 2:.4e} 0 {T_RSTN_TX + EDGE / 2:.4e} {{vdd}})",
                f"Vdd vdd 0 {LOGIC_SUPPLY}",
                "Xs d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstn dout ck250 vdd 0 ser8"] + self.word_sources(t_end)
        body += [f"Cl dout 0 {SER8_LOAD}", "Cl250 ck250 0 10f", ".control", "set filetype=binary", "save v(dout)",
                 f"tran 5p {t_end:.4e} 0 {STREAM_TMAX}", "write ser8_stream.raw", ".endc"]
        raw, _ = self.sim("\n".join(body), "ser8_stream")
        n_words = int(math.ceil((t_end - self.word_change) / WORD)) + 2
        slots, stream = link.lane_stimulus(self.first_slot, n_words)
        expected = stream_edges(stream, slots[0])
        # the stream's first two bits follow what dout shows during reset (word 0), not zeros
        first, last = T_FIRST + (slots[0] + 2) * UI, t_end - 2 * UI
        inside = lambda slot: first <= T_FIRST + slot * UI < last
        kinds = {slot: kind for d in (+1, -1) for slot, kind in expected[d] if inside(slot)}
        self.stream_delay, self.stream_kind = {}, {}
        for d, name in ((+1, "rise"), (-1, "fall")):
            for x in crossings(raw["time"], raw["v(dout)"], self.vdd / 2, d):
                slot = int(np.round((x - T_FIRST - self.t_cq) / UI))
                if not inside(slot):
                    continue
                if slot not in kinds or kinds[slot][0] != name or abs(x - T_FIRST - slot * UI - self.t_cq) > UI / 4:
                    raise spice.SimError(f"ser8_stream: a {name} edge of dout at {x * 1e9:.3f} ns is no edge of the lane's stream")
                self.stream_delay[slot], self.stream_kind[slot] = x - T_FIRST - slot * UI, kinds[slot]
        missing = sorted(set(kinds) - set(self.stream_delay))
        if missing:
            raise spice.SimError(f"ser8_stream: dout has no edge for the bits of slots {missing}")
        late = np.array(list(self.stream_delay.values()))
        self.log(f"ser8_stream: {len(late)} edges of the lane's stream, ck1g edge to dout {late.min() * 1e12:.1f} to "
                 f"{late.max() * 1e12:.1f} ps")

    # ---- 2. the whole lane ----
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
        self.check_start, self.check_stop, t_end = self.span()
        body = [self.lane_includes(), self.clock_source(),
                f"Vrstn_tx rstn_tx 0 PWL(0 0 {T_RSTN_TX - EDGE / 2:.4e} 0 {T_RSTN_TX + EDGE / 2:.4e} {{vdd}})",
                f"Vrstn_rx rstn_rx 0 PWL(0 0 {t_rx - EDGE / 2:.4e} 0 {t_rx + EDGE / 2:.4e} {{vdd}})",
                "Vidle idle 0 0",
                f"Vcidle cidle 0 PWL(0 {{vdd}} {T_CIDLE - EDGE / 2:.4e} {{vdd}} {T_CIDLE + EDGE / 2:.4e} 0)"]
        body += self.word_sources(t_end)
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
        op, before = None, spice.children_cpu()
        for k, (options, optran) in enumerate(LANE_OP_OPTIONS):
            try:
                op, _ = self.sim("\n".join(body + [options, ".control", "set filetype=binary", optran, "op",
                                                   "rusage totiter", f"write lane_op{k}.raw", ".endc"]), f"lane_op{k}")
                break
            except spice.SimError:
                # ngspice's own messages stay in lane_op{k}.log: the attempt is discarded, and its
                # error lines are not this run's results
                self.log(f"lane: attempt {k + 1} of {len(LANE_OP_OPTIONS)} ({options}) found no operating point "
                         f"(its messages: {self.folder / f'lane_op{k}.log'}); "
                         + ("the next attempt follows" if k + 1 < len(LANE_OP_OPTIONS) else "none is left"))
        op_cpu = spice.children_cpu() - before           # failed attempts included
        if op is None:
            raise spice.SimError("the lane has no operating point")
        flat = netlist_nodes([self.netlist] + [ROOT / name for name in LANE_FILES], body, "xlane.")
        held = [f".ic v({node})={op[f'v({node})'][0]:.10g}" for node in sorted(flat) if f"v({node})" in op]
        probes = sorted(set(LANE_PROBES.values()) | {f"v(q{i})" for i in range(8)} | {f"i(vdd_{s})" for s in supplies})
        body += [LANE_TRAN_OPTIONS, *held, ".control", "set filetype=binary", "save " + " ".join(probes),
                 f"tran 5p {t_end:.4e} 0 {TMAX}", "rusage all", "write lane.raw", ".endc"]
        raw, cpu = self.sim("\n".join(body), "lane")
        self.lane_cpu, self.sim_bits = op_cpu + cpu, int((t_end - T_FIRST) / UI)
        self.log(f"lane: codes {self.code_e}/{self.code_o}, trims {self.trim_e}/{self.trim_o} (e/o); {self.sim_bits} bits "
                 f"simulated, {CHECK_WORDS} words checked from {self.check_start * 1e9:.1f} ns; operating point (Sparse) "
                 f"{op_cpu:.0f} CPU s; transient (KLU): {rusage(self.folder / 'lane.log')}")
        return Waves(raw, self.vdd, LANE_PROBES), t_end

    # ---- 3. the figures ----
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


def stream_edges(stream, first):
    """The edges of a serial stream whose bit k leaves at slot first + k, zeros before it:
    {+1: [(slot, kind)], -1: [...]} (rising, falling), kind = (edge, ck1g polarity of the slot
    (0: a rising edge, slot even), whether the bit before the edge stands alone)."""
    bits = [0, 0] + [int(b) for b in stream]
    found = {+1: [], -1: []}
    for k in range(2, len(bits)):
        if bits[k] != bits[k - 1]:
            slot = first + k - 2
            kind = ("rise" if bits[k] else "fall", slot % 2, bits[k - 2] != bits[k - 1])
            found[+1 if bits[k] else -1].append((slot, kind))
    return found


class Eye:
    def __init__(self, height, width, centre):
        self.height, self.width, self.centre = height, width, centre


# Nets of the whole lane, by the names the measures use.
LANE_PROBES = {"dout": "v(xlane.dout)", "padrx": "v(xlane.padrx)", "ref": "v(xlane.xrx.ref)", "out": "v(xlane.xrx.out)",
               "sck_e": "v(xlane.xrx.sck_e)", "sck_o": "v(xlane.xrx.sck_o)", "qe": "v(xlane.xrx.qe)",
               "qo": "v(xlane.xrx.qo)", "ck0": "v(xlane.ck0)", "ck180": "v(xlane.ck180)", "ck250": "v(ck250b)"}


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
    parser.add_argument("bench", choices=["model", "lane"], help="the [[bench]] this run serves")
    parser.add_argument("--behavioural", action="store_true",
                        help="the behavioural stand-ins of model/behavioural.sp, typical corner, outside signoff")
    parser.add_argument("--out", default="build/lane_behavioural", help="run folder for --behavioural")
    args = parser.parse_args()
    try:
        lane = Lane(args)
        lane.ser8_timing()
        lane.ser8_stream()
        res = link.run(lane, train.harness)
        fig = dict(res.fig)
        eye, _ = link.replay_eye(lane, res.er, res.shifts, *link.model_span(lane))
        fig["det_eye_height_mv"], fig["det_eye_width_ui"] = eye.height * 1e3, eye.width / UI
        fig.update(link.sample_offsets(res, eye.centre))
        fig["model_cpu_s"] = lane.cpu + res.training.cpu
        link.plot(lane, res, fig)
        if args.bench == "lane":
            if res.training.error:
                raise spice.SimError("the RTL's training ended on its error flag, so the lane has no trained codes")
            # the transistor lane at the codes and trims the RTL's training chose for bit 0 (DR-11)
            lane.deskew_cin = res.m.deskew.cin
            (code_e, code_o), (trim_e, trim_o) = res.training.codes[0], res.training.trims[0]
            waves, t_end = lane.full_run(code_e, code_o, trim_e, trim_o)
            lane_fig = lane.figures(waves, t_end)
            eye, sent = link.replay_eye(lane, res.er, res.shifts, lane.slots, len(waves.t), lane.first_slot)
            differ = sum(a[1] != b[1] for a, b in zip(lane.slots, sent))
            if differ:
                raise spice.SimError(f"the model's replay sends {differ} of {len(sent)} bits otherwise than the lane")
            lane_fig["model_eye_height_mv"] = eye.height * 1e3
            lane_fig["model_eye_width_ui"] = eye.width / UI
            lane_fig.update({f"model_{k}": v for k, v in link.sample_offsets(res, eye.centre).items()})
            lane_fig["model_eye_err_pct"] = 100 * abs(eye.height - lane.eye.height) / lane.eye.height
            lane_fig["model_eye_width_err_ui"] = abs(eye.width - lane.eye.width) / UI
            if set(lane_fig) & set(fig):
                raise spice.SimError(f"the lane and the model print the same figures: {sorted(set(lane_fig) & set(fig))}")
            fig = {**lane_fig, **fig}
    except spice.SimError as error:
        print(f"{args.bench}: the run failed: {error}", file=sys.stderr)
        return 1
    finally:
        if "lane" in locals():
            (lane.folder / "lane_script.log").write_text("\n".join(lane.log_lines) + "\n")
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    if args.bench == "lane":
        lane.plot(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
