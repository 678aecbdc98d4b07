# Usage: python3 bench/calibration_test.py RUN_FOLDER ROOT [SHARE]

import os
import subprocess
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

PERIOD_NS = 976.5625
CYCLES = 2 * 6 * (32 + 4096)
# Calibrations run in this many Icarus processes at once, each taking every SHARES-th offset.
SHARES = 5


def offsets_mv():
    """Injected offsets by rule: both ends of the trim span, half a step past each, and a
    sweep across it in 0.23 mV steps, which fall at every fraction of the 0.25 mV step."""
    ends = [-7.75, 8.0, -8.0, 8.25]
    sweep = [round(-8.1 + 0.23 * k, 4) for k in range(71)]
    return ends + sweep


@cocotb.test()
async def calibrate(dut):
    folder = Path(os.environ["CALIBRATION_FOLDER"])
    share = int(os.environ["CALIBRATION_SHARE"])
    offsets = offsets_mv()
    mine = [index for index in range(len(offsets)) if index % SHARES == share]
    dut.start.value = 0
    dut.range_sel.value = 0
    with open(folder / f"landings_{share}.txt", "w") as landings:
        # The 40 mV range takes the sweep forwards, the 160 mV range backwards, so each
        # calibration sees offsets of different size on its two ranges.
        for index in mine:
            offset40 = offsets[index]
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
            landings.write(f"{index} 40 {offset40} {code40}\n{index} 160 {offset160} {code160}\n")
            landings.flush()
        landings.write(f"end {len(mine)}\n")


def merge_landings(folder, count):
    """The shares' landings in the order of the offsets, as landings.txt with its end line.
    A share that is cut short, garbled or missing an offset fails."""
    lines = {}
    for share in range(SHARES):
        path = folder / f"landings_{share}.txt"
        rows = path.read_text().splitlines()
        expected = len(range(share, count, SHARES))
        if not rows or rows[-1] != f"end {expected}" or len(rows) != 2 * expected + 1:
            raise ValueError(f"{path} is cut short or garbled")
        for row in rows[:-1]:
            fields = row.split()
            if len(fields) != 4 or not fields[0].isdigit() or int(fields[0]) % SHARES != share:
                raise ValueError(f"{path}: line '{row}' is garbled")
            lines.setdefault(int(fields[0]), []).append(" ".join(fields[1:]))
    if sorted(lines) != list(range(count)) or any(len(pair) != 2 for pair in lines.values()):
        raise ValueError(f"the shares under {folder} do not hold each of {count} offsets once")
    text = "".join(f"{row}\n" for index in range(count) for row in lines[index])
    (folder / "landings.txt").write_text(text + f"end {count}\n")


def run_share(folder, root, share):
    from cocotb_tools.runner import get_runner
    from cocotb_tools.check_results import get_results

    runner = get_runner("icarus")
    # A runner that did not build knows no sources, so it is told the language.
    results = runner.test(
        hdl_toplevel="calibration_top",
        hdl_toplevel_lang="verilog",
        test_module="calibration_test",
        test_dir=root / "bench",
        build_dir=folder / "build",
        extra_env={"CALIBRATION_FOLDER": str(folder), "CALIBRATION_SHARE": str(share)},
        results_xml=str(folder / f"results_{share}.xml"),
        seed=1,
    )
    total, failed = get_results(results)
    if total == 0 or failed:
        print(f"calibration share {share}: {failed} of {total} cocotb tests failed", file=sys.stderr)
        sys.exit(1)


def main():
    folder = Path(sys.argv[1]).resolve()
    root = Path(sys.argv[2]).resolve()
    if len(sys.argv) == 4:
        run_share(folder, root, int(sys.argv[3]))
        return

    from cocotb_tools.runner import get_runner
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
    shares = []
    for share in range(SHARES):
        log = open(folder / f"share_{share}.log", "w")
        shares.append((share, log, subprocess.Popen(
            [sys.executable, __file__, str(folder), str(root), str(share)], stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for share, log, process in shares:
        if process.wait() != 0:
            failed.append(share)
        log.close()
    if failed:
        for share in failed:
            print((folder / f"share_{share}.log").read_text()[-2000:], file=sys.stderr)
        print(f"calibration: shares {failed} failed", file=sys.stderr)
        sys.exit(1)
    merge_landings(folder, len(offsets_mv()))


if __name__ == "__main__":
    main()
