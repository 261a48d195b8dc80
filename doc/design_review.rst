Design review
=============

The plan of the slice was reviewed twice before and during the first lane, by reading the requirements and the plan and by hand calculation. Each finding below was shown with a failing case. The fix is the one built unless the entry says otherwise, and the last column names the bench, row or test that covers it. Findings DR-1 to DR-16 come from the review of the plan, and R2-1 to R2-5 from the second review, which was checked against the first transistor lane.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 32 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With a fixed strobe delay of one UI and a 30 ps step, the fast corner puts the read eye against one end of the 32-code window, so centring flags and reads can't be trained.
     - Serious
     - dly is starved from the off-chip reference through zq_ref's dbias, so its step and code-0 delay move little with corner.
     - dqs_delay (window_ui at every corner), lane read rows
   * - DR-2
     - Speed ratios of 2.0 to 2.5 between corners take a 30 ps step to nearly 50 ps at the slow corner.
     - Serious
     - The same reference-starved buffers, with a step of about 35 ps.
     - dqs_max_step, dqs_monotonic, dqs_range
   * - DR-3
     - Between reads the ODT parks DQS and DQS# at VDDQ/2, so stray edges fire the samplers and shift the capture.
     - Serious
     - stbuf gates the strobes, dqs_rx has a built-in offset so an undriven pair reads low, and des4's divider is held in reset while the gate is closed.
     - lane read with isolated bursts and undriven DQS between them, capture bench
   * - DR-4
     - Array mirrors left on after the search draw several mA and add 10 to 21 pJ/bit.
     - Serious
     - The mirrors and comparators are off after calibration, and the lane meters zq_ref and the arrays on VDDQ.
     - zcal (i_cal_off_ua), write_energy
   * - DR-5
     - A linear 34 Ohm driver gives a 330 to 390 mV pattern eye at the slow corner against 350 mV.
     - Serious
     - Pad edges of 80 ps or less, the 34 Ohm code within 3 % at the slow corner, the pin capacitance budgeted and the model rows defined on the pattern eye.
     - write_eye_height, write_eye_width
   * - DR-6
     - With a 6-bit count the 48 Ohm impedance budget reached 10.4 to 12.3 %.
     - Serious
     - A 7-bit count, an 8-bit drive code with a half-slice group, the table taken at the count plus a half, and a low-offset comparator.
     - zpu_34, zpd_34, zpu_48, zpd_48 and their mismatch rows, table tests
   * - DR-7
     - The reference loop slews for microseconds at start-up, so an immediate search ends at count 0, and array kicks disturb the shared gate.
     - Serious
     - Cascoded mirrors on their own decoupled gates, precharge before each compare, and a measured start-up wait.
     - zcal (startup_ns at every corner)
   * - DR-8
     - A shorted ZQ is never switched off and the arrays carry tens of mA.
     - Serious
     - The reference current is limited and a flag drops the calibration enable.
     - zcal with ZQ shorted and open
   * - DR-9
     - Strobe-domain logic at 800 MHz misses the flow's slow corner.
     - Serious
     - des4 deserialises 1:4 so the logic's strobe domain runs at 200 MHz.
     - lane read through des4; flow rows not built yet
   * - DR-10
     - A self-seeded checker counts no data as no errors.
     - Serious
     - The lane compares every read bit with the known data by position, with no alignment search. The logic's rule (127 bits after a non-zero seed with transitions) is not built yet.
     - lane read rows; logic bench not built yet
   * - DR-11
     - The 18 Ohm code overflows a 7-bit field and wraps.
     - Minor
     - An 8-bit code, clamped by the table generator.
     - table tests at the highest count
   * - DR-12
     - An interior run and a run cut at code 31 can tie.
     - Minor
     - dqs_centre prefers interior runs.
     - logic bench, not built yet
   * - DR-13
     - Loads on nodes of one polarity let the rise-fall difference reach 70 ps at code 31.
     - Minor
     - Each code loads both inverters of a buffer equally.
     - dqs_delay (rise_fall_diff_ps)
   * - DR-14
     - Signed VTT energy nets to almost nothing over PRBS7.
     - Minor
     - VTT is counted as V times the magnitude of its current at every time step.
     - energy tests, write_energy
   * - DR-15
     - The layout fault had no check to fail.
     - Minor
     - The drawn sampler and stbuf get a configuration of kind analog.
     - not built yet
   * - DR-16
     - The replica fault was ambiguous.
     - Minor
     - The unit's resistor is S times the slice's length, and the fault draws it at the slice's length.
     - replica fault, not built yet
   * - R2-1
     - With an edge-aligned DQS the window's middle sits at the strobe path's fixed delay plus 15.5 steps, later than the first bit's centre, so every strobe edge sampled the next bit and a self-seeded checker accepted the shifted stream.
     - Serious
     - DQ passes through dq_rx and a copy of dly at a fixed code (9), matched to the strobe path, so code 0 lies in bit k-1, the middle codes in bit k and code 31 in bit k+1. The lane compares every read bit with the data sent, by position.
     - dqs_delay (relative sampling instant at codes 0, 15, 16 and 31), lane read rows
   * - R2-2
     - The last falling DQS edge of a burst starts the decision on bit 7 and no edge follows, so the last word reached des4 stale or never.
     - Serious
     - Each des4 captures on the falling edge of its own sampler's clock. stb falls when the gate closes in the postamble, which captures bit 7, and des4 delays the divider reset until after that capture.
     - capture bench (isolated bursts at every corner), lane read with 16 isolated bursts
   * - R2-3
     - At the fast corner a shorted ZQ with the reference limited to twice 60 uA balanced near count 112, which is not flagged and halves the impedances.
     - Serious
     - The current limit lies between 2.5 and 4 times the reference at every corner, so a short saturates the count, and counts outside 50 to 115 are flagged as well as 0 and 127.
     - zcal with ZQ shorted and open at every corner (count 127 or 0, flag 1)
   * - R2-4
     - A failed recalibration that dropped en_ref stopped dbias and with it every read, although the held codes were valid.
     - Serious
     - After a failed calibration only en_cal drops and en_ref stays asserted. This is the rule for zcal_ctrl, and the model must return no strobe while en_ref is low.
     - not built yet with the logic and the model (pending zcal_ctrl_failed_recal)
   * - R2-5
     - The sampler rows belong to the models configuration, so a systematic offset from the drawn sampler's wiring would never be measured.
     - Serious
     - The sampler bench must run on the netlist extracted in the same run, with mismatch at every corner, once the sampler is drawn.
     - not built yet (pending sampler_layout)
