# ==============================================================================
# netlists.py    Die netlists, receive-die copy, mismatch and model cards
# ==============================================================================
"""The receive die runs at its own process, supply and temperature. ngspice holds one card per model
name, so the receive die gets renamed cards (nmos_rvt_rx, ...) and a renamed copy of every subcircuit."""

import itertools
import math
import os
import re
from pathlib import Path

import numpy as np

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


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
# Only the receive die's data path is drawn. waft_unit_rx (unit-chain benches), ring_rx and
# slice_load_rx (the other lanes' gates) are left nominal.
# The kit's model lowers the threshold magnitude by delvtrand on nmos and pmos alike. The draw is
# symmetric, so it is written as drawn.

MISMATCH_ROOTS = ("bias_rx", "receiver_rx", "deserialiser_rx")
MISMATCH_SIGMA_V = 0.012
RECEIVE_MODEL = re.compile(r"\b[np]mos_\w+_rx\b", re.I)


def mismatch_seed(seed):
    """The seed as a whole number of at least 0."""
    try:
        value = float(seed)
    except (TypeError, ValueError) as error:
        raise NetlistError(f"mismatch_seed {seed!r} is not a number") from error
    if not value.is_integer() or value < 0:
        raise NetlistError(f"mismatch_seed {seed!r} is not a whole number of at least 0")
    return int(value)


def subcircuit_blocks(lines):
    """First and last line of every subcircuit, by lower-case name."""
    blocks, name, start = {}, None, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit inside {name}: {line}")
            if len(words) < 2:
                raise NetlistError(f"subcircuit with no name: {line}")
            name, start = words[1].lower(), index
            if name in blocks:
                raise NetlistError(f"subcircuit {name} is defined twice")
        elif first.startswith(".ends"):
            if name is None:
                raise NetlistError(f".ends outside a subcircuit: {line}")
            blocks[name], name = (start, index), None
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return blocks


def drawn_device(line, draws):
    """A device line with its own threshold offset, sigma MISMATCH_SIGMA_V over the root of its fins."""
    if not RECEIVE_MODEL.search(line):
        raise NetlistError(f"device with no receive-die model: {line}")
    if re.search(r"(?i)\sdelvtrand\s*=", line):
        raise NetlistError(f"device already sets delvtrand: {line}")
    # a multiplier would need the draw spread over all its fins, and no cell uses one
    if re.search(r"(?i)\s(?:m|nf|mult)\s*=", line):
        raise NetlistError(f"device with a multiplier or fingers: {line}")
    fins = re.findall(r"(?i)\snfin\s*=\s*(\S+)", line)
    if len(fins) != 1 or not re.fullmatch(r"[1-9][0-9]*", fins[0]):
        raise NetlistError(f"device without one whole fin count: {line}")
    offset = MISMATCH_SIGMA_V / math.sqrt(int(fins[0])) * draws.standard_normal()
    return f"{line} delvtrand={offset:.6g}"


def mismatch_copy(text, seed, roots=MISMATCH_ROOTS):
    """The receive die with a threshold offset on every device below the roots, and the count drawn.

    Every instance below a root gets its own renamed copy of its subcircuit (NAME_mK), so each device
    instance carries its own draw, while the roots keep their names for the levels and benches above
    them. One numpy.random.default_rng(seed) gives one standard normal a device: roots in the order
    given, then depth first in netlist order. Seed 0 is the nominal die, returned unchanged."""
    seed = mismatch_seed(seed)
    if seed == 0:
        return text, 0
    lines = joined(text).split("\n")
    blocks = subcircuit_blocks(lines)
    if missing := [root for root in roots if root.lower() not in blocks]:
        raise NetlistError(f"no subcircuit {', '.join(missing)} to draw mismatch on")
    draws = np.random.default_rng(seed)
    taken = set(blocks)
    count = 0

    def copied(name, new_name, path, copies):
        nonlocal count
        start, end = blocks[name]
        slot = len(copies)
        copies.append(None)
        header = lines[start].split()
        header[1] = new_name
        block = [" ".join(header)]
        for line in lines[start + 1:end]:
            words = line.split()
            kind = words[0][0].lower() if words else ""
            if kind == "n":
                block.append(drawn_device(line, draws))
                count += 1
            elif kind == "x":
                plain = [index for index, word in enumerate(words) if "=" not in word]
                child = words[plain[-1]].lower()
                if child not in blocks:
                    raise NetlistError(f"instance of unknown subcircuit {child} below {path[0]}: {line}")
                if child in path:
                    raise NetlistError(f"subcircuit {child} instantiates itself below {path[0]}")
                fresh = next(name for number in itertools.count(1) if (name := f"{child}_m{number}") not in taken)
                taken.add(fresh)
                words[plain[-1]] = fresh
                block.append(" ".join(words))
                copied(child, fresh, path + (child,), copies)
            elif kind == "m":
                raise NetlistError(f"M device in a netlist (ASAP7 devices start with N): {line}")
            else:
                block.append(line)
        block.append(f".ends {new_name}")
        copies[slot] = block

    replaced = {}
    for root in roots:
        start, end = blocks[root.lower()]
        copies = []
        copied(root.lower(), lines[start].split()[1], (root.lower(),), copies)
        replaced[start] = (end, [line for block in copies for line in block])

    out = [f"* mismatch_seed {seed}: {count} devices drawn below {', '.join(roots)}"]
    index = 0
    while index < len(lines):
        if index in replaced:
            end, block = replaced[index]
            out += block
            index = end + 1
        else:
            out.append(lines[index])
            index += 1
    return "\n".join(out), count
