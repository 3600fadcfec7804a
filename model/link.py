"""The link model at one corner: block measurements, pulses, eyes, the RTL's training, figures.

Called by the lane script (model/lane.py) for both of its benches:
  model   measure the blocks (model/blocks.py), build the pulse responses (model/pulse.py) and
          the statistical eye of the 16 bits (model/stateye.py), the edge responses and the
          deterministic replay of the lane's stimulus (model/edges.py), write the RTL's tables and
          run its training on them (model/train.py), and print the model's figures;
  lane    all of that, then the transistor lane at the codes and trims training chose for bit 0,
          and the model's eye against the lane's (model_eye_err_pct on height,
          model_eye_width_err_ui on width).

Figures (printed `name = number`; signoff prefixes the bench's name):
  train_word_clocks  the RTL's training on the model's 16 bits: its count of words from the start
                     of training to data-valid; a training that ends on its error flag never gets
                     there and is given the counter's full count, 65535 (train.WORDS_NEVER)
  train_error        1 where the training ended on its error flag
  train_stop_word_clocks  the words up to data-valid or up to the error flag (the harness's count)
  timing_margin_ui   twice the smaller distance, in UI, from the trained sampling instant to the
                     edges of the 1e-12 bathtub at the slicer's trained threshold; the least over
                     the 32 slicers (16 bits x slicer_e, slicer_o); 0 where a bathtub is closed
  eye_height_1e12_mv the statistical eye's largest vertical opening at BER 1e-12 (noise, 3 ps rms
                     jitter, both aggressors' bits random at each of 8 launch phases, the worst
                     phase taken; the driver's imbalance and the edges' timing that the pulses
                     miss, edge_offsets; thresholds are read against the signal, so offsets do
                     not enter it)
  eye_width_1e12_ui  its horizontal opening at BER 1e-12 at the trimmed threshold g(0)
  eye_width_1e12_worst_ui  the same at each slicer's trained threshold, the least of the 32
  eye_height_worst_mv   the worst-case eye (every pattern of the victim's and aggressors' bits, every
                     aggressor alignment, no noise or jitter): the statistical eye where BER > 0
  det_eye_height_mv, det_eye_width_ui  the deterministic replay of the lane bench's stimulus
                     (model/edges.py), measured by the lane's own eye function (DR-4): the model's
                     eye of the lane
  bit0_sample_offset_e_ps, bit0_sample_offset_o_ps  where bit 0's slicers sample at the trained
                     codes, from that eye's centre (the lane prints its own as sample_offset_e_ps, _o_ps)
  noise_mv           rms noise at the slicer input (.noise, 1 MHz to 10 GHz)
  dcd_ps             the duty distortion the pulses do not carry: how much later than the model's
                     the transistors' falling edge crosses, less the same for the rising edge
                     (tx_step's edges; edge_lag); its sign is kept, the eye takes both edges
  edge_dj_ps         peak-to-peak of the offsets of the lane stream's edges (edge_offsets): the
                     deterministic jitter that the statistical eye adds
  trim_lsb_mv, path_offset_mv   the slicer's trim LSB, the nominal path's threshold (thr(0) - g(0))
  trim_residual_max_mv          the largest |theta - g(0)| after the RTL's calibration, 32 slicers
  model_cpu_s        CPU seconds of the model's own ngspice runs and of the training harness

What the model leaves out (each named where it is measured or argued):
  - the slicers' kickback onto out and ref (Z_T is taken with both slicers precharging; the
    slicer_offset bench finds 1.5 to 3 mV of threshold shift from the other slicer's decision);
  - the slicer's own noise (the noise is rx_front's path from .noise);
  - the trim DAC's own mismatch (the trim curve is the nominal slicer's; the slicer_offset bench
    finds about 2.2 mV a unit);
  - the pattern's effect on an edge's own shape: ser8 launches each edge of the lane's stream at a
    time of its own (the bit before, the ck1g polarity, the word's inputs changing near the edge;
    lane.ser8_stream), and the replay moves the edge responses measured after long runs by it;
  - in the statistical eye, the correlation between an edge's timing and the pulses' own ISI (the
    stream's edges are taken as deterministic jitter independent of the pattern);
  - supply noise on the clock path (FL-4) beyond the specification's assumed 3 ps rms of jitter;
  - the clock lane's crosstalk (its trace is shielded; the lane prints sck_e_spread_ps).
"""

