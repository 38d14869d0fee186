"""Front-end file for the logic bench"""

import math

import numpy as np

# Raw offsets of the 32 StrongARMs
# The corner runs have no mismatch, so each StrongARM's offset is this corner's systematic offset
# plus a fixed-seed draw. The spread is about the worst raw offset of the offset bench's 30
# mismatch samples at tt (20.5 mV) over 2.5 sigma. Bit 0 gets no draw, so that its trained trims
# serve the transistor lane, whose StrongARMs have no mismatch either.
OFFSET_SIGMA = 8e-3              # V
OFFSET_SEED = 20240601
TRIM_MIN, TRIM_MAX = -128, 127


def delay_table(codes, delays):
    """Delay at every code relative to code 0, interpolated between the measured codes.

    The line is not quite binary: its eight code-bit weights add up to about 6 % more than the
    delay at code 255 (model bench, tt, schematic), so the table interpolates in the code instead."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes[0] != 0 or codes[-1] != 255 or np.any(np.diff(codes) <= 0):
        raise ValueError(f"the measured codes {codes.astype(int).tolist()} do not ascend from 0 to 255")
    if np.any(np.diff(delays) <= 0):
        worst = int(np.argmin(np.diff(delays)))
        raise ValueError(f"the delay falls from code {int(codes[worst])} to {int(codes[worst + 1])}")
    return np.interp(np.arange(256), codes, delays - delays[0])


def bit_sum_error(codes, delays):
    """How far the code-bit weights' sum misses the delay at code 255, as a share of it."""
    measured = dict(zip((int(code) for code in codes), delays))
    weights = sum(measured[1 << bit] - measured[0] for bit in range(8))
    return weights / (measured[255] - measured[0]) - 1


def offsets(raw_trip):
    """Raw offsets of the 32 StrongARMs, positive towards firing."""
    generator = np.random.default_rng(OFFSET_SEED)
    spread = OFFSET_SIGMA * generator.standard_normal(32)
    spread[:4] = 0.0
    return -raw_trip + spread


def lines(blocks, rise, fall, aggressor, pairs, toggle, step, source="the model bench", taps=(0, 0)):
    """The front-end file's lines, every value an integer."""
    ui = blocks["ui_s"]
    delays = delay_table(blocks["delay_codes"], blocks["delay_s"])
    line0 = blocks["line_delay0_s"]
    responses = [rise, fall, aggressor, *pairs]
    if len(pairs) != 2 or any(len(wave) != len(rise) for wave in responses):
        raise ValueError("the pulses, the aggressors' response and the two cut-pulse terms differ in length")
    period = int(round(2 * ui / step))
    if abs(period * step - 2 * ui) > 1e-15 or len(toggle) != period:
        raise ValueError(f"the toggling wave holds {len(toggle)} samples, not the {period} of two UI")

    def integers(values, scale):
        return " ".join(str(int(round(value * scale))) for value in values)

    return [
        f"# Reicoil front end at {blocks['corner']}, written by model/frontend.py from the block runs (schematic)"
        f" of {source}",
        "# strobe0_ps is the decision instant of pair A at code 0 (strobe edge plus the comparator's aperture),",
        "# and pair B decides pair_skew_ps after it, less one UI.",
        "# ring_ps is estimated as twice the strobe line's own delay, since rx_ring is not built yet.",
        f"# pulse_uv and fall_uv carry the transmit taps at {taps[0]:+d} {taps[1]:+d}, and the other terms none.",
        "# pair_rise_uv is what a rise followed one UI later by a fall adds to their two pulses, from the rise,",
        "# and pair_fall_uv the same for a fall followed by a rise.",
        "# xtalk_uv is one rise of both aggressors, and toggle_uv their settled wave when both toggle every UI,",
        "# over two UI from the start of a UI in which they rise.",
        f"corner {blocks['corner']}",
        f"ui_ps {round(ui * 1e12)}",
        f"step_ps {round(step * 1e12)}",
        f"pulse_n {len(rise)}",
        f"pulse_uv {integers(rise, 1e6)}",
        f"fall_uv {integers(fall, 1e6)}",
        f"pair_rise_uv {integers(pairs[0], 1e6)}",
        f"pair_fall_uv {integers(pairs[1], 1e6)}",
        f"xtalk_uv {integers(aggressor, 1e6)}",
        f"toggle_n {period}",
        f"toggle_uv {integers(toggle, 1e6)}",
        f"strobe0_ps {round(blocks['strobe0_s'] * 1e12)}",
        f"pair_skew_ps {round(blocks['pair_skew_s'] * 1e12)}",
        f"delay_ps {integers(delays, 1e12)}",
        f"noise_uv {round(math.hypot(blocks['noise_preamp_v'], blocks['noise_strongarm_v']) * 1e6)}",
        f"kickback_uv {round(blocks['kickback_v'] * 1e6)}",
        f"trim_lsb_uv {round(blocks['trim_lsb_v'] * 1e6)}",
        f"trim_min {TRIM_MIN}",
        f"trim_max {TRIM_MAX}",
        f"threshold_code {int(blocks['threshold_code'])}",
        f"offset_uv {integers(offsets(blocks['raw_trip_v']), 1e6)}",
        f"ring_ps {round(2 * line0 * 1e12)} {round(2 * (line0 + delays[255]) * 1e12)}",
    ]


def write(path, blocks, rise, fall, aggressor, pairs, toggle, step, source="the model bench", taps=(0, 0)):
    with open(path, "w") as handle:
        handle.write("\n".join(lines(blocks, rise, fall, aggressor, pairs, toggle, step, source, taps)) + "\n")
