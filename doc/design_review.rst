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
     - ``channel`` bench (loop peak frequency and peaking over 800 MHz). ``clock`` bench (crossings of the
       rx_hyst input per period, which must be 2).
   * - 6
     - With a fixed TX schedule and no shared reset, a reset skew, a receiver-only retrain or a transmitter held
       in reset leaves the link failed for good, and with no forwarded clock the time-out never counts.
     - high
     - The transmitter repeats a training frame until a sideband says trained, the receiver advances on what it
       sees, and time-outs count on the receiving die's reference clock.
     - Not built yet: logic bench cases with reset skews, a receiver-only retrain and the clock held off. Listed
       in ``signoff/pending``.
   * - 7
     - A delay range of one UI plus 15 ps at ff splits a passing window near either end, and first-to-last
       centring lands 0.45 UI off. The range and step rows leave no room for the spread of MIM corners.
     - high
     - 8-bit code with 255 units, range over 900 ps at ff, steps under 16 ps at ss, centring on one whole window.
     - ``delay`` bench (range, largest step, mean step and its ratio to tt, monotonic). The logic cases come
       later and are listed in ``signoff/pending``.
   * - 8
     - A 7-bit trim with the threshold added can wrap or clip without a flag.
     - medium
     - 8-bit signed trim, range over 120 mV, a range-checked threshold add that flags a trim failure, and the
       preamp offset counted in the trim budget.
     - Not built yet: logic cases at both ends of the trim range. Listed in ``signoff/pending``.
   * - 9
     - Energy was undercounted: the pulse charge, the predrivers and seven of the eight strobe lines were missing.
     - medium
     - Energy recounted at 38 pJ/bit against 45, with eight strobe lines.
     - ``lane`` bench prints energy block by block beside the total.
   * - 10
     - The logic table gave the transmitter logic an 8:4 stage at 200 MHz, across the 200 Mb/s boundary with
       the transistors.
     - medium
     - The transmitter logic keeps the 16:8 stage only.
     - ``lane`` bench drives the transistors through the 200 Mb/s boundary. The logic bench comes later.
