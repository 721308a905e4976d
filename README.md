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
one whole run of `.ci/run` on a clean clone of commit 67c39b3 with an empty HOME, made on
2026-12-20 (SIGNOFF OPEN: every failing item stands in `signoff/pending`), written out by
`python3 -m tools.results build/signoff/cuemix/spec` and its `--trim` option. The commits
after 67c39b3 change only documents, the pending reasons and `doc/plots/rx_tt.png`. Each
corner's column is the worst value over its samples and its `at` points; a dash is a row
that the run did not measure (not built yet, or no value, as listed in `signoff/pending`).

| row | limit | tt | ss_hot | ss_cold | ff_cold | unit | status in the run |
|---|---|---|---|---|---|---|---|
| conversion_gain | >= 18 | 24.82 | 24.05 | 24.87 | 25.21 | dB | met on the schematic |
| image_rejection | >= 36 | - | - | - | - |  | not measured |
| image_rejection_untrimmed | printed (stretch) | - | - | - | - |  | not measured (stretch) |
| s11 | <= -8 | -12.12 | -10.43 | -11.42 | -11.57 | dB | met on the schematic |
| oob_iip3 | >= 8 | - | - | - | - |  | not measured |
| power | <= 20 | 16.8 | - | - | - | mW | met on the schematic |
| test_pin | >= -1, <= 1 | -0.0274 | -0.04353 | -0.04397 | -0.01411 | dB | met on the schematic |
| model_agreement | >= -1, <= 1 | - | - | - | - |  | not measured |
| noise_figure | <= 9 (stretch) | 33.35 | 32.87 | 32.4 | 33.76 | dB | missed on the schematic (stretch) |
| blocker_desense | >= 0 (stretch) | - | - | - | - |  | not measured (stretch) |
| function_tt | >= 36 | 40.22 | - | - | - | dB | met on the schematic |
| function | >= 10 | 40.22 | 24.64 | 28.12 | 21.07 | dB | met on the schematic |
| tia_phase_margin | >= 45 | 77.48 | 81.15 | 89.97 | 73.24 | deg | met on the schematic |
| tia_cm_phase_margin | >= 45 | 70.98 | 72.84 | 74.9 | 69.19 | deg | met on the schematic |
| sum_phase_margin | >= 45 | 91.56 | 93.3 | 94.65 | 90.18 | deg | met on the schematic |
| sum_cm_phase_margin | >= 45 | 65.12 | 63.53 | 64.9 | 66.89 | deg | met on the schematic |
| tbuf_phase_margin | >= 45 | 77.83 | 81.26 | 80.95 | 73.93 | deg | met on the schematic |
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
| quadrature | >= 88, <= 92 | 90.15 | 90.02 | 89.96 | 89.42 | deg | met on the schematic |
| tia_input_impedance | >= 195.5, <= 264.5 | 230.5 | 260 | 247.5 | 199.9 | ohm | met on the schematic |
| tia_input_phase | >= -15, <= 15 | -4.943 | -6.754 | -7.031 | -3.609 | deg | met on the schematic |
| tia_gain | >= 18, <= 23 | 20.01 | 19.99 | 20.01 | 19.79 | dB | met on the schematic |
| cr_capacitor_bias | >= 1 | 1.294 | 1.235 | 1.238 | 1.353 | V | met on the schematic |
| cr_ratio | >= 0.8, <= 1.33 | 1.05 | 1.204 | 1.155 | 0.8909 |  | met on the schematic |
| vm_gain_law | <= 1 | 0.09997 | 0.4734 | 0.5313 | 0.275 | % | met on the schematic |
| vm_phase_law | <= 0.2 | 0.02027 | 0.05865 | 0.08476 | 0.1204 | deg | met on the schematic |
| headroom_bias | >= 50 | 465.1 | 444.5 | 631.5 | 504 | mV | met on the schematic |
| headroom_tia | >= 50 | 141.4 | 156.9 | 104.5 | 121.8 | mV | met on the schematic |
| headroom_vm | >= 50 | 341.8 | 272.8 | 195.9 | 404.6 | mV | met on the schematic |
| headroom_sumtia | >= 50 | 139.8 | 159.3 | 107.7 | 113.9 | mV | met on the schematic |
| headroom_tbuf | >= 50 | 463 | 425.9 | 257.6 | 479 | mV | met on the schematic |
| vm_cm_phase_margin | >= 45 | 79.79 | 79.67 | 79.03 | 79.43 | deg | met on the schematic |
| wake_time | <= 1 | - | - | - | - |  | not measured |
| headroom_tia_hot_low_supply | >= 50 | - | - | - | 172.1 | mV | met on the schematic |
| headroom_vm_hot_low_supply | >= 50 | - | - | - | 171.3 | mV | met on the schematic |
| headroom_sumtia_hot_low_supply | >= 50 | - | - | - | 131.6 | mV | met on the schematic |
| tia_input_impedance_hot_low_supply | >= 195.5, <= 264.5 | - | - | - | 211.2 | ohm | met on the schematic |
| tia_input_phase_hot_low_supply | >= -15, <= 15 | - | - | - | -3.106 | deg | met on the schematic |
| off_current | <= 50 | 14.38 | 12.06 | 12.74 | 17.59 | uA | met on the schematic |

