Design review
=============

The plan of Reicoil was reviewed before design work by reviewers who saw only the specification and the plan.
Each finding below was worked through with numbers as a failing case. The plan was then fixed, and the fix is
carried by the circuits and benches named in the last column. A finding whose test comes with a later part of the
design says so, and its test stands in ``signoff/pending`` until it is built.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Crosstalk from a neighbour at 100 um pitch reaches the victim through four paths (die to die, neighbour
       package spiral to victim die, neighbour die to victim package spiral, package to package). With 90 um
       coils this gave 9 to 15 % of the victim peak per aggressor, and a bench that drives only loop currents sees
       half of it. With both aggressors aligned the hold side fails at tt.
     - high
     - Coils of 70 um at 12 um spacing (k 0.45, about 6.5 % per aggressor). All four paths are in the channel
       model, and each bench aggressor is a whole neighbour channel driven at its TX die coil.
     - ``crosstalk`` bench (victim quiet, one aggressor toggling, each path's share at the strobe). The ``lane``
       bench runs with both aggressors toggling.
   * - 2
     - Only the detect side of the threshold was budgeted. After a pulse, an idle UI sees 7 sigma of noise,
       offset, ISI and crosstalk of 28.9 mV against the 25 mV threshold at tt, and a fixed code fails at ff where
       the peak is 1.3 times larger.
     - high
     - Both inequalities are budgeted at every corner, and the received peak is held to 65 to 86 mV by
       reference-biased TX current and a replica-biased preamp load.
     - Not built yet: the model bench prints detect and hold margins at every corner, and the ff lane runs an
       edge followed by an idle UI against both aggressors. Listed in ``signoff/pending``.
   * - 3
     - With plain CMOS delays the TX pulse is about 1050 ps long at ss, so its opposite lobe lands on the next
       strobe (a reset error in 0-1-1), and the bridge legs overlap on the next edge.
     - high
     - Shaper stage delays biased from a reference, break-before-make in the bridge, ISI budgeted on the hold
       side.
     - ``pulse`` bench: rise, fall, length and crowbar charge with 1010 and 0110.
   * - 4
     - Scaling only current and gain to ss while keeping the tt rise time overstates the ss peak; with a slower
       shaper the ss peak is 45 to 53 mV, under the 60 mV floor.
     - high
     - The peak is budgeted at every corner with the rise time held by the reference bias.
     - ``pulse`` bench prints the peak dI/dt. The ``pulse_peak`` row of the ``lane`` bench.
   * - 5
     - The package loop (20 to 25 ohm pair, 2.5 to 3.1 pF, with the coils) resonates near 2.4 to 2.6 GHz with
       Q of 3 to 5. That gives a +2 UI cursor of 7 to 14 % and extra crossings at the clock comparator.
     - high
     - The channel states the resonance. Preamp poles near 2 GHz, and rx_hyst hysteresis above the ringing.
     - ``channel`` bench (loop peak frequency and peaking over 800 MHz). ``clock`` bench (transitions of the
       rx_hyst output per period, which must be 2, finding 27).
   * - 6
     - With a fixed TX schedule and no shared reset, a reset skew, a receiver-only retrain or a transmitter held
       in reset leaves the link failed for good, and with no forwarded clock the time-out never counts.
     - high
     - The transmitter repeats a training frame until a sideband says trained, the receiver advances on what it
       sees, and time-outs count on the receiving die's reference clock.
     - ``logic`` bench cases with reset skews of -2, 0, +3 and +12 us, a receiver-only retrain in mission (back
       in mission after 31.2 us) and the forwarded clock held off (missing-clock status after 9.9 us), RTL on
       the behavioural front end.
   * - 7
     - A delay range of one UI plus 15 ps at ff splits a passing window near either end, and first-to-last
       centring lands 0.45 UI off. The range and step rows leave no room for the spread of MIM corners.
     - high
     - 8-bit code with 255 units, range over 900 ps at ff, steps under 16 ps at ss, centring on one whole window.
     - ``delay`` bench (range, largest step, mean step and its ratio to tt, monotonic). ``logic`` bench cases
       with the peak near both ends of the delay range and a two-window case at ss.
   * - 8
     - A 7-bit trim with the threshold added can wrap or clip without a flag.
     - medium
     - 8-bit signed trim, range over 120 mV, a range-checked threshold add that flags a trim failure, and the
       preamp offset counted in the trim budget.
     - ``logic`` bench cases with trims of +50 and -50 LSB and the threshold add at both ends of its range
       (127 and -128 pass, 128 and -129 give the trim-range status). The logic fault
       ``threshold_no_range_check`` removes the check, and the case ``threshold_top_over`` must catch it.
   * - 9
     - Energy was undercounted: the pulse charge, the predrivers and seven of the eight strobe lines were missing.
     - medium
     - Energy recounted at 38 pJ/bit against 45, with eight strobe lines.
     - ``lane`` bench prints energy block by block beside the total: 42.9 pJ/bit at tt (schematic), with the
       clock lane's bridge at half the data lane's current.
   * - 10
     - The logic table gave the transmitter logic an 8:4 stage at 200 MHz, across the 200 Mb/s boundary with
       the transistors.
     - medium
     - The transmitter logic keeps the 16:8 stage only.
     - ``lane`` bench drives the transistors through the 200 Mb/s boundary. The logic bench comes later.

Findings on the training sequence and the strobe path
-----------------------------------------------------

These findings came from two later readings of the plan, and finding 15 from the first simulations of the strobe
delay line.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Before trim, a +Vth StrongARM whose raw offset is 40 mV decides on every quiet UI, so the wait for 16
       silent words never ends and trim never begins. When offsets are small, a trim that begins near the end of
       the quiet words overruns into PRBS7.
     - high
     - Trim no longer looks for silence and runs until two successive searches land within 2 LSB on all 32
       StrongARMs. Quiet words per frame rise to 192, and the final codes come from a second trim in a quiet
       segment placed by alignment (finding 17).
     - ``logic`` bench cases with a +Vth StrongARM 40 mV towards firing and with the receiver joining at each of
       the 16 starting words 64 apart (worst 31.5 us to mission on the synthetic front end).
   * - 12
     - Centring began only once PRBS7 locked, yet lock needs the strobe already centred. From the reset code the
       160 ps lobe is out of reach for roughly three skews in four, and each retry times out the same way.
     - high
     - Lock is tested code by code in a sweep that begins with the first decision after 32 silent words
       (finding 17).
     - ``logic`` bench cases at clock-to-data skews of 150, 300 and 450 ps, where the reset code misses the
       lobe.
   * - 13
     - The bits may reach mission a whole word out of step with each other, and training words could be handed
       out as data.
     - high
     - Once the sideband is asserted, every bit carries one start word, which cancels whole-word skew and raises
       data valid on the same word across the bits.
     - ``logic`` bench case with the dividers of two bits starting two UI apart across a word boundary, which
       checks equal words on every bit after the start word.
   * - 14
     - The sweep took 576 words but PRBS7 lasted only 512, so the window's late edge could shift by six codes.
     - medium
     - PRBS7 runs for 768 words and the sweep opens with it, finishing by word 576. The worst training time
       stays near 30 us.
     - ``logic`` bench case at each 64th word of the frame. ``train_us`` from the worst of four starting words
       comes from the model bench's training run (RTL on the model).
   * - 15
     - From rx_hyst to the StrongARM clocks the strobe path runs 2 to 3 UI longer than the data path. Its delay
       changed by 316 to 385 ps between supplies of 1.71 and 1.89 V (schematic, three corners), against a timing
       budget of 45 ps a side. Each row trains and runs at a single corner, so none catches this.
     - high
     - During mission the logic counts a replica ring (rx_ring) on the reference clock and steers the strobe
       codes with it. A code about to leave its range raises a retrain request. While codes stay in range, the
       remaining drift is within 30 ps (finding 19).
     - ``delay`` bench runs rx_ring at 1.71 and 1.89 V and at -40 and 125 C, applies the law to codes near 0.5
       and 1.5 UI and prints the drift with and without tracking: 18.9 ps at tt, 14.3 ps at ss and 20.2 ps at ff
       after tracking (schematic), within the 30 ps row, with the ring counted at codes 0 and 255 and the law
       on both ends. ``logic`` bench case with the ring's code-0 part and its steps drifting apart, which only
       the law on both ends follows. Training at one supply extreme and running at the other is not run.
   * - 16
     - The first trim cancels the clock lane's crosstalk as seen at the reset strobe phase (as much as 4.6 mV for
       a 70 mV peak). Once centring moves the strobe, that crosstalk can flip sign, and the hold sum grows to
       26.7 mV against 25 mV.
     - medium
     - Before trained is asserted, trim runs again at the final strobe codes during the following quiet segment.
     - ``logic`` bench case with the clock lane's crosstalk at 1.5 times its size, where the second trim moved
       four StrongARMs and left every trim within 1 LSB. The ``lane`` bench runs on the strobe code and trims
       that the logic trained on the model of its corner.
   * - 17
     - A vote over PRBS7 comes out close to the quiet result, since three UIs out of four have either no pulse
       or a pulse with the residual's sign. Two trims may therefore agree during PRBS7, and a sweep started
       after a fixed wait then overruns the PRBS7 segment for three quarters of the starting words.
     - high
     - The sweep is started by what the receiver observes. Once the threshold is in and the strobe codes are
       spread across one UI, 32 words without a decision on any bit can only be quiet, and the next decision is
       the first of PRBS7. The worst case is 3012 words (30.1 us).
     - ``logic`` bench case with the receiver joining at each 64th word; ``train_us`` from the worst start in the
       model bench.
   * - 18
     - A strobe code close to the zero crossing between the lobes catches nothing, so the held level sits at 0,
       which a self-synchronising PRBS7 checker accepts. These false windows recur about once a UI, some 20
       codes wide at ff, and centring may pick one.
     - high
     - A passing code needs 20 or more set and 20 or more reset decisions on its bit within its 10 words, and
       the checker rejects an all-zero state.
     - ``logic`` bench case on a front end whose lobe crosses zero inside the sweep while the held level is 0;
       the false window must fail.
   * - 19
     - In the first-cut rx_delay the code-0 delay is 351 steps at ff. A supply move from 1.71 to 1.89 V then
       pushes a code near 212 about 120 codes up, beyond 255, and retrain requests occur in normal operation.
     - high
     - The redesigned rx_delay has a code-0 delay of no more than about 100 steps and close to 2 UI of range at
       ff. Of the passing windows, centring picks the one that leaves the most room to either end of the range.
       A retrain request, with optional auto-retrain, handles what remains, and the datasheet gives the range
       that tracking covers.
     - ``delay`` bench tracking runs at every corner print the drift left and the supply and temperature range
       covered. The redesigned rx_delay is not installed: the best of three attempts reached 218 steps at ff
       (failure notes), so the installed line's 206 to 312 steps stand, and tracking keeps its codes in range from
       training at the corner's own conditions with 16 codes to spare at ff. Listed in ``signoff/pending``.
   * - 20
     - If trained is a bare level, stale state answers a transmitter reset or a clock loss in mission. The
       transmitter comes back in another divider phase, finds trained high and goes to mission on a start word
       while the receiver still holds its old alignment. A retrain of the receiver alone runs into mission
       traffic.
     - high
     - The transmitter sends training frames after its own reset and while trained is low, and accepts trained
       only once it has seen it low. After reset it holds the clock lane off longer than the receiver's
       lost-clock detection. The receiver lowers trained a few reference cycles after the restored clock stops.
     - ``logic`` bench cases with the transmitter in reset for 1 us in mission (back in mission after 23.9 us),
       a receiver-only retrain and the clock held off.
   * - 21
     - Tracking changes the binary code asynchronously to the strobe, and the code bits arrive with about
       150 ps of skew. Across the 127 to 128 carry the line can briefly take code 255 or 0, moving edges in
       flight by about 50 ps at ss, and a dither of one count repeats it.
     - medium
     - Every bit retimes its code into its own divided strobe, so all units of one step switch on the same
       edge. Tracking also has one count of hysteresis.
     - ``delay`` bench steps the code from 127 to 128 under a running strobe with every bit retimed on the
       divided strobe. The largest edge shift is 55.0 ps at tt, 104 ps at ss and 63.7 ps at ff (schematic), over
       the 20 ps row, because the line itself jumps at the major carry. Listed in ``signoff/pending``.

