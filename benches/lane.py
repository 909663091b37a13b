# ==============================================================================
# lane.py    Transistor lane from transmit data to captured words
# ==============================================================================

from dataclasses import dataclass

import measure
import timing
from chains import choose_codes
from simulation import (EDGE_S, SOURCE_OHM, bias_lines, bias_state, deck_head, half_supply, initial_lines,
                        meas_values, nrz, prepare, pwl, run_spice)

VICTIM_SEED, NEIGHBOUR_SEEDS = 0x7F, (0x2B, 0x55)
LEAD_S, RESET_S, NEIGHBOUR_OHM = 4.0e-9, 3.0e-9, 50
FRAMES = 16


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


def clock_lines(corner, frames):
    period = corner.frame_s
    points = [(0.0, 0.0)]
    for index in range(frames):
        rise = LEAD_S + index * period
        points += [(rise, 0.0), (rise + EDGE_S, corner.vdd), (rise + period / 2, corner.vdd),
                   (rise + period / 2 + EDGE_S, 0.0)]
    return [f"Vwclk wclk_src 0 {pwl(points)}", f"Rwclk wclk_src wclk {SOURCE_OHM}"]


def data_lines(corner, words):
    """Each word is launched at the falling word-clock edge half a frame ahead of the frame that sends it."""
    period, lines = corner.frame_s, []
    for bit in range(8):
        bits = [word[bit] for word in words]
        start = LEAD_S - period / 2
        lines += [f"Vd{bit} dsrc{bit} 0 {nrz(bits, start, period, EDGE_S, corner.vdd)}",
                  f"Rd{bit} dsrc{bit} d{bit} {SOURCE_OHM}"]
    return lines


def neighbour_lines(corner, stimulus, latency_s):
    """50 ohm sources whose pilots leave with the victim's pilot at the transmit pad."""
    lines = []
    for side, words in zip("ab", stimulus.neighbours):
        slots = [slot for word in words for slot in measure.frame_slots(word)]
        start = LEAD_S + latency_s - EDGE_S / 2
        lines += [f"V{side}n {side}src 0 {nrz(slots, start, corner.ui_s, EDGE_S, corner.vdd)}",
                  f"R{side}n {side}src {side}_tx {NEIGHBOUR_OHM}",
                  f"C{side}_tx {side}_tx 0 {{150f*cap_tx}}",
                  f"C{side}_rx {side}_rx 0 {{150f*cap_rx}}"]
    return lines


def reset_lines():
    return [f"Vrst rst_src 0 PWL(0 {{vdd_rx}} {RESET_S * 1e12:.0f}p {{vdd_rx}} {(RESET_S + EDGE_S) * 1e12:.0f}p 0)",
            f"Rrst rst_src rst {SOURCE_OHM}"]


def transmit_probe(corner, codes, state):
    """Time from the word clock's edge to the pilot at the transmit pad, for aligning the neighbours."""
    frames = 2
    stimulus = Stimulus.prbs(frames)
    lines = [deck_head(corner, "transmit latency"), *bias_lines(codes), *clock_lines(corner, frames),
             *data_lines(corner, stimulus.victim),
             "Xtx d0 d1 d2 d3 d4 d5 d6 d7 wclk vrefn_tx vrefp_tx v_tx vdd_tx 0 tx_die",
             "Xch a_tx v_tx b_tx a_rx v_rx b_rx interposer",
             "Cv_rx v_rx 0 {150f*cap_rx}", "Ra_tx a_tx 0 50", "Rb_tx b_tx 0 50",
             "Ca_rx a_rx 0 {150f*cap_rx}", "Cb_rx b_rx 0 {150f*cap_rx}", *initial_lines(corner, state),
             f".tran 1p {LEAD_S + 1.5 * corner.frame_s:.4e} 0 1p uic", ".control", "run",
             f"meas tran pilot when v(v_tx)={half_supply(corner, 'tx')} rise=1 from={LEAD_S:.4e}",
             "echo run_done", ".endc", ".end", ""]
    text = run_spice(corner, "transmit_probe", "\n".join(lines))
    return meas_values(text, ["pilot"])["pilot"] - LEAD_S


LANE_VECTORS = ["pad", "strobe", *[f"q{bit}" for bit in range(8)], "i_tx", "i_rx", "i_btx", "i_brx"]


def transmit_lines(stimulus, behavioural):
    if "transmit" not in behavioural:
        return ["Xtx d0 d1 d2 d3 d4 d5 d6 d7 wclk vrefn_tx vrefp_tx v_tx vdd_tx 0 tx_die"]
    return behavioural_transmit(stimulus)


def receive_lines(behavioural):
    if "receive" not in behavioural:
        return ["Xrx v_rx rst vrefn_rx vrefp_rx q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd_rx 0 rx_die_rx"]
    return behavioural_receive()


