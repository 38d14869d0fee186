"""Reicoil statistical lane model"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import erfc

from model import frontend

# Strobe jitter and the error-rate target
RANDOM_JITTER = 2e-12            # s rms
DETERMINISTIC_JITTER = 0.05      # UI, dual-Dirac peak to peak
TARGET_BER = 1e-12

# Transmit taps, signed codes of 4 bits and a sign
# The tap circuit is not in the transistor lane yet, so a tap is modelled as a scaled copy of
# the main pulse response delayed by one or two UI.
TAP_LIMIT = 15
TAP_LSB = 0.20 / TAP_LIMIT       # share of the main pulse, 15 codes make 20 %

# Register default of the taps at 1.6 Gb/s, chosen by the model at tt (model bench, tt, schematic)
# and used at every corner, since one tap pair serves the die
DEFAULT_TAPS = (-13, 1)

STEP = 5e-12                     # s, sampling step of the block responses
GRID = 0.5e-12                   # s, time grid of the eye
JITTER_SPAN = 8.0                # random jitter kept to +-8 sigma


# Block figures written by the bench
NAMES = {"corner"}
NUMBERS = {
    "ui_s", "response_s", "victim_rise_s", "victim_fall_s", "victim_rise_fall_s", "victim_fall_rise_s",
    "aggressor_rise_s", "aggressor_toggle_s",
    "noise_preamp_v", "noise_strongarm_v", "kickback_v",
    "trim_lsb_v", "trim_low_v", "trim_high_v", "raw_trip_v", "threshold_code",
    "strobe0_s", "pair_skew_s", "line_delay0_s",
}
LISTS = {"delay_codes", "delay_s"}


def read_blocks(path):
    """Read the bench's block figures, one key and its values a line; refuse anything else."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        if key in values:
            raise ValueError(f"{path}:{number}: {key} appears twice")
        if key in NAMES:
            if len(rest) != 1:
                raise ValueError(f"{path}:{number}: {key} takes one name")
            values[key] = rest[0]
            continue
        if key not in NUMBERS and key not in LISTS:
            raise ValueError(f"{path}:{number}: unknown key {key}")
        try:
            numbers = [float(word) for word in rest]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {key}: {error}") from None
        if not numbers or not all(math.isfinite(value) for value in numbers):
            raise ValueError(f"{path}:{number}: {key} needs finite numbers")
        if key in NUMBERS:
            if len(numbers) != 1:
                raise ValueError(f"{path}:{number}: {key} takes one number")
            values[key] = numbers[0]
        else:
            values[key] = np.array(numbers)
    missing = sorted((NAMES | NUMBERS | LISTS) - set(values))
    if missing:
        raise ValueError(f"{path}: missing {' '.join(missing)}")
    if len(values["delay_codes"]) != len(values["delay_s"]):
        raise ValueError(f"{path}: delay_codes and delay_s differ in length")
    return values


def read_waves(path):
    """Read an ngspice wrdata file with one time column and named vectors."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no header starting with time")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 3 or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: ragged or short table")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: a value is not finite or the times do not ascend")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_run(path):
    """Read the description of a bench's PRBS run for compare()."""
    keys = {"stream", "first", "count", "decisions_s", "aggressor_first"}
    run = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] not in keys or words[0] in run:
            raise ValueError(f"{path}: unknown or repeated key {words[0]}")
        values = np.array([float(word) for word in words[1:]])
        if not len(values) or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: {words[0]} needs finite numbers")
        run[words[0]] = values if words[0] in ("stream", "decisions_s") else values[0]
    if set(run) != keys:
        raise ValueError(f"{path}: missing {' '.join(sorted(keys - set(run)))}")
    if len(run["decisions_s"]) != run["count"] or run["first"] + run["count"] > len(run["stream"]):
        raise ValueError(f"{path}: the decisions do not fit the stream")
    return run


# Responses
def response(times, values, start, length, step, baseline=0.5e-9, quiet_until=None):
    """Samples of a wave from start on, less its mean over the baseline before start (or before
    quiet_until)."""
    quiet_until = start if quiet_until is None else quiet_until
    if min(start, quiet_until) - baseline < times[0] or start + length > times[-1]:
        raise ValueError(f"response at {start:.4g} s leaves the run")
    quiet = (times >= quiet_until - baseline) & (times < quiet_until)
    offset = np.mean(values[quiet])
    grid = start + step * np.arange(int(round(length / step)))
    return np.interp(grid, times, values) - offset


