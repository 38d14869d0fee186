"""Front-end file and best strobe instant tests"""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import frontend, reicoil_model as model  # noqa: E402
from tests.test_model import UI, blocks_text, box  # noqa: E402


def triangle(peak_time, half_width, height, length=1000):
    """A pulse on the block responses' 5 ps step, rising and falling linearly around peak_time."""
    time = np.arange(length) * model.STEP
    return height * np.clip(1 - np.abs(time - peak_time) / half_width, 0, None)


def read_keys(path):
    keys = {}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            keys[words[0]] = words[1:]
    return keys


class FrontEndFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name) / "frontend.txt"
        blocks_path = Path(self.folder.name) / "blocks.txt"
        blocks_path.write_text(blocks_text())
        self.blocks = model.read_blocks(blocks_path)
        self.rise = box(1e-9, 300e-12, 0.075)
        self.fall = -box(1e-9, 300e-12, 0.070)
        self.pairs = (box(1e-9 + UI, 300e-12, 0.010), -box(1e-9 + UI, 300e-12, 0.012))
        period = int(round(2 * UI / model.STEP))
        self.toggle = np.where(np.arange(period) < period // 2, 0.004, -0.003)

    def write(self, **changes):
        values = {"rise": self.rise, "fall": self.fall, "aggressor": 0.05 * self.rise, "pairs": self.pairs,
                  "toggle": self.toggle}
        values.update(changes)
        frontend.write(self.path, self.blocks, values["rise"], values["fall"], values["aggressor"],
                       values["pairs"], values["toggle"], model.STEP)
        return read_keys(self.path)

    def test_file_holds_every_key_as_integers(self):
        print("frontend test: every key of the front-end file, with known values")
        keys = self.write()
        self.assertEqual(set(keys), {
            "corner", "ui_ps", "step_ps", "pulse_n", "pulse_uv", "fall_uv", "pair_rise_uv", "pair_fall_uv",
            "xtalk_uv", "toggle_n", "toggle_uv", "strobe0_ps", "pair_skew_ps", "delay_ps", "noise_uv",
            "kickback_uv", "trim_lsb_uv", "trim_min", "trim_max", "threshold_code", "offset_uv", "ring_ps"})
        for key, values in keys.items():
            if key != "corner":
                self.assertTrue(all(value.lstrip("-").isdigit() for value in values), key)
        for key in ("pulse_uv", "fall_uv", "pair_rise_uv", "pair_fall_uv", "xtalk_uv"):
            self.assertEqual(len(keys[key]), int(keys["pulse_n"][0]), key)
        self.assertEqual(max(int(value) for value in keys["pulse_uv"]), 75000)
        self.assertEqual(min(int(value) for value in keys["fall_uv"]), -70000)
        self.assertEqual(max(int(value) for value in keys["pair_rise_uv"]), 10000)
        self.assertEqual(min(int(value) for value in keys["pair_fall_uv"]), -12000)
        self.assertEqual(int(keys["pair_rise_uv"][int(round((1e-9 + UI) / model.STEP)) + 1]), 10000)
        self.assertEqual(int(keys["pulse_uv"][int(round((1e-9 + UI) / model.STEP)) + 1]), 0)
        self.assertEqual(int(keys["noise_uv"][0]), 1000)
        self.assertEqual(int(keys["pair_skew_ps"][0]), -20)
        self.assertEqual(len(keys["offset_uv"]), 32)
        delays = [int(value) for value in keys["delay_ps"]]
        self.assertEqual((len(delays), delays[0], delays[255]), (256, 0, 1785))
        self.assertTrue(all(b > a for a, b in zip(delays, delays[1:])))

    def test_toggling_wave_spans_two_ui_from_a_rise(self):
        keys = self.write()
        toggle = [int(value) for value in keys["toggle_uv"]]
        self.assertEqual((int(keys["toggle_n"][0]), len(toggle)), (250, 250))
        self.assertEqual((toggle[0], toggle[124], toggle[125], toggle[249]), (4000, 4000, -3000, -3000))

    def test_refuses_terms_of_the_wrong_length(self):
        print("frontend test: a toggling wave or cut-pulse term of the wrong length fails")
        with self.assertRaises(ValueError):
            self.write(toggle=self.toggle[:-1])
        with self.assertRaises(ValueError):
            self.write(pairs=(self.pairs[0][:-1], self.pairs[1]))
        with self.assertRaises(ValueError):
            self.write(fall=self.fall[:-2])
        with self.assertRaises(ValueError):
            self.write(pairs=self.pairs[:1])

    def test_delay_table_interpolates_and_refuses_a_falling_delay(self):
        codes = [0, 1, 2, 4, 8, 16, 32, 64, 128, 255]
        good = [0.4e-9 + 7e-12 * code for code in codes]
        table = frontend.delay_table(codes, good)
        self.assertAlmostEqual(table[100], 700e-12, delta=1e-15)
        falling = list(good)
        falling[8] = 0.4e-9 + 7e-12 * 60
        with self.assertRaises(ValueError):
            frontend.delay_table(codes, falling)
        with self.assertRaises(ValueError):
            frontend.delay_table(codes[:-1], good[:-1])
        self.assertAlmostEqual(frontend.bit_sum_error(codes, good), 0.0, delta=1e-12)
        heavy = list(good)
        heavy[1] += 12.75e-12
        self.assertAlmostEqual(frontend.bit_sum_error(codes, heavy), 0.00714, delta=1e-4)


class BestStrobe(unittest.TestCase):
    """An 80 mV triangle peaking at 1.2 ns, with a same-sign cursor of 20 mV one UI later, at 30 mV."""

    THRESHOLD = 0.03

    def pulse(self, cursor=0.02, late_lobe=0.0):
        pulse = triangle(1.2e-9, 200e-12, 0.08) + triangle(1.2e-9 + UI, 200e-12, cursor)
        return on_grid(pulse + triangle(1.2e-9 + 400e-12, 50e-12, late_lobe))

    def best(self, rise, skew=0.0, pairs=None):
        return model.best_strobe(rise, -rise, UI, self.THRESHOLD, skew, pairs)

    def test_peak_of_the_rebuilt_level(self):
        print("frontend test: best strobe instant against known answers")
        at, margin = self.best(self.pulse())
        self.assertAlmostEqual(at, 1.2e-9, delta=1e-12)
        # A transition after one of the other sign loses the cursor, and an idle UI keeps its same-sign one
        self.assertAlmostEqual(margin, 0.08 - 0.02 - self.THRESHOLD, delta=1e-6)

    def test_skew_of_either_sign_moves_pair_a_by_half(self):
        early, margin_early = self.best(self.pulse(), skew=-100e-12)
        late, margin_late = self.best(self.pulse(), skew=100e-12)
        self.assertAlmostEqual(early, 1.25e-9, delta=1e-12)
        self.assertAlmostEqual(late, 1.15e-9, delta=1e-12)
        self.assertAlmostEqual(margin_early, 0.06 * 0.75 - self.THRESHOLD, delta=1e-6)
        self.assertAlmostEqual(margin_late, margin_early, delta=1e-9)

    def test_cut_pulse_term_takes_margin(self):
        weaker = on_grid(triangle(1.2e-9 + UI, 200e-12, 0.01))
        at, margin = self.best(self.pulse(), pairs=(weaker, -weaker))
        self.assertAlmostEqual(at, 1.2e-9, delta=1e-12)
        self.assertAlmostEqual(margin, 0.08 - 0.02 - 0.01 - self.THRESHOLD, delta=1e-6)

    def test_later_lobe_is_not_taken(self):
        at, margin = self.best(self.pulse(late_lobe=0.07))
        self.assertAlmostEqual(at, 1.2e-9, delta=1e-12)
        self.assertAlmostEqual(margin, 0.08 - 0.02 - self.THRESHOLD, delta=1e-6)


def on_grid(pulse):
    return model.on_grid(pulse, model.STEP)


if __name__ == "__main__":
    unittest.main()
