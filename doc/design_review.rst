Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through it by hand and by arithmetic. A second reading of the plan and the specification found cases 11 to 15. The table keeps each failing case, its severity, the fix and the test or run that covers it. A cover that is not built yet is marked so, and stands on the pending list of the sign-off configuration.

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
     - The jitter row and a test of the budget's integration against an analytic 1/f² source. Not built yet.
   * - 2
     - The 58 kHz closed-loop pole (2.75 µs at tt) made lock take 21 to 35 µs from enable. Hold drove vctrl alone, so charge sharing with C1 undid the band search at release.
     - High
     - Hold ties both vctrl and the R1-C1 node to the preset. The divider restarts on the reference edge that enables the pump. An acquisition gear (pump at nine times, two thirds of R1 shorted) shortens settling for a length that the model sets.
     - The lock_time row (not built yet). The filter bench measures hold settling and the vctrl step at release (lf_hold_settle_ns, lf_release_step_mv). The linear model shows that gear keeps 54° of phase margin, not 63°, because R3 and C3 are not switched.
   * - 3
     - With vctrl preset at vref during the search, the target could lie a whole band step below the preset, outside the pump's matched window at ss.
     - High
     - The search holds vctrl at vsearch, half a band step above vref toward the high-frequency end.
     - The oscillator bench measures each band's tuning inside the matched window at every corner (band_tuning row, at least two band steps). Model lock runs at targets beside a band's preset are not built yet.
   * - 4
     - The lock detector compared two edges that coincide in lock, so the modulator's ±0.85 ns pattern set the loss-of-lock bit within 5 µs of every lock.
     - High
     - The divider count is captured on the falling refclk edge and crosses in Gray code.
     - A logic bench case with divider edges placed by the modulator's own pattern. Not built yet.
   * - 5
     - A modulus word launched half a cycle after the edge reached the last cell after it had read p3, so a change from 24 to 20 counted 28.
     - High
     - The word is launched on divclk, one to two VCO periods after the detector's edge, settles within 2.4 ns and holds to the end of the cycle. The model's divider reads each p bit when the matching cell does.
     - The divider bench changes the word at its launch edge for every pair of moduli from 20 to 28 and counts each cycle (divider_count_errors). The loop_count row counts every cycle of the transistor loop.
   * - 6
     - A transistor loop run that ended unsettled looked settled, because the spread over the last 20 cycles was small while the error still moved.
     - Medium
     - The run starts from a 100 ps phase error, and lock_error_ps is measured from a final value fitted over the last microsecond with the model's slow time constant.
     - The lock_typical and lock_corners rows, and the tests of the final-value fit on a decaying exponential with a known final value. The settling run shows a wander of about 5 ps from the modulator's pattern through the pump's nonlinearity, which the fit does not model.
   * - 7
     - A target beyond band 15's reach ended the search at 15 with the VCO above the target, which looked normal, and the loop recalibrated forever.
     - Medium
     - When the search ends at band 0 or 15, one more race runs with hold at the window's edge toward the target, and failure is flagged.
     - Logic bench cases at both ends. Not built yet.
   * - 8
     - Writing Nint and F separately across an integer passed through a ratio 1.0 away for several cycles.
     - Medium
     - Nint and F are staged together and cross as one word on the write of F's last byte.
     - A logic bench case stepping 23.99 to 24.01 in lock, and the bring-up driver's fraction test. Not built yet.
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
     - The filter bench measures hold settling and the gear switch's resistance at both window edges at every corner (rows lf_hold_settle and lf_gear_resistance). Feeding those figures to the model is not built yet.
   * - 12
     - Nothing held the modulus word to its 2.4 ns deadline. A p word arriving at 4 ns meets the 8.0 ns period, yet the last cell reads the old p3, so 24 to 23 counts 31.
     - High
     - The flow constrains the path from the divclk pin to the p pins to 2.4 ns at both corners, and the loop bench and model apply the routed delay of p.
     - The divider bench runs the word settled 2.4 ns after divclk at 1.15 times the highest VCO frequency (divider_late_word row). The transistor chain needs the word settled within N - 8 VCO periods of divclk, 5.0 ns for N = 20 at 2.4 GHz. The constraint in the flow is not built yet.
   * - 13
     - Lock was flagged 2.56 µs after the pump was enabled, while gear could still be on, and a constant 1000 ppm error passed the count comparison.
     - High
     - The lock flag stays low until gear has ended and a settling time set from the model has passed, then requires count agreement. The model run fails if the flag precedes 1 ppm and 20 ps.
     - Not built yet (lock detection).
   * - 14
     - A new frequency word did not start a band search, so a 20 MHz step could leave vctrl outside the pump's matched window while lock stayed flagged.
     - Medium
     - Every transferred Nint and F word starts the search and lock sequence, with a bit to skip it for small steps.
     - A model run stepping across the full range. Not built yet (sequencer).
   * - 15
     - When the reference stops, every lock circuit and the register port stop with it, so lock stays flagged on a drifting clock.
     - High
     - A watchdog clocked by divclk clears the lock pin and sets the loss-of-lock bit after a few cycles without a refclk edge.
     - A stopped-reference case in the logic bench. Not built yet.
