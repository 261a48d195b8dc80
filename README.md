# ginzq

ginzq is the DQ/DQS write-and-read slice of an SoC's DRAM interface, in the style of DDR2/DDR3 SSTL at 1.6 Gb/s per pin, on SKY130 (sky130A) at 1.8 V ± 5 % from −40 to 125 °C. One DQ bit and its read strobe are transistors in ngspice, driven through pads and an 8 dB lossy channel into a bench DRAM. The whole byte exists in SystemVerilog (rtl/) and in a NumPy statistical-eye model (model/). The slice has no equaliser. Its write eye depends on replica calibration of the driver impedance and the termination: a 15 kΩ resistor on the ZQ pin sets a 60 µA reference, mirrored 400 times into arrays of driver half-slice replicas, and a binary search and a look-up table turn the balancing count into drive and termination codes. The codes meet the impedance rows (zpu_34 to zpd_48) at the temperature at which calibration ran. Held from there across the temperature range, the pull-down's codes do not: calibrated at 125 °C at the slow corner and driven at −40 °C, or calibrated at −40 °C at the fast corner and driven at 125 °C, the pull-down leaves the ±10 % of both the 34 and the 48 Ω codes. No bench in CI runs codes held across temperature, so no figure of it stands in the tables. Software must request a recalibration (CTRL bit 1) when the temperature has moved. The new codes reach the pads only in a clk_ser cycle that carries no read or write window.

## Block diagram

```
 logic (SV, 100/200 MHz)                           SoC pad                   channel               DRAM (bench)
 16:8 ─► d[7:0] ─► ser8 ─► predrv ─► drv ───────────► pad_esd ═══ RLGC, 8 dB at 800 MHz ═══ 1 pF, 60 Ω to VTT,
         ckbuf(200/400/800) ┘  ▲ pu_sel pd_sel oe odt      │                               34 Ω driver, real edges
 zcal_ctrl ◄─ zcal_cmp ×2 ◄─ zcal_pu / zcal_pd ◄─ zq_ref ◄─ ZQ pin ── 15 kΩ (bench)
                                                     └─ dbias ───────────────────┐
 FIFO ◄─ des4 ×2 ◄─ sampler ×2 ◄─ dly (DQ code) ◄─ rx ◄─ pad_esd core  (VREF)    │
 (200 MHz)   ▲           ▲ st, stb                                               │
             └───── stbuf ◄─ dly (32 codes) ◄─ rx ◄─ DQS/DQS# pads (drv in ODT)
 gate word ─► ser8 ──────┘ (opens in the preamble, closes itself after the fourth falling edge)
```

The write path's ser8 is three ranks of ser2 on ck200, ck400 and ck800. Each ser2 takes both inputs on its clock's rising edge and sends d0 while that clock is high, so each faster clock must rise in the middle of the slower rank's bit: ck400 rises half an 800 MHz period after ck800, ck200 half a 400 MHz period after ck400, and d0 to d7 change at ck200's falling edge, as the lane's bench and the ser8 bench drive them. With the three rising edges together, as a plain divider chain gives them, each rank takes its inputs while the slower rank's outputs change, and the serialiser sends wrong bits; no bench runs that case.

## Results

The figures come from the schematic (transistors with junction areas and estimated wire loads), from the model, from the logic in Icarus or from the stock OpenROAD flow, as the Source column says. The read sampler and the strobe buffer are drawn, and every bench that holds them simulates their layouts as extracted in the same run, capacitance only: the lane, capture, dqs_delay and the model's read decks hold both, and sampler and rx hold the sampler (see Drawn blocks). The table was made by one whole run of `.ci/run` (`make test`: the unit tests, the netlists, channel and layouts, then `signoff run -j 8` on signoff/ginzq.toml, signoff/sampler.toml and signoff/stbuf.toml side by side) on a fresh clone of commit 0e422eb with an empty HOME, and every figure is from its values.csv, except the rows with samples, which are those of the whole run on commit 7fab75c. The run took 56 min 48 s of wall time on eight cores, against the 45 minutes of the budget and the 30 aimed at (ci_time in signoff/pending). signoff/sampler.toml and signoff/stbuf.toml ended with SIGNOFF PASS. signoff/ginzq.toml ended with SIGNOFF OPEN: 76 of its 80 spec items passed, wake was not measured and predrv_pad_delay_skew, write_eye_height_cold and dqs_short_pulse were missed, each listed in signoff/pending. flow_setup_slack_slow reads +0.247 ns; in the whole run on commit b45ed90 it read -0.067 ns, when a table read ran combinationally to prdata (Design failures, Setup slack at the flow's slow corner after the new reset value). All seven faults were caught: replica_resistor through zpu_34, drv_pullup_length through write_eye_height_model, comparator_sense, code_load_in_window, read_lanes_swapped and recal_timeout_no_abort through logic_failures, and sampler_contact through the sampler's LVS. Rows with one corner are judged there alone, and a row with samples gives the range of its samples or the mean +-3 sigma bounds that it judges. The flow rows are judged once, on the flow's own kit corners (ss_100C_1v60 and ff_n40C_1v95 Liberty), and are listed under the typical column.

