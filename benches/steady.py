# ==============================================================================
# steady.py    Settling and drift of a lane run, frame by frame
# ==============================================================================

import numpy as np

from measure import MeasureError, crossings


def frame_means(time, signal, starts, frame_s):
    """Mean of the signal over each frame [start, start + frame_s), by the trapezoid rule."""
    means = []
    for start in starts:
        stop = start + frame_s
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"frame {1e12 * start:.0f} to {1e12 * stop:.0f} ps lies outside the waveform")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(grid, time, signal)
        means.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / frame_s))
    return np.array(means)


def first_settled(levels, limit, earliest=2):
    """The first frame k, from earliest on, before which every reference moved under limit over a whole
    frame (frame k-2 to frame k-1); levels maps each reference to its mean a frame."""
    if earliest < 2:
        raise MeasureError("a settled frame needs two frames before it")
    if not levels:
        raise MeasureError("no references to judge settling by")
    counts = {len(values) for values in levels.values()}
    if len(counts) != 1:
        raise MeasureError("the references hold different numbers of frames")
    frames = counts.pop()
    for frame in range(earliest, frames):
        if all(abs(values[frame - 1] - values[frame - 2]) < limit for values in levels.values()):
            return frame
    raise MeasureError(f"the references still move by {limit * 1e3:.1f} mV a frame or more in frame {frames - 2}")


def moved(levels, frame):
    """The largest move of any reference from frame-2 to frame-1, the figure first_settled judges."""
    return max(abs(values[frame - 1] - values[frame - 2]) for values in levels.values())


def pilot_front(time, nodes, level, after):
    """Crossings of the pilot along a chain whose nodes alternate in polarity, nodes[0] rising first.

    The chain rests until the pilot arrives, so each node's first crossing after the pilot has
    passed the node before is the pilot itself; a crossing the wrong way means it is not."""
    fronts, at = [], after
    for index, node in enumerate(nodes):
        rises, falls = crossings(time, node, level, True), crossings(time, node, level, False)
        rise, fall = rises[rises > at], falls[falls > at]
        if len(rise) == 0 and len(fall) == 0:
            raise MeasureError(f"the pilot never reaches node {index} after {1e12 * after:.0f} ps")
        rose = len(fall) == 0 or (len(rise) > 0 and rise[0] < fall[0])
        if rose != (index % 2 == 0):
            raise MeasureError(f"node {index} first crosses the wrong way after {1e12 * after:.0f} ps")
        at = float(rise[0] if rose else fall[0])
        fronts.append(at)
    return fronts


def unit_delay(fronts, first, last):
    """Mean unit delay of the pilot from node first to node last."""
    if not 0 <= first < last < len(fronts):
        raise MeasureError(f"nodes {first} to {last} are not inside the {len(fronts)} fronts")
    return (fronts[last] - fronts[first]) / (last - first)