Findings on the transmit pulse and the clock lane
-------------------------------------------------

Findings 22 and 27 came from runs of the project's channel model with the plan's coil current and a two-pole
preamp at the measured bandwidths, and findings 23 to 26 from a reading of the plan as changed for finding 22.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - The package loop rings at 2.6 GHz (Q near 5), and the ringing falls on the next strobes. Cursors are -5,
       +7 and -1 % of the peak with typical edges, and the first post-cursor reaches -16 to -21 % with edges
       15 % fast or slow, as finding 3 permitted. From a 60 mV peak upward the hold inequality fails, and the
       timing margin is 0 to 0.07 UI against 0.12. Without noise, a tt lane still has about 6 mV of hold room.
     - high
     - tx_dll ties the shaper's stage delays to the TX clock, keeping rise and fall within 3 % of tt at every
       corner. tx_bridge gains two post-cursor tap groups that repeat the main pulse one and two UI after each
       edge (about +5 and -7 %, register codes, 0 on the clock lane). That leaves 4 % of ISI at worst and a
       margin of 0.13 to 0.19 UI.
     - At tt the first lane runs without taps or tx_dll. Its shaper delay and bridge current are tuned on the
       received 010 pattern (76 mV isolated peak, every PRBS7 pulse at least 44 mV at its decision and every
       UI without a pulse under 20 mV at tt, ``lane`` bench, schematic). The ``pulse`` bench, on the shaper set
       by tx_dll and the bridge with taps, prints the cursors with the taps off and on at every corner. With the
       taps off they are -6.4, +8.9 and -3.2 % at tt, but +9.1 % on the first cursor at ss, where the preamp is
       slower, and -27.3 % at ff, so the 5 % hold-side row is open at every corner (9.1, 16.1 and 68.5 % with
       the taps on). The lane, model and crosstalk benches still place the first-cut transmitter: a lane trial
       on the tapped one cost 3737 CPU seconds at tt and had 9 errors. Listed in ``signoff/pending``.
   * - 23
     - Locking tx_dll can take 2 us, yet the lane settles for only 16 bits (10 ns). A PRBS run started before
       lock measures a pulse that never occurs in use, and settling for 2 us would make the lane some 20 times
       too long for CI.
     - high
     - tx_dll gets a bench of its own at every corner. The lane, pulse and model benches each run tx_dll alone
       first at the same corner and start the full deck by .ic from its control voltage and loop capacitor,
       within one bench.
     - ``dll`` bench at every corner: lock from the fast end in 84.6, 144.6 and 83.3 ns and from the slow end in
       79.6, 132.1 and 79.6 ns (tt, ss, ff), locked at one period, ripple 0.54 to 0.99 mV, replica within 0.5 %
       of the period (schematic). The ``pulse`` and ``clock`` benches run tx_dll alone first and start their decks by
       .ic; the lane and model benches do not place tx_dll yet.
   * - 24
     - tx_dll corrects its replica only. Mismatch in the replica shifts all shapers on the die, each shaper has
       its own spread as well, and all bits share one tap pair. Another 3 to 4.5 % of local edge error raises
       hold-side ISI to 6 to 8 % (roughly 1e-9 to 1e-5 a hold event at ff), and the offset bench was the only
       mismatch run.
     - high
     - The fixed-seed mismatch run includes tx_pulse and the replica and holds the local rise and fall spread
       to 1 % rms, which the model adds to its ISI.
     - A fixed-seed mismatch run of tx_dll and the shaper (8 seeds, tt, a deck outside the benches) gave 1.9 to
       6.2 % rms of local spread against 1 %. It is not yet a bench row. Listed in ``signoff/pending``.
   * - 25
     - At 2 Gb/s the replica locks to 1.0 ns, which scales the edges to 200 and 360 ps and moves the taps to 500
       and 1000 ps, 117 and 234 degrees away from the ringing phase cancelled at 1.6 Gb/s. The -7 % tap may then
       reinforce the second cursor.
     - medium
     - A replica-length select chooses the 2 Gb/s edges deliberately, and the model sets a separate tap pair for
       each rate at tt, loaded through the registers by the 2 Gb/s run.
     - Not built yet: the 2 Gb/s lane, with its cursors printed under its own taps. Listed in
       ``signoff/pending``.
   * - 26
     - No ISI term was on the detect side, and the peak window let the peak fall to 65 mV at ss. There, with the
       ISI that the taps leave, the detect level is 0.69 to 0.71 of the peak, the lobe above it about 140 ps
       wide, and the margin 0.105 to 0.117 UI.
     - medium
     - The detect inequality includes the residual ISI after the taps, and the received peak must lie between
       70 and 86 mV at all corners.
     - ``pulse`` bench rows on the isolated peak against 70 and 86 mV at every corner: 77.2 mV at tt and
       71.5 mV at ss are inside, 91.4 mV at ff is over (schematic, bridge reference 42 uA). The model bench prints the detect margin and
       the timing margin. Open rows are listed in ``signoff/pending``.
   * - 27
     - On the clock lane, each half period at rx_hyst's input is a double hump whose middle dip goes 4 to 16 mV
       past zero, against an 85 to 130 mV swing. At 1.7 to 2.0 GHz of preamp bandwidth that makes six zero
       crossings a period, so counting at the input reads 6 on a healthy clock. A hysteresis below about 20 mV
       lets the output toggle three times a UI, and the first-cut rx_hyst trips near 10 mV. Taps leave the dips
       in place.
     - medium
     - rx_hyst's hysteresis sits far above 16 mV and far below the swing. The clock run counts output
       transitions and reports how far the dips stay from the trip points.
     - ``clock`` bench (rx_hyst output transitions per period, which must be 2, and the gap from the input's
       dips to the trip points as ``dip_margin_mv``).

