# ==============================================================================
# test_des_flop.py    Ports and clocking of the capture flop
# ==============================================================================

import re
from pathlib import Path

import pytest

CELL = Path(__file__).resolve().parent.parent / "cells" / "des_flop.sch"

DEVICE = re.compile(r"^C \{asap7_([np])fet\.sym\} (-?\d+) (-?\d+) 0 0 \{name=(\w+) model=\w+ l=20n nfin=(\d+)\}$")
LABEL = re.compile(r"^C \{lab_pin\.sym\} (-?\d+) (-?\d+) 0 [01] \{name=\w+ sig_type=std_logic lab=(\w+)\}$")
PORT = re.compile(r"^C \{(?:ipin|opin|iopin)\.sym\} -?\d+ -?\d+ 0 0 \{name=\w+ lab=(\w+)\}$")


def parse_cell(text):
    """Ports in order, and each device's kind, fins and drain, gate and source nets."""
    labels, devices, ports = {}, [], []
    for line in text.splitlines():
        if match := PORT.match(line):
            ports.append(match[1])
        elif match := LABEL.match(line):
            labels[(int(match[1]), int(match[2]))] = match[3]
        elif match := DEVICE.match(line):
            devices.append((match[4], match[1], int(match[2]), int(match[3]), int(match[5])))
    found = {}
    for name, kind, x, y, fins in devices:
        # the project's symbols put a pmos drain below its gate and an nmos drain above it
        drain_y, source_y = (y + 30, y - 30) if kind == "p" else (y - 30, y + 30)
        pins = [(x + 20, drain_y), (x - 20, y), (x + 20, source_y)]
        if any(pin not in labels for pin in pins):
            raise ValueError(f"device {name} has an unlabelled pin")
        found[name] = {"kind": kind, "fins": fins, "drain": labels[pins[0]], "gate": labels[pins[1]],
                       "source": labels[pins[2]]}
    return ports, found


def test_ports_are_kept():
    ports, devices = parse_cell(CELL.read_text())
    assert ports == ["d", "clk", "q", "qb", "vdd", "vss"]
    assert 0 < len(devices) < 24


def test_clki_closes_the_input_gate():
    _, devices = parse_cell(CELL.read_text())
    inputs = [device for device in devices.values() if "d" in (device["drain"], device["source"])]
    gates = {(device["kind"], device["gate"]) for device in inputs}
    assert gates == {("p", "clki"), ("n", "clkb")}
    assert any(device["gate"] == "clk" for device in devices.values())
    assert any(device["drain"] == "clki" for device in devices.values())


def test_unlabelled_pin_is_refused():
    text = CELL.read_text()
    first = next(line for line in text.splitlines() if LABEL.match(line))
    with pytest.raises(ValueError):
        parse_cell(text.replace(first + "\n", ""))


def test_parser_reads_a_known_pair():
    text = "\n".join([
        "C {ipin.sym} -400 0 0 0 {name=p1 lab=a}",
        "C {asap7_pfet.sym} 0 0 0 0 {name=P1 model=pmos_rvt l=20n nfin=2}",
        "C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=y}",
        "C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}",
        "C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}",
        "C {asap7_nfet.sym} 0 100 0 0 {name=N1 model=nmos_rvt l=20n nfin=1}",
        "C {lab_pin.sym} 20 70 0 1 {name=l4 sig_type=std_logic lab=y}",
        "C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=a}",
        "C {lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=vss}",
    ])
    ports, devices = parse_cell(text)
    assert ports == ["a"]
    assert devices["P1"] == {"kind": "p", "fins": 2, "drain": "y", "gate": "a", "source": "vdd"}
    assert devices["N1"] == {"kind": "n", "fins": 1, "drain": "y", "gate": "a", "source": "vss"}
