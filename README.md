# cuemix

cuemix is a mixer-first low-IF receiver front end for the 902 to 928 MHz band on SKY130
(sky130A, 1.71 to 1.89 V, -40 to 85 C). The 50 ohm antenna port drives a 4-path passive
mixer with no LNA in front. Two transimpedance amplifiers give I and Q at 5 MHz, a trimmed
vector modulator corrects their gain and phase error, and a passive RC-CR split into a
summing TIA cancels the image (LO - 5 MHz) by Hartley recombination. There is one
differential IF output, and a test-pin buffer lets a production tester read it.

Every block is a hand-written SPICE subcircuit of kit devices in `cells/`, sized from gm/ID
and inverter-delay tables that `tools/gmid.py` builds from ngspice sweeps. The top level is
`top/cuemix.spice`. en low powers every block down (ctrl gates each enable with en), and the
production trim sets the gain and phase codes from what a tester sees at the test pins.

## Block diagram

```
              rfin (50 ohm port)
                |  rfin: 25 pF MIM
                v
   +------ mixcore ------+  bb0/bb180  +-----+ ip/in  +---------+ I'  -R->  +--------+ ifp/ifn
   | 4 NMOS switches     |------------>| tia |------->|         |           |        |--> 2 pF each
   | final LO inverters  |  bb90/bb270 +-----+        |   vm    | -Q' -C->  | sumtia |
   +---------^-----------+------------>| tia |------->| g, p    |           +---+----+
             | lo0..lo270_pre (25 %)   +-----+ qp/qn  +---------+               |      +------+ tpp/tpn
   +---------+----------------------+                                           +----->| tbuf |--> 10 pF each
   | clkgen: master-slave /2,       |<-- clk2x_p/n (2 x LO, 50 ohm, 40 ps edges)       +------+
   | 25 % gates, gating, drivers    |--> clk_ctl = clk2x/16 --> ctrl <-- en, mode[1:0]
   +--------------------------------+       ctrl --> lo_en, i_en, q_en, tbuf_en ; en --> bias
   bias: beta-multiplier with start-up, 20 uA to each block     gcode[6:0], pcode[6:0] --> vm
```

## Results

All figures are from the **schematic** (no layout is extracted yet). The tables come from
one whole run of `.ci/run` on a clean clone of commit 1ac16e3 with an empty HOME, made on
2026-12-21 (tests 51 passed; SIGNOFF FAIL on s11 alone, whose ff_cold 902 MHz window moved
0.023 on the 25 ps step; every other failing item stands in `signoff/pending`),
written out by `python3 -m tools.results build/signoff/cuemix/spec` and its `--trim` option.
The s11 row is from the whole CI run of commit c28796a, which puts s11 on the fixed time grid
and changes nothing else in the circuits or benches; its 12 s11 jobs had ended, and its
wake-up jobs had not, when this was written.
Each corner's column is the worst value over its samples and its `at` points; a dash is a row
that the run did not measure (not built yet, or no value, as listed in `signoff/pending`).

