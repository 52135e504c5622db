import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

INPUTS = ("ref_clk", "rst_n", "reg_write", "reg_addr", "reg_wdata", "late", "gear", "fdiv")
OUTPUTS = ("reg_rdata", "band", "fine", "band_n", "fine_n", "fine_on", "fine_off", "fine_sel", "gain", "force_up",
           "force_dn", "n", "osc_en", "div_en", "pump_en", "div_restart", "pfd_rst", "lsi_preset_acq", "filter_on",
           "locked", "gear_sync", "fine_limit")
HALF_PERIOD_NS = 10


async def check(dut, label, found):
    checked = 0
    for address in range(8):
        dut.reg_addr.value = address
        await Timer(1, "ps")
        for name in OUTPUTS:
            if name != "reg_rdata" and address:
                continue
            text = str(getattr(dut, name).value)
            checked += len(text)
            bad = sum(bit not in "01" for bit in text)
            if bad:
                where = f" at address {address}" if name == "reg_rdata" else ""
                found.append((f"{label}: {name}{where} = {text}", bad))
    dut.reg_addr.value = 0
    return checked


async def clock(dut, cycles):
    for _ in range(cycles):
        dut.ref_clk.value = 1
        await Timer(HALF_PERIOD_NS, "ns")
        dut.ref_clk.value = 0
        await Timer(HALF_PERIOD_NS, "ns")


@cocotb.test()
async def reset(dut):
    for name in INPUTS:
        getattr(dut, name).value = 0
    await Timer(1, "ns")
    found = []
    checked = await check(dut, "reset asserted, no clock", found)
    await clock(dut, 3)
    checked += await check(dut, "three clocks in reset", found)
    await Timer(HALF_PERIOD_NS // 2, "ns")
    dut.rst_n.value = 1
    await clock(dut, 4)
    checked += await check(dut, "four clocks after the release", found)
    Path(os.environ["GUELO_LOGIC_RESULTS"]).write_text(json.dumps({
        "unknowns": sum(bad for _, bad in found), "checked": checked, "detail": [text for text, _ in found]}))