The trim's jobs in the same run (image rejection after trim). Both ff_cold jobs stopped on
the drift check: run B's image window at 280 ns moved 85 and 113 uV against 25 ns earlier,
against tolerances of 72 and 53 uV (a tenth of trimmed images of 0.72 and 0.53 mV).

| corner, sample | ir_db | ir_untrimmed_db | gain_db | gcode | pcode | pcode_room | c_over_r | offset_match_mv |
|---|---|---|---|---|---|---|---|---|
| ff_cold, 1 | - | - | - | - | - | - | - | - |
| ff_cold, 2 | - | - | - | - | - | - | - | - |
| ss_cold, 1 | 33.0834 | 24.9083 | 24.8479 | 38 | -13 | 51 | 1.11362 | 1.3667e-10 |
| ss_cold, 2 | 31.1523 | 21.9829 | 24.2387 | 28 | 10 | 53 | 1.16486 | 3.5534e-10 |
| ss_hot, 1 | 29.5236 | 22.1848 | 23.7309 | 28 | -11 | 53 | 1.16003 | 5.76115e-10 |
| ss_hot, 2 | 31.4223 | 19.9595 | 23.2374 | 19 | 10 | 53 | 1.21417 | 2.06053e-10 |
| tt, 1 | 31.9333 | 38.6324 | 25.2413 | 59 | -9 | 55 | 1.01717 | 2.738e-10 |
| tt, 2 | 40.4047 | 28.4504 | 24.7858 | 47 | 16 | 47 | 1.07134 | 2.54844e-10 |

The planted fault `tia_miller_dropped` (the TIA's Miller capacitors left out) takes the TIA's
loop to -6.6 degrees of phase margin and its common-mode loop to 17.9 degrees at ff_cold
(loops on a patched copy), so tia_phase_margin fails under it.

rx sets the codes (54, 0) by hand. With the 16.65 ps step it reads 40.2 dB at tt (image
537 uV against a wanted of 55 mV; schematic, the CI run of commit 67c39b3 and a `signoff sim`
run of commit f91c2cb agree), and its image window moves 8.4 uV against the window 25 ns
earlier, against a tolerance of 54 uV. The null along the gain code lies near code 61 at tt
(schematic, design-time runs of rx's deck at codes 52, 54 and 56 with pcode 0 and reltol
2e-4, on the circuit of commit f91c2cb, fitted; those decks are not in the project); rx stays some 7 steps off it so that the image
it reads stays well above what its drift check can resolve (a few microvolts at 280 ns). The
earlier step of 25 ps had left 0.3 to 0.9 mV of numerical error near 5 MHz at the IF output,
which made (52, 0) read 35.2 dB and hid the null (Design failures).

![rx at tt](doc/plots/rx_tt.png)

`doc/plots/rx_tt.png`: the IF output and the two TIA outputs of a `signoff sim` run of rx at
tt with the decks of commit f91c2cb (schematic, codes 54 and 0, 16.65 ps step), drawn by
`tools/plot_rx.py`; the shaded spans are the image and wanted windows.

Every receiver bench (rx, s11, tpin, trim) starts from the operating point with en high and
every analog block biased. ctrl and the clock divider start in their reset state (`.ic` on
their storage nodes, `top/start_state.spice`, without `uic`), so lo_en rises after the
synchroniser and the start-up counter, some 46 ns in, as in use. The decks raise each tone
with a 60 ns raised-cosine envelope after the LO starts and cross-fade a tone change, because
an abrupt start or change kicks the C branch's DC-isolation node (a microsecond time
constant) and its tail leaks into the 5 MHz DFT. A run fails where its log shows a transient
operating point, where the LO or the reference is not running in a window (DR-8), or where
a window's 5 MHz phasor differs from the same window 25 ns earlier by more than a tenth of
the smallest tone read from that window. rx reads the image first, 280 ns in, and the wanted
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

