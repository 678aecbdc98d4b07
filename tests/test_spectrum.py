import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "spectrum.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import spectrum  # noqa: E402

RATE = 1024000.0
BAND = 1000.0
LENGTH = 2 ** 16
CYCLES = 19                             # odd, so the record holds no repeat
SIGNAL = CYCLES * RATE / LENGTH         # 296.875 Hz


def sine(amplitude, cycles=CYCLES, length=LENGTH):
    return amplitude * np.sin(2.0 * np.pi * cycles * np.arange(length) / length + 0.3)


def white(rms, seed=1, length=LENGTH):
    return np.random.default_rng(seed).normal(0.0, rms, length)


def expected_snr(amplitude, rms, band, rate=RATE):
    return 10.0 * np.log10(amplitude ** 2 / 2.0 / (rms ** 2 * 2.0 * band / rate))


def ideal_loop(inputs):
    """Second-order 1-bit loop, NTF (1 - 1/z)^2, integrator gains of one half."""
    first = second = 0.0
    bits = []
    for value in inputs:
        bit = 1 if second >= 0.0 else 0
        feedback = 1.0 if bit else -1.0
        first += 0.5 * (value - feedback)
        second += 0.5 * (first - feedback)
        bits.append(bit)
    return bits


def write_bits(path, bits):
    with open(path, "w") as file:
        file.write("".join(f"{bit}\n" for bit in bits))


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=60)


def cli_arguments(path, signal=SIGNAL):
    return (path, "--rate", str(RATE), "--band", str(BAND), "--signal", repr(signal))


