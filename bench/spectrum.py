import argparse
import sys

import numpy as np

# 7-term Blackman-Harris, sidelobes near -180 dB. A 4-term window's -92 dB sidelobes sit
# far above a 1-bit loop's in-band floor (below -140 dBFS a bin over most of a 1 kHz band
# at 2^18 points), so any tone off a bin, such as an idle tone, would leak in through them.
WINDOW_TERMS = (
    0.27105140069342,
    0.43329793923448,
    0.21812299954311,
    0.06592544638803,
    0.01081174209837,
    0.00077658482522,
    0.00001388721735,
)
LOBE = len(WINDOW_TERMS)        # main-lobe half-width, bins
GAP = 3                         # noise bins between the DC and signal lobes
MINIMUM_BAND_BINS = 32
SIGNAL_OVER_FLOOR = 10.0        # lobe power over the floor in the same bins
COHERENCE = 1e-3                # largest distance of the signal from a bin, bins


class SpectrumError(Exception):
    pass


def read_bits(path):
    try:
        with open(path, "rb") as file:
            raw = file.read()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")
    if not raw:
        raise SpectrumError(f"{path} is empty")

    # One bit a line, so on a good file characters alternate with newlines.
    if not raw.endswith(b"\n"):
        raw += b"\n"
    data = np.frombuffer(raw, dtype=np.uint8)
    if data.size % 2 == 0:
        characters = data[0::2]
        good = ((characters == ord("0")) | (characters == ord("1"))) & (data[1::2] == ord("\n"))
        if good.all():
            return 2.0 * (characters == ord("1")) - 1.0
    for number, line in enumerate(raw.split(b"\n")[:-1], 1):
        if line not in (b"0", b"1"):
            raise SpectrumError(f"{path}: line {number} is not a bit (0 or 1): {line[:40]!r}")
    raise SpectrumError(f"{path}: unreadable bit file")


def window(length):
    phase = 2.0 * np.pi * np.arange(length) / length
    return sum((-1) ** i * term * np.cos(i * phase) for i, term in enumerate(WINDOW_TERMS))


def signal_bin(length, rate, signal):
    position = signal * length / rate
    nearest = int(round(position))
    if abs(position - nearest) > COHERENCE:
        raise SpectrumError(
            f"signal at {signal} Hz is not on a bin of this record ({position:.4f} bins); "
            f"give it a whole number of cycles in {length} samples")
    return nearest


def band_bins(length, rate, band):
    if band <= 0.0 or band > rate / 2.0:
        raise SpectrumError(f"band edge {band} Hz is not between 0 and Nyquist ({rate / 2.0} Hz)")
    edge = int(np.floor(band * length / rate + 1e-9))
    if edge < MINIMUM_BAND_BINS:
        raise SpectrumError(
            f"record of {length} samples is too short: the band holds {edge} bins, "
            f"at least {MINIMUM_BAND_BINS} are needed")
    return edge


def power_spectrum(samples):
    weights = window(samples.size)
    return np.abs(np.fft.rfft(samples * weights)) ** 2, weights


def sndr(samples, rate, band, signal):
    """SNDR in dB of the tone at `signal` Hz over DC to `band` Hz, harmonics included."""
    length = samples.size
    edge = band_bins(length, rate, band)
    tone = signal_bin(length, rate, signal)
    if tone - LOBE <= LOBE + GAP:
        raise SpectrumError(
            f"signal at bin {tone} is too close to the DC lobe (bins 0 to {LOBE}); "
            f"it needs bin {2 * LOBE + GAP + 1} or more")
    if tone + LOBE > edge:
        raise SpectrumError(f"signal lobe (bins {tone - LOBE} to {tone + LOBE}) runs past the band edge (bin {edge})")

    power, _ = power_spectrum(samples)
    signal_bins = np.arange(tone - LOBE, tone + LOBE + 1)
    noise_bins = np.arange(LOBE + 1, edge + 1)
    noise_bins = noise_bins[np.abs(noise_bins - tone) > LOBE]
    signal_power = power[signal_bins].sum()

    # A bin of windowed noise has an exponential distribution, so its median over ln 2 is
    # the floor, and the median keeps harmonics out of it.
    floor = np.median(power[noise_bins]) / np.log(2.0)

    peak = LOBE + 1 + int(np.argmax(power[LOBE + 1:edge + 1]))
    if abs(peak - tone) > LOBE:
        raise SpectrumError(f"the largest in-band tone is at bin {peak}, not at the signal's bin {tone}")
    if signal_power < SIGNAL_OVER_FLOOR * floor * signal_bins.size:
        raise SpectrumError("the signal's bins hold no power above the noise floor")

    # Fill the bins under the DC and signal lobes at the floor, so the noise is reckoned
    # from DC to the band edge and each tone is counted once. The floor lies above the
    # low-frequency bins of shaped noise, so the fill overstates the noise there.
    noise_power = power[noise_bins].sum() + floor * (band * length / rate - noise_bins.size)
    return 10.0 * np.log10(signal_power / noise_power)


def dbfs_spectrum(samples, rate):
    """Frequency (Hz) and level (dBFS a bin, a full-scale sine at 0 dBFS) up to Nyquist."""
    power, weights = power_spectrum(samples)
    full_scale = (weights.sum() / 2.0) ** 2
    frequency = np.arange(power.size) * rate / samples.size
    return frequency, 10.0 * np.log10(np.maximum(power / full_scale, 1e-30))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR of a 1-bit record with a sine input")
    parser.add_argument("bits", help="bit file, one 0 or 1 a line")
    parser.add_argument("--rate", type=float, required=True, help="sample rate, Hz")
    parser.add_argument("--band", type=float, required=True, help="band edge, Hz")
    parser.add_argument("--signal", type=float, required=True, help="signal frequency, Hz")
    parser.add_argument("--plot-data", help="file for frequency (Hz) and dBFS columns")
    options = parser.parse_args(arguments)

    try:
        samples = read_bits(options.bits)
        figure = sndr(samples, options.rate, options.band, options.signal)
        if options.plot_data:
            frequency, level = dbfs_spectrum(samples, options.rate)
            weights = window(samples.size)
            bandwidth = samples.size * np.sum(weights ** 2) / np.sum(weights) ** 2
            np.savetxt(options.plot_data, np.column_stack((frequency, level)), fmt="%.6g",
                       header=f"frequency_hz dbfs (noise bandwidth {bandwidth:.3f} bins)")
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