The codes are not good enough yet, and image_rejection stays in `signoff/pending`. With the
16.65 ps step, the trim at tt with the sign-off's two mismatch samples gave 31.9 dB after
trim in sample 1 (codes 59, -9) and 40.4 dB in sample 2 (47, 16); the CI run of commit 67c39b3
gave 29.5 and 31.4 dB at ss_hot (all schematic; the table above). Design-time runs of sample 1
at tt show why (schematic, the trim's own run folders and one more normal-mode run at mid
codes from the same deck and mismatch draw, commit f91c2cb; not in the project):

- The split's sum misses the normal-mode image at mid codes by 0.2 mV (of 0.79 mV). A
  test-mode reading (mode 11, both paths on with the test buffer on) matches the
  normal-mode image to 1.5 uV. Taking the I part as that reading less the Q-only part makes
  the parts add up; that variant gave 31.1 and 33.1 dB at tt, no better, so it is not in the
  bench (Design failures).
- What dominates is the gain law inside the receiver. Between sample 1's run at mid codes
  and its run at (59, -9), the phase code moved the image as the code law says (1.01 times),
  but the gain code's step from 64 to 59, across the major carry, moved it 3.7 times the
  law. Without mismatch the gain code moves the image 0.68 times the law between codes 52
  and 56, while the vector modulator's own bench follows the law to 0.1 %.

A design-time run of the vector modulator into the summing TIA (blk_vm_law's circuit, AC at
5 MHz, tt, schematic, commit fca8e04; the deck is not in the project) shows the same: the summing TIA's output follows the gain code 0.74 times the law between
codes 52 and 56 and jumps 2.2 % between codes 63 and 64, where the law says 0.39 %, while
the cells' currents into a short follow the law. The current that reaches the C branch
depends on which cells are on; the likely cause is the cells' output conductance against
the C branch's load. The next steps are in the circuit (cells whose output conductance is
negligible against that load, or the same at every code), in a law bench that loads the
outputs as the receiver does, and in a trim that steps the codes on a measured law, as the
specification's procedure does on the model.

### Power-down and wake-up

ctrl gates i_en, q_en and tbuf_en with en, so en low turns off the vector modulator and the
test buffer as well as the blocks that take en directly. The wakeup bench starts from en low
with clk2x held still for the first 5.5 ns (static current), then running (the divider and
the input buffers toggle whenever clk2x runs), and raises en at 20 ns with the wanted tone
applied. The wake-up time runs from en rising until the IF output's 5 MHz amplitude (one IF
cycle, stepped every 5 ns) stays within 1 % of its value at the end of the run. Where the
run's last 50 ns of windows still differ by more than 0.2 %, the end does not count as
settled and the bench prints the time only as a lower bound (`wake_at_least_us`).

At ss_hot the supply current is 12.1 uA with en low and clk2x still (leakage only) and 668 uA
with clk2x running, all of it the clock generator's divider and input buffers. The LO starts
49.7 ns after en. The IF amplitude has not settled by the end of the 620 ns run (it still
rises 0.9 % over the last 50 ns of window starts), so the bench prints only a lower bound of
0.315 us and the row stands in `signoff/pending`. The slow nodes are the RF node, which the
switch bias resistors pull from 1.71 V down to 0.57 V behind the 25 pF input capacitor, and the
summing TIA's common-mode reference, which starts from vdd; each still moves by some 75 mV
from one IF cycle to the next at the end of the run. The C branch's DC-isolation node moves
10 mV and the TIA's reference and output common mode 3 mV. In the run of commit 67c39b3
(Results) the wake-up time at tt is 0.25 us; at ss_hot, ss_cold and ff_cold the end was not
settled (the last 50 ns moved 0.93, 5.6 and 0.27 %) and the bench printed lower bounds of
0.315, 0.385 and 0.265 us. Off current with en low: 14.4, 12.1, 12.7 and 17.6 uA.

