# ginzq

ginzq is the DQ/DQS write-and-read slice of an SoC's DRAM interface, in the style of DDR2/DDR3 SSTL at 1.6 Gb/s per pin, on SKY130 (sky130A) at 1.8 V ± 5 % from −40 to 125 °C. One DQ bit and its read strobe are transistors in ngspice, driven through pads and an 8 dB lossy channel into a bench DRAM. The whole byte exists in SystemVerilog (rtl/) and in a NumPy statistical-eye model (model/). The slice has no equaliser. Its write eye depends on replica calibration of the driver impedance and the termination: a 15 kΩ resistor on the ZQ pin sets a 60 µA reference, mirrored 400 times into arrays of driver half-slice replicas, and a binary search and a look-up table turn the balancing count into drive and termination codes.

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

## Results

The figures come from the schematic (transistors with junction areas and estimated wire loads), from the model, or from the logic in Icarus, as the Source column says. No layout is drawn yet. Every figure in the table was made by one whole run of `.ci/run` (`make test`, then `signoff run -j 8 signoff/ginzq.toml`) on a fresh clone of commit ba9084d with an empty HOME. It took 34 min 24 s of wall time and about 4 h 12 min of CPU on 8 cores, and ended SIGNOFF OPEN, so everything that failed is listed in signoff/pending. Later commits change only documents, plots and the wording of open items. A row with samples gives the range of its samples or the mean +-3 sigma bounds that its row judges. Rows with one corner are judged there alone. The flow rows are not built and are left out of the table.

| Row | Limit | Source | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| prbs_tt_write_errors | <= 0 bits | schematic | 0 |  |  |
| prbs_tt_read_errors | <= 0 bits | schematic | 0 |  |  |
| prbs_write_errors | <= 0 bits | schematic | 0 | 0 | 0 |
| prbs_read_errors | <= 0 bits | schematic | 0 | 0 | 0 |
| prbs_write_bits | >= 127 bits | schematic | 127 | 127 | 127 |
| prbs_read_bits | >= 127 bits | schematic | 127 | 127 | 127 |
| zpu_34 | >= 30.6 and <= 37.4 ohm | schematic | 34.31 | 34.49 | 34.44 |
| zpd_34 | >= 30.6 and <= 37.4 ohm | schematic | 33.62 | 33.72 | 33.36 |
| zpu_48 | >= 43.2 and <= 52.8 ohm | schematic | 48.75 | 48.55 | 49.23 |
| zpd_48 | >= 43.2 and <= 52.8 ohm | schematic | 47.31 | 47.34 | 47.03 |
| zpu_34_mismatch | >= 30.6 and <= 37.4 ohm | schematic | 33.19 to 35.12 (10 samples) |  |  |
| zpd_34_mismatch | >= 30.6 and <= 37.4 ohm | schematic | 32.88 to 34.4 (10 samples) |  |  |
| zpu_48_mismatch | >= 43.2 and <= 52.8 ohm | schematic | 46.49 to 49.89 (10 samples) |  |  |
| zpd_48_mismatch | >= 43.2 and <= 52.8 ohm | schematic | 46.5 to 48.91 (10 samples) |  |  |
| write_eye_height | >= 350 mV | schematic |  | 385.2 |  |
| write_eye_width | >= 0.55 UI | schematic |  | 0.718 |  |
| sampler_resolve | <= 300 ps | schematic |  | 220.7 |  |
| sampler_offset | >= -40 and <= 40 mV | schematic | -14.09 to 11.69 (mean +-3 sigma, 30 samples) | -9.335 to 13.65 (mean +-3 sigma, 30 samples) | -22.94 to 10.89 (mean +-3 sigma, 30 samples) |
| dqs_max_step | <= 50 ps | schematic | 25.29 | 29.28 | 25.25 |
| dqs_monotonic | >= 0 ps | schematic | 18.53 | 22.68 | 16.95 |
| dqs_range | >= 560 ps | schematic | 696.4 | 795 | 639.1 |
| write_energy | <= 45 pJ/bit | schematic | 13.43 |  |  |
| write_eye_height_model | >= 350 mV | model | 420.1 | 394.8 | 440 |
| write_eye_width_model | >= 0.55 UI | model | 0.727 | 0.73 | 0.712 |
| wake | <= 64 word clocks | model | not built | not built | not built |
| write_eye_agreement | <= 20 % | model against schematic | 2.1 | 2.5 | 2 |
| read_eye_agreement | <= 20 % | model against schematic | 6.5 | 6.2 | 6.3 |
| eye_width_10db | >= 0.5 UI (stretch) | model | 0.604 | 0.607 | 0.587 |
| logic_failures | <= 0 checks | Icarus | 0 |  |  |
| logic_calibration_fault | >= 1 | Icarus | 1 |  |  |
| logic_reset_unknowns | <= 0 outputs | Icarus | 0 |  |  |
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
| ser8_duty_error | <= 20 ps | schematic | 3.006 | 8.186 | 2.526 |
| ser8_pattern_errors | <= 0 edges | schematic | 0 | 0 | 0 |
| ckbuf_skew | <= 10 ps | schematic | 3.19 | 3.49 | 3.92 |
| capture_errors | <= 0 bits | schematic | 0 | 0 | 0 |
| capture_ck4_low | >= 564 ps | schematic | 2269 | 2391 | 2209 |
| capture_ck4_high | >= 564 ps | schematic | 2480 | 2437 | 2489 |
| capture_skew | <= 10 ps | schematic | 3.9 | 5.1 | 3.2 |
| dqs_pulse_width | >= -10 and <= 10 % | schematic | -4.737 | -1.987 | -6.062 |
| dqs_rise_fall_code0 | <= 20 ps | schematic | 9.856 | 13.06 | 17.58 |
| dqs_rise_fall_code31 | <= 20 ps | schematic | 7.168 | 18.27 | 13.93 |
| zq_ref_phase_margin | >= 45 deg | schematic | 63.31 | 68.93 | 58.94 |
| rx_offset | >= -40 and <= 40 mV | schematic | no figure: sample 23 of 30 errored, the other samples' worse flip points lie within -7 to +11 mV | -9 to +9 mV (30 samples, not judged while tt has no figure) | -7 to +11 mV (30 samples, not judged) |
| rx_overdrive | <= 0 errors at ss | schematic |  | 4 |  |

