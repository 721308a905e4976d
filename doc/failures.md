# Design failures

Each entry is a design attempt that failed, its cause and its fix.

## mixcore: switch on-resistance twice the plan's
- Failed: a 60 um nfet_01v8 switch (L 0.15) measured 25 ohm at V_GS 1.2 V and tt, against the 10 ohm that the S11 budget assumes.
- Cause: the plan's estimate took a larger mobility than the kit's model gives at 0.6 V of source level.
- Fix: 120 um, which gives 12.5 ohm at tt and 14.8 ohm at ss (DC sweep of one switch at 0.6 V). The gate load and the LO power roughly double.

## bias: reference current low
- Failed: the first cut of the beta-multiplier gave 16.4 uA at tt against 20 uA.
- Cause: the K = 4 pair runs in moderate inversion, where the strong-inversion formula for the source resistor is about 20 % off.
- Fix: source resistor shortened from 3.2 to 2.4 um of res_high_po_0p35 (20.8 uA at tt, 14.8 uA at ss_cold, 18.4 uA at ff_cold; blk_bias).

## tia: latched at the supply
- Failed: the outputs and inputs rested together at vdd with the input pair cut off, in the operating point and after power-up.
- Cause: the OTA inputs have no DC path except R_F, so the all-high state is self-consistent.
- Fix: two nfet followers with their gates on the tail node lift the first stage out of that state; they leak under 50 nA in normal operation.

## tia: output common mode 0.16 V high
- Failed: the CMFB could not pull the output common mode down to 0.6 V.
- Cause: a fixed first-stage load with only a small CMFB-controlled part left a current offset outside the loop's range.
- Fix: every first-stage load transistor is a mirror of the CMFB diode.

## tia: multi-finger mirror ran 12 % high
- Failed: five-finger first-stage loads carried 12 % more current per micron than the single-finger diode they copy.
- Cause: the kit's model gives multi-finger devices different edge effects.
- Fix: the loads are separate single-finger copies of the diode.

## tia: bench pulled the inputs to ground
- Failed: the switch-on loop gain read -12 dB.
- Cause: the bench's 50 ohm antenna had a DC path, which the real 25 pF input coupling does not.
- Fix: 25 pF coupling in the loop bench, as in rfin.

## tia: start-up followers drew current when off
- Failed: with en low the followers drew 9 to 51 uA.
- Cause: the tail floated up when off and turned the followers on into the grounded first stage.
- Fix: the tail is pulled low when off as well (about 20 nA left).

## tbuf: folded cascode short of bandwidth
- Failed: the first follower, a folded cascode, could not reach 40 MHz into 10 pF under 2 mW.
- Cause: 20 to 30 % of the input pair's signal current was lost at the fold node.
- Fix: a two-stage Miller OTA with a low-current PMOS input pair and a 2.9 kohm nulling resistor.

## tbuf: weak bias switch at ss_cold
- Failed: the ib switch had only 0.55 V of V_DS headroom at ss_cold.
- Fix: an 8 um nfet_01v8_lvt.

## clkgen: slow complement inverters skewed lo270
- Failed: lo270 came out narrow and the spacing was 0.9 degrees off at tt.
- Cause: minimum-size inverters for the divider complements had not settled by the next clock edge.
- Fix: the complement inverters are size 4.

## clkgen: enable retimed by a TSPC flip-flop glitched
- Failed: the first pulse after enabling was 18.6 % wide at ss_hot, and at ss_cold the sequence started with lo180.
- Cause: a 9-transistor TSPC flip-flop glitches when its output stays high and arrived late at ss.
- Fix: lo_en is latched while the slave is high and passed through two window latches, so lo0 is always the first pulse and lo270 the last.

## clkgen: PMOS-clocked latches left a slow complement
- Failed: 1.3 degrees of spacing error at ss_hot.
- Cause: the slave complement reached only 0.62 vdd when clk2x_n rose.
- Fix: NMOS-clocked latches, and the divide-by-8 moved off the slave output.

## clkgen: shared clock net moved the spacing
- Failed: 0.3 degrees of spacing error.
- Cause: a latch loads its clock differently with each data value, and it shared the phase gates' clock net.
- Fix: separate clock buffers for the latches and for the phase gates.

## clkgen: pulse width followed the input switching point
- Failed: widths spread from 23.1 to 25.4 % over the corners.
- Cause: the input inverter's switching point sets where the 40 ps input edge is cut.
- Fix: input inverter wp 5, wn 1.8, and the NAND3 clock PMOS centres the width.

## mixcore: switch-gate edge slower than 60 ps
- Failed: 66 ps at tt and 76 ps at ss with the final inverter at wp 30, even with an ideal 10 ps input edge.
- Cause: the final PMOS alone is too weak for the 120 um switch gate.
- Fix: wp 45 (51 ps at tt, 59 ps at ss_hot); the NAND3 clock PMOS in clkgen went from 3.8 to 5 um to take back the 1.4 % of width that this added.

## plain ngspice picked other model bins
- Failed: copies of run decks run without the sign-off command's start-up file gave pulse widths up to 0.6 % off.
- Cause: without `set ngbehavior=hsa` ngspice picks another model bin for devices with nf > 1.
- Fix: every deck that the project runs itself writes a start-up file with that setting.

## vm: narrow code segments ran at another current density
- Failed: g was 1.6 % low and p 3 to 5 LSB off.
- Cause: 0.42 um single-finger segments fall in another model bin than the wide fixed device and ran at 1.3 to 2.5 times its current density.
- Fix: every segment at least 7.2 um in 1.8 um fingers, and the LSBs in separately degenerated cells.

## vm: lvt fingers of 0.42 um would not simulate
- Failed: pfet_01v8_lvt with 0.42 um fingers stopped with "u0 not positive", and with a Vsat error at ff_cold.
- Fix: fingers of 0.6 um or wider.

## vm: steering switches skewed the ratios
- Failed: ratios off by up to 1 %.
- Cause: 0.42 um steering switches dropped 13 mV on the larger p segments and 4 mV on the Q segments.
- Fix: switch width scaled with segment current.

## sumtia: regular-V_T cascode out of headroom
- Failed: a pfet_01v8 cascode needed its gate at about 0.06 V at ss_cold.
- Fix: lvt cascodes.

## sumtia: fold nodes at 0.09 V
- Failed: the outputs went to the rail.
- Cause: the NMOS cascode-bias diode ran at too low a current density.
- Fix: a W 0.42, L 1 diode.

## sumtia: fixed sinks 9 to 18 % high
- Failed: the CMFB ran out of range.
- Cause: sinks mirrored from a 1.5 um single-finger diode with other finger widths.
- Fix: the same finger width on both sides, all in the widest bin.

