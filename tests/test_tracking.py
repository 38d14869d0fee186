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
        self.assertAlmostEqual(tracking.tracked_code(100, 1000.0, 1000.0, 3000.0), 100.0)

    def test_slower(self):
        print("tracking: a ring 10 % slower lowers the code")
        self.assertAlmostEqual(tracking.tracked_code(100, 1100.0, 1000.0, 3000.0), 227.5 / 1.1 - 127.5)

    def test_faster(self):
        print("tracking: a ring 10 % faster raises the code")
        self.assertAlmostEqual(tracking.tracked_code(100, 900.0, 1000.0, 3000.0), 227.5 / 0.9 - 127.5)

    def test_holds_delay(self):
        print("tracking: the tracked code keeps (c + R) times the step")
        code = tracking.tracked_code(60, 1200.0, 1000.0, 3000.0)
        self.assertAlmostEqual((code + 127.5) * 1.2, 60 + 127.5)

    def test_retrain(self):
        print("tracking: a code pushed past 255 asks for a retrain")
        self.assertEqual(tracking.target_code(250, 800.0, 1000.0, 3000.0), (round(377.5 / 0.8 - 127.5), True))
        self.assertEqual(tracking.target_code(100, 1000.0, 1000.0, 3000.0), (100, False))

    def test_two_point_scaled(self):
        print("tracking: with both ends scaled alike the two-point law equals the law")
        self.assertAlmostEqual(tracking.two_point_code(100, 1100.0, 3300.0, 1000.0, 3000.0),
                               tracking.tracked_code(100, 1100.0, 1000.0, 3000.0))

    def test_two_point_known(self):
        print("tracking: code 100 of a 1000 to 3000 ps ring moves to 91.34 when the ring runs 1050 to 3100 ps")
        self.assertAlmostEqual(tracking.two_point_code(100, 1050.0, 3100.0, 1000.0, 3000.0),
                               (1000.0 + 100 * 2000.0 / 255 - 1050.0) * 255 / 2050.0)
        self.assertAlmostEqual(tracking.two_point_code(100, 1050.0, 3100.0, 1000.0, 3000.0), 91.3414634, places=6)

    def test_two_point_swapped(self):
        print("tracking: swapped ends of the ring now fail")
        with self.assertRaises(ValueError):
            tracking.two_point_code(100, 3100.0, 1050.0, 1000.0, 3000.0)

    def test_bad_period(self):
        print("tracking: a ring that did not run fails")
        with self.assertRaises(ValueError):
            tracking.tracked_code(100, 0.0, 1000.0, 3000.0)


if __name__ == "__main__":
    unittest.main()
