# ginzq

ginzq is the DQ/DQS write-and-read slice of an SoC's DRAM interface, in the style of DDR2/DDR3 SSTL at 1.6 Gb/s per pin, on SKY130 (sky130A) at 1.8 V ± 5 % from −40 to 125 °C. One DQ bit and its read strobe are transistors in ngspice, driven through pads and an 8 dB lossy channel into a bench DRAM. The slice has no equaliser. Its write eye depends on replica calibration of the driver impedance and the termination: a 15 kΩ resistor on the ZQ pin sets a 60 µA reference, mirrored into arrays of scaled driver legs, and a binary search and a look-up table turn the balancing count into drive and termination codes.

## Block diagram

```
 logic (100/200 MHz)                             SoC pad                   channel               DRAM (bench)
 d[7:0] ─► ser8 ─► predrv ─► drv ────────────────► pad_esd ═══ RLGC, 8 dB at 800 MHz ═══ 1 pF, 60 Ω to VTT,
  ckbuf(200/400/800) ┘  ▲ pu_sel pd_sel oe odt        │                                34 Ω driver, real edges
 zcal counts ◄─ zcal_cmp ×2 ◄─ zcal_pu / zcal_pd ◄─ zq_ref ◄─ ZQ pin ── 15 kΩ (bench)
                                                     └─ dbias ──────────────┐
 des4 ×2 ◄─ sampler ×2 ◄─ dly (fixed code) ◄─ dq_rx ◄─ pad_esd core        │
   ▲            ▲ st, stb                                                   │
   └──── stbuf (gate) ◄─ dly (32 codes) ◄─ dqs_rx ◄─ DQS/DQS# pads (drv in ODT) ═══ DQS
```

## Results

The figures come from the schematic (transistors, with junction areas and estimated wire loads). No layout is extracted yet, and no figure comes from the model, which is not built yet. All were made by `signoff run signoff/ginzq.toml` on commit 5c5deb2 (run folder build/signoff/ginzq/spec).

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| PRBS7 write errors / bits compared | 0 / 127 | 0 / 127 | not measured | not measured |
| PRBS7 read errors / bits compared | 0 / 127 | 0 / 127 (16 words from each des4) | not measured | not measured |
| Write eye at the DRAM pin, height / width | 350 mV / 0.55 UI at ss | 427 mV / 0.78 UI | not measured | not measured |
| Write energy | 45 pJ/bit at tt | 14.06 pJ/bit | | |
| Pull-up / pull-down, 34 Ohm code (Ohm) | 30.6 to 37.4 | 34.02 / 33.78 | 34.31 / 34.15 | 33.82 / 33.73 |
| Pull-up / pull-down, 48 Ohm code (Ohm) | 43.2 to 52.8 | 48.47 / 47.38 | 48.23 / 48.07 | 47.84 / 47.48 |
| Counts pull-up / pull-down | | 73 / 74 | 82 / 99 | 68 / 58 |
| Shorted ZQ: current, counts, flag | | 187 uA, 127 / 127, flagged | 172 uA, 127 / 127, flagged | 226 uA, 127 / 127, flagged |
| Sampler resolution, 25 mV | 300 ps at ss | 182 ps | 242 ps | 131 ps |
| Sampler offset, mean +- 3 sigma (30 samples) | 40 mV | -13.4 to 13.6 mV | -13.5 to 13.7 mV | -13.4 to 13.6 mV |
| DQS delay, largest / smallest step | 50 ps / 0 ps | 38.6 / 34.0 ps | 42.9 / 35.5 ps | not measured in this run |
| DQS delay range, code 31 less code 0 | 560 ps | 1122 ps (1.80 UI) | 1223 ps (1.96 UI) | not measured in this run |
| Rise-fall difference at code 31 (design target) | 20 ps | 28.2 ps | 65.3 ps | not measured in this run |

The impedance rows with 10 mismatch samples at tt and the sampler resolution (worst of the mismatch samples) are in the same run. The lane has no figures at the slow and fast corners yet, because its read-timing measurement stops there (doc/failures.rst), and those rows stand in signoff/pending. The dqs_delay bench at the fast corner exceeded its 30-minute limit under the load of the whole run, so it was not measured there; the limit is now 90 minutes. The write eye is plotted in doc/plots/write_eye_tt.png and the channel's loss in doc/plots/channel_loss.png.

Bit error counts come from short runs: 127 bits each way prove no low error rate, and ngspice's devices are noiseless in transient.

## Use

The sign-off command `signoff` is a tool that the project needs. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. ngspice, xschem and signoff must be on PATH, with the PDK in $PDK_ROOT.

Set up and run the lane at the typical corner:

    make lane

Set up and pass the tests (unit tests, then `signoff run` on signoff/ginzq.toml):

    make test

`make zcal` runs the calibration bench, and `make CORNER=ss_125C_1v71 lane` another corner. The Python packages are listed in requirements.txt, and `make setup` installs them.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf blocks, one schematic each, netlisted into build/xschem by `make netlist` |
| spice/ | hand-written parents (ser8, the DQ and DQS paths, the calibration loop), the channel netlists and the DRAM end |
| benches/ | ngspice testbenches and the lane and calibration scripts |
| model/ | channel model, look-up table generator, bench sources and the measurements |
| tests/ | unit tests of the measurements, the channel, the sources and the table |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet notes, design review, design failures and plots |