## sumtia: CM phase margin of 20 degrees
- Cause: the pole of the sense RC, then the CMFB reference node bouncing through the pair's C_GS (a pole near 14 MHz).
- Fix: sense capacitors (47 degrees), then a decoupling MIM on the reference (67 to 71 degrees).

## vm: CMFB pair in triode at ss_hot
- Failed: 9 mV of V_DS - V_DSAT.
- Fix: wider diode loads and the pair's bodies tied to vdd.

## device bypass made the IF output wander
- Failed: with `.option bypass=1` (26 % less CPU) the 5 MHz output of vm and sumtia moved by 1 to 2 % from one 200 ns window to the next, and the whole receiver's image window read anywhere from 1.8 to 6.7 mV.
- Cause: ngspice then skips devices whose terminal voltages moved less than its tolerance, which leaves millivolt steps on slow baseband nodes.
- Fix: no bypass in any bench (vm and sumtia alone then hold 57.53 mV to four digits from 200 ns on).

## tia: CMFB return ratio started at -176 degrees
- Failed: the loops bench read the TIA's common-mode return ratio as 33 dB at -176 degrees at 100 kHz, which no phase margin can be taken from.
- Cause: the inputs reach DC only through R_F, so the input common mode follows the output's. Through the 23 kohm of the plain tail, a rise of the input common mode cut the tail current and lifted the outputs: an inner loop with a gain near 16 at tt and 26 at ss_cold.
- Fix: a cascoded tail at L 1 (about 2 Mohm); the return ratio now starts within 0.4 degrees of 0 at 1 kHz at every corner, with 65 to 78 degrees of margin. An L 0.5 tail with its cascode was not enough at ss_cold.

## tia: outputs railed at start-up after the tail cascode
- Cause: the 5.4 pF tail gate was pulled down by 20 uA alone (about 200 ns), and the rising tail coupled the cascode gate above vdd.
- Fix: a pull-down on the tail gate that acts only while the tail node is low, the cascode gate held low when off, and a 5 pF MIM on it.

## tia: output common mode 5.8 mV low at ss_cold
- Cause: the CMFB tail stayed on the old bias while the main tail got its own.
- Fix: the CMFB tail on the same cascoded bias at 1/5 scale.

