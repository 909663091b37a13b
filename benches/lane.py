# ==============================================================================
# lane.py    Transistor lane from transmit data to captured words
# ==============================================================================

from dataclasses import dataclass

import logic
import measure
import steady
import timing
from characterise import characterise
from signals import SignalError
from training import PARAMETER_VARIABLE
from simulation import (EDGE_S, SOURCE_OHM, BenchError, bias_lines, child_cpu, bias_state, deck_head, half_supply,
                        initial_lines, mismatch_figures, nrz_points, prepare, pwl, run_spice)
from model import PHASE_MID, Link, Parameters
from phase import phase_nets

VICTIM_SEED, NEIGHBOUR_SEEDS = 0x7F, (0x2B, 0x55)
NEIGHBOUR_OHM = 50
# The last frame releases its chain 0.31 ns (tt) to 0.40 ns (ss) after the word-clock edge that would load
# the next one, so the run ends 0.75 frame past that edge. Every run has settled by frame 2, but the spare
# frame after the counted ones stays, because its windows set the worst sampling offset at tt.
WARM_FRAMES, COUNTED_FRAMES, TAIL_FRAMES = 3, 16, 0.75
SETTLED_V, SKEW_UI = 0.5e-3, 0.25
REFERENCES = ("vrefn_tx", "vrefp_tx", "vrefn_rx", "vrefp_rx")
FITTED_FIGURES = ("fit_code_tx", "fit_code_rx", "stop_units", "stop_to_sample_ps", "pilot_unit_rx_ps",
                  "train_unit_rx_ps", "first_unit_pilot_ps", "first_unit_train_ps", "tap0_delay_ps", "tap_delay_ps",
                  "release_gap_ps", "setup_ps", "hold_ps", "launch_unit_tx_ps", "launch_d0_ps", "launch_d7_ps",
                  "driver_rise_ps", "driver_fall_ps", "pulse_min_ps", "pulse_fired_ps", "pulse_died_ps",
                  "cpu_training_s", "cpu_units_s", "cpu_fronts_s", "cpu_receive_s", "cpu_flop_s", "cpu_pulse_s",
                  "cpu_launch_s", "cpu_characterise_s")

# The run starts from the bias blocks' operating point with every other node at 0. Until RESET_S the
# references are held through HOLD_OHM, so the charge that every node takes from 0 comes from the
# sources and not from the decoupling, and reset holds the receive chain cleared. The transmit chain
# starts released and must flush its first state to the line before the word-clock edge at FIRST_EDGE_S
# loads frame 0, which takes about nine units; the hold and reset end half a unit into that load.
FIRST_EDGE_S, RESET_S, HOLD_OHM, OPEN_OHM = 1.5e-9, 1.55e-9, 10, 1e15

# Time step and solver settings of the lane run. Against a 1 ps step and reltol 1e-4 the same tt lane
# moved its eye by 0.4 mV, latency by 0.7 ps and unit delay by 0.06 ps, for 0.44 of the CPU. Absolute
# front times drift later by about 0.2 ps a unit, 2.5 ps at the strobe.
# On a fast receive die at 0 C the strobe falls within one step, and the point after the fall can
# diverge and end the run with "timestep too small". A 2.5 ps step ended this way at ff and
# tx_ss_rx_ff, also with itl4 40, and chgtol 1e-16 carried it through for 30 to 46 % more CPU.
# The 2.25 ps step ran at every CI point with about 9 % fewer time points than 2 ps.
MAX_STEP_S = 2.25e-12
LANE_OPTIONS = {"reltol": "1e-3"}


@dataclass
class Stimulus:
    frames: int
    victim: list
    neighbours: list

    @classmethod
    def prbs(cls, frames):
        victim = measure.words(measure.prbs7(VICTIM_SEED, 8 * frames))
        neighbours = [measure.words(measure.prbs7(seed, 8 * frames)) for seed in NEIGHBOUR_SEEDS]
        return cls(frames, victim, neighbours)


# ------------------------------------------------------------------------------
# Codes and shared energy
# ------------------------------------------------------------------------------

