# cuemix

cuemix is a mixer-first low-IF receiver front end for the 902 to 928 MHz band on SKY130
(sky130A, 1.71 to 1.89 V, -40 to 85 C). The 50 ohm antenna port drives a 4-path passive
mixer with no LNA in front. Two transimpedance amplifiers give I and Q at 5 MHz, a trimmed
vector modulator corrects their gain and phase error, and a passive RC-CR split into a
summing TIA cancels the image (LO - 5 MHz) by Hartley recombination. There is one
differential IF output, and a test-pin buffer lets a production tester read it.

Every block is a hand-written SPICE subcircuit of kit devices in `cells/`, sized from gm/ID
and inverter-delay tables that `tools/gmid.py` builds from ngspice sweeps. The top level is
`top/cuemix.spice`. en low powers every block down, the clock generator included, and the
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

The vector modulator gives I' = I and Q' = g Q + p I. gcode (pins g6 to g0, g6 the most
significant) is unsigned, 0 to 127, and sets g = 0.75 + gcode/254. pcode (p6 to p0) is two's
complement, -64 to 63, and sets p = pcode tan(5 deg)/64: pins 0000000 are pcode 0 and
1000000 is pcode -64. mode1 and mode0 select normal (00), I-only (01), Q-only (10) and test (11).

## Results

All figures are from the **schematic of every block but mixcore, which every bench simulates
as extracted from its layout** (Magic's capacitance, see Layout of mixcore). signoff's own
status words read "on the schematic" because the configuration is of kind models; the
mixcore rows of `signoff/mixcore.toml` say "layout". The tables come from one whole run of
`.ci/run` on a clean clone of commit a2d3120 with shared/ beside it and an empty HOME, made
on 2026-12-22 (tests 149 passed; cuemix SIGNOFF OPEN, every failing item in
`signoff/pending`; mixcore SIGNOFF PASS; 3,170 s of wall time and 368.8 CPU-minutes on 8
cores), written out by `python3 -m tools.results build/signoff/cuemix/spec` and its `--trim`
option. Each corner's column is the worst value over its samples and its `at` points; a dash
is a row that the run did not measure (not built yet, or no value, as listed in
`signoff/pending`). The schematic-only figures before the layout, from the run of commit
0de445d, stand beside these in Layout of mixcore.

| row | limit | tt | ss_hot | ss_cold | ff_cold | unit | status in the run |
|---|---|---|---|---|---|---|---|
| conversion_gain | >= 18 | 23.56 | 22.12 | 23.02 | 24.52 | dB | met on the schematic |
| image_rejection | >= 36 | 47.52 | 41.43 | 43.97 | 55.37 | dB | met on the schematic |
| image_rejection_untrimmed | printed (stretch) | 30.77 | 20.71 | 22.9 | 24.21 | dB | measured on the schematic (stretch) |
| s11 | <= -8 | -11.87 | -9.824 | -10.79 | -11.66 | dB | met on the schematic |
| oob_iip3 | >= 8 | - | - | - | - |  | not measured |
| power | <= 20 | 17.29 | - | - | - | mW | met on the schematic |
| test_pin | >= -1, <= 1 | -0.02878 | -0.05256 | -0.0539 | -0.01512 | dB | met on the schematic |
| model_agreement | >= -1, <= 1 | - | - | - | - |  | not measured |
| noise_figure | <= 9 (stretch) | 34 | 33.5 | 33.1 | 34.39 | dB | missed on the schematic (stretch) |
| blocker_desense | >= 0 (stretch) | - | - | - | - |  | not measured (stretch) |
| function_tt | >= 36 | 44.52 | - | - | - | dB | met on the schematic |
| function | >= 10 | 47.52 | 41.43 | 43.97 | 55.37 | dB | met on the schematic |
| tia_phase_margin | >= 45 | 76.59 | 80.13 | 88.45 | 72.51 | deg | met on the schematic |
| tia_cm_phase_margin | >= 45 | 70.74 | 72.8 | 75.5 | 68.77 | deg | met on the schematic |
| sum_phase_margin | >= 45 | 92.02 | 93.74 | 95.13 | 90.69 | deg | met on the schematic |
| sum_cm_phase_margin | >= 45 | 65.5 | 64.35 | 65.32 | 66.56 | deg | met on the schematic |
| tbuf_phase_margin | >= 45 | 77.87 | 81.31 | 80.97 | 73.97 | deg | met on the schematic |
| startup | <= 1 | 0.03526 | 0.04459 | 0.04311 | 0.02305 | us | met on the schematic |
| logic_bench | <= 0 | - | - | - | - |  | not measured |
| logic_reset | <= 0 | - | - | - | - |  | not measured |
| flow_setup_slack | >= 0 | - | - | - | - |  | not measured |
| flow_hold_slack | >= 0 | - | - | - | - |  | not measured |
| flow_violations | <= 0 | - | - | - | - |  | not measured |
| lo_width_0 | >= 23.5, <= 26.5 | 25.35 | 24.69 | 25.59 | 25.21 | % | met on the schematic |
| lo_width_90 | >= 23.5, <= 26.5 | 25.32 | 24.66 | 25.54 | 25.18 | % | met on the schematic |
| lo_width_180 | >= 23.5, <= 26.5 | 25.36 | 24.71 | 25.62 | 25.21 | % | met on the schematic |
| lo_width_270 | >= 23.5, <= 26.5 | 25.36 | 24.72 | 25.62 | 25.21 | % | met on the schematic |
| lo_spacing | <= 0.5 | 0.02564 | 0.1045 | 0.09384 | 0.02057 | deg | met on the schematic |
| lo_runt | <= 0.3 | 0.001876 | 0.01317 | 0.003062 | 0.002151 | V | met on the schematic |
| lo_edge | <= 60 | 43.13 | 51.5 | 48.55 | 37 | ps | met on the schematic |
| quadrature | >= 88, <= 92 | 90 | 89.96 | 89.93 | 89.98 | deg | met on the schematic |
| tia_input_impedance | >= 195.5, <= 264.5 | 230.5 | 263.2 | 250.9 | 197.6 | ohm | met on the schematic |
| tia_input_phase | >= -15, <= 15 | -4.961 | -6.907 | -7.259 | -3.583 | deg | met on the schematic |
| tia_gain | >= 18, <= 23 | 20 | 20.16 | 20.03 | 19.52 | dB | met on the schematic |
| cr_capacitor_bias | >= 1 | 1.294 | 1.235 | 1.238 | 1.353 | V | met on the schematic |
| cr_ratio | >= 0.8, <= 1.33 | 1.054 | 1.198 | 1.148 | 0.9027 |  | met on the schematic |
| vm_gain_law | <= 1 | 0.2644 | 0.5331 | 0.8024 | 0.056 | % | met on the schematic |
| vm_phase_law | <= 0.2 | 0.04646 | 0.1629 | 0.1148 | 0.1005 | deg | met on the schematic |
| vm_gain_law_loaded | <= 1 | 0.7644 | 0.5859 | 0.6892 | 0.9878 | % | met on the schematic |
| headroom_bias | >= 50 | 465.1 | 444.5 | 631.5 | 504 | mV | met on the schematic |
| headroom_tia | >= 50 | 146.6 | 163.1 | 109.5 | 126 | mV | met on the schematic |
| headroom_vm | >= 50 | 113.5 | 94.68 | 115.8 | 131.7 | mV | met on the schematic |
| headroom_sumtia | >= 50 | 139.8 | 159.3 | 107.7 | 113.9 | mV | met on the schematic |
| headroom_tbuf | >= 50 | 463 | 396 | 257.6 | 479 | mV | met on the schematic |
| vm_cm_phase_margin | >= 45 | 79.33 | 79.15 | 78.68 | 79.03 | deg | met on the schematic |
| wake_time | <= 1 | 0.2 | 0.22 | 0.235 | 0.155 | us | met on the schematic |
| headroom_tia_hot_low_supply | >= 50 | - | - | - | 179.6 | mV | met on the schematic |
| headroom_vm_hot_low_supply | >= 50 | - | - | - | 76.06 | mV | met on the schematic |
| headroom_sumtia_hot_low_supply | >= 50 | - | - | - | 131.6 | mV | met on the schematic |
| tia_input_impedance_hot_low_supply | >= 195.5, <= 264.5 | - | - | - | 208.3 | ohm | met on the schematic |
| tia_input_phase_hot_low_supply | >= -15, <= 15 | - | - | - | -3.001 | deg | met on the schematic |
| off_current | <= 50 | 18.39 | 15.41 | 16.29 | 22.49 | uA | met on the schematic |
| off_current_clocked | <= 50 | 18.42 | 15.45 | 16.32 | 22.52 | uA | met on the schematic |
| off_point_current | <= 1 | 0.0004875 | 0.0004652 | 0.0004515 | 0.0005257 | uA | met on the schematic |
| off_point_nodes | <= 10 | 0.0002446 | 0.0003139 | 0.0002524 | 0.0001812 | mV | met on the schematic |

The trim's jobs in the same run (image rejection after trim, with the sign-off's two mismatch
samples), on the extracted mixcore. All eight meet the 36 dB limit, from 41.4 dB (ss_hot,
sample 2) to 57.6 dB (ff_cold, sample 1); five are under the 50 dB aimed at, where all eight
of the run of commit 0de445d, on the schematic's mixcore, gave 52.3 to 61.5 dB. The layout
does not cause the drop: without mismatch a trim at tt gave 49.31 dB on the schematic's
mixcore (commit 0de445d) and 49.34 dB on the extraction, with the same codes and the same
untrimmed 30.95 dB (design-time runs side by side). The extracted mixcore lists its devices
differently, so every later device's mismatch draw changed, and the untrimmed figures moved
by -4.9 to +9.1 dB with them (Design failures). The gain codes span 21 to 97 of 0 to 127, and
the phase code keeps at least 52 steps of room. Every job extrapolated both of run A's parts
(`split_extrapolated`) and its trimmed image (`image_extrapolated`).

