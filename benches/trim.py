# ==============================================================================
# trim.py    Trim DAC sweep and trimmed unit delay of each die
# ==============================================================================
"""Each die's unit delay at every code comes from an operating point of the bias blocks at that
code, mapped to delay through unit-chain transients at a few anchor codes. The delay of a starved
unit is a smooth function of its gate drive, so the map is a polynomial of log delay in the sum of
the two starving gate drives, which holds any slip of the DAC's own steps."""

import math
import re

import numpy as np

import measure
from chains import step_at, sweep_figures, unit_delays
from simulation import (CODE_BITS, DIES, EDGE_S, SOURCE_OHM, BenchError, bias_lines, bias_state, deck_head,
                        half_supply, initial_lines, meas_values, nrz, prepare, pwl, run_spice)

CODES = range(2 ** CODE_BITS)
ANCHORS = (0, 32, 63)
TARGET_S = 125e-12
SETTLE_CODES = ((31, 32), (40, 41))
SETTLE_CLOCKS = 16
SETTLE_SHARE = 0.1
LINE_OHM = 50
START_S = 0.1e-9
# The start-up wave must have left the transmit chain before its nodes serve as a guess; at ss 0 C
# with the references still recovering from the start it leaves at about 1.9 ns.
GUESS_S = {"tx": 2.4e-9, "rx": 0.3e-9}
ALTERNATE = [0, 1, 0, 1, 0, 1, 0, 1]
# A whole die's operating point at ss 0 C can need more than the default 100 Newton steps,
# even from a good guess.
NEWTON_STEPS = ".option itl1=1000"


def supply_of(corner, die):
    return corner.vdd if die == "tx" else corner.param("vdd_rx")


# ------------------------------------------------------------------------------
# Bias operating point at every code
# ------------------------------------------------------------------------------