rx_offset has no figure because, in one mismatch sample, dynamic gmin stepping overflowed a kit resistor's expression and ngspice's error voided the run. The other open rows are described in signoff/pending and doc/failures.rst.

In that run the lane's codes come from the logic's training on the model of the same corner: counts 75/77, 86/95 and 65/64, drive codes 84/86, 96/106 and 73/72, and DQS codes 16, 12 and 17 at tt, ss and ff, with DQ code 5 and the gate word opening at UI 15. The model measures bit 0 of a burst in both senses, and as a 0 after 1s it ends 119, 147 and 82 ps before the steady bits at tt, ss and ff, which moves the slow corner's code from 15 to 12. The first strobe rise out of the preamble comes 105, 92 and 80 ps after the steady ones. Write energy is 13.43 pJ/bit at typical. The lane's read decks cost 5.0, 4.7 and 6.9 CPU seconds a simulated nanosecond at tt, ss and ff and its write decks 1.1 to 1.7, against the 3 CPU seconds aimed at. The model's characterisation inside the lane took 397, 375 and 651 CPU seconds, with its two read timing runs one after the other to keep the run's memory under 20 GB. `make lane` on a fresh clone of commit 421d4ca (the same circuits, benches and model as ba9084d) with an empty HOME ended with status 0 after 13 min, with every lane row met at typical.

The CPU of each bench in that run is below. It was read from /proc once a second for every process working in the run's folders, so a process shorter than a second is missed.

| Bench | CPU, min | tt | ss | ff |
|---|---|---|---|---|
| rx (30 mismatch samples a corner) | 82.9 | 22.6 | 21.8 | 38.4 |
| lane (model and decks) | 76.3 | 22.5 | 21.1 | 32.7 |
| dqs_delay | 28.2 | 7.8 | 8.2 | 12.3 |
| model | 23.1 | 6.8 | 6.5 | 9.9 |
| capture | 12.6 | 4.0 | 3.9 | 4.8 |
| zcal (with 10 mismatch samples at tt) | 5.9 | 4.6 | 0.4 | 1.0 |
| zcal_cmp (30 samples at tt) | 5.9 | 5.9 | | |
| faults (three patched copies) | 5.7 | | | |
| ser8 | 3.9 | 1.3 | 1.3 | 1.4 |
| predrv | 3.3 | 1.1 | 1.0 | 1.2 |
| sampler (30 mismatch samples a corner) | 3.1 | 0.9 | 1.1 | 1.1 |
| logic | 0.8 | | | |
| zq_ref | 0.2 | 0.1 | 0.1 | 0.1 |

