Design review
=============

The plan of the slice was reviewed twice before and during the first lane, by reading the requirements and the plan and by hand calculation. Each finding below was shown with a failing case. The fix is the one built unless the entry says otherwise, and the last column names the bench, row or test that covers it. Findings DR-1 to DR-16 come from the review of the plan, R2-1 to R2-5 from the second review, which was checked against the first transistor lane, R3-1 to R3-11 from the review of that lane's netlists, decks and waveforms, R4-1 to R4-9 from the lane on trained codes at every corner and the crossed corners, R5-1 to R5-11 from the review of the lane at every corner, R5-12 from the runs that closed them, R6-1 to R6-4 from the drawn blocks in the models configuration, R7-1 to R7-7 from the review of the drawn read path, R8-1 from a transistor read at both ends of the DQS code range, R8-2 from the README, and R8-3 from the flow after the DQ code's new reset value. Of these, R7-4 is not built yet, R7-1's idle timer on time and R7-7's centring over temperature are open, and their rows stand in signoff/pending.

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
     - The same reference-starved buffers. The step is about 22.5 ps at typical, with a slow-to-fast ratio of the mean step of about 1.2.
     - dqs_max_step, dqs_monotonic, dqs_range
   * - DR-3
     - Between reads the ODT parks DQS and DQS# at VDDQ/2, so stray edges fire the samplers and shift the capture.
     - Serious
     - stbuf gates the strobes. The gate is opened by the gate word inside the driven preamble and closes itself after the burst's fourth falling edge. des4 resets itself while its strobe idles. This holds only while the close finishes before the DRAM releases DQS and the receiver reads the released pair as 0, which R7-1 found untrue.
     - capture_errors with a parked and ringing strobe between bursts, logic_failures (DQS missing), and R7-1's rows
   * - DR-4
     - Array mirrors left on after the search draw several mA and add 10 to 21 pJ/bit.
     - Serious
     - The mirrors and comparators are off after calibration, and the lane meters zq_ref and the arrays on VDDQ.
     - zcal_off_current, write_energy, logic_failures (mirrors and comparators off after every search)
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
     - zq_ref_ready, zq_ref_phase_margin at every corner
   * - DR-8
     - A shorted ZQ is never switched off and the arrays carry tens of mA.
     - Serious
     - The reference current is limited and a flag drops the calibration enable.
     - zcal_flag_short, zcal_flag_open, zq_ref_current_limit, logic_calibration_fault
   * - DR-9
     - Strobe-domain logic at 800 MHz misses the flow's slow corner.
     - Serious
     - des4 deserialises 1:4 so the logic's strobe domain runs at 200 MHz.
     - lane read through des4; each des4 writes its own Gray-pointer FIFO in the logic (logic_failures). The flow rows are not built yet.
   * - DR-10
     - A self-seeded checker counts no data as no errors.
     - Serious
     - A code passes only when at least 127 bits were compared after a non-zero seed with transitions present. The lane also compares every read bit with the data sent, by position.
     - logic_failures (DQ stuck at 0 and at 1, DQS missing), lane read rows
   * - DR-11
     - The 18 Ohm code overflows a 7-bit field and wraps.
     - Minor
     - An 8-bit code, clamped by the table generator.
     - table tests at the highest count
   * - DR-12
     - An interior run and a run cut at code 31 can tie.
     - Minor
     - dqs_centre prefers interior runs.
     - logic_failures (tied runs and an eye cut at code 31)
   * - DR-13
     - Loads on nodes of one polarity let the rise-fall difference reach 70 ps at code 31.
     - Minor
     - Each code loads both inverters of a buffer equally.
     - dqs_rise_fall_code0, dqs_rise_fall_code31
   * - DR-14
     - Signed VTT energy nets to almost nothing over PRBS7.
     - Minor
     - VTT is counted as V times the magnitude of its current at every time step.
     - energy tests, write_energy
   * - DR-15
     - The layout fault had no check to fail.
     - Minor
     - The drawn sampler and stbuf get a configuration of kind analog, and the sampler's has a fault that removes one contact of the drawing.
     - signoff/sampler.toml (DRC, LVS, extraction, sampler_resolve_drawn, the sampler_contact fault caught by LVS) and signoff/stbuf.toml (DRC, LVS, extraction, stbuf_skew)
   * - DR-16
     - The replica fault was ambiguous.
     - Minor
     - The unit's resistor is S times the slice's length with S = 1. The fault draws one pull-up group's resistor at twice the slice's length.
     - replica fault, caught by zpu_34
   * - R2-1
     - With an edge-aligned DQS the window's middle sits at the strobe path's fixed delay plus 15.5 steps, later than the first bit's centre, so every strobe edge sampled the next bit and a self-seeded checker accepted the shifted stream.
     - Serious
     - DQ passes through dq_rx and a copy of dly at a fixed code (9), matched to the strobe path, so code 0 lies in bit k-1, the middle codes in bit k and code 31 in bit k+1. The lane compares every read bit with the data sent, by position.
     - dqs_delay (relative sampling instant at codes 0, 15, 16 and 31), lane read rows
   * - R2-2
     - The last falling DQS edge of a burst starts the decision on bit 7 and no edge follows, so the last word reached des4 stale or never.
     - Serious
     - Each des4 captures on the falling edge of its own sampler's clock. stb falls when stbuf closes itself after the fourth falling edge, which captures bit 7, and des4 resets only after its strobe has idled.
     - capture_errors and capture_ck4_low at every corner, lane read rows
   * - R2-3
     - At the fast corner a shorted ZQ with the reference limited to twice 60 uA balanced near count 112, which is not flagged and halves the impedances.
     - Serious
     - The current limit lies between 2.5 and 4 times the reference at every corner, so a short saturates the count, and counts outside 50 to 115 are flagged as well as 0 and 127.
     - zcal with ZQ shorted and open at every corner (count 127 or 0, flag 1)
   * - R2-4
     - A failed recalibration that dropped en_ref stopped dbias and with it every read, although the held codes were valid.
     - Serious
     - After a failed calibration only en_cal drops and en_ref stays asserted. This is the rule for zcal_ctrl, and the model must return no strobe while en_ref is low.
     - logic_calibration_fault (ZQ open and shorted), logic_failures (failed recalibration while trained, reads continue)
   * - R2-5
     - The sampler rows belong to the models configuration, so a systematic offset from the drawn sampler's wiring would never be measured.
     - Serious
     - The sampler bench must run on the netlist extracted in the same run, with mismatch at every corner, once the sampler is drawn.
     - sampler_resolve and sampler_offset (30 samples at each locked corner) on the drawn sampler, which the models configuration extracts in the same run, as every bench that holds the sampler; sampler_resolve_drawn, DRC, LVS and the contact fault in the sampler's analog configuration
   * - R3-1
     - At the slow corner, code 31, a lone 625 ps strobe pulse came out 414 ps wide and a 450 ps pulse was lost, because each node carried twice the load that the range needs.
     - Serious
     - The switched loads are 0.9/1.2 um gate-oxide devices instead of 1.5/1.2 um. The range is 638 to 783 ps and the pulse keeps its width within 4 to 5 %.
     - dqs_pulse_width, dqs_range, dqs_max_step, dqs_monotonic at every corner
   * - R3-2
     - dqs_rx's built-in offset moved with corner and cost 40 ps of rise-fall difference at the slow corner.
     - Serious
     - A symmetric input pair and a first inverter that trips at the balance level. The gate alone keeps an idle pair from the samplers.
     - dqs_rise_fall_code0 and dqs_rise_fall_code31 (open in signoff/pending at tt and ff), capture_errors
   * - R3-3
     - The samplers see dq_rx's full-swing output, so the sampler rows said nothing of the read margin, and the offset bench averaged the two flip points.
     - Serious
     - An rx bench from the pad through dq_rx, the dly copy and a sampler, judged on the worse flip point with 30 mismatch samples, and a 25 mV overdrive after an opposite bit. dq_rx and the samplers have separate decoupled VREF branches.
     - rx_offset and rx_overdrive (both open in signoff/pending), sampler_offset (worse flip point)
   * - R3-4
     - The gate's closing edge captured bit 7 inside a 0.36 ns window at the slow corner, which the logic's 5 ns grid can't place.
     - Serious
     - stbuf closes itself a starved delay after the burst's fourth falling edge unless the gate input is still high. The logic opens it through a 4 UI gate word and a second ser8 in dqs_path.
     - capture_errors, capture_ck4_low, capture_ck4_high at every corner, logic_failures (gate low before the fourth fall), lane read rows
   * - R3-5
     - The falling des4's word clock could have become a runt when the gate changed.
     - Checked
     - Both word clocks' low and high times are rows, held against the slow Liberty's minimum pulse width of sky130_fd_sc_hd__dfrtp_1 (0.464 ns) plus 100 ps.
     - capture_ck4_low, capture_ck4_high
   * - R3-6
     - The write eye was measured without the DRAM's threshold, and the eye's midpoint sat 18 to 22 mV above VTT.
     - Serious
     - Height and width are taken about VREF. The driver half-slice is about 70 % kit poly on both sides, which holds the DC midpoint within 2.5 mV of VTT.
     - zcal_midpoint, write_eye_height and write_eye_width at the slow corner, the eye tests of benches/measure.py
   * - R3-7
     - Benches that no row used never ran in CI, although the review table cited them.
     - Serious
     - Rows in signoff/ginzq.toml for every figure that covers a finding. The predrv bench measures in loops in which a failed measure fails the run.
     - the rows named in this table
   * - R3-8
     - A lane corner took about 40 CPU minutes because the channel ladder forced a 10 ps step.
     - Serious
     - A lossless T line (rel=10) with the loss lumped in 32 sections, KLU, the idle arrays replaced by their gate loads, no read-timing decks, and codes from training before any deck starts.
     - test_channel (pulse against the inverse FFT of S21 at a 25 ps step), lane.deck_cpu_s_per_ns, the CI run's time in the README
   * - R3-9
     - The 18 Ohm code clamped at 21.1 Ohm at the slow corner.
     - Moderate
     - A mirror ratio of 400 and a 1.4 times stronger slice, so every target from 18 to 50 Ohm fits over counts 50 to 115.
     - test_table (every target over the unflagged counts), zcal_flag_nominal
   * - R3-10
     - The DQ code and the DQS code were typed into the lane at typical.
     - Moderate
     - The DQ code is a register field reset to 12. The DQS code and the gate come from the logic's training on the model at the lane's corner.
     - lane read rows at every corner, logic_failures (DQ code register)
   * - R3-11
     - The delay bench used an ideal pad and no des4 loads.
     - Moderate
     - pad_esd on every pad and both des4 on st and stb.
     - dqs_delay rows
   * - R4-1
     - The first strobe rise out of the 2 UI preamble reached st about 90 ps after the steady edges, and training, which saw only the steady edges, left bit 0 of a burst 44 to 56 ps of margin, so the lane read 1 bit in 127 wrong at typical.
     - Serious
     - The model's read timing run starts from an undriven pair and a driven preamble, as in the lane, measures the first strobe edge and the first DQ bit apart from the steady ones, and training drops the codes that read bit 0 wrong.
     - prbs_tt_read_errors and prbs_read_errors, the first-edge tests of tests/test_plant.py and tests/test_model_bench.py
   * - R4-2
     - The samplers' feedthrough capacitors slowed stbuf's output stages, so st rose about 20 ps later than it fell, and the first stb rise at the slow corner came 14 ps late from a slow enable latch.
     - Moderate
     - Output stages of 28/10 um behind 5.4/2.7 um, and the latch's set stack at 1.2 um.
     - dqs_rise_fall_code0, dqs_rise_fall_code31, capture_skew at every corner, and stbuf_skew in signoff/stbuf.toml on the drawn stbuf, whose compact drawing with the counter and the close sized for its wire brings the first stb rise at ss_125C_1v71 within 5 ps of the steady ones
   * - R4-3
     - The shorted-ZQ current limit never engages. The current is the full drive of the reference stack, 2.06 times the reference at ss_n40C_1v71.
     - Moderate
     - Not fixed. A replica-referenced clamp met the window at the locked corners and at ss_n40C_1v71 but stopped the fast corner's operating points converging, so it was taken out, and the case is listed as open.
     - zq_ref_current_limit at the locked corners, the crossed zcal run, signoff/pending
   * - R4-4
     - The model fitted each driver edge with one raised cosine capped at 600 ps, so a two-step edge or an edge longer than a UI was represented optimistically or stopped the bench.
     - Moderate
     - The model takes the pull-up fraction sample by sample from the transistor edge and superposes the edges at every bit boundary.
     - tests/test_model_driver.py (overlap, settling and recovery cases), write_eye_height_model
   * - R4-5
     - The pre-driver fault on group 7 moves no model row, because no 34 Ohm or ODT code turns group 7 on.
     - Minor
     - The fault was replaced under R5-9 by a slip in drv that the model's write eye catches.
     - write_eye_height_model (fault drv_pullup_length)
   * - R4-6
     - The model's read timing runs held the strobe gate open with a nodeset on the serialiser's output. Every ser2 output comes from a latch while its clocks are held, and at ff_n40C_1v89 source stepping ignored the nodeset, so the gate stayed low and the model and lane had no figure there.
     - Serious
     - The runs clock a gate word of ones through the serialiser for 6 ns before the pins start, then stop the clocks low, and measure from the end of that load.
     - write_eye_height_model, prbs_read_errors and the other lane rows at ff_n40C_1v89, the gate-load tests of tests/test_model_bench.py
   * - R4-7
     - The model measured bit 0 of a burst only as a 1 after 0s. As a 0 after 1s it ended 147 ps early at ss_125C_1v71, training took code 15 and the lane read 1 bit in 127 wrong.
     - Serious
     - The run at DQS code 31 carries the inverted burst, and training takes the latest start and the earliest end of bit 0 over both senses.
     - prbs_read_errors at ss_125C_1v71, the first-bit tests of tests/test_model_bench.py and tests/test_plant.py
   * - R4-8
     - The eye's opening and open span were written twice, in the model and in the benches' measurement code, so the two could drift apart.
     - Minor
     - The benches' pattern eye takes the opening and the open span from the model's eye equations.
     - tests/test_model_eye.py, tests/test_measure.py, write_eye_agreement
   * - R4-9
     - The first dq_rx narrowed a 25 mV bit after an opposite full-swing bit below what the dly copy passes, so the rx bench read 4 of 16 such bits wrong at ss_125C_1v71.
     - Serious
     - Not fixed. Three resistor-loaded limiting stages and a mirror stage to CMOS read 0 errors at tt and ff and 2 at ss, but moved the strobe path's rise-fall difference at ff_n40C_1v89 past its row, so the first dq_rx stays and the row is listed as open.
     - rx_overdrive, dqs_rise_fall_code0, signoff/pending
   * - R5-1
     - At ss_n40C_1v71 the strobe receiver's first stage swung 0.71 to 1.02 V for a 300 mV strobe and gave no edge, and the DQ receiver did the same, so rx and dqs_delay had no figure there. Both were self-biased complementary pairs with a series enable, three devices high on each side.
     - Serious
     - One receiver cell, rx, for DQ and DQS: an LVT NMOS pair with poly loads and a tail mirrored from dbias, the enable on the mirror gate, a second stage, and two equal mirror stages with swapped inputs to CMOS. At that corner the pair leaves its tail 0.14 V against a saturation voltage of 0.11 V.
     - rx and dqs_delay at ss_n40C_1v71 and ff_125C_1v71, rx_offset, rx_supply_current, every dqs row
   * - R5-2
     - At ff_125C_1v71 the strobe path's rise-fall difference was 32 to 35 ps against 20 ps, 28.5 ps of it the strobe receiver's duty cycle. Its bias node was its own output, its output was single-ended, and its output inverter's trip point did not track the pair.
     - Serious
     - rx's bias is a constant current, both conversion stages drive equal NAND gates joined by a cross-coupled inverter pair, so each output edge averages both stages. The DQ and DQS instances carry the same load (10 fF of wire into a dly input).
     - dqs_rise_fall_code0 and dqs_rise_fall_code31 at the locked and crossed corners
   * - R5-3
     - At ss_125C_1v71 a data pulse under about 300 ps was lost in the DQ path's dly copy at code 5, which gave rx_overdrive 4 errors in 16. The thermometer decode put four loads on both nodes of buffer 0 before buffer 1 took one, and a starved node with four loads ramped for about 200 ps.
     - Serious
     - Code k = 8q + r puts q loads on every buffer and one more on buffers 0 to r - 1, a plain inverter follows each loaded pair, and the sources carry 32 x 60 uA. Identical loads are one instance with m, 170 devices instead of 438. A lone 250 ps pulse keeps 95 % of its width at code 5 at ss and 104 % at ff, but at code 31 it is lost at tt and ss and keeps 87 % at ff, so that row is listed as open.
     - dqs_short_pulse, dqs_max_step, dqs_monotonic, dqs_range, rx_overdrive, signoff/pending
   * - R5-4
     - dqs_delay fed the samplers from dq_rx without the dly copy and with DQ in phase with the strobe, so DQ edges sat beside the strobe edges at the samplers, where the product never puts them.
     - Serious
     - dqs_delay runs dq_rx_path and dqs_path as built: both pads with their drivers in ODT (code 24) through term_pad, rx, the DQ dly copy at code 5, the strobe dly at the stepped code, the gate word through ser8, stbuf, both samplers and both des4. One transient steps the code through 32 slots, and the figures are taken from its waveforms in Python. At code 0 the strobe's fall now meets a data edge at the samplers, and kicks st and stb through the samplers' feedthrough capacitors. stbuf's output stages of 28/10 um behind 5.4/2.7 um keep dqs_rise_fall_code0 at 9.2 to 12.1 ps at the locked corners and 3.8 ps at ss_n40C_1v71.
     - every dqs_* row, tests/test_dqs_delay_post.py
   * - R5-5
     - In traffic, cal_load wrote new drive and ODT codes to the pads on any clock edge, and read windows cover 12 of every 16 clk_ser cycles. A recalibration to counts one above the trained ones, loaded on each of the eight word clocks of the traffic period, moved the codes inside a read or write window at 4 of the 8 loads.
     - Serious
     - New codes pass to pu_sel and pd_sel only in a clk_ser cycle with neither a write nor a read window.
     - logic_failures (recal_shifted_in_traffic, which checks the codes on every word of every window, and recal_timeout_in_traffic, which checks that a timed-out recalibration holds them), code_load_in_window and recal_timeout_no_abort (faults)
   * - R5-6
     - The model's read passes DQS codes 11 to 14 only at ss_125C_1v71 (0.16 UI) and 8 codes at tt_025C_1v80 (0.29 UI). The steady bits pass 14 codes at ss, and bit 0 loses 10 of them, because the first strobe rise out of the preamble comes 92 ps late and bit 0 ends 147 ps early as a 0 after 1s.
     - Serious
     - The model bench traces both figures stage by stage: the line makes 75 ps of the strobe's lateness and 48 ps of bit 0's early end, the old strobe receiver 20 ps, the old DQ receiver 27 ps, and the DQ path's delay line at code 5 72 ps. ODT turned on as late as the preamble's arrival would cost 41 ps more, and the logic turns it on about (gate_ui - 5) UI ahead. With the receiver of R5-1 and R5-2, the delay line of R5-3 and the strobe output stages of R5-4, bit 0 ends 62 to 68 ps early and the first strobe rise comes 73 to 78 ps late, most of both in the line, and the window is 0.438, 0.507 and 0.451 UI at tt, ss and ff (model on the schematic characterisation, make plant on commit 4c11981).
     - read_window (0.25 UI at every corner), read_window_stretch (0.4 UI, stretch)
   * - R5-7
     - The logic bench trained on typed-in parameters. The typical strobe delay lay 235 ps from the live one, and the typical and fast entries lacked bit 0's end.
     - Serious
     - make plant writes the parameters of the three locked corners from one run of the model bench into the plant file of the test cases, with its generator and commit. The plant and the logic bench read that file, the training trace is made from it, and the eye-cut case derives its shift from it.
     - plant_drift (25 ps at every corner), tests/test_plant.py (file checks), the training trace
   * - R5-8
     - The model bench counted read errors analytically with a 40 mV offset and failed on the boundary, while the plant sampled bursts with no offset and passed on it, and nothing checked that the logic's code lay in the analytic run.
     - Moderate
     - The plant's read, with the rx_offset row's bound (40 mV) as its stated offset at the corner's read slew, gives both the model bench's read errors by code and the logic's reads. The model bench exits non-zero when the logic's code lies outside the passing run.
     - read_window, every model row (the bench fails), tests/test_model_bench.py and tests/test_plant.py
   * - R5-9
     - The pre-driver fault moved the slow corner's model write eye by 1.4 mV. Of the slips tried in drv, the pull-up transistors at their finger width gave 47.9 Ohm and 350.4 mV at ss_125C_1v71, still within the row.
     - Moderate
     - Group 6's pull-up poly is entered at L = 10 instead of 1.0. zcal_pu is untouched, so calibration keeps its codes, and the pull-up at the 34 Ohm code comes out at 69.5 to 100.7 Ohm, with model write eyes of 228.4, 191.2 and 129.2 mV at ss_125C_1v71, tt_025C_1v80 and ff_n40C_1v89.
     - write_eye_height_model (fault drv_pullup_length)
   * - R5-10
     - The plant's comparator decided at once on any clock, so a start-up wait of 20 word clocks passed every logic case, and the zq_ref_ready row gave 300 word clocks of wait against a register reset value of 800.
     - Moderate
     - The plant's decision is a seeded coin toss when the comparator is clocked sooner than the zcal bench's ready time after the enables or 2.5 ns after a precharge ends, the settle below which the transistor search's counts move. The row's text gives 800 word clocks.
     - logic_failures (zcal_startup_short expects a wrong or flagged calibration, zcal_settle_one_clock and every good training expect no unsettled decision), tests/test_plant.py
   * - R5-11
     - Read data were checked only by the logic's own PRBS7 checkers, which seed themselves, so read lanes 0 and 1 swapped gave no failure.
     - Moderate
     - A scoreboard in the bench compares every word read on each lane with the words written on that lane while trained.
     - logic_failures (every case that reaches traffic), read_lanes_swapped (fault)
   * - R5-12
     - At ff_n40C_1v89 and ss_125C_1v71 both lane read decks failed source stepping, and ngspice's transient fallback left VREF at 0.277 V instead of 0.945 V at ff and 0.288 V instead of 0.855 V at ss. The DQ receiver then switched about its own pair's threshold, and the read still gave 0 errors in 127 bits, so the read at those corners was not the product's.
     - Serious
     - The lane's read decks take the board's VREF as a source at VDDQ/2 behind its 50 Ohm, which the transient fallback cannot leave short, and a read deck, like a dqs_delay run, fails when it starts with VREF more than 1 mV off VDDQ/2. Since the source left the decks' own source stepping failing at tt and ss too, where the transient fallback stalls, each read deck first runs its DC operating point and starts from it as nodesets (doc/failures.rst, Lane read decks slowed by the board reference source).
     - prbs_read_errors and every lane row at ff_n40C_1v89, tests/test_lane.py, tests/test_dqs_delay_post.py
   * - R6-1
     - With the first drawing of stbuf in the models configuration, capture read 7 of 40 bits wrong at tt_025C_1v80 and 31 at ss_125C_1v71. Its strobe edges came 150 to 190 ps later than the schematic's, its counter's two clock phases overlapped by 200 to 250 ps at ss, and the close fired on the ringing after the postamble.
     - Serious
     - stbuf is drawn compact in rows of CMOS columns (1617.3 square um and 269.7 fF of wiring against 4694.5 and 529.2), and its counter, the counter's clock inverters and the close's inverters are sized for the drawn wire.
     - capture_errors, capture_skew and every lane read row at each corner on the extracted stbuf, and stbuf_skew in signoff/stbuf.toml
   * - R6-2
     - No row saw when the gate closes. stbuf_skew read 7.8 ps at ss_125C_1v71 on a drawing whose gate never closed after the first burst, and the drawn stbuf closed 595.3 to 825.6 ps after the burst's fourth fall at the locked corners (963.9 ps at ss_n40C_1v71), past the UI of driven postamble after which the DRAM releases DQS (R3-4). On the schematic the close came after 323.9 to 476.5 ps.
     - Serious
     - capture_close makes the close a row. A faster arm, starved stack and close path brought it to 386.3, 634.1 and 311.3 ps, but the lane then read 32 of 127 bits wrong at ss_125C_1v71, so it was taken out (doc/failures.rst, Resized close and the lane's read at the slow corner). The latched close of R7-1, armed from the counter's master latches, meets the row at 411.4, 561.2 and 300.4 ps, with the lane reading 0 of 127 bits wrong at ss_125C_1v71 (extracted, commit ee89aff).
     - capture_close at every corner
   * - R6-3
     - At ss_n40C_1v71 the drawn stbuf's stb rose 14.7 ps after st, because ind falls through the 0.6 um NMOS of the pass gate, which is slower when cold than the inverter's 1 um NMOS that pulls inb down.
     - Moderate
     - Not built. A 0.7 um NMOS met the skew at the four corners tried, but it was taken out with the resized close (R6-2); 0.84 um made stb rise 11 ps before st at ss_125C_1v71. The case is open (crossed_capture_skew_cold in signoff/pending).
     - stbuf_skew and capture_skew at the locked corners only; the crossed corners are run outside CI (README, Crossed corners)
   * - R6-4
     - With the drawn stbuf at ss_125C_1v71 the last st fall of code 30's slot came 24 ps after the slot's end, and the delay bench gave no figure.
     - Minor
     - The st edges of each slot are taken from a window that trails the slot by its 200 ps lead, and the transient runs one lead past the last slot.
     - every dqs_delay row at ss_125C_1v71, tests/test_dqs_delay_post.py
   * - R7-1
     - Capture at ss with the strobe buffer's input held high from 625 ps after the fourth fall, as the DQS receiver holds it on an undriven pair for about half of its mismatch samples (offset -13.3 to +18.1 mV), cut the close short, left the gate open for the rest of the run and read 4 of 16 bits of the next burst wrong. No bench drove a receiver output that sticks.
     - Serious
     - The strobe pair gets a weak pull switched with the ODT (a 12 um high-resistance poly leg from DQS to VSS and one from DQS# to VDDQ), which holds an undriven pair about 30 mV apart, so the receiver reads it as 0. stbuf gains rst. The close is a latch set on stb0's fourth rise once the counter's master latches hold the third count, and it starts a starved delay that the latch holds whatever the input does. At its end st0 and stb0 are held low until the gate input rises again, and a gate input still high at the fourth fall (seamless bursts) blocks the close. With the extracted strobe buffer capture_close reads 411.4, 561.2 and 300.4 ps at tt, ss and ff (605.5 ps at ss with the input held low after the postamble), and every stuck-input row reads 0 at the three locked corners (capture, capture_stuck_high and capture_stuck_low on commit ee89aff; Design failures, Latched close armed from the counter's masters). The idle timer still runs only while st is low, so a gate that opens without a whole burst behind an input held high is closed only by the next gate word (idle_timer_edges in signoff/pending).
     - dqs_idle_low and dqs_idle_margin (30 mismatch samples at each locked corner), capture_stuck_high_errors, capture_stuck_high_edges, capture_stuck_low_errors, capture_stuck_low_edges and capture_close (capture with the input held high and held low after the postamble, extracted strobe buffer, at each locked corner), stbuf_skew (the strobe buffer's own configuration, extracted), read_gap (at least 10 undriven UI between the lane's read bursts); no bench opens the gate without a whole burst behind a stuck input; make crossed on the latched close (commit d0b4a0f) meets every stuck-input row and capture_close at the four crossed corners, but the st-stb skew misses at ss_n40C_1v71 and ff_125C_1v71, the strobe path's rise-fall difference at ss_n40C_1v71, and one of 30 samples reads the undriven pair as 1 at tt_025C_1v80_rchigh (signoff/pending)
   * - R7-2
     - The capture deck's operating point had gate, op, en and stb high while the gate word was 0, and capture_ck4_low's 602.4 ps at ff was the start-up pulse that followed. The lane's read decks held des4's rst low and their gate was flushed before the first burst only because it fell early.
     - Serious
     - rst from the logic puts the strobe buffer's gate, counter and close and des4 in their reset state. capture, the strobe buffer's own bench, the lane's read decks, the model's read timing decks and the delay bench hold it before the first preamble and fail when the gate, the counter or des4 is not in reset there, and the word clocks are measured only inside the burst windows (2469.8 ps low at ff, capture on commit 3a08e6b). rst does not win over a high gate input, so the logic holds the gate word at 0 while it is in reset.
     - capture_ck4_low, capture_ck4_high, the reset check of capture, stbuf_skew's bench, lane and model (tests/test_capture.py, tests/test_stbuf_post.py, tests/test_reset_state.py)
   * - R7-7
     - At ss, -40 C, 1.71 V the write eye was 335.9 mV against 350, its midpoint 22.2 mV above VREF, because about 110 ps of duty-cycle distortion enters at or before the pad at cold. No block row measured the delay from a data edge to the pad's VREF crossing, rising against falling.
     - Serious
     - Not fixed yet. The pre-driver bench measures the falling less the rising data-to-pad delay (33.9, 34.0 and 43.8 ps at ss, tt and ff and 63.2 ps at ss_n40C_1v71 against 20, schematic, predrv on commit b02d598). ser8's output stays within 18 ps of symmetric at cold, and the skew moves with temperature in the pre-driver's first stage, where break-before-make is set: the pull-down waits for its gate to rise through a weak PMOS stack, 169 ps at -40 C against 146 ps at 125 C, while the pull-up's turn-on moves the other way. Three resizings of that stage were tried on the pre-driver bench and none kept break-before-make and the pad edge. A first stage whose pull-down delay sits on a weak NMOS at pd1 (commit 21b9b10) met every pre-driver row at the locked corners and ss_n40C_1v71 (pad delay skew at most 11.2 ps) and gave 391.4 mV at -40 C, but the write deck at ss_125C_1v71's own 125 C fell from 385.3 to 338.2 mV, so it was taken out. A first stage with a loaded pd1 and weaker hb1 and pd1 PMOS (commit 75f4f51) met the pre-driver rows and gave 397.3 mV at -40 C and 354.5 mV at 125 C, but the lane and model benches at ss_125C_1v71 then stopped in the model's edge record, so it was taken out too. The rest of the write path drifts too, ser8 included, and the eye is centred at about 8 ps of the pre-driver's falling less rising delay at -40 C and 30 ps at 125 C (Design failures, Write eye over temperature).
     - predrv_pad_delay_skew, write_eye_height_cold and write_eye_width_cold (the write bench at ss_125C_1v71's models, -40 C and 1.71 V), and write_eye_height in the lane at 125 C, which the write bench repeats with --at temp=125 --at vdd=1.71 --at vddq=1.71
   * - R7-3
     - The delay bench carried about 2460 MOSFETs at a 20 ps step and ran 30 to 37 minutes of wall time a corner in the whole run on commit 39c4285, which took 62 min 54 s. The gate word's ser8 ran its clocks at 800, 400 and 200 MHz for all 170 ns though its word is constant, and two spare dly copies served the short-pulse row alone.
     - Serious
     - ser8's clocks stop low after one ck200 cycle, once the gate word is loaded, and the lone short pulses run through dly alone in a bench of their own (dly_pulse), which dqs_short_pulse reads. The dq pad, receiver, dly copy, samplers and des4 stay as built, because they load the strobe and their data edges reach it at code 0. The step stays at 20 ps (Design failures, Delay bench on a longer time step). At tt_025C_1v80 the bench takes 640 CPU s against 932 (signoff sim signoff/ginzq.toml dqs_delay on commit 5ff9a87 and on commit d3b88e9, whose benches are those of 39c4285). At the locked corners the dqs rows move by 2.5 ps and 0.2 % at most, but for the rise-fall difference at code 0 at ff_n40C_1v89, 8.39 ps against 13.7.
     - every dqs row at every corner, dqs_short_pulse on dly_pulse, tests/test_dqs_delay_post.py, tests/test_dly_pulse_post.py
   * - R7-5
     - On a fresh clone with an empty HOME, ``make lane``, the README's first command, stopped at once with "layout of stbuf: there is no file build/layout/stbuf.gds" and exit 2, because it built the netlists but not the drawn layouts that the models configuration simulates. ``make plant``, ``make crossed`` and ``make zcal`` had the same gap, and CI passed only because its test target built the layouts itself.
     - Serious
     - One prerequisite, ``models``, builds what the models configuration simulates (the netlists, the channel and the drawn layouts), and lane, zcal, plant, crossed and test all take it. The channel's generator takes the Python setup first. A fresh clone's ``make lane`` with an empty HOME ended 0 after 8 min 15 s of wall time at tt_025C_1v80 (commit a143bc1, beside other runs on eight cores).
     - ``make test`` in .ci/run, which takes the same ``models`` prerequisite as ``make lane``
   * - R7-6
     - A trial of the stock OpenROAD flow on commit d3b88e9's logic (sky130hd, ss_100C_1v60 and ff_n40C_1v95, 35 % utilisation, no derate) routed with no violation but ended at -14.8 ns of setup slack at the slow corner (total -5647 ns). The worst path took 26.1 ns from a lane checker's history through the adder over the eight lanes' error counts into the 32-bit u_seq.traffic_errors in one 10 ns cycle, and a path from tick (clk) to u_gate.gate_d (clk_ser) missed by 1.44 ns. The run took 37 minutes on 3 cores.
     - Serious
     - Each lane's checker counts a word with an adder tree and registers the count, and the lanes are summed one lane a clock, through a counter for each lane in traffic and in an eight-clock phase for a probe's error total. first_half is a register, the gate window is shifted out a word a clock, table writes land a clock after the bus, and the centre's gate is looked up a clock early. The flow times clk_ser as phase-locked at twice clk, bounds the des4 FIFO crossings, leaves adders to abc and derates every delay by 5 % early and late. On commit 0b082ee it routes with no violation and leaves +0.041 and +0.521 ns of setup and hold slack at the slow corner and +2.089 and +0.101 ns at the fast one, in 22.7 to 26.8 minutes on 4 cores.
     - flow_route_violations, flow_derate, flow_setup_slack_slow, flow_hold_slack_slow, flow_setup_slack_fast, flow_hold_slack_fast, logic_failures (every case of the logic bench)
   * - R8-1
     - With the DQ code at 5, DQS code 0 read every bit on transistors, so training found no eye edge and failed.
     - Serious
     - DQ code reset to 12.
     - read_code0_lead, read_code31_lag, read_ends_trained, read_ends_traffic_errors, read_ends_traffic_bits
   * - R8-2
     - The README gave neither ser8's clock phases nor when to recalibrate; aligned clocks and codes held across temperature fail.
     - Minor
     - The README gives both.
     - ser8_pattern_errors (the given phases); no bench holds codes across temperature.
   * - R8-3
     - A table read ran combinationally to prdata, and a placement change left -0.067 ns setup slack at the slow corner.
     - Minor
     - APB reads take one wait state and leave from registers.
     - flow_setup_slack_slow, logic_failures
