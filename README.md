# Reicoil

Reicoil is contactless die-to-die I/O IP for chiplets flip-mounted on an organic package, on SKY130. Eight data
bits and a forwarded clock cross at 1.6 Gb/s per bit by pulse-mode inductive coupling. Every transition of a bit
sends one current pulse through a spiral in the die's top metal. The pulse couples into a spiral on the package,
runs along a closed 10 mm trace pair to a second package spiral, and couples up into the neighbour die. The
receiver samples the first lobe of each received pulse with StrongARMs set at +Vth and -Vth and rebuilds the
level from its sign. A forwarded clock crosses on its own coil pair, matched to the data path, and a delay line
sets each bit's strobe.

```
 logic: 8 x 200 Mb/s                                                    logic: 16 x 200 Mb/s
   |                                                                                 ^
 tx_mux2 tree 8:4 @200, 4:2 @400, 2:1 @800 MHz                  rx_demux 1:2 @strobe/2, @strobe/4
   |                                                                                 ^
 tx_pulse -> tx_bridge =||= channel =||= rx_bias -> rx_preamp -> 4 x rx_strongarm -> 4 x rx_srlatch
   (bias_gen)          die coil, package coil,                      ^ strobe: pair A on its rising edge,
                       10 mm trace pair,                            |         pair B on its falling edge
                       package coil, die coil                   rx_delay (8-bit code, one per bit)
                                                                    ^
 clock lane: tx_lane sending 1010 =||= channel =||= rx_bias -> rx_preamp -> rx_hyst -> 8 strobe lines
```

The first lane is built at the typical corner. Every block of the data path and the clock path is a first-cut
transistor cell: an xschem schematic in `cells/` for each leaf and SPICE in `netlist/` for the upper levels
(`tx_lane`, `rx_lane`, `rx_clock`). The channel in `channel/` is the project's own model: lumped coil pairs with
their coupling coefficients, 150 fF die pads, an RLGC ladder for the 10 mm trace pair with skin-effect and
dielectric branches, and two whole neighbour channels coupled to the victim through four paths at each end.
The shaper is biased from `bias_gen` and the transmitter has no post-cursor taps yet, so its edges follow the
process. The clock lane's bridge runs at half the data lane's current, which is all that rx_hyst needs. The delay-locked shaper bias, the taps, the logic, the statistical model and the drawn front end come
later; `signoff/pending` lists each of them.

## Getting started

You need the machine's tools on `PATH`: ngspice, xschem, Tcl with tcllib, Python 3 and the sign-off command
`signoff`, which judges the project's figures against its limits. The SKY130 PDK must be in `$PDK_ROOT`
(default `/opt/pdk`). Only the last line of `signoff run`, when it reads `SIGNOFF PASS`, is a sign-off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | netlists the cells and runs the lane bench at the typical corner, printing its figures |
| `make check` | builds the Python environment and the netlists, runs the measurement tests, then `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` installs the Debian packages that the build uses and calls `make check`. The Python packages in
`requirements.txt` (NumPy, SciPy, scikit-rf, Matplotlib) are installed into `build/venv` from PyPI.

## Results

Every figure below comes from a transistor-level run of the schematics (with junction areas and estimated wire
loads) through the channel model, unless the source column says otherwise. None comes from an extracted layout
or from the statistical model, which are not built yet. Each was printed by `signoff sim signoff/reicoil.toml
BENCH --corner CORNER` or by the whole `signoff run` of CI, on the bench named in the run column.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| PRBS7 bit errors, 1.6 Gb/s, both neighbours toggling, bench codes | 0 | 0 in 127 bits at tt, ss and ff | `lane`, tt, ss, ff | schematic |
| Smallest first-lobe peak at a StrongARM input over the PRBS7 run | at least 60 mV | 55.3 mV at tt, 52.6 mV at ss (open), 71.9 mV at ff | `lane`, tt, ss, ff | schematic |
| First-lobe peak of an isolated pulse | plan 70 to 86 mV | 76.4 mV at tt, 72.0 mV at ss, 93.4 mV at ff | `lane`, tt, ss, ff | schematic |
| Smallest input at a decision with a pulse, largest of either sign without | 25 mV threshold | 44.0 mV, 19.8 mV at tt; 31.9, 13.5 mV at ss; 62.9, 25.6 mV at ff | `lane`, tt, ss, ff | schematic |
| Energy, data lane and whole clock path with eight strobe lines | at most 45 pJ/bit at tt | 42.9 pJ/bit at tt (44.3 at ss) | `lane`, tt and ss | schematic |
| Residual StrongARM offset after trim, worst of 30 mismatch samples | at most 8 mV | 1.73 mV (raw up to 20.5 mV) | `offset`, tt | schematic |
| Trim LSB and the smaller end of the trim range, 30 samples | plan 1 to 1.5 mV, 120 mV | 1.29 to 1.41 mV, 164 mV | `offset`, tt | schematic |
| Strobe delay range | at least 640 ps at ff | 946 ps at ff, 1569 ps at tt, 2488 ps at ss | `delay`, ff, tt, ss | schematic |
| Largest strobe delay step, monotonic | at most 20 ps at ss | 11.3 ps at ss, 8.1 ps at tt, 5.8 ps at ff, monotonic at all three | `delay`, ss, tt, ff | schematic |
| Restored clock transitions per period, duty error | 2, plan 10 ps | 2 at every corner; 1.0 ps at tt, 24.0 ps at ss, 30.5 ps at ff | `clock`, tt, ss, ff | schematic |
| Distance from rx_hyst's trip point to the clock input's dips | at least 0 mV | -21.4 mV at tt, -11.3 mV at ss, -52.8 mV at ff (open) | `clock`, tt, ss, ff | schematic |
| Coil current rise, fall and peak, worse sign | plan 250, 450 ps, 22 mA | 303, 437 ps, 15.7 mA at tt; 318, 527 ps at ss; 283, 380 ps at ff | `pulse`, tt, ss, ff | schematic |
| One aggressor through all four paths at the strobe, and its largest within the lobe | plan 6.5 % | 1.2 %, 6.2 % at tt; 0.2 %, 6.1 % at ss; 2.6 %, 8.4 % at ff | `crosstalk`, tt, ss, ff | schematic |
| Trace pair loss at 800 MHz | plan 2.5 dB | 2.52 dB | `channel` | channel model |
| Package loop peak and its peaking over 800 MHz | plan near 2.6 GHz | 2.51 GHz, 16.1 dB | `channel` | channel model |