| row | limit | tt | ss_hot | ss_cold | ff_cold | unit | status in the run |
|---|---|---|---|---|---|---|---|
| conversion_gain | >= 18 | 23.79 | 22.81 | 23.62 | 24.37 | dB | met on the schematic |
| image_rejection | >= 36 | 45.36 | 44.67 | 44.08 | 48.66 | dB | met on the schematic |
| image_rejection_untrimmed | printed (stretch) | 27.24 | 20.1 | 21.76 | 22.75 | dB | measured on the schematic (stretch) |
| s11 | <= -8 | -12.5 | -10.44 | -11.56 | -12.02 | dB | met on the schematic (run of c28796a) |
| oob_iip3 | >= 8 | - | - | - | - |  | not measured |
| power | <= 20 | 16.87 | - | - | - | mW | met on the schematic |
| test_pin | >= -1, <= 1 | -0.02645 | -0.04336 | -0.04425 | -0.01195 | dB | met on the schematic |
| model_agreement | >= -1, <= 1 | - | - | - | - |  | not measured |
| noise_figure | <= 9 (stretch) | 34.03 | 33.65 | 33.22 | 34.3 | dB | missed on the schematic (stretch) |
| blocker_desense | >= 0 (stretch) | - | - | - | - |  | not measured (stretch) |
| function_tt | >= 36 | 44.36 | - | - | - | dB | met on the schematic |
| function | >= 10 | 44.36 | 23.16 | 26.23 | 22.89 | dB | met on the schematic |
| tia_phase_margin | >= 45 | 76.81 | 80.54 | 88.95 | 72.68 | deg | met on the schematic |
| tia_cm_phase_margin | >= 45 | 70.28 | 72.13 | 74.11 | 68.48 | deg | met on the schematic |
| sum_phase_margin | >= 45 | 92.02 | 93.74 | 95.13 | 90.69 | deg | met on the schematic |
| sum_cm_phase_margin | >= 45 | 65.5 | 64.35 | 65.32 | 66.56 | deg | met on the schematic |
| tbuf_phase_margin | >= 45 | 77.87 | 81.31 | 80.97 | 73.97 | deg | met on the schematic |
| startup | <= 1 | 0.04083 | 0.05141 | 0.0519 | 0.02966 | us | met on the schematic |
| logic_bench | <= 0 | - | - | - | - |  | not measured |
| logic_reset | <= 0 | - | - | - | - |  | not measured |
| flow_setup_slack | >= 0 | - | - | - | - |  | not measured |
| flow_hold_slack | >= 0 | - | - | - | - |  | not measured |
| flow_violations | <= 0 | - | - | - | - |  | not measured |
| lo_width_0 | >= 23.5, <= 26.5 | 25.19 | 24.6 | 25.32 | 24.98 | % | met on the schematic |
| lo_width_90 | >= 23.5, <= 26.5 | 25.16 | 24.58 | 25.28 | 24.96 | % | met on the schematic |
| lo_width_180 | >= 23.5, <= 26.5 | 25.19 | 24.63 | 25.35 | 24.97 | % | met on the schematic |
| lo_width_270 | >= 23.5, <= 26.5 | 25.2 | 24.64 | 25.36 | 24.98 | % | met on the schematic |
| lo_spacing | <= 0.5 | 0.02537 | 0.09992 | 0.08574 | 0.01403 | deg | met on the schematic |
| lo_runt | <= 0.3 | 0.001957 | 0.00634 | 0.001588 | 0.002611 | V | met on the schematic |
| lo_edge | <= 60 | 41.23 | 47.62 | 44.54 | 35 | ps | met on the schematic |
| quadrature | >= 88, <= 92 | 90 | 90.06 | 90.03 | 89.98 | deg | met on the schematic |
| tia_input_impedance | >= 195.5, <= 264.5 | 230.5 | 260 | 247.5 | 199.9 | ohm | met on the schematic |
| tia_input_phase | >= -15, <= 15 | -4.943 | -6.754 | -7.031 | -3.609 | deg | met on the schematic |
| tia_gain | >= 18, <= 23 | 20.01 | 19.99 | 20.01 | 19.79 | dB | met on the schematic |
| cr_capacitor_bias | >= 1 | 1.294 | 1.235 | 1.238 | 1.353 | V | met on the schematic |
| cr_ratio | >= 0.8, <= 1.33 | 1.054 | 1.198 | 1.148 | 0.9027 |  | met on the schematic |
| vm_gain_law | <= 1 | 0.2645 | 0.5332 | 0.8025 | 0.05604 | % | met on the schematic |
| vm_phase_law | <= 0.2 | 0.04639 | 0.1628 | 0.1147 | 0.1006 | deg | met on the schematic |
| vm_gain_law_loaded | <= 1 | 0.7644 | 0.586 | 0.6893 | 0.9879 | % | met on the schematic |
| headroom_bias | >= 50 | 465.1 | 444.5 | 631.5 | 504 | mV | met on the schematic |
| headroom_tia | >= 50 | 141.4 | 156.9 | 104.5 | 121.8 | mV | met on the schematic |
| headroom_vm | >= 50 | 113.6 | 94.79 | 116 | 131.8 | mV | met on the schematic |
| headroom_sumtia | >= 50 | 139.8 | 159.3 | 107.7 | 113.9 | mV | met on the schematic |
| headroom_tbuf | >= 50 | 463 | 425.9 | 257.6 | 479 | mV | met on the schematic |
| vm_cm_phase_margin | >= 45 | 79.34 | 79.17 | 78.7 | 79.05 | deg | met on the schematic |
| wake_time | <= 1 | 0.22 | 0.35 | 0.4 | 0.18 | us | met on the schematic |
| headroom_tia_hot_low_supply | >= 50 | - | - | - | 172.1 | mV | met on the schematic |
| headroom_vm_hot_low_supply | >= 50 | - | - | - | 76.2 | mV | met on the schematic |
| headroom_sumtia_hot_low_supply | >= 50 | - | - | - | 131.6 | mV | met on the schematic |
| tia_input_impedance_hot_low_supply | >= 195.5, <= 264.5 | - | - | - | 211.2 | ohm | met on the schematic |
| tia_input_phase_hot_low_supply | >= -15, <= 15 | - | - | - | -3.106 | deg | met on the schematic |
| off_current | <= 50 | 14.38 | 12.06 | 12.74 | 17.59 | uA | met on the schematic |