def delayed(pulse, delay, step):
    """The pulse delayed by delay, zero before it starts."""
    index = np.arange(len(pulse)) - delay / step
    return np.interp(index, np.arange(len(pulse)), pulse, left=0.0, right=0.0)


def tapped(pulse, step, ui, taps):
    """Main pulse plus the two post-cursor taps as scaled copies one and two UI later."""
    result = np.array(pulse, dtype=float)
    for k, code in enumerate(taps, 1):
        if abs(code) > TAP_LIMIT:
            raise ValueError(f"tap code {code} is outside -{TAP_LIMIT} to {TAP_LIMIT}")
        result += code * TAP_LSB * delayed(pulse, k * ui, step)
    return result


def peak_time(pulse, step):
    return step * int(np.argmax(pulse))


def cursors(pulse, step, ui, at):
    """Pulse at at + k UI for every whole k that stays inside the response."""
    count = int((len(pulse) - 1) * step / ui)
    offsets = np.arange(-int(at / ui), count + 1) * ui + at
    offsets = offsets[(offsets >= 0) & (offsets <= (len(pulse) - 1) * step)]
    ks = np.rint((offsets - at) / ui).astype(int)
    return ks, np.interp(offsets / step, np.arange(len(pulse)), pulse)


def hold_isi(pulse, step, ui, at):
    """Cursors other than the main one, summed in magnitude."""
    ks, values = cursors(pulse, step, ui, at)
    return float(np.sum(np.abs(values[ks != 0])))


def choose_taps(pulse, step, ui):
    """The tap pair that minimises the summed hold-side ISI at the main pulse's peak."""
    at = peak_time(pulse, step)
    best = None
    for first in range(-TAP_LIMIT, TAP_LIMIT + 1):
        for second in range(-TAP_LIMIT, TAP_LIMIT + 1):
            isi = hold_isi(tapped(pulse, step, ui, (first, second)), step, ui, at)
            if best is None or isi < best[0] - 1e-15:
                best = (isi, (first, second))
    return best[1]


# Patterns
def prbs7(count, state=0x7F):
    """PRBS7, x^7 + x^6 + 1, the same sequence as the bench's."""
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def transitions(bits, previous=None):
    """+1 for a rising transition, -1 for a falling one, 0 for none; cyclic unless previous is given."""
    bits = np.asarray(bits)
    before = np.roll(bits, 1) if previous is None else np.concatenate([[previous], bits[:-1]])
    return bits - before


def on_grid(pulse, step):
    """The pulse resampled on the eye's grid."""
    length = (len(pulse) - 1) * step
    return np.interp(np.arange(0, length, GRID), step * np.arange(len(pulse)), pulse)


