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
 clock lane: tx_lane_clock sending 1010 =||= channel =||= rx_bias -> rx_preamp -> rx_hyst -> 8 strobe lines
```

Every block of the data path and the clock path is a transistor cell: an xschem schematic in `cells/` for each
leaf and SPICE in `netlist/` for the upper levels (`tx_lane`, `tx_lane_clock`, `rx_lane`,
`rx_clock`, `rx_ring`).
The channel in `channel/` is the project's own model: lumped coil pairs with their coupling coefficients, 150 fF
die pads, an RLGC ladder for the 10 mm trace pair with skin-effect and dielectric branches, and two whole
neighbour channels coupled to the victim through four paths at each end.

The design is at this stage:

- The lane bench carries PRBS7 at 1.6 Gb/s through the tapped data lane `tx_lane`, the clock lane
  `tx_lane_clock` and `tx_dll`, on the strobe and trim codes that the logic trained on the model of its corner,
  and compares its run with the statistical model. The model and crosstalk benches place the same transmitter.
- `tx_dll` locks a replica of the shaper's stages to the 800 MHz clock, and the shaper that it sets
  (`tx_pulse`) drives the lean bridge with two post-cursor taps (`tx_bridge`, 310 devices), and the same
  bridge with its taps held at 0 in the clock lane.
- The logic in `rtl/` trains itself around a behavioural front end in Icarus, and around the model of each corner
  in the model bench.
- The model in `model/` builds the pulse response at the StrongARM input from block runs at the corner and
  gives the statistical eye.
- The strobe line's tracking ring `rx_ring` runs on the delay bench, which applies the tracking law.

The drawn front end, the logic's OpenROAD flow, the 2 Gb/s lane and the datasheet come later, and
`signoff/pending` lists them with every row that is not met.

## Getting started

You need the machine's tools on `PATH`: ngspice, xschem, Icarus Verilog, Verilator, Yosys, Tcl with tcllib,
Python 3 and the sign-off command `signoff`, which judges the project's figures against its limits. The SKY130 PDK must be in `$PDK_ROOT`
(default `/opt/pdk`). Only the last line of `signoff run`, when it reads `SIGNOFF PASS`, is a sign-off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | netlists the cells and runs the lane bench at the typical corner, printing its progress as it runs and then its figures and rows (about an hour) |
| `make check` | builds the Python environment and the netlists, runs the measurement tests, then `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make logic` | runs the logic bench's cases in Verilator and the reset test in Icarus |
| `make crossed` | runs the shortest bench of each block (dll, pulse, offset, delay, clock) at the crossings of the specification's ranges (slow and cold, fast and hot at either supply end, passives against transistors), outside CI |

`.ci/run` installs the Debian packages that the build uses and calls `make check`. The Python packages in
`requirements.txt` (NumPy, SciPy, scikit-rf, Matplotlib) are installed into `build/venv` from PyPI.

## Results

Every figure below comes from a transistor-level run of the schematics (with junction areas and estimated wire
loads) through the channel model, unless the source column says otherwise. None comes from an extracted layout.
Figures marked model come from the statistical model on that bench's own block runs at the corner; the rows run as `lane` model step come from the lane bench's second step (the same script as the `model` bench) in one run of the lane at tt, ss and ff. Each was
printed by `signoff sim signoff/reicoil.toml BENCH --corner CORNER` or by the whole `signoff run` on the bench
named in the run column; the lane ran on the tapped transmitter with tx_dll, the taps at their register defaults
of 0, and the codes that the logic trained on the model.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| PRBS7 bit errors, 1.6 Gb/s, both neighbours toggling, trained codes | 0 | 0 in 127 bits at tt and at ff; no trained codes at ss (open) | `lane`, tt, ss, ff, CI run of c2b4835 | schematic |
| Smallest first-lobe peak at a StrongARM input over the PRBS7 run | at least 60 mV | 54.1 mV at tt, 33.3 mV at ff (open) | `lane`, tt, ff, CI run of c2b4835 | schematic |
| Energy, data lane, tx_dll and whole clock path with eight strobe lines | at most 45 pJ/bit at tt | 47.49 pJ/bit at tt (open) | `lane`, tt, CI run of c2b4835 | schematic |
| Model against transistors, smallest peak over the PRBS7 run | at most 20 % | 2.7 % at tt, 67.5 % at ff (open) | `lane`, tt, ff, CI run of c2b4835 | model and schematic |
| Model against transistors, sampling margin at the same decisions | at most 20 % | 13.9 % at tt (20.79 against 18.26 mV), 481 % at ff (open) | `lane`, tt, ff, CI run of c2b4835 | model and schematic |
| Timing margin at an estimated BER of 1e-12, taps off | at least 0.12 UI at ss | 0.094 UI at tt, 0 at ss and ff (open) | `lane` model step, tt, ss, ff, CI run of c2b4835 | model |
| Detect and hold margins at the eye centre, in noise sigma | plan 7 | 25.2 and 15.9 at tt; 10.4 and -11.1 at ss (open); 10.5 and 20.0 at ff | `lane` model step, tt, ss, ff, CI run of c2b4835 | model |
| Skew between the strobe pairs at the StrongARM clocks, code 0 | at most 10 ps | 5.4 ps at tt, 4.6 ps at ss, 22.2 ps at ff (open) on the three-stage rx_hyst driver | `lane` model step, tt, ss, ff, CI run of c2b4835 | schematic |
| Lobe that bit 0's trained strobe code samples | the first | the first at tt and ff; no trained code at ss | `lane` model step, tt, ss, ff | model on block runs |
| Isolated first-lobe peak through the lane's transmitter, both signs | plan 70 to 86 mV | 81.1 and 83.4 mV at tt, 75.2 and 76.9 mV at ss, 91.1 and 95.2 mV at ff (open) | `lane` model step, tt, ss, ff, CI run of c2b4835 | model on block runs |
| Training from reset to mission, worst of four starting words | at most 40 us | 31.5 us at tt and ff; no mission within 80 us at ss (open) | `lane` model step, tt, ss, ff, CI run of c2b4835 | RTL on the model |
| Logic bench cases and failed checks, unknown outputs after reset | at least 3, 0, 0 | 53 cases, 0 failures, 0 unknowns | `logic` | RTL |
| Residual StrongARM offset after trim, worst of 30 mismatch samples | at most 8 mV | 1.73 mV (raw up to 20.5 mV) at the code that the search ends on, the largest code whose trip lies below zero, which `reicoil_cal` keeps; 0.75 mV at the better of that code and its neighbour, which the bench's row takes and the logic does not pick | `offset`, tt, CI run of c2b4835 | schematic |
| Trim LSB and the smaller end of the trim range, 30 samples | plan 1 to 1.5 mV, 120 mV | 1.29 to 1.41 mV, 164 mV | `offset`, tt | schematic |
| Strobe delay range | at least 640 ps at ff | 717 ps at ff, 1134 ps at tt, 1687 ps at ss | `delay`, ff, tt, ss | schematic |
| Largest strobe delay step, monotonic | at most 20 ps at ss | 7.10 ps at ss, 5.04 ps at tt, 3.35 ps at ff, monotonic at all three | `delay`, ss, tt, ff | schematic |
| Strobe drift over 1.71 to 1.89 V and -40 to 125 C, untracked and tracked | 30 ps tracked | 239 and 11.7 ps at tt, 442 and 16.2 ps at ss, 359 and 13.9 ps at ff | `delay`, tt, ss, ff | schematic |
| Largest skew between the two strobe pairs over the codes, equal loads | 10 ps | 3.21 ps at tt, 5.89 ps at ss, 5.25 ps at ff | `delay`, tt, ss, ff | schematic |
| Edge displacement at the 127 to 128 code step under a running strobe | 20 ps | 31.7 ps at tt, 60.6 ps at ss, 42.1 ps at ff (open) | `delay`, tt, ss, ff | schematic |
| Energy of one strobe line at code 255 | plan 1.5 pJ a UI at tt | 1.368 pJ at tt (1.336 at ff) | `delay`, tt, ff | schematic |
| tx_dll lock from the fast and the slow end, ripple | 2 us, 2 mV | 65.8 and 64.5 ns, 0.51 mV at tt; 134.5 and 125.8 ns, 1.15 mV at ss; 62.0 and 62.0 ns, 0.62 mV at ff; one period at all three, delay error +0.17, +0.60 and -0.50 % | `dll`, tt, ss, ff, CI run of c2b4835 | schematic |
| Coil current rise and fall with the shaper set by tx_dll, each sign against tt | 3 % | 388.4 and 398.8 ps, 472.7 and 477.8 ps at tt; +6.0 % and +40.6 % at ss, -9.2 % and -13.3 % at ff (open) | `pulse`, tt, ss, ff | schematic |
| Cursors at +1, +2 and +3 UI with the taps off, and the hold-side sum at the register defaults | 5 % | +16.1, +1.0, -0.1 % and 17.2 % at tt; -24.2, +8.6, -1.6 % and 34.1 % at ss; +31.2, +0.4, -0.2 % and 31.3 % at ff (open) | `pulse`, tt, ss, ff | schematic |
| Smallest received peak of 010, 1010 and 0110, and of the PRBS7 histories 11101, 01101 and 10010 | 60 mV in the lane | 61.6 and 63.8 mV at tt, 66.6 and 65.6 mV at ss, 34.5 and 50.5 mV at ff (open) | `pulse`, tt, ss, ff | schematic |
| Isolated peak at the StrongARM inputs, tx_dll shaper and lean bridge, smaller sign | plan 70 to 86 mV | 80.5 mV at tt, 74.6 mV at ss, 91.0 mV at ff (open) | `pulse`, tt, ss, ff | schematic |
| Restored clock transitions per period, duty error, clock lane's transmitter set by tx_dll | 2, plan 10 ps | 2 at every corner; 7.3 ps at tt, 14.8 ps at ss and 15.0 ps at ff (open) on the three-stage rx_hyst driver and the bridge with the first-window release | `clock`, tt, ss, ff, CI run of commit c2b4835 | schematic |
| Distance from rx_hyst's trip point to the clock input's dips | at least 0 mV | +3.99 mV at tt, +1.97 mV at ss, -8.17 mV at ff (open) | `clock`, tt, ss, ff, CI run of commit c2b4835 | schematic |
| One aggressor through all four paths at the strobe, and its largest within the lobe, tapped transmitter | plan 6.5 % | 4.13 % and 4.17 % at tt, 5.35 % and 5.87 % at ss, 1.30 % and 3.71 % at ff | `crosstalk`, tt, ss, ff, CI run of c2b4835 | schematic |
| Trace pair loss at 800 MHz | plan 2.5 dB | 2.52 dB | `channel` | channel model |
| Package loop peak and its peaking over 800 MHz | plan near 2.6 GHz | 2.51 GHz, 16.1 dB | `channel` | channel model |

![Lane eye at tt](doc/lane_eye.png)

The eye above folds the StrongARM input of a `lane` run at tt on the first-cut transmitter on both pairs'
decision instants (generated by `model/plot_lane_eye.py` from that run's waves, schematic). The dashed lines are
the thresholds of 25 mV.

The energy of the lane at tt splits as follows (`lane`, tt, CI run of c2b4835, tapped transmitter with the taps
at 0, schematic). `tx_dll` is counted in full on the one bit. The seven strobe lines that the lane does not
simulate in full are counted at code 255 from the bench's own run of one line.

| Block | pJ/bit | Plan |
|---|---|---|
| TX data lane, three shapers, taps and bridge | 11.99 | 10 |
| tx_dll | 2.87 | 1 |
| TX clock lane, bridge at half the data lane's current | 11.07 | 10.7 |
| RX data lane | 5.33 | 5.4 |
| RX clock path without the strobe lines | 5.07 | 4.9 |
| Eight strobe lines | 11.04 | 12 |
| Bias generators | 0.11 | |
| Total | 47.49 | 44 |

In the same CI run the lane with its model steps cost 2152 CPU seconds at tt and took 32 minutes (2446 and 35 at
ff), on eight cores shared with the other benches. Each step prints its own CPU time:

| Step | CPU seconds at tt |
|---|---|
| tx_dll's lock alone | 147 |
| Isolated pulse, strobe line and aperture runs, and the model's block runs, side by side | 826 |
| The model | 20 |
| The training, four starting words at once | 138 |
| PRBS7 run | 1022 |

The model's pulse run is the longest of the six runs side by side and sets the time of that step. The PRBS7
run is one transistor deck over 110 ns at a 10 ps largest step, with tx_lane (1491 devices), tx_lane_clock (877)
and tx_dll, and larger steps moved the strobe line's delay. It sets the time of the whole
CI run, which took 47 minutes on eight cores (CI run of c2b4835). The crosstalk bench's six runs of three whole
tapped lanes and tx_dll took 12, 13 and 25 minutes at tt, ss and ff within its 35 minutes in CI.

## The lane bench

`scripts/lane.tcl` drives the bench at one corner. It simulates the blocks through the corner header and netlist
that `signoff` writes. The victim is the tapped data lane `tx_lane`, with its tap codes at the register defaults
that the model holds (`DEFAULT_TAPS` in `model/reicoil_model.py`), driven on the tap code lines as the logic
drives them. The forwarded clock is `tx_lane_clock`. The benches drive the serialiser's clocks `clk800`, `clk400`
and `clk200` at 50 % duty with 40 ps edges through 50 ohm. The last multiplexer sends one bit while `clk800` is
high and the next while it is low, so a duty error at `clk800` lengthens every other UI of both lanes and reaches
the restored strobe as skew between pair A, which decides on its rising edge, and pair B, on its falling edge.
`tx_dll` is locked alone first (`scripts/dll_lock.tcl`), and every deck that holds the transmitter starts by `.ic`
from its settled control voltage and loop capacitor. The bench then runs three steps, which it prints with the CPU
time of each:

1. An isolated pulse through the whole lane gives the peak time at the StrongARM input and the phase of the
   restored clock. A run of the strobe line at codes 0, 1, 2, 4 to 128 and 255 and a bisection of the
   StrongARM's decision instant give the delay of each code at the decision.
2. The model's block runs and the model follow, and the logic trains in Icarus on the model's front-end file
   (`tclsh scripts/logic.tcl train`). The block runs' pulse run also sends an isolated rise and fall with tap 1
   at +15 and tap 2 at 0, and the same with the taps swapped, so that the model takes the taps as the pulses
   that the bridge sends. The lane takes bit 0's trained strobe code and its four trims, with the threshold
   code of 25 mV at tt (18 LSB) that the logic adds to the +Vth comparators and subtracts from the -Vth ones.
   That code is the threshold register's reset value, `THRESHOLD_RESET` in `rtl/reicoil_pkg.sv`, which the lane
   bench reads and writes into the model's block file; a logic case that leaves the register alone fails when
   the register's value out of reset differs from its front end's code.
   The three runs of step 1 and the model's three block runs (pulses, noise and trip points) depend on none
   of each other's results, so they run side by side, at most four at once and the longest first.
3. The whole lane runs 16 settling bits and 127 bits of PRBS7 at 1.6 Gb/s. Both neighbour channels toggle
   every UI, aligned with the victim and with the same polarity. Each neighbour's die coil carries twice the
   clock lane's coil current, which is the data lane's current toggling every UI. The sixteen decision
   streams are sampled at the 200 MHz word clock, the level is rebuilt from the set and reset decisions, and the
   bits are compared with those sent.

The bench can make the PRBS7 run as segments on word boundaries (`prbs_segments` in `scripts/lane.tcl`), each
its own transient from the lock, run side by side. Each segment sends, after a quiet word, the 16 PRBS7 bits
that come before its compared bits, then its compared bits and at least 17 trailing bits up to a whole word.
The figures are then taken over the compared bits of all segments together: the errors at the one alignment
that fits every segment best, the smallest peak, the sampling margin, the model's comparison on the whole
stream at the same decision instants, and each supply's energy summed over the compared windows and divided by
the bits. The run is kept as one segment of 127 bits, because the restored clock's phase against the data is
still moving when the first segment ends, and four segments of 32 bits moved the margin agreement from 13.78 %
to 26.22 % at tt (Design failures, under Statistical model).

After the PRBS7 run the bench takes each UI's decision at the strobe edge nearest its launch plus the latency,
and gives the model the same instants, the trained threshold and the tap codes, so that both sides judge the
same decisions. A UI with a transition must pass its own threshold, and a UI without one must stay clear of the
threshold opposite to the level that the SR latch holds. The bench prints the model's smallest first-lobe peak
and sampling margin against the transistors', and the energy block by block. `tclsh scripts/lane.tcl model`
stops after the second step.

Within one signoff run at one corner, the lock of `tx_dll` is made once for the lane, model, pulse, crosstalk
and clock benches, and the first two steps are made once for the lane and model benches. Such a result lies in
`spec/shared/` beside the bench folders, in a folder named by the corner and a digest of everything that it
depends on: the corner header, the cells that it simulates, the seed, the upper netlists, the decks, the
scripts, the model and the RTL. The first bench to claim it makes it, and a bench that needs it later waits
for it while the claimant runs, or makes it again if the claimant stopped without it. Each bench prints
whether it made or took each result (`bench: made` or `bench: took`), and a bench that took the first two steps
prints their lines again. A mismatch sample never shares a result with another sample, and a bench run alone
with `signoff sim` makes every result itself.

`make lane` runs the bench at tt and prints its progress lines as they come (signoff keeps them in
`build/lane/spec/lane/tt/command.log`), then the figures and the rows. It takes about an hour on a machine
shared with other runs. Its exit status is that of `signoff sim`: 0 when every row at tt is met, and 1
when a row is missed or the bench stopped. The last line says which, and a row that is open stands in
`signoff/pending`.

## The transmit side

`tx_dll` is a replica of the shaper's delay stages (20 stages, 16 at 2 Gb/s by its `rate2g` select) closed
around one period of the 800 MHz clock by a phase detector and a charge pump with a 1.8 pF MIM loop capacitor.
Its control voltage `vctl` sets the stages of every shaper on the die, so the pulse edges follow the clock. The
pump's current is three stages' starve current, copied from `vctl` by three more of the degenerated devices that
copy `vctl` into the replica's starve gates, beside a floor of 20 uA from `bias_gen` (about 0.23 mA at tt).
Where the stages must run starved, at fast transistors and 125 C, the replica's delay rises steeply as `vctl`
falls, and the pump's current falls with the stages' current, so the loop settles there instead of circling. The replica's stages stop passing edges about 20 mV of `vctl` below that lock, and at 2 Gb/s they
stop before the replica reaches the 1 ns period at ff, 1.89 V and 125 C (`signoff/pending`). The
`dll` bench locks it from both ends of the control range and after a switch to 2 Gb/s, and prints the lock times,
the periods that the replica holds, the ripple on `vctl` and the replica's delay error. The lane, pulse and model
benches are meant to run `tx_dll` alone first and start their whole deck by `.ic` from its settled control
voltage and loop capacitor (`scripts/dll_lock.tcl`); the pulse and clock benches do so. A lock for another
bench ends at the first checkpoint from 200 ns at which `vctl` and the loop capacitor have held within 0.1 mV.
The `dll` bench's runs from either end stop in the same way, where `vctl`'s ripple has also held within 0.02 mV,
and run 300 ns at most.

`tx_pulse` delays each edge of the serial stream in two starved chains set by `vctl`, one from the data and
one from its complement. A rising edge opens the windows p1 to p4 at chain taps 1, 2, 3 and 4 and closes them at
taps 5, 7, 8 and 9 (62.5 ps a tap at 1.6 Gb/s), and a falling edge does the same to n1 to n4. Each window drives
one header predriver of the bridge directly, with no delay between them that `vctl` does not set.

`tx_bridge` drives each coil end from four PMOS current sources, each under its own header switch. Each source
has its own gate, fed from one replica of a segment at 1/50 through a 2 kohm resistor and held by 2 pF, so that
the kick of one header stays on its own segment. Both coil ends are low when idle. An end's low side turns off as
soon as its own first window opens, and stays off through its later windows while the other end's windows are
closed. The other end's low side comes back on as that first window opens, so a pulse one UI after an opposite
pulse takes the coil at once and the tail of the earlier pulse flows into its own low side. Its reference copy
from `bias_gen` is 46 uA.

Each of the two post-cursor taps repeats the main segments' shape from its own shaper, one or two UI late
(`tx_lane` holds the two late final multiplexers and the three shapers of a bit). A tap pushes into one coil end
and pulls the same current out of the other, so the end that is held low shunts one of the two and the other acts
on the coil. Its sign steers the pushed and pulled currents to the ends, and its code sets a binary current DAC
that biases the tap's own source and sink gates, so that a step follows the main current at every corner. While
the main windows are closed, a tap with a code other than 0 turns off the low side of the end that it pushes into.
A tap side reaches the steering switches only while its own windows are open, and its push node is held at
ground otherwise, so a code adds no capacitance to the coil ends. After a code change the DAC's gates take about
30 ns (push) and 60 ns (pull) to settle at tt, so a code is written well ahead of the data that it shapes.

| Register | Width | Meaning |
|---|---|---|
| `tapN_s` | 1 | 0 sends the tap pulse with the polarity of the main pulse of the edge it follows, 1 the opposite |
| `tapN_3..0` | 4 | size, in steps of 1.3 % of the main current |

A code c from -15 to +15 is the sign bit (set for a negative c) and the size |c|. The register defaults are 0
on both taps, in the model (`DEFAULT_TAPS`) and in the registers' reset values. A tap's low-side release runs
through three gates against one for the main windows, so on the pulse bench tap1 at +15 moves the received
pulse by only 1.7 to 2.5 % of the peak one UI after it and by about 8 % two UI after it, and no pair reaches
the first cursor. The clock lane (`tx_lane_clock`) has no tap shapers: one `tx_pulse` drives `tx_bridge` with
its tap windows and codes held low, at half the data lane's current.

| Block | Kit devices |
|---|---|
| `tx_bridge` | 310 |
| `tx_pulse` | 203 |
| `tx_dll` | 432 |
| `tx_lane` (data lane, 11 multiplexers, 3 shapers, bridge) | 1491 |
| `tx_lane_clock` (7 multiplexers, 1 shaper, bridge) | 877 |

The pulse bench gave these figures with the register defaults (schematic, one run a corner). At ss and ff
the runs stopped at the timing of a pulse after an opposite pulse, before the tap steps: at ss every such pulse
runs into the lobe before it with no half-peak crossing to time, and the ff run came before the bench counted
such pulses apart. Those cells give the earlier bridge's figures in parentheses.

| Figure | tt | ss | ff |
|---|---|---|---|
| Coil current peak, smaller sign | 16.0 mA | 16.3 mA | 16.4 mA |
| Rise, positive and negative pulse | 388 and 399 ps | 412 and 416 ps | 353 and 371 ps |
| Fall, positive and negative pulse | 473 and 478 ps | 637 and 672 ps | 418 and 414 ps |
| Coil charge a pulse, smaller sign | 6.25 pC | 7.16 pC | 5.90 pC |
| Isolated received peak, rising and falling edge | 80.5 and 82.8 mV | 74.6 and 76.5 mV | 91.0 and 94.8 mV |
| Cursors 1, 2 and 3 with the taps off, larger sign | +16.1, +1.0, -0.1 % | -24.2, +8.6, -1.6 % | +31.2, +0.4, -0.2 % |
| Hold-side sum of cursors 1 to 3 | 17.2 % | 34.1 % | 31.3 % |
| Pulse one UI after an opposite pulse, half-peak crossing against the isolated pulse | -14 to -53 ps | (-23 to +28 ps) | (+21 to +45 ps) |
| Smallest received peak of 010, 1010 and 0110 | 61.6 mV | 66.6 mV | 34.5 mV |
| Smallest received peak of the PRBS7 histories 11101, 01101 and 10010 | 63.8 mV | 65.6 mV | 50.5 mV |
| Change from tap1 at +15, one and two UI after the peak | +1.7 to +2.5 %, +7.4 to +7.6 % | +1.4 to +2.0 %, -2.6 to -4.9 % | +3.7 to +4.9 %, +10.7 to +12.1 % |
| Change from tap2 at +15, two and three UI after the peak | -1.7 to -1.9 %, +7.3 to +8.2 % | -1.1 %, -0.6 to +0.6 % | -0.7 to -1.1 %, +13.2 to +15.1 % |
| Crowbar charge an edge, 1010 | 0.16 pC | 0.25 pC | 0.12 pC |
| Bridge and three shapers' supply charge a pulse, 1010 | 11.6 pC | 12.1 pC | 11.4 pC |
| Tap step, largest step error | 1.35 %, 0.14 steps | (1.79 %, -0.19 steps) | (1.33 %, 0.13 steps) |
| CPU of the bench | 823 s | 917 s to the stop | 991 s to the stop |

The first cursor with the taps off spreads over 55 points from ss to ff against the plan's 10. The windows open
-7, 81 and 118 ps apart in place of 62.5 ps, so the rise reads near 390 ps against the plan's 250 ps. On the
earlier bridge, whose new pulse waited for the other end's idle flag, the smallest peak of 010, 1010 and 0110
was 51.3 mV at tt, 55.8 mV at ss and 64.1 mV at ff, and a 127-bit PRBS7 run on the bench's deck at tt gave
47.8 mV, all on edges one UI after an opposite edge. The 1010 section holds six edges, and a longer 1010 at ff
settles lower (see the failure notes, Long 1010 at ff). From the supply charge in 1010, the first-window release and the idle
taps kept off the coil ends add about 0.5 pJ/bit to the data lane at tt, estimated, not from a lane run.

The pulse bench prints these counts from the netlists. It runs the last serialiser stages, `tx_dll`, the three
shapers, the bridge, the channel and the preamp at each corner with the taps off and at the register defaults,
which is one run while both hold the same codes, and the bridge alone at every tap code. The `pulse_mismatch`
bench takes one mismatch sample of `tx_dll` and a shaper with its bridge: it finds the sample's lock point from
two open-loop runs of the replica at 0.87 and 0.93 V and measures the coil current's rise and fall there.

## The logic

`rtl/` holds synthesisable SystemVerilog for eight bits: `reicoil_tx` (PRBS7 and PRBS15 generators, the 16:8
stage, the 1024-word training frame and the start word), `reicoil_rx` and `reicoil_rx_bit` (four-entry buffers,
level rebuild, PRBS checkers with saturating counters that refuse the all-zero state, alignment, start-word
deskew and data valid), `reicoil_cal` (the sequencer with a time-out on every state counted on the receiving
die's reference clock, offset trim repeated until two results agree within 2 LSB, the range-checked threshold
add, strobe centring started by the first decision after 32 silent words, the second trim at the final strobe
codes, and strobe tracking from the ring count) and `reicoil_regs`. `reicoil_tx_die` and `reicoil_rx_die` are
the tops of the two dies.

Centring sweeps 32 coarse codes from 0 to the sweep's top code `SWEEP_TOP` in `reicoil_pkg`, which the logic
sets to 255, in steps of (SWEEP_TOP + 1) / 32 codes. The top code must be one at which every strobe line passes
edges at ss, 1.71 V and -40 C, and the step must stay at least 7, so the top code is 223 or more. After the
coarse sweep the logic scans the coarse results twice. It finds the widest complete window (a run of passing
codes with a failing code on either side), and then takes, of the windows at least 80 % as wide, the one with
the most room to both ends of the swept range. A width is known only to one coarse code, so a window one code
short of 80 % still counts. Sixteen fine codes then find that window's edges, and the
strobe is placed at its centre. A later lobe of the pulse whose window is less than 80 % as wide as the first
lobe's is therefore passed over, wherever it lies in the range.

Each bit's strobe code is retimed on that bit's own divided strobe, so that a code step moves every switched
unit on one edge. The read side of each bit's buffer watches the bit's synchronised write pointer. Four receive
cycles without a move mark the strobe as stopped, and eight moves mark it as running again. While a strobe is
stopped, its line takes the code directly instead of the frozen retimed one, its buffer starts again, and the
codes it sweeps fail, so training goes around a line that passes no edge above some code. A stopped strobe sets
status bit 13, and outside the sweep it also sends the sequencer back to clock detect.

The second trim runs in the quiet segment of each frame until two results agree. When it has not agreed
after three frames, it sets the trim time-out and the sequencer starts again. The transmitter's synchroniser
of the trained sideband resets high, so trained counts as seen low only from a sample taken after the
transmitter's reset.

| Status bit (register 0x02) | Meaning |
|---|---|
| 0 | trained |
| 1 | mission |
| 2 | no restored clock found |
| 3 | restored clock lost |
| 4 | trim or threshold add out of range |
| 5 | trim time-out, or a second trim without agreement after three frames |
| 6 | no quiet segment found |
| 7 | empty window for some bit |
| 8 | sweep time-out |
| 9 | alignment time-out |
| 10 | no start word |
| 11 | tracking asked for a retrain |
| 12 | ring counts unusable |
| 13 | a strobe line stopped passing edges |

The `logic` bench (`scripts/logic.tcl`) builds the testbench in `tests/logic/` with Verilator and runs its
cases around a behavioural front end read from a file (`tests/cases/frontend_*.txt`: the model's pulse
response, aggressors, strobe delays, noise, trim LSB and offsets at a corner). It prints the number of cases and
of failed checks. The reset test runs in Icarus, because Verilator has no unknown state, and prints the number of
unknown output bits after reset. The bench's last run took 104 CPU seconds, of which the Verilator build took
83. `tclsh scripts/logic.tcl case NAME` runs one case in Verilator, and `tclsh scripts/logic.tcl train
FRONTEND CODES` trains on one front end in Icarus and writes the codes and `train_us`. The training stays in
Icarus because its noise draws differ from Verilator's, and trims and codes then differ by a step or two.

## The model

`model/reicoil_model.py` takes the block runs that the bench has just made at its corner: the victim's isolated
rise and fall and both aggressors at the StrongARM input, the terms of a pulse cut short by the next edge, the
preamp's noise and the StrongARM's integration, the kickback, the trim trips at codes -128, 0 and 127, and the
strobe delay at each code. It forms the PRBS7 statistical eye with Gaussian noise, the offset residual and
kickback as bounded terms, 2 ps rms random and 0.05 UI dual-Dirac deterministic strobe jitter, and prints the
timing margin at an estimated BER of 1e-12, the detect and hold margins and the cursors.

A UI with a transition must pass the threshold of its own sign. A UI without one fails only when it crosses the
threshold opposite to the level that the SR latch holds, because a firing of the same sign sets that level
again. The timing margin is the width of the eye around the first lobe of the pulse, where the strobe is
trained, and a later lobe that also clears the threshold is never taken. The model prints the skew between the
strobe pairs at the StrongARM clocks, which the timing budget holds to 10 ps.

Each transmit tap enters as its own tap pulse from the bench's pulse run: the response of an isolated pulse sent
with that tap at +15 and the other at 0, less the pulse with the taps at 0, scaled by code/15 and negated for a
negative code. The register defaults (`DEFAULT_TAPS`) are the one pair that serves every corner best, and taps
off until a pair beats them at every corner. They are off now, because the model bench's transmitter sends no
tap pulses yet. On a run with tap pulses, the model prints that corner's best pair and its timing margin beside
the defaults' margin, so the defaults are chosen from the runs at tt, ss and ff together.

| Command | Prints |
|---|---|
| `python -m model.reicoil_model BLOCKS WAVES` | the eye at the default taps and with the taps off, margins, cursors, pair skew |
| `... --taps T1 T2` | the same at these tap codes, which need the run's tap pulses unless both are 0 |
| `... --frontend FILE` | also the logic bench's front-end file, at the taps of the eye |
| `... --codes FILE` or `--strobe-code N` | the lobe that bit 0's trained strobe code samples (`strobe_lobe`, 1 for the first) |
| `... --compare RUN` | the smallest first-lobe peak and sampling margin of a lane run |

The run file of `--compare` holds the stream, the first compared UI and their count, the decision instant of
each UI after its launch (`decisions_s`, its launch plus the latency, as the lane takes them), the aggressors'
first sign, the trained threshold at the lane's comparators (`threshold_v`) and the run's two tap codes
(`taps`). The model carries the kickback where the lane does: after a UI whose input lay outside both
thresholds, every comparator of its pair decided alike, and the next UI loses the whole kick.

`scripts/lane.tcl model` runs the block simulations, the model and the logic's training on the model's front
end; `scripts/lane.tcl lane` goes on to the transistor lane and compares the model with it.

## The clock path

The forwarded clock arrives as 1010 at 1.6 Gb/s. `rx_preamp` amplifies it, and `rx_hyst` restores it to full
swing on the strobe wire that runs past the eight delay lines. The first stage of `rx_hyst` is a differential pair
with diode and cross-coupled loads, whose ratio sets a hysteresis of a few mV. Two converters turn the stage's
output into full-swing levels, and a pair of cross-coupled inverters merges them. The strobe is driven from that
pair through three inverters of 3.6/1.5, 9.3/5 and 42/17.6 um, so that its edges take 55 to 65 ps from 20 to 80 %
at every corner. A slower edge, and above all a slow tail on the rising edge, is turned into skew between the
strobe pairs by the delay lines' first stage.

Pair A decides on the line's rising output and pair B on its falling one, so their skew is the restored clock's
duty error plus the line's own. The middle inverter's pull-up is weaker than the ratio of the other two stages,
which sets the duty error against the line's. In the lane bench's isolated-pulse deck, run alone at code 0, the
restored clock's duty error is +9.1, +3.3 and -5.0 ps at tt, ss and ff, and the line's own skew is -7.3, -14.2
and -3.6 ps (copies of that deck from an earlier lane run, on the bridge before the first-window release,
schematic).

Note that the lines' off capacitor plates start every run from the operating point. On a node that idles high at
time 0 a plate starts about 0.4 V below the level that it holds when clocked, and regains it only over
microseconds at tt. At code 0 this moves the pair skew by about 10 ps between a run whose strobe starts high (the
lane bench) and one whose strobe starts low (the delay bench), and neither run holds the clocked state.

## The strobe path

`rx_delay` is a line of 16 stages in two mirrored halves, each node with switched capacitor units to ground, so
that the rising and the falling edge see the same loads and the two comparator pairs' strobes differ by a few ps
at every code. Each unit is two of the kit's 1.8 um finger capacitors (1.57 fF at tt), which sizes the line for
the range row at ff with about 12 % to spare rather than for twice it. Both strobe outputs carry equal loads.
`strobe_b` clocks the divider and the retimer, so gate replicas of those clock inputs load `strobe_a`, and the
ring's outputs alike. Every code passes the 800 MHz strobe at ss, 1.71 V and -40 C, where `make crossed` runs the
delay bench, so the sweep can use all 256 codes. `rx_ring` closes one replica `rx_delay`, loaded with gate
replicas of the strobe loads, into a ring
through the enable gate `rx_ring_gate` (a NOR of the inverted enable, so that the line idles low as the strobe
lines do) and divides it by eight for the logic. The ring alternates windows at codes 255 and 0. The tracking
law (`model/tracking.py`, the same in `reicoil_cal`) moves each trained code to the code whose ring period now
equals the one it had at training, with the period taken as linear between the two ring ends. The `delay` bench
runs the ring at the corner, at 1.71 and 1.89 V and at -40 and 125 C, applies the law to codes near 0.5 and
1.5 UI of delay and prints the drift with and without tracking, the supply and temperature range that tracking
covers, the skew between the pairs over the codes, the edge displacement when the code steps from 127 to
128 under a running strobe, and the line's supply energy a UI at code 255. Each ring run stops at the last
crossing that it measures, the eighth fall of the ring or the second rise of the divided output.

## Open items

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built,
each with its reason. CI prints it after the sign-off run. On the lean tapped transmitter the lane carries PRBS7
with no error at tt and ff, but its smallest peak is 53.7 mV at tt and 33.3 mV at ff against 60 mV. At ss the
first cursor of -24 % closes the model's eye on the hold side, so the logic does not train there and the lane
has no codes. The energy at tt is 47.8 pJ/bit, over the budget mostly in tx_dll and the transmit lanes, and the lane costs
about 4000 CPU seconds at tt. The model's timing margin is 0.094 UI at tt and zero at ss and ff. On the pulse
bench the fall against tt, the hold-side ISI, the first cursor's spread over the corners and the isolated peak
at ff are open, a long 1010 at ff settles near 33 mV, the taps act about one UI later than their names, and
tx_dll does not lock at ff, 1.71 V and 125 C. The strobe path's 127 to 128 step and the clock input's dips are
open as before.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, each device's size with its reason |
| `netlist/` | SPICE upper levels: `tx_lane`, `tx_lane_clock`, `rx_lane`, `rx_clock`, `rx_ring` |
| `channel/` | channel model, generated by `model/channel.py` |
| `benches/` | ngspice deck templates of the benches |
| `scripts/` | Tcl bench drivers and the measurement code |
| `model/` | Python channel model, statistical model, front-end writer, tracking law and plot generators |
| `rtl/` | SystemVerilog logic of both dies |
| `signoff/` | sign-off configuration, the locked limits, `pending`, and the crossed corners in `crossed/` |
| `tests/` | tests of the measurement code, the channel and the model, the logic's testbenches in `tests/logic/`, planted faults in `tests/faults/`, and inputs in `tests/cases/` |
| `doc/` | design review table, design failures, plots |

`make plots` regenerates `doc/channel_loss.png` and `doc/lane_eye.png`, the eye from the last `make lane`.