import dataclasses

import numpy as np

from model import blocks, edges, prbs, pulse, spice, stateye, train

UI = 500e-12
WORD = 8 * UI
EYE_DV = 0.2e-3            # V, the statistical eye's threshold grid: a tenth of a trim step


@dataclasses.dataclass
class Measured:
    ac: object
    tx: object
    deskew: object
    clock: object
    trim: object


def measure(lane):
    """The block runs, in order (each needs the one before: the deskew's input capacitance loads
    the clock run, rx_front's output common mode feeds the slicers' inputs)."""
    ac = blocks.front_ac(lane)
    tx = blocks.tx_step(lane)
    deskew = blocks.deskew_table(lane)
    clock = blocks.clock_phase(lane, deskew.cin)
    trim = blocks.slicer_trim(lane, ac.vcm)
    return Measured(ac=ac, tx=tx, deskew=deskew, clock=clock, trim=trim)


def crossing_50(t, v, t0):
    """The first time after t0 that v crosses halfway between its value at t0 and its last value."""
    k0 = int(np.searchsorted(t, t0))
    a, b = v[k0], v[-1]
    s = (v[k0:] - a) / (b - a)
    k = int(np.flatnonzero(s >= 0.5)[0])
    return float(t[k0 + k - 1] + (0.5 - s[k - 1]) / (s[k] - s[k - 1]) * (t[k0 + k] - t[k0 + k - 1]))


def model_steps(pm, n_before, n_after):
    """The pulse model's responses (V) to a lone rising and a lone falling step launched at 0, each
    from its settled level and less it, on tau = k dt - n_before dt, k = 0 .. n_before + n_after
    (the lane bench's stimulus: the aggressors send the victim's inverse)."""
    lead = 40 * UI                      # 20 ns of the other level first, so that it has settled
    n = n_before + n_after + 1
    out = []
    for sign in (1.0, -1.0):
        launches = np.arange(-lead, n_after * pm.dt + 3e-9, UI)
        sym = sign * np.where(launches >= -UI / 4, 1.0, -1.0)
        k0 = int(round(lead / pm.dt)) - n_before
        v = stateye.replay(pm, launches + lead, sym, 0.0, k0 + n)[k0:]
        out.append(v - v[0])
    return out[0], out[1]


def edge_lag(pm, tx):
    """(a_rise, a_fall) (s): how much later the transistor slicer input crosses 50 % than the
    model's, after the tx_step run's rising and after its falling step; each crossing is taken
    halfway between the levels before and after its step (the model's replay of the same two
    steps). a_fall - a_rise is the front's duty distortion that the pulses miss."""
    r, f = tx.launch(tx.rises[0]), tx.launch(tx.falls[0])
    t = tx.t
    lead = 40 * UI                      # the replay starts 20 ns early, so the 0 level has settled
    launches = np.arange(r - lead, t[-1], UI)
    sym = np.where((launches >= r - UI / 4) & (launches < f - UI / 4), 1.0, -1.0)
    n_lead = int(round((t[0] - (r - lead)) / pm.dt))
    v_m = stateye.replay(pm, launches - (r - lead), sym, 0.0, n_lead + len(t))[n_lead:]
    tr_t = crossing_50(t[t < f], tx.v_s[t < f], r)
    tf_t = crossing_50(t, tx.v_s, f)
    tr_m = crossing_50(t[t < f], v_m[t < f], r)
    tf_m = crossing_50(t, v_m, f)
    return tr_t - tr_m, tf_t - tf_m


def launch_shifts(stream_delay, stream_kind, p0):
    """{slot: (edge, shift)} (s): ser8's launch delay of each edge of the lane's stream
    (lane.ser8_stream) less the median over the same run of the edges of its direction that follow
    a longer run on ck1g polarity p0, the kind of the tx_step run's own edges."""
    shifts = {}
    for edge in ("rise", "fall"):
        same = [stream_delay[slot] for slot, kind in stream_kind.items() if kind == (edge, p0, False)]
        if not same:
            raise spice.SimError(f"the lane's stream has no {edge} edge after a longer run on ck1g polarity {p0}")
        ref = float(np.median(same))
        shifts.update({slot: (edge, d - ref) for slot, d in stream_delay.items() if stream_kind[slot][0] == edge})
    return shifts


