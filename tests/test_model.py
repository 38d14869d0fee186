"""Statistical model tests"""

import contextlib
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np
from scipy.special import erfcinv

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import reicoil_model as model  # noqa: E402

UI = 625e-12
THRESHOLD = 24.3e-3
BOUNDED = 2.0e-3
SIGMA = 0.5e-3


def box(start, width, height, length=1000):
    """A pulse on the block responses' 5 ps step: height from start for width."""
    time = np.arange(length) * model.STEP
    return np.where((time >= start) & (time < start + width), height, 0.0)


def on_grid(pulse):
    return model.on_grid(pulse, model.STEP)


def blocks_text(**changes):
    values = {
        "corner": "tt", "ui_s": UI, "response_s": 5e-9, "victim_rise_s": 10e-9, "victim_fall_s": 16e-9,
        "aggressor_rise_s": 22e-9, "victim_rise_fall_s": 28e-9, "victim_fall_rise_s": 34e-9,
        "aggressor_toggle_s": 40e-9, "noise_preamp_v": 0.6e-3, "noise_strongarm_v": 0.8e-3, "kickback_v": 0.5e-3,
        "trim_lsb_v": 1.35e-3, "trim_low_v": -0.17, "trim_high_v": 0.17, "raw_trip_v": 1e-3,
        "threshold_code": 18, "strobe0_s": 1.1e-9, "pair_skew_s": -20e-12, "line_delay0_s": 0.48e-9,
        "delay_codes": "0 1 2 4 8 16 32 64 128 255",
        "delay_s": " ".join(str(7e-12 * code) for code in (0, 1, 2, 4, 8, 16, 32, 64, 128, 255)),
    }
    values.update(changes)
    return "\n".join(f"{key} {value}" for key, value in values.items() if value is not None) + "\n"


