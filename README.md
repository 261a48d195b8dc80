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

The figures come from the schematic (transistors, with estimated wire loads) unless a row says otherwise. No layout is extracted yet. Each names the run that made it.

RESULTS_TABLE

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
