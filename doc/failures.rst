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
   2 um, gave a first-lobe peak of 98.6 mV at the StrongARM input and made 2 errors in 127 bits. Each received
   pulse is followed by a negative lobe of 1.3 times its peak and by the package loop's ringing. A pulse one UI
   after a pulse of the other sign (the 010 pattern) peaks later and lower, and pair A, whose decisions came
   13 ps before the isolated peak because the bench centred the mean of both pairs there, saw only 28 to 30 mV
   against the 25 mV threshold.

Slower shaper lost the 010 pattern
   Tuning the isolated pulse's cursors through the channel and the landed preamp asked for a longer fall, so the
   starve mirror went to 11 um (a 10 to 90 % fall of 550 ps). The first post-cursor fell from +21 % to +4 %, but
   the pulse then lasted 645 ps, longer than the UI, and the bridge cut it short at the next opposite edge. The
   second pulse of 010 reached only 25 mV at any phase and the lane made 19 errors in 127 bits. Isolated cursors
   do not judge a break-before-make bridge.

Transmit edges tuned on the 010 pattern
   A short run of the last serialiser stage, the shaper, the bridge, the channel, the preamp and four StrongARM
   inputs with 80 bits of PRBS7 was scanned for the smallest detect level and the largest hold level of the wrong
   sign over the strobe phase. Starve mirrors of 12, 14, 16, 18, 20 and 22 um gave, at the isolated peak, detect
   levels of 31, 44, 53, 61, 69 and 76 mV at a 1.6 um copy, while the hold level 25 to 50 ps later rose from 1 to
   22 mV. The shaper now uses 18 um and the bridge copy 1.5 um (81 mV peak, detect 57 mV and hold 2 mV at the
   peak, 64 and 7 mV 25 ps later). The lane puts the earlier pair's decision on the isolated peak, so that neither
   pair decides on the rising side of a late pulse.

Coil current rise reads long
   The four bridge segments switch in sharp steps about 45, 90 and 40 ps apart, so the coil current rises as a
   near-linear staircase. It peaks about 245 ps after its 5 % point, but its 10 to 90 % time over the
   raised-cosine share (0.590) read 315 to 328 ps at tt on the pulse bench with the 14 um starve mirror, and
   304 ps with 18 um, against the plan's 250 ps. Raised-cosine segment weights in the bridge did not shorten it.
   The transmitter is tuned on the received 010 pattern instead, and the rise row stays a printed stretch row.

Aperture search missed the decision at ss
   The lane bench bisects the instant at which a step on the StrongARM input flips its decision, between 350 ps
   before and 250 ps after the strobe edge. At ss the comparator decided later than that window, the bisection
   never saw a late outcome, and the bench stopped. The window now reaches 600 ps after the edge with nine
   steps, and the run after the strobe edge is 900 ps long, so that the decision has settled when it is read.

Larger simulator step moved the strobe
   With a largest step of 20 ps in place of 10 ps, the isolated-pulse run of the lane bench put the strobe line's
   output at code 0 222 ps after the restored clock instead of 483 ps, although the restored clock itself moved by
   9 ps. The lane keeps its 10 ps step in every run, so that the strobe search and the PRBS run agree.

Neighbour transmitters doubled the lane's cost
   Two copies of the shaper and bridge for the neighbours added about a fifth of the lane's devices and equations.
   Each neighbour's die coil now carries a copy of the clock lane's coil current, which toggles every UI with the
   victim's clock phases at the corner, so both neighbours switch with the victim and with the same polarity.

Tap current compressed above code 8
   In the first lean bridge the sign steered each tap's pushed current into a coil end through a PMOS switch. A
   coil end sits near ground, where a PMOS passes little, so the DC run of the bridge alone gave steps of 1.8 model
   steps at code 1 and 0.2 at code 15. With NMOS steering switches of 40 um the tap sources at L = 0.2 um still
   read 1.4 steps at code 1 and 0.87 at code 15, because the replica's drain sat at its gate while the sources'
   drains sat near the coil. Tap sources, sinks and replicas at L = 0.5 um give 1.13 to 0.91 steps (pulse bench,
   tt, schematic).

Third pulse of 1010 cut to 9.9 mA
   After a negative pulse with tap2 pushing into coil_n, the low side of coil_n came back on through one 8 um PMOS
   and stayed half on for 300 ps into the next positive pulse, so that pulse peaked at 9.9 mA against 14.3 mA
   alone (pulse bench, tt, schematic). The pull-up that turns the return end's low side on when the other end
   starts is now 40 um, driven from a larger idle NOR, and the 1010 pattern's smallest peak is 13.1 mA.

Low side released after the header
   The lean bridge drives each header from its window through one predriver and each low side through one
   complex gate. On a deck of the shaper at tt's locked vctl, the bridge, the channel and the preamp, the header
   gate of segment 1 crossed mid-supply 70 ps after its window and the 100 um low side's gate 84 ps after that, so
   the first segment's current went into the low side: 405 fC of crowbar an isolated positive edge, a rise of
   261 ps against 210 ps for the negative pulse, and a pulse one UI after an opposite pulse 47 to 99 ps late at
   the half-peak crossing (pulse bench, tt, schematic). Doubling the complex gate's devices loaded the shaper's
   window outputs so far that the windows opened 30 ps later and closed 30 ps earlier, and the positive pulse fell
   to 10.2 mA, so that attempt was not kept. A low side of 40 um, whose gate the same complex gate drives 45 ps
   sooner, gives rises of 208 and 207 ps, falls of 433 and 429 ps and a first cursor of +15 % in place of +20 % on
   the same deck, and the reference copy went from 42 to 46 uA to keep the received peak at 73 to 75 mV.

Pulse shape lost at ss
   At ss the window p1 stayed open 165 ps in place of 198 ps at tt and 250 ps by its taps, and the header behind
   it conducted for 72 ps, so the positive pulse rose in 406 ps and peaked at 34.5 mV at the StrongARM inputs
   (pulse bench, ss, schematic). Window gate pull-downs of 2.4 um in place of 1.2 um stretched p1 to 345 ps at
   ss, and pull-ups of 1.7 um as well cut it to 150 ps, and headers of 50 um, for a lighter load on the
   predrivers, left the segment replica without headroom at ss, with its gate at 0.08 V and the peak at 9.7 mA
   (fixed-vctl deck, ss); none of these was kept. The cause was the tap restoring inverters' low threshold: a
   window opens on a falling chain edge, which such an inverter restores late, and closes on a rising one, which
   it restores early, so every window lost twice that skew, more at ss where the chain edges are slower. The
   shaper's and the replica's restoring inverters now have a mid threshold at the same input load (1.45 and
   0.6 um in place of 0.84 and 1.2 um), and on the fixed-vctl deck p1 lasts 287 ps at tt and 297 ps at ss, with
   received peaks of 74 and 71 mV.

Taps cut the peak instead of the first cursor
   With the taps off the first cursor is +18 % at tt, and a tap pulse taken as the main pulse scaled by its step
   chose tap1 at -15 and tap2 at +2 for a hold-side sum near 4 %. The pulse bench at tt gave 20.9 % with the first
   cursor moved by only 1.3 points, the second by -5.9 points, and the received peak cut from 73.4 to 63.9 mV
   (schematic). Tap1 at -15 pushes into the end whose low side carries the running pulse's tail, and releases that
   low side once the main windows close, which disturbs the tail rather than adding the tap's own pulse. The
   register defaults stay at 0 until the release waits for the tail. The cut itself came from the tap's code, not
   its pulse (see Tap codes loaded the coil ends).