def edge_offsets(lag, shifts):
    """The deterministic timing (s) of each edge that the pulses miss: its direction's lag
    (edge_lag) plus its launch shift ({key: (edge, shift)}, launch_shifts). The statistical eye
    takes every edge of the lane's stream as equally likely."""
    a = {"rise": lag[0], "fall": lag[1]}
    return {key: a[edge] + d for key, (edge, d) in shifts.items()}


def edge_responses(pm, tx):
    """The replay's edge responses (model/edges.py) from the tx_step run, continued with the pulse
    model's own steps."""
    n_after = int(round(edges.TAIL / pm.dt))
    m_rise, m_fall = model_steps(pm, edges.LEAD, n_after)
    return edges.from_runs(tx.t, tx.v_s, tx.launch(tx.rises[0]), tx.launch(tx.falls[0]), m_rise, m_fall,
                           lead=edges.LEAD, dt=pm.dt)


def lane_stimulus(first_slot, n_words, seed_bits=None):
    """(slots, bits): the lane bench's serial stream from the slot of word 0's first copy on.
    The lane sends prbs7(8 n_words) as words w (bits 8w..8w+7, d0 first); ser8 sends word 0 twice
    (it is present through reset and until the first change) and word w >= 1 from slot
    first_slot + 8 w (lane.ser8_timing)."""
    bits = prbs.prbs7(8 * n_words) if seed_bits is None else seed_bits
    stream = np.concatenate([bits[:8], bits])
    slots = first_slot - 8 + np.arange(len(stream))
    return slots, stream


@dataclasses.dataclass
class Result:
    m: Measured
    pm: object
    er: object               # edges.EdgeResponses: the deterministic replay's
    centre: float            # s after launch: the worst-case eye's centre at g(0)
    eye: object              # stateye.StatEye
    worst: float             # V, the worst-case eye's height (every pattern and alignment, no noise)
    bits: object
    tables: object
    training: object
    lag: tuple               # s, edge_lag: (a_rise, a_fall)
    offsets: dict            # s, edge_offsets of the lane's stream, by slot
    shifts: dict             # s, launch_shifts of the lane's stream, by slot
    fig: dict


def statistical(lane, m):
    """Pulses, the worst-case eye's centre, the edges' timing that the pulses miss, the
    statistical eye and the replay's edge responses."""
    pm = pulse.from_blocks(m.ac, m.tx, UI)
    g0 = float(pm.g(0.0))
    taus = np.arange(0.0, 2.5e-9, 1e-12)
    lo1, hi0 = stateye.worst_case(pm, taus)
    is_open = (lo1 > g0) & (hi0 < g0)
    if not is_open.any():
        raise spice.SimError("the model's worst-case eye is closed at every sampling instant")
    best = int(np.argmax(np.where(is_open, lo1 - hi0, -np.inf)))
    a = b = best
    while a > 0 and is_open[a - 1]:
        a -= 1
    while b < len(taus) - 1 and is_open[b + 1]:
        b += 1
    centre = 0.5 * (taus[a] + taus[b])
    lag = edge_lag(pm, m.tx)
    shifts = launch_shifts(lane.stream_delay, lane.stream_kind, lane.first_slot % 2)
    offsets = edge_offsets(lag, shifts)
    # the trained instants lie within UI/2 of the centre; the timing average takes its kernel off each end
    span = np.arange(centre - 0.65 * UI, centre + 0.65 * UI, 1e-12)
    eye = stateye.stat_eye(pm, span, m.ac.noise_v, train.SIGMA_J, list(offsets.values()), dv=EYE_DV)
    er = edge_responses(pm, m.tx)
    worst = float(np.max(lo1 - hi0))
    values = np.array(list(offsets.values()))
    lane.log(f"model: worst-case eye (every pattern and aggressor alignment, no noise) {worst * 1e3:.1f} mV, open "
             f"from {taus[a] * 1e12:.0f} to {taus[b] * 1e12:.0f} ps after launch, centre {centre * 1e12:.1f} ps; the "
             f"transistors' edges cross {lag[0] * 1e12:.1f} ps (rising) and {lag[1] * 1e12:.1f} ps (falling) later "
             f"than the pulses'; with ser8's launch, the stream's {len(values)} edges from {values.min() * 1e12:+.1f} to "
             f"{values.max() * 1e12:+.1f} ps")
    return pm, er, centre, eye, worst, lag, offsets, shifts