Findings on the landed corners
------------------------------

The fourth review read the landed transmit cells, receive front end, model, strobe path and logic. It ran the
model's own pulse responses through an independent statistical eye, synthesised both dies to sky130hd, and ran
short decks of the transmit cells and the strobe line at the corners and at the crossings of the specification's
ranges.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 28
     - The model asked a UI without a pulse to stay inside both thresholds, while the SR latch flips only on the
       threshold opposite to the level that it holds. On the same inputs the model gave 0.093 UI at tt and 0.192
       at ss where an eye with the latch's rule gave 0.167 and 0.245. The eye was also searched on every lobe
       and reported 0.122 UI on a lobe 860 ps after the peak.
     - high
     - A UI without a pulse fails only when it crosses the opposite threshold, and the eye is taken around the
       first lobe.
     - Model tests with known answers (``tests/test_model.py``, class HoldRule and the first-lobe test): a same-sign
       post-cursor closes the eye only under the rule of both thresholds, a crossing of the opposite threshold closes
       it under both, and a pulse whose later lobe is wider is judged at its first lobe. The ``model`` bench at tt,
       ss and ff uses the latch's rule.
   * - 29
     - The first-cut bridge cuts a running pulse at the next opposite edge. At ss the second pulse of 010 is
       14 % lower and 40 to 60 ps late, which costs 0.126 UI of margin and sets the lane's smallest peak of
       51.5 mV.
     - high
     - The low-side hold of the tapped bridge goes into every bench that places a transmitter, for the data lane
       and the clock lane.
     - The ``lane``, ``model`` and ``crosstalk`` benches place tx_dll, the lean tapped ``tx_lane`` and
       ``tx_lane_clock`` at tt, ss and ff. The ``pulse`` bench prints the delay of a pulse one UI after an opposite
       pulse (``pulse_history_delay``), 29 to 47 ps late at tt and 21 to 45 ps late at ff on the lean bridge, so the
       delay stays open in ``signoff/pending`` (tx_pulse_history).
   * - 30
     - The first tapped bridge had 977 devices, 768 of them in the taps, and more than doubled the lane's CPU
       time. Its inverter chains and header drivers are delays that vctl does not set (rise and fall +8 % at ss
       and -12 % at ff), and a shared source gate kicked by 108 mV made one tap step about 6 % of the main pulse.
     - high
     - One lean tx_bridge: the shaper's windows drive the predrivers directly, each main segment has its own
       decoupled source gate, and each tap is a sign that swaps the tap leg's coil ends plus a 4-bit binary
       current source.
     - ``pulse`` bench at tt, ss and ff: rise and fall against tt (open: +6.8 and +44.4 % at ss, -8.5 and -17.3 % at
       ff), the tap step at each code against the model's step (1.35 % at tt, 1.79 % at ss, 1.33 % at ff, each code
       within 0.2 step), and the device counts (tx_bridge 290, tx_lane 1471, tx_lane_clock 857), printed in the
       README.
   * - 31
     - The preamp's bandwidth moves the first cursor from +14.5 % at ss to -27 % at ff with the taps off, so
       register defaults chosen at tt cannot hold the 5 % hold-side row at every corner.
     - high
     - The defaults are the one tap pair that serves every corner best, and the model prints each corner's best
       pair beside them. A per-part choice from an in-situ scan is a later mode.
     - The ``model`` bench prints the margin at the register defaults and each corner's best tap pair with its
       margin, from the tap pulses of its own pulse run. The defaults are taps off. The hold-side row
       ``pulse_isi_hold`` is open at every corner (``signoff/pending``).
   * - 32
     - At ss, 1.71 V and -40 C the strobe line passes no edge at codes 224 and above. Each bit's code is retimed
       on its own divided strobe, so a stopped line freezes its own code and training deadlocks until a die
       reset.
     - high
     - A code is retimed on its strobe only while that strobe toggles, the clock monitor watches every bit's
       divided strobe, and every swept code passes at that crossing.
     - Logic cases ``line_stop`` and ``line_stop_low`` (a line that passes no edge above a code trains around it or
       ends in a status bit and sweeps again). The ``delay`` bench at ss, 1.71 V and -40 C (``make crossed``) passes
       every code to 255 with steps up to 8.5 ps.
   * - 33
     - The receiving die's logic is 32.7k sky130hd cells with a 12.1 ns carry at ss against a 5 ns cycle.
     - high
     - About 15 000 cells with one handshaked register view, overrides into the code registers, one shared
       tracking unit and a serial law.
     - Not built yet: the logic cut to about 15 000 cells and its flow come with the logic's flow. Listed in
       ``signoff/pending``.
   * - 34
     - A second trim that never agrees is entered again from the next frame, and the watchdog restarts at every
       state change, so it loops forever with no status bit.
     - high
     - A state entered again from the next frame counts its frames and ends in its status bit.
     - Logic case ``second_trim_never``: the trim time-out comes 22.3 us after the second trim began.
   * - 35
     - 1569 flip-flops take the raw reset, a 4-bit binary state crosses bit by bit, overrides reach the word
       clock unsynchronised, and the ring clock reaches 375 MHz at ff into a 16-bit counter.
     - medium
     - Reset release through a synchroniser in every domain, handshake or Gray-coded crossings, and the ring
       divided before it is counted.
     - Not built yet: the synchronised resets, the Gray or handshake crossings and the divided ring come with the
       logic's flow. Listed in ``signoff/pending``.
   * - 36
     - The transmitter can accept trained without seeing it low on the wire, because its seen-low flag comes from
       its synchroniser's reset value.
     - medium
     - Seen low only from a sample taken after the transmitter's reset is released.
     - Logic case ``tx_reset_trained_high``: the transmitter stays in its training frames and retrains.
   * - 37
     - The agreement rows compare unlike things: different decision instants (-86.3 mV against 5.4 mV at ss on a
       run with no error), the nominal threshold on the transistor side, kickback on one side only, and no ff.
     - medium
     - Both sides at each UI's launch plus the latency, with the trained thresholds and kickback on both.
     - Both agreement rows at tt, ss and ff: the ``lane`` bench takes each UI's launch plus the latency and passes
       the trained threshold and the taps to the model, which adds kickback. Figures and open corners are in
       ``signoff/pending``.
   * - 38
     - A trial lane with the first tapped bridge and tx_dll took 50.2 pJ/bit against 45, 3.1 of it in tx_dll.
     - high
     - The lean bridge, a tx_dll replica of about 1 pJ/bit and strobe lines of at most about 12 pJ/bit.
     - The ``lane`` bench's energy rows block by block at tt with the tapped transmitter and tx_dll. The eight strobe
       lines take 11.07 pJ/bit on the line with the smaller units.
   * - 39
     - The strobe line is open loop, its 127 to 128 step moves an edge by up to 84 ps at ss, and pair B drives
       the dividers and the retimer alone, so the pairs differ by up to 193 ps at ss, -40 C and code 216.
     - medium
     - Equal loads on both strobe outputs now. A line locked to the clock by a master DLL after the whole
       specification is built.
     - ``delay`` bench: equal loads on both strobe outputs, pair skew 3.2, 5.9 and 5.3 ps at tt, ss and ff. At ss,
       1.71 V and -40 C the skew is 17.9 ps (``make crossed``), and the 127 to 128 step is 32 to 61 ps at the
       corners; both are open in ``signoff/pending``. The master DLL comes after the whole specification is built.
   * - 40
     - The clock input's third harmonic leads its fundamental, the dips reach 68 % of the peak at ff, and rx_hyst
       gives two transitions a period only because its first stage is slower than the dips.
     - medium
     - After the whole specification is built: a clock pulse shaped by tx_dll with a null near 2.4 GHz, or a
       low-pass ahead of a limiting stage.
     - Not built yet: comes after the whole specification is built. The ``clock`` bench prints transitions, duty
       error and the dip distance at every corner and crossing. Listed in ``signoff/pending``.
   * - 41
     - No bench has a supply impedance, while each bridge's supply slews 100 to 155 mA/ns and all nine lanes
       switch on the same edges.
     - medium
     - One pulse-bench case with a package supply model and nine bridges' current on it.
     - Not built yet: the supply case of the ``pulse`` bench comes with the training sequence and the datasheet.
       Listed in ``signoff/pending``.
   * - 42
     - No one tap pair serves ss and ff: with the taps off the first cursor is +14.5 % at ss and -27 % at ff,
       and every non-zero pair makes one corner worse than taps off.
     - high
     - The first cursor's spread over the corners with the taps off is printed against 10 points. Where the
       locked edges leave more, the preamp's load gets a capacitor bank set at power-up.
     - ``pulse`` bench: the first cursor with the taps off is +13.2 % at tt, -16.6 % at ss and +35.8 % at ff, a
       spread of 52.4 points against 10, open in ``signoff/pending`` (tx_first_cursor_spread).
   * - 43
     - The timing budget had no skew between the strobe pairs, which the lane's model runs measured at 23 ps
       at ss, leaving 0.109 UI against 0.12.
     - high
     - The budget's 10 ps covers the pair skew at the StrongARM clocks from every source, and the model bench
       prints it.
     - ``model`` bench row ``model_pair_skew`` (10 ps): 14.2, 23.0 and 26.6 ps at tt, ss and ff on the first-cut
       runs, open in ``signoff/pending``.
   * - 44
     - On the ff front end the sweep passes the first lobe and a later lobe of the same polarity, and "most room
       to both ends" picks the later one, which the model does not judge.
     - medium
     - Of the windows at least 80 % as wide as the widest, the one with the most room to both ends, and the
       model prints which lobe the trained code samples.
     - Logic case ``second_lobe`` (every bit within 20 ps of the first lobe), and the ``model`` bench's
       ``strobe_lobe`` figure for bit 0's trained code.
   * - 45
     - The CPU table did not add up: the first-cut lane alone measured 1550 to 1820 CPU seconds against 450, and
       CI takes 45 to 60 minutes on 8 cores, not 30.
     - medium
     - The table is recounted from measured runs, and the CI time is stated as it is.
     - The CPU table is recounted from the runs in the README, and each landing's note gives CI's run time.
   * - 46
     - A fixed-seed run of tx_dll and the shaper gave 6.2 % rms local spread on one edge against 1 %, more than
       the whole hold-side ISI budget once it reaches the first cursor.
     - high
     - The cause is found and the shaper's starved devices are sized for 1 % rms.
     - ``pulse_mismatch`` bench, 30 samples at tt: the restoring inverters of the shaper and the replica had a low
       threshold, which made each window's length depend on small devices. With a mid threshold a run of seeds 11 to
       15 gave 1.1 to 2.1 % rms against 1 %, open in ``signoff/pending``.

Findings on the crossings and the reset values
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 47
     - At ff and 125 C tx_dll's loop circled, its pump current 1.5 times tt's where the replica's gain is steep.
     - high
     - The pump copies the stages' current.
     - ``make crossed``, ``dll`` bench; 2 Gb/s at 1.89 V listed.
   * - 48
     - The threshold register reset to 20 codes; the lane and the model took 18, the 25 mV at tt.
     - low
     - One package constant sets all three.
     - Logic cases fail where the reset code differs from the front end's.
   * - 49
     - The README gave the offset residual at a code the logic never picks, and no duty for the serialiser's clocks.
     - low
     - Both stated.
     - The README's results table and lane bench section.
