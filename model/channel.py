"""Reicoil channel model"""

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, lsq_linear

# Trace pair
# The loss is read between 20 ohm terminations. The pair's own impedance is near 35 - 11j ohm
# at 800 MHz, because its resistance there is twice its reactance, so a match to that impedance
# would read only 1.6 dB. The DC resistance is an assumed value and the skin term takes the rest.
LENGTH = 10e-3                   # m
IMPEDANCE = 20.0                 # ohm, differential, from L' and C' at 800 MHz
DELAY = 62e-12                   # s, from L' and C' at 800 MHz
LOSS_DB = 2.5
LOSS_FREQUENCY = 800e6           # Hz
TAN_DELTA = 0.02                 # at 800 MHz
RESISTANCE_DC = 2.0              # ohm, both traces
DEBYE_LOW = 1e6                  # Hz, lower end of the Debye continuum
DEBYE_HIGH = 100e9               # Hz, upper end


@dataclass(frozen=True)
class Coil:
    inductance: float
    resistance: float


# Coil pairs, pads and the receive termination
DIE_COIL = Coil(1.5e-9, 10.0)
PACKAGE_COIL = Coil(2.2e-9, 3.5)
COUPLING = 0.45
PAD_CAPACITANCE = 150e-15        # F, each die terminal to ground
TERMINATION = 100.0              # ohm, differential, as rx_bias

# Neighbours at 100 um pitch, both ends
# Die to package and package to die share one geometry, so both take -0.012.
NEIGHBOUR_COUPLING = {
    "die_die": -0.014,
    "pkg_die": -0.012,
    "die_pkg": -0.012,
    "pkg_pkg": -0.013,
}

# Ladder
SECTIONS = 8
SKIN_POLES = np.logspace(5.5, 11, 8)       # Hz
DIELECTRIC_POLES = np.logspace(7, 11, 3)   # Hz
FIT_BAND = (1e6, 30e9)                     # Hz
GROUND_RESISTANCE = 1e6                    # ohm, the loop's only path to ground


# Conductor and dielectric
def debye_capacitance(f, c_infinity, c_step):
    """Capacitance per metre of the wideband Debye (Djordjevic-Sarkar) dielectric."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    w_low, w_high = 2 * np.pi * DEBYE_LOW, 2 * np.pi * DEBYE_HIGH
    return c_infinity + c_step * np.log((w_high + 1j * w) / (w_low + 1j * w)) / np.log(w_high / w_low)


def _dielectric():
    """Set the Debye step for tan delta at 800 MHz and the capacitance for 20 ohm and 62 ps there."""
    c_nominal = DELAY / (IMPEDANCE * LENGTH)

    def tan_delta(step_ratio):
        c = debye_capacitance(LOSS_FREQUENCY, 1.0, step_ratio)
        return -c.imag / c.real

    step_ratio = brentq(lambda r: tan_delta(r) - TAN_DELTA, 1e-6, 10.0)
    c_infinity = c_nominal / debye_capacitance(LOSS_FREQUENCY, 1.0, step_ratio).real
    return c_infinity, step_ratio * c_infinity


C_INFINITY, C_STEP = _dielectric()                  # F/m
L_EXTERNAL = IMPEDANCE * DELAY / LENGTH             # H/m
R_DC = RESISTANCE_DC / LENGTH                       # ohm/m


def series_impedance(f, skin):
    """Z' = R'dc + R's sqrt(f) (1 + j) + j w L'. The skin term carries its own internal inductance."""
    f = np.asarray(f, dtype=float)
    return R_DC + skin * np.sqrt(f) * (1 + 1j) + 2j * np.pi * f * L_EXTERNAL


def shunt_admittance(f):
    """Y' = j w C'(f), so G' = w C' tan(delta)."""
    f = np.asarray(f, dtype=float)
    return 2j * np.pi * f * debye_capacitance(f, C_INFINITY, C_STEP)


def trace_network(f, skin=None):
    """The 10 mm pair as a scikit-rf two-port, S referred to 20 ohm."""
    skin = SKIN if skin is None else skin
    frequency = skrf.Frequency.from_f(np.atleast_1d(np.asarray(f, dtype=float)), unit="Hz")
    w = 2 * np.pi * frequency.f
    z = series_impedance(frequency.f, skin)
    y = shunt_admittance(frequency.f)
    media = skrf.media.DistributedCircuit(
        frequency, z0_port=IMPEDANCE, R=z.real, L=z.imag / w, G=y.real, C=y.imag / w)
    return media.line(LENGTH, unit="m")


def trace_loss_db(f, skin=None):
    return -20 * np.log10(np.abs(trace_network(f, skin).s[:, 1, 0]))


def _skin_coefficient():
    return brentq(lambda skin: trace_loss_db(LOSS_FREQUENCY, skin)[0] - LOSS_DB, 1e-6, 1e-1)


SKIN = _skin_coefficient()                          # ohm/(m sqrt(Hz))


# Coil pairs and the whole link
def coil_pair_abcd(f, first, second, coupling):
    """ABCD of two coupled coils, port 1 across the first."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z1 = first.resistance + 1j * w * first.inductance
    z2 = second.resistance + 1j * w * second.inductance
    zm = 1j * w * coupling * math.sqrt(first.inductance * second.inductance)
    return np.array([[z1 / zm, (z1 * z2 - zm * zm) / zm], [1 / zm, z2 / zm]])