Tap codes loaded the coil ends
   On a deck of the pulse bench at tt, tap1 at -15 and at +15 each cut the isolated received peak from 73.3 to
   66.0 and 66.4 mV, and the coil current 200 ps into the main pulse from 11.9 to 10.6 mA, before any tap window
   opened (schematic). A code other than 0 biases the tap's 600 um of source and 200 um of sink channel on, and
   the static steering switches tie them to the coil ends, so each end carried the tap's floating internal nodes,
   about 0.7 pF by the charge that the main pulse lost. Each tap side now reaches its steering switches through
   a series switch that its own windows turn on. The first try left the idle push node floating, and its stored
   charge sent 1.4 mA into the coil at every tap window at code 0, so the push node is now held at ground while
   its side is idle. Tap1 at +15 and -15 then moves the isolated peak by 0.0 and -1.1 %.

Rise and fall spread under mismatch
   The pulse_mismatch bench's script, run over seeds 11 to 15 at tt with the kit's mismatch switch on, gave rise
   spreads of 3.7 % rms for the positive pulse and 4.1 % for the negative, and fall spreads of 2.7 and 1.3 %,
   against the plan's 1 % (schematic, 100 um low sides). The windows' opening times moved by at most 8 ps from
   the run without mismatch while the rise moved by -7 to +4 %, and bias_gen's mismatch moved the main current
   by -5 to +10 %. With 40 um low sides the spreads were 5.0, 4.3, 3.4 and 1.7 %. The cause was the tap restoring
   inverters' low threshold (see Pulse shape lost at ss): each window's length rested on where a small inverter
   met a slow chain edge, so its threshold mismatch moved the segments' timing. With a mid threshold the same
   seeds give 1.4 and 1.5 % on the rise and 2.1 and 1.1 % on the fall. Without mismatch the windows p1 to p4 open
   -7, 81 and 118 ps apart instead of 62.5 ps (413, 406, 488 and 606 ps after the edge), because p2 and p4 come
   from the complement chain and p1 and p3 from the true chain, whose skew is set by the unlocked split stage,
   which is why the rise reads near 380 ps.

Mismatch rows moved by the replica's time step
   To cut the pulse_mismatch bench's CPU, its replica run went from a 5 ps to a 10 ps largest step, as every lock
   uses. Each figure of the run at tt and of samples 1 and 2 moved by 0.5 % or less (rise of the positive pulse
   382.81, 378.96 and 386.45 ps against 382.31, 378.20 and 384.62 ps), and the lock by 1.0 to 1.1 mV, at about
   66 in place of about 117 CPU seconds a sample. The rise of sample 2 moved 1.8 ps for 1.1 mV of lock, against
   0.8 ps for sample 1, so the positive rise's sigma over mean on the two samples fell from 0.0138 to 0.0119. The
   bench keeps the 5 ps step. Its samples' rise and fall move by up to 1.8 ps with the replica's step alone.

Lane on the tapped transmitter ran out of time
   The first lane at tt with tx_dll, the lean tapped tx_lane and tx_lane_clock was stopped by signoff at 60
   minutes, in its PRBS7 run. Its steps had cost 324 CPU seconds for tx_dll's lock alone (the lock ended at its
   250 ns checkpoint), 501 for the isolated pulse, strobe and aperture runs, 862 for the model's block runs and
   the model, and 235 for the training, on a machine running about ten simulations on eight cores. The bench now
   has 150 minutes, and its CPU stays open against the plan's 1550 seconds.

No training at ss on the lean transmitter
   At ss the lane's isolated pulse peaked at 40.5 mV at the StrongARM input (43.5 mV in the model), against
   76.9 mV at tt, with a first cursor of +36 % and the taps off. The logic reached no mission within 80 us from
   any of its four starting words on that front end, so the lane had no codes to run its PRBS7 at ss. The
   pulse bench gives the same peak on the lean bridge, whose windows and headers are not set by vctl. That run
   had an earlier lean bridge, before its low sides were cut to 40 um and its restoring inverters balanced, and
   the lane has not run at ss since.

Taps that did not act one and two UI late
   In the model's pulse run, an isolated edge sent with one tap at +15 differed from the edge with the taps at 0
   mostly on the main pulse itself: at ss by up to 8.5 mV a quarter of a UI after the peak, and by -1.6 mV one
   UI after the peak for tap 1 and -0.1 mV two UI after it for tap 2, where 15 steps of 1.3 % of the main
   current would give about 8.6 mV. At tt the largest difference was 3.1 to 5.2 mV, also on the main pulse or
   after it, against about 15 mV. The held late streams are right: a deck of tx_lane's serialiser alone puts
   late1 and late2 625 and 1250 ps after the serial stream, within 10 ps, at tt, ss and ff (schematic). Three
   things were wrong in the bridge and the run. The tap DAC's gates hold several pF of source and sink gate and
   slew at the DAC's own current, so after a code change from 0 to 15 the push gate took about 30 ns and the
   pull gate about 60 ns to settle at tt (bridge alone, schematic), while the pulse run changes the codes 3 UI
   before the edge. A code other than 0 loaded the coil ends (see Tap codes loaded the coil ends). And the tap
   released the low side of the end that it pushes into about 400 ps after its windows opened, through idle
   NORs with 0.5 um pull-downs and a flag NOR behind a pass gate, so its current started 1.2 UI after the main
   pulse's. With those gates sized like the main idle NORs the release comes about 250 ps after the windows,
   and the pulse bench at tt gives tap1 at +15 a change of +1.7 to +2.5 % of the peak one UI after it and +7.4
   to +7.6 % two UI after it, and tap2 +7.3 to +8.2 % three UI after it, with nothing at the main peak
   (schematic). At ss tap1 gives +1.4 to +2.0 % one UI after the peak and -2.6 to -4.9 % two UI after it, and
   at ff +3.7 to +4.9 % and +10.7 to +12.1 %. The taps act about one UI later than their names, because the
   release path is three gates deep against one for the main windows; still open on the transmit side.

Pulse one UI after an opposite pulse held by the idle flag
   On the pulse bench at tt the second pulse of 010 peaked at 51.9 mV against 74.5 mV alone and crossed half its
   peak 29 to 47 ps late (schematic). Superposing the isolated rise and fall of the same run gives 63 to 64 mV,
   so the first cursor of +13.2 % explains about 10 mV and the bridge the other 12. The new pulse's low side
   waited for the other end's idle NOR, whose 6 um stack crossed mid-supply about 200 ps after the earlier pulse's
   last window closed, so its low side turned off 137 ps later than alone and took up to 8.4 mA of the new
   pulse's source current meanwhile. A PRBS7 run of 127 bits on the same deck (no neighbours, no StrongARM kickback) gave its smallest
   peaks, 47.8 to 50.1 mV, on edges one UI after an opposite edge with the histories 11101, 01101, 10010 and
   00010, and no edge two or more UI after the previous one came under 70.7 mV. An end's first window now turns
   its low side off by itself and turns the other end's low side on, and the later windows and the taps still
   wait for the idle flag. The pulse bench at tt then gives 61.6 mV for the smallest peak of 010, 1010 and 0110
   and 63.8 mV for the PRBS7 histories, with an isolated peak of 80.5 mV, a first cursor of +16.1 %, a fall of
   478 ps and a crowbar of 0.16 pC an edge in 1010 (schematic); the new pulse now crosses half its peak 14 to 53
   ps early, because it no longer waits for the earlier pulse's tail. At ss the same figures are 66.6 and
   65.6 mV, with a crowbar of 0.25 pC in place of 1.59 pC. At ff they fell to 34.5 and 50.5 mV (see Long 1010 at
   ff), and the bench stopped at ss and ff on the timing of a pulse that runs into the lobe before it. It now
   counts such a pulse as merged, but at ss every pulse one UI after an opposite pulse merged, so that run
   stopped there with no pulse to time. The bench now leaves out only the delay figure in that case, so that
   its row fails and the others are printed; that has not been rerun at ss.

