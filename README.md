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
process. The delay-locked shaper bias, the taps, the logic, the statistical model and the drawn front end come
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
