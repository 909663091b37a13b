# ==============================================================================
# simulation.py    Corners, ngspice runs and shared deck lines
# ==============================================================================

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import netlists

ROOT = netlists.ROOT
CHANNEL = ROOT / "channel/interposer.sp"
CODE_BITS = 6
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]
EDGE_S, SOURCE_OHM = 20e-12, 200
DIES = (("tx", "vdd_tx", ""), ("rx", "vdd_rx", "_rx"))

class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    params: dict
    header: Path
    netlist: Path
    folder: Path
    cpu_s: float = 0.0
    runs: list = field(default_factory=list)
    run_cpu_s: dict = field(default_factory=dict)

    def param(self, name):
        if name not in self.params:
            raise BenchError(f"the corner gives no parameter {name}")
        return self.params[name]

    @property
    def ui_s(self):
        return self.param("ui_ps") * 1e-12

    @property
    def frame_s(self):
        return 10 * self.ui_s


def corner_from_folder(folder):
    """A signoff run's folder, reused by hand: its header and cells, a fresh subfolder for the runs."""
    folder = folder.resolve()
    environment = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder / "again"), "SIGNOFF_CORNER": folder.name}
    header = (folder / "header.spice").read_text()
    environment["SIGNOFF_VDD"] = re.search(r"(?m)^\.param vdd=(\S+)", header)[1]
    environment["SIGNOFF_TEMP"] = re.search(r"(?m)^\.temp (\S+)", header)[1]
    (folder / "again").mkdir(exist_ok=True)
    return corner_from_environment(environment)