The trim's jobs in the same run (image rejection after trim, with the sign-off's two mismatch
samples). All eight meet 36 dB, from 44.1 dB (ss_cold, sample 1) to 55.0 dB (ss_hot, sample 2),
so every job also clears the 40 dB that the design aimed at. The gain codes span 18 to 104 of 0
to 127, and the phase code keeps at least 46 steps of room at every corner. In the previous CI
run (commit 586e594) both ff_cold jobs had stopped on the drift check; the fixed time grid
mended that (Design review row T-3).

| corner, sample | ir_db | ir_untrimmed_db | gain_db | gcode | pcode | pcode_room | c_over_r | offset_match_mv |
|---|---|---|---|---|---|---|---|---|
| ff_cold, 1 | 48.663 | 22.753 | 25.5721 | 104 | -12 | 52 | 0.86363 | 5.00217e-10 |
| ff_cold, 2 | 52.1862 | 30.4226 | 25.0654 | 79 | 17 | 46 | 0.943263 | 4.99999e-11 |
| ss_cold, 1 | 44.0786 | 27.2662 | 23.8043 | 43 | -13 | 51 | 1.08713 | 2.36239e-10 |
| ss_cold, 2 | 49.2152 | 21.7588 | 23.292 | 26 | 10 | 53 | 1.17533 | 3.01256e-10 |
| ss_hot, 1 | 44.6687 | 23.8268 | 22.7915 | 33 | -16 | 48 | 1.13494 | 2.33969e-10 |
| ss_hot, 2 | 54.9583 | 20.0993 | 22.3213 | 18 | 7 | 56 | 1.21843 | 2.68748e-10 |
| tt, 1 | 45.3601 | 40.3496 | 24.3452 | 63 | -13 | 51 | 1.00369 | 8.66261e-10 |
| tt, 2 | 47.8261 | 27.2368 | 23.8478 | 43 | 10 | 53 | 1.08704 | 5.03691e-10 |

The planted fault `tia_miller_dropped` (the TIA's Miller capacitors left out) takes the TIA's
loop to -4.9 degrees of phase margin at ff_cold and to 13.4 degrees at best over the corners
(loops on a patched copy, in the same run), so tia_phase_margin fails under it.

rx sets the codes (54, 0) by hand. In the same run it reads 44.4 dB at tt (image 296 uV
against a wanted of 49.0 mV), and its image window moves 0.02 uV against the window 25 ns
earlier, against a tolerance of 30 uV. A linear fit of the image phasors of design-time
`signoff sim` runs of rx's deck at (54, 0), (62, 0) and (54, 12) on the circuits of commit
586e594, with the 16.65 ps step and the image window at 280 ns (decks not in the project),
put the null near (51.0, -1.0) at tt; it has not been fitted again on the fixed time grid.
rx stays some steps off the null so that the image it reads stays well above what its drift
check can resolve. The earlier step of 25 ps had left 0.3 to 0.9 mV of numerical error near
5 MHz at the IF output, which hid the null (Design failures).

![rx at tt](doc/plots/rx_tt.png)

`doc/plots/rx_tt.png`: the IF output and the two TIA outputs of rx at tt in the CI run of
commit 1ac16e3 (schematic, codes 54 and 0, fixed time grid), drawn by `tools/plot_rx.py`; the
shaded spans are the image and wanted windows.

Every receiver bench (rx, s11, tpin, trim) starts from the operating point with en high and
every analog block biased. ctrl and the clock divider start in their reset state (`.ic` on
their storage nodes, `top/start_state.spice`, without `uic`), so lo_en rises after the
synchroniser and the start-up counter, some 46 ns in, as in use. The decks raise each tone
with a 60 ns raised-cosine envelope after the LO starts and cross-fade a tone change, because
an abrupt start or change kicks the C branch's DC-isolation node (a microsecond time
constant) and its tail leaks into the 5 MHz DFT. A run fails where its log shows a transient
operating point, where the LO or the reference is not running in a window (DR-8), or where
a window's 5 MHz phasor differs from the same window 25 ns earlier by more than a tenth of
the smallest tone read from that window. rx reads the image first, 360 ns in, and the wanted
after the tone change.