PRBS7 counts come from short runs: 127 bits each way prove no low error rate, and ngspice's devices are noiseless in transient. The model's statistical eye gives a BER estimate with 10 mV rms of Gaussian noise at the DRAM pin and 10 ps rms of Gaussian jitter, and no crosstalk. The plots are doc/plots/write_eye_ss.png (transistors, from the ss_125C_1v71 lane of the whole run above), doc/plots/write_eye_ss_model.png and doc/plots/bathtub.png (model, from the ss_125C_1v71 model record of the same run), doc/plots/training_trace.png (the logic bench on the generated plant parameters, `make logic-trace`, with the commit of the parameters in its title), doc/plots/read_scan.png (the model's read errors by DQS code at the three locked corners, from the records of the `make plant` run named in its title) and doc/plots/channel_loss.png.

## Crossed corners

Outside CI, each block's shortest bench was run at the crossings that the supply and temperature ranges allow (crossed/ginzq.toml), one bench at a time with `signoff sim crossed/ginzq.toml BENCH --corner NAME`. `make crossed` runs the same set in one go, and was not run whole. All figures are from the schematic. The ser8, predrv, zcal, sampler and rx runs are from the blocks' own commits before the merge of the lane, and those blocks have not changed since. After stbuf's output stages were enlarged, capture was run again at all four crossed corners (ss_n40C_1v71 on the stbuf branch's commit 22d612a, the others on commit 919513e) and dqs_delay at ff_125C_1v71 and with high resistors and capacitors (commit 919513e). zq_ref was run at all four on the built design (commit a55790e, the same circuits as 421d4ca), and zcal_cmp at all four with 30 mismatch samples (commit 5c0f4cd, whose zq_ref and zcal_cmp are those of 421d4ca).

| Bench | ss_n40C_1v71 | ff_125C_1v71 | tt, high R and C | tt, low R and C |
|---|---|---|---|---|
| ser8 | met (duty error 2.6 ps) | met (duty error 10.3 ps) | met | met |
| predrv | met (pad edge 73.6 ps) | met (break before make 13.6 ps) | met | met |
| zq_ref | phase margin 66.4 deg, start-up 1250 ns | 57.6 deg, 770 ns | 68.8 deg, 867 ns | 57.1 deg, 764 ns |
| zcal | current limit missed, 123.7 uA (2.06 times) | met (off current 3.65 uA) | met | met |
| sampler | met (resolves in 212.6 ps) | met | met | met |
| zcal_cmp | met (offset 0.87 mV, 1 sigma) | met (0.97 mV) | met (0.84 mV) | met (0.87 mV) |
| rx | no figure, dq_rx does not follow | 2 overdrive errors | 3 overdrive errors | 3 overdrive errors |
| capture | st-stb skew 10.5 ps, missed (8.0 ps before the stbuf change) | met (skew 2.9 ps) | met (skew 4.1 ps) | met (skew 3.5 ps) |
| dqs_delay | no figure, dqs_rx does not follow a 300 mV strobe | rise-fall difference 32.3 ps at code 0 and 35.5 ps at code 31, missed | met (rise-fall 8.4 and 7.1 ps) | met before the stbuf change |

The misses are listed in signoff/pending (crossed_zq_limit_cold, crossed_rx_cold_slow, crossed_dqs_rx_hot, crossed_capture_skew_cold) and described in doc/failures.rst. The overdrive errors are the same fault as at the locked corners (rx_overdrive). The resistor-loaded dq_rx that was tried and taken out read 2, 0, 0 and 1 overdrive errors at the four crossed corners (rx, commit 5c0f4cd).

## Use

The sign-off command `signoff` is a tool that the project needs. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. ngspice, xschem, Icarus Verilog (iverilog, vvp) and signoff must be on PATH, with the PDK in $PDK_ROOT. The Python packages, cocotb and cocotbext-apb among them, are listed in requirements.txt, and `make setup` installs them.

Set up and run the lane at the typical corner (model characterisation, training in Icarus, then the transistor decks):

    make lane

Set up and pass the tests (unit tests, then `signoff run` on signoff/ginzq.toml):

    make test

Other targets:

| Target | What it runs |
|---|---|
| `make CORNER=ss_125C_1v71 lane` | the lane at another corner |
| `make zcal` | the calibration bench on transistors |
| `make logic`, `make logic-trace` | the logic bench in Icarus around the model, and its training plot |
| `make plant` | the model bench at the three locked corners at once (PLANT_JOBS=3, about 10 min), writing the plant parameters of tests/cases/plant_corners.json and doc/plots/read_scan.png |
| `make logic-synth` | a quick Yosys synthesis of the byte on sky130_fd_sc_hd (no placement) |
| `make eye` | the write eye plot from the last slow-corner lane run |
| `make crossed` | each block's shortest bench at the crossed corners of crossed/ginzq.toml, outside CI |

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf blocks, one schematic each, netlisted into build/xschem by `make netlist` |
| spice/ | hand-written parents (ser8, dq_tx, dq_rx_path, term_pad, dqs_path, the calibration loop), the channel netlists made by model/channel.py, and the DRAM end |
| benches/ | ngspice testbenches, the lane, model, calibration and logic benches, and the bench measurements |
| model/ | the channel, the driver, the link, the statistical eye, the calibration, the look-up table and the plant that the logic bench drives |
| rtl/ | the byte's logic in SystemVerilog, one module a file |
| tests/ | unit tests, the cocotb cases of the logic bench (tests/logic) and the fault patches (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossed/ | the crossed corners, run outside CI |
| doc/ | design review, design failures and plots |
