import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from cases.decimator_stream import stream
from thessa.decimation import sinc3

PERIOD_NS = 3906.25


def word(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


@cocotb.test()
async def against_model(dut):
    ratio = int(os.environ["DECIMATOR_RATIO"])
    bits = stream()
    expected = sinc3(bits, ratio).tolist()

    # reset
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    dut.rstn.value = 0
    dut.din.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rstn.value = 1

    # one bit a clock, driven on the falling edge
    outputs, strobes, unknown_strobes, cycles = [], [], 0, 0
    for bit in bits:
        dut.din.value = int(bit)
        await RisingEdge(dut.clk)
        await ReadOnly()
        cycles += 1
        valid = word(dut.valid)
        if valid is None:
            unknown_strobes += 1
        elif valid:
            outputs.append(word(dut.dout))
            strobes.append(cycles)
        await FallingEdge(dut.clk)

    # output m must follow clock (m + 1) * ratio after reset, the clock that
    # takes integ3 into the combs
    misplaced = sum(clock != (index + 1) * ratio for index, clock in enumerate(strobes))

    # an unknown dout or valid, or an output at another clock, counts as a
    # mismatch, never as a match
    checked = min(len(outputs), len(expected))
    mismatches = sum(got != want for got, want in zip(outputs, expected))
    mismatches += abs(len(outputs) - len(expected)) + unknown_strobes + misplaced

    first = next((index for index, (got, want) in enumerate(zip(outputs, expected)) if got != want), None)
    result = {"ratio": ratio, "bits": len(bits), "cycles": cycles, "expected": len(expected), "received": len(outputs),
              "misplaced": misplaced,
              "checked": checked, "mismatches": mismatches, "first_mismatch": first,
              "full_scale": expected.count(ratio ** 3)}
    if first is not None:
        result["first_values"] = [outputs[first], expected[first]]
    with open(os.environ["DECIMATOR_RESULT"], "w") as file:
        json.dump(result, file)
