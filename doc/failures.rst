Design failures
===============

Each entry is a failure met while designing Reicoil, with its cause and the fix that was made.

Channel
-------

Trace delay line blew up
   Four cascaded 7.5 ps lossless T lines with ``rel=10`` behind the fitted loss ladder grew to about 1e163 V
   once ngspice's step passed about 10 ps, and without ``rel`` the run stopped with "timestep too small" at the
   floating loop. A single 60 ps T line was stable but put all the loss at one point, 4 to 9 % off in S21 at 2 to
   4 GHz. The trace pair is now an 8-section lumped RLGC ladder that carries the delay itself, with 8 skin-effect
   branches and 3 dielectric branches fitted by non-negative least squares. It is stable from 1 ps to 200 ps steps
   and its pulse response is within 1.2 % of an inverse FFT of the analytic S21.

Loss "when matched" had no reachable reference
   At 800 MHz the pair's resistance (12.7 ohm) is about twice its reactance, so its own impedance there is about
   35 - 11j ohm, and 2.5 dB matched to that impedance would need a line of about 27 ohm. The loss is read between
   20 ohm terminations, where it is 2.5 dB; the same line matched to its own impedance reads about 1.6 dB.

Receive front end
-----------------

Preamp output common mode drifted out of range
   Tail currents that hold gm R constant vary over corners, so a DC-coupled output could not stay within 0.9 to
   1.1 V. The output is now MIM-coupled (1 pF, 9 MHz corner) and biased to 1.0 V by a divider, which also keeps
   the preamp's own offset off the StrongARM input.

Gain loop settled at a low-current false point
   The current injected into the replica came from a PMOS near vdd, which ran out of headroom. It is now sunk by
   an NMOS on the other replica drain.

Gain loop stuck at zero current
   pfet_01v8 needs about 1.2 V of gate drive at L = 1 um, which left an error amplifier with inputs near vdd no
   headroom. The error amplifier has pfet_01v8_lvt loads and a start-up circuit.

Gain loop latched all on
   The replica entered triode and the error amplifier shut off, holding the control node high. A current-mirror
   error amplifier and a 0.3 uA pull-down on the control node fixed it.

Gain spread of 4 to 6 % sigma over mismatch
   A replica of the same length, its mirrors and the error amplifier each added spread. A replica three times
   longer, long mirror devices in strong inversion and a larger error amplifier brought it to 2.1 %.

Input capacitance of 1.07 pF a pin
   Most of it was Miller capacitance of the input pair. A cascode brought it to 0.81 pF.

Multiplier on kit poly resistors ignored
   ngspice gave ``res_xhigh_po_5p73`` with ``m=2`` inside a subcircuit the value of one unit, although the same
   line at top level was right. Resistors are sized by width and length and carry no multiplier.

Pulse gain far below the DC gain
   The preamp met its DC gain of 7.5, but its two poles near 2 GHz cut the gain for a 250 ps lobe to about 4.5,
   so a 10 mV lobe gave 46 mV at tt against the 65 to 86 mV budget. The budget had taken the DC gain for the pulse
   gain.

StrongARM
---------

Clocked trim ladder too slow
   A transistor current ladder switched with the clock gave 96 mV of offset at code 0, because it settled more
   slowly than the StrongARM integrates. Static resistor ladders now set the gates of a trim pair on the main
   tail.

Trim step lost in the ladder drivers
   The drivers' resistance in series with the 50 kohm legs made the step from code -1 to 0 only 0.03 of a code.
   Stronger drivers (0.4 to 0.7 kohm) and legs shortened to 49.45 um give steps of 0.87 to 1.09 of the mean.

Decisions not monotonic at ss
   The SR latch's gates sat directly on out_p and out_n, and their load changed with the latch state. Two
   inverters now buffer each output, and the trim pair shares the main tail.

Trim step shrank at ss
   With the trim gates at half the supply, ss gave 0.74 of the tt step. Pull-ups hold the gates near the 1.0 V
   input common mode, and ss now gives 0.80 of tt.

Incomplete precharge at ss
   The drain nodes reached only 1.61 V and stood 13.6 mV apart, so the trip point moved by 0.45 mV with the
   previous decision. Precharge devices of 3 um and equalisers bring that under 0.04 mV.

Multiplier on kit resistors and MIM capacitors
   ``m`` and ``mult`` left a kit resistor single in ngspice, and the MIM symbol's ``MF`` was refused by the
   continuous models. Each series resistor is two instances, and each MIM instance carries its own format line.

ngspice control language
   ``<`` and ``>`` inside ``let`` act as redirection, so the offset deck compares with ``lt`` and ``gt``, and
   its search vectors are made before the first analysis so that they survive the change of plot.

