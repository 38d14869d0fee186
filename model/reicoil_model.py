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
TAP_LIMIT = 15

# Register default of the taps, one pair for every corner
# Taps off. On the pulse bench a tap at +15 moves the received pulse by at most 2.5 % of the peak one UI
# after it and by about 8 % one UI later than its name, so no pair reaches the first cursor; the
# registers' reset values are the same pair.
DEFAULT_TAPS = (0, 0)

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

# Launch of each isolated pulse sent with one tap at +15, present only in runs with the taps
TAP_EVENTS = {"tap1_rise_s", "tap1_fall_s", "tap2_rise_s", "tap2_fall_s"}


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
        if key not in NUMBERS and key not in LISTS and key not in TAP_EVENTS:
            raise ValueError(f"{path}:{number}: unknown key {key}")
        try:
            numbers = [float(word) for word in rest]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {key}: {error}") from None
        if not numbers or not all(math.isfinite(value) for value in numbers):
            raise ValueError(f"{path}:{number}: {key} needs finite numbers")
        if key in NUMBERS or key in TAP_EVENTS:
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
    given = TAP_EVENTS & set(values)
    if given and given != TAP_EVENTS:
        raise ValueError(f"{path}: missing {' '.join(sorted(TAP_EVENTS - given))}")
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
    keys = {"stream", "first", "count", "decisions_s", "aggressor_first", "threshold_v", "taps"}
    run = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] not in keys or words[0] in run:
            raise ValueError(f"{path}: unknown or repeated key {words[0]}")
        try:
            values = np.array([float(word) for word in words[1:]])
        except ValueError as error:
            raise ValueError(f"{path}: {words[0]}: {error}") from None
        if not len(values) or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: {words[0]} needs finite numbers")
        run[words[0]] = values if words[0] in ("stream", "decisions_s", "taps") else values[0]
        if words[0] not in ("stream", "decisions_s", "taps") and len(values) != 1:
            raise ValueError(f"{path}: {words[0]} takes one number")
    if set(run) != keys:
        raise ValueError(f"{path}: missing {' '.join(sorted(keys - set(run)))}")
    if len(run["decisions_s"]) != run["count"] or run["first"] + run["count"] > len(run["stream"]) \
            or run["first"] < 1:
        raise ValueError(f"{path}: the decisions do not fit the stream")
    if run["threshold_v"] <= 0 or run["threshold_v"] > 0.2:
        raise ValueError(f"{path}: threshold_v {run['threshold_v']} is no trained threshold in volts")
    taps = run["taps"]
    if len(taps) != 2 or np.any(taps != np.rint(taps)) or np.any(np.abs(taps) > TAP_LIMIT):
        raise ValueError(f"{path}: taps needs two codes from -{TAP_LIMIT} to {TAP_LIMIT}")
    run["taps"] = tuple(int(code) for code in taps)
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


def tapped(pulse, shapes, taps):
    """Main pulse plus each tap's own pulse at code +15, scaled by code / 15.

    shapes holds the two tap pulses of the same edge as pulse, or None for a run without them, which
    then allows taps off only."""
    result = np.array(pulse, dtype=float)
    for index, code in enumerate(taps):
        if abs(code) > TAP_LIMIT or code != int(code):
            raise ValueError(f"tap code {code} is outside -{TAP_LIMIT} to {TAP_LIMIT}")
        if code == 0:
            continue
        if shapes is None:
            raise ValueError(f"tap codes {taps[0]:+d} {taps[1]:+d} asked for, but the run has no tap pulses")
        if len(shapes[index]) != len(result):
            raise ValueError(f"tap {index + 1}'s pulse has {len(shapes[index])} samples, not {len(result)}")
        result += code / TAP_LIMIT * np.asarray(shapes[index], dtype=float)
    return result