def lane_codes(corner):
    """The codes of a clean training of the logic on the link model fitted at this corner (transmit,
    receive and the sampling phase), each die's unit delay there in the model, and the
    characterisation's figures."""
    parameters, figures = characterise(corner)
    try:
        with child_cpu(corner, figures, "cpu_training_s"):
            found = logic.trained_codes(corner.folder, {PARAMETER_VARIABLE: str(corner.folder / "parameters.json")})
    except SignalError as error:
        raise BenchError(f"the logic's clean case gave no readable result: {error}") from None
    if not found["passed"]:
        raise BenchError("the logic's clean training failed on the model of this corner")
    codes = [found["tx_code"], found["rx_code"]]
    link = Link(parameters, mismatch=False)
    return codes, found["phase_code"], [link.unit_delay_s("tx", codes[0]), link.unit_delay_s("rx", codes[1])], figures


def clock_lane_energy(corner):
    """The forwarded clock lane's energy a word clock, both ends, from its own short run at this corner."""
    # clock's bench takes its neighbours' frames from this module, so it is imported here
    import clock

    return clock.word_clock_energy(corner)


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def edge_time(frame, corner):
    """The word-clock rising edge that loads frame."""
    return FIRST_EDGE_S + frame * corner.frame_s


def clock_lines(corner, frames):
    period = corner.frame_s
    points = [(0.0, 0.0)]
    for index in range(frames):
        rise = edge_time(index, corner)
        points += [(rise, 0.0), (rise + EDGE_S, corner.vdd), (rise + period / 2, corner.vdd),
                   (rise + period / 2 + EDGE_S, 0.0)]
    return [f"Vwclk wclk_src 0 {pwl(points)}", f"Rwclk wclk_src wclk {SOURCE_OHM}"]


def data_lines(corner, words):
    """The first word stands from the start; each later word is launched at the falling word-clock
    edge half a frame ahead of the edge that loads it."""
    period, lines = corner.frame_s, []
    for bit in range(8):
        level = corner.vdd * words[0][bit]
        points = [(0.0, level)]
        for index, word in enumerate(words[1:], start=1):
            value = corner.vdd * word[bit]
            if value != level:
                at = edge_time(index, corner) - period / 2
                points += [(at, level), (at + EDGE_S, value)]
                level = value
        lines += [f"Vd{bit} dsrc{bit} 0 {pwl(points)}", f"Rd{bit} dsrc{bit} d{bit} {SOURCE_OHM}"]
    return lines


def neighbour_lines(corner, stimulus):
    """50 ohm sources whose frames follow the victim's pilot at the transmit pad.

    Their waveforms are written against the word clock and shifted by v(neighbour_shift), in ns. The run
    stops at the victim's first pilot and sets the shift to the latency it measured there, so the
    neighbours stay quiet in frame 0 and rise with the victim's pilot from frame 1 on."""
    lines = ["Vneighbour_shift neighbour_shift 0 0"]
    for side, words in zip("ab", stimulus.neighbours):
        slots = [0] * 10 + [slot for word in words[1:] for slot in measure.frame_slots(word)]
        points = nrz_points(slots, edge_time(0, corner) - EDGE_S / 2, corner.ui_s, EDGE_S, corner.vdd)
        pairs = [f"{1e12 * time:.3f}p, {value:.4g}" for time, value in points]
        rows = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
        lines += [f"B{side}n {side}src 0 V = pwl(time - 1e-9 * v(neighbour_shift),",
                  *(f"+ {row}," for row in rows[:-1]), f"+ {rows[-1]})",
                  f"R{side}n {side}src {side}_tx {NEIGHBOUR_OHM}",
                  f"C{side}_tx {side}_tx 0 {{150f*cap_tx}}",
                  f"C{side}_rx {side}_rx 0 {{150f*cap_rx}}"]
    return lines


def reset_lines():
    return [f"Vrst rst_src 0 PWL(0 {{vdd_rx}} {RESET_S * 1e12:.0f}p {{vdd_rx}} {(RESET_S + EDGE_S) * 1e12:.0f}p 0)",
            f"Rrst rst_src rst {SOURCE_OHM}"]


def hold_lines(bias, names=REFERENCES):
    """Sources that hold the references at their operating point until the hold ends."""
    return [line for name in names for line in (f"Vhold_{name} held_{name} 0 {bias[name]:.9g}",
                                                f"Rhold_{name} held_{name} {name} {HOLD_OHM}")]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CHAIN_NODES = ["xrx.rout", *[f"xrx.xdes.node{node}" for node in range(1, 9)]]
