# ==============================================================================
# supply.py    Trimmed unit delay against a supply step
# ==============================================================================

import dataclasses
import re

from chains import choose_codes, unit_delays
from simulation import DIES, BenchError, prepare

STEP = 0.05


def stepped(corner, scales):
    """The corner with each die's supply scaled, bias block and chain alike, through a copy of its header."""
    supplies = {"tx": round(corner.vdd * scales[0], 4), "rx": round(corner.param("vdd_rx") * scales[1], 4)}
    text = corner.header.read_text()
    for name, value in (("vdd", supplies["tx"]), ("vdd_rx", supplies["rx"])):
        text, count = re.subn(rf"(?m)^\.param\s+{name}\s*=\s*\S+", f".param {name}={value}", text)
        if count != 1:
            raise BenchError(f"the header sets .param {name} {count} times")
    name = "header_" + "_".join(f"{value:.4f}" for value in supplies.values()) + ".spice"
    (corner.folder / name).write_text(text)
    params = dict(corner.params, vdd_rx=supplies["rx"])
    return dataclasses.replace(corner, vdd=supplies["tx"], params=params, header=corner.folder / name)


def shift_pct(nominal, moved):
    """The larger move of the unit delay from its nominal, in percent of the nominal."""
    if nominal <= 0 or not moved:
        raise BenchError("a supply shift needs a nominal delay and a moved one")
    return max(100 * abs(delay - nominal) / nominal for delay in moved)


def supply(corner):
    """Each die trimmed to the unit interval at its corner's supply, then run at 5 % above and below.

    The logic is not built, so the trim is the unit-chain search for the code nearest 125 ps."""
    prepare(corner)
    codes, nominal = choose_codes(corner, corner.ui_s)
    moved = [[], []]
    for scales in ((1 + STEP, 1 - STEP), (1 - STEP, 1 + STEP)):
        shifted = stepped(corner, scales)
        for die, delay in enumerate(unit_delays(shifted, codes, 1.3 * max(nominal))):
            moved[die].append(delay)
        corner.cpu_s = shifted.cpu_s
        corner.runs = shifted.runs
    figures = {}
    for index, (die, _, _) in enumerate(DIES):
        figures[f"code_{die}"] = codes[index]
        figures[f"unit_{die}_ps"] = 1e12 * nominal[index]
        figures[f"unit_{die}_up_ps"] = 1e12 * moved[index][0 if die == "tx" else 1]
        figures[f"unit_{die}_down_ps"] = 1e12 * moved[index][1 if die == "tx" else 0]
        figures[f"shift_{die}_pct"] = shift_pct(nominal[index], moved[index])
    figures["shift_pct"] = max(figures[f"shift_{die}_pct"] for die, _, _ in DIES)
    return figures