def run(lane, harness):
    """Everything of the `model` bench. harness(lane, folder) runs the RTL's training on the tables
    in folder and returns a train.Training."""
    m = measure(lane)
    pm, er, centre, eye, worst, lag, offsets, shifts = statistical(lane, m)
    g0 = float(pm.g(0.0))
    bits = train.draw_bits(lane.corner)
    sig = train.OFFSET_SIGMA[lane.corner]
    lane.log(f"model: offsets drawn with sigma {sig['front'] * 1e3:.1f} mV (front end, a bit's two slicers alike) and "
             f"{sig['slicer'] * 1e3:.1f} mV (each slicer; {train.OFFSET_SOURCE}), seed {train.SEED}; the largest "
             f"{np.max(np.abs(bits.offset)) * 1e3:.1f} mV")
    tab = train.tables(bits, m.clock, m.deskew, m.trim, eye, g0, m.ac.noise_v, centre)
    folder = train.write_tables(tab, lane.folder / "lane_dir")
    train.read_tables(folder)
    lane.log(f"model: tables written to {folder} (K0 = {tab.k0}; skews {[int(x) for x in bits.whole]} UI whole, "
             f"fractions {', '.join(f'{x:.2f}' for x in bits.fraction)} UI)")
    tr = harness(lane, folder)
    fig = figures(lane, m, pm, centre, eye, worst, bits, tab, tr, lag, offsets)
    return Result(m=m, pm=pm, er=er, centre=centre, eye=eye, worst=worst, bits=bits, tables=tab, training=tr,
                  lag=lag, offsets=offsets, shifts=shifts, fig=fig)


def trained(tab, bits, m, tr, b, li):
    """(tau, theta): slicer li of bit b's sampling instant after the decided bit's launch (s) and its
    threshold against the signal (V), at the codes and trims the training chose."""
    code, t = int(tr.codes[b, li]), int(tr.trims[b, li])
    return float(tab.tau[b, li, code]), float(m.trim.at(t) + bits.offset[b, li])


def figures(lane, m, pm, centre, eye, worst, bits, tab, tr, lag, offsets):
    g0 = float(pm.g(0.0))
    fig = {}
    fig["train_word_clocks"] = train.WORDS_NEVER if tr.error else tr.word_clocks
    fig["train_error"] = tr.error
    fig["train_stop_word_clocks"] = tr.word_clocks
    margins, widths, residuals = [], [], []
    for b in range(train.N_BITS):
        for li in range(2):
            tau, theta = trained(tab, bits, m, tr, b, li)
            residuals.append(abs(theta - g0))
            lo, hi = eye.edges(theta, train.BER_TARGET, tau)
            if np.isnan(lo):
                margins.append(0.0)
                widths.append(0.0)
                continue
            margins.append(2 * min(tau - lo, hi - tau) / UI)
            widths.append((hi - lo) / UI)
    least = int(np.argmin(margins))
    fig["timing_margin_ui"] = float(min(margins))
    h, _ = eye.height(train.BER_TARGET)
    fig["eye_height_1e12_mv"] = h * 1e3
    lo, hi = eye.edges(g0, train.BER_TARGET, centre)
    fig["eye_width_1e12_ui"] = 0.0 if np.isnan(lo) else (hi - lo) / UI
    fig["eye_width_1e12_worst_ui"] = float(min(widths))
    fig["eye_height_worst_mv"] = worst * 1e3
    fig["noise_mv"] = m.ac.noise_v * 1e3
    fig["dcd_ps"] = (lag[1] - lag[0]) * 1e12
    fig["edge_dj_ps"] = float(np.ptp(list(offsets.values()))) * 1e12
    fig["trim_lsb_mv"] = m.trim.lsb * 1e3
    fig["path_offset_mv"] = (float(m.trim.at(0)) - g0) * 1e3
    fig["trim_residual_max_mv"] = max(residuals) * 1e3
    fig["bit0_code_e"], fig["bit0_code_o"] = int(tr.codes[0, 0]), int(tr.codes[0, 1])
    fig["bit0_trim_e"], fig["bit0_trim_o"] = int(tr.trims[0, 0]), int(tr.trims[0, 1])
    lane.log(f"model: least timing margin {min(margins):.3f} UI at bit {least // 2} slicer {'eo'[least % 2]}; "
             f"residual thresholds up to {max(residuals) * 1e3:.2f} mV")
    for b in range(train.N_BITS):
        lane.log(f"model: bit {b}: codes {tr.codes[b, 0]}/{tr.codes[b, 1]}, trims {tr.trims[b, 0]}/{tr.trims[b, 1]}, "
                 f"margins {margins[2 * b]:.3f}/{margins[2 * b + 1]:.3f} UI, offsets "
                 f"{bits.offset[b, 0] * 1e3:+.2f}/{bits.offset[b, 1] * 1e3:+.2f} mV")
    return fig