# kept for the deserialiser's timing probes, which read them from the same run
TIMING_NODES = [net for net in timing.LANE_PROBES.values() if net not in CHAIN_NODES]


def lane_vectors(behavioural=()):
    """The columns of lane.txt after time."""
    nodes = [f"node{node}" for node in range(9)] if "receive" not in behavioural else []
    return ["pad", "pad_tx", "wclk", "strobe", *[f"q{bit}" for bit in range(8)], *REFERENCES, *nodes,
            "i_tx", "i_rx", "i_btx", "i_brx"]


SUPPLIES = ["vsup_tx", "vsup_rx", "vbias_tx", "vbias_rx"]


def transmit_lines(corner, stimulus, behavioural, phase):
    if "transmit" not in behavioural:
        return [f"Xtx d0 d1 d2 d3 d4 d5 d6 d7 wclk {phase_nets(phase, 'vdd_tx')} vrefn_tx vrefp_tx v_tx vdd_tx 0 tx_die"]
    return behavioural_transmit(corner, stimulus)


def receive_lines(behavioural):
    if "receive" not in behavioural:
        return ["Xrx v_rx rst vrefn_rx vrefp_rx q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd_rx 0 rx_die_rx"]
    return behavioural_receive()


def lane_deck(corner, codes, stimulus, bias, behavioural=(), step_s=MAX_STEP_S, options=LANE_OPTIONS,
              phase=PHASE_MID):
    """The lane from the bias blocks' operating point. The run pauses twice: to free the references
    when the hold ends, and at the victim's first pilot to place the neighbours. The second pause waits
    for 80 % of the swing, because a measure finds no crossing in the last step before a pause."""
    stop = edge_time(stimulus.frames + TAIL_FRAMES, corner)
    half_tx, high_tx = half_supply(corner, "tx"), f"{0.8 * corner.vdd:.4f}"
    saved = ["v_rx", "v_tx", "wclk", "strobe", *[f"q{bit}" for bit in range(8)], *REFERENCES]
    if "receive" not in behavioural:
        saved += CHAIN_NODES + TIMING_NODES
    lines = [deck_head(corner, f"lane at {corner.name}", options), *bias_lines(codes), *hold_lines(bias),
             *clock_lines(corner, stimulus.frames), *data_lines(corner, stimulus.victim),
             *neighbour_lines(corner, stimulus), *reset_lines(),
             *transmit_lines(corner, stimulus, behavioural, phase),
             "Xch a_tx v_tx b_tx a_rx v_rx b_rx interposer",
             *receive_lines(behavioural), *initial_lines(corner, bias),
             f".tran {1e12 * step_s:g}p {stop:.4e} 0 {1e12 * step_s:g}p uic", ".control",
             "save " + " ".join(f"v({net})" for net in saved) + " " + " ".join(f"{name}#branch" for name in SUPPLIES),
             f"stop when time > {RESET_S:.4e}", "run",
             *(f"alter rhold_{name} = {OPEN_OHM:g}" for name in REFERENCES),
             "delete all", f"stop when v(v_tx) > {high_tx}", "resume",
             f"meas tran first_pilot when v(v_tx)={half_tx} rise=1 from={RESET_S:.4e}",
             "delete all",
             f"let shift = 1e9 * (first_pilot - {edge_time(0, corner):.4e})", "alter vneighbour_shift dc = $&shift",
             "resume", "echo first_pilot_at $&first_pilot",
             "set wr_singlescale", "set wr_vecnames",
             "let pad = v(v_rx)", "let pad_tx = v(v_tx)",
             "let i_tx = -i(Vsup_tx)", "let i_rx = -i(Vsup_rx)",
             "let i_btx = -i(Vbias_tx)", "let i_brx = -i(Vbias_rx)"]
    nodes = " ".join(f"v({net})" for net in CHAIN_NODES) if "receive" not in behavioural else ""
    lines += ["wrdata lane.txt pad pad_tx v(wclk) v(strobe) " + " ".join(f"v(q{bit})" for bit in range(8)) + " "
              + " ".join(f"v({name})" for name in REFERENCES) + f" {nodes} i_tx i_rx i_btx i_brx",
              *timing.probe_lines(), "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def settled_frames(corner, time, vectors, frames):
    """Each reference's mean a frame, and the first frame counted: the first whose frame before it moved
    every reference under SETTLED_V. The counted frames must all fit in the run."""
    starts = [edge_time(frame, corner) for frame in range(frames)]
    levels = {name: steady.frame_means(time, vectors[name], starts, corner.frame_s) for name in REFERENCES}
    first = steady.first_settled(levels, SETTLED_V, earliest=2)
    if first + COUNTED_FRAMES > frames:
        raise BenchError(f"the references settle only by frame {first}, leaving fewer than {COUNTED_FRAMES} "
                         f"frames to count in a run of {frames}")
    return levels, first


def transmit_pilots(corner, time, vectors, frames):
    """The victim's pilot at the transmit pad in every frame."""
    return measure.pilot_edges(time, vectors["pad_tx"], corner.vdd / 2, corner.frame_s, frames,
                               start=edge_time(0, corner))


def receive_unit(corner, time, vectors, pilot_tx):
    """Unit delay of the pilot from node 1 to node 7 of the receive chain, in the frame launched at pilot_tx."""
    nodes = [vectors[f"node{node}"] for node in range(9)]
    fronts = steady.pilot_front(time, nodes, corner.param("vdd_rx") / 2, pilot_tx)
    return steady.unit_delay(fronts, 1, 7)


def lane_figures(corner, stimulus, time, vectors, latency_s, clock_j):
    """Bits, eye, drift and energy over the counted frames, which follow the settled state."""
    vdd_rx, frame_s = corner.param("vdd_rx"), corner.frame_s
    levels, first = settled_frames(corner, time, vectors, stimulus.frames)
    last = first + COUNTED_FRAMES - 1
    pilots = transmit_pilots(corner, time, vectors, stimulus.frames)
    edges = [edge_time(frame, corner) for frame in range(stimulus.frames)]
    skews = [pilots[frame] - (edges[frame] + latency_s) for frame in range(first, last + 1)]
    if max(map(abs, skews)) > SKEW_UI * corner.ui_s:
        raise BenchError(f"the neighbours' pilots miss the victim's by up to {1e12 * max(skews, key=abs):.1f} ps")

    received = measure.captured_words(time, vectors["strobe"], [vectors[f"q{bit}"] for bit in range(8)],
                                      vdd_rx / 2, 0.2 * corner.ui_s, start=RESET_S + EDGE_S)
    errors, checked = measure.bit_errors(received[first:last + 1], stimulus.victim[first:last + 1])
    warm_errors, _ = measure.bit_errors(received[:first], stimulus.victim[:first])
    eye = measure.eye_height(time, vectors["pad"], stimulus.victim[first:last + 1], frame_s, corner.vdd / 2,
                             start=pilots[first] - 0.5 * corner.ui_s)

    start, stop = edges[first], edges[first] + COUNTED_FRAMES * frame_s
    lane = measure.energy(time, [(corner.vdd, vectors["i_tx"]), (vdd_rx, vectors["i_rx"])], start, stop)
    bias = measure.energy(time, [(corner.vdd, vectors["i_btx"]), (vdd_rx, vectors["i_brx"])], start, stop)
    payload = 8 * COUNTED_FRAMES
    figures = {"bit_errors": errors, "bits_checked": checked, "frames_captured": len(received),
               "warm_bit_errors": warm_errors, "first_counted_frame": first,
               "eye_height_mv": 1e3 * eye,
               "latency_ps": 1e12 * latency_s, "neighbour_skew_ps": 1e12 * max(skews, key=abs),
               "settle_move_mv": 1e3 * steady.moved(levels, first),
               "ref_drift_mv": 1e3 * max(abs(values[last] - values[first]) for values in levels.values()),
               "unit_rx_first_ps": 1e12 * receive_unit(corner, time, vectors, pilots[first]),
               "unit_rx_last_ps": 1e12 * receive_unit(corner, time, vectors, pilots[last]),
               "energy_lane_pj_per_bit": 1e12 * (lane + bias / 16) / payload}
    for name in REFERENCES:
        figures[f"{name}_first_mv"] = 1e3 * levels[name][first]
        figures[f"{name}_last_mv"] = 1e3 * levels[name][last]
    from clock import energy_pj_per_bit

    figures["energy_pj_per_bit"] = energy_pj_per_bit((lane + bias / 16) / COUNTED_FRAMES, clock_j)
    return figures


def first_pilot(text):
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0] == "first_pilot_at":
            return float(words[1])
    raise BenchError("the lane run never saw the victim's first pilot at the transmit pad")