### Image rejection after trim

The trim bench (`tools/trim.py`) runs the production procedure on what a tester sees: the
test pins, the RF source and the code and mode pins. With the image tone (905 MHz, -40 dBm
available) applied at mid codes (gcode 64, pcode 0), run A reads the test pins over one IF
cycle in Q-only mode and then in I-only mode, with phase referred to the RF source. The
image in normal mode is I + (g/g0) Q + p X, where X is the I signal through the C branch.
The C branch turns its current by -90 degrees against the R branch, so X = -j (C/R) I, and
C/R is taken as |Q| / (g0 |I|). That estimate carries the I and Q paths' gain mismatch,
which moves only the small phase term; a test shows that 10 % error in C/R still leaves the
image more than 50 dB down. `solve_codes` then gives the two settings, which the code law
turns into gcode and pcode. Run B sets the codes and reads the IF output in normal mode,
the image and then the wanted, so the trimmed figure is measured on transistors. Both runs
start from the same operating point and mismatch draw, which their equal TIA offsets before
the LO starts show (`offset_match_mv`). The untrimmed figure is derived, not measured: the
mid-code image is the sum of the two parts at the test pins, and the mid-code wanted is the
trimmed wanted scaled back by the gain code, with its R and C parts equal by design.
Q-only is read first because the C branch's bias node settles with its mode from the
operating point, and the change to I-only leaves only the R branch to be read.

The trim meets 36 dB in all eight jobs in the CI run behind the Results (schematic; the
table above): 45.4 and 47.8 dB at tt, 44.7 and 55.0 dB at ss_hot, 44.1 and 49.2 dB at
ss_cold, 48.7 and 52.2 dB at ff_cold. In the CI run of commit 586e594 both ff_cold jobs had
stopped on the drift check of run B's image window: the window's phasor wandered by up to
213 uV from one window to the one 25 ns later. That was numerical: the step then followed
the edges, and at ff_cold's sharper edges the grid differed between LO cycles and between
the four LO phases. On the fixed time grid (CPU time, below) windows 25 ns apart agree to
about 1 uV. The CI run of commit 67c39b3, before the vector modulator change below, gave 29.5
to 40.4 dB where it gave a figure.

What changed is the vector modulator. The trim trusts the code law, and before, the gain
code moved the image inside the receiver 0.68 times the law between codes 52 and 56 and 3.7
times across the major carry (tt, sample 1). The cells' currents into a short followed the
law; what missed was the voltage that reaches the summing TIA. The I and Q main cells carry
450 uA in 0.35 um pairs whose output conductance sat across the 1.5 k loads: a signal at the
outputs returned through each cell's shared source node to whichever output the code had
steered each segment to, so the output resistance moved with the code (1.19 to 1.35 kohm,
1.8 % between codes 63 and 64). Now those two cells reach the outputs through lvt cascodes
(in the Q main cell the steering switches are the cascodes, their "on" gate at 0.24 vdd), and
their pairs' bodies go to vdd, which lifts their sources some 0.1 V for the room. The Q LSB
and phase cells keep nfet switches into the outputs and got 1 um pairs. blk_vm_law now also
reads the gain law into the summing TIA, codes 40 to 88 against code 64
(`vm_gain_law_loaded`, limit 1 %): 0.59 to 0.99 % over the corners, where the old circuit
read 4.8 % at tt (a design-time run of the same deck on commit 0e5292f's cells). The Q' load
is 1.35 k against 1.5 k on I': with equal loads the summing TIA's C/R balance rose from 1.05
to 1.14 at tt and pushed the nulls to low gain codes. Design failures records the attempts on
the way, and Design review row T-2 the finding.

### Power-down and wake-up

ctrl gates i_en, q_en and tbuf_en with en, so en low turns off the vector modulator and the
test buffer as well as the blocks that take en directly. The wakeup bench starts from en low
with clk2x held still for the first 5.5 ns (static current), then running (the divider and
the input buffers toggle whenever clk2x runs), and raises en at 20 ns with the wanted tone
applied. The wake-up time runs from en rising until the IF output's 5 MHz amplitude (one IF
cycle, stepped every 5 ns) stays within 1 % of its value at the end of the run. Where the
run's last 50 ns of windows still differ by more than 0.2 %, the end does not count as
settled and the bench prints the time only as a lower bound (`wake_at_least_us`).