| Row | Limit | Source | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| prbs_tt_write_errors | <= 0 bits | schematic, extracted sampler and stbuf | 0 | | |
| prbs_tt_read_errors | <= 0 bits | schematic, extracted sampler and stbuf | 0 | | |
| prbs_write_errors | <= 0 bits | schematic, extracted sampler and stbuf | 0 | 0 | 0 |
| prbs_read_errors | <= 0 bits | schematic, extracted sampler and stbuf | 0 | 0 | 0 |
| prbs_write_bits | >= 127 bits | schematic, extracted sampler and stbuf | 127 | 127 | 127 |
| prbs_read_bits | >= 127 bits | schematic, extracted sampler and stbuf | 127 | 127 | 127 |
| zpu_34 | >= 30.6 and <= 37.4 ohm | schematic | 34.31 | 34.49 | 34.44 |
| zpd_34 | >= 30.6 and <= 37.4 ohm | schematic | 33.62 | 33.72 | 33.36 |
| zpu_48 | >= 43.2 and <= 52.8 ohm | schematic | 48.75 | 48.55 | 49.23 |
| zpd_48 | >= 43.2 and <= 52.8 ohm | schematic | 47.31 | 47.34 | 47.03 |
| zpu_34_mismatch | >= 30.6 and <= 37.4 ohm | schematic | 33.19 to 35.12 (10 samples) |  |  |
| zpd_34_mismatch | >= 30.6 and <= 37.4 ohm | schematic | 32.88 to 34.4 (10 samples) |  |  |
| zpu_48_mismatch | >= 43.2 and <= 52.8 ohm | schematic | 46.49 to 49.89 (10 samples) |  |  |
| zpd_48_mismatch | >= 43.2 and <= 52.8 ohm | schematic | 46.5 to 48.91 (10 samples) |  |  |
| write_eye_height | >= 350 mV | schematic, extracted sampler and stbuf | | 385.3 | |
| write_eye_width | >= 0.55 UI | schematic, extracted sampler and stbuf | | 0.718 | |
| sampler_resolve | <= 300 ps | schematic, extracted sampler | | 287.6 | |
| sampler_offset | >= -40 and <= 40 mV | schematic, extracted sampler | 3.749 to 26.84 (mean +-3 sigma, 30 samples) | 5.857 to 28.73 (mean +-3 sigma, 30 samples) | 5.623 to 28.72 (mean +-3 sigma, 30 samples) |
| dqs_max_step | <= 50 ps | schematic, extracted sampler and stbuf | 33.03 | 39.06 | 25.4 |
| dqs_monotonic | >= 0 ps | schematic, extracted sampler and stbuf | 15.72 | 17.03 | 14.23 |
| dqs_range | >= 560 ps | schematic, extracted sampler and stbuf | 761 | 972 | 618.6 |
| write_energy | <= 45 pJ/bit | schematic, extracted sampler and stbuf | 13.43 | | |
| write_eye_height_model | >= 350 mV | model | 420.1 | 394.8 | 440 |
| write_eye_width_model | >= 0.55 UI | model | 0.727 | 0.73 | 0.712 |
| wake | <= 64 word clocks | model | not built | not built | not built |
| write_eye_agreement | <= 20 % | model against schematic, extracted sampler and stbuf | 2.1 | 2.5 | 1.8 |
| read_eye_agreement | <= 20 % | model against schematic, extracted sampler and stbuf | 6.6 | 6.9 | 6.4 |
| eye_width_10db | >= 0.5 UI (stretch) | model | 0.604 | 0.607 | 0.587 |
| logic_failures | <= 0 checks | Icarus | 0 | | |
| logic_calibration_fault | >= 1 | Icarus | 1 | | |
| logic_reset_unknowns | <= 0 outputs | Icarus | 0 | | |
| flow_route_violations | <= 0 | OpenROAD, sky130hd at its slow and fast corners | 0 | | |
| flow_derate | >= 5 % | OpenROAD, sky130hd at its slow and fast corners | 5 | | |
| flow_setup_slack_slow | >= 0 ns | OpenROAD, sky130hd at its slow and fast corners | 0.2472 | | |
| flow_hold_slack_slow | >= 0 ns | OpenROAD, sky130hd at its slow and fast corners | 0.4504 | | |
| flow_setup_slack_fast | >= 0 ns | OpenROAD, sky130hd at its slow and fast corners | 2.1 | | |
| flow_hold_slack_fast | >= 0 ns | OpenROAD, sky130hd at its slow and fast corners | 0.1401 | | |
| read_gap | >= 10 UI | schematic, extracted sampler and stbuf | 10 | 10 | 10 |
| zcal_midpoint | >= -10 and <= 10 mV | schematic | -1.03 | -2.44 | -0.97 |
| zcal_flag_nominal | <= 0 | schematic | 0 | 0 | 0 |
| zcal_flag_short | >= 1 | schematic | 1 | 1 | 1 |
| zcal_flag_open | >= 1 | schematic | 1 | 1 | 1 |
| zcal_off_current | <= 5 uA | schematic | 0.212 | 0.431 | 0.192 |
| zq_ref_ready | <= 2400 ns | schematic | 1350 | 1980 | 1134 |
| zq_ref_current_limit | >= 168 and <= 228 uA | schematic | 187.2 | 171.5 | 225.6 |
| zcal_cmp_offset | <= 2 mV | schematic | 0.8546 (1 sigma, 30 samples) |  |  |
| predrv_break_before_make | >= 0 ps | schematic | 20.33 | 26.64 | 12.2 |
| predrv_group_skew | <= 10 ps | schematic | 0.84 | 1.035 | 1.256 |
| predrv_pad_edge | <= 80 ps | schematic | 61.21 | 72.77 | 51.9 |
| predrv_pad_delay_skew | <= 20 ps | schematic | 34.02 | 33.9 | 43.84 |
| ser8_duty_error | <= 20 ps | schematic | 3.006 | 8.186 | 2.526 |
| ser8_pattern_errors | <= 0 edges | schematic | 0 | 0 | 0 |
| ckbuf_skew | <= 10 ps | schematic | 3.19 | 3.49 | 3.92 |
| write_eye_height_cold | >= 350 mV | schematic, -40 C and 1.71 V on the slow models | | 335.9 | |
| write_eye_width_cold | >= 0.55 UI | schematic, -40 C and 1.71 V on the slow models | | 0.65 | |
| read_window | >= 0.25 UI | model | 0.437 | 0.456 | 0.45 |
| read_window_stretch | >= 0.4 UI (stretch) | model | 0.437 | 0.456 | 0.45 |
| plant_drift | <= 25 ps | model | 0 | 0 | 0 |
| read_code0_lead | >= 40 ps | schematic, extracted sampler and stbuf | 82.2 | 68.5 | 96.2 |
| read_code31_lag | >= 40 ps | schematic, extracted sampler and stbuf | 198.4 | 420.4 | 57.7 |
| read_ends_trained | >= 1 | Icarus on the window of the schematic's reads | 1 | 1 | 1 |
| read_ends_traffic_errors | <= 0 bits | Icarus on the window of the schematic's reads | 0 | 0 | 0 |
| read_ends_traffic_bits | >= 5760 bits | Icarus on the window of the schematic's reads | 6496 | 6496 | 6496 |
| capture_errors | <= 0 bits | schematic, extracted sampler and stbuf | 0 | 0 | 0 |
| capture_ck4_low | >= 564 ps | schematic, extracted sampler and stbuf | 2331 | 2508 | 2204 |
| capture_ck4_high | >= 564 ps | schematic, extracted sampler and stbuf | 2479 | 2437 | 2488 |
| capture_skew | <= 10 ps | schematic, extracted sampler and stbuf | 5.9 | 9.5 | 7.2 |
| capture_close | <= 625 ps | schematic, extracted sampler and stbuf | 411.4 | 561.2 | 300.4 |
| capture_stuck_high_errors | <= 0 bits | schematic, extracted sampler and stbuf | 0 | 0 | 0 |
| capture_stuck_high_edges | <= 0 edges | schematic, extracted sampler and stbuf | 0 | 0 | 0 |
| capture_stuck_low_errors | <= 0 bits | schematic, extracted sampler and stbuf | 0 | 0 | 0 |
| capture_stuck_low_edges | <= 0 edges | schematic, extracted sampler and stbuf | 0 | 0 | 0 |
| dqs_pulse_width | >= -10 and <= 10 % | schematic, extracted sampler and stbuf | -2.563 | -0.995 | -1.442 |
| dqs_rise_fall_code0 | <= 20 ps | schematic, extracted sampler and stbuf | 4.984 | 3.513 | 2.803 |
| dqs_rise_fall_code31 | <= 20 ps | schematic, extracted sampler and stbuf | 7.566 | 16.42 | 4.327 |
| dqs_short_pulse | >= 90 % | schematic (dly alone) | 0 | 0 | 61.72 |
| zq_ref_phase_margin | >= 45 deg | schematic | 63.31 | 68.93 | 58.94 |
| rx_offset | >= -40 and <= 40 mV | schematic, extracted sampler | -13.29 to 18.09 (mean +-3 sigma, 30 samples) | -13.21 to 18.01 (mean +-3 sigma, 30 samples) | -13.21 to 17.74 (mean +-3 sigma, 30 samples) |
| rx_overdrive | <= 0 errors | schematic, extracted sampler | | 0 | |
| rx_supply_current | <= 1500 uA | schematic, extracted sampler | 1216 | 1082 | 1322 |
| dqs_idle_low | <= 0 reads | schematic, extracted sampler and stbuf | 0 to 0 (30 samples) | 0 to 0 (30 samples) | 0 to 0 (30 samples) |
| dqs_idle_margin | >= 0 mV | schematic, extracted sampler and stbuf | 4.508 to 51.31 (mean +-3 sigma, 30 samples) | 3.691 to 48.82 (mean +-3 sigma, 30 samples) | 5.513 to 54.37 (mean +-3 sigma, 30 samples) |