def lane_run(corner, codes, phase, stimulus, bias, behavioural, step_s, options):
    """The lane run; returns the latency of its first pilot."""
    text = run_spice(corner, "lane", lane_deck(corner, codes, stimulus, bias, behavioural, step_s, options, phase))
    return first_pilot(text) - edge_time(0, corner)


def lane(corner, behavioural=(), step_s=MAX_STEP_S, options=LANE_OPTIONS):
    prepare(corner)
    codes, phase, delays, fitted = lane_codes(corner)
    clock_j, clock_figures = clock_lane_energy(corner)
    bias = bias_state(corner, codes)
    stimulus = Stimulus.prbs(WARM_FRAMES + COUNTED_FRAMES)
    latency = lane_run(corner, codes, phase, stimulus, bias, behavioural, step_s, options)
    time, vectors = measure.read_wrdata(corner.folder / "lane.txt", lane_vectors(behavioural))
    figures = {"code_tx": codes[0], "code_rx": codes[1], "code_phase": phase, "unit_tx_ps": 1e12 * delays[0],
               "unit_rx_ps": 1e12 * delays[1]} | mismatch_figures(corner)
    if "receive" in behavioural:
        pilots = transmit_pilots(corner, time, vectors, stimulus.frames)
        figures["eye_height_mv"] = 1e3 * measure.eye_height(time, vectors["pad"], stimulus.victim, corner.frame_s,
                                                            corner.vdd / 2, start=pilots[0] - 0.5 * corner.ui_s)
        return figures
    figures |= lane_figures(corner, stimulus, time, vectors, latency, clock_j)
    figures |= {name: fitted[name] for name in FITTED_FIGURES if name in fitted} | clock_figures
    spent = corner.run_cpu_s["lane"]
    figures |= {"lane_cpu_s": spent, "lane_cpu_s_per_ui": spent * corner.ui_s / time[-1]}
    figures |= timing.lane_timing(corner.folder, stimulus.victim, corner.param("vdd_rx"), corner.ui_s,
                                  RESET_S + EDGE_S)
    counted = range(figures["first_counted_frame"], figures["first_counted_frame"] + COUNTED_FRAMES)
    figures |= timing.lone_bit_figures(corner.folder, stimulus.victim, corner.param("vdd_rx"), corner.ui_s,
                                       RESET_S + EDGE_S, counted)
    figures["lone_bit_room_ps"] = figures["lone_bit_node0_ps"] - fitted["pulse_min_ps"]
    return figures | model_sampling(corner, codes, phase)


