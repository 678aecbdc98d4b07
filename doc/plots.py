import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt"
SPAN_MV = 160
SWEEP_POINTS = 81
# The modulator job's runs of half a period CLK low, by fraction of full scale
TRANSFER_POINTS = ("point_0.5", "point_-0.5", "point_0.75", "point_-0.75", "point_1.0", "point_-1.0")
MEASURED_CYCLES = 256
BAND_HZ = 1000.0
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# INPUTS
def run_folder(build, bench, span):
    parent = Path(build) / f"redzo.sim.{bench}" / "spec" / bench
    name = rf"{CORNER}_span_{SPAN_MV}(\.0+)?" if span else CORNER
    found = sorted(p for p in parent.glob(f"{CORNER}*") if p.is_dir() and re.fullmatch(name, p.name))
    where = f" --at span={SPAN_MV}" if span else ""
    if not found:
        raise PlotError(f"no {bench} run at {CORNER}{f' on the {SPAN_MV} mV range' if span else ''} under {parent}; "
                        f"run: signoff sim signoff/redzo.toml {bench} --corner {CORNER}{where}")
    if len(found) > 1:
        raise PlotError(f"more than one {bench} run folder: {', '.join(p.name for p in found)}")
    return found[0]


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not text")


# A header line starting with the column names (ngspice wrdata, or '#' and names), then numbers.
def read_table(path, columns):
    lines = read_text(path).splitlines()
    if not lines or lines[0].lstrip("#").split()[:len(columns)] != columns:
        raise PlotError(f"{path}: header is not the columns {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != len(columns):
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}, line {number}: {line.strip()[:60]!r} is not {len(columns)} numbers")
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    table = np.array(rows).T
    if not np.isfinite(table).all():
        raise PlotError(f"{path} holds a value that is not finite")
    if not (np.diff(table[0]) > 0).all():
        raise PlotError(f"{path}: the first column does not ascend")
    return table


def figure(text, name, path):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise PlotError(f"{path} prints no number for {name}")


