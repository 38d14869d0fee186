"""Channel model tests"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402

MODEL = ROOT / "channel" / "channel.spice"
BENCH = ROOT / "scripts" / "channel.tcl"
STEP = 1e-12
POINTS = 1 << 14


def run_ngspice(title, body, vectors):
    """Run a transient deck on the channel model and return its vectors on a 1 ps grid."""
    deck = "\n".join([
        title,
        f".include {MODEL}",
        body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {POINTS * STEP * 1e9:.6f}n 0 1p",
        *[f"let {name} = {expression}" for name, expression in vectors.items()],
        f"linearize {' '.join(vectors)}",
        f"wrdata result.txt {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])
    with tempfile.TemporaryDirectory(prefix="channel-") as folder:
        Path(folder, "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
            raise RuntimeError(f"ngspice failed on '{title}':\n{log[-2000:]}")
        data = np.loadtxt(Path(folder, "result.txt"), ndmin=2)
    if data.shape[0] < POINTS or data.shape[1] != 1 + len(vectors):
        raise RuntimeError(f"ngspice wrote {data.shape} for '{title}'")
    return {name: data[:POINTS, 1 + index] for index, name in enumerate(vectors)}


def spectrum_frequencies():
    frequencies = np.fft.rfftfreq(POINTS, STEP)
    frequencies[0] = 1e3  # the line's DC point, which scikit-rf cannot take at 0 Hz
    return frequencies


def run_tcl(script):
    wrapped = f"source {{{BENCH}}}\nif {{[catch {{{script}}} message]}} {{puts stderr $message; exit 1}}\n"
    return subprocess.run(["tclsh"], input=wrapped, capture_output=True, text=True)


def tcl_value(script):
    result = run_tcl(f"puts [{script}]")
    if result.returncode != 0:
        raise RuntimeError(result.stderr)
    return result.stdout.split()


def tcl_fails(script):
    result = run_tcl(script)
    return result.returncode != 0


def tcl_list(values):
    return " ".join(f"{value:.12g}" for value in values)


class Netlist(unittest.TestCase):

    def test_committed_model_matches_generator(self):
        self.assertEqual(MODEL.read_text(), channel.netlist(),
                         "channel/channel.spice differs from model/channel.py; run the generator")


class TracePulse(unittest.TestCase):

    def test_ladder_follows_analytic_s21(self):
        # Drive a trapezoid of 100 ps edges through the ladder between 20 ohm terminations
        time = np.arange(POINTS) * STEP
        source = np.interp(time, [0, 0.2e-9, 0.3e-9, 0.4e-9, 0.5e-9, 1.0], [0, 0, 1, 1, 0, 0])
        body = "\n".join([
            "v_source source 0 pwl(0 0 0.2n 0 0.3n 1 0.4n 1 0.5n 0)",
            "r_source source trace_in 20",
            "x_trace trace_in trace_out 0 trace_pair",
            "r_load trace_out 0 20",
        ])
        ladder = run_ngspice("trace pair pulse", body, {"load": "v(trace_out)"})["load"]

        # Apply the analytic S21 to the same pulse
        s21 = channel.trace_network(spectrum_frequencies()).s[:, 1, 0]
        analytic = np.fft.irfft(s21 * np.fft.rfft(source), POINTS) / 2

        peak = analytic.max()
        error = np.abs(ladder - analytic).max() / peak
        print(f"\ntrace pulse: peak {peak * 1e3:.1f} mV analytic, {ladder.max() * 1e3:.1f} mV ladder, "
              f"largest difference {error:.2%} of the peak")
        self.assertGreater(peak, 0.3)
        self.assertLess(error, 0.02)


class LinkPulse(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        # Drive a TX coil current of 20 mA with a 250 ps rise and a 450 ps fall
        body = "\n".join([
            "i_drive 0 tx_p pwl(0 0 0.2n 0 0.45n 20m 0.9n 0)",
            "x_link tx_p 0 rx_p rx_n channel_link",
            "r_termination_p rx_p 0 50",
            "r_termination_n rx_n 0 50",
        ])
        cls.result = run_ngspice("channel link pulse", body, {
            "received": "v(rx_p) - v(rx_n)",
            "coil": "i(l.x_link.l_die_tx)",
        })

    def test_ladder_follows_model(self):
        received, coil = self.result["received"], self.result["coil"]
        _, transimpedance = channel.link_response(spectrum_frequencies())
        model = np.fft.irfft(transimpedance * np.fft.rfft(coil), POINTS)
        peak = np.abs(model).max()
        error = np.abs(received - model).max() / peak
        print(f"\nlink pulse: largest lobe {peak * 1e3:.2f} mV, largest difference {error:.2%} of it")
        self.assertGreater(peak, 5e-3)
        self.assertLess(error, 0.03)

    def test_rising_current_gives_positive_first_lobe(self):
        received = self.result["received"]
        first = np.flatnonzero(np.abs(received) > 0.2 * np.abs(received).max())[0]
        print(f"\nlink polarity: first lobe {received[first] * 1e3:+.2f} mV at {first * STEP * 1e12:.0f} ps")
        self.assertGreater(self.result["coil"].max(), 0.019)
        self.assertGreater(received[first], 0.0)
        self.assertLess(first * STEP, 0.45e-9)


class Row(unittest.TestCase):

    def received(self, parameters, driven):
        ports = []
        for side in "vab":
            ports += [f"{side}_tx_p", "0", f"{side}_rx_p", f"{side}_rx_n"]
        lines = [f"x_row {' '.join(ports)} channel_row {parameters}",
                 f"i_drive 0 {driven}_tx_p pwl(0 0 0.2n 0 0.45n 20m 0.9n 0)"]
        for side in "vab":
            lines += [f"r_{side}_p {side}_rx_p 0 50", f"r_{side}_n {side}_rx_n 0 50"]
        return run_ngspice("channel row", "\n".join(lines), {"victim": "v(v_rx_p) - v(v_rx_n)"})["victim"]

    def test_neighbour_reaches_victim_only_through_its_paths(self):
        zero = "k_die_die=0 k_pkg_die=0 k_die_pkg=0 k_pkg_pkg=0"
        own = np.abs(self.received(zero, "v")).max()
        coupled = np.abs(self.received("", "a")).max()
        uncoupled = np.abs(self.received(zero, "a")).max()
        print(f"\nrow: victim {own * 1e3:.2f} mV, from neighbour a {coupled / own:.2%} coupled, "
              f"{uncoupled / own:.1e} uncoupled")
        self.assertGreater(coupled, 0.01 * own)
        self.assertLess(coupled, 0.5 * own)
        self.assertLess(uncoupled, 1e-6 * own)


class Measurements(unittest.TestCase):

    def test_loss_of_known_transfers(self):
        self.assertAlmostEqual(float(tcl_value("channel::loss_db 0.5 0.0")[0]), 0.0, places=9)
        self.assertAlmostEqual(float(tcl_value("channel::loss_db 0.0 -0.25")[0]), 20 * math.log10(2), places=9)
        self.assertAlmostEqual(float(tcl_value("channel::loss_db 0.3 0.4")[0]), 0.0, places=9)
        self.assertTrue(tcl_fails("channel::loss_db 0 0"))

    def test_ratio_of_phasors(self):
        self.assertAlmostEqual(float(tcl_value("channel::ratio 3 4 0 2")[0]), 2.5, places=12)
        self.assertAlmostEqual(float(tcl_value("channel::ratio 0 2 3 -4")[0]), 0.4, places=12)
        self.assertTrue(tcl_fails("channel::ratio 1 1 0 0"))

    def test_peak_of_second_order_resonance(self):
        center, quality = 2.6e9, 4.0
        frequencies = np.arange(100e6, 10e9 + 1, 1e6)
        x = frequencies / center
        values = np.abs(1 / (1 - x * x + 1j * x / quality))
        frequency, value = map(float, tcl_value(
            f"channel::peak {{{tcl_list(frequencies)}}} {{{tcl_list(values)}}}"))
        expected_frequency = center * math.sqrt(1 - 1 / (2 * quality ** 2))
        expected_value = quality / math.sqrt(1 - 1 / (4 * quality ** 2))
        self.assertLess(abs(frequency - expected_frequency), 1e6)
        self.assertAlmostEqual(value, expected_value, delta=1e-4 * expected_value)
        reference = float(tcl_value(
            f"channel::value_at {{{tcl_list(frequencies)}}} {{{tcl_list(values)}}} 800e6")[0])
        x = 800e6 / center
        self.assertAlmostEqual(reference, abs(1 / (1 - x * x + 1j * x / quality)), places=9)

    def test_peak_picks_the_larger_in_either_order(self):
        frequencies = "1 2 3 4 5 6 7"
        self.assertEqual(tcl_value(f"channel::peak {{{frequencies}}} {{0 1 5 1 3 1 0}}"), ["3", "5"])
        self.assertEqual(tcl_value(f"channel::peak {{{frequencies}}} {{0 1 3 1 5 1 0}}"), ["5", "5"])

    def test_peak_at_edge_or_short_sweep_fails(self):
        self.assertTrue(tcl_fails("channel::peak {1 2 3 4} {9 1 2 3}"))
        self.assertTrue(tcl_fails("channel::peak {1 2 3 4} {1 2 3 9}"))
        self.assertTrue(tcl_fails("channel::peak {1 2} {1 2}"))
        self.assertTrue(tcl_fails("channel::peak {1 2 3 4} {1 2 3}"))

    def test_missing_frequency_fails(self):
        self.assertTrue(tcl_fails("channel::value_at {1e8 2e8} {1 2} 800e6"))

    def test_reading_rows(self):
        with tempfile.TemporaryDirectory(prefix="channel-") as folder:
            good = Path(folder, "good.txt")
            good.write_text(" 8.0e8 1.5e-1 -2.0e-1\n\n 9.0e8 1 2\n")
            self.assertEqual(tcl_value(f"llength [channel::read_rows {{{good}}} 3]"), ["2"])
            cases = {
                "garbled.txt": " 8.0e8 1.5e-1 -2.0e-1\n 9.0e8 abc 2\n",
                "short.txt": " 8.0e8 1.5e-1\n",
                "empty.txt": "\n",
                "nan.txt": " 8.0e8 nan 1\n",
            }
            for name, text in cases.items():
                Path(folder, name).write_text(text)
                with self.subTest(name=name):
                    self.assertTrue(tcl_fails(f"channel::read_rows {{{Path(folder, name)}}} 3"))
            self.assertTrue(tcl_fails(f"channel::read_rows {{{Path(folder, 'absent.txt')}}} 3"))


class Bench(unittest.TestCase):

    def test_bench_agrees_with_model(self):
        with tempfile.TemporaryDirectory(prefix="channel-") as folder:
            result = subprocess.run(["tclsh", str(BENCH)], cwd=ROOT, capture_output=True, text=True,
                                    env={**os.environ, "SIGNOFF_DIR": folder})
        print("\n" + result.stdout.strip())
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
        frequencies = np.arange(100e6, 10e9 + 1, 1e6)
        peak, peaking, _ = channel.loop_resonance(frequencies)
        self.assertAlmostEqual(float(figures["loss_800m_db"]), channel.LOSS_DB, delta=0.05)
        self.assertAlmostEqual(float(figures["loop_peak_ghz"]), peak / 1e9, delta=0.01 * peak / 1e9)
        self.assertAlmostEqual(float(figures["loop_peaking_db"]), peaking, delta=0.5)

    def test_bench_fails_without_a_working_model(self):
        models = {
            "missing": None,
            "garbled": MODEL.read_text().replace("l_die_tx tx_p die_tx 1.5n", "l_die_tx tx_p die_tx one"),
            "no link": MODEL.read_text().replace(".subckt channel_link", ".subckt channel_other"),
        }
        for name, text in models.items():
            with self.subTest(model=name), tempfile.TemporaryDirectory(prefix="channel-") as folder:
                root = Path(folder)
                for part in ("scripts/channel.tcl", "benches/channel.sp"):
                    (root / part).parent.mkdir(parents=True, exist_ok=True)
                    shutil.copy(ROOT / part, root / part)
                if text is not None:
                    (root / "channel").mkdir()
                    (root / "channel" / "channel.spice").write_text(text)
                result = subprocess.run(["tclsh", str(root / "scripts" / "channel.tcl")], cwd=root,
                                        capture_output=True, text=True,
                                        env={**os.environ, "SIGNOFF_DIR": str(root / "run")})
                self.assertNotEqual(result.returncode, 0)
                self.assertNotRegex(result.stdout, r"(?m)^loss_800m_db = ")


if __name__ == "__main__":
    unittest.main()