def _through(abcd, voltage, current):
    return abcd[0, 0] * voltage + abcd[0, 1] * current, abcd[1, 0] * voltage + abcd[1, 1] * current


def link_response(f):
    """Loop current per TX coil current, and received voltage per TX coil current (ohm).

    The receive die coil is loaded by the 100 ohm termination and its two pads in series."""
    f = np.asarray(f, dtype=float)
    receive_load = 1 / TERMINATION + 2j * np.pi * f * PAD_CAPACITANCE / 2
    trace_abcd = np.moveaxis(trace_network(f).a, 0, -1)
    transmit_abcd = coil_pair_abcd(f, DIE_COIL, PACKAGE_COIL, COUPLING)
    receive_abcd = coil_pair_abcd(f, PACKAGE_COIL, DIE_COIL, COUPLING)

    # Walk back from 1 V across the receive load
    voltage = np.ones_like(f, dtype=complex)
    loop_voltage, loop_current = _through(receive_abcd, voltage, voltage * receive_load)
    send_voltage, send_current = _through(trace_abcd, loop_voltage, loop_current)
    _, coil_current = _through(transmit_abcd, send_voltage, send_current)
    return loop_current / coil_current, voltage / coil_current


def loop_resonance(f):
    """Peak frequency, peak over 800 MHz in dB, and Q from the -3 dB width of the loop current ratio."""
    # Find the peak and its -3 dB edges
    ratio = np.abs(link_response(f)[0])
    peak = int(np.argmax(ratio))
    reference = np.abs(link_response([LOSS_FREQUENCY])[0])[0]
    above = np.flatnonzero(ratio >= ratio[peak] / math.sqrt(2))
    width = f[above[-1]] - f[above[0]]
    return f[peak], 20 * math.log10(ratio[peak] / reference), f[peak] / width


# Ladder fit
def fit_branches(f, target, poles, scale):
    """Weights x_k >= 0 of sum x_k s / (s + p_k) that fit target, error taken relative to scale."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    basis = np.array([s / (s + 2 * np.pi * pole) for pole in poles]).T / scale[:, None]
    goal = target / scale

    # Solve real and imaginary parts together, with no negative element
    weights = lsq_linear(np.vstack([basis.real, basis.imag]), np.concatenate([goal.real, goal.imag]),
                         bounds=(0, np.inf), max_iter=10000).x
    error = np.abs(basis @ weights - goal)
    return weights, error.max()


@dataclass(frozen=True)
class Ladder:
    skin_weights: np.ndarray          # ohm, whole pair, one for each skin pole
    dielectric_weights: np.ndarray    # S, whole pair, one for each dielectric pole
    skin_error: float                 # largest error over the fit band, share of |Z|
    dielectric_error: float           # share of |Y|


def fit_ladder():
    """Fit the pair's loss, with its lossless L and C taken out, to R-L and R-C branches."""
    f = np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), 400)
    z_total = series_impedance(f, SKIN) * LENGTH
    y_total = shunt_admittance(f) * LENGTH

    # Take out the lossless L and C, which the ladder carries as plain elements
    skin = SKIN * np.sqrt(f) * (1 + 1j) * LENGTH
    dielectric = y_total - 2j * np.pi * f * C_INFINITY * LENGTH
    skin_weights, skin_error = fit_branches(f, skin, SKIN_POLES, np.abs(z_total))
    dielectric_weights, dielectric_error = fit_branches(f, dielectric, DIELECTRIC_POLES, np.abs(y_total))
    return Ladder(skin_weights, dielectric_weights, skin_error, dielectric_error)


