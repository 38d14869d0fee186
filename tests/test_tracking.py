"""Strobe tracking law tests"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import tracking  # noqa: E402


class TrackingLaw(unittest.TestCase):
    def test_offset_known(self):
        print("tracking: R from ring periods of 1000 and 3000 ps")
        self.assertAlmostEqual(tracking.offset_steps(1000.0, 3000.0), 127.5)

    def test_offset_swapped(self):
        print("tracking: swapped ring periods fail")
        with self.assertRaises(ValueError):
            tracking.offset_steps(3000.0, 1000.0)

    def test_unchanged(self):
        print("tracking: an unchanged ring keeps the code")
        self.assertAlmostEqual(tracking.tracked_code(100, 1000.0, 3000.0, 1000.0, 3000.0), 100.0)

    def test_scaled_slower(self):
        print("tracking: a ring 10 % slower at both ends lowers the code as (c + R) / 1.1 - R")
        self.assertAlmostEqual(tracking.tracked_code(100, 1100.0, 3300.0, 1000.0, 3000.0), 227.5 / 1.1 - 127.5)

    def test_scaled_faster(self):
        print("tracking: a ring 10 % faster at both ends raises the code as (c + R) / 0.9 - R")
        self.assertAlmostEqual(tracking.tracked_code(100, 900.0, 2700.0, 1000.0, 3000.0), 227.5 / 0.9 - 127.5)

    def test_known(self):
        print("tracking: code 100 of a 1000 to 3000 ps ring moves to 91.34 when the ring runs 1050 to 3100 ps")
        self.assertAlmostEqual(tracking.tracked_code(100, 1050.0, 3100.0, 1000.0, 3000.0),
                               (1000.0 + 100 * 2000.0 / 255 - 1050.0) * 255 / 2050.0)
        self.assertAlmostEqual(tracking.tracked_code(100, 1050.0, 3100.0, 1000.0, 3000.0), 91.3414634, places=6)

    def test_slower_end(self):
        print("tracking: a slower code-255 end alone lowers code 100 to 66.67")
        self.assertAlmostEqual(tracking.tracked_code(100, 1000.0, 4000.0, 1000.0, 3000.0), 200.0 / 3)

    def test_holds_period(self):
        print("tracking: the ring period at the tracked code now equals the trained code's at training")
        code = tracking.tracked_code(60, 1200.0, 3300.0, 1000.0, 3000.0)
        self.assertAlmostEqual(1200.0 + code * 2100.0 / 255, 1000.0 + 60 * 2000.0 / 255)

    def test_retrain(self):
        print("tracking: a code pushed past 255 asks for a retrain")
        self.assertEqual(tracking.target_code(250, 800.0, 2400.0, 1000.0, 3000.0),
                         (round(377.5 / 0.8 - 127.5), True))
        self.assertEqual(tracking.target_code(100, 1000.0, 3000.0, 1000.0, 3000.0), (100, False))

    def test_swapped_now(self):
        print("tracking: swapped ends of the ring now fail")
        with self.assertRaises(ValueError):
            tracking.tracked_code(100, 3100.0, 1050.0, 1000.0, 3000.0)

    def test_stopped(self):
        print("tracking: a ring that did not run fails")
        with self.assertRaises(ValueError):
            tracking.tracked_code(100, 0.0, 3000.0, 1000.0, 3000.0)

    def test_code0_law(self):
        print("tracking: the code-0 ring alone 10 % slower lowers the code as (c + R) / 1.1 - R")
        self.assertAlmostEqual(tracking.code0_law_code(100, 1100.0, 1000.0, 3000.0), 227.5 / 1.1 - 127.5)
        self.assertAlmostEqual(tracking.code0_law_code(100, 900.0, 1000.0, 3000.0), 227.5 / 0.9 - 127.5)

    def test_code0_law_scaled(self):
        print("tracking: with both ends scaled alike the law equals the code-0 ring's")
        self.assertAlmostEqual(tracking.tracked_code(100, 1100.0, 3300.0, 1000.0, 3000.0),
                               tracking.code0_law_code(100, 1100.0, 1000.0, 3000.0))

    def test_code0_law_stopped(self):
        print("tracking: a code-0 ring that did not run fails")
        with self.assertRaises(ValueError):
            tracking.code0_law_code(100, 0.0, 1000.0, 3000.0)


if __name__ == "__main__":
    unittest.main()
