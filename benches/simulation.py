# ==============================================================================
# simulation.py    Corners, ngspice runs and shared deck lines
# ==============================================================================

import os
import re
import subprocess
from contextlib import contextmanager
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
    bias_states: dict = field(default_factory=dict)
    mismatch_devices: int | None = None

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
        if not environment.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set, so ngspice can't load the kit's device model")
        pdk = environment["PDK_ROOT"]
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT).format(pdk=pdk) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


@contextmanager
def child_cpu(corner, figures=None, name=None):
    """Adds the CPU of the processes started inside the block to the corner's count (and to figures)."""
    started = os.times()
    try:
        yield
    finally:
        ended = os.times()
        spent = (ended.children_user + ended.children_system) - (started.children_user + started.children_system)
        corner.cpu_s += spent
        if figures is not None:
            figures[name] = spent


FAILED_LINE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|op failed|"
                         r"no such vector|undefined parameter|unable to open|could not find")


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
    bad = [line for line in done.stdout.split("\n") if FAILED_LINE.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    if "run_done" not in done.stdout:
        raise BenchError(f"ngspice stopped before the end of {name}; see {log}")
    return done.stdout


class Session:
    """One ngspice process in pipe mode on one deck, for a run that is paused, read and steered as it
    goes. Every command's answer is read up to a marker; any error line or an early exit fails the
    bench, and the whole exchange is kept in the log."""

    def __init__(self, corner, name, deck):
        self.corner, self.name = corner, name
        path = corner.folder / f"{name}.sp"
        self.log = corner.folder / f"{name}.log"
        path.write_text(deck)
        self.started = os.times()
        self.text = []
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=corner.folder,
                                        env=spice_environment(corner.folder), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        corner.runs.append(name)

    def send(self, *commands):
        """Runs the commands and returns what ngspice printed for them."""
        self.count += 1
        marker = f"answered_{self.count}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in (*commands, f"echo {marker}")))
            self.process.stdin.flush()
        except BrokenPipeError:
            self.close()
            raise BenchError(f"ngspice ended early in {self.name}; see {self.log}") from None
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise BenchError(f"ngspice ended early in {self.name}; see {self.log}")
            if line.strip() == marker:
                break
            answer.append(line)
        text = "".join(answer)
        self.text.append(text)
        if bad := [line for line in answer if FAILED_LINE.search(line)]:
            self.close()
            raise BenchError(f"ngspice failed in {self.name}: {bad[:2]}; see {self.log}")
        return text

    def close(self):
        """Ends the process, writes the log and counts its CPU."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        rest = self.process.stdout.read()
        self.process.wait()
        ended = os.times()
        spent = (ended.children_user + ended.children_system) - (self.started.children_user
                                                                  + self.started.children_system)
        self.corner.cpu_s += spent
        self.corner.run_cpu_s[self.name] = self.corner.run_cpu_s.get(self.name, 0.0) + spent
        self.log.write_text("".join(self.text) + rest)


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
    """Model cards and subcircuits of both dies, written once into the run folder, the receive die with
    the mismatch of the corner's seed."""
    cells = corner.netlist.read_text()
    blocks = "\n".join(path.read_text() for path in netlists.block_files())
    if not CHANNEL.is_file():
        raise BenchError(f"no channel model at {CHANNEL}")
    transmit = cells + "\n" + blocks
    names = netlists.subcircuit_names(transmit)
    (corner.folder / "die_tx.spice").write_text(transmit + "\n")
    receive, corner.mismatch_devices = netlists.mismatch_copy(netlists.receive_copy(transmit, names),
                                                              corner.param("mismatch_seed"))
    (corner.folder / "die_rx.spice").write_text(receive + "\n")
    (corner.folder / "models_rx.pm").write_text(netlists.renamed_cards(corner.param("process_rx")))


def mismatch_figures(corner):
    """Seed, one-fin sigma and count of the receive die's draws, as prepare wrote them."""
    if corner.mismatch_devices is None:
        raise BenchError("the receive die is not written yet, so its mismatch is unknown")
    return {"mismatch_seed": netlists.mismatch_seed(corner.param("mismatch_seed")),
            "mismatch_sigma_mv": 1e3 * netlists.MISMATCH_SIGMA_V, "mismatch_devices": corner.mismatch_devices}


SPICE_OPTIONS = {"method": "gear", "reltol": "1e-4", "rshunt": "1e9"}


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

SLICE_LANES = 16
SLICE_UNITS = {"tx": 12, "rx": 9}
SLICE_DECAP = {"tx": "0", "rx": "500f"}


def bias_lines(codes, sources=None, dies=DIES):
    """One bias block a die, on its own supply so that a lane can be charged a share of it, loaded with
    the starving gates and decoupling of the other lanes of the slice. codes holds a code for each die
    of DIES; dies leaves out the blocks of a die that a run does not need.

    sources, where given, makes each code bit a source of its own (Vc0_tx, ...) whose value is
    sources(die, bit, level), so that a run can alter or step the code."""
    lines = []
    for (die, supply, suffix), code in zip(DIES, codes):
        if (die, supply, suffix) not in dies:
            continue
        nets = code_nets(code, f"bsup_{die}")
        if sources:
            nets = " ".join(f"c{bit}_{die}" for bit in range(CODE_BITS))
            for bit in range(CODE_BITS):
                level = f"{{{supply}}}" if (code >> bit) & 1 else "0"
                lines += [f"Vc{bit}_{die} csrc{bit}_{die} 0 {sources(die, bit, level)}",
                          f"Rc{bit}_{die} csrc{bit}_{die} c{bit}_{die} {SOURCE_OHM}"]
        lines.append(f"Xbias_{die} {nets} bsup_{die} vrefn_{die} vrefp_{die} bsup_{die} 0 bias{suffix}")
        lines.append(f"Xslice_{die} vrefn_{die} vrefp_{die} {supply} 0 slice_load{suffix} lanes={SLICE_LANES} "
                     f"units={SLICE_UNITS[die]} decap={SLICE_DECAP[die]}")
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
    takes over 10 ns to charge from zero. The lane, which starts from zero, begins with these.

    A bench asks for the same codes several times, so each point is solved once a corner. The key holds
    the header, supply and parameters because a shifted copy of the corner shares this table."""
    key = (str(corner.header), corner.vdd, tuple(sorted(corner.params.items())), tuple(codes))
    if key in corner.bias_states:
        return dict(corner.bias_states[key])
    lines = [deck_head(corner, f"bias operating points at codes {codes[0]} and {codes[1]}"), *bias_lines(codes),
             ".control", "op", "print all", "echo run_done", ".endc", ".end", ""]
    text = run_spice(corner, f"bias_{codes[0]}_{codes[1]}", "\n".join(lines))
    state = {}
    for name, value in re.findall(r"(?im)^\s*((?:xbias_|vrefn_|vrefp_)[\w.#]*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        if "#" not in name:
            state[name.lower()] = float(value)
    if not any(name.startswith("vrefn_") for name in state) or len(state) < 6:
        raise BenchError(f"the bias operating point printed {len(state)} nodes")
    corner.bias_states[key] = dict(state)
    return state


def of_dies(name, dies):
    """Whether a bias node (vrefn_tx, bsup_rx, xbias_tx.iref) belongs to one of the dies."""
    return name.split(".")[0].endswith(tuple(f"_{die}" for die, _, _ in dies))


def guess_lines(state, dies=DIES):
    """The bias blocks' own operating point as a start for a larger circuit's."""
    return [f".nodeset v({name})={value:.6g}" for name, value in sorted(state.items()) if of_dies(name, dies)]


def initial_lines(corner, state, dies=DIES):
    """Supplies and the bias nodes of the given dies at their running values. Under uic a capacitor not
    named here starts empty, so the supply nodes are given too, or the decoupling from vrefp to vdd
    drags vrefp up."""
    supplies = {"vdd_tx": corner.vdd, "vdd_rx": corner.param("vdd_rx")}
    bias = {"bsup_tx": corner.vdd, "bsup_rx": corner.param("vdd_rx")} | state
    bias = {name: value for name, value in bias.items() if of_dies(name, dies)}
    return [f".ic v({name})={value:.6g}" for name, value in sorted((supplies | bias).items())]