# The ota1 bench logs the 160 mV range first, then the 40 mV range.
def range_block(text, path):
    match = re.search(rf"^range {SPAN_MV}$(.*?)(?=^range |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise PlotError(f"{path} has no block for the {SPAN_MV} mV range")
    return match.group(1)


def ota1_loop(build):
    folder = run_folder(build, "ota1", span=False)
    frequency, gain, phase = read_table(folder / "ota1_loop.txt", ["frequency", "tdm_db", "tdm_ph"])
    log = folder / "run.log"
    block = range_block(read_text(log), log)
    margin = figure(block, "pm_deg", log)
    match = re.search(r"^loop crossings (\S+) MHz differential", block, re.MULTILINE)
    try:
        crossing = 1e6 * float(match.group(1))
    except (AttributeError, ValueError):
        raise PlotError(f"{log} prints no differential loop crossing")
    return frequency, gain, phase, crossing, margin


def noise_density(build):
    folder = run_folder(build, "noise", span=True)
    return read_table(folder / "noise_density.txt", ["frequency", "inoise_spectrum"])


def model_spectrum(build):
    folder = run_folder(build, "model_sndr", span=False)
    frequency, level = read_table(folder / "sine" / "spectrum.txt", ["frequency_hz", "dbfs"])
    log = folder / "command.log"
    text = read_text(log)
    return frequency, level, figure(text, "sndr_db", log), figure(text, "signal_mv", log)


# run point_0.5: vin 80.0 mV, code 32, low 0.5: 0.39 density, 79.07 mV recovered, 79.01 mV applied, 108 s
# Only "run point_" lines are points: the duty_ runs (CLK low 0.499), the raw run and the
# "model point_" lines are not on the curve.
POINT = re.compile(r"run (point_\S+): vin \S+ mV, code (\d+), low (\S+): \S+ density, "
                   r"(\S+) mV recovered, (\S+) mV applied, \S+ s")


def transistor_points(build):
    folder = run_folder(build, "modulator", span=True)
    log = folder / "command.log"
    text = read_text(log)
    code = figure(text, "trim_code", log)
    if not np.isfinite(code) or code != int(code) or not 0 <= code <= 63:
        raise PlotError(f"{log}: trim code {code} is not 0 to 63")
    points = {}
    for line in text.splitlines():
        if not line.startswith("run point_"):
            continue
        shown = line.strip()[:80]
        match = POINT.fullmatch(line.strip())
        try:
            name, run_code, low = match.group(1), int(match.group(2)), float(match.group(3))
            point = (float(match.group(5)), float(match.group(4)))
        except (AttributeError, ValueError):
            raise PlotError(f"{log}: garbled point line {shown!r}")
        if not all(np.isfinite(point)):
            raise PlotError(f"{log}: point line {shown!r} is not finite")
        if name not in TRANSFER_POINTS:
            raise PlotError(f"{log}: point line {shown!r} is none of {', '.join(TRANSFER_POINTS)}")
        if name in points:
            raise PlotError(f"{log}: second line for {name}")
        if low != 0.5:
            raise PlotError(f"{log}: point line {shown!r} is not at CLK low 0.5")
        if run_code != code:
            raise PlotError(f"{log}: point line {shown!r} is not at trim code {int(code)}")
        points[name] = point
    if len(points) != len(TRANSFER_POINTS):
        raise PlotError(f"{log} has {len(points)} point lines, not {len(TRANSFER_POINTS)}")
    # Runs end in any order; the curve takes them by applied input.
    applied, recovered = np.array(sorted(points.values(), key=lambda point: point[0])).T
    return applied, recovered, int(code)


# The model at each input, on the transistors' trim code, from the testbench that the
# modulator job compiles; density and recovered input from bench/measure.tcl, as that job
# reckons them.
def model_sweep(build, code):
    folder = run_folder(build, "modulator", span=True) / "model"
    if not (folder / "model_dc.vvp").is_file():
        raise PlotError(f"no {folder / 'model_dc.vvp'}; "
                        f"run: signoff sim signoff/redzo.toml modulator --corner {CORNER} --at span={SPAN_MV}")
    applied = np.linspace(-SPAN_MV, SPAN_MV, SWEEP_POINTS)
    streams = []
    for vin in applied:
        command = ["vvp", "-n", "model_dc.vvp", f"+vin={vin / 1000.0:.9g}", f"+code={code}", "+range_160=1"]
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise PlotError(f"'{' '.join(command)}' in {folder}: {error}")
        match = re.search(r"^bits ([01]+)$", result.stdout, re.MULTILINE)
        if result.returncode != 0 or not match or len(match.group(1)) != MEASURED_CYCLES:
            raise PlotError(f"'{' '.join(command)}' in {folder} gave no {MEASURED_CYCLES} bits "
                            f"(exit {result.returncode}): {(result.stdout + result.stderr)[-300:]}")
        streams.append(match.group(1))
    script = (f"source {{{ROOT / 'bench' / 'measure.tcl'}}}\n"
              f"foreach bits {{{' '.join(streams)}}} {{\n"
              f"    puts [measure::recovered_mv [measure::density [split $bits {{}}]] {SPAN_MV}]\n"
              "}\n")
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PlotError(f"tclsh with bench/measure.tcl: {error}")
    try:
        if result.returncode != 0:
            raise ValueError
        recovered = np.array([float(line) for line in result.stdout.split()])
    except ValueError:
        raise PlotError(f"tclsh with bench/measure.tcl failed: {(result.stdout + result.stderr)[-300:]}")
    if recovered.size != SWEEP_POINTS:
        raise PlotError(f"tclsh gave {recovered.size} recovered inputs, not {SWEEP_POINTS}")
    return applied, recovered


# PLOTS
def axes_style(axes):
    axes.grid(True, which="major", alpha=0.6)
    axes.grid(True, which="minor", alpha=0.2)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


def plot_loop(data, path):
    frequency, gain, phase, crossing, margin = data
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    top.semilogx(frequency, gain, color="C0")
    top.axhline(0.0, color="black", linewidth=0.8)
    top.plot(crossing, 0.0, "o", color="C3", label=f"0 dB at {crossing / 1e6:.1f} MHz")
    top.set_ylabel("Loop gain (dB)")
    top.legend(loc="lower left")
    top.set_title(f"OTA1 differential loop gain, extracted core, {CORNER}, {SPAN_MV} mV range", fontsize=10)
    bottom.semilogx(frequency, phase, color="C1")
    bottom.axhline(-180.0, color="black", linewidth=0.8)
    bottom.vlines(crossing, -180.0, margin - 180.0, color="C3", linewidth=2,
                  label=f"phase margin {margin:.1f} deg")
    bottom.plot(crossing, margin - 180.0, "o", color="C3")
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.set_ylim(-360, 90)
    bottom.set_yticks(np.arange(-360, 91, 90))
    bottom.legend(loc="lower left")
    for axes in (top, bottom):
        axes.axvline(crossing, color="C3", linestyle="--", linewidth=0.8)
        axes.set_xlim(1.0, 1e10)
        axes_style(axes)
    save(fig, path)


def plot_noise(data, path):
    frequency, density = data
    fig, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, 1e9 * density, color="C0")
    axes.set_xlim(10.0, 1000.0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(r"Input-referred noise (nV/$\sqrt{\mathrm{Hz}}$)")
    axes.set_title(f"Input-referred noise density, .noise estimate on the extracted core\n"
                   f"{CORNER}, {SPAN_MV} mV range, DAC held in return-to-zero", fontsize=10)
    axes_style(axes)
    save(fig, path)


def plot_spectrum(data, path):
    frequency, level, sndr, signal = data
    keep = frequency > 0
    fig, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[keep], level[keep], color="C0", linewidth=0.4,
                  label=f"{signal:.0f} mV sine, SNDR {sndr:.1f} dB in band")
    axes.axvline(BAND_HZ, color="C3", linestyle="--", linewidth=1.0, label="band edge 1 kHz")
    axes.set_xlim(10.0, frequency[-1])
    axes.set_ylim(-160, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBFS a bin)")
    axes.set_title(f"Model output spectrum, parameters from {CORNER} block simulations", fontsize=10)
    axes.legend(loc="upper center", bbox_to_anchor=(0.62, 1.0))
    axes_style(axes)
    save(fig, path)