def model_sampling(corner, codes, phase):
    """The fitted model's sampling offsets at the lane's codes, to set beside the lane's own."""
    link = Link(Parameters.load(corner.folder / "parameters.json"), mismatch=False)
    link.set_phase(phase)
    offsets = link.sample_offsets_s(0, *codes)
    return {"model_offset_ps": 1e12 * timing.worst_signed(offsets), "model_tilt_ps_per_bit": 1e12 * timing.tilt(offsets),
            "model_common_ps": 1e12 * float(offsets.mean())}



# ------------------------------------------------------------------------------
# Behavioural views, for bring-up by hand only
# ------------------------------------------------------------------------------
# A signoff bench never takes these: main() refuses them under signoff.

BEHAVIOURAL_LATENCY_S = 40e-12


def behavioural_transmit(corner, stimulus):
    """Ideal frames behind 50 ohm in place of the transmit die."""
    slots = [slot for word in stimulus.victim for slot in measure.frame_slots(word)]
    start = edge_time(0, corner) + BEHAVIOURAL_LATENCY_S - EDGE_S / 2
    points = nrz_points(slots, start, corner.ui_s, EDGE_S, corner.vdd)
    return [f"Vtx vsrc 0 {pwl(points)}", "Rtx vsrc v_tx 50", "Ctx v_tx 0 {150f*cap_tx}"]


def behavioural_receive():
    """The receive pad alone; the outputs sit at 0."""
    return ["Crx v_rx 0 {150f*cap_rx}", "Rrst_load rst 0 1k", "Rstrobe strobe 0 1k",
            *[f"Rq{bit} q{bit} 0 1k" for bit in range(8)]]
