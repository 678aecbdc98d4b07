# Usage: python3 bench/calibration_test.py RUN_FOLDER ROOT

import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

PERIOD_NS = 976.5625
CYCLES = 2 * 6 * (32 + 4096)


def offsets_mv():
    """Injected offsets by rule: both ends of the trim span, half a step past each, and a
    sweep across it in 0.23 mV steps, which fall at every fraction of the 0.25 mV step."""
    ends = [-7.75, 8.0, -8.0, 8.25]
    sweep = [round(-8.1 + 0.23 * k, 4) for k in range(71)]
    return ends + sweep


@cocotb.test()
async def calibrate(dut):
    folder = Path(os.environ["CALIBRATION_FOLDER"])
    offsets = offsets_mv()
    dut.start.value = 0
    dut.range_sel.value = 0
    with open(folder / "landings.txt", "w") as landings:
        # The 40 mV range takes the sweep forwards, the 160 mV range backwards, so each
        # calibration sees offsets of different size on its two ranges.
        for index, offset40 in enumerate(offsets):
            offset160 = offsets[len(offsets) - 1 - index]
            dut.offset40_nv.value = round(offset40 * 1e6)
            dut.offset160_nv.value = round(offset160 * 1e6)
            dut.rst_n.value = 0
            await Timer(3 * PERIOD_NS, unit="ns", round_mode="round")
            dut.rst_n.value = 1
            await Timer(3 * PERIOD_NS, unit="ns", round_mode="round")
            dut.start.value = 1
            await Timer(2 * PERIOD_NS, unit="ns", round_mode="round")
            dut.start.value = 0
            await Timer((CYCLES + 8) * PERIOD_NS, unit="ns", round_mode="round")
            assert int(dut.done.value) == 1, f"no done {CYCLES + 10} cycles after start"
            assert int(dut.busy.value) == 0, "still busy after done"
            dut.range_sel.value = 0
            await Timer(1, unit="ns", round_mode="round")
            code40 = int(dut.trim.value)
            dut.range_sel.value = 1
            await Timer(1, unit="ns", round_mode="round")
            code160 = int(dut.trim.value)
            landings.write(f"40 {offset40} {code40}\n160 {offset160} {code160}\n")
            landings.flush()
        landings.write(f"end {len(offsets)}\n")


def main():
    from cocotb_tools.runner import get_runner

    folder = Path(sys.argv[1]).resolve()
    root = Path(sys.argv[2]).resolve()
    runner = get_runner("icarus")
    runner.build(
        sources=[root / "model" / "redzo_mod.sv", root / "rtl" / "redzo_cal.sv",
                 root / "bench" / "calibration_top.sv"],
        hdl_toplevel="calibration_top",
        includes=[folder],
        build_args=["-g2012"],
        build_dir=folder / "build",
        always=True,
    )
    results = runner.test(
        hdl_toplevel="calibration_top",
        test_module="calibration_test",
        test_dir=root / "bench",
        build_dir=folder / "build",
        extra_env={"CALIBRATION_FOLDER": str(folder)},
        results_xml=str(folder / "results.xml"),
        seed=1,
    )
    from cocotb_tools.check_results import get_results
    total, failed = get_results(results)
    if total == 0 or failed:
        print(f"calibration: {failed} of {total} cocotb tests failed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