The lane reads 0 errors in 127 bits at every locked corner, with the drawn sampler and strobe buffer extracted and the read decks starting from their own DC operating point (R5-12 in doc/design_review.rst). Two rows are open on transistors. dqs_short_pulse takes the worst of a lone high and a lone low 250 ps pulse at the DQ code (12) and at code 31 through dly alone (the dly_pulse bench), and both are lost at code 31 at tt and ss. The write eye at ss, -40 C and 1.71 V is 335.9 mV against 350, because the pre-driver's falling edge reaches the pad 34 to 63 ps later than its rising one (predrv_pad_delay_skew, Design failures, Write eye over temperature). The strobe gate's close is a latch armed from the counter's master latches, and it comes 411.4, 561.2 and 300.4 ps after the burst's fourth fall at tt, ss and ff, inside the 625 ps of driven postamble. With the strobe buffer's input stuck high or low after the postamble the next bursts read 0 errors and the strobes carry no edge between the close and the next preamble. Every read deck starts with rst held before the first preamble and fails when the gate, its counter or des4 is not in reset there, and the word clocks are measured inside the burst windows. The write eye height at ss is 385.3 mV, and the model's read window, the span of DQS codes that read every bit of the burst, bit 0 included, is 0.437 to 0.456 UI. The plant file was made with the DQ code at 12 (`make plant` on commit 10147dd), and the live parameters lie 0 ps from it at every corner.