| corner, sample | ir_db | ir_untrimmed_db | gain_db | gcode | pcode | pcode_room | c_over_r | split_extrapolated | image_extrapolated | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold, 1 | 57.5864 | 24.214 | 24.8482 | 97 | -6 | 58 | 0.882315 | 2 | 1 | 1938.8 |
| ff_cold, 2 | 55.3683 | 26.4894 | 24.5184 | 89 | 1 | 62 | 0.907805 | 2 | 1 | 1942.32 |
| ss_cold, 1 | 46.169 | 25.3686 | 23.314 | 38 | -12 | 52 | 1.10964 | 2 | 1 | 1703.03 |
| ss_cold, 2 | 43.9733 | 22.9002 | 23.0173 | 30 | -1 | 63 | 1.1516 | 2 | 1 | 1699.52 |
| ss_hot, 1 | 44.7311 | 22.5132 | 22.4397 | 29 | -11 | 53 | 1.15766 | 2 | 1 | 1646.55 |
| ss_hot, 2 | 41.4285 | 20.7149 | 22.1196 | 21 | -2 | 62 | 1.19925 | 2 | 1 | 1664.07 |
| tt, 1 | 47.5167 | 36.7358 | 23.8544 | 57 | -5 | 59 | 1.02673 | 2 | 1 | 1737.58 |
| tt, 2 | 52.4842 | 30.7672 | 23.5615 | 50 | 0 | 63 | 1.05762 | 2 | 1 | 1718.71 |

