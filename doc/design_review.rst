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
