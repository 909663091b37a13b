# ==============================================================================
# blocks.py    Block benches of the design review
# ==============================================================================

import numpy as np

from chains import CODE_BITS, chain_lines, choose_codes, step_at, sweep_figures, unit_delays
from measure import MeasureError, bit_errors, captured_words, crossings, eye_height, frame_slots, read_wrdata
from simulation import (DIES, EDGE_S, SOURCE_OHM, bias_lines, bias_state, deck_head, guess_lines, half_supply,
                        initial_lines, meas_values, nrz, prepare, pwl, run_spice)
from lane import OPEN_OHM, hold_lines
from model import PHASE_MID
from phase import phase_nets
from timing import chain_bumps, lane_timing, last_before, probe_lines, settle_time, still_bump

PULSE_UNITS = 9


def pulse_deck(corner, codes, slowest_s):
    """A one-UI 1 from rest, then a one-UI 0 between ones, through nine units of each die."""
    ui = corner.ui_s
    lines = [deck_head(corner, f"one-UI pulses through {PULSE_UNITS} units"), *bias_lines(codes),
             *guess_lines(bias_state(corner, codes))]
    for die, supply, suffix in DIES:
        level = corner.vdd if die == "tx" else corner.param("vdd_rx")
        points = [(0, 0), (200e-12, 0), (200e-12 + EDGE_S, level), (200e-12 + ui, level), (200e-12 + ui + EDGE_S, 0),
                  (1500e-12, 0), (1500e-12 + EDGE_S, level), (2500e-12, level), (2500e-12 + EDGE_S, 0),
                  (2500e-12 + ui, 0), (2500e-12 + ui + EDGE_S, level)]
        lines += [f"Vin_{die} src_{die} 0 {pwl(points)}", f"Rin_{die} src_{die} u_in_{die} {SOURCE_OHM}"]
        lines += chain_lines(die, supply, suffix, f"u_in_{die}", PULSE_UNITS + 1)
    stop = 2700e-12 + 1.3 * (PULSE_UNITS + 1) * slowest_s
    lines += [f".tran 1p {stop:.4e} 0 1p", ".control", "run"]
    last = PULSE_UNITS - 1
    for die, _, _ in DIES:
        half = half_supply(corner, die)
        lines += [f"meas tran one_in_{die} trig v(u_in_{die}) val={half} rise=1 targ v(u_in_{die}) val={half} fall=1",
                  f"meas tran one_out_{die} trig v(u{last}_{die}) val={half} fall=1 targ v(u{last}_{die}) val={half} rise=1",
                  f"meas tran zero_in_{die} trig v(u_in_{die}) val={half} fall=2 targ v(u_in_{die}) val={half} rise=3",
                  f"meas tran zero_out_{die} trig v(u{last}_{die}) val={half} rise=2 targ v(u{last}_{die}) val={half} fall=3"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def pulse(corner):
    """Width loss of a one-UI bit after nine units, at each die's chosen code (the worse of 1 and 0, each die)."""
    prepare(corner)
    codes, delays = choose_codes(corner, corner.ui_s)
    text = run_spice(corner, "pulse", pulse_deck(corner, codes, max(delays)))
    found = meas_values(text, [f"{kind}_{end}_{die}" for die, _, _ in DIES for kind in ("one", "zero")
                               for end in ("in", "out")])
    figures = {"code_tx": codes[0], "code_rx": codes[1]}
    for die, _, _ in DIES:
        losses = [100 * abs(found[f"{kind}_out_{die}"] - found[f"{kind}_in_{die}"]) / found[f"{kind}_in_{die}"]
                  for kind in ("one", "zero")]
        figures[f"width_loss_{die}_pct"] = max(losses)
        figures[f"width_one_{die}_ps"] = 1e12 * found[f"one_out_{die}"]
        figures[f"width_zero_{die}_ps"] = 1e12 * found[f"zero_out_{die}"]
    figures["width_loss_pct"] = max(figures["width_loss_tx_pct"], figures["width_loss_rx_pct"])
    return figures



def dac(corner):
    """Unit delay against every code on each die."""
    prepare(corner)
    sweeps = [[], []]
    slowest = 400e-12
    for code in range(2 ** CODE_BITS):
        for die, delay in enumerate(unit_delays(corner, [code, code], slowest)):
            sweeps[die].append(delay)
        slowest = 1.2 * max(sweeps[0][-1], sweeps[1][-1])
    figures = {}
    for (die, _, _), delays in zip(DIES, sweeps):
        figures |= {f"{die}_{name}": value for name, value in sweep_figures(delays).items()}
        nearest = min(range(len(delays)), key=lambda code: abs(delays[code] - corner.ui_s))
        figures[f"{die}_code_nearest"] = nearest
        figures[f"{die}_error_ps"] = 1e12 * (delays[nearest] - corner.ui_s)
        for target_ps in (125, 138):
            figures[f"{die}_step_at_{target_ps}_ps"] = 1e12 * step_at(delays, target_ps * 1e-12)
    (corner.folder / "dac_sweep.csv").write_text(
        "code,tx_ps,rx_ps\n" + "".join(f"{code},{1e12 * a:.3f},{1e12 * b:.3f}\n"
                                         for code, (a, b) in enumerate(zip(*sweeps))))
    return figures


# ------------------------------------------------------------------------------
# Deserialiser
# ------------------------------------------------------------------------------

BLOCK_LEAD_S, BLOCK_RESET_S, LINE_OHM = 1.5e-9, 1.0e-9, 50
RECEIVE_REFERENCES = ("vrefn_rx", "vrefp_rx")
WALKING = [[int(bit == one) for bit in range(8)] for one in range(8)] + \
          [[int(bit != zero) for bit in range(8)] for zero in range(8)]
DESERIALISER_VECTORS = ["strobe", *[f"q{bit}" for bit in range(8)], "i_rx"]


def deserialiser_deck(corner, codes, state, words):
    """The receive die from its pad, fed by a 50 ohm line source with the transmit supply's swing."""
    slots = [slot for word in words for slot in frame_slots(word)]
    stop = BLOCK_LEAD_S + (len(words) + 1) * corner.frame_s
    reset = [f"Vrst rst_src 0 PWL(0 {{vdd_rx}} {BLOCK_RESET_S * 1e12:.0f}p {{vdd_rx}} "
             f"{(BLOCK_RESET_S + EDGE_S) * 1e12:.0f}p 0)", f"Rrst rst_src rst {SOURCE_OHM}"]
    # The chain's reset state loads the references, which then take tens of ns to recover, and the
    # logic waits out its bias settle before training. The references are held through reset, as in
    # the lane, so the first frames see the settled bias.
    hold = hold_lines(state, RECEIVE_REFERENCES)
    release = BLOCK_RESET_S + EDGE_S
    lines = [deck_head(corner, f"deserialiser at {corner.name}"), *bias_lines(codes), *reset, *hold,
             f"Vline line_src 0 {nrz(slots, BLOCK_LEAD_S - EDGE_S / 2, corner.ui_s, EDGE_S, corner.vdd)}",
             f"Rline line_src v_rx {LINE_OHM}",
             "Xrx v_rx rst vrefn_rx vrefp_rx q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd_rx 0 rx_die_rx",
             *initial_lines(corner, state),
             f".tran 1p {stop:.4e} 0 1p uic", ".control", f"stop when time > {release:.4e}", "run",
             *(f"alter rhold_{name} = {OPEN_OHM:g}" for name in RECEIVE_REFERENCES), "delete all", "resume",
             "set wr_singlescale", "set wr_vecnames",
             "let i_rx = -i(Vsup_rx)",
             "wrdata deserialiser.txt v(strobe) " + " ".join(f"v(q{bit})" for bit in range(8)) + " i_rx",
             *probe_lines(), "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def deserialiser(corner):
    """Walking one and walking zero, frames back to back, at the receive die's chosen code."""
    prepare(corner)
    codes, delays = choose_codes(corner, corner.ui_s)
    state = bias_state(corner, codes)
    run_spice(corner, "deserialiser", deserialiser_deck(corner, codes, state, WALKING))
    time, vectors = read_wrdata(corner.folder / "deserialiser.txt", DESERIALISER_VECTORS)
    vdd_rx = corner.param("vdd_rx")
    received = captured_words(time, vectors["strobe"], [vectors[f"q{bit}"] for bit in range(8)], vdd_rx / 2,
                              0.2 * corner.ui_s, start=BLOCK_RESET_S + EDGE_S)
    errors, checked = bit_errors(received, WALKING)
    figures = {"code_rx": codes[1], "unit_rx_ps": 1e12 * delays[1], "bit_errors": errors, "bits_checked": checked}
    figures |= lane_timing(corner.folder, WALKING, vdd_rx, corner.ui_s, BLOCK_RESET_S + EDGE_S)
    figures |= chain_bumps(corner.folder, vdd_rx, BLOCK_RESET_S + EDGE_S, len(WALKING))
    return figures


# ------------------------------------------------------------------------------
# Serialiser
# ------------------------------------------------------------------------------

SERIALISER_NODES = ["tail", *[f"chain{bit}" for bit in range(7, -1, -1)], "pilot", "sout"]
SERIALISER_VECTORS = ["sel", "sout", *SERIALISER_NODES[:-1]]


def serialiser_deck(corner, codes, state, words, phase=PHASE_MID):
    """The transmit die driving the line into the receive pad; words launched on the falling word clock."""
    frame = corner.frame_s
    clock = [(0.0, 0.0)]
    for index in range(len(words) + 1):
        rise = BLOCK_LEAD_S + index * frame
        clock += [(rise, 0.0), (rise + EDGE_S, corner.vdd), (rise + frame / 2, corner.vdd),
                  (rise + frame / 2 + EDGE_S, 0.0)]
    lines = [deck_head(corner, f"serialiser at {corner.name}"), *bias_lines(codes),
             f"Vwclk wclk_src 0 {pwl(clock)}", f"Rwclk wclk_src wclk {SOURCE_OHM}"]
    for bit in range(8):
        bits = [word[bit] for word in words]
        lines += [f"Vd{bit} dsrc{bit} 0 {nrz(bits, BLOCK_LEAD_S - frame / 2, frame, EDGE_S, corner.vdd)}",
                  f"Rd{bit} dsrc{bit} d{bit} {SOURCE_OHM}"]
    lines += [f"Xtx d0 d1 d2 d3 d4 d5 d6 d7 wclk {phase_nets(phase, 'vdd_tx')} vrefn_tx vrefp_tx v_tx vdd_tx 0 tx_die",
              "Xch a_tx v_tx b_tx a_rx v_rx b_rx interposer", "Cv_rx v_rx 0 {150f*cap_rx}",
              "Ra_tx a_tx 0 50", "Rb_tx b_tx 0 50", "Ca_rx a_rx 0 {150f*cap_rx}", "Cb_rx b_rx 0 {150f*cap_rx}",
              *initial_lines(corner, state),
              f".tran 1p {BLOCK_LEAD_S + (len(words) + 1.5) * frame:.4e} 0 1p uic", ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata serialiser.txt v(xtx.xser.sel) v(xtx.sout) "
              + " ".join(f"v(xtx.xser.{node})" for node in SERIALISER_NODES[:-1]),
              "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def serialiser(corner, after_s=50e-12, settle_frames=2):
    """Walking one and walking zero; bumps on the chain nodes that stay still around each release. A run by
    hand can set the fine phase code with the parameter phase_code."""
    prepare(corner)
    codes, delays = choose_codes(corner, corner.ui_s)
    state = bias_state(corner, codes)
    words = WALKING
    phase = round(corner.params.get("phase_code", PHASE_MID))
    run_spice(corner, "serialiser", serialiser_deck(corner, codes, state, words, phase))
    return {"code_tx": codes[0], "unit_tx_ps": 1e12 * delays[0], "phase_code": phase,
            **serialiser_figures(corner.folder, corner.vdd, corner.frame_s, words, after_s, settle_frames)}


def serialiser_figures(folder, vdd, frame_s, words, after_s, settle_frames):
    time, vectors = read_wrdata(folder / "serialiser.txt", SERIALISER_VECTORS)
    level = vdd / 2
    releases = crossings(time, vectors["sel"], level, False)
    releases = releases[releases > BLOCK_LEAD_S + settle_frames * frame_s]
    if len(releases) < len(words) - settle_frames:
        raise MeasureError(f"{len(releases)} releases for {len(words) - settle_frames} frames")
    windows = [(at - 10e-12, at + after_s) for at in releases[:len(words) - settle_frames]]
    bumps = [still_bump(time, vectors[node], level, windows) for node in SERIALISER_NODES]
    loads = crossings(time, vectors["sel"], level, True)
    starts = [last_before(loads, at, "load") for at in releases[:len(words) - settle_frames]]
    load = np.nanmax([settle_time(time, vectors[node], start, at, vdd) for start, at in zip(starts, releases)
                      for node in SERIALISER_NODES[1:-2]])
    eye = eye_height(time, vectors["sout"], words[settle_frames:], frame_s, level, start=releases[0] - 10e-12)
    return {"sout_eye_mv": 1e3 * eye, "bump_pct": 100 * max(bumps) / vdd, "bump_node": int(np.argmax(bumps)),
            "load_ps": 1e12 * float(load), "en_low_ps": 1e12 * float(np.min(np.array(releases[:len(starts)]) - starts))}