The jobs of the run of commit 0de445d (schematic mixcore, other draws) for comparison:
ff_cold 60.5 and 55.5 dB, ss_cold 52.3 and 57.5, ss_hot 53.9 and 53.8, tt 59.0 and 61.5.

The planted fault `tia_miller_dropped` (the TIA's Miller capacitors left out) passes in the
same run: under it tia_phase_margin fails at every corner (loops on a patched copy). So does
`mixcore_gate_contact` in `signoff/mixcore.toml` (the switch's gate straps left unjoined to
its gate wire): LVS fails on the patched layout.

rx sets the codes (54, 0) by hand. In the same run it reads 44.5 dB at tt with a gain of
23.70 dB and 17.29 mW (17.0 mW before the layout: each switch-gate net carries some 13 fF
more, drawn wiring and the pfet's drain-end dummy, about 0.15 mW at the LO rate; the rest was
not taken apart); its image, read four times from 154 ns, had settled and was read directly.

![rx at tt](doc/plots/rx_tt.png)

`doc/plots/rx_tt.png`: the IF output and the two TIA outputs of rx at tt in the same CI run
(schematic with mixcore extracted, codes 54 and 0, fixed time grid), drawn by `tools/plot_rx.py`; the shaded spans
are the image readings and the wanted window.

Every receiver bench (rx, s11, tpin, trim) starts from the operating point with en high and
every analog block biased. In rx, tpin and the trim ctrl starts with lo_en released and the
clock divider in its reset state (`.ic` on their storage nodes, `top/start_state.spice`,
without `uic`), so the LO starts within 2 ns; s11 leaves ctrl out and raises lo_en at 5 ns. The
start-up sequence itself, with the synchroniser and the counter, is the wake-up bench's. In the
run of commit 6b71644 these decks still started ctrl in reset and spent 46 ns on its counter.
rx and the trim raise each tone with a 60 ns raised-cosine envelope from 14 ns, after the LO
has started, and cross-fade a tone change, because an abrupt start or change kicks the C
branch's DC-isolation node (a microsecond time constant) and its tail leaks into the 5 MHz DFT.
A run fails where its log shows a transient operating point, where lo0 does not pulse once
every LO period through a window or the reference is not settled (DR-8), or where a window read
directly differs from the same window 25 ns earlier by more than a tenth of the smallest tone
read from that window. rx reads the image first and the wanted after the tone change. The
quadrature row reads tpin, which drives the wanted tone in test mode at every corner without
mismatch: 89.93 to 90.00 degrees. tpin reads one window from 124 ns, within 0.005 dB and 0.02
degrees of a window at 354 ns at ss_hot and ss_cold (design-time runs of 556 ns). s11 reads
the reflection over 100 ns from 50 ns after the LO starts. It still improves slowly by then
(0.1 to 0.31 dB between windows at 50 and 100 ns, the same way at every corner and frequency
in the run of commit 6b71644), so the figure is a little high, and the worst (-9.82 dB at
ss_hot, 928 MHz, with the extracted mixer) keeps 1.8 dB from the limit.

### Image rejection after trim

The trim bench (`tools/trim.py`) runs the production procedure on what a tester sees: the
test pins, the RF source and the code and mode pins. One ngspice session, driven through
its shared library (`tools/ngsession.py`), holds the image tone (905 MHz, -40 dBm available)
from the settled start. At mid codes (gcode 64, pcode 0) it reads the test pins over one IF
cycle in Q-only mode and then in I-only mode, with phase referred to the RF source (run A).
The image in normal mode is I + (g/g0) Q + p X, where X is the I signal through the C branch.
The C branch turns its current by -90 degrees against the R branch, so X = -j (C/R) I, and
C/R is taken as |Q| / (g0 |I|). That estimate carries the I and Q paths' gain mismatch,
which moves only the small phase term; a test shows that 10 % error in C/R still leaves the
image more than 50 dB down. `solve_codes` gives the two settings, which the code law turns
into gcode and pcode. The session then stops, the code pins are set to those codes, and it
resumes in normal mode to read the IF output, the image and then the wanted (run B), so the
trimmed figure is measured on transistors with the same mismatch draw. Q-only is read first
because the C branch's bias node settles with its mode from the operating point, and the
change to I-only leaves only the R branch to be read.

The mode and code pins move on 2 ns raised-cosine edges from behavioural sources, which set
no breakpoints, so the fixed time grid keeps its phase against the clock. Every window of the
session but the wanted one is read four times, 10 ns apart. What still settles after a change
is an offset at the IF output, with time constants of 15 to 30 ns, which the IF-cycle DFT turns
by 18 degrees every 10 ns. Where the last three readings agree (to 0.01 % of the tone in run A,
to 2 % of the image and 1 uV in run B), the last stands as read. Otherwise Aitken's estimate
stands, but only where the step ratio, with that turn taken back, is real within 2 degrees and
between 0.3 and 0.7, and where the estimates from the first three and the last three readings
agree (to 0.1 % of the tone in run A, to 10 % of the image); else the window fails. The
estimates of run A land within a third of that 0.1 % of the settled tone in every long session
below. The starts are placed by measured settling, from long design-time sessions with the
first mismatch draw (schematic, outside the project): Q-only held for 560 ns from the start
(circuits of commit 6b71644, lo_en released at time zero), and the earlier sessions with the
I-only window and run B slid in 10 ns steps up to 460 ns after each change (circuits of commit
089cfcc; a mode change's response does not depend on the start). The slow corners' starts also
serve any corner without its own.

| window | tt | ss_hot, ss_cold | ff_cold | worst distance from a much later window |
|---|---|---|---|---|
| Q-only (test pins), from time zero | 140 ns | 170 ns | 130 ns | 0.009 % at ss_hot (0.007 % at ss_cold, 0.004 % at tt, 0.001 % at ff_cold), extrapolated |
| I-only (test pins), after the mode change | 50 ns | 60 ns | 40 ns | 0.006 % at tt and ss_hot (0.002 % at ss_cold, 0.003 % at ff_cold), extrapolated |
| trimmed image (IF output), after the codes change | 70 ns | 70 ns | 70 ns | 0.62 % at tt (1.06 uV), 0.49 % at ss_hot and ss_cold, 0.19 % at ff_cold (read) |
| wanted (IF output), after the tone change, read once | 140 ns | 140 ns | 140 ns | 0.05 % at ss_hot |

A job is 1,293 ns at tt, 1,333 ns at the slow corners and 1,273 ns at ff_cold, against 1,473 ns
everywhere in the run of commit 6b71644, which read run A's windows once, at 270 ns and 160 ns
after the mode change. Before that, run A read its Q-only window at 200 ns, 0.8 % short of its
settled value, which is the size of a trimmed image (Design review row M-8).

The trim prints `image_extrapolated` (1 where the image estimate was used) and
`split_extrapolated` (how many of run A's two parts were). In the long sessions the ratio
read 0.38 to 0.67 in run A and 0.51 to 0.63 for the image, within 0.1 degrees of real. rx's
image is read the same way from 154 ns, where the estimate lay 1.4 uV (0.47 %) from a window
at 558 ns at tt when the LO started 46 ns later. A failed image window drops only ir_db and
ir_untrimmed_db, and gain_db still stands once the wanted window passes its own checks. A
failed run A voids the job, because there are no codes.

The same long sessions, with the first mismatch draw, against the two-run trim of the CI run
of commit 1ac16e3 on the same circuits and the same draw:

| corner, sample 1 | two runs: gcode, pcode | ir_db | gain_db | one session: gcode, pcode | ir_db | gain_db |
|---|---|---|---|---|---|---|
| tt | 63, -13 | 45.36 | 24.35 | 61, -11 | 49.62 | 24.30 |
| ss_hot | 33, -16 | 44.67 | 22.79 | 31, -14 | 50.57 | 22.76 |
| ss_cold | 43, -13 | 44.08 | 23.80 | 41, -10 | 50.88 | 23.77 |
| ff_cold | 104, -12 | 48.66 | 25.57 | 104, -11 | 48.33 | 25.60 |

The gains agree within 0.05 dB. The codes moved by up to three steps, as the better settled
Q-only window predicts (0.8 % is two gain steps), and the image fell by 4 to 7 dB where run A
had read early.

The untrimmed figure is derived, not measured: the mid-code image is the sum of the two
parts at the test pins, and the mid-code wanted is the trimmed wanted scaled back by the gain
code, with its R and C parts equal by design. A measured normal-mode image at mid codes (tt,
with mismatch, on an earlier circuit) was 0.2 mV off the sum of its parts in 0.79 mV, which
puts the derived figure about 2 dB off.

### Power-down and wake-up

en low powers every block down. ctrl gates i_en, q_en and tbuf_en with en, the analog blocks
take en directly, and the clock generator stops itself: its first input stages are NAND
gates with run, a copy of en delayed 5 to 10 ns on its fall, so every internal clock parks low,
and run resets every dynamic node of the divide-by-2, the enable latches and the
divide-by-8 to the state that the receiver benches start from. When en falls, ctrl drops
lo_en within 0.25 ns and the enable latches gate the LO within 1.7 ns, before run falls, so
the last pulses are whole. When en rises, clk_ctl starts 1.2 to 1.6 ns later and lo_en rises
after the synchroniser and the start-up counter, some 46 ns in.

The analog blocks leave no node to float where it matters. With en low the vector
modulator's bias lines, pair sources and cascode nodes are tied to a rail by 21 small devices
that are off whenever either group is enabled; without them its bias lines and pair sources
carried no current and the en-low point at -40 C rested on leakage. The TIAs' outputs,
inputs, the baseband and the RF node have one DC path, the CMFB lift resistor. With en high a
0.2 kohm switch connects it to vdd; with en low it is fed from a 0.84 Mohm divider at vdd/3
(2.2 uA a TIA by the resistor's nominal value), so the whole network rests near its working
level instead of at vdd (0.57 to 0.63 V over the corners in design-time operating points,
schematic, commit 7177e19, with a divider of the same ratio), and the TIA has little to pull
at wake-up. The TIA's tail start-up
device is four times wider and a 1.8 pF capacitor holds the output loads' bias back until the
tail is up, and the bias block's start-up device is shorter (L 6 um), so the bias core starts 9
ns sooner at ss_cold (startup bench, schematic, commit 51d4d9e against 9953b7a). The summing TIA, the test buffer and the TIAs' inner nodes need no ties:
the point converges without them at every corner (design-time operating points, one per
corner, with and without each group of ties), and each device costs the whole-receiver runs
about 0.15 % of their time.

The wakeup bench starts from the en-low operating point without any `.ic`. It solves that
point at gmin 1e-12 and again at 1e-15 and fails unless the supply current agrees within
1 uA and each of the 103 nodes of clkgen and ctrl that drive a gate agrees within 10 mV, with
none between 20 % and 80 % of vdd (nodes inside a series stack are left out). A floating
node would move with gmin. The comparison has rows of its own (off_point_current and
off_point_nodes), so a point that cannot be compared drops only them, while the bench's own
operating point and its transient must converge directly or the bench fails. The transient
holds clk2x still for the first 5.5 ns (off_current), then runs it with en still low
(off_current_clocked), and raises en at 20 ns with the wanted tone applied. The wake-up time
runs from en rising until the IF output's 5 MHz amplitude stays within 1 % of its value at the
end of the run. The amplitude is fitted over half an IF cycle beside a constant, stepped every
5 ns (`tools/measure.py: tone_fit`); the band is 1 % and the fit's own scatter about 0.07 %, and
the run then needs half a cycle less after it settles. The run is as long as its corner needs
by measured settling, 40 ns past the first length whose end counts as settled: 440 ns at tt,
460 ns at ss_hot, 540 ns at ss_cold and 420 ns at ff_cold (any other supply and temperature
gets 540 ns), against 600 to 780 ns in the run of commit 6b71644. Where the run's last 50 ns of
windows still differ by more than 0.2 %, the end does not count as settled and the bench prints
the time only as a lower bound (`wake_at_least_us`), which fails the row.

In the CI run behind the Results the supply current with en low is 18.39, 15.41, 16.29 and
22.49 uA at tt, ss_hot, ss_cold and ff_cold with clk2x stopped, and 18.42, 15.45, 16.32 and
22.52 uA with it running (12.07 to 17.59 uA in the run of commit 6b71644, before the lift
dividers). The two en-low points converge directly at every corner and agree to 0.53 nA and
0.31 uV over the 103 nodes; at -40 C they did not converge before the ties. The LO starts 46.8
to 47.0 ns after en, and the wake-up time is 0.20, 0.22, 0.235 and 0.155 us (limit 1 us),
against 0.215, 0.345, 0.405 and 0.185 us in the run of commit 6b71644.

The en-low current is leakage, most of it in the vector modulator, plus the two lift dividers;
clkgen, ctrl and the mixer draw 0.035 uA at tt, and 0.19 to 0.25 uA with clk2x running
(design-time runs of those blocks alone). Before the clock generator's power-down the clocked
figure was 639 to 727 uA, and from an operating point without the reset `.ic` the stopped
figure read 32 uA at tt, 91 uA at ff_cold and 216 uA at tt with gmin 1e-15 (Design review rows
M-1, P-1 and P-2).

### TIA gain spread

The image after trim depends on how well the I and Q paths match before the gain code takes
up the rest, and at the C/R crossings the code has little reach to spare. Each input resistor
is two groups in series of seven res_high_po_0p69 units of 0.515 um, 219.5 ohm, each unit its
own device, so the mismatch averages. About half of such a short unit is head resistance,
which has no temperature coefficient in the kit's model and spreads less with the resistor
corner, so the input impedance spreads little over the corners. R_F is one long
res_high_po_1p41 unit (5.135 um, 1460.5 ohm), mostly body, whose mismatch is smaller than that
of any short array with the same count of devices. The bias mirror that sets the TIA currents
is 8 x 1.4 um. A TIA holds 37 resistors, where the arrays of short 0p35 units before held 95:
the whole-receiver benches spend a good part of their time in the resistors' models, and the
37 cut a 120 ns run of the trim deck by 5 % (design-time run at tt, sample 1).

`make tia-spread` runs blk_tia_zin on 30 fixed seeds at tt (`benches/tia_spread.toml`,
schematic, not run by CI):

| figure over 30 seeds, tt | short 0p35 units, few (commit 089cfcc) | 0p35 arrays (commit 7fa0ab3) | now (commit 6482991) |
|---|---|---|---|
| TIA gain sigma | 0.293 dB (19.08 to 20.54 dB) | 0.075 dB (19.82 to 20.13 dB) | 0.051 dB (19.93 to 20.14 dB) |
| input impedance sigma | 8.66 ohm | 2.85 ohm | 2.98 ohm (2.58 over 100 seeds) |
| supply power sigma | 0.236 mW | 0.090 mW | 0.090 mW |

The I and Q TIAs mismatch independently, so Q/I spreads 0.072 dB (0.83 %) sigma and 3 sigma is
2.5 %. At the crossing with C/R at 1.277 (ff, 85 C, 1.71 V, resistors high) the gain code's
reach to 1.333 leaves 4.4 %, which is 5.3 sigma; at 0.841 (ss, -40 C, 1.71 V, resistors low)
the reach to 0.80 leaves 5.1 %, 6.1 sigma. The corner rows of the TIA (blk_tia_zin at the four
corners, schematic, commit 6482991): input impedance 197.6 to 263.2 ohm, 1.3 ohm inside the
limit at ss_hot and 2.1 ohm at ff_cold, against 4.6 and 4.3 ohm with the 0p35 arrays, because
the narrow units' poly followed the transistor corner and partly cancelled the resistor
corner; gain 19.52 to 20.16 dB. The zin sigma row of the spread configuration (stretch, 1.4
ohm) is missed, so with mismatch a part at ff_cold or ss_hot can leave the impedance limits;
the locked rows are judged without it.

### Crossed corners

The locked corners pair slow transistors with high resistors and fast with low, at the
supply and temperature that hurt each most. The specification's ranges also allow the
crossings below, which `make crossed` runs (`signoff run benches/crossed.toml`, the block
benches op, blk_tia_zin, blk_sum_cr, blk_vm_law and blk_clkgen_pulses and the s11 bench, with
their rows). CI does not run it. The "missed first" column comes from `signoff sim` runs of those benches,
one bench and corner at a time, on earlier circuits; the "now" column from one whole run of
that configuration on the circuits of commit 586e594 (schematic; SIGNOFF FAIL on the three
rows below, 16 of 19 items passed). It was not run again after the two reference capacitors
of the wake-up fix changed: they sit on common-mode reference nodes, which these DC and
balanced AC benches do not move. Nor was it run with mixcore extracted, which `make crossed`
now simulates: its S11 and switch-gate edges are the schematic mixcore's, with estimated wire
loads. On the locked corners the extraction moved S11 by up to 0.57 dB and the edge by up to
4.1 ps (Layout of mixcore); the crossings' worst, -10.27 dB and 47.6 ps, leave room for such
moves, but that is not shown by a run.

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

The later changes were run again at the crossings one bench and corner at a time (`signoff
sim` on `benches/crossed.toml`, schematic). op with the weak-inversion branch (commit ba5b0a6,
before the TIA's resistor arrays) meets every headroom row at all 14 crossings; the smallest
margin is 57.2 mV in the TIA at sf, -40 C, resistors low. blk_tia_zin with the resistor arrays
(commit 53bd10a) leaves the five input-impedance misses where they were: 276.85, 276.21 and
269.61 ohm at ff, fs and sf, 85 C, resistors high, 188.55 ohm at ss, -40 C, resistors low and
194.90 ohm at fs, -40 C, resistors low. The other nine crossings read 197.9 to 261.8 ohm.
With the TIA's present resistors (0p69 input arrays and one 1p41 R_F, commit 6482991) the five
read 272.58, 275.91, 269.28, 191.83 and 195.56 ohm: four still miss, and fs, -40 C, resistors
low is inside by 0.06 ohm. The power-down ties and the wake-up devices (commit b8d8761) were not
run at the crossings; they are off with en high, apart from the lift switch, which moved the
TIA's output common mode by 0.08 mV at the four corners.

`make crossed` now also runs s11 at 902, 915 and 928 MHz. Every crossing meets -8 dB (runs of
commit e0cd66d, 124 CPU-minutes for the 42 runs):

| crossing | 902 MHz | 915 MHz | 928 MHz |
|---|---|---|---|
| ff, 85 C, 1.71 V, resistors high | -11.14 | -11.14 | -11.12 |
| fs, 85 C, 1.71 V, resistors high | -10.31 | -10.29 | -10.27 |
| sf, 85 C, 1.71 V, resistors high | -11.63 | -11.56 | -11.51 |
| fs, 85 C, 1.71 V, resistors low | -11.49 | -11.48 | -11.46 |
| ss, 85 C, 1.71 V, resistors low | -11.76 | -11.73 | -11.68 |
| ss, -40 C, 1.89 V, resistors high | -12.51 | -12.51 | -12.47 |
| ff, 85 C, 1.71 V, resistors low | -12.29 | -12.30 | -12.30 |
| fs, -40 C, 1.71 V, resistors high | -11.47 | -11.46 | -11.42 |
| fs, -40 C, 1.71 V, resistors low | -12.33 | -12.35 | -12.34 |
| sf, 85 C, 1.71 V, resistors low | -12.70 | -12.66 | -12.63 |
| sf, -40 C, 1.71 V, resistors high | -12.58 | -12.47 | -12.27 |
| sf, -40 C, 1.71 V, resistors low | -12.97 | -12.85 | -12.78 |
| ff, -40 C, 1.89 V, resistors high | -12.30 | -12.44 | -12.43 |
| ss, -40 C, 1.71 V, resistors low | -12.49 | -12.52 | -12.49 |

S11 in dB, schematic. On a 64th-period grid s11 at ss_hot, 902 MHz reads -10.509 dB against
-10.543 dB on the 32nd (design-time runs, schematic, circuits of commit ba5b0a6) (1.5 times the CPU), so the 32nd stays (Design review row M-4).

### Layout of mixcore

![mixcore layout](doc/plots/mixcore_layout.png)

The mixer switch quad and its final LO inverters are drawn by `layout/mixcore.py`, a short
gdstk script (`make layout` writes `build/gds/mixcore.gds`; the picture is drawn from it by
`make layout-plot`, `tools/plot_layout.py`). `signoff run signoff/mixcore.toml` finds it
DRC-clean in KLayout's deck and Magic's full rules and LVS-matched against
`cells/mixcore.spice` in netgen, and runs the block's own rows on the extracted netlist. The
drawn area is 45.1 x 33.0 um, 1,488.6 um2 (signoff's `mixcore.area_um2`).

- **Slices.** One cell, `mixslice`, holds a path: a substrate tap column, the switch, a tap
  column, the inverter's nfet, an n-well tap, the inverter's pfet, another n-well tap, and the
  RF node's bias resistor folded above the switch. The top cell places it four times as mirror
  images, so the four paths are alike by construction: slices 0 and 180 (I and its
  complement) face each other across the RF bus, and 90 and 270 below them, mirrored about
  the supply rails.
- **Fingers.** Every gate runs vertically at a 0.48 um pitch, L 0.15 um. The switch has 12
  fingers of 10 um and the inverter's nfet 4 and pfet 13 fingers of 5 um, as in the
  schematic. Each row has one dummy finger at each end, gate and outer strip on the supply of
  the row's taps: the switch's two are off nfets from bb to vss, the pfet's drain-end one an
  off pfet from the gate net to vdd (both in the schematic), and the others have all four
  terminals on a supply. The switch's 6 rf strips are its inner ones and its 7 bb strips
  include the ends, so the RF node carries the smaller junction. The switch gate is strapped
  in poly at both ends of its fingers, each strap contacted on its inner ten fingers, which
  makes the fingers' distributed poly resistance a quarter of a one-ended strap's (a
  capacitance-only extraction does not see it).
- **RF bus.** A 2 um met3 bus runs vertically down the middle, the mirror line of the quad, so
  each switch's rf bar reaches it over the same 1 um and the four RF paths are equal; nothing
  else crosses it but the supply rails below it.
- **Metal by net class.** li: device contacts, tap columns and the dummies' ties. met1:
  source and drain strips, gate straps, each slice's gate wire from its inverter to both
  switch straps, the lo_pre inputs, and the vss rail along the middle. met2: the rf, bb and
  inverter-output bars that collect the strips (two vias a strip on the switch), and the vdd
  rail over the vss rail. met3: the RF bus and each bb riser to its pin at the top or bottom
  edge. Pins: rf on the bus, bb0 to bb270 on met3, lo0_pre to lo270_pre on met1 at the outer
  edges, vss on met1 and vdd on met2.

**Extraction.** Capacitance only (`parasitics = "c"`). Magic's netlist holds one MOSFET a
finger, 140 in all, against 12 devices in the schematic; every bench would evaluate each one.
`tools/join_fingers.py` joins the fingers that share four nets and a size into one device
(w the sum, nf the count, the source and drain areas and perimeters summed) and leaves out
devices whose four terminals are all on one supply: 20 MOSFETs and the 8 resistor halves,
with Magic's capacitors unchanged. `make layout` writes it, and both configurations name it
(`extracted`), so signoff matches it to the schematic before any bench runs. The joined
devices take the form in which the schematic's were simulated (w=120 nf=12). The block bench at ss_hot on Magic's own netlist and on the
joined one gave 21.13 and 21.05 ohm and a gate edge of 42.51 and 42.93 ps (design-time runs).
A nominal trim job at tt took 1,253 CPU-s on the extraction and 1,224 CPU-s on the schematic's
mixcore, run side by side (2.4 % more).

Magic's wiring capacitance (not counting the devices' own), from the extraction that `make layout`
writes, the same in both CI runs of this layout: the RF node 99.5 fF, of which
21.1 fF goes to each bb port, mostly between the switches' neighbouring rf and bb strips along
their 10 um fingers; each switch-gate net 27.7 fF (13.0 fF to vdd and 9.0 fF to vss, from the
inverter's own strips and the gate wire over the tap); each bb port 27.6 fF. The schematic
had estimated 25, 15 and 20 fF. The block's own rows (`signoff/mixcore.toml` on the
extraction, `benches/blk_mixcore.sp`, in the CI run of commit a2d3120; SIGNOFF PASS):

| row | limit | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|---|
| switch_on_resistance | <= 25 | 12.77 | 21.05 | 17.63 | 6.14 | ohm |
| switch_gate_edge (lo_pre from 50 ohm, 40 ps edges) | <= 60 | 37.96 | 42.93 | 44.14 | 34.13 | ps |

**The receiver before and after.** Every bench that holds mixcore (rx, s11, tpin, the trim,
the wake-up bench, blk_clkgen_pulses and the others) simulates the extraction. Each cell below
is the worst value at the corner in the CI run of commit 0de445d, schematic with the
estimated wire loads, then in the CI run of commit a2d3120, extracted:

| row | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion_gain | dB | 23.63 / 23.56 | 22.18 / 22.12 | 23.11 / 23.02 | 24.51 / 24.52 |
| image_rejection | dB | 58.99 / 47.52 | 53.84 / 41.43 | 52.34 / 43.97 | 55.52 / 55.37 |
| image_rejection_untrimmed | dB | 27.6 / 30.77 | 19.65 / 20.71 | 21.68 / 22.9 | 28 / 24.21 |
| s11 | dB | -12.44 / -11.87 | -10.22 / -9.824 | -11.24 / -10.79 | -11.91 / -11.66 |
| power | mW | 17 / 17.29 | - | - | - |
| test_pin | dB | -0.02877 / -0.02878 | -0.05256 / -0.05256 | -0.05393 / -0.0539 | -0.01512 / -0.01512 |
| function_tt | dB | 44.49 / 44.52 | - | - | - |
| quadrature | deg | 89.99 / 90 | 89.96 / 89.96 | 89.95 / 89.93 | 89.98 / 89.98 |
| lo_width_0 | % | 25.25 / 25.35 | 24.57 / 24.69 | 25.46 / 25.59 | 25.12 / 25.21 |
| lo_spacing | deg | 0.02398 / 0.02564 | 0.1024 / 0.1045 | 0.09249 / 0.09384 | 0.01309 / 0.02057 |
| lo_runt | V | 0.002285 / 0.001876 | 0.007216 / 0.01317 | 0.002939 / 0.003062 | 0.002785 / 0.002151 |
| lo_edge | ps | 40.26 / 43.13 | 48.43 / 51.5 | 44.41 / 48.55 | 35 / 37 |
| wake_time | us | 0.2 / 0.2 | 0.22 / 0.22 | 0.235 / 0.235 | 0.155 / 0.155 |
| off_current | uA | 18.39 / 18.39 | 15.41 / 15.41 | 16.29 / 16.29 | 22.49 / 22.49 |

Every row met before is met after. The moves of more than 0.5 dB or 2 ps are taken apart in
Design failures: lo_edge (2.0 to 4.1 ps, the gate nets' drawn wiring), S11 at tt (0.57 dB,
the RF node's drawn capacitance) and the image rejection after trim (the mismatch draws; a
nominal trim at tt moved 0.03 dB). The rows of blk_tia_zin, blk_sum_cr, blk_vm_law and
startup, which do not hold mixcore, gave the same figures to the last digit; op's headroom
and the loops' phase margins, whose decks hold it, moved by 0.013 % at most.

### CPU time

The receiver benches start settled, so each run simulates only what it reads: the settling
after the LO starts (with lo_en released at time zero) and one IF cycle (200 ns) a window, each
placed by measured settling. The clk2x source is a smooth tanh of a cosine with 32 ps edges,
which sets no breakpoints, and the receiver decks run at reltol 2e-3. rx, the trim, tpin, s11
and the wake-up bench run on a fixed time grid, a 32nd of a clk2x period (17.17 ps) with trtol
20 so that the truncation-error control does not cut it: every clock and LO edge then falls at
the same place on the grid in every cycle and in all four LO phases, and the numerical error
adds nothing near 5 MHz (Design review rows T-1 and T-3). The trim also runs at vntol 1e-4,
which saved 5 % and moved its figures by 0.005 dB at most (two design-time trim sessions at tt,
sample 1, schematic, on the circuits of commit bd228f9). The loops bench sweeps 10 points a
decade.

The budget of 400 CPU-minutes for the whole of `.ci/run` is met. The run behind the Results,
with mixcore extracted, used 368.8 CPU-minutes (user and system, from `times`) and 3,170 s of
wall time on 8 cores. A second whole run, of commit e75f08b (documents and the results
tool's comparison form on top), gave every figure of the Results again to the printed digit
in 345.6 CPU-minutes and 2,962 s. The runs of commits b8d8761 and 0de445d, with the
schematic's mixcore, used 355.3 and 350.3 CPU-minutes. By ngspice's own analysis times
(`python3 -m tools.cpu`), in the run of commit a2d3120:

| bench | runs | simulated ns | CPU-s per ns | CPU-minutes | run of commit b8d8761 |
|---|---|---|---|---|---|
| trim | 8 | 2 x 1,293, 4 x 1,333, 2 x 1,273 | 1.34 | 234.2 | 237.1 |
| wakeup | 4 | 440, 460, 540, 420 | 1.33 | 41.3 | 35.6 |
| tpin | 4 | 4 x 326 | 1.52 | 33.0 | 28.2 |
| s11 (receiver up to the vm) | 12 | 12 x 152 | 0.80 | 24.3 | 22.9 |
| rx (tt only) | 1 | 726 | 1.37 | 16.6 | 14.7 |
| loops, op and the block benches | 34 | | | 11.4 | 9.6 |
| Python, the kit's library loads, the sizing tables, the layout and the shell | | | | 7.9 | 7.1 |
| total | | | | 368.8 | 355.3 |

The extracted mixcore has 20 MOSFETs where the schematic had 12 (the dummies), 8 resistor
halves for 4 resistors, and 69 capacitors. Without the joining of its fingers it would have
140 MOSFETs, about 20 % more in every receiver run (Design review D-3). wakeup, tpin and rx
took 12 to 17 % more CPU-seconds a simulated nanosecond than in the run of commit b8d8761,
the trim 1.5 % less and s11 6 % more. The same commit's trim took 213.1 CPU-minutes in the
second run against 234.2 in the first (tpin 31.8, s11 22.5, wakeup 42.1, rx 16.8), so the
machine alone moves these figures by up to 9 %. Side by side on one machine, a nominal trim
job at tt took 2.4 % more on the extraction than on the schematic's mixcore; the other benches
were not compared that way. mixcore's own configuration (`signoff/mixcore.toml`: DRC,
LVS, extraction, its bench at four corners and the planted fault) takes about 30 CPU-seconds.

What paid, each measured on its own where it could be:
- Run A's windows are read four times and extrapolated like the image, and the trim's starts
  are set by corner (a job of 1,253 to 1,333 ns against 1,473).
- rx, tpin and the trim start with lo_en released, so the LO runs from time zero (46 ns a
  run, but the cheapest 46 ns, with the LO still: rx at tt took 1,110 CPU-s in the run of
  commit 6b71644 and 1,079 CPU-s in a design-time run with the LO from time zero, on a loaded
  machine).
- The TIA holds 37 resistors where it held 95: 5 % of a 120 ns trim deck at tt. Each MOSFET
  costs the whole-receiver runs about 0.15 % of their time, so the power-down ties are only
  those that the en-low point needs (21 in the vector modulator); the first build, with ties
  in every analog block and the wake-up devices, some 57 devices, cost 8.3 % of the same deck.
- The wake-up bench follows the amplitude in half cycles and stops 40 ns past the first length
  whose end counts as settled, after the faster wake-up (1,860 ns in all against 2,740).
- s11 reads its window from 50 ns, not 100 ns, and tpin from 124 ns (see the Results).
- The sizing tables build in one ngspice run per corner (38 CPU-s against 428).

What did not pay: vntol 1e-4 in tpin and s11 (the same CPU time within 2 %, figures within
0.003 dB and 0.005 degrees), and half-cycle windows on the tones read directly. Fitted beside a constant, a
half cycle reads a settled tone within 0.07 % and a settled tpin ratio within 0.0003 dB, but
the wanted tone settles with an overshoot that a half window samples without averaging, so it
must open about 110 ns later (0.34 to 0.40 % off at 180 ns after the change at the slow
corners), which leaves nothing. On the trimmed image a half window is 13 to 26 % off, because
the IF's harmonics leak into it. (Design-time runs and the long trim sessions above,
schematic.) On a 2-core machine this CI would take about three hours.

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
bench at one corner while designing, `make crossed` runs the block benches and s11 at the
crossed corners (about two CPU-hours), and `make tia-spread` runs the TIA on 30 mismatch seeds.

The other tools are ngspice 45 with KLU and its shared library (the trim drives one session
through it; `.ci/run` installs Debian's libngspice0 where it is missing), the SKY130 kit under
`$PDK_ROOT`, and Python 3 with NumPy, pytest, matplotlib and gdstk (`requirements.txt`, which
`make` installs; matplotlib only draws `doc/plots`, gdstk writes and reads mixcore's GDS).
signoff runs Magic, netgen and KLayout itself for mixcore's DRC, LVS and extraction.

## Layout of the repository

| folder | what it holds |
|---|---|
| `cells/` | one subcircuit a block: bias, rfin, clkgen, mixcore, tia, vm, sumtia, tbuf, ctrl |
| `layout/` | `mixcore.py`, the gdstk script that draws the mixer quad and its final LO inverters |
| `top/` | the top level `cuemix`, and the reset state that settled benches start from |
| `benches/` | ngspice decks: the sign-off benches, the blocks' own benches (`blk_*`), the clk2x and code-pin sources they share, and `crossed.toml` for the crossed corners |
| `tools/` | sizing tables, the shared DFT and loop-gain routines, the trim, bench post-processing, the results and CPU tables |
| `tests/` | tests of the measurement code; `tests/cases/` holds inputs the project wrote, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations (`cuemix.toml` for the receiver, `mixcore.toml` for the drawn mixer core), the locked limits and the pending list |
| `doc/` | design review, design failures, plots |
