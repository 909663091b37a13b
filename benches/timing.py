# ==============================================================================
# timing.py    Deserialiser and serialiser timing from node waveforms
# ==============================================================================

import numpy as np

from measure import MeasureError, crossings, frame_slots, read_wrdata

SEARCH_UI = 0.4


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def both_ways(time, signal, level):
    return np.sort(np.concatenate((crossings(time, signal, level, True), crossings(time, signal, level, False))))


def first_after(edges, at, what):
    later = edges[edges > at]
    if len(later) == 0:
        raise MeasureError(f"no {what} after {1e12 * at:.1f} ps")
    return float(later[0])


def last_before(edges, at, what):
    earlier = edges[edges < at]
    if len(earlier) == 0:
        raise MeasureError(f"no {what} before {1e12 * at:.1f} ps")
    return float(earlier[-1])


def nearest(edges, expected, window, what):
    if len(edges):
        found = float(edges[np.argmin(np.abs(edges - expected))])
        if abs(found - expected) <= window:
            return found
    raise MeasureError(f"no {what} within {1e12 * window:.0f} ps of {1e12 * expected:.1f} ps")


def stop_edges(time, stop, level, start, frames):
    """The rising STOP of each captured frame, from start on."""
    edges = crossings(time, stop, level, True)
    edges = edges[edges >= start]
    if len(edges) < frames:
        raise MeasureError(f"{len(edges)} STOP edges for {frames} frames")
    return edges[:frames]


# ------------------------------------------------------------------------------
# Freeze and release
# ------------------------------------------------------------------------------

def stop_rel_slack(time, stop, rel, level, stops):
    """Each frame's time from stop falling to rel falling; the freeze latch is re-armed when rel falls,
    so a negative value means it re-arms with stop still high."""
    stop_falls = crossings(time, stop, level, False)
    rel_rises, rel_falls = crossings(time, rel, level, True), crossings(time, rel, level, False)
    slacks = []
    for at in stops:
        risen = first_after(rel_rises, at, "rising rel")
        slacks.append(first_after(rel_falls, risen, "falling rel") - first_after(stop_falls, at, "falling stop"))
    return np.array(slacks)


def release_after_d7(time, select, chain_input, level, stops, words):
    """Release (select falling) less the end of D7 at the chain's input, in every frame whose D7 is 1."""
    if len(words) != len(stops):
        raise MeasureError(f"{len(words)} words for {len(stops)} STOP edges")
    releases, ends = crossings(time, select, level, False), crossings(time, chain_input, level, False)
    gaps = [first_after(releases, at, "release") - first_after(ends, at, "end of D7")
            for at, word in zip(stops, words) if word[7]]
    if not gaps:
        raise MeasureError("no frame with D7 = 1")
    return np.array(gaps)


def event_delays(time, signal, level, rising, stops, lead_s=30e-12):
    """Time from each STOP to the signal's first crossing in one direction from lead_s before it; capture
    and freeze can come a few picoseconds ahead of stop, because they are driven from stopb."""
    edges = crossings(time, signal, level, rising)
    return np.array([first_after(edges, at - lead_s, "edge near STOP") - at for at in stops])


# ------------------------------------------------------------------------------
# Sampling point
# ------------------------------------------------------------------------------

def pilot_fronts(edges, stop, ui):
    """The pilot's crossing of nodes 0 to 8, walked back from the last crossing of node 8 before STOP."""
    fronts = [last_before(edges[8], stop, "pilot at node 8")]
    for node in range(7, -1, -1):
        fronts.append(nearest(edges[node], fronts[-1] - ui, SEARCH_UI * ui, f"pilot at node {node}"))
    return fronts[::-1]