Pulse gain of the preamp
   A first pass met the preamp's DC gain of 7.5 with two poles near 2 GHz, but gave P of 60, 55 and 65 mV at tt,
   ss and ff with the real channel and four StrongARM inputs, and a sum of hold-side cursors of 40 to 49 %. The
   received lobe (+14 mV at the die) is followed by a larger negative lobe (-24.5 mV) and a 2.5 GHz ring with a Q
   of about 4, in the band of the lobe itself. The second stage now has nfet loads with gate resistors that act as
   inductors above about 1 GHz, peaking at 0.95 GHz, which gives P of 77, 70 and 84 mV and cursor sums of 15 to
   23 %. Shaping in the preamp alone (low-pass, CTLE, band-pass, a notch at the resonance) could not reach the
   5 % hold-side budget over resistor and MIM corners; the rest must come from the TX pulse shape.

Wrong lobe taken as the peak
   A cursor measure took the largest positive lobe, which for band-pass shapes is the lobe after the large negative
   one, so a 60 % cursor read as 20 %. The measure now finds the first positive lobe.

Receive clock path
------------------

Plain inverter chain for the strobe delay
   A chain of 16 plain inverters with loaded nodes gave an ss to ff step ratio of 4.1 and collapsed at ss at
   code 255, where incomplete settling let duty distortion grow. A small restoring inverter now drives each
   loaded driver, and the second half of the line carries the opposite edge so that rise and fall differences
   cancel.

Capacitor units that load one edge only
   Top-side nfet pass switches let a unit load only the edge that leaves them on, so the steps could not be
   monotonic on both edges. The units are switched at their bottom plates.

Negative step at the middle code
   With the units of each code bit in one block, the step from code 127 to 128 was -1.1 ps at ff, because the
   node weights differ by a few percent. The units of every bit are spread round-robin over all nodes.

Idle plates at the wrong level
   On nodes that idle high the bottom plates started at 0 V, so the first pulse was lost at ss. The second half
   of the line switches its plates with pfets to vdd.

Code-dependent skew from narrow switches
   pfet switches of 0.42 um added 57 ps of code-dependent skew at tt. At 1.26 um a unit it is 8 ps.

Weak strobe drivers
   Output drivers of 3.0/1.2 um gave 234 ps strobe edges and 35 ps of skew under the real loads. They are now
   8.0/3.2 and 10.8/4.3 um.

No temperature coefficient on xhigh_po
   ``res_xhigh_po`` shows no temperature coefficient in ngspice (its voltage-dependent body drops the model's
   tc1), so a resistor-based compensation of the delay was dropped.

Comparator stuck at ss
   The first rx_hyst had its tail in triode at the 1.0 V input common mode. A 16 um input pair and 4 um converter
   inputs fixed it, and the output buffer ratio was trimmed against a duty error of 20 to 30 ps.

Delay measure noise
   A 15 to 20 ps ngspice step moved delays by 9 to 18 ps with 1 ps of step noise, and counting edges from the
   start failed when a pulse was lost. The bench uses a 10 ps step and finds each edge near the previous code's
   delay.

Transmitter and lane
--------------------

Opposite pulses one UI apart missed at tt
   The first transistor lane at tt, with the shaper's starve mirror at 14 um and the bridge reference copy at
   2 um, gave a first-lobe peak of 98.6 mV and a first post-cursor of +21 % at the StrongARM input. The received
   pulse is followed by a negative lobe of 1.3 times its peak and by the package loop's ringing, and the cursor
   one UI later follows the coil current's fall closely (a raised-cosine current with a 250 ps rise reads +15 % at
   a 450 ps fall and -32 % at 700 ps through the landed preamp). A pulse one UI after a pulse of the other sign
   then reached only 28 to 30 mV at its decision against the 25 mV threshold, and the lane made 2 errors in 127
   bits. The starve mirror is now 11 um, which slows every shaper stage so that the fall lasts about 510 ps, and
   the reference copy 1.7 um, which sets a 17.5 mA peak. On the shaper and channel with the preamp and four
   StrongARM inputs this gives an 80 mV peak and cursors of +3.6, -3.3 and -5.6 % at +1, +2 and +3 UI.

Coil current rise reads long
   The four bridge segments switch in sharp steps about 45, 90 and 40 ps apart, so the coil current rises as a
   near-linear staircase. It peaks about 245 ps after its 5 % point, but its 10 to 90 % time over the
   raised-cosine share (0.590) reads 315 to 328 ps at tt on the pulse bench, against the plan's 250 ps. Raised-cosine
   segment weights in the bridge did not shorten it. The lane is tuned on its received cursors instead, and the
   rise row of the pulse bench stays a printed stretch row.

Larger simulator step moved the strobe
   With a largest step of 20 ps in place of 10 ps, the isolated-pulse run of the lane bench put the strobe line's
   output at code 0 222 ps after the restored clock instead of 483 ps, although the restored clock itself moved by
   9 ps. The lane keeps its 10 ps step in every run, so that the strobe search and the PRBS run agree.

Neighbour transmitters doubled the lane's cost
   Two copies of the shaper and bridge for the neighbours added about a fifth of the lane's devices and equations.
   Each neighbour's die coil now carries a copy of the clock lane's coil current, which toggles every UI with the
   victim's clock phases at the corner, so both neighbours switch with the victim and with the same polarity.
