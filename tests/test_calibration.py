import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import calibration_test  # noqa: E402

SHARES = calibration_test.SHARES


def share_text(share, count, skip=None, code=lambda index: 32 + index % 3):
    """Landings of one share as calibration_test writes them."""
    indices = [index for index in range(share, count, SHARES) if index != skip]
    rows = [f"{index} 40 {0.1 * index:.1f} {code(index)}\n{index} 160 {-0.1 * index:.1f} {code(index) + 1}\n"
            for index in indices]
    return "".join(rows) + f"end {len(indices)}\n"


class MergeLandings(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def write_shares(self, count, changes=None):
        for share in range(SHARES):
            text = (changes or {}).get(share, share_text(share, count))
            (self.folder / f"landings_{share}.txt").write_text(text)

    def test_order_of_offsets(self):
        """Lines come back in the order of the offsets, both ranges of one offset together."""
        self.write_shares(12)
        calibration_test.merge_landings(self.folder, 12)
        lines = (self.folder / "landings.txt").read_text().splitlines()
        self.assertEqual(len(lines), 25)
        self.assertEqual(lines[0], "40 0.0 32")
        self.assertEqual(lines[1], "160 -0.0 33")
        self.assertEqual(lines[14], "40 0.7 33")
        self.assertEqual(lines[15], "160 -0.7 34")
        self.assertEqual(lines[-1], "end 12")

    def test_share_cut_short(self):
        """A share without its end line fails."""
        self.write_shares(12, {2: share_text(2, 12).rsplit("end", 1)[0]})
        with self.assertRaisesRegex(ValueError, "cut short"):
            calibration_test.merge_landings(self.folder, 12)

    def test_share_missing_offset(self):
        """A share that left an offset out fails, even with an end line that agrees."""
        self.write_shares(12, {1: share_text(1, 12, skip=6)})
        with self.assertRaisesRegex(ValueError, "cut short|do not hold"):
            calibration_test.merge_landings(self.folder, 12)

    def test_share_garbled(self):
        """A line without its index, or with another share's index, fails."""
        self.write_shares(12, {0: share_text(0, 12).replace("0 40 0.0", "40 0.0", 1)})
        with self.assertRaisesRegex(ValueError, "garbled"):
            calibration_test.merge_landings(self.folder, 12)
        self.write_shares(12, {3: share_text(3, 12).replace("3 40", "4 40", 1)})
        with self.assertRaisesRegex(ValueError, "garbled"):
            calibration_test.merge_landings(self.folder, 12)

    def test_share_missing_file(self):
        """A share that wrote no file fails."""
        self.write_shares(12)
        (self.folder / "landings_4.txt").unlink()
        with self.assertRaises(FileNotFoundError):
            calibration_test.merge_landings(self.folder, 12)


if __name__ == "__main__":
    unittest.main()