def lane_deck(corner, codes, stimulus, latency_s, state, behavioural=()):
    """The whole lane from power-up: the receive die's latches have no single operating point, so the
    run starts from zero (uic), and both dies settle during a 4 ns lead-in while reset is held."""
    stop = LEAD_S + (stimulus.frames + 1.5) * corner.frame_s
    lines = [deck_head(corner, f"lane at {corner.name}"), *bias_lines(codes),
             *clock_lines(corner, stimulus.frames), *data_lines(corner, stimulus.victim),
             *neighbour_lines(corner, stimulus, latency_s), *reset_lines(),
             *transmit_lines(stimulus, behavioural),
             "Xch a_tx v_tx b_tx a_rx v_rx b_rx interposer",
             *receive_lines(behavioural), *initial_lines(corner, state),
             f".tran 1p {stop:.4e} 0 1p uic", ".control", "run",
             "set wr_singlescale", "set wr_vecnames",
             "let pad = v(v_rx)", "let i_tx = -i(Vsup_tx)", "let i_rx = -i(Vsup_rx)",
             "let i_btx = -i(Vbias_tx)", "let i_brx = -i(Vbias_rx)",
             "wrdata lane.txt pad v(strobe) " + " ".join(f"v(q{bit})" for bit in range(8)) + " i_tx i_rx i_btx i_brx",
             *timing.probe_lines(),
             "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def lane_figures(corner, stimulus, time, vectors):
    """Bit errors, eye, and energy a payload bit with a sixteenth of each shared bias block.

    The specification's energy also holds a sixteenth of the clock lane, which is not built yet, so the
    figure here is named for what it holds and energy_pj_per_bit is not printed."""
    vdd_rx = corner.param("vdd_rx")
    received = measure.captured_words(time, vectors["strobe"], [vectors[f"q{bit}"] for bit in range(8)],
                                      vdd_rx / 2, 0.2 * corner.ui_s, start=RESET_S + EDGE_S)
    errors, checked = measure.bit_errors(received, stimulus.victim)
    eye = measure.eye_height(time, vectors["pad"], stimulus.victim, corner.frame_s, corner.vdd / 2, start=LEAD_S)
    first, last = 2, stimulus.frames - 1
    start, stop = LEAD_S + first * corner.frame_s, LEAD_S + last * corner.frame_s
    lane = measure.energy(time, [(corner.vdd, vectors["i_tx"]), (vdd_rx, vectors["i_rx"])], start, stop)
    shared = measure.energy(time, [(corner.vdd, vectors["i_btx"]), (vdd_rx, vectors["i_brx"])], start, stop)
    payload = 8 * (last - first)
    return {"bit_errors": errors, "bits_checked": checked, "frames_captured": len(received),
            "eye_height_mv": 1e3 * eye, "energy_lane_pj_per_bit": 1e12 * (lane + shared / 16) / payload}


def lane(corner, behavioural=()):
    prepare(corner)
    codes, delays = choose_codes(corner, corner.ui_s)
    state = bias_state(corner, codes)
    latency = BEHAVIOURAL_LATENCY_S if "transmit" in behavioural else transmit_probe(corner, codes, state)
    stimulus = Stimulus.prbs(FRAMES)
    run_spice(corner, "lane", lane_deck(corner, codes, stimulus, latency, state, behavioural))
    time, vectors = measure.read_wrdata(corner.folder / "lane.txt", LANE_VECTORS)
    figures = {"code_tx": codes[0], "code_rx": codes[1], "unit_tx_ps": 1e12 * delays[0],
               "unit_rx_ps": 1e12 * delays[1], "latency_ps": 1e12 * latency}
    if "receive" in behavioural:
        figures["eye_height_mv"] = 1e3 * measure.eye_height(time, vectors["pad"], stimulus.victim, corner.frame_s,
                                                            corner.vdd / 2, start=LEAD_S)
        return figures
    figures |= lane_figures(corner, stimulus, time, vectors)
    figures |= timing.lane_timing(corner.folder, stimulus.victim, corner.param("vdd_rx"), corner.ui_s,
                                  RESET_S + EDGE_S)
    return figures



# ------------------------------------------------------------------------------
# Behavioural views, for bring-up by hand only
# ------------------------------------------------------------------------------
# A signoff bench never takes these: main() refuses them under signoff.

BEHAVIOURAL_LATENCY_S = 40e-12


def behavioural_transmit(stimulus):
    """Ideal frames behind 50 ohm in place of the transmit die."""
    slots = [slot for word in stimulus.victim for slot in measure.frame_slots(word)]
    return [f"Vtx vsrc 0 {nrz(slots, LEAD_S + BEHAVIOURAL_LATENCY_S - EDGE_S / 2, 125e-12, EDGE_S, 0.7)}",
            "Rtx vsrc v_tx 50", "Ctx v_tx 0 {150f*cap_tx}"]


def behavioural_receive():
    """The receive pad alone; the outputs sit at 0."""
    return ["Crx v_rx 0 {150f*cap_rx}", "Rrst_load rst 0 1k", "Rstrobe strobe 0 1k",
            *[f"Rq{bit} q{bit} 0 1k" for bit in range(8)]]