def model_span(lane):
    """(slots, n_t, first_slot) of the model bench's own replay of the lane's stream: the launches
    whose bits the lane bench's eye reads (Lane.span; bits left open: replay_eye sends the lane's),
    the 1 ps grid's length to the whole-lane run's end, and the slot of the lane's serial bit 0."""
    from model.lane import T_FIRST
    start, stop, t_end = lane.span()
    launch = np.arange(T_FIRST, stop, UI)
    return [(float(t), 0) for t in launch[launch >= start - WORD]], int(np.ceil(t_end / 1e-12)), lane.first_slot


def replay_eye(lane, er, shifts, slots_span, n_t, first_slot):
    """The deterministic eye of the lane bench's stimulus (the lane's own Waves.eye on the model's
    slicer input, model/edges.py, each edge shifted by its launch_shifts): slots_span the
    (launch, bit) pairs the eye reads, n_t the 1 ps grid's length. The bits are the model's own
    (lane_stimulus); returns (eye, [(launch, bit)] it sent there)."""
    from model.lane import T_FIRST, Waves
    last = int(round((max(t for t, _ in slots_span) - T_FIRST) / UI))
    n_words = (last - first_slot) // 8 + 3
    slots, stream = lane_stimulus(first_slot, n_words)
    launches = T_FIRST + slots * UI
    read = {int(round((t0 - T_FIRST) / UI)) for t0, _ in slots_span}
    edge = np.concatenate([[stream[0] == 1], stream[1:] != stream[:-1]])
    unmeasured = [int(k) for k, e in zip(slots, edge) if e and int(k) in read and int(k) not in shifts]
    if unmeasured:
        raise spice.SimError(f"the replay reads edges that ser8_stream did not measure: slots {unmeasured}")
    # edges before ser8_stream's span lie over 10 ns before the eye and take no shift
    v = edges.replay(er, launches, stream, [shifts.get(int(k), ("", 0.0))[1] for k in slots], n_t)
    t = np.arange(n_t) * er.dt
    mine = {int(s): int(b) for s, b in zip(slots, stream)}
    sent = [(t0, mine.get(int(round((t0 - T_FIRST) / UI)), -1)) for t0, _ in slots_span]
    if any(b < 0 for _, b in sent):
        raise spice.SimError("the eye reads a bit launched before the lane's stream begins")
    return Waves.eye(stateye.ReplayWaves(t, v), sent), sent


def sample_offsets(res, centre):
    """Where bit 0's two slicers sample at the codes training chose, from the centre (s after launch)
    of the deterministic eye, in ps: the model's own figure beside the lane's sample_offset_e_ps and
    sample_offset_o_ps (a check of its clock phase and deskew tables)."""
    out = {}
    for li, line in enumerate("eo"):
        tau = res.tables.tau[0, li, int(res.training.codes[0, li])]
        out[f"bit0_sample_offset_{line}_ps"] = (((tau - centre + UI / 2) % UI) - UI / 2) * 1e12
    return out


def plot(lane, res, fig):
    """stat_eye_<corner>.png and training_<corner>.png in the run folder."""
    from model import plots
    g0 = float(res.pm.g(0.0))
    best = None
    for b in range(train.N_BITS):
        for li in range(2):
            tau, theta = trained(res.tables, res.bits, res.m, res.training, b, li)
            lo, hi = res.eye.edges(theta, train.BER_TARGET, tau)
            margin = 0.0 if np.isnan(lo) else 2 * min(tau - lo, hi - tau)
            if best is None or margin < best[0]:
                best = (margin, f"bit {b} slicer_{'eo'[li]}", tau, theta)
    plots.stat_eye(lane.folder / f"stat_eye_{lane.corner}.png", lane.corner, res.eye, res.centre, g0, best[1:], fig)
    plots.training(lane.folder / f"training_{lane.corner}.png", lane.corner, plots.read_trace(res.training.trace),
                   res.tables, res.training.codes, fig)