def plot_transfer(points, sweep, path):
    applied, recovered, code = points
    model_applied, model_recovered = sweep
    fig, axes = plt.subplots(figsize=SIZE)
    axes.plot(model_applied, 100.0 * (model_recovered - model_applied) / SPAN_MV, "-", color="C0",
              marker=".", markersize=3, linewidth=0.8, label=f"model, {SWEEP_POINTS} points")
    axes.plot(applied, 100.0 * (recovered - applied) / SPAN_MV, "s", color="C3", markersize=7,
              label="transistors, extracted core")
    axes.axhline(0.0, color="black", linewidth=0.8)
    axes.set_xlim(-SPAN_MV * 1.05, SPAN_MV * 1.05)
    axes.set_xlabel("Applied input (mV)")
    axes.set_ylabel("Recovered - applied (% of full scale)")
    axes.set_title(f"Recovered-input error, {SPAN_MV} mV range, {CORNER}, trim code {code}", fontsize=10)
    axes.legend(loc="best")
    axes_style(axes)
    save(fig, path)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 doc/plots.py BUILD_SIGNOFF_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    build, doc = Path(arguments[0]), Path(arguments[1])
    try:
        if not doc.is_dir():
            raise PlotError(f"no folder {doc}")
        # Every input is read before any plot is drawn.
        loop = ota1_loop(build)
        noise = noise_density(build)
        spectrum = model_spectrum(build)
        points = transistor_points(build)
        sweep = model_sweep(build, points[2])
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    plot_loop(loop, doc / "ota1_loop.png")
    plot_noise(noise, doc / "noise_density.png")
    plot_spectrum(spectrum, doc / "model_spectrum.png")
    plot_transfer(points, sweep, doc / "transfer.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