In the CI run of commit 1ac16e3 (Results) the supply current with en low and clk2x still
(leakage only) is 14.4, 12.1, 12.7 and 17.6 uA at tt, ss_hot, ss_cold and ff_cold, and 639 to
727 uA with clk2x running, all of it the clock generator's divider and input buffers. The LO
starts 49.6 to 49.7 ns after en. The wake-up time is 0.22, 0.35, 0.40 and 0.18 us (limit
1 us); over the last 50 ns of window starts of the 780 ns run the amplitude moves 0.0001,
0.016, 0.051 and 0.0015 %. The slowest node is the RF node, which the switch bias resistors
and the switches pull from vdd down to some 0.57 V behind the 25 pF input capacitor once the
TIAs leave the rail (about 160 ns after en at ss_cold): it sets the figure at ss_cold, where
the mixer's baseband amplitude is still 0.9 % low in the window starting at 425 ns (a
design-time run that saved each stage's output), and it still moves 1.4, 5.9, 18.6 and
0.2 mV from one IF cycle to the next at the end of the run. The C branch's DC-isolation node,
which charges through some 0.46 Mohm, moves 8 to 14 mV a cycle while the amplitude holds.
Two references were slow before: the TIA's common-mode reference (0.8 pF on its divider, which
held the TIA outputs at the rail some 150 ns at ss_cold) and the summing TIA's (1 pF, still 8 to
79 mV a cycle at 600 ns); they now have 0.17 and 0.2 pF and settle within 0.002 mV a cycle.
The earlier 620 ns run printed only lower bounds (0.27 to 0.385 us, CI run of commit 586e594),
and its 25 ps step let the settled amplitude wander 0.1 to 0.3 % (Design failures).

### Crossed corners

The locked corners pair slow transistors with high resistors and fast with low, at the
supply and temperature that hurt each most. The specification's ranges also allow the
crossings below, which `make crossed` runs (`signoff run benches/crossed.toml`, the block
benches op, blk_tia_zin, blk_sum_cr, blk_vm_law and blk_clkgen_pulses with their rows). CI
does not run it. The "missed first" column comes from `signoff sim` runs of those benches,
one bench and corner at a time, on earlier circuits; the "now" column from one whole run of
that configuration on the circuits of commit 586e594 (schematic; SIGNOFF FAIL on the three
rows below, 16 of 19 items passed). It was not run again after the two reference capacitors
of the wake-up fix changed: they sit on common-mode reference nodes, which these DC and
balanced AC benches do not move.

| crossing | supply, temperature | what missed first | now |
|---|---|---|---|
| fs, resistors high and low | 1.71 V, 85 C | CMFB pairs of the TIA, vm and summing TIA in triode (-105, -101, -79 mV); TIA input 276.2 ohm (high) | headroom met (worst 62.0 mV in the summing TIA, 64.5 mV in the vm); input impedance open |
| ff, resistors low | 1.71 V, 85 C | vm CMFB 0.5 mV, summing TIA output cascodes -77 mV | met; rows `headroom_*_hot_low_supply` and `tia_input_*_hot_low_supply` hold it in the sign-off |
| ff, resistors high | 1.71 V, 85 C | vm 18.8 mV, sumtia -0.5 mV; TIA input 276.8 ohm; phase law 0.246 degrees | headroom met, phase law 0.074 degrees; input impedance open |
| sf, resistors high and low | 1.71 V, 85 C | sumtia -6.8 mV (low); TIA input 269.8 ohm (high) | headroom met; input impedance open |
| ss, resistors low | 1.71 V, 85 C and -40 C | sumtia output cascodes -12.7 mV; TIA input 188.7 ohm (cold) | headroom met; input impedance open; phase law 0.246 degrees at 85 C on the cascoded vm, open |
| fs, sf at -40 C | 1.71 V | TIA input 195.1 ohm (fs, resistors low) | input impedance open; gain law 1.21 % at sf, resistors high, on the cascoded vm, open |
| ss, resistors high | 1.89 V, -40 C | nothing | met |
| fs, sf, ss, ff (LO) | as above | switch-gate edge 60 to 63 ps at fs and sf, 85 C and sf, -40 C once the LO line was on the testbench | 44.6 to 47.6 ps after the larger final inverter |