def sweep_deck(corner, table):
    lines = [deck_head(corner, "bias operating points at every code"),
             *bias_lines([0, 0], sources=lambda die, bit, level: level), ".control"]
    for code in CODES:
        for die, _, _ in DIES:
            level = supply_of(corner, die)
            lines += [f"alter vc{bit}_{die} dc={level if (code >> bit) & 1 else 0}" for bit in range(CODE_BITS)]
        lines += ["op", *(f"let {name}_{die} = v({name}_{die})" for die, _, _ in DIES for name in ("vrefn", "vrefp")),
                  f"echo {code} $&vrefn_tx $&vrefp_tx $&vrefn_rx $&vrefp_rx >> {table}", "destroy all"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path):
    """vrefn and vrefp of each die at every code, from the table the sweep deck appends to."""
    if not path.is_file():
        raise BenchError(f"the bias sweep wrote no {path.name}")
    rows = {}
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        words = line.split()
        try:
            code, values = int(words[0]), [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{path.name}: unreadable line {line!r}") from None
        if len(values) != 4 or code in rows:
            raise BenchError(f"{path.name}: garbled line {line!r}")
        rows[code] = values
    if sorted(rows) != list(CODES):
        raise BenchError(f"{path.name} holds {len(rows)} of {len(CODES)} codes")
    return {die: [(rows[code][2 * index], rows[code][2 * index + 1]) for code in CODES]
            for index, (die, _, _) in enumerate(DIES)}


def gate_drive(supply, vrefn, vrefp):
    """The two starving gate drives summed: vrefn above vss and vrefp below the supply."""
    return vrefn + supply - vrefp


# ------------------------------------------------------------------------------
# Delay map
# ------------------------------------------------------------------------------

def mapped_delays(drives, anchors):
    """Delay at every drive from anchors {drive: delay}: log delay as the polynomial through the anchors."""
    if len(anchors) < 2:
        raise BenchError("a delay map needs two anchors or more")
    points = sorted(anchors.items())
    if any(delay <= 0 or not math.isfinite(delay) for _, delay in points):
        raise BenchError(f"an anchor delay is not a positive number: {points}")
    if any(b[0] - a[0] <= 0 for a, b in zip(points, points[1:])):
        raise BenchError("two anchors share a gate drive")
    x = np.array([drive for drive, _ in points])
    centre, scale = x.mean(), np.ptp(x)
    coefficients = np.polyfit((x - centre) / scale, np.log([delay for _, delay in points]), len(points) - 1)
    return [float(np.exp(np.polyval(coefficients, (drive - centre) / scale))) for drive in drives]


def worse_die(found):
    """The worse of the dies' sweep figures: the larger step, reversals and fastest delay, the smaller slowest."""
    if not found:
        raise BenchError("no die's sweep to judge")
    return {"step_ps": max(die["step_ps"] for die in found), "reversals": max(die["reversals"] for die in found),
            "fastest_ps": max(die["fastest_ps"] for die in found), "slowest_ps": min(die["slowest_ps"] for die in found)}


def nearest_code(delays, target_s):
    return min(range(len(delays)), key=lambda code: abs(delays[code] - target_s))


def front_spacing(times):
    """Unit delay as the least-squares slope of wave-front times against their unit count."""
    if len(times) < 3:
        raise BenchError("a slope needs three wave fronts or more")
    times = np.asarray(times, dtype=float)
    steps = np.diff(times)
    if not np.all(np.isfinite(times)) or np.any(steps <= 0):
        raise BenchError(f"wave fronts out of order: {times}")
    if steps.max() > 2 * steps.min():
        raise BenchError(f"wave fronts unevenly spaced ({1e12 * steps.min():.1f} to {1e12 * steps.max():.1f} ps)")
    return float(np.polyfit(np.arange(len(times)), times, 1)[0])


# ------------------------------------------------------------------------------
# Real chains at the chosen code
# ------------------------------------------------------------------------------

def serialiser_lines(corner, code, clock):
    level = corner.vdd
    return [*bias_lines([code, code]), f"Vwclk wclk_src 0 {clock}", f"Rwclk wclk_src wclk {SOURCE_OHM}",
            *(f"Vd{bit} dsrc{bit} 0 {level * value}\nRd{bit} dsrc{bit} d{bit} {SOURCE_OHM}"
              for bit, value in enumerate(ALTERNATE)),
            "Xtx d0 d1 d2 d3 d4 d5 d6 d7 wclk vrefn_tx vrefp_tx v_tx vdd_tx 0 tx_die",
            "Xch a_tx v_tx b_tx a_rx v_rx b_rx interposer", "Cv_rx v_rx 0 {150f*cap_rx}",
            f"Ra_tx a_tx 0 {LINE_OHM}", f"Rb_tx b_tx 0 {LINE_OHM}", "Ca_rx a_rx 0 {150f*cap_rx}",
            "Cb_rx b_rx 0 {150f*cap_rx}"]


def serialiser_deck(corner, code, state):
    """One frame of alternating bits from the transmit die into the line, from its operating point."""
    level = corner.vdd
    clock = [(0, 0), (START_S, 0), (START_S + EDGE_S, level), (START_S + corner.frame_s / 2, level),
             (START_S + corner.frame_s / 2 + EDGE_S, 0)]
    stop = START_S + 11 * corner.ui_s
    guess = die_guess(corner, f"transmit_rest_{code}", serialiser_lines(corner, code, "0"), state, "xtx.",
                      GUESS_S["tx"])
    lines = [deck_head(corner, f"serialiser wave fronts at code {code}"), NEWTON_STEPS,
             *serialiser_lines(corner, code, pwl(clock)),
             *initial_lines(corner, state), *guess, f".tran 1p {stop:.4e} 0 1p", ".control", "run",
             f"meas tran front0 when v(xtx.sout)={half_supply(corner, 'tx')} rise=1 td={START_S:.4e}",
             "let after = front0 + 1e-12"]
    lines += [f"meas tran front{index} when v(xtx.sout)={half_supply(corner, 'tx')} cross={index} td=$&after"
              for index in range(1, 9)]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def die_guess(corner, name, circuit, state, prefix, length_s):
    """Node voltages of one die at rest, from a short start from the bias state (uic), as .nodeset lines.

    The references move in such a start, but the die's logic and chain settle to their resting
    levels, which serve as the guess for the real run's operating point. Without it that point
    can fail (the receive die's latches, the transmit die at ss 0 C)."""
    lines = [deck_head(corner, name.replace("_", " ")), *circuit, *initial_lines(corner, state),
             f".tran 2p {length_s:.4e} 0 2p uic", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.txt all", "echo run_done", ".endc", ".end", ""]
    run_spice(corner, name, "\n".join(lines))
    rows = (corner.folder / f"{name}.txt").read_text().strip().split("\n")
    header, last = rows[0].split(), rows[-1].split()
    if len(rows) < 10 or len(header) != len(last):
        raise BenchError(f"{name}.txt is cut off or garbled")
    guess = {}
    for node, value in zip(header[1:], last[1:]):
        match = re.fullmatch(r"v\(([\w.]+)\)|([\w.]+)", node.lower())
        node = match and (match[1] or match[2])
        if node and node.startswith(prefix):
            guess[node] = float(value)
    if len(guess) < 50:
        raise BenchError(f"{name}.txt holds {len(guess)} nodes under {prefix}")
    return [f".nodeset v({node})={value:.5g}" for node, value in sorted(guess.items())]


def deserialiser_lines(corner, code, reset, line):
    return [*bias_lines([code, code]), f"Vrst rst_src 0 {reset}", f"Rrst rst_src rst {SOURCE_OHM}",
            f"Vline line_src 0 {line}", f"Rline line_src v_rx {LINE_OHM}",
            "Xrx v_rx rst vrefn_rx vrefp_rx q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd_rx 0 rx_die_rx"]


def deserialiser_deck(corner, code, state):
    """A pilot and alternating bits into the receive pad, timed on latch nodes 1 to 7.

    The run starts from an operating point with reset held and the bias nodes clamped to their own
    operating point. A start from given node voltages (uic) would not do: every device's internal
    nodes start at 0, and the charge they draw knocks the receive references several codes slow."""
    level = corner.param("vdd_rx")
    release, start = START_S, START_S + 0.15e-9
    slots = [1, *ALTERNATE, 0]
    stop = start + 10 * corner.ui_s
    reset = [(0, level), (release, level), (release + EDGE_S, 0)]
    held = [*deserialiser_lines(corner, code, str(level), "0"), f".ic v(rst)={level} v(rst_src)={level}"]
    guess = die_guess(corner, f"receive_reset_{code}", held, state, "xrx.", GUESS_S["rx"])
    lines = [deck_head(corner, f"deserialiser chain at code {code}"), NEWTON_STEPS,
             *deserialiser_lines(corner, code, pwl(reset), nrz(slots, start, corner.ui_s, EDGE_S, level)),
             *initial_lines(corner, state), f".ic v(rst)={level} v(rst_src)={level}", *guess,
             f".tran 1p {stop:.4e} 0 1p", ".control", "run"]
    lines += [f"meas tran node{node} when v(xrx.xdes.node{node})={half_supply(corner, 'rx')} cross=1 td={start:.4e}"
              for node in range(1, 8)]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def real_chain_delays(corner, code):
    """The unit delay of the serialiser (pilot to D7 at its output) and of the deserialiser chain.

    Both carry alternating bits, so every unit passes a front each UI. A unit that switched one UI
    earlier runs about 0.3 % faster than one at rest (a one-UI train through the unit chain at
    ss 105 C: 124.4 ps against 124.8 ps for a lone front), so this is the fastest data pattern."""
    state = bias_state(corner, [code, code])
    text = run_spice(corner, f"serialiser_{code}", serialiser_deck(corner, code, state))
    found = meas_values(text, [f"front{index}" for index in range(9)])
    transmit = front_spacing([found[f"front{index}"] for index in range(9)])
    text = run_spice(corner, f"deserialiser_{code}", deserialiser_deck(corner, code, state))
    found = meas_values(text, [f"node{node}" for node in range(1, 8)])
    receive = front_spacing([found[f"node{node}"] for node in range(1, 8)])
    return transmit, receive


# ------------------------------------------------------------------------------
# Settling after a code change
# ------------------------------------------------------------------------------

def settle_deck(corner, before, after, table):
    change = START_S
    stop = change + (SETTLE_CLOCKS + 4) * corner.frame_s

    def step(die, bit, level):
        old, new = (before >> bit) & 1, (after >> bit) & 1
        high = f"{{{supply_names[die]}}}"
        if old == new:
            return high if old else "0"
        first, last = (high, "0") if old else ("0", high)
        return f"PWL(0 {first} {change * 1e12:.0f}p {first} {(change + EDGE_S) * 1e12:.0f}p {last})"

    supply_names = {die: supply for die, supply, _ in DIES}
    lines = [deck_head(corner, f"bias settling from code {before} to {after}"),
             *bias_lines([before, before], sources=step),
             f".tran 10p {stop:.4e} 0 10p", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {table} v(vrefn_tx) v(vrefp_tx) v(vrefn_rx) v(vrefp_rx)", "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def settle_time(time, wave, start, final, tolerance):
    """The last time after start at which the wave lies outside final +- tolerance (start if never)."""
    time, wave = np.asarray(time), np.asarray(wave)
    if len(time) < 10 or time[-1] <= start:
        raise BenchError("the settling run is cut short")
    outside = np.nonzero((time >= start) & (np.abs(wave - final) > tolerance))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise BenchError("the reference has not settled by the end of the run")
    return float(time[outside[-1] + 1]) if len(outside) else start


def settling(corner, sweep):
    """Word clocks until both references of each die lie within a tenth of a mean code step of the new
    code's operating point, and the residual after the logic's 16 clocks, as a share of that step."""
    clocks, residual = 0.0, 0.0
    for before, after in SETTLE_CODES:
        name = f"settle_{before}_{after}"
        run_spice(corner, name, settle_deck(corner, before, after, f"{name}.txt"))
        vectors = [f"{ref}_{die}" for die, _, _ in DIES for ref in ("vrefn", "vrefp")]
        time, waves = measure.read_wrdata(corner.folder / f"{name}.txt", vectors)
        for die, _, _ in DIES:
            for index, ref in enumerate(("vrefn", "vrefp")):
                values = [point[index] for point in sweep[die]]
                mean_step = abs(values[-1] - values[0]) / (len(values) - 1)
                wave, final = waves[f"{ref}_{die}"], values[after]
                settled = settle_time(time, wave, START_S, final, SETTLE_SHARE * mean_step)
                clocks = max(clocks, (settled - START_S) / corner.frame_s)
                at = START_S + SETTLE_CLOCKS * corner.frame_s
                left = abs(float(np.interp(at, time, wave)) - final) / mean_step
                residual = max(residual, 100 * left)
    return clocks, residual


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def die_sweeps(corner):
    """Every code's bias operating point and each die's unit-chain transients at the anchor codes."""
    table = corner.folder / "bias_sweep.txt"
    table.unlink(missing_ok=True)
    run_spice(corner, "bias_sweep", sweep_deck(corner, table.name))
    sweep = read_sweep(table)
    drives = {die: [gate_drive(supply_of(corner, die), *point) for point in sweep[die]] for die, _, _ in DIES}
    anchors = {die: {} for die, _, _ in DIES}
    slowest = 300e-12
    for code in ANCHORS:
        add_anchor(corner, anchors, code, slowest)
        slowest = 1.3 * max(anchors[die][ANCHORS[0]] for die, _, _ in DIES)
    return sweep, drives, anchors


def add_anchor(corner, anchors, code, slowest_s):
    for (die, _, _), delay in zip(DIES, unit_delays(corner, [code, code], slowest_s)):
        anchors[die][code] = delay


def delay_maps(drives, anchors):
    return {die: mapped_delays(drives[die], {drives[die][code]: delay for code, delay in anchors[die].items()})
            for die, _, _ in DIES}


def write_sweep(corner, sweep, anchors, delays):
    header = "code," + ",".join(f"vrefn_{die},vrefp_{die},unit_{die}_ps,anchor_{die}_ps" for die, _, _ in DIES)
    rows = [header]
    for code in CODES:
        cells = [str(code)]
        for die, _, _ in DIES:
            anchor = anchors[die].get(code)
            cells += [f"{sweep[die][code][0]:.6f}", f"{sweep[die][code][1]:.6f}", f"{1e12 * delays[die][code]:.3f}",
                      f"{1e12 * anchor:.3f}" if anchor else ""]
        rows.append(",".join(cells))
    (corner.folder / "trim_sweep.csv").write_text("\n".join(rows) + "\n")


def trim(corner):
    """Sweep figures of each die, then the real chains at the code nearest 125 ps.

    The logic and its ring counts are not built, so the code is the sweep's nearest to 125 ps on each die."""
    prepare(corner)
    sweep, drives, anchors = die_sweeps(corner)
    first = delay_maps(drives, anchors)
    codes = [nearest_code(first[die], TARGET_S) for die, _, _ in DIES]
    if codes[0] != codes[1]:
        raise BenchError(f"the dies' nearest codes differ ({codes}) at one corner")
    code, added = codes[0], 0
    while code not in anchors["tx"]:
        if added == 3:
            raise BenchError("the code nearest 125 ps moved at every new anchor")
        add_anchor(corner, anchors, code, 1.3 * TARGET_S)
        code, added = nearest_code(delay_maps(drives, anchors)["tx"], TARGET_S), added + 1
    delays = delay_maps(drives, anchors)
    write_sweep(corner, sweep, anchors, delays)

    figures, found = {"code": code}, []
    for die, _, _ in DIES:
        found.append(sweep_figures(delays[die]))
        figures |= {f"{die}_{name}": value for name, value in found[-1].items()}
        for target_ps in (125, 138):
            figures[f"{die}_step_at_{target_ps}_ps"] = 1e12 * step_at(delays[die], target_ps * 1e-12)
        figures[f"{die}_nearest_code"] = nearest_code(delays[die], TARGET_S)

    real = real_chain_delays(corner, code)
    for (die, _, _), actual in zip(DIES, real):
        figures[f"{die}_unit_ps"] = 1e12 * actual
        figures[f"{die}_chain_ps"] = 1e12 * anchors[die][code]
    figures["error_ps"] = max(abs(actual - TARGET_S) * 1e12 for actual in real)
    figures["chain_match_ps"] = max(abs(actual - anchors[die][code]) * 1e12 for (die, _, _), actual in zip(DIES, real))
    figures["settle_clocks"], figures["settle_residual_pct"] = settling(corner, sweep)
    figures |= worse_die(found)
    return figures