def lobes(pulse, threshold):
    """Index spans (start, stop) of the pulse's excursions above the threshold, earliest first, each
    widened to the zero crossings around it."""
    above = np.concatenate([[False], pulse > 0, [False]])
    changes = np.flatnonzero(np.diff(above.astype(int)))
    return [(int(start), int(stop)) for start, stop in zip(changes[0::2], changes[1::2])
            if np.max(pulse[start:stop]) > threshold]


def first_lobe(pulse, threshold):
    """Span of the first lobe over the threshold; the whole pulse when no lobe clears it."""
    spans = lobes(pulse, threshold)
    return spans[0] if spans else (0, len(pulse))


def first_peak_time(pulse, step, threshold=0.0):
    start, stop = first_lobe(pulse, threshold)
    return step * (start + int(np.argmax(pulse[start:stop])))


def lobe_at(pulse, step, threshold, phase, ui):
    """Index, from 1 for the first, of the lobe over the threshold that a decision at phase plus a
    whole number of UI samples; 0 when every such instant misses every lobe."""
    instants = phase % ui + ui * np.arange(int(len(pulse) * step / ui) + 1)
    indices = np.rint(instants / step).astype(int)
    for number, (start, stop) in enumerate(lobes(pulse, threshold), 1):
        if np.any((indices >= start) & (indices < stop)):
            return number
    return 0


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


