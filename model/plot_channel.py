"""Channel loss plot"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import channel  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the trace loss and the whole channel's transfer.")
    parser.add_argument("output", nargs="?", type=Path,
                        default=Path(__file__).resolve().parent.parent / "doc" / "channel_loss.png")
    output = parser.parse_args().output

    # Evaluate the model
    frequencies = np.logspace(7, 10, 600)
    loss = channel.trace_loss_db(frequencies)
    ladder = channel.ladder_abcd(frequencies, channel.fit_ladder())
    a, b, c, d = ladder[0, 0], ladder[0, 1], ladder[1, 0], ladder[1, 1]
    reference = channel.IMPEDANCE
    ladder_loss = -20 * np.log10(np.abs(2 / (a + b / reference + c * reference + d)))
    loop, transimpedance = channel.link_response(frequencies)
    peak, peaking, quality = channel.loop_resonance(np.arange(100e6, 10e9 + 1, 1e6))
    print(f"plot: loop peak {peak / 1e9:.3f} GHz, {peaking:.1f} dB over 800 MHz, Q {quality:.1f}")

    # Draw both panels
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.6), sharex=True)
    figure.suptitle("Reicoil channel (model, model/channel.py)", fontsize=11)
    top.semilogx(frequencies / 1e9, loss, label="analytic RLGC")
    top.semilogx(frequencies / 1e9, ladder_loss, "--", label="SPICE ladder")
    top.axvline(0.8, color="gray", linewidth=0.8)
    top.set_ylabel("trace pair loss (dB)")
    top.set_title("10 mm pair between 20 ohm terminations", fontsize=9)
    top.grid(True, which="both", linewidth=0.3)
    top.legend(fontsize=8)

    bottom.semilogx(frequencies / 1e9, 20 * np.log10(np.abs(transimpedance)), label="RX die voltage per TX coil current")
    bottom.semilogx(frequencies / 1e9, 20 * np.log10(np.abs(loop)), label="loop current per TX coil current")
    bottom.axvline(0.8, color="gray", linewidth=0.8)
    bottom.axvline(peak / 1e9, color="gray", linewidth=0.8, linestyle=":")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("dB (ohm, or ratio)")
    bottom.set_title(f"whole channel, RX die coil on 100 ohm, loop peak {peak / 1e9:.2f} GHz, Q {quality:.1f}",
                     fontsize=9)
    bottom.grid(True, which="both", linewidth=0.3)
    bottom.legend(fontsize=8)

    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main()