### Crossed corners

The locked corners pair slow transistors with high resistors and fast with low, at the
supply and temperature that hurt each most. The specification's ranges also allow the
crossings below, which `make crossed` runs (`signoff run benches/crossed.toml`, the block
benches op, blk_tia_zin, blk_sum_cr, blk_vm_law and blk_clkgen_pulses with their rows). CI
does not run it. The figures are from `signoff sim` runs of those benches, one bench and
corner at a time, on the schematic; the configuration was not run whole.

| crossing | supply, temperature | what missed first | now |
|---|---|---|---|
| fs, resistors high and low | 1.71 V, 85 C | CMFB pairs of the TIA, vm and summing TIA in triode (-105, -101, -79 mV); TIA input 276.2 ohm (high) | headroom met (worst 53.5 mV in the vm); input impedance open |
| ff, resistors low | 1.71 V, 85 C | vm CMFB 0.5 mV, summing TIA output cascodes -77 mV | met; rows `headroom_*_hot_low_supply` and `tia_input_*_hot_low_supply` hold it in the sign-off |
| ff, resistors high | 1.71 V, 85 C | vm 18.8 mV, sumtia -0.5 mV; TIA input 276.8 ohm; phase law 0.246 degrees | headroom met; input impedance and phase law open |
| sf, resistors high and low | 1.71 V, 85 C | sumtia -6.8 mV (low); TIA input 269.8 ohm (high) | headroom met; input impedance open |
| ss, resistors low | 1.71 V, 85 C and -40 C | sumtia output cascodes -12.7 mV; TIA input 188.7 ohm (cold) | headroom met; input impedance open |
| fs, sf at -40 C | 1.71 V | TIA input 195.1 ohm (fs, resistors low) | open |
| ss, resistors high | 1.89 V, -40 C | nothing | met |
| fs, sf, ss, ff (LO) | as above | switch-gate edge 60 to 63 ps at fs and sf, 85 C and sf, -40 C once the LO line was on the testbench | 44.6 to 47.6 ps after the larger final inverter |

The two open items stand in `signoff/pending`. The TIA input impedance spreads 1.42 to 1.47
times over all combinations against the budget's 1.35, because res_high_po moves some 14 %
with its own corner and the kit narrows it with fast transistors; a trimmed or
resistor-independent input impedance is needed. The vector modulator's gain law reads 1.70 %
(limit 1 %) and its phase law 0.246 degrees (limit 0.2) at fs and ff, 85 C.

### CPU time

The receiver benches start settled, so each run simulates only what it reads: about 46 ns
until ctrl releases lo_en, the settling after the LO starts, and one IF cycle (200 ns) a
window. Windows on the large tones open 200 ns in and 140 ns after a change; image windows
open 280 ns in and 230 ns after a change (`tools/receiver.py`). The clk2x source is a smooth
tanh of a cosine with 32 ps edges, which sets no breakpoints, and the receiver decks run at
reltol 2e-3. tpin, s11 and the wake-up bench, which read only large tones, step at 25 ps at
most: 28,000 time points for 700 ns against 55,600 with the pulse source, for the same
figures. rx and trim read images of a few hundred microvolts and step at a 33rd of a clk2x
period (16.65 ps): at 25 ps the clock and LO edges fall between steps and leave 0.3 to 0.9 mV
of numerical error near 5 MHz at the IF output with no tone applied, the size of the image
itself (Design failures). The finer step costs 1.4 times the CPU time. The loops bench
sweeps 10 points a decade.

The budget of 180 CPU-minutes for the whole of `.ci/run` is not met. The run of commit
67c39b3 behind the Results tables used 552 CPU-minutes (user and system, from `times`) and
5,872 s of wall time on this 8-core machine, part of it shared with two trim jobs and one
normal-mode run made for the trim's diagnosis. By ngspice's own analysis times (`python3 -m
tools.cpu`) the trim took 381 minutes for its 16 runs, rx 106, the wake-up bench 62, s11 39,
tpin 39, and the loop, block and other benches about 7. The trim alone is twice the budget,
and the 16.65 ps step of rx and trim costs 1.4 times the 25 ps one. On a 2-core machine CI
would take some 4.6 hours. `.ci/run` prints the figure it measures and the gap.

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