def unit_delays(node_edges, frames, unit):
    """Median delay of each unit of the chain for data fronts, by the direction in which they cross
    its input node, over the frames (each its pilot's crossings of nodes 0 to 8 and its STOP). Only
    fronts that leave the unit before STOP count, and a direction never seen takes the other's."""
    found = [{1: [], -1: []} for _ in range(8)]
    for pilot, stop in frames:
        for node in range(8):
            times, directions = node_edges[node]
            after = node_edges[node + 1][0]
            for at, direction in zip(times, directions):
                if not pilot[node] + 0.5 * unit < at < stop:
                    continue
                index = np.argmin(np.abs(after - (at + unit))) if len(after) else None
                if index is not None and abs(after[index] - at - unit) <= SEARCH_UI * unit and after[index] < stop:
                    found[node][int(direction)].append(after[index] - at)
    medians = []
    for node, delays in enumerate(found):
        both = delays[1] + delays[-1]
        if not both:
            medians.append(None)
            continue
        medians.append({direction: float(np.median(delays[direction] or both)) for direction in (1, -1)})
    return medians


def trailing_front(node_edges, delays, node, expected, window, what):
    """Where the front behind a bit would cross its latch node: its crossing of the node before plus
    that unit's delay for a front of its direction."""
    times, directions = node_edges[node - 1]
    if not len(times):
        raise MeasureError(f"no {what}")
    index = int(np.argmin(np.abs(times - expected)))
    if abs(times[index] - expected) > window:
        raise MeasureError(f"no {what} within {1e12 * window:.0f} ps of {1e12 * expected:.1f} ps")
    if delays[node - 1] is None:
        raise MeasureError(f"no data front crossed unit {node - 1} before STOP")
    return float(times[index]) + delays[node - 1][int(directions[index])]


def sample_windows(time, nodes, capture, level, stops, words, ui):
    """Early and late side of each bit's window at its latch node, one row a frame, against the first
    capture clock edge after the pilot crosses node 8.

    Dk sits on node 7-k at capture. Its window opens when its leading front crosses that node, and
    closes when the front behind it would, taken as that front's crossing of the node before plus the
    unit's delay for data fronts in the run, because the freeze stops it there. Unit 0 is driven by
    the receiver and runs several picoseconds faster than the rest, so each unit takes its own delay.
    D7's closing front is read on node 0, which is never frozen. A side with no front in a frame is
    nan."""
    if len(nodes) != 9:
        raise MeasureError("the sampling window needs nodes 0 to 8")
    if len(words) != len(stops):
        raise MeasureError(f"{len(words)} words for {len(stops)} STOP edges")
    node_edges = [signed_edges(time, node, level) for node in nodes]
    edges = [times for times, _ in node_edges]
    captures = crossings(time, capture, level, True)
    pilots = [pilot_fronts(edges, stop, ui) for stop in stops]
    units = [(pilot[8] - pilot[0]) / 8 for pilot in pilots]
    delays = unit_delays(node_edges, list(zip(pilots, stops)), float(np.median(units)))
    early, late = np.full((len(stops), 8), np.nan), np.full((len(stops), 8), np.nan)
    for frame, (pilot, unit, word) in enumerate(zip(pilots, units, words)):
        sampled = first_after(captures, pilot[8], "capture")
        slots = [1, *word, 0]
        for bit in range(8):
            node = 7 - bit
            if slots[bit] != slots[bit + 1]:
                lead = nearest(edges[node], pilot[node] + (bit + 1) * unit, SEARCH_UI * unit,
                               f"front of D{bit} at node {node}")
                early[frame, bit] = sampled - lead
            if slots[bit + 1] != slots[bit + 2]:
                if node == 0:
                    trail = nearest(edges[0], pilot[0] + (bit + 2) * unit, SEARCH_UI * unit, "end of D7 at node 0")
                else:
                    trail = trailing_front(node_edges, delays, node, pilot[node - 1] + (bit + 2) * unit,
                                           SEARCH_UI * unit, f"front behind D{bit} at node {node - 1}")
                late[frame, bit] = trail - sampled
    return early, late


# ------------------------------------------------------------------------------
# Lone bits
# ------------------------------------------------------------------------------