class KnownAnswers(unittest.TestCase):

    def test_white_noise(self):
        # A wide band gives thousands of noise bins, so the estimate's spread is 0.1 dB.
        band = RATE / 8.0
        figure = spectrum.sndr(sine(0.5) + white(1e-3), RATE, band, SIGNAL)
        self.assertAlmostEqual(figure, expected_snr(0.5, 1e-3, band), delta=0.5)

    # Listed miss. At 2^16 samples the band holds 64 bins, about 16 of them independent
    # under the window, and over seeds 0 to 199 the figure spreads by 1.3 dB (one sigma).
    # Seed 1 reads 1.7 dB low, outside the 1.5 dB allowed here.
    @unittest.expectedFailure
    def test_white_noise_in_band(self):
        figure = spectrum.sndr(sine(0.5) + white(1e-4), RATE, BAND, SIGNAL)
        self.assertAlmostEqual(figure, expected_snr(0.5, 1e-4, BAND), delta=1.5)

    def test_white_noise_in_band_average(self):
        # Power mean over 64 records, so the spread falls to about 0.2 dB.
        figures = [spectrum.sndr(sine(0.5) + white(1e-4, seed), RATE, BAND, SIGNAL) for seed in range(64)]
        mean = -10.0 * np.log10(np.mean(10.0 ** (-np.array(figures) / 10.0)))
        self.assertAlmostEqual(mean, expected_snr(0.5, 1e-4, BAND), delta=0.5)

    def test_half_amplitude(self):
        noise = white(1e-4)
        full = spectrum.sndr(sine(0.5) + noise, RATE, BAND, SIGNAL)
        half = spectrum.sndr(sine(0.25) + noise, RATE, BAND, SIGNAL)
        self.assertAlmostEqual(full - half, 6.02, delta=0.1)

    def test_second_harmonic(self):
        band = RATE / 8.0
        harmonic = 0.5 * 10.0 ** (-60.0 / 20.0)
        samples = sine(0.5) + sine(harmonic, 2 * CYCLES) + white(1e-3)
        noise = 10.0 ** (-expected_snr(0.5, 1e-3, band) / 10.0)
        expected = -10.0 * np.log10(noise + 10.0 ** (-60.0 / 10.0))
        figure = spectrum.sndr(samples, RATE, band, SIGNAL)
        self.assertAlmostEqual(figure, expected, delta=0.3)

    def test_bits_map_to_signs(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bits.txt")
            write_bits(path, [1, 0, 0, 1, 1])
            np.testing.assert_array_equal(spectrum.read_bits(path), [1.0, -1.0, -1.0, 1.0, 1.0])

    def test_full_scale_level(self):
        frequency, level = spectrum.dbfs_spectrum(sine(1.0), RATE)
        self.assertAlmostEqual(frequency[CYCLES], SIGNAL)
        self.assertAlmostEqual(level[CYCLES], 0.0, delta=0.01)
        frequency, level = spectrum.dbfs_spectrum(sine(0.5), RATE)
        self.assertAlmostEqual(level[CYCLES], -6.02, delta=0.01)


class SignalPlacement(unittest.TestCase):

    def test_wrong_signal_bin(self):
        samples = sine(0.5) + white(1e-4)
        with self.assertRaisesRegex(spectrum.SpectrumError, "largest in-band tone"):
            spectrum.sndr(samples, RATE, BAND, (CYCLES + 20) * RATE / LENGTH)

    def test_signal_off_bin(self):
        samples = sine(0.5) + white(1e-4)
        with self.assertRaisesRegex(spectrum.SpectrumError, "not on a bin"):
            spectrum.sndr(samples, RATE, BAND, 300.0)

    def test_no_signal(self):
        with self.assertRaisesRegex(spectrum.SpectrumError, "largest in-band tone|no power"):
            spectrum.sndr(white(1e-4), RATE, BAND, SIGNAL)

    def test_larger_tone_elsewhere(self):
        samples = sine(0.01) + sine(0.5, 3 * CYCLES) + white(1e-4)
        with self.assertRaisesRegex(spectrum.SpectrumError, "largest in-band tone"):
            spectrum.sndr(samples, RATE, BAND, SIGNAL)

    def test_signal_in_dc_lobe(self):
        with self.assertRaisesRegex(spectrum.SpectrumError, "DC lobe"):
            spectrum.sndr(sine(0.5, 10) + white(1e-4), RATE, BAND, 10 * RATE / LENGTH)

    def test_signal_past_band(self):
        with self.assertRaisesRegex(spectrum.SpectrumError, "band edge"):
            spectrum.sndr(sine(0.5, 60) + white(1e-4), RATE, BAND, 60 * RATE / LENGTH)

    def test_band_past_nyquist(self):
        with self.assertRaisesRegex(spectrum.SpectrumError, "Nyquist"):
            spectrum.sndr(sine(0.5) + white(1e-4), RATE, 0.6 * RATE, SIGNAL)


class IdealLoop(unittest.TestCase):

    def test_second_order_loop(self):
        bits = ideal_loop(sine(0.5).tolist())
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ideal.txt")
            write_bits(path, bits)
            result = run(*cli_arguments(path))
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 1)
        name, value = lines[0].split(" = ")
        self.assertEqual(name, "sndr_db")
        self.assertGreater(float(value), 100.0)
        self.assertLess(float(value), 125.0)


class BadInput(unittest.TestCase):

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, message)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(*cli_arguments(os.path.join(folder, "absent.txt")))
        self.assertFails(result, "cannot read")

    def test_empty_file(self):
        self.assertFails(run(*cli_arguments(os.path.join(CASES, "spectrum_empty.txt"))), "is empty")

    def test_garbled_file(self):
        self.assertFails(run(*cli_arguments(os.path.join(CASES, "spectrum_garbled.txt"))), "line 7 is not a bit")

    def test_short_record(self):
        self.assertFails(run(*cli_arguments(os.path.join(CASES, "spectrum_short.txt"))), "too short")

    def test_garbled_long_record(self):
        # Each record is good but for one line, so nothing else can be what fails.
        bits = [str(bit) for bit in ideal_loop(sine(0.5).tolist())]
        garbles = {"unknown": "x", "two": "2", "blank": "", "pair": "01", "return": "1\r"}
        with tempfile.TemporaryDirectory() as folder:
            for name, garble in garbles.items():
                with self.subTest(name):
                    path = os.path.join(folder, f"{name}.txt")
                    with open(path, "w") as file:
                        file.write("\n".join(bits[:1000] + [garble] + bits[1001:]) + "\n")
                    with self.assertRaisesRegex(spectrum.SpectrumError, "line 1001 is not a bit"):
                        spectrum.read_bits(path)


if __name__ == "__main__":
    unittest.main()