Long 1010 at ff
   The pulse bench's 1010 holds six edges, and on the earlier bridge its smallest peak at ff was 64.1 mV. A
   16-edge 1010 on the bench's deck at ff settles near 41 mV for the rising edges on that bridge and near 33 mV
   with the first-window release, at the isolated pulse's peak time (schematic). With a first cursor of +31 %
   and the package loop's ringing, each pulse's lobe in a long 1010 sits about half a UI ahead of that time.
   A first-window NMOS of 4 um in place of 12 um, which lets the low side go more slowly, settled near 40 mV
   with an isolated peak of 87.1 mV. Still open.

Isolated peak over the window at ff
   Keeping the idle taps off the coil ends lightened each end and raised the isolated received peak from 74.5 to
   80.5 mV at tt, 70.7 to 74.6 mV at ss and 84.5 to 91.0 mV at ff (pulse bench, schematic), over the plan's 86 mV
   at ff. The earlier low-side logic with the same taps gave 88.8 mV at ff on the bench's deck. A main current
   6 % lower would meet the window at ff and, scaling the bench's figures, leave about 58 mV for the smallest
   pattern peak at tt, so the reference copy stays at 46 uA. Still open.

Agreement rows on unlike decisions
   The lane took each pulse's decision at the strobe edge nearest the peak that it found, and each idle UI's
   nearest its launch plus the latency, against the nominal threshold and both thresholds of an idle UI, while
   the model took every UI at its launch plus the latency. At ss a peak found late took the next UI's decision,
   and the margins read -86.3 mV on the lane against 5.4 mV in the model on a run with no error. Both sides now
   take every UI's decision at the strobe edge nearest its launch plus the latency, with the trained threshold,
   the run's taps and the hold rule of the held level, and the model adds the kickback that the lane carries. At
   tt on the tapped transmitter they read 16.10 mV on the lane and 18.80 mV in the model (16.8 %), and the
   smallest peaks 43.43 and 44.00 mV.

Restored clock stopped in the PRBS7 run at ff
   At ff the lane's isolated-pulse run had a running restored clock, and the logic trained in 31.5 us, but in the
   PRBS7 run rx_clock drew a steady 4.18 mA for the whole 110 ns, the strobe lines drew nothing and both strobe
   pairs stayed at their levels, so the receive lane made no word clock and the bench stopped. The clock lane's
   transmitter was sending. The two decks differ in the receive lane that the clock path drives and in the
   neighbours' toggling. Still open.

Clock lane
----------

Clock input dips far past the planned 4 to 16 mV
   The wave at rx_hyst's input is led by its third harmonic, because the package loop resonates near 2.5 GHz. At
   tt it holds 90.5 mV at 2.4 GHz against 71.1 mV at 800 MHz, and at ff 110 mV against 59.9 mV. The dips between
   main lobes pass zero by 50.5 mV at ss, 61.7 mV at tt and 95.7 mV at ff, against peaks of 180.6, 149.2 and
   160.6 mV. The plan's estimate used a two-pole preamp. The first-cut rx_hyst still toggles twice a period at
   every corner, because its first stage has its pole well below 800 MHz. Still open.

Raising rx_hyst's hysteresis stopped the clock
   In replays of the tt input through 430 ohm, static trip points of 11 mV (cross-coupled loads twice the
   diodes) and 18.6 mV (25 uA steered into the first stage from the latch) left the output stuck, because the
   first stage's gain at 800 MHz is far below its DC gain. Diode loads of 40 um made the stage fast enough to
   follow the dips and moved edges by 300 to 400 ps. rx_hyst keeps its first-cut circuit.

Restored clock duty error at ss and ff
   The first cut's duty error was 5.6 ps at tt, +25.3 ps at ss and -37.3 ps at ff against 10 ps. With a clean
   100 mV sine, rx_hyst alone gave -0.4, +8.1 and -14.3 ps, and the slow first stage turned the input's shape into
   the rest. Both level nodes stay high together while the converters are in their dead band, longest at ss and
   -40 C. Level inverters and keepers of 3/1.2 um and a level driver of 8.8 um give +6.8 ps at tt, +6.5 ps at ss
   and -12.5 ps at ff (clock bench, schematic). At ff the dips pass the first stage, whose output crosses zero four
   times a period. Mirror ratios of 1.25 and 1.65 and a 12 fF capacitor across the stage, replayed on rx_hyst
   alone with each corner's recorded input, left 9.8 to 20.3 ps at ff or at ff, 1.71 V and 125 C, and 50 fF
   stopped the clock. Still open at ff.