def lone_bits(word):
    """(bit, level) of each data bit whose slots on both sides hold the other level."""
    slots = frame_slots(word)
    return [(bit, slots[bit + 1]) for bit in range(8) if slots[bit] != slots[bit + 1] != slots[bit + 2]]


def bit_width(node_edges, node, pilot, unit, bit, level, what):
    """Time between a bit's two fronts at one node, each the crossing nearest its slot. The leading
    front goes the pilot's way there for a 1 and the other way for a 0, and the trailing front back."""
    times, directions = node_edges[node]
    pilot_way = int(directions[np.argmin(np.abs(times - pilot[node]))])
    fronts = []
    for slot, way in ((bit + 1, 1 if level else -1), (bit + 2, -1 if level else 1)):
        at = nearest(times, pilot[node] + slot * unit, SEARCH_UI * unit, f"{what} at node {node}")
        if directions[np.searchsorted(times, at)] != way * pilot_way:
            raise MeasureError(f"{what} crosses node {node} the wrong way at {1e12 * at:.1f} ps")
        fronts.append(at)
    return fronts[1] - fronts[0]


def lone_bit_widths(time, nodes, level, stops, words, ui, frames):
    """(frame, bit, level, width at node 0, node, width there) of every lone bit of the frames.

    Dk is latched at node 7-k, but the freeze stops the front behind it a unit short, so node 6-k is
    the last node that both its fronts cross. D6 and D7 are read on node 0, which is never frozen."""
    if len(nodes) != 9:
        raise MeasureError("lone bits need nodes 0 to 8")
    if len(words) != len(stops):
        raise MeasureError(f"{len(words)} words for {len(stops)} STOP edges")
    node_edges = [signed_edges(time, node, level) for node in nodes]
    found = []
    for frame in frames:
        pilot = pilot_fronts([times for times, _ in node_edges], stops[frame], ui)
        unit = (pilot[8] - pilot[0]) / 8
        for bit, value in lone_bits(words[frame]):
            what = f"D{bit} of frame {frame}"
            node = max(6 - bit, 0)
            found.append((frame, bit, value, bit_width(node_edges, 0, pilot, unit, bit, value, what), node,
                          bit_width(node_edges, node, pilot, unit, bit, value, what)))
    if not found:
        raise MeasureError("the frames hold no lone bit")
    return found


def lone_bit_figures(folder, words, vdd_rx, ui, start, frames):
    """The narrowest lone bit of the frames at node 0, its frame, bit and level, and its width at the
    last node that both its fronts cross, from a lane run's probes."""
    time, vectors = read_wrdata(folder / LANE_FILE, list(LANE_PROBES))
    level = vdd_rx / 2
    stops = stop_edges(time, vectors["stop"], level, start, len(words))
    nodes = [vectors["din"], *(vectors[f"node{node}"] for node in range(1, 9))]
    found = lone_bit_widths(time, nodes, level, stops, words, ui, frames)
    frame, bit, value, width, node, latch = min(found, key=lambda entry: entry[3])
    return {"lone_bit_node0_ps": 1e12 * width, "lone_bit_frame": frame, "lone_bit_bit": bit, "lone_bit_level": value,
            "lone_bit_latch_ps": 1e12 * latch, "lone_bit_latch_node": node, "lone_bits": len(found)}


def pilot_after_release(time, nodes, select, level, stops, ui):
    """From each release to the next frame's pilot at node 0, the loop that must close between frames."""
    edges = [both_ways(time, node, level) for node in nodes]
    releases = crossings(time, select, level, False)
    return np.array([pilot_fronts(edges, stops[index + 1], ui)[0] - first_after(releases, stops[index], "release")
                     for index in range(len(stops) - 1)])


def signed_edges(time, signal, level):
    """Every crossing of the level in time order, and its direction (+1 rising, -1 falling)."""
    rising, falling = crossings(time, signal, level, True), crossings(time, signal, level, False)
    times = np.concatenate((rising, falling))
    directions = np.concatenate((np.ones(len(rising), int), -np.ones(len(falling), int)))
    order = np.argsort(times, kind="stable")
    return times[order], directions[order]


