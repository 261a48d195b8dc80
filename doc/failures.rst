Design failures
===============

Each entry is a design that did not work when it was simulated, with its cause and the fix that was built. All were seen on the schematic (transistors) unless the entry names the model.

Write path
----------

ckbuf input stage too small
   With a 0.84/2 um input inverter, ck_o stayed high 11 ps too long and the skew was -10.5 ps at the fast corner. The input stage is now 2/5.5 um with a stronger inner cross-coupled pair and only weak coupling at the outputs, because strong output coupling made the skew worse.

ser2 mux distortion
   With PMOS twice the NMOS width in the clocked-inverter mux, q had 25 ps of rise-fall distortion. The PMOS are now three times the NMOS width.

predrv with per-group interlock
   Each pull-up waited for its own pull-down gate through a sense gate and a three-stage chain. The gaps were about 200 ps, the pad sat at VTT between bits and the pad edges were 255 ps at typical. Break-before-make now comes from skewing the shared enables, with matched group chains.

predrv shared enables overloaded
   Two-stage group chains put about 1 pF on each shared enable, which gave 84 ps of rise-fall difference at the pad at the slow corner. Each group now has a gate and three inverters, so each enable carries 150 to 175 fF.

Break-before-make depends on code
   Code 255 had about 12 ps less gap on the falling edge than code 85, through the gate-drain capacitance of the drive transistors. The predrv testbench checks both codes.

Driver slice sizes
   With the slice transistors fixed at PMOS W=4 and NMOS W=1.5 um, the PMOS alone is about 1.56 kOhm at VDDQ/2, so a 1.45 kOhm slice that is three quarters poly cannot be built. The slice is about 1.98 kOhm, and the 34 Ohm code is about 117 at typical instead of 85.

Resistor multiplier ignored
   ngspice ignored m on the res_high_po_0p69 wrapper, so a group counted as one leg. The driver uses res_high_po with an explicit width, where m works.

Pad capacitance of the driver
   The poly resistors do not isolate the drains at 800 MHz, so the driver added 0.89 pF at the pad. Narrowing the pull-down resistor to 0.35 um and using two fingers on the pull-up PMOS brought it to 0.67 pF.

ESD diode to VDDQ
   The kit's p+/nwell diodes (pd2nw, in every variant) took 18 to 28 Newton iterations a time point in transient, so one pad_esd made a 2-ns transient take minutes, and two of them stopped the DQS bench with "time step too small". The primary and secondary clamps to VDDQ are gate-tied PMOS, whose drain junction clamps the pad. The pad metal estimate was raised so that pad and ESD remain 250 fF.

Calibration
-----------

Reference loop unstable
   An OTA in front of a diode-loaded gain stage had -25 degrees of phase margin at 13 MHz, because of the ZQ pole. zq_ref is now a two-stage Miller loop with the OTA output on the reference PMOS gate and a replica clamp for the current limit.

OTA inputs swapped
   The reference gate stuck at VDDQ. The inputs were exchanged.

Current-limit clamp on in normal operation
   A PMOS clamp conducted at 60 uA. It was replaced by an NMOS follower that turns on only past the limit.

Limit too low on a shorted ZQ
   The reference PMOS went into triode because its cascode gate tap was too high. The tap was lowered and the sink raised.

Mirror units at L=0.5 um
   2 to 2.3 % mismatch per device gave 2 to 4 % mirror error. The units are now L=2 um.

Cascode lines slow after en_cal
   7.5 uA was charging about 40 pF, so pcas and ncas slewed for several microseconds. The cascode bias current is 120 uA.

Search started early
   The bias lines carry the gates of k=280 mirror outputs and settled after ZQ, so a search that waited only for ZQ returned counts 0 and 15. The bench waits for the slower of the measured ZQ and bias-line settling.

ZQ as the comparator reference
   A shorted ZQ pulled the reference to 0 V and the pull-up search stopped at 43 instead of saturating. The comparators use their own VDDQ/2 divider, gated by en_cal.

Comparator reference divider too weak
   At 2 x 190 kOhm, comparator kickback shifted the reference and the counts were one off at the fast corner. The divider is 2 x 10 kOhm of kit poly with 3.6 pF of MIM decoupling.

Comparator latch loading
   A NAND latch directly on the StrongARM outputs loaded them unequally and caused more than 1 mV of systematic offset. Equal-load inverters and a NOR latch follow the StrongARM.