![Lane eye at tt](doc/lane_eye.png)

The eye above folds the StrongARM input of the same `lane` run at tt on both pairs' decision instants (generated
by `model/plot_lane_eye.py` from that run's waves, schematic). The dashed lines are the thresholds of 25 mV.

The energy of the lane at tt splits as follows (`lane`, tt, schematic). The seven strobe lines that the lane does
not simulate in full are counted at code 255 from the bench's own run of one line.

| Block | pJ/bit |
|---|---|
| TX data lane | 8.36 |
| TX clock lane, bridge at half the data lane's current | 10.74 |
| RX data lane | 5.36 |
| RX clock path without the strobe lines | 4.65 |
| Eight strobe lines | 13.72 |
| Bias generators | 0.11 |
| Total | 42.9 |

The lane cost 1150 CPU seconds at tt on a quiet machine, and 1397 at tt, 1275 at ss and 1666 at ff in a whole
sign-off run with eight benches side by side, against a budget of 400 at tt. Its PRBS7 run alone is a transistor deck of about 2600 MOSFETs over 110 ns at a 10 ps largest step, and larger
steps moved the strobe line's delay.

## The lane bench

`scripts/lane.tcl` drives the bench at one corner. It simulates the blocks through the corner header and netlist
that `signoff` writes and finds its own codes in three steps, which it prints:

1. An isolated pulse through the whole lane gives the peak time at the StrongARM input and the phase of the
   restored clock. A run of the strobe line at codes 0, 16, 128 and 255 and a bisection of the StrongARM's
   decision instant then give the delay code that puts the earlier of the two comparator pairs on the peak.
2. A successive-approximation search on the sense path finds each StrongARM's trim null, and a test input
   gives the LSB. The threshold code of 25 mV at tt (18 LSB) is added to the +Vth comparators and subtracted
   from the -Vth ones.
3. The whole lane runs 16 settling bits and 127 bits of PRBS7 at 1.6 Gb/s. Both neighbour channels toggle
   every UI, aligned with the victim and with the same polarity. Each neighbour's die coil carries twice the
   clock lane's coil current, which is the data lane's current toggling every UI. The sixteen decision streams are sampled at the 200 MHz word clock, the level is
   rebuilt from the set and reset decisions, and the bits are compared with those sent.

These codes are the bench's own. The logic that trains them on the model is not built yet, and
`signoff/pending` says so.

## Open items

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built,
each with its reason. CI prints it after the sign-off run. The main open items of the first lane are the
smallest pulse peak over the PRBS7 run at tt and ss (the 010 pattern, which the taps are meant to cure), the
clock input's dips, which no static hysteresis clears, and codes trained by the logic in place of the bench's
own.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, each device's size with its reason |
| `netlist/` | SPICE upper levels: `tx_lane`, `rx_lane`, `rx_clock` |
| `channel/` | channel model, generated by `model/channel.py` |
| `benches/` | ngspice deck templates of the benches |
| `scripts/` | Tcl bench drivers and the measurement code |
| `model/` | Python channel model and plot generators |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `tests/` | tests of the measurement code and the channel, and their inputs in `tests/cases/` |
| `doc/` | design review table, design failures, plots |

`make plots` regenerates `doc/channel_loss.png` and `doc/lane_eye.png`, the eye from the last `make lane`.
