# ==============================================================================
# reset_check.py    Known outputs of both die tops after reset
# ==============================================================================

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from signals import output_ports, unknown_bits  # noqa: E402

TOPS = {"u_tx": "orpwaft_tx_top", "u_rx": "orpwaft_rx_top"}
RELEASED_CLOCKS = 8


def unknown_outputs(dut, log):
    total, bits = 0, 0
    for instance, module in TOPS.items():
        text = (ROOT / "rtl" / f"{module}.sv").read_text()
        for name in output_ports(text, module):
            value = getattr(dut, instance)[name].value
            count = unknown_bits(str(value))
            bits += len(str(value))
            total += count
            if count:
                log.error("%s.%s = %s", module, name, value)
    return total, bits


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit of both tops, in reset and after release with the inputs at rest."""
    for name in ("tx_rst_n", "rx_rst_n", "write", "address", "write_data", "rx_strobe", "rx_q", "tx_ring", "rx_ring",
                 "tx_data"):
        getattr(dut, name).value = 0
    Clock(dut.tx_clk, 1250, unit="ps").start()
    await Timer(300, unit="ps")
    Clock(dut.rx_clk, 1250, unit="ps").start()
    await Timer(5000, unit="ps")
    in_reset, bits = unknown_outputs(dut, dut._log)
    dut.tx_rst_n.value = 1
    dut.rx_rst_n.value = 1
    for _ in range(RELEASED_CLOCKS):
        await FallingEdge(dut.rx_clk)
    released, _ = unknown_outputs(dut, dut._log)
    figures = {"unknown_outputs": in_reset + released, "output_bits": 2 * bits}
    dut._log.info("reset: %s", figures)
    if path := os.environ.get("ORPWAFT_RESET_FIGURES"):
        Path(path).write_text(json.dumps(figures) + "\n")
    assert figures["unknown_outputs"] == 0, f"{figures['unknown_outputs']} unknown output bits"