The lane's codes come from the logic's training on the model of the same corner: counts 75/77, 86/95 and 65/64 and DQS codes 15, 12 and 18 at tt, ss and ff, with DQ code 12 and the gate word opening at UI 15, 16 and 15 (the training trace of `make logic-trace` on the plant file of commit 10147dd).

The DQ path carries the receiver and a copy of the strobe's delay line at the DQ code, a register field that resets to 12, so that the 32 DQS codes hold the read eye with failing codes at both ends and centring sees both of the eye's edges. read_ends reads six PRBS7 bursts through the lane's read path at DQS code 0 and at code 31 and counts each bit's edges at the delay line's output from the instant at which its sampler takes it. The samplers take their input 57.5 and 52.5 ps (rising and falling data) after their clock crosses VDD/2 at tt, 87.5 and 72.5 ps at ss and 32.5 and 37.5 ps at ff, found by a sweep of sampler copies on the read's own recorded strobe and data edges. At code 0 the strobe comes 82.2, 68.5 and 96.2 ps before the eye opens, and at code 31 198.4, 420.4 and 57.7 ps after it closes, at tt, ss and ff. Code 0 reads 12, 9 and 13 of 48 bits wrong and code 31 20, 20 and 6, and the passing window in timing runs over codes 4 to 22, 3 to 17 and 5 to 28. The logic's training around a plant with that window and no receiver offset ends trained at DQS codes 13, 10 and 16 with 0 errors in 6496 traffic bits (read_ends in the whole run on commit 0e422eb, schematic with the extracted sampler and strobe buffer, one deck at a time; 9 to 15 CPU minutes a corner in signoff sim on commit 10147dd). With the DQ code at 5 code 0 read all 48 bits right at every corner and the training failed (Design failures, Read window at the ends of the DQS code range). Write energy is 13.43 pJ/bit at typical. The two receivers (one rx cell each for DQ and DQS) draw 1216, 1082 and 1322 uA each at tt, ss and ff (rx_supply_current), which is 2.7, 2.3 and 3.1 pJ per read bit for the pair at 1.6 Gb/s. In this run, with eight benches at once and the flow beside them, the lane's read decks cost 2.79, 2.54 and 4.48 CPU seconds a simulated nanosecond at tt, ss and ff, their DC operating point runs included, and its write deck 0.60, 0.53 and 0.92, against the 3 aimed at (lane_cpu in signoff/pending). The model's characterisation took 212, 210 and 289 CPU seconds inside the lane.

PRBS7 counts come from short runs: 127 bits each way prove no low error rate, and ngspice's devices are noiseless in transient. The model's statistical eye gives a BER estimate with 10 mV rms of Gaussian noise at the DRAM pin and 10 ps rms of Gaussian jitter, and no crosstalk. The plots are doc/plots/write_eye_ss.png, doc/plots/write_eye_ss_model.png and doc/plots/bathtub.png (from the ss_125C_1v71 records of the whole run on commit ba9084d; the write path has not changed since, and the lane's write eye at ss is 385.3 mV now against 385.2 mV then), doc/plots/training_trace.png (the logic bench on the generated plant parameters, `make logic-trace`, with the commit of the parameters in its title; the pipelined logic trains to the same codes), doc/plots/read_scan.png (the model's read errors by DQS code at the three locked corners, from the `make plant` run named in its title), doc/plots/channel_loss.png, and doc/plots/sampler_layout.png and doc/plots/stbuf_layout.png (the drawn blocks as `make layout` built them, the sampler on commit d90819e and the strobe buffer with the latched close on commit ee89aff, by benches/plot_layout.py).

## Logic flow