def follower(edges, at, window, what):
    """The first crossing of a tap within window after its node crossed at at, and its direction."""
    times, directions = edges
    index = np.searchsorted(times, at, side="right")
    if index == len(times) or times[index] - at > window:
        raise MeasureError(f"no {what} within {1e12 * window:.0f} ps after {1e12 * at:.1f} ps")
    return float(times[index]), int(directions[index])


def tap_delays(node_edges, tap_edges, spans, unit):
    """Median delay from each latch node to its tap, for a rising and a falling node front, over the
    fronts that cross the node inside the spans (one (start, end) a frame and node)."""
    found = [{1: [], -1: []} for _ in tap_edges]
    for spans_of_frame in spans:
        for node, (start, end) in enumerate(spans_of_frame):
            times, directions = node_edges[node]
            for at, direction in zip(times, directions):
                if start <= at <= end:
                    found[node][int(direction)].append(
                        follower(tap_edges[node], at, SEARCH_UI * unit, f"tap {node} crossing")[0] - at)
    medians = []
    for node, delays in enumerate(found):
        if not delays[1] or not delays[-1]:
            raise MeasureError(f"tap {node} saw no {'rising' if not delays[1] else 'falling'} front of its node")
        medians.append({direction: float(np.median(values)) for direction, values in delays.items()})
    return medians


def flop_windows(time, nodes, taps, clocks, level, stops, words, ui):
    """Early and late side of each bit's window at its flop's d pin, the tap of its latch node, against
    the first rising edge of that flop's own clock after the pilot crosses node 8; one row a frame.

    Leading fronts are read on the tap. A trailing front is stopped by the freeze before it reaches
    its latch node, so it is placed where it would have crossed the tap: at the node as in
    sample_windows, plus the tap's median delay for a node front of that direction in the run. Tap
    0 hangs on the receiver's output and runs about 10 ps faster than the rest. D7's trailing front
    reaches node 0, which is never frozen, and is read on tap 0."""
    if len(nodes) != 9 or len(taps) != 8 or len(clocks) != 8:
        raise MeasureError("the flop windows need nodes 0 to 8, eight taps and eight flop clocks")
    if len(words) != len(stops):
        raise MeasureError(f"{len(words)} words for {len(stops)} STOP edges")
    node_edges = [signed_edges(time, node, level) for node in nodes]
    tap_edges = [signed_edges(time, tap, level) for tap in taps]
    rises = [crossings(time, clock, level, True) for clock in clocks]
    frames = []
    for stop in stops:
        pilot = pilot_fronts([edges[0] for edges in node_edges], stop, ui)
        sampled = [first_after(rises[node], pilot[8], f"flop {node} clock") for node in range(8)]
        frames.append((pilot, sampled))
    units = [(pilot[8] - pilot[0]) / 8 for pilot, _ in frames]
    spans = [[(pilot[node] - SEARCH_UI * unit, sampled[node]) for node in range(8)]
             for (pilot, sampled), unit in zip(frames, units)]
    delays = tap_delays(node_edges, tap_edges, spans, float(np.median(units)))
    units_of_chain = unit_delays(node_edges, [(pilot, stop) for (pilot, _), stop in zip(frames, stops)],
                                 float(np.median(units)))

    early, late = np.full((len(stops), 8), np.nan), np.full((len(stops), 8), np.nan)
    for frame, ((pilot, sampled), unit, word) in enumerate(zip(frames, units, words)):
        slots = [1, *word, 0]
        for bit in range(8):
            node = 7 - bit
            times = node_edges[node][0]
            if slots[bit] != slots[bit + 1]:
                lead = nearest(times, pilot[node] + (bit + 1) * unit, SEARCH_UI * unit,
                               f"front of D{bit} at node {node}")
                early[frame, bit] = sampled[node] - follower(tap_edges[node], lead, SEARCH_UI * unit,
                                                             f"front of D{bit} at tap {node}")[0]
            if slots[bit + 1] != slots[bit + 2]:
                if node == 0:
                    trail = nearest(times, pilot[0] + (bit + 2) * unit, SEARCH_UI * unit, "end of D7 at node 0")
                    trail = follower(tap_edges[0], trail, SEARCH_UI * unit, "end of D7 at tap 0")[0]
                else:
                    at = trailing_front(node_edges, units_of_chain, node, pilot[node - 1] + (bit + 2) * unit,
                                        SEARCH_UI * unit, f"front behind D{bit} at node {node - 1}")
                    # the trailing front would take the node away from the level it holds
                    direction = -1 if np.interp(sampled[node], time, nodes[node]) > level else 1
                    trail = at + delays[node][direction]
                late[frame, bit] = trail - sampled[node]
    return early, late