The two open items stand in `signoff/pending`. The TIA input impedance spreads 1.42 to 1.47
times over all combinations against the budget's 1.35, because res_high_po moves some 14 %
with its own corner and the kit narrows it with fast transistors; a trimmed or
resistor-independent input impedance is needed. On the cascoded vector modulator the gain law
reads 1.21 % (limit 1 %) at sf, -40 C, resistors high, and the phase law 0.246 degrees
(limit 0.2) at ss, 85 C, resistors low; before, they missed at fs and ff, 85 C (1.70 % and
0.246 degrees).

### CPU time

The receiver benches start settled, so each run simulates only what it reads: about 46 ns until
ctrl releases lo_en, the settling after the LO starts, and one IF cycle (200 ns) a window.
Windows on the large tones open 200 ns in and 140 ns after a change; image windows open 360 ns
in and 230 ns after a change (`tools/receiver.py`): a trimmed image of 50 uV needs the tone's
onset, which halves every 20 ns at ss_hot, below a tenth of it. The clk2x source is a smooth
tanh of a cosine with 32 ps edges, which sets no breakpoints, and the receiver decks run at
reltol 2e-3. tpin, which reads only large tones, steps at 25 ps at most: 28,000 time points for
700 ns against 55,600 with the pulse source, for the same figures. rx, the trim, s11 and the
wake-up bench run on a fixed time grid, a 32nd of a clk2x period (17.17 ps) with trtol 20 so
that the truncation-error control does not cut it: every clock and LO edge then falls at the
same place on the grid in every cycle and in all four LO phases, and the numerical error adds
nothing near 5 MHz. A step that follows the edges left 0.3 to 0.9 mV of such error at 25 ps and
still let the image wander at ff_cold at a 33rd of a period, and at 25 ps s11 scattered by 0.1
to 1.3 dB between runs (Design failures; Design review rows T-1 and T-3). Against a 96th-period
step the grid holds the TIA output to 0.5 % and a 3.7 mV image to 0.45 % and 1.6 degrees (rx's
deck at ff_cold). It costs some 1.5 CPU-seconds per simulated nanosecond at tt, 1.7 at ff_cold.
The loops bench sweeps 10 points a decade.

The budget of 180 CPU-minutes for the whole of `.ci/run` is not met. The run of commit 1ac16e3
behind the Results tables used 516 CPU-minutes (user and system, from `times`) and 4,352 s of
wall time on this 8-core machine. By ngspice's own analysis times (`python3 -m tools.cpu`) the
trim took 296 minutes for its 16 runs, rx 88, the wake-up bench 61, tpin 29, s11 24 for its 12
runs at 25 ps, and the loop, block and other benches about 6. The gap is 336 CPU-minutes: the
trim alone is 1.6 times the budget. s11 on the fixed grid (commit c28796a) costs some 1.5 times
its 25 ps figure, about 12 minutes more. The run of commit 586e594 had used 651 CPU-minutes
(6,088 s of wall time, shared with two one-core design-time runs). On a 2-core machine this CI
would take some 4.3 hours. `.ci/run` prints the figure it measures and the gap.

## Set-up and use

Two commands do everything on a fresh machine with the tools below installed. The first runs
the receiver bench at the typical corner and prints its gain and image rejection. The second
builds the sizing tables and passes the tests, and is what CI calls.

```
make rx
make all
```

`signoff` is a required tool: it is the project's sign-off command, and CI runs
`signoff run signoff/cuemix.toml` whole after the tests. Only its last line SIGNOFF PASS
means signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`,
which lists what is not met or not built yet. `make bench BENCH=s11 CORNER=ss_hot` runs one
bench at one corner while designing, and `make crossed` runs the block benches at the
crossed corners.

The other tools are ngspice 45 with KLU, the SKY130 kit under `$PDK_ROOT`, and Python 3 with
NumPy, pytest and matplotlib (`requirements.txt`, which `make` installs; matplotlib only draws `doc/plots`).

## Layout of the repository

| folder | what it holds |
|---|---|
| `cells/` | one subcircuit a block: bias, rfin, clkgen, mixcore, tia, vm, sumtia, tbuf, ctrl |
| `top/` | the top level `cuemix`, and the reset state that settled benches start from |
| `benches/` | ngspice decks: the sign-off benches, the blocks' own benches (`blk_*`), the clk2x and code-pin sources they share, and `crossed.toml` for the crossed corners |
| `tools/` | sizing tables, the shared DFT and loop-gain routines, the trim, bench post-processing, the results and CPU tables |
| `tests/` | tests of the measurement code; `tests/cases/` holds inputs the project wrote, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, plots |