def ladder_abcd(f, ladder):
    """ABCD of the ladder as the netlist builds it: per section, series Z/N, then shunt Y/N."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = RESISTANCE_DC + s * L_EXTERNAL * LENGTH + sum(
        weight * s / (s + 2 * np.pi * pole) for weight, pole in zip(ladder.skin_weights, SKIN_POLES))
    shunt = s * C_INFINITY * LENGTH + sum(
        weight * s / (s + 2 * np.pi * pole) for weight, pole in zip(ladder.dielectric_weights, DIELECTRIC_POLES))

    # Cascade the sections
    one, zero = np.ones_like(s), np.zeros_like(s)
    section = np.einsum("ij...,jk...->ik...",
                        np.array([[one, series / SECTIONS], [zero, one]]),
                        np.array([[one, zero], [shunt / SECTIONS, one]]))
    result = np.array([[one, zero], [zero, one]])
    for _ in range(SECTIONS):
        result = np.einsum("ij...,jk...->ik...", result, section)
    return result


# SPICE form
def _value(number):
    return f"{number:.5g}"


def _hertz(number):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if number >= scale:
            return f"{number / scale:.3g} {unit}"
    return f"{number:.3g} Hz"


_NETLIST_HEAD = """\
* Reicoil channel model
* Generated by model/channel.py. Edit the generator and run it again.
"""


def _trace_netlist(ladder):
    inductance = L_EXTERNAL * LENGTH / SECTIONS
    capacitance = C_INFINITY * LENGTH / SECTIONS
    lines = [f"* Trace pair, one of {SECTIONS} sections",
             "* Both traces' series loss and inductance sit in trace a. That is exact for the",
             "* loop current, which has no path to ground but one large resistor.",
             ".subckt trace_section a_in a_out b",
             "",
             "* Series branch",
             f"r_dc a_in skin_0 {_value(RESISTANCE_DC / SECTIONS)}  $ {RESISTANCE_DC:g} ohm for the pair at DC"]
    kept = [(w, p) for w, p in zip(ladder.skin_weights, SKIN_POLES) if w > 1e-6 * ladder.skin_weights.sum()]
    for index, (weight, pole) in enumerate(kept):
        resistance = weight / SECTIONS
        lines.append(f"r_skin_{index} skin_{index} skin_{index + 1} {_value(resistance)}"
                     f"  $ skin branch, corner {_hertz(pole)}")
        lines.append(f"l_skin_{index} skin_{index} skin_{index + 1} {_value(resistance / (2 * np.pi * pole))}")
    lines += [f"l_line skin_{len(kept)} a_out {_value(inductance)}  $ external L of {IMPEDANCE:g} ohm and {DELAY * 1e12:g} ps",
              "",
              "* Shunt branch",
              f"c_line a_out b {_value(capacitance)}  $ high-frequency limit of the dielectric"]
    for index, (weight, pole) in enumerate(zip(ladder.dielectric_weights, DIELECTRIC_POLES)):
        if weight <= 1e-6 * ladder.dielectric_weights.sum():
            continue
        conductance = weight / SECTIONS
        lines.append(f"r_dielectric_{index} a_out dielectric_{index} {_value(1 / conductance)}"
                     f"  $ Debye branch, corner {_hertz(pole)}")
        lines.append(f"c_dielectric_{index} dielectric_{index} b {_value(conductance / (2 * np.pi * pole))}")
    lines.append(".ends")
    return lines


def _trace_pair_netlist():
    nodes = ["a_in"] + [f"a_{index}" for index in range(1, SECTIONS)] + ["a_out"]
    lines = ["* Trace pair, 10 mm",
             ".subckt trace_pair a_in a_out b",
             f"r_ground b 0 {GROUND_RESISTANCE:g}  $ the loop's only DC path, for the operating point"]
    for index in range(SECTIONS):
        lines.append(f"x_section_{index} {nodes[index]} {nodes[index + 1]} b trace_section")
    lines.append(".ends")
    return lines


def _channel_body(prefix):
    p = prefix
    die, package = DIE_COIL, PACKAGE_COIL
    pad = f"{PAD_CAPACITANCE * 1e15:g}f"
    return [
        "* Transmit pads",
        f"c_{p}pad_tx_p {p}tx_p 0 {pad}  $ die pad",
        f"c_{p}pad_tx_n {p}tx_n 0 {pad}",
        "",
        "* Transmit coil pair",
        f"l_{p}die_tx {p}tx_p {p}die_tx {die.inductance * 1e9:g}n  $ 70 um outer, 5 turns",
        f"r_{p}die_tx {p}die_tx {p}tx_n {die.resistance:g}  $ met5 3 um lines",
        f"l_{p}pkg_tx {p}loop_a_tx {p}pkg_tx {package.inductance * 1e9:g}n  $ 70 um outer, 7 turns",
        f"r_{p}pkg_tx {p}pkg_tx {p}loop_b {package.resistance:g}  $ 2.5 um lines",
        f"k_{p}tx l_{p}die_tx l_{p}pkg_tx {COUPLING:g}  $ 12 um apart",
        "",
        "* Package loop",
        f"x_{p}trace {p}loop_a_tx {p}loop_a_rx {p}loop_b trace_pair",
        "",
        "* Receive coil pair",
        f"l_{p}pkg_rx {p}loop_a_rx {p}pkg_rx {package.inductance * 1e9:g}n  $ 70 um outer, 7 turns",
        f"r_{p}pkg_rx {p}pkg_rx {p}loop_b {package.resistance:g}  $ 2.5 um lines",
        f"l_{p}die_rx {p}rx_p {p}die_rx {die.inductance * 1e9:g}n  $ 70 um outer, 5 turns",
        f"r_{p}die_rx {p}die_rx {p}rx_n {die.resistance:g}  $ met5 3 um lines",
        f"k_{p}rx l_{p}pkg_rx l_{p}die_rx {COUPLING:g}  $ 12 um apart",
        "",
        "* Receive pads",
        f"c_{p}pad_rx_p {p}rx_p 0 {pad}  $ die pad",
        f"c_{p}pad_rx_n {p}rx_n 0 {pad}",
    ]


def _row_netlist():
    ports = " ".join(f"{side}_{end}_{pole}" for side in "vab" for end in ("tx", "rx") for pole in "pn")
    parameters = " ".join(f"k_{path}={value:g}" for path, value in NEIGHBOUR_COUPLING.items())
    lines = ["* Victim channel with a neighbour channel on each side",
             f".subckt channel_row {ports}",
             f"+ {parameters}"]
    for side, name in (("v", "Victim"), ("a", "Neighbour a"), ("b", "Neighbour b")):
        lines += ["", f"* {name}", *_channel_body(f"{side}_")]
    lines += ["",
              "* Neighbours to victim, four paths at each end",
              "* Die to package and package to die share one geometry, so both default to the same k.",
              "* Neighbours a and b, 200 um apart, are left uncoupled. Their k falls off roughly",
              "* with the cube of the distance and reaches the victim only through a second k."]
    for side in "ab":
        for end in ("tx", "rx"):
            lines += [
                f"k_{side}_{end}_die_die l_v_die_{end} l_{side}_die_{end} {{k_die_die}}",
                f"k_{side}_{end}_pkg_die l_{side}_pkg_{end} l_v_die_{end} {{k_pkg_die}}",
                f"k_{side}_{end}_die_pkg l_{side}_die_{end} l_v_pkg_{end} {{k_die_pkg}}",
                f"k_{side}_{end}_pkg_pkg l_v_pkg_{end} l_{side}_pkg_{end} {{k_pkg_pkg}}",
            ]
    lines.append(".ends")
    return lines


def netlist():
    """Text of channel/channel.spice."""
    lines = [_NETLIST_HEAD.rstrip("\n"), ""]
    lines += _trace_netlist(fit_ladder()) + [""]
    lines += _trace_pair_netlist() + [""]
    lines += ["* One channel, TX die coil terminals to RX die coil terminals",
              ".subckt channel_link tx_p tx_n rx_p rx_n", ""]
    lines += _channel_body("") + [".ends", ""]
    lines += _row_netlist()
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the channel's SPICE model.")
    parser.add_argument("output", nargs="?", type=Path,
                        default=Path(__file__).resolve().parent.parent / "channel" / "channel.spice")
    output = parser.parse_args().output
    ladder = fit_ladder()
    print(f"channel: trace pair {RESISTANCE_DC:g} ohm at DC, {LOSS_DB:g} dB at {LOSS_FREQUENCY / 1e6:g} MHz "
          f"with skin term {SKIN * LENGTH * math.sqrt(LOSS_FREQUENCY):.3f} ohm")
    print(f"channel: ladder fit error, skin {ladder.skin_error:.2%} of |Z|, "
          f"dielectric {ladder.dielectric_error:.2%} of |Y|")
    output.write_text(netlist())
    print(f"channel: wrote {output}")


if __name__ == "__main__":
    main()
