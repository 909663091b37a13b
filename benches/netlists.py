# ==============================================================================
# netlists.py    Die netlists, receive-die copy and model cards
# ==============================================================================
"""The receive die runs at its own process, supply and temperature. ngspice holds one card per model
name, so the receive die gets renamed cards (nmos_rvt_rx, ...) and a renamed copy of every subcircuit."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = {-1: "SS", 0: "TT", 1: "FF"}
MODEL = re.compile(r"\b([np]mos_(?:rvt|lvt|slvt|sram))\b", re.I)
SUFFIX = "_rx"


class NetlistError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------------------

def model_file(process):
    """The kit's ngspice cards for a process given as -1, 0, +1 or ss, tt, ff."""
    if isinstance(process, str) and process.lower() in ("ss", "tt", "ff"):
        name = process.upper()
    else:
        try:
            name = PROCESSES[int(round(float(process)))]
        except (KeyError, ValueError) as error:
            raise NetlistError(f"process {process!r} is none of -1, 0, +1") from error
    if not os.environ.get("PDK_ROOT"):
        raise NetlistError("PDK_ROOT is not set, so the kit's model cards can't be found")
    path = Path(os.environ["PDK_ROOT"], "asap7/models/ngspice", f"7nm_{name}.pm")
    if not path.is_file():
        raise NetlistError(f"no model cards at {path}")
    return path


def renamed_cards(process):
    """The cards of one process with every model name given the receive-die suffix."""
    text = model_file(process).read_text()
    cards = re.sub(r"(?im)^(\.model\s+)(\S+)", lambda match: match[1] + match[2] + SUFFIX, text)
    if cards.count(SUFFIX) < 4:
        raise NetlistError("the model file holds fewer than four cards")
    return cards


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

def joined(text):
    return re.sub(r"\n\+", " ", text)


def subcircuit_names(text):
    return [match[1] for match in re.finditer(r"(?im)^\.subckt\s+(\S+)", text)]


def receive_copy(text, names=None):
    """Every subcircuit renamed NAME_rx, devices on the receive-die cards and temperature, passives on its spread."""
    text = joined(text)
    names = {name.lower() for name in (names or subcircuit_names(text))}
    out = []
    for line in text.split("\n"):
        words = line.split()
        if not words:
            out.append(line)
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            words[1] += SUFFIX
            line = " ".join(words)
        elif first.startswith(".ends") and len(words) > 1:
            line = f".ends {words[1]}{SUFFIX}"
        elif first[0] == "x":
            plain = [index for index, word in enumerate(words) if "=" not in word]
            last = plain[-1]
            if words[last].lower() in names:
                words[last] += SUFFIX
            line = " ".join(words)
        elif first[0] == "n":
            if not MODEL.search(line):
                raise NetlistError(f"device with no kit model: {line}")
            line = MODEL.sub(lambda match: match[1] + SUFFIX, line)
            if "dtemp" in line.lower():
                raise NetlistError(f"device already sets dtemp: {line}")
            line += " dtemp={dtemp_rx}"
        elif first[0] == "m":
            raise NetlistError(f"M device in a netlist (ASAP7 devices start with N): {line}")
        line = re.sub(r"\bres_tx\b", "res_rx", line)
        line = re.sub(r"\bcap_tx\b", "cap_rx", line)
        out.append(line)
    return "\n".join(out)


def block_files():
    """The hand SPICE blocks as built with their wire loads."""
    found = sorted((ROOT / "build/spice").glob("*.sp"))
    if not found:
        raise NetlistError("build/spice holds no blocks: run make netlists")
    return found


def check_mismatch(seed):
    """Mismatch draws are made by the margin bench, which is not built yet."""
    if int(float(seed)) != 0:
        raise NetlistError(f"mismatch_seed {seed}: this bench draws no mismatch yet, so it can't run a sample")