Comparator latch at power-up
   The operating point found a metastable NOR latch drawing 29 uA with en low. en now clears the latch.

xhigh poly in the comparator
   Under mismatch, Newton found a negative-resistance operating point in the preamplifier loads. The comparator uses res_high_po.

Comparator too slow at the slow corner
   The decision slipped a cycle after a 20 mV step. The preamplifier load was halved and its current doubled.

Read path
---------

MIM loads in the delay line
   The step was 2.2 times larger at the slow corner than at the fast one, and the fast range was 547 ps. Small MIM capacitors vary by +25/-21 % over corners, and the PMOS switch ran out of headroom. The loads are now gate-oxide capacitors, whose oxide varies by about 3.5 %, with wider switches.

Starving from dbias directly
   The 2/1 um current sources dropped into triode, so the switches set the current. dly re-mirrors dbias into low-overdrive 0.5 um devices.

Floating switched loads
   Switched-off loads kept their charge from the operating point and gave 150 ps of rise-fall difference at code 0. Each load's source and drain are driven by an inverter.

Last loaded node on the output inverter
   Its different trip point gave 31 ps of rise-fall difference at code 31. An unloaded starved stage precedes the output.

Eight loads a node
   At 800 MHz the fall step shrank within a buffer to 19 ps and the rise-fall difference reached 58 ps. dly now has 8 buffers with 4 loads each.

Receiver duty cycle
   The first receiver sizing had -94 ps of duty-cycle error. The devices are twice as large and the first inverter is skewed, which gives under 4 ps at every corner.

Sampler NAND latch
   The upper NMOS of each NAND has a channel only when the other input is high, so the latch state loaded the StrongARM outputs unequally. This gave 15 to 30 mV of hysteresis. The outputs are buffered by inverters first.

Sampler NOR latch
   q rising needed three stages with a series PMOS, 340 to 350 ps at the slow corner. The SR latch is now a driver with a weak keeper, 234 ps.

Regular-threshold StrongARM
   The internal nodes crossed 50 % at 240 to 300 ps at the slow corner. The input pair and cross-coupled NMOS are low-threshold devices with a wider tail.

stbuf pass gate
   A 1/1 um pass gate made stb 11 ps early at the slow corner, and 0.42/0.42 um left the falling edges 64 ps apart. 0.6/1.2 um keeps all four delays within 6 ps at every corner.

Sampler bench kickback
   With in driven through 200 Ohm and vref held by 2 pF, the tail swing kicked only one input and gave a fixed 22 mV offset. The bench drives both inputs through equal impedances.

Channel, model and benches
--------------------------

Channel ladder too slow
   800 sections of 10 ps, each with its own loss networks, took 7.5 minutes and 2.5 GB for a 30 ns pulse. The loss networks are lumped once per 100 ps section with 10 ps LC steps inside, which holds the pulse response within 1 % of the inverse FFT of S21.

Dielectric pole density
   One pole per decade left about 6 % ripple in the loss tangent. The fit uses 1.5 poles per decade.

DRAM pin capacitance doubled
   The DRAM's termination and driver were separate models with 1 pF each, so a pin carrying both had 2 pF. One DRAM pin model holds the 1 pF, the termination and the driver.

Eye window cut at the bit edges
   The first eye measurement looked only inside each bit, so an eye about 1 UI wide raised an error for any start time. The measurement now spans half a UI either side of each bit.

Waveform reader read time as data
   A file with n vectors also fits the single-time-column layout with 2n - 1 names. The reader refuses a file whose alternate columns equal the time axis.

Lane CPU time
   One deck carrying the write and the read took about 30 CPU seconds a nanosecond with both directions' transistors and three channel copies, so a 127-bit run each way would take hours. The lane runs a write deck and a read deck side by side, each with the transistors of its own direction.

Lane read timing at the slow and fast corners
   The lane measures the strobe and DQ path delays with a 4-edge burst at codes 0 and 31 and pairs the k-th edge out with the k-th edge in. At the fast corner the DQ pin, undriven after the burst, rings across VDDQ/2 and adds crossings at the pin and at the receiver, so the pairing fails. At the slow corner the first strobe pulse after the preamble does not appear at the delay line's output at code 31 (the second does), so only one edge is seen. Either way the bench stops before the write and read decks, and the lane has no figures at those corners yet. The measurement has to take its edges inside the burst window and pair them by time, and the lost first pulse at code 31 has to be traced through dqs_rx and dly.