def sample_offsets(early, late):
    """Each bit's capture less the centre of its worst-case window; positive is late."""
    early, late = np.asarray(early, float), np.asarray(late, float)
    if early.ndim != 2 or early.shape != late.shape or early.shape[1] != 8:
        raise MeasureError("windows need one row a frame and eight bits")
    if np.any(np.all(np.isnan(early), axis=0)) or np.any(np.all(np.isnan(late), axis=0)):
        raise MeasureError("a bit has no front on one side of its window in any frame")
    return (np.nanmin(early, axis=0) - np.nanmin(late, axis=0)) / 2


def tilt(offsets):
    """Least-squares slope of the offsets of D0 to D7 against bit number; positive when later bits
    sample later."""
    values = np.asarray(offsets, float)
    if values.shape != (8,) or not np.all(np.isfinite(values)):
        raise MeasureError("a tilt needs a finite offset for each of the eight bits")
    return float(np.polyfit(np.arange(8), values, 1)[0])


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------
# Still nodes
# ------------------------------------------------------------------------------

def settle_time(time, signal, start, stop, supply, share=0.1):
    """Time from start until a node that moves across mid-supply last enters the band within share of
    the rail it ends at; nan when it ends on the side it started on."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {1e12 * start:.0f} to {1e12 * stop:.0f} ps lies outside the waveform")
    first, last = np.interp([start, stop], time, signal)
    if (first > supply / 2) == (last > supply / 2):
        return float("nan")
    rising = last > supply / 2
    edges = crossings(time, signal, supply * (1 - share) if rising else supply * share, rising)
    edges = edges[(edges > start) & (edges <= stop)]
    if len(edges) == 0:
        raise MeasureError(f"a node moving after {1e12 * start:.0f} ps never settles before {1e12 * stop:.0f} ps")
    return float(edges[-1] - start)


def still_bump(time, signal, level, windows, near=0.05):
    """Largest move from its starting value of a node that starts within near * 2 * level of a rail and does
    not cross level inside a window; other windows are skipped, so a node that switches everywhere gives 0."""
    worst = 0.0
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if not np.any(inside) or start < time[0] or stop > time[-1]:
            raise MeasureError(f"window {1e12 * start:.0f} to {1e12 * stop:.0f} ps lies outside the waveform")
        values = signal[inside]
        first = float(np.interp(start, time, signal))
        if np.any((values > level) != (first > level)) or near * 2 * level < first < (1 - near) * 2 * level:
            continue
        worst = max(worst, float(np.max(np.abs(values - first))))
    return worst


def rail_excursion(time, signal, supply, start=None):
    """Furthest that a node goes outside the rails."""
    values = signal if start is None else signal[time >= start]
    if len(values) == 0:
        raise MeasureError("no samples to look for a rail excursion in")
    return max(0.0, float(-np.min(values)), float(np.max(values) - supply))


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------

LANE_PROBES = {"din": "xrx.rout", **{f"node{node}": f"xrx.xdes.node{node}" for node in range(1, 9)},
               "stop": "xrx.xdes.stop", "rel": "xrx.xdes.rel", "sel": "xrx.xdes.sel", "cap": "xrx.xdes.cap",
               "frz": "xrx.xdes.xfreeze.frz", **{f"tap{node}": f"xrx.xdes.tap{node}" for node in range(8)},
               **{f"clki{node}": f"xrx.xdes.xflop{node}.clki" for node in range(8)}}
LANE_FILE = "lane_timing.txt"


def probe_lines():
    return [f"wrdata {LANE_FILE} " + " ".join(f"v({net})" for net in LANE_PROBES.values())]


def lane_timing(folder, words, vdd_rx, ui, start):
    """Freeze, release and sampling figures of the receive chain in a lane run, from the first STOP after start."""
    time, vectors = read_wrdata(folder / LANE_FILE, list(LANE_PROBES))
    level = vdd_rx / 2
    stops = stop_edges(time, vectors["stop"], level, start, len(words))
    nodes = [vectors["din"], *(vectors[f"node{node}"] for node in range(1, 9))]
    early, late = sample_windows(time, nodes, vectors["cap"], level, stops, words, ui)
    latch = sample_offsets(early, late)
    flop_early, flop_late = flop_windows(time, nodes, [vectors[f"tap{node}"] for node in range(8)],
                                         [vectors[f"clki{node}"] for node in range(8)], level, stops, words, ui)
    flop = sample_offsets(flop_early, flop_late)
    figures = {f"sample_offset_d{bit}_ps": 1e12 * float(flop[bit]) for bit in range(8)}
    return figures | {
            "stop_rel_slack_ps": 1e12 * float(np.min(stop_rel_slack(time, vectors["stop"], vectors["rel"], level, stops))),
            "sample_offset_ps": 1e12 * worst_signed(flop),
            "sample_tilt_ps_per_bit": 1e12 * tilt(flop), "sample_common_ps": 1e12 * float(np.mean(flop)),
            "sample_early_ps": 1e12 * float(np.nanmin(flop_early)), "sample_late_ps": 1e12 * float(np.nanmin(flop_late)),
            "sample_offset_latch_ps": 1e12 * worst_signed(latch), "sample_tilt_latch_ps_per_bit": 1e12 * tilt(latch),
            "sample_early_latch_ps": 1e12 * float(np.nanmin(early)),
            "sample_late_latch_ps": 1e12 * float(np.nanmin(late)),
            "release_after_d7_ps": 1e12 * float(np.min(release_after_d7(time, vectors["sel"], vectors["din"], level,
                                                                          stops, words))),
            "frz_dip_pct": 100 * rail_excursion(time, vectors["frz"], vdd_rx, start) / vdd_rx,
            "stop_to_freeze_ps": 1e12 * float(np.max(event_delays(time, vectors["sel"], level, True, stops))),
            "stop_to_capture_ps": 1e12 * float(np.max(event_delays(time, vectors["cap"], level, True, stops))),
            "stop_to_release_ps": 1e12 * float(np.max(event_delays(time, vectors["sel"], level, False, stops))),
            "pilot_after_release_ps": 1e12 * float(np.min(pilot_after_release(time, nodes, vectors["sel"], level,
                                                                                stops, ui)))}


def chain_bumps(folder, vdd_rx, start, frames, before_s=10e-12, after_s=60e-12):
    """Worst bump on a latch node that stays still around each release, and the dip of frz."""
    time, vectors = read_wrdata(folder / LANE_FILE, list(LANE_PROBES))
    level = vdd_rx / 2
    stops = stop_edges(time, vectors["stop"], level, start, frames)
    releases = crossings(time, vectors["sel"], level, False)
    windows = [(release - before_s, release + after_s)
               for release in (first_after(releases, at, "release") for at in stops)]
    bumps = [still_bump(time, vectors[f"node{node}"], level, windows) for node in range(1, 9)]
    return {"bump_pct": 100 * max(bumps) / vdd_rx, "bump_node": 1 + int(np.argmax(bumps)),
            "frz_dip_pct": 100 * rail_excursion(time, vectors["frz"], vdd_rx, start) / vdd_rx}