class Written(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path


def flat_eye_width(width):
    """Eye of a flat pulse of this width in UI, after jitter.

    The BER at an edge is the share of UIs with a transition (64 of 127) times the dual-Dirac side that lands
    outside the pulse, so each edge loses half the DJ and this much RJ."""
    transition_share = np.count_nonzero(model.transitions(model.prbs7(127))) / 127
    random = math.sqrt(2) * erfcinv(2 * 2 * model.TARGET_BER / transition_share) * model.RANDOM_JITTER
    return (width - model.DETERMINISTIC_JITTER * UI - 2 * random) / UI


class EyeWidth(unittest.TestCase):
    """A flat 100 mV pulse 300 ps wide with no ISI: its eye is the pulse less the jitter."""

    def test_width_in_closed_form(self):
        print("model test: eye width of a flat pulse against the closed form")
        rise = on_grid(box(1e-9, 300e-12, 0.1))
        eye = model.statistical_eye(rise, -rise, np.zeros_like(rise), UI, THRESHOLD, SIGMA, BOUNDED, 0.0)

        expected = flat_eye_width(300e-12)
        self.assertAlmostEqual(eye.timing_margin_ui, expected, delta=0.006)
        self.assertAlmostEqual(eye.centre_s, 1.15e-9, delta=3e-12)

    def test_open_width_is_the_pulse_without_noise_or_jitter(self):
        rise = on_grid(box(1e-9, 300e-12, 0.1))
        width = model.open_width(rise, -rise, np.zeros_like(rise), UI, THRESHOLD, BOUNDED)
        self.assertAlmostEqual(width, 300e-12 / UI, delta=0.01)
        late = on_grid(box(1e-9, 300e-12, 0.1) - box(1e-9 + UI + 150e-12, 300e-12, 0.03))
        width = model.open_width(late, -late, np.zeros_like(late), UI, THRESHOLD, BOUNDED)
        self.assertAlmostEqual(width, 150e-12 / UI, delta=0.01)

    def test_skew_between_pairs_narrows_the_eye(self):
        rise = on_grid(box(1e-9, 300e-12, 0.1))
        plain = model.statistical_eye(rise, -rise, np.zeros_like(rise), UI, THRESHOLD, SIGMA, BOUNDED, 0.0)
        skewed = model.statistical_eye(rise, -rise, np.zeros_like(rise), UI, THRESHOLD, SIGMA, BOUNDED, 40e-12)
        self.assertAlmostEqual(plain.timing_margin_ui - skewed.timing_margin_ui, 40e-12 / UI, delta=0.003)

    def test_eye_is_taken_on_the_first_lobe(self):
        print("model test: a later lobe wider than the first is not the eye")
        pulse = box(1e-9, 200e-12, 0.1) - box(1.2e-9, 50e-12, 0.05) + box(1.25e-9, 300e-12, 0.1)
        rise = on_grid(pulse)
        eye = model.statistical_eye(rise, -rise, np.zeros_like(rise), UI, THRESHOLD, SIGMA, BOUNDED, 0.0)
        expected = flat_eye_width(200e-12)
        self.assertAlmostEqual(eye.timing_margin_ui, expected, delta=0.01)
        self.assertAlmostEqual(eye.centre_s, 1.1e-9, delta=3e-12)
        width = model.open_width(rise, -rise, np.zeros_like(rise), UI, THRESHOLD, BOUNDED)
        self.assertAlmostEqual(width, 200e-12 / UI, delta=0.01)

    def test_pulse_under_the_threshold_has_no_eye(self):
        rise = on_grid(box(1e-9, 300e-12, THRESHOLD + BOUNDED))
        eye = model.statistical_eye(rise, -rise, np.zeros_like(rise), UI, THRESHOLD, SIGMA, BOUNDED, 0.0)
        self.assertEqual(eye.timing_margin_ui, 0.0)


class Margins(unittest.TestCase):
    """An 80 mV main cursor with a post-cursor one UI later."""

    def margins(self, cursor, aggressor=0.0):
        rise = on_grid(box(1e-9, 300e-12, 0.08) + box(1e-9 + UI, 300e-12, cursor))
        crosstalk = on_grid(box(1e-9, 300e-12, aggressor))
        return model.margins(rise, -rise, crosstalk, UI, THRESHOLD, 1.15e-9)

    def test_positive_cursor(self):
        print("model test: detect and hold margins with a known post-cursor")
        detect, hold = self.margins(0.01)
        self.assertAlmostEqual(detect, 0.08 - 0.01 - THRESHOLD, delta=1e-6)
        self.assertAlmostEqual(hold, THRESHOLD, delta=1e-6)

    def test_negative_cursor(self):
        detect, hold = self.margins(-0.01)
        self.assertAlmostEqual(detect, 0.08 - THRESHOLD, delta=1e-6)
        self.assertAlmostEqual(hold, THRESHOLD - 0.01, delta=1e-6)

    def test_cut_pulse_of_a_rise_and_fall(self):
        print("model test: interaction of two transitions one UI apart, and the toggling aggressors")
        rise = on_grid(box(1e-9, 300e-12, 0.08))
        weaker = on_grid(box(1e-9 + UI, 300e-12, 0.01))
        pairs = (weaker, -weaker)
        detect, hold = model.margins(rise, -rise, np.zeros_like(rise), UI, THRESHOLD, 1.15e-9, pairs=pairs)
        self.assertAlmostEqual(detect, 0.08 - 0.01 - THRESHOLD, delta=1e-6)
        self.assertAlmostEqual(hold, THRESHOLD, delta=1e-6)

    def test_toggling_aggressors_replace_their_transitions(self):
        rise = on_grid(box(1e-9, 300e-12, 0.08))
        period = int(round(2 * UI / model.GRID))
        toggle = np.where(np.arange(period) < period // 2, 0.004, -0.004)
        detect, hold = model.margins(rise, -rise, np.full_like(rise, 0.05), UI, THRESHOLD, 1.15e-9, toggle=toggle)
        self.assertAlmostEqual(detect, 0.08 - 0.004 - THRESHOLD, delta=1e-6)
        self.assertAlmostEqual(hold, THRESHOLD - 0.004, delta=1e-6)

    def test_aggressors_take_both_signs(self):
        detect, hold = self.margins(0.0, aggressor=0.004)
        self.assertAlmostEqual(detect, 0.08 - 0.004 - THRESHOLD, delta=1e-6)
        self.assertAlmostEqual(hold, THRESHOLD - 0.004, delta=1e-6)


class HoldRule(unittest.TestCase):
    """A 100 mV pulse with a 30 mV post-cursor, past the 24.3 mV threshold, one UI later."""

    def rise(self, cursor):
        return on_grid(box(1e-9, 300e-12, 0.1) + box(1e-9 + UI, 300e-12, cursor))

    def judge(self, cursor, latch):
        rise = self.rise(cursor)
        eye = model.statistical_eye(rise, -rise, np.zeros_like(rise), UI, THRESHOLD, SIGMA, BOUNDED, 0.0,
                                    latch=latch)
        _, hold = model.margins(rise, -rise, np.zeros_like(rise), UI, THRESHOLD, 1.15e-9, latch=latch)
        return eye.timing_margin_ui, hold

    def test_same_sign_cursor_counts_only_under_the_old_rule(self):
        print("model test: the SR latch's hold rule against the rule of both thresholds")
        width, hold = self.judge(0.03, latch=False)
        self.assertEqual(width, 0.0)
        self.assertAlmostEqual(hold, THRESHOLD - 0.03, delta=1e-6)
        width, hold = self.judge(0.03, latch=True)
        self.assertGreater(width, 0.35)
        self.assertAlmostEqual(hold, THRESHOLD, delta=1e-6)

    def test_crossing_of_the_opposite_threshold_counts_under_both(self):
        for latch in (False, True):
            with self.subTest(latch=latch):
                width, hold = self.judge(-0.03, latch)
                self.assertEqual(width, 0.0)
                self.assertAlmostEqual(hold, THRESHOLD - 0.03, delta=1e-6)

    def test_error_probability_of_one_idle_ui(self):
        # Bits 0 1 1: the third UI holds 1 and sees +30 mV, then -30 mV
        bits = np.array([0, 1, 1])
        for value, latch, expected in ((0.03, True, 0.0), (0.03, False, 1.0), (-0.03, True, 1.0)):
            waves = np.array([[0.0], [0.1], [value]])
            rate = model.error_probability(waves, bits, THRESHOLD, SIGMA, BOUNDED, latch)
            self.assertAlmostEqual(float(rate[2, 0]), expected, delta=1e-6)
            self.assertAlmostEqual(float(rate[1, 0]), 0.0, delta=1e-6)


class Compare(Written):
    def run_text(self, **changes):
        values = {"stream": "0 1 0 1", "first": 1, "count": 2, "decisions_s": "1e-9 1e-9", "aggressor_first": 1,
                  "threshold_v": 0.0243, "taps": "0 0"}
        values.update(changes)
        return "\n".join(f"{key} {value}" for key, value in values.items() if value is not None) + "\n"

    def test_prediction_of_a_bench_run(self):
        print("model test: prediction of a bench's PRBS run at its threshold, with kickback")
        blocks = model.read_blocks(self.write("blocks.txt", blocks_text()))
        kick = blocks["kickback_v"]
        rise = box(1e-9, 300e-12, 0.08) - box(1e-9 + UI - 50e-12, 400e-12, 0.01)
        stream = np.concatenate([np.zeros(8), model.prbs7(127), np.zeros(4)])
        for threshold in (0.0243, 0.03):
            with self.subTest(threshold=threshold):
                peak, margin = model.compare(blocks, rise, -rise, np.zeros_like(rise), stream, 8, 127,
                                             np.full(127, 1.15e-9), 1.0, threshold)
                self.assertAlmostEqual(peak, 0.08, delta=1e-6)
                self.assertAlmostEqual(margin, threshold - 0.01 - kick, delta=1e-6)

        # A same-sign cursor in an idle UI takes no margin, and a decision that misses the pulse leaves none
        same = box(1e-9, 300e-12, 0.08) + box(1e-9 + UI - 50e-12, 400e-12, 0.01)
        peak, margin = model.compare(blocks, same, -same, np.zeros_like(same), stream, 8, 127,
                                     np.full(127, 1.15e-9), 1.0, 0.0243)
        self.assertAlmostEqual(peak, 0.07, delta=1e-6)
        self.assertAlmostEqual(margin, 0.0243, delta=1e-6)
        peak, margin = model.compare(blocks, rise, -rise, np.zeros_like(rise), stream, 8, 127,
                                     np.full(127, 0.2e-9), 1.0, 0.0243)
        self.assertAlmostEqual(margin, -0.0243, delta=1e-6)

    def test_reads_threshold_and_taps(self):
        run = model.read_run(self.write("run.txt", self.run_text(taps="-3 12")))
        self.assertEqual(run["taps"], (-3, 12))
        self.assertAlmostEqual(run["threshold_v"], 0.0243)

    def test_refuses_a_garbled_run(self):
        cases = {"missing": self.run_text(first=None), "long": self.run_text(count=4),
                 "garbled": self.run_text(decisions_s="1e-9 x"), "no threshold": self.run_text(threshold_v=None),
                 "threshold in mV": self.run_text(threshold_v=24.3), "negative threshold": self.run_text(threshold_v=-0.02),
                 "no taps": self.run_text(taps=None), "one tap": self.run_text(taps="3"),
                 "tap out of range": self.run_text(taps="0 16"), "fractional tap": self.run_text(taps="0 1.5")}
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                model.read_run(self.write("run.txt", text))


class Taps(Written):
    """A 75 mV main pulse and tap pulses at code +15 of 15 mV one and two UI later."""

    def test_tap_pulses_enter_as_given(self):
        print("model test: tap pulses taken as given shapes, scaled by code")
        main = box(1e-9, 300e-12, 0.075)
        narrow = box(1e-9 + UI - 100e-12, 200e-12, 0.015)
        copy = box(1e-9 + UI, 300e-12, 0.015)
        second = box(1e-9 + 2 * UI, 300e-12, 0.015)
        measured = model.hold_isi(model.tapped(main, (narrow, second), (15, 0)), model.STEP, UI, 1.15e-9)
        copied = model.hold_isi(model.tapped(main, (copy, second), (15, 0)), model.STEP, UI, 1.15e-9)
        self.assertAlmostEqual(measured, 0.0, delta=1e-9)
        self.assertAlmostEqual(copied, 0.015, delta=1e-9)
        at = int(round((1e-9 + 2 * UI + 100e-12) / model.STEP))
        self.assertAlmostEqual(model.tapped(main, (narrow, second), (0, 5))[at], 0.005, delta=1e-9)
        self.assertAlmostEqual(model.tapped(main, (narrow, second), (0, -15))[at], -0.015, delta=1e-9)

    def test_best_pair_cancels_a_known_cursor(self):
        print("model test: this corner's best tap pair against a known cursor")
        blocks = model.read_blocks(self.write("blocks.txt", blocks_text(pair_skew_s=0)))
        main = box(1e-9, 300e-12, 0.1, length=500) - box(1e-9 + UI, 300e-12, 0.03, length=500)
        shapes = (box(1e-9 + UI, 300e-12, 0.03, length=500), box(1e-9 + 2 * UI, 300e-12, 0.03, length=500))
        grid = len(model.on_grid(main, model.STEP))
        terms = {"pairs": (np.zeros(grid), np.zeros(grid)), "toggle": np.zeros(int(round(2 * UI / model.GRID)))}
        plain = model.statistical_eye(model.on_grid(main, model.STEP), model.on_grid(-main, model.STEP),
                                      np.zeros(grid), UI, model.threshold_of(blocks), model.noise_of(blocks),
                                      model.bounded_of(blocks), 0.0, **terms)
        self.assertEqual(plain.timing_margin_ui, 0.0)
        negated = tuple(-shape for shape in shapes)
        taps, margin, strobe = model.best_taps(blocks, main, -main, np.zeros_like(main), (shapes, negated), terms,
                                               codes=range(-15, 16, 5))
        self.assertEqual(taps, (15, 0))
        self.assertGreater(margin, 0.35)
        self.assertAlmostEqual(strobe, model.threshold_of(blocks), delta=1e-6)

    def test_refuses_taps_without_tap_pulses(self):
        main = box(1e-9, 300e-12, 0.075)
        self.assertTrue(np.array_equal(model.tapped(main, None, (0, 0)), main))
        for taps, shapes in (((1, 0), None), ((16, 0), (main, main)), ((0, 3), (main, main[:-1]))):
            with self.subTest(taps=taps), self.assertRaises(ValueError):
                model.tapped(main, shapes, taps)

    def test_tap_pulse_is_the_run_less_the_own_pulse(self):
        time = np.arange(0, 70e-9, 2e-12)
        text = blocks_text() + "tap1_rise_s 46e-9\ntap1_fall_s 50e-9\ntap2_rise_s 54e-9\ntap2_fall_s 58e-9\n"
        blocks = model.read_blocks(self.write("blocks.txt", text))

        def bump(at, height):
            return np.interp(time, [at, at + 0.2e-9, at + 0.4e-9], [0, height, 0], left=0, right=0)

        wave = bump(11e-9, 0.07) - bump(17e-9, 0.06) + bump(23e-9, 0.005) \
            + bump(47e-9, 0.07) + bump(47e-9 + UI, 0.01) - bump(51e-9, 0.06) - bump(51e-9 + UI, 0.008) \
            + bump(55e-9, 0.07) - bump(55e-9 + 2 * UI, 0.004) - bump(59e-9, 0.06)
        waves = {"time": time, "sample": wave}
        rise, fall, _ = model.responses(blocks, waves)
        (rise1, rise2), (fall1, fall2) = model.tap_pulses(blocks, waves, rise, fall)
        at = int(round((1.2e-9 + UI) / model.STEP))
        self.assertAlmostEqual(rise1[at], 0.01, delta=1e-4)
        self.assertAlmostEqual(fall1[at], -0.008, delta=1e-4)
        self.assertAlmostEqual(rise2[at + int(round(UI / model.STEP))], -0.004, delta=1e-4)
        self.assertAlmostEqual(np.abs(fall2).max(), 0.0, delta=1e-9)
        self.assertIsNone(model.tap_pulses(model.read_blocks(self.write("plain.txt", blocks_text())), waves, rise, fall))


class Lobes(Written):
    """A first lobe at 1.0 to 1.2 ns, an opposite one, and a second lobe at 1.45 to 1.75 ns."""

    def pulse(self):
        return box(1e-9, 200e-12, 0.1) - box(1.2e-9, 250e-12, 0.08) + box(1.45e-9, 300e-12, 0.09)

    def test_lobe_that_a_decision_samples(self):
        print("model test: the lobe that a strobe code samples")
        pulse = self.pulse()
        for phase, expected in ((1.1e-9, 1), (1.6e-9, 2), (1.6e-9 - 2 * UI, 2), (1.3e-9, 0)):
            with self.subTest(phase=phase):
                self.assertEqual(model.lobe_at(pulse, model.STEP, THRESHOLD, phase, UI), expected)
        self.assertAlmostEqual(model.first_peak_time(pulse - box(1.45e-9, 300e-12, 0.5), model.STEP, THRESHOLD),
                               1e-9, delta=6e-12)

    def test_strobe_code_from_the_codes_file(self):
        blocks = model.read_blocks(self.write("blocks.txt", blocks_text()))
        pulse = self.pulse()
        for code, expected in ((0, 1), (71, 2)):
            with self.subTest(code=code):
                _, lobe = model.strobe_lobe(blocks, pulse, -pulse, code)
                self.assertEqual(lobe, expected)
        codes = "strobe 0 71\nstrobe 1 70\ntrim 0 0 3\n"
        self.assertEqual(model.trained_strobe_code(self.write("codes.txt", codes)), 71)
        for text in ("strobe 1 70\n", "strobe 0 x\n", "strobe 0 300\n", "strobe 0 1\nstrobe 0 2\n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                model.trained_strobe_code(self.write("codes.txt", text))
        with self.assertRaises(ValueError):
            model.strobe_lobe(blocks, pulse, -pulse, 256)


class Command(Written):
    """The model's command on a constructed bench run with triangle pulses."""

    def setUp(self):
        super().setUp()
        time = np.arange(0, 50e-9, 2e-12)

        def bump(at, height):
            return np.interp(time, [at, at + 0.2e-9, at + 0.4e-9], [0, height, 0], left=0, right=0)

        wave = bump(11e-9, 0.07) - bump(17e-9, 0.07) + bump(23e-9, 0.004) \
            + bump(29e-9, 0.07) - bump(29e-9 + UI, 0.07) - bump(35e-9, 0.07) + bump(35e-9 + UI, 0.07)
        rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, wave))
        self.waves = self.write("waves.txt", "time sample\n" + rows + "\n")
        self.blocks = self.write("blocks.txt", blocks_text())

    def run_model(self, *options):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            model.main([str(self.blocks), str(self.waves), *options])
        return dict(line.split(" = ") for line in output.getvalue().splitlines() if " = " in line)

    def test_figures_of_a_run_without_tap_pulses(self):
        print("model test: the command's figures, lobe and comparison on a constructed run")
        figures = self.run_model()
        self.assertAlmostEqual(float(figures["pair_skew_ps"]), 20.0, delta=1e-9)
        self.assertAlmostEqual(float(figures["peak_mv"]), 70.0, delta=0.1)
        self.assertGreater(float(figures["timing_margin_ui"]), 0.2)
        self.assertNotIn("tap1_best_code", figures)
        self.assertEqual(self.run_model("--strobe-code", "0")["strobe_lobe"], "1")
        self.assertEqual(self.run_model("--strobe-code", "60")["strobe_lobe"], "0")
        run = self.write("run.txt", "stream 0 0 1 0 1 1 0\nfirst 1\ncount 5\ndecisions_s" + " 1.2e-9" * 5
                         + "\naggressor_first 1\nthreshold_v 0.03\ntaps 0 0\n")
        compared = self.run_model("--compare", str(run))
        self.assertAlmostEqual(float(compared["model_pulse_peak_mv"]), 70.0, delta=0.5)
        self.assertAlmostEqual(float(compared["model_sampling_margin_mv"]), 30.0 - 0.5, delta=0.2)

    def test_refuses_taps_that_the_run_cannot_give(self):
        for options in (["--taps", "3", "0"], ["--strobe-code", "256"]):
            with self.subTest(options=options), self.assertRaises(ValueError):
                self.run_model(*options)
        run = self.write("run.txt", "stream 0 1 0\nfirst 1\ncount 2\ndecisions_s 1.2e-9 1.2e-9\n"
                         "aggressor_first 1\nthreshold_v 0.03\ntaps 2 0\n")
        with self.assertRaises(ValueError):
            self.run_model("--compare", str(run))


class Patterns(unittest.TestCase):
    def test_prbs7_matches_the_bench(self):
        # First bits of the bench's generator from state 0x7f
        self.assertEqual(list(model.prbs7(10)), [0, 0, 0, 0, 0, 0, 1, 0, 0, 0])
        self.assertEqual(int(model.prbs7(127).sum()), 64)

    def test_transitions(self):
        self.assertEqual(list(model.transitions([0, 1, 1, 0], previous=0)), [0, 1, 0, -1])


class Inputs(Written):
    def test_reads_good_blocks(self):
        blocks = model.read_blocks(self.write("blocks.txt", blocks_text()))
        self.assertEqual(blocks["corner"], "tt")
        self.assertEqual(len(blocks["delay_codes"]), 10)

    def test_refuses_garbled_blocks(self):
        print("model test: garbled and missing inputs")
        cases = {
            "unknown key": blocks_text() + "extra_s 1\n",
            "missing key": blocks_text(kickback_v=None),
            "not a number": blocks_text(kickback_v="0.5m"),
            "not finite": blocks_text(kickback_v="nan"),
            "two values": blocks_text(kickback_v="1 2"),
            "twice": blocks_text() + "ui_s 625e-12\n",
            "ragged delays": blocks_text(delay_codes="0 1 2"),
            "some tap pulses": blocks_text() + "tap1_rise_s 46e-9\ntap1_fall_s 50e-9\n",
            "tap pulse garbled": blocks_text() + "tap1_rise_s 46e-9\ntap1_fall_s x\ntap2_rise_s 1\ntap2_fall_s 2\n",
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                model.read_blocks(self.write("blocks.txt", text))

    def test_refuses_garbled_waves(self):
        cases = {
            "no header": "0 1\n1 2\n2 3\n",
            "ragged": "time sample\n0 1\n1\n2 3\n",
            "backwards": "time sample\n0 1\n2 2\n1 3\n",
            "not a number": "time sample\n0 1\n1 x\n2 3\n",
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                model.read_waves(self.write("waves.txt", text))

    def test_refuses_missing_pulses(self):
        time = np.arange(0, 30e-9, 2e-12)
        blocks = model.read_blocks(self.write("blocks.txt", blocks_text()))
        waves = {"time": time, "sample": np.zeros_like(time)}
        with self.assertRaises(ValueError):
            model.responses(blocks, waves)

    def test_responses_take_the_baseline_off(self):
        time = np.arange(0, 30e-9, 2e-12)
        blocks = model.read_blocks(self.write("blocks.txt", blocks_text()))
        wave = 0.003 + np.interp(time, [11e-9, 11.2e-9, 11.4e-9], [0, 0.07, 0], left=0, right=0) \
            - np.interp(time, [17e-9, 17.2e-9, 17.4e-9], [0, 0.06, 0], left=0, right=0) \
            + np.interp(time, [23e-9, 23.2e-9, 23.4e-9], [0, 0.005, 0], left=0, right=0)
        rise, fall, aggressor = model.responses(blocks, {"time": time, "sample": wave})
        self.assertAlmostEqual(rise.max(), 0.07, delta=1e-6)
        self.assertAlmostEqual(fall.min(), -0.06, delta=1e-6)
        self.assertAlmostEqual(model.first_peak_time(rise, model.STEP, THRESHOLD), 1.2e-9, delta=1e-12)
        self.assertAlmostEqual(aggressor.max(), 0.005, delta=1e-6)


if __name__ == "__main__":
    unittest.main()