The byte's logic (rtl/) goes through the stock OpenROAD flow scripts ($FLOW_HOME, platform sky130hd) by flow/config.mk, its constraints flow/constraint.sdc and two Tcl steps, with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty of sky130_fd_sc_hd and a 5 % early and late derate on every delay. clk runs at 100 MHz, clk_ser at 200 MHz phase-locked to it, and each of the sixteen des4 word clocks at 200 MHz as a clock of its own, which reaches clk_ser only through the read FIFOs. A FIFO word is bounded to one clk_ser period and the Gray pointers to half of one. The lanes' error counts are registered in each lane and summed one lane a clock, so no path of the word clock carries the eight-lane sum (R7-6 in doc/design_review.rst). The flow bench (benches/flow.py, `make flow`) reads its figures from the flow's own reports: the detailed router's DRC report checked against its log, the final SDC's derates, and a report of the worst setup and hold slack of each corner written after the final report.

| Figure | Value |
|---|---|
| die area | 0.500 mm2 |
| standard cell area | 257,123 um2 |
| instances, fill excluded | 25,706 (6,630 tap cells, 4,473 flip-flops) |
| utilisation | 52.0 % |
| power at the flow's default activity | 52.5 mW slow, 77.1 mW fast |
| worst setup slack | +0.247 ns slow, +2.100 ns fast |
| worst hold slack | +0.450 ns slow, +0.140 ns fast |
| total negative slack | 0 at both corners |
| routing violations | 0 |

An APB read takes one wait state: paddr is registered at the end of the setup phase, the selected register or table entry at the end of the first access cycle, and prdata and pslverr leave from those registers in the second, with pready low in the first. Writes take none. No path of the read multiplexer therefore reaches a port, and at the slow corner the prdata ports keep 5.01 ns of setup slack and the table's flops reach the prdata registers with 2.92 ns. The slow corner's worst setup path now ends in a read lane's clk_ser registers (g_lane[5].u_read.low_half).

The figures are from the flow bench (`python3 benches/flow.py`, 8 threads) on commit 90d8aa5, nearly alone on the machine, and the path figures from OpenSTA on its routed design and parasitics. It took 16.7 min of wall time: synthesis 0.9 min, floorplan 0.6 min, placement 3.4 min, clock tree 0.8 min, global routing 1.7 min, detailed routing 7.8 min, fill and merge 0.1 min and the final report 1.0 min. In the whole run on commit 1b4b144, beside the other benches, the flow took 26.2 min.

## Run time

The whole run on commit 0e422eb took 56 min 48 s on an otherwise idle machine. signoff/ginzq.toml's benches took 44.6 min and its six faults 11.8 min, nearly all of it the model bench of drv_pullup_length at three corners, the logic faults having ended within 50 s. By the times of the run folders, to the minute, the flow ran from 7 to 36 min, read_ends at ff_n40C_1v89 from 15 to 39 min and dqs_idle's 90 runs from 36 to 44 min. The whole run on commit b45ed90, whose benches differ only in the logic's register block and the logic bench's recalibration case, took 41 min 8 s, its six faults 7.9 min of it. What made the later run slower was not found. The paragraph and table below are from the whole run on commit 7fab75c. The whole run on commit 7fab75c took 47 min 17 s. signoff/ginzq.toml's benches took 37.6 min with eight at once, and its six faults then 9.4 min, while signoff/sampler.toml and signoff/stbuf.toml ran beside it. The flow, on 8 threads, is the longest single run, and the sign-off command started it 6.9 min into the benches and it ended at 33.4 min. The rx and dqs_idle benches, whose rows came last, were queued last and ran from 21.1 and 27.3 min, so dqs_idle's 90 short runs ended 4.2 min after the flow. With their rows first (commit d973912, whole run on commit 7a67e67, 47 min 6 s, green) they ran from 13.6 and 19.9 min, but the benches still ended at 37.4 min, because the short benches queued after them ran on after the flow instead, so that order was reverted. The logic bench runs its cases in four simulators side by side. The longest run of each bench, in wall time with the others beside it:

| Bench | Runs | Longest run |
|---|---|---|
| flow | 1 | 26.5 min |
| lane | 3 | 20.4 min |
| dqs_delay | 3 | 20.0 min |
| model | 3 | 8.8 min |
| capture_stuck_low | 3 | 3.7 min |
| capture_stuck_high | 3 | 3.5 min |
| capture | 3 | 2.8 min |
| write | 1 | 1.6 min |
| dqs_idle | 90 | 1.5 min |
| rx | 93 | 1.0 min |
| ser8 | 3 | 0.8 min |
| zcal | 13 | 0.7 min |
| logic | 1 | 0.6 min |
| predrv | 3 | 0.6 min |
| zcal_cmp | 30 | 0.3 min |
| dly_pulse | 3 | 0.1 min |
| zq_ref | 3 | 0.1 min |
| sampler | 91 | 0.1 min |

## Drawn blocks

The read sampler and the strobe buffer are drawn by Magic scripts (layout/) that place the kit's device generators with explicit coordinates, and the models configuration simulates both as extracted. The sampler's StrongARM is mirrored about its centre line, with the input pair and the cross-coupled pair split a b b a between dummies. stbuf is drawn in three rows of CMOS columns, each NMOS under its PMOS on one poly gate, with the st and stb paths as mirror images about the centre line and each strobe node's loads beside its driver. Each block has an analog configuration with the locked row of its drawn layout. The table's figures come from the whole run on commit 39c4285, and the wiring is the extracted capacitance of the block's netlist in that run.