## trim: the I-only and Q-only split does not add up to the image
- Failed: in the sign-off run the trim jobs stopped on the DR-10 check: I-only plus Q-only differed from the normal-mode image by 28 to 59 % at tt. The parts are about 28 mV each and the untrimmed image only about 1 mV, so the check asks for the parts to 0.1 %.
- Cause: the image windows started 100 ns after the tone or mode change, and the change starts a transient as large as the wanted tone that decays with a time constant of about 22 ns (the summing TIA's 9 MHz feedback pole). A one-cycle DFT from 100 ns on still holds about 1 % of it, as much as the image itself. A design-time run of the IF chain alone at tt (tia, vm, sumtia and tbuf behind four ideal 240-ohm mixer paths) showed the image estimate falling 2.96, 2.53, 2.48 mV for windows 100, 150 and 200 ns after the change, and, settled, I-only plus Q-only within 0.1 % of the normal-mode image at every window from 300 to 650 ns: the mode change itself holds the operating point.
- Fix: every window starts 200 ns (about nine time constants) after lo_en or a change: rx measures the image from 600 ns and runs to 800 ns; the trim's runs A1 and A2 measure at 250 and 650 ns and run to 850 ns, and run B measures at 250 ns.

## trim: the split check still fails with 200 ns windows after each change
- Failed: in the next sign-off run the split check missed by 31 % and 19 % at tt and by 13 % and 17 % at ss_hot (samples 1 and 2); rx at tt now reads 40.7 dB of image rejection with its image window 200 ns after the tone change.
- Cause: the whole receiver settles far more slowly after start-up than after a tone or mode change. In the trim runs the image and the Q-only part, measured 200 ns after a change, hold to 0.1 % from one window to the next, but the I-only part, measured 200 ns after lo_en, moves by 1 to 5 % between windows 50 ns apart: the IF output's DC (mismatch offsets of 4 and 13 mV at the TIAs) is still ramping, 0.5 mV in 50 ns, and leaks into the one-cycle DFT, and at ss_hot the TIA outputs themselves ring for some 400 ns (27.2 to 30.0 mV before settling at 27.34 mV). A DFT that also fits a linear or quadratic trend cuts the miss only to 3 to 14 %.
- Looking for the slow start-up: design-time runs of the IF chain alone at ss_hot (mismatch sample 1, the mixer replaced by four 240-ohm paths to a node held by 25 pF, each 2.5 min of one core), a base run and four variants, each changing one thing in a copy of the cells. Not the TIA's tail-cascode bias vcas: with four times its current it settles by 100 ns and nothing else moves. Not the tail's gate bias: held at its settled 0.7063 V, nothing moves. The TIA's common-mode reference (0.8 pF on its divider): with that capacitor 25 times smaller the TIA output common mode settles by 100 ns (instead of creeping from 0.61 to 0.57 V over 300 ns), but the input common mode and the TIA outputs still creep. The input coupling capacitor: with 2.5 pF in place of 25 pF the input common mode settles by 200 ns and the TIA's 5 MHz output to 0.04 % by 250 ns, yet the IF output still moves by about 0.5 % between windows up to 400 ns. So several nodes are slow together: the baseband common mode behind the 25 pF input capacitor, the TIA's common-mode reference, and something after the TIAs.
- Fix: not done. Next: measure the precise parts in windows some 600 ns after start-up (the trim's runs about 40 % longer), or speed those nodes up (a start-up precharge of the input capacitor and of the common-mode references) and check again.

## op: the TIA's headroom read -653 mV
- Failed: the operating-point bench gave the TIA a smallest V_DS - V_DSAT of -653 mV at tt (-686 mV at ss_hot) in the sign-off run.
- Cause: the cascoded tail brought two enable switches, xbcs (the cascode bias's supply switch) and xbsten (the start-up path's switch), which work in triode by design, and the bench's list of switches did not name them, so it held them to the saturation margin.
- Fix: both named in the list. Read again from the same run's operating points, the TIA's smallest margin is 141 mV at tt and 104 mV at ss_cold, at the tail device.

## noise: the bench printed no figure
- Failed: in the sign-off run ngspice stopped the noise deck's script on `f[0]`: with one frequency point the noise plot's spectrum is a scalar, so the figure line printed nothing.
- Fix: the figure takes the mean of the one-point spectrum. The estimate it now prints is 32 dB at tt, far above the architecture's 5 to 6 dB budget. The frozen-LO deck holds one path on, so the 50 ohm source sees the TIA's 230 ohm input and the 25 pF input capacitor at 5 MHz directly, not their 4-path transform near 50 ohm; how much of the 32 dB that accounts for, and how much is the TIA's own noise, has not been worked out. The row is a stretch row; a better estimate is open.

## clkgen: block testbench without the LO line
- Failed: once the top level's 45 fF line was on each lo*_pre, the switch-gate edge was 65.9 ps at ss_hot and 60 to 63 ps at fs_hot, sf_hot and sf_cold, against 60 ps.
- Cause: blk_clkgen_pulses loaded lo*_pre with only the 20 fF inside clkgen and read 59.1 ps, so the receiver was already past the limit before any drawn wiring.
- Fix: the testbench carries the line. Final inverter wp 65 wn 20, pre-driver stages 10/4.5 and 28/16 (47.6 ps at ss_hot, 48.1 to 48.3 ps with four mismatch samples). clkgen with its final inverters takes 7.1 mW at tt instead of 5.9 mW.

## clkgen: larger pre-driver narrowed the pulses
- Failed: widths fell to 22.5 % at ss_hot.
- Cause: the NAND3's three-high NMOS stack slowed into the larger first pre-driver stage, so each pulse started later.
- Fix: the stack devices went from 3 to 4 um (24.6 to 25.4 % over the four corners).

## clkgen: centre spacing with mismatch
- Failed: 0.58 to 1.30 degrees at ss_hot and up to 1.57 degrees at ss_cold with four mismatch samples, against the 0.5 degree row, which is judged at nominal.
- Cause: mismatch in the input clock buffers and the NAND3 clock devices moves lo90 and lo270 against lo0 and lo180. The drivers and final inverters add almost nothing (one sample with each group's mismatch removed in turn).
- Fix: none in the circuit. The phase code absorbs it, and the trim prints the room left in the phase code. Doubling the first two buffer stages gave 0.40 to 0.95 degrees for 0.26 mW but moved the width by about 1 %.

## receiver: RF node left at 0.21 V while the LO is gated
- Failed: with the receiver started settled at ss_hot, S11 at 902 MHz still moved from -9.9 to -9.5 dB between 150 and 290 ns, and the wanted output carried a 0.3 % bump until some 340 ns.
- Cause: while the LO is gated every switch is off, so the RF node behind the 25 pF input capacitor had no DC path but junction leakage and sat at 0.21 V in the operating point. The first LO pulses shared its charge with the baseband, which pulled the baseband common mode down by 60 mV; it recovered with a time constant of about 75 ns.
- Fix: a 20 kohm res_high_po resistor across each switch holds the RF node at the baseband common mode while the LO is gated. The four together shunt the port with 5 kohm.

## simulation: a longer time step broke the I/Q balance
- Failed: with the breakpoint-free clock source, a maximum step of 50 ps moved Q/I by 5.7 % and 1.8 degrees at ss_hot, and 34 ps (16 steps a clk2x period) by 0.3 % and 1 degree, against 25 ps on the same circuit.
- Cause: the 32 ps clock edges are not resolved, and the error differs between the phases.
- Fix: the maximum step stays at 25 ps. The breakpoint-free source and reltol 2e-3 at 25 ps agree with the pulse source at reltol 1e-3 to 0.02 % in the output, 0.05 % and 0.01 degrees in Q/I, and 0.1 % in a 2.9 mV image (ss_hot, same circuit), and take 28,000 time points for 700 ns instead of 55,600.

## measurement: half-cycle windows scatter
- Failed: a half-cycle least-squares window (tone, constant and drift, averaged over one LO period) read the 2.9 mV image at ss_hot with about 40 uV of scatter from one window to the next, against 8 uV for a whole-cycle DFT. With mismatch at tt it read the TIA outputs with 3 to 8 % of scatter.
- Cause: the outputs hold harmonics of 5 MHz (10, 15 and 35 MHz among them), which a whole cycle rejects and half a cycle does not. Adding harmonics to the fit made it worse (condition number 280 to 13,000).
- Fix: every window is a whole IF cycle, and the fit was taken out again.

## tia, vm, sumtia: CMFB pairs in triode at fs and ff, 85 C
- Failed: -105 mV (tia), -101 mV (vm) and -79 mV (sumtia) of V_DS - V_DSAT at fs, 85 C, 1.71 V with resistors low; -84, -82 and -39 mV with resistors high.
- Cause: the lvt pfet's |V_T| falls to about 0.1 to 0.2 V there, and each pair's gates sat at the low output level, below its nfet diode loads.
- Fix: sense and reference are lifted together (TIA and vm a fifth of the way to vdd, sumtia scaled by 5/6 instead of 2/3). The TIA's CMFB tail cascode had no room left at cold and was removed. Worst margins over 14 crossings: 57, 53.5 and 62 mV.

## sumtia: output cascodes at -77 mV at ff, 85 C, 1.71 V
- Cause: the narrow 1 um bias diode gave the source devices up to 0.59 V, and the 28 um cascodes needed 0.34 V of V_DSAT.
- Fix: 56 um cascodes and a 2 um diode.

## sumtia: NMOS cascode at 7 mV at fs, 85 C
- Cause: the 0.42 um cascode-bias diode put its gate near 1.46 V.
- Fix: a 0.84 um diode, and one more fixed-sink finger to bring the IF common mode back from 0.94 to 0.914 V.

## vm: LSB cells at 32 to 43 mV at fs, 85 C
- Cause: at 1.3 to 3.6 uA the LSB cells' sources sat below their gates.
- Fix: tails six times (p LSB) and twice (Q LSB) larger, with longer degeneration.

## tia: input impedance outside its budget where resistors run against transistors
- Failed: 188.7 ohm at ss, -40 C with resistors low, and 276.8 ohm at ff, 85 C with resistors high, against 195.5 to 264.5 ohm.
- Cause: res_high_po moves about 14 % with its own corner, and the kit narrows the poly with fast transistors, which the narrow 0p35 units use to centre the locked corners. The crossings reverse that. The spread over every combination is 1.42 to 1.47 against the budget's 1.35.
- Fix: not found. Wide units (0p69, 1p41, 2p85) gave 1.42 to 1.44 over the crossings but pushed ff_cold to 189 ohm. Listed as open.

## vm: code law at fs and ff, 85 C
- Failed: gain law 1.41 % at fs, 85 C (1.70 % after the LSB change) against 1 %, and phase law 0.225 degrees at ff, 85 C with resistors high (0.246 after) against 0.2.
- Cause: not found; the cells' Gm ratios drift where the lvt gm falls.
- Fix: none yet. Listed as open.

## rx: the image read after the tone change never settled
- Failed: in a sign-off run, rx at tt stopped on its own drift check: the image window 210 ns after the change from the wanted tone moved 564 uV against the window 25 ns earlier, against a tolerance of 64 uV.
- Cause: the tone change steps the slope of the Q signal, which kicks the C branch's DC-isolation node (biased through 500 kohm, a time constant of some microseconds). The IF output's DC swung by 19 mV and still ramped 1.2 mV over the last IF cycle, and a ramp leaks into the 5 MHz DFT as a third of its size.
- Fix, first attempt: rx read the image first, from the settled start. In the next sign-off run the image window at tt, 280 ns in, still moved 136 uV against a tolerance of 118 uV: the LO's start kicks the same node, because the tone at the baseband appears at once when the switches start.
- Fix: the decks raise each tone with a 60 ns raised-cosine envelope that starts after the LO (60 ns in) and cross-fade a tone change over 60 ns, so the C branch sees no step. Windows open 200 ns in and 140 ns after a change (image windows 280 and 230 ns). rx still reads the image first.

## sign-off: bench time-outs under load
- Failed: with other runs sharing the machine, rx at ff_cold and both trim jobs at tt ran past the 40 and 60 minute time-outs and were stopped.
- Cause: the time-outs had been cut with the simulated time, but the machine gave each run about half a core.
- Fix: time-outs of 90 minutes for rx and the wake-up bench, 60 for s11 and tpin, and 150 for a trim job.

## trim: the split's codes miss the normal-mode null
- Failed: at tt without mismatch, the I-only and Q-only split at the test pins predicts 47 dB of image rejection for the codes (52, 0), where rx measures 35.2 dB, and the codes that the split solves sit some 8 gain steps (3 %) from the null that a linear estimate from rx's image gives.
- Cause: not proven. The I-only part is read 140 ns after the change from Q-only mode, and that change steps the Q signal at the C branch, whose DC-isolation node then drifts for microseconds, as after a tone change.
- Fix, first attempt: none made in the circuit; the comparison itself was wrong. The rx images behind it were read through the 25 ps step's numerical floor (see the simulation entry below); with the 16.65 ps step (52, 0) reads 37.9 dB, not 35.2.
- Second attempt, with the 16.65 ps step: the trim at tt with the sign-off's two mismatch samples gave 31.9 dB after trim in sample 1 (codes 59, -9) and 40.4 dB in sample 2 (47, 16). A normal-mode run of sample 1 at mid codes puts the split's sum 0.2 mV off the normal-mode image (0.79 mV). Taking the run at mid codes and the run at (59, -9) apart, the phase code moved the image as the code law says (1.01 times) but the gain code's step from 64 to 59, across the major carry, moved it 3.7 times the law. Without mismatch the gain code moves the image 0.68 times the law between codes 52 and 56, where blk_vm_law's circuit (the vector modulator into the summing TIA, outputs read as currents) follows the gain law to 0.1 % at codes 0, 32, 47, 56, 59, 61, 63, 64, 65, 96 and 127 at tt, and the phase law to 3 % at codes -9 and 9. The vector modulator's gain law inside the receiver, with its real load and under mismatch, is what misses; the cause there is not found.
- In the CI run of commit 67c39b3 the trim gave 29.5 and 31.4 dB at ss_hot and 33.1 and 31.2 dB at ss_cold, and both ff_cold jobs stopped on the drift check: run B's image window at 280 ns moved 85 and 113 uV against tolerances of 72 and 53 uV. Not mended; the image window there would need to open later.
- Found after: driving the summing TIA from the vector modulator (blk_vm_law's circuit at tt, AC at 5 MHz, Q drive), the summing TIA's output follows the gain code 0.74 times the law between codes 52 and 56 and jumps 2.2 % between codes 63 and 64 (the law says 0.39 %), while the same cells read as currents into a short follow the law. So the Q' output current that reaches the C branch depends on which cells are on, not only on how many units: the likely cause is the cells' own output conductance against the C branch's finite load, larger for six small cells than for the one large cell. A further AC run (the same circuit, inputs quiet, 1 uA differential into the Q' outputs) reads 1.19 to 1.35 kohm across the Q' outputs from code 0 to 127, 1.8 % more at code 64 than at 63: the vector modulator's own output resistance is not large against the C branch's load and changes with the code as the gain does. The fix belongs in the circuit (cells whose output resistance stays large against the load, for example cascoded outputs, or is the same at every code) and in a law bench that loads the outputs as the receiver does.
- Third attempt, in the procedure: the I part taken as the test-mode image at mid codes (both paths on; it matched a normal-mode run to 1.5 uV) less the Q-only reading, so the parts add up to the normal-mode image by construction. At tt it gave 31.1 dB (codes 58, -6) and 33.1 dB (45, 14): the gain law's miss dominates, and the variant costs 80 ns more a job, so it was set aside. Next: step the codes on a measured law (a code search, as the specification's procedure does on the model) instead of the block law.
- Fourth attempt, in the circuit: the vector modulator's output resistance (see the vm entry below). With it the trim gave 43.0 to 55.2 dB at tt, ss_hot and ss_cold in the CI run of commit 586e594 (codes 17 to 62 in gain, -16 to 13 in phase); ff_cold is open (see the entry on the image windows).

## rx: hand-set codes off the null after the circuit changes
- Failed: with this session's circuit changes (LO drivers, CMFB biasing, RF node bias) the hand-set codes (52, 0) give 35.16 dB at tt against the 36 dB of function_tt. Codes (56, 6), (57, 7) and (58, 6), taken from a linear estimate, read 32.1, 35.9 and 36.3 dB, and their image windows moved 103 to 257 uV against 25 ns earlier (27 uV at (52, 0)).
- Cause: the estimate came from the trim's split, which misses the normal-mode image (see the trim entry), and a phase code away from zero carries more of the start's slow tail into the image window.
- Fix: a linear fit of the four measured image phasors puts the null near (55.7, 0.3); rx sets (54, 0). Not yet run at the time of this note.

## simulation: a 25 ps step left a numerical floor the size of the image
- Failed: in a sign-off run, rx at tt with the codes (54, 0) stopped on its drift check: the Q TIA output's window at 280 ns moved 66.6 uV against 25 ns earlier, against a tolerance of 20.6 uV (a tenth of the 206 uV image). The trim's jobs stopped on the same check.
- Cause: numerical error, not settling. With no tone at all (va 1 nV, tt, 25 ps maximum step) the IF output carried 0.3 to 0.9 mV of broadband error from 2.5 to 25 MHz, and the TIA outputs some 0.5 mV, wandering differently at reltol 2e-3 and 1e-3. It vanished (about 1 uV at 120 ns, decaying with the LO's start) with a 10 ps step, or with a 33rd of a clk2x period (16.65 ps); 19.6 ps and an aligned 25 ps (a 22nd of the period) left it, and reltol 5e-4 and trtol 1 only shrank it to 50 to 100 uV. The clock and LO edges (32 to 48 ps) fall between steps at 25 ps. The image that rx read at (54, 0), 206 uV, was mostly this error: at reltol 2e-4 the image is 574 uV and the null along the gain code lies near code 61.
- Fix: rx and trim step at a 33rd of a clk2x period, 1.4 times the CPU time of 25 ps. rx at tt with (54, 0) then reads 40.2 dB, and its image window moves 8.4 uV against a tolerance of 54 uV. The split's earlier miss (47 dB predicted for (52, 0) against 35.2 dB read) was read through the same error; (52, 0) now reads 37.9 dB. tpin, s11 and the wake-up bench read only large tones and keep 25 ps.

## vm: the output resistance moved with the gain code
- Failed: the vector modulator's Q' output resistance read 1.19 to 1.35 kohm from gain code 0 to 127 (AC, tt, outputs into the summing TIA), 1.8 % more at code 64 than at 63, so the Q' signal that reaches the C branch followed the gain code 0.74 times the law between codes 52 and 56 and jumped 2.2 % (law 0.39 %) across the major carry. blk_vm_law's new loaded reading (codes 40 to 88 against 64) gave 4.8 % at tt.
- Cause: the I and Q main cells carry 450 uA in 0.35 um lvt pairs whose output conductance (about 0.4/V of their current, from the output resistance read) sits across 1.5 k loads. A signal at the outputs drives current through each segment's output conductance into the cell's shared source node, where it splits among all the cell's segments by their gm; which output it returns to depends on where the code has steered each segment.
- First attempt: every segment through a pfet common-gate stage (the steering switches made pfets with the "on" gate at a bias). A standard pfet reads V_T about 1 V at 0.35 um (1.1 V with its body on vdd) and pushed the input pairs into triode; lvt cascodes with the gate at vdd/8 left the cascodes in triode at ff, 85 C, 1.71 V (lvt V_T 0.04 V there). With the pairs' bodies on vdd (their sources rise some 0.1 V) and vb at 0.24 vdd the room was there, but the LSB and phase cells went wrong: cascodes of unequal current density put their pairs' drains tens of mV apart, and the weak-inversion 0.35 um pairs moved some 15 % in current per 50 mV of drain (DIBL); at their sub-microamp currents the cascodes and the junction capacitance of bodies on vdd at the megohm source nodes turned the LSB weights by 6 to 17 degrees at 5 MHz; and with bodies on their sources the LSB pairs fell into triode.
- Fix: only the I and Q main cells are cascoded (lvt, 1.11 uA/um, gates at vb = 0.24 vdd, bodies on sources; the Q main cell's bits 4 to 6 steer through them), and their pairs' bodies go to vdd. The Q LSB and phase cells, 22 uA together, keep nfet switches into the outputs, with 1 um pairs (their output conductance and DIBL a fifth of the 0.35 um pairs'). The main cells lost some 17 % of their transconductance to the body effect, so the LSB and phase cells' degeneration resistors were lengthened by the measured weights (segment weights into a short at tt now within 1.7 % of the law, the LSB cell's 3.4 degrees of lag at 5 MHz included). Output resistance (equal 1.5 k loads) 1.416 to 1.447 kohm from code 0 to 127, 0.31 % between 63 and 64; the loaded law 0.59 to 0.99 % over the corners after the Q' load change below (design-time runs of blk_vm_law). Worst at code 40. Under load the Q LSB cell's bits still read some 15 % light (AC, tt, outputs into the summing TIA; they read 28 to 48 % of their weight before): that cell is degenerated by about a megohm, so its signal transconductance is only a few times its pairs' output conductance. A quarter of its current (2 uA) cut the loss only to 7 to 10 % and doubled its phase lag (7 degrees), so it keeps 7 uA.
- Also found: with equal loads the summing TIA's C/R balance (blk_sum_cr) rose from 1.05 to 1.14 at tt, and the trim at tt put the codes at 43 and 24, far from mid scale: C/R follows the ratio of the Q' and I' output resistances, and before, the Q' cells' larger current had shunted Q' more than I'. A 1.33 k load on all four outputs left C/R at 1.14; 1.35 k on Q' alone (1.5 k on I') puts it back at 1.05 (tt), 1.20, 1.15 and 0.90 at the other corners (1.05, 1.20, 1.16, 0.89 before).

## trim: a good trim's image read before the tone's onset had died
- Failed: with the cascoded vector modulator the trim at tt gave 46.0 dB after trim in sample 1, but sample 2 (codes 42, 13) and both ss_hot samples (33, -15 and 17, 8) stopped on run B's drift check: their images, 50 to 270 uV, moved 43 to 50 uV against 25 ns earlier at 280 ns.
- Cause: the image tone's onset transient. In run B's data at ss_hot the image window's drift halves every 20 ns: 950 uV at 200 ns, 480 at 220, 230 at 240, 110 at 260, 50 at 280. The windows had been placed for images of some 300 uV; a trimmed image is a tenth of that.
- Fix: image windows open 360 ns in (FIRST_IMAGE), in rx and in the trim's run B; rx's deck moves its tone change to 560 ns and stops at 902 ns. It costs 80 ns a run. At tt sample 2 the drift also rose again between the windows at 260 and 280 ns (10 to 48 uV), from something in the last 20 ns before the tone change at 480 ns, not found.
- In the CI run of commit 586e594 the six tt, ss_hot and ss_cold jobs passed the check and gave 43.0 to 55.2 dB after trim. Both ff_cold jobs still stopped on it: sample 1's image window drifts 0.2 uV at 320 ns and then 60 uV at 340 ns and 213 uV at 360 ns, sample 2's 1 uV at 220 ns and then 31 to 241 uV from 260 ns on. rx at ff_cold wanders too, 18 to 143 uV over windows from 200 to 360 ns (inside its tolerance for a 4.2 mV image), and rx holds its mode pins still, so it is not the trim deck's mode-pin breakpoint at the tone change. A rerun of sample 1's run B from its own folder (the same mismatch draw) with the mode pins' breakpoint moved out of the run gave the same drifts to 0.1 uV, and in it the TIA outputs move as well (I 56 and 194 uV, Q 93 and 100 uV of 31 mV at the windows at 340 and 360 ns, against 0.1 to 1.8 uV at 280 to 320 ns), so the disturbance comes before the vector modulator. It is mostly numerical: rx's deck at ff_cold with a 50th of a clk2x period (11 ps) in place of a 33rd (a design-time `signoff sim` run, commit 586e594's cells, the deck not in the project) reads an image of 3.72 mV where the 16.65 ps step read 4.10 to 4.16 mV, TIA outputs 1 % apart, and its image windows move 3 to 38 uV against 25 ns earlier where the CI run's moved 18 to 143 uV (TIA outputs 4 to 35 uV against 8 to 315 uV). At ff_cold the edges are sharper, and a 33rd of the period no longer resolves them. Not mended: a finer step at ff_cold costs some 1.5 times its CPU time, and 11 ps still leaves tens of microvolts; Design review row T-3.

## wakeup: the IF output had not settled by the end of the run
- Failed: in the CI run of commit 586e594 the wake-up bench printed only lower bounds (0.27 to 0.385 us): over the last 50 ns of window starts of its 620 ns run the IF amplitude still moved 0.47 to 6.2 %.
- Cause: three things together, seen in design-time `signoff sim` runs that saved each stage's output. The TIA's common-mode reference (0.8 pF on its divider) came down from vdd in some 150 ns at ss_cold, and the CMFB held the TIA outputs at the rail until it had; the summing TIA's reference (1 pF) still moved 8 to 79 mV a cycle at the end. At ss_cold the TIAs leave the rail only at about 160 ns (the bias is up at 80 ns), and the RF node then comes down from vdd behind the 25 pF input capacitor: the mixer's baseband amplitude is 0.9 % low at the window starting at 425 ns and 0.15 % at 500 ns. And the 25 ps step's numerical error (see the entry on the time grid) made the amplitude wander 0.1 to 0.3 % from window to window after settling, so even a settled run could fail the end check.
- Fix: the two references' capacitors are 0.17 and 0.2 pF, 9 and 10 um MIM squares (the loops bench at ss_cold reads the same margins to 0.5 degree), the bench runs on the fixed time grid of rx, and it runs for 780 ns instead of 620. The RF node's settling is left as it is; it sets the figure at ss_cold.

## simulation: a step that follows the edges wanders at ff_cold
- Failed: in the CI run of commit 586e594 both ff_cold trim jobs stopped on run B's drift check (213 and 141 uV against 42 and 33 uV), with the 16.65 ps step of the entry above.
- Cause: numerical. With a 33rd of a clk2x period and the default trtol the truncation-error control still cuts some steps at ff_cold's sharper edges (2,455 of 25,596 points rejected in 400 ns), so the grid differs from one LO cycle to the next and between the four LO phases, whose quarter-period offset is 16.5 steps. Design-time runs of rx's deck at ff_cold (`signoff sim`, image tone only, no mismatch, 400 to 460 ns) show it: the TIA output moved 2.5 % and the image 10 degrees between tolerance settings (abstol 1e-9, vntol 1e-5, trtol 20, none of which lowered the Newton iterations a point), and Q/I read 0.984 at -90.6 degrees where the circuit is symmetric.
- Fix: a fixed grid. The step is a 32nd of a clk2x period (17.17 ps, a quarter LO period is 16 steps) and trtol 20 keeps the error control from cutting it (2 points rejected in 460 ns). Q/I then reads 0.9999 at -89.98 degrees, windows 25 ns apart agree to 1 uV, and against a 96th of a period (5.7 ps, also uncut) the TIA output is 0.5 % high and the 3.7 mV image 0.45 % high and 1.6 degrees off; a 48th and a 64th lie within 0.3 % and 0.6 degrees of it. A 24th still cut 113 steps and a 16th cut most of them. rx, the trim and the wake-up bench run on the grid; at ff_cold it costs 24 % less CPU time than the 33rd (runs side by side), and at tt about the same as the CI runs of the 33rd. The trim at ff_cold then gave 48.7 and 52.2 dB after trim (codes 79 to 104 in gain, -12 to 17 in phase) and 45.4 and 47.8 dB at tt (design-time runs on the cells with the wake-up entry's capacitors).

## s11: the reflection's window moved at ff_cold
- Failed: in the CI run of commit 1ac16e3 s11 at ff_cold, 902 MHz stopped on its drift check: the reflection moved 0.023 against the window 25 ns earlier (a tenth of the reflection is allowed). The same bench had read -13.1, -12.4 and -12.5 dB at 902, 915 and 928 MHz in the run of commit 586e594, and the other corners moved by 0.1 to 0.3 dB between the two runs, though neither change touched the mixer or the TIA's input.
- Cause: the 25 ps step's numerical error, as in rx (see the entries on the time grid); the TIA's smaller reference capacitor only moved the steps.
- Fix: s11 runs on the same fixed time grid. Design-time runs then read -12.07, -12.27 and -12.02 dB at ff_cold and -10.54, -10.51 and -10.44 dB at ss_hot; each run costs some 1.5 times its CPU time at 25 ps.

## trim: extrapolated image windows with 20 ns steps
- Failed: four image readings 20 ns apart, with Aitken's estimate taken only where the step ratio is real and between 0.3 and 0.7, were refused at every start in a long design-time session of the trim (tt, ss_hot and ss_cold, sample 1, windows up to 460 ns after each change) and in a long rx run at tt. The ratio read 0.32 to 0.40 at 36 degrees everywhere, and 0.26 at tt once the codes had changed.
- Cause: 36 degrees is the IF-cycle DFT's turn of a decaying offset over 20 ns, so what settles is an offset at the IF output (time constants of 15 to 21 ns), not the tone, and at tt it halves faster than the range allows.
- Fix: the readings are 10 ns apart and the ratio is judged after that turn is taken back. It then reads 0.51 at tt, 0.63 at ss_hot and 0.61 at ss_cold, within 0.05 degrees of real, and the trimmed image read from 70 ns after the codes change lies within 0.5 to 0.6 % of a window 460 ns after it at all three corners.

## tia: cascode gate trimmed the wrong way
- Failed: narrowing the TIA's cascode bias device to 7.5 um, to lift the tail cascode's margin in blk_tia_zin at ss_cold (91 to 103 mV), lowered headroom_tia at every corner (ss_cold 109.5 to 100.9 mV).
- Cause: the sign-off's op bench is set by the tail device, not the cascode.
- Fix: the device went back to 8 um.

## op: off pfets counted as conducting
- Failed: the headroom check counted the vector modulator's off steering switches (vgs -0.93 V) and the TIA's start-up device as conducting. Their margins were large, so no figure moved.
- Cause: ngspice prints a pfet's vgs and vth with the nfet's sign, and the check compared |vgs| with |vth|.
- Fix: the check compares the signed values.

## clkgen: the gated first stage widened the LO pulses
- Failed: with en gating clk2x at the first input stage, two stacked 3.6 um nfets gave LO widths of 25.96 % at tt and 26.35 % at ss_cold (blk_clkgen_pulses).
- Cause: the stack pulled down harder than the single 1.8 um nfet of the plain inverter it replaced, which moved the stage's switching point.
- Fix: 2.6 um for the clocked nfet over 3.6 um for the one that run drives; the widths are back at 24.6 to 25.5 % over the corners.

## wakeup: the en-low point at gmin 1e-15 does not converge at -40 C
- Failed: the second en-low solve, at gmin 1e-15, fell back to ngspice's transient continuation at ss_cold and ff_cold, so the bench failed there and wake_time, off_current and off_current_clocked went unmeasured. itl1 1000, 100 gmin and source steps, pivtol 1e-30, rshunt 1e15, the Sparse solver and gmin 1e-14 in one step did not help.
- Cause: the vector modulator. Without it, the summing TIA and the test buffer the rest converges at 1e-15; with it alone added back it does not. With en low its bias lines and current-mirror nodes carry no current, and at -40 C their leakage leaves them barely defined (at ss_cold the vector modulator's bias line moves from 0.22 V at gmin 1e-12 to 0.10 V at 1e-14).
- Tried: letting that one solve converge by continuation. Its point is no DC point: at ff_cold it drew 2.76 mA from the supply and 48 uA through the RF input's coupling capacitor, and the comparison rightly failed.
- Not mended: the comparison now has rows of its own (off_point_current, off_point_nodes), which stand in signoff/pending for the two cold corners, so wake_time and off_current are still measured there. Ties for the analog blocks' bias nodes with en low would give a direct solve; they are not built.

## wakeup: a deck parameter cannot see the temperature
- Failed: a `.param` run length chosen from the temperature read an undefined value (ngspice's temp and temper are not defined for parameters).
- Fix: the run length is chosen in `.control` from v(vdd) and a behavioural source that reads temper.

## run check: a window edge on an LO edge dropped a pulse
- Failed: in the first whole CI run of the one-session trim (commit 3debf1c) the ff_cold job of sample 1 stopped on the LO check of its I-only window at 630 ns: 181 lo0 pulses where 182 were expected. The other seven jobs passed.
- Cause: the check counted crossings between samples inside the window, ends included. A 200 ns window is exactly 182 LO periods and 11,648 grid steps, so an LO edge that falls in the grid step at the window's start has its twin in the step at the window's end, and both were left out. At ff_cold the LO's phase against the grid put an edge there.
- Fix: the check times each rising edge by interpolation and requires one pulse every LO period through the window, with none missing at either end (tests with the window placed on and beside an edge, a missing pulse, a stopped and a half-rate LO). The CI run of commit 6b71644 then passed all eight jobs.

## tables: one deck per corner lost the pfet sweeps
- Failed: with every gm/ID sweep of a corner in one deck (so the kit loads once, not 54 times), the pfet tables read one current at every gate voltage.
- Cause: a device's operating-point quantities (`@m...[id]` and the like) are vectors of a sweep only when they are saved before it; unsaved, `let` read the last point's value. The separate decks had saved them.
- Fix: the deck saves every device's quantities and the inverter nodes before the sweep. The tables then agreed with the 54-deck build to 4e-5 (relative) and the inverter delays to the printed digit.

## tpin: the window that the earlier start allowed was early with the LO at time zero
- Failed: with lo_en released at time zero and the window moved 46 ns earlier with the LO (to 104 ns), tpin's error read -0.062 dB at ss_hot against -0.048 dB in a window at 354 ns, where the 0.005 dB placement rule allows 0.005.
- Cause: the tone runs from time zero in tpin, so the LO start is the tone's abrupt start, and its phase against the LO changed with the start. The settling path changed with it (quadrature from above 90 degrees instead of below).
- Fix: the window opens at 124 ns, within 0.0044 dB and 0.02 degrees of the window at 354 ns at ss_hot and ss_cold (design-time runs of 556 ns).

## trim: the fast corner's image window opened too early
- Failed: with the image read from 50 ns after the codes change at ff_cold (design-time trim at ff_cold, both samples, commit 7d1a0ed), sample 1's image window failed: the readings had not settled to 2 % and their step ratio was 0.284, under the 0.3 that the extrapolation accepts. gain_db stood and ir_db was not printed, as designed.
- Cause: at ff_cold the offset decays fastest, so 50 ns after the change the readings are neither settled nor slow enough for the ratio test. The long session with the first draw, on the earlier start, had accepted its readings there.
- Fix: the image opens 70 ns after the codes change at every corner, where ff_cold's readings have settled (read directly in the run of commit 6b71644).

## tia: the lift switch moved the output common mode
- Failed: with the CMFB lift resistor switched to vdd through an 8 um pfet (so that it can be fed from a divider with en low), the TIA output common mode rose 1.3 mV (blk_tia_zin, design-time).
- Cause: the switch's resistance adds to the lift resistor.
- Fix: a 16 um switch and the lift resistor 0.2 um shorter; the output common mode is within 0.08 mV of before.

## bias: a stronger start-up device changed the reference
- Failed: with the bias block's start-up pull-up at L 4 um (for a faster wake-up) the settled reference current read 23.07 uA against 21.72 at ff_cold, and 16.08 against 15.03 at ss_cold.
- Cause: at L 4 and below the start-up device still conducts in normal operation.
- Fix: L 6 um, which starts the core 9 ns sooner at ss_cold and leaves the reference unchanged to five digits.

## tia: the pre-biased baseband overshot at wake-up
- Failed: with the baseband held at vdd/3 while en is low, the TIA output common mode overshot to 1.5 V 100 to 140 ns after en at ss_cold and pulled the RF node to 0.89 V, so the wake-up there took 305 ns.
- Cause: the output loads' bias came up before the tail and the CMFB, and the cascode gate overshot and squeezed the tail.
- Fix: the tail start-up device four times wider and 1.8 pF from the output-load bias to vdd; the peak is 0.66 V. The cascode gate's overshoot remains and sets ss_cold's wake-up (0.235 us in the CI run of commit b8d8761).

## tia: fewer resistors with the same head share drifted with the corners
- Failed: rebuilding the input resistors from 0p69 units of the same head share as the 0p35 units (2 x 8 of 0.746 um) put the input impedance at 263.33 ohm at ss_hot and moved one crossing for the worse; three 1p41 units for R_F gave a gain sigma of 0.087 dB over 100 seeds against 0.076.
- Cause: the kit's simulated resistor narrows the poly with the transistor corner, and narrow units follow it more, which had partly cancelled the resistor corner; and every unit in series adds its own head mismatch.
- Fix: shorter 0p69 units (2 x 7 of 0.515 um, more head, less temperature drift) and R_F as one long 1p41 unit; zin 197.6 to 263.2 ohm over the corners and gain sigma 0.051 dB over 30 seeds.

## power-down: ties where none were needed
- Failed: the first set of en-low ties, in every analog block (sumtia, tbuf, the TIAs and the vector modulator), made the whole-receiver runs 8.3 % slower (a 120 ns trim deck at tt, with the wake-up devices).
- Cause: every MOSFET costs about 0.15 % of a whole-receiver run, whatever it does.
- Fix: operating points at the four corners with each group of ties left out: only the vector modulator's bias-line, pair-source and cascode ties are needed for a direct solve at gmin 1e-15 (21 devices); the others are gone, and the lift divider uses res_high_po in place of res_xhigh_po, which the kit's models handle badly in ngspice.

## mixcore layout: dummies on the baseband net doubled its junction area
- Failed: the first drawing tied each switch row's dummy fingers, gate and outer strip, to bb (a shorted dummy). Magic's extraction then gave one dummy the whole bb diffusion area of the row (as = 29.3 um2, perimeter 186 um) on top of the share that each switch finger already carries (19.8 um2): some 70 % more junction on bb than is drawn, and the same on the switch-gate net at the pfet's drain-end dummy (13.1 um2 more).
- Cause: a device whose source and drain are one net takes the net's whole area in Magic's netlist, while the other devices on the net keep their own shares.
- Fix: every dummy's gate and outer strip sit on the supply of the row's taps (vss beside the nfets, vdd beside the pfet), joined to the tap in li. The switch's dummies are off devices from bb to vss and the pfet's drain-end dummy one from the gate net to vdd; both are in the schematic (xdsw, xdip) and in LVS. The dummies on a supply at the other row ends have all four terminals on it and drop out. The areas now add up to what is drawn (bb: 19.8 um2 on the switch and 3.3 on its dummies).

## mixcore layout: first DRC and LVS
- Failed: the first script gave 52 met1 spacing errors, 182 poly contacts too near p diffusion, 8 mcon enclosures, and an LVS mismatch with each switch gate on no net of the inverter.
- Cause: the lower gate strap's met1 was placed as if above the row (0.07 um from the source and drain met1); the pfet's poly contacts kept the nfet's 0.19 um from diffusion where licon.9 with psdm.5a asks 0.235 um; the n-well taps' met1 pads were 0.045 um round their mcon; the met1 from the strap to the gate wire began beyond the strap's last contact.
- Fix: the strap takes its side (`down`), p rows keep 0.155 um from diffusion to the poly head (as the kit's own device generator draws them), the pads are 0.29 um wide, and the gate wire's met1 starts over the strap. DRC clean and LVS matched since (signoff/mixcore.toml).

## mixcore layout: probes of the switch gate lost after extraction
- Failed: tpin at ss_cold on the extracted mixcore stopped with "no such vector lo0": `v(xtop.xmix.x0.gate)` did not exist.
- Cause: Magic's flat netlist names the net x0_gate. signoff maps a schematic probe onto the extraction where the deck places the cell itself (blk_clkgen_pulses, s11), not inside the top level that a deck includes.
- Fix: each switch gate is a port of the slice and a net of mixcore's own level, named x0_gate to x270_gate as in the extraction, and every bench and the trim probe that name.

## receiver on the extracted mixcore: lo_edge 2 to 4 ps slower
- Failed (a move of more than 2 ps): lo_edge went from 40.26, 48.43, 44.41 and 35.00 ps to 43.13, 51.50, 48.55 and 37.00 ps at tt, ss_hot, ss_cold and ff_cold (CI runs of commits 0de445d and a2d3120; the limit is 60 ps).
- Cause: each switch-gate net carries 27.7 fF of drawn wiring where the schematic estimated 15 fF (13.0 fF to vdd and 9.0 fF to vss, from the inverter pfet's drain strips beside its source strips and the gate wire over the tap column), and the pfet's drain-end dummy adds its junction and overlap.
- Fix: the bars that collect the strips were narrowed to their vias and the tap column under the gate wire to one contact's width (27.7 fF from 28.5 fF: the strips' own sidewalls dominate). 8.5 ps of margin is left at ss_hot; the final inverter was sized for 50 ps with 10 ps left to this wiring (Design review L-7, D-4).

## receiver on the extracted mixcore: S11 0.4 to 0.57 dB higher
- Failed (a move of more than 0.5 dB at tt): S11 went from -12.45 to -11.87 dB at tt and from -10.22 to -9.82 dB at ss_hot (928 MHz), the same runs.
- Cause: the RF node carries 99.5 fF of drawn wiring where the schematic estimated 25 fF, 84 fF of it to the four bb ports along the switches' neighbouring rf and bb strips, and each switch's rf junction is 19.8 um2 against the 17.4 um2 estimated. S11 is set by the port's reactance (Design review M-7).
- Fix: none needed; the worst keeps 1.8 dB from the -8 dB limit. A switch with fewer, longer fingers or met1 only where the vias are would cut the strip-to-strip part, at the cost of gate or source resistance.

## receiver on the extracted mixcore: image rejection after trim 3 to 13.5 dB lower
- Failed (a move of more than 0.5 dB): the eight trim jobs gave 41.4 to 57.6 dB where the run of commit 0de445d gave 52.3 to 61.5 dB; five of eight are under the 50 dB aimed at (the limit is 36 dB, met at every corner and sample). The untrimmed figures moved too, by -4.9 to +9.1 dB.
- Cause: the mismatch draws. Each device's draw follows its place in the netlist (devices added in earlier work moved every later draw too), and the extracted mixcore lists 20 MOSFETs and 8 resistor halves in another order than the schematic's 12 and 4, so every later device's draw changed. Without mismatch the layout moves nothing: a nominal trim at tt (design-time runs, `--samples 0`, at the same time on the same machine) gave 49.31 dB (untrimmed 30.95 dB, codes 50 and -4) with the schematic mixcore of commit 0de445d and 49.34 dB (30.95 dB, the same codes) on the extraction.
- Fix: none to the layout. The trim's own residual without mismatch is some 49 dB at tt, so the 52 dB and more of the earlier run owed part of it to its draws.

## mixcore block bench: first on-resistance limit below the switch as sized
- Failed: the first switch_on_resistance row, 16 ohm, taken from the schematic's 14.8 ohm at ss (a DC sweep at V_GS 1.2 V), read 21.05 ohm at ss_hot and 17.63 ohm at ss_cold on the extraction (design-time run of signoff/mixcore.toml, before any commit).
- Cause: the bench holds both ends at 0.6 V with the gate at vdd, so at ss_hot V_GS is 1.11 V at 85 C; the earlier sweep was at 1.2 V. The layout adds no resistance to a capacitance-only extraction, so the schematic reads the same.
- Fix: the row is set from the receiver's budget instead, 25 ohm, 11 % of the TIA's 230 ohm in series, with which the s11 and gain rows are met at ss_hot. The switch was not resized.

## mixcore layout: via2 spacing after narrowing the rf bar
- Failed: narrowing the rf and bb bars to 0.64 um left the rf bar's two rows of via2 0.1 um apart (via2.2, 0.2 um) and their met2 landings jutting 0.015 um past the bar (met2.2).
- Cause: the via2 rows were kept at +-0.15 um, laid out for the 1 um bar.
- Fix: one row of via2 on the bar's centre line at the bus. DRC clean again.
