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

Eye midpoint above VTT
   The pull-up half-slice was about 25 % poly and the pull-down about 55 %, so at its level the pull-up fell further below its VDDQ/2 resistance than the pull-down. The DC midpoint into 60 Ohm to VTT was +8, +3 and +16 mV at tt, ss and ff. The half-slice is now about 70 % poly on both sides, and the midpoint is -1.0, -2.4 and -1.0 mV.

18 Ohm out of reach
   With a mirror ratio of 280 the 18 Ohm code at count 115 asked for 348 half-slices and clamped at 255. The ratio is now 400 and the half-slice 1.4 times stronger (about 2.9 kOhm), so every target from 18 to 50 Ohm fits over counts 50 to 115.

Wide poly doubled the pad capacitance
   0.69 um poly in the new half-slice gave 1.19 pF at the pad. 0.35 um poly brings it to 0.92 pF while driving and 1.07 pF at high impedance, against 0.64 pF before the rebalance. The rest of the increase comes from the wider drains.

predrv bench at a stale code
   The bench drove code 85, the 34 Ohm code before the slice was resized, which left its pad edges set by the driver's RC instead of the gates. The bench drives the slow corner's 34 Ohm codes and still prints code 85 without a row.

Break before make traded against the pad edge
   Widening the pull-up enable stack shortened the slow pad edge but took the gap to 1.6 ps at ff_125C_1v71. The pd0 pull-up stack sets the gap at the fast corners, about 3 ps for each 0.1 um there, and too narrow a stack took the slow cold pad edge to 80.0 ps.

predrv pads after the driver rebalance
   The dummy loads on groups 0 to 2 were still sized for the old 2 um and 0.75 um gates, so those groups ran early and gave 11.1 ps of group skew at the slow corner, and the gap was -4 ps at the crossed fast hot corner. The pads are now (8 - 2^k) times the new unit gate load, which gives about 1 ps of skew, and the enable stacks were retuned for a gap of at least 12.2 ps at all seven corners.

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
   The bias lines carry the gates of the mirror outputs (k = 280 then, 400 now) and settled after ZQ, so a search that waited only for ZQ returned counts 0 and 15. The bench waits for the slower of the measured ZQ and bias-line settling.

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

Arrays slow to switch off
   About 200 pF of mirror gates on pbias at a ratio of 400, with a 1 um park PMOS, left 1.3 uA flowing 2 us after en_cal fell. Wider park devices bring it to 0.21 uA.

Hot fast leakage
   The comparators (2.0 uA) and the two mirrors (1.6 uA) leak 3.65 uA at ff_125C_1v71, so the bound on the current after calibration is 5 uA.

Current limit at the slow cold corner
   At ss_n40C_1v71 a shorted ZQ draws 123.7 uA, 2.06 times the reference, against a window of 168 to 228 uA. The clamp never engages. With ZQ shorted the OTA drives the reference gate to about 80 mV, and the current is whatever the reference PMOS and its cascode carry at full drive (187 uA at typical, 110 uA at ss_n40C_1v71 in the zq_ref bench). A replica loop holding VDDQ/2 across xhigh_po with a PMOS clamp gave 100 uA at ss_n40C_1v71, because the output stack still saturated. A replica that biased itself from its own current did not start. A replica node held at the gate voltage of an NMOS diode near its zero temperature coefficient, a clamp comparing copies of the reference branch and of that limit current, and cascodes four units wide with their bodies on their sources gave 173 to 226 uA at the locked corners and 168.5 uA at ss_n40C_1v71, but 164.1 and 238.7 uA with high and low resistors, because the kit's poly moves by about 15 % between those corners, the width of the window. In the whole run that design stopped the operating point of the model, lane and delay decks converging at ff_n40C_1v89 (gmin and then source stepping failed at the replica's compensation node, the model's strobe gate came out low, and the delay bench ran out of time), so it was taken out. The case is listed as open.

Short NMOS at full drive at the fast cold corner
   At ff_n40C_1v89 Newton from zero does not converge on an nfet_01v8 of L = 0.15 um and W = 1 to 4 um with its gate at VDDQ, even alone with a resistor of 2 kOhm to 2 MOhm from its drain to VDDQ. At L = 0.18 um only W = 4 um failed, and L = 0.25 um and longer, W = 0.5 um and the other six corners of the crossed set converged. In zq_ref the divider and bias footers (Md4, Mb4), the nbias and ncas parks (Mn6, Mn7) and the pull-downs of the calibration NAND (Me5, Me6) are such devices. At L = 0.5 um (8, 4, 12, 12, 2 and 2 um wide), with the starting guesses of Reference operating point by direct Newton, the zq_ref bench found every operating point by direct Newton at all seven corners (commit 8c5f72b), and zcal at four corners and capture and the model at ff_n40C_1v89 met their rows. But the dqs_delay deck at ff_n40C_1v89 then failed dynamic and true gmin and source stepping, and ngspice's 10 us transient fallback left VREF at 0.28 V, so pad_dq never crossed it and every dqs row lost its figure there. The same deck's source stepping completed with the fallback deselected (optran step 0), and with the original zq_ref it completed as before, so the operating point hangs on details of the homotopy and not on one device. The change was taken out, and the NMOS are as they were.