Strobe pairs apart in the lane at ss and ff
   The lane read pair B 32.1 ps early at ss and 17.6 ps at ff at code 0 (2.6 ps at tt), while the clock bench gave
   the restored clock a duty error of 6.4 and 8.6 ps. In the lane's isolated deck the restored clock's duty error
   was -7.9 ps at ss and -10.2 ps at ff, near the clock bench's, so the rest lay in the victim line: pair B's delay
   from the falling edge less pair A's from the rising edge was -24.3 ps at ss against -6 ps on the lane's own
   bench clock. The lane's recorded strobe wave, replayed into the line alone, gave -23.2 ps, so the line's input
   carried it. Two causes were found. rx_hyst's 21/8.8 um driver left the strobe a slow rising tail (20 to 80 % in
   130 ps at ss, and 88 % of the swing 100 ps after the half point), which slows the line's first pull-down. A
   215/186 ps ramp gave -11.6 ps at ss against -4.2 ps for a 40 ps one. The off units' floating plates also start
   from the operating point, and those on nodes that idle high there start about 0.4 V below the level that they
   reach when clocked, which they regain over microseconds at tt (see Floating plates in the strobe path). The
   strobe idles high at time 0 in the lane and low on the delay benches. On a clean 40 ps clock at code 0 the line
   gives -8.8, -14.2 and -4.8 ps at tt, ss and ff from a high start, +2.6, -4.2 and +3.9 ps from a low one, and
   -3.8, -9.5 and -1.1 ps with every plate started at its clocked level (line alone with the delay bench's loads,
   schematic).

   rx_hyst now drives the strobe from the level pair through three stages of 3.6/1.5, 9.3/5 and 42/17.6 um, for
   edges of 55 to 65 ps, and the middle stage's weak pull-up and converter mirrors of 1.3 of the diode centre the
   duty error. Replays of each corner's clock bench input into rx_hyst with the lane's loads gave these duty errors
   at tt, ss and ff: a balanced middle stage of 12/5 um, -14.2, -22.7 and -19.9 ps; a pull-up of 6 um, +45.8, +47.5
   and +27.1 ps; 9 um, +7.4, +2.3 and -2.5 ps; 9 um with mirrors of 2.6 um, +11.9, +8.2 and +0.3 ps. The installed
   9.3 um with 2.6 um mirrors gives a lane pair skew of +1.87 ps at tt, -10.95 ps at ss and -8.66 ps at ff (copies
   of the lane's isolated deck, schematic). The spread left over the corners is mostly the line's own, so ss stays
   about 1 ps over 10 ps on the lane's measure. With the plates at their clocked level a clean clock puts the
   line's part at -9.5 ps instead of -14.2 ps, which was not run in the lane's deck. The clock bench gives a duty
   error of +9.24, +5.25 and -2.40 ps at tt, ss and ff (former driver +9.93, -6.37 and -8.55 ps). The mirrors of
   1.3 lower rx_hyst's trip points from 4.49 to 3.99 mV at tt and from 7.69 to 7.38 mV at ff, so its dip margin
   moved from -2.00 to -2.50 mV and from -14.75 to -15.12 mV (clock bench, schematic). Still open at ss.

Input crossings counted on a sound clock
   Counting zero crossings of rx_hyst's input read 6 a period on a clock that toggled twice. The clock run now
   counts rx_hyst's output transitions and prints the input's crossings as progress only.

Clock half periods lost at ff
   The first dip measure started a half period wherever the input passed half its peak. At ff the dips reached
   68 % of the peak and split every half period into three. Half periods now follow the zero crossings of the
   input's 800 MHz fundamental, and each dip is found between two main lobes.

Clock window before the transmitter settled
   From 7.5 to 27.5 ns the coil current peak still grew by about 10 % and the dips by 12 mV. The window now
   starts at 40 ns, and the run fails if the dips move by more than 2 mV across it.

Clock input moved by the linear solver
   To cut the clock bench's CPU, its 63.75 ns run at tt was repeated with KLU in place of the default solver. It
   took 377 in place of about 730 CPU seconds, but the largest dip of rx_hyst's input past zero fell from 6.49 to
   5.54 mV, the input peak from 66.3 to 65.0 mV, and the duty error rose from 9.93 to 9.98 ps, all in the same
   window from 40.7 ns. Every dip moved by about 0.9 mV, so the dip margin of -2.0 mV is known to about 1 mV.
   The bench keeps the default solver.

Crosstalk bench
---------------

Victim pulse at the first clock edges
   The latch that each tx_mux2 holds while its clock is low came up at 1 at the operating point although its
   data was 0, so every run began with a negative victim pulse. The first-lobe search stopped on its sign, and
   its ringing lay on the aggressor window. The bench starts that latch at 0 with .ic and fails when a quiet
   transmitter's coil carries more than a tenth of the pulse current.

Bench cost 337 CPU seconds at tt
   Two whole tx_lane serialisers, six 10 ns runs and an operating point of about 6 s a run, whose first Newton
   attempt never converged, cost 337 CPU seconds. Each shaper is now driven by the last serialiser stage alone,
   the aggressor window is 2 UI after 2.5 UI of settling, and KLU with noopiter cuts each operating point to about
   1.5 s. A run now costs 100 to 135 CPU seconds.

Every lane's first word on the tapped transmitter
   With the tapped transmitter the bench places three whole tx_lane instances, because the tap stages take the
   serialiser's held streams. In the first run at tt each lane's coil carried a 14.6 mA pulse in its first word,
   although all its inputs were low, and the victim's input still rang at 103 mV when its own edge came 8 UI
   later. Every serialiser stage's held latch had come up at 1 at the operating point. The bench now starts the
   held latch of every tx_mux2 in tx_lane at 0 with .ic, and finds the stages from tx_lane's netlist.

Strobe on the flat top of the lobe
   With the strobe at the victim's peak sample, a 5 ps step in place of 10 ps moved the peak time by 6 ps and the
   package-to-package share by 10 %, because the crosstalk changes by about 0.04 mV a ps there. The strobe now
   sits midway between the lobe's half-height crossings, which the same change moves by 1.3 ps.

Energy over the limit at tt
   With both transmit lanes at the data lane's current, the lane at tt took 46.6 pJ/bit against 45. The clock
   lane's TX took 14.9 of it and the eight strobe lines, seven of them counted at code 255, 13.7. The clock lane
   needs no more swing than rx_hyst needs to switch cleanly, so bias_gen has a third output at half the current
   density and the clock lane's bridge mirrors half the data lane's current. The lane at tt now takes
   42.9 pJ/bit (10.7 for the clock lane's TX), and the clock input's dips past zero fell from 64 to 23 mV.

Bridge current settled over 60 ns
   The first half-current clock lane made 15 errors in 127 bits at tt. Its coil current grew from 6.8 mA at 5 ns
   to 10.1 mA at 60 ns, and the restored clock's phase moved by 50 ps over the PRBS7 run, so the strobe code
   found from the isolated pulse at 14 to 20 ns was 30 ps early for most of the run. The drains of the bridge's
   sources kick their shared gate at every pulse, and the replica at 1/50 of a segment (120 uA) pulled about
   4 pF of gate back only slowly, more slowly still at half current. A sink mirror eight times faster alone
   did not help. The replica is now 1/12.5 of a segment at 420 uA, fed by a mirror chain eight times wider, and
   the coil current settles within about 10 ns. The same change took the ss lane from 9 errors to none.

Transmit timing and taps
------------------------

tx_dll loop rang
   The replica's starve gates carry 23 stages of gate load and lagged vctl by about 20 ns, and a 2 kohm, 4.3 pF
   filter added more phase, so the loop rang by 8 % of the delay with a period of about 100 ns. The replica's
   current copy is now four devices in parallel and the filter resistor about 0.5 kohm.

Multiplier on a kit poly resistor had no effect
   A degeneration resistor drawn with mult=4 carried the current of one, so the replica ran on a different current
   from the shapers. It is drawn as four separate instances.

tx_dll phase detector never set
   Set pulses three inverter delays long reached only 1.0 V. They are five delays long and drive a wider NOR2.

tx_dll static phase offset
   A pump switched at its drains left +4 to +6 % of delay error from charge sharing, one switched at its sources
   -3 %, and sources driven by an inverter +2.7 %. Always-on mirror switches and a pump-up device of 12 um, sized
   on a pump-only deck, left +0.23 % at tt, +0.48 % at ss and -0.29 % at ff.

Shorter tx_dll runs for other benches
   A 40 ps largest step on the dll bench's fast run at tt moved the settled vctl from 0.8968 to 0.9009 V and the
   ripple from 0.48 to 2.7 mV, so the step stays at 10 ps. A lock cut to a fixed shorter run still moved at ss
   between 250 and 300 ns (ripple 2.49 to 0.60 mV), so the dll bench keeps 300 ns, and a lock for another bench
   stops at the first of four checkpoints from 200 ns where vctl and the loop capacitor held within 0.1 mV.
   ngspice's "stop when time > X" stayed true after a resume and paused the run again one step later, so each
   checkpoint deletes the old stop before setting the next.

tx_dll reference path slow, lock flag low while locked
   The tap-1 multiplexer also carried the lock flip-flops' clocks and was 64 ps slower than the feedback path, and
   the lock samples were 235 ps late. A separate sample multiplexer, matched loads on every timed tap, a load-only
   last stage and lock taps of the clock's own sign fixed both.

Shaper stages too slow to lock at ss
   A 25-stage replica cannot reach one period at ss, where the fastest stage takes 54.6 ps. The replica holds 20
   stages (16 at 2 Gb/s), and the shaper's windows were re-tapped at 1 2 2 3 and 5 7 8 9 stages.

tx_dll circled at fast transistors and 125 C
   At ff and 125 C, at 1.71 V and at 1.89 V, vctl swung between about 0.58 and 1.04 V for the whole run from
   either end and after a supply ramp (dll bench at the crossings, schematic). With vctl held, the replica gave
   985 ps at 0.80 V, 1213 ps at 0.70 V and stopped passing edges at 0.68 V, so the lock sits near 0.70 V where the
   delay rises by several ps a mV, and the pump's 0.48 mA from bias_gen there (0.32 mA at tt) gave the loop
   several times its gain at tt. An overshoot below the lock reached the stages' dead zone, and the loop
   recovered past 1 V. Halving the pump's current still circled at 1.89 V; a quarter locked at both supplies but
   took over 550 ns at ss. The pump now carries three stages' starve current beside a 20 uA floor: 0.23 mA at tt
   and 0.14 mA at ff, 1.89 V, 125 C. A floor of 40 uA with four stages' current circled again at 1.89 V. The
   first copy took the current from the stages' NMOS starve gate, and with signoff's ngspice settings the pulse
   bench's operating point at tt then began with a singular-matrix warning at the replica's last stage, which the
   bench refuses; the copy is now three more of the replica's degenerated copies of vctl, and no deck of the
   pulse, clock or lane benches at tt, ss or ff that was tried gives the warning. The
   smaller current moved the static phase offset positive (+1.17 % at ss after the switch to 2 Gb/s), and a
   pump-up switch of 12.4 um in place of 12 um centres it: +0.17, +0.60 and -0.50 % at tt, ss and ff, and the loop
   locks at both ff and 125 C crossings at 1.6 Gb/s, from either end and after a 2 ns supply ramp with reset held
   for 100 ns (a deck of tx_dll alone as the dll bench wires it). At 2 Gb/s the replica at ff, 1.89 V, 125 C reaches at most
   958 ps before its stages stop passing edges, so it cannot hold the 1 ns period there (listed).
Tap gate and tap timing
   The first tap select gate put both windows in parallel in series with an always-on sign pair, so the tap
   headers never switched. Hold capacitors on the code lines were switched onto the main source gate with the
   code and grew the main pulse by 6 %. A sign multiplexer made the taps 125 ps slower than the main pulse, so the
   first tap acted on the second cursor. The taps now use two sign-enabled cell sets with chains like the main
   one, each window drives one small inverter, and the tap chains are two stages longer than the main, so that a
   tap starts after the low sides have swapped.

Both tap states in one ngspice session
   Changing the tap codes between two runs of one session once settled the preamp into another operating point,
   and the received peak fell from 83 to 21 mV. Each tap state now runs in its own session, and the pulse bench
   fails when the received peak moves by more than a factor of 1.5 between them.

Hold-side ISI over 5 % (open)
   First attempt, taps on the shaper biased from bias_gen (tap1 -15, tap2 +5): 15.9 % at tt, 18.0 % at ss and
   93.5 % at ff, because the first cursor with the taps off moved from +27 % at tt to +1.6 % at ff with the edges.
   Second attempt, the shaper set by tx_dll with the same taps: the cursors with the taps off became -3.8, +8.2 and
   -2.9 % at tt, close to the channel model's, but the old taps gave 48.4 % at tt, 16.8 % at ss and 122 % at ff.
   Third attempt, taps chosen on the tt cursors: tap1 +2 and tap2 -6 gave 18.9 % at tt, 32.6 % at ss and 73.4 %
   at ff, because a tap1 step moved the first cursor by about 6 % instead of 1.3 %. Tap1 0 and tap2 -4 gave 6.8 %
   at tt, where the third cursor of about -3 % is out of the taps' reach, and tap1 -1 moved the second cursor, not
   the first, to -10 % (16.2 %). Tap1 0 and tap2 -4 are the defaults. At ss the first cursor with the taps off is
   +14.5 % and at ff about -27 %, because the preamp's bandwidth moves the lobe's width over corners, so no fixed
   tap pair serves all three. The tap groups' timing and step are the next things to settle.

Received peak window over corners (open)
   With the shaper set by tx_dll the isolated peak is 94 mV at tt, 87 at ss and 108 to 112 at ff. The bridge's
   reference copy went from 52 to 46 uA and then 42 uA, which gives 77.2 mV at tt and 71.5 mV at ss, but ff stays
   at 91.4 mV. At 41 uA ss fell to 70.0 mV. The peak's ratio of ff to ss is 1.28 against the window's 1.23, so
   one bridge current cannot serve both, and a reference that falls at ff is the next step.

A pulse after a pulse of the other sign
   A pulse sent one UI after a pulse of the other sign crossed the StrongARM threshold 4 to 11 ps late at tt and
   51 to 83 ps late at ss. Two things cut the running pulse short: every shaper window also needed d, so the
   opposite edge closed the running pulse's last window about 60 ps early, and the new pulse's end turned its low
   side off three stages after its window opened, while the running pulse still returned through it. Delaying
   the low-side swap alone left 36 ps at ss, and ungating the windows alone left 92 ps, because the uncut pulse
   was then cut harder by the swap. Both together, with the swap delayed two stages, gave -18 to -29 ps but
   moved the leading edge and grew the crowbar charge. Each coil end's low side now stays on until the other
   end's headers are off, through a series NMOS and a small hold PMOS, with load devices that keep the shaper's
   tuned split: -17 ps at tt, +5 ps at ss and -28 to -33 ps at ff (own deck, schematic). The same hold in the
   clock lane's tx_bridge made the first-cut shaper's next pulse 53 to 57 ps late, so it was taken out again.
   What is left comes from the shaper's starved stages, which do not settle within one UI and run about 4 ps
   faster a stage on an edge one UI after another.

Strobe path
-----------

Delay line redesign for a short code-0 delay (open)
   First attempt, 16 single stages: 116 steps of code-0 delay at ff with 1361 ps of range, but the line stopped
   toggling at code 255 at ss. Second, 32 single stages of 0.75 um: 188 steps and 1546 ps at ff, but a mean step
   of 22.3 ps at ss. Third, a half-rate line of 8 stages at 400 MHz collapsed at ss. The best candidate, 32 weak
   inverters with 8 units a node, reached 218 steps at ff, 1272 ps of range and 15.8 ps steps at ss, but was not
   installed: floating plates of units that are off start at 0 V on nodes that idle high, so the first strobe
   edge comes 408 ps late, and its high time is 597 to 616 ps. An inverter costs about 20 ps at ff unloaded, and
   at ss the delays are 2.8 to 3.7 times those at ff, which puts the code-0 delay at 190 steps or more at ff for
   about 1.25 ns of range.

Shared-drain switches in the delay line
   Switches drawn with nf of 2 or 4 had less off capacitance a grouped unit, and the 127 to 128 step grew to 25 ps
   against a 9.9 ps mean at tt. One W of 1.68 um with nf of 4 also fell in a model bin with a negative Pclm at ss,
   which stopped ngspice. Each unit has its own 0.42 um switch.

Code change near a retime edge
   In the first step-jump deck the code changed near a retime sampling edge, so the bits switched half a period
   apart and an edge moved by 1080 ps. The change now lands midway between the divided strobe's rising edges.

Strobe drift left after tracking
   At ss, from 125 to -40 C, the line's code-0 delay falls 3.5 % while its code-dependent part grows 11.8 %, so
   a law on the code-0 ring alone left 32.1 ps at tt, 61.5 ps at ss and 38.4 ps at ff. First attempt, a law that
   also counts the ring at code 255: 24.3 to 59.4 ps. Second, gate replicas of the strobe loads on the ring and
   its period read once the floating plates have settled: 24.3 ps at tt and 59.4 ps at ss, unchanged. The cause
   was the ring's enable gate, a NAND that held the replica line high while disabled, so the plates of its off
   units sat in another state than those of the strobe lines, which idle low, and the ring ran about 32 ps a pass
   unlike them. Third, a NOR of the inverted enable, so that the ring idles low: 18.8 ps at tt, 23.2 ps at ss and
   22.7 ps at ff (delay bench, schematic), and 18.9, 14.3 and 20.2 ps on the line with mirrored halves, with the law mapping each trained code to the code of equal ring period
   between the two ring ends. The rest is the line's rise and fall drifting apart and its curvature between codes
   0 and 255.

Skew between the strobe pairs
   Pair A decides on the line's rising output and pair B on its falling one. The second half of the line had PMOS
   switches to vdd and stage 9 a restorer of a driver's size, so the halves did not mirror and the pairs differed
   by 22 to 59 ps at ss. First attempt, NMOS switches to vss on both halves: 7 to 8.5 ps at ss up to code 128,
   but 65 ps at code 255, where the nodes did not settle within half a period, and a stronger pull-up of 3.4 um
   lost the pulse at code 255. Second, a 2.9 um pull-up: 11.3 ps at ss, with the inverter after the first half
   moving -0.1 to -12.9 ps over corners. Third, stage 9's restorer at the common size and the output path's extra
   inverter at 3.5 um: 2.55 ps at tt, 6.5 ps at ss and 3.22 ps at ff over every carry code (delay bench,
   schematic).

Step jump at the major carry (open)
   At tt the settled code 128 is 5.4 ps slower than code 127, but under a running strobe the edges moved by +17 and
   then +55 ps (35.2 ps on the line with mirrored halves) and settle about 20 ps slow for tens of ns, because units turned off while their node is high keep
   their plates at the rail. A switch that shorts each group's plate to its node when off grew the code-0 delay by
   23 % and left a 194 ps step at ss in an exploratory run, and was not installed. On the line with finger
   capacitor units the jump is 31.7 ps at tt, 60.6 ps at ss and 42.1 ps at ff (delay bench, schematic). The upper
   four code bits decoded into 15 thermometer segments of 16 units, one unit a node, turn off 15 units at the
   127 to 128 step instead of 127, yet left 26.3 ps at tt and 42.5 ps at ss (the bench's step deck on a netlist of
   the line with a 38-gate decoder, schematic), so the jump does not scale with the units turned off. The decoder
   was not installed. On the bench's step deck at tt, a step from 128 to 129 (one unit on) moved the edges by its
   own 4.0 ps, and steps from 15 to 0 and from 0 to 16 passed through values between the two codes, but a step
   from 15 to 16, 15 units off and 16 on, threw one edge 15 ps past the new delay, so the overshoot needs units
   turning off and on together under an edge in flight. Latching each node's switch controls while that node
   and the next node of its polarity are both low, so that a unit switches only on a settled low node, left
   41.8 ps at tt (the step deck on a netlist of the line with 728 more devices, schematic). The cause of the
   overshoot is not found.

Strobe units sized for twice the range
   The line's units were the kit's smallest MIM capacitor, 1 x 1 um and 2.6 fF at tt. They gave 1000 ps of range
   at ff where the specification asks for 640 ps, and the eight lines took 14.1 pJ/bit of the lane's energy
   against the plan's 12. A MIM unit cannot be drawn smaller, so each unit is now two of the kit's 1.8 um finger
   capacitors in parallel (1.57 fF at tt). With the former drivers these gave 596 ps at ff (a deck of the delay
   bench's line run), so the line drivers went from 2.9/1.2 um to 2.3/0.95 um. The line now gives 717 ps at ff and
   7.1 ps steps at ss, and draws 1.368 pJ a UI at code 255 at tt against 1.80 pJ before (delay bench, schematic,
   the former figure from the same deck). The lane at tt counts 11.07 pJ/bit for the eight lines against 14.09,
   and 40.50 pJ/bit in all (lane bench, schematic). Its code-0 delay grew from 206 to 312 steps to 331 to 447, so at tt
   tracking from the code near 1.5 UI leaves the range above 1.883 V.

No strobe at ss, 1.71 V and -40 C
   At that crossing the former line's nodes did not settle within half a period from code 224 up, so no edge left
   it and the bit's retimed code froze. The smaller units settle there, and every carry code up to 255 passes,
   with 4042 ps at code 255 and steps of 6.2 to 8.5 ps (delay bench at the crossing, ``make crossed``, schematic).

Floating plates in the strobe path
   At every code an off unit's plate has no path to a rail but its off switch. The operating point leaves each
   plate at 0 V, which is the level that a clocked plate returns to when its node is low. On a node that idles high
   at time 0 the plate swings 0.4 V lower than it would when clocked (-0.44 to 1.13 V against -0.04 to 1.57 V at
   tt, 10 ns into the run), and only subthreshold current on the plate's low swing pulls it back, over
   microseconds at tt. Every run of the line therefore starts half of its off plates away from the state that the
   line holds in use, and which half depends on the strobe's level at time 0. At code 0 the delay and the pair
   skew differ by about 10 ps between a high and a low start, and neither holds the clocked state (Strobe pairs
   apart in the lane at ss and ff). Plates set by ``.ic`` to their clocked level gave a pair skew that did not
   move over 20 ns at any corner. The delay and lane benches start from the operating point. Still open.

An rx_delay instance with a multiplier sped up the others
   In exploratory decks of this ngspice build, a top-level rx_delay instance with m=7 made a separate rx_delay
   instance about 20 % faster (2198 to 1771 ps at code 0 at ss) with no node shared between them. In the lane's
   isolated deck at ss the victim line's code-0 delay read 994 ps modulo the strobe period in the CI run and
   523 ps after a change to rx_hyst alone, the second matching the decks where the multiplier acts. On a clean
   clock the pair skew moved by about 1 ps between the two states, but the line's delay did not. Still open.

Pair B loaded alone
   Pair B's strobe also clocks the divider and the retimer, about 11 um of gate more than pair A's, and the delay
   bench loaded out_n alone. Gate replicas of those clock inputs now load strobe_a in the lane, out on the delay
   benches and back in the ring, with the retimer's on the ring's back_n beside its own divider. With the loads
   equal, the former output path put pair A 12 to 21 ps behind pair B (a deck of the line run). The out driver
   now has the out_n driver's size, 10.8/4.3 um, and its predriver path a's fanout, 2.7/1.35 um, which leaves
   3.2 ps at tt, 5.9 ps at ss and 5.2 ps at ff over every carry code (delay bench, schematic). At ss, 1.71 V and
   -40 C the pairs still differ by 17.9 ps at code 255 (open).

Statistical model
-----------------

Timing margin under 0.12 UI (open)
   The model gave 0.000 UI of timing margin at tt, ss and ff on the first-cut transmitter. Its eye arithmetic
   was checked against a triangle pulse with known answers (open width, jitter, noise, skew and one post-cursor,
   each within 0.4 ps). The first lobe stays above the threshold for 210 to 242 ps, but the second lobe is larger
   than the first (-115 mV against 83 mV at tt), and added term by term on the model's inputs of each corner, the
   ISI over PRBS7 costs 0.10 to 0.24 UI, the delay of a pulse that follows a pulse of the other sign up to 0.13 UI,
   the toggling aggressors up to 0.10 UI, and the jitter 0.05 to 0.06 UI. First attempt, the model's own tap
   choice (-13 and +1 as scaled copies of the main pulse): 0 UI at every corner. Second, the best of all 961 tap
   pairs at ss: 0 UI with the strobe pairs 42 ps apart, 0.067 UI with none, under the rule that a UI without a
   pulse must stay inside both thresholds. Third, the delay of the following pulse taken out of the model's
   inputs, which the transmitter's hold on each low side now removes on the pulse bench: 0.047 UI at 42 ps of
   skew and 0.115 UI at none, at taps 0 and -2. Fourth, the SR latch's hold rule and the eye on the first lobe
   (see the two notes below), taps off: 0.027 UI at tt, 0.045 UI at ss and 0.000 UI at ff (model bench,
   first-cut transmitter, schematic block runs). Taken out one at a time at ss, the pulse cut short by the next
   opposite edge costs 0.107 UI, the 23 ps skew between the strobe pairs at the StrongARM clocks 0.037 UI and the
   toggling aggressors 0.008 UI, and without all three the margin is 0.208 UI. At ff the pulse peaks at 97 mV
   with a cursor of 7.3 % two UI on, and after a 1010 run an idle UI crosses the opposite threshold by 5.9 mV at
   the eye centre, so the eye stays shut even without the three terms (0.017 UI). The margin asks for the lean
   transmitter's low-side hold in the lane, pairs within 10 ps and a shorter pulse at ff.

Idle UIs judged against both thresholds
   The eye counted an error whenever a UI without a pulse crossed either threshold. The SR latch flips only on
   the threshold opposite to the level it holds, and a firing of the same sign sets that level again, so the
   model counted errors that the receiver never makes, most of them from the positive cursor after each pulse
   (+14.7 mV one UI after the first lobe's peak at tt). An idle UI now fails only on the opposite threshold, and
   a pulse must still pass its own. On the same block runs at tt the timing margin went from 0.000 to 0.027 UI.

Eye taken on a later lobe
   The passing window was the longest anywhere in the response, so a later lobe of the ringing pulse that also
   cleared the threshold could be reported, while the strobe is trained on the first. The window is now taken
   around the first lobe over the threshold, from the zero crossing before it to the one after it.

Taps modelled as copies of the main pulse
   Each tap was a copy of the main pulse scaled by code and delayed by one or two UI, which chose -13 and +1 at tt
   where the pulse bench chose 0 and -4, since the tap groups' own pulses differ from the main pulse. The model
   now takes each tap pulse from the bench's pulse run, sent with that tap at +15, less the pulse with the taps at
   0. Until the model bench's transmitter sends them, the model judges the taps off only.

Agreement compared unlike things
   The model took the nominal threshold and no kickback, while the lane carries both on its transistors. The
   comparison now takes the lane's trained threshold, the taps of the run and its decision instants (each UI's
   launch plus the latency), and takes the kickback off the UI after every decision in which the input lay
   outside both thresholds.

StrongARM noise from .noise read 5 to 9 mV
   With the strobe high the operating point is latched with the input pair in triode, so a .noise run reads the
   latch, not the integrating comparator. The model integrates the input pair's thermal noise with its gm during
   integration over a bandwidth of 1/(2T), with a gamma of 1, and takes the preamp's noise from .noise.

No data saved for the noise analysis
   A save line placed before the noise analysis gave "no data saved for Noise analysis". The save follows it.

Delay read modulo the strobe period
   The strobe line's code-0 delay was read only modulo a period (483 ps instead of 1733 ps at tt), which made the
   ring estimate wrong. The bench counts whole periods from the first edge, and each delay window opens 3.6 ns plus
   13 ps a code after the code change, longer than the line's delay at ss.

Superposition of isolated pulses missed the lane
   Adding isolated pulses missed the lane's waveform by 8 mV rms and 45 mV at worst, because the second pulse of
   010 is 13 to 17 mV weaker after the bridge cuts the first short. The model adds a term for a pulse cut short by
   the next edge of either order and the settled wave of both aggressors toggling, and the sampling margin then
   agreed with the lane within 10.8 % at tt instead of 187 %.

Trained codes failed on the transistors
   Codes that the logic trained on the model's front end gave 8, then 30 errors in 127 bits at tt, with the strobe
   about 70 ps before the peak, where the model itself predicts a -31 mV margin. The front-end file carried the
   rise only, with falls as its mirror, no term for a pulse cut short by the next edge, the clock lane's crosstalk
   as half of the superposed transitions, and both pairs deciding at one instant. The file now carries the fall,
   the cut-pulse terms of both orders, both aggressors toggling and the skew between the pairs, and bit 0 trains
   with both neighbours toggling; centring then lands within 3 to 4 ps of the model's best instant at tt and ss,
   and the lane at tt gave 5 errors. The rest came from the lane's delay table, read on a rising run of codes,
   which put the decisions about 25 ps early, because the line's delay depends on the code it came from. With the
   mirrored strobe line and the window of each code opened after the line's delay at ss, the lane at tt on
   trained codes gave 0 errors in 127 bits (lane bench, schematic).

PRBS7 segments moved the lane's figures
   To shorten the lane bench, its 127 compared bits of PRBS7 were run as four segments of 32, 32, 32 and 31
   bits side by side, each from the lock with the 16 PRBS7 bits before it and trailing bits to a whole word. At
   tt the segments gave 0 errors in 127 bits, but a smallest peak of 42.06 mV against 42.82 mV in one run, a
   sampling margin of 15.04 mV against 16.35 mV, model agreement on the margin of 26.22 % against 13.78 % and
   46.83 pJ/bit against 47.18 pJ/bit (lane bench, schematic, same trained codes). In every segment each decision
   falls 29 to 30 ps after its UI's launch plus the latency, while in one run it moves from 29 ps over the first
   32 bits to 19 ps over the last 16, so the restored clock's phase against the data still moves 80 ns after the
   lock and the segments saw only its start. The PRBS7 run is kept whole.

CI past its time on the lean transmitter
   The whole sign-off run did not end within CI's two hours. The lane bench took 71 to 80 minutes a corner, the
   model bench repeated the lane's first two steps at each corner, five benches locked tx_dll again, and a planted
   fault reran the model bench. The lock and the lane's first two steps are now made once a corner and taken by
   the other benches, the lane's step 1 and block runs go four at a time, and the trim attenuator fault aims at
   the trim LSB row of the offset bench. The next CI run took 104 minutes, of which the crosstalk bench at ff
   used 60 without a figure: its six runs take about 850 s each there, against about 250 s at tt, also on an
   idle machine. Its rows gate nothing, so it now has 35 minutes. The lane's PRBS7 run, about 35 minutes alone,
   still sets the time of the run.

Logic
-----

Sweep never judged
   The judge flag's default clear came after its set in the same block, so every bit reported an empty window.
   The clear now comes first.

Time-out carried into the next state
   The sequencer passed trim, threshold and quiet within one reference cycle, the state-change toggle cancelled
   out, and the watchdog carried the trim count into the sweep, which then timed out at once. The watchdog now
   restarts on every change of the synchronised state and judges a limit only after it has restarted.

Mission retrained after 20 us
   Mission had a time-out like the other states. It has none now.

Tracking crept from the present code
   Tracking stepped from the present code rather than the trained one, and the codes crept by +8 against a law of
   +6. Each bit keeps its trained code and steps towards the law's code with one count of hysteresis.

Multipliers in the tracking law
   The law used combinational multipliers. It uses two shift-and-add units.

Narrow window missed by the coarse sweep
   At ss the window that both pairs pass is 46 ps against a coarse step of 78 ps, so no coarse code passed and
   the training at ss ended with an empty window. When a bit has no clean coarse code, a coarse code with fewer
   than 16 errors now marks the window, its 16 fine codes are swept, and the longest run of at least 2 fine codes
   without an error is placed. The logic case narrow_window fails on the earlier RTL and passes.

Stopped strobe line froze its own code
   Each bit's code was retimed on that bit's own divided strobe, so a line that passes no edge above some code
   kept the first such code for good. The sweep stopped the line there, the code never came down again, and
   every retry found the same stuck bit. With bit 3's line stopped above code 160, the earlier RTL ended in the
   alignment time-out and never reached mission in 80 us (logic case line_stop). Each bit's buffer now watches its
   synchronised write pointer, the line takes the code directly while its strobe is stopped, the buffer starts
   again when the strobe returns, and the codes of a stopped strobe fail the sweep. The lines are parked at code 0
   while the coarse results are scanned, so that they run again before the fine sweep. Bit 3 then trains at code
   58, and with bit 2 stopped above code 40, below every window, each sweep ends in the empty-window status and
   the sequencer sweeps again (logic case line_stop_low).

Second trim looped without a status bit
   The second trim gave up at frame word 184 and started again at word 8 of the next frame, and each state change
   restarted the watchdog, so a StrongARM that never agreed looped with no status. The second trim now counts its
   frames and sets the trim time-out after three. With one StrongARM's offset moved by 24 LSB at every search of
   the second trim, the status came 22.3 us after the second trim began, and the next trim 0.3 us later (logic
   case second_trim_never). The earlier RTL set no status within 80 us.

Transmitter accepted a stale trained
   The transmitter's synchroniser of the trained sideband reset low, so its seen-low flag was set from the reset
   value. With trained held high through the transmitter's reset and for 15 us after it, the earlier RTL left its
   frames for the start word and mission. The synchroniser now resets high, and the transmitter stays in its
   frames until the sideband is released (logic case tx_reset_trained_high).

Centring took a later lobe
   Centring took the complete window with the most room to the ends of the range. A later lobe of 0.8 times the
   peak, 470 ps after the first and narrower, had its window nearer the middle, and every bit sampled it, 160 ps
   off the first lobe's peak (logic case second_lobe). Centring now scans the coarse results twice and takes, of
   the windows at least 80 % as wide as the widest, the one with the most room. Every bit then samples within
   20 ps of the first lobe's peak. Counted in coarse codes, the two windows of one lobe a UI apart at tt read 2
   and 3 codes, so the strict rule moved five bits from codes near 100 to codes near 206 with half the room. A
   window one coarse code short of 80 % therefore still counts, and the codes at tt are those of the earlier
   rule again.

Verilator carried on past $finish
   In Verilator a $finish inside the front-end reader let the process run on until its next wait, so a garbled
   file printed two verdicts. The testbench refuses a run once, prints nothing more, and waits.

Training at ff on the lane's model (open)
   On the model of the ff block runs, from two of four starting words, bit 1, beside data neighbours, made 2 and
   4 word errors in 32 mission words, and mission came after 41.1 to 48.1 us (model bench). With the logic after
   the changes above, a new model bench run at ff trained from words 0, 320 and 640 (after 41.1, 27.6 and
   24.4 us), and from word 960 bit 1 made 2 word errors in 32 mission words at code 152. Seven of the eight bits
   trained on the second lobe (codes 117 to 121) in every start. A superposition of that run's front end, as
   below, gives the first lobe a window of codes 152 to 156 (15 ps), best at code 154 with 9.9 mV of detect and
   7.2 mV of hold margin, 1.1 mV of detect margin at code 152, and the second lobe -0.6 to -1.0 mV of hold
   margin at codes 116 to 122. On the front-end file
   in tests/cases, which an earlier model bench run at ff wrote, the logic trains from all four starting words
   with the RTL before and after the changes above, in Icarus and in Verilator, and the bench's 32 mission words
   are free of errors. Three to six of the eight bits train on the second lobe (codes 102 to 110, sampling
   1.50 ns after the edge, where the second lobe peaks at 78 mV) and the rest on the first (codes 141 to 145,
   1.63 ns). With 20 000 mission words instead of 32, in an exploratory run of the same testbench, the first and
   third starting words gave no error, the second gave 8 word errors on bit 1 at code 144 and the fourth 69 on
   bit 5 at code 145. The bits on the second lobe gave none. A superposition of the file's pulses over 500
   PRBS7 UIs with both neighbours sending data, outside the benches, gives the first lobe a window of codes 140
   to 143 (10 ps), best at code 141 with 8.6 mV of detect and 6.3 mV of hold margin against 1.0 mV rms of noise,
   and a hold margin of -2.0 mV at code 144 and -4.1 mV at 145. It gives the second lobe no code with both
   margins positive (at best -0.4 mV of hold margin at code 108), for that one alignment of the neighbours. A
   hold failure needs one pattern of the victim and both neighbours, which 10 words rarely hold, so the fine
   sweep reads the first lobe's window two or three codes too wide on its late side and can place the strobe
   on its edge. The coarse step is 8 codes, about 29 ps at ff, so the first lobe's window holds at most one coarse
   code, and most bits see only the second lobe. The front end therefore leaves no window that meets 7 sigma at
   ff. A fine sweep with the threshold lowered by a few LSB, so that hold failures show within 10 words, would
   find the late edge; it is not built.

Threshold out of reset above the lane's code
   The threshold register reset to 20 codes while the lane bench and the model took 18 as the 25 mV at tt, and
   the logic bench's trim check allowed 3 codes, so the lane's trims from training carried 20 codes (29.25 mV
   at tt on the StrongARMs, against 26.25 mV at 18). A logic case that leaves the register alone now reads it
   after reset and fails when it differs from its front end's code, and the register, the lane bench and the
   synthetic front end take the code from one constant of the logic's package. The synthetic front end keeps
   its threshold at 25 mV with an LSB of 1.389 mV, 25 mV over that code, in place of 1.25 mV at 20 codes; at
   18 codes of 1.25 mV five of its cases had one word error each. Its trim-range case now sets an offset of
   136 LSB, beyond the range at either LSB, in place of 170 mV, which the wider range now reaches.

Crossed corners
---------------

Restored clock stuck at ss and -40 C
   At 1.71 V and -40 C the diode loads of rx_hyst's first stage held its outputs at 0.70 V, so the NMOS converters'
   tails had 7 mV across them and their outputs moved only between 0.38 and 0.72 V, never across the level
   inverters' threshold. A replay of the bench's input on rx_hyst alone showed it. Converters made of PMOS copies
   of the stage currents into an NMOS mirror need no headroom below the stage, and with keepers as strong as the
   level inverters, a 1.45 mirror ratio and a 300 uA tail they gave two transitions a period at tt, ss and all four
   crossings, with duty errors of 0.7 to 13.6 ps. With rx_hyst driving the eight strobe lines the clock bench's
   operating point at ff then failed gmin and source stepping: at t=0 the input is balanced, both converters rest
   low, and both level inverters pull up against equally strong keepers, so gmin stepping follows the balanced
   path until the pair's loop gain passes one. Keeper b 5 % wider than keeper a gives one operating point with a
   trip-point offset of 0.16 mV or less, and the clock bench completes at tt, ss, ff and the four crossings.

Crossings on the lean transmitter
   ``make crossed`` ran the dll, pulse, offset, delay and clock benches at the four crossings of the
   specification's ranges on the lean bridge, its shaper and tx_dll (schematic). Every code of the strobe line
   passes at ss, 1.71 V and -40 C, and the restored clock toggles twice a period at the three crossings where the
   clock bench finished. What failed: at ff, 1.71 V and 125 C tx_dll's lock for the pulse and clock benches never
   held its delay for 40 periods, so both stopped there; at ss, 1.71 V and -40 C tx_dll held one period with a
   2.74 % delay error and 4.57 mV of ripple, the received peak fell to 47 mV and the restored clock's duty error
   rose to 21.0 ps; with the passives against the transistors the received peak was 93.0 mV at ss and 57.4 mV
   at ff, and the fall moved +52.9 % and -15.3 % against tt. None of these is mended yet, and each stands in
   ``signoff/pending`` under a ``crossed_`` key with its figure. The dll bench's own run at ff, 1.71 V and
   125 C then showed why the lock failed there: from either end vctl keeps swinging between about 0.62 and
   1.08 V for the whole 300 ns, so the loop circles instead of settling, with the replica last at 1070.6 ps.
   At the two crossings of the passives against the transistors the dll bench met every row, with delay errors
   of 0.35 % and 0.03 %, ripple of 0.71 and 0.6 mV and locks within 102 ns.
   The crossings now also take ff at 1.89 V and 125 C, and tx_dll's loop now settles at both ff and 125 C
   crossings at 1.6 Gb/s (tx_dll circled at fast transistors and 125 C).