def pattern_waves(rise, fall, edges, ui, aggressor=None, signs=None, pairs=None, toggle=None):
    """StrongARM input in each UI n, against time from that UI's boundary on the eye's grid.

    edges[n] is the transition at the start of UI n. UI n sees the pulse of UI n - k at its own time
    plus k UI, for k of either sign, since the pulse arrives about two UI after its launch. Edges
    wrap around, as in a repeated pattern. The aggressor wave is one rising transition of both
    aggressors, and signs[n] is the sign of their transition at UI n.

    pairs, when given, are what a rise followed one UI later by a fall, and a fall followed by a
    rise, add to their two pulses, because the transmitter cuts the first pulse short. toggle, when
    given, is the aggressors' settled wave over two UI from one of their rises, which then stands
    for the sum of their single transitions."""
    count = len(rise)
    reach = int(math.ceil(count * GRID / ui))
    shifts = range(-reach, reach)
    time = np.arange(count) * GRID

    def stack(pulse):
        return np.array([np.interp(time + k * ui, time, pulse, left=0.0, right=0.0) for k in shifts])

    past = np.array([np.roll(edges, k) for k in shifts]).T
    waves = (past == 1) @ stack(rise) + (past == -1) @ stack(fall)
    if pairs is not None:
        starts = np.where(np.roll(edges, -1) != 0, edges, 0)
        past_starts = np.array([np.roll(starts, k) for k in shifts]).T
        waves = waves + (past_starts == 1) @ stack(pairs[0]) + (past_starts == -1) @ stack(pairs[1])
    if toggle is not None:
        period = len(toggle)
        offset = np.where(np.asarray(signs) > 0, 0, period // 2)
        index = (np.arange(count)[None, :] + offset[:, None]) % period
        waves = waves + toggle[index]
    elif aggressor is not None:
        waves = waves + np.array([np.roll(signs, k) for k in shifts]).T @ stack(aggressor)
    return waves


def toggling(count, first):
    """Signs of an aggressor that toggles every UI, starting with first."""
    return first * (-1.0) ** np.arange(count)


# Error rates
def q(x):
    return 0.5 * erfc(x / math.sqrt(2))


def error_probability(waves, edges, threshold, sigma, bounded):
    """Probability of a wrong decision in each UI at each time, from Gaussian noise alone.

    A UI with a transition fails when its pulse does not pass the threshold of its sign. A UI
    without one fails when either comparator fires. The bounded terms take margin from both."""
    edges = np.asarray(edges)[:, None]
    detect = q((edges * waves - threshold - bounded) / sigma)
    hold = q((threshold - waves - bounded) / sigma) + q((threshold + waves - bounded) / sigma)
    return np.where(edges != 0, detect, hold)


def with_jitter(rate, ui):
    """Average a BER curve on the eye's grid over dual-Dirac and Gaussian strobe jitter."""
    time = np.arange(len(rate)) * GRID
    offsets = np.arange(-JITTER_SPAN, JITTER_SPAN + 1e-9, 0.1) * RANDOM_JITTER
    weights = np.exp(-0.5 * (offsets / RANDOM_JITTER) ** 2)
    weights /= weights.sum()
    result = np.zeros_like(rate)
    for side in (-0.5, 0.5):
        for offset, weight in zip(offsets, weights):
            shifted = time + side * DETERMINISTIC_JITTER * ui + offset
            result += 0.5 * weight * np.interp(shifted, time, rate, left=1.0, right=1.0)
    return result


def passing_window(rate, skew=0.0):
    """Longest run of grid points where both pairs' BER is under the target: (start, stop) indices."""
    shift = int(round(skew / GRID))
    other = np.interp(np.arange(len(rate)) + shift, np.arange(len(rate)), rate, left=1.0, right=1.0)
    passing = np.concatenate([[False], (rate < TARGET_BER) & (other < TARGET_BER), [False]])
    changes = np.flatnonzero(np.diff(passing.astype(int)))
    starts, stops = changes[0::2], changes[1::2]
    if not len(starts):
        return None
    longest = int(np.argmax(stops - starts))
    return int(starts[longest]), int(stops[longest])


@dataclass
class Eye:
    timing_margin_ui: float
    centre_s: float
    ber: np.ndarray


def statistical_eye(rise, fall, aggressor, ui, threshold, sigma, bounded, skew, **terms):
    """BER against strobe time over a PRBS7 cycle, both aggressor phases averaged, with jitter."""
    bits = prbs7(127)
    edges = transitions(bits)
    rate = np.zeros(len(rise))
    for first in (1.0, -1.0):
        waves = pattern_waves(rise, fall, edges, ui, aggressor, toggling(len(edges), first), **terms)
        rate += 0.5 * error_probability(waves, edges, threshold, sigma, bounded).mean(axis=0)
    rate = with_jitter(rate, ui)
    window = passing_window(rate, skew)
    if window is None:
        return Eye(0.0, peak_time(rise, GRID), rate)
    start, stop = window
    return Eye((stop - start) * GRID / ui, 0.5 * (start + stop - 1) * GRID, rate)


def open_width(rise, fall, aggressor, ui, threshold, bounded, **terms):
    """Width in UI of the longest stretch of strobe times where every UI of a PRBS7 cycle, with either
    aggressor phase, clears its threshold by the bounded terms, with no noise or jitter."""
    edges = transitions(prbs7(127))
    clear = np.ones(len(rise), dtype=bool)
    for first in (1.0, -1.0):
        waves = pattern_waves(rise, fall, edges, ui, aggressor, toggling(len(edges), first), **terms)
        detect = (edges[:, None] * waves - threshold)[edges != 0].min(axis=0)
        hold = (threshold - np.abs(waves[edges == 0])).min(axis=0)
        clear &= (detect > bounded) & (hold > bounded)
    window = passing_window(np.where(clear, 0.0, 1.0))
    return 0.0 if window is None else (window[1] - window[0]) * GRID / ui


def margins(rise, fall, aggressor, ui, threshold, at, **terms):
    """Smallest distance to the threshold at time at over a PRBS7 cycle, for pulses and for idle UIs.

    Both aggressor phases are taken and no noise, jitter or bounded term."""
    bits = prbs7(127)
    edges = transitions(bits)
    index = int(round(at / GRID))
    detect, hold = [], []
    for first in (1.0, -1.0):
        values = pattern_waves(rise, fall, edges, ui, aggressor, toggling(len(edges), first), **terms)[:, index]
        detect.append(np.min(edges[edges != 0] * values[edges != 0] - threshold))
        hold.append(np.min(threshold - np.abs(values[edges == 0])))
    return float(min(detect)), float(min(hold))


def best_strobe(rise, fall, ui, threshold, skew, pairs=None):
    """Decision instant of pair A, with pair B skew later, where the smallest margin of the rebuilt level over
    a PRBS7 cycle is largest, with no noise or jitter; and that margin.

    The level is rebuilt as the receiver does it: a UI with a transition needs the comparator of its sign
    to fire, and a UI without one needs the comparator of the other sign to stay quiet, so a same-sign
    cursor in an idle UI does no harm. The toggling aggressors add a constant to each pair's input, which
    the trims null at the trained instant, so they are left out. Pair A is kept within half a UI of the
    first lobe's peak, since the later lobes of a ringing pulse can clear the threshold too."""
    bits = prbs7(127)
    edges = transitions(bits)
    level = np.where(bits == 1, 1.0, -1.0)[:, None]
    waves = pattern_waves(rise, fall, edges, ui, pairs=pairs)
    margin = np.where(edges[:, None] != 0, level * waves - threshold, level * waves + threshold).min(axis=0)
    index = np.arange(len(margin))
    other = np.interp(index + int(round(skew / GRID)), index, margin, left=-np.inf, right=-np.inf)
    both = np.minimum(margin, other)
    peak = peak_time(0.5 * (rise - fall), GRID)
    both[np.abs(index * GRID - peak) > ui / 2] = -np.inf
    best = int(np.argmax(both))
    return best * GRID, float(both[best])


def first_lobe_peak(signed, centre_index):
    """Largest local maximum of a signed wave, or its value at the centre when it has none."""
    inner = signed[1:-1]
    local = (inner >= signed[:-2]) & (inner > signed[2:])
    return float(inner[local].max()) if np.any(local) else float(signed[centre_index])


def compare(blocks, rise, fall, aggressor, stream, first, count, decisions, aggressor_first, **terms):
    """The StrongARM input that the model predicts for a bench's own PRBS run, UI by UI.

    stream is every bit sent from the first UI of the run, decisions[i] is the decision instant of
    UI first + i after its own UI boundary, and the aggressors' transition at UI n has the sign
    aggressor_first * (-1)^n. Gives the smallest first-lobe peak (within half a UI of the isolated
    pulse's peak time) and the smallest distance to the threshold at the decisions."""
    ui = blocks["ui_s"]
    rise_grid, fall_grid = on_grid(rise, STEP), on_grid(fall, STEP)
    edges = transitions(stream, previous=0)
    waves = pattern_waves(rise_grid, fall_grid, edges, ui, on_grid(aggressor, STEP),
                          toggling(len(edges), aggressor_first), **terms)
    threshold = threshold_of(blocks)
    centre = peak_time(rise_grid, GRID)
    half = int(round(ui / 2 / GRID))
    index = int(round(centre / GRID))
    peaks, detect, hold = [], [], []
    for n, decision in zip(range(first, first + count), decisions):
        value = float(np.interp(decision, np.arange(waves.shape[1]) * GRID, waves[n]))
        if edges[n]:
            signed = edges[n] * waves[n, index - half:index + half + 1]
            peaks.append(first_lobe_peak(signed, half))
            detect.append(edges[n] * value - threshold)
        else:
            hold.append(threshold - abs(value))
    return min(peaks), min(min(detect), min(hold))


# Bench figures
def threshold_of(blocks):
    return blocks["threshold_code"] * blocks["trim_lsb_v"]


def noise_of(blocks):
    return math.hypot(blocks["noise_preamp_v"], blocks["noise_strongarm_v"])


def bounded_of(blocks):
    # The trim converges within one LSB of the null, so one LSB stands for the residual offset
    return blocks["trim_lsb_v"] + blocks["kickback_v"]


def evaluate(blocks, rise, fall, aggressor, taps, terms):
    """Every model figure at one tap pair.

    The interaction terms are taken as measured, without taps."""
    ui = blocks["ui_s"]
    rise_grid = on_grid(tapped(rise, STEP, ui, taps), STEP)
    fall_grid = on_grid(tapped(fall, STEP, ui, taps), STEP)
    aggressor_grid = on_grid(aggressor, STEP)
    threshold = threshold_of(blocks)
    sigma = noise_of(blocks)
    bounded = bounded_of(blocks)
    eye = statistical_eye(rise_grid, fall_grid, aggressor_grid, ui, threshold, sigma, bounded,
                          blocks["pair_skew_s"], **terms)
    detect, hold = margins(rise_grid, fall_grid, aggressor_grid, ui, threshold, eye.centre_s, **terms)
    opening = open_width(rise_grid, fall_grid, aggressor_grid, ui, threshold, bounded, **terms)
    main = 0.5 * (rise_grid - fall_grid)
    at = peak_time(main, GRID)
    ks, values = cursors(main, GRID, ui, at)
    figures = {
        "timing_margin_ui": eye.timing_margin_ui,
        "open_width_ui": opening,
        "eye_centre_ps": eye.centre_s * 1e12,
        "sampling_margin_mv": 1e3 * min(detect, hold),
        "detect_margin_mv": 1e3 * detect,
        "hold_margin_mv": 1e3 * hold,
        "detect_sigma": (detect - bounded) / sigma,
        "hold_sigma": (hold - bounded) / sigma,
        "cursor1_pct": 100 * values[ks == 1][0] / values[ks == 0][0],
        "cursor2_pct": 100 * values[ks == 2][0] / values[ks == 0][0],
        "hold_isi_pct": 100 * hold_isi(main, GRID, ui, at) / values[ks == 0][0],
        "peak_mv": 1e3 * min(rise_grid.max(), -fall_grid.min()),
        "peak_high_mv": 1e3 * max(rise_grid.max(), -fall_grid.min()),
        "threshold_mv": 1e3 * threshold,
        "noise_mv": 1e3 * sigma,
        "bounded_mv": 1e3 * bounded,
    }
    return figures, eye


def responses(blocks, waves, name="sample"):
    """Victim rising and falling pulses and the aggressors' rising response, from the bench run."""
    times, values = waves["time"], waves[name]
    length = blocks["response_s"]
    rise = response(times, values, blocks["victim_rise_s"], length, STEP)
    fall = response(times, values, blocks["victim_fall_s"], length, STEP)
    aggressor = response(times, values, blocks["aggressor_rise_s"], length, STEP)
    if rise.max() <= 0 or fall.min() >= 0 or rise.max() < 4 * np.abs(aggressor).max():
        raise ValueError("the victim's pulses are missing, of the wrong sign, or no larger than the crosstalk")
    return rise, fall, aggressor


def interactions(blocks, waves, rise, fall, name="sample"):
    """What two transitions one UI apart add to their isolated pulses, for a rise first and for a
    fall first, and the toggling aggressors' settled wave over two UI from one of their rises."""
    times, values = waves["time"], waves[name]
    ui, length = blocks["ui_s"], blocks["response_s"]
    rise_fall = response(times, values, blocks["victim_rise_fall_s"], length, STEP) \
        - rise - delayed(fall, ui, STEP)
    fall_rise = response(times, values, blocks["victim_fall_rise_s"], length, STEP) \
        - fall - delayed(rise, ui, STEP)
    toggle = response(times, values, blocks["aggressor_toggle_s"], 2 * ui, STEP,
                      quiet_until=blocks["aggressor_rise_s"])
    return (rise_fall, fall_rise), toggle


def terms_on_grid(pairs, toggle, ui):
    """The interaction terms on the eye's grid; the toggling wave keeps its period of two UI."""
    period = int(round(2 * ui / GRID))
    toggle_grid = np.interp(np.arange(period) * GRID, np.arange(len(toggle)) * STEP, toggle, period=2 * ui)
    return {"pairs": tuple(on_grid(pair, STEP) for pair in pairs), "toggle": toggle_grid}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Statistical eye of one Reicoil bit from its block runs.")
    parser.add_argument("blocks", type=Path, help="block figures written by the bench")
    parser.add_argument("waves", type=Path, help="the bench's pulse run, time and sample columns")
    parser.add_argument("--frontend", type=Path, help="write the logic bench's front-end file here")
    parser.add_argument("--taps", type=int, nargs=2, help="use these tap codes instead of choosing them")
    parser.add_argument("--compare", type=Path, help="predict a bench's PRBS run described in this file")
    options = parser.parse_args(arguments)

    blocks = read_blocks(options.blocks)
    waves = read_waves(options.waves)
    rise, fall, aggressor = responses(blocks, waves)
    step, ui = STEP, blocks["ui_s"]
    pairs, toggle = interactions(blocks, waves, rise, fall)
    terms = terms_on_grid(pairs, toggle, ui)
    print(f"model: corner {blocks['corner']}, {len(rise)} samples of {step * 1e12:.1f} ps a response")

    # Predict the bench's own run, with the taps that its transmitter had
    if options.compare:
        run = read_run(options.compare)
        taps = tuple(options.taps) if options.taps else (0, 0)
        peak, margin = compare(blocks, tapped(rise, step, ui, taps), tapped(fall, step, ui, taps), aggressor,
                               run["stream"], int(run["first"]), int(run["count"]), run["decisions_s"],
                               run["aggressor_first"], **terms)
        print(f"model_pulse_peak_mv = {1e3 * peak:.4f}")
        print(f"model_sampling_margin_mv = {1e3 * margin:.4f}")
        return 0

    # Choose the taps at both rates, and judge the eye at the register defaults
    main_pulse = 0.5 * (rise - fall)
    chosen = choose_taps(main_pulse, step, ui)
    chosen_2g = choose_taps(main_pulse, step, 500e-12)
    taps = tuple(options.taps) if options.taps else DEFAULT_TAPS
    print(f"model: this corner's pulse asks for taps {chosen[0]:+d} {chosen[1]:+d} at 1.6 Gb/s and"
          f" {chosen_2g[0]:+d} {chosen_2g[1]:+d} at 2 Gb/s; the eye is judged at {taps[0]:+d} {taps[1]:+d}")

    # Evaluate with the taps and without
    figures, _ = evaluate(blocks, rise, fall, aggressor, taps, terms)
    plain, _ = evaluate(blocks, rise, fall, aggressor, (0, 0), terms)
    print(f"model: threshold {figures['threshold_mv']:.2f} mV, noise {figures['noise_mv']:.3f} mV rms,"
          f" offset and kickback {figures['bounded_mv']:.2f} mV")
    print(f"model: without taps, timing margin {plain['timing_margin_ui']:.3f} UI,"
          f" cursors {plain['cursor1_pct']:.1f} % and {plain['cursor2_pct']:.1f} %")

    if options.frontend:
        source = f"the model bench run in {os.path.relpath(options.blocks.resolve().parent)}"
        frontend.write(options.frontend, blocks, rise, fall, aggressor, pairs, toggle, step, source)
        print(f"model: front-end file written to {options.frontend}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"timing_margin_notaps_ui = {plain['timing_margin_ui']:.4f}")
    best, best_margin = best_strobe(on_grid(rise, step), on_grid(fall, step), ui, threshold_of(blocks),
                                    blocks["pair_skew_s"], terms["pairs"])
    print(f"best_strobe_notaps_ps = {best * 1e12:.1f}")
    print(f"best_strobe_notaps_margin_mv = {best_margin * 1e3:.4f}")
    print(f"delay_bit_sum_error_pct = {100 * frontend.bit_sum_error(blocks['delay_codes'], blocks['delay_s']):.2f}")
    print(f"trim_lsb_mv = {1e3 * blocks['trim_lsb_v']:.4f}")
    print(f"trim_range_mv = {1e3 * min(blocks['trim_high_v'] - blocks['raw_trip_v'], blocks['raw_trip_v'] - blocks['trim_low_v']):.3f}")
    print(f"tap1_code = {chosen[0]}")
    print(f"tap2_code = {chosen[1]}")
    print(f"tap1_2g_code = {chosen_2g[0]}")
    print(f"tap2_2g_code = {chosen_2g[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