def pattern_waves(rise, fall, edges, ui, aggressor=None, signs=None, pairs=None, toggle=None, columns=None):
    """StrongARM input in each UI n, against time from that UI's boundary on the eye's grid.

    edges[n] is the transition at the start of UI n. UI n sees the pulse of UI n - k at its own time
    plus k UI, for k of either sign, since the pulse arrives about two UI after its launch. Edges
    wrap around, as in a repeated pattern. The aggressor wave is one rising transition of both
    aggressors, and signs[n] is the sign of their transition at UI n.

    pairs, when given, are what a rise followed one UI later by a fall, and a fall followed by a
    rise, add to their two pulses, because the transmitter cuts the first pulse short. toggle, when
    given, is the aggressors' settled wave over two UI from one of their rises, which then stands
    for the sum of their single transitions. columns, when given, is the (start, stop) range of grid
    points to build."""
    count = len(rise)
    reach = int(math.ceil(count * GRID / ui))
    shifts = range(-reach, reach)
    time = np.arange(count) * GRID
    points = np.arange(*(columns or (0, count)))

    def stack(pulse):
        return np.array([np.interp(points * GRID + k * ui, time, pulse, left=0.0, right=0.0) for k in shifts])

    past = np.array([np.roll(edges, k) for k in shifts]).T
    waves = (past == 1) @ stack(rise) + (past == -1) @ stack(fall)
    if pairs is not None:
        starts = np.where(np.roll(edges, -1) != 0, edges, 0)
        past_starts = np.array([np.roll(starts, k) for k in shifts]).T
        waves = waves + (past_starts == 1) @ stack(pairs[0]) + (past_starts == -1) @ stack(pairs[1])
    if toggle is not None:
        period = len(toggle)
        offset = np.where(np.asarray(signs) > 0, 0, period // 2)
        index = (points[None, :] + offset[:, None]) % period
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


def error_probability(waves, bits, threshold, sigma, bounded, latch=True):
    """Probability of a wrong decision in each UI at each time, from Gaussian noise alone.

    A UI with a transition fails when its pulse does not pass the threshold of its sign. A UI
    without one fails when it crosses the threshold opposite to the level that the SR latch holds,
    since a firing of the same sign only sets that level again; with latch false it fails when
    either comparator fires. The bounded terms take margin from both."""
    bits = np.asarray(bits)
    edges = transitions(bits)[:, None]
    level = np.where(bits == 1, 1.0, -1.0)[:, None]
    detect = q((edges * waves - threshold - bounded) / sigma)
    if latch:
        hold = q((threshold + level * waves - bounded) / sigma)
    else:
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


def passing_window(rate, skew=0.0, span=None):
    """Longest run of grid points where both pairs' BER is under the target: (start, stop) indices.

    span, when given, keeps pair A's instants inside it."""
    shift = int(round(skew / GRID))
    other = np.interp(np.arange(len(rate)) + shift, np.arange(len(rate)), rate, left=1.0, right=1.0)
    inside = np.ones(len(rate), dtype=bool)
    if span is not None:
        inside[:] = False
        inside[span[0]:span[1]] = True
    passing = np.concatenate([[False], (rate < TARGET_BER) & (other < TARGET_BER) & inside, [False]])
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


def statistical_eye(rise, fall, aggressor, ui, threshold, sigma, bounded, skew, latch=True, **terms):
    """BER against strobe time over a PRBS7 cycle, both aggressor phases averaged, with jitter.

    The eye is the passing window around the first lobe of the pulse over the threshold, never a
    later lobe, since the strobe is trained on the first."""
    bits = prbs7(127)
    edges = transitions(bits)
    main = 0.5 * (rise - fall)
    span = first_lobe(main, threshold)

    # Build the rate only where the jitter reaches the first lobe, and fail it elsewhere
    reach = int(math.ceil((DETERMINISTIC_JITTER * ui / 2 + JITTER_SPAN * RANDOM_JITTER + abs(skew)) / GRID)) + 2
    low, high = max(span[0] - reach, 0), min(span[1] + reach, len(rise))
    part = np.zeros(high - low)
    for first in (1.0, -1.0):
        waves = pattern_waves(rise, fall, edges, ui, aggressor, toggling(len(edges), first),
                              columns=(low, high), **terms)
        part += 0.5 * error_probability(waves, bits, threshold, sigma, bounded, latch).mean(axis=0)
    rate = np.ones(len(rise))
    rate[low:high] = with_jitter(part, ui)
    window = passing_window(rate, skew, span)
    if window is None:
        return Eye(0.0, first_peak_time(main, GRID, threshold), rate)
    start, stop = window
    return Eye((stop - start) * GRID / ui, 0.5 * (start + stop - 1) * GRID, rate)


def open_width(rise, fall, aggressor, ui, threshold, bounded, **terms):
    """Width in UI of the stretch of strobe times around the first lobe where every UI of a PRBS7
    cycle, with either aggressor phase, clears its threshold by the bounded terms, with no noise or
    jitter; an idle UI only has to stay off the threshold opposite to its held level."""
    bits = prbs7(127)
    edges = transitions(bits)
    level = np.where(bits == 1, 1.0, -1.0)[:, None]
    clear = np.ones(len(rise), dtype=bool)
    for first in (1.0, -1.0):
        waves = pattern_waves(rise, fall, edges, ui, aggressor, toggling(len(edges), first), **terms)
        detect = (edges[:, None] * waves - threshold)[edges != 0].min(axis=0)
        hold = (threshold + level * waves)[edges == 0].min(axis=0)
        clear &= (detect > bounded) & (hold > bounded)
    window = passing_window(np.where(clear, 0.0, 1.0), span=first_lobe(0.5 * (rise - fall), threshold))
    return 0.0 if window is None else (window[1] - window[0]) * GRID / ui


def margins(rise, fall, aggressor, ui, threshold, at, latch=True, **terms):
    """Smallest distance to the threshold at time at over a PRBS7 cycle, for pulses and for idle UIs.

    An idle UI's distance is to the threshold opposite to its held level, or with latch false to
    the nearer of both. Both aggressor phases are taken and no noise, jitter or bounded term."""
    bits = prbs7(127)
    edges = transitions(bits)
    level = np.where(bits == 1, 1.0, -1.0)
    index = int(round(at / GRID))
    detect, hold = [], []
    for first in (1.0, -1.0):
        values = pattern_waves(rise, fall, edges, ui, aggressor, toggling(len(edges), first), **terms)[:, index]
        idle = edges == 0
        detect.append(np.min(edges[~idle] * values[~idle] - threshold))
        distance = threshold + level[idle] * values[idle] if latch else threshold - np.abs(values[idle])
        hold.append(np.min(distance))
    return float(min(detect)), float(min(hold))


def best_strobe(rise, fall, ui, threshold, skew, pairs=None):
    """Decision instant of pair A, with pair B skew later, where the smallest margin of the rebuilt level over
    a PRBS7 cycle is largest, with no noise or jitter; and that margin.

    The toggling aggressors add a constant to each pair's input, which the trims null at the trained
    instant, so they are left out. Pair A is kept on the first lobe, since the later lobes of a ringing
    pulse can clear the threshold too."""
    bits = prbs7(127)
    edges = transitions(bits)
    level = np.where(bits == 1, 1.0, -1.0)[:, None]
    start, stop = first_lobe(0.5 * (rise - fall), threshold)
    shift = int(round(skew / GRID))
    low, high = max(start - abs(shift), 0), min(stop + abs(shift), len(rise))
    waves = pattern_waves(rise, fall, edges, ui, pairs=pairs, columns=(low, high))
    margin = np.where(edges[:, None] != 0, level * waves - threshold, level * waves + threshold).min(axis=0)
    index = np.arange(low, high)
    other = np.interp(index + shift, index, margin, left=-np.inf, right=-np.inf)
    both = np.minimum(margin, other)
    both[(index < start) | (index >= stop)] = -np.inf
    best = int(np.argmax(both))
    return index[best] * GRID, float(both[best])


def first_lobe_peak(signed, centre_index):
    """Largest local maximum of a signed wave, or its value at the centre when it has none."""
    inner = signed[1:-1]
    local = (inner >= signed[:-2]) & (inner > signed[2:])
    return float(inner[local].max()) if np.any(local) else float(signed[centre_index])


def compare(blocks, rise, fall, aggressor, stream, first, count, decisions, aggressor_first, threshold,
            **terms):
    """The StrongARM input that the model predicts for a bench's own PRBS run, UI by UI.

    stream is every bit sent from the first UI of the run, decisions[i] is the decision instant of
    UI first + i after its own launch, the aggressors' transition at UI n has the sign
    aggressor_first * (-1)^n, and threshold is the trained one at the lane's comparators. Gives the
    smallest first-lobe peak (within half a UI of the isolated pulse's first peak) and the smallest
    distance to the threshold that matters at the decisions, less the kickback.

    Kickback is taken where the lane carries it: a UI whose input lay outside both thresholds had
    every comparator of its pair decide alike, so the next UI's input carries the whole kick. Its
    sign is not measured, so it always takes margin."""
    ui = blocks["ui_s"]
    stream = np.asarray(stream)
    if first < 1 or first + count > len(stream) or len(decisions) != count:
        raise ValueError("the decisions do not fit the stream")
    rise_grid, fall_grid = on_grid(rise, STEP), on_grid(fall, STEP)
    edges = transitions(stream, previous=0)
    waves = pattern_waves(rise_grid, fall_grid, edges, ui, on_grid(aggressor, STEP),
                          toggling(len(edges), aggressor_first), **terms)
    time = np.arange(waves.shape[1]) * GRID
    instants = np.concatenate([[decisions[0]], decisions])
    values = np.array([np.interp(at, time, waves[n]) for n, at in zip(range(first - 1, first + count), instants)])
    agreed = np.abs(values) > threshold
    values = values[1:]
    kick = np.where(agreed[:-1], blocks["kickback_v"], 0.0)

    # Distance to the threshold that matters in each UI
    ran = edges[first:first + count]
    level = np.where(stream[first:first + count] == 1, 1.0, -1.0)
    distance = np.where(ran != 0, ran * values - threshold, threshold + level * values) - kick

    # Smallest first-lobe peak
    main = 0.5 * (rise_grid - fall_grid)
    index = int(round(first_peak_time(main, GRID, threshold) / GRID))
    half = int(round(ui / 2 / GRID))
    peaks = [first_lobe_peak(ran[i] * waves[n, max(index - half, 0):index + half + 1], min(half, index))
             for i, n in enumerate(range(first, first + count)) if ran[i]]
    if not peaks:
        raise ValueError("the run holds no transition")
    return min(peaks), float(distance.min())


# Bench figures
def threshold_of(blocks):
    return blocks["threshold_code"] * blocks["trim_lsb_v"]


def noise_of(blocks):
    return math.hypot(blocks["noise_preamp_v"], blocks["noise_strongarm_v"])


def bounded_of(blocks):
    # The trim converges within one LSB of the null, so one LSB stands for the residual offset
    return blocks["trim_lsb_v"] + blocks["kickback_v"]


def evaluate(blocks, rise, fall, aggressor, taps, terms, shapes=None):
    """Every model figure at one tap pair.

    The interaction terms are taken as measured, without taps."""
    ui = blocks["ui_s"]
    rise_grid = on_grid(tapped(rise, shapes and shapes[0], taps), STEP)
    fall_grid = on_grid(tapped(fall, shapes and shapes[1], taps), STEP)
    aggressor_grid = on_grid(aggressor, STEP)
    threshold = threshold_of(blocks)
    sigma = noise_of(blocks)
    bounded = bounded_of(blocks)
    eye = statistical_eye(rise_grid, fall_grid, aggressor_grid, ui, threshold, sigma, bounded,
                          blocks["pair_skew_s"], **terms)
    detect, hold = margins(rise_grid, fall_grid, aggressor_grid, ui, threshold, eye.centre_s, **terms)
    opening = open_width(rise_grid, fall_grid, aggressor_grid, ui, threshold, bounded, **terms)
    main = 0.5 * (rise_grid - fall_grid)
    at = first_peak_time(main, GRID, threshold)
    ks, values = cursors(main, GRID, ui, at)
    rise_start, rise_stop = first_lobe(rise_grid, threshold)
    fall_start, fall_stop = first_lobe(-fall_grid, threshold)
    peaks = (rise_grid[rise_start:rise_stop].max(), -fall_grid[fall_start:fall_stop].min())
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
        "peak_mv": 1e3 * min(peaks),
        "peak_high_mv": 1e3 * max(peaks),
        "threshold_mv": 1e3 * threshold,
        "noise_mv": 1e3 * sigma,
        "bounded_mv": 1e3 * bounded,
    }
    return figures, eye


