Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through it by hand and by arithmetic. A second reading of the plan and the specification found cases 11 to 15, the first loop's sign-off run cases 16 to 18, 24 and 25, a reading of the revised plan cases 19 to 23, and a review of the logic, model and corners cases 26, 27 and 29. The table keeps each failing case, its severity, the fix and the test or run that covers it. A cover that is not built yet is marked so, and stands on the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The oscillator's jitter was integrated with a brick-wall cut at the loop bandwidth. Weighted by the loop's own error transfer, -105 dBc/Hz at 1 MHz gives 1.65 ps at tt against the 1.5 ps limit.
     - High
     - The oscillator target is -112 dBc/Hz at 1 MHz at every corner, and every source is weighted by the loop's transfer function.
     - The jitter row, from the noise budget of the blocks bench at every corner, and the tests of the budget's integration against an analytic 1/f² source. The oscillator's own row (vco_phase_noise, -112 dBc/Hz at 1 MHz) holds its share.
   * - 2
     - The 58 kHz closed-loop pole (2.75 µs at tt) made lock take 21 to 35 µs from enable. Hold drove vctrl alone, so charge sharing with C1 undid the band search at release.
     - High
     - Hold ties both vctrl and the R1-C1 node to the preset. The divider restarts on the reference edge that enables the pump. An acquisition gear (pump at nine times, two thirds of R1 shorted) shortens settling for a length that the model sets.
     - The lock_time row, from the lock model with the logic's RTL at every corner. The filter bench measures hold settling and the vctrl step at release (lf_hold_settle_ns, lf_release_step_mv). The linear model shows that gear keeps 54° of phase margin, not 63°, because R3 and C3 are not switched.
   * - 3
     - With vctrl preset at vref during the search, the target could lie a whole band step below the preset, outside the pump's matched window at ss.
     - High
     - The search holds vctrl at vsearch, half a band step above vref toward the high-frequency end.
     - The oscillator bench measures each band's tuning inside the matched window at every corner (band_tuning row, at least two band steps). The lock model runs targets just above and just below a band's preset at every corner.
   * - 4
     - The lock detector compared two edges that coincide in lock, so the modulator's ±0.85 ns pattern set the loss-of-lock bit within 5 µs of every lock.
     - High
     - The divider count is captured on the falling refclk edge and crosses in Gray code.
     - The logic bench's cases pattern_2460 and pattern_near_integer place divider edges by the modulator's own pattern for 100,000 cycles with no false slip.
   * - 5
     - A modulus word launched half a cycle after the edge reached the last cell after it had read p3, so a change from 24 to 20 counted 28.
     - High
     - The word is launched on divclk, one to two VCO periods after the detector's edge, settles within 2.4 ns and holds to the end of the cycle. The model's divider reads each p bit when the matching cell does.
     - The divider bench changes the word at its launch edge for every pair of moduli from 20 to 28 and counts each cycle (divider_count_errors). The loop_count row counts every cycle of the transistor loop.
   * - 6
     - A transistor loop run that ended unsettled looked settled, because the spread over the last 20 cycles was small while the error still moved.
     - Medium
     - The run starts from a 100 ps phase error and lasts four slow time constants, and lock_error_ps is measured from the mean of the last microsecond, with the drift of case 19 beside it.
     - The lock_typical, lock_corners and lock_drift rows, and the estimator's tests on synthetic records with known answers.
   * - 7
     - A target beyond band 15's reach ended the search at 15 with the VCO above the target, which looked normal, and the loop recalibrated forever.
     - Medium
     - When the search ends at band 0 or 15, one more race runs with hold at the window's edge toward the target, and failure is flagged.
     - The logic bench's cases fail_high and fail_low, and edge_high and edge_low for a target just inside each end.
   * - 8
     - Writing Nint and F separately across an integer passed through a ratio 1.0 away for several cycles.
     - Medium
     - Nint and F are staged together and cross as one word on the write of F's last byte.
     - The logic bench's case integer_step, 23.99 to 24.01 in lock. The bring-up driver's fraction test is not built yet.
   * - 9
     - A 3-bit linear pump code rounded the loop gain by ±9.9%, leaving too little of the bandwidth window for Kvco.
     - Medium
     - A 4-bit geometric pump code from a 16-entry table indexed by band code.
     - The pump bench measures every code's current and the worst step (cp_steps row). The bandwidth and peaking rows judge the loop at both ends and the middle of every band's capture range, with the table that the logic holds, at every corner.
   * - 10
     - Every accumulator adding 2F + 1 drops the shaping to first order, with a spur near 0 dBc at F = 2^-10.
     - High
     - The first accumulator adds 2F + 1 and each later one adds the sum of the stage before.
     - The modulator tests compare the RTL with a bit-exact model over 65,536 cycles and fit the 40 dB a decade rise of equation 14.
   * - 11
     - The filter's hold and gear switches were nfets alone. At ss, vsearch sits at 1.115 V with 0.6 V of gate drive against a threshold raised by back bias, so hold would not set vctrl and gear would leave R1 whole, dropping the phase margin to about 17°.
     - High
     - The filter has a vdd port, and its hold and gear switches are transmission gates that conduct over the whole matched window.
     - The filter bench measures hold settling and the gear switch's resistance at both window edges at every corner (rows lf_hold_settle and lf_gear_resistance). The lock model takes the corner's hold settling and gear resistance, and the sequencer's hold time is set from the worst hold settling with margin. A planted fault that drives the pfet of C1's hold switch from hold fails lf_hold_typical, the same hold settling from the filter bench alone at tt (1000 ns, unsettled, against 500 ns).
   * - 12
     - Nothing held the modulus word to its 2.4 ns deadline. A p word arriving at 4 ns meets the 8.0 ns period, yet the last cell reads the old p3, so 24 to 23 counts 31.
     - High
     - The flow constrains the path from the divclk pin to the p pins to 2.4 ns at both corners, and the loop bench and model apply the routed delay of p.
     - The divider bench runs the word settled 2.4 ns after divclk at 1.15 times the highest VCO frequency (divider_late_word row). The transistor chain needs the word settled within N - 8 VCO periods of divclk, 5.0 ns for N = 20 at 2.4 GHz. The constraint in the flow is not built yet.
   * - 13
     - Lock was flagged 2.56 µs after the pump was enabled, while gear could still be on, and a constant 1000 ppm error passed the count comparison.
     - High
     - The lock flag stays low until gear has ended and a settling time set from the model has passed, then requires count agreement. The model run fails if the flag precedes 1 ppm and 20 ps.
     - The logic bench's lock_stays_low and lock_rises checks in every cold-start case, and the lock model's lock_flag_early count at every corner.
   * - 14
     - A new frequency word did not start a band search, so a 20 MHz step could leave vctrl outside the pump's matched window while lock stayed flagged.
     - Medium
     - Every transferred Nint and F word starts the search and lock sequence, with a bit to skip it for small steps.
     - The logic bench's case whole_range, and the lock model's relock run across the whole range at every corner.
   * - 15
     - When the reference stops, every lock circuit and the register port stop with it, so lock stays flagged on a drifting clock.
     - High
     - A watchdog clocked by divclk clears the lock pin and sets the loss-of-lock bit after a few cycles without a refclk edge.
     - The logic bench's case stopped_reference, and the watchdog's own Icarus test (tests/cases/watchdog_tb.sv), which holds divclk near the refclk edge in lock.
   * - 16
     - The settling run's final value was extrapolated from the last microsecond's slope with the 2.75 µs slow time constant, so a 5 ps/µs wander read as a 14 ps offset at tt and 25 ps at ss.
     - High
     - See case 19.
     - The estimator of case 19 in the sign-off's loop bench, and its tests on synthetic records: a settled response with a slow ±5 ps wander reads under 7 ps, a tail of 30 ps with the slow time constant fails the drift row, and a vctrl preset 2 mV off the lock point shows in the drift. Its settling run took 48.4 CPU minutes at tt.
   * - 17
     - The corrected error wandered by about 5 ps over microseconds, because the modulator's ±0.85 ns pattern moved along the pump's bent charge-against-phase curve. The same bend folds the modulator's noise into fractional spurs.
     - Medium
     - The curve is measured from -1.5 to +1.5 ns at every corner and carried into the spur model, and the bend is reduced at its cause (case 25).
     - The fractional_spur row and the wander figure of the settling run.
   * - 18
     - The pump's UP/DN mismatch in gear was 28.9% at tt, because the replica did not follow gear, so the loop stepped by about 92 ps at gear's end.
     - High
     - The replica follows gear.
     - The cp_gear_matching row (2%) at every corner, and the lock_time row, whose model takes the pump's mismatch in each mode.
   * - 19
     - A fit of final value plus the model's step response still read a -5 ps/µs wander as 18.5 ps, and a preset 52 ppm off the lock point as 1.3 ps where 22.5 ps remained.
     - High
     - The settling run lasts four slow time constants, the final value is the mean of the last microsecond, and the drift over the last two microseconds is held to 1 ppm.
     - The lock_drift row (1 ppm) and the tests of case 16. The loop bench at tt read lock_error_ps of 0.145 ps and a drift of 0.21 ppm. ss and ff have not been run with it in the sign-off.
   * - 20
     - An offset current to linearise the pump left a 0.89 ns step at gear's end, because the offset phase scales with 1/Icp.
     - High
     - No offset current (case 21).
     - The static_phase_error rows at every corner and over ten mismatch samples.
   * - 21
     - With a standing offset the static phase error would be about 1 ns.
     - High
     - The bend is reduced at its cause: an overlap long enough for the pump's switches to settle, and matched UP and DN switching charge.
     - The static_phase_error rows and the cp_linearity row.
   * - 22
     - A skipped search let a 17.8 MHz step at tt move the divider edge into the count capture, and 43 MHz slip a cycle.
     - Medium
     - The skip holds only below a model-set step, and the slip check is masked for a model-set time after such a transfer.
     - The logic bench's cases skip_below and skip_above.
   * - 23
     - The detector's reset pulse was 293 ps at ss and -40 C, outside the plan's 150 to 250 ps, and the pump's matching row covered normal mode alone.
     - Medium
     - The reset pulse is set by the pump's settling, and the pump's matching is held in gear too.
     - The pfd_reset row, with its bounds from the pump's settling and its reasons, the crossing runs in doc/corners.rst, and the cp_gear_matching row.
   * - 24
     - The whole transistor loop did not start in lock and had not settled at 4 µs, because the oscillator's start-up kick had not settled at pump enable and the tank's even harmonic on vctrl moved the oscillator by about 360 ppm against its bench, whose vctrl was ideal.
     - High
     - The oscillator bench drives vctrl through the filter, the ripple is cut with 6 pF beside the varactors and R3 scaled, and the transistor runs start with hold on after the oscillator has settled.
     - The vco_ripple and vco_ripple_shift rows at every corner (the ripple row is pending at ff). The loop bench's transistor runs release the divider 130 ns after the operating point with the start-up bypass on, step at the oscillator bench's 7 ps and print loop_free_offset_ppm. The model_agreement row compares the model with the settling run. The whole transistor run at tt, 9 µs past the pump's enable, is recorded in the README: it miscounted no cycle and came within 4.6 ps of its final phase, but still drifted by 9.7 ppm at its end after starting 436 ppm off frequency.
   * - 25
     - The pump's net charge stepped by about ±1.5 fC through zero, because a 200 ps overlap was too short for its switches, which would put near-integer fractional spurs near -22 dBc against -40.
     - High
     - The overlap is set long enough for the switches to settle, and the UP and DN switching charge is matched.
     - The cp_linearity and cp_gear_linearity rows (0.1 fC over ±0.85 ns) and the fractional_spur row, from the curve measured at every corner. The attempts are recorded in doc/notes/cp-linearity.md.
   * - 26
     - Off bank bits sat at vdd plus the tank's swing, 2.45 V at ff, past the devices' 1.95 V rating.
     - High
     - Off bits sit at vdd/2, the top varactors at 0.95 vdd, and the converter's chain on a filtered rail.
     - The device_voltage row at every corner.
   * - 27
     - The static phase error's mismatch samples ran at tt alone; at ss, code 8, the bias block's current and three lock levels the worst read 57 ps.
     - High
     - Larger sources, follower and reset pfets, lvt nfet steering switches.
     - The static_phase_error_mismatch_slow row.
   * - 29
     - The oscillator table was read before the tail gate settled, so the loop's free oscillator started 436 ppm off its preset.
     - Medium
     - The table reads from 100 ns and waits longer after the upper bits' steps.
     - The vco_table_error and loop_free_offset rows.