| Block | Configuration | DRC (KLayout and Magic) | LVS | Area | Wiring | Row on the extracted layout | Schematic |
|---|---|---|---|---|---|---|---|
| sampler | signoff/sampler.toml | 0 errors | match | 1000.9 um2 | 109.1 fF | sampler_resolve_drawn 287.6 ps at ss, met (at most 300) | 220.7 ps |
| stbuf | signoff/stbuf.toml | 0 errors | match | 1617.3 um2 | 269.7 fF | stbuf_skew 5.3, 8.5 and 5.3 ps at tt, ss and ff, met (at most 10) | 3.4 to 4.9 ps before the drawing, with the earlier sampler as load (plain ngspice on the schematic netlist with the bench's decks of commit 575ee92) |

The drawn sampler first resolved in 326.6 ps at ss, because its wiring put 17 fF on each of its regeneration nodes, where the schematic had assumed 1 fF. It was resized against the drawing (input pair 12 to 18 um, reset switches 1.5 to 2.5 um) and resolves in 287.6 ps. Against the schematic sampler of the run on commit fe2aa76, the extracted one moved the sampler offset from -22.9 to 13.7 mV to 3.7 to 28.7 mV (mean +-3 sigma over the three corners), and capture's clock margins moved by 2 ps at most, its skew by 0.2 ps and rx_offset by 0.4 mV.

The first drawing of stbuf routed every net in metal2 channels below its device rows, with 529.2 fF of wiring on 4694.5 um2. Its strobe edges came 150 to 190 ps later than the schematic's, and in the models configuration capture read 7 of 40 bits wrong at tt and 31 at ss. The compact drawing has its strobe edges 37 to 39 ps later than the schematic's at tt and 51 to 54 ps later at ss, and its counter, the counter's clock inverters and the close's inverters are sized for the drawn wire (R6-1 in doc/design_review.rst). The plant file was remade on it (`make plant` on commit fd00a55). The table below compares the whole run on commit d90819e, which simulated stbuf's schematic, with the run on commit 39c4285.

| Row | Schematic stbuf (d90819e), tt / ss / ff | Extracted stbuf (39c4285), tt / ss / ff |
|---|---|---|
| capture_skew | 3.6 / 5.2 / 3.5 ps | 5.4 / 8.9 / 5.4 ps |
| capture_ck4_low | 2289 / 2402 / 2220 ps | 2503 / 2555 / 602.4 ps |
| capture_ck4_high | 2480 / 2437 / 2489 ps | 2480 / 2436 / 2489 ps |
| dqs_rise_fall_code0 | 12.93 / 12.33 / 9.209 ps | not recorded |
| dqs_rise_fall_code31 | 8.535 / 6.937 / 1.684 ps | not recorded |
| dqs_max_step | 31.27 / 38.47 / 25.04 ps | not recorded |
| dqs_range | 759.5 / 966.6 / 611 ps | not recorded |
| dqs_pulse_width | 0.0015 / 1.055 / -0.805 % | 0.125 / 1.56 / 0.707 % |
| read_window (model) | 0.478 / 0.507 / 0.451 UI | 0.437 / 0.456 / 0.483 UI |
| read_eye_agreement | 6.6 / 6.8 / 6.5 % | 6.6 / 6.8 / 6.4 % |
| trained DQS code | 11 / 8 / 14 | 10 / 7 / 13 |

The shortest word clock low time at ff fell from 2220 to 602.4 ps. It is the falling des4's clock (ck4f), and it leaves 38 ps against the row's 564 ps.

The drawn stbuf closes the strobe gate later than its schematic did, and the close is now a row of its own (capture_close, R6-2): 671.2, 825.6 and 595.3 ps after the burst's fourth fall at tt, ss and ff in the run on commit 39c4285, against 395.1, 476.5 and 323.9 ps on the schematic and the 625 ps after which the DRAM releases DQS. A faster arm, starved stack and close path brought it to 386.3, 634.1 and 311.3 ps, but the lane then read 32 of 127 bits wrong at ss, so that change was taken out. The close is now a latch armed from the counter's master latches, with st0 and stb0 held low after it until the gate input rises again: 411.4, 561.2 and 300.4 ps at tt, ss and ff (capture on commit ee89aff, extracted), and 605.5 ps at ss with the input held low after the postamble. The steps that failed on the way are in doc/failures.rst (Drawn blocks, and Latched close armed from the counter's masters).

## Crossed corners

Outside CI, `make crossed` runs each block's shortest bench, and read_ends, at the four crossings that the supply and temperature ranges allow (crossed/corners.toml), one thread a run, with the drawn sampler and strobe buffer extracted as in the slice's configuration. The table below was made by benches/crossed_table.py from two such runs: rx, sampler, zq_ref, zcal_cmp and dly_pulse on commit b7661b4, whose blocks have not changed since (rx and dly_pulse then set the DQ code to 5), and dqs_delay, capture, capture_stuck_high, capture_stuck_low, zcal, dqs_idle, ser8, predrv and the strobe buffer's own bench on commit d0b4a0f, which carries the latched close. The write bench is not in it, because its rows run at -40 C and 1.71 V on the slow models, which is ss_n40C_1v71 and runs in CI. The lane and the model bench are not run at these corners. Rows with samples give the mean -3 sigma or +3 sigma bound that the row judges, or the worst sample.

| Row | Limit | ss_n40C_1v71 | ff_125C_1v71 | tt_025C_1v80_rchigh | tt_025C_1v80_rclow |
|---|---|---|---|---|---|
| capture_ck4_high | at least 564 ps | 2482 | 2477 | 2479 | 2479 |
| capture_ck4_low | at least 564 ps | 2481 | 2300 | 2330 | 2331 |
| capture_close | at most 625 ps | 533.4 | 391.2 | 411.7 | 411.1 |
| capture_errors | at most 0 bits | 0 | 0 | 0 | 0 |
| capture_skew | at most 10 ps | **16.5** missed | **11.5** missed | 6 | 5.9 |
| capture_stuck_high_edges | at most 0 edges | 0 | 0 | 0 | 0 |
| capture_stuck_high_errors | at most 0 bits | 0 | 0 | 0 | 0 |
| capture_stuck_low_edges | at most 0 edges | 0 | 0 | 0 | 0 |
| capture_stuck_low_errors | at most 0 bits | 0 | 0 | 0 | 0 |
| ckbuf_skew | at most 10 ps | 5.54 | 3.57 | 3.19 | 3.19 |
| dqs_idle_low | at most 0 reads | 0 | 0 | **1** missed | 0 |
| dqs_idle_margin | at least 0 mV | 4.33 | 3.022 | 3.547 | 5.748 |
| dqs_max_step | at most 50 ps | 41.03 | 32.54 | 35.4 | 33.5 |
| dqs_monotonic | at least 0 ps | 12.67 | 15.67 | 12.56 | 16.13 |
| dqs_pulse_width | at least -10, at most 10 % | -6.034 | -1.843 | -1.926 | -2.021 |
| dqs_range | at least 560 ps | 906.8 | 751.3 | 765.6 | 765.5 |
| dqs_rise_fall_code0 | at most 20 ps | **30.18** missed | 0.5305 | 1.499 | 1.054 |
| dqs_rise_fall_code31 | at most 20 ps | **43.53** missed | 6.022 | 3.994 | 2.268 |
| dqs_short_pulse | at least 90 % | **0** missed | **0** missed | **0** missed | **0** missed |
| predrv_break_before_make | at least 0 ps | 36.87 | 13.65 | 20.31 | 20.34 |
| predrv_group_skew | at most 10 ps | 1.318 | 0.629 | 0.83 | 0.851 |
| predrv_pad_delay_skew | at most 20 ps | **63.19** missed | **21.47** missed | **33.99** missed | **34.08** missed |
| predrv_pad_edge | at most 80 ps | 73.61 | 60.75 | 63.84 | 58.42 |
| rx_offset | at least -40, at most 40 mV | 17.95 | 21.86 | 16.8 | 19.45 |
| rx_overdrive | at most 0 errors | 0 | 0 | 0 | 0 |
| rx_supply_current | at most 1500 uA | 1028 | 1208 | 1192 | 1229 |
| sampler_offset | at least -40, at most 40 mV | 28.07 | 29.54 | 22.54 | 30.14 |
| sampler_resolve | at most 300 ps | 275.2 | 210.3 | 213.6 | 218.7 |
| ser8_duty_error | at most 20 ps | 2.643 | 10.3 | 3.006 | 3.006 |
| ser8_pattern_errors | at most 0 edges | 0 | 0 | 0 | 0 |
| stbuf_skew | at most 10 ps | **16.6** missed | **11.5** missed | 5.9 | 5.8 |
| zcal_cmp_offset | at most 2 mV | 0.8737 | 0.9667 | 0.8448 | 0.87 |
| zcal_flag_nominal | at most 0 | 0 | 0 | 0 | 0 |
| zcal_flag_open | at least 1 | 1 | 1 | 1 | 1 |
| zcal_flag_short | at least 1 | 1 | 1 | 1 | 1 |
| zcal_midpoint | at least -10, at most 10 mV | 1.41 | -1.12 | -0.16 | -1.05 |
| zcal_off_current | at most 5 uA | 0.174 | 3.652 | 0.214 | 0.214 |
| zpd_34 | at least 30.6, at most 37.4 ohm | 34.12 | 33.87 | 33.77 | 33.76 |
| zpd_34_mismatch | at least 30.6, at most 37.4 ohm | 33.03 | 32.89 | 32.78 | 32.65 |
| zpd_48 | at least 43.2, at most 52.8 ohm | 48.12 | 47.9 | 47.99 | 47.19 |
| zpd_48_mismatch | at least 43.2, at most 52.8 ohm | 46.67 | 46.31 | 46.39 | 46.29 |
| zpu_34 | at least 30.6, at most 37.4 ohm | 34.35 | 34.75 | 34.08 | 34.5 |
| zpu_34_mismatch | at least 30.6, at most 37.4 ohm | 35.39 | 32.72 | 35.14 | 34.89 |
| zpu_48 | at least 43.2, at most 52.8 ohm | 48.85 | 49.16 | 48.13 | 48.48 |
| zpu_48_mismatch | at least 43.2, at most 52.8 ohm | 50.78 | 49.39 | 49.82 | 49.64 |
| zq_ref_current_limit | at least 168, at most 228 uA | **123.7** missed | 198.1 | 174.5 | 201.8 |
| zq_ref_phase_margin | at least 45 deg | 66.37 | 57.62 | 68.84 | 57.14 |
| zq_ref_ready | at most 2400 ns | 1799 | 1376 | 1536 | 1252 |

read_ends, with the DQ code at 12 (signoff sim crossed/ginzq.toml on commit 10147dd), gives a lead at code 0 of 91.5, 75.1 and 88.3 ps and a lag at code 31 of 180.3, 195.4 and 206.0 ps at ff_125C_1v71 and the two resistor corners, and the training ends trained there with 0 traffic errors (6496 traffic bits at each, in the same bench on commit 0e422eb, whose APB reads take a wait state, with the same lead and lag). At ss_n40C_1v71 its code 0 deck did not find its DC operating point within the bench's 40 minutes (crossed_read_ends_cold in signoff/pending), so it is not in the table. Seven rows miss, each listed in signoff/pending. predrv_pad_delay_skew and dqs_short_pulse miss at the locked corners too. zq_ref_current_limit misses at ss_n40C_1v71 (crossed_zq_limit_cold). The st-stb skew misses at ss_n40C_1v71 and, since the latched close, at ff_125C_1v71 (crossed_capture_skew), and the strobe path's rise-fall difference at ss_n40C_1v71 rose from 15.4 to 43.5 ps with it (crossed_dqs_rise_fall_cold). One of 30 mismatch samples reads the undriven strobe pair as 1 at tt_025C_1v80_rchigh (crossed_dqs_idle_rchigh).

With the DRAM driving the pair, what is left of the idle pull's offset is 5.0 to 13.8 mV at the pads over the mismatch samples at tt_025C_1v80 and the four crossed corners, which moves the strobe's crossings by 0.28 to 0.81 ps at the pads' own slope (dqs_idle, driven_offset_mv and pull_shift_ps, on the runs above and signoff sim signoff/ginzq.toml dqs_idle at tt_025C_1v80 on commit f252b18).

## Use

The sign-off command `signoff` is a tool that the project needs. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog (iverilog, vvp), Yosys, OpenROAD and signoff must be on PATH, with the PDK in $PDK_ROOT and the OpenROAD flow scripts in $FLOW_HOME. The Python packages, cocotb and cocotbext-apb among them, are listed in requirements.txt, and `make setup` installs them.

Set up and run the lane at the typical corner (the Python packages, the netlists, the channel and the drawn layouts, then model characterisation, training in Icarus and the transistor decks):

    make lane

On a fresh clone of commit 0e422eb with an empty HOME it ended 0 after 9 min 39 s of wall time on an otherwise idle eight-core machine, with 0 errors in 127 bits each way (DQS code 15, gate UI 15, DQ code 12).

Set up and pass the tests (the same prerequisite, the unit tests, then `signoff run` on signoff/ginzq.toml, signoff/sampler.toml and signoff/stbuf.toml side by side; about 41 to 57 minutes on eight cores):

    make test

Other targets:

| Target | What it runs |
|---|---|
| `make CORNER=ss_125C_1v71 lane` | the lane at another corner |
| `make zcal` | the calibration bench on transistors |
| `make logic`, `make logic-trace` | the logic bench in Icarus around the model, and its training plot |
| `make plant` | the model bench at the three locked corners at once (PLANT_JOBS=3, about 10 min), writing the plant parameters of tests/cases/plant_corners.json and doc/plots/read_scan.png |
| `make logic-synth` | a quick Yosys synthesis of the byte on sky130_fd_sc_hd (no placement) |
| `make flow` | the stock OpenROAD flow on the byte's logic at the kit's slow and fast corners, into build/flow (the flow bench) |
| `make eye` | the write eye plot from the last slow-corner lane run |
| `make crossed` | each block's shortest bench at the crossed corners of crossed/ginzq.toml, outside CI |
| `make layout` | the drawn sampler and strobe buffer from their Magic scripts, into build/layout |

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf blocks, one schematic each, netlisted into build/xschem by `make netlist` |
| layout/ | the drawn blocks, one Magic script each, which places the kit's device generators and wires them |
| spice/ | hand-written parents (ser8, dq_tx, dq_rx_path, term_pad, dqs_path, the calibration loop), the channel netlists made by model/channel.py, and the DRAM end |
| benches/ | ngspice testbenches, the lane, model, calibration and logic benches, and the bench measurements |
| model/ | the channel, the driver, the link, the statistical eye, the calibration, the look-up table and the plant that the logic bench drives |
| rtl/ | the byte's logic in SystemVerilog, one module a file |
| flow/ | the OpenROAD flow's design configuration and constraints for the logic, and the two Tcl steps that it adds (diodes after global routing, the slack report of each corner) |
| tests/ | unit tests, the cocotb cases of the logic bench (tests/logic) and the fault patches (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossed/ | the crossed corners, run outside CI |
| doc/ | design review, design failures and plots |