def best_taps(blocks, rise, fall, aggressor, shapes, terms, codes=range(-TAP_LIMIT, TAP_LIMIT + 1)):
    """This corner's best tap pair: of the pairs within 0.005 UI of the largest timing margin, the one
    with the largest margin at the best strobe instant without noise or jitter (to 0.1 mV), then the
    smallest summed ISI at the first lobe's peak. The eye's grid and jitter tails move the timing
    margin by a few grid points, and an idle UI with no ISI caps the margin at the threshold, hence
    the tolerances. Gives the pair, its timing margin and that margin."""
    ui = blocks["ui_s"]
    threshold = threshold_of(blocks)
    aggressor_grid = on_grid(aggressor, STEP)
    judged = []
    for first in codes:
        for second in codes:
            rise_grid = on_grid(tapped(rise, shapes[0], (first, second)), STEP)
            fall_grid = on_grid(tapped(fall, shapes[1], (first, second)), STEP)
            eye = statistical_eye(rise_grid, fall_grid, aggressor_grid, ui, threshold, noise_of(blocks),
                                  bounded_of(blocks), blocks["pair_skew_s"], **terms)
            _, margin = best_strobe(rise_grid, fall_grid, ui, threshold, blocks["pair_skew_s"], terms["pairs"])
            main = 0.5 * (rise_grid - fall_grid)
            isi = hold_isi(main, GRID, ui, first_peak_time(main, GRID, threshold))
            judged.append(((first, second), eye.timing_margin_ui, margin, isi))
    widest = max(entry[1] for entry in judged)
    best = max((entry for entry in judged if entry[1] >= widest - 0.005),
               key=lambda entry: (round(entry[2], 4), -entry[3], -abs(entry[0][0]) - abs(entry[0][1])))
    return best[:3]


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