Reference operating point by direct Newton
   zq_ref with its ZQ resistor fails direct Newton at all seven corners of the crossed set. The loop has one operating point, so no start-up circuit applies. In the last iterates ZQ, the reference gate and the sources of the cascoded copies swing by tens to hundreds of volts. A 32/2 um PMOS at the reference gate's voltage with a 32/0.5 um cascode at the 0.14 V tap, into 15 kOhm, already fails at typical, and it converges with the cascode gate at 0 V or at 0.4 V and above. An iteration limit of 5000 did not help. ngspice's nodedamping option cured that pair, but with it the loop still failed at six of the seven corners. A 1 nS shunt on every node (gshunt) brought the loop through at every corner, but not the calibrating state at the two cold corners. Neither was kept. Starting guesses from the typical operating point, scaled to VDDQ (ZQ and the array stand-ins at VDDQ/2, the dbias copy's source node at 0.764 VDDQ and the internal cascode gate nci at 0.602 VDDQ), are kept in the zq_ref bench under ngspice's default sequence. Dynamic gmin stepping now runs in one of its five operating points at tt_025C_1v80, ss_n40C_1v71 and both resistor corners and in none at ss_125C_1v71 and ff_125C_1v71, against two before, and in all five at ff_n40C_1v89 as before, with every figure unchanged (signoff sim zq_ref at the seven corners on commit 5875518).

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

A 25 mV bit after a full-swing bit
   The rx bench read a bit 25 mV about VREF after an opposite full-swing bit as the bit before at every corner with the first dq_rx (4 of 16 at ss_125C_1v71, 3 at tt, 2 at ff). The lone bit is about 393 ps wide about VREF at the pad and crosses VREF about 123 ps later than a full-swing edge. That dq_rx narrowed it to under 300 ps, and the dly copy at code 5 swallows pulses under about 250 ps at typical and 300 ps at ss. A shunt-feedback first inverter left the bit 200 ps wide, and an nfet pair with poly loads and a mirror stage read 2 errors at tt and ss.

   Three resistor-loaded limiting stages and a mirror stage to CMOS read 0 errors at tt and ff and 2 at ss, and their offset was within the row at every corner with every mismatch sample giving a value. At ss the lone bits left that receiver 258 and 299 ps wide. Most of the narrowing (68 of 132 ps) is in the mirror stage, which is asymmetric, so sizing the mirror or its inverter widens one lone polarity and loses the other. Twenty-four gain and bandwidth variants (longer loads, wider pairs, a fourth and a fifth stage, more tail current, up to 1.08 mA) all left 1 or 2 errors, and lone bits of 301 and 309 ps still failed, because the sampler needs the leading edge well over 100 ps ahead of the strobe. The receiver drew 0.76, 0.93 and 1.16 mA at ss, tt and ff (about 0.05 mA before), and its falling edge reached the dly copy 24 to 113 ps later than its rising edge. The lane met every row with it at all three corners, because training on the model absorbed that skew. In the whole run on commit 5c0f4cd, however, the strobe path's rise-fall difference at code 0 at ff_n40C_1v89 went from 17.6 to 20.7 ps, against 20 ps. dq_rx was the only block of the dqs_delay bench that changed, and there it drives the samplers directly, because the bench leaves the dly copy out, so it reaches st through the samplers. The mechanism was not traced further. The resistor-loaded receiver was taken out and the first one is built.

   A first stage degenerated by a resistor bypassed with a capacitor (a zero near 1 GHz) read 0 errors everywhere, but that is an equaliser, which the slice does not have. The row is listed as open.

   rx (see One receiver cell) leaves the lone bits 287 and 285 ps wide at ss_125C_1v71 (312 and 326 ps at tt, 329 and 352 ps at ff), centred on the sampling instant, so the receiver alone reads them. With the delay line of that time the rx bench read 2 errors at ss, both bits swallowed whole by the dly copy at code 5. With the delay line whose loads are spread over every buffer it reads 0 errors at the three corners and at both crossed corners.

Receiver duty cycle
   The first receiver sizing had -94 ps of duty-cycle error. The devices are twice as large and the first inverter is skewed, which gives under 4 ps at every corner.

Sampler NAND latch
   The upper NMOS of each NAND has a channel only when the other input is high, so the latch state loaded the StrongARM outputs unequally. This gave 15 to 30 mV of hysteresis. The outputs are buffered by inverters first.

Sampler NOR latch
   q rising needed three stages with a series PMOS, 340 to 350 ps at the slow corner. The SR latch is now a driver with a weak keeper, 234 ps.

Regular-threshold StrongARM
   The internal nodes crossed 50 % at 240 to 300 ps at the slow corner. The input pair and cross-coupled NMOS are low-threshold devices with a wider tail.

stbuf pass gate
   A 1/1 um pass gate made stb 11 ps early at the slow corner, and 0.42/0.42 um left the falling edges 64 ps apart. 0.6/1.2 um kept all four delays within 6 ps at every corner with the first loads. With the self-timed close and its dummy loads the st-stb skew is 2.8 to 8.0 ps over the seven corners.

Sampler bench kickback
   With in driven through 200 Ohm and vref held by 2 pF, the tail swing kicked only one input and gave a fixed 22 mV offset. The bench drives both inputs through equal impedances.

Delay-line loads twice the needed range
   Four 1.5/1.2 um loads a node gave 1122 to 1223 ps of range where 560 ps was needed. The loaded nodes did not settle within a UI at the slow corner, so a lone 625 ps pulse came out of dly 414 ps wide and the lane lost the first strobe pulse at code 31. The loads are 0.9/1.2 um, which gives 638 to 783 ps of range and keeps the pulse within 4 to 5 % of its width.

Receiver offset as a duty-cycle trim
   The 1.6:1 input pair made an idle pair read low, and a skewed inverter trimmed the duty cycle back. The trim held only at typical (65 ps of rise-fall difference at the slow corner). A symmetric pair behind the old skewed inverter gave +50 and +73 ps. Both were removed, and the first inverter (1.45/1.55 um) trips at the balance level.

Strobe receivers at the slow cold corner
   At ss_n40C_1v71 dqs_rx's first stage swings only 0.71 to 1.02 V for a 300 mV strobe and its second edge never comes, so the delay bench has no figures there. The receivers before the R3-2 change failed the same way, and dq_rx shares the problem. Both self-biased complementary pairs stack three devices on each side, and at a 0.855 V common mode the NMOS half leaves about 5 mV for its tail and enable. Both receivers were replaced by rx (see One receiver cell).

Receiver duty cycle at the fast hot corner
   The symmetric dqs_rx gives 28.5 ps of duty-cycle error at ff_125C_1v71, so the strobe path's rise-fall difference is 31 ps there against 20 ps. dqs_rx was replaced by rx (see One receiver cell).

stbuf counter on the wrong edge
   The counter's clock phases were swapped, so it armed a UI early and the gate tried to close at the third fall, where a race reopened it. The counter is clocked from stb through one inverter, so it advances on stb's falling edges.

Strobe receiver with low-threshold devices
   Low-threshold input devices and tails let dqs_rx switch at ss_n40C_1v71 on a 300 mV strobe, but its duty-cycle error became -42 to -47 ps (clean-source test deck), so it was not built.

Close path too slow
   The self-timed close first ran through the open latch and then the enable gate, 610 ps from stb rise to stb fall at typical, just as the stray edge after the release arrived. The close now drives stb's enable directly with a larger driver, 339 ps at typical and 407 ps at the slow corner.

des4 idle timer
   The first sizing asserted reset 4 ns after the burst and released it after the first capture, so ck4r came a word late. A 2 um long NMOS, a 3 x 3 um MIM capacitor and a 1.5 um precharge device give about 1.3 ns, and the first strobe rise releases the reset directly.

Capture errors at the slow cold corner
   At ss_n40C_1v71 the falling des4 lost bit 3 in 2 to 8 of 40 bits, because its internal clock phases (1.68/0.84 um drivers on 36 pass gates and the timer load) came about 300 ps late against the early close. The phase drivers are 2.52/1.26 um, with 0 errors at all seven corners.

Read gate without margin
   Training kept the latest gate position that captures the first word, which opened the gate about 104 ps before the first strobe rise at typical. The final gate is now one UI earlier where a full data check there is clean (728 ps before the first rise at typical), and stays at the latest position where the earlier one would open before the driven preamble (the slow corner's model).

First read bit after the preamble
   With the trained codes the lane read 1 bit in 127 wrong at tt_025C_1v80 and at ss_125C_1v71. It was bit 0 of a burst that follows two UI of the opposite level on DQ: that bit reached the sampler input only 464 ps wide, and the first strobe rise out of the 2 UI preamble reached st about 90 ps later than the steady edges. The model's read timing run drove the strobe low from its start and averaged the first edge into the steady delay, so training centred the steady edges. The run now starts as between two lane bursts (pins driven, one undriven UI, the preamble), measures the first strobe edge and the first DQ bit apart from the steady ones (+75 to +97 ps and -16 to -41 ps), and training drops the codes that read bit 0 wrong. That gave 0 errors at typical. At ss_125C_1v71 one error stayed: bit 0 as a 0 after 1s reached the sampler 382 ps wide, and the model's run measured only a rising bit 0. A passive network at dqs_rx's inputs brought the first strobe edge within 11 ps but left that error, and it was an equaliser, so it was not built. The model's run at DQS code 31 now carries the inverted burst, so bit 0 is measured in both senses, and training takes the latest start and the earliest end of the two (at ss_125C_1v71 bit 0 ends 147 ps early as a 0 after 1s). Training at that corner then picks code 12 instead of 15, and the lane reads 0 errors in 127 bits there.

   The strobe's lateness was traced by driving the strobe path with the pad pair saved from a lane read deck at typical. The channel makes 54.5 ps of it: after the 2 UI preamble the 8 dB line has pulled the pair to 0.45 V apart against 0.6 V on steady lows, so the first rise crosses late. dqs_rx adds 22 ps, because its self-biased node climbs from 1.09 to 1.25 V over the preamble and starves the PMOS tail (with a clean source its own first-edge memory is -5.9 ps), and dly adds 13 ps at code 17 (1.8 ps at code 0). Larger bias capacitors in dly took 3 ps off, and stronger load drivers nothing. A passive RC network at dqs_rx's inputs brought the first rise within 11 ps of the steady ones and read 0 errors at typical, but it is an equaliser, which the slice does not have, so it was not built.

Strobe loads after the sampler change
   The samplers gained two clock feedthrough capacitors to cancel their input kickback, and the strobe path's rise-fall difference rose to 25.5 and 28.9 ps at typical and the st-stb skew to 15.4 ps at the slow corner. st and stb carried equal loads, so the loads were not the cause. About 40 fF of feedthrough a side slowed stbuf's 6/3 um output inverters, whose weak PMOS made st rise about 20 ps later than it fell, and the 250 ps edges let the samplers' data-dependent kick move the crossings by 3 ps. At the slow corner stbuf's enable latch, set through three stacked 0.6 um NMOS, was still at 0.57 V when the first stb rise came, about 14 ps late. A 7 um output PMOS with a 1.2 um set stack met the rise-fall rows but left the skew at 11.6 ps at the slow corner. The built stages are 14/5 um behind 4/2 um, which gives edges of about 85 ps, a skew of 3.2 to 5.1 ps and a rise-fall difference of at most 18.3 ps at the locked corners. At ss_n40C_1v71 the skew is 10.5 ps (8.0 before), because the pass gate in front of the stb NOR pulls its node low more slowly than the inverter on the st side when cold. That case is listed as open.

First strobe edge and bit 0 by stage
   The model's read timing runs save the pad, the receiver input behind pad_esd, the receiver output and the delay line output of both paths, and the model bench prints the lateness of the first strobe rise and of bit 0's start and end at each stage, against the DRAM's ideal edges. At ss_125C_1v71 (schematic, make plant on commit c8bdcc8) they are, in ps against each stage's steady edges:

   .. list-table::
      :header-rows: 1

      * - Stage
        - First strobe rise
        - End of bit 0 as a 0 after 1s
        - End of bit 0 as a 1 after 0s
      * - DRAM pin
        - +1.8
        - -17.8
        - -18.1
      * - Pad
        - +77.2
        - -65.4
        - -70.3
      * - Receiver input
        - +77.1
        - -65.6
        - -69.9
      * - Receiver output
        - +97.3
        - -93.0
        - -58.8
      * - Delay line output
        - +101.9
        - -165.2
        - -56.1
      * - st
        - +93.9
        -
        -

   The line makes most of the strobe's lateness. After the 2 UI preamble the 8 dB line has pulled the pair further apart than a steady low does, so the first rise reaches the pad 75 ps late. dqs_rx adds 20 ps, dly 5 ps at code 0, and stbuf takes 8 ps off. Bit 0 as a 0 after 1s loses 18 ps at the DRAM pin, 48 ps in the line, nothing in pad_esd, 27 ps in dq_rx and 72 ps in the DQ path's delay line at code 5, which narrows a lone low pulse (R5-3). As a 1 after 0s the delay line takes nothing off its end. The typical and fast corners split the same way (first rise +76.8 and +76.6 ps at the pad, +106.7 and +82.3 ps at st, bit 0's end as a 0 -136.5 and -95.7 ps at the delay line output).

   ODT timing was tried on copies of the slow corner's timing decks, with ODT switched on at a given time instead of held on. Turned on 2 UI before the preamble reaches the pad, the first rise came 102.2 ps late at st and bit 0's start as a 0 came 41 ps late at the delay line output (12 ps held on), with the same 4 passing codes. Turned on as the preamble reaches the pad, the first rise came 135.2 ps late and 3 codes passed (0.12 UI). The pad settles within about 100 ps either way, and the receivers' history makes the difference, so ODT must be on well before the preamble. The logic turns ODT on one word clock after the read's first gate word. With ODT at the pad about 0.5 ns after its register, that is about (gate_ui - 5) UI before the preamble reaches the pad at ss, 6.4 ns at the trained gate of 15, so the logic's timing costs under 8 ps wherever gate_ui is 8 or more. A shorter read round trip would need ODT turned on a word earlier.

   The DQ path's delay line at code 0 instead of 5 (the DQ code is a register field) took bit 0's end as a 0 to -157.8 ps at the delay line output and gave 5 passing codes (6 to 10, 0.20 UI) against 4. The model's timing runs hold the gate open throughout, so the gate's placement does not enter these figures. The trained gate opens about 0.2 ns into the preamble at st, 1.0 ns before the first rise. No circuit was changed here. What remained lay in the line, in both receivers (R5-1, R5-2) and in the DQ path's delay line (R5-3).

   The same bench was run on a scratch merge of this model with the receiver of R5-1 (commit a3cd305) and the delay line of R5-3 (commit e173382) onto commit 8e430ef, at the three locked corners (signoff sim signoff/ginzq.toml model). The receiver then adds 2 ps to the strobe's first rise and 3 ps to bit 0's early end, and the delay line 1 and 13 ps. At ss and tt bit 0 ends 63 ps early and the first rise comes 72 and 76 ps late, and the read window is 10 codes of 31.6 ps at ss (0.51 UI), 12 codes at tt (0.48 UI) and 15 codes at ff (0.48 UI). What is left is mostly the line's own.

   With the built receiver, delay line and strobe output stages (make plant on commit 4c11981, schematic characterisation), bit 0 as a 0 after 1s ends 65, 62 and 68 ps early and the first strobe rise comes 78, 73 and 77 ps late at tt, ss and ff, and the read window is 0.438, 0.507 and 0.451 UI, above both the 0.25 UI row and the 0.4 UI stretch row.
One receiver cell
   rx replaces dq_rx and dqs_rx: an LVT NMOS pair with poly loads and a tail mirrored from dbias, a second NMOS stage with poly loads, two equal mirror stages with swapped inputs, a NAND on each mirror output with a cross-coupled inverter pair between them, and an output inverter. The enable switches the mirror gate. The failures below were met on the way, on a clean-source test deck (pads, zq_ref's dbias and a dly-input load) unless a bench is named.

Mirror output into an inverter off centre
   The first conversion took one mirror stage's output through a 2/1 um inverter, which gave -44 ps of duty-cycle error at typical on a 300 mV strobe. A mirror output swings from the tail node (0.35 to 0.46 V) to VDDQ, and the inverter tripped well below the middle, so one input edge waited on the slow end of the fall. Cross-coupled 1/0.5 um inverters between the two stages' gate outputs and a 5/2 um first gate, which trips at mid-swing, bring the cell's own error to -9 to +5 ps at the five corners of the deck.

Disabling by pulling a mirror output low
   With the tails off, the second stage's loads hold the mirror pairs' gates at VDDQ, so a pull-down on a mirror output drew 150 to 600 uA through the pair and the mirror PMOS, and with both outputs low the cross-coupled inverters fought and left out undefined at two corners. The disabled cell now pulls the other stage's output high, which has no path to VSS, and a NAND on en forces the first gate's output high, so out is low and the cell draws under 2 uA.

Bias and mirror headroom at the slow cold corner
   The first bias copy used dly's 8 um PMOS diode. At ss_n40C_1v71 that left the copy of the dbias diode with 0.34 V across it, in triode, and the tails at 314 uA against 480 uA. The mirror pairs had 0.09 V across them, because the second stage's common mode sat at 1.46 V while the PMOS diode took 1.16 V. A 16 um diode, 8 um tail units and a 0.27 V drop shared above the second stage's loads (RCM) put every device in saturation there. The cell's duty-cycle error at that corner fell from 16 to 5 ps and a lone 25 mV bit leaves it 330 ps wide instead of 246 ps.

Wider pairs for more gain
   A 60 um input pair, or a 12 to 16 um second pair, raised the gain but loaded the stage before, so a lone 25 mV bit came out narrower (214 ps at ss with the 16 um second pair) or not at all. A sixty-point grid of tail currents, loads and widths at ss widened the lone bits by at most 10 ps for 6 % more current, so the 20 and 6 um pairs stay.

Strobe path at the slow cold corner with rx
   With a 4/2 um output inverter rx gave the strobe path a rise-fall difference of 16.2 ps at code 0 and 20.2 ps at code 31 at ss_n40C_1v71. rx itself contributed 1.6 ps there, dly -2.9 and 3.7 ps, and stbuf 17.5 and 14.7 ps (the same cold pass gate as in Capture errors at the slow cold corner). A 4.4 um output PMOS moves rx's own rise-less-fall by about -5 ps at every corner, which gives 7.8 and 13.6 ps at that corner. rx's own rise-less-fall in the delay bench is then -2.3 to -14.7 ps over the locked and crossed fast and slow corners, and the path's rise-fall difference at most 14.2 ps. A 5 um PMOS moved it by -10 to -13 ps on the test deck, too far at the fast cold corner.

Receiver operating point through a short transient
   With source stepping in place of gmin stepping (gminsteps=0), the rx bench at ff_n40C_1v89 failed its source stepping, and ngspice completed the operating point with its 10 us transient. That left the board's 100 nF VREF capacitor at 0.80 V instead of 0.945 V, so the offset bisection read high even at -32 mV and the DQ path's rise-fall difference read -98 ps instead of -42 ps, with no error printed. zq_ref alone does not converge by direct Newton at any of the five corners, so the bench keeps ngspice's default sequence, takes its levels from the sources instead of a standalone operating point (whose failure voided 7 of 30 samples at ff), and voids a run whose VREF is more than 1 mV off at the start of any transient.

Receiver operating point with the reference guesses
   With the guesses of Reference operating point by direct Newton on ZQ and the two zq_ref nodes, the rx bench reaches all seven of its operating points by direct Newton at tt_025C_1v80, ff_125C_1v71 and both resistor corners (at tt it used dynamic gmin stepping in all seven before), and its figures are unchanged (at tt DQ path 1467.1 ps, rise-fall -31.1 ps, offset 1 mV, signoff sim rx --samples 0 at the seven corners on commit 5875518). With mismatch at typical, 13 of the 30 samples still need dynamic gmin stepping, every sample gives an offset, and rx_offset is unchanged at -13.29 to 18.09 mV (mean +-3 sigma). It still needs dynamic gmin stepping in six of seven at ss_125C_1v71 and in all seven at ff_n40C_1v89 and ss_n40C_1v71 (true gmin stepping in six at ss_n40C_1v71). At the cold corners the unconverged nodes are in rx's second and mirror stages, dly's chain and code decode, and both samplers. With dly's 0.15 um NMOS lengthened, only as a test, dly's nodes dropped out at ff_n40C_1v89 and rx's gates and the samplers remained. Sixty further guesses on the nodes of rx and dly that sit at the same level for either starting pad level (bias lines, starved sources, load plates and the code decode) still left rx's stages, dly's first stages and the samplers unconverged at both cold corners, and the transients start from either level, so no single set of guesses fits the chain. The rx bench keeps ngspice's default sequence and its VREF check. The model's read timing decks at ff_n40C_1v89 (DQS codes 0 and 31) still fail dynamic and true gmin stepping and source stepping, and with the zq_ref guesses added by hand the last source step stalls on the third node of both dly copies, so the bench still settles them for 1 ms from zero (signoff sim model with the 0.5 um NMOS of Short NMOS at full drive at the fast cold corner, whose rows other than the unbuilt wake were met).

Thermometer decode in the delay line
   A data pulse under about 300 ps was lost in the DQ path's dly copy at code 5 at ss_125C_1v71, which gave rx_overdrive its errors. The decode filled buffer 0 with four loads on both of its nodes before buffer 1 took one, every stage was starved on both edges, and a node with four loads ramped for about 200 ps. On a deck of dly alone, fed by two inverters, a lone 250 ps pulse came out of that line at codes 5 and 31 with no edge at all, and at code 0 a 297 ps pulse kept 73.5 % of its width. The decode now writes code k as 8q + r and puts q loads on every buffer (two on one load net from code4, one from code3) and one more on buffers 0 to r - 1, from a seven-output decode of code[2:0], so no node carries more than one load more than another. A plain inverter follows each loaded pair, so a short pulse meets at most two slow nodes in a row. That inverter sees a rising node in even buffers and a falling one in odd buffers, so its threshold error cancels. Identical loads on a node are one instance with m, and the line has 170 devices instead of 438.

Short pulses narrowed in the starved stages
   With the new decode and the first sizes (sources of 8 x 60 uA, 8/3 um switches, 2.5/1 um restoring inverters) a lone 250 ps pulse was lost even at code 0 at ss. Each starved stage whose output pulse is positive took 7 to 13 ps off it and each negative one added 1 to 4 ps, so the pulse lost about 10 ps a buffer and vanished after five. Bias capacitors of 40 x 40 um changed nothing, smaller current sources made it worse, and pmos twins on the loads, which make a node's load the same below and above mid-rail, left code 5 at 87 %. Sources of 32 x 60 uA, 6/3 um switches and 4/2 um restoring inverters keep 95 % at code 5 at ss and 104 % at ff in dqs_delay (commit 30546e0), with 1.6/1.2 um loads for 605 ps of range at ff.

Short pulse at code 31
   At code 31 every node carries four loads, about 110 ps of delay a node at ss, and a lone 250 ps pulse is still lost there (0 % kept at ss and 0 % at tt, 87.4 % at ff in dqs_delay on commit 30546e0). The range at ss is about 1.6 times that at ff, because at ss the switches, not the sources, set the current, so at ss each node carries the load of about 960 ps of range. Tried on the deck of dly alone at ss: 32 loaded nodes in 8 buffers of two pairs with half loads (97 % at code 5 and 97 % at code 31 at ff, but lost at code 31 at ss, and 2.2 ns of delay at code 0), 8/5 um switches (still lost, and 445 ps of range at ff), and a 3 um restoring pmos (88 % of a 350 ps pulse). The built line keeps 88 % of a 350 ps pulse and 96 % of a 400 ps one at code 31 at ss. The row is listed as open.

Short pulse at code 31 on the delay line alone
   A further round of sizes and structures was tried on a deck of dly alone: two inverters in front, dbias from zq_ref, the code held at 5 or 31 and a lone high 250 ps pulse, on the generator of commit 7b7b65e with the changes named below. None kept 90 % at code 31 at ss_125C_1v71. On that deck the built line keeps 0, 0 and 81.2 % at code 31 at ss, tt and ff_n40C_1v89 (the bench, which steps the codes, reads 87.3 % at ff).

   At ss the first node of buffer 0 falls 110 ps and rises 80 ps after its input, so it takes 30 ps off the pulse. The second node, driven by that slow ramp, rises in 110 ps and falls in 140 ps from a settled start and would give the 30 ps back, but within the pulse it peaks at 1.41 V of 1.71 V, so its fall starts early and falls in 110 ps. The second node of buffer 1 then bottoms at 0.53 V, and the pulse is gone in buffer 2. At ff every node swings fully, but buffers with a high output pulse take 20 to 35 ps off it and the others add 10 to 20 ps, so the pulse loses about 40 ps over the line. With every load's channel net tied to ground in the netlist the line kept 80.9 % at ff, so bounce on the load nets is not the cause. The off loads carry about a third of an on load's capacitance, because with negligible loads the code 0 delay at ss is 952 ps against 1302 ps.

   .. list-table::
      :header-rows: 1

      * - Change
        - Kept at code 31 (ss, tt, ff)
        - Range (ss, ff)
        - Other figures
      * - Switches of 12/6 um
        - 0, 74.8, 95.1 %
        - 565, 363 ps
        -
      * - Pmos switch of 12 um
        - 0, 0, 89.1 %
        - 811, 514 ps
        -
      * - Nmos switch of 5 um
        - 0, 27.6, 88.0 %
        - 779, 485 ps
        -
      * - Nmos switch of 6 um, nmos sources of 48 x 60 uA
        - 0, 64.9, 90.7 %
        - 701, 432 ps
        -
      * - Sources of 8 x 60 uA setting the current, 0.8/1.2 um loads
        - 0, not run, 0 %
        - 760, 621 ps
        - 59 % at code 5 at ss
      * - Sources of 12 x 60 uA, 0.6/1.2 um loads
        - 0, 86.0, 93.8 %
        - 459, 322 ps
        -
      * - Sources of 16 x 60 uA, switches of 16/6 um, 1.0/1.2 um loads
        - 0, 0, 63.6 %
        - 446, 363 ps
        - 0 % at code 5 at ss
      * - A restoring inverter after every loaded node, three a buffer
        - 0, 0, 85.8 %
        - 880, 539 ps
        - 1.90 ns at code 0 at ss
      * - The same with an nmos switch of 6 um and nmos sources of 48 x 60 uA
        - 77.9, 95.8, 101.8 %
        - 671, 408 ps
        - a lone low pulse keeps 62.6 % at code 5 at ss and is lost at code 31 at ss and tt
      * - Nmos and pmos twin loads of 1.0/1.2 um, pmos switch of 9 um
        - 0, 0, 87.6 %
        - 909, 554 ps
        -
      * - Pmos loads only
        - 0, 76.7, 95.3 %
        - 710, 418 ps
        -
      * - 32 loaded nodes, four starved stages and two restoring inverters a buffer, 0.8/1.2 um loads
        - 0, 89.1, 97.0 %
        - 989, 626 ps
        - 2.21 ns at code 0 at ss
      * - The same with an nmos switch of 4.5 um and nmos sources of 40 x 60 uA
        - 50.7, 92.7, 98.1 %
        - 817, 490 ps
        - a lone low pulse keeps 39.9, 88.5 and 94.3 % at code 31; 2.16 ns at code 0 at ss
      * - Restoring pmos of 3 um, or of 6 um
        - 0, 0, 84.1 %, or 0, 0, 77.1 %
        - 980, 620 ps, or 972, 616 ps
        -

   Every change that kept more of the pulse did so by giving up range at ff or by widening one polarity of pulse at the cost of the other, and none held at ss. With 16 loaded nodes a node at code 31 at ss takes about 110 ps, of which its four loads make about 63 ps, while the built line's nodes at ff, at 60 to 90 ps, already lose 13 to 19 % of the pulse. Spreading the range over 32 nodes adds about 0.9 ns at code 0 at ss, and then the code 31 delay of dly alone at ss (about 3.2 ns) no longer fits the bench's 5 ns slot. The row needs a line in which a short pulse meets few slow nodes, such as a coarse choice among taps of unloaded stages with a short loaded section for the fine steps. The architecture's description of dly does not provide for that, so it was not built, and the row stays open.

   A lone low 250 ps pulse fares worse than a high one in the built line. On the same deck it keeps 86.2, 93.7 and 96.5 % at code 5 at ss, tt and ff, is lost at code 31 at ss and tt and keeps 70.2 % at ff. The row drives a high pulse only.

Strobe fall on a data edge at code 0
   On the read path as built, the strobe path's rise-fall difference at code 0 was 28.3 ps at ss_125C_1v71 and 22.6 ps at tt_025C_1v80 against 20 ps (15.8 ps at ff_n40C_1v89, 0.5 to 12.7 ps at code 31, dqs_delay on commit 9d86215). stbuf's share at ss was -17.5 ps at code 0 and -0.6 ps at code 31. At code 0 st reaches the samplers about 73 ps after the dq copy's edge, and the measured fall of st meets a rising dq bit (data 1001) while the measured rise meets no dq edge.

   The cause is the sampler's clock feedthrough capacitor from its clock to its data input. A rising dqd pushes st up through it while st falls, and pushes stb up while stb rises. The bench deck at ss, trimmed to the code 0 slot (tran to 15 ns), read a stbuf share of -16.0 ps (st rise 279.5 ps, fall 295.5 ps, stb rise 266.3 ps) and a path difference of -28.0 ps. The same deck with the dq source held low read -1.7 ps (st fall 280.4 ps, stb rise 278.3 ps) and -11.6 ps.

   The output stages of st and stb were made stiffer, so the same charge moves their edges less. Attempts on the trimmed deck at ss, as stbuf share at code 0 and path difference:

   .. list-table::
      :header-rows: 1

      * - Output stage behind its driver
        - stbuf at code 0
        - Path at code 0
        - Path at code 31
      * - 14/5 um behind 4/2 um (before)
        - -16.0 ps
        - -28.0 ps
        - -0.5 ps
      * - 28/10 um behind 4/2 um
        - -9.7 ps
        - -21.3 ps
        - not run
      * - 28/10 um behind 8/4 um
        - +15.1 ps
        - +3.1 ps
        - not run
      * - 42/15 um behind 12/6 um
        - +33.0 ps
        - +21.8 ps
        - not run
      * - 28/10 um behind 6/3 um (built)
        - +5.8 ps
        - -6.3 ps
        - +12.4 ps

   The data edge now moves stbuf's share by about 6 ps. A larger driver stage makes st rise later, because the stacked PMOS of the NOR in front of it charges the larger gates slowly, and 6/3 um puts that skew against the remaining kick. The full bench on commit d684da2 gives 6.7 ps at code 0 and 12.3 ps at code 31 at ss_125C_1v71, with steps of 18.1 to 39.4 ps, 967 ps of range and a pulse error of 0.33 %. At tt_025C_1v80 it gives 6.7 ps at code 0 and 3.6 ps at code 31 (steps of 18.7 to 31.9 ps, 761 ps of range). At ff_n40C_1v89 it gives 5.9 ps and 1.4 ps (steps of 12.8 to 29.0 ps, 612 ps of range), so the row is met at the three locked corners. capture at ss_125C_1v71 reads a skew of 5 ps, no bit errors and 2407 ps of ck4 low time.

Strobe rise-fall at code 31 at the slow cold corner
   On the read path as built, the strobe path's rise less fall at ss_n40C_1v71 is +4.5 ps at code 0 and +22.3 ps at code 31, against 20 ps (dqs_delay on commit 7b7b65e). stbuf makes +24.1 and +23.9 ps of it, rx -4.4 ps, and dly -15.2 and +2.7 ps. On the deck of dly alone the line's own rise less fall at that corner is -11.4 ps at code 0, -6.2 ps at code 16, +3.4 ps at code 24 and +0.8 ps at code 31. Codes 0 and 7, and codes 24 and 31, differ by under 3 ps, so the change follows the loads on every node and not the decode's extra loads. With the measured pulse 4 UI wide after 3 UI low, instead of 1 UI each, the line reads -10.5 and -7.2 ps at codes 0 and 31, so most of the change comes from the pulse one UI earlier, from which the loaded nodes have not settled.

   A 5 um pmos in dly's output inverter instead of 4 um (commit 3ab2907) met the row at that corner and held every other dqs_delay row except the short pulse at the corners run:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Rise less fall at code 0
        - Rise less fall at code 31
        - DQ path rise less fall
        - Short pulse kept at code 5, code 31
      * - ss_125C_1v71
        - -13.8 ps
        - +2.3 ps
        - -37.1 ps
        - 98.6, 0 %
      * - tt_025C_1v80
        - -14.5 ps
        - -12.3 ps
        - -35.1 ps
        - 104.0, 0 %
      * - ff_n40C_1v89
        - -9.5 ps
        - -6.2 ps
        - -34.1 ps
        - 106.2, 89.9 %
      * - ss_n40C_1v71
        - -3.5 ps
        - +11.3 ps
        - -35.0 ps
        - 105.4, 0 %
      * - ff_125C_1v71
        - -12.4 ps
        - -18.0 ps
        - -34.5 ps
        - 103.0, 0 %
      * - tt_025C_1v80_rchigh
        - -14.0 ps
        - -12.1 ps
        - -34.2 ps
        - 104.0, 0 %

   The same pmos moved the DQ path's rise less fall at ss_n40C_1v71 from -16.3 to -35.0 ps, because the DQ copy of dly drives the samplers directly. In the rx bench at ss_125C_1v71 the DQ path's skew went from -25.4 to -41.7 ps (rx_overdrive stayed at 0 errors). A lone low data bit at the samplers is then 16 to 19 ps narrower, and bit 0 as a 0 after 1s already ends early there (R5-6). A 4.5 um pmos gave 17.4 ps at code 31 and -26.2 ps on the DQ path at ss_n40C_1v71, and 10.7 and 7.1 ps at codes 0 and 31 at ss_125C_1v71 (on a copy of commit 3ab2907 with that width). Neither was kept. stbuf's share at code 31 at this corner is about twice its share elsewhere (+10.0 to +12.5 ps at the other corners of the table), so the fix belongs there, and the row stays open.

   stbuf's share is larger at the cold corner because of the gating NOR in front of the st driver. st rises through the NOR's two stacked 3 um PMOS, which charge the gates of the 6/3 um driver, and falls through one 1 um NMOS. On the bench deck trimmed to the code 0 slot (tran to 15 ns) that stage took 110 ps to rise and 60 ps to fall at ss_n40C_1v71, against 81 and 54 ps at tt_025C_1v80 and 93 and 76 ps at ss_125C_1v71. At -40 C and 1.71 V the PMOS threshold leaves the stack little overdrive, and the NOR switches at 0.79 V and the 6/3 um inverter at 0.76 V instead of 0.855 V, so a falling input reaches the NOR's threshold late. The stb side has the same stages, so stb's rise is late by the same amount and the st-stb skew stays small.

   The drivers of st and stb were made 5.4/2.7 um, so the stack charges less gate. A lighter driver acts about twice as strongly at the cold corner as at typical, because the stage that it lightens is slow only there. A wider NOR stack moves every corner by nearly the same amount. Attempts on the trimmed deck (commit 002569e with the widths changed in its netlist), as stbuf's share at code 0:

   .. list-table::
      :header-rows: 1

      * - NOR stack and driver
        - ss_n40C_1v71
        - tt_025C_1v80
        - ss_125C_1v71
      * - 3 um, 6/3 um (before)
        - +21.7 ps
        - +10.3 ps
        - +5.5 ps
      * - 3.2 um, 6/3 um
        - +11.4 ps
        - not run
        - not run
      * - 3.3 um, 6/3 um
        - +6.7 ps
        - -0.4 ps
        - -6.8 ps
      * - 3.5 um, 6/3 um
        - -1.9 ps
        - -8.3 ps
        - not run
      * - 4.5 um, 6/3 um
        - -35.6 ps
        - not run
        - not run
      * - 3 um, 7/3.5 um
        - +34.2 ps
        - +16.4 ps
        - not run
      * - 3 um, 5/2.5 um
        - +7.4 ps
        - +2.3 ps
        - -1.8 ps

   The 3.3 um stack would have taken the typical corner's path to about -18 ps at code 0 (-17.5 ps on the trimmed deck), and 5/2.5 um to about -15 ps. The built 5.4/2.7 um drivers give the figures below (dqs_delay on the read path as built, schematic, commit 7596806). Before the change the bench read +4.5 and +22.3 ps at ss_n40C_1v71 (commit 002569e).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Rise less fall at code 0
        - Rise less fall at code 31
        - stbuf at code 0, code 31
        - DQ path rise less fall
      * - ss_n40C_1v71
        - -3.8 ps
        - +14.1 ps
        - +16.2, +15.9 ps
        - -16.4 ps
      * - tt_025C_1v80
        - -12.1 ps
        - -7.9 ps
        - +4.4, +8.9 ps
        - -22.4 ps
      * - ss_125C_1v71
        - -10.9 ps
        - +7.9 ps
        - 0.0, +7.6 ps
        - -20.4 ps
      * - ff_n40C_1v89
        - -9.2 ps
        - -4.7 ps
        - +12.3, +14.7 ps
        - -24.3 ps
      * - ff_125C_1v71
        - -9.5 ps
        - -10.7 ps
        - +5.7, +10.0 ps
        - -23.7 ps
      * - tt_025C_1v80_rchigh
        - -13.8 ps
        - -8.6 ps
        - +4.8, +9.5 ps
        - -20.8 ps

   Steps, range and the pulse error hold at every corner run (largest step 39.7 ps, smallest 12.5 ps, range 609.9 ps or more, pulse error -0.95 to +1.01 %), and the short pulse is as before. tt_025C_1v80_rclow was not run. The strobe delay from dly's output to st at code 0 grows by 2.1 ps at ss_n40C_1v71, 2.9 ps at tt_025C_1v80, 3.3 ps at ss_125C_1v71 and 0.9 ps at ff_n40C_1v89 (the bench against the trimmed deck before the change, whose code 0 slot is the same run). capture reads a st-stb skew of 5 ps at ss_125C_1v71 (5 ps before) and 9.3 ps at ss_n40C_1v71 (9.1 ps before), with no bit errors (commits 7596806 and 002569e), and 3.4 and 3.5 ps at tt_025C_1v80 and ff_n40C_1v89 (not run before the change). The row at the cold corner is met.

Delay bench on a longer time step
   With the gate word's clocks stopped and the spare lines gone, the delay bench was tried at tt_025C_1v80 on its first 30 ns (codes 0 to 3) with a largest time step of 50 ps instead of 20 ps (the deck of commit 5ff9a87 with its transient cut, signoff sim, schematic with the extracted sampler and strobe buffer). It saved 8 % of the CPU time (92.7 against 101.4 s), but the width on st of the first pulse after the preamble moved by up to 10 ps against a reference run with reltol 1e-4 and steps of 5 ps, where the 20 ps run stays within 1.2 ps. Every edge of the 50 ps run came 20 to 33 ps later than the reference's, against 11 to 16 ps at 20 ps, and the steps between codes and the rise-fall differences stayed within about 3.5 ps of the reference in both. ngspice's device bypass saved nothing (102.1 s). The bench keeps its step of 20 ps and the default tolerances, with which the locked figures were taken.

   Note that at 20 ps the figures carry a few ps of the solver's own scatter. Stopping the clocks and removing the spare lines moved st edges on the cut by up to 3.5 ps, and dqd, which neither reaches, by up to 4.1 ps, so such moves come from the time points and not from the circuit. Over the whole sweep the faster deck takes about 20 % fewer time points, and against the deck before it the delay of single codes moved by -4.4 to +8.4 ps and their rise-fall difference by up to 9.1 ps (code 19 at ff_n40C_1v89), in both directions and with no pattern over the codes. dqs_rise_fall_code0 at ff_n40C_1v89 went from 13.7 to 8.39 ps that way (signoff sim at the locked and crossed corners on the decks of commits d3b88e9 and 5ff9a87).

Stand-in for the dq pad's termination
   On the same 30 ns cut the dq pad's term_pad, which is static in ODT, was replaced by 120 Ohm to VDDQ and to ground behind its pad_esd. The run took as many time points and no less CPU time (116.0 against 101.4 s beside other runs), and the data edges at the samplers came 24 to 27 ps early, because the driver's pad capacitance was gone, while st moved by up to 1.9 ps. The bench keeps the dq pad, rx and dly copy as built, since their data edges meet the strobe at the samplers at code 0.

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

Lane read timing at the slow and fast corners (first lane)
   The lane measures the strobe and DQ path delays with a 4-edge burst at codes 0 and 31 and pairs the k-th edge out with the k-th edge in. At the fast corner the DQ pin, undriven after the burst, rings across VDDQ/2 and adds crossings at the pin and at the receiver, so the pairing fails. At the slow corner the first strobe pulse after the preamble does not appear at the delay line's output at code 31 (the second does), so only one edge is seen. Either way the bench stops before the write and read decks, and the lane has no figures at those corners yet. The measurement has to take its edges inside the burst window and pair them by time, and the lost first pulse at code 31 has to be traced through dqs_rx and dly.

Lane read timing at the slow and fast corners (mended)
   The read-timing decks that paired edges at codes 0 and 31 are gone. The lane takes its DQS code and gate from the logic's training on the model of its corner, and the first pulse at code 31 is no longer lost (R3-1).

Lane operating point
   Dynamic gmin stepping, true gmin stepping and then source stepping took about 7000 Newton iterations, 28 % of a read deck's time at the fast corner. The decks skip gmin stepping, and source stepping finds the point in 1100 to 3000 iterations.

Lane read decks started with VREF at 0.28 V
   At ff_n40C_1v89 and ss_125C_1v71 both lane read decks fail source stepping, and ngspice's transient fallback, which runs 10 us from zero, left VREF's 100 nF board capacitor at 0.277 V instead of 0.945 V at ff and 0.288 V instead of 0.855 V at ss (a 1 ns run of an earlier lane's read deck at ff, saving VREF, and the log of the whole run on commit 28ee97d at ss). The DQ receiver then switched about its own input pair's threshold instead of VREF, and the read still gave 0 errors in 127 bits, so the lane's read figures at ss and ff in earlier runs were not the product's read. A rerun of such a deck settled for 1 ms from zero, as the model's read decks are, read VREF right and 0 errors at ff (signoff sim lane on commit d203101, 9.4 CPU s a simulated ns for each read deck with both runs counted), but at ss it stopped at its first time point on a pad's ESD diode, so the whole run on commit 28ee97d lost the lane at ss. An initial condition holding VREF and its board node at VDDQ/2 through the operating point started VREF at 0.9415 V at ff, 3.5 mV low, and at ss the transient fallback had not finished after 20 minutes (whole run on commit ea933fb, stopped). The read decks now take the board's VREF as a source at VDDQ/2 behind the same 50 Ohm, which is what the divider with its 100 nF is over a burst, and the write deck keeps the divider on the metered VDDQ. A read deck that starts with VREF more than 1 mV off VDDQ/2 fails. The dqs_delay bench's operating point completes by source stepping at every corner, and its runs now also fail when VREF starts off.

Lane read decks slowed by the board reference source
   In the whole run on commit aae75e8 the lane's read decks at tt_025C_1v80 and ss_125C_1v71, whose board VREF was a source at VDDQ/2, were still running after 47 CPU minutes each, against about 5 before, while those at ff_n40C_1v89 took 4.5 CPU s a simulated ns as before. Under signoff's ngspice settings the same tt deck with the divider and 100 nF finished in 256 s, and with the source it was still running after 290 s, so the source is the cause there. A divider with 1 nF, which the 10 us fallback would settle, left the slow corner's fallback unfinished after 4.5 minutes and was not built. The cause: with the source, the read decks' own source stepping also failed at tt, and ngspice's 10 us transient fallback, which finishes in about 45 s at ff_n40C_1v89, had not finished after 10 minutes at tt and ss (the read deck's netlist with a 50 ps transient, run alone on the copies of that whole run's decks). A plain op of the same netlist converged at each corner once gmin stepping was allowed in its spice3 form, which steps gmin on the diagonal in ten fixed steps and does not touch the poly resistors' expressions as dynamic gmin stepping does: at ss by that gmin stepping in 9 s, at tt by source stepping after it in 19 s, and at ff by the transient fallback in 44 s. Handed over as nodesets on every node that no source drives, that point let the read deck's transient reach its own operating point by direct Newton at tt and ss, and the whole deck finished in 227 s at tt and 199 s at ss. Nodesets on the bias nodes of zq_ref alone (twelve, as fractions of VDDQ) did not: source stepping still failed and the fallback stalled, and the first 500 or 1000 of the saved nodes did no better. A nodeset at a node that a PWL source drives made ngspice stop with 'out of memory', so those nodes are left out. The read decks now run that DC operating point first (read0_op, read1_op, written out with wrnodev) and start from it. At ff_n40C_1v89 the transient's operating point still falls back to the 10 us transient, which the VREF source survives.

Model bench shadowed the model package
   A bench script named model.py in benches/ took the place of the model package wherever benches/ comes first on the path. The bench is benches/model_bench.py.

Strobe range over 2 UI
   At the slow corner the 32-code range of the old delay line was 1232 ps, and the first pulse at code 31 was lost, so pairing edges in order gave a range of 815 ps. The model pairs edges from the burst's last one backwards.

Delay bench cost
   32 runs of 7.2 ns at a 10 ps step with both dly copies passed 30 minutes at the fast corner under the load of the whole run. The bench steps at 20 ps, ends each code's run after its last measured edge and leaves the DQ path's dly copy out, which brings it to 6 to 8 CPU minutes a corner.

Model edge limited to one UI
   The model fitted one raised-cosine edge to each code's 20-80 % time, measured in a 2 ns window and capped at 600 ps. A two-step edge (fast groups, then a slow one) was reduced to its 20-80 % time, and an edge longer than a UI would have stopped the bench. The model now takes the pull-up fraction sample by sample from the pre-driver and driver transient into 50 Ohm, gives each edge 3.9 ns and stops if it has not settled within 3 %, and superposes the edges at every bit boundary.

Pre-driver group fault and the model rows
   The fault that sizes group 7's pre-driver chains as group 0's is caught by predrv_group_skew, but it moves no model write-eye row. Group 7 (weight 128) is needed only below about 19 Ohm, and the 34 Ohm and ODT codes at the locked corners (72 to 106 and 20 to 30) never turn it on. With the fault the model's write eye at ss_125C_1v71 is 396.2 mV (394.8 mV without). Three attempts were made: the whole-group patch, the faithful edge model above, and group 6 (the largest group every 34 Ohm code uses) sized as the smallest, which gave 369.9 mV at ss_125C_1v71 from a hand-run edge transient, still above the 350 mV row. The fault was taken out, and a slip in drv now moves the model row (see Driver slips and the model's write eye).

Driver slips and the model's write eye
   A slip in drv is not seen by calibration, which balances zcal_pu's replica, so it reaches the model only through the driver's measured curves and edges. At ss_125C_1v71 the write eye tolerates a pull-up of about 48 Ohm, so a slip must take away about half of the strength of the groups that the 34 Ohm codes use before the row fails. Every pull-up transistor entered at its finger width (W = 2.5 with nf = 2) gave 47.9, 48.0 and 49.3 Ohm at the 34 Ohm code and model write eyes of 350.4, 376.9 and 403.2 mV at ss_125C_1v71, tt_025C_1v80 and ff_n40C_1v89, against 394.8, 420.1 and 440.0 mV without it, so the row still passed. Group 6's select label joined to group 7's net left group 6 with no current, and the bench stopped at ss_125C_1v71 on its check that each group drives current mid-swing, which is no catch. Group 6's poly entered at L = 10 instead of 1.0 gave 69.5, 80.5 and 100.7 Ohm and 228.4, 191.2 and 129.2 mV at the same corners, and it is the planted fault for the row. All figures are from the model bench (signoff sim signoff/ginzq.toml model, one corner a run) on copies of commit 22fd712 with each patch applied and the netlists remade.

Strobe gate at the model's operating point
   With the serialiser clocks held at the operating point, the model's timing run at ff_n40C_1v89 found the gate low once the pins started undriven, so st never toggled. The deck sets the gate node high as a nodeset, and the bench stops if the gate falls below VDD/2. Since stbuf's output stages were enlarged, dynamic and true gmin stepping fail in that deck at ff_n40C_1v89 and ngspice falls back to source stepping, which ignores the nodeset and leaves the gate at 0 (an operating point alone takes about 2 minutes there). A 10 GOhm shunt on every node let source stepping end with the gate high, and a 1 TOhm shunt or a raised iteration limit did not converge. Neither was built. Every ser2 output comes from a latch whenever its clock is held, so no nodeset on the gate node can fix the state. The timing runs now clock a gate word of ones through the serialiser for 6 ns before the pins start, with the clocks stopping low after the edge that loads the last rank, and the measured run starts after that. At ff_n40C_1v89 the operating point still needs source stepping, and the gate stays high through both runs (signoff sim model on commit c51f5a9). The load costs about 600 time points a run.

Read decks' operating point with the one receiver cell
   With the rx cell and the spread delay line, the model's read timing deck at DQS code 31 failed Newton, dynamic and true gmin stepping and source stepping at ff_n40C_1v89, and ngspice's transient fallback (10 us from the last failed state) left VREF's 100 nF board capacitor at 0.28 V, so the DQ receiver never switched and the bench stopped with no DQ edge out (make plant on commit e37d8b3). A plain op of the same netlist converged, but the transient's own operating point did not, and a first op handed over as nodesets failed the same way on the next run. A 1 ms fallback from the failed state charged VREF but left zq_ref in its zero-current state (dbias 0.28 V against 1.05 V). The read decks now skip the stepping and settle for 1 ms from zero at full supplies (optran 0 0 0 10u 1m 0), which gives VREF at 0.945 V, dbias at 1.052 V and a switching receiver at ff_n40C_1v89. The zero-current state of zq_ref after a failed source step is noted for its own start-up, which the zcal bench checks only from a converged operating point. In the whole run on commit fe2aa76 the drv_pullup_length fault's patched copy then stopped in that settled deck at code 31 at ff_n40C_1v89 with a time step too small 0.67 ns into the transient (on the 200 MHz clock's source), so its row had no figure there and the fault was not judged. The same deck with the method set to gear stopped the same way at 1.70 ns. With the board's VREF as a source at VDDQ/2, as in the lane's read decks, and ngspice's own 10 us transient fallback instead of the 1 ms settle, the patched deck ran through, and the unpatched deck's strobe and DQ edges moved by 0.0 to 2.8 ps (one strobe fall by 7.8 ps) against the settled run (copies of that run's decks, run alone). The model's read and gate decks now take VREF that way, and no deck is run twice. A zq_ref left in its zero-current state would move the delays by far more than the plant drift row's 25 ps.

Whole run beside crossed-corner decks
   The whole run on commit d8b8aaf was made while four crossed-corner dqs_delay decks of 1.8 GB each ran beside it at low priority. The kernel killed two of the run's 1.7 GB read timing decks at tt_025C_1v80 for lack of memory (23 GB, no swap), so the model and lane rows at tt had no figure and the drv fault could not be judged. The crossed decks themselves then passed their 30 minute limit under CI's load. Both tt benches met every row when run again alone on the same clone. Crossed-corner runs are made only when no whole run is going.

Model characterisation cost
   The model's timing decks took about 66 ms a time point, with steps forced by a 10 ps maximum step and 666 breakpoints in every line source. The sources are thinned to 0.2 mV, the maximum step is 25 ps and the runs end earlier, which cut the characterisation from 504 to 312 CPU seconds at typical inside the lane.

Memory of the model's timing runs
   Once both read timing runs carried the DQ path, each held about 2.25 GB, and the model and lane benches of the three corners characterised at once in the whole run. The kernel killed two ngspice runs for want of memory (23 GB, no swap), so the lane had no figure at tt and ss. The run at DQS code 31 now starts when the one at code 0 has ended.

Stray-edge case in the logic bench
   The case that cuts the eye at code 31 first moved DQ the wrong way and put the eye at code 0. Its own guard failed it, and it now moves DQ 500 ps later.

cocotb task cancellation
   In cocotb 2.1, cancelling helper tasks at the end of a case made every case error, so the bench counted 15 failures. cocotb now ends the tasks itself.

Loops in always_comb
   Icarus 13 does not fully support constant selects of variables assigned by loops inside always_comb. Those loops are functions with continuous assignments.

Rows without the corner's vdd
   The predrv and zq_ref decks run from VDDQ alone, so signoff gave their rows no figure in the whole run and the pre-driver fault could not be judged. The rows now state that reason.

Kit resistor overflow in gmin stepping
   In one rx mismatch sample at typical, dynamic gmin stepping overflowed the body expression of a kit poly resistor in zq_ref. ngspice reported an error and then converged by true gmin stepping, but the error voids the run, so rx_offset has no figure. Source stepping alone (gminsteps=0) failed in 6 of 7 operating points and gave wrong figures, a raised iteration limit left the fast corner without an offset, true gmin stepping alone fell back to source stepping, and nodesets on zq_ref's outputs or KLU did not help. A starting guess on zq_ref's mirror sources cleared the typical nominal run only, and dly and dq_rx alone also need gmin stepping at ff_n40C_1v89. None of these was built. With the resistor-loaded dq_rx every sample reached its operating point (90 of 90, 12 at ff by source stepping), but that receiver was taken out, and the row is listed as open.

Drawn blocks
------------

Sampler feedthrough strap across the bottom-plate contact
   In the first drawing the met4 strap from clk to each feedthrough capacitor's top plate ran on across the plate into the generator's bottom-plate contact, so extraction found in, vref and clk shorted. The strap now ends inside the top plate.

Sampler rail risers on the clock risers
   When the pmos row was narrowed, the vss and vdd risers at the left edge moved onto the met3 riser of clk, and LVS found vdd, vss and clk on one net. The rail risers stand 2 um outside the widest row.

Estimated wire loads in the drawn sampler's schematic
   LVS of the drawn sampler stops at the schematic's four estimated wire capacitors (C1 to C4, 1 fF on each of oa, ob, q and qb), because they are ideal elements, and the contact fault then has nothing to catch. They were taken out of the schematic when the models configuration took the drawn sampler, whose extraction carries the real wiring. On a copy of commit 10db094 with them taken out of the schematic, signoff run signoff/sampler.toml passed DRC in both decks, matched 25 devices and 7 ports, and caught the contact fault by LVS.

Sampler resolution after extraction
   The schematic resolves the 25 mV steps in 220.7 ps at ss_125C_1v71, with 2.2 mV of offset and 2.1 mV of hysteresis (signoff sim signoff/ginzq.toml sampler --corner ss_125C_1v71 --samples 0 on commit fe2aa76). The drawn sampler, extracted with capacitance only, needs 326.6 ps, with 14.2 mV of offset on the rising ramp, 2.2 mV on the falling one and 12.1 mV of hysteresis (signoff run signoff/sampler.toml and signoff sim signoff/sampler.toml sampler --corner ss_125C_1v71 on commit 10db094), against 300 ps. The drawing carries 104 fF of wiring, 17 fF of it on each of oa and ob, 10 to 11 fF on xa and xb, 8 fF on q and qb and 2.2 fF on sa and sb, where the schematic's sizes were set with 1 fF. On the extracted deck of commit 80513c7 (328.4 ps) run by ngspice with some wiring capacitors deleted, oa and ob alone give 257.5 ps, q and qb 297.1 ps, xa and xb 309.6 ps, and oa and ob at 80 % of their wiring 310.1 ps, so the row needs about a third less wire on oa and ob and less on q and qb. The hysteresis also comes from oa and ob (0.1 mV without their wiring): 60 ps before a strobe rise, the output that fell in the previous decision still sits 69 mV below its twin, so the reset no longer restores them within the strobe's low phase.

   Each attempt below was measured on the extracted layout with the same bench and corner. The first drawing (one guard ring a device, lanes of one net each with the a and b twins side by side, the pmos pair split between dummies) did not resolve the steps within the strobe's high phase and showed 36.2 mV of offset and 52.1 mV of hysteresis (commit 74c4336). A rail between every pair of twins, 0.3 um lanes and the pmos pair whole gave 444.5 ps. The nmos cross pair upside down, so that its drains and the pmos row's share one channel, with the latch in mirrored columns whose drains join straight across, gave 408.2 ps (neither committed). Guard rings contacted away from the axis, with the mirrored twins' sources on the ring side, gave 398.4 ps (commit 9b51db1), and lanes at 0.6 or 1.0 um pitch instead of 0.7 gave 398.8 and 404.9 ps there. Devices without guard rings at 0.35 um gaps with taps at the row ends gave 361.1 ps (commit 6ad24b1). Swapping oa and ob between the two gate channels so that their gate wires are equal in sum gave 350.4 ps (commit b41e13c). Standing the latch drivers' nmos upright, so that sa and sb reach their gates inside the drain channel, gave 341.7 ps (commit 39793d0, which also takes clk to the caps' top plates by met4 straps), and the input pair upside down, so that xa and xb leave it beside the cross pair, 336.1 ps (commit c45a57c). Gaps of 0.27 um and channel clearances of 0.4 and 0.7 um gave 330.9 ps (commit aab71a9), lanes at 0.6 um with the latch 1.1 um from the strongarm 328.4 ps (commit 466fa84), and q and qb on the outer lanes of the gate channels 326.6 ps (commit 10db094). Two other arrangements of the input pair's strips brought the offset to 8.2 and 10.2 mV but cost 7 ps, so they were not kept. The row is open. It needs either sizes set against the drawn loads, chiefly stronger reset and regeneration on oa and ob and a stronger output stage, or a drawing with shared diffusion and multi-finger devices, which the kit's generator does not give with the gate contact on one end only.

   With the wire loads out of the schematic and the drawn sampler in the models configuration (commit b35b109), every bench that holds the sampler simulates its extraction. The table gives the figures of signoff sim signoff/ginzq.toml BENCH --corner CORNER on that commit beside the schematic's of commit fe2aa76. The sampler rows ran with their 30 mismatch samples, and the offset is given from the mean less three sigma to the mean plus three sigma. The rx bench ran with no samples.

   =================  ============  ================  ================
   Row                Corner        Schematic         Extracted
   =================  ============  ================  ================
   sampler_resolve    tt_025C_1v80  not recorded      236.2 ps
   sampler_resolve    ss_125C_1v71  220.7 ps          326.6 ps, missed
   sampler_resolve    ff_n40C_1v89  not recorded      172.0 ps
   sampler_offset     tt_025C_1v80  -14.1 to 11.7 mV  -5.6 to 22.6 mV
   sampler_offset     ss_125C_1v71  -9.3 to 13.6 mV   0.2 to 25.1 mV
   sampler_offset     ff_n40C_1v89  -22.9 to 10.9 mV  -13.1 to 23.7 mV
   capture_errors     ss_125C_1v71  0 bits            0 bits
   capture_ck4_low    ss_125C_1v71  2400.7 ps         2401.8 ps
   capture_ck4_high   ss_125C_1v71  2437.1 ps         2436.9 ps
   capture_skew       ss_125C_1v71  5.0 ps            5.1 ps
   rx_overdrive       ss_125C_1v71  0 errors          0 errors
   rx_supply_current  ss_125C_1v71  1081.9 uA         1082.0 uA
   =================  ============  ================  ================

Sampler sized against its drawn wiring
   The drawn sampler of commit b35b109 resolved in 326.6 ps at ss_125C_1v71. Each attempt below scaled device widths in its extracted netlist, with their drain and source areas, kept the drawn wiring, and ran the sampler bench's deck in ngspice at ss_125C_1v71 without mismatch. The nmos cross pair 1.6 times as wide left the steps unresolved within the strobe's high phase with 28 mV of hysteresis, and so did the pmos and nmos cross pairs both 1.6 times as wide. The pmos cross pair 1.5 times as wide gave 344.9 ps, the output drivers twice as wide 345.5 ps, and the drivers with the inverters before them twice as wide left the steps unresolved. The oa and ob reset switches twice as wide gave 317.2 ps and moved the hysteresis from 12.1 to -3.9 mV. The tail 1.5 times as wide gave 321.7 ps, the input pair 1.5 times as wide 310.8 ps, both 291.8 ps and both twice as wide 295.5 ps. With the tail and the input pair 1.5 times as wide, reset switches 1.5, 1.67 and 2 times as wide gave 275.5, 274.7 and 275.0 ps, and doubling the xa and xb reset switches as well gave 283.3 ps. The wiring that larger devices add was allowed for by 20 % more capacitance on xa and xb, 30 % on tail and 10 % on oa and ob, which took 274.7 ps to 284.1 ps.

   A drawing with a 24 um tail, an 18 um input pair and 2.5 um reset switches on oa and ob resolved in 275.8 ps (signoff run signoff/sampler.toml). Its offset at ff_n40C_1v89 rose from 8.2 to 16.2 mV without mismatch, and the mean plus three sigma of 30 samples to 31.7 mV, so that some samples no longer resolved a 25 mV step there. The larger input pair's kickback had outgrown the feedthrough capacitors: scaled in the netlist, capacitors of 0.5, 1.4, 1.5 and 2 times the area gave 32.2, 0.2, -3.8 and -17.8 mV at ff_n40C_1v89. Drawn 3.55 um square, they brought the offset to -1.8 mV at ff and 8.2 mV at ss, with 274.8 ps at ss. But the strobe then carried the larger tail gate and capacitors, and in the dqs_delay bench at ss_125C_1v71 the last fall of st at code 31 came after the transient's end at 170 ns, so that the bench gave no figure. The extracted sampler before sizing leaves that edge 11 ps before the end (169.989 ns). Keeping the 16 um tail with the 3.55 um capacitors (284.6 ps, offset 24.1 mV at three sigma at ss) lost the same edge. A 2.0 um reset instead of 2.5 um gave 279.6 ps and 6.2 mV at ss on the netlist of the 24 um drawing, which was not kept.

   The sampler is now drawn with an 18 um input pair (two 9 um halves a side, with 9 um dummies) and 2.5 um reset switches on oa and ob, with the tail and the feedthrough capacitors as before. It passes DRC, LVS and the contact fault, covers 1000.9 square um against 939.7, carries 109.1 fF of wiring against 103.7 fF, and resolves in 287.6 ps at ss_125C_1v71 (signoff run signoff/sampler.toml on commit bbc4456). In the dqs_delay bench at ss_125C_1v71 its last strobe fall lies at 169.989 ns as before, and the code 0 delays move by 1 ps. The table compares both drawings, extracted, by signoff sim signoff/ginzq.toml BENCH --corner CORNER on commits b35b109 and bbc4456, with 30 mismatch samples for the sampler rows and none for rx. The offset is given from the mean less three sigma to the mean plus three sigma. At ff_n40C_1v89 one of the 30 samples takes 322 ps to resolve a 25 mV step, because its offset lies near 25 mV. The dqs_delay bench was run at ss_125C_1v71 only on these two commits. The earlier drawing with the 24 um tail gave 16.94 and 10.16 ps for dqs_rise_fall_code0 at tt_025C_1v80 and ff_n40C_1v89, against 12.53 and 13.39 ps on the schematic.

   ====================  ============  ================  ========================
   Row                   Corner        Drawn, b35b109    Drawn and sized, bbc4456
   ====================  ============  ================  ========================
   sampler_resolve       tt_025C_1v80  236.2 ps          211.4 ps
   sampler_resolve       ss_125C_1v71  326.6 ps, missed  287.6 ps
   sampler_resolve       ff_n40C_1v89  172.0 ps          155.2 ps
   sampler_offset        tt_025C_1v80  -5.6 to 22.6 mV   3.7 to 26.8 mV
   sampler_offset        ss_125C_1v71  0.2 to 25.1 mV    5.9 to 28.7 mV
   sampler_offset        ff_n40C_1v89  -13.1 to 23.7 mV  5.6 to 28.7 mV
   capture_errors        ss_125C_1v71  0 bits            0 bits
   capture_ck4_low       ss_125C_1v71  2401.8 ps         2401.8 ps
   capture_ck4_high      ss_125C_1v71  2436.9 ps         2437.1 ps
   capture_skew          ss_125C_1v71  5.1 ps            5.2 ps
   rx_overdrive          ss_125C_1v71  0 errors          0 errors
   rx_supply_current     ss_125C_1v71  1082.0 uA         1081.8 uA
   dqs_rise_fall_code0   ss_125C_1v71  12.53 ps          12.33 ps
   dqs_rise_fall_code31  ss_125C_1v71  6.73 ps           6.94 ps
   dqs_range             ss_125C_1v71  966.6 ps          966.6 ps
   dqs_max_step          ss_125C_1v71  38.64 ps          38.47 ps
   ====================  ============  ================  ========================

Estimated wire capacitors in the strobe buffer's LVS
   LVS of the drawn stbuf stopped before matching, because the schematic held two ideal capacitors (C1 and C2, the 2 fF estimated wires on st and stb). LVS first read a copy of the schematic's netlist with its estimated wire capacitors stripped. Since the models configuration simulates the drawn stbuf as extracted, the capacitors were taken out of the schematic, and LVS reads its netlist as written.

Capacitor top plate left open
   DRC found metal4 spacing, area and via3 enclosure errors next to the idle timer's tb trunk, and LVS put the MIM capacitor's top plate on a net of its own. The metal4 strip from the trunk's via3 to the top plate was drawn with its ends swapped when the trunk lay to the right of the capacitor, so the strip stopped short of the via. The strip is now drawn from the smaller to the larger x.

Strobe buffer drawn sparse
   The first drawn stbuf (77.7 by 128.8 um) gave st 522 ps and stb 653 ps after the strobe input at tt_025C_1v80 on the extracted layout, against 231 and 234 ps on the schematic, so the skew bench found no stb edge within a UI. The strobe nodes' loads in the logic (st's enable, st1's idle timer, stb0's close, stb1's counter) sat in the logic rows, so the strobe trunks ran the height of the block beside the logic's trunks (13 fF between st and st1), and every net had a track height of its own. The loads now sit beside their drivers and tracks share a height where their spans allow (72 by 57 um), which gave st 350 ps and stb 363 to 373 ps.

Logic trunks beside one strobe path
   With each trunk at the free position nearest its net's mean, the enable, input and counter trunks ran beside the stb side's trunks only (enb to stb1 2.7 fF, in to stb0 2.2 fF), and stb rose 28 ps and fell 23 ps later than st at tt_025C_1v80. The strobe pairs (st, st1, st0 and inb with their stb twins) now take mirrored trunk positions first, with grounded metal3 or an empty position on both sides, and the input's trunk is on the centre line, which left 16 and 7 ps.

Enable latch far from the gating devices
   With the enable latch in the logic rows, enb carried 20 to 38 fF and st's enable transistors lay about 30 um from it. At tt_025C_1v80 kb pulsed low for about 1 ns as the gate opened before the third burst, which reset the enable, so the first stb pulse of that burst was lost (one run) or came 68 ps late (457 against 389 ps). The gate latch and the enable latch now sit in rows A and B beside the gating devices they drive (enb 12 to 14 fF). The third burst's first stb rise still came up to 15 ps late, from the close (next entry).

Close delay stretched by its own wire
   With the close's stack and inverters in the logic rows, kd, kx1 and kx2 carried 14, 8 and 8 fF (4.3 fF of it coupled to cc), and the close's delay is the charge on those nodes over MK5's starved current. At tt_025C_1v80 kd still sat at 0.84 V 4.4 ns after the second burst, so kb fell only as the gate opened for the third burst, reset the enable latch, and that burst's first stb rise came 5 to 15 ps late. The close's devices now sit beside its stb0 transistors in rows A and B, with the rest of the idle timer in the mirrored place on the st side, and the first stb rise of every burst at tt_025C_1v80 is within 5 ps of the steady ones.

Wire on the pass gate's output
   With 13 fF of wire on each of inb and ind, stb rose 26 ps and fell 16 ps later than st at tt_025C_1v80 (skew 39.1 ps), although the two paths' capacitances matched within 1 fF. The pass gate, which drives ind from the source-fed input, slows more for each femtofarad than the inverter that drives inb. The inverter and the pass gate now sit beside the gates they drive, and the positions beside the inb and ind trunks are left empty instead of grounded (inb 6.6 and ind 6.8 fF, 8.5 ps at tt_025C_1v80).

Input coupled into both first stages
   At ff_n40C_1v89 stb fell 11 ps before st (12.7 ps). The input's tracks coupled into ind in the sense of its edge and into inb against it (2.1 and 1.5 fF), which speeds stb. An empty track height on both sides of the input's tracks met the row at ff_n40C_1v89 (9.9 ps), but the taller channels slowed both paths by about 20 ps at ss_125C_1v71 and the first stb pulse there was lost, so it was not kept. In the built layout the input crosses the two latches between the inverter and the pass gate, and stb still falls 11 ps before st at ff_n40C_1v89 (12.1 ps). In the compact drawing the input's inverter and pass gate stand on either side of the centre line and the input is 3.4 fF, and the row reads 5.3 ps at ff_n40C_1v89.

First stb rise after power-up at the slow corner
   At ss_125C_1v71 the first stb rise after power-up comes late on the extracted layout, so the row reads 57.9 to 115.6 ps there over the layouts tried, while on the schematic that edge is within 2 ps of the steady ones (4.9 ps). The enable latch powers up reset, so the first st rise must set it through the three stacked 1.2 um NMOS before the strobe input falls, and the layout's wire makes st 150 to 220 ps later than on the schematic (438 to 506 ps against 288 ps). Putting the gate latch and the enable latch on the centre line (90.7 ps), st's enable transistors beside the enable latch (66.8 ps), leaving out the grounded metal3 (57.9 ps, with 15.5 ps at tt_025C_1v80 from the third burst's first edge) and an empty track height on both sides of enb (103.3 ps) did not meet the row. The sparse drawing, with the close beside its strobe inputs, read 8.7 ps at tt_025C_1v80, 90.5 ps at ss_125C_1v71 (steady edges within 2 ps, the first stb rise 94 ps late) and 12.1 ps at ff_n40C_1v89, where stb fell 11 ps before st as described under Input coupled into both first stages (signoff run signoff/stbuf.toml on commit f357e1b). The compact drawing (Strobe buffer drawn in cmos columns) brings st to the enable latch 100 to 160 ps sooner at ss_125C_1v71, and the first stb rise after power-up is 5 ps later than the steady ones there. With the counter and the close sized for the drawn wire (the three entries after it) the row reads 5.3 ps at tt_025C_1v80, 8.5 ps at ss_125C_1v71 and 5.3 ps at ff_n40C_1v89 (signoff run signoff/stbuf.toml -j 3 on commit 7d0486d), and it is met.


Strobe buffer drawn in cmos columns
   The sparse drawing routed every net in metal2 channels below each device row with metal3 trunks between the rows. It covered 4694.5 square um with 529.2 fF of wiring (st 35.7, st1 27.0, st0 15.9 fF), and st rose 350 ps after the strobe input at tt_025C_1v80 against 231 ps on the schematic. The block is now drawn in three rows of cmos columns, each nmos under its pmos. Where both take the same gate, the poly runs through from one to the other and one contact serves both. Sources and drains face a channel inside the row, where an output joins nmos to pmos on one metal1 strip, and the gate contacts face the channels that the rows share. The output stages are four copies of 7 um over 2.5 um instead of eight of 3.5 um over 1.25 um, which halves the poly and the gate track on st1. A gate tied to a rail reaches that rail's track in its own row, and a net that leaves the strobe row's channel from a single strip rises from its contact on stacked vias, so that channel holds four lanes.

   The skew bench was run on the extracted netlist of the first compact drawing with the wiring of chosen nets deleted. Without the wire on st and stb the strobe delays at tt_025C_1v80 fell by 7 ps, and without the wire on st0, st1 and their twins by 54 ps, so the first stages were drawn tightest. The drawing of commit 7d0486d covers 1617.3 square um with 269.7 fF of wiring (st0 4.4, st1 6.7, st 12.2, inb 3.2, in 3.4 and enb 8.8 fF). The table gives the mean delays of the steady edges from the strobe input on the skew bench (signoff run signoff/stbuf.toml -j 3 on commit 7d0486d, and the same decks with the schematic's netlist). The drawn st and stb edges are 37 to 39 ps later than the schematic's at tt_025C_1v80 and 51 to 54 ps later at ss_125C_1v71, against 119 ps and 150 to 220 ps for the sparse drawing. At ss_125C_1v71 the gap comes from the first stages: on the extracted netlist of commit c5a8e7c with the wiring of st0, stb0, inb and ind deleted (16 fF) st rises 289.6 ps after the input, within 2 ps of the schematic, while deleting that of st1 and stb1 (13.5 fF) gains 17 ps. The nor's stacked pmos that drive st0 are weakest there.

   ============  ===========  =========  =========
   Corner        Edge         Schematic  Extracted
   ============  ===========  =========  =========
   tt_025C_1v80  st rise      234.3 ps   271.9 ps
   tt_025C_1v80  st fall      228.3 ps   267.0 ps
   tt_025C_1v80  stb rise     237.5 ps   276.2 ps
   tt_025C_1v80  stb fall     229.0 ps   266.0 ps
   ss_125C_1v71  st rise      291.6 ps   342.5 ps
   ss_125C_1v71  st fall      288.1 ps   342.0 ps
   ss_125C_1v71  stb rise     293.3 ps   345.0 ps
   ss_125C_1v71  stb fall     293.2 ps   347.0 ps
   ============  ===========  =========  =========

   Each drawing below and in the next entries was run with signoff run signoff/stbuf.toml -j 3, and the row's figures are given at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89 in that order. The first compact drawing, with eight output copies (1844.4 square um, 286.8 fF), read 5.9 ps and 4.6 ps, and no value at ss_125C_1v71 (next entry). Four output copies and the rails' gate ties (1519.1 square um, 256.6 fF) read 4.2, 35.4 and 6.2 ps. The stacked vias and the counter's transmission gates grouped around its clock inverter (1643.2 square um, 262.6 fF) read 86.5, 7.8 and 5.8 ps. The sizes of the next entries followed.

   With the sparse drawing in the models configuration, capture at tt_025C_1v80 read 7 of 40 bits wrong on the stb side and 1063.7 ps of ck4 low time (signoff sim signoff/ginzq.toml capture on commit f357e1b). In the models configuration the compact drawing gives capture no bit errors, a skew of 5.4 ps, 2503.0 ps of ck4 low time and a close of 671.2 ps at tt_025C_1v80, and no bit errors, a skew of 8.9 ps, 2555.1 ps and 825.6 ps at ss_125C_1v71 (signoff sim signoff/ginzq.toml capture, at ss_125C_1v71 on commit 7d0486d and at tt_025C_1v80 on commit c5a8e7c, which changes only comments in the drawing). At the crossed corners the row reads 14.7 ps at ss_n40C_1v71, 3.3 ps at ff_125C_1v71, 5.4 ps at tt_025C_1v80_rchigh and 5.3 ps at tt_025C_1v80_rclow (signoff sim on a copy of signoff/stbuf.toml whose limits add the crossed corners of crossed/ginzq.toml, commit c5a8e7c). At ss_n40C_1v71 the steady stb rises come 12 ps after the st rises, against 7.4 ps on the schematic (10.4 ps), from the pass gate that is slow when cold (Capture errors at the slow cold corner).

Counter clock overlap with the drawn wire
   In the first compact drawings the counter lost or added a count at ss_125C_1v71. With 17 fF of wire on cc and 12 fF on ccb, ccb followed cc by 200 to 250 ps there against 64 ps on the schematic, so both latches of a counter stage passed together on a clock edge. In the first drawing the counter lost the first count of the first burst, and the state that it carried over armed the close an edge early in the second burst, whose fourth st rise never came, so the bench gave no value. In others it never armed the close, so the gate stayed open from one burst to the next, or it counted on a rising edge of cc. The skew row does not see a gate that stays open: the drawing with the grouped gates read 7.8 ps at ss_125C_1v71 while its gate never closed after the first burst. Grouping the transmission gates around the clock inverter took cc to 14 fF and ccb to 7 fF, but it lengthened the counter's other nets. At tt_025C_1v80 two st rises late in a burst then came 90 ps late (86.5 ps), which was not traced further. The inverter that makes ccb (MC2) is now 2.5/1.26 um instead of 0.84/0.42 um (18.9, 33.4 and 5.8 ps, 1677.6 square um, 268.1 fF). The inverter that makes cc from stb1 (MC1) has the same sizes, and the idle timer's input pair on st1 (MI1, MI2) matches it so that st1 and stb1 carry equal loads. With the gates still grouped this read 5.0 ps at tt_025C_1v80 and 5.3 ps at ff_n40C_1v89, and at ss_125C_1v71 the counter took 510 to 610 ps from a falling cc to its outputs and lost the third count of the first burst, so the bench gave no value (268.6 fF).

Counter too slow to arm the close
   With the counter in its own stage order again and the clock inverters sized (1576.4 square um, 259.4 fF), the counter took 550 to 710 ps from a falling cc to its outputs at ss_125C_1v71 against 250 ps on the schematic. arm rose 700 ps after the schematic's, after the fourth stb0 pulse had ended, and the close fired on the ringing after the postamble (op fell at 18.67 ns against 16.90 ns). The second burst of the seamless pair then had its first stb rise late, and the row read 5.4, 36.8 and 5.3 ps. The counter's devices are now twice as wide (0.84 um for the 0.42 um ones). The counter then takes 420 ps from a falling cc to qa and arms the close 270 ps after the schematic's, inside the fourth stb0 pulse, and the row read 6.0, 19.9 and 5.3 ps (1617.3 square um, 264.6 fF).

Close pulse inside a seamless burst
   Between the two bursts of the seamless pair the close fires while the gate input is still high, and its kb pulse resets the enable latch, which the next st rise sets again. With the drawn wire the pulse ended 300 ps after the schematic's and after that st rise, so enb fell only 190 ps before the burst's first stb0 rise and that stb rise came 16.6 ps late at ss_125C_1v71 (19.9 ps on the row). The close's inverters (MK6, MK7) are now twice as wide, 4/0.84 and 4/2 um, and the row reads 8.5 ps there.

Strobe edges past the delay bench's slots
   In the dqs_delay bench at ss_125C_1v71 with the compact stbuf extracted, st's second fall in the slot of code 30 came at 165.024 ns, 24 ps after the slot's end, so the post stopped and the bench gave no figure (signoff sim signoff/ginzq.toml dqs_delay --corner ss_125C_1v71 on commit 7d0486d). The drawn strobe path is about 52 ps slower than the schematic at that corner, and the post took each slot's edges from a fixed 5 ns window from the slot's start. The st edges are now taken from a window that trails the slot by its 200 ps lead, since the next slot's first st edge cannot come before its own lead, and the transient runs one lead past the last slot. With the plant file remade on the drawn stbuf, the bench gives 13.81 ps of rise-fall difference at code 0 and 2.82 ps at code 31, 969.4 ps of range and steps of at most 39.94 ps at ss_125C_1v71, 15.82 ps, 9.06 ps, 759.8 ps and 33.45 ps at tt_025C_1v80, and 13.7 ps, 10.75 ps, 613.3 ps and 27.7 ps at ff_n40C_1v89 (signoff sim signoff/ginzq.toml dqs_delay at each corner on commit 4f038fe). With the schematic of commit d684da2 the bench gave 6.7 ps, 3.6 ps and 761 ps at tt_025C_1v80.

Generated pmos wells outside the row's well
   DRC found seven nwell spacing errors along the pmos rows. The row's well started 0.3 um below the pmos diffusion, and the generator's own well for each pmos 0.31 um below it, so the two edges left slivers between devices. The row's well now starts 0.4 um from the diffusion, and each row's well is as wide as its own row.

Track ends short of their vias
   DRC found metal2 enclosure errors at the ends of tracks (met2.5 and via2.4a) once the tracks were cut to 0.15 um beyond their last via, because via1 and via2 need 0.085 um of metal2 beyond the cut in one direction. Tracks now end 0.19 um beyond the centre of their last via.

Stacked via pads beside a lane
   DRC found metal2 spacing errors (0.12 um) where a net rises from a strip on stacked vias next to the first or last lane of the channel. The pad of metal2 around the stacked vias is now drawn wide and low (0.46 by 0.3 um).

Strobe buffer pass gate at the slow cold corner
   At ss_n40C_1v71 the row read 14.7 ps on the extracted layout of commit 67c3dde (10.4 ps on the schematic), because the steady stb rises came 11.1 to 14.7 ps after the st rises. The stb rise starts with ind falling through the pass gate, whose 0.6 um NMOS (M3) carries that edge, while inb falls through the inverter's 1 um NMOS (M2), and the pass gate's NMOS is the weaker of the two when cold. The falling edges agreed within 1.1 ps. A 0.7 um M3 met the row at every corner tried, but it was taken out with the resized close (Resized close and the lane's read at the slow corner). Widening it speeds the stb rise at both slow corners and the stb fall at the fast cold corner, so its width is set between the two slow corners. The table gives the row on the extracted layout for each width tried (signoff sim on a copy of signoff/stbuf.toml whose limits add the crossed corners of crossed/ginzq.toml at ss_n40C_1v71, and signoff run signoff/stbuf.toml -j 3 at the locked corners). The figures for 0.6 um at the locked corners are those of commit 7d0486d (Strobe buffer drawn in cmos columns), and the widths of 0.76, 1.0 and 1.2 um were run on copies of the drawing with only M3 changed.

   ========  ============  ============  ============  ============
   M3 width  tt_025C_1v80  ss_125C_1v71  ff_n40C_1v89  ss_n40C_1v71
   ========  ============  ============  ============  ============
   0.6 um    5.3 ps        8.5 ps        5.3 ps        14.7 ps
   0.7 um    2.8 ps        4.8 ps        7.0 ps        7.8 ps
   0.76 um                 7.8 ps
   0.84 um   5.3 ps        11.0 ps       8.7 ps        5.1 ps
   1.0 um                                              6.7 ps
   1.2 um                                              10.7 ps
   ========  ============  ============  ============  ============

   With 0.84 um the stb rises at ss_125C_1v71 came 4.0 to 11.0 ps before the st rises (commit f32ba36), and with 1.2 um those at ss_n40C_1v71 came 6.5 to 10.7 ps before them. With 0.7 um (commit 6d66192) the stb rises at ss_n40C_1v71 come 3.9 to 7.8 ps after the st rises, and at ff_n40C_1v89 the stb falls come 6.8 to 7.0 ps before the st falls (the row read 5.3 ps there with 0.6 um). At the other crossed corners the row reads 6.8 ps at ff_125C_1v71 (3.3 ps with 0.6 um), 2.7 ps at tt_025C_1v80_rchigh and 2.8 ps at tt_025C_1v80_rclow (the same copy of signoff/stbuf.toml, commit 6d66192). In the models configuration capture then reads no bit errors and a skew of 2.7, 4.9 and 7.0 ps at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89 (signoff sim signoff/ginzq.toml capture on commit 6d66192), and no bit errors and 7.9 ps at ss_n40C_1v71 (signoff sim crossed/ginzq.toml capture on the same commit), with at least 2435.8 ps of ck4 low and high time at all four corners.

Close past the postamble with the drawn strobe buffer
   The close must end stb's last pulse after about 0.26 ns (sampler resolve and des4 setup) and before 0.625 ns, because the DRAM drives the postamble for one UI and then releases DQS. With the compact drawing of commit 1076a1a the capture bench gave 671.2 ps of close at tt_025C_1v80, 825.6 ps at ss_125C_1v71, 595.3 ps at ff_n40C_1v89, 963.9 ps at ss_n40C_1v71, 621.0 ps at ff_125C_1v71 and 671.2 and 671.3 ps at tt_025C_1v80_rchigh and rclow (signoff sim signoff/ginzq.toml capture and signoff sim crossed/ginzq.toml capture on that commit). At ss_n40C_1v71 the ringing after the released edge raised st again 1091 ps after the last input fall, before the gate had closed. On that extraction at ss_n40C_1v71, measured from the input's fourth fall, cc fell 250 ps before it and ccb 124 ps after cc, the counter's qa fell 243 ps after it and arm rose at 429 ps, 250 ps after stb0. kd then fell at 647 ps, k rose at 833 ps, kb fell at 907 ps, enb rose at 1107 ps, and stb fell at 1327 ps after rising at 367 ps. So arm, not stb0, started the starved delay at every corner but the fast one, and the slow kd edge through the 1 um stack, the 1 um enb pull-up (M43) and the 1 um stb0 pull-down (M29) added the rest.

   The sizes were first tried by scaling widths in the extracted netlist of commit 1076a1a, with the drawn wiring kept, on the capture bench's deck cut at 18 ns (first burst only), in ngspice at ss_n40C_1v71. MK5 at 3 um gave 860.5 ps, M43, M29 and M25 at 2 um 864.5 ps, and the arm gate's pmos (MD3, MD4) at 3.36 um with qa's pull-down (MA15) at 1.68 um 885.5 ps. All of them with the ccb inverter (MC2) at 3.8/1.9 um gave 618.1 ps, with 407.4 ps at tt_025C_1v80 and 351.0 ps at ff_n40C_1v89. MK6P at 2.4 um on top gave 641.5 ps, MK5 at 4.5 um instead of 3 um 580.1 ps, and MK3 and MK4 at 1.5 um as well 554.2 ps, with 518.9 ps at ss_125C_1v71 and 296.5 ps at ff_n40C_1v89 on the whole deck, too near the lower bound there, so the stack stayed at 1 um.

   Drawn with MK5 as three copies of 1.5/1 um, the first drawing passed DRC and LVS, but stbuf_skew read 6.3, 29.7 and 5.1 ps (signoff run signoff/stbuf.toml -j 3), and its extraction gave 632.5 ps of close at ss_n40C_1v71 on the cut deck against 580.1 ps from the scaled netlist. Between the two bursts of the seamless pair the earlier close now fires inside the first UI of the second burst. Its kb pulse raises enb, which pulls stb0 low, and the enable latch flips fully (en falls). At ss_125C_1v71 kb rose again 106 ps after the second burst's first st rise, and enb fell through its three stacked 1.2 um nmos 164 ps after that, 7 ps before the input's first fall, so that stb rise came 29 ps late. On the skew deck of that drawing at ss_125C_1v71 the seamless pair's first stb rise came, after its st rise, 28 ps late with M29 and M25 back at 1 um, 41 ps with M43 back at 1 um, 35 ps with both, 16 ps with MK6N at 1.68 um, 14 ps with MK2 and its dummy M39 at 2 um, and 15 and 12 ps with M29 back and MK6N or MK2 changed. MK6N and MK2 changed together closed the gate early in the later bursts, so the deck gave no figure. The enable latch's pull-down stack (M18, M44, M19, M20) at 1.8 um, with stb's dummy M42 at 1.8 um to match st's load, gave 11 ps alone with M29 back, 6 ps with MK6N or MK2 as well (but 692.1 and 680.8 ps of close at ss_n40C_1v71, 674.5 ps with M29 back alone), 7 ps with M29 kept at 2 um and MK6N at 1.68 um, and 7 ps with MK5 at 6 um as well, with 635.9 ps of close at ss_n40C_1v71 and 607.9 ps at ss_125C_1v71 on the cut deck. Without MK6N's change the first stb rise came 12 ps late.

   The last drawing had MK5 as four copies of 1.5/1 um, the arm gate's pmos as two copies of 1.68 um, MA15 as two copies of 0.84 um, MC2 as three copies of 1.25/0.63 um, M43, M29 and M25 at 2 um, MK6N as two copies of 0.84 um, and M18, M44, M19, M20 and M42 at 1.8 um (1820.9 square um against 1617.3 before and 1753.4 for the first drawing of these sizes). It passes DRC and LVS, and stbuf_skew reads 6.5, 7.5 and 5.1 ps (signoff run signoff/stbuf.toml -j 3 on commit e0bda9d). The table gives the capture bench on that commit (signoff sim signoff/ginzq.toml capture --corner CORNER -j 1, crossed/ginzq.toml for the crossed corners), extracted, beside the figures of commit 1076a1a. The close still misses 625 ps at ss_125C_1v71 and ss_n40C_1v71, while ff_n40C_1v89 leaves only 52 ps above the lower bound, so more speed on the slow corners must come from the counter and the arm, whose delay follows the process, and not from the starved current, which shortens the fast corners as much. From a falling cc to arm the counter and the arm gate still take 600 ps at ss_n40C_1v71.

   ====================  ========  ========  =======  =======  =========  =========
   Corner                Close     Close     Skew     Skew     ck4        ck4
                         1076a1a   e0bda9d   1076a1a  e0bda9d  1076a1a    e0bda9d
   ====================  ========  ========  =======  =======  =========  =========
   tt_025C_1v80          671.2 ps  385.7 ps  5.4 ps   6.4 ps   2480.1 ps  2286.8 ps
   ss_125C_1v71          825.6 ps  629.3 ps  8.9 ps   7.4 ps   2435.9 ps  2435.7 ps
   ff_n40C_1v89          595.3 ps  311.8 ps  5.4 ps   5.1 ps   602.4 ps   603.4 ps
   ss_n40C_1v71          963.9 ps  664.5 ps  14.9 ps  15.9 ps  2480.6 ps  2480.3 ps
   ff_125C_1v71          621.0 ps  373.8 ps  3.4 ps   2.7 ps   2477.2 ps  2265.8 ps
   tt_025C_1v80_rchigh   671.2 ps  386.2 ps  5.3 ps   6.6 ps   2480.2 ps  2285.8 ps
   tt_025C_1v80_rclow    671.3 ps  385.2 ps  5.4 ps   6.3 ps   2480.1 ps  2287.6 ps
   ====================  ========  ========  =======  =======  =========  =========

   Every run read 0 of 40 bits wrong. The ck4 figure is the shorter of the word clocks' low and high times, and the skew at ss_n40C_1v71 is the input stage's miss at the cold corner (Capture errors at the slow cold corner).

Resized close and the lane's read at the slow corner
   The resized close above and the pass gate's 0.7 um NMOS (Strobe buffer pass gate at the slow cold corner) were built together on commit 73a1167 with the plant file remade on them. In the whole run of .ci/run on that commit the lane read 32 of 127 bits wrong at ss_125C_1v71, with 18 words from the falling des4 instead of 16, so stb carried extra edges in the lane's read bursts, which capture's five bursts do not show. The same run found dqs_delay at ff_n40C_1v89 unfinished after its 30 minutes. The lane's read at ss had read 0 errors on the compact drawing before the two changes (signoff sim signoff/ginzq.toml lane on commit 4f038fe). Both changes were taken out, the plant file of commit 4f038fe was restored with them, and the extra edges were not traced in the time left. The close of the compact drawing, 671.2, 825.6 and 595.3 ps at tt, ss and ff, is listed as open, and so is the skew of 14.9 ps at ss_n40C_1v71. dqs_delay runs about 24 minutes of wall time a corner beside the rest of the sign-off on eight cores, so its limit is 45 minutes.


Strobe buffer between bursts
----------------------------

Start-up pulse counted as a word clock
   The capture deck started from a DC point with the gate latch, the enable and stb high while the gate word was 0, and at ff_n40C_1v89 ck4f fell at 6.63 ns and rose at 7.23 ns as the gate closed, so capture_ck4_low read 602.4 ps from that pulse. stbuf now has an rst input, which holds kb low through a nor in place of the close's last inverter, so the gate latch opens no path while the gate input is low, the counter is cleared and the close is idle. The decks that share the read capture stimulus hold rst until 9 ns, before the first preamble, and the capture post fails unless gate, st, stb, op, qa and qb are low and kd, ck4r and ck4f are high at 8.9 ns. The word clocks are measured only on pulses with both edges inside a burst window, from 2 UI before a burst's first strobe rise to 14 UI after it.

Gate left open behind a strobe input held high
   With the strobe buffer's input held high from 625 ps after each closing burst's fourth fall to the next preamble (capture_stuck_high), the input's rise ends stb's last pulse before the close fires, so kd is pulled back up through the stb0 pmos and the close never completes. op stays high, st rises with the input 340 ps after its release and stays high until the next preamble, and the next bursts read 20 of 40 bits wrong at ss_125C_1v71 (extracted strobe buffer of commit f37fc19). Held low, the close completes, but it lands after the release in every closing burst, so stb's fall counts as a stray edge (4 at tt_025C_1v80 and ss_125C_1v71). The fix is a latched close: a latch set by arm and stb0 starts the starved delay and holds it whatever the input does, and the gate stays closed until the gate input opens it again, with the idle timer made to run on time without an edge. It is built as described under Latched close armed from the counter's masters.


Latched close armed from the counter's masters
   The close must start on stb0's fourth rise, but the drawn counter and arm gate set arm 600 ps after a falling counter clock at ss_n40C_1v71, so arm, not stb0, started the starved delay at the slow corners. The counter's master latches hold the third count (ma_m low, mb_m high) from the middle of stb0's third pulse, and they change only after cc rises, so a nor of cc, ma_m and mb_mb (early) is high from shortly after the third stb fall to shortly after the fourth stb0 rise, and never inside the third pulse. The close is now a latch (clb, cl) set by stb0 with early or arm and cleared by the gate input or rst, and a starved stack on kd that stb0, early and a gate input already low start and cl holds. k, the inverse of kd, pulls st0 and stb0 low through a pair of 3.5 um nmos each, in series with an nmos on the inverted gate input, and kb closes the gate latch and the enable latch as before. After the close both strobes stay low whatever the input does until the gate input rises, which releases the hold-down pairs at once. A gate input still high at the fourth fall (the first burst of a seamless pair) blocks both the latch and the stack, so that burst gets no close pulse at all.

   The first attempts edited the extracted netlist of commit 2201912 by hand, with 1 to 4 fF on each new net, and ran the capture bench's deck in ngspice. A latch that started the starved delay and closed the gate through kb, enb and stb0 as before gave 752.4, 843.3 and 673.3 ps of close at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89: the latch's two stages came before the delay, and kb took 160 to 190 ps to pull stb0 down through enb. Starting the starved stack on stb0 in parallel with the latch, with k holding st0 and stb0 low, gave 495.8, 625.9 and 396.0 ps, but in the first burst of the seamless pair kd fell below half the supply for about 100 ps while the gate input was high. k as a nor of kd and the gate input stopped that but rose slowly through its series pmos (544.0, 672.8 and 444.2 ps). An inverted gate input in the stack with k an inverter again gave 503.2, 643.2 and 391.5 ps with a 1.5 um starved device, and 438.3, 578.1 and 327.5 ps with 2.25 um, but the stuck-low deck at ss_125C_1v71 then showed stb high for 624 ps: in the capture deck the ringing input ends stb's last pulse at ss, so there the figure reads short. A feedback nmos from k onto kd made a latch that rst could not clear, and the strobes never started.

   The first drawing passed DRC and LVS, but stbuf_skew read 4.2, 46.6 and 7.7 ps: after each close st's first rise came 58 ps late at ss_125C_1v71, because k was still high when the gate reopened. In capture_stuck_low at ss_125C_1v71 early fell before the latch was set, so the static pull-ups on kd and clb pulled them back up, and the close came 859 ps after stb rose (4 stray edges). kd and clb are now precharged only while stb0 is low and float while it is high, so an early arm that ends first only pauses them, and the hold-down pairs take the inverted gate input in series. That drawing met the skew row (5.9, 8.1 and 6.9 ps) but gave 475.3 ps of close at tt_025C_1v80 and 351.3 ps at ff_n40C_1v89, and the stuck-low deck at ss_125C_1v71 showed stb high for 717 ps. On its extracted netlist at ss_125C_1v71, arm beside early in the starved stack gave 676 ps, a further 2 um on k's pmos 668 ps, 1 um more on each hold-down device 639 ps, and a 4.5 um starved device on top 591 ps, with 295.0 ps of close at ff_n40C_1v89 (6 um: 568 and 282.4 ps). Drawn with these, stbuf_skew read 7.2, 10.2 and 6.0 ps. The first stb rise of the run came 10 ps after st's at ss_125C_1v71, and stb's rises moved by up to 18 ps from pulse to pulse with the state of the stacks under stb0's gates. A gate inverter twice as wide gave 7.6, 11.1 and 5.9 ps, and the stb0 devices moved to the foot of their stacks 7.7, 13.0 and 6.1 ps. st0's dummy pairs at 0.6 um a copy instead of 0.5 um met the row at 5.9, 8.5 and 7.2 ps (signoff run -j 3 signoff/stbuf.toml on commit ee89aff). The same drawing found a metal3 spacing error where a trunk that rises straight from its strip stood 0.695 um from a slot trunk, which the slot check had allowed, so the check now needs the full pitch.

   The table gives the benches on commit ee89aff, extracted strobe buffer in the models configuration (signoff sim signoff/ginzq.toml BENCH --corner CORNER).

   ==========================  ============  ============  ============
   Figure                      tt_025C_1v80  ss_125C_1v71  ff_n40C_1v89
   ==========================  ============  ============  ============
   capture_close               411.4 ps      561.2 ps      300.4 ps
   stb high, input held low    412.9 ps      605.5 ps      300.4 ps
   capture_errors              0 bits        0 bits        0 bits
   capture_skew                5.9 ps        9.5 ps        7.2 ps
   shorter word clock time     2330.7 ps     2437.2 ps     2204.4 ps
   capture_stuck_high_errors   0 bits        0 bits        0 bits
   capture_stuck_high_edges    0 edges       0 edges       0 edges
   capture_stuck_low_errors    0 bits        0 bits        0 bits
   capture_stuck_low_edges     0 edges       0 edges       0 edges
   stbuf_skew                  5.9 ps        8.5 ps        7.2 ps
   ==========================  ============  ============  ============

   The second row is capture's close measured on the capture_stuck_low deck. At ss_125C_1v71 the capture deck's ringing input ends stb's last pulse before the close does, so capture_close reads 44 ps short there. In the lane at ss_125C_1v71 and at ff_n40C_1v89 the read decks gave 0 errors in 127 bits with 16 words from each des4, and every lane row was met (signoff sim signoff/ginzq.toml lane --corner CORNER on commit ee89aff). The lane was not run at tt_025C_1v80. At tt_025C_1v80 every dqs_delay row was met (765.9 ps of range, steps of at most 33.86 ps, 3.96 and 3.86 ps of rise-fall difference at codes 0 and 31) and no dqs_idle sample read high (4.49 mV of margin at three sigma over 30 samples); neither was run at the other corners on this drawing.

   The close follows the process, not the starved current alone: from ff_n40C_1v89 to ss_125C_1v71 it grows 1.9 times, against the 2.4 that the 260 to 625 ps window allows, so the margins are about 40 ps at ff and 20 ps at ss. The idle timer still runs only while st is low. After a close it is not needed, since the latch holds the gate closed, but a gate that opens without a whole burst behind an input held high is still closed only by the next gate word. At ss_n40C_1v71 (signoff sim crossed/ginzq.toml capture capture_stuck_low on commit ee89aff) capture reads no bit errors and 533.4 ps of close, stb stays high for 560.4 ps with the input held low and gives no stray edge, and the skew is 16.5 ps against 14.9 ps before (Strobe buffer pass gate at the slow cold corner). The other crossed corners were not run on this drawing.


Plant file after the latched close
   The latched close puts the close latch and the delay's inputs on stb0 and holds st0 and stb0 through the new k pull-downs, which slows the strobe path. The model bench on the merged close (commit d0b4a0f) found the live strobe delay at code 0 47.0 ps and 55.8 ps later than the plant file at tt_025C_1v80 and ss_125C_1v71, so plant_drift missed its 25 ps (signoff sim signoff/ginzq.toml model at each corner). The plant file and the read scan were made again by make plant on that commit, which moved strobe_code0_ps by 47.0, 55.8 and 40.1 ps at tt, ss and ff and the gate delay by 27.4, 33.6 and 22.3 ps, and the logic trains on the new file.

Logic
-----

Calibration codes loaded inside a burst
   pu_sel and pd_sel took a new drive or ODT code on the clk_ser edge after cal_load, wherever the traffic stood, and read windows cover 12 of every 16 clk_ser cycles. A recalibration in traffic to counts one above the trained ones (75/77 to 76/78 on the typical plant, drive codes 84/86 to 85/87, ODT codes 24/24 to 24/25), with its load put on each of the eight word clocks of the traffic period in turn, moved the codes inside a window at 4 of the 8 loads, on the third or fifth word of a read window and on the second word of a write. The four codes now pass to the driver's select registers only in a clk_ser cycle that carries neither a write nor a read window, so the codes change while the driver is off.

Swapped read lanes passed
   With the read paths of bit lanes 0 and 1 swapped, the logic bench counted no failure, because each lane's PRBS7 checker seeds itself from the bits it receives and accepts any lane's sequence. The bench now keeps a scoreboard of the words written on each lane while the byte is trained and compares every word read on that lane with them. With the swap, lanes 0 and 1 read every word wrong in each case that reaches traffic (64 of 64 at typical).

Comparator plant with no timing
   The plant's comparator decided on any clock edge, so a start-up wait of 20 word clocks (200 ns against the reference's 1350 ns at typical) still calibrated to 75/77. On transistors the search deck of the zcal bench started 200 ns after the enables ends at 15/3, 7/3 and 31/7 at tt, ss and ff. The plant now returns a seeded random decision when the comparator is clocked sooner than the zcal bench's ready time after the enables, or sooner than 2.5 ns after a precharge ends. With the 20-clock wait all 14 decisions are unsettled, and the search ends at 126/31 and is flagged.

   The node's settle was first taken as the 60 ns that the zcal bench leaves between precharge and clock, which would have made the register's shortest settle (one word clock) fail. The same search deck clocked 2.5 ns after the precharge gives the counts of the 59.5 ns clock at all three locked corners, and 1.5 ns moves the slow corner's pull-down count by two, so 2.5 ns is the plant's figure and no settle that the register can set is too short.

Traffic phase of a code load in the bench
   The recalibration case first read the traffic engine's phase in the time step where cal_load rose. Icarus had updated some registers of that clock edge and not others, so the loads seemed to fall on even phases only and the case's own guard failed it. The phase is read at the following falling edge, and each recalibration's start-up wait is one word clock longer than the last (800 to 807), which puts the eight loads on the eight phases.
Two models of one read
   The model bench counted read errors by DQS code analytically, shrinking the eye by the receive chain's 40 mV offset and failing on the boundary, while the plant that the logic trains on sampled bursts with no offset and passed on it. At ss_125C_1v71 the two passing runs differed, and nothing checked that the logic's code lay in the analytic run. The plant's read is now the only one. It shrinks the sampler's eye on both sides by the time that the rx_offset row's bound (40 mV) is worth at the pad core's read slew (1.37 to 1.50 V/ns, 0.043 to 0.047 UI), a sample on the boundary fails, and bit 0's late start and early end apply only where it follows the opposite level. The model bench counts its read errors with that read over 16 bursts of 8 PRBS7 bits, and it fails when the logic's chosen code lies outside the passing run.

Typed-in plant parameters
   The plant's typical and fast parameters were typed in from older model runs (the typical strobe delay 235 ps off the live one) and lacked bit 0's end, so the training trace and the good-calibration cases centred a read that no longer existed. The parameters of the three locked corners are generated by make plant from one run of the model bench into the plant file of the test cases, which names its generator and commit, and the model bench prints how far its live timing lies from that file. The case that cuts the eye at code 31 moved DQ 500 ps by hand; it now moves DQ until the middle of the file's typical passing run sits at code 31, and the fast case's second start waits for the middle of that corner's run instead of code 12.


Logic flow
----------

Eight lanes summed in one word clock
   A trial of the stock flow on commit d3b88e9's logic (ss_100C_1v60 and ff_n40C_1v95, 35 % utilisation, no derate) routed clean but ended at -14.8 ns of setup slack at the slow corner, with a total of -5647 ns. The worst path ran 26.1 ns from a lane checker's history through that lane's sixteen-step error count, the adder over the eight lanes' counts and the 32-bit accumulation into u_seq.traffic_errors, all in one 10 ns cycle. Each checker now counts a word's compared bits and errors with an adder tree and registers them. In traffic each lane's counts wait in a counter of its own, and one lane's counter a clock is added to the traffic totals. A probe's error total for the trace is summed one lane a clock in a phase of eight clocks after the engine ends (P_SUM), and the centre's gate is looked up a clock before it is used (P_PICK). The training traces at tt, ss and ff are the same as before, code for code.

clk to clk_ser timed through a comparison
   The same trial had a -1.44 ns path from tick (clk) to u_gate.gate_d (clk_ser). first_half was the comparison of tick with tick_ser, and gate_ser compared every UI of the word with the gate's first UI and first UI plus four. first_half is now a register that takes the comparison a clk_ser cycle ahead (the flag alternates), and the gate window is a 48-bit mask made from gate_ui at the read command and shifted out a word a clock. Before placement these paths went from -3.07 ns to more than 1 ns of slack at the slow corner.

Adders mapped to the kit's adder cells
   Synthesised with the platform's adder map, the pipelined logic still missed by 2.0 ns before placement (the lane bit counters, the probe's error sum and the trace registers), because the flow maps adders to sky130_fd_sc_hd__fa and __ha cells, which ripple at about 1 ns a bit at ss_100C_1v60. With ADDER_MAP_FILE empty, abc builds the carry logic itself, and the worst path before placement was -0.22 ns, a FIFO word bounded to half a clk_ser period, with the cell area 0.6 % smaller.

Table writes decoded from the bus
   APB writes to the 66-entry calibration table subtracted the count's offset from paddr and decoded it within the 7 ns that the input delay leaves (-0.76 ns before placement). Writes now land one clock after the access phase from registered address, data and strobe, which no APB read can see, and each entry compares the held address with its own count.

No -datapath_only in OpenSTA
   OpenSTA here rejects set_max_delay -datapath_only (STA-0563). The FIFO crossings are bounded with set_max_delay -ignore_clock_latency and their hold checks are false paths: one clk_ser period for a FIFO word and half of one for the Gray pointers into the synchronisers.

Ports timed against an ideal clock
   After the clock trees were built, output ports missed by up to 1.76 ns at the slow corner (prdata, and ser_d by 0.6 ns), because the launching registers saw 2.8 ns (clk_ser) to 3.0 ns (clk) of tree delay while the external delay counted from the clock port. The SoC balances its trees with the byte's at the leaves, so the port delays now count from a leaf register of each tree (-reference_pin u_seq.trained for clk, u_gate.command for clk_ser), and the same outputs had 2.2 ns of slack.

Hold at the fast corner after routing, and routing passes for antennas
   The run on commit f265e40 (50 % utilisation, place density 0.62, hold margin 0.05 ns, 3 cores) ended with no routing violation, a 5 % derate, +0.082 ns of setup slack and +0.159 ns of hold slack at the slow corner and +2.095 ns of setup slack at the fast one, but -0.016 ns of hold slack at the fast corner on 15 endpoints (total -0.156 ns), since the routed parasitics took more than the 0.05 ns margin. It took 53 min, 41 of them in detailed routing: the first pass began with 11,488 violations and took 23 min, and two antenna repairs after it (20 and 2 nets) each cost another pass with its pin access (3.4 min each). The hold margin is now 0.15 ns, and every cell gets a site of padding on each side at 45 % utilisation with the placement spread evenly (PLACE_DENSITY_LB_ADDON 0.1). Pin access then took 36 s, and the first pass began with 9,589 violations and took 11 min. On commit 0b082ee every flow row is met (+0.041 ns of setup slack at the slow corner, +0.101 ns of hold slack at the fast one), in 26.8 min on 4 cores (22.7 min in a second run).

Antenna repair after detailed routing, and the flow's run time
   Detailed routing still leaves about 20 nets over the antenna ratio, and their repair costs a second pass of 2.7 min, its pin access included. Diodes put in after global routing with a 20 % ratio margin (27 more nets repaired there, 8 diodes) still left 21 nets after routing on commit 0b082ee, so the second pass stays. The first pass alone takes 11.9 min on 4 cores (it keeps 3.7 of the 4 cores busy in each iteration, so 3 cores would add about a third), and with global routing (3.0 min) and placement (3.8 min) the flow took 26.8 min against the 20 min aimed at. A second run of the same commit by signoff sim gave the same figures in 22.7 min, with 12.8 min in detailed routing, so the machine's other work accounts for part of the spread. Half of met1's capacity held back in global routing (layer adjustment 0.5 on met1, 0.2 above) cut the first pass's violations to 8,065 and its time to 7.6 min, but the antenna repair then took two more passes, and the run took 22.6 min with the same rows met (+0.024 ns of setup slack at the slow corner), so it was not kept. The flow now runs on 8 threads, and on commit 640dc4b it routed the same design with the same rows (+0.0406 ns of setup slack at the slow corner, +0.1006 ns of hold slack at the fast one, 25,628 instances) in 16.6 min alone on the machine, 7.0 min of it in detailed routing (benches/flow.py --cores 8). Beside the other benches the extra threads also take a larger share of the machine for the flow, which is the longest single run.

Flow started under a calling make's job server
   In the first whole run with the flow, on commit 55cbcda, the flow bench stopped within seconds with "No rule to make target 2_1_floorplan.sdc". ``make test`` runs the three sign-off configurations through ``make -j 3``, so MAKEFLAGS carried -j and the job server down through signoff to the flow's own make, which then started the floorplan before synthesis had written its files. The bench now runs the flow's make with the caller's MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES removed (tests/test_flow.py).

Read benches from reset
-----------------------

Read decks that started out of reset
   The lane's read decks tied des4's rst to vss, and their operating point at ss_125C_1v71 had the strobe gate and op high and the strobe buffer's counter at 1/0. The first burst read right only because the gate word's clocks flushed the gate input low before the preamble, and nothing checked it. The model's read timing runs and the delay bench held their gate word high from the start, so the gate was open before the first preamble by design. Every read deck now holds rst high from its operating point to 3 ns and opens the gate with the gate word inside the first preamble, and each fails unless the gate input, op, en, st, stb, the counter (qa, qb), both des4 dividers (a, b) and ck4 hold their reset levels over the ns that ends a quarter UI before the first preamble reaches the pads (benches/reset_state.py).

Gate input high holds the gate open under rst
   With rst held, the model's read timing run at DQS code 0 at tt_025C_1v80 (extracted strobe buffer of commit f37fc19) starts with the gate input at 1.8 V from ser8's latches and op at 1.8 V, because a high gate input keeps the gate open whatever the close does. The gate word's clocks take the input low within 3 ns, and the gate, counter and des4 are in reset from there to the preamble. A deck whose serialiser is not clocked before the preamble would start with the gate open.

One undriven UI between the lane's read bursts
   The lane left the pins undriven for 1 UI between bursts, shorter than the time that the DQS receiver needs to settle on its own offset after the postamble, so it could not show a receiver or a gate close that fails on an undriven pair. The bursts are now 21 UI apart, 10 UI undriven between the release of DQS and the next preamble, and the lane prints the shortest gap from the DRAM's enables (lane.read_gap_ui).

Strobe receiver idle
--------------------

Undriven strobe pair read as 1
   Between read bursts the DRAM lets go of DQS and DQS#, both pads settle at VTT through the ODT, and the strobe receiver reads its own offset. On the dqs_idle deck at tt_025C_1v80 (schematic, 30 mismatch samples) 19 of the 30 receivers read 1 there. The gate word's ``gate`` could not switch a pull for the idle time, because it is high for 4 UI from inside the preamble and falls in the middle of the burst, before the pad's last strobe edges at short codes. A weak pull switched with the ODT now holds DQS below VTT and DQS# above it, about 30 mV apart on an undriven pair, and all 30 samples read 0. While the DRAM drives, its 34 ohm output shunts the pull to about a third of that, and the shift of the driven crossings at the pad that remains has not been measured.

Write eye over temperature
--------------------------

Rising and falling edges part at the cold end of the slow corner
   The lane's write deck alone at ss, -40 C, 1.71 V gives 335.9 mV and 0.650 UI about VREF with the midpoint 22.2 mV high, and at the pad the shortest high pulse lasts 658.7 ps and the shortest low 545.5 ps. Probed inside the same deck, ser8's output is nearly symmetric (shortest high 618.5 ps, low 600.1 ps, against 594.1 and 610.3 ps at 125 C), and the pre-driver and driver take 553.4 ps from a falling txd to the pad's VREF crossing and 502.7 ps from a rising one (544.9 and 515.5 ps at 125 C). Most of the difference is in the first stage. The pull-down's turn-on waits for pd0 to rise through the weak 3 um PMOS stack that sets break before make, 169 ps at -40 C and 146 ps at 125 C, while the pull-up's turn-on waits for hb0 to fall through the NMOS stack, 70 and 88 ps. The two deliberate delays move in opposite directions with temperature. The pre-driver bench now prints this difference (pad_delay_skew_ps), which no row measured before. A 6 um stack on pd0 brings it to -6 to -22 ps over the corners but breaks break before make by about 30 ps, and speeding the pull-up's turn-off to win that back (20 um on hb0's PMOS stack, wider NOR NMOS or wider ub PMOS) slowed the rising edge more than the falling one. The entries below give the designs tried after that. The design of commit 2201912 is kept.

Pull-down gate mirrored from the pull-up's
   The first redesign gave the pull-down its own copy of hb0's gate, fed from an inverted data input, so that both turn-ons wait for an NMOS stack to fall and a PMOS to rise. The falling less rising delay then moved by only 7 ps between -40 C and 125 C at ss (-45.4 and -38.5 ps with the first sizes), but the pull-down's turn-off now rose through the gate's PMOS stack into the 26 um pds inverter. Break before make on a rising data edge then spanned 14 to 58 ps over the corners, and the pad's rising edge took 98.1 ps at ss_125C_1v71 with a 12 um stack and 103.4 ps at ss_n40C_1v71 with a 20 um stack, against 80 (predrv, schematic, signoff sim on the tree of commit 2201912 with the mirrored gate). It was not carried to the write deck.

Rise and fall delays matched, eye low at 125 C
   Moving the pull-down's deliberate delay from pd0's PMOS stack to a weak NMOS on pd1 (1.2 um), with a 10 um stack on pd0, 14 um on hb0's PMOS stack and 3.8 um on its NMOS stack, met every pre-driver row: pad delay skew 8.9, 11.2, 7.0 and 8.2 ps at ss_n40C_1v71, ss_125C_1v71, tt_025C_1v80 and ff_n40C_1v89 (15.1, 7.1 and 6.8 ps at the other crossed corners), break before make at least 7.6 ps and pad edge at most 73.3 ps (predrv, schematic, signoff sim on commit 21b9b10). The write deck at -40 C then gave 391.4 mV and 0.755 UI with the midpoint 2.6 mV low, but at ss_125C_1v71's own 125 C it gave 338.2 mV with the midpoint 24.5 mV low, against 385.3 mV and 0.2 mV high with the kept design (write, schematic, signoff sim on commits 21b9b10 and 2201912). The rest of the write path drifts with temperature on its own. On both designs the eye is centred when the pre-driver bench's falling less rising delay is about 8 ps at -40 C and about 30 ps at 125 C, and the midpoint moves by 0.46 and 0.59 mV a ps there. ser8 accounts for much of that drift, its shortest high pulse being 18 ps longer than its shortest low at -40 C and 16 ps shorter at 125 C. A pre-driver that stays within the 20 ps of predrv_pad_delay_skew at both ends therefore leaves the midpoint at 125 C about 9 mV low at best. A third design raised the delay difference at 125 C (10 um and 4.4 um on hb0's stacks, 8 um on pd0's, 4 um on hb1's PMOS, 4.5 um on pd1's PMOS and 1.05 um on pd1's NMOS). It met the pre-driver rows (11.0, 12.6, 5.3 and 15.2 ps, break before make at least 8.9 ps, pad edge at most 75.1 ps) and gave 357.0 mV at 125 C with the midpoint 15.3 mV low, but the write deck at -40 C did not reach its operating point (next entry).

Write deck's operating point stalls with a weaker pd1 pull-down
   At ss, -40 C, 1.71 V the write deck's source stepping fails on every design tried, and ngspice falls back to its transient operating point, which finishes on the kept design and on commit 21b9b10 (about 70 s a deck). With pd1's NMOS at 1.1 or 1.05 um it had not finished after the bench's 15 minutes (write, signoff sim on the tree of commit 21b9b10 with the third design's sizes, and with 1.1 um and 4.2 um on hb0's NMOS stack). Plain ngspice on the same deck with the bench's .spiceinit gave the same stall at 1.0, 1.05 and 1.1 um, also with hb0's PMOS stack at 14 um or hb1's and pd1's PMOS at 6 um, and finished in both combinations tried with 1.2 um. The last design therefore kept 1.2 um and loaded pd1 instead (next entry).

Pull-down delay on a loaded pd1
   The fourth design kept pd1's 1.2 um NMOS and added a 1.2/0.5 um NMOS gate as a load on pd1, with 4.4 um on hb0's NMOS stack, 8 um on pd0's PMOS stack, 4 um on hb1's PMOS and 4.5 um on pd1's PMOS. The weaker hb1 PMOS slows the pull-up's turn-on when cold as pd0's stack slows the pull-down's, and the weaker pd1 PMOS keeps break before make on a rising edge from growing when cold. The pre-driver's delay difference is then nearly flat over temperature and sits a few ps positive, the most that the row's 20 ps leaves at ff_n40C_1v89. Its figures are in the table (schematic, commit 75f4f51, signoff sim predrv at each corner and write with the at= shown).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Pad delay skew
        - Break before make
        - Pad edge
        - Write eye
      * - tt_025C_1v80
        - 3.5 ps
        - 9.0 ps
        - 59.9 ps
        - 403.5 mV, 0.730 UI, midpoint 11.9 mV low (25 C, 1.8 V)
      * - ss_125C_1v71
        - 8.8 ps
        - 5.5 ps
        - 74.0 ps
        - 354.5 mV, 0.686 UI, midpoint 17.8 mV low (125 C, 1.71 V)
      * - ff_n40C_1v89
        - 14.4 ps
        - 2.5 ps
        - 51.5 ps
        - 444.1 mV, 0.761 UI, midpoint 4.9 mV low (-40 C, 1.89 V)
      * - ss_n40C_1v71
        - 7.7 ps
        - 23.4 ps
        - 68.5 ps
        - 397.3 mV, 0.757 UI, midpoint 0.4 mV high (ss_125C_1v71's models at -40 C, 1.71 V)
      * - ff_125C_1v71
        - 7.7 ps
        - 10.0 ps
        - 58.6 ps
        - not run

   At 125 C the write eye keeps 4.5 mV over 350, against 35.3 mV before, because the rest of the write path is centred there at a larger delay difference than the pre-driver row allows. Every write deck read 0 errors in 127 bits. The margin at 125 C depends on that drift, which lies outside the pre-driver. The lane and the model bench at ss_125C_1v71 then stopped after 11 s in the model's characterisation of the pre-driver's edges (the fall runs from 1.034, not settled at 1 and 0), which the kept design passes, so this design was taken out as well. The cause was not traced. The pad's settled levels in that edge record are the same as with the kept design (1.366 V and 0.340 V).


Read window at the ends of the DQS code range
---------------------------------------------

Strobe at DQS code 0 inside the data eye
   With the DQ code at its reset value of 5, the read path as the lane wires it read all 48 bits right at DQS code 0 at every locked corner. Each bit's latest start at the DQ delay line's output came 85.5, 153.9 and 36.0 ps before the instant at which its sampler takes it at tt, ss and ff, so the passing codes ran on below code 0, and the logic's training, which takes only a run that touches neither end, ended in FAIL with the run cut at code 0 (read_ends at each corner on commit 4200800). The benches had passed because training ran only on the model's plant. Its sampler eye is the eye width at the delay line's output centred on the mean data edge and narrowed by 40 mV of receiver offset on each side, which put its first passing code at 3, 1 and 5 and scored the margin that the transistors show at code 0 as a failure. No bench read on transistors near either end of the code range.

   The samplers take their input's level well after their clock crosses VDD/2: 57.5 and 52.5 ps for rising and falling data at tt, 87.5 and 77.5 ps at ss and 32.5 and 37.5 ps at ff (copies of the extracted sampler clocked by the read's own st rise, each taking dqd's own recorded edge, 5 ps apart). The bits of the reads themselves agree: over the reads at tt with the DQ code at 11 and at 12, the latest rising data edge that a sampler took as new came 46.5 ps after its clock's crossing and the earliest that it kept as old 61.5 ps after it, and 40.6 and 52.4 ps for falling data. A strobe some tens of ps before a data edge at its clock therefore still reads the new bit, and the lead and lag rows count from the sampling instant.

   The DQ path carries a copy of the strobe's delay line, so raising the DQ code moves the data later by whole steps at every corner, and the window moves by the same number of codes wherever the step lies. It needs no new circuit, so the code was chosen by the runs below, and the strobe path's fixed delay and an added delay in the DQ path were not tried. At code 11 the lead at code 0 was 52.1, 36.3 and 75.6 ps and the lag at code 31 217.7, 452.1 and 74.5 ps at tt, ss and ff, so ss missed the 40 ps. At code 12 they are 82.2, 68.5 and 96.2 ps and 198.4, 420.4 and 57.7 ps, and training on each corner's transistor window ends trained at DQS codes 13, 10 and 16 with 0 errors in 6464 traffic bits (read_ends, signoff sim at each corner with the DQ code at 11 and at 12 on commit 4200800). The reset value is 12.

   The DQ path's line at code 12 carries more loaded nodes than at code 5. A lone 250 ps pulse through dly alone keeps 97.9, 78.2 and 100.3 % high and 89.0, 56.6 and 95.2 % low at code 12 at tt, ss and ff, against 86.2 % low at ss at code 5 (dly_pulse). The receive chain's own lone bit, 25 mV about VREF after an opposite full-swing bit, still reads 0 errors through the line at code 12 at ss (rx_overdrive, rx at ss_125C_1v71 without mismatch samples). At the four crossed corners the low pulse keeps 53.4 % at ss_n40C_1v71, 88.8 % at ff_125C_1v71 and 89.0 % at both resistor corners at code 12, and rx_overdrive reads 0 errors at each (signoff sim crossed/ginzq.toml dly_pulse and rx without mismatch samples on commit 3f63f35).

Sampling delay on clean edges
   The first sweep of sampler copies drove them with 50 ps ramps through 100 ohm, as the sampler bench does. At ss it gave 94.5 ps for rising data and 53.9 ps for falling data, while the bits of the read itself placed the flips at 76.0 to 85.5 ps and 63.2 to 78.7 ps, because dqd's own edges are slower and unequal. The copies are now clocked by the read's recorded st rise and take dqd's recorded edges, which give 87.5 and 72.5 ps there, each within the 5 ps step of the read's own bracket.

Both ends of the code range at once
   read_ends first ran its code 0 and code 31 decks side by side. Each holds about 1.8 GB, and with the runs of three corners and two DQ codes at once the kernel killed a deck's operating point run at ff. The bench now runs its two decks one after the other, so a corner holds one deck at a time.

Setup slack at the flow's slow corner after the new reset value
   With the DQ code's reset value at 12 the whole run on commit b45ed90 routed the logic with no violation, but with -0.067 ns of setup slack at the slow kit corner, against +0.041 ns before. Two of dq_code's five flops change between set and reset, and the placement moves. The worst path runs from a table entry through the APB read multiplexer to prdata, 9.77 ns against 9.71 ns required with the 3 ns output delay, so the margin of +0.041 ns had been the placement's. A table read was combinational from the table's flops to the port, about 6 ns of logic against the 7 ns that the output delay leaves. APB reads now take one wait state, with the address registered at the end of the setup phase and the selected data at the end of the first access cycle, so prdata leaves from registers. The flow bench on commit 90d8aa5 gives +0.247 ns of setup slack at the slow corner, with 5.01 ns at the prdata ports and 2.92 ns from the table to the prdata registers.

   The wait state moved the logic bench's recalibration case off its own coverage: its eight loads fell at traffic phases 0 and 4 only, because each request's time followed from the bus cycles spent polling. Each request now starts at traffic phase 0, and the start-up wait alone walks the load over the eight phases.