def corner_from_environment(environment=None):
    environment = environment or os.environ
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    if missing := [name for name in needed if not environment.get(name)]:
        raise BenchError(f"run through signoff: {', '.join(missing)} not set")
    header = Path(environment["SIGNOFF_HEADER"])
    params = {}
    for line in header.read_text().split("\n"):
        if match := re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip()):
            params[match[1].lower()] = float(match[2])
    for name in ("process_rx", "vdd_rx", "dtemp_rx", "res_tx", "cap_tx", "res_rx", "cap_rx", "wire_scale",
                 "mismatch_seed", "ui_ps"):
        if name not in params:
            raise BenchError(f"the header sets no .param {name}")
    return Corner(environment.get("SIGNOFF_CORNER", "?"), float(environment["SIGNOFF_VDD"]),
                  float(environment["SIGNOFF_TEMP"]), params, header, Path(environment["SIGNOFF_NETLIST"]),
                  Path(environment["SIGNOFF_DIR"]))


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def spice_environment(folder):
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        pdk = environment.get("PDK_ROOT", "/opt/pdk")
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT).format(pdk=pdk) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def run_spice(corner, name, deck):
    """One ngspice run on one thread; any error or abort fails the bench."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    started = os.times()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, env=spice_environment(corner.folder),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    ended = os.times()
    spent = (ended.children_user + ended.children_system) - (started.children_user + started.children_system)
    corner.cpu_s += spent
    corner.run_cpu_s[name] = corner.run_cpu_s.get(name, 0.0) + spent
    log.write_text(done.stdout)
    corner.runs.append(name)
    bad = [line for line in done.stdout.split("\n")
           if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|op failed|"
                        r"no such vector|undefined parameter|unable to open|could not find", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    if "run_done" not in done.stdout:
        raise BenchError(f"ngspice stopped before the end of {name}; see {log}")
    return done.stdout


def meas_values(text, names):
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise BenchError(f"measure {name} failed")
        found[name] = float(match[1])
    return found


# ------------------------------------------------------------------------------
# Netlists of both dies
# ------------------------------------------------------------------------------

def prepare(corner):
    """Model cards and subcircuits of both dies, written once into the run folder."""
    netlists.check_mismatch(corner.param("mismatch_seed"))
    cells = corner.netlist.read_text()
    blocks = "\n".join(path.read_text() for path in netlists.block_files())
    if not CHANNEL.is_file():
        raise BenchError(f"no channel model at {CHANNEL}")
    transmit = cells + "\n" + blocks
    names = netlists.subcircuit_names(transmit)
    (corner.folder / "die_tx.spice").write_text(transmit + "\n")
    (corner.folder / "die_rx.spice").write_text(netlists.receive_copy(transmit, names) + "\n")
    (corner.folder / "models_rx.pm").write_text(netlists.renamed_cards(corner.param("process_rx")))


SPICE_OPTIONS = {"method": "gear", "reltol": "1e-4", "rshunt": "1e10"}


def deck_head(corner, title, options=None):
    """Includes, options and supplies; options replaces or adds to SPICE_OPTIONS."""
    chosen = SPICE_OPTIONS | (options or {})
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        ".include models_rx.pm",
        ".include die_tx.spice",
        ".include die_rx.spice",
        f".include {CHANNEL}",
        ".param vdd_tx={vdd}",
        ".option " + " ".join(f"{name}={value}" for name, value in chosen.items()) + " klu",
        "Vsup_tx vdd_tx 0 {vdd_tx}",
        "Vsup_rx vdd_rx 0 {vdd_rx}",
        "",
    ])


def code_nets(code, supply):
    return " ".join(supply if (code >> bit) & 1 else "0" for bit in range(CODE_BITS))


def pwl(points):
    return "PWL(" + " ".join(f"{time * 1e12:.3f}p {value:.4g}" for time, value in points) + ")"


def nrz_points(bits, start, period, edge, high):
    """Corner points of bits from start, one period each, with linear edges, from 0 V at time 0."""
    points, level = [(0.0, 0.0)], 0
    for index, bit in enumerate(bits):
        value = high if bit else 0.0
        if value != level:
            at = start + index * period
            points += [(at, level), (at + edge, value)]
            level = value
    return points


def nrz(bits, start, period, edge, high):
    """A PWL of bits from start, one period each, with linear edges."""
    return pwl(nrz_points(bits, start, period, edge, high))



# ------------------------------------------------------------------------------
# Bias blocks
# ------------------------------------------------------------------------------

def bias_lines(codes):
    """One bias block a die, on its own supply so that a lane can be charged a share of it."""
    lines = []
    for (die, supply, suffix), code in zip(DIES, codes):
        lines.append(f"Xbias_{die} {code_nets(code, f'bsup_{die}')} bsup_{die} vrefn_{die} vrefp_{die} "
                     f"bsup_{die} 0 bias{suffix}")
        lines.append(f"Vbias_{die} bsup_{die} 0 {{{supply}}}")
        lines.append(f".nodeset v(xbias_{die}.xcore.pbias)=0.38 v(xbias_{die}.xcore.vth)=0.33 "
                     f"v(xbias_{die}.xcore.gate_loop)=0.57 v(xbias_{die}.xcore.detect)=0.6")
    return lines


def half_supply(corner, die):
    """Half of a die's supply as a number; a .control measure can't read a parameter."""
    return f"{0.5 * (corner.vdd if die == 'tx' else corner.param('vdd_rx')):.4f}"



def bias_state(corner, codes):
    """Node voltages of both bias blocks at their codes, from an operating point of the blocks alone.

    A bias block serves every lane of its die and is up long before a lane runs, but its decoupling
    takes over 10 ns to charge from zero. The lane, which starts from zero, begins with these."""
    lines = [deck_head(corner, f"bias operating points at codes {codes[0]} and {codes[1]}"), *bias_lines(codes),
             ".control", "op", "print all", "echo run_done", ".endc", ".end", ""]
    try:
        text = run_spice(corner, f"bias_{codes[0]}_{codes[1]}", "\n".join(lines))
    except BenchError:
        return bias_settled(corner, codes)
    state = {}
    for name, value in re.findall(r"(?im)^\s*((?:xbias_|vrefn_|vrefp_)[\w.#]*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        if "#" not in name:
            state[name.lower()] = float(value)
    if not any(name.startswith("vrefn_") for name in state) or len(state) < 6:
        raise BenchError(f"the bias operating point printed {len(state)} nodes")
    return state


BIAS_SETTLE_S, BIAS_SETTLED_V = 60e-9, 0.5e-3


def bias_settled(corner, codes):
    """Where the operating point fails, the bias blocks are powered up from zero until they settle."""
    name = f"bias_{codes[0]}_{codes[1]}_up"
    supplies = {"vdd_tx": corner.vdd, "bsup_tx": corner.vdd, "vdd_rx": corner.param("vdd_rx"),
                "bsup_rx": corner.param("vdd_rx")}
    lines = [deck_head(corner, f"bias power-up at codes {codes[0]} and {codes[1]}"), *bias_lines(codes),
             *(f".ic v({node})={value:.6g}" for node, value in supplies.items()),
             ".control", f"tran 10p {BIAS_SETTLE_S:.3e} 0 20p uic", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.txt all", "echo run_done", ".endc", ".end", ""]
    run_spice(corner, name, "\n".join(lines))
    rows = (corner.folder / f"{name}.txt").read_text().split("\n")
    header = rows[0].split()
    values = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
    if len(values) < 10 or any(len(row) != len(header) for row in values):
        raise BenchError(f"{name}.txt is cut off or garbled")
    times = [row[0] for row in values]
    earlier = max(index for index, time in enumerate(times) if time <= 0.8 * BIAS_SETTLE_S)
    state = {}
    for index, node in enumerate(header[1:], start=1):
        node = node.lower()
        if "#" in node or not node.startswith(("xbias_", "vrefn_", "vrefp_")):
            continue
        state[node] = values[-1][index]
        if node.startswith(("vrefn_", "vrefp_")) and abs(values[-1][index] - values[earlier][index]) > BIAS_SETTLED_V:
            raise BenchError(f"{node} still moves after {1e9 * BIAS_SETTLE_S:.0f} ns of power-up")
    return state


def guess_lines(state):
    """The bias blocks' own operating point as a start for a larger circuit's."""
    return [f".nodeset v({name})={value:.6g}" for name, value in sorted(state.items())]


def initial_lines(corner, state):
    """Supplies and bias nodes at their running values. Under uic a capacitor not named here starts
    empty, so the supply nodes are given too, or the decoupling from vrefp to vdd drags vrefp up."""
    supplies = {"vdd_tx": corner.vdd, "bsup_tx": corner.vdd, "vdd_rx": corner.param("vdd_rx"),
                "bsup_rx": corner.param("vdd_rx")}
    return [f".ic v({name})={value:.6g}" for name, value in sorted((supplies | state).items())]