def tap_pulses(blocks, waves, rise, fall, name="sample"):
    """Each tap's own pulse at code +15 after a rise and after a fall: the response of an isolated
    pulse sent with that tap at +15 and the other at 0, less the victim's own pulse with taps at 0.
    None for a run without tap pulses."""
    if "tap1_rise_s" not in blocks:
        return None
    times, values = waves["time"], waves[name]
    length = blocks["response_s"]
    shapes = {}
    for edge, own in (("rise", rise), ("fall", fall)):
        for tap in (1, 2):
            shapes[edge, tap] = response(times, values, blocks[f"tap{tap}_{edge}_s"], length, STEP) - own
    return (shapes["rise", 1], shapes["rise", 2]), (shapes["fall", 1], shapes["fall", 2])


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


def trained_strobe_code(path):
    """Bit 0's strobe code from the training's codes file."""
    codes = [line.split() for line in Path(path).read_text().splitlines() if line.split()[:2] == ["strobe", "0"]]
    if len(codes) != 1 or len(codes[0]) != 3 or not codes[0][2].isdigit() or int(codes[0][2]) > 255:
        raise ValueError(f"{path}: no single strobe code from 0 to 255 for bit 0")
    return int(codes[0][2])


def strobe_lobe(blocks, rise, fall, code):
    """Pair A's decision instant after the launch at a strobe code, and the lobe that it samples."""
    if not 0 <= code <= 255:
        raise ValueError(f"strobe code {code} is outside 0 to 255")
    delays = frontend.delay_table(blocks["delay_codes"], blocks["delay_s"])
    decision = blocks["strobe0_s"] + delays[code]
    main = on_grid(0.5 * (rise - fall), STEP)
    return decision, lobe_at(main, GRID, threshold_of(blocks), decision, blocks["ui_s"])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Statistical eye of one Reicoil bit from its block runs.")
    parser.add_argument("blocks", type=Path, help="block figures written by the bench")
    parser.add_argument("waves", type=Path, help="the bench's pulse run, time and sample columns")
    parser.add_argument("--frontend", type=Path, help="write the logic bench's front-end file here")
    parser.add_argument("--taps", type=int, nargs=2, help="judge the eye at these tap codes, not the defaults")
    parser.add_argument("--compare", type=Path, help="predict a bench's PRBS run described in this file")
    trained = parser.add_mutually_exclusive_group()
    trained.add_argument("--strobe-code", type=int, help="name the lobe that bit 0's trained strobe code samples")
    trained.add_argument("--codes", type=Path, help="the same, with the code from the training's codes file")
    options = parser.parse_args(arguments)
    if options.compare and (options.strobe_code is not None or options.codes):
        parser.error("--compare takes no strobe code")

    blocks = read_blocks(options.blocks)
    waves = read_waves(options.waves)
    rise, fall, aggressor = responses(blocks, waves)
    shapes = tap_pulses(blocks, waves, rise, fall)
    step, ui = STEP, blocks["ui_s"]
    pairs, toggle = interactions(blocks, waves, rise, fall)
    terms = terms_on_grid(pairs, toggle, ui)
    print(f"model: corner {blocks['corner']}, {len(rise)} samples of {step * 1e12:.1f} ps a response")

    # Predict the bench's own run, with its taps, trained threshold and decision instants
    if options.compare:
        run = read_run(options.compare)
        taps = run["taps"]
        peak, margin = compare(blocks, tapped(rise, shapes and shapes[0], taps),
                               tapped(fall, shapes and shapes[1], taps), aggressor, run["stream"],
                               int(run["first"]), int(run["count"]), run["decisions_s"], run["aggressor_first"],
                               run["threshold_v"], **terms)
        print(f"model_pulse_peak_mv = {1e3 * peak:.4f}")
        print(f"model_sampling_margin_mv = {1e3 * margin:.4f}")
        return 0

    # Name the lobe that the trained strobe code samples
    taps = tuple(options.taps) if options.taps else DEFAULT_TAPS
    if options.strobe_code is not None or options.codes:
        code = options.strobe_code if options.codes is None else trained_strobe_code(options.codes)
        decision, lobe = strobe_lobe(blocks, tapped(rise, shapes and shapes[0], taps),
                                     tapped(fall, shapes and shapes[1], taps), code)
        where = {0: "no lobe over the threshold", 1: "the first lobe"}.get(lobe, f"lobe {lobe}")
        print(f"model: strobe code {code} decides {1e12 * decision:.0f} ps after the launch, on {where}")
        print(f"strobe_lobe = {lobe}")
        return 0

    # Judge the eye at the register defaults and with the taps off
    figures, _ = evaluate(blocks, rise, fall, aggressor, taps, terms, shapes)
    plain, _ = evaluate(blocks, rise, fall, aggressor, (0, 0), terms, shapes)
    print(f"model: threshold {figures['threshold_mv']:.2f} mV, noise {figures['noise_mv']:.3f} mV rms,"
          f" offset and kickback {figures['bounded_mv']:.2f} mV")
    print(f"model: taps {taps[0]:+d} {taps[1]:+d}, timing margin {figures['timing_margin_ui']:.3f} UI;"
          f" taps off, {plain['timing_margin_ui']:.3f} UI, cursors {plain['cursor1_pct']:.1f} % and"
          f" {plain['cursor2_pct']:.1f} %")

    # Find this corner's best tap pair from the tap pulses of the run
    if shapes is None:
        print("model: the run has no tap pulses, so the taps are judged off only")
    else:
        chosen, chosen_margin, chosen_strobe = best_taps(blocks, rise, fall, aggressor, shapes, terms)
        print(f"model: this corner's best taps {chosen[0]:+d} {chosen[1]:+d}, timing margin {chosen_margin:.3f} UI"
              f" ({1e3 * chosen_strobe:.2f} mV at the best strobe); the defaults {taps[0]:+d} {taps[1]:+d},"
              f" {figures['timing_margin_ui']:.3f} UI")

    # Skew between the strobe pairs at the StrongARM clocks
    skew = blocks["pair_skew_s"]
    print(f"model: pair B decides {1e12 * skew:.1f} ps after pair A, less one UI, at the StrongARM clocks at code 0")

    if options.frontend:
        source = f"the model bench run in {os.path.relpath(options.blocks.resolve().parent)}"
        frontend.write(options.frontend, blocks, tapped(rise, shapes and shapes[0], taps),
                       tapped(fall, shapes and shapes[1], taps), aggressor, pairs, toggle, step, source, taps)
        print(f"model: front-end file written to {options.frontend}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"timing_margin_notaps_ui = {plain['timing_margin_ui']:.4f}")
    if shapes is not None:
        print(f"tap1_best_code = {chosen[0]}")
        print(f"tap2_best_code = {chosen[1]}")
        print(f"timing_margin_best_taps_ui = {chosen_margin:.4f}")
    best, best_margin = best_strobe(on_grid(rise, step), on_grid(fall, step), ui, threshold_of(blocks),
                                    skew, terms["pairs"])
    print(f"best_strobe_notaps_ps = {best * 1e12:.1f}")
    print(f"best_strobe_notaps_margin_mv = {best_margin * 1e3:.4f}")
    print(f"pair_skew_ps = {abs(skew) * 1e12:.2f}")
    print(f"delay_bit_sum_error_pct = {100 * frontend.bit_sum_error(blocks['delay_codes'], blocks['delay_s']):.2f}")
    print(f"trim_lsb_mv = {1e3 * blocks['trim_lsb_v']:.4f}")
    print(f"trim_range_mv = {1e3 * min(blocks['trim_high_v'] - blocks['raw_trip_v'], blocks['raw_trip_v'] - blocks['trim_low_v']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
